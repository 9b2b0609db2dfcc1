#!/usr/bin/env python3
"""The block flow, one step per subcommand; each step prints its evidence and
exits non-zero on a miss (never on the tools' exit codes alone: they lie).

  run.py spec            spec.tcl + one SDC per mode from the spec file (flow/spec.py)
  run.py route           OpenROAD: floorplan .. routed DEF; route DRVs, unrouted
                         nets, placement, latch-up tap reach
  run.py route_judge DIR judge a routing run already made in DIR
  run.py gds             Magic: DEF + our .mag cells -> merged GDS; the cells in it
                         must be the signed-off cell layouts, not abstracts
  run.py drc             Magic full DRC and the KLayout kit deck (signoff/ scripts)
  run.py lvs [--verilog V] [--out DIR]
                         Magic extraction + netgen against the routed netlist
  run.py sta CORNER [--def F] [--out DIR]
                         OpenRCX + OpenSTA at one corner (critical path, power, print-back)
  run.py specback        what the tools used == the spec file; timing == flow/timing.toml
  run.py figures         the block figures, from the logs of the steps above
  run.py kit             the same RTL on the kit's hs cells (build/synth/<top>_hs.v): route
                         and STA at tt 1.80 V into FLOW_KIT_OUT (build/flow_hs); comparison only

Paths (environment, defaults under build/): FLOW_OUT (build/flow), FLOW_TECH_TCL
(build/tech.tcl), FLOW_LEF (build/lib/bract.lef), FLOW_MAG (build/mag),
FLOW_LIBDIR (build/lib); FLOW_LOGIC, FLOW_TIES and FLOW_PHYS: the logic, the tie and the
physical-only cell names (the Makefile's CELLS, TIES and PHYS).
The scripts it runs (block.tcl, sta.tcl, spec.py, ...) are read from the folder this file is
in. The spec file (flow/spec.toml, or the one BRACT_SPEC names) has one reader, flow/spec.py
load_spec(), which this file imports from that folder too. The SDC, RC rules and paths come
from FLOW_OUT/spec.tcl, which spec.py writes (run.py spec).
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import bractkit
import spec as specfile   # flow/spec.py beside this file: the spec file (BRACT_SPEC) and its reader

ROOT = bractkit.ROOT
BUILD = ROOT / "build"
FLOW = Path(__file__).resolve().parent   # flow/: the scripts beside this one
SIGNOFF = ROOT / "signoff"
MAGIC = SIGNOFF / "run_magic.sh"   # Magic in batch with the kit's rc file


def env_path(name, default):
    return Path(os.environ.get(name, default)).resolve()


OUT = env_path("FLOW_OUT", BUILD / "flow")
TECH_TCL = env_path("FLOW_TECH_TCL", BUILD / "tech.tcl")
LEF = env_path("FLOW_LEF", BUILD / "lib" / "bract.lef")
MAG = env_path("FLOW_MAG", BUILD / "mag")
LIBDIR = env_path("FLOW_LIBDIR", BUILD / "lib")
PYTHON = os.environ.get("PYTHON", sys.executable)


def kit():
    k = bractkit.require_kit("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
                             "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre")
    return k


def tlef():
    return kit() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def top():
    return specfile.load_spec()["block"]["top"]


def cell_list(var):
    """Cell names from the top Makefile ($(CELLS) / $(PHYS)), passed by flow/flow.mk."""
    v = os.environ.get(var, "").split()
    if not v:
        raise Fail(f"{var} is not set (flow/flow.mk passes the Makefile's cell lists)")
    return v


def logic_cells():
    return cell_list("FLOW_LOGIC")


def phys_cells():
    return cell_list("FLOW_PHYS")


def tie_cells():
    """The tie cells ($(TIES)): laid out, extracted and compared as the logic cells (none is
    no fault: a library may declare none)."""
    return os.environ.get("FLOW_TIES", "").split()


def device_cells():
    """The cells that carry devices: logic and tie cells."""
    return logic_cells() + tie_cells()


class Fail(Exception):
    pass


def need(path, what):
    if not Path(path).exists():
        raise Fail(f"{what} {path} is missing")


def run(cmd, log, env=None, cwd=None):
    """Run a tool, its whole output into log; return the text. The exit code is
    printed but not trusted: the caller judges the markers."""
    t = time.monotonic()
    e = dict(os.environ, **(env or {}))
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=e, cwd=cwd,
                           stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    print(f"RAN {Path(cmd[0]).name} ({time.monotonic() - t:.1f} s, exit {r.returncode}) log {log}")
    return text, r.returncode


def marker(text, name, log):
    """The value(s) after the last `NAME ` line; Fail if the tool never printed it."""
    vals = re.findall(rf"^{name} (.*)$", text, re.M)
    if not vals:
        raise Fail(f"no {name} line in {log}: the tool did not get that far")
    return vals[-1].strip()


def count(text, name, log):
    v = marker(text, name, log)
    if not re.fullmatch(r"\d+", v):
        raise Fail(f"{name} is {v!r} in {log}, not a count")
    return int(v)


# ---------------------------------------------------------------------------
def step_spec(a):
    r = subprocess.run([PYTHON, str(FLOW / "spec.py"), str(OUT)])
    if r.returncode:
        raise Fail(f"{specfile.SPEC} does not pair every corner (see SPEC_ERROR)")


def inverter():
    """Our inverter: the logic cell declared with the function !A of its one input."""
    import cells
    for c in cells.declared():
        if c.logic and len(c.inputs) == 1 and [c.value({c.inputs[0]: b}) for b in (0, 1)] == [1, 0]:
            return c
    raise Fail("no logic cell is declared as an inverter (*@ function Y = !A)")


def or_env(extra=None):
    inv = inverter()
    e = {"FLOW_TECH_TCL": str(TECH_TCL), "FLOW_SPEC_TCL": str(OUT / "spec.tcl"),
         "FLOW_TLEF": str(tlef()), "FLOW_LEF": str(LEF), "FLOW_OUT": str(OUT),
         "FLOW_INVERTER": f"{inv.name} {inv.inputs[0]} {inv.output}"}
    e.update(extra or {})
    return e


def step_route(a):
    out = Path(a.out).resolve() if a.out else OUT
    route(out, Path(a.verilog).resolve() if a.verilog else None)


def route(out, verilog=None, lef=LEF, extra=None):
    """OpenROAD, flow/block.tcl: netlist (the spec's unless given) -> routed DEF in out, judged."""
    for p, w in ((TECH_TCL, "template Tcl (make build/tech.tcl)"), (lef, "cell LEF (make lef)"),
                 (OUT / "spec.tcl", "spec Tcl (run.py spec)")):
        need(p, w)
    out.mkdir(parents=True, exist_ok=True)
    extra = dict({"FLOW_OUT": str(out), "FLOW_LEF": str(lef)}, **(extra or {}))
    if verilog:
        need(verilog, "netlist")
        extra["FLOW_VERILOG"] = str(verilog)
    else:
        need(ROOT / specfile.load_spec()["block"]["verilog"], "synthesized netlist (flow/synth.py)")
    log = out / "route.log"
    rpt = out / "route_drc.rpt"
    rpt.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-exit", str(FLOW / "block.tcl")], log, or_env(extra))
    judge_route(out, lef)


def judge_route(out, lef=LEF):
    """Judge a routing run from its log, the router's DRC report and the DEF."""
    log = out / "route.log"
    rpt = out / "route_drc.rpt"
    need(log, "routing log")
    text = log.read_text(errors="replace")
    for m in re.findall(r"^(FLOW_ERROR .*|\[ERROR .*)$", text, re.M):
        print(m)
    if not re.search(r"^FLOW_DONE$", text, re.M):
        raise Fail(f"OpenROAD did not finish the flow (no FLOW_DONE in {log})")
    if not re.search(r"^FLOW_PLACEMENT_OK$", text, re.M):
        raise Fail("check_placement did not pass")
    drvs = count(text, "FLOW_ROUTE_DRVS", log)
    # The router's own DRC report: one `violation type:` entry per violation.
    n_rpt = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M)) if rpt.exists() else None
    unrouted = count(text, "FLOW_UNROUTED_COUNT", log)
    figs = marker(text, "FLOW_FIGURES", log)
    print(f"ROUTE_FIGURES {figs} wirelength={wirelength(text, log)}")
    print(f"ROUTE_DRVS {drvs} (detailed_route_num_drvs); report entries {n_rpt}")
    print(f"ROUTE_UNROUTED {unrouted}")
    if n_rpt is None:
        raise Fail(f"detailed_route wrote no DRC report {rpt}")
    if drvs or n_rpt:
        raise Fail(f"detailed routing left {max(drvs, n_rpt)} violation(s), see {rpt}")
    if unrouted:
        raise Fail(f"{unrouted} signal net(s) without routing")
    d = out / f"{top()}.def"
    need(d, "routed DEF")
    r = subprocess.run([PYTHON, str(FLOW / "check_taps.py"), str(lef), str(d)])
    if r.returncode:
        raise Fail("latch-up: a logic cell is out of reach of a tap (LU_MISS above)")


