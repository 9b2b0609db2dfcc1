#!/usr/bin/env python3
"""Gate-level simulation of a netlist against the RTL, output by output, vector by vector.

    gatesim.py [NETLIST] [--rtl FILE --top NAME] [--models FILE] [--vectors N] [--seed S]
               [--work DIR]

NETLIST defaults to the routed block, build/flow/alu16_routed.v (OpenROAD's write_verilog);
the mapped netlist build/synth/alu16.v is simulated the same way. Icarus simulates the RTL
and the netlist (its module renamed <top>__gate, cells from lib/bract.v, zero delay: the
models' specify paths are not enabled) side by side on N vectors (default 2000) drawn from
random.Random(seed) (default 1): for alu16 a fixed mix per vector index (uniform; a = b;
a, b a few apart; the corner values 0, 1, 0x7fff, 0x8000, 0x8001, 0xffff; results with
their highest one at each position, by add and by subtract; a and b of opposite signs),
for crcchk a mix as well (uniform; exp the CRC the step computes, or that CRC with one bit
flipped; sum_in that makes the sum 0xffff; len_in at, next to and over max_len, and 255), for
another top uniform. The trace (one line per vector: index, inputs, RTL outputs,
netlist outputs) is judged by judge():
  GATESIM_COUNT     the trace does not hold vectors 0 .. N-1, each once, in order
  GATESIM_MISMATCH  an output bit differs (x or z counts as a difference) on some vector:
                    the bit, how many vectors, the first one with its inputs
  GATESIM_COVERAGE  an output bit of the RTL that never takes the value 0, or never 1, on
                    the vectors: a netlist stuck there would pass unseen. An output bit the
                    netlist drives straight from a tie cell (the library's, scripts/cells.py)
                    holds a constant by design: it is named on a GATESIM_CONSTANT line and
                    not asked to take both values; it is still compared on every vector
  GATESIM_PORTS     the netlist's ports (supply inouts aside) differ from the RTL's
GATESIM_OK otherwise; exit 0 only then. Physical cells (TAP, FILL*) have empty modules in
lib/bract.v; a netlist whose instances connect supply pins is compiled with
USE_POWER_PINS.
"""
import argparse
import random
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import equiv  # noqa: E402
import synth  # noqa: E402
import vnet  # noqa: E402

MODELS = ROOT / "lib" / "bract.v"
VECTORS = 2000
SEED = 1


def routed_default(top):
    return ROOT / "build" / "flow" / f"{top}_routed.v"


# ---- vectors ----

