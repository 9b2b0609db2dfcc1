"""Find where to damage a cell, from its GDS, and print the Magic Tcl that does it (in internal
units, 5 nm). The damage itself is applied by Magic to a copy of the .mag (damage.sh).

  damage.py li-space GDS CELL   narrow the closest li1 gap between two shapes to li.3 - grid:
                                paint li1 onto one facing edge
  damage.py cut GDS CELL PIN    cut PIN's li1 between its P-side and N-side diffusion contacts:
                                erase a band of that shape only, between the two contact rows
Prints `#` comment lines saying what and where, then Tcl lines.

  damage.py lef HOW SRC.lef DST.lef CELL
                                a damaged copy of the cell LEF for the LEF check's meaning gates
                                (prints `#` lines saying what changed), HOW one of:
    size-wide   CELL's SIZE one site (the template's) too wide
    dir-swap    CELL's first INPUT pin made OUTPUT and its first OUTPUT pin made INPUT
    use-swap    CELL's VPWR made USE GROUND and its VGND USE POWER
    no-obs      CELL's OBS section removed
    obs-short   CELL's first OBS li1 RECT one grid step (5 nm) short on its right edge
    obs-pin     an OBS li1 RECT added on CELL's first signal pin's first li1 RECT
    same        (just inside: must pass) every macro's SIZE written without trailing zeros and
                every OBS RECT split in two on the grid: the same meaning in other words

  damage.py xor KITCELL OUTDIR NAME HOW LAYER... --kit GDS...
                                a copy of the kit cell KITCELL (its diff/tap, poly, li1 and met1,
                                flattened) as cell NAME in OUTDIR/NAME.gds for the XOR check, with
                                each LAYER (diff, poly, li1, met1) changed by HOW:
    move        one polygon moved one grid step in x: the first whose move keeps the layer's area
                and bbox (only the full XOR can see it), else the first polygon (the bbox moves)
    grow        one polygon whose growth keeps the layer's bbox grown one grid step on each side
                in x (the area changes, the bbox does not)
    none        no change (the copy must be found equal to KITCELL)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import klayout.db as kdb

import layers as L
from bractkit import tech

LICON = L.LICON


def load(gds, cell):
    ly = kdb.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        sys.exit(f"damage.py: no cell {cell} in {gds}")
    return ly, c


def region(ly, c, ld):
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li)).merged()


def to_int(ly, v_dbu):
    """GDS database units to Magic internal units (grid = 5 nm)."""
    g = tech()["process"]["grid"]
    q = v_dbu * ly.dbu / g
    if abs(q - round(q)) > 1e-6:
        sys.exit(f"damage.py: {v_dbu} dbu is off the {g} um grid")
    return int(round(q))


def li_space(gds, cell):
    t = tech()
    rule, grid = t["rules"]["li.3"], t["process"]["grid"]
    ly, c = load(gds, cell)
    li1 = region(ly, c, L.LI1)
    um = lambda v: int(round(v / ly.dbu))
    pairs = list(li1.isolated_check(um(rule + 1.0), False, kdb.Metrics.Projection).each())
    if not pairs:
        sys.exit("damage.py: no two li1 shapes within reach")
    # Closest gap first, then the longest facing run.
    ep = min(pairs, key=lambda p: (p.distance(), -min(p.first.length(), p.second.length())))
    gap = ep.distance()
    target = um(rule - grid)
    delta = gap - target
    e, o = ep.first, ep.second
    if e.dx() == 0:     # vertical facing edges: grow e in x towards o
        s = 1 if o.p1.x > e.p1.x else -1
        x1, x2 = sorted((e.p1.x, e.p1.x + s * delta))
        y1, y2 = sorted((e.p1.y, e.p2.y))
    else:               # horizontal facing edges: grow e in y towards o
        s = 1 if o.p1.y > e.p1.y else -1
        y1, y2 = sorted((e.p1.y, e.p1.y + s * delta))
        x1, x2 = sorted((e.p1.x, e.p2.x))
    print(f"# li1 gap {gap * ly.dbu:.3f} um between edges {e} and {o}; "
          f"li1 painted on the first up to a gap of {target * ly.dbu:.3f} um (li.3 {rule} - {grid})")
    print(f"box {to_int(ly, x1)} {to_int(ly, y1)} {to_int(ly, x2)} {to_int(ly, y2)}")
    print("paint locali")


def cut(gds, cell, pin):
    ly, c = load(gds, cell)
    li1 = region(ly, c, L.LI1)
    li = ly.find_layer(*L.LI1_LABEL)
    pts = []
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text.string == pin:
            t = s.text.transformed(it.trans())
            pts.append(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
        it.next()
    shape = li1.interacting(kdb.Region(pts))
    if shape.is_empty():
        sys.exit(f"damage.py: no li1 shape under label {pin}")
    nwell = region(ly, c, L.NWELL)
    diff = region(ly, c, L.DIFF)
    cont = region(ly, c, LICON) & shape & diff
    p_side = cont & nwell
    n_side = cont - nwell
    if p_side.is_empty() or n_side.is_empty():
        sys.exit(f"damage.py: {pin} has no diffusion contacts on both sides")
    lo, hi = n_side.bbox().top, p_side.bbox().bottom
    if lo >= hi:
        sys.exit(f"damage.py: {pin}'s N contacts are not below its P contacts")
    band = kdb.Box(shape.bbox().left - 10, lo + (hi - lo) // 3, shape.bbox().right + 10,
                   lo + 2 * (hi - lo) // 3)
    g = round(tech()["process"]["grid"] / ly.dbu)
    band = kdb.Box(band.left // g * g, -(-band.bottom // g) * g, -(-band.right // g) * g, band.top // g * g)
    cutr = shape & kdb.Region(band)
    print(f"# {pin}: N drain contacts end at y={lo * ly.dbu:.3f}, P drain contacts start at "
          f"y={hi * ly.dbu:.3f}; li1 of {pin} erased in y {band.bottom * ly.dbu:.3f}..{band.top * ly.dbu:.3f}")
    for poly in cutr.each():
        for tr in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tr.bbox()
            print(f"box {to_int(ly, b.left)} {to_int(ly, b.bottom)} {to_int(ly, b.right)} {to_int(ly, b.top)}")
            print("erase locali")


def lef(how, src, dst, cell):
    t = tech()
    site, grid = t["template"]["site"], t["process"]["grid"]
    lines = Path(src).read_text().splitlines()
    # The line span of CELL's MACRO and of its blocks.
    m0 = next((k for k, l in enumerate(lines) if l.split() == ["MACRO", cell]), None)
    if m0 is None:
        sys.exit(f"damage.py: no MACRO {cell} in {src}")
    m1 = next(k for k in range(m0, len(lines)) if lines[k].split() == ["END", cell])
    ind = lambda l: l[:len(l) - len(l.lstrip())]
    fmt = lambda v: f"{v:.3f}"

    def block(head):
        """(first, last) line of the block of CELL opened by a line whose words are head."""
        b0 = next((k for k in range(m0, m1) if lines[k].split() == head), None)
        if b0 is None:
            sys.exit(f"damage.py: {cell} has no {' '.join(head)}")
        end = ["END"] + head[1:]
        return b0, next(k for k in range(b0 + 1, m1) if lines[k].split() == end)

    def pins():
        out = []
        for k in range(m0, m1):
            w = lines[k].split()
            if w[:1] == ["PIN"]:
                out.append((w[1], block(["PIN", w[1]])))
        return out

    def direction_line(span):
        return next(k for k in range(*span) if lines[k].split()[:1] == ["DIRECTION"])

    def obs_rects():
        b0, b1 = block(["OBS"])
        layer, out = None, []
        for k in range(b0, b1):
            w = lines[k].replace(";", " ").split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
            elif w[:1] == ["RECT"]:
                out.append((k, layer, [float(v) for v in w[1:5]]))
        return out

    def rect(line, r):
        return f"{ind(line)}RECT {' '.join(fmt(v) for v in r)} ;"

    if how == "size-wide":
        k = next(k for k in range(m0, m1) if lines[k].split()[:1] == ["SIZE"])
        w = lines[k].replace(";", " ").split()
        lines[k] = f"{ind(lines[k])}SIZE {fmt(float(w[1]) + site)} BY {w[3]} ;"
        print(f"# {cell}: SIZE {w[1]} -> {fmt(float(w[1]) + site)} (one site, {site} um, too wide)")
    elif how == "dir-swap":
        sig = [(p, sp) for p, sp in pins() if p not in ("VPWR", "VGND", "VPB", "VNB")]
        d = {p: lines[direction_line(sp)].replace(";", " ").split()[1] for p, sp in sig}
        pi = next((p, sp) for p, sp in sig if d[p] == "INPUT")
        po = next((p, sp) for p, sp in sig if d[p] == "OUTPUT")
        for (p, sp), new in ((pi, "OUTPUT"), (po, "INPUT")):
            k = direction_line(sp)
            lines[k] = f"{ind(lines[k])}DIRECTION {new} ;"
        print(f"# {cell}: pin {pi[0]} INPUT -> OUTPUT, pin {po[0]} OUTPUT -> INPUT")
    elif how == "use-swap":
        sp = dict(pins())
        for p, new in (("VPWR", "GROUND"), ("VGND", "POWER")):
            k = next(k for k in range(*sp[p]) if lines[k].split()[:1] == ["USE"])
            lines[k] = f"{ind(lines[k])}USE {new} ;"
        print(f"# {cell}: pin VPWR USE POWER -> GROUND, pin VGND USE GROUND -> POWER")
    elif how == "no-obs":
        b0, b1 = block(["OBS"])
        print(f"# {cell}: OBS section removed ({b1 - b0 + 1} lines)")
        del lines[b0:b1 + 1]
    elif how == "obs-short":
        k, layer, r = next(x for x in obs_rects() if x[1] == "li1")
        r2 = r[:2] + [r[2] - grid, r[3]]
        lines[k] = rect(lines[k], r2)
        print(f"# {cell}: OBS li1 RECT {' '.join(map(fmt, r))} -> {' '.join(map(fmt, r2))} "
              f"({grid} um short on the right)")
    elif how == "obs-pin":
        p, (s0, s1) = next((p, sp) for p, sp in pins() if p not in ("VPWR", "VGND", "VPB", "VNB"))
        k = next(k for k in range(s0, s1) if lines[k].split()[:1] == ["RECT"])
        r = [float(v) for v in lines[k].replace(";", " ").split()[1:5]]
        b0, _ = block(["OBS"])
        lines[b0 + 1:b0 + 1] = ["    LAYER li1 ;", f"      RECT {' '.join(map(fmt, r))} ;"]
        print(f"# {cell}: OBS li1 RECT {' '.join(map(fmt, r))} added: the first RECT of pin {p}")
    elif how == "same":
        g = round(1 / grid)
        out, split, sized, inobs = [], 0, 0, False
        for l in lines:
            w = l.replace(";", " ").split()
            if w[:1] == ["OBS"]:
                inobs = True
            elif w == ["END"]:
                inobs = False
            if w[:1] == ["SIZE"] and w[2:3] == ["BY"]:
                l = f"{ind(l)}SIZE {float(w[1]):g} BY {float(w[3]):g} ;"
                sized += 1
            elif inobs and w[:1] == ["RECT"]:
                x1, y1, x2, y2 = (float(v) for v in w[1:5])
                xm = round((x1 + x2) / 2 * g) / g     # on the grid, strictly inside
                if x1 < xm < x2:
                    out += [rect(l, [x1, y1, xm, y2]), rect(l, [xm, y1, x2, y2])]
                    split += 1
                    continue
            out.append(l)
        lines = out
        print(f"# every macro: {sized} SIZE line(s) without trailing zeros, {split} OBS RECT(s) "
              f"split in two at a grid point")
    else:
        sys.exit(f"damage.py: no LEF damage {how}")
    Path(dst).write_text("\n".join(lines) + "\n")


def xor_copy(args):
    """damage.py xor KITCELL OUTDIR NAME HOW LAYER... --kit GDS..."""
    if "--kit" not in args:
        sys.exit(__doc__)
    k = args.index("--kit")
    (kitcell, outdir, name, how), lay, kits = args[:4], args[4:k], args[k + 1:]
    known = {"diff": L.DIFF, "poly": L.POLY, "li1": L.LI1, "met1": L.MET1}
    if how not in ("move", "grow", "none") or any(x not in known for x in lay) or (how == "none") != (not lay):
        sys.exit(__doc__)
    src = next((g for g in kits if _has(g, kitcell)), None)
    if src is None:
        sys.exit(f"damage.py: no cell {kitcell} in {' '.join(kits)}")
    ly, c = load(src, kitcell)
    g = round(tech()["process"]["grid"] / ly.dbu)
    out = kdb.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(name)
    for lname, ld in known.items():
        reg = region(ly, c, ld)
        if lname in lay:
            reg = _change(reg, how, g, lname, ly.dbu)
        top.shapes(out.layer(*ld)).insert(reg)
    Path(outdir).mkdir(parents=True, exist_ok=True)
    out.write(str(Path(outdir) / f"{name}.gds"))
    print(f"# {name}: a copy of {kitcell} ({src}), "
          + (f"{', '.join(lay)} changed ({how})" if lay else "unchanged"))


def _has(gds, cell):
    ly = kdb.Layout()
    ly.read(gds)
    return ly.cell(cell) is not None


def _change(reg, how, g, lname, dbu):
    polys = list(reg.each())
    box, area = reg.bbox(), reg.area()
    for k, poly in enumerate(polys):
        rest = kdb.Region([q for i, q in enumerate(polys) if i != k])
        if how == "move":
            new = (rest + kdb.Region(poly).moved(g, 0)).merged()
            keep = new.bbox() == box and new.area() == area
        else:
            new = (rest + kdb.Region(poly).sized(g, 0)).merged()
            keep = new.bbox() == box and new.area() != area
        if keep:
            print(f"# {lname}: polygon {poly.bbox()} (dbu) {'moved' if how == 'move' else 'grown'} "
                  f"{g * dbu:.3f} um in x; area {'equal' if new.area() == area else 'changed'}, bbox equal")
            return new
    if how == "grow" or not polys:
        sys.exit(f"damage.py: no {lname} polygon to grow inside the layer's bbox")
    new = (kdb.Region(polys[1:]) + kdb.Region(polys[0]).moved(g, 0)).merged()
    print(f"# {lname}: polygon {polys[0].bbox()} (dbu) moved {g * dbu:.3f} um in x; the bbox moves "
          f"({box} -> {new.bbox()}), area {'equal' if new.area() == area else 'changed'}")
    return new


def main():
    if len(sys.argv) >= 6 and sys.argv[1] == "xor":
        xor_copy(sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "lef":
        lef(*sys.argv[2:6])
    elif len(sys.argv) >= 4 and sys.argv[1] == "li-space":
        li_space(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "cut":
        cut(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
