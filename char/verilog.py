#!/usr/bin/env python3
"""Write the Verilog models (lib/bract.v) with specify delays read from Liberty.

    verilog.py --lib build/lib/bract__tt_025C_1v80.lib \
        [--phys TAP FILL1 FILL2 FILL4] --out build/lib/bract.v

Logic cells (every cell of the Liberty declared `*@ function OUT = EXPR` in
cells/<CELL>.spice, read by scripts/cells.py): ports in the schematic's order,
the output as a continuous assign of the declared function written with
Verilog operators and fully parenthesised (cells.Cell.verilog_function():
Liberty binds ! over ^ over & over |, Verilog & over ^ over |, so the text of a
Liberty function is not a Verilog expression of the same function), and one
specify path (IN => OUT) = (rise, fall) per input (one arc per input), whose
delays are the Liberty's cell_rise and cell_fall of the timing group with
related_pin IN at the table entry POINT = (index_1 position, index_2 position),
the same entry for every arc, stated with its slew and load above each path. A
non-unate input (an XOR's) has one Liberty timing group per sense, each with
`when` (and `sdf_cond`) the side vectors of that sense: its paths are conditional,
one per group (`if (~B) (A => X) = (rise, fall);`, the condition the group's
`when` in Verilog operators), with that group's delays.
The Liberty must agree with the declaration (pins; function on every input
vector; per unate input one unconditional combinational timing group, per
non-unate input one combinational group per sense with its `when` and `sdf_cond`
the declared side vectors of that sense and its timing_sense that sense), or
nothing is written. Tie cells (declared `*@ tie HI = 1`): the output assigned its
constant (`assign HI = 1'b1;`), no specify block (no arc; the Liberty must carry
no timing group). Physical cells (declared `*@ physical`, or named by --phys): empty
modules. Supply pins appear only with `define USE_POWER_PINS (as the kit's
models). The check (check_verilog.py) parses the specify values back, compares
them with the Liberty and simulates function and delays with Icarus.
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import cells  # noqa: E402
import libparse  # noqa: E402
from charlib import num  # noqa: E402

POINT = (3, 2)   # index_1[3], index_2[2]: a mid-table slew, a fan-out-of-one-ish load


class LibError(ValueError):
    pass


def arcs(lib, cell):
    """[(in, out, when, sense, cell_rise table, cell_fall table)] of a Liberty cell, in file
    order (when: None for an unconditional group)."""
    c = lib.group("cell", cell)
    out = []
    for pin in c.groups("pin"):
        for t in pin.groups("timing"):
            out.append((t.value("related_pin"), pin.args[0], t.value("when"), t.value("timing_sense"),
                        libparse.table(t.group("cell_rise")), libparse.table(t.group("cell_fall"))))
    return out


def specify_values(lib, cell, point=POINT):
    """{(in, out, when): (rise, fall, slew, load)} at the stated table entry; a group named
    twice is an error (the model has one path per group)."""
    i, j = point
    res = {}
    for a, y, when, sense, cr, cf in arcs(lib, cell):
        if (a, y, when) in res:
            raise LibError(f"{cell}: two timing groups {a} -> {y}" + (f" when {when}" if when else ""))
        res[(a, y, when)] = (cr[2][i][j], cf[2][i][j], cr[0][i], cr[1][j])
    return res


def groups_of(decl, pin):
    """The timing groups the declaration asks of input pin: [(when, sense)], when None for the
    one unconditional group of a unate input, else the condition of each sense's side vectors."""
    sg = decl.sense_groups(pin)
    if len(sg) == 1:
        return [(None, sg[0][0])]
    return [(cells.condition([cells.when(v) for v in sides]), sense) for sense, sides in sg]


def agree(lib, decl):
    """Faults of the Liberty cell against its declaration (pins, directions, function on
    every vector, one unconditional combinational arc per input)."""
    cg = lib.group("cell", decl.name)
    bad = []
    pins = {p.args[0]: p for p in cg.groups("pin")}
    if set(pins) != set(decl.inputs + [decl.output]):
        return [f"{decl.name}: Liberty pins {sorted(pins)} vs declared "
                f"{decl.inputs + [decl.output]} ({decl.path.name})"]
    for p in decl.inputs:
        if pins[p].value("direction") != "input":
            bad.append(f"{decl.name}: Liberty pin {p} is not an input")
    yp = pins[decl.output]
    if yp.value("direction") != "output":
        bad.append(f"{decl.name}: Liberty pin {decl.output} is not an output")
    fn = yp.value("function")
    if fn is None:
        return bad + [f"{decl.name}: Liberty pin {decl.output} has no function"]
    tree = cells.parse_function(fn)
    for v in decl.vectors():
        if cells.evaluate(tree, v) != decl.value(v):
            bad.append(f"{decl.name}: Liberty function {fn!r} gives {cells.evaluate(tree, v)} at "
                       f"{cells.when(v)}, the declared {decl.function!r} {decl.value(v)}")
    seen = {}
    for pin in cg.groups("pin"):
        for t in pin.groups("timing"):
            a = t.value("related_pin")
            if pin.args[0] != decl.output:
                bad.append(f"{decl.name}: timing group on {pin.args[0]}, not the output")
            if (t.value("timing_type") or "combinational") != "combinational":
                bad.append(f"{decl.name}: arc {a} -> {pin.args[0]} is not a combinational timing group")
            if t.value("sdf_cond") != t.value("when"):
                bad.append(f"{decl.name}: arc {a} -> {pin.args[0]}: sdf_cond {t.value('sdf_cond')!r} "
                           f"is not its when {t.value('when')!r}")
            seen.setdefault(a, []).append((t.value("when"), t.value("timing_sense")))
    for p in decl.inputs:
        want = groups_of(decl, p)
        if seen.get(p, []) != want:
            bad.append(f"{decl.name}: timing groups with related_pin {p} (when, sense) "
                       f"{seen.get(p, [])}, the declaration's {want}")
    return bad


