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
| AO21_X1 | X = (A1 & A2) \| B1 | sky130_fd_sc_hs__a21o_1 | 2.88 um (6 sites) | 3.36 um (7 sites) | 0.857 |
| AOI22_X1 | Y = !((A1 & A2) \| (B1 & B2)) | sky130_fd_sc_hs__a22oi_1 | 2.40 um (5 sites) | 2.88 um (6 sites) | 0.833 |
| NAND4_X1 | Y = !(A & B & C & D) | sky130_fd_sc_hs__nand4_1 | 2.40 um (5 sites) | 2.88 um (6 sites) | 0.833 |
| OA21_X1 | X = (A1 \| A2) & B1 | sky130_fd_sc_hs__o21a_1 | 2.88 um (6 sites) | 2.88 um (6 sites) | 1.000 |
| AOI221_X1 | Y = !((A1 & A2) \| (B1 & B2) \| C1) | sky130_fd_sc_hs__a221oi_1 | 3.36 um (7 sites) | 3.84 um (8 sites) | 0.875 |
| AOI32_X1 | Y = !((A1 & A2 & A3) \| (B1 & B2)) | sky130_fd_sc_hs__a32oi_1 | 2.88 um (6 sites) | 3.36 um (7 sites) | 0.857 |
| OAI32_X1 | Y = !((A1 \| A2 \| A3) & (B1 \| B2)) | sky130_fd_sc_hs__o32ai_1 | 2.88 um (6 sites) | 3.36 um (7 sites) | 0.857 |
| XNOR2_X1 | Y = !(A ^ B) | sky130_fd_sc_hs__xnor2_1 | 3.36 um (7 sites) | 3.36 um (7 sites) | 1.000 |
| XOR2_X1 | X = A ^ B | sky130_fd_sc_hs__xor2_1 | 3.36 um (7 sites) | 3.84 um (8 sites) | 0.875 |
| AOI321_X1 | Y = !((A1 & A2 & A3) \| (B1 & B2) \| C1) | sky130_fd_sc_hs__a311oi_1 (Y = !((A1 & A2 & A3) \| B1 \| C1)) | 3.84 um (8 sites) | 3.36 um (7 sites) | 1.143 |

