#!/usr/bin/env python3
"""The kit's models for one characterization deck (char/characterize.py): the section of
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice a corner names (char/corners.toml
`models`), its includes inlined in place, with only the .subckt definitions the cell's
netlist instantiates (and those they instantiate in turn). Every other line (.param,
.model, .option, comments) is the kit's, in the kit's order.

Why: ngspice parses every subcircuit definition of the section on loading, 3.8 s of CPU per
run for the two device subcircuits a cell uses (INV_X1 at tt: 3.84 s with the section, 0.08 s
with this copy), once per characterization run; an unused definition does not enter the
circuit, so the simulation is the same.

    models.py --check --netlist build/pex/INV_X1.spice [--work DIR] [--corners NAME [--pruned FILE]]

The check: at every corner of char/corners.toml, one deck (the cell's DC operating point, then a
transient of its first input rising and falling; the other inputs high, a load on the last
signal port; the operating point's output and supply current, the transient's mean supply
current and output level) on the kit's
section and on this copy (or FILE, a given copy) must print the same numbers, digit for digit
(12 significant; with --pruned FILE, that copy at the one corner named); prints MODELS_CHECK <corners> <faults>, exit 1 on any fault. char/damage.py
models-damaged feeds it a copy with one model parameter changed.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import bractkit  # noqa: E402
import charlib  # noqa: E402


def library(kit):
    return Path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def _strip(tok):
    return tok.strip("\"'")


def _section_lines(path, name, out, seen):
    """Append the lines of section `name` of library file path to out, includes inlined."""
    on, found = False, False
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        low = [x.lower() for x in t]
        if not on:
            if low[:1] == [".lib"] and len(t) == 2 and low[1] == name.lower():
                on = found = True
            continue
        if low[:1] == [".endl"]:
            break
        _line(Path(path), ln, out, seen)
    if not found:
        raise SystemExit(f"char: models: no section {name} in {path}")


def _file_lines(path, out, seen):
    """Append an included file's lines to out, its includes inlined and any library
    definition (.lib NAME ... .endl: used only when named) left out."""
    path = Path(path).resolve()
    if path in seen:
        raise SystemExit(f"char: models: {path} includes itself")
    seen = seen | {path}
    skip = False
    for ln in path.read_text().splitlines():
        low = [x.lower() for x in ln.split()]
        if skip:
            skip = low[:1] != [".endl"]
            continue
        if low[:1] == [".lib"] and len(low) == 2:
            skip = True
            continue
        _line(path, ln, out, seen)


def _line(path, ln, out, seen):
    t = ln.split()
    low = [x.lower() for x in t]
    if low[:1] in ([".include"], [".inc"]):
        _file_lines(path.parent / _strip(t[1]), out, seen)
    elif low[:1] == [".lib"] and len(t) == 3:
        _section_lines((path.parent / _strip(t[1])).resolve(), t[2], out, seen)
    else:
        out.append(ln)


def logical(lines):
    """The lines joined with their `+` continuations: [(first index, last index, text)]."""
    res = []
    for i, ln in enumerate(lines):
        s = ln.strip()
        if s.startswith("+") and res:
            a, _, text = res[-1]
            res[-1] = (a, i, text + " " + s[1:])
        else:
            res.append((i, i, ln))
    return res


def instantiated(text_lines):
    """Lower-case names of the subcircuits the X lines of these logical lines instantiate:
    the last node-or-name token before the first parameter (NAME=VALUE)."""
    names = set()
    for _, _, ln in text_lines:
        s = ln.strip()
        if not s or s[0] not in "xX":
            continue
        plain = []
        for x in re.sub(r"\s*=\s*", "=", s).split()[1:]:
            if "=" in x:
                break
            plain.append(x)
        if plain:
            names.add(plain[-1].lower())
    return names


def pruned(kit, section, netlist):
    """The text of the pruned section for the cell netlist (a file): see the module's doc."""
    lines = []
    _section_lines(library(kit), section, lines, frozenset())
    log = logical(lines)
    # The subcircuit blocks (nested definitions belong to their outer block).
    blocks, depth, start, name = {}, 0, None, None
    for a, b, ln in log:
        low = ln.split()[:2]
        head = low[0].lower() if low else ""
        if head == ".subckt":
            if depth == 0:
                start, name = a, low[1].lower()
            depth += 1
        elif head == ".ends":
            depth -= 1
            if depth < 0:
                raise SystemExit(f"char: models: an .ends without its .subckt in section {section}")
            if depth == 0:
                if name in blocks:
                    raise SystemExit(f"char: models: subcircuit {name} defined twice in section {section}")
                blocks[name] = (start, b)
    if depth:
        raise SystemExit(f"char: models: a .subckt without its .ends in section {section}")
    cell_lines = Path(netlist).read_text().splitlines()
    cell_log = logical(cell_lines)
    own = {ln.split()[1].lower() for _, _, ln in cell_log if ln.split()[:1] and ln.split()[0].lower() == ".subckt"}
    want = instantiated(cell_log) - own
    missing = sorted(want - set(blocks))
    if missing:
        raise SystemExit(f"char: models: {netlist} instantiates {missing}, not defined in section "
                         f"{section} of {library(kit)}")
    keep, todo = set(), list(want)
    while todo:
        n = todo.pop()
        if n in keep:
            continue
        keep.add(n)
        a, b = blocks[n]
        inner = [x for x in log if a < x[0] and x[1] < b]
        todo += [m for m in instantiated(inner) if m in blocks]
    drop = [blocks[n] for n in blocks if n not in keep]
    dropped = set()
    for a, b in drop:
        dropped.update(range(a, b + 1))
    body = [ln for i, ln in enumerate(lines) if i not in dropped]
    head = (f"* The kit's section {section} of {library(kit)} (char/models.py): includes inlined, "
            f"only the subcircuits {', '.join(sorted(keep))} of its {len(blocks)}")
    return head + "\n" + "\n".join(body) + "\n"


