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
| INV_X2 | Y = !A | sky130_fd_sc_hs__inv_2 | 1.44 um (3 sites) | 1.44 um (3 sites) | 1.000 |
| INV_X4 | Y = !A | sky130_fd_sc_hs__inv_4 | 2.40 um (5 sites) | 2.40 um (5 sites) | 1.000 |
| BUF_X1 | X = A | sky130_fd_sc_hs__buf_1 | 1.92 um (4 sites) | 1.92 um (4 sites) | 1.000 |
| NOR2_X1 | Y = !(A \| B) | sky130_fd_sc_hs__nor2_1 | 1.44 um (3 sites) | 1.44 um (3 sites) | 1.000 |
| AND2_X1 | X = A & B | sky130_fd_sc_hs__and2_1 | 2.40 um (5 sites) | 2.40 um (5 sites) | 1.000 |
| NAND3_X1 | Y = !(A & B & C) | sky130_fd_sc_hs__nand3_1 | 1.92 um (4 sites) | 2.40 um (5 sites) | 0.800 |
| NOR3_X1 | Y = !(A \| B \| C) | sky130_fd_sc_hs__nor3_1 | 1.92 um (4 sites) | 1.92 um (4 sites) | 1.000 |
| OR2_X1 | X = A \| B | sky130_fd_sc_hs__or2_1 | 2.40 um (5 sites) | 2.40 um (5 sites) | 1.000 |
| AOI22_X1 | Y = !((A1 & A2) \| (B1 & B2)) | sky130_fd_sc_hs__a22oi_1 | 2.40 um (5 sites) | 2.88 um (6 sites) | 0.833 |
| NAND4_X1 | Y = !(A & B & C & D) | sky130_fd_sc_hs__nand4_1 | 2.40 um (5 sites) | 2.88 um (6 sites) | 0.833 |

## tt_025C_1v80: tt, 25 C, 1.8 V; input slew (20-80 %) 50.0 ps, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 48.4 ps / 48.6 ps (0.997) | 48.4 ps / 48.6 ps (0.997) | 11.33 fJ / 11.46 fJ (0.988) | 263.6 pW / 263.6 pW (1.000) |
| NAND2_X1 | nand2_1 | 57.7 ps / 57.5 ps (1.003) | 59.9 ps / 59.5 ps (1.005) | 12.72 fJ / 12.77 fJ (0.996) | 263.5 pW / 263.5 pW (1.000) |
| AOI21_X1 | a21oi_1 | 82.6 ps / 79.7 ps (1.035) | 104.3 ps / 99.8 ps (1.045) | 13.80 fJ / 14.08 fJ (0.980) | 251.0 pW / 251.0 pW (1.000) |
| OAI21_X1 | o21ai_1 | 73.1 ps / 74.5 ps (0.981) | 98.5 ps / 103.3 ps (0.953) | 13.69 fJ / 14.66 fJ (0.934) | 292.1 pW / 292.1 pW (1.000) |
| INV_X2 | inv_2 | 35.8 ps / 35.8 ps (1.002) | 35.8 ps / 35.8 ps (1.002) | 12.69 fJ / 12.84 fJ (0.989) | 527.1 pW / 527.1 pW (1.000) |
| INV_X4 | inv_4 | 32.2 ps / 30.0 ps (1.074) | 32.2 ps / 30.0 ps (1.074) | 17.46 fJ / 17.52 fJ (0.996) | 1.054 nW / 1.054 nW (1.000) |
| BUF_X1 | buf_1 | 105.9 ps / 88.1 ps (1.203) | 105.9 ps / 88.1 ps (1.203) | 17.96 fJ / 18.91 fJ (0.950) | 275.7 pW / 454.8 pW (0.606) |
| NOR2_X1 | nor2_1 | 72.9 ps / 73.7 ps (0.990) | 77.2 ps / 77.9 ps (0.991) | 13.05 fJ / 13.27 fJ (0.984) | 189.2 pW / 189.2 pW (1.000) |
| AND2_X1 | and2_1 | 127.4 ps / 98.5 ps (1.293) | 131.2 ps / 101.4 ps (1.294) | 19.10 fJ / 19.85 fJ (0.962) | 405.7 pW / 585.0 pW (0.693) |
| NAND3_X1 | nand3_1 | 73.5 ps / 71.7 ps (1.025) | 79.8 ps / 76.3 ps (1.046) | 14.70 fJ / 15.21 fJ (0.967) | 197.6 pW / 197.6 pW (1.000) |
| NOR3_X1 | nor3_1 | 103.8 ps / 108.1 ps (0.960) | 112.4 ps / 116.8 ps (0.963) | 15.08 fJ / 15.82 fJ (0.953) | 121.7 pW / 121.7 pW (1.000) |
| OR2_X1 | or2_1 | 156.9 ps / 113.8 ps (1.379) | 160.6 ps / 118.5 ps (1.354) | 19.49 fJ / 20.08 fJ (0.971) | 145.1 pW / 275.0 pW (0.528) |
| AOI22_X1 | a22oi_1 | 94.2 ps / 91.4 ps (1.031) | 117.8 ps / 115.0 ps (1.025) | 15.99 fJ / 16.11 fJ (0.993) | 278.5 pW / 278.5 pW (1.000) |
| NAND4_X1 | nand4_1 | 87.1 ps / 85.6 ps (1.017) | 98.4 ps / 93.7 ps (1.050) | 16.24 fJ / 16.87 fJ (0.962) | 131.8 pW / 131.8 pW (1.000) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.007 % apart.

