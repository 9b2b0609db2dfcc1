# Numeric gates and their edge cases

Every tolerance, limit or threshold that decides pass/fail in a check, where its value is
written (the one place), and the plan lines (`tests/plan.d/`) of its edge cases: a hair past
the limit must fail, on each side and for each term (relative, absolute floor), and a hair
inside must pass, each for the reason printed. "Far" cases are damage cases well past the
limit; they prove the check runs, not where it cuts.

| gate | limit (where stated) | edge cases (plan lines) |
|---|---|---|
| Liberty regeneration, every measured number | 1 % or a floor per kind: 0.5 ps delay and transition, 1e-6 pJ energy, 1e-6 pF capacitance, 1e-6 nW leakage (`char/libcompare.py` `REL`, `FLOOR`) | 40-char `char regen gate edges` (+-1.01 % fail, +-0.99 % pass, +-1.02 / +-0.98 x floor, 5 kinds); far: 62 `damage liberty delay halved`, `damage liberty XOR2_X1 delay halved` (one when group's cell_rise), `damage liberty XOR2_X1 tables swapped between the when-states`, `damage liberty XOR2_X1 timing_sense flipped`, `damage liberty XOR2_X1 when dropped`; inputs: 62 `damage liberty regeneration, a Liberty missing` (derived, then committed), `damage liberty regeneration, the derived Liberty cut short` (at half its length, and inside its last statement), `damage liberty regeneration, one table entry garbled` |
| characterization convergence (10x tighter tolerances) | delay, transition 0.5 % or 0.5 ps; energy 0.5 % of \|E\| + 1e-3 x (C_in + C_load on a rising output) VDD^2 (`char/POWER.md`'s integration tolerance, `POWER_INT_TOL`); pin capacitance 0.5 %; leakage 0.1 % (`char/convergence.py` `limits()`) | 40-char `char convergence` (its `EDGE` lines: +-1.02 x limit fail, +-0.98 x pass, per kind, rise_power and fall_power apart (the load term on the rising output only), every corner: floor regime at 1.8 V, relative at 0.3 V) |
| characterization convergence rows of UNMET.md | a cell and corner whose values move past the limits above passes only while UNMET.md lists `char convergence CELL CORNER`; a listed cell and corner that converges fails, and so do a listed row for a cell or corner the run does not hold, a row that is not one cell and one corner, and a missing list (`char/convergence.py` `listed()`; `scripts/unmet.py` `elsewhere()` tells the figures check who judges the row) | 40-char `char convergence` (the committed row), `char convergence rows: ...` (the run's records against copies of UNMET.md: the row removed, INV_X1 tt_025C_1v80 listed, NAND2_X1 listed, the row without its corner, no list) |
| Verilog specify = Liberty entry | 1e-6 relative (`char/check_verilog.py` `close()`) | 40-char `char verilog gate edges` (rise and fall, +-2e-6 fail, +-0.5e-6 pass; XOR2_X1's conditional path A->X when B among the arcs) |
| Verilog function = Liberty function | every input vector equal (`char/check_verilog.py`, Icarus) | 40-char `char verilog function gate edges` (a copy with one vector's output flipped fails on that vector, every vector of every logic cell; the function rewritten as a sum of products passes), `char verilog function gate edges, tie cells` (the constant flipped fails, the constant passes) |
| Verilog simulated delay = specify | half the model's `` `timescale `` precision: 0.5 ps for `1ns / 1ps` (`char/check_verilog.py` `sim_gate()`; the precision is read from the model, as `char/verilog.py` writes it) | 40-char `char verilog simulated-delay gate edges` (synthetic: rise and fall, 0.51 ps off fails, 0.49 ps passes, `tests/cases/char/verilog_sim_cases.txt`; end to end: Icarus runs a copy whose specify delay sits 0.01 ps past / inside each rounding boundary, rise and fall, expectation from lib/bract.v, `--simulate`) |
| OpenSTA reads the Liberty numbers back (a conditional timing group timed under `set_case_analysis` of its side vector, its slew from `report_dcalc`) | delay, slew 1e-5 relative or 1e-6 ns; load 1e-5 or 1e-6 pF; power 1e-4 relative or 1e-20 W, relative to the larger number (`char/sta_check.py` `TOL`, `gate()`; the path report is read at 8 digits) | 40-char `char sta read-back gate edges` (synthetic, each kind and term, each side, `tests/cases/char/sta_gate_cases.txt`), `char sta read-back gate edges end to end` (OpenSTA reads a copy shifted 1.02 / 0.98 x the limit, expectation from lib/ via `--expect-from`: delay and slew on the floor at 1.8 V and relative at 0.3 V, internal power and leakage relative, `tests/cases/char/sta_edges.txt`); a tie output's constant as its function: 40 `char sta tie constant` (a copy with TIEHI_X1's function "0", expectation from lib/, fails); far: 62 `damage liberty timing_sense misspelled` |
| characterizer stops: DC function, settled edge, start level | DC output within 5 % of VDD of its logic level (`char/characterize.py` `DC_LEVEL_FRAC`, `dc_function_gate()`); each edge's output comes within `settle_pct` of VDD of its DC level inside `window_ns` (the deck's `ts` measure) and starts within it (`start_gate()`) (`char/corners.toml` `[measure]`); the ngspice output holds the deck's end marker `@END` (`read_run()`) | 40-char `char characterizer level gates` (synthetic, each level, each side, `tests/cases/char/char_gate_cases.txt`), `char characterizer stops end to end on an ideal inverter` (`tests/cases/char/inv_ideal.spice`: DC levels 1.02 / 0.98 x 5 % off each level, each side; falling and rising outputs ending 1.02 / 0.98 x `settle_pct` short of the DC level, `tests/cases/char/char_stop_cases.txt`); far: 62 `damage characterization window too short` (`tests/cases/char/short_window.patch` on a copy of char/), `damage buffer under the name INV_X1`; input: 62 `damage characterizer output without its end marker` |
| no transistor gate on a supply | every transistor's gate net (its subnodes joined through the netlist's resistors) holds none of VPWR, VGND, VPB, VNB; every logic and tie cell, schematic, R+C and C-only extraction (`signoff/supply_gates.py`) | 20-signoff `supply gates damage: TIEHI_X1's output device's gate on VGND` (a patched copy of cells/, `tests/cases/signoff/tiehi_gate_vgnd.patch`); 31-extract-caps `supply gates damage: ... joined to VGND through a 1 ohm resistor` (past: fails), `supply gates just inside: ... a 1 fF capacitor` (passes); input: 20 `supply gates input: a schematic that is not there` |
| tie cell DC level | each tie output within 1 % of VDD of its rail while it sources and while it sinks the stated load current, every corner (`char/tie.toml` `[dc]` level_frac, `[dc.load_a]` per corner; `char/tiecheck.py` `dc_gate()`) | 40-char `tie DC gate edges` (synthetic, 1.02 / 0.98 x, each side, each rail, `tests/cases/char/tie_dc_cases.txt`), `tie DC corners` (a 1 Gohm leak HI-VGND fails at tt 0.30 V only, the other corners pass); input: `tie input: an extraction that is not there`, `tie input: ngspice output without its end marker` |
| tie cell load covers a tied input | the stated load current at least the largest current extracted INV_X1's input draws, measured in the same run (gate leakage; leakage I(VPWR) as an input that reaches a diffusion) (`char/tiecheck.py` `load_gate()`, `load_need()`) | 40-char `tie load gate edges` (a load 1.02 x below the largest current fails with the largest first, last and negative in its list; 0.98 x and equal pass, `tests/cases/char/tie_load_cases.txt`) |
| tie cell supply ramp | each tie output within 10 % of VDD of its rail at every step while VPWR (with VPB) rises 0 -> VDD in 100 us (1.8, 1.6 V) or 1 ms (0.3 V) and holds, with 5 fF on the output, which is also its Liberty max_capacitance (`char/tie.toml` `[ramp]`; `char/tiecheck.py` `ramp_gate()`) | 40-char `tie ramp gate edges` (synthetic, above and below, 1.02 / 0.98 x, `tests/cases/char/tie_ramp_cases.txt`); far: `tie ramp damage` (20 fF from the output device's gate to VPWR fails the ramp, the DC test passes) |
| tie cell leakage (characterizer) | a tie cell's DC supply current within the corner's abstol (`char/corners.toml` `abstol_a`: 1e-15 A at 1.8 V and 1.6 V, 1e-17 A at 0.3 V), the current resolution, at both gmin values; the Liberty carries the bound VDD x abstol (`char/characterize.py` `sim()`, `tie_leak_gate()`) | 40-char `char characterizer level gates` (the `tie` lines of `tests/cases/char/char_gate_cases.txt`, 1.02 / 0.98 x, each side, at 1.80 V and at 0.30 V), `char characterizer tie leakage end to end` (a 1 Gohm leak stops the run) |
| R+C net capacitance = C-only extraction | 1 % or 1e-4 fF (`extract/capcheck.py` `REL`, `FLOOR_FF`) | 31-extract-caps `capcheck gate edges` (toy netlists, each side, rel and abs); far: `capcheck damage ...`; input missing: `capcheck damage: the C-only netlist missing` |
| characterizer leakage independent of gmin | leakage at the deck's gmin within 1 % of the leakage at gmin / 1000 (`char/characterize.py` `GMIN_REL`, `GMIN_DROP`, `gmin_gate()`) | 40-char `char characterizer level gates` (the `gmin` lines of `tests/cases/char/char_gate_cases.txt`: +-1.02 % fail, +-0.98 % pass) |
| independent bench arc gate | 5 % or 2 ps (`bench/ind/indep.toml` `[gate]`) | 45-indep `indep arc gate edges` |
| independent bench delay, transition entries | 5 % or 2 ps each (`indep.toml` `[tol.delay]`, `[tol.transition]`) | 45-indep `indep tolerance edges: delay and transition entries` |
| independent bench energy entries | 5 %, floor = the energy convention's own uncertainty (`char/POWER.md`): 1e-3 x ((C_in + C_load on a rising output) VDD^2 + the window's leakage energy) + \|P_L0 - P_L1\| x \|dt_50\| + P_end x 12 x \|dtau\| (`indep.toml` `[tol.power]` rel; int_tol 1e-3 and spans 12 from `char/power.toml`, the convention's numbers, which the characterizer reads too; `gate_power()`) | 45-indep `indep tolerance edges: power entries` (relative at 1.8 V; each floor term alone at 0.3 V: the charge term with C_load and with E_leak, the leakage-switch term, the window-end term; 1.02 x past fails, 0.98 x inside passes, each side; each term and C_load shown to count); far: 45 `indep damage, power at the 0.3 V table's slowest input and largest load` (NAND2_X1 rise and fall entry at 60 us, 0.12 pF doubled, halved: each arc fails; the arc's cell_rise or fall_transition, the floor's inputs, removed: fails; the energy window ending past the simulated time: fails) |
| independent bench pin capacitance | 2 %, no floor (`indep.toml` `[tol.cap]`) | 45-indep `indep tolerance edges: pin capacitance` |
| independent bench leakage | 2 % or 0.1 pW (`indep.toml` `[tol.leak]`) | 45-indep `indep tolerance edges: leakage` |
| independent bench area vs layout | 1e-6 um^2 (`indep.toml` `[area]`) | 45-indep `indep tolerance edges: area against the layout` |
| independent bench limits | transition at max_capacitance <= max_transition (the Liberty's own values); limits inside the tables, slack 1e-9 relative (`bench/ind/indep.py` `TABLE_SLACK`) | 45-indep `indep limit edges`; far: 45 `indep damage` (double_max_cap, min_for_max_trans) |
| independent bench settled levels | within 2 % of VDD of the DC level of the same input state (the bench's own `op`; `indep.toml` `[points] dc_frac`) | 45-indep `indep settled edges` (low and high levels, on the rails and off them, each side) |
| independent bench on the tie cells (no arc) | function: the output at the end of a supply ramp and hold within 1 % of VDD of the rail its constant names (`char/tie.toml` `[dc] level_frac`); max_capacitance: that ramp (`[ramp]` ramp_s, hold_s per corner) with the Liberty's max_capacitance on the output, the output within 10 % of VDD of its rail at every step (`[ramp] band_frac`); leakage: the Liberty's cell_leakage_power a bound at or over the supply power at both gmin values (`bench/ind/indep.py` `tie_checks()`, `tie_level()`) | 45-indep `indep tie level edges` (synthetic, each side), `indep tie damage` (max_capacitance 0.008 pF fails, 0.007 pF passes; the function "0" fails; a leakage bound under the simulated power fails) |
| independent bench corner cross-check | nom_voltage, nom_temperature = the library name's; operating_conditions = nom_; 1e-6 V or C (`indep.toml` `[corner] abs`, `gate_corner()`) | 45-indep `indep corner edges` (synthetic, voltage and temperature, each side), `indep corner edges end to end` (`indep.py --corner-only` on copies with nom_voltage, nom_temperature, operating_conditions voltage 1.02 / 0.98 x 1e-6 off, `tests/cases/bench/indep_corner_cases.txt`); far: 45 `indep damage` (corner_label) |
| independent bench gmin | leakage of every input state at gmin / 1000 within 1 % of the one at gmin, relative, no floor (`indep.toml` `[sim]` gmin 1e-17, gmin_drop, gmin_rel; `gate_gmin()`) | 45-indep `indep gmin edges` |
| independent bench extraction | every net's capacitance and every net pair's coupling in the netlist the bench simulates (its own extraction) against the C-only run, 0.1 % or 0.01 aF (`indep.toml` `[extract]`, `gate_netcap()`) | 45-indep `indep extraction edges` (extresist's double count as written fails); far: 45 `indep damage, extraction` |
| independent bench side vectors | each entry against the worst (largest) over the arc's side vectors (a timing group with `when`, one per sense of a non-unate input: over the side vectors where its when holds; the comparison keyed by related pin and when); an input's timing groups take each of its side vectors once; `when` groups cover every input state once (`indep.py` `side_vectors`, `worst_of`, `coverage()`, `when_partition`) | 45-indep `indep arc logic`, `indep sample coverage cases, non-unate` (XOR2_X1 with its when groups, `tests/cases/bench/xor2_when_plan.lib`: a group left out fails); far: 45 `indep damage` (aoi21_b1_best_vector, aoi21_a1_positive, nand2_b_cell_fall_half; XOR2_X1 pin A: xor2_a_when_b_cell_rise_half, xor2_a_when_nb_sense_flipped, xor2_a_when_nb_dropped, xor2_a_when_tables_swapped) |
| independent bench inputs | the Liberty file present and readable; each benched cell's netlist present and holding the cell's `.subckt`: the bench's own extraction from `build/mag/<CELL>.mag`, or a given `--netlist` / `--pex` (`bench/ind/indep.py` `main()`, `bench_cell()`; `bench/ind/extract.py`) | 45-indep `indep input: the Liberty file missing`, `... the Liberty cut at half its length`, `... no layout to extract INV_X1's netlist from`, `... a given netlist missing`, `... a given netlist without the cell` |
| independent bench comparison per cell: full or sampled | by the cell's stage, which the bench reads from its declaration (`*@ stage N` of `cells/<CELL>.spice`; no line: stage 1): stage 1, the central cells, in full at `bench/ind/indep.toml` `[points] select` (grid3, 9 of 49 points); stage >= `[sample] first_stage` (2), the further cells, sampled at `[sample] select` (the four table corners and the middle point), every arc, every side vector, every entry type, the same tolerances; each cell's plan covers every input, both senses of a non-unate input, every entry type at every point of its set (`bench/ind/indep.py` `stage_of()`, `comparison_of()`, `coverage()`); a declaration missing, not the cell's, or with a stage that is not one whole number >= 1 fails the cell | 45-indep `indep comparison per stage: the stage reader` (`tests/cases/bench/indep_stage_cases.txt`: stage 0, a word, empty, a fraction, twice, another cell's file, no file fail; no line and 1 full, 2 and 3 sampled), `indep comparison per stage: every logic cell of each committed Liberty`, `indep sample coverage cases` (each input's arcs dropped, one input at a time, on every further cell, fails naming it; a side vector, an entry type, each point of the sample dropped fails), `indep sample coverage cases, non-unate` (either sense of either input of a test XOR2_X1 dropped fails), `indep sample coverage in the bench` (a copy of bench/ whose plan leaves a sampled cell's last input out, `tests/cases/bench/sample_drops_last_input.patch`: the bench fails NAND3_X1 naming input C), `indep input: NAND3_X1's declaration missing`, `indep input: NAND3_X1's declaration without its stage line` (full); far: 45 `indep damage, sampled comparison on a further cell` (NAND3_X1 at tt 1.8 V, every entry type at a sampled point doubled or halved, rise/fall swapped, min for max, limits, sense, type, function, area, another corner's tables; the undamaged ss 1.6 V and tt 0.3 V passing in the same run), `... at 0.3 V` (the same at tt 0.3 V, tt 1.8 V and ss 1.6 V passing); `indep damage runner input` (an other corner's Liberty missing) |
| Liberty writer worst values | each table entry the largest over the arc's side vectors (a non-unate input: over the side vectors of each sense's own timing group, `when` those vectors), each pin capacitance the largest of the vectors' means (`char/liberty.py` `worst_arcs()`); max_capacitance from the slowest transition of any arc, edge, input transition row and side vector (`max_capacitance()`); max_transition and default_max_transition the largest index_1 value, the index strictly ascending (`write()`) | 40-char `char liberty worst values` (`tests/cases/char/liberty_worst_cases.txt`: 2 and 3 unequal vectors ascending, descending and largest in the middle, each table kind and pin capacitance; the slow transition row on the first, middle and last pin, each edge, the first and last row, each side vector; a descending and a mixed index stop the writer) |
| library comparison bench guards (every logic cell and its hs cell) | the time frame: each output within 1 % of VDD of the DC level of the same input state before each edge and at the end (`extract/compare.toml` `[settle] dc_frac`, `extract/compare.py` `settled_gate()`); the levels: each held state's DC level the function's value in funcsim's swing band (`extract/funcsim.toml` `[swing]`, `level_gate()`) | 30-extract-sim `compare guard edges` (synthetic: the frame 1.02 / 0.98 x the limit each side of a low and a high level, on the rail and off it; each held level a hair past and inside the band; `tests/cases/bench/compare_settled_cases.txt`), `compare guard end to end` (the ideal inverter: its falling output ending 1.02 / 0.98 x 1 % of VDD above its DC level, its high output as far below; a DC high level 1 % under the rail passes; DC levels 1.02 / 0.98 x the band's margin from each rail); input garbled: `compare damage: ngspice output without its end marker` (`tests/cases/extract/ngspice_no_end/ngspice` first on PATH; no values kept) |
| functional simulation leakage independent of gmin | leakage at the deck's gmin within 1 % of the leakage at gmin / 1000 (`extract/funcsim.toml` `[gmin]`, `extract/funcsim.py` `gmin_gate()`) | 30-extract-sim `funcsim gmin gate edges` (synthetic, each side, 1.02 % fails, 0.98 % passes, `tests/cases/bench/gmin_cases.txt`); far: `funcsim damage: ngspice's default gmin` (a patched copy of `extract/funcsim.toml`, `tests/cases/extract/funcsim_gmin_default.patch`) |
| functional simulation swing | VOH >= 0.9 VDD, VOL <= 0.1 VDD per corner; VOH the lowest high output, VOL the highest low one (`extract/funcsim.toml` `[swing]`, `extract/funcsim.py` `swing_gate()`, `swing_levels()`) | 30-extract-sim `funcsim swing gate edges` (synthetic, each bound past and inside, `tests/cases/bench/swing_cases.txt`), `funcsim swing, worst of each level` (two high and two low outputs, one a hair past, the worst first and last in its list, `tests/cases/bench/swing_order_cases.txt`), `funcsim corners` (a 100 Mohm leak Y-VPWR: tt 0.30 V fails on VOL, tt 1.80 V and ss 1.60 V pass, per corner); far: `funcsim damage: a 100 Mohm leak`; input garbled: `funcsim damage: ngspice output without its end marker` |
| functional simulation settled | drift <= 0.5 % of VDD over the last hold/5 (`extract/funcsim.toml` `[swing] settle_max`, `extract/funcsim.py` `settle_gate()`) | 30-extract-sim `funcsim settle gate edges` (synthetic, rising and falling, each past and inside, `tests/cases/bench/settle_cases.txt`); far: `funcsim damage: hold time 1/20` (a patched copy of `extract/funcsim.toml`, `tests/cases/extract/funcsim_hold_short.patch`) |
| library comparison bench worst arc (reports/library.md "worst arc"; reports/width_trade.md "worst delay", over edges) | the slowest arc: the largest mean of rise and fall delay (the width trade: the largest edge delay), the first in arc order among equals (`extract/compare.py` `worst_arc()`, which `extract/trade.py` calls) | 30-extract-sim `compare worst arc` (synthetic, unequal delays with the slowest first, last and between, and ties, `tests/cases/bench/compare_worst_cases.txt`) |
| figures vs UNMET.md | width <= inv_1's LEF width, width <= 2 sites (`tech/sky130_hs.toml` `template.site`), delay <= inv_1's (`extract/figures.py`) | 90-figures `figures edge: ...` (5 nm over each width fails, equal passes, 5 nm over nand3_1 and listed passes (NAND3_X1); 0.01 ps slower fails, faster passes; listed-but-met fails; the tie cells against conb_1: `figures edge: TIEHI_X1 ...`, `TIELO_X1 ...`) |
| router search limits (route proof) | counts, never time: per width route.tries 32 placements and route.checks 2000 z3 checks, route.extra_sites 3 widths past the row bound, route.rlimit 200000000 per placement, route.descents 8 and route.probe_rlimit 1000000 per objective level (`tech/sky130_hs.toml` `[route]`, read by bract-tech); their exhaustion is bract's answer "does not route within" them, which passes only while UNMET.md lists the case's width figure (`signoff/route.mk`, `extract/figures.py --only`); a bract killed by any signal (a crash, a wall-clock limit) is no result and fails (`signoff/widths.py run`) | `crates/bract-route/tests/route.rs` `each_count_at_its_edge` (NAND3_X1 at 4 sites: route.tries and route.checks one under the least that routes refused naming the count, the least routes; OAI21_X1: route.extra_sites 0 refused, 1 routes at 5 sites); `crates/bract/tests/cli.rs` `search_counts_are_read_from_the_template`; 27-route-proof `route proof gate: NAND3_X1 within tiny counts ... unlisted, must fail`, `the same, listed, passes`, `a bract killed by a wall-clock limit ... fails`; `widths run gate: a wall-clock kill ...` |
| router benchmark figures vs UNMET.md | over the whole bench (the central cells, NAND3_X1, AOI22_X1 and the proof case XOR2: `signoff/widths.py` `BENCH`; one core): median wall time < 0.5 s, maximum wall time < 10 s, peak memory < 500 MB, each strict (`bench/route.sh` `MEDIAN_MAX_S`, `MAX_S`, `PEAK_MAX_MB`); a figure met but listed in UNMET.md, or unmet but not listed, fails; a subset of cells judges none; the rows are judged on the committed measurement `bench/route_times.txt` (`--recorded`: the whole bench and its header `# command:`, `# commit:` (a git hash), `# machine:`), since wall time is the machine's; the live run in CI (`--record`) reads every cell and judges none | 27-route-proof `route bench figures: the committed measurement ...`, `route bench recorded gate: ...` (without XOR2's line, without its commit line or with `HEAD` for it, synthetic times a hair inside with the header against the three rows listed, the same without the header), `route bench live run judges none ...`, `route bench row gate: ...` (each figure a hair inside, 0.49 s / 9.99 s / 499.9 MB, and at its target, 0.5 s / 10 s / 500 MB, each listed and not: `tests/cases/bench/route_times_inside.txt`, `route_times_past.txt`, `unmet_route_bench.md`), `route bench row gate end to end` (the stand-in bract on the whole bench); garbled: a times line without its peak, a missing list, a list without its table; a kill: `route bench gate: a wall-clock kill ...` |
| router benchmark median and maximum | the median of the sorted wall times (the mean of the middle two for an even count), the greatest wall time, the greatest peak (`bench/route.sh`, one summary for a run, `--times` and `--recorded`); with `--runs N` a cell's line is the median of its N wall times and the greatest of its N peaks | 27-route-proof `route bench summary: median and maximum of unequal times ...` (the same seven unequal times ascending, descending and shuffled: median 0.47 s, max 9.8 s, peak 120 MB each time), `... the median of an even count ...` (six cells: 0.41 s), `route bench runs: a cell's line is the median ...` (three unequal runs of the stand-in, `FAKE_SEQ`, in two orders) |
| every row of UNMET.md judged | each row names a figure of `extract/figures.py` (exact name) or one of `scripts/unmet.py` `ELSEWHERE` (the route bench's median and maximum wall time and peak memory, `ROUTE_BENCH`: `bench/route.sh`); the table is its header, separator and rows of three non-empty cells, each figure once (`scripts/unmet.py` `table()`, the one reader of UNMET.md, used by `extract/figures.py` `judge_rows()` and by `bench/route.sh`) | 90-figures `figures rows: ...` (a row no check judges fails, the three route bench rows pass; a row short of a cell, one without its leading pipe, one after the table's end fail); input missing: `figures rows: UNMET.md missing` |
| the specification's cells vs UNMET.md | a row `cell <NAME> (release <r>)` for every cell of `cells/specification.toml` (the one list of the specification's cells) that `cells/` does not declare, none for one it does; the exhaustive proof's row while a release 1 logic cell of at most `exhaustive_max_inputs` (4, `cells/specification.toml`) inputs is not in `cells/` or not taken by `crates/bract-route/tests/exhaustive.rs` (read from the test's own listing, its test `library_cases_listed` run by cargo; the check fails when that listing and the declarations of `cells/` disagree: a logic cell of `cells/` within the limit not taken, a cell taken that is not one, another count of inputs, a listing missing, unparsed or miscounted); the every-cell block's row while a release 1 logic or tie cell is not in `cells/` or not in the block's netlist (`extract/figures.py` `spec_figures()`) | 90-figures `figures cells: ...` (NAND4_X1's row removed fails; INV_X1 listed fails; NAND4_X1 added to cells/ (set) while listed fails; each consistent side passes), `figures exhaustive: ...` (all held, listed, fails; all but NAND4_X1 held: listed passes, unlisted fails; one cell not in cells/, unlisted, fails; all met, unlisted, passes; the proof's own listing passes; a copy of exhaustive.rs whose cell filter skips NOR3_X1 (`tests/cases/route/damage/exhaustive_skip_nor3.patch`) fails naming it; no tree fails), `figures exhaustive listing: ...` (saved listing passes; TAP taken, NOR3_X1 with 2 inputs, count line removed or one over, a garbled line, the file missing: each fails), `figures block: ...` (the same for the netlist, TIELO_X1 the one missing; the every-cell block's routed netlist, build/flow_crcchk/crcchk_routed.v, read end to end) |
| committed reports/library.md | exact text of every figure (all above the run times) (`extract/report.py` `--compare`, `bractkit.same_figures()`) | 90-figures `report gate: INV_X1's 1.8 V mean delay with a digit put in front` and `report gate: the last figure above the run times ...` fail, `report gate: only the run times differ` passes; input missing: `report gate: the committed report missing`, `report gate: the derived report missing` |
| LEF equality with lib/bract.lef | exact after dropping comment lines (`signoff/lef.py`) | 25-lef `lef gate just past: ...` (5 nm, a pin name, a line), `lef gate just inside: only the comment line` |
| li1 spacing in both DRC decks | li.3 (`tech/sky130_hs.toml` `rules."li.3"`; the decks' own li.3) | 60-damage-signoff `gate li1 gap = li.3 passes both DRCs`, `gate li1 gap = li.3 - 5 nm fails both DRCs on li.3`; far: `damage li1 gap li.3 - 5 nm in INV_X1` |
| LVS device sizes | W, L exact (tolerance 0, `signoff/netgen_setup.tcl`) | 60-damage-signoff `damage nfet W ...`, `damage pfet W ...`, `damage nfet L ...`, `damage pfet L ...` (one grid step over and under, and 1 nm over and under: 0.67 % of L 0.15, under the kit setup's 1 %; each fails on its class and property); exact passes: 20-signoff `signoff lvs INV_X1` |
| netgen exact W/L setting | every device class of either netlist reports w and l tolerance 0 on circuit1 and circuit2, as netgen reads it back (`signoff/netgen_setup.tcl`, `signoff/lvs_judge.py` `tolerances()`) | 60-damage-signoff `damage netgen_setup.tcl patched to skip the pfet class` (no report), `... to put the nfet class back on the kit's 1 %` (reads 0.01); set: 20-signoff `signoff lvs {cell}` |
| LVS port order | the extracted subckt's ports (the layout's `port` numbers) equal the schematic's `.subckt` line, position by position (`signoff/lvs_judge.py` `port_order()`, also for device-less cells in `lvs_phys.py`) | 60-damage-signoff `damage AOI21_X1 schematic with A1 and B1 swapped in its .subckt line`, `damage AOI21_X1 layout with the port numbers of A1 and B1 swapped`; equal passes: 20-signoff `signoff lvs {cell}`, `signoff lvs {phys}` |
| LVS JSON | netgen's JSON present and readable, the top cell in it (`signoff/lvs.sh`, `signoff/lvs_judge.py`) | 60-damage-signoff `damage netgen's JSON deleted ...`, `damage netgen's JSON cut to its first half ...` |
| Magic DRC count line | a `DRC_COUNT n` line in Magic's log, n = 0 (`signoff/drc_magic.sh`) | 60-damage-signoff `damage drc_magic.tcl patched to print no DRC_COUNT`; one more than zero: `damage li1 gap ...` |
| KLayout DRC rule groups | every group's sentinel rules ran (`signoff/lyrdb.py` `SENTINELS`); `drc_klayout.sh` takes exactly its three arguments | 60-damage-signoff `damage drc_klayout.sh patched to run the kit deck without its options` |
| LEF roles | each pin's DIRECTION / USE as the Liberty files give them (pin direction; pg_pin pg_type), every file agreeing, read by the gate itself (`signoff/lef.py` `liberty_roles()`, not the writer's `directions()`) | 25-lef `lef meaning just past: an INPUT made OUTPUT ...`, `... VPWR made USE GROUND ...`, `lef roles gate: the writer's directions() patched ...`, `lef roles gate input: one Liberty file's copy ...`, `... a Liberty file that is not there`; just inside: `lef check against lib/bract.lef` |
| latch-up reach to a tap | < 15 um (`tech/sky130_hs.toml` `template.latchup_max`); the reach is to the nearest tap, the block's figure the worst cell's (`flow/check_taps.py` `check()`) | 50-block `block damage latch-up` (14.995 um passes, 15.000 um fails; two taps 30 um apart with the cell near the first-listed and near the second-listed one: the near tap's reach, passing; one tap and cells at 2 and 6 um listed in both orders: the far cell's reach is the worst) |
| block setup / hold slack | >= 0 at every corner of the spec file (`flow/spec.toml`, or `BRACT_SPEC`) (`flow/run.py` `sta()`; `make block-sta` runs each corner) | 50-block `block damage sta` (setup and hold slack -0.002 fail, +0.002 pass, first corner); `block damage sta corners` (each corner in turn pushed 1 % of its critical path below zero fails, alone and in `make block-sta`, while the others pass); missing: `block sta gate: the spec file missing` (no corner read fails) |
| block design limits | max_transition, max_capacitance, max_fanout (`flow/spec.toml` `[sdc]`, `[mode.*]`) | 50-block `block damage sta` (each limit a hair under the worst value on the block fails on that pin, a hair over / equal passes) |
| counts that must be zero | DRC markers, router violations, unrouted nets, LVS mismatches, XOR-equal cells | one more than zero fails: 60-damage-signoff, 50-block `block damage drc / route / lvs`; XOR: 70-xor `xor positive control` |
| XOR per layer | a layer is equal when its merged area, its bbox and its XOR all agree; a cell equals a kit cell when all four layers (diff/tap, poly, li1, met1) do, at the origin or from the lower-left (`signoff/xor.py` `layers()`) | 70-xor `xor verdict: ...`: the unchanged copy equal; each layer alone moved 5 nm unequal on that layer only (li1 by the XOR, area and bbox kept; the others by the bbox), li1 grown 5 nm (area), every layer but li1 changed (li1 equal); `xor gate input: our GDS folder without INV_X1.gds` |
| spec print-back | equal to 1e-6 relative, or 1e-6 under 1 (`flow/check_spec.py` `REL`, `FLOOR`, `gate()`) | 50-block `block print-back gate edges` (synthetic, relative and floor, each side, `tests/cases/block/spec_gate_cases.txt`), `block print-back gate edges end to end` (the timer reads an SDC with the 0.3 V period x (1 +- 1.1e-6): fails, x (1 +- 0.9e-6): passes; a 10 % hair, as OpenSTA's float32 step at 400000 ns is 7.8 % of the 0.4 ns limit, each period checked to stay on its side once rounded to float32); far: `block damage print-back` (input delay x 1.5), `block damage print-back late` (a derate, a load, the parasitics, a limit changed after every timing command of a patched copy of sta.tcl); missing: `block damage print-back held` (each corner's held Liberty, parasitic annotation, held wire capacitance, print-back start or written-back SDC taken out fails naming it) |
| block corner-RC pairing | each Liberty corner's RC corner is the one its name's process corner gives: `ss` max, `ff` min, `tt` nom; any other process corner has none; the name's process corner is the corner's `models` in `char/corners.toml` (`flow/spec.py` `RC_RULE`, `rc_rule()`; checked by `flow/spec.py` on the spec file and by `flow/check_spec.py` on what the run used) | 50-block `block damage spec` (each corner paired with each of the two RC corners the rule does not give it fails; an `sf` corner fails as unpaired by the rule; a copy of char/corners.toml with tt_025C_1v80 on the ss models fails), `block damage print-back` (a spec file pairing the slow corner with nom and a run that follows it: spec and run agree, the rule fails them) |
| block timing against the committed figures | each corner's worst setup slack and critical-path delay within max(0.5 % of the committed critical-path delay, 1 ps) of `flow/timing.toml` (`flow/check_spec.py` `TIMING_REL`, `TIMING_FLOOR`, `timing_gate()`) | 50-block `block timing gate edges` (synthetic, slack and critical path, relative and floor, each side, `tests/cases/block/timing_gate_cases.txt`), `block timing gate edges end to end` (a copy of flow/timing.toml with the tt 1.80 V figures moved 1.02 / 0.98 x the limit from the run, each side); missing: `block timing gate: flow/timing.toml missing` |
| block report | every line above `## Run times` of `reports/block.md` equal to the derived one (`flow/report.py` `--compare`) | 50-block `block report gate` (a digit put in front of the first figure and of the last corner-table figure fails as stale; only the run times changed passes); missing: `block report gate: the committed report missing`, `block report gate: the derived report missing` |
| synthesized block size | MIN_CELLS 300 <= logic cells <= MAX_CELLS 450; crcchk 150 .. 450 (`flow/synth.py` `CELL_BOUNDS`, `count_gate()`) | 48-synth `synth damage` (synthetic 299 fails OUT:below:min, 300 / 301 pass, 449 / 450 pass, 451 fails OUT:above:max; end to end: the netlist padded with unread inverters to 450 passes, 451 fails) |
| every logic and tie cell in the second block | each logic and tie cell that cells/ declares (`scripts/cells.py`; a library with no logic or no tie cell fails) instantiated at least once in the routed netlist of crcchk, no cell the library does not declare (`flow/every_cell.py` `judge()`) | 50-block `block crcchk every cell damage` (copies of flow/synth.py patched to offer every cell but NAND2_X1, but INV_X4, to tie no constant through TIEHI_X1: each fails naming it, `tests/cases/block/every_cell_drop_*.patch`; the routed netlist without its one BUF_X1 fails naming it, with a foreign cell in its place fails as foreign); missing: `block crcchk every cell gate` (the netlist missing; a cells/ copy without tie cells); the cover step that places a cell ABC left out: `block crcchk every cell cover` (ABC not offered OR2_X1, then AND2_X1, `tests/cases/block/every_cell_abc_withheld_*.patch`: each put back, the gate passes, the netlist proven equal to the RTL) |
| block outputs a tie cell drives | an output with no timing path passes STA and the print-back only when its one driver is a declared tie cell (`flow/sta.tcl` STA_CONSTANT, FLOW_TIE_CELLS from `flow/run.py`; `flow/check_spec.py`: outputs with output delay = timed endpoints and tie-cell outputs) | 50-block `block crcchk tie outputs damage sta` (no tie cell declared to sta.tcl: id[3:0] counted unconstrained), `... print-back` (a log without one STA_CONSTANT line fails), `... gatesim` (id[0]'s tie of the other value fails on every vector; a tie on last_out fails); the non-tie case: `block damage sta` (output delay missing) |
| mapped netlist against the RTL (equivalence) | every output bit proven equal by SAT (`flow/equiv.py`) | 48-synth `synth equivalence damage` (one gate changed: a NAND2 as an AOI21 wired !A, AOI21 A1/B1, OAI21 A2/B1, AOI22 A2/B1 swapped fail, the bits named inside the gate's fan-out cone; the same-function swaps AOI21 A1/A2, OAI21 A1/A2, NAND2 A/B pass) |
| gate-level simulation against the RTL | every output bit equal on each of 2000 fixed-seed vectors; the trace holds vectors 0 .. N-1 once each; each output bit of the RTL seen at 0 and at 1, but an output bit the netlist drives straight from a tie cell (GATESIM_CONSTANT; still compared on every vector) (`flow/gatesim.py` `judge()`, `tie_bits()`, `VECTORS`, `SEED`) | 48-synth `synth gatesim damage` (the same gate changes; a trace one vector short or with a vector twice fails, N passes; each bit flipped on the last vector fails on that bit; each bit held at one value fails coverage, the other value on exactly one vector passes; an x fails) |
| test patch first line (a planted bug is a patch applied to a copy) | the patch's first line matches `^# Deliberate test bug: \S`, and it applies with no fuzz and changes every file it names (`tests/patch_copy.py` `FIRST_LINE`, `apply()`) | 60-damage-signoff `damage patch first line` (first line gone, lower case, no `#`, words before, no colon, on the second line, a stale context line: each refused; the committed patch applies) |
| test plan order and workers | the central cells' per-cell lines in place, then the block (48-synth, 50-block), then the held lines of stage 3 (sequential) and stage 2 (further) at their slots `@stage N` (52-stages), each stage's in plan order; one plan line's lines, and the plain lines of a `@together` ... `@end` block, on the workers at once, printed in plan order; the first failure in plan order stops, the lines before it counted (`tests/run.py` `plan()`, `run_group()`) | 10-tool `run order` (synthetic plans and cells, `tests/cases/run/`: a further or sequential line starting before the block ends, a central one ending after it starts, groups overlapping, the printed order, the closing count, a line after the first failure started or not killed; a block's lines not at once (`together`), the first failure in a block (`together_fail`); the refusals: a stage without its slot, `@stage 1`, a per-cell line after its slot, a block not closed, nested, empty, an `@end` without its block, a per-cell line or a slot inside a block); `run order damage` (copies of run.py patched: every stage in place, one line at a time, the first failure stopping at once, a block's lines one after the other) |

Not gates: `bench/bench.sh` reports run times only.

## The independent bench: full and sampled comparison

The bench (`bench/ind/indep.py`) compares the central cells (stage 1: INV_X1, NAND2_X1,
AOI21_X1, OAI21_X1) in full and every further cell (stage 2: now NAND3_X1 and NOR2_X1, then
the rest of `cells/specification.toml` as each is built) on a sample: at every corner, every
arc and every side vector of each arc, every entry type (cell_rise/fall, both transitions,
rise/fall_power, pin capacitance of every input, leakage of every state and the cell's, the
limits, area, sense, type, function, the arc gate), each judged with the same tolerance, at
the four corners of each table and its middle point instead of grid3's nine (the four edge
middles are left out). Why: CI time (60 minutes on 2 cores) with the library growing from 4
to about 25 cells; the central cells keep the full comparison: they are the cells the routed
block alu16 is built from now, and the cells the bench's tolerances and options were
measured on (`bench/ind/indep.toml`). The side vectors are not sampled: each Liberty entry
is the worst over them, and a single vector cannot judge it at these tolerances (AOI21_X1 B1
cell_rise: the first vector in binary order, A1=0 A2=0, is the best, 29 % to 48 % under the
worst). What the sample does not compare: a further cell's table entries at the 44 points
outside its five.

Measured on NAND3_X1 (3 arcs, one side vector each), one bench process, no cached
simulation, wall seconds, three runs each on this machine shared with other jobs (`rm -rf
build/indep/simcache && time python3 bench/ind/indep.py lib/bract__<corner>.lib --cells
NAND3_X1 --points grid3` for the full comparison; the same without `--points grid3` for the
sample, NAND3_X1 being stage 2):

| corner | full (grid3: 54 transients at 1.8 V, 60 at 0.3 V) | sampled (30, 36) |
|---|---|---|
| tt 1.8 V | 7.0, 7.8, 8.2 | 5.9, 5.9, 6.5 |
| ss 1.6 V | 7.1, 6.4, 7.8 | 5.8, 5.9, 7.1 |
| tt 0.3 V | 10.9, 12.0, 13.5 | 8.0, 9.2, 8.3 |

About 4.5 to 6 s of each run is ngspice loading the kit's models (the same deck with no
point), so on a cell of few arcs the sample saves a quarter of the run; the simulation past
the loading falls to about half (ngspice alone on NAND3_X1's decks: tt 1.8 V 1.6 to 0.4 s,
ss 1.5 to 0.7 s, tt 0.3 V 4.9 to 2.6 s past the loading). The saving grows with the arcs and
side vectors: AOI21_X1 (5 arc x side vector pairs) benched as a stage 2 cell (a copy of
cells/ with `*@ stage 2` added to it, `--decl`): tt 1.8 V 15.3, 15.7 s full against 11.2,
10.7 s sampled; tt 0.3 V 14.6, 11.1 s against 9.2, 9.2 s.

