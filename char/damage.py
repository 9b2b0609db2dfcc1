#!/usr/bin/env python3
"""Damage cases of the characterization area: each damaged copy must be caught
by the named check, for the named reason (the reason is printed).

    damage.py CASE [--work build/char/damage]

  delay-halved   lib/bract__tt_025C_1v80.lib with NAND2_X1's cell_fall table of pin
                 B halved, against the regenerated build/lib copy: the regeneration
                 gate (libcompare.py) must fail with one DIFF per entry of that
                 table whose half exceeds the gate's limit and no other, each a delay
                 derived about +100% of committed.
  regen-missing  the regeneration gate (libcompare.py) with the derived Liberty absent,
                 then the committed one: each must fail, naming the missing file.
  regen-cut      copies of the tt Liberty cut at half its length and inside its last
                 statement, as the derived file: the gate must fail on the unreadable
                 Liberty.
  regen-garbled  a copy with one digit of NAND2_X1's B cell_fall row 0 replaced by a
                 letter, as the derived file: the gate must fail with one DIFF, "not
                 numbers", at that table.
  sta-sense      timing_sense misspelled in a copy of the tt Liberty: the STA
                 check must fail on OpenSTA's warning about timing_sense.
  xor-cell-rise-halved, xor-sense-flipped, xor-when-dropped, xor-when-swapped
                 the non-unate XOR2_X1's pin A, whose two timing groups (and two
                 internal_power groups) are conditional, `when` !B (positive_unate) and
                 B (negative_unate), in copies of the tt Liberty against the regenerated
                 one: the B group's cell_rise halved (libcompare: one DIFF per entry whose
                 half exceeds the floor, each in that group's cell_rise); the !B group's
                 timing_sense made negative_unate (libcompare: one exact-value DIFF at that
                 group's timing_sense; the Verilog writer refuses the Liberty); the !B timing
                 group's when dropped (libcompare: a structure DIFF in that group; the Verilog
                 writer refuses); the tables of the two timing groups and of the two
                 internal_power groups swapped between the when-states (libcompare: DIFFs in
                 both groups and in no other; the Verilog check of lib/bract.v against the copy
                 fails on both conditional paths of A).
  short-window   a copy of char/ with tests/cases/char/short_window.patch applied
                 (a deliberate test bug: the tt window_ns 1000x shorter in the copy's
                 corners.toml); the copy's characterizer must stop because an edge
                 did not settle.
  not-inverter   tests/cases/char/inv_x1_buffer.spice (two inverters in series,
                 named INV_X1): the characterizer's DC function check must stop it.
  merge-parts    build/char's tt NAND2_X1 record cut into part records of one arc each (as
                 its runs would be with characterize.ARCS_PER_JOB = 1, set in this process),
                 fed to the merge (characterize.merge): both parts must give the record back;
                 a part missing, a part whose leakage differs in one state by 1e-12 of it, and
                 the arcs in the wrong parts must each stop it, naming the fault.
  models-damaged the tt models copy of char/models.py for build/pex/INV_X1.spice with the gate
                 oxide (toxe) of every nfet_01v8_lvt bin 1e-5 thicker: the models check
                 (models.py --check --pruned) must fail at tt, the numbers differing.
  no-end-marker  copies of the ngspice output of build/char's tt INV_X1 run, fed to
                 the characterizer's reader (characterize.read_run): the intact copy
                 must give that run's record, the copy with the end marker's line
                 (@END) removed must stop it ("end marker MISSING").
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))
import bractkit  # noqa: E402
import charlib  # noqa: E402
import libcompare  # noqa: E402  (its limits)
import libparse  # noqa: E402

TT = "tt_025C_1v80"


def sh(args, env=None):
    r = subprocess.run(args, capture_output=True, text=True, env=env)
    out = r.stdout + r.stderr
    print("\n".join("  | " + ln for ln in out.strip().splitlines()[-12:]))
    return r.returncode, out


def verdict(ok, what):
    print(("DAMAGE_CAUGHT " if ok else "DAMAGE_MISSED ") + what)
    return 0 if ok else 1


def delay_halved(work, build):
    src = ROOT / "lib" / f"bract__{TT}.lib"
    derived = Path(build) / "lib" / f"bract__{TT}.lib"
    if not derived.exists():
        print(f"FAIL: {derived} missing (make liberty)")
        return 1
    text = src.read_text()
    rows, want = None, 0
    for i in range(64):   # every row of the table, re-parsed after each edit (the spans move)
        timing = [t for t in libparse.parse(text).group("cell", "NAND2_X1").group("pin", "Y").groups("timing")
                  if t.value("related_pin") == "B"]
        attr = timing[0].group("cell_fall").attr("values")
        rows = len(attr.args)
        if i == rows:
            break
        vals = libparse.floats(attr.args[i])
        # an entry is caught when half of it exceeds the gate's limit on the halved value
        want += sum(abs(v / 2) > max(libcompare.REL * abs(v / 2), libcompare.FLOOR["delay"]) for v in vals)
        for j, v in enumerate(vals):
            attr = [t for t in libparse.parse(text).group("cell", "NAND2_X1").group("pin", "Y").groups("timing")
                    if t.value("related_pin") == "B"][0].group("cell_fall").attr("values")
            text = libparse.replace_number(text, attr, i, j, v / 2)
    n = rows * len(vals)
    dmg = work / f"bract__{TT}.delay_halved.lib"
    dmg.write_text(text)
    print(f"damaged copy {dmg}: NAND2_X1 B -> Y cell_fall, all {n} entries halved")
    rc, out = sh([sys.executable, str(HERE / "libcompare.py"), str(dmg), str(derived)])
    diffs = [ln for ln in out.splitlines() if ln.startswith("DIFF ")]
    pct = [re.search(r"\(([-+0-9.]+)%\)", d) for d in diffs]
    ok = (rc == 1 and len(diffs) == want
          and all(d.startswith("DIFF delay ") and "cell(NAND2_X1)" in d and "[related_pin=B]" in d
                  and "/cell_fall(" in d for d in diffs)
          and all(m is not None and 90 < abs(float(m.group(1))) < 110 for m in pct))
    return verdict(ok, f"delay-halved by libcompare: {len(diffs)} DIFF lines (want {want} of {n}: "
                       f"the rest halve under the floor), first: "
                       f"{diffs[0] if diffs else 'none'}")


def libcompare_run(work, ref, cand):
    return sh([sys.executable, str(HERE / "libcompare.py"), str(ref), str(cand)])


def regen_missing(work, build):
    """The regeneration gate with one of its two Liberty files absent, each side in turn."""
    src = ROOT / "lib" / f"bract__{TT}.lib"
    gone = work / "regen_missing" / f"bract__{TT}.lib"
    gone.parent.mkdir(parents=True, exist_ok=True)
    if gone.exists():
        gone.unlink()
    ok, first = True, None
    for ref, cand in ((src, gone), (gone, src)):
        side = "derived" if cand == gone else "committed"
        rc, out = libcompare_run(work, ref, cand)
        why = [ln for ln in out.splitlines() if ln == f"LIBCOMPARE missing file {gone}"]
        print(f"{side} Liberty missing: exit {rc}, {why[0] if why else 'no missing-file line'}")
        ok = ok and rc == 1 and bool(why)
        first = first or (why[0] if why else None)
    return verdict(ok, f"regen-missing by libcompare: {first or 'no missing-file line'} (committed and derived side)")


def regen_cut(work, build):
    """The regeneration gate on derived Liberty copies cut short: at half the length, and
    inside the last statement (just after its last `values (`)."""
    src = ROOT / "lib" / f"bract__{TT}.lib"
    text = src.read_text()
    ok, first = True, None
    for name, n in (("half", len(text) // 2), ("in_statement", text.rindex("values (") + len("values ("))):
        dmg = work / f"bract__{TT}.cut_{name}.lib"
        dmg.write_text(text[:n])
        rc, out = libcompare_run(work, src, dmg)
        why = [ln for ln in out.splitlines() if ln.startswith("DIFF unreadable Liberty: liberty: ")]
        print(f"damaged copy {dmg}: the first {n} of {len(text)} characters: exit {rc}, "
              f"{why[0] if why else 'no unreadable-Liberty line'}")
        ok = ok and rc == 1 and len(why) == 1 and "LIBCOMPARE 0 numbers, 1 faults" in out
        first = first or (why[0] if why else None)
    return verdict(ok, f"regen-cut by libcompare: {first or 'no unreadable-Liberty line'} (both cuts)")


def regen_garbled(work, build):
    """The regeneration gate on a derived Liberty with one table entry garbled (a digit
    replaced by a letter): NAND2_X1 B -> Y cell_fall, first entry."""
    src = ROOT / "lib" / f"bract__{TT}.lib"
    text = src.read_text()
    timing = [x for x in libparse.parse(text).group("cell", "NAND2_X1").group("pin", "Y").groups("timing")
              if x.value("related_pin") == "B"]
    s, e = timing[0].group("cell_fall").attr("values").spans[0]
    row = text[s:e]
    m = re.search(r"[1-9]", row)
    bad = row[:m.start()] + "x" + row[m.end():]
    dmg = work / f"bract__{TT}.garbled.lib"
    dmg.write_text(text[:s] + bad + text[e:])
    print(f"damaged copy {dmg}: NAND2_X1 B -> Y cell_fall row 0 {row[:24]}... -> {bad[:24]}...")
    rc, out = libcompare_run(work, src, dmg)
    diffs = [ln for ln in out.splitlines() if ln.startswith("DIFF ")]
    ok = (rc == 1 and len(diffs) == 1 and "cell(NAND2_X1)" in diffs[0] and "[related_pin=B]" in diffs[0]
          and "/cell_fall(" in diffs[0] and ": not numbers (" in diffs[0])
    return verdict(ok, f"regen-garbled by libcompare: {len(diffs)} DIFF line(s), first: "
                       f"{diffs[0] if diffs else 'none'}")


def sta_sense(work, build):
    src = ROOT / "lib" / f"bract__{TT}.lib"
    dmg = work / f"bract__{TT}.sense.lib"
    text = src.read_text()
    if 'timing_sense : "negative_unate";' not in text:
        print("FAIL: no timing_sense line to damage")
        return 1
    dmg.write_text(text.replace('timing_sense : "negative_unate";', 'timing_sense : "negative_unat";', 1))
    rc, out = sh([sys.executable, str(HERE / "sta_check.py"), str(dmg), "--work", str(work / "sta")])
    why = [ln for ln in out.splitlines() if ln.startswith("FAULT") and "timing_sense" in ln]
    ok = rc == 1 and bool(why) and "Warning" in why[0]
    return verdict(ok, f"sta-sense by sta_check: {why[0] if why else 'no timing_sense warning'}")


XOR, XOR_PIN, XOR_OUT = "XOR2_X1", "A", "X"


def xor_groups(text, kind):
    """{when: group} of XOR2_X1's conditional `kind` groups (timing, internal_power) of pin A."""
    y = libparse.parse(text).group("cell", XOR).group("pin", XOR_OUT)
    return {t.value("when"): t for t in y.groups(kind)
            if t.value("related_pin") == XOR_PIN and t.value("when") is not None}


