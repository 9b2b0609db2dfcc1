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
| INV_X1 | inv_1 | 48.4 ps / 48.6 ps (0.997) | 48.4 ps / 48.6 ps (0.997) | 11.32 fJ / 11.46 fJ (0.988) | 263.6 pW / 263.6 pW (1.000) |
| NAND2_X1 | nand2_1 | 57.7 ps / 57.5 ps (1.004) | 59.4 ps / 59.5 ps (0.999) | 12.67 fJ / 12.77 fJ (0.992) | 263.5 pW / 263.5 pW (1.000) |
| AOI21_X1 | a21oi_1 | 83.9 ps / 79.7 ps (1.052) | 105.1 ps / 99.8 ps (1.053) | 13.77 fJ / 14.08 fJ (0.978) | 251.0 pW / 251.0 pW (1.000) |
| OAI21_X1 | o21ai_1 | 72.1 ps / 74.5 ps (0.968) | 101.0 ps / 103.3 ps (0.978) | 13.89 fJ / 14.66 fJ (0.947) | 292.1 pW / 292.1 pW (1.000) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.003 % apart.

### Arcs at 1.8 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 60.1 ps | 36.8 ps | 48.4 ps | 60.3 ps | 36.9 ps | 48.6 ps | 0.997 |
| NAND2_X1 | A -> Y | B=1 | 63.4 ps | 48.6 ps | 56.0 ps | 62.5 ps | 48.5 ps | 55.5 ps | 1.009 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 68.9 ps | 50.0 ps | 59.4 ps | 68.9 ps | 50.1 ps | 59.5 ps | 0.999 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 124.9 ps | 61.0 ps | 92.9 ps | 122.1 ps | 57.6 ps | 89.9 ps | 1.034 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 147.8 ps | 62.3 ps | 105.1 ps | 140.7 ps | 58.9 ps | 99.8 ps | 1.053 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 85.1 ps | 42.2 ps | 63.6 ps | 82.1 ps | 38.6 ps | 60.3 ps | 1.055 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 101.1 ps | 42.4 ps | 71.7 ps | 98.9 ps | 38.8 ps | 68.9 ps | 1.042 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 126.8 ps | 45.0 ps | 85.9 ps | 120.3 ps | 39.5 ps | 79.9 ps | 1.075 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 137.3 ps | 64.8 ps | 101.0 ps | 140.0 ps | 66.6 ps | 103.3 ps | 0.978 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 120.7 ps | 57.4 ps | 89.0 ps | 126.9 ps | 57.6 ps | 92.3 ps | 0.965 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 62.1 ps | 49.6 ps | 55.9 ps | 65.1 ps | 50.5 ps | 57.8 ps | 0.967 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 62.9 ps | 61.1 ps | 62.0 ps | 65.9 ps | 62.0 ps | 64.0 ps | 0.969 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 61.7 ps | 43.8 ps | 52.8 ps | 64.8 ps | 45.7 ps | 55.3 ps | 0.955 |

## tt_025C_0v30: tt, 25 C, 0.3 V; input slew (20-80 %) 2.000 us, load 5 fF

Each entry: ours / the hs cell's (ratio).

| cell | hs cell | mean delay | worst arc | energy/transition | leakage |
|---|---|---|---|---|---|
| INV_X1 | inv_1 | 2.504 us / 2.526 us (0.992) | 2.504 us / 2.526 us (0.992) | 307.6 aJ / 311.9 aJ (0.986) | 698.1 fW / 698.2 fW (1.000) |
| NAND2_X1 | nand2_1 | 4.133 us / 4.157 us (0.994) | 4.267 us / 4.297 us (0.993) | 337.3 aJ / 340.2 aJ (0.991) | 702.1 fW / 702.1 fW (1.000) |
| AOI21_X1 | a21oi_1 | 3.724 us / 3.805 us (0.979) | 5.304 us / 5.412 us (0.980) | 358.0 aJ / 367.8 aJ (0.973) | 856.0 fW / 856.0 fW (1.000) |
| OAI21_X1 | o21ai_1 | 4.342 us / 4.526 us (0.959) | 5.367 us / 5.452 us (0.985) | 362.2 aJ / 383.4 aJ (0.945) | 883.4 fW / 883.4 fW (1.000) |

Leakage at gmin 1e-17 S instead of 1e-15 S: at most 0.021 % apart.

### Arcs at 0.3 V

| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | ratio |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | A -> Y (worst) (hs worst) | - | 1.666 us | 3.343 us | 2.504 us | 1.676 us | 3.375 us | 2.526 us | 0.992 |
| NAND2_X1 | A -> Y | B=1 | 1.699 us | 6.298 us | 3.998 us | 1.702 us | 6.332 us | 4.017 us | 0.995 |
| NAND2_X1 | B -> Y (worst) (hs worst) | A=1 | 1.723 us | 6.812 us | 4.267 us | 1.731 us | 6.863 us | 4.297 us | 0.993 |
| AOI21_X1 | A1 -> Y | A2=1 B1=0 | 2.596 us | 7.403 us | 5.000 us | 2.653 us | 7.613 us | 5.133 us | 0.974 |
| AOI21_X1 | A2 -> Y (worst) (hs worst) | A1=1 B1=0 | 2.671 us | 7.936 us | 5.304 us | 2.722 us | 8.102 us | 5.412 us | 0.980 |
| AOI21_X1 | B1 -> Y | A1=0 A2=0 | 1.902 us | 3.442 us | 2.672 us | 1.934 us | 3.513 us | 2.723 us | 0.981 |
| AOI21_X1 | B1 -> Y | A1=0 A2=1 | 2.145 us | 3.444 us | 2.795 us | 2.186 us | 3.515 us | 2.850 us | 0.980 |
| AOI21_X1 | B1 -> Y | A1=1 A2=0 | 2.249 us | 3.454 us | 2.852 us | 2.284 us | 3.525 us | 2.905 us | 0.982 |
| OAI21_X1 | A1 -> Y (worst) (hs worst) | A2=0 B1=1 | 2.667 us | 8.068 us | 5.367 us | 2.706 us | 8.198 us | 5.452 us | 0.985 |
| OAI21_X1 | A2 -> Y | A1=0 B1=1 | 2.267 us | 7.132 us | 4.699 us | 2.405 us | 7.608 us | 5.006 us | 0.939 |
| OAI21_X1 | B1 -> Y | A1=0 A2=1 | 1.687 us | 6.188 us | 3.938 us | 1.749 us | 6.638 us | 4.193 us | 0.939 |
| OAI21_X1 | B1 -> Y | A1=1 A2=0 | 1.694 us | 7.185 us | 4.439 us | 1.755 us | 7.284 us | 4.519 us | 0.982 |
| OAI21_X1 | B1 -> Y | A1=1 A2=1 | 1.693 us | 4.837 us | 3.265 us | 1.755 us | 5.167 us | 3.461 us | 0.943 |

## Run times

- bench tt_025C_1v80: 38.3 s wall (ngspice, one thread, the two corners side by side), measured when first run (cached)
- bench tt_025C_0v30: 33.1 s wall (ngspice, one thread, the two corners side by side), measured when first run (cached)
- `bract cell cells/INV_X1.spice`: placement solver 2458 ms (signoff/widths.py run)
- `bract cell cells/NAND2_X1.spice`: placement solver 4330 ms (signoff/widths.py run)
- `bract cell cells/AOI21_X1.spice`: placement solver 10305 ms (signoff/widths.py run)
- `bract cell cells/OAI21_X1.spice`: placement solver 16542 ms (signoff/widths.py run)
