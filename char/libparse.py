"""A small Liberty reader: enough to compare, query and edit our own libraries.

parse(text) -> root Group.  A Group has .type, .args (list of strings),
.items (ordered list of Group | Attr).  An Attr has .name, .args (list of
strings: one for a simple attribute `a : v;`, several for a complex one
`a (x, y);`), .complex (bool) and .span (start, end) offsets of its value
text in the source, so that a check can rewrite one number in a copy.
"""
import re

TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<str>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


class Attr:
    def __init__(self, name, args, complex_, spans):
        self.name, self.args, self.complex, self.spans = name, args, complex_, spans

    def __repr__(self):
        return f"Attr({self.name}, {self.args})"


class Group:
    def __init__(self, type_, args):
        self.type, self.args, self.items = type_, args, []

    def groups(self, type_=None):
        return [g for g in self.items if isinstance(g, Group) and (type_ is None or g.type == type_)]

    def attr(self, name):
        for a in self.items:
            if isinstance(a, Attr) and a.name == name:
                return a
        return None

    def value(self, name):
        a = self.attr(name)
        return None if a is None else a.args[0]

    def group(self, type_, name=None):
        for g in self.groups(type_):
            if name is None or (g.args and g.args[0] == name):
                return g
        return None

    def __repr__(self):
        return f"Group({self.type}, {self.args}, {len(self.items)} items)"


def _tokens(text):
    pos = 0
    out = []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"liberty: cannot read at offset {pos}: {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        if kind != "ws":
            out.append((kind, m.group(kind), m.start(), m.end()))
        pos = m.end()
    return out


def unquote(s):
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(text):
    toks = _tokens(text)
    i = 0

    def expect(v):
        nonlocal i
        if i >= len(toks) or toks[i][1] != v:
            got = toks[i][1] if i < len(toks) else "end of file"
            off = toks[i][2] if i < len(toks) else len(text)
            line = text.count("\n", 0, off) + 1
            raise ValueError(f"liberty: line {line}: expected {v!r}, got {got!r}")
        i += 1

    def statements(group, closing):
        nonlocal i
        while i < len(toks):
            kind, v, s, e = toks[i]
            if closing and v == "}":
                i += 1
                return
            if kind != "word":
                line = text.count("\n", 0, s) + 1
                raise ValueError(f"liberty: line {line}: unexpected {v!r}")
            name = v
            i += 1
            if toks[i][1] == ":":
                i += 1
                parts, spans = [], []
                while toks[i][1] != ";":
                    parts.append(toks[i][1])
                    spans.append((toks[i][2], toks[i][3]))
                    i += 1
                i += 1
                group.items.append(Attr(name, [unquote(" ".join(parts))], False, spans))
            elif toks[i][1] == "(":
                i += 1
                args, spans = [], []
                while toks[i][1] != ")":
                    if toks[i][1] != ",":
                        args.append(unquote(toks[i][1]))
                        spans.append((toks[i][2], toks[i][3]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i][1] == "{":
                    i += 1
                    g = Group(name, args)
                    group.items.append(g)
                    statements(g, True)
                else:
                    if i < len(toks) and toks[i][1] == ";":
                        i += 1
                    group.items.append(Attr(name, args, True, spans))
            else:
                line = text.count("\n", 0, s) + 1
                raise ValueError(f"liberty: line {line}: {name} followed by {toks[i][1]!r}")
        if closing:
            raise ValueError("liberty: unexpected end of file (missing '}')")

    root = Group("<root>", [])
    try:
        statements(root, False)
    except IndexError:   # the tokens ran out inside a statement (a cut file)
        raise ValueError("liberty: unexpected end of file (inside a statement)") from None
    libs = root.groups("library")
    if len(libs) != 1:
        raise ValueError(f"liberty: expected one library group, found {len(libs)}")
    return libs[0]


# A cell group's head (led by a literal, which re searches fast; `test_cell` and the like
# are told apart by the character before it, in _cell_heads).
CELL_HEAD = re.compile(r'cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
BRACE = re.compile(r'[{}]|"(?:[^"\\]|\\.)*"|/\*.*?\*/', re.S)


def _cell_heads(text):
    return (m for m in CELL_HEAD.finditer(text) if m.start() == 0 or not (text[m.start() - 1].isalnum() or text[m.start() - 1] == "_"))


def cell_names(text):
    """Every cell group's name, in file order, without parsing the groups."""
    return [m.group(1) for m in _cell_heads(text)]


def cells(text, names):
    """{name: cell Group} for the named cells of a Liberty text, each group found by its
    head and matching brace (strings and comments passed over) and parsed alone: the
    kit's 72 MB hs library takes 16 s to tokenize whole, for the handful a netlist uses.
    The spans of these groups count from the cell's own text, not the file's."""
    out = {}
    for m in _cell_heads(text):
        name = m.group(1)
        if name not in names:
            continue
        depth, end = 0, None
        for b in BRACE.finditer(text, m.end() - 1):
            depth += {"{": 1, "}": -1}.get(b.group(), 0)
            if depth == 0:
                end = b.end()
                break
        if end is None:
            raise ValueError(f"liberty: cell {name}: missing '}}'")
        out[name] = parse("library (cell) {\n" + text[m.start():end] + "\n}").group("cell", name)
    return out


def floats(s):
    """'1.0, 2.5' -> [1.0, 2.5]."""
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, values 2-D) of an NLDM table group."""
    i1 = floats(g.attr("index_1").args[0])
    i2a = g.attr("index_2")
    i2 = floats(i2a.args[0]) if i2a else []
    vals = [floats(r) for r in g.attr("values").args]
    return i1, i2, vals


def load(path):
    with open(path) as f:
        return parse(f.read())


def walk(g, path=()):
    """Yield (groups path, Attr) for every attribute under g, in file order."""
    here = path + (g,)
    for x in g.items:
        if isinstance(x, Group):
            yield from walk(x, here)
        else:
            yield here, x


def fmt(v):
    """Full precision plain text for an edited number."""
    return repr(float(v))


def replace_number(text, attr, k, j, value):
    """Text with entry j of argument k of `attr` set to value (other text kept)."""
    s, e = attr.spans[k]
    raw = text[s:e]
    quoted = raw.startswith('"')
    body = raw[1:-1] if quoted else raw
    parts = [p.strip() for p in body.split(",")]
    parts[j] = fmt(value)
    new = ", ".join(parts)
    if quoted:
        new = '"' + new + '"'
    return text[:s] + new + text[e:]
