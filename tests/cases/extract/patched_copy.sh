#!/usr/bin/env bash
# Run an extract/ script from a patched copy of extract/: a planted bug lives in the test,
# never as an option of the product.
#   tests/cases/extract/patched_copy.sh PATCH DIR SCRIPT.py [args...]
# Empties DIR, makes DIR/extract a copy of extract/ with PATCH applied and DIR/scripts a link to
# the repo's scripts/ (tests/patch_copy.py, the one applier: PATCH's paths are
# a/extract/<file> b/extract/<file>, its first line `# Deliberate test bug: ...`), then runs
# DIR/extract/SCRIPT.py with the repo's scripts/ on PYTHONPATH and exits with its status. A patch
# the applier refuses stops here (its `FAIL patch_copy: ...` line, exit 2) before anything runs.
set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
patch_file=$1 dir=$2 script=$3; shift 3
py=${PYTHON_EXE:-python3}
rm -rf "$dir" || exit 2
"$py" "$root/tests/patch_copy.py" "$patch_file" "$dir" extract --link scripts || exit 2
PYTHONPATH="$root/scripts${PYTHONPATH:+:$PYTHONPATH}" exec "$py" "$dir/extract/$script" "$@"
