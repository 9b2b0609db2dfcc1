"""Cell LEF of the library, written from the cells' GDS (which Magic writes from the .mag), and
its check.

  lef.py write OUT.lef --gds DIR --schem DIR --tap TAP CELL... [--phys CELL...]
  lef.py check LEF [--ref REF.lef] [--gates G,G...] --lib LIB... --gds DIR --schem DIR --tap TAP CELL... [--phys CELL...]
  lef.py diff LEF --ref REF.lef      only the equality gate

write: header (VERSION, BUSBITCHARS, DIVIDERCHAR, the SITE bract_site from tech/sky130_hs.toml),
then one MACRO per cell: CLASS CORE (TAP: CORE WELLTAP, FILL: CORE SPACER), SYMMETRY X Y, SITE,
SIZE from the placement boundary; pins: signal pins = the li1 shapes under their label, VPWR/VGND
= the met1 shapes under their label, VPB = the nwell under its label, VNB = the pwell pin; OBS =
the other li1 and met1. Directions from the cell's declaration in its schematic (scripts/cells.py):
the declared output (of a logic or tie cell) is OUTPUT, every other signal pin INPUT. Deterministic; its only run-dependent line is the `# source:` comment (the GDS folder).

check (each prints LEF_FAULT lines, exit 1 on any); the gates, all by default (--gates picks some):
  - equality with REF (only with --ref) after the normalisation: drop comment lines (`#` first),
    strip line ends; the diff is printed;
  form:   SITE bract_site is declared with the template's size and every MACRO uses it, its SIZE
          is a whole number of sites by one row, CLASS and SYMMETRY are as above;
  shapes: every schematic port is a pin, every pin rectangle lies on the layout shape of that pin
          (same layer, connected to the pin's label in the GDS), and every pin has geometry;
  access: every signal pin has an access point on the track grid: a point on an li1 x-track
          (li_x_offset + k li_x_pitch) and a met1 y-track (m1_offset + k m1_pitch) where an
          li.1-wide square lies inside the pin;
  the meaning of the LEF, against the layout and the Liberty files:
  size:   ORIGIN 0 0 and SIZE equal to the layout's boundary (Magic's prBoundary), exactly (to the
          database unit), and the boundary starts at (0, 0);
  roles:  each pin's DIRECTION and USE as the Liberty files (--lib, every one, which must agree)
          give them, read here on their own (char/libparse.py), not through the writer's
          directions(): a pin's direction input/output/inout is INPUT/OUTPUT/INOUT, USE SIGNAL; a
          pg_pin of pg_type primary_power or nwell is INOUT POWER, primary_ground or pwell INOUT
          GROUND; and the macro's pins are the Liberty cell's pins and pg_pins, no more, no fewer;
  obs:    on li1 and met1, every layout shape that is not a pin's shape (not connected to a pin's
          label on that layer) is covered by the macro's OBS on that layer, and no OBS rectangle
          overlaps a pin's shape.
"""
import argparse
import difflib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))

import klayout.db as kdb

import layers as L
from bractkit import tech
from spicenet import subckts
import cells  # the cell declarations
import libparse  # the roles gate's own reading of the Liberty files

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
GATES = ("form", "shapes", "access", "size", "roles", "obs")
OBS_LAYERS = ("li1", "met1")   # the routing layers a cell may draw outside its pins
SITE_SYMMETRY = "Y"
SYMMETRY = "X Y"


def um(v):
    return f"{v:.3f}"


def load(gdsdir, cell):
    ly = kdb.Layout()
    ly.read(str(Path(gdsdir) / f"{cell}.gds"))
    c = ly.cell(cell)
    if c is None:
        raise SystemExit(f"LEF_FAULT {gdsdir}/{cell}.gds has no cell {cell}")
    return ly, c


