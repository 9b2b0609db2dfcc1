# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run. Every row is judged by a check that fails when the row is met, or when
its figure is unmet and the row is missing: the widths and INV_X1's figures by
the figures check (tests/plan.d/90-figures.txt, extract/figures.py), the route
bench rows by bench/route.sh (tests/plan.d/27-route-proof.txt). A row that no
check judges fails the figures check. No release is tagged while a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s over the whole bench (the 4 central cells and the 3 proof cases), one core (bench/route.sh) | 2.44 to 3.23 s in two runs on a machine shared with other jobs (the middle of 7; in the first INV_X1 0.69, NAND2_X1 0.95, OAI21_X1 2.22, NAND3 2.44, AOI21_X1 2.77, AOI22 3.06, XOR2 12.0 s) |
| route bench maximum wall time | < 10 s for every cell of the whole bench, one core (bench/route.sh) | 12.0 to 16.5 s (XOR2 at 7 sites) in two runs on a machine shared with other jobs; 12.8 to 14.3 s alone in three more |
