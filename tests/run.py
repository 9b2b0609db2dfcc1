#!/usr/bin/env python3
"""Run every check of tests/plan.d/ in order, stop at the first failure.

Each plan file holds lines `name :: shell command`, run from the repo root.
Files run in name order (10-tool before 20-..., and so on), which puts the
central cell's sign-off before the block. A check passes only by exit 0;
its whole output goes to the log so that CI shows why a damage case failed.
Ends with the plain line `N passed, N failed`.

A line holding `{cell}` stands for one line per logic cell and `{phys}` for
one per physical-only cell, in the order of the cell declarations
(scripts/cells.py): the per-cell checks are generated, not typed.
"""
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cells  # noqa: E402


def expand(line):
    """The plan lines a line stands for: one per cell for `{cell}` / `{phys}`."""
    for key, kind in (("{cell}", "logic"), ("{phys}", "physical")):
        if key in line:
            return [line.replace(key, c.name) for c in cells.declared() if (c.logic if kind == "logic" else not c.logic)]
    return [line]


def plan(only):
    for f in sorted((ROOT / "tests" / "plan.d").glob("*.txt")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if "::" not in line:
                sys.exit(f"{f}:{n}: expected `name :: command`")
            for one in expand(line):
                name, _, cmd = one.partition("::")
                if not only or any(o in name for o in only):
                    yield name.strip(), cmd.strip()


def main():
    only = sys.argv[1:]
    passed = failed = 0
    for name, cmd in plan(only):
        print(f"=== {name}: {cmd}", flush=True)
        t = time.monotonic()
        r = subprocess.run(["bash", "-o", "pipefail", "-c", cmd], cwd=ROOT)
        dt = time.monotonic() - t
        if r.returncode == 0:
            passed += 1
            print(f"PASS {name} ({dt:.1f} s)", flush=True)
        else:
            failed += 1
            print(f"FAIL {name} (exit {r.returncode}, {dt:.1f} s)", flush=True)
            break
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
