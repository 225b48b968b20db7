"""Use case 2: the TDC line's two checks catch their planted bugs, each built in the test's folder.

tests/patches/tdc_slice8_m2.diff: slice 8's first delay stage is si_inv_f1 with its mirror M2
resized (K 1.5 -> 0.85): the tool builds the patched copy of si_inv_f1.cell (as si_inv_f1_m2) and
the patched copy of assemble.py puts it into slice 8. The DNL bound must fail beyond the
uncertainty on the ramp window tests/cases/tdc_ramp_neg.txt around slice 8.

tests/patches/tdc_no_bias_diode.diff + .py: the slices without their own bias diode
(si_tdc_slice_nobias), the line biased by one si_bias fed with I0. Every slice delay within
+-10 % of their mean must fail.

Both lines must still match the kit LVS (make's runner, verify/lvs_batch.py, both in one kit run);
Magic extracts them (verify/extract.py, as tdc.mk does) and the product's usecases/tdc/tdc_sim.py
benches them at tt with generic options: the M2 line its edge run and the 4 common-stop runs of
the window (no refinement), the bias-less line its edge run. Everything runs once (one module
fixture; the two benches side by side, one ngspice each).
"""
import json
import os
import resource
import shutil
import subprocess
import time

import pytest

import planted
from conftest import load_module

pytestmark = pytest.mark.heavy  # two extracted 16-slice lines benched in ngspice, their kit LVS

ROOT = planted.ROOT
BUILD = ROOT / "build"
PY = str(planted.PY)
ENV = dict(os.environ, PDK="ihp-sg13g2")
_report = load_module(os.path.join(ROOT, "usecases", "tdc", "report.py"), "tdc_report_planted")
dnl_fails, dnl_ok, DNL_BOUND = _report.dnl_fails, _report.dnl_ok, _report.DNL_BOUND
spread, spread_ok, SPREAD_BOUND = _report.spread, _report.spread_ok, _report.SPREAD_BOUND
TDC_CELLS = ["si_inv_f1", "si_inv_f3", "si_nor2_f1", "si_latch_rs", "si_iv", "si_vi", "si_bias"]   # tdc.mk's
M2 = "si_inv_f1_m2"
SLICE = 8
N = 16
I0_UA = 20
WINDOW = ROOT / "tests" / "cases" / "tdc_ramp_neg.txt"


