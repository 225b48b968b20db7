"""Use case 1 (issue 6): the quiet ring DCO, from the EXTRACTED whole-ring layout.

Reads what `make` built under build/dco/ (usecases/dco/dco.mk): the per-code
frequencies of the Magic-extracted si_dco_ring at tt, ss (125 C) and ss27.  The negative:
a copy of the built ring with the x8 branch's strap cut (tests/patches/dco_strap_cut.py),
extracted (verify/extract.py) and benched at tt on codes 7 and 8 (the code bench of
usecases/dco/dco_bench.py, codes_job), once per module, in the test's own folder.

dco_bench.py's exit codes (no build needed): an ngspice killed by a signal and a missing
netlist end with exit 2, one error line, no JSON; assemble.py without its stage cells ends with
exit 2, one line and no view written (the bank is assembled first).
"""
import json
import os
import subprocess

import pytest

import makerule
import planted
from conftest import PY, load_module, openroad_reads_lef, stand_in

pytestmark = pytest.mark.heavy  # the cut ring extracted and benched, a kit LVS of the ring, 10 scratch makes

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


def run(cmd, what):
    """Run a product script on the negative's copy; a failure fails the test with its output."""
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert p.returncode == 0, f"{what}: exit {p.returncode}\n{p.stdout[-3000:]}{p.stderr[-3000:]}"
    return p.stdout


# the codes whose step crosses the x8 branch: 7 (0111, no x8) -> 8 (1000, the x8 alone).  Strict
# rise over the 16 codes fails as soon as one adjacent pair falls, so the pair that the cut
# x8 branch makes fall is what the negative needs measured (the fixture 9.5 CPU-s; with the 16
# codes 50, as the cut ring's codes 8..15 each ran again, twice as long, from the bench's estimate)
CUT_CODES = (7, 8)


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    """The ring with the x8 strap cut: tests/patches/dco_strap_cut.py on a copy of the built
    ring, extracted against the ring's CDL, codes 7 and 8 benched at tt in one deck by the
    product's code bench (dco_bench.py's codes_job, as its --codes-only runs every code). Runs
    once for the tests below."""
    src = os.path.join(DCO, "layout", "si_dco_ring.gds")
    cdl = os.path.join(DCO, "layout", "si_dco_ring.cdl")
    for p in (src, cdl, os.path.join(DCO, "ext", "si_dco_ring.spice")):
        if not os.path.exists(p):
            pytest.fail(f"{p} missing: run make (target reports/dco.md)")
    d = tmp_path_factory.mktemp("dco_strap_cut")
    gds, said = planted.damage("dco_strap_cut.py", src, d / "layout" / "si_dco_ring.gds")
    run([PY, os.path.join(ROOT, "verify", "extract.py"), "--gds", gds, "--top", "si_dco_ring", "--cdl", cdl,
         "--out", d / "ext"], "verify/extract.py on the cut ring")
    ext = d / "ext" / "si_dco_ring.spice"
    bench = load_module(os.path.join(ROOT, "usecases", "dco", "dco_bench.py"), "dco_bench_cut")
    res = bench.codes_job(d / "sim", str(ext), "tt", CUT_CODES, "ring")
    return dict(gds=gds, said=said.strip(), ext=ext, res={str(c): r for c, r in res.items()})


def test_cut_strap_breaks_monotonicity(cut, record_property):
    """NEGATIVE: the ring with the x8 strap cut fails the check the real ring passes at tt: f
    falls from code 7 to code 8, so f(code) does not rise strictly over the 16 codes; the
    margin is that fall."""
    fs = [cut["res"][str(c)]["f"] for c in CUT_CODES]
    assert None not in fs, f"codes {CUT_CODES}: no frequency measured ({fs}): the check would fail for that alone"
    ok = monotonic(fs)
    print(f"\n{cut['said']}\ncut ring at tt, f(code 7, 8) in MHz = {[round(f / 1e6, 2) for f in fs]}")
    record_property("planted", f"dco_strap_cut.py: ring at tt strictly monotonic: {'yes' if ok else 'no'}; "
                    f"f falls {(fs[0] - fs[1]) / 1e6:.2f} MHz (code 7 -> 8)")
    assert not ok, "cutting the x8 strap did not break monotonicity"


