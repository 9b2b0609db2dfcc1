#!/usr/bin/env bash
# damage.sh [CASE...] : damaged copies under $OUT/<case>, each must be caught by the named check
# for the named reason (a regex on the check's output). Without CASE, every case runs.
# Env (set by `make damage`; defaults are the repo's): MAG SCHEM TAPCELL CELLS PHYS GDSDIR LEF OUT
#
# Damage cases (the cell is the first logic cell, C):
#   li-space      li1 gap narrowed to li.3 - 5 nm in C        -> Magic DRC (li.3) and KLayout (li.3)
#   no-contact    the poly contact of C's input removed       -> LVS (the input net loses its pin)
#   cut-output    C's output li1 cut between P and N drains   -> LVS (the output splits in two)
#   lef-pin-off   a LEF pin rect moved one site off its shape -> LEF check (not on its li1 shape)
#   tap-no-tie    TAP's N tap contact removed                 -> ties (VPB not on VPWR)
#   fill-short    a FILL's rails bridged by met1              -> physical LVS (a port is lost)
#   kdrc-norules  the KLayout deck run without its options    -> KLayout check (no rules ran)
#   lvs-w         the schematic's N width 5 nm off            -> LVS (property error on w)
# Gates at the edge (same harness; `pass` cases must pass):
#   li-gap-pass   two li1 shapes li.3 apart                   -> both DRCs pass
#   li-gap-fail   two li1 shapes li.3 - 5 nm apart            -> both DRCs fail on li.3
#   lef-coord     one LEF coordinate 5 nm off                 -> LEF equality fails
#   lef-pinname   a LEF pin renamed                           -> LEF equality fails
#   lef-extra     one extra LEF line                          -> LEF equality fails
#   lef-comment   only the `# source:` comment differs        -> LEF equality passes
# The LEF check's meaning gates (size, roles, obs), on every macro of $LEF (logic cells = its
# macros that are not PHYS), a damaged copy made by damage.py lef:
#   lef-size-wide C's SIZE one site (0.48 um) too wide         -> SIZE is not the boundary
#   lef-dir-swap  C's INPUT pin made OUTPUT and OUTPUT made INPUT -> DIRECTION against the schematic
#   lef-no-obs    C's OBS section removed                      -> li1 not covered by OBS
#   lef-obs-short C's first OBS li1 rect 5 nm short            -> li1 not covered by OBS
#   lef-obs-pin   an OBS li1 rect on C's first signal pin      -> OBS overlaps the pin
#   lef-meaning-same  SIZE reworded, every OBS rect split in two -> the meaning gates pass
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
export PYTHONPATH="$here:$root/scripts${PYTHONPATH:+:$PYTHONPATH}"
PY=${PYTHON:-${PYTHON_EXE:-python3}}
"$root/scripts/kitcheck.sh" || exit 3
MAG=${MAG:-$root/build/mag}
SCHEM=${SCHEM:-$root/cells}
TAPCELL=${TAPCELL:-TAP}
CELLS=${CELLS:-INV_X1}
PHYS=${PHYS:-TAP FILL1 FILL2 FILL4}
GDSDIR=${GDSDIR:-$root/build/gds}
LEF=${LEF:-$root/build/lib/bract.lef}
OUT=${OUT:-$root/build/signoff/damage}
C=${CELLS%% *}
FILLS=$(for p in $PHYS; do [ "$p" = "$TAPCELL" ] || echo "$p"; done | xargs)
FILL=${FILLS%% *}
ALL="$CELLS $PHYS"
tcl() { printf '%s\n' "$@"; }   # one line of Magic Tcl per argument

