#!/usr/bin/env python3
"""Our extracted logic cells next to their nearest sky130_fd_sc_hs cells, on one bench.

    compare.py [--corner tt_025C_1v80] [--cells INV_X1 ... | --cells all]
               [--ours NETLIST] [--kit NETLIST]
    compare.py --pairs                 CELL:HS_CELL of every logic cell (for extract.mk)
    compare.py --kit-ports HS_CELL     the pins of an hs cell, as its counterpart declares them
    compare.py --gate-cases tests/cases/bench/compare_settled_cases.txt
    compare.py --worst-cases tests/cases/bench/compare_worst_cases.txt

The logic cells and their functions come from scripts/cells.py, the nearest hs cell of each
from the cell's declaration (`*@ kit`, scripts/cells.py). Our netlists are build/pex/<CELL>.spice, the kit's
build/pex/kit/<HS_CELL>.spice, both extracted from layout (R+C); --ours / --kit replace them
when one cell is benched (--cells defaults to INV_X1).

One ngspice process per corner and cell (models loaded once) holds every instance of our cell
and of its hs cell, each with its own supply (VPWR and VPB), so the same deck measures ours and
the kit's; the decks of every cell at both corners run side by side (measure_corners), one
thread each. (One deck of every cell took 677 s per corner at 22 cells; and a cell's figures
moved in their last digit when another cell joined the deck, the shared time steps.)
  - one instance per arc: an input (the same linear ramp for all, up then down) to the output,
    the other inputs held at a side vector under which the output follows it (every side
    vector of every input); a capacitive load. Delay: input 50 % to output 50 %, for the
    rising and the falling output edge. Energy per output transition: energy drawn from the
    supply over the edge less static leakage.
  - after the transient, every input state is held on those instances (`alter` of their
    input sources, `op`): leakage = VDD x the supply current; solved again at a lower gmin
    to show that gmin does not move it.
Slew, load, the time frame, options (a low gmin, the integration method) and the settle limit:
extract/compare.toml. Each corner and cell runs in its own folder WORK/<corner>/<cell> (WORK =
build/compare or $COMPARE_WORK, or --work); its measured values are kept there
(compare_<corner>.json) and reused while the deck and its netlists are unchanged.
The worst arc of a cell is the slowest (worst_arc(): the largest mean of rise and fall, the
first in arc order among equals); --worst-cases feeds it synthetic arcs.
Prints per instance what the guard judged and, per cell,
`COMPARE <corner> <cell> tpd_mean_s=.. tpd_worst_s=.. worst_arc=.. e_j=.. leak_w=..`.
A guard stops the bench (`FAIL compare ...: output not settled`) when a held state's DC level
is not the function's value in funcsim's settled swing band (level_gate(); extract/funcsim.toml
[swing]), or when an output before an edge or at the end is not within [settle] dc_frac of VDD
of the DC level of the same input state (settled_gate(): the time frame was too short);
--gate-cases feeds both synthetic levels.
"""
import argparse
import concurrent.futures
import hashlib
import json
import os
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import cells  # noqa: E402
import gates  # noqa: E402
import spicekit  # noqa: E402

ROOT = bractkit.ROOT
HERE = Path(__file__).resolve().parent
PEX = ROOT / "build" / "pex"
# the bench's folder (decks, ngspice output, the kept values); $COMPARE_WORK moves it
WORK = Path(os.environ.get("COMPARE_WORK", ROOT / "build" / "compare"))
CORNERS = ("tt_025C_1v80", "tt_025C_0v30")


def conf():
    with open(HERE / "compare.toml", "rb") as f:
        return tomllib.load(f)


def hs_of(name):
    """The nearest hs cell of a logic cell (its declaration, `*@ kit`)."""
    return cells.by_name(name).kit


def logic_cells():
    return [c.name for c in cells.declared() if c.logic]


def pairs(names=None):
    """[(our cell, its hs cell)] of the named logic cells (default every one), in the
    order of the cell declarations."""
    return [(n, hs_of(n)) for n in (names or logic_cells())]


def kit_ports(hs):
    """An hs cell's pins: those of our cell that it is the nearest to (same names), or those
    its declaration gives it where its function is another (cells.Cell.kit_cell)."""
    for cell, h in pairs():
        if h == hs:
            return cells.by_name(cell).kit_cell().ports
    sys.exit(f"FAIL compare: {hs} is the nearest hs cell of no logic cell")


