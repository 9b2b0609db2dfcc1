#!/usr/bin/env python3
"""Extract a cell's layout into a simulation netlist with parasitics (Magic).

    pex.py CELL --src build/mag --out build/pex [--schematic cells/CELL.spice]
    pex.py sky130_fd_sc_hs__inv_1 --src KIT.gds --out build/pex/kit --ports "A Y VPWR VGND VPB VNB"

Writes OUT/CELL.spice (R and C, extresist) and OUT/CELL.conly.spice (C only).
The subcircuit keeps the cell's name; its ports are the cell's pins, in the
order of the schematic's .subckt line (or --ports), so a bench may connect
by position or by name. Fails, printing why, when Magic gives no PEX_OK
marker, when the extracted ports differ from the pins, or when the
total transistor width per model and length differs from the schematic's.
Magic writes the capacitors in a different order on each run; the element
lines are sorted so that the same layout gives the same file.

Magic's extresist counts each coupling capacitance twice (once as the coupling,
once moved to the substrate over the net's resistor nodes) and drops the net's
own capacitance to the substrate; the R+C netlist's capacitors are therefore
written again from Magic's .ext/.res.ext files (extract/extcaps.py: each net's
substrate capacitance spread by the resistor nodes' area weights, each coupling
once), so that every net's total equals the C-only extraction's
(extract/capcheck.py checks it).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import spicenet  # noqa: E402
import extcaps  # noqa: E402  (extract/, beside this file)

HERE = Path(__file__).resolve().parent
MAGIC = bractkit.ROOT / "signoff" / "run_magic.sh"   # Magic in batch with the kit's rc file
MODES = {"rc": "", "c": ".conly"}


def ports_devices(spice_text, cell):
    """(ports, devices) of `.subckt cell`, or (None, None). devices: {(model, L nm): total W nm},
    W summed over the devices (w x m; w is a device's total over its nf fingers, as bract reads
    it), so the fingers a layout folds a device into equal the schematic's one device."""
    sub = spicenet.parse(spice_text).get(cell)
    if sub is None:
        return None, None
    devs = {}
    for e in sub["elements"]:
        if e[0][:1] not in "xX":
            continue
        model = next((t for t in e[1:] if t.startswith("sky130_fd_pr__")), None)
        if not model:
            continue
        par = {k.lower(): v for k, _, v in (t.partition("=") for t in e[1:] if "=" in t)}
        try:
            w, l = float(par["w"]), float(par["l"])
            mult = float(par.get("m", 1))
        except (KeyError, ValueError):
            raise SystemExit(f"pex: FAIL {cell}: device {e[0]} without a readable w= and l=")
        key = (model, round(l * 1000))
        devs[key] = devs.get(key, 0) + round(w * mult * 1000)
    return sub["ports"], devs


def canonical(text, cell, ports):
    """Reorder the .subckt ports and sort the parasitic element lines."""
    head, body, tail, elems = [], [], [], {"C": [], "R": []}
    state = "head"
    for line in text.splitlines():
        f = line.split()
        if state == "head":
            if f and f[0].lower() == ".subckt":
                head.append(".subckt %s %s" % (cell, " ".join(ports)))
                state = "body"
            else:
                head.append(line)
        elif state == "body":
            if f and f[0].lower() == ".ends":
                tail.append(line)
                state = "tail"
            elif f and f[0][:1] in "CR" and len(f) >= 4:
                a, b = sorted(f[1:3])
                elems[f[0][0]].append((a, b, " ".join(f[3:])))
            else:
                body.append(line)
        else:
            tail.append(line)
    lines = head + body
    for kind in ("R", "C"):
        for i, (a, b, rest) in enumerate(sorted(elems[kind])):
            lines.append("%s%d %s %s %s" % (kind, i, a, b, rest))
    return "\n".join(lines + tail) + "\n"


