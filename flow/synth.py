#!/usr/bin/env python3
"""Synthesis of the block's RTL onto the library's logic cells.

    synth.py [--target ours|hs|all] [--rtl FILE --top NAME] [--out DIR]
    synth.py --check NETLIST [--target ours|hs]      judge a netlist only

Yosys (flow/synth.ys, ABC script flow/synth.abc) maps tests/cases/block/alu16.v onto
  ours  every logic cell of the library (scripts/cells.py: `cells.py list logic`, in its
        order) of lib/bract__tt_025C_1v80.lib               -> build/synth/alu16.v
  hs    the nearest kit cell of each of them (its `*@ kit` declaration: INV_X1 ->
        sky130_fd_sc_hs__inv_1, ...) of the hs tt Liberty in
        $FLOW_HOME/platforms/sky130hs/lib/                  -> build/synth/alu16_hs.v
Every other cell of the Liberty is dont_use; among the cells offered ABC chooses. A cell
added to cells/ (and to the Liberty by `make update-lib`) is offered with no change here.
Constants: when the library declares tie cells (scripts/cells.py, a cell whose `tie`
is set: its one output held at 0 or 1), Yosys `hilomap` ties each constant pin through the
tie cell of that value (hs: the tie cells' nearest kit cell, its pin of that value); a
constant left on a pin is refused (SYNTH_CONST), and so is every constant while the library
declares no tie cell of its value.
The netlist is then judged (check()):
  SYNTH_CELL      an instance of a cell outside the target's logic (and tie) cells
  SYNTH_ASSIGN    an `assign` (an output port must be a cell's output)
  SYNTH_CONST     a pin tied to a constant (not through a tie cell)
  SYNTH_PIN       an input pin left open (or any pin of a logic cell), or a pin the cell
                  does not have
  SYNTH_DRIVER    a net read but not driven, or driven twice; an output port undriven
  SYNTH_COUNT     logic cells outside [MIN_CELLS, MAX_CELLS] (count_gate(); tie cells
                  are not counted)
and prints `SYNTH_CELLS <top> <target> total N <cell> n ... area A` (also written to
build/synth/<top>[_hs].cells; every cell offered, used or not; area in um^2 from the
Liberty, tie cells included) and SYNTH_OK.
A connection of one port to another (an output wired to an input, which Yosys writes as an
`assign`) goes through the library's buffer (the logic cell declared with the function of its
one input; Yosys `insbuf`), refused while there is none; a constant output left without its
tie cell then sits on the buffer's input and is refused as SYNTH_CONST.
Every cell (--every-cell: a block whose spec section sets `every_cell = true`, the flow's
second block): after ABC, each offered cell that ABC left unused and that has the function
and pins of a cell it used (another drive of it: INV_X2, INV_X4 of INV_X1) takes over the
instance of that cell with the largest fanout (then the first by name) not taken already
(drive(); SYNTH_DRIVE lines); then each cell still unused replaces one cone of the netlist
that computes its function (cover(); SYNTH_COVER lines: at most COVER_GATES cells whose inner
outputs feed only the cone, as many inputs as the cell; failing that, a cone through cells
whose outputs are read elsewhere too, which then stay). A cell no cone fits stays unused, and
flow/every_cell.py (the block's gate) refuses the netlist.
Deterministic: Yosys and ABC take no seed; flow/synth_damage.py determinism runs it twice.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))
import cells  # noqa: E402
import gates  # noqa: E402
import vnet  # noqa: E402

RTL = ROOT / "tests" / "cases" / "block" / "alu16.v"
TOP = "alu16"
OUT = ROOT / "build" / "synth"
# The block's size rule: at least 300 logic cells (a design large enough that placement,
# routing, fanout repair and timing meet real nets), at most 450 (the block flow finishes in
# minutes on 2 cores).
MIN_CELLS = 300
MAX_CELLS = 450
# The second block (crcchk, flow/spec.toml [blocks.crcchk]): a few hundred cells, at least 150
# once the library's XOR2/XNOR2 take the CRC's exclusive-ors one cell each (421 on the 14
# logic cells of today), at most 450 as alu16. {top: (min, max)}; any other top: alu16's.
CELL_BOUNDS = {"crcchk": (150, 450)}


def hs_liberty():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return Path(home) / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"


def logic_cells():
    """Every logic cell the library declares (scripts/cells.py), in its order."""
    return [c for c in cells.declared() if c.logic]


def tie_cells():
    """The library's tie cells, {value 0|1: cell}: a declared cell whose `tie` is set (its
    one output held at the constant of its function); {} while cells.py declares none."""
    out = {}
    for c in cells.declared():
        if getattr(c, "tie", False):
            out.setdefault(int(c.function), c)
    return out


def unique(names):
    return list(dict.fromkeys(names))


def target(name):
    """(Liberty, logic cell list, netlist suffix) of a target."""
    if name == "ours":
        return ROOT / "lib" / "bract__tt_025C_1v80.lib", [c.name for c in logic_cells()], ""
    if name == "hs":
        return hs_liberty(), unique(c.kit for c in logic_cells()), "_hs"
    raise SystemExit(f"unknown target {name!r} (ours, hs)")


def ties(name, lib_text=None):
    """{value 0|1: (cell, output pin)} of a target's tie cells: ours the declared tie cells,
    hs their nearest kit cells, the pin whose Liberty function is that constant."""
    out = {}
    for v, c in sorted(tie_cells().items()):
        if name == "ours":
            out[v] = (c.name, c.output)
            continue
        lib = hs_liberty()
        info = vnet.liberty_cells(lib, [c.kit], lib_text)[c.kit]
        if info is None:
            sys.exit(f"SYNTH_LIBRARY tie cell {c.kit} (of {c.name}) is not in {lib}")
        pins = [p for p, f in info["functions"].items()
                if info["pins"].get(p) == "output" and f.strip().strip('"') == str(v)]
        if len(pins) != 1:
            sys.exit(f"SYNTH_LIBRARY tie cell {c.kit} (of {c.name}): not one output at {v} ({pins})")
        out[v] = (c.kit, pins[0])
    return out


def physical(name):
    """Name patterns (fnmatch) of a target's physical-only cells (tap, fill, decap): they
    carry no logic and, in a netlist without supply pins, no connection."""
    if name == "ours":
        return [c.name for c in cells.declared() if c.physical]
    return ["sky130_fd_sc_hs__tap*", "sky130_fd_sc_hs__fill*", "sky130_fd_sc_hs__decap*"]


def nokit(path):
    print(f"nokit: {path} is missing (the kit's hs Liberty, under $FLOW_HOME)", file=sys.stderr)
    sys.exit(3)


def library(lib, names, tie=None):
    """The chosen cells' pins, output functions and areas (a tie cell of `tie`, {value:
    (cell, pin)}, marked "tie"); stops when one is missing, when a logic cell has no single
    output with a function or when a tie cell's pin is not an output at its constant."""
    text = lib.read_text()
    tie = tie or {}
    info = vnet.liberty_cells(lib, unique(list(names) + [c for c, _ in tie.values()]), text)
    for n in names:
        if info[n] is None:
            sys.exit(f"SYNTH_LIBRARY {n} is not in {lib}")
        outs = [p for p, d in info[n]["pins"].items() if d == "output"]
        if len(outs) != 1 or outs[0] not in info[n]["functions"]:
            sys.exit(f"SYNTH_LIBRARY {n}: not one output with a function ({outs})")
        if info[n]["area"] is None:
            sys.exit(f"SYNTH_LIBRARY {n}: no area")
        info[n]["output"] = outs[0]
    for v, (n, pin) in sorted(tie.items()):
        if info[n] is None:
            sys.exit(f"SYNTH_LIBRARY tie cell {n} is not in {lib}")
        f = info[n]["functions"].get(pin)
        if info[n]["pins"].get(pin) != "output" or f is None or f.strip().strip('"') != str(v):
            sys.exit(f"SYNTH_LIBRARY tie cell {n}: pin {pin} is not an output at {v}")
        if info[n]["area"] is None:
            sys.exit(f"SYNTH_LIBRARY tie cell {n}: no area")
        if any(d != "output" for d in info[n]["pins"].values()):
            sys.exit(f"SYNTH_LIBRARY tie cell {n}: a pin that is not an output")
        info[n]["tie"] = True
    return info, vnet.liberty_cell_names(text)


