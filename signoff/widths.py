#!/usr/bin/env python3
"""Cell widths of the library's logic cells and the router's proof case, next to the nearest hs cell.

    widths.py run CELL... [--status DIR]   lay out each cell (cached), print ROUTED / NOROUTE
    widths.py netlist CELL...              print each cell's netlist (from the repo root)
    widths.py table -o OUT.md              write the width table (reports/widths.md)
    widths.py compare DERIVED COMMITTED    fail unless COMMITTED equals DERIVED

Every cell goes through `bract cell NETLIST -o $RT_OUT/mag` from the repo root, alone. bract's
search stops by counts (tech/sky130_hs.toml [route], or the template $BRACT_TECH names); no
time limit is set here. Its contract: on success exit 0, one stdout line
`bract: <CELL> width_um=<w> sites=<n> solver_ms=<ms> ...` and <CELL>.mag written; on failure one
stderr line naming the cell, exit 1, nothing written. A failure that keeps that contract is the
answer "does not route within" the counts: a result, recorded as such. Anything else stops this
script with `FAIL widths: ...`: a kill by any signal (a crash, or a wall-clock limit set from
outside, such as `timeout` or a CI job's limit: no result either way), another exit status, a
missing or malformed line, a .mag whose FIXED_BBOX disagrees with width_um or sites.
A result is kept in $RT_OUT/runs/<CELL>.json (default build/route; the layout in $RT_OUT/mag)
and reused while the bract binary ($BRACT), the netlist and the template are unchanged (sha256
of each).

Targets (the figures check, extract/figures.py, holds them against UNMET.md):
  library cells (cells/, logic and tie):  width <= n sites (site width from tech/sky130_hs.toml),
                           figure "<CELL> width <n> sites"; a cell without `*@ sites` (the tie cells):
                           width <= its hs cell's, figure "<CELL> width vs <hs cell>"
  the proof case XOR2 (tests/cases/route/; a cell the library has is proven on its own
                           schematic in cells/): width <= the nearest hs cell's LEF SIZE width, figure
                           "<CELL> width vs <hs cell>"
A cell that does not route misses its target. The hs widths are read from
$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef (a fact of the kit, comparison only).
"""
import argparse
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import cells  # noqa: E402  (the declarations: nearest kit cell, width target)
import lefread  # noqa: E402
import spicenet  # noqa: E402

ROOT = bractkit.ROOT
OUT = Path(os.environ.get("RT_OUT", ROOT / "build" / "route"))
BRACT = Path(os.environ.get("BRACT", ROOT / "target" / "release" / "bract"))

# (cell, netlist folder, nearest sky130_fd_sc_hs cell, target in sites or None: the hs width);
# the library's logic cells and tie cells as they declare themselves (scripts/cells.py), then the
# proof case (tests/cases/route/; a cell that the library has is proven on its own schematic in cells/)
CENTRAL = [(c.name, "cells", c.kit, c.sites) for c in cells.declared() if c.logic]
TIES = [(c.name, "cells", c.kit, c.sites) for c in cells.declared() if c.tie]
PROOF = [
    ("XOR2", "tests/cases/route", "sky130_fd_sc_hs__xor2_1", None),
]
ROWS = CENTRAL + TIES + PROOF     # the width table and its figures
# The router benchmark (bench/route.sh): the central cells (stage 1), NAND3_X1, AOI22_X1 and the
# proof case XOR2, a fixed set whose figures UNMET.md speaks of, whatever cells the library adds.
BENCH_MORE = ("NAND3_X1", "AOI22_X1", "XOR2")
BENCH = ([r for r in CENTRAL if cells.by_name(r[0]).stage == 1]
         + [r for c in BENCH_MORE for r in ROWS if r[0] == c])
LINE = re.compile(r"^bract: (\S+) width_um=(\S+) sites=(\d+) solver_ms=(\d+)(.*)$")


def die(msg):
    print(f"FAIL widths: {msg}", flush=True)
    sys.exit(1)


if len(BENCH) != len({r[0] for r in BENCH}) or not {c for c, *_ in BENCH} >= set(BENCH_MORE):
    die(f"the route bench must hold each of {' '.join(BENCH_MORE)} once, as a row of the width "
        f"table; it holds {' '.join(r[0] for r in BENCH)}")


