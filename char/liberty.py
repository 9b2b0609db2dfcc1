#!/usr/bin/env python3
"""Write the Liberty library of one corner from the characterization records.

    liberty.py --corner tt_025C_1v80 --char build/char/tt_025C_1v80 \
        --lef build/lib/bract.lef --phys TAP FILL1 FILL2 FILL4 \
        --out build/lib/bract__tt_025C_1v80.lib

Logic cells come from <char>/<CELL>.json (characterize.py), and so do tie cells
(no input: area, the leakage bound of their one state, supply pins and the output
with its constant function and a max_capacitance, the load with which the supply-ramp
test of char/tiecheck.py holds (char/tie.toml [ramp] load_f); no timing, no power
table); physical-only
cells (TAP, FILLn) get their area and supply pins only (pins from
cells/<CELL>.spice), marked dont_use, so the block's STA sees every cell.
Area = LEF SIZE width x height (the row height).  Output is deterministic:
cells in name order, numbers with 7 significant digits.
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charlib  # noqa: E402
import cells  # noqa: E402  (scripts/, on the path through charlib)
import lefread  # noqa: E402
from charlib import num  # noqa: E402

PG = {  # pg_pin attributes per supply pin name
    "VPWR": [("pg_type", "primary_power"), ("related_bias_pin", "VPB"), ("voltage_name", "VPWR")],
    "VGND": [("pg_type", "primary_ground"), ("related_bias_pin", "VNB"), ("voltage_name", "VGND")],
    "VPB": [("pg_type", "nwell"), ("physical_connection", "device_layer"), ("voltage_name", "VPB")],
    "VNB": [("pg_type", "pwell"), ("physical_connection", "device_layer"), ("voltage_name", "VNB")],
}


def row(vals):
    return '"' + ", ".join(num(v) for v in vals) + '"'


def table(out, ind, kind, template, idx1, idx2, vals):
    out.append(f"{ind}{kind} (\"{template}\") {{")
    out.append(f"{ind}  index_1 ({row(idx1)});")
    out.append(f"{ind}  index_2 ({row(idx2)});")
    rows = [row(r) for r in vals]
    out.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        out.append(f"{ind}    {r}{', ' if k < len(rows) - 1 else ''}\\")
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")


def pg_pins(out, pins):
    has = set(pins)
    for p in sorted(pins):
        out.append(f"    pg_pin (\"{p}\") {{")
        for k, v in PG[p]:
            if k == "related_bias_pin" and v not in has:
                continue
            out.append(f"      {k} : \"{v}\";")
        out.append("    }")


SENSES = ("positive_unate", "negative_unate")


def worst_arcs(r):
    """Per input pin of a record, its timing groups in the record's order: one group per sense
    the output follows that input with (the record's sense of an arc is the one under its side
    vector). A unate pin has one group, unconditional; a non-unate pin (XOR2_X1's A: positive
    under !B, negative under B) one per sense, with `when` the side vectors of that sense. Every
    table entry of a group is the worst (largest) over its side vectors; each pin capacitance
    the largest of all the pin's side vectors' means."""
    out = {}
    for a in r["arcs"]:
        if a["sense"] not in SENSES:
            sys.exit(f"liberty: {r['cell']} pin {a['pin']} side vector {a['side']!r}: sense "
                     f"{a['sense']!r}, not one of {SENSES} (a record of an older characterizer?)")
        groups = out.setdefault(a["pin"], [])
        w = next((g for g in groups if g["sense"] == a["sense"]), None)
        if w is None:
            groups.append({**a, "sides": [a["side"]],
                           "tables": {k: [row[:] for row in t] for k, t in a["tables"].items()}})
            continue
        w["sides"].append(a["side"])
        for k, t in a["tables"].items():
            w["tables"][k] = [[max(x, y) for x, y in zip(rw, ra)] for rw, ra in zip(w["tables"][k], t)]
        for k in ("rise_capacitance_pf", "fall_capacitance_pf"):
            w[k] = max(w[k], a[k])
    missing = [p for p in r["inputs"] if p not in out]
    if missing:
        sys.exit(f"liberty: {r['cell']} record has no arc from {missing}")
    for pin, groups in out.items():
        for k in ("rise_capacitance_pf", "fall_capacitance_pf"):
            worst = max(g[k] for g in groups)
            for g in groups:
                g[k] = worst
        for g in groups:
            g["when"] = cells.condition(g["sides"]) if len(groups) > 1 else None
    return out


MAX_CAP_MARGIN = 0.95   # max_capacitance: this share of the load where a transition reaches the limit


def max_capacitance(arcs, loads, limit):
    """The output's max_capacitance: MAX_CAP_MARGIN of the load at which the slowest output
    transition of any arc, at any input transition of the table, reaches `limit`
    (max_transition), linear between the load points; rounded down to two significant
    digits; at most the largest load point."""
    worst = [max(t[i][j] for gs in arcs.values() for a in gs for k in ("rise_transition", "fall_transition")
                 for t in [a["tables"][k]] for i in range(len(t))) for j in range(len(loads))]
    if worst[0] > limit:
        sys.exit(f"liberty: even the smallest load {loads[0]} pF gives a transition {worst[0]} ns "
                 f"over max_transition {limit} ns")
    for j in range(1, len(loads)):
        if worst[j] > limit:
            reach = loads[j - 1] + (limit - worst[j - 1]) * (loads[j] - loads[j - 1]) / (worst[j] - worst[j - 1])
            break
    else:
        return max(loads)
    c = MAX_CAP_MARGIN * reach
    e = math.floor(math.log10(c)) - 1
    return math.floor(c / 10 ** e) * 10 ** e


def tie_max_capacitance():
    """A tie output's max_capacitance, pF: the load with which the tie cells' supply-ramp test
    holds (char/tie.toml [ramp] load_f, F; char/tiecheck.py): a larger load lags its rail
    further while the supply ramps."""
    with open(Path(__file__).resolve().parent / "tie.toml", "rb") as f:
        load_f = tomllib.load(f)["ramp"]["load_f"]
    if not load_f > 0:
        sys.exit(f"liberty: char/tie.toml [ramp] load_f {load_f} is not a load")
    return load_f * 1e12


def write(corner, records, sizes, phys_pins, meas):
    c = corner
    name = c["name"]
    vdd = c["vdd"]
    s, l = c["slews_ns"], c["loads_pf"]
    for what, idx in (("slews_ns", s), ("loads_pf", l)):
        # a lookup table's index rises strictly; the limits below are its largest values
        if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
            sys.exit(f"liberty: corner {c['name']} {what} {idx} is not a strictly ascending index")
    n1, n2 = len(s), len(l)
    s_max = max(s)
    tmpl = f"bract_delay_{n1}x{n2}"
    ptmpl = f"bract_energy_{n1}x{n2}"
    o = []
    w = o.append
    w(f"/* Bract standard cells, corner {name}: sky130 '{c['models']}' models, "
      f"{num(c['temp_c'])} C, VPWR = VPB = {num(vdd)} V.")
    w("   Written by char/liberty.py from ngspice characterization (char/characterize.py)")
    w("   of the extracted cell netlists (R+C).  Do not edit: make liberty.")
    w(f"   Delay: input {num(meas['delay_pct'])}% to output {num(meas['delay_pct'])}% of VPWR.")
    w(f"   Transition: {num(meas['slew_lower_pct'])}%-{num(meas['slew_upper_pct'])}% of VPWR, "
      "slew_derate 1.0; inputs are linear ramps.")
    w(f"   index_1 input transition (ns): {', '.join(num(x) for x in s)}")
    w(f"   index_2 output load (pF): {', '.join(num(x) for x in l)}")
    w("   Each edge is a transient from the DC state of its starting input vector; every edge's")
    w(f"   output settles to within {num(meas['settle_pct'])}% of VPWR of its DC level inside the window.")
    w(f"   Internal energy (pJ) per output edge: energy from VPWR (with VPB) from the start to {charlib.ENERGY_SPANS} x")
    w("   the larger of the edge's delay and transition past the end of the input ramp (internal")
    w("   nodes settle too), less the DC leakage of the starting state up to the output's 50%")
    w("   crossing and of the final state after it; the rising edge also less VPWR x the charge")
    w("   the load took (C_load * dV, the switching energy, which STA adds as 1/2 C V^2 per")
    w("   edge). The convention and its uncertainty: char/POWER.md.")
    w("   Pin capacitance: input charge over the same window / VPWR, mean over the table.")
    w("   Arcs: one unconditional timing and internal_power group per input; every entry is the")
    w("   worst (largest) over the side-input vectors that make the output follow that input (the")
    w("   side inputs held at their levels), each pin capacitance the largest of those vectors'.")
    if any(len(gs) > 1 for r in records.values() if r["inputs"] for gs in worst_arcs(r).values()):
        w("   A non-unate input (an XOR's) has one timing and internal_power group per sense instead,")
        w("   each with `when` (the timing group also `sdf_cond`) the side vectors of that sense, its")
        w("   entries the worst over those vectors.")
    w("   Leakage: VPWR * I(VPWR) at DC per input vector; cell_leakage_power is their mean.")
    w("   A tie cell (no input, function \"1\" or \"0\") has no timing: its one leakage state is the")
    w("   bound VPWR * abstol (its supply current at DC lies below the simulator's current")
    w("   resolution, the corner's abstol_a in char/corners.toml); its DC and supply-ramp tests:")
    w("   char/tiecheck.py; its max_capacitance is the load of the supply-ramp test")
    w("   (char/tie.toml [ramp] load_f).")
    w("   Limits: max_transition is the largest index_1 value; an output's max_capacitance is")
    w(f"   {num(MAX_CAP_MARGIN * 100)}% of the load (linear between index_2 points) at which its slowest transition,")
    w("   at any input transition, reaches max_transition, rounded down to two digits. */")
    w(f"library (\"bract__{name}\") {{")
    w('  technology ("cmos");')
    w('  delay_model : "table_lookup";')
    w('  time_unit : "1ns";')
    w('  voltage_unit : "1V";')
    w('  current_unit : "1mA";')
    w('  pulling_resistance_unit : "1kohm";')
    w('  leakage_power_unit : "1nW";')
    w('  capacitive_load_unit (1, "pf");')
    w("  nom_process : 1.0;")
    w(f"  nom_temperature : {num(c['temp_c'])};")
    w(f"  nom_voltage : {num(vdd)};")
    w(f"  operating_conditions (\"{name}\") {{")
    w("    process : 1.0;")
    w(f"    temperature : {num(c['temp_c'])};")
    w(f"    voltage : {num(vdd)};")
    w("  }")
    w(f"  default_operating_conditions : \"{name}\";")
    for e in ("rise", "fall"):
        w(f"  input_threshold_pct_{e} : {num(meas['delay_pct'])};")
        w(f"  output_threshold_pct_{e} : {num(meas['delay_pct'])};")
        w(f"  slew_lower_threshold_pct_{e} : {num(meas['slew_lower_pct'])};")
        w(f"  slew_upper_threshold_pct_{e} : {num(meas['slew_upper_pct'])};")
    w("  slew_derate_from_library : 1.0;")
    w(f"  default_max_transition : {num(s_max)};")
    w("  default_cell_leakage_power : 0.0;")
    w("  default_fanout_load : 1.0;")
    w("  default_inout_pin_cap : 0.0;")
    w("  default_input_pin_cap : 0.0;")
    w("  default_output_pin_cap : 0.0;")
    w("  default_leakage_power_density : 0.0;")
    for p, v in (("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0)):
        w(f"  voltage_map (\"{p}\", {num(v)});")
    w(f"  lu_table_template (\"{tmpl}\") {{")
    w('    variable_1 : "input_net_transition";')
    w('    variable_2 : "total_output_net_capacitance";')
    w(f"    index_1 ({row(s)});")
    w(f"    index_2 ({row(l)});")
    w("  }")
    w(f"  power_lut_template (\"{ptmpl}\") {{")
    w('    variable_1 : "input_transition_time";')
    w('    variable_2 : "total_output_net_capacitance";')
    w(f"    index_1 ({row(s)});")
    w(f"    index_2 ({row(l)});")
    w("  }")
    cells = sorted(set(records) | set(phys_pins))
    for cell in cells:
        if cell not in sizes:
            sys.exit(f"liberty: no SIZE for {cell} in the LEF")
        wd, ht = sizes[cell]
        w("")
        w(f"  cell (\"{cell}\") {{")
        w(f"    area : {num(wd * ht)};")
        if cell in phys_pins:
            w("    dont_touch : true;")
            w("    dont_use : true;")
            pg_pins(o, phys_pins[cell])
            w("  }")
            continue
        r = records[cell]
        if r["index_1_ns"] != s or r["index_2_pf"] != l or r["points"] != "all":
            sys.exit(f"liberty: {cell} record does not match corner {name} index (or is partial)")
        out = r["output"]
        lk = r["leakage_nw"]
        w(f"    cell_leakage_power : {num(sum(lk.values()) / len(lk))};")
        for st in lk:                      # the record's order: every input vector, binary
            w("    leakage_power () {")
            if st:                         # a tie cell's one state has no condition
                w(f"      when : \"{st}\";")
            w(f"      value : {num(lk[st])};")
            w("    }")
        pg_pins(o, charlib.SUPPLIES)
        if not r["inputs"]:
            if r["arcs"] or r["function"] not in ("0", "1") or list(lk) != [""]:
                sys.exit(f"liberty: {cell} record has no input but arcs, states or a function "
                         f"{r['function']!r} that is not a constant")
            w(f"    pin (\"{out}\") {{")
            w('      direction : "output";')
            w(f"      function : \"{r['function']}\";")
            w('      related_power_pin : "VPWR";')
            w('      related_ground_pin : "VGND";')
            w(f"      max_capacitance : {num(tie_max_capacitance())};")
            w("    }")
            w("  }")
            continue
        arcs = worst_arcs(r)
        for inp in r["inputs"]:
            a = arcs[inp][0]
            rc, fc = a["rise_capacitance_pf"], a["fall_capacitance_pf"]
            w(f"    pin (\"{inp}\") {{")
            w('      direction : "input";')
            w('      related_power_pin : "VPWR";')
            w('      related_ground_pin : "VGND";')
            w(f"      capacitance : {num((rc + fc) / 2)};")
            w(f"      rise_capacitance : {num(rc)};")
            w(f"      fall_capacitance : {num(fc)};")
            w(f"      max_transition : {num(s_max)};")
            w("    }")
        w(f"    pin (\"{out}\") {{")
        w('      direction : "output";')
        w(f"      function : \"{r['function']}\";")
        w('      related_power_pin : "VPWR";')
        w('      related_ground_pin : "VGND";')
        w(f"      max_capacitance : {num(max_capacitance(arcs, l, s_max))};")
        # the table range (a fixed index value, so it compares exactly); every
        # corner's slew index reaches past the transitions the cell drives
        w(f"      max_transition : {num(s_max)};")
        for inp in r["inputs"]:
            for a in arcs[inp]:
                w("      timing () {")
                w(f"        related_pin : \"{inp}\";")
                if a["when"] is not None:
                    w(f"        when : \"{a['when']}\";")
                    w(f"        sdf_cond : \"{a['when']}\";")
                w(f"        timing_sense : \"{a['sense']}\";")
                w('        timing_type : "combinational";')
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    table(o, "        ", k, tmpl, s, l, a["tables"][k])
                w("      }")
        for inp in r["inputs"]:
            for a in arcs[inp]:
                w("      internal_power () {")
                w(f"        related_pin : \"{inp}\";")
                if a["when"] is not None:
                    w(f"        when : \"{a['when']}\";")
                for k in ("rise_power", "fall_power"):
                    table(o, "        ", k, ptmpl, s, l, a["tables"][k])
                w("      }")
        w("    }")
        w("  }")
    w("}")
    return "\n".join(o) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--char", required=True, help="folder with <CELL>.json records")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--phys", nargs="*", default=[])
    ap.add_argument("--schem", default=str(charlib.ROOT / "cells"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    corner = charlib.corner(a.corner)
    meas = charlib.config()["measure"]
    recs = {}
    for cell in a.cells:
        p = Path(a.char) / f"{cell}.json"
        if not p.exists():
            sys.exit(f"liberty: {p} missing (run the characterizer)")
        r = json.loads(p.read_text())
        if r["corner"] != a.corner or r["cell"] != cell:
            sys.exit(f"liberty: {p} is {r['cell']} at {r['corner']}, not {cell} at {a.corner}")
        recs[cell] = r
    if not Path(a.lef).exists():
        sys.exit(f"liberty: LEF {a.lef} missing (make lef)")
    sizes = {m: (w, h) for m, (_, w, h) in lefread.macros(a.lef).items()}
    phys = {}
    for cell in a.phys:
        ports = charlib.subckt_ports(Path(a.schem) / f"{cell}.spice", cell)
        bad = [p for p in ports if p not in PG]
        if bad:
            sys.exit(f"liberty: physical cell {cell} has non-supply ports {bad}")
        phys[cell] = ports
    text = write(corner, recs, sizes, phys, meas)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    ties = sum(1 for r in recs.values() if not r["inputs"])
    print(f"liberty: {out} ({len(recs) - ties} logic, {ties} tie, {len(phys)} physical cells)")


if __name__ == "__main__":
    main()
