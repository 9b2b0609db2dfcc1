#!/usr/bin/env python3
"""Write reports/library.md: every logic cell next to its nearest sky130_fd_sc_hs cell.

    report.py [-o reports/library.md] [--pex build/pex] [--work build/compare ($COMPARE_WORK)]
    report.py --compare DERIVED COMMITTED

One row per logic cell (scripts/cells.py; the nearest hs cell from its declaration, `*@ kit`).
Width from the layouts (build/mag/<CELL>.mag FIXED_BBOX, which must equal lib/bract.lef's
SIZE; the hs cell's LEF SIZE); delay (mean over the arcs and the worst arc), energy per
transition and leakage of both extracted (R+C) netlists on one bench (extract/compare.py) at
tt 25 C 1.8 V and 0.3 V; then every arc. The last section holds the run times (the bench's,
and the solver time of `bract cell` from signoff/widths.py's run); --compare checks every
line above it.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import compare  # noqa: E402
import figures  # noqa: E402
import lefread  # noqa: E402
import widths  # noqa: E402

ROOT = bractkit.ROOT
OUT = ROOT / "reports" / "library.md"

# The times of the last section differ run to run; every figure above it is
# from deterministic extraction and simulation, so it must match the text.
TIMES = "## Run times"


def t_fmt(s):
    return f"{s * 1e12:.1f} ps" if s < 1e-9 else f"{s * 1e6:.3f} us"


def e_fmt(j):
    return f"{j * 1e15:.2f} fJ" if abs(j) >= 1e-15 else f"{j * 1e18:.1f} aJ"


def p_fmt(w):
    """A power with four significant digits in fW, pW or nW."""
    for scale, unit in ((1e-9, "nW"), (1e-12, "pW"), (1e-15, "fW")):
        if abs(w) >= scale or unit == "fW":
            x = w / scale
            return f"{x:.{max(0, 4 - len(str(int(abs(x)))))}f} {unit}"


def short(hs):
    return hs.replace("sky130_fd_sc_hs__", "")


def pair(ours, kit, fmt):
    return f"{fmt(ours)} / {fmt(kit)} ({ours / kit:.3f})"


def side(vector):
    return compare.label(vector) or "-"


def widths_of(pairs):
    """{cell: (our width, hs width)} in um; our width from build/mag and lib/bract.lef,
    which must agree."""
    t = bractkit.tech()
    upu = t["process"]["magic_units_per_um"]
    lef = lefread.macros(ROOT / "lib" / "bract.lef")
    hs = lefread.macros(widths.hs_lef())
    out = {}
    for cell, h in pairs:
        w = figures.mag_width(ROOT / "build" / "mag" / f"{cell}.mag", upu)
        if cell not in lef or abs(lef[cell][1] - w) > 1e-6:
            sys.exit(f"FAIL report: build/mag/{cell}.mag is {w} um wide, lib/bract.lef says "
                     f"{lef[cell][1] if cell in lef else 'nothing'} (make update-lib)")
        if h not in hs:
            sys.exit(f"FAIL report: no MACRO {h} with a SIZE in {widths.hs_lef()}")
        out[cell] = (w, hs[h][1])
    return out


def write(pairs, wid, res, site):
    L = ["# The logic cells next to the nearest sky130_fd_sc_hs cells",
         "",
         "Written by `make report` (extract/report.py); do not edit. Every cell is extracted",
         "from layout with Magic (R and C, extresist, each capacitance once; extract/pex.py):",
         "ours from build/mag, the kit's from the sky130hs GDS (comparison only). One deck per",
         "corner holds ours and the kit's (extract/compare.py, extract/compare.toml): linear",
         "input ramp, capacitive load, one supply (VPWR with VPB) per instance, gmin 1e-15 S,",
         "gear integration. An arc is an input to Y with the other inputs at one side vector",
         "under which Y follows it; every side vector of every input is an arc. Delay: input",
         "50 % to output 50 %, per arc the mean of the rising and the falling output edge;",
         "mean: over every arc; worst arc: the slowest arc (the worst side vector of the",
         "slowest input). Energy per transition: energy drawn from the supply over the edge",
         "less static leakage, mean of the rising and falling output edge over every arc",
         "(includes the load's share). Leakage: VDD x the supply current with the inputs held,",
         "mean over every input state. Ratio: ours / hs.",
         "",
         "## Width",
         "",
         "| cell | function | nearest hs cell | width | hs width | ratio |",
         "|---|---|---|---|---|---|"]
    for cell, hs in pairs:
        w, kw = wid[cell]
        fn = compare.cells.by_name(cell)
        hs_fn = (f" ({fn.kit_cell().output} = {fn.kit_cell().function})" if fn.kit_function
                 else "").replace('|', chr(92) + '|')
        L.append(f"| {cell} | {fn.output} = {fn.function.replace('|', chr(92) + '|')} | {hs}{hs_fn} | {w:.2f} um "
                 f"({round(w / site)} sites) | {kw:.2f} um ({round(kw / site)} sites) | "
                 f"{w / kw:.3f} |")
    L.append("")
    for c, r in res.items():
        o0 = r[pairs[0][0]]
        L += [f"## {c}: {o0['process']}, {o0['temp']:g} C, {o0['vdd']:g} V; input slew "
              f"(20-80 %) {t_fmt(o0['slew'])}, load {o0['load'] * 1e15:g} fF",
              "",
              "Each entry: ours / the hs cell's (ratio).",
              "",
              "| cell | hs cell | mean delay | worst arc | energy/transition | leakage |",
              "|---|---|---|---|---|---|"]
        for cell, hs in pairs:
            o, k = r[cell], r[hs]
            L.append(f"| {cell} | {short(hs)} | {pair(o['tpd_mean'], k['tpd_mean'], t_fmt)} | "
                     f"{pair(o['tpd_worst'], k['tpd_worst'], t_fmt)} | "
                     f"{pair(o['e'], k['e'], e_fmt)} | {pair(o['leak'], k['leak'], p_fmt)} |")
        moved = max(abs(x["leak_check"] / x["leak"] - 1) for x in r.values())
        L += ["", f"Leakage at gmin {o0['gmin_check']:g} S instead of {o0['gmin']:g} S: "
              f"at most {moved * 100:.3f} % apart.",
              "", f"### Arcs at {o0['vdd']:g} V", "",
              "| cell | arc | side vector | rise | fall | mean | hs rise | hs fall | hs mean | "
              "ratio |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        other = []
        for cell, hs in pairs:
            o, k = r[cell], r[hs]
            decl = compare.cells.by_name(cell)
            out = decl.output
            if decl.kit_function:
                # the hs cell of another function: each cell on its own arcs
                other.append((cell, hs, decl))
                for a in o["arcs"]:
                    mark = " (worst)" if a is o["worst"] else ""
                    L.append(f"| {cell} | {a['pin']} -> {out}{mark} | {side(a['side'])} | "
                             f"{t_fmt(a['t_rise'])} | {t_fmt(a['t_fall'])} | {t_fmt(a['tpd'])} | "
                             f"- | - | - | - |")
                continue
            for a, b in zip(o["arcs"], k["arcs"]):
                if (a["pin"], a["side"]) != (b["pin"], b["side"]):
                    sys.exit(f"FAIL report: {cell} and {hs} arcs differ")
                mark = (" (worst)" if a is o["worst"] else "") + \
                    (" (hs worst)" if b is k["worst"] else "")
                L.append(f"| {cell} | {a['pin']} -> {out}{mark} | {side(a['side'])} | "
                         f"{t_fmt(a['t_rise'])} | {t_fmt(a['t_fall'])} | {t_fmt(a['tpd'])} | "
                         f"{t_fmt(b['t_rise'])} | {t_fmt(b['t_fall'])} | {t_fmt(b['tpd'])} | "
                         f"{a['tpd'] / b['tpd']:.3f} |")
        for cell, hs, decl in other:
            kc = decl.kit_cell()
            L += ["", f"{short(hs)}, the hs cell next to {cell}, has another function "
                  f"({kc.output} = {kc.function}; {cell}.spice says why it is the nearest): "
                  "its own arcs, on the same bench.", "",
                  "| hs cell | arc | side vector | rise | fall | mean |", "|---|---|---|---|---|---|"]
            k = r[hs]
            for b in k["arcs"]:
                mark = " (worst)" if b is k["worst"] else ""
                L.append(f"| {short(hs)} | {b['pin']} -> {kc.output}{mark} | {side(b['side'])} | "
                         f"{t_fmt(b['t_rise'])} | {t_fmt(b['t_fall'])} | {t_fmt(b['tpd'])} |")
        L.append("")
    return L


def times(pairs):
    L = [TIMES, ""]
    for c in compare.CORNERS:
        runs = [v for (k, _), v in compare.RUNS.items() if k == c]
        cached = sum(1 for _, hit in runs if hit)
        L.append(f"- bench {c}: {sum(sec for sec, _ in runs):.1f} s of ngspice over {len(runs)} "
                 f"decks, one per cell, one thread each, side by side"
                 f"{f' ({cached} measured when first run, cached)' if cached else ''}")
    for cell, _ in pairs:
        r = widths.run(cell)
        took = f"placement solver {r['solver_ms']} ms" if r["routed"] else \
            f"does not route ({r['reason']})"
        L.append(f"- `bract cell cells/{cell}.spice`: {took} (signoff/widths.py run)")
    return L + [""]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-o", "--out", default=str(OUT))
    ap.add_argument("--pex", default=str(compare.PEX))
    ap.add_argument("--work", default=str(compare.WORK))
    ap.add_argument("--compare", nargs=2, metavar=("DERIVED", "COMMITTED"),
                    help="no simulation: fail unless COMMITTED has DERIVED's figures")
    a = ap.parse_args()
    if a.compare:
        bractkit.same_figures(a.compare[0], a.compare[1], "report", "update-lib", TIMES)
        return 0
    bractkit.require_kit()
    site = bractkit.tech()["template"]["site"]
    pairs = compare.pairs()
    wid = widths_of(pairs)
    res = compare.measure_corners(compare.CORNERS, work=a.work, pex=a.pex)
    L = write(pairs, wid, res, site) + times(pairs)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(L))
    print("\n".join(L))
    print(f"REPORT_WRITTEN {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
