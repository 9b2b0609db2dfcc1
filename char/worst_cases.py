#!/usr/bin/env python3
"""The worst / largest values the Liberty writer (char/liberty.py) takes, on synthetic
records with unequal values in both orders: a case fails when the writer takes the
smallest where it must take the largest.

    worst_cases.py tests/cases/char/liberty_worst_cases.txt

Each case builds characterization records (the JSON characterize.py writes) of one
synthetic cell WT (Y = !((A & B) | C): pins A and B one arc each, pin C as many arcs as
the case gives side vectors), corner `wt` (index_1 0.1, 0.4, 1.0 ns; index_2 0.001,
0.002, 0.003, 0.004 pF), writes the Liberty with liberty.write() and reads the written
number back (char/libparse.py). Every table entry not named by the case is 0.05 (ns, pJ),
every pin capacitance 0.001 pF; every transition stays under max_transition (1.0 ns, the
largest index_1 value) unless the case places the slow one.

Case lines (`#` starts a comment), the last two fields `expect value`:
  NAME vectors KIND V1 V2 [V3 ...] written X
      pin C's arcs (side vectors, in this order) hold V1, V2, ... at table entry [1][2] of
      KIND (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power)
      or as KIND (rise_capacitance, fall_capacitance, pF); the written entry must be X
      (the largest: liberty.worst_arcs).
  NAME maxcap PIN EDGE ROW VEC written X
      every transition table row is the fast one (0.1, 0.3, 0.5, 0.7 ns over the loads)
      but one: PIN's (A, B or C) EDGE_transition (rise, fall) row ROW (0 .. 2, the input
      transition) of side vector VEC (pin C: 0 or 1; A and B have one) is the slow one
      (0.2, 0.6, 1.4, 2.0 ns); PIN none = no slow row. Y's max_capacitance must be X
      (liberty.max_capacitance: the slowest transition of any arc, edge, row and vector).
  NAME index S1 S2 S3 written X | NAME index S1 S2 S3 stop REGEX
      the corner's index_1 as given: max_transition (every pin) and
      default_max_transition must be X (the largest value), or the writer must stop with
      a message matching REGEX (an index that does not rise).
Coverage (else a BAD line): each `vectors` KIND a case with its values ascending and one
descending; `maxcap` a case with the slow row on each of A and C (first and last pin),
rise and fall, row 0 and row 2, vector 0 and 1; `index` a written and a stop case.
Prints one line per case and `LIBERTY_WORST n BAD b` (scripts/gates.py Tally); exit 1 when
b > 0 or n == 0.
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import gates  # noqa: E402
import libparse  # noqa: E402
import liberty  # noqa: E402

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CAPS = ("rise_capacitance", "fall_capacitance")
SLEWS = [0.1, 0.4, 1.0]
LOADS = [0.001, 0.002, 0.003, 0.004]
BASE, BASE_CAP = 0.05, 0.001
FAST = [0.1, 0.3, 0.5, 0.7]
SLOW = [0.2, 0.6, 1.4, 2.0]
AT = (1, 2)   # the table entry a `vectors` case sets
MEAS = {"delay_pct": 50.0, "slew_lower_pct": 20.0, "slew_upper_pct": 80.0, "settle_pct": 0.1}


def corner(slews):
    return {"name": "wt", "models": "tt", "temp_c": 25.0, "vdd": 1.8, "slews_ns": slews,
            "loads_pf": LOADS, "window_ns": 1.0}


def arc(pin, side, sense="negative_unate"):
    t = {k: [[BASE] * len(LOADS) for _ in SLEWS] for k in TABLES}
    return {"pin": pin, "side": side, "sense": sense, "tables": t,
            "rise_capacitance_pf": BASE_CAP, "fall_capacitance_pf": BASE_CAP}


def record(nc, slews=SLEWS):
    """Cell WT's record with pin C over nc side vectors."""
    arcs = [arc("A", "B & !C"), arc("B", "A & !C")]
    arcs += [arc("C", side) for side in ("!A & !B", "!A & B", "A & !B")[:nc]]
    return {"cell": "WT", "corner": "wt", "function": "!((A & B) | C)", "inputs": ["A", "B", "C"],
            "output": "Y", "vdd": 1.8, "index_1_ns": slews, "index_2_pf": LOADS, "points": "all",
            "arcs": arcs, "leakage_nw": {"!A & !B & !C": 1.0}}


def write(rec, slews=SLEWS):
    """The Liberty text of the record (liberty.write), or the writer's stop message."""
    try:
        return liberty.write(corner(slews), {"WT": rec}, {"WT": (1.44, 3.33)}, {}, MEAS), None
    except SystemExit as e:
        return None, str(e.code)


def cell_y(text):
    c = libparse.parse(text).group("cell", "WT")
    return c, c.group("pin", "Y")


def table_entry(text, pin, kind):
    c, y = cell_y(text)
    group = "internal_power" if kind.endswith("_power") else "timing"
    g = [x for x in y.groups(group) if x.value("related_pin") == pin][0].group(kind)
    return libparse.floats(g.attr("values").args[AT[0]])[AT[1]]


