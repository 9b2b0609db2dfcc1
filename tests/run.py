#!/usr/bin/env python3
"""Run every check of tests/plan.d/ in order, stop at the first failure.

    tests/run.py [--jobs N] [--plan DIR] [--cells DIR] [SUBSTRING ...]

Each plan file holds lines `name :: shell command`, run from the repo root.
Files run in name order (10-tool before 20-..., and so on). A check passes
only by exit 0; its whole output goes to the log so that CI shows why a
damage case failed. Ends with the plain line `N passed, N failed`. With
SUBSTRINGs, only the lines whose name holds one of them run (in plan order).

A line holding `{cell}` stands for one line per logic cell, `{tie}` for one per
tie cell and `{phys}` for one per physical-only cell, in the order of the cell declarations
(scripts/cells.py): the per-cell checks are generated, not typed.

The order rule (the specification's CI order: the central cells, the routed
block, the sequential cells with their Liberty arcs, then the further cells).
A per-cell line of a stage-1 cell (the central cells) runs in its file's
place. The same line of a cell of another stage is held back and runs at the
plan's slot of that stage, a line `@stage N` of a plan file: after the block's
plan files (48-synth, 50-block), 52-stages.txt holds `@stage 3` (sequential
cells) and then `@stage 2` (further cells). At its slot, a stage's held lines
run in their original relative order (plan file, then line, then cell).
Library-wide lines (make pex, make liberty, funcsim over every cell, the LEF,
the reports) stay where they are: they cover every cell of every stage at once.
A declared stage other than 1 without its slot, a slot twice, a slot `@stage 1`
or a per-cell line of a stage after that stage's slot stops the run before
anything runs.

Parallel workers: the lines one plan line expands to (its cells of one stage)
are independent of each other, and so are the plain lines of a block that a plan
file opens with a line `@together` and closes with `@end` (plain lines only, no
per-cell line, no slot: each writes only its own paths, and each runs on one core,
so that on 2 cores two single-threaded checks share the time); they run on N workers at once (N: --jobs, by
default the cores this process may use, os.sched_getaffinity, so that
`taskset -c 0,1` gives 2), each with OMP_NUM_THREADS=1 and a TMPDIR of its
own, each writing only into its cell's own folders (the per-cell make targets
and scripts write per-cell paths). Their outputs are printed one block per
line, in plan order; the first failure in plan order stops the run: the lines
before it are waited for and counted, the ones after it are killed (their
process groups) and neither printed nor counted, so the closing count is the
one a serial run gives; a group that passes ends with `GROUP n lines on k
workers: wall, sum of the lines' times`. Any other line runs alone, its output
streamed. Each verdict gives the line's wall time and its CPU time (user + system of
the line and every process it waited for), so that a run on more cores tells what
a line costs on 2.
"""
import argparse
import os
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cells  # noqa: E402

KEYS = (("{cell}", lambda c: c.logic), ("{phys}", lambda c: bool(c.physical)),
        ("{tie}", lambda c: c.tie))   # placeholder, the cells it stands for: logic, physical-only, tie


class PlanError(Exception):
    pass


def cores():
    return len(os.sched_getaffinity(0))


