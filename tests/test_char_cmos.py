"""CMOS characterization flow (char/cmos): SPICE -> Liberty.

1. The flow itself, on the kit's sg13g2_inv_1 (kit netlist) with a reduced
   2x3 table at tt: OpenSTA reads it, load monotonicity, closeness to the
   kit's own Liberty; a copy of the characteriser with the bench load doubled
   (tests/patches/characterize_load_doubled.diff) is caught.  The batch
   runner (many points per ngspice run): a point gives the same numbers
   alone or in a batch, and one that does not settle is re-run with its
   window doubled.  The time step control against a 20x finer step.
2. The SHIPPED lib/lib/budrift_{tt,ss,ff}.lib: sta and OpenROAD read all
   three with no error or warning; every row cell (class core) is there
   with the pins, function and area of its .cell / stats JSON and full 7x7
   tables. (One arc per cell re-simulated against the committed tables, with
   an independent bench: tests/test_arc_check.py.)
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAR = os.path.join(ROOT, "char", "cmos")
sys.path.insert(0, CHAR)
import characterize  # noqa: E402
import compare       # noqa: E402
import liberty       # noqa: E402
import mkdesc        # noqa: E402
import planted       # noqa: E402  (tests/planted.py: the planted bugs, applied to copies)

SHIPPED = {c: os.path.join(ROOT, "lib", "lib", f"budrift_{c}.lib") for c in ("tt", "ss", "ff")}
BUILD = os.path.join(ROOT, "build")

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/"
                       "sg13g2_stdcell_typ_1p20V_25C.lib")
CELLS = os.path.join(CHAR, "cells")
GRID = "2x3"

# Closeness to the kit Liberty (kit tables are from its own netlists and
# conditions; ours from the pre-layout kit netlist): 15 % + 3 ps.
KIT_RTOL, KIT_ATOL = 0.15, 0.003
# Regression tolerance between two runs of our own flow: 5 % + 2 ps.
REG_RTOL, REG_ATOL = 0.05, 0.002



def run_flow(out_dir, cells, *extra, corners="tt", char=CHAR):
    """Liberty of `cells` at tt from characterize.py in folder `char` (default the checkout's)."""
    cmd = [sys.executable, os.path.join(char, "characterize.py"),
           *[os.path.join(CELLS, c + ".json") for c in cells],
           "--corners", corners, "--out-dir", str(out_dir), "--quiet",
           "--jobs", str(os.cpu_count() or 1), *extra]
    p = subprocess.run(cmd, capture_output=True, text=True,
                       env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    assert p.returncode == 0, p.stdout + p.stderr
    return os.path.join(str(out_dir), "lib", "budrift_tt.lib")


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    d = tmp_path_factory.mktemp("char_cmos")
    normal = run_flow(d / "normal", ["sg13g2_inv_1"], "--grid", GRID)
    # the planted bug: a patched copy of characterize.py beside copies of the modules it imports
    bug = planted.copy_and_patch("characterize_load_doubled.diff", d / "bug", *(
        f"char/cmos/{m}.py" for m in ("boolfn", "liberty", "sequential")), "verify/vcommon.py")
    doubled = run_flow(d / "doubled", ["sg13g2_inv_1"], "--grid", GRID, char=bug / "char" / "cmos")
    return normal, doubled


def inv_cell(path):
    return compare.load_cells(path)["sg13g2_inv_1"]


def sta(script, tmp_path):
    f = tmp_path / "s.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-exit", str(f)], capture_output=True,
                       text=True, cwd=tmp_path, timeout=60)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    bad = [ln for ln in out.splitlines() if "Error" in ln or "Warning" in ln]
    assert not bad, out
    return out


def test_sta_reads_and_times(libs, tmp_path):
    normal, _ = libs
    (tmp_path / "top.v").write_text(
        "module top(a, y);\n input a; output y; wire n1;\n"
        " sg13g2_inv_1 u1 (.A(a), .Y(n1));\n sg13g2_inv_1 u2 (.A(n1), .Y(y));\n"
        "endmodule\n")
    out = sta(f"read_liberty {normal}\nread_verilog top.v\nlink_design top\n"
              "set_input_transition 0.05 [get_ports a]\nset_load 0.01 [get_ports y]\n"
              "report_checks -from [get_ports a] -to [get_ports y] -unconstrained\n",
              tmp_path)
    assert "data arrival time" in out