## tt_025C_1v80: tt, 25 C, 1.8 V; input slew (20-80 %) 50.0 ps, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 48.4 ps / 48.6 ps (0.997) | 48.4 ps / 48.6 ps (0.997) | 11.33 fJ / 11.46 fJ (0.988) | 263.6 pW / 263.6 pW (1.000) |
| NAND2_X1 | nand2_1 | 57.7 ps / 57.5 ps (1.003) | 59.9 ps / 59.5 ps (1.005) | 12.72 fJ / 12.77 fJ (0.996) | 263.5 pW / 263.5 pW (1.000) |
| AOI21_X1 | a21oi_1 | 82.6 ps / 79.7 ps (1.035) | 104.3 ps / 99.8 ps (1.045) | 13.79 fJ / 14.08 fJ (0.980) | 251.0 pW / 251.0 pW (1.000) |
| OAI21_X1 | o21ai_1 | 73.1 ps / 74.5 ps (0.981) | 98.5 ps / 103.3 ps (0.953) | 13.69 fJ / 14.66 fJ (0.934) | 292.1 pW / 292.1 pW (1.000) |
| INV_X2 | inv_2 | 35.8 ps / 35.8 ps (1.002) | 35.8 ps / 35.8 ps (1.002) | 12.69 fJ / 12.84 fJ (0.989) | 527.1 pW / 527.1 pW (1.000) |
| INV_X4 | inv_4 | 32.2 ps / 30.0 ps (1.074) | 32.2 ps / 30.0 ps (1.074) | 17.46 fJ / 17.52 fJ (0.996) | 1.054 nW / 1.054 nW (1.000) |
| BUF_X1 | buf_1 | 105.9 ps / 88.1 ps (1.203) | 105.9 ps / 88.1 ps (1.203) | 17.96 fJ / 18.91 fJ (0.950) | 275.7 pW / 454.8 pW (0.606) |
| NOR2_X1 | nor2_1 | 72.9 ps / 73.7 ps (0.990) | 77.2 ps / 77.9 ps (0.991) | 13.05 fJ / 13.27 fJ (0.984) | 189.2 pW / 189.2 pW (1.000) |
| AND2_X1 | and2_1 | 127.4 ps / 98.5 ps (1.293) | 131.2 ps / 101.4 ps (1.294) | 19.11 fJ / 19.85 fJ (0.962) | 405.7 pW / 585.0 pW (0.693) |
| NAND3_X1 | nand3_1 | 73.5 ps / 71.7 ps (1.025) | 79.8 ps / 76.3 ps (1.046) | 14.70 fJ / 15.21 fJ (0.967) | 197.6 pW / 197.6 pW (1.000) |
| NOR3_X1 | nor3_1 | 103.8 ps / 108.1 ps (0.960) | 112.4 ps / 116.8 ps (0.963) | 15.08 fJ / 15.82 fJ (0.953) | 121.7 pW / 121.7 pW (1.000) |
| OR2_X1 | or2_1 | 156.9 ps / 113.8 ps (1.379) | 160.6 ps / 118.5 ps (1.354) | 19.49 fJ / 20.08 fJ (0.971) | 145.1 pW / 275.0 pW (0.528) |
| AO21_X1 | a21o_1 | 125.9 ps / 115.2 ps (1.093) | 149.7 ps / 138.3 ps (1.083) | 21.77 fJ / 21.24 fJ (1.025) | 440.5 pW / 440.5 pW (1.000) |
| AOI22_X1 | a22oi_1 | 94.2 ps / 91.4 ps (1.031) | 117.8 ps / 115.0 ps (1.025) | 15.99 fJ / 16.11 fJ (0.993) | 278.5 pW / 278.5 pW (1.000) |
| NAND4_X1 | nand4_1 | 87.1 ps / 85.6 ps (1.017) | 98.4 ps / 93.7 ps (1.050) | 16.24 fJ / 16.87 fJ (0.962) | 131.8 pW / 131.8 pW (1.000) |
| OA21_X1 | o21a_1 | 116.9 ps / 110.2 ps (1.061) | 144.0 ps / 137.2 ps (1.050) | 21.43 fJ / 21.15 fJ (1.013) | 610.0 pW / 563.4 pW (1.083) |
| AOI221_X1 | a221oi_1 | 131.4 ps / 126.4 ps (1.039) | 177.2 ps / 172.3 ps (1.029) | 17.95 fJ / 18.33 fJ (0.979) | 225.1 pW / 225.1 pW (1.000) |
| AOI32_X1 | a32oi_1 | 101.4 ps / 99.0 ps (1.025) | 145.6 ps / 138.7 ps (1.050) | 16.26 fJ / 17.42 fJ (0.933) | 288.6 pW / 288.6 pW (1.000) |
| OAI32_X1 | o32ai_1 | 106.6 ps / 109.6 ps (0.973) | 156.0 ps / 160.3 ps (0.974) | 16.51 fJ / 17.36 fJ (0.951) | 256.6 pW / 256.6 pW (1.000) |
| XNOR2_X1 | xnor2_1 | 107.8 ps / 103.5 ps (1.041) | 116.1 ps / 112.0 ps (1.036) | 19.48 fJ / 18.86 fJ (1.033) | 713.2 pW / 641.1 pW (1.112) |
| XOR2_X1 | xor2_1 | 129.4 ps / 121.3 ps (1.067) | 159.6 ps / 142.5 ps (1.120) | 20.38 fJ / 19.64 fJ (1.038) | 425.6 pW / 418.7 pW (1.017) |
| AOI321_X1 | a311oi_1 | 131.2 ps / 119.1 ps (1.101) | 208.7 ps / 175.6 ps (1.189) | 17.84 fJ / 17.10 fJ (1.043) | 246.0 pW / 183.2 pW (1.343) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.008 % apart.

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
| AO21_X1 | A1 -> X | A2=1 B1=0 | 120.8 ps | 151.5 ps | 136.2 ps | 110.6 ps | 143.5 ps | 127.1 ps | 1.071 |
| AO21_X1 | A2 -> X (worst) (hs worst) | A1=1 B1=0 | 122.2 ps | 177.3 ps | 149.7 ps | 113.1 ps | 163.5 ps | 138.3 ps | 1.083 |
| AO21_X1 | B1 -> X | A1=0 A2=0 | 94.4 ps | 113.9 ps | 104.1 ps | 82.5 ps | 105.9 ps | 94.2 ps | 1.105 |
| AO21_X1 | B1 -> X | A1=0 A2=1 | 94.5 ps | 128.4 ps | 111.5 ps | 82.8 ps | 120.9 ps | 101.8 ps | 1.095 |
| AO21_X1 | B1 -> X | A1=1 A2=0 | 98.9 ps | 157.0 ps | 128.0 ps | 87.2 ps | 142.2 ps | 114.7 ps | 1.116 |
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
| OA21_X1 | A1 -> X (worst) (hs worst) | A2=0 B1=1 | 125.1 ps | 162.9 ps | 144.0 ps | 115.2 ps | 159.1 ps | 137.2 ps | 1.050 |
| OA21_X1 | A2 -> X | A1=0 B1=1 | 112.0 ps | 149.3 ps | 130.6 ps | 104.0 ps | 144.1 ps | 124.1 ps | 1.053 |
| OA21_X1 | B1 -> X | A1=0 A2=1 | 105.6 ps | 96.1 ps | 100.9 ps | 97.0 ps | 92.4 ps | 94.7 ps | 1.065 |
| OA21_X1 | B1 -> X | A1=1 A2=0 | 121.4 ps | 101.6 ps | 111.5 ps | 110.1 ps | 97.3 ps | 103.7 ps | 1.076 |
| OA21_X1 | B1 -> X | A1=1 A2=1 | 99.4 ps | 95.9 ps | 97.6 ps | 90.3 ps | 92.1 ps | 91.2 ps | 1.070 |
| AOI221_X1 | A1 -> Y | A2=1 B1=0 B2=0 C1=0 | 210.0 ps | 67.0 ps | 138.5 ps | 200.1 ps | 66.7 ps | 133.4 ps | 1.038 |
| AOI221_X1 | A1 -> Y | A2=1 B1=0 B2=1 C1=0 | 232.6 ps | 65.4 ps | 149.0 ps | 219.3 ps | 65.0 ps | 142.2 ps | 1.048 |
| AOI221_X1 | A1 -> Y | A2=1 B1=1 B2=0 C1=0 | 282.1 ps | 65.5 ps | 173.8 ps | 253.4 ps | 66.5 ps | 159.9 ps | 1.087 |
| AOI221_X1 | A2 -> Y | A1=1 B1=0 B2=0 C1=0 | 222.0 ps | 69.4 ps | 145.7 ps | 222.1 ps | 68.6 ps | 145.3 ps | 1.002 |
| AOI221_X1 | A2 -> Y | A1=1 B1=0 B2=1 C1=0 | 256.6 ps | 67.6 ps | 162.1 ps | 247.8 ps | 66.8 ps | 157.3 ps | 1.031 |
| AOI221_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=1 B2=0 C1=0 | 286.6 ps | 67.9 ps | 177.2 ps | 276.1 ps | 68.4 ps | 172.3 ps | 1.029 |
| AOI221_X1 | B1 -> Y | A1=0 A2=0 B2=1 C1=0 | 181.0 ps | 64.1 ps | 122.6 ps | 171.0 ps | 63.4 ps | 117.2 ps | 1.046 |
| AOI221_X1 | B1 -> Y | A1=0 A2=1 B2=1 C1=0 | 211.9 ps | 64.4 ps | 138.1 ps | 197.0 ps | 63.7 ps | 130.3 ps | 1.060 |
| AOI221_X1 | B1 -> Y | A1=1 A2=0 B2=1 C1=0 | 238.8 ps | 65.4 ps | 152.1 ps | 228.7 ps | 65.1 ps | 146.9 ps | 1.036 |
| AOI221_X1 | B2 -> Y | A1=0 A2=0 B1=1 C1=0 | 209.0 ps | 67.1 ps | 138.0 ps | 197.3 ps | 66.0 ps | 131.6 ps | 1.049 |
| AOI221_X1 | B2 -> Y | A1=0 A2=1 B1=1 C1=0 | 254.7 ps | 67.5 ps | 161.1 ps | 229.4 ps | 66.2 ps | 147.8 ps | 1.090 |
| AOI221_X1 | B2 -> Y | A1=1 A2=0 B1=1 C1=0 | 262.2 ps | 68.3 ps | 165.3 ps | 255.4 ps | 67.6 ps | 161.5 ps | 1.023 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=0 B2=0 | 113.6 ps | 42.7 ps | 78.2 ps | 115.2 ps | 42.6 ps | 78.9 ps | 0.990 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=0 B2=1 | 139.4 ps | 42.9 ps | 91.2 ps | 137.8 ps | 42.7 ps | 90.3 ps | 1.010 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=1 B2=0 | 176.7 ps | 43.7 ps | 110.2 ps | 163.5 ps | 43.2 ps | 103.3 ps | 1.066 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=0 B2=0 | 131.1 ps | 42.8 ps | 86.9 ps | 129.4 ps | 42.7 ps | 86.0 ps | 1.010 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=0 B2=1 | 157.7 ps | 42.9 ps | 100.3 ps | 153.7 ps | 42.8 ps | 98.2 ps | 1.021 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=1 B2=0 | 208.3 ps | 43.7 ps | 126.0 ps | 185.0 ps | 43.2 ps | 114.1 ps | 1.104 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=0 B2=0 | 148.8 ps | 43.2 ps | 96.0 ps | 152.3 ps | 43.1 ps | 97.7 ps | 0.983 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=0 B2=1 | 184.9 ps | 43.4 ps | 114.1 ps | 183.1 ps | 43.2 ps | 113.2 ps | 1.008 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=1 B2=0 | 221.7 ps | 44.1 ps | 132.9 ps | 211.0 ps | 43.6 ps | 127.3 ps | 1.044 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=0 | 121.5 ps | 86.7 ps | 104.1 ps | 120.4 ps | 89.3 ps | 104.9 ps | 0.993 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=1 | 136.7 ps | 77.0 ps | 106.9 ps | 138.5 ps | 79.5 ps | 109.0 ps | 0.980 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=1 B2=0 | 170.4 ps | 78.6 ps | 124.5 ps | 160.9 ps | 81.5 ps | 121.2 ps | 1.028 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=0 | 140.8 ps | 92.8 ps | 116.8 ps | 134.7 ps | 95.2 ps | 115.0 ps | 1.016 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=1 | 165.4 ps | 83.0 ps | 124.2 ps | 159.5 ps | 85.5 ps | 122.5 ps | 1.014 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=1 B2=0 | 188.6 ps | 84.8 ps | 136.7 ps | 175.7 ps | 87.5 ps | 131.6 ps | 1.039 |
| AOI32_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=0 | 151.8 ps | 95.5 ps | 123.7 ps | 143.2 ps | 97.8 ps | 120.5 ps | 1.027 |
| AOI32_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=1 | 180.1 ps | 85.8 ps | 133.0 ps | 171.4 ps | 88.0 ps | 129.7 ps | 1.025 |
| AOI32_X1 | A3 -> Y (worst) (hs worst) | A1=1 A2=1 B1=1 B2=0 | 203.7 ps | 87.5 ps | 145.6 ps | 187.4 ps | 90.1 ps | 138.7 ps | 1.050 |
| AOI32_X1 | B1 -> Y | A1=0 A2=0 A3=0 B2=1 | 83.1 ps | 51.5 ps | 67.3 ps | 83.9 ps | 53.1 ps | 68.5 ps | 0.982 |
| AOI32_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=1 | 89.7 ps | 51.6 ps | 70.7 ps | 90.7 ps | 53.2 ps | 72.0 ps | 0.982 |
| AOI32_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=1 | 86.7 ps | 51.6 ps | 69.2 ps | 89.1 ps | 53.2 ps | 71.2 ps | 0.972 |
| AOI32_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=1 | 104.8 ps | 51.9 ps | 78.3 ps | 108.8 ps | 53.5 ps | 81.1 ps | 0.965 |
| AOI32_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=1 | 110.9 ps | 52.8 ps | 81.8 ps | 106.0 ps | 54.3 ps | 80.1 ps | 1.021 |
| AOI32_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=1 | 136.1 ps | 53.0 ps | 94.6 ps | 131.1 ps | 54.5 ps | 92.8 ps | 1.019 |
| AOI32_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=1 | 153.7 ps | 53.0 ps | 103.3 ps | 147.1 ps | 54.5 ps | 100.8 ps | 1.025 |
| AOI32_X1 | B2 -> Y | A1=0 A2=0 A3=0 B1=1 | 102.7 ps | 54.3 ps | 78.5 ps | 94.9 ps | 54.4 ps | 74.7 ps | 1.052 |
| AOI32_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=1 | 112.4 ps | 54.5 ps | 83.4 ps | 103.9 ps | 54.5 ps | 79.2 ps | 1.053 |
| AOI32_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=1 | 108.7 ps | 54.4 ps | 81.6 ps | 102.0 ps | 54.5 ps | 78.3 ps | 1.042 |
| AOI32_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=1 | 136.0 ps | 54.7 ps | 95.3 ps | 128.3 ps | 54.8 ps | 91.5 ps | 1.041 |
| AOI32_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=1 | 127.9 ps | 55.4 ps | 91.6 ps | 115.7 ps | 55.5 ps | 85.6 ps | 1.071 |
| AOI32_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=1 | 157.0 ps | 55.6 ps | 106.3 ps | 144.4 ps | 55.7 ps | 100.1 ps | 1.063 |
| AOI32_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=1 | 174.9 ps | 55.6 ps | 115.3 ps | 160.1 ps | 55.7 ps | 107.9 ps | 1.068 |
| OAI32_X1 | A1 -> Y | A2=0 A3=0 B1=0 B2=1 | 223.7 ps | 74.8 ps | 149.3 ps | 235.2 ps | 73.1 ps | 154.1 ps | 0.968 |
| OAI32_X1 | A1 -> Y (worst) (hs worst) | A2=0 A3=0 B1=1 B2=0 | 225.9 ps | 86.2 ps | 156.0 ps | 237.4 ps | 83.1 ps | 160.3 ps | 0.974 |
| OAI32_X1 | A1 -> Y | A2=0 A3=0 B1=1 B2=1 | 236.6 ps | 63.5 ps | 150.1 ps | 248.2 ps | 62.1 ps | 155.2 ps | 0.967 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=0 B2=1 | 212.5 ps | 72.4 ps | 142.4 ps | 224.3 ps | 72.7 ps | 148.5 ps | 0.959 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=1 B2=0 | 214.6 ps | 83.0 ps | 148.8 ps | 226.5 ps | 82.2 ps | 154.4 ps | 0.964 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=1 B2=1 | 225.3 ps | 62.6 ps | 144.0 ps | 237.4 ps | 62.9 ps | 150.1 ps | 0.959 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=0 B2=1 | 184.9 ps | 61.9 ps | 123.4 ps | 194.6 ps | 63.2 ps | 128.9 ps | 0.957 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=1 B2=0 | 187.1 ps | 74.3 ps | 130.7 ps | 196.9 ps | 73.3 ps | 135.1 ps | 0.967 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=1 B2=1 | 197.7 ps | 55.9 ps | 126.8 ps | 207.7 ps | 56.5 ps | 132.1 ps | 0.960 |
| OAI32_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=0 | 117.8 ps | 61.9 ps | 89.9 ps | 121.1 ps | 60.9 ps | 91.0 ps | 0.988 |
| OAI32_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=0 | 119.2 ps | 72.2 ps | 95.7 ps | 122.5 ps | 70.8 ps | 96.6 ps | 0.990 |
| OAI32_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=0 | 117.3 ps | 54.9 ps | 86.1 ps | 120.5 ps | 54.0 ps | 87.3 ps | 0.987 |
| OAI32_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=0 | 119.1 ps | 77.1 ps | 98.1 ps | 122.2 ps | 73.9 ps | 98.1 ps | 1.000 |
| OAI32_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=0 | 117.1 ps | 53.7 ps | 85.4 ps | 120.3 ps | 52.7 ps | 86.5 ps | 0.987 |
| OAI32_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=0 | 118.6 ps | 62.5 ps | 90.6 ps | 121.8 ps | 60.6 ps | 91.2 ps | 0.993 |
| OAI32_X1 | B1 -> Y | A1=1 A2=1 A3=1 B2=0 | 117.0 ps | 52.0 ps | 84.5 ps | 120.2 ps | 51.0 ps | 85.6 ps | 0.987 |
| OAI32_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=0 | 103.4 ps | 50.8 ps | 77.1 ps | 108.0 ps | 52.0 ps | 80.0 ps | 0.964 |
| OAI32_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=0 | 105.2 ps | 63.3 ps | 84.3 ps | 109.6 ps | 62.8 ps | 86.2 ps | 0.978 |
| OAI32_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=0 | 102.9 ps | 46.6 ps | 74.7 ps | 107.4 ps | 47.2 ps | 77.3 ps | 0.967 |
| OAI32_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=0 | 105.1 ps | 67.4 ps | 86.3 ps | 109.3 ps | 65.4 ps | 87.4 ps | 0.987 |
| OAI32_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=0 | 102.7 ps | 45.6 ps | 74.1 ps | 107.2 ps | 46.2 ps | 76.7 ps | 0.967 |
| OAI32_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=0 | 104.5 ps | 55.3 ps | 79.9 ps | 108.8 ps | 54.3 ps | 81.5 ps | 0.980 |
| OAI32_X1 | B2 -> Y | A1=1 A2=1 A3=1 B1=0 | 102.6 ps | 44.6 ps | 73.6 ps | 107.0 ps | 45.0 ps | 76.0 ps | 0.968 |
| XNOR2_X1 | A -> Y | B=0 | 144.8 ps | 70.0 ps | 107.4 ps | 137.2 ps | 68.1 ps | 102.7 ps | 1.046 |
| XNOR2_X1 | A -> Y (worst) (hs worst) | B=1 | 110.0 ps | 122.2 ps | 116.1 ps | 104.4 ps | 119.6 ps | 112.0 ps | 1.036 |
| XNOR2_X1 | B -> Y | A=0 | 129.6 ps | 63.8 ps | 96.7 ps | 123.7 ps | 58.0 ps | 90.9 ps | 1.064 |
| XNOR2_X1 | B -> Y | A=1 | 107.5 ps | 114.5 ps | 111.0 ps | 101.3 ps | 115.7 ps | 108.5 ps | 1.023 |
| XOR2_X1 | A -> X (worst) | B=0 | 170.1 ps | 149.2 ps | 159.6 ps | 140.2 ps | 143.5 ps | 141.8 ps | 1.126 |
| XOR2_X1 | A -> X | B=1 | 147.7 ps | 59.0 ps | 103.3 ps | 153.4 ps | 61.3 ps | 107.4 ps | 0.962 |
| XOR2_X1 | B -> X (hs worst) | A=0 | 151.4 ps | 133.3 ps | 142.3 ps | 153.6 ps | 131.5 ps | 142.5 ps | 0.998 |
| XOR2_X1 | B -> X | A=1 | 163.9 ps | 61.1 ps | 112.5 ps | 129.5 ps | 57.2 ps | 93.3 ps | 1.206 |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=0 C1=0 | 209.6 ps | 86.9 ps | 148.2 ps | - | - | - | - |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=1 C1=0 | 230.1 ps | 83.7 ps | 156.9 ps | - | - | - | - |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=1 B2=0 C1=0 | 262.8 ps | 84.9 ps | 173.9 ps | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=0 C1=0 | 238.7 ps | 92.9 ps | 165.8 ps | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=1 C1=0 | 262.7 ps | 89.7 ps | 176.2 ps | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=1 B2=0 C1=0 | 296.7 ps | 90.9 ps | 193.8 ps | - | - | - | - |
| AOI321_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=0 C1=0 | 261.4 ps | 95.4 ps | 178.4 ps | - | - | - | - |
| AOI321_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=1 C1=0 | 289.0 ps | 92.3 ps | 190.7 ps | - | - | - | - |
| AOI321_X1 | A3 -> Y (worst) | A1=1 A2=1 B1=1 B2=0 C1=0 | 323.9 ps | 93.5 ps | 208.7 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=0 A3=0 B2=1 C1=0 | 169.2 ps | 64.3 ps | 116.7 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=1 C1=0 | 180.4 ps | 64.5 ps | 122.4 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=1 C1=0 | 176.5 ps | 64.4 ps | 120.5 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=1 C1=0 | 206.7 ps | 64.7 ps | 135.7 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=1 C1=0 | 206.1 ps | 65.6 ps | 135.9 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=1 C1=0 | 239.8 ps | 65.8 ps | 152.8 ps | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=1 C1=0 | 269.8 ps | 65.9 ps | 167.8 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=0 A3=0 B1=1 C1=0 | 192.5 ps | 66.7 ps | 129.6 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=1 C1=0 | 205.1 ps | 66.8 ps | 135.9 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=1 C1=0 | 200.7 ps | 66.7 ps | 133.7 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=1 C1=0 | 234.6 ps | 67.0 ps | 150.8 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=1 C1=0 | 231.5 ps | 68.0 ps | 149.8 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=1 C1=0 | 268.7 ps | 68.2 ps | 168.5 ps | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=1 C1=0 | 299.7 ps | 68.2 ps | 183.9 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 B2=0 | 111.6 ps | 42.9 ps | 77.2 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 B2=1 | 133.2 ps | 43.1 ps | 88.1 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=1 B2=0 | 160.4 ps | 44.1 ps | 102.3 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 B2=0 | 117.5 ps | 42.9 ps | 80.2 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 B2=1 | 140.2 ps | 43.1 ps | 91.6 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=1 B2=0 | 169.1 ps | 44.1 ps | 106.6 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 B2=0 | 115.5 ps | 42.9 ps | 79.2 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 B2=1 | 137.7 ps | 43.1 ps | 90.4 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=1 B2=0 | 166.1 ps | 44.2 ps | 105.1 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 B2=0 | 130.3 ps | 42.9 ps | 86.6 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 B2=1 | 155.8 ps | 43.1 ps | 99.5 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=1 B2=0 | 188.8 ps | 44.1 ps | 116.5 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 B2=0 | 137.6 ps | 43.5 ps | 90.5 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 B2=1 | 164.7 ps | 43.6 ps | 104.1 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=1 B2=0 | 194.8 ps | 44.8 ps | 119.8 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 B2=0 | 156.2 ps | 43.5 ps | 99.8 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 B2=1 | 186.6 ps | 43.6 ps | 115.1 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=1 B2=0 | 221.2 ps | 44.7 ps | 133.0 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 B2=0 | 180.6 ps | 43.5 ps | 112.1 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 B2=1 | 215.6 ps | 43.7 ps | 129.6 ps | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=1 B2=0 | 251.5 ps | 44.8 ps | 148.1 ps | - | - | - | - |

