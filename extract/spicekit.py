"""Helpers for the extraction area's ngspice benches (funcsim, compare).

Corners come from char/corners.toml; the run and the reading of the results
from scripts/spicerun.py (shared with bench/ind, not with char/).
"""
import sys
import tomllib

import bractkit
import spicenet
import spicerun

ROOT = bractkit.ROOT
CORNERS = ROOT / "char" / "corners.toml"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
END = "BENCH_END"


def model_lib():
    kit = bractkit.require_kit()
    return kit / "libs.tech" / "combined" / "sky130.lib.spice"


def corner_names():
    with open(CORNERS, "rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


def corner(name):
    """(model section, temperature C, vdd V) of a corner of char/corners.toml."""
    with open(CORNERS, "rb") as f:
        for c in tomllib.load(f)["corner"]:
            if c["name"] == name:
                return c["models"], float(c["temp_c"]), float(c["vdd"])
    sys.exit(f"FAIL: corner {name} not in {CORNERS}")


def subckt_ports(path, cell):
    sub = spicenet.subckts(path).get(cell)
    if sub is None:
        sys.exit(f"FAIL: no .subckt {cell} in {path}")
    return sub["ports"]


def run(deck, work, name, want):
    """Run the deck (it must `echo BENCH_END` last); {meas name: value} for `want`.
    Fails (exit) when a wanted measurement has no numeric value."""
    vals = spicerun.run(deck, work, name, END)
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
