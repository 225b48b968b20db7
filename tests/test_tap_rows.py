"""The tap-row check can fail: a tapless cell WITH devices (a copy of inv_x1 built
with `taps no`) is clean between tap cells in the row check_cells builds
(tap | CELL | tap, row-mirrored), and the same builder and the same batched kit DRC
report LU.a/LU.b when the tapless cells run on for more than 20 um from the taps,
or when the row has no tap at all.  (The library's own tapless cells, fill_*, have
no diffusion, so no latch-up rule can fire on them: this copy is the real test.)"""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, PY, ROOT, load_module, run_tool

pytestmark = pytest.mark.heavy  # a batched kit DRC and three kit LVS runs

check_cells = load_module(os.path.join(ROOT, "verify", "check_cells.py"), "check_cells_taprow")
LU_REACH_UM = 20   # rule LU.a/LU.b: every Activ within 20 um of a tie


def long_row_count():
    """How many tapless inverters make the long row: the middle ones ~3 um beyond the LU reach
    from either tap, whatever inv_x1's width (it was 1.92 um, the band model made it 1.44)."""
    import json
    w = json.load(open(os.path.join(BUILD, "cells", "inv_x1", "inv_x1.stats.json")))["width_um"]
    return int(2 * (LU_REACH_UM + 3) / w) + 1