def test_cut_is_a_real_layout_edit(cut):
    """The cut isolates the 8 straps of the x8 branch; the copy differs from the built ring in
    si_dco_bank_hi's Metal1 only (less of it), and its extraction differs from the ring's."""
    import klayout.db as kdb
    lys = []
    for p in (os.path.join(DCO, "layout", "si_dco_ring.gds"), cut["gds"]):
        ly = kdb.Layout()
        ly.read(str(p))
        lys.append(ly)
    changed = []
    for c in lys[0].each_cell():
        for li in lys[0].layer_indexes():
            info = lys[0].get_info(li)
            a = kdb.Region(c.shapes(li))
            b = kdb.Region(lys[1].cell(c.name).shapes(lys[1].layer(info)))
            if not (a ^ b).is_empty():
                changed.append((c.name, info.layer, info.datatype, a.merged().area() - b.merged().area()))
    assert cut["said"].startswith("dco_strap_cut: si_dco_bank_hi: 8 straps isolated"), cut["said"]   # S3, not S2
    assert [x[:3] for x in changed] == [("si_dco_bank_hi", 8, 0)], changed
    assert changed[0][3] > 0, changed
    with open(os.path.join(DCO, "ext", "si_dco_ring.spice")) as a, open(cut["ext"]) as b:
        assert a.read().split("\n", 2)[2] != b.read().split("\n", 2)[2]


@pytest.mark.parametrize("check,word", [("drc_stage", "DRC CLEAN"), ("drc_bank", "DRC CLEAN"), ("drc_ring", "DRC CLEAN"),
                                        ("lvs_stage", "LVS MATCH"), ("lvs_bank", "LVS MATCH"), ("lvs_ring", "LVS MATCH")])
