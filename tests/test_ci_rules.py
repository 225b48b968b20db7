"""The CI rules themselves (the specification
(Budrift — what the library is and what it must prove), sections "The CI contract" and
"The open list"): nothing is skipped or marked xfail (shown on a scratch suite that carries
this folder's conftest.py, release/open_list.py and a scratch OPEN.md); a failing test that
OPEN.md lists as a miss is printed as MISS and does not fail the run, while a listed test
that passes, a failing test not listed, a listed miss that no test has and a list that
cannot be read fail it (serially and under pytest-xdist); a missing tool is an error, CI
stops at its time limit with one line, the open list (open figures and listed misses) is
printed at the end of every run, and `make release` refuses while that list holds a row
(exit 1), and stops with exit 2 when it cannot read an input: a list that is no text or
whose tables cannot be read, a build output missing (no build needed)."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, load_module, path_without

RELEASE = load_module(os.path.join(ROOT, "release", "release.py"), "release_script")
OPEN_LIST = load_module(os.path.join(ROOT, "release", "open_list.py"), "open_list_rules")
open_rows = RELEASE.open_rows

CONFTEST = os.path.join(ROOT, "tests", "conftest.py")
SCRATCH = "tests/test_scratch.py"   # the scratch suite's test file, by its pytest id


def scratch_open_list(misses=()):
    """A scratch OPEN.md: one open figure and the listed misses [(test id, reason)] under it."""
    return ("# Open list\n\n| figure | goal | measured now | where |\n|---|---|---|---|\n"
            "| scratch figure | met | not met | `tests/test_scratch.py` |\n\n"
            "## Listed misses\n\n| test | figure | reason |\n|---|---|---|\n"
            + "".join(f"| `{t}` | scratch figure | {r} |\n" for t, r in misses))


def scratch_suite(tmp_path, body, open_list=None):
    """tmp_path/tests: this folder's conftest.py and one test file; tmp_path stands for the
    checkout (the conftest finds preflight.sh, OPEN.md (default: no listed misses) and
    release/open_list.py one level up)."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "release").mkdir()
    shutil.copy(CONFTEST, tmp_path / "tests" / "conftest.py")
    shutil.copy(os.path.join(ROOT, "preflight.sh"), tmp_path / "preflight.sh")
    shutil.copy(os.path.join(ROOT, "release", "open_list.py"), tmp_path / "release" / "open_list.py")
    (tmp_path / "OPEN.md").write_text(scratch_open_list() if open_list is None else open_list)
    (tmp_path / "tests" / "test_scratch.py").write_text(body)


def run_pytest(tmp_path, env=None, args=()):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *args,
                           str(tmp_path / "tests")], capture_output=True, text=True, cwd=tmp_path, env=env)


def test_a_skipped_test_fails_the_run(tmp_path):
    scratch_suite(tmp_path, "import pytest\n"
                            "def test_skips(): pytest.skip('tool missing')\n"
                            "@pytest.mark.skipif(True, reason='r')\n"
                            "def test_marked(): pass\n"
                            "@pytest.mark.xfail(reason='figure not met')\n"
                            "def test_expected_to_fail(): assert False\n"
                            "@pytest.mark.xfail(reason='figure not met')\n"
                            "def test_unexpectedly_passes(): pass\n"
                            "def test_fine(): pass\n")
    p = run_pytest(tmp_path)
    assert p.returncode != 0, p.stdout
    assert "skipped, which this suite does not allow" in p.stdout
    assert "marked xfail, which this suite does not allow" in p.stdout
    assert sorted(ln.split(" - ")[0].split()[1] for ln in p.stdout.splitlines()
                  if ln.startswith(("FAILED ", "ERROR "))) == [
        f"{SCRATCH}::{t}" for t in ("test_expected_to_fail", "test_marked", "test_skips", "test_unexpectedly_passes")]
    assert " skipped" not in p.stdout.splitlines()[-1], p.stdout.splitlines()[-1]


def test_a_missing_tool_is_an_error(tmp_path):
    """PATH holds every tool but openroad: the run stops before any test, naming it."""
    scratch_suite(tmp_path, "def test_fine(): pass\n")
    env = dict(os.environ, PATH=path_without("openroad", tmp_path / "bin"))
    p = run_pytest(tmp_path, env)
    assert p.returncode != 0
    assert "openroad is not on PATH" in p.stdout + p.stderr, p.stdout + p.stderr
    assert "1 passed" not in p.stdout, p.stdout


LISTED_FAILS = ("def test_listed_fails(): assert 12 <= 8, 'scratch cell 12 sites vs 8'\n"
                "def test_fine(): pass\n")
