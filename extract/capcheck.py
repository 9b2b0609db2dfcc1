#!/usr/bin/env python3
"""Every net's total capacitance in the R+C netlist equals the C-only extraction's.

    capcheck.py CELL [CELL ...] [--pex build/pex]     build/pex/CELL.spice vs CELL.conly.spice
    capcheck.py CELL --rc R+C.spice --conly C.spice   any pair of netlists of CELL
    capcheck.py --cases tests/cases/extract/capcheck_cases.txt   edge cases (toy netlists)

A net of the R+C netlist is a group of nodes joined by its resistors (extresist's
subnodes A.t0, A.n1 ... with the node A they hang on); the group is named by its
nodes' names less the subnode suffix (.t<k>, .n<k>) and less a trailing `#`, and that
name must be exactly one, and a net of the C-only netlist. A net's total is the sum
of every capacitor with a terminal on the net: a capacitor between two nets counts
for each of them once, one within a net once.

Gate (gates.tolerance): |total(R+C) - total(C-only)| <= max(REL x total(C-only), FLOOR).
REL = 1 %. FLOOR = 1e-4 fF (0.1 aF): ext2spice writes each capacitor to 5 decimals of
fF (0.01 aF), so a net of up to 20 capacitors can be 0.1 aF off by the printing alone;
the floor rules only nets under 10 aF in all (none of the logic cells' nets is that
small; its cases are the toy net n2 of the edge cases). The gate also fails when a
net is missing on one side, split in two resistor groups, or joined to another net, and
when either netlist is missing or holds no .subckt CELL.

Prints `CAPNET CELL NET rc=.. conly=.. TAG ...` per net, `capcheck: FAIL CELL net NET:
...` per fault and `CAPCHECK CELL nets N FAIL F`; exit 1 on any fault.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import gates  # noqa: E402
import spicenet  # noqa: E402

REL = 0.01
FLOOR_FF = 1e-4
SUBNODE = re.compile(r"\.[tn][0-9]+$")
SUFFIX = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "": 1e15}


def farad_ff(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", tok.lower())
    if not m:
        raise ValueError(f"capacitance {tok!r} not understood")
    return float(m.group(1)) * SUFFIX[m.group(2)]


def base(node):
    return SUBNODE.sub("", node).rstrip("#")


def read(path, cell):
    """(nodes, resistors [(a, b)], capacitors [(a, b, fF)]) of .subckt cell."""
    sub = spicenet.parse(Path(path).read_text()).get(cell)
    if sub is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    nodes, res, caps = set(sub["ports"]), [], []
    for e in sub["elements"]:
        k = e[0][0].upper()
        if k == "X":
            nodes.update(t for t in e[1:5] if "=" not in t)
        elif k == "R":
            res.append((e[1], e[2]))
            nodes.update(e[1:3])
        elif k == "C":
            caps.append((e[1], e[2], farad_ff(e[3])))
            nodes.update(e[1:3])
    return nodes, res, caps


def totals(caps, net_of):
    """{net: fF}: each capacitor once for each net it touches."""
    tot = defaultdict(float)
    for a, b, c in caps:
        for n in {net_of[a], net_of[b]}:
            tot[n] += c
    return {n: round(v, 9) for n, v in tot.items()}     # sums free of float noise (1e-9 fF)


def gate(rc, conly):
    """The net total gate: (ok, why) of gates.tolerance, fF."""
    return gates.tolerance(rc, conly, REL, FLOOR_FF, unit="fF")


def compare(cell, rc_path, conly_path, quiet=False):
    """[(net, ok, why)] for every net, then faults: [(net, why)] of the ones that fail."""
    n_rc, r_rc, c_rc = read(rc_path, cell)
    n_c, r_c, c_c = read(conly_path, cell)
    if r_c:
        raise ValueError(f"{conly_path}: the C-only netlist has {len(r_c)} resistors")
    faults, rows = [], []
    root = spicenet.groups(n_rc, r_rc)
    names = defaultdict(set)            # resistor group -> net names of its nodes
    for n in n_rc:
        names[root[n]].add(base(n))
    net_rc, where = {}, defaultdict(set)
    for g, ns in names.items():
        if len(ns) > 1:
            faults.append((sorted(ns)[0], f"resistors join nets {' '.join(sorted(ns))}"))
        for x in ns:
            where[x].add(g)
    for x, gs in where.items():
        if len(gs) > 1:
            faults.append((x, f"split in {len(gs)} resistor groups: "
                              + "; ".join(" ".join(sorted(n for n in n_rc if root[n] == g)) for g in sorted(gs))))
    for n in n_rc:
        net_rc[n] = min(names[root[n]])
    net_c = {n: base(n) for n in n_c}
    t_rc, t_c = totals(c_rc, net_rc), totals(c_c, net_c)
    for x in sorted(set(net_c.values()) - set(net_rc.values())):
        faults.append((x, "not in the R+C netlist"))
    for x in sorted(set(net_rc.values()) - set(net_c.values())):
        faults.append((x, "not in the C-only netlist"))
    for x in sorted(set(net_c.values()) & set(net_rc.values())):
        ok, why = gate(t_rc.get(x, 0.0), t_c.get(x, 0.0))
        rows.append((x, ok, why))
        if not quiet:
            print(f"CAPNET {cell} {x} rc={t_rc.get(x, 0.0):.5f} conly={t_c.get(x, 0.0):.5f} fF {why}")
        if not ok:
            faults.append((x, f"R+C {t_rc.get(x, 0.0):.5f} fF vs C-only {t_c.get(x, 0.0):.5f} fF: {why}"))
    return rows, faults


def check(cell, rc_path, conly_path):
    gone = [f"{what} netlist {f} does not exist" for what, f in (("R+C", rc_path), ("C-only", conly_path))
            if not Path(f).is_file()]
    if gone:
        print(f"capcheck: FAIL {cell}: {'; '.join(gone)} (make pex)")
        return 1
    try:
        rows, faults = compare(cell, rc_path, conly_path)
    except (OSError, ValueError) as e:
        print(f"capcheck: FAIL {cell}: {e}")
        return 1
    for x, why in faults:
        print(f"capcheck: FAIL {cell} net {x}: {why}")
    print(f"CAPCHECK {cell} nets {len(rows)} FAIL {len(faults)} ({rc_path} vs {conly_path})")
    return 1 if faults or not rows else 0


def cases(path, work):
    """Edge cases on the toy netlists of the case file's folder. Lines:
        name  A  N2  net  expect  tag
    The R+C toy (capcheck_toy_rc.spice) with @A@ / @N2@ set to A and N2 (fF) is judged
    against the C-only toy (capcheck_toy_conly.spice); the answer is that of `net` (with
    any other net's failure joined to it)."""
    folder = Path(path).parent
    tmpl = (folder / "capcheck_toy_rc.spice").read_text()
    conly = folder / "capcheck_toy_conly.spice"
    work.mkdir(parents=True, exist_ok=True)

    def judge(a, n2, net):
        rc = work / f"toy_{a}_{n2}.spice"
        rc.write_text(tmpl.replace("@A@", a).replace("@N2@", n2))
        rows, faults = compare("TOY", rc, conly, quiet=True)
        mine = [(ok, why) for x, ok, why in rows if x == net]
        if not mine:
            raise gates.Unknown(f"no net {net} in the toy")
        other = [(False, f"{x}: {why}") for x, why in faults if x != net]
        ok, why = gates.joined(mine + other)
        return ok, why, f": {net} (A {a} fF, N2 {n2} fF)", None
    return gates.run_cases(path, "CAPCHECK_CASES", 3, judge, gates.each_side(("rel", "abs")))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--pex", default=str(HERE.parent / "build" / "pex"))
    ap.add_argument("--rc")
    ap.add_argument("--conly")
    ap.add_argument("--cases")
    ap.add_argument("--work", default=str(HERE.parent / "build" / "capcheck"))
    a = ap.parse_args()
    if a.cases:
        return cases(a.cases, Path(a.work))
    if not a.cells:
        ap.error("give CELL ... or --cases")
    if (a.rc or a.conly) and len(a.cells) != 1:
        ap.error("--rc/--conly take one CELL")
    rc = 0
    for c in a.cells:
        rc |= check(c, a.rc or Path(a.pex) / f"{c}.spice", a.conly or Path(a.pex) / f"{c}.conly.spice")
    return rc


if __name__ == "__main__":
    sys.exit(main())
