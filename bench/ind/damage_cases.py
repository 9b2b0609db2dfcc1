#!/usr/bin/env python3
"""Damage cases for the independent bench: each damaged Liberty copy must fail,
for the named reason.

    damage_cases.py CASES.txt LIB.lib [--from-other OTHER.lib] [--with CORNER.lib ...]

First the undamaged LIB must pass (same settings: points and cells), so a damaged
copy cannot fail for some other reason. Then for each case line
    name | points [CELL ...] | damage.py arguments | regex a FAIL line must match
the copy is made with damage.py and benched with indep.py (only the named cells, if
any; points `-`: no --points, each cell at its own comparison's points, full or
sampled by its stage); the case holds when indep.py exits non-zero AND prints a `FAIL`
line matching the regex. The matching lines are printed. --with: the undamaged Liberty
files of the other corners, benched in the same run as the damaged copy (baseline and
every case); a case then also needs every one of them to pass in that run (checks of
it printed, none failing), so the damage fails at its one corner only. `{other}` in the arguments is --from-other;
`{dump}` is the baseline's per-side-vector values at the same points (indep.py --dump),
from which damage.py bestvec builds a copy.
Ends with `DAMAGE_CASES n CAUGHT m`; exits non-zero unless m == n > 0.
"""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def bench(lib, points, cells, work, jobs, dump=None, others=()):
    cmd = [sys.executable, str(HERE / "indep.py"), "--jobs", str(jobs),
           "--work", str(work), str(lib), *others]
    if points != "-":
        cmd += ["--points", points]
    if cells:
        cmd += ["--cells", *cells]
    if dump:
        cmd += ["--dump", str(dump)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cases")
    ap.add_argument("lib")
    ap.add_argument("--from-other", default="")
    ap.add_argument("--work", default=str(ROOT / "build" / "indep" / "damage"))
    ap.add_argument("--with", dest="others", action="append", default=[],
                    help="an undamaged Liberty of another corner, benched alongside")
    a = ap.parse_args()
    sys.path.insert(0, str(ROOT / "scripts"))
    import bractkit
    bractkit.require_kit()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    cases = []
    for line in Path(a.cases).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, sel, args, rx = [x.strip() for x in line.split("|", 3)]
        points, *cells = sel.split()
        args = args.replace("{other}", a.from_other).replace(
            "{dump}", str(work / f"base_{points.replace('-', 'own')}.json"))
        cases.append((name, points, tuple(cells), args.split(), rx))
    for points in sorted({c[1] for c in cases}):
        sets = {c[2] for c in cases if c[1] == points}
        cells = () if () in sets else tuple(sorted(set().union(*sets)))
        rc, out = bench(a.lib, points, cells, work / "base", 2,
                        work / f"base_{points.replace('-', 'own')}.json", a.others)
        tail = [l for l in out.splitlines() if l.startswith(("FAIL", "INDEP_"))]
        print(f"baseline ({points} points{', ' + ' '.join(cells) if cells else ''}) {a.lib}"
              f"{' with ' + ' '.join(a.others) if a.others else ''}: "
              f"exit {rc}; " + "; ".join(tail[-3:]))
        if rc != 0:
            print("DAMAGE_CASES: the undamaged Liberty fails; damage cases would prove nothing")
            return 1
    caught = 0

    def one(case):
        name, points, cells, args, rx = case
        dst = work / f"{name}.lib"
        r = subprocess.run([sys.executable, str(HERE / "damage.py"), a.lib, str(dst), *args],
                           capture_output=True, text=True)
        if r.returncode != 0:
            return False, [f"BAD  {name}: damage.py failed: {(r.stdout + r.stderr).strip()}"]
        made = (r.stdout or "").strip().splitlines()[-1:]
        rc, out = bench(dst, points, cells, work / name, 1, None, a.others)
        hits = [l for l in out.splitlines() if l.startswith("FAIL") and re.search(rx, l)]
        # the other corners in the same run: each benched (ok lines) and none failing
        rest = []
        for o in a.others:
            stem = Path(o).stem
            n_ok = sum(1 for l in out.splitlines() if l.startswith("ok") and stem in l)
            n_bad = [l for l in out.splitlines() if l.startswith("FAIL") and stem in l]
            rest.append((Path(o).name, n_ok, n_bad))
        others_ok = all(n and not bad for _, n, bad in rest)
        ok = rc != 0 and bool(hits) and others_ok
        lines = [f"{'ok  ' if ok else 'BAD '} {name} ({' '.join(args)}): indep exit {rc}, "
                 f"{len(hits)} FAIL line(s) matching /{rx}/"
                 + "".join(f"; {o}: {n} ok, {len(bad)} FAIL" for o, n, bad in rest)]
        lines += [f"       {l}" for _, _, bad in rest for l in bad[:3]]
        lines += [f"       {l}" for l in made]
        lines += [f"       {l}" for l in hits[:3]]
        if not ok:
            lines += ["       " + l for l in out.splitlines()[-6:]]
        return ok, lines

    # two benches at a time (each is one single-threaded ngspice)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        for ok, lines in ex.map(one, cases):
            caught += ok
            print("\n".join(lines), flush=True)
    print(f"DAMAGE_CASES {len(cases)} CAUGHT {caught}")
    return 0 if cases and caught == len(cases) else 1


if __name__ == "__main__":
    sys.exit(main())