SERIAL_AND_XDIST = pytest.mark.parametrize("args", [(), ("-n", "2")], ids=["serial", "xdist"])


def misses_of(p):
    return [ln for ln in p.stdout.splitlines() if ln.startswith("MISS ")]


@SERIAL_AND_XDIST
def test_a_failing_listed_test_is_a_miss_and_the_run_passes(tmp_path, args):
    """A failing test whose id OPEN.md lists: printed as MISS with its row (on the controller
    under pytest-xdist), and in the JUnit XML a passed case with its row as a property."""
    scratch_suite(tmp_path, LISTED_FAILS, scratch_open_list([(f"{SCRATCH}::test_listed_fails", "too wide")]))
    junit = tmp_path / "pytest.xml"
    p = run_pytest(tmp_path, args=(*args, f"--junitxml={junit}"))
    assert p.returncode == 0, p.stdout + p.stderr
    line = f"{SCRATCH}::test_listed_fails: scratch figure: too wide (fails: AssertionError: scratch cell 12 sites vs 8)"
    assert misses_of(p) == [f"MISS {line}"], p.stdout
    assert "1 passed, 1 missed" in p.stdout.splitlines()[-1], p.stdout
    import xml.etree.ElementTree as ET
    case = {c.get("name"): c for c in ET.parse(junit).iter("testcase")}["test_listed_fails"]
    assert case.find("failure") is None and case.find("error") is None and case.find("skipped") is None
    assert [(pr.get("name"), pr.get("value")) for pr in case.iter("property")] == [("listed miss", line)]


@SERIAL_AND_XDIST
def test_a_passing_listed_test_fails_the_run(tmp_path, args):
    scratch_suite(tmp_path, "def test_fine(): pass\n", scratch_open_list([(f"{SCRATCH}::test_fine", "too wide")]))
    p = run_pytest(tmp_path, args=args)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"{SCRATCH}::test_fine: listed in OPEN.md's listed misses but passes: remove its row" in p.stdout
    assert misses_of(p) == [] and "1 failed" in p.stdout.splitlines()[-1], p.stdout


@SERIAL_AND_XDIST
def test_a_failing_unlisted_test_fails_the_run(tmp_path, args):
    """Beside listed misses (still MISS), a failing test that is not listed fails the run: one
    whose id differs from a listed one only in its parameter too."""
    scratch_suite(tmp_path, LISTED_FAILS + "import pytest\n@pytest.mark.parametrize('n', [1, 2])\n"
                                           "def test_param(n): assert n == 0\n",
                  scratch_open_list([(f"{SCRATCH}::test_listed_fails", "too wide"),
                                     (f"{SCRATCH}::test_param[1]", "too slow")]))
    p = run_pytest(tmp_path, args=args)
    assert p.returncode == 1, p.stdout + p.stderr
    assert [ln.split(" - ")[0] for ln in p.stdout.splitlines() if ln.startswith("FAILED")] == \
        [f"FAILED {SCRATCH}::test_param[2]"], p.stdout
    assert [m.split(":")[2] for m in misses_of(p)] == ["test_listed_fails", "test_param[1]"], p.stdout
    assert "1 failed, 1 passed, 2 missed" in p.stdout.splitlines()[-1], p.stdout


@SERIAL_AND_XDIST
@pytest.mark.parametrize("stale", [f"{SCRATCH}::test_gone", f"{SCRATCH}::test_fine[1]", "tests/test_gone.py::test_fine"])
def test_a_listed_miss_that_no_test_has_is_an_error(tmp_path, args, stale):
    """A row whose test is gone (its name, its parameter or its file) stops the run with one line."""
    scratch_suite(tmp_path, "def test_fine(): pass\n", scratch_open_list([(stale, "too wide")]))
    p = run_pytest(tmp_path, args=args)
    assert p.returncode != 0 and "passed" not in p.stdout, p.stdout
    assert p.stderr.strip().splitlines() == [
        f"ERROR: budrift tests: {tmp_path}/OPEN.md: listed miss {stale} is no test of the suite: remove its row"], p.stderr


@pytest.mark.parametrize("select", [f"{SCRATCH}::test_fine", "-k test_fine"])
def test_a_listed_miss_outside_the_selection_is_no_error(tmp_path, select):
    """Running part of a file (a test id, -k): its listed misses are judged on every test of
    the file, so the ones not selected are not stale; the selected test passes."""
    scratch_suite(tmp_path, LISTED_FAILS, scratch_open_list([(f"{SCRATCH}::test_listed_fails", "too wide")]))
    args = select.split() if select.startswith("-k") else []
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *args,
           str(tmp_path / select) if not args else str(tmp_path / "tests")]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0 and "1 passed" in p.stdout.splitlines()[-1] and misses_of(p) == [], p.stdout + p.stderr


