"""Use case 2: the TDC line's slice-delay spread check catches the planted bug
tests/patches/tdc_no_bias_diode.diff + .py (the slices without their own bias diode, the line
biased by one si_bias fed with I0).

In the test's folder: the patched copy of assemble.py builds the line of si_tdc_slice_nobias (the
slice without si_bias), the kit LVS must still match, Magic extracts the line and the slice (the
bench's start slice), tdc_no_bias_diode.py puts the one si_bias on the extracted line's VBP, and the
product's tdc_sim.py runs the edge run at tt with I0 drawn from VBP (one run, once). Every slice
delay within +-10 % of their mean must fail.
"""
import os

import pytest

import planted
import tdc_copies as T
from conftest import load_module

_report = load_module(os.path.join(T.ROOT, "usecases", "tdc", "report.py"), "tdc_report_nobias")
spread, spread_ok, SPREAD_BOUND = _report.spread, _report.spread_ok, _report.SPREAD_BOUND
I0_UA = 20


@pytest.fixture(scope="module")
def nobias(tmp_path_factory):
    d = tmp_path_factory.mktemp("tdc_no_bias_diode")
    steps = T.Steps()
    tree = planted.copy_and_patch("tdc_no_bias_diode.diff", d / "tree", "verify/pin_access.py")
    layout = d / "layout"
    T.assemble(steps, tree, layout, T.BUILD / "cells", T.ROOT / "cells")
    lvs = T.lvs(steps, layout, d / "chk")
    raw = T.extract(steps, layout, "si_tdc_line", "si_tdc_line.cdl", d / "ext_raw")
    start = T.extract(steps, layout, "si_tdc_slice_nobias", "si_tdc_slice.cdl", d / "ext_slice")
    line, _ = planted.damage("tdc_no_bias_diode.py", raw, d / "ext" / "si_tdc_line.spice",
                             T.BUILD / "extract" / "si_bias" / "si_bias.spice")
    res = T.bench(steps, line, start, d, "--benches", "none", "--iref", I0_UA)
    print(f"\ntdc_no_bias_diode steps:\n{steps.table()}")
    return dict(dir=d, lvs=lvs, raw=raw, line=line, layout=layout, res=res, tt=res["corners"]["tt"])


def test_damaged_line_still_passes_kit_lvs(nobias):
    assert nobias["lvs"].startswith("LVS MATCH"), nobias["lvs"]


def test_damaged_line_has_no_bias_diode_but_the_one_at_its_end(nobias):
    assert "si_bias" not in T.cells_of(nobias["layout"] / "si_tdc_line.gds")
    assert "si_bias" in T.cells_of(T.BUILD / "tdc" / "layout" / "si_tdc_line.gds")
    # a bias diode: PMOS fingers with gate and drain on VBP; none in the extracted slices, si_bias's after the edit
    def diodes(p):
        return sum(1 for w in (ln.split() for ln in open(p)) if len(w) > 5 and w[0][:1] in "xX"
                   and w[5] == "sg13_lv_pmos" and w[2] == "VBP" and "VBP" in (w[1], w[3]))
    assert diodes(nobias["raw"]) == 0
    assert diodes(nobias["line"]) == diodes(T.BUILD / "extract" / "si_bias" / "si_bias.spice") > 0


def test_the_bench_ran_the_edge_run_once(nobias):
    tt = nobias["tt"]
    assert not tt["sampled"] and tt["runs"] == 1
    assert nobias["res"]["iref_uA"] == I0_UA


def test_line_without_the_slice_bias_diodes_fails_the_spread(nobias):
    """every slice delay within +-10 % of their mean (tt, edge run) fails on the damaged line."""
    tt, tt0 = nobias["tt"], T.product_results()["corners"]["tt"]
    d = tt["edge"]["delays_ps"]
    lo, hi = spread(d)
    worst = max(range(len(d)), key=lambda k: abs(d[k] / (sum(d) / len(d)) - 1))
    margin = max(-lo, hi) - SPREAD_BOUND
    print(f"\ntdc_no_bias_diode: slice {worst} {d[worst]:.0f} ps against the mean {sum(d) / len(d):.1f} ps: "
          f"{lo * 100:+.2f} % / {hi * 100:+.2f} %, bound +-{SPREAD_BOUND * 100:.0f} %: margin {margin * 100:+.2f} %; "
          f"VBP {tt['edge']['vbp_min']:.4f}..{tt['edge']['vbp_max']:.4f} V")
    assert not spread_ok(d)
    assert margin > 0
    # the bias line really moves more without the diodes (what they are for)
    e, e0 = tt["edge"], tt0["edge"]
    assert e["vbp_max"] - e["vbp_min"] > 3 * (e0["vbp_max"] - e0["vbp_min"])