a311oi_1, the hs cell next to AOI321_X1, has another function (Y = !((A1 & A2 & A3) | B1 | C1); AOI321_X1.spice says why it is the nearest): its own arcs, on the same bench.

| hs cell | arc | side vector | rise | fall | mean |
|---|---|---|---|---|---|
| a311oi_1 | A1 -> Y | A2=1 A3=1 B1=0 C1=0 | 211.0 ps | 83.2 ps | 147.1 ps |
| a311oi_1 | A2 -> Y | A1=1 A3=1 B1=0 C1=0 | 246.1 ps | 90.0 ps | 168.0 ps |
| a311oi_1 | A3 -> Y (worst) | A1=1 A2=1 B1=0 C1=0 | 259.2 ps | 91.9 ps | 175.6 ps |
| a311oi_1 | B1 -> Y | A1=0 A2=0 A3=0 C1=0 | 151.8 ps | 46.8 ps | 99.3 ps |
| a311oi_1 | B1 -> Y | A1=0 A2=0 A3=1 C1=0 | 163.5 ps | 46.9 ps | 105.2 ps |
| a311oi_1 | B1 -> Y | A1=0 A2=1 A3=0 C1=0 | 158.1 ps | 46.9 ps | 102.5 ps |
| a311oi_1 | B1 -> Y | A1=0 A2=1 A3=1 C1=0 | 188.1 ps | 47.1 ps | 117.6 ps |
| a311oi_1 | B1 -> Y | A1=1 A2=0 A3=0 C1=0 | 187.6 ps | 47.5 ps | 117.6 ps |
| a311oi_1 | B1 -> Y | A1=1 A2=0 A3=1 C1=0 | 224.6 ps | 47.7 ps | 136.2 ps |
| a311oi_1 | B1 -> Y | A1=1 A2=1 A3=0 C1=0 | 243.0 ps | 47.7 ps | 145.4 ps |
| a311oi_1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 | 130.0 ps | 42.9 ps | 86.5 ps |
| a311oi_1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 | 138.2 ps | 43.0 ps | 90.6 ps |
| a311oi_1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 | 134.4 ps | 42.9 ps | 88.7 ps |
| a311oi_1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 | 155.3 ps | 43.0 ps | 99.2 ps |
| a311oi_1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 | 162.0 ps | 43.4 ps | 102.7 ps |
| a311oi_1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 | 189.5 ps | 43.5 ps | 116.5 ps |
| a311oi_1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 | 209.3 ps | 43.5 ps | 126.4 ps |