# copy CASE : a fresh copy of the cell .mag folder in $OUT/CASE/mag
copy() {
  rm -rf "$OUT/$1"; mkdir -p "$OUT/$1/mag"
  for c in $ALL; do cp "$MAG/$c.mag" "$OUT/$1/mag/" || { echo "FAIL damage $1: no $MAG/$c.mag"; exit 1; }; done
}
# edit CASE CELL TCLFILE : apply Magic commands to the copy
edit() {
  BRACT_MAG=$OUT/$1/mag BRACT_TOP=$2 BRACT_EDIT=$3 "$here/run_magic.sh" "$here/edit.tcl" >"$OUT/$1/edit.log" 2>&1
  grep -E '^(EDIT|BRACT_ERROR|#)' "$OUT/$1/edit.log" "$3" | sed "s|^|  $1: |"
  grep -q "^EDIT_DONE $2" "$OUT/$1/edit.log" || { echo "FAIL damage $1: the edit did not apply"; exit 1; }
}
# arrays CASE : arrays of the copy
arrays() {
  BRACT_MAG=$OUT/$1/mag BRACT_TAP=$TAPCELL BRACT_CELLS="$CELLS" BRACT_FILLS="$FILLS" BRACT_OUT=$OUT/$1/arrays \
    BRACT_N=3 "$here/run_magic.sh" "$here/arrays.tcl" >"$OUT/$1/arrays.log" 2>&1
  grep -q '^ARRAYS_DONE' "$OUT/$1/arrays.log" || { echo "FAIL damage $1: arrays not built"; exit 1; }
}
# expect CASE WHAT REGEX CMD... : CMD must fail and its output must match REGEX (the reason)
caught=0 missed=0
expect() {
  local name=$1 what=$2 re=$3; shift 3
  local log=$OUT/$name/$what.out
  mkdir -p "$OUT/$name"
  "$@" >"$log" 2>&1; local rc=$?
  grep -E 'FAULT|_RULE|_AT|FAIL|DIFF|RESULT|COUNT' "$log" | head -12 | sed "s|^|  $name/$what: |"
  if [ $rc -eq 0 ]; then
    echo "DAMAGE_MISSED $name: $what passed (exit 0)"; missed=$((missed + 1)); return
  fi
  local why; why=$(grep -E -m1 "$re" "$log")
  if [ -z "$why" ]; then
    echo "DAMAGE_MISSED $name: $what failed (exit $rc) but not for the reason /$re/"; missed=$((missed + 1)); return
  fi
  echo "DAMAGE_CAUGHT $name by $what: $why"; caught=$((caught + 1))
}
# pass CASE WHAT CMD... : the inside-the-gate case must pass
pass() {
  local name=$1 what=$2; shift 2
  local log=$OUT/$name/$what.out
  mkdir -p "$OUT/$name"
  "$@" >"$log" 2>&1; local rc=$?
  grep -E 'COUNT|RESULT|PASS|FAIL' "$log" | head -6 | sed "s|^|  $name/$what: |"
  if [ $rc -ne 0 ]; then echo "GATE_WRONG $name: $what failed (exit $rc)"; missed=$((missed + 1)); return; fi
  echo "GATE_PASS $name by $what"; caught=$((caught + 1))
}

