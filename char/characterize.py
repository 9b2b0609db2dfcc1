#!/usr/bin/env python3
"""Characterize one logic cell at one corner with ngspice: NLDM tables, energy,
pin capacitance, leakage.  Writes a JSON record that liberty.py turns into Liberty.

    characterize.py --corner tt_025C_1v80 --cell INV_X1 \
        --netlist build/pex/INV_X1.spice --out build/char/tt_025C_1v80/INV_X1.json

One ngspice process per (cell, corner): the models are loaded once and every
table point is a transient inside the same .control block (alterparam + reset).
Each point is two transients started from the DC operating point: the input
ramps 0 -> vdd (output falls) and vdd -> 0 (output rises).  The input is a
linear ramp whose 20%-80% time is the index_1 value (full ramp = slew / 0.6
for 20/80 thresholds).

What is measured (thresholds from corners.toml [measure]):
  delay       input 50% -> output 50%
  transition  output 20% -> 80% (rise) or 80% -> 20% (fall)
  energy      E_vpwr = vdd * charge drawn from VPWR (VPWR and VPB share the
              source) from t = 0 until the output has settled to within
              settle_pct of vdd of its final DC level or the input ramp has
              ended, whichever is later (at slow slews the rest of the ramp
              pushes charge back into VPWR through the pFET gate), minus the
              leakage energy over that time
              (the leakage of the starting input state before the output 50%
              crossing, of the final state after it).  Liberty internal
              energy: fall = E_vpwr; rise = E_vpwr - C_load * vdd * dV_out
              (the energy delivered to the load net, which STA books as
              switching power, 1/2 C vdd^2 per transition).
  pin cap     charge delivered by the input source over the same window / vdd
              (gate charge including the Miller part as the output swings);
              rise_capacitance from input-rising edges, fall_ from falling;
              the mean over all table points.
  leakage     vdd * I(VPWR) at DC, per input state.

Stops (exit non-zero, reason printed): the DC output at either input state not within
DC_LEVEL_FRAC (5 %) of VDD of its logic level (dc_function_gate); an edge whose output
does not come within settle_pct of VDD of its final DC level inside window_ns (the
deck's `ts` measure is missing); a transient not starting at its DC level
(start_gate). `characterize.py --gate-cases FILE` feeds the two level gates synthetic
levels; char/stop_edges.py runs the stops end to end on an ideal inverter.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import charlib  # noqa: E402
import gates  # noqa: E402

# Simulator settings for every characterization transient.  Checked by the
# convergence test (char/convergence.py): ten times tighter must agree.
SIM = {"reltol": 1e-5, "abstol": 1e-15, "vntol": 1e-7, "chgtol": 1e-18, "trtol": 1.0}
STEPS_PER_WINDOW = 50          # tmax = window / 50; edges are resolved by LTE control
METHOD = "gear"                # integration: trap rang in the input current at 0.3 V
RAMP_SEGMENTS = 20             # the input ramp as 20 PWL pieces (breakpoints)
# Values printed per transient (ngspice `meas` results and the window end te).
MEASURED = ("ta", "ty", "tlo", "thi", "ts", "te", "vy0", "vye", "q", "qin")
# The DC function check: at each input state the output's DC level must lie within
# this fraction of VDD of its logic level (0 or VDD).
DC_LEVEL_FRAC = 0.05


def dc_function_gate(v_y, want, vdd):
    """The DC function check: the output at DC within DC_LEVEL_FRAC of VDD of its logic
    level want (0 or 1), gates.level. Returns (ok, why); why starts with the tag
    in|OUT:side:level (side of the level: above, below, equal; level: high or low)."""
    return gates.level(v_y, want * vdd, vdd, DC_LEVEL_FRAC, "high" if want else "low")


def start_gate(vy0, dc_v, vdd, settle_pct):
    """A transient's output at t = 0 within settle_pct of VDD of the DC level (gates.level;
    tag in|OUT:side:dc)."""
    return gates.level(vy0, dc_v, vdd, settle_pct / 100.0, "dc")


def deck(cell, corner, netlist, kit, points, tight=1.0):
    """The ngspice deck text for one cell at one corner."""
    info = charlib.LOGIC[cell]
    meas = charlib.config()["measure"]
    vdd = corner["vdd"]
    ports = charlib.subckt_ports(netlist, cell)
    inp, out = info["inputs"][0], info["output"]
    node = {inp: "a", out: "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    missing = [p for p in ports if p not in node]
    if missing or set(node) - set(ports):
        sys.exit(f"char: {netlist}: ports {ports} do not match {sorted(node)}")
    lo = meas["slew_lower_pct"] / 100.0
    hi = meas["slew_upper_pct"] / 100.0
    mid = meas["delay_pct"] / 100.0
    st = meas["settle_pct"] / 100.0
    win = corner["window_ns"] * 1e-9
    L = []
    w = L.append
    w(f"* Bract characterization deck: {cell} at {corner['name']} (char/characterize.py)")
    w(".option scale=1e-6")  # cell netlists give W and L in um, the models want m
    w(f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" {corner["models"]}')
    w(f".temp {corner['temp_c']}")
    w(f'.include "{netlist}"')
    w(f".param vdd={vdd} v0=0 v1=0 t0=1e-9 tr=1e-9 cl=1e-15")
    w("VPWR vpwr 0 {vdd}")
    # The linear ramp as RAMP_SEGMENTS equal pieces: each corner is a breakpoint,
    # so the solver samples the whole ramp finely (the short-circuit current
    # flows through no capacitor, so step control alone would not resolve it).
    pts = ["0 {v0}", "{t0} {v0}"]
    for k in range(1, RAMP_SEGMENTS + 1):
        f = k / RAMP_SEGMENTS
        pts.append(f"{{t0+tr*{f:g}}} {{v0+(v1-v0)*{f:g}}}")
    w(f"VIN a 0 PWL({' '.join(pts)})")
    w(f"XDUT {' '.join(node[p] for p in ports)} {cell}")
    w("CL y 0 {cl}")
    # Tolerances as a .option card: `reset` (after every alterparam) discards
    # options given with the .control `option` command and falls back to the
    # defaults (reltol 1e-3), which moved slow-input delays by up to 60%.
    opts = dict(SIM)
    for k in ("reltol", "abstol", "vntol", "chgtol"):
        opts[k] = SIM[k] / tight
    w(".option " + " ".join(f"{k}={v:g}" for k, v in opts.items()) + f" method={METHOD}")
    w(".control")
    w("set num_threads=1")
    w("set numdgt=12")
    # DC: function and leakage per input state
    for a in (0, 1):
        v = vdd * a
        w(f"alterparam v0={v}")
        w(f"alterparam v1={v}")
        w("reset")
        w("op")
        w(f"echo @DC {inp}={a}")
        w("print v(y) i(vpwr) i(vin)")
        w("echo @/")
        # the settle level of an output edge ending in this state: its DC
        # level (not the rail: at 0.3 V the low level sits 0.4 mV up) +- settle
        oe = "fall" if a == 1 else "rise"
        w(f"let thr = v(y) {'+' if a == 1 else '-'} {vdd * st:.9g}")
        w(f"set settle_{oe} = \"$&thr\"")
        w(f"echo @SETTLE {oe} $settle_{oe}")
    for (i, j, s, c) in points:
        ramp = s * 1e-9 / (hi - lo)
        t0 = ramp
        for edge in ("rise", "fall"):          # input edge
            v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
            oe = "fall" if edge == "rise" else "rise"
            w(f"alterparam v0={v0}")
            w(f"alterparam v1={v1}")
            w(f"alterparam t0={t0:.9e}")
            w(f"alterparam tr={ramp:.9e}")
            w(f"alterparam cl={c * 1e-12:.9e}")
            w("reset")
            w(f"tran {win / 1000 / tight:.6e} {win:.6e} 0 {win / STEPS_PER_WINDOW / tight:.6e}")
            w(f"meas tran ta when v(a)={vdd * mid:.9g} {edge}=1")
            w(f"meas tran ty when v(y)={vdd * mid:.9g} {oe}=1")
            w(f"meas tran tlo when v(y)={vdd * lo:.9g} {oe}=1")
            w(f"meas tran thi when v(y)={vdd * hi:.9g} {oe}=1")
            w(f"meas tran ts when v(y)=$settle_{oe} {oe}=1")
            # The energy window ends when the output has settled or the input
            # ramp has ended, whichever is later: at slow slews the rest of the
            # ramp still moves charge (back into VPWR through the pFET gate).
            w("let te = ts")
            w(f"if te lt {t0 + ramp:.9e}")
            w(f"let te = {t0 + ramp:.9e}")
            w("end")
            w("meas tran vy0 find v(y) at=0")
            w("meas tran vye find v(y) at=$&te")
            w("meas tran q integ i(vpwr) from=0 to=$&te")
            w("meas tran qin integ i(vin) from=0 to=$&te")
            w(f"echo @TR {i} {j} {edge}")
            for v in MEASURED:
                w(f"print {v}")   # one by one: a missing vector voids a whole print
            w("echo @/")
    w("echo @END")
    w(".endc")
    w(".end")
    return "\n".join(L) + "\n"


NUM = re.compile(r"^\s*([a-z0-9_().]+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse(log):
    """{('DC', 'A=0'): {...}, ('TR', i, j, edge): {...}}; '@END' must be there."""
    res, key, ended = {}, None, False
    for line in log.splitlines():
        if line.startswith("@DC "):
            key = ("DC", line.split()[1])
            res[key] = {}
        elif line.startswith("@TR "):
            _, i, j, e = line.split()
            key = ("TR", int(i), int(j), e)
            res[key] = {}
        elif line.startswith("@/"):
            key = None
        elif line.startswith("@END"):
            ended, key = True, None
        elif key is not None:
            m = NUM.match(line)
            if m:
                res[key][m.group(1)] = float(m.group(2))
    return res, ended


def run(args):
    kit = bractkit.require_kit()
    corner = charlib.corner(args.corner)
    cell = args.cell
    info = charlib.LOGIC.get(cell) or sys.exit(f"char: {cell} is not a known logic cell")
    netlist = Path(args.netlist).resolve()
    if not netlist.exists():
        sys.exit(f"char: netlist {netlist} is missing")
    slews, loads = corner["slews_ns"], corner["loads_pf"]
    pts = [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    if args.points == "edges":  # the four extreme points only (convergence check)
        last_i, last_j = len(slews) - 1, len(loads) - 1
        pts = [p for p in pts if p[0] in (0, last_i) and p[1] in (0, last_j)]
    work = Path(args.work or Path(args.out).with_suffix(""))
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{cell}.sp"
    sp.write_text(deck(cell, corner, str(netlist), kit, pts, args.tight))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True,
                       env=env, cwd=work)
    log = r.stdout + r.stderr
    (work / f"{cell}.out").write_text(log)
    res, ended = parse(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|singular matrix|failed", ln)]
    if r.returncode != 0 or not ended:
        for ln in bad[:20]:
            print("  ngspice:", ln)
        sys.exit(f"char: ngspice run {sp} failed (exit {r.returncode}, end marker "
                 f"{'seen' if ended else 'MISSING'}, {len(bad)} error lines); log {work}/{cell}.out")
    vdd = corner["vdd"]
    meas = charlib.config()["measure"]
    # DC: the function must hold, leakage per state
    leak, dc = {}, {}
    for a in (0, 1):
        d = res.get(("DC", f"{info['inputs'][0]}={a}"))
        if not d or "v(y)" not in d:
            sys.exit(f"char: DC result for {info['inputs'][0]}={a} missing")
        if info["function"] != f"!{info['inputs'][0]}":
            sys.exit(f"char: no DC function check for {info['function']} yet")
        want = 1 - a  # Y = !A
        ok, why = dc_function_gate(d["v(y)"], want, vdd)
        print(f"char: DC {info['inputs'][0]}={a}: Y={d['v(y)']:.6g} V: {why}")
        if not ok:
            sys.exit(f"char: function check failed: {info['inputs'][0]}={a} gives "
                     f"Y={d['v(y)']:.4g} V, expected {want * vdd:.4g} V ({info['function']}): {why}")
        leak[a] = -d["i(vpwr)"] * vdd
        dc[a] = d["v(y)"]
        if leak[a] <= 0:
            sys.exit(f"char: leakage at {info['inputs'][0]}={a} is {leak[a]:.3e} W (not > 0)")
    n1, n2 = len(slews), len(loads)
    T = {k: [[None] * n2 for _ in range(n1)] for k in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    cap = {"rise": [], "fall": []}
    for (i, j, s, c) in pts:
        for edge in ("rise", "fall"):
            d = res.get(("TR", i, j, edge), {})
            miss = [k for k in MEASURED if k not in d]
            if miss:
                why = (f"the output did not settle within window_ns={corner['window_ns']}"
                       if "ts" in miss else "ngspice did not measure them")
                sys.exit(f"char: point slew={s} ns load={c} pF input {edge}: measurement(s) "
                         f"{miss} missing: {why}; log {work}/{cell}.out")
            oe = "fall" if edge == "rise" else "rise"
            start = dc[0] if edge == "rise" else dc[1]   # output level before the edge
            ok, why = start_gate(d["vy0"], start, vdd, meas["settle_pct"])
            if not ok:
                sys.exit(f"char: output not at its DC level at t=0 ({d['vy0']} V, DC {start} V): {why}")
            delay = d["ty"] - d["ta"]
            trans = (d["tlo"] - d["thi"]) if oe == "fall" else (d["thi"] - d["tlo"])
            # A delay may be negative (slow input, tiny load, switching point
            # away from 50%: the output crosses 50% before the input does).
            # A transition may not.
            if trans <= 0 or not (d["thi"] > d["ta"] - 10 * s * 1e-9):
                sys.exit(f"char: bad transition at slew={s} load={c} output {oe}: {trans}")
            pre = leak[0] if edge == "rise" else leak[1]
            post = leak[1] if edge == "rise" else leak[0]
            e_vpwr = -d["q"] * vdd - pre * d["ty"] - post * (d["te"] - d["ty"])
            if oe == "rise":
                e_int = e_vpwr - c * 1e-12 * vdd * (d["vye"] - d["vy0"])
            else:
                e_int = e_vpwr
            qin = -d["qin"] if edge == "rise" else d["qin"]
            cap[edge].append(qin / vdd)
            T[f"cell_{oe}"][i][j] = delay * 1e9              # ns
            T[f"{oe}_transition"][i][j] = trans * 1e9        # ns
            T[f"{oe}_power"][i][j] = e_int * 1e12            # pJ (= pF * V^2)
    if bad:
        for ln in bad[:20]:
            print("  ngspice:", ln)
        sys.exit(f"char: ngspice reported {len(bad)} error lines; log {work}/{cell}.out")
    rec = {
        "cell": cell,
        "corner": corner["name"],
        "netlist": str(netlist),
        "function": info["function"],
        "input": info["inputs"][0],
        "output": info["output"],
        "sense": info["sense"],
        "vdd": vdd,
        "index_1_ns": slews,
        "index_2_pf": loads,
        "points": "edges" if args.points == "edges" else "all",
        "tables": T,
        # pF: the mean over the simulated points (all, or the four extremes)
        "rise_capacitance_pf": sum(cap["rise"]) / len(cap["rise"]) * 1e12,
        "fall_capacitance_pf": sum(cap["fall"]) / len(cap["fall"]) * 1e12,
        "leakage_nw": {f"{info['inputs'][0]}={a}": leak[a] * 1e9 for a in (0, 1)},
        "sim": {k: (v / args.tight if k != "trtol" else v) for k, v in SIM.items()},
    }
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    print(f"char: {cell} {corner['name']}: {len(pts)} points x 2 edges -> {out}")


def gate_cases(path):
    """Synthetic output levels through the characterizer's level gates (no simulation).
    Lines: name gate vdd level v expect tag, gate dc (dc_function_gate: level = the
    logic level, 0 or 1) or start (start_gate: level = the DC level in V, limit
    settle_pct of char/corners.toml); v = the output level fed, V. Each gate needs a
    failing and a passing case on each side of each of its levels (dc: high, low;
    start: dc), gates.run_cases."""
    settle_pct = charlib.config()["measure"]["settle_pct"]

    def judge(gate, vdd, level, v):
        vdd, level, v = float(vdd), float(level), float(v)
        if gate == "dc":
            ok, why = dc_function_gate(v, int(level), vdd)
        elif gate == "start":
            ok, why = start_gate(v, level, vdd, settle_pct)
        else:
            raise gates.Unknown(f"unknown gate {gate} (dc, start)")
        return ok, why, (f" [{gate}] {v:.9g} V against "
                         f"{'logic level ' + str(int(level)) if gate == 'dc' else f'{level:g} V'}, "
                         f"VDD {vdd:g}"), gate
    need = gates.each_side(("high", "low"), ("dc",)) + gates.each_side(("dc",), ("start",))
    return gates.run_cases(path, "CHAR_GATE_CASES", 4, judge, need)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--gate-cases":
        sys.exit(gate_cases(sys.argv[2]))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cell", default="INV_X1")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work")
    ap.add_argument("--points", choices=("all", "edges"), default="all")
    ap.add_argument("--tight", type=float, default=1.0,
                    help="divide tolerances and step limits by this (convergence check)")
    run(ap.parse_args())


if __name__ == "__main__":
    main()
