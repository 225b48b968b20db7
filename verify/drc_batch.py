#!/usr/bin/env python3
"""The kit's DRC (main + extra, density off) for many layouts in ONE kit run.

    .venv/bin/python verify/drc_batch.py --work DIR [--rename] [--logs] --cell GDS TOP OUT [--cell ...]

Why: a kit DRC run of a small cell is ~11 s, nearly all of it the two KLayout decks
starting and walking their ~300 rules; the geometry of a cell costs almost nothing.
So the cells are placed side by side, GAP apart, as instances in one gallery layout
(DIR/gallery.gds, top `budrift_drc_gallery`) and the kit's run_drc.py checks it once,
in deep (hierarchical) mode, through verify/drc.py's kit_drc -- the same command,
decks and options as a single run; nothing is switched off.

GAP (50 um) is larger than every interaction distance of the decks (the longest is
LU.a/LU.b, 20 um to a substrate/well tie), so a cell in the gallery sees no
neighbour: it is checked alone, as it would be in its own run.  (An array layout
is one "cell" here: its own neighbours are inside it.)

Attribution of each violation (never fewer than the truth):
  - reported in the context of a cell that one layout holds (deep mode reports a
    violation in the cell where it occurs): to every layout whose hierarchy holds it;
  - reported at the gallery top: to the layout whose placed box (+ GAP/2) holds
    the first point of its geometry;
  - anything else: to every layout of the batch.
Cells of the same name in two layouts must be the same cell (compared by bbox,
shapes per layer and instances); otherwise the batch stops with an error.  With
--rename, every cell of the k-th layout is read as NAME__bK instead (tag()), so
layouts whose cells share names but not content (the plain and the cascoded DCO ring)
go in one batch, each checked alone; its drc.json names its own cells.

Outputs: OUT/drc.json per layout, as verify/drc.py writes it (plus "batch"), and
DIR/drc_run (the gallery's merged report).  One line per layout, then a summary.
With --logs also OUT.log per layout: that line (verify/drc.py's last line for the
layout), or on an error the error line (the make rules of the use cases read them).
Exit: 0 all clean, 1 some violation, 2 input/tool error (one line on stderr,
no drc.json written).
"""
import argparse
import re
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drc  # noqa: E402
import vcommon as vc  # noqa: E402

PROG = "drc_batch.py"
TOP = "budrift_drc_gallery"
GAP_UM = 50.0


def signature(cell):
    """Digest of a cell's own content (every shape per layer, every instance by child
    name and placement): two cells of one name must have the same."""
    import hashlib
    ly = cell.layout()
    h = hashlib.sha256()
    for i, li in sorted(zip(ly.layer_indexes(), ly.layer_infos()), key=lambda p: (p[1].layer, p[1].datatype)):
        shapes = sorted(s.to_s() for s in cell.shapes(i).each())
        if shapes:
            h.update(f"L{li.layer}/{li.datatype}:".encode() + "\n".join(shapes).encode())
    insts = sorted(f"{ly.cell(inst.cell_index).name} {inst.cplx_trans} {inst.a} {inst.b} {inst.na} {inst.nb}"
                   for inst in cell.each_inst())          # by child name: indexes differ between files
    h.update("\n".join(insts).encode())
    return h.hexdigest()


def tag(k, rename):
    """The suffix of the k-th layout's cell names in a --rename batch ('' without)."""
    return f"__b{k}" if rename else ""


def build_gallery(cells, path, decorate=None, top=TOP, rename=False):
    """cells: [(gds, top)].  Writes the gallery; returns ({name: (x0, x1) dbu},
    {name: cell names of its hierarchy}, dbu), name = the layout's top as read
    (top + tag(k, rename)).  decorate(gallery cell, placed cell, its Trans), when given,
    adds shapes at the gallery's top for each placed layout (LVS: its pins)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    # a cell already read (same name, checked to be the same cell) is not read again
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.SkipNewCell
    seen, placed, hier = {}, {}, {}
    gal, x = None, 0
    for k, (gds, name) in enumerate(cells):
        src = vc.check_gds(gds, name)
        if gal is None:
            ly.dbu = src.dbu
            gal = ly.create_cell(top)
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise vc.VerifyError(f"{gds}: database unit {src.dbu} differs from the batch's {ly.dbu}")
        if any(c.name == top for c in src.each_cell()):
            raise vc.VerifyError(f"{gds}: holds a cell named '{top}' (the gallery's own name)")
        read = gds
        if rename:                      # every cell of this layout its own: no name is shared
            for c in src.each_cell():
                c.name = c.name + tag(k, rename)
            name = name + tag(k, rename)
            read = Path(path).with_name(f"{Path(path).stem}_layout{k}.gds")
            src.write(str(read))
        if name in placed:
            raise vc.VerifyError(f"{gds}: cell '{name}' is already a layout of this batch")
        t = src.cell(name)
        names = {src.cell(ci).name for ci in list(t.called_cells()) + [t.cell_index()]}
        for c in ([] if rename else src.each_cell()):
            n = c.name
            sig = signature(c)
            if n in seen and seen[n][0] != sig:
                raise vc.VerifyError(f"{gds}: cell '{n}' differs from the cell of that name in {seen[n][1]}")
            seen.setdefault(n, (sig, gds))
        ly.read(str(read), opt)
        c = ly.cell(name)
        box = c.bbox()
        trans = kdb.Trans(x - box.left, -box.bottom)
        gal.insert(kdb.CellInstArray(c.cell_index(), trans))
        if decorate:
            decorate(gal, c, trans)
        placed[name] = (x, x + box.width())
        hier[name] = names
        x += box.width() + int(round(GAP_UM / ly.dbu))
    ly.write(str(path))
    return placed, hier, ly.dbu


_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def first_x_um(values):
    """x of the first point of a report item's geometry ("kind: (x,y;...)", um, in
    its cell's frame)."""
    nums = _NUM.findall(values.split(":", 1)[-1])
    return float(nums[0]) if nums else None