def settled_gate(v, dc, value, vdd, frac):
    """The time frame's guard: an output level v within frac x VDD of dc, the DC level of the
    same input state (its `op` solution), value the function's output there (0, 1: the term
    low, high of the tag). Returns (ok, why); why starts with the tag in|OUT:side:term."""
    name = "high" if value else "low"
    return gates.level(v, dc, vdd, frac, name, f"its DC level {dc:.6g} V")


def swing():
    """The settled swing band, read from the one place it is written (extract/funcsim.toml)."""
    with open(HERE / "funcsim.toml", "rb") as f:
        return tomllib.load(f)["swing"]


def level_gate(v, value, vdd, band):
    """A held state's DC level v is the function's value: VOH >= voh_min x VDD for 1, VOL <=
    vol_max x VDD for 0 (funcsim's swing band). Returns (ok, why), tag in|OUT:side:high|low."""
    name, key, at_least = ("high", "voh_min", True) if value else ("low", "vol_max", False)
    lim = band[key] * vdd
    ok, t = gates.bound(v, lim, at_least, name)
    return ok, (f"{t} DC level {v:.6g} V, limit {'>=' if at_least else '<='} {key} "
                f"{band[key]:g} x {vdd:g} V = {lim:.6g} V")


def gate_cases(path):
    """Synthetic levels through settled_gate() and level_gate(). Lines:
    name guard vdd v dc|- value expect tag (V); guard `frame` (settled_gate, v against dc) or
    `level` (level_gate, dc `-`). Each term needs a failing and a passing case on each side
    that can fail (gates.run_cases)."""
    frac = conf()["settle"]["dc_frac"]
    band = swing()

    def judge(guard, vdd, v, dc, value):
        if guard == "frame":
            ok, why = settled_gate(float(v), float(dc), int(value), float(vdd), frac)
        elif guard == "level":
            ok, why = level_gate(float(v), int(value), float(vdd), band)
        else:
            raise ValueError(f"guard {guard!r}: frame or level")
        return ok, why, f": {v} V, DC {dc}, value {value}, VDD {vdd}", guard
    need = gates.each_side(("low", "high"), ("frame",))
    need += [("level", t) for t in ("OUT:below:high", "in:above:high", "OUT:above:low", "in:below:low")]
    return gates.run_cases(path, "COMPARE_GATE_CASES", 5, judge, need)


def worst_arc(res_arcs):
    """The slowest arc: the largest tpd (mean of rise and fall), the first of equals in
    arc order."""
    if not res_arcs:
        sys.exit("FAIL compare: a cell without arcs has no worst arc")
    best = res_arcs[0]
    for a in res_arcs[1:]:
        if a["tpd"] > best["tpd"]:
            best = a
    return best


def worst_cases(path):
    """Synthetic arcs through worst_arc(). Lines: name tpds worst; tpds a comma list of arc
    delays (ps) in arc order, worst the 0-based index of the arc that must be chosen. A case
    is right when the chosen arc is that one (its delay the largest). Coverage: a case
    whose slowest arc comes first and one whose slowest comes last, each among unequal
    delays (gates.Tally)."""
    t = gates.Tally("COMPARE_WORST_CASES")
    for f in gates.rows(t, path, 3, "name tpds worst"):
        name = f[0]
        tpds = [float(x) * 1e-12 for x in f[1].split(",")]
        want = int(f[2])
        arcs_ = [dict(pin=f"arc{k}", tpd=d) for k, d in enumerate(tpds)]
        got = arcs_.index(worst_arc(arcs_))
        right = got == want
        key = None
        if len(set(tpds)) == len(tpds) and len(tpds) > 1:
            key = (None, "first" if want == 0 else "last" if want == len(tpds) - 1 else "inside")
        t.add(right, f"{name}: arcs {f[1]} ps -> worst arc {got} ({tpds[got] * 1e12:g} ps), "
                     f"expected {want}", key)
    t.need([(None, "first"), (None, "last")], path)
    return t.end()


def label(vector):
    """A side vector or a state as text: "A1=1 A2=0" ("" for none)."""
    return " ".join(f"{p}={v}" for p, v in vector.items())


def arcs(cell):
    """[(input, side vector)] of a cell: every input, every sensitizing side vector."""
    return [(p, s) for p in cell.inputs for s in cell.side_vectors(p)]


