#!/usr/bin/env bash
# Router benchmark: `bract cell` on the central cells, NAND3_X1, AOI22_X1 and the router's proof
# case XOR2 (signoff/widths.py BENCH: INV_X1 NAND2_X1 AOI21_X1 OAI21_X1 NAND3_X1 AOI22_X1 XOR2),
# one at a time, pinned to one core (the first this process may use: taskset -c 0 when it may use
# all, taskset -c 2 under `taskset -c 2-7`). Per cell: status (routed / noroute), wall
# time, solver time (bract's solver_ms=), peak memory (GNU time's %M: the largest resident set of
# the run). Then, over the whole bench, three figures against their targets (the router's speed
# and memory targets, one core): median wall time < MEDIAN_MAX_S, maximum wall time < MAX_S, peak
# memory < PEAK_MAX_MB.
#
# Each figure is judged against UNMET.md as extract/figures.py judges the others: its row there
# (first column exactly the figure's name: "route bench median wall time", "route bench maximum
# wall time", "route bench peak memory") must be present while the figure is unmet and absent
# while it is met; either disagreement fails the bench. The rows speak of the whole bench, so
# they are judged only on a run of every cell (no CELL argument); a run of some cells prints the
# figures and judges none.
#
# Wall time is the machine's: the same tree measured 12.8 to 16.5 s (XOR2) on one machine and
# 8.1 s on another. CI therefore judges the rows against the committed measurement
# bench/route_times.txt (`--recorded`), as the CI wall time is judged against bench/ci_time.toml,
# and runs the bench live with `--record` (every cell run and read, the figures printed, none
# judged). `--record FILE` writes the run's per-cell lines under a header naming its command,
# commit, date and machine; `bench/route.sh --runs 5 --record bench/route_times.txt` on a whole
# bench, nothing else running, committed, renews the figures. `--recorded FILE` judges such a file: it must hold the whole
# bench and its header lines `# command:`, `# commit:` (a git hash), `# machine:`.
#
# bract's search stops by counts (tech/sky130_hs.toml [route]); this script sets no time limit.
# A cell that does not route (bract's one stderr line naming the cell, exit 1, nothing written) is
# a result and counts with its time. Anything else fails the bench: a crash or any kill (a signal,
# such as a wall-clock limit's SIGTERM, gives no result), another exit status, a missing or
# malformed line, a measurement that cannot be read.
#
# Usage: bench/route.sh [--unmet FILE] [--only NAME] [--record FILE] [--runs N] [CELL...]
#        bench/route.sh --times FILE [--unmet FILE] [--only NAME]
#        bench/route.sh --recorded FILE [--unmet FILE] [--only NAME]
#   --unmet FILE   the list of unmet figures to judge against (default UNMET.md)
#   --only NAME    judge only the figures whose name starts with NAME (repeatable)
#   --times FILE   run no bract: judge the per-cell lines `CELL WALL_S PEAK_MB` of FILE (synthetic
#                  measurements for the judgement's edge cases), through the same summary
#   --record FILE  write this run's per-cell lines to FILE with the header above; judge no row
#   --runs N       run every cell N times (one after the other); a cell's line holds the median of
#                  its wall times and the largest of its peaks (the committed record: --runs 5)
#   --recorded FILE  run no bract: judge the committed measurement FILE (the whole bench, its
#                  header), through the same summary
# env: BRACT (the binary, default target/release/bract), PYTHON_EXE
set -uo pipefail
UNMET= TIMES= ONLY=() RECORD= RECORDED=0 RUNS=1 ARGS="$*"
while [ $# -gt 0 ]; do
  case $1 in
    --unmet|--times|--only|--record|--recorded|--runs)
      [ $# -ge 2 ] || { echo "FAIL route bench: $1 needs a value"; exit 1; }
      case $1 in
        --unmet) UNMET=$(realpath -m -- "$2") ;;
        --times) TIMES=$(realpath -m -- "$2") ;;
        --recorded) TIMES=$(realpath -m -- "$2") RECORDED=1 ;;
        --record) RECORD=$(realpath -m -- "$2") ;;
        --runs) RUNS=$2; [[ "$RUNS" =~ ^[1-9][0-9]*$ ]] || { echo "FAIL route bench: --runs $2: a count of at least 1"; exit 1; } ;;
        --only) ONLY+=("$2") ;;
      esac
      shift 2 ;;
    -*) echo "FAIL route bench: unknown option $1 (usage: bench/route.sh [--unmet FILE] [--only NAME] [--record FILE] [CELL...] | --times FILE ... | --recorded FILE ...)"; exit 1 ;;
    *) break ;;
  esac
