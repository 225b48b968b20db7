"""Planted bugs: every file under tests/patches/ is a deliberate test bug that a test applies
to a copy in its own temporary folder; nothing in the checkout changes, and the product has
no option, flag or code path for it.

Two kinds, by their ending:
  NAME.diff  a unified diff of files of the tree (paths a/PATH and b/PATH from the repository
             root), applied with `git apply` to a copy of those files: source code, a `.cell`
             description, a CDL (`copy_and_patch`)
  NAME.py    a short klayout.db script that damages a copy of a built layout or netlist:
             `python NAME.py IN OUT [ARG ...]` (`damage`)
Their first lines say that they are a deliberate test bug, what they break and which check
must fail (HEADER; tests/test_planted_bugs.py refuses a file without it)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "patches"
PY = ROOT / ".venv" / "bin" / "python"
HEADER = "deliberate test bug"
HEADER_LINES = 5


def has_header(path):
    """The file's first HEADER_LINES lines say that it is a deliberate test bug."""
    with open(path, errors="replace") as f:
        head = [f.readline() for _ in range(HEADER_LINES)]
    return HEADER in "".join(head).lower()


def patch_file(name, folder=None):
    """tests/patches/NAME (or folder/NAME), which must exist and carry the header."""
    p = Path(folder or PATCHES) / name
    assert p.is_file(), f"no planted bug {p}"
    assert has_header(p), f"{p}: its first {HEADER_LINES} lines do not say '{HEADER}'"
    return p


def files_of_diff(path):
    """The repository paths a diff changes (its '+++ b/PATH' lines)."""
    names = re.findall(r"^\+\+\+ b/(\S+)", Path(path).read_text(), re.M)
    assert names, f"{path}: no '+++ b/PATH' line: not a unified diff of the tree"
    return names


def copy_tree(dst, *paths):
    """Copy files or folders of the checkout (paths relative to the root) into dst, keeping
    their relative paths (a tree the patched scripts can run in). Returns dst."""
    dst = Path(dst)
    for rel in paths:
        src, out = ROOT / rel, dst / rel
        out.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, out, dirs_exist_ok=True, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(src, out)
    return dst


def copy_and_patch(name, dst, *extra):
    """Copy the files the diff tests/patches/NAME changes (and the `extra` files or folders)
    from the checkout into dst, then apply the diff there with `git apply` (git, which the
    tests call anyway, outside any repository: dst's parents are not searched for one). A
    diff that no longer applies fails the test (it is never skipped). Returns dst as a Path."""
    p = patch_file(name)
    dst = copy_tree(dst, *extra, *files_of_diff(p))
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(dst).resolve().parent))
    r = subprocess.run(["git", "apply", "-p1", str(p)], cwd=dst, env=env, capture_output=True, text=True)
    assert r.returncode == 0, f"{name} does not apply to the checkout's files:\n{r.stdout}{r.stderr}"
    return dst


def damage(name, src, dst, *args):
    """Run the damaging script tests/patches/NAME on a copy: it reads src and writes dst
    (src is never written). Returns (dst as a Path, what the script printed)."""
    p = patch_file(name)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(PY), str(p), str(src), str(dst), *map(str, args)], capture_output=True, text=True,
                       env=dict(os.environ))
    assert r.returncode == 0 and Path(dst).exists(), f"{name} {src}: {r.stdout}{r.stderr}"
    return Path(dst), r.stdout
