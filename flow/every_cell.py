#!/usr/bin/env python3
"""The second block's gate: every logic cell and every tie cell of the library in a netlist.

    every_cell.py NETLIST [--cells DIR]

The cell list is the library's (scripts/cells.py on cells/, or DIR): its logic cells and its
tie cells, in their order; a cell added to cells/ is asked for with no change here. NETLIST is
the routed block (build/flow_crcchk/crcchk_routed.v, `BRACT_BLOCK=crcchk make
block-every-cell`) or a mapped one (build/synth/crcchk.v). Prints one line per cell
  EVERY_CELL <cell> <instances>
and fails (exit 1) with
  EVERY_CELL_MISSING <cell>   a logic or tie cell with no instance
  EVERY_CELL_FOREIGN <cell>   an instance of a cell the library does not declare
  EVERY_CELL_FAIL ...         the netlist missing or not read, or a library without a logic
                              cell or without a tie cell (nothing to ask for is no pass)
and EVERY_CELL_OK <k> logic and tie cells, each instantiated, otherwise.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))
import cells  # noqa: E402
import vnet  # noqa: E402


def judge(netlist, folder=cells.CELLS):
    """(ok, lines) of a netlist against the library's logic and tie cells."""
    decl = cells.declared(folder)
    want = [c.name for c in decl if c.logic] , [c.name for c in decl if c.tie]
    if not want[0] or not want[1]:
        return False, [f"EVERY_CELL_FAIL {folder} declares {len(want[0])} logic and {len(want[1])} "
                       "tie cells: the block asks for at least one of each"]
    path = Path(netlist)
    if not path.is_file():
        return False, [f"EVERY_CELL_FAIL netlist {path} is missing"]
    try:
        mod = vnet.read(path.read_text())
    except vnet.NetlistError as e:
        return False, [f"EVERY_CELL_FAIL netlist {path} not read: {e}"]
    known = {c.name for c in decl}
    n = {}
    for inst in mod.instances:
        n[inst.cell] = n.get(inst.cell, 0) + 1
    lines, bad = [], []
    for c in want[0] + want[1]:
        lines.append(f"EVERY_CELL {c} {n.get(c, 0)}")
        if not n.get(c):
            bad.append(f"EVERY_CELL_MISSING {c}")
    for c in sorted(set(n) - known):
        bad.append(f"EVERY_CELL_FOREIGN {c} ({n[c]} instances)")
    if bad:
        return False, lines + bad + [f"EVERY_CELL_FAIL {len(bad)} faults in {path} ({mod.name})"]
    k = len(want[0]) + len(want[1])
    return True, lines + [f"EVERY_CELL_OK {k} logic and tie cells ({len(want[0])} logic, "
                          f"{len(want[1])} tie), each instantiated in {path} ({mod.name})"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("--cells", default=str(cells.CELLS))
    a = ap.parse_args()
    ok, lines = judge(a.netlist, Path(a.cells))
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
