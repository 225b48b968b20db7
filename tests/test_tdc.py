"""Use case 2 (issues 7, 14): the TDC slice cell and the line of 16 abutted slices, from the
EXTRACTED layouts.

Reads what `make` built under build/tdc/ (usecases/tdc/tdc.mk): the whole-line kit DRC/LVS
logs, the Magic-extracted line, and build/tdc/results.json (usecases/tdc/tdc_sim.py): per
corner the LSB (mean slice delay on the extracted line), the thermometer code of every
common-stop run of the ramp in tests/cases/tdc_ramp.txt, the code transitions with their
uncertainty, DNL and INL. The planted bugs the DNL and the slice-delay spread checks must catch
are built and run in test_tdc_planted.py.

tdc_sim.py's exit codes (no build needed): a ramp file with a word among its offsets and a line
netlist that is no text end with exit 2, one error line naming the file, nothing written; so does
assemble.py on a cell layout that is no GDS.
"""
import json
import os
import subprocess
import sys

import pytest

import makerule
from conftest import load_module, openroad_reads_lef

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TDC = os.path.join(ROOT, "build", "tdc")
sys.dont_write_bytecode = True
_tdc_report = load_module(os.path.join(ROOT, "usecases", "tdc", "report.py"), "tdc_report")
dnl_fails, dnl_ok = _tdc_report.dnl_fails, _tdc_report.dnl_ok
spread_ok = _tdc_report.spread_ok
skew_ok, skew_of = _tdc_report.skew_ok, _tdc_report.skew_of

N = 16


@pytest.fixture(scope="module")
def res():
    p = os.path.join(TDC, "results.json")
    if not os.path.exists(p):
        pytest.fail(f"{p} missing: run make (target reports/tdc.md)")
    with open(p) as f:
        return json.load(f)


def fake(dnl, unc=0.01):
    return dict(dnl=list(dnl), dnl_unc=[unc] * len(dnl))


def test_dnl_checks_themselves():
    assert dnl_ok(fake([0.1] * 15))
    assert not dnl_ok(fake([0.1] * 14 + [0.55]))
    assert not dnl_ok(fake([0.1] * 7 + [-0.6] + [0.1] * 7))
    assert not dnl_ok(fake([0.1] * 14 + [0.48], unc=0.05))      # within the bound only without its uncertainty
    assert not dnl_ok(fake([0.1] * 14))                          # a code missing
    assert dnl_fails(fake([0.1] * 14 + [0.7], unc=0.1))
    assert not dnl_fails(fake([0.1] * 14 + [0.55], unc=0.1))     # not beyond doubt
    assert not dnl_fails(fake([0.1] * 15))
    window = fake([None] * 7 + [1.7, -0.1] + [None] * 6, unc=0.45)   # a ramp window (--ramp-window)
    window["dnl_unc"] = [None if x is None else 0.45 for x in window["dnl"]]
    assert dnl_fails(window) and not dnl_ok(window)
    window["dnl"][7] = 0.3
    assert not dnl_fails(window) and not dnl_ok(window)               # unmeasured codes never pass


@pytest.mark.parametrize("check,word", [("drc_slice", "DRC CLEAN"), ("drc_line", "DRC CLEAN"), ("lvs_slice", "LVS MATCH"),
                                        ("lvs_line", "LVS MATCH")])