def hilomap(tie):
    """The Yosys command tying each constant pin through the tie cell of its value; a
    comment while the library has none (a constant then stays and check() refuses it)."""
    if not tie:
        return "# no tie cell declared (scripts/cells.py): a constant pin stays and is refused"
    args = []
    if 1 in tie:
        args.append(f"-hicell {tie[1][0]} {tie[1][1]}")
    if 0 in tie:
        args.append(f"-locell {tie[0][0]} {tie[0][1]}")
    return "hilomap " + " ".join(args)


def buffer_cell():
    """The library's buffer: the logic cell declared with the function of its one input
    (None when there is none)."""
    for c in logic_cells():
        if len(c.inputs) == 1 and [c.value({c.inputs[0]: b}) for b in (0, 1)] == [0, 1]:
            return c
    return None


def insbuf(tname, info):
    """The Yosys command putting the target's buffer on each port-to-port connection; a comment
    while the library declares no buffer (the assign then stays and check() refuses it)."""
    c = buffer_cell()
    if c is None:
        return "# no buffer declared (scripts/cells.py): a port-to-port connection stays and is refused"
    name = c.name if tname == "ours" else c.kit
    pins = info[name]["pins"]
    ins = [p for p, d in pins.items() if d == "input"]
    if len(ins) != 1:
        sys.exit(f"SYNTH_LIBRARY buffer {name}: not one input ({ins})")
    return f"insbuf -buf {name} {ins[0]} {info[name]['output']}"


