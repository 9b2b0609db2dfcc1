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
trap 'rm -rf "$empty"' EXIT
ok=0 bad=0
while IFS= read -r cmd || [ -n "$cmd" ]; do
  case "$cmd" in ''|'#'*) continue ;; esac
  for mode in unset empty; do
    if [ $mode = unset ]; then
      out=$(cd "$root" && env -u PDK_ROOT bash -c "$cmd" 2>&1 </dev/null); rc=$?; want='PDK_ROOT is not set'
    else
      out=$(cd "$root" && PDK_ROOT=$empty bash -c "$cmd" 2>&1 </dev/null); rc=$?; want='has no sky130A'
    fi
    line=$(grep -m1 'nokit' <<<"$out")
    if [ $rc -ne 0 ] && grep -q "$want" <<<"$line"; then
      echo "NOKIT_OK [$mode] exit $rc: $cmd :: $line"; ok=$((ok + 1))
    else
      echo "NOKIT_WRONG [$mode] exit $rc: $cmd :: ${line:-no nokit line} :: $(tail -2 <<<"$out" | tr '\n' ' ')"
      bad=$((bad + 1))
    fi
  done
done <"$list"
echo "NOKIT_SUMMARY $ok ok, $bad wrong"
[ $bad -eq 0 ] && [ $ok -gt 0 ]
