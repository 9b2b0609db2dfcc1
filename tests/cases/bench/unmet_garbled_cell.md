# Figures not yet met (test copy: a row that lost its third cell)

| figure | target | now |
|---|---|---|
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | (test row) |
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites) |