def test_layout_clean(check, word):
    p = os.path.join(DCO, "chk", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


@pytest.mark.parametrize("check,word", [("drc_ring", "DRC CLEAN"), ("lvs_ring", "LVS MATCH")])
def test_cascoded_ring_layout_clean(check, word):
    """The cascoded ring (build/dco/chk_c: its kit DRC and LVS in the plain ring's batches)."""
    p = os.path.join(DCO, "chk_c", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


# the batch rules of usecases/dco/dco.mk: their layouts and logs (under BUILD)
CHK_LAYOUTS = ["dco/layout/si_dco_ring.gds", "dco/layout_c/si_dco_ring.gds"]
CHK_LOGS = {k: [f"dco/chk/{k}_{c}.log" for c in ("stage", "bank", "ring")] + [f"dco/chk_c/{k}_ring.log"]
            for k in ("drc", "lvs")}


@pytest.mark.parametrize("code,wrote,goes_on", makerule.OUTCOMES)
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_chk_rule_stops_make_when_the_batch_cannot_judge(tmp_path, check, code, wrote, goes_on):
    """dco.mk's kit DRC/LVS batch of both rings (stand-in batch, no build): exit 2 stops make with
    its line; before, make went on (its status was dropped) with the error line as every log's."""
    makerule.judge(tmp_path, f"dco/chk/{check}_ring.log", CHK_LAYOUTS, CHK_LOGS[check], code, wrote, goes_on)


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


# ---- the code bench's time step ------------------------------------------------------------------
# how far the bench's maximum step may move a figure from one 1.5 times finer (the step before): a
# small part of the smallest code step (over 4 % of f), of the CLK check's 1 % and of the pushing
# goal's factor 5
STEP_MOVES = {"f": 0.005, "iavg": 0.01, "push": 0.01}


def within(a, b, frac):
    """b within frac (a fraction) of a; a figure not measured (None) is not within anything."""
    return a is not None and b is not None and abs(b / a - 1) <= frac


def test_within_check_itself():
    assert within(100.0, 100.49, 0.005) and within(100.0, 99.51, 0.005)
    assert not within(100.0, 100.51, 0.005) and not within(100.0, 99.49, 0.005)     # just past, both ways
    assert not within(None, 1.0, 0.5) and not within(1.0, None, 0.5)                 # a code that did not oscillate


def test_bench_step_moves_f_current_and_pushing_little(tmp_path):
    """The product's code bench (dco_bench.codes_job) on make's extracted plain ring at tt at its
    maximum step and at one 1.5 times finer: f and the supply current of codes 0 and 15, and the
    pushing (VDD -/+ 50 mV) of code 8, each within STEP_MOVES of the finer step's."""
    ext = os.path.join(DCO, "ext", "si_dco_ring.spice")
    if not os.path.exists(ext):
        pytest.fail(f"{ext} missing: run make (target reports/dco.md)")
    got = {}
    for name, fac in (("bench", 1.0), ("finer", 1 / 1.5)):
        b = load_module(os.path.join(ROOT, "usecases", "dco", "dco_bench.py"), f"dco_bench_{name}")
        b.STEP_PERIODS *= fac
        codes = b.codes_job(tmp_path / name, ext, "tt", (0, 15), "ring")
        push = {("tt", 8, dv): b.codes_job(tmp_path / name, ext, "tt", (8,), "push", None, "plain", dv, False)[8]["f"]
                for dv in (-b.DV, b.DV)}
        got[name] = dict({f"{q} {c}": codes[c].get(q) for c in (0, 15) for q in ("f", "iavg")},
                         **{"push 8": b.pushing(push)["tt"][8]})
    print("\n" + "\n".join(f"{k}: {got['finer'][k]:.6g} at the finer step, {got['bench'][k]:.6g} at the bench's"
                             for k in got["bench"] if None not in (got["finer"][k], got["bench"][k])))
    bad = [k for k in got["bench"] if not within(got["finer"][k], got["bench"][k], STEP_MOVES[k.split()[0]])]
    assert not bad, f"moved more than {STEP_MOVES} by the bench's step: {bad}"


# ---- the DCO stage as a library cell (issue 14) -----------------------------------------------
STAGES = 10        # si_dco_stage instances of the 11-stage ring (the last stage is si_inv_f2, the tap)


def ring_layout():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(os.path.join(DCO, "layout", "si_dco_ring.gds"))
    return ly, ly.cell("si_dco_ring")


def test_ring_is_built_from_abutted_stages():
    """the ring's first ten stages are instances of the one library cell si_dco_stage side by side
    (x = the bank's width + k * the stage's prBoundary width); the chain IN/OUT is Metal4 that
    meets at each shared edge: one Metal4 polygon per joined pair, nothing drawn between them (the
    ring's own Metal4 there is only the closing wire, low over the stages)."""
    import klayout.db as kdb
    ly, top = ring_layout()
    st = ly.cell("si_dco_stage")
    w = kdb.Region(st.begin_shapes_rec(ly.layer(189, 0))).bbox().width()
    insts = sorted((i.trans.disp.x, i.trans.disp.y) for i in top.each_inst() if ly.cell(i.cell_index).name == "si_dco_stage")
    wb = kdb.Region(ly.cell("si_dco_bank").begin_shapes_rec(ly.layer(189, 0))).bbox().width()
    assert insts == [(wb + k * w, 0) for k in range(STAGES)]
    m4 = kdb.Region(top.begin_shapes_rec(ly.layer(50, 0))).merged()
    own = kdb.Region(top.shapes(ly.layer(50, 0)))
    for k in range(1, STAGES):
        x = wb + k * w                  # the edge between stage k-1 (OUT) and stage k (IN)
        probe = kdb.Region(kdb.Box(x - 10, 2520 - 10, x + 10, 2520 + 10))
        assert (m4 & probe).merged().count() == 1, f"chain broken at stage {k}"
        assert (own & kdb.Region(kdb.Box(x - 1000, 1000, x + 1000, 5040))).is_empty(), f"wiring at stage {k}"


def test_mirrored_stage_breaks_the_ring_in_lvs(tmp_path):
    """NEGATIVE: the same ring with stage 5 mirrored in place (its OUT on the left, IN on the
    right: rails and VBP still join, the chain does not) fails the kit LVS against the ring's CDL."""
    import subprocess
    import sys
    import klayout.db as kdb
    ly, top = ring_layout()
    st = ly.cell("si_dco_stage")
    w = kdb.Region(st.begin_shapes_rec(ly.layer(189, 0))).bbox().width()
    inst = sorted((i for i in top.each_inst() if i.cell_index == st.cell_index()), key=lambda i: i.trans.disp.x)[5]
    inst.trans = kdb.Trans(kdb.Trans.M90, inst.trans.disp.x + w, 0)
    gds = tmp_path / "si_dco_ring_mirrored.gds"
    ly.write(str(gds))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "verify", "lvs.py"), "--gds", str(gds),
                        "--cdl", os.path.join(DCO, "layout", "si_dco_ring.cdl"), "--top", "si_dco_ring",
                        "--out", str(tmp_path / "lvs")], capture_output=True, text=True, timeout=600)
    last = (p.stdout + p.stderr).strip().splitlines()[-1]
    assert p.returncode == 1 and last.startswith("LVS MISMATCH"), last


