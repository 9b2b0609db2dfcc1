#!/usr/bin/env bash
# damage.sh [CASE...] : damaged copies under $OUT/<case>, each must be caught by the named check
# for the named reason (a regex on the check's output). Without CASE, every case runs.
# Env (set by `make damage`; defaults are the repo's): MAG SCHEM TAPCELL CELLS PHYS GDSDIR LEF LIBS
# ARRAYS KIT_GDS OUT
# A planted bug in a script is a patch in tests/cases/signoff/ (its first line says it is a
# deliberate test bug) applied to a copy of signoff/ under $OUT/<case>/tree (patched()); a
# damaged tool output comes from a wrapper there (tests/cases/signoff/netgen_json.sh).
#
# Damage cases (the cell is the first logic cell, C):
#   li-space      li1 gap narrowed to li.3 - 5 nm in C        -> Magic DRC (li.3) and KLayout (li.3)
#   no-contact    the poly contact of C's input removed       -> LVS (the input net loses its pin)
#   cut-output    C's output li1 cut between P and N drains   -> LVS (the output splits in two)
#   lef-pin-off   a LEF pin rect moved one site off its shape -> LEF check (not on its li1 shape)
#   tap-no-tie    TAP's N tap contact removed                 -> ties (VPB not on VPWR)
#   fill-short    a FILL's rails bridged by met1              -> physical LVS (a port is lost)
#   kdrc-norules  drc_klayout.sh patched to run the deck without its options
#                                                             -> KLayout check (no rules ran)
#   magic-drc-no-count  drc_magic.tcl patched to print no DRC_COUNT -> Magic DRC (no count)
#   patch-first-line    a case patch without its `# Deliberate test bug: ` first line (gone, lower case,
#                 no `#`, words before, no colon, on the second line), or with a stale context line
#                                                             -> tests/patch_copy.py refuses it
#   lvs-w-nfet, lvs-w-pfet, lvs-l-nfet, lvs-l-pfet
#                 the schematic's first device of the class one grid step (5 nm) wider / longer,
#                 then narrower / shorter                     -> LVS (property error on w / l)
#   lvs-setup-no-pfet   netgen_setup.tcl patched to skip the last class of lvs.sh's sorted list
#                 (the pfet, with the kit's names)            -> LVS (no W/L report)
#   lvs-setup-nfet-kit  netgen_setup.tcl patched to put the first class (the nfet) back on the kit's 1 %
#                                                             -> LVS (tolerance reads 0.01)
#   lvs-json-deleted, lvs-json-truncated  netgen's JSON deleted / cut in half by a wrapper
#                                                             -> LVS (no JSON / unreadable JSON)
#   lef-writer-dir-swap lef.py patched: the writer's directions() swaps the roles
#                                                             -> LEF roles gate (against the Liberty)
# The XOR verdict (KIT_GDS; the kit cell sky130_fd_sc_hs__inv_1 copied by damage.py xor):
#   xor-layer-none      the copy unchanged                    -> found equal on every layer
#   xor-layer-L (L = diff, poly, li1, met1)  one polygon of L moved 5 nm
#                       -> not equal, L unequal (li1: by the full XOR, area and bbox equal; the
#                          others: by the bbox), the three other layers equal
#   xor-layer-li1-area  one li1 polygon grown 5 nm             -> li1 unequal (area), others equal
#   xor-all-but-li1     diff, poly, met1 moved                -> not equal, li1 equal
#   xor-missing-gds     our GDS folder without C's GDS        -> XOR_FAULT (no GDS)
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
#   lef-dir-swap  C's INPUT pin made OUTPUT and OUTPUT made INPUT -> DIRECTION against the Liberty
#   lef-use-swap  C's VPWR USE GROUND, VGND USE POWER           -> USE against the Liberty's pg_type
#   lef-roles-lib-disagree  the first Liberty file's copy with C's first input an output
#                                                              -> the Liberty files disagree
#   lef-roles-no-lib        the Liberty file missing           -> the roles gate cannot read it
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
LIBS=${LIBS:-$(ls "$root"/lib/bract__*.lib 2>/dev/null | xargs)}
ARRAYS=${ARRAYS:-$root/build/signoff/arrays}
KIT_GDS=${KIT_GDS:-}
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