case_li-space() {
  local n=li-space; copy $n
  "$PY" "$here/damage.py" li-space "$GDSDIR/$C.gds" "$C" >"$OUT/$n/edit.tcl" || exit 1
  edit $n "$C" "$OUT/$n/edit.tcl"; arrays $n
  expect $n magic-drc '^DRC_RULE [0-9]+ .*\(li\.3\)' "$here/drc_magic.sh" "$OUT/$n/arrays/${C}__tcell.gds" "${C}__tcell"
  expect $n klayout-drc '^KDRC_RULE [0-9]+ li\.3:' "$here/drc_klayout.sh" "$OUT/$n/arrays/${C}__tcell.gds" "${C}__tcell" "$OUT/$n/kdrc.lyrdb"
}
case_no-contact() {
  local n=no-contact; copy $n
  tcl "# the gate's poly contact (the only contact of the input node) erased" \
      "select top cell" "erase polycont" >"$OUT/$n/edit.tcl"
  edit $n "$C" "$OUT/$n/edit.tcl"
  expect $n lvs '^LVS_FAULT .*(no matching pin|net count differs|pin .* matched to|badnets)' \
    "$here/lvs.sh" "$OUT/$n/mag/$C.mag" "$C" "$SCHEM/$C.spice" "$OUT/$n/lvs"
}
case_cut-output() {
  local n=cut-output; copy $n
  local out; out=$("$PY" -c 'import sys; from spicenet import subckts; s = subckts(sys.argv[1])[sys.argv[2]]; from collections import Counter; ch = Counter(t for e in s["elements"] for t in (e[1], e[3])); print([p for p in s["ports"] if ch[p] and p not in ("VPWR","VGND","VPB","VNB")][0])' "$SCHEM/$C.spice" "$C")
  "$PY" "$here/damage.py" cut "$GDSDIR/$C.gds" "$C" "$out" >"$OUT/$n/edit.tcl" || exit 1
  edit $n "$C" "$OUT/$n/edit.tcl"
  expect $n lvs '^LVS_FAULT .*(net count differs|no matching pin|badnets|pin .* matched to)' \
    "$here/lvs.sh" "$OUT/$n/mag/$C.mag" "$C" "$SCHEM/$C.spice" "$OUT/$n/lvs"
}
case_lef-pin-off() {
  local n=lef-pin-off; mkdir -p "$OUT/$n"
  local site; site=$("$PY" -c 'from bractkit import tech; print(tech()["template"]["site"])')
  # Move every RECT of the first signal pin of C by one site in x.
  "$PY" - "$LEF" "$OUT/$n/bract.lef" "$C" "$site" <<'PY' || exit 1
import sys
src, dst, cell, site = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
out, inm, pin, moved = [], False, None, 0
for line in open(src).read().splitlines():
    t = line.split()
    if t[:1] == ["MACRO"]: inm = t[1] == cell
    if inm and t[:1] == ["PIN"] and pin is None and t[1] not in ("VPWR", "VGND", "VPB", "VNB"): pin = t[1]
    if inm and pin and t[:1] == ["END"] and t[1:2] == [pin]: inm = False
    if inm and pin and t[:1] == ["RECT"]:
        x1, y1, x2, y2 = (float(v) for v in t[1:5])
        line = line[:line.index("RECT")] + f"RECT {x1 + site:.3f} {y1:.3f} {x2 + site:.3f} {y2:.3f} ;"
        moved += 1
    out.append(line)
open(dst, "w").write("\n".join(out) + "\n")
print(f"# {cell} pin {pin}: {moved} RECT(s) moved by {site} um in x")
PY
  expect $n lef-check "^LEF_FAULT $C: pin [A-Za-z0-9_]+ RECT .* is not on its li1 shape" \
    "$PY" "$here/lef.py" check "$OUT/$n/bract.lef" --gds "$GDSDIR" --schem "$SCHEM" --tap "$TAPCELL" $CELLS --phys $PHYS
}
case_tap-no-tie() {
  local n=tap-no-tie; copy $n
  tcl "# the N tap contact of the TAP erased: its nwell no longer reaches VPWR" \
      "select top cell" "erase nsubdiffcont" >"$OUT/$n/edit.tcl"
  edit $n "$TAPCELL" "$OUT/$n/edit.tcl"; arrays $n
  expect $n ties '^TIES_FAULT .*VPB is .*not the VPWR net' \
    "$here/ties.sh" "$OUT/$n/arrays" "$OUT/$n/ties" 3 1 "$C"
}
case_fill-short() {
  local n=fill-short; copy $n
  tcl "# a met1 bar from the VGND rail to the VPWR rail across $FILL" \
      "select top cell" "set b [property FIXED_BBOX]" \
      "box [expr {[lindex \$b 2] / 2 - 14}] 0 [expr {[lindex \$b 2] / 2 + 14}] [lindex \$b 3]" \
      "paint metal1" >"$OUT/$n/edit.tcl"
  edit $n "$FILL" "$OUT/$n/edit.tcl"
  expect $n lvs '^LVS_FAULT pin (VPWR|VGND) missing in layout' \
    "$here/lvs.sh" "$OUT/$n/mag/$FILL.mag" "$FILL" "$SCHEM/$FILL.spice" "$OUT/$n/lvs"
}
case_kdrc-norules() {
  local n=kdrc-norules; mkdir -p "$OUT/$n"
  local g=$OUT/$n/$C.gds; cp "$GDSDIR/$C.gds" "$g"
  expect $n klayout-drc '^KDRC_FAULT rule group feol did not run' \
    "$here/drc_klayout.sh" "$g" "$C" "$OUT/$n/kdrc.lyrdb" -rd thr=2
}
case_lvs-w() {
  local n=lvs-w; mkdir -p "$OUT/$n"
  local grid; grid=$("$PY" -c 'from bractkit import tech; print(tech()["process"]["grid"])')
  # The last device's w grows by one grid step.
  "$PY" - "$SCHEM/$C.spice" "$OUT/$n/$C.spice" "$grid" <<'PY' || exit 1
import re, sys
src, dst, g = sys.argv[1], sys.argv[2], float(sys.argv[3])
lines = open(src).read().splitlines()
i = max(k for k, l in enumerate(lines) if re.search(r"\bw=", l, re.I))
m = re.search(r"\bw=([0-9.eE+-]+)(u?)\b", lines[i], re.I)
w = float(m.group(1)) / (1e6 if m.group(2) else 1)   # um (kit style 1e+06u = 1 um)
lines[i] = lines[i][:m.start()] + f"w={w + g:.3f}" + lines[i][m.end():]
open(dst, "w").write("\n".join(lines) + "\n")
print(f"# {lines[i]}")
PY
  expect $n lvs '^LVS_FAULT .*property errors: .*"w"' \
    "$here/lvs.sh" "$MAG/$C.mag" "$C" "$OUT/$n/$C.spice" "$OUT/$n/lvs"
}
# LEF equality gate: a variant of the generated LEF against the generated LEF.
lefvar() {  # case python-edit-expression-on-lines
  local n=$1; mkdir -p "$OUT/$n"
  "$PY" - "$LEF" "$OUT/$n/bract.lef" "$2" <<'PY' || exit 1
import re, sys
src, dst, how = sys.argv[1:4]
lines = open(src).read().splitlines()
if how == "coord":      # the first pin RECT: x1 one grid step (5 nm) to the right
    i = next(k for k, l in enumerate(lines) if l.strip().startswith("RECT"))
    t = lines[i].split(); t[1] = f"{float(t[1]) + 0.005:.3f}"
    lines[i] = lines[i][:lines[i].index("RECT")] + " ".join(t)
elif how == "pinname":  # the first signal pin renamed
    i = next(k for k, l in enumerate(lines) if l.split()[:1] == ["PIN"] and l.split()[1] not in ("VPWR", "VGND", "VPB", "VNB"))
    old = lines[i].split()[1]
    lines = [re.sub(rf"^(\s*(PIN|END) ){old}$", rf"\g<1>{old}X", l) for l in lines]
elif how == "extra":    # one extra statement line
    i = next(k for k, l in enumerate(lines) if l.strip().startswith("FOREIGN"))
    lines.insert(i + 1, "  ORIGIN 0.000 0.000 ;")
elif how == "comment":  # only the normalised-away source line differs
    lines = [("# source: /elsewhere/build/gds" if l.startswith("# source:") else l) for l in lines]
    assert any(l.startswith("# source: /elsewhere") for l in lines)
open(dst, "w").write("\n".join(lines) + "\n")
PY
  diff "$LEF" "$OUT/$n/bract.lef" | sed "s|^|  $n: |"
}
case_lef-coord() { lefvar lef-coord coord
  expect lef-coord lef-diff '^LEF_FAULT .* differs from .* after normalisation' "$PY" "$here/lef.py" diff "$OUT/lef-coord/bract.lef" --ref "$LEF"; }