def test_a_listed_test_that_raises_is_no_miss(tmp_path):
    """A MISS is a check that ran and failed: a listed test that raises anything but an
    assertion (an input it cannot read) fails the run."""
    scratch_suite(tmp_path, "def test_listed_fails(): open('/nonexistent/result.json')\n",
                  scratch_open_list([(f"{SCRATCH}::test_listed_fails", "too wide")]))
    p = run_pytest(tmp_path)
    assert p.returncode == 1 and misses_of(p) == [], p.stdout
    assert "a MISS is a check that ran and failed: this one raised FileNotFoundError" in p.stdout, p.stdout


@pytest.mark.parametrize("open_list,error", [
    (None, "OPEN.md: No such file or directory"),
    ("| figure | goal | measured now | where |\n|---|---|---|---|\n", "0 '## Listed misses' tables"),
    (scratch_open_list([(f"{SCRATCH}::test_fine", "")]), "listed miss 1: empty reason"),
])
def test_an_open_list_that_cannot_be_read_is_an_error(tmp_path, open_list, error):
    """OPEN.md missing, without its listed-misses table, or a listed miss with an empty cell:
    the run stops with one line (a MISS needs its row)."""
    scratch_suite(tmp_path, "def test_fine(): pass\n", open_list)
    if open_list is None:
        (tmp_path / "OPEN.md").unlink()
    p = run_pytest(tmp_path)
    err = p.stderr.strip().splitlines()
    assert p.returncode != 0 and "passed" not in p.stdout, p.stdout
    assert len(err) == 1 and err[0].startswith(f"ERROR: budrift tests: {tmp_path}/OPEN.md: ") and error in err[0], err


@pytest.mark.parametrize("row,error", [
    ("| `tests/test_a.py::test_b` | scratch figure |", "a row of 2 cells under a header of 3"),
    ("| `tests/test_a.py::test_b` |  | r |", "listed miss 1: empty figure"),
    ("| tests/test_a.py::test_b | scratch figure | r |", "is no pytest id in backquotes"),
    ("| `tests/test_a.py` | scratch figure | r |", "is no pytest id in backquotes"),
    ("| `tests/test_a.py::test_b` | another figure | r |", "figure 'another figure' is no row of the open figures"),
    ("| `tests/test_a.py::test_b` | scratch figure | r |\n| `tests/test_a.py::test_b` | scratch figure | s |",
     "listed miss 2: tests/test_a.py::test_b listed twice"),
])
def test_a_listed_miss_row_that_cannot_be_read_is_an_error(row, error):
    with pytest.raises(OPEN_LIST.OpenListError, match=re.escape(error)):
        OPEN_LIST.listed_misses(scratch_open_list() + row + "\n")
    assert OPEN_LIST.listed_misses(scratch_open_list() + "| `tests/test_a.py::test_b[x-1]` | scratch figure | r |\n") \
        == {"tests/test_a.py::test_b[x-1]": ("scratch figure", "r")}


@pytest.mark.parametrize("text,error", [
    ("# Open list\n\nnothing open\n", "0 tables with the header | figure | goal | measured now | where |"),
    ("| figure | goal | measured now | where |\n| a | b | c | d |\n", "line 1: a table without its rule line"),
    ("| figure | goal | measured now | where |\n|---|---|---|---|\n| a | b | c |\n",
     "line 3: a row of 3 cells under a header of 4"),
])
def test_an_open_list_without_its_figures_table_is_an_error(text, error):
    """NEGATIVE: no open-figures table, one without its rule line or with a short row is an
    error, never an empty list (release.py's exit 2)."""
    with pytest.raises(OPEN_LIST.OpenListError, match=re.escape(error)):
        OPEN_LIST.open_rows(text)
    assert OPEN_LIST.open_rows("| figure | goal | measured now | where |\n|---|---|---|---|\n| a | b | c | d |\n") \
        == [["a", "b", "c", "d"]]


def test_open_figures_list_rows_are_complete():
    text = open(os.path.join(ROOT, "OPEN.md")).read()
    for r in open_rows(text):
        assert len(r) == 4 and all(r), f"OPEN.md: incomplete row {r}"
    OPEN_LIST.listed_misses(text)   # every listed miss complete, under an open figure