def drive_groups(tname, info):
    """Lists of the target's offered logic cells with one function (the declared truth table
    over the same inputs) and the same Liberty pins, in the declaration order."""
    groups = {}
    for c in logic_cells():
        name = c.name if tname == "ours" else c.kit
        table = tuple(c.value(v) for v in c.vectors())
        key = (tuple(c.inputs), table, tuple(sorted(info[name]["pins"].items())))
        g = groups.setdefault(key, [])
        if name not in g:
            g.append(name)
    return [g for g in groups.values() if len(g) > 1]


def drive(netlist, tname, info):
    """Every cell (--every-cell): each offered cell ABC left unused takes over, from a cell of
    its drive group that ABC used, that cell's instance with the largest fanout (then the first
    by name) not taken already. Rewrites the netlist; prints one SYNTH_DRIVE line per change."""
    path = Path(netlist)
    text = path.read_text()
    mod = vnet.read(text)
    reads = {}
    for inst in mod.instances:
        if inst.cell not in info:
            continue
        for p, net in inst.pins.items():
            if info[inst.cell]["pins"].get(p) == "input":
                reads[vnet.norm(net)] = reads.get(vnet.norm(net), 0) + 1
    outs = set(vnet.port_bits(mod, ("output",)))

    def fanout(inst):
        net = vnet.norm(inst.pins[info[inst.cell]["output"]])
        return reads.get(net, 0) + (net in outs)

    used = {n: [i for i in mod.instances if i.cell == n] for n in info}
    taken, edits = set(), []
    for group in drive_groups(tname, info):
        # the larger cell (area: the stronger drive) takes the larger fanout
        for name in sorted(group, key=lambda n: -info[n]["area"]):
            if used[name]:
                continue
            pool = [i for g in group if g != name for i in used[g] if i.name not in taken]
            if not pool:
                print(f"SYNTH_DRIVE {name}: no instance of its drive group {' '.join(group)} to take")
                continue
            best = sorted(pool, key=lambda i: (-fanout(i), i.name))[0]
            taken.add(best.name)
            stmt = text[best.start:best.end]
            k = stmt.index(best.cell)
            edits.append((best.start + k, best.start + k + len(best.cell), name))
            print(f"SYNTH_DRIVE {best.name} {best.cell} -> {name} (fanout {fanout(best)})")
    if edits:
        path.write_text(vnet.replace(text, edits))


COVER_GATES = 4   # cover(): a cone of at most this many cells is looked at


