#!/usr/bin/env bash
# lvs.sh IN.mag|IN.gds TOP SCHEMATIC.spice OUTDIR
# Magic extraction (extract all; ext2spice lvs) of TOP, then netgen against the schematic with the
# kit setup and exact W/L per device class (netgen_setup.tcl), judged by lvs_judge.py from netgen's
# JSON, the setup's tolerance report per class and the port order of both netlists.
# Exits 1 unless LVS_RESULT clean.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
export PYTHONPATH="$here:$here/../scripts${PYTHONPATH:+:$PYTHONPATH}"
"$here/../scripts/kitcheck.sh" || exit 3
command -v netgen >/dev/null || { echo "nokit: netgen is not on PATH" >&2; exit 3; }
[ $# -eq 4 ] || { echo "usage: lvs.sh IN.mag|IN.gds TOP SCHEMATIC.spice OUTDIR" >&2; exit 2; }
in=$(realpath -m "$1") top=$2 sch=$(realpath -m "$3") out=$(realpath -m "$4")
[ -f "$sch" ] || { echo "FAIL lvs $top: no schematic $sch"; exit 1; }
mkdir -p "$out"
rm -f "$out/$top.spice" "$out/$top.lvs.json" "$out/$top.lvs.txt"
BRACT_IN=$in BRACT_TOP=$top BRACT_OUT=$out "$here/run_magic.sh" "$here/extract.tcl" >"$out/$top.extract.log" 2>&1
grep -E '^(EXTRACT_|BRACT_ERROR)' "$out/$top.extract.log"
grep -q '^EXTRACT_DONE' "$out/$top.extract.log" || { echo "FAIL lvs $top: extraction did not finish (log $out/$top.extract.log)"; exit 1; }
echo "LVS_LAYOUT_NETLIST $out/$top.spice"
grep -E '^(\.subckt|X|M|R|C)' "$out/$top.spice" | sed 's/^/  | /'
# A cell without devices (TAP, FILL) is judged by lvs_phys.py: netgen skips such cells
# ("Not checked") and drops unconnected pins, so it could not see a lost or shorted port.
nel=$("${PYTHON:-${PYTHON_EXE:-python3}}" -c 'import sys; from spicenet import subckts; s = subckts(sys.argv[1]); print(len(s[sys.argv[2]]["elements"]) if sys.argv[2] in s else -1)' "$sch" "$top")
if [ "$nel" = "-1" ]; then echo "FAIL lvs $top: schematic $sch has no subckt $top"; exit 1; fi
if [ "$nel" = "0" ]; then
  echo "LVS_MODE physical (no devices in the schematic)"
  "${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lvs_phys.py" "$out/$top.spice" "$sch" "$top" || { echo "FAIL lvs $top"; exit 1; }
  echo "PASS lvs $top"
  exit 0
fi
echo "LVS_MODE netgen ($nel devices in the schematic)"
# The device classes of both netlists: netgen_setup.tcl sets and reports each one's tolerance.
classes=$("${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lvs_judge.py" classes "$out/$top.spice" "$sch" "$top") || {
  echo "FAIL lvs $top: device classes not read"; exit 1; }
echo "LVS_CLASSES $classes"
( cd "$out" && BRACT_LVS_CLASSES=$classes netgen -batch lvs "$out/$top.spice $top" "$sch $top" \
    "$here/netgen_setup.tcl" "$out/$top.lvs.txt" -json ) >"$out/$top.netgen.log" 2>&1
# netgen writes the JSON beside the text report, with the .json suffix.
[ -f "$out/$top.lvs.json" ] || { echo "FAIL lvs $top: netgen wrote no JSON (log $out/$top.netgen.log)"; exit 1; }
"${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lvs_judge.py" "$out/$top.lvs.json" "$top" "$out/$top.lvs.txt" \
    --netgen-log "$out/$top.netgen.log" --layout "$out/$top.spice" --schematic "$sch" || {
  echo "FAIL lvs $top (netgen report $out/$top.lvs.txt)"; exit 1; }
echo "PASS lvs $top"
