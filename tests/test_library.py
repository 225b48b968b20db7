"""Every library cell: clean in the kit's DRC and LVS, alone and in its array (a
tap row: each of its two row-mirrored rows is tap | ... | tap, the cell abutting a tap
on one side in each row, with device cells beside it), and solved to a proven-minimal width, the row
cells within the 5 s goal as z3's resource count (verify/bench.py: no verdict reads a time)."""
import json
import os

import pytest

from conftest import BUILD, ROOT, library_cells, load_module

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


def array_rows(cell):
    """{row: [cell names left to right]} of a cell's array, from its CDL (the instances
    X_r<row>c<col> that verify/abut_array.py writes from the placements)."""
    import re
    path = os.path.join(BUILD, "verify", cell, "array", f"{cell}_array.cdl")
    assert os.path.exists(path), f"{path} missing: run make"
    rows = {}
    for row, col, name in re.findall(r"^X_r(\d+)c(\d+) .* (\S+)$", open(path).read(), re.M):
        rows.setdefault(int(row), {})[int(col)] = name
    return {r: [cols[c] for c in sorted(cols)] for r, cols in rows.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_sits_between_tap_cells(cell):
    rows = array_rows(cell)
    assert sorted(rows) == [0, 1]
    r0, r1 = rows[0], rows[1]
    assert r0[0] == r0[-1] == "tap" and r1[0] == r1[-1] == "tap", rows
    # the cell itself beside the left tap in row 0 and the right tap in row 1
    assert r0[1] == cell and r1[-2] == cell and r1 == r0[::-1], rows
    devices = [c for c in r0 if load("cells", c, f"{c}.stats.json")["devices"]]
    assert devices, rows                      # the row's LVS compares devices
    assert load("verify", cell, "array", "lvs", "lvs.json")["layout_devices"] > 0


# The row cells' 5 s goal as a count, so that the verdict does not depend on the machine's
# load: z3's resource count (:rlimit-count, which the tool records for every z3 run) of the
# solve, the wiring and the proof together, at the rate verify/bench.py names and measures
# (85 M: 5 s at 17 M units/s). Slices: make bench, OPEN.md.
ROW_SOLVE_RLIMIT = load_module(os.path.join(ROOT, "verify", "bench.py"), "bench_goals").ROW_GOAL_COUNT


def solve_within_goal(stats):
    return int(stats["solve_rlimit"]) + int(stats["proof_rlimit"]) <= ROW_SOLVE_RLIMIT


def test_solve_goal_is_a_count_just_past_which_a_cell_fails():
    at = {"solve_rlimit": ROW_SOLVE_RLIMIT - 1000, "proof_rlimit": 1000}
    assert solve_within_goal(at)
    for past in ({"solve_rlimit": ROW_SOLVE_RLIMIT + 1, "proof_rlimit": 0},
                 {"solve_rlimit": ROW_SOLVE_RLIMIT, "proof_rlimit": 1}):
        assert not solve_within_goal(past), past
    with pytest.raises(KeyError):                 # a stats file without the counts is no pass
        solve_within_goal({"solve_s": 1.0, "proof_s": 0.1})


@pytest.mark.parametrize("cell", CELLS)
def test_width_is_proven_minimal_and_fast(cell):
    s = load("cells", cell, f"{cell}.stats.json")
    assert s["fixed_width"] or s["proven_minimal"]
    if s["class"] == "core":
        assert solve_within_goal(s), f"{cell}: z3 count {s['solve_rlimit'] + s['proof_rlimit']} > {ROW_SOLVE_RLIMIT}"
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
