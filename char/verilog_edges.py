#!/usr/bin/env python3
"""Edge cases of the Verilog check's gates (char/check_verilog.py).

    verilog_edges.py VERILOG.v LIB.lib [--arcs INV_X1:A NAND2_X1:B] [--work build/char/verilog_edges]
    verilog_edges.py VERILOG.v LIB.lib --sim-cases tests/cases/char/verilog_sim_cases.txt
    verilog_edges.py VERILOG.v LIB.lib --function-cells NAND2_X1

The cases run on each arc CELL:IN of --arcs (default: INV_X1 A -> Y and the multi-input
arc NAND2_X1 B -> Y; CELL:IN@WHEN the conditional path of a non-unate input whose Liberty
timing group has that when, e.g. XOR2_X1:A@B); an arc missing from VERILOG is a BAD case.

Specify gate (every specify delay equals the Liberty's cell_rise / cell_fall entry of
its arc to 1e-6 relative, close()): in copies of VERILOG, one specify delay at a time
(the rise and the fall number of the arc's path) is moved by +2e-6 and -2e-6 relative:
check_verilog.py must fail, with the one fault `CELL IN->OUT: specify (...) != Liberty
cell_rise/cell_fall`; moved by +0.5e-6 and -0.5e-6 relative it must pass (the
simulated delay, rounded to the 1 ps timescale, is the same).

Simulated-delay gate (sim_gate(): the delay Icarus simulates within half the model's
`timescale precision of the specify delay rounded to it), with --sim-cases:
  synthetic: each line `name edge expected_ns reading_ns expect tag` feeds sim_gate()
    the reading, with the precision of VERILOG's timescale; the verdict and the tag
    (in|OUT:side) must be the expected ones, and a failing and a passing case on each
    side of each edge must be there;
  end-to-end, per arc: check_verilog.py VERILOG LIB --simulate COPY, where in COPY the
    arc's rise (then fall) delay sits a hair (2 % of the limit) past or inside the
    rounding boundaries below and above its expected value: Icarus then runs one
    precision step early or late (must fail, with one fault per side vector of the arc,
    each naming the arc, that simulated delay and OUT:below / OUT:above) or on time
    (must pass), while the expectation comes from the undamaged VERILOG.

Function gate (the simulated output equals the Liberty function on every input vector),
with --function-cells: for each named cell, Icarus runs copies (--simulate) whose assign
is the module's function with one input vector's output flipped (a hair past: must fail
with exactly one function fault, naming that vector), one copy per vector, and a copy
whose assign is the function's sum of products (another text of the same function, a
hair inside: must pass).
Prints one line per case and `VERILOG_EDGES n BAD m`; exit 1 if m > 0 or n == 0
(scripts/gates.py: the case format, the coverage, the count).
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import check_verilog  # noqa: E402  (its path pattern: the same parse as the check)
import gates  # noqa: E402
import libparse  # noqa: E402

ARCS = ["INV_X1:A", "NAND2_X1:B"]
MODULE = re.compile(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", re.S)


def check(*args):
    """check_verilog.py VERILOG LIB with args: (exit status, output, its FAULT lines)."""
    r = subprocess.run([sys.executable, str(HERE / "check_verilog.py"), *args],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    return r.returncode, out, [ln[len("FAULT "):] for ln in out.splitlines() if ln.startswith("FAULT")]


def moved(text, m, grp, new):
    """The model text with group grp of the specify match m replaced by new."""
    return text[:m.start(grp)] + new + text[m.end(grp):]


def path_of(text, cell, inp, when=None):
    """The specify match (check_verilog.PATH, positions in text) of cell's arc from inp (with
    when: its conditional path of that when)."""
    for mm in MODULE.finditer(text):
        if mm.group(1) != cell:
            continue
        for m in check_verilog.PATH.finditer(text, mm.start(2), mm.end(2)):
            if m.group("inp") == inp and (when is None or (m.group("when") or "").strip() == when):
                return m
    return None


def liberty_cell(lib, cell):
    cg = lib.group("cell", cell)
    return None if cg is None else check_verilog.logic_cell(cg)


def arc_label(c, inp, when=None):
    return f"{c.name} {inp}->{c.output}" + (f" when {when}" if when else "")


def sides_of(c, inp, when):
    """The side vectors of the arc inp -> output where the path's condition holds."""
    sides = c.side_vectors(inp)
    if when is None:
        return sides
    tree = check_verilog.cells.parse_function(when)
    return [v for v in sides if check_verilog.cells.evaluate(tree, v)]


