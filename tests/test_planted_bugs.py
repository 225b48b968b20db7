"""Planted bugs live in the tests, not in the product (tests/planted.py).

A text scan of the product (tool/, char/, verify/, usecases/, lib/, reports/, the Makefiles):
no file declares a switch that plants a bug (today's names: a deny list), no argparse help
and no Make comment speaks of a negative test, no report carries a negative test's verdict.
And every file under tests/patches/ says in its first lines that it is a deliberate test bug.
Each scan has its own negative: a scratch tree or patch folder with one planted item, which
must be found."""
import re
import subprocess
from pathlib import Path

import pytest

import planted

ROOT = planted.ROOT
PRODUCT = ["tool", "char", "verify", "usecases", "lib", "reports", "Makefile"]
TEXT_ENDINGS = {".py", ".cpp", ".hpp", ".h", ".tcl", ".mk", ".md", ".sh", ".txt", ".lef", ".lib", ".v", ".cdl",
                ".cell", ".sdc", ".json", ".rb", ""}

# the switches that planted bugs in the product before they became patches (the deny list)
DENY = [r"--rule\b", r"\brules?\.override", r"--cut\b", r"--ext-cut\b", r"\bCUT_WEIGHT\b", r"\bbypass_cascodes\b",
        r"--bypass\b", r"--swap\b", r"--swap-pins\b", r"--swap-cells\b", r"--si-swapped\b", r"--variant\b",
        r"--variant-cdl\b", r"--no-bias\b", r"--ext-neg\b", r"--ext-nobias\b", r"--neg-ramp\b", r"--neg-note\b",
        r"\bneg_fails\b", r"--load-scale\b", r"\bload_scale\b", r"\bnload\b", r"\bct\.alias\b", r"\bdef alias\b",
        r"layout_cut\b", r"layout_ab\b", r"layout_swapped\b", r"layout_m2\b", r"layout_nobias\b",
        r"tests/cases/(pd_si_iv_swapped|si_inv_f1_swapped|si_nor3_f1_nobranch|tdc_m2|tdc_ramp_neg)"]
# what a report may not say: a negative test's verdict is the test's to print
REPORT_WORDS = r"negative[- ](test|line|copy|variant|case)|swapped (copy|variant|detector)|cut (ring|strap)"


def product_files(root):
    root = Path(root)
    for top in PRODUCT:
        p = root / top
        files = [p] if p.is_file() else sorted(q for q in p.rglob("*") if q.is_file()) if p.is_dir() else []
        for f in files:
            if f.suffix in TEXT_ENDINGS and "__pycache__" not in f.parts:
                yield f


def argparse_helps(text):
    """The help texts of the add_argument calls in a Python file."""
    return re.findall(r"add_argument\((?:[^()]|\([^()]*\))*?help\s*=\s*(?:f?\"([^\"]*)\"|f?'([^']*)')", text, re.S)


def switch_finds(root):
    """Every line of the product that declares a planted-bug switch or speaks of a negative
    test where a user reads it (argparse help, a Make comment, a report): [(file, line, what)]."""
    out = []
    for f in product_files(root):
        text = f.read_text(errors="replace")
        rel = f.relative_to(root)
        for k, line in enumerate(text.splitlines(), 1):
            for pat in DENY:
                if re.search(pat, line):
                    out.append((str(rel), k, f"deny-listed {pat}"))
            if (f.suffix == ".mk" or f.name == "Makefile") and re.match(r"\s*#.*negative", line, re.I):
                out.append((str(rel), k, "Make comment on a negative test"))
            if rel.parts[0] == "reports" and re.search(REPORT_WORDS, line, re.I):
                out.append((str(rel), k, "a report carries a negative test"))
        if f.suffix == ".py":
            for h in argparse_helps(text):
                if "negative" in "".join(h).lower():
                    out.append((str(rel), 0, f"argparse help on a negative test: {''.join(h)!r}"))
    return out


def headerless(folder):
    """The files of a patch folder whose first lines do not say they are a deliberate test bug."""
    return sorted(p.name for p in Path(folder).iterdir() if p.is_file() and not planted.has_header(p))


def test_the_product_declares_no_planted_bug_switch():
    finds = switch_finds(ROOT)
    assert not finds, "\n".join(f"{f}:{k}: {w}" for f, k, w in finds)


