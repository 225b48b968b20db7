"""Use case 2: the TDC line's DNL check catches the planted bug tests/patches/tdc_slice8_m2.diff
(slice 8's first delay stage is si_inv_f1 with its mirror M2 resized, K 1.5 -> 0.85).

In the test's folder: the tool builds the patched copy of si_inv_f1.cell (as si_inv_f1_m2), the
patched copy of assemble.py puts it into slice 8 of the line, the kit LVS must still match, Magic
extracts the line and the product's tdc_sim.py runs it at tt (edge run, then the common-stop runs
of the ramp window tests/cases/tdc_ramp_neg.txt around slice 8, no refinement: one edge run and
8 common-stop runs, all of them once). The DNL bound must fail beyond the bracket uncertainty.
"""
import os
import shutil

import pytest

import planted
import tdc_copies as T
from conftest import load_module

_report = load_module(os.path.join(T.ROOT, "usecases", "tdc", "report.py"), "tdc_report_m2")
dnl_fails, dnl_ok, DNL_BOUND = _report.dnl_fails, _report.dnl_ok, _report.DNL_BOUND
M2 = "si_inv_f1_m2"
SLICE = 8
N = 16
WINDOW = T.ROOT / "tests" / "cases" / "tdc_ramp_neg.txt"


@pytest.fixture(scope="module")
def m2(tmp_path_factory):
    d = tmp_path_factory.mktemp("tdc_slice8_m2")
    steps = T.Steps()
    tree = planted.copy_and_patch("tdc_slice8_m2.diff", d / "tree", "verify/pin_access.py", "usecases/tdc/si_tdc_slice.cdl")
    # the tool wants the description in a file named as its cell
    shutil.copy(tree / "cells/si_inv_f1/si_inv_f1.cell", d / f"{M2}.cell")
    cells, cdl = d / "cells", d / "cdl"
    cells.mkdir()
    steps.run("tool", [T.BUILD / "tool" / "budrift", "--cell", d / f"{M2}.cell", "--out", cells / M2,
                       "--z3", T.ROOT / ".venv" / "bin" / "z3"])
    (cdl / M2).mkdir(parents=True)
    shutil.copy(tree / "cells/si_inv_f1/si_inv_f1.cdl", cdl / M2 / f"{M2}.cdl")
    for c in T.TDC_CELLS:
        (cells / c).symlink_to(T.BUILD / "cells" / c)
        (cdl / c).symlink_to(T.ROOT / "cells" / c)
    layout = d / "layout"
    T.assemble(steps, tree, layout, cells, cdl)
    lvs = T.lvs(steps, layout, d / "chk")
    line = T.extract(steps, layout, "si_tdc_line", "si_tdc_line.cdl", d / "ext")
    start = T.BUILD / "tdc" / "ext_si_tdc_slice" / "si_tdc_slice.spice"       # the start slice: the real one
    res = T.bench(steps, line, start, d, "--ramp", WINDOW, "--ramp-window", "--benches", "ramp")
    print(f"\ntdc_slice8_m2 steps:\n{steps.table()}")
    return dict(dir=d, lvs=lvs, line=line, layout=layout, res=res, tt=res["corners"]["tt"])


def window_offsets():
    return [float(s) for s in (ln.split("#", 1)[0].strip() for ln in WINDOW.read_text().splitlines()) if s]


def test_damaged_line_still_passes_kit_lvs(m2):
    assert m2["lvs"].startswith("LVS MATCH"), m2["lvs"]


def test_damaged_line_is_the_resized_variant_in_slice_8(m2):
    assert M2 in T.cells_of(m2["layout"] / "si_tdc_line.gds")
    assert M2 not in T.cells_of(T.BUILD / "tdc" / "layout" / "si_tdc_line.gds")
    # the extracted copy holds the resized mirror: 2 fingers of 0.85 um (W = 1.7 um) in place of 3 x 1.0 um
    n = [sum(1 for ln in open(p) if " sg13_lv_nmos " in ln and " w=0.85u " in ln + " ")
         for p in (T.BUILD / "tdc" / "ext" / "si_tdc_line.spice", m2["line"])]
    assert n == [0, 2], n


def test_the_bench_ran_the_window_once(m2):
    """one edge run and one common-stop run per offset of the window: no extension, no refinement."""
    tt = m2["tt"]
    assert tt["ramp_window"] and tt["halvings"] == 0
    assert [p["offset_ps"] for p in tt["points"]] == window_offsets()
    assert tt["runs"] == 1 + len(window_offsets())


def test_resized_m2_fails_the_dnl_bound(m2):
    """the acceptance check (|DNL| + its uncertainty < 0.5 LSB at every code) fails on the damaged
    line, and beyond doubt: |DNL| - its uncertainty >= 0.5 LSB at a code of the window."""
    neg, tt0 = m2["tt"], T.product_results()["corners"]["tt"]
    codes = [c for c in range(N - 1) if neg["dnl"][c] is not None]
    assert codes, "the window measured no DNL"
    worst = max(codes, key=lambda c: abs(neg["dnl"][c]) - neg["dnl_unc"][c])
    margin = abs(neg["dnl"][worst]) - neg["dnl_unc"][worst] - DNL_BOUND
    print(f"\ntdc_slice8_m2: code {worst + 1} DNL {neg['dnl'][worst]:+.3f} +- {neg['dnl_unc'][worst]:.3f} LSB "
          f"(LSB {neg['lsb_ps']:.1f} ps): |DNL| - unc - {DNL_BOUND} = {margin:+.3f} LSB; "
          f"fails beyond doubt: {dnl_fails(neg)}")
    assert not dnl_ok(neg)
    assert dnl_fails(neg), f"max |DNL| {neg['max_abs_dnl']:.3f} does not fail the bound beyond doubt"
    assert margin >= 0
    # the delay really changed, and only from slice 8 on
    dn, d0 = neg["edge"]["delays_ps"], tt0["edge"]["delays_ps"]
    assert all(abs(dn[k] - d0[k]) < 0.05 * d0[k] for k in range(SLICE - 1))
    assert dn[SLICE] - d0[SLICE] > 0.25 * tt0["lsb_ps"]