### Arcs at 1.8 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 60.1 ps | 36.7 ps | 48.4 ps | 60.3 ps | 36.9 ps | 48.6 ps | 0.997 |
| NAND2_X1 | A -> Y | B=1 | 62.6 ps | 48.3 ps | 55.5 ps | 62.5 ps | 48.5 ps | 55.5 ps | 1.000 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 69.3 ps | 50.4 ps | 59.9 ps | 68.9 ps | 50.1 ps | 59.5 ps | 1.005 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 125.3 ps | 58.4 ps | 91.8 ps | 122.1 ps | 57.6 ps | 89.9 ps | 1.022 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 148.4 ps | 60.2 ps | 104.3 ps | 140.7 ps | 58.9 ps | 99.8 ps | 1.045 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 85.2 ps | 39.4 ps | 62.3 ps | 82.1 ps | 38.6 ps | 60.3 ps | 1.033 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 101.2 ps | 39.6 ps | 70.4 ps | 98.9 ps | 38.8 ps | 68.9 ps | 1.023 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 127.4 ps | 40.5 ps | 83.9 ps | 120.3 ps | 39.5 ps | 79.9 ps | 1.051 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 133.0 ps | 64.0 ps | 98.5 ps | 140.0 ps | 66.6 ps | 103.3 ps | 0.953 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 119.0 ps | 54.3 ps | 86.7 ps | 126.9 ps | 57.6 ps | 92.3 ps | 0.940 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 68.8 ps | 48.4 ps | 58.6 ps | 65.1 ps | 50.5 ps | 57.8 ps | 1.013 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 69.9 ps | 60.6 ps | 65.3 ps | 65.9 ps | 62.0 ps | 64.0 ps | 1.020 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 68.5 ps | 44.2 ps | 56.3 ps | 64.8 ps | 45.7 ps | 55.3 ps | 1.019 |
| INV_X2 | A -> Y (worst) (hs worst) | - | 44.9 ps | 26.7 ps | 35.8 ps | 44.7 ps | 26.9 ps | 35.8 ps | 1.002 |
| INV_X4 | A -> Y (worst) (hs worst) | - | 40.5 ps | 23.9 ps | 32.2 ps | 38.2 ps | 21.8 ps | 30.0 ps | 1.074 |
| BUF_X1 | A -> X (worst) (hs worst) | - | 88.8 ps | 123.0 ps | 105.9 ps | 85.3 ps | 90.8 ps | 88.1 ps | 1.203 |
| NOR2_X1 | A -> Y (worst) (hs worst) | B=0 | 112.4 ps | 42.0 ps | 77.2 ps | 113.2 ps | 42.7 ps | 77.9 ps | 0.991 |
| NOR2_X1 | B -> Y | A=0 | 99.0 ps | 38.3 ps | 68.7 ps | 100.0 ps | 39.0 ps | 69.5 ps | 0.988 |
| AND2_X1 | A -> X | B=1 | 117.7 ps | 129.5 ps | 123.6 ps | 96.7 ps | 94.5 ps | 95.6 ps | 1.293 |
| AND2_X1 | B -> X (worst) (hs worst) | A=1 | 120.2 ps | 142.3 ps | 131.2 ps | 99.6 ps | 103.2 ps | 101.4 ps | 1.294 |
| NAND3_X1 | A -> Y | B=1 C=1 | 70.9 ps | 62.5 ps | 66.7 ps | 68.0 ps | 63.8 ps | 65.9 ps | 1.011 |
| NAND3_X1 | B -> Y | A=1 C=1 | 79.3 ps | 68.6 ps | 74.0 ps | 75.2 ps | 70.5 ps | 72.8 ps | 1.016 |
| NAND3_X1 | C -> Y (worst) (hs worst) | A=1 B=1 | 89.0 ps | 70.7 ps | 79.8 ps | 80.5 ps | 72.1 ps | 76.3 ps | 1.046 |
| NOR3_X1 | A -> Y (worst) (hs worst) | B=0 C=0 | 179.7 ps | 45.2 ps | 112.4 ps | 187.6 ps | 46.0 ps | 116.8 ps | 0.963 |
| NOR3_X1 | B -> Y | A=0 C=0 | 170.3 ps | 45.6 ps | 107.9 ps | 178.3 ps | 46.5 ps | 112.4 ps | 0.960 |
| NOR3_X1 | C -> Y | A=0 B=0 | 140.9 ps | 41.0 ps | 91.0 ps | 148.0 ps | 42.3 ps | 95.1 ps | 0.956 |
| OR2_X1 | A -> X (worst) (hs worst) | B=0 | 105.0 ps | 216.1 ps | 160.6 ps | 91.4 ps | 145.7 ps | 118.5 ps | 1.354 |
| OR2_X1 | B -> X | A=0 | 101.8 ps | 204.8 ps | 153.3 ps | 86.9 ps | 131.1 ps | 109.0 ps | 1.407 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=0 | 117.1 ps | 65.9 ps | 91.5 ps | 112.1 ps | 66.4 ps | 89.2 ps | 1.025 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=1 | 132.8 ps | 59.3 ps | 96.0 ps | 128.0 ps | 59.5 ps | 93.7 ps | 1.025 |
| AOI22_X1 | A1 -> Y | A2=1 B1=1 B2=0 | 157.0 ps | 60.5 ps | 108.8 ps | 149.5 ps | 60.6 ps | 105.1 ps | 1.035 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=0 | 132.4 ps | 67.5 ps | 100.0 ps | 126.9 ps | 69.2 ps | 98.1 ps | 1.019 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=1 | 154.7 ps | 60.8 ps | 107.8 ps | 148.4 ps | 62.2 ps | 105.3 ps | 1.024 |
| AOI22_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=1 B2=0 | 173.5 ps | 62.2 ps | 117.8 ps | 166.6 ps | 63.4 ps | 115.0 ps | 1.025 |
| AOI22_X1 | B1 -> Y | A1=0 A2=0 B2=1 | 88.3 ps | 51.5 ps | 69.9 ps | 84.0 ps | 50.7 ps | 67.4 ps | 1.038 |
| AOI22_X1 | B1 -> Y | A1=0 A2=1 B2=1 | 104.9 ps | 51.8 ps | 78.3 ps | 100.7 ps | 51.0 ps | 75.9 ps | 1.033 |
| AOI22_X1 | B1 -> Y | A1=1 A2=0 B2=1 | 129.9 ps | 52.9 ps | 91.4 ps | 123.0 ps | 52.0 ps | 87.5 ps | 1.045 |
| AOI22_X1 | B2 -> Y | A1=0 A2=0 B1=1 | 103.6 ps | 53.8 ps | 78.7 ps | 99.0 ps | 53.0 ps | 76.0 ps | 1.036 |
| AOI22_X1 | B2 -> Y | A1=0 A2=1 B1=1 | 126.4 ps | 54.1 ps | 90.2 ps | 120.8 ps | 53.2 ps | 87.0 ps | 1.037 |
| AOI22_X1 | B2 -> Y | A1=1 A2=0 B1=1 | 145.7 ps | 55.1 ps | 100.4 ps | 139.8 ps | 54.1 ps | 97.0 ps | 1.035 |
| NAND4_X1 | A -> Y | B=1 C=1 D=1 | 69.9 ps | 76.6 ps | 73.3 ps | 70.2 ps | 77.2 ps | 73.7 ps | 0.994 |
| NAND4_X1 | B -> Y | A=1 C=1 D=1 | 82.3 ps | 87.8 ps | 85.1 ps | 79.7 ps | 88.8 ps | 84.3 ps | 1.009 |
| NAND4_X1 | C -> Y | A=1 B=1 D=1 | 89.1 ps | 94.0 ps | 91.6 ps | 86.0 ps | 95.4 ps | 90.7 ps | 1.010 |
| NAND4_X1 | D -> Y (worst) (hs worst) | A=1 B=1 C=1 | 98.9 ps | 97.9 ps | 98.4 ps | 89.0 ps | 98.4 ps | 93.7 ps | 1.050 |

