"""The body ties where they act: every logic cell placed in an array (TAP | C | TAP, the
two-row arrays, the fill array) must see its VPB on the VPWR net and its VNB on the VGND net,
VPWR and VGND must differ, and all copies must share one VPWR and one VGND net. A lone logic cell
has VPB and VNB as pins of their own, so only the taps can tie them.

lvs_ties.py ARRAY.spice TOP CELL [MIN_INSTANCES]
Prints `TIES <instance> VPWR=.. VPB=.. VGND=.. VNB=..` and `TIES_RESULT clean|dirty`.
"""
import sys

from lvs_judge import verdict
from spicenet import subckts

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: lvs_ties.py ARRAY.spice TOP CELL [MIN_INSTANCES]")
    path, top, cell = sys.argv[1:4]
    need = int(sys.argv[4]) if len(sys.argv) == 5 else 1
    sc = subckts(path)
    faults = []
    if cell not in sc:
        faults.append(f"{path} has no subckt {cell}")
    elif top not in sc:
        faults.append(f"{path} has no subckt {top}")
    else:
        ports = sc[cell]["ports"]
        for s in SUPPLY:
            if s not in ports:
                faults.append(f"{cell} has no port {s} in the extracted netlist")
        insts = [e for e in sc[top]["elements"] if e[0][0] in "xX" and e[-1] == cell]
        if len(insts) < need:
            faults.append(f"{len(insts)} instance(s) of {cell} in {top}, expected {need}")
        vpwr, vgnd = set(), set()
        for e in insts:
            conn = dict(zip(ports, e[1:-1]))
            if len(e) - 2 != len(ports) or any(s not in conn for s in SUPPLY):
                faults.append(f"{e[0]}: {len(e) - 2} terminals for {len(ports)} ports")
                continue
            print(f"TIES {e[0]} " + " ".join(f"{s}={conn[s]}" for s in SUPPLY))
            if conn["VPB"] != conn["VPWR"]:
                faults.append(f"{e[0]}: VPB is {conn['VPB']}, not the VPWR net {conn['VPWR']} (no N well tie)")
            if conn["VNB"] != conn["VGND"]:
                faults.append(f"{e[0]}: VNB is {conn['VNB']}, not the VGND net {conn['VGND']} (no substrate tie)")
            if conn["VPWR"] == conn["VGND"]:
                faults.append(f"{e[0]}: VPWR and VGND are one net {conn['VPWR']} (short)")
            vpwr.add(conn["VPWR"])
            vgnd.add(conn["VGND"])
        if len(vpwr) > 1:
            faults.append(f"VPWR splits into {len(vpwr)} nets: {sorted(vpwr)}")
        if len(vgnd) > 1:
            faults.append(f"VGND splits into {len(vgnd)} nets: {sorted(vgnd)}")
    return verdict("TIES", faults, f"{top} ({cell})")


if __name__ == "__main__":
    sys.exit(main())