done
cd "$(dirname "$0")/.."
ROOT=$PWD
BRACT=${BRACT:-$ROOT/target/release/bract}
PY=${PYTHON_EXE:-python3}
UNMET=${UNMET:-$ROOT/UNMET.md}
export MEDIAN_MAX_S=0.5 MAX_S=10 PEAK_MAX_MB=500
[ -z "$TIMES" ] || [ $# -eq 0 ] || { echo "FAIL route bench: --times and --recorded take no CELL argument"; exit 1; }
[ -z "$TIMES" ] || [ -z "$RECORD" ] || { echo "FAIL route bench: --record runs bract, --times and --recorded do not"; exit 1; }

# The cells and their netlists, from the width table's bench rows (one list for both); "all" lists
# the whole bench, of which the judged rows speak.
all=$(PYTHONPATH=$ROOT/signoff:$ROOT/scripts "$PY" -c '
import widths
print(" ".join(c for c, *_ in widths.BENCH))') || { echo "FAIL route bench: cannot read the cell list from signoff/widths.py"; exit 1; }
[ -n "$all" ] || { echo "FAIL route bench: signoff/widths.py lists no cell"; exit 1; }

tmp=$(mktemp -d "${TMPDIR:-/tmp}/bract-route-bench.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
: >"$tmp/records"   # one line per cell that gave a result: CELL WALL_S PEAK_MB
: >"$tmp/runs"      # one line per run that gave a result, the same fields
broken=0

if [ -n "$TIMES" ]; then
  [ -f "$TIMES" ] || { echo "FAIL route bench: no times file $TIMES"; exit 1; }
  grep -v '^[[:space:]]*\(#\|$\)' "$TIMES" >"$tmp/records"
  echo "BENCH times from $TIMES (no bract run)"
  if [ $RECORDED -eq 1 ]; then
    for h in command commit machine; do
      grep -qE "^# $h: [^ ]" "$TIMES" || { echo "FAIL route bench: $TIMES has no header line \`# $h: ...\` (bench/route.sh --record writes it)"; exit 1; }
    done
    grep -qE '^# commit: [0-9a-f]{7,40}$' "$TIMES" || { echo "FAIL route bench: $TIMES: \`# commit:\` is not a git hash"; exit 1; }
    sed -n 's/^# \(command\|commit\|machine\|date\): /BENCH recorded \1: /p' "$TIMES"
  fi
else
  [ -x "$BRACT" ] || { echo "FAIL route bench: $BRACT does not exist (make tool)"; exit 1; }
  for t in /usr/bin/time taskset; do
    command -v "$t" >/dev/null || { echo "FAIL route bench: $t is missing (Debian packages time, util-linux)"; exit 1; }
  done
  rows=$(PYTHONPATH=$ROOT/signoff:$ROOT/scripts "$PY" -c '
import sys, widths
want = sys.argv[1:]
for c, *_ in widths.BENCH:
    if not want or c in want:
        print(c, widths.netlist(c))
' "$@") || { echo "FAIL route bench: cannot read the cell list from signoff/widths.py"; exit 1; }
  [ -n "$rows" ] || { echo "FAIL route bench: no cell to run (asked: $*)"; exit 1; }
  # the first core this process may use (a run pinned elsewhere must not land on another's core)
  core=$("$PY" -c 'import os; print(min(os.sched_getaffinity(0)))') \
    || { echo "FAIL route bench: cannot read this process's cores"; exit 1; }
  echo "BENCH one cell at a time on one core (taskset -c $core), no time limit"
  printf 'BENCH %-9s %-8s %8s %10s %8s\n' cell status wall_s solver_ms peak_MB
  while read -r cell net; do for run in $(seq "$RUNS"); do
    rm -rf "$tmp/out"; mkdir -p "$tmp/out"
    rc=0
    /usr/bin/time -f "%e %M" -o "$tmp/time" taskset -c "$core" \
      "$BRACT" cell "$net" -o "$tmp/out" >"$tmp/stdout" 2>"$tmp/stderr" || rc=$?
    # Killed by a signal (a crash, or a wall-clock limit from outside): GNU time says so.
    sig=$(sed -n 's/^Command terminated by signal \([0-9][0-9]*\)$/\1/p' "$tmp/time")
    if [ -n "$sig" ]; then
      echo "FAIL route bench $cell: bract was killed by signal $sig (SIG$(kill -l "$sig" 2>/dev/null || echo '?')): no result (a crash or a wall-clock kill is never a result)"
      broken=1; continue
    fi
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
      *)
        echo "FAIL route bench $cell: bract exited $rc: $(head -c 300 "$tmp/stderr" | tr "\n" " ")"; broken=1; continue ;;
    esac
    printf 'BENCH %-9s %-8s %8s %10s %8s\n' "$cell" "$status" "$wall" "$solver" "$mb"
    [ "$status" = noroute ] && echo "      $(head -1 "$tmp/stderr")"
    echo "$cell $wall $mb" >>"$tmp/runs"
  done; done <<<"$rows"
  # Per cell: the median of its runs' wall times, the largest of their peaks.
  [ ! -s "$tmp/runs" ] || "$PY" - "$tmp/runs" >"$tmp/records" <<'RED' || { echo "FAIL route bench: cannot reduce the runs"; exit 1; }
import sys
runs = {}
for line in open(sys.argv[1]):
    c, w, m = line.split()
    runs.setdefault(c, []).append((float(w), float(m)))
for c, r in runs.items():
    w = sorted(x for x, _ in r)
    k = len(w)
    print(c, f"{(w[k // 2] if k % 2 else (w[k // 2 - 1] + w[k // 2]) / 2):.2f}", f"{max(m for _, m in r):.1f}")
RED
fi

if [ -n "$RECORD" ]; then
  { echo "# bench/route.sh: per-cell wall time (s) and peak memory (MB) of \`bract cell\`, one core"
    echo "# command: bench/route.sh $ARGS"
    echo "# commit: $(git -C "$ROOT" rev-parse --short HEAD 2>/dev/null || echo none)"
    echo "# date: $(date -u +%Y-%m-%dT%H:%MZ)"
    echo "# machine: $(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -1), $(nproc) cores visible, load $(cut -d' ' -f1-3 /proc/loadavg)"
    cat "$tmp/records"; } >"$RECORD" || { echo "FAIL route bench: cannot write $RECORD"; exit 1; }
  echo "BENCH recorded in $RECORD"
fi

# The summary: median and maximum wall time, peak memory, each judged against the list of unmet
# figures when the records hold the whole bench (never for --record: a live run's wall time is
# the machine's). The same code for a run and for --times.
if [ -s "$tmp/records" ]; then
  ROOT="$ROOT" NOJUDGE="${RECORD:+1}" WHOLE="$RECORDED" "$PY" - "$tmp/records" "$UNMET" "$all" "${ONLY[@]}" <<'EOF'
import os, sys
rec, unmet, whole, only = sys.argv[1], sys.argv[2], sys.argv[3].split(), sys.argv[4:]
sys.path.insert(0, os.path.join(os.environ["ROOT"], "scripts"))
import unmet as unmet_list   # UNMET.md's table and the names of the bench's rows (scripts/unmet.py)

def fail(msg):
    print(f"FAIL route bench: {msg}", flush=True)
    sys.exit(1)

walls, peaks, cells = [], [], []
for n, line in enumerate(open(rec).read().splitlines(), 1):
    f = line.split()
    try:
        cell, wall, peak = f[0], float(f[1]), float(f[2])
        if len(f) != 3 or wall < 0 or peak <= 0:
            raise ValueError
    except (IndexError, ValueError):
        fail(f"record {n}: expected `CELL WALL_S PEAK_MB` (wall >= 0, peak > 0): {line!r}")
    if cell not in whole:
        fail(f"record {n}: {cell} is not a cell of the bench ({' '.join(whole)})")
    if cell in cells:
        fail(f"record {n}: {cell} twice")
    cells.append(cell)
    walls.append(wall)
    peaks.append(peak)

s = sorted(walls)
k = len(s)
median = s[k // 2] if k % 2 else (s[k // 2 - 1] + s[k // 2]) / 2
names = unmet_list.ROUTE_BENCH
figures = [  # name (UNMET.md's first column), label, value, target, unit
    (names["median"], "median wall", median, float(os.environ["MEDIAN_MAX_S"]), "s"),
    (names["max"], "max wall", max(walls), float(os.environ["MAX_S"]), "s"),
    (names["peak"], "peak memory", max(peaks), float(os.environ["PEAK_MAX_MB"]), "MB"),
]
whole_run = sorted(cells) == sorted(whole)
if os.environ["WHOLE"] == "1" and not whole_run:
    fail(f"the recorded measurement holds {' '.join(cells)}, not the whole bench ({' '.join(whole)})")
print(f"BENCH_SUMMARY {k} of the bench's {len(whole)} cells"
      + ("" if whole_run else f": a subset ({' '.join(cells)}); the rows of UNMET.md speak of the whole bench, none judged")
      + (": a live run (--record), none judged" if whole_run and os.environ["NOJUDGE"] else ""))

rows = None
if whole_run and not os.environ["NOJUDGE"]:
    t = unmet_list.table(unmet)
    if t is None:
        fail(f"cannot read the list of unmet figures: {unmet} does not exist")
    listed_rows, faults = t
    for n, why in faults:
        print(f"FAIL route bench: {unmet}{f':{n}' if n else ''}: {why}", flush=True)
    if faults:
        sys.exit(1)
    rows = [name for _, name in listed_rows]

wrong = judged = 0
for name, label, v, tgt, unit in figures:
    met = v < tgt
    state = f"{'met' if met else 'UNMET'} ({v:g} {unit}, target < {tgt:g} {unit})"
    if rows is None or (only and not any(name.lower().startswith(o.lower()) for o in only)):
        print(f"BENCH_SUMMARY {label} {v:g} {unit} (target < {tgt:g} {unit}): {'met' if met else 'UNMET'}, not judged")
        continue
    judged += 1
    listed = name in rows
    print(f"BENCH_SUMMARY {label} {v:g} {unit} (target < {tgt:g} {unit}): {'met' if met else 'UNMET'}, "
          f"{'listed' if listed else 'not listed'} in {os.path.basename(unmet)}")
    if met and listed:
        print(f"FAIL route bench: {name}: {state} but listed in {unmet}")
        wrong += 1
    elif not met and not listed:
        print(f"FAIL route bench: {name}: {state} but not listed in {unmet}")
        wrong += 1
if rows is not None and not judged:
    fail(f"no figure starts with {' or '.join(only)}")
print(f"BENCH_JUDGED {judged} WRONG {wrong}")
sys.exit(3 if wrong else 0)
EOF
  rc=$?
  case $rc in
    0) ;;
    3) broken=1 ;;
    *) exit 1 ;;
  esac
elif [ -n "$TIMES" ]; then
  echo "FAIL route bench: $TIMES holds no record"; exit 1
fi
if [ $broken -ne 0 ]; then echo "FAIL route bench: bract broke its contract, a measurement could not be read or a figure disagrees with its list (above)"; exit 1; fi
echo "PASS route bench: every run read; every judged figure agrees with $(basename "$UNMET") (BENCH_JUDGED above)"
