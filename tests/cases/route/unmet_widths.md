# Test copy of UNMET.md for the width figures' edge cases (tests/plan.d/27-route-proof.txt, 90-figures.txt)

| figure | target | now |
|---|---|---|
| NAND3_X1 width vs sky130_fd_sc_hs__nand3_1 | <= 2.40 um | (test row) |
| XOR2 width vs sky130_fd_sc_hs__xor2_1 | <= 3.84 um | (test row) |
| AOI21_X1 width 4 sites | <= 1.92 um | (test row) |