def cover(netlist, tname, info):
    """Every cell (--every-cell), after drive(): each offered logic cell that is still unused
    replaces one cone of the netlist that computes its function. A cone: a cell and, below it,
    cells whose one output feeds only the cone (no output port), at most COVER_GATES cells;
    its inputs (distinct nets) as many as the cell's, its function (the Liberty functions of
    its cells) that of the cell under some order of the inputs. The first cone by the root's
    name, then by size, is taken; one SYNTH_COVER line per change, one line per cell no cone
    fits. The equivalence (flow/equiv.py) proves the result against the RTL."""
    import itertools
    path = Path(netlist)
    text = path.read_text()
    mod = vnet.read(text)
    trees = {}
    for n, d in info.items():
        if d.get("tie") or "output" not in d:
            continue
        try:
            trees[n] = cells.parse_function(d["functions"][d["output"]].strip().strip('"'))
        except (cells.DeclError, KeyError):
            continue
    count = {n: 0 for n in info}
    for inst in mod.instances:
        if inst.cell in count:
            count[inst.cell] += 1
    want = [n for n in target(tname)[1] if count.get(n) == 0 and n in trees]
    if not want:
        return
    outs = set(vnet.port_bits(mod, ("output",)))
    driver, readers = {}, {}
    for inst in mod.instances:
        if inst.cell not in trees:
            continue
        for p, net in inst.pins.items():
            key = vnet.norm(net)
            if p == info[inst.cell]["output"]:
                driver[key] = inst
            else:
                readers[key] = readers.get(key, 0) + 1
    def ins(inst):
        return [vnet.norm(inst.pins[p]) for p in info[inst.cell]["pins"]
                if info[inst.cell]["pins"][p] == "input"]

    def cones(root, shared):
        """Cones rooted at root: (frozenset of instance names, leaf nets), growing one cell at a
        time; with shared, also through a cell whose output is read outside the cone (or is an
        output port): that cell stays (kept())."""
        seen = set()
        todo = [(frozenset([root.name]), tuple(ins(root)))]
        while todo:
            members, leaves = todo.pop(0)
            if members in seen:
                continue
            seen.add(members)
            yield members, list(dict.fromkeys(leaves))
            if len(members) >= COVER_GATES:
                continue
            for net in dict.fromkeys(leaves):
                d = driver.get(net)
                if d is None or d.name in members:
                    continue
                if not shared and (readers.get(net, 0) != 1 or net in outs):
                    continue
                rest = tuple(x for x in leaves if x != net) + tuple(ins(d))
                todo.append((members | {d.name}, rest))

    def kept(root, members):
        """The members of a cone that stay when the cell takes the root's place: each whose
        output is read by a cell that stays, or drives an output port."""
        gone = set(members)
        while True:
            stay = {m for m in gone - {root.name}
                    if vnet.norm(by_name[m].pins[info[by_name[m].cell]["output"]]) in outs
                    or readers.get(vnet.norm(by_name[m].pins[info[by_name[m].cell]["output"]]), 0)
                    != sum(1 for r in gone for q in ins(by_name[r])
                           if q == vnet.norm(by_name[m].pins[info[by_name[m].cell]["output"]]))}
            if not stay:
                return set(members) - gone
            gone -= stay

    by_name = {i.name: i for i in mod.instances}

    def value(root, members, env):
        inst = by_name[root]
        vals = {}
        for p, d in info[inst.cell]["pins"].items():
            if d != "input":
                continue
            net = vnet.norm(inst.pins[p])
            if net in env:
                vals[p] = env[net]
            else:
                vals[p] = value(driver[net].name, members, env)
        return cells.evaluate(trees[inst.cell], vals)

    taken, edits = set(), []
    roots = sorted((i for i in mod.instances if i.cell in trees), key=lambda i: i.name)
    for name in want:
        pins_in = [p for p, d in info[name]["pins"].items() if d == "input"]
        k = len(pins_in)
        rows = list(itertools.product((0, 1), repeat=k))
        table = tuple(cells.evaluate(trees[name], dict(zip(pins_in, r))) for r in rows)
        found = None
        # cones whose every cell goes first; then cones through a cell read elsewhere, which stays
        for shared in (False, True):
            for root in roots:
                if root.name in taken:
                    continue
                for members, leaves in cones(root, shared):
                    if len(members) < 2 or len(leaves) != k or members & taken:
                        continue
                    if any(by_name[m].cell == name for m in members):
                        continue
                    for perm in itertools.permutations(leaves):
                        got = tuple(value(root.name, members, dict(zip(perm, r))) for r in rows)
                        if got == table:
                            found = (root, members, perm)
                            break
                    if found:
                        break
                if found:
                    break
            if found:
                break
        if not found:
            print(f"SYNTH_COVER {name}: no cone of at most {COVER_GATES} cells computes its function")
            continue
        root, members, perm = found
        stays = kept(root, members)
        taken |= members
        members = members - stays
        net_of = {}
        for inst in mod.instances:
            for p, net in inst.pins.items():
                net_of.setdefault(vnet.norm(net), net.strip())
        conns = {p: net_of[n] for p, n in zip(pins_in, perm)}
        conns[info[name]["output"]] = root.pins[info[root.cell]["output"]].strip()
        new = vnet.instance_text(vnet.Instance(name, f"cover_{root.name.strip(chr(92)).strip()}", {}, 0, 0), conns)
        for m in sorted(members):
            i = by_name[m]
            edits.append((i.start, i.end, new if m == root.name else ""))
        print(f"SYNTH_COVER {name} replaces {' '.join(sorted(by_name[m].cell + ' ' + m for m in members))}"
              + (f" (reads the output of {' '.join(sorted(by_name[m].cell + ' ' + m for m in stays))}, "
                 "which stays)" if stays else ""))
    if edits:
        path.write_text(vnet.replace(text, edits))


