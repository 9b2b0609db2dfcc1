"""No cell of ours is a kit cell: XOR of diff/tap, poly, li1 and met1 against every cell of the
kit's standard-cell GDS libraries on this machine.

  xor.py --ours DIR CELL... --kit GDS...              our cells against the kit: exit 1 if any equal
  xor.py --control KITCELL [--shift DX DY] --kit GDS... positive control: the kit cell (moved by
                                                      DX DY um) must be found equal; exit 1 if not

Two cells are equal when all four layers XOR to nothing, compared (a) at the origin and (b) after
moving each cell's lower-left corner (of the bbox of the four layers) to 0,0. Per layer the merged
area and bbox are compared first: a difference there already proves the XOR is not empty, so the
full XOR runs only on candidates that pass. Prints `XOR_EQUAL ours kit mode` for equal pairs and
`XOR_SUMMARY ...`.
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
        self.sig0 = self.sig(kdb.Vector(0, 0))
        self.sig1 = self.sig(self.ll)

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


def equal(a, b, va, vb):
    for ra, rb in zip(a.regs, b.regs):
        if not (ra.moved(-va) ^ rb.moved(-vb)).is_empty():
            return False
    return True


def compare(ours, kit):
    """[(our name, kit name, mode)] of equal pairs, and the number of full XORs run."""
    found, full = [], 0
    for o in ours:
        for k in kit:
            if k.empty():
                continue
            if o.sig0 == k.sig0:
                full += 1
                if equal(o, k, kdb.Vector(0, 0), kdb.Vector(0, 0)):
                    found.append((o.name, f"{k.name} ({k.src})", "at-origin"))
            if o.sig1 == k.sig1:
                full += 1
                if equal(o, k, o.ll, k.ll):
                    found.append((o.name, f"{k.name} ({k.src})", "lower-left"))
    return found, full


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ours")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--control")
    ap.add_argument("--shift", nargs=2, type=float)
    ap.add_argument("--kit", nargs="+", required=True)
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
            shapes = [s for s in cells_of(f"{a.ours}/{c}.gds") if s.name == c]
            if not shapes or shapes[0].empty():
                print(f"XOR_FAULT our cell {c} has no shapes on the compared layers")
                return 1
            ours += shapes
    found, full = compare(ours, kit)
    for o, k, mode in found:
        print(f"XOR_EQUAL {o} == {k} [{mode}]")
    n = len(ours) * len(kit)
    print(f"XOR_SUMMARY {len(ours)} cell(s) x {len(kit)} kit cells = {n} pairs, 2 placements each, "
          f"{full} full XOR(s) after the area/bbox screen, {len(found)} equal")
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