def run_magic(cell, src, work, mode, out):
    env = dict(os.environ, PEX_CELL=cell, PEX_SRC=str(src), PEX_WORK=str(work),
               PEX_MODE=mode, PEX_OUT=str(out))
    r = subprocess.run([str(MAGIC), str(HERE / "pex.tcl")], env=env, cwd=work,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    (work / f"magic_{mode}.log").write_text(log)
    ok = re.search(r"^PEX_OK %s %s " % (re.escape(cell), mode), log, re.M)
    if not ok or not out.exists():
        err = [l for l in log.splitlines() if "rror" in l or "PEX_ERROR" in l]
        sys.exit(f"pex: FAIL {cell} {mode}: no PEX_OK marker from Magic "
                 f"({'; '.join(err[-3:]) or 'no error text'}); log {work}/magic_{mode}.log")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--src", required=True, help="folder of .mag files, or a GDS file")
    ap.add_argument("--out", required=True)
    ap.add_argument("--schematic", help="the cell's schematic (pins and devices)")
    ap.add_argument("--ports", help="pin order when there is no schematic")
    ap.add_argument("--modes", default="rc,c")
    a = ap.parse_args()
    bractkit.require_kit()
    src = Path(a.src).resolve()
    if src.is_dir() and not (src / f"{a.cell}.mag").exists():
        sys.exit(f"pex: FAIL {a.cell}: {src}/{a.cell}.mag does not exist (run `make mags`)")
    if not src.exists():
        sys.exit(f"pex: FAIL {a.cell}: {src} does not exist")
    sch_devs = None
    if a.schematic:
        ports, sch_devs = ports_devices(Path(a.schematic).read_text(), a.cell)
        if not ports:
            sys.exit(f"pex: FAIL no .subckt {a.cell} in {a.schematic}")
    elif a.ports:
        ports = a.ports.split()
    else:
        sys.exit("pex: give --schematic or --ports")
    outdir = Path(a.out).resolve()
    work = outdir / "work" / a.cell
    work.mkdir(parents=True, exist_ok=True)
    for mode in a.modes.split(","):
        raw = work / f"{a.cell}.{mode}.raw.spice"
        if raw.exists():
            raw.unlink()
        run_magic(a.cell, src, work, mode, raw)
        text = raw.read_text()
        if mode == "rc":
            # extresist's double-counted coupling capacitance out: every capacitance once.
            try:
                text, _ = extcaps.rebuild(text, work / f"{a.cell}.ext", work / f"{a.cell}.res.ext")
            except extcaps.CapError as e:
                sys.exit(f"pex: FAIL {a.cell} rc: capacitors not rebuilt: {e}")
        got, devs = ports_devices(text, a.cell)
        if got is None:
            sys.exit(f"pex: FAIL {a.cell} {mode}: no .subckt {a.cell} in Magic's netlist")
        if sorted(got) != sorted(ports):
            sys.exit(f"pex: FAIL {a.cell} {mode}: extracted ports {got} != pins {ports} "
                     "(a pin label or port is missing or extra)")
        if not devs:
            sys.exit(f"pex: FAIL {a.cell} {mode}: no transistors extracted")
        if sch_devs is not None and devs != sch_devs:
            sys.exit(f"pex: FAIL {a.cell} {mode}: devices (model, L nm): total W nm {devs} != "
                     f"schematic {sch_devs}")
        if re.search(r"^[^$*]*\*\*FLOATING", text, re.M):
            sys.exit(f"pex: FAIL {a.cell} {mode}: **FLOATING note without `$` (not ngspice format)")
        dst = outdir / f"{a.cell}{MODES[mode]}.spice"
        dst.write_text(canonical(text, a.cell, ports))
        nr = sum(1 for l in dst.read_text().splitlines() if l[:1] == "R")
        nc = sum(1 for l in dst.read_text().splitlines() if l[:1] == "C")
        ntr = sum(1 for l in text.splitlines() if l[:1] in "xX" and "sky130_fd_pr__" in l)
        print(f"PEX {a.cell} {mode}: {ntr} transistors, {nr} R, {nc} C, "
              f"ports {' '.join(ports)} -> {dst}")


if __name__ == "__main__":
    main()