def test_stage_lef_reads_clean_in_openroad(tmp_path):
    """lib/lef/si_dco_stage.lef: OpenROAD reads it after the tech LEF with no warning or error: one
    BLOCK macro of the stage's size with its five pins, IN and OUT on Metal4 at the two edges."""
    out = openroad_reads_lef(os.path.join(ROOT, "lib", "lef", "si_dco_stage.lef"), "si_dco_stage", tmp_path,
                             "foreach t {IN OUT} { set b [lindex [[lindex [[$m findMTerm $t] getMPins] 0] getGeometry] 0]\n"
                             "  puts \"P $t [[$b getTechLayer] getName] [$b xMin] [$b xMax]\" }\n")
    ly, _ = ring_layout()
    import klayout.db as kdb
    w = kdb.Region(ly.cell("si_dco_stage").begin_shapes_rec(ly.layer(189, 0))).bbox().width()
    assert f"M BLOCK {w} 5040 5" in out, out
    pins = {ln.split()[1]: ln.split()[2:] for ln in out.splitlines() if ln.startswith("P ")}
    assert pins["IN"][0] == "Metal4" and int(pins["IN"][1]) == 0, pins
    assert pins["OUT"][0] == "Metal4" and int(pins["OUT"][2]) == w, pins


# ------------------------------------------------------------------ dco_bench.py's exit codes (no build needed)
def dco_bench_on(tmp_path, ext, ngspice=None):
    """dco_bench.py --codes-only at tt on `ext`; ngspice: the body of a stand-in ngspice script.
    Asserts exit 2, one error line and no JSON; returns the line."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    if ngspice:
        env = stand_in(tmp_path, "ngspice", ngspice, env)
    js = tmp_path / "results.json"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "dco", "dco_bench.py"), "--ext", str(ext), "--codes-only",
                        "--corners", "tt", "--out", str(tmp_path / "sim"), "--json", str(js), "--jobs", "1"],
                       capture_output=True, text=True, env=env, timeout=300)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("dco_bench.py: error: "), p.stderr
    assert not js.exists() and not os.path.exists(f"{js}.tmp"), "JSON written"
    return err[0]


def test_dco_bench_crashing_ngspice_is_an_error(tmp_path):
    """An ngspice killed by a signal leaves no data: before, a traceback with exit 1."""
    ext = tmp_path / "si_dco_ring.spice"
    ext.write_text(".subckt si_dco_ring IREF B0 B1 B2 B3 VBP N0 CLK VDD VSS\n.ends\n")
    line = dco_bench_on(tmp_path, ext, ngspice="echo 'Segmentation fault'; kill -SEGV $$")
    assert f"ngspice produced no data in {tmp_path / 'sim' / 'ring_tt_c'}" in line, line


def test_dco_bench_missing_netlist_is_an_error(tmp_path):
    ext = tmp_path / "si_dco_ring.spice"
    assert f"{ext}: netlist does not exist" in dco_bench_on(tmp_path, ext)


def test_assemble_writes_nothing_when_it_stops(tmp_path):
    """usecases/dco/assemble.py with the bank halves (stand-ins: a boundary box each) but no
    stage cells: it stops at the ring (exit 2, one line) and leaves no view, where it wrote the
    bank's GDS and CDL and ended in exit 1."""
    import klayout.db as kdb
    cells = tmp_path / "cells"
    for name in ("si_dco_bank_lo", "si_dco_bank_hi"):
        ly = kdb.Layout()
        ly.dbu = 0.001
        ly.create_cell(name).shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, 4800, 5040))
        (cells / name).mkdir(parents=True)
        ly.write(str(cells / name / f"{name}.gds"))
    out = tmp_path / "layout"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "dco", "assemble.py"), "--cells", str(cells),
                        "--out", str(out)], capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0] == f"assemble: error: {cells / 'si_inv_f1' / 'si_inv_f1.gds'}: missing", p.stderr
    assert not out.exists(), sorted(os.listdir(out))
    assert not [f for f in os.listdir(tmp_path) if f.startswith(".layout.tmp")]


