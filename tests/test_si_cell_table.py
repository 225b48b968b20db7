"""The one SI cell table (char/si/cells.py) that every SI measurement, the Liberty writer,
the datasheets and make take their cells from (one characteriser for every SI cell: a new
cell is one entry):

- every SI cell of the library (cells/si_*) has an entry, and every entry but the bench-only
  composite names a library cell or a cell assembled from library cells (cells.ASSEMBLED_CDL:
  si_tdc_slice);
- an entry's signal pins are its .cell file's (an assembled cell's: the *.PININFO of its
  CDL, written as source): inputs = the input pins other than the bias inputs (VBP, VBPC, IREF),
  outputs = the output pins, in the same order; the CMOS pins a mixed kind names
  (KINDS voltage_pins) are pins of the cell;
- every measurement an entry names exists, and make's cell lists are the table's.

NEGATIVE: damaged copies of the table (an entry with two inputs swapped, an entry with an
output missing, the TDC slice's outputs swapped) and a library copy with an SI cell that has
no entry each fail the check.
"""
import os
import shutil
import subprocess
import sys

from conftest import ROOT, library_cells

sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import cells as ct  # noqa: E402

BIAS_INPUTS = {"VBP", "VBPC", "IREF"}


PININFO_DIR = {"I": "input", "O": "output", "B": "inout"}


def cell_pins(root, name):
    """[(pin, direction)] of cells/NAME/NAME.cell under root, in file order; of an assembled
    cell, from the *.PININFO line of its CDL (written as source)."""
    if name in ct.ASSEMBLED_CDL:
        with open(os.path.join(root, ct.cdl_path(name))) as f:
            line = next(ln for ln in f if ln.startswith("*.PININFO "))
        supply = {"VDD": "power", "VSS": "ground"}
        return [(p, supply.get(p) or PININFO_DIR[d]) for p, d in (x.split(":") for x in line.split()[1:])]
    with open(os.path.join(root, "cells", name, name + ".cell")) as f:
        line = next(ln for ln in f if ln.startswith("pins "))
    return [tuple(p.split(":")) for p in line.split()[1:]]


def table_problems(table, root):
    """What is wrong between a cell table and the library under root (empty: nothing)."""
    bad = [f"{c}: no entry in the SI cell table" for c in library_cells(root)
           if c.startswith("si_") and c not in table]
    for name, c in table.items():
        if c.kind == "chain":
            continue
        if name not in library_cells(root) and name not in ct.ASSEMBLED_CDL:
            bad.append(f"{name}: not a library cell")
            continue
        pins = cell_pins(root, name)
        ins = tuple(p for p, d in pins if d == "input" and p not in BIAS_INPUTS)
        outs = tuple(p for p, d in pins if d == "output")
        if (c.inputs, c.outputs) != (ins, outs):
            bad.append(f"{name}: table {c.inputs}/{c.outputs}, .cell {ins}/{outs}")
        bad += [f"{name}: CMOS pin {p} is not a pin" for p in ct.KINDS[c.kind].voltage_pins if p not in ins + outs]
        bad += [f"{name}: unknown measurement {m}" for m in c.measure if m not in ct.MEASUREMENTS]
    return bad


def test_table_matches_the_library():
    assert not table_problems(ct.CELLS, ROOT)
    assert "si_latch_rs" in ct.LIB_CELLS and "si_dco_bank_hi" in ct.ANALOG_CELLS   # not empty
    assert "si_tdc_slice" in ct.LIB_CELLS and ct.CELLS["si_tdc_slice"].kind == "tdc_slice"


def test_mixed_kind_pins():
    """The TDC slice's kind says per pin what it carries: IN/OUT an SI current, STOPN/D CMOS."""
    assert [ct.is_current("si_tdc_slice", p) for p in ("IN", "OUT", "STOPN", "D")] == [True, True, False, False]
    assert ct.is_current("si_vi", "OUT") and not ct.is_current("si_vi", "IN") and not ct.is_current("si_iv", "OUT")


def test_make_takes_its_cell_lists_from_the_table():
    out = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "cells.py"), "liberty"],
                         capture_output=True, text=True, check=True).stdout.split()
    assert out == ct.LIB_CELLS
    mk = open(os.path.join(ROOT, "char", "si", "si.mk")).read()
    assert "SI_LIB_CELLS    := $(call SI_CELLS_OF,liberty)" in mk


