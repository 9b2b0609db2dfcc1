#!/usr/bin/env python3
"""What the block flow actually used equals the spec file and the template.

  check_spec.py OUTDIR
  check_spec.py --gate-cases tests/cases/block/spec_gate_cases.txt
  check_spec.py --timing-cases tests/cases/block/timing_gate_cases.txt
  check_spec.py --write-timing OUTDIR      rewrite the committed timing from OUTDIR's STA logs

The spec file is flow/spec.toml, or the file BRACT_SPEC names (read by flow/spec.py
load_spec()); the committed timing is flow/timing.toml, or the file BRACT_TIMING names
(TIMING below). Both settings only name an input file: another block's spec and timing.

Reads back, never the generator's own input:
  - per corner, the timer's print-back, written by the LAST commands of flow/sta.tcl (after
    every timing, limit and power command, so that a constraint changed late in the script
    shows): write_sdc (OUTDIR/<top>__<corner>.readback.sdc): clock name and period,
    input/output delay and input transition on every input/output port, output load,
    early/late derates, max transition / capacitance / fanout; the Liberty library the
    timer holds (STA_HELD_LIB); its parasitics: no unannotated driver
    (report_parasitic_annotation) and the wire capacitance it holds, summed over the nets
    (STA_HELD_WIRECAP), equal to the SPEF that OpenRCX wrote with the paired rules file;
    units (report_units) must be ns and pF as the SDC says;
  - per corner, the Liberty, RC rules file and SDC the STA run printed it used; the RC corner
    and the rules file OpenRCX read also against the pairing rule from the corner's name
    (flow/spec.py RC_RULE, rc_rule()), so that a spec file pairing a corner against the rule
    fails here too;
  - per corner, the worst setup slack and the critical-path delay against the committed
    timing (TIMING; timing_gate(): TIMING_REL, TIMING_FLOOR);
  - the routing run: utilization and aspect ratio (IFP log), placement density
    (GPL log), the tracks and supply wire widths written into the routed DEF.
A number is equal when |used - spec| <= max(REL x |spec|, FLOOR) (gate(), the one
place of the limit); --gate-cases feeds gate() synthetic (used, spec) pairs,
--timing-cases feeds timing_gate() synthetic ones.
Prints SPEC_USED lines and `SPEC_MISMATCH n`; exits 1 on any mismatch.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bractkit  # noqa: E402
import gates  # noqa: E402
import spec as specfile  # noqa: E402  (flow/spec.py: the spec file, BRACT_SPEC, and the pairing rule)

ROOT = bractkit.ROOT


# A number the tools used equals the spec's to 1e-6 relative, or 1e-6 (in the spec's
# unit: ns, pF, um, %) under 1.
REL = 1e-6
FLOOR = 1e-6


# The committed timing (flow/timing.toml, or the file BRACT_TIMING names: a setting that
# gives the flow another block's committed timing; it only names an input file): a corner's
# critical-path delay and worst setup slack may move by max(TIMING_REL x the committed
# critical-path delay, TIMING_FLOOR). The flow is deterministic (one thread, fixed seed), so
# a rerun gives the same figures to the printed digit (0.1 ps); 0.5 % of the path (23 ps at
# tt 1.8 V, 1.35 us at 0.3 V) is far under one stage on the path (about 100 ps at 1.8 V),
# so a changed cell, route or constraint on the path shows. The floor (1 ps, ten times the
# printed resolution) rules only for a path under 0.2 ns.
TIMING_REL = 0.005
TIMING_FLOOR = 0.001
TIMING = Path(os.environ.get("BRACT_TIMING", ROOT / "flow" / "timing.toml"))


def timing_gate(got, want, crit):
    """|got - want| <= max(TIMING_REL x crit, TIMING_FLOOR), crit the committed critical-path
    delay of the corner (the scale of both its figures). Returns (ok, why)."""
    return gates.tolerance(got, want, TIMING_REL, TIMING_FLOOR, ref=abs(crit), unit="ns")


def timing_cases(path):
    """Synthetic cases through timing_gate(). Lines: name kind committed crit got expect tag
    (kind: critical or slack; crit: the committed critical-path delay, the limit's scale).
    Each kind and term needs a failing and a passing case on each side."""
    def judge(kind, want, crit, got):
        if kind not in ("critical", "slack"):
            raise gates.Unknown(f"kind {kind!r} (critical, slack)")
        ok, why = timing_gate(float(got), float(want), float(crit))
        return ok, why, f": {kind} committed {want} (critical {crit}), got {got}", kind
    return gates.run_cases(path, "TIMING_GATE_CASES", 4, judge,
                           gates.each_side(("rel", "abs"), ("critical", "slack")))


def sta_figures(log):
    """(worst setup slack, critical-path delay) of an STA log, ns, or None."""
    t = log.read_text()
    w = re.findall(r"^STA_WNS (\S+)", t, re.M)
    c = re.findall(r"^STA_CRITICAL (\S+)", t, re.M)
    return (float(w[-1]), float(c[-1])) if w and c else None


def write_timing(out, spec):
    top = spec["block"]["top"]
    try:
        rel = Path(out).resolve().relative_to(ROOT)
    except ValueError:
        rel = out
    lines = ["# The routed block's timing, committed: per corner the worst setup slack and the",
             "# critical-path delay (input port to output port, late derate included), ns, as",
             "# flow/sta.tcl found them. flow/check_spec.py compares every run with them",
             "# (timing_gate: TIMING_REL, TIMING_FLOOR there).",
             "# Written by `make block-timing-update` (check_spec.py --write-timing) from the",
             f"# STA logs of the last block run ({rel}/sta__<corner>.log).",
             f'top = "{top}"', ""]
    for c in spec["corner"]:
        f = sta_figures(out / f"sta__{c}.log")
        if f is None:
            print(f"FAIL timing: no STA_WNS / STA_CRITICAL in {out / f'sta__{c}.log'}")
            return 1
        lines += [f"[corner.{c}]", f"wns = {f[0]:.4f}", f"critical = {f[1]:.4f}", ""]
    TIMING.write_text("\n".join(lines))
    print(f"TIMING_WRITTEN {TIMING}")
    return 0


def spef_wirecap(path):
    """The SPEF's capacitance summed over its nets (*D_NET totals), pF (C_UNIT 1 PF), and
    the count of nets with a capacitance."""
    t = path.read_text()
    if not re.search(r"^\*C_UNIT 1 PF", t, re.M):
        raise ValueError(f"{path}: C_UNIT is not 1 PF")
    caps = [float(v) for v in re.findall(r"^\*D_NET \S+ (\S+)", t, re.M)]
    return sum(caps), sum(1 for c in caps if c > 0)


def gate(used, want):
    """|used - want| <= max(REL x |want|, FLOOR) (gates.tolerance). Returns (ok, why); why
    starts with the tag in|OUT:side:term (side of the spec value: above, below, equal;
    term: rel when the relative limit rules, abs when the floor does)."""
    return gates.tolerance(used, want, REL, FLOOR)


def gate_cases(path):
    """Synthetic (used, spec) pairs through gate(). Lines: name spec used expect tag.
    Each term needs a failing and a passing case on each side (gates.run_cases)."""
    def judge(want, used):
        ok, why = gate(used, want)
        return ok, why, f": spec {want}, used {used}", None
    return gates.run_cases(path, "SPEC_GATE_CASES", 2, judge, gates.each_side(("rel", "abs")))


class Judge:
    def __init__(self):
        self.bad = []

    def eq(self, what, used, want):
        why = ""
        if isinstance(want, (int, float)) and not isinstance(want, bool):
            ok, why = gate(used, want)
            why = f": {why}"
        else:
            ok = used == want
        print(f"SPEC_USED {what}: {used} (spec {want}) {'ok' if ok else 'MISMATCH'}{why}")
        if not ok:
            self.bad.append(f"{what}: used {used}, spec {want}{why}")

    def judged(self, what, used, want, ok, why):
        print(f"SPEC_USED {what}: {used} (spec {want}) {'ok' if ok else 'MISMATCH'}: {why}")
        if not ok:
            self.bad.append(f"{what}: used {used}, spec {want}: {why}")

    def miss(self, what):
        print(f"SPEC_USED {what}: MISSING")
        self.bad.append(f"{what}: not found in the tool's print-back")


def readback(j, sdc_text, tag, spec, mode):
    s, m, d = spec["sdc"], spec["mode"][mode], spec["derate"]
    ck = re.findall(r"^create_clock -name (\S+) -period (\S+)", sdc_text, re.M)
    if len(ck) != 1:
        j.miss(f"{tag} one create_clock (found {len(ck)})")
    else:
        j.eq(f"{tag} clock name", ck[0][0], s["clock"])
        j.eq(f"{tag} clock period", float(ck[0][1]), m["period"])

    def per_port(cmd, want, clocked):
        pat = (rf"^{cmd} (\S+) -clock \[get_clocks {{(\S+)}}\] .*\[get_ports {{(\S+)}}\]" if clocked
               else rf"^{cmd} (\S+) \[get_ports {{(\S+)}}\]")
        rows = re.findall(pat, sdc_text, re.M)
        if not rows:
            j.miss(f"{tag} {cmd}")
            return set()
        vals = {r[0] for r in rows}
        ports = {r[-1] for r in rows}
        if clocked:
            for c in {r[1] for r in rows}:
                j.eq(f"{tag} {cmd} clock", c, s["clock"])
        if len(vals) != 1:
            j.eq(f"{tag} {cmd} (one value on every port)", sorted(vals), want)
        else:
            j.eq(f"{tag} {cmd} on {len(ports)} ports", float(vals.pop()), want)
        return ports

    ins = per_port("set_input_delay", m["input_delay"], True)
    outs = per_port("set_output_delay", m["output_delay"], True)
    tins = per_port("set_input_transition", m["input_transition"], False)
    louts = per_port("set_load -pin_load", s["output_load"], False)
    if ins != tins:
        j.eq(f"{tag} ports with input transition", sorted(tins), sorted(ins))
    if outs != louts:
        j.eq(f"{tag} ports with output load", sorted(louts), sorted(outs))
    for kind in ("early", "late"):
        v = re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", sdc_text, re.M)
        j.eq(f"{tag} derate {kind}", float(v[-1]), d[kind]) if v else j.miss(f"{tag} derate {kind}")
    for cmd, want in (("set_max_transition", m["max_transition"]),
                      ("set_max_capacitance", s["max_capacitance"]),
                      ("set_max_fanout", s["max_fanout"])):
        v = re.findall(rf"^{cmd} (\S+) \[current_design\]", sdc_text, re.M)
        j.eq(f"{tag} {cmd}", float(v[-1]), want) if v else j.miss(f"{tag} {cmd}")
    return ins, outs


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--gate-cases":
        return gate_cases(sys.argv[2])
    if len(sys.argv) == 3 and sys.argv[1] == "--timing-cases":
        return timing_cases(sys.argv[2])
    if len(sys.argv) == 3 and sys.argv[1] == "--write-timing":
        return write_timing(Path(sys.argv[2]), specfile.load_spec())
    if len(sys.argv) != 2:
        sys.exit("usage: check_spec.py OUTDIR | --gate-cases FILE | --timing-cases FILE | --write-timing OUTDIR")
    out = Path(sys.argv[1])
    kit = bractkit.require_kit()
    spec = specfile.load_spec()
    tech = bractkit.tech()["template"]
    top = spec["block"]["top"]
    j = Judge()

    # ---- timing, per corner -------------------------------------------------
    for c, p in spec["corner"].items():
        tag = c
        log = out / f"sta__{c}.log"
        rb = out / f"{top}__{c}.readback.sdc"
        if not log.exists() or not rb.exists():
            j.miss(f"{tag} STA run ({log.name}, {rb.name})")
            continue
        t = log.read_text()
        m = re.search(r"^STA_CORNER (\S+) lib=(\S+) rc=(\S+) mode=(\S+)", t, re.M)
        if not m:
            j.miss(f"{tag} STA_CORNER")
            continue
        j.eq(f"{tag} Liberty", Path(m.group(2)).name, f"bract__{c}.lib")
        j.eq(f"{tag} rc corner", m.group(3), p["rc"])
        # The pairing rule (flow/spec.py RC_RULE) from the corner's name, not from the spec file:
        # a spec file that pairs a corner against the rule is caught here as well.
        rule, proc = specfile.rc_rule(c)
        j.eq(f"{tag} rc corner by the pairing rule (process corner {proc})", m.group(3), rule)
        j.eq(f"{tag} mode", m.group(4), p["mode"])
        rcx = re.search(r"^STA_RCX (\S+) -> ", t, re.M)
        want_rc = str(kit / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{p['rc']}.calibre")
        j.eq(f"{tag} OpenRCX rules", rcx.group(1) if rcx else None, want_rc)
        # OpenRCX says which file it read; it must be the same.
        rd = re.findall(r"Reading extraction model file (\S+)", t)
        j.eq(f"{tag} OpenRCX read", rd[-1] if rd else None, want_rc)
        j.eq(f"{tag} OpenRCX read by the pairing rule", rd[-1] if rd else None,
             str(specfile.rc_file(kit, rule)) if rule else None)
        sdcf = re.search(r"^STA_SDC (\S+)", t, re.M)
        j.eq(f"{tag} SDC file", Path(sdcf.group(1)).name if sdcf else None, f"{p['mode']}.sdc")
        for q, unit in (("time", "1ns"), ("capacitance", "1pF")):
            u = re.search(rf"^\s*{q} (\S+)\s*$", t, re.M)
            j.eq(f"{tag} timer {q} unit", u.group(1) if u else None, unit)
        # What the timer holds at the end of the script: its library and its parasitics, read
        # from the print-back section only (STA_PRINTBACK .. STA_DONE, the script's last lines).
        pbs = re.findall(r"^STA_PRINTBACK \S+$.*?^STA_DONE ", t, re.M | re.S)
        if not pbs:
            j.miss(f"{tag} print-back section (STA_PRINTBACK .. STA_DONE)")
        pb = pbs[-1] if pbs else ""
        libs = re.findall(r"^STA_HELD_LIB (\S+) (\S+)$", pb, re.M)
        j.eq(f"{tag} Liberty held at the end", [Path(f).name for _, f in libs], [f"bract__{c}.lib"])
        pa = {k: int(n) for n, k in re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$",
                                                pb, re.M)}
        if len(pa) < 2:
            j.miss(f"{tag} report_parasitic_annotation")
        else:
            j.eq(f"{tag} drivers without parasitics held at the end",
                 [pa["unannotated"], pa["partially unannotated"]], [0, 0])
        held = re.findall(r"^STA_HELD_WIRECAP (\S+) pF over (\d+) nets$", pb, re.M)
        sp = re.search(r"^STA_RCX \S+ -> (\S+)$", t, re.M)
        spef = Path(sp.group(1)) if sp else None
        if not held:
            j.miss(f"{tag} STA_HELD_WIRECAP")
        elif spef is None or not spef.exists():
            j.miss(f"{tag} SPEF written by OpenRCX ({spef})")
        else:
            cap, nets = spef_wirecap(spef)
            j.eq(f"{tag} wire capacitance held at the end = SPEF {spef.name}, pF", float(held[-1][0]), cap)
            j.eq(f"{tag} nets with wire capacitance held = SPEF nets with capacitance", int(held[-1][1]), nets)
        ins, outs = readback(j, rb.read_text(), tag, spec, p["mode"])
        # Every port the timer timed carries the spec's constraints.
        # (An output a tie cell drives, STA_CONSTANT in sta.tcl, has no path but carries them.)
        ends = set(re.findall(r"^STA_ENDPOINT (\S+) max ", t, re.M))
        const = set(re.findall(r"^STA_CONSTANT (\S+) max ", t, re.M))
        starts = set(re.findall(r"^STA_ENDPOINT \S+ max from (\S+)", t, re.M))
        if not ends or ends | const != outs:
            j.eq(f"{tag} outputs with output delay = timed endpoints and tie-cell outputs", sorted(outs),
                 sorted(ends | const))
        if not starts or not starts <= ins:
            j.eq(f"{tag} timed startpoints have an input delay", sorted(starts - ins), [])

    # ---- timing against the committed figures ------------------------------------
    import tomllib
    if not TIMING.exists():
        print(f"SPEC_USED committed timing {TIMING}: MISSING")
        j.bad.append(f"committed timing {TIMING}: the file is missing")
    else:
        tm = tomllib.loads(TIMING.read_text())
        if tm.get("top") != top:
            j.eq(f"{TIMING.name} top", tm.get("top"), top)
        for c in spec["corner"]:
            want = tm.get("corner", {}).get(c)
            got = sta_figures(out / f"sta__{c}.log") if (out / f"sta__{c}.log").exists() else None
            if want is None or got is None:
                j.miss(f"{c} timing ({'not in ' + TIMING.name if want is None else 'no STA figures'})")
                continue
            for k, g in (("wns", got[0]), ("critical", got[1])):
                ok, why = timing_gate(g, want[k], want["critical"])
                j.judged(f"{c} {'worst setup slack' if k == 'wns' else 'critical-path delay'} "
                         f"vs {TIMING.name}, ns", g, want[k], ok, why)

    # ---- placement and routing --------------------------------------------------
    rl = out / "route.log"
    d = out / f"{top}.def"
    if not rl.exists() or not d.exists():
        j.miss("route run (route.log, DEF)")
    else:
        t = rl.read_text()
        m = re.search(r"Defining die area using utilization: ([\d.]+)% and aspect ratio: ([\d.]+)", t)
        if m:
            j.eq("floorplan utilization %", float(m.group(1)), spec["floorplan"]["utilization"])
            j.eq("floorplan aspect ratio", float(m.group(2)), spec["floorplan"]["aspect_ratio"])
        else:
            j.miss("floorplan utilization (IFP-0107)")
        m = re.search(r"Placement target density:\s+([\d.]+)", t)
        j.eq("placement density", float(m.group(1)), spec["place"]["density"]) if m else j.miss("GPL density")
        dt = d.read_text()
        dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", dt).group(1))
        tr = {(a, l): (int(s0) / dbu, int(st) / dbu)
              for a, s0, st, l in re.findall(r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+)", dt, re.M)}
        want = {("X", "li1"): ("li_x_offset", "li_x_pitch"), ("Y", "li1"): ("m1_offset", "m1_pitch"),
                ("X", "met1"): ("m1_offset", "m1_pitch"), ("Y", "met1"): ("m1_offset", "m1_pitch")}
        for n in (2, 3, 4, 5):
            for a in "XY":
                want[(a, f"met{n}")] = (f"m{n}_offset", f"m{n}_pitch")
        for (a, l), (ko, kp) in want.items():
            if (a, l) not in tr:
                j.miss(f"DEF TRACKS {a} {l}")
                continue
            # make_tracks starts at the first track inside the die: offset modulo pitch.
            s0, st = tr[(a, l)]
            j.eq(f"DEF TRACKS {a} {l} pitch", st, tech[kp])
            j.eq(f"DEF TRACKS {a} {l} offset (mod pitch)", round(s0 % st, 4), round(tech[ko] % tech[kp], 4))
        sn = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", dt, re.S | re.M).group(0)
        widths = {}
        for l, w in re.findall(r"(?:ROUTED|NEW) (met\d) (\d+)", sn):
            if int(w):   # width 0: a via placement, not a wire
                widths.setdefault(l, set()).add(int(w) / dbu)
        j.eq("DEF follow-pin rail width (met1)", sorted(widths.get("met1", [])), [tech["rail_width"]])
        pl = spec["pdn"]["strap_layer"]
        j.eq(f"DEF strap width ({pl})", sorted(widths.get(pl, [])), [spec["pdn"]["strap_width"]])
    for b in j.bad:
        print(f"SPEC_FAULT {b}")
    print(f"SPEC_MISMATCH {len(j.bad)}")
    return 1 if j.bad else 0


if __name__ == "__main__":
    sys.exit(main())
