"""Use case 2: a common-stop run of the TDC bench started from the edge run's state
(usecases/tdc/tdc_sim.py, Bench.restart_deck: every node held at its voltage at the edge run's
last time point before the stop edge, let go at the first time step) gives the thermometer word
of the same run simulated from 0 (Bench.deck: the operating point, then the whole transient).

At tt, on what `make` built: the extracted line, make's tt edge run (build/tdc/sim, its
state.raw and operating point) and the two offsets around make's first code transition T_1
(its bracket ends T_1 -/+ its uncertainty: bit 0 is 0 at one and 1 at the other), each run both
ways. Pass = the same bits (D > VDD/2) and every final D within DV_MAX of the other's.

NEGATIVE: the check fails a word with one bit flipped and one D just past DV_MAX; an edge run
whose state.raw is cut short, or lacks a node, is an error, not a start state.
"""
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from conftest import load_module

ROOT = Path(__file__).resolve().parents[1]
TDC = ROOT / "build" / "tdc"
sys.dont_write_bytecode = True
tdc_sim = load_module(str(ROOT / "usecases" / "tdc" / "tdc_sim.py"), "tdc_sim_restart")
N = tdc_sim.N
DV_MAX = 0.02      # V: a final D of a restarted run within 20 mV of the run from 0 (bits at VDD/2)


def same_word(a, b, vdd):
    """a, b: the final D0..D15 of one offset run two ways: the same bits and every D within DV_MAX."""
    return (len(a) == len(b) == N and all((x > vdd / 2) == (y > vdd / 2) for x, y in zip(a, b))
            and max(abs(x - y) for x, y in zip(a, b)) < DV_MAX)


def test_same_word_check_itself():
    w = [1.2] * 3 + [0.04] * 13
    assert same_word(w, [x + DV_MAX - 0.001 for x in w], 1.2)
    assert not same_word(w, [w[0] + DV_MAX + 0.001] + w[1:], 1.2)                       # one D just past
    assert not same_word(w, w[:3] + [1.2] + w[4:], 1.2)                                  # a bit flipped
    assert not same_word(w, w[:-1], 1.2)                                                 # a bit missing


def edge_dir():
    ds = sorted(TDC.glob("sim/line_tt_edge_*n"), key=lambda p: int(p.name.split("_")[-1][:-1]))
    if not ds or not (ds[-1] / "state.raw").exists():
        pytest.fail(f"{TDC}/sim/line_tt_edge_*n/state.raw missing: run make (target reports/tdc.md)")
    return ds[-1]        # the edge run reran longer keeps the last one


def bench(out):
    return tdc_sim.Bench("line", str(TDC / "ext" / "si_tdc_line.spice"), "tt", out, tdc_sim.Slots(1), lambda m: None,
                         (TDC / "ext_si_tdc_slice" / "si_tdc_slice.spice").resolve(), decks=1)


def test_restarted_runs_give_the_words_of_runs_from_zero(tmp_path):
    with open(TDC / "results.json") as f:
        tt = json.load(f)["corners"]["tt"]
    stops = [(tt["trans_ps"][0] + s * tt["trans_unc_ps"][0]) * 1e-12 for s in (-1, 1)]
    b = bench(tmp_path)
    b.load_edge(edge_dir())
    again = b.go("restart", b.restart_deck("restart", stops), len(stops))
    whole = b.run("whole", [(st, tdc_sim.T0 + st + tdc_sim.SETTLE) for st in stops], [f"v(d{k})" for k in range(N)])
    words = [(r[-1][1:], w[-1][1:]) for r, w in zip(again, whole)]
    print("\n" + "\n".join(f"offset {st * 1e12:.1f} ps: D from the edge run's state {[round(x, 4) for x in a]}, "
                           f"from 0 {[round(x, 4) for x in z]}" for st, (a, z) in zip(stops, words)))
    assert [a[0] > b.vdd / 2 for a, _ in words] == [False, True], "bit 0 does not switch between T_1's bracket ends"
    bad = [(st * 1e12, max(abs(x - y) for x, y in zip(a, z))) for st, (a, z) in zip(stops, words) if not same_word(a, z, b.vdd)]
    assert not bad, f"(offset ps, largest D difference V) of the runs that differ: {bad}"


@pytest.mark.parametrize("damage", ["cut short", "a node missing"])
def test_a_damaged_edge_state_is_an_error(tmp_path, damage):
    src = edge_dir()
    d = tmp_path / src.name
    d.mkdir()
    shutil.copy(src / "ngspice.log", d)
    text = (src / "state.raw").read_text()
    if damage == "cut short":
        text = text[:len(text) * 2 // 3]
    else:
        text = text.replace("\tv(d0)\t", "\tv(dx)\t", 1)
    (d / "state.raw").write_text(text)
    with pytest.raises(RuntimeError) as e:
        bench(tmp_path).load_edge(d)
    assert str(d / "state.raw") in str(e.value), e.value
    assert os.path.exists(src / "state.raw")
