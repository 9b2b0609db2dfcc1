#!/usr/bin/env python3
"""The independent bench's own extraction: a cell's layout (build/mag/<CELL>.mag) to the
R+C netlist the bench simulates. Shares no code with extract/pex.py (nor its Tcl).

    extract.py CELL [--mag build/mag] [--work build/indep/pex]

One Magic run (bench/ind/extract.tcl) writes a C-only netlist and an R+C netlist
(extresist) from the same extraction. Magic's extresist counts capacitance twice
(measured here on INV_X1, NAND2_X1, AOI21_X1 with Magic 8.3): for every net that is a
port, the net's capacitors to the substrate (its base capacitor plus the `$ **FLOATING`
ones on its sub-nodes) add up to the net's WHOLE capacitance of the C-only extraction,
couplings included, while the couplings stay as well (INV_X1 Y: 0.400 fF to the
substrate + 0.267 fF of couplings against 0.400 fF C-only); for internal nets
(a_34_395# ...) the couplings are not written at all and their substrate caps sum to the
couplings of the C-only run. This module does not guess which part is doubled: it takes
the C-only extraction as the authority on every net's capacitance (to the substrate and
to each other net) and the R+C extraction for the resistors and for where the
capacitance sits on a net's sub-nodes:
  * a coupling between nets N and M: the R+C couplings of the pair scaled to the C-only
    value; where the R+C run has none, one capacitor between the nets' anchor nodes (the
    port node, else the sub-node with the largest substrate capacitance);
  * N's capacitance to the substrate: N's R+C substrate capacitors scaled to the C-only
    value (or one at the anchor when the R+C run has none).
Nets of the R+C run are the groups of nodes joined by its resistors; each group must
carry one name (the part before the first '.'), equal to a C-only net name (less a
trailing '#'), and the transistors of the two runs must match one to one with the same
nets at every terminal. The bench (indep.py, gate_netcap) then compares every net's total
and every coupling of the netlist written here against the C-only run.

extract(cell, magdir, work) -> dict(netlist=path, nets=[...], pairs=[...], devices=n,
resistors=n, capacitors=n); raises SystemExit("FAIL ...") with the reason.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "": 1.0}


def num(s):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*",
                     s.strip(), re.I)
    if not m:
        raise ValueError(f"extract: not a number: {s!r}")
    return float(m.group(1)) * SCALE[(m.group(2) or "").lower()]


def read(text, cell):
    """The .subckt `cell` of a Magic netlist: ports, devices [(name, nodes, model, params)],
    R [(a, b, ohm)], C [(a, b, farad, floating)]."""
    lines, out = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        body, _, note = line.partition("$")
        f = body.split()
        if not f or f[0].startswith("*"):
            continue
        k = f[0].lower()
        if k == ".subckt" and f[1] == cell:
            out = dict(ports=[p for p in f[2:] if "=" not in p], dev=[], R=[], C=[])
        elif out is None:
            continue
        elif k == ".ends":
            break
        elif k[0] == "x":
            i = next((n for n, t in enumerate(f) if "=" in t), len(f))
            out["dev"].append((f[0], f[1:i - 1], f[i - 1], " ".join(f[i:])))
        elif k[0] == "r":
            out["R"].append((f[1], f[2], num(f[3])))
        elif k[0] == "c":
            out["C"].append((f[1], f[2], num(f[3]), "FLOATING" in note))
    if out is None:
        raise SystemExit(f"FAIL extract {cell}: no .subckt {cell} in Magic's netlist")
    return out


def net_name(node, rc):
    """C-only names end in '#' for internal nets; R+C sub-nodes are NAME.tN / NAME.nN."""
    return node.split(".")[0] if rc else node.rstrip("#")


def groups(rc):
    """R+C node -> net: the nodes joined by resistors, each group one name."""
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    nodes = set(rc["ports"])
    for _, nn, _, _ in rc["dev"]:
        nodes.update(nn)
    for a, b, *_ in rc["R"] + rc["C"]:
        nodes.update((a, b))
    for a, b, _ in rc["R"]:
        parent[find(a)] = find(b)
    comp = {}
    for n in sorted(nodes):
        comp.setdefault(find(n), []).append(n)
    net = {}
    for members in comp.values():
        names = sorted({net_name(n, True) for n in members})
        if len(names) != 1:
            raise SystemExit(f"FAIL extract: resistors join nodes of different nets {names} "
                             f"({members[:6]})")
        for n in members:
            net[n] = names[0]
    split = {}
    for n, nm in net.items():
        split.setdefault(nm, set()).add(find(n))
    bad = [nm for nm, roots in split.items() if len(roots) > 1]
    if bad:
        raise SystemExit(f"FAIL extract: nets {bad} fall apart into unconnected pieces in the "
                         "R+C netlist")
    return net


def extract(cell, magdir, work):
    magdir, work = Path(magdir).resolve(), Path(work).resolve()
    mag = magdir / f"{cell}.mag"
    if not mag.exists():
        raise SystemExit(f"FAIL extract {cell}: no layout {mag} (make mags)")
    w = work / cell
    w.mkdir(parents=True, exist_ok=True)
    for f in w.glob("*"):
        if f.suffix in (".ext", ".spice"):
            f.unlink()
    pdk = os.environ.get("PDK_ROOT", "")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                        str(HERE / "extract.tcl")], cwd=w, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True,
                       env=dict(os.environ, IND_CELL=cell, IND_MAG=str(magdir), IND_WORK=str(w)))
    log = r.stdout + r.stderr
    (w / "magic.log").write_text(log)
    cfile, rcf = w / f"{cell}.c.spice", w / f"{cell}.rc.spice"
    if not re.search(r"^IND_EXTRACT_OK %s$" % re.escape(cell), log, re.M) or \
            not cfile.exists() or not rcf.exists():
        err = [ln for ln in log.splitlines() if "rror" in ln]
        raise SystemExit(f"FAIL extract {cell}: no IND_EXTRACT_OK from Magic "
                         f"({'; '.join(err[-3:]) or 'no error text'}); log {w}/magic.log")
    co, rc = read(cfile.read_text(), cell), read(rcf.read_text(), cell)
    return merge(cell, co, rc, w / f"{cell}.spice")


def merge(cell, co, rc, out):
    """The netlist to simulate: R+C resistors and placement, C-only values (see the top)."""
    if sorted(co["ports"]) != sorted(rc["ports"]):
        raise SystemExit(f"FAIL extract {cell}: ports differ, C-only {co['ports']}, "
                         f"R+C {rc['ports']}")
    if not co["dev"] or len(co["dev"]) != len(rc["dev"]):
        raise SystemExit(f"FAIL extract {cell}: {len(co['dev'])} transistors C-only, "
                         f"{len(rc['dev'])} R+C")
    net = groups(rc)
    for (n1, t1, m1, p1), (n2, t2, m2, p2) in zip(co["dev"], rc["dev"]):
        a = [net_name(x, False) for x in t1]
        b = [net[x] for x in t2]
        if (m1, p1, a) != (m2, p2, b):
            raise SystemExit(f"FAIL extract {cell}: transistor {n1} differs between the runs: "
                             f"C-only {m1} {a} {p1}; R+C {m2} {b} {p2}")
    nets_co = {net_name(x, False) for _, t, _, _ in co["dev"] for x in t} | \
        {net_name(x, False) for a, b, _, _ in co["C"] for x in (a, b)} | set(co["ports"])
    nets_rc = set(net.values())
    if nets_co != nets_rc:
        raise SystemExit(f"FAIL extract {cell}: nets differ: only C-only {sorted(nets_co - nets_rc)}, "
                         f"only R+C {sorted(nets_rc - nets_co)}")
    floating_ends = [{net[a], net[b]} for a, b, v, f in rc["C"] if f]
    common = set.intersection(*floating_ends) if floating_ends else set()
    if len(common) != 1:
        raise SystemExit(f"FAIL extract {cell}: the R+C run's **FLOATING capacitors do not share "
                         f"one substrate net ({sorted(common)})")
    sub = common.pop()
    if sub not in rc["ports"]:
        raise SystemExit(f"FAIL extract {cell}: substrate net {sub} is not a port")

    def key(x, y):
        return tuple(sorted((x, y)))
    # C-only: pair capacitance (sub pairs are the nets' substrate capacitance)
    cpair = {}
    for a, b, v, _ in co["C"]:
        x, y = net_name(a, False), net_name(b, False)
        if x != y:
            cpair[key(x, y)] = cpair.get(key(x, y), 0.0) + v
    # R+C: capacitors by net pair
    rpair, same = {}, []
    for a, b, v, _ in rc["C"]:
        x, y = net[a], net[b]
        if x == y:
            same.append((a, b, v))
        else:
            rpair.setdefault(key(x, y), []).append((a, b, v))
    # anchors: the port node, else the sub-node with the most substrate capacitance
    subcap = {}
    for a, b, v, _ in rc["C"]:
        for n, o in ((a, b), (b, a)):
            if net[o] == sub and net[n] != sub:
                subcap[n] = subcap.get(n, 0.0) + v
    anchor = {}
    for nm in sorted(nets_rc):
        if nm in rc["ports"]:
            anchor[nm] = nm
        else:
            nodes = sorted(n for n in net if net[n] == nm)
            anchor[nm] = max(nodes, key=lambda n: (subcap.get(n, 0.0), n))
    caps = [(a, b, v) for a, b, v in same]
    for k in sorted(set(cpair) | set(rpair)):
        want = cpair.get(k, 0.0)
        have = rpair.get(k, [])
        tot = sum(v for _, _, v in have)
        if tot > 0:
            caps += [(a, b, v * want / tot) for a, b, v in have]
        elif want > 0:
            caps.append((anchor[k[0]], anchor[k[1]], want))
    # the report: per net, C-only total, R+C total as extracted, written total
    def totals(pairs):
        t = {}
        for (x, y), v in pairs.items():
            for n in (x, y):
                if n != sub:
                    t[n] = t.get(n, 0.0) + v
        return t
    raw = totals({k: sum(v for _, _, v in vs) for k, vs in rpair.items()})
    done_pairs = {}
    for a, b, v in caps:
        if net[a] != net[b]:
            done_pairs[key(net[a], net[b])] = done_pairs.get(key(net[a], net[b]), 0.0) + v
    written = totals(done_pairs)
    t_co = totals(cpair)
    nets = [dict(net=n, conly=t_co.get(n, 0.0), rc_raw=raw.get(n, 0.0),
                 written=written.get(n, 0.0), port=n in rc["ports"])
            for n in sorted(nets_rc - {sub})]
    pairs = [dict(pair=k, conly=cpair.get(k, 0.0), written=done_pairs.get(k, 0.0),
                  rc_raw=sum(v for _, _, v in rpair.get(k, [])))
             for k in sorted(set(cpair) | set(done_pairs))]
    # write: devices as extracted, resistors, capacitors, sorted (Magic's order varies by run)
    lines = [f"* {cell}: the independent bench's extraction (bench/ind/extract.py) of "
             f"{cell}.mag: R+C (extresist) resistors and placement,",
             "* capacitance per net and per net pair from the C-only run of the same extraction "
             "(extresist's double count removed).",
             f"* substrate net {sub}; per net: C-only total, R+C as extracted, written (fF)"]
    lines += [f"*   {d['net']}: {d['conly'] * 1e15:.5f} {d['rc_raw'] * 1e15:.5f} "
              f"{d['written'] * 1e15:.5f}" for d in nets]
    lines.append(f".subckt {cell} {' '.join(rc['ports'])}")
    for name, nn, model, params in rc["dev"]:
        lines.append(f"{name} {' '.join(nn)} {model} {params}")
    for i, (a, b, v) in enumerate(sorted((min(a, b), max(a, b), v) for a, b, v in rc["R"])):
        lines.append(f"R{i} {a} {b} {v:.6g}")
    for i, (a, b, v) in enumerate(sorted((min(a, b), max(a, b), v) for a, b, v in caps if v > 0)):
        lines.append(f"C{i} {a} {b} {v:.6g}")
    lines.append(f".ends {cell}")
    Path(out).write_text("\n".join(lines) + "\n")
    return dict(netlist=str(out), nets=nets, pairs=pairs, sub=sub, devices=len(rc["dev"]),
                resistors=len(rc["R"]), capacitors=sum(1 for c in caps if c[2] > 0))


def written_caps(path, cell):
    """Per net and per net pair capacitance of a written netlist, read back on its own
    (what the bench simulates; the gate compares this with the C-only run)."""
    d = read(Path(path).read_text(), cell)
    net = groups(d)
    pair = {}
    for a, b, v, _ in d["C"]:
        x, y = net[a], net[b]
        if x != y:
            k = tuple(sorted((x, y)))
            pair[k] = pair.get(k, 0.0) + v
    return pair


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--mag", default=str(HERE.parents[1] / "build" / "mag"))
    ap.add_argument("--work", default=str(HERE.parents[1] / "build" / "indep" / "pex"))
    a = ap.parse_args()
    sys.path.insert(0, str(HERE.parents[1] / "scripts"))
    import bractkit  # the kit guard (prints `nokit: ...`, exits 3)
    bractkit.require_kit()
    r = extract(a.cell, a.mag, a.work)
    print(f"IND_EXTRACT {a.cell}: {r['devices']} transistors, {r['resistors']} R, "
          f"{r['capacitors']} C, substrate {r['sub']} -> {r['netlist']}")
    for d in r["nets"]:
        print(f"  net {d['net']}: C-only {d['conly'] * 1e15:.5f} fF, R+C as extracted "
              f"{d['rc_raw'] * 1e15:.5f} fF ({(d['rc_raw'] - d['conly']) * 1e15:+.5f}), "
              f"written {d['written'] * 1e15:.5f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