def row(cell):
    for r in ROWS:
        if r[0] == cell:
            return r
    die(f"{cell} is not a row of the width table ({' '.join(r[0] for r in ROWS)})")


def figure_name(cell):
    """The figure's name, as the first column of its UNMET.md row starts."""
    c, _, hs, sites = row(cell)
    return f"{c} width {sites} sites" if sites else f"{c} width vs {hs}"


def netlist(cell):
    c, folder, _, _ = row(cell)
    return f"{folder}/{c}.spice"


def mag_width(path, upu):
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", Path(path).read_text(), re.M)
    if not m:
        die(f"no FIXED_BBOX in {path}")
    x1, _, x2, _ = map(int, m.groups())
    return (x2 - x1) / upu


def _key(cell):
    h = hashlib.sha256()
    for p in (BRACT, ROOT / netlist(cell), bractkit.TECH):
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def run(cell):
    """The layout result of one cell: {cell, routed, width_um, sites, solver_ms, row_bound_um,
    line, reason}, from the cache when its key still holds."""
    if not BRACT.exists():
        die(f"{BRACT} does not exist (make tool)")
    src = ROOT / netlist(cell)
    if not src.exists():
        die(f"no netlist {netlist(cell)}")
    runs, mags = OUT / "runs", OUT / "mag"
    runs.mkdir(parents=True, exist_ok=True)
    mags.mkdir(parents=True, exist_ok=True)
    key = _key(cell)
    cache = runs / f"{cell}.json"
    mag = mags / f"{cell}.mag"
    if cache.exists():
        r = json.loads(cache.read_text())
        if r.get("key") == key and (mag.exists() or not r["routed"]):
            return r
    mag.unlink(missing_ok=True)
    p = subprocess.run([str(BRACT), "cell", netlist(cell), "-o", str(mags)], cwd=ROOT,
                       capture_output=True, text=True)
    rc, out, err = p.returncode, p.stdout.strip(), p.stderr.strip()
    r = {"cell": cell, "key": key, "routed": False, "width_um": None, "sites": None,
         "solver_ms": None, "row_bound_um": None, "line": "", "reason": ""}
    if rc < 0:
        try:
            name = signal.Signals(-rc).name
        except ValueError:
            name = "?"
        die(f"{cell}: bract was killed by signal {-rc} ({name}): no result (a crash or a "
            f"wall-clock kill is never a result): stderr {err[:300]!r}")
    if rc == 1:
        lines = err.splitlines()
        if out or len(lines) != 1 or f"{cell}:" not in lines[0]:
            die(f"{cell}: bract exited 1 without its one stderr line naming the cell: "
                f"stdout {out[:200]!r} stderr {err[:300]!r}")
        if mag.exists():
            die(f"{cell}: bract failed but wrote {mag}")
        # the line names the netlist as given (relative to the repo root), then the cell
        r["reason"] = lines[0].split(f"{cell}:", 1)[1].strip()
    elif rc == 0:
        lines = out.splitlines()
        m = LINE.match(lines[0]) if len(lines) == 1 else None
        if not m or m.group(1) != cell:
            die(f"{cell}: bract exited 0 without one line `bract: {cell} width_um=.. sites=.. "
                f"solver_ms=..`: {out[:300]!r}")
        if not mag.exists():
            die(f"{cell}: bract exited 0 but wrote no {mag}")
        t = bractkit.tech()
        w, n = float(m.group(2)), int(m.group(3))
        mw = mag_width(mag, t["process"]["magic_units_per_um"])
        if abs(mw - w) > 1e-6 or abs(n * t["template"]["site"] - w) > 1e-6:
            die(f"{cell}: bract printed width_um={w} sites={n}, {mag.name} FIXED_BBOX is {mw} um wide")
        extra = dict(kv.split("=", 1) for kv in m.group(5).split() if "=" in kv)
        r.update(routed=True, width_um=w, sites=n, solver_ms=int(m.group(4)), line=lines[0],
                 row_bound_um=float(extra["row_bound_um"]) if "row_bound_um" in extra else None)
    else:
        die(f"{cell}: bract exited {rc}: stdout {out[:200]!r} stderr {err[:300]!r}")
    cache.write_text(json.dumps(r, indent=1) + "\n")
    return r


