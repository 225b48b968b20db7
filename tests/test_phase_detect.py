"""Use case 3 (issue 8): SI bang-bang phase detector beside the static-CMOS PFD.

Reads what `make` built under build/pd/ (usecases/pd/pd.mk): the sign decisions
of the Magic-extracted si_bbpd slice and pfd row at tt/ss/ff for leads and lags
from 1 ns down to one TDC LSB and below.

NEGATIVE (tests/patches/si_iv_m1_m2_swapped.diff, built once for this file): si_iv with
its M1/M2 sizes exchanged, made by the tool into a copy of the slice's cells, si_bbpd
assembled from that copy by usecases/pd/assemble.py, its kit LVS against its own CDL,
its extraction, and the product's SI bench on it at tt: no right sign at +/-1 LSB or 1 ns.

pd_bench.py's exit codes (no build needed): a TDC results file cut short and an ngspice killed
by a signal end with exit 2, one error line, no JSON; assemble.py on a cell layout that is no GDS
ends with exit 2, one line, nothing written.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import makerule
import planted
from conftest import PY, TOOL, Z3, stand_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PD = os.path.join(ROOT, "build", "pd")
ENV = dict(os.environ, PDK="ihp-sg13g2")
SWAP = "si_iv_m1_m2_swapped.diff"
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


def run(cmd, what):
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=ENV)
    assert p.returncode == 0, f"{what}: exit {p.returncode}\n{p.stdout}{p.stderr}"
    return p


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    """si_bbpd built with the patched si_iv, in a temporary folder: the patched .cell/.cdl
    (beside the other cells' sources), the tool's si_iv in a copy of the slice's built cells,
    the slice assembled from them, its kit LVS (verify/lvs_batch.py, as make runs the slice's)
    and its Magic extraction (verify/extract.py, as make's)."""
    import netlists
    d = tmp_path_factory.mktemp("si_iv_swapped")
    cells = sorted({c for _, c, _ in netlists.si_bbpd()[2]})
    src = planted.copy_and_patch(SWAP, d / "src", *[f"cells/{c}" for c in cells if c != "si_iv"])
    for c in cells:
        if c != "si_iv":
            shutil.copytree(os.path.join(ROOT, "build", "cells", c), d / "cells" / c)
    run([TOOL, "--cell", src / "cells/si_iv/si_iv.cell", "--out", d / "cells/si_iv", "--z3", Z3], "tool on si_iv")
    run([PY, f"{ROOT}/usecases/pd/assemble.py", "--design", "si_bbpd", "--cells", d / "cells",
         "--cdl-dir", src / "cells", "--out", d / "layout"], "assemble si_bbpd")
    gds, cdl = d / "layout/si_bbpd.gds", d / "layout/si_bbpd.cdl"
    p = subprocess.run([str(c) for c in (PY, f"{ROOT}/verify/lvs_batch.py", "--logs", "--work", d / "lvs_batch",
                                         "--cell", gds, cdl, "si_bbpd", d / "lvs")],
                       capture_output=True, text=True, env=ENV)
    assert p.returncode in (0, 1) and (d / "lvs.log").exists(), f"lvs_batch: {p.stdout}{p.stderr}"
    run([PY, f"{ROOT}/verify/extract.py", "--gds", gds, "--top", "si_bbpd", "--cdl", cdl, "--out", d / "ext"],
        "extract si_bbpd")
    return dict(dir=d, src=src, gds=gds, ext=d / "ext/si_bbpd.spice",
                lvs=(d / "lvs.log").read_text().strip().splitlines()[-1])


def nmos(text):
    d = {}
    for ln in text.splitlines():
        m = re.match(r"\s*nmos\s+(\S+)\s+d=(\S+)\s+g=(\S+)\s+s=(\S+)\s+w=(\S+)", ln)
        if m:
            d[m.group(1)] = (m.group(2), m.group(3), m.group(4), float(m.group(5)))
    return d


def test_patch_exchanges_m1_m2_of_si_iv(swapped):
    """The patched si_iv: same name, same topology, the MN0/MN1 sizes exchanged (K reversed),
    in its CDL alike."""
    cell = (swapped["src"] / "cells/si_iv/si_iv.cell").read_text()
    a, b = nmos(Path(ROOT, "cells/si_iv/si_iv.cell").read_text()), nmos(cell)
    assert re.search(r"^cell si_iv$", cell, re.M)
    assert a["MN0"][:3] == b["MN0"][:3] and a["MN1"][:3] == b["MN1"][:3]       # same topology
    assert (a["MN0"][3], a["MN1"][3]) == (b["MN1"][3], b["MN0"][3])             # sizes exchanged
    assert a["MN1"][3] / a["MN0"][3] > 1 > b["MN1"][3] / b["MN0"][3]             # K reversed
    cdl = (swapped["src"] / "cells/si_iv/si_iv.cdl").read_text()
    w = dict(re.findall(r"^(MN[01]) .* w=(\S+)u", cdl, re.M))
    assert ".SUBCKT si_iv " in cdl and (float(w["MN0"]), float(w["MN1"])) == (b["MN0"][3], b["MN1"][3]), w


def test_swapped_slice_is_a_real_variant(swapped):
    """The copy's kit LVS matches its own CDL (a real circuit: the tool's si_iv of the patched
    .cell), its si_iv differs from the built one and its extraction from make's si_bbpd."""
    import klayout.db as kdb
    print(f"\nsi_iv M1/M2 swapped si_bbpd: {swapped['lvs']}")
    assert swapped["lvs"].startswith("LVS MATCH"), swapped["lvs"]

    lys = []

    def shapes(path):
        lys.append(kdb.Layout())          # kept: a Region of a layout's layer reads the layout
        lys[-1].read(str(path))
        c = lys[-1].cell("si_iv")
        assert c is not None, f"{path}: no cell si_iv"
        return {str(lys[-1].get_info(li)): kdb.Region(c.begin_shapes_rec(li)) for li in lys[-1].layer_indexes()}
    a, b = shapes(swapped["gds"]), shapes(os.path.join(ROOT, "build", "cells", "si_iv", "si_iv.gds"))
    differ = [k for k in sorted(set(a) | set(b)) if not (a.get(k, kdb.Region()) ^ b.get(k, kdb.Region())).is_empty()]
    print(f"si_iv layers that differ from the built cell: {differ}")
    assert differ
    with open(os.path.join(PD, "ext", "si_bbpd.spice")) as a:
        assert a.read().split("\n", 2)[2] != swapped["ext"].read_text().split("\n", 2)[2]


def test_swapped_mirror_fails_the_same_bench(res, swapped, record_property):
    """NEGATIVE: the product's SI bench (pd_bench.job: the sweep's deck and decision) at tt on
    the swapped slice's extraction, +/-1 ns and +/-1 LSB in one deck: no step gives the right
    sign; make's sweep of the built slice is right at those steps. With K = 1/3 the translator's
    mirror sinks only a third of its PMOS source, so both outputs stay high whatever the latch
    decided. (Swapping the latch's own S/R input mirrors instead, tried on the schematic, still
    decides right at 200 ps: the latch's cross branches run at I/6, so even the reversed mirror
    over-drives them; that swap would not make this test fail.)"""
    import pd_bench
    lsb = res["lsb"]["tt"]
    dts = [s * m for m in (1e-9, lsb) for s in (1, -1)]
    got = pd_bench.job(swapped["dir"] / "sim", str(swapped["ext"]), "si", "tt", dts, "si_iv_swapped")
    half = pd_bench.CORNERS["tt"][1] / 2
    for r in got:
        # how far the outputs are from a right decision (> 0: wrong by that much)
        lead, lag = (r["up"], r["dn"]) if r["dt"] > 0 else (r["dn"], r["up"])
        print(f"si_iv M1/M2 swapped, tt, dt {r['dt'] * 1e12:+.0f} ps: {r['decision']} "
              f"(UP {r['up']:.4f} V, DN {r['dn']:.4f} V; {max(half - lead, lag - half):+.4f} V from right)")
    right = [(r["dt"], r["decision"]) for r in got if r["right"]]
    worst = min(max(half - (r["up"] if r["dt"] > 0 else r["dn"]), (r["dn"] if r["dt"] > 0 else r["up"]) - half)
                for r in got)
    record_property("planted", f"si_iv_m1_m2_swapped.diff: si_bbpd at tt, {len(got)} steps (+/-1 ns, +/-1 LSB), "
                    f"{len(right)} right; the nearest output {worst:+.4f} V from a right decision")
    assert not right, f"swapped variant still right at (dt, decision) {right}"
    for m in (lsb, 1e-9):
        assert all(r["right"] for r in steps(res, "si", "tt", m))


@pytest.mark.parametrize("check,word", [("drc_si_bbpd", "DRC CLEAN"), ("drc_si_bbpd_pair", "DRC CLEAN"), ("drc_pfd", "DRC CLEAN"),
                                        ("lvs_si_bbpd", "LVS MATCH"), ("lvs_si_bbpd_pair", "LVS MATCH"), ("lvs_pfd", "LVS MATCH")])
def test_layout_clean(check, word):
    p = os.path.join(PD, "chk", check + ".log")
    assert os.path.exists(p), f"{p} missing"
    with open(p) as f:
        last = f.read().strip().splitlines()[-1]
    assert last.startswith(word), last


# the batch rules of usecases/pd/pd.mk: their layouts and logs (under BUILD)
CHK_LAYOUTS = [f"pd/layout/{d}.gds" for d in ("si_bbpd", "si_bbpd_pair", "pfd")]
CHK_LOGS = {k: [f"pd/chk/{k}_{d}.log" for d in ("si_bbpd", "si_bbpd_pair", "pfd")] for k in ("drc", "lvs")}


@pytest.mark.parametrize("code,wrote,goes_on", makerule.OUTCOMES)
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_chk_rule_stops_make_when_the_batch_cannot_judge(tmp_path, check, code, wrote, goes_on):
    """pd.mk's kit DRC/LVS batch (stand-in batch, no build): exit 2 stops make with its line;
    before, make went on with the error line as every log's."""
    makerule.judge(tmp_path, f"pd/chk/{check}_pfd.log", CHK_LAYOUTS, CHK_LOGS[check], code, wrote, goes_on)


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


# ------------------------------------------------------------------ pd_bench.py's exit codes (no build needed)
def pd_bench_on(tmp_path, tdc, ngspice=None):
    """pd_bench.py on stand-in netlists; tdc: the --tdc results text; ngspice: the body of a
    stand-in ngspice script. Asserts exit 2, one error line and no JSON; returns the line."""
    for n in ("si_bbpd", "pfd"):
        (tmp_path / f"{n}.spice").write_text(f".subckt {n} A B UP DN VDD VSS\n.ends\n")
    (tmp_path / "tdc.json").write_text(tdc)
    env = dict(ENV)
    if ngspice:
        env = stand_in(tmp_path, "ngspice", ngspice, env)
    js = tmp_path / "results.json"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "pd", "pd_bench.py"), "--si", str(tmp_path / "si_bbpd.spice"),
                        "--pfd", str(tmp_path / "pfd.spice"), "--tdc", str(tmp_path / "tdc.json"),
                        "--out", str(tmp_path / "sim"), "--json", str(js), "--jobs", "1"],
                       capture_output=True, text=True, env=env, timeout=300)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("pd_bench.py: error: "), p.stderr
    assert not js.exists() and not os.path.exists(f"{js}.tmp"), "JSON written"
    return err[0]


