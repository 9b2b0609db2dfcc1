#!/usr/bin/env python3
"""Damage case of the extraction: the characterizer's input netlist with every parasitic
capacitor dropped must give a Liberty that the independent bench fails, because the bench
simulates its OWN extraction of the layout (bench/ind/extract.py), not that netlist.

    pex_damage.py --cell NAND2_X1 --corner tt_025C_1v80 --lib lib/bract__tt_025C_1v80.lib \
        [--netlist build/pex/NAND2_X1.spice] [--lef lib/bract.lef] [--work build/indep/pexdamage]

1. Baseline: the bench on LIB (only CELL) must pass; else the case proves nothing.
2. The damaged netlist: NETLIST (made by extract/pex.py, what char/ characterises) with
   every capacitor line of the subcircuit dropped (the count and total are printed).
3. The characterizer's own tools make a Liberty of it: char/characterize.py on the damaged
   netlist, char/liberty.py into the work folder (the bench only runs them: it shares no
   code with them).
4. The bench on that Liberty (only CELL) must exit non-zero with FAIL lines of the cell's
   delays for the named reason, the Liberty optimistic: the simulation above it
   (`cell_(rise|fall)[...] ... OUT:above:`). The lines are printed, with a count of the
   delay and transition entries that fail and on which side.
Ends with `PEX_DAMAGE caught` (exit 0) or `PEX_DAMAGE not caught: why` (exit 1).
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
PY = sys.executable
REASON = r"cell_(rise|fall)\[.*OUT:above:"


def run(cmd, log):
    r = subprocess.run([str(x) for x in cmd], capture_output=True, text=True, cwd=ROOT)
    out = r.stdout + r.stderr
    Path(log).write_text(out)
    return r.returncode, out


def drop_caps(src, dst, cell):
    """Every C line inside `.subckt cell` dropped; returns (count, total farad)."""
    lines, keep, inside, n, tot = Path(src).read_text().splitlines(), [], False, 0, 0.0
    for ln in lines:
        f = ln.split()
        if f and f[0].lower() == ".subckt" and len(f) > 1 and f[1] == cell:
            inside = True
        elif f and f[0].lower() == ".ends":
            inside = False
        if inside and f and f[0][:1] in "Cc" and len(f) >= 4:
            n += 1
            m = re.match(r"([-+\d.eE]+)([fpnu]?)", f[3])
            if m:
                tot += float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
                                            "": 1.0}[m.group(2)]
            continue
        keep.append(ln)
    Path(dst).write_text("\n".join(keep) + "\n")
    return n, tot


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="NAND2_X1")
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--lib", required=True, help="the committed Liberty of the corner")
    ap.add_argument("--netlist", help="the characterizer's input (default build/pex/CELL.spice)")
    ap.add_argument("--lef", default=str(ROOT / "lib" / "bract.lef"))
    ap.add_argument("--points", default=None, help="indep.py --points (default indep.toml)")
    ap.add_argument("--work", default=str(ROOT / "build" / "indep" / "pexdamage"))
    a = ap.parse_args()
    sys.path.insert(0, str(ROOT / "scripts"))
    import bractkit
    bractkit.require_kit()
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    net = Path(a.netlist or ROOT / "build" / "pex" / f"{a.cell}.spice")
    if not net.exists():
        print(f"PEX_DAMAGE not caught: {net} does not exist (make pex)")
        return 1
    pts = ["--points", a.points] if a.points else []

    def bench(lib, tag):
        return run([PY, HERE / "indep.py", *pts, "--cells", a.cell, "--work", work / tag,
                    lib], work / f"{tag}.log")

    rc, out = bench(Path(a.lib).resolve(), "base")
    tail = [ln for ln in out.splitlines() if ln.startswith("INDEP_")]
    print(f"baseline {a.lib} ({a.cell}): exit {rc}; {'; '.join(tail)}")
    if rc != 0:
        print("PEX_DAMAGE not caught: the undamaged Liberty fails the bench; the case would "
              f"prove nothing (see {work}/base.log)")
        return 1
    bad = work / f"{a.cell}.nocap.spice"
    n, tot = drop_caps(net, bad, a.cell)
    print(f"damaged netlist {bad}: {net} less its {n} capacitors ({tot * 1e15:.4g} fF)")
    if n == 0:
        print("PEX_DAMAGE not caught: the netlist has no capacitor to drop")
        return 1
    cdir = work / "char" / a.corner
    cdir.mkdir(parents=True, exist_ok=True)
    rc, out = run([PY, ROOT / "char" / "characterize.py", "--corner", a.corner, "--cell", a.cell,
                   "--netlist", bad, "--out", cdir / f"{a.cell}.json",
                   "--work", work / "char_work"], work / "characterize.log")
    if rc != 0:
        print(f"PEX_DAMAGE not caught: char/characterize.py failed (exit {rc}): "
              f"{out.strip().splitlines()[-1:]}")
        return 1
    lib = work / f"bract__{a.corner}.lib"
    rc, out = run([PY, ROOT / "char" / "liberty.py", "--corner", a.corner, "--char", cdir,
                   "--cells", a.cell, "--lef", a.lef, "--out", lib], work / "liberty.log")
    if rc != 0 or not lib.exists():
        print(f"PEX_DAMAGE not caught: char/liberty.py failed (exit {rc}): "
              f"{out.strip().splitlines()[-1:]}")
        return 1
    print(f"Liberty of the damaged netlist (char/characterize.py, char/liberty.py): {lib}")
    rc, out = bench(lib, "damaged")
    fails = [ln for ln in out.splitlines() if ln.startswith("FAIL")]
    hits = [ln for ln in fails if re.search(REASON, ln)]
    side = {}
    for ln in fails:
        m = re.search(r" (cell_rise|cell_fall|rise_transition|fall_transition)\[.*(OUT:\w+)", ln)
        if m:
            side[(m.group(1), m.group(2))] = side.get((m.group(1), m.group(2)), 0) + 1
    print(f"bench on it: exit {rc}, {len(fails)} FAIL lines; " +
          ", ".join(f"{k} {s} x{v}" for (k, s), v in sorted(side.items())))
    for ln in hits[:4]:
        print(f"   {ln}")
    caps = [ln for ln in fails if re.search(r" capacitance: ", ln)]
    for ln in caps[:2]:
        print(f"   {ln}")
    if rc != 0 and hits:
        print(f"PEX_DAMAGE caught: {len(hits)} delay entries of {a.cell} fail with the "
              "simulation of the layout above the Liberty (the Liberty optimistic)")
        return 0
    print(f"PEX_DAMAGE not caught: no FAIL line matching /{REASON}/ (exit {rc}; "
          f"see {work}/damaged.log)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
