"""Negative test of the pin-access check: a pin moved off the Metal2 grid in
the solver's output is caught."""
import os
import re
import subprocess

import klayout.db as kdb

from conftest import BUILD, PY, ROOT


def test_pin_moved_off_grid_is_caught(tmp_path):
    cell = "inv_x1"
    gds, lef = f"{BUILD}/cells/{cell}/{cell}.gds", f"{BUILD}/cells/{cell}/{cell}.lef"
    check = [PY, f"{ROOT}/verify/pin_access.py", "--top", cell]
    ok = subprocess.run(check + ["--gds", gds, "--lef", lef], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    # move every Metal1 shape of pin Y (and its pin shapes and LEF ports) by 0.1 um in x
    text = open(lef).read()
    body = re.search(r"PIN Y\n(.*?)END Y\n", text, re.S).group(1)
    rects = [tuple(int(round(float(v) * 1000)) for v in m.groups())
             for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    moved = 0
    pin_region = kdb.Region([kdb.Box(*r) for r in rects])
    for layer in (ly.layer(8, 0), ly.layer(8, 2)):
        for s in list(top.shapes(layer).each()):
            if not kdb.Region(s.bbox()).interacting(pin_region).is_empty() and s.bbox() in [kdb.Box(*r) for r in rects]:
                s.transform(kdb.Trans(100, 0))
                moved += 1
    for s in top.shapes(ly.layer(8, 25)).each():
        if s.text.string == "Y":
            s.transform(kdb.Trans(100, 0))
    assert moved >= 2
    ly.write(str(tmp_path / f"{cell}.gds"))
    shifted = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                     lambda m: "RECT %.3f %s %.3f %s" % (float(m.group(1)) + 0.1, m.group(2), float(m.group(3)) + 0.1, m.group(4)),
                     body)
    (tmp_path / f"{cell}.lef").write_text(text.replace(body, shifted))
    bad = subprocess.run(check + ["--gds", str(tmp_path / f"{cell}.gds"), "--lef", str(tmp_path / f"{cell}.lef")],
                         capture_output=True, text=True)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert "Y:" in bad.stdout and "below 2: Y:" in bad.stdout
