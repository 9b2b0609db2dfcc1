#!/usr/bin/env python3
"""Damage cases of the block flow: each damaged copy must fail its named check
for the right reason, and the edge cases just inside a limit must pass.

Runs on the outputs of `make block` in $FLOW_OUT (build/flow), which it only
reads; every damaged copy goes to $FLOW_OUT/damage/<case>/. Arguments pick
groups (spec route determinism latchup gds drc lvs sta stacorners specback specheld
specedges speclate timing); none = all. Each case prints the
reason the check gave, so the CI log shows it. Exits 1 if any case is not
caught (or an edge case inside the limit fails).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))
import bractkit  # noqa: E402
import lefread  # noqa: E402
import spec as specfile  # noqa: E402  (flow/spec.py: the spec file, BRACT_SPEC, its reader, the pairing rule)

PY = os.environ.get("PYTHON", sys.executable)
OUT = Path(os.environ.get("FLOW_OUT", ROOT / "build" / "flow")).resolve()
DMG = OUT / "damage"
LEF = Path(os.environ.get("FLOW_LEF", ROOT / "build" / "lib" / "bract.lef")).resolve()
RUN = ROOT / "flow" / "run.py"
results = []


def spec():
    """The spec the flow reads: flow/spec.py load_spec(), the one reader of the spec file."""
    return specfile.load_spec()


TOP = spec()["block"]["top"]


def fresh(name):
    d = DMG / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def run(args, env=None):
    r = subprocess.run(args, capture_output=True, text=True, env=dict(os.environ, **(env or {})), cwd=ROOT)
    return r.returncode, r.stdout + r.stderr


def case(name, rc, text, must_fail, reasons, absent=()):
    """must_fail: the check must exit non-zero with every regex of reasons in its output;
    otherwise (an edge case inside the limit) it must pass. No regex of absent may match."""
    hits = [l for l in text.splitlines()
            if any(re.search(p, l) for p in reasons)] if reasons else []
    stray = [l for l in text.splitlines() if any(re.search(p, l) for p in absent)]
    if must_fail:
        ok = rc != 0 and all(re.search(p, text, re.M) for p in reasons)
        shown = hits[:4] or text.strip().splitlines()[-4:]
    else:
        ok = rc == 0 and all(re.search(p, text, re.M) for p in reasons)
        shown = hits[:2] or text.strip().splitlines()[-2:]
    ok = ok and not stray
    print(f"{'CAUGHT' if must_fail and ok else 'PASSES' if ok else 'MISSED'} {name} "
          f"(exit {rc}, expected {'failure' if must_fail else 'pass'})")
    for l in shown:
        print(f"    | {l}")
    for l in stray:
        print(f"    | unexpected: {l}")
    results.append((name, ok))


def copy_run(d):
    """The logs, SDCs, SPEFs, DEF and spec.tcl of the block run into d (check_spec.py reads them)."""
    for x in OUT.iterdir():
        if x.is_file() and (x.suffix in (".log", ".sdc", ".def", ".tcl", ".spef")):
            shutil.copy(x, d / x.name)


def run_copy(d, sdcs=None, corner_mode=None):
    """d as a run folder of its own (`run.py sta CORNER` with FLOW_OUT=d): the block run copied
    (copy_run), then in d's spec.tcl each mode of sdcs ({mode: SDC text}) reads d/<mode>.sdc,
    written from that text, and each corner of corner_mode ({corner: mode}) takes that mode.
    The damaged SDC is an input of the copy; the flow's scripts are the product's."""
    copy_run(d)
    t = (d / "spec.tcl").read_text()
    for mode, text in (sdcs or {}).items():
        (d / f"{mode}.sdc").write_text(text)
        line = f"set spec(mode.{mode}.sdc) {{{d / (mode + '.sdc')}}}"
        t, n = re.subn(rf"^set spec\(mode\.{re.escape(mode)}\.sdc\) .*$", line, t, flags=re.M)
        if n == 0:
            t += line + "\n"     # a mode of this copy only
    for c, mode in (corner_mode or {}).items():
        t, n = re.subn(rf"^set spec\(corner\.{re.escape(c)}\.mode\) .*$", f"set spec(corner.{c}.mode) {{{mode}}}",
                       t, flags=re.M)
        assert n == 1, f"no mode of corner {c} in spec.tcl"
    (d / "spec.tcl").write_text(t)


def sta_in(d, corner, flow=ROOT / "flow"):
    """`run.py sta CORNER` on the run folder d (run_copy), with the run.py of flow/ (or of a
    patched copy of flow/, patched_flow())."""
    return run([PY, str(flow / "run.py"), "sta", corner], {"FLOW_OUT": str(d)})


def patched_flow(d, patch):
    """A copy of flow/ in d/flow with tests/cases/block/<patch> applied by tests/patch_copy.py (the
    one applier and its first-line rule: a deliberate test bug). Returns the copy's folder (its
    run.py runs the scripts beside it), or None when the applier refuses it (the case then fails)."""
    sys.path.insert(0, str(ROOT / "tests"))
    import patch_copy
    if not patch_copy.apply(ROOT / "tests" / "cases" / "block" / patch, d, ["flow"]):
        print(f"MISSED {patch}: refused by tests/patch_copy.py")
        return None
    return d / "flow"


# ---------------------------------------------------------------------------
def spec_pairing():
    base = specfile.SPEC.read_text()
    first = next(iter(spec()["corner"]))
    d = fresh("spec")
    cases = [
        ("spec: a Liberty corner without RC pairing", re.sub(rf"\[corner\.{first}\][^\[]*", "", base),
         [rf"SPEC_ERROR Liberty corner {first} .* has no \[corner\.{first}\]"]),
        ("spec: RC corner not a kit rules file", base.replace('rc = "max"', 'rc = "typ"', 1),
         [r"SPEC_ERROR \[corner\.\S+\] rc = 'typ', expected one of"]),
        ("spec: a corner that char/corners.toml does not define",
         base + '\n[corner.ff_n40C_1v95]\nrc = "min"\nmode = "v1v8"\n',
         [r"SPEC_ERROR \[corner\.ff_n40C_1v95\] is not a corner of char/corners.toml"]),
        ("spec: a corner naming no timing mode", base.replace('mode = "v0v3"', 'mode = "v9"', 1),
         [r"SPEC_ERROR \[corner\.\S+\] mode = 'v9' is not a \[mode\.\*\] table"]),
    ]
    # The pairing rule (flow/spec.py RC_RULE, from the corner's name): each corner paired in
    # turn with each RC corner the rule does not give it.
    for c in spec()["corner"]:
        rule, proc = specfile.rc_rule(c)
        for wrong in (r for r in specfile.RC_NAMES if r != rule):
            text, n = re.subn(rf"(\[corner\.{c}\]\n(?:[^\[].*\n)*?rc = )\"\w+\"", rf'\g<1>"{wrong}"', base, count=1)
            assert n == 1, f"no rc line of [corner.{c}] in {specfile.SPEC}"
            cases.append((f"spec: {c} paired with RC {wrong} (the pairing rule: {rule})", text,
                          [rf"SPEC_ERROR \[corner\.{c}\] rc = '{wrong}', the pairing rule gives '{rule}' "
                           rf"for process corner {proc} "]))
    # A process corner the rule does not pair (skewed: sf), defined in a copy of char/corners.toml.
    corners = (ROOT / "char" / "corners.toml").read_text()
    tt = re.search(r"^\[\[corner\]\]\nname = \"tt_025C_1v80\"\n(?:[^\[\n].*\n)*", corners, re.M).group(0)
    sf = tt.replace('"tt_025C_1v80"', '"sf_025C_1v80"').replace('models = "tt"', 'models = "sf"')
    (d / "corners_sf.toml").write_text(corners + "\n" + sf)
    (d / "corners_models.toml").write_text(corners.replace(tt, tt.replace('models = "tt"', 'models = "ss"'), 1))
    cases.append(("spec: a corner whose name says tt using the ss models (char/corners.toml copy)", base,
                  [r"SPEC_ERROR Liberty corner tt_025C_1v80 \(char/corners.toml\) uses models 'ss', its name says 'tt'"]))
    # With the undamaged list, [corner.sf_025C_1v80] would also be `not a corner of
    # char/corners.toml`: that line must be absent, so the case shows the copy's list was read.
    cases.append(("spec: a skewed corner (sf) the pairing rule does not pair (char/corners.toml copy)",
                  base + '\n[corner.sf_025C_1v80]\nrc = "nom"\nmode = "v1v8"\n',
                  [r"SPEC_ERROR \[corner\.sf_025C_1v80\] process corner 'sf' has no RC corner in the pairing rule"]))
    for i, (name, text, reasons) in enumerate(cases):
        f = d / f"spec{i}.toml"
        f.write_text(text)
        script, env = ROOT / "flow" / "spec.py", {"BRACT_SPEC": str(f)}
        corners = ("corners_sf.toml" if "sf_025C_1v80" in text
                   else "corners_models.toml" if "using the ss models" in name else None)
        absent = []
        if corners:
            # spec.py reads the one corner list, char/corners.toml under the repo root: these
            # cases run spec.py in a copy tree whose root holds the damaged list there.
            script, env["PYTHONPATH"] = spec_tree(d / f"tree{i}", d / corners)
            absent = [r"SPEC_ERROR .* is not a corner of char/corners\.toml"]
        rc, out = run([PY, str(script), str(d / f"o{i}")], env)
        case(name, rc, out, True, reasons, absent)


def spec_tree(t, corners):
    """A copy tree at t of what flow/spec.py reads by path from the repo root, with the corner
    list corners as its char/corners.toml: flow/spec.py, scripts/bractkit.py (ROOT follows its
    own location: the tree), scripts/kitcheck.sh (require_kit runs it). spec.py's [block] PATHS
    are only joined to ROOT for spec.tcl, never read; the spec file itself comes by BRACT_SPEC.
    Returns (the copy's spec.py, the PYTHONPATH that makes it import the copy's bractkit)."""
    if t.exists():
        shutil.rmtree(t)
    for rel in ("flow/spec.py", "scripts/bractkit.py", "scripts/kitcheck.sh"):
        (t / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, t / rel)
    (t / "char").mkdir()
    shutil.copy2(corners, t / "char" / "corners.toml")
    return t / "flow" / "spec.py", str(t / "scripts")


def route_violations():
    """A real routing run that cannot finish clean: detailed routing stopped after its
    first pass (iteration 0, no repair). On alu16 that pass leaves about 50 violations, the
    repair iterations clear them. (Signals on li1-met1 only no longer get that far: global
    routing stops on congestion.)"""
    d = fresh("route_drv")
    t = (OUT / "spec.tcl").read_text()
    for k, v in (("route.end_iter", "0"),):
        t, n = re.subn(rf"^set spec\({re.escape(k)}\) .*$", f"set spec({k}) {{{v}}}", t, flags=re.M)
        assert n == 1, k
    (d / "spec.tcl").write_text(t)
    rc, out = run([PY, str(RUN), "route"], {"FLOW_OUT": str(d)})
    case("route: violations left by the router", rc, out, True,
         [r"^ROUTE_DRVS [1-9]\d* ", r"FAIL block-route: detailed routing left [1-9]\d* violation"])


def route_log_markers():
    for name, edit, reason in (
            ("route: log without the DRV count", lambda t: re.sub(r"^FLOW_ROUTE_DRVS .*\n", "", t, flags=re.M),
             r"no FLOW_ROUTE_DRVS line"),
            ("route: log of a run that stopped", lambda t: re.sub(r"^FLOW_DONE\n", "", t, flags=re.M),
             r"did not finish the flow"),
            ("route: an unrouted signal net", lambda t: t.replace("FLOW_UNROUTED_COUNT 0", "FLOW_UNROUTED_COUNT 1"),
             r"1 signal net\(s\) without routing")):
        d = fresh("route_log")
        for f in ("route_drc.rpt", f"{TOP}.def"):
            shutil.copy(OUT / f, d / f)
        (d / "route.log").write_text(edit((OUT / "route.log").read_text()))
        rc, out = run([PY, str(RUN), "route_judge", str(d)])
        case(name, rc, out, True, [reason])


def determinism():
    d = fresh("again")
    shutil.copy(OUT / "spec.tcl", d / "spec.tcl")
    rc, out = run([PY, str(RUN), "route"], {"FLOW_OUT": str(d)})
    strip = lambda p: [l for l in p.read_text().splitlines() if not l.startswith(("# ", "DATE"))]
    same = rc == 0 and strip(d / f"{TOP}.def") == strip(OUT / f"{TOP}.def")
    print(f"{'PASSES' if same else 'MISSED'} determinism: a second routing run gives the same DEF "
          f"({'identical' if same else 'DIFFERENT'})")
    results.append(("determinism", same))


# ---------------------------------------------------------------------------
def synth_def(rows, comps, width_um=40.0):
    """A minimal placed DEF: rows [(y_um, orient)], comps [(name, master, x_um, y_um, orient)]."""
    u = 1000
    lines = ["VERSION 5.8 ;", "DESIGN lu ;", f"UNITS DISTANCE MICRONS {u} ;",
             f"DIEAREA ( 0 0 ) ( {int(width_um * u)} {int(len(rows) * 3.33 * u + 1)} ) ;"]
    for i, (y, o) in enumerate(rows):
        lines.append(f"ROW ROW_{i} bract_site 0 {round(y * u)} {o} DO {int(width_um / 0.48)} BY 1 STEP 480 0 ;")
    lines.append(f"COMPONENTS {len(comps)} ;")
    for n, m, x, y, o in comps:
        lines.append(f"    - {n} {m} + PLACED ( {round(x * u)} {round(y * u)} ) {o} ;")
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def latchup():
    macros = lefread.macros(LEF)
    tap = next(m for m, v in macros.items() if v[0].endswith("WELLTAP"))
    logic = next(m for m, v in macros.items() if v[0] == "CORE")
    w = macros[logic][1]
    h = macros[logic][2]
    lim = bractkit.tech()["template"]["latchup_max"]
    d = fresh("latchup")
    # One row: a tap at x=0 and one logic cell whose far edge sits at x1. The
    # tap contact may be anywhere in the tap cell, so the reach is x1 itself.
    for x1, fail in ((lim - 0.005, False), (lim, True)):
        f = d / f"row_{x1:.3f}.def"
        f.write_text(synth_def([(0.0, "N")], [("t0", tap, 0.0, 0.0, "N"), ("u0", logic, x1 - w, 0.0, "N")]))
        rc, out = run([PY, str(ROOT / "flow" / "check_taps.py"), str(LEF), str(f)])
        reasons = [rf"LU_MISS LU\.2 u0: pwell diffusion up to {x1:.3f} um", rf"LU_MISS LU\.3 u0: nwell diffusion up to {x1:.3f} um"] \
            if fail else [rf"LU_WORST LU\.2 {x1:.3f} um", r"LU_VIOLATIONS 0"]
        case(f"latch-up: cell edge {x1:.3f} um from the tap (limit < {lim})", rc, out, fail, reasons)
    # The nearest of two taps: one row, taps at x = 0 and x = 30 (30 um apart, twice the limit),
    # one logic cell near one of them. Its reach is to the near tap: from the cell's far edge
    # to the near tap's far edge (the contact may sit anywhere in the tap). The near tap first
    # in the DEF (left), then second (right); with the far tap taken instead, both would fail.
    tw = macros[tap][1]
    for where, x0, want in (("left, listed first", 2.0, 2.0 + w), ("right, listed second", 27.0 - w, 30.0 + tw - (27.0 - w))):
        f = d / f"two_taps_{where.split(',')[0]}.def"
        f.write_text(synth_def([(0.0, "N")], [("t0", tap, 0.0, 0.0, "N"), ("t1", tap, 30.0, 0.0, "N"),
                                              ("u0", logic, x0, 0.0, "N")]))
        rc, out = run([PY, str(ROOT / "flow" / "check_taps.py"), str(LEF), str(f)])
        case(f"latch-up: two taps 30 um apart, the cell {x0:.3f} um from x = 0, the near tap {where}: "
             f"reach {want:.3f} um to the near tap", rc, out, False,
             [rf"^LU_WORST LU\.2 {want:.3f} um \(u0\)", rf"^LU_WORST LU\.3 {want:.3f} um \(u0\)", r"^LU_VIOLATIONS 0$"])
    # The worst over the cells: one tap at x = 0, cells at 2 and 6 um; the worst is the far
    # cell's reach, whichever the DEF lists first.
    for order in (("u0", "u1"), ("u1", "u0")):
        at = {"u0": 2.0, "u1": 6.0}
        f = d / f"two_cells_{order[0]}_first.def"
        f.write_text(synth_def([(0.0, "N")], [("t0", tap, 0.0, 0.0, "N")] +
                               [(u, logic, at[u], 0.0, "N") for u in order]))
        rc, out = run([PY, str(ROOT / "flow" / "check_taps.py"), str(LEF), str(f)])
        case(f"latch-up: one tap, cells at 2 and 6 um, {order[0]} listed first: the worst is u1's "
             f"{6.0 + w:.3f} um", rc, out, False,
             [rf"^LU_WORST LU\.2 {6.0 + w:.3f} um \(u1\)", rf"^LU_WORST LU\.3 {6.0 + w:.3f} um \(u1\)",
              r"^LU_VIOLATIONS 0$"])
    # Three rows N / FS / N: the FS row's nwell is shared with the row below,
    # its pwell with the row above. A tap on one side only reaches one well.
    rows = [(0.0, "N"), (h, "FS"), (2 * h, "N")]
    for name, ty, rule_bad, rule_ok in (("tap only in the row sharing the nwell", 0.0, "LU.2", "LU.3"),
                                        ("tap only in the row sharing the pwell", 2 * h, "LU.3", "LU.2")):
        f = d / f"rows_{rule_bad}.def"
        f.write_text(synth_def(rows, [("t0", tap, 1.0, ty, rows[int(round(ty / h))][1]),
                                      ("u0", logic, 2.0, h, "FS")]))
        rc, out = run([PY, str(ROOT / "flow" / "check_taps.py"), str(LEF), str(f)])
        case(f"latch-up: {name}", rc, out, True,
             [rf"LU_MISS {re.escape(rule_bad)} u0: no tap reaches", rf"LU_WORST {re.escape(rule_ok)} \d+\.\d+ um"])
    # The routed block with its taps taken out.
    f = d / "no_taps.def"
    t = (OUT / f"{TOP}.def").read_text()
    t = re.sub(rf"^\s+- \S+ {tap} .*?;\n", "", t, flags=re.M)
    f.write_text(t)
    rc, out = run([PY, str(ROOT / "flow" / "check_taps.py"), str(LEF), str(f)])
    case("latch-up: the routed block without its taps", rc, out, True, [r"LU_MISS LU\.\d \S+: no tap reaches"])
    # The same block merged: Magic's full DRC must agree (its LU.2 / LU.3 rules).
    m = fresh("latchup_drc")
    shutil.copy(f, m / f"{TOP}.def")
    rc, out = run([PY, str(RUN), "gds"], {"FLOW_OUT": str(m)})
    if rc == 0:
        rc, out = run(["bash", str(ROOT / "signoff" / "drc_magic.sh"), str(m / f"{TOP}.gds"), TOP,
                       str(m / "drc_magic.log")])
    case("latch-up: the merged block without its taps, Magic DRC", rc, out, True,
         [r"DRC_RULE \d+ N-diff distance to P-tap .*\(LU\.2\)", r"DRC_RULE \d+ P-diff distance to N-tap .*\(LU\.3\)",
          r"FAIL magic-drc"])


# ---------------------------------------------------------------------------
def gds_edit(src, dst, fn):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(src))
    fn(lay)
    lay.write(str(dst))


def gds_abstract():
    """The INV_X1 of the merged GDS loses its diffusion (as a LEF abstract would)."""
    d = fresh("gds")
    logic = os.environ.get("FLOW_LOGIC", "INV_X1").split()[0]

    def strip(lay):
        c = lay.cell(logic)
        li = lay.find_layer(*bractkit.gds_layer("diff"))
        c.shapes(li).clear()
    gds_edit(OUT / f"{TOP}.gds", d / f"{TOP}.gds", strip)
    ref = OUT / "cells"
    phys = os.environ.get("FLOW_PHYS", "TAP FILL1 FILL2 FILL4").split()
    rc, out = run([PY, str(ROOT / "flow" / "check_gds.py"), str(d / f"{TOP}.gds"), TOP, str(ref),
                   logic, ",".join(phys)])
    case("gds: logic cell without its diffusion", rc, out, True,
         [rf"GDS_FAULT {logic} differs from its .mag layout on {'/'.join(map(str, bractkit.gds_layer('diff')))}",
          rf"GDS_FAULT {logic} has no diffusion/poly in the block"])


def def_pins():
    t = (OUT / f"{TOP}.def").read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", t).group(1))
    pins = []
    for m in re.finditer(r"^\s+- (\S+) \+ NET \S+ \+ DIRECTION (INPUT|OUTPUT).*?\+ LAYER (met\d) "
                         r"\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \).*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)",
                         t, re.S | re.M):
        n, _, l, x0, y0, x1, y1, px, py, o = m.groups()
        if o != "N":
            continue
        pins.append((n, l, int(px) + int(x0), int(py) + int(y0), int(px) + int(x1), int(py) + int(y1)))
    return dbu, pins


def drc_damage():
    """A met1 sliver 0.07 um from the lower VGND rail, outside any cell."""
    d = fresh("drc")
    t = (OUT / f"{TOP}.def").read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", t).group(1))
    m = re.search(r"^ROW \S+ \S+ (-?\d+) (-?\d+) ", t, re.M)
    x0, y0 = int(m.group(1)), int(m.group(2))
    half = round(bractkit.tech()["template"]["rail_width"] * dbu / 2)

    def add(lay):
        import klayout.db as db
        top = lay.cell(TOP)
        li = lay.layer(*bractkit.gds_layer("met1"))
        scale = round(1 / lay.dbu / dbu)   # DEF units to GDS database units
        y_hi = (y0 - half - 70) * scale
        top.shapes(li).insert(db.Box((x0 + 200) * scale, y_hi - 140 * scale, (x0 + 900) * scale, y_hi))
    gds_edit(OUT / f"{TOP}.gds", d / f"{TOP}.gds", add)
    rc, out = run([PY, str(RUN), "drc", "--gds", str(d / f"{TOP}.gds")], {"FLOW_OUT": str(d)})
    case("drc: met1 sliver too close to a rail", rc, out, True,
         [r"FAIL magic-drc \S+: [1-9]\d* error", r"DRC_RULE \d+ .*[Mm]etal1 spacing.*met1\.2",
          r"FAIL klayout-drc \S+: [1-9]\d* item", r"KDRC_RULE \d+ m1\.2"])


def def_segments(layer):
    """The straight two-point wires of one layer in the routed DEF, per signal net:
    [(net, x1, y1, x2, y2)] in DEF units, and every point (wire end, via) of each net."""
    t = (OUT / f"{TOP}.def").read_text()
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", t, re.S | re.M).group(1)
    segs, points = [], {}
    for m in re.finditer(r"^\s+- (\S+) .*?;\s*$", nets, re.S | re.M):
        net = m.group(1)
        body = m.group(0)
        for lay, x1, y1, rest in re.findall(r"(?:ROUTED|NEW) (\S+) \( (-?\d+) (-?\d+)(?: \S+)? \)(.*)", body):
            x1, y1 = int(x1), int(y1)
            points.setdefault(net, set()).add((lay, x1, y1))
            m2 = re.match(r" \( (\S+) (\S+)(?: \S+)? \)", rest)
            if not m2:
                continue
            x2 = x1 if m2.group(1) == "*" else int(m2.group(1))
            y2 = y1 if m2.group(2) == "*" else int(m2.group(2))
            points[net].add((lay, x2, y2))
            if lay == layer:
                segs.append((net, x1, y1, x2, y2))
    return segs, points


def lvs_cases():
    # 1. The routed netlist with two nets swapped: the inputs of the first two INV_X1 whose
    #    input nets differ and appear once each as an INV_X1 input.
    d = fresh("lvs_swap")
    v = (OUT / f"{TOP}_lvs.v").read_text()
    ins = re.findall(r"^\s*INV_X1 \S+ \((\.A\([^)]+\)),", v, re.M)
    once = [a for a in dict.fromkeys(ins) if v.count(a) == 1]
    assert len(once) >= 2, "no two INV_X1 inputs to swap"
    a, b = once[0], once[1]
    v2 = v.replace(a, "@@").replace(b, a).replace("@@", b)
    (d / "swapped.v").write_text(v2)
    rc, out = run([PY, str(RUN), "lvs", "--verilog", str(d / "swapped.v"), "--out", str(d / "lvs")])
    case(f"lvs: netlist with two INV_X1 inputs swapped ({a} <-> {b})", rc, out, True,
         [rf"LVS_FAULT {TOP}: ", rf"LVS_RESULT dirty {TOP}", r"FAIL block-lvs"])

    # 2. An open: one routed net cut in the merged GDS. The longest straight met2 wire of a
    #    signal net (no via or wire end of its net within 1 um of its middle) loses 0.4 um of
    #    metal across its middle, 0.03 um wider than the wire on each side (a neighbour sits
    #    0.14 um or more away). The extracted layout has that net in two pieces, one net
    #    more than the netlist.
    d = fresh("lvs_cut")
    segs, points = def_segments("met2")
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", (OUT / f"{TOP}.def").read_text()).group(1))
    best = None
    for net, x1, y1, x2, y2 in segs:
        if x1 != x2 and y1 != y2:
            continue
        mx, my = (x1 + x2) // 2, (y1 + y2) // 2
        if any(abs(px - mx) + abs(py - my) < dbu for _, px, py in points[net]):
            continue
        ln = abs(x2 - x1) + abs(y2 - y1)
        if best is None or ln > best[0]:
            best = (ln, net, x1, y1, x2, y2, mx, my)
    assert best, "no straight met2 wire to cut"
    ln, net, x1, y1, x2, y2, mx, my = best
    w = round(0.14 * dbu / 2 + 0.03 * dbu)      # half the cut across the wire
    h = round(0.2 * dbu)                         # half the cut along it

    def cut(lay):
        import klayout.db as db
        s = round(1 / lay.dbu / dbu)
        top = lay.cell(TOP)
        li = lay.layer(*bractkit.gds_layer("met2"))
        box = db.Box((mx - w) * s, (my - h) * s, (mx + w) * s, (my + h) * s) if x1 == x2 else \
            db.Box((mx - h) * s, (my - w) * s, (mx + h) * s, (my + w) * s)
        before = db.Region(top.shapes(li))
        after = before - db.Region(box)
        assert after.area() < before.area(), "the cut removed no metal"
        top.shapes(li).clear()
        top.shapes(li).insert(after)
    gds_edit(OUT / f"{TOP}.gds", d / f"{TOP}.gds", cut)
    rc, out = run([PY, str(RUN), "lvs", "--gds", str(d / f"{TOP}.gds"), "--out", str(d / "lvs")])
    case(f"lvs: net {net} cut in the merged GDS (met2 wire of {ln / dbu:.2f} um at "
         f"{mx / dbu:.3f}, {my / dbu:.3f})", rc, out, True,
         [rf"LVS_FAULT {TOP}: net count differs: layout (\d+) schematic (?!\1)\d+", rf"LVS_RESULT dirty {TOP}"])

    # 3. A short: a met bar joining two neighbouring signal pins of the merged GDS.
    d = fresh("lvs_short")
    dbu, pins = def_pins()
    best = None
    for p in pins:
        for q in pins:
            if p[0] >= q[0] or p[1] != q[1]:
                continue
            if (p[3], p[5]) == (q[3], q[5]):       # same row of pins along a horizontal edge
                gap = abs(p[2] - q[2])
            elif (p[2], p[4]) == (q[2], q[4]):     # same column along a vertical edge
                gap = abs(p[3] - q[3])
            else:
                continue
            if best is None or gap < best[0]:
                best = (gap, p, q)
    if best is None:
        print("MISSED lvs short: no two signal pins on one edge and layer to join")
        results.append(("lvs short", False))
        return
    _, p, q = best
    layer = bractkit.gds_layer(p[1])   # met2, met3 or met4

    def bar(lay):
        import klayout.db as db
        s = round(1 / lay.dbu / dbu)
        lay.cell(TOP).shapes(lay.layer(*layer)).insert(
            db.Box(min(p[2], q[2]) * s, min(p[3], q[3]) * s, max(p[4], q[4]) * s, max(p[5], q[5]) * s))
    gds_edit(OUT / f"{TOP}.gds", d / f"{TOP}.gds", bar)
    rc, out = run([PY, str(RUN), "lvs", "--gds", str(d / f"{TOP}.gds"), "--out", str(d / "lvs")])
    case(f"lvs: pins {p[0]} and {q[0]} shorted on {p[1]}", rc, out, True,
         [rf"LVS_FAULT {TOP}: ", rf"LVS_RESULT dirty {TOP}"])


# ---------------------------------------------------------------------------
def sta_cases():
    s = spec()
    c0 = next(iter(s["corner"]))
    mode = s["corner"][c0]["mode"]
    sdc = (OUT / f"{mode}.sdc").read_text()
    log = (OUT / f"sta__{c0}.log").read_text()
    wns = float(re.findall(r"^STA_WNS (\S+)", log, re.M)[-1])
    period = s["mode"][mode]["period"]
    ins = re.findall(r"^STA_ENDPOINT (\S+) max from (\S+)", log, re.M)
    out_port, in_port = ins[3][0], ins[5][1]
    ck = s["sdc"]["clock"]
    variants = [
        ("sta: an output without output delay", sdc.replace(
            f"set_output_delay {s['mode'][mode]['output_delay']} -clock {ck} [all_outputs]",
            f"set_output_delay {s['mode'][mode]['output_delay']} -clock {ck} [get_ports {{{' '.join(o for o, _ in ins if o != out_port)}}}]"),
         True, [rf"STA_UNCONSTRAINED {re.escape(out_port)} max", r"FAIL block-sta: .*unconstrained"]),
        ("sta: an input without input delay", sdc.replace(
            f"set_input_delay {s['mode'][mode]['input_delay']} -clock {ck} [all_inputs]",
            f"set_input_delay {s['mode'][mode]['input_delay']} -clock {ck} [get_ports {{{' '.join(i for _, i in ins if i != in_port)}}}]"),
         True, [rf"STA_UNCONSTRAINED {re.escape(in_port)} \(no timing path starts here\)", r"FAIL block-sta: .*unconstrained"]),
        ("sta: max transition below the block's slews", re.sub(r"^set_max_transition \S+", "set_max_transition 0.0001", sdc, flags=re.M),
         True, [r"STA_LIMIT_VIOLATIONS [1-9]", r"max slew/capacitance/fanout violation"]),
        (f"sta: period {period - wns - 0.002:.4f} (setup slack -0.002)", re.sub(r"-period \S+", f"-period {period - wns - 0.002:.4f}", sdc),
         True, [r"wns=-0\.00[12]\d", r"FAIL block-sta: .*setup slack -0\.00"]),
        (f"sta: period {period - wns + 0.002:.4f} (setup slack +0.002)", re.sub(r"-period \S+", f"-period {period - wns + 0.002:.4f}", sdc),
         False, [r"wns=0\.00[12]\d", r"PASS block-sta"]),
    ]
    # Hold slack: the minimum output delay moved so that the worst hold slack is -0.002 / +0.002.
    od, whs = s["mode"][mode]["output_delay"], float(re.findall(r"^STA_WHS (\S+)", log, re.M)[-1])
    for dh, fail, reasons in ((-0.002, True, [r"whs=-0\.00[12]\d", r"FAIL block-sta: .*hold slack -0\.00"]),
                              (+0.002, False, [r"whs=0\.00[12]\d", r"PASS block-sta"])):
        variants.append((f"sta: minimum output delay {od - whs + dh:.4f} (hold slack {dh:+.3f})",
                         sdc + f"set_output_delay -min {od - whs + dh:.4f} -clock {ck} [all_outputs]\n",
                         fail, reasons))
    for i, (name, text, fail, reasons) in enumerate(variants):
        d = fresh(f"sta{i}")
        run_copy(d, {mode: text})
        rc, out = sta_in(d, c0)
        case(name, rc, out, fail, reasons)
    # Design limits: the worst slew, load and fanout the timer checks (the first violator
    # when every pin violates; slew and load to 6 digits), then each limit a hair below
    # the worst must fail on that pin, a hair above it (fanout: equal to it) must pass.
    kinds = (("max slew", "set_max_transition", 0.0001, "{:.6f}", "0.1 ps", "ns"),
             ("max capacitance", "set_max_capacitance", 0.0001, "{:.6f}", "0.1 fF", "pF"),
             ("max fanout", "set_max_fanout", 1, "{:.0f}", "1", ""))
    tight = sdc
    for _, cmd, *_ in kinds:
        tight = re.sub(rf"^{cmd} \S+", f"{cmd} {'0' if cmd.endswith('fanout') else '0.000001'}", tight,
                       flags=re.M)
    d = fresh("sta_limits")
    run_copy(d, {mode: tight})
    rc, out = sta_in(d, c0)
    probe = (d / f"sta__{c0}.log").read_text()
    for title, cmd, step, fmt, hair, unit in kinds:
        m = re.search(rf"^{title}\s*\n\s*\nPin\s+Limit\s+\w+\s+Slack\s*\n-+\n(\S+)\s+\S+\s+(\S+)\s",
                      probe, re.M)
        if not m:
            case(f"sta: worst {title} read back from the violator list", 1, out, False, [])
            continue
        pin, worst = m.group(1), float(m.group(2))
        past, inside = worst - step, worst + (0 if cmd.endswith("fanout") else step)
        for lim, fail in ((past, True), (inside, False)):
            d = fresh(f"sta_{cmd}_{'past' if fail else 'inside'}")
            run_copy(d, {mode: re.sub(rf"^{cmd} \S+", f"{cmd} {fmt.format(lim)}", sdc, flags=re.M)})
            rc, out = sta_in(d, c0)
            log_ = (d / f"sta__{c0}.log").read_text()
            sec = re.search(rf"^{title}\s*\n(.*?)(?:\n\s*\n\S|\Z)", log_, re.M | re.S)
            out += "\n" + "\n".join(l for l in (sec.group(1) if sec else "").splitlines()
                                     if "(VIOLATED)" in l)[:300]
            where = "below" if fail else ("at" if lim == worst else "above")
            key = title.replace(" ", "_")
            case(f"sta: {cmd} {fmt.format(lim)} {unit}, {hair} {where} the worst {title} "
                 f"{fmt.format(worst)} ({pin})", rc, out, fail,
                 [rf"STA_LIMIT_SLACK {key} -", rf"FAIL block-sta: .*{key} worst slack -"] if fail else
                 [r"STA_LIMIT_VIOLATIONS 0$", rf"STA_LIMIT_SLACK {key} [0-9]", r"PASS block-sta"])


def sta_corners():
    """Each corner judged on its own: for each corner in turn, a copy of the run in which that
    corner alone reads a copy of its mode's SDC with the clock period moved so that its worst
    setup slack is 1 % of its critical path below zero; the other corners keep their SDC. Each
    corner run alone: the damaged one must fail on its setup slack, every other one pass. Then
    `make block-sta` on the copy (every corner in the spec's order) must fail on that corner
    after passing the ones before it."""
    s = spec()
    corners = list(s["corner"])
    for k, ck in enumerate(corners):
        log = (OUT / f"sta__{ck}.log").read_text()
        wns = float(re.findall(r"^STA_WNS (\S+)", log, re.M)[-1])
        crit = float(re.findall(r"^STA_CRITICAL (\S+)", log, re.M)[-1])
        mode = s["corner"][ck]["mode"]
        period = s["mode"][mode]["period"]
        push = round(0.01 * crit, 4)
        moved = period - wns - push
        sdc, n = re.subn(r"-period \S+", f"-period {moved:.4f}", (OUT / f"{mode}.sdc").read_text())
        assert n == 1, f"no create_clock -period in {mode}.sdc"
        d = fresh(f"sta_corner_{ck}")
        run_copy(d, {f"{mode}_{ck}": sdc}, {ck: f"{mode}_{ck}"})
        for c in corners:
            rc, out = sta_in(d, c)
            if c == ck:
                case(f"sta corners: {ck} with its setup slack pushed to -{push:g} ns (period {moved:.4f}), "
                     f"run alone", rc, out, True, [rf"^FAIL block-sta: STA {ck}: setup slack -"])
            else:
                case(f"sta corners: {c} beside the damaged {ck}, run alone", rc, out, False,
                     [rf"^STA_RESULT {c} ", r"^PASS block-sta"])
        rc, out = run(["make", "-s", "-C", str(ROOT), "block-sta", "FLOW_DEPS=0", f"FLOW_OUT={d}"])
        ok_before = len(re.findall(r"^PASS block-sta", out, re.M)) == k
        case(f"sta corners: make block-sta with {ck} damaged (corner {k + 1} of {len(corners)})", rc, out, True,
             [rf"^FAIL block-sta: STA {ck}: setup slack -"] +
             [rf"^STA_RESULT {c} .* wns=\d" for c in corners[:k]])
        if not ok_before:
            print(f"MISSED sta corners: make block-sta passed {len(re.findall(r'^PASS block-sta', out, re.M))} "
                  f"corner(s) before {ck}, expected {k}")
            results.append((f"sta corners: corners before {ck}", False))


def specback_cases():
    """The print-back check sees a value the tools used that is not the spec's."""
    s = spec()
    c0 = next(iter(s["corner"]))
    mode = s["corner"][c0]["mode"]
    d = fresh("specback")
    want = s["mode"][mode]["input_delay"]
    bad = round(want * 1.5, 6)
    sdc = (OUT / f"{mode}.sdc").read_text().replace(f"set_input_delay {want} ", f"set_input_delay {bad} ")
    run_copy(d, {mode: sdc})
    rc, out = sta_in(d, c0)
    rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)])
    case("specback: an SDC with another input delay than the spec", rc, out, True,
         [rf"SPEC_FAULT {c0} set_input_delay on \d+ ports: used {bad}", r"SPEC_MISMATCH [1-9]"])
    # The RC corner pairing: run a corner with another corner's rules file.
    other = next(r for r in ("min", "nom", "max") if r != s["corner"][c0]["rc"])
    d = fresh("specback_rc")
    run_copy(d)
    t = (d / "spec.tcl").read_text()
    t = re.sub(rf"^set spec\(corner\.{c0}\.rcfile\) \{{(.*)\.\w+\.calibre\}}",
               lambda m: f"set spec(corner.{c0}.rcfile) {{{m.group(1)}.{other}.calibre}}", t, flags=re.M)
    (d / "spec.tcl").write_text(t)
    rc, out = sta_in(d, c0)
    rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)])
    case(f"specback: corner {c0} extracted with the {other} rules", rc, out, True,
         [rf"SPEC_FAULT {c0} OpenRCX rules: used \S+\.{other}\.calibre", rf"SPEC_FAULT {c0} OpenRCX read: used \S+\.{other}\.calibre"])
    # A spec file that itself pairs a corner against the pairing rule (the slow corner with the
    # nominal RC), and a run that follows that file: spec and run agree, the rule must not.
    c1 = next(c for c in s["corner"] if specfile.rc_rule(c)[0] != "nom")
    rule, proc = specfile.rc_rule(c1)
    d = fresh("specback_rule")
    run_copy(d)
    text, n = re.subn(rf"(\[corner\.{c1}\]\n(?:[^\[].*\n)*?rc = )\"\w+\"", r'\g<1>"nom"',
                      specfile.SPEC.read_text(), count=1)
    assert n == 1, f"no rc line of [corner.{c1}] in {specfile.SPEC}"
    (d / "spec.toml").write_text(text)
    t = (d / "spec.tcl").read_text()
    t = re.sub(rf"^set spec\(corner\.{c1}\.rc\) .*$", f"set spec(corner.{c1}.rc) {{nom}}", t, flags=re.M)
    t = re.sub(rf"^set spec\(corner\.{c1}\.rcfile\) \{{(.*)\.\w+\.calibre\}}",
               lambda m: f"set spec(corner.{c1}.rcfile) {{{m.group(1)}.nom.calibre}}", t, flags=re.M)
    (d / "spec.tcl").write_text(t)
    rc, out = sta_in(d, c1)
    rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)], {"BRACT_SPEC": str(d / "spec.toml")})
    case(f"specback: a spec file pairing {c1} with RC nom, and a run that follows it", rc, out, True,
         [rf"^SPEC_FAULT {c1} rc corner by the pairing rule \(process corner {proc}\): used nom, spec {rule}$",
          rf"^SPEC_FAULT {c1} OpenRCX read by the pairing rule: used \S+\.nom\.calibre, spec \S+\.{rule}\.calibre$",
          rf"^SPEC_USED {c1} rc corner: nom \(spec nom\) ok$"])


