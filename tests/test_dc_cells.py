"""The CI contract (the specification (Budrift — what the library is and what it must prove)):
the cells with no logic get a stated DC test on their EXTRACTED netlist, at a
typical and a slow corner (tt: mos_tt 1.20 V 25 C; ss: mos_ss 1.08 V 125 C). The bench is
char/dc/dc_bench.py (make: build/dc/results.json, reports/dc_cells.md); its STATEMENTS
say what is measured, the bound and why:

- tap, fill_1/2/4: current from VDD at VDD below 1 pA (no device; no conduction between
  the rails);
- decap_4/8: capacitance between the rails (1 MHz .ac) within 0.7..1.2 x Cox*sum(W*L) of
  the CDL's devices (Cox from the kit's toxo/epsroxo and the corner's toxo factor), and
  leakage at most 2 x that of the CDL's own devices (gate tunnelling only);
- tiehi/tielo: output within 5 % of VDD of its rail with 100 kohm to the opposite rail
  (half the library's voltage-level band of char/si/levels.py);
- si_bias: a copy of the slices' M3 on its VBP carries I +- 10 % over the SI node range
  (0.1..0.6 V) at tt, ss and ss 27 C (the si_analog rout bench); the other analog cells'
  DC tests are in tests/test_si_analog.py.

NEGATIVE (damaged copies of the extracted netlists, one bench run at ss): a fill_1 with a
1 Gohm resistor between the rails, a decap_4 without its PMOS, a decap_8 with a 100 Mohm
resistor between the rails, a tiehi and a tielo whose output pin is cut from the driving
device; a si_bias with half its diode fingers removed (its copy carries about 2 I).
Each fails exactly its statement.

dc_bench.py's exit codes (no build needed, on the cells' CDLs, written as source): a netlist that is no text
and an ngspice that prints no value end with exit 2, one error line naming the file, no results.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, PY, ROOT, stand_in

sys.path.insert(0, os.path.join(ROOT, "char", "dc"))
sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import dc_bench as dc   # noqa: E402
import analog as ac     # noqa: E402  (char/si/analog.py: the rout bench)
import benchlib as bl   # noqa: E402  (char/si/benchlib.py: corners, the ngspice runner)

RES = Path(BUILD) / "dc" / "results.json"
ANALOG = Path(BUILD) / "si_analog" / "results.json"
EXT = Path(BUILD) / "extract"
ENV = dict(os.environ, PDK="ihp-sg13g2")


@pytest.fixture(scope="module")
def res():
    assert RES.exists(), f"{RES} missing: `make` (reports/dc_cells.md) must run before the tests"
    for c in dc.CELLS:
        assert RES.stat().st_mtime >= (EXT / c / f"{c}.spice").stat().st_mtime, f"{c}: results older than its netlist"
    return json.loads(RES.read_text())


def failing(cell, r, vdd):
    return [q for q, _, _, ok in dc.judge(cell, r, vdd) if not ok]


@pytest.mark.parametrize("corner", dc.CORNERS)
@pytest.mark.parametrize("cell", dc.CELLS)
def test_stated_dc(res, cell, corner):
    """The cell meets its statement (dc_bench.STATEMENTS) at this corner."""
    r = res["cells"][corner]
    assert res["corners"][corner] == list(bl.CORNERS[corner])
    assert not failing(cell, r[cell], r["vdd"]), dc.judge(cell, r[cell], r["vdd"])


@pytest.mark.parametrize("corner", dc.BIAS_CORNERS)
def test_si_bias_sets_the_slice_current(corner):
    """si_bias: the M3 copy on its VBP carries I +- 10 % over 0.1..0.6 V at this corner."""
    a = json.loads(ANALOG.read_text())
    lo, hi, ok = dc.bias_copy(a["rout"][corner], a["iref"])
    assert ok, f"{corner}: copy current {lo * 1e6:.2f}..{hi * 1e6:.2f} uA, I = {a['iref'] * 1e6:g} uA"


def test_report_is_current(res):
    """reports/dc_cells.md holds every statement and the measured rows."""
    txt = (Path(ROOT) / "reports" / "dc_cells.md").read_text()
    assert all(s in txt for s in dc.STATEMENTS.values())
    assert all(f"| {c} | {k} |" in txt for c in dc.CELLS for k in dc.CORNERS)


# ------------------------------------------------------------------ negatives
def is_device(ln):
    return ln[:1] in ("x", "X")


def damaged(cell, edit, tmp_path):
    """A copy of the extracted netlist with `edit(lines) -> lines` applied."""
    lines = (EXT / cell / f"{cell}.spice").read_text().splitlines()
    new = edit(lines)
    assert new != lines, f"{cell}: the damage changed nothing"
    p = tmp_path / f"{cell}.spice"
    p.write_text("\n".join(new) + "\n")
    return p


def add_before_ends(line):
    def edit(lines):
        k = max(i for i, ln in enumerate(lines) if ln.strip().lower() == ".ends")
        return lines[:k] + [line] + lines[k:]
    return edit


def cut_pin(pin):
    """The output pin cut from the devices: their terminal on `pin` goes to a net of its own."""
    def edit(lines):
        return [re.sub(rf"(?<=\s){pin}(?=\s)", f"{pin}_cut", ln) if is_device(ln) else ln for ln in lines]
    return edit


def drop_devices(model):
    def edit(lines):
        return [ln for ln in lines if not (is_device(ln) and model in ln)]
    return edit


def test_damaged_copies_fail_their_statement(res, tmp_path):
    """NEGATIVE: each damaged copy fails exactly its statement at ss; the real cells, in the
    same shipped results, pass."""
    damage = {
        "fill_1": (add_before_ends("Rshort VDD VSS 1e9"), "leakage (A)"),
        "decap_4": (drop_devices("sg13_lv_pmos"), "capacitance (F)"),
        "decap_8": (add_before_ends("Rshort VDD VSS 1e8"), "leakage (A)"),
        "tiehi": (cut_pin("HI"), "output (V)"),
        "tielo": (cut_pin("LO"), "output (V)"),
    }
    args = []
    for cell, (edit, _) in damage.items():
        args += ["--netlist", f"{cell}={damaged(cell, edit, tmp_path)}"]
    js = tmp_path / "res.json"
    subprocess.run([PY, str(Path(ROOT) / "char" / "dc" / "dc_bench.py"), "--extract", str(EXT), "--out",
                    str(tmp_path / "sim"), "--json", str(js), "--corners", "ss"] + args,
                   capture_output=True, text=True, env=ENV, check=True)
    bad = json.loads(js.read_text())["cells"]["ss"]
    good = res["cells"]["ss"]
    for cell, (_, quantity) in damage.items():
        assert failing(cell, bad[cell], bad["vdd"]) == [quantity], (cell, dc.judge(cell, bad[cell], bad["vdd"]))
        assert not failing(cell, good[cell], good["vdd"]), cell


def test_si_bias_with_half_its_diode_is_caught(tmp_path):
    """NEGATIVE: si_bias with 3 of its 6 diode fingers removed (extracted copy): the same
    reference gives a VBP that makes the M3 copy carry about 2 I; the statement fails at ss."""
    src = EXT / "si_bias" / "si_bias.spice"
    fingers = [ln for ln in src.read_text().splitlines() if is_device(ln) and "sg13_lv_pmos" in ln]
    assert len(fingers) == 6
    bad = damaged("si_bias", lambda lines: [ln for ln in lines if ln not in fingers[:3]], tmp_path)
    lib = ac.load_lib(str(EXT), {"si_bias": str(bad)})
    cols, _ = bl.run_ngspice(ac.rout_deck(str(tmp_path), lib, "ss"))
    lo, hi, ok = dc.bias_copy(ac.rout_result(cols, ac.CORNERS["ss"][1]), ac.I0)
    assert not ok and lo > 1.5 * ac.I0, (lo, hi)


# ------------------------------------------------------------------ exit codes (no build needed)
def dc_bench_on(tmp_path, bad=None, ngspice=None):
    """dc_bench.py at ss on the cells' CDLs (--netlist, in place of the extracted ones;
    bad: {cell: bytes} in place of its CDL); ngspice: the body of a stand-in ngspice script.
    Returns (process, the --json path)."""
    args = []
    for c in dc.CELLS:
        path = tmp_path / f"{c}.spice"
        path.write_bytes((bad or {}).get(c) or (Path(ROOT) / "cells" / c / f"{c}.cdl").read_bytes())
        args += ["--netlist", f"{c}={path}"]
    env = dict(ENV)
    if ngspice:
        env = stand_in(tmp_path, "ngspice", ngspice, env)
    js = tmp_path / "res.json"
    p = subprocess.run([PY, str(Path(ROOT) / "char" / "dc" / "dc_bench.py"), "--extract", str(tmp_path / "none"),
                        "--out", str(tmp_path / "sim"), "--json", str(js), "--corners", "ss", "--jobs", "1"] + args,
                       capture_output=True, text=True, env=env, timeout=300)
    return p, js


def assert_dc_cannot_judge(p, js, names):
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("dc_bench.py: error: ") and names in err[0], p.stderr
    assert not js.exists() and not Path(f"{js}.tmp").exists(), "results written"


def test_dc_bench_runs_on_the_hand_netlists(tmp_path):
    """The inputs of the error cases below, undamaged, are measured (exit 0, results written)."""
    p, js = dc_bench_on(tmp_path)
    assert p.returncode == 0 and p.stderr == "", p.stdout[-2000:] + p.stderr
    assert set(dc.CELLS) <= set(json.loads(js.read_text())["cells"]["ss"])


def test_dc_bench_netlist_that_is_no_text_is_an_error(tmp_path):
    """A netlist of binary bytes: before, a traceback with exit 1."""
    p, js = dc_bench_on(tmp_path, bad={"fill_1": b"\xff\xfe\x00 not a netlist \x80"})
    assert_dc_cannot_judge(p, js, f"{tmp_path / 'fill_1.spice'}: not a text netlist")


def test_dc_bench_ngspice_printing_nothing_is_an_error(tmp_path):
    """An ngspice that runs and prints no value: before, a traceback (KeyError) with exit 1."""
    p, js = dc_bench_on(tmp_path, ngspice="echo 'Circuit: DC tests'; exit 0")
    assert_dc_cannot_judge(p, js, f"{tmp_path / 'sim' / 'dc_ss' / 'deck.sp'}: ngspice printed no value for leak_tap")


@pytest.mark.parametrize("damage,said", [
    (None, None),
    ("corner", "no DC result for ss"),
    ("cell", "no DC result for decap_8 at tt"),
    ("file", "DC results is no JSON"),
], ids=["built", "no-corner", "no-cell", "garbled"])
def test_report_with_a_result_missing_is_an_error(tmp_path, damage, said):
    """char/dc/report.py on build's results (written), and with a corner or a cell's measurement
    missing, or the file garbled: exit 2, one line, no report.  Before, the rows were left out, and
    an unreadable file ended with exit 1."""
    res = json.loads(RES.read_text())
    js, out = tmp_path / "results.json", tmp_path / "dc_cells.md"
    if damage == "corner":
        del res["cells"]["ss"]
    elif damage == "cell":
        del res["cells"]["tt"]["decap_8"]
    js.write_text("{" if damage == "file" else json.dumps(res))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "dc", "report.py"), "--results", str(js), "--analog",
                        os.path.join(BUILD, "si_analog", "results.json"), "--out", str(out)],
                       capture_output=True, text=True, timeout=120)
    err = p.stderr.strip().splitlines()
    if damage is None:
        assert p.returncode == 0 and out.exists(), err
        return
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("report.py: error: ") and said in err[0], err
    assert not out.exists()
