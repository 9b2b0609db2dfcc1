# The routed blocks alu16 and crcchk: our cells against the kit's hs cells

Written by `make block-report` (flow/report.py); do not edit. One section per block of flow/spec.toml ([block], then each [blocks.NAME]: BRACT_BLOCK=NAME), each with its run on our cells and the same RTL on the kit's hs cells; the run times of both close the report.

## The routed block alu16

One RTL (tests/cases/block/alu16.v), synthesized (flow/synth.py) onto every logic cell of our library (22; Yosys and ABC choose among them) and onto the nearest sky130_fd_sc_hs cell of each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

### alu16: area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 87 | 79 | 1.101 |
| NAND2_X1 / nand2_1 instances | 22 | 25 | 0.880 |
| AOI21_X1 / a21oi_1 instances | 59 | 68 | 0.868 |
| OAI21_X1 / o21ai_1 instances | 11 | 13 | 0.846 |
| INV_X2 / inv_2 instances | 0 | 0 | - |
| INV_X4 / inv_4 instances | 0 | 0 | - |
| BUF_X1 / buf_1 instances | 0 | 0 | - |
| NOR2_X1 / nor2_1 instances | 63 | 84 | 0.750 |
| AND2_X1 / and2_1 instances | 29 | 23 | 1.261 |
| NAND3_X1 / nand3_1 instances | 10 | 2 | 5.000 |
| NOR3_X1 / nor3_1 instances | 5 | 5 | 1.000 |
| OR2_X1 / or2_1 instances | 6 | 7 | 0.857 |
| AO21_X1 / a21o_1 instances | 3 | 0 | - |
| AOI22_X1 / a22oi_1 instances | 12 | 3 | 4.000 |
| NAND4_X1 / nand4_1 instances | 2 | 3 | 0.667 |
| OA21_X1 / o21a_1 instances | 3 | 6 | 0.500 |
| AOI221_X1 / a221oi_1 instances | 2 | 2 | 1.000 |
| AOI32_X1 / a32oi_1 instances | 0 | 0 | - |
| OAI32_X1 / o32ai_1 instances | 0 | 0 | - |
| XNOR2_X1 / xnor2_1 instances | 31 | 37 | 0.838 |
| XOR2_X1 / xor2_1 instances | 22 | 15 | 1.467 |
| AOI321_X1 / a311oi_1 instances | 0 | 0 | - |
| cells used (kinds of 22) | 16: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 NOR2_X1 AND2_X1 NAND3_X1 NOR3_X1 OR2_X1 AO21_X1 AOI22_X1 NAND4_X1 OA21_X1 AOI221_X1 XNOR2_X1 XOR2_X1 | 15: inv_1 nand2_1 a21oi_1 o21ai_1 nor2_1 and2_1 nand3_1 nor3_1 or2_1 a22oi_1 nand4_1 o21a_1 a221oi_1 xnor2_1 xor2_1 | - |
| logic cells (of them fanout-repair inverters) | 367 (46) | 372 (48) | 0.987 |
| cell area (logic cells) | 2311.29 um2 | 2474.32 um2 | 0.934 |
| core area | 4603.39 um2 | 4934.26 um2 | 0.933 |
| die | 76.01x76.01 um | 77.28x77.28 um | - |
| utilization (cell area / core area) | 0.502 | 0.501 | 1.002 |
| routed wirelength | 5753 um | 5568 um | 1.033 |
| critical-path delay | 3.611 ns | 3.162 ns | 1.142 |
| critical path | sub to nz, 21 cells | sub to nz, 21 cells | - |
| worst setup slack at 10 ns | 4.389 ns | 4.838 ns | - |
| worst hold slack | 2.179 ns | 2.146 ns | - |
| power, total | 254.69 uW | 382.17 uW | 0.666 |
| power, internal | 106.42 uW | 237.67 uW | 0.448 |
| power, switching | 148.16 uW | 144.46 uW | 1.026 |
| power, leakage | 110.27 nW | 29.68 nW | 3.716 |
| TIEHI_X1 + TIELO_X1 / conb_1 instances (tie) | 0 | 0 | - |