def deck(cname, units):
    """The bench deck of a corner for units [(decl, name, netlist)] (decl: the cells.py
    declaration whose function and pins the netlist has). Returns (deck text, the wanted
    measurements, the plan: per unit its arc instances and where each input state is held,
    and the time frame).

    Every input of an instance has its own source: the arc's input rides on the shared ramp
    (a 0 V source in series), the side inputs are held. After the transient, the input
    states are set with `alter` on those sources, a few instances of a unit at a time, and
    each held state is solved with `op` (no extra instances in the transient)."""
    full_conf = conf()
    cc = full_conf["corner"][cname]
    opts, fr = full_conf["options"], full_conf["frame"]
    process, temp, vdd = spicekit.corner(cname)
    slew, load = cc["slew_s"], cc["load_f"]
    full = slew / 0.6                      # 0-100 % of a linear ramp with 20-80 % = slew
    # time frame from a first-order estimate: a number of ramps per edge
    w = fr["ramps"] * full
    e0, e1 = w / 4, w / 4 + w
    tstop = e1 + w
    lines = [spicekit.header(f"compare {cname}", process, temp).rstrip(),
             f".option gmin={opts['gmin']:g} method={opts['method']}",
             f"VIN in 0 PWL(0 0 {e0:.6g} 0 {e0 + full:.6g} {vdd:g} "
             f"{e1:.6g} {vdd:g} {e1 + full:.6g} 0)"]
    for net in dict.fromkeys(str(Path(n).resolve()) for _, _, n in units):
        lines.append(f".include {net}")
    plan, meas, ops = [], [], []
    k = 0
    for decl, name, net in units:
        pins = spicekit.subckt_ports(net, name)
        want = sorted(decl.ports)
        if sorted(pins) != want:
            sys.exit(f"FAIL compare: {net}: .subckt {name} has pins {pins}, "
                     f"{decl.name} has {decl.ports}")
        u = dict(decl=decl, name=name, arcs=[], states=[])
        for pin, side in arcs(decl):
            i = k
            k += 1
            node = {"VPWR": f"vd{i}", "VPB": f"vd{i}", "VGND": "0", "VNB": "0",
                    decl.output: f"y{i}", **{p: f"a{i}_{p}" for p in decl.inputs}}
            lines.append(f"VDD{i} vd{i} 0 {vdd:g}")
            for p in decl.inputs:
                ref, dc = ("in", 0) if p == pin else ("0", side[p] * vdd)
                lines.append(f"VA{i}_{p} a{i}_{p} {ref} DC {dc:g}")
            lines += [f"X{i} {' '.join(node[p] for p in pins)} {name}", f"CL{i} y{i} 0 {load:g}"]
            # the output after the input's rise (edge 0) and after its fall (edge 1)
            y_up = decl.value({**side, pin: 1})
            out0, out1 = ("RISE", "FALL") if y_up else ("FALL", "RISE")
            half = f"VAL={vdd / 2:g}"
            m = [f"meas tran d0_{i} TRIG v(in) {half} RISE=1 TARG v(y{i}) {half} {out0}=1",
                 f"meas tran d1_{i} TRIG v(in) {half} FALL=1 TARG v(y{i}) {half} {out1}=1"]
            for j, t in enumerate((e0, e1)):
                m.append(f"meas tran q{j}_{i} INTEG i(vdd{i}) FROM={t:.6g} TO={t + 0.97 * w:.6g}")
            for j, t in enumerate((e0, e1, tstop)):
                m.append(f"meas tran i{j}_{i} FIND i(vdd{i}) AT={t - w / 100:.6g}")
                m.append(f"meas tran v{j}_{i} FIND v(y{i}) AT={t - w / 100:.6g}")
            meas += m
            u["arcs"].append(dict(i=i, pin=pin, side=side, up=y_up))
        # the input states, dealt out over the unit's arc instances: round r holds state
        # number n on instance n mod (number of arcs)
        n_arcs = len(u["arcs"])
        for n, state in enumerate(decl.vectors()):
            i, r = u["arcs"][n % n_arcs]["i"], n // n_arcs
            u["states"].append(dict(i=i, r=r, state=state))
        plan.append(u)
    rounds = max(s["r"] for u in plan for s in u["states"]) + 1
    # every held state at the bench's gmin (l: supply current, o: output), then again at
    # gmin_check (m: supply current), which shows that gmin no longer moves the leakage
    for g, names in ((None, "lo"), (opts["gmin_check"], "m")):
        if g is not None:
            ops.append(f"option gmin={g:g}")
        for r in range(rounds):
            held = [(s["i"], s["state"]) for u in plan for s in u["states"] if s["r"] == r]
            for i, state in held:
                ops += [f"alter @va{i}_{p.lower()}[dc] = {v * vdd:g}" for p, v in state.items()]
            ops.append("op")
            for i, _ in held:
                for c in names:
                    ops += [f"let {c}{r}_{i} = {'v(y' if c == 'o' else 'i(vdd'}{i})",
                            f"print {c}{r}_{i}"]
    want = [x.split()[2] for x in meas]
    want += [f"{c}{s['r']}_{s['i']}" for u in plan for s in u["states"] for c in "lom"]
    step = full * fr["max_step_ramps"]
    lines += [".control", "set num_threads=1",
              f"tran {step:.6g} {tstop:.6g} 0 {step:.6g}", *meas, *ops,
              f"echo {spicekit.END}", ".endc", ".end"]
    frame = dict(vdd=vdd, temp=temp, process=process, slew=slew, load=load, full=full,
                 w=w, e0=e0, e1=e1, tstop=tstop)
    return "\n".join(lines) + "\n", want, plan, frame


