"""Issue 3: the char/si benches on the extracted SI cells ran (make built
build/char_si/ext/results.json), their numbers are finite, the SI rings oscillate,
and the ripple bench (SI ring beside sg13g2_inv_1 ring, one run) ran at equal frequency."""
import json
import math
from pathlib import Path

import pytest

from conftest import BUILD, ROOT

RES = Path(BUILD) / "char_si" / "ext" / "results.json"
EXT = Path(BUILD) / "extract" / "si_inv_f1" / "si_inv_f1.spice"


@pytest.fixture(scope="module")
def res():
    if not RES.exists():
        pytest.fail(f"{RES} missing: `make` (reports/si_cells.md) must run before the tests")
    assert RES.stat().st_mtime >= EXT.stat().st_mtime, "results older than the extracted netlist: re-run make"
    return json.loads(RES.read_text())


def finite(d, keys):
    return all(isinstance(d[k], (int, float)) and math.isfinite(d[k]) for k in keys)


def test_ripple_bench(res):
    rp = res["ripple"]
    si, cm = rp["si"], rp["cmos"]
    assert si is not None, "SI ring did not oscillate in the ripple bench"
    assert cm is not None, "CMOS ring did not oscillate in the ripple bench"
    assert si["nper"] >= 2 and cm["nper"] >= 2
    assert finite(si, ["f", "iavg", "ipp"]) and finite(cm, ["f", "iavg", "ipp"])
    assert si["ipp"] > 0 and cm["ipp"] > 0 and math.isfinite(cm["ipp"] / si["ipp"])
    assert abs(cm["f"] / si["f"] - 1) < 0.05, "rings not tuned to equal frequency"


def test_every_si_ring_oscillates(res):
    for key, r in res["cells"].items():
        g = r["ring"]
        assert g is not None, f"{key}: 11-stage ring does not oscillate"
        assert finite(g, ["f", "tpd", "iavg", "ipp", "vmin", "vmax", "ilo", "ihi"])
        assert g["ihi"] - g["ilo"] > 0.5 * 20e-6, f"{key}: current swing below I/2"


def test_report_written(res):
    txt = (Path(ROOT) / "reports" / "si_cells.md").read_text()
    assert "extracted" in txt and "| si_inv_f3 | ss27 |" in txt