# patched CASE PATCH : $OUT/CASE/tree, a copy of signoff/ beside links to the repo's other folders,
# with PATCH applied by tests/patch_copy.py (the one applier: its first-line rule, no fuzz, the diff
# it made printed); a refused patch stops the run.
patched() {
  local n=$1 p=$2 t=$OUT/$1/tree
  rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  "$PY" "$root/tests/patch_copy.py" "$p" "$t" signoff --link scripts char cells lib tech extract tests \
    >"$OUT/$n/patch.log" 2>&1 || { sed "s|^|  $n: |" "$OUT/$n/patch.log"; echo "FAIL damage $n: $p refused"; exit 1; }
  sed "s|^|  $n: |" "$OUT/$n/patch.log"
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
    "$PY" "$here/lef.py" check "$OUT/$n/bract.lef" --lib $LIBS --gds "$GDSDIR" --schem "$SCHEM" --tap "$TAPCELL" $CELLS --phys $PHYS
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
  local n=kdrc-norules; patched $n "$root/tests/cases/signoff/drc_klayout_no_options.patch"
  local g=$OUT/$n/$C.gds; cp "$GDSDIR/$C.gds" "$g"
  expect $n klayout-drc '^KDRC_FAULT rule group feol did not run' \
    "$OUT/$n/tree/signoff/drc_klayout.sh" "$g" "$C" "$OUT/$n/kdrc.lyrdb"
}
case_magic-drc-no-count() {
  local n=magic-drc-no-count; patched $n "$root/tests/cases/signoff/drc_magic_no_count.patch"
  local a=${C}__tcell
  [ -f "$ARRAYS/$a.gds" ] || { echo "FAIL damage $n: no $ARRAYS/$a.gds (make arrays)"; exit 1; }
  expect $n magic-drc "^FAIL magic-drc $a: no DRC_COUNT" \
    "$OUT/$n/tree/signoff/drc_magic.sh" "$ARRAYS/$a.gds" "$a" "$OUT/$n/drc.log"
  grep -E '^DRC_(RULE|TOP)' "$OUT/$n/drc.log" | head -3 | sed "s|^|  $n: Magic ran: |"
}
# The applier's gate (tests/patch_copy.py): variants of a case patch in $OUT/CASE, each refused
# before any copy is made, for the reason named; the patch as committed is applied.
case_patch-first-line() {
  local n=patch-first-line src=$root/tests/cases/signoff/drc_magic_no_count.patch v f
  rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  local body; body=$(tail -n +2 "$src")
  local rest; rest=$(head -1 "$src" | sed 's/^# Deliberate test bug: //')
  printf '%s\n' "$body" >"$OUT/$n/no-first-line.patch"
  printf '# deliberate test bug: %s\n%s\n' "$rest" "$body" >"$OUT/$n/lower-case.patch"
  printf 'Deliberate test bug: %s\n%s\n' "$rest" "$body" >"$OUT/$n/no-hash.patch"
  printf '# A deliberate test bug: %s\n%s\n' "$rest" "$body" >"$OUT/$n/words-before.patch"
  printf '# Deliberate test bug %s\n%s\n' "$rest" "$body" >"$OUT/$n/no-colon.patch"
  printf '# %s\n# Deliberate test bug: %s\n%s\n' "$rest" "$rest" "$body" >"$OUT/$n/second-line.patch"
  for v in no-first-line lower-case no-hash words-before no-colon second-line; do
    f=$OUT/$n/$v.patch
    expect $n "$v" "^FAIL patch_copy: $f: the first line is not .# Deliberate test bug: \.\.\..: " \
      "$PY" "$root/tests/patch_copy.py" "$f" "$OUT/$n/tree-$v" signoff
    [ ! -e "$OUT/$n/tree-$v" ] || { echo "DAMAGE_MISSED $n: $v refused, but a copy was made"; missed=$((missed + 1)); }
  done
  # The first line as required, a context line of the hunk changed: does not apply.
  head -1 "$src" >"$OUT/$n/stale-context.patch"
  printf '%s\n' "$body" | awk 'BEGIN{d=0} /^ / && !d {print " stale context line"; d=1; next} {print}' >>"$OUT/$n/stale-context.patch"
  expect $n stale-context "^FAIL patch_copy: $OUT/$n/stale-context.patch: does not apply to the copy of signoff" \
    "$PY" "$root/tests/patch_copy.py" "$OUT/$n/stale-context.patch" "$OUT/$n/tree-stale" signoff
  pass $n as-committed "$PY" "$root/tests/patch_copy.py" "$src" "$OUT/$n/tree-ok" signoff
  grep -q '^PATCH_COPY applied ' "$OUT/$n/as-committed.out" || {
    echo "GATE_WRONG $n: the committed patch passed without a PATCH_COPY applied line"; missed=$((missed + 1)); }
}
# lvssize CASE CLASS PARAM : the first device of CLASS in C's schematic with PARAM (w or l) one
# grid step larger, then one smaller, then 1 nm larger and 1 nm smaller (a hair: under the kit
# setup's 1 % at every W and L of the library, so only the exact setting catches it): each must
# fail LVS on PARAM of that class (tolerance 0).
lvssize() {
  local n=$1 cls=$2 par=$3 step; mkdir -p "$OUT/$n"
  local grid; grid=$("$PY" -c 'from bractkit import tech; print(tech()["process"]["grid"])')
  local hair=0.001
  for step in 1 -1 h1 h-1; do
    local k d
    case $step in
      1) k=$n/larger; d=$grid ;; -1) k=$n/smaller; d=$grid ;;
      h1) k=$n/hair-larger; d=$hair; step=1 ;; h-1) k=$n/hair-smaller; d=$hair; step=-1 ;;
    esac
    mkdir -p "$OUT/$k"
    "$PY" - "$SCHEM/$C.spice" "$OUT/$k/$C.spice" "$cls" "$par" "$d" "$step" <<'PY' || exit 1
