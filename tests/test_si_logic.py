"""Issue 4: SI logic and interface cells. Every cell passes its EXTRACTED truth table at
tt, ss, ff and ss 27 C (make built build/si_logic/char/results.json); negative tests: a CDL
with an input left unconnected fails LVS, and the truth-table bench on a copy of si_nor3_f1
whose input-C branch is removed (tests/patches/si_nor3_f1_nobranch.diff, its layout generated
and extracted here) fails.

The stated swing of the CI contract (the specification (Budrift — what the library is and what it must prove)):
at every corner every output of every SI cell reaches the SI logic levels of
char/si/levels.py (the one definition: a current 1 above 0.7 I, a 0 below 0.2 I,
I = 20 uA; a voltage 1 above 0.9 VDD, a 0 below 0.1 VDD) in every window of its
truth-table sequence where the cell's function defines the output. Negative: si_inv_f1
with its M3 current source (the PMOS fingers on VBP) drawn at 0.6 of its width in a copy
of the extracted netlist (tests/patches/si_inv_f1_m3_small.py) delivers a 1 of about 0.6 I
and fails the swing check.

Exit codes of logic.py (no build needed): 1 is a failing truth table and only that; a
netlist that is no text and an ngspice that gives no data (with or without --no-fail) end
with exit 2, one error line naming the file, and no JSON."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import planted
from conftest import BUILD, PY, ROOT, run_tool, stand_in

sys.path.append(os.path.join(ROOT, "char", "si"))
import cells as ct  # noqa: E402  (the SI cell table: kind, inputs, outputs)
import levels  # noqa: E402  (the SI logic levels, one definition)

RES = Path(BUILD) / "si_logic" / "char" / "results.json"
CELLS = ["si_inv_f1", "si_inv_f2", "si_inv_f3", "si_nor2_f1", "si_nor3_f1", "si_nor2_f2", "si_nor3_f2",
         "si_latch_rs", "si_vi", "si_iv", "si_tdc_slice", "si_dco_stage", "si_bbpd", "tbuf_c50f", "chain"]
CORNERS = ["tt", "ss", "ff", "ss27"]
ENV = dict(os.environ, PDK="ihp-sg13g2")


@pytest.fixture(scope="module")
def res():
    if not RES.exists():
        pytest.fail(f"{RES} missing: `make` (reports/si_logic.md) must run before the tests")
    return {(r["cell"], r["corner"]): r for r in json.loads(RES.read_text())}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_truth_table(res, cell, corner):
    r = res.get((cell, corner))
    assert r is not None, f"{cell} at {corner} not benched"
    assert "rows" in r, r.get("error")
    bad = [x for x in r["rows"] if not x["pass"]]
    assert r["ok"] and not bad, f"{cell}@{corner}: failing rows {bad}"
    assert all(v is not None and v > 0 for v in r["arcs"].values()), f"{cell}@{corner}: arc without delay {r['arcs']}"


def swing(r, cell):
    """(lowest 1, highest 0) over the defined windows of a bench result, and whether both
    meet the SI levels, per output (current outputs in A, voltage outputs in V: a cell may
    have both); the values returned are those of the first output that misses, else of the
    first output."""
    per = []
    for k, o in enumerate(ct.CELLS[cell].outputs):
        ones = [row["val"][k] for row in r["rows"] if row["exp"] and row["exp"][k]]
        zeros = [row["val"][k] for row in r["rows"] if row["exp"] and not row["exp"][k]]
        lo1, hi0 = min(ones), max(zeros)
        if ct.current_out(cell, o):
            ok = levels.current_bit(lo1) == 1 and levels.current_bit(hi0) == 0
        else:
            ok = levels.voltage_bit(lo1, r["vdd"]) == 1 and levels.voltage_bit(hi0, r["vdd"]) == 0
        per.append((lo1, hi0, ok))
    return next((p for p in per if not p[2]), per[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_stated_swing(res, cell, corner):
    """Every defined output window reaches the SI levels (char/si/levels.py) at this corner."""
    r = res[(cell, corner)]
    lo1, hi0, ok = swing(r, cell)
    assert ok, f"{cell}@{corner}: lowest 1 = {lo1:.4g}, highest 0 = {hi0:.4g} miss the levels ({levels.text()})"


def test_resized_mirror_misses_the_swing(res, tmp_path, record_property):
    """NEGATIVE (tests/patches/si_inv_f1_m3_small.py): si_inv_f1 whose M3 (PMOS fingers with
    gate VBP) is drawn at 0.6 of its width in a copy of the extracted netlist, benched as
    si_inv_f1: its 1 falls to about 0.6 I, below 0.7 I; the swing check fails at ss (the real
    cell passes it in the same results)."""
    bad, n = planted.damage("si_inv_f1_m3_small.py", Path(BUILD) / "extract" / "si_inv_f1" / "si_inv_f1.spice",
                            tmp_path / "si_inv_f1.spice")
    assert int(n) >= 1
    js = tmp_path / "res.json"
    subprocess.run([PY, str(Path(ROOT) / "char" / "si" / "logic.py"), "--extract", str(Path(BUILD) / "extract"),
                    "--netlist", f"si_inv_f1={bad}", "--cells", "si_inv_f1", "--corners", "ss",
                    "--out", str(tmp_path / "bench"), "--json", str(js), "--no-fail"],
                   capture_output=True, text=True, env=ENV, check=True)
    r = json.loads(js.read_text())[0]
    assert "rows" in r, r.get("error")
    lo1, hi0, ok = swing(r, "si_inv_f1")
    record_property("planted", f"si_inv_f1_m3_small.py: si_inv_f1 with M3 at 0.6 W, ss: lowest 1 = {lo1 / levels.I0:.3f} I, highest 0 = {hi0 / levels.I0:.3f} I "
          f"({levels.text()}): {'passes' if ok else 'fails'} the swing check")
    assert not ok and lo1 < levels.HI_I, (lo1, hi0)
    assert swing(res[("si_inv_f1", "ss")], "si_inv_f1")[2]


def test_results_newer_than_netlists():
    for c in CELLS[:-1]:
        ext = Path(BUILD) / "extract" / c / f"{c}.spice"
        assert ext.exists() and RES.stat().st_mtime >= ext.stat().st_mtime, f"{c}: results older than its netlist"


def test_lvs_rejects_unconnected_input(tmp_path):
    gds = Path(BUILD) / "cells" / "si_nor2_f1" / "si_nor2_f1.gds"
    cdl = (Path(ROOT) / "cells" / "si_nor2_f1" / "si_nor2_f1.cdl").read_text()
    # input B left unconnected: its mirror's gate goes to a floating net instead of B
    bad = re.sub(r"^(MNB1 OUT) B ", r"\1 nc_b ", cdl, flags=re.M)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    (tmp_path / "good.cdl").write_text(cdl)
    lvs = [PY, str(Path(ROOT) / "verify" / "lvs.py"), "--gds", str(gds), "--top", "si_nor2_f1"]
    good = subprocess.run(lvs + ["--cdl", str(tmp_path / "good.cdl"), "--out", str(tmp_path / "g")],
                          capture_output=True, text=True, env=ENV)
    assert good.returncode == 0 and "LVS MATCH" in good.stdout, good.stdout + good.stderr
    r = subprocess.run(lvs + ["--cdl", str(tmp_path / "bad.cdl"), "--out", str(tmp_path / "b")],
                       capture_output=True, text=True, env=ENV)
    assert r.returncode == 1 and "LVS MISMATCH" in r.stdout, r.stdout + r.stderr


def test_nor3_without_branch_fails_truth_table(tmp_path, record_property):
    """NEGATIVE (tests/patches/si_nor3_f1_nobranch.diff): a copy of si_nor3_f1 (same name) without
    the output mirror of input C, laid out, extracted and benched as si_nor3_f1: its truth table
    fails exactly where C alone is high."""
    name = "si_nor3_f1"
    case = planted.copy_and_patch("si_nor3_f1_nobranch.diff", tmp_path / "src") / "cells" / name
    t = run_tool(str(case / f"{name}.cell"), tmp_path / "cell", "--no-prove", env=ENV)
    assert t.returncode == 0, t.stderr
    x = subprocess.run([PY, str(Path(ROOT) / "verify" / "extract.py"), "--gds", str(tmp_path / "cell" / f"{name}.gds"),
                        "--top", name, "--cdl", str(case / f"{name}.cdl"), "--out", str(tmp_path / "ext")],
                       capture_output=True, text=True, env=ENV)
    assert x.returncode == 0, x.stderr
    js = tmp_path / "res.json"
    b = subprocess.run([PY, str(Path(ROOT) / "char" / "si" / "logic.py"), "--extract", str(Path(BUILD) / "extract"),
                        "--netlist", f"{name}={tmp_path / 'ext' / (name + '.spice')}",
                        "--cells", name, "--corners", "tt", "--out", str(tmp_path / "bench"), "--json", str(js)],
                       capture_output=True, text=True, env=ENV)
    r = json.loads(js.read_text())[0]
    assert "rows" in r, r.get("error")
    record_property("planted", "si_nor3_f1_nobranch.diff: si_nor3_f1 without MNC1, tt: " + "; ".join(
        f"{''.join(map(str, x['in']))} -> {x['got'][0]} ({x['val'][0] / levels.I0:.3f} I{'' if x['pass'] else ', FAIL'})"
        for x in r["rows"]))
    assert b.returncode == 1 and not r["ok"], "the truth-table bench did not catch the removed branch"
    # exactly the rows where C alone is high fail (OUT stays high)
    failing = [tuple(x["in"]) for x in r["rows"] if not x["pass"]]
    assert failing == [(0, 0, 1)], failing


# ------------------------------------------------------------------ exit codes of logic.py
def logic_on(tmp_path, extract, *extra, env=ENV):
    js = tmp_path / "res.json"
    p = subprocess.run([PY, str(Path(ROOT) / "char" / "si" / "logic.py"), "--extract", str(extract), "--cells", "si_inv_f1",
                        "--corners", "tt", "--jobs", "1", "--out", str(tmp_path / "bench"), "--json", str(js), *extra],
                       capture_output=True, text=True, env=env, timeout=300)
    return p, js


def assert_logic_cannot_judge(p, js, names):
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("logic.py: error: ") and names in err[0], p.stderr
    assert not js.exists() and not Path(f"{js}.tmp").exists(), "results written"


def test_logic_unreadable_netlist_is_an_error_not_a_miss(tmp_path):
    ext = tmp_path / "extract"
    for c in ("si_bias", "si_inv_f1"):          # what the bench of si_inv_f1 reads
        (ext / c).mkdir(parents=True)
        (ext / c / f"{c}.spice").write_bytes(b"\xff\xfe\x00 not a netlist \x80")
    p, js = logic_on(tmp_path, ext)
    assert_logic_cannot_judge(p, js, f"{ext}/si_bias/si_bias.spice: not a text netlist")


@pytest.mark.parametrize("no_fail", [False, True])
def test_logic_ngspice_without_data_is_an_error_not_a_miss(tmp_path, no_fail):
    """An ngspice that crashes (no data): before, a truth table that failed (exit 1, or 0 with
    --no-fail, and a results file holding the error)."""
    ext = tmp_path / "extract"
    for c in ("si_bias", "si_inv_f1"):          # the cells' CDLs stand in: nothing is simulated
        (ext / c).mkdir(parents=True)
        shutil.copy(Path(ROOT) / "cells" / c / f"{c}.cdl", ext / c / f"{c}.spice")
    p, js = logic_on(tmp_path, ext, *(["--no-fail"] if no_fail else []),
                     env=stand_in(tmp_path, "ngspice", "echo 'Segmentation fault'\nexit 139", ENV))
    assert_logic_cannot_judge(p, js, f"si_inv_f1@tt: ngspice produced no data in {tmp_path / 'bench' / 'si_inv_f1_tt'}")


# ------------------------------------------------------------------ benchlib's ngspice runner: its exit status
def runner_on(tmp_path, monkeypatch, rc, t_last, too_small_at=None, end=None):
    """benchlib.run_ngspice with a stand-in ngspice that writes data up to t_last, says "Timestep
    too small" at too_small_at (if given) and exits rc."""
    import benchlib as bl
    data = "".join(f"{t_last * k / 4:.8e} {k}\\n" for k in range(5))
    say = f"echo 'doAnalyses: TRAN:  Timestep too small; time = {too_small_at:g}, timestep = 1e-24'; " if too_small_at else ""
    monkeypatch.setenv("PATH", stand_in(tmp_path, "ngspice", f"{say}printf '{data}' > data.txt; exit {rc}", ENV)["PATH"])
    return bl.run_ngspice(bl.write_deck(tmp_path, "deck", ["* stand-in"]), end=end)


