"""Negative test of the pin-access check (issue 9): a pin moved off grid in the
solver's output (GDS shapes, pin label and LEF ports together) is caught, for a
row cell and for an SI slice (the demo block's macro): 0.1 um off the Metal2 grid
in x, and half a Metal1 pitch off its track in y (the move the block test also
routes in OpenROAD, tests/test_block.py)."""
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
