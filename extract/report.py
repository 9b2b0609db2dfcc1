#!/usr/bin/env python3
"""Write reports/inv_x1.md: INV_X1 next to sky130_fd_sc_hs__inv_1.

    report.py [-o reports/inv_x1.md]

Area from the layouts (build/mag/INV_X1.mag FIXED_BBOX; the kit cell's LEF
SIZE); delay and energy per transition of both extracted (R+C) netlists on
one bench (extract/compare.py) at tt 25 C 1.8 V and 0.3 V; the layout time
and the solver time of `bract cell` (its stdout line
`bract: <CELL> width_um=.. solver_ms=..`, and the wall time of the run).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import compare  # noqa: E402
import figures  # noqa: E402

ROOT = bractkit.ROOT


def bract_cell(cell):
    exe = ROOT / "target" / "release" / "bract"
    if not exe.exists():
        sys.exit(f"FAIL report: {exe} does not exist (make tool)")
    with tempfile.TemporaryDirectory() as d:
        t0 = time.monotonic()
        r = subprocess.run([str(exe), "cell", str(ROOT / "cells" / f"{cell}.spice"), "-o", d],
                           capture_output=True, text=True)
        wall = time.monotonic() - t0
    m = re.search(r"^bract: %s width_um=(\S+) .*?solver_ms=(\d+).*$" % cell, r.stdout, re.M)
    if r.returncode != 0 or not m:
        sys.exit(f"FAIL report: `bract cell` gave no `bract: {cell} width_um=.. solver_ms=..` "
                 f"line (exit {r.returncode}): {(r.stdout + r.stderr).strip()[:300]}")
    return float(m.group(1)), int(m.group(2)), wall, m.group(0)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-o", "--out", default=str(ROOT / "reports" / "inv_x1.md"))
    ap.add_argument("--compare", nargs=2, metavar=("DERIVED", "COMMITTED"),
                    help="no simulation: fail unless COMMITTED has DERIVED's figures")
    a = ap.parse_args()
    if a.compare:
        return compare_reports(Path(a.compare[0]), Path(a.compare[1]))
    bractkit.require_kit()
    t = bractkit.tech()
    row = t["template"]["row"]
    upu = t["process"]["magic_units_per_um"]
    w = figures.mag_width(ROOT / "build" / "mag" / "INV_X1.mag", upu)
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kw = figures.lef_width(flow / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef",
                           "sky130_fd_sc_hs__inv_1")
    bw, solver_ms, wall, line = bract_cell("INV_X1")
    res = {c: compare.measure(c) for c in ("tt_025C_1v80", "tt_025C_0v30")}
    ours, kit = "INV_X1", "sky130_fd_sc_hs__inv_1"

    def t_fmt(s):
        return f"{s * 1e12:.1f} ps" if s < 1e-9 else f"{s * 1e6:.3f} us"

    def e_fmt(j):
        return f"{j * 1e15:.2f} fJ" if abs(j) >= 1e-15 else f"{j * 1e18:.1f} aJ"

    L = ["# INV_X1 next to sky130_fd_sc_hs__inv_1",
         "",
         "Written by `make report` (extract/report.py); do not edit. Both cells are extracted",
         "from layout with Magic (R and C, extresist; extract/pex.tcl): ours from",
         "build/mag/INV_X1.mag, the kit's from the sky130hs GDS (comparison only). Same bench",
         "for both (extract/compare.toml): linear input ramp, capacitive load, one supply per",
         "cell. Delay: input 50 % to output 50 %. Energy per transition: energy drawn from",
         "VPWR over the edge less static leakage, mean of the rising and falling output edge",
         "(includes the load's share; the falling output edge is slightly negative: the",
         "rising input returns charge to VPWR through the pFET's gate capacitance).",
         "",
         "## Area",
         "",
         "| cell | width | height | area |",
         "|---|---|---|---|",
         f"| {ours} | {w:.2f} um | {row:.2f} um | {w * row:.4f} um^2 |",
         f"| {kit} | {kw:.2f} um | {row:.2f} um | {kw * row:.4f} um^2 |",
         "",
         f"INV_X1 is {w / kw * 100:.0f} % of inv_1's area ({round(w / t['template']['site'])} sites).",
         ""]
    for c, r in res.items():
        o, k = r[ours], r[kit]
        L += [f"## {c}: {o['process']}, {o['temp']:g} C, {o['vdd']:g} V; input slew (20-80 %) "
              f"{t_fmt(o['slew'])}, load {o['load'] * 1e15:g} fF",
              "",
              "| cell | fall delay | rise delay | mean delay | energy/transition "
              "(rise, fall) |",
              "|---|---|---|---|---|"]
        for name, x in ((ours, o), (kit, k)):
            L.append(f"| {name} | {t_fmt(x['tf'])} | {t_fmt(x['tr'])} | {t_fmt(x['tpd'])} | "
                     f"{e_fmt(x['e'])} ({e_fmt(x['e_rise'])}, {e_fmt(x['e_fall'])}) |")
        L += ["", f"INV_X1 / inv_1: delay {o['tpd'] / k['tpd']:.3f}, energy {o['e'] / k['e']:.3f}.",
              ""]
    L += ["## Layout and solver time",
          "",
          f"`bract cell cells/INV_X1.spice` printed `{line}`;",
          f"the whole run (netlist to .mag) took {wall * 1000:.0f} ms wall, of which the",
          f"placement solver {solver_ms} ms. Width from the run: {bw:.2f} um.",
          ""]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(L))
    print("\n".join(L))
    print(f"REPORT_WRITTEN {a.out}")
    return 0


# The times of the last section differ run to run; every figure above it is
# from deterministic extraction and simulation, so it must match the text.
TIMES = "## Layout and solver time"


def figures_part(lines):
    return lines[:lines.index(TIMES)] if TIMES in lines else lines


def compare_reports(derived, ref):
    old = figures_part(ref.read_text().split("\n"))
    new = figures_part(derived.read_text().split("\n"))
    diff = [f"  committed: {o}\n  derived:   {n}" for o, n in zip(old, new) if o != n]
    if len(old) != len(new):
        diff.append(f"  {len(old)} lines committed, {len(new)} derived")
    if diff:
        print(f"FAIL report: {ref} is stale against the derived figures "
              f"(`make update-lib` rewrites it):\n" + "\n".join(diff))
        return 1
    print(f"REPORT_OK {ref} has the derived figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
