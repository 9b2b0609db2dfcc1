# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
| AOI21_X1 width 4 sites | <= 1.92 um (4 sites; hs a21oi_1 is 1.92 um) | 2.88 um (6 sites); reports/widths.md |
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.88 um (6 sites); reports/widths.md |
| AOI22 width vs sky130_fd_sc_hs__a22oi_1 | <= 2.88 um (proof case, tests/cases/route/) | does not route (placement is infeasible); reports/widths.md |
| XOR2 width vs sky130_fd_sc_hs__xor2_1 | <= 3.84 um (proof case, tests/cases/route/) | does not route (placement is infeasible); reports/widths.md |
