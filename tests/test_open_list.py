"""The open list (OPEN.md) names every cell of the specification's section "Cells" that the
library does not hold: the list holds every cell of the specification not yet built (the
specification (Budrift — what the library is and what it must prove), section "The open list").

SPEC_CELLS maps each item of section "Cells" to the library cells that make it (written here:
the specification is not in the repository). A cell is built when its description is under
cells/ (cells/NAME/NAME.cell) or, for a cell a use case assembles from library cells, its CDL
(char/si/cells.py ASSEMBLED_CDL, under usecases/). A mapped cell not built must have an open
row of its own: figure `cell NAME` (a row about something else of the cell, such as
"`si_tdc_slice` setup/hold of IN falling", does not list the cell). No build needed.

NEGATIVE (a scratch root with the repository's cells/ descriptions, char/si/cells.py, the
assembled CDLs and OPEN.md): a tool cell's description removed, and an assembled cell's CDL
removed, are each found while no `cell NAME` row lists them (OPEN.md's row about the slice's
setup/hold among them), and no longer once that row is there; OPEN.md missing or without its
table, and a root without cells/ or char/si/cells.py, are errors, never "nothing missing".
"""
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, load_module

OPEN_ROWS = load_module(os.path.join(ROOT, "release", "release.py"), "release_open_list").open_rows
OPEN_HEADER = "| figure | goal | measured now | where |"

# the specification, section "Cells": each item and the library cells that make it
SPEC_CELLS = {
    "SI inverters with fanout 1, 2 and 3": ("si_inv_f1", "si_inv_f2", "si_inv_f3"),
    "SI NOR2 and NOR3": ("si_nor2_f1", "si_nor3_f1"),
    "SI RS latch": ("si_latch_rs",),
    "V-I and I-V translators": ("si_vi", "si_iv"),
    "a tapered CMOS buffer": ("tbuf_c50f",),
    "bias and cascode-bias cells": ("si_bias", "si_cascode_bias"),
    "DCO stage, TDC delay slice, bang-bang phase-detector slice": ("si_dco_stage", "si_tdc_slice", "si_bbpd"),
    "a static-CMOS PFD": ("pfd",),
    "tap, tie, fill and decap cells": ("tap", "tiehi", "tielo", "fill_1", "decap_4"),
    "a CMOS inverter and buffer on our SITE": ("inv_x1", "buf_x1"),
}


def assembled_cdl(root):
    """{cell: CDL path} of the cells a use case assembles (char/si/cells.py under root)."""
    path = Path(root) / "char" / "si" / "cells.py"
    assert path.exists(), f"{path}: missing"
    return load_module(str(path), f"si_cells_{abs(hash(str(root)))}").ASSEMBLED_CDL


def built(root, cell, assembled):
    root = Path(root)
    return (root / "cells" / cell / f"{cell}.cell").exists() or \
        (cell in assembled and (root / assembled[cell]).exists())


def listed(root):
    """The cells OPEN.md lists as not built: figure `cell NAME` (backticks optional). A missing
    OPEN.md, or one without the open-figures table, is an error."""
    path = Path(root) / "OPEN.md"
    assert path.exists(), f"{path}: missing"
    text = path.read_text(encoding="utf-8")
    assert OPEN_HEADER in text.splitlines(), f"{path}: no open-figures table ({OPEN_HEADER})"
    out = set()
    for row in OPEN_ROWS(text):
        assert len(row) == 4, f"{path}: a row of {len(row)} cells: {row}"
        m = re.fullmatch(r"cell `?(\w+)`?", row[0])
        if m:
            out.add(m.group(1))
    return out


def unlisted(root):
    """The cells of section "Cells" that are neither built nor listed, in SPEC_CELLS order."""
    assert (Path(root) / "cells").is_dir(), f"{Path(root) / 'cells'}: missing"
    assembled, rows = assembled_cdl(root), listed(root)
    return [c for cells in SPEC_CELLS.values() for c in cells if not built(root, c, assembled) and c not in rows]


def test_every_cell_of_section_cells_is_built_or_listed():
    assert unlisted(ROOT) == [], "cells of section \"Cells\" neither built nor on OPEN.md as `cell NAME`"


def test_the_map_names_each_cell_once():
    names = [c for cells in SPEC_CELLS.values() for c in cells]
    assert names and all(SPEC_CELLS.values()) and len(names) == len(set(names))


@pytest.fixture
def scratch(tmp_path):
    """A root with the repository's cell descriptions, char/si/cells.py, the assembled cells'
    CDLs and OPEN.md: nothing else is read."""
    root = tmp_path / "root"
    for d in os.listdir(os.path.join(ROOT, "cells")):
        src = os.path.join(ROOT, "cells", d, f"{d}.cell")
        if os.path.exists(src):
            (root / "cells" / d).mkdir(parents=True)
            shutil.copy(src, root / "cells" / d)
    (root / "char" / "si").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "char", "si", "cells.py"), root / "char" / "si")
    for rel in assembled_cdl(ROOT).values():
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, rel), root / rel)
    shutil.copy(os.path.join(ROOT, "OPEN.md"), root / "OPEN.md")
    assert unlisted(root) == []
    return root


@pytest.mark.parametrize("cell,rel", [("si_latch_rs", "cells/si_latch_rs/si_latch_rs.cell"),
                                      ("si_tdc_slice", "usecases/tdc/si_tdc_slice.cdl")],
                         ids=["tool cell", "assembled cell"])
def test_a_cell_not_built_is_found_until_its_row_is_there(scratch, cell, rel):
    """NEGATIVE: the cell's description (or assembled CDL) removed: found (OPEN.md's rows that
    name the cell for something else do not list it); a `cell NAME` row lists it."""
    (scratch / rel).unlink()
    assert unlisted(scratch) == [cell]
    add_figure_row(scratch / "OPEN.md", f"| cell `{cell}` | section \"Cells\" | not built | `reports/cells.md` |")
    assert unlisted(scratch) == []


def add_figure_row(path, row):
    """OPEN.md with `row` after the last row of its first table (the open figures; the listed
    misses' table follows it)."""
    lines = path.read_text(encoding="utf-8").splitlines()
    first = next(k for k, ln in enumerate(lines) if ln.startswith("|"))
    end = next((k for k in range(first, len(lines)) if not lines[k].startswith("|")), len(lines))
    path.write_text("\n".join(lines[:end] + [row] + lines[end:]) + "\n", encoding="utf-8")


@pytest.mark.parametrize("damage,error", [
    ("no OPEN.md", "OPEN.md: missing"),
    ("OPEN.md without its table", "no open-figures table"),
    ("no cells/", "cells: missing"),
    ("no char/si/cells.py", "cells.py: missing"),
])
def test_a_missing_or_garbled_input_is_an_error(scratch, damage, error):
    """NEGATIVE (missing or garbled input): an error, never 'nothing missing'."""
    if damage == "no OPEN.md":
        (scratch / "OPEN.md").unlink()
    elif damage == "OPEN.md without its table":
        (scratch / "OPEN.md").write_text("# Open figures\n\nnothing open\n")
    elif damage == "no cells/":
        shutil.rmtree(scratch / "cells")
    else:
        (scratch / "char" / "si" / "cells.py").unlink()
    with pytest.raises(AssertionError, match=error):
        unlisted(scratch)