def fake_make(tmp_path, body):
    """A `make` (and apt-get) on PATH that stand in for the real ones in .ci/run."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "make").write_text("#!/bin/bash\n" + body + "\n")
    (bin_dir / "make").chmod(0o755)
    # and an apt-get that installs nothing (tests/test_preflight.py covers the install)
    (bin_dir / "apt-get").write_text("#!/bin/bash\nexit 0\n")
    (bin_dir / "apt-get").chmod(0o755)
    return dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", BUDRIFT_CI_DIR=str(tmp_path / "ci"))


@pytest.mark.parametrize("limit", ["2", "0"], ids=["during make", "spent before make"])
def test_ci_run_past_the_limit_fails_with_one_clear_line(tmp_path, limit):
    """make test past the limit is stopped; so is a run whose install and preflight spent it."""
    env = fake_make(tmp_path, "sleep 30")
    env["BUDRIFT_CI_LIMIT_S"] = limit
    p = subprocess.run(["bash", os.path.join(ROOT, ".ci", "run")], capture_output=True, text=True, env=env,
                       timeout=60)
    assert p.returncode == 1, (p.returncode, p.stderr)
    assert p.stderr.strip().splitlines()[-1].startswith(f".ci/run: error: make test passed the {limit} s limit"), p.stderr
    assert "==== open list (OPEN.md): open figures, listed misses ====" in p.stdout


def test_ci_run_passes_make_tests_verdict_and_prints_the_open_list(tmp_path):
    for verdict in (0, 3):
        d = tmp_path / str(verdict)
        d.mkdir()
        env = fake_make(d, f"exit {verdict}")
        p = subprocess.run(["bash", os.path.join(ROOT, ".ci", "run")], capture_output=True, text=True, env=env,
                           timeout=60)
        assert p.returncode == verdict
        text = open(os.path.join(ROOT, "OPEN.md")).read()
        assert p.stdout.rstrip().endswith(text.rstrip())
        # the listed misses with the open figures
        assert OPEN_LIST.MISSES_HEADING in p.stdout.splitlines()
        assert all(f"| `{t}` |" in p.stdout for t in OPEN_LIST.listed_misses(text))


def test_release_refuses_while_figures_are_open(tmp_path):
    out = tmp_path / "budrift-0.1"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "release", "release.py"), "--open",
                        os.path.join(ROOT, "OPEN.md"), "--root", ROOT, "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and not out.exists() and not os.listdir(tmp_path)
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "no release while the list holds a row" in err[0], p.stderr
    text = open(os.path.join(ROOT, "OPEN.md")).read()
    assert f"{len(open_rows(text))} open figure(s) and {len(OPEN_LIST.listed_misses(text))} listed miss(es)" in err[0]


def test_release_refuses_while_a_listed_miss_is_open(tmp_path):
    """The open list emptied but for one figure and a listed miss under it: a refusal that
    counts the miss; the miss alone (its figure row gone) leaves a list that cannot be read,
    exit 2; both emptied, the release is made (test_release_with_an_empty_list_ships_every_cell)."""
    text = empty_open_list(tmp_path).read_text()
    rows = text.split("|---|---|---|---|\n")
    figure = "| tbuf row | 8 sites | 12 sites | `reports/cells.md` |\n"
    miss = "| `tests/test_row_width.py::test_band_cell_no_wider_than_the_kit[tbuf_c50f]` | tbuf row | 12 sites |\n"
    for name, body, rc, said in (("one", rows[0] + "|---|---|---|---|\n" + figure + rows[1] + miss, 1,
                                  "1 open figure(s) and 1 listed miss(es), first 'tbuf row': "
                                  "no release while the list holds a row"),
                                 ("alone", text + miss, 2, "listed miss 1: figure 'tbuf row' is no row of the open figures")):
        (tmp_path / name).mkdir()
        listed = tmp_path / name / "OPEN.md"
        listed.write_text(body)
        out = tmp_path / name / "rel" / "budrift-0.1"
        p = subprocess.run([sys.executable, os.path.join(ROOT, "release", "release.py"), "--open", str(listed),
                            "--root", ROOT, "--out", str(out)], capture_output=True, text=True)
        err = p.stderr.strip().splitlines()
        assert p.returncode == rc and len(err) == 1 and err[0] == f"release: error: {listed}: {said}", p.stderr
        assert not (tmp_path / name / "rel").exists()


def empty_open_list(tmp_path):
    """OPEN.md with both its tables emptied (their text, header and rule lines kept)."""
    kept, n = [], 0
    for ln in open(os.path.join(ROOT, "OPEN.md")).read().splitlines():
        n = n + 1 if ln.startswith("|") else 0
        if n <= 2:
            kept.append(ln)
    empty = tmp_path / "OPEN.md"
    empty.write_text("\n".join(kept) + "\n")
    assert open_rows(empty.read_text()) == [] and OPEN_LIST.listed_misses(empty.read_text()) == {}
    return empty


def release_cannot_judge(tmp_path, open_list, root, names):
    """release.py stops with exit 2 (not 1, a refusal), one line naming `names`, nothing written."""
    out = tmp_path / "rel" / "budrift-0.1"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "release", "release.py"), "--open", str(open_list),
                        "--root", str(root), "--out", str(out)], capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert len(err) == 1 and err[0].startswith("release: error: ") and names in err[0], p.stderr
    assert not out.exists() and not (out.parent.exists() and os.listdir(out.parent)), "something written"


def test_release_open_list_that_is_no_text_is_an_error_not_a_refusal(tmp_path):
    bad = tmp_path / "OPEN.md"
    bad.write_bytes(b"| figure |\xff\xfe\x00\x80")
    release_cannot_judge(tmp_path, bad, ROOT, f"{bad}: open-figures list is not a text file")


def test_release_missing_build_output_is_an_error_not_a_refusal(tmp_path):
    """A repository copy without its build folder: the first cell's layout is missing."""
    root = tmp_path / "root"
    shutil.copytree(os.path.join(ROOT, "cells"), root / "cells")
    (root / "char" / "si").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "char", "si", "cells.py"), root / "char" / "si" / "cells.py")
    first = RELEASE.library_cells(str(root))[0]
    release_cannot_judge(tmp_path, empty_open_list(tmp_path), root,
                         f"{root}/build/cells/{first}/{first}.gds: missing (run make first)")


