"""Negative test of the pin-access check (the specification
(Budrift — what the library is and what it must prove), use case 5: "Moving one pin
off-grid in the solver output must be caught"): a pin moved off grid in the
solver's output (GDS shapes, pin label and LEF ports together) is caught, for a
row cell and for an SI slice (the demo block's macro): 0.1 um off the Metal2 grid
in x, and half a Metal1 pitch off its track in y (the move the block test also
routes in OpenROAD, tests/test_block.py).

Exit codes (no build needed, on the kit's sg13g2_inv_1, whose input A offers one point: a
miss, exit 1): a layout that is no GDS and a kit rule JSON that is empty give exit 2, one
error line naming the file and no --out."""
import json
import os
import subprocess

import klayout.db as kdb
import pytest

from conftest import BUILD, PY, ROOT, load_module, shift_lef_pin, tech_pitch_nm

PIN_ACCESS = load_module(f"{ROOT}/verify/pin_access.py", "verify_pin_access")  # its LEF reader

SHIFT_NM = 100


def shift_pin(cell, pin, dx_nm, dy_nm, out):
    """Copy cell's GDS and LEF into out with every shape of `pin` moved by (dx, dy) nm."""
    gds, lef = f"{BUILD}/cells/{cell}/{cell}.gds", f"{BUILD}/cells/{cell}/{cell}.lef"
    text = open(lef).read()
    shifted = shift_lef_pin(text, cell, pin, dx_nm, dy_nm)
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    # the pin's GDS shapes are the Metal1 (drawing and pin) boxes equal to its LEF ports
    rects = {kdb.Box(*r) for r in PIN_ACCESS.lef_pins(lef, cell)[pin][2]}
    moved = 0
    for layer in (ly.layer(8, 0), ly.layer(8, 2)):
        for s in list(top.shapes(layer).each()):
            if s.bbox() in rects:
                s.transform(kdb.Trans(dx_nm, dy_nm))
                moved += 1
    for s in top.shapes(ly.layer(8, 25)).each():          # Metal1 label
        if s.is_text() and s.text.string == pin:
            s.transform(kdb.Trans(dx_nm, dy_nm))
    assert moved >= len(rects), f"{cell}.{pin}: moved {moved} of {len(rects)} pin shapes"
    ly.write(str(out / f"{cell}.gds"))
    (out / f"{cell}.lef").write_text(shifted)
    return out / f"{cell}.gds", out / f"{cell}.lef"


def pin_access(cell, gds, lef):
    return subprocess.run([PY, f"{ROOT}/verify/pin_access.py", "--top", cell, "--gds", str(gds), "--lef", str(lef)],
                          capture_output=True, text=True)


# a tall vertical strap (inv_x1.Y) still crosses Metal1 tracks after a y move; the
# slice's input bar sits on one track, and half a pitch takes it off
@pytest.mark.parametrize("cell,pin,axis", [("inv_x1", "Y", "x"), ("si_inv_f1", "IN", "x"), ("si_inv_f1", "IN", "y")])
def test_pin_moved_off_grid_is_caught(tmp_path, cell, pin, axis):
    dx, dy = (SHIFT_NM, 0) if axis == "x" else (0, tech_pitch_nm("Metal1") // 2)
    ok = pin_access(cell, f"{BUILD}/cells/{cell}/{cell}.gds", f"{BUILD}/cells/{cell}/{cell}.lef")
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = pin_access(cell, *shift_pin(cell, pin, dx, dy, tmp_path))
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert f"below 2: {pin}:" in bad.stdout, bad.stdout


# ------------------------------------------------------------------ exit codes
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_LEF = f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def kit_inv(tmp_path):
    """The kit's sg13g2_inv_1 alone in a GDS of its own."""
    src = kdb.Layout()
    src.read(f"{KIT}/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell("sg13g2_inv_1").copy_tree(src.cell("sg13g2_inv_1"))
    ly.write(str(tmp_path / "inv.gds"))
    return tmp_path / "inv.gds"


def pin_access_out(gds, out, env=None):
    return subprocess.run([PY, f"{ROOT}/verify/pin_access.py", "--top", "sg13g2_inv_1", "--gds", str(gds),
                           "--lef", KIT_LEF, "--out", str(out)], capture_output=True, text=True, env=env)


def assert_cannot_judge(r, out, names):
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert len(err) == 1 and err[0].startswith("pin_access: error: ") and names in err[0], r.stderr
    assert not out.exists() and not os.path.exists(f"{out}.tmp"), "output written"


def test_kit_inverter_is_a_miss(tmp_path):
    """The inputs of the error cases below, undamaged, are judged: A has one point, exit 1."""
    out = tmp_path / "pa.json"
    r = pin_access_out(kit_inv(tmp_path), out)
    assert r.returncode == 1 and "PIN ACCESS FAIL sg13g2_inv_1" in r.stdout and r.stderr == "", r.stdout + r.stderr
    assert json.load(open(out))["pins"]["A"]["count"] == 1


def test_garbled_gds_is_an_error_not_a_miss(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(kit_inv(tmp_path).read_bytes()[:40])           # a GDS cut after its header
    out = tmp_path / "pa.json"
    assert_cannot_judge(pin_access_out(junk, out), out, f"{junk}: unreadable layout")


def test_empty_rule_json_is_an_error_not_a_miss(tmp_path):
    """A kit whose rule JSON is empty (PDK_ROOT at a copy of the two files pin_access reads)."""
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    rules = kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    tech = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    for f in (rules, tech):
        f.parent.mkdir(parents=True)
    rules.write_text("")
    tech.write_text(open(f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read())
    out = tmp_path / "pa.json"
    r = pin_access_out(kit_inv(tmp_path), out, env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert_cannot_judge(r, out, f"{rules}: not the kit's rule JSON")
