# Internal power: the energy convention

The one place where the Liberty's `internal_power` energy (`rise_power`, `fall_power`) is
defined. Two implementations follow it, each with its own code (they share none; the
independent bench's rule, `tests/GATES.md`): the characterizer that writes the entries
(`char/characterize.py`) and the independent bench that re-simulates them
(`bench/ind/indep.py` with its decks `bench/ind/deck_*.sp`). The bench's power gate allows
`rel` or a floor that is this convention's own uncertainty (below), nothing wider.

## The quantity

One entry is the energy of one output edge of one arc: the related input ramps (linear, its
slew thresholds as the Liberty's), the side inputs hold their levels, the cell starts in the
DC operating point of its starting input state. With `I` the current drawn from the supply
that feeds VPWR and VPB (VGND = VNB = 0):

```
E_int = VDD * integral(I, t_s .. t_e)
        - P_L0 * (t_50 - t_s) - P_L1 * (t_e - t_50)
        - [rising output only] VDD * Q_load
```

- **t_s**, the window's start: any instant at which the cell still rests in its starting DC
  state, at or before the start of the input ramp. The characterizer uses t = 0 (one ramp
  length before the ramp), the bench the ramp's start; the charge before the ramp is the
  starting state's leakage and is subtracted exactly.
- **t_e**, the window's end: the end of the input ramp plus N (`char/power.toml` `spans`, 12) times the edge's time
  scale, tau = max(|delay|, transition) of that edge's own simulation (delay: input 50 % to
  output 50 %; transition: the output's 20 %-80 % time, not derated). Internal nodes of a
  stack settle on that scale after the output has (6 % of NAND2_X1's energy at 0.3 V); the
  slow, leakage-driven drift of a node left floating by the edge does not belong to it. A
  window that ends elsewhere gives another number: this is part of the definition, not a
  choice of each implementation.
- **Leakage subtracted**: the DC leakage power of the starting input state, P_L0, from t_s up
  to the output's first 50 % crossing t_50, and the final state's, P_L1, from t_50 to t_e.
  P_L is VDD times the DC supply current of that state (the Liberty's `leakage_power` of
  that `when`), each implementation's own operating point at its own gmin. The switch sits at
  the output's crossing because the output's level decides which devices leak; the result
  moves with the switch only by |P_L0 - P_L1| times its shift.
- **The load term** (rising output only): VDD times the charge the load capacitance took over
  the same window, Q_load = C_load * (V_out(t_e) - V_out(t_s)). This is the load's switching
  energy: STA books 1/2 C V^2 per output edge, C V^2 per rising and falling pair, and the
  supply gives all of it on the rising edge. On a falling output the load discharges into
  VGND and the supply gives it nothing, so there is no load term. The swing is the output's
  own, not the rails: at 0.3 V NAND2_X1's output sits 1.6 mV above 0 V with A = B = 1, and
  C_load * VDD * 1.6 mV is 58 aJ at 0.12 pF, the size of the entry there. (OpenSTA's switching
  power takes VDD for the swing, 0.5 % more than this load draws at 0.3 V; the entry keeps
  what the cell itself draws, and does not absorb that difference.) Both implementations
  integrate Q_load from the load's own current (a 0 V source in series with the load), in the
  same time steps as the supply's current, not as C_load * dV from the levels: the
  trapezoidal sum of the currents the simulator's gear steps give misses the exact charge by
  up to 6e-4 of C_load * VDD at the characterizer's step limit, 6.5 aJ (10 % of the entry) for
  NAND2_X1 A->Y at 0.3 V, 60 us, 0.12 pF, and the same miss in the supply's integral then
  cancels.
- **Sign**: energy drawn from the supply is positive. An entry may be negative (INV_X1's
  `fall_power` at 0.3 V, fast input, large load: the charge the input pushes back into VPWR
  through the Miller capacitance outweighs what the cell draws).
- **Units**: the Liberty's, pJ (capacitive_load_unit x voltage_unit^2).

`internal_power` so holds everything the cell draws on the edge beyond its leakage and the
load's switching energy: short-circuit current, internal nodes, the input's Miller charge.

## Uncertainty

Two correct implementations of the convention differ by at most

```
U = int_tol * ((C_in + C_load') * VDD^2 + E_leak)
    + |P_L0 - P_L1| * |dt_50|
    + P_end * N * |dtau|
```

- **Integration tolerance**, int_tol (`char/power.toml`, 1e-3) of the energy the window moves: the charges of
  the input and (rising output only, C_load' = C_load; falling, C_load' = 0) the load, and
  E_leak = the leakage energy subtracted over the window. Measured: the characterizer
  against itself at ten times tighter tolerances and steps (`char/convergence.py`, the four
  extreme points of every corner) holds it to 0.5 % of |E| + int_tol x (C_in + C_load')
  VDD^2 (`POWER_INT_TOL`). With the 0.3 V corner's tolerances (`char/corners.toml`: reltol
  1e-6, abstol 1e-17 A) the most any of the fourteen logic cells used of that at 0.3 V is
  0.61 (NAND4_X1 `fall_power`, 200 ns, 0.12 pF, where the window's leakage energy, 14.6 fJ,
  is 60 times the 254 aJ entry); with reltol 1e-5 and abstol 1e-15 there that entry used
  1.2, a fault (`char/convergence.py` over every logic cell at the 0.3 V corner, on the
  extracted cells of 44fac67).
  On INV_X1's `fall_power` at 0.3 V, 200 ns, 0.12 pF (E_leak 0.8 fJ, C_in VDD^2 0.18 fJ),
  measured at reltol 1e-5: a reference at reltol 1e-7 and a step 200 times finer gives
  -0.79 aJ, the characterizer -0.83 aJ, the bench -0.69 aJ at reltol 1e-5 and -0.30 aJ at
  reltol 1e-4 (5e-4 of what the window moves; 1.04e-3 at 0.047 pF, which is why the bench
  runs at 1e-5).
- **The leakage switch**: the two implementations' crossing times differ by dt_50 (the
  bench takes its own delay against the Liberty's at the point); the switch moves with it.
- **The window's end**: their time scales differ by dtau, so their windows end N * dtau
  apart; P_end = VDD * (I(t_e) - I_L1) is the supply's power beyond the final state's leakage
  at the window's end (the bench measures it at its own t_e).

The bench's power gate (`bench/ind/indep.py` `gate_power()`, `bench/ind/indep.toml`
`[tol.power]`: rel 5 %; int_tol and spans = N from `char/power.toml`) allows max(rel * |entry|, U) with U formed from its
own simulation at that point.

At the 0.3 V table's slowest input and largest load (60 us, 0.12 pF), where the entry is a
small difference of large integrals (C_load VDD^2 = 10.8 fJ; the leakage subtracted over the
window, 270 aJ on a rising and 3.5 fJ on a falling output of NAND2_X1), U is 11.3 aJ on NAND2_X1's
A->Y `rise_power` (67.9 aJ) and 1.4 aJ on the smallest entry there (AOI21_X1 B1->Y
`fall_power`, 27.5 aJ); at that point the gate's limit is at most 17 % of any entry, so an
entry doubled or halved fails (`tests/cases/bench/indep_damage_power.txt`).

## Where each part is done

| | characterizer | independent bench |
|---|---|---|
| window's end t_e | `char/characterize.py` `deck()` (`te`), N = `char/power.toml` `spans` (`char/charlib.py` `ENERGY_SPANS`) | `bench/ind/deck_point.sp` (`_te`), N = `char/power.toml` `spans`, read by `indep.py` `conf()` |
| supply and load charge | `deck()`: `meas q`, `meas ql` through `VL` | `deck_point.sp`: `_q`, `_ql` through `VL_<out>` |
| leakage P_L0, P_L1 | `run()`: DC `op` per input state | `evaluate_cell()`: its own DC `op` per state (`s<code>_leak`) |
| E_int | `run()` (`e_vpwr`, `e_int`) | `evaluate_cell()` (`e_int`) |
| uncertainty | | `gate_power()` |