import re, sys
src, dst, cls, par, g, step = sys.argv[1:7]
g, step = float(g), int(step)
lines = open(src).read().splitlines()
i = next(k for k, l in enumerate(lines) if re.search(rf"\s{re.escape(cls)}\s", l + " ") and not l.startswith("*"))
m = re.search(rf"\b{par}=([0-9.eE+-]+)(u?)\b", lines[i], re.I)
v = float(m.group(1)) / (1e6 if m.group(2) else 1)   # um (kit style 1e+06u = 1 um)
lines[i] = lines[i][:m.start()] + f"{par}={v + step * g:.3f}" + lines[i][m.end():]
open(dst, "w").write("\n".join(lines) + "\n")
print(f"# {par} {v:.3f} -> {v + step * g:.3f}: {lines[i]}")
PY
    expect $n "lvs-${k#*/}" "^LVS_FAULT .*property errors: .*\"$cls:[^\"]*\", \\[\\[\"$par\", " \
      "$here/lvs.sh" "$MAG/$C.mag" "$C" "$OUT/$k/$C.spice" "$OUT/$k/lvs"
  done
}
pclass() { "$PY" -c 'from bractkit import tech; print(tech()["device"][__import__("sys").argv[1]])' "$1"; }
case_lvs-w-nfet() { lvssize lvs-w-nfet "$(pclass nmos)" w; }
case_lvs-w-pfet() { lvssize lvs-w-pfet "$(pclass pmos)" w; }
case_lvs-l-nfet() { lvssize lvs-l-nfet "$(pclass nmos)" l; }
case_lvs-l-pfet() { lvssize lvs-l-pfet "$(pclass pmos)" l; }
# The netgen setup's tolerance report: a class skipped, a class left at the kit's tolerance. The
# patches name no class: they pick the last / first of lvs.sh's sorted BRACT_LVS_CLASSES, which for
# C are its schematic's classes (lvs_judge.py classes); with the kit's names the last is the pfet.
sclass() {  # first|last : C's device class at that end of the sorted list (C must have two)
  local cl; cl=$("$PY" "$here/lvs_judge.py" classes "$SCHEM/$C.spice" "$SCHEM/$C.spice" "$C") || exit 1
  set -- "$1" $cl
  [ $# -ge 3 ] || { echo "FAIL damage: $C has fewer than two device classes: $cl" >&2; exit 1; }
  if [ "$1" = first ]; then echo "$2"; else shift $(($# - 1)); echo "$1"; fi
}
case_lvs-setup-no-pfet() {
  local n=lvs-setup-no-pfet cls; cls=$(sclass last) || exit 1
  patched $n "$root/tests/cases/signoff/netgen_setup_skip_pfet.patch"
  expect $n lvs "^LVS_FAULT device class $cls: no exact W/L setting reported for circuit1" \
    "$OUT/$n/tree/signoff/lvs.sh" "$MAG/$C.mag" "$C" "$SCHEM/$C.spice" "$OUT/$n/lvs"
}
case_lvs-setup-nfet-kit() {
  local n=lvs-setup-nfet-kit cls; cls=$(sclass first) || exit 1
  patched $n "$root/tests/cases/signoff/netgen_setup_nfet_kit_tolerance.patch"
  expect $n lvs "^LVS_FAULT device class $cls: circuit1 w tolerance reads 0.01, not 0" \
    "$OUT/$n/tree/signoff/lvs.sh" "$MAG/$C.mag" "$C" "$SCHEM/$C.spice" "$OUT/$n/lvs"
}
# netgen's JSON lost after a clean comparison: a wrapper named netgen first on PATH.
lvsjson() {  # case mode regex
  local n=$1 real; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n/bin"
  real=$(command -v netgen) || { echo "FAIL damage $n: no netgen"; exit 1; }
  printf '#!/usr/bin/env bash\nexec bash %q %s %q "$@"\n' "$root/tests/cases/signoff/netgen_json.sh" "$2" "$real" >"$OUT/$n/bin/netgen"
  chmod +x "$OUT/$n/bin/netgen"
  echo "  $n: $(head -1 "$root/tests/cases/signoff/netgen_json.sh")"
  local path=$PATH; PATH=$OUT/$n/bin:$PATH
  expect $n lvs "$3" "$here/lvs.sh" "$MAG/$C.mag" "$C" "$SCHEM/$C.spice" "$OUT/$n/lvs"
  PATH=$path
  grep -h '^NETGEN_JSON_DAMAGED' "$OUT/$n/lvs/$C.netgen.log" | sed "s|^|  $n: |"
  grep -q "^NETGEN_JSON_DAMAGED $2 " "$OUT/$n/lvs/$C.netgen.log" || {
    echo "DAMAGE_MISSED $n: the wrapper did not damage the JSON"; missed=$((missed + 1)); }
}
case_lvs-json-deleted() { lvsjson lvs-json-deleted drop "^FAIL lvs $C: netgen wrote no JSON"; }
case_lvs-json-truncated() { lvsjson lvs-json-truncated cut "^LVS_FAULT no readable netgen JSON"; }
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
  "$PY" "${2:-$here}/lef.py" check "$1" --gates size,roles,obs --lib $LIBS --gds "$GDSDIR" \
    --schem "$SCHEM" --tap "$TAPCELL" $(lefcells) --phys $PHYS
}
case_lef-size-wide() { lefmean lef-size-wide size-wide
  expect lef-size-wide lef-check "^LEF_FAULT $C: SIZE .* is not the layout's boundary" lefmeaning "$OUT/lef-size-wide/bract.lef"; }
case_lef-dir-swap() { lefmean lef-dir-swap dir-swap
  expect lef-dir-swap lef-check-in "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION OUTPUT, the Liberty gives INPUT" lefmeaning "$OUT/lef-dir-swap/bract.lef"
  expect lef-dir-swap lef-check-out "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION INPUT, the Liberty gives OUTPUT" lefmeaning "$OUT/lef-dir-swap/bract.lef"; }
case_lef-use-swap() { lefmean lef-use-swap use-swap
  expect lef-use-swap lef-check "^LEF_FAULT $C: pin VPWR USE GROUND, the Liberty gives POWER" lefmeaning "$OUT/lef-use-swap/bract.lef"; }
# The roles gate's own input, the Liberty files: one corner's copy with C's first input made an
# output (the files disagree, and the LEF disagrees with it); no Liberty file at all.
case_lef-roles-lib-disagree() {
  local n=lef-roles-lib-disagree f first= libs=; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  for f in $LIBS; do
    if [ -z "$first" ]; then
      first=$f
      "$PY" - "$f" "$OUT/$n/$(basename "$f")" "$C" <<'PY' || exit 1
import re, sys
src, dst, cell = sys.argv[1:4]
t = open(src).read()
m = re.search(r'cell \("?%s"?\) \{' % re.escape(cell), t)
p = re.compile(r'(pin \("?(\w+)"?\) \{\s*direction : "?)input("?;)').search(t, m.end())
t = t[:p.start()] + p.group(1) + "output" + p.group(3) + t[p.end():]
open(dst, "w").write(t)
print(f"# {cell} pin {p.group(2)}: direction input -> output in a copy of {src}")
PY
      libs="$libs $OUT/$n/$(basename "$f")"
    else
      libs="$libs $f"
    fi
  done
  diff "$first" "$OUT/$n/$(basename "$first")" | sed "s|^|  $n: |"
  local keep=$LIBS; LIBS=$libs
  expect $n lef-check "^LEF_FAULT $C: pin [A-Za-z0-9_]+ is OUTPUT SIGNAL in $(basename "$first") but INPUT SIGNAL in [^ ]+\.lib$" lefmeaning "$LEF"
  LIBS=$keep
}
case_lef-roles-no-lib() {
  local n=lef-roles-no-lib; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  local keep=$LIBS; LIBS=$OUT/$n/none.lib
  expect $n lef-check "^LEF_FAULT Liberty $OUT/$n/none.lib does not read" lefmeaning "$LEF"
  LIBS=$keep
}
# The writer damaged, not its output: the patched copy writes the LEF, its own roles gate (and the
# product's) must fail on it.
case_lef-writer-dir-swap() {
  local n=lef-writer-dir-swap t
  patched $n "$root/tests/cases/signoff/lef_directions_swapped.patch"; t=$OUT/$n/tree/signoff
  "$PY" "$t/lef.py" write "$OUT/$n/bract.lef" --gds "$GDSDIR" --schem "$SCHEM" --tap "$TAPCELL" \
    $(lefcells) --phys $PHYS | sed "s|^|  $n: |"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "FAIL damage $n: the patched writer wrote no LEF"; exit 1; }
  diff "$LEF" "$OUT/$n/bract.lef" | grep DIRECTION | head -8 | sed "s|^|  $n: |"
  expect $n lef-check-copy-in "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION OUTPUT, the Liberty gives INPUT" lefmeaning "$OUT/$n/bract.lef" "$t"
  expect $n lef-check-copy-out "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION INPUT, the Liberty gives OUTPUT" lefmeaning "$OUT/$n/bract.lef" "$t"
  expect $n lef-check "^LEF_FAULT $C: pin [A-Za-z0-9_]+ DIRECTION OUTPUT, the Liberty gives INPUT" lefmeaning "$OUT/$n/bract.lef"
}
case_lef-no-obs() { lefmean lef-no-obs no-obs
  expect lef-no-obs lef-check "^LEF_FAULT $C: li1 not part of a pin is not covered by OBS li1: .*\(the macro has no OBS\)" lefmeaning "$OUT/lef-no-obs/bract.lef"; }
case_lef-obs-short() { lefmean lef-obs-short obs-short
  expect lef-obs-short lef-check "^LEF_FAULT $C: li1 not part of a pin is not covered by OBS li1: 1 piece" lefmeaning "$OUT/lef-obs-short/bract.lef"; }
case_lef-obs-pin() { lefmean lef-obs-pin obs-pin
  expect lef-obs-pin lef-check "^LEF_FAULT $C: OBS li1 overlaps pin [A-Za-z0-9_]+'s shape" lefmeaning "$OUT/lef-obs-pin/bract.lef"; }
case_lef-meaning-same() { lefmean lef-meaning-same same
  pass lef-meaning-same lef-check lefmeaning "$OUT/lef-meaning-same/bract.lef"; }

# The XOR verdict: a copy of a kit cell (damage.py xor) against the kit, its per-layer verdict
# against that cell (--report) in both placements.
XOR_KIT_CELL=sky130_fd_sc_hs__inv_1
xorcopy() {  # case name how layers...
  local n=$1 name=$2 how=$3; shift 3
  [ -n "$KIT_GDS" ] || { echo "FAIL damage $n: KIT_GDS is not set (make xor-damage sets it)"; exit 1; }
  rm -rf "$OUT/$n"; mkdir -p "$OUT/$n"
  "$PY" "$here/damage.py" xor "$XOR_KIT_CELL" "$OUT/$n/ours" "$name" "$how" "$@" --kit $KIT_GDS | sed "s|^|  $n: |"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "FAIL damage $n: no copy"; exit 1; }
}
xorrun() {  # case name : the XOR check of the copy
  "$PY" "$here/xor.py" --ours "$OUT/$1/ours" "$2" --kit $KIT_GDS --report "$XOR_KIT_CELL"
}
# xorlayers CASE NAME VERDICT : the copy is not equal to any kit cell (xor.py passes) and its
# per-layer verdict against the kit cell reads VERDICT in both placements.
xorlayers() {
  local n=$1 name=$2 v=$3 mode log=$OUT/$1/xor.out
  pass $n xor xorrun "$n" "$name"
  for mode in at-origin lower-left; do
    if grep -qE "^XOR_LAYERS $name $XOR_KIT_CELL \(.*\) \[$mode\]: $v\$" "$log"; then
      echo "GATE_PASS $n [$mode]: ${v//\\/}"; caught=$((caught + 1))
    else
      echo "DAMAGE_MISSED $n [$mode]: no verdict line '$v'"; missed=$((missed + 1))
    fi
  done
  if grep -q "^XOR_EQUAL $name " "$log"; then echo "DAMAGE_MISSED $n: found equal"; missed=$((missed + 1)); fi
}
case_xor-layer-none() {
  local n=xor-layer-none; xorcopy $n KITCOPY none
  expect $n xor "^XOR_EQUAL KITCOPY == $XOR_KIT_CELL .*\[at-origin\]" xorrun $n KITCOPY
  grep -E "^XOR_LAYERS .*: diff/tap equal; poly equal; li1 equal; met1 equal$" "$OUT/$n/xor.out" | sed "s|^|  $n: |"
}
case_xor-layer-diff() { xorcopy xor-layer-diff KITCOPY move diff
  xorlayers xor-layer-diff KITCOPY 'diff/tap unequal \(bbox\); poly equal; li1 equal; met1 equal'; }