def report_on(tmp_path, damage, cascode=False):
    """usecases/dco/report.py (or cascode_report.py) on a copy of build/dco's results and verdict
    logs with damage(copy folder) applied: (exit status, stderr lines, the report written or not)."""
    import shutil
    d = tmp_path / "dco"
    d.mkdir()
    for f in ("results.json", "results_c.json", "push_plain.json"):
        shutil.copy(os.path.join(DCO, f), d / f)
    for sub in ("chk", "chk_c"):
        (d / sub).mkdir()
        for f in os.listdir(os.path.join(DCO, sub)):
            if f.endswith(".log"):
                shutil.copy(os.path.join(DCO, sub, f), d / sub / f)
    damage(d)
    out = tmp_path / "report.md"
    if cascode:
        cmd = [PY, "cascode_report.py", "--dir", str(d), "--out", str(out), "--png", str(tmp_path / "report.png")]
    else:
        cmd = [PY, "report.py", "--json", str(d / "results.json"), "--chk", str(d / "chk"), "--out", str(out)]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=os.path.join(ROOT, "usecases", "dco"), timeout=300)
    return p.returncode, p.stderr.strip().splitlines(), out.exists()


def drop_code(path, corner, code):
    r = json.loads(path.read_text())
    del r["codes"][corner][code]
    path.write_text(json.dumps(r))


def drop_push(path, corner):
    r = json.loads(path.read_text())
    del r["push"][corner]
    path.write_text(json.dumps(r))