def cpu_s():
    """CPU seconds of the finished child processes (and theirs) so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(cmd):
    r = subprocess.run([str(x) for x in cmd], capture_output=True, text=True, env=ENV)
    assert r.returncode == 0, f"{' '.join(map(str, cmd[:3]))}: exit {r.returncode}\n{r.stdout[-3000:]}{r.stderr[-3000:]}"
    return r.stdout


def start(cmd, log):
    with open(log, "w") as f:
        return subprocess.Popen([str(x) for x in cmd], stdout=f, stderr=subprocess.STDOUT, env=ENV), log


def wait(job):
    p, log = job
    rc = p.wait()
    assert rc == 0, f"{' '.join(p.args[:2])}: exit {rc}\n{open(log).read()[-3000:]}"


def assemble(tree, cells, cdl_dir, out):
    """the patched copy of usecases/tdc/assemble.py: the line into out/."""
    run([PY, tree / "usecases/tdc/assemble.py", "--cells", cells, "--cdl-dir", cdl_dir, "--out", out])
    return out


def build_m2(d):
    tree = planted.copy_and_patch("tdc_slice8_m2.diff", d / "tree", "verify/pin_access.py", "verify/vcommon.py",
                                  "usecases/tdc/si_tdc_slice.cdl")
    shutil.copy(tree / "cells/si_inv_f1/si_inv_f1.cell", d / f"{M2}.cell")     # the tool wants it named as its cell
    cells, cdl = d / "cells", d / "cdl"
    cells.mkdir()
    run([BUILD / "tool/budrift", "--cell", d / f"{M2}.cell", "--out", cells / M2, "--z3", ROOT / ".venv/bin/z3"])
    (cdl / M2).mkdir(parents=True)
    shutil.copy(tree / "cells/si_inv_f1/si_inv_f1.cdl", cdl / M2 / f"{M2}.cdl")
    for c in TDC_CELLS:
        (cells / c).symlink_to(BUILD / "cells" / c)
        (cdl / c).symlink_to(ROOT / "cells" / c)
    return assemble(tree, cells, cdl, d / "layout")


def build_nobias(d):
    tree = planted.copy_and_patch("tdc_no_bias_diode.diff", d / "tree", "verify/pin_access.py", "verify/vcommon.py")
    return assemble(tree, BUILD / "cells", ROOT / "cells", d / "layout")


def extract(layout, top, cdl, out):
    run([PY, ROOT / "verify/extract.py", "--gds", layout / "si_tdc_line.gds", "--top", top, "--cdl", layout / cdl,
         "--out", out])
    return out / f"{top}.spice"


def bench(d, line, start_slice, *options):
    """the product's tdc_sim.py on the extracted line and slice (the bench's start slice), at tt."""
    return start([PY, ROOT / "usecases/tdc/tdc_sim.py", "--ext", line, "--slice", start_slice, "--corners", "tt",
                  *options, "--out", d / "sim", "--json", d / "results.json", "--jobs", "1"], d / "tdc_sim.log")


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    top = tmp_path_factory.mktemp("tdc_planted")
    c0, w0 = cpu_s(), time.time()
    m2, nb = top / "m2", top / "nobias"
    lay = {"m2": build_m2(m2), "nobias": build_nobias(nb)}
    # one kit LVS run for both (--rename: the two lines' si_tdc_line differ), beside the extractions
    lvs = start([PY, ROOT / "verify/lvs_batch.py", "--rename", "--logs", "--work", top / "lvs"]
                + [a for k in lay for a in ("--cell", lay[k] / "si_tdc_line.gds", lay[k] / "si_tdc_line.cdl",
                                              "si_tdc_line", top / f"lvs_{k}")], top / "lvs.log")
    ext = {"m2": extract(lay["m2"], "si_tdc_line", "si_tdc_line.cdl", m2 / "ext"),
           "nobias_raw": extract(lay["nobias"], "si_tdc_line", "si_tdc_line.cdl", nb / "ext_raw"),
           "nobias_slice": extract(lay["nobias"], "si_tdc_slice_nobias", "si_tdc_slice.cdl", nb / "ext_slice")}
    ext["nobias"], _ = planted.damage("tdc_no_bias_diode.py", ext["nobias_raw"], nb / "ext" / "si_tdc_line.spice",
                                      BUILD / "extract/si_bias/si_bias.spice")
    sims = [bench(m2, ext["m2"], BUILD / "tdc/ext_si_tdc_slice/si_tdc_slice.spice",      # the real start slice
                  "--ramp", WINDOW, "--ramp-window", "--benches", "ramp"),
            bench(nb, ext["nobias"], ext["nobias_slice"], "--benches", "none", "--iref", I0_UA)]
    for job in [lvs] + sims:
        wait(job)
    res = {k: json.loads((d / "results.json").read_text()) for k, d in (("m2", m2), ("nobias", nb))}
    print(f"\ntdc planted bugs: {cpu_s() - c0:.1f} CPU-s, {time.time() - w0:.1f} s wall; ngspice "
          + ", ".join(f"{k} {r['sim_s']:.1f} s ({r['corners']['tt']['runs']} runs)" for k, r in res.items()))
    return dict(layout=lay, ext=ext, res=res, tt={k: r["corners"]["tt"] for k, r in res.items()},
                lvs={k: (top / f"lvs_{k}.log").read_text().strip().splitlines()[-1] for k in lay})


def product_tt():
    """make's results of the real line at tt (build/tdc/results.json)."""
    p = BUILD / "tdc" / "results.json"
    assert p.is_file(), f"{p} missing: run make (target reports/tdc.md)"
    return json.loads(p.read_text())["corners"]["tt"]


