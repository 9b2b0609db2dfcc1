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
One arc of one cell (the timing () / internal_power () groups of CELL whose related_pin
is PIN; PIN@WHEN: only those whose when is WHEN, one sense of a non-unate input, e.g. A@!B):
  arc CELL PIN TABLE F        multiply every entry of TABLE (cell_fall, rise_power, ...; a
                              comma-separated list for several) by F
  arcset CELL PIN ATTR VALUE  set ATTR (timing_sense, ...) of the arc's timing () group
  arcdrop CELL PIN TABLE      remove the arc's TABLE group (cell_rise, ...): an input the
                      bench needs is missing
  arcunset CELL PIN ATTR      remove ATTR (when, ...) from the arc's timing () group
  whenswap CELL PIN           the tables of PIN's two conditional timing () groups swapped,
                              and of its two internal_power () groups: each when-state
                              carries the other's tables
  bestvec CELL PIN DUMP.json  the min-for-max copy: every entry of the arc's tables that the
                      bench simulated (indep.py --dump of the same Liberty and points) set to
                      the BEST (smallest) value over the arc's side vectors instead of the
                      worst; the entries the bench did not simulate stay as they are
One entry or attribute of one cell (CELL only; the other cells stay as they are):
  arcentry CELL PIN TABLE I J F  multiply entry [I][J] (0-based) of the arc's TABLE by F
  arcswap CELL PIN A B           swap the arc's A and B groups (cell_rise cell_fall, ...)
  arcreverse CELL PIN TABLE      reverse every row of the arc's TABLE (small-load values at
                                 large loads: the min for the max)
  pinscale CELL PIN ATTR F       multiply ATTR of pin PIN (capacitance, max_capacitance, ...)
  pinset CELL PIN ATTR VALUE     set ATTR of pin PIN (max_transition, ...)
  cellscale CELL ATTR F          multiply the cell's own ATTR (area, cell_leakage_power)
  cellset CELL ATTR VALUE        set the cell's own ATTR
  whenscale CELL WHEN F          multiply the value of the cell's leakage_power group whose
                                 when is WHEN (e.g. A&B&C)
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


def span(text, start):
    """(start, end) of the brace group whose header begins at `start` (end after '}')."""
    i = text.index("{", start) + 1
    depth = 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return start, i


def cell_span(text, cell):
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        sys.exit(f"damage: no cell {cell}")
    return span(text, m.start())


def arc_spans(text, cell, pin):
    """Spans of the timing () and internal_power () groups of `cell` related to `pin` (PIN, or
    PIN@WHEN: those whose when is WHEN)."""
    pin, at, when = pin.partition("@")
    c0, c1 = cell_span(text, cell)
    out = []
    for m in re.finditer(r"\b(timing|internal_power)\s*\([^)]*\)\s*\{", text[c0:c1]):
        a, b = span(text, c0 + m.start())
        if re.search(r'\brelated_pin\s*:\s*"?%s"?\s*;' % re.escape(pin), text[a:b]) and (
                not at or re.search(r'\bwhen\s*:\s*"%s"\s*;' % re.escape(when), text[a:b])):
            out.append((a, b))
    if not out:
        sys.exit(f"damage: no arc of {cell} related to {pin}")
    return out


def pin_span(text, cell, pin):
    c0, c1 = cell_span(text, cell)
    m = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin), text[c0:c1])
    if not m:
        sys.exit(f"damage: no pin {pin} in cell {cell}")
    return span(text, c0 + m.start())


def own_attrs(group_text):
    """Spans (start, end) of the group's own attribute lines (depth 1, outside its
    subgroups)."""
    out, depth, pos = [], 0, 0
    for line in group_text.splitlines(keepends=True):
        if depth == 1 and "{" not in line and "}" not in line:
            out.append((pos, pos + len(line)))
        depth += line.count("{") - line.count("}")
        pos += len(line)
    return out


def scale_attr(g, attr, f):
    return re.sub(r"(\b%s\s*:\s*)([-+\d.eE]+)" % re.escape(attr),
                  lambda m: f"{m.group(1)}{float(m.group(2)) * f:.7g}", g)


