#!/usr/bin/env python3
"""The width trade of the router's objective (tech/TEMPLATE.md, "Objective": width first):
the extracted delay of the layout bract chooses next to the best layout one site wider.

    trade.py run -o OUT.md [--mag DIR] [--pex DIR] [CELL...]   extract, simulate; write the table
    trade.py compare DERIVED COMMITTED               fail unless COMMITTED equals DERIVED
    trade.py cells                                   the cells of `run` without CELL (for make)

Per cell (default: CELLS below): bract's layout as `make mags` wrote it (--mag, the least width
that routes; its width from FIXED_BBOX) and `bract cell --sites n+1`, each extracted with R and C
(extract/pex.py). The chosen layout's extraction is the library's own, made once by `make pex`
from the same .mag (--pex, build/pex); only the wider layout is extracted here. Every input arc, with every side-input vector that makes the output follow
the input (from the cell's declaration, scripts/cells.py), is simulated on the bench of
reports/library.md (extract/compare.py: one deck per layout; slew, load and options from
extract/compare.toml) at the corner CORNER, both edges; delay is 50 % in to 50 % out. The
table gives the width, the output node's extracted capacitance of its wiring (every capacitor
on it in the C-only netlist; the junctions are in the device models), the mean delay and the
worst arc.
Deterministic (bract, Magic's sorted netlists and ngspice are), so CI compares it exactly.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bractkit  # noqa: E402
import cells  # noqa: E402  (the declarations: pins, arcs, side vectors)
import compare  # noqa: E402  (the bench: deck, ngspice run, settle guard)
import spicenet  # noqa: E402

ROOT = bractkit.ROOT
CELLS = ("AOI21_X1", "OAI21_X1")   # the central cells whose width target is not met
CORNER = "tt_025C_1v80"   # its slew and load: extract/compare.toml


def mag_sites(mag, cell):
    """Width in sites of a .mag from its FIXED_BBOX."""
    t = bractkit.tech()
    m = re.search(r"^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+$", (Path(mag) / f"{cell}.mag").read_text(), re.M)
    if not m:
        sys.exit(f"FAIL trade {cell}: {mag}/{cell}.mag has no FIXED_BBOX")
    um = (int(m.group(2)) - int(m.group(1))) / t["process"]["magic_units_per_um"]
    sites = round(um / t["template"]["site"])
    if abs(sites * t["template"]["site"] - um) > 1e-9:
        sys.exit(f"FAIL trade {cell}: {mag}/{cell}.mag is {um} um wide, not whole sites")
    return sites


def bract_wider(cell, out, sites):
    cmd = [str(ROOT / "target" / "release" / "bract"), "cell", str(ROOT / "cells" / f"{cell}.spice"), "-o", str(out),
           "--sites", str(sites)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode or f"sites={sites} " not in r.stdout:
        sys.exit(f"FAIL trade {cell}: bract {' '.join(cmd[2:])}: {r.stderr.strip() or r.stdout.strip()}")


def pex(cell, src, out):
    r = subprocess.run([sys.executable, str(ROOT / "extract" / "pex.py"), cell, "--src", str(src), "--out", str(out),
                        "--schematic", str(ROOT / "cells" / f"{cell}.spice")], capture_output=True, text=True)
    if r.returncode:
        sys.exit(f"FAIL trade {cell}: pex: {(r.stdout + r.stderr).strip()[-400:]}")
    return Path(out) / f"{cell}.spice", Path(out) / f"{cell}.conly.spice"


def out_cap_ff(conly, cell, out):
    sub = spicenet.subckts(conly)[cell]
    total = 0.0
    for e in sub["elements"]:
        if e[0][:1] in "cC" and out in (e[1], e[2]):
            v = e[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(v[-1], 1.0)
            total += float(v.rstrip("fap")) * scale
    return total * 1e15


def measure(cell, mag, work, pexdir):
    decl = cells.by_name(cell)
    out = decl.output
    if not compare.arcs(decl):
        sys.exit(f"FAIL trade {cell}: no sensitized arc")
    n = mag_sites(mag, cell)
    bract_wider(cell, work / "wider", n + 1)

    def layout(tag, lay, sites):
        if tag == "chosen":
            net, conly = Path(pexdir) / f"{cell}.spice", Path(pexdir) / f"{cell}.conly.spice"
            for f in (net, conly):
                if not f.exists():
                    sys.exit(f"FAIL trade {cell}: {f} does not exist (make pex)")
                if f.stat().st_mtime < (Path(lay) / f"{cell}.mag").stat().st_mtime:
                    sys.exit(f"FAIL trade {cell}: {f} is older than {lay}/{cell}.mag (make pex)")
        else:
            net, conly = pex(cell, lay, work / f"pex_{sites}")
        # the library bench (extract/compare.py); one deck per layout, as both define .subckt <cell>
        r = compare.bench(CORNER, [(decl, cell, net)], work / f"sim_{sites}")[cell]
        ds = []
        for a in r["arcs"]:
            # the output rises on the input's rise when the function says so at that side vector
            up = decl.value({**a["side"], a["pin"]: 1})
            ds += [{"tpd": a["t_rise"] if up else a["t_fall"], "arc": a, "edge": "in rise"},
                   {"tpd": a["t_fall"] if up else a["t_rise"], "arc": a, "edge": "in fall"}]
        if any(d["tpd"] <= 0 for d in ds):
            sys.exit(f"FAIL trade {cell}: a non-positive delay {ds}")
        # the slowest edge, by the library bench's own choice of the slowest (compare.worst_arc,
        # whose order cases are 30-extract-sim `compare worst arc`)
        worst = compare.worst_arc(ds)
        return (cell, tag, sites, out_cap_ff(conly, cell, out), sum(d["tpd"] for d in ds) / len(ds),
                worst["tpd"], f"{worst['arc']['pin']} {worst['edge']} ({compare.label(worst['arc']['side'])})",
                len(ds))
    with ThreadPoolExecutor(max_workers=2) as ex:
        return list(ex.map(lambda j: layout(*j), (("chosen", Path(mag), n),
                                                   ("one site wider", work / "wider", n + 1))))


def table(cells, mag, work, pexdir):
    site = bractkit.tech()["template"]["site"]
    cc = compare.conf()["corner"][CORNER]
    lines = ["# The width trade: chosen layout against one site wider", "",
             "Written by `make trade-report` (extract/trade.py); do not edit. CI writes it again",
             "(`make trade`) and compares. The router puts width first (tech/TEMPLATE.md, \"Objective\");",
             "this is what that costs or saves in delay. Each layout is extracted with R and C",
             "(extract/pex.py) and every sensitized arc simulated on the bench of reports/library.md",
             f"(extract/compare.py) at {CORNER}: input slew (20-80 %) {cc['slew_s'] * 1e12:g} ps, "
             f"load {cc['load_f'] * 1e15:g} fF,",
             "delay 50 % to 50 %, both edges.", "",
             "| cell | layout | width | output wiring C | mean delay | worst delay | worst arc | edges |",
             "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for cell, tag, sites, cap, mean, worst, arc, n in measure(c, mag, work / c, pexdir):
            lines.append(f"| {cell} | {tag} | {sites * site:.2f} um ({sites} sites) | {cap:.2f} fF | "
                         f"{mean * 1e12:.1f} ps | {worst * 1e12:.1f} ps | {arc} | {n} |")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("-o", required=True)
    r.add_argument("--mag", default=str(ROOT / "build" / "mag"), help="the layouts of `make mags`")
    r.add_argument("--pex", default=str(ROOT / "build" / "pex"),
                   help="their extraction by `make pex` (the chosen layouts' netlists)")
    r.add_argument("cells", nargs="*")
    sub.add_parser("cells")
    c = sub.add_parser("compare")
    c.add_argument("derived")
    c.add_argument("committed")
    a = ap.parse_args()
    if a.cmd == "cells":
        print(" ".join(CELLS))
        return
    if a.cmd == "compare":
        bractkit.same_report(a.derived, a.committed, "trade", "trade-report")
        return
    bractkit.require_kit()
    work = Path(os.environ.get("TRADE_OUT", ROOT / "build" / "trade"))
    text = table(a.cells or CELLS, a.mag, work, a.pex)
    Path(a.o).parent.mkdir(parents=True, exist_ok=True)
    Path(a.o).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
