"""No cell of ours equals a kit cell by a KLayout XOR of Activ, GatPoly and Metal1
(verify/kit_xor.py, run by make), and the check finds a kit cell's geometry dropped
into a copy of one of ours (VSS or VDD rails aligned, mirrored, or cut into pieces),
while a copy that differs from the kit cell by one Metal1 shape is not equal."""
import json
import os
import re
import subprocess

import pytest

from conftest import BUILD, PY, ROOT, library_cells, load_module

CELLS = library_cells()
XOR = os.path.join(ROOT, "verify", "kit_xor.py")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
OURS, KIT = "inv_x2", "sg13g2_buf_1"          # both 1.92 um wide
kit_xor = load_module(XOR, "kit_xor_test")


def result():
    path = os.path.join(BUILD, "verify", "kit_xor.json")
    assert os.path.exists(path), f"{path} missing: run make"
    return json.load(open(path))


def kit_widths():
    """Widths (um) of the kit's cells, from its LEF (not from the GDS the script reads)."""
    return {round(float(w), 3) for w in re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY", open(KIT_LEF).read(), re.M)}


@pytest.mark.parametrize("cell", CELLS)
def test_no_cell_equals_a_kit_cell(cell):
    c = result()["cells"][cell]
    assert c["equal"] == [], c["equal"]
    if round(c["width_um"], 3) in kit_widths():
        assert c["kit_cells_compared"] > 0 and c["closest"]["xor_um2"] > 0, c
    else:
        assert c["closest"] is None


def pasted_copy(out_dir, name, rail, mirrored=False, pieces=1, drop_metal1_shape=False, our_rails=False):
    """A copy of OURS named `name` whose Activ/GatPoly/Metal1 inside the kit cell's box
    (its VSS or VDD rail on ours) are replaced by KIT's; everything else stays ours.
    our_rails: only the kit cell's inside is pasted, our own rails stay."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "cells", OURS, f"{OURS}.gds"))
    cell = ly.cell(OURS)
    cell.name = name
    kly = kdb.Layout()
    kly.read(KIT_GDS)
    kcell = kly.cell(KIT)
    w, kh, h = 1920, 3780, 5040
    dy = 0 if rail == "VSS" else h - kh
    t = kdb.Trans(kdb.Trans.M90, w, dy) if mirrored else kdb.Trans(0, False, 0, dy)
    clip = kdb.Region(kdb.Box(0, dy, w, dy + kh))
    layers = kit_xor.kit_layers()
    m1 = layers["Metal1.drawing"]
    our_bands = kit_xor.rail_bands(kdb.Region(cell.begin_shapes_rec(ly.layer(*m1))).merged(), kdb.Box(0, 0, w, h))
    kit_bands = kit_xor.rail_bands(kdb.Region(kcell.begin_shapes_rec(kly.find_layer(*m1))).merged(),
                                   kdb.Box(0, 0, w, kh)).transformed(t)
    for lname, (l, d) in layers.items():
        li = ly.layer(l, d)
        kit = kdb.Region(kcell.begin_shapes_rec(kly.find_layer(l, d))).transformed(t) & clip
        if drop_metal1_shape and lname == "Metal1.drawing":
            inner = [p for p in kit.each() if p.bbox().bottom > dy + 300]  # not a rail
            kit = kit - kdb.Region(inner[0])
        keep = kdb.Region(cell.shapes(li)) - clip
        if our_rails:
            kit = kit - kit_bands - our_bands
            keep = keep + (kdb.Region(cell.shapes(li)) & our_bands)
        cell.shapes(li).clear()
        cell.shapes(li).insert(keep)
        # the kit geometry in `pieces` vertical slices: shape boundaries must not matter
        step = w // pieces
        for k in range(pieces):
            cell.shapes(li).insert(kit & kdb.Region(kdb.Box(k * step, -1000, w if k == pieces - 1 else (k + 1) * step, h + 1000)))
    (out_dir / name).mkdir(parents=True)
    ly.write(str(out_dir / name / f"{name}.gds"))


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    d = tmp_path_factory.mktemp("kitxor")
    import shutil
    (d / "cells" / OURS).mkdir(parents=True)
    shutil.copy(os.path.join(BUILD, "cells", OURS, f"{OURS}.gds"), d / "cells" / OURS)
    pasted_copy(d / "cells", "paste_vss", "VSS")
    pasted_copy(d / "cells", "paste_vdd_mirrored_cut", "VDD", mirrored=True, pieces=5)
    pasted_copy(d / "cells", "paste_less_one_m1", "VSS", drop_metal1_shape=True)
    pasted_copy(d / "cells", "paste_inside_our_rails", "VSS", our_rails=True)
    names = [OURS, "paste_vss", "paste_vdd_mirrored_cut", "paste_less_one_m1", "paste_inside_our_rails"]
    r = subprocess.run([PY, XOR, "--gds-dir", d / "cells", "--cells", ",".join(names), "--out", d / "xor.json"],
                       capture_output=True, text=True)
    return r, json.load(open(d / "xor.json")) if (d / "xor.json").exists() else None


def test_kit_geometry_in_a_copy_is_found(damaged):
    r, res = damaged
    assert r.returncode == 1, r.stdout + r.stderr
    assert res["equal_cells"] == ["paste_inside_our_rails", "paste_vdd_mirrored_cut", "paste_vss"]
    eq = res["cells"]["paste_vss"]["equal"]
    assert {(e["kit"], e["rail"], e["mirrored"]) for e in eq} >= {(KIT, "VSS", False)}
    eq = res["cells"]["paste_vdd_mirrored_cut"]["equal"]
    assert {(e["kit"], e["rail"], e["mirrored"]) for e in eq} >= {(KIT, "VDD", True)}
    assert "XOR paste_vss: 8 kit cells 1.92 um wide, closest" in r.stdout and "EQUAL to sg13g2_buf_1" in r.stdout


def test_a_trivially_different_copy_is_not_equal(damaged):
    r, res = damaged
    c = res["cells"]["paste_less_one_m1"]
    assert c["equal"] == []
    k = c["closest"]                    # the kit cell it came from, differing by that one shape only
    assert (k["kit"], k["rail"], k["mirrored"]) == (KIT, "VSS", False)
    assert k["per_layer_um2"]["Activ.drawing"] == 0 and k["per_layer_um2"]["GatPoly.drawing"] == 0
    assert 0 < k["per_layer_um2"]["Metal1.drawing"] < 1.0
    assert res["cells"][OURS]["equal"] == [] and res["cells"][OURS]["closest"]["xor_um2"] > 1.0


def test_bad_input_one_line_no_json(tmp_path):
    out = tmp_path / "x.json"
    r = subprocess.run([PY, XOR, "--gds-dir", tmp_path, "--cells", "nosuch", "--out", out],
                       capture_output=True, text=True)
    assert r.returncode == 2 and not out.exists()
    assert r.stderr.strip().splitlines() == [f"kit_xor.py: error: {tmp_path}/nosuch/nosuch.gds: GDS file does not exist"]
