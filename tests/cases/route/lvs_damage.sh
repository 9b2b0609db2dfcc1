#!/usr/bin/env bash
# Test harness of the route-proof LVS gate (tests/plan.d/27-route-proof.txt), not part of the
# product: the routed NAND3 signed off against a damaged copy of its netlist must fail in LVS.
# In a folder of its own (build/route/damage/lvs_NAND3): a copy of
# tests/cases/route/NAND3.spice with damage/NAND3_n_wider.patch applied (XMN1 0.01 um wider), and
# the NAND3 layout that `make route-proof-NAND3` routes (signoff/widths.py run, cached in
# build/route); there the same sign-off as signoff/route.mk runs: TAP and fills beside it, then
# signoff.mk's drc-NAND3 and lvs-NAND3 with BUILD, MAG and SO_SCHEM pointing into the folder.
# Exits as that sign-off does; prints `FAIL lvs NAND3 ...` when LVS catches the damage.
set -euo pipefail
cd "$(dirname "$0")/../../.."
ROOT=$PWD
d=$ROOT/build/route/damage/lvs_NAND3
patchfile=$ROOT/tests/cases/route/damage/NAND3_n_wider.patch
rm -rf "$d"; mkdir -p "$d/src" "$d/mag"
cp tests/cases/route/NAND3.spice "$d/src/"
patch -s --no-backup-if-mismatch "$d/src/NAND3.spice" <"$patchfile"
if cmp -s tests/cases/route/NAND3.spice "$d/src/NAND3.spice"; then
  echo "lvs_damage: $patchfile changed nothing"; exit 2
fi
# The layout of the true netlist, as the route proof makes it (its own check passes first).
make -s --no-print-directory route-proof-NAND3
cp build/route/mag/NAND3.mag "$d/mag/"
target/release/bract tap -o "$d/mag"
target/release/bract fill -o "$d/mag"
make -s --no-print-directory BUILD="$d" MAG="$d/mag" CELLS=NAND3 SO_SCHEM="$d/src" drc-NAND3 lvs-NAND3