def judge(cname, plan, frame, vals):
    """Settle checks and the figures of each unit from the measured values."""
    frac = conf()["settle"]["dc_frac"]
    vdd, w, e0, e1, full = (frame[k] for k in ("vdd", "w", "e0", "e1", "full"))

    def g(key, i):
        return vals[f"{key}_{i}"]

    band = swing()

    def check(name, where, answer, v, what):
        ok, why = answer
        print(f"compare {cname} {name}: output {where}: {why} [{what}]")
        if not ok:
            sys.exit(f"FAIL compare {cname} {name}: output not settled {where} "
                     f"({v:.4g} V; {what}): {why}")

    for u in plan:
        # the DC level of each input state (the held states' op solutions): first judged as the
        # function's level, then the reference the transient must have reached
        dc = {}
        for s in u["states"]:
            v, value = vals[f"o{s['r']}_{s['i']}"], u["decl"].value(s["state"])
            check(u["name"], "in a held state", level_gate(v, value, vdd, band), v,
                  f"state {label(s['state'])}")
            dc[tuple(sorted(s["state"].items()))] = (v, value)
        for a in u["arcs"]:
            for j in range(3):
                state = {**a["side"], a["pin"]: 1 if j == 1 else 0}
                ref, value = dc[tuple(sorted(state.items()))]
                v = g(f"v{j}", a["i"])
                check(u["name"], f"before edge {j}" if j < 2 else "at the end",
                      settled_gate(v, ref, value, vdd, frac), v,
                      f"arc {a['pin']} {label(a['side'])}".rstrip())
    out = {}
    for u in plan:
        res_arcs = []
        for a in u["arcs"]:
            i = a["i"]
            d = [g("d0", i), g("d1", i)]
            t50 = {0: e0 + full / 2 + d[0], 1: e1 + full / 2 + d[1]}
            e = []
            for j, t in enumerate((e0, e1)):
                leak = g(f"i{j}", i) * (t50[j] - t) + g(f"i{j + 1}", i) * (t + 0.97 * w - t50[j])
                e.append(-vdd * (g(f"q{j}", i) - leak))
            # edge 0 moves the output up when a["up"], edge 1 the other way
            r, f = (0, 1) if a["up"] else (1, 0)
            res_arcs.append(dict(pin=a["pin"], side=a["side"], t_rise=d[r], t_fall=d[f],
                                 tpd=(d[0] + d[1]) / 2, e_rise=e[r], e_fall=e[f],
                                 e=(e[0] + e[1]) / 2))
        leaks = [dict(state=s["state"], p=-vdd * vals[f"l{s['r']}_{s['i']}"],
                      p_check=-vdd * vals[f"m{s['r']}_{s['i']}"]) for s in u["states"]]
        worst = worst_arc(res_arcs)
        out[u["name"]] = dict(
            cell=u["decl"].name, arcs=res_arcs, states=leaks,
            tpd_mean=sum(x["tpd"] for x in res_arcs) / len(res_arcs),
            tpd_worst=worst["tpd"], worst=worst,
            e=sum(x["e"] for x in res_arcs) / len(res_arcs),
            leak=sum(x["p"] for x in leaks) / len(leaks),
            leak_check=sum(x["p_check"] for x in leaks) / len(leaks),
            vdd=vdd, slew=frame["slew"], load=frame["load"], temp=frame["temp"],
            process=frame["process"], gmin=conf()["options"]["gmin"],
            gmin_check=conf()["options"]["gmin_check"])
    return out


# {(corner, folder): (seconds, cached)} of the last simulate() of each deck in this process
RUNS = {}


