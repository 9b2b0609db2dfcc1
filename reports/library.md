# The logic cells next to the nearest sky130_fd_sc_hs cells

Written by `make report` (extract/report.py); do not edit. Every cell is extracted
from layout with Magic (R and C, extresist, each capacitance once; extract/pex.py):
ours from build/mag, the kit's from the sky130hs GDS (comparison only). One deck per
corner holds ours and the kit's (extract/compare.py, extract/compare.toml): linear
input ramp, capacitive load, one supply (VPWR with VPB) per instance, gmin 1e-15 S,
gear integration. An arc is an input to Y with the other inputs at one side vector
under which Y follows it; every side vector of every input is an arc. Delay: input
50 % to output 50 %, per arc the mean of the rising and the falling output edge;
mean: over every arc; worst arc: the slowest arc (the worst side vector of the
slowest input). Energy per transition: energy drawn from the supply over the edge
less static leakage, mean of the rising and falling output edge over every arc
(includes the load's share). Leakage: VDD x the supply current with the inputs held,
mean over every input state. Ratio: ours / hs.

## Width

| cell | function | nearest hs cell | width | hs width | ratio |
|---|---|---|---|---|---|
| INV_X1 | Y = !A | sky130_fd_sc_hs__inv_1 | 0.96 um (2 sites) | 1.44 um (3 sites) | 0.667 |
| NAND2_X1 | Y = !(A & B) | sky130_fd_sc_hs__nand2_1 | 1.44 um (3 sites) | 1.44 um (3 sites) | 1.000 |
| AOI21_X1 | Y = !((A1 & A2) \| B1) | sky130_fd_sc_hs__a21oi_1 | 1.92 um (4 sites) | 1.92 um (4 sites) | 1.000 |
| OAI21_X1 | Y = !((A1 \| A2) & B1) | sky130_fd_sc_hs__o21ai_1 | 2.40 um (5 sites) | 2.40 um (5 sites) | 1.000 |

## tt_025C_1v80: tt, 25 C, 1.8 V; input slew (20-80 %) 50.0 ps, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 48.4 ps / 48.6 ps (0.996) | 48.4 ps / 48.6 ps (0.996) | 11.31 fJ / 11.46 fJ (0.987) | 263.6 pW / 263.6 pW (1.000) |
| NAND2_X1 | nand2_1 | 57.5 ps / 57.5 ps (1.000) | 59.7 ps / 59.5 ps (1.003) | 12.68 fJ / 12.77 fJ (0.993) | 263.5 pW / 263.5 pW (1.000) |
| AOI21_X1 | a21oi_1 | 82.4 ps / 79.7 ps (1.033) | 103.6 ps / 99.8 ps (1.038) | 13.78 fJ / 14.08 fJ (0.979) | 251.0 pW / 251.0 pW (1.000) |
| OAI21_X1 | o21ai_1 | 73.2 ps / 74.5 ps (0.983) | 98.6 ps / 103.3 ps (0.954) | 13.70 fJ / 14.66 fJ (0.934) | 292.1 pW / 292.1 pW (1.000) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.002 % apart.

### Arcs at 1.8 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 60.1 ps | 36.7 ps | 48.4 ps | 60.3 ps | 36.9 ps | 48.6 ps | 0.996 |
| NAND2_X1 | A -> Y | B=1 | 62.5 ps | 48.2 ps | 55.4 ps | 62.5 ps | 48.5 ps | 55.5 ps | 0.997 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 69.2 ps | 50.1 ps | 59.7 ps | 68.9 ps | 50.1 ps | 59.5 ps | 1.003 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 125.6 ps | 56.7 ps | 91.2 ps | 122.1 ps | 57.6 ps | 89.9 ps | 1.015 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 149.2 ps | 57.9 ps | 103.6 ps | 140.7 ps | 58.9 ps | 99.8 ps | 1.038 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 85.5 ps | 39.3 ps | 62.4 ps | 82.1 ps | 38.6 ps | 60.3 ps | 1.035 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 101.4 ps | 39.5 ps | 70.5 ps | 98.9 ps | 38.8 ps | 68.9 ps | 1.024 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 128.4 ps | 40.3 ps | 84.4 ps | 120.3 ps | 39.5 ps | 79.9 ps | 1.056 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 133.0 ps | 64.2 ps | 98.6 ps | 140.0 ps | 66.6 ps | 103.3 ps | 0.954 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 119.8 ps | 54.8 ps | 87.3 ps | 126.9 ps | 57.6 ps | 92.3 ps | 0.946 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 68.9 ps | 48.3 ps | 58.6 ps | 65.1 ps | 50.5 ps | 57.8 ps | 1.014 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 70.0 ps | 60.6 ps | 65.3 ps | 65.9 ps | 62.0 ps | 64.0 ps | 1.021 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 68.6 ps | 44.1 ps | 56.4 ps | 64.8 ps | 45.7 ps | 55.3 ps | 1.020 |

## tt_025C_0v30: tt, 25 C, 0.3 V; input slew (20-80 %) 2.000 us, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 2.503 us / 2.526 us (0.991) | 2.503 us / 2.526 us (0.991) | 307.3 aJ / 311.9 aJ (0.985) | 698.1 fW / 698.2 fW (1.000) |
| NAND2_X1 | nand2_1 | 4.131 us / 4.157 us (0.994) | 4.280 us / 4.297 us (0.996) | 337.5 aJ / 340.2 aJ (0.992) | 702.1 fW / 702.1 fW (1.000) |
| AOI21_X1 | a21oi_1 | 3.727 us / 3.805 us (0.980) | 5.295 us / 5.412 us (0.978) | 358.4 aJ / 367.8 aJ (0.974) | 856.0 fW / 856.0 fW (1.000) |
| OAI21_X1 | o21ai_1 | 4.261 us / 4.526 us (0.941) | 5.141 us / 5.452 us (0.943) | 354.1 aJ / 383.4 aJ (0.924) | 883.4 fW / 883.4 fW (1.000) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.021 % apart.

### Arcs at 0.3 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 1.665 us | 3.340 us | 2.503 us | 1.676 us | 3.375 us | 2.526 us | 0.991 |
| NAND2_X1 | A -> Y | B=1 | 1.694 us | 6.271 us | 3.982 us | 1.702 us | 6.332 us | 4.017 us | 0.991 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 1.726 us | 6.833 us | 4.280 us | 1.731 us | 6.863 us | 4.297 us | 0.996 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 2.601 us | 7.420 us | 5.010 us | 2.653 us | 7.613 us | 5.133 us | 0.976 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 2.667 us | 7.923 us | 5.295 us | 2.722 us | 8.102 us | 5.412 us | 0.978 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 1.905 us | 3.447 us | 2.676 us | 1.934 us | 3.513 us | 2.723 us | 0.983 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 2.149 us | 3.449 us | 2.799 us | 2.186 us | 3.515 us | 2.850 us | 0.982 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 2.253 us | 3.459 us | 2.856 us | 2.284 us | 3.525 us | 2.905 us | 0.983 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 2.569 us | 7.713 us | 5.141 us | 2.706 us | 8.198 us | 5.452 us | 0.943 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 2.269 us | 7.099 us | 4.684 us | 2.405 us | 7.608 us | 5.006 us | 0.936 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 1.687 us | 6.191 us | 3.939 us | 1.749 us | 6.638 us | 4.193 us | 0.939 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 1.693 us | 6.861 us | 4.277 us | 1.755 us | 7.284 us | 4.519 us | 0.946 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 1.693 us | 4.837 us | 3.265 us | 1.755 us | 5.167 us | 3.461 us | 0.943 |

## Run times

- bench tt_025C_1v80: 38.4 s wall (ngspice, one thread, the two corners side by side)
- bench tt_025C_0v30: 35.8 s wall (ngspice, one thread, the two corners side by side)
- `bract cell cells/INV_X1.spice`: placement solver 1609 ms (signoff/widths.py run)
- `bract cell cells/NAND2_X1.spice`: placement solver 2788 ms (signoff/widths.py run)
- `bract cell cells/AOI21_X1.spice`: placement solver 8665 ms (signoff/widths.py run)
- `bract cell cells/OAI21_X1.spice`: placement solver 8560 ms (signoff/widths.py run)
