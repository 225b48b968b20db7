"""Demo block (issues 9, 12, 14): reads what `make` wrote in build/block/result.json
(usecases/block/run.py) and checks the acceptance: every cell of the library (the
assembled TDC slice si_tdc_slice included, with its Metal4 pins) is in the block, in its role (slices as exactly placed macros, row cells placed by the
placer, taps/fill by the flow); OpenROAD detailed routing with 0 violations, no pin
without access point, every slice pin entered on grid; kit DRC clean (main + extra,
density off); LVS match against the CDL derived from the Verilog; OpenSTA times the
routed block at every Liberty corner of the library.

Negatives: a cell added to the library but not to the block; si_inv_f1.IN moved half
a Metal1 pitch off its track in a copy of the cell's LEF (tests/patches/si_inv_f1_in_off_grid.py,
routed by run.py --cells-dir; issue 9: the router enters that pin
off grid; OpenROAD 26Q2 prints no DRT-0419 for it, it skips the centre test for
multi-rectangle and wide pins, so the test reads the router's own DEF with access.py;
the same move in the cell's GDS+LEF is caught by verify/pin_access.py,
tests/test_pin_access.py); a corner's Liberty without one of the block's cells; a
Metal2 island that cannot be grown to its minimum area; two nets whose names differ
only in case; a duplicated library cell (the slice's GDS carries its cells) that differs
from the library's.

sta.py's exit codes (no build needed, on the block's source netlist and SDC): a corner's Liberty
cut in half, a netlist cut inside its module and an `sta` killed by a signal are not the block's
fault: exit 2, one error line naming the file, no sta.json (run.py stops on 2; an exit 1 it
files as the block's timing).

The other steps' exit codes (no build needed): access.py 0 for a landing on grid, 1 for one off
it, 2 for a DEF without its COMPONENTS; run.py stops with 2 when access.py stops, and does not
read the access.json an earlier run left; netlist.py and merge.py give 2 with one line for a
DEF they cannot read and for a net-name clash."""
import json
import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import BUILD, PY, ROOT, TOOL, library_cells, load_module, stand_in
from planted import damage

RESULT = os.path.join(BUILD, "block", "result.json")
BLOCK_DIR = os.path.join(ROOT, "usecases", "block")
# the shipped LEFs: the tool-made cells' and each assembled cell's (the TDC slice, issue 14)
LIB_LEFS = sorted(os.path.join(ROOT, "lib", "lef", f) for f in os.listdir(os.path.join(ROOT, "lib", "lef"))
                  if f.endswith(".lef"))
sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import cells as si_cells  # noqa: E402  (the cells assembled from library cells)
LIB_DIR = os.path.join(ROOT, "lib", "lib")
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
netlist = load_module(os.path.join(BLOCK_DIR, "netlist.py"), "block_netlist")
merge = load_module(os.path.join(BLOCK_DIR, "merge.py"), "block_merge")


@pytest.fixture(scope="module")
def result():
    assert os.path.exists(RESULT), "run `make` first (build/block/result.json)"
    return json.load(open(RESULT))


def lef_macros(paths=LIB_LEFS):
    """{macro: (CLASS, [signal pins])} of the library's LEFs."""
    out = {}
    text = "".join(open(p).read() for p in paths)
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M):
        pins = [pm.group(1) for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(2), re.S | re.M)
                if "USE SIGNAL" in pm.group(2)]
        out[m.group(1)] = (re.search(r"CLASS (\w+)", m.group(2)).group(1), pins)
    return out


def all_cells(root=ROOT):
    """The library's cells: the tool-made (cells/NAME/NAME.cell under root) and the assembled."""
    return library_cells(root) + sorted(si_cells.ASSEMBLED_CDL)


def cells_missing_from(block_instances, root=ROOT):
    """Library cells with no instance in the block."""
    return sorted(set(all_cells(root)) - {i["master"] for i in block_instances})


