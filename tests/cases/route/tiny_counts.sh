#!/usr/bin/env bash
# tiny_counts.sh OUT.toml: a copy of tech/sky130_hs.toml whose [route] counts are tiny, for the
# route-proof gate cases (tests/plan.d/27-route-proof.txt; bract reads it through BRACT_TECH):
# route.extra_sites = 0 (the row bound only) and route.tries = 1 (one placement per width).
# NAND3_X1's first placement at its row bound of 4 sites does not route, so bract answers
# "NAND3_X1: does not route within 4 sites ... 4 sites: route.tries used up (1 of ...)". Every other
# value is the template's own. Fails unless each line is replaced exactly once.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=${1:?usage: tiny_counts.sh OUT.toml}
mkdir -p "$(dirname "$out")"
for key in extra_sites tries; do
  n=$(awk -v k="$key" '$1 == k && $2 == "=" { n++ } END { print n + 0 }' tech/sky130_hs.toml)
  [ "$n" -eq 1 ] || { echo "tiny_counts: tech/sky130_hs.toml has $n lines \`$key = ..\`, not 1"; exit 1; }
done
sed -E 's/^extra_sites = [0-9]+/extra_sites = 0/; s/^tries = [0-9]+/tries = 1/' tech/sky130_hs.toml >"$out"
[ "$(diff tech/sky130_hs.toml "$out" | grep -c '^>')" -eq 2 ] || { echo "tiny_counts: $out does not differ in exactly two lines"; exit 1; }
grep -q '^extra_sites = 0 ' "$out" && grep -q '^tries = 1 ' "$out"
echo "tiny_counts: $out (route.extra_sites = 0, route.tries = 1)"
