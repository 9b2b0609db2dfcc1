#!/usr/bin/env bash
# drc_klayout.sh IN.gds TOP REPORT.lyrdb
# The kit deck sky130A_mr.drc with FEOL, BEOL, off-grid and floating-metal groups on, 2 threads.
# Exits 1 on any item, and on a run that executed no rules (judged by lyrdb.py).
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
"$here/../scripts/kitcheck.sh" || exit 3
command -v klayout >/dev/null || { echo "nokit: klayout is not on PATH" >&2; exit 3; }
[ $# -eq 3 ] || { echo "usage: drc_klayout.sh IN.gds TOP REPORT.lyrdb" >&2; exit 2; }
in=$(realpath "$1") top=$2 rep=$(realpath -m "$3")
[ -f "$in" ] || { echo "FAIL klayout-drc $top: no input $in"; exit 1; }
mkdir -p "$(dirname "$rep")"
rm -f "$rep"
log=${rep%.lyrdb}.log
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
  -rd input="$in" -rd top_cell="$top" -rd report="$rep" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 >"$log" 2>&1
echo "KDRC_INPUT $in top=$top report=$rep"
exec "${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lyrdb.py" "$rep" "$top" "$log"