def specback_held():
    """The print-back with its held values missing: for each corner, a copy of the run whose
    STA log lacks one kind of print-back line (or whose written-back SDC is gone) must fail
    the print-back check on that item, named."""
    s = spec()
    for c in s["corner"]:
        kinds = [
            ("the Liberty held (STA_HELD_LIB lines)", r"^STA_HELD_LIB .*\n", None,
             [rf"^SPEC_FAULT {c} Liberty held at the end: used \[\], spec "]),
            ("the parasitic annotation (report_parasitic_annotation's Found lines)",
             r"^Found \d+ (?:partially )?unannotated drivers\.\n", None,
             [rf"^SPEC_FAULT {c} report_parasitic_annotation: not found"]),
            ("the wire capacitance held (STA_HELD_WIRECAP)", r"^STA_HELD_WIRECAP .*\n", None,
             [rf"^SPEC_FAULT {c} STA_HELD_WIRECAP: not found"]),
            ("the print-back's start (STA_PRINTBACK)", r"^STA_PRINTBACK .*\n", None,
             [rf"^SPEC_FAULT {c} print-back section \(STA_PRINTBACK \.\. STA_DONE\): not found"]),
            ("the SDC written back (write_sdc's file)", None, f"{TOP}__{c}.readback.sdc",
             [rf"^SPEC_FAULT {c} STA run \(sta__{c}\.log, {TOP}__{c}\.readback\.sdc\): not found"]),
        ]
        for i, (what, pat, gone, reasons) in enumerate(kinds):
            d = fresh(f"specback_held_{c}_{i}")
            copy_run(d)
            log = d / f"sta__{c}.log"
            if pat:
                text, n = re.subn(pat, "", log.read_text(), flags=re.M)
                if n == 0:
                    case(f"specback: {c} log without {what}: no such line to take out", 1, "", False, [])
                    continue
                log.write_text(text)
            else:
                (d / gone).unlink()
            rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)])
            case(f"specback: {c} STA log without {what}", rc, out, True, reasons + [r"^SPEC_MISMATCH [1-9]"])


