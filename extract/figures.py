#!/usr/bin/env python3
"""The extraction area's figures, measured, against UNMET.md.

    figures.py [--unmet UNMET.md] [--set NAME=VALUE ...] [--only PREFIX ...] [--tree DIR] [--listing FILE]

Figures (the first column of a UNMET.md row is the figure's name, exactly):
  "INV_X1 width vs sky130_fd_sc_hs__inv_1"   width <= the kit inv_1's LEF width
  "INV_X1 width 2 sites"                      width <= 2 sites (tech/sky130_hs.toml)
  "INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1"
        extracted (R+C) mean of rise and fall delay <= the kit inv_1's, both
        extracted from layout and simulated on one bench: the library bench of
        reports/library.md (extract/compare.py, every logic cell and its hs cell)
The width is read from build/mag/INV_X1.mag (FIXED_BBOX) and must equal
lib/bract.lef's SIZE. Fails when a figure is unmet but not listed in
UNMET.md, or listed but met, so the list stays true. --set replaces a
measurement (width_um, kit_width_um, tpd_ours_s, tpd_kit_s) for the gate's
edge cases. Prints `FIGURES n WRONG m`.

Width figures of the library's logic cells and the router's proof case (signoff/widths.py, the
table reports/widths.md; INV_X1's own are the two above):
  "<CELL> width <n> sites"        a cell that declares `*@ sites n`: NAND2_X1 (3), AOI21_X1 (4),
                                  OAI21_X1 (4): width <= n sites
  "<CELL> width vs <hs cell>"     every other logic cell (NAND3_X1, AOI22_X1, ...) and the proof
                                  case XOR2: width <= the hs cell's LEF width
A cell that does not route (`bract cell` answers that it does not route within the search counts of
tech/sky130_hs.toml [route]) misses its target; a bract that crashes or is killed gives no result,
and the check fails. Measured by `bract cell` on the cell's netlist (signoff/widths.py run, cached); --set
CELL.width_um=W (or =noroute) and CELL.kit_width_um=W replace a measurement.
--only PREFIX (repeatable) judges only the figures whose name starts with PREFIX (and measures
only what they need), e.g. --only INV_X1 or --only "AOI22_X1 width".

The CI's wall time on 2 cores (bench/ci_time.toml: the specification's bound limit_s and the last
measurement, seconds, with its commit):
  "CI wall time on 2 cores"        seconds <= limit_s; a record without both, or with a seconds of
                                   0 (never measured), fails; --set ci_seconds=S replaces it.

The specification's cells (cells/specification.toml, the one list of them), each built when
cells/<NAME>.spice declares it (scripts/cells.py):
  "cell <NAME> (release <r>)"      the cell is in cells/
  EXHAUSTIVE                       every release 1 logic cell of up to four inputs is in cells/ and
                                   proven: its schematic, cells/<NAME>.spice, is a case of the
                                   exhaustive diffusion-order proof (crates/bract-route/tests/
                                   exhaustive.rs, which takes every logic cell of cells/ with up to
                                   four inputs; the proof itself runs in `cargo test`)
  BLOCK                            every release 1 logic and tie cell is in cells/ and instantiated
                                   in the every-cell block's routed netlist (flow/spec.toml
                                   [blocks.crcchk]: build/flow_crcchk/crcchk_routed.v)
--set present=all | all-NAME, held=all | all-NAME, uses=all | all-NAME replace those three
readings (every cell, or every cell but NAME) for the gate's edge cases.
The cases of the exhaustive proof are read from the test itself: its test `library_cases_listed`
(run by `cargo test --release --locked` in --tree DIR, default this repo, with CARGO_TARGET_DIR as
cargo reads it; or its output read from --listing FILE) prints one `EXHAUSTIVE_CASE` line per cell
it takes. Fails (`FAIL exhaustive proof: ...`) when cargo or the test fails, a listing line is
unparsed or its count line is missing or wrong, and when the test's cells and the declarations of
DIR/cells/ (scripts/cells.py) disagree: a logic cell of up to four inputs that the test does not
take, a cell it takes that is not one, or another count of inputs.

Every row of UNMET.md is judged by some check (with or without --only): a row names one of
the figures above, or one of ELSEWHERE (a figure another check judges: it fails there when
the row is met, or missing while unmet). A row that no check judges fails here, and so do a
missing UNMET.md, a table without its header `| figure | target | now |` and separator, a
table line that is not three non-empty cells, a line starting with `|` outside the table,
and a figure listed twice. Prints one line per row and `UNMET_ROWS n WRONG m`.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import cells  # noqa: E402  (the declared cells, scripts/cells.py)
import compare  # noqa: E402
import lefread  # noqa: E402
import unmet  # noqa: E402

sys.path.append(str(Path(__file__).resolve().parents[1] / "signoff"))
import widths  # noqa: E402

ROOT = bractkit.ROOT
F_WIDTH_KIT = "INV_X1 width vs sky130_fd_sc_hs__inv_1"
F_WIDTH_2 = "INV_X1 width 2 sites"
F_DELAY = "INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1"
SPEC_CELLS = ROOT / "cells" / "specification.toml"
EXHAUSTIVE = "exhaustive diffusion-order proof of every release 1 logic cell of up to four inputs"
BLOCK = "routed block using every release 1 logic and tie cell"
F_CI = "CI wall time on 2 cores"
CI_TIME = ROOT / "bench" / "ci_time.toml"
ELSEWHERE = unmet.ELSEWHERE   # rows of UNMET.md that another check judges, and that check


def mag_width(path, units_per_um):
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", Path(path).read_text(), re.M)
    if not m:
        sys.exit(f"FAIL figures: no FIXED_BBOX in {path}")
    x1, _, x2, _ = map(int, m.groups())
    return (x2 - x1) / units_per_um


def lef_width(path, macro):
    m = lefread.macros(path).get(macro)
    if m is None:
        sys.exit(f"FAIL figures: no MACRO {macro} with a SIZE in {path}")
    return m[1]


def unmet_table(path):
    """(rows [(line number, figure name)], faults [(line number, why)]) of UNMET.md's table
    (scripts/unmet.py). Exits when the file is missing."""
    t = unmet.table(path)
    if t is None:
        print(f"FAIL figures: {path} does not exist (the list of unmet figures)", flush=True)
        sys.exit(1)
    return t


def own_names():
    """Every figure this script judges (whatever --only selects)."""
    names = [F_WIDTH_KIT, F_WIDTH_2, F_DELAY]
    names += [widths.figure_name(cell) for cell, *_ in widths.ROWS if cell != "INV_X1"]
    names += [cell_figure(c) for c in spec_cells()] + [EXHAUSTIVE, BLOCK, F_CI]
    return names


def ci_figures(over, only, path=CI_TIME):
    """The CI wall time on 2 cores against its bound, from bench/ci_time.toml (module doc)."""
    if not selected(F_CI, only):
        return []
    import tomllib
    try:
        rec = tomllib.loads(Path(path).read_text())
        limit = float(rec["limit_s"])
        sec = float(over.get("ci_seconds", rec["seconds"]))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"FAIL figures: {path}: no readable limit_s and seconds ({e})")
    if sec <= 0 or limit <= 0:
        sys.exit(f"FAIL figures: {path}: seconds {sec:g}, limit_s {limit:g}: not a measurement")
    src = " (set)" if "ci_seconds" in over else f" at {rec.get('commit') or 'no commit named'}"
    return [(F_CI, sec <= limit, f"{sec:.0f} s{src}, bound {limit:.0f} s; {path}")]


def spec():
    import tomllib
    with open(SPEC_CELLS, "rb") as f:
        return tomllib.load(f)


def spec_cells():
    """The specification's cells, in its order: [{name, release, kind, inputs}]."""
    return spec()["cell"]


