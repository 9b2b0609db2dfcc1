# Figures not yet met (test copy: the router benchmark's three figures listed, for bench/route.sh's edge cases)

| figure | target | now |
|---|---|---|
| route bench median wall time | < 0.5 s | (test row) |
| route bench maximum wall time | < 10 s | (test row) |
| route bench peak memory | < 500 MB | (test row) |