def region(ly, c, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(c.begin_shapes_rec(li)).merged()


def labels(ly, c, ld):
    """{name: [Point]} of the texts on a label layer."""
    out = {}
    li = ly.find_layer(*ld)
    if li is None:
        return out
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.setdefault(t.string, []).append(kdb.Point(t.x, t.y))
        it.next()
    return out


def under(reg, pts):
    """The merged polygons of reg that hold any of the points."""
    probe = kdb.Region([kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in pts])
    return reg.interacting(probe)


def rects(reg):
    out = []
    for poly in reg.each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise SystemExit(f"LEF_FAULT non-Manhattan shape {t}")
            out.append(t.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in out)


def boundary(ly, c):
    b = region(ly, c, L.BOUNDARY_MAGIC).bbox()
    if b.empty():
        raise SystemExit(f"LEF_FAULT cell {c.name} has no boundary layer {L.BOUNDARY_MAGIC}")
    return b


def ports(schem, cell):
    """The schematic's ports of the cell, in its .subckt order."""
    path = Path(schem) / f"{cell}.spice"
    sc = subckts(path)
    if cell not in sc:
        raise SystemExit(f"LEF_FAULT no subckt {cell} in {path}")
    return sc[cell]["ports"]


def directions(schem, cell):
    """The writer's {signal pin: DIRECTION} from the cell's declaration (scripts/cells.py: the
    declared output is OUTPUT, every other signal pin INPUT). A declaration the devices
    contradict stops: an input on a drain/source and no gate, or an output on no drain/source.
    The roles gate does not use it (liberty_roles)."""
    path = Path(schem) / f"{cell}.spice"
    sc = subckts(path)
    if cell not in sc:
        raise SystemExit(f"LEF_FAULT no subckt {cell} in {path}")
    try:
        decl = cells.read(path)
    except cells.DeclError as e:
        raise SystemExit(f"LEF_FAULT {e}")
    gate, chan = set(), set()
    for e in sc[cell]["elements"]:
        if e[0][0] in "xXmM" and len(e) >= 6:
            d, g, s = e[1], e[2], e[3]
            gate.add(g)
            chan.update((d, s))
    out = {}
    for p in decl.inputs:
        if p not in gate:
            raise SystemExit(f"LEF_FAULT {cell}: declared input {p} drives no gate")
        out[p] = "INPUT"
    if decl.logic or decl.tie:
        if decl.output not in chan:
            raise SystemExit(f"LEF_FAULT {cell}: declared output {decl.output} is on no drain/source")
        out[decl.output] = "OUTPUT"
    return out


LIB_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LIB_PG_USE = {"primary_power": "POWER", "nwell": "POWER", "primary_ground": "GROUND", "pwell": "GROUND"}


def liberty_roles(libs, names):
    """{cell: {pin: (DIRECTION, USE, source)}} of the named cells from every Liberty file, and the
    faults: a file that does not read, a cell missing from a file, a direction or pg_type
    outside the tables above, a pin that one file has and another lacks or gives another role."""
    if not libs:
        return {}, ["no Liberty file given (--lib): the pin roles have nothing to be judged by"]
    faults, per_file = [], []
    for path in libs:
        try:
            got = libparse.cells(Path(path).read_text(), set(names))
        except (OSError, ValueError) as e:
            faults.append(f"Liberty {path} does not read: {e}")
            continue
        here = {}
        for cell in names:
            g = got.get(cell)
            if g is None:
                faults.append(f"{cell}: no cell group in the Liberty {path}")
                continue
            pins = here.setdefault(cell, {})
            for pg in g.groups("pg_pin"):
                t = pg.value("pg_type")
                if t not in LIB_PG_USE:
                    faults.append(f"{cell}: pg_pin {pg.args[0]} has pg_type {t} in {path}, not one of "
                                  f"{', '.join(LIB_PG_USE)}")
                pins[pg.args[0]] = ("INOUT", LIB_PG_USE.get(t, f"pg_type {t}"))
            for pin in g.groups("pin"):
                d = pin.value("direction")
                if d not in LIB_DIRECTION:
                    faults.append(f"{cell}: pin {pin.args[0]} has direction {d} in {path}, not one of "
                                  f"{', '.join(LIB_DIRECTION)}")
                pins[pin.args[0]] = (LIB_DIRECTION.get(d, f"direction {d}"), "SIGNAL")
        per_file.append((Path(path).name, here))
    roles = {}
    for cell in names:
        have = roles.setdefault(cell, {})
        for src, here in per_file:
            for pin, r in here.get(cell, {}).items():
                if pin in have and have[pin][:2] != r:
                    faults.append(f"{cell}: pin {pin} is {' '.join(have[pin][:2])} in {have[pin][2]} "
                                  f"but {' '.join(r)} in {src}")
                have.setdefault(pin, r + (src,))
        for src, here in per_file:
            if cell in here:
                for pin in sorted(set(have) - set(here[cell])):
                    faults.append(f"{cell}: pin {pin} of {have[pin][2]} is not in {src}")
    return roles, faults


def cell_class(cell, tap, phys):
    if cell == tap:
        return "CORE WELLTAP"
    if cell in phys:
        return "CORE SPACER"
    return "CORE"


def pin_shapes(ly, c, ports):
    """{pin: (lef_layer, Region)} for the ports, from the label layers."""
    li1 = region(ly, c, L.LI1)
    met1 = region(ly, c, L.MET1)
    nwell = region(ly, c, L.NWELL)
    pwpin = region(ly, c, L.PWELL_PIN)
    lab_li, lab_m1 = labels(ly, c, L.LI1_LABEL), labels(ly, c, L.MET1_LABEL)
    lab_nw, lab_pw = labels(ly, c, L.NWELL_LABEL), labels(ly, c, L.PWELL_LABEL)
    out = {}
    for p in ports:
        if p in ("VPWR", "VGND"):
            out[p] = ("met1", under(met1, lab_m1.get(p, [])))
        elif p == "VPB":
            out[p] = ("nwell", under(nwell, lab_nw.get(p, [])))
        elif p == "VNB":
            out[p] = ("pwell", under(pwpin, lab_pw.get(p, [])))
        else:
            out[p] = ("li1", under(li1, lab_li.get(p, [])))
    return out, li1, met1


def macro(gdsdir, schem, cell, tap, phys, t):
    ly, c = load(gdsdir, cell)
    dbu = ly.dbu
    f = lambda v: um(v * dbu)
    pins = ports(schem, cell)
    dirs = directions(schem, cell)
    b = boundary(ly, c)
    shapes, li1, met1 = pin_shapes(ly, c, pins)
    lines = [f"MACRO {cell}", f"  CLASS {cell_class(cell, tap, phys)} ;", f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {f(b.width())} BY {f(b.height())} ;",
             f"  SYMMETRY {SYMMETRY} ;", f"  SITE {t['template']['site_name']} ;"]
    used = {"li1": kdb.Region(), "met1": kdb.Region()}
    for p in pins:
        layer, reg = shapes[p]
        if reg.is_empty():
            raise SystemExit(f"LEF_FAULT {cell} pin {p}: no {layer} shape under a label {p}")
        if p in SUPPLIES:
            use = SUPPLY_USE[p]
            d = "INOUT"
        else:
            use, d = "SIGNAL", dirs[p]
        lines += [f"  PIN {p}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if p in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT {f(x1)} {f(y1)} {f(x2)} {f(y2)} ;" for x1, y1, x2, y2 in rects(reg)]
        lines += ["    END", f"  END {p}"]
        if layer in used:
            used[layer] += reg
    obs = [("li1", li1 - used["li1"]), ("met1", met1 - used["met1"])]
    if any(not r.is_empty() for _, r in obs):
        lines.append("  OBS")
        for layer, reg in obs:
            if reg.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {f(x1)} {f(y1)} {f(x2)} {f(y2)} ;" for x1, y1, x2, y2 in rects(reg)]
        lines.append("  END")
    lines.append(f"END {cell}")
    return lines


def source_name(gds):
    """The GDS folder, relative to the repo when inside it, so the committed
    LEF names no machine's path."""
    p = Path(gds).resolve()
    root = Path(__file__).resolve().parents[1]
    return p.relative_to(root) if p.is_relative_to(root) else p


def write(a):
    t = tech()
    tp = t["template"]
    out = ["# Bract cell LEF, written by signoff/lef.py; make lef. Do not edit.",
           f"# source: {source_name(a.gds)}",
           "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"SITE {tp['site_name']}", "  CLASS CORE ;", f"  SYMMETRY {SITE_SYMMETRY} ;",
           f"  SIZE {um(tp['site'])} BY {um(tp['row'])} ;", f"END {tp['site_name']}", ""]
    for cell in a.cells + a.phys:
        out += macro(a.gds, a.schem, cell, a.tap, a.phys, t)
        out.append("")
    out.append("END LIBRARY")
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(out) + "\n")
    print(f"LEF_WRITTEN {a.out} macros={len(a.cells) + len(a.phys)}")
    return 0


