#!/usr/bin/env python3
"""Write reports/block.md: the routed block on our cells against the same RTL on the kit's hs cells.

    report.py [-o reports/block.md]        from the logs of `make block` (build/flow) and
                                           `make block-kit` (build/flow_hs)
    report.py --compare DERIVED COMMITTED  COMMITTED must hold DERIVED's figures

Both runs take the same RTL (the spec's [block] rtl; flow/spec.py load_spec() reads the spec
file) through the same flow (flow/block.tcl, flow/sta.tcl, one spec): ours synthesized onto
every logic cell of the library (scripts/cells.py; ABC chooses among them), the kit's onto the
nearest hs cell of each (flow/synth.py).
Figures: instances of each logic cell and of its hs cell (every cell offered, used or not),
the kinds used on each side, logic cells, cell area (logic cells, without taps and fillers), core area,
routed wirelength (the detailed router's total), critical-path delay, worst setup slack and
power at tt 1.80 V (OpenRCX nom + OpenSTA, the 1.8 V mode's SDC, the spec's input activity);
ours alone at ss 1.60 V and tt 0.30 V, and its sign-off (DRC, LVS). Ratio: ours / hs. The
last section holds the run times; --compare checks every line above it (the flow is
deterministic: one thread, fixed seed).
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "reports" / "block.md"
OURS = Path(os.environ.get("FLOW_OUT", ROOT / "build" / "flow")).resolve()
KIT = Path(os.environ.get("FLOW_KIT_OUT", ROOT / "build" / "flow_hs")).resolve()
TIMES = "## Run times"
TT = "tt_025C_1v80"


class Missing(Exception):
    pass


def read(path):
    if not path.exists():
        raise Missing(f"{path} is missing (make block, make block-kit)")
    return path.read_text(errors="replace")


def last(pat, text, where):
    m = re.findall(pat, text, re.M)
    if not m:
        raise Missing(f"no /{pat}/ in {where}")
    return m[-1]


def route_figures(d):
    t = read(d / "route.log")
    f = dict(kv.split("=") for kv in last(r"^FLOW_FIGURES (.*)$", t, d / "route.log").split())
    f["wirelength"] = last(r"^Total wire length = (\d+) um\.", t, d / "route.log")
    f["repair"] = last(r"^FLOW_FANOUT_REPAIRED (.*)$", t, d / "route.log")
    return f


def def_cells(d, top):
    """Instances per master in the routed DEF."""
    t = read(d / f"{top}.def")
    sect = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", t, re.S | re.M)
    n = {}
    for m in re.finditer(r"^\s*- \S+ (\S+)", sect.group(1), re.M):
        n[m.group(1)] = n.get(m.group(1), 0) + 1
    return n


def sta_figures(d, corner):
    log = d / f"sta__{corner}.log"
    t = read(log)
    pw = last(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", t, log)
    crit = last(r"^STA_CRITICAL (\S+) from (\S+) to (\S+) cells (\d+)$", t, log)
    return {"wns": float(last(r"^STA_WNS (\S+)", t, log)), "whs": float(last(r"^STA_WHS (\S+)", t, log)),
            "crit": float(crit[0]), "from": crit[1], "to": crit[2], "cells": int(crit[3]),
            "power": dict(zip(("internal", "switching", "leakage", "total"), map(float, pw)))}


def t_fmt(ns):
    return f"{ns:.3f} ns" if abs(ns) < 1000 else f"{ns / 1000:.2f} us"


def p_fmt(w):
    for scale, unit in ((1e-3, "mW"), (1e-6, "uW"), (1e-9, "nW"), (1e-12, "pW")):
        if abs(w) >= scale or unit == "pW":
            return f"{w / scale:.2f} {unit}"


def ratio(a, b):
    return f"{a / b:.3f}" if b else "-"


def short(c):
    return c.replace("sky130_fd_sc_hs__", "")


def dirs(name):
    """(ours, hs) run folders of a block: [block] FLOW_OUT and FLOW_KIT_OUT (build/flow,
    build/flow_hs), [blocks.NAME] build/flow_NAME and build/flow_hs_NAME (flow/flow.mk)."""
    if not name:
        return OURS, KIT
    return ROOT / "build" / f"flow_{name}", ROOT / "build" / f"flow_hs_{name}"


def write():
    import spec as specfile   # flow/spec.py: the one reader of the spec file (BRACT_SPEC)
    names = specfile.block_names()
    specs = [specfile.load_spec(n) for n in names]
    tops = [s["block"]["top"] for s in specs]
    L = [f"# The routed blocks {' and '.join(tops)}: our cells against the kit's hs cells", "",
         "Written by `make block-report` (flow/report.py); do not edit. One section per block of "
         "flow/spec.toml ([block], then each [blocks.NAME]: BRACT_BLOCK=NAME), each with its run "
         "on our cells and the same RTL on the kit's hs cells; the run times of both close the "
         "report.", ""]
    T = [TIMES, ""]
    for n, s in zip(names, specs):
        body, times = write_block(s, *dirs(n), n)
        L += body
        T += times
    return "\n".join(L + T + [""])


def write_block(spec, OURS, KIT, name):
    """(lines of the block's section, lines of its run times)."""
    import cells
    top = spec["block"]["top"]
    mode = spec["corner"][TT]["mode"]
    m, s = spec["mode"][mode], spec["sdc"]
    ro, rk = route_figures(OURS), route_figures(KIT)
    co, ck = def_cells(OURS, top), def_cells(KIT, top)
    so, sk = sta_figures(OURS, TT), sta_figures(KIT, TT)
    pairs = [(c.name, c.kit) for c in cells.declared() if c.logic]
    every = spec["block"].get("every_cell")
    L = [f"## The routed block {top}" + (f" (BRACT_BLOCK={name})" if name else ""), "",
         "One RTL "
         f"({spec['block']['rtl']}), synthesized (flow/synth.py) onto every logic cell of our library "
         f"({len(pairs)}; Yosys and ABC choose among them"
         + ("; then each cell left unused that is another drive of a used one takes that cell's "
            "instance of the largest fanout, and each cell still unused replaces a cone of the "
            "netlist computing its function, flow/synth.py --every-cell, so that every logic and "
            "tie cell is in the netlist, flow/every_cell.py" if every else "")
         + ") and onto the nearest sky130_fd_sc_hs cell of "
         "each (every other hs cell dont_use), then the same flow for both (flow/block.tcl: floorplan "
         f"at {spec['floorplan']['utilization']} % utilization, taps, PDN, global placement, IO pins, "
         "fanout repair with inverter pairs, placement again, fillers, global and detailed routing; "
         "flow/sta.tcl: OpenRCX with the kit's rules, OpenSTA). Ours is signed off (merged GDS of "
         "our layouts: Magic and KLayout DRC, LVS); the hs run is a comparison only (placed and "
         "routed, timed, not signed off; their LEF and Liberty from the ORFS sky130hs platform, the "
         "kit's tech LEF for both).", "",
         f"Timing and power at {TT} (tt, 25 C, 1.80 V; RC {spec['corner'][TT]['rc']}), mode {mode}: "
         f"virtual clock {m['period']:g} ns, input and output delay {m['input_delay']:g} ns, input "
         f"transition {m['input_transition']:g} ns, output load {s['output_load'] * 1000:g} fF, derate "
         f"early {spec['derate']['early']:g} / late {spec['derate']['late']:g}. Critical path: the worst "
         "setup path from input port to output port (arrival at the output less arrival at the "
         "input, late derate included). Power: report_power with every input toggling "
         f"{spec['power']['input_activity']:g} times per clock period (duty 0.5), propagated. "
         "Ratio: ours / hs.", "",
         f"### {top}: area, wirelength, timing and power at tt 1.80 V", "",
         "| figure | ours | hs | ratio |", "|---|---|---|---|"]
    for ours, kit in pairs:
        L.append(f"| {ours} / {short(kit)} instances | {co.get(ours, 0)} | {ck.get(kit, 0)} | "
                 f"{ratio(co.get(ours, 0), ck.get(kit, 0))} |")
    used_o = [o for o, _ in pairs if co.get(o, 0)]
    used_k = [k for _, k in pairs if ck.get(k, 0)]
    L.append(f"| cells used (kinds of {len(pairs)}) | {len(used_o)}: {' '.join(used_o)} | {len(used_k)}: "
             f"{' '.join(short(k) for k in used_k)} | - |")
    L += [f"| logic cells (of them fanout-repair inverters) | {ro['logic']} ({2 * int(ro['repair'].split('inverter_pairs=')[1])}) "
          f"| {rk['logic']} ({2 * int(rk['repair'].split('inverter_pairs=')[1])}) | {ratio(int(ro['logic']), int(rk['logic']))} |",
          f"| cell area (logic cells) | {float(ro['logic_area']):.2f} um2 | {float(rk['logic_area']):.2f} um2 | "
          f"{ratio(float(ro['logic_area']), float(rk['logic_area']))} |",
          f"| core area | {float(ro['core_area']):.2f} um2 | {float(rk['core_area']):.2f} um2 | "
          f"{ratio(float(ro['core_area']), float(rk['core_area']))} |",
          f"| die | {ro['die']} um | {rk['die']} um | - |",
          f"| utilization (cell area / core area) | {float(ro['utilization']):.3f} | {float(rk['utilization']):.3f} | "
          f"{ratio(float(ro['utilization']), float(rk['utilization']))} |",
          f"| routed wirelength | {ro['wirelength']} um | {rk['wirelength']} um | "
          f"{ratio(int(ro['wirelength']), int(rk['wirelength']))} |",
          f"| critical-path delay | {t_fmt(so['crit'])} | {t_fmt(sk['crit'])} | {ratio(so['crit'], sk['crit'])} |",
          f"| critical path | {so['from']} to {so['to']}, {so['cells']} cells | {sk['from']} to {sk['to']}, "
          f"{sk['cells']} cells | - |",
          f"| worst setup slack at {m['period']:g} ns | {t_fmt(so['wns'])} | {t_fmt(sk['wns'])} | - |",
          f"| worst hold slack | {t_fmt(so['whs'])} | {t_fmt(sk['whs'])} | - |"]
    for k in ("total", "internal", "switching", "leakage"):
        L.append(f"| power, {k} | {p_fmt(so['power'][k])} | {p_fmt(sk['power'][k])} | "
                 f"{ratio(so['power'][k], sk['power'][k])} |")
    # Tie cells, one row per hs cell (the kit's conb_1 holds both constants: ours two cells).
    ties = {}
    for c in cells.declared():
        if c.tie:
            ties.setdefault(c.kit, []).append(c.name)
    for kit, ours in ties.items():
        L.append(f"| {' + '.join(ours)} / {short(kit)} instances (tie) | {sum(co.get(o, 0) for o in ours)} | "
                 f"{ck.get(kit, 0)} | - |")
    L += ["", f"### {top}: ours at every corner", "",
          "| corner | mode, clock | critical-path delay | worst setup slack | worst hold slack | power | leakage |",
          "|---|---|---|---|---|---|---|"]
    for c, p in spec["corner"].items():
        f = sta_figures(OURS, c)
        L.append(f"| {c} (RC {p['rc']}) | {p['mode']}, {spec['mode'][p['mode']]['period']:g} ns | {t_fmt(f['crit'])} | "
                 f"{t_fmt(f['wns'])} | {t_fmt(f['whs'])} | {p_fmt(f['power']['total'])} | "
                 f"{p_fmt(f['power']['leakage'])} |")
    # Sign-off of ours.
    drc = last(r"^DRC_COUNT (\d+)", read(OURS / f"{top}.drc_magic.log"), "Magic DRC log")
    kdrc = read(OURS / f"{top}.klayout.lyrdb").count("<item>")
    lv = json.loads(read(OURS / "lvs" / f"{top}.lvs.json"))
    e = next(x for x in lv if x.get("name", [None])[0] == top)
    def devs(side):
        n = {}
        for name, k in side:
            n[name] = n.get(name, 0) + int(k)
        return f"{sum(n.values())} (" + ", ".join(f"{k} {v}" for k, v in sorted(n.items())) + ")"
    L += ["", f"### {top}: sign-off of ours", "",
          f"- Magic full DRC on the merged GDS: {drc}; KLayout kit deck: {kdrc}",
          f"- LVS (Magic extraction against the routed netlist, netgen): cells {devs(e['devices'][0])} "
          f"in the layout, {devs(e['devices'][1])} in the netlist; nets {e['nets'][0]} / {e['nets'][1]}; "
          f"bad nets {len(e.get('badnets', []))}, bad elements {len(e.get('badelements', []))}",
          f"- fanout repair: {ro['repair']} (ours), {rk['repair']} (hs)"]
    if every:
        import every_cell   # flow/every_cell.py: the block's gate
        ok, lines = every_cell.judge(OURS / f"{top}_routed.v")
        L.append(f"- every logic and tie cell in the routed netlist ({OURS.name}/{top}_routed.v, "
                 f"flow/every_cell.py): {lines[-1].split(' ', 1)[1] if ok else 'NO: ' + '; '.join(lines[-3:])}"
                 .replace(str(OURS / f'{top}_routed.v'), f"{OURS.name}/{top}_routed.v"))
    L.append("")
    # Run times: differ run to run, excluded from --compare.
    def times(d):
        return {f.stem[6:]: float(f.read_text()) for f in sorted(d.glob("time__*.txt"))}
    to, tk = times(OURS), times(KIT)
    T = [f"- {top}:"]
    if to:
        T.append(f"  - ours, `make block` steps: {sum(to.values()):.1f} s (" +
                 ", ".join(f"{k} {v:.1f} s" for k, v in to.items()) + ")")
        comparable = to.get("route", 0) + to.get(f"sta__{TT}", 0)
        T.append(f"  - ours, route + STA at {TT} (the hs run's steps): {comparable:.1f} s")
    if tk:
        T.append(f"  - hs, `make block-kit`: {sum(tk.values()):.1f} s (" +
                 ", ".join(f"{k} {v:.1f} s" for k, v in tk.items()) + ")")
    if to and tk:
        T.append(f"  - route + STA at {TT}, ours / hs: {comparable / sum(tk.values()):.2f}")
    return L, T


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-o", "--out", default=str(OUT))
    ap.add_argument("--compare", nargs=2, metavar=("DERIVED", "COMMITTED"))
    a = ap.parse_args()
    sys.path.insert(0, str(ROOT / "scripts"))
    if a.compare:
        import bractkit
        bractkit.same_figures(a.compare[0], a.compare[1], "block-report", "block-report", TIMES)
        return 0
    try:
        text = write()
    except Missing as e:
        print(f"FAIL block-report: {e}")
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text)
    print(f"REPORT_WRITTEN {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