### alu16: ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 3.611 ns | 4.389 ns | 2.179 ns | 254.69 uW | 110.27 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 5.291 ns | 2.709 ns | 2.241 ns | 206.44 uW | 644.67 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 185.03 us | 134.97 us | 86.21 us | 503.82 pW | 354.14 pW |

### alu16: sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 367 (AND2_X1 29, AO21_X1 3, AOI21_X1 59, AOI221_X1 2, AOI22_X1 12, INV_X1 87, NAND2_X1 22, NAND3_X1 10, NAND4_X1 2, NOR2_X1 63, NOR3_X1 5, OA21_X1 3, OAI21_X1 11, OR2_X1 6, XNOR2_X1 31, XOR2_X1 22) in the layout, 367 (AND2_X1 29, AO21_X1 3, AOI21_X1 59, AOI221_X1 2, AOI22_X1 12, INV_X1 87, NAND2_X1 22, NAND3_X1 10, NAND4_X1 2, NOR2_X1 63, NOR3_X1 5, OA21_X1 3, OAI21_X1 11, OR2_X1 6, XNOR2_X1 31, XOR2_X1 22) in the netlist; nets 403 / 403; bad nets 0, bad elements 0
- fanout repair: nets=7 inverter_pairs=23 (ours), nets=7 inverter_pairs=24 (hs)

## The routed block crcchk (BRACT_BLOCK=crcchk)

