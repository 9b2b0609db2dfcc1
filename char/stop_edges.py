#!/usr/bin/env python3
"""End-to-end edge cases of the characterizer's stops (char/characterize.py), on an
ideal inverter (tests/cases/char/inv_ideal.spice) whose output levels are set a hair
past or inside each limit.

    stop_edges.py CASES.txt [--work build/char/stop_edges]

Case lines `name corner param value expect tag` (value: a fraction of VDD):
  hi, lo  the DC output at A=0 (logic 1) / A=1 (logic 0) (the DC function check,
          dc_function_gate, limit DC_LEVEL_FRAC). A failing case must stop with
          `function check failed: A=.. ...: <tag>`; a passing case must print
          `char: DC A=..: ...: <tag>` and write its record.
  df, dr  the falling (df) / rising (dr) output of the transients ends this far short
          of its DC level: the deck's settle measure (`ts`, the output within settle_pct
          (char/corners.toml [measure]) of VDD of the DC level) must then miss (stop with
          `input rise|fall: measurement(s) [..'ts'..] missing: the output did not
          settle`, tag = that input edge) or find it (the record is written; tag
          `settled`).
  rl      the ideal inverter's leakage resistor R1 (VPWR-VGND, ohm), with a diode (IS
          1e-30 A) reverse across VPWR-VGND added: its current is gmin x VDD (ngspice puts
          gmin across every junction), so the leakage moves with gmin by the share of that
          current. The value a hair past / inside the gmin check's limit (gmin_gate, GMIN_REL
          when gmin drops GMIN_DROP times from the deck's) must stop the run (`leakage at !A
          moves with gmin: <tag>`) / pass it (`char: leakage !A: ...: <tag>`): this shows that
          both of the deck's gmin switches (`option gmin`, DC_NOTE) take effect.
The characterizer runs at the case's corner with --points edges (the four extreme
table points), two runs at a time. Every param needs its cases (NEED: hi, lo a failing
and a passing case on each side; df, dr one of each; rl one of each, above). Prints one line per case, a `BAD`
line per missing case, and `STOP_EDGES n BAD m`; exit 1 if m > 0 or n == 0
(scripts/gates.py: the case lines, the coverage, the count).
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import bractkit  # noqa: E402
import gates  # noqa: E402

TEMPLATE = ROOT / "tests" / "cases" / "char" / "inv_ideal.spice"
# Coverage (param, tag): each DC level a hair past and inside on each side; each output
# edge a hair short of settling (stops on its input edge) and a hair inside (settled).
# The gmin cases: a junction's gmin current only adds to the leakage, so one side (above).
NEED = (gates.each_side(("high",), ("hi",)) + gates.each_side(("low",), ("lo",))
        + [("df", "rise"), ("df", "settled"), ("dr", "fall"), ("dr", "settled"),
           ("rl", "OUT:above:rel"), ("rl", "in:above:rel")])
R1 = "R1 VPWR VGND 1e9\n"


def netlist(params):
    t = TEMPLATE.read_text()
    for k in ("hi", "lo", "df", "dr"):
        t = t.replace(f"@{k.upper()}@", repr(params[k]))
    if "rl" in params:
        if t.count(R1) != 1:
            raise SystemExit(f"stop_edges: {TEMPLATE} has no line {R1.strip()!r} to set")
        t = t.replace(R1, f"R1 VPWR VGND {params['rl']!r}\n"
                          "D_gmin VGND VPWR dgmin\n.model dgmin d is=1e-30\n")
    return t


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cases")
    ap.add_argument("--work", default="build/char/stop_edges")
    a = ap.parse_args()
    bractkit.require_kit()
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = gates.cases(a.cases)

    def one(c):
        name, corner, param, value, expect, tag = c
        p = {"hi": 1.0, "lo": 0.0, "df": 0.0, "dr": 0.0}
        if param in ("hi", "lo"):
            p[param] = float(value)
            what = f"DC level {'A=0' if param == 'hi' else 'A=1'} {p[param]:.6g} x VDD"
        elif param == "rl":
            p["rl"] = float(value)
            what = f"leakage {p['rl']:.7g} ohm beside a junction's gmin x VDD"
        elif param in ("df", "dr"):
            p[param] = float(value)
            what = (f"{'falling' if param == 'df' else 'rising'} output ends {p[param]:.6g} x VDD "
                    f"short of its DC level")
        else:
            return False, f"{name}: unknown param {param} (hi lo df dr rl)", None
        net = work / f"{name}.spice"
        net.write_text(netlist(p))
        out_json = work / name / "INV_X1.json"
        if out_json.exists():
            out_json.unlink()
        r = subprocess.run([sys.executable, str(HERE / "characterize.py"), "--corner", corner,
                            "--cell", "INV_X1", "--netlist", str(net), "--points", "edges",
                            "--out", str(out_json)], capture_output=True, text=True,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
        out = r.stdout + r.stderr
        lines = out.strip().splitlines() or ["(no output)"]
        if param == "rl":   # the first input vector, A = 0, meets the gmin check first
            if expect == "fail":
                hits = [ln for ln in lines if "leakage at !A moves with gmin: " in ln and f": {tag} " in ln]
                ok = r.returncode != 0 and bool(hits) and not out_json.exists()
            else:
                hits = [ln for ln in lines if ln.startswith("char: leakage !A: ") and f": {tag} " in ln]
                ok = r.returncode == 0 and bool(hits) and out_json.exists()
        elif param in ("hi", "lo"):
            a_ = "!A" if param == "hi" else "A"   # the input vector, as a Liberty when
            if expect == "fail":
                hits = [ln for ln in lines if f"function check failed: {a_} " in ln and f": {tag} " in ln]
                ok = r.returncode != 0 and bool(hits) and not out_json.exists()
            else:
                hits = [ln for ln in lines if ln.startswith(f"char: DC {a_}: ") and f": {tag} " in ln]
                ok = r.returncode == 0 and bool(hits) and out_json.exists()
        else:
            if expect == "fail":
                hits = [ln for ln in lines if f"input {tag}: measurement(s)" in ln and "'ts'" in ln
                        and "did not settle" in ln]
                ok = r.returncode != 0 and bool(hits) and not out_json.exists()
            else:
                hits = [ln for ln in lines if ln.endswith(str(out_json))]
                ok = r.returncode == 0 and tag == "settled" and bool(hits) and out_json.exists()
        why = (hits or lines)[-1]
        return ok, (f"{name}: {corner} {what}: expect "
                    f"{expect.upper()} {tag}, got exit {r.returncode}: {why}"), (param, tag)

    t = gates.Tally("STOP_EDGES")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        for ok, text, key in ex.map(one, cases):
            t.add(ok, text, key)
    t.need(NEED, a.cases)
    return t.end()


if __name__ == "__main__":
    sys.exit(main())
