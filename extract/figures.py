#!/usr/bin/env python3
"""The extraction area's figures, measured, against UNMET.md.

    figures.py [--unmet UNMET.md] [--set NAME=VALUE ...]

Figures (the UNMET.md row's first column must start with the name):
  "INV_X1 width vs sky130_fd_sc_hs__inv_1"   width <= the kit inv_1's LEF width
  "INV_X1 width 2 sites"                      width <= 2 sites (tech/sky130_hs.toml)
  "INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1"
        extracted (R+C) mean of rise and fall delay <= the kit inv_1's, both
        extracted from layout and simulated on one bench (extract/compare.toml)
The width is read from build/mag/INV_X1.mag (FIXED_BBOX) and must equal
lib/bract.lef's SIZE. Fails when a figure is unmet but not listed in
UNMET.md, or listed but met, so the list stays true. --set replaces a
measurement (width_um, kit_width_um, tpd_ours_s, tpd_kit_s) for the gate's
edge cases. Prints `FIGURES n WRONG m`.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import compare  # noqa: E402
import lefread  # noqa: E402

ROOT = bractkit.ROOT
F_WIDTH_KIT = "INV_X1 width vs sky130_fd_sc_hs__inv_1"
F_WIDTH_2 = "INV_X1 width 2 sites"
F_DELAY = "INV_X1 delay at 1.8 V vs sky130_fd_sc_hs__inv_1"


def mag_width(path, units_per_um):
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", Path(path).read_text(), re.M)
    if not m:
        sys.exit(f"FAIL figures: no FIXED_BBOX in {path}")
    x1, _, x2, _ = map(int, m.groups())
    return (x2 - x1) / units_per_um


def lef_width(path, macro):
    m = lefread.macros(path).get(macro)
    if m is None:
        sys.exit(f"FAIL figures: no MACRO {macro} with a SIZE in {path}")
    return m[1]


def unmet_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if line.strip().startswith("|") and f and f[0] and f[0] != "figure" \
                and not set(f[0]) <= set("-: "):
            rows.append(f[0])
    return rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--unmet", default=str(ROOT / "UNMET.md"))
    ap.add_argument("--set", action="append", default=[])
    a = ap.parse_args()
    bractkit.require_kit()
    over = {k: float(v) for k, v in (x.split("=", 1) for x in a.set)}
    t = bractkit.tech()
    upu = t["process"]["magic_units_per_um"]
    site = t["template"]["site"]
    m = {}
    if "width_um" not in over:
        w = mag_width(ROOT / "build" / "mag" / "INV_X1.mag", upu)
        wl = lef_width(ROOT / "lib" / "bract.lef", "INV_X1")
        if abs(w - wl) > 1e-6:
            sys.exit(f"FAIL figures: build/mag/INV_X1.mag is {w} um wide, lib/bract.lef says {wl}")
        m["width_um"] = w
    if "kit_width_um" not in over:
        flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        lef = flow / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
        if not lef.exists():
            sys.exit(f"nokit: {lef} is missing (FLOW_HOME)")
        m["kit_width_um"] = lef_width(lef, "sky130_fd_sc_hs__inv_1")
    if "tpd_ours_s" not in over or "tpd_kit_s" not in over:
        r = compare.measure("tt_025C_1v80")
        m["tpd_ours_s"] = r["INV_X1"]["tpd"]
        m["tpd_kit_s"] = r["sky130_fd_sc_hs__inv_1"]["tpd"]
    m.update(over)
    for k, v in m.items():
        print(f"measured {k} = {v:.6g}" + (" (set)" if k in over else ""))
    figs = [
        (F_WIDTH_KIT, m["width_um"] <= m["kit_width_um"] + 1e-9,
         f"{m['width_um']:.3f} um vs inv_1 {m['kit_width_um']:.3f} um"),
        (F_WIDTH_2, m["width_um"] <= 2 * site + 1e-9,
         f"{m['width_um']:.3f} um vs 2 sites {2 * site:.3f} um"),
        (F_DELAY, m["tpd_ours_s"] <= m["tpd_kit_s"],
         f"{m['tpd_ours_s'] * 1e12:.3f} ps vs inv_1 {m['tpd_kit_s'] * 1e12:.3f} ps "
         "(mean of rise and fall, extracted R+C, tt 25 C 1.8 V)"),
    ]
    rows = unmet_rows(a.unmet)
    wrong = 0
    for name, met, now in figs:
        listed = [r for r in rows if r.lower().startswith(name.lower())]
        bad = bool((not met and not listed) or (met and listed))
        wrong += bad
        state = "met" if met else "UNMET"
        why = ("unmet but not listed in " if not met and not listed else
               "listed but met in " if met and listed else "consistent with ")
        print(f"{'FAIL' if bad else 'ok  '} {name}: {state} ({now}); {why}{a.unmet}")
    print(f"FIGURES {len(figs)} WRONG {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
