# Not yet met

The one list of what the library does not meet yet. CI prints it on every
run. It lists every figure not reached and every cell of the specification
(cells/specification.toml) not built yet. Every row is judged by a check that
fails when the row is met, or when its figure is unmet and the row is missing:
the widths, INV_X1's figures, the specification's cells, the exhaustive proof,
the every-cell block and the CI wall time on 2 cores (bench/ci_time.toml) by the
figures check (tests/plan.d/90-figures.txt, extract/figures.py), the route bench rows by
bench/route.sh on its committed measurement bench/route_times.txt (tests/plan.d/27-route-proof.txt), the rows `char convergence CELL CORNER` by
the characterization's convergence check (char/convergence.py,
tests/plan.d/40-char.txt). A row that no check judges fails the figures
check. No release is tagged while a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s over the whole bench (the 4 central cells, NAND3_X1, AOI22_X1 and the proof case XOR2), one core (bench/route.sh) | 2.37 s in bench/route_times.txt (`bench/route.sh --runs 5 --record bench/route_times.txt` at a06c3ab, AMD EPYC, each cell the median of 5 runs; the middle of 7: INV_X1 0.56, NAND2_X1 0.93, NAND3_X1 1.82, AOI21_X1 2.37, OAI21_X1 2.39, AOI22_X1 2.73, XOR2 9.40 s) |
| AOI321_X1 width vs sky130_fd_sc_hs__a311oi_1 | <= 3.36 um, the width of a311oi_1 (the nearest hs cell: hs has no a321oi; cells/AOI321_X1.spice) | 3.84 um (8 sites), its row bound: six gate columns, no placement of 7 sites; reports/widths.md |
| char convergence AOI321_X1 tt_025C_0v30 | every table entry, pin capacitance and leakage of the cell at the corner within the convergence check's limits of its value at ten times tighter tolerances (char/convergence.py: delay and transition 0.5 % or 0.5 ps) | B1 cell_rise under A1&!A2&A3&B2&!C1 at 60 us, 0.5 fF: 3.748 ns against 4.347 ns tight (limit 0.022 ns; `make char-converge`); that delay is 3e-4 of the output transition there (14.5 us) and moved between 3.7 and 4.4 ns with the input ramp's PWL segments (20, 100, 400) at either tolerance; every other value of AOI321_X1 at every corner within 0.12 of its limit |
| CI wall time on 2 cores | <= 3600 s: the whole test plan (`.ci/run` on a clean clone, an empty HOME) within 60 minutes on 2 cores, the specification's CI rule (bench/ci_time.toml) | 5915 s (99 minutes) at 084aed9 on cores 0 and 1 of this machine, 467 checks, 467 passed (README, Time: the run in two parts); the lines took 10300 s of CPU, past the 7200 s of 2 cores in an hour: the Liberty re-derived 3189 s of CPU, the independent bench 593 to 636 s per corner, the figures check with the library bench 1257 s, the Rust tests 524 s, the convergence check 311 s |
| cell DFF_X1 (release 2) | cells/DFF_X1.spice with every view and every per-cell check (positive-edge D flip-flop on a transmission-gate master-slave latch (D CLK), the base of the three below) | DFF (the specification's name; library cell DFF_X1): not in cells/ |
| cell SDFF_X1 (release 2) | cells/SDFF_X1.spice with every view and every per-cell check (mux-D scan flip-flop (D SI SE CLK)) | SDFF (the specification's name; library cell SDFF_X1): not in cells/ |
| cell EDFF_X1 (release 2) | cells/EDFF_X1.spice with every view and every per-cell check (enable flip-flop (D DE CLK)) | EDFF (the specification's name; library cell EDFF_X1): not in cells/ |
| cell SEDFF_X1 (release 2) | cells/SEDFF_X1.spice with every view and every per-cell check (scan-enable flip-flop (D DE SI SE CLK)) | SEDFF (the specification's name; library cell SEDFF_X1): not in cells/ |
