#!/usr/bin/env python3
"""End-to-end edge cases of the OpenSTA read-back gate (char/sta_check.py gate()).

    sta_edges.py CASES.txt [--libdir lib] [--work build/char/sta_edges]

Each case line `name corner quantity shift expect tag` makes a copy of
LIBDIR/bract__<corner>.lib in which one quantity at the STA check's table point is
moved by shift (`+1.02e-6`: added, in the table's unit; `x1.0000102`: multiplied),
then runs
    sta_check.py COPY --expect-from LIBDIR/bract__<corner>.lib
so OpenSTA reads the shifted copy while the expected numbers come from the undamaged
file. Quantities: cell_rise, cell_fall, rise_transition, fall_transition (INV_X1
[I][J] entry; the path delay / slew read back), xor_a_b_cell_fall, xor_a_nb_fall_transition
(XOR2_X1's conditional groups of pin A, when B and when !B: the path delay under the
side input's constant, the group's own slew from report_dcalc), internal (rise_power and fall_power
[I][J], both moved: the internal power read back), leakage (the value of every
leakage_power group, per input state: OpenSTA weighs those by the state
probabilities (0.5 here) and does not read cell_leakage_power; the check's
expectation is the undamaged cell_leakage_power, the states' mean).
A failing case holds only when the check exits 1 with exactly one FAULT, on that
quantity, carrying the expected tag (OUT:above|below:rel|abs); a passing case only
when the check passes with no FAULT. Per quantity kind (time, power) and term a
failing and a passing case on each side must be present.
Prints one line per case and `STA_EDGES n BAD m`; exit 1 if m > 0 or n == 0
(scripts/gates.py: the case lines, the coverage, the count).
"""
import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import gates  # noqa: E402
import libparse  # noqa: E402
import sta_check  # noqa: E402  (its gate limits and table point)

# quantity -> (gate kind, the Liberty attributes moved, the text naming it in a FAULT
# line, in the check's own line)
QUANT = {
    "cell_rise": ("time", ["cell_rise"], "INV_X1/A rise: sta cell_rise[", "INV_X1/A rise: cell_rise["),
    "cell_fall": ("time", ["cell_fall"], "INV_X1/A fall: sta cell_fall[", "INV_X1/A fall: cell_fall["),
    "rise_transition": ("time", ["rise_transition"], "INV_X1/A rise: sta rise_transition[",
                        "INV_X1/A rise: rise_transition["),
    "fall_transition": ("time", ["fall_transition"], "INV_X1/A fall: sta fall_transition[",
                        "INV_X1/A fall: fall_transition["),
    "internal": ("power", ["rise_power", "fall_power"], "report_power internal",
                 "report_power INV_X1 internal:"),
    "leakage": ("power", ["leakage_power"], "report_power leakage", "report_power INV_X1 leakage:"),
    # XOR2_X1's conditional timing groups of pin A (timed under set_case_analysis of B): the
    # when B group's cell_fall (the path delay) and the when !B group's fall_transition (its
    # own slew, read from report_dcalc)
    "xor_a_b_cell_fall": ("time", ["cell_fall"], "XOR2_X1/A fall when B: sta cell_fall[",
                          "XOR2_X1/A fall when B: cell_fall[", ("XOR2_X1", "X", "A", "B")),
    "xor_a_nb_fall_transition": ("time", ["fall_transition"], "XOR2_X1/A fall when !B: sta fall_transition[",
                                 "XOR2_X1/A fall when !B: fall_transition[", ("XOR2_X1", "X", "A", "!B")),
}
ONE_ARC = ("INV_X1", "Y", None, None)   # (cell, output, related_pin, when) of the other quantities


def move(v, shift):
    """v moved by shift: `x F` multiplies, `+D` / `-D` adds."""
    return v * float(shift[1:]) if shift.startswith("x") else v + float(shift)


def shifted(text, quantity, shift):
    """The Liberty text with the quantity moved by shift; (new text, (old value, new
    value) of the first number moved)."""
    attrs = QUANT[quantity][1]
    cell, out, related, when = (QUANT[quantity][4:] or [ONE_ARC])[0]
    i, j = sta_check.POINT
    first = None
    for name in attrs:
        lib = libparse.parse(text)
        inv = lib.group("cell", cell)
        if name == "leakage_power":
            # every state's value; re-parse after each edit (the spans move)
            for s in range(len(inv.groups("leakage_power"))):
                attr = libparse.parse(text).group("cell", "INV_X1").groups("leakage_power")[s].attr("value")
                v = float(attr.args[0])
                new = move(v, shift)
                text = libparse.replace_number(text, attr, 0, 0, new)
                first = first or (v, new)
            continue
        y = inv.group("pin", out)
        g = [t for t in y.groups("internal_power" if name.endswith("_power") else "timing")
             if related is None or (t.value("related_pin"), t.value("when")) == (related, when)][0].group(name)
        attr = g.attr("values")
        v = libparse.floats(attr.args[i])[j]
        new = move(v, shift)
        text = libparse.replace_number(text, attr, i, j, new)
        first = first or (v, new)
    return text, first


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cases")
    ap.add_argument("--libdir", default=str(HERE.parent / "lib"))
    ap.add_argument("--work", default="build/char/sta_edges")
    a = ap.parse_args()
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    t = gates.Tally("STA_EDGES")
    for name, corner, quantity, shift, expect, tag in gates.cases(a.cases):
        if quantity not in QUANT:
            t.add(False, f"{name}: unknown quantity {quantity} (known: {', '.join(QUANT)})")
            continue
        ref = Path(a.libdir) / f"bract__{corner}.lib"
        text, (old, new) = shifted(ref.read_text(), quantity, shift)
        cp = work / f"{name}.lib"
        cp.write_text(text)
        r = subprocess.run([sys.executable, str(HERE / "sta_check.py"), str(cp), "--expect-from",
                            str(ref), "--work", str(work / name)], capture_output=True, text=True)
        out = r.stdout + r.stderr
        faults = [ln for ln in out.splitlines() if ln.startswith("FAULT")]
        key, okkey = QUANT[quantity][2:4]
        if expect == "fail":
            ok = (r.returncode == 1 and len(faults) == 1 and key in faults[0]
                  and f": {tag} |diff|" in faults[0])
            why = faults[0] if faults else out.strip().splitlines()[-1]
        else:
            shown = [ln for ln in out.splitlines() if okkey in ln and ln.startswith("ok ")]
            ok = r.returncode == 0 and not faults and bool(shown) and f": {tag} |diff|" in shown[0]
            why = shown[0] if shown else (faults or out.strip().splitlines() or ["(no output)"])[0]
        t.add(ok, f"{name}: {corner} {quantity} {old!r} -> {new!r} in the copy "
                  f"({shift}): expect {expect.upper()} {tag}, got exit {r.returncode}: {why}",
              (QUANT[quantity][0], tag))
    t.need(gates.each_side(("rel", "abs"), ("time",)) + gates.each_side(("rel",), ("power",)), a.cases)
    return t.end()

if __name__ == "__main__":
    sys.exit(main())
