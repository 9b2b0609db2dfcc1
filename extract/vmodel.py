"""Evaluate a cell's Verilog model with Icarus Verilog for given input vectors.

The truth comes from the model itself (lib/bract.v), not from a table kept
here: a testbench applies each vector, waits long past any specify delay,
and prints the outputs. Supply pins, if the model has them, are tied high
(VPWR, VPB) or low (VGND, VNB).
"""
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def ports(vfile, cell, work):
    """{port: 'input'|'output'|'inout'} of module `cell` after preprocessing."""
    Path(work).mkdir(parents=True, exist_ok=True)
    pre = Path(work) / "vmodel_pre.v"
    r = subprocess.run(["iverilog", "-E", "-o", str(pre), str(vfile)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not pre.exists():
        sys.exit(f"FAIL: iverilog -E {vfile}: {r.stderr.strip()[:300]}")
    text = _strip(pre.read_text())
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(cell), text, re.S)
    if not m:
        sys.exit(f"FAIL: no module {cell} in {vfile}")
    body = m.group(1)
    dirs = {}
    for d in re.finditer(r"\b(input|output|inout)\b([^;()]*?)(?=[;)]|\b(?:input|output|inout)\b)",
                         body):
        names = re.sub(r"\b(wire|reg|logic|supply0|supply1|tri)\b|\[[^\]]*\]", " ", d.group(2))
        for n in re.split(r"[\s,]+", names):
            if re.fullmatch(r"[A-Za-z_]\w*", n):
                dirs[n] = d.group(1)
    if not dirs:
        sys.exit(f"FAIL: module {cell} in {vfile} declares no ports")
    return dirs


def evaluate(vfile, cell, vectors, work):
    """Outputs of `cell` for each vector ({input: 0/1}) -> list of {output: '0'|'1'|'x'|'z'}."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    dirs = ports(vfile, cell, work)
    ins = [p for p, d in dirs.items() if d == "input" and p not in SUPPLIES]
    outs = [p for p, d in dirs.items() if d == "output"]
    if not outs:
        sys.exit(f"FAIL: module {cell} has no output")
    if vectors and sorted(vectors[0]) != sorted(ins):
        sys.exit(f"FAIL: model {cell} inputs {ins} != the vectors' inputs {sorted(vectors[0])}")
    conns = []
    decl = []
    for p in dirs:
        if p in SUPPLIES:
            decl.append(f"  {'supply1' if SUPPLIES[p] else 'supply0'} t_{p};")
        elif dirs[p] == "input":
            decl.append(f"  reg t_{p};")
        else:
            decl.append(f"  wire t_{p};")
        conns.append(f".{p}(t_{p})")
    steps = []
    for k, v in enumerate(vectors):
        steps.append("    " + " ".join(f"t_{p} = 1'b{v[p]};" for p in ins))
        steps.append("    #1000000;")
        fmt = " ".join(f"{o}=%b" for o in outs)
        steps.append(f'    $display("VEC {k} {fmt}", {", ".join("t_" + o for o in outs)});')
    tb = ("`timescale 1ns/1ps\nmodule bract_funcsim_tb;\n" + "\n".join(decl) +
          f"\n  {cell} dut({', '.join(conns)});\n  initial begin\n" + "\n".join(steps) +
          '\n    $display("VEC_END");\n    $finish;\n  end\nendmodule\n')
    tbf = work / f"tb_{cell}.v"
    tbf.write_text(tb)
    exe = work / f"tb_{cell}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbf), str(vfile)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"FAIL: iverilog on the {cell} model: {r.stderr.strip()[:400]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    if "VEC_END" not in r.stdout:
        sys.exit(f"FAIL: vvp on the {cell} model did not finish: {r.stderr.strip()[:300]}")
    res = [None] * len(vectors)
    for m in re.finditer(r"^VEC (\d+) (.*)$", r.stdout, re.M):
        res[int(m.group(1))] = dict(kv.split("=") for kv in m.group(2).split())
    if any(x is None for x in res):
        sys.exit(f"FAIL: vvp printed {sum(x is not None for x in res)} of {len(vectors)} vectors")
    return ins, outs, res
