#!/usr/bin/env python3
"""Convergence check of the characterization decks.

    convergence.py --cells INV_X1 --pex build/pex [--work DIR] [--jobs 2]

For every corner and cell, the four extreme table points (smallest and
largest slew x smallest and largest load) are characterized twice: with the
deck's tolerances and with every tolerance and step limit ten times tighter.
They must agree:
  delay, transition: within 0.5% or 0.5 ps;
  internal energy:   within 0.5% of the energy the edge draws in all,
                     |E_internal| + C_load * vdd^2 (the internal part is a
                     small difference of large charges at big loads);
  pin capacitance:   within 0.5%;  leakage: within 0.1% (DC).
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

TIGHT = 10.0


def run(job):
    corner, cell, netlist, out, tight = job
    r = subprocess.run([sys.executable, str(HERE / "characterize.py"), "--corner", corner,
                        "--cell", cell, "--netlist", str(netlist), "--out", str(out),
                        "--points", "edges", "--tight", str(tight)],
                       capture_output=True, text=True)
    return job, r


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", nargs="+", default=["INV_X1"])
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--work", default="build/char/converge")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    bractkit.require_kit()
    work = Path(a.work)
    jobs = []
    for c in charlib.config()["corner"]:
        for cell in a.cells:
            net = Path(a.pex) / f"{cell}.spice"
            for t in (1.0, TIGHT):
                jobs.append((c["name"], cell, net, work / f"t{t:g}" / c["name"] / f"{cell}.json", t))
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        done = list(ex.map(run, jobs))
    faults, npts = [], 0
    for (corner, cell, net, out, t), r in done:
        if r.returncode != 0:
            faults.append(f"{corner} {cell} tight={t:g}: characterize failed: "
                          f"{(r.stdout + r.stderr).strip()[-300:]}")
    if not faults:
        for c in charlib.config()["corner"]:
            vdd = c["vdd"]
            for cell in a.cells:
                base = json.loads((work / "t1" / c["name"] / f"{cell}.json").read_text())
                fine = json.loads((work / f"t{TIGHT:g}" / c["name"] / f"{cell}.json").read_text())
                worst = {}
                for k, tb in base["tables"].items():
                    tf = fine["tables"][k]
                    for i, row in enumerate(tb):
                        for j, x in enumerate(row):
                            if x is None:
                                continue
                            y = tf[i][j]
                            npts += 1
                            if k.endswith("_power"):
                                scale = abs(y) + base["index_2_pf"][j] * vdd * vdd
                                lim = 0.005 * scale
                            else:
                                lim = max(0.005 * abs(y), 0.0005)
                            err = abs(x - y)
                            worst[k] = max(worst.get(k, 0.0), err / lim)
                            if err > lim:
                                faults.append(f"{c['name']} {cell} {k}[{i}][{j}]: {x:.7g} vs "
                                              f"tight {y:.7g} (limit {lim:.3g})")
                for k in ("rise_capacitance_pf", "fall_capacitance_pf"):
                    x, y = base[k], fine[k]
                    worst[k] = abs(x - y) / (0.005 * abs(y))
                    if abs(x - y) > 0.005 * abs(y):
                        faults.append(f"{c['name']} {cell} {k}: {x:.7g} vs tight {y:.7g}")
                for st, x in base["leakage_nw"].items():
                    y = fine["leakage_nw"][st]
                    if abs(x - y) > 0.001 * abs(y):
                        faults.append(f"{c['name']} {cell} leakage {st}: {x:.7g} vs tight {y:.7g}")
                print(f"{c['name']} {cell}: worst error / limit: " +
                      ", ".join(f"{k} {v:.2f}" for k, v in sorted(worst.items())))
    for f in faults:
        print("FAULT", f)
    print(f"CONVERGE {npts} points, {len(faults)} faults")
    sys.exit(1 if faults or npts == 0 else 0)


if __name__ == "__main__":
    main()
