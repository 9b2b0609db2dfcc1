# Figures not yet met (test copy: the three extraction figures listed)

| figure | target | now |
|---|---|---|
| INV_X1 width vs sky130_fd_sc_hs__inv_1 | <= 1.44 um | test |
| INV_X1 width 2 sites | <= 0.96 um | test |
| INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1 | <= inv_1 | test |
