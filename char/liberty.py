#!/usr/bin/env python3
"""Write the Liberty library of one corner from the characterization records.

    liberty.py --corner tt_025C_1v80 --char build/char/tt_025C_1v80 \
        --lef build/lib/bract.lef --phys TAP FILL1 FILL2 FILL4 \
        --out build/lib/bract__tt_025C_1v80.lib

Logic cells come from <char>/<CELL>.json (characterize.py); physical-only
cells (TAP, FILLn) get their area and supply pins only (pins from
cells/<CELL>.spice), marked dont_use, so the block's STA sees every cell.
Area = LEF SIZE width x height (the row height).  Output is deterministic:
cells in name order, numbers with 7 significant digits.
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charlib  # noqa: E402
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


def write(corner, records, sizes, phys_pins, meas):
    c = corner
    name = c["name"]
    vdd = c["vdd"]
    s, l = c["slews_ns"], c["loads_pf"]
    n1, n2 = len(s), len(l)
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
    w("   Internal energy (pJ) per output edge: energy from VPWR (with VPB) until the output is")
    w(f"   within {num(meas['settle_pct'])}% of VPWR of its DC level or the input ramp has ended,")
    w("   whichever is later, less leakage; the rising edge also less C_load * VPWR * dV")
    w("   (switching energy, which STA adds as 1/2 C V^2 per edge).")
    w("   Pin capacitance: input charge over the same window / VPWR, mean over the table.")
    w("   Leakage: VPWR * I(VPWR) at DC per input state; cell_leakage_power is their mean. */")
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
    w(f"  default_max_transition : {num(s[-1])};")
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
        inp, out = r["input"], r["output"]
        lk = r["leakage_nw"]
        states = sorted(lk)
        w(f"    cell_leakage_power : {num(sum(lk.values()) / len(lk))};")
        for st in states:
            pin, val = st.split("=")
            when = pin if val == "1" else f"!{pin}"
            w("    leakage_power () {")
            w(f"      when : \"{when}\";")
            w(f"      value : {num(lk[st])};")
            w("    }")
        pg_pins(o, charlib.SUPPLIES)
        rc, fc = r["rise_capacitance_pf"], r["fall_capacitance_pf"]
        w(f"    pin (\"{inp}\") {{")
        w('      direction : "input";')
        w('      related_power_pin : "VPWR";')
        w('      related_ground_pin : "VGND";')
        w(f"      capacitance : {num((rc + fc) / 2)};")
        w(f"      rise_capacitance : {num(rc)};")
        w(f"      fall_capacitance : {num(fc)};")
        w(f"      max_transition : {num(s[-1])};")
        w("    }")
        T = r["tables"]
        w(f"    pin (\"{out}\") {{")
        w('      direction : "output";')
        w(f"      function : \"{r['function']}\";")
        w('      related_power_pin : "VPWR";')
        w('      related_ground_pin : "VGND";')
        w(f"      max_capacitance : {num(l[-1])};")
        # the table range (a fixed index value, so it compares exactly); every
        # corner's slew index reaches past the transitions the cell drives
        w(f"      max_transition : {num(s[-1])};")
        w("      timing () {")
        w(f"        related_pin : \"{inp}\";")
        w(f"        timing_sense : \"{r['sense']}\";")
        w('        timing_type : "combinational";')
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table(o, "        ", k, tmpl, s, l, T[k])
        w("      }")
        w("      internal_power () {")
        w(f"        related_pin : \"{inp}\";")
        for k in ("rise_power", "fall_power"):
            table(o, "        ", k, ptmpl, s, l, T[k])
        w("      }")
        w("    }")
        w("  }")
    w("}")
    return "\n".join(o) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--char", required=True, help="folder with <CELL>.json records")
    ap.add_argument("--cells", nargs="+", default=sorted(charlib.LOGIC))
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
    print(f"liberty: {out} ({len(recs)} logic, {len(phys)} physical cells)")


if __name__ == "__main__":
    main()
