#!/usr/bin/env python3
"""No transistor gate on a supply: every cell's schematic and extracted netlist.

    supply_gates.py [--cells C ...] [--schem cells] [--pex build/pex] [--only schem|pex]
    supply_gates.py --netlist FILE CELL        one netlist (a damaged copy)

A gate tied straight to VPWR, VGND, VPB or VNB has its oxide across the supply with nothing to
limit a surge; a tie cell exists so that no gate of a block has to be (its own output device is
driven by a diode-connected device, cells/TIEHI_X1.spice). This check holds the same for every
cell with devices (the logic and tie cells, scripts/cells.py), on its schematic
cells/<C>.spice and on its extracted netlists build/pex/<C>.spice (R+C) and
build/pex/<C>.conly.spice (C only).

A transistor line is an X or M element of the cell's .subckt: `name d g s b model ...`. The
gate node's net is found through the netlist's resistors (an R+C extraction splits a net into
subnodes joined by resistors, e.g. VGND.t0 -R- VGND): the nodes joined by resistors form one
net, and a gate fails when its net holds a supply port. Every fault prints
`SUPPLY_GATE <file> <device>: gate <node> on <supply>`; a netlist that is missing, holds no
.subckt of the cell or no transistor fails too. Prints `SUPPLY_GATES <netlists> <devices>
<faults>`; exit 1 on any fault or when nothing was checked.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cells  # noqa: E402
import spicenet  # noqa: E402

SUPPLIES = set(cells.SUPPLIES)


def check(path, cell):
    """(devices checked, faults) of one netlist."""
    path = Path(path)
    if not path.exists():
        return 0, [f"{path}: does not exist"]
    sub = spicenet.subckts(path).get(cell)
    if sub is None:
        return 0, [f"{path}: no .subckt {cell}"]
    nodes = {n for e in sub["elements"] for n in e[1:]} | set(sub["ports"])
    group = spicenet.groups(nodes, [(e[1], e[2]) for e in sub["elements"]
                                    if e[0][:1] in "rR" and len(e) >= 3])
    root = group.get
    supply_of = {}
    for p in sub["ports"]:
        if p in SUPPLIES:
            supply_of.setdefault(root(p), []).append(p)
    devs = [e for e in sub["elements"] if e[0][:1] in "xXmM"]
    if not devs:
        return 0, [f"{path}: no transistor in {cell}"]
    faults = []
    for e in devs:
        if len(e) < 6:
            faults.append(f"{path} {e[0]}: not `name d g s b model`: {' '.join(e)}")
            continue
        g = e[2]
        on = supply_of.get(root(g))
        if on:
            faults.append(f"{path} {e[0]}: gate {g} on {'/'.join(on)}")
        else:
            print(f"ok  {path} {e[0]}: gate {g} on no supply")
    return len(devs), faults


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--schem", default=str(ROOT / "cells"))
    ap.add_argument("--pex", default=str(ROOT / "build" / "pex"))
    ap.add_argument("--only", choices=("schem", "pex"))
    ap.add_argument("--netlist", nargs=2, metavar=("FILE", "CELL"))
    a = ap.parse_args()
    if a.netlist:
        todo = [tuple(a.netlist)]
    else:
        names = a.cells or [c.name for c in cells.declared() if c.logic or c.tie]
        todo = []
        for n in names:
            if a.only != "pex":
                todo.append((Path(a.schem) / f"{n}.spice", n))
            if a.only != "schem":
                todo += [(Path(a.pex) / f"{n}.spice", n), (Path(a.pex) / f"{n}.conly.spice", n)]
    ndev, faults = 0, []
    for path, cell in todo:
        n, f = check(path, cell)
        ndev += n
        faults += f
    for f in faults:
        print(f"SUPPLY_GATE {f}")
    print(f"SUPPLY_GATES {len(todo)} netlists, {ndev} devices, {len(faults)} faults")
    sys.exit(1 if faults or not ndev else 0)


if __name__ == "__main__":
    main()
