#!/usr/bin/env python3
"""The tie cells' tests, instead of a timing table: a DC test and a supply-ramp test of the
extracted netlists at every corner of char/corners.toml, limits in char/tie.toml.

    tiecheck.py [--cells TIEHI_X1 TIELO_X1] [--pex build/pex] [--corners C ...] [--work DIR]
    tiecheck.py --dc-cases tests/cases/char/tie_dc_cases.txt
    tiecheck.py --ramp-cases tests/cases/char/tie_ramp_cases.txt
    tiecheck.py --load-cases tests/cases/char/tie_load_cases.txt

The cells: every tie cell declared in cells/ (scripts/cells.py, `*@ tie OUT = 0|1`), or
--cells; each one's rail is VPWR for `= 1`, VGND for `= 0`. One ngspice process per corner
(models loaded once, one thread, gmin of [sim]), in WORK/<corner>:
  DC    two instances of each cell on VPWR = VDD, one sourcing [dc] load_a of its corner out
        of its output (a current source from the output to ground), one sinking it (into the
        output); one operating point. dc_gate(): each output within [dc] level_frac of VDD
        of its rail (tag in|OUT:above|below:dc).
  load  in the same operating point, extracted INV_X1 (build/pex/INV_X1.spice, on a supply of
        its own) with A = VDD and with A = 0: the DC current into A (a tied input's gate
        leakage) and I(VPWR) (its leakage, an off device with VDD across it). load_gate():
        the stated load at least the largest of them (tag in|OUT:above|below:load, the side of
        the stated load against that current).
  ramp  one more instance of each cell, its VPWR and VPB on a source that rises linearly from
        0 to VDD in [ramp] ramp_s, then holds for hold_s, load_f on the output; a transient
        from the all-zero operating point. ramp_gate(): the output's largest excursion above
        and below its rail (HI - VPWR, LO - VGND) over the whole transient, each within
        band_frac of VDD (tags in|OUT:above|below:ramp).
Prints one line per cell, corner and test, per test `TIECHECK_<DC|RAMP|LOAD>_CORNERS
ok=<corners> fail=<corners>` and `TIECHECK <checked> FAIL <n>`; exits 1 when a test fails, nothing was checked, a netlist
is missing, or ngspice's output lacks its end marker or a measurement.
--dc-cases / --ramp-cases / --load-cases feed the gates synthetic values (gates.run_cases).
"""
import argparse
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import bractkit  # noqa: E402
import cells  # noqa: E402
import charlib  # noqa: E402
import gates  # noqa: E402
import spicerun  # noqa: E402

ROOT = HERE.parent
CONF = HERE / "tie.toml"
REF = "INV_X1"          # the input whose leakage the load must cover
END = "BENCH_END"      # the benches' end marker (tests/cases/extract/ngspice_no_end drops it)


def conf():
    with open(CONF, "rb") as f:
        return tomllib.load(f)


def dc_gate(v, rail, vdd, frac):
    """The DC level: |v - rail| <= frac x VDD (gates.level, term dc)."""
    return gates.level(v, rail, vdd, frac, "dc")


def ramp_gate(over, under, vdd, frac):
    """The supply ramp: the largest excursion of the output above its rail (over >= 0) and
    below it (under <= 0), each within frac x VDD (gates.level against 0, term ramp)."""
    return gates.joined([gates.level(over, 0.0, vdd, frac, "ramp", "the rail"),
                         gates.level(under, 0.0, vdd, frac, "ramp", "the rail")])


def load_need(currents):
    """The current a tied input is measured to draw: the largest magnitude of the readings."""
    return max(abs(i) for i in currents)


def load_gate(load, need):
    """The stated load current at least the current a tied input is measured to draw
    (gates.bound, term load)."""
    ok, t = gates.bound(load, need, True, "load")
    return ok, f"{t} stated load {load:.6g} A {'>=' if ok else '<'} measured {need:.6g} A"