def check(netlist, work, pruned_file=None, corners=None):
    kit = bractkit.require_kit()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(HERE.parent / "scripts"))
    import spicenet
    subs = spicenet.subckts(netlist)
    if len(subs) != 1:
        raise SystemExit(f"char: models check: {netlist} holds {len(subs)} subcircuits, not one")
    (cell, sub), = subs.items()
    ports = sub["ports"]
    faults, n = [], 0
    for c in charlib.config()["corner"]:
        if corners and c["name"] not in corners:
            continue
        vdd = c["vdd"]
        copy = work / f"models_{c['name']}.spice"
        if pruned_file:
            copy = Path(pruned_file).resolve()
        else:
            copy.write_text(pruned(kit, c["models"], netlist))
        out = {}
        for how, card in (("kit", f'.lib "{library(kit)}" {c["models"]}'), ("copy", f'.include "{copy}"')):
            # every signal port but the last on a source (the first one ramps), the last the
            # output with its load; VPWR/VPB at vdd, VGND/VNB at 0
            sig = [p for p in ports if p.upper() not in ("VPWR", "VGND", "VPB", "VNB")]
            nodes = {p: f"n_{p.lower()}" for p in sig}
            nodes.update({p: "vpwr" for p in ports if p.upper() in ("VPWR", "VPB")})
            nodes.update({p: "0" for p in ports if p.upper() in ("VGND", "VNB")})
            win = c["window_ns"] * 1e-9
            ramp = c["slews_ns"][0] * 1e-9 / 0.6
            deck = [f"* models check {cell} {c['name']} {how}", ".option scale=1e-6", card,
                    f".temp {c['temp_c']}", f'.include "{Path(netlist).resolve()}"',
                    f"VPWR vpwr 0 {vdd}"]
            for k, p in enumerate(sig[:-1]):
                if k == 0:
                    deck.append(f"V{k} {nodes[p]} 0 PWL(0 0 {ramp:g} 0 {2 * ramp:g} {vdd} {win / 2:g} {vdd} "
                                f"{win / 2 + ramp:g} 0)")
                else:
                    deck.append(f"V{k} {nodes[p]} 0 {vdd}")
            deck.append(f"C_out {nodes[sig[-1]]} 0 {c['loads_pf'][3]}p")
            deck.append(f"XDUT {' '.join(nodes[p] for p in ports)} {cell}")
            deck += [".option reltol=1e-5 abstol=1e-15 gmin=1e-18 method=gear", ".control",
                     "set num_threads=1", "set numdgt=12", "op", "echo @VALUES",
                     f"print v({nodes[sig[-1]]}) i(vpwr)",
                     f"tran {win / 1000:g} {win:g} 0 {win / 50:g}",
                     f"print mean(i(vpwr)) mean(v({nodes[sig[-1]]}))", "echo @END", ".endc", ".end"]
            sp = work / f"check_{c['name']}_{how}.sp"
            sp.write_text("\n".join(deck) + "\n")
            r = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, cwd=work,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
            log = r.stdout + r.stderr
            (work / f"check_{c['name']}_{how}.out").write_text(log)
            # everything ngspice prints from the operating point on (values, the transient's
            # initial solution, its row count, the measures) must be the same text
            text = log.split("@VALUES", 1)[-1].split("@END", 1)[0] if "@END" in log else ""
            vals = [ln.strip() for ln in text.splitlines()
                    if re.match(r"^\S+ = [-+0-9.eE]+$", ln.strip())]
            if r.returncode != 0 or "@END" not in log or len(vals) != 4:
                faults.append(f"{c['name']} {how}: ngspice run {sp} failed (exit {r.returncode}, "
                              f"{len(vals)} of 4 values)")
            out[how] = (vals, [ln.rstrip() for ln in text.splitlines() if ln.strip()])
        n += 1
        same = out.get("kit") == out.get("copy")
        print(f"{c['name']} {cell}: kit's section {out['kit'][0]}, the copy {out['copy'][0]}: "
              f"{'the same' if same else 'DIFFERENT'} ({len(out['kit'][1])} lines of output)")
        if not same:
            faults.append(f"{c['name']} {cell}: the pruned models give other numbers than the kit's section")
    charlib.finish(faults, f"MODELS_CHECK {n} corners, {len(faults)} faults", n)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--work", default="build/char/models_check")
    ap.add_argument("--corners", nargs="+", help="these corners only (default: every one)")
    ap.add_argument("--pruned", help="a given copy of the pruned models instead of this module's "
                    "(with one corner)")
    a = ap.parse_args()
    if a.pruned and (not a.corners or len(a.corners) != 1):
        ap.error("--pruned needs one corner (--corners NAME)")
    check(a.netlist, a.work, a.pruned, a.corners)


if __name__ == "__main__":
    main()
