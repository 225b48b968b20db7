"""The C++ tool: rule reader, GDS writer, determinism, errors, negative checks; z3's resource
limits and answers (a stopped or "unknown" proof is never proven, a stopped or "unknown" search
is one error line, the hang guard too). `make bench` (verify/bench.py) on a tool that fails:
exit 2 with one line; verify/report_cells.py: counts, never times, and a check result that is not there
is an error, never "not run" (no build needed)."""
import json
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

import planted
from conftest import PY, ROOT, TOOL, Z3, run_tool

pytestmark = pytest.mark.heavy  # z3 solves, a kit DRC and a kit LVS

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
INV = os.path.join(ROOT, "cells", "inv_x1", "inv_x1.cell")


def test_rule_reader_equals_kit_values():
    out = subprocess.run([TOOL, "--print-rules"], capture_output=True, text=True, check=True).stdout
    used = json.loads(out)
    kit = json.load(open(f"{KIT}/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"))["drc_rules"]
    lef = open(f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read()
    checked = 0
    for key, val in used.items():
        if key in ("template_height", "site"):
            continue
        if "." in key:  # tech LEF value, e.g. Metal1.PITCH
            layer, field = key.split(".")
            block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", lef, re.S).group(1)
            want = float(re.search(rf"^\s*{field}\s+([\d.]+)", block, re.M).group(1))
        else:
            want = kit[key]
        assert val == pytest.approx(want, abs=1e-9), key
        checked += 1
    assert checked >= 30
    # the template follows from the tracks: 12 Metal1 pitches, one Metal2 pitch
    assert used["template_height"] == pytest.approx(12 * used["Metal1.PITCH"])
    assert used["site"] == pytest.approx(used["Metal2.PITCH"])


def test_gds_reads_back_as_drawn(tmp_path):
    r = run_tool(INV, tmp_path, "--dump-shapes")
    assert r.returncode == 0, r.stderr
    meant = sorted(tuple(int(v) for v in re.split(r"[/ ]", line))
                   for line in open(tmp_path / "inv_x1.shapes").read().splitlines())
    ly = kdb.Layout()
    ly.read(str(tmp_path / "inv_x1.gds"))
    assert ly.dbu == pytest.approx(0.001)
    top = ly.top_cell()
    assert top.name == "inv_x1"
    got = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_box() or s.is_polygon():
                b = s.bbox()
                assert s.polygon.is_box()
                got.append((info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
    assert sorted(got) == meant
    texts = {s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    assert texts == {"A", "Y", "VDD", "VSS"}


def test_same_input_gives_identical_gds_and_lef(tmp_path):
    for d in ("a", "b"):
        assert run_tool(INV, tmp_path / d).returncode == 0
    for ext in ("gds", "lef"):
        assert (tmp_path / "a" / f"inv_x1.{ext}").read_bytes() == (tmp_path / "b" / f"inv_x1.{ext}").read_bytes()


BAD = {
    "syntax": ("cell bad\npins A:input Y:output VDD:power VSS:ground\nnmos MN0 d=Y g=A s=VSS w=0.74\n",
               "needs d= g= s= w= l="),
    "unknown_net": ("cell bad\npins A:input Y:output VDD:power VSS:ground\nnmos MN0 d=Z g=A s=VSS w=0.74 l=0.13\n",
                    "unknown net 'Z'"),
    "unsatisfiable": ("cell bad\nsites 1\npins A:input Y:output VDD:power VSS:ground\n"
                      "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\npmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\n",
                      "unsatisfiable"),
    "too_wide": ("cell bad\npins A:input Y:output VDD:power VSS:ground\nnmos MN0 d=Y g=A s=VSS w=2.5 l=0.13\n",
                 "exceeds the row"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_description_gives_one_clear_error_and_no_outputs(tmp_path, case):
    text, needle = BAD[case]
    d = tmp_path / "bad"
    d.mkdir()
    (d / "bad.cell").write_text(text)
    out = tmp_path / "out"
    r = run_tool(str(d / "bad.cell"), out)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "bad.cell" in lines[0] and needle in lines[0], r.stderr
    assert not list(out.glob("*.gds")) and not list(out.glob("*.lef"))


def test_missing_pdk_root_is_a_clear_error(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = run_tool(INV, tmp_path, env=env)
    assert r.returncode != 0 and r.stderr.strip().count("\n") == 0 and "PDK_ROOT" in r.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_no_option_changes_a_kit_rule(tmp_path):
    """The tool reads every rule value from the kit and takes none on its command line: an
    option that would set one is refused with the usage, and nothing is written."""
    r = run_tool(INV, tmp_path, "--rule", "M1_b=0.175")
    assert r.returncode == 2 and r.stderr.startswith("usage: budrift"), r.stderr
    assert not list(tmp_path.glob("*"))


SPACE_CUT_CELL = "buf_x1"     # its gap-track bar is a whole Metal1 island at exactly M1.b from the next


def test_metal1_space_one_step_under_the_rule_is_a_drc_violation(tmp_path, record_property):
    """The CI contract's spacing cut below the rule: a copy of a built cell with one Metal1
    island moved one grid step towards a neighbour at exactly M1.b (tests/patches/m1_space_cut.py,
    its pin shape with it). The kit DRC reports M1.b and nothing else; the built cell itself, at
    exactly M1.b, is clean (tests/test_library.py judges every built cell)."""
    gds = os.path.join(ROOT, "build", "cells", SPACE_CUT_CELL, f"{SPACE_CUT_CELL}.gds")
    bad, said = planted.damage("m1_space_cut.py", gds, tmp_path / f"{SPACE_CUT_CELL}.gds")
    print(said)
    assert "space 0.180 -> 0.175 um" in said, said
    d = subprocess.run([PY, f"{ROOT}/verify/drc.py", "--gds", str(bad), "--top", SPACE_CUT_CELL,
                        "--out", str(tmp_path / "drc")], capture_output=True, text=True)
    assert d.returncode == 1, d.stdout + d.stderr
    cats = json.load(open(tmp_path / "drc" / "drc.json"))["categories"]
    record_property("planted", f"m1_space_cut.py ({SPACE_CUT_CELL}, space 0.175 um, M1.b 0.180): kit DRC {cats}")
    assert cats.get("M1.b", 0) > 0 and set(cats) == {"M1.b"}, cats


def test_space_cut_refuses_a_cell_with_nothing_at_the_rule(tmp_path):
    """The planted bug's own input check: inv_x1 has no Metal1 island at exactly M1.b from
    another, so the script stops with one line and writes nothing (never a copy left unharmed)."""
    gds = os.path.join(ROOT, "build", "cells", "inv_x1", "inv_x1.gds")
    r = subprocess.run([PY, str(planted.patch_file("m1_space_cut.py")), gds, str(tmp_path / "x.gds")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "no whole Metal1 island at exactly M1.b" in r.stderr, r.stderr
    assert not (tmp_path / "x.gds").exists()


def test_wrong_width_in_cdl_gives_lvs_mismatch(tmp_path):
    gds = os.path.join(ROOT, "build", "cells", "inv_x1", "inv_x1.gds")
    cdl = open(os.path.join(ROOT, "cells", "inv_x1", "inv_x1.cdl")).read()
    bad = cdl.replace("w=0.74u", "w=0.64u")
    assert bad != cdl
    (tmp_path / "inv_x1.cdl").write_text(bad)
    r = subprocess.run([PY, f"{ROOT}/verify/lvs.py", "--gds", gds, "--cdl", str(tmp_path / "inv_x1.cdl"),
                        "--top", "inv_x1", "--out", str(tmp_path / "lvs")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert json.load(open(tmp_path / "lvs" / "lvs.json"))["match"] is False


# ------------------------------------------------------------------ verify/bench.py's exit codes (no build needed)
@pytest.mark.parametrize("body,names", [
    # a tool killed by a signal: exit 1 before, a miss's code (bench has none)
    ("kill -SEGV $$", "cells/inv_x1/inv_x1.cell: {tool} failed (exit -11)"),
    # a tool that ends 0 and writes nothing: a traceback with exit 1 before
    ("exit 0", "inv_x1/inv_x1.stats.json: No such file or directory"),
], ids=["killed", "silent"])
def test_bench_tool_failure_is_one_line_exit_2(tmp_path, body, names):
    tool = tmp_path / "budrift"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    p = subprocess.run([PY, f"{ROOT}/verify/bench.py", "--tool", str(tool), "--z3", "z3", "inv_x1"],
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert len(err) == 1 and err[0].startswith("bench: error: ") and names.format(tool=tool) in err[0], p.stderr


def test_unexpected_exception_is_one_line_exit_2(tmp_path):
    """An exception that is not the tool's own error (here std::invalid_argument, from a z3
    whose model holds a value that is no number) ends with one line `budrift: internal
    error: ...` and exit 2 (it aborted, exit 134), and no GDS/LEF; bad input keeps exit 1."""
    z3 = tmp_path / "z3"
    z3.write_text("#!/bin/sh\necho sat\necho '(model (define-fun ns () Int x))'\necho ' :rlimit-count 5)'\n")
    z3.chmod(0o755)
    out = tmp_path / "out"
    r = subprocess.run([TOOL, "--cell", INV, "--out", str(out), "--z3", str(z3)], capture_output=True, text=True)
    assert r.returncode == 2, (r.returncode, r.stderr)
    assert r.stderr.splitlines() == ["budrift: internal error: stol"], r.stderr
    assert not list(out.glob("*.gds")) and not list(out.glob("*.lef"))


# ------------------------------------------------------------------ z3's resource limits (solve.hpp)
def cell_copy(tmp_path, name, extra):
    """A copy of cells/NAME/NAME.cell with `extra` lines added (the description's rlimit keys)."""
    d = tmp_path / "cells" / name
    d.mkdir(parents=True)
    (d / f"{name}.cell").write_text(open(os.path.join(ROOT, "cells", name, f"{name}.cell")).read() + extra)
    return str(d / f"{name}.cell")


def solve(tmp_path, cell_file, tag, z3=Z3):
    """The tool's run of cell_file into tmp_path/tag: (process, stats or None, out folder)."""
    out = tmp_path / tag
    r = subprocess.run([TOOL, "--cell", cell_file, "--out", str(out), "--z3", z3], capture_output=True, text=True)
    name = os.path.basename(cell_file)[:-len(".cell")]
    stats = json.load(open(out / f"{name}.stats.json")) if (out / f"{name}.stats.json").exists() else None
    return r, stats, out


@pytest.fixture(scope="module")
def inv_counts(tmp_path_factory):
    """inv_x1's runs at the tool's limits: their counts, the limits' other side below."""
    r, s, _ = solve(tmp_path_factory.mktemp("inv"), INV, "dflt")
    assert r.returncode == 0, r.stderr
    assert s["proven_minimal"] and not s["proof_stopped"], s
    assert s["search_run_rlimit"] <= s["search_rlimit_limit"] and s["proof_run_rlimit"] <= s["proof_rlimit_limit"], s
    return s


def test_proof_at_its_count_is_proven_and_under_it_not(tmp_path, inv_counts):
    """A proof whose limit is its own count proves the width; one with a tiny limit (the
    description's `rlimit proof 1000`) leaves it "NOT proven" (exit 0, the cell drawn as
    before, one stderr line saying so), never proven; the report says why."""
    at, s_at, _ = solve(tmp_path, cell_copy(tmp_path / "a", "inv_x1", f"rlimit proof {inv_counts['proof_run_rlimit']}\n"),
                        "at")
    assert at.returncode == 0 and s_at["proven_minimal"] and not s_at["proof_stopped"], at.stderr
    past, s, out = solve(tmp_path, cell_copy(tmp_path / "p", "inv_x1", "rlimit proof 1000\n"), "past")
    assert past.returncode == 0, past.stderr
    assert not s["proven_minimal"] and s["proof_stopped"] and s["proof_rlimit_limit"] == 1000, s
    assert s["sites"] == inv_counts["sites"]
    lines = past.stderr.strip().splitlines()
    assert len(lines) == 1 and "width NOT proven minimal: the proof reached its resource limit" in lines[0], past.stderr
    assert (out / "inv_x1.gds").exists() and (out / "inv_x1.lef").exists()
    rc = report_cells(tmp_path / "build", {"inv_x1": s})
    assert "| NOT proven (limit) |" in rc and "| proven |" not in rc, rc


def test_search_past_its_limit_is_one_line_and_no_outputs(tmp_path, inv_counts):
    """A width search whose limit is its own count solves the cell; one stopped by its limit
    (`rlimit search 1000`) is an error: one line naming the file and the limit, exit 1, no
    GDS or LEF (never "unsat", which would move on to another routing model)."""
    at, s_at, _ = solve(tmp_path, cell_copy(tmp_path / "a", "inv_x1",
                                            f"rlimit search {inv_counts['search_run_rlimit']}\n"), "at")
    assert at.returncode == 0 and s_at["proven_minimal"] and s_at["sites"] == inv_counts["sites"], at.stderr
    past, _, out = solve(tmp_path, cell_copy(tmp_path / "p", "inv_x1", "rlimit search 1000\n"), "past")
    lines = past.stderr.strip().splitlines()
    assert past.returncode == 1, past.stderr
    assert len(lines) == 1 and lines[0].startswith("budrift: error: ") and \
        "inv_x1.smt2: z3 reached the width search's resource limit (rlimit 1000) without an answer" in lines[0], lines
    assert not list(out.glob("*.gds")) and not list(out.glob("*.lef"))


def test_limit_past_z3s_largest_is_refused(tmp_path):
    """z3 refuses an rlimit over 4294967295 and then runs unbounded: the description's value
    is refused before any run (one line, exit 1)."""
    r, _, out = solve(tmp_path, cell_copy(tmp_path, "inv_x1", "rlimit search 4294967296\n"), "out")
    assert r.returncode == 1 and r.stderr.strip().count("\n") == 0, r.stderr
    assert "rlimit search must be an integer from 1 to 4294967295" in r.stderr
    assert not (out / "inv_x1.smt2").exists()


# a z3 that answers "unknown" (or hits the hang guard) for the files matching PATTERN and
# runs the real z3 for the others
STAND_IN_Z3 = """#!/bin/sh
for f; do :; done
case "$f" in
  {pattern}) printf '{answer}' ;;
  *) exec {z3} "$@" ;;
esac
"""


def stand_in_z3(tmp_path, pattern, answer):
    tmp_path.mkdir(parents=True, exist_ok=True)
    z3 = tmp_path / "z3"
    z3.write_text(STAND_IN_Z3.format(pattern=pattern, answer=answer, z3=Z3))
    z3.chmod(0o755)
    return str(z3)


UNKNOWN = 'unknown\\n(error "line 9 column 10: model is not available")\\n(:rlimit-count 7)\\n'


def test_unknown_proof_is_never_proven(tmp_path):
    """z3 printing "unknown" for the proof: not proven, never proven; the same stand-in
    that passes every file to z3 proves the width."""
    ok, s_ok, _ = solve(tmp_path, INV, "through", stand_in_z3(tmp_path / "a", "*.nothing", ""))
    assert ok.returncode == 0 and s_ok["proven_minimal"], ok.stderr
    r, s, _ = solve(tmp_path, INV, "unknown", stand_in_z3(tmp_path / "b", "*.minimal.smt2", UNKNOWN))
    assert r.returncode == 0, r.stderr
    assert not s["proven_minimal"] and s["proof_stopped"] and s["proof_rlimit"] == 7, s


@pytest.mark.parametrize("cell,pattern,file", [
    ("inv_x1", "*/inv_x1.smt2", "inv_x1.smt2"),                # the width search
    ("si_inv_f1", "*.check.smt2", "si_inv_f1.check.smt2"),     # a refinement check (a cell with bias lines)
], ids=["search", "check"])
def test_unknown_search_or_check_is_one_line_error(tmp_path, cell, pattern, file):
    """z3 printing "unknown" for a width search or a refinement check: an error, one line
    naming the file, exit 1, no GDS or LEF (never an answer, never unsat)."""
    cf = os.path.join(ROOT, "cells", cell, f"{cell}.cell")
    r, _, out = solve(tmp_path, cf, "out", stand_in_z3(tmp_path, pattern, UNKNOWN))
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1 and len(lines) == 1, r.stderr
    assert f"{file}: z3 reached the width search's resource limit" in lines[0], lines
    assert not list(out.glob("*.gds")) and not list(out.glob("*.lef"))


def test_hang_guard_hit_is_one_line_error(tmp_path):
    """z3 stopped by the wall-clock hang guard (-T, it prints "timeout"): an error, one
    line, exit 1, no GDS or LEF; never an answer."""
    r, _, out = solve(tmp_path, INV, "out", stand_in_z3(tmp_path, "*.minimal.smt2", "timeout\\n(:rlimit-count 7)\\n"))
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1 and len(lines) == 1, r.stderr
    assert "inv_x1.minimal.smt2: z3 ran into the hang guard (-T:3000 s of wall time)" in lines[0], lines
    assert not list(out.glob("*.gds")) and not list(out.glob("*.lef"))


# ------------------------------------------------------------------ verify/report_cells.py (no build needed)
def checked(build, cells):
    """build/verify as check_cells.py and kit_xor.py leave it for `cells`: clean DRC, matching LVS
    (alone and in the array) and no kit cell as wide (no checks run)."""
    v = build / "verify"
    for c in cells:
        for sub, r in (("drc/drc.json", {"main": 0, "extra": 0}), ("lvs/lvs.json", {"match": True}),
                       ("array/drc/drc.json", {"main": 0, "extra": 0}), ("array/lvs/lvs.json", {"match": True})):
            (v / c / sub).parent.mkdir(parents=True, exist_ok=True)
            (v / c / sub).write_text(json.dumps(r))
    (v / "kit_xor.json").write_text(json.dumps({"cells": {c: {"closest": None, "equal": []} for c in cells}}))


def report_cells(build, stats):
    """reports/cells.md's text from `stats` ({cell: stats.json}) in build/cells and clean checks."""
    for c, s in stats.items():
        (build / "cells" / c).mkdir(parents=True, exist_ok=True)
        (build / "cells" / c / f"{c}.stats.json").write_text(json.dumps(s))
    checked(build, stats)
    out = build / "cells.md"
    p = subprocess.run([PY, f"{ROOT}/verify/report_cells.py", "--build", str(build), ",".join(stats), str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return out.read_text()


STATS = {"cell": "x", "class": "core", "sites": 3, "width_um": 1.44, "height_um": 5.04, "smt_vars": 10,
         "smt_asserts": 20, "solve_s": 1.5, "proof_s": 0.04, "solve_rlimit": 35105856, "proof_rlimit": 21770,
         "fixed_width": False, "proven_minimal": True, "proof_stopped": False, "wire_um": 1.0,
         "wire_optimal": True, "devices": 2, "kit": "sg13g2_inv_1"}


def test_report_shows_counts_not_times(tmp_path):
    """The report's solve column is z3's count (solve + proof, millions); two runs that differ
    only in their times give the same bytes; a different count is seen."""
    a = report_cells(tmp_path / "a", {"inv_x1": STATS})
    assert "| 35.13 | proven |" in a and "z3 count (M)" in a and "CPU" not in a, a
    b = report_cells(tmp_path / "b", {"inv_x1": dict(STATS, solve_s=9.9, proof_s=3.3)})
    assert a == b
    c = report_cells(tmp_path / "c", {"inv_x1": dict(STATS, proof_rlimit=STATS["proof_rlimit"] + 10_000)})
    assert c != a and "| 35.14 | proven |" in c


@pytest.mark.parametrize("drop", ["solve_rlimit", "proof_rlimit", "proof_stopped", "the file"])
def test_report_refuses_stats_without_the_counts(tmp_path, drop):
    """A stats file without a count (an older tool's), or none, is no report: exit non-zero
    naming what is missing, and no report written."""
    build = tmp_path / "b"
    (build / "cells" / "inv_x1").mkdir(parents=True)
    checked(build, ["inv_x1"])
    s = dict(STATS, proven_minimal=False)
    if drop in s:
        del s[drop]
        (build / "cells" / "inv_x1" / "inv_x1.stats.json").write_text(json.dumps(s))
    p = subprocess.run([PY, f"{ROOT}/verify/report_cells.py", "--build", str(build), "inv_x1", str(tmp_path / "r.md")],
                       capture_output=True, text=True)
    want = drop if drop in STATS else "inv_x1.stats.json: cell stats does not exist"
    assert p.returncode != 0 and want in p.stderr, p.stderr
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("damage,said", [
    ("verify/inv_x1/drc/drc.json", "inv_x1/drc/drc.json: DRC result does not exist"),
    ("verify/inv_x1/array/lvs/lvs.json", "inv_x1/array/lvs/lvs.json: LVS result does not exist"),
    ("verify/kit_xor.json", "kit_xor.json: kit XOR result does not exist"),
    ("xor entry", "kit_xor.json: no result for inv_x1"),
    ("lvs garbled", "inv_x1/lvs/lvs.json: LVS result is no JSON"),
    ("kit name", "no MACRO sg13g2_inv_99 (the kit cell of x)"),
])
def test_report_refuses_a_check_result_that_is_not_there(tmp_path, damage, said):
    """A cell's DRC or LVS result (alone or in its array) or its kit XOR that is missing or garbled,
    or a kit cell the kit's LEF does not hold: exit 2, one line naming it, no report.  Before:
    "not run", or "none" for the kit cell, in the report."""
    build = tmp_path / "b"
    s = dict(STATS, kit="sg13g2_inv_99") if damage == "kit name" else STATS
    (build / "cells" / "inv_x1").mkdir(parents=True)
    (build / "cells" / "inv_x1" / "inv_x1.stats.json").write_text(json.dumps(s))
    checked(build, ["inv_x1"])
    if damage == "xor entry":
        (build / "verify" / "kit_xor.json").write_text(json.dumps({"cells": {}}))
    elif damage == "lvs garbled":
        (build / "verify" / "inv_x1" / "lvs" / "lvs.json").write_text('{"match": tr')
    elif damage != "kit name":
        (build / damage).unlink()
    p = subprocess.run([PY, f"{ROOT}/verify/report_cells.py", "--build", str(build), "inv_x1", str(tmp_path / "r.md")],
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("report_cells.py: error: ") and said in err[0], err
    assert not (tmp_path / "r.md").exists()