def deck(ties, corner, pex, c):
    kit = bractkit.require_kit()
    vdd = corner["vdd"]
    k = corner["name"]
    load = c["dc"]["load_a"][k]
    r = c["ramp"]
    ramp, hold = r["ramp_s"][k], r["hold_s"][k]
    L = [f"* tie cells' DC and supply-ramp tests at {k} (char/tiecheck.py)",
         ".option scale=1e-6",
         f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" {corner["models"]}',
         f".temp {corner['temp_c']}"]
    for name in [t.name for t in ties] + [REF]:
        L.append(f'.include "{pex / (name + ".spice")}"')
    L += [f".option gmin={c['sim']['gmin']:g} reltol=1e-5 abstol=1e-16 vntol=1e-8 method=gear",
          f"VPWR vpwr 0 {vdd}",
          f"VR vr 0 PWL(0 0 {ramp:.9g} {vdd} {ramp + hold:.9g} {vdd})"]

    for t in ties:
        ports = charlib.subckt_ports(pex / f"{t.name}.spice", t.name)
        if sorted(ports) != sorted([t.output, *cells.SUPPLIES]):
            sys.exit(f"FAIL tiecheck: {t.name} extracted ports {ports} != {t.output} and the supplies")
        for d in ("src", "snk", "ramp"):
            sup = "vr" if d == "ramp" else "vpwr"
            o = f"{t.name.lower()}_{d}"
            nodes = {t.output: o, "VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0"}
            L.append(f"X{o} {' '.join(nodes[p] for p in ports)} {t.name}")
        L.append(f"I{t.name.lower()}_src {t.name.lower()}_src 0 DC {load:g}")
        L.append(f"I{t.name.lower()}_snk 0 {t.name.lower()}_snk DC {load:g}")
        L.append(f"C{t.name.lower()}_ramp {t.name.lower()}_ramp 0 {r['load_f']:g}")
    ports = charlib.subckt_ports(pex / f"{REF}.spice", REF)
    if sorted(ports) != sorted(["A", "Y", *cells.SUPPLIES]):
        sys.exit(f"FAIL tiecheck: {REF} extracted ports {ports} != A Y and the supplies")
    for lv in (1, 0):
        nodes = {"A": f"ra{lv}", "Y": f"ry{lv}", "VPWR": f"rp{lv}", "VPB": f"rp{lv}", "VGND": "0", "VNB": "0"}
        L.append(f"XREF{lv} {' '.join(nodes[p] for p in ports)} {REF}")
        L.append(f"VRP{lv} rp{lv} 0 {vdd}")
        L.append(f"VRA{lv} ra{lv} 0 {vdd * lv}")
    L += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for t in ties:
        for d in ("src", "snk"):
            L += [f"let dc_{t.name.lower()}_{d} = v({t.name.lower()}_{d})",
                  f"print dc_{t.name.lower()}_{d}"]
    for lv in (1, 0):
        L += [f"let ip_{lv} = i(vrp{lv})", f"let ia_{lv} = i(vra{lv})", f"print ip_{lv}", f"print ia_{lv}"]
    L.append(f"tran {ramp / 2000:.6g} {ramp + hold:.9g} 0 {ramp / 200:.6g}")
    for t in ties:
        o = f"{t.name.lower()}_ramp"
        rail = "v(vr)" if t.function == "1" else "0"
        L += [f"let d_{o} = v({o}) - {rail}",
              f"meas tran over_{o} max d_{o}",
              f"meas tran under_{o} min d_{o}",
              f"meas tran end_{o} find d_{o} at={ramp + hold:.9g}"]
    L += [f"echo {END}", ".endc", ".end"]
    return "\n".join(L) + "\n", load, ramp, hold


def run_corner(ties, corner, pex, c, work):
    k, vdd = corner["name"], corner["vdd"]
    text, load, ramp, hold = deck(ties, corner, pex, c)
    vals = spicerun.run(text, work / k, f"tie_{k}", END)
    lines, fails, checked = [], {"DC": 0, "RAMP": 0, "LOAD": 0}, 0

    def get(name):
        if name.lower() not in vals:
            sys.exit(f"FAIL tiecheck {k}: no value for {name} (see {work / k}/tie_{k}.out)")
        return vals[name.lower()]

    frac, band = c["dc"]["level_frac"], c["ramp"]["band_frac"]
    for t in ties:
        rail = vdd if t.function == "1" else 0.0
        for d, word in (("src", "sourcing"), ("snk", "sinking")):
            v = get(f"dc_{t.name.lower()}_{d}")
            ok, why = dc_gate(v, rail, vdd, frac)
            checked += 1
            fails["DC"] += not ok
            lines.append(f"DC {k} {t.name} {t.output} {word} {load:g} A: {'ok' if ok else 'FAIL'} {why}")
        o = f"{t.name.lower()}_ramp"
        over, under, end = get(f"over_{o}"), get(f"under_{o}"), get(f"end_{o}")
        ok, why = ramp_gate(over, under, vdd, band)
        checked += 1
        fails["RAMP"] += not ok
        lines.append(f"RAMP {k} {t.name} {t.output} - rail, supply 0 -> {vdd:g} V in {ramp:g} s, held "
                     f"{hold:g} s, {c['ramp']['load_f']:g} F: largest above {over:.6g} V, below "
                     f"{under:.6g} V, at the end {end:.6g} V: {'ok' if ok else 'FAIL'} {why}")
    need = []
    for lv in (1, 0):
        ia, ip = get(f"ia_{lv}"), get(f"ip_{lv}")
        lines.append(f"LOAD {k} {REF} A={'VDD' if lv else '0'}: current into A {abs(ia):.6g} A, "
                     f"leakage I(VPWR) {abs(ip):.6g} A")
        need += [ia, ip]
    ok, why = load_gate(load, load_need(need))
    checked += 1
    fails["LOAD"] += not ok
    lines.append(f"LOAD {k}: {'ok' if ok else 'FAIL'} {why}")
    return lines, checked, fails