def sim_cases(a, t, work, text, arcs):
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
    for c, inp, when, m in arcs:
        nside = len(sides_of(c, inp, when))
        arc = arc_label(c, inp)                            # Icarus names the arc, not its when
        for grp, edge in (("rise", "rise"), ("fall", "fall")):
            v = float(m.group(grp))
            step = prec_ns / unit_ns                       # one precision step in model units
            want = check_verilog.sim_expected(v, unit_ns, prec_ns) / unit_ns
            hair = 0.02 * lim / unit_ns
            for side, at, f, fail in (("below", want - step / 2, -hair, True),
                                      ("below", want - step / 2, +hair, False),
                                      ("above", want + step / 2, -hair, False),
                                      ("above", want + step / 2, +hair, True)):
                new = f"{at + f:.9g}"
                tagname = (f"{c.name}_{inp}{'_when_' + when.replace('!', 'n') if when else ''}"
                           f"_sim_{edge}_{side}_{'past' if fail else 'inside'}")
                dst = work / f"{tagname}.v"
                dst.write_text(moved(text, m, grp, new))
                rc, out, faults = check(a.verilog, a.lib, "--simulate", str(dst),
                                        "--work", str(work / f"w_{tagname}"))
                if fail:
                    ok = (rc != 0 and len(faults) == nside
                          and all(f.startswith(arc) and f"simulated {edge} delay" in f
                                  and f"OUT:{side} simulated {edge}" in f for f in faults))
                else:
                    ok = rc == 0 and not faults
                shown = [ln for ln in out.splitlines() if ln.startswith(("ok ", "BAD"))
                         and arc in ln and f"simulated {edge} of" in ln]
                why = faults[0] if faults else (shown or out.strip().splitlines() or ["(no output)"])[-1]
                t.add(ok, f"{tagname}: {arc} specify {edge} {m.group(grp)} -> {new} in the "
                          f"simulated copy (rounding boundary {at:.9g} {'+' if f > 0 else '-'} "
                          f"{abs(f) * unit_ns * 1e3:g} ps): expect {'FAIL' if fail else 'PASS'}"
                          f"{f' ({nside} fault(s))' if fail else ''}, got exit {rc}, "
                          f"{len(faults)} fault(s): {why}")


def specify_cases(a, t, work, text, arcs):
    """The specify gate: copies with one specify delay moved 2e-6 (fail) / 0.5e-6 (pass)."""
    for c, inp, when, m in arcs:
        arc = arc_label(c, inp, when)
        for grp, edge in (("rise", "rise"), ("fall", "fall")):
            v = float(m.group(grp))
            for f, fail in ((+2e-6, True), (-2e-6, True), (+0.5e-6, False), (-0.5e-6, False)):
                new = f"{v * (1 + f):.10g}"
                name = f"{c.name}_{inp}{'_when_' + when.replace('!', 'n') if when else ''}_{edge}_{f:+.1e}"
                dst = work / f"{name}.v"
                dst.write_text(moved(text, m, grp, new))
                rc, out, faults = check(str(dst), a.lib, "--work", str(work / f"w_{name}"))
                if fail:
                    ok = (rc != 0 and len(faults) == 1 and faults[0].startswith(f"{arc}: specify (")
                          and "!= Liberty cell_rise/cell_fall" in faults[0] and new in faults[0])
                else:
                    ok = rc == 0 and not faults
                why = faults[0] if faults else (out.strip().splitlines() or ["(no output)"])[-1]
                t.add(ok, f"{arc} {edge} {m.group(grp)} -> {new} ({f:+.1e} relative): "
                          f"expect {'FAIL' if fail else 'PASS'}, got exit {rc}: {why}")


