#!/usr/bin/env python3
"""Characterize one logic cell at one corner with ngspice: NLDM tables, energy,
pin capacitance, leakage, for every arc and every side vector.  Writes a JSON
record that liberty.py turns into Liberty.

    characterize.py --corner tt_025C_1v80 --cell AOI21_X1 \
        --netlist build/pex/AOI21_X1.spice --out build/char/tt_025C_1v80/AOI21_X1.json

The cell's pins and function come from its declaration (scripts/cells.py).
A tie cell (`*@ tie HI = 1`) has no input: its one input vector is the empty one, so its
record holds the DC level check and the leakage of that one state, and no arc (its DC
and supply-ramp tests under load: char/tiecheck.py).
Arcs: every input -> output, under every side vector (the levels of the other
inputs) that makes the output follow the input; the side inputs are DC sources
at their levels, the switching input a linear ramp.

One ngspice process per (cell, corner), or per part of a cell of many arcs (parts(),
`--part I/N`, the parts' records merged by `--merge`): the models (the corner's section of
the kit's, pruned to the subcircuits the cell uses: char/models.py) are loaded once and every
table point is a transient inside the same .control block; the DC part and every transient
only `alter` the input sources and the load, with no reset (DC_NOTE, TRAN_NOTE).
Each point of each arc is two transients, each started from the DC operating
point of its starting input vector: the input ramps 0 -> vdd and vdd -> 0.  The ramp's 20%-80% time is the
index_1 value (full ramp = slew / 0.6 for 20/80 thresholds).

What is measured (thresholds from corners.toml [measure]):
  delay       input 50% -> output 50%
  transition  output 20% -> 80% (rise) or 80% -> 20% (fall)
  energy      by the convention of char/POWER.md: E_vpwr = vdd * charge drawn
              from VPWR (VPWR and VPB share the source) from t = 0 to
              charlib.ENERGY_SPANS times the edge's time scale (the larger of
              its delay and transition) past the end of the input ramp, so the
              internal nodes of stacks settle too, minus the leakage energy over
              that time (the DC leakage of the starting input vector before the
              output 50% crossing, of the final one after it).  Liberty internal
              energy: output fall = E_vpwr; rise = E_vpwr - vdd * the charge the
              load took over the same window (integrated from the load's own
              current through the 0 V source VL: C_load * dV_out, the energy
              delivered to the load net, which STA books as switching power,
              1/2 C vdd^2 per transition).
  pin cap     charge delivered by the switching input's source over the same
              window / vdd (gate charge including the Miller part as the
              output swings); rise_capacitance from input-rising edges, fall_
              from falling; the mean over the table points of one side vector.
  leakage     vdd * I(VPWR) at DC, per input vector (every one, not only the
              arcs' vectors), at the deck's gmin and again at gmin / 1000: the
              two must agree within GMIN_REL (gmin_gate), so gmin is not part
              of the leakage. A tie cell: I(VPWR) at both gmin values within the
              corner's abstol, the current resolution (tie_leak_gate: its devices
              have no voltage across them, so a current is a leak); its leakage is
              the bound vdd * abstol.

Stops (exit non-zero, reason printed): the DC output at any input vector not
within DC_LEVEL_FRAC (5 %) of VDD of the declared function's level
(dc_function_gate); leakage that moves with gmin (gmin_gate); an edge whose
output does not come within settle_pct of VDD of its final DC level inside
window_ns (the deck's `ts` measure is missing); a transient not starting at its
DC level (start_gate); ngspice's output without the deck's end marker (@END) or with
a non-zero exit. read_run() is the reader of one run's output (char/damage.py
no-end-marker feeds it a copy without the marker). `characterize.py --gate-cases FILE`
feeds the level and gmin gates synthetic values; char/stop_edges.py runs the stops end
to end on an ideal inverter.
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
import cells  # noqa: E402
import charlib  # noqa: E402
import gates  # noqa: E402
import models  # noqa: E402

# Simulator settings for every characterization transient, with the corner's reltol,
# abstol and trtol (char/corners.toml `reltol`, `abstol_a`, `trtol`; sim()).  Checked by the convergence test
# (char/convergence.py): ten times tighter must agree.
# gmin: ngspice's default 1e-12 S across an off junction (gmin x VDD^2) is half
# of INV_X1's leakage at A = 0; at 1e-18 S the leakage moves by far less than
# GMIN_REL when gmin drops a further 1000x (checked in every run).
# trtol is the corner's (char/corners.toml: 2 at 1.8 V and 1.6 V, 1 at 0.3 V, and why).
SIM = {"vntol": 1e-7, "chgtol": 1e-18, "gmin": 1e-18}


def sim(corner):
    """The simulator settings at one corner: SIM with the corner's reltol, abstol and trtol."""
    return {"reltol": float(corner["reltol"]), "abstol": float(corner["abstol_a"]),
            "trtol": float(corner["trtol"]), **SIM}

