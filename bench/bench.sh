#!/usr/bin/env bash
# Bench (not a timed test): wall time and peak memory of
#   1. the layout step, `bract cell cells/INV_X1.spice -o <tmp>` (best and worst of $RUNS runs)
#   2. the whole INV_X1 sign-off from scratch (make BUILD=<tmp> $SIGNOFF_TARGETS)
# Target for 1: < 1 s wall and < 200 MB peak. The sign-off figures are printed for the record.
# Peak memory is GNU time's %M: the largest resident set of the command or of any one
# process it waited for (for make: the biggest tool it ran, not the sum).
# Exit 1 when the layout step misses its target or a measured command fails.
# Usage: bench/bench.sh [--no-signoff]     env: RUNS (default 3), SIGNOFF_TARGETS
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
BRACT=$ROOT/target/release/bract
RUNS=${RUNS:-3}
LAYOUT_MAX_S=1
LAYOUT_MAX_MB=200
tmp=$(mktemp -d "${TMPDIR:-/tmp}/bract-bench.XXXXXX")
trap 'rm -rf "$tmp"' EXIT

mb() { if [ "$1" = n/a ]; then echo "n/a (no GNU time)"; else echo "$1 MB"; fi; }

# measure LABEL CMD...: runs CMD, sets WALL (s) and PEAK_MB; fails if CMD fails.
if [ -x /usr/bin/time ] && /usr/bin/time -f %e true >/dev/null 2>&1; then
  measure() {
    local label=$1; shift
    local rc=0
    /usr/bin/time -f "%e %M" -o "$tmp/time" "$@" >"$tmp/out" 2>&1 || rc=$?
    read -r WALL kb < <(tail -1 "$tmp/time")
    PEAK_MB=$(awk -v k="$kb" 'BEGIN { printf "%.1f", k / 1024 }')
    if [ $rc != 0 ]; then
      tail -20 "$tmp/out"
      echo "FAIL: $label: \`$*\` exited $rc after ${WALL} s (peak $(mb "$PEAK_MB"))"; exit 1
    fi
  }
else
  # No GNU time: wall time from bash, peak memory unknown (and then not judged).
  measure() {
    local label=$1; shift
    local t0=$EPOCHREALTIME rc=0
    "$@" >"$tmp/out" 2>&1 || rc=$?
    WALL=$(awk -v a="$t0" -v b="$EPOCHREALTIME" 'BEGIN { printf "%.2f", b - a }')
    PEAK_MB=n/a
    if [ $rc != 0 ]; then
      tail -20 "$tmp/out"
      echo "FAIL: $label: \`$*\` exited $rc after ${WALL} s"; exit 1
    fi
  }
fi

echo "== build: cargo build --release --locked"
cargo build --release --locked -q

echo "== layout: bract cell cells/INV_X1.spice -o <tmp>  ($RUNS runs)"
worst_s=0; worst_mb=0; best_s=
for i in $(seq "$RUNS"); do
  rm -rf "$tmp/mag"; mkdir -p "$tmp/mag"
  measure layout "$BRACT" cell "$ROOT/cells/INV_X1.spice" -o "$tmp/mag"
  [ -s "$tmp/mag/INV_X1.mag" ] || { echo "FAIL: layout run $i wrote no INV_X1.mag"; exit 1; }
  echo "run $i: wall ${WALL} s, peak $(mb "$PEAK_MB")"
  worst_s=$(awk -v a="$worst_s" -v b="$WALL" 'BEGIN { print (b > a) ? b : a }')
  best_s=$(awk -v a="${best_s:-$WALL}" -v b="$WALL" 'BEGIN { print (b < a) ? b : a }')
  [ "$PEAK_MB" = n/a ] || worst_mb=$(awk -v a="$worst_mb" -v b="$PEAK_MB" 'BEGIN { print (b > a) ? b : a }')
done
[ "$PEAK_MB" = n/a ] && worst_mb=n/a
verdict=ok
awk -v s="$worst_s" -v m="$LAYOUT_MAX_S" 'BEGIN { exit !(s < m) }' || verdict=OVER
if [ "$worst_mb" != n/a ]; then
  awk -v s="$worst_mb" -v m="$LAYOUT_MAX_MB" 'BEGIN { exit !(s < m) }' || verdict=OVER
fi
echo "LAYOUT wall ${best_s}-${worst_s} s (target < ${LAYOUT_MAX_S} s), peak $(mb "$worst_mb") (target < ${LAYOUT_MAX_MB} MB): $verdict"

if [ "${1:-}" = --no-signoff ]; then
  [ $verdict = ok ]; exit
fi

echo "== sign-off of INV_X1"
"$ROOT/scripts/kitcheck.sh"
SIGNOFF_TARGETS=${SIGNOFF_TARGETS:-mags signoff}
# From clean, without touching build/: a fresh BUILD folder for this run.
measure signoff make -C "$ROOT" BUILD="$tmp/build" $SIGNOFF_TARGETS
echo "SIGNOFF (make $SIGNOFF_TARGETS) wall ${WALL} s, peak $(mb "$PEAK_MB")"
[ $verdict = ok ]
