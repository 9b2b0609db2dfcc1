"""Shared pieces of the Bract characterizer: corners, cells, number format.

Read by characterize.py (simulation), liberty.py (writer), verilog.py and the
checks.  Corner values come only from char/corners.toml.
"""
import math
import os
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "char" / "corners.toml"
sys.path.insert(0, str(ROOT / "scripts"))
import spicenet  # noqa: E402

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


def subckt_ports(netlist, cell):
    """Port names of `.subckt cell ...` in a SPICE file."""
    sub = spicenet.subckts(netlist).get(cell)
    if sub is None:
        sys.exit(f"char: no .subckt {cell} in {netlist}")
    return sub["ports"]


def finish(faults, summary, checked):
    """The end of a characterization check: a `FAULT` line per fault, then the
    summary marker; exit 1 on any fault or when nothing was checked."""
    for f in faults:
        print("FAULT", f)
    print(summary)
    sys.exit(1 if faults or not checked else 0)
