#!/usr/bin/env bash
# abut.sh MAGDIR OUTDIR TAP "CELLS" "FILLS" [NAME] : the mixed abutment array (abut.tcl) from the
# cells' .mag files into OUTDIR/NAME.{mag,gds}, then both DRCs on it, flattened: Magic full
# (drc_magic.sh) and the KLayout mr deck with every option (drc_klayout.sh), each judged by its
# parsed count. tap_distance and the row height come from the template ($BRACT_TECH or tech/).
# Exits 1 when the array is not built or either DRC is not zero.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
"$here/../scripts/kitcheck.sh" || exit 3
[ $# -ge 5 ] || { echo "usage: abut.sh MAGDIR OUTDIR TAP \"CELLS\" \"FILLS\" [NAME]" >&2; exit 2; }
mag=$1 out=$2 tap=$3 cells=$4 fills=$5 name=${6:-ABUT__array}
PY=${PYTHON:-${PYTHON_EXE:-python3}}
export PYTHONPATH="$here:$here/../scripts${PYTHONPATH:+:$PYTHONPATH}"
read -r tapd row < <("$PY" -c 'from bractkit import tech; t = tech()["template"]; print(t["tap_distance"], t["row"])') \
  || { echo "FAIL abut: template not read"; exit 1; }
mkdir -p "$out"
log=$out/$name.build.log
BRACT_MAG=$mag BRACT_OUT=$out BRACT_NAME=$name BRACT_TAP=$tap BRACT_CELLS="$cells" BRACT_FILLS="$fills" \
  BRACT_TAPDIST=$tapd BRACT_ROW=$row "$here/run_magic.sh" "$here/abut.tcl" >"$log" 2>&1
grep -E '^(ABUT_|ARRAY|BRACT_ERROR)' "$log"
grep -q "^ABUT_DONE $name\$" "$log" && [ -s "$out/$name.gds" ] \
  || { echo "FAIL abut: Magic did not build $name (log $log)"; exit 1; }
ok=0
"$here/drc_magic.sh" "$out/$name.gds" "$name" "$out/$name.magic.log" || ok=1
"$here/drc_klayout.sh" "$out/$name.gds" "$name" "$out/$name.lyrdb" || ok=1
exit $ok