def count_gate(n, top=TOP):
    """The logic-cell count against [MIN_CELLS, MAX_CELLS] (a top of CELL_BOUNDS: its own):
    (ok, why), why the two bounds' answers joined (gates.joined), each with its tag."""
    mn, mx = CELL_BOUNDS.get(top, (MIN_CELLS, MAX_CELLS))
    lo = gates.bound(n, mn, True, "min")
    hi = gates.bound(n, mx, False, "max")
    return gates.joined([(lo[0], f"{lo[1]} logic cells {n} >= {mn}"),
                         (hi[0], f"{hi[1]} logic cells {n} <= {mx}")])


def check(mod, info):
    """Faults of a mapped netlist, each `SYNTH_<KIND> text`; [] when clean."""
    faults = []
    drivers = {}
    for b in vnet.port_bits(mod, ("input",)):
        drivers.setdefault(b, []).append("input port")
    reads = {}
    const = re.compile(r"^\s*\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+\s*$|^\s*\d+\s*$")
    for inst in mod.instances:
        if inst.cell not in info:
            faults.append(f"SYNTH_CELL {inst.name}: cell {inst.cell} is not one of {' '.join(info)}")
            continue
        pins = info[inst.cell]["pins"]
        for p in pins:
            if p not in inst.pins or not inst.pins[p].strip():
                # a tie cell's unused constant (the kit's conb_1 holds both) may stay open
                if not (info[inst.cell].get("tie") and pins[p] == "output"):
                    faults.append(f"SYNTH_PIN {inst.name} ({inst.cell}): pin {p} open")
        for p, net in inst.pins.items():
            if p not in pins:
                faults.append(f"SYNTH_PIN {inst.name} ({inst.cell}): no pin {p}")
                continue
            if const.match(net):
                faults.append(f"SYNTH_CONST {inst.name}.{p} tied to {net.strip()}")
                continue
            if not net.strip():
                continue
            key = vnet.norm(net)
            if pins[p] == "output":
                drivers.setdefault(key, []).append(f"{inst.name}.{p}")
            else:
                reads.setdefault(key, []).append(f"{inst.name}.{p}")
    for lhs, rhs in mod.assigns:
        faults.append(f"SYNTH_ASSIGN assign {lhs.strip()} = {rhs.strip()}")
    for net, who in sorted(reads.items()):
        if net not in drivers:
            faults.append(f"SYNTH_DRIVER {net} read by {who[0]} is not driven")
    for net, d in sorted(drivers.items()):
        if len(d) > 1:
            faults.append(f"SYNTH_DRIVER {net} driven {len(d)} times: {' '.join(d)}")
    for b in vnet.port_bits(mod, ("output",)):
        if b not in drivers:
            faults.append(f"SYNTH_DRIVER output {b} is not driven")
    return faults