case_xor-layer-poly() { xorcopy xor-layer-poly KITCOPY move poly
  xorlayers xor-layer-poly KITCOPY 'diff/tap equal; poly unequal \(bbox\); li1 equal; met1 equal'; }
case_xor-layer-li1() { xorcopy xor-layer-li1 KITCOPY move li1
  xorlayers xor-layer-li1 KITCOPY 'diff/tap equal; poly equal; li1 unequal \(xor\); met1 equal'; }
case_xor-layer-met1() { xorcopy xor-layer-met1 KITCOPY move met1
  xorlayers xor-layer-met1 KITCOPY 'diff/tap equal; poly equal; li1 equal; met1 unequal \(bbox\)'; }
case_xor-layer-li1-area() { xorcopy xor-layer-li1-area KITCOPY grow li1
  xorlayers xor-layer-li1-area KITCOPY 'diff/tap equal; poly equal; li1 unequal \(area\); met1 equal'; }
case_xor-all-but-li1() { xorcopy xor-all-but-li1 KITCOPY move diff poly met1
  xorlayers xor-all-but-li1 KITCOPY 'diff/tap unequal \(bbox\); poly unequal \(bbox\); li1 equal; met1 unequal \(bbox\)'; }
case_xor-missing-gds() {
  local n=xor-missing-gds c; rm -rf "$OUT/$n"; mkdir -p "$OUT/$n/gds"
  [ -n "$KIT_GDS" ] || { echo "FAIL damage $n: KIT_GDS is not set (make xor-damage sets it)"; exit 1; }
  for c in $ALL; do [ "$c" = "$C" ] || cp "$GDSDIR/$c.gds" "$OUT/$n/gds/" || exit 1; done
  echo "  $n: $OUT/$n/gds without $C.gds"
  expect $n xor "^XOR_FAULT our cell $C: no GDS " "$PY" "$here/xor.py" --ours "$OUT/$n/gds" $ALL --kit $KIT_GDS
}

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

cases=${*:-li-space no-contact cut-output lef-pin-off tap-no-tie fill-short kdrc-norules magic-drc-no-count patch-first-line
  lvs-w-nfet lvs-w-pfet lvs-l-nfet lvs-l-pfet lvs-setup-no-pfet lvs-setup-nfet-kit lvs-json-deleted
  lvs-json-truncated li-gap-pass li-gap-fail lef-coord lef-pinname lef-extra lef-comment lef-size-wide
  lef-dir-swap lef-use-swap lef-roles-lib-disagree lef-roles-no-lib lef-writer-dir-swap lef-no-obs lef-obs-short lef-obs-pin lef-meaning-same
  xor-layer-none xor-layer-diff xor-layer-poly xor-layer-li1 xor-layer-met1 xor-layer-li1-area
  xor-all-but-li1 xor-missing-gds}
for k in $cases; do
  declare -F "case_$k" >/dev/null || { echo "damage.sh: no case $k" >&2; exit 2; }
  echo "--- $k"
  "case_$k"
done
echo "DAMAGE_SUMMARY $caught as expected, $missed wrong"
[ $missed -eq 0 ] && [ $caught -gt 0 ]
