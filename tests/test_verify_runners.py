"""Tests of the verification runners in verify/ on the kit's own cells.

Run with the project venv:  .venv/bin/python -m pytest tests/test_verify_runners.py
Needs PDK_ROOT (kit), $PYTHON_EXE (default /opt/eda/bin/python3), klayout,
magic and ngspice on PATH.  All outputs go to pytest's tmp_path.
The slow kit runs (DRC ~14 s each) are started together in one session
fixture and run in parallel, so the whole file takes ~25-30 s.
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = pytest.mark.heavy  # twelve kit DRC/LVS runs on the kit's cells

REPO = Path(__file__).resolve().parent.parent
VERIFY = REPO / "verify"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"]

INV_CDL = """.SUBCKT sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
"""



def env():
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
    e.setdefault("PDK_ROOT", str(KIT.parent))
    return e


def runner(script, *args):
    return [sys.executable, str(VERIFY / script), *map(str, args)]


def kit_cdl(name):
    out, on = [], False
    for ln in KIT_CDL.read_text().splitlines():
        w = ln.split()
        if w[:2] == [".SUBCKT", name]:
            on = True
        if on:
            out.append(ln)
            if w and w[0] == ".ENDS":
                break
    return "\n".join(out) + "\n"


def extract_cell(name, path, mutate=None):
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    if mutate:
        mutate(ly, ly.cell(name))
    ly.write(str(path))


def move_output_m1_left(ly, cell):
    """Shift the inverter's Y Metal1 strip (and its pin) 0.10 um towards the
    A pin: Metal1 space 0.23 -> 0.13 um < M1.b 0.18 um."""
    moved = 0
    for ld in ((8, 0), (8, 2)):
        for sh in list(cell.shapes(ly.layer(*ld)).each()):
            if sh.is_box() and sh.box.left == 855:
                sh.box = sh.box.moved(-100, 0)
                moved += 1
    assert moved == 2


class Job:
    def __init__(self, cmd, out=None):
        self.cmd, self.out = cmd, out
        self.p = subprocess.Popen(cmd, env=env(), stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True)
        self._res = None

    def result(self):
        if self._res is None:
            so, se = self.p.communicate(timeout=300)
            self._res = (self.p.returncode, so, se)
        return self._res


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    d = tmp_path_factory.mktemp("verify")
    cells = d / "cells"
    for c in CELLS:
        (cells / c).mkdir(parents=True)
        extract_cell(c, cells / c / f"{c}.gds")
        (cells / c / f"{c}.cdl").write_text(kit_cdl(c))
    extract_cell("sg13g2_inv_1", d / "inv_m1_space.gds", move_output_m1_left)
    (d / "inv_ours.cdl").write_text(INV_CDL)
    (d / "inv_wrong_w.cdl").write_text(INV_CDL.replace("w=0.74u", "w=0.60u"))
    # array (fast, needed by the parallel jobs below)
    arr = d / "array" / "arr.gds"
    r = subprocess.run(runner("abut_array.py", "--gds-dir", cells, "--cdl-dir", cells,
                              "--cells", ",".join(CELLS), "--out", arr, "--top", "arr"),
                       env=env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    inv = cells / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    jobs = {
        "drc_good": Job(runner("drc.py", "--gds", inv, "--top", "sg13g2_inv_1", "--out", d / "drc_good"), d / "drc_good"),
        "drc_bad": Job(runner("drc.py", "--gds", d / "inv_m1_space.gds", "--top", "sg13g2_inv_1", "--out", d / "drc_bad"), d / "drc_bad"),
        "drc_array": Job(runner("drc.py", "--gds", arr, "--top", "arr", "--out", d / "drc_array"), d / "drc_array"),
        "lvs_good": Job(runner("lvs.py", "--gds", inv, "--cdl", d / "inv_ours.cdl", "--top", "sg13g2_inv_1", "--out", d / "lvs_good"), d / "lvs_good"),
        "lvs_bad": Job(runner("lvs.py", "--gds", inv, "--cdl", d / "inv_wrong_w.cdl", "--top", "sg13g2_inv_1", "--out", d / "lvs_bad"), d / "lvs_bad"),
        "lvs_array": Job(runner("lvs.py", "--gds", arr, "--cdl", arr.with_suffix(".cdl"), "--top", "arr", "--out", d / "lvs_array"), d / "lvs_array"),
    }
    yield {"dir": d, "cells": cells, "array": arr, "jobs": jobs}
    for j in jobs.values():
        if j.p.poll() is None:
            j.p.kill()


def assert_clean_error(rc, so, se, needle, out_dir):
    assert rc == 2, (rc, so, se)
    lines = [l for l in se.strip().splitlines() if l.strip()]
    assert len(lines) == 1, se
    assert needle in lines[0], lines[0]
    assert not Path(out_dir).exists(), "partial output left behind"
    assert not list(Path(out_dir).parent.glob(f".{Path(out_dir).name}.tmp-*")), "temp dir left behind"


# ---------------------------------------------------------------- DRC
def test_drc_kit_inverter_clean(work):
    rc, so, se = work["jobs"]["drc_good"].result()
    assert rc == 0, so + se
    r = json.loads((work["dir"] / "drc_good" / "drc.json").read_text())
    assert r["cell"] == "sg13g2_inv_1" and r["total"] == 0 and r["categories"] == {}
    assert "DRC CLEAN" in so


def test_drc_metal1_spacing_violation_is_reported(work):
    rc, so, se = work["jobs"]["drc_bad"].result()
    assert rc == 1, so + se
    r = json.loads((work["dir"] / "drc_bad" / "drc.json").read_text())
    assert r["categories"].get("M1.b", 0) > 0, r
    assert r["main"] > 0 and r["total"] == r["main"] + r["extra"]
    assert r["total"] == sum(r["categories"].values())
    assert "VIOLATIONS" in so


def test_drc_missing_gds(tmp_path):
    out = tmp_path / "o"
    r = subprocess.run(runner("drc.py", "--gds", tmp_path / "nope.gds", "--top", "x", "--out", out),
                       env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, str(tmp_path / "nope.gds"), out)


def test_drc_wrong_top_and_garbage(tmp_path, work):
    out = tmp_path / "o"
    inv = work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    r = subprocess.run(runner("drc.py", "--gds", inv, "--top", "nocell", "--out", out),
                       env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, "no cell named 'nocell'", out)
    junk = tmp_path / "junk.gds"
    junk.write_text("not a gds\n")
    r = subprocess.run(runner("drc.py", "--gds", junk, "--top", "x", "--out", out),
                       env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, str(junk), out)


def test_drc_klayout_crash_names_the_reason(tmp_path, work):
    """A KLayout that dies in a deck (as the kit's multi-threaded decks did on CI)
    must give one error line carrying KLayout's own reason, and no drc.json."""
    real = shutil.which("klayout")
    fake = tmp_path / "bin" / "klayout"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    f'case "$*" in *-v*) exec "{real}" "$@";; esac\n'
                    "echo 'ERROR: Signal number: 11'; exit 139\n")
    fake.chmod(0o755)
    e = env()
    e["PATH"] = f"{fake.parent}:{e['PATH']}"
    out = tmp_path / "o"
    inv = work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    r = subprocess.run(runner("drc.py", "--gds", inv, "--top", "sg13g2_inv_1", "--out", out),
                       env=e, capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, "Signal number: 11", out)


