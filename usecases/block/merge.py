#!/usr/bin/env python3
"""Write the routed block to GDS with our cells' GDS merged in.

KLayout's DEF reader reads the routed DEF with the kit tech LEF and our LEF,
maps LEF/DEF layers to GDS with the kit's own map file
(libs.tech/klayout/tech/sg13g2.map: Metal1 8/0, Via1 19/0, Metal2 10/0,
Via2 29/0, Metal3 30/0, Via3 49/0, Metal4 50/0, pin labels x/25), and takes
every macro's layout from our cell GDS (macro_resolution_mode 2: never LEF
geometry, always the FOREIGN cell). Every placed master must resolve to a
cell of our GDS that holds shapes; otherwise exit 2 with one line on stderr and no GDS, as
for an input it cannot read or an internal error (verify/vcommon.py cli).

Min-area patches: OpenROAD 26Q2's detailed router leaves the intermediate pad
of a stacked via (Via1 + Via2 at one point: a lone 0.21 x 0.29 Metal2 pad)
below the layer's AREA of the tech LEF without a patch, and reports no
violation (the kit DRC does: M2.d). Every routing-layer island below AREA is
therefore grown here, as a router would patch it: a rectangle through the
island along the layer's preferred direction (centred, then either way, then
across), the first one that keeps the tech LEF's spacing to every other shape
of that layer. An island that no candidate fixes is left for the DRC to report.

A macro GDS that carries library cells of its own (the TDC slice) loads them a second
time as NAME$1; identical copies are joined to NAME (merge_duplicate_cells).

Usage: merge.py --def D --tech-lef T --lef L --top TOP --out OUT.gds GDS...
"""
import argparse
import math
import os
import re
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")


def tech_layers(tech_lef):
    """{layer: (direction, min area, [(min width, spacing)])} of the tech LEF's
    routing layers that carry an AREA rule. The spacing of a width row is the
    largest value of its SPACINGTABLE row (any parallel run length: the
    conservative choice for a patch); SPACING alone gives one row of width 0."""
    text = open(tech_lef).read()
    out = {}
    for m in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1", text, re.S | re.M):
        body = m.group(2)
        area = re.search(r"^\s*AREA\s+([\d.]+)", body, re.M)
        if "ROUTING" not in body or not area:
            continue
        table = re.search(r"SPACINGTABLE(.*?);", body, re.S)
        if table:
            rows = [(float(w), max(float(v) for v in vals.split()))
                    for w, vals in re.findall(r"WIDTH\s+([\d.]+)((?:\s+[\d.]+)+)", table.group(1))]
        else:
            rows = [(0.0, float(re.search(r"^\s*SPACING\s+([\d.]+)", body, re.M).group(1)))]
        out[m.group(1)] = (re.search(r"DIRECTION\s+(\w+)", body).group(1), float(area.group(1)), rows)
    return out


def keepout(others, rows, dbu):
    """Where a new shape may not go: every other shape grown by the spacing its
    width asks for (shapes at least W wide: the row of W)."""
    out = kdb.Region()
    for width, space in rows:
        half = int(round(width / dbu / 2))
        wide = others if half == 0 else others.sized(-(half - 1)).sized(half - 1)
        out += wide.sized(int(round(space / dbu)) - 1)
    return out.merged()


def net_layers(map_file):
    """{LEF layer: (gds layer, datatype)} of the routing shapes (purpose NET) in the kit's map."""
    out = {}
    for line in open(map_file):
        f = line.split()
        if len(f) == 4 and "NET" in f[1].split(","):
            out[f[0]] = (int(f[2]), int(f[3]))
    return out


def patch_candidates(box, direction, min_area, dbu, grid):
    """Rectangles (dbu) through box with area >= min_area: along the preferred
    direction centred / one way / the other way, then the same across."""
    def up(v):  # to the manufacturing grid, rounding up
        return int(math.ceil(v / grid)) * grid
    w, h = box.width(), box.height()
    cands = []
    for vertical in ((True, False) if direction == "VERTICAL" else (False, True)):
        across = w if vertical else h
        length = up(min_area / (across * dbu) / dbu)
        grow = max(0, length - (h if vertical else w))
        lo = up(grow / 2)
        for before in (lo, 0, grow):
            after = grow - before
            if vertical:
                cands.append(kdb.Box(box.left, box.bottom - before, box.right, box.top + after))
            else:
                cands.append(kdb.Box(box.left - before, box.bottom, box.right + after, box.top))
    return cands


