#!/usr/bin/env python3
"""Make a damaged copy of a Liberty file, for the bench's damage cases.

    damage.py IN.lib OUT.lib KIND [ARG ...]

Kinds (each acts on every cell of the file; only logic cells have tables):
  swap A B            rename every group/attribute A to B and B to A
                      (cell_rise cell_fall, rise_power fall_power, ...)
  sense               timing_sense negative_unate <-> positive_unate
  set ATTR VALUE      set every simple attribute ATTR to VALUE (e.g. timing_type rising_edge)
  scale ATTR F        multiply every simple attribute ATTR by F (capacitance, max_capacitance,
                      cell_leakage_power)
  entry TABLE I J F   multiply entry [I][J] (0-based) of every TABLE group by F
  reverse TABLE       reverse every row of every TABLE group (small-load values at large loads)
  relabel FROM.lib    the tables of FROM.lib under IN.lib's corner header (a table from
                      another corner)
Fails when the damage changed nothing.
"""
import re
import sys
from pathlib import Path


def groups(text, kind):
    """(start of values( ... ), end) spans of `kind ( ... ) { ... values ( ... ) ; }` groups."""
    for m in re.finditer(r"\b%s\s*\([^)]*\)\s*\{" % re.escape(kind), text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        body_start, body_end = m.end(), i - 1
        v = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[body_start:body_end], re.S)
        if v:
            yield body_start + v.start(1), body_start + v.end(1)


def edit_values(text, kind, fn):
    out, last, n = [], 0, 0
    for a, b in list(groups(text, kind)):
        rows = re.findall(r'"([^"]*)"', text[a:b])
        vals = [[float(x) for x in r.split(",")] for r in rows]
        vals = fn(vals)
        new = ", \\\n            ".join('"' + ", ".join(f"{x:.7g}" for x in r) + '"' for r in vals)
        out += [text[last:a], " \\\n            " + new + " "]
        last = b
        n += 1
    out.append(text[last:])
    if not n:
        sys.exit(f"damage: no {kind} table")
    return "".join(out)


def main():
    src, dst, kind, *args = sys.argv[1:]
    text = Path(src).read_text()
    new = text
    if kind == "swap":
        a, b = args
        new = re.sub(r"\b(%s|%s)\b" % (a, b), lambda m: b if m.group(1) == a else a, text)
    elif kind == "sense":
        new = re.sub(r"\b(negative_unate|positive_unate)\b",
                     lambda m: "positive_unate" if m.group(1) == "negative_unate"
                     else "negative_unate", text)
    elif kind == "set":
        attr, value = args
        new = re.sub(r'(\b%s\s*:\s*)("?)[^;"]*("?)\s*;' % re.escape(attr),
                     lambda m: f"{m.group(1)}{m.group(2)}{value}{m.group(3)};", text)
    elif kind == "scale":
        attr, f = args[0], float(args[1])
        new = re.sub(r"(\b%s\s*:\s*)([-+\d.eE]+)" % re.escape(attr),
                     lambda m: f"{m.group(1)}{float(m.group(2)) * f:.7g}", text)
    elif kind == "entry":
        tab, i, j, f = args[0], int(args[1]), int(args[2]), float(args[3])

        def fn(v):
            v[i][j] *= f
            return v
        new = edit_values(text, tab, fn)
    elif kind == "reverse":
        new = edit_values(text, args[0], lambda v: [list(reversed(r)) for r in v])
    elif kind == "relabel":
        other = Path(args[0]).read_text()
        # keep IN's header (name, nominal corner, thresholds), take FROM's cells
        cut_in, cut_other = text.index("  cell ("), other.index("  cell (")
        new = text[:cut_in] + other[cut_other:]
    else:
        sys.exit(f"damage: unknown kind {kind}")
    if new == text:
        sys.exit(f"damage: {kind} {args} changed nothing in {src}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(new)
    print(f"damage: {dst} = {src} with {kind} {' '.join(args)}")


if __name__ == "__main__":
    main()