def exhaustive_max_inputs():
    """The most inputs of a cell the exhaustive proof takes (the specification's rule)."""
    n = spec().get("exhaustive_max_inputs")
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        sys.exit(f"FAIL figures: {SPEC_CELLS}: exhaustive_max_inputs is {n!r}, want a whole number of at least 1")
    return n


def cell_figure(c):
    return f"cell {c['name']} (release {c['release']})"


def reading(over, key, measured, every):
    """A set of cell names: measured(), or --set key=all / all-NAME (every cell but NAME)."""
    v = over.get(key)
    if v is None:
        return set(measured()), ""
    if v == "all":
        return set(every), " (set)"
    if v.startswith("all-") and v[4:] in every:
        return set(every) - {v[4:]}, " (set)"
    sys.exit(f"FAIL figures: --set {key}={v}: want all or all-NAME with NAME a cell of {SPEC_CELLS}")


EXHAUSTIVE_TEST = ("-p", "bract-route", "--test", "exhaustive", "--", "--exact", "library_cases_listed",
                   "--nocapture", "--test-threads", "1")


def exhaustive_fail(msgs):
    for m in msgs:
        print(f"FAIL exhaustive proof: {m}", flush=True)
    sys.exit(1)


def exhaustive_listing(tree):
    """The output of the exhaustive proof's test `library_cases_listed`, run by cargo in tree."""
    if shutil.which("cargo") is None:
        exhaustive_fail(["missing tool: cargo (the proof's listing is its own test)"])
    cmd = ["cargo", "test", "--release", "--locked", "--manifest-path", str(tree / "Cargo.toml"), *EXHAUSTIVE_TEST]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=tree if tree.is_dir() else ROOT)
    if r.returncode != 0:
        tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
        exhaustive_fail([f"`{' '.join(cmd)}` exited {r.returncode}: {' | '.join(tail)}"])
    return r.stdout, f"`{' '.join(cmd)}`"