def patch_min_area(ly, top, layers, gds):
    """Grow every island below the layer's AREA (see the module doc).
    Returns (patched, left) counts."""
    dbu = ly.dbu
    grid = int(round(0.005 / dbu))
    patched = left = 0
    for name, (direction, min_area, rows) in layers.items():
        if name not in gds:
            continue
        li = ly.find_layer(*gds[name])
        if li is None:
            continue
        metal = kdb.Region(top.begin_shapes_rec(li)).merged()
        small = [p for p in metal.each() if p.area() * dbu * dbu < min_area - 1e-9]
        for poly in small:
            banned = keepout(metal - kdb.Region(poly), rows, dbu)
            # only the patch's new metal must keep the spacing: the island itself is the
            # router's and may already sit inside a neighbour's square-cornered keepout
            fix = next((c for c in patch_candidates(poly.bbox(), direction, min_area, dbu, grid)
                        if ((kdb.Region(c) - kdb.Region(poly)) & banned).is_empty()), None)
            if fix is None:
                left += 1
                continue
            top.shapes(li).insert(fix)
            metal = (metal + kdb.Region(fix)).merged()
            patched += 1
    return patched, left


def cell_content(ly, c):
    """The shapes of a cell per layer and its instances (child name, placement), sorted."""
    shapes = {str(ly.get_info(li)): sorted(str(x) for x in c.shapes(li).each()) for li in ly.layer_indexes()}
    insts = sorted(f"{ly.cell(i.cell_index).name} {i}" for i in c.each_inst())
    return {k: v for k, v in shapes.items() if v}, insts


def merge_duplicate_cells(ly):
    """A macro GDS that holds library cells of its own (the TDC slice and its ten cells) makes
    the reader load those cells twice: the second copy comes as NAME$1. Every such copy that
    is identical to NAME (the same shapes on every layer, the same instances) is replaced by
    NAME, so the block has one cell per library cell, as LVS pairs each with its one CDL
    subcircuit; a copy that differs stops the merge (VerifyError). Returns the number replaced."""
    n = 0
    for c in list(ly.each_cell()):
        m = re.fullmatch(r"(.+)\$\d+", c.name)
        base = ly.cell(m.group(1)) if m else None
        if base is None:
            continue
        if cell_content(ly, c) != cell_content(ly, base):
            raise vc.VerifyError(f"{c.name} differs from the library cell {base.name}")
        for pi in list(c.each_parent_cell()):
            for inst in list(ly.cell(pi).each_inst()):
                if inst.cell_index == c.cell_index():
                    inst.cell_index = base.cell_index()
        ly.prune_cell(c.cell_index(), -1)
        n += 1
    return n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--def", dest="def_file", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("gds", nargs="+")
    a = ap.parse_args()
    return vc.cli("merge", a.def_file, merge, a)


def merge(a):
    cfg = kdb.LEFDEFReaderConfiguration()
    cfg.map_file = f"{KIT}/libs.tech/klayout/tech/sg13g2.map"
    cfg.lef_files = [os.path.abspath(a.tech_lef), os.path.abspath(a.lef)]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2
    cfg.macro_layout_files = [os.path.abspath(g) for g in a.gds]
    cfg.produce_cell_outlines = False
    opt = kdb.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = kdb.Layout()
    try:
        ly.read(a.def_file, opt)
    except RuntimeError as e:           # KLayout's reader: a long text, its first line names the problem
        raise vc.VerifyError(f"{a.def_file}: unreadable DEF (or its LEF): {str(e).strip().splitlines()[0]}")
    top = ly.cell(a.top)
    if top is None:
        raise vc.VerifyError(f"{a.def_file}: no top cell {a.top}")
    ours = {os.path.splitext(os.path.basename(g))[0] for g in a.gds}
    bad = []
    masters = set()
    for inst in top.each_inst():
        c = inst.cell
        masters.add(c.name)
        if c.name.startswith("VIA_"):  # DEF vias of the routing / pdn
            continue
        if c.name not in ours or c.bbox().empty():
            bad.append(c.name)
    if bad:
        raise vc.VerifyError(f"{a.def_file}: masters without our GDS: {sorted(set(bad))}")
    # nothing else than kit GDS layers may remain
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer < 0:
            raise vc.VerifyError(f"{a.def_file}: unmapped layer {info} in the DEF")
    merged = merge_duplicate_cells(ly)
    patched, left = patch_min_area(ly, top, tech_layers(a.tech_lef), net_layers(cfg.map_file))
    tmp = a.out + ".tmp.gds"
    so = kdb.SaveLayoutOptions()
    so.gds2_write_timestamps = False          # the same inputs give the same bytes
    ly.write(tmp, so)
    os.replace(tmp, a.out)
    print(f"merged {a.top}: {top.child_instances()} instances of {len(masters)} cells "
          f"({merged} duplicate library cells joined), "
          f"{patched} min-area patches ({left} islands left unpatched) -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