@pytest.mark.parametrize("rc,t_last,too_small_at,end,ok", [
    (0, 1e-9, None, None, True),
    (1, 1e-9, None, None, False),               # data written, ngspice failed: before, read as a result
    (139, 1e-9, None, None, False),
    (1, 1e-9, 1e-9, 1e-9, True),                # stopped on the last step at the end: every point written
    (1, 1e-9, 1e-9, None, False),               # ... only where the caller says it happens
    (1, 0.9e-9, 0.9e-9, 1e-9, False),           # stopped before the end
    (1, 0.9e-9, 1e-9, 1e-9, False),             # said at the end, data short of it
    (1, 1e-9, None, 1e-9, False),               # another failure
], ids=["exit0", "exit1", "signal", "end-step", "end-step-not-expected", "stopped-early", "data-short", "other"])
def test_runner_ngspice_exit_status_is_its_verdict(tmp_path, monkeypatch, rc, t_last, too_small_at, end, ok):
    import benchlib as bl
    if ok:
        rows, _ = runner_on(tmp_path, monkeypatch, rc, t_last, too_small_at, end)
        assert len(rows) == 5 and rows[-1][0] == pytest.approx(t_last)
        return
    with pytest.raises(bl.NgspiceError, match=rf"ngspice exited {rc} in {tmp_path / 'deck'}"):
        runner_on(tmp_path, monkeypatch, rc, t_last, too_small_at, end)