def normalise(text):
    """The stated normalisation: comment lines dropped, line ends stripped."""
    return [l.rstrip() for l in text.splitlines() if not l.lstrip().startswith("#")]


def parse(text):
    """{macro: {"attrs": {...}, "pins": {pin: [(layer, (x1,y1,x2,y2)), ...]},
    "pin_attrs": {pin: {"DIRECTION": .., "USE": ..}}, "obs": [(layer, (x1,y1,x2,y2)), ...],
    "obs_sections": n}} and the SITE."""
    macros, site = {}, None
    cur = pin = layer = None
    in_site = None
    for raw in normalise(text):
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "SITE" and cur is None:
            in_site = {"name": tok[1]}
            continue
        if in_site is not None:
            if k == "END":
                site, in_site = in_site, None
            elif k == "SIZE":
                in_site["size"] = (float(tok[1]), float(tok[3]))
            else:
                in_site[k] = " ".join(tok[1:])
            continue
        if k == "MACRO":
            cur, pin = tok[1], None
            macros[cur] = {"attrs": {}, "pins": {}, "pin_attrs": {}, "obs": [], "obs_sections": 0}
        elif cur is None:
            continue
        elif k == "PIN":
            pin = tok[1]
            macros[cur]["pins"][pin] = []
            macros[cur]["pin_attrs"][pin] = {}
        elif k == "OBS":
            pin = "__OBS__"
            macros[cur]["obs_sections"] += 1
        elif k == "LAYER":
            layer = tok[1]
        elif k == "RECT" and pin and pin != "__OBS__":
            macros[cur]["pins"][pin].append((layer, tuple(float(v) for v in tok[1:5])))
        elif k == "RECT" and pin == "__OBS__":
            macros[cur]["obs"].append((layer, tuple(float(v) for v in tok[1:5])))
        elif k in ("DIRECTION", "USE") and pin and pin != "__OBS__":
            macros[cur]["pin_attrs"][pin][k] = " ".join(tok[1:])
        elif k == "END" and len(tok) == 1 and pin == "__OBS__":
            pin = None
        elif k == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif k == "END" and len(tok) > 1 and tok[1] == cur:
            cur = None
        elif pin is None and k in ("CLASS", "SYMMETRY", "SITE", "SIZE", "FOREIGN", "ORIGIN"):
            macros[cur]["attrs"][k] = " ".join(tok[1:])
    return macros, site