def wirelength(text, log):
    """The routed wirelength in um: the detailed router's own total after its last pass."""
    v = re.findall(r"^Total wire length = (\d+) um\.", text, re.M)
    if not v:
        raise Fail(f"no `Total wire length` line of the detailed router in {log}")
    return int(v[-1])


def step_route_judge(a):
    judge_route(Path(a.dir).resolve())


def step_gds(a):
    d = OUT / f"{top()}.def"
    need(d, "routed DEF (run.py route)")
    cells = device_cells() + phys_cells()
    for c in cells:
        need(MAG / f"{c}.mag", "cell layout (make mags)")
    gds = OUT / f"{top()}.gds"
    gds.unlink(missing_ok=True)
    env = {"FLOW_TLEF": str(tlef()), "FLOW_MAG": str(MAG), "FLOW_DEF": str(d), "FLOW_TOP": top(),
           "FLOW_CELLS": " ".join(cells), "FLOW_GDS": str(gds)}
    text, _ = run([str(MAGIC), str(FLOW / "merge.tcl")], OUT / "merge.log", env, cwd=OUT)
    for m in re.findall(r"^(MERGE_\w+ .*)$", text, re.M):
        print(m)
    if "MERGE_ERROR" in text or not re.search(r"^MERGE_OK ", text, re.M):
        raise Fail("Magic did not merge the block (no MERGE_OK)")
    for c in cells:
        # Magic prints where it read each cell; it must be our .mag folder.
        m = re.search(rf"^Cell {re.escape(c)} read from path (\S+)", text, re.M)
        if not m or Path(m.group(1)).resolve() != MAG:
            raise Fail(f"cell {c} was not read from {MAG}")
    need(gds, "merged GDS")
    # Reference: each cell written alone from its .mag by the sign-off GDS writer.
    ref = OUT / "cells"
    r = subprocess.run(["bash", str(SIGNOFF / "gds.sh"), str(MAG), str(ref), "bract_block_cells"] + cells,
                       env=dict(os.environ, PYTHON=PYTHON))
    if r.returncode:
        raise Fail("could not write the reference cell GDS from the .mag cells")
    r = subprocess.run([PYTHON, str(FLOW / "check_gds.py"), str(gds), top(), str(ref),
                        ",".join(device_cells()), ",".join(phys_cells())])
    if r.returncode:
        raise Fail("the merged GDS does not hold the signed-off cell layouts")


