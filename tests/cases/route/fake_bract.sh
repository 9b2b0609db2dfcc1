#!/usr/bin/env bash
# A stand-in for `bract cell NETLIST -o DIR`, for the gate cases of bench/route.sh,
# signoff/widths.py run and signoff/route.mk (tests/plan.d/27-route-proof.txt). FAKE_MODE picks what it does:
#   ok         the contract's success: one line `bract: <CELL> width_um=0.96 sites=2 solver_ms=7`, DIR/<CELL>.mag
#   noroute    the contract's failure: one stderr line naming the cell, exit 1, nothing written
#   malformed  exit 0 with a line that lacks solver_ms
#   twolines   exit 1 with two stderr lines
#   crash      killed by SIGSEGV
#   killed     killed by SIGTERM from a timer 0.3 s after it starts, as a wall-clock limit
#              (`timeout`, a CI job's limit) kills a run
# <CELL> is the netlist's file name without .spice.
# FAKE_SEQ=FILE (with ok): the n-th call takes the n-th line `SECONDS MB` of FILE (its count kept in
# FILE.n): it holds MB of memory for SECONDS, so that a run's wall time and peak memory are known.
[ "$1" = cell ] && [ "$3" = -o ] || { echo "fake_bract: usage: cell NETLIST -o DIR" >&2; exit 2; }
c=$(basename "$2" .spice)
case ${FAKE_MODE:-ok} in
  ok) if [ -n "${FAKE_SEQ:-}" ]; then
        n=$(( $(cat "$FAKE_SEQ.n" 2>/dev/null || echo 0) + 1 )); echo $n >"$FAKE_SEQ.n"
        read -r s mb < <(sed -n "${n}p" "$FAKE_SEQ")
        [ -n "$mb" ] || { echo "fake_bract: $FAKE_SEQ has no line $n" >&2; exit 2; }
        python3 -c "import time; b = bytearray($mb << 20); time.sleep($s)"
      fi
      mkdir -p "$4"; printf 'magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 192 666\n<< end >>\n' >"$4/$c.mag"
      echo "bract: $c width_um=0.96 sites=2 solver_ms=7 conflicts=1" ;;
  noroute) echo "$2: $c: placement is infeasible (fake)" >&2; exit 1 ;;
  malformed) echo "bract: $c width_um=0.96 sites=2" ;;
  twolines) echo "$2: $c: first" >&2; echo "second" >&2; exit 1 ;;
  crash) kill -SEGV $$ ;;
  killed) ( sleep 0.3; kill -TERM $$ ) </dev/null >/dev/null 2>&1 &
          exec sleep 20 ;;
esac