def hs_lef():
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    lef = flow / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
    if not lef.exists():
        print(f"nokit: {lef} is missing (FLOW_HOME)", file=sys.stderr)
        sys.exit(3)
    return lef


def hs_widths():
    macros = lefread.macros(hs_lef())
    out = {}
    for c, _, hs, _ in ROWS:
        if hs not in macros:
            die(f"no MACRO {hs} with a SIZE in {hs_lef()}")
        out[hs] = macros[hs][1]
    return out


def target_um(cell, hs_width, site):
    """The width target of a cell (um): n sites, or the nearest hs cell's width."""
    sites = row(cell)[3]
    return sites * site if sites else hs_width


def devices(cell):
    sub = spicenet.subckts(ROOT / netlist(cell))
    if cell not in sub:
        die(f"{netlist(cell)} has no subckt {cell}")
    return len(sub[cell]["elements"])


def um(x):
    return "-" if x is None else f"{x:.2f}"


def table():
    t = bractkit.tech()
    site = t["template"]["site"]
    hsw = hs_widths()
    lines = [
        "# Cell widths next to the nearest sky130_fd_sc_hs cell",
        "",
        "Written by `make widths-report` (signoff/widths.py); do not edit. CI writes it again",
        "(`make widths`) and compares. Our width: the `width_um` that `bract cell` prints for",
        "the netlist (equal to the .mag's FIXED_BBOX); the row bound: its `row_bound_um` if it",
        "prints one. hs width: the LEF SIZE of the kit's cell",
        "(sky130hs/lef/sky130_fd_sc_hs_merged.lef, comparison only). Targets: a cell's declared",
        f"sites (of {site:.2f} um), else its hs cell's width (the tie cells' hs cell, conb_1, ties",
        "through poly resistors: only the width compares, cells/TIEHI_X1.spice). After the",
        f"library's cells, the router's proof case ({', '.join(c for c, *_ in PROOF)}: tests/cases/route/,",
        "not a library cell). An unmet target, or a",
        "cell that does not route, is a row of UNMET.md (the figures check, extract/figures.py,",
        "holds that). Why a cell does not route: `make route-proof` prints bract's line",
        "(\"does not route within\" the search counts of tech/sky130_hs.toml [route]).",
        "",
        "| cell | netlist | devices | our width | row bound | nearest hs cell | hs width "
        "| target | |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c, _, hs, sites in ROWS:
        r = run(c)
        tgt = target_um(c, hsw[hs], site)
        tdesc = f"<= {tgt:.2f} um ({sites} sites)" if sites else f"<= {tgt:.2f} um (hs)"
        if r["routed"]:
            ours = f"{r['width_um']:.2f} um ({r['sites']} sites)"
            met = r["width_um"] <= tgt + 1e-9
        else:
            ours = "does not route"
            met = False
        lines.append(f"| {c} | {netlist(c)} | {devices(c)} | {ours} | {um(r['row_bound_um'])} "
                     f"| {hs} | {hsw[hs]:.2f} um | {tdesc} | {'met' if met else 'UNMET'} |")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("run")
    p.add_argument("cells", nargs="+")
    p.add_argument("--status", help="write `routed`, or `noroute` and bract's reason, to STATUS/<CELL>")
    p = sub.add_parser("netlist")
    p.add_argument("cells", nargs="+")
    p = sub.add_parser("table")
    p.add_argument("-o", "--out", required=True)
    p = sub.add_parser("compare")
    p.add_argument("derived")
    p.add_argument("committed")
    a = ap.parse_args()
    if a.cmd == "compare":
        bractkit.same_report(a.derived, a.committed, "widths", "widths-report")
        return 0
    if a.cmd == "netlist":
        for c in a.cells:
            print(netlist(c))
        return 0
    bractkit.require_kit()
    if a.cmd == "run":
        for c in a.cells:
            r = run(c)
            if r["routed"]:
                print(f"ROUTED {c}: {r['line']}")
            else:
                print(f"NOROUTE {c}: {r['reason']}")
            if a.status:
                Path(a.status).mkdir(parents=True, exist_ok=True)
                (Path(a.status) / c).write_text("routed\n" if r["routed"] else f"noroute\n{r['reason']}\n")
        return 0
    text = table()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
