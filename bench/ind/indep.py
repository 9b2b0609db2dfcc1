#!/usr/bin/env python3
"""Independent re-simulation of a Liberty library against its cells' layouts.

    indep.py [--cells C ...] [--points grid3|sample|all|corners] [--decl cells] [--jobs 2]
             LIB.lib [LIB.lib ...]
    indep.py --sample-check [--cells C ...] [--decl cells] LIB.lib [LIB.lib ...]
    indep.py --sample-cases tests/cases/bench/indep_sample_cases.txt
    indep.py --stage-cases tests/cases/bench/indep_stage_cases.txt
    indep.py --gate-cases tests/cases/bench/arc_gate_cases.txt
    indep.py --gate-cases tests/cases/bench/indep_gate_cases.txt [--gate power ...]
    indep.py --logic-cases tests/cases/bench/indep_logic_cases.txt

Shares no code with the characterizer in char/ (nor with scripts/cells.py, which it
uses): own Liberty reader (liberty.py), own boolean reader (boolfn.py), own decks and
measurements, own extraction. The corner comes from the Liberty file itself
(nom_voltage, nom_temperature, and the process from the library name), cross-checked
against the name's temperature and voltage (gate_corner, indep.toml [corner];
--corner-only runs only that check, no simulation).

The netlist: the bench extracts each cell's layout itself (extract.py, its own Magic
script, from build/mag/<CELL>.mag, R+C with extresist's double-counted capacitance
replaced by the C-only run's) and checks every net's capacitance in what it simulates
against the C-only run (gate_netcap). --netlist CELL=path or --pex DIR simulate another
netlist instead (a comparison only; printed as a note).

Per library and cell, one ngspice process (models loaded once; --jobs at a time, one
thread each) holds one instance of the cell with its own supply source and the bench's
own gmin and options (indep.toml [sim]). Every arc (input -> output) is simulated under
EVERY side vector (the other inputs' levels under which the Liberty function makes the
output follow the input, from boolfn), at the table points of [points] select: per point
two transients, the related input rising and falling, each from the DC operating point of
its starting input vector with the side inputs held at their levels. Each input ramp's
threshold-to-threshold time equals the table slew (thresholds and derate from the
Liberty); each output edge must reach the DC level of its input state (settled). Leakage is an `op` per input
state at gmin and again at gmin / gmin_drop (gate_gmin). Compared:
  area (the .mag's FIXED_BBOX), timing_type (combinational), timing_sense (the simulated
  direction under every side vector, and the function's), function (per side vector),
  cell_rise/cell_fall, rise/fall_transition and internal_power rise/fall_power (every
  simulated entry against the WORST, largest, over the side vectors, each vector's value
  printed; a failing entry says which vector the Liberty matches, e.g. the best; energy
  by char/POWER.md: from the supply over the edge's window less the DC leakage of the
  starting state up to the output's 50 % crossing and of the final one after it, the
  rising edge also less VDD x the load's charge; the floor is that convention's own
  uncertainty), pin capacitance (input charge over an edge / VDD, per side vector the
  mean over its simulated points, the worst over the pin's vectors; capacitance the mean
  of rise and fall), leakage (each `when` group, which must cover every input state once,
  and cell_leakage_power, the mean of the groups), max_capacitance and max_transition (the
  output at max_capacitance, driven at the largest legal input slew, under every arc and
  side vector, must meet max_transition; limits inside the tables).
An arc is a timing group, named OUT<-IN: a non-unate input (an XOR's) has one per sense,
each with `when` (its side vectors), named OUT<-IN when COND; it is simulated under the side
vectors where its when holds, and judged with the internal_power group of the same related
pin and when. An input's timing groups must take each of its side vectors once (coverage()).
Which table points: by the cell's stage, from its declaration (the `*@ stage N` line of
cells/<CELL>.spice, --decl another folder; no line = stage 1): the central cells (stage
1) in full, at [points] select (grid3, 9 points); the further cells (stage >= [sample]
first_stage) sampled, at [sample] select (the four table corners and the middle point):
the same checks, every arc and every side vector, the same tolerances (indep.toml
[sample] says why). A declaration that is missing or unreadable fails the cell; every
cell's plan must cover every input, side vector and entry type at every point of its set
(coverage(); --sample-check prints each cell's, no simulation; --sample-cases and
--stage-cases feed the coverage check and the stage reader synthetic cases). --points
sets the points of every cell (a further cell at grid3 is compared in full).
The arc gate: every arc at the middle table point, worst over the vectors, within 5 % or
2 ps (indep.toml [gate]). Prints `INDEP_CHECKS n` and `INDEP_FAILS n`; --dump writes the
per-vector values (JSON; damage.py bestvec builds a best-vector copy from it).
Every limit is in indep.toml; every comparison is one gate function below
(gate_arc, gate_time, gate_power, gate_cap, gate_leak, gate_area, gate_max,
gate_in_tables, gate_settled, gate_corner, gate_gmin, gate_netcap), which --gate-cases
feeds with synthetic values just past and just inside its limit (no simulation);
--logic-cases does the same for the side-vector logic (side_vectors, sense_of,
when_partition, worst_of).
"""
import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import sys
import threading
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import boolfn  # noqa: E402
import extract  # noqa: E402  (the bench's own extraction)
import liberty  # noqa: E402

ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bractkit  # noqa: E402  (the kit guard and the template)
import spicerun  # noqa: E402  (ngspice in batch; shared with extract/, not with char/)

CONF = HERE / "indep.toml"
# The energy convention's numbers (its window's spans, its integration tolerance): data the
# convention defines (char/POWER.md), written once in char/power.toml; the bench reads them
# from there into its [tol.power] and follows the convention with its own code.
POWER_CONVENTION = ROOT / "char" / "power.toml"
MAG_DIR = ROOT / "build" / "mag"   # the layouts (make mags); --mag sets it
POWER_HI = ("VPWR", "VPB")
POWER_LO = ("VGND", "VNB")


SIM_CACHE = ROOT / "build" / "indep" / "simcache"


def sim_options(c, vdd):
    """The simulator options of every deck at supply vdd (V): [sim] options, or below
    low_vdd_v options_low_vdd (indep.toml)."""
    s = c["sim"]
    return s["options_low_vdd"] if vdd < float(s["low_vdd_v"]) else s["options"]


def deck_key(deck):
    """The cache key of a deck: its text without comment lines (the title and the notes
    name the Liberty copy and the point), each .include line by the text of the file it
    includes (not its path, which names the run's work folder). What ngspice computes
    is a function of these (the kit's models aside)."""
    h = hashlib.sha256()
    for line in deck.splitlines():
        if line.startswith("*"):
            continue
        m = re.match(r"^\.include\s+(\S+)", line)
        if m:
            h.update(b".include\n" + Path(m.group(1).strip('"')).read_bytes() + b"\n")
        else:
            h.update(line.encode() + b"\n")
    return h


def cached_run(deck, work, name):
    """spicerun.run of a deck, its values kept under SIM_CACHE by deck_key: the damage
    cases bench many Liberty copies whose decks are the same (and the other corners'
    undamaged files beside them, each case in a work folder of its own)."""
    h = deck_key(deck)
    f = SIM_CACHE / f"{h.hexdigest()}.json"
    if f.exists():
        return json.loads(f.read_text())
    vals = spicerun.run(deck, work, name, "INDEP_END")
    SIM_CACHE.mkdir(parents=True, exist_ok=True)
    tmp = f.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")   # one per writer
    tmp.write_text(json.dumps(vals))
    tmp.replace(f)
    return vals


def conf():
    with open(CONF, "rb") as f:
        c = tomllib.load(f)
    with open(POWER_CONVENTION, "rb") as f:
        energy = tomllib.load(f)["energy"]
    c["tol"]["power"].update(spans=energy["spans"], int_tol=energy["int_tol"])
    return c


def within(sim, lib, rel, abs_):
    """The gate: |sim - lib| <= max(rel*|lib|, abs_)."""
    return abs(sim - lib) <= max(rel * abs(lib), abs_)


# ---------------------------------------------------------------- the gates
# Each gate is one function, called by the bench (bench_cell) and by the
# synthetic edge cases (--gate-cases, tests/cases/bench/indep_gate_cases.txt).
# It returns (ok, why); why starts with a tag `in|OUT:side:regime`: on which
# side of the reference the value lies (above, below, equal) and which term of
# the limit ruled (rel = the relative tolerance, abs = the absolute floor; max
# for an upper limit; low / high DC level for the settled level). Values in SI.

def tag(ok, side, regime):
    return f"{'in' if ok else 'OUT'}:{side}:{regime}"


def side_of(d):
    return "above" if d > 0 else "below" if d < 0 else "equal"


def judge(x, ref, rel, floor, unit, scale):
    """x against ref: |x - ref| <= max(rel*|ref|, floor) (within()), with the reason."""
    ok = within(x, ref, rel, floor)
    d, r = x - ref, rel * abs(ref)
    lim = max(r, floor)
    return ok, (f"{tag(ok, side_of(d), 'rel' if r >= floor else 'abs')} |diff| "
                f"{abs(d) / scale:.6g} {unit} {'<=' if ok else '>'} limit {lim / scale:.6g} "
                f"{unit} = max({rel * 100:g} % of {abs(ref) / scale:.6g}, floor "
                f"{floor / scale:.6g})")


def gate_arc(c, sim_s, lib_s):
    """The arc gate (indep.toml [gate]): a delay at the middle table point."""
    g = c["gate"]
    return judge(sim_s, lib_s, g["rel"], g["abs_s"], "ps", 1e-12)


def gate_time(c, kind, sim_s, lib_s):
    """Every delay (kind "delay") or transition (kind "transition") table entry."""
    t = c["tol"][kind]
    return judge(sim_s, lib_s, t["rel"], t["abs_s"], "ps", 1e-12)


def gate_power(c, sim_j, lib_j, cin_f, cload_f, vdd, e_leak_j, dp_w, dt_s, pend_w, dtau_s):
    """An internal_power entry (energy, J) against the bench's own, both by the energy
    convention of char/POWER.md. The floor is that convention's own uncertainty (POWER.md,
    "Uncertainty"), three terms:
      int_tol x E_gross         the charge integrals' tolerance, relative to the energy the
                                window moves: E_gross = (C_in + C_load) x VDD^2 + E_leak
                                (cload_f = the load for a rising output, 0 for a falling
                                one; e_leak_j = the leakage energy subtracted over the window);
      |P_L0 - P_L1| x |dt|      the leakage switch at the output's 50 % crossing, moved by
                                dt = the two crossing times' difference;
      P_end x spans x |dtau|    the window's end moved by spans x the two time scales'
                                difference, at the supply's power beyond the final state's
                                leakage there (P_end)."""
    t = c["tol"]["power"]
    gross = (cin_f + cload_f) * vdd * vdd + abs(e_leak_j)
    f_int = t["int_tol"] * gross
    f_leak = dp_w * abs(dt_s)
    f_end = pend_w * t["spans"] * abs(dtau_s)
    ok, why = judge(sim_j, lib_j, t["rel"], f_int + f_leak + f_end, "aJ", 1e-18)
    return ok, (f"{why}; floor = {t['int_tol']:g} x ((C_in {cin_f * 1e15:.4g} fF + C_load "
                f"{cload_f * 1e15:.4g} fF) VDD^2 + E_leak {abs(e_leak_j) * 1e18:.4g} aJ) "
                f"{f_int * 1e18:.4g} aJ + |P_L0 - P_L1| {dp_w * 1e12:.4g} pW x |dt_50| "
                f"{abs(dt_s) * 1e9:.4g} ns {f_leak * 1e18:.4g} aJ + P_end {pend_w * 1e12:.4g} pW "
                f"x {t['spans']:g} x |dtau| {abs(dtau_s) * 1e9:.4g} ns {f_end * 1e18:.4g} aJ")