def step_drc(a):
    gds = Path(a.gds).resolve() if a.gds else OUT / f"{top()}.gds"
    need(gds, "merged GDS (run.py gds)")
    name = gds.stem
    bad = []
    r = subprocess.run(["bash", str(SIGNOFF / "drc_magic.sh"), str(gds), top(), str(OUT / f"{name}.drc_magic.log")])
    if r.returncode:
        bad.append("Magic full DRC")
    r = subprocess.run(["bash", str(SIGNOFF / "drc_klayout.sh"), str(gds), top(), str(OUT / f"{name}.klayout.lyrdb")],
                       env=dict(os.environ, PYTHON=PYTHON))
    if r.returncode:
        bad.append("KLayout kit deck")
    if bad:
        raise Fail(f"{' and '.join(bad)} not clean on {gds}")


def step_lvs(a):
    gds = Path(a.gds).resolve() if a.gds else OUT / f"{top()}.gds"
    ver = Path(a.verilog).resolve() if a.verilog else OUT / f"{top()}_lvs.v"
    out = Path(a.out).resolve() if a.out else OUT / "lvs"
    need(gds, "merged GDS (run.py gds)")
    need(ver, "LVS netlist (run.py route)")
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob("*"):
        f.unlink()
    lay = out / f"{top()}.spice"
    text, _ = run([str(MAGIC), str(FLOW / "extract.tcl")], out / "extract.log",
                  {"FLOW_GDS": str(gds), "FLOW_TOP": top(), "FLOW_SPICE": str(lay)}, cwd=out)
    for m in re.findall(r"^(EXTRACT_\w+ .*)$", text, re.M):
        print(m)
    if "EXTRACT_ERROR" in text or not re.search(r"^EXTRACT_OK ", text, re.M) or not lay.exists():
        raise Fail("Magic extraction did not finish")
    n_inst = len(re.findall(r"^X", lay.read_text(), re.M))
    print(f"LVS_LAYOUT_NETLIST {lay} ({n_inst} X lines)")
    rpt = out / f"{top()}.lvs.txt"
    schem = [str(ROOT / "cells" / f"{c}.spice") for c in device_cells()]
    env = {"FLOW_LAYOUT": str(lay), "FLOW_CELL_SPICE": " ".join(schem), "FLOW_VERILOG": str(ver),
           "FLOW_TOP": top(), "FLOW_SETUP": str(kit() / "libs.tech/netgen/sky130A_setup.tcl"),
           "FLOW_REPORT": str(rpt)}
    text, _ = run(["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], out / "netgen.log", env, cwd=out)
    js = out / f"{top()}.lvs.json"
    if not js.exists():
        raise Fail(f"netgen wrote no JSON {js}")
    r = subprocess.run([PYTHON, str(SIGNOFF / "lvs_judge.py"), str(js), top(), str(rpt)])
    if r.returncode:
        raise Fail(f"block LVS does not match (netgen report {rpt})")


def lib_path(corner):
    return LIBDIR / f"bract__{corner}.lib"


def step_sta(a):
    corner = a.corner
    d = Path(a.def_).resolve() if a.def_ else OUT / f"{top()}.def"
    out = Path(a.out).resolve() if a.out else OUT
    need(lib_path(corner), "Liberty (make liberty)")
    sta(corner, d, out, lib_path(corner), LEF)


def sta(corner, d, out, lib, lef, ties=None):
    """OpenRCX + OpenSTA at one corner of the spec on the routed DEF d, judged. The SDC is the
    one spec.tcl names for the corner's mode."""
    s = specfile.load_spec()
    if corner not in s["corner"]:
        raise Fail(f"corner {corner} is not paired in {specfile.SPEC}")
    out.mkdir(parents=True, exist_ok=True)
    need(d, "routed DEF (run.py route)")
    extra = {"FLOW_CORNER": corner, "FLOW_DEF": str(d), "FLOW_LIB": str(lib), "FLOW_OUT": str(out),
             "FLOW_LEF": str(lef), "FLOW_TIE_CELLS": " ".join(ties if ties is not None else tie_cells())}
    log = out / f"sta__{corner}.log"
    text, _ = run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, or_env(extra))
    for m in re.findall(r"^(STA_(?:CORNER|RCX|SDC|ENDPOINT|CONSTANT|UNCONSTRAINED|LIMIT|CRITICAL|POWER|HELD|ERROR)\S* .*|\[ERROR .*)$",
                        text, re.M):
        print(m)
    marker(text, "STA_DONE", log)
    crit = critical(text, log)
    pw = power(text, log)
    print(f"STA_POWER_TOTAL {corner} {pw['total']:.6e} W (internal {pw['internal']:.6e}, switching "
          f"{pw['switching']:.6e}, leakage {pw['leakage']:.6e})")
    n_unc = count(text, "STA_UNCONSTRAINED_COUNT", log)
    n_lim = count(text, "STA_LIMIT_VIOLATIONS", log)
    lim_slack = dict(re.findall(r"^STA_LIMIT_SLACK (\S+) (\S+)$", text, re.M))
    n_end = len(set(re.findall(r"^STA_ENDPOINT (\S+) max ", text, re.M)))
    wns, whs = float(marker(text, "STA_WNS", log)), float(marker(text, "STA_WHS", log))
    print(f"STA_RESULT {corner} endpoints={n_end} unconstrained={n_unc} limit_violations={n_lim} "
          f"wns={wns:.4f} whs={whs:.4f} critical={crit:.4f} ns")
    faults = []
    if n_end == 0:
        faults.append("no constrained endpoint at all")
    if n_unc:
        faults.append(f"{n_unc} unconstrained endpoint(s) or missing path(s)")
    if n_lim:
        faults.append(f"{n_lim} max slew/capacitance/fanout violation(s)")
    for k in ("max_slew", "max_capacitance", "max_fanout"):
        if k not in lim_slack:
            faults.append(f"no STA_LIMIT_SLACK {k} line in {log}")
        elif float(lim_slack[k]) < 0:
            faults.append(f"{k} worst slack {lim_slack[k]} < 0 (limit violated)")
    if wns < 0:
        faults.append(f"setup slack {wns:.4f} ns < 0")
    if whs < 0:
        faults.append(f"hold slack {whs:.4f} ns < 0")
    if faults:
        raise Fail(f"STA {corner}: " + "; ".join(faults))


def critical(text, log):
    """The critical-path delay (ns) an STA log printed (STA_CRITICAL)."""
    v = marker(text, "STA_CRITICAL", log).split()[0]
    try:
        return float(v)
    except ValueError:
        raise Fail(f"STA_CRITICAL is {v!r} in {log}, not a delay")


def power(text, log):
    """report_power's Total row (W): internal, switching, leakage, total."""
    m = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.M)
    if not m:
        raise Fail(f"no report_power Total row in {log}")
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, m[-1])))


