# Bract

A standard-cell library for SKY130 (sky130A) and `bract`, the Rust tool that
makes it: a transistor netlist in, a DRC- and LVS-clean Magic layout out, in
the row style of the kit's `sky130_fd_sc_hs` (rows 3.33 um, 0.48 um site,
met1 rails, li1 pins on the track grid). Each cell comes with LEF, Liberty
from our own ngspice characterization (tt 1.80 V, ss 1.60 V, tt 0.30 V), a
Verilog model whose delays come from the Liberty file, and its SPICE schematic.

## On a fresh machine

```
make lib     # the tool, every cell and every view, into build/ (the main job)
make test    # every check, in order, fail-fast; ends with "N passed, N failed"
```

`make test` runs `tests/run.py` over `tests/plan.d/*.txt`, in the order of the specification's
CI rule: the central cells, the routed block, the sequential cells with their Liberty arcs, then
the further cells. A plan line holding `{cell}` (`{tie}`, `{phys}`) stands for one line per
logic (tie, physical-only) cell; for a central cell (`*@ stage 1`) that line runs in its file's place, for a
cell of another stage it is held back to its stage's slot in `tests/plan.d/52-stages.txt`, after
the block's files (48-synth, 50-block): `@stage 3` (sequential cells), then `@stage 2` (further
cells), each in the plan's order. The library-wide lines (make pex, make liberty, funcsim over
every cell, the LEF, the reports) stay in their files' places: they cover every cell of every
stage at once. The lines one plan line stands for run side by side on the cores the run may use
(`os.sched_getaffinity`: `taskset -c 0,1` gives 2; `--jobs N` sets it), each in its cell's own
folders, printed in plan order; the first failure in plan order stops the run. So do the plain
lines a plan file puts between `@together` and `@end`: checks on one core each that write only
their own folders (the mixed abutment array beside its damage cases, the route proofs, the
damage and gate-edge cases of funcsim, the library bench, the Verilog, STA and tie-cell checks,
the blocks and the sign-off). The library-wide
loops over the cells use the same cores: `make mags` (one `bract cell` per cell) and `make pex`
as `make -j$(JOBS)` (JOBS: the cores, `nproc`), the characterization one run per cell and corner
(per part of its arcs for a cell of many, char/characterize.py ARCS_PER_JOB), funcsim one ngspice
run per corner at once, the library report's bench one per corner and cell, every ngspice run on
one thread. Each cell is extracted once a run (build/pex, which the characterization, funcsim,
the capacitance check, the library report and the width trade's chosen layouts read) and
characterized once (build/char); the independent bench (`bench/ind`) extracts the layouts itself
on purpose, being the bench that shares nothing with the product.

`.ci/run` installs what these use (Debian packages such as libz3-dev, Debian's
Rust toolchain when `cargo` does not run), checks the preinstalled EDA tools,
prints `UNMET.md` and runs `make test`. Both commands need the kit in
`$PDK_ROOT/sky130A`; without it every kit-dependent step stops with `nokit`.

## Where things are

| folder | what |
|---|---|
| `tech/` | the template and the rule values (`sky130_hs.toml`, the one place a process number is written) and its note `TEMPLATE.md` |
| `cells/` | the schematics, one per cell, written from the cell's function (not derived from a layout): the source for `bract` and for LVS, and the cell's declaration (below); `specification.toml`, the one list of the cells the specification asks for, from which UNMET.md's rows for the cells not built yet are judged |
| `crates/` | the tool, in pipeline order: `bract-spice` (netlist in), `bract-place` (folding, Euler orders, a large cell's orders group by group, row placement of a candidate at a width, its row bound), `bract-route` (the routing grid over and between the rows, the z3 model with exact connectivity, the cleaner, the staged width search), `bract-plan` (the cell as explicit geometry, the row arithmetic and the independent shape check), `bract-layout` (drawing), `bract-mag` (Magic writer), `bract-tech` (template), `bract` (CLI: `bract cell NETLIST -o DIR [--sites N]`) |
| `signoff/` | per-cell GDS, arrays, Magic and KLayout DRC, LVS (netgen JSON), LEF, damage suite, XOR against the kit, nokit harness; no transistor gate on a supply in any schematic or extraction (`supply_gates.py`) |
| `extract/` | extraction with parasitics, functional simulation after extraction, the width trade of the router's objective (`trade.py`) |
| `char/` | characterization (its decks read the kit's models pruned to the cell's devices, `models.py`), Liberty and Verilog writers, their checks; the internal-energy convention and its uncertainty (`POWER.md`); the tie cells' DC and supply-ramp tests (`tiecheck.py`, limits and load currents in `tie.toml`; `make tiecheck`) |
| `bench/` | the independent re-simulation bench (`bench/ind`), the speed benchmark (`bench/bench.sh`) and the router benchmark (`bench/route.sh`: wall time, solver time and peak memory of `bract cell` per cell of the bench (the central cells, NAND3_X1, AOI22_X1 and the router's proof case XOR2), on one core; the median and maximum wall time and the peak memory of the committed measurement `bench/route_times.txt` judged against UNMET.md, since wall time is the machine's; CI also runs the bench live and judges none) |
| `flow/` | the routed block: synthesis of its RTL, spec file, OpenROAD, merged GDS, block DRC, LVS and STA, the hs comparison run |
| `scripts/` | what the areas share: the kit guard (`kitcheck.sh`, `nokit`), the template reader, SPICE and LEF readers, the numeric gates and their case runner (`gates.py`) |
| `lib/` | the committed views: `bract.lef`, `bract__<corner>.lib`, `bract.v` |
| `tests/` | the ordered check plan (`plan.d/`, run by `run.py`: the order rule and the workers above; `run_order.py` tests them on the synthetic plans and cells of `cases/run/`) and the project's own test inputs (`cases/`: netlists, case files, test copies of UNMET.md, deliberate-test-bug patches, applied to a copy by `patch_copy.py`). A file taken from elsewhere would go to `tests/fixtures/`; there is none: every check reads the kit in place under `$PDK_ROOT` |
| `reports/` | short figures, each written again and compared in CI: `library.md` (every logic cell next to the nearest hs cell on one bench: width, extracted delay as the mean over the arcs and the worst arc, energy per transition and leakage at 1.8 V and 0.3 V, and the ratios), `widths.md` (every routed cell next to the nearest hs cell), `width_trade.md` (AOI21_X1 and OAI21_X1 as chosen against one site wider, extracted delay), `block.md` (the routed block alu16 on our cells against the same RTL on the hs cells: cell and core area, wirelength, critical path and power at 1.8 V; ours at every corner) |

`UNMET.md` lists the figures not met yet and the specification's cells not built yet; CI prints it on every run.

Settings: `BRACT_TECH=FILE` makes `bract` and the Python checks read another template than `tech/sky130_hs.toml` (e.g. other router search counts in its `[route]`); `make route-proof-<C> RT=DIR RT_UNMET=FILE` keeps the results in DIR and judges against another list of unmet figures. `BRACT_SPEC=FILE` and `BRACT_TIMING=FILE` give the block flow another block's spec file and committed timing than `flow/spec.toml` and `flow/timing.toml`. These only name input files: no product script carries a fault option. A planted fault is a patch that a test applies to a copy (`tests/cases/**/*.patch`, each starting with a line saying it is a deliberate test bug) or a damaged copy of an input.

## Time

`.ci/run` on 2 cores, in a clean clone with an empty HOME on this machine (`git clone -q . /tmp/cX
&& cd /tmp/cX && taskset -c 0,1 bash -c 'HOME=$(mktemp -d) CI=true bash .ci/run'`), at 084aed9
(24 logic and tie cells, the blocks alu16 and crcchk), while the same tree's CI ran on the
machine's other 6 cores: 5915 s (99 minutes), 467 checks, 467 passed. The run stopped after
4930 s at 62-damage-char, on a test patch whose context still held the old reltol (fixed in
8c585f9); 62-damage-char to 90-figures then ran in the same clone with that patch, on the same
2 cores (`tests/run.py --plan` over those four files), 997 s, of which 12 s repeat lines the
first part had run. That is past the specification's 60 minutes: UNMET.md's row "CI wall time on
2 cores", judged by the figures check against bench/ci_time.toml, which holds this measurement.

What the time is made of (tests/run.py prints each line's CPU time beside its wall time): the
lines took 10300 s of CPU in all, more than the 7200 s that 2 cores give in an hour, at 88 %
of both cores busy. The largest: the Liberty re-derived from the extracted cells (every cell at
three corners) 3189 s of CPU, 1608 s of the run; the independent bench 593 to 636 s of CPU per
corner, 312 to 332 s each; the figures check with the library bench (one deck per cell and
corner, ours and the hs cell's) 1257 s, 751 s; the Rust tests with their build 524 s, 271 s; the
characterization's convergence check (INV_X1 and AOI321_X1) 311 s, 206 s; the mixed abutment
array beside its damage cases 179 s; funcsim 126 s; the nokit harness 117 s. Taken since 6186 s
at 5c00ef5: funcsim's largest step a fiftieth of the hold (extract/funcsim.toml), the
characterization at reltol 1e-4 at 1.8 V and 1.6 V (char/corners.toml: 45 % less CPU a run,
inside the convergence check's limits), the single-core checks in `@together` blocks, the nokit
harness on both cores. The machine's speed moves between runs, and this figure with it:
AOI21_X1's characterization deck at tt 1.8 V, 18.9 s of CPU when char/corners.toml's trtol note
was measured, took 24.5 to 28.7 s on this machine on the day of this run. What is left is the
checks themselves:
no gate is eased, no corner or table point dropped, to meet the time. The same command at
70f7f32 (16 logic and tie cells, the block alu16) took 2115 s.

## Adding a cell

A cell is its schematic, `cells/<NAME>.spice`, with its declaration in the
header: `*@ function Y = !((A1 & A2) | B1)` for a logic cell (the output and
its Liberty function; every other signal port is an input) with
`*@ kit sky130_fd_sc_hs__a21oi_1` (the nearest hs cell, for the reports; where hs has no
cell of the same function, the nearest one with its own function, `*@ kit
sky130_fd_sc_hs__a311oi_1 Y = !((A1 & A2 & A3) | B1 | C1)`, which the library bench runs on its
own arcs, the header saying why it is the nearest) and
optionally `*@ sites 4` (its width target) and `*@ stage 2` (default 1, the
central cells; a later stage runs after them, and the independent bench compares it on
a sample of table points, tests/GATES.md); or `*@ tie HI = 1` (or `LO = 0`) for a
tie cell, whose one signal port is its output (with `*@ kit`; `cells.py list tie`:
laid out, signed off and extracted as a logic cell, in the Liberty with that
constant as its function and no timing, held to `char/tiecheck.py` instead);
or `*@ physical tap` / `*@ physical fill`. `scripts/cells.py` reads the declarations
(`python3 scripts/cells.py show NAME` prints one); the Makefile, the
characterizer (every arc, every side vector; a non-unate input, an XOR's, gets one
Liberty timing group per sense with `when` its side vectors, and conditional specify
paths), the Liberty, Verilog and LEF
writers, the reports, the block's synthesis (`flow/synth.py` offers ABC every
logic cell, and the hs run the nearest hs cell of each) and the test plan (a
plan line holding `{cell}` runs once per logic cell) take the cell list, pins
and functions from there; the
exhaustive width proof (`crates/bract-route/tests/exhaustive.rs`) takes
every logic cell of at most `exhaustive_max_inputs` inputs
(`cells/specification.toml`) from its schematic. Then
`make update-lib` regenerates the committed views.

## Packages

Rust crates from crates.io (among them `z3` 0.22, which links Debian's
`libz3` 4.13); Debian packages `libz3-dev`, and `rustc-web`/`cargo-web` where
no Rust toolchain runs. The EDA tools (Magic, netgen, KLayout, ngspice,
OpenROAD, OpenSTA, Yosys, Icarus) are the machine's own.
