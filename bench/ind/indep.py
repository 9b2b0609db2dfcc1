#!/usr/bin/env python3
"""Independent re-simulation of a Liberty library against its cells' netlists.

    indep.py [--pex build/pex] [--cells C ...] LIB.lib [LIB.lib ...]
    indep.py --gate-cases tests/cases/bench/arc_gate_cases.txt
    indep.py --gate-cases tests/cases/bench/indep_gate_cases.txt [--gate power ...]

Shares no code with the characterizer in char/: own Liberty reader
(liberty.py), own boolean reader (boolfn.py), own deck and measurements.
The corner comes from the Liberty file itself (nom_voltage,
nom_temperature, and the process from the library name), cross-checked
against the name's temperature and voltage (gate_corner, indep.toml [corner];
--corner-only runs only that check, no simulation).

Per library and cell, one ngspice process (models loaded once) holds one
instance of the extracted cell (build/pex/<CELL>.spice) with its own supply
source; for every table point a .control step sets the input ramps and the
load with `alter`, runs a transient with a time frame and step scaled to that
point, and measures. Each input edge's ramp is made so that its
threshold-to-threshold time equals the table slew (thresholds and derate from
the Liberty file); each output edge must reach the rail (settled) before the
next. Leakage is an `op` per input state. Compared:
  area (the .mag's FIXED_BBOX), timing_type (combinational), timing_sense
  (from the simulated direction), function, cell_rise/cell_fall and
  rise/fall_transition (every table entry), internal_power rise/fall_power
  (every entry; energy from the supply over the edge less static leakage,
  the rising edge also less C_load*VDD^2), pin capacitance (input charge over
  an edge / VDD), leakage (cell and per `when` state), max_capacitance and
  max_transition (the output at max_capacitance, driven at the largest legal
  input slew, must meet max_transition; limits inside the tables).
The arc gate: one arc per cell at the middle table point within 5 % or
2 ps (indep.toml [gate]). Prints `INDEP_CHECKS n` and `INDEP_FAILS n`.
Every limit is in indep.toml; every comparison is one gate function below
(gate_arc, gate_time, gate_power, gate_cap, gate_leak, gate_area, gate_max,
gate_in_tables, gate_settled, gate_corner), which --gate-cases feeds with synthetic values
just past and just inside its limit (no simulation).
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import boolfn  # noqa: E402
import liberty  # noqa: E402

ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bractkit  # noqa: E402  (the kit guard and the template)
import spicerun  # noqa: E402  (ngspice in batch; shared with extract/, not with char/)

CONF = HERE / "indep.toml"
POWER_HI = ("VPWR", "VPB")
POWER_LO = ("VGND", "VNB")


def conf():
    with open(CONF, "rb") as f:
        return tomllib.load(f)


def within(sim, lib, rel, abs_):
    """The gate: |sim - lib| <= max(rel*|lib|, abs_)."""
    return abs(sim - lib) <= max(rel * abs(lib), abs_)


# ---------------------------------------------------------------- the gates
# Each gate is one function, called by the bench (bench_cell) and by the
# synthetic edge cases (--gate-cases, tests/cases/bench/indep_gate_cases.txt).
# It returns (ok, why); why starts with a tag `in|OUT:side:regime`: on which
# side of the reference the value lies (above, below, equal) and which term of
# the limit ruled (rel = the relative tolerance, abs = the absolute floor; max
# for an upper limit; low / high rail for the settled level). Values in SI.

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


def gate_power(c, sim_j, lib_j, cin_f, vdd, p_leak_w, delay_s, trans_s):
    """An internal_power entry (energy, J). The floor: abs_cinv2 of the cell's own
    C_in * VDD^2, plus its largest leakage power over the point's |delay| + transition,
    which no bench can split exactly from the switching energy."""
    t = c["tol"]["power"]
    f_cv2 = t["abs_cinv2"] * cin_f * vdd * vdd
    f_leak = p_leak_w * (abs(delay_s) + trans_s)
    ok, why = judge(sim_j, lib_j, t["rel"], f_cv2 + f_leak, "fJ", 1e-15)
    return ok, (f"{why}; floor = {t['abs_cinv2']:g} x C_in VDD^2 {f_cv2 * 1e15:.6g} fJ "
                f"+ P_leak x (|delay| + trans) {f_leak * 1e15:.6g} fJ")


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


def gate_settled(c, v, vdd):
    """An output level before an edge or at the end: within rail_frac * VDD of a rail."""
    frac = c["points"]["rail_frac"]
    rail, name = (0.0, "low") if abs(v) <= abs(vdd - v) else (vdd, "high")
    d = v - rail
    ok = abs(d) <= frac * vdd
    return ok, (f"{tag(ok, side_of(d), name)} {v:.6g} V is {abs(d) * 1e3:.6g} mV from the "
                f"{name} rail {rail:g} V, limit {frac * 100:g} % of VDD = "
                f"{frac * vdd * 1e3:.6g} mV")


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
        self.power = {}      # (out, related) -> {rise_power|fall_power: Table}
        for o in self.outputs:
            for t in self.pins[o].sub("timing"):
                tabs = {x.kind: liberty.Table(x, tmpl) for x in t.groups
                        if x.kind in ("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition")}
                self.arcs.append((o, t.attrs.get("related_pin", ""), t, tabs))
            for ip in self.pins[o].sub("internal_power"):
                tabs = {x.kind: liberty.Table(x, tmpl) for x in ip.groups
                        if x.kind in ("rise_power", "fall_power")}
                self.power[(o, ip.attrs.get("related_pin", ""))] = tabs
        self.seq = bool(g.sub("ff") or g.sub("latch") or g.sub("statetable"))


def sensitize(fn, rel, inputs, when=None):
    """A side-input assignment under which the output follows `rel`."""
    others = [p for p in inputs if p != rel]
    for code in range(2 ** len(others)):
        env = {p: (code >> i) & 1 for i, p in enumerate(others)}
        if when is not None:
            ok = all(when({**env, rel: b}) for b in (0, 1))
            if not ok:
                continue
        if fn({**env, rel: 0}) != fn({**env, rel: 1}):
            return env
    return None


# ---------------------------------------------------------------- bench
def deck_file(name):
    return (HERE / name).read_text()


class Bench:
    """One instance of the cell, re-used for every point: `alter` sets its
    input waveforms and loads, then a transient (or an op) runs and the
    point's measurements are taken. One ngspice process, models loaded once.
    The deck text comes from the hand-written deck_*.sp files beside this."""

    def __init__(self, title, cell, ports, netlist, model, process, temp, vdd, inputs, outputs):
        self.vdd = vdd
        self.node = {}
        for p in ports:
            self.node[p] = ("vd" if p in POWER_HI else "0" if p in POWER_LO else
                            f"n_{p}".lower())
        self.inputs, self.outputs = inputs, outputs
        self.parts = [deck_file("deck_head.sp").format(
            title=title, model=model, process=process, temp=f"{temp:g}", netlist=netlist,
            vdd=f"{vdd:g}", dut_nodes=" ".join(self.node[p] for p in ports), cell=cell,
            input_sources="\n".join(f"VIN_{p} {self.node[p]} 0 PWL(0 0 1 0)" for p in inputs),
            load_caps="\n".join(f"CL_{o} {self.node[o]} 0 1e-18" for o in outputs))]

    def alters(self, waves, loads):
        lines = [f"alter @vin_{p}[pwl] = [ " +
                 " ".join(f"{t:.6g} {v:.6g}" for t, v in waves[p]) + " ]" for p in self.inputs]
        lines += [f"alter cl_{o} = {max(loads.get(o, 0.0), 1e-18):.6g}" for o in self.outputs]
        return "\n".join(lines)

    def point(self, **f):
        self.parts.append(deck_file("deck_point.sp").format(**f))

    def dc(self, code, state, levels):
        self.parts.append(deck_file("deck_dc.sp").format(
            code=code, state=state,
            alters=self.alters({p: [(0, v), (1, v)] for p, v in levels.items()}, {}),
            output_lets="\n".join(f"let s{code}_{o} = v({self.node[o]})\nprint s{code}_{o}"
                                   for o in self.outputs)))

    def text(self):
        return "".join(self.parts) + deck_file("deck_tail.sp")


# ---------------------------------------------------------------- checks
class Report:
    def __init__(self):
        self.n = self.fails = 0

    def check(self, ok, what, detail):
        self.n += 1
        self.fails += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {what}: {detail}")
        return ok


def pick_points(tab, select):
    pts = list(tab.points())
    if select == "all":
        return pts
    n1 = max(p[3] for p in pts) + 1
    n2 = max(p[4] for p in pts) + 1
    keep = {(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)}
    return [p for p in pts if (p[3], p[4]) in keep]


def table_at(t, slew, load):
    """Value of table t at (slew, load) if that is a grid point, else None."""
    for s_, l_, v, i, j in t.points():
        if (s_ is None or abs(s_ - slew) <= 1e-12 * max(1, abs(slew))) and \
           (l_ is None or abs(l_ - load) <= 1e-12 * max(1, abs(load))):
            return v
    return None


def bench_cell(lib, path, cell, netlist, model, corner_, th, u, c, work, rep):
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
        return
    missing = [p for p in cell.inputs + cell.outputs if p not in ports]
    if missing:
        rep.check(False, f"{tag} pins", f"Liberty pins {missing} are not netlist ports {ports}")
        return
    ts, tc = u["time"], u["cap"]
    fns = {}
    for o in cell.outputs:
        ftxt = cell.pins[o].attrs.get("function")
        if not ftxt:
            rep.check(False, f"{tag} {o} function", "output has no function")
            return
        fns[o] = boolfn.compile(ftxt)
    # area: the layout's boundary (FIXED_BBOX of the .mag beside the netlist's build)
    mag = ROOT / "build" / "mag" / f"{cell.name}.mag"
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
    bench = Bench(tag, cell.name, ports, netlist, model, process, temp, vdd,
                  cell.inputs, cell.outputs)
    span = {e: (th[f"hi_{e}"] - th[f"lo_{e}"]) for e in ("rise", "fall")}
    sdiv = c["points"].get("step_div", 20)
    settle_mult = c["points"].get("settle_mult", 12)
    points = {}   # n -> point data

    def arc_point(o, r, side, slew, load, tabs, why):
        """One simulated point: the related input rises, then falls."""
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
        e1 = e0 + w
        tstop = e1 + w
        tmax = min(min(trans) * ts, min(full.values()) or math.inf) / sdiv
        waves = {p: [(0, vdd * v), (1, vdd * v)] for p, v in side.items()}
        waves[r] = [(0, 0.0), (e0, 0.0), (e0 + full["rise"], vdd),
                    (e1, vdd), (e1 + full["fall"], 0.0)]
        pre = [e0 - w / 100, e1 - w / 100, tstop - w / 100]
        bench.point(n=n, what=f"{o}<-{r} slew {slew:g} load {load:g}", rel=r, out=bench.node[o],
                    e0=f"{e0:.6g}", e1=f"{e1:.6g}", end0=f"{e0 + w * 0.97:.6g}",
                    end1=f"{e1 + w * 0.97:.6g}", tmax=f"{tmax:.6g}", tstop=f"{tstop:.6g}",
                    pre0=f"{pre[0]:.6g}", pre1=f"{pre[1]:.6g}", pre2=f"{pre[2]:.6g}",
                    alters=bench.alters(waves, {o: load * tc}),
                    **{f"v_{k}_{e}": f"{vdd * th[f'{k}_{e}']:.6g}"
                       for k in ("out", "lo", "hi") for e in ("rise", "fall")})
        points[n] = dict(o=o, r=r, slew=slew, load=load, full=full, edges=(e0, e1), w=w,
                         why=why)
        return n

    sel = c["points"]["select"]
    arcs_done = []
    for o, r, tg, tabs in cell.arcs:
        if r not in cell.inputs:
            rep.check(False, f"{tag} {o}<-{r}", f"related_pin {r!r} is not an input")
            continue
        when = boolfn.compile(tg.attrs["when"]) if "when" in tg.attrs else None
        side = sensitize(fns[o], r, cell.inputs, when)
        if side is None:
            rep.check(False, f"{tag} {o}<-{r}", "function does not depend on the related pin")
            continue
        pts = {}
        for kind, t in tabs.items():
            for slew, load, v, i, j in pick_points(t, sel):
                pts.setdefault((slew or 0.0, load or 0.0), []).append((kind, v))
        for kind, t in cell.power.get((o, r), {}).items():
            for slew, load, v, i, j in pick_points(t, sel):
                pts.setdefault((slew or 0.0, load or 0.0), []).append((kind, v))
        ks = {key: arc_point(o, r, side, key[0], key[1], tabs, pts[key]) for key in sorted(pts)}
        arcs_done.append((o, r, tg, tabs, ks))

    # limits: the output at max_capacitance, driven by the largest legal input slew
    limits = []
    for o in cell.outputs:
        pin = cell.pins[o]
        if "max_capacitance" not in pin.attrs:
            rep.check(False, f"{tag} {o} max_capacitance", "missing")
            continue
        maxcap = float(pin.attrs["max_capacitance"])
        for o2, r, tg, tabs, ks in arcs_done:
            if o2 != o:
                continue
            tab_slew = max(max(t.slews()) for t in tabs.values() if t.slews())
            mt = cell.pins[r].attrs.get("max_transition", lib.attrs.get("default_max_transition"))
            slew_in = min(float(mt), tab_slew) if mt else tab_slew
            side = sensitize(fns[o], r, cell.inputs)
            n = arc_point(o, r, side, slew_in, maxcap, tabs, [])
            limits.append((o, r, maxcap, slew_in, n, tabs))
            break

    # pin capacitance: input ramp at the middle slew, output at the first load
    capk = {}
    for p in cell.inputs:
        for o2, r, tg, tabs, ks in arcs_done:
            if r == p and ks:
                t = next(iter(tabs.values()))
                sl = t.slews()[len(t.slews()) // 2] if t.slews() else 0.0
                ld = t.loads()[0] if t.loads() else 0.0
                capk[p] = (arc_point(o2, p, sensitize(fns[o2], p, cell.inputs), sl, ld, tabs, []),
                           o2)
                break

    # leakage: DC operating point per input state
    leakk = []
    for code in range(2 ** len(cell.inputs)):
        env = {p: (code >> i) & 1 for i, p in enumerate(cell.inputs)}
        bench.dc(code, " ".join(f"{p}={v}" for p, v in env.items()),
                 {p: vdd * v for p, v in env.items()})
        leakk.append((code, env))

    name = re.sub(r"\W", "_", f"{Path(path).stem}_{cell.name}")
    vals = spicerun.run(bench.text(), work, name, "INDEP_END")

    def val(key):
        return vals.get(key.lower())

    # ---- evaluate each point
    res = {}
    for n, d in points.items():
        lv = [val(f"p{n}_lv{i}") for i in range(3)]
        if None in lv:
            res[n] = dict(err="no output levels")
            continue
        lvl = [1 if x >= 0.5 * vdd else 0 for x in lv]
        settled = all(gate_settled(c, x, vdd)[0] for x in lv)
        r = dict(lv=lv, lvl=lvl, settled=settled)
        for e, (in_edge, t_e) in enumerate((("rise", d["edges"][0]), ("fall", d["edges"][1]))):
            before, after = lvl[e], lvl[e + 1]
            if before == after:
                r[f"e{e}"] = None
                continue
            oe = "rise" if after > before else "fall"
            frac = th[f"in_{in_edge}"] if in_edge == "rise" else 1 - th[f"in_{in_edge}"]
            t_in = t_e + d["full"][in_edge] * frac

            x = oe[0]
            t50 = val(f"p{n}_mid_{x}_{e + 1}")
            tlo, thi = val(f"p{n}_lo_{x}_{e + 1}"), val(f"p{n}_hi_{x}_{e + 1}")
            q, qi = val(f"p{n}_q{e}"), val(f"p{n}_qi{e}")
            i_before, i_after = val(f"p{n}_id{e}"), val(f"p{n}_id{e + 1}")
            if None in (t50, tlo, thi, q, qi, i_before, i_after):
                r[f"e{e}"] = dict(err="a crossing or integral is missing")
                continue
            # supply energy less the static leakage: of the old state up to the
            # output's 50 % crossing, of the new state after it
            q_leak = i_before * (t50 - t_e) + i_after * (t_e + d["w"] * 0.97 - t50)
            e_sup = -vdd * (q - q_leak)
            e_int = e_sup - (d["load"] * tc * vdd * vdd if oe == "rise" else 0.0)
            r[f"e{e}"] = dict(out_edge=oe, in_edge=in_edge,
                              delay=(t50 - t_in) / ts,
                              trans=abs(thi - tlo) / th["derate"] / ts,
                              energy=e_int,
                              cin=(-qi if in_edge == "rise" else qi) / vdd / tc)
        res[n] = r

    def by_out_edge(n, oe):
        r = res.get(n, {})
        for e in ("e0", "e1"):
            x = r.get(e)
            if x and x.get("out_edge") == oe:
                return x
        return None

    gate = c["gate"]
    # the energy scale of the cell: its own (simulated) input capacitance * VDD^2
    cins = [x["cin"] for n, _ in capk.values() for e in ("e0", "e1")
            for x in [res.get(n, {}).get(e)] if x and "cin" in x]
    cin_max = max(cins + [0.0]) * tc

    p_leak_max = max([-vdd * (val(f"s{code}_leak") or 0.0) for code, _ in leakk] + [0.0])
    for o, r, tg, tabs, ks in arcs_done:
        arc = f"{tag} {o}<-{r}"
        tt = tg.attrs.get("timing_type", "combinational")
        rep.check(tt == "combinational" and not cell.seq, f"{arc} timing_type",
                  f"{tt!r} (cell has {'a' if cell.seq else 'no'} sequential group)")
        n0 = ks[min(ks)]
        r0 = res[n0]
        if "err" in r0:
            rep.check(False, f"{arc} simulation", r0["err"])
            continue
        unsettled = [key for key, n in ks.items() if not res[n].get("settled")]
        rep.check(not unsettled, f"{arc} settled",
                  f"{len(ks) - len(unsettled)} of {len(ks)} points reach the rails "
                  f"({c['points']['rail_frac'] * 100:g} % of VDD) before each edge and at the end" +
                  (f"; not: {unsettled[:3]}: " + "; ".join(
                      why for x in res[ks[unsettled[0]]].get("lv", [])
                      for ok, why in [gate_settled(c, x, vdd)] if not ok)
                   if unsettled else ""))
        lo_in, hi_in = r0["lvl"][0], r0["lvl"][1]
        side = sensitize(fns[o], r, cell.inputs)
        want = (fns[o]({**side, r: 0}), fns[o]({**side, r: 1}))
        rep.check((lo_in, hi_in) == want, f"{arc} function",
                  f"simulated {o}={lo_in} at {r}=0 and {hi_in} at {r}=1; "
                  f"function {cell.pins[o].attrs.get('function')} gives {want[0]}, {want[1]}")
        sim_sense = ("positive_unate" if hi_in > lo_in else
                     "negative_unate" if hi_in < lo_in else "none")
        lib_sense = tg.attrs.get("timing_sense", "(none)")
        rep.check(lib_sense == sim_sense, f"{arc} timing_sense",
                  f"Liberty {lib_sense}, simulation {sim_sense}")
        for (slew, load), n in sorted(ks.items()):
            for kind, v in points[n]["why"]:
                oe = "rise" if kind in ("cell_rise", "rise_transition", "rise_power") else "fall"
                x = by_out_edge(n, oe)
                where = f"{arc} {kind}[slew {slew:g}, load {load:g}]"
                if x is None or "err" in x:
                    rep.check(False, where, f"no {oe} output edge in the simulation "
                              f"({x['err'] if x else 'output does not ' + oe})")
                    continue
                if kind.startswith("cell_"):
                    sim = x["delay"]
                    ok, why = gate_time(c, "delay", sim * ts, v * ts)
                elif kind.endswith("_transition"):
                    sim = x["trans"]
                    ok, why = gate_time(c, "transition", sim * ts, v * ts)
                else:
                    e_unit = tc * u["volt"] ** 2
                    sim = x["energy"] / e_unit
                    ok, why = gate_power(c, sim * e_unit, v * e_unit, cin_max, vdd, p_leak_max,
                                         x["delay"] * ts, x["trans"] * ts)
                rep.check(ok, where, f"Liberty {v:.5g}, simulation {sim:.5g} "
                          f"({(sim - v) / v * 100 if v else float('inf'):+.1f}%); {why}")
        # the arc gate: middle point, cell_rise and cell_fall
        ct = tabs.get("cell_rise") or tabs.get("cell_fall")
        sl, ld = ct.slews(), ct.loads()
        mid = (sl[len(sl) // 2] if sl else 0.0, ld[len(ld) // 2] if ld else 0.0)
        for kind in ("cell_rise", "cell_fall"):
            if kind not in tabs:
                rep.check(False, f"ARC_GATE {arc} {kind}", "table missing")
                continue
            v = table_at(tabs[kind], *mid)
            x = by_out_edge(ks[mid], kind.split("_")[1]) if mid in ks else None
            ok, why = (gate_arc(c, x["delay"] * ts, v * ts)
                       if x is not None and "delay" in x and v is not None else
                       (False, "no simulated delay or no Liberty entry at the middle point"))
            rep.check(ok, f"ARC_GATE {arc} {kind}[slew {mid[0]:g}, load {mid[1]:g}]",
                      f"Liberty {v * ts * 1e12 if v is not None else float('nan'):.4g} ps, "
                      f"simulation {x['delay'] * ts * 1e12 if x and 'delay' in x else float('nan'):.4g}"
                      f" ps, limit max({gate['rel'] * 100:g}%, {gate['abs_s'] * 1e12:g} ps); {why}")

    for o, r, maxcap, slew_in, n, tabs in limits:
        lim = f"{tag} {o} max_capacitance {maxcap:g}"
        tabmax = min(max(t.loads()) for t in tabs.values() if t.loads())
        ok, why = gate_in_tables(maxcap, tabmax)
        rep.check(ok, f"{lim} within tables", f"largest table load {tabmax:g}; {why}")
        maxtr = float(cell.pins[o].attrs.get("max_transition",
                                             lib.attrs.get("default_max_transition", "inf")))
        for oe in ("rise", "fall"):
            x = by_out_edge(n, oe)
            ok, why = (gate_max(x["trans"], maxtr) if x is not None and "trans" in x else
                       (False, f"no {oe} output edge simulated"))
            rep.check(ok, f"{lim} {oe} transition",
                      f"{x['trans'] if x and 'trans' in x else float('nan'):.5g} at input slew "
                      f"{slew_in:g} <= max_transition {maxtr:g}; {why}")
    for p, (n, o) in capk.items():
        pin = cell.pins[p]
        cin = {}
        for oe in ("rise", "fall"):
            x = by_out_edge(n, oe)
            if x and "cin" in x:
                cin[x["in_edge"]] = x["cin"]
        if len(cin) != 2:
            rep.check(False, f"{tag} {p} capacitance", "input edges not simulated")
            continue
        avg = (cin["rise"] + cin["fall"]) / 2
        for key, sim in (("capacitance", avg), ("rise_capacitance", cin["rise"]),
                         ("fall_capacitance", cin["fall"])):
            if key not in pin.attrs:
                if key == "capacitance":
                    rep.check(False, f"{tag} {p} capacitance", "missing")
                continue
            v = float(pin.attrs[key])
            ok, why = gate_cap(c, sim * tc, v * tc)
            rep.check(ok, f"{tag} {p} {key}",
                      f"Liberty {v:.5g}, simulation {sim:.5g} "
                      f"({(sim - v) / v * 100 if v else float('inf'):+.1f}%); {why}")
        if "max_transition" in pin.attrs:
            mt = float(pin.attrs["max_transition"])
            tabmax = min(max(t.slews()) for _, r, _, tabs in cell.arcs if r == p
                         for t in tabs.values() if t.slews())
            ok, why = gate_in_tables(mt, tabmax)
            rep.check(ok, f"{tag} {p} max_transition {mt:g} within tables",
                      f"largest table slew {tabmax:g}; {why}")
    # leakage
    leaks = []
    for code, env in leakk:
        i = val(f"s{code}_leak")
        if i is None:
            rep.check(False, f"{tag} leakage", f"no DC result for state {env}")
            return
        leaks.append((env, -vdd * i / u["leak"]))
    for g in cell.g.sub("leakage_power"):
        v = float(g.attrs.get("value", "nan"))
        if "when" in g.attrs:
            w = boolfn.compile(g.attrs["when"])
            st = [p for env, p in leaks if w(env)]
            sim = sum(st) / len(st) if st else float("nan")
            what = f"leakage_power when {g.attrs['when']}"
        else:
            sim = sum(p for _, p in leaks) / len(leaks)
            what = "leakage_power"
        ok, why = gate_leak(c, sim * u["leak"], v * u["leak"])
        rep.check(ok, f"{tag} {what}", f"Liberty {v:.5g}, simulation {sim:.5g}; {why}")
    if "cell_leakage_power" in cell.g.attrs:
        v = float(cell.g.attrs["cell_leakage_power"])
        sim = sum(p for _, p in leaks) / len(leaks)
        ok, why = gate_leak(c, sim * u["leak"], v * u["leak"])
        rep.check(ok, f"{tag} cell_leakage_power", f"Liberty {v:.5g}, simulation {sim:.5g} "
                  f"(mean of {len(leaks)} states); {why}")
    else:
        rep.check(False, f"{tag} cell_leakage_power", "missing")


# The synthetic edge cases: gate name -> (call, regimes every case file must cover).
# Each call takes (conf, x, ref, params) and is the gate function the bench uses.
GATES = {
    "arc": (lambda c, x, ref, p: gate_arc(c, x, ref), ("rel", "abs")),
    "delay": (lambda c, x, ref, p: gate_time(c, "delay", x, ref), ("rel", "abs")),
    "transition": (lambda c, x, ref, p: gate_time(c, "transition", x, ref), ("rel", "abs")),
    "power": (lambda c, x, ref, p: gate_power(c, x, ref, p["cin"], p["vdd"], p.get("pleak", 0.0),
                                              p.get("delay", 0.0), p.get("trans", 0.0)),
              ("rel", "abs")),
    "cap": (lambda c, x, ref, p: gate_cap(c, x, ref), ("rel",)),
    "leak": (lambda c, x, ref, p: gate_leak(c, x, ref), ("rel", "abs")),
    "area": (lambda c, x, ref, p: gate_area(c, x, ref), ("abs",)),
    "max_transition": (lambda c, x, ref, p: gate_max(x, ref), ("max",)),
    "in_tables": (lambda c, x, ref, p: gate_in_tables(x, ref), ("max",)),
    "settled": (lambda c, x, ref, p: gate_settled(c, x, ref), ("low", "high")),
    "corner": (lambda c, x, ref, p: gate_corner(c, x, ref, "V" if p.get("volt") else "C"), ("abs",)),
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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("libs", nargs="*")
    ap.add_argument("--pex", default=str(ROOT / "build" / "pex"))
    ap.add_argument("--netlist", action="append", default=[],
                    help="CELL=path: netlist of a cell (default PEX/CELL.spice)")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--work", default=str(ROOT / "build" / "indep"))
    ap.add_argument("--points", choices=("all", "corners"), help="override indep.toml")
    ap.add_argument("--gate-cases", help="synthetic edge cases of the gates (no simulation)")
    ap.add_argument("--gate", action="append", default=[], help="with --gate-cases: only this gate")
    ap.add_argument("--corner-only", action="store_true",
                    help="only the corner cross-check of each Liberty (no simulation)")
    a = ap.parse_args()
    if a.gate_cases:
        return gate_cases(a.gate_cases, a.gate)
    if not a.libs:
        ap.error("no Liberty file")
    kit = bractkit.require_kit()
    model = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    c = conf()
    if a.points:
        c["points"]["select"] = a.points
    nets = dict(x.split("=", 1) for x in a.netlist)
    rep = Report()
    for path in a.libs:
        if not Path(path).exists():
            rep.check(False, path, "Liberty file does not exist")
            continue
        lib = liberty.parse(Path(path).read_text())
        u = liberty.units(lib)
        cor = corner(lib, path)
        rep.check(not cor[3], f"{Path(path).name} corner",
                  f"process {cor[0]}, {cor[1]:g} C, {cor[2]:g} V " + "; ".join(cor[3]))
        if a.corner_only:
            continue
        th = thresholds(lib)
        tmpl = liberty.templates(lib)
        cells = [Cell(lib, g, tmpl, u) for g in lib.sub("cell")]
        if a.cells:
            cells = [x for x in cells if x.name in a.cells]
        logic = [x for x in cells if x.outputs]
        if not logic:
            rep.check(False, Path(path).name, "no logic cell to bench")
        for cell in logic:
            net = nets.get(cell.name, str(Path(a.pex) / f"{cell.name}.spice"))
            if not Path(net).exists():
                rep.check(False, f"{Path(path).name} {cell.name}",
                          f"netlist {net} does not exist (make pex)")
                continue
            bench_cell(lib, path, cell, str(Path(net).resolve()), model, cor, th, u, c,
                       Path(a.work).resolve(), rep)
    print(f"INDEP_CHECKS {rep.n}")
    print(f"INDEP_FAILS {rep.fails}")
    return 1 if rep.fails or not rep.n else 0


if __name__ == "__main__":
    sys.exit(main())
