"""Merge per-cell GDS files into one library GDS and check each cell is there with shapes.

gdslib.py OUT.gds CELL... --from DIR
Prints `GDSLIB <cell> shapes=<n>` per cell and `GDSLIB_OK <n>`; exits 1 when a cell is missing
or empty, so an empty Magic write can never pass.
"""
import argparse
import sys

import klayout.db as kdb


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--from", dest="src", required=True)
    a = ap.parse_args()
    lib = kdb.Layout()
    lib.dbu = 0.001
    bad = 0
    for c in a.cells:
        one = kdb.Layout()
        one.read(f"{a.src}/{c}.gds")
        cell = one.cell(c)
        if cell is None:
            print(f"GDSLIB {c} MISSING in {a.src}/{c}.gds")
            bad += 1
            continue
        n = sum(1 for li in one.layer_indexes() for _ in cell.begin_shapes_rec(li).each())
        print(f"GDSLIB {c} shapes={n} bbox_um={cell.dbbox()}")
        if n == 0:
            bad += 1
            continue
        # Copy the cell with its hierarchy into the library layout.
        tgt = lib.cell(c) or lib.create_cell(c)
        tgt.copy_tree(cell)
    if bad:
        print(f"FAIL gdslib: {bad} cell(s) missing or empty")
        return 1
    lib.write(a.out)
    print(f"GDSLIB_OK {len(a.cells)} {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