def xor_copy(work, build, name, edit):
    """A copy of the committed tt Liberty with edit(text) -> text applied, then the regeneration
    gate on it against the derived one: (copy, libcompare's exit, its DIFF lines), or None when
    a file is missing or XOR2_X1's pin A has not its two conditional groups."""
    src = ROOT / "lib" / f"bract__{TT}.lib"
    derived = Path(build) / "lib" / f"bract__{TT}.lib"
    if not derived.exists():
        print(f"FAIL: {derived} missing (make liberty)")
        return None
    text = src.read_text()
    if sorted(xor_groups(text, "timing")) != ["!B", "B"]:
        print(f"FAIL: {src}: {XOR} pin {XOR_PIN} has not its two conditional timing groups !B and B")
        return None
    new = edit(text)
    if new == text:
        print(f"FAIL: the damage {name} changed nothing")
        return None
    dmg = work / f"bract__{TT}.{name}.lib"
    dmg.write_text(new)
    rc, out = libcompare_run(work, dmg, derived)
    return dmg, rc, diffs_of(out)


def at_spans(text, edits):
    """Text with each (start, end, new) span replaced (the last first, so the offsets hold)."""
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    return text


def diffs_of(out):
    return [ln for ln in out.splitlines() if ln.startswith("DIFF ")]


