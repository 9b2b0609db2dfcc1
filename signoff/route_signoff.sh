#!/usr/bin/env bash
# The sign-off of one routed cell in a build folder of its own, the one place it is written (the
# route proof, signoff/route.mk, and the route proof's LVS damage case,
# tests/cases/route/lvs_damage.sh, both run it):
#   signoff/route_signoff.sh CELL.mag SCHEM_DIR BUILD_DIR
# BUILD_DIR is emptied; BUILD_DIR/mag gets a copy of CELL.mag and the TAP and fill cells beside it
# (`bract tap`, `bract fill`); then signoff.mk's drc-CELL and lvs-CELL run with BUILD, MAG, CELLS
# (and TIES, empty) and SO_SCHEM (SCHEM_DIR, which holds CELL.spice) pointing there: Magic full DRC and the KLayout
# mr deck on TAP|CELL|TAP and on the two-row array, flattened; LVS against SCHEM_DIR/CELL.spice.
# Env: BRACT (default target/release/bract), MAKE (default make).
# Exits 0 when both DRCs and LVS pass; otherwise prints `FAIL route-signoff CELL: ...`, exit 1.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 3 ] || { echo "FAIL route-signoff: usage: signoff/route_signoff.sh CELL.mag SCHEM_DIR BUILD_DIR"; exit 1; }
mag=$1 schem=$2 d=$3
c=$(basename "$mag" .mag)
bract=${BRACT:-$root/target/release/bract}
[ -f "$mag" ] || { echo "FAIL route-signoff $c: no layout $mag"; exit 1; }
[ -f "$schem/$c.spice" ] || { echo "FAIL route-signoff $c: no schematic $schem/$c.spice"; exit 1; }
case $d in /*) ;; *) d=$PWD/$d ;; esac
case $schem in /*) ;; *) schem=$PWD/$schem ;; esac
rm -rf "$d" && mkdir -p "$d/mag" && cp "$mag" "$d/mag/" || { echo "FAIL route-signoff $c: $d not made"; exit 1; }
"$bract" tap -o "$d/mag" && "$bract" fill -o "$d/mag" || { echo "FAIL route-signoff $c: bract tap/fill"; exit 1; }
${MAKE:-make} -s --no-print-directory -C "$root" BUILD="$d" MAG="$d/mag" CELLS="$c" TIES= SO_SCHEM="$schem" \
  "drc-$c" "lvs-$c" || { echo "FAIL route-signoff $c: sign-off in $d"; exit 1; }
echo "PASS route-signoff $c: both DRCs 0, LVS clean ($d)"