@pytest.mark.parametrize("cascode,damage,said", [
    (False, lambda d: None, None),
    (False, lambda d: (d / "chk" / "lvs_ring.log").unlink(), "chk/lvs_ring.log: no verdict log (the check did not run)"),
    (False, lambda d: (d / "chk" / "drc_bank.log").write_text(""), "chk/drc_bank.log: empty verdict log"),
    (False, lambda d: (d / "chk" / "drc_stage.log").write_text("drc_batch.py: error: gallery.gds: kit DRC gave no report\n"),
     "chk/drc_stage.log: the check could not run (drc_batch.py: error: gallery.gds: kit DRC gave no report)"),
    (False, lambda d: drop_code(d / "results.json", "ss", "7"), "no result for code(s) [7]"),
    (True, lambda d: None, None),
    (True, lambda d: (d / "chk_c" / "drc_ring.log").unlink(), "chk_c/drc_ring.log: no verdict log (the check did not run)"),
    (True, lambda d: drop_code(d / "results_c.json", "tt", "15"), "no result for code(s) [15]"),
    (True, lambda d: drop_push(d / "push_plain.json", "ss"), "no pushing result at ss for codes (0, 8, 15)"),
], ids=["dco", "dco-no-log", "dco-empty-log", "dco-error-log", "dco-no-code", "cascode", "cascode-no-log",
        "cascode-no-code", "cascode-no-push"])
def test_report_with_a_result_missing_is_an_error(tmp_path, cascode, damage, said):
    """The DCO reports on build/dco's results (written), and with a verdict log missing, empty or
    ending in the batch's error line, a code's or a pushing corner's result missing: exit 2, one
    line naming it, no report.  Before, a missing log read "not run" and a missing code "—"."""
    rc, err, wrote = report_on(tmp_path, damage, cascode)
    if said is None:
        assert rc == 0 and wrote, err
        return
    assert rc == 2 and len(err) == 1, (rc, err)
    assert err[0].startswith(f"{'cascode_report.py' if cascode else 'report.py'}: error: ") and said in err[0], err
    assert not wrote


def push_budget_on(tmp_path, ngspice_rc, *extra):
    """usecases/dco/push_budget.py on build's extracted si_inv_f1c with a stand-in ngspice that
    writes well-formed data (a flat ring, an operating point) and exits ngspice_rc:
    (exit status, stderr lines, the report written or not)."""
    data = "".join(f"{k * 1e-10:.4e} 0 {k * 1e-10:.4e} 0.6\\n" for k in range(50))
    dc = "i(v.xlo.vmpd) = 1e-05\\ni(v.xhi.vmpd) = 1e-05\\ni(v.xv.vmpv) = 1e-05\\n"
    env = stand_in(tmp_path, "ngspice", f"printf '{data}' > data.txt; printf '{dc}' > dc.txt; exit {ngspice_rc}",
                   dict(os.environ, PDK="ihp-sg13g2"))
    rep = tmp_path / "budget.md"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "dco", "push_budget.py"), "--stage",
                        os.path.join(ROOT, "build", "extract", "si_inv_f1c", "si_inv_f1c.spice"), "--out",
                        str(tmp_path / "budget"), "--json", str(tmp_path / "budget.json"), "--report", str(rep),
                        "--jobs", "1", *extra], capture_output=True, text=True, env=env, timeout=600)
    return p.returncode, p.stderr.strip().splitlines(), rep.exists()


@pytest.mark.parametrize("rc,extra,said", [
    (0, [], None),
    (1, [], "ngspice exited 1 in "),
    (0, ["--plain", "missing.json"], "missing.json: plain ring pushing results does not exist"),
], ids=["ngspice-ok", "ngspice-exit-1", "plain-missing"])
def test_push_budget_ngspice_status_and_missing_plain_are_errors(tmp_path, rc, extra, said):
    """push_budget.py with an ngspice that writes its data and exits 0 (the report is written, every
    ring "—": no oscillation), or exits 1, or with a --plain that is not there: exit 2, one line,
    no report.  Before, ngspice's status was ignored (a report of its data) and a missing --plain
    left the plain ring's line out."""
    code, err, wrote = push_budget_on(tmp_path, rc, *[str(tmp_path / x) if x.endswith(".json") else x for x in extra])
    if said is None:
        assert code == 0 and wrote, err
        return
    assert code == 2 and len(err) == 1, (code, err)
    assert err[0].startswith("push_budget.py: error: ") and said in err[0], err
    assert not wrote
