#!/usr/bin/env bash
# Test harness of the route-proof LVS gate (tests/plan.d/27-route-proof.txt), not part of the
# product: the routed NAND3_X1 signed off against a damaged copy of its netlist must fail in LVS.
# In a folder of its own (build/route/damage/lvs_NAND3_X1): src/, a copy of cells/ with
# damage/NAND3_X1_n_wider.patch applied by tests/patch_copy.py (XMN1 0.01 um wider), and the
# NAND3_X1 layout that `make route-proof-NAND3_X1` routes from cells/NAND3_X1.spice
# (signoff/widths.py run, cached in build/route), signed off by signoff/route_signoff.sh (the route
# proof's own sign-off) in so/ against src/cells.
# Exits as that sign-off does; prints `FAIL lvs NAND3_X1 ...` when LVS catches the damage.
set -euo pipefail
cd "$(dirname "$0")/../../.."
ROOT=$PWD
d=$ROOT/build/route/damage/lvs_NAND3_X1
rm -rf "$d"
"${PYTHON_EXE:-python3}" tests/patch_copy.py tests/cases/route/damage/NAND3_X1_n_wider.patch "$d/src" cells
# The layout of the true netlist, as the route proof makes it (its own check passes first).
make -s --no-print-directory route-proof-NAND3_X1
signoff/route_signoff.sh build/route/mag/NAND3_X1.mag "$d/src/cells" "$d/so"