def writer_refuses(work, dmg, want):
    """The Verilog writer on a damaged Liberty: (refused with `want` in its message, the message)."""
    rc, out = sh([sys.executable, str(HERE / "verilog.py"), "--lib", str(dmg), "--out",
                  str(work / (dmg.stem + ".v"))])
    return rc != 0 and want in out, (out.strip().splitlines() or ["(no output)"])[-1]


def xor_cell_rise_halved(work, build):
    want = [0]

    def edit(text):
        values = xor_groups(text, "timing")["B"].group("cell_rise").attr("values")
        edits = []
        for i, (a, b) in enumerate(values.spans):
            vals = libparse.floats(values.args[i])
            want[0] += sum(abs(v / 2) > max(libcompare.REL * abs(v / 2), libcompare.FLOOR["delay"])
                           for v in vals)
            edits.append((a, b, '"' + ", ".join(libparse.fmt(v / 2) for v in vals) + '"'))
        return at_spans(text, edits)
    got = xor_copy(work, build, "xor_cell_rise_halved", edit)
    if got is None:
        return 1
    dmg, rc, diffs = got
    ok = (rc == 1 and len(diffs) == want[0] and all(
        d.startswith("DIFF delay ") and f"cell({XOR})" in d and f"[related_pin={XOR_PIN}][when=B]/cell_rise(" in d
        for d in diffs))
    return verdict(ok, f"xor-cell-rise-halved by libcompare: {len(diffs)} DIFF lines (want {want[0]}), "
                       f"first: {diffs[0] if diffs else 'none'}")


