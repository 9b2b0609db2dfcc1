#!/usr/bin/env python3
"""OpenSTA reads every Liberty cleanly and times every arc of every logic cell with it.

    sta_check.py LIB... [--work DIR] [--expect-from REF.lib]
    sta_check.py --gate-cases tests/cases/char/sta_gate_cases.txt

For each Liberty file, one `sta` run:
  - read_liberty, then a netlist written here with one instance of every logic
    cell of the file, each pin on a port of its own; any output line with
    "Warning" or "Error" fails the file, and so does a missing STA_CELLS marker
    or a cell count that differs from the file's;
  - set_input_transition = index_1[I], set_load = index_2[J] (an exact table
    point), report_checks from each input to the output, rising and falling:
    the path must go through the cell, and its delay and output slew must equal
    that arc's cell_rise / rise_transition and cell_fall / fall_transition at [I][J];
    a conditional timing group (`when`, a non-unate input's, one per sense) is timed
    with set_case_analysis holding the side inputs at its (first) side vector, so
    OpenSTA must pick that group of the input, each sense read back on its own: the path's
    delay is that group's; the slew at the output pin is the worst over every edge into it,
    the one disabled by the constant included (measured: XOR2_X1 A fall with B = 0 carries
    the B group's fall_transition), so the group's own slew is read from report_dcalc of
    the arc of its sense and output edge
    (to 1e-5 relative or 1e-6 ns: OpenSTA keeps single-precision tables;
    the report is read at 8 digits, finer than the floor);
  - a tie cell (an output whose function is a constant, no input): OpenSTA's value of the
    output (sim_value) must be that constant, and report_power its leakage the Liberty's
    cell_leakage_power (to 1e-4 relative);
  - report_power of the INV_X1 instance with its input toggling (activity 0.5
    per clock period of 1000 x the input transition):
    OpenSTA's internal power must be mean(rise_power, fall_power)[I][J] x
    toggle rate (so it reads the tables as energy in pF*V^2 = pJ), switching
    1/2 C V^2 x rate, leakage = cell_leakage_power (to 1e-4 relative).
Every comparison is gate() with the limits of TOL (the one place). With
--expect-from REF.lib the expected numbers come from REF.lib while OpenSTA reads
LIB (a shifted copy: the gate's end-to-end edge cases, char/sta_edges.py);
--gate-cases feeds gate() synthetic (reading, expected) pairs.
Prints STA_CHECK <files> <faults>; exit 1 on any fault.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import charlib  # noqa: E402
import gates  # noqa: E402
import libparse  # noqa: E402

POINT = (3, 3)
POWER_CELL = "INV_X1"   # the instance whose report_power is read back
ROOT = HERE.parent


# The read-back limits: (relative to the larger of reading and expectation, absolute
# floor). time: path delay and output slew in ns, and the load in pF; power: W.
TOL = {"time": (1e-5, 1e-6), "cap": (1e-5, 1e-6), "power": (1e-4, 1e-20)}
UNIT = {"time": "ns", "cap": "pF", "power": "W"}


def gate(kind, got, want):
    """OpenSTA's reading against the Liberty's number: |got - want| <= max(rel x
    max(|got|, |want|), floor), TOL[kind] (gates.tolerance). Returns (ok, why); why starts
    with the tag in|OUT:side:term (side of the expectation: above, below, equal; term: rel
    when the relative limit rules, abs when the floor does)."""
    rel, floor = TOL[kind]
    return gates.tolerance(got, want, rel, floor, ref=max(abs(got), abs(want)), unit=UNIT[kind])


def gate_cases(path):
    """Synthetic (reading, expected) pairs through gate(). Lines:
        name kind expected reading expect tag
    Per kind and term a failing and a passing case on each side must be there
    (gates.run_cases)."""
    def judge(kind, want, got):
        if kind not in TOL:
            raise gates.Unknown(f"unknown kind {kind} (known: {', '.join(TOL)})")
        ok, why = gate(kind, float(got), float(want))
        return ok, why, f" [{kind}] expected {want}, reading {got}", kind
    return gates.run_cases(path, "STA_GATE_CASES", 3, judge, gates.each_side(("rel", "abs"), TOL))


def logic_cells(lib):
    """[(cell, inputs, output)] of every cell of a Liberty with an output pin."""
    out = []
    for c in lib.groups("cell"):
        pins = c.groups("pin")
        outs = [p.args[0] for p in pins if p.value("direction") == "output"]
        if outs:
            out.append((c.args[0], [p.args[0] for p in pins if p.value("direction") == "input"], outs[0]))
    return out


def groups_of(lib, c, y):
    """[(input, when, side vector {pin: 0|1}, timing group)] of cell c's output y, in file
    order: an unconditional group has when None and no side vector; a conditional one the
    first vector of its `when` (scripts/cells.py condition(): one vector "A&!B", or several
    in parentheses joined by `|`), whose side inputs the check holds by set_case_analysis."""
    out = []
    for t in lib.group("cell", c).group("pin", y).groups("timing"):
        when = t.value("when")
        side = {}
        if when is not None:
            first = when.split("|")[0].strip().strip("()")
            for lit in first.split("&"):
                lit = lit.strip()
                side[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
        out.append((t.value("related_pin"), when, side, t))
    return out


def marker(c, p, edge, when):
    """The line printed before one path report."""
    return f"STA_PATH {c} {p} {edge}" + (f" when {when}" if when else "")


def dcalc_slew(out, c, p, when, sense, edge):
    """The slew of cell c's arc p -> its output of this sense and output edge, read from the
    report_dcalc printed after marker(c, p, "dcalc", when), or None."""
    sec = re.search(rf"{re.escape(marker(c, p, 'dcalc', when))}\n(.*?)(?=STA_PATH|STA_POWER|STA_DONE|\Z)",
                    out, re.S)
    if not sec:
        return None
    for block in re.split(r"^Library: ", sec.group(1), flags=re.M):
        if not re.search(rf"^Arc sense: {sense}\s*$", block, re.M):
            continue
        for m in re.finditer(rf"^{p} [\^v] -> \S+ ([\^v])\s*$(.*?)(?=^\S+ [\^v] -> |\Z)", block, re.M | re.S):
            if m.group(1) == ("^" if edge == "rise" else "v"):
                x = re.search(r"^Slew = (-?\d+\.\d+)", m.group(2), re.M)
                return float(x.group(1)) if x else None
    return None


def netlist(cells):
    """One instance of every logic cell, each input and its output on ports of their
    own (<cell>_<pin>): a path per arc, and the power of one instance on its own."""
    ports = [f"{c}_{p}" for c, ins, out in cells for p in ins + [out]]
    lines = ["// Written by char/sta_check.py: one instance per logic cell, every pin a port.",
             f"module all_cells ({', '.join(ports)});"]
    for c, ins, out in cells:
        if ins:                                   # a tie cell has none
            lines.append(f"  input {', '.join(f'{c}_{p}' for p in ins)};")
        lines.append(f"  output {c}_{out};")
    for c, ins, out in cells:
        conns = ", ".join(f".{p}({c}_{p})" for p in ins + [out])
        lines.append(f"  {c} u_{c} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def check(lib_path, work, ref_path=None):
    """OpenSTA reads lib_path; the expected numbers come from ref_path (default: the same)."""
    faults = []
    lib = libparse.load(ref_path or lib_path)
    ncells = len(lib.groups("cell"))
    logic = logic_cells(lib)
    if not any(c == POWER_CELL for c, _, _ in logic):
        return [f"no {POWER_CELL} in the Liberty (the power read-back's cell)"]
    i, j = POINT
    idx = libparse.table(lib.group("cell", POWER_CELL).group("pin", "Y").group("timing").group("cell_rise"))
    slew, load = idx[0][i], idx[1][j]
    period = 1000 * slew   # long against the edges, so OpenSTA counts every toggle fully
    v = work / (Path(lib_path).stem + ".v")
    v.write_text(netlist(logic))
    paths = []
    for c, ins, out in logic:
        for p, when, side, _ in groups_of(lib, c, out):
            # The output pin's slew is the worst over the arcs that reach it: time this arc
            # with the cell's other arcs disabled, so the slew is this arc's own; a conditional
            # group with its side inputs held at its side vector.
            for q in ins:
                if q != p:
                    paths.append(f"set_disable_timing -from {q} -to {out} [get_cells u_{c}]")
            for q, b in side.items():
                paths.append(f"set_case_analysis {b} [get_ports {c}_{q}]")
            for edge in ("rise", "fall"):
                paths.append(f'puts "{marker(c, p, edge, when)}"')
                paths.append(f"report_checks -unconstrained -from [get_ports {c}_{p}] "
                             f"-{edge}_to [get_ports {c}_{out}] -digits 8 -fields {{slew cap}}")
            if when is not None:
                paths.append(f'puts "{marker(c, p, "dcalc", when)}"')
                paths.append(f"report_dcalc -from [get_pins u_{c}/{p}] -to [get_pins u_{c}/{out}] -digits 8")
            for q in side:
                paths.append(f"unset_case_analysis [get_ports {c}_{q}]")
            for q in ins:
                if q != p:
                    paths.append(f"unset_disable_timing -from {q} -to {out} [get_cells u_{c}]")
    # A tie cell (an output with a constant function, no input): OpenSTA must read its output
    # as that constant and its leakage as the Liberty's.
    tie_cells = [(c, y, lib.group("cell", c).group("pin", y).value("function"))
                 for c, ins, y in logic if not ins]
    ties = []
    for c, y, fn in tie_cells:
        ties += [f'puts "STA_TIE {c} [sta::pin_sim_logic_value [get_pins u_{c}/{y}]]"',
                 f"report_power -instances [get_cells u_{c}] -digits 7"]
    tcl = work / (Path(lib_path).stem + ".tcl")
    tcl.write_text(f"""read_liberty {lib_path}