def counts(mod, info):
    """Instances per cell of info (logic and tie cells)."""
    c = {n: 0 for n in info}
    for inst in mod.instances:
        if inst.cell in c:
            c[inst.cell] += 1
    return c


def judge(netlist, info, top, tname, cells_file=None):
    """Print the faults, the cell-count line (also into cells_file) and the verdict; the exit
    status."""
    try:
        mod = vnet.read(Path(netlist).read_text())
    except vnet.NetlistError as e:
        print(f"SYNTH_FAIL netlist not read: {e}")
        return 1
    faults = check(mod, info)
    c = counts(mod, info)
    total = sum(v for n, v in c.items() if not info[n].get("tie"))
    area = sum(c[n] * info[n]["area"] for n in c)
    ok, why = count_gate(total, top)
    if not ok:
        faults.append(f"SYNTH_COUNT {why}")
    line = (f"SYNTH_CELLS {mod.name} {tname} total {total} "
            + " ".join(f"{n} {c[n]}" for n in info) + f" area {area:.4f}")
    print(line)
    if cells_file:
        Path(cells_file).write_text(line + "\n")
    for f in faults:
        print(f)
    if mod.name != top:
        print(f"SYNTH_FAIL module {mod.name}, expected {top}")
        return 1
    if faults:
        print(f"SYNTH_FAIL {len(faults)} faults in {netlist}")
        return 1
    print(f"SYNTH_OK {netlist}")
    return 0


def run(tname, rtl, top, out, every_cell=False):
    lib, names, suffix = target(tname)
    if not lib.exists():
        nokit(lib)
    tie = ties(tname)
    info, all_cells = library(lib, names, tie)
    out.mkdir(parents=True, exist_ok=True)
    stem = out / f"{top}{suffix}"
    dont = " ".join(f"-dont_use {c}" for c in all_cells if c not in names)
    script = (ROOT / "flow" / "synth.ys").read_text().format(
        rtl=rtl, top=top, lib=lib, dont_use=dont, abc_script=ROOT / "flow" / "synth.abc",
        hilomap=hilomap(tie), insbuf=insbuf(tname, info), stat=f"{stem}.stat", netlist=f"{stem}.v")
    ys = Path(f"{stem}.ys")
    ys.write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.time()
    r = subprocess.run(["yosys", "-q", "-l", f"{stem}.log", "-s", str(ys)], env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    dt = time.time() - t0
    if r.returncode != 0 or "ERROR" in Path(f"{stem}.log").read_text():
        print(r.stdout[-3000:])
        print(f"SYNTH_FAIL yosys exit {r.returncode}, log {stem}.log")
        return 1
    print(f"SYNTH_TIME {tname} {dt:.2f} s")
    if every_cell:
        drive(f"{stem}.v", tname, info)
        cover(f"{stem}.v", tname, info)
    return judge(f"{stem}.v", info, top, tname, f"{stem}.cells")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--target", default="ours", choices=["ours", "hs", "all"])
    ap.add_argument("--rtl", default=str(RTL))
    ap.add_argument("--top", default=TOP)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", metavar="NETLIST")
    ap.add_argument("--every-cell", action="store_true",
                    help="each unused cell takes over an instance of its drive group (drive())")
    a = ap.parse_args()
    if a.check:
        if a.target == "all":
            sys.exit("--check takes one target")
        lib, names, _ = target(a.target)
        if not lib.exists():
            nokit(lib)
        info, _ = library(lib, names, ties(a.target))
        return judge(a.check, info, a.top, a.target)
    rc = 0
    for t in (["ours", "hs"] if a.target == "all" else [a.target]):
        rc |= run(t, Path(a.rtl).resolve(), a.top, Path(a.out).resolve(), a.every_cell)
    return rc


if __name__ == "__main__":
    sys.exit(main())