def minterm(c, v):
    """The product term true at vector v only; a cell without inputs (a tie cell) has one
    vector, the empty one, and its term is the constant 1."""
    if not c.inputs:
        return "1'b1"
    return "(" + " & ".join(p if v[p] else f"~{p}" for p in c.inputs) + ")"


def function_cases(a, t, work, text, lib):
    """The function gate: one vector's output flipped in the simulated copy (fail, one
    function fault naming it); the sum of products of the same function (pass)."""
    for name in a.function_cells:
        c = liberty_cell(lib, name)
        mm = next((x for x in MODULE.finditer(text) if x.group(1) == name), None)
        asg = None if mm is None else re.compile(
            r"\bassign\s+%s\s*=\s*(.*?);" % re.escape(c.output if c else "Y"), re.S
        ).search(text, mm.start(2), mm.end(2))
        if c is None or asg is None:
            t.add(False, f"{name}: no logic cell in {a.lib} or no `assign` in its module of {a.verilog}")
            continue
        expr = asg.group(1).strip()
        copies = []
        for v in c.vectors():
            vec = " ".join(f"{p}={v[p]}" for p in c.inputs)
            copies.append((f"{name}_flip_{''.join(str(v[p]) for p in c.inputs)}",
                           f"({expr}) ^ {minterm(c, v)}", vec))
        ones = [minterm(c, v) for v in c.vectors() if c.value(v)]
        copies.append((f"{name}_sum_of_products", " | ".join(ones) or "1'b0", None))
        for tag, rhs, vec in copies:
            dst = work / f"{tag}.v"
            dst.write_text(text[:asg.start(1)] + rhs + text[asg.end(1):])
            rc, out, faults = check(a.verilog, a.lib, "--simulate", str(dst),
                                    "--work", str(work / f"w_{tag}"))
            fn = [f for f in faults if f.startswith(f"{name} function at ")]
            if vec is not None:
                ok = (rc != 0 and len(fn) == 1 and fn[0].startswith(f"{name} function at {vec}:")
                      and all(f.startswith(f"{name} ") for f in faults))
            else:
                ok = rc == 0 and not faults
            shown = [ln for ln in out.splitlines() if f"{name} function:" in ln]
            why = fn[0] if fn else faults[0] if faults else (shown or ["(no output)"])[-1]
            t.add(ok, f"{tag}: assign {c.output} = {rhs}: expect "
                      f"{'FAIL at ' + (vec or '(no input)') if vec is not None else 'PASS'}, got exit {rc}, {len(faults)} fault(s) "
                      f"({len(fn)} function): {why}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verilog")
    ap.add_argument("lib")
    ap.add_argument("--work", default="build/char/verilog_edges")
    ap.add_argument("--arcs", nargs="+", default=ARCS, help="CELL:IN arcs to damage")
    ap.add_argument("--sim-cases", help="the simulated-delay gate's cases instead")
    ap.add_argument("--function-cells", nargs="+", help="the function gate's cases instead")
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(a.verilog).read_text()
    lib = libparse.load(a.lib)
    t = gates.Tally("VERILOG_EDGES")
    if a.function_cells:
        function_cases(a, t, work, text, lib)
        return t.end()
    arcs = []
    for spec in a.arcs:
        cell, _, pin = spec.partition(":")
        inp, _, when = pin.partition("@")
        when = when or None
        c = liberty_cell(lib, cell)
        m = path_of(text, cell, inp, when)
        if c is None or inp not in c.inputs or m is None:
            t.add(False, f"arc {spec}: no such logic cell input in {a.lib} or no specify path "
                         f"in {a.verilog}")
            continue
        arcs.append((c, inp, when, m))
    if a.sim_cases:
        sim_cases(a, t, work, text, arcs)
    else:
        specify_cases(a, t, work, text, arcs)
    return t.end()


if __name__ == "__main__":
    sys.exit(main())