## tt_025C_0v30: tt, 25 C, 0.3 V; input slew (20-80 %) 2.000 us, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 2.508 us / 2.528 us (0.992) | 2.508 us / 2.528 us (0.992) | 307.9 aJ / 312.0 aJ (0.987) | 698.1 fW / 698.2 fW (1.000) |
| NAND2_X1 | nand2_1 | 4.142 us / 4.158 us (0.996) | 4.292 us / 4.298 us (0.999) | 338.7 aJ / 340.3 aJ (0.995) | 702.1 fW / 702.1 fW (1.000) |
| AOI21_X1 | a21oi_1 | 3.732 us / 3.805 us (0.981) | 5.306 us / 5.413 us (0.980) | 358.8 aJ / 367.8 aJ (0.975) | 856.0 fW / 856.0 fW (1.000) |
| OAI21_X1 | o21ai_1 | 4.259 us / 4.526 us (0.941) | 5.146 us / 5.452 us (0.944) | 354.0 aJ / 383.4 aJ (0.923) | 883.3 fW / 883.5 fW (1.000) |
| INV_X2 | inv_2 | 1.871 us / 1.882 us (0.994) | 1.871 us / 1.882 us (0.994) | 340.7 aJ / 344.8 aJ (0.988) | 1.396 pW / 1.396 pW (1.000) |
| INV_X4 | inv_4 | 1.595 us / 1.598 us (0.998) | 1.595 us / 1.598 us (0.998) | 471.8 aJ / 473.4 aJ (0.997) | 2.792 pW / 2.792 pW (1.000) |
| BUF_X1 | buf_1 | 4.543 us / 4.313 us (1.053) | 4.543 us / 4.313 us (1.053) | 457.0 aJ / 489.2 aJ (0.934) | 1.061 pW / 1.421 pW (0.747) |
| NOR2_X1 | nor2_1 | 2.953 us / 2.990 us (0.988) | 3.087 us / 3.122 us (0.989) | 340.7 aJ / 346.9 aJ (0.982) | 717.2 fW / 717.2 fW (1.000) |
| AND2_X1 | and2_1 | 6.528 us / 5.604 us (1.165) | 6.726 us / 5.809 us (1.158) | 485.1 aJ / 509.0 aJ (0.953) | 1.370 pW / 1.734 pW (0.790) |
| NAND3_X1 | nand3_1 | 6.455 us / 6.674 us (0.967) | 6.766 us / 7.009 us (0.965) | 385.4 aJ / 400.6 aJ (0.962) | 531.6 fW / 531.7 fW (1.000) |
| NOR3_X1 | nor3_1 | 3.557 us / 3.703 us (0.961) | 3.792 us / 3.944 us (0.961) | 385.5 aJ / 406.5 aJ (0.948) | 608.8 fW / 608.8 fW (1.000) |
| OR2_X1 | or2_1 | 5.369 us / 4.783 us (1.122) | 5.468 us / 4.953 us (1.104) | 493.7 aJ / 509.0 aJ (0.970) | 813.9 fW / 1.151 pW (0.707) |
| AO21_X1 | a21o_1 | 5.594 us / 5.448 us (1.027) | 7.194 us / 7.055 us (1.020) | 545.2 aJ / 534.4 aJ (1.020) | 1.408 pW / 1.408 pW (1.000) |
| AOI22_X1 | a22oi_1 | 5.084 us / 5.127 us (0.992) | 5.875 us / 5.971 us (0.984) | 409.8 aJ / 413.9 aJ (0.990) | 969.5 fW / 969.5 fW (1.000) |
| NAND4_X1 | nand4_1 | 9.177 us / 9.542 us (0.962) | 9.763 us / 10.213 us (0.956) | 416.2 aJ / 434.3 aJ (0.958) | 360.2 fW / 359.8 fW (1.001) |
| OA21_X1 | o21a_1 | 5.930 us / 5.918 us (1.002) | 6.877 us / 6.908 us (0.996) | 533.8 aJ / 531.0 aJ (1.005) | 1.740 pW / 1.759 pW (0.989) |
| AOI221_X1 | a221oi_1 | 5.176 us / 5.328 us (0.971) | 7.302 us / 7.493 us (0.975) | 456.8 aJ / 472.8 aJ (0.966) | 914.3 fW / 914.4 fW (1.000) |
| AOI32_X1 | a32oi_1 | 5.977 us / 6.425 us (0.930) | 8.687 us / 9.255 us (0.939) | 413.3 aJ / 450.3 aJ (0.918) | 937.4 fW / 937.5 fW (1.000) |
| OAI32_X1 | o32ai_1 | 4.899 us / 5.148 us (0.952) | 6.742 us / 7.079 us (0.952) | 411.8 aJ / 438.4 aJ (0.939) | 1.082 pW / 1.082 pW (1.000) |
| XNOR2_X1 | xnor2_1 | 6.311 us / 6.281 us (1.005) | 7.446 us / 7.496 us (0.993) | 498.6 aJ / 478.7 aJ (1.042) | 1.988 pW / 2.016 pW (0.986) |
| XOR2_X1 | xor2_1 | 5.367 us / 5.437 us (0.987) | 5.609 us / 5.599 us (1.002) | 522.2 aJ / 500.1 aJ (1.044) | 1.600 pW / 1.600 pW (1.000) |
| AOI321_X1 | a311oi_1 | 5.521 us / 4.611 us (1.197) | 10.396 us / 9.690 us (1.073) | 451.9 aJ / 437.5 aJ (1.033) | 938.1 fW / 768.4 fW (1.221) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.061 % apart.

