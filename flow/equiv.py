#!/usr/bin/env python3
"""Formal equivalence of a mapped (or routed) netlist against the RTL.

    equiv.py [NETLIST] [--target ours|hs] [--rtl FILE --top NAME] [--work DIR]

NETLIST defaults to build/synth/alu16.v (ours) or build/synth/alu16_hs.v (hs). The cells'
functions come from the target's Liberty (Yosys read_liberty builds each cell from its
`function`); lib/bract.v carries the same functions (char/check_verilog.py checks that)
and is what flow/gatesim.py simulates.

Before the proof (python, on the netlist text):
  EQUIV_CELL   an instance of a cell that is neither one of the target's logic or tie cells
               (flow/synth.py target(), ties()) nor a physical-only cell without connections
               (TAP, FILL*; hs tap/fill/decap)
  EQUIV_PORTS  the netlist's ports differ from the RTL's in name, direction or width
               (supply inouts VPWR VGND VPB VNB connected to no instance pin are dropped:
               OpenROAD's write_verilog lists them on the top module)
The proof (Yosys): miter -equiv of the RTL (gold) and the netlist (gate), then
  sat -prove trigger 0          the whole miter, SAT: complete for a combinational block
  sat -prove gold_X[i] gate_X[i]   every output bit on its own, to name the bits that differ
EQUIV_OK when every bit is proven (and the whole miter is); else EQUIV_FAIL with the bits
that differ and the solver's counterexample (inputs, and gold / gate of those outputs).
Exit 0 only on EQUIV_OK.
"""
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import synth  # noqa: E402
import vnet  # noqa: E402


def yosys(script, log, timeout=600):
    """Run a Yosys script (text); (exit status, log text)."""
    log = Path(log)
    ys = log.with_suffix(".ys")
    ys.write_text(script)
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(ys)], env=dict(os.environ, TMPDIR="/tmp"),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    text = log.read_text() if log.exists() else ""
    return r.returncode, text + r.stdout


def rtl_ports(rtl, top, work):
    """[(name, direction, width)] of the RTL top, in order, from Yosys's JSON."""
    js = Path(work) / "rtl_ports.json"
    rc, log = yosys(f"read_verilog {rtl}\nhierarchy -check -top {top}\nproc\nwrite_json {js}\n",
                    Path(work) / "rtl_ports.log")
    if rc != 0:
        raise SystemExit(f"EQUIV_READ the RTL {rtl} was not read:\n{log[-2000:]}")
    mod = json.loads(js.read_text())["modules"][top]
    out = []
    for name, p in mod["ports"].items():
        nn = mod["netnames"].get(name, {})
        if nn.get("offset", 0) != 0 or nn.get("upto", 0):
            raise SystemExit(f"EQUIV_READ RTL port {name}: only [N-1:0] ports are handled")
        out.append((name, p["direction"], len(p["bits"])))
    return out


def bitnames(ports, direction):
    """Bit names, LSB first per port, for the ports of a direction."""
    return [(n, i, f"{n}[{i}]" if w > 1 else n) for n, d, w in ports if d == direction for i in range(w)]


def normalise(mod, text, logic, phys, info):
    """(faults, text of the netlist as the proof reads it): physical-only instances and
    unconnected supply ports removed, the module renamed `gate`."""
    faults, edits = [], []
    used = set()
    for inst in mod.instances:
        if inst.cell in logic:
            for p in inst.pins:
                if p not in info[inst.cell]["pins"]:
                    faults.append(f"EQUIV_CELL {inst.name} ({inst.cell}) has no pin {p}")
            used |= {vnet.norm(n) for n in inst.pins.values()}
        elif any(fnmatch.fnmatchcase(inst.cell, g) for g in phys):
            if any(n.strip() for n in inst.pins.values()):
                faults.append(f"EQUIV_CELL physical {inst.name} ({inst.cell}) has connections")
            edits.append((inst.start, inst.end, ""))
        else:
            faults.append(f"EQUIV_CELL {inst.name}: {inst.cell} is not one of {' '.join(logic)} "
                          f"nor a physical-only cell")
    for lhs, rhs in mod.assigns:
        used |= {vnet.norm(lhs), vnet.norm(rhs)}
    drop = [p for p in mod.ports if p in vnet.SUPPLIES and mod.dirs[p] == "inout" and p not in used]
    out = vnet.replace(text, edits)
    for p in drop:
        out = re.sub(r"\binout\s+" + p + r"\s*;", "", out)
        out = re.sub(r"\bwire\s+" + p + r"\s*;", "", out)
        out = re.sub(r"(\(|,)\s*" + p + r"\s*(?=,|\))", r"\1", out, count=1)
        out = re.sub(r",\s*\)", ")", out, count=1)
        out = re.sub(r"\(\s*,", "(", out, count=1)
    out = re.sub(r"\bmodule\s+" + re.escape(mod.name) + r"\b", "module gate", out, count=1)
    return faults, out, [p for p in mod.ports if p not in drop]


SHOW = re.compile(r"^\s*\\(\S+)\s+\S+\s+\S+\s+([01xXzZ-]+)\s*$")