def vectors_alu16(rng, n):
    """(a, b, sub, sgn) per vector, by index class."""
    corners = [0x0000, 0x0001, 0x7FFF, 0x8000, 0x8001, 0xFFFF]
    out = []
    for i in range(n):
        c = i % 8
        a, b = rng.getrandbits(16), rng.getrandbits(16)
        sub, sgn = rng.getrandbits(1), rng.getrandbits(1)
        if c == 2:
            b = a
        elif c == 3:
            b = (a + rng.choice([-3, -2, -1, 1, 2, 3])) & 0xFFFF
        elif c == 4:
            pick = corners + [a]
            a, b = rng.choice(pick), rng.choice(pick)
        elif c in (5, 6):
            k = (i // 8) % 17                      # the result's highest one; 16: zero
            t = 0 if k == 16 else (1 << k) | (rng.getrandbits(k) if k else 0)
            if c == 5:
                a, b, sub = t, 0, 0
            else:
                b, sub = (a - t) & 0xFFFF, 1
        elif c == 7:
            b = (b & 0x7FFF) | ((~a) & 0x8000)
        out.append({"a": a, "b": b, "sub": sub, "sgn": sgn})
    return out


def crc16(crc, d):
    """CRC-16/CCITT (0x1021, MSB first) of crc advanced by the byte d."""
    for i in range(7, -1, -1):
        fb = ((crc >> 15) ^ (d >> i)) & 1
        crc = ((crc << 1) & 0xFFFF) ^ (0x1021 if fb else 0)
    return crc


def vectors_crcchk(rng, n, ins):
    """{port: value} per vector, by index class."""
    out = []
    for i in range(n):
        c = i % 6
        v = {p: rng.getrandbits(w) for p, _, w in ins}
        if c == 1:
            v["exp"] = crc16(v["crc_in"], v["d"])
        elif c == 2:
            v["exp"] = crc16(v["crc_in"], v["d"]) ^ (1 << rng.randrange(16))
        elif c == 3:
            w = (v["d"] << 8) if v["hi"] else v["d"]
            v["sum_in"] = 0xFFFF - w
        elif c == 4:
            v["max_len"] = (v["len_in"] + rng.choice([-1, 0, 1])) & 0xFF
        elif c == 5:
            v["len_in"] = 0xFF
        out.append(v)
    return out


def vectors(top, ins, seed, n):
    """[{input port: value}] for n vectors."""
    rng = random.Random(seed)
    if top == "alu16" and [(p, w) for p, _, w in ins] == [("a", 16), ("b", 16), ("sub", 1), ("sgn", 1)]:
        return vectors_alu16(rng, n)
    if top == "crcchk" and {("d", 8), ("hi", 1), ("crc_in", 16), ("sum_in", 16), ("exp", 16), ("len_in", 8),
                            ("max_len", 8)} <= {(p, w) for p, _, w in ins}:
        return vectors_crcchk(rng, n, ins)
    return [{p: rng.getrandbits(w) for p, _, w in ins} for _ in range(n)]


# ---- the testbench ----

def testbench(top, ports, n, vec_file, trace_file):
    ins = [(p, w) for p, d, w in ports if d == "input"]
    outs = [(p, w) for p, d, w in ports if d == "output"]
    iw = sum(w for _, w in ins)
    ow = sum(w for _, w in outs)
    rng = lambda w: f"[{w - 1}:0] " if w > 1 else ""  # noqa: E731
    lines = ["`timescale 1ns / 1ps", "module gatesim_tb;",
             f"  reg [{iw - 1}:0] vec [0:{n - 1}];"]
    lines += [f"  reg {rng(w)}{p};" for p, w in ins]
    lines += [f"  wire {rng(w)}rtl_{p};\n  wire {rng(w)}net_{p};" for p, w in outs]
    conn = lambda pre: ", ".join([f".{p}({p})" for p, _ in ins] + [f".{p}({pre}{p})" for p, _ in outs])  # noqa: E731
    lines += [f"  {top} rtl ({conn('rtl_')});", f"  {top}__gate net ({conn('net_')});"]
    cat = lambda pre: "{" + ", ".join(f"{pre}{p}" for p, _ in outs) + "}"  # noqa: E731
    lines += [
        "  integer i, fd;",
        "  initial begin",
        f'    $readmemh("{vec_file}", vec);',
        f'    fd = $fopen("{trace_file}", "w");',
        f"    for (i = 0; i < {n}; i = i + 1) begin",
        "      {" + ", ".join(p for p, _ in ins) + "} = vec[i];",
        "      #10;",
        f'      $fdisplay(fd, "%0d %h %b %b", i, vec[i], {cat("rtl_")}, {cat("net_")});',
        "    end",
        "    $fclose(fd);",
        "    $finish;",
        "  end",
        "endmodule",
    ]
    assert ow > 0
    return "\n".join(lines) + "\n"


# ---- the judge ----

def outbit_names(ports):
    """Output bit names in trace order (MSB first within a port, ports in order)."""
    return [f"{p}[{i}]" if w > 1 else p for p, d, w in ports if d == "output" for i in range(w - 1, -1, -1)]


def judge(lines, ports, n, constant=()):
    """The trace lines against the count n: (ok, [message]); constant: the output bits driven
    straight from a tie cell (tie_bits()), not asked to take both values."""
    names = outbit_names(ports)
    ins = [(p, w) for p, d, w in ports if d == "input"]
    msgs = []
    rows = []
    for k, line in enumerate(lines):
        f = line.split()
        if len(f) != 4 or not f[0].isdigit() or len(f[2]) != len(names) or len(f[3]) != len(names):
            msgs.append(f"GATESIM_COUNT trace line {k + 1} not read: {line.strip()[:80]!r}")
            return False, msgs
        rows.append((int(f[0]), f[1], f[2], f[3]))
    idx = [r[0] for r in rows]
    if idx != list(range(n)):
        missing = sorted(set(range(n)) - set(idx))
        msgs.append(f"GATESIM_COUNT trace holds {len(idx)} vectors, expected {n} (0 .. {n - 1} in order)"
                    + (f"; missing from {missing[0]}" if missing else ""))
        return False, msgs
    bad = {}
    seen0, seen1 = [0] * len(names), [0] * len(names)
    for i, vin, rtl, net in rows:
        for j, (g, q) in enumerate(zip(rtl, net)):
            seen0[j] += g == "0"
            seen1[j] += g == "1"
            if g not in "01" or q != g:
                bad.setdefault(j, []).append((i, vin, g, q))
    iw = sum(w for _, w in ins)
    for j, hits in sorted(bad.items()):
        i, vin, g, q = hits[0]
        v = int(vin, 16) if re.fullmatch(r"[0-9a-fA-F]+", vin) else None
        say = []
        pos = iw
        for p, w in ins:
            pos -= w
            say.append(f"{p}=" + (f"0x{(v >> pos) & ((1 << w) - 1):x}" if v is not None else vin))
        msgs.append(f"GATESIM_MISMATCH {names[j]}: {len(hits)} of {n} vectors, first vector {i} "
                    f"({' '.join(say)}): RTL {g} netlist {q}")
    for j, name in enumerate(names):
        if name in constant:
            msgs.append(f"GATESIM_CONSTANT {name}: driven by a tie cell; the RTL output is 0 on "
                        f"{seen0[j]} and 1 on {seen1[j]} of {n} vectors")
            continue
        if not seen0[j] or not seen1[j]:
            msgs.append(f"GATESIM_COVERAGE {name}: the RTL output is 0 on {seen0[j]} and 1 on "
                        f"{seen1[j]} of {n} vectors")
    return not [m for m in msgs if not m.startswith("GATESIM_CONSTANT ")], msgs


def tie_bits(netlist):
    """Output bits (trace names) driven straight from a tie cell of the library."""
    import cells
    ties = {c.name: c.output for c in cells.declared() if c.tie}
    mod = vnet.read(Path(netlist).read_text())
    outs = set(vnet.port_bits(mod, ("output",)))
    got = set()
    for inst in mod.instances:
        if inst.cell in ties and inst.pins.get(ties[inst.cell], "").strip():
            b = vnet.norm(inst.pins[ties[inst.cell]])
            if b in outs:
                got.add(b)
    return {re.sub(r"\s+", "", b) for b in got}


# ---- running ----

def prepare(netlist, top, ports):
    """(faults, netlist text with the module renamed, whether supply pins are connected)."""
    text = Path(netlist).read_text()
    try:
        mod = vnet.read(text)
    except vnet.NetlistError as e:
        return [f"GATESIM_PORTS netlist not read: {e}"], None, False
    faults = []
    if mod.name != top:
        faults.append(f"GATESIM_PORTS module {mod.name}, the RTL top is {top}")
    power = any(p in vnet.SUPPLIES for i in mod.instances for p in i.pins)
    have = set()
    for p in mod.ports:
        if p in vnet.SUPPLIES and mod.dirs[p] == "inout":
            continue
        w = mod.widths.get(p)
        have.add((p, mod.dirs[p], 1 if w is None else abs(w[0] - w[1]) + 1))
    want = set(ports)
    for p in sorted(want - have):
        faults.append(f"GATESIM_PORTS RTL port {p[0]} ({p[1]}, {p[2]} bits) not in the netlist as such")
    for p in sorted(have - want):
        faults.append(f"GATESIM_PORTS netlist port {p[0]} ({p[1]}, {p[2]} bits) not in the RTL as such")
    renamed = re.sub(r"\bmodule\s+" + re.escape(mod.name) + r"\b", f"module {top}__gate", text, count=1)
    return faults, renamed, power


def simulate(netlist, rtl, top, models, n, seed, work):
    """Build and run the bench; (ports, trace lines) or SystemExit-style faults list."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ports = equiv.rtl_ports(rtl, top, work)
    faults, gate_text, power = prepare(netlist, top, ports)
    if faults:
        return ports, None, faults
    (work / "gate.v").write_text(gate_text)
    ins = [(p, d, w) for p, d, w in ports if d == "input"]
    vecs = vectors(top, ins, seed, n)
    iw = sum(w for _, _, w in ins)
    with open(work / "vectors.hex", "w") as f:
        for v in vecs:
            word = 0
            for p, _, w in ins:
                word = (word << w) | v[p]
            f.write(f"{word:0{(iw + 3) // 4}x}\n")
    (work / "tb.v").write_text(testbench(top, ports, n, "vectors.hex", "trace.txt"))
    trace = work / "trace.txt"
    if trace.exists():
        trace.unlink()
    cmd = ["iverilog", "-g2005", "-o", "sim.vvp", "-s", "gatesim_tb"] + (["-DUSE_POWER_PINS"] if power else []) \
        + ["tb.v", str(rtl), "gate.v", str(models)]
    r = subprocess.run(cmd, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (work / "iverilog.log").write_text(r.stdout)
    if r.returncode != 0:
        return ports, None, [f"GATESIM_FAIL iverilog exit {r.returncode}:\n{r.stdout[-2000:]}"]
    r = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=600)
    (work / "vvp.log").write_text(r.stdout)
    if r.returncode != 0 or not trace.exists():
        return ports, None, [f"GATESIM_FAIL vvp exit {r.returncode}:\n{r.stdout[-2000:]}"]
    return ports, trace.read_text().splitlines(), []


def run(netlist, rtl, top, models, n, seed, work):
    t0 = time.time()
    if not Path(netlist).exists():
        print(f"GATESIM_FAIL no netlist {netlist}")
        return 1
    ports, lines, faults = simulate(netlist, rtl, top, models, n, seed, work)
    if faults:
        for f in faults:
            print(f)
        print(f"GATESIM_FAIL {netlist}")
        return 1
    ok, msgs = judge(lines, ports, n, tie_bits(netlist))
    for m in msgs:
        print(m)
    nb = len(outbit_names(ports))
    if ok:
        nc = sum(m.startswith("GATESIM_CONSTANT ") for m in msgs)
        print(f"GATESIM_OK {netlist}: {n} vectors (seed {seed}), {nb} output bits equal to the RTL on "
              f"every vector, each bit seen at 0 and 1" + (f" but the {nc} tie-cell outputs" if nc else "")
              + f", {time.time() - t0:.2f} s")
        return 0
    print(f"GATESIM_FAIL {netlist}")
    return 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--rtl", default=str(synth.RTL))
    ap.add_argument("--top", default=synth.TOP)
    ap.add_argument("--models", default=str(MODELS))
    ap.add_argument("--vectors", type=int, default=VECTORS)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--work")
    a = ap.parse_args()
    netlist = Path(a.netlist).resolve() if a.netlist else routed_default(a.top)
    work = Path(a.work) if a.work else ROOT / "build" / "flow" / "gatesim" / netlist.stem
    return run(netlist, Path(a.rtl).resolve(), a.top, Path(a.models).resolve(), a.vectors, a.seed,
               work.resolve())


if __name__ == "__main__":
    sys.exit(main())