# The longest job: a cell of more arcs (arc x side vector) than ARCS_PER_JOB is characterized as
# parts of nearly equal numbers of consecutive arcs, one run each (`--part I/N`, the parts of
# parts()), and their records merged into the cell's (`--merge`, merge()): each part runs the
# whole DC part (function, gmin and leakage checks, settle levels), the merge requires the
# parts to agree on it exactly and to hold every arc once. AOI321_X1 (44 arcs) took 454 to 475 s
# of CPU per corner as one run; as 4 parts of 11 arcs a part took 94 to 104 s at 1.8 V and
# 1.6 V and 112 to 129 s at 0.3 V (about 11 s an arc there), so 8 (AOI321_X1 in 6 parts,
# AOI221_X1, AOI32_X1, OAI32_X1 in 3, AOI22_X1 in 2) keeps every job near 90 s or under; a
# part costs its own DC part and model loading (about 1 to 3 s).
ARCS_PER_JOB = 8
GMIN_DROP = 1000.0             # the leakage check's second gmin: gmin / GMIN_DROP
GMIN_REL = 0.01                # ... within which the leakage must agree
STEPS_PER_WINDOW = 50          # tmax = window / 50; edges are resolved by LTE control
METHOD = "gear"                # integration: trap rang in the input current at 0.3 V
RAMP_SEGMENTS = 20             # the input ramp as 20 PWL pieces (breakpoints)
# Values printed per transient (ngspice `meas` results and the window end te).
# DELAY_NOTE: ngspice keeps a `meas` result as text of 7 significant digits ("%e"), so a
# crossing time near 1.5e-4 s (0.3 V, a 60 us slew) is known to 0.1 ns only, and a delay or
# transition taken as the difference of two such times is a multiple of 0.1 ns (AOI321_X1's
# B1 cell_rise at 0.3 V, 60 us, 0.5 fF: 3.7 ns, 4.3 ns at ten times tighter tolerances). The
# delay (dly) and the transition (trn) are therefore measured as TRIG/TARG differences, which
# ngspice takes in double precision before it keeps their 7 digits; the crossing times ta, ty,
# tlo, thi are kept for the energy window and the transition's sanity check only.
MEASURED = ("ta", "ty", "tlo", "thi", "ts", "te", "vy0", "q", "ql", "qin", "dly", "trn")
# The DC function check: at each input state the output's DC level must lie within
# this fraction of VDD of its logic level (0 or VDD).
DC_LEVEL_FRAC = 0.05


def dc_function_gate(v_y, want, vdd):
    """The DC function check: the output at DC within DC_LEVEL_FRAC of VDD of its logic
    level want (0 or 1), gates.level. Returns (ok, why); why starts with the tag
    in|OUT:side:level (side of the level: above, below, equal; level: high or low)."""
    return gates.level(v_y, want * vdd, vdd, DC_LEVEL_FRAC, "high" if want else "low")


def tie_leak_gate(i, abstol):
    """A tie cell's DC supply current I(VPWR) (A) within the simulator's current resolution,
    the corner's abstol (A): a tie cell has no path from VPWR to VGND (its devices have no
    voltage across them), so a measurable current is a leak (gates.band against 0, tag
    in|OUT:side:tie)."""
    ok, t, d = gates.band(i, 0.0, abstol, "tie")
    return ok, (f"{t} I(VPWR) {i:.6g} A, limit {abstol:g} A (abstol, the current "
                f"resolution)")


def start_gate(vy0, dc_v, vdd, settle_pct):
    """A transient's output at t = 0 within settle_pct of VDD of the DC level (gates.level;
    tag in|OUT:side:dc)."""
    return gates.level(vy0, dc_v, vdd, settle_pct / 100.0, "dc")


