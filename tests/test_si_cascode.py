"""Issue 16: the cascoded SI slices (cells/si_*c) on their extracted netlists.

From the main bench (`make`: build/char_si/ext/results.json, char/si/rings.py): the cascoded
si_inv_f1c's 11-stage ring delay at 20 uA, ss 27 C, within DELAY_GOAL_PS, and its noise margins
(V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 3.2) positive at every corner. From the cascoded DCO (`make`: build/dco/results_c.json,
usecases/dco): strictly monotonic over 16 codes at tt/ss/ss27; the planted bug below shorts every
cascode of the extracted ring and nothing else.
Negative, on a copy whose cascode is shorted (tests/patches/cascodes_bypassed.py: M3's drain
back on the output node): the same ring bench on the extracted si_inv_f1c misses the delay goal.
"""
import json
import os
import sys
from pathlib import Path

import pytest

import planted
from conftest import BUILD, ROOT, load_module

sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import benchlib as bl  # noqa: E402
import cells as ct  # noqa: E402  (the SI cell table)
import rings  # noqa: E402

RES = Path(BUILD) / "char_si" / "ext" / "results.json"
EXT = Path(BUILD) / "extract"
DCO = Path(BUILD) / "dco"
DELAY_GOAL_PS = load_module(os.path.join(ROOT, "char", "si", "report.py"), "si_report").DELAY_GOAL_PS
_dco = load_module(os.path.join(ROOT, "usecases", "dco", "report.py"), "dco_report_c")


def need(p):
    if not Path(p).exists():
        pytest.fail(f"{p} missing: run `make` first (make test builds it)")
    return p


@pytest.fixture(scope="module")
def res():
    need(RES)
    ext = need(EXT / "si_inv_f1c" / "si_inv_f1c.spice")
    assert RES.stat().st_mtime >= Path(ext).stat().st_mtime, "results older than the extracted netlist: re-run make"
    return json.loads(RES.read_text())


def delay_ok(ring):
    """The delay check, Budrift's goal for the cascoded slice (char/si/report.py): the ring
    oscillates and t_pd <= DELAY_GOAL_PS."""
    return ring is not None and ring["tpd"] * 1e12 <= DELAY_GOAL_PS


def test_cascoded_inverter_delay_at_ss27(res):
    g = res["cells"]["si_inv_f1c/ss27"]["ring"]
    assert delay_ok(g), f"si_inv_f1c t_pd at ss27 = {g and g['tpd'] * 1e12:.0f} ps > {DELAY_GOAL_PS} ps"
    assert abs(g["iavg"] / rings.NRING - bl.I0) < 0.05 * bl.I0, "not at the nominal 20 uA per stage"


@pytest.mark.parametrize("corner", list(bl.CORNERS))
def test_cascoded_inverter_noise_margins(res, corner):
    r = res["nm"][f"si_inv_f1c/{corner}"]
    assert rings.nm_ok(r), f"{corner}: NMH {r['NMH']}, NML {r['NML']}"


def test_delay_check_fails_with_cascode_bypassed(tmp_path, monkeypatch, record_property):
    """NEGATIVE: si_inv_f1c with its cascode shorted in a copy of the extracted netlist
    (tests/patches/cascodes_bypassed.py)."""
    need(EXT / "si_cascode_bias" / "si_cascode_bias.spice")
    text = need(EXT / "si_inv_f1c" / "si_inv_f1c.spice").read_text().replace("si_inv_f1c", "si_inv_f1c_bypassed")
    (tmp_path / "src.spice").write_text(text)
    byp, said = planted.damage("cascodes_bypassed.py", tmp_path / "src.spice", tmp_path / "si_inv_f1c_bypassed.spice",
                               "si_inv_f1c_bypassed")
    assert shorted(said) == 1, said
    lib = bl.load_lib(EXT, ["si_cascode_bias"], {"si_inv_f1c_bypassed": byp})
    monkeypatch.setitem(ct.CELLS, "si_inv_f1c_bypassed", ct.CELLS["si_inv_f1c"])
    rows, _ = bl.run_ngspice(rings.ring_deck(tmp_path, lib, "ss27", "si_inv_f1c_bypassed", rings.NRING,
                                             rings.T11, "ring11_bypassed"))
    g = rings.ring_result(rows, rings.NRING)["si"]
    assert g is not None, "the bypassed ring must still oscillate (the check must judge a delay)"
    record_property("planted", f"cascodes_bypassed.py: si_inv_f1c, cascode shorted: 11-stage ring t_pd at ss27 = "
                    f"{g['tpd'] * 1e12:.1f} ps, goal <= "
                    f"{DELAY_GOAL_PS} ps: {'met' if delay_ok(g) else 'missed'} (by {g['tpd'] * 1e12 - DELAY_GOAL_PS:+.1f} ps)")
    assert not delay_ok(g), f"bypassed cascode still meets the delay goal: {g['tpd'] * 1e12:.0f} ps"


@pytest.fixture(scope="module")
def dco():
    return json.loads(need(DCO / "results_c.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss", "ss27"])
def test_cascoded_dco_rises_strictly_over_16_codes(dco, corner):
    fs = _dco.freqs(dco["codes"][corner])
    assert _dco.monotonic(fs), f"{corner}: f(code) in MHz = {[round(f / 1e6, 2) if f else None for f in fs]}"


def shorted(said):
    """The number of cascodes tests/patches/cascodes_bypassed.py says it shorted."""
    f = said.split()
    assert f[:3] == ["cascodes_bypassed:", "cascodes", "shorted:"] and len(f) == 4, said
    return int(f[3])


@pytest.fixture(scope="module")
def ring_bypassed(tmp_path_factory):
    """A copy of the extracted cascoded ring with every cascode shorted (tests/patches/cascodes_bypassed.py)."""
    ext = need(DCO / "ext_c" / "si_dco_ring.spice")
    d = tmp_path_factory.mktemp("dco_cascodes_bypassed")
    dst, said = planted.damage("cascodes_bypassed.py", ext, d / "si_dco_ring.spice", "si_dco_ring")
    return dict(src=Path(ext), path=dst, n=shorted(said))


def test_bypass_shorts_every_cascode_of_the_ring(ring_bypassed):
    ext, dst = ring_bypassed["src"], ring_bypassed["path"]
    assert ring_bypassed["n"] == 11          # one per stage
    pmos = [l.split() for l in dst.read_text().splitlines() if l[:1] == "X" and " sg13_lv_pmos" in l]
    left = [f for f in pmos if f[2] == "VBPC" and "VBPC" not in (f[1], f[3]) and f[1] != f[3]]
    assert not left, f"cascodes not shorted: {left[:2]}"
    assert len(pmos) == len([l for l in Path(ext).read_text().splitlines() if l[:1] == "X" and " sg13_lv_pmos" in l])
