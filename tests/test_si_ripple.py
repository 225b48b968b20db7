"""Issue 3: the char/si benches on the extracted SI cells ran (make built
build/char_si/ext/results.json), their numbers are finite, the SI rings oscillate,
and the ripple bench (SI ring beside sg13g2_inv_1 ring, one run) ran at equal frequency."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, stand_in

sys.path.append(os.path.join(ROOT, "char", "si"))
import levels  # noqa: E402  (the SI logic levels, one definition)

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


@pytest.mark.parametrize("cell", ["si_inv_f1", "si_inv_f1c"])
def test_ripple_bench(res, cell):
    rp = res["ripple"][cell]
    si, cm = rp["si"], rp["cmos"]
    assert si is not None, f"{cell}: SI ring did not oscillate in the ripple bench"
    assert cm is not None, f"{cell}: CMOS ring did not oscillate in the ripple bench"
    assert si["nper"] >= 2 and cm["nper"] >= 2
    assert finite(si, ["f", "iavg", "ipp"]) and finite(cm, ["f", "iavg", "ipp"])
    assert si["ipp"] > 0 and cm["ipp"] > 0 and math.isfinite(cm["ipp"] / si["ipp"])
    assert abs(cm["f"] / si["f"] - 1) < 0.05, f"{cell}: rings not tuned to equal frequency"


def ring_reaches_levels(g):
    return g["ihi"] > levels.HI_I and g["ilo"] < levels.LO_I


def test_ring_level_check_itself():
    """The ring check fails a ring whose current peaks at 0.6 I (above I/2, the old bound)
    or bottoms out at 0.3 I."""
    i = levels.I0
    assert ring_reaches_levels(dict(ihi=1.05 * i, ilo=-0.1 * i))
    assert not ring_reaches_levels(dict(ihi=0.6 * i, ilo=-0.1 * i))
    assert not ring_reaches_levels(dict(ihi=1.05 * i, ilo=0.3 * i))


def test_every_si_ring_oscillates(res):
    """Every 11-stage ring oscillates at every corner and the current carried between two
    stages reaches both SI logic levels (char/si/levels.py: above 0.7 I and below 0.2 I)."""
    for key, r in res["cells"].items():
        g = r["ring"]
        assert g is not None, f"{key}: 11-stage ring does not oscillate"
        assert finite(g, ["f", "tpd", "iavg", "ipp", "vmin", "vmax", "ilo", "ihi"])
        assert ring_reaches_levels(g), \
            f"{key}: ring current {g['ilo'] * 1e6:.2f}..{g['ihi'] * 1e6:.2f} uA misses the levels ({levels.text()})"


def test_report_written(res):
    txt = (Path(ROOT) / "reports" / "si_cells.md").read_text()
    assert "extracted" in txt and "| si_inv_f3 | ss27 |" in txt


@pytest.mark.parametrize("drop", [None, "si", "cmos"])
def test_cells_report_without_a_ripple_ring_is_an_error(tmp_path, drop):
    """reports/si_cells.md's writer on build's ring results (written), and with the SI or the CMOS
    ring of a ripple bench missing (not None, its measured no-oscillation): exit 2, one line, no
    report.  Before, a missing ring read as one that did not oscillate."""
    res = json.loads(RES.read_text())
    if drop:
        del res["ripple"]["si_inv_f1c"][drop]
    js, out = tmp_path / "results.json", tmp_path / "si_cells.md"
    js.write_text(json.dumps(res))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "report.py"), "cells", "--results", str(js),
                        "--out", str(out)], capture_output=True, text=True, timeout=120)
    err = p.stderr.strip().splitlines()
    if drop is None:
        assert p.returncode == 0 and out.exists(), err
        return
    assert p.returncode == 2 and err == [f"report.py: error: {js}: not a cells results file (KeyError: '{drop}')"], err
    assert not out.exists()


@pytest.mark.parametrize("rc", [1, 0])
def test_kpex_check_without_an_extraction_is_an_error(tmp_path, rc):
    """char/si/kpex_check.py (`make kpex-check`) with a stand-in kpex that fails, or exits 0 without
    writing its netlist: no extraction to compare, exit 2 and one line (before: exit 1, a miss)."""
    env = stand_in(tmp_path, "kpex", f"echo 'kpex: no license for the moon'; exit {rc}")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "kpex_check.py"), "--kpex",
                        str(tmp_path / "bin" / "kpex"), "--cell", "si_inv_f1", "--gds", str(tmp_path / "x.gds"),
                        "--magic", str(tmp_path / "x.spice"), "--out", str(tmp_path / "out"), "--report",
                        str(tmp_path / "r.md")], capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and err == [f"kpex_check.py: error: {tmp_path / 'out' / 'kpex.log'}: kpex failed (exit {rc})"], \
        (p.returncode, err)
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("ngspice,said", [
    ("exit 1", "ngspice exited 1 in "),
    ("exit 0", ": the ring did not oscillate (no ripple to budget)"),
], ids=["ngspice-exit-1", "flat-ring"])
def test_ripple_budget_that_cannot_budget_is_an_error(tmp_path, ngspice, said):
    """char/si/ripple_budget.py (`make si-ripple-budget`) on build's extraction with a stand-in ngspice
    that writes a flat ring's data and exits 1, or 0: exit 2, one line, no report (before: a
    traceback, exit 1)."""
    data = "".join(f"{k * 1e-10:.4e} 0 {k * 1e-10:.4e} 0.6 {k * 1e-10:.4e} 0\\n" for k in range(50))
    env = stand_in(tmp_path, "ngspice", f"printf '{data}' > data.txt; {ngspice}", dict(os.environ, PDK="ihp-sg13g2"))
    rep = tmp_path / "budget.md"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "ripple_budget.py"), "--extract",
                        os.path.join(BUILD, "extract"), "--out", str(tmp_path / "out"), "--json", str(tmp_path / "b.json"),
                        "--report", str(rep), "--jobs", "1"], capture_output=True, text=True, env=env, timeout=300)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("ripple_budget.py: error: ") and said in err[0], \
        (p.returncode, err)
    assert not rep.exists()