def xor_sense_flipped(work, build):
    def edit(text):
        a, b = xor_groups(text, "timing")["!B"].attr("timing_sense").spans[0]
        return at_spans(text, [(a, b, '"negative_unate"')])
    got = xor_copy(work, build, "xor_sense_flipped", edit)
    if got is None:
        return 1
    dmg, rc, diffs = got
    ok = (rc == 1 and len(diffs) == 1 and diffs[0].startswith("DIFF exact value ")
          and f"[related_pin={XOR_PIN}][when=!B]/timing_sense: committed ['negative_unate'] vs "
              "derived ['positive_unate']" in diffs[0])
    refused, why = writer_refuses(work, dmg, f"timing groups with related_pin {XOR_PIN}")
    return verdict(ok and refused, f"xor-sense-flipped by libcompare: {diffs[0] if diffs else 'no DIFF'}; "
                                   f"by the Verilog writer: {why}")


def xor_when_dropped(work, build):
    def edit(text):
        g = xor_groups(text, "timing")["!B"]
        a, b = g.attr("when").spans[0]
        line0 = text.rindex("\n", 0, a)
        return at_spans(text, [(line0, text.index(";", b) + 1, "")])
    got = xor_copy(work, build, "xor_when_dropped", edit)
    if got is None:
        return 1
    dmg, rc, diffs = got
    ok = (rc == 1 and len(diffs) == 1 and diffs[0].startswith("DIFF structure ")
          and f"cell({XOR})" in diffs[0] and f"[related_pin={XOR_PIN}]" in diffs[0])
    refused, why = writer_refuses(work, dmg, f"timing groups with related_pin {XOR_PIN}")
    return verdict(ok and refused, f"xor-when-dropped by libcompare: {diffs[0] if diffs else 'no DIFF'}; "
                                   f"by the Verilog writer: {why}")


