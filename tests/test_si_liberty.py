"""Liberty of the SI slices: read by OpenSTA without errors, and its numbers are
the measurements make took on the extracted netlists."""
import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import BUILD, ROOT

CORNERS = ("tt", "ss", "ff")


@pytest.mark.skipif(not shutil.which("sta"), reason="needs OpenSTA")
def test_sta_reads_si_liberty_without_errors(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {ROOT}/lib/lib/budrift_si_{c}.lib\n" for c in CORNERS) +
                      "puts BUDRIFT-READ-OK\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert "BUDRIFT-READ-OK" in out and not re.search(r"\bError\b", out), out


@pytest.mark.parametrize("corner", CORNERS)
def test_si_liberty_delay_is_the_measured_ring_delay(corner):
    res = json.load(open(os.path.join(BUILD, "char_si", "ext", "results.json")))["cells"]
    text = open(os.path.join(ROOT, "lib", "lib", f"budrift_si_{corner}.lib")).read()
    for cell in ("si_inv_f1", "si_inv_f2", "si_inv_f3"):
        body = text[text.index(f"cell ({cell})"):]
        got = float(re.search(r'cell_rise \(scalar\) \{ values \("([\d.]+)"\)', body).group(1))
        assert got == pytest.approx(res[f"{cell}/{corner}"]["ring"]["tpd"] * 1e9, abs=1e-4)
