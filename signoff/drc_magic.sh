#!/usr/bin/env bash
# drc_magic.sh IN TOP [LOG] : Magic full-style DRC of TOP from IN (.gds or .mag), flattened.
# Prints the evidence and `DRC_COUNT n`; exits 1 on n > 0, on a missing count or a Magic error.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
"$here/../scripts/kitcheck.sh" || exit 3
[ $# -ge 2 ] || { echo "usage: drc_magic.sh IN.gds|IN.mag TOP [LOG]" >&2; exit 2; }
in=$1 top=$2 log=${3:-${TMPDIR:-/tmp}/drc_magic.$$.log}
mkdir -p "$(dirname "$log")"
BRACT_IN=$in BRACT_TOP=$top "$here/run_magic.sh" "$here/drc_magic.tcl" >"$log" 2>&1
grep -E '^(DRC_|BRACT_ERROR)' "$log"
grep -E '^Error|error parsing|^Unknown' "$log" | head -5
if grep -q '^BRACT_ERROR' "$log"; then echo "FAIL magic-drc $top: script error (log $log)"; exit 1; fi
n=$(sed -n 's/^DRC_COUNT \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
[ -n "$n" ] || { echo "FAIL magic-drc $top: no DRC_COUNT (Magic did not finish; log $log)"; exit 1; }
if [ "$n" -ne 0 ]; then echo "FAIL magic-drc $top: $n error(s)"; exit 1; fi
echo "PASS magic-drc $top: DRC_COUNT 0"