def test_library_structure(libs):
    normal, _ = libs
    with open(normal) as f:
        root = liberty.parse(f.read())
    lib = root.one("library")
    assert lib.args == ["budrift_tt"]
    assert lib.attrs["time_unit"].strip('"') == "1ns"
    assert lib.complex["capacitive_load_unit"][0] == ["1", "pf"]
    assert float(lib.attrs["nom_voltage"]) == 1.2
    assert float(lib.attrs["nom_temperature"]) == 25
    assert float(lib.attrs["slew_lower_threshold_pct_rise"]) == 20
    cell = lib.one("cell", "sg13g2_inv_1")
    assert {g.args[0] for g in cell.find("pg_pin")} == {"VDD", "VSS"}
    assert len(cell.find("leakage_power")) == 2
    assert 1e-3 < float(cell.one("pin", "A").attrs["capacitance"]) < 1e-2   # pF
    tabs = liberty.timing_tables(cell)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "rise_power", "fall_power"):
        i1, i2, v = tabs[("Y", "A", k)]
        assert (len(i1), len(i2)) == (2, 3)
        # indices are a subset of the kit's own inv_1 indices
        kit = liberty.timing_tables(
            compare.load_cells(KIT_LIB, ["sg13g2_inv_1"])["sg13g2_inv_1"])
        ki1, ki2, _ = kit[("Y", "A", "cell_rise")]
        assert set(i1) <= set(ki1) and set(i2) <= set(ki2)


def test_delay_monotonic_in_load(libs):
    normal, _ = libs
    tabs = liberty.timing_tables(inv_cell(normal))
    for k in compare.DELAY_KINDS:
        _, _, v = tabs[("Y", "A", k)]
        for row in v:
            assert all(b > a for a, b in zip(row, row[1:])), (k, row)


def test_close_to_kit(libs):
    normal, _ = libs
    kit = compare.load_cells(KIT_LIB, ["sg13g2_inv_1"])["sg13g2_inv_1"]
    rows = compare.compare_cell(inv_cell(normal), kit, rtol=KIT_RTOL, atol=KIT_ATOL)
    assert len(rows) == 4
    for key, mean, worst, fails, n in rows:
        assert fails == 0, (key, worst)


def test_doubled_load_is_caught(libs, record_property):
    """NEGATIVE (tests/patches/characterize_load_doubled.diff): the characteriser with its
    bench load doubled must fail both the regression check against the normal run and the
    closeness check against the kit."""
    normal, doubled = libs
    a, b = inv_cell(normal), inv_cell(doubled)
    # sanity: the normal run passes its own regression check
    assert all(r[3] == 0 for r in compare.compare_cell(a, a, rtol=REG_RTOL, atol=REG_ATOL))
    reg = compare.compare_cell(b, a, rtol=REG_RTOL, atol=REG_ATOL)
    kit = compare.load_cells(KIT_LIB, ["sg13g2_inv_1"])["sg13g2_inv_1"]
    near = compare.compare_cell(b, kit, rtol=KIT_RTOL, atol=KIT_ATOL)
    worst = lambda rows: max(abs(r[2][0]) for r in rows)   # noqa: E731  (largest relative difference)
    record_property("planted", f"characterize_load_doubled.diff: {sum(r[3] for r in reg)} of {sum(r[4] for r in reg)} points beyond the regression "
          f"bound (worst {100 * worst(reg):.1f} %), {sum(r[3] for r in near)} of {sum(r[4] for r in near)} "
          f"beyond the kit bound (worst {100 * worst(near):.1f} %)")
    assert sum(r[3] for r in reg) >= 8, reg      # most load>min points of 4 tables
    assert sum(r[3] for r in near) > 0, near