def exhaustive_cells(tree, listing=None):
    """The library cells the exhaustive proof takes, as its own test lists them (run in tree, or
    its output read from the file listing); exits when the listing cannot be read or disagrees
    with tree/cells/'s declarations."""
    tree = Path(tree).resolve()
    if listing is None:
        text, src = exhaustive_listing(tree)
    elif not Path(listing).is_file():
        exhaustive_fail([f"{listing} does not exist (the output of the proof's test library_cases_listed)"])
    else:
        text, src = Path(listing).read_text(), listing
    taken, extra, counts, bad = {}, [], None, []
    for line in text.splitlines():
        if "EXHAUSTIVE_" not in line:
            continue
        if m := re.fullmatch(r"EXHAUSTIVE_CASE (\w+) (cells/(\w+)\.spice) inputs (\d+)", line):
            if m.group(1) != m.group(3) or m.group(1) in taken:
                bad.append(f"listing line {line!r}: another name than its file's, or the cell twice")
            taken[m.group(1)] = int(m.group(4))
        elif re.fullmatch(r"EXHAUSTIVE_NOT_TAKEN \w+ cells/\w+\.spice \S.*", line):
            pass
        elif m := re.fullmatch(r"EXHAUSTIVE_EXTRA (\S+)", line):
            extra.append(m.group(1))
        elif (m := re.fullmatch(r"EXHAUSTIVE_CASES (\d+) (\d+)", line)) and counts is None:
            counts = (int(m.group(1)), int(m.group(2)))
        else:
            bad.append(f"unparsed listing line {line!r}")
    if counts is None:
        bad.append(f"no `EXHAUSTIVE_CASES` line: the test did not list its cases ({src})")
    elif counts != (len(taken), len(extra)):
        bad.append(f"the count line says {counts[0]} library and {counts[1]} extra cases, "
                   f"the listing has {len(taken)} and {len(extra)}")
    decl = {c.name: c for c in cells.declared(tree / "cells")}
    most = exhaustive_max_inputs()
    want = {n: len(c.inputs) for n, c in decl.items() if c.logic and len(c.inputs) <= most}
    for n in sorted(set(want) - set(taken)):
        bad.append(f"cells/{n}.spice declares a logic cell of {want[n]} inputs (scripts/cells.py), "
                   f"not a case of exhaustive.rs")
    for n in sorted(set(taken) - set(want)):
        bad.append(f"exhaustive.rs takes cells/{n}.spice, which scripts/cells.py does not declare a logic "
                   f"cell of up to {most} inputs")
    for n in sorted(set(taken) & set(want)):
        if taken[n] != want[n]:
            bad.append(f"cells/{n}.spice: exhaustive.rs reads {taken[n]} inputs, scripts/cells.py {want[n]}")
    if bad:
        exhaustive_fail(bad)
    print(f"EXHAUSTIVE_LISTING {src}: {len(taken)} library cells ({' '.join(sorted(taken))}), "
          f"{len(extra)} extra cases")
    return set(taken)


def block_cells():
    """The cells instantiated in the routed netlist of the every-cell block (the first table
    [blocks.NAME] of flow/spec.toml that sets every_cell: crcchk, build/flow_crcchk/crcchk_routed.v)."""
    sys.path.insert(0, str(ROOT / "flow"))
    import spec as flowspec
    names = [n for n in flowspec.block_names() if n and flowspec.load_spec(n)["block"].get("every_cell")]
    if not names:
        sys.exit(f"FAIL figures: no [blocks.NAME] table of {flowspec.SPEC} sets every_cell")
    top = flowspec.load_spec(names[0])["block"]["top"]
    net = ROOT / "build" / f"flow_{names[0]}" / f"{top}_routed.v"
    if not net.is_file():
        sys.exit(f"FAIL figures: {net} does not exist (the every-cell block's routed netlist: "
                 f"BRACT_BLOCK={names[0]} make block-route)")
    heads = re.findall(r"^\s*([A-Za-z_]\w*)\s+[A-Za-z_\\][^\s(]*\s*\(", net.read_text(), re.M)
    return set(heads) - {"module"}


