"""No cell of ours is a kit cell: XOR of diff/tap, poly, li1 and met1 against every cell of the
kit's standard-cell GDS libraries on this machine.

  xor.py --ours DIR CELL... --kit GDS... [--report KITCELL]
                                  our cells against the kit: exit 1 if any equal
  xor.py --control KITCELL [--shift DX DY] --kit GDS...
                                  positive control: the kit cell (moved by DX DY um) must be found
                                  equal; exit 1 if not

The verdict, per pair (our cell, kit cell) and placement: (a) at the origin, (b) each cell's
lower-left corner (of the bbox of the four layers) moved to 0,0. A layer is equal when its merged
area is equal, its bbox is equal (in that placement) and the XOR of the two is empty; the area and
bbox screen runs first (a difference there proves the XOR non-empty), the full XOR only on a layer
that passes it. Two cells are equal when all four layers are equal in one placement.
Prints `XOR_EQUAL ours kit [placement]` for equal pairs, `XOR_NEAR ...` with the per-layer verdict
for pairs unequal on exactly one layer, and with --report the per-layer verdict of every cell of
ours against KITCELL in both placements:
  XOR_LAYERS ours kit [placement]: diff/tap equal; poly equal; li1 unequal (xor); met1 equal
(the reasons: area, bbox, xor). Then `XOR_SUMMARY ...`. A cell of ours whose GDS is missing or has no
shapes on the four layers fails (XOR_FAULT).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import klayout.db as kdb  # noqa: E402

import layers as L
from bractkit import require_kit

LAYERS = [L.DIFF, L.POLY, L.LI1, L.MET1]
NAMES = ["diff/tap", "poly", "li1", "met1"]
DBU = 0.001


class Shape:
    """The four layers of one cell, flattened and merged, in 1 nm units."""

    def __init__(self, name, src, regs):
        self.name, self.src = name, src
        self.regs = regs
        box = kdb.Box()
        for r in regs:
            box += r.bbox()
        self.bbox = box
        self.ll = kdb.Vector(box.left, box.bottom) if not box.empty() else kdb.Vector(0, 0)
        self.off = {"at-origin": kdb.Vector(0, 0), "lower-left": self.ll}
        self.sigs = {m: self.sig(v) for m, v in self.off.items()}

    def sig(self, v):
        out = []
        for r in self.regs:
            b = r.bbox()
            out.append((r.area(), None if b.empty() else (b.left - v.x, b.bottom - v.y,
                                                          b.right - v.x, b.top - v.y)))
        return tuple(out)

    def empty(self):
        return all(r.is_empty() for r in self.regs)


def cells_of(path):
    ly = kdb.Layout()
    ly.read(path)
    scale = ly.dbu / DBU
    idx = [ly.find_layer(*ld) for ld in LAYERS]
    for c in ly.each_cell():
        regs = []
        for li in idx:
            r = kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li))
            if abs(scale - 1) > 1e-9:
                r = r.transformed(kdb.ICplxTrans(scale))
            regs.append(r.merged())
        yield Shape(c.name, path, regs)


def layers(a, b, mode, full=False):
    """The per-layer verdict of a against b in one placement: [None (equal) or the reasons].
    The screen first (area, bbox); the full XOR on a layer the screen passes. Without full, stops
    (returns None) as soon as two layers fail the screen: such a pair is neither equal nor near."""
    out, failed = [], 0
    for (area_a, box_a), (area_b, box_b) in zip(a.sigs[mode], b.sigs[mode]):
        why = [w for w, x, y in (("area", area_a, area_b), ("bbox", box_a, box_b)) if x != y]
        failed += bool(why)
        if failed > 1 and not full:
            return None
        out.append(why)
    va, vb = a.off[mode], b.off[mode]
    for k, (ra, rb) in enumerate(zip(a.regs, b.regs)):
        if not out[k] and not (ra.moved(-va) ^ rb.moved(-vb)).is_empty():
            out[k] = ["xor"]
    return [", ".join(w) if w else None for w in out]


def say(v):
    return "; ".join(f"{n} {'equal' if w is None else f'unequal ({w})'}" for n, w in zip(NAMES, v))


MODES = ("at-origin", "lower-left")


def compare(ours, kit, report=None):
    """[(our name, kit name, mode)] of equal pairs, the near pairs [(our, kit, mode, verdict)],
    the reports [(our, kit, mode, verdict)] against the kit cell named report, and the number of
    layers XORed in full."""
    found, near, rep, full = [], [], [], 0
    for o in ours:
        for k in kit:
            if k.empty():
                continue
            for mode in MODES:
                v = layers(o, k, mode, full=k.name == report)
                if v is None:
                    continue
                full += sum(1 for (x, y) in zip(o.sigs[mode], k.sigs[mode]) if x == y)
                kname = f"{k.name} ({k.src})"
                if k.name == report:
                    rep.append((o.name, kname, mode, v))
                bad = sum(w is not None for w in v)
                if bad == 0:
                    found.append((o.name, kname, mode))
                elif bad == 1:
                    near.append((o.name, kname, mode, v))
    return found, near, rep, full


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ours")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--control")
    ap.add_argument("--shift", nargs=2, type=float)
    ap.add_argument("--kit", nargs="+", required=True)
    ap.add_argument("--report", help="print the per-layer verdict against this kit cell")
    a = ap.parse_args()
    require_kit()
    for path in a.kit:
        if not Path(path).is_file():
            print(f"nokit: kit GDS {path} is missing (PDK_ROOT={os.environ.get('PDK_ROOT')}, "
                  f"FLOW_HOME={os.environ.get('FLOW_HOME')})", file=sys.stderr)
            return 3
    kit = [s for path in a.kit for s in cells_of(path)]
    print(f"XOR_KIT {len(kit)} cells from {len(a.kit)} GDS file(s): {' '.join(a.kit)}")
    if a.control:
        base = [k for k in kit if k.name == a.control]
        if not base:
            print(f"XOR_FAULT control cell {a.control} is not in the kit GDS")
            return 1
        regs = base[0].regs
        if a.shift:
            v = kdb.Vector(round(a.shift[0] / DBU), round(a.shift[1] / DBU))
            regs = [r.moved(v) for r in regs]
        ours = [Shape(f"control:{a.control}", "control", regs)]
    else:
        if not a.ours or not a.cells:
            ap.error("give --ours DIR CELL... or --control KITCELL")
        ours = []
        for c in a.cells:
            path = Path(a.ours) / f"{c}.gds"
            if not path.is_file():
                print(f"XOR_FAULT our cell {c}: no GDS {path}")
                return 1
            shapes = [s for s in cells_of(str(path)) if s.name == c]
            if not shapes or shapes[0].empty():
                print(f"XOR_FAULT our cell {c} has no shapes on the compared layers")
                return 1
            ours += shapes
    if a.report and not any(k.name == a.report for k in kit):
        print(f"XOR_FAULT report cell {a.report} is not in the kit GDS")
        return 1
    found, near, rep, full = compare(ours, kit, a.report)
    for o, k, mode, v in rep:
        print(f"XOR_LAYERS {o} {k} [{mode}]: {say(v)}")
    for o, k, mode, v in near:
        print(f"XOR_NEAR {o} {k} [{mode}]: {say(v)}")
    for o, k, mode in found:
        print(f"XOR_EQUAL {o} == {k} [{mode}]")
    n = len(ours) * len(kit)
    print(f"XOR_SUMMARY {len(ours)} cell(s) x {len(kit)} kit cells = {n} pairs, 2 placements each, "
          f"{full} layer XOR(s) after the area/bbox screen, {len(near)} unequal on one layer only, "
          f"{len(found)} equal")
    if a.control:
        modes = {m for _, _, m in found}
        want = "lower-left" if a.shift else "at-origin"
        if want not in modes:
            print(f"XOR_FAULT positive control: {a.control} was not found equal to itself ({want})")
            return 1
        print(f"PASS xor control: the check reports equal {a.control} [{', '.join(sorted(modes))}]")
        return 0
    if found:
        print(f"FAIL xor: {len(found)} of our cells equal a kit cell")
        return 1
    print("PASS xor: no cell of ours equals a kit cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