def test_line_layout_clean(check, word):
    p = os.path.join(TDC, "chk", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


# the batch rules of usecases/tdc/tdc.mk: their layout and logs (under BUILD)
CHK_LOGS = {"drc": ["tdc/chk/drc_slice.log", "tdc/chk/drc_line.log"], "lvs": ["tdc/chk/lvs_slice.log", "tdc/chk/lvs_line.log"]}


@pytest.mark.parametrize("code,wrote,goes_on", makerule.OUTCOMES)
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_chk_rule_stops_make_when_the_batch_cannot_judge(tmp_path, check, code, wrote, goes_on):
    """tdc.mk's kit DRC/LVS batch (stand-in batch, no build): exit 2 (the DRC batch's after its
    retry) stops make with its line; before, make went on with the error line as every log's."""
    makerule.judge(tmp_path, f"tdc/chk/{check}_line.log", ["tdc/layout/si_tdc_line.gds"], CHK_LOGS[check],
                   code, wrote, goes_on)


def line_layout(d="layout"):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(os.path.join(TDC, d, "si_tdc_line.gds"))
    return ly, ly.cell("si_tdc_line")


def slice_width(ly):
    """the slice's width: its prBoundary (189/0), which abutment follows."""
    import klayout.db as kdb
    return kdb.Region(ly.cell("si_tdc_slice").begin_shapes_rec(ly.layer(189, 0))).bbox().width()


def test_line_is_16_abutted_slices_and_nothing_else():
    """the line: 16 instances of the one slice cell side by side, and on the top level only pin
    shapes, their texts and the boundary (no wiring between the slices)."""
    ly, top = line_layout()
    assert top is not None
    insts = sorted((i.trans.disp.x, i.trans.disp.y, ly.cell(i.cell_index).name) for i in top.each_inst())
    assert [n for _, _, n in insts] == ["si_tdc_slice"] * N
    w = slice_width(ly)
    assert [(x, y) for x, y, _ in insts] == [(k * w, 0) for k in range(N)]
    drawn = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes() if not top.shapes(li).is_empty()}
    assert drawn and all(dt in (2, 25) or (la, dt) == (189, 0) for la, dt in drawn), drawn
    names = {ly.cell(i).name for i in top.called_cells()}
    assert {"si_inv_f1", "si_inv_f3", "si_latch_rs", "si_iv", "si_nor2_f1", "si_vi", "si_bias"} <= names
    with open(os.path.join(TDC, "ext", "si_tdc_line.spice")) as f:
        text = f.read()
    assert ".subckt si_tdc_line" in text.lower()
    assert sum(1 for ln in text.splitlines() if ln[:1] in "xX" and "sg13_lv_" in ln) > 2000


def test_tt_is_ramped_on_the_extracted_line(res):
    assert res["corners"]["tt"]["sampled"]


def test_lsb_is_the_measured_slice_delay(res):
    for c in ("tt", "ss", "ff"):
        r = res["corners"][c]
        d = r["edge"]["delays_ps"]
        assert len(d) == N and all(x > 0 for x in d)
        assert abs(r["lsb_ps"] - sum(d) / N) < 1e-6


def test_ramp_covers_0_to_beyond_16_lsb_in_sub_lsb_steps(res):
    rp = res["ramp"]
    assert rp["step_lsb"] < 1.0
    assert rp["max_lsb"] > N
    assert rp["codes_seen"][0] == 0 and rp["codes_seen"][-1] == N
    pts = [p for p in res["corners"]["tt"]["points"] if p["on_ramp"]]
    assert pts[0]["offset_ps"] == 0 and len(pts) == rp["n"]


def test_codes_rise_with_the_offset_at_tt(res):
    codes = [p["code"] for p in res["corners"]["tt"]["points"]]
    assert codes == sorted(codes), codes
    assert not res["corners"]["tt"]["nonmonotonic_bits"]


def test_dnl_under_half_lsb_at_every_code_at_tt(res):
    """ACCEPTANCE: |DNL| (+ its measurement uncertainty) < 0.5 LSB for every code at tt."""
    tt = res["corners"]["tt"]
    assert len(tt["dnl"]) == N - 1
    bad = [(c + 1, round(x, 3), round(u, 3)) for c, (x, u) in enumerate(zip(tt["dnl"], tt["dnl_unc"]))
           if abs(x) + u >= 0.5]
    assert not bad, f"tt: (code, DNL, +-) over the bound: {bad}"
    assert max(tt["dnl_unc"]) < 0.15, "the tt transitions are not resolved finely enough"
    assert dnl_ok(tt) and res["acceptance"]["tt_pass"]


def test_ss_ff_reported(res):
    """LSB and the delay line's own DNL/INL at ss and ff (edge run); code DNL/INL if they were ramped."""
    for c in ("ss", "ff"):
        r = res["corners"][c]
        assert r["lsb_ps"] > 0 and len(r["tap_dnl"]) == N and len(r["tap_inl"]) == N + 1
        if r["sampled"]:
            assert len(r["dnl"]) == N - 1 and r["points"][-1]["code"] == N


