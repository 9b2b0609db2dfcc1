#!/usr/bin/env python3
"""Apply a deliberate-test-bug patch to a copy of the repo's folders: the one applier of every
damage case that plants a bug in a script or a test input (a planted bug is a patch the test
applies to a copy, never an option of the product).

    tests/patch_copy.py PATCH DEST FOLDER... [--link FOLDER...]
    import patch_copy; patch_copy.apply(patch, dest, folders, links)   (tests/ on sys.path)

Each FOLDER (a path inside the repo, e.g. `signoff` or `tests/cases/route`) is copied to
DEST/FOLDER (a copy already there is replaced; __pycache__ left out); each --link FOLDER becomes
a link DEST/FOLDER to the repo's own. Then PATCH is applied in DEST (patch -p1, no fuzz, no
reject files), so its paths are a/FOLDER/<file> b/FOLDER/<file>.
Refused, with a `FAIL patch_copy: PATCH: ...` line and exit 2 (nothing runs on a half-made copy):
  - a patch whose first line does not match FIRST_LINE (it must say it is a deliberate test bug);
  - a missing patch(1), a missing patch file or FOLDER;
  - a patch that does not apply, that names no file, or after which a file it names is unchanged.
Prints what it did: the folders copied and linked, the patch's first line, and the diff of
every file it changed against the repo's.
"""
import difflib
import filecmp
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The one rule for a test patch's first line.
FIRST_LINE = re.compile(r"^# Deliberate test bug: \S")
FIRST_LINE_FORM = "# Deliberate test bug: ..."


def _fail(patch, why):
    print(f"FAIL patch_copy: {patch}: {why}")
    return False


def first_line_ok(patch):
    """(True, line) when the patch's first line matches FIRST_LINE, else (False, line)."""
    lines = Path(patch).read_text().splitlines()
    first = lines[0] if lines else ""
    return bool(FIRST_LINE.match(first)), first


def apply(patch, dest, folders, links=()):
    """Copy each of folders (repo paths) into dest, link each of links, apply patch there.
    Returns True, or False after printing the FAIL line that says why."""
    patch, dest = Path(patch).resolve(), Path(dest).resolve()
    if not patch.is_file():
        return _fail(patch, "no such patch file")
    ok, first = first_line_ok(patch)
    if not ok:
        return _fail(patch, f"the first line is not `{FIRST_LINE_FORM}`: {first!r}")
    if shutil.which("patch") is None:
        return _fail(patch, "missing tool: patch")
    if dest == ROOT or dest in ROOT.parents:
        return _fail(patch, f"destination {dest} holds the repo itself")
    if not folders:
        return _fail(patch, "no folder to copy")
    for f in list(folders) + list(links):
        if not (ROOT / f).is_dir():
            return _fail(patch, f"no folder {f} in the repo")
    dest.mkdir(parents=True, exist_ok=True)
    for f in list(folders) + list(links):
        t = dest / f
        if t.is_symlink() or t.is_file():
            t.unlink()
        elif t.exists():
            shutil.rmtree(t)
        t.parent.mkdir(parents=True, exist_ok=True)
    for f in folders:
        shutil.copytree(ROOT / f, dest / f, symlinks=True, ignore=shutil.ignore_patterns("__pycache__"))
        print(f"PATCH_COPY copied {f}/ to {dest / f}")
    for f in links:
        (dest / f).symlink_to(ROOT / f)
    if links:
        print(f"PATCH_COPY linked to the repo's own in {dest}: {' '.join(links)}")
    named = [m.group(1) for m in re.finditer(r"^\+\+\+ [^/\s]+/(\S+)", patch.read_text(), re.M)]
    if not named:
        return _fail(patch, "names no file (no `+++ b/...` line)")
    r = subprocess.run(["patch", "-p1", "-F0", "--forward", "--batch", "--no-backup-if-mismatch",
                        "--reject-file=-", "-d", str(dest), "-i", str(patch)],
                       capture_output=True, text=True)
    for ln in (r.stdout + r.stderr).strip().splitlines():
        print(f"  | {ln}")
    if r.returncode != 0:
        return _fail(patch, f"does not apply to the copy of {' '.join(folders)} in {dest} (patch exit {r.returncode})")
    print(f"PATCH_COPY applied {patch}: {first}")
    for rel in named:
        orig, new = ROOT / rel, dest / rel
        if orig.is_file() and new.is_file() and filecmp.cmp(orig, new, shallow=False):
            return _fail(patch, f"{rel} is unchanged in the copy")
        a = orig.read_text().splitlines() if orig.is_file() else []
        b = new.read_text().splitlines() if new.is_file() else []
        for ln in difflib.unified_diff(a, b, f"repo/{rel}", f"copy/{rel}", n=0, lineterm=""):
            print(f"  PATCH_COPY {ln}")
    return True


def main(argv):
    if "--link" in argv:
        i = argv.index("--link")
        argv, links = argv[:i], argv[i + 1:]
    else:
        links = []
    if len(argv) < 3:
        print("FAIL patch_copy: usage: tests/patch_copy.py PATCH DEST FOLDER... [--link FOLDER...]")
        return 2
    return 0 if apply(argv[0], argv[1], argv[2:], links) else 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
