"""Run ngspice in batch on a deck and read back its `name = value` lines.

Shared by extract/ (funcsim, compare) and bench/ind (the independent bench).
Not by char/: the independent bench shares no code with the characterizer,
which keeps its own runner and reader.
"""
import os
import re
import subprocess
from pathlib import Path

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(deck, work, name, end):
    """Write WORK/NAME.sp, run `ngspice -b` on it with one thread, keep the output
    in WORK/NAME.out and return {lower-case name: value} of its `name = number`
    lines. ngspice's exit code says little, so the deck must echo the marker
    `end` as its last step; without it this stops with a FAIL naming the
    ngspice error lines."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = r.stdout + r.stderr
    (work / f"{name}.out").write_text(out)
    if end not in out:
        bad = [ln for ln in out.splitlines() if re.search(r"rror|fatal|abort", ln, re.I)]
        raise SystemExit(f"FAIL {name}: ngspice did not reach {end} "
                         f"({'; '.join(bad[:4]) or f'exit {r.returncode}'}); see {work}/{name}.out")
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s+=\s+(%s)" % NUM, out, re.M)}
