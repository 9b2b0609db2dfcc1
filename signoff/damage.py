"""Find where to damage a cell, from its GDS, and print the Magic Tcl that does it (in internal
units, 5 nm). The damage itself is applied by Magic to a copy of the .mag (damage.sh).

  damage.py li-space GDS CELL   narrow the closest li1 gap between two shapes to li.3 - grid:
                                paint li1 onto one facing edge
  damage.py cut GDS CELL PIN    cut PIN's li1 between its P-side and N-side diffusion contacts:
                                erase a band of that shape only, between the two contact rows
Prints `#` comment lines saying what and where, then Tcl lines.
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


def main():
    if len(sys.argv) >= 4 and sys.argv[1] == "li-space":
        li_space(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "cut":
        cut(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
