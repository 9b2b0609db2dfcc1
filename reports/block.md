# The routed blocks alu16 and crcchk: our cells against the kit's hs cells

Written by `make block-report` (flow/report.py); do not edit. One section per block of flow/spec.toml ([block], then each [blocks.NAME]: BRACT_BLOCK=NAME), each with its run on our cells and the same RTL on the kit's hs cells; the run times of both close the report.

## The routed block alu16

One RTL (tests/cases/block/alu16.v), synthesized (flow/synth.py) onto every logic cell of our library (14; Yosys and ABC choose among them) and onto the nearest sky130_fd_sc_hs cell of each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

### alu16: area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 48 | 45 | 1.067 |
| NAND2_X1 / nand2_1 instances | 66 | 62 | 1.065 |
| AOI21_X1 / a21oi_1 instances | 38 | 53 | 0.717 |
| OAI21_X1 / o21ai_1 instances | 33 | 33 | 1.000 |
| INV_X2 / inv_2 instances | 0 | 0 | - |
| INV_X4 / inv_4 instances | 0 | 0 | - |
| BUF_X1 / buf_1 instances | 0 | 0 | - |
| NOR2_X1 / nor2_1 instances | 69 | 90 | 0.767 |
| AND2_X1 / and2_1 instances | 14 | 9 | 1.556 |
| NAND3_X1 / nand3_1 instances | 20 | 19 | 1.053 |
| NOR3_X1 / nor3_1 instances | 23 | 29 | 0.793 |
| OR2_X1 / or2_1 instances | 39 | 40 | 0.975 |
| AOI22_X1 / a22oi_1 instances | 11 | 4 | 2.750 |
| NAND4_X1 / nand4_1 instances | 5 | 4 | 1.250 |
| cells used (kinds of 14) | 11: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 NOR2_X1 AND2_X1 NAND3_X1 NOR3_X1 OR2_X1 AOI22_X1 NAND4_X1 | 11: inv_1 nand2_1 a21oi_1 o21ai_1 nor2_1 and2_1 nand3_1 nor3_1 or2_1 a22oi_1 nand4_1 | - |
| logic cells (of them fanout-repair inverters) | 366 (10) | 388 (10) | 0.943 |
| cell area (logic cells) | 2133.86 um2 | 2352.84 um2 | 0.907 |
| core area | 4539.46 um2 | 5001.39 um2 | 0.908 |
| die | 75.00x75.00 um | 78.23x78.23 um | - |
| utilization (cell area / core area) | 0.470 | 0.470 | 1.000 |
| routed wirelength | 4819 um | 5227 um | 0.922 |
| critical-path delay | 3.956 ns | 3.349 ns | 1.181 |
| critical path | sub to nz, 22 cells | sub to nz, 22 cells | - |
| worst setup slack at 10 ns | 4.044 ns | 4.651 ns | - |
| worst hold slack | 2.168 ns | 2.155 ns | - |
| power, total | 151.61 uW | 275.16 uW | 0.551 |
| power, internal | 54.57 uW | 169.19 uW | 0.323 |
| power, switching | 96.94 uW | 105.94 uW | 0.915 |
| power, leakage | 96.17 nW | 26.18 nW | 3.674 |
| TIEHI_X1 + TIELO_X1 / conb_1 instances (tie) | 0 | 0 | - |

### alu16: ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 3.956 ns | 4.044 ns | 2.168 ns | 151.61 uW | 96.17 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 5.874 ns | 2.126 ns | 2.235 ns | 123.18 uW | 555.87 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 240.28 us | 79.72 us | 86.14 us | 398.82 pW | 311.28 pW |

### alu16: sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 366 (AND2_X1 14, AOI21_X1 38, AOI22_X1 11, INV_X1 48, NAND2_X1 66, NAND3_X1 20, NAND4_X1 5, NOR2_X1 69, NOR3_X1 23, OAI21_X1 33, OR2_X1 39) in the layout, 366 (AND2_X1 14, AOI21_X1 38, AOI22_X1 11, INV_X1 48, NAND2_X1 66, NAND3_X1 20, NAND4_X1 5, NOR2_X1 69, NOR3_X1 23, OAI21_X1 33, OR2_X1 39) in the netlist; nets 402 / 402; bad nets 0, bad elements 0
- fanout repair: nets=1 inverter_pairs=5 (ours), nets=1 inverter_pairs=5 (hs)

## The routed block crcchk (BRACT_BLOCK=crcchk)

