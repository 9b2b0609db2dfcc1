# INV_X1 next to sky130_fd_sc_hs__inv_1

Written by `make report` (extract/report.py); do not edit. Both cells are extracted
from layout with Magic (R and C, extresist; extract/pex.tcl): ours from
build/mag/INV_X1.mag, the kit's from the sky130hs GDS (comparison only). Same bench
for both (extract/compare.toml): linear input ramp, capacitive load, one supply per
cell. Delay: input 50 % to output 50 %. Energy per transition: energy drawn from
VPWR over the edge less static leakage, mean of the rising and falling output edge
(includes the load's share; the falling output edge is slightly negative: the
rising input returns charge to VPWR through the pFET's gate capacitance).

## Area

| cell | width | height | area |
|---|---|---|---|
| INV_X1 | 0.96 um | 3.33 um | 3.1968 um^2 |
| sky130_fd_sc_hs__inv_1 | 1.44 um | 3.33 um | 4.7952 um^2 |

INV_X1 is 67 % of inv_1's area (2 sites).

## tt_025C_1v80: tt, 25 C, 1.8 V; input slew (20-80 %) 50.0 ps, load 5 fF

| cell | fall delay | rise delay | mean delay | energy/transition (rise, fall) |
|---|---|---|---|---|
| INV_X1 | 37.6 ps | 61.6 ps | 49.6 ps | 11.77 fJ (24.72 fJ, -1.19 fJ) |
| sky130_fd_sc_hs__inv_1 | 37.8 ps | 62.0 ps | 49.9 ps | 11.99 fJ (25.14 fJ, -1.16 fJ) |

INV_X1 / inv_1: delay 0.993, energy 0.981.

## tt_025C_0v30: tt, 25 C, 0.3 V; input slew (20-80 %) 2.000 us, load 5 fF

| cell | fall delay | rise delay | mean delay | energy/transition (rise, fall) |
|---|---|---|---|---|
| INV_X1 | 3.428 us | 1.692 us | 2.560 us | 319.7 aJ (652.4 aJ, -12.9 aJ) |
| sky130_fd_sc_hs__inv_1 | 3.475 us | 1.706 us | 2.591 us | 326.3 aJ (664.8 aJ, -12.2 aJ) |

INV_X1 / inv_1: delay 0.988, energy 0.980.

## Layout and solver time

`bract cell cells/INV_X1.spice` printed `bract: INV_X1 width_um=0.96 sites=2 solver_ms=2298 conflicts=23023 checks=30 candidates=2 routed=2 row_bound_um=0.96 out_af=975.1`;
the whole run (netlist to .mag) took 2312 ms wall, of which the
placement solver 2298 ms. Width from the run: 0.96 um.