def test_damaged_tables_fail(tmp_path):
    """NEGATIVE: an entry with swapped inputs, one with an output missing, and a library SI
    cell without an entry are each reported."""
    swapped = dict(ct.CELLS, si_nor2_f1=ct.CELLS["si_nor2_f1"]._replace(inputs=("B", "A")))
    assert table_problems(swapped, ROOT) == [f"si_nor2_f1: table ('B', 'A')/('OUT',), .cell ('A', 'B')/('OUT',)"]
    short = dict(ct.CELLS, si_inv_f3=ct.CELLS["si_inv_f3"]._replace(outputs=("OUT1", "OUT2")))
    assert len(table_problems(short, ROOT)) == 1
    slice_ = dict(ct.CELLS, si_tdc_slice=ct.CELLS["si_tdc_slice"]._replace(outputs=("D", "OUT")))
    assert table_problems(slice_, ROOT) == ["si_tdc_slice: table ('IN', 'STOPN')/('D', 'OUT'), "
                                            ".cell ('IN', 'STOPN')/('OUT', 'D')"]
    lib = tmp_path / "lib"
    shutil.copytree(os.path.join(ROOT, "cells"), lib / "cells")
    for f in map(ct.cdl_path, ct.ASSEMBLED_CDL):
        os.makedirs(lib / os.path.dirname(f), exist_ok=True)
        shutil.copy(os.path.join(ROOT, f), lib / f)
    os.rename(lib / "cells" / "si_vi", lib / "cells" / "si_new")
    os.rename(lib / "cells" / "si_new" / "si_vi.cell", lib / "cells" / "si_new" / "si_new.cell")
    got = table_problems(ct.CELLS, str(lib))
    assert "si_new: no entry in the SI cell table" in got and "si_vi: not a library cell" in got


def missing_views(name, views):
    """What of the five views of an assembled cell is missing in views (texts): its CDL
    verbatim in the CDL, one MACRO in its LEF, a Liberty cell per corner, a Verilog module."""
    import re
    out = []
    if open(os.path.join(ROOT, ct.cdl_path(name))).read().strip() not in views["cdl"]:
        out.append("cdl")
    if re.findall(r"^MACRO (\S+)$", views["lef"], re.M) != [name]:
        out.append("lef")
    out += [f"lib {k}" for k in ("tt", "ss", "ff") if not re.search(rf"^\s*cell \({name}\) {{", views[k], re.M)]
    if not re.search(rf"^module {name} \(", views["v"], re.M):
        out.append("verilog")
    return out


def shipped_views(name):
    lib = os.path.join(ROOT, "lib")
    views = {"cdl": open(os.path.join(lib, "cdl", "budrift.cdl")).read(),
             "lef": open(os.path.join(lib, "lef", f"{name}.lef")).read(),
             "v": open(os.path.join(lib, "verilog", "budrift_si.v")).read()}
    views.update({k: open(os.path.join(lib, "lib", f"budrift_si_{k}.lib")).read() for k in ("tt", "ss", "ff")})
    return views


def test_assembled_cells_ship_all_five_views():
    """A cell assembled from library cells (the TDC slice) is a library cell in its own right
    (the specification (Budrift — what the library is and what it must prove), section
    "Cells") and ships what every cell ships: its CDL (written as source) verbatim in
    lib/cdl/budrift.cdl, its LEF (lib/lef/NAME.lef, one MACRO), a Liberty cell at tt/ss/ff, a
    Verilog module and a datasheet page built by make.
    NEGATIVE: the shipped views with the slice's CDL dropped and its ss Liberty cell renamed
    are reported as missing exactly those."""
    assert ct.ASSEMBLED_CDL
    for name in (n for n in ct.ASSEMBLED_CDL if n in ct.CELLS):      # the SI ones (pfd: tests/test_pfd.py)
        views = shipped_views(name)
        assert not missing_views(name, views), name
        pdf = os.path.join(ROOT, "build", "datasheets_si", f"{name}.pdf")
        assert os.path.exists(pdf) and os.path.getsize(pdf) > 10000, pdf
    views = shipped_views("si_tdc_slice")
    cdl = open(os.path.join(ROOT, ct.cdl_path("si_tdc_slice"))).read().strip()
    views["cdl"] = views["cdl"].replace(cdl, "")
    views["ss"] = views["ss"].replace("cell (si_tdc_slice) {", "cell (si_tdc_slice_x) {")
    assert missing_views("si_tdc_slice", views) == ["cdl", "lib ss"]
