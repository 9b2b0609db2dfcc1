#!/usr/bin/env python3
"""The merged block GDS holds the real cell layouts, and only ours.

  check_gds.py BLOCK.gds TOP REFDIR LOGIC,CELLS PHYS,CELLS

REFDIR/<CELL>.gds is each cell written alone from its .mag. For every CELL the
block's copy must equal it shape for shape on every layer (XOR empty) and
carry the same labels; a LEF abstract (pins and obstructions only) or a stale
layout fails. Each logic cell must hold diffusion and poly. The top may instantiate nothing but these cells.
Prints GDS_CELL lines, `GDS_MISMATCH n`, exits 1 on any mismatch.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from bractkit import gds_layer  # noqa: E402

DIFF, POLY = gds_layer("diff"), gds_layer("poly")


def layer_regions(layout, cell):
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r
    return out


def labels(layout, cell):
    res = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                res.add((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return res


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: check_gds.py BLOCK.gds TOP REFDIR LOGIC,CELLS PHYS,CELLS")
    gds, top, refdir = sys.argv[1], sys.argv[2], Path(sys.argv[3])
    logic = [c for c in sys.argv[4].split(",") if c]
    cells = logic + [c for c in sys.argv[5].split(",") if c]
    lay = db.Layout()
    lay.read(gds)
    bad = []
    t = lay.cell(top)
    if t is None:
        print(f"GDS_FAULT no top cell {top} in {gds}")
        print("GDS_MISMATCH 1")
        return 1
    used = {lay.cell(i).name for i in t.called_cells()}
    for u in sorted(used - set(cells)):
        bad.append(f"{top} instantiates {u}, which is not one of our cells")
    n_inst = {}
    for inst in t.each_inst():
        n = inst.cell.name
        n_inst[n] = n_inst.get(n, 0) + (inst.size() if inst.is_regular_array() else 1)
    for c in cells:
        bc = lay.cell(c)
        if bc is None:
            if c in used:
                bad.append(f"{c} is used but has no layout in {gds}")
            print(f"GDS_CELL {c} not used")
            continue
        ref = db.Layout()
        ref.read(str(refdir / f"{c}.gds"))
        rc = ref.cell(c)
        if rc is None:
            bad.append(f"{refdir}/{c}.gds has no cell {c}")
            continue
        a, b = layer_regions(lay, bc), layer_regions(ref, rc)
        diff_layers = []
        for k in sorted(set(a) | set(b)):
            x = a.get(k, db.Region()) ^ b.get(k, db.Region())
            if not x.is_empty():
                diff_layers.append(f"{k[0]}/{k[1]} ({x.area() / 1e6:.4f} um2)")
        if diff_layers:
            bad.append(f"{c} differs from its .mag layout on " + ", ".join(diff_layers))
        la, lb = labels(lay, bc), labels(ref, rc)
        if la != lb:
            bad.append(f"{c} labels differ: block only {sorted(la - lb)[:4]}, cell only {sorted(lb - la)[:4]}")
        if c in logic and (DIFF not in a or POLY not in a):
            bad.append(f"{c} has no diffusion/poly in the block: an abstract, not the layout")
        print(f"GDS_CELL {c} instances={n_inst.get(c, 0)} layers={len(a)} "
              f"{'same as' if not diff_layers and la == lb else 'DIFFERENT from'} {refdir}/{c}.gds")
    for m in bad:
        print(f"GDS_FAULT {m}")
    print(f"GDS_MISMATCH {len(bad)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