def test_report_written():
    p = os.path.join(ROOT, "reports", "tdc.md")
    assert os.path.exists(p)
    with open(p) as f:
        text = f.read()
    assert "LSB" in text and "DNL" in text and "INL" in text and "Bubble" in text


def test_spread_check_itself():
    assert spread_ok([1000] * 16)
    assert spread_ok([950] * 8 + [1050] * 8)
    assert not spread_ok([880] + [1000] * 15)                   # -11.2 % of the mean
    assert not spread_ok([1000] * 15 + [1120])


def test_slice_delays_within_10_percent_of_their_mean_at_tt(res):
    """Every slice delay of the extracted line within +-10 % of their mean at tt: a tap DNL within
    0.1 LSB, a fifth of use case 2's 0.5 LSB (report.SPREAD_BOUND)."""
    d = res["corners"]["tt"]["edge"]["delays_ps"]
    assert len(d) == N
    assert spread_ok(d), [round(x / (sum(d) / N) - 1, 3) for x in d]
    assert res["acceptance"]["spread_pass"]


def test_skew_check_itself():
    flat = [[600.0, 700.0]] * N
    assert skew_ok(flat, 1400)
    late = [list(a) for a in flat]
    late[15][0] += 80                          # one sampler's STOP 80 ps late: 0.057 LSB
    assert not skew_ok(late, 1400)
    assert not skew_ok(flat[:-1], 1400)        # a slice without a measured STOP


def test_stop_reaches_every_slice_from_one_source_with_small_skew(res):
    """STOP in the layout: one STOPN source; its arrival at all 32 sampler inputs measured on the
    line extracted with STOPN's resistance; the spread under 0.05 LSB (report.SKEW_BOUND), so that
    it moves a code width by less than a tenth of use case 2's 0.5 LSB."""
    sk, lsb = res["skew"], res["corners"]["tt"]["lsb_ps"]
    assert len(sk["arrival_ps"]) == N and all(len(a) == 2 for a in sk["arrival_ps"])
    assert len({n for t in sk["taps"] for n in t}) == 2 * N
    assert sk["r_count"] > 2 * N                # the wire really has its resistance in the netlist
    assert abs(sk["skew_ps"] - skew_of(sk["arrival_ps"])) < 1e-9
    assert skew_ok(sk["arrival_ps"], lsb), f"STOP skew {sk['skew_ps']:.1f} ps = {sk['skew_ps'] / lsb:.3f} LSB"


def test_slice_lef_reads_clean_in_openroad(tmp_path):
    """lib/lef/si_tdc_slice.lef: OpenROAD reads it after the tech LEF with no warning or error, and
    makes one BLOCK macro of the slice's size with its seven pins."""
    out = openroad_reads_lef(os.path.join(ROOT, "lib", "lef", "si_tdc_slice.lef"), "si_tdc_slice", tmp_path)
    ly, _ = line_layout()
    assert f"M BLOCK {slice_width(ly)} 5040 7" in out, out


# ------------------------------------------------------------------ tdc_sim.py's exit codes (no build needed)
def tdc_sim_on(tmp_path, ext, ramp):
    js = tmp_path / "results.json"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "usecases", "tdc", "tdc_sim.py"), "--ext", str(ext),
                        "--ramp", str(ramp), "--benches", "ramp", "--corners", "tt", "--out", str(tmp_path / "sim"),
                        "--json", str(js), "--jobs", "1"], capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("tdc_sim: error: "), p.stderr
    assert not js.exists() and not (tmp_path / "sim").exists(), "something written"
    return err[0]


def test_tdc_sim_garbled_ramp_is_an_error(tmp_path):
    """A ramp file with a word among its offsets: exit 2 (it was 1, the code of a miss)."""
    ramp = tmp_path / "ramp.txt"
    ramp.write_text("0\n100\nabc\n")
    assert f"{ramp}:3: 'abc' is not an offset in ps" in tdc_sim_on(tmp_path, tmp_path / "line.spice", ramp)