One RTL (tests/cases/block/crcchk.v), synthesized (flow/synth.py) onto every logic cell of our library (22; Yosys and ABC choose among them; then each cell left unused that is another drive of a used one takes that cell's instance of the largest fanout, and each cell still unused replaces a cone of the netlist computing its function, flow/synth.py --every-cell, so that every logic and tie cell is in the netlist, flow/every_cell.py) and onto the nearest sky130_fd_sc_hs cell of each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

### crcchk: area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 61 | 64 | 0.953 |
| NAND2_X1 / nand2_1 instances | 15 | 21 | 0.714 |
| AOI21_X1 / a21oi_1 instances | 25 | 20 | 1.250 |
| OAI21_X1 / o21ai_1 instances | 18 | 19 | 0.947 |
| INV_X2 / inv_2 instances | 1 | 1 | 1.000 |
| INV_X4 / inv_4 instances | 1 | 1 | 1.000 |
| BUF_X1 / buf_1 instances | 1 | 1 | 1.000 |
| NOR2_X1 / nor2_1 instances | 17 | 24 | 0.708 |
| AND2_X1 / and2_1 instances | 4 | 3 | 1.333 |
| NAND3_X1 / nand3_1 instances | 16 | 20 | 0.800 |
| NOR3_X1 / nor3_1 instances | 11 | 13 | 0.846 |
| OR2_X1 / or2_1 instances | 3 | 5 | 0.600 |
| AO21_X1 / a21o_1 instances | 12 | 12 | 1.000 |
| AOI22_X1 / a22oi_1 instances | 5 | 2 | 2.500 |
| NAND4_X1 / nand4_1 instances | 8 | 7 | 1.143 |
| OA21_X1 / o21a_1 instances | 11 | 9 | 1.222 |
| AOI221_X1 / a221oi_1 instances | 1 | 3 | 0.333 |
| AOI32_X1 / a32oi_1 instances | 2 | 2 | 1.000 |
| OAI32_X1 / o32ai_1 instances | 4 | 3 | 1.333 |
| XNOR2_X1 / xnor2_1 instances | 38 | 47 | 0.809 |
| XOR2_X1 / xor2_1 instances | 21 | 11 | 1.909 |
| AOI321_X1 / a311oi_1 instances | 2 | 2 | 1.000 |
| cells used (kinds of 22) | 22: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 INV_X2 INV_X4 BUF_X1 NOR2_X1 AND2_X1 NAND3_X1 NOR3_X1 OR2_X1 AO21_X1 AOI22_X1 NAND4_X1 OA21_X1 AOI221_X1 AOI32_X1 OAI32_X1 XNOR2_X1 XOR2_X1 AOI321_X1 | 22: inv_1 nand2_1 a21oi_1 o21ai_1 inv_2 inv_4 buf_1 nor2_1 and2_1 nand3_1 nor3_1 or2_1 a21o_1 a22oi_1 nand4_1 o21a_1 a221oi_1 a32oi_1 o32ai_1 xnor2_1 xor2_1 a311oi_1 | - |
| logic cells (of them fanout-repair inverters) | 281 (22) | 294 (26) | 0.956 |
| cell area (logic cells) | 1991.61 um2 | 2237.76 um2 | 0.890 |
| core area | 4130.27 um2 | 4539.46 um2 | 0.910 |
| die | 72.00x72.00 um | 75.19x75.19 um | - |
| utilization (cell area / core area) | 0.482 | 0.493 | 0.978 |
| routed wirelength | 5224 um | 5205 um | 1.004 |
| critical-path delay | 3.449 ns | 2.813 ns | 1.226 |
| critical path | hi to good, 21 cells | hi to good, 21 cells | - |
| worst setup slack at 10 ns | 4.551 ns | 5.187 ns | - |
| worst hold slack | 2.058 ns | 2.052 ns | - |
| power, total | 129.26 uW | 201.17 uW | 0.643 |
| power, internal | 51.60 uW | 122.15 uW | 0.422 |
| power, switching | 77.56 uW | 78.99 uW | 0.982 |
| power, leakage | 99.01 nW | 25.53 nW | 3.878 |
| TIEHI_X1 + TIELO_X1 / conb_1 instances (tie) | 4 | 4 | - |

### crcchk: ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 3.449 ns | 4.551 ns | 2.058 ns | 129.26 uW | 99.01 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 5.164 ns | 2.836 ns | 2.081 ns | 105.01 uW | 572.23 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 209.70 us | 110.30 us | 81.19 us | 381.04 pW | 304.93 pW |

### crcchk: sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 281 (AND2_X1 4, AO21_X1 12, AOI21_X1 25, AOI221_X1 1, AOI22_X1 5, AOI321_X1 2, AOI32_X1 2, BUF_X1 1, INV_X1 61, INV_X2 1, INV_X4 1, NAND2_X1 15, NAND3_X1 16, NAND4_X1 8, NOR2_X1 17, NOR3_X1 11, OA21_X1 11, OAI21_X1 18, OAI32_X1 4, OR2_X1 3, TIEHI_X1 2, TIELO_X1 2, XNOR2_X1 38, XOR2_X1 21) in the layout, 281 (AND2_X1 4, AO21_X1 12, AOI21_X1 25, AOI221_X1 1, AOI22_X1 5, AOI321_X1 2, AOI32_X1 2, BUF_X1 1, INV_X1 61, INV_X2 1, INV_X4 1, NAND2_X1 15, NAND3_X1 16, NAND4_X1 8, NOR2_X1 17, NOR3_X1 11, OA21_X1 11, OAI21_X1 18, OAI32_X1 4, OR2_X1 3, TIEHI_X1 2, TIELO_X1 2, XNOR2_X1 38, XOR2_X1 21) in the netlist; nets 361 / 361; bad nets 0, bad elements 0
- fanout repair: nets=4 inverter_pairs=11 (ours), nets=5 inverter_pairs=13 (hs)
- every logic and tie cell in the routed netlist (flow_crcchk/crcchk_routed.v, flow/every_cell.py): 24 logic and tie cells (22 logic, 2 tie), each instantiated in flow_crcchk/crcchk_routed.v (crcchk)

## Run times

- alu16:
  - ours, `make block` steps: 45.0 s (drc 12.9 s, gds 3.8 s, lvs 1.9 s, route 24.7 s, sta__ss_100C_1v60 0.7 s, sta__tt_025C_0v30 0.6 s, sta__tt_025C_1v80 0.6 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 25.3 s
  - hs, `make block-kit`: 20.4 s (route 18.1 s, sta__tt_025C_1v80 2.3 s)
  - route + STA at tt_025C_1v80, ours / hs: 1.24
- crcchk:
  - ours, `make block` steps: 42.1 s (drc 13.3 s, gds 3.6 s, lvs 1.8 s, route 21.6 s, sta__ss_100C_1v60 0.6 s, sta__tt_025C_0v30 0.6 s, sta__tt_025C_1v80 0.6 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 22.2 s
  - hs, `make block-kit`: 27.4 s (route 25.0 s, sta__tt_025C_1v80 2.4 s)
  - route + STA at tt_025C_1v80, ours / hs: 0.81