def test_pd_bench_garbled_tdc_results_is_an_error(tmp_path):
    """A TDC results file cut short: it was exit 1 (sys.exit with the message), a miss's code."""
    line = pd_bench_on(tmp_path, '{"corners": {"tt": {"lsb_ps": ')
    assert f"{tmp_path / 'tdc.json'}: no TDC LSB per corner (JSONDecodeError" in line, line


def test_pd_bench_crashing_ngspice_is_an_error(tmp_path):
    """An ngspice killed by a signal leaves no data: before, a traceback with exit 1."""
    tdc = json.dumps({"corners": {c: {"lsb_ps": 60.0} for c in ("tt", "ss", "ff")}})
    line = pd_bench_on(tmp_path, tdc, ngspice="echo 'Segmentation fault'; kill -SEGV $$")
    assert f"ngspice produced no data in {tmp_path / 'sim'}/" in line, line


def test_assemble_unreadable_cell_layout_is_an_error(tmp_path):
    """usecases/pd/assemble.py --design si_bbpd on a cell folder whose si_vi GDS is no GDS:
    exit 2 with one line (a traceback with exit 1 before), nothing written."""
    bad = tmp_path / "cells" / "si_vi" / "si_vi.gds"
    bad.parent.mkdir(parents=True)
    bad.write_bytes(b"\x00\x06\x00\x02 not a layout")
    out = tmp_path / "layout"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "pd", "assemble.py"), "--design", "si_bbpd", "--cells",
                        str(tmp_path / "cells"), "--out", str(out)], capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith(f"assemble: error: {bad}: unreadable layout"), p.stderr
    assert not out.exists() and not [f for f in os.listdir(tmp_path) if f.startswith(".layout.tmp")]