def test_tdc_sim_netlist_that_is_no_text_is_an_error(tmp_path):
    """A line netlist of binary bytes: exit 2 with one line (it was a traceback with exit 1)."""
    ext = tmp_path / "line.spice"
    ext.write_bytes(b"\xff\xfe\x00 .subckt si_tdc_line \x80")
    line = tdc_sim_on(tmp_path, ext, os.path.join(ROOT, "tests", "cases", "tdc_ramp.txt"))
    assert f"{ext}: netlist is not a text file" in line, line


def assert_assembler_stopped(p, out, names):
    """Exit 2 (never 1), one stderr line `assemble: error: ...` naming `names`; nothing in --out
    and no staging folder left beside it."""
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("assemble: error: ") and names in err[0], p.stderr
    assert not out.exists(), sorted(os.listdir(out))
    assert not [f for f in os.listdir(out.parent) if f.startswith(f".{out.name}.tmp")]


def test_assemble_unreadable_cell_layout_is_an_error(tmp_path):
    """usecases/tdc/assemble.py on a cell folder whose si_inv_f1 GDS is no GDS: exit 2 with one
    line (a traceback with exit 1 before), nothing written."""
    bad = tmp_path / "cells" / "si_inv_f1" / "si_inv_f1.gds"
    bad.parent.mkdir(parents=True)
    bad.write_bytes(b"\x00\x06\x00\x02 not a layout")
    out = tmp_path / "layout"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "usecases", "tdc", "assemble.py"), "--cells",
                        str(tmp_path / "cells"), "--out", str(out)], capture_output=True, text=True)
    assert_assembler_stopped(p, out, f"{bad}: unreadable layout")


def report_on(tmp_path, damage):
    """usecases/tdc/report.py on a copy of what it reads in build/tdc (results, layout summary,
    verdict logs, extracted netlists) with damage(copy folder) applied: (exit status, stderr
    lines, the report written or not)."""
    import shutil
    b = tmp_path / "tdc"
    for f in ["results.json", "layout/si_tdc_line.json", "ext/si_tdc_line.spice", "ext_si_tdc_slice/si_tdc_slice.spice"] + \
             [f"chk/{c}.log" for c in ("drc_slice", "drc_line", "lvs_slice", "lvs_line")]:
        (b / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(TDC, f), b / f)
    damage(b)
    out = tmp_path / "tdc.md"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "usecases", "tdc", "report.py"), "--json", str(b / "results.json"),
                        "--build", str(b), "--out", str(out), "--png", str(tmp_path / "tdc.png")],
                       capture_output=True, text=True, timeout=300)
    return p.returncode, p.stderr.strip().splitlines(), out.exists()


@pytest.mark.parametrize("damage,said", [
    (lambda b: None, None),
    (lambda b: (b / "chk" / "lvs_line.log").unlink(), "chk/lvs_line.log: no verdict log (the check did not run)"),
    (lambda b: (b / "chk" / "drc_slice.log").write_text("drc_batch.py: error: x.gds: kit DRC gave no report\n"),
     "chk/drc_slice.log: the check could not run (drc_batch.py: error: x.gds: kit DRC gave no report)"),
    (lambda b: (b / "ext" / "si_tdc_line.spice").unlink(), "ext/si_tdc_line.spice: extracted netlist does not exist"),
    (lambda b: (b / "layout" / "si_tdc_line.json").write_text("{"), "layout/si_tdc_line.json: line layout summary is no JSON"),
], ids=["built", "no-log", "error-log", "no-netlist", "garbled-layout"])
def test_report_with_an_input_missing_is_an_error(tmp_path, damage, said):
    """The TDC report on build/tdc (written), and with a verdict log missing or ending in the batch's
    error line, the extracted line missing, the layout summary garbled: exit 2, one line naming it,
    no report.  Before: "missing" as the verdict, "None devices", a traceback (exit 1)."""
    rc, err, wrote = report_on(tmp_path, damage)
    if said is None:
        assert rc == 0 and wrote, err
        return
    assert rc == 2 and len(err) == 1, (rc, err)
    assert err[0].startswith("report.py: error: ") and said in err[0], err
    assert not wrote
