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
# One Magic extraction per array, JOBS at a time (default: the cores, nproc), each in a folder of
# its own (OUTDIR/<array>: `extract all` writes every subcell's .ext where it runs); the results
# are printed in array order and every one is judged.
jobs=${JOBS:-$(env -u OMP_NUM_THREADS nproc)}
check() {  # array cell expected-instances
  local a=$1 c=$2 n=$3 d=$out/$1
  mkdir -p "$d"
  BRACT_IN=$arr/$a.mag BRACT_TOP=$a BRACT_OUT=$d "$here/run_magic.sh" "$here/extract.tcl" >"$d/$a.extract.log" 2>&1
  if ! grep -q '^EXTRACT_DONE' "$d/$a.extract.log"; then
    echo "FAIL ties $a: extraction did not finish (log $d/$a.extract.log)"; return 1
  fi
  "${PYTHON:-${PYTHON_EXE:-python3}}" "$here/lvs_ties.py" "$d/$a.spice" "$a" "$c" "$n"
}
export -f check
export here arr out
list=()
for c in "$@"; do
  list+=("${c}__tcell $c 1" "${c}__array $c $((2 * ncopy))")
done
list+=("FILL__array $1 $((2 * nfill))")
for l in "${list[@]}"; do set -- $l; rm -f "$out/$1.result" "$out/$1.rc"; done
printf '%s\n' "${list[@]}" | xargs -P "$jobs" -L 1 bash -c 'check "$0" "$@" > "$out/$0.result" 2>&1; echo $? > "$out/$0.rc"'
ok=0
for l in "${list[@]}"; do
  set -- $l
  cat "$out/$1.result" 2>/dev/null
  rc=$(cat "$out/$1.rc" 2>/dev/null)
  [ "$rc" = 0 ] || { [ -n "$rc" ] || echo "FAIL ties $1: not run"; ok=1; }
done
exit $ok