One RTL (tests/cases/block/crcchk.v), synthesized (flow/synth.py) onto every logic cell of our library (14; Yosys and ABC choose among them; then each cell left unused that is another drive of a used one takes that cell's instance of the largest fanout, flow/synth.py --every-cell, so that every logic and tie cell is in the netlist, flow/every_cell.py) and onto the nearest sky130_fd_sc_hs cell of each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

### crcchk: area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 99 | 78 | 1.269 |
| NAND2_X1 / nand2_1 instances | 49 | 58 | 0.845 |
| AOI21_X1 / a21oi_1 instances | 48 | 54 | 0.889 |
| OAI21_X1 / o21ai_1 instances | 28 | 27 | 1.037 |
| INV_X2 / inv_2 instances | 1 | 1 | 1.000 |
| INV_X4 / inv_4 instances | 1 | 1 | 1.000 |
| BUF_X1 / buf_1 instances | 1 | 1 | 1.000 |
| NOR2_X1 / nor2_1 instances | 94 | 109 | 0.862 |
| AND2_X1 / and2_1 instances | 12 | 22 | 0.545 |
| NAND3_X1 / nand3_1 instances | 21 | 11 | 1.909 |
| NOR3_X1 / nor3_1 instances | 42 | 33 | 1.273 |
| OR2_X1 / or2_1 instances | 22 | 25 | 0.880 |
| AOI22_X1 / a22oi_1 instances | 8 | 3 | 2.667 |
| NAND4_X1 / nand4_1 instances | 9 | 11 | 0.818 |
| cells used (kinds of 14) | 14: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 INV_X2 INV_X4 BUF_X1 NOR2_X1 AND2_X1 NAND3_X1 NOR3_X1 OR2_X1 AOI22_X1 NAND4_X1 | 14: inv_1 nand2_1 a21oi_1 o21ai_1 inv_2 inv_4 buf_1 nor2_1 and2_1 nand3_1 nor3_1 or2_1 a22oi_1 nand4_1 | - |
| logic cells (of them fanout-repair inverters) | 439 (14) | 438 (14) | 1.002 |
| cell area (logic cells) | 2375.22 um2 | 2583.01 um2 | 0.920 |
| core area | 5001.39 um2 | 5450.54 um2 | 0.918 |
| die | 78.62x78.62 um | 81.43x81.43 um | - |
| utilization (cell area / core area) | 0.475 | 0.474 | 1.002 |
| routed wirelength | 5980 um | 5937 um | 1.007 |
| critical-path delay | 4.240 ns | 4.113 ns | 1.031 |
| critical path | hi to sum_ok, 25 cells | hi to sum_ok, 25 cells | - |
| worst setup slack at 10 ns | 3.760 ns | 3.887 ns | - |
| worst hold slack | 2.067 ns | 2.056 ns | - |
| power, total | 112.22 uW | 183.99 uW | 0.610 |
| power, internal | 38.16 uW | 109.73 uW | 0.348 |
| power, switching | 73.95 uW | 74.22 uW | 0.996 |
| power, leakage | 108.87 nW | 32.87 nW | 3.312 |
| TIEHI_X1 + TIELO_X1 / conb_1 instances (tie) | 4 | 4 | - |

### crcchk: ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 4.240 ns | 3.760 ns | 2.067 ns | 112.22 uW | 108.87 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 6.285 ns | 1.716 ns | 2.094 ns | 91.30 uW | 628.18 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 256.85 us | 63.15 us | 81.41 us | 410.90 pW | 345.66 pW |

### crcchk: sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 439 (AND2_X1 12, AOI21_X1 48, AOI22_X1 8, BUF_X1 1, INV_X1 99, INV_X2 1, INV_X4 1, NAND2_X1 49, NAND3_X1 21, NAND4_X1 9, NOR2_X1 94, NOR3_X1 42, OAI21_X1 28, OR2_X1 22, TIEHI_X1 2, TIELO_X1 2) in the layout, 439 (AND2_X1 12, AOI21_X1 48, AOI22_X1 8, BUF_X1 1, INV_X1 99, INV_X2 1, INV_X4 1, NAND2_X1 49, NAND3_X1 21, NAND4_X1 9, NOR2_X1 94, NOR3_X1 42, OAI21_X1 28, OR2_X1 22, TIEHI_X1 2, TIELO_X1 2) in the netlist; nets 515 / 515; bad nets 0, bad elements 0
- fanout repair: nets=2 inverter_pairs=7 (ours), nets=2 inverter_pairs=7 (hs)
- every logic and tie cell in the routed netlist (flow_crcchk/crcchk_routed.v, flow/every_cell.py): 16 logic and tie cells (14 logic, 2 tie), each instantiated in flow_crcchk/crcchk_routed.v (crcchk)

## Run times

- alu16:
  - ours, `make block` steps: 26.4 s (drc 7.4 s, gds 2.2 s, lvs 1.1 s, route 14.7 s, sta__ss_100C_1v60 0.3 s, sta__tt_025C_0v30 0.3 s, sta__tt_025C_1v80 0.3 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 15.0 s
  - hs, `make block-kit`: 16.4 s (route 14.7 s, sta__tt_025C_1v80 1.7 s)
  - route + STA at tt_025C_1v80, ours / hs: 0.92
- crcchk:
  - ours, `make block` steps: 30.8 s (drc 8.2 s, gds 2.6 s, lvs 1.2 s, route 17.8 s, sta__ss_100C_1v60 0.3 s, sta__tt_025C_0v30 0.3 s, sta__tt_025C_1v80 0.3 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 18.1 s
  - hs, `make block-kit`: 16.5 s (route 14.8 s, sta__tt_025C_1v80 1.7 s)
  - route + STA at tt_025C_1v80, ours / hs: 1.10
