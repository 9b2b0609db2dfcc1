"""Just enough SPICE reading for the checks: subckt ports and element lines.

Shared by signoff/, extract/ and char/. Not by bench/ind: the independent bench
reads its netlists with its own code, as it shares nothing with char/.
"""
from pathlib import Path


def logical_lines(text):
    """Lines with '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse(text):
    """{name: {"ports": [...], "elements": [[tokens], ...]}} of every .subckt in the text."""
    res = {}
    cur = None
    for line in logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1]
            res[cur] = {"ports": [t for t in tok[2:] if "=" not in t], "elements": []}
        elif head == ".ends":
            cur = None
        elif cur is not None and not head.startswith("."):
            res[cur]["elements"].append(tok)
    return res


def subckts(path):
    """parse() of a file."""
    return parse(Path(path).read_text(errors="replace"))


def groups(nodes, pairs):
    """{node: its group's root}: the nodes joined by the (a, b) pairs (union-find), e.g. a
    netlist's resistors, so each group is one net."""
    up = {n: n for n in nodes}
    for a, b in pairs:
        up.setdefault(a, a)
        up.setdefault(b, b)

    def root(n):
        while up[n] != n:
            up[n] = up[up[n]]
            n = up[n]
        return n
    for a, b in pairs:
        ra, rb = root(a), root(b)
        if ra != rb:
            up[max(ra, rb)] = min(ra, rb)
    return {n: root(n) for n in up}