def flatten_cell(gds, name, out):
    """A copy of the layout with cell `name` flattened into its parent.  A tapless cell's
    transistor bulks reach VDD/VSS only through the taps beside it, so in a hierarchical
    extraction the cell has two more pins than its CDL; flattened, the kit LVS sees
    whether the taps really tie its wells (the CDL's hierarchy is flattened to match)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    leaf = ly.cell(name)
    for li in ly.layer_indexes():               # its own pin texts would rename the top's nets
        for sh in [sh for sh in leaf.shapes(li).each() if sh.is_text()]:
            leaf.shapes(li).erase(sh)
    top = ly.top_cell()
    for inst in list(top.each_inst()):
        if ly.cell(inst.cell_index).name == name:
            inst.flatten()
    ly.delete_cell(ly.cell(name).cell_index())
    ly.write(str(out))
    return out


def finish(proc):
    out, err = proc.communicate()
    return proc.returncode, out, err


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    d = tmp_path_factory.mktemp("taprow")
    lib = d / "cells"
    (lib / "tap").mkdir(parents=True)
    shutil.copy(os.path.join(BUILD, "cells", "tap", "tap.gds"), lib / "tap")
    shutil.copy(os.path.join(ROOT, "cells", "tap", "tap.cdl"), lib / "tap")
    # the damaged copy: inv_x1 without its rail ties
    desc = open(os.path.join(ROOT, "cells", "inv_x1", "inv_x1.cell")).read()
    assert "\ntaps" not in desc
    cell = d / "inv_notap.cell"
    cell.write_text(desc.replace("cell inv_x1", "cell inv_notap") + "taps no\n")
    r = run_tool(str(cell), lib / "inv_notap")
    assert r.returncode == 0, r.stderr
    (lib / "inv_notap" / "inv_notap.cdl").write_text(
        open(os.path.join(ROOT, "cells", "inv_x1", "inv_x1.cdl")).read().replace("inv_x1", "inv_notap"))
    specs = {
        # exactly the spec check_cells gives a cell (no other device cell here: tap | CELL | tap)
        "short": check_cells.tap_row("inv_notap", ["inv_notap", "tap"], ["inv_notap"], "tap"),
        "long": ["tap"] + ["inv_notap"] * long_row_count() + ["tap"],
        "notap": ["inv_notap"] * 3,
    }
    batch = []
    for name, spec in specs.items():
        gds = d / name / f"{name}.gds"
        r = subprocess.run([PY, os.path.join(ROOT, "verify", "abut_array.py"), "--gds-dir", lib, "--cdl-dir", lib,
                            "--cells", ",".join(spec), "--row1", "reverse", "--out", gds, "--top", name],
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        batch += ["--cell", gds, name, d / name / "drc"]
    r = subprocess.run([PY, os.path.join(ROOT, "verify", "drc_batch.py"), "--work", d / "batch"] + batch,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr          # violations, not a tool error
    lvs = {name: subprocess.Popen([PY, os.path.join(ROOT, "verify", "lvs.py"), "--gds",
                                   flatten_cell(d / name / f"{name}.gds", "inv_notap", d / f"{name}_flat.gds"),
                                   "--cdl", d / name / f"{name}.cdl", "--top", name, "--out", d / name / "lvs"],
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
           for name in ("short", "notap")}
    # the batched LVS make runs on the cells (verify/lvs_batch.py): the tapless copy beside inv_x1
    lvs["batch"] = subprocess.Popen([PY, os.path.join(ROOT, "verify", "lvs_batch.py"), "--work", d / "lvs_batch",
                                     "--cell", os.path.join(BUILD, "cells", "inv_x1", "inv_x1.gds"),
                                     os.path.join(ROOT, "cells", "inv_x1", "inv_x1.cdl"), "inv_x1", d / "lvs_inv_x1",
                                     "--cell", lib / "inv_notap" / "inv_notap.gds", lib / "inv_notap" / "inv_notap.cdl",
                                     "inv_notap", d / "lvs_inv_notap"],
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return {"dir": d, "specs": specs, "lvs": {k: finish(p) for k, p in lvs.items()}}


def drc(rows, name):
    import json
    return json.load(open(rows["dir"] / name / "drc" / "drc.json"))


def test_tapless_cell_between_taps_is_clean(rows):
    assert rows["specs"]["short"] == ["tap", "inv_notap", "tap"]
    d = drc(rows, "short")
    assert d["total"] == 0, d["categories"]
    rc, out, err = rows["lvs"]["short"]
    assert rc == 0, out + err                  # the taps tie the tapless cell's wells to the rails


def test_tapless_cells_far_from_taps_break_latchup(rows):
    c = drc(rows, "long")["categories"]
    assert c.get("LU.a", 0) > 0 and c.get("LU.b", 0) > 0, c
    assert set(c) == {"LU.a", "LU.b"}, c         # only the latch-up rules: the row is otherwise clean


def test_tapless_row_without_taps_breaks_latchup(rows):
    c = drc(rows, "notap")["categories"]
    assert c.get("LU.a", 0) > 0 and c.get("LU.b", 0) > 0, c
    rc, out, err = rows["lvs"]["notap"]
    assert rc == 1 and "LVS MISMATCH notap" in out, out + err   # floating wells: the LVS sees it too


def test_tapless_cell_is_its_own_lvs_mismatch_in_a_batch(rows):
    """In one batched kit LVS run (verify/lvs_batch.py, as check_cells runs it) the tapless
    copy is a mismatch of its own: its bulks reach the gallery's one substrate and no rail
    of its own, while inv_x1 beside it (whose taps tie that substrate) still matches."""
    import json
    rc, out, err = rows["lvs"]["batch"]
    assert rc == 1, out + err
    got = {c: json.load(open(rows["dir"] / f"lvs_{c}" / "lvs.json")) for c in ("inv_x1", "inv_notap")}
    assert got["inv_x1"]["match"] is True and got["inv_notap"]["match"] is False, out
    assert got["inv_notap"]["mismatches"] and "1 mismatched (inv_notap)" in out, out


def test_check_cells_needs_the_tap_cell():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "verify", "check_cells.py"), "--cells", "inv_x1,buf_x1"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.strip().splitlines() == [
        "check_cells: error: --cells: the tap cell 'tap' is not among the cells"]


def test_check_cells_unreadable_input_is_one_line_exit_2():
    """A cell whose build output check_cells reads first (its stats.json) is missing: exit 2 and
    one line naming that file (it was a traceback with exit 1); no check is started."""
    r = subprocess.run([sys.executable, os.path.join(ROOT, "verify", "check_cells.py"), "--cells", "nosuchcell,tap"],
                       capture_output=True, text=True, timeout=60)
    stats = os.path.join(BUILD, "cells", "nosuchcell", "nosuchcell.stats.json")
    assert r.returncode == 2 and r.stderr.strip().splitlines() == [
        f"check_cells: error: {stats}: No such file or directory"], r.stderr
    assert r.stdout == "" and not os.path.exists(os.path.join(BUILD, "verify", "nosuchcell"))
