#!/usr/bin/env bash
# Run an extract/ script from a patched copy of extract/: a planted bug lives in the test,
# never as an option of the product.
#   tests/cases/extract/patched_copy.sh PATCH DIR SCRIPT.py [args...]
# Empties DIR, copies extract/*.py and extract/*.toml into it, applies PATCH there
# (patch -p1, paths a/<file> b/<file>; the patch's first line must say it is a deliberate
# test bug), then runs DIR/SCRIPT.py with the repo's scripts/ on PYTHONPATH and exits with
# its status. A missing patch(1), a patch without that first line, or one that does not
# apply stops here with `FAIL patched_copy: ...` (exit 2) before anything runs.
set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
patch_file=$1 dir=$2 script=$3; shift 3
command -v patch >/dev/null 2>&1 || { echo "FAIL patched_copy: missing tool: patch"; exit 2; }
head -n 1 "$patch_file" | grep -q 'deliberate test bug' \
  || { echo "FAIL patched_copy: $patch_file: first line does not say it is a deliberate test bug"; exit 2; }
rm -rf "$dir" && mkdir -p "$dir" || exit 2
cp "$root"/extract/*.py "$root"/extract/*.toml "$dir"/ || exit 2
patch -s -p1 -d "$dir" < "$patch_file" \
  || { echo "FAIL patched_copy: $patch_file does not apply to extract/"; exit 2; }
echo "patched_copy: $(head -n 1 "$patch_file")"
PYTHONPATH="$root/scripts${PYTHONPATH:+:$PYTHONPATH}" exec "${PYTHON_EXE:-python3}" "$dir/$script" "$@"
