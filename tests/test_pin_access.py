"""Negative test of the pin-access check (issue 9): a pin moved 0.1 um off the Metal2
grid in the solver's output (GDS shapes, pin label and LEF ports together) is caught,
for a row cell and for an SI slice (the demo block's macro)."""
import re
import subprocess

import klayout.db as kdb
import pytest

from conftest import BUILD, PY, ROOT

SHIFT_NM = 100


def shift_pin(cell, pin, dx_nm, out):
    """Copy cell's GDS and LEF into out with every shape of `pin` moved by dx_nm in x."""
    gds, lef = f"{BUILD}/cells/{cell}/{cell}.gds", f"{BUILD}/cells/{cell}/{cell}.lef"
    text = open(lef).read()
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    rects = [kdb.Box(*(int(round(float(v) * 1000)) for v in m.groups()))
             for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    moved = 0
    for layer in (ly.layer(8, 0), ly.layer(8, 2)):      # Metal1 drawing and pin
        for s in list(top.shapes(layer).each()):
            if s.bbox() in rects:
                s.transform(kdb.Trans(dx_nm, 0))
                moved += 1
    for s in top.shapes(ly.layer(8, 25)).each():          # Metal1 label
        if s.is_text() and s.text.string == pin:
            s.transform(kdb.Trans(dx_nm, 0))
    assert moved >= len(rects), f"{cell}.{pin}: moved {moved} of {len(rects)} pin shapes"
    ly.write(str(out / f"{cell}.gds"))
    shifted = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                     lambda m: "RECT %.3f %s %.3f %s" % (float(m.group(1)) + dx_nm / 1000, m.group(2),
                                                          float(m.group(3)) + dx_nm / 1000, m.group(4)), body)
    (out / f"{cell}.lef").write_text(text.replace(body, shifted))
    return out / f"{cell}.gds", out / f"{cell}.lef"


def pin_access(cell, gds, lef):
    return subprocess.run([PY, f"{ROOT}/verify/pin_access.py", "--top", cell, "--gds", str(gds), "--lef", str(lef)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("cell,pin", [("inv_x1", "Y"), ("si_inv_f1", "IN")])
def test_pin_moved_off_grid_is_caught(tmp_path, cell, pin):
    ok = pin_access(cell, f"{BUILD}/cells/{cell}/{cell}.gds", f"{BUILD}/cells/{cell}/{cell}.lef")
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = pin_access(cell, *shift_pin(cell, pin, SHIFT_NM, tmp_path))
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert f"below 2: {pin}:" in bad.stdout, bad.stdout
