# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | 5.8 s (OAI21_X1; AOI21_X1 6.7 s, of which 6 placements' feasibility 2.5 s, optimising 2 of them 4 s; the router before this change: 8.1 s) |
| route bench maximum wall time | < 10 s per cell on one core (bench/route.sh) | 46 s (XOR2, now at 7 sites: 15 placements, about 3 s each; 169 s at 8 sites before this change) |