def spec_figures(over, only, tree=ROOT, listing=None):
    """The specification's cells not built yet, the exhaustive proof and the every-cell block."""
    cs = spec_cells()
    names = [c["name"] for c in cs]
    present, src = reading(over, "present", lambda: [c.name for c in cells.declared()], names)
    figs = []
    for c in cs:
        name = cell_figure(c)
        if selected(name, only):
            figs.append((name, c["name"] in present,
                         f"cells/{c['name']}.spice{src}" if c["name"] in present else f"not in cells/{src}"))
    if selected(EXHAUSTIVE, only):
        need = [c["name"] for c in cs if c["release"] == 1 and c["kind"] == "logic"
                and c["inputs"] <= exhaustive_max_inputs()]
        held, hsrc = reading(over, "held", lambda: exhaustive_cells(tree, listing), names)
        absent = [n for n in need if n not in present]
        out = [n for n in need if n in present and n not in held]
        figs.append((EXHAUSTIVE, not absent and not out,
                     f"{len(need)} cells; not in cells/{src}: {' '.join(absent) or 'none'}; "
                     f"not a case of exhaustive.rs{hsrc}: {' '.join(out) or 'none'}"))
    if selected(BLOCK, only):
        need = [c["name"] for c in cs if c["release"] == 1 and c["kind"] in ("logic", "tie")]
        absent = [n for n in need if n not in present]
        if absent:
            figs.append((BLOCK, False, f"{len(absent)} of its {len(need)} cells not in cells/{src}: "
                                       f"{' '.join(absent)}"))
        else:
            used, usrc = reading(over, "uses", block_cells, names)
            out = [n for n in need if n not in used]
            figs.append((BLOCK, not out, f"not in the block's netlist{usrc}: {' '.join(out) or 'none'}"))
    return figs


def judge_rows(path, rows, faults):
    """Every row judged by some check; prints one line per row and fault. Returns the
    number wrong."""
    mine = set(own_names())
    wrong = 0
    for n, why in faults:
        wrong += 1
        print(f"FAIL {path} line {n}: {why}")
    for n, name in rows:
        by = "extract/figures.py" if name in mine else unmet.elsewhere(name)
        wrong += by is None
        if by is None:
            print(f"FAIL UNMET row {name!r} (line {n}): judged by no check (extract/figures.py "
                  f"judges {len(mine)} figures by name, {', '.join(sorted(set(ELSEWHERE.values())))} "
                  f"the rows {', '.join(repr(x) for x in ELSEWHERE)}, {unmet.CONVERGE_BY} the "
                  f"rows 'char convergence CELL CORNER'); {path}")
        else:
            print(f"ok   UNMET row {name!r} (line {n}): judged by {by}")
    print(f"UNMET_ROWS {len(rows)} WRONG {wrong}")
    return wrong


def inv_figures(over, only, site, upu):
    """The INV_X1 figures, measured unless --set: [(name, met, now)]."""
    names = [n for n in (F_WIDTH_KIT, F_WIDTH_2, F_DELAY) if selected(n, only)]
    if not names:
        return []
    m = {}
    if "width_um" not in over and (F_WIDTH_KIT in names or F_WIDTH_2 in names):
        w = mag_width(ROOT / "build" / "mag" / "INV_X1.mag", upu)
        wl = lef_width(ROOT / "lib" / "bract.lef", "INV_X1")
        if abs(w - wl) > 1e-6:
            sys.exit(f"FAIL figures: build/mag/INV_X1.mag is {w} um wide, lib/bract.lef says {wl}")
        m["width_um"] = w
    if "kit_width_um" not in over and F_WIDTH_KIT in names:
        m["kit_width_um"] = lef_width(widths.hs_lef(), "sky130_fd_sc_hs__inv_1")
    if F_DELAY in names and ("tpd_ours_s" not in over or "tpd_kit_s" not in over):
        # the library bench (reports/library.md): both corners side by side, so that the
        # report reads the same run from compare.py's cache
        r = compare.measure_corners(compare.CORNERS)["tt_025C_1v80"]
        m["tpd_ours_s"] = r["INV_X1"]["tpd_mean"]
        m["tpd_kit_s"] = r[compare.hs_of("INV_X1")]["tpd_mean"]
    m.update({k: v for k, v in over.items() if "." not in k})
    for k, v in m.items():
        print(f"measured {k} = {v:.6g}" + (" (set)" if k in over else ""))
    figs = []
    if F_WIDTH_KIT in names:
        figs.append((F_WIDTH_KIT, m["width_um"] <= m["kit_width_um"] + 1e-9,
                     f"{m['width_um']:.3f} um vs inv_1 {m['kit_width_um']:.3f} um"))
    if F_WIDTH_2 in names:
        figs.append((F_WIDTH_2, m["width_um"] <= 2 * site + 1e-9,
                     f"{m['width_um']:.3f} um vs 2 sites {2 * site:.3f} um"))
    if F_DELAY in names:
        figs.append((F_DELAY, m["tpd_ours_s"] <= m["tpd_kit_s"],
                     f"{m['tpd_ours_s'] * 1e12:.3f} ps vs inv_1 {m['tpd_kit_s'] * 1e12:.3f} ps "
                     "(mean of rise and fall, extracted R+C, tt 25 C 1.8 V)"))
    return figs


