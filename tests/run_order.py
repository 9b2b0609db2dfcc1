#!/usr/bin/env python3
"""The order rule and the workers of tests/run.py, on synthetic plans and cells.

    tests/run_order.py --work DIR [--runner RUN.py | --patch PATCH] [CASE ...]

Each case of tests/cases/run/ (README.md there) is a plan folder run by the runner (tests/run.py,
or the run.py of a copy of tests/ with PATCH applied by tests/patch_copy.py) with --plan, --cells
tests/cases/run/cells and --jobs from the case, every line a call of tests/cases/run/step.py that
writes `start NAME` / `end NAME` to a trace. Judged:
  - the lines printed (`=== NAME: ...`) are the expected ones, in the expected order (the order
    rule: central lines in place, the block, the sequential (stage 3), the further (stage 2));
  - from the trace: every further or sequential line starts after every block line has ended,
    every central line ends before the block starts, every sequential line ends before a further
    one starts, and a line of one plan line starts only after every line printed before it from
    another plan line has ended (the groups never overlap);
  - the closing line and the exit status; lines killed (started, never ended, not printed) and
    lines never started;
  - a refused plan stops before any line runs, printing the reason.
Prints `ok   CASE` or `FAIL run order CASE: why` per case, then `RUN_ORDER n WRONG m`; exits 1
when m > 0 or no case ran.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run"
sys.path.insert(0, str(ROOT / "tests"))
import patch_copy  # noqa: E402


def read_expect(path):
    e = dict(jobs=1, lines=[], closing=None, exit=None, killed=[], notrun=[], refused=None)
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        word, _, rest = raw.partition(" ")
        if word == "jobs":
            e["jobs"] = int(rest)
        elif word == "line":
            kind, _, name = rest.partition(" ")
            if kind not in ("central", "block", "seq", "further", "plain") or not name:
                sys.exit(f"FAIL run order: {path}:{n}: `line KIND NAME` expected")
            e["lines"].append((kind, name))
        elif word == "closing":
            e["closing"] = rest
        elif word == "exit":
            e["exit"] = int(rest)
        elif word in ("killed", "notrun"):
            e[word].append(rest)
        elif word == "refused":
            e["refused"] = rest
        elif raw.strip():
            sys.exit(f"FAIL run order: {path}:{n}: unknown line {raw!r}")
    return e


def group_of(kind, name):
    """The plan line a printed line comes from: its kind and its first word (the cases name
    each plan line's lines by a word of their own)."""
    return kind, name.split()[0]


def judge(case, runner, work):
    src = CASES / case
    e = read_expect(src / "expect.txt")
    d = work / case
    plan = d / "plan"
    plan.mkdir(parents=True, exist_ok=True)
    for old in plan.glob("*.txt"):
        old.unlink()
    trace = d / "trace.txt"
    trace.write_text("")
    step = f"{sys.executable} {CASES / 'step.py'} {trace} {src / 'script.tsv'}"
    for f in sorted((src / "plan").glob("*.txt")):
        (plan / f.name).write_text(f.read_text().replace("@STEP@", step))
    r = subprocess.run([sys.executable, str(runner), "--jobs", str(e["jobs"]), "--plan", str(plan),
                        "--cells", str(CASES / "cells")], capture_output=True, text=True)
    out = r.stdout + r.stderr
    (d / "run.log").write_text(out)
    t = trace.read_text().splitlines()
    if e["refused"] is not None:
        if r.returncode == 0:
            return f"the plan ran (exit 0), expected a refusal matching {e['refused']!r}"
        if not re.search(e["refused"], out):
            return f"refused, but no line matches {e['refused']!r}: {out.strip()[-300:]!r}"
        if t:
            return f"refused after lines ran: {t[:3]}"
        return None
    printed = re.findall(r"^=== (.*?): ", r.stdout, re.M)
    pos = {}
    for i, x in enumerate(t):
        what, _, name = x.partition(" ")
        pos.setdefault((what, name), i)
    kinds = {k: [n for kk, n in e["lines"] if kk == k] for k in ("central", "block", "seq", "further")}
    for k, later in (("further", "block"), ("seq", "block"), ("further", "seq")):
        for n in kinds[k]:
            for b in kinds[later]:
                if pos.get(("start", n), len(t)) < pos.get(("end", b), -1):
                    what = {"block": "the block", "seq": "the sequential cells"}[later]
                    return (f"{'further' if k == 'further' else 'sequential'} cell line {n!r} "
                            f"started before {what} ended ({b!r})")
    for n in kinds["central"]:
        for b in kinds["block"]:
            if pos.get(("end", n), -1) > pos.get(("start", b), len(t)):
                return f"central cell line {n!r} ended after the block started ({b!r})"
    want = [name for _, name in e["lines"]]
    if printed != want:
        for i, (p, w) in enumerate(zip(printed + [None] * len(want), want + [None] * len(printed))):
            if p != w:
                why = [x for x in re.findall(r"^step .*", out, re.M) if not re.search(r": exit \d+$|^step [^:]*$", x)]
                return (f"printed line {i + 1} is {p!r}, expected {w!r} (printed {printed}"
                        f"{'; ' + '; '.join(why) if why else ''}; log {d / 'run.log'})")
    for _, name in e["lines"]:
        if ("start", name) not in pos or ("end", name) not in pos:
            return f"{name!r} printed but not started and ended in the trace"
    for j, (kj, nj) in enumerate(e["lines"]):
        for ki, ni in e["lines"][:j]:
            if group_of(ki, ni) != group_of(kj, nj) and pos[("start", nj)] < pos[("end", ni)]:
                return f"{nj!r} started before {ni!r}, printed before it from another plan line, ended"
    last = [x for x in r.stdout.splitlines() if x.strip()][-1:] or [""]
    if e["closing"] is not None and last[0] != e["closing"]:
        return f"closing line {last[0]!r}, expected {e['closing']!r}"
    if e["exit"] is not None and r.returncode != e["exit"]:
        return f"exit {r.returncode}, expected {e['exit']}"
    for n in e["killed"]:
        if ("start", n) not in pos or ("end", n) in pos or n in printed:
            return f"{n!r} was not killed (started {('start', n) in pos}, ended {('end', n) in pos}, " \
                   f"printed {n in printed})"
    for n in e["notrun"]:
        if ("start", n) in pos:
            return f"{n!r} ran, after the first failure in plan order"
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--work", required=True)
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--runner", default=str(ROOT / "tests" / "run.py"))
    g.add_argument("--patch", help="a deliberate-test-bug patch of tests/run.py, applied to a copy")
    ap.add_argument("cases", nargs="*")
    a = ap.parse_args()
    work = Path(a.work).resolve()
    runner = Path(a.runner)
    if a.patch:
        if not patch_copy.apply(a.patch, work / "tree", ["tests"], ["scripts"]):
            return 2
        runner = work / "tree" / "tests" / "run.py"
    cases = a.cases or sorted(p.name for p in CASES.iterdir() if (p / "expect.txt").exists())
    wrong = 0
    for c in cases:
        if not (CASES / c / "expect.txt").exists():
            print(f"FAIL run order {c}: no case {CASES / c}")
            wrong += 1
            continue
        why = judge(c, runner, work)
        if why:
            wrong += 1
            print(f"FAIL run order {c}: {why}")
        else:
            print(f"ok   {c}")
    print(f"RUN_ORDER {len(cases)} WRONG {wrong}")
    return 1 if wrong or not cases else 0


if __name__ == "__main__":
    sys.exit(main())