def supply_ports(cg):
    pg = [p.args[0] for p in cg.groups("pg_pin")]
    return [p for p in cells.SUPPLIES if p in pg]


def write(lib, libpath, phys, corner, folder=cells.CELLS):
    o = []
    w = o.append
    tu = lib.value("time_unit")
    if tu != "1ns":
        raise LibError(f"time_unit {tu}, expected 1ns")
    decls = {c.name: c for c in cells.declared(folder)}
    i, j = POINT
    w(f"// Bract cell models. Written by char/verilog.py from {Path(libpath).name}; make verilog.")
    w("// Function: the cell's declaration (cells/<CELL>.spice `*@ function`) as a continuous")
    w("// assign, fully parenthesised (Liberty binds ! ^ & |, Verilog & ^ |).")
    w(f"// specify: one path per arc (every input -> the output); its delays are the Liberty's")
    w(f"// cell_rise / cell_fall of the timing group with that related_pin, at index_1[{i}],")
    w(f"// index_2[{j}] (0-based, the same entry for every arc: the input transition and output")
    w(f"// load given at each path), corner {corner}.")
    if any(len(d.sense_groups(p)) > 1 for d in decls.values() if d.logic and d.name in
           {c.args[0] for c in lib.groups("cell")} for p in d.inputs):
        w("// A non-unate input (an XOR's) has one conditional path per Liberty timing group, its")
        w("// condition the group's `when` (the side inputs' levels of that sense).")
    w("// Supply pins exist only with `define USE_POWER_PINS; the logic does not use them.")
    w("`timescale 1ns / 1ps")
    w("")
    names = sorted(c.args[0] for c in lib.groups("cell"))
    faults = []
    for cell in names:
        cg = lib.group("cell", cell)
        order = supply_ports(cg)
        d = decls.get(cell)
        if cell in phys or (d is not None and d.physical):
            if cg.groups("pin"):
                faults.append(f"{cell}: a physical cell with signal pins in the Liberty")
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
        if d is None:
            faults.append(f"{cell}: in the Liberty, not declared in {folder}")
            continue
        bad = agree(lib, d)
        if bad:
            faults += bad
            continue
        outp = d.output
        sig = d.inputs + [outp]
        vals = specify_values(lib, cell)
        if d.tie and vals:
            faults.append(f"{cell}: a tie cell with timing groups in the Liberty")
            continue
        w("`celldefine")
        w(f"module {cell} (")
        w("  " + ", ".join(f"{'output' if p == outp else 'input'} {p}" for p in sig))
        w("`ifdef USE_POWER_PINS")
        w("  , " + ", ".join(f"inout {p}" for p in order))
        w("`endif")
        w(");")
        w(f"  assign {outp} = {d.verilog_function()};")
        if d.inputs:
            w("  specify")
            for a in d.inputs:
                for when, _ in groups_of(d, a):
                    r, f, s, ld = vals[(a, outp, when)]
                    if when is None:
                        w(f"    // {a} -> {outp}: input transition {num(s)} ns, load {num(ld)} pF")
                        w(f"    ({a} => {outp}) = ({num(r)}, {num(f)});")
                    else:
                        w(f"    // {a} -> {outp} when {when}: input transition {num(s)} ns, load {num(ld)} pF")
                        w(f"    if ({cells.verilog(cells.parse_function(when))}) ({a} => {outp}) = "
                          f"({num(r)}, {num(f)});")
            w("  endspecify")
        w("endmodule")
        w("`endcelldefine")
        w("")
    if faults:
        raise LibError("; ".join(faults))
    return "\n".join(o)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--phys", nargs="*", default=[])
    ap.add_argument("--cells-dir", default=str(cells.CELLS), help="the declarations (cells/)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    lib = libparse.load(a.lib)
    corner = lib.value("default_operating_conditions")
    try:
        text = write(lib, a.lib, set(a.phys), corner, Path(a.cells_dir))
    except (LibError, cells.DeclError) as e:
        sys.exit(f"verilog: {a.lib}: {e}")
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"verilog: {a.out} from {a.lib}")


if __name__ == "__main__":
    main()
