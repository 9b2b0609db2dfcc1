#!/usr/bin/env python3
"""Damage and edge cases of the synthesis checks (flow/synth.py, flow/equiv.py,
flow/gatesim.py), on copies of the mapped netlist build/synth/alu16.v (run flow/synth.py
first) written to build/synth/damage/ (gatesim work under build/flow/gatesim_damage/).

    synth_damage.py synth      the netlist judge and the cell-count gate; determinism
    synth_damage.py equiv      the equivalence against the RTL
    synth_damage.py gatesim    the gate-level simulation

Each case names the check's answer it expects: a damaged copy must fail for its reason
(the marker, and for a changed gate: the output bits it reports as different lie in the
fan-out cone of the changed gate, and there is at least one); a copy changed without
changing the function (a symmetric cell's inputs swapped) must pass. The instance changed
is the first of its cell in the netlist's order. One line per case `ok|BAD ...`, then
`SYNTH_DAMAGE n BAD b`; exit 1 when b > 0.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402
import gatesim  # noqa: E402
import synth  # noqa: E402
import vnet  # noqa: E402

PY = sys.executable
NETLIST = synth.OUT / f"{synth.TOP}.v"
DAMAGE = synth.OUT / "damage"
GS_WORK = ROOT / "build" / "flow" / "gatesim_damage"
CONST_RTL = ROOT / "tests" / "cases" / "block" / "const_out.v"


def base():
    if not NETLIST.exists():
        sys.exit(f"no {NETLIST}: run flow/synth.py first")
    text = NETLIST.read_text()
    return text, vnet.read(text)


def info():
    lib, names, _ = synth.target("ours")
    return synth.library(lib, names, synth.ties("ours"))[0]


def outputs_of(inf):
    return lambda cell: {inf[cell]["output"]} if cell in inf else set()


def first(mod, cell):
    return next(i for i in mod.instances if i.cell == cell)


def rewire(text, inst, pins, cell=None):
    """The netlist text with instance inst given the connections pins (and cell)."""
    new = vnet.Instance(cell or inst.cell, inst.name, pins, inst.start, inst.end)
    return vnet.replace(text, [(inst.start, inst.end, vnet.instance_text(new, pins))])


def swap(inst, p, q):
    pins = dict(inst.pins)
    pins[p], pins[q] = pins[q], pins[p]
    return pins


def gate_changes(text, mod):
    """(name, text, instance name, expect) of the netlist changes the equivalence and the
    simulation must judge: 'fail' with bits in the instance's cone, or 'pass'."""
    nand, aoi, oai = first(mod, "NAND2_X1"), first(mod, "AOI21_X1"), first(mod, "OAI21_X1")
    aoi22 = first(mod, "AOI22_X1")
    a, b, y = nand.pins["A"], nand.pins["B"], nand.pins["Y"]
    return [
        (f"NAND2_X1 {nand.name} replaced by AOI21_X1 wired A1=A A2=B B1=A (= !A)",
         rewire(text, nand, {"A1": a, "A2": b, "B1": a, "Y": y}, "AOI21_X1"), nand.name, "fail"),
        (f"AOI21_X1 {aoi.name} A1 and B1 swapped", rewire(text, aoi, swap(aoi, "A1", "B1")), aoi.name, "fail"),
        (f"OAI21_X1 {oai.name} A2 and B1 swapped", rewire(text, oai, swap(oai, "A2", "B1")), oai.name, "fail"),
        (f"AOI21_X1 {aoi.name} A1 and A2 swapped (same function)",
         rewire(text, aoi, swap(aoi, "A1", "A2")), aoi.name, "pass"),
        (f"OAI21_X1 {oai.name} A1 and A2 swapped (same function)",
         rewire(text, oai, swap(oai, "A1", "A2")), oai.name, "pass"),
        (f"NAND2_X1 {nand.name} A and B swapped (same function)",
         rewire(text, nand, swap(nand, "A", "B")), nand.name, "pass"),
        (f"AOI22_X1 {aoi22.name} A2 and B1 swapped", rewire(text, aoi22, swap(aoi22, "A2", "B1")),
         aoi22.name, "fail"),
    ]