case_lef-pinname() { lefvar lef-pinname pinname
  expect lef-pinname lef-diff '^LEF_FAULT .* differs from .* after normalisation' "$PY" "$here/lef.py" diff "$OUT/lef-pinname/bract.lef" --ref "$LEF"; }
case_lef-extra() { lefvar lef-extra extra
  expect lef-extra lef-diff '^LEF_FAULT .* differs from .* after normalisation' "$PY" "$here/lef.py" diff "$OUT/lef-extra/bract.lef" --ref "$LEF"; }
case_lef-comment() { lefvar lef-comment comment
  pass lef-comment lef-diff "$PY" "$here/lef.py" diff "$OUT/lef-comment/bract.lef" --ref "$LEF"; }

# LEF meaning gates: damage.py lef HOW on a copy of $LEF, then lef.py check (the meaning gates only,
# so that the exit status is theirs) on every macro of the LEF.
lefmean() {  # case how
  local n=$1; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  "$PY" "$here/damage.py" lef "$2" "$LEF" "$OUT/$n/bract.lef" "$C" | sed "s|^|  $n: |"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "FAIL damage $n: no damaged copy"; exit 1; }
  diff "$LEF" "$OUT/$n/bract.lef" | head -20 | sed "s|^|  $n: |"
}
lefcells() {  # the logic macros of $LEF, in its order
  awk '$1 == "MACRO" { print $2 }' "$LEF" | grep -vxF -f <(printf '%s\n' $PHYS) | xargs
}
lefmeaning() {  # LEF : the meaning gates on every macro
  "$PY" "$here/lef.py" check "$1" --gates size,roles,obs --gds "$GDSDIR" --schem "$SCHEM" \
    --tap "$TAPCELL" $(lefcells) --phys $PHYS
}
case_lef-size-wide() { lefmean lef-size-wide size-wide
  expect lef-size-wide lef-check "^LEF_FAULT $C: SIZE .* is not the layout's boundary" lefmeaning "$OUT/lef-size-wide/bract.lef"; }
case_lef-dir-swap() { lefmean lef-dir-swap dir-swap
  expect lef-dir-swap lef-check-in "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION OUTPUT, the schematic gives INPUT" lefmeaning "$OUT/lef-dir-swap/bract.lef"
  expect lef-dir-swap lef-check-out "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION INPUT, the schematic gives OUTPUT" lefmeaning "$OUT/lef-dir-swap/bract.lef"; }