def width_figures(over, only, site):
    """The width figures of the library's logic cells (but INV_X1) and the proof case."""
    figs = []
    kit = None
    for cell, _, hs, sites in widths.ROWS:
        name = widths.figure_name(cell)
        if cell == "INV_X1" or not selected(name, only):
            continue
        if f"{cell}.width_um" in over:
            w = over[f"{cell}.width_um"]
            src = " (set)"
        else:
            r = widths.run(cell)
            w = r["width_um"] if r["routed"] else "noroute"
            src = "" if r["routed"] else f" ({r['reason']})"
        if sites:
            tgt, tdesc = sites * site, f"{sites} sites"
        else:
            if f"{cell}.kit_width_um" in over:
                kw = over[f"{cell}.kit_width_um"]
                print(f"measured {cell}.kit_width_um = {kw:.6g} (set)")
            else:
                kit = kit or widths.hs_widths()
                kw = kit[hs]
            tgt, tdesc = kw, hs
        print(f"measured {cell}.width_um = {w if w == 'noroute' else f'{w:.6g}'}{src}")
        if w == "noroute":
            figs.append((name, False, f"does not route vs {tdesc} {tgt:.3f} um"))
        else:
            figs.append((name, w <= tgt + 1e-9, f"{w:.3f} um vs {tdesc} {tgt:.3f} um"))
    return figs


def selected(name, only):
    return not only or any(name.lower().startswith(o.lower()) for o in only)


def setting(kv):
    k, v = kv.split("=", 1)
    if k in ("present", "held", "uses"):
        return k, v
    if k.endswith(".width_um") and v == "noroute":
        return k, v
    return k, float(v)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--unmet", default=str(ROOT / "UNMET.md"))
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--only", action="append", default=[])
    ap.add_argument("--tree", default=str(ROOT), help="the tree whose exhaustive.rs lists its cases (default: this repo)")
    ap.add_argument("--listing", help="that test's output, read from this file instead of running it")
    ap.add_argument("--ci-time", default=str(CI_TIME), help="the CI time record (bench/ci_time.toml)")
    a = ap.parse_args()
    bractkit.require_kit()
    rows, faults = unmet_table(a.unmet)
    over = dict(setting(x) for x in a.set)
    t = bractkit.tech()
    upu = t["process"]["magic_units_per_um"]
    site = t["template"]["site"]
    figs = (inv_figures(over, a.only, site, upu) + width_figures(over, a.only, site)
            + spec_figures(over, a.only, a.tree, a.listing) + ci_figures(over, a.only, a.ci_time))
    if not figs:
        sys.exit(f"FAIL figures: no figure starts with {' or '.join(a.only)}")
    wrong = 0
    for name, met, now in figs:
        listed = [r for _, r in rows if r == name]
        bad = bool((not met and not listed) or (met and listed))
        wrong += bad
        state = "met" if met else "UNMET"
        why = ("unmet but not listed in " if not met and not listed else
               "listed but met in " if met and listed else "consistent with ")
        print(f"{'FAIL' if bad else 'ok  '} {name}: {state} ({now}); {why}{a.unmet}")
    print(f"FIGURES {len(figs)} WRONG {wrong}")
    bad_rows = judge_rows(a.unmet, rows, faults)
    return 1 if wrong or bad_rows else 0


if __name__ == "__main__":
    sys.exit(main())