puts "STA_CELLS [llength [get_lib_cells */*]]"
read_verilog {v}
link_design all_cells
set_input_transition {slew!r} [all_inputs]
set_load {load!r} [all_outputs]
{chr(10).join(paths)}
create_clock -name clk -period {period!r}
set_input_delay 0 -clock clk [all_inputs]
set_power_activity -input -activity 0.5
puts "STA_POWER"
report_power -instances [get_cells u_{POWER_CELL}] -digits 7
{chr(10).join(ties)}
puts "STA_DONE"
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, cwd=work)
    out = r.stdout + r.stderr
    (work / (Path(lib_path).stem + ".sta.log")).write_text(out)
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    for ln in bad:
        faults.append(f"sta says: {ln.strip()}")
    m = re.search(r"^STA_CELLS (\d+)", out, re.M)
    if not m:
        faults.append("no STA_CELLS marker: the Liberty was not read")
    elif int(m.group(1)) != ncells:
        faults.append(f"sta sees {m.group(1)} cells, the file has {ncells}")
    if "STA_DONE" not in out:
        faults.append("sta did not finish the script")
    for c, ins, y in logic:
        timed = [g[0] for g in groups_of(lib, c, y)]
        faults += [f"{c}/{p}: no timing group with related_pin {p}" for p in ins if p not in timed]
        for p, when, side, tg in groups_of(lib, c, y):
            tabs = {k: libparse.table(tg.group(k)) for k in
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            for edge in ("rise", "fall"):
                arc = f"{c}/{p} {edge}" + (f" when {when}" if when else "")
                sec = re.search(rf"{re.escape(marker(c, p, edge, when))}\n(.*?)(?=STA_PATH|STA_POWER|STA_DONE|\Z)",
                                out, re.S)
                lines = sec.group(1).splitlines() if sec else []
                row = [ln for ln in lines if f"u_{c}/{y} ({c})" in ln]
                if not row:
                    faults.append(f"{arc}: no path through u_{c}/{y} ({c}) in the report")
                    continue
                nums = [float(x) for x in re.findall(r"-?\d+\.\d+", row[0].split(f"u_{c}/{y}")[0])]
                # columns: cap, slew, delay, time
                if len(nums) < 4:
                    faults.append(f"{arc}: cannot read the {c} row: {row[0].strip()}")
                    continue
                cap, sl, de = nums[0], nums[1], nums[2]
                if when is not None:
                    sl = dcalc_slew(out, c, p, when, tg.value("timing_sense"), edge)
                    if sl is None:
                        faults.append(f"{arc}: no report_dcalc slew of the {tg.value('timing_sense')} "
                                      f"arc to {y} {edge}")
                        continue
                want_d = tabs[f"cell_{edge}"][2][i][j]
                want_s = tabs[f"{edge}_transition"][2][i][j]
                for what, kind, got, want in ((f"cell_{edge}[{i}][{j}] delay", "time", de, want_d),
                                              (f"{edge}_transition[{i}][{j}] slew", "time", sl, want_s),
                                              ("load", "cap", cap, load)):
                    ok, why = gate(kind, got, want)
                    print(f"{'ok ' if ok else 'BAD'} {Path(lib_path).name} {arc}: {what} {got} "
                          f"vs Liberty {want} (at {slew} ns, {load} pF): {why}")
                    if not ok:
                        faults.append(f"{arc}: sta {what} {got} vs Liberty {want}: {why}")
    for c, y, fn in tie_cells:
        m = re.search(rf"^STA_TIE {c} (\S+)\s*$", out, re.M)
        got_v = m.group(1) if m else None
        ok = got_v == fn
        print(f"{'ok ' if ok else 'BAD'} {Path(lib_path).name} {c}/{y}: OpenSTA's constant {got_v}, "
              f"Liberty function {fn!r}")
        if not ok:
            faults.append(f"{c}/{y}: OpenSTA reads the constant {got_v}, the Liberty's function is {fn!r}")
        m = re.search(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u_{c}\s*$", out, re.M)
        want_l = float(lib.group("cell", c).value("cell_leakage_power")) * 1e-9
        if not m:
            faults.append(f"no u_{c} line in report_power")
            continue
        ok, why = gate("power", float(m.group(3)), want_l)
        print(f"{'ok ' if ok else 'BAD'} {Path(lib_path).name} report_power {c} leakage: "
              f"{float(m.group(3)):.7e} W, expected {want_l:.7e} W from the Liberty: {why}")
        if not ok:
            faults.append(f"report_power {c} leakage {m.group(3)} W vs {want_l:.7e} W: {why}")
    # power: OpenSTA's reading of the energy and leakage tables of one inverter
    inv = lib.group("cell", POWER_CELL)
    ip = inv.group("pin", "Y").group("internal_power")
    er = libparse.table(ip.group("rise_power"))[2][i][j]
    ef = libparse.table(ip.group("fall_power"))[2][i][j]
    vdd = float(lib.group("operating_conditions").value("voltage"))
    rate = 0.5 / (period * 1e-9)                  # transitions per second (time unit 1ns)
    want = {"internal": (er + ef) / 2 * 1e-12 * rate,
            "switching": 0.5 * load * 1e-12 * vdd ** 2 * rate,
            "leakage": float(inv.value("cell_leakage_power")) * 1e-9}
    m = re.search(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u_{POWER_CELL}\s*$", out, re.M)
    if not m:
        faults.append(f"no u_{POWER_CELL} line in report_power")
    else:
        got = dict(zip(("internal", "switching", "leakage"), map(float, m.groups()[:3])))
        for k in ("internal", "switching", "leakage"):
            ok, why = gate("power", got[k], want[k])
            print(f"{'ok ' if ok else 'BAD'} {Path(lib_path).name} report_power {POWER_CELL} {k}: "
                  f"{got[k]:.7e} W, expected {want[k]:.7e} W from the Liberty: {why}")
            if not ok:
                faults.append(f"report_power {k} {got[k]:.7e} W vs {want[k]:.7e} W from the tables: {why}")
    return faults


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("libs", nargs="*")
    ap.add_argument("--work", default="build/char/sta")
    ap.add_argument("--expect-from", help="expected numbers from this Liberty (one LIB only)")
    ap.add_argument("--gate-cases", help="synthetic cases of gate() (no STA run)")
    a = ap.parse_args()
    if a.gate_cases:
        sys.exit(gate_cases(a.gate_cases))
    if not a.libs:
        ap.error("no Liberty file")
    if a.expect_from and len(a.libs) != 1:
        ap.error("--expect-from takes one LIB")
    ref = str(Path(a.expect_from).resolve()) if a.expect_from else None
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    faults = []
    for p in a.libs:
        faults += [f"{Path(p).name}: {x}"
                   for x in check(str(Path(p).resolve()), work, ref)]
    charlib.finish(faults, f"STA_CHECK {len(a.libs)} files, {len(faults)} faults", a.libs)


if __name__ == "__main__":
    main()