### Arcs at 0.3 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 1.668 us | 3.348 us | 2.508 us | 1.678 us | 3.379 us | 2.528 us | 0.992 |
| NAND2_X1 | A -> Y | B=1 | 1.697 us | 6.288 us | 3.992 us | 1.703 us | 6.333 us | 4.018 us | 0.994 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 1.730 us | 6.855 us | 4.292 us | 1.732 us | 6.864 us | 4.298 us | 0.999 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 2.600 us | 7.419 us | 5.010 us | 2.653 us | 7.614 us | 5.133 us | 0.976 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 2.673 us | 7.939 us | 5.306 us | 2.723 us | 8.102 us | 5.413 us | 0.980 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 1.908 us | 3.453 us | 2.680 us | 1.934 us | 3.513 us | 2.723 us | 0.984 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 2.152 us | 3.455 us | 2.804 us | 2.186 us | 3.515 us | 2.850 us | 0.984 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 2.257 us | 3.464 us | 2.860 us | 2.284 us | 3.524 us | 2.904 us | 0.985 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 2.574 us | 7.717 us | 5.146 us | 2.706 us | 8.197 us | 5.452 us | 0.944 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 2.258 us | 7.069 us | 4.663 us | 2.405 us | 7.607 us | 5.006 us | 0.932 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 1.688 us | 6.194 us | 3.941 us | 1.749 us | 6.638 us | 4.194 us | 0.940 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 1.694 us | 6.863 us | 4.278 us | 1.755 us | 7.285 us | 4.520 us | 0.947 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 1.693 us | 4.840 us | 3.267 us | 1.755 us | 5.168 us | 3.461 us | 0.944 |
| INV_X2 | A -> Y (worst) (hs worst) | - | 1.312 us | 2.431 us | 1.871 us | 1.319 us | 2.445 us | 1.882 us | 0.994 |
| INV_X4 | A -> Y (worst) (hs worst) | - | 1.108 us | 2.081 us | 1.595 us | 1.111 us | 2.085 us | 1.598 us | 0.998 |
| BUF_X1 | A -> X (worst) (hs worst) | - | 4.896 us | 4.189 us | 4.543 us | 4.662 us | 3.963 us | 4.313 us | 1.053 |
| NOR2_X1 | A -> Y (worst) (hs worst) | B=0 | 2.469 us | 3.705 us | 3.087 us | 2.496 us | 3.749 us | 3.122 us | 0.989 |
| NOR2_X1 | B -> Y | A=0 | 2.171 us | 3.468 us | 2.819 us | 2.200 us | 3.515 us | 2.857 us | 0.987 |
| AND2_X1 | A -> X | B=1 | 8.357 us | 4.305 us | 6.331 us | 6.827 us | 3.969 us | 5.398 us | 1.173 |
| AND2_X1 | B -> X (worst) (hs worst) | A=1 | 9.058 us | 4.393 us | 6.726 us | 7.561 us | 4.057 us | 5.809 us | 1.158 |
| NAND3_X1 | A -> Y | B=1 C=1 | 1.756 us | 10.264 us | 6.010 us | 1.785 us | 10.615 us | 6.200 us | 0.969 |
| NAND3_X1 | B -> Y | A=1 C=1 | 1.797 us | 11.380 us | 6.589 us | 1.824 us | 11.805 us | 6.814 us | 0.967 |
| NAND3_X1 | C -> Y (worst) (hs worst) | A=1 B=1 | 1.798 us | 11.733 us | 6.766 us | 1.830 us | 12.188 us | 7.009 us | 0.965 |
| NOR3_X1 | A -> Y (worst) (hs worst) | B=0 C=0 | 3.492 us | 4.092 us | 3.792 us | 3.640 us | 4.248 us | 3.944 us | 0.961 |
| NOR3_X1 | B -> Y | A=0 C=0 | 3.312 us | 3.925 us | 3.619 us | 3.463 us | 4.084 us | 3.774 us | 0.959 |
| NOR3_X1 | C -> Y | A=0 B=0 | 2.870 us | 3.653 us | 3.261 us | 2.992 us | 3.790 us | 3.391 us | 0.962 |
| OR2_X1 | A -> X (worst) (hs worst) | B=0 | 5.616 us | 5.319 us | 5.468 us | 5.135 us | 4.770 us | 4.953 us | 1.104 |
| OR2_X1 | B -> X | A=0 | 5.371 us | 5.169 us | 5.270 us | 4.739 us | 4.489 us | 4.614 us | 1.142 |
| AO21_X1 | A1 -> X | A2=1 B1=0 | 8.672 us | 5.074 us | 6.873 us | 8.425 us | 4.970 us | 6.698 us | 1.026 |
| AO21_X1 | A2 -> X (worst) (hs worst) | A1=1 B1=0 | 9.200 us | 5.187 us | 7.194 us | 9.007 us | 5.103 us | 7.055 us | 1.020 |
| AO21_X1 | B1 -> X | A1=0 A2=0 | 4.617 us | 4.345 us | 4.481 us | 4.441 us | 4.258 us | 4.350 us | 1.030 |
| AO21_X1 | B1 -> X | A1=0 A2=1 | 4.618 us | 4.663 us | 4.640 us | 4.442 us | 4.550 us | 4.496 us | 1.032 |
| AO21_X1 | B1 -> X | A1=1 A2=0 | 4.756 us | 4.806 us | 4.781 us | 4.588 us | 4.699 us | 4.644 us | 1.030 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=0 | 2.508 us | 8.370 us | 5.439 us | 2.528 us | 8.449 us | 5.489 us | 0.991 |
| AOI22_X1 | A1 -> Y | A2=1 B1=0 B2=1 | 2.790 us | 8.176 us | 5.483 us | 2.812 us | 8.245 us | 5.528 us | 0.992 |
| AOI22_X1 | A1 -> Y | A2=1 B1=1 B2=0 | 2.896 us | 8.220 us | 5.558 us | 2.910 us | 8.290 us | 5.600 us | 0.992 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=0 | 2.568 us | 8.920 us | 5.744 us | 2.604 us | 9.089 us | 5.847 us | 0.982 |
| AOI22_X1 | A2 -> Y | A1=1 B1=0 B2=1 | 2.874 us | 8.723 us | 5.799 us | 2.915 us | 8.881 us | 5.898 us | 0.983 |
| AOI22_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=1 B2=0 | 2.982 us | 8.768 us | 5.875 us | 3.016 us | 8.926 us | 5.971 us | 0.984 |
| AOI22_X1 | B1 -> Y | A1=0 A2=0 B2=1 | 1.954 us | 6.555 us | 4.255 us | 1.954 us | 6.580 us | 4.267 us | 0.997 |
| AOI22_X1 | B1 -> Y | A1=0 A2=1 B2=1 | 2.211 us | 6.559 us | 4.385 us | 2.208 us | 6.583 us | 4.396 us | 0.998 |
| AOI22_X1 | B1 -> Y | A1=1 A2=0 B2=1 | 2.322 us | 6.596 us | 4.459 us | 2.318 us | 6.619 us | 4.469 us | 0.998 |
| AOI22_X1 | B2 -> Y | A1=0 A2=0 B1=1 | 2.003 us | 7.104 us | 4.553 us | 2.011 us | 7.127 us | 4.569 us | 0.997 |
| AOI22_X1 | B2 -> Y | A1=0 A2=1 B1=1 | 2.285 us | 7.104 us | 4.695 us | 2.292 us | 7.128 us | 4.710 us | 0.997 |
| AOI22_X1 | B2 -> Y | A1=1 A2=0 B1=1 | 2.395 us | 7.140 us | 4.768 us | 2.405 us | 7.164 us | 4.784 us | 0.997 |
| NAND4_X1 | A -> Y | B=1 C=1 D=1 | 1.778 us | 14.687 us | 8.233 us | 1.806 us | 15.181 us | 8.494 us | 0.969 |
| NAND4_X1 | B -> Y | A=1 C=1 D=1 | 1.824 us | 16.472 us | 9.148 us | 1.857 us | 17.122 us | 9.489 us | 0.964 |
| NAND4_X1 | C -> Y | A=1 B=1 D=1 | 1.832 us | 17.294 us | 9.563 us | 1.870 us | 18.076 us | 9.973 us | 0.959 |
| NAND4_X1 | D -> Y (worst) (hs worst) | A=1 B=1 C=1 | 1.832 us | 17.695 us | 9.763 us | 1.879 us | 18.548 us | 10.213 us | 0.956 |
| OA21_X1 | A1 -> X (worst) (hs worst) | A2=0 B1=1 | 8.715 us | 5.040 us | 6.877 us | 8.785 us | 5.030 us | 6.908 us | 0.996 |
| OA21_X1 | A2 -> X | A1=0 B1=1 | 7.926 us | 4.757 us | 6.341 us | 7.875 us | 4.714 us | 6.295 us | 1.007 |
| OA21_X1 | B1 -> X | A1=0 A2=1 | 7.004 us | 4.025 us | 5.515 us | 6.957 us | 4.001 us | 5.479 us | 1.007 |
| OA21_X1 | B1 -> X | A1=1 A2=0 | 7.842 us | 4.169 us | 6.006 us | 7.892 us | 4.165 us | 6.029 us | 0.996 |
| OA21_X1 | B1 -> X | A1=1 A2=1 | 5.794 us | 4.032 us | 4.913 us | 5.756 us | 4.008 us | 4.882 us | 1.006 |
| AOI221_X1 | A1 -> Y | A2=1 B1=0 B2=0 C1=0 | 3.603 us | 9.605 us | 6.604 us | 3.724 us | 10.000 us | 6.862 us | 0.962 |
| AOI221_X1 | A1 -> Y | A2=1 B1=0 B2=1 C1=0 | 4.064 us | 9.503 us | 6.784 us | 4.206 us | 9.890 us | 7.048 us | 0.963 |
| AOI221_X1 | A1 -> Y | A2=1 B1=1 B2=0 C1=0 | 4.289 us | 9.553 us | 6.921 us | 4.370 us | 9.943 us | 7.157 us | 0.967 |
| AOI221_X1 | A2 -> Y | A1=1 B1=0 B2=0 C1=0 | 3.733 us | 10.205 us | 6.969 us | 3.841 us | 10.526 us | 7.183 us | 0.970 |
| AOI221_X1 | A2 -> Y | A1=1 B1=0 B2=1 C1=0 | 4.226 us | 10.099 us | 7.162 us | 4.352 us | 10.413 us | 7.382 us | 0.970 |
| AOI221_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=1 B2=0 C1=0 | 4.455 us | 10.149 us | 7.302 us | 4.519 us | 10.466 us | 7.493 us | 0.975 |
| AOI221_X1 | B1 -> Y | A1=0 A2=0 B2=1 C1=0 | 3.237 us | 8.307 us | 5.772 us | 3.311 us | 8.567 us | 5.939 us | 0.972 |
| AOI221_X1 | B1 -> Y | A1=0 A2=1 B2=1 C1=0 | 3.644 us | 8.311 us | 5.978 us | 3.729 us | 8.569 us | 6.149 us | 0.972 |
| AOI221_X1 | B1 -> Y | A1=1 A2=0 B2=1 C1=0 | 3.814 us | 8.355 us | 6.085 us | 3.895 us | 8.615 us | 6.255 us | 0.973 |
| AOI221_X1 | B2 -> Y | A1=0 A2=0 B1=1 C1=0 | 3.356 us | 8.983 us | 6.170 us | 3.445 us | 9.142 us | 6.293 us | 0.980 |
| AOI221_X1 | B2 -> Y | A1=0 A2=1 B1=1 C1=0 | 3.797 us | 8.983 us | 6.390 us | 3.897 us | 9.142 us | 6.519 us | 0.980 |
| AOI221_X1 | B2 -> Y | A1=1 A2=0 B1=1 C1=0 | 3.972 us | 9.027 us | 6.499 us | 4.066 us | 9.188 us | 6.627 us | 0.981 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=0 B2=0 | 2.342 us | 3.795 us | 3.068 us | 2.419 us | 3.919 us | 3.169 us | 0.968 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=0 B2=1 | 2.660 us | 3.797 us | 3.228 us | 2.756 us | 3.921 us | 3.338 us | 0.967 |
| AOI221_X1 | C1 -> Y | A1=0 A2=0 B1=1 B2=0 | 2.838 us | 3.806 us | 3.322 us | 2.887 us | 3.932 us | 3.410 us | 0.974 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=0 B2=0 | 2.633 us | 3.796 us | 3.214 us | 2.727 us | 3.921 us | 3.324 us | 0.967 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=0 B2=1 | 2.960 us | 3.798 us | 3.379 us | 3.073 us | 3.923 us | 3.498 us | 0.966 |
| AOI221_X1 | C1 -> Y | A1=0 A2=1 B1=1 B2=0 | 3.185 us | 3.808 us | 3.496 us | 3.237 us | 3.933 us | 3.585 us | 0.975 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=0 B2=0 | 2.767 us | 3.807 us | 3.287 us | 2.859 us | 3.931 us | 3.395 us | 0.968 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=0 B2=1 | 3.130 us | 3.808 us | 3.469 us | 3.239 us | 3.933 us | 3.586 us | 0.967 |
| AOI221_X1 | C1 -> Y | A1=1 A2=0 B1=1 B2=0 | 3.360 us | 3.818 us | 3.589 us | 3.407 us | 3.944 us | 3.675 us | 0.976 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=0 | 2.516 us | 13.057 us | 7.787 us | 2.656 us | 14.122 us | 8.389 us | 0.928 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=1 | 2.800 us | 12.741 us | 7.771 us | 2.971 us | 13.787 us | 8.379 us | 0.927 |
| AOI32_X1 | A1 -> Y | A2=1 A3=1 B1=1 B2=0 | 2.905 us | 12.843 us | 7.874 us | 3.071 us | 13.896 us | 8.484 us | 0.928 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=0 | 2.575 us | 14.072 us | 8.323 us | 2.729 us | 15.152 us | 8.940 us | 0.931 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=1 | 2.881 us | 13.750 us | 8.315 us | 3.069 us | 14.810 us | 8.940 us | 0.930 |
| AOI32_X1 | A2 -> Y | A1=1 A3=1 B1=1 B2=0 | 2.988 us | 13.852 us | 8.420 us | 3.171 us | 14.920 us | 9.045 us | 0.931 |
| AOI32_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=0 | 2.603 us | 14.561 us | 8.582 us | 2.741 us | 15.548 us | 9.144 us | 0.939 |
| AOI32_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=1 | 2.924 us | 14.238 us | 8.581 us | 3.092 us | 15.204 us | 9.148 us | 0.938 |
| AOI32_X1 | A3 -> Y (worst) (hs worst) | A1=1 A2=1 B1=1 B2=0 | 3.033 us | 14.341 us | 8.687 us | 3.197 us | 15.314 us | 9.255 us | 0.939 |
| AOI32_X1 | B1 -> Y | A1=0 A2=0 A3=0 B2=1 | 1.877 us | 6.564 us | 4.220 us | 1.983 us | 7.206 us | 4.595 us | 0.918 |
| AOI32_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=1 | 1.954 us | 6.566 us | 4.260 us | 2.073 us | 7.208 us | 4.640 us | 0.918 |
| AOI32_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=1 | 1.954 us | 6.566 us | 4.260 us | 2.073 us | 7.208 us | 4.640 us | 0.918 |
| AOI32_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=1 | 2.208 us | 6.570 us | 4.389 us | 2.361 us | 7.211 us | 4.786 us | 0.917 |
| AOI32_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=1 | 2.027 us | 6.603 us | 4.315 us | 2.142 us | 7.248 us | 4.695 us | 0.919 |
| AOI32_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=1 | 2.315 us | 6.607 us | 4.461 us | 2.462 us | 7.250 us | 4.856 us | 0.919 |
| AOI32_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=1 | 2.371 us | 6.607 us | 4.489 us | 2.525 us | 7.250 us | 4.888 us | 0.918 |
| AOI32_X1 | B2 -> Y | A1=0 A2=0 A3=0 B1=1 | 1.929 us | 7.163 us | 4.546 us | 2.018 us | 7.685 us | 4.852 us | 0.937 |
| AOI32_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=1 | 2.015 us | 7.164 us | 4.590 us | 2.114 us | 7.686 us | 4.900 us | 0.937 |
| AOI32_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=1 | 2.015 us | 7.164 us | 4.590 us | 2.114 us | 7.686 us | 4.900 us | 0.937 |
| AOI32_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=1 | 2.299 us | 7.165 us | 4.732 us | 2.425 us | 7.687 us | 5.056 us | 0.936 |
| AOI32_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=1 | 2.090 us | 7.201 us | 4.646 us | 2.185 us | 7.726 us | 4.955 us | 0.937 |
| AOI32_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=1 | 2.409 us | 7.201 us | 4.805 us | 2.529 us | 7.725 us | 5.127 us | 0.937 |
| AOI32_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=1 | 2.467 us | 7.202 us | 4.834 us | 2.594 us | 7.725 us | 5.159 us | 0.937 |
| OAI32_X1 | A1 -> Y | A2=0 A3=0 B1=0 B2=1 | 3.722 us | 9.021 us | 6.372 us | 3.923 us | 9.537 us | 6.730 us | 0.947 |
| OAI32_X1 | A1 -> Y (worst) (hs worst) | A2=0 A3=0 B1=1 B2=0 | 3.761 us | 9.723 us | 6.742 us | 3.964 us | 10.194 us | 7.079 us | 0.952 |
| OAI32_X1 | A1 -> Y | A2=0 A3=0 B1=1 B2=1 | 3.866 us | 7.539 us | 5.702 us | 4.073 us | 7.954 us | 6.014 us | 0.948 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=0 B2=1 | 3.495 us | 8.451 us | 5.973 us | 3.702 us | 8.958 us | 6.330 us | 0.944 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=1 B2=0 | 3.533 us | 9.145 us | 6.339 us | 3.742 us | 9.607 us | 6.675 us | 0.950 |
| OAI32_X1 | A2 -> Y | A1=0 A3=0 B1=1 B2=1 | 3.637 us | 7.119 us | 5.378 us | 3.851 us | 7.534 us | 5.693 us | 0.945 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=0 B2=1 | 3.086 us | 7.825 us | 5.455 us | 3.246 us | 8.244 us | 5.745 us | 0.950 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=1 B2=0 | 3.123 us | 8.515 us | 5.819 us | 3.285 us | 8.888 us | 6.087 us | 0.956 |
| OAI32_X1 | A3 -> Y | A1=0 A2=0 B1=1 B2=1 | 3.225 us | 6.648 us | 4.936 us | 3.392 us | 6.994 us | 5.193 us | 0.951 |
| OAI32_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=0 | 2.517 us | 7.067 us | 4.792 us | 2.606 us | 7.383 us | 4.995 us | 0.959 |
| OAI32_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=0 | 2.534 us | 7.784 us | 5.159 us | 2.624 us | 8.154 us | 5.389 us | 0.957 |
| OAI32_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=0 | 2.533 us | 5.477 us | 4.005 us | 2.622 us | 5.713 us | 4.168 us | 0.961 |
| OAI32_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=0 | 2.536 us | 8.391 us | 5.463 us | 2.625 us | 8.812 us | 5.718 us | 0.955 |
| OAI32_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=0 | 2.533 us | 5.479 us | 4.006 us | 2.622 us | 5.715 us | 4.169 us | 0.961 |
| OAI32_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=0 | 2.546 us | 5.981 us | 4.264 us | 2.636 us | 6.255 us | 4.446 us | 0.959 |
| OAI32_X1 | B1 -> Y | A1=1 A2=1 A3=1 B2=0 | 2.535 us | 4.940 us | 3.738 us | 2.625 us | 5.149 us | 3.887 us | 0.962 |
| OAI32_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=0 | 2.211 us | 6.437 us | 4.324 us | 2.315 us | 6.800 us | 4.558 us | 0.949 |
| OAI32_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=0 | 2.227 us | 7.150 us | 4.689 us | 2.333 us | 7.568 us | 4.950 us | 0.947 |
| OAI32_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=0 | 2.224 us | 5.035 us | 3.630 us | 2.330 us | 5.307 us | 3.818 us | 0.951 |
| OAI32_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=0 | 2.228 us | 7.751 us | 4.990 us | 2.334 us | 8.220 us | 5.277 us | 0.946 |
| OAI32_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=0 | 2.224 us | 5.036 us | 3.630 us | 2.330 us | 5.308 us | 3.819 us | 0.951 |
| OAI32_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=0 | 2.238 us | 5.535 us | 3.887 us | 2.345 us | 5.845 us | 4.095 us | 0.949 |
| OAI32_X1 | B2 -> Y | A1=1 A2=1 A3=1 B1=0 | 2.226 us | 4.561 us | 3.393 us | 2.332 us | 4.800 us | 3.566 us | 0.952 |
| XNOR2_X1 | A -> Y | B=0 | 2.668 us | 8.141 us | 5.405 us | 2.629 us | 7.988 us | 5.308 us | 1.018 |
| XNOR2_X1 | A -> Y | B=1 | 7.419 us | 7.455 us | 7.437 us | 7.626 us | 7.258 us | 7.442 us | 0.999 |
| XNOR2_X1 | B -> Y | A=0 | 2.369 us | 7.546 us | 4.957 us | 2.337 us | 7.418 us | 4.878 us | 1.016 |
| XNOR2_X1 | B -> Y (worst) (hs worst) | A=1 | 6.928 us | 7.963 us | 7.446 us | 7.225 us | 7.767 us | 7.496 us | 0.993 |
| XOR2_X1 | A -> X (hs worst) | B=0 | 5.561 us | 5.446 us | 5.503 us | 6.031 us | 5.167 us | 5.599 us | 0.983 |
| XOR2_X1 | A -> X | B=1 | 2.720 us | 7.763 us | 5.241 us | 2.815 us | 8.267 us | 5.541 us | 0.946 |
| XOR2_X1 | B -> X | A=0 | 5.125 us | 5.103 us | 5.114 us | 5.795 us | 4.930 us | 5.363 us | 0.954 |
| XOR2_X1 | B -> X (worst) | A=1 | 2.859 us | 8.359 us | 5.609 us | 2.758 us | 7.736 us | 5.247 us | 1.069 |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=0 C1=0 | 3.570 us | 15.021 us | 9.295 us | - | - | - | - |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=0 B2=1 C1=0 | 4.020 us | 14.835 us | 9.427 us | - | - | - | - |
| AOI321_X1 | A1 -> Y | A2=1 A3=1 B1=1 B2=0 C1=0 | 4.187 us | 14.953 us | 9.570 us | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=0 C1=0 | 3.691 us | 16.027 us | 9.859 us | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=0 B2=1 C1=0 | 4.173 us | 15.837 us | 10.005 us | - | - | - | - |
| AOI321_X1 | A2 -> Y | A1=1 A3=1 B1=1 B2=0 C1=0 | 4.344 us | 15.956 us | 10.150 us | - | - | - | - |
| AOI321_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=0 C1=0 | 3.744 us | 16.447 us | 10.095 us | - | - | - | - |
| AOI321_X1 | A3 -> Y | A1=1 A2=1 B1=0 B2=1 C1=0 | 4.244 us | 16.256 us | 10.250 us | - | - | - | - |
| AOI321_X1 | A3 -> Y (worst) | A1=1 A2=1 B1=1 B2=0 C1=0 | 4.419 us | 16.374 us | 10.396 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=0 A3=0 B2=1 C1=0 | 3.093 us | 8.301 us | 5.697 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=0 A3=1 B2=1 C1=0 | 3.223 us | 8.303 us | 5.763 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=1 A3=0 B2=1 C1=0 | 3.222 us | 8.303 us | 5.763 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=0 A2=1 A3=1 B2=1 C1=0 | 3.621 us | 8.305 us | 5.963 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=0 A3=0 B2=1 C1=0 | 3.360 us | 8.348 us | 5.854 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=0 A3=1 B2=1 C1=0 | 3.793 us | 8.349 us | 6.071 us | - | - | - | - |
| AOI321_X1 | B1 -> Y | A1=1 A2=1 A3=0 B2=1 C1=0 | 3.893 us | 8.349 us | 6.121 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=0 A3=0 B1=1 C1=0 | 3.179 us | 8.794 us | 5.986 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=0 A3=1 B1=1 C1=0 | 3.316 us | 8.794 us | 6.055 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=1 A3=0 B1=1 C1=0 | 3.316 us | 8.794 us | 6.055 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=0 A2=1 A3=1 B1=1 C1=0 | 3.740 us | 8.793 us | 6.266 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=0 A3=0 B1=1 C1=0 | 3.456 us | 8.839 us | 6.148 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=0 A3=1 B1=1 C1=0 | 3.914 us | 8.837 us | 6.375 us | - | - | - | - |
| AOI321_X1 | B2 -> Y | A1=1 A2=1 A3=0 B1=1 C1=0 | 4.018 us | 8.837 us | 6.428 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 B2=0 | 2.246 us | 3.802 us | 3.024 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 B2=1 | 2.559 us | 3.804 us | 3.182 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=0 B1=1 B2=0 | 2.684 us | 3.815 us | 3.249 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 B2=0 | 2.339 us | 3.803 us | 3.071 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 B2=1 | 2.656 us | 3.805 us | 3.231 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=0 A3=1 B1=1 B2=0 | 2.792 us | 3.815 us | 3.304 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 B2=0 | 2.339 us | 3.803 us | 3.071 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 B2=1 | 2.656 us | 3.805 us | 3.230 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=0 B1=1 B2=0 | 2.792 us | 3.815 us | 3.303 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 B2=0 | 2.624 us | 3.805 us | 3.215 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 B2=1 | 2.952 us | 3.806 us | 3.379 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=0 A2=1 A3=1 B1=1 B2=0 | 3.121 us | 3.816 us | 3.469 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 B2=0 | 2.441 us | 3.814 us | 3.127 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 B2=1 | 2.793 us | 3.815 us | 3.304 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=0 B1=1 B2=0 | 2.932 us | 3.826 us | 3.379 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 B2=0 | 2.760 us | 3.815 us | 3.288 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 B2=1 | 3.123 us | 3.816 us | 3.469 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=0 A3=1 B1=1 B2=0 | 3.296 us | 3.827 us | 3.561 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 B2=0 | 2.837 us | 3.815 us | 3.326 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 B2=1 | 3.224 us | 3.816 us | 3.520 us | - | - | - | - |
| AOI321_X1 | C1 -> Y | A1=1 A2=1 A3=0 B1=1 B2=0 | 3.401 us | 3.827 us | 3.614 us | - | - | - | - |

