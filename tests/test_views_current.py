"""The shipped views name every cell of the library: lib/cdl/budrift.cdl holds each
hand-written cells/NAME/NAME.cdl verbatim, lib/lef/budrift.lef a MACRO per cell.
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
