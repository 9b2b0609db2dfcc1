#!/usr/bin/env bash
# Run a check that must FAIL, for a named reason.
#   extract/expect_fail.sh 'REGEX' command [args...]
# Passes (exit 0) only when the command exits non-zero AND one of its output
# lines matches REGEX (grep -E); the matching lines are printed so the CI log
# shows the reason. A command that passes, or fails for another reason, fails.
set -u
rx=$1; shift
out=$("$@" 2>&1); rc=$?
echo "$out" | tail -n 25
hits=$(echo "$out" | grep -E -- "$rx")
if [ "$rc" -ne 0 ] && [ -n "$hits" ]; then
  echo "EXPECTED_FAIL_SEEN (exit $rc):"; echo "$hits" | head -n 5 | sed 's/^/  /'
  exit 0
fi
echo "EXPECTED_FAIL_MISSING: exit $rc, lines matching /$rx/: ${hits:-none}"
exit 1
