#!/usr/bin/env python3
"""End-to-end edge cases of the independent bench's corner cross-check (indep.py
corner(), gate_corner(): nom_voltage / nom_temperature = the library name's, and
operating_conditions = nom_, within indep.toml [corner] abs).

    corner_edges.py CASES.txt LIB.lib [--work build/indep/corner_edges]

Each case line `name | damage.py arguments | pass|fail | regex` makes a copy of LIB
with bench/ind/damage.py (e.g. `set nom_voltage 1.80000102`) and runs
`indep.py --corner-only COPY` (the bench's own Liberty reader and corner check, no
simulation). A `fail` case holds when indep.py exits non-zero with a `FAIL ... corner:`
line matching the regex; a `pass` case when it exits 0 with an `ok ... corner:` line
matching it. Prints the line; ends with `CORNER_EDGES n BAD m`; exit 1 unless m == 0 < n.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cases")
    ap.add_argument("lib")
    ap.add_argument("--work", default=str(ROOT / "build" / "indep" / "corner_edges"))
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    n = bad = 0
    for line in Path(a.cases).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, args, expect, rx = [x.strip() for x in line.split("|", 3)]
        dst = work / f"{Path(a.lib).stem}.{name}.lib"
        r = subprocess.run([sys.executable, str(HERE / "damage.py"), a.lib, str(dst), *args.split()],
                           capture_output=True, text=True)
        n += 1
        if r.returncode != 0:
            bad += 1
            print(f"BAD {name}: damage.py failed: {(r.stdout + r.stderr).strip()}")
            continue
        r = subprocess.run([sys.executable, str(HERE / "indep.py"), "--corner-only", str(dst)],
                           capture_output=True, text=True)
        out = r.stdout + r.stderr
        lead = "FAIL" if expect == "fail" else "ok  "
        hits = [ln for ln in out.splitlines() if ln.startswith(lead) and " corner: " in ln
                and re.search(rx, ln)]
        ok = bool(hits) and ((r.returncode != 0) if expect == "fail" else (r.returncode == 0))
        bad += not ok
        why = (hits or out.strip().splitlines() or ["(no output)"])[0]
        print(f"{'ok ' if ok else 'BAD'} {name} ({args}): expect {expect.upper()}, "
              f"indep exit {r.returncode}: {why}")
    print(f"CORNER_EDGES {n} BAD {bad}")
    return 1 if bad or not n else 0


if __name__ == "__main__":
    sys.exit(main())