def block_verilog():
    return netlist.parse_verilog(os.path.join(BLOCK_DIR, "budrift_block.v"))


def test_flow_ran(result):
    f = result["flow"]
    assert result["openroad_rc"] == 0 and f["done"], f.get("errors")
    assert not f["errors"], f["errors"]


def test_every_library_cell_is_in_the_block(result):
    cells = all_cells()
    assert len(cells) >= 32 and "si_tdc_slice" in cells
    assert not cells_missing_from(result["flow"]["instances"]), cells_missing_from(result["flow"]["instances"])
    # and every cell of the shipped LEF is a cell of the library
    assert set(lef_macros()) == set(cells), set(lef_macros()) ^ set(cells)


def test_a_cell_added_to_the_library_but_not_to_the_block_is_caught(tmp_path, result):
    for c in library_cells() + ["new_cell_x1"]:
        os.makedirs(tmp_path / "cells" / c)
        (tmp_path / "cells" / c / f"{c}.cell").write_text("")
    assert cells_missing_from(result["flow"]["instances"], str(tmp_path)) == ["new_cell_x1"]


def test_cells_in_their_roles(result):
    """Slices (CLASS BLOCK) are macros placed exactly (place_macro -exact: LOCKED);
    the netlist's row cells (CLASS CORE) were placed by global/detailed placement
    (PLACED, not FIXED); taps come from tapcell, fill from filler_placement."""
    lef = lef_macros()
    _, _, insts = block_verilog()
    from_netlist = {name for name, _, _ in insts}
    for i in result["flow"]["instances"]:
        cls = lef[i["master"]][0]
        assert i["class"] == cls, i
        if cls == "BLOCK":
            assert i["status"] in ("LOCKED", "FIXED"), i
        elif i["name"] in from_netlist:
            assert i["status"] == "PLACED", i
        elif i["master"] == "tap":
            assert i["name"].startswith("TAP_"), i
        else:
            assert i["master"].startswith("fill_") and i["name"].startswith("FILLER_"), i
    masters = {m for _, m, _ in insts}
    assert {"tiehi", "tielo", "decap_4", "decap_8"} <= masters
    assert not masters & {"tap", "fill_1", "fill_2", "fill_4"}, "taps and fill are the flow's, not the netlist's"


def test_detailed_route_clean(result):
    f = result["flow"]
    assert f["drt_violations_per_iter"], "no DRT-0199 violation count in the log"
    assert f["drt_violations"] == 0
    assert f["drt_rpt_items"] == 0


def test_pin_access(result):
    noap = result["flow"]["noap"]
    assert set(noap) >= {"stdCellPinNoAp", "macroNoAp"}, noap
    assert all(v == 0 for v in noap.values()), noap
    assert not result["flow"]["drt0419"], result["flow"]["drt0419"]
    assert not result["flow"]["drt0418"] and not result["flow"]["drt0073"]
    lef = lef_macros()
    slice_pins = sum(len(lef[i["master"]][1]) for i in result["flow"]["instances"] if i["class"] == "BLOCK")
    acc = result["access"]
    # every slice pin is entered by the router, or joined to its neighbour's by abutment (the two
    # DCO stages: u_ring1 OUT meets u_ring2 IN at their shared edge)
    assert acc["pins"] + len(acc["abutted"]) == slice_pins and acc["offgrid"] == 0, acc["stdout"]
    assert acc["abutted"] == ["u_ring1/OUT", "u_ring2/IN"], acc["abutted"]


# warnings about the kit's tech LEF (LEF58 enclosure rules the router skips) and about
# Liberty cells the block does not instantiate; anything else is about our views
KIT_OR_UNUSED = {"DRT-0349", "ORD-2056"}


def test_no_warning_about_our_views(result):
    w = result["flow"]["warnings"]
    assert set(w) <= KIT_OR_UNUSED, {k: v for k, v in w.items() if k not in KIT_OR_UNUSED}


