#!/usr/bin/env python3
"""The kit's LVS for many layouts in ONE kit run, each layout's verdict its own.

    .venv/bin/python verify/lvs_batch.py --work DIR [--rename] [--logs] --cell GDS CDL TOP OUT [--cell ...]

Why: a kit LVS run of a small cell is ~4 CPU-s, nearly all of it KLayout starting and
the deck deriving its ~100 layers; the cell's own geometry costs almost nothing.

How: the layouts are placed side by side, GAP apart (verify/drc_batch.py's gallery, top
`budrift_lvs_gallery`; cells of one name in two layouts must be the same cell), and the
kit's run_lvs.py compares the gallery once, in deep mode, through verify/lvs.py's
kit_lvs -- the same command, deck and options as a single run.  Each layout becomes a
subcircuit of the gallery: its pins are made by one copy, at the gallery top, of the pin
shape under each of its top-level texts that names a pin of its .SUBCKT (the shape
already there, so the geometry is unchanged), and the schematic is every layout's CDL
(.SUBCKTs of one name must be the same) plus a gallery .SUBCKT with one instance per
layout, each pin on its own net but VSS, which is one net (the deck joins the layouts'
grounds through the one substrate).

A layout's verdict is taken from the cross reference: it matches when every circuit
pair of its hierarchy (layout cells of its GDS, subcircuits its .SUBCKT calls) matches,
and when its pins are labelled as in its .SUBCKT (ports_labelled: the check the kit deck
makes on the top cell of a single run).  A circuit pair
shared by two layouts counts for both.  A gallery top that does not match while every
layout does is a mismatch of every layout (never fewer than the truth), and a kit log
verdict that disagrees with the cross reference is an error.

With --rename, the k-th layout's cells and its CDL's .SUBCKTs (and the calls to them)
are read as NAME__bK (drc_batch.tag), so layouts whose cells or subcircuits share names
but not content (a detector and its copy with two inputs exchanged, against the same CDL)
go in one batch, each compared alone; its lvs.json names its own cells.

Outputs: OUT/lvs.json per layout, as verify/lvs.py writes it (plus "batch"), and
DIR/lvs_run (the gallery's kit run).  One line per layout, then a summary; with --logs
also OUT.log per layout (drc_batch.py's).
Exit: 0 all match, 1 some mismatch, 2 input/tool error (one line on stderr, no lvs.json
written).
"""
import argparse
import re
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drc_batch  # noqa: E402
import lvs  # noqa: E402
import vcommon as vc  # noqa: E402

PROG = "lvs_batch.py"
TOP = "budrift_lvs_gallery"
OK = ("Match", "MatchWithWarning")
SUBSTRATE = "VSS"       # the ground pin: on the substrate, shared by every layout of a gallery


def pin_taps(pins):
    """decorate() of the gallery (drc_batch.build_gallery): at the gallery top, per pin of
    the placed layout's .SUBCKT (pins[top], matched by name but case) that one of its own
    texts (x/25 or x/2) names: a copy of the pin shape under the text (x/2, else x/0,
    searched in the layout's tree) and the text of its gallery net (gallery_net).  The
    child's net then leaves the cell: a pin.  A text that names no pin (an internal net)
    stays inside, as in a run of the layout alone."""
    def decorate(gallery, cell, trans):
        tap(gallery, cell, trans, {p.upper() for p in pins[cell.name]})
    return decorate


def tap(gallery, cell, trans, pins):
    import klayout.db as kdb
    ly = gallery.layout()
    done = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype not in (25, 2):
            continue
        for sh in cell.shapes(li).each():
            if not sh.is_text() or sh.text.string in done or sh.text.string.upper() not in pins:
                continue
            pos = kdb.Point(sh.text.x, sh.text.y)
            for dt in (2, 0):
                sli = ly.find_layer(info.layer, dt)
                if sli is None:
                    continue
                poly = next((p for p in kdb.Region(cell.begin_shapes_rec(sli)).each() if p.inside(pos)), None)
                if poly is not None:
                    done.add(sh.text.string)
                    gallery.shapes(sli).insert(poly.transformed(trans))
                    gallery.shapes(li).insert(kdb.Text(gallery_net(cell.name, sh.text.string),
                                                       trans * kdb.Trans(pos.x, pos.y)))
                    break


def gallery_net(top, pin):
    """The gallery schematic's net of a layout's pin: its own, but one VSS for all (the deck
    joins every NMOS body and substrate tie through the one substrate of the gallery)."""
    return SUBSTRATE if pin.upper() == SUBSTRATE else f"{top}__{pin}"


def subckt_text(name, pins, body):
    return "\n".join([f".SUBCKT {name} {' '.join(pins)}".rstrip()] + body + [".ENDS"])


