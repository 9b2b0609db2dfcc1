#!/usr/bin/env bash
# Run one Magic Tcl script in batch with the kit's rc file: run_magic.sh SCRIPT.tcl
# Inputs reach the script through environment variables (named in each script's header).
# Magic exits 0 even after an error, so every caller parses a marker line from the output.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
"$here/../scripts/kitcheck.sh" || exit 3
command -v magic >/dev/null || { echo "nokit: magic is not on PATH" >&2; exit 3; }
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$1" </dev/null
