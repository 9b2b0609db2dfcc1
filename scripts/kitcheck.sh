#!/usr/bin/env bash
# Stop every kit-dependent step unless $PDK_ROOT holds sky130A.
# Prints `nokit: <what is missing>` and exits 3, so a run without the kit
# fails loudly instead of passing with nothing checked.
# Usage: scripts/kitcheck.sh [extra-path-under-sky130A ...]
set -u
fail() { echo "nokit: $*" >&2; exit 3; }
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set (it must point at the folder holding sky130A)"
[ -d "$PDK_ROOT/sky130A" ] || fail "$PDK_ROOT has no sky130A folder"
for rel in libs.tech/magic/sky130A.magicrc libs.tech/magic/sky130A.tech \
           libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc \
           libs.tech/combined/sky130.lib.spice "$@"; do
  [ -e "$PDK_ROOT/sky130A/$rel" ] || fail "$PDK_ROOT/sky130A/$rel is missing"
done
exit 0
