"""Issue 4: SI logic and interface cells. Every cell passes its EXTRACTED truth table at
tt, ss and ff (make built build/si_logic/char/results.json); negative tests: a CDL with an
input left unconnected fails LVS, and the truth-table bench on a NOR3 whose input-C
branch is removed (tests/cases/si_nor3_f1_nobranch, generated and extracted here) fails."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, PY, ROOT, run_tool

RES = Path(BUILD) / "si_logic" / "char" / "results.json"
CELLS = ["si_nor2_f1", "si_nor3_f1", "si_nor2_f2", "si_nor3_f2", "si_latch_rs", "si_vi", "si_iv", "tbuf_c50f", "chain"]
ENV = dict(os.environ, PDK="ihp-sg13g2")


@pytest.fixture(scope="module")
def res():
    if not RES.exists():
        pytest.fail(f"{RES} missing: `make` (reports/si_logic.md) must run before the tests")
    return {(r["cell"], r["corner"]): r for r in json.loads(RES.read_text())}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", CELLS)
def test_truth_table(res, cell, corner):
    r = res.get((cell, corner))
    assert r is not None, f"{cell} at {corner} not benched"
    assert "rows" in r, r.get("error")
    bad = [x for x in r["rows"] if not x["pass"]]
    assert r["ok"] and not bad, f"{cell}@{corner}: failing rows {bad}"
    assert all(v is not None and v > 0 for v in r["arcs"].values()), f"{cell}@{corner}: arc without delay {r['arcs']}"


def test_results_newer_than_netlists():
    for c in CELLS[:-1]:
        ext = Path(BUILD) / "extract" / c / f"{c}.spice"
        assert ext.exists() and RES.stat().st_mtime >= ext.stat().st_mtime, f"{c}: results older than its netlist"


def test_lvs_rejects_unconnected_input(tmp_path):
    gds = Path(BUILD) / "cells" / "si_nor2_f1" / "si_nor2_f1.gds"
    cdl = (Path(ROOT) / "cells" / "si_nor2_f1" / "si_nor2_f1.cdl").read_text()
    # input B left unconnected: its mirror's gate goes to a floating net instead of B
    bad = re.sub(r"^(MNB1 OUT) B ", r"\1 nc_b ", cdl, flags=re.M)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    (tmp_path / "good.cdl").write_text(cdl)
    lvs = [PY, str(Path(ROOT) / "verify" / "lvs.py"), "--gds", str(gds), "--top", "si_nor2_f1"]
    good = subprocess.run(lvs + ["--cdl", str(tmp_path / "good.cdl"), "--out", str(tmp_path / "g")],
                          capture_output=True, text=True, env=ENV)
    assert good.returncode == 0 and "LVS MATCH" in good.stdout, good.stdout + good.stderr
    r = subprocess.run(lvs + ["--cdl", str(tmp_path / "bad.cdl"), "--out", str(tmp_path / "b")],
                       capture_output=True, text=True, env=ENV)
    assert r.returncode != 0 and "LVS MISMATCH" in r.stdout, r.stdout + r.stderr


def test_nor3_without_branch_fails_truth_table(tmp_path):
    case = Path(ROOT) / "tests" / "cases" / "si_nor3_f1_nobranch"
    name = "si_nor3_f1_nobranch"
    t = run_tool(str(case / f"{name}.cell"), tmp_path / "cell", "--no-prove", env=ENV)
    assert t.returncode == 0, t.stderr
    x = subprocess.run([PY, str(Path(ROOT) / "verify" / "extract.py"), "--gds", str(tmp_path / "cell" / f"{name}.gds"),
                        "--top", name, "--cdl", str(case / f"{name}.cdl"), "--out", str(tmp_path / "ext")],
                       capture_output=True, text=True, env=ENV)
    assert x.returncode == 0, x.stderr
    js = tmp_path / "res.json"
    b = subprocess.run([PY, str(Path(ROOT) / "char" / "si_logic" / "bench.py"), "--extract", str(Path(BUILD) / "extract"),
                        "--netlist", f"{name}={tmp_path / 'ext' / (name + '.spice')}", "--as", f"{name}=si_nor3_f1",
                        "--cells", name, "--corners", "tt", "--out", str(tmp_path / "bench"), "--json", str(js)],
                       capture_output=True, text=True, env=ENV)
    r = json.loads(js.read_text())[0]
    assert "rows" in r, r.get("error")
    assert b.returncode != 0 and not r["ok"], "the truth-table bench did not catch the removed branch"
    # exactly the rows where C alone is high fail (OUT stays high)
    failing = [tuple(x["in"]) for x in r["rows"] if not x["pass"]]
    assert failing == [(0, 0, 1)], failing