a311oi_1, the hs cell next to AOI321_X1, has another function (Y = !((A1 & A2 & A3) | B1 | C1); AOI321_X1.spice says why it is the nearest): its own arcs, on the same bench.

| hs cell | arc | side vector | rise | fall | mean |
|---|---|---|---|---|---|
| a311oi_1 | A1 -> Y | A2=1 A3=1 B1=0 C1=0 | 3.815 us | 13.760 us | 8.788 us |
| a311oi_1 | A2 -> Y | A1=1 A3=1 B1=0 C1=0 | 4.005 us | 14.948 us | 9.477 us |
| a311oi_1 | A3 -> Y (worst) | A1=1 A2=1 B1=0 C1=0 | 4.065 us | 15.315 us | 9.690 us |
| a311oi_1 | B1 -> Y | A1=0 A2=0 A3=0 C1=0 | 3.024 us | 4.180 us | 3.602 us |
| a311oi_1 | B1 -> Y | A1=0 A2=0 A3=1 C1=0 | 3.150 us | 4.181 us | 3.666 us |
| a311oi_1 | B1 -> Y | A1=0 A2=1 A3=0 C1=0 | 3.150 us | 4.181 us | 3.665 us |
| a311oi_1 | B1 -> Y | A1=0 A2=1 A3=1 C1=0 | 3.538 us | 4.183 us | 3.860 us |
| a311oi_1 | B1 -> Y | A1=1 A2=0 A3=0 C1=0 | 3.299 us | 4.192 us | 3.746 us |
| a311oi_1 | B1 -> Y | A1=1 A2=0 A3=1 C1=0 | 3.723 us | 4.194 us | 3.959 us |
| a311oi_1 | B1 -> Y | A1=1 A2=1 A3=0 C1=0 | 3.818 us | 4.194 us | 4.006 us |
| a311oi_1 | C1 -> Y | A1=0 A2=0 A3=0 B1=0 | 2.634 us | 3.881 us | 3.258 us |
| a311oi_1 | C1 -> Y | A1=0 A2=0 A3=1 B1=0 | 2.739 us | 3.882 us | 3.310 us |
| a311oi_1 | C1 -> Y | A1=0 A2=1 A3=0 B1=0 | 2.738 us | 3.882 us | 3.310 us |
| a311oi_1 | C1 -> Y | A1=0 A2=1 A3=1 B1=0 | 3.061 us | 3.883 us | 3.472 us |
| a311oi_1 | C1 -> Y | A1=1 A2=0 A3=0 B1=0 | 2.885 us | 3.893 us | 3.389 us |
| a311oi_1 | C1 -> Y | A1=1 A2=0 A3=1 B1=0 | 3.244 us | 3.894 us | 3.569 us |
| a311oi_1 | C1 -> Y | A1=1 A2=1 A3=0 B1=0 | 3.338 us | 3.894 us | 3.616 us |

