# Numeric gates and their edge cases

Every tolerance, limit or threshold that decides pass/fail in a check, where its value is
written (the one place), and the plan lines (`tests/plan.d/`) of its edge cases: a hair past
the limit must fail, on each side and for each term (relative, absolute floor), and a hair
inside must pass, each for the reason printed. "Far" cases are damage cases well past the
limit; they prove the check runs, not where it cuts.

| gate | limit (where stated) | edge cases (plan lines) |
|---|---|---|
| Liberty regeneration, every measured number | 1 % or a floor per kind: 0.5 ps delay and transition, 1e-6 pJ energy, 1e-6 pF capacitance, 1e-6 nW leakage (`char/libcompare.py` `REL`, `FLOOR`) | 40-char `char regen gate edges` (+-1.01 % fail, +-0.99 % pass, +-1.02 / +-0.98 x floor, 5 kinds); far: 62 `damage liberty delay halved` |
| characterization convergence (10x tighter tolerances) | delay, transition 0.5 % or 0.5 ps; energy 0.5 % of \|E\| + C V^2; pin capacitance 0.5 %; leakage 0.1 % (`char/convergence.py` `limits()`) | 40-char `char convergence` (its `EDGE` lines: +-1.02 x limit fail, +-0.98 x pass, per kind, every corner: floor regime at 1.8 V, relative at 0.3 V) |
| Verilog specify = Liberty entry | 1e-6 relative (`char/check_verilog.py` `close()`) | 40-char `char verilog gate edges` (rise and fall, +-2e-6 fail, +-0.5e-6 pass) |
| Verilog simulated delay = specify | 0.5 ps = half the 1 ps timescale (`char/check_verilog.py`) | none (see below) |
| OpenSTA reads the Liberty numbers back | 1e-5 relative or 1e-6 ns; power 1e-4 relative (`char/sta_check.py` `close()`) | none (see below); far: 62 `damage liberty timing_sense misspelled` |
| characterizer stops: DC function, settled edge | output within 5 % of VDD of its level (`char/characterize.py`); settled within `settle_pct` (`char/corners.toml` `[measure]`) | none (see below); far: 62 `damage characterization window too short`, `damage buffer under the name INV_X1` |
| independent bench arc gate | 5 % or 2 ps (`bench/ind/indep.toml` `[gate]`) | 45-indep `indep arc gate edges` |
| independent bench delay, transition entries | 5 % or 2 ps each (`indep.toml` `[tol.delay]`, `[tol.transition]`) | 45-indep `indep tolerance edges: delay and transition entries` |
| independent bench energy entries | 5 %, floor 0.05 x C_in VDD^2 + P_leak x (\|delay\| + transition) (`indep.toml` `[tol.power]`) | 45-indep `indep tolerance edges: power entries` (relative; C V^2 floor at 1.8 V; leakage floor at 0.3 V; the leakage term and \|delay\| shown to count) |
| independent bench pin capacitance | 2 %, no floor (`indep.toml` `[tol.cap]`) | 45-indep `indep tolerance edges: pin capacitance` |
| independent bench leakage | 2 % or 0.1 pW (`indep.toml` `[tol.leak]`) | 45-indep `indep tolerance edges: leakage` |
| independent bench area vs layout | 1e-6 um^2 (`indep.toml` `[area]`) | 45-indep `indep tolerance edges: area against the layout` |
| independent bench limits | transition at max_capacitance <= max_transition (the Liberty's own values); limits inside the tables, slack 1e-9 relative (`bench/ind/indep.py` `TABLE_SLACK`) | 45-indep `indep limit edges`; far: 45 `indep damage` (double_max_cap, min_for_max_trans) |
| independent bench settled levels | within 2 % of VDD of a rail (`indep.toml` `[points] rail_frac`) | 45-indep `indep settled edges` |
| functional simulation swing | VOH >= 0.9 VDD, VOL <= 0.1 VDD (`extract/funcsim.toml` `[swing]`) | 30-extract-sim `funcsim swing gate edges`; far: `funcsim damage: a 100 Mohm leak` |
| functional simulation settled | drift <= 0.5 % of VDD over the last hold/5 (`extract/funcsim.toml` `[swing] settle_max`) | 30-extract-sim `funcsim settle gate edges`; far: `funcsim damage: hold time 1/20` |
| figures vs UNMET.md | width <= inv_1's LEF width, width <= 2 sites (`tech/sky130_hs.toml` `template.site`), delay <= inv_1's (`extract/figures.py`) | 90-figures `figures edge: ...` (5 nm over each width fails, equal passes; 0.01 ps slower fails, faster passes; listed-but-met fails) |
| LEF equality with lib/bract.lef | exact after dropping comment lines (`signoff/lef.py`) | 25-lef `lef gate just past: ...` (5 nm, a pin name, a line), `lef gate just inside: only the comment line` |
| li1 spacing in both DRC decks | li.3 (`tech/sky130_hs.toml` `rules."li.3"`; the decks' own li.3) | 60-damage-signoff `gate li1 gap = li.3 passes both DRCs`, `gate li1 gap = li.3 - 5 nm fails both DRCs on li.3`; far: `damage li1 gap li.3 - 5 nm in INV_X1` |
| LVS device sizes | W, L exact (tolerance 0, `signoff/netgen_setup.tcl`) | 60-damage-signoff `damage W 5 nm off in the schematic` (fails); exact passes: 20-signoff `signoff lvs INV_X1` |
| latch-up reach to a tap | < 15 um (`tech/sky130_hs.toml` `template.latchup_max`) | 50-block `block damage latch-up` (14.995 um passes, 15.000 um fails) |
| block setup / hold slack | >= 0 (`flow/run.py`) | 50-block `block damage sta` (setup and hold slack -0.002 fail, +0.002 pass) |
| block design limits | max_transition, max_capacitance, max_fanout (`flow/spec.toml` `[sdc]`, `[mode.*]`) | 50-block `block damage sta` (each limit a hair under the worst value on the block fails on that pin, a hair over / equal passes) |
| counts that must be zero | DRC markers, router violations, unrouted nets, LVS mismatches, XOR-equal cells | one more than zero fails: 60-damage-signoff, 50-block `block damage drc / route / lvs`; XOR: 70-xor `xor positive control` |
| spec print-back | equal to 1e-6 relative (`flow/check_spec.py` `close()`) | far only: 50-block `block damage print-back` (input delay x 1.5) |

Not gates: `bench/bench.sh` reports run times only.

## Without edge cases yet

- Verilog simulated delay (0.5 ps), OpenSTA read-back (`char/sta_check.py`) and the spec
  print-back (`flow/check_spec.py`): they compare a tool's reading of a file with the file
  itself at print precision; a just-past case needs the expectation taken from an undamaged
  copy while the tool reads a damaged one (an option those scripts do not have yet).
- The characterizer's stops (DC function 5 % of VDD, `settle_pct`) and the independent bench's
  corner cross-check (nom_voltage = the name's, 1e-6): only far damage cases.
- `extract/compare.py` stops when an output is not within 1 % of a rail before an edge
  (a guard of the inv_1 comparison bench): no case.
