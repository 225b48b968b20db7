"""The analog SI cells (si_bias, si_cascode_bias, si_dco_bank_lo/hi): measurements on the
extracted netlists (build/si_analog/results.json, char/si/analog.py) and the
views built from them (Liberty entries, Verilog modules, datasheets).

- every corner measured; the bias lines fall with the reference current; the cascoded M3
  copy has several times the plain copy's output resistance over the SI node range;
- the DCO bank's current rises strictly with the code at every corner, in steps near Iu;
- the Liberty files carry the measured supply power and code-bit capacitances, the
  Verilog has a port-only module per cell, a datasheet page exists per cell;
- NEGATIVE: the bank with its x8 branch's switch removed from the extracted netlist is
  no longer monotonic; the cascode cell with its VBPC diode drawn as wide as the cascode
  loses the cascode's output resistance. Both are caught by the same checks (the damaged
  copies: tests/patches/si_dco_bank_hi_no_x8_switch.py, si_cascode_bias_vbpc_diode_wide.py).
- analog.py's exit codes (no build needed, on the cells' CDLs, written as source): ngspice data that is no
  numbers, or one column where the bench saves several, ends with exit 2, one error line, no
  results (char/si/rings.py the same: tests/test_si_noise_margin.py).
"""
import json
import os
import re
import subprocess
import sys

import pytest

import planted
from conftest import BUILD, ROOT, stand_in

sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
import liberty  # noqa: E402  (the repository's Liberty reader, before char/si's writer on the path)
sys.path.append(os.path.join(ROOT, "char", "si"))
import analog as ac  # noqa: E402  (char/si/analog.py)
import benchlib as bl  # noqa: E402  (the ngspice runner)

RES = os.path.join(BUILD, "si_analog", "results.json")
EXT = os.path.join(BUILD, "extract")


@pytest.fixture(scope="module")
def res():
    assert os.path.exists(RES), "run `make` first (build/si_analog/results.json)"
    return json.load(open(RES))


def bank_monotonic(rows):
    """(ok, min step, max step) of a 16-code bank table, Iu-relative steps."""
    i = [r["i_bank"] for r in rows]
    d = [b - a for a, b in zip(i, i[1:])]
    return all(x > 0 for x in d), min(d), max(d)


def cascode_ok(o, i0):
    """The cascoded copy holds its current within 2 % over the SI node range and has at
    least 3x the plain copy's output resistance there."""
    return (abs(o["i_lo_cascode"] - i0) < 0.02 * i0 and abs(o["i_hi_cascode"] - i0) < 0.02 * i0
            and o["rout_cascode"] > 3 * o["rout_plain"])


def test_every_corner_measured(res):
    for key in ("bias", "cascode", "rout", "bank"):
        assert sorted(res[key]) == sorted(ac.CORNERS), key
    assert sorted(res["cin"]) == sorted(ac.LIB_CORNERS)
    assert all(len(res["bank"][k]) == 16 and all(res["bank"][k]) for k in ac.CORNERS)


@pytest.mark.parametrize("corner", list(ac.CORNERS))
def test_bias_lines(res, corner):
    vdd = ac.CORNERS[corner][1]
    b, c = res["bias"][corner], res["cascode"][corner]
    # the lines fall as the reference rises (diode-connected PMOS), and stay inside the rails
    for d, key in ((b, "vbp"), (c, "vbp"), (c, "vbpc")):
        v = d[key][1:]
        assert all(y < x for x, y in zip(v, v[1:])), (key, v[:5])
        assert 0 < d[f"{key}_nom"] < vdd
    assert c["vbpc_nom"] < c["vbp_nom"]                     # the cascode gate sits lower
    # the reference is the cell's only supply current
    assert b["idd_nom"] == pytest.approx(res["iref"], rel=0.01)
    assert c["idd_nom"] == pytest.approx(2 * res["iref"], rel=0.01)


@pytest.mark.parametrize("corner", list(ac.CORNERS))
def test_cascode_output_resistance(res, corner):
    o = res["rout"][corner]
    assert cascode_ok(o, res["iref"]), o


@pytest.mark.parametrize("corner", list(ac.CORNERS))
def test_dco_bank_monotonic(res, corner):
    ok, lo, hi = bank_monotonic(res["bank"][corner])
    iu = res["iu"]
    assert ok and lo > 0.5 * iu and hi < 1.5 * iu, (lo, hi)
    rows = res["bank"][corner]
    assert 6 < rows[15]["i_bank"] / rows[0]["i_bank"] < 9.5     # ideal 17/2


def test_code_input_capacitance_scales_with_weight(res):
    for k, c in res["cin"].items():
        v = [c[f"B{j}"] for j in range(4)]
        assert all(0.5e-15 < x < 50e-15 for x in v), (k, v)
        assert all(1.5 < b / a < 2.5 for a, b in zip(v, v[1:])), (k, v)   # binary-weighted switches