def f32(x):
    """x as OpenSTA holds a time: a 32-bit float."""
    import struct
    return struct.unpack("f", struct.pack("f", x))[0]


def specback_period_edges():
    """The print-back gate end to end (check_spec.py gate(): 1e-6 relative or 1e-6): the
    timer reads an SDC whose clock period is moved a hair past / inside the limit, the
    expectation is the undamaged spec. On the longest period (the 0.3 V mode), where the
    relative term rules and the 6-decimal print-back resolves it. OpenSTA keeps times as
    float32: at 400000 ns its step is 0.03125 ns, 7.8 % of the 0.4 ns limit, so the hair is
    10 % of the limit: x(1 +- 1.1e-6) fails, x(1 +- 0.9e-6) passes; each period is checked
    to stay on its side of the limit once rounded to float32 before the run."""
    s = spec()
    c = max(s["corner"], key=lambda k: s["mode"][s["corner"][k]["mode"]]["period"])
    mode = s["corner"][c]["mode"]
    period = s["mode"][mode]["period"]
    base = (OUT / f"{mode}.sdc").read_text()
    for f, fail in ((+1.1e-6, True), (-1.1e-6, True), (+0.9e-6, False), (-0.9e-6, False)):
        side = "above" if f > 0 else "below"
        d = fresh(f"specback_period_{'past' if fail else 'inside'}_{side}")
        p = period * (1 + f)
        held = f32(float(f"{p:.4f}"))
        assert (abs(held - period) > 1e-6 * period) == fail, f"float32 {held} crosses the limit"
        sdc, n = re.subn(r"-period \S+", f"-period {p:.4f}", base)
        assert n == 1, "no create_clock -period in " + mode
        run_copy(d, {mode: sdc})       # the mode's own file name: only the number differs
        rc, out = sta_in(d, c)
        rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)])
        name = (f"specback: {c} clock period {p:.4f} ns in the SDC (float32 {held:.5f}), spec {period:g} "
                f"x (1 {f:+.3g})")
        if fail:
            case(name, rc, out, True,
                 [rf"^SPEC_FAULT {c} clock period: used \S+, spec {period}: OUT:{side}:rel ",
                  r"^SPEC_MISMATCH 1$"])
        else:
            case(name, rc, out, False,
                 [rf"^SPEC_USED {c} clock period: \S+ \(spec {period}\) ok: in:{side}:rel ",
                  r"^SPEC_MISMATCH 0$"])


