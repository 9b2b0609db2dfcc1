"""Structural Verilog netlists and Liberty cell pins, read just far enough for the
synthesis checks (flow/synth.py, flow/equiv.py, flow/gatesim.py, flow/synth_damage.py).

read(text) reads one module of a structural netlist as Yosys (`write_verilog -noattr`)
and OpenROAD (`write_verilog`) write it: the header, input/output/inout/wire declarations,
`assign` statements and cell instances with named connections. Each statement keeps its
place in the text (start, end), so that a damage case can replace one instance and keep
every other byte. A statement it cannot read raises NetlistError: a netlist is judged only
when every statement of it was read.

liberty_cells(path, names) gives, for the named cells of a Liberty file, each pin's
direction and an output's function (None for a cell that is not there), from the
project's one Liberty reader, char/libparse.py.
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# char/ after flow/ and scripts/ on the path, so that its names (damage.py) shadow none of theirs
sys.path.append(str(Path(__file__).resolve().parents[1] / "char"))
import libparse  # noqa: E402

IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict            # pin -> net text (a bit: `a[3]`, `_012_`, `\x[1] `), as written
    start: int
    end: int              # text[start:end] is the statement with its `;`


@dataclass
class Module:
    name: str
    ports: list                                   # header order
    dirs: dict = field(default_factory=dict)      # port -> input|output|inout
    widths: dict = field(default_factory=dict)    # declared name -> (msb, lsb) or None
    assigns: list = field(default_factory=list)   # (lhs, rhs) as written
    instances: list = field(default_factory=list)


def strip_comments(text):
    """Comments blanked out (same length, so that offsets stay)."""
    def blank(m):
        return re.sub(r"[^\n]", " ", m.group(0))
    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def norm(net):
    """One net bit as a key: escaped names without the backslash and the space,
    `a [3]` as `a[3]`."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:].split()[0] if " " in net else net[1:]
    return re.sub(r"\s+", "", net)


def statements(text):
    """(start, end, text) of every `;`-ended statement; `module ... ;` and `endmodule`
    included. Escaped identifiers end at white space and may hold `;`-free text only."""
    out = []
    pos = 0
    for m in re.finditer(r";|\bendmodule\b", text):
        out.append((pos, m.end(), text[pos:m.end()]))
        pos = m.end()
    rest = text[pos:]
    if rest.strip():
        raise NetlistError(f"text after the last statement: {rest.strip()[:60]!r}")
    return out


