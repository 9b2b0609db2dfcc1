"""Shared pieces of the Bract characterizer: corners, supplies, number format.

Read by characterize.py (simulation), liberty.py (writer), verilog.py and the
checks.  Corner values come only from char/corners.toml.
"""
import math
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "char" / "corners.toml"
sys.path.insert(0, str(ROOT / "scripts"))
import cells  # noqa: E402  (the cell declarations)
import spicenet  # noqa: E402

SUPPLIES = list(cells.SUPPLIES)
# The energy convention's numbers (char/power.toml, defined in char/POWER.md): the window of
# an edge ends ENERGY_SPANS times its time scale (the larger of its delay and transition) past
# the end of the input ramp (characterize.py; stated in the Liberty).
with open(Path(__file__).resolve().parent / "power.toml", "rb") as _f:
    ENERGY = tomllib.load(_f)["energy"]
ENERGY_SPANS = ENERGY["spans"]


def config():
    with open(CORNERS, "rb") as f:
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
