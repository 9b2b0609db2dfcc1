# The width trade: chosen layout against one site wider

Written by `make trade-report` (extract/trade.py); do not edit. CI writes it again
(`make trade`) and compares. The router puts width first (tech/TEMPLATE.md, "Objective");
this is what that costs or saves in delay. Each layout is extracted with R and C
(extract/pex.py) and every sensitized arc simulated on the bench of reports/library.md
(extract/compare.py) at tt_025C_1v80: input slew (20-80 %) 50 ps, load 5 fF,
delay 50 % to 50 %, both edges.

| cell | layout | width | output wiring C | mean delay | worst delay | worst arc | edges |
|---|---|---|---|---|---|---|---|
| AOI21_X1 | chosen | 1.92 um (4 sites) | 0.41 fF | 82.6 ps | 148.4 ps | A2 in fall (A1=1 B1=0) | 10 |
| AOI21_X1 | one site wider | 2.40 um (5 sites) | 0.43 fF | 83.9 ps | 155.2 ps | A2 in fall (A1=1 B1=0) | 10 |
| OAI21_X1 | chosen | 2.40 um (5 sites) | 0.47 fF | 73.1 ps | 133.0 ps | A1 in fall (A2=0 B1=1) | 10 |
| OAI21_X1 | one site wider | 2.88 um (6 sites) | 0.54 fF | 73.6 ps | 135.8 ps | A1 in fall (A2=0 B1=1) | 10 |
