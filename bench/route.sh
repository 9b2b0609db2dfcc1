#!/usr/bin/env bash
# Router benchmark (not a timed test): `bract cell` on the central cells and the router's proof
# cases (the rows of signoff/widths.py: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 NAND3 AOI22 XOR2), one at
# a time, pinned to one core (taskset -c 0), each with a time limit of $RT_TIMEOUT s (default 900).
# Per cell: status (routed / noroute / timeout), wall time, solver time (bract's solver_ms=),
# peak memory (GNU time's %M: the largest resident set of the run). Then the median and maximum
# wall time and the peak memory against the targets of issue 5 (one core: median < 0.5 s,
# maximum < 10 s, peak < 500 MB), each met or UNMET. A cell that does not route (bract's one
# stderr line naming the cell, exit 1, nothing written) or hits the time limit is a result and
# counts with its time (at the limit: a lower bound, so no target is claimed met then). Exit 1 only when bract breaks that contract (a crash, another exit status,
# a missing or malformed line) or a measurement cannot be read; an UNMET target does not fail.
# Usage: bench/route.sh [CELL...]      env: BRACT, RT_TIMEOUT, PYTHON_EXE
set -uo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
BRACT=${BRACT:-$ROOT/target/release/bract}
LIMIT=${RT_TIMEOUT:-900}
PY=${PYTHON_EXE:-python3}
MEDIAN_MAX_S=0.5 MAX_S=10 PEAK_MAX_MB=500

[ -x "$BRACT" ] || { echo "FAIL route bench: $BRACT does not exist (make tool)"; exit 1; }
for t in /usr/bin/time taskset timeout; do
  command -v "$t" >/dev/null || { echo "FAIL route bench: $t is missing (Debian packages time, util-linux, coreutils)"; exit 1; }
done
# The cells and their netlists, from the width table's rows (one list for both).
rows=$(PYTHONPATH=$ROOT/signoff:$ROOT/scripts "$PY" -c '
import sys, widths
want = sys.argv[1:]
for c, *_ in widths.ROWS:
    if not want or c in want:
        print(c, widths.netlist(c))
' "$@") || { echo "FAIL route bench: cannot read the cell list from signoff/widths.py"; exit 1; }
[ -n "$rows" ] || { echo "FAIL route bench: no cell to run (asked: $*)"; exit 1; }

tmp=$(mktemp -d "${TMPDIR:-/tmp}/bract-route-bench.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
broken=0 ntimeout=0
walls=() peaks=()
printf 'BENCH %-9s %-8s %8s %10s %8s\n' cell status wall_s solver_ms peak_MB
while read -r cell net; do
  rm -rf "$tmp/out"; mkdir -p "$tmp/out"
  rc=0
  /usr/bin/time -f "%e %M" -o "$tmp/time" taskset -c 0 timeout "$LIMIT" \
    "$BRACT" cell "$net" -o "$tmp/out" >"$tmp/stdout" 2>"$tmp/stderr" || rc=$?
  wall= kb=
  read -r wall kb < <(tail -1 "$tmp/time")   # an empty file leaves both empty: the next line fails
  if ! [[ "${wall:-}" =~ ^[0-9]+(\.[0-9]+)?$ && "${kb:-}" =~ ^[0-9]+$ ]]; then
    echo "FAIL route bench $cell: GNU time gave no \"wall kB\" line: $(tr '\n' ' ' <"$tmp/time")"; broken=1; continue
  fi
  mb=$(awk -v k="$kb" 'BEGIN { printf "%.1f", k / 1024 }')
  solver=-
  nout=$(grep -c . "$tmp/stdout") nerr=$(grep -c . "$tmp/stderr")
  case $rc in
    0)
      line=$(head -1 "$tmp/stdout")
      if [ "$nout" -eq 1 ] && [[ "$line" =~ ^bract:\ $cell\ width_um=[0-9.]+\ sites=[0-9]+\ solver_ms=([0-9]+)( |$) ]] \
         && [ -s "$tmp/out/$cell.mag" ]; then
        status=routed solver=${BASH_REMATCH[1]}
      else
        echo "FAIL route bench $cell: exit 0 without one line \`bract: $cell width_um=.. sites=.. solver_ms=..\` and $cell.mag: $(head -c 300 "$tmp/stdout" | tr "\n" " ")"
        broken=1; continue
      fi ;;
    1)
      if [ "$nout" -eq 0 ] && [ "$nerr" -eq 1 ] && grep -q "$cell:" "$tmp/stderr" && [ -z "$(ls -A "$tmp/out")" ]; then
        status=noroute
      else
        echo "FAIL route bench $cell: exit 1 without its one stderr line naming the cell (or it wrote files): $(head -c 300 "$tmp/stderr" | tr "\n" " ")"
        broken=1; continue
      fi ;;
    124) status=timeout ntimeout=$((ntimeout + 1)) wall=">=$wall" ;;
    *)
      echo "FAIL route bench $cell: bract exited $rc: $(head -c 300 "$tmp/stderr" | tr "\n" " ")"; broken=1; continue ;;
  esac
  printf 'BENCH %-9s %-8s %8s %10s %8s\n' "$cell" "$status" "$wall" "$solver" "$mb"
  case $status in
    noroute) echo "      $(head -1 "$tmp/stderr")" ;;
    timeout) echo "      $cell: no result within $LIMIT s" ;;
  esac
  walls+=("${wall#>=}") peaks+=("$mb")
done <<<"$rows"

if [ ${#walls[@]} -gt 0 ]; then
  read -r median max < <(printf '%s\n' "${walls[@]}" | sort -g | awk '{ v[NR] = $1 } END {
    m = (NR % 2) ? v[(NR + 1) / 2] : (v[NR / 2] + v[NR / 2 + 1]) / 2; printf "%.2f %.2f\n", m, v[NR] }')
  peak=$(printf '%s\n' "${peaks[@]}" | sort -g | tail -1)
  # A run stopped at the time limit gives lower bounds only: "met" cannot be claimed then.
  verdict() { awk -v a="$1" -v b="$2" -v n=$ntimeout 'BEGIN {
    print (a >= b) ? "UNMET" : (n ? "unknown (" n " run(s) hit the time limit: lower bound)" : "met") }'; }
  echo "BENCH_SUMMARY ${#walls[@]} cells on one core (taskset -c 0), time limit $LIMIT s, $ntimeout stopped by it"
  echo "BENCH_SUMMARY median wall $median s (target < $MEDIAN_MAX_S s): $(verdict "$median" $MEDIAN_MAX_S)"
  echo "BENCH_SUMMARY max wall $max s (target < $MAX_S s): $(verdict "$max" $MAX_S)"
  echo "BENCH_SUMMARY peak memory $peak MB (target < $PEAK_MAX_MB MB): $(verdict "$peak" $PEAK_MAX_MB)"
fi
if [ $broken -ne 0 ]; then echo "FAIL route bench: bract broke its contract or a measurement could not be read (above)"; exit 1; fi
echo "PASS route bench: every run read (the targets are printed, not judged)"
