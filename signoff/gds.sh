#!/usr/bin/env bash
# gds.sh MAGDIR OUTDIR LIBNAME CELL... : one GDS per cell (Magic) plus OUTDIR/LIBNAME.gds holding
# every cell (KLayout merge). Fails unless every cell was written and holds shapes.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
"$here/../scripts/kitcheck.sh" || exit 3
[ $# -ge 4 ] || { echo "usage: gds.sh MAGDIR OUTDIR LIBNAME CELL..." >&2; exit 2; }
mag=$1 out=$2 lib=$3; shift 3
mkdir -p "$out"
log=$out/$lib.gds.log
# Magic's exit status says nothing (it exits 0 on errors): the GDS_DONE marker decides.
if ! BRACT_MAG=$mag BRACT_OUT=$out BRACT_CELLS="$*" "$here/run_magic.sh" "$here/gds.tcl" >"$log" 2>&1; then
  echo "gds: Magic exited non-zero; judged by its markers"
fi
sed -n -E '/^(GDS_|BRACT_ERROR)/p' "$log"
grep -q "^GDS_DONE $#\$" "$log" || { echo "FAIL gds: Magic did not write all $# cells (see $log)"; exit 1; }
exec "${PYTHON:-${PYTHON_EXE:-python3}}" "$here/gdslib.py" "$out/$lib.gds" "$@" --from "$out"