## tt_025C_0v30: tt, 25 C, 0.3 V; input slew (20-80 %) 2.000 us, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 2.505 us / 2.526 us (0.992) | 2.505 us / 2.526 us (0.992) | 307.8 aJ / 311.9 aJ (0.987) | 698.1 fW / 698.2 fW (1.000) |
| NAND2_X1 | nand2_1 | 4.142 us / 4.157 us (0.996) | 4.292 us / 4.297 us (0.999) | 338.6 aJ / 340.2 aJ (0.995) | 702.1 fW / 702.1 fW (1.000) |
| AOI21_X1 | a21oi_1 | 3.732 us / 3.805 us (0.981) | 5.305 us / 5.412 us (0.980) | 358.7 aJ / 367.8 aJ (0.975) | 856.0 fW / 856.0 fW (1.000) |
| OAI21_X1 | o21ai_1 | 4.259 us / 4.526 us (0.941) | 5.145 us / 5.451 us (0.944) | 354.0 aJ / 383.4 aJ (0.923) | 883.3 fW / 883.6 fW (1.000) |
| INV_X2 | inv_2 | 1.869 us / 1.880 us (0.994) | 1.869 us / 1.880 us (0.994) | 340.5 aJ / 344.6 aJ (0.988) | 1.396 pW / 1.396 pW (1.000) |
| INV_X4 | inv_4 | 1.593 us / 1.597 us (0.998) | 1.593 us / 1.597 us (0.998) | 471.5 aJ / 473.2 aJ (0.996) | 2.792 pW / 2.792 pW (1.000) |
| BUF_X1 | buf_1 | 4.541 us / 4.311 us (1.053) | 4.541 us / 4.311 us (1.053) | 456.9 aJ / 489.1 aJ (0.934) | 1.061 pW / 1.421 pW (0.747) |
| NOR2_X1 | nor2_1 | 2.951 us / 2.987 us (0.988) | 3.084 us / 3.120 us (0.989) | 340.6 aJ / 346.7 aJ (0.982) | 717.2 fW / 717.2 fW (1.000) |
| AND2_X1 | and2_1 | 6.527 us / 5.602 us (1.165) | 6.724 us / 5.808 us (1.158) | 485.1 aJ / 508.9 aJ (0.953) | 1.370 pW / 1.734 pW (0.790) |
| NAND3_X1 | nand3_1 | 6.454 us / 6.674 us (0.967) | 6.765 us / 7.008 us (0.965) | 385.3 aJ / 400.5 aJ (0.962) | 531.6 fW / 531.7 fW (1.000) |
| NOR3_X1 | nor3_1 | 3.555 us / 3.700 us (0.961) | 3.789 us / 3.942 us (0.961) | 385.3 aJ / 406.3 aJ (0.948) | 608.8 fW / 608.8 fW (1.000) |
| OR2_X1 | or2_1 | 5.368 us / 4.782 us (1.122) | 5.467 us / 4.951 us (1.104) | 493.6 aJ / 508.9 aJ (0.970) | 813.9 fW / 1.151 pW (0.707) |
| AOI22_X1 | a22oi_1 | 5.084 us / 5.127 us (0.992) | 5.874 us / 5.970 us (0.984) | 409.7 aJ / 413.8 aJ (0.990) | 969.5 fW / 969.5 fW (1.000) |
| NAND4_X1 | nand4_1 | 9.177 us / 9.543 us (0.962) | 9.765 us / 10.214 us (0.956) | 416.2 aJ / 434.2 aJ (0.958) | 360.2 fW / 359.8 fW (1.001) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.061 % apart.

