#!/usr/bin/env python3
"""Functional simulation of the extracted cells against their Verilog model.

    funcsim.py --cells INV_X1 NAND2_X1 ... [--pex build/pex] [--model lib/bract.v] [--jobs 2]
    funcsim.py --gate-cases tests/cases/bench/swing_cases.txt
    funcsim.py --settle-cases tests/cases/bench/settle_cases.txt
    funcsim.py --gmin-cases tests/cases/bench/gmin_cases.txt
    funcsim.py --swing-order-cases tests/cases/bench/swing_order_cases.txt

For every corner of char/corners.toml (hold times from extract/funcsim.toml),
one ngspice process (models loaded once; --jobs corners at a time, one thread
each, each corner in its own folder WORK/<corner>) simulates every cell's
extracted netlist (build/pex/<CELL>.spice) through all input vectors in
Gray-code order, holding each long enough to
settle, with a capacitive load on each output, at the deck's own gmin
(extract/funcsim.toml `gmin`; ngspice's default 1e-12 S is as large as the
leakage it has to resolve). The settled output must be a valid level under the
swing rule of extract/funcsim.toml ([swing]) and equal the Verilog model's
output for the same vector (evaluated with iverilog).
In the same process, after the transient, DC operating points with the
input sources' DC values set to each input vector in turn (every cell on its
own VPWR source) give each cell's leakage (the VPWR current) per input state
at gmin and again at gmin / 1000: the gmin gate (gmin_gate(), [gmin]
leak_change_max) requires every leakage to move by at most that fraction, so
gmin does not bias the levels or the leakage.
The swing of a corner (swing_levels()): VOH is the lowest settled output among
the vectors whose model output is 1, VOL the highest among those whose model
output is 0; a corner without both fails.
It prints one line per vector and corner, one per leakage state, the measured
VOH/VOL per corner, per corner `CORNER <corner> ok|FAIL checked n fails m`,
then `FUNCSIM_CORNERS ok=<corners> fail=<corners>` and `FUNCSIM_FAILS n`; it
exits non-zero when n > 0 or nothing was checked.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import gates  # noqa: E402
import spicekit  # noqa: E402
import vmodel  # noqa: E402

ROOT = bractkit.ROOT
HERE = Path(__file__).resolve().parent
CONF = HERE / "funcsim.toml"


def conf():
    with open(CONF, "rb") as f:
        return tomllib.load(f)


def swing_gate(vdd, voh, vol, spec):
    """The settled swing: VOH >= voh_min x VDD and VOL <= vol_max x VDD (gates.bound;
    a level not measured, None, is not judged). Returns (ok, why); why joins one answer
    per level, each starting with its tag in|OUT:side:voh|vol (side of the limit)."""
    parts = []
    for x, name, key, at_least in ((voh, "VOH", "voh_min", True), (vol, "VOL", "vol_max", False)):
        if x is None:
            continue
        lim = spec[key] * vdd
        ok, t = gates.bound(x, lim, at_least, name.lower())
        cmp = (">=" if ok else "<") if at_least else ("<=" if ok else ">")
        parts.append((ok, f"{t} {name} {x:.6g} V {cmp} {spec[key]}*VDD = {lim:.6g} V"))
    return gates.joined(parts)


def swing_levels(readings):
    """(VOH, VOL) of a corner from its settled outputs [(model level '0'|'1', V)]: VOH the
    lowest of the high outputs (min), VOL the highest of the low ones (max); None for a
    level without a reading."""
    highs = [v for want, v in readings if want == "1"]
    lows = [v for want, v in readings if want == "0"]
    return (min(highs) if highs else None), (max(lows) if lows else None)


def settle_gate(v, v_before, vdd, span, spec):
    """A sampled output has settled: it moved at most settle_max x VDD between v_before
    (span seconds earlier) and v (gates.band on the drift / VDD). Returns (ok, why); why
    starts with the tag in|OUT:side (above: it rose, below: it fell; one limit, no term)."""
    drift = (v - v_before) / vdd
    ok, t, _ = gates.band(drift, 0.0, spec["settle_max"])
    return ok, (f"{t} {'settled' if ok else 'not settled'}: "
                f"{'rose' if drift > 0 else 'fell' if drift < 0 else 'held'} {abs(drift) * 100:.4g}% "
                f"of VDD in the last {span:.3g} s {'<=' if ok else '>'} {spec['settle_max'] * 100:g}%")


def gmin_gate(i_gmin, i_low, spec):
    """Leakage does not depend on gmin: the leakage at gmin moves at most
    leak_change_max (a fraction) from the one at gmin / 1000 (gates.band on the relative
    change). Returns (ok, why); why starts with the tag in|OUT:side (above: the leakage
    at gmin is larger; one limit, no term). A leakage at gmin / 1000 that is not
    positive fails (OUT:below)."""
    lim = spec["leak_change_max"]
    if not i_low > 0:
        return False, f"OUT:below leakage at gmin/1000 {i_low:.6g} A is not positive"
    d = (i_gmin - i_low) / i_low
    ok, t, _ = gates.band(d, 0.0, lim)
    return ok, (f"{t} leakage {i_gmin:.6g} A at gmin vs {i_low:.6g} A at gmin/1000: "
                f"{d * 100:+.4g}%, |change| {'<=' if ok else '>'} {lim * 100:g}%")


def level(v, vdd, spec):
    if v >= spec["voh_min"] * vdd:
        return "1"
    if v <= spec["vol_max"] * vdd:
        return "0"
    return "mid"


def gray(n):
    return [i ^ (i >> 1) for i in range(2 ** n)]


def gate_cases(path):
    """Feed synthetic VOH/VOL to swing_gate (gates.run_cases). Lines: name vdd voh vol
    expect tag; the tag is one of the answer's (in|OUT:side:voh|vol). A value may be
    written relative to the limit: `lim-0.0001` means the limit (voh_min or vol_max times
    vdd) minus 0.1 mV. Each bound needs a case a hair past it and one inside it."""
    spec = conf()["swing"]

    def judge(vdd, voh, vol):
        vdd = float(vdd)

        def val(tok, frac):
            if tok.startswith("lim"):
                return frac * vdd + float(tok[3:] or 0)
            return float(tok)

        voh, vol = val(voh, spec["voh_min"]), val(vol, spec["vol_max"])
        ok, why = swing_gate(vdd, voh, vol, spec)
        return ok, why, f": vdd={vdd} voh={voh:.6f} vol={vol:.6f}", None
    need = [(None, t) for t in ("OUT:below:voh", "in:above:voh", "OUT:above:vol", "in:below:vol")]
    return gates.run_cases(path, "SWING_GATE_CASES", 3, judge, need)


def swing_order_cases(path):
    """Synthetic settled outputs through swing_levels() and swing_gate(): the worst high
    (lowest) and the worst low (highest) output must be the ones judged, whatever their
    order. Lines: name vdd highs lows expect tag; highs and lows are comma lists (V) of the
    outputs of the vectors whose model output is 1 and 0, each value plain or `lim+x` /
    `lim-x` (the limit, voh_min or vol_max times vdd, plus / minus x volts). The tag (voh or
    vol) names the level the case is about. Coverage: for VOH and for VOL a failing case
    with the failing output first in its list and one with it last (gates.Tally)."""
    spec = conf()["swing"]
    t = gates.Tally("SWING_ORDER_CASES")
    for f in gates.rows(t, path, 6, "name vdd highs lows expect tag"):
        name = f[0]
        _, vdd, hs, ls, expect, want = f
        vdd = float(vdd)

        def vals(text, frac):
            return [frac * vdd + float(x[3:] or 0) if x.startswith("lim") else float(x)
                    for x in text.split(",")]
        highs, lows = vals(hs, spec["voh_min"]), vals(ls, spec["vol_max"])
        voh, vol = swing_levels([("1", v) for v in highs] + [("0", v) for v in lows])
        ok, why = swing_gate(vdd, voh, vol, spec)
        got = "pass" if ok else "fail"
        right = got == expect and want in gates.tags(why)
        # the coverage key: where the judged level's worst output stands in its list
        lst, worst = (highs, voh) if want.endswith(":voh") else (lows, vol)
        at = "first" if lst[0] == worst else "last" if lst[-1] == worst else "inside"
        show = ",".join(f"{v:.6g}" for v in highs), ",".join(f"{v:.6g}" for v in lows)
        t.add(right, f"{name}: vdd={vdd:g} highs={show[0]} lows={show[1]} -> VOH {voh:.6g} V, "
                     f"VOL {vol:.6g} V -> {got} (expected {expect} {want}): {why}",
              (f"worst {at}", want))
    t.need([(f"worst {at}", tag) for tag in ("OUT:below:voh", "OUT:above:vol")
            for at in ("first", "last")], path)
    return t.end()


def settle_cases(path):
    """Feed synthetic output samples to settle_gate (gates.run_cases). Lines: name vdd v
    v_before expect tag. A v_before written `v-x` / `v+x` is v minus / plus x volts.
    A rising and a falling output each need a case a hair past and one inside."""
    spec = conf()["swing"]

    def judge(vdd, v, before):
        vdd, v = float(vdd), float(v)
        vb = v + float(before[1:]) if before.startswith("v") else float(before)
        ok, why = settle_gate(v, vb, vdd, 1e-9, spec)
        return ok, why, f": vdd={vdd} v={v:.6f} before={vb:.6f}", None
    return gates.run_cases(path, "SETTLE_GATE_CASES", 3, judge, gates.each_side(("",)))


def gmin_cases(path):
    """Feed synthetic leakage pairs to gmin_gate (gates.run_cases). Lines: name i_gmin
    i_low expect tag (amperes). A larger and a smaller leakage at gmin each need a case a
    hair past the limit and one inside."""
    spec = conf()["gmin"]

    def judge(ig, il):
        ok, why = gmin_gate(float(ig), float(il), spec)
        return ok, why, f": at gmin {float(ig):.6g} A, at gmin/1000 {float(il):.6g} A", None
    return gates.run_cases(path, "GMIN_GATE_CASES", 2, judge, gates.each_side(("",)))


def leak_name(ci, k, run):
    return f"lk{run}_{ci}_{k}"


def deck(cells, cname, process, temp, vdd, hold, c, work, gmin):
    """One transient for all cells, then the leakage operating points at gmin and
    gmin / 1000; returns (deck text, sample list, leak list [(cell index, vector index)])."""
    lines = [spicekit.header(f"funcsim {cname}", process, temp).rstrip(),
             f".option gmin={gmin:g}"]
    edge = hold * c["edge_frac"]
    lines += [f"VDD vdd 0 {vdd:g}"]
    samples = []  # (cell, k, output, meas name, settle meas name)
    leaks = []    # (cell, k): the leakage states, each vector once
    tstop = 0.0
    for ci, (cell, net, ins, outs, vecs) in enumerate(cells):
        lines.append(f".include {net}")
        pins = spicekit.subckt_ports(net, cell)
        node = {}
        for p in pins:
            if p in spicekit.SUPPLIES:
                node[p] = "vdd" if spicekit.SUPPLIES[p] else "0"
            else:
                node[p] = f"c{ci}_{p}"
        missing = [p for p in ins + outs if p not in node]
        if missing:
            sys.exit(f"FAIL {cell}: model pins {missing} are not ports of {net}")
        if "VPWR" not in pins:
            sys.exit(f"FAIL {cell}: no VPWR port in {net}")
        node["VPWR"] = f"p{ci}"        # its own VPWR source: the leakage is its current
        lines.append(f"VP{ci} p{ci} 0 {vdd:g}")
        lines.append(f"X{ci} {' '.join(node[p] for p in pins)} {cell}")
        # the leakage states: every distinct vector once (the Gray walk ends where it began)
        leaks += [(ci, k) for k, v in enumerate(vecs) if v not in vecs[:k]]
        for p in ins:
            pts = []
            for k, v in enumerate(vecs):
                t0 = k * hold
                lvl = vdd * v[p]
                prev = vdd * vecs[k - 1][p] if k else lvl
                pts.append(f"{t0:.6g} {prev:g} {t0 + edge:.6g} {lvl:g}")
            # DC: the operating points' value (altered per leakage state); PWL: the transient's
            lines.append(f"V{ci}_{p} {node[p]} 0 DC 0 PWL({' '.join(pts)})")
        for o in outs:
            lines.append(f"CL{ci}_{o} {node[o]} 0 {c['load_ff']:g}f")
            for k in range(len(vecs)):
                ts = (k + 1) * hold * 0.999
                m, s = f"v_{ci}_{o}_{k}", f"s_{ci}_{o}_{k}"
                samples.append((ci, k, o, m, s, node[o], ts, ts - hold / 5))
        tstop = max(tstop, len(vecs) * hold)
    lines += [".control", "set num_threads=1",
              f"tran {hold / 2000:.6g} {tstop:.6g} 0 {hold * c['max_step_frac']:.6g}"]
    for ci, k, o, m, s, nd, ts, tset in samples:
        lines.append(f"meas tran {m} FIND v({nd}) AT={ts:.6g}")
        lines.append(f"meas tran {s} FIND v({nd}) AT={tset:.6g}")
    # leakage: after the transient, DC operating points with the inputs set (alter of the
    # sources' DC values) to each state in turn, every cell at once; the VPWR current of
    # each cell, at gmin, then at gmin / 1000
    for run, g in (("a", gmin), ("b", gmin / 1000)):
        lines.append(f"option gmin={g:g}")
        for k in sorted({k for _, k in leaks}):
            now = [(ci, kk) for ci, kk in leaks if kk == k]
            for ci, _ in now:
                _, _, ins, _, vecs = cells[ci]
                lines += [f"alter @v{ci}_{p.lower()}[dc] = {vdd * vecs[k][p]:g}" for p in ins]
            lines.append("op")
            for ci, _ in now:
                lines += [f"let {leak_name(ci, k, run)} = -i(vp{ci})", f"print {leak_name(ci, k, run)}"]
    lines += [f"echo {spicekit.END}", ".endc", ".end"]
    return "\n".join(lines) + "\n", samples, leaks


def run_corner(cname, cells, a, c, work):
    """The deck of one corner, run in its own folder WORK/<corner> (the corners run side
    by side); returns (vdd, hold, gmin, samples, leaks, values)."""
    process, temp, vdd = spicekit.corner(cname)
    hold = c["hold_s"][cname]
    gmin = c["gmin"]["gmin"]
    work = work / cname
    text, samples, leaks = deck([x[:5] for x in cells], cname, process, temp, vdd, hold, c,
                                work, gmin)
    want = ([s[3] for s in samples] + [s[4] for s in samples]
            + [leak_name(ci, k, r) for ci, k in leaks for r in "ab"])
    vals = spicekit.run(text, work, f"funcsim_{cname}", want)
    return vdd, hold, gmin, samples, leaks, vals


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", nargs="+")
    ap.add_argument("--pex", default=str(ROOT / "build" / "pex"))
    ap.add_argument("--model", default=str(ROOT / "lib" / "bract.v"))
    ap.add_argument("--corners", help="comma list (default: every corner of char/corners.toml)")
    ap.add_argument("--work", default=str(ROOT / "build" / "funcsim"))
    ap.add_argument("--jobs", type=int, default=2,
                    help="corners simulated at once (one ngspice each, one thread each)")
    ap.add_argument("--gate-cases")
    ap.add_argument("--settle-cases")
    ap.add_argument("--gmin-cases")
    ap.add_argument("--swing-order-cases")
    a = ap.parse_args()
    if a.gate_cases:
        return gate_cases(a.gate_cases)
    if a.settle_cases:
        return settle_cases(a.settle_cases)
    if a.gmin_cases:
        return gmin_cases(a.gmin_cases)
    if a.swing_order_cases:
        return swing_order_cases(a.swing_order_cases)
    bractkit.require_kit()
    c = conf()
    spec = c["swing"]
    if not a.cells:
        ap.error("give --cells (the logic cells)")
    cells_names = a.cells
    work = Path(a.work).resolve()
    if not Path(a.model).exists():
        sys.exit(f"FAIL: Verilog model {a.model} does not exist")
    cells = []
    for cell in cells_names:
        net = Path(a.pex).resolve() / f"{cell}.spice"
        if not net.exists():
            sys.exit(f"FAIL {cell}: {net} does not exist (make pex)")
        dirs = vmodel.ports(a.model, cell, work)
        ins = [p for p, d in dirs.items() if d == "input" and p not in vmodel.SUPPLIES]
        outs = [p for p, d in dirs.items() if d == "output"]
        codes = gray(len(ins)) + [0]
        vecs = [{p: (g >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)} for g in codes]
        _, _, want = vmodel.evaluate(a.model, cell, vecs, work / cell)
        print(f"{cell}: inputs {ins} outputs {outs}, {len(vecs)} vectors; "
              f"model says " + ", ".join(
                  "".join(str(v[p]) for p in ins) + "->" + "".join(w[o] for o in outs)
                  for v, w in zip(vecs, want)))
        cells.append((cell, net, ins, outs, vecs, want))
    fails = checked = 0
    corners = a.corners.split(",") if a.corners else spicekit.corner_names()
    if len(set(corners)) != len(corners):
        sys.exit(f"FAIL: a corner named twice in {corners} (one folder per corner)")
    for cname in corners:
        if cname not in c["hold_s"]:
            sys.exit(f"FAIL: corner {cname} has no hold time in {CONF} [hold_s]")
    # the corners at once (--jobs ngspice processes), then judged in corner order
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        runs = list(ex.map(lambda k: run_corner(k, cells, a, c, work), corners))
    verdict = {}
    for cname, (vdd, hold, gmin, samples, leaks, vals) in zip(corners, runs):
        readings = []
        c_checked, c_fails = checked, fails
        for ci, k, o, m, s, nd, ts, tset in samples:
            cell, _, ins, _, vecs, want = cells[ci]
            v, vs = vals[m], vals[s]
            got = level(v, vdd, spec)
            exp = want[k][o]
            why = []
            if exp not in "01":
                why.append(f"model gives {exp}")
            if got != exp:
                why.append(f"level {got} != model {exp}")
            settled, w = settle_gate(v, vs, vdd, hold / 5, spec)
            if not settled:
                why.append(w)
            readings.append((exp, v))
            vec = "".join(str(vecs[k][p]) for p in ins)
            checked += 1
            fails += bool(why)
            print(f"{'ok  ' if not why else 'FAIL'} {cname} {cell} {'/'.join(ins)}={vec} "
                  f"{o}={v:.5g} V ({got}, model {exp}) {'; '.join(why)}")
        worst = None
        for ci, k in leaks:
            cell, _, ins, _, vecs, _ = cells[ci]
            ia, ib = vals[leak_name(ci, k, "a")], vals[leak_name(ci, k, "b")]
            ok, why = gmin_gate(ia, ib, c["gmin"])
            checked += 1
            fails += not ok
            vec = "".join(str(vecs[k][p]) for p in ins)
            print(f"{'ok  ' if ok else 'FAIL'} {cname} {cell} {'/'.join(ins)}={vec} leakage "
                  f"I(VPWR) at gmin {gmin:g} S: {why}")
            ch = abs(ia - ib) / ib if ib > 0 else float("inf")
            worst = ch if worst is None or ch > worst else worst
        if worst is not None:
            print(f"GMIN {cname} gmin={gmin:g} S: largest leakage change at gmin/1000 "
                  f"{worst * 100:.4g}% (limit {c['gmin']['leak_change_max'] * 100:g}%)")
        voh, vol = swing_levels(readings)
        checked += 1
        if voh is None or vol is None:
            fails += 1
            print(f"SWING {cname} VDD={vdd:g}: FAIL no settled "
                  f"{'high' if voh is None else 'low'} output to judge")
        else:
            ok, why = swing_gate(vdd, voh, vol, spec)
            fails += not ok
            print(f"SWING {cname} VDD={vdd:g} VOH={voh:.5g} V ({voh / vdd * 100:.2f}%) "
                  f"VOL={vol:.5g} V ({vol / vdd * 100:.3f}%) need >= {spec['voh_min'] * 100:g}% "
                  f"and <= {spec['vol_max'] * 100:g}%: {'ok' if ok else 'FAIL'} {why}")
        n, m = checked - c_checked, fails - c_fails
        verdict[cname] = not m and n > 0
        print(f"CORNER {cname} {'ok' if verdict[cname] else 'FAIL'} checked {n} fails {m}")
    print(f"FUNCSIM_CORNERS ok={','.join(k for k in corners if verdict[k])} "
          f"fail={','.join(k for k in corners if not verdict[k])}")
    print(f"FUNCSIM_CHECKED {checked}")
    print(f"FUNCSIM_FAILS {fails}")
    return 1 if fails or not checked else 0


if __name__ == "__main__":
    sys.exit(main())