def table(text):
    """{signal: bit string MSB first} from a `sat -show-*` table."""
    return {m.group(1): m.group(2) for m in map(SHOW.match, text.splitlines()) if m}


def verdict(text):
    if "SAT proof finished - no model found: SUCCESS" in text:
        return True
    if "SAT proof finished - model found: FAIL" in text:
        return False
    return None


def run(netlist, tname, rtl, top, work):
    t0 = time.time()
    lib, logic, _ = synth.target(tname)
    if not lib.exists():
        synth.nokit(lib)
    logic = synth.unique(logic + [c for c, _ in synth.ties(tname).values()])
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    info = vnet.liberty_cells(lib, logic)
    text = Path(netlist).read_text()
    try:
        mod = vnet.read(text)
    except vnet.NetlistError as e:
        print(f"EQUIV_READ {netlist}: {e}")
        return 1
    faults, gate_text, gate_ports = normalise(mod, text, logic, synth.physical(tname), info)
    ports = rtl_ports(rtl, top, work)
    want = {(n, d, w) for n, d, w in ports}
    have = set()
    for p in gate_ports:
        w = mod.widths.get(p)
        have.add((p, mod.dirs[p], 1 if w is None else abs(w[0] - w[1]) + 1))
    for p in sorted(want - have):
        faults.append(f"EQUIV_PORTS RTL port {p[0]} ({p[1]}, {p[2]} bits) not in the netlist as such")
    for p in sorted(have - want):
        faults.append(f"EQUIV_PORTS netlist port {p[0]} ({p[1]}, {p[2]} bits) not in the RTL as such")
    if mod.name != top:
        faults.append(f"EQUIV_PORTS module {mod.name}, the RTL top is {top}")
    if faults:
        for f in faults:
            print(f)
        print(f"EQUIV_FAIL {len(faults)} faults before the proof: {netlist}")
        return 1
    gate_v = work / "gate.v"
    gate_v.write_text(gate_text)
    outs = bitnames(ports, "output")
    ins = [n for n, d, w in ports if d == "input"]
    lines = [
        f"read_verilog {rtl}", f"hierarchy -check -top {top}", "proc", "flatten", "opt_clean",
        f"rename {top} gold",
        f"read_liberty -ignore_miss_func {lib}",
        f"read_verilog {gate_v}",
        "miter -equiv -flatten -make_outputs gold gate miter",
        "hierarchy -check -top miter",
        # nothing but Yosys's own gates left after flattening: every cell had its function
        "select -assert-none miter/t:* miter/t:$* %d",
        f"tee -q -o {work}/trigger.txt sat -prove trigger 0 -show-inputs -show-outputs miter",
    ]
    for k, (n, i, _) in enumerate(outs):
        lines.append(f"tee -q -o {work}/bit{k}.txt sat -prove gold_{n}[{i}] gate_{n}[{i}] miter")
    rc, log = yosys("\n".join(lines) + "\n", work / "equiv.log")
    if rc != 0:
        print(log[-3000:])
        print(f"EQUIV_FAIL yosys exit {rc} (log {work}/equiv.log)")
        return 1
    whole = verdict((work / "trigger.txt").read_text())
    bad, unknown = [], []
    for k, (n, i, name) in enumerate(outs):
        v = verdict((work / f"bit{k}.txt").read_text())
        if v is None:
            unknown.append(name)
        elif not v:
            bad.append(name)
    dt = time.time() - t0
    if whole is None or unknown or whole != (not bad):
        print(f"EQUIV_FAIL no clear answer: miter {whole}, bits unanswered {unknown}, bits differing {bad}")
        return 1
    cells = sum(1 for i in mod.instances if i.cell in logic)
    if whole:
        print(f"EQUIV_OK {netlist}: {len(outs)} output bits of {top} proven equal to the RTL "
              f"({cells} logic cells, {tname}) in {dt:.2f} s")
        return 0
    tab = table((work / "trigger.txt").read_text())
    cex = " ".join(f"{n}={tab.get('in_' + n, '?')}" for n in ins)
    diff = []
    for n, d, w in ports:
        if d == "output" and tab.get("gold_" + n) != tab.get("gate_" + n):
            diff.append(f"{n} gold {tab.get('gold_' + n)} gate {tab.get('gate_' + n)}")
    print(f"EQUIV_FAIL {len(bad)} of {len(outs)} output bits differ from the RTL: {' '.join(bad)}")
    print(f"EQUIV_CEX {cex} :: {'; '.join(diff)}")
    return 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--target", default="ours", choices=["ours", "hs"])
    ap.add_argument("--rtl", default=str(synth.RTL))
    ap.add_argument("--top", default=synth.TOP)
    ap.add_argument("--work")
    a = ap.parse_args()
    netlist = Path(a.netlist or synth.OUT / f"{a.top}{synth.target(a.target)[2]}.v").resolve()
    work = Path(a.work) if a.work else synth.OUT / "equiv" / netlist.stem
    return run(netlist, a.target, Path(a.rtl).resolve(), a.top, work.resolve())


if __name__ == "__main__":
    sys.exit(main())