def batch_points():
    """Three points of the inv_1 arc; "short" has a 1 ns window, too short for
    its 0.18 pF load to settle (it needs two doublings, to 4 ns)."""
    i1, i2 = characterize.kit_indices()
    win = lambda s, c: characterize.first_window(s, c, "tanh")   # noqa: E731
    return {"short": (i1[1], i2[5], 1e-9),
            "fast": (i1[0], i2[0], win(i1[0], i2[0])),
            "slow": (i1[6], i2[6], win(i1[6], i2[6]))}


def measure(tmp_path, name, points):
    cell = characterize.Cell(os.path.join(CELLS, "sg13g2_inv_1.json"))
    wdir = characterize.deck_dir(str(tmp_path / name))
    res = characterize.measure_arc(cell, "tt", cell.arcs()[0], points, wdir, "arc", "tanh")
    return res, sorted(f for f in os.listdir(wdir) if f.endswith(".sp"))


def test_batch_equals_single_points(tmp_path):
    pts = batch_points()
    batch, decks = measure(tmp_path, "batch", pts)
    assert decks == ["arc.sp", "arc_retry1.sp", "arc_retry2.sp"]    # short was re-run twice
    for k, p in pts.items():
        alone, _ = measure(tmp_path, k, {k: p})
        assert alone[k] == batch[k], k
    # the re-run point is the point at the window it ended with
    s, c, _ = pts["short"]
    direct, decks = measure(tmp_path, "direct", {"short": (s, c, 4e-9)})
    assert decks == ["arc.sp"] and direct["short"] == batch["short"]


def test_unsettled_point_is_an_error(tmp_path, monkeypatch):
    """NEGATIVE: with one retry only, the short point never settles."""
    monkeypatch.setattr(characterize, "MAX_RETRIES", 1)
    with pytest.raises(characterize.CharError, match="did not settle"):
        measure(tmp_path, "neg", {"short": batch_points()["short"]})


def step_point(tmp_path, name, si, li, edit):
    """Liberty numbers of the kit buf_1 at kit index (si, li), tt, with the
    deck text changed by edit(deck, slew)."""
    cell = characterize.Cell(os.path.join(CELLS, "sg13g2_buf_1.json"))
    i1, i2 = characterize.kit_indices()
    s, c = i1[si], i2[li]
    pts = [(s, c, characterize.first_window(s, c, "tanh"))]
    deck, infos = characterize.arc_deck(cell, "tt", cell.arcs()[0], pts, "tanh")
    wdir = characterize.deck_dir(str(tmp_path / name))
    (v,) = characterize.run_batch(os.path.join(wdir, "p.sp"), edit(deck, s), 1)
    assert characterize.settled(v, infos[0])
    return characterize.arc_result(v, infos[0])


def max_step_as(f):
    """Deck edit: the tran maximum step replaced by f(step, slew)."""
    return lambda deck, slew: re.sub(
        r"^(tran 1p \S+ 0 )(\S+)$", lambda m: m.group(1) + f"{f(float(m.group(2)), slew):.6g}",
        deck, flags=re.M)


def worst_deviation(got, ref):
    return max(abs(got[k] / ref[k] - 1) for k in ref)


# (slew index, load index): a fast output edge after a slow input; a slow
# output edge after a fast input (the largest load: internal energy is a small
# difference of large charges there)
STEP_POINTS = [(4, 0), (0, 6)]


@pytest.mark.parametrize("si,li", STEP_POINTS)
def test_time_step_converged(tmp_path, si, li):
    """Every Liberty number of a point within 0.5 % of a run with a 20x finer
    maximum step."""
    ref = step_point(tmp_path, "ref", si, li, max_step_as(lambda t, s: t / 20))
    got = step_point(tmp_path, "ours", si, li, lambda deck, s: deck)
    assert worst_deviation(got, ref) < 0.005, (got, ref)


