"""Judge a netgen LVS result from its JSON (never from "match uniquely").

lvs_judge.py OUT.json TOP [OUT.txt] [--netgen-log LOG] [--layout LAYOUT.spice --schematic SCHEMATIC.spice]
lvs_judge.py classes LAYOUT.spice SCHEMATIC.spice TOP   print the device classes of TOP in both
For every compared circuit (entries with a "name"), fail on:
  - a device count difference (per device type) or a net count difference;
  - any badnets / badelements entry;
  - any properties entry (W, L, ... differ);
  - a pin that differs between the two sides or reads "(no matching pin)";
and fail when the top circuit TOP was not compared at all, or (with OUT.txt) the text says the
top cell failed pin matching. With the two netlists (cell LVS, signoff/lvs.sh), also fail on:
  - a port order that differs: the extracted subckt's ports (Magic writes them in the order of the
    layout's `port` numbers) against the schematic's `.subckt` line, position by position. netgen
    matches pins by name, so it passes two swapped ports, while every user that connects the cell
    by position (a CDL reader, a netlist written from the schematic) would be wired wrong;
  - (with LOG) a device class of either netlist, or of netgen's device lists in the JSON, without
    its exact W/L report from
    netgen_setup.tcl on both circuits: `BRACT_NETGEN_TOLERANCE <class> circuit<n> w=0.0 l=0.0`, as
    netgen read the tolerance back (a class whose setting failed would keep the kit's 1 %).
Prints `LVS_FAULT <reason>` lines, `LVS_SUMMARY ...` and `LVS_RESULT clean|dirty`.
"""
import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

from spicenet import subckts


def devcount(side):
    c = Counter()
    for d in side:
        c[d[0]] += int(d[1])
    return c


def judge(data, top):
    faults = []
    summary = []
    seen_top = False
    for entry in data:
        if "name" not in entry:
            continue
        a, b = entry["name"]
        if top in (a, b):
            seen_top = True
        tag = a if a == b else f"{a}/{b}"
        da, db = (devcount(s) for s in entry.get("devices", [[], []]))
        if da != db:
            faults.append(f"{tag}: devices differ: layout {dict(da)} schematic {dict(db)}")
        na, nb = entry.get("nets", [None, None])
        if na != nb:
            faults.append(f"{tag}: net count differs: layout {na} schematic {nb}")
        for key in ("badnets", "badelements"):
            if entry.get(key):
                faults.append(f"{tag}: {key}: {json.dumps(entry[key])[:400]}")
        if entry.get("properties"):
            faults.append(f"{tag}: property errors: {json.dumps(entry['properties'])[:400]}")
        pa, pb = entry.get("pins", [[], []])
        if len(pa) != len(pb):
            faults.append(f"{tag}: pin count differs: layout {pa} schematic {pb}")
        for x, y in zip(pa, pb):
            if "no matching pin" in str(x) or "no matching pin" in str(y):
                faults.append(f"{tag}: pin {x} <-> {y} (no matching pin)")
            elif x != y:
                faults.append(f"{tag}: pin {x} matched to {y}")
        summary.append(f"{tag}: devices {sum(da.values())}/{sum(db.values())} "
                       f"nets {na}/{nb} pins {len(pa)}/{len(pb)}")
    if not seen_top:
        faults.append(f"top cell {top} was not compared (netgen did not run or read the wrong cell)")
    return faults, summary


def device_classes(sub):
    """The device models of one parsed subckt: an X element's last word without '=', an M
    element's fifth word."""
    out = set()
    for e in sub["elements"]:
        if e[0][:1] in "xX":
            words = [t for t in e[1:] if "=" not in t]
            if words:
                out.add(words[-1])
        elif e[0][:1] in "mM" and len(e) > 5:
            out.add(e[5])
    return out


def json_classes(data):
    """The device classes netgen lists for the compared circuits (both sides)."""
    out = set()
    for entry in data or []:
        for side in entry.get("devices", []) if "name" in entry else []:
            out.update(d[0] for d in side)
    return out


def netlists(layout, schematic, top):
    """(layout subckt, schematic subckt, faults) of TOP."""
    faults, subs = [], []
    for what, path in (("extracted netlist", layout), ("schematic", schematic)):
        s = subckts(path) if Path(path).is_file() else {}
        if top not in s:
            faults.append(f"{what} {path} has no subckt {top}")
        subs.append(s.get(top))
    return subs[0], subs[1], faults


