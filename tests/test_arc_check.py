"""One arc per cell re-simulated within 10 % of the COMMITTED Liberty (issue 12).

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
"""
import os
import re
import subprocess
import sys

import pytest

import planted
from conftest import ROOT, BUILD, load_module

sys.path.insert(0, os.path.join(ROOT, "char", "arc_check"))
import arc_check  # noqa: E402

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
    bug = planted.copy_and_patch("arc_check_load_doubled.diff", tmp_path / "bug", "char/cmos/liberty.py")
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
