"""Judge a netgen LVS result from its JSON (never from "match uniquely").

lvs_judge.py OUT.json TOP [OUT.txt]
For every compared circuit (entries with a "name"), fail on:
  - a device count difference (per device type) or a net count difference;
  - any badnets / badelements entry;
  - any properties entry (W, L, ... differ);
  - a pin that differs between the two sides or reads "(no matching pin)";
and fail when the top circuit TOP was not compared at all, or (with OUT.txt) the text says the
top cell failed pin matching. Prints `LVS_FAULT <reason>` lines, `LVS_SUMMARY ...` and
`LVS_RESULT clean|dirty`.
"""
import json
import sys
from collections import Counter
from pathlib import Path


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


def verdict(tag, faults, what):
    """The end of every LVS-type check: `<tag>_FAULT` per fault, then
    `<tag>_RESULT clean|dirty <what>`; returns the exit status."""
    for f in faults:
        print(f"{tag}_FAULT {f}")
    print(f"{tag}_RESULT {'dirty' if faults else 'clean'} {what}")
    return 1 if faults else 0


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: lvs_judge.py OUT.json TOP [OUT.txt]")
    js, top = Path(sys.argv[1]), sys.argv[2]
    try:
        data = json.loads(js.read_text())
    except (OSError, ValueError) as e:
        print(f"LVS_FAULT no readable netgen JSON {js}: {e}")
        print("LVS_RESULT dirty")
        return 1
    faults, summary = judge(data, top)
    if len(sys.argv) > 3:
        txt = Path(sys.argv[3]).read_text(errors="replace") if Path(sys.argv[3]).is_file() else ""
        if "failed pin matching" in txt:
            faults.append("netgen: Top level cell failed pin matching")
    for s in summary:
        print(f"LVS_SUMMARY {s}")
    return verdict("LVS", faults, top)


if __name__ == "__main__":
    sys.exit(main())