def gate_cap(c, sim_f, lib_f):
    """Pin capacitance (capacitance, rise_ and fall_capacitance): relative only."""
    return judge(sim_f, lib_f, c["tol"]["cap"]["rel"], 0.0, "fF", 1e-15)


def gate_leak(c, sim_w, lib_w):
    """Leakage power (cell_leakage_power, leakage_power per when)."""
    t = c["tol"]["leak"]
    return judge(sim_w, lib_w, t["rel"], t["abs_w"], "pW", 1e-12)


def gate_area(c, mag_um2, lib_um2):
    """Cell area: the layout's FIXED_BBOX area against the Liberty's, absolute."""
    return judge(mag_um2, lib_um2, 0.0, c["area"]["abs_um2"], "um^2", 1.0)


def gate_max(x, limit, say=""):
    """An upper limit, x <= limit (the output transition at max_capacitance
    against max_transition)."""
    ok = x <= limit
    return ok, (f"{tag(ok, side_of(x - limit), 'max')} {x:.12g} "
                f"{'<=' if ok else '>'} {say or f'{limit:.12g}'}")


TABLE_SLACK = 1e-9


def gate_in_tables(x, tabmax):
    """A limit attribute (max_capacitance, max_transition) inside its tables:
    x <= the largest index value (relative slack TABLE_SLACK for the printed digits)."""
    return gate_max(x, tabmax * (1 + TABLE_SLACK),
                    f"{tabmax:.12g} x (1 + {TABLE_SLACK:g})")


def gate_settled(c, v, dc):
    """An output level before an edge or at the end: within dc_frac * VDD of dc, the DC level
    of the same input state (this bench's own `op` of that state), c["vdd"] the supply. The
    term (low, high) is the side of VDD / 2 the DC level lies on."""
    frac, vdd = c["points"]["dc_frac"], c["vdd"]
    name = "low" if dc < vdd / 2 else "high"
    d = v - dc
    ok = abs(d) <= frac * vdd
    return ok, (f"{tag(ok, side_of(d), name)} {v:.6g} V is {abs(d) * 1e3:.6g} mV from its DC "
                f"level {dc:.6g} V, limit {frac * 100:g} % of VDD = {frac * vdd * 1e3:.6g} mV")


def gate_gmin(c, x_low, x):
    """Leakage must not move with gmin: the leakage of a state at gmin / gmin_drop (x_low)
    against the one at the bench's gmin (x), relative only (indep.toml [sim] gmin_rel)."""
    return judge(x_low, x, c["sim"]["gmin_rel"], 0.0, "pW", 1e-12)


def gate_netcap(c, sim_f, conly_f):
    """The bench's own extraction: a net's total capacitance (or a net pair's coupling) in
    the netlist it simulates against the C-only run (indep.toml [extract])."""
    t = c["extract"]
    return judge(sim_f, conly_f, t["rel"], t["abs_f"], "fF", 1e-15)


def gate_corner(c, x, ref, unit):
    """The corner cross-check: a voltage (V) or temperature (C) of the Liberty header
    against the corner name's (or nom_ against operating_conditions), absolute
    (indep.toml [corner])."""
    return judge(x, ref, 0.0, c["corner"]["abs"], unit, 1.0)


# ---------------------------------------------------------------- corner
def corner(lib, path):
    name = lib.name()
    m = re.search(r"_(tt|ss|ff|sf|fs)_(n?\d+)C_(\d+)v(\d+)", name)
    if not m:
        raise SystemExit(f"FAIL {path}: library name {name!r} carries no corner "
                         "(like _tt_025C_1v80)")
    process = m.group(1)
    t_name = float(m.group(2).replace("n", "-"))
    v_name = float(f"{m.group(3)}.{m.group(4)}")
    ops = {g.name(): g for g in lib.sub("operating_conditions")}
    op = ops.get(lib.attrs.get("default_operating_conditions", ""))
    vdd = lib.attrs.get("nom_voltage") or (op.attrs.get("voltage") if op else None)
    temp = lib.attrs.get("nom_temperature") or (op.attrs.get("temperature") if op else None)
    if vdd is None or temp is None:
        raise SystemExit(f"FAIL {path}: no nom_voltage/nom_temperature")
    vdd, temp = float(vdd), float(temp)
    c = conf()
    why = []
    for what, x, ref, unit in (("nom_voltage", vdd, v_name, "V"),
                               ("nom_temperature", temp, t_name, "C")):
        ok, w = gate_corner(c, x, ref, unit)
        if not ok:
            why.append(f"{what} {x} != name's {ref}: {w}")
    if op is not None:
        for what, k, ref, unit in (("operating_conditions voltage", "voltage", vdd, "V"),
                                   ("operating_conditions temperature", "temperature", temp, "C")):
            x = float(op.attrs.get(k, ref))
            ok, w = gate_corner(c, x, ref, unit)
            if not ok:
                why.append(f"{what} {op.attrs[k]} != {ref}: {w}")
    return process, temp, vdd, why


def thresholds(lib):
    def pct(k, d):
        return float(lib.attrs.get(k, d)) / 100.0
    th = {}
    for e in ("rise", "fall"):
        th[f"in_{e}"] = pct(f"input_threshold_pct_{e}", 50)
        th[f"out_{e}"] = pct(f"output_threshold_pct_{e}", 50)
        th[f"lo_{e}"] = pct(f"slew_lower_threshold_pct_{e}", 20)
        th[f"hi_{e}"] = pct(f"slew_upper_threshold_pct_{e}", 80)
    th["derate"] = float(lib.attrs.get("slew_derate_from_library", 1.0))
    return th


# ---------------------------------------------------------------- cell model
class Cell:
    def __init__(self, lib, g, tmpl, u):
        self.name = g.name()
        self.g = g
        self.pins = {p.name(): p for p in g.sub("pin")}
        self.inputs = [n for n, p in self.pins.items() if p.attrs.get("direction") == "input"]
        self.outputs = [n for n, p in self.pins.items() if p.attrs.get("direction") == "output"]
        self.arcs = []       # (out, related, timing group, {kind: Table})
        self.power = {}      # (out, related, when or None) -> {rise_power|fall_power: Table}
        for o in self.outputs:
            for t in self.pins[o].sub("timing"):
                tabs = {x.kind: liberty.Table(x, tmpl) for x in t.groups
                        if x.kind in ("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition")}
                self.arcs.append((o, t.attrs.get("related_pin", ""), t, tabs))
            for ip in self.pins[o].sub("internal_power"):
                tabs = {x.kind: liberty.Table(x, tmpl) for x in ip.groups
                        if x.kind in ("rise_power", "fall_power")}
                self.power[(o, ip.attrs.get("related_pin", ""), ip.attrs.get("when"))] = tabs
        self.seq = bool(g.sub("ff") or g.sub("latch") or g.sub("statetable"))


def side_vectors(fn, rel, inputs, when=None):
    """Every assignment of the other inputs (side vector) under which the output follows
    `rel` (the function differs between rel = 0 and rel = 1), restricted to `when` if the
    arc has one; in binary order, the first other input the most significant bit."""
    others = [p for p in inputs if p != rel]
    out = []
    for code in range(2 ** len(others)):
        env = {p: (code >> (len(others) - 1 - i)) & 1 for i, p in enumerate(others)}
        if when is not None and not all(when({**env, rel: b}) for b in (0, 1)):
            continue
        if fn({**env, rel: 0}) != fn({**env, rel: 1}):
            out.append(env)
    return out


def sensitize(fn, rel, inputs, when=None):
    """The first side vector under which the output follows `rel` (None if there is none)."""
    v = side_vectors(fn, rel, inputs, when)
    return v[0] if v else None


def vec_name(env):
    return " ".join(f"{p}={v}" for p, v in env.items()) or "(no side input)"


def sense_of(fn, rel, vectors):
    """timing_sense from the function over the arc's side vectors."""
    dirs = {fn({**e, rel: 1}) - fn({**e, rel: 0}) for e in vectors}
    return ("positive_unate" if dirs == {1} else "negative_unate" if dirs == {-1} else
            "non_unate")


def worst_of(values):
    """The Liberty's rule for an unconditional arc: the worst (largest) value over the
    side vectors. values: {vector name: value}. Returns (value, vector name)."""
    k = max(values, key=lambda n: (values[n], n))
    return values[k], k