case_lef-no-obs() { lefmean lef-no-obs no-obs
  expect lef-no-obs lef-check "^LEF_FAULT $C: li1 not part of a pin is not covered by OBS li1: .*\(the macro has no OBS\)" lefmeaning "$OUT/lef-no-obs/bract.lef"; }
case_lef-obs-short() { lefmean lef-obs-short obs-short
  expect lef-obs-short lef-check "^LEF_FAULT $C: li1 not part of a pin is not covered by OBS li1: 1 piece" lefmeaning "$OUT/lef-obs-short/bract.lef"; }
case_lef-obs-pin() { lefmean lef-obs-pin obs-pin
  expect lef-obs-pin lef-check "^LEF_FAULT $C: OBS li1 overlaps pin [A-Za-z0-9_]+'s shape" lefmeaning "$OUT/lef-obs-pin/bract.lef"; }
case_lef-meaning-same() { lefmean lef-meaning-same same
  pass lef-meaning-same lef-check lefmeaning "$OUT/lef-meaning-same/bract.lef"; }

# Two li1 bars GAP um apart, in a cell of their own (li.1 wide, long enough for li.6).
ligap() {
  local n=$1 gap=$2 cell=$3; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n/mag"
  "$PY" - "$gap" >"$OUT/$n/edit.tcl" <<'PY'
import sys
from bractkit import tech
t = tech(); g = t["process"]["grid"]; w = t["rules"]["li.1"]; gap = float(sys.argv[1])
u = lambda v: round(v / g)
h = 1.0
print(f"# two li1 bars {w} x {h} um, {gap} um apart")
print(f"box 0 0 {u(w)} {u(h)}"); print("paint locali")
print(f"box {u(w + gap)} 0 {u(2 * w + gap)} {u(h)}"); print("paint locali")
PY
  BRACT_MAG=$OUT/$n/mag BRACT_TOP=$cell BRACT_EDIT=$OUT/$n/edit.tcl "$here/run_magic.sh" "$here/edit.tcl" >"$OUT/$n/edit.log" 2>&1
  grep -q "^EDIT_DONE" "$OUT/$n/edit.log" || { echo "FAIL $n: cell not built"; exit 1; }
  BRACT_MAG=$OUT/$n/mag BRACT_OUT=$OUT/$n BRACT_CELLS=$cell "$here/run_magic.sh" "$here/gds.tcl" >"$OUT/$n/gds.log" 2>&1
  grep -q "^GDS_DONE 1" "$OUT/$n/gds.log" || { echo "FAIL $n: no GDS"; exit 1; }
}
rule() { "$PY" -c "from bractkit import tech; t = tech(); print(round(t['rules']['li.3'] $1 * t['process']['grid'], 4))"; }
case_li-gap-pass() {
  local n=li-gap-pass g; g=$(rule "+ 0"); ligap $n "$g" LIGAP_PASS
  echo "  $n: li1 gap $g um"
  pass $n magic-drc "$here/drc_magic.sh" "$OUT/$n/LIGAP_PASS.gds" LIGAP_PASS
  pass $n klayout-drc "$here/drc_klayout.sh" "$OUT/$n/LIGAP_PASS.gds" LIGAP_PASS "$OUT/$n/kdrc.lyrdb"
}
case_li-gap-fail() {
  local n=li-gap-fail g; g=$(rule "- 1"); ligap $n "$g" LIGAP_FAIL
  echo "  $n: li1 gap $g um"
  expect $n magic-drc '^DRC_RULE [0-9]+ .*\(li\.3\)' "$here/drc_magic.sh" "$OUT/$n/LIGAP_FAIL.gds" LIGAP_FAIL
  expect $n klayout-drc '^KDRC_RULE [0-9]+ li\.3:' "$here/drc_klayout.sh" "$OUT/$n/LIGAP_FAIL.gds" LIGAP_FAIL "$OUT/$n/kdrc.lyrdb"
}

cases=${*:-li-space no-contact cut-output lef-pin-off tap-no-tie fill-short kdrc-norules lvs-w li-gap-pass li-gap-fail lef-coord lef-pinname lef-extra lef-comment lef-size-wide lef-dir-swap lef-no-obs lef-obs-short lef-obs-pin lef-meaning-same}
for k in $cases; do
  declare -F "case_$k" >/dev/null || { echo "damage.sh: no case $k" >&2; exit 2; }
  echo "--- $k"
  "case_$k"
done
echo "DAMAGE_SUMMARY $caught as expected, $missed wrong"
[ $missed -eq 0 ] && [ $caught -gt 0 ]
