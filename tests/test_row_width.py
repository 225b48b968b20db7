"""Row cells at the kit's width: every row cell on the band model (`routing band` in its
.cell, tool/README.md) is no wider in sites than the kit cell its `kit` line names,
read from our committed LEF and the kit's LEF (sites: the width over our SITE width, the
kit's over its CoreSite width: both 0.48 um). The check refuses our LEF with a cell
widened by one site, and a cell whose kit cell is missing."""
import os
import re

import pytest

from conftest import ROOT, library_cells

KIT_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
OUR_LEF = os.path.join(ROOT, "lib", "lef", "budrift.lef")


def macro_sizes(text):
    """{macro: width um} and {site: width um} of a LEF text."""
    def sizes(kind):  # the SIZE inside each KIND block (up to its END line)
        return {n: float(w) for n, w in
                re.findall(rf"^{kind}\s+(\S+)\s*$(?:(?!^END\s+\1\s*$).)*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.S | re.M)}
    macros, sites = sizes("MACRO"), sizes("SITE")
    return macros, sites


def band_cells():
    """{cell: kit cell} of the row cells on the band model."""
    out = {}
    for c in library_cells():
        text = open(os.path.join(ROOT, "cells", c, c + ".cell")).read()
        kit = re.search(r"^kit (\S+)", text, re.M)
        if re.search(r"^routing band\s*$", text, re.M) and kit:
            out[c] = kit.group(1)
    return out


def wider_than_kit(ours_text, kit_text, cells):
    """[(cell, our sites, kit sites)] of the cells wider than their kit cell; a missing
    macro is an error."""
    ours, our_sites = macro_sizes(ours_text)
    kit, kit_sites = macro_sizes(kit_text)
    site, kit_site = min(our_sites.values()), kit_sites["CoreSite"]
    bad = []
    for cell, k in sorted(cells.items()):
        if cell not in ours or k not in kit:
            raise ValueError(f"{cell} or {k}: no such macro in the LEFs")
        n, nk = round(ours[cell] / site), round(kit[k] / kit_site)
        if n > nk:
            bad.append((cell, n, nk))
    return bad


def test_band_cells_no_wider_than_the_kit():
    cells = band_cells()
    assert len(cells) >= 14, cells   # inv x1/x2/x4/x8, buf x1/x2/x4/x8, nand2/3, nor2/3, aoi21, oai21
    assert wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), cells) == []


def test_a_widened_cell_is_caught():
    ours = open(OUR_LEF).read()
    m = re.search(r"^MACRO inv_x1\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", ours, re.S | re.M)
    wide = ours[:m.start(1)] + f"{float(m.group(1)) + 0.48:.2f}" + ours[m.end(1):]
    assert wider_than_kit(wide, open(KIT_LEF).read(), {"inv_x1": "sg13g2_inv_1"}) == [("inv_x1", 4, 3)]


def test_a_missing_kit_cell_is_an_error():
    with pytest.raises(ValueError, match="no such macro"):
        wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), {"inv_x1": "sg13g2_inv_99"})
