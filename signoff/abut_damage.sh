#!/usr/bin/env bash
# abut_damage.sh [CASE...] : damage cases for the mixed abutment array, from
# tests/cases/signoff/abut_tech_cases.txt (`case rule value pass|fail`). A rule `li1-left` is a
# layout case: the first logic cell's leftmost li1 (not a rail band) extended to VALUE um from the
# cell's left edge, the template unchanged. Otherwise, per case, under $OUT/<case>:
#   tech.toml   a copy of tech/sky130_hs.toml with the one rule changed (checked: every other
#               value equal, the rule equal to the value);
#   mag/        the first logic cell, TAP and the fills regenerated from it by
#               `BRACT_TECH=tech.toml bract cell|tap|fill`;
#   abut/       the mixed array (abut.sh) from them: a fail case must fail both DRCs, Magic with the
#               rule in its why-list (`DRC_RULE n ... (rule)`) and KLayout with the rule in its
#               report (`KDRC_RULE n rule:`); a pass case must pass both.
#   arrays/     for information only: the per-cell arrays (arrays.tcl) and their DRCs, printed as
#               ABUT_PERCELL lines (li.3 = 0.16 passes them all: only the mixed array sees it).
# Env (set by `make abut-damage`): CELLS PHYS TAPCELL OUT BRACT. Without CASE, every case runs.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
export PYTHONPATH="$here:$root/scripts${PYTHONPATH:+:$PYTHONPATH}"
PY=${PYTHON:-${PYTHON_EXE:-python3}}
"$root/scripts/kitcheck.sh" || exit 3
: "${CELLS:?CELLS (the Makefile's logic cells) must be set; run make abut-damage}"
: "${PHYS:?PHYS (the Makefile's physical cells) must be set; run make abut-damage}"
TAPCELL=${TAPCELL:-TAP}
OUT=${OUT:-$root/build/signoff/abut_damage}
BRACT=${BRACT:-$root/target/release/bract}
CASES=$root/tests/cases/signoff/abut_tech_cases.txt
C=${CELLS%% *}
FILLS=$(for p in $PHYS; do [ "$p" = "$TAPCELL" ] || echo "$p"; done | xargs)
[ -x "$BRACT" ] || { echo "FAIL abut-damage: no tool $BRACT (make tool)"; exit 1; }