def test_former_time_step_is_caught(tmp_path):
    """NEGATIVE: the former step rule (1/40 of the input ramp, 1..20 ps, ngspice's
    default charge tolerance) misses the fast output edge after a slow input."""
    def former(deck, slew):
        assert ".option chgtol=1e-18 trtol=0.5\n" in deck
        deck = deck.replace(".option chgtol=1e-18 trtol=0.5\n", "")
        rule = max(1e-12, min(characterize.input_span(slew, "ramp") / 40, 20e-12))
        return max_step_as(lambda t, s: rule)(deck, slew)
    si, li = STEP_POINTS[0]
    ref = step_point(tmp_path, "ref", si, li, max_step_as(lambda t, s: t / 20))
    got = step_point(tmp_path, "former", si, li, former)
    assert worst_deviation(got, ref) > 0.02


def test_bad_corner_one_line_error(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(CHAR, "characterize.py"),
                        os.path.join(CELLS, "sg13g2_inv_1.json"), "--corners", "tt,typ",
                        "--out-dir", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "corner" in lines[0] and "typ" in lines[0], p.stderr
    assert not (tmp_path / "lib").exists()


# ---------------------------------------------------------------- exit codes (no build needed)
def assert_one_error(p, prog, names):
    """Exit 2 (an error, never 1), exactly one stderr line `PROG: error: ...` naming `names`."""
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith(f"{prog}: error: ") and names in err[0], p.stderr


def garbled_json(path):
    path.write_text('{"cell": "sg13g2_inv_1", "area": ')          # cut inside the object
    return path


def test_unreadable_description_is_one_line_exit_2(tmp_path):
    """A cell description cut short: before, the error line did not say which file."""
    bad = garbled_json(tmp_path / "inv.json")
    p = subprocess.run([sys.executable, os.path.join(CHAR, "characterize.py"), str(bad), "--corners", "tt",
                        "--out-dir", str(tmp_path / "out")], capture_output=True, text=True)
    assert_one_error(p, "characterize", f"{bad}: not a cell description")
    assert not (tmp_path / "out").exists()


def test_netlist_that_is_no_text_is_one_line_exit_2(tmp_path):
    """A netlist of binary bytes in place of the kit's: before, a traceback with exit 1."""
    bad = tmp_path / "inv.spice"
    bad.write_bytes(b"\xff\xfe\x00 not a netlist \x80\x81")
    p = subprocess.run([sys.executable, os.path.join(CHAR, "characterize.py"), os.path.join(CELLS, "sg13g2_inv_1.json"),
                        "--netlist", f"sg13g2_inv_1={bad}", "--corners", "tt", "--out-dir", str(tmp_path / "out")],
                       capture_output=True, text=True)
    assert_one_error(p, "characterize", f"{bad}: not a text netlist")
    assert not (tmp_path / "out").exists()


def test_internal_error_exits_2_not_1(tmp_path):
    """A copy of the characteriser with a deliberate IndexError in its grid picker
    (tests/patches/characterize_internal_error.diff): exit 2, one line, no Liberty."""
    bug = planted.copy_and_patch("characterize_internal_error.diff", tmp_path / "bug", *(
        f"char/cmos/{m}.py" for m in ("boolfn", "liberty", "sequential")), "verify/vcommon.py")
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, str(bug / "char" / "cmos" / "characterize.py"),
                        os.path.join(CELLS, "sg13g2_inv_1.json"), "--corners", "tt", "--grid", GRID,
                        "--out-dir", str(out)], capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    assert_one_error(p, "characterize", f"{out}: internal error IndexError")
    assert not (out / "lib").exists()


def test_compare_kit_unreadable_description_is_one_line_exit_2(tmp_path):
    """compare_kit.py on a description folder whose inv_x1 is cut short: before, a traceback
    with exit 1."""
    (tmp_path / "desc").mkdir()
    bad = garbled_json(tmp_path / "desc" / "inv_x1.json")
    md = tmp_path / "compare_kit.md"
    p = subprocess.run([sys.executable, os.path.join(CHAR, "compare_kit.py"), "--desc", str(tmp_path / "desc"),
                        "--work", str(tmp_path / "work"), "--md", str(md), "--cells", "inv_x1", "--jobs", "1"],
                       capture_output=True, text=True)
    assert_one_error(p, "compare_kit", f"{bad}: not a cell description")
    assert not md.exists() and not os.path.exists(f"{md}.tmp")