def test_drc_clean(result):
    d = result["drc"]
    assert result["drc_rc"] == 0 and d["total"] == 0 and d["main"] == 0 and d["extra"] == 0, d["categories"]
    assert "--no_density" in d["options"] and "extra" in d["options"]
    assert result["min_area_unpatched"] == 0


def test_lvs_match(result):
    lvs = result["lvs"]
    assert result["lvs_rc"] == 0 and lvs["match"] and lvs["status"] == "Match", lvs
    assert lvs["layout_devices"] == lvs["schematic_devices"] > 150


def library_corners():
    return sorted(m.group(1) for f in os.listdir(LIB_DIR) for m in [re.fullmatch(r"budrift_([a-z0-9]+)\.lib", f)] if m)


def test_sta_times_every_corner(result):
    corners = library_corners()
    assert set(corners) >= {"tt", "ss", "ff"}
    assert result["sta_rc"] == 0 and set(result["sta"]) == set(corners), result["sta"].keys()
    lef = lef_macros()
    for c in corners:
        s = result["sta"][c]
        assert s["libs"] == [f"budrift_{c}.lib", f"budrift_si_{c}.lib", f"budrift_pfd_{c}.lib"]
        assert not s["errors"] and not s["warnings"], (s["errors"], s["warnings"])
        assert s["setup_slack_ns"] >= 0 and s["hold_slack_ns"] >= 0, s
        assert s["path_slack_ns"] == s["setup_slack_ns"]
        classes = {lef[p.split()[1].strip("()")][0] for p in s["path"]}
        assert classes == {"CORE", "BLOCK"}, s["path"]  # the worst path crosses slices and row cells
    # each corner timed with its own models
    assert len({result["sta"][c]["setup_slack_ns"] for c in corners}) == len(corners)


