#!/usr/bin/env python3
# A deliberate test bug: the Metal1 gap-track bar that joins the straps of the x8 branch net S3
# (mirror MN3 sources to switch MS3 drains) is cut in si_dco_bank_hi of a copy of the built ring.
# It breaks the x8 branch of the DCO's bias bank (its current never reaches the stages); the
# ring's frequency check "f rises strictly over the 16 codes" (tests/test_dco.py) must fail at tt.
"""python dco_strap_cut.py SRC.gds DST.gds

Reads the built ring (build/dco/layout/si_dco_ring.gds, which holds si_dco_bank_hi) and writes
DST with si_dco_bank_hi's Metal1 edited: the net is found from the geometry, the unlabelled
Metal1 polygon with the most straps off the gap track (S3 has 8 fingers, S2 has 4); its bar on
the gap track is removed between the straps (each strap keeps the piece across its own width),
so every strap is left on its own. Prints the straps isolated and the Metal1 area removed."""
import sys

import klayout.db as kdb

CELL = "si_dco_bank_hi"
M1, M1T = (8, 0), (8, 25)
GAP_Y = 6 * 420          # the template's gap track (nm)


def cut_strap(ly, cell):
    li = ly.layer(*M1)
    lab = []
    for lt in ly.layer_indexes():
        info = ly.get_info(lt)
        if (info.layer, info.datatype) == M1T:
            lab += [kdb.Point(s.text.x, s.text.y) for s in cell.shapes(lt).each() if s.is_text()]
    best, nbest = None, 0
    for p in kdb.Region(cell.shapes(li)).merged().each():
        if any(p.inside(q) for q in lab):
            continue
        pr = kdb.Region(p)
        bar = pr & kdb.Region(kdb.Box(p.bbox().left, GAP_Y - 130, p.bbox().right, GAP_Y + 130))
        n = (pr - bar).merged().count()
        if n > nbest:
            best, nbest = p, n
    if best is None or nbest < 2:
        raise SystemExit(f"dco_strap_cut: {CELL}: no strapped unlabelled Metal1 net")
    pr, bb = kdb.Region(best), best.bbox()
    band = kdb.Region(kdb.Box(bb.left, GAP_Y - 130, bb.right, GAP_Y + 130)) & pr
    keep = kdb.Region()
    for s in (pr - band).merged().each():
        keep.insert(kdb.Box(s.bbox().left, GAP_Y - 200, s.bbox().right, GAP_Y + 200))
    cut = band - keep
    new = kdb.Region(cell.shapes(li)) - cut
    cell.shapes(li).clear()
    cell.shapes(li).insert(new.merged())
    return nbest, cut.area() * ly.dbu * ly.dbu


def main():
    src, dst = sys.argv[1:3]
    ly = kdb.Layout()
    ly.read(src)
    if not ly.has_cell(CELL):
        raise SystemExit(f"dco_strap_cut: {src}: no cell {CELL}")
    n, area = cut_strap(ly, ly.cell(CELL))
    o = kdb.SaveLayoutOptions()
    o.gds2_write_timestamps = False
    ly.write(dst, o)
    print(f"dco_strap_cut: {CELL}: {n} straps isolated, {area:.3f} um2 of Metal1 removed")


if __name__ == "__main__":
    main()
