# Figures not yet met (test copy: one row that no check judges)

Its name starts with a figure that extract/figures.py judges, but it is another figure:
no check judges it, so the figures check must fail on it.

| figure | target | now |
|---|---|---|
| INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1, worst arc | <= inv_1's worst arc | (test row) |