def xor_when_swapped(work, build):
    def edit(text):
        edits = []
        for kind, tabs in (("timing", ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
                           ("internal_power", ("rise_power", "fall_power"))):
            g = xor_groups(text, kind)
            for t in tabs:
                x, y = g["!B"].group(t).attr("values"), g["B"].group(t).attr("values")
                for (xa, xb), (ya, yb) in zip(x.spans, y.spans):
                    edits += [(xa, xb, text[ya:yb]), (ya, yb, text[xa:xb])]
        return at_spans(text, edits)
    got = xor_copy(work, build, "xor_when_swapped", edit)
    if got is None:
        return 1
    dmg, rc, diffs = got
    whens = {w for w in ("!B", "B") if any(f"[related_pin={XOR_PIN}][when={w}]/" in d for d in diffs)}
    ok = (rc == 1 and whens == {"!B", "B"} and all(f"cell({XOR})" in d for d in diffs))
    rcv, outv = sh([sys.executable, str(HERE / "check_verilog.py"), str(ROOT / "lib" / "bract.v"),
                    str(dmg), "--work", str(work / "xor_when_swapped_v")])
    vf = [ln for ln in outv.splitlines() if ln.startswith(f"FAULT {XOR} {XOR_PIN}->{XOR_OUT} when ")
          and "specify (" in ln]
    okv = rcv == 1 and {ln.split(" when ")[1].split(":")[0] for ln in vf} == {"!B", "B"}
    return verdict(ok and okv, f"xor-when-swapped by libcompare: {len(diffs)} DIFF lines in the "
                               f"when groups {sorted(whens)}, first: {diffs[0] if diffs else 'none'}; "
                               f"by the Verilog check: {len(vf)} specify faults, first: {vf[0] if vf else 'none'}")


SHORT_PATCH = ROOT / "tests" / "cases" / "char" / "short_window.patch"


def patched_copy(tree, patch):
    """A copy of char/ under tree (scripts/ linked, not copied) with the test patch applied by
    tests/patch_copy.py (the one applier and its first-line rule), or None (reason printed)."""
    sys.path.insert(0, str(ROOT / "tests"))
    import patch_copy
    if tree.exists():
        shutil.rmtree(tree)
    if not patch_copy.apply(patch, tree, ["char"], links=["scripts"]):
        return None
    return tree / "char"


def short_window(work, build):
    bractkit.require_kit()
    char = patched_copy(work / "short_tree", SHORT_PATCH)
    if char is None:
        return 1
    m = re.search(r'name = "%s".*?window_ns = ([0-9.]+)' % TT, (char / "corners.toml").read_text(), re.S)
    w0 = re.search(r'name = "%s".*?window_ns = ([0-9.]+)' % TT, (HERE / "corners.toml").read_text(), re.S)
    print(f"{char}/corners.toml ({SHORT_PATCH.name}): {TT} window_ns {w0.group(1)} -> {m.group(1)}")
    if not float(m.group(1)) < float(w0.group(1)):
        print("FAIL: the patched copy's window is not shorter")
        return 1
    rc, out = sh([sys.executable, str(char / "characterize.py"), "--corner", TT, "--cell", "INV_X1",
                  "--netlist", str(ROOT / "cells" / "INV_X1.spice"), "--points", "edges",
                  "--out", str(work / "short" / "INV_X1.json")])
    why = [ln for ln in out.splitlines() if "did not settle" in ln]
    ok = rc != 0 and bool(why)
    return verdict(ok, f"short-window by characterize.py: {why[0] if why else 'no settle message'}")


def no_end_marker(work, build):
    """The characterizer's reader (characterize.read_run) on copies of a run's ngspice
    output: the intact copy gives the run's own record; with the end marker's line removed
    it must stop, naming the missing marker."""
    import characterize
    import cells
    import charlib
    cell = "INV_X1"
    run = Path(build) / "char" / TT / cell / f"{cell}.out"
    recf = Path(build) / "char" / TT / f"{cell}.json"
    for f in (run, recf):
        if not f.exists():
            print(f"FAIL: {f} missing (make liberty)")
            return 1
    rec = json.loads(recf.read_text())
    text = run.read_text()
    lines = text.splitlines(keepends=True)
    ends = [ln for ln in lines if ln.startswith("@END")]
    if len(ends) != 1:
        print(f"FAIL: {run} holds {len(ends)} end marker lines, not one")
        return 1

    def read(name, log):
        copy = work / "no_end" / name / f"{cell}.out"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(log)
        try:
            got = characterize.read_run(cells.by_name(cell), charlib.corner(TT), Path(rec["netlist"]),
                                        rec["points"], 1.0, log, 0, copy)
            return got, None
        except SystemExit as e:
            return None, str(e.code)
    got, why = read("intact", text)
    same = got is not None and json.dumps(got, sort_keys=True) == json.dumps(rec, sort_keys=True)
    print(f"intact copy of {run}: {'the run record ' + str(recf) if same else 'NOT the run record: ' + str(why)}")
    if not same:
        return verdict(False, "no-end-marker: the reader does not give the run's record from the intact copy")
    cut = "".join(ln for ln in lines if not ln.startswith("@END"))
    got, why = read("cut", cut)
    print(f"copy without its end marker line: {why if got is None else 'a record was read'}")
    ok = got is None and "end marker MISSING" in (why or "")
    return verdict(ok, f"no-end-marker by characterize.read_run: {why if why else 'no stop'}")


def merge_parts(work, build):
    """The merge of part records (characterize.merge) on parts cut from a real record."""
    import characterize
    cell = "NAND2_X1"
    recf = Path(build) / "char" / TT / f"{cell}.json"
    if not recf.exists():
        print(f"FAIL: {recf} missing (make liberty)")
        return 1
    rec = json.loads(recf.read_text())
    characterize.ARCS_PER_JOB = 1   # this process only: NAND2_X1's two arcs as two runs
    n = len(rec["arcs"])
    if n != 2 or len(characterize.parts(characterize.cells.by_name(cell))) != 2:
        print(f"FAIL: {cell} has {n} arcs, not the two runs this case cuts")
        return 1

    def part(case, i, arcs, **change):
        r = dict(json.loads(json.dumps(rec)), arcs=arcs, part=f"{i}/2", **change)
        f = work / "merge" / case / f"part{i}of2.json"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps(r))
        return f

    def merged(files):
        out = work / "merge" / f"{cell}.json"
        if out.exists():
            out.unlink()
        try:
            characterize.merge(files, out)
            return json.loads(out.read_text()), None
        except SystemExit as e:
            return None, str(e.code)
    a0, a1 = rec["arcs"]
    got, why = merged([part("whole", 1, [a0]), part("whole", 2, [a1])])
    same = got == rec
    print(f"both parts: {'the record' if same else 'NOT the record: ' + str(why)}")
    ok = same
    st = sorted(rec["leakage_nw"])[0]
    leak = dict(rec["leakage_nw"], **{st: rec["leakage_nw"][st] * (1 + 1e-12)})
    for name, files, want in (
            ("part 2 missing", [part("missing", 1, [a0])], "parts ['1/2'] given"),
            ("part 2's leakage 1e-12 off", [part("leak", 1, [a0]), part("leak", 2, [a1], leakage_nw=leak)],
             "differs from part 1/2 in 'leakage_nw'"),
            ("arcs in the wrong parts", [part("swap", 1, [a1]), part("swap", 2, [a0])],
             "are not the cell's")):
        got, why = merged(files)
        print(f"{name}: {why if got is None else 'merged'}")
        ok = ok and got is None and want in (why or "")
    return verdict(ok, "merge-parts by characterize.merge: both parts give the record; a part "
                       "missing, a leakage 1e-12 off, the arcs in the wrong parts stop it")


