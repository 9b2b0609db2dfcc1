"""A small Liberty reader for the independent bench (shares nothing with char/).

parse(text) -> Group. A Group has .kind (e.g. "cell"), .args (list of
strings), .attrs ({name: value}, simple `a : v ;` attributes, last one wins),
.cattrs ({name: [args]}, complex `a (x, y) ;` attributes) and .groups (list
of Group, in file order). Quotes are removed from strings.
"""
import re

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<str>"(?:[^"\\]|\\.)*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.cattrs, self.groups = {}, {}, []

    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _tokens(text):
    out = []
    for m in _TOKEN.finditer(text):
        k = m.lastgroup
        if k in ("ws", "comment"):
            continue
        v = m.group(k)
        if k == "str":
            out.append(("str", v[1:-1].replace("\\\n", "")))
        else:
            out.append((k, v))
    return out


def parse(text):
    toks = _tokens(text)
    pos = 0

    def peek(o=0):
        return toks[pos + o] if pos + o < len(toks) else (None, None)

    def take(val=None):
        nonlocal pos
        t = toks[pos]
        if val is not None and t[1] != val:
            raise ValueError(f"Liberty: expected {val!r}, got {t[1]!r} (token {pos})")
        pos += 1
        return t

    def body(group):
        while True:
            k, v = peek()
            if v == "}":
                take("}")
                return
            if k is None:
                if group.kind == "<top>":
                    return
                raise ValueError(f"Liberty: unexpected end inside {group.kind}")
            name = take()[1]
            k, v = peek()
            if v == ":":
                take(":")
                parts = []
                while peek()[1] not in (";", "}", None):
                    t = peek()
                    # a simple attribute ends at ';' or, when omitted, at the line's next name
                    if parts and t[0] == "word" and peek(1)[1] in (":", "("):
                        break
                    parts.append(take()[1])
                if peek()[1] == ";":
                    take(";")
                group.attrs[name] = " ".join(parts)
            elif v == "(":
                take("(")
                args, cur = [], []
                while peek()[1] != ")":
                    t = take()
                    if t[1] == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(t[1])
                take(")")
                if cur or args:
                    args.append(" ".join(cur))
                if peek()[1] == "{":
                    take("{")
                    g = Group(name, args)
                    group.groups.append(g)
                    body(g)
                else:
                    if peek()[1] == ";":
                        take(";")
                    group.cattrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {v!r} after {name!r}")

    top = Group("<top>", [])
    body(top)
    libs = top.sub("library")
    if len(libs) != 1:
        raise ValueError(f"Liberty: expected one library group, found {len(libs)}")
    return libs[0]


def floats(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


class Table:
    """A lookup table: index_1, index_2 (may be empty) and values[i][j]."""

    def __init__(self, group, templates):
        tmpl = templates.get(group.name())
        self.kind = group.kind
        self.template = group.name()
        var = {}
        if tmpl is not None:
            for i in (1, 2, 3):
                if f"variable_{i}" in tmpl.attrs:
                    var[i] = tmpl.attrs[f"variable_{i}"]
        idx = {}
        for i in (1, 2, 3):
            src = group.cattrs.get(f"index_{i}") or (tmpl.cattrs.get(f"index_{i}") if tmpl else None)
            if src:
                idx[i] = floats(",".join(src[0]))
        rows = [floats(r) for r in group.cattrs["values"][0]]
        self.var, self.idx, self.rows = var, idx, rows
        # Axes by meaning, whatever the template's order.
        self.slew_axis = self.load_axis = None
        for i, v in var.items():
            if "transition" in v:
                self.slew_axis = i
            if "capacitance" in v:
                self.load_axis = i
        if not var and 1 in idx:
            self.slew_axis, self.load_axis = 1, (2 if 2 in idx else None)
        n1 = len(idx.get(1, [0]))
        n2 = len(idx.get(2, [0]))
        if len(rows) != n1 or any(len(r) != n2 for r in rows):
            raise ValueError(f"Liberty: {self.kind} table {len(rows)}x{len(rows[0])} "
                             f"!= index sizes {n1}x{n2}")

    def points(self):
        """Every entry as (slew, load, value, i, j); slew/load None if not an axis."""
        for i, row in enumerate(self.rows):
            for j, v in enumerate(row):
                ax = {1: self.idx.get(1, [None])[i], 2: self.idx.get(2, [None])[j]}
                yield (ax.get(self.slew_axis), ax.get(self.load_axis), v, i, j)

    def loads(self):
        return self.idx.get(self.load_axis, []) if self.load_axis else []

    def slews(self):
        return self.idx.get(self.slew_axis, []) if self.slew_axis else []


def templates(lib):
    t = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind):
            t[g.name()] = g
    return t


UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
        "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
        "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
        "v": 1.0, "mv": 1e-3, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9,
        "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9}


def unit(s, default):
    """'1ns' -> 1e-9 (SI). Unknown text raises."""
    if s is None:
        return default
    m = re.fullmatch(r"\s*([-+\d.eE]*)\s*([a-zA-Z]*)\s*", s.replace('"', ""))
    if not m:
        raise ValueError(f"Liberty: unit {s!r}")
    num = float(m.group(1) or 1)
    suf = m.group(2).lower()
    for cut in ("s", "w", "v", "a"):
        if suf.endswith(cut) and suf not in UNIT:
            suf = suf[:-1]
    if suf not in UNIT:
        raise ValueError(f"Liberty: unit {s!r}")
    return num * UNIT[suf]


def units(lib):
    """SI multipliers of the library's time, capacitance, power, voltage."""
    cap = lib.cattrs.get("capacitive_load_unit")
    if cap:
        c = float(cap[0][0]) * UNIT[cap[0][1].strip().lower()]
    else:
        c = 1e-12
    return {
        "time": unit(lib.attrs.get("time_unit"), 1e-9),
        "cap": c,
        "leak": unit(lib.attrs.get("leakage_power_unit"), 1e-9),
        "volt": unit(lib.attrs.get("voltage_unit"), 1.0),
    }