def _renamed(src, name, out, mutate=None):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    top.name = name
    if mutate:
        mutate(ly, top)
    ly.write(str(out))
    return out


def test_drc_batch_attributes_each_violation_to_its_layout(tmp_path, work):
    """One kit run for several layouts (verify/drc_batch.py): the clean ones stay clean,
    the inverter with its Metal1 moved (M1.b) and an array with a Metal1 sliver drawn in
    the ARRAY cell (between its instances) get their own violations -- the cells the
    array holds do not inherit the array's."""
    import klayout.db as kdb
    cells = work["cells"]
    bad = _renamed(work["dir"] / "inv_m1_space.gds", "inv_m1_space", tmp_path / "inv_m1_space.gds")

    def sliver(ly, top):
        top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, -2000, 100, -1900))    # 0.1 x 0.1 um: M1.a, M1.d
    arr = _renamed(work["array"], "arr_bad", tmp_path / "arr_bad.gds", sliver)
    cmd = runner("drc_batch.py", "--work", tmp_path / "w",
                 "--cell", cells / "sg13g2_inv_1" / "sg13g2_inv_1.gds", "sg13g2_inv_1", tmp_path / "o_inv",
                 "--cell", cells / "sg13g2_buf_1" / "sg13g2_buf_1.gds", "sg13g2_buf_1", tmp_path / "o_buf",
                 "--cell", bad, "inv_m1_space", tmp_path / "o_bad",
                 "--cell", arr, "arr_bad", tmp_path / "o_arr")
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    got = {n: json.loads((tmp_path / n / "drc.json").read_text()) for n in ("o_inv", "o_buf", "o_bad", "o_arr")}
    assert got["o_inv"]["total"] == 0 and got["o_buf"]["total"] == 0, got
    assert got["o_bad"]["categories"].get("M1.b", 0) > 0 and "M1.a" not in got["o_bad"]["categories"], got["o_bad"]
    assert got["o_arr"]["categories"].get("M1.a", 0) > 0 and "M1.b" not in got["o_arr"]["categories"], got["o_arr"]
    assert all(g["batch"]["layouts"] == 4 for g in got.values())
    assert (tmp_path / "w" / "gallery.gds").exists() and "DRC batch: 4 layouts" in r.stdout