def attribute(items, placed, hier, dbu):
    """{top: {category: count}} by the rules in the module docstring."""
    tops = list(placed)
    out = {t: {} for t in tops}
    for cat, cell, values in items:
        ctx = cell.split(":")[0]
        if ctx and ctx != TOP:
            who = [t for t in tops if ctx in hier[t]] or tops
        else:
            x = first_x_um(values)
            half = GAP_UM / 2 / dbu
            who = [t for t in tops if x is not None and placed[t][0] - half <= x / dbu <= placed[t][1] + half] or tops
        for t in who:
            out[t][cat] = out[t].get(cat, 0) + 1
    return out


def run(args):
    work = Path(args.work)
    cells = [(gds, top) for gds, top, _ in args.cell]
    if len({o for _, _, o in args.cell}) != len(args.cell):
        raise vc.VerifyError("two layouts of the batch share an output directory")
    t0 = time.time()
    results = {}
    with vc.staged(work) as tmp:
        placed, hier, dbu = build_gallery(cells, tmp / "gallery.gds", rename=args.rename)
        k = drc.kit_drc(tmp / "gallery.gds", TOP, tmp, args.timeout, subject=f"{work}/gallery.gds")
        per = attribute(k["items"], placed, hier, dbu)
        report = Path(work).resolve() / "drc_run" / k["report"].name
        for i, (gds, top, out) in enumerate(args.cell):
            results[out] = drc.summary(top, per[top + tag(i, args.rename)], k["extra_names"], gds, report,
                                       k["seconds"], k["generator"],
                                       batch={"gallery": str(Path(work).resolve() / "gallery.gds"),
                                              "layouts": len(cells), "gap_um": GAP_UM})
    # every layout's drc.json only once the gallery has its result
    for out, r in results.items():
        with vc.staged(out) as tmp:
            vc.write_json(tmp / "drc.json", r)
    return results, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--work", required=True, help="folder for the gallery and its kit run")
    ap.add_argument("--cell", nargs=3, action="append", required=True, metavar=("GDS", "TOP", "OUT"),
                    help="a layout, its top cell and the folder for its drc.json (repeat)")
    ap.add_argument("--rename", action="store_true",
                    help="read each layout's cells under its own names (layouts whose cells share names)")
    ap.add_argument("--logs", action="store_true", help="also write OUT.log: the layout's status line")
    ap.add_argument("--timeout", type=float, default=3600)
    args = ap.parse_args(argv)
    return vc.cli(PROG, args.work, batch, args, logs=logs_of(args))


def batch(args):
    """The kit run, then each layout's status line (and log) and the batch's verdict, all under
    vcommon.cli: an error writing a log is exit 2 with one line too, not a traceback."""
    results, secs = run(args)
    logs = logs_of(args)
    for k, r in enumerate(results.values()):     # in --cell order
        print(drc.status_line(r))
        if logs:
            vc.write_log(logs[k], drc.status_line(r))
    bad = [r["cell"] for r in results.values() if r["total"]]
    print(f"DRC batch: {len(results)} layouts in one kit run, {len(bad)} with violations"
          + (f" ({' '.join(bad)})" if bad else "") + f" ({secs:.1f} s)")
    return vc.EXIT_FAIL if bad else vc.EXIT_OK


def logs_of(args):
    """The OUT.log files of --logs (none without)."""
    return [f"{c[-1].rstrip('/')}.log" for c in args.cell] if args.logs else []


if __name__ == "__main__":
    sys.exit(main())