def test_release_with_an_empty_list_ships_every_cell(tmp_path):
    empty = empty_open_list(tmp_path)
    out = tmp_path / "rel" / "budrift-0.1"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "release", "release.py"), "--open", str(empty),
                        "--root", ROOT, "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(out / "gds" / "budrift.gds"))
    cells = RELEASE.library_cells(ROOT)
    assert {c.name for c in ly.each_cell()} >= set(cells)
    for c in cells:
        assert (out / "datasheets" / f"{c}.pdf").stat().st_size > 10000, c
        assert f"| {c} |" in (out / "README.md").read_text(), c
    for f in ("lef/budrift.lef", "lib/budrift_ss.lib", "lib/budrift_si_ss.lib", "verilog/budrift_si.v",
              "cdl/budrift.cdl", "reports/dco.md", "reports/block.md"):
        src = os.path.join(ROOT, f if f.startswith("reports/") else "lib/" + f)
        assert (out / f).read_bytes() == open(src, "rb").read(), f


def test_release_gds_refuses_an_assembled_cell_with_a_differing_library_cell(tmp_path):
    """NEGATIVE: an assembled cell whose copy of a library cell differs from that cell (a shape
    moved) stops the release's GDS (one error naming the copy); an identical copy is folded."""
    import klayout.db as kdb
    root = tmp_path / "root"
    (root / "usecases").mkdir(parents=True)
    os.symlink(os.path.join(ROOT, "usecases", "block"), root / "usecases" / "block")
    src = os.path.join(BUILD, "cells", "inv_x1", "inv_x1.gds")
    (root / "build" / "cells" / "inv_x1").mkdir(parents=True)
    shutil.copy(src, root / "build" / "cells" / "inv_x1" / "inv_x1.gds")

    def stage(name, damage):
        ly = kdb.Layout()
        ly.read(src)
        inv = ly.cell("inv_x1")
        if damage:
            li = ly.layer(8, 0)
            first = next(iter(inv.shapes(li).each()))
            inv.shapes(li).transform(first, kdb.Trans(5, 0))
        top = ly.create_cell(name)
        top.insert(kdb.CellInstArray(inv.cell_index(), kdb.Trans(0, 0)))
        (root / "build" / "cells" / name).mkdir(parents=True)
        ly.write(str(root / "build" / "cells" / name / f"{name}.gds"))
    stage("good_stage", False)
    stage("bad_stage", True)
    RELEASE.merge_gds(str(root), ["inv_x1", "good_stage"], str(tmp_path / "ok.gds"))
    ly = kdb.Layout()
    ly.read(str(tmp_path / "ok.gds"))
    assert sorted(c.name for c in ly.each_cell()) == ["good_stage", "inv_x1"]
    with pytest.raises(RELEASE.ReleaseError, match=r"inv_x1\$1 differs from the library cell inv_x1"):
        RELEASE.merge_gds(str(root), ["inv_x1", "bad_stage"], str(tmp_path / "bad.gds"))
    assert not (tmp_path / "bad.gds").exists()
