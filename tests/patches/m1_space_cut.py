# A deliberate test bug: a spacing cut below the rule in a copy of a built cell.
# It moves one Metal1 shape that sits exactly at the kit's Metal1 space (M1.b) one grid step
# towards its neighbour, so that space is one step under M1.b; the kit's DRC (verify/drc.py,
# main + extra rule sets) must report M1.b on the copy (tests/test_tool.py).
#     python m1_space_cut.py IN.gds OUT.gds
# M1.b and the grid are read from the kit's rule file, as the tool reads them.
import json
import os
import sys

import klayout.db as db

src, dst = sys.argv[1:3]
rules = json.load(open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib",
                                    "sg13g2_tech_mod.json")))["drc_rules"]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
space, grid = round(rules["M1_b"] / ly.dbu), round(rules["grid"] / ly.dbu)
m1 = ly.layer(8, 0)
shapes = [s for s in top.shapes(m1).each() if s.is_box()]
islands = db.Region(top.shapes(m1)).merged()


def alone(box):
    """The box is a whole Metal1 island: moving it moves nothing else's edges."""
    return any(p.bbox() == box and p.is_box() for p in islands.each())


# pairs of facing edges exactly at M1.b (none closer: the cell is DRC clean), in a fixed order
pairs = sorted(((e.first.bbox().left, e.first.bbox().bottom, e.second.bbox().left, e.second.bbox().bottom), e)
               for e in islands.space_check(space + 1).each() if e.distance() == space)
for _, ep in pairs:
    for edge, other in ((ep.second, ep.first), (ep.first, ep.second)):
        box = next((s.box for s in shapes if alone(s.box) and edge.bbox().inside(s.box)
                    and edge.bbox().width() * edge.bbox().height() == 0), None)
        if box is None:
            continue
        # towards the other edge, across the space (the edges face each other)
        dx = grid * ((other.bbox().left > box.right) - (other.bbox().right < box.left))
        dy = grid * ((other.bbox().bottom > box.top) - (other.bbox().top < box.bottom))
        if (dx == 0) == (dy == 0):
            continue
        shape = next(s for s in top.shapes(m1).each() if s.is_box() and s.box == box)
        shape.box = box.moved(dx, dy)
        # its pin shapes and labels go with it (a pin left behind would be a second fault, Pin.e)
        for layer in (ly.layer(8, 2), ly.layer(8, 25)):
            for s in top.shapes(layer).each():
                if s.bbox().inside(box):
                    s.transform(db.Trans(dx, dy))
        after = db.Region(top.shapes(m1)).merged().space_check(space).each()
        print(f"{top.name}: Metal1 box {box} moved by ({dx * ly.dbu:.3f}, {dy * ly.dbu:.3f}) um: space "
              f"{space * ly.dbu:.3f} -> {min(e.distance() for e in after) * ly.dbu:.3f} um (M1.b {rules['M1_b']} um)")
        ly.write(dst)
        sys.exit(0)
sys.exit(f"m1_space_cut.py: {src}: no whole Metal1 island at exactly M1.b ({rules['M1_b']} um) from another")