def specback_late():
    """A constraint changed late in flow/sta.tcl, after every timing command, just before the
    print-back: the print-back (the script's last commands) must show it. Each case is a patch
    (tests/cases/block/sta_late_*.patch, a deliberate test bug) that puts one line in front of
    the print-back section of a copy of flow/; the copy's run.py runs its patched sta.tcl."""
    s = spec()
    c0 = next(iter(s["corner"]))
    src = (ROOT / "flow" / "sta.tcl").read_text()
    mark = "# ---- print-back: the last commands"
    assert src.count(mark) == 1, "no print-back section in flow/sta.tcl"
    spef = (ROOT / "tests" / "cases" / "block" / "sta_late_spef.patch").read_text()
    other = re.search(r"^\+read_spef \$out/\$\{top\}__(\S+)\.spef$", spef, re.M).group(1)
    assert s["corner"][other]["rc"] != s["corner"][c0]["rc"], f"{other} has {c0}'s RC corner"
    cases = [
        # write_sdc leaves out a derate of 1.0 (the timer's default): the print-back has none.
        ("sta_late_derate.patch", "a late derate of 1.0",
         [rf"SPEC_FAULT {c0} derate late: not found in the tool's print-back"]),
        ("sta_late_load.patch", "a late zero load on every output",
         [rf"SPEC_FAULT {c0} set_load -pin_load on \d+ ports: used 0\.0, spec "]),
        ("sta_late_spef.patch", f"the {other} corner's parasitics read late",
         [rf"SPEC_FAULT {c0} wire capacitance held at the end = SPEF \S+, pF: used "]),
        ("sta_late_max_transition.patch", "a late max transition of 2.0 ns",
         [rf"SPEC_FAULT {c0} set_max_transition: used 2\.0, "]),
    ]
    for i, (patch, name, reasons) in enumerate(cases):
        d = fresh(f"specback_late{i}")
        run_copy(d)
        flow = patched_flow(d, patch)
        if flow is None:
            results.append((name, False))
            continue
        rc, out = sta_in(d, c0, flow)
        rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(d)])
        case(f"specback: {name} in sta.tcl before its print-back ({c0}, {patch})", rc, out, True,
             reasons + [r"^SPEC_MISMATCH [1-9]"])
    # The same copy with the line moved after the print-back would pass unseen: the
    # print-back must stay the script's last section (nothing but STA_DONE after it).
    tail = src[src.index(mark):]
    cmds = [l for l in tail.splitlines()[1:] if l.strip() and not l.lstrip().startswith("#")]
    ok = cmds and cmds[-1].startswith('puts "STA_DONE') and \
        not any(re.match(r"\s*(set_|read_|report_checks|create_|remove_)", l) for l in cmds)
    print(f"{'PASSES' if ok else 'MISSED'} specback: nothing but the print-back and STA_DONE "
          f"follows `{mark}` in flow/sta.tcl")
    results.append(("specback: print-back last", bool(ok)))


