"""One arc per cell re-simulated within 10 % of the COMMITTED Liberty
(the specification (Budrift — what the library is and what it must prove), section
"The CI contract").

char/arc_check/arc_check.py (its docstring has the arc rule and the bench) picks one arc of
every cell with timing in the committed budrift_{tt,ss}.lib (CMOS row cells) and
budrift_si_{tt,ss}.lib (SI cells), re-simulates it on the extracted netlist with its own
ngspice bench (no code of the characterisers) and compares it with the value git holds
(`git show HEAD:lib/lib/...`, not a file regenerated in the same run). All arcs run in four
batched decks (family x corner) in parallel.

NEGATIVE:
- a Liberty delay halved: in a copy of the committed text, the very value the check reads is
  halved, one cell at a time, for every CMOS and SI cell; the check flags exactly that arc.
- a copy of the check with every bench load doubled (tests/patches/arc_check_load_doubled.diff:
  a capacitor twice the index value; two si_inv_f1 inputs per SI output) differs from the
  committed tables beyond the tolerance for the CMOS inverter and the SI inverter: the bench
  measures its load.

Exit codes (no build needed): 1 is a miss and only that. A Liberty cut in half, a netlist that
is no text, an ngspice that reports nothing for a measurement and an internal error (a copy
of the check with tests/patches/arc_check_internal_error.diff) each end with exit 2, one
error line naming the file and no --json; an ngspice that reports every measurement failed
is a miss (exit 1).
"""
import json
import os
import re
import subprocess
import sys

import pytest

import planted
from conftest import ROOT, BUILD, load_module

sys.path.insert(0, os.path.join(ROOT, "char", "arc_check"))
import arc_check  # noqa: E402

pytestmark = pytest.mark.heavy  # one arc per cell simulated at tt and ss

CORNERS = ("tt", "ss")
LIBS = [f"lib/lib/budrift{fam}_{c}.lib" for c in CORNERS for fam in ("", "_si")]
EXTRACT = os.path.join(BUILD, "extract")


def committed(path):
    p = subprocess.run(["git", "-C", ROOT, "show", f"HEAD:{path}"], capture_output=True, text=True)
    assert p.returncode == 0, f"git show HEAD:{path}: {p.stderr.strip()}"
    return p.stdout


def corner_of(path):
    return path.rsplit("_", 1)[1][:-4]


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """{lib path: arcs} of the committed Liberty files, each arc with its re-simulated value."""
    out = tmp_path_factory.mktemp("arc_check")
    jobs = []
    for path in LIBS:
        name, arcs = arc_check.select_arcs(committed(path))
        assert name.endswith("_" + corner_of(path)), (path, name)
        jobs.append((corner_of(path), name, arcs))
    arc_check.simulate(jobs, EXTRACT, str(out), os.cpu_count() or 1)
    return dict(zip(LIBS, (j[2] for j in jobs)))


def timed_cells(text):
    """Cells with a cell_rise/cell_fall table, by a plain text scan (not the check's rule)."""
    cells, cur = set(), None
    for line in text.splitlines():
        m = re.match(r"\s*cell \((\w+)\)", line)
        cur = m.group(1) if m else cur
        if re.match(r"\s*cell_(rise|fall) \(", line):
            cells.add(cur)
    return cells


@pytest.mark.parametrize("path", LIBS)
def test_arcs_within_10pct_of_committed_liberty(checked, path):
    arcs = checked[path]
    assert {a.cell for a in arcs} == timed_cells(committed(path))     # one arc for every timed cell
    assert len(arcs) >= (10 if "_si_" in path else 9)
    bad = arc_check.failures(arcs)
    assert not bad, f"{path} (committed): arcs beyond {100 * arc_check.TOLERANCE:g} %:\n" + \
        "\n".join(arc_check.report(bad, corner_of(path)))


def compare_with(arcs_sim, arcs_lib):
    """Copy the simulated values onto the arcs the check's rule reads from another Liberty text
    (the same arcs at the same points): the bench result does not depend on the table values."""
    sims = {a.key: a for a in arcs_sim}
    for a in arcs_lib:
        s = sims.get(a.key)
        assert s is not None and (s.slew, s.load) == (a.slew, a.load), f"{a.cell}: arc {a.label()} was not simulated"
        a.sim = s.sim
    return arcs_lib


