# Cell widths next to the nearest sky130_fd_sc_hs cell

Written by `make widths-report` (signoff/widths.py); do not edit. CI writes it again
(`make widths`) and compares. Our width: the `width_um` that `bract cell` prints for
the netlist (equal to the .mag's FIXED_BBOX); the row bound: its `row_bound_um` if it
prints one. hs width: the LEF SIZE of the kit's cell
(sky130hs/lef/sky130_fd_sc_hs_merged.lef, comparison only). Targets: a cell's declared
sites (of 0.48 um), else its hs cell's width (the tie cells' hs cell, conb_1, ties
through poly resistors: only the width compares, cells/TIEHI_X1.spice). After the
library's cells, the router's proof case (XOR2: tests/cases/route/,
not a library cell). An unmet target, or a
cell that does not route, is a row of UNMET.md (the figures check, extract/figures.py,
holds that). Why a cell does not route: `make route-proof` prints bract's line
("does not route within" the search counts of tech/sky130_hs.toml [route]).

| cell | netlist | devices | our width | row bound | nearest hs cell | hs width | target | |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | cells/INV_X1.spice | 2 | 0.96 um (2 sites) | 0.96 | sky130_fd_sc_hs__inv_1 | 1.44 um | <= 0.96 um (2 sites) | met |
| NAND2_X1 | cells/NAND2_X1.spice | 4 | 1.44 um (3 sites) | 1.44 | sky130_fd_sc_hs__nand2_1 | 1.44 um | <= 1.44 um (3 sites) | met |
| AOI21_X1 | cells/AOI21_X1.spice | 6 | 1.92 um (4 sites) | 1.92 | sky130_fd_sc_hs__a21oi_1 | 1.92 um | <= 1.92 um (4 sites) | met |
| OAI21_X1 | cells/OAI21_X1.spice | 6 | 2.40 um (5 sites) | 1.92 | sky130_fd_sc_hs__o21ai_1 | 2.40 um | <= 1.92 um (4 sites) | UNMET |
| INV_X2 | cells/INV_X2.spice | 2 | 1.44 um (3 sites) | 1.44 | sky130_fd_sc_hs__inv_2 | 1.44 um | <= 1.44 um (hs) | met |
| INV_X4 | cells/INV_X4.spice | 2 | 2.40 um (5 sites) | 2.40 | sky130_fd_sc_hs__inv_4 | 2.40 um | <= 2.40 um (hs) | met |
| BUF_X1 | cells/BUF_X1.spice | 4 | 1.92 um (4 sites) | 1.92 | sky130_fd_sc_hs__buf_1 | 1.92 um | <= 1.92 um (hs) | met |
| NOR2_X1 | cells/NOR2_X1.spice | 4 | 1.44 um (3 sites) | 1.44 | sky130_fd_sc_hs__nor2_1 | 1.44 um | <= 1.44 um (hs) | met |
| AND2_X1 | cells/AND2_X1.spice | 6 | 2.40 um (5 sites) | 2.40 | sky130_fd_sc_hs__and2_1 | 2.40 um | <= 2.40 um (hs) | met |
| NAND3_X1 | cells/NAND3_X1.spice | 6 | 1.92 um (4 sites) | 1.92 | sky130_fd_sc_hs__nand3_1 | 2.40 um | <= 2.40 um (hs) | met |
| NOR3_X1 | cells/NOR3_X1.spice | 6 | 1.92 um (4 sites) | 1.92 | sky130_fd_sc_hs__nor3_1 | 1.92 um | <= 1.92 um (hs) | met |
| OR2_X1 | cells/OR2_X1.spice | 6 | 2.40 um (5 sites) | 2.40 | sky130_fd_sc_hs__or2_1 | 2.40 um | <= 2.40 um (hs) | met |
| AO21_X1 | cells/AO21_X1.spice | 8 | 2.88 um (6 sites) | 2.88 | sky130_fd_sc_hs__a21o_1 | 3.36 um | <= 3.36 um (hs) | met |
| AOI22_X1 | cells/AOI22_X1.spice | 8 | 2.40 um (5 sites) | 2.40 | sky130_fd_sc_hs__a22oi_1 | 2.88 um | <= 2.88 um (hs) | met |
| NAND4_X1 | cells/NAND4_X1.spice | 8 | 2.40 um (5 sites) | 2.40 | sky130_fd_sc_hs__nand4_1 | 2.88 um | <= 2.88 um (hs) | met |
| OA21_X1 | cells/OA21_X1.spice | 8 | 2.88 um (6 sites) | 2.88 | sky130_fd_sc_hs__o21a_1 | 2.88 um | <= 2.88 um (hs) | met |
| AOI221_X1 | cells/AOI221_X1.spice | 10 | 3.36 um (7 sites) | 3.36 | sky130_fd_sc_hs__a221oi_1 | 3.84 um | <= 3.84 um (hs) | met |
| AOI32_X1 | cells/AOI32_X1.spice | 10 | 2.88 um (6 sites) | 2.88 | sky130_fd_sc_hs__a32oi_1 | 3.36 um | <= 3.36 um (hs) | met |
| OAI32_X1 | cells/OAI32_X1.spice | 10 | 2.88 um (6 sites) | 2.88 | sky130_fd_sc_hs__o32ai_1 | 3.36 um | <= 3.36 um (hs) | met |
| XNOR2_X1 | cells/XNOR2_X1.spice | 10 | 3.36 um (7 sites) | 3.36 | sky130_fd_sc_hs__xnor2_1 | 3.36 um | <= 3.36 um (hs) | met |
| XOR2_X1 | cells/XOR2_X1.spice | 10 | 3.36 um (7 sites) | 3.36 | sky130_fd_sc_hs__xor2_1 | 3.84 um | <= 3.84 um (hs) | met |
| AOI321_X1 | cells/AOI321_X1.spice | 12 | 3.84 um (8 sites) | 3.84 | sky130_fd_sc_hs__a311oi_1 | 3.36 um | <= 3.36 um (hs) | UNMET |
| TIEHI_X1 | cells/TIEHI_X1.spice | 2 | 0.96 um (2 sites) | 0.96 | sky130_fd_sc_hs__conb_1 | 1.44 um | <= 1.44 um (hs) | met |
| TIELO_X1 | cells/TIELO_X1.spice | 2 | 0.96 um (2 sites) | 0.96 | sky130_fd_sc_hs__conb_1 | 1.44 um | <= 1.44 um (hs) | met |
| XOR2 | tests/cases/route/XOR2.spice | 10 | 3.36 um (7 sites) | 3.36 | sky130_fd_sc_hs__xor2_1 | 3.84 um | <= 3.84 um (hs) | met |
