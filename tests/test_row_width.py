"""Row cells at the kit's width: every row cell on the band model (`routing band` in its
.cell, tool/README.md) is no wider in sites than the kit cell its `kit` line names, read
from our committed LEF and the kit's LEF (sites: the width over our SITE width, the kit's
over its CoreSite width: both 0.48 um), one test case per cell.  A cell not yet as narrow
fails its case, which OPEN.md lists as a miss under the row "row-cell area vs the kit":
tbuf_c50f, whose description the tool finds unsatisfiable at the kit cell's width.  The
check refuses our LEF with a cell widened by one site and a cell whose kit cell is missing."""
import os
import re

import pytest

from conftest import ROOT, library_cells, run_tool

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


BAND_CELLS = band_cells()


def test_the_band_cells():
    # inv x1/x2/x4/x8, buf x1/x2/x4/x8, nand2/3, nor2/3, aoi21, oai21, decap_8, tbuf_c50f
    assert len(BAND_CELLS) >= 16 and {"decap_8", "tbuf_c50f"} <= set(BAND_CELLS), BAND_CELLS


@pytest.mark.parametrize("cell", sorted(BAND_CELLS))
def test_band_cell_no_wider_than_the_kit(cell):
    bad = wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), {cell: BAND_CELLS[cell]})
    assert bad == [], f"{cell} {bad[0][1]} sites, {BAND_CELLS[cell]} {bad[0][2]}"


def widened(lef, macro):
    m = re.search(rf"^MACRO {macro}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", lef, re.S | re.M)
    return lef[:m.start(1)] + f"{float(m.group(1)) + 0.48:.2f}" + lef[m.end(1):]


def test_a_widened_cell_is_caught():
    """NEGATIVE: inv_x1 one site wider than its kit cell, past the limit; at the kit's width
    it passes."""
    lef, kit = open(OUR_LEF).read(), open(KIT_LEF).read()
    assert wider_than_kit(widened(lef, "inv_x1"), kit, {"inv_x1": "sg13g2_inv_1"}) == [("inv_x1", 4, 3)]
    assert wider_than_kit(lef, kit, {"inv_x1": "sg13g2_inv_1"}) == []


def test_tbuf_does_not_fit_the_kit_width(tmp_path):
    """The tool proves tbuf_c50f's description unsatisfiable at its kit cell's width (8
    sites: see its .cell for the arithmetic), and satisfiable at the width it has."""
    ours, our_sites = macro_sizes(open(OUR_LEF).read())
    kit, kit_sites = macro_sizes(open(KIT_LEF).read())
    text = open(os.path.join(ROOT, "cells", "tbuf_c50f", "tbuf_c50f.cell")).read()
    n_kit = round(kit[BAND_CELLS["tbuf_c50f"]] / kit_sites["CoreSite"])
    n_ours = round(ours["tbuf_c50f"] / min(our_sites.values()))
    for sites, ok in ((n_kit, False), (n_ours, True)):
        f = tmp_path / f"tb{sites}.cell"
        f.write_text(text.replace("cell tbuf_c50f", f"cell tb{sites}") + f"sites {sites}\n")
        r = run_tool(str(f), tmp_path / f"o{sites}")
        assert (r.returncode == 0) == ok, (sites, r.stderr)
        if not ok:
            assert "unsatisfiable" in r.stderr


def test_a_missing_kit_cell_is_an_error():
    with pytest.raises(ValueError, match="no such macro"):
        wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), {"inv_x1": "sg13g2_inv_99"})
