"""Synthesized blocks on our library and on the kit's (issue 13; usecases/synth, make
builds build/synth/result.json and reports/synth.md).

- Every block routes with 0 detailed-route violations; ours passes the kit DRC
  (main + extra, density off) and LVS on its merged GDS.
- A sequential block is mapped exactly when the library has a flip-flop: until
  ours has one the flow records "no flip-flop in the library".
- BUDRIFT'S GOAL (OPEN.md's "sequential synthesized block on our library"): counter4
  routed on our library with 0 detailed-route violations, kit DRC clean and LVS matched;
  it fails while the library has no flip-flop, a miss that OPEN.md lists.
- BUDRIFT'S GOAL (usecases/synth/report.py's BOUND: the template's 1.33x row height over
  the kit's and room for the cells wider in sites; the specification
  (Budrift — what the library is and what it must prove) publishes the comparison without
  a bound): therm2bin on our full library within 1.5x the cell area of the same block on
  the kit's.
  NEGATIVE (tests/patches/synth_lib_inv_buf_nand2.py): a copy of our Liberty restricted
  to inv + buf + nand2 maps a larger block (the product's Yosys step on the copy), and
  the same check judges its ratio.
"""
import json
import os
import re
import sys

import pytest

import planted
from conftest import BUILD, ROOT, load_module

RESULT = os.path.join(BUILD, "synth", "result.json")
REPORT = load_module(os.path.join(ROOT, "usecases", "synth", "report.py"), "synth_report")
RUN = load_module(os.path.join(ROOT, "usecases", "synth", "run.py"), "synth_run")


@pytest.fixture(scope="module")
def res():
    if not os.path.exists(RESULT):
        pytest.fail(f"{RESULT} missing: `make` (reports/synth.md) must run before the tests")
    return json.load(open(RESULT))


def routed(res):
    return [r for r in res["runs"] if r["status"] == "routed"]


def test_every_design_on_both_libraries(res):
    assert {(r["design"], r["library"]) for r in res["runs"]} == \
        {(d, lib) for d in RUN.DESIGNS for lib in ("ours", "kit")}
    assert {r["design"] for r in routed(res) if r["library"] == "kit"} == set(RUN.DESIGNS)


def test_sequential_block_mapped_exactly_when_the_library_has_a_flip_flop(res):
    ours = RUN.lib_cells(os.path.join(ROOT, "lib", "lib", "budrift_tt.lib"))
    has_ff = any(c["ff"] for c in ours.values())
    r = REPORT.run_of(res, "counter4", "ours")
    assert r["status"] == ("routed" if has_ff else "no flip-flop in the library")
    kit = REPORT.run_of(res, "counter4", "kit")
    assert any(m.startswith("sg13g2_dfrbp") for m in kit["synth"]["by_type"])


def test_routed_blocks_have_no_drt_violations(res):
    for r in routed(res):
        p = r["pnr"]
        assert p["drt_violations"] == 0, f"{r['design']} on {r['library']}: {p['drt_violations']} DRT violations"
        assert p["wirelength_um"] > 0 and p["worst_delay_ns"] > 0
        assert abs(p["cell_area"] - r["synth"]["area"]) < 0.01 * r["synth"]["area"]


def test_our_routed_blocks_pass_kit_drc_and_lvs(res):
    ours = [r for r in routed(res) if r["library"] == "ours"]
    assert ours
    for r in ours:
        assert r["drc_rc"] == 0, f"{r['design']}: kit DRC {r['drc']}"
        assert r["lvs_rc"] == 0 and r["lvs"]["match"] is True, f"{r['design']}: kit LVS {r['lvs']}"


def test_counter4_on_our_library(res):
    """Budrift's goal: the sequential block routed, DRC and LVS clean, on our library."""
    r = REPORT.run_of(res, "counter4", "ours")
    assert r["status"] == "routed", f"counter4 on our library: {r['status']}"
    assert r["pnr"]["drt_violations"] == 0, f"counter4: {r['pnr']['drt_violations']} DRT violations"
    assert r["drc_rc"] == 0 and r["lvs_rc"] == 0 and r["lvs"]["match"] is True, \
        f"counter4: kit DRC {r['drc']}, LVS {r['lvs']}"


def test_area_ratio_within_the_bound(res):
    """Budrift's goal (REPORT.BOUND): ours / kit <= 1.5 for therm2bin."""
    ratio = REPORT.area_ratio(res)
    assert 0 < ratio <= REPORT.BOUND, f"therm2bin ours / kit {ratio:.2f} > {REPORT.BOUND}"


def test_restricted_library_makes_the_ratio_worse(res, tmp_path, record_property):
    """NEGATIVE: our tt Liberty copied with every logic cell but inv, buf, nand2 (ties kept)
    dont_use (tests/patches/synth_lib_inv_buf_nand2.py); the product's synthesis step (Yosys
    only) maps therm2bin on the copy, and the area check must judge its ratio to the kit's
    block worse than the full library's and past the bound."""
    lib_copy, _ = planted.damage("synth_lib_inv_buf_nand2.py", RUN.OUR_LIB, tmp_path / "budrift_tt.lib")
    neg_lib = RUN.library("ours", None, None, BUILD, our_lib=str(lib_copy))
    _, stat = RUN.synthesize("therm2bin", neg_lib, str(tmp_path / "therm2bin"))
    used = set(stat["by_type"])
    assert {re.sub(r"_x\d+$", "", c) for c in used} <= {"inv", "buf", "nand2", "tiehi", "tielo"}, used
    full = REPORT.area_ratio(res)
    neg = stat["area"] / REPORT.run_of(res, "therm2bin", "kit")["synth"]["area"]
    record_property("planted", f"synth_lib_inv_buf_nand2.py: therm2bin on inv + buf + nand2 {stat['cells']} cells, "
                    f"{stat['area']:.1f} um2, ratio {neg:.3f} to the kit's (full library {full:.3f}, bound {REPORT.BOUND})")
    assert neg > full, f"restricted {neg:.3f} not worse than full {full:.3f}"
    assert neg > REPORT.BOUND, f"the restricted library passes the area bound: {neg:.3f} <= {REPORT.BOUND}"


def test_report_written(res):
    text = open(os.path.join(ROOT, "reports", "synth.md")).read()
    assert f"**{REPORT.area_ratio(res):.2f}x**" in text
    for r in routed(res):
        assert os.path.exists(os.path.join(ROOT, "reports", f"synth_{r['design']}_{r['library']}.png"))
