#!/usr/bin/env python3
"""Check the Verilog models against the Liberty they were written from.

    check_verilog.py bract.v bract__tt_025C_1v80.lib [--work DIR]

1. Every logic cell of the Liberty has a module; every specify path
   `(IN => OUT) = (rise, fall);` is parsed back from the Verilog text and
   must equal the Liberty's cell_rise / cell_fall at the stated entry (the
   `// ... input transition S ns, load L pF` line above the path must name
   an index_1 / index_2 value pair of the table, and the delays must be the
   table values there, to 1e-6 relative: the file prints 7 digits).
   Every timing arc of the Liberty must have a specify path.
2. Icarus Verilog compiles the file with and without USE_POWER_PINS and a
   testbench toggles each logic cell's input: the output must follow the
   Liberty function, and change exactly the specify delay after the input
   (iverilog -gspecify rounds a delay to the model's `timescale precision,
   1 ps: the simulated delay must be within half of it of the specify delay
   rounded to it, sim_gate()). With --simulate DAMAGED.v Icarus runs that
   copy while step 1 and the expected delays come from VERILOG (the gate's
   end-to-end edge cases, char/verilog_edges.py).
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
import charlib  # noqa: E402
import gates  # noqa: E402
import libparse  # noqa: E402

PATH = re.compile(r"//\s*(\w+)\s*->\s*(\w+):\s*input transition\s+([-0-9.eE+]+)\s*ns,\s*"
                  r"load\s+([-0-9.eE+]+)\s*pF\s*\n\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*"
                  r"\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;")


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
    unit_ns, prec_ns, ts_text = ts
    lib = libparse.load(a.lib)
    mods = modules(text)
    faults, npaths, sims = [], 0, []
    for cg in lib.groups("cell"):
        cell = cg.args[0]
        if cell not in mods:
            faults.append(f"{cell}: no module in {a.verilog}")
            continue
        body = mods[cell]
        found = {(m.group(5), m.group(6)): m for m in PATH.finditer(body)}
        for pin in cg.groups("pin"):
            for t in pin.groups("timing"):
                inp, out = t.value("related_pin"), pin.args[0]
                m = found.pop((inp, out), None)
                if m is None:
                    faults.append(f"{cell} {inp}->{out}: Liberty arc without a specify path")
                    continue
                npaths += 1
                if (m.group(1), m.group(2)) != (inp, out):
                    faults.append(f"{cell} {inp}->{out}: comment names {m.group(1)}->{m.group(2)}")
                s, l = float(m.group(3)), float(m.group(4))
                vr, vf = float(m.group(7)), float(m.group(8))
                cr = libparse.table(t.group("cell_rise"))
                cf = libparse.table(t.group("cell_fall"))
                ii = [k for k, x in enumerate(cr[0]) if close(x, s)]
                jj = [k for k, x in enumerate(cr[1]) if close(x, l)]
                if not ii or not jj:
                    faults.append(f"{cell} {inp}->{out}: stated slew {s} / load {l} is not an "
                                  f"index_1 / index_2 value of the Liberty table")
                    continue
                i, j = ii[0], jj[0]
                lr, lf = cr[2][i][j], cf[2][i][j]
                ok = close(vr, lr) and close(vf, lf)
                print(f"{'ok ' if ok else 'BAD'} {cell} ({inp} => {out}) = ({vr}, {vf}) ns; Liberty "
                      f"cell_rise/cell_fall[{i}][{j}] at {s} ns, {l} pF = ({lr}, {lf}) ns")
                if not ok:
                    faults.append(f"{cell} {inp}->{out}: specify ({vr}, {vf}) != Liberty "
                                  f"cell_rise/cell_fall[{i}][{j}] ({lr}, {lf})")
                fn = pin.value("function")
                sims.append((cell, inp, out, fn, vr, vf))
        for k in found:
            faults.append(f"{cell}: specify path {k} has no Liberty arc")
    # Icarus: compile both ways, and simulate every path.
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    for defs in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run(["iverilog", *defs, "-o", str(work / "models.vvp"), simfile],
                           capture_output=True, text=True)
        if r.returncode != 0:
            faults.append(f"iverilog {' '.join(defs)} failed: {r.stderr.strip()[:300]}")
    for cell, inp, out, fn, vr, vf in sims:
        if fn != f"!{inp}":
            faults.append(f"{cell}: function {fn} has no testbench here")
            continue
        tb = work / f"tb_{cell}.v"
        tb.write_text(f"""`timescale {ts_text}
module tb;
  reg a; wire y; realtime t0;
  {cell} dut (.{inp}(a), .{out}(y));
  initial begin
    a = 0; #100;
    if (y !== 1'b1) $display("BAD static a=0 y=%b", y);
    a = 1; t0 = $realtime; @(y); $display("FALL %0.6f y=%b", $realtime - t0, y); #100;
    a = 0; t0 = $realtime; @(y); $display("RISE %0.6f y=%b", $realtime - t0, y); #100;
    $finish;
  end
endmodule
""")
        r = subprocess.run(["iverilog", "-gspecify", "-o", str(work / f"tb_{cell}.vvp"), str(tb), simfile],
                           capture_output=True, text=True)
        if r.returncode != 0:
            faults.append(f"{cell}: testbench compile failed: {r.stderr.strip()[:300]}")
            continue
        r = subprocess.run(["vvp", "-n", str(work / f"tb_{cell}.vvp")], capture_output=True, text=True)
        got = dict(re.findall(r"^(FALL|RISE) ([-0-9.]+) y=[01]", r.stdout, re.M))
        vals = dict(re.findall(r"^(FALL|RISE) [-0-9.]+ y=([01xz])", r.stdout, re.M))
        if "BAD" in r.stdout or set(got) != {"FALL", "RISE"}:
            faults.append(f"{cell}: simulation output unexpected: {r.stdout.strip()[:300]}")
            continue
        want = {"FALL": sim_expected(vf, unit_ns, prec_ns), "RISE": sim_expected(vr, unit_ns, prec_ns)}
        for e in ("FALL", "RISE"):
            d = float(got[e]) * unit_ns
            okv = vals[e] == ("0" if e == "FALL" else "1")
            okd, why = sim_gate(e.lower(), d, want[e], prec_ns)
            ok = okv and okd
            print(f"{'ok ' if ok else 'BAD'} {cell} simulated {e.lower()} of {out}: {d:.6g} ns after "
                  f"{inp}, y={vals[e]} (specify {want[e]:.6g} ns at the {prec_ns * 1e3:g} ps "
                  f"precision of {simfile}): {why}")
            if not okv:
                faults.append(f"{cell}: simulated {e.lower()} leaves y={vals[e]}")
            if not okd:
                faults.append(f"{cell}: simulated {e.lower()} delay {d:.6g} ns, specify "
                              f"{want[e]:.6g} ns: {why}")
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