def run(cmd):
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    return r.returncode, r.stdout


def write(name, text):
    DAMAGE.mkdir(parents=True, exist_ok=True)
    p = DAMAGE / f"{name}.v"
    p.write_text(text)
    return p


def judge_change(t, what, label, rc, out, marker_ok, bit_re, cone, expect):
    """A gate change's answer: pass expected -> rc 0 and marker_ok; fail expected -> rc != 0
    and the bits named by bit_re non-empty and inside the cone."""
    if expect == "pass":
        right = rc == 0 and marker_ok in out
        return t.add(right, f"{what} {label}: {'passes' if rc == 0 else 'FAILS'} (expected pass)"
                     + ("" if right else "\n" + out[-1500:]))
    bits = set(bit_re(out))
    outside = sorted(bits - set(cone))
    right = rc != 0 and bits and not outside
    say = f"{len(bits)} bits differ, {'all' if not outside else 'NOT all'} in the cone of {len(cone)}"
    if outside:
        say += f" (outside: {' '.join(outside)})"
    return t.add(right, f"{what} {label}: {'FAILS' if rc else 'passes'} (expected fail): {say}"
                 + ("" if right else "\n" + out[-1500:]))


# ---- synth ----

def suite_synth(t):
    text, mod = base()
    inf = info()
    for n, expect, tag in [(299, "fail", "OUT:below:min"), (300, "pass", "in:equal:min"),
                           (301, "pass", "in:above:min"), (449, "pass", "in:below:max"),
                           (450, "pass", "in:equal:max"), (451, "fail", "OUT:above:max")]:
        ok, why = synth.count_gate(n)
        right = ok == (expect == "pass") and tag in gates.tags(why)
        t.add(right, f"count gate {n} logic cells -> {'pass' if ok else 'fail'} (expected {expect} {tag}): {why}",
              ("count", tag))
    t.need([("count", x) for x in ("OUT:below:min", "in:equal:min", "in:equal:max", "OUT:above:max")],
           "synth_damage.py synth")
    # end to end: the netlist padded with inverters off an input (their outputs unread)
    total = sum(1 for i in mod.instances if i.cell in inf and not inf[i.cell].get("tie"))
    for extra, expect in [(synth.MAX_CELLS - total, "pass"), (synth.MAX_CELLS - total + 1, "fail")]:
        pad = "".join(f"  wire pad_{k}_;\n  INV_X1 pad_{k} (\n    .A(a[0]),\n    .Y(pad_{k}_)\n  );\n"
                      for k in range(extra))
        p = write(f"count_{total + extra}", text.replace("endmodule", pad + "endmodule", 1))
        rc, out = run([PY, "flow/synth.py", "--check", str(p)])
        right = (rc == 0 and "SYNTH_OK" in out) if expect == "pass" else \
            (rc != 0 and "SYNTH_COUNT" in out and "OUT:above:max" in out)
        t.add(right, f"netlist padded to {total + extra} cells with unread inverters: "
              f"{'passes' if rc == 0 else 'fails'} (expected {expect})" + ("" if right else "\n" + out[-1500:]))
    nand, inv = first(mod, "NAND2_X1"), first(mod, "INV_X1")
    other = next(i for i in mod.instances if i.cell == "INV_X1" and i is not inv)
    cases = [
        ("SYNTH_CELL", f"NAND2_X1 {nand.name} as the kit's sky130_fd_sc_hs__nand2_1",
         rewire(text, nand, dict(nand.pins), "sky130_fd_sc_hs__nand2_1")),
        ("SYNTH_ASSIGN", f"INV_X1 {inv.name} as an assign",
         vnet.replace(text, [(inv.start, inv.end, f"assign {inv.pins['Y']} = ~{inv.pins['A']};")])),
        ("SYNTH_CONST", f"NAND2_X1 {nand.name} B tied to 1'b1",
         rewire(text, nand, dict(nand.pins, B="1'b1"))),
        ("SYNTH_PIN", f"NAND2_X1 {nand.name} B left out",
         rewire(text, nand, {k: v for k, v in nand.pins.items() if k != "B"})),
        ("SYNTH_DRIVER", f"INV_X1 {inv.name} driving the net of INV_X1 {other.name}",
         rewire(text, inv, dict(inv.pins, Y=other.pins["Y"]))),
    ]
    for marker, what, damaged in cases:
        p = write(marker.lower(), damaged)
        rc, out = run([PY, "flow/synth.py", "--check", str(p)])
        right = rc != 0 and marker in out
        t.add(right, f"{what}: {'fails' if rc else 'passes'} (expected fail {marker})"
              + ("" if right else "\n" + out[-1500:]))
    rc, out = run([PY, "flow/synth.py", "--check", str(NETLIST)])
    t.add(rc == 0 and "SYNTH_OK" in out, f"the mapped netlist as built: {'passes' if rc == 0 else 'FAILS'} (expected pass)")
    added_cell(t)
    tie_rule(t)
    # determinism: a second run into another folder writes the same netlist
    again = synth.OUT / "again"
    rc, out = run([PY, "flow/synth.py", "--out", str(again)])
    same = rc == 0 and (again / NETLIST.name).read_bytes() == NETLIST.read_bytes()
    t.add(same, f"determinism: a second synthesis writes the same netlist ({'same' if same else 'DIFFERENT'})"
          + ("" if same else "\n" + out[-1500:]))


