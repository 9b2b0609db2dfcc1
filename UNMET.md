# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | 8.1 s (AOI21_X1; the router before this change: 11.8 s on the same machine the same day) |
| route bench maximum wall time | < 10 s per cell on one core (bench/route.sh) | 169 s (XOR2: about 30 placements at 7 sites that do not route, 2 to 47 s each) |