def report_on(tmp_path, damage):
    """usecases/pd/report.py on a copy of build/pd's results, layout summaries and verdict logs with
    damage(copy folder) applied: (exit status, stderr lines, the report written or not)."""
    b = tmp_path / "pd"
    for f in ["results.json", "layout/si_bbpd.json", "layout/pfd.json"] + \
             [f"chk/{k}_{d}.log" for k in ("drc", "lvs") for d in ("si_bbpd", "si_bbpd_pair", "pfd")]:
        (b / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(PD, f), b / f)
    damage(b)
    out = tmp_path / "phase_detect.md"
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "pd", "report.py"), "--json", str(b / "results.json"),
                        "--chk", str(b / "chk"), "--layout", str(b / "layout"), "--out", str(out)],
                       capture_output=True, text=True, timeout=300)
    return p.returncode, p.stderr.strip().splitlines(), out.exists()


def drop_step(path, kind, corner, mag):
    r = json.loads(path.read_text())
    del r["sweep"][kind][corner][f"{-mag:.4e}"]
    path.write_text(json.dumps(r))


@pytest.mark.parametrize("damage,said", [
    (lambda b: None, None),
    (lambda b: (b / "chk" / "drc_si_bbpd_pair.log").unlink(), "chk/drc_si_bbpd_pair.log: no verdict log (the check did not run)"),
    (lambda b: (b / "chk" / "lvs_pfd.log").write_text("lvs_batch.py: error: x.gds: kit LVS gave no result\n"),
     "chk/lvs_pfd.log: the check could not run (lvs_batch.py: error: x.gds: kit LVS gave no result)"),
    (lambda b: (b / "layout" / "pfd.json").unlink(), "layout/pfd.json: layout summary does not exist"),
    (lambda b: drop_step(b / "results.json", "si", "ss", 2e-12), "si at ss: no result for the step(s) ['-2.0000e-12']"),
], ids=["built", "no-log", "error-log", "no-layout", "no-step"])
def test_report_with_a_result_missing_is_an_error(tmp_path, damage, said):
    """The phase-detector report on build/pd (written), and with a verdict log missing or ending in
    the batch's error line, a layout summary missing, a swept step's result missing: exit 2, one line
    naming it, no report.  Before: "not run" as the verdict, a traceback (exit 1), "—" in the table."""
    rc, err, wrote = report_on(tmp_path, damage)
    if said is None:
        assert rc == 0 and wrote, err
        return
    assert rc == 2 and len(err) == 1, (rc, err)
    assert err[0].startswith("report.py: error: ") and said in err[0], err
    assert not wrote