## How the edge cases are written

The synthetic cases feed the gate function that the check itself calls with a reading a hair
past the limit (1.02 x, unless a line says otherwise) or a hair inside (0.98 x), written as
numbers in the case file with the arithmetic in its comments, so that a changed limit makes
a case fail. The end-to-end cases let the tool read a damaged copy (a Liberty file, a Verilog
model, an SDC, a netlist) while the expectation comes from the undamaged file, and assert
the printed reason (the tag `in|OUT:side:term` of the gate's answer). Where a tool's reading
is coarser than 2 % of the limit, the end-to-end hair is wider and the case says why (the
print-back's float32 period), or the copy is placed at the reading's own step (the Verilog
simulation moves in whole 1 ps steps: the copy sits 0.01 ps past or inside a rounding
boundary).

One module holds what these gates share (`scripts/gates.py`): the tolerance arithmetic
(`tolerance()`, `level()`, `band()`, `bound()`), the tag grammar, the case-file format
`name ... expect tag`, the coverage rule (per group and term a right case past and inside
the limit on each side, `each_side()`) and the count `MARKER n BAD b` (`Tally`,
`run_cases()`). The gate functions named in the table above call it and keep their names
and limits. The independent bench (`bench/ind/`) shares no code with the characterizer,
so it keeps its own gates and runners (`bench/ind/indep.py`,
`bench/ind/corner_edges.py`).

## Without edge cases yet

None. Covered by synthetic cases only, because the tool's reading cannot resolve them or
no file number feeds them: the print-back's floor term (values under 1 print with 4
decimals, coarser than the 1e-6 floor), OpenSTA's power floor (1e-20 W; no INV_X1 power is
under 1e-16 W) and its switching power (1/2 C V^2 from the file's voltage and the load the
script sets). The characterizer's settle stop is an entry test (the output crosses into the
band around its DC level): an output ending beyond its DC level has crossed the band, which
only a non-physical cell can do.
