"""Use case 3 (issue 8): SI bang-bang phase detector beside the static-CMOS PFD.

Reads what `make` built under build/pd/ (usecases/pd/pd.mk): the sign decisions
of the Magic-extracted si_bbpd slice and pfd row at tt/ss/ff for leads and lags
from 1 ns down to one TDC LSB and below, and the same SI bench on the layout
whose I-V translators have M1/M2 swapped (tests/cases/pd_si_iv_swapped).
"""
import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PD = os.path.join(ROOT, "build", "pd")
CASE = os.path.join(ROOT, "tests", "cases", "pd_si_iv_swapped")
sys.path.insert(0, os.path.join(ROOT, "usecases", "pd"))


@pytest.fixture(scope="module")
def res():
    p = os.path.join(PD, "results.json")
    if not os.path.exists(p):
        pytest.fail(f"{p} missing: run make (target reports/phase_detect.md)")
    with open(p) as f:
        return json.load(f)


def steps(res, kind, corner, mag):
    sw = res["sweep"][kind][corner]
    return [sw[f"{s * mag:.4e}"] for s in (1, -1)]


@pytest.mark.parametrize("kind", ["si", "pfd"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_right_sign_down_to_one_lsb(res, kind, corner):
    """Every step from 1 ns down to one TDC LSB, lead and lag, gives the right sign."""
    lsb = res["lsb"][corner]
    assert 1e-12 < lsb < 5e-9, lsb
    mags = sorted({abs(float(k)) for k in res["sweep"][kind][corner] if abs(float(k)) >= lsb * (1 - 1e-3)})
    assert mags[0] == pytest.approx(lsb, rel=1e-3) and mags[-1] == pytest.approx(max(1e-9, lsb), rel=1e-3)
    bad = [(float(r["dt"]) * 1e12, r.get("decision", r.get("w"))) for m in mags
           for r in steps(res, kind, corner, m) if not r["right"]]
    assert not bad, f"{kind} {corner}: wrong sign at (dt ps, answer) {bad}"


def test_smallest_step_is_below_one_lsb(res):
    for kind in ("si", "pfd"):
        for c in ("tt", "ss", "ff"):
            v = res["resolvable"][kind][c]
            assert v is not None and v <= res["lsb"][c], (kind, c, v)


def test_swapped_mirror_fails_the_same_bench(res):
    """NEGATIVE: si_iv with M1/M2 swapped (K = 1/3) must not give the right sign at +/-1 LSB (or 1 ns)."""
    lsb = res["lsb"]["tt"]
    neg = {float(k): r for k, r in res["neg"].items()}
    for dt in (lsb, -lsb, 1e-9, -1e-9):
        r = next(r for k, r in neg.items() if k == pytest.approx(dt))
        assert not r["right"], f"swapped variant still right at {dt * 1e12:+.0f} ps: {r}"
    # and the same check on the good layout passes at those steps (it is the same bench)
    for m in (lsb, 1e-9):
        assert all(r["right"] for r in steps(res, "si", "tt", m))


def test_swapped_case_is_si_iv_with_m1_m2_exchanged():
    def devs(path):
        d = {}
        for ln in open(path):
            m = re.match(r"\s*nmos\s+(\S+)\s+d=(\S+)\s+g=(\S+)\s+s=(\S+)\s+w=(\S+)", ln)
            if m:
                d[m.group(1)] = (m.group(2), m.group(3), m.group(4), float(m.group(5)))
        return d
    a = devs(os.path.join(ROOT, "cells", "si_iv", "si_iv.cell"))
    b = devs(os.path.join(CASE, "si_iv_swapped.cell"))
    assert a["MN0"][:3] == b["MN0"][:3] and a["MN1"][:3] == b["MN1"][:3]       # same topology
    assert (a["MN0"][3], a["MN1"][3]) == (b["MN1"][3], b["MN0"][3])             # sizes exchanged
    assert a["MN1"][3] / a["MN0"][3] > 1 > b["MN1"][3] / b["MN0"][3]             # K reversed


def test_swapped_layout_is_a_real_variant():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(os.path.join(PD, "layout_swapped", "si_bbpd.gds"))
    assert ly.cell("si_iv_swapped") is not None and ly.cell("si_iv") is None
    with open(os.path.join(PD, "ext", "si_bbpd.spice")) as a, open(os.path.join(PD, "ext_swapped", "si_bbpd.spice")) as b:
        assert a.read().split("\n", 2)[2] != b.read().split("\n", 2)[2]


@pytest.mark.parametrize("check,word", [("drc_si_bbpd", "DRC CLEAN"), ("drc_si_bbpd_pair", "DRC CLEAN"), ("drc_pfd", "DRC CLEAN"),
                                        ("lvs_si_bbpd", "LVS MATCH"), ("lvs_si_bbpd_pair", "LVS MATCH"), ("lvs_pfd", "LVS MATCH"),
                                        ("lvs_swapped", "LVS MATCH")])
def test_layout_clean(check, word):
    p = os.path.join(PD, "chk", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


def test_pfd_is_built_from_our_row_cells_only():
    import netlists
    _, _, inst = netlists.pfd()
    assert {c for _, c, _ in inst} <= {"nand2_x1", "inv_x1"}
    for c in ("nand2_x1",):
        assert os.path.exists(os.path.join(ROOT, "cells", c, c + ".cell"))
        assert os.path.exists(os.path.join(ROOT, "cells", c, c + ".cdl"))


def test_pfd_bench_check_itself():
    """The PFD criterion: right sign and a net correction of at least |dt|/4."""
    from pd_bench import analyse, T0
    vdd = 1.2

    def rows(wu, wd):
        t = [i * 1e-12 for i in range(6000)]
        return [(x, 0.0, vdd if T0 <= x < T0 + wu else 0.0, vdd if T0 <= x < T0 + wd else 0.0) for x in t]
    assert analyse(rows(200e-12, 100e-12), "pfd", "tt", 100e-12)["right"]
    assert not analyse(rows(200e-12, 100e-12), "pfd", "tt", -100e-12)["right"]
    assert not analyse(rows(110e-12, 100e-12), "pfd", "tt", 100e-12)["right"]     # dead zone: w < dt/4


# ---- the SI bang-bang slice as a library cell (issue 14) ------------------------------------------
def test_si_bbpd_is_a_slice_within_its_row():
    """si_bbpd: the six library cells abutted in the netlist's order and every net routed inside the
    row's 5.04 um (no channel above it, unlike the pfd row): its Metal2/Metal3 stay within its row
    of cells (their prBoundaries). NEGATIVE: the pfd, routed over a channel above its row (inside
    its own two-row prBoundary), fails the same check."""
    import klayout.db as kdb
    import netlists

    def outside(path, top):
        ly = kdb.Layout()
        ly.read(path)
        c = ly.cell(top)
        row_top = max(i.bbox_per_layer(ly.layer(189, 0)).top for i in c.each_inst())
        wires = kdb.Region()
        for la in ((10, 0), (30, 0)):
            wires += kdb.Region(c.begin_shapes_rec(ly.layer(*la)))
        return wires.bbox().top - row_top, [ly.cell(i.cell_index).name for i in sorted(c.each_inst(), key=lambda i: i.trans.disp.x)]
    above, cells = outside(os.path.join(PD, "layout", "si_bbpd.gds"), "si_bbpd")
    assert above <= 0, f"si_bbpd wiring {above} nm above its row"
    assert cells == [c for _, c, _ in netlists.si_bbpd()[2]]
    assert outside(os.path.join(PD, "layout", "pfd.gds"), "pfd")[0] > 0


def test_si_bbpd_lef_reads_clean_in_openroad(tmp_path):
    """lib/lef/si_bbpd.lef: OpenROAD reads it after the tech LEF with no warning or error: one BLOCK
    macro of the slice's size with its seven pins."""
    import klayout.db as kdb
    from conftest import openroad_reads_lef
    out = openroad_reads_lef(os.path.join(ROOT, "lib", "lef", "si_bbpd.lef"), "si_bbpd", tmp_path)
    ly = kdb.Layout()
    ly.read(os.path.join(PD, "layout", "si_bbpd.gds"))
    w = kdb.Region(ly.cell("si_bbpd").begin_shapes_rec(ly.layer(189, 0))).bbox().width()
    assert f"M BLOCK {w} 5040 7" in out, out
