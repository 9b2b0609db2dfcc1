#!/usr/bin/env python3
"""Compare a committed Liberty file with a freshly derived one.

    libcompare.py COMMITTED.lib DERIVED.lib

Structure must be identical: the same groups in the same order (library,
templates, cells, pins, timing arcs, tables), the same attribute names, and
every non-measured value exactly equal (units, thresholds, operating
conditions, areas, directions, functions, timing_sense, timing_type,
index_1/index_2, max_capacitance, max_transition, ...).

Measured numbers must agree to within 1% of the committed value, or within an
absolute floor, whichever is larger.  The floors, in the library's units
(time 1ns, capacitance 1pF, energy pJ = pF*V^2, leakage 1nW; checked):
    delay       cell_rise / cell_fall values         0.5 ps    = 0.0005 ns
    transition  rise_ / fall_transition values       0.5 ps    = 0.0005 ns
    power       rise_power / fall_power values       0.001 fJ  = 1e-6 pJ
    capacitance capacitance, rise_/fall_capacitance  0.001 fF  = 1e-6 pF
    leakage     leakage_power value, cell_leakage    0.001 pW  = 1e-6 nW

Every difference is printed with its place, both values and the limit;
the last line is `LIBCOMPARE <n> numbers, <k> faults`.  Exit 1 on any fault.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libparse  # noqa: E402
from libparse import Group  # noqa: E402

REL = 0.01
FLOOR = {"delay": 0.0005, "transition": 0.0005, "power": 1e-6,
         "capacitance": 1e-6, "leakage": 1e-6}
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW", "voltage_unit": "1V"}
UNIT = {"delay": "ns", "transition": "ns", "power": "pJ", "capacitance": "pF", "leakage": "nW"}
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay",
              "rise_transition": "transition", "fall_transition": "transition",
              "rise_power": "power", "fall_power": "power"}
ATTR_KIND = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
             "fall_capacitance": "capacitance", "cell_leakage_power": "leakage"}


def label(g):
    a = f"{g.type}({','.join(g.args)})" if g.args else g.type
    rp = g.value("related_pin") if g.type in ("timing", "internal_power") else None
    # a leakage state's, and a non-unate input's timing and internal_power groups (one per sense)
    when = g.value("when") if g.type in ("leakage_power", "timing", "internal_power") else None
    if rp:
        a += f"[related_pin={rp}]"
    if when:
        a += f"[when={when}]"
    return a


def kind_of(path_groups, attr):
    g = path_groups[-1]
    if attr.name == "values" and g.type in TABLE_KIND:
        return TABLE_KIND[g.type]
    if attr.name == "value" and g.type == "leakage_power":
        return "leakage"
    if not attr.complex and attr.name in ATTR_KIND:
        return ATTR_KIND[attr.name]
    return None


def limit(kind, ref):
    return max(REL * abs(ref), FLOOR[kind])


class Cmp:
    def __init__(self):
        self.faults = []
        self.count = 0

    def fault(self, msg):
        self.faults.append(msg)
        print("DIFF", msg)

    def values(self, where, kind, ref_args, cand_args):
        try:
            r = [libparse.floats(x) for x in ref_args]
            c = [libparse.floats(x) for x in cand_args]
        except ValueError as e:
            self.fault(f"{where}: not numbers ({e})")
            return
        if [len(x) for x in r] != [len(x) for x in c]:
            self.fault(f"{where}: table shape {[len(x) for x in r]} vs {[len(x) for x in c]}")
            return
        for i, (rr, cc) in enumerate(zip(r, c)):
            for j, (a, b) in enumerate(zip(rr, cc)):
                self.count += 1
                lim = limit(kind, a)
                d = b - a
                if abs(d) > lim:
                    pct = f"{100 * d / abs(a):+.3f}%" if a != 0 else "inf%"
                    pos = f"[{i}][{j}]" if len(r) > 1 or len(rr) > 1 else ""
                    self.fault(f"{kind} {where}{pos}: committed {a:.7g}, derived {b:.7g}, "
                               f"diff {d:+.4g} ({pct}); limit {lim:.4g} "
                               f"{UNIT[kind]} (1% or {FLOOR[kind]:g} {UNIT[kind]} absolute)")

    def group(self, path, rg, cg):
        here = path + [rg]
        where = "/".join(label(g) for g in here[1:]) or label(rg)
        if rg.type != cg.type or rg.args != cg.args:
            self.fault(f"structure at {where}: group {label(rg)} vs {label(cg)}")
            return
        rk = [(type(x).__name__, x.type if isinstance(x, Group) else x.name) for x in rg.items]
        ck = [(type(x).__name__, x.type if isinstance(x, Group) else x.name) for x in cg.items]
        if rk != ck:
            missing = [k for k in rk if k not in ck]
            extra = [k for k in ck if k not in rk]
            self.fault(f"structure in {where}: items differ (only committed: {missing}, "
                       f"only derived: {extra}, or order)")
            return
        for r, c in zip(rg.items, cg.items):
            if isinstance(r, Group):
                self.group(here, r, c)
                continue
            kind = kind_of(here, r)
            at = f"{where}/{r.name}"
            if kind:
                self.values(at, kind, r.args, c.args)
            elif r.args != c.args:
                self.fault(f"exact value {at}: committed {r.args} vs derived {c.args}")
            elif r.name in UNITS and r.args[0] != UNITS[r.name]:
                self.fault(f"unit {at} is {r.args[0]}, the floors assume {UNITS[r.name]}")


def compare(ref_path, cand_path):
    ref = libparse.load(ref_path)
    cand = libparse.load(cand_path)
    c = Cmp()
    cap = ref.attr("capacitive_load_unit")
    if not cap or [x.lower() for x in cap.args] != ["1", "pf"]:
        c.fault(f"capacitive_load_unit is {cap.args if cap else None}, the floors assume (1, pf)")
    c.group([], ref, cand)
    return c


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    ref, cand = sys.argv[1], sys.argv[2]
    for p in (ref, cand):
        if not Path(p).exists():
            print(f"LIBCOMPARE missing file {p}")
            sys.exit(1)
    try:
        c = compare(ref, cand)
    except ValueError as e:
        print(f"DIFF unreadable Liberty: {e}")
        print("LIBCOMPARE 0 numbers, 1 faults")
        sys.exit(1)
    print(f"LIBCOMPARE {c.count} numbers, {len(c.faults)} faults ({ref} vs {cand})")
    sys.exit(1 if c.faults or c.count == 0 else 0)


if __name__ == "__main__":
    main()
