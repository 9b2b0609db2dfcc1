#!/usr/bin/env python3
"""Edge cases of the Verilog check's specify gate (char/check_verilog.py: every specify
delay equals the Liberty's cell_rise / cell_fall entry to 1e-6 relative, close()).

    verilog_edges.py VERILOG.v LIB.lib [--work build/char/verilog_edges]

In copies of VERILOG, one specify delay at a time (the rise and the fall number of the
first path) is moved by +2e-6 and -2e-6 relative: check_verilog.py must fail, with the
fault `specify (...) != Liberty cell_rise/cell_fall`; moved by +0.5e-6 and -0.5e-6
relative it must pass (the simulated delay, rounded to the 1 ps timescale, is the same).
Prints one line per case and `VERILOG_EDGES n BAD m`; exit 1 if m > 0 or n == 0.
"""
import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import check_verilog  # noqa: E402  (its path pattern: the same parse as the check)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("verilog")
    ap.add_argument("lib")
    ap.add_argument("--work", default="build/char/verilog_edges")
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(a.verilog).read_text()
    m = next(check_verilog.PATH.finditer(text), None)
    if m is None:
        print(f"BAD no specify path in {a.verilog}")
        print("VERILOG_EDGES 0 BAD 1")
        return 1
    n = bad = 0
    for grp, edge in ((7, "rise"), (8, "fall")):
        v = float(m.group(grp))
        for f, fail in ((+2e-6, True), (-2e-6, True), (+0.5e-6, False), (-0.5e-6, False)):
            new = f"{v * (1 + f):.10g}"
            dst = work / f"{edge}_{f:+.1e}.v"
            dst.write_text(text[:m.start(grp)] + new + text[m.end(grp):])
            r = subprocess.run([sys.executable, str(HERE / "check_verilog.py"), str(dst), a.lib,
                                "--work", str(work / f"w_{edge}_{f:+.1e}")],
                               capture_output=True, text=True)
            out = r.stdout + r.stderr
            faults = [ln for ln in out.splitlines() if ln.startswith("FAULT")]
            if fail:
                ok = (r.returncode != 0 and len(faults) == 1 and "specify (" in faults[0]
                      and "!= Liberty cell_rise/cell_fall" in faults[0] and new in faults[0])
            else:
                ok = r.returncode == 0 and not faults
            n += 1
            bad += not ok
            why = faults[0] if faults else (out.strip().splitlines() or ["(no output)"])[-1]
            print(f"{'ok ' if ok else 'BAD'} {edge} {m.group(grp)} -> {new} ({f:+.1e} relative): "
                  f"expect {'FAIL' if fail else 'PASS'}, got exit {r.returncode}: {why}")
    print(f"VERILOG_EDGES {n} BAD {bad}")
    return 1 if bad or not n else 0


if __name__ == "__main__":
    sys.exit(main())
