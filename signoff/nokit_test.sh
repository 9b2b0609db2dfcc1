#!/usr/bin/env bash
# nokit_test.sh [COMMANDS_FILE] : every kit-dependent command must stop without the kit.
# Runs each line of tests/cases/nokit/commands.txt (from the repo root, `#` lines skipped) twice:
#   - with PDK_ROOT unset               -> exit non-zero, output has `nokit` and `PDK_ROOT is not set`
#   - with PDK_ROOT = a folder w/o sky130A -> exit non-zero, output has `nokit` and `no sky130A`
# Prints `NOKIT_OK` / `NOKIT_WRONG` per command and mode; fails on any wrong or on an empty list.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
list=${1:-$root/tests/cases/nokit/commands.txt}
[ -f "$list" ] || { echo "FAIL nokit: no command list $list"; exit 1; }
# The project's environment, as the top Makefile exports it (only PDK_ROOT is taken away).
export PYTHONPATH="$root/scripts${PYTHONPATH:+:$PYTHONPATH}" OMP_NUM_THREADS=1 TMPDIR=/tmp
empty=$(mktemp -d /tmp/nokit.XXXXXX)
res=$(mktemp -d /tmp/nokit_res.XXXXXX)
trap 'rm -rf "$empty" "$res"' EXIT
# Each command and mode runs in its own process, as many at once as this process may use cores
# (nproc follows the affinity; OMP_NUM_THREADS, exported above for the commands, would make it 1),
# each writing only its result file; the verdicts are printed in the list's order.
jobs=$(env -u OMP_NUM_THREADS nproc)
one() {  # index mode command
  local out rc
  if [ "$2" = unset ]; then
    out=$(cd "$root" && env -u PDK_ROOT bash -c "$3" 2>&1 </dev/null); rc=$?
  else
    out=$(cd "$root" && PDK_ROOT=$empty bash -c "$3" 2>&1 </dev/null); rc=$?
  fi
  { echo "$rc"; grep -m1 'nokit' <<<"$out"; echo; tail -2 <<<"$out" | tr '\n' ' '; echo; } >"$res/$1.$2.tmp"
  mv "$res/$1.$2.tmp" "$res/$1.$2"
}
cmds=()
while IFS= read -r cmd || [ -n "$cmd" ]; do
  case "$cmd" in ''|'#'*) continue ;; esac
  cmds+=("$cmd")
  for mode in unset empty; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
    one "${#cmds[@]}" $mode "$cmd" &
  done
done <"$list"
wait
ok=0 bad=0
for i in "${!cmds[@]}"; do
  cmd=${cmds[$i]}
  for mode in unset empty; do
    if [ $mode = unset ]; then want='PDK_ROOT is not set'; else want='has no sky130A'; fi
    f=$res/$((i + 1)).$mode
    if [ ! -f "$f" ]; then
      echo "NOKIT_WRONG [$mode] no result: $cmd"; bad=$((bad + 1)); continue
    fi
    { read -r rc; read -r line; read -r _; read -r tail2; } <"$f"
    if [ "$rc" -ne 0 ] && grep -q "$want" <<<"$line"; then
      echo "NOKIT_OK [$mode] exit $rc: $cmd :: $line"; ok=$((ok + 1))
    else
      echo "NOKIT_WRONG [$mode] exit $rc: $cmd :: ${line:-no nokit line} :: $tail2"
      bad=$((bad + 1))
    fi
  done
done
echo "NOKIT_SUMMARY $ok ok, $bad wrong"
[ $bad -eq 0 ] && [ $ok -gt 0 ]
