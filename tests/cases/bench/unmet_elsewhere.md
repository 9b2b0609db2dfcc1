# Figures not yet met (test copy: the three rows that bench/route.sh judges)

| figure | target | now |
|---|---|---|
| route bench median wall time | < 0.5 s per cell on one core (bench/route.sh) | (test row) |
| route bench maximum wall time | < 10 s per cell on one core (bench/route.sh) | (test row) |
| route bench peak memory | < 500 MB (bench/route.sh) | (test row) |
