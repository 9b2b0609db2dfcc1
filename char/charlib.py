"""Shared pieces of the Bract characterizer: corners, cells, number format.

Read by characterize.py (simulation), liberty.py (writer), verilog.py and the
checks.  Corner values come only from char/corners.toml.
"""
import math
import os
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "char" / "corners.toml"

# Logic cells: pins and function.  The characterizer checks the function
# against a DC simulation of the netlist before it characterizes anything.
LOGIC = {
    "INV_X1": {
        "inputs": ["A"],
        "output": "Y",
        "function": "!A",
        "sense": "negative_unate",
    },
}
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]


def config():
    with open(os.environ.get("BRACT_CORNERS", CORNERS), "rb") as f:
        return tomllib.load(f)


def corner(name):
    for c in config()["corner"]:
        if c["name"] == name:
            return c
    sys.exit(f"char: no corner {name!r} in {CORNERS}")


def num(v, sig=7):
    """A float as a plain decimal with `sig` significant digits (no exponent).

    Deterministic: the same float always gives the same text.
    """
    if v == 0 or not math.isfinite(v):
        if not math.isfinite(v):
            raise ValueError(f"not a finite number: {v}")
        return "0.0"
    d = Decimal(format(v, f".{sig - 1}e")).normalize()
    s = format(d, "f")
    if "." not in s:
        s += ".0"
    return s


def lef_sizes(path):
    """{macro: (width, height)} from the MACRO ... SIZE w BY h lines of a LEF."""
    sizes, cur = {}, None
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "MACRO":
            cur = t[1]
        elif cur and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
            sizes[cur] = (float(t[1]), float(t[3].rstrip(";")))
        elif cur and len(t) >= 2 and t[0] == "END" and t[1] == cur:
            cur = None
    return sizes


def subckt_ports(netlist, cell):
    """Port names of `.subckt cell ...` in a SPICE file (continuation lines too)."""
    text = Path(netlist).read_text()
    lines, buf = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and buf is not None:
            buf += " " + raw[1:]
            continue
        if buf is not None:
            lines.append(buf)
        buf = raw
    if buf is not None:
        lines.append(buf)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [x for x in t[2:] if "=" not in x]
    sys.exit(f"char: no .subckt {cell} in {netlist}")
