#!/usr/bin/env python3
"""The cell declarations: one schematic per cell in cells/, declared by its header.

A logic cell's schematic carries one line

    *@ function Y = !((A1 & A2) | B1)

naming its output and its Liberty function (operators ! & | ^, parentheses,
the constants 0 and 1); every other signal port of its .subckt is an input.
A physical-only cell (tap, fill) has only supply ports and carries

    *@ physical tap        (or: *@ physical fill)

A tie cell has one signal port, its output, held at a constant, and carries

    *@ tie HI = 1          (or: *@ tie LO = 0)

(no inputs, no arcs: it is laid out, signed off, extracted and carried in
the Liberty and Verilog with that constant as its function, but not
characterised for timing).

A logic or tie cell names its nearest cell of the kit's sky130_fd_sc_hs, the one
the reports compare it with (`*@ kit sky130_fd_sc_hs__a21oi_1`). Where hs has no cell
of the same function, a logic cell names the nearest one with that cell's own function,
output and inputs (`*@ kit sky130_fd_sc_hs__a311oi_1 Y = !((A1 & A2 & A3) | B1 | C1)`):
the library bench then runs the hs cell on its own arcs (kit_cell()), and the header
says why that cell is the nearest. A logic or tie cell may set
its width target in sites (`*@ sites 4`; default: the kit cell's width). A
cell may carry `*@ stage N` (default 1; 1 = the central cells, 2 = the
further cells, 3 = the sequential cells): the cell list runs by stage, then
device count, then name, so CI signs off the central cells first; the test
plan runs a per-cell line of a stage-1 cell in its file's place and those of
the other stages after the block, the sequential cells before the further
ones (tests/run.py, tests/plan.d/52-stages.txt). Everything that walks the
cells (the Makefile, the characterizer, the Liberty and Verilog writers, the
reports, the test plan) takes them from here; adding a cell is adding its
schematic.

    cells.py list [logic|tie|physical|all] names, space-separated, in order
    cells.py show CELL                     its declaration, arcs and side vectors
"""
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
sys.path.insert(0, str(ROOT / "scripts"))
import spicenet  # noqa: E402

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
DECL = re.compile(r"^\*@\s*(\w+)\s*(.*?)\s*$")


class DeclError(ValueError):
    pass


# ---- the boolean functions (Liberty syntax) ----

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse_function(text):
    """A Liberty function as a tree: ('var', name) | ('const', b) | ('not', t) |
    (op, a, b) with op in & | ^. Precedence as Liberty's: ! over ^ over & over |."""
    toks = []
    for m in TOKEN.finditer(text):
        name, const, op = m.groups()
        if name:
            toks.append(("var", name))
        elif const:
            toks.append(("const", int(const)))
        elif op and op.strip():
            if op not in "!&|^()":
                raise DeclError(f"function {text!r}: unknown operator {op!r}")
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", None)

    def take(op):
        nonlocal pos
        if peek() == ("op", op):
            pos += 1
            return True
        return False

    def binary(level):
        ops = ["|", "&", "^"]
        if level == len(ops):
            return unary()
        t = binary(level + 1)
        while take(ops[level]):
            t = (ops[level], t, binary(level + 1))
        return t

    def unary():
        nonlocal pos
        if take("!"):
            return ("not", unary())
        if take("("):
            t = binary(0)
            if not take(")"):
                raise DeclError(f"function {text!r}: missing )")
            return t
        kind, v = peek()
        if kind in ("var", "const"):
            pos += 1
            return (kind, v)
        raise DeclError(f"function {text!r}: unexpected {v!r}")

    tree = binary(0)
    if pos != len(toks):
        raise DeclError(f"function {text!r}: trailing {toks[pos][1]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": a & b, "|": a | b, "^": a ^ b}[kind]


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(t) for t in tree[1:]))


