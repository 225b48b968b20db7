"""The shipped views name every cell of the library: lib/cdl/budrift.cdl holds each
cells/NAME/NAME.cdl (written as source) verbatim, lib/lef/budrift.lef a MACRO per cell.
(Both are built by make; a stale committed copy is caught here.)"""
import os
import re

import pytest

from conftest import ROOT, library_cells

CDL = open(os.path.join(ROOT, "lib", "cdl", "budrift.cdl")).read()
LEF = open(os.path.join(ROOT, "lib", "lef", "budrift.lef")).read()


@pytest.mark.parametrize("cell", library_cells())
def test_cell_in_shipped_cdl_and_lef(cell):
    src = open(os.path.join(ROOT, "cells", cell, f"{cell}.cdl")).read()
    assert src.strip() in CDL, f"lib/cdl/budrift.cdl lacks (or has an old) {cell}"
    assert re.search(rf"^MACRO {cell}$", LEF, re.M), f"lib/lef/budrift.lef lacks MACRO {cell}"


LIBS = "".join(open(os.path.join(ROOT, "lib", "lib", f)).read() for f in ("budrift_tt.lib", "budrift_si_tt.lib"))
VERILOG = "".join(open(os.path.join(ROOT, "lib", "verilog", f)).read() for f in ("budrift.v", "budrift_si.v"))


@pytest.mark.parametrize("cell", library_cells())
def test_cell_has_all_five_views(cell):
    """Every landed cell ships CDL, LEF (above), Liberty, Verilog and a datasheet
    (the specification (Budrift — what the library is and what it must prove), section "Deliverables for every cell")."""
    assert re.search(rf"^\s*cell \({cell}\) {{", LIBS, re.M), f"no Liberty cell {cell}"
    assert re.search(rf"^module {cell} \(", VERILOG, re.M), f"no Verilog module {cell}"
    pdfs = [os.path.join(ROOT, "build", d, f"{cell}.pdf") for d in ("datasheets", "datasheets_si")]
    assert any(os.path.exists(p) and os.path.getsize(p) > 10000 for p in pdfs), f"no datasheet for {cell}"