def simulate(cname, units, work):
    """(plan, frame, values) of the corner's deck. The measured values are kept in
    WORK/compare_<corner>.json under the sha256 of the deck and of every netlist it
    includes, and taken from there while that key holds (the figures check and the report
    share one run). work is this corner's own folder (the corners run side by side)."""
    text, want, plan, frame = deck(cname, units)
    h = hashlib.sha256(text.encode())
    for line in text.splitlines():
        if line.startswith(".include "):
            h.update(Path(line.split(None, 1)[1]).read_bytes())
    key = h.hexdigest()
    cache = Path(work) / f"compare_{cname}.json"
    old = json.loads(cache.read_text()) if cache.exists() else {}
    run = (cname, str(work))
    if old.get("key") == key:
        vals = old["vals"]
        RUNS[run] = (old["seconds"], True)
    else:
        cache.unlink(missing_ok=True)
        t0 = time.monotonic()
        vals = spicekit.run(text, work, f"compare_{cname}", want)
        RUNS[run] = (time.monotonic() - t0, False)
        cache.write_text(json.dumps(dict(key=key, seconds=RUNS[run][0], vals=vals),
                                    indent=0, sort_keys=True) + "\n")
    return plan, frame, vals


def bench(cname, units, work):
    return judge(cname, *simulate(cname, units, work / cname))


def units_of(names, ours=None, kit=None, pex=PEX):
    """[(decl, name, netlist)]: each named cell's and its hs cell's, ours first (from
    PEX/<CELL>.spice and PEX/kit/<HS_CELL>.spice unless --ours / --kit); the hs cell's decl is
    our cell's kit_cell(): its own pins, arcs and function where they are another."""
    if (ours or kit) and len(names) != 1:
        sys.exit("FAIL compare: --ours / --kit need exactly one cell")
    units = []
    for cell, hs in pairs(names):
        decl = cells.by_name(cell)
        units.append((decl, cell, Path(ours or Path(pex) / f"{cell}.spice")))
        units.append((decl.kit_cell(), hs, Path(kit or Path(pex) / "kit" / f"{hs}.spice")))
    for _, _, net in units:
        if not net.exists():
            sys.exit(f"FAIL compare: {net} does not exist (make pex)")
    return units


def measure(cname, names=("INV_X1",), ours=None, kit=None, work=WORK, pex=PEX):
    """{cell or hs cell: figures} at one corner (see judge())."""
    bractkit.require_kit()
    return bench(cname, units_of(list(names), ours, kit, pex), Path(work).resolve())


def measure_corners(corners=CORNERS, names=None, work=WORK, jobs=None, pex=PEX):
    """{corner: measure(corner)} for every logic cell, the corners run side by side (one
    ngspice process each, one thread; jobs at a time, by default the cores available)."""
    bractkit.require_kit()
    if len(set(corners)) != len(corners):
        sys.exit(f"FAIL compare: a corner named twice in {corners} (one folder per corner)")
    names = names or logic_cells()
    runs = [(c, n) for c in corners for n in names]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as ex:
        futs = {(c, n): ex.submit(simulate, c, units_of([n], pex=pex), Path(work).resolve() / c / n)
                for c, n in runs}
        sims = {k: f.result() for k, f in futs.items()}
    out = {c: {} for c in corners}
    for c, n in runs:
        out[c].update(judge(c, *sims[(c, n)]))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--cells", nargs="+", default=["INV_X1"], help="logic cells, or `all`")
    ap.add_argument("--ours", help="our netlist of the one cell benched")
    ap.add_argument("--kit", help="the kit's netlist of its hs cell")
    ap.add_argument("--pex", default=str(PEX), help="folder of our netlists (the kit's in kit/)")
    ap.add_argument("--work", default=str(WORK))
    ap.add_argument("--pairs", action="store_true")
    ap.add_argument("--kit-ports")
    ap.add_argument("--gate-cases", help="synthetic cases of the settled guard (no simulation)")
    ap.add_argument("--worst-cases", help="synthetic arcs for the worst-arc choice (no simulation)")
    a = ap.parse_args()
    if a.gate_cases:
        return gate_cases(a.gate_cases)
    if a.worst_cases:
        return worst_cases(a.worst_cases)
    if a.pairs:
        print(" ".join(f"{c}:{h}" for c, h in pairs()))
        return 0
    if a.kit_ports:
        print(" ".join(kit_ports(a.kit_ports)))
        return 0
    names = logic_cells() if a.cells == ["all"] else a.cells
    res = measure(a.corner, names, a.ours, a.kit, a.work, a.pex)
    for name, r in res.items():
        w = r["worst"]
        print(f"COMPARE {a.corner} {name} tpd_mean_s={r['tpd_mean']:.5g} "
              f"tpd_worst_s={r['tpd_worst']:.5g} worst_arc={w['pin']}[{label(w['side']).replace(' ', ',')}] "
              f"e_j={r['e']:.5g} leak_w={r['leak']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
