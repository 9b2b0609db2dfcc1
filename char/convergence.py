#!/usr/bin/env python3
"""Convergence check of the characterization decks.

    convergence.py --cells INV_X1 --pex build/pex [--work DIR] [--jobs 2]

For every corner and cell, the four extreme table points (smallest and
largest slew x smallest and largest load) are characterized twice: with the
deck's tolerances and with every tolerance and step limit ten times tighter.
They must agree:
  delay, transition: within 0.5% or 0.5 ps;
  internal energy:   within 0.5% of |E_internal| plus 1e-3 of the charge the
                     edge moves through the supply, (C_in + C_load') * vdd^2,
                     C_load' = C_load on a rising output and 0 on a falling one
                     (char/POWER.md: the convention's integration tolerance; the
                     internal part is a small difference of large charges at big
                     loads);
  pin capacitance:   within 0.5%;  leakage: within 0.1% (DC).
The gate's own edge cases run on each corner's tight record: one value moved to 1.02x
its limit (either sign) must fail, to 0.98x must pass, for each kind.

A cell whose values at a corner move past these limits is a row of UNMET.md (--unmet),
`char convergence CELL CORNER` (scripts/unmet.py; its faults are then printed as LISTED and
not counted). A fault whose cell and corner are not listed fails; so does a listed cell and
corner that converges, a listed row for a cell or corner this run does not hold, a row
`char convergence ...` that is not one cell and one corner, and a list that cannot be read.
--judge reads the records of an earlier run in --work instead of simulating (the row gate's
cases, tests/plan.d/40-char.txt).
Prints CONVERGE <points> <faults>; exit 1 on any fault.
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import bractkit  # noqa: E402
import charlib  # noqa: E402
import unmet  # noqa: E402

TIGHT = 10.0


def run(job):
    corner, cell, netlist, out, tight = job
    r = subprocess.run([sys.executable, str(HERE / "characterize.py"), "--corner", corner,
                        "--cell", cell, "--netlist", str(netlist), "--out", str(out),
                        "--points", "edges", "--tight", str(tight)],
                       capture_output=True, text=True)
    return job, r


POWER_INT_TOL = charlib.ENERGY["int_tol"]   # char/power.toml: int_tol of the charges the window moves


def limits(rec, k, i, j, ref, cin_pf=0.0):
    """Allowed |base - tight| for one measured value (cin_pf: the arc's input capacitance,
    for an energy)."""
    if k.endswith("_power"):
        load = rec["index_2_pf"][j] if k == "rise_power" else 0.0
        return 0.005 * abs(ref) + POWER_INT_TOL * (cin_pf + load) * rec["vdd"] ** 2
    if k.endswith("_capacitance_pf"):
        return 0.005 * abs(ref)
    if k == "leakage":
        return 0.001 * abs(ref)
    return max(0.005 * abs(ref), 0.0005)


def compare(base, fine):
    """(faults, worst error/limit per kind, count) of base against the tight run."""
    faults, worst, n = [], {}, 0
    tag = f"{base['corner']} {base['cell']}"

    def one(k, where, x, y, lim):
        nonlocal n
        n += 1
        worst[k] = max(worst.get(k, 0.0), abs(x - y) / lim)
        if abs(x - y) > lim:
            faults.append(f"{tag} {k}{where}: {x:.7g} vs tight {y:.7g} (limit {lim:.3g})")

    for ab, af in zip(base["arcs"], fine["arcs"], strict=True):
        arc = f" {ab['pin']} ({ab['side'] or 'no side inputs'})"
        cin = max(af["rise_capacitance_pf"], af["fall_capacitance_pf"])
        for k, tb in ab["tables"].items():
            for i, row in enumerate(tb):
                for j, x in enumerate(row):
                    if x is not None:
                        y = af["tables"][k][i][j]
                        one(k, f"{arc}[{i}][{j}]", x, y, limits(fine, k, i, j, y, cin))
        for k in ("rise_capacitance_pf", "fall_capacitance_pf"):
            one(k, arc, ab[k], af[k], limits(fine, k, 0, 0, af[k]))
    for st, x in base["leakage_nw"].items():
        y = fine["leakage_nw"][st]
        one("leakage", f" {st}", x, y, limits(fine, "leakage", 0, 0, y))
    return faults, worst, n


def selftest(rec):
    """Edge cases of this gate on a real record (its last arc): one value moved to
    1.02 x its limit must fail (both signs), to 0.98 x must pass; per kind."""
    ok = True
    i, j = 6, 0
    cases = [("cell_rise", "table"), ("rise_transition", "table"), ("rise_power", "table"),
             ("fall_power", "table"), ("rise_capacitance_pf", "cap"), ("leakage", "leak")]
    for k, how in cases:
        for f, fail in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
            base = json.loads(json.dumps(rec))
            if how == "table":
                tb = base["arcs"][-1]["tables"][k]
                ii, jj = [(a, b) for a in range(len(tb)) for b in range(len(tb[a]))
                          if tb[a][b] is not None][0]
                y = rec["arcs"][-1]["tables"][k][ii][jj]
                a = rec["arcs"][-1]
                cin = max(a["rise_capacitance_pf"], a["fall_capacitance_pf"])
                tb[ii][jj] = y + f * limits(rec, k, ii, jj, y, cin)
            elif how == "cap":
                y = rec["arcs"][-1][k]
                base["arcs"][-1][k] = y + f * limits(rec, k, i, j, y)
            else:
                st = sorted(rec["leakage_nw"])[0]
                y = rec["leakage_nw"][st]
                base["leakage_nw"][st] = y + f * limits(rec, k, i, j, y)
            faults, _, _ = compare(base, rec)
            right = (len(faults) == 1 and k in faults[0]) if fail else not faults
            ok &= right
            print(f"EDGE {'ok ' if right else 'BAD'} {k} moved {f:+.2f} x limit: expect "
                  f"{'FAIL' if fail else 'PASS'}: {faults[0] if faults else 'no fault'}")
    return ok


def listed(path, cells, corners):
    """({(cell, corner)} of UNMET.md's `char convergence CELL CORNER` rows, faults): a row
    that is not one cell and one corner, or names a cell or corner this run does not hold,
    and a list that cannot be read are faults."""
    t = unmet.table(path)
    if t is None:
        return set(), [f"{path}: the list of unmet figures does not exist"]
    rows, bad = t
    faults = [f"{path} line {n}: {why}" for n, why in bad]
    out = set()
    for n, name in rows:
        if not name.startswith("char convergence "):
            continue
        m = unmet.CONVERGE_ROW.match(name)
        if not m:
            faults.append(f"{path} line {n}: {name!r} is not `char convergence CELL CORNER`")
        elif m.group(1) not in cells or m.group(2) not in corners:
            faults.append(f"{path} line {n}: {name!r}: this run holds the cells "
                          f"{' '.join(cells)} at {' '.join(corners)}")
        else:
            out.add((m.group(1), m.group(2)))
    return out, faults


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--work", default="build/char/converge")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--unmet", default=str(bractkit.ROOT / "UNMET.md"))
    ap.add_argument("--judge", action="store_true",
                    help="judge the records already in --work, no simulation")
    a = ap.parse_args()
    work = Path(a.work)
    corners = [c["name"] for c in charlib.config()["corner"]]
    faults, npts = [], 0
    if not a.judge:
        bractkit.require_kit()
        jobs = []
        for corner in corners:
            for cell in a.cells:
                net = Path(a.pex) / f"{cell}.spice"
                for t in (1.0, TIGHT):
                    jobs.append((corner, cell, net, work / f"t{t:g}" / corner / f"{cell}.json", t))
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            done = list(ex.map(run, jobs))
        for (corner, cell, net, out, t), r in done:
            if r.returncode != 0:
                faults.append(f"{corner} {cell} tight={t:g}: characterize failed: "
                              f"{(r.stdout + r.stderr).strip()[-300:]}")
    known, row_faults = listed(a.unmet, a.cells, corners)
    faults += row_faults
    recs = []
    if not faults:
        for corner in corners:
            for cell in a.cells:
                paths = [work / f"t{t:g}" / corner / f"{cell}.json" for t in (1.0, TIGHT)]
                miss = [str(p) for p in paths if not p.is_file()]
                if miss:
                    faults.append(f"{corner} {cell}: no record {' '.join(miss)}")
                    continue
                base, fine = (json.loads(p.read_text()) for p in paths)
                f, worst, n = compare(base, fine)
                npts += n
                recs.append(fine)
                print(f"{corner} {cell}: worst error / limit: " +
                      ", ".join(f"{k} {v:.2f}" for k, v in sorted(worst.items())))
                if (cell, corner) in known:
                    if f:
                        for x in f:
                            print(f"LISTED {x}")
                        print(f"LISTED {cell} {corner}: {len(f)} values past the limits, listed "
                              f"in {a.unmet} as `char convergence {cell} {corner}`")
                    else:
                        faults.append(f"{cell} {corner}: converged, but {a.unmet} lists "
                                      f"`char convergence {cell} {corner}`")
                elif f:
                    faults += f
                    faults.append(f"{cell} {corner}: {len(f)} values past the limits, not listed "
                                  f"in {a.unmet} (`char convergence {cell} {corner}`)")
    for rec in recs:   # every corner: at 1.8 V the [0][0] entries sit on the 0.5 ps floor
        if not selftest(rec):
            faults.append(f"{rec['corner']}: the gate's edge cases went wrong (see EDGE lines)")
    charlib.finish(faults, f"CONVERGE {npts} points, {len(faults)} faults", npts)


if __name__ == "__main__":
    main()