def test_kitlib_unreadable_description_is_one_line_exit_2(tmp_path):
    (tmp_path / "desc").mkdir()
    bad = garbled_json(tmp_path / "desc" / "inv_x1.json")
    out = tmp_path / "kit_bench_tt.lib"
    p = subprocess.run([sys.executable, os.path.join(CHAR, "kitlib.py"), "--desc", str(tmp_path / "desc"),
                        "--work", str(tmp_path / "work"), "--out", str(out), "--jobs", "1"],
                       capture_output=True, text=True)
    assert_one_error(p, "kitlib", f"{bad}: not a cell description")
    assert not out.exists()


def compare_run(tmp_path, ours, *extra):
    md = tmp_path / "cmp.md"
    p = subprocess.run([sys.executable, os.path.join(CHAR, "compare.py"), str(ours), KIT_LIB, "--map",
                        "inv_x1=sg13g2_inv_1", "--check", "--md", str(md), *extra], capture_output=True, text=True)
    return p, md


def test_compare_check_miss_is_1_and_error_is_2(tmp_path):
    """compare.py --check: our inv_x1 against the kit's sg13g2_inv_1 at 5 % is a miss (exit 1),
    at 1000 % it passes (exit 0); the same Liberty cut in half is an error (exit 2, one line,
    no --md), which ended in a traceback with exit 1 before, a miss's code."""
    p, md = compare_run(tmp_path, SHIPPED["tt"])
    assert p.returncode == 1 and p.stderr == "" and md.exists(), p.stdout[-2000:] + p.stderr
    p, _ = compare_run(tmp_path, SHIPPED["tt"], "--rtol", "10")
    assert p.returncode == 0 and p.stderr == "", p.stdout[-2000:] + p.stderr
    md.unlink()
    text = open(SHIPPED["tt"]).read()
    cut = tmp_path / "budrift_tt.lib"
    cut.write_text(text[:len(text) // 2])
    p, md = compare_run(tmp_path, cut)
    assert_one_error(p, "compare", f"{cut}: not a Liberty of these cells")
    assert not md.exists()


def test_tie_and_physical_cells(tmp_path):
    lib = run_flow(tmp_path, ["sg13g2_tiehi", "sg13g2_fill_1", "sg13g2_decap_4"])
    cells = compare.load_cells(lib)
    assert set(cells) == {"sg13g2_tiehi", "sg13g2_fill_1", "sg13g2_decap_4"}
    for c in cells.values():
        assert {g.args[0] for g in c.find("pg_pin")} == {"VDD", "VSS"}
        assert not any(p.find("timing") for p in c.find("pin"))
    assert float(cells["sg13g2_fill_1"].attrs["cell_leakage_power"]) == 0
    assert float(cells["sg13g2_decap_4"].attrs["cell_leakage_power"]) > 0
    sta(f"read_liberty {lib}\n", tmp_path)


# ---------------------------------------------------------------- shipped libs
def read_all_script():
    return "".join(f"read_liberty {SHIPPED[c]}\n" for c in ("tt", "ss", "ff"))


def test_shipped_libs_read_by_sta(tmp_path):
    cells = mkdesc.row_cells()
    physical = [c for c in cells
                if not set(mkdesc.describe(c, BUILD)["pins"].values()) - {"power", "ground"}]
    inst = "\n".join(f" {c} u_{c} ();" for c in physical)
    (tmp_path / "top.v").write_text(
        "module top(a, y);\n input a; output y; wire n1, n2, n3;\n"
        " inv_x1 u1 (.A(a), .Y(n1));\n inv_x2 u2 (.A(n1), .Y(n2));\n"
        " buf_x1 u3 (.A(n2), .X(n3));\n buf_x2 u4 (.A(n3), .X(y));\n"
        " tiehi t1 (.HI());\n tielo t2 (.LO());\n" + inst + "\nendmodule\n")
    for c in ("tt", "ss", "ff"):
        out = sta(f"read_liberty {SHIPPED[c]}\nread_verilog top.v\nlink_design top\n"
                  "set_input_transition 0.1 [get_ports a]\nset_load 0.01 [get_ports y]\n"
                  "report_checks -from [get_ports a] -to [get_ports y] -unconstrained\n",
                  tmp_path)
        assert "data arrival time" in out, out
    sta(read_all_script(), tmp_path)


def test_shipped_libs_read_by_openroad(tmp_path):
    tech = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    f = tmp_path / "r.tcl"
    f.write_text(f"read_lef {tech}\nread_lef {os.path.join(ROOT, 'lib/lef/budrift.lef')}\n"
                 + read_all_script())
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(f)],
                       capture_output=True, text=True, timeout=60)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not [ln for ln in out.splitlines() if "[WARNING" in ln or "[ERROR" in ln], out