def models_damaged(work, build):
    """The models check on a damaged copy of the pruned tt models: toxe 1e-5 off in every
    bin of the cell's N device."""
    import models
    kit = bractkit.require_kit()
    net = Path(build) / "pex" / "INV_X1.spice"
    if not net.exists():
        print(f"FAIL: {net} missing (make pex)")
        return 1
    text = models.pruned(kit, charlib.corner(TT)["models"], net)
    n = text.count("toxe = 4.148E-9")
    a = text.index(".subckt  sky130_fd_pr__nfet_01v8_lvt")
    b = text.index(".ends", a)
    block = text[a:b]
    k = block.count("toxe = 4.148E-9")
    if k == 0:
        print("FAIL: no `toxe = 4.148E-9` in the copy's nfet_01v8_lvt to damage")
        return 1
    dmg = work / "models_damaged" / f"models_{TT}.spice"
    dmg.parent.mkdir(parents=True, exist_ok=True)
    dmg.write_text(text[:a] + block.replace("toxe = 4.148E-9", "toxe = 4.14804E-9") + text[b:])
    print(f"damaged copy {dmg}: toxe 4.148E-9 -> 4.14804E-9 in {k} nfet_01v8_lvt bins (of {n} in the copy)")
    rc, out = sh([sys.executable, str(HERE / "models.py"), "--check", "--netlist", str(net),
                  "--corners", TT, "--pruned", str(dmg), "--work", str(work / "models_damaged" / "check")])
    why = [ln for ln in out.splitlines() if ln.startswith("FAULT") and "other numbers" in ln]
    ok = rc == 1 and bool(why) and "MODELS_CHECK 1 corners, 1 faults" in out
    return verdict(ok, f"models-damaged by models.py --check: {why[0] if why else 'no fault on the numbers'}")


