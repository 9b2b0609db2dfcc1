# The routed block alu16: our cells against the kit's hs cells

Written by `make block-report` (flow/report.py); do not edit. One RTL (tests/cases/block/alu16.v), synthesized (flow/synth.py) onto our four logic cells and onto their nearest sky130_fd_sc_hs cells, then the same flow for both (flow/block.tcl: floorplan at 45 % utilization, taps, PDN, global placement, IO pins, fanout repair with inverter pairs, placement again, fillers, global and detailed routing; flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the kit's tech LEF for both).

Timing and power at tt_025C_1v80 (tt, 25 C, 1.80 V; RC nom), mode v1v8: virtual clock 10 ns, input and output delay 1 ns, input transition 0.1 ns, output load 5 fF, derate early 0.95 / late 1.05. Critical path: the worst setup path from input port to output port (arrival at the output less arrival at the input, late derate included). Power: report_power with every input toggling 0.1 times per clock period (duty 0.5), propagated. Ratio: ours / hs.

## Area, wirelength, timing and power at tt 1.80 V

| figure | ours | hs | ratio |
|---|---|---|---|
| INV_X1 / inv_1 instances | 102 | 99 | 1.030 |
| NAND2_X1 / nand2_1 instances | 110 | 123 | 0.894 |
| AOI21_X1 / a21oi_1 instances | 61 | 60 | 1.017 |
| OAI21_X1 / o21ai_1 instances | 59 | 56 | 1.054 |
| logic cells (of them fanout-repair inverters) | 332 (8) | 338 (8) | 0.982 |
| cell area (logic cells) | 1715.08 um2 | 1895.70 um2 | 0.905 |
| core area | 3653.94 um2 | 4039.16 um2 | 0.905 |
| die | 67.94x67.94 um | 70.91x70.91 um | - |
| utilization (cell area / core area) | 0.469 | 0.469 | 1.000 |
| routed wirelength | 3618 um | 3666 um | 0.987 |
| critical-path delay | 4.592 ns | 3.979 ns | 1.154 |
| critical path | sub to nz, 42 cells | sub to nz, 41 cells | - |
| worst setup slack at 10 ns | 3.408 ns | 4.021 ns | - |
| worst hold slack | 2.121 ns | 2.125 ns | - |
| power, total | 116.62 uW | 185.76 uW | 0.628 |
| power, internal | 38.73 uW | 105.13 uW | 0.368 |
| power, switching | 77.80 uW | 80.59 uW | 0.965 |
| power, leakage | 96.70 nW | 32.28 nW | 2.996 |

## Ours at every corner

| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |
|---|---|---|---|---|---|---|
| tt_025C_1v80 (RC nom) | v1v8, 10 ns | 4.592 ns | 3.408 ns | 2.121 ns | 116.62 uW | 96.70 nW |
| ss_100C_1v60 (RC max) | v1v8, 10 ns | 6.579 ns | 1.421 ns | 2.185 ns | 94.58 uW | 547.31 nW |
| tt_025C_0v30 (RC nom) | v0v3, 400000 ns | 274.45 us | 45.55 us | 83.44 us | 345.97 pW | 279.48 pW |

## Sign-off of ours

- Magic full DRC on the merged GDS: 0; KLayout kit deck: 0
- LVS (Magic extraction against the routed netlist, netgen): cells 332 (AOI21_X1 61, INV_X1 102, NAND2_X1 110, OAI21_X1 59) in the layout, 332 (AOI21_X1 61, INV_X1 102, NAND2_X1 110, OAI21_X1 59) in the netlist; nets 368 / 368; bad nets 0, bad elements 0
- fanout repair: nets=1 inverter_pairs=4 (ours), nets=1 inverter_pairs=4 (hs)

## Run times

- ours, `make block` steps: 43.3 s (drc 15.3 s, gds 3.7 s, lvs 2.0 s, route 20.4 s, sta__ss_100C_1v60 0.6 s, sta__tt_025C_0v30 0.5 s, sta__tt_025C_1v80 0.8 s)
- ours, route + STA at tt_025C_1v80 (the hs run's steps): 21.1 s
- hs, `make block-kit`: 31.1 s (route 28.1 s, sta__tt_025C_1v80 3.0 s)
- route + STA at tt_025C_1v80, ours / hs: 0.68