def test_drc_batch_same_name_different_cell_is_an_error(tmp_path, work):
    """Two layouts whose cells share a name but not their content: one error line, exit 2,
    no drc.json anywhere."""
    cmd = runner("drc_batch.py", "--work", tmp_path / "w",
                 "--cell", work["array"], "arr", tmp_path / "o1",             # holds the kit's sg13g2_inv_1
                 "--cell", work["dir"] / "inv_m1_space.gds", "sg13g2_inv_1", tmp_path / "o2")
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1, r.stdout + r.stderr
    assert "cell 'sg13g2_inv_1' differs" in r.stderr, r.stderr
    assert not (tmp_path / "o1").exists() and not (tmp_path / "o2").exists() and not (tmp_path / "w").exists()



def test_drc_batch_rename_checks_cells_of_one_name_each_alone(tmp_path, work):
    """--rename (the use cases' batches: a line and its negative-test copy share cell names):
    the kit inverter, its copy of the same name with Metal1 moved (M1.b) and the array that
    holds the clean one go in one kit run; only the moved copy has violations, each drc.json
    and --logs line names the layout's own top, and a batch that fails writes its error line
    to every log and no drc.json."""
    inv = work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    outs = [tmp_path / o for o in ("o_inv", "o_bad", "o_arr")]
    cmd = runner("drc_batch.py", "--work", tmp_path / "w", "--rename", "--logs",
                 "--cell", inv, "sg13g2_inv_1", outs[0],
                 "--cell", work["dir"] / "inv_m1_space.gds", "sg13g2_inv_1", outs[1],
                 "--cell", work["array"], "arr", outs[2])
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    got = [json.loads((o / "drc.json").read_text()) for o in outs]
    assert [g["total"] == 0 for g in got] == [True, False, True], got
    assert got[1]["categories"].get("M1.b", 0) > 0 and [g["cell"] for g in got] == ["sg13g2_inv_1"] * 2 + ["arr"]
    logs = [Path(f"{o}.log").read_text().strip() for o in outs]
    assert [ln.split()[:3] for ln in logs] == [["DRC", "CLEAN", "sg13g2_inv_1:"], ["DRC", "VIOLATIONS", "sg13g2_inv_1:"],
                                               ["DRC", "CLEAN", "arr:"]], logs
    cmd[cmd.index(str(inv))] = str(tmp_path / "nope.gds")
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 2 and "nope.gds" in r.stderr, r.stdout + r.stderr
    assert all(Path(f"{o}.log").read_text().startswith("drc_batch.py: error:") for o in outs)