def test_liberty_and_verilog_and_datasheets(res):
    vtext = open(os.path.join(ROOT, "lib", "verilog", "budrift_si.v")).read()
    for corner in ac.LIB_CORNERS:
        vdd = ac.CORNERS[corner][1]
        with open(os.path.join(ROOT, "lib", "lib", f"budrift_si_{corner}.lib")) as f:
            cells = {c.args[0]: c for c in liberty.parse(f.read()).one("library").find("cell")}
        for name in ac.CELLS:
            cell = cells[name]
            assert not [p for p in cell.find("pin") if p.find("timing") or "function" in p.attrs], name
            p = float(cell.attrs["cell_leakage_power"])
            if name == "si_bias":
                assert p == pytest.approx(res["bias"][corner]["idd_nom"] * vdd * 1e9, rel=1e-4)
            elif name == "si_cascode_bias":
                assert p == pytest.approx(res["cascode"][corner]["idd_nom"] * vdd * 1e9, rel=1e-4)
            else:
                for b in ac.BANK_BITS[name]:
                    cap = float(cell.one("pin", b).attrs["capacitance"])
                    assert cap == pytest.approx(res["cin"][corner][b] * 1e12, abs=1e-5), (name, b)
                states = cell.find("leakage_power")
                assert len(states) == 4, name
    for name in ac.CELLS:
        assert re.search(rf"^module {name} \(", vtext, re.M), name
        assert os.path.getsize(os.path.join(BUILD, "datasheets_si", name + ".pdf")) > 10000, name
    md = open(os.path.join(ROOT, "reports", "si_datasheets.md")).read()
    assert all(f"**{n}**" in md for n in ac.CELLS)


# ------------------------------------------------------------------ negatives
def test_bank_without_x8_switch_is_not_monotonic(tmp_path, record_property):
    """NEGATIVE: the extracted si_dco_bank_hi with the devices gated by B3 (the x8 branch's
    switch) removed: codes 8..15 fall back to 0..7 and the monotonic check fails."""
    bad, cut = planted.damage("si_dco_bank_hi_no_x8_switch.py", os.path.join(EXT, "si_dco_bank_hi", "si_dco_bank_hi.spice"),
                              tmp_path / "si_dco_bank_hi.spice")
    assert int(cut) >= 1
    lib = ac.load_lib(EXT, {"si_dco_bank_hi": str(bad)})
    rows = ac.measure_bank(lib, str(tmp_path / "sim"), ["tt"], os.cpu_count() or 1, tag="cut")["tt"]
    ok, lo, hi = bank_monotonic(rows)
    record_property("planted", f"si_dco_bank_hi_no_x8_switch.py: bank without the x8 switch, tt: steps {lo / ac.IU:.3f} .. {hi / ac.IU:.3f} Iu, monotonic {ok}")
    assert not ok and lo < 0, (lo, hi)


def test_cascode_with_oversized_vbpc_diode_is_caught(tmp_path, record_property):
    """NEGATIVE: si_cascode_bias with its VBPC diode (MP2, 2/0.5) drawn at the cascode's
    width (8.4/0.5) in the extracted netlist: VBPC sits too high, the M3 copy under the
    cascode leaves saturation, and the cascode check fails (current and R_out)."""
    bad, n = planted.damage("si_cascode_bias_vbpc_diode_wide.py",
                            os.path.join(EXT, "si_cascode_bias", "si_cascode_bias.spice"), tmp_path / "si_cascode_bias.spice")
    assert int(n) >= 1
    lib = ac.load_lib(EXT, {"si_cascode_bias": str(bad)})
    cols, _ = bl.run_ngspice(ac.rout_deck(str(tmp_path), lib, "tt"))
    o = ac.rout_result(cols, ac.CORNERS["tt"][1])
    record_property("planted", f"si_cascode_bias_vbpc_diode_wide.py: VBPC diode at the cascode's width, tt: cascoded copy {o['i_lo_cascode'] / ac.I0:.3f} .. "
          f"{o['i_hi_cascode'] / ac.I0:.3f} I, R_out {o['rout_cascode'] / o['rout_plain']:.2f}x the plain copy's")
    assert not cascode_ok(o, ac.I0), o


# ------------------------------------------------------------------ exit codes (no build needed)
def si_script_on(tmp_path, script, cells, data, *extra):
    """char/si/SCRIPT on the cells' CDLs (standing in for the extracted netlists, in
    tmp_path/extract) with a stand-in ngspice that writes `data` as its data.txt. Returns
    (process, the --json path)."""
    ext = tmp_path / "extract"
    for c in cells:
        (ext / c).mkdir(parents=True, exist_ok=True)
        (ext / c / f"{c}.spice").write_bytes(open(os.path.join(ROOT, "cells", c, f"{c}.cdl"), "rb").read())
    env = stand_in(tmp_path, "ngspice", f"printf '{data}' > data.txt", dict(os.environ, PDK="ihp-sg13g2"))
    js = tmp_path / "res.json"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", script), "--extract", str(ext),
                        "--out", str(tmp_path / "sim"), "--json", str(js), "--jobs", "1", *extra],
                       capture_output=True, text=True, env=env, timeout=300)
    return p, js


def assert_si_cannot_judge(p, js, prog, names):
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith(f"{prog}: error: ") and names in err[0], p.stderr
    assert not js.exists() and not os.path.exists(f"{js}.tmp"), "results written"


@pytest.mark.parametrize("data,names", [
    # data that is no numbers: before, a traceback (ValueError) with exit 1
    ("0.0 1.0\\n1e-12 nan-x\\n", "/data.txt: line 2: not numbers (1e-12 nan-x)"),
    # one column where the bench saves several: an internal error (IndexError), exit 1 before
    ("0.0\\n1e-12\\n", "internal error IndexError"),
], ids=["no_numbers", "one_column"])
def test_analog_unreadable_ngspice_data_is_an_error(tmp_path, data, names):
    p, js = si_script_on(tmp_path, "analog.py", ac.CELLS, data)
    assert_si_cannot_judge(p, js, "analog.py", names)
