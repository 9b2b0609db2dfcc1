#!/usr/bin/env bash
# ties.sh ARRAYDIR OUTDIR NCOPY NFILL CELL... : extract each array (hierarchical, as LVS does) and
# check with lvs_ties.py that every logic cell sees VPB on VPWR and VNB on VGND (the taps' ties),
# on one VPWR and one VGND net. NCOPY: copies per row of C__array; NFILL: fills in FILL__array
# (one logic cell beside each fill, the first CELL).
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
export PYTHONPATH="$here:$here/../scripts${PYTHONPATH:+:$PYTHONPATH}"
"$here/../scripts/kitcheck.sh" || exit 3
[ $# -ge 5 ] || { echo "usage: ties.sh ARRAYDIR OUTDIR NCOPY NFILL CELL..." >&2; exit 2; }
arr=$1 out=$2 ncopy=$3 nfill=$4; shift 4
mkdir -p "$out"
ok=0
check() {  # array cell expected-instances
  local a=$1 c=$2 n=$3
  BRACT_IN=$arr/$a.mag BRACT_TOP=$a BRACT_OUT=$out "$here/run_magic.sh" "$here/extract.tcl" >"$out/$a.extract.log" 2>&1
  if ! grep -q '^EXTRACT_DONE' "$out/$a.extract.log"; then
    echo "FAIL ties $a: extraction did not finish (log $out/$a.extract.log)"; ok=1; return
  fi
  "${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lvs_ties.py" "$out/$a.spice" "$a" "$c" "$n" || ok=1
}
for c in "$@"; do
  check "${c}__tcell" "$c" 1
  check "${c}__array" "$c" $((2 * ncopy))
done
check FILL__array "$1" $((2 * nfill))
exit $ok
