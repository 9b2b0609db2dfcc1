"""Judge a KLayout DRC report (.lyrdb) of the kit deck sky130A_mr.drc.

lyrdb.py REPORT.lyrdb TOP [LOG]
Prints `KDRC_RULE <count> <category>: <description>` per violated rule, `KDRC_RULES_RUN <n>` and
`KDRC_COUNT <n>` (the number of <item> entries). Fails (exit 1) when:
  - there is any item;
  - the report is missing, unreadable or for another top cell;
  - the deck did not run its rule groups: the deck only creates a category for a rule it ran, so a
    run without -rd feol/beol/offgrid/floating_met has no categories at all. Sentinel rules of each
    group must be present (and with a LOG, its section headers).
"""
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

# One or more rules the deck outputs in each group drc_klayout.sh turns on; absent = the group did not run.
SENTINELS = {
    "feol": ["difftap.3", "poly.2", "licon.1", "nsdm.1", "npc.1"],
    "beol": ["li.3", "ct.1", "m1.2", "via.1a"],
    "offgrid": ["li_OFFGRID", "diff_OFFGRID", "m1_OFFGRID"],
    "floating_met": ["m1.x"],
}
SECTIONS = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]


def judge(report, top, log=None):
    p = Path(report)
    if not p.is_file():
        return [f"no report {report} (KLayout did not run)"], {}, {}
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        return [f"report {report} unreadable: {e}"], {}, {}
    faults = []
    rtop = root.findtext("top-cell")
    if rtop != top:
        faults.append(f"report is for top cell {rtop!r}, not {top!r}")
    cats = {}
    def walk(node, prefix=""):
        for c in node.findall("./categories/category"):
            name = prefix + c.findtext("name")
            cats[name] = c.findtext("description") or ""
            walk(c, name + ".")
    walk(root)
    for group, rules in SENTINELS.items():
        missing = [r for r in rules if r not in cats]
        if missing:
            faults.append(f"rule group {group} did not run (no category {', '.join(missing)})")
    if log is not None:
        text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
        for s in SECTIONS:
            if s not in text:
                faults.append(f"log {log} has no '{s}' line")
    count = {}
    for it in root.findall("./items/item"):
        cat = (it.findtext("category") or "?").strip("'")
        count[cat] = count.get(cat, 0) + 1
    print(f"KDRC_RULES_RUN {len(cats)}")
    return faults, cats, count


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: lyrdb.py REPORT.lyrdb TOP [LOG]")
    report, top = sys.argv[1], sys.argv[2]
    log = sys.argv[3] if len(sys.argv) > 3 else None
    faults, desc, count = judge(report, top, log)
    for cat, n in sorted(count.items()):
        print(f"KDRC_RULE {n} {cat}: {desc.get(cat, '')}")
    total = sum(count.values())
    for f in faults:
        print(f"KDRC_FAULT {f}")
    if faults:
        print(f"FAIL klayout-drc {top}: the run is not valid")
        return 1
    print(f"KDRC_COUNT {total}")
    if total:
        print(f"FAIL klayout-drc {top}: {total} item(s)")
        return 1
    print(f"PASS klayout-drc {top}: KDRC_COUNT 0 with {len(desc)} rules run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