DECL = re.compile(r"^\s*(input|output|inout|wire)\b\s*(?:\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\])?\s*(.*?)\s*;\s*$", re.S)
INST = re.compile(r"^\s*(" + IDENT + r")\s*(" + IDENT + r")\s*\((.*)\)\s*;\s*$", re.S)
CONN = re.compile(r"\.\s*(" + IDENT + r")\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.S)


def read(text):
    text = strip_comments(text)
    mod = None
    done = False
    for start, end, st in statements(text):
        s = st.strip()
        if done:
            if s:
                raise NetlistError(f"a second module or text after endmodule: {s[:60]!r}")
            continue
        if s == "endmodule":
            done = True
            continue
        m = re.match(r"^module\s+(" + IDENT + r")\s*(?:\((.*)\))?\s*;$", s, re.S)
        if m:
            if mod is not None:
                raise NetlistError("a second module header")
            ports = [norm(p) for p in m.group(2).split(",")] if m.group(2) and m.group(2).strip() else []
            mod = Module(norm(m.group(1)), ports)
            continue
        if mod is None:
            raise NetlistError(f"statement before the module header: {s[:60]!r}")
        m = DECL.match(s)
        if m:
            kind, msb, lsb, names = m.groups()
            w = (int(msb), int(lsb)) if msb is not None else None
            for n in names.split(","):
                n = norm(n)
                if not n:
                    raise NetlistError(f"empty name in {s[:60]!r}")
                if kind != "wire":
                    mod.dirs[n] = kind
                mod.widths[n] = w
            continue
        m = re.match(r"^assign\s+(.*?)\s*=\s*(.*?)\s*;$", s, re.S)
        if m:
            mod.assigns.append((m.group(1), m.group(2)))
            continue
        m = INST.match(s)
        if m:
            cell, name, body = m.groups()
            pins = {}
            body = body.strip()
            if body:
                conns = list(CONN.finditer(body))
                if "".join(c.group(0) for c in conns).replace(" ", "").replace("\n", "") != \
                        body.replace(" ", "").replace("\n", ""):
                    raise NetlistError(f"instance {norm(name)}: connections not all by name")
                for c in conns:
                    pins[norm(c.group(1))] = c.group(2)
            mod.instances.append(Instance(norm(cell), norm(name), pins, start, end))
            continue
        raise NetlistError(f"statement not read: {s[:80]!r}")
    if mod is None or not done:
        raise NetlistError("no complete module")
    for p in mod.ports:
        if p not in mod.dirs:
            raise NetlistError(f"port {p} has no direction")
    return mod


def bits(mod, name):
    """The bit keys of a declared name, msb first."""
    w = mod.widths.get(name)
    if w is None:
        return [name]
    msb, lsb = w
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def port_bits(mod, kinds):
    return [b for p in mod.ports if mod.dirs[p] in kinds for b in bits(mod, p)]


def instance_text(inst, pins):
    """An instance statement with its connections `pins` (pin -> net text)."""
    conns = ",\n    ".join(f".{p}({n})" for p, n in pins.items())
    return f"{inst.cell} {inst.name} (\n    {conns}\n  );"


def replace(text, edits):
    """text with each (start, end, new) applied; the spans must not overlap."""
    out, pos = [], 0
    for start, end, new in sorted(edits):
        if start < pos:
            raise ValueError("overlapping edits")
        out.append(text[pos:start])
        out.append(new)
        pos = end
    out.append(text[pos:])
    return "".join(out)


def fanout_outputs(mod, inst_name, outputs_of):
    """The output-port bits reached from instance inst_name's output pins, through cells
    (outputs_of(cell) -> its output pins) and assigns."""
    drivers_in = {}            # net -> instances reading it
    for inst in mod.instances:
        outs = outputs_of(inst.cell)
        for p, n in inst.pins.items():
            if p not in outs:
                drivers_in.setdefault(norm(n), []).append(inst)
    alias = {}
    for lhs, rhs in mod.assigns:
        alias.setdefault(norm(rhs), []).append(norm(lhs))
    start = next(i for i in mod.instances if i.name == inst_name)
    todo = [norm(n) for p, n in start.pins.items() if p in outputs_of(start.cell)]
    seen = set(todo)
    while todo:
        net = todo.pop()
        nxt = list(alias.get(net, []))
        for inst in drivers_in.get(net, []):
            nxt += [norm(n) for p, n in inst.pins.items() if p in outputs_of(inst.cell)]
        for n in nxt:
            if n not in seen:
                seen.add(n)
                todo.append(n)
    outs = set(port_bits(mod, ("output",)))
    return sorted(seen & outs)


# ---- Liberty: pins and functions of named cells, read by char/libparse.py ----

def liberty_cell_names(text):
    return libparse.cell_names(text)


def liberty_cells(path, names, text=None):
    """{name: {"pins": {pin: direction}, "functions": {out: function}, "area": a} or None}."""
    text = open(path).read() if text is None else text
    found = libparse.cells(text, set(names))
    out = {}
    for name in names:
        c = found.get(name)
        if c is None:
            out[name] = None
            continue
        pins = c.groups("pin")
        a = c.value("area")
        out[name] = {"pins": {p.args[0]: p.value("direction") for p in pins},
                     "functions": {p.args[0]: p.value("function") for p in pins if p.attr("function")},
                     "area": None if a is None else float(a)}
    return out