def renamed(subckts, suffix):
    """{name: (pins, body)} of one CDL with every .SUBCKT named name+suffix, and every call
    (X line) of one of them too; calls of anything else (kit devices) are kept."""
    if not suffix:
        return subckts
    own = {n.lower() for n in subckts}

    def call(ln):
        w = ln.split()
        if not (w and w[0][0] in "xX"):
            return ln
        i = max(j for j, t in enumerate(w) if "=" not in t)
        if i > 0 and w[i].lower() in own:
            w[i] += suffix
        return " ".join(w)
    return {n + suffix: (pins, [call(ln) for ln in body]) for n, (pins, body) in subckts.items()}


def gallery_cdl(layouts, path, rename=False):
    """layouts: [(cdl, top)].  Writes every .SUBCKT once and the gallery's; returns
    ({name: subckt names its .SUBCKT calls, itself included}, {name: its pins}), name =
    the layout's top as read (top + drc_batch.tag(k, rename))."""
    subs, origin = {}, {}
    for k, (cdl, top) in enumerate(layouts):
        lvs.check_cdl(cdl, top)
        own = vc.parse_subckts(vc.check_text_file(cdl, "CDL netlist"))
        for name, (pins, body) in renamed(own, drc_batch.tag(k, rename)).items():
            key = name.lower()
            norm = (tuple(pins), tuple(" ".join(ln.split()) for ln in body))
            if key in subs and subs[key][1] != norm:
                raise vc.VerifyError(f"{cdl}: .SUBCKT {name} differs from the one of that name in {origin[key]}")
            subs.setdefault(key, ((name, pins, body), norm))
            origin.setdefault(key, cdl)

    def calls(name, seen):
        if name in seen or name not in subs:
            return seen
        seen.add(name)
        for ln in subs[name][0][2]:
            w = [t for t in ln.split() if "=" not in t]
            if w and w[0][0] in "xX" and len(w) > 1:
                calls(w[-1].lower(), seen)
        return seen

    hier, pins, inst = {}, {}, []
    for k, (cdl, top) in enumerate(layouts):
        top = top + drc_batch.tag(k, rename)
        name, p, _ = subs[top.lower()][0]
        hier[top], pins[top] = calls(top.lower(), set()), p
        inst.append(f"X{k} " + " ".join(gallery_net(top, q) for q in p) + f" {name}")
    text = "* Budrift LVS gallery (verify/lvs_batch.py)\n\n" + "\n\n".join(
        subckt_text(*s) for s, _ in subs.values()) + "\n\n" + subckt_text(TOP, [], inst) + "\n"
    Path(path).write_text(text)
    return hier, pins


def ports_labelled(xref, cp):
    """The kit deck's port check (KLayout's flag_missing_ports, which the deck runs on a
    single run's top circuit) on circuit pair cp: every schematic net with a pin has a
    layout net of the same name, but case (a CDL is case-insensitive; flag_missing_ports
    on a read-back lvsdb does not know that, so it is not called here)."""
    for p in xref.each_net_pair(cp):
        lay, sch = p.first(), p.second()
        if sch is not None and sch.pin_count() and (lay is None or (lay.name or "").lower() != (sch.name or "").lower()):
            return False
    return True


def verdicts(lvsdb, tops, lay_hier, sch_hier):
    """{top: (match, status, mismatches, layout devices, schematic devices, circuits)} from
    the gallery's cross reference, and the gallery top's status."""
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    xref = db.xref()
    if xref is None:
        raise vc.VerifyError(f"{lvsdb}: lvsdb holds no cross reference (comparison did not run)")
    pairs = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        pairs.append((cp, a, b, str(cp.status()).split(".")[-1]))
    gal_status = next((st for _, a, b, st in pairs if (a or b).name.lower() == TOP.lower()), None)
    out = {}
    for top in tops:
        lnames = {n.lower() for n in lay_hier[top]}
        mine = [p for p in pairs if (p[1] and p[1].name.lower() in lnames) or (p[2] and p[2].name.lower() in sch_hier[top])]
        own = next((p for p in mine if any(c is not None and c.name.lower() == top.lower() for c in p[1:3])), None)
        if own is None:
            raise vc.VerifyError(f"{lvsdb}: layout '{top}' not in the cross reference")
        mism = []
        for cp, a, b, st in mine:
            mism += lvs.pair_mismatches(xref, cp, (a or b).name)
        circuits = [{"layout": a.name if a else None, "schematic": b.name if b else None, "status": st}
                    for _, a, b, st in mine]
        match = all(c["status"] in OK for c in circuits)
        if match and not ports_labelled(xref, own[0]):
            match = False
            mism.append({"circuit": top, "kind": "top-level ports", "layout": None, "schematic": None,
                         "status": "netlists agree but a pin's layout net is not labelled with the "
                                   "pin's name"})
        out[top] = dict(match=match, status=own[3], mismatches=mism, circuits=circuits,
                        layout_devices=lvs.flat_devices(own[1]), schematic_devices=lvs.flat_devices(own[2]))
    return out, gal_status


