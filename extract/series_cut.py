#!/usr/bin/env python3
"""Magic edit lines that cut a cell's N series node (an LVS damage case).

    series_cut.py CELL.mag > edit.tcl     then signoff/edit.tcl applies it (internal units)

The series node between two stacked N devices (n2 of cells/AOI21_X1.spice) is drawn as
one ndiff rectangle that no other ndiff or contact touches, between two N gates (nmoslvt)
that touch it on the left and on the right. The edit erases the middle third of that
rectangle across its full height, so the node falls in two. Fails unless exactly one
such rectangle exists.
"""
import sys
from pathlib import Path


def rects(mag):
    out, layer = {}, None
    for line in Path(mag).read_text().splitlines():
        t = line.split()
        if t[:1] == ["<<"]:
            layer = t[1]
        elif t[:1] == ["rect"] and layer:
            out.setdefault(layer, []).append(tuple(int(v) for v in t[1:5]))
    return out


def touch(a, b):
    """Overlapping or sharing an edge of positive length."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return (dx >= 0 and dy > 0) or (dx > 0 and dy >= 0)


def regions(parts):
    """Connected groups of rectangles [(rects)]."""
    left, out = list(parts), []
    while left:
        grp = [left.pop()]
        i = 0
        while i < len(grp):
            more = [q for q in left if touch(grp[i], q)]
            left = [q for q in left if q not in more]
            grp += more
            i += 1
        out.append(grp)
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: series_cut.py CELL.mag")
    r = rects(sys.argv[1])
    gates, conts = r.get("nmoslvt", []), set(r.get("ndiffc", []))
    found = []
    for grp in regions(r.get("ndiff", []) + sorted(conts)):
        if any(q in conts for q in grp):
            continue
        d = (min(q[0] for q in grp), min(q[1] for q in grp), max(q[2] for q in grp), max(q[3] for q in grp))
        left = any(g[2] == d[0] and g[1] <= d[1] and d[3] <= g[3] for g in gates)
        right = any(g[0] == d[2] and g[1] <= d[1] and d[3] <= g[3] for g in gates)
        if left and right and len(grp) == 1:
            found.append(d)
    if len(found) != 1:
        sys.exit(f"series_cut: FAIL {len(found)} uncontacted ndiff between two N gates in "
                 f"{sys.argv[1]} (want exactly 1): {found}")
    x1, y1, x2, y2 = found[0]
    w = (x2 - x1) // 3
    print(f"# the N series node: ndiff {x1} {y1} {x2} {y2} between two gates, middle third erased")
    print(f"box {x1 + w} {y1} {x2 - w} {y2}")
    print("erase ndiff")


if __name__ == "__main__":
    main()
