#!/usr/bin/env python3
"""Damage cases of the characterization area: each damaged copy must be caught
by the named check, for the named reason (the reason is printed).

    damage.py CASE [--work build/char/damage]

  delay-halved   lib/bract__tt_025C_1v80.lib with NAND2_X1's cell_fall table of pin
                 B halved, against the regenerated build/lib copy: the regeneration
                 gate (libcompare.py) must fail with one DIFF per entry of that
                 table whose half exceeds the gate's limit and no other, each a delay
                 derived about +100% of committed.
  sta-sense      timing_sense misspelled in a copy of the tt Liberty: the STA
                 check must fail on OpenSTA's warning about timing_sense.
  short-window   corners.toml copy with window_ns = 1/1000 of the tt one: the
                 characterizer must stop because an edge did not settle.
  not-inverter   tests/cases/char/inv_x1_buffer.spice (two inverters in series,
                 named INV_X1): the characterizer's DC function check must stop it.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import bractkit  # noqa: E402
import libcompare  # noqa: E402  (its limits)
import libparse  # noqa: E402

TT = "tt_025C_1v80"


def sh(args, env=None):
    r = subprocess.run(args, capture_output=True, text=True, env=env)
    out = r.stdout + r.stderr
    print("\n".join("  | " + ln for ln in out.strip().splitlines()[-12:]))
    return r.returncode, out


def verdict(ok, what):
    print(("DAMAGE_CAUGHT " if ok else "DAMAGE_MISSED ") + what)
    return 0 if ok else 1


def delay_halved(work, build):
    src = ROOT / "lib" / f"bract__{TT}.lib"
    derived = Path(build) / "lib" / f"bract__{TT}.lib"
    if not derived.exists():
        print(f"FAIL: {derived} missing (make liberty)")
        return 1
    text = src.read_text()
    rows, want = None, 0
    for i in range(64):   # every row of the table, re-parsed after each edit (the spans move)
        timing = [t for t in libparse.parse(text).group("cell", "NAND2_X1").group("pin", "Y").groups("timing")
                  if t.value("related_pin") == "B"]
        attr = timing[0].group("cell_fall").attr("values")
        rows = len(attr.args)
        if i == rows:
            break
        vals = libparse.floats(attr.args[i])
        # an entry is caught when half of it exceeds the gate's limit on the halved value
        want += sum(abs(v / 2) > max(libcompare.REL * abs(v / 2), libcompare.FLOOR["delay"]) for v in vals)
        for j, v in enumerate(vals):
            attr = [t for t in libparse.parse(text).group("cell", "NAND2_X1").group("pin", "Y").groups("timing")
                    if t.value("related_pin") == "B"][0].group("cell_fall").attr("values")
            text = libparse.replace_number(text, attr, i, j, v / 2)
    n = rows * len(vals)
    dmg = work / f"bract__{TT}.delay_halved.lib"
    dmg.write_text(text)
    print(f"damaged copy {dmg}: NAND2_X1 B -> Y cell_fall, all {n} entries halved")
    rc, out = sh([sys.executable, str(HERE / "libcompare.py"), str(dmg), str(derived)])
    diffs = [ln for ln in out.splitlines() if ln.startswith("DIFF ")]
    pct = [re.search(r"\(([-+0-9.]+)%\)", d) for d in diffs]
    ok = (rc == 1 and len(diffs) == want
          and all(d.startswith("DIFF delay ") and "cell(NAND2_X1)" in d and "[related_pin=B]" in d
                  and "/cell_fall(" in d for d in diffs)
          and all(m is not None and 90 < abs(float(m.group(1))) < 110 for m in pct))
    return verdict(ok, f"delay-halved by libcompare: {len(diffs)} DIFF lines (want {want} of {n}: "
                       f"the rest halve under the floor), first: "
                       f"{diffs[0] if diffs else 'none'}")


def sta_sense(work, build):
    src = ROOT / "lib" / f"bract__{TT}.lib"
    dmg = work / f"bract__{TT}.sense.lib"
    text = src.read_text()
    if 'timing_sense : "negative_unate";' not in text:
        print("FAIL: no timing_sense line to damage")
        return 1
    dmg.write_text(text.replace('timing_sense : "negative_unate";', 'timing_sense : "negative_unat";', 1))
    rc, out = sh([sys.executable, str(HERE / "sta_check.py"), str(dmg), "--work", str(work / "sta")])
    why = [ln for ln in out.splitlines() if ln.startswith("FAULT") and "timing_sense" in ln]
    ok = rc == 1 and bool(why) and "Warning" in why[0]
    return verdict(ok, f"sta-sense by sta_check: {why[0] if why else 'no timing_sense warning'}")


def short_window(work, build):
    bractkit.require_kit()
    text = (HERE / "corners.toml").read_text()
    m = re.search(r'name = "%s".*?window_ns = ([0-9.]+)' % TT, text, re.S)
    w = float(m.group(1))
    new = text[:m.start(1)] + repr(w / 1000) + text[m.end(1):]
    cfg = work / "corners_short.toml"
    cfg.write_text(new)
    print(f"{cfg}: {TT} window_ns {w} -> {w / 1000}")
    env = dict(os.environ, BRACT_CORNERS=str(cfg))
    rc, out = sh([sys.executable, str(HERE / "characterize.py"), "--corner", TT, "--cell", "INV_X1",
                  "--netlist", str(ROOT / "cells" / "INV_X1.spice"), "--points", "edges",
                  "--out", str(work / "short" / "INV_X1.json")], env=env)
    why = [ln for ln in out.splitlines() if "did not settle" in ln]
    ok = rc != 0 and bool(why)
    return verdict(ok, f"short-window by characterize.py: {why[0] if why else 'no settle message'}")


def not_inverter(work, build):
    bractkit.require_kit()
    net = ROOT / "tests" / "cases" / "char" / "inv_x1_buffer.spice"
    rc, out = sh([sys.executable, str(HERE / "characterize.py"), "--corner", TT, "--cell", "INV_X1",
                  "--netlist", str(net), "--points", "edges",
                  "--out", str(work / "buffer" / "INV_X1.json")])
    why = [ln for ln in out.splitlines() if "function check failed" in ln]
    ok = rc != 0 and bool(why)
    return verdict(ok, f"not-inverter by characterize.py: {why[0] if why else 'no function message'}")


CASES = {"delay-halved": delay_halved, "sta-sense": sta_sense,
         "short-window": short_window, "not-inverter": not_inverter}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("case", choices=sorted(CASES))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--work")
    a = ap.parse_args()
    work = Path(a.work or Path(a.build) / "char" / "damage")
    work.mkdir(parents=True, exist_ok=True)
    sys.exit(CASES[a.case](work, a.build))


if __name__ == "__main__":
    main()