def halve(text, arc):
    """The Liberty text with the value the check reads for `arc` halved (cell, output pin,
    timing group of the related pin, table, middle point), everything else unchanged."""
    c = re.search(rf"^\s*cell \({arc.cell}\) \{{", text, re.M).end()
    p = text.index(f"pin ({arc.out})", c)
    t = text.index(f'related_pin : "{arc.related}";', p)
    v = text.index("values (", text.index(f"{arc.table} (", t)) + len("values (")
    end = text.index(");", v)
    nums = list(re.finditer(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text[v:end]))
    if arc.load is None:                        # 1-D SI table: the middle slew
        flat = len(nums) // 2
    else:                                       # square CMOS table: middle slew row, middle load
        side = int(round(len(nums) ** 0.5))
        flat = (side // 2) * side + side // 2
    m = nums[flat]
    new = f"{float(m.group(0)) / 2:.6g}"
    return text[:v + m.start()] + new + text[v + m.end():]


@pytest.mark.parametrize("path", [p for p in LIBS if p.endswith("_tt.lib")])
def test_halved_delay_is_caught(checked, path):
    """NEGATIVE: one cell at a time, the checked delay halved in a copy of the committed file:
    that arc is flagged (about -50 % of the bench becomes +100 %), the others keep their verdict."""
    text = committed(path)
    sims = checked[path]
    before = {a.key: a in arc_check.failures(sims) for a in sims}
    for arc in sims:
        damaged = halve(text, arc)
        _, arcs = arc_check.select_arcs(damaged)
        arcs = compare_with(sims, arcs)
        hit = next(a for a in arcs if a.key == arc.key)
        assert hit.value == pytest.approx(arc.value / 2, rel=1e-5), (arc.cell, hit.value, arc.value)
        flagged = {a.key for a in arc_check.failures(arcs)}
        assert arc.key in flagged, (arc.cell, arc_check.report([hit], "tt"))
        assert flagged - {arc.key} == {k for k, bad in before.items() if bad} - {arc.key}
    # the damage is also caught on arcs whose committed value passes (CMOS and SI alike)
    assert any(not bad for bad in before.values())


def test_doubled_bench_load_is_caught(checked, tmp_path, record_property):
    """NEGATIVE (tests/patches/arc_check_load_doubled.diff): a copy of the check whose bench has
    every load doubled moves the CMOS and the SI inverter's arc beyond the tolerance (the check
    sees its load, not only the input edge)."""
    bug = planted.copy_and_patch("arc_check_load_doubled.diff", tmp_path / "bug", "char/cmos/liberty.py",
                                 "verify/vcommon.py")
    doubled_check = load_module(bug / "char" / "arc_check" / "arc_check.py", "arc_check_load_doubled")
    pick = {"inv_x1", "si_inv_f1"}
    jobs = []
    for path in ("lib/lib/budrift_tt.lib", "lib/lib/budrift_si_tt.lib"):
        _, arcs = doubled_check.select_arcs(committed(path))
        jobs.append(("tt", os.path.basename(path)[:-4], [a for a in arcs if a.cell in pick]))
    doubled_check.simulate(jobs, EXTRACT, str(tmp_path / "sim"), 2)
    doubled = [a for _, _, arcs in jobs for a in arcs]
    assert {a.cell for a in doubled} == pick
    normal = {a.key: a for p in ("lib/lib/budrift_tt.lib", "lib/lib/budrift_si_tt.lib") for a in checked[p]}
    record_property("planted", "arc_check_load_doubled.diff: " + "; ".join(
        " ".join(ln.split()) for ln in arc_check.report(doubled, "tt")))
    for a in doubled:
        assert not arc_check.failures([normal[a.key]]), arc_check.report([normal[a.key]], "tt")
        assert a in arc_check.failures([a]), arc_check.report([a], "tt")
        # a larger capacitor is slower; two SI diode loads in parallel take the current at a
        # lower node voltage, so the output swings less and the current crosses I/2 sooner
        assert (a.sim > normal[a.key].sim) != a.si, (a.cell, a.sim, normal[a.key].sim)


# ------------------------------------------------------------------ exit codes
ARC_CHECK = os.path.join(ROOT, "char", "arc_check", "arc_check.py")


def run_arc_check(tmp_path, lib, extract, script=ARC_CHECK, path_first=None):
    """The check as make would run it, on one tt Liberty; (process, its --json path)."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    if path_first:                          # a stand-in ngspice ahead of the real one
        env["PATH"] = f"{path_first}:{env['PATH']}"
    out = tmp_path / "arcs.json"
    p = subprocess.run([sys.executable, str(script), "--extract", str(extract), "--out", str(tmp_path / "work"),
                        "--lib", f"tt={lib}", "--jobs", "1", "--json", str(out)],
                       capture_output=True, text=True, env=env, timeout=300)
    return p, out


def assert_cannot_judge(p, out, names):
    """Exit 2 (not 1, a miss), exactly one stderr line `arc_check: error: ...` naming `names`,
    no --json and no temporary file beside it."""
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("arc_check: error: ") and names in err[0], p.stderr
    assert not out.exists() and not list(out.parent.glob(f"{out.name}*.tmp")), "output written"


def committed_lib(tmp_path, text=None):
    lib = tmp_path / "budrift_tt.lib"
    lib.write_text(committed("lib/lib/budrift_tt.lib") if text is None else text)
    return lib


def cdl_extract(tmp_path, arcs):
    """A stand-in extract folder: every arc cell's CDL (written as source) as NAME/NAME.spice (the pins the
    bench binds; nothing is simulated with it)."""
    ext = tmp_path / "extract"
    for a in arcs:
        (ext / a.cell).mkdir(parents=True, exist_ok=True)
        (ext / a.cell / f"{a.cell}.spice").write_text(open(os.path.join(ROOT, "cells", a.cell, f"{a.cell}.cdl")).read())
    return ext


def fake_ngspice(tmp_path, body):
    """A `ngspice` script (called as `ngspice -b arcs.sp` in the deck's folder)."""
    d = tmp_path / "bin"
    d.mkdir()
    (d / "ngspice").write_text("#!/bin/sh\n" + body + "\n")
    (d / "ngspice").chmod(0o755)
    return d


def test_liberty_cut_in_half_is_an_error_not_a_miss(tmp_path):
    text = committed("lib/lib/budrift_tt.lib")
    lib = committed_lib(tmp_path, text[:len(text) // 2])
    p, out = run_arc_check(tmp_path, lib, tmp_path / "extract")
    assert_cannot_judge(p, out, str(lib))


def test_unreadable_netlist_is_an_error_not_a_miss(tmp_path):
    lib = committed_lib(tmp_path)
    _, arcs = arc_check.select_arcs(lib.read_text())
    ext = tmp_path / "extract"
    for a in arcs:
        (ext / a.cell).mkdir(parents=True, exist_ok=True)
        (ext / a.cell / f"{a.cell}.spice").write_bytes(b"\xff\xfe\x00 not a netlist \x80\x81")
    p, out = run_arc_check(tmp_path, lib, ext)
    assert_cannot_judge(p, out, f"{ext}/{arcs[0].cell}/{arcs[0].cell}.spice: not a text netlist")


def test_ngspice_reporting_nothing_is_an_error_not_a_miss(tmp_path):
    """An ngspice that exits 0 and reports no measurement: the check cannot judge (it used to
    read every arc as `no crossing`, exit 1)."""
    lib = committed_lib(tmp_path)
    _, arcs = arc_check.select_arcs(lib.read_text())
    ngspice = fake_ngspice(tmp_path, "echo 'Circuit: * arc_check'; exit 0")
    p, out = run_arc_check(tmp_path, lib, cdl_extract(tmp_path, arcs), path_first=ngspice)
    assert_cannot_judge(p, out, f"{tmp_path / 'work'}/budrift_tt_tt/arcs.log: ngspice reported nothing for "
                                f"measurement t0 ({arcs[0].cell})")


def test_every_measurement_failed_is_a_miss(tmp_path):
    """The other side: an ngspice that says every measurement failed (no crossing) is a miss,
    exit 1, with the verdicts in --json."""
    lib = committed_lib(tmp_path)
    _, arcs = arc_check.select_arcs(lib.read_text())
    ngspice = fake_ngspice(tmp_path, "grep -i '^[.]meas' \"$2\" | sed 's/$/ failed!/'; exit 0")
    p, out = run_arc_check(tmp_path, lib, cdl_extract(tmp_path, arcs), path_first=ngspice)
    assert p.returncode == 1 and p.stderr == "", (p.returncode, p.stdout[-2000:], p.stderr)
    got = json.load(open(out))
    assert len(got) == len(arcs) and all(r["sim"] is None for r in got)
    assert p.stdout.count("no crossing") == len(arcs)


def test_internal_error_exits_2_not_1(tmp_path):
    """A copy of the check with a deliberate IndexError in its deck writer
    (tests/patches/arc_check_internal_error.diff) stops with exit 2 and one line."""
    bug = planted.copy_and_patch("arc_check_internal_error.diff", tmp_path / "bug", "char/cmos/liberty.py",
                                 "verify/vcommon.py")
    p, out = run_arc_check(tmp_path, committed_lib(tmp_path), tmp_path / "extract",
                           script=bug / "char" / "arc_check" / "arc_check.py")
    assert_cannot_judge(p, out, f"{tmp_path / 'work'}: internal error IndexError")
