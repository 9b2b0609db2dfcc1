#!/usr/bin/env python3
"""Read the spec file (and char/corners.toml), write the files the tools read.

  spec.py OUTDIR        writes OUTDIR/spec.tcl (Tcl array `spec`, read by the
                        OpenROAD scripts) and OUTDIR/<mode>.sdc per timing mode.

The spec file is flow/spec.toml, or the file BRACT_SPEC names (another block's spec: a
setting that only names an input file). load_spec() is its one reader: every script of
flow/ that needs the spec imports it from here. Its [block] table is the block the flow runs
(alu16); BRACT_BLOCK=NAME runs the block of the table [blocks.NAME] instead (crcchk, the
second block), which names its own top, rtl, verilog and kit_verilog and takes every other
[block] key it does not set (the supply nets) and every other table (floorplan .. corners)
from the one file.

It checks the spec against the corner list first: every Liberty corner of
char/corners.toml must be paired with an RC corner and a mode, and no other
corner may appear; each RC corner must name an existing kit rules file and be
the one the pairing rule (RC_RULE, rc_rule()) gives for the corner's name.
"""
import os
import sys
from pathlib import Path

import bractkit

ROOT = bractkit.ROOT
SPEC = Path(os.environ.get("BRACT_SPEC", ROOT / "flow" / "spec.toml"))
CORNERS = ROOT / "char" / "corners.toml"   # the one corner list (char/charlib.py reads it too)
RC_NAMES = ("min", "nom", "max")
# The pairing rule: a Liberty corner's RC corner follows the process corner its name starts
# with (tt_025C_1v80 -> tt): slow (ss) with the maximum interconnect RC, fast (ff) with the
# minimum, typical (tt) with the nominal, so that a corner's devices and its wires lean the
# same way. A process corner outside the rule (the skewed sf and fs) has no pairing.
RC_RULE = {"ss": "max", "ff": "min", "tt": "nom"}
PATHS = ("rtl", "verilog", "kit_verilog")   # [block] keys that name a file of the repo
BLOCK = os.environ.get("BRACT_BLOCK", "")   # "": the [block] table; NAME: [blocks.NAME]


def load_spec(block=None):
    """The spec, its [block] the one BRACT_BLOCK names (block: that name instead; "" the
    [block] table itself)."""
    import tomllib
    with open(SPEC, "rb") as f:
        s = tomllib.load(f)
    name = BLOCK if block is None else block
    if name:
        b = s.get("blocks", {}).get(name)
        if b is None:
            sys.exit(f"SPEC_ERROR BRACT_BLOCK={name}: no [blocks.{name}] table in {SPEC}")
        miss = [k for k in ("top",) + PATHS if k not in b]
        if miss:
            sys.exit(f"SPEC_ERROR [blocks.{name}] in {SPEC} does not name its {' '.join(miss)}")
        s["block"] = dict(s["block"], **b)
    return s


def block_names():
    """"" (the [block] table) and the name of each [blocks.NAME] table, in the file's order."""
    return [""] + list(load_spec("").get("blocks", {}))


def corner_models():
    """{Liberty corner name: its model section}, as char/corners.toml defines them."""
    import tomllib
    with open(CORNERS, "rb") as f:
        return {c["name"]: c["models"] for c in tomllib.load(f)["corner"]}


def corner_names():
    """Liberty corner names, as char/corners.toml defines them."""
    return list(corner_models())


def rc_file(kit, rc):
    return kit / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rc}.calibre"


def rc_rule(corner):
    """(RC corner, process corner) the pairing rule gives a Liberty corner name; the RC corner
    is None when the name's process corner is outside RC_RULE."""
    proc = corner.split("_", 1)[0]
    return RC_RULE.get(proc), proc


