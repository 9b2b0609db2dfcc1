#!/usr/bin/env python3
"""Check the Verilog models against the Liberty they were written from.

    check_verilog.py bract.v bract__tt_025C_1v80.lib [--work DIR]

1. Every logic and tie cell of the Liberty has a module (a tie cell: no input, its
   function a constant, no specify path and no timing group); every specify path
   `(IN => OUT) = (rise, fall);` is parsed back from the Verilog text and
   must equal the Liberty's cell_rise / cell_fall of the timing group with
   related_pin IN at the stated entry (the `// ... input transition S ns,
   load L pF` line above the path must name an index_1 / index_2 value pair
   of that table, and the delays must be the table values there, to 1e-6
   relative: the file prints 7 digits). A timing group with `when` COND (a
   non-unate input's, one per sense) has the conditional path
   `if (EXPR) (IN => OUT) = (rise, fall);` whose comment names `when COND` and
   whose EXPR is COND in Verilog operators. Every timing group of the Liberty
   must have a specify path, every path a group, every input of a logic cell a group.
2. Icarus Verilog compiles the file with and without USE_POWER_PINS. Per
   logic cell a testbench
   a. applies every input vector (binary order) and holds it long past every
      specify delay: the output must be the Liberty function of that vector
      (parsed with scripts/cells.py, Liberty precedence ! ^ & |), 0 or 1;
   b. per arc IN -> OUT and per side vector of IN (the other inputs' values
      under which the Liberty function follows IN), toggles IN up and down:
      the output must change once, to the function's value, exactly the
      specify delay of that arc and output edge after IN (of the timing group
      whose `when` holds under that side vector: one group must) (iverilog -gspecify
      rounds a delay to the model's `timescale precision, 1 ps: the simulated
      delay must be within half of it of the specify delay rounded to it,
      sim_gate()).
   With --simulate DAMAGED.v Icarus runs that copy while step 1 and the
   expected delays come from VERILOG (the gates' end-to-end edge cases,
   char/verilog_edges.py).
3. With --same-as OTHER.v (the regenerated model): both files are the same
   text once the numbers of the specify lines are masked (the numbers
   themselves are checked through the Liberty regeneration gate and step 1).
Prints VERILOG_CHECK <n paths> <faults>; exit 1 on any fault.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import cells  # noqa: E402
import charlib  # noqa: E402
import gates  # noqa: E402
import libparse  # noqa: E402

PATH = re.compile(r"//\s*(?P<cin>\w+)\s*->\s*(?P<cout>\w+)(?:\s+when\s+(?P<when>[^:\n]+))?:\s*"
                  r"input transition\s+(?P<slew>[-0-9.eE+]+)\s*ns,\s*load\s+(?P<load>[-0-9.eE+]+)\s*pF\s*\n\s*"
                  r"(?:if\s*\((?P<cond>[^\n]*)\)\s*)?\(\s*(?P<inp>\w+)\s*=>\s*(?P<out>\w+)\s*\)\s*=\s*"
                  r"\(\s*(?P<rise>[-0-9.eE+]+)\s*,\s*(?P<fall>[-0-9.eE+]+)\s*\)\s*;")


def modules(text):
    return {m.group(1): m.group(2) for m in
            re.finditer(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.S)}


def close(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b)) + 1e-12


TIMESCALE = re.compile(r"^\s*`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)\s*$",
                       re.M)
NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def timescale(text):
    """(unit_ns, precision_ns, the directive's text) of a model's `timescale, or None."""
    m = TIMESCALE.search(text)
    if not m:
        return None
    return (int(m.group(1)) * NS[m.group(2)], int(m.group(3)) * NS[m.group(4)],
            f"{m.group(1)}{m.group(2)} / {m.group(3)}{m.group(4)}")


def sim_expected(v, unit_ns, prec_ns):
    """A specify delay v (in the model's time unit) as the simulator schedules it:
    rounded to the timescale precision, in ns."""
    return round(v * unit_ns / prec_ns) * prec_ns


def sim_gate(edge, got_ns, want_ns, prec_ns):
    """The simulated-delay gate: |simulated - expected| <= half the timescale precision
    (1e-9 ns for the printed digits), gates.band. Returns (ok, why); why starts with the
    tag in|OUT:side (above|below|equal the expected delay; one limit, no term)."""
    lim = prec_ns / 2
    ok, tag, d = gates.band(got_ns, want_ns, lim, slack=1e-9)
    return ok, (f"{tag} simulated {edge} {got_ns:.6g} ns, expected "
                f"{want_ns:.6g} ns: |diff| {abs(d) * 1e3:.6g} ps {'<=' if ok else '>'} "
                f"limit {lim * 1e3:.6g} ps (half the {prec_ns * 1e3:g} ps precision)")


def logic_cell(cg):
    """A Liberty cell as a cells.Cell (inputs in file order, the output with a function),
    or None for a cell without a function (physical)."""
    ins = [p.args[0] for p in cg.groups("pin") if p.value("direction") == "input"]
    outs = [p for p in cg.groups("pin") if p.value("function") is not None]
    if not outs:
        return None
    y = outs[0]
    return cells.Cell(name=cg.args[0], path=None, ports=ins + [y.args[0]], devices=0,
                      output=y.args[0], function=y.value("function"), inputs=ins)


def bits(cell, v):
    return " ".join(f"{p}={v[p]}" for p in cell.inputs)


def testbench(cell, arcs, ts_text, hold):
    """A testbench for one cell: every vector (VEC lines), then per arc and side vector
    the two toggles of the input (EDGE lines: arc index, side index, direction of the
    input, number of output changes, delay since the input edge, output value)."""
    reg = ", ".join(f"t_{p}" for p in cell.inputs)
    conns = ", ".join([f".{p}(t_{p})" for p in cell.inputs] + [f".{cell.output}(y)"])
    L = [f"`timescale {ts_text}", "module tb;"] + ([f"  reg {reg};"] if reg else []) + ["  wire y;",
         "  realtime t0, tc; integer n;",
         f"  {cell.name} dut ({conns});",
         "  always @(y) begin n = n + 1; tc = $realtime; end",
         "  initial begin", "    n = 0; tc = 0;"]
    for k, v in enumerate(cell.vectors()):
        L.append("    " + " ".join(f"t_{p} = 1'b{v[p]};" for p in cell.inputs) + f" #{hold};")
        L.append(f'    $display("VEC {k} y=%b", y);')
    for ai, (inp, sides) in enumerate(arcs):
        for si, (side, _) in enumerate(sides):
            L.append("    " + " ".join(f"t_{p} = 1'b{b};" for p, b in side.items())
                     + f" t_{inp} = 1'b0; #{hold};")
            for lvl in (1, 0):
                L.append(f"    n = 0; t0 = $realtime; t_{inp} = 1'b{lvl}; #{hold};")
                L.append(f'    $display("EDGE {ai} {si} {lvl} %0d %0.6f y=%b", n, tc - t0, y);')
    L += ['    $display("TB_END");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def simulate(cell, arcs, delays, simfile, work, ts, faults):
    """Run the testbench of one cell on simfile; check function and delays (step 2)."""
    unit_ns, prec_ns, ts_text = ts
    hold = int(max([1.0] + [x for rf in delays.values() for x in rf]) * 20) + 100
    tb = work / f"tb_{cell.name}.v"
    tb.write_text(testbench(cell, arcs, ts_text, hold))
    exe = work / f"tb_{cell.name}.vvp"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), simfile],
                       capture_output=True, text=True)
    if r.returncode != 0:
        faults.append(f"{cell.name}: testbench compile failed: {r.stderr.strip()[:300]}")
        return
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    if "TB_END" not in r.stdout:
        faults.append(f"{cell.name}: simulation did not finish: {(r.stdout + r.stderr).strip()[:300]}")
        return
    vecs = list(cell.vectors())
    got = dict(re.findall(r"^VEC (\d+) y=(\S+)", r.stdout, re.M))
    wrong = []
    for k, v in enumerate(vecs):
        want = str(cell.value(v))
        y = got.get(str(k), "none")
        if y != want:
            wrong.append(f"{bits(cell, v)}: model {cell.output}={y}, Liberty {want}")
    print(f"{'ok ' if not wrong else 'BAD'} {cell.name} function: {len(vecs) - len(wrong)} of "
          f"{len(vecs)} input vectors give the Liberty's {cell.output} = {cell.function}")
    for w in wrong:
        faults.append(f"{cell.name} function at {w} ({cell.function})")
    edges = {(int(a), int(s), int(lv)): (int(n), float(d), y) for a, s, lv, n, d, y in
             re.findall(r"^EDGE (\d+) (\d+) ([01]) (\d+) ([-0-9.]+) y=(\S+)", r.stdout, re.M)}
    for ai, (inp, sides) in enumerate(arcs):
        for si, (side, (vr, vf)) in enumerate(sides):
            where = " ".join(f"{p}={b}" for p, b in side.items())
            for lvl in (1, 0):
                arc = f"{cell.name} {inp}->{cell.output}" + (f" [{where}]" if where else "")
                rec = edges.get((ai, si, lvl))
                want_y = str(cell.value({**side, inp: lvl}))
                if rec is None:
                    faults.append(f"{arc}: no simulated edge for {inp}={lvl}")
                    continue
                n, d_units, y = rec
                e = "rise" if want_y == "1" else "fall"
                if n != 1 or y != want_y:
                    faults.append(f"{arc}: {inp}={lvl} changed {cell.output} {n} times, ending "
                                  f"{y} (want once, to {want_y})")
                    continue
                want = sim_expected(vr if e == "rise" else vf, unit_ns, prec_ns)
                d = d_units * unit_ns
                okd, why = sim_gate(e, d, want, prec_ns)
                print(f"{'ok ' if okd else 'BAD'} {arc} simulated {e} of {cell.output}: {d:.6g} ns "
                      f"after {inp}, y={y} (specify {want:.6g} ns at the {prec_ns * 1e3:g} ps "
                      f"precision of {simfile}): {why}")
                if not okd:
                    faults.append(f"{arc}: simulated {e} delay {d:.6g} ns, specify "
                                  f"{want:.6g} ns: {why}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verilog")
    ap.add_argument("lib")
    ap.add_argument("--work", default="build/char/verilog_check")
    ap.add_argument("--same-as")
    ap.add_argument("--simulate", help="simulate this copy instead (expectations from VERILOG)")
    a = ap.parse_args()
    text = Path(a.verilog).read_text()
    simfile = a.simulate or a.verilog
    ts = timescale(text)
    if ts is None:
        charlib.finish([f"{a.verilog}: no `timescale directive"], "VERILOG_CHECK 0 paths, 1 faults", 0)
    lib = libparse.load(a.lib)
    mods = modules(text)
    faults, npaths, sims = [], 0, []
    for cg in lib.groups("cell"):
        name = cg.args[0]
        if name not in mods:
            faults.append(f"{name}: no module in {a.verilog}")
            continue
        try:
            cell = logic_cell(cg)
            if cell is not None:
                cells.parse_function(cell.function)
        except cells.DeclError as e:
            faults.append(f"{name}: Liberty {e}")
            continue
        body = mods[name]
        found = {}
        for m in PATH.finditer(body):
            when = m.group("when").strip() if m.group("when") else None
            found[(m.group("inp"), m.group("out"), when)] = m
        delays, arced = {}, []
        for pin in cg.groups("pin"):
            for t in pin.groups("timing"):
                inp, out, when = t.value("related_pin"), pin.args[0], t.value("when")
                arc = f"{name} {inp}->{out}" + (f" when {when}" if when else "")
                prev = [w for p, w in arced if p == inp]
                if prev and (when is None or None in prev or when in prev):
                    faults.append(f"{arc}: a second Liberty arc from {inp}"
                                  + (f" (when {when})" if when else ""))
                    continue
                arced.append((inp, when))
                m = found.pop((inp, out, when), None)
                if m is None:
                    faults.append(f"{arc}: Liberty arc without a specify path")
                    continue
                npaths += 1
                if (m.group("cin"), m.group("cout")) != (inp, out):
                    faults.append(f"{arc}: comment names {m.group('cin')}->{m.group('cout')}")
                cond = m.group("cond").strip() if m.group("cond") else None
                try:
                    want_cond = None if when is None else cells.verilog(cells.parse_function(when))
                except cells.DeclError as e:
                    faults.append(f"{arc}: Liberty when {e}")
                    continue
                if cond != want_cond:
                    faults.append(f"{arc}: specify condition {cond!r}, the Liberty's when in Verilog "
                                  f"{want_cond!r}")
                s, l = float(m.group("slew")), float(m.group("load"))
                vr, vf = float(m.group("rise")), float(m.group("fall"))
                cr = libparse.table(t.group("cell_rise"))
                cf = libparse.table(t.group("cell_fall"))
                ii = [k for k, x in enumerate(cr[0]) if close(x, s)]
                jj = [k for k, x in enumerate(cr[1]) if close(x, l)]
                if not ii or not jj:
                    faults.append(f"{arc}: stated slew {s} / load {l} is not an "
                                  f"index_1 / index_2 value of the Liberty table")
                    continue
                i, j = ii[0], jj[0]
                lr, lf = cr[2][i][j], cf[2][i][j]
                ok = close(vr, lr) and close(vf, lf)
                path = f"({inp} => {out})" if cond is None else f"if ({cond}) ({inp} => {out})"
                print(f"{'ok ' if ok else 'BAD'} {name} {path} = ({vr}, {vf}) ns; Liberty "
                      f"cell_rise/cell_fall[{i}][{j}] at {s} ns, {l} pF = ({lr}, {lf}) ns")
                if not ok:
                    faults.append(f"{arc}: specify ({vr}, {vf}) != Liberty "
                                  f"cell_rise/cell_fall[{i}][{j}] ({lr}, {lf})")
                delays[(inp, when)] = (vr, vf)
        for k in found:
            faults.append(f"{name}: specify path {k[:2]}" + (f" when {k[2]}" if k[2] else "")
                          + " has no Liberty arc")
        if cell is None:
            continue
        for p in cell.inputs:
            if all(q != p for q, _ in arced):
                faults.append(f"{name}: input {p} has no Liberty arc to {cell.output}")
        arcs = []
        for p in cell.inputs:
            sides = []
            for side in cell.side_vectors(p):
                # the group whose `when` holds under this side vector (an unconditional one always)
                hold = [w for q, w in delays if q == p and
                        (w is None or cells.evaluate(cells.parse_function(w), side))]
                if len(hold) == 1:
                    sides.append((side, delays[(p, hold[0])]))
                elif any(q == p for q, _ in delays):
                    faults.append(f"{name} {p}->{cell.output} [{cells.when(side)}]: {len(hold)} Liberty "
                                  f"timing groups hold under this side vector (want 1)")
            if sides:
                arcs.append((p, sides))
        sims.append((cell, arcs, delays))
    # Icarus: compile both ways, then per cell its function and every arc.
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    for defs in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run(["iverilog", *defs, "-o", str(work / "models.vvp"), simfile],
                           capture_output=True, text=True)
        if r.returncode != 0:
            faults.append(f"iverilog {' '.join(defs)} failed: {r.stderr.strip()[:300]}")
    for cell, arcs, delays in sims:
        simulate(cell, arcs, delays, simfile, work, ts, faults)
    if a.same_as:
        def mask(t):
            return [re.sub(r"[-0-9.eE+]+(?=[,)])|(?<=transition )[-0-9.eE+]+|(?<=load )[-0-9.eE+]+",
                           "N", ln) if ("=>" in ln or "->" in ln) else ln for ln in t.splitlines()]
        mine, other = mask(text), mask(Path(a.same_as).read_text())
        if mine != other:
            bad = [f"{x!r} vs {y!r}" for x, y in zip(mine, other) if x != y][:3]
            faults.append(f"{a.verilog} and {a.same_as} differ beyond the specify numbers "
                          f"({len(mine)} vs {len(other)} lines): {bad}")
        else:
            print(f"ok  {a.verilog} equals {a.same_as} except the specify numbers")
    charlib.finish(faults, f"VERILOG_CHECK {npaths} paths, {len(faults)} faults", npaths)


if __name__ == "__main__":
    main()