def verilog(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


# ---- one cell ----

@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    devices: int
    stage: int = 1
    physical: str = ""              # "tap" or "fill" for a physical-only cell
    tie: bool = False               # a tie cell: no inputs, the output a constant
    output: str = ""
    function: str = ""
    inputs: list = field(default_factory=list)
    kit: str = ""                   # the nearest sky130_fd_sc_hs cell
    kit_function: str = ""          # its function "OUT = EXPR" where it is not this cell's
    sites: int | None = None        # the width target, sites (None: the kit cell's width)

    @property
    def logic(self):
        return not self.physical and not self.tie

    def value(self, vector):
        """The output for an input vector {pin: 0|1}."""
        return evaluate(parse_function(self.function), vector)

    def vectors(self):
        """Every input vector, in binary order of the inputs as declared (first input
        most significant)."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_vectors(self, pin):
        """The vectors of the other inputs under which the output follows `pin`
        (it changes when `pin` does), in binary order."""
        others = [p for p in self.inputs if p != pin]
        out = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.value({**side, pin: 0}) != self.value({**side, pin: 1}):
                out.append(side)
        return out

    def sense(self, pin, side=None):
        """Liberty timing_sense of the arc pin -> output over its side vectors, or under the
        one side vector `side` (a non-unate arc is positive_unate under some of its side
        vectors and negative_unate under the others)."""
        sides = self.side_vectors(pin) if side is None else [side]
        senses = {self.value({**s, pin: 1}) - self.value({**s, pin: 0}) for s in sides}
        if senses == {1}:
            return "positive_unate"
        if senses == {-1}:
            return "negative_unate"
        return "non_unate"

    def kit_cell(self):
        """The nearest hs cell as a declaration (its name, pins, function): this cell's pins
        and function, or those of `*@ kit NAME OUT = EXPR` (its inputs: this cell's that it
        uses, in this cell's order, then its others in order of appearance)."""
        if not self.kit_function:
            return Cell(name=self.kit, path=self.path, ports=list(self.ports), devices=0,
                        stage=self.stage, tie=self.tie, output=self.output,
                        function=self.function, inputs=list(self.inputs), kit=self.kit)
        out, _, expr = self.kit_function.partition("=")
        out, expr = out.strip(), expr.strip()
        used = variables(parse_function(expr))
        seen = [m.group(1) for m in TOKEN.finditer(expr) if m.group(1)]
        inputs = [p for p in self.inputs if p in used]
        inputs += [p for p in dict.fromkeys(seen) if p not in inputs]
        return Cell(name=self.kit, path=self.path, ports=inputs + [out] + list(SUPPLIES),
                    devices=0, stage=self.stage, output=out, function=expr, inputs=inputs,
                    kit=self.kit)

    def sense_groups(self, pin):
        """[(sense, [side vectors])] of the arc pin -> output, one entry per sense in the order
        of its first side vector (binary order): a unate arc has one, a non-unate arc (an XOR's)
        one per sense, which the Liberty writes as one timing group each (`when`, condition())."""
        out = []
        for side in self.side_vectors(pin):
            sense = self.sense(pin, side)
            for k, (sn, sides) in enumerate(out):
                if sn == sense:
                    sides.append(side)
                    break
            else:
                out.append((sense, [side]))
        return out

    def verilog_function(self):
        """The function as a Verilog expression, parenthesised (Verilog binds & over ^,
        Liberty ^ over &)."""
        return verilog(parse_function(self.function))


def when(vector):
    """A Liberty `when` condition for a vector {pin: 0|1}: "A&!B"."""
    return "&".join(p if v else f"!{p}" for p, v in vector.items())


def condition(whens):
    """The `when` (and `sdf_cond`) condition of a timing group that holds on exactly these
    side vectors, each given as its when(): one vector's ("!B"), or theirs joined by `|`,
    each in parentheses ("(!B&!C) | (B&C)")."""
    return whens[0] if len(whens) == 1 else " | ".join(f"({w})" for w in whens)


def read(path):
    path = Path(path)
    sub = spicenet.subckts(path)
    if len(sub) != 1:
        raise DeclError(f"{path}: expected one .subckt, found {len(sub)}")
    name, s = next(iter(sub.items()))
    if name != path.stem:
        raise DeclError(f"{path}: the .subckt is {name}, the file {path.stem}")
    devices = sum(1 for e in s["elements"] if e[0][:1] in "xXmM")
    decl = {}
    for line in path.read_text().splitlines():
        m = DECL.match(line)
        if m:
            if m.group(1) in decl:
                raise DeclError(f"{path}: `*@ {m.group(1)}` twice")
            decl[m.group(1)] = m.group(2)
    unknown = set(decl) - {"function", "physical", "tie", "stage", "kit", "sites"}
    if unknown:
        raise DeclError(f"{path}: unknown declaration(s) {sorted(unknown)}")
    ports = list(s["ports"])
    signals = [p for p in ports if p not in SUPPLIES]
    cell = Cell(name=name, path=path, ports=ports, devices=devices, stage=int(decl.get("stage", 1)))
    if sum(k in decl for k in ("function", "physical", "tie")) != 1:
        raise DeclError(f"{path}: declare exactly one of `*@ function OUT = EXPR`, `*@ tie OUT = 0|1` "
                        "and `*@ physical tap|fill`")
    if "physical" in decl:
        if decl["physical"] not in ("tap", "fill") or signals or {"kit", "sites"} & set(decl):
            raise DeclError(f"{path}: a physical cell is `tap` or `fill`, has supply ports only, "
                            "no kit cell and no width target")
        cell.physical = decl["physical"]
        return cell
    cell.kit, _, cell.kit_function = decl.get("kit", "").partition(" ")
    cell.kit_function = cell.kit_function.strip()
    if not re.fullmatch(r"sky130_fd_sc_hs__\w+", cell.kit):
        raise DeclError(f"{path}: a logic or tie cell names its nearest kit cell: `*@ kit sky130_fd_sc_hs__...`")
    if cell.kit_function and "function" not in decl:
        raise DeclError(f"{path}: `*@ kit {decl['kit']}`: only a logic cell names a kit cell of "
                        "another function")
    if "sites" in decl:
        if not decl["sites"].isdigit() or int(decl["sites"]) < 1:
            raise DeclError(f"{path}: `*@ sites {decl['sites']}`: a whole number of sites")
        cell.sites = int(decl["sites"])
    if "tie" in decl:
        out, eq, value = decl["tie"].partition("=")
        cell.tie, cell.output, cell.function = True, out.strip(), value.strip()
        if not eq or cell.function not in ("0", "1") or signals != [cell.output]:
            raise DeclError(f"{path}: `*@ tie {decl['tie']}`: a tie cell's one signal port is its "
                            "output, held at 0 or 1 (`*@ tie HI = 1`)")
        return cell
    out, eq, expr = decl["function"].partition("=")
    cell.output, cell.function = out.strip(), expr.strip()
    if not eq or cell.output not in signals:
        raise DeclError(f"{path}: `*@ function {decl['function']}`: the output must be a signal port")
    cell.inputs = [p for p in signals if p != cell.output]
    used = variables(parse_function(cell.function))
    if used != set(cell.inputs):
        raise DeclError(f"{path}: the function uses {sorted(used)}, the inputs are {cell.inputs}")
    for p in cell.inputs:
        if not cell.side_vectors(p):
            raise DeclError(f"{path}: the output never follows input {p}")
    if cell.kit_function:
        out, eq, expr = cell.kit_function.partition("=")
        if not eq or not re.fullmatch(r"[A-Za-z_]\w*", out.strip()) or not expr.strip():
            raise DeclError(f"{path}: `*@ kit {decl['kit']}`: the kit cell's function is "
                            "`OUT = EXPR`")
        kc = cell.kit_cell()
        if kc.output in kc.inputs or not kc.inputs:
            raise DeclError(f"{path}: `*@ kit {decl['kit']}`: the output is not an input, and "
                            "there is one input at least")
        for p in kc.inputs:
            if not kc.side_vectors(p):
                raise DeclError(f"{path}: `*@ kit {decl['kit']}`: the output never follows "
                                f"input {p}")
        if kc.function == cell.function and kc.inputs == cell.inputs and kc.output == cell.output:
            raise DeclError(f"{path}: `*@ kit {decl['kit']}`: the same function as the cell's; "
                            "name the kit cell alone")
    return cell


def declared(folder=CELLS):
    """Every declared cell of `folder`, in the order described above."""
    cells = [read(p) for p in sorted(Path(folder).glob("*.spice"))]
    return sorted(cells, key=lambda c: (c.stage, c.devices, c.name))


def by_name(name, folder=CELLS):
    return read(Path(folder) / f"{name}.spice")


def main():
    args = sys.argv[1:]
    try:
        if args[:1] == ["list"]:
            kind = args[1] if len(args) > 1 else "all"
            pick = {"logic": lambda c: c.logic, "tie": lambda c: c.tie, "physical": lambda c: bool(c.physical),
                    "all": lambda c: True}.get(kind)
            if pick is None:
                sys.exit(__doc__)
            print(" ".join(c.name for c in declared() if pick(c)))
        elif args[:1] == ["show"] and len(args) == 2:
            c = by_name(args[1])
            print(f"{c.name}: stage {c.stage}, {c.devices} devices, ports {' '.join(c.ports)}")
            if c.logic or c.tie:
                print(f"  nearest kit cell {c.kit}, width target {c.sites or 'its width'} sites")
            if c.kit_function:
                k = c.kit_cell()
                print(f"  kit cell of another function: {k.output} = {k.function}, inputs "
                      f"{' '.join(k.inputs)}")
            if c.tie:
                print(f"  tie {c.output} = {c.function}")
            if c.physical:
                print(f"  physical {c.physical}")
            for p in c.inputs:
                sides = ", ".join(when(s) or "(none)" for s in c.side_vectors(p))
                print(f"  {p} -> {c.output}: {c.sense(p)}; side vectors {sides}")
        else:
            sys.exit(__doc__)
    except DeclError as e:
        sys.exit(f"cells: {e}")


if __name__ == "__main__":
    main()