# ---------------------------------------------------------------- LVS
def test_lvs_kit_inverter_matches_our_cdl_style(work):
    rc, so, se = work["jobs"]["lvs_good"].result()
    assert rc == 0, so + se
    r = json.loads((work["dir"] / "lvs_good" / "lvs.json").read_text())
    assert r["match"] is True and r["layout_devices"] == 2 and r["schematic_devices"] == 2


def test_lvs_wrong_width_is_a_mismatch(work):
    rc, so, se = work["jobs"]["lvs_bad"].result()
    assert rc == 1, so + se
    r = json.loads((work["dir"] / "lvs_bad" / "lvs.json").read_text())
    assert r["match"] is False and r["status"] == "NoMatch"
    assert any(m["kind"] == "device-parameters" for m in r["mismatches"]), r["mismatches"]


def _relabel(**names):
    """Layout edit: every top-level text named a key gets the value as its name."""
    def mutate(ly, top):
        n = 0
        for li in ly.layer_indexes():
            for sh in top.shapes(li).each():
                if sh.is_text() and sh.text.string in names:
                    t = sh.text
                    t.string = names[t.string]
                    sh.text = t
                    n += 1
        assert n >= len(names)
    return mutate


def test_lvs_batch_reports_each_layout_alone(tmp_path, work):
    """One kit LVS run for several layouts (verify/lvs_batch.py): the kit inverter, buffer
    and the array (which holds both) match; an inverter whose CDL has a wrong width, one whose
    A label says B (no pin A) and one with its A and Y labels exchanged (the netlists agree,
    the pins are misnamed: the port check the kit deck makes on a single run's top) are each
    a mismatch of their own, as lvs.py finds them alone."""
    cells, d = work["cells"], work["dir"]
    inv, buf = (cells / c / f"{c}.gds" for c in ("sg13g2_inv_1", "sg13g2_buf_1"))
    wrong = _renamed(inv, "inv_w", tmp_path / "inv_w.gds")
    (tmp_path / "inv_w.cdl").write_text(INV_CDL.replace("sg13g2_inv_1", "inv_w").replace("w=0.74u", "w=0.60u"))
    bad = {"inv_lbl": _relabel(A="B"), "inv_swp": _relabel(A="Y", Y="A")}
    for name, edit in bad.items():
        _renamed(inv, name, tmp_path / f"{name}.gds", edit)
        (tmp_path / f"{name}.cdl").write_text(INV_CDL.replace("sg13g2_inv_1", name))
    arr = work["array"]
    cmd = runner("lvs_batch.py", "--work", tmp_path / "w",
                 "--cell", inv, cells / "sg13g2_inv_1" / "sg13g2_inv_1.cdl", "sg13g2_inv_1", tmp_path / "o_inv",
                 "--cell", wrong, tmp_path / "inv_w.cdl", "inv_w", tmp_path / "o_w",
                 "--cell", buf, cells / "sg13g2_buf_1" / "sg13g2_buf_1.cdl", "sg13g2_buf_1", tmp_path / "o_buf",
                 *[x for n in bad for x in ("--cell", tmp_path / f"{n}.gds", tmp_path / f"{n}.cdl", n, tmp_path / f"o_{n}")],
                 "--cell", arr, arr.with_suffix(".cdl"), "arr", tmp_path / "o_arr")
    alone = {n: subprocess.Popen(runner("lvs.py", "--gds", tmp_path / f"{n}.gds", "--cdl", tmp_path / f"{n}.cdl",
                                        "--top", n, "--out", tmp_path / f"a_{n}"), env=env(), stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True) for n in bad}
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    outs = ("o_inv", "o_w", "o_buf", "o_inv_lbl", "o_inv_swp", "o_arr")
    got = {n: json.loads((tmp_path / n / "lvs.json").read_text()) for n in outs}
    assert [n for n, g in got.items() if not g["match"]] == ["o_w", "o_inv_lbl", "o_inv_swp"], r.stdout
    assert any(m["kind"] == "device-parameters" for m in got["o_w"]["mismatches"]), got["o_w"]
    assert got["o_inv_lbl"]["status"] == "NoMatch" and {m["kind"] for m in got["o_inv_lbl"]["mismatches"]} == {"pin"}
    assert got["o_inv_swp"]["status"] == "Match", got["o_inv_swp"]          # the netlists agree ...
    assert [m["kind"] for m in got["o_inv_swp"]["mismatches"]] == ["top-level ports"]   # ... the pins are misnamed
    assert got["o_arr"]["layout_devices"] == got["o_arr"]["schematic_devices"] == 20
    assert got["o_inv"]["layout_devices"] == 2 and all(g["batch"]["layouts"] == 6 for g in got.values())
    assert "LVS batch: 6 layouts in one kit run, 3 mismatched (inv_w inv_lbl inv_swp)" in r.stdout
    for n, p in alone.items():
        so, se = p.communicate(timeout=300)
        assert p.returncode == 1 and f"LVS MISMATCH {n}" in so, so + se