def when_partition(whens, inputs):
    """The leakage_power groups' `when` conditions must cover every input state exactly
    once. Returns [(state env, [indices of the whens it satisfies])] of the states that
    do not satisfy exactly one."""
    bad = []
    for code in range(2 ** len(inputs)):
        env = {p: (code >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}
        hit = [i for i, w in enumerate(whens) if w(env)]
        if len(hit) != 1:
            bad.append((env, hit))
    return bad


# ---------------------------------------------------------------- full or sampled
# Which comparison a cell gets (indep.toml [sample]): by its stage, from its declaration
# (the `*@ stage N` line of DECL_DIR/<CELL>.spice; no such line is stage 1, the central
# cells). Stage 1: every arc, every side vector, at [points] select. Stage >= the sample's
# first stage: every arc, every side vector, at [sample] select. The bench reads the
# declaration itself (as it reads the Liberty); a cell it cannot place is a FAIL, never a
# cell without a comparison.
DECL_DIR = ROOT / "cells"   # --decl sets it
STAGE_LINE = re.compile(r"^\*@\s*stage\b(.*)$")


def stage_of(name, decl_dir):
    """The cell's stage from its declaration: (stage, how). Raises ValueError (the reason)
    when the declaration is missing, is not the cell's, or its stage line is not one whole
    number >= 1."""
    f = Path(decl_dir) / f"{name}.spice"
    if not f.is_file():
        raise ValueError(f"no declaration {f}: its stage, and so its comparison, is unknown")
    text = f.read_text()
    if not re.search(r"^\s*\.subckt\s+%s(\s|$)" % re.escape(name), text, re.M | re.I):
        raise ValueError(f"{f} holds no .subckt {name}: not the cell's declaration")
    lines = [m.group(1).strip() for m in map(STAGE_LINE.match, text.splitlines()) if m]
    if not lines:
        return 1, f"{f.name} has no stage line: stage 1"
    if len(lines) > 1:
        raise ValueError(f"{f} declares its stage {len(lines)} times "
                         f"({', '.join(map(repr, lines))})")
    if not re.fullmatch(r"\d+", lines[0]) or int(lines[0]) < 1:
        raise ValueError(f"{f}: stage {lines[0]!r} is not a whole number >= 1")
    return int(lines[0]), f"{f.name}: stage {int(lines[0])}"


def comparison_of(c, stage, override=None):
    """(mode, point set) of a cell of this stage: ("full", [points] select) for stage 1,
    ("sampled", [sample] select) from [sample] first_stage on; --points overrides the point
    set of every cell (the mode then says so)."""
    s = c["sample"]
    if not isinstance(stage, int) or stage < 1:
        raise ValueError(f"stage {stage!r} is not a whole number >= 1")
    mode, sel = (("sampled", s["select"]) if stage >= s["first_stage"] else
                 ("full", c["points"]["select"]))
    if override:
        return f"{mode} cell at --points {override}", override
    return mode, sel


def arc_name(o, r, tg):
    """An arc's name: OUT<-IN, and ` when COND` for a conditional timing group (a non-unate
    input's, one per sense): the comparison is keyed by related pin and when."""
    w = tg.attrs.get("when")
    return f"{o}<-{r}" + (f" when {w}" if w is not None else "")


def plan_arcs(cell, fns, select):
    """What the bench simulates of the cell's arcs: [dict(o, r, tg, tabs, vecs, pts)], one
    per timing group, each with EVERY side vector of its related pin under the group's
    `when`, if it has one (the Liberty entry is the worst over them), its internal_power
    group the one of the same related pin and when, and, per table point of `select`, the
    entries judged there (pts: {(slew, load): [(kind, value)]}). Returns (arcs, problems
    [(what, why)])."""
    arcs, problems = [], []
    for o, r, tg, tabs in cell.arcs:
        name = arc_name(o, r, tg)
        if r not in cell.inputs:
            problems.append((name, f"related_pin {r!r} is not an input"))
            continue
        when = boolfn.compile(tg.attrs["when"]) if "when" in tg.attrs else None
        vecs = side_vectors(fns[o], r, cell.inputs, when)
        if not vecs:
            problems.append((name, "function does not depend on the related pin"
                             + (" where the when holds" if when is not None else "")))
            continue
        power = cell.power.get((o, r, tg.attrs.get("when")), {})
        pts = {}
        for kind, t in list(tabs.items()) + list(power.items()):
            for slew, load, v, i, j in pick_points(t, select):
                pts.setdefault((slew or 0.0, load or 0.0), []).append((kind, v))
        arcs.append(dict(o=o, r=r, tg=tg, tabs=tabs, vecs=vecs, pts=pts, power=power,
                         name=name))
    return arcs, problems


ENTRY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power")


def coverage(cell, fns, arcs, select):
    """What the plan (plan_arcs) leaves out, as a list of reasons (empty: covered): every
    input of the cell has an arc to every output whose function depends on it; every arc
    holds every side vector of its related pin (so both senses of a non-unate input) and
    every entry type of the bench (ENTRY_KINDS), each judged at every point of `select` of
    its table, the middle point (the arc gate's) among them. The pin capacitance of an input
    comes from its arcs, the leakage from every input state, the limits from every arc."""
    gaps = []
    for o in cell.outputs:
        for p in cell.inputs:
            if o in fns and not side_vectors(fns[o], p, cell.inputs):
                continue
            if not any(a["o"] == o and a["r"] == p for a in arcs):
                gaps.append(f"input {p}: no arc {o}<-{p} in the comparison")
                continue
            # the pin's timing groups (one unconditional, or one per `when`) take each side
            # vector once: none left out, none judged by two groups
            if o in fns:
                for e in side_vectors(fns[o], p, cell.inputs):
                    took = [a.get("name", f"{o}<-{p}") for a in arcs if a["o"] == o and a["r"] == p
                            and any(vec_name(x) == vec_name(e) for x in a["vecs"])]
                    if len(took) != 1:
                        gaps.append(f"input {p}: side vector {vec_name(e)} in {len(took)} arcs"
                                    + (f" ({'; '.join(took)})" if took else ""))
    for a in arcs:
        o, r = a["o"], a["r"]
        arc = a.get("name", f"{o}<-{r}")
        when = boolfn.compile(a["tg"].attrs["when"]) if "when" in a["tg"].attrs else None
        want = side_vectors(fns[o], r, cell.inputs, when)
        have = [vec_name(e) for e in a["vecs"]]
        lost = [vec_name(e) for e in want if vec_name(e) not in have]
        if lost:
            gaps.append(f"arc {arc}: side vector(s) {'; '.join(lost)} not simulated "
                        "(each entry is the worst over every side vector)")
        senses = {fns[o]({**e, r: 1}) - fns[o]({**e, r: 0}) for e in want}
        got = {fns[o]({**e, r: 1}) - fns[o]({**e, r: 0}) for e in a["vecs"]}
        for s in sorted(senses - got):
            gaps.append(f"arc {arc}: no side vector of its {'positive' if s > 0 else 'negative'}"
                        " sense simulated")
        tables = {**a["tabs"], **a["power"]}
        for kind in ENTRY_KINDS:
            if kind not in tables:
                gaps.append(f"arc {arc}: no {kind} table in the Liberty")
                continue
            t = tables[kind]
            need = {(s or 0.0, l or 0.0) for s, l, v, i, j in pick_points(t, select)}
            sl, ld = t.slews(), t.loads()
            need.add((sl[len(sl) // 2] if sl else 0.0, ld[len(ld) // 2] if ld else 0.0))
            miss = sorted(k for k in need if kind not in {x for x, _ in a["pts"].get(k, [])})
            if miss:
                gaps.append(f"arc {arc}: {kind} not judged at "
                            + ", ".join(f"[slew {s:g}, load {l:g}]" for s, l in miss[:3])
                            + (f" and {len(miss) - 3} more" if len(miss) > 3 else ""))
    return gaps


# ---------------------------------------------------------------- bench
def deck_file(name):
    return (HERE / name).read_text()


class Bench:
    """One instance of the cell, re-used for every point: `alter` sets its
    input waveforms and loads, then a transient (or an op) runs and the
    point's measurements are taken. One ngspice process, models loaded once.
    The deck text comes from the deck_*.sp templates beside this."""

    def __init__(self, title, cell, ports, netlist, model, process, temp, vdd, inputs, outputs,
                 gmin, options):
        self.vdd = vdd
        self.node = {}
        for p in ports:
            self.node[p] = ("vd" if p in POWER_HI else "0" if p in POWER_LO else
                            f"n_{p}".lower())
        self.inputs, self.outputs = inputs, outputs
        self.parts = [deck_file("deck_head.sp").format(
            title=title, model=model, process=process, temp=f"{temp:g}", netlist=netlist,
            vdd=f"{vdd:g}", gmin=f"{gmin:g}", options=options, dut_nodes=" ".join(self.node[p] for p in ports),
            cell=cell,
            input_sources="\n".join(f"VIN_{p} {self.node[p]} 0 PWL(0 0 1 0)" for p in inputs),
            # each load behind a 0 V source: the load's charge is integrated from its own
            # current (POWER.md: the load term), in the same time steps as the supply's
            load_caps="\n".join(f"VL_{o} {self.node[o]} nl_{o.lower()} 0\n"
                                 f"CL_{o} nl_{o.lower()} 0 1e-18" for o in outputs))]

    def alters(self, waves, loads):
        lines = [f"alter @vin_{p}[pwl] = [ " +
                 " ".join(f"{t:.12g} {v:.6g}" for t, v in waves[p]) + " ]" for p in self.inputs]
        lines += [f"alter cl_{o} = {max(loads.get(o, 0.0), 1e-18):.6g}" for o in self.outputs]
        return "\n".join(lines)

    def point(self, **f):
        self.parts.append(deck_file("deck_point.sp").format(**f))

    def gmin(self, g):
        self.parts.append(deck_file("deck_gmin.sp").format(gmin=f"{g:g}"))

    def dc(self, tag, code, state, levels):
        self.parts.append(deck_file("deck_dc.sp").format(
            tag=tag, code=code, state=state,
            alters=self.alters({p: [(0, v), (1, v)] for p, v in levels.items()}, {}),
            output_lets="\n".join(f"let {tag}{code}_{o} = v({self.node[o]})\nprint {tag}{code}_{o}"
                                   for o in self.outputs)))

    def text(self):
        return "".join(self.parts) + deck_file("deck_tail.sp")


# ---------------------------------------------------------------- checks
class Report:
    """Check lines, buffered per cell (cells simulate in parallel, print in order)."""

    def __init__(self):
        self.n = self.fails = 0
        self.lines = []

    def check(self, ok, what, detail):
        self.n += 1
        self.fails += not ok
        self.lines.append(f"{'ok  ' if ok else 'FAIL'} {what}: {detail}")
        return ok

    def note(self, text):
        self.lines.append(text)

    def flush(self):
        for ln in self.lines:
            print(ln)
        self.lines = []
        sys.stdout.flush()


POINT_SETS = ("all", "grid3", "sample", "corners")


def pick_points(tab, select):
    """The table points simulated (indep.toml [points] select, [sample] select): all;
    corners = first, middle, last of the diagonal; grid3 = every combination of the first,
    middle and last index of each axis (9 points: both extremes of slew and load, their
    crossings with the middle, and the middle point of the arc gate); sample = the four
    corners of the table (first and last index of each axis) and its middle point (5)."""
    pts = list(tab.points())
    if select == "all":
        return pts
    n1 = max(p[3] for p in pts) + 1
    n2 = max(p[4] for p in pts) + 1
    if select == "corners":
        keep = {(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)}
    elif select == "grid3":
        keep = {(i, j) for i in {0, n1 // 2, n1 - 1} for j in {0, n2 // 2, n2 - 1}}
    elif select == "sample":
        keep = {(i, j) for i in {0, n1 - 1} for j in {0, n2 - 1}} | {(n1 // 2, n2 // 2)}
    else:
        raise SystemExit(f"indep: unknown [points] select {select!r}")
    return [p for p in pts if (p[3], p[4]) in keep]


def table_at(t, slew, load):
    """Value of table t at (slew, load) if that is a grid point, else None."""
    for s_, l_, v, i, j in t.points():
        if (s_ is None or abs(s_ - slew) <= 1e-12 * max(1, abs(slew))) and \
           (l_ is None or abs(l_ - load) <= 1e-12 * max(1, abs(load))):
            return v
    return None


def extraction_checks(c, tag, ext, netlist, cellname, rep):
    """The bench's own extraction: every net's total and every net pair's coupling in the
    netlist it simulates against the C-only run (gate_netcap)."""
    pair = extract.written_caps(netlist, cellname)
    sub = ext["sub"]
    tot = {}
    for (x, y), v in pair.items():
        for n in (x, y):
            if n != sub:
                tot[n] = tot.get(n, 0.0) + v
    for d in ext["nets"]:
        sim = tot.get(d["net"], 0.0)
        ok, why = gate_netcap(c, sim, d["conly"])
        rep.check(ok and d["conly"] > 0, f"{tag} extraction net {d['net']} total capacitance",
                  f"simulated netlist {sim * 1e15:.5f} fF, C-only {d['conly'] * 1e15:.5f} fF "
                  f"(R+C as extracted {d['rc_raw'] * 1e15:.5f} fF, "
                  f"{(d['rc_raw'] - d['conly']) * 1e15:+.5f} fF: extresist's double count); {why}")
    bad = []
    for d in ext["pairs"]:
        sim = pair.get(tuple(d["pair"]), 0.0)
        ok, why = gate_netcap(c, sim, d["conly"])
        if not ok:
            bad.append(f"{'-'.join(d['pair'])} {sim * 1e15:.5f} vs {d['conly'] * 1e15:.5f} fF: {why}")
    rep.check(not bad, f"{tag} extraction couplings",
              f"{len(ext['pairs'])} net pairs of the simulated netlist against the C-only run"
              + (": " + "; ".join(bad[:4]) if bad else " (each within [extract])"))


TIE_CONF = ROOT / "char" / "tie.toml"    # the tie tests' conditions (not their results)


def tie_conf():
    with open(TIE_CONF, "rb") as f:
        return tomllib.load(f)


def tie_level(v, rail, vdd, frac):
    """A tie output's DC level within frac x VDD of the rail its function names."""
    d = v - rail
    ok = abs(d) <= frac * vdd
    return ok, (f"{tag(ok, side_of(d), 'level')} {v:.6g} V is {abs(d) * 1e3:.6g} mV from "
                f"{rail:g} V, limit {frac * 100:g} % of VDD = {frac * vdd * 1e3:.6g} mV")


def tie_checks(cell, tag_, ports, netlist, model, process, temp, vdd, c, u, work, rep):
    """A tie cell has no arc: its function (a constant) against the output's level at the end
    of the hold below (the supply settled at VDD), within [dc] level_frac of the rail; its max_capacitance against a supply ramp
    with that load, the output within [ramp] band_frac of VDD of its rail at every step (the
    conditions of char/tie.toml: ramp and hold time per corner; this bench's own deck)."""
    tc = tie_conf()
    cname = Path(tag_.split()[0]).stem.removeprefix("bract__")
    ramp, hold = tc["ramp"]["ramp_s"].get(cname), tc["ramp"]["hold_s"].get(cname)
    if ramp is None or hold is None:
        rep.check(False, f"{tag_} tie ramp", f"no ramp or hold time for {cname} in {TIE_CONF}")
        return
    node = {p: ("vd" if p in POWER_HI else "0" if p in POWER_LO else f"n_{p}".lower())
            for p in ports}
    lines = [f"* independent bench: tie cell {cell.name}, DC level and supply ramp",
             f".lib {model} {process}", f".temp {temp:g}", ".option nomod",
             f".option gmin={c['sim']['gmin']:g}", f".option {sim_options(c, vdd)}",
             f".include {netlist}",
             f"VDD vd 0 PWL(0 0 {ramp:.6g} {vdd:g} {ramp + hold:.6g} {vdd:g})",
             f"XDUT {' '.join(node[p] for p in ports)} {cell.name}"]
    outs = []
    for o in cell.outputs:
        fn = cell.pins[o].attrs.get("function", "").strip().strip('"')
        if fn not in ("0", "1"):
            rep.check(False, f"{tag_} {o} function", f"{fn!r}: a tie cell's output is the constant 0 or 1")
            return
        mc = cell.pins[o].attrs.get("max_capacitance")
        if mc is None:
            rep.check(False, f"{tag_} {o} max_capacitance", "missing (the supply ramp's load)")
            return
        outs.append((o, int(fn), float(mc)))
        lines.append(f"CL_{o} {node[o]} 0 {float(mc) * u['cap']:.6g}")
    step = ramp / 2000
    lines += [".control", "set num_threads=1", f"tran {step:.6g} {ramp + hold:.6g} 0 {step:.6g}"]
    for o, one, _ in outs:
        lines += [f"meas tran dc_{o} find v({node[o]}) at={ramp + hold:.9g}",
                  f"let d_{o} = v({node[o]})" + (" - v(vd)" if one else ""),
                  f"meas tran over_{o} max d_{o}", f"meas tran under_{o} min d_{o}"]
    lines += ["echo INDEP_END", ".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    name = re.sub(r"\W", "_", f"{tag_}_tie")
    vals = cached_run(deck, work, name)
    for o, one, mc in outs:
        dc, over, under = (vals.get(f"{k}_{o}".lower()) for k in ("dc", "over", "under"))
        if None in (dc, over, under):
            rep.check(False, f"{tag_} {o} tie run", f"no DC level or ramp measurement in {work}/{name}.out")
            continue
        ok, why = tie_level(dc, vdd * one, vdd, tc["dc"]["level_frac"])
        rep.check(ok, f"{tag_} {o} function", f"Liberty \"{one}\", output at the end of the hold {dc:.6g} V; {why}")
        worst = over if abs(over) >= abs(under) else under
        ok, why = tie_level(worst, 0.0, vdd, tc["ramp"]["band_frac"])
        rep.check(ok, f"{tag_} {o} max_capacitance",
                  f"Liberty {mc:g}: VPWR ramped 0 -> {vdd:g} V in {ramp:g} s, held {hold:g} s, "
                  f"the output's farthest from its rail {worst * 1e3:.6g} mV; {why}")


def bench_cell(lib, path, cell, netlist, model, corner_, th, u, c, work, rep, mode, ext=None):
    """Build the cell's deck; returns (deck text, run name, evaluate(vals)) or None."""
    process, temp, vdd, _ = corner_
    ports = None
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == cell.name:
            ports = [p for p in f[2:] if "=" not in p]
    tag = f"{Path(path).name} {cell.name}"
    if ports is None:
        rep.check(False, f"{tag} netlist", f"no .subckt {cell.name} in {netlist}")
        return None
    missing = [p for p in cell.inputs + cell.outputs if p not in ports]
    if missing:
        rep.check(False, f"{tag} pins", f"Liberty pins {missing} are not netlist ports {ports}")
        return None
    if ext is not None:
        extraction_checks(c, tag, ext, netlist, cell.name, rep)
    else:
        rep.note(f"note {tag}: simulating the given netlist {netlist} (not the bench's own "
                 "extraction)")
    ts, tc = u["time"], u["cap"]
    fns = {}
    for o in cell.outputs:
        ftxt = cell.pins[o].attrs.get("function")
        if not ftxt:
            rep.check(False, f"{tag} {o} function", "output has no function")
            return None
        fns[o] = boolfn.compile(ftxt)
        extra = sorted(fns[o].names - set(cell.inputs))
        if extra:
            rep.check(False, f"{tag} {o} function", f"{ftxt!r} names {extra}, not input pins")
            return None
    # area: the layout's boundary (FIXED_BBOX of the .mag the bench extracted)
    mag = MAG_DIR / f"{cell.name}.mag"
    if "area" not in cell.g.attrs:
        rep.check(False, f"{tag} area", "missing")
    elif not mag.exists():
        rep.check(False, f"{tag} area", f"no layout {mag} to compare with (make mags)")
    else:
        bb = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                       mag.read_text(), re.M)
        if not bb:
            rep.check(False, f"{tag} area", f"{mag} has no FIXED_BBOX")
        else:
            upu = bractkit.tech()["process"]["magic_units_per_um"]
            x1, y1, x2, y2 = map(int, bb.groups())
            a_mag = (x2 - x1) / upu * (y2 - y1) / upu
            a_lib = float(cell.g.attrs["area"])
            ok, why = gate_area(c, a_mag, a_lib)
            rep.check(ok, f"{tag} area",
                      f"Liberty {a_lib:g} um^2, layout {a_mag:.6g} um^2 ({mag.name} FIXED_BBOX); "
                      f"{why}")
    if not cell.inputs:
        tie_checks(cell, tag, ports, netlist, model, process, temp, vdd, c, u, work, rep)
    gmin = c["sim"]["gmin"]
    bench = Bench(tag, cell.name, ports, netlist, model, process, temp, vdd,
                  cell.inputs, cell.outputs, gmin, sim_options(c, vdd))
    span = {e: (th[f"hi_{e}"] - th[f"lo_{e}"]) for e in ("rise", "fall")}
    sdiv = c["points"].get("step_div", 20)
    settle_mult = c["points"].get("settle_mult", 12)
    spans = c["tol"]["power"]["spans"]
    points = {}   # n -> point data

    def arc_point(o, r, side, slew, load, tabs, why, name):
        """One simulated point: two transients, each from the DC operating point of its
        starting input vector: the related input rises (edge 0), and falls (edge 1); the
        side inputs hold their levels."""
        n = len(points)
        full = {e: slew * ts * th["derate"] / span[e] for e in ("rise", "fall")}
        # time scale of this point from the Liberty's own values (settling is checked)
        here = [abs(v) for t in tabs.values() for v in [table_at(t, slew, load)] if v is not None]
        if not here:
            here = [abs(v) for t in tabs.values() for row in t.rows for v in row]
        trans = [table_at(t, slew, load) for k, t in tabs.items() if k.endswith("transition")]
        trans = [v for v in trans if v and v > 0] or [max(here)]
        w = max(full.values()) + settle_mult * max(here) * ts
        e0 = w / 10
        # simulated 20 % past the window w: the energy window's end (POWER.md, from the
        # bench's own delay and transition) may lie a little past the Liberty's
        tstop = e0 + 1.2 * w
        tmax = min(trans) * ts / sdiv
        for k, (ie, v0, v1) in enumerate((("rise", 0.0, vdd), ("fall", vdd, 0.0))):
            waves = {p: [(0, vdd * v), (1, vdd * v)] for p, v in side.items()}
            # the ramp as sdiv straight pieces: each corner is a breakpoint, so the
            # transient takes a time point there (the ramp resolved without a small tmax
            # over the whole window)
            waves[r] = [(0, v0)] + [(e0 + full[ie] * i / sdiv, v0 + (v1 - v0) * i / sdiv)
                                    for i in range(sdiv + 1)]
            bench.point(n=n, k=k, what=f"{name} [{vec_name(side)}] slew {slew:g} load {load:g}, "
                        f"{r} {ie}s", rel=r, out=bench.node[o], out_pin=o.lower(), v0=f"{v0:g}", v1=f"{v1:g}",
                        e=f"{e0:.6g}", end=f"{e0 + w * 0.97:.6g}", tmax=f"{tmax:.6g}",
                        tstop=f"{tstop:.6g}", pre=f"{e0 - w / 100:.6g}",
                        post=f"{tstop - w / 100:.6g}",
                        alters=bench.alters(waves, {o: load * tc}),
                        ramp_end=f"{e0 + full[ie]:.12g}", spans=f"{spans:g}",
                        vhalf=f"{vdd / 2:.12g}",
                        t_in=f"{e0 + full[ie] * (th[f'in_{ie}'] if ie == 'rise' else 1 - th[f'in_{ie}']):.12g}",
                        **{f"v_{q}_{e}": f"{vdd * th[f'{q}_{e}']:.6g}"
                           for q in ("out", "lo", "hi") for e in ("rise", "fall")})
        points[n] = dict(o=o, r=r, slew=slew, load=load, full=full, edge=e0, w=w,
                         why=why, side=side)
        return n

    mode_name, sel, stage_how = mode
    planned, problems = plan_arcs(cell, fns, sel)
    for what, why in problems:
        rep.check(False, f"{tag} {what}", why)
    gaps = coverage(cell, fns, planned, sel)
    n_pts = sorted({len(a["pts"]) for a in planned})
    rep.check(not gaps, f"{tag} comparison {mode_name}",
              f"{stage_how}; {len(planned)} arcs, every side vector, "
              f"{'/'.join(map(str, n_pts)) or 0} table points each ({sel}); every input, "
              "every entry type" + (": " + "; ".join(gaps[:4]) +
                                    (f" and {len(gaps) - 4} more" if len(gaps) > 4 else "")
                                    if gaps else ""))
    arcs_done = []
    for a in planned:
        o, r, tg, tabs, vecs, pts = a["o"], a["r"], a["tg"], a["tabs"], a["vecs"], a["pts"]
        by_vec = []
        for env in vecs:
            ks = {key: arc_point(o, r, env, key[0], key[1], tabs, pts[key], a["name"])
                  for key in sorted(pts)}
            by_vec.append((vec_name(env), env, ks))
        arcs_done.append(dict(o=o, r=r, tg=tg, tabs=tabs, keys=sorted(pts), pts=pts,
                              vecs=by_vec, name=a["name"]))
        rep.note(f"arc {tag} {a['name']}: {len(vecs)} side vector(s) [{'; '.join(vec_name(e) for e in vecs)}]"
                 f" x {len(pts)} table points ({sel}) simulated; each entry judged against the "
                 "worst (largest) over the vectors")

    # limits: the output at max_capacitance, driven by the largest legal input slew, for
    # every arc and side vector (a simulated table point is re-used when it is that point)
    limits = []
    for o in cell.outputs:
        pin = cell.pins[o]
        if "max_capacitance" not in pin.attrs:
            rep.check(False, f"{tag} {o} max_capacitance", "missing")
            continue
        maxcap = float(pin.attrs["max_capacitance"])
        for a in arcs_done:
            if a["o"] != o:
                continue
            r, tabs = a["r"], a["tabs"]
            tab_slew = max(max(t.slews()) for t in tabs.values() if t.slews())
            mt = cell.pins[r].attrs.get("max_transition", lib.attrs.get("default_max_transition"))
            slew_in = min(float(mt), tab_slew) if mt else tab_slew
            ns = []
            for vn, env, ks in a["vecs"]:
                hit = [n for (s_, l_), n in ks.items()
                       if abs(s_ - slew_in) <= 1e-12 * max(1, slew_in) and
                       abs(l_ - maxcap) <= 1e-12 * max(1, maxcap)]
                ns.append((vn, hit[0] if hit else arc_point(o, r, env, slew_in, maxcap, tabs, [],
                                                            a["name"])))
            limits.append((a["name"], maxcap, slew_in, ns, tabs))

    # leakage: DC operating point per input state, at gmin and at gmin / gmin_drop
    states = []
    for code in range(2 ** len(cell.inputs)):
        env = {p: (code >> (len(cell.inputs) - 1 - i)) & 1 for i, p in enumerate(cell.inputs)}
        states.append((code, env))
    drop = c["sim"]["gmin_drop"]
    for tagdc, g in (("s", None), ("g", gmin / drop)):
        if g is not None:
            bench.gmin(g)
        for code, env in states:
            bench.dc(tagdc, code, vec_name(env), {p: vdd * v for p, v in env.items()})

    name = re.sub(r"\W", "_", f"{Path(path).stem}_{cell.name}")

    def evaluate(vals):
        return evaluate_cell(lib, cell, c, u, th, vdd, tag, fns, points, arcs_done, limits, states,
                      vals, rep)
    return bench.text(), name, evaluate


def evaluate_cell(lib, cell, c, u, th, vdd, tag, fns, points, arcs_done, limits, states,
                  vals, rep):
    ts, tc = u["time"], u["cap"]
    spans = c["tol"]["power"]["spans"]

    def val(key):
        return vals.get(key.lower())

    def state_code(env):
        """The index of an input state in `states` (first input the most significant bit)."""
        return sum(env[p] << (len(cell.inputs) - 1 - i) for i, p in enumerate(cell.inputs))

    # ---- evaluate each point
    res = {}
    for n, d in points.items():
        lv = [val(f"p{n}e{k}_lv{i}") for k in (0, 1) for i in (0, 1)]
        if None in lv:
            res[n] = dict(err="no output levels")
            continue
        lvl = [1 if x >= 0.5 * vdd else 0 for x in lv]
        # the DC level of each of those four samples' input states: the related input at 0,
        # 1 (edge 0: before, after), 1, 0 (edge 1), the side inputs held
        dcs = [val(f"s{state_code({**d['side'], d['r']: b})}_{d['o']}") for b in (0, 1, 1, 0)]
        if None in dcs:
            res[n] = dict(err="no DC output level of its input states")
            continue
        cv = dict(c, vdd=vdd)
        settled = all(gate_settled(cv, x, dc)[0] for x, dc in zip(lv, dcs))
        # lvl: [at rel=0 (DC), after it rose, at rel=1 (DC), after it fell]
        r = dict(lv=lv, lvl=lvl, dcs=dcs, settled=settled)
        t_e = d["edge"]
        for e, in_edge in enumerate(("rise", "fall")):
            before, after = lvl[2 * e], lvl[2 * e + 1]
            qi = val(f"p{n}e{e}_qi")
            cin = None if qi is None else (-qi if in_edge == "rise" else qi) / vdd / tc
            if before == after:
                r[f"e{e}"] = dict(out_edge=None, in_edge=in_edge, cin=cin)
                continue
            oe = "rise" if after > before else "fall"
            frac = th[f"in_{in_edge}"] if in_edge == "rise" else 1 - th[f"in_{in_edge}"]
            t_in = t_e + d["full"][in_edge] * frac

            x = oe[0]
            t50 = val(f"p{n}e{e}_mid_{x}")
            tlo, thi = val(f"p{n}e{e}_lo_{x}"), val(f"p{n}e{e}_hi_{x}")
            q, ql = val(f"p{n}e{e}_q"), val(f"p{n}e{e}_ql")
            t_end, i_end = val(f"p{n}e{e}_te"), val(f"p{n}e{e}_ie")
            k0 = state_code({**d["side"], d["r"]: 0 if in_edge == "rise" else 1})
            k1 = state_code({**d["side"], d["r"]: 1 if in_edge == "rise" else 0})
            i_l0, i_l1 = val(f"s{k0}_leak"), val(f"s{k1}_leak")
            if None in (t50, tlo, thi, q, ql, qi, t_end, i_end, i_l0, i_l1):
                r[f"e{e}"] = dict(err="a crossing, integral or DC leakage is missing", out_edge=oe)
                continue
            # the window's end as the deck found it, formed again here: past the simulated
            # time (the deck then stops at tstop) it is not the convention's window
            tau = max(abs(t50 - t_in), abs(thi - tlo))
            want_end = t_e + d["full"][in_edge] + spans * tau
            if abs(t_end - want_end) > 1e-6 * want_end:
                r[f"e{e}"] = dict(err=f"the energy window's end {want_end:.6g} s is not the "
                                  f"deck's {t_end:.6g} s (past the simulated time?)", out_edge=oe)
                continue
            # The energy convention (char/POWER.md), the bench's own code: the supply's
            # energy from the ramp's start t_e to t_end less the DC leakage (this bench's own
            # operating points) of the starting state up to the output's 50 % crossing and
            # of the final state after it; a rising output also less VDD x the charge the
            # load took (integrated from the load's own current, = C_L (V1 - V0)).
            q_leak = i_l0 * (t50 - t_e) + i_l1 * (t_end - t50)
            e_int = -vdd * (q - q_leak) - (vdd * ql if oe == "rise" else 0.0)
            r[f"e{e}"] = dict(out_edge=oe, in_edge=in_edge,
                              delay=(t50 - t_in) / ts,
                              trans=abs(thi - tlo) / th["derate"] / ts,
                              energy=e_int, cin=cin,
                              # for the floor: the two states' leakage powers' difference
                              # (W) and the supply's power at the window's end beyond the
                              # final state's leakage (W), the time scale (s)
                              dp=abs(i_l0 - i_l1) * vdd, p_end=abs(i_end - i_l1) * vdd,
                              e_leak=-vdd * q_leak,
                              tau=tau)
        res[n] = r

    def by_out_edge(n, oe):
        r = res.get(n, {})
        for e in ("e0", "e1"):
            x = r.get(e)
            if x and x.get("out_edge") == oe:
                return x
        return None

    def by_in_edge(n, ie):
        r = res.get(n, {})
        for e in ("e0", "e1"):
            x = r.get(e)
            if x and x.get("in_edge") == ie:
                return x
        return None

    gate = c["gate"]
    # the energy scale of the cell: its own (simulated) input capacitance * VDD^2
    cins = [x["cin"] for r in res.values() for e in ("e0", "e1")
            for x in [r.get(e)] if x and x.get("cin") is not None]
    cin_max = max(cins + [0.0]) * tc

    leak_w = {}
    for code, env in states:
        i1, i2 = val(f"s{code}_leak"), val(f"g{code}_leak")
        leak_w[code] = (None if i1 is None else -vdd * i1, None if i2 is None else -vdd * i2)
    dump = {}

    def fmt(v):
        return f"{v:.5g}"

    for a in arcs_done:
        o, r, tg, tabs = a["o"], a["r"], a["tg"], a["tabs"]
        arc = f"{tag} {a['name']}"
        tt = tg.attrs.get("timing_type", "combinational")
        rep.check(tt == "combinational" and not cell.seq, f"{arc} timing_type",
                  f"{tt!r} (cell has {'a' if cell.seq else 'no'} sequential group)")
        errs = [(vn, res[n]["err"]) for vn, env, ks in a["vecs"] for n in ks.values()
                if "err" in res[n]]
        if errs:
            rep.check(False, f"{arc} simulation", f"[{errs[0][0]}] {errs[0][1]}")
            continue
        unsettled = [(vn, key) for vn, env, ks in a["vecs"] for key, n in ks.items()
                     if not res[n].get("settled")]
        n_all = sum(len(ks) for _, _, ks in a["vecs"])
        first_bad = ""
        if unsettled:
            vn, key = unsettled[0]
            ks = next(k for v, _, k in a["vecs"] if v == vn)
            first_bad = (f"; not: {unsettled[:3]}: " + "; ".join(
                why for x, dc in zip(res[ks[key]].get("lv", []), res[ks[key]].get("dcs", []))
                for ok, why in [gate_settled(dict(c, vdd=vdd), x, dc)] if not ok))
        rep.check(not unsettled, f"{arc} settled",
                  f"{n_all - len(unsettled)} of {n_all} points (all side vectors) reach the DC "
                  f"level of their input state ({c['points']['dc_frac'] * 100:g} % of VDD) before "
                  f"each edge and at the end"
                  + first_bad)
        sims = {}
        for vn, env, ks in a["vecs"]:
            r0 = res[ks[min(ks)]]
            lo_in, hi_in = r0["lvl"][0], r0["lvl"][2]
            want = (fns[o]({**env, r: 0}), fns[o]({**env, r: 1}))
            rep.check((lo_in, hi_in) == want, f"{arc} [{vn}] function",
                      f"simulated {o}={lo_in} at {r}=0 and {hi_in} at {r}=1; "
                      f"function {cell.pins[o].attrs.get('function')} gives {want[0]}, {want[1]}")
            sims[vn] = ("positive_unate" if hi_in > lo_in else
                        "negative_unate" if hi_in < lo_in else "none")
        kinds = set(sims.values())
        sim_sense = (kinds.pop() if len(kinds) == 1 else "non_unate")
        fn_sense = sense_of(fns[o], r, [env for _, env, _ in a["vecs"]])
        lib_sense = tg.attrs.get("timing_sense", "(none)")
        rep.check(lib_sense == sim_sense == fn_sense, f"{arc} timing_sense",
                  f"Liberty {lib_sense}, simulation {sim_sense} "
                  f"({'; '.join(f'[{vn}] {s}' for vn, s in sims.items())}), function {fn_sense}")
        multi = len(a["vecs"]) > 1
        for key in a["keys"]:
            slew, load = key
            for kind, v in a["pts"][key]:
                oe = "rise" if kind in ("cell_rise", "rise_transition", "rise_power") else "fall"
                where = f"{arc} {kind}[slew {slew:g}, load {load:g}]"
                per, xs, missing = {}, {}, []
                for vn, env, ks in a["vecs"]:
                    x = by_out_edge(ks[key], oe)
                    if x is None or "err" in x:
                        missing.append(f"[{vn}] {x['err'] if x else 'output does not ' + oe}")
                        continue
                    xs[vn] = x
                    if kind.startswith("cell_"):
                        per[vn] = x["delay"]
                    elif kind.endswith("_transition"):
                        per[vn] = x["trans"]
                    else:
                        per[vn] = x["energy"] / (tc * u["volt"] ** 2)
                if missing:
                    rep.check(False, where, f"no {oe} output edge in the simulation: "
                              + "; ".join(missing))
                    continue
                sim, wv = worst_of(per)
                x = xs[wv]

                def judge_kind(s):
                    if kind.startswith("cell_"):
                        return gate_time(c, "delay", s * ts, v * ts)
                    if kind.endswith("_transition"):
                        return gate_time(c, "transition", s * ts, v * ts)
                    e_unit = tc * u["volt"] ** 2
                    return gate_power(c, s * e_unit, v * e_unit, cin_max,
                                      load * tc if oe == "rise" else 0.0, vdd,
                                      x["e_leak"], x["dp"],
                                      (x["delay"] - lib_t[0]) * ts, x["p_end"],
                                      x["tau"] - max(abs(lib_t[0]), lib_t[1] * th["derate"]) * ts)
                lib_t = None
                if kind.endswith("_power"):
                    # the Liberty's delay and transition at the point: the floor's crossing
                    # and window-end terms are the bench's differences from them
                    lib_t = [table_at(tabs[k], slew, load) if k in tabs else None
                             for k in (f"cell_{oe}", f"{oe}_transition")]
                    if None in lib_t:
                        rep.check(False, where, f"no Liberty cell_{oe} or {oe}_transition at "
                                  "the point: the floor's crossing and window-end terms cannot "
                                  "be formed")
                        continue
                ok, why = judge_kind(sim)
                vecs_txt = ""
                if multi:
                    vecs_txt = (" over " + "; ".join(f"[{vn}{'*' if vn == wv else ''}] {fmt(s)}"
                                                     for vn, s in per.items()))
                    if not ok:
                        near = [vn for vn, s in per.items() if vn != wv and judge_kind(s)[0]]
                        best = min(per, key=lambda k: (per[k], k))
                        if near:
                            vecs_txt += (f"; the Liberty matches [{', '.join(near)}]"
                                         f"{' (the best vector)' if best in near else ''}, "
                                         f"not the worst [{wv}]")
                rep.check(ok, where, f"Liberty {fmt(v)}, worst {fmt(sim)} "
                          f"({(sim - v) / v * 100 if v else float('inf'):+.1f}%){vecs_txt}; {why}")
                dump.setdefault(a["name"], {}).setdefault(kind, []).append(
                    dict(slew=slew, load=load, lib=v, per=per))
        # the arc gate: middle point, cell_rise and cell_fall, worst over the vectors
        ct = tabs.get("cell_rise") or tabs.get("cell_fall")
        sl, ld = ct.slews(), ct.loads()
        mid = (sl[len(sl) // 2] if sl else 0.0, ld[len(ld) // 2] if ld else 0.0)
        for kind in ("cell_rise", "cell_fall"):
            if kind not in tabs:
                rep.check(False, f"ARC_GATE {arc} {kind}", "table missing")
                continue
            v = table_at(tabs[kind], *mid)
            per = {}
            for vn, env, ks in a["vecs"]:
                x = by_out_edge(ks[mid], kind.split("_")[1]) if mid in ks else None
                if x is not None and "delay" in x:
                    per[vn] = x["delay"]
            sim, wv = worst_of(per) if len(per) == len(a["vecs"]) else (None, None)
            ok, why = (gate_arc(c, sim * ts, v * ts) if sim is not None and v is not None else
                       (False, "no simulated delay or no Liberty entry at the middle point"))
            rep.check(ok, f"ARC_GATE {arc} {kind}[slew {mid[0]:g}, load {mid[1]:g}]",
                      f"Liberty {v * ts * 1e12 if v is not None else float('nan'):.4g} ps, "
                      f"worst {sim * ts * 1e12 if sim is not None else float('nan'):.4g}"
                      f" ps [{wv}], limit max({gate['rel'] * 100:g}%, {gate['abs_s'] * 1e12:g} ps); "
                      f"{why}")

    for name, maxcap, slew_in, ns, tabs in limits:
        o = name.split("<-")[0]
        lim = f"{tag} {name} max_capacitance {maxcap:g}"
        tabmax = min(max(t.loads()) for t in tabs.values() if t.loads())
        ok, why = gate_in_tables(maxcap, tabmax)
        rep.check(ok, f"{lim} within tables", f"largest table load {tabmax:g}; {why}")
        maxtr = float(cell.pins[o].attrs.get("max_transition",
                                             lib.attrs.get("default_max_transition", "inf")))
        for oe in ("rise", "fall"):
            per = {}
            for vn, n in ns:
                x = by_out_edge(n, oe)
                if x is not None and "trans" in x:
                    per[vn] = x["trans"]
            if len(per) != len(ns):
                rep.check(False, f"{lim} {oe} transition", f"no {oe} output edge simulated")
                continue
            sim, wv = worst_of(per)
            ok, why = gate_max(sim, maxtr)
            rep.check(ok, f"{lim} {oe} transition",
                      f"{sim:.5g} [{wv}] at input slew {slew_in:g} <= max_transition {maxtr:g}; "
                      f"{why}")
    # pin capacitance: per side vector the mean over its simulated points, worst over vectors
    for p in cell.inputs:
        pin = cell.pins[p]
        per = {"rise": {}, "fall": {}}
        for a in arcs_done:
            if a["r"] != p:
                continue
            for vn, env, ks in a["vecs"]:
                for ie in ("rise", "fall"):
                    xs = [by_in_edge(n, ie) for n in ks.values()]
                    xs = [x["cin"] for x in xs if x and x.get("cin") is not None]
                    if len(xs) == len(ks) and xs:
                        per[ie][f"{a['o']}<-{p} [{vn}]"] = sum(xs) / len(xs)
        if not per["rise"] or not per["fall"]:
            rep.check(False, f"{tag} {p} capacitance", "no arc of this pin simulated")
            continue
        wr, wf = worst_of(per["rise"]), worst_of(per["fall"])
        sims = {"rise_capacitance": (wr[0], per["rise"], wr[1]),
                "fall_capacitance": (wf[0], per["fall"], wf[1]),
                "capacitance": ((wr[0] + wf[0]) / 2, None, None)}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            sim, pv, wv = sims[key]
            if key not in pin.attrs:
                rep.check(False, f"{tag} {p} {key}", "missing")
                continue
            v = float(pin.attrs[key])
            ok, why = gate_cap(c, sim * tc, v * tc)
            how = ("mean of the worst rise and fall" if pv is None else
                   "worst of the per-vector means: " +
                   "; ".join(f"{k}{'*' if k == wv else ''} {fmt(s)}" for k, s in pv.items()))
            rep.check(ok, f"{tag} {p} {key}",
                      f"Liberty {fmt(v)}, simulation {fmt(sim)} "
                      f"({(sim - v) / v * 100 if v else float('inf'):+.1f}%, {how}); {why}")
        if "max_transition" in pin.attrs:
            mt = float(pin.attrs["max_transition"])
            tabmax = min(max(t.slews()) for _, r, _, tabs in cell.arcs if r == p
                         for t in tabs.values() if t.slews())
            ok, why = gate_in_tables(mt, tabmax)
            rep.check(ok, f"{tag} {p} max_transition {mt:g} within tables",
                      f"largest table slew {tabmax:g}; {why}")
    # leakage: the gmin check per state, then each `when` group and the cell's mean
    leaks = []
    for code, env in states:
        p1, p2 = leak_w[code]
        if p1 is None or p2 is None:
            rep.check(False, f"{tag} leakage", f"no DC result for state {vec_name(env)}")
            return dump
        if cell.inputs:
            ok, why = gate_gmin(c, p2, p1)
            rep.check(ok, f"{tag} leakage gmin [{vec_name(env)}]",
                      f"{p1 / u['leak']:.6g} at gmin {c['sim']['gmin']:g}, {p2 / u['leak']:.6g} at "
                      f"gmin / {c['sim']['gmin_drop']:g}; {why}")
        else:
            # a tie cell: no path from rail to rail, its supply current is the simulator's
            # residue (about 1e-20 W), which moves with gmin; its Liberty leakage is a bound
            # (char/tie.toml), so both runs must lie at or under it
            lib_v = float(cell.g.attrs.get("cell_leakage_power", "nan"))
            ok, why = gate_max(max(p1, p2) / u["leak"], lib_v,
                               f"the Liberty's bound cell_leakage_power {lib_v:.6g}")
            rep.check(ok, f"{tag} leakage bound (tie cell)",
                      f"{p1 / u['leak']:.6g} at gmin {c['sim']['gmin']:g}, {p2 / u['leak']:.6g} at "
                      f"gmin / {c['sim']['gmin_drop']:g}; {why}")
        leaks.append((env, p1 / u["leak"]))
    groups = cell.g.sub("leakage_power")
    whens = [g for g in groups if "when" in g.attrs]
    if whens:
        wf = [boolfn.compile(g.attrs["when"]) for g in whens]
        bad = when_partition(wf, cell.inputs)
        rep.check(not bad, f"{tag} leakage_power when groups",
                  f"{len(whens)} groups over {2 ** len(cell.inputs)} input states" +
                  ("; each state in exactly one" if not bad else
                   "; not exactly one group: " + "; ".join(
                       f"[{vec_name(e)}] in {len(h)}" for e, h in bad[:4])))
    means = []
    for g in groups:
        v = float(g.attrs.get("value", "nan"))
        if "when" in g.attrs:
            w = boolfn.compile(g.attrs["when"])
            st = [p for env, p in leaks if w(env)]
            sim = sum(st) / len(st) if st else float("nan")
            what = f"leakage_power when {g.attrs['when']}"
            means.append(sim)
        else:
            sim = sum(p for _, p in leaks) / len(leaks)
            what = "leakage_power"
        ok, why = gate_leak(c, sim * u["leak"], v * u["leak"])
        rep.check(ok, f"{tag} {what}", f"Liberty {v:.5g}, simulation {sim:.5g}; {why}")
    if "cell_leakage_power" in cell.g.attrs:
        v = float(cell.g.attrs["cell_leakage_power"])
        if means:
            sim = sum(means) / len(means)
            how = f"mean of the {len(means)} when groups"
        else:
            sim = sum(p for _, p in leaks) / len(leaks)
            how = f"mean of {len(leaks)} states"
        ok, why = gate_leak(c, sim * u["leak"], v * u["leak"])
        rep.check(ok, f"{tag} cell_leakage_power", f"Liberty {v:.5g}, simulation {sim:.5g} "
                  f"({how}); {why}")
    else:
        rep.check(False, f"{tag} cell_leakage_power", "missing")
    return dump


# The synthetic edge cases: gate name -> (call, regimes every case file must cover).
# Each call takes (conf, x, ref, params) and is the gate function the bench uses.
GATES = {
    "arc": (lambda c, x, ref, p: gate_arc(c, x, ref), ("rel", "abs")),
    "delay": (lambda c, x, ref, p: gate_time(c, "delay", x, ref), ("rel", "abs")),
    "transition": (lambda c, x, ref, p: gate_time(c, "transition", x, ref), ("rel", "abs")),
    "power": (lambda c, x, ref, p: gate_power(c, x, ref, p["cin"], p.get("cload", 0.0), p["vdd"],
                                              p.get("eleak", 0.0), p.get("dp", 0.0),
                                              p.get("dt", 0.0),
                                              p.get("pend", 0.0), p.get("dtau", 0.0)),
              ("rel", "abs")),
    "cap": (lambda c, x, ref, p: gate_cap(c, x, ref), ("rel",)),
    "leak": (lambda c, x, ref, p: gate_leak(c, x, ref), ("rel", "abs")),
    "area": (lambda c, x, ref, p: gate_area(c, x, ref), ("abs",)),
    "max_transition": (lambda c, x, ref, p: gate_max(x, ref), ("max",)),
    "in_tables": (lambda c, x, ref, p: gate_in_tables(x, ref), ("max",)),
    "settled": (lambda c, x, ref, p: gate_settled(dict(c, vdd=p["vdd"]), x, ref), ("low", "high")),
    "tie_level": (lambda c, x, ref, p: tie_level(x, ref, p["vdd"], tie_conf()["dc"]["level_frac"]),
                  ("level",)),
    "corner": (lambda c, x, ref, p: gate_corner(c, x, ref, "V" if p.get("volt") else "C"), ("abs",)),
    "gmin": (lambda c, x, ref, p: gate_gmin(c, x, ref), ("rel",)),
    "netcap": (lambda c, x, ref, p: gate_netcap(c, x, ref), ("rel", "abs")),
}


def gate_cases(path, only=()):
    """Synthetic values fed to the bench's gate functions; each case must get its
    expected verdict for the expected reason (the tag `in|OUT:side:regime` that
    starts the gate's answer). Lines:
        name gate ref x expect tag [param=value ...]
    (SI units; see the case file's header). Then every gate run must have, per
    regime, a failing case on each side and a passing case on each side (an upper
    limit: failing above, passing below)."""
    c = conf()
    n = bad = 0
    seen = {}
    for line in Path(path).read_text().splitlines():
        f = line.split("#")[0].split()
        if not f:
            continue
        name, gate, ref, x, expect, want = f[:6]
        if gate not in GATES:
            print(f"BAD {name}: unknown gate {gate!r} (known: {', '.join(GATES)})")
            n += 1
            bad += 1
            continue
        if only and gate not in only:
            continue
        params = {k: float(v) for k, v in (kv.split("=", 1) for kv in f[6:])}
        ok, why = GATES[gate][0](c, float(x), float(ref), params)
        got = "pass" if ok else "fail"
        right = got == expect and why.split()[0] == want
        n += 1
        bad += not right
        seen.setdefault(gate, set()).add(why.split()[0] if right else "")
        print(f"{'ok ' if right else 'BAD'} {name} [{gate}] ref {ref} x {x} -> {got} "
              f"(expected {expect} {want}): {why}")
    for gate, tags in seen.items():
        for regime in GATES[gate][1]:
            need = ([f"OUT:above:{regime}", "in:below:max"] if regime == "max" else
                    [f"{v}:{s}:{regime}" for v in ("OUT", "in") for s in ("above", "below")])
            missing = [t for t in need if t not in tags]
            if missing:
                bad += 1
                print(f"BAD {gate}: no case for {', '.join(missing)} (each side, each kind)")
    for g in only:
        if g not in seen:
            bad += 1
            print(f"BAD {g}: no case in {path}")
    print(f"GATE_CASES {n} BAD {bad}")
    return 1 if bad or not n else 0


def logic_cases(path):
    """Synthetic cases of the bench's arc logic (no simulation): side_vectors, sense_of,
    when_partition, worst_of. Lines `kind :: function(s) :: inputs :: argument :: expected`
    (see tests/cases/bench/indep_logic_cases.txt). Prints each; `LOGIC_CASES n BAD m`."""
    n = bad = 0
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        kind, fn, ins, arg, want = [x.strip() for x in line.split("::", 4)]
        inputs = ins.split()
        if kind == "vectors":
            got = "; ".join(vec_name(e) for e in side_vectors(boolfn.compile(fn), arg, inputs))
            got = got or "(none)"
        elif kind == "sense":
            f = boolfn.compile(fn)
            got = sense_of(f, arg, side_vectors(f, arg, inputs))
        elif kind == "partition":
            b = when_partition([boolfn.compile(w) for w in fn.split(";")], inputs)
            got = "; ".join(f"{vec_name(e)} in {len(h)}" for e, h in b) or "ok"
        elif kind == "worst":
            v, k = worst_of({x.split("=")[0]: float(x.split("=")[1]) for x in arg.split()})
            got = f"{v:g} {k}"
        else:
            got = f"unknown kind {kind}"
        n += 1
        ok = got == want
        bad += not ok
        print(f"{'ok ' if ok else 'BAD'} {kind} {fn} [{ins}] {arg}: got {got!r}, expected {want!r}")
    print(f"LOGIC_CASES {n} BAD {bad}")
    return 1 if bad or not n else 0


def cell_plans(path):
    """Every logic cell of a Liberty file with its functions: [(Cell, fns or a reason)]."""
    lib = liberty.parse(Path(path).read_text())
    u = liberty.units(lib)
    tmpl = liberty.templates(lib)
    out = []
    for g in lib.sub("cell"):
        cell = Cell(lib, g, tmpl, u)
        if not cell.outputs:
            continue
        fns = {}
        for o in cell.outputs:
            ftxt = cell.pins[o].attrs.get("function")
            if not ftxt:
                fns = f"output {o} has no function"
                break
            fns[o] = boolfn.compile(ftxt)
        out.append((cell, fns))
    return out


def cell_comparison(c, cell, fns, decl_dir, override=None):
    """(mode, select, how, planned arcs, gaps) of one cell; a stage that cannot be read
    or a cell without functions is a gap."""
    try:
        stage, how = stage_of(cell.name, decl_dir)
        mode, sel = comparison_of(c, stage, override)
    except ValueError as e:
        return None, None, str(e), [], [f"{e}"]
    if isinstance(fns, str):
        return mode, sel, how, [], [fns]
    planned, problems = plan_arcs(cell, fns, sel)
    return mode, sel, how, planned, [f"{w}: {y}" for w, y in problems] + coverage(
        cell, fns, planned, sel)


def sample_check(libs, decl_dir, only=None):
    """No simulation: which comparison each logic cell of each Liberty gets (its stage from
    its declaration) and that its plan covers every input, every side vector, every entry
    type at every point of its set. Prints one line per cell; `SAMPLE_CHECK n FAILS m`."""
    c = conf()
    n = bad = 0
    for path in libs:
        try:
            plans = cell_plans(path)
        except (OSError, ValueError, IndexError, KeyError) as e:
            print(f"FAIL {path}: Liberty file unreadable: {type(e).__name__}: {e}")
            n += 1
            bad += 1
            continue
        if only:
            absent = sorted(set(only) - {x.name for x, _ in plans})
            if absent:
                print(f"FAIL {Path(path).name}: cells {absent} are not in the Liberty")
                n += 1
                bad += 1
            plans = [(x, f) for x, f in plans if x.name in only]
        for cell, fns in plans:
            mode, sel, how, planned, gaps = cell_comparison(c, cell, fns, decl_dir)
            n += 1
            bad += bool(gaps)
            pts = sorted({len(a["pts"]) for a in planned})
            print(f"{'FAIL' if gaps else 'ok  '} {Path(path).name} {cell.name}: {how}; "
                  f"{mode or 'no comparison'} ({sel}): inputs {' '.join(cell.inputs)}; "
                  f"{len(planned)} arcs, {sum(len(a['vecs']) for a in planned)} arc x side "
                  f"vector pairs, {'/'.join(map(str, pts)) or 0} table points each"
                  + ("; " + "; ".join(gaps) if gaps else "; covered"))
    print(f"SAMPLE_CHECK {n} FAILS {bad}")
    return 1 if bad or not n else 0


def mutate(planned, how):
    """A damaged copy of a plan (the synthetic cases of coverage()): `drop-input P` (P's
    arcs left out), `drop-vector P V=0 W=1` (one side vector of P's arcs), `drop-kind P KIND`
    (an entry type of P's arcs at every point), `drop-point P SLEW LOAD` (every entry of P's
    arcs at that table point), `drop-when P COND` (P's timing group whose when is COND)."""
    kind, p, *rest = how.split()
    out = []
    for a in planned:
        a = dict(a, vecs=list(a["vecs"]), pts={k: list(v) for k, v in a["pts"].items()})
        if a["r"] == p:
            if kind == "drop-input":
                continue
            if kind == "drop-when" and a["tg"].attrs.get("when") == " ".join(rest):
                continue
            if kind == "drop-when":
                pass
            elif kind == "drop-vector":
                a["vecs"] = [e for e in a["vecs"] if vec_name(e) != " ".join(rest)]
            elif kind == "drop-kind":
                a["pts"] = {k: [x for x in v if x[0] != rest[0]] for k, v in a["pts"].items()}
            elif kind == "drop-point":
                s, l = float(rest[0]), float(rest[1])
                a["pts"] = {k: v for k, v in a["pts"].items()
                            if not (abs(k[0] - s) <= 1e-12 * max(1, s) and
                                    abs(k[1] - l) <= 1e-12 * max(1, l))}
            else:
                raise ValueError(f"unknown mutation {kind!r}")
        out.append(a)
    if len(out) == len(planned) and \
            sum(len(a["vecs"]) + sum(map(len, a["pts"].values())) for a in out) == \
            sum(len(a["vecs"]) + sum(map(len, a["pts"].values())) for a in planned):
        raise ValueError(f"mutation {how!r} changed nothing")
    return out


def sample_cases(path, decl_dir):
    """Synthetic cases of coverage() on real cells' plans (no simulation). Lines
        name | LIB | CELL or `further` (every cell of stage >= [sample] first_stage) |
               mutation (`none`, or one of mutate(); P = `each`: once per input of the cell,
               each copy on its own) | pass  or  fail REGEX
    A fail case holds when coverage() reports a gap matching REGEX (with `{input}` the
    dropped input, `{output}` the cell's output) for every cell and every copy. Prints each; `SAMPLE_CASES n BAD m`."""
    c = conf()
    n = bad = 0
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, lib, which, how, want = [x.strip() for x in line.split("|", 4)]
        expect, _, rx = want.partition(" ")
        n += 1
        got = []
        try:
            plans = cell_plans(lib)
        except (OSError, ValueError, IndexError, KeyError) as e:
            print(f"BAD {name}: {lib} unreadable: {type(e).__name__}: {e}")
            bad += 1
            continue
        cells = []
        for cell, fns in plans:
            mode, sel, how_s, planned, gaps = cell_comparison(c, cell, fns, decl_dir)
            if which == cell.name or (which == "further" and mode == "sampled"):
                cells.append((cell, fns, mode, sel, how_s, planned, gaps))
        if not cells:
            print(f"BAD {name}: no cell {which!r} in {lib}")
            bad += 1
            continue
        for cell, fns, mode, sel, how_s, planned, gaps in cells:
            ps = cell.inputs if how.split()[1:2] == ["each"] else [None]
            for p in ps:
                h = how if p is None else how.replace(" each", f" {p}", 1)
                try:
                    g = gaps if h == "none" else (
                        gaps + coverage(cell, fns, mutate(planned, h), sel))
                except ValueError as e:
                    g = None
                    why = str(e)
                if g is None:
                    ok, what = False, f"the case cannot be formed: {why}"
                elif expect == "pass":
                    ok, what = not g, "covered" if not g else "; ".join(g)
                else:
                    r_ = (rx.replace("{input}", re.escape(p or ""))
                          .replace("{output}", "(?:" + "|".join(map(re.escape, cell.outputs)) + ")"))
                    hit = [x for x in g if re.search(r_, x)]
                    ok = bool(hit)
                    what = "; ".join(hit or g) or "covered (no gap)"
                got.append(ok)
                print(f"{'ok ' if ok else 'BAD'} {name} {cell.name} ({mode}, {sel}) [{h}] -> "
                      f"{'pass' if not g else 'fail'}, expected {expect}: {what}")
        bad += not all(got)
    print(f"SAMPLE_CASES {n} BAD {bad}")
    return 1 if bad or not n else 0


def stage_cases(path):
    """Synthetic cases of stage_of() and comparison_of() on declarations in a folder. Lines
        name | DECL_DIR | CELL | full  or  sampled  or  fail REGEX
    Prints each; `STAGE_CASES n BAD m`."""
    c = conf()
    n = bad = 0
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, folder, cell, want = [x.strip() for x in line.split("|", 3)]
        expect, _, rx = want.partition(" ")
        try:
            stage, how = stage_of(cell, folder)
            mode, sel = comparison_of(c, stage)
            got, what = mode, f"{how}: {mode} ({sel})"
        except ValueError as e:
            got, what = "fail", str(e)
        ok = got == expect and (expect != "fail" or bool(re.search(rx, what)))
        n += 1
        bad += not ok
        print(f"{'ok ' if ok else 'BAD'} {name} {cell} in {folder}: {got} (expected {want}): {what}")
    print(f"STAGE_CASES {n} BAD {bad}")
    return 1 if bad or not n else 0


def main():
    global MAG_DIR, DECL_DIR
    ap = argparse.ArgumentParser()
    ap.add_argument("libs", nargs="*")
    ap.add_argument("--mag", default=str(MAG_DIR),
                    help="folder of the layouts the bench extracts itself (build/mag)")
    ap.add_argument("--decl", default=str(DECL_DIR),
                    help="folder of the cell declarations, <CELL>.spice (cells/): each cell's "
                    "stage, and so its comparison (full or sampled)")
    ap.add_argument("--pex", help="simulate PEX/<CELL>.spice instead of the bench's own "
                    "extraction (a comparison only: nothing checks those netlists)")
    ap.add_argument("--netlist", action="append", default=[],
                    help="CELL=path: simulate this netlist of a cell instead")
    ap.add_argument("--cells", nargs="*", help="only these cells (each must be in the Liberty)")
    ap.add_argument("--work", default=str(ROOT / "build" / "indep"))
    ap.add_argument("--points", choices=POINT_SETS,
                    help="the table points of every benched cell (overrides indep.toml [points] and [sample]: a stage 2 cell run with --points grid3 gets the full comparison)")
    ap.add_argument("--jobs", type=int, default=2,
                    help="ngspice runs at once (each one thread; default 2)")
    ap.add_argument("--dump", help="write the simulated values per side vector (JSON)")
    ap.add_argument("--gate-cases", help="synthetic edge cases of the gates (no simulation)")
    ap.add_argument("--gate", action="append", default=[], help="with --gate-cases: only this gate")
    ap.add_argument("--logic-cases", help="synthetic cases of the side-vector logic (no simulation)")
    ap.add_argument("--corner-only", action="store_true",
                    help="only the corner cross-check of each Liberty (no simulation)")
    ap.add_argument("--sample-check", action="store_true",
                    help="no simulation: each logic cell's comparison (full or sampled, from its "
                    "stage) and that it covers every input, side vector and entry type")
    ap.add_argument("--sample-cases", help="synthetic cases of the coverage check (no simulation)")
    ap.add_argument("--stage-cases", help="synthetic cases of the stage reader (no simulation)")
    a = ap.parse_args()
    if a.sample_cases:
        return sample_cases(a.sample_cases, a.decl)
    if a.stage_cases:
        return stage_cases(a.stage_cases)
    if a.sample_check:
        if not a.libs:
            ap.error("no Liberty file")
        return sample_check(a.libs, a.decl, a.cells)
    if a.gate_cases:
        return gate_cases(a.gate_cases, a.gate)
    if a.logic_cases:
        return logic_cases(a.logic_cases)
    if not a.libs:
        ap.error("no Liberty file")
    kit = bractkit.require_kit()
    model = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    c = conf()
    MAG_DIR = Path(a.mag).resolve()
    DECL_DIR = Path(a.decl).resolve()
    nets = dict(x.split("=", 1) for x in a.netlist)
    work = Path(a.work).resolve()
    top = Report()
    jobs = []          # (Report, deck, name, evaluate) in print order
    extracted = {}     # cell -> (netlist, report) of the bench's own extraction, once per run
    for path in a.libs:
        if not Path(path).exists():
            top.check(False, path, "Liberty file does not exist")
            continue
        try:
            lib = liberty.parse(Path(path).read_text())
            u = liberty.units(lib)
        except (ValueError, IndexError, KeyError) as e:
            top.check(False, path, f"Liberty file unreadable: {type(e).__name__}: {e}")
            continue
        cor = corner(lib, path)
        top.check(not cor[3], f"{Path(path).name} corner",
                  f"process {cor[0]}, {cor[1]:g} C, {cor[2]:g} V " + "; ".join(cor[3]))
        if a.corner_only:
            continue
        try:
            th = thresholds(lib)
            tmpl = liberty.templates(lib)
            cells = [Cell(lib, g, tmpl, u) for g in lib.sub("cell")]
        except (ValueError, IndexError, KeyError) as e:
            top.check(False, path, f"Liberty file unreadable: {type(e).__name__}: {e}")
            continue
        if a.cells:
            absent = sorted(set(a.cells) - {x.name for x in cells})
            if absent:
                top.check(False, Path(path).name, f"cells {absent} are not in the Liberty")
            cells = [x for x in cells if x.name in a.cells]
        logic = [x for x in cells if x.outputs]
        if not logic:
            top.check(False, Path(path).name, "no logic cell to bench")
        for cell in logic:
            rep = Report()
            ext = None
            try:
                stage, how = stage_of(cell.name, DECL_DIR)
                mode = (*comparison_of(c, stage, a.points), how)
            except ValueError as e:
                rep.check(False, f"{Path(path).name} {cell.name} comparison",
                          f"{e}; the cell is not benched")
                jobs.append((rep, None, None, None))
                continue
            if cell.name in nets or a.pex:
                net = nets.get(cell.name) or str(Path(a.pex) / f"{cell.name}.spice")
                if not Path(net).exists():
                    rep.check(False, f"{Path(path).name} {cell.name}",
                              f"netlist {net} does not exist")
                    jobs.append((rep, None, None, None))
                    continue
            else:
                if cell.name not in extracted:
                    try:
                        ext = extract.extract(cell.name, MAG_DIR, work / "pex")
                        extracted[cell.name] = (ext["netlist"], ext)
                    except SystemExit as e:
                        extracted[cell.name] = (None, str(e))
                net, ext = extracted[cell.name]
                if net is None:
                    rep.check(False, f"{Path(path).name} {cell.name} extraction", ext)
                    jobs.append((rep, None, None, None))
                    continue
            job = bench_cell(lib, path, cell, str(Path(net).resolve()), model, cor, th, u, c,
                             work, rep, mode, ext)
            jobs.append((rep, *(job or (None, None, None))))
    top.flush()

    # One run folder per ngspice run (work/runs/NAME, NAME unique in this call): the runs in
    # parallel never share a folder.
    seen = set()
    for k, (rep, deck, name, evaluate) in enumerate(jobs):
        if deck is not None:
            n, i = name, 1
            while n in seen:
                i += 1
                n = f"{name}_{i}"
            seen.add(n)
            jobs[k] = (rep, deck, n, evaluate)

    def run(job):
        rep, deck, name, _ = job
        if deck is None:
            return None
        try:
            return cached_run(deck, work / "runs" / name, name)
        except SystemExit as e:
            return str(e)
    dumps = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        # the longest decks first (two cores stay busy), the results in the Liberty's order
        futs = {i: ex.submit(run, jobs[i]) for i in
                sorted(range(len(jobs)), key=lambda i: -len(jobs[i][1] or ""))}
        for i, job in enumerate(jobs):
            vals = futs[i].result()
            rep, deck, name, evaluate = job
            if isinstance(vals, str):
                rep.check(False, f"{name} simulation", vals)
            elif evaluate is not None:
                dumps[name] = evaluate(vals)
            rep.flush()
            top.n += rep.n
            top.fails += rep.fails
    if a.dump:
        Path(a.dump).parent.mkdir(parents=True, exist_ok=True)
        Path(a.dump).write_text(json.dumps(dumps, indent=1, sort_keys=True) + "\n")
    print(f"INDEP_CHECKS {top.n}")
    print(f"INDEP_FAILS {top.fails}")
    return 1 if top.fails or not top.n else 0


if __name__ == "__main__":
    sys.exit(main())
