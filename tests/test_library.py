"""Every library cell: clean in the kit's DRC and LVS, alone and in its array,
and solved to a proven-minimal width within the 5 s goal."""
import json
import os

import pytest

from conftest import BUILD, ROOT, library_cells

CELLS = library_cells()


def load(*parts):
    path = os.path.join(BUILD, *parts)
    assert os.path.exists(path), f"{path} missing: run make"
    return json.load(open(path))


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean_alone_and_in_array(cell):
    assert load("verify", cell, "drc", "drc.json")["total"] == 0
    assert load("verify", cell, "array", "drc", "drc.json")["total"] == 0


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches_alone_and_in_array(cell):
    stats = load("cells", cell, f"{cell}.stats.json")
    if stats["devices"]:
        assert load("verify", cell, "lvs", "lvs.json")["match"] is True
    assert load("verify", cell, "array", "lvs", "lvs.json")["match"] is True


@pytest.mark.parametrize("cell", CELLS)
def test_width_is_proven_minimal_and_fast(cell):
    s = load("cells", cell, f"{cell}.stats.json")
    assert s["fixed_width"] or s["proven_minimal"]
    if s["class"] == "core":  # the 5 s goal of the row cells (slices: see make bench)
        assert float(s["solve_s"]) + float(s["proof_s"]) < 5.0
    assert float(s["width_um"]) == pytest.approx(s["sites"] * 0.48)
    assert float(s["height_um"]) == pytest.approx(5.04)


def test_report_lists_every_cell():
    text = open(os.path.join(ROOT, "reports", "cells.md")).read()
    for c in CELLS:
        assert f"| {c} |" in text


@pytest.mark.parametrize("cell", CELLS)
def test_every_logic_pin_has_two_on_grid_access_points(cell):
    res = load("verify", cell, "pin_access.json")
    assert res["ok"], res
    for pin, p in res["pins"].items():
        assert p["count"] >= 2, pin