def check(spec, kit):
    """Errors (strings) in the pairing of Liberty, RC corner and mode."""
    err = []
    models = corner_models()
    libs = list(models)
    # The rule reads the process corner from the name: the name must say the models it uses.
    for c, m in models.items():
        if rc_rule(c)[1] != m:
            err.append(f"Liberty corner {c} (char/corners.toml) uses models {m!r}, its name says "
                       f"{rc_rule(c)[1]!r}: the pairing rule reads the name")
    paired = spec.get("corner", {})
    for c in libs:
        if c not in paired:
            err.append(f"Liberty corner {c} (char/corners.toml) has no [corner.{c}] in the spec")
    for c, p in paired.items():
        if c not in libs:
            err.append(f"[corner.{c}] is not a corner of char/corners.toml")
        if p.get("rc") not in RC_NAMES:
            err.append(f"[corner.{c}] rc = {p.get('rc')!r}, expected one of {RC_NAMES}")
        elif not rc_file(kit, p["rc"]).is_file():
            err.append(f"[corner.{c}] rules file {rc_file(kit, p['rc'])} is missing")
        rule, proc = rc_rule(c)
        if rule is None:
            err.append(f"[corner.{c}] process corner {proc!r} has no RC corner in the pairing rule "
                       f"(RC_RULE: {RC_RULE})")
        elif p.get("rc") != rule:
            err.append(f"[corner.{c}] rc = {p.get('rc')!r}, the pairing rule gives {rule!r} for "
                       f"process corner {proc} (RC_RULE: {RC_RULE})")
        if p.get("mode") not in spec.get("mode", {}):
            err.append(f"[corner.{c}] mode = {p.get('mode')!r} is not a [mode.*] table")
    return err


def sdc(spec, mode):
    """The SDC of one timing mode: a virtual clock, IO delays, loads, limits."""
    s, m, d = spec["sdc"], spec["mode"][mode], spec["derate"]
    ck = s["clock"]
    return "\n".join([
        f"# generated by flow/spec.py from {SPEC}, mode {mode}",
        "set_cmd_units -time ns -capacitance pF",
        f"create_clock -name {ck} -period {m['period']}",
        f"set_input_delay {m['input_delay']} -clock {ck} [all_inputs]",
        f"set_output_delay {m['output_delay']} -clock {ck} [all_outputs]",
        f"set_input_transition {m['input_transition']} [all_inputs]",
        f"set_load {s['output_load']} [all_outputs]",
        f"set_max_transition {m['max_transition']} [current_design]",
        f"set_max_capacitance {s['max_capacitance']} [current_design]",
        f"set_max_fanout {s['max_fanout']} [current_design]",
        f"set_timing_derate -early {d['early']}",
        f"set_timing_derate -late {d['late']}",
        "",
    ])


def tcl_value(v):
    if isinstance(v, (list, tuple)):
        return "{" + " ".join(str(x) for x in v) + "}"
    return "{" + str(v) + "}"


def spec_tcl(spec, kit, out):
    lines = [f"# generated by flow/spec.py from {SPEC}"]
    for sect in ("block", "floorplan", "place", "route", "pdn", "power", "sdc", "derate"):
        for k, v in spec[sect].items():
            if sect == "block" and k in PATHS:
                continue
            lines.append(f"set spec({sect}.{k}) {tcl_value(v)}")
    for k in PATHS:
        lines.append(f"set spec(block.{k}) {tcl_value(ROOT / spec['block'][k])}")
    lines.append(f"set spec(corners) {tcl_value(list(spec['corner']))}")
    lines.append(f"set spec(modes) {tcl_value(list(spec['mode']))}")
    for m in spec["mode"]:
        lines.append(f"set spec(mode.{m}.sdc) {tcl_value(out / (m + '.sdc'))}")
    for c, p in spec["corner"].items():
        lines.append(f"set spec(corner.{c}.rc) {tcl_value(p['rc'])}")
        lines.append(f"set spec(corner.{c}.rcfile) {tcl_value(rc_file(kit, p['rc']))}")
        lines.append(f"set spec(corner.{c}.mode) {tcl_value(p['mode'])}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: spec.py OUTDIR")
    kit = bractkit.require_kit("libs.tech/openlane")
    out = Path(sys.argv[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spec = load_spec()
    err = check(spec, kit)
    for e in err:
        print(f"SPEC_ERROR {e}")
    if err:
        sys.exit(1)
    for m in spec["mode"]:
        (out / f"{m}.sdc").write_text(sdc(spec, m))
    (out / "spec.tcl").write_text(spec_tcl(spec, kit, out))
    print(f"SPEC_OK {len(spec['corner'])} corners, {len(spec['mode'])} modes -> {out}")


if __name__ == "__main__":
    main()