### Arcs at 0.3 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 1.666 us | 3.344 us | 2.505 us | 1.676 us | 3.375 us | 2.526 us | 0.992 |
| NAND2_X1 | A -> Y | B=1 | 1.696 us | 6.288 us | 3.992 us | 1.702 us | 6.332 us | 4.017 us | 0.994 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 1.729 us | 6.854 us | 4.292 us | 1.731 us | 6.863 us | 4.297 us | 0.999 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 2.600 us | 7.418 us | 5.009 us | 2.653 us | 7.613 us | 5.133 us | 0.976 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 2.672 us | 7.938 us | 5.305 us | 2.722 us | 8.101 us | 5.412 us | 0.980 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 1.908 us | 3.453 us | 2.680 us | 1.934 us | 3.513 us | 2.723 us | 0.984 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 2.152 us | 3.455 us | 2.804 us | 2.186 us | 3.515 us | 2.850 us | 0.984 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 2.256 us | 3.465 us | 2.861 us | 2.284 us | 3.525 us | 2.905 us | 0.985 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 2.574 us | 7.717 us | 5.145 us | 2.706 us | 8.196 us | 5.451 us | 0.944 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 2.258 us | 7.069 us | 4.663 us | 2.405 us | 7.607 us | 5.006 us | 0.932 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 1.688 us | 6.194 us | 3.941 us | 1.749 us | 6.638 us | 4.193 us | 0.940 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 1.694 us | 6.862 us | 4.278 us | 1.755 us | 7.284 us | 4.519 us | 0.947 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 1.693 us | 4.839 us | 3.266 us | 1.755 us | 5.167 us | 3.461 us | 0.944 |
| INV_X2 | A -> Y (worst) (hs worst) | - | 1.311 us | 2.427 us | 1.869 us | 1.319 us | 2.442 us | 1.880 us | 0.994 |
| INV_X4 | A -> Y (worst) (hs worst) | - | 1.108 us | 2.079 us | 1.593 us | 1.110 us | 2.083 us | 1.597 us | 0.998 |
| BUF_X1 | A -> X (worst) (hs worst) | - | 4.894 us | 4.187 us | 4.541 us | 4.660 us | 3.962 us | 4.311 us | 1.053 |
| NOR2_X1 | A -> Y (worst) (hs worst) | B=0 | 2.468 us | 3.700 us | 3.084 us | 2.495 us | 3.744 us | 3.120 us | 0.989 |
| NOR2_X1 | B -> Y | A=0 | 2.170 us | 3.464 us | 2.817 us | 2.200 us | 3.511 us | 2.855 us | 0.987 |
| AND2_X1 | A -> X | B=1 | 8.355 us | 4.304 us | 6.330 us | 6.826 us | 3.968 us | 5.397 us | 1.173 |
| AND2_X1 | B -> X (worst) (hs worst) | A=1 | 9.056 us | 4.392 us | 6.724 us | 7.559 us | 4.056 us | 5.808 us | 1.158 |
| NAND3_X1 | A -> Y | B=1 C=1 | 1.755 us | 10.263 us | 6.009 us | 1.784 us | 10.615 us | 6.199 us | 0.969 |
| NAND3_X1 | B -> Y | A=1 C=1 | 1.796 us | 11.379 us | 6.588 us | 1.823 us | 11.804 us | 6.814 us | 0.967 |
| NAND3_X1 | C -> Y (worst) (hs worst) | A=1 B=1 | 1.797 us | 11.733 us | 6.765 us | 1.829 us | 12.188 us | 7.008 us | 0.965 |
| NOR3_X1 | A -> Y (worst) (hs worst) | B=0 C=0 | 3.492 us | 4.087 us | 3.789 us | 3.640 us | 4.243 us | 3.942 us | 0.961 |
| NOR3_X1 | B -> Y | A=0 C=0 | 3.312 us | 3.921 us | 3.616 us | 3.462 us | 4.080 us | 3.771 us | 0.959 |
| NOR3_X1 | C -> Y | A=0 B=0 | 2.869 us | 3.650 us | 3.259 us | 2.991 us | 3.786 us | 3.389 us | 0.962 |
| OR2_X1 | A -> X (worst) (hs worst) | B=0 | 5.614 us | 5.319 us | 5.467 us | 5.133 us | 4.769 us | 4.951 us | 1.104 |
| OR2_X1 | B -> X | A=0 | 5.369 us | 5.168 us | 5.269 us | 4.737 us | 4.489 us | 4.613 us | 1.142 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=0 | 2.508 us | 8.368 us | 5.438 us | 2.528 us | 8.448 us | 5.488 us | 0.991 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=1 | 2.790 us | 8.174 us | 5.482 us | 2.812 us | 8.244 us | 5.528 us | 0.992 |
| AOI22_X1 | A1 -> Y | A2=1 B1=1 B2=0 | 2.896 us | 8.219 us | 5.557 us | 2.910 us | 8.289 us | 5.599 us | 0.992 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=0 | 2.568 us | 8.918 us | 5.743 us | 2.604 us | 9.087 us | 5.845 us | 0.982 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=1 | 2.873 us | 8.722 us | 5.798 us | 2.914 us | 8.880 us | 5.897 us | 0.983 |
| AOI22_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=1 B2=0 | 2.982 us | 8.767 us | 5.874 us | 3.015 us | 8.925 us | 5.970 us | 0.984 |
| AOI22_X1 | B1 -> Y | A1=0 A2=0 B2=1 | 1.954 us | 6.555 us | 4.255 us | 1.954 us | 6.580 us | 4.267 us | 0.997 |
| AOI22_X1 | B1 -> Y | A1=0 A2=1 B2=1 | 2.211 us | 6.558 us | 4.385 us | 2.208 us | 6.583 us | 4.396 us | 0.998 |
| AOI22_X1 | B1 -> Y | A1=1 A2=0 B2=1 | 2.322 us | 6.596 us | 4.459 us | 2.317 us | 6.620 us | 4.469 us | 0.998 |
| AOI22_X1 | B2 -> Y | A1=0 A2=0 B1=1 | 2.003 us | 7.103 us | 4.553 us | 2.011 us | 7.127 us | 4.569 us | 0.997 |
| AOI22_X1 | B2 -> Y | A1=0 A2=1 B1=1 | 2.285 us | 7.104 us | 4.695 us | 2.292 us | 7.127 us | 4.710 us | 0.997 |
| AOI22_X1 | B2 -> Y | A1=1 A2=0 B1=1 | 2.395 us | 7.140 us | 4.768 us | 2.405 us | 7.163 us | 4.784 us | 0.997 |
| NAND4_X1 | A -> Y | B=1 C=1 D=1 | 1.777 us | 14.687 us | 8.232 us | 1.805 us | 15.181 us | 8.493 us | 0.969 |
| NAND4_X1 | B -> Y | A=1 C=1 D=1 | 1.823 us | 16.473 us | 9.148 us | 1.855 us | 17.123 us | 9.489 us | 0.964 |
| NAND4_X1 | C -> Y | A=1 B=1 D=1 | 1.831 us | 17.296 us | 9.564 us | 1.869 us | 18.079 us | 9.974 us | 0.959 |
| NAND4_X1 | D -> Y (worst) (hs worst) | A=1 B=1 C=1 | 1.831 us | 17.699 us | 9.765 us | 1.878 us | 18.551 us | 10.214 us | 0.956 |