def grid_points(lo, hi, offset, pitch):
    k = int((lo - offset) // pitch) - 1
    while offset + k * pitch <= hi + 1e-9:
        v = offset + k * pitch
        if lo - 1e-9 <= v:
            yield round(v, 6)
        k += 1


def equality(ref, lef):
    """The LEF gate: equal to REF after the normalisation. Returns the faults."""
    if not Path(ref).is_file():
        return [f"no reference LEF {ref}"]
    d = list(difflib.unified_diff(normalise(Path(ref).read_text()), normalise(Path(lef).read_text()),
                                  ref, lef, n=1, lineterm=""))
    for line in d[:40]:
        print(f"LEF_DIFF {line}")
    if d:
        return [f"{lef} differs from {ref} after normalisation (comment lines dropped, "
                f"line ends stripped): {len(d)} diff lines"]
    print(f"LEF_EQUAL {lef} == {ref} (normalised)")
    return []


def diff(a):
    faults = equality(a.ref, a.lef)
    for f in faults:
        print(f"LEF_FAULT {f}")
    print(f"LEF_RESULT {'bad' if faults else 'good'} {a.lef}")
    return 1 if faults else 0


def um_box(ly, rect):
    """A LEF RECT (um) as a Box in the layout's database units."""
    return kdb.Box(*(round(v / ly.dbu) for v in rect))


def first_rects(reg, ly, n=3):
    return ", ".join(" ".join(um(v * ly.dbu) for v in r) for r in rects(reg)[:n])


def meaning(cell, m, ly, c, schem, gates, roles):
    """The size, roles and obs gates of one macro (roles: the cell's pins from liberty_roles).
    Returns the faults."""
    faults = []
    dbu = ly.dbu
    if "size" in gates:
        b = boundary(ly, c)
        at = m["attrs"]
        try:
            w, h = (float(v) for v in at.get("SIZE", "").split()[0::2])
        except ValueError:
            w = h = None
        if at.get("ORIGIN", "").split() and any(abs(float(v)) > 1e-9 for v in at["ORIGIN"].split()):
            faults.append(f"{cell}: ORIGIN {at['ORIGIN']}, expected 0 0 (the layout's origin)")
        if b.left != 0 or b.bottom != 0:
            faults.append(f"{cell}: the layout's boundary starts at ({um(b.left * dbu)}, "
                          f"{um(b.bottom * dbu)}), not at the origin")
        if w is None or round(w / dbu) != b.width() or round(h / dbu) != b.height():
            faults.append(f"{cell}: SIZE {at.get('SIZE')} is not the layout's boundary (prBoundary) "
                          f"{um(b.width() * dbu)} BY {um(b.height() * dbu)}")
    pins = ports(schem, cell)
    if "roles" in gates and roles is not None:
        for p in sorted(set(roles) - set(m["pin_attrs"])):
            faults.append(f"{cell}: Liberty pin {p} is not a pin of the LEF macro")
        for p, pa in m["pin_attrs"].items():
            if p not in roles:
                faults.append(f"{cell}: pin {p} has no pin or pg_pin in the Liberty")
                continue
            want_d, want_u, src = roles[p]
            if pa.get("DIRECTION") != want_d:
                faults.append(f"{cell}: pin {p} DIRECTION {pa.get('DIRECTION')}, the Liberty gives "
                              f"{want_d} ({src})")
            if pa.get("USE") != want_u:
                faults.append(f"{cell}: pin {p} USE {pa.get('USE')}, the Liberty gives {want_u} ({src})")
        print(f"LEF_ROLES {cell} " + " ".join(f"{p}={pa.get('DIRECTION')}/{pa.get('USE')}"
                                               for p, pa in m["pin_attrs"].items()))
    if "obs" in gates:
        shapes, li1, met1 = pin_shapes(ly, c, pins)
        drawn = {"li1": li1, "met1": met1}
        for layer in OBS_LAYERS:
            pins = {p: reg for p, (lay, reg) in shapes.items() if lay == layer}
            pin_all = kdb.Region()
            for reg in pins.values():
                pin_all += reg
            other = drawn[layer] - pin_all.merged()
            obs = kdb.Region([um_box(ly, r) for lay, r in m["obs"] if lay == layer]).merged()
            bare = other - obs
            if not bare.is_empty():
                faults.append(f"{cell}: {layer} not part of a pin is not covered by OBS {layer}: "
                              f"{bare.count()} piece(s), e.g. RECT {first_rects(bare, ly)}"
                              + ("" if m["obs_sections"] else " (the macro has no OBS)"))
            for p, reg in sorted(pins.items()):
                hit = obs & reg
                if not hit.is_empty():
                    faults.append(f"{cell}: OBS {layer} overlaps pin {p}'s shape: RECT "
                                  f"{first_rects(hit, ly)}")
        print(f"LEF_OBS {cell} " + " ".join(
            f"{lay}={sum(1 for l, _ in m['obs'] if l == lay)}" for lay in OBS_LAYERS) + " rect(s)")
    return faults


def check(a):
    t = tech()
    tp = t["template"]
    gates = set(a.gates.split(",")) if a.gates else set(GATES)
    if gates - set(GATES):
        raise SystemExit(f"lef.py: unknown gate(s) {sorted(gates - set(GATES))}; gates are {GATES}")
    print(f"LEF_GATES {' '.join(g for g in GATES if g in gates)}{' equality' if a.ref else ''}")
    text = Path(a.lef).read_text()
    faults = equality(a.ref, a.lef) if a.ref else []
    macros, site = parse(text)
    sname = tp["site_name"]
    if "form" in gates:
        if not site or site.get("name") != sname:
            faults.append(f"SITE {sname} is not declared")
        elif site.get("size") != (tp["site"], tp["row"]) or site.get("CLASS") != "CORE":
            faults.append(f"SITE {sname} is {site}, expected CLASS CORE SIZE {tp['site']} BY {tp['row']}")
    li_w = t["rules"]["li.1"]
    roles = {}
    if "roles" in gates:
        roles, rf = liberty_roles(a.lib, [c for c in a.cells + a.phys if c in macros])
        faults += rf
    for cell in a.cells + a.phys:
        m = macros.get(cell)
        if m is None:
            faults.append(f"no MACRO {cell}")
            continue
        at = m["attrs"]
        if "form" in gates:
            want = cell_class(cell, a.tap, a.phys)
            if at.get("CLASS") != want:
                faults.append(f"{cell}: CLASS {at.get('CLASS')}, expected {want}")
            if at.get("SYMMETRY") != SYMMETRY:
                faults.append(f"{cell}: SYMMETRY {at.get('SYMMETRY')}, expected {SYMMETRY}")
            if at.get("SITE") != sname:
                faults.append(f"{cell}: SITE {at.get('SITE')}, expected {sname}")
            try:
                w, h = (float(v) for v in at.get("SIZE", "").split()[0::2])
            except ValueError:
                faults.append(f"{cell}: no SIZE")
                w = h = 0
            sites = w / tp["site"]
            if w <= 0 or abs(sites - round(sites)) > 1e-6 or abs(h - tp["row"]) > 1e-6:
                faults.append(f"{cell}: SIZE {w} BY {h} is not whole sites of {tp['site']} by {tp['row']}")
        ly, c = load(a.gds, cell)
        faults += meaning(cell, m, ly, c, a.schem, gates, roles.get(cell))
        if not gates & {"shapes", "access"}:
            continue
        pins = ports(a.schem, cell)
        shapes, _, _ = pin_shapes(ly, c, pins)
        if "shapes" in gates:
            for p in pins:
                if p not in m["pins"]:
                    faults.append(f"{cell}: pin {p} of the schematic is not in the LEF")
        for p, geo in sorted(m["pins"].items()):
            if p not in shapes:
                if "shapes" in gates:
                    faults.append(f"{cell}: LEF pin {p} is not a port of the schematic")
                continue
            if not geo:
                if "shapes" in gates:
                    faults.append(f"{cell}: pin {p} has no geometry")
                continue
            layer, reg = shapes[p]
            pin_reg = kdb.Region()
            for lay, (x1, y1, x2, y2) in geo:
                box = um_box(ly, (x1, y1, x2, y2))
                if "shapes" not in gates:
                    pass
                elif lay != layer:
                    faults.append(f"{cell}: pin {p} rect on {lay}, its shape is on {layer}")
                elif not (kdb.Region(box) - reg).is_empty():
                    faults.append(f"{cell}: pin {p} RECT {x1} {y1} {x2} {y2} is not on its {layer} "
                                  f"shape (the layout's {p} shape under label {p})")
                pin_reg.insert(box)
            if p in SUPPLIES or "access" not in gates:
                continue
            # Access points: li1 x-track crossing a met1 y-track with a li.1 square inside the pin.
            pts = []
            bb = pin_reg.bbox()
            x0, x1 = bb.left * ly.dbu, bb.right * ly.dbu
            y0, y1 = bb.bottom * ly.dbu, bb.top * ly.dbu
            for x in grid_points(x0, x1, tp["li_x_offset"], tp["li_x_pitch"]):
                for y in grid_points(y0, y1, tp["m1_offset"], tp["m1_pitch"]):
                    sq = kdb.Box(*(round(v / ly.dbu) for v in
                                   (x - li_w / 2, y - li_w / 2, x + li_w / 2, y + li_w / 2)))
                    if (kdb.Region(sq) - pin_reg.merged()).is_empty():
                        pts.append((x, y))
            print(f"LEF_ACCESS {cell} {p} {len(pts)} point(s) on the track grid: {pts[:6]}")
            if not pts:
                faults.append(f"{cell}: pin {p} has no access point on the li1 x-track / met1 "
                              f"y-track grid")
    for f in faults:
        print(f"LEF_FAULT {f}")
    print(f"LEF_RESULT {'bad' if faults else 'good'} {a.lef}")
    return 1 if faults else 0


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("write", "check"):
        s = sub.add_parser(name)
        s.add_argument("out" if name == "write" else "lef")
        if name == "check":
            s.add_argument("--ref")
            s.add_argument("--gates", help=f"comma-separated, of {','.join(GATES)} (default all)")
            s.add_argument("--lib", nargs="+", default=[], help="the Liberty files (the roles gate)")
        s.add_argument("--gds", required=True)
        s.add_argument("--schem", required=True)
        s.add_argument("--tap", required=True)
        s.add_argument("cells", nargs="+")
        s.add_argument("--phys", nargs="*", default=[])
    d = sub.add_parser("diff")
    d.add_argument("lef")
    d.add_argument("--ref", required=True)
    a = ap.parse_args()
    return {"write": write, "check": check, "diff": diff}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