def plan(plan_dir, cells_dir, only=()):
    """The groups to run, in order: each group is a list of (name, command) lines that
    one plan line stands for (its cells of one stage; a plain line is a group of one).
    Raises PlanError on a line or slot that breaks the rules of the module's doc."""
    decl = cells.declared(cells_dir)
    stages = sorted({c.stage for c in decl})
    held = {s: [] for s in stages if s != 1}
    done = set()
    groups = []

    def keep(lines):
        lines = [(n, c) for n, c in lines if not only or any(o in n for o in only)]
        if lines:
            groups.append(lines)

    files = sorted(Path(plan_dir).glob("*.txt"))
    if not files:
        raise PlanError(f"{plan_dir}: no plan file (*.txt)")
    for f in files:
        block = None        # the lines of an open `@together` block, and where it opened
        for n, raw in enumerate(f.read_text().splitlines(), 1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            where = f"{f}:{n}"
            if line == "@together":
                if block is not None:
                    raise PlanError(f"{where}: `@together` inside the block opened at {block[1]}")
                block = ([], where)
                continue
            if line == "@end":
                if block is None:
                    raise PlanError(f"{where}: `@end` without `@together`")
                if not block[0]:
                    raise PlanError(f"{block[1]}: an empty `@together` block")
                keep(block[0])
                block = None
                continue
            if block is not None:
                if line.startswith("@") or "::" not in line or any(k in line for k, _ in KEYS):
                    raise PlanError(f"{where}: a `@together` block holds plain lines "
                                    f"`name :: command` only, got {line!r}")
                name, _, cmd = line.partition("::")
                block[0].append((name.strip(), cmd.strip()))
                continue
            if line.startswith("@"):
                word, _, arg = line.partition(" ")
                if word != "@stage" or not arg.strip().isdigit():
                    raise PlanError(f"{where}: expected `@stage N`, `@together` or `@end`, got {line!r}")
                s = int(arg)
                if s == 1:
                    raise PlanError(f"{where}: stage 1 (the central cells) runs in place, it has no slot")
                if s in done:
                    raise PlanError(f"{where}: `@stage {s}` twice")
                done.add(s)
                for g in held.pop(s, []):
                    keep(g)
                continue
            if "::" not in line:
                raise PlanError(f"{where}: expected `name :: command`")
            key = next(((k, kind) for k, kind in KEYS if k in line), None)
            if key is None:
                name, _, cmd = line.partition("::")
                keep([(name.strip(), cmd.strip())])
                continue
            k, kind = key
            by_stage = {}
            for c in decl:
                if kind(c):
                    name, _, cmd = line.replace(k, c.name).partition("::")
                    by_stage.setdefault(c.stage, []).append((name.strip(), cmd.strip()))
            for s in sorted(by_stage):
                if s == 1:
                    keep(by_stage[s])
                elif s in done:
                    raise PlanError(f"{where}: a per-cell line after the slot `@stage {s}` of its cells")
                else:
                    held[s].append(by_stage[s])
        if block is not None:
            raise PlanError(f"{block[1]}: `@together` without `@end` in {f}")
    missing = sorted(held)
    if missing:
        raise PlanError(f"{plan_dir}: no slot `@stage {missing[0]}` for the cells declared at stage "
                        f"{missing[0]} ({' '.join(c.name for c in decl if c.stage == missing[0])})")
    return groups


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_alone(name, cmd):
    print(f"=== {name}: {cmd}", flush=True)
    t, c = time.monotonic(), cpu_children()
    r = subprocess.run(["bash", "-o", "pipefail", "-c", cmd], cwd=ROOT)
    return r.returncode, time.monotonic() - t, cpu_children() - c


def reap(p):
    """A worker's exit code and CPU seconds once it has ended, else (None, 0.0)."""
    pid, status, ru = os.wait4(p.pid, os.WNOHANG)
    if pid == 0:
        return None, 0.0
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


def verdict(name, rc, dt, cpu):
    if rc == 0:
        print(f"PASS {name} ({dt:.1f} s, {cpu:.1f} s CPU)", flush=True)
        return True
    print(f"FAIL {name} (exit {rc}, {dt:.1f} s, {cpu:.1f} s CPU)", flush=True)
    return False


def run_group(group, jobs):
    """Run one group's lines on `jobs` workers; print each line's block in plan order.
    Returns (passed, failed) as a serial run would count them (failed is 0 or 1)."""
    if jobs <= 1 or len(group) == 1:
        passed = 0
        for name, cmd in group:
            rc, dt, cpu = run_alone(name, cmd)
            if not verdict(name, rc, dt, cpu):
                return passed, 1
            passed += 1
        return passed, 0
    running = {}            # index -> (Popen, output file, tmp folder, start)
    result = {}             # index -> (returncode, seconds, output file, tmp folder)
    used = {}               # index -> CPU seconds
    first_fail = None       # lowest index known to have failed
    start = report = passed = 0
    t_group, busy, cpu = time.monotonic(), 0.0, 0.0
    try:
        while report < len(group):
            while (len(running) < jobs and start < len(group)
                   and (first_fail is None or start < first_fail)):
                name, cmd = group[start]
                tmp = tempfile.mkdtemp(prefix="run-line-")
                out = tempfile.TemporaryFile(dir=tmp)
                env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR=tmp)
                p = subprocess.Popen(["bash", "-o", "pipefail", "-c", cmd], cwd=ROOT, env=env,
                                     stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
                running[start] = (p, out, tmp, time.monotonic())
                start += 1
            for i, (p, out, tmp, t0) in list(running.items()):
                rc, used[i] = reap(p)
                if rc is not None:
                    result[i] = (rc, time.monotonic() - t0, out, tmp)
                    del running[i]
                    if rc != 0 and (first_fail is None or i < first_fail):
                        first_fail = i
            while report in result:
                rc, dt, out, tmp = result.pop(report)
                name, cmd = group[report]
                print(f"=== {name}: {cmd}", flush=True)
                out.seek(0)
                sys.stdout.buffer.write(out.read())
                sys.stdout.flush()
                out.close()
                shutil.rmtree(tmp, ignore_errors=True)
                report += 1
                if not verdict(name, rc, dt, used[report - 1]):
                    return passed, 1
                passed += 1
                busy, cpu = busy + dt, cpu + used[report - 1]
            if report < len(group):
                time.sleep(0.05)
        print(f"GROUP {len(group)} lines on {min(jobs, len(group))} workers: "
              f"{time.monotonic() - t_group:.1f} s wall, {busy:.1f} s of lines, {cpu:.1f} s CPU",
              flush=True)
        return passed, 0
    finally:
        for p, out, tmp, _ in running.values():
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.wait()
            out.close()
            shutil.rmtree(tmp, ignore_errors=True)
        for _, _, out, tmp in result.values():
            out.close()
            shutil.rmtree(tmp, ignore_errors=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("only", nargs="*", help="run only the lines whose name holds one of these")
    ap.add_argument("--jobs", type=int, default=cores(),
                    help="workers for the lines of one plan line (default: the cores available)")
    ap.add_argument("--plan", default=str(ROOT / "tests" / "plan.d"), help="the plan folder")
    ap.add_argument("--cells", default=str(cells.CELLS), help="the cell declarations' folder")
    a = ap.parse_args()
    if a.jobs < 1:
        sys.exit(f"run.py: --jobs {a.jobs}: at least 1")
    try:
        groups = plan(a.plan, a.cells, a.only)
    except (PlanError, cells.DeclError) as e:
        sys.exit(f"run.py: {e}")
    print(f"run.py: {sum(len(g) for g in groups)} lines, {a.jobs} workers for the lines of one "
          "plan line", flush=True)
    passed = failed = 0
    for g in groups:
        p, f = run_group(g, a.jobs)
        passed, failed = passed + p, failed + f
        if f:
            break
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
