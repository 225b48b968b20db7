"""Row cells at the kit's width: every row cell on the band model (`routing band` in its
.cell, tool/README.md) is no wider in sites than the kit cell its `kit` line names,
read from our committed LEF and the kit's LEF (sites: the width over our SITE width, the
kit's over its CoreSite width: both 0.48 um), or OPEN.md's row "row-cell area vs the kit"
names it as not met with its measured sites ("NAME N vs"): a figure not met is a row
there, and the row must state the number the LEF measures. The one such cell,
tbuf_c50f, cannot be as narrow: the tool finds its description unsatisfiable at the kit
cell's width. The check refuses our LEF with a cell widened by one site, an OPEN row
whose number is stale, and a cell whose kit cell is missing."""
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


OPEN_MD = os.path.join(ROOT, "OPEN.md")


def open_wider(open_text):
    """{cell: sites} that OPEN.md's area row names as not met ("Not met: NAME N vs ...")."""
    row = re.search(r"^\| row-cell area vs the kit \|.*$", open_text, re.M)
    if not row or "Not met:" not in row.group(0):
        return {}
    return {c: int(n) for c, n in re.findall(r"\b([a-z][a-z0-9_]*) (\d+) vs\b", row.group(0).split("Not met:", 1)[1])}


def unlisted(bad, listed):
    """The cells wider than the kit that OPEN.md does not name with their measured sites."""
    return [(c, n, nk) for c, n, nk in bad if listed.get(c) != n]


def test_band_cells_no_wider_than_the_kit():
    cells = band_cells()
    # inv x1/x2/x4/x8, buf x1/x2/x4/x8, nand2/3, nor2/3, aoi21, oai21, decap_8, tbuf_c50f
    assert len(cells) >= 16 and {"decap_8", "tbuf_c50f"} <= set(cells), cells
    bad = wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), cells)
    assert unlisted(bad, open_wider(open(OPEN_MD).read())) == []


def test_the_open_row_names_only_cells_wider_than_the_kit():
    """A cell named in the area row as not met is indeed wider than its kit cell (a row
    leaves OPEN.md when its figure is met)."""
    bad = {c for c, _, _ in wider_than_kit(open(OUR_LEF).read(), open(KIT_LEF).read(), band_cells())}
    assert set(open_wider(open(OPEN_MD).read())) <= bad


def widened(lef, macro):
    m = re.search(rf"^MACRO {macro}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", lef, re.S | re.M)
    return lef[:m.start(1)] + f"{float(m.group(1)) + 0.48:.2f}" + lef[m.end(1):]


def test_a_widened_cell_is_caught():
    wide = widened(open(OUR_LEF).read(), "inv_x1")
    bad = wider_than_kit(wide, open(KIT_LEF).read(), {"inv_x1": "sg13g2_inv_1"})
    assert bad == [("inv_x1", 4, 3)]
    assert unlisted(bad, open_wider(open(OPEN_MD).read())) == bad


def test_a_stale_open_row_is_caught():
    """tbuf_c50f one site wider than OPEN.md states: no longer covered by the row."""
    cells = {"tbuf_c50f": band_cells()["tbuf_c50f"]}
    listed = open_wider(open(OPEN_MD).read())
    assert "tbuf_c50f" in listed
    bad = wider_than_kit(widened(open(OUR_LEF).read(), "tbuf_c50f"), open(KIT_LEF).read(), cells)
    assert unlisted(bad, listed) == bad != []


def test_tbuf_does_not_fit_the_kit_width(tmp_path):
    """The tool proves tbuf_c50f's description unsatisfiable at its kit cell's width (8
    sites: see its .cell for the arithmetic), and satisfiable at the width it has."""
    ours, our_sites = macro_sizes(open(OUR_LEF).read())
    kit, kit_sites = macro_sizes(open(KIT_LEF).read())
    text = open(os.path.join(ROOT, "cells", "tbuf_c50f", "tbuf_c50f.cell")).read()
    n_kit = round(kit[band_cells()["tbuf_c50f"]] / kit_sites["CoreSite"])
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