# ---------------------------------------------------------------------------
# The comparison run: the same RTL on the kit's hs cells (never signed off, never committed).
KIT_OUT = env_path("FLOW_KIT_OUT", BUILD / "flow_hs")


def hs_platform():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs"


def hs_config():
    """The hs platform's site, tap and fill cells (its config.mk)."""
    cfg = (hs_platform() / "config.mk").read_text()
    def val(k):
        m = re.search(rf"^export {k}\s*\??=\s*(.*)$", cfg, re.M)
        if not m:
            raise Fail(f"{k} not in {hs_platform() / 'config.mk'}")
        return m.group(1).split()
    return {"site": val("PLACE_SITE")[0], "tap": val("TAP_CELL_NAME")[0], "fill": val("FILL_CELLS")}


def lef_blocks(text, kind, names):
    """The `kind NAME ... END NAME` blocks of a LEF text, for each name (Fail when one is missing)."""
    out = []
    for n in names:
        m = re.search(rf"^{kind} {re.escape(n)}\s*$.*?^END {re.escape(n)}\s*$", text, re.M | re.S)
        if not m:
            raise Fail(f"no {kind} {n} in the hs LEF")
        out.append(m.group(0))
    return out


def kit_lef(out, logic):
    """A LEF of the hs cells the run uses: the platform's site, the logic cells, its tap
    and fills (so that block.tcl finds one WELLTAP, as with ours)."""
    plat = hs_platform()
    cfg = hs_config()
    site = lef_blocks((plat / "lef" / "sky130_fd_sc_hs.tlef").read_text(), "SITE", [cfg["site"]])
    macros = lef_blocks((plat / "lef" / "sky130_fd_sc_hs_merged.lef").read_text(), "MACRO",
                        logic + [cfg["tap"]] + cfg["fill"])
    f = out / "hs_cells.lef"
    f.write_text("# generated by flow/run.py kit from the hs platform LEFs\nVERSION 5.7 ;\n"
                 "BUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n\n".join(site + macros) +
                 "\n\nEND LIBRARY\n")
    return f, cfg