def test_sta_corner_without_a_cell_is_caught(tmp_path, result):
    libs = tmp_path / "lib"
    shutil.copytree(LIB_DIR, libs)
    bad = libs / "budrift_si_ss.lib"
    text = bad.read_text()
    start = text.index("  cell (si_nor3_f1) {")
    end = text.index("\n  cell (", start + 1)
    bad.write_text(text[:start] + text[end + 1:])
    out = tmp_path / "sta.json"
    p = subprocess.run([PY, f"{BLOCK_DIR}/sta.py", "--netlist", f"{BUILD}/block/block_final.v",
                        "--spef", f"{BUILD}/block/block.spef", "--sdc", f"{BLOCK_DIR}/block.sdc",
                        "--top", result["top"], "--lib-dir", str(libs), "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    r = json.load(open(out))["corners"]
    # OpenSTA makes a black box of the missing cell (a warning, not an error): sta.py
    # fails every corner that warns
    assert any("si_nor3_f1 not found" in w for w in r["ss"]["warnings"]), r["ss"]
    assert not r["tt"]["warnings"] and not r["tt"]["errors"] and r["tt"]["path_slack_ns"] is not None


# a parasitics file OpenSTA reads (one net, no parasitics): the block's own netlist and SDC
# time with it, no build needed
SPEF_ONE_NET = """*SPEF "IEEE 1481-1998"
*DESIGN "budrift_block"
*DATE "x"
*VENDOR "x"
*PROGRAM "x"
*VERSION "x"
*DESIGN_FLOW "x"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET EN 0
*CONN
*P EN I
*END
"""


def sta_on(tmp_path, libs, netlist=os.path.join(BLOCK_DIR, "budrift_block.v"), env=None):
    """sta.py on the block's source netlist and SDC, SPEF_ONE_NET, the Liberty folder `libs`."""
    (tmp_path / "b.spef").write_text(SPEF_ONE_NET)
    out = tmp_path / "sta.json"
    p = subprocess.run([PY, f"{BLOCK_DIR}/sta.py", "--netlist", str(netlist), "--spef", str(tmp_path / "b.spef"),
                        "--sdc", f"{BLOCK_DIR}/block.sdc", "--top", "budrift_block", "--lib-dir", str(libs),
                        "--out", str(out)], capture_output=True, text=True, env=env, timeout=300)
    return p, out


def assert_sta_cannot_judge(p, out, names):
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert len(err) == 1 and err[0].startswith("sta.py: error: ") and all(n in err[0] for n in names), p.stderr
    assert not out.exists() and not os.path.exists(f"{out}.tmp"), "sta.json written"


def test_sta_times_the_stand_in_block(tmp_path):
    """The inputs of the cases below, undamaged, are timed at every corner (exit 0)."""
    p, out = sta_on(tmp_path, LIB_DIR)
    assert p.returncode == 0 and p.stderr == "", p.stdout + p.stderr
    assert all(c["setup_slack_ns"] is not None for c in json.load(open(out))["corners"].values())


def test_sta_liberty_cut_in_half_is_an_error_not_a_miss(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(LIB_DIR, libs)
    bad = libs / "budrift_si_ss.lib"
    text = bad.read_text()
    bad.write_text(text[:len(text) // 2])
    p, out = sta_on(tmp_path, libs)
    assert_sta_cannot_judge(p, out, ["sta at corner ss stopped: Error", str(bad)])


def test_sta_garbled_netlist_is_an_error_not_a_miss(tmp_path):
    v = tmp_path / "b.v"
    text = open(os.path.join(BLOCK_DIR, "budrift_block.v")).read()
    v.write_text(text[:len(text) // 2])                                         # cut inside the module
    assert "module budrift_block" in v.read_text() and "endmodule" not in v.read_text()
    p, out = sta_on(tmp_path, LIB_DIR, netlist=v)
    assert_sta_cannot_judge(p, out, [f"{v}: sta at corner ff stopped: Error"])


def test_sta_killed_is_an_error_not_a_miss(tmp_path):
    """An `sta` that dies by a signal (a crash) leaves no timing to judge."""
    p, out = sta_on(tmp_path, LIB_DIR, env=stand_in(tmp_path, "sta", "echo 'OpenSTA'\nkill -SEGV $$"))
    assert_sta_cannot_judge(p, out, ["sta at corner ff stopped: killed by signal 11"])


def test_min_area_patch_and_what_it_cannot_fix():
    """merge.py grows a lone Metal2 via pad to the tech LEF's AREA, also a pad whose corner
    already sits in a neighbour's square-cornered keepout (diagonal gap 0.27 um: only the
    patch's new metal is checked; therm2bin had one), and leaves a pad boxed in by other
    Metal2 (no room either way) for the DRC to report."""
    layers = merge.tech_layers(TECH_LEF)
    direction, area, rows = layers["Metal2"]
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    m2 = ly.layer(10, 0)
    top.shapes(m2).insert(kdb.Box(0, 0, 210, 290))                        # lone pad: patched
    top.shapes(m2).insert(kdb.Box(5000, 0, 5210, 290))                    # boxed-in pad
    top.shapes(m2).insert(kdb.Box(10000, 0, 10210, 290))                  # pad by a wire's end:
    top.shapes(m2).insert(kdb.Box(8800, -375, 9800, -175))                # grows up, not down
    for box in ((5000, 500, 5210, 1500), (5000, -1210, 5210, -210), (4500, -2000, 4790, 2000),
                (5420, -2000, 5710, 2000)):
        top.shapes(m2).insert(kdb.Box(*box))
    patched, left = merge.patch_min_area(ly, top, {"Metal2": layers["Metal2"]}, {"Metal2": (10, 0)})
    assert (patched, left) == (2, 1)
    small = [p for p in kdb.Region(top.begin_shapes_rec(m2)).merged().each() if p.area() * 1e-6 < area - 1e-9]
    assert len(small) == 1 and small[0].bbox().left == 5000


def test_case_clash_in_the_netlist_is_refused(tmp_path):
    v = tmp_path / "b.v"
    v.write_text("module b (BUSY);\n  output BUSY;\n  wire busy;\n"
                 "  inv_x1 u_a (.A(busy), .Y(BUSY));\n  tiehi u_t (.HI(busy));\nendmodule\n")
    d = tmp_path / "b.def"
    d.write_text("COMPONENTS 2 ;\n - u_a inv_x1 ;\n - u_t tiehi ;\nEND COMPONENTS\n")
    p = subprocess.run([PY, f"{BLOCK_DIR}/netlist.py", "--verilog", str(v), "--def", str(d),
                        "--cells-dir", f"{ROOT}/cells", "--out", str(tmp_path / "b.cdl")],
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("netlist: error: ") \
        and "differ only in case" in err[0], p.stdout + p.stderr
    assert not (tmp_path / "b.cdl").exists()


def test_pin_moved_off_grid_is_caught_in_the_routed_block(tmp_path, result, record_property):
    """NEGATIVE (tests/patches/si_inv_f1_in_off_grid.py): a copy of the built cells' LEFs with
    si_inv_f1.IN half a Metal1 pitch off its track; the product's flow routes the block from
    that copy (--cells-dir, --route-only) and its access check must see every si_inv_f1 IN
    entered off grid (or not at all)."""
    cells = tmp_path / "cells"
    built = os.path.join(BUILD, "cells")
    for c in sorted(os.listdir(built)):
        lef = os.path.join(built, c, f"{c}.lef")
        if os.path.exists(lef) and c != "si_inv_f1":
            os.makedirs(cells / c)
            shutil.copy(lef, cells / c)
    damage("si_inv_f1_in_off_grid.py", os.path.join(built, "si_inv_f1", "si_inv_f1.lef"),
                      cells / "si_inv_f1" / "si_inv_f1.lef")
    out = tmp_path / "route"
    p = subprocess.run([PY, f"{ROOT}/usecases/block/run.py", "--tool", TOOL, "--out", str(out),
                        "--cells-dir", str(cells), "--route-only"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = json.load(open(out / "result.json"))
    assert r["flow"]["done"], r["flow"]
    acc = r["access"]
    f1 = {i["name"] for i in result["flow"]["instances"] if i["master"] == "si_inv_f1"}
    offgrid = {l.split()[2].split("/")[0] for l in acc["stdout"].splitlines()
               if l.startswith("ACCESS OFFGRID") and l.split()[2].endswith("/IN")}
    record_property("planted", f"si_inv_f1_in_off_grid.py: si_inv_f1 instances {sorted(f1)}, IN entered off grid "
                    f"{sorted(offgrid)}, off-grid landings {acc['offgrid']}, NoAp {sum(r['flow']['noap'].values())}")
    # every si_inv_f1 instance's IN is entered off grid, or not at all (NoAp)
    assert f1 and (offgrid == f1 or sum(r["flow"]["noap"].values()) > 0), acc["stdout"]


def test_duplicate_library_cells_are_joined_only_when_identical():
    """The TDC slice's GDS carries its ten library cells: the block's reader loads them twice
    (NAME$1). merge.merge_duplicate_cells joins an identical copy to the library cell (the
    merged block LVS then pairs one cell with one CDL subcircuit). NEGATIVE: a copy with one
    shape moved stops the merge."""
    def layout(moved):
        ly = kdb.Layout()
        m1 = ly.layer(8, 0)
        lib, dup, top = ly.create_cell("si_inv_f1"), ly.create_cell("si_inv_f1$1"), ly.create_cell("top")
        lib.shapes(m1).insert(kdb.Box(0, 0, 160, 1000))
        dup.shapes(m1).insert(kdb.Box(moved, 0, moved + 160, 1000))
        top.insert(kdb.CellInstArray(lib.cell_index(), kdb.Trans()))
        top.insert(kdb.CellInstArray(dup.cell_index(), kdb.Trans(5000, 0)))
        return ly, top
    ly, top = layout(0)
    assert merge.merge_duplicate_cells(ly) == 1
    assert sorted(c.name for c in ly.each_cell()) == ["si_inv_f1", "top"]
    assert [ly.cell(i.cell_index).name for i in top.each_inst()] == ["si_inv_f1", "si_inv_f1"]
    ly, _ = layout(5)
    with pytest.raises(merge.vc.VerifyError, match=r"si_inv_f1\$1 differs"):
        merge.merge_duplicate_cells(ly)


# ------------------------------------------------------------------ exit codes of the flow's steps (no build needed)
# a routed DEF of one CLASS BLOCK macro whose Metal1 pin A is entered by a Metal1 wire at (x, y)
ACCESS_LEF = """MACRO blk
  CLASS BLOCK ;
  SIZE 10 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 1.0 2.0 2.0 ;
    END
  END A
END blk
"""


def access_def(x, y):
    return ("COMPONENTS 1 ;\n - u1 blk + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
            f"NETS 1 ;\n - n1 ( u1 A )\n  + ROUTED Metal1 ( {x} {y} ) ( 5000 {y} ) ;\nEND NETS\n")


def access_on(tmp_path, def_text):
    (tmp_path / "b.lef").write_text(ACCESS_LEF)
    (tmp_path / "b.def").write_text(def_text)
    out = tmp_path / "access.json"
    p = subprocess.run([PY, f"{BLOCK_DIR}/access.py", "--def", str(tmp_path / "b.def"), "--lef", str(tmp_path / "b.lef"),
                        "--tech-lef", TECH_LEF, "--out", str(out)], capture_output=True, text=True)
    return p, out


def assert_step_error(p, prog, names, *outputs):
    """Exit 2 (never 1, a miss), exactly one stderr line `PROG: error: ...` naming `names`,
    none of `outputs` written."""
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith(f"{prog}: error: ") and names in err[0], p.stderr
    for o in outputs:
        assert not os.path.exists(o) and not os.path.exists(f"{o}.tmp"), f"{o} written"


def test_access_verdicts_and_an_unreadable_def(tmp_path):
    """access.py: a landing on the Metal2 x Metal1 grid is 0, one off it 1 (a miss); a DEF
    without its COMPONENTS is 2 with one line and no --out (a traceback with exit 1 before)."""
    tech = open(TECH_LEF).read()
    access = load_module(f"{BLOCK_DIR}/access.py", "block_access")
    (xp, xo), (yp, yo) = access.lef_pitch(tech, "Metal2"), access.lef_pitch(tech, "Metal1")
    x, y = xo + xp * (1000 // xp + 1), yo + yp * (1000 // yp + 1)         # on grid, on the pin
    assert 1000 <= x <= 2000 and 1000 <= y <= 2000
    p, out = access_on(tmp_path, access_def(x, y))
    assert p.returncode == 0 and "ACCESS OK: 1 landings" in p.stdout, p.stdout + p.stderr
    assert json.load(open(out))["offgrid"] == 0
    p, out = access_on(tmp_path, access_def(x + 5, y))
    assert p.returncode == 1 and "ACCESS OFFGRID u1/A" in p.stdout and p.stderr == "", p.stdout + p.stderr
    assert json.load(open(out))["offgrid"] == 1
    out.unlink()
    p, out = access_on(tmp_path, access_def(x, y).replace("COMPONENTS", "COMPS"))
    assert_step_error(p, "access", f"{tmp_path / 'b.def'}: no COMPONENTS section", out)


def test_run_does_not_read_an_earlier_access_result(tmp_path):
    """run.py --route-only with stand-ins for the tool and OpenROAD (a routed DEF that is no
    DEF): access.py stops (exit 2), so run.py stops with exit 2 and one line, and leaves no
    result.json; before, it read the access.json an earlier run left in OUT as this run's
    (and an earlier result.json stayed)."""
    run_py = load_module(f"{BLOCK_DIR}/run.py", "block_run")
    bin_dir, cells, out = tmp_path / "bin", tmp_path / "cells", tmp_path / "block"
    bin_dir.mkdir()
    (bin_dir / "tool").write_text('#!/bin/sh\necho "SITE site" > "$2"\n')
    (bin_dir / "openroad").write_text('#!/bin/sh\n: > "$BLK_OUT/metrics.txt"\necho "not a DEF" > "$BLK_OUT/block.def"\n'
                                      'echo "FLOW DONE"\n')       # run.py keeps its output as flow.log
    for f in ("tool", "openroad"):
        (bin_dir / f).chmod(0o755)
    for c in run_py.masters():
        (cells / c).mkdir(parents=True)
        (cells / c / f"{c}.lef").write_text("")
    out.mkdir()                         # an earlier run's results
    (out / "access.json").write_text(json.dumps({"landings": [], "pins": 0, "offgrid": 0, "abutted": []}))
    (out / "result.json").write_text(json.dumps({"top": "budrift_block", "flow": {"done": True}}))
    p = subprocess.run([PY, f"{BLOCK_DIR}/run.py", "--tool", str(bin_dir / "tool"), "--out", str(out),
                        "--cells-dir", str(cells), "--route-only"], capture_output=True, text=True,
                       env=dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}"))
    assert_step_error(p, "run", f"{out / 'access.json'}: access.py failed (exit 2)", out / "result.json")
    assert f"{out / 'block.def'}: no COMPONENTS section" in p.stderr
    assert not (out / "access.json").exists()


def test_netlist_unreadable_def_is_an_error(tmp_path):
    d = tmp_path / "b.def"
    d.write_text("not a DEF\n")
    cdl = tmp_path / "b.cdl"
    p = subprocess.run([PY, f"{BLOCK_DIR}/netlist.py", "--verilog", f"{BLOCK_DIR}/budrift_block.v", "--def", str(d),
                        "--cells-dir", f"{ROOT}/cells", "--out", str(cdl)], capture_output=True, text=True)
    assert_step_error(p, "netlist", f"{d}: no COMPONENTS section", cdl)


def test_merge_unreadable_def_is_an_error(tmp_path):
    """merge.py on a DEF that is no DEF: exit 2, one line, no GDS (a traceback with exit 1 before)."""
    d = tmp_path / "b.def"
    d.write_text("VERSION 5.8 ;\nDESIGN b ;\nCOMPONENTS 1 ;\n - u1 ( garbled\n")
    (tmp_path / "b.lef").write_text(ACCESS_LEF)
    gds = tmp_path / "b.gds"
    p = subprocess.run([PY, f"{BLOCK_DIR}/merge.py", "--def", str(d), "--tech-lef", TECH_LEF, "--lef",
                        str(tmp_path / "b.lef"), "--top", "b", "--out", str(gds), str(tmp_path / "blk.gds")],
                       capture_output=True, text=True)
    assert_step_error(p, "merge", f"{d}: unreadable DEF", gds)


@pytest.mark.parametrize("drc_rc,lvs_rc,said", [(0, 1, None), (1, 0, None), (2, 0, "drc.py failed on t (exit 2)"),
                                               (0, -9, "lvs.py failed on t (exit -9)")])
def test_synth_checks_that_cannot_judge_are_errors(tmp_path, monkeypatch, drc_rc, lvs_rc, said):
    """usecases/synth/run.py's kit DRC/LVS of our routed block (the block's scripts; stand-ins for the
    merge, the netlist and the two checks): a verdict (0 or 1) is kept for the tests and the report;
    a check that cannot judge (2, a signal) is the flow's error.  Before, its status was kept and
    the report said "NOT clean None" or "no result"."""
    run = load_module(os.path.join(ROOT, "usecases", "synth", "run.py"), "synth_run")
    (tmp_path / "block.def").write_text("COMPONENTS 1 ;\n - u1 inv_x1 ;\nEND COMPONENTS\n")

    def sh(cmd, log, **kw):
        script = os.path.basename(cmd[1])
        rc = {"drc.py": drc_rc, "lvs.py": lvs_rc}.get(script, 0)
        out = cmd[cmd.index("--out") + 1]
        if script in ("drc.py", "lvs.py") and rc in (0, 1):
            os.makedirs(out, exist_ok=True)
            with open(os.path.join(out, script.replace(".py", ".json")), "w") as f:
                json.dump({"total": rc, "match": rc == 0, "status": "Match" if rc == 0 else "NoMatch"}, f)
        return subprocess.CompletedProcess(cmd, rc, "", f"{script}: error: x" if rc not in (0, 1) else ""), 0.0

    monkeypatch.setattr(run, "sh", sh)
    lib = {"name": "ours", "lefs": ["x.lef"], "gds": lambda m: f"{m}.gds"}
    if said is None:
        r = run.merge_check("t", lib, "t.v", str(tmp_path))
        assert (r["drc_rc"], r["lvs_rc"]) == (drc_rc, lvs_rc) and r["drc"] and r["lvs"], r
        return
    with pytest.raises(run.FlowError, match=re.escape(said)):
        run.merge_check("t", lib, "t.v", str(tmp_path))


@pytest.mark.parametrize("drop", [None, "drc", "lvs"])
def test_synth_report_without_our_checks_is_an_error(tmp_path, drop):
    """usecases/synth/report.py on build's result (written), and with our therm2bin's kit DRC or LVS
    result missing: exit 2, one line, no report.  Before, "–" (or \"no result\"), as for the kit's
    block, which is not checked by design."""
    res = json.load(open(os.path.join(BUILD, "synth", "result.json")))
    for r in res["runs"]:
        r["gds"] = os.path.join(ROOT, r["gds"]) if "gds" in r else None
        if drop and (r["design"], r["library"]) == ("therm2bin", "ours"):
            del r[drop]
    js, md = tmp_path / "result.json", tmp_path / "synth.md"
    js.write_text(json.dumps(res))
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "synth", "report.py"), "--result", str(js), "--md", str(md),
                        "--png-dir", str(tmp_path)], capture_output=True, text=True, timeout=300)
    err = p.stderr.strip().splitlines()
    if drop is None:
        assert p.returncode == 0 and md.exists(), err
        return
    assert p.returncode == 2 and err == ["report.py: error: therm2bin on ours: no kit DRC/LVS result"], err
    assert not md.exists()


@pytest.mark.parametrize("drop", [None, "drc", "access", "sta", "flow done"])
def test_block_report_without_a_result_is_an_error(tmp_path, drop):
    """usecases/block/report.py on build's result (written), and with the kit DRC, the pin-access or
    the timing result missing, or the flow unfinished (a --route-only run): exit 2, one line, no
    report.  Before, "None / None (NOT clean)" and "None pins" in the report, or a traceback."""
    r = json.load(open(os.path.join(BUILD, "block", "result.json")))
    r["gds"] = os.path.join(ROOT, r["gds"])
    if drop == "flow done":
        r["flow"]["done"] = False
    elif drop:
        r[drop] = None
    js, md = tmp_path / "result.json", tmp_path / "block.md"
    js.write_text(json.dumps(r))
    p = subprocess.run([PY, os.path.join(ROOT, "usecases", "block", "report.py"), "--result", str(js), "--md", str(md),
                        "--png", str(tmp_path / "block.png")], capture_output=True, text=True, timeout=300)
    err = p.stderr.strip().splitlines()
    if drop is None:
        assert p.returncode == 0 and md.exists(), err
        return
    want = "finished flow" if drop == "flow done" else drop
    assert p.returncode == 2 and err == [f"report.py: error: {js}: no {want} (not a whole run of run.py)"], err
    assert not md.exists()