# ------------------------------------------------------------------ an arc's worst over its occurrences
def inverter_waves(cross):
    """logic.delays on si_inv_f1's sequence (IN 0 1 0 1 0, a window each) with an OUT current that
    steps 0.2 ns into each window in `cross` to the window's expected level, and holds its level
    in the others (no crossing there)."""
    import logic
    seq, exp = logic.sequence("inv", 1, 1)
    win, n = 1e-9, 200
    target = [levels.I0 * exp[0][0]]
    for w in range(1, len(seq)):
        target.append(levels.I0 * exp[w][0] if w in cross else target[-1])
    t = [w * win + k * win / n for w in range(len(seq)) for k in range(n)]
    y = [target[int(x / win)] if x - int(x / win) * win >= 0.2e-9 or x < win else target[int(x / win) - 1] for x in t]
    return logic.delays(t, {}, {"OUT": y}, seq, exp, {"OUT": target}, "si_inv_f1", 1.2, 50e-12, win)


@pytest.mark.parametrize("cross,found", [({1, 2, 3, 4}, True), ({1, 2, 4}, False), ({2, 3, 4}, False)],
                         ids=["every-crossing", "second-rise-missing", "first-rise-missing"])
def test_arc_missing_a_crossing_has_no_worst(cross, found):
    """The arc IN rising -> OUT falling occurs twice in the sequence; its worst delay is the larger of
    the two when both cross, and none when either does not (before, the occurrence that crossed)."""
    arcs, trans, _ = inverter_waves(cross)
    if found:       # the step 0.2 ns into the window, the input's midpoint 25 ps into it (one sample: 5 ps)
        assert arcs["INr->OUTf"] == pytest.approx(0.2e-9 - 25e-12, abs=6e-12), arcs
        assert trans["INr->OUTf"] is not None, trans
    else:
        assert arcs["INr->OUTf"] is None and trans["INr->OUTf"] is None, (arcs, trans)


