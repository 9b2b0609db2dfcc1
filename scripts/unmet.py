"""UNMET.md, the one list of what is not met: its table read once for every check that judges
a row of it (extract/figures.py, bench/route.sh), and the rows another check than the figures
check judges.

table(path) -> (rows [(line number, figure name)], faults [(line number, why)]), or None when
the file does not exist. The table is the header `| figure | target | now |`, the separator,
then one row a line, each of three non-empty cells, up to the first blank line; a table line
anywhere else, a garbled row or a figure listed twice is a fault.
"""
import re
from pathlib import Path

HEADER = ["figure", "target", "now"]

# The router benchmark's figures (UNMET.md's first column), judged by bench/route.sh.
ROUTE_BENCH = {
    "median": "route bench median wall time",
    "max": "route bench maximum wall time",
    "peak": "route bench peak memory",
}
# Rows of UNMET.md that a check other than extract/figures.py judges, and that check.
ELSEWHERE = {name: "bench/route.sh" for name in ROUTE_BENCH.values()}
# Rows named `char convergence CELL CORNER`: a cell whose tables at a corner move past the
# convergence check's limits with ten times tighter tolerances, judged by char/convergence.py.
CONVERGE_ROW = re.compile(r"^char convergence (\S+) (\S+)$")
CONVERGE_BY = "char/convergence.py"


def elsewhere(name):
    """The check other than extract/figures.py that judges the row `name`, or None."""
    if name in ELSEWHERE:
        return ELSEWHERE[name]
    if name.startswith("char convergence "):
        return CONVERGE_BY
    return None


def cells_of(line):
    """The cells of a table line `| a | b | c |` (an escaped \\| stays in its cell), or None
    when the line does not start and end with `|`."""
    t = line.strip()
    if len(t) < 2 or not t.startswith("|") or not t.endswith("|") or t.endswith("\\|"):
        return None
    return [c.strip() for c in re.split(r"(?<!\\)\|", t[1:-1])]


def table(path):
    p = Path(path)
    if not p.is_file():
        return None
    lines = p.read_text().splitlines()
    rows, faults = [], []
    head = [k for k, line in enumerate(lines) if cells_of(line) == HEADER]
    if len(head) != 1:
        return rows, [(0, f"no table: {len(head)} table headers `| {' | '.join(HEADER)} |`, want 1")]
    h = head[0]
    sep = cells_of(lines[h + 1]) if h + 1 < len(lines) else None
    if not sep or len(sep) != 3 or not all(re.fullmatch(r":?-{3,}:?", c) for c in sep):
        faults.append((h + 2, "no separator |---|---|---| under the header"))
    end = h + 2
    while end < len(lines) and lines[end].strip():
        end += 1
    seen = {}
    for k in range(h + 2, end):
        c = cells_of(lines[k])
        if c is None or len(c) != 3 or not all(c):
            what = ("not a table row (it must start and end with |)" if c is None else
                    f"{len(c)} cells, want 3" if len(c) != 3 else "an empty cell")
            faults.append((k + 1, f"garbled row: {what}: {lines[k].strip()}"))
            continue
        if c[0] in seen:
            faults.append((k + 1, f"{c[0]!r} listed twice (line {seen[c[0]]} too)"))
            continue
        seen[c[0]] = k + 1
        rows.append((k + 1, c[0]))
    for k, line in enumerate(lines):
        if (k < h or k >= end) and line.strip().startswith("|"):
            faults.append((k + 1, f"a table line outside the table: {line.strip()}"))
    return rows, sorted(faults)