## Run times

- bench tt_025C_1v80: 385.0 s of ngspice over 22 decks, one per cell, one thread each, side by side
- bench tt_025C_0v30: 409.4 s of ngspice over 22 decks, one per cell, one thread each, side by side
- `bract cell cells/INV_X1.spice`: placement solver 730 ms (signoff/widths.py run)
- `bract cell cells/NAND2_X1.spice`: placement solver 1059 ms (signoff/widths.py run)
- `bract cell cells/AOI21_X1.spice`: placement solver 3072 ms (signoff/widths.py run)
- `bract cell cells/OAI21_X1.spice`: placement solver 2388 ms (signoff/widths.py run)
- `bract cell cells/INV_X2.spice`: placement solver 1368 ms (signoff/widths.py run)
- `bract cell cells/INV_X4.spice`: placement solver 2750 ms (signoff/widths.py run)
- `bract cell cells/BUF_X1.spice`: placement solver 2298 ms (signoff/widths.py run)
- `bract cell cells/NOR2_X1.spice`: placement solver 1084 ms (signoff/widths.py run)
- `bract cell cells/AND2_X1.spice`: placement solver 2598 ms (signoff/widths.py run)
- `bract cell cells/NAND3_X1.spice`: placement solver 2606 ms (signoff/widths.py run)
- `bract cell cells/NOR3_X1.spice`: placement solver 2597 ms (signoff/widths.py run)
- `bract cell cells/OR2_X1.spice`: placement solver 1787 ms (signoff/widths.py run)
- `bract cell cells/AO21_X1.spice`: placement solver 7491 ms (signoff/widths.py run)
- `bract cell cells/AOI22_X1.spice`: placement solver 3312 ms (signoff/widths.py run)
- `bract cell cells/NAND4_X1.spice`: placement solver 3207 ms (signoff/widths.py run)
- `bract cell cells/OA21_X1.spice`: placement solver 4998 ms (signoff/widths.py run)
- `bract cell cells/AOI221_X1.spice`: placement solver 6227 ms (signoff/widths.py run)
- `bract cell cells/AOI32_X1.spice`: placement solver 6759 ms (signoff/widths.py run)
- `bract cell cells/OAI32_X1.spice`: placement solver 3845 ms (signoff/widths.py run)
- `bract cell cells/XNOR2_X1.spice`: placement solver 19001 ms (signoff/widths.py run)
- `bract cell cells/XOR2_X1.spice`: placement solver 12339 ms (signoff/widths.py run)
- `bract cell cells/AOI321_X1.spice`: placement solver 10892 ms (signoff/widths.py run)