def check(a):
    c = conf()
    ties = [t for t in cells.declared() if t.tie]
    if a.cells:
        by = {t.name: t for t in ties}
        miss = [n for n in a.cells if n not in by]
        if miss:
            sys.exit(f"FAIL tiecheck: {miss} are not declared tie cells (scripts/cells.py list tie)")
        ties = [by[n] for n in a.cells]
    if not ties:
        sys.exit("FAIL tiecheck: no tie cell declared (scripts/cells.py list tie)")
    pex = Path(a.pex).resolve()
    for n in [t.name for t in ties] + [REF]:
        if not (pex / f"{n}.spice").exists():
            sys.exit(f"FAIL tiecheck: {pex / (n + '.spice')} is missing (make pex)")
    corners = a.corners or [x["name"] for x in charlib.config()["corner"]]
    work = Path(a.work).resolve()
    checked = fails = 0
    per = {t: ([], []) for t in ("DC", "RAMP", "LOAD")}
    for k in corners:
        corner = charlib.corner(k)
        for key in ("load_a",):
            if k not in c["dc"][key]:
                sys.exit(f"FAIL tiecheck: {CONF} [dc.{key}] has no value for corner {k}")
        for key in ("ramp_s", "hold_s"):
            if k not in c["ramp"][key]:
                sys.exit(f"FAIL tiecheck: {CONF} [ramp.{key}] has no value for corner {k}")
        lines, n, f = run_corner(ties, corner, pex, c, work)
        for ln in lines:
            print(ln, flush=True)
        checked += n
        fails += sum(f.values())
        for t, (ok_c, bad_c) in per.items():
            (bad_c if f[t] else ok_c).append(k)
    for t, (ok_c, bad_c) in per.items():
        print(f"TIECHECK_{t}_CORNERS ok={','.join(ok_c)} fail={','.join(bad_c)}")
    print(f"TIECHECK {checked} FAIL {fails}")
    return 1 if fails or not checked else 0


def dc_cases(path):
    """Lines: name vdd rail v expect tag (rail, v in V)."""
    frac = conf()["dc"]["level_frac"]

    def judge(vdd, rail, v):
        ok, why = dc_gate(float(v), float(rail), float(vdd), frac)
        return ok, why, f" VDD {vdd} rail {rail} V, output {v} V", None
    return gates.run_cases(path, "TIE_DC_CASES", 3, judge, gates.each_side(("dc",)))


def ramp_cases(path):
    """Lines: name vdd over under expect tag (the largest excursions above and below, V)."""
    band = conf()["ramp"]["band_frac"]

    def judge(vdd, over, under):
        ok, why = ramp_gate(float(over), float(under), float(vdd), band)
        return ok, why, f" VDD {vdd}, above {over} V, below {under} V", None
    return gates.run_cases(path, "TIE_RAMP_CASES", 3, judge, gates.each_side(("ramp",)))


def load_cases(path):
    """Lines: name load currents expect tag (A; currents comma-separated, load_need()). A
    one-sided bound: it fails below the largest current and passes above or on it."""
    def judge(load, currents):
        try:
            need = load_need(float(x) for x in currents.split(","))
        except ValueError as e:
            raise gates.Unknown(f"currents {currents!r}: {e}")
        ok, why = load_gate(float(load), need)
        return ok, why, f" stated {load} A, measured {currents} A", None
    return gates.run_cases(path, "TIE_LOAD_CASES", 2, judge,
                           [(None, "OUT:below:load"), (None, "in:above:load"), (None, "in:equal:load")])


def main():
    for flag, fn in (("--dc-cases", dc_cases), ("--ramp-cases", ramp_cases), ("--load-cases", load_cases)):
        if len(sys.argv) == 3 and sys.argv[1] == flag:
            sys.exit(fn(sys.argv[2]))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--pex", default=str(ROOT / "build" / "pex"))
    ap.add_argument("--corners", nargs="*")
    ap.add_argument("--work", default=str(ROOT / "build" / "tiecheck"))
    sys.exit(check(ap.parse_args()))


if __name__ == "__main__":
    main()