def set_attr(g, attr, value):
    return re.sub(r'(\b%s\s*:\s*)("?)[^;"]*("?)\s*;' % re.escape(attr),
                  lambda m: f"{m.group(1)}{m.group(2)}{value}{m.group(3)};", g)


def in_spans(text, spans, fn):
    """Apply fn to each span's text (last first, so the offsets hold)."""
    for a, b in sorted(spans, reverse=True):
        text = text[:a] + fn(text[a:b]) + text[b:]
    return text


def edit_values(text, kind, fn, quiet=False):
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
    if not n and not quiet:
        sys.exit(f"damage: no {kind} table")
    return "".join(out)


def index_of(group_text, k):
    m = re.search(r'\bindex_%d\s*\(\s*"([^"]*)"' % k, group_text)
    return [float(x) for x in m.group(1).split(",")] if m else None


def best_vector(text, kind, entries):
    """Set the entries of every `kind` table in text to their best (smallest) value over the
    side vectors, at the points of `entries` ([{slew, load, per: {vector: value}}])."""
    n = 0
    out, last = [], 0
    for m in re.finditer(r"\b%s\s*\([^)]*\)\s*\{" % re.escape(kind), text):
        a, b = span(text, m.start())
        g = text[a:b]
        i1, i2 = index_of(g, 1), index_of(g, 2)
        if i1 is None or i2 is None:
            sys.exit(f"damage: {kind} table without index_1/index_2")

        def at(ix, x):
            hit = [k for k, v in enumerate(ix) if abs(v - x) <= 1e-9 * max(1.0, abs(x))]
            if not hit:
                sys.exit(f"damage: {x} is not an index value of {kind} ({ix})")
            return hit[0]

        def fn(vals):
            nonlocal n
            for e in entries:
                vals[at(i1, e["slew"])][at(i2, e["load"])] = min(e["per"].values())
                n += 1
            return vals
        out += [text[last:a], edit_values(g, kind, fn)]
        last = b
    out.append(text[last:])
    return "".join(out), n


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
    elif kind == "arc":
        cell, pin, tabs, f = args[0], args[1], args[2].split(","), float(args[3])

        def scale(g):
            for tab in tabs:
                g = edit_values(g, tab, lambda v: [[x * f for x in r] for r in v], quiet=True)
            return g
        new = in_spans(text, arc_spans(text, cell, pin), scale)
    elif kind == "arcset":
        cell, pin, attr, value = args
        new = in_spans(text, [s_ for s_ in arc_spans(text, cell, pin)
                              if text[s_[0]:s_[0] + 6] == "timing"],
                       lambda g: re.sub(r'(\b%s\s*:\s*)("?)[^;"]*("?)\s*;' % re.escape(attr),
                                        lambda m: f"{m.group(1)}{m.group(2)}{value}{m.group(3)};",
                                        g))
    elif kind == "arcdrop":
        cell, pin, tab = args

        def drop(g):
            for m in reversed(list(re.finditer(r"\b%s\s*\([^)]*\)\s*\{" % re.escape(tab), g))):
                a, b = span(g, m.start())
                g = g[:a].rstrip(" ") + g[b:].lstrip("\n")
            return g
        new = in_spans(text, arc_spans(text, cell, pin), drop)
    elif kind == "arcunset":
        cell, pin, attr = args
        new = in_spans(text, [s_ for s_ in arc_spans(text, cell, pin)
                              if text[s_[0]:s_[0] + 6] == "timing"],
                       lambda g: re.sub(r'\n[ \t]*%s\s*:[^;]*;' % re.escape(attr), "", g, count=1))
    elif kind == "whenswap":
        cell, pin = args
        spans = arc_spans(text, cell, pin)
        for group in ("timing", "internal_power"):
            two = [s_ for s_ in spans if re.match(r"%s\b" % group, text[s_[0]:s_[1]])
                   and re.search(r"\bwhen\s*:", text[s_[0]:s_[1]])]
            if len(two) != 2:
                sys.exit(f"damage: {len(two)} conditional {group} groups of {cell} related to {pin}")
            # the tables: from the first table group to the group's closing brace
            cut = [s_[0] + re.search(r"\b\w+\s*\(\s*\"[^\"]*\"\s*\)\s*\{", text[s_[0]:s_[1]]).start()
                   for s_ in two]
            (a0, b0), (a1, b1) = two
            t0, t1 = text[cut[0]:b0], text[cut[1]:b1]
            text_new = text[:cut[0]] + t1 + text[b0:cut[1]] + t0 + text[b1:]
            spans = [(x, y) for x, y in arc_spans(text_new, cell, pin)]
            text, new = text_new, text_new
        text = Path(src).read_text()
    elif kind == "arcentry":
        cell, pin, tab, i, j, f = args[0], args[1], args[2], int(args[3]), int(args[4]), float(args[5])

        def fn(v):
            v[i][j] *= f
            return v
        new = in_spans(text, arc_spans(text, cell, pin),
                       lambda g: edit_values(g, tab, fn, quiet=True))
    elif kind == "arcswap":
        cell, pin, a_, b_ = args
        new = in_spans(text, arc_spans(text, cell, pin),
                       lambda g: re.sub(r"\b(%s|%s)\b" % (a_, b_),
                                        lambda m: b_ if m.group(1) == a_ else a_, g))
    elif kind == "arcreverse":
        cell, pin, tab = args
        new = in_spans(text, arc_spans(text, cell, pin),
                       lambda g: edit_values(g, tab, lambda v: [list(reversed(r)) for r in v],
                                             quiet=True))
    elif kind in ("pinscale", "pinset"):
        cell, pin, attr, x = args
        a_, b_ = pin_span(text, cell, pin)
        g = text[a_:b_]
        own = own_attrs(g)

        def edit(s):
            return scale_attr(s, attr, float(x)) if kind == "pinscale" else set_attr(s, attr, x)
        g = in_spans(g, own, edit)
        new = text[:a_] + g + text[b_:]
    elif kind in ("cellscale", "cellset"):
        cell, attr, x = args
        a_, b_ = cell_span(text, cell)
        g = in_spans(text[a_:b_], own_attrs(text[a_:b_]),
                     lambda s: scale_attr(s, attr, float(x)) if kind == "cellscale"
                     else set_attr(s, attr, x))
        new = text[:a_] + g + text[b_:]
    elif kind == "whenscale":
        cell, when, f = args[0], args[1], float(args[2])
        a_, b_ = cell_span(text, cell)
        spans = []
        for m in re.finditer(r"\bleakage_power\s*\([^)]*\)\s*\{", text[a_:b_]):
            s0, s1 = span(text, a_ + m.start())
            if re.search(r'\bwhen\s*:\s*"%s"\s*;' % re.escape(when), text[s0:s1]):
                spans.append((s0, s1))
        if len(spans) != 1:
            sys.exit(f"damage: {len(spans)} leakage_power groups of {cell} with when {when!r}")
        new = in_spans(text, spans, lambda s: scale_attr(s, "value", f))
    elif kind == "bestvec":
        cell, pin, dump = args
        import json
        d = json.loads(Path(dump).read_text())
        arcs = [v for name, cells in d.items() if name.endswith("_" + cell)
                for arc, v in cells.items() if arc.endswith("<-" + pin)]
        if len(arcs) != 1:
            sys.exit(f"damage: {len(arcs)} dumped arcs of {cell} related to {pin} in {dump}")
        total = 0

        def fn(g):
            nonlocal total
            for tab, entries in arcs[0].items():
                g, n = best_vector(g, tab, entries)
                total += n
            return g
        new = in_spans(text, arc_spans(text, cell, pin), fn)
        nvec = {len(e["per"]) for es in arcs[0].values() for e in es}
        print(f"damage: {total} entries of {cell} <- {pin} set to the best of {nvec} side "
              "vectors")
    else:
        sys.exit(f"damage: unknown kind {kind}")
    if new == text:
        sys.exit(f"damage: {kind} {args} changed nothing in {src}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(new)
    print(f"damage: {dst} = {src} with {kind} {' '.join(args)}")


if __name__ == "__main__":
    main()