def gmin_gate(leak, leak_low_gmin):
    """Leakage at the deck's gmin within GMIN_REL of the leakage at gmin / GMIN_DROP
    (gates.tolerance, tag in|OUT:side:rel)."""
    return gates.tolerance(leak, leak_low_gmin, GMIN_REL, 0.0, unit="W")


def arcs(cell):
    """[(pin, side vector)] of every arc of a declared cell, inputs in declared order."""
    return [(p, side) for p in cell.inputs for side in cell.side_vectors(p)]


def parts(cell):
    """The arc indices (into arcs(cell)) of each run of a cell: one list for a cell of at most
    ARCS_PER_JOB arcs (a tie cell: one empty list), else ceil(arcs / ARCS_PER_JOB) runs of
    consecutive arcs, as equal in number as can be."""
    n = len(arcs(cell))
    k = max(1, -(-n // ARCS_PER_JOB))
    return [list(range(n * i // k, n * (i + 1) // k)) for i in range(k)]


def node(pin):
    return f"in_{pin.lower()}"


def deck(cell, corner, netlist, model_file, points, tight=1.0, only=None):
    """The ngspice deck text for one cell at one corner (cell: a cells.Cell; model_file: the
    kit's models for it, char/models.py): the DC part and the transients of the arcs whose
    indices (in arcs(cell)) are in only (default: all)."""
    meas = charlib.config()["measure"]
    vdd = corner["vdd"]
    ports = charlib.subckt_ports(netlist, cell.name)
    nodes = {p: node(p) for p in cell.inputs}
    nodes.update({cell.output: "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"})
    if sorted(ports) != sorted(nodes):
        sys.exit(f"char: {netlist}: ports {ports} do not match the declaration {sorted(nodes)}")
    lo = meas["slew_lower_pct"] / 100.0
    hi = meas["slew_upper_pct"] / 100.0
    mid = meas["delay_pct"] / 100.0
    st = meas["settle_pct"] / 100.0
    win = corner["window_ns"] * 1e-9
    vectors = list(cell.vectors())
    L = []
    w = L.append
    w(f"* Bract characterization deck: {cell.name} at {corner['name']} (char/characterize.py)")
    w(".option scale=1e-6")  # cell netlists give W and L in um, the models want m
    # The corner's section of the kit's models with only the subcircuits the cell uses
    # (char/models.py: 3.8 s less CPU per run, the same numbers; `make char-models` checks it).
    w(f'.include "{model_file}"')
    w(f".temp {corner['temp_c']}")
    w(f'.include "{netlist}"')
    w(f".param vdd={vdd}")
    w("VPWR vpwr 0 {vdd}")
    # Each input's source is a linear ramp from its starting to its final level as
    # RAMP_SEGMENTS equal pieces: each corner is a breakpoint, so the solver samples the whole
    # ramp finely (the short-circuit current flows through no capacitor, so step control
    # alone would not resolve it). A side input holds one level. Every analysis sets its
    # sources' levels and ramps and the load by `alter` (levels()), so the cards only give
    # the shape (0 V here).
    for p in cell.inputs:
        pts = ["0 0"] + [f"{1e-9 * (1 + k / RAMP_SEGMENTS):g} 0" for k in range(RAMP_SEGMENTS + 1)]
        w(f"V_{p.lower()} {nodes[p]} 0 PWL({' '.join(pts)})")
    w(f"XDUT {' '.join(nodes[p] for p in ports)} {cell.name}")
    # The load behind a 0 V source: the charge it takes is integrated from its own current,
    # in the same time steps as the supply's (char/POWER.md, the load term).
    w("VL y yl 0")
    w("CL yl 0 1e-15")
    # Tolerances as a .option card: the deck never runs `reset` (which would drop options set
    # in the .control block and fall back to the card), so the card holds throughout but for
    # gmin, which the DC part sets with the `option` command (DC_NOTE).
    opts = sim(corner)
    for k in ("reltol", "abstol", "vntol", "chgtol"):
        opts[k] /= tight
    w(".option " + " ".join(f"{k}={v:g}" for k, v in opts.items()) + f" method={METHOD}")
    w(".control")
    w("set num_threads=1")
    w("set numdgt=12")
    # SAVE_NOTE: only the vectors the deck reads are kept (the inputs, the output, the currents
    # of the supply, the load and the inputs' sources), not every node of the extracted netlist:
    # the same numbers (the solution is not changed), 2 % less transient time (INV_X4 at 1.8 V,
    # ngspice rusage: 9.82 s against 10.05 s).
    w("save v(y) " + " ".join(f"v({nodes[p]})" for p in cell.inputs) + " i(vpwr) i(vl) "
      + " ".join(f"i(v_{p.lower()})" for p in cell.inputs))

    held = {}

    def levels(vec0, vec1, t0=1e-9, tr=1e-9, c=None):
        """Every input source as the ramp from its level in vec0 to vec1 from t0 for tr (a
        side input or a DC vector: one level, on the same breakpoints), and the load c (pF),
        by `alter`; a source or load already holding its shape is left alone."""
        for p in cell.inputs:
            v0, v1 = vdd * vec0[p], vdd * vec1[p]
            pts = [0.0, v0, t0, v0]
            for k in range(1, RAMP_SEGMENTS + 1):
                f = k / RAMP_SEGMENTS
                pts += [t0 + tr * f, v0 + (v1 - v0) * f]
            text = f"alter @v_{p.lower()}[pwl] = [ {' '.join(f'{x:.12g}' for x in pts)} ]"
            if held.get(p) != text:
                w(text)
                held[p] = text
        if c is not None and held.get("CL") != c:
            w(f"alter @cl[capacitance] = {c * 1e-12:.12g}")
            held["CL"] = c

    # DC_NOTE: the DC part, per input vector its sources set by `alter` (no alterparam +
    # reset: a reset re-parses the deck; AOI32_X1's 2 x 32 operating points at 1.8 V took
    # 3.3 s of CPU so, 1.35 s now, the same values), first at gmin / GMIN_DROP (the leakage check), then
    # at the deck's gmin, which the transients keep: function, leakage and the settle level
    # of an output edge ending in that vector (its DC level, not the rail: at 0.3 V the low
    # level sits 0.4 mV up) -+ settle_pct. The `option gmin` command takes effect on the
    # next analysis without a reset: char/stop_edges.py's gmin cases show both switches
    # (a supply current gmin x VDD just past and inside the leakage check's limit).
    w(f"option gmin={opts['gmin'] / GMIN_DROP:g}")
    for k, vec in enumerate(vectors):
        levels(vec, vec)
        w("op")
        w(f"echo @DCG {k}")
        w("print i(vpwr)")
        w("echo @/")
        w("destroy all")   # TRAN_NOTE
    w(f"option gmin={opts['gmin']:g}")
    for k, vec in enumerate(vectors):
        levels(vec, vec)
        w("op")
        w(f"echo @DC {k}")
        w("print v(y) i(vpwr)")
        w("echo @/")
        w(f"let thr = v(y) {'-' if cell.value(vec) else '+'} {vdd * st:.9g}")
        w(f"set settle_{k} = \"$&thr\"")
        w("destroy all")   # TRAN_NOTE

    # TRAN_NOTE: the transients `alter` the sources and the load (levels()), no alterparam +
    # reset (a reset re-parses the deck: 0.09 s per transient on AOI21_X1 at 1.8 V, as long as
    # its simulation), and each drops its plot after printing (`destroy all`: kept plots made
    # each further transient slower, 0.13 s -> 0.37 s over AOI21_X1's 490). The tables agree
    # with the reset deck within 0.1 % (simulator noise; make char-converge judges the deck).
    for a, (pin, side) in enumerate(arcs(cell)):
        if only is not None and a not in only:
            continue
        q = pin.lower()
        for (i, j, s, c) in points:
            ramp = s * 1e-9 / (hi - lo)
            t0 = ramp
            for edge in ("rise", "fall"):          # input edge
                v0, v1 = (0, 1) if edge == "rise" else (1, 0)
                start, end = {**side, pin: v0}, {**side, pin: v1}
                oe = "rise" if cell.value(end) else "fall"
                levels(start, end, t0, ramp, c)
                w(f"tran {win / 1000 / tight:.6e} {win:.6e} 0 {win / STEPS_PER_WINDOW / tight:.6e}")
                w(f"meas tran ta when v({nodes[pin]})={vdd * mid:.9g} {edge}=1")
                w(f"meas tran ty when v(y)={vdd * mid:.9g} {oe}=1")
                w(f"meas tran tlo when v(y)={vdd * lo:.9g} {oe}=1")
                w(f"meas tran thi when v(y)={vdd * hi:.9g} {oe}=1")
                w(f"meas tran ts when v(y)=$settle_{vectors.index(end)} {oe}=1")
                # The delay and the transition as TRIG/TARG differences (DELAY_NOTE).
                w(f"meas tran dly trig v({nodes[pin]}) val={vdd * mid:.9g} {edge}=1 "
                  f"targ v(y) val={vdd * mid:.9g} {oe}=1")
                first, last = (lo, hi) if oe == "rise" else (hi, lo)
                w(f"meas tran trn trig v(y) val={vdd * first:.9g} {oe}=1 "
                  f"targ v(y) val={vdd * last:.9g} {oe}=1")
                # The energy window runs charlib.ENERGY_SPANS times the edge's own time scale
                # (the larger of delay and transition) past the end of the input
                # ramp: an internal node of a stack settles on that scale after the
                # output has (NAND2_X1's at 0.3 V: 6 % of the energy), while the
                # slow leakage-driven drift of a node that ends floating does not
                # belong to the edge; at slow slews the ramp itself moves charge.
                w("let span = abs(ty - ta)")
                w("if span lt abs(thi - tlo)")
                w("let span = abs(thi - tlo)")
                w("end")
                w(f"let te = {t0 + ramp:.9e} + {charlib.ENERGY_SPANS} * span")
                w(f"if te gt {win:.9e}")
                w(f"let te = {win:.9e}")
                w("end")
                w("meas tran vy0 find v(y) at=0")
                w("meas tran q integ i(vpwr) from=0 to=$&te")
                w("meas tran ql integ i(vl) from=0 to=$&te")
                w(f"meas tran qin integ i(v_{q}) from=0 to=$&te")
                w(f"echo @TR {a} {i} {j} {edge}")
                for v in MEASURED:
                    w(f"print {v}")   # one by one: a missing vector voids a whole print
                w("echo @/")
                w("destroy all")   # TRAN_NOTE
    w("echo @END")
    w(".endc")
    w(".end")
    return "\n".join(L) + "\n"


NUM = re.compile(r"^\s*([a-z0-9_().]+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse(log):
    """{('DC', k): {...}, ('DCG', k): {...}, ('TR', arc, i, j, edge): {...}}; '@END'
    must be there."""
    res, key, ended = {}, None, False
    for line in log.splitlines():
        if line.startswith(("@DC ", "@DCG ")):
            tag, k = line.split()
            key = (tag[1:], int(k))
            res[key] = {}
        elif line.startswith("@TR "):
            _, a, i, j, e = line.split()
            key = ("TR", int(a), int(i), int(j), e)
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


def table_points(corner, points):
    """[(i, j, slew, load)] simulated at a corner: every table point, or with points
    "edges" the four extreme ones only (convergence check)."""
    slews, loads = corner["slews_ns"], corner["loads_pf"]
    pts = [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    if points == "edges":
        last_i, last_j = len(slews) - 1, len(loads) - 1
        pts = [p for p in pts if p[0] in (0, last_i) and p[1] in (0, last_j)]
    return pts


def run(args):
    kit = bractkit.require_kit()
    corner = charlib.corner(args.corner)
    try:
        cell = cells.by_name(args.cell)
    except (cells.DeclError, FileNotFoundError, OSError) as e:
        sys.exit(f"char: {args.cell} is not a declared logic or tie cell: {e}")
    if cell.physical:
        sys.exit(f"char: {cell.name} is a physical-only cell")
    netlist = Path(args.netlist).resolve()
    if not netlist.exists():
        sys.exit(f"char: netlist {netlist} is missing")
    pts = table_points(corner, args.points)
    only, part = None, None
    if args.part:
        split = parts(cell)
        m = re.fullmatch(r"([0-9]+)/([0-9]+)", args.part)
        if not m or int(m.group(2)) != len(split) or not 1 <= int(m.group(1)) <= len(split):
            sys.exit(f"char: --part {args.part}: {cell.name} runs as {len(split)} part(s), "
                     f"1/{len(split)} to {len(split)}/{len(split)} (parts())")
        part = args.part
        only = split[int(m.group(1)) - 1]
    work = Path(args.work or Path(args.out).with_suffix("")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    name = cell.name
    sp = work / f"{name}.sp"
    model_file = work / "models.spice"
    model_file.write_text(models.pruned(kit, corner["models"], netlist))
    sp.write_text(deck(cell, corner, str(netlist), model_file, pts, args.tight, only))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True,
                       env=env, cwd=work)
    log = r.stdout + r.stderr
    (work / f"{name}.out").write_text(log)
    rec = read_run(cell, corner, netlist, args.points, args.tight, log, r.returncode, work / f"{name}.out",
                   only, part)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    if cell.tie:
        print(f"char: {name} {corner['name']}: a tie cell, its DC level and leakage bound -> {out}")
    else:
        print(f"char: {name} {corner['name']}{' part ' + part if part else ''}: {len(rec['arcs'])} arcs "
              f"x {len(pts)} points x 2 edges -> {out}")


def read_run(cell, corner, netlist, points, tight, log, rc, logpath, only=None, part=None):
    """The characterizer's reader: the record of one run from ngspice's output `log` (exit
    status rc, kept at logpath) of the deck for cell at corner over table_points(corner,
    points), its arcs those whose indices are in only (default: all; part, "I/N", is then
    written into the record for merge()). Stops (sys.exit, reason printed) on every fault
    the module's docstring names, and when the output lacks the deck's end marker (@END)."""
    pts = table_points(corner, points)
    slews, loads = corner["slews_ns"], corner["loads_pf"]
    sp = Path(logpath).with_suffix(".sp")
    work, name = Path(logpath).parent, Path(logpath).stem
    res, ended = parse(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|singular matrix|failed", ln)]
    if rc != 0 or not ended:
        for ln in bad[:20]:
            print("  ngspice:", ln)
        sys.exit(f"char: ngspice run {sp} failed (exit {rc}, end marker "
                 f"{'seen' if ended else 'MISSING'}, {len(bad)} error lines); log {work}/{name}.out")
    vdd = corner["vdd"]
    meas = charlib.config()["measure"]
    vectors = list(cell.vectors())
    # DC: the declared function must hold at every vector; leakage per vector.
    leak, dc = [], []
    for k, vec in enumerate(vectors):
        d, g = res.get(("DC", k)), res.get(("DCG", k))
        state = cells.when(vec)
        if not d or "v(y)" not in d or not g or "i(vpwr)" not in g:
            sys.exit(f"char: DC result for {state} missing")
        want = cell.value(vec)
        ok, why = dc_function_gate(d["v(y)"], want, vdd)
        print(f"char: DC {state}: {cell.output}={d['v(y)']:.6g} V: {why}")
        if not ok:
            sys.exit(f"char: function check failed: {state} gives {cell.output}={d['v(y)']:.4g} V, "
                     f"expected {want * vdd:.4g} V ({cell.function}): {why}")
        lk, lk_low = -d["i(vpwr)"] * vdd, -g["i(vpwr)"] * vdd
        if cell.tie:
            # No measurable supply current at either gmin: the leakage is below the resolution,
            # and the record carries its bound, VDD x abstol.
            for gm, i in ((SIM["gmin"], -d["i(vpwr)"]), (SIM["gmin"] / GMIN_DROP, -g["i(vpwr)"])):
                ok, why = tie_leak_gate(i, sim(corner)["abstol"])
                print(f"char: tie leakage at gmin {gm:g}: {why}")
                if not ok:
                    sys.exit(f"char: {cell.name} draws a supply current at DC: {why}")
            leak.append(sim(corner)["abstol"] * vdd)
            dc.append(d["v(y)"])
            continue
        ok, why = gmin_gate(lk, lk_low)
        print(f"char: leakage {state}: {lk:.6g} W at gmin {SIM['gmin']:g}, {lk_low:.6g} W at "
              f"gmin / {GMIN_DROP:g}: {why}")
        if not ok:
            sys.exit(f"char: leakage at {state} moves with gmin: {why}")
        if lk <= 0:
            sys.exit(f"char: leakage at {state} is {lk:.3e} W (not > 0)")
        leak.append(lk)
        dc.append(d["v(y)"])
    n1, n2 = len(slews), len(loads)
    out_arcs = []
    for a, (pin, side) in enumerate(arcs(cell)):
        if only is not None and a not in only:
            continue
        T = {k: [[None] * n2 for _ in range(n1)] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        cap = {"rise": [], "fall": []}
        for (i, j, s, c) in pts:
            for edge in ("rise", "fall"):
                d = res.get(("TR", a, i, j, edge), {})
                miss = [k for k in MEASURED if k not in d]
                if miss:
                    why = (f"the output did not settle within window_ns={corner['window_ns']}"
                           if "ts" in miss else "ngspice did not measure them")
                    sys.exit(f"char: {pin} ({cells.when(side) or 'no side inputs'}) slew={s} ns "
                             f"load={c} pF input {edge}: measurement(s) {miss} missing: {why}; "
                             f"log {work}/{name}.out")
                v0, v1 = (0, 1) if edge == "rise" else (1, 0)
                k0, k1 = vectors.index({**side, pin: v0}), vectors.index({**side, pin: v1})
                oe = "rise" if cell.value(vectors[k1]) else "fall"
                ok, why = start_gate(d["vy0"], dc[k0], vdd, meas["settle_pct"])
                if not ok:
                    sys.exit(f"char: output not at its DC level at t=0 ({d['vy0']} V, DC {dc[k0]} V): {why}")
                delay, trans = d["dly"], d["trn"]
                # A delay may be negative (slow input, tiny load, switching point
                # away from 50%: the output crosses 50% before the input does).
                # A transition may not.
                if trans <= 0 or not (d["thi"] > d["ta"] - 10 * s * 1e-9):
                    sys.exit(f"char: bad transition at slew={s} load={c} output {oe}: {trans}")
                # The energy convention, char/POWER.md: the supply's energy from t = 0 (the
                # starting DC state) to te, less the DC leakage of the starting state up to
                # the output's 50 % crossing and of the final state after it; a rising output
                # also less VDD x the charge the load took over the window (C_L dV: the load's
                # switching energy, which STA books as 1/2 C VDD^2 per edge).
                e_vpwr = -d["q"] * vdd - leak[k0] * d["ty"] - leak[k1] * (d["te"] - d["ty"])
                if oe == "rise":
                    e_int = e_vpwr - vdd * d["ql"]
                else:
                    e_int = e_vpwr
                qin = -d["qin"] if edge == "rise" else d["qin"]
                cap[edge].append(qin / vdd)
                T[f"cell_{oe}"][i][j] = delay * 1e9              # ns
                T[f"{oe}_transition"][i][j] = trans * 1e9        # ns
                T[f"{oe}_power"][i][j] = e_int * 1e12            # pJ (= pF * V^2)
        out_arcs.append({
            "pin": pin,
            "side": cells.when(side),
            "sense": cell.sense(pin, side),  # under this side vector: never non_unate
            "tables": T,
            # pF: the mean over the simulated points (all, or the four extremes)
            "rise_capacitance_pf": sum(cap["rise"]) / len(cap["rise"]) * 1e12,
            "fall_capacitance_pf": sum(cap["fall"]) / len(cap["fall"]) * 1e12,
        })
    if bad:
        for ln in bad[:20]:
            print("  ngspice:", ln)
        sys.exit(f"char: ngspice reported {len(bad)} error lines; log {work}/{name}.out")
    rec = {
        "cell": name,
        "corner": corner["name"],
        "netlist": str(netlist),
        "function": cell.function,
        "inputs": cell.inputs,
        "output": cell.output,
        "vdd": vdd,
        "index_1_ns": slews,
        "index_2_pf": loads,
        "points": "edges" if points == "edges" else "all",
        "arcs": out_arcs,
        "leakage_nw": {cells.when(v): leak[k] * 1e9 for k, v in enumerate(vectors)},
        "sim": {k: (v / tight if k in ("reltol", "abstol", "vntol", "chgtol") else v)
                for k, v in sim(corner).items()},
    }
    if part:
        rec["part"] = part
    return rec


def merge(files, out):
    """The record of a cell characterized in parts (parts()) from its parts' records: every
    part once, each the same run but for its arcs (the DC part's leakage included, value for
    value), their arcs together every arc of the cell once, in order. Stops otherwise."""
    recs = [json.loads(Path(f).read_text()) for f in files]
    if not recs:
        sys.exit("char: merge: no part records")
    first = recs[0]
    try:
        cell = cells.by_name(first["cell"])
    except (cells.DeclError, FileNotFoundError, OSError) as e:
        sys.exit(f"char: merge: {first['cell']} is not a declared cell: {e}")
    n = len(parts(cell))
    got = sorted(r.get("part", "") for r in recs)
    want = sorted(f"{i + 1}/{n}" for i in range(n))
    if got != want:
        sys.exit(f"char: merge: {cell.name} {first['corner']}: parts {got} given, {want} needed "
                 f"(parts())")
    recs.sort(key=lambda r: int(r["part"].split("/")[0]))
    for r in recs:
        for k in sorted(set(r) | set(first)):
            if k not in ("arcs", "part") and r.get(k) != first.get(k):
                sys.exit(f"char: merge: {cell.name} {first['corner']}: part {r['part']} differs from "
                         f"part {recs[0]['part']} in {k!r}")
    merged = {k: v for k, v in recs[0].items() if k != "part"}
    merged["arcs"] = [a for r in recs for a in r["arcs"]]
    have = [(a["pin"], a["side"]) for a in merged["arcs"]]
    need = [(p, cells.when(side)) for p, side in arcs(cell)]
    if have != need:
        sys.exit(f"char: merge: {cell.name} {first['corner']}: the parts' arcs {have} are not the "
                 f"cell's {need}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")
    print(f"char: {cell.name} {first['corner']}: {len(recs)} parts, {len(have)} arcs -> {out}")


def gate_cases(path):
    """Synthetic values through the characterizer's level and gmin gates (no simulation).
    Lines: name gate vdd level v expect tag, gate dc (dc_function_gate: level = the
    logic level, 0 or 1) or start (start_gate: level = the DC level in V, limit
    settle_pct of char/corners.toml); v = the output level fed, V; or gate gmin
    (gmin_gate: level = the leakage at gmin / GMIN_DROP, v = at gmin, W; vdd unused), or
    gate tie (tie_leak_gate: v = the supply current, A; vdd names the corner whose abstol
    is the limit; level unused).
    Each gate needs a failing and a passing case on each side of each of its levels
    (dc: high, low; start: dc; gmin: rel; tie: tie), gates.run_cases."""
    settle_pct = charlib.config()["measure"]["settle_pct"]

    def judge(gate, vdd, level, v):
        vdd, level, v = float(vdd), float(level), float(v)
        if gate == "dc":
            ok, why = dc_function_gate(v, int(level), vdd)
        elif gate == "start":
            ok, why = start_gate(v, level, vdd, settle_pct)
        elif gate == "gmin":
            ok, why = gmin_gate(v, level)
            return ok, why, f" [gmin] {v:.9g} W against {level:.9g} W", gate
        elif gate == "tie":
            at = [k for k in charlib.config()["corner"] if abs(k["vdd"] - vdd) < 1e-9]
            if len(at) != 1:
                raise gates.Unknown(f"VDD {vdd:g}: {len(at)} corners of char/corners.toml")
            ok, why = tie_leak_gate(v, sim(at[0])["abstol"])
            return ok, why, f" [tie] I(VPWR) {v:.9g} A", gate
        else:
            raise gates.Unknown(f"unknown gate {gate} (dc, start, gmin, tie)")
        return ok, why, (f" [{gate}] {v:.9g} V against "
                         f"{'logic level ' + str(int(level)) if gate == 'dc' else f'{level:g} V'}, "
                         f"VDD {vdd:g}"), gate
    need = (gates.each_side(("high", "low"), ("dc",)) + gates.each_side(("dc",), ("start",))
            + gates.each_side(("rel",), ("gmin",)) + gates.each_side(("tie",), ("tie",)))
    return gates.run_cases(path, "CHAR_GATE_CASES", 4, judge, need)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--gate-cases":
        sys.exit(gate_cases(sys.argv[2]))
    if len(sys.argv) >= 2 and sys.argv[1] == "--parts":
        # CELL:N for each cell named: its number of runs (parts(); the Makefile's split)
        for name in sys.argv[2:]:
            try:
                print(f"{name}:{len(parts(cells.by_name(name)))}")
            except (cells.DeclError, FileNotFoundError, OSError) as e:
                sys.exit(f"char: {name} is not a declared logic or tie cell: {e}")
        return
    if len(sys.argv) >= 2 and sys.argv[1] == "--merge":
        ap = argparse.ArgumentParser(description="merge a cell's part records (merge())")
        ap.add_argument("--merge", nargs="+", required=True, metavar="PART_JSON")
        ap.add_argument("--out", required=True)
        a = ap.parse_args()
        merge(a.merge, a.out)
        return
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work")
    ap.add_argument("--points", choices=("all", "edges"), default="all")
    ap.add_argument("--part", help="I/N: the I-th of the cell's N runs (parts())")
    ap.add_argument("--tight", type=float, default=1.0,
                    help="divide tolerances and step limits by this (convergence check)")
    run(ap.parse_args())


if __name__ == "__main__":
    main()
