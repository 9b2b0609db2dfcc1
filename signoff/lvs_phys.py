"""LVS of a device-less (physical-only) cell: TAP, FILL1/2/4.

lvs_phys.py LAYOUT.spice SCHEMATIC.spice TOP
netgen does not compare such cells ("has no elements and/or nodes. Not checked.") and drops
unconnected pins from both sides, so its pin list cannot show a lost or shorted port. This
check reads both netlists itself and fails unless
  - the schematic and the extracted layout both have TOP with no elements at all, and
  - the extracted ports equal the schematic's ports, each exactly once: two ports shorted together
    extract as one, a port whose label is gone extracts as none;
  - and in the schematic's order (lvs_judge.port_order: the .subckt line, position by position).
Prints `LVS_FAULT` lines and `LVS_RESULT clean|dirty TOP`.
"""
import sys
from collections import Counter

from lvs_judge import port_order, verdict
from spicenet import subckts


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lvs_phys.py LAYOUT.spice SCHEMATIC.spice TOP")
    lay, sch, top = sys.argv[1:]
    faults = []
    L, S = subckts(lay), subckts(sch)
    if top not in S:
        faults.append(f"schematic {sch} has no subckt {top}")
    if top not in L:
        faults.append(f"extracted netlist {lay} has no subckt {top}")
    if not faults:
        ls, ss = L[top], S[top]
        if ss["elements"]:
            faults.append(f"schematic {top} has {len(ss['elements'])} element(s): not a physical cell")
        if ls["elements"]:
            faults.append(f"layout {top} has {len(ls['elements'])} element(s): "
                          + "; ".join(" ".join(e) for e in ls["elements"][:4]))
        lp, sp = Counter(ls["ports"]), Counter(ss["ports"])
        for p in sorted(sp - lp):
            faults.append(f"pin {p} missing in layout (no label, or shorted into another port)")
        for p in sorted(lp - sp):
            faults.append(f"pin {p} in layout only (no matching pin in schematic)")
        for p, n in sorted(lp.items()):
            if n > 1:
                faults.append(f"pin {p} appears {n} times in the layout ports")
        if lp == sp:
            faults += port_order(ls, ss, top)
        print(f"LVS_SUMMARY {top}: devices {len(ls['elements'])}/{len(ss['elements'])} "
              f"pins layout {ls['ports']} schematic {ss['ports']}")
    return verdict("LVS", faults, top)


if __name__ == "__main__":
    sys.exit(main())