## Run times

- bench tt_025C_1v80: 50.0 s wall (ngspice, one thread, the two corners side by side), measured when first run (cached)
- bench tt_025C_0v30: 49.5 s wall (ngspice, one thread, the two corners side by side), measured when first run (cached)
- `bract cell cells/INV_X1.spice`: placement solver 728 ms (signoff/widths.py run)
- `bract cell cells/NAND2_X1.spice`: placement solver 892 ms (signoff/widths.py run)
- `bract cell cells/AOI21_X1.spice`: placement solver 2579 ms (signoff/widths.py run)
- `bract cell cells/OAI21_X1.spice`: placement solver 2006 ms (signoff/widths.py run)
- `bract cell cells/INV_X2.spice`: placement solver 1308 ms (signoff/widths.py run)
- `bract cell cells/INV_X4.spice`: placement solver 2149 ms (signoff/widths.py run)
- `bract cell cells/BUF_X1.spice`: placement solver 2013 ms (signoff/widths.py run)
- `bract cell cells/NOR2_X1.spice`: placement solver 1191 ms (signoff/widths.py run)
- `bract cell cells/AND2_X1.spice`: placement solver 2433 ms (signoff/widths.py run)
- `bract cell cells/NAND3_X1.spice`: placement solver 2651 ms (signoff/widths.py run)
- `bract cell cells/NOR3_X1.spice`: placement solver 2311 ms (signoff/widths.py run)
- `bract cell cells/OR2_X1.spice`: placement solver 1732 ms (signoff/widths.py run)
- `bract cell cells/AOI22_X1.spice`: placement solver 3157 ms (signoff/widths.py run)
- `bract cell cells/NAND4_X1.spice`: placement solver 2564 ms (signoff/widths.py run)