# ------------------------------------------------------------------ char/si/report.py logic: a missing result
def logic_report_on(tmp_path, damage):
    """char/si/report.py logic on a copy of build's truth-table results, cell stats and check results
    with damage(results list, build copy) applied: (exit status, stderr lines, report written)."""
    res = json.loads(RES.read_text())
    b = tmp_path / "build"
    for c in {r["cell"] for r in res if (Path(ROOT) / "cells" / r["cell"] / f"{r['cell']}.cell").exists()}:
        for f in [f"cells/{c}/{c}.stats.json"] + [f"verify/{c}/{s}" for s in
                                                   ("drc/drc.json", "lvs/lvs.json", "array/drc/drc.json", "array/lvs/lvs.json")]:
            (b / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(Path(BUILD) / f, b / f)
    damage(res, b)
    js, out = tmp_path / "results.json", tmp_path / "si_logic.md"
    js.write_text(json.dumps(res))
    p = subprocess.run([PY, str(Path(ROOT) / "char" / "si" / "report.py"), "logic", "--results", str(js), "--build", str(b),
                        "--out", str(out)], capture_output=True, text=True, env=ENV, timeout=120)
    return p.returncode, p.stderr.strip().splitlines(), out.exists()


def drop_run(res, cell, corner):
    res[:] = [r for r in res if (r["cell"], r["corner"]) != (cell, corner)]


@pytest.mark.parametrize("damage,said", [
    (lambda res, b: None, None),
    (lambda res, b: drop_run(res, "si_nor2_f1", "ss27"), "no truth-table result for si_nor2_f1 ss27"),
    (lambda res, b: (b / "verify" / "si_iv" / "array" / "lvs" / "lvs.json").unlink(),
     "si_iv/array/lvs/lvs.json: check result does not exist"),
    (lambda res, b: (b / "cells" / "si_vi" / "si_vi.stats.json").write_text("{"), "si_vi.stats.json: cell stats is no JSON"),
], ids=["built", "no-run", "no-check", "garbled-stats"])
def test_logic_report_with_a_result_missing_is_an_error(tmp_path, damage, said):
    """reports/si_logic.md's writer on build's results (written), and with a cell's run at a corner,
    a check result or a cell's stats missing or garbled: exit 2, one line, no report.  Before, the
    row was left out, the verdict read "not run", the stats "?"."""
    rc, err, wrote = logic_report_on(tmp_path, damage)
    if said is None:
        assert rc == 0 and wrote, err
        return
    assert rc == 2 and len(err) == 1 and err[0].startswith("report.py: error: ") and said in err[0], (rc, err)
    assert not wrote
