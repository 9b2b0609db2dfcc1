"""Helpers for the extraction area's ngspice benches (funcsim, report).

Not shared with char/ (the characterizer) nor with bench/ind/ (the
independent bench): each keeps its own deck writer and reader.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import bractkit

ROOT = bractkit.ROOT
CORNERS = ROOT / "char" / "corners.toml"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def model_lib():
    kit = bractkit.require_kit()
    return kit / "libs.tech" / "combined" / "sky130.lib.spice"


def corner(name, path=CORNERS):
    """(process section, temperature C, vdd V) of a corner of char/corners.toml."""
    if not Path(path).exists():
        sys.exit(f"FAIL: {path} does not exist (the characterization area writes it)")
    with open(path, "rb") as f:
        data = tomllib.load(f)

    def find(d):
        if isinstance(d, dict):
            if name in d and isinstance(d[name], dict):
                return d[name]
            for v in d.values():
                r = find(v)
                if r is not None:
                    return r
        if isinstance(d, list):
            for v in d:
                if isinstance(v, dict) and v.get("name") == name:
                    return v
        return None

    c = find(data)
    if c is None:
        sys.exit(f"FAIL: corner {name} not in {path}")

    def pick(*keys):
        for k in keys:
            if k in c:
                return c[k]
        sys.exit(f"FAIL: corner {name} in {path} has none of {keys}")

    return (str(pick("process", "model", "models", "section", "lib")),
            float(pick("temp", "temperature", "temp_c")),
            float(pick("vdd", "voltage", "supply", "vdd_v")))


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return [p for p in f[2:] if "=" not in p]
    sys.exit(f"FAIL: no .subckt {cell} in {path}")


def run(deck, work, name, want):
    """Run `ngspice -b` on deck text; return {meas name: value} for `want`.

    Fails (exit) when the END marker is missing or a wanted measurement has
    no numeric value, printing the ngspice lines that say why.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, env=env,
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    (work / f"{name}.out").write_text(out)
    if "BENCH_END" not in out:
        bad = [l for l in out.splitlines() if re.search(r"rror|fatal|abort", l, re.I)]
        sys.exit(f"FAIL {name}: ngspice did not reach the end marker "
                 f"({'; '.join(bad[:4]) or 'exit %d' % r.returncode}); see {work}/{name}.out")
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+(%s)" % NUM, out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    missing = [w for w in want if w.lower() not in vals]
    if missing:
        sys.exit(f"FAIL {name}: measurements without a value: {missing[:6]} "
                 f"(see {work}/{name}.out)")
    return {w: vals[w.lower()] for w in want}


def header(title, process, temp):
    return (f"* {title}\n"
            f".lib {model_lib()} {process}\n"
            f".temp {temp:g}\n"
            f".option nomod\n")
