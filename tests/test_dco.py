"""Use case 1 (issue 6): the quiet ring DCO, from the EXTRACTED whole-ring layout.

Reads what `make` built under build/dco/ (usecases/dco/dco.mk): the per-code
frequencies of the Magic-extracted si_dco_ring at tt, ss (125 C) and ss27, and
the same at tt for the ring whose x8-branch strap was cut in the layout
(usecases/dco/assemble.py --cut S3, re-extracted).
"""
import json
import os

import pytest

from conftest import load_module

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DCO = os.path.join(ROOT, "build", "dco")
_dco_report = load_module(os.path.join(ROOT, "usecases", "dco", "report.py"), "dco_report")
monotonic, clk_ok = _dco_report.monotonic, _dco_report.clk_ok


@pytest.fixture(scope="module")
def res():
    p = os.path.join(DCO, "results.json")
    if not os.path.exists(p):
        pytest.fail(f"{p} missing: run make (target reports/dco.md)")
    with open(p) as f:
        return json.load(f)


def freqs(d):
    return [d[str(c)]["f"] if d.get(str(c)) else None for c in range(16)]


def test_monotonic_check_itself():
    assert monotonic([float(c + 1) for c in range(16)])
    assert not monotonic([1, 2, 3, 4, 5, 6, 7, 8, 3, 9, 10, 11, 12, 13, 14, 15])
    assert not monotonic([1.0] * 16)
    assert not monotonic([None] + [float(c) for c in range(15)])


@pytest.mark.parametrize("corner", ["tt", "ss", "ss27"])
def test_frequency_rises_strictly_over_16_codes(res, corner):
    fs = freqs(res["codes"][corner])
    assert monotonic(fs), f"{corner}: f(code) in MHz = {[round(f / 1e6, 2) if f else None for f in fs]}"


def test_cut_strap_breaks_monotonicity(res):
    """NEGATIVE: the layout with the x8 strap cut must fail the same check."""
    assert os.path.exists(os.path.join(DCO, "layout_cut", "si_dco_ring.gds"))
    fs = freqs(res["cut"]["tt"])
    assert not monotonic(fs), "cutting the x8 strap did not break monotonicity"


def test_cut_is_a_real_layout_edit():
    import klayout.db as kdb
    area = []
    for d in ("layout", "layout_cut"):
        ly = kdb.Layout()
        ly.read(os.path.join(DCO, d, "si_dco_ring.gds"))
        top = ly.cell("si_dco_ring")
        area.append(kdb.Region(top.begin_shapes_rec(ly.layer(8, 0))).merged().area())
    assert area[1] < area[0]
    with open(os.path.join(DCO, "ext", "si_dco_ring.spice")) as a, open(os.path.join(DCO, "ext_cut", "si_dco_ring.spice")) as b:
        assert a.read().split("\n", 2)[2] != b.read().split("\n", 2)[2]


@pytest.mark.parametrize("check,word", [("drc_bank", "DRC CLEAN"), ("drc_ring", "DRC CLEAN"),
                                        ("lvs_bank", "LVS MATCH"), ("lvs_ring", "LVS MATCH")])
def test_layout_clean(check, word):
    p = os.path.join(DCO, "chk", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


@pytest.mark.parametrize("corner", ["tt", "ss", "ss27"])
def test_clk_toggles_full_swing_at_ring_frequency(res, corner):
    """The I-V tap output CLK (si_inv_f2 OUT2 -> si_iv) swings rail to rail at f(N0), every code."""
    bad = []
    for c in range(16):
        r = res["codes"][corner][str(c)]
        if not clk_ok(r):
            ck = r.get("clk") or {}
            bad.append((c, r.get("f"), ck.get("f"), ck.get("vmin"), ck.get("vmax")))
    assert not bad, f"{corner}: CLK not full swing at f(N0): (code, fN0, fCLK, vmin, vmax) {bad}"


def test_clk_check_itself():
    good = dict(f=1e8, vdd=1.2, clk=dict(f=1e8, vmin=0.01, vmax=1.19))
    assert clk_ok(good)
    assert not clk_ok(dict(good, clk=dict(f=1e8, vmin=0.4, vmax=1.19)))   # not down to VSS
    assert not clk_ok(dict(good, clk=dict(f=1e8, vmin=0.01, vmax=0.9)))   # not up to VDD
    assert not clk_ok(dict(good, clk=dict(f=2e8, vmin=0.01, vmax=1.19)))  # wrong frequency
    assert not clk_ok(dict(good, clk=None))