def test_lvs_batch_same_name_different_subckt_is_an_error(tmp_path, work):
    """Two layouts whose CDLs hold different .SUBCKTs of one name: one error line, exit 2,
    no lvs.json anywhere."""
    inv = work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    cmd = runner("lvs_batch.py", "--work", tmp_path / "w",
                 "--cell", work["array"], work["array"].with_suffix(".cdl"), "arr", tmp_path / "o1",
                 "--cell", inv, work["dir"] / "inv_wrong_w.cdl", "sg13g2_inv_1", tmp_path / "o2")
    r = subprocess.run(cmd, env=env(), capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1, r.stdout + r.stderr
    assert ".SUBCKT sg13g2_inv_1 differs" in r.stderr, r.stderr
    assert not (tmp_path / "o1").exists() and not (tmp_path / "o2").exists() and not (tmp_path / "w").exists()



def test_lvs_batch_rename_compares_layouts_of_one_name_each_alone(tmp_path, work):
    """--rename: the kit inverter against its CDL, the same layout against the CDL of the same
    name with a wrong width, a copy of the same name with its A and Y labels exchanged (the
    use cases' A/B-swapped PFD) and the array that holds the inverter, in one kit run: the
    wrong width and the exchanged labels are each a mismatch of their own, the others match,
    and every lvs.json names its own cells (no gallery suffix)."""
    cells, d = work["cells"], work["dir"]
    inv, cdl = cells / "sg13g2_inv_1" / "sg13g2_inv_1.gds", cells / "sg13g2_inv_1" / "sg13g2_inv_1.cdl"
    swp = _renamed(inv, "sg13g2_inv_1", tmp_path / "inv_swp.gds", _relabel(A="Y", Y="A"))
    outs = [tmp_path / o for o in ("o_inv", "o_w", "o_swp", "o_arr")]
    r = subprocess.run(runner("lvs_batch.py", "--work", tmp_path / "w", "--rename", "--logs",
                              "--cell", inv, cdl, "sg13g2_inv_1", outs[0],
                              "--cell", inv, d / "inv_wrong_w.cdl", "sg13g2_inv_1", outs[1],
                              "--cell", swp, cdl, "sg13g2_inv_1", outs[2],
                              "--cell", work["array"], work["array"].with_suffix(".cdl"), "arr", outs[3]),
                       env=env(), capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    got = [json.loads((o / "lvs.json").read_text()) for o in outs]
    assert [g["match"] for g in got] == [True, False, False, True], r.stdout
    assert any(m["kind"] == "device-parameters" for m in got[1]["mismatches"]), got[1]
    assert [m["kind"] for m in got[2]["mismatches"]] == ["top-level ports"], got[2]
    assert got[3]["layout_devices"] == got[3]["schematic_devices"] == 20
    assert "__b" not in json.dumps(got), got
    assert [Path(f"{o}.log").read_text().split()[:3] for o in outs] == [
        ["LVS", "MATCH", "sg13g2_inv_1:"], ["LVS", "MISMATCH", "sg13g2_inv_1:"], ["LVS", "MISMATCH", "sg13g2_inv_1:"],
        ["LVS", "MATCH", "arr:"]]

def test_lvs_bad_inputs(tmp_path, work):
    out = tmp_path / "o"
    inv = work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds"
    r = subprocess.run(runner("lvs.py", "--gds", tmp_path / "nope.gds", "--cdl", work["dir"] / "inv_ours.cdl",
                              "--top", "sg13g2_inv_1", "--out", out), env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, str(tmp_path / "nope.gds"), out)
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT foo A B\n.ENDS\n")
    r = subprocess.run(runner("lvs.py", "--gds", inv, "--cdl", other, "--top", "sg13g2_inv_1", "--out", out),
                       env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, "no .SUBCKT sg13g2_inv_1", out)


# ---------------------------------------------------------------- array
def test_array_geometry_and_cdl(work):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(work["array"]))
    top = ly.cell("arr")
    insts = sorted(((i.trans.disp.y, i.trans.disp.x, i.trans.is_mirror(), ly.cell(i.cell_index).name)
                    for i in top.each_inst()))
    assert len(insts) == 6
    H = 3780  # kit cells
    row0 = [x for x in insts if x[0] == 0]
    row1 = [x for x in insts if x[0] == 2 * H]
    assert [n for *_, n in row0] == CELLS and not any(m for _, _, m, _ in row0)
    assert [n for *_, n in row1] == CELLS[1:] + CELLS[:1] and all(m for _, _, m, _ in row1)
    assert [x for _, x, _, _ in row0] == [0, 1440, 1440 + 1920]        # abutted by prBoundary
    cdl = work["array"].with_suffix(".cdl").read_text()
    assert ".SUBCKT arr VDD VSS" in cdl and "X_r1c2 r1c2_Y r1c2_A VDD VSS sg13g2_inv_1" in cdl


def test_array_drc_clean_and_lvs_match(work):
    rc, so, se = work["jobs"]["drc_array"].result()
    assert rc == 0, so + se
    rc, so, se = work["jobs"]["lvs_array"].result()
    assert rc == 0, so + se
    r = json.loads((work["dir"] / "lvs_array" / "lvs.json").read_text())
    assert r["match"] and r["layout_devices"] == 20


def test_array_missing_cell(tmp_path, work):
    out = tmp_path / "a" / "x.gds"
    r = subprocess.run(runner("abut_array.py", "--gds-dir", work["cells"], "--cdl-dir", work["cells"],
                              "--cells", "sg13g2_inv_1,nosuch,sg13g2_buf_1", "--out", out, "--top", "x"),
                       env=env(), capture_output=True, text=True)
    assert r.returncode == 2 and "nosuch.gds: GDS file does not exist" in r.stderr
    assert not out.exists() and not out.with_suffix(".cdl").exists()


# ---------------------------------------------------------------- extraction
@pytest.mark.parametrize("rc_mode", [False, True])
def test_extract_kit_inverter_simulates(tmp_path, work, rc_mode):
    cell = work["cells"] / "sg13g2_inv_1"
    out = tmp_path / "ext"
    args = ["--gds", cell / "sg13g2_inv_1.gds", "--top", "sg13g2_inv_1",
            "--cdl", work["dir"] / "inv_ours.cdl", "--out", out] + (["--rc"] if rc_mode else [])
    r = subprocess.run(runner("extract.py", *args), env=env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    sp = (out / "sg13g2_inv_1.spice").read_text()
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in sp          # CDL order, not Magic's
    devs = [l for l in sp.splitlines() if "sg13_lv_" in l]
    assert len(devs) == 2 and all(l.startswith("X") for l in devs)
    assert any(l.startswith("C") for l in sp.splitlines())
    if rc_mode:
        assert any(l.startswith("R") for l in sp.splitlines())
    sim = tmp_path / "sim"
    sim.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", sim / ".spiceinit")
    (sim / "tb.sp").write_text(f"""* extracted kit inverter, 5 fF, tt
.lib cornerMOSlv.lib mos_tt
.include {out / 'sg13g2_inv_1.spice'}
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 PULSE(0 1.2 100p 20p 20p 480p 1n)
XU y a vdd vss sg13g2_inv_1
CL y 0 5f
.tran 1p 1.2n
.meas tran tphl TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
.meas tran tplh TRIG v(a) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1
.end
""")
    s = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=sim, env=env(), capture_output=True, text=True, timeout=120)
    meas = {}
    for ln in (s.stdout + s.stderr).splitlines():
        w = ln.split()
        if len(w) >= 3 and w[0] in ("tphl", "tplh") and w[1] == "=":
            meas[w[0]] = float(w[2])
    assert set(meas) == {"tphl", "tplh"}, s.stdout[-2000:] + s.stderr[-2000:]
    for v in meas.values():
        assert 10e-12 < v < 80e-12, meas


def test_extract_rc_of_named_nets_only(tmp_path, work):
    """--rc --rc-nets Y: resistors on the net Y only (the TDC's STOPN skew uses this); without --rc
    the option is an error with nothing written."""
    cell = work["cells"] / "sg13g2_inv_1"
    args = ["--gds", cell / "sg13g2_inv_1.gds", "--top", "sg13g2_inv_1", "--cdl", work["dir"] / "inv_ours.cdl"]
    full, only = tmp_path / "full", tmp_path / "only"
    for out, extra in ((full, []), (only, ["--rc-nets", "Y"])):
        r = subprocess.run(runner("extract.py", *args, "--out", out, "--rc", *extra), env=env(), capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
    res = [[ln.split()[1:3] for ln in (o / "sg13g2_inv_1.spice").read_text().splitlines() if ln.startswith("R")]
           for o in (full, only)]
    assert res[1] and all(any(n.split(".")[0] == "Y" for n in ab) for ab in res[1]), res[1]
    assert len(res[0]) > len(res[1]), res           # the other nets had resistors in the full R+C
    out = tmp_path / "bad"
    r = subprocess.run(runner("extract.py", *args, "--out", out, "--rc-nets", "Y"), env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, "--rc-nets needs --rc", out)


def test_extract_missing_label_is_an_error(tmp_path, work):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(INV_CDL.replace("Y A VDD VSS\n", "Y A B VDD VSS\n", 1))
    out = tmp_path / "ext"
    r = subprocess.run(runner("extract.py", "--gds", work["cells"] / "sg13g2_inv_1" / "sg13g2_inv_1.gds",
                              "--top", "sg13g2_inv_1", "--cdl", cdl, "--out", out),
                       env=env(), capture_output=True, text=True)
    assert_clean_error(r.returncode, r.stdout, r.stderr, "CDL pin 'B'", out)


def test_drc_batch_top_level_item_goes_to_the_layout_at_its_position():
    """An item reported at the gallery top is attributed by the x of its geometry; one
    in a cell's context to every layout holding that cell."""
    sys.path.insert(0, str(VERIFY))
    import drc_batch as db
    placed, hier = {"a": (0, 10000), "b": (60000, 70000)}, {"a": {"a", "inv"}, "b": {"b", "inv"}}
    items = [("M1.a", db.TOP, "edge-pair: (61.5,1;61.5,1.1)|(61.6,1.1;61.6,1)"),
             ("M1.b", "inv", "edge-pair: (0.1,1;0.1,1.1)|(0.2,1.1;0.2,1)"),
             ("M2.a", "a", "polygon: (1,1;1,2;2,2;2,1)")]
    got = db.attribute(items, placed, hier, 0.001)
    assert got == {"a": {"M1.b": 1, "M2.a": 1}, "b": {"M1.a": 1, "M1.b": 1}}, got


# ------------------------------------------------- extraction: one order for the parasitics
def test_extract_parasitics_in_one_order():
    """Magic writes the same parasitics in another order from run to run, which moved the
    Liberty in its 5th-6th digit. Shuffled lines and swapped capacitor nodes give one text;
    a changed value or a dropped element does not (the order is canonical, nothing merged)."""
    import random
    sys.path.insert(0, str(VERIFY))
    import extract
    sub = [".subckt t A Y VDD VSS", "X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
           "X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"]
    par = ["C0 Y VDD 0.23264f", "C1 A VDD 0.19157f", "C2 Y A 0.10207f", "C3 Y VSS 0.18252f",
           "R0 Y.n0 Y 1.5", "R1 A A.t0 2.25", "C4 a_1_2# VSS 0.3f $ **FLOATING"]
    second = [".subckt u B", "C0 B VSS 0.1f", ".ends"]

    def canon(p):
        return extract.canonical_parasitics(["* head"] + sub + p + [".ends"] + second)
    want = canon(par)
    rnd = random.Random(1)
    for _ in range(5):
        shuffled = [" ".join([w[0], w[2], w[1], *w[3:]]) if rnd.random() < 0.5 else l
                    for l in par for w in [l.split()]]
        rnd.shuffle(shuffled)
        assert canon(shuffled) == want
    assert want[:4] == ["* head"] + sub and want[-3:] == second   # each .subckt keeps its own
    assert sum(1 for l in want if l[:1] in "CR") == len(par) + 1
    names = [l.split()[0] for l in want if l[:1] in "CR"]
    assert len(set(names[:-1])) == len(par)     # no element keeps a name another one gets
    assert canon(par[:-1]) != want
    assert canon([l.replace("0.10207f", "0.10208f") for l in par]) != want


# ------------------------------------------------- the checkers' exit policy (vcommon.cli)
@pytest.mark.parametrize("exc,line", [
    (lambda: RuntimeError("Stream has unknown format\n  in Layout.read"),
     "x: error: SUBJ: internal error RuntimeError: Stream has unknown format | in Layout.read"),
    (lambda: FileNotFoundError(2, "No such file or directory", "/no/such.json"),
     "x: error: /no/such.json: No such file or directory"),
    (lambda: UnicodeDecodeError("utf-8", b"\xff", 0, 1, "invalid start byte"),
     "x: error: SUBJ: internal error UnicodeDecodeError: 'utf-8' codec can't decode byte 0xff in position 0: "
     "invalid start byte"),
])
def test_cli_turns_any_error_into_one_line_and_exit_2(capsys, exc, line):
    """Whatever a checker's run raises ends as exit 2 and one stderr line (a multi-line
    message joined), never a traceback with exit 1 (which reads as a miss); a file it cannot
    read names itself; a verdict passes through."""
    sys.path.insert(0, str(VERIFY))
    import vcommon as vc

    def run(_):
        raise exc()
    with pytest.raises(SystemExit) as e:
        vc.cli("x", "SUBJ", run, None)
    assert e.value.code == 2
    assert capsys.readouterr().err.splitlines() == [line]
    assert vc.cli("x", "SUBJ", lambda _: 1, None) == 1


# a finished kit run's result of one layout, per batch runner (what its status line reads)
BATCH_RESULT = {"drc_batch": {"cell": "x", "categories": {}, "total": 0, "main": 0, "extra": 0, "seconds": 1.0},
                "lvs_batch": {"cell": "x", "match": True, "layout_devices": 2, "seconds": 1.0}}


@pytest.mark.parametrize("script", sorted(BATCH_RESULT))
def test_batch_log_it_cannot_write_is_one_line_exit_2(tmp_path, capsys, monkeypatch, script):
    """The batch runners write each layout's status line (--logs) after the kit run: a log they
    cannot write is exit 2 with one line, like any error of the run (a traceback with exit 1
    before), and the log keeps no earlier run's verdict. The kit run stands in (its result)."""
    sys.path.insert(0, str(VERIFY))
    import importlib
    mod = importlib.import_module(script)
    out = tmp_path / "x"
    monkeypatch.setattr(mod, "run", lambda args: ({str(out): BATCH_RESULT[script]}, 1.0))
    log = Path(f"{out}.log")
    log.write_text("DRC CLEAN x: main=0 extra=0 total=0 (1.0 s)\n")      # an earlier run's verdict
    Path(f"{log}.tmp").mkdir()                                           # where the new one is written
    cell = ["a.gds", "x", str(out)] if script == "drc_batch" else ["a.gds", "a.cdl", "x", str(out)]
    with pytest.raises(SystemExit) as e:
        mod.main(["--work", str(tmp_path / "work"), "--logs", "--cell", *cell])
    assert e.value.code == 2
    err = capsys.readouterr().err.splitlines()
    assert err == [f"{script}.py: error: {log}.tmp: Is a directory"], err
    assert not log.exists()