good=0 bad=0
runcase() {  # name rule value expect
  local n=$1 rule=$2 val=$3 want=$4 d=$OUT/$1
  rm -rf "$d"; mkdir -p "$d/mag"
  if [ "$rule" = li1-left ]; then
    cp "$root/tech/sky130_hs.toml" "$d/tech.toml"
    for job in "cell $root/cells/$C.spice" tap fill; do
      "$BRACT" $job -o "$d/mag" >>"$d/bract.log" 2>&1 || { echo "FAIL abut-damage $n: bract $job"; bad=$((bad + 1)); return; }
    done
    "$PY" - "$d/mag/$C.mag" "$val" "$d/tech.toml" <<'PY' || { echo "FAIL abut-damage $n: li1 edit"; bad=$((bad + 1)); return; }
import re, sys, tomllib
path, val, techf = sys.argv[1], float(sys.argv[2]), sys.argv[3]
t = tomllib.load(open(techf, "rb"))
upu, row = t["process"]["magic_units_per_um"], t["template"]["row"]
lines = open(path).read().split("\n")
sec, best = None, None
for i, l in enumerate(lines):
    if l.startswith("<< "):
        sec = l
    elif sec == "<< locali >>" and l.startswith("rect "):
        x0, y0, x1, y1 = map(int, l.split()[1:])
        if y0 > 0 and y1 < round(row * upu) and (best is None or x0 < best[1]):
            best = (i, x0, y0, x1, y1)
i, x0, y0, x1, y1 = best
lines[i] = f"rect {round(val * upu)} {y0} {x1} {y1}"
open(path, "w").write("\n".join(lines))
print(f"  li1 rect at x0={x0 / upu} um moved to x0={val} um from the left edge")
PY
  else
    "$PY" - "$root/tech/sky130_hs.toml" "$d/tech.toml" "$rule" "$val" <<'PY' || { echo "FAIL abut-damage $n: template copy"; bad=$((bad + 1)); return; }
import re, sys, tomllib
src, dst, rule, val = sys.argv[1:5]
text = open(src).read()
pat = re.compile(r'^("' + re.escape(rule) + r'"\s*=\s*)([0-9.eE+-]+)', re.M)
if len(pat.findall(text)) != 1:
    sys.exit(f"rule {rule} is not written once in {src}")
new = pat.sub(lambda m: m.group(1) + val, text)
open(dst, "w").write(new)
a, b = tomllib.loads(text), tomllib.loads(new)
old = a["rules"][rule]
a["rules"][rule] = float(val)
assert a == b, "the copy differs from the template in more than the one rule"
print(f"  template copy {dst}: {rule} {old} -> {val}")
PY
    for job in "cell $root/cells/$C.spice" tap fill; do
      BRACT_TECH=$d/tech.toml "$BRACT" $job -o "$d/mag" >>"$d/bract.log" 2>&1 \
        || { sed "s|^|  $n: |" "$d/bract.log"; echo "FAIL abut-damage $n: bract $job refused the template"; bad=$((bad + 1)); return; }
    done
    sed "s|^|  $n: |" "$d/bract.log"
  fi
  local log=$d/abut.out
  BRACT_TECH=$d/tech.toml "$here/abut.sh" "$d/mag" "$d/abut" "$TAPCELL" "$C" "$FILLS" >"$log" 2>&1; local rc=$?
  grep -E '^(ABUT_PAIRS|ARRAY|DRC_RULE|DRC_AT|DRC_COUNT|KDRC_RULE |KDRC_COUNT|PASS|FAIL|BRACT_ERROR)' "$log" | head -20 | sed "s|^|  $n: |"
  if ! grep -q '^ABUT_DONE' "$log"; then echo "ABUT_WRONG $n: the mixed array was not built"; bad=$((bad + 1)); return; fi
  # A layout case is judged on li.3, the rule its edit breaks.
  local judged=$rule; [ "$rule" = li1-left ] && judged=li.3
  local re=${judged//./\\.}
  if [ "$want" = fail ]; then
    local m k
    m=$(grep -E -m1 "^DRC_RULE [0-9]+ .*\($re\)" "$log")
    k=$(grep -E -m1 "^KDRC_RULE [0-9]+ $re:" "$log")
    if [ $rc -ne 0 ] && [ -n "$m" ] && [ -n "$k" ]; then
      echo "ABUT_CAUGHT $n: Magic: $m; KLayout: $k"; good=$((good + 1))
    else
      echo "ABUT_MISSED $n: exit $rc, Magic ${m:-without $judged}, KLayout ${k:-without $judged}"; bad=$((bad + 1))
    fi
  else
    if [ $rc -eq 0 ]; then echo "ABUT_PASS $n: both DRCs zero"; good=$((good + 1))
    else echo "ABUT_WRONG $n: the mixed array fails (exit $rc)"; bad=$((bad + 1)); fi
  fi
  # Information (fail cases): what the per-cell arrays say about the same cells.
  [ "$want" = fail ] || return 0
  BRACT_MAG=$d/mag BRACT_TAP=$TAPCELL BRACT_CELLS=$C BRACT_FILLS="$FILLS" BRACT_OUT=$d/arrays BRACT_N=3 \
    "$here/run_magic.sh" "$here/arrays.tcl" >"$d/arrays.log" 2>&1
  local a r
  for a in ${C}__tcell ${C}__array FILL__array; do
    [ -f "$d/arrays/$a.gds" ] || { echo "  ABUT_PERCELL $n $a: not built"; continue; }
    r=$( { "$here/drc_magic.sh" "$d/arrays/$a.gds" "$a" "$d/arrays/$a.magic.log";
           "$here/drc_klayout.sh" "$d/arrays/$a.gds" "$a" "$d/arrays/$a.lyrdb"; } 2>&1 | grep -E '^(PASS|FAIL)' | xargs)
    echo "  ABUT_PERCELL $n $a: $r"
  done
}

want=${*:-}
seen=0
while read -r name rule val exp _; do
  case $name in ''|'#'*) continue ;; esac
  if [ -n "$want" ] && [[ " $want " != *" $name "* ]]; then continue; fi
  case $exp in pass|fail) ;; *) echo "FAIL abut-damage: case $name expects '$exp', not pass|fail"; exit 2 ;; esac
  echo "--- $name ($rule = $val, must $exp)"
  seen=$((seen + 1))
  runcase "$name" "$rule" "$val" "$exp"
done <"$CASES"
[ $seen -gt 0 ] || { echo "FAIL abut-damage: no case matched '${want}' in $CASES"; exit 2; }
echo "ABUT_DAMAGE_SUMMARY $good as expected, $bad wrong"
[ $bad -eq 0 ]
