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

One RTL (tests/cases/block/crcchk.v), synthesized (flow/synth.py) onto every logic cell of our library (14; Yosys and ABC choose among them; then each cell left unused that is another drive of a used one takes that cell's instance of the largest fanout, and each cell still unused replaces a cone of the netlist computing its function, flow/synth.py --every-cell, so that every logic and tie cell is in the netlist, flow/every_cell.py) and onto the nearest sky130_fd_sc_hs cell of each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

### crcchk: area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 90 | 74 | 1.216 |
| NAND2_X1 / nand2_1 instances | 74 | 66 | 1.121 |
| AOI21_X1 / a21oi_1 instances | 36 | 40 | 0.900 |
| OAI21_X1 / o21ai_1 instances | 28 | 32 | 0.875 |
| INV_X2 / inv_2 instances | 1 | 1 | 1.000 |
| INV_X4 / inv_4 instances | 1 | 1 | 1.000 |
| BUF_X1 / buf_1 instances | 1 | 1 | 1.000 |
| NOR2_X1 / nor2_1 instances | 74 | 84 | 0.881 |
| AND2_X1 / and2_1 instances | 23 | 33 | 0.697 |
| NAND3_X1 / nand3_1 instances | 24 | 16 | 1.500 |
| NOR3_X1 / nor3_1 instances | 21 | 30 | 0.700 |
| OR2_X1 / or2_1 instances | 33 | 35 | 0.943 |
| AOI22_X1 / a22oi_1 instances | 9 | 5 | 1.800 |
| NAND4_X1 / nand4_1 instances | 13 | 9 | 1.444 |
| cells used (kinds of 14) | 14: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 INV_X2 INV_X4 BUF_X1 NOR2_X1 AND2_X1 NAND3_X1 NOR3_X1 OR2_X1 AOI22_X1 NAND4_X1 | 14: inv_1 nand2_1 a21oi_1 o21ai_1 inv_2 inv_4 buf_1 nor2_1 and2_1 nand3_1 nor3_1 or2_1 a22oi_1 nand4_1 | - |
| logic cells (of them fanout-repair inverters) | 432 (18) | 431 (18) | 1.002 |
| cell area (logic cells) | 2394.40 um2 | 2621.38 um2 | 0.913 |
| core area | 5034.96 um2 | 5485.71 um2 | 0.918 |
| die | 78.72x78.72 um | 81.72x81.72 um | - |
| utilization (cell area / core area) | 0.476 | 0.478 | 0.996 |
| routed wirelength | 6265 um | 6242 um | 1.004 |
| critical-path delay | 3.280 ns | 3.126 ns | 1.049 |
| critical path | hi to good, 23 cells | hi to good, 23 cells | - |
| worst setup slack at 10 ns | 4.720 ns | 4.874 ns | - |
| worst hold slack | 2.065 ns | 2.055 ns | - |
| power, total | 116.41 uW | 186.32 uW | 0.625 |
| power, internal | 41.84 uW | 110.01 uW | 0.380 |
| power, switching | 74.45 uW | 76.28 uW | 0.976 |
| power, leakage | 117.60 nW | 34.99 nW | 3.361 |
| TIEHI_X1 + TIELO_X1 / conb_1 instances (tie) | 4 | 4 | - |

### crcchk: ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 3.280 ns | 4.720 ns | 2.065 ns | 116.41 uW | 117.60 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 4.856 ns | 3.144 ns | 2.095 ns | 94.80 uW | 669.62 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 205.72 us | 114.28 us | 81.43 us | 438.10 pW | 369.87 pW |

### crcchk: sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 432 (AND2_X1 23, AOI21_X1 36, AOI22_X1 9, BUF_X1 1, INV_X1 90, INV_X2 1, INV_X4 1, NAND2_X1 74, NAND3_X1 24, NAND4_X1 13, NOR2_X1 74, NOR3_X1 21, OAI21_X1 28, OR2_X1 33, TIEHI_X1 2, TIELO_X1 2) in the layout, 432 (AND2_X1 23, AOI21_X1 36, AOI22_X1 9, BUF_X1 1, INV_X1 90, INV_X2 1, INV_X4 1, NAND2_X1 74, NAND3_X1 24, NAND4_X1 13, NOR2_X1 74, NOR3_X1 21, OAI21_X1 28, OR2_X1 33, TIEHI_X1 2, TIELO_X1 2) in the netlist; nets 512 / 512; bad nets 0, bad elements 0
- fanout repair: nets=3 inverter_pairs=9 (ours), nets=3 inverter_pairs=9 (hs)
- every logic and tie cell in the routed netlist (flow_crcchk/crcchk_routed.v, flow/every_cell.py): 16 logic and tie cells (14 logic, 2 tie), each instantiated in flow_crcchk/crcchk_routed.v (crcchk)

## Run times

- alu16:
  - ours, `make block` steps: 25.7 s (drc 7.4 s, gds 2.1 s, lvs 1.1 s, route 14.2 s, sta__ss_100C_1v60 0.3 s, sta__tt_025C_0v30 0.3 s, sta__tt_025C_1v80 0.3 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 14.6 s
  - hs, `make block-kit`: 16.6 s (route 15.0 s, sta__tt_025C_1v80 1.7 s)
  - route + STA at tt_025C_1v80, ours / hs: 0.88
- crcchk:
  - ours, `make block` steps: 29.9 s (drc 8.2 s, gds 2.4 s, lvs 1.2 s, route 16.8 s, sta__ss_100C_1v60 0.4 s, sta__tt_025C_0v30 0.5 s, sta__tt_025C_1v80 0.4 s)
  - ours, route + STA at tt_025C_1v80 (the hs run's steps): 17.2 s
  - hs, `make block-kit`: 17.1 s (route 15.3 s, sta__tt_025C_1v80 1.8 s)
  - route + STA at tt_025C_1v80, ours / hs: 1.01
