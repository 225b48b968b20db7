#!/usr/bin/env python3
"""Write the routed block to GDS with our cells' GDS merged in.

KLayout's DEF reader reads the routed DEF with the kit tech LEF and our LEF,
maps LEF/DEF layers to GDS with the kit's own map file
(libs.tech/klayout/tech/sg13g2.map: Metal1 8/0, Via1 19/0, Metal2 10/0,
Via2 29/0, Metal3 30/0, Via3 49/0, Metal4 50/0, pin labels x/25), and takes
every macro's layout from our cell GDS (macro_resolution_mode 2: never LEF
geometry, always the FOREIGN cell). Every placed master must resolve to a
cell of our GDS that holds shapes; otherwise exit 1.

Usage: merge.py --def D --tech-lef T --lef L --top TOP --out OUT.gds GDS...
"""
import argparse
import os
import sys

import klayout.db as kdb

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--def", dest="def_file", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("gds", nargs="+")
    a = ap.parse_args()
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
    ly.read(a.def_file, opt)
    top = ly.cell(a.top)
    if top is None:
        sys.exit(f"merge: no top cell {a.top} in {a.def_file}")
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
        sys.exit(f"merge: masters without our GDS: {sorted(set(bad))}")
    # nothing else than kit GDS layers may remain
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer < 0:
            sys.exit(f"merge: unmapped layer {info} in the DEF")
    ly.write(a.out)
    print(f"merged {a.top}: {top.child_instances()} instances of {len(masters)} cells -> {a.out}")


if __name__ == "__main__":
    main()
