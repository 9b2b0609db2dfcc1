# Figures not yet met

The one list of figures the library does not meet yet. CI prints it on every
run; the figures check (tests/plan.d/90-figures.txt) fails when a row here is
met, or when an unmet figure is missing from here. No release is tagged while
a row remains.

| figure | target | now |
|---|---|---|