@pytest.mark.parametrize("corner,vdd,temp", [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)])
def test_shipped_lib_contents(corner, vdd, temp):
    with open(SHIPPED[corner]) as f:
        lib = liberty.parse(f.read()).one("library")
    assert lib.args == [f"budrift_{corner}"]
    assert float(lib.attrs["nom_voltage"]) == vdd and float(lib.attrs["nom_temperature"]) == temp
    got = {c.args[0]: c for c in lib.find("cell")}
    want = mkdesc.row_cells()
    assert sorted(got) == sorted(want)          # every row cell, no SI slice
    for name in want:
        d = mkdesc.describe(name, BUILD)
        cell = got[name]
        assert float(cell.attrs["area"]) == pytest.approx(d["width_um"] * d["height_um"], abs=1e-4)
        sig = {p: k for p, k in d["pins"].items() if k in ("input", "output")}
        pins = {p.args[0]: p.attrs["direction"].strip('"') for p in cell.find("pin")}
        assert pins == sig, name
        assert {g.args[0] for g in cell.find("pg_pin")} == {"VDD", "VSS"}
        for o, fn in d["functions"].items():
            assert cell.one("pin", o).attrs["function"].strip('"') == fn
        tabs = liberty.timing_tables(cell)
        ins = [p for p, k in sig.items() if k == "input"]
        if ins:
            (out,) = d["functions"]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power"):
                i1, i2, v = tabs[(out, ins[0], k)]
                assert (len(i1), len(i2)) == (7, 7), (name, k)
                assert all(x > 0 for row in v for x in row) or "power" in k
            for k in ("cell_rise", "cell_fall"):
                for row in tabs[(out, ins[0], k)][2]:
                    assert all(b > a for a, b in zip(row, row[1:])), (name, k, row)
        else:
            assert not tabs


def test_corner_order():
    """ss is slower than tt, tt slower than ff, for every arc at every point."""
    libs = {c: compare.load_cells(SHIPPED[c]) for c in SHIPPED}
    for name, cell in libs["tt"].items():
        t = {c: liberty.timing_tables(libs[c][name]) for c in libs}
        for key in t["tt"]:
            if key[2] not in ("cell_rise", "cell_fall"):
                continue
            for a, b, c in zip(*(sum(t[x][key][2], []) for x in ("ff", "tt", "ss"))):
                assert a < b < c, (name, key)


# ------------------------------------------------------------------ one run folder per task
def shared_run_folders(top):
    """Folders under `top` whose decks (.sp) belong to more than one task: a task's folder is
    named by its task and holds only decks whose names start with that name (a deck and its
    retries); a cell's own folder (work/CORNER/CELL) holds only its serial sequence check."""
    bad = []
    for d, _, files in os.walk(top):
        decks = [f for f in files if f.endswith(".sp")]
        name = os.path.basename(d)
        if decks and not all(f.startswith(name) or f.startswith("sequence") for f in decks):
            bad.append((os.path.relpath(d, top), sorted(decks)))
    return bad


def test_each_task_runs_in_its_own_folder():
    """make's characterisation runs (our row cells, the PFD, the kit cells on our benches and
    the kit comparison) keep each parallel task's decks apart."""
    tops = [os.path.join(BUILD, d) for d in ("char_cmos/work", "char_pfd/work", "char_cmos/kit/bench",
                                             "synth/kitlib/work")]
    for top in tops:
        assert os.path.isdir(top), f"{top}: make did not run there"
        decks = [f for _, _, fs in os.walk(top) for f in fs if f.endswith(".sp")]
        assert decks, f"{top}: no deck"
        assert shared_run_folders(top) == [], top


