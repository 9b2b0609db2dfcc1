#!/usr/bin/env python3
"""Edge cases of the Liberty regeneration gate (char/libcompare.py).

    test_edges.py [--work build/char/edges] LIB...

From copies of the committed Liberty files, for each kind of measured number
(delay, transition, power, capacitance, leakage):
  relative 1%:  the largest entry of that kind (where 1% is far above the
                floor) changed by +1.01% and -1.01% must FAIL, by +0.99% and
                -0.99% must PASS;
  absolute floor: the smallest entry of that kind changed by +-1.02 x floor
                must FAIL, by +-0.98 x floor must PASS (for time: +-0.51 ps
                fail, +-0.49 ps pass).  Where even the smallest entry is so
                large that 1% of it exceeds half the floor (the pin
                capacitances and leakages are), that entry is first set to
                10 x floor in BOTH copies, so the floor is what decides.
A failing case passes the test only when libcompare fails for the right
reason: exactly one DIFF line, of that kind, at that entry.
"""
import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import libcompare  # noqa: E402
import libparse  # noqa: E402


def entries(path):
    """[(kind, where, attr, k, j, value)] of every measured number in a file."""
    lib = libparse.load(path)
    out = []
    for groups, attr in libparse.walk(lib):
        kind = libcompare.kind_of(list(groups), attr)
        if not kind:
            continue
        where = "/".join(libcompare.label(g) for g in groups[1:]) + "/" + attr.name
        for k, arg in enumerate(attr.args):
            for j, v in enumerate(libparse.floats(arg)):
                pos = f"[{k}][{j}]" if attr.name == "values" else ""
                out.append((kind, where, pos, k, j, v, attr.name))
    return out


def find_attr(lib, where, name):
    for groups, attr in libparse.walk(lib):
        w = "/".join(libcompare.label(g) for g in groups[1:]) + "/" + attr.name
        if w == where and attr.name == name:
            return attr
    raise KeyError(where)


def edit(text, where, name, k, j, value):
    lib = libparse.parse(text)
    return libparse.replace_number(text, find_attr(lib, where, name), k, j, value)


def run_case(work, tag, ref_text, cand_text, expect_fail, kind, where, pos):
    work.mkdir(parents=True, exist_ok=True)
    r, c = work / f"{tag}.ref.lib", work / f"{tag}.cand.lib"
    r.write_text(ref_text)
    c.write_text(cand_text)
    p = subprocess.run([sys.executable, str(HERE / "libcompare.py"), str(r), str(c)],
                       capture_output=True, text=True)
    diffs = [ln for ln in p.stdout.splitlines() if ln.startswith("DIFF ")]
    if expect_fail:
        want = f"DIFF {kind} {where}{pos}:"
        ok = p.returncode == 1 and len(diffs) == 1 and diffs[0].startswith(want)
        why = diffs[0] if diffs else (p.stdout.strip().splitlines() or ["(no output)"])[-1]
    else:
        ok = p.returncode == 0 and not diffs
        why = (p.stdout.strip().splitlines() or ["(no output)"])[-1]
        if diffs:
            why = diffs[0]
    got = "FAIL" if p.returncode else "PASS"
    print(f"{'ok ' if ok else 'BAD'} {tag}: expect {'FAIL' if expect_fail else 'PASS'}, "
          f"got {got}: {why}")
    return ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--work", default="build/char/edges")
    a = ap.parse_args()
    work = Path(a.work)
    texts = {p: Path(p).read_text() for p in a.libs}
    allv = []
    for p in a.libs:
        allv += [(p,) + e for e in entries(p)]
    ncases = bad = 0
    for kind, floor in libcompare.FLOOR.items():
        mine = [e for e in allv if e[1] == kind]
        if not mine:
            print(f"BAD no {kind} entries in {a.libs}")
            bad += 1
            continue
        # relative: the largest entry
        p, _, where, pos, k, j, v, name = max(mine, key=lambda e: abs(e[6]))
        if libcompare.REL * 0.99 * abs(v) <= floor:
            print(f"BAD {kind}: largest entry {v} too small for a relative case")
            bad += 1
        for f, fail in ((+0.0101, True), (-0.0101, True), (+0.0099, False), (-0.0099, False)):
            ncases += 1
            cand = edit(texts[p], where, name, k, j, v * (1 + f))
            tag = f"{kind}_rel_{'+' if f > 0 else '-'}{abs(f) * 100:.2f}pct"
            bad += not run_case(work, tag, texts[p], cand, fail, kind, where, pos)
        # absolute: the smallest non-zero entry
        small = [e for e in mine if e[6] != 0]
        p, _, where, pos, k, j, v, name = min(small, key=lambda e: abs(e[6]))
        ref = texts[p]
        if libcompare.REL * abs(v) >= 0.5 * floor:
            v = 10 * floor
            ref = edit(ref, where, name, k, j, v)
            print(f"    {kind}: smallest entry set to {v:g} in both copies (synthetic)")
        for f, fail in ((+1.02, True), (-1.02, True), (+0.98, False), (-0.98, False)):
            ncases += 1
            cand = edit(ref, where, name, k, j, v + f * floor)
            tag = f"{kind}_abs_{'+' if f > 0 else '-'}{abs(f):.2f}floor"
            bad += not run_case(work, tag, ref, cand, fail, kind, where, pos)
    print(f"EDGES {ncases} cases, {bad} wrong")
    sys.exit(1 if bad or ncases == 0 else 0)


if __name__ == "__main__":
    main()