def order(vals):
    if all(b > a for a, b in zip(vals, vals[1:])):
        return "ascending"
    if all(b < a for a, b in zip(vals, vals[1:])):
        return "descending"
    return "mixed"


def case_vectors(f):
    kind, vals = f[0], [float(x) for x in f[1:]]
    if kind not in TABLES + CAPS or len(vals) < 2:
        raise gates.Unknown(f"vectors: kind {kind} ({', '.join(TABLES + CAPS)}), two or more values")
    rec = record(len(vals))
    cs = [a for a in rec["arcs"] if a["pin"] == "C"]
    for a, v in zip(cs, vals):
        if kind in CAPS:
            a[f"{kind}_pf"] = v
        else:
            a["tables"][kind][AT[0]][AT[1]] = v
    text, stop = write(rec)
    if text is None:
        return None, f"writer stopped: {stop}", (kind, order(vals))
    if kind in CAPS:
        got = float(cell_y(text)[0].group("pin", "C").value(kind))
        where = f"pin C {kind}"
    else:
        got = table_entry(text, "C", kind)
        where = f"Y<-C {kind}[{AT[0]}][{AT[1]}]"
    return got, f"{where} over {len(vals)} side vectors {vals} ({order(vals)})", (kind, order(vals))


def case_maxcap(f):
    pin, edge, row, vec = f[0], f[1], int(f[2]), int(f[3])
    rec = record(2)
    for a in rec["arcs"]:
        for k in ("rise_transition", "fall_transition"):
            a["tables"][k] = [FAST[:] for _ in SLEWS]
    if pin != "none":
        arcs = [a for a in rec["arcs"] if a["pin"] == pin]
        if edge not in ("rise", "fall") or not 0 <= row < len(SLEWS) or not 0 <= vec < len(arcs):
            raise gates.Unknown(f"maxcap: {pin} {edge} row {row} vector {vec} is not in the record")
        arcs[vec]["tables"][f"{edge}_transition"][row] = SLOW[:]
    text, stop = write(rec)
    key = ("maxcap", f"{pin}:{edge}:row{row}:vec{vec}")
    if text is None:
        return None, f"writer stopped: {stop}", key
    got = float(cell_y(text)[1].value("max_capacitance"))
    where = (f"Y max_capacitance, the slow row at {pin} {edge}_transition row {row} vector {vec}"
             if pin != "none" else "Y max_capacitance, every row fast")
    return got, where, key


def case_index(f):
    slews = [float(x) for x in f]
    text, stop = write(record(1, slews), slews)
    key = ("index", order(slews))
    if text is None:
        return None, f"writer stopped: {stop}", key
    lib = libparse.parse(text)
    c, y = cell_y(text)
    vals = {float(lib.value("default_max_transition"))}
    vals |= {float(c.group("pin", p).value("max_transition")) for p in ("A", "B", "C", "Y")}
    got = vals.pop() if len(vals) == 1 else None
    return got, f"max_transition (every pin) and default_max_transition, index_1 {slews}", key


KINDS = {"vectors": case_vectors, "maxcap": case_maxcap, "index": case_index}
NEED = ([(k, o) for k in TABLES + CAPS for o in ("ascending", "descending")]
        + [("maxcap", x) for x in ("pin:A", "pin:C", "edge:rise", "edge:fall", "row:0", "row:2",
                                   "vec:0", "vec:1")]
        + [("index", "written"), ("index", "stop")])


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = sys.argv[1]
    t = gates.Tally("LIBERTY_WORST")
    for f in gates.cases(path):
        name, kind = f[0], f[1] if len(f) > 1 else ""
        if kind not in KINDS or len(f) < 5 or f[-2] not in ("written", "stop"):
            t.add(False, f"{name}: cannot read {' '.join(f)} (kinds {', '.join(KINDS)}; ends "
                         "`written X` or `stop REGEX`)")
            continue
        expect, want = f[-2], f[-1]
        try:
            got, say, key = KINDS[kind](f[2:-2])
        except gates.Unknown as e:
            t.add(False, f"{name}: {e}")
            continue
        if expect == "written":
            right = got is not None and got == float(want)
            t.add(right, f"{name}: {say}: written {got}, expected {want}")
        else:
            right = got is None and re.search(want, say) is not None
            t.add(right, f"{name}: {say if got is None else say + f': written {got}'}, expected a stop "
                         f"matching /{want}/")
        if right:
            if kind == "maxcap":
                pin, edge, row, vec = key[1].split(":")
                for k in (f"pin:{pin}", f"edge:{edge}", f"{row[:3]}:{row[3:]}", f"{vec[:3]}:{vec[3:]}"):
                    t.seen.add(("maxcap", k))
            elif kind == "index":
                t.seen.add(("index", expect))
            else:
                t.seen.add(key)
    t.need(NEED, path)
    return t.end()


if __name__ == "__main__":
    sys.exit(main())
