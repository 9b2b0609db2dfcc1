"""Shared helpers for the Python steps: the kit guard and the template.

Every kit-dependent Python entry point calls require_kit() first, which
runs scripts/kitcheck.sh so that the shell and Python guards say the same.
"""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("BRACT_TECH", ROOT / "tech" / "sky130_hs.toml"))


def require_kit(*extra):
    """Exit with `nokit: ...` (status 3) unless $PDK_ROOT holds sky130A."""
    r = subprocess.run([str(ROOT / "scripts" / "kitcheck.sh"), *extra])
    if r.returncode != 0:
        sys.exit(3)
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def tech():
    """The template and rule values (um), as written in tech/sky130_hs.toml."""
    with open(TECH, "rb") as f:
        return tomllib.load(f)


def gds_layer(name):
    """(layer, datatype) of a named GDS layer of the template's [gds] table,
    e.g. gds_layer("li1") -> (67, 20)."""
    layers = tech()["gds"]
    if name not in layers:
        raise KeyError(f"gds.{name} is not in {TECH}")
    layer, datatype = layers[name].split("/")
    return int(layer), int(datatype)


def same_report(derived, committed, tag, remake):
    """The gate of a generated report: COMMITTED must equal DERIVED byte for byte. Prints
    `PASS <tag>: ...`, or the unified diff and `FAIL <tag>: COMMITTED is stale ...` and exits 1."""
    d, c = Path(derived), Path(committed)
    for f in (d, c):
        if not f.exists():
            print(f"FAIL {tag}: {f} does not exist", flush=True)
            sys.exit(1)
    if d.read_text() != c.read_text():
        subprocess.run(["diff", "-u", str(c), str(d)])
        print(f"FAIL {tag}: {c} is stale: it differs from the derived {d} (make {remake})", flush=True)
        sys.exit(1)
    print(f"PASS {tag}: {c} equals the derived {d}")


def same_figures(derived, committed, tag, remake, times="## Run times"):
    """The gate of a report whose last section (from the line `times`) holds run times:
    every line above it must be equal. Prints `REPORT_OK ...`, or each differing line and
    `FAIL <tag>: COMMITTED is stale ...` and exits 1."""
    d, c = Path(derived), Path(committed)
    for f in (d, c):
        if not f.exists():
            print(f"FAIL {tag}: {f} does not exist", flush=True)
            sys.exit(1)

    def figures(f):
        lines = f.read_text().split("\n")
        return lines[:lines.index(times)] if times in lines else lines
    old, new = figures(c), figures(d)
    diff = [f"  committed: {o}\n  derived:   {n}" for o, n in zip(old, new) if o != n]
    if len(old) != len(new):
        diff.append(f"  {len(old)} lines committed, {len(new)} derived")
    if diff:
        print(f"FAIL {tag}: {c} is stale against the derived figures "
              f"(`make {remake}` rewrites it):\n" + "\n".join(diff), flush=True)
        sys.exit(1)
    print(f"REPORT_OK {c} has the derived figures")