def test_a_shared_run_folder_is_found(tmp_path):
    """The check's negative: a leakage deck beside an arc's decks in one folder is caught,
    the same decks in folders of their own are not."""
    shared = tmp_path / "shared" / "tt" / "inv_x1" / "arc0"
    shared.mkdir(parents=True)
    for f in ("arc0_A_Y_pos.sp", "arc0_A_Y_pos_retry1.sp", "leak.sp"):
        (shared / f).write_text("* deck\n")
    assert shared_run_folders(tmp_path / "shared") == [("tt/inv_x1/arc0", ["arc0_A_Y_pos.sp",
                                                                             "arc0_A_Y_pos_retry1.sp", "leak.sp"])]
    apart = tmp_path / "apart" / "tt" / "inv_x1"
    for sub, f in (("arc0", "arc0_A_Y_pos.sp"), ("leak", "leak.sp")):
        (apart / sub).mkdir(parents=True)
        (apart / sub / f).write_text("* deck\n")
    (apart / "sequence.sp").write_text("* deck\n")
    assert shared_run_folders(tmp_path / "apart") == []


# ------------------------------------------------------------------ char/cmos/datasheet.py: a number not there
@pytest.mark.parametrize("cut,said", [
    (None, None),
    (r"    cell_leakage_power : [^;]*;\n", "cell inv_x1: no cell_leakage_power in the Liberty"),
    (r"      capacitance : [^;]*;\n", "cell inv_x1: no input capacitance in the Liberty"),
], ids=["shipped", "no-leakage", "no-capacitance"])
def test_datasheet_missing_liberty_number_is_an_error(tmp_path, cut, said):
    """inv_x1's datasheet from the shipped Liberty (written), and from copies whose inv_x1 lost its
    leakage or its input capacitance at ss: exit 2, one line, no index.  Before, both read as 0."""
    desc, libdir = tmp_path / "desc", tmp_path / "lib"
    desc.mkdir()
    libdir.mkdir()
    shutil.copy(os.path.join(BUILD, "char_cmos", "desc", "inv_x1.json"), desc)
    for c in ("tt", "ss", "ff"):
        text = open(os.path.join(ROOT, "lib", "lib", f"budrift_{c}.lib")).read()
        if cut and c == "ss":
            m = re.search(r"^  cell \(inv_x1\) \{\n.*?^  \}\n", text, re.S | re.M)
            text = text[:m.start()] + re.sub(cut, "", m.group(0)) + text[m.end():]
        (libdir / f"budrift_{c}.lib").write_text(text)
    md = tmp_path / "ds.md"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "cmos", "datasheet.py"), "--desc", str(desc),
                        "--libdir", str(libdir), "--build", BUILD, "--out", str(tmp_path / "ds"), "--md", str(md),
                        "--jobs", "1"], capture_output=True, text=True, timeout=300)
    err = p.stderr.strip().splitlines()
    if said is None:
        assert p.returncode == 0 and md.exists(), err
        return
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("datasheet.py: error: ") and said in err[0], \
        (p.returncode, err)
    assert not md.exists()


def test_liberty_input_without_a_measured_capacitance_is_an_error(monkeypatch):
    """characterize.write_liberty for inv_x1 with no arc from A (so no measured input capacitance):
    CharError naming the pin.  Before, the pin was written without one, and a tool reading the
    Liberty took default_input_pin_cap (6 fF) for it."""
    cell = characterize.Cell(os.path.join(BUILD, "char_cmos", "desc", "inv_x1.json"))
    monkeypatch.setattr(cell, "arcs", lambda: [])
    R = {("leak", "tt", "inv_x1", (b,)): 1e-12 for b in (0, 1)}
    with pytest.raises(characterize.CharError, match="inv_x1: input A has no measured capacitance"):
        characterize.write_liberty([cell], "tt", [0.1], [0.01], R)
