#!/usr/bin/env python3
"""Write the Verilog models (lib/bract.v) with specify delays read from Liberty.

    verilog.py --lib build/lib/bract__tt_025C_1v80.lib \
        --phys TAP FILL1 FILL2 FILL4 --out build/lib/bract.v

Logic cells: a gate primitive for the function and a specify path
(IN => OUT) = (rise, fall) whose delays are the Liberty's cell_rise and
cell_fall at the table entry POINT = (index_1 position, index_2 position),
stated with its slew and load in the file.  Physical cells: empty modules.
Supply pins appear only with `define USE_POWER_PINS (as the kit's models).
The check (check_verilog.py) parses the specify values back and compares
them with the Liberty.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charlib  # noqa: E402
import libparse  # noqa: E402
from charlib import num  # noqa: E402

POINT = (3, 2)   # index_1[3], index_2[2]: a mid-table slew, a fan-out-of-one-ish load
PRIM = {"!A": ("not", ["A"])}


def arcs(lib, cell):
    """[(in, out, sense, cell_rise table, cell_fall table)] of a Liberty cell."""
    c = lib.group("cell", cell)
    out = []
    for pin in c.groups("pin"):
        for t in pin.groups("timing"):
            out.append((t.value("related_pin"), pin.args[0], t.value("timing_sense"),
                        libparse.table(t.group("cell_rise")), libparse.table(t.group("cell_fall"))))
    return out


def specify_values(lib, cell, point=POINT):
    """{(in, out): (rise, fall, slew, load)} at the stated table entry."""
    i, j = point
    res = {}
    for a, y, sense, cr, cf in arcs(lib, cell):
        res[(a, y)] = (cr[2][i][j], cf[2][i][j], cr[0][i], cr[1][j])
    return res


def write(lib, libpath, phys, corner):
    o = []
    w = o.append
    tu = lib.value("time_unit")
    if tu != "1ns":
        sys.exit(f"verilog: time_unit {tu}, expected 1ns")
    i, j = POINT
    w(f"// Bract cell models. Written by char/verilog.py from {Path(libpath).name}; make verilog.")
    w(f"// specify delays: the Liberty's cell_rise / cell_fall at index_1[{i}], index_2[{j}]")
    w(f"// (0-based: the input transition and output load given at each path), corner {corner}.")
    w("// Supply pins exist only with `define USE_POWER_PINS; the logic does not use them.")
    w("`timescale 1ns / 1ps")
    w("")
    cells = sorted([c.args[0] for c in lib.groups("cell")])
    for cell in cells:
        cg = lib.group("cell", cell)
        pins = [p.args[0] for p in cg.groups("pin")]
        pg = [p.args[0] for p in cg.groups("pg_pin")]
        order = [p for p in charlib.SUPPLIES if p in pg]
        if cell in phys:
            w("`celldefine")
            w(f"module {cell} (")
            w("`ifdef USE_POWER_PINS")
            w("  " + ", ".join(f"inout {p}" for p in order))
            w("`endif")
            w(");")
            w("endmodule")
            w("`endcelldefine")
            w("")
            continue
        info = charlib.LOGIC[cell]
        prim, ins = PRIM[info["function"]]
        outp = info["output"]
        sig = info["inputs"] + [outp]
        w("`celldefine")
        w(f"module {cell} (")
        w("  " + ", ".join(f"{'output' if p == outp else 'input'} {p}" for p in sig))
        w("`ifdef USE_POWER_PINS")
        w("  , " + ", ".join(f"inout {p}" for p in order))
        w("`endif")
        w(");")
        w(f"  {prim} g0 ({outp}, {', '.join(ins)});")
        w("  specify")
        for (a, y), (r, f, s, l) in sorted(specify_values(lib, cell).items()):
            w(f"    // {a} -> {y}: input transition {num(s)} ns, load {num(l)} pF")
            w(f"    ({a} => {y}) = ({num(r)}, {num(f)});")
        w("  endspecify")
        w("endmodule")
        w("`endcelldefine")
        w("")
        if set(pins) != set(sig):
            sys.exit(f"verilog: {cell} Liberty pins {pins} vs model {sig}")
    return "\n".join(o)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--phys", nargs="*", default=[])
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    lib = libparse.load(a.lib)
    corner = lib.value("default_operating_conditions")
    text = write(lib, a.lib, set(a.phys), corner)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"verilog: {a.out} from {a.lib}")


if __name__ == "__main__":
    main()