def liberty_group(text, name):
    """The text of a Liberty `cell ("name") { ... }` group, from its line to its brace."""
    i = text.index(f'cell ("{name}")')
    i = text.rindex("\n", 0, i) + 1
    depth, k = 0, text.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1] + "\n"
        k += 1


def added_cell(t):
    """A cell added to the library is offered to ABC with flow/ unchanged: a copy of the tree
    (flow/, scripts/, char/libparse.py, cells/, the tt Liberty, the RTL) gains NAND2_X9,
    NAND2_X1's schematic and Liberty group under another name at half its area; the copy's
    own flow/synth.py (byte for byte this one) must offer it (no dont_use) and ABC must
    choose it, and NAND2_X9 must appear in the cell-count line."""
    tree = DAMAGE / "added_cell"
    shutil.rmtree(tree, ignore_errors=True)
    for d in ("flow", "scripts", "cells"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("char/libparse.py", "tests/cases/block/alu16.v"):
        (tree / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, tree / f)
    (tree / "cells" / "NAND2_X9.spice").write_text(
        (ROOT / "cells" / "NAND2_X1.spice").read_text().replace("NAND2_X1", "NAND2_X9"))
    lib = (ROOT / "lib" / "bract__tt_025C_1v80.lib").read_text()
    group = liberty_group(lib, "NAND2_X1").replace('"NAND2_X1"', '"NAND2_X9"')
    area = float(re.search(r"^\s*area\s*:\s*([0-9.]+)", group, re.M).group(1))
    group = re.sub(r"^(\s*area\s*:\s*)[0-9.]+", lambda m: f"{m.group(1)}{area / 2:.4f}", group, count=1, flags=re.M)
    end = lib.rindex("}")
    (tree / "lib").mkdir(parents=True, exist_ok=True)
    (tree / "lib" / "bract__tt_025C_1v80.lib").write_text(lib[:end] + group + lib[end:])
    same = all((tree / "flow" / f.name).read_bytes() == f.read_bytes() for f in (ROOT / "flow").iterdir() if f.is_file())
    rc, out = run([PY, str(tree / "flow" / "synth.py"), "--out", str(tree / "out")])
    ys = tree / "out" / f"{synth.TOP}.ys"
    offered = ys.exists() and "-dont_use NAND2_X9" not in ys.read_text()
    m = re.search(r"^SYNTH_CELLS .* NAND2_X9 (\d+) ", out, re.M)
    used = int(m.group(1)) if m else 0
    right = same and rc == 0 and "SYNTH_OK" in out and offered and used > 0
    t.add(right, f"a cell added (NAND2_X9 in a copy of cells/ and the Liberty, flow/ "
          f"{'unchanged' if same else 'CHANGED'}): {'offered' if offered else 'NOT offered'}, "
          f"{used} instances chosen, synthesis {'passes' if rc == 0 else 'FAILS'} (expected offered, "
          f"chosen, pass)" + ("" if right else "\n" + out[-1500:]))


def tie_rule(t):
    """The constant outputs of tests/cases/block/const_out.v: with a tie cell of each value
    declared (scripts/cells.py) each reaches its port through one (the tie cells' instances,
    no SYNTH_CONST, no SYNTH_ASSIGN; the design is below the size rule, so SYNTH_COUNT is
    its one fault); with none, the constants are refused (SYNTH_ASSIGN)."""
    out_dir = DAMAGE / "const_out"
    rc, out = run([PY, "flow/synth.py", "--rtl", str(CONST_RTL), "--top", "const_out", "--out", str(out_dir)])
    tie = synth.ties("ours")
    faults = set(re.findall(r"^(SYNTH_[A-Z]+) ", out, re.M)) - {"SYNTH_CELLS", "SYNTH_TIME", "SYNTH_FAIL", "SYNTH_OK"}
    if 0 in tie and 1 in tie:
        net = (out_dir / "const_out.v").read_text() if (out_dir / "const_out.v").exists() else ""
        have = [c for c, _ in tie.values() if re.search(rf"^\s*{c}\s", net, re.M)]
        right = rc != 0 and faults == {"SYNTH_COUNT"} and len(have) == 2
        say = f"tie cells {' '.join(c for c, _ in tie.values())} declared: {' '.join(have) or 'none'} instantiated"
    else:
        # the buffer (insbuf) takes a constant output on its input: refused as a constant pin
        want = "SYNTH_CONST" if synth.buffer_cell() else "SYNTH_ASSIGN"
        right = rc != 0 and want in faults
        say = "no tie cell of each value declared: the constants refused"
    t.add(right, f"constant outputs ({CONST_RTL.name}), {say}; faults {' '.join(sorted(faults)) or 'none'} "
          f"(expected {'SYNTH_COUNT alone' if 0 in tie and 1 in tie else want})"
          + ("" if right else "\n" + out[-1500:]))


# ---- equiv ----

def eq_bits(out):
    m = re.search(r"EQUIV_FAIL \d+ of \d+ output bits differ from the RTL: (.*)", out)
    return m.group(1).split() if m else []


def suite_equiv(t):
    text, mod = base()
    inf = info()
    for k, (label, damaged, name, expect) in enumerate(gate_changes(text, mod)):
        p = write(f"equiv_{k}", damaged)
        rc, out = run([PY, "flow/equiv.py", str(p), "--work", str(DAMAGE / f"equiv_{k}")])
        cone = vnet.fanout_outputs(vnet.read(damaged), name, outputs_of(inf))
        judge_change(t, "equiv:", label, rc, out, "EQUIV_OK", eq_bits, cone, expect)
    nand = first(mod, "NAND2_X1")
    cases = [
        ("EQUIV_CELL", f"NAND2_X1 {nand.name} as the kit's sky130_fd_sc_hs__nand2_1",
         rewire(text, nand, dict(nand.pins), "sky130_fd_sc_hs__nand2_1"), "fail"),
        ("EQUIV_PORTS", "output nz renamed nz2",
         re.sub(r"\bnz\b", "nz2", text), "fail"),
        ("EQUIV_OK", "a TAP and a FILL4 instance without connections, supply inouts VPWR VGND on the top",
         re.sub(r"\);", ", VPWR, VGND);\n  inout VPWR;\n  inout VGND;", text, count=1)
         .replace("endmodule", "  TAP TAP_x ();\n  FILL4 FILLER_x ();\nendmodule", 1), "pass"),
    ]
    for k, (marker, what, damaged, expect) in enumerate(cases):
        p = write(f"equiv_c{k}", damaged)
        rc, out = run([PY, "flow/equiv.py", str(p), "--work", str(DAMAGE / f"equiv_c{k}")])
        right = (rc != 0) == (expect == "fail") and marker in out
        t.add(right, f"equiv: {what}: {'fails' if rc else 'passes'} (expected {expect} {marker})"
              + ("" if right else "\n" + out[-1500:]))
    rc, out = run([PY, "flow/equiv.py", str(NETLIST), "--work", str(DAMAGE / "equiv_base")])
    t.add(rc == 0 and "EQUIV_OK" in out, f"equiv: the mapped netlist as built: {'passes' if rc == 0 else 'FAILS'}")


# ---- gatesim ----

def gs_bits(out):
    return re.findall(r"^GATESIM_MISMATCH (\S+):", out, re.M)


def suite_gatesim(t):
    text, mod = base()
    inf = info()
    for k, (label, damaged, name, expect) in enumerate(gate_changes(text, mod)):
        if expect == "pass" and k > 3:
            continue            # one same-function case is enough here (each costs a simulation)
        p = write(f"gatesim_{k}", damaged)
        rc, out = run([PY, "flow/gatesim.py", str(p), "--work", str(GS_WORK / f"c{k}")])
        cone = vnet.fanout_outputs(vnet.read(damaged), name, outputs_of(inf))
        judge_change(t, "gatesim:", label, rc, out, "GATESIM_OK", gs_bits, cone, expect)
    # the judge on the trace of the mapped netlist: count, every bit, coverage
    n = gatesim.VECTORS
    ports, lines, faults = gatesim.simulate(NETLIST, synth.RTL, synth.TOP, gatesim.MODELS, n, gatesim.SEED,
                                            GS_WORK / "base")
    if faults:
        t.add(False, "gatesim: the mapped netlist did not simulate: " + " ".join(faults))
        return
    ok, msgs = gatesim.judge(lines, ports, n)
    t.add(ok, f"gatesim: the mapped netlist as built, {n} vectors: {'passes' if ok else 'FAILS'}"
          + ("" if ok else "\n" + "\n".join(msgs[:20])))
    names = gatesim.outbit_names(ports)

    def expect(label, lines2, marker, bits=None):
        ok2, m2 = gatesim.judge(lines2, ports, n)
        got = [m.split()[1].rstrip(":") for m in m2 if m.startswith("GATESIM_MISMATCH")]
        if marker is None:
            right = ok2
        else:
            right = not ok2 and any(m.startswith(marker) for m in m2) and (bits is None or got == bits)
        t.add(right, f"gatesim: {label}: {'passes' if ok2 else 'fails'} (expected "
              f"{'pass' if marker is None else 'fail ' + marker}) {m2[0] if m2 else ''}")

    expect(f"trace of {n - 1} vectors (the last one missing)", lines[:-1], "GATESIM_COUNT")
    expect(f"trace with vector {n - 2} twice", lines[:-1] + [lines[-2]], "GATESIM_COUNT")
    expect(f"trace of {n} vectors", lines, None)

    def with_bit(line, j, rtl=None, net=None):
        f = line.split()
        if rtl is not None:
            f[2] = f[2][:j] + rtl + f[2][j + 1:]
        if net is not None:
            f[3] = f[3][:j] + net + f[3][j + 1:]
        return " ".join(f)

    flips = {"0": "1", "1": "0"}
    for j, name in enumerate(names):
        last = lines[-1].split()
        # every bit on the last vector: the netlist's value flipped fails on that bit only
        expect(f"{name} flipped on vector {n - 1}",
               lines[:-1] + [with_bit(lines[-1], j, net=flips[last[3][j]])], "GATESIM_MISMATCH", [name])
        # coverage: the bit's RTL (and netlist) value forced to v on every vector but one: passes;
        # on every vector: fails
        for v in "01":
            w = flips[v]
            forced = [with_bit(x, j, v, v) for x in lines]
            one = forced[:-1] + [with_bit(lines[-1], j, w, w)]
            expect(f"{name} at {w} on exactly one vector", one, None)
            expect(f"{name} at {v} on every vector", forced, "GATESIM_COVERAGE")
    expect("an x on the netlist's first output bit", [with_bit(lines[0], 0, net="x")] + lines[1:],
           "GATESIM_MISMATCH", [names[0]])


def main():
    what = sys.argv[1:] or ["synth", "equiv", "gatesim"]
    t = gates.Tally("SYNTH_DAMAGE")
    for w in what:
        {"synth": suite_synth, "equiv": suite_equiv, "gatesim": suite_gatesim}[w](t)
    return t.end()


if __name__ == "__main__":
    sys.exit(main())