def not_inverter(work, build):
    bractkit.require_kit()
    net = ROOT / "tests" / "cases" / "char" / "inv_x1_buffer.spice"
    rc, out = sh([sys.executable, str(HERE / "characterize.py"), "--corner", TT, "--cell", "INV_X1",
                  "--netlist", str(net), "--points", "edges",
                  "--out", str(work / "buffer" / "INV_X1.json")])
    why = [ln for ln in out.splitlines() if "function check failed" in ln]
    ok = rc != 0 and bool(why)
    return verdict(ok, f"not-inverter by characterize.py: {why[0] if why else 'no function message'}")


CASES = {"delay-halved": delay_halved, "sta-sense": sta_sense,
         "short-window": short_window, "not-inverter": not_inverter,
         "no-end-marker": no_end_marker, "merge-parts": merge_parts,
         "models-damaged": models_damaged, "regen-missing": regen_missing,
         "regen-cut": regen_cut, "regen-garbled": regen_garbled,
         "xor-cell-rise-halved": xor_cell_rise_halved, "xor-sense-flipped": xor_sense_flipped,
         "xor-when-dropped": xor_when_dropped, "xor-when-swapped": xor_when_swapped}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("case", choices=sorted(CASES))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--work")
    a = ap.parse_args()
    work = Path(a.work or Path(a.build) / "char" / "damage")
    work.mkdir(parents=True, exist_ok=True)
    sys.exit(CASES[a.case](work, a.build))


if __name__ == "__main__":
    main()