def untagged(obj, suffix):
    """A layout's verdict with its cells' own names (the --rename suffix taken off)."""
    if not suffix:
        return obj
    if isinstance(obj, str):
        return obj.replace(suffix, "")
    if isinstance(obj, dict):
        return {k: untagged(v, suffix) for k, v in obj.items()}
    if isinstance(obj, list):
        return [untagged(v, suffix) for v in obj]
    return obj


def run(args):
    work = Path(args.work)
    layouts = [(gds, cdl, top) for gds, cdl, top, _ in args.cell]
    if len({o for *_, o in args.cell}) != len(args.cell):
        raise vc.VerifyError("two layouts of the batch share an output directory")
    t0 = time.time()
    results = {}
    names = [t + drc_batch.tag(k, args.rename) for k, (*_, t) in enumerate(layouts)]
    with vc.staged(work) as tmp:
        sch_hier, pins = gallery_cdl([(c, t) for _, c, t in layouts], tmp / "gallery.cdl", args.rename)
        _, lay_hier, _ = drc_batch.build_gallery([(g, t) for g, _, t in layouts], tmp / "gallery.gds",
                                                 decorate=pin_taps(pins), top=TOP, rename=args.rename)
        lvsdb, log_match, logtext, secs = lvs.kit_lvs(tmp / "gallery.gds", tmp / "gallery.cdl", TOP, tmp,
                                                      args.timeout, subject=f"{work}/gallery.gds")
        per, gal_status = verdicts(lvsdb, names, lay_hier, sch_hier)
        all_match = all(r["match"] for r in per.values())
        if all_match and gal_status not in OK:
            for r in per.values():      # the gallery's own fault: nobody's, so everybody's
                r["match"] = False
                r["mismatches"].append({"circuit": TOP, "kind": "gallery", "layout": None, "schematic": None,
                                        "status": f"gallery top {gal_status}"})
        elif log_match != (all_match and gal_status in OK):
            raise vc.VerifyError(f"{lvsdb}: the kit log says {'match' if log_match else 'mismatch'} "
                                 f"and the cross reference does not")
        run_dir = Path(work).resolve() / "lvs_run"
        for k, (gds, cdl, top, out) in enumerate(args.cell):
            r = untagged(per[names[k]], drc_batch.tag(k, args.rename))
            results[out] = {
                "cell": top, "match": r["match"], "status": r["status"],
                "log_verdict": "match" if log_match else "mismatch",
                "layout_devices": r["layout_devices"], "schematic_devices": r["schematic_devices"],
                "mismatches": r["mismatches"], "circuits": r["circuits"], "log_notes": lvs.log_notes(logtext),
                "gds": str(Path(gds).resolve()), "cdl": str(Path(cdl).resolve()),
                "lvsdb": str(run_dir / lvsdb.name), "extracted": str(run_dir / f"{lvsdb.stem}_extracted.cir"),
                "implicit_nets": "", "seconds": round(secs, 2),
                "batch": {"gallery": str(Path(work).resolve() / "gallery.gds"), "layouts": len(layouts),
                          "gap_um": drc_batch.GAP_UM}}
    for out, r in results.items():      # every layout's lvs.json only once the gallery has its result
        with vc.staged(out) as tmp:
            vc.write_json(tmp / "lvs.json", r)
    return results, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--work", required=True, help="folder for the gallery and its kit run")
    ap.add_argument("--cell", nargs=4, action="append", required=True, metavar=("GDS", "CDL", "TOP", "OUT"),
                    help="a layout, its CDL, its top cell and the folder for its lvs.json (repeat)")
    ap.add_argument("--rename", action="store_true",
                    help="read each layout's cells and CDL under its own names (layouts whose cells share names)")
    ap.add_argument("--logs", action="store_true", help="also write OUT.log: the layout's status line")
    ap.add_argument("--timeout", type=float, default=3600)
    args = ap.parse_args(argv)
    return vc.cli(PROG, args.work, batch, args, logs=drc_batch.logs_of(args))


def batch(args):
    """The kit run, then each layout's status line (and log) and the batch's verdict, all under
    vcommon.cli: an error writing a log is exit 2 with one line too, not a traceback."""
    results, secs = run(args)
    logs = drc_batch.logs_of(args)
    for k, r in enumerate(results.values()):     # in --cell order
        print(lvs.status_line(r))
        if logs:
            vc.write_log(logs[k], lvs.status_line(r))
    bad = [r["cell"] for r in results.values() if not r["match"]]
    print(f"LVS batch: {len(results)} layouts in one kit run, {len(bad)} mismatched"
          + (f" ({' '.join(bad)})" if bad else "") + f" ({secs:.1f} s)")
    return vc.EXIT_FAIL if bad else vc.EXIT_OK


if __name__ == "__main__":
    sys.exit(main())