def test_git_grep_finds_none_of_the_switches():
    """The issue's acceptance, as git itself sees the tracked files."""
    pats = ["--rule", "--cut", "--ext-cut", "CUT_WEIGHT", "bypass_cascodes", "--swap", "--si-swapped", "--variant",
            "--no-bias", "--ext-neg", "--ext-nobias", "--neg-ramp", "--neg-note", "neg_fails", "--load-scale", "nload"]
    args = [a for p in pats for a in ("-e", p)]
    r = subprocess.run(["git", "grep", "-n", "-F", *args, "--", "tool", "char", "verify", "usecases", "Makefile",
                        "*.mk"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode in (0, 1), r.stderr          # 1: nothing found; anything else: git failed
    assert r.stdout == "", r.stdout


@pytest.mark.parametrize("where,line", [
    ("usecases/x/assemble.py", 'ap.add_argument("--cut", default="")\n'),
    ("usecases/x/bench.py", 'ap.add_argument("--ext", help="a damaged copy (negative test)")\n'),
    ("usecases/x/x.mk", "# negative test: a copy with its strap cut\n"),
    ("Makefile", "# the Negative copy of the line\n"),
    ("char/cmos/c.py", "def arc(load, load_scale=1.0):\n"),
    ("reports/x.md", "The negative line fails the bound.\n"),
    ("tool/src/main.cpp", 'else if (a == "--rule") {\n'),
])
def test_a_planted_switch_in_a_scratch_product_is_found(tmp_path, where, line):
    """NEGATIVE: a scratch product tree, clean but for one line; the scan must find it."""
    for top in ("tool/src", "char/cmos", "usecases/x", "verify", "reports"):
        (tmp_path / top).mkdir(parents=True, exist_ok=True)
    (tmp_path / "usecases/x/ok.py").write_text('ap.add_argument("--ext", help="the extracted ring")\n')
    (tmp_path / "reports/ok.md").write_text("si_vi delays can be negative at slow input edges.\n")
    (tmp_path / "Makefile").write_text("# the library\nall:\n")
    assert switch_finds(tmp_path) == []
    f = tmp_path / where
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text((f.read_text() if f.exists() else "") + line)
    finds = switch_finds(tmp_path)
    assert len(finds) >= 1 and {w for w, _, _ in finds} == {where}, finds


def test_every_patch_says_it_is_a_deliberate_test_bug():
    files = sorted(p.name for p in planted.PATCHES.iterdir() if p.is_file())
    assert files, "tests/patches/ holds no planted bug"
    assert headerless(planted.PATCHES) == []


def test_a_patch_without_the_header_is_refused(tmp_path):
    """NEGATIVE: a fixture patch folder with one file lacking the header (and one with it on
    its 6th line, past the first lines); both are refused, the good one is not."""
    good = "# A deliberate test bug: x.\n# It breaks y; check z must fail.\n--- a/f\n+++ b/f\n"
    (tmp_path / "good.diff").write_text(good)
    (tmp_path / "bare.diff").write_text("--- a/f\n+++ b/f\n@@ -1 +1 @@\n-a\n+b\n")
    (tmp_path / "late.py").write_text("#\n#\n#\n#\n#\n# a deliberate test bug\n")
    assert headerless(tmp_path) == ["bare.diff", "late.py"]
    with pytest.raises(AssertionError, match="deliberate test bug"):
        planted.patch_file("bare.diff", tmp_path)
    assert planted.patch_file("good.diff", tmp_path) == tmp_path / "good.diff"


def test_copy_and_patch_changes_only_the_copy(tmp_path):
    """Every diff applies to a copy of the checkout's files, and the checkout is unchanged."""
    diffs = sorted(p.name for p in planted.PATCHES.glob("*.diff"))
    assert diffs
    before = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout
    for name in diffs:
        dst = planted.copy_and_patch(name, tmp_path / name)
        for rel in planted.files_of_diff(planted.PATCHES / name):
            assert (dst / rel).read_bytes() != (ROOT / rel).read_bytes(), f"{name}: {rel} unchanged in the copy"
    after = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    assert after == before


DAMAGED = re.compile(r"(^|/)(layout_(cut|ab|swapped|m2|nobias)|ext_(cut|ab|swapped|m2|nobias)|cells_swapped|variant)(/|$)"
                     r"|swapped|_nobias|_m2\.|_cut\.")


def damaged_variants(build):
    """Files under a build folder that look like a damaged variant (the folders and names the
    damaged layouts had when make built them), and PFD layouts that are not one and the same."""
    build = Path(build)
    found = sorted(str(p.relative_to(build)) for p in build.rglob("*")
                   if p.is_file() and DAMAGED.search(str(p.relative_to(build))))
    pfds = sorted(build.rglob("pfd.gds"))
    if len({p.read_bytes() for p in pfds}) > 1:
        found.append("pfd.gds: " + ", ".join(str(p.relative_to(build)) for p in pfds) + " differ")
    return found


def test_make_built_no_damaged_variant():
    """make's build folder holds no damaged variant: no cut ring, no swapped PFD or detector,
    no M2-resized or bias-less TDC line (the tests make theirs in their own folders)."""
    build = ROOT / "build"
    assert (build / "pd" / "layout" / "pfd.gds").is_file(), "make has not built the PFD"
    assert damaged_variants(build) == []


@pytest.mark.parametrize("rel", ["dco/layout_cut/si_dco_ring.gds", "pd/layout_ab/pfd.gds",
                                 "pd/cells_swapped/si_iv_swapped/si_iv_swapped.gds", "tdc/ext_nobias/si_tdc_line.spice",
                                 "tdc/variant/si_inv_f1_m2/si_inv_f1_m2.gds", "cells/pfd/pfd.gds"])
def test_a_damaged_variant_in_a_scratch_build_is_found(tmp_path, rel):
    """NEGATIVE: a scratch build folder with one PFD layout is clean; one more file that make
    used to build as a damaged variant (or a second, different pfd.gds) is found."""
    (tmp_path / "pd/layout").mkdir(parents=True)
    (tmp_path / "pd/layout/pfd.gds").write_bytes(b"pfd")
    (tmp_path / "dco/layout").mkdir(parents=True)
    (tmp_path / "dco/layout/si_dco_ring.gds").write_bytes(b"ring")
    assert damaged_variants(tmp_path) == []
    (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / rel).write_bytes(b"other")
    assert damaged_variants(tmp_path), rel
