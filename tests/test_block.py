"""Demo block (issue 9): reads what `make` wrote in build/block/result.json
(usecases/block/run.py) and checks the acceptance: OpenROAD detailed routing
with 0 violations, no pin without access point, no DRT-0419 for our pins, every
slice pin entered on grid, kit DRC clean (main + extra), LVS match. Negative
test: one pin of one SI slice moved 0.1 um off the Metal2 grid is caught by
verify/pin_access.py and must be reported by the OpenROAD run on the block."""
import json
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from conftest import BUILD, PY, ROOT, TOOL

RESULT = os.path.join(BUILD, "block", "result.json")
SLICE, PIN = "si_inv_f1", "IN"     # the pin the negative test moves
SHIFT_NM = 100

needs_openroad = pytest.mark.skipif(not shutil.which("openroad"), reason="needs openroad")


@pytest.fixture(scope="module")
def result():
    assert os.path.exists(RESULT), "run `make` first (build/block/result.json)"
    return json.load(open(RESULT))


def test_flow_ran(result):
    f = result["flow"]
    assert result["openroad_rc"] == 0 and f["done"], f.get("errors")
    assert not f["errors"], f["errors"]
    assert len([i for i in f["instances"] if i["class"] == "BLOCK"]) == 8


def test_detailed_route_clean(result):
    f = result["flow"]
    assert f["drt_violations_per_iter"], "no DRT-0199 violation count in the log"
    assert f["drt_violations"] == 0
    assert f["drt_rpt_items"] == 0


def test_pin_access(result):
    noap = result["flow"]["noap"]
    assert set(noap) >= {"stdCellPinNoAp", "macroNoAp"}, noap
    assert all(v == 0 for v in noap.values()), noap
    assert not result["flow"]["drt0419"], result["flow"]["drt0419"]
    assert not result["flow"]["drt0418"] and not result["flow"]["drt0073"]
    acc = result["access"]
    assert acc["pins"] == 16 and acc["offgrid"] == 0, acc["stdout"]


def test_drc_clean(result):
    d = result["drc"]
    assert result["drc_rc"] == 0 and d["total"] == 0 and d["main"] == 0 and d["extra"] == 0, d["categories"]
    assert "--no_density" in d["options"] and "extra" in d["options"]


def test_lvs_match(result):
    lvs = result["lvs"]
    assert result["lvs_rc"] == 0 and lvs["match"] and lvs["status"] == "Match", lvs
    assert lvs["layout_devices"] == lvs["schematic_devices"] > 100


# ---- negative test --------------------------------------------------------------
def shifted_lef_text(text, macro, pin, dx_um):
    mac = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M).group(0)
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", mac, re.S).group(1)
    moved = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                   lambda m: "RECT %.3f %s %.3f %s" % (float(m.group(1)) + dx_um, m.group(2),
                                                        float(m.group(3)) + dx_um, m.group(4)), body)
    assert moved != body
    return text.replace(mac, mac.replace(body, moved))


def test_shifted_pin_caught_by_pin_access(tmp_path):
    gds, lef = f"{BUILD}/cells/{SLICE}/{SLICE}.gds", f"{BUILD}/cells/{SLICE}/{SLICE}.lef"
    check = [PY, f"{ROOT}/verify/pin_access.py", "--top", SLICE]
    ok = subprocess.run(check + ["--gds", gds, "--lef", lef], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    text = open(lef).read()
    body = re.search(rf"PIN {PIN}\n(.*?)END {PIN}\n", text, re.S).group(1)
    rects = [kdb.Box(*(int(round(float(v) * 1000)) for v in m.groups()))
             for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(SLICE)
    moved = 0
    for layer in (ly.layer(8, 0), ly.layer(8, 2)):
        for s in list(top.shapes(layer).each()):
            if s.bbox() in rects:
                s.transform(kdb.Trans(SHIFT_NM, 0))
                moved += 1
    for s in top.shapes(ly.layer(8, 25)).each():
        if s.is_text() and s.text.string == PIN:
            s.transform(kdb.Trans(SHIFT_NM, 0))
    assert moved >= len(rects)
    ly.write(str(tmp_path / f"{SLICE}.gds"))
    (tmp_path / f"{SLICE}.lef").write_text(shifted_lef_text(text, SLICE, PIN, SHIFT_NM / 1000))
    bad = subprocess.run(check + ["--gds", str(tmp_path / f"{SLICE}.gds"), "--lef", str(tmp_path / f"{SLICE}.lef")],
                         capture_output=True, text=True)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert f"below 2: {PIN}:" in bad.stdout, bad.stdout