def cells_of(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return {ly.cell(i).name for i in ly.cell("si_tdc_line").called_cells()}


def window_offsets():
    return [float(s) for s in (ln.split("#", 1)[0].strip() for ln in WINDOW.read_text().splitlines()) if s]


@pytest.mark.parametrize("bug", ["m2", "nobias"])
def test_damaged_line_still_passes_kit_lvs(lines, bug):
    assert lines["lvs"][bug].startswith("LVS MATCH"), lines["lvs"][bug]


def test_m2_line_holds_the_resized_stage_in_slice_8(lines):
    assert M2 in cells_of(lines["layout"]["m2"] / "si_tdc_line.gds")
    assert M2 not in cells_of(BUILD / "tdc/layout/si_tdc_line.gds")
    # the extracted copy holds the resized mirror: 2 fingers of 0.85 um (W = 1.7 um) in place of 3 x 1.0 um
    n = [sum(1 for ln in open(p) if " sg13_lv_nmos " in ln and " w=0.85u " in ln + " ")
         for p in (BUILD / "tdc/ext/si_tdc_line.spice", lines["ext"]["m2"])]
    assert n == [0, 2], n


def test_m2_bench_ran_the_window_once(lines):
    """one edge run and one common-stop run per offset of the window: no extension, no refinement."""
    tt = lines["tt"]["m2"]
    assert tt["ramp_window"] and tt["halvings"] == 0
    assert [p["offset_ps"] for p in tt["points"]] == window_offsets()
    assert tt["runs"] == 1 + len(window_offsets())


def test_resized_m2_fails_the_dnl_bound(lines, record_property):
    """the acceptance check (|DNL| + its uncertainty < 0.5 LSB at every code) fails on the damaged
    line, and beyond doubt: |DNL| - its uncertainty >= 0.5 LSB at a code of the window."""
    neg, tt0 = lines["tt"]["m2"], product_tt()
    codes = [c for c in range(N - 1) if neg["dnl"][c] is not None]
    assert codes, "the window measured no DNL"
    worst = max(codes, key=lambda c: abs(neg["dnl"][c]) - neg["dnl_unc"][c])
    margin = abs(neg["dnl"][worst]) - neg["dnl_unc"][worst] - DNL_BOUND
    record_property("planted", f"tdc_slice8_m2.diff: code {worst + 1} DNL {neg['dnl'][worst]:+.4f} "
                    f"+- {neg['dnl_unc'][worst]:.4f} LSB (LSB {neg['lsb_ps']:.1f} ps): |DNL| - unc - {DNL_BOUND} = "
                    f"{margin:+.4f} LSB; fails beyond doubt: {dnl_fails(neg)}")
    assert not dnl_ok(neg)
    assert dnl_fails(neg), f"max |DNL| {neg['max_abs_dnl']:.3f} does not fail the bound beyond doubt"
    # the delay really changed, and only from slice 8 on
    dn, d0 = neg["edge"]["delays_ps"], tt0["edge"]["delays_ps"]
    assert all(abs(dn[k] - d0[k]) < 0.05 * d0[k] for k in range(SLICE - 1))
    assert dn[SLICE] - d0[SLICE] > 0.25 * tt0["lsb_ps"]


def test_nobias_line_has_no_bias_diode_but_the_one_added(lines):
    assert "si_bias" not in cells_of(lines["layout"]["nobias"] / "si_tdc_line.gds")
    assert "si_bias" in cells_of(BUILD / "tdc/layout/si_tdc_line.gds")

    def diodes(p):       # PMOS fingers with gate and drain (or source) on VBP
        return sum(1 for w in (ln.split() for ln in open(p)) if len(w) > 5 and w[0][:1] in "xX"
                   and w[5] == "sg13_lv_pmos" and w[2] == "VBP" and "VBP" in (w[1], w[3]))
    assert diodes(lines["ext"]["nobias_raw"]) == diodes(lines["ext"]["nobias_slice"]) == 0
    assert diodes(lines["ext"]["nobias"]) == diodes(BUILD / "extract/si_bias/si_bias.spice") > 0


def test_nobias_bench_ran_the_edge_run_once(lines):
    tt = lines["tt"]["nobias"]
    assert not tt["sampled"] and tt["runs"] == 1
    assert lines["res"]["nobias"]["iref_uA"] == I0_UA


def test_line_without_the_slice_bias_diodes_fails_the_spread(lines, record_property):
    """every slice delay within +-10 % of their mean (tt, edge run) fails on the damaged line."""
    tt, tt0 = lines["tt"]["nobias"], product_tt()
    d = tt["edge"]["delays_ps"]
    lo, hi = spread(d)
    worst = max(range(N), key=lambda k: abs(d[k] / (sum(d) / N) - 1))
    margin = max(-lo, hi) - SPREAD_BOUND
    record_property("planted", f"tdc_no_bias_diode.diff: slice {worst} {d[worst]:.1f} ps against the mean {sum(d) / N:.1f} ps: "
                    f"{lo * 100:+.3f} % / {hi * 100:+.3f} %, bound +-{SPREAD_BOUND * 100:.0f} %: margin {margin * 100:+.3f} %; "
                    f"VBP {tt['edge']['vbp_min']:.4f}..{tt['edge']['vbp_max']:.4f} V")
    assert not spread_ok(d)
    # the bias line really moves more without the diodes (what they are for)
    e, e0 = tt["edge"], tt0["edge"]
    assert e["vbp_max"] - e["vbp_min"] > 3 * (e0["vbp_max"] - e0["vbp_min"])
