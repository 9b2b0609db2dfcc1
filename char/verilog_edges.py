#!/usr/bin/env python3
"""Edge cases of the Verilog check's gates (char/check_verilog.py).

    verilog_edges.py VERILOG.v LIB.lib [--work build/char/verilog_edges]
    verilog_edges.py VERILOG.v LIB.lib --sim-cases tests/cases/char/verilog_sim_cases.txt

Specify gate (every specify delay equals the Liberty's cell_rise / cell_fall entry to
1e-6 relative, close()): in copies of VERILOG, one specify delay at a time (the rise
and the fall number of the first path) is moved by +2e-6 and -2e-6 relative:
check_verilog.py must fail, with the fault `specify (...) != Liberty
cell_rise/cell_fall`; moved by +0.5e-6 and -0.5e-6 relative it must pass (the
simulated delay, rounded to the 1 ps timescale, is the same).

Simulated-delay gate (sim_gate(): the delay Icarus simulates within half the model's
`timescale precision of the specify delay rounded to it), with --sim-cases:
  synthetic: each line `name edge expected_ns reading_ns expect tag` feeds sim_gate()
    the reading, with the precision of VERILOG's timescale; the verdict and the tag
    (in|OUT:side) must be the expected ones, and a failing and a passing case on each
    side of each edge must be there;
  end-to-end: check_verilog.py VERILOG LIB --simulate COPY, where in COPY the first
    path's rise (then fall) delay sits a hair (2 % of the limit) past or inside the
    rounding boundaries below and above its expected value: Icarus then runs one
    precision step early or late (must fail, the fault naming that simulated delay
    and OUT:below / OUT:above) or on time (must pass), while the expectation comes
    from the undamaged VERILOG.
Prints one line per case and `VERILOG_EDGES n BAD m`; exit 1 if m > 0 or n == 0
(scripts/gates.py: the case format, the coverage, the count).
"""
import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import check_verilog  # noqa: E402  (its path pattern: the same parse as the check)
import gates  # noqa: E402


def check(*args):
    """check_verilog.py VERILOG LIB with args: (exit status, output, its FAULT lines)."""
    r = subprocess.run([sys.executable, str(HERE / "check_verilog.py"), *args],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    return r.returncode, out, [ln for ln in out.splitlines() if ln.startswith("FAULT")]


def moved(text, m, grp, new):
    """The model text with group grp of the specify match m replaced by new."""
    return text[:m.start(grp)] + new + text[m.end(grp):]


def sim_cases(a, t, work, text, m):
    """The simulated-delay gate: synthetic readings, then Icarus on shifted copies."""
    ts = check_verilog.timescale(text)
    if ts is None:
        t.add(False, f"no `timescale in {a.verilog}")
        return
    unit_ns, prec_ns, _ = ts
    lim = prec_ns / 2

    def judge(edge, want, got):
        got = float(got)
        ok, why = check_verilog.sim_gate(edge, got, float(want), prec_ns)
        return ok, why, f": expected {want} ns, reading {got:.9g} ns", edge
    gates.judge_cases(t, a.sim_cases, 3, judge)
    t.need(gates.each_side(("",), ("rise", "fall")), a.sim_cases)
    # end-to-end: Icarus reads a copy, the expectation comes from VERILOG
    for grp, edge in ((7, "rise"), (8, "fall")):
        v = float(m.group(grp))
        step = prec_ns / unit_ns                       # one precision step in model units
        want = check_verilog.sim_expected(v, unit_ns, prec_ns) / unit_ns
        hair = 0.02 * lim / unit_ns
        for side, at, f, fail in (("below", want - step / 2, -hair, True),
                                  ("below", want - step / 2, +hair, False),
                                  ("above", want + step / 2, -hair, False),
                                  ("above", want + step / 2, +hair, True)):
            new = f"{at + f:.9g}"
            tagname = f"sim_{edge}_{side}_{'past' if fail else 'inside'}"
            dst = work / f"{tagname}.v"
            dst.write_text(moved(text, m, grp, new))
            rc, out, faults = check(a.verilog, a.lib, "--simulate", str(dst),
                                    "--work", str(work / f"w_{tagname}"))
            if fail:
                ok = (rc != 0 and len(faults) == 1
                      and f"simulated {edge} delay" in faults[0]
                      and f"OUT:{side} simulated {edge}" in faults[0])
            else:
                ok = rc == 0 and not faults
            shown = [ln for ln in out.splitlines() if f"simulated {edge} of" in ln]
            why = faults[0] if faults else (shown or out.strip().splitlines() or ["(no output)"])[-1]
            t.add(ok, f"{tagname}: specify {edge} {m.group(grp)} -> {new} in the "
                      f"simulated copy (rounding boundary {at:.9g} {'+' if f > 0 else '-'} "
                      f"{abs(f) * unit_ns * 1e3:g} ps): expect {'FAIL' if fail else 'PASS'}, "
                      f"got exit {rc}: {why}")


def specify_cases(a, t, work, text, m):
    """The specify gate: copies with one specify delay moved 2e-6 (fail) / 0.5e-6 (pass)."""
    for grp, edge in ((7, "rise"), (8, "fall")):
        v = float(m.group(grp))
        for f, fail in ((+2e-6, True), (-2e-6, True), (+0.5e-6, False), (-0.5e-6, False)):
            new = f"{v * (1 + f):.10g}"
            dst = work / f"{edge}_{f:+.1e}.v"
            dst.write_text(moved(text, m, grp, new))
            rc, out, faults = check(str(dst), a.lib, "--work", str(work / f"w_{edge}_{f:+.1e}"))
            if fail:
                ok = (rc != 0 and len(faults) == 1 and "specify (" in faults[0]
                      and "!= Liberty cell_rise/cell_fall" in faults[0] and new in faults[0])
            else:
                ok = rc == 0 and not faults
            why = faults[0] if faults else (out.strip().splitlines() or ["(no output)"])[-1]
            t.add(ok, f"{edge} {m.group(grp)} -> {new} ({f:+.1e} relative): "
                      f"expect {'FAIL' if fail else 'PASS'}, got exit {rc}: {why}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verilog")
    ap.add_argument("lib")
    ap.add_argument("--work", default="build/char/verilog_edges")
    ap.add_argument("--sim-cases", help="the simulated-delay gate's cases instead")
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(a.verilog).read_text()
    t = gates.Tally("VERILOG_EDGES")
    m = next(check_verilog.PATH.finditer(text), None)
    if m is None:
        t.add(False, f"no specify path in {a.verilog}")
    elif a.sim_cases:
        sim_cases(a, t, work, text, m)
    else:
        specify_cases(a, t, work, text, m)
    return t.end()


if __name__ == "__main__":
    sys.exit(main())