def port_order(lay, sch, top):
    """Faults: the extracted ports against the schematic's, in order."""
    lp, sp = lay["ports"], sch["ports"]
    print(f"LVS_PORT_ORDER {top}: layout {' '.join(lp)} | schematic {' '.join(sp)}")
    if lp == sp:
        return []
    at = [f"position {i + 1} layout {a} schematic {b}"
          for i, (a, b) in enumerate(zip(lp, sp)) if a != b]
    if len(lp) != len(sp):
        at.append(f"layout {len(lp)} ports, schematic {len(sp)}")
    return [f"{top}: port order differs from the schematic's .subckt line: {'; '.join(at)}"]


TOL_LINE = re.compile(r"^BRACT_NETGEN_TOLERANCE (\S+) circuit([12]) w=(\S+) l=(\S+)$")


def tolerances(log, classes):
    """Faults: every class must report w and l tolerance 0 on circuit1 and circuit2."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else None
    if text is None:
        return [f"no netgen log {log}: the exact W/L setting is unknown"]
    faults, seen = [], {}
    for line in text.splitlines():
        if line.startswith("BRACT_NETGEN_TOLERANCE_FAILED "):
            faults.append(f"netgen setup: {line.split(' ', 1)[1]}")
        m = TOL_LINE.match(line)
        if m:
            print(f"LVS_TOLERANCE {m.group(1)} circuit{m.group(2)} w={m.group(3)} l={m.group(4)}")
            seen[(m.group(1), m.group(2))] = (m.group(3), m.group(4))
    for cls in sorted(classes):
        for c in "12":
            if (cls, c) not in seen:
                faults.append(f"device class {cls}: no exact W/L setting reported for circuit{c} "
                              f"(netgen would keep the kit's tolerance)")
                continue
            for key, v in zip("wl", seen[(cls, c)]):
                try:
                    ok = float(v) == 0.0
                except ValueError:
                    ok = False
                if not ok:
                    faults.append(f"device class {cls}: circuit{c} {key} tolerance reads {v}, not 0")
    return faults


def verdict(tag, faults, what):
    """The end of every LVS-type check: `<tag>_FAULT` per fault, then
    `<tag>_RESULT clean|dirty <what>`; returns the exit status."""
    for f in faults:
        print(f"{tag}_FAULT {f}")
    print(f"{tag}_RESULT {'dirty' if faults else 'clean'} {what}")
    return 1 if faults else 0


def main():
    if sys.argv[1:2] == ["classes"]:
        if len(sys.argv) != 5:
            sys.exit("usage: lvs_judge.py classes LAYOUT.spice SCHEMATIC.spice TOP")
        lay, sch, faults = netlists(*sys.argv[2:5])
        if faults:
            sys.exit("; ".join(faults))
        print(" ".join(sorted(device_classes(lay) | device_classes(sch))))
        return 0
    ap = argparse.ArgumentParser(usage=__doc__.splitlines()[2])
    ap.add_argument("json")
    ap.add_argument("top")
    ap.add_argument("txt", nargs="?")
    ap.add_argument("--netgen-log")
    ap.add_argument("--layout")
    ap.add_argument("--schematic")
    a = ap.parse_args()
    if bool(a.layout) != bool(a.schematic) or (a.netgen_log and not a.layout):
        ap.error("--layout and --schematic go together, and --netgen-log needs them")
    js, top = Path(a.json), a.top
    try:
        data = json.loads(js.read_text())
    except (OSError, ValueError) as e:
        data = None
        faults, summary = [f"no readable netgen JSON {js}: {e}"], []
    if data is not None:
        faults, summary = judge(data, top)
    if a.txt:
        txt = Path(a.txt).read_text(errors="replace") if Path(a.txt).is_file() else ""
        if "failed pin matching" in txt:
            faults.append("netgen: Top level cell failed pin matching")
    if a.layout:
        lay, sch, nf = netlists(a.layout, a.schematic, top)
        faults += nf
        if not nf:
            faults += port_order(lay, sch, top)
            if a.netgen_log:
                faults += tolerances(a.netgen_log,
                                     device_classes(lay) | device_classes(sch) | json_classes(data))
    for s in summary:
        print(f"LVS_SUMMARY {s}")
    return verdict("LVS", faults, top)


if __name__ == "__main__":
    sys.exit(main())