def timing_edges():
    """The committed timing (flow/timing.toml) against the block run, end to end: a copy with
    the first corner's critical-path delay (then its slack) moved 1.02 x the limit past it
    fails, 0.98 x inside passes (check_spec.py timing_gate(): 0.5 % of the path, 1 ps floor)."""
    import tomllib
    import check_spec
    s = spec()
    base = check_spec.TIMING.read_text()   # the committed timing check_spec.py reads (BRACT_TIMING)
    tm = tomllib.loads(base)
    for c in list(s["corner"])[:1]:   # one corner end to end; every term and side: the synthetic cases
        crit = tm["corner"][c]["critical"]
        lim = max(check_spec.TIMING_REL * crit, check_spec.TIMING_FLOOR)
        for key, what in (("critical", "critical-path delay"), ("wns", "worst setup slack")):
            want = tm["corner"][c][key]
            for f, fail in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
                # the committed value moved: the run then lies on the other side of it
                moved = want - f * lim
                side = "above" if f > 0 else "below"
                d = fresh(f"timing_{c}_{key}_{'past' if fail else 'inside'}_{side}")
                txt, n = re.subn(rf"(\[corner\.{c}\]\n(?:.*\n)*?{key} = )\S+", rf"\g<1>{moved:.6f}", base, count=1)
                assert n == 1, f"{key} of {c} not in timing.toml"
                (d / "timing.toml").write_text(txt)
                rc, out = run([PY, str(ROOT / "flow" / "check_spec.py"), str(OUT)], {"BRACT_TIMING": str(d / "timing.toml")})
                label = f"timing: {c} committed {what} {moved:.6f} ns, the run {f:+.2f} x the limit from it"
                pat = rf"{c} {what} vs timing\.toml, ns: \S+ \(spec \S+\) "
                if fail:
                    case(label, rc, out, True, [rf"^SPEC_FAULT {c} {what} vs timing\.toml, ns: used .*OUT:{side}:",
                                                r"^SPEC_MISMATCH 1$"])
                else:
                    case(label, rc, out, False, [rf"^SPEC_USED {pat}ok: in:{side}:", r"^SPEC_MISMATCH 0$"])


def main():
    bractkit.require_kit()
    for need in (OUT / f"{TOP}.def", OUT / f"{TOP}.gds", OUT / f"{TOP}_lvs.v", OUT / "spec.tcl"):
        if not need.exists():
            print(f"FAIL block-damage: {need} is missing: run `make block` first")
            return 1
    groups = {"spec": [spec_pairing], "route": [route_violations, route_log_markers],
              "determinism": [determinism], "latchup": [latchup], "gds": [gds_abstract],
              "drc": [drc_damage], "lvs": [lvs_cases], "sta": [sta_cases], "stacorners": [sta_corners], "specback": [specback_cases],
              "specheld": [specback_held], "specedges": [specback_period_edges], "speclate": [specback_late], "timing": [timing_edges]}
    pick = sys.argv[1:] or list(groups)
    for g in pick:
        if g not in groups:
            print(f"FAIL block-damage: no group {g} (groups: {' '.join(groups)})")
            return 2
        for f in groups[g]:
            f()
    bad = [n for n, ok in results if not ok]
    print(f"DAMAGE {len(results) - len(bad)} of {len(results)} as expected")
    if not results:
        print("FAIL block-damage: no case ran")
        return 1
    for n in bad:
        print(f"DAMAGE_MISSED {n}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
