# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | 4.8 s (AOI21_X1; OAI21_X1 5.0 s; INV_X1 1.5 s, of which about 0.7 s per placement optimising the 2 that route; before this change 5.2 s) |
| route bench maximum wall time | < 10 s per cell on one core (bench/route.sh) | 24 s (XOR2 at 7 sites: 13 placements that do not route, 3 of them about 2.5 s each, then 2 that route, about 8 s each with their optimisation; 48 s before this change) |
