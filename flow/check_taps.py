#!/usr/bin/env python3
"""Latch-up check on a placed DEF: every logic cell lies within reach of a tap.

  check_taps.py CELL_LEF PLACED_DEF

LU.2 (N diffusion in pwell to a P tap) and LU.3 (P diffusion in nwell to an
N tap) ask that any diffusion be closer than template.latchup_max to a tap
contact (tech/sky130_hs.toml). A row's nwell is shared with the row that
abuts it on its VPWR edge and its pwell with the row on its VGND edge (rows
alternate N / FS), so the taps of a well side are those of the row itself and
of that neighbour. The measure is conservative and Chebyshev-like, as Magic's
square grow: a diffusion point at x is |x - tap centre| + tap width / 2 away
(the tap contact may sit anywhere inside the tap cell), and every point of a
logic cell's box counts as diffusion. Taps (LEF CLASS CORE WELLTAP) and
spacers (CLASS CORE SPACER) hold no diffusion to protect.
Prints the worst distance per rule, `LU_VIOLATIONS n` and one line per miss;
exits 1 on any miss.
"""
import re
import sys
from pathlib import Path

import bractkit
import lefread


def def_placement(path):
    """(dbu, rows [(y, orient)], comps [(name, master, x, y, orient)]) in um."""
    text = Path(path).read_text()
    dbu = float(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text).group(1))
    rows = [(int(m.group(2)) / dbu, m.group(3)) for m in
            re.finditer(r"^ROW\s+(\S+)\s+\S+\s+-?\d+\s+(-?\d+)\s+(\S+)", text, re.M)]
    sect = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    comps = []
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         sect.group(1) if sect else ""):
        comps.append((m.group(1), m.group(2), int(m.group(3)) / dbu, int(m.group(4)) / dbu, m.group(5)))
    return dbu, rows, comps


def check(lef, deff, limit):
    macros = lefread.macros(lef)
    _, rows, comps = def_placement(deff)
    orient_of = {round(y, 4): o for y, o in rows}
    height = {round(macros[m][2], 4) for _, m, *_ in comps if m in macros}
    if len(height) != 1:
        return [f"cells of more than one height or unknown masters: {sorted(height)}"], {}
    h = height.pop()
    taps = {}     # row y -> [tap centres]
    logic = []
    tap_w = None
    errors = []
    for name, master, x, y, orient in comps:
        if master not in macros:
            errors.append(f"{name}: master {master} not in {lef}")
            continue
        cls, w, _ = macros[master]
        ry = round(y, 4)
        if ry not in orient_of:
            errors.append(f"{name} at y={y} is not on a row")
            continue
        if cls.endswith("WELLTAP"):
            taps.setdefault(ry, []).append(x + w / 2)
            tap_w = w
        elif cls.endswith("SPACER"):
            continue
        else:
            logic.append((name, ry, x, x + w))
    if errors:
        return errors, {}

    def supply_edges(ry):
        """{well: y of the edge that well lies on} for the row at ry."""
        top, bot = round(ry + h, 4), ry
        flipped = orient_of[ry] in ("S", "FS")
        return {"nwell": bot if flipped else top, "pwell": top if flipped else bot}

    def well_taps(ry, well):
        edge = supply_edges(ry)[well]
        centres = list(taps.get(ry, []))
        other = edge if edge > ry else round(edge - h, 4)   # the row beyond that edge
        if other in orient_of and supply_edges(other)[well] == edge:
            centres += taps.get(other, [])
        return centres

    worst = {"LU.2": (0.0, None), "LU.3": (0.0, None)}
    misses = []
    for name, ry, x0, x1 in logic:
        for rule, well in (("LU.2", "pwell"), ("LU.3", "nwell")):
            cs = sorted(well_taps(ry, well))
            if not cs:
                misses.append(f"{rule} {name}: no tap reaches its {well} (row y={ry})")
                worst[rule] = (float("inf"), name)
                continue
            pts = [x0, x1] + [(a + b) / 2 for a, b in zip(cs, cs[1:]) if x0 < (a + b) / 2 < x1]
            d = max(min(abs(p - c) for c in cs) + tap_w / 2 for p in pts)
            if d > worst[rule][0]:
                worst[rule] = (d, name)
            if d >= limit - 1e-9:
                misses.append(f"{rule} {name}: {well} diffusion up to {d:.3f} um from a tap, limit < {limit} um")
    return misses, worst


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: check_taps.py CELL_LEF PLACED_DEF")
    limit = bractkit.tech()["template"]["latchup_max"]
    misses, worst = check(sys.argv[1], sys.argv[2], limit)
    for rule, (d, name) in worst.items():
        print(f"LU_WORST {rule} {d:.3f} um ({name}), limit < {limit} um")
    for m in misses:
        print(f"LU_MISS {m}")
    print(f"LU_VIOLATIONS {len(misses)}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