def step_kit(a):
    """The hs comparison run: place, route, OpenRCX + STA at tt 1.80 V, power."""
    import cells
    s = specfile.load_spec()
    plat = hs_platform()
    lib = plat / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"
    need(lib, "hs Liberty")
    inv = inverter()
    logic = [c.kit for c in cells.declared() if c.logic]
    ties = list(dict.fromkeys(c.kit for c in cells.declared() if c.tie))
    KIT_OUT.mkdir(parents=True, exist_ok=True)
    for f in KIT_OUT.glob("time__*.txt"):
        f.unlink()
    lef, cfg = kit_lef(KIT_OUT, logic + ties)
    t0 = time.monotonic()
    route(KIT_OUT, ROOT / s["block"]["kit_verilog"], lef,
          {"FLOW_SITE": cfg["site"], "FLOW_INVERTER": f"{inv.kit} {inv.inputs[0]} {inv.output}"})
    (KIT_OUT / "time__route.txt").write_text(f"{time.monotonic() - t0:.2f}\n")
    t0 = time.monotonic()
    corner = "tt_025C_1v80"
    sta(corner, KIT_OUT / f"{top()}.def", KIT_OUT, lib, lef, ties)
    (KIT_OUT / f"time__sta__{corner}.txt").write_text(f"{time.monotonic() - t0:.2f}\n")


