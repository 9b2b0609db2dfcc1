# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
| AOI21_X1 width 4 sites | <= 1.92 um (4 sites; hs a21oi_1 is 1.92 um) | 2.40 um (5 sites); reports/widths.md |
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites); reports/widths.md |
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | 3.4 s |
| route bench maximum wall time | < 10 s per cell on one core (bench/route.sh) | XOR2 about 240 s |
| route bench peak memory | < 500 MB (bench/route.sh) | XOR2 about 1.1 GB |