def step_specback(a):
    r = subprocess.run([PYTHON, str(FLOW / "check_spec.py"), str(OUT)])
    if r.returncode:
        raise Fail("the tools did not use the spec values")


def step_figures(a):
    route = (OUT / "route.log").read_text()
    figs = marker(route, "FLOW_FIGURES", OUT / "route.log")
    print(f"BLOCK_FIGURES {figs} wirelength={wirelength(route, OUT / 'route.log')}")
    print(f"BLOCK_FANOUT_REPAIR {marker(route, 'FLOW_FANOUT_REPAIRED', OUT / 'route.log')}")
    for name, f, pat in (("magic_drc", OUT / f"{top()}.drc_magic.log", r"^DRC_COUNT (\d+)"),
                         ("klayout_drc", OUT / f"{top()}.klayout.lyrdb", None)):
        if pat and f.exists():
            m = re.findall(pat, f.read_text(), re.M)
            print(f"BLOCK_{name.upper()} {m[-1] if m else '?'}")
        elif f.exists():
            print(f"BLOCK_{name.upper()} {f.read_text().count('<item>')}")
    lv = OUT / "lvs" / f"{top()}.lvs.json"
    if lv.exists():
        import json
        for e in json.loads(lv.read_text()):
            if e.get("name", [None])[0] == top():
                print(f"BLOCK_LVS devices {e['devices']} nets {e['nets']} pins {len(e['pins'][0])}/{len(e['pins'][1])} "
                      f"badnets {len(e.get('badnets', []))} badelements {len(e.get('badelements', []))}")
    for c in specfile.load_spec()["corner"]:
        f = OUT / f"sta__{c}.log"
        if f.exists():
            t = f.read_text()
            w = re.findall(r"^STA_WNS (\S+)", t, re.M)
            h = re.findall(r"^STA_WHS (\S+)", t, re.M)
            cp = re.findall(r"^STA_CRITICAL (\S+)", t, re.M)
            pw = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", t, re.M)
            print(f"BLOCK_SLACK {c} setup={w[-1] if w else '?'} hold={h[-1] if h else '?'} "
                  f"critical={cp[-1] if cp else '?'} ns power={pw[-1] if pw else '?'} W")
    times = {f.stem[6:]: float(f.read_text()) for f in OUT.glob("time__*.txt")}
    if times:
        print(f"BLOCK_TIME {sum(times.values()):.1f} s (" +
              ", ".join(f"{k} {v:.1f}" for k, v in sorted(times.items())) + ")")


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="step", required=True)
    sub.add_parser("spec")
    p = sub.add_parser("route"); p.add_argument("--verilog"); p.add_argument("--out")
    p = sub.add_parser("route_judge"); p.add_argument("dir")
    sub.add_parser("gds")
    p = sub.add_parser("drc"); p.add_argument("--gds")
    p = sub.add_parser("lvs"); p.add_argument("--gds"); p.add_argument("--verilog"); p.add_argument("--out")
    p = sub.add_parser("sta"); p.add_argument("corner")
    p.add_argument("--def", dest="def_"); p.add_argument("--out")
    sub.add_parser("kit")
    sub.add_parser("specback")
    sub.add_parser("figures")
    a = ap.parse_args()
    t = time.monotonic()
    if a.step not in ("route_judge", "figures"):
        kit()   # every tool step: stop with `nokit: ...` before anything else
    try:
        globals()["step_" + a.step](a)
    except Fail as e:
        print(f"FAIL block-{a.step}: {e}")
        return 1
    dt = time.monotonic() - t
    if a.step in ("route", "gds", "drc", "lvs", "sta") and not getattr(a, "out", None) \
            and not getattr(a, "gds", None) and not getattr(a, "verilog", None):
        tag = a.step + (f"__{a.corner}" if a.step == "sta" else "")
        (OUT / f"time__{tag}.txt").write_text(f"{dt:.2f}\n")
    print(f"PASS block-{a.step} ({dt:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
