#!/usr/bin/env python3
"""Budrift use case 3 (issue 8): assemble a phase detector as ONE layout.

    .venv/bin/python usecases/pd/assemble.py --design si_bbpd|pfd --cells build/cells --out build/pd/layout
                                             [--cdl-dir cells]

Reads the tool's GDS + LEF of every cell the design uses (DIR/NAME/NAME.gds,
.lef; their CDLs from --cdl-dir, default cells/NAME/NAME.cdl), places the
instances of usecases/pd/netlists.py abutted in one row in netlist order
(rails, and for SI slices the Metal3 VBP line, joined by abutment), and writes
OUT/TOP.gds, .lef, .stats.json and OUT/TOP.cdl (the cells' CDLs + the design's
CDL usecases/pd/TOP.cdl, both written as source).

pfd (issue 14) is a library cell: LEF CLASS BLOCK two rows high (10.08 um: its
row of cells, VSS at 0 and VDD at 5.04 um, and the channel above the row), its
signal pins A, B, UP, DN on their nets' Metal3 channel runs.

Wiring drawn by this script (the only shapes not made by the tool): a channel
router over the row.
  * every net with two or more connections gets, per connection, one on-grid
    Via1 access point of the pin (verify/pin_access.py's legal points: x on a
    Metal2 track, y on a Metal1 track, kit enclosures, Metal2/Via1 spacing to
    the cell's own shapes), one access point per Metal2 column in the whole
    row, chosen so that a Metal2 wire from the point straight up to the
    channel clears every Metal2 and Via1 shape of the cell by the kit's spaces;
  * the channel: Metal3 tracks above the row (y = (13 + t) * 0.42 um, above
    the SI bias lines), one net per track segment (left-edge packing with
    the kit's Metal3 space between segments), Via2 at each column.
  Via pads are the kit's enclosures: the endcap V1.c1/Vn.c1 along the wire,
  V1.c/Vn.c across it, so the pads are no wider than the wires.
Top-level texts name the design's pins (pfd: the signal pins on their Metal3
runs, VDD/VSS on the rails with the child's pin shapes under them).

Every view is written into a folder beside --out and moved into it only when all are written.
Exit 0 then; exit 2, one line on stderr and nothing written, on an input it cannot read, a
design it cannot route or an internal error (verify/vcommon.py cli).
"""
import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "verify"))
import netlists  # noqa: E402
import pin_access  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("dco_assemble", ROOT / "usecases" / "dco" / "assemble.py")
dco = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dco)            # the DCO assembler's helpers (load, width, texts, label)
BND, M1T, load, width, texts, label = dco.BND, dco.M1T, dco.load, dco.width, dco.texts, dco.label
TDC = dco.TDC                            # the slice assembler (usecases/tdc/assemble.py): Router, LEF, pins
vc = TDC.vc                              # verify/vcommon.py: the checkers' exit policy

M2, V1, V2, M3 = (10, 0), (19, 0), (29, 0), (30, 0)
# the PFD cell (a LEF BLOCK): its row of cells and the Metal3 channel above it, two rows high so
# that it sits on the block's rows (R0 or MX on an even row: VSS at 0, VDD shared at 5.04 um)
CELL_H = 2 * 5040
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def kit_rules():
    r = json.load(open(KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"))["drc_rules"]
    um = lambda v: int(round(v * 1000))  # noqa: E731
    R = pin_access.rules()
    R.update(v2=um(r["Vn_a"]), v2_encl=um(r["Vn_c"]), v2_endcap=um(r["Vn_c1"]), v2_space=um(r["Vn_b"]),
             m3_w=um(r["Mn_a"]), m3_s=um(r["Mn_b"]), m1_s=um(r["M1_b"]), m3_area=r["Mn_d"])
    return R


# ------------------------------------------------------------------ the SI bang-bang slice si_bbpd (issue 14)
SLICE_CDL = HERE / "si_bbpd.cdl"
LOCAL_TRACKS = [420, 1260, 2520]     # Metal3 routing tracks inside the slice, below the bias tracks (3.36 um up)


def build_slice(ly, top_name, pins, inst, info, dirs):
    """The slice: the cells of inst abutted in order, every net of two or more pins routed inside
    the cell (TDC.Router: Via1 on an on-grid access point, Metal2 riser, Metal3 run on a local
    track); each signal pin of the slice on its one cell pin's Metal1 (its LEF port rectangles).
    Returns (cell, width, routed nets, LEF pins)."""
    cell = ly.create_cell(top_name)
    x, xs, obst = 0, [], kdb.Region()
    for _, c, _ in inst:
        cell.insert(kdb.CellInstArray(info[c].cell.cell_index(), kdb.Trans(x, 0)))
        obst += info[c].m2.moved(x, 0)
        xs.append(x)
        x += info[c].w
    w = x
    cell.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, w, TDC.HEIGHT))
    rt = TDC.Router(cell, ly, obst.merged())
    conns = {}
    for k, (_, c, nets) in enumerate(inst):
        for p, n in nets.items():
            if p in info[c].pins:
                conns.setdefault(n, []).append((k, p))
    lef_pins, routed = {}, 0
    for n, cs in conns.items():
        if len(cs) >= 2:
            rt.route(n, [[(px + xs[k], py) for px, py in info[inst[k][1]].pins[p][0]] for k, p in cs], LOCAL_TRACKS)
            routed += 1
        elif n in pins:
            k, p = cs[0]
            rects = [kdb.Box(*r).moved(xs[k], 0) for r in info[inst[k][1]].pins[p][1]]
            TDC.pin_label(cell, ly, 8, n, rects[0])
            lef_pins[n] = (dirs[n], "SIGNAL", [("Metal1", r) for r in rects])
    missing = [n for n in pins if n not in lef_pins and n not in ("VBP", "VDD", "VSS")]
    if missing:
        raise vc.VerifyError(f"{top_name}: pins {missing} are on no single cell pin")
    TDC.rails(cell, ly, w)
    lef_pins["VBP"] = ("INOUT", "ANALOG", [("Metal3", kdb.Box(0, TDC.T_VBP - 100, w, TDC.T_VBP + 100))])
    lef_pins["VDD"] = ("INOUT", "POWER", [("Metal1", kdb.Box(0, TDC.HEIGHT - 145, w, TDC.HEIGHT + 145))])
    lef_pins["VSS"] = ("INOUT", "GROUND", [("Metal1", kdb.Box(0, -145, w, 145))])
    return cell, w, routed, lef_pins


def write_pair(ly, cell, w, name, pins, out):
    """OUT/NAME_pair.gds/.cdl: two abutted slices (rails and VBP joined at the shared edge), the
    second mirrored about its vertical axis (a slice abuts on either side): its signal pins as
    NAME's pins with suffixes 0 and 1, for the kit DRC and LVS of the abutment."""
    top = ly.create_cell(f"{name}_pair")
    for k, t in enumerate((kdb.Trans(0, 0), kdb.Trans(kdb.Trans.M90, 2 * w, 0))):
        top.insert(kdb.CellInstArray(cell.cell_index(), t))
        for s in cell.shapes(ly.layer(8, 25)).each():
            p = t * kdb.Point(s.text.x, s.text.y)
            if s.text.string in pins and s.text.string not in ("VDD", "VSS", "VBP"):
                TDC.pin_label(top, ly, 8, f"{s.text.string}{k}", kdb.Box(p.x - 50, p.y - 50, p.x + 50, p.y + 50))
    top.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, 2 * w, TDC.HEIGHT))
    TDC.rails(top, ly, 2 * w)
    TDC.write_cell(ly, top, out / f"{name}_pair.gds")
    sig = [p for p in pins if p not in ("VBP", "VDD", "VSS")]
    cdl = (out / f"{name}.cdl").read_text()
    (out / f"{name}_pair.cdl").write_text(cdl + "\n" + "\n".join(
        [f".SUBCKT {name}_pair " + " ".join(f"{p}{k}" for k in (0, 1) for p in sig) + " VBP VDD VSS"]
        + [f"X{k} " + " ".join(f"{p}{k}" for p in sig) + f" VBP VDD VSS {name}" for k in (0, 1)] + [".ENDS"]) + "\n")


def slice_main(a, out):
    """--design si_bbpd: the slice as a library cell (GDS with its cells, LEF, CDL, size) and the
    JSON summary the report reads."""
    top_name, pins, inst = netlists.DESIGNS[a.design]()
    R = TDC.PA.rules()
    ly = kdb.Layout()
    ly.dbu = 0.001
    info, cdls = {}, {}
    for c in dict.fromkeys(c for _, c, _ in inst):
        d = Path(a.cells) / c
        info[c] = TDC.Cellinfo(ly, load(ly, TDC.need(d / f"{c}.gds")), TDC.need(str(d / f"{c}.lef")), R)
        cdls[c] = Path(TDC.need(Path(a.cdl_dir) / c / f"{c}.cdl")).read_text()
    cell, w, routed, lef_pins = build_slice(ly, top_name, pins, inst, info, netlists.PIN_DIRS)
    lef_text = TDC.lef(ly, cell, w, lef_pins, pins)
    TDC.write_cell(ly, cell, out / f"{top_name}.gds")
    (out / f"{top_name}.lef").write_text(lef_text)
    (out / f"{top_name}.cdl").write_text("\n".join(cdls.values()) + "\n" + SLICE_CDL.read_text())
    (out / f"{top_name}.stats.json").write_text(json.dumps(dict(
        cell=top_name, width_um=round(w / 1000, 3), height_um=TDC.HEIGHT / 1000,
        assembled_by="usecases/pd/assemble.py", cells=[c for _, c, _ in inst])) + "\n")
    (out / f"{top_name}.json").write_text(json.dumps(dict(top=top_name, width_um=w / 1000, height_um=TDC.HEIGHT / 1000,
                                                          cells=len(inst), nets_routed=routed, channel_tracks=0),
                                          indent=1))
    write_pair(ly, cell, w, top_name, pins, out)
    print(f"assemble: {top_name}: {len(inst)} cells abutted, {w / 1000:.2f} x 5.04 um slice, "
          f"{routed} nets routed inside")


# ------------------------------------------------------------------ the PFD's access to the channel
class Access:
    """A pin's way up to the channel: Via1 at (x, y); straight up on column x, or (dogleg) a Metal2
    stub down to Metal3 track `jog`, a Metal3 jog to column `col` and the riser from there."""

    def __init__(self, x, y, col, jog=None):
        self.x, self.y, self.col, self.jog = x, y, col, jog

    def spans(self, top):
        """(column, y from, y to) of its Metal2."""
        if self.jog is None:
            return [(self.x, self.y, top)]
        return [(self.x, self.jog, self.y), (self.col, self.jog, top)]


class ColumnUse:
    """Metal2 columns of the row: the y-spans taken on each, and the Metal3 jogs on each track."""

    def __init__(self, R):
        self.R, self.cols, self.jogs = R, {}, {}

    def free(self, a, top):
        gap = self.R["v1"] + 2 * self.R["m2_endcap"] + self.R["m2_s"]
        for col, y0, y1 in a.spans(top):
            if any(y0 < b1 + gap and b0 < y1 + gap for b0, b1 in self.cols.get(col, [])):
                return False
        if a.jog is not None:
            lo, hi = jog_x(a, self.R)
            if any(lo < h + self.R["m3_s"] and l < hi + self.R["m3_s"] for l, h in self.jogs.get(a.jog, [])):
                return False
        return True

    def take(self, a, top, sign=1):
        for col, y0, y1 in a.spans(top):
            (self.cols.setdefault(col, []).append if sign > 0 else self.cols[col].remove)((y0, y1))
        if a.jog is not None:
            (self.jogs.setdefault(a.jog, []).append if sign > 0 else self.jogs[a.jog].remove)(jog_x(a, self.R))


def min_length(R, width):
    """The length a wire of this width needs for the minimum area Mn.d (Metal2 and Metal3 alike)."""
    return -(-int(R["m3_area"] * 1e6) // width)


def grown(lo, hi, length):
    """(lo, hi) grown on both sides, on the 5 nm grid, to at least `length`."""
    grow = -(-max(0, length - (hi - lo)) // 10) * 5
    return lo - grow, hi + grow


def jog_x(a, R):
    """The Metal3 jog's x extent: Via2 pads at both ends, at least Mn.d long."""
    pad = R["v2"] // 2 + R["v2_endcap"]
    return grown(min(a.x, a.col) - pad, max(a.x, a.col) + pad, min_length(R, R["m3_w"]))


def clear(m2_all, v1_all, x, y0, y1, R, v1_from=None, v1_to=None):
    """Metal2 on column x from y0 to y1 keeps Mn.b from the cells' Metal2, and no foreign Via1
    sits under it (checked from v1_from to v1_to: not at the pin's own Via1 landing)."""
    h = R["m2_w"] // 2
    col = kdb.Region(kdb.Box(x - h, y0, x + h, y1))
    colv = kdb.Region(kdb.Box(x - h, y0 if v1_from is None else v1_from, x + h, y1 if v1_to is None else v1_to))
    return (m2_all.sized(R["m2_s"] - 1) & col).is_empty() and (v1_all.sized(R["m2_s"]) & colv).is_empty()


def access_options(pts, doglegs, m2_all, v1_all, R, wtot, top_y):
    """A pin's Access candidates: straight risers, then (doglegs) a jog one to three columns aside
    on a Metal3 track one or two pitches below the point."""
    p1, p2 = R["m1_pitch"], R["m2_pitch"]
    for x, y in pts:
        if clear(m2_all, v1_all, x, y, top_y + 2000, R, v1_from=y + R["v1"]):
            yield Access(x, y, x)
    for x, y in pts if doglegs else ():
        for ty in (y - p1, y - 2 * p1):
            if ty < p1 or not clear(m2_all, v1_all, x, ty - p1, y, R, v1_to=y - R["v1"]):
                continue
            for d in (1, -1, 2, -2, 3, -3):
                col = x + d * p2
                if 0 < col < wtot and clear(m2_all, v1_all, col, ty - p1, top_y + 2000, R):
                    yield Access(x, y, col, ty)


def assign(want, opts, occ, top=10 ** 9):
    """Backtracking: one Access per pin, no two sharing Metal2 or a Metal3 jog (occ holds the row's)."""
    chosen = {}

    def go(i):
        if i == len(want):
            return True
        for a in opts[want[i]]:
            if occ.free(a, top):
                occ.take(a, top)
                chosen[want[i]] = a
                if go(i + 1):
                    return True
                occ.take(a, top, -1)
                del chosen[want[i]]
        return False
    return dict(chosen) if go(0) else None


def draw_access(box, a, ty, R):
    """Via1, Metal2 (and the dogleg's stub, Via2s and Metal3 jog) from a pin up to channel track ty."""
    v1h, v2h, hw2, hw3 = R["v1"] // 2, R["v2"] // 2, R["m2_w"] // 2, R["m3_w"] // 2
    box(V1, a.x - v1h, a.y - v1h, a.x + v1h, a.y + v1h)
    box(V2, a.col - v2h, ty - v2h, a.col + v2h, ty + v2h)
    if a.jog is None:      # Metal2: from the Via1 landing (endcap below) to the Via2 landing (endcap above)
        box(M2, a.x - hw2, a.y - v1h - R["m2_endcap"], a.x + hw2, ty + v2h + R["v2_endcap"])
        return
    lo = a.jog - v2h - R["v2_endcap"]
    hi = a.y + v1h + R["m2_endcap"]
    lo = min(lo, (hi - min_length(R, R["m2_w"])) // 5 * 5)          # Mn.d of the stub
    box(M2, a.x - hw2, lo, a.x + hw2, hi)
    box(V2, a.x - v2h, a.jog - v2h, a.x + v2h, a.jog + v2h)
    jl, jh = jog_x(a, R)
    box(M3, jl, a.jog - hw3, jh, a.jog + hw3)
    box(V2, a.col - v2h, a.jog - v2h, a.col + v2h, a.jog + v2h)
    box(M2, a.col - hw2, a.jog - v2h - R["v2_endcap"], a.col + hw2, ty + v2h + R["v2_endcap"])


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--design", required=True, choices=sorted(netlists.DESIGNS))
    ap.add_argument("--cells", required=True, help="the tool's cells: DIR/NAME/NAME.gds and .lef")
    ap.add_argument("--cdl-dir", default=str(ROOT / "cells"), help="the cells' CDLs: DIR/NAME/NAME.cdl")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    return vc.cli("assemble", a.out, run, a)


def run(a):
    with vc.staged(a.out) as out:       # every view, or none
        assemble(a, Path(out))
    return 0


def assemble(a, out):
    if a.design in netlists.SLICES:
        return slice_main(a, out)
    R = kit_rules()
    top_name, pins, inst = netlists.DESIGNS[a.design]()

    ly = kdb.Layout()
    ly.dbu = 0.001
    cells, lefs, cdls = {}, {}, {}
    for _, cell, _ in inst:
        if cell in cells:
            continue
        d = Path(a.cells) / cell
        cells[cell] = load(ly, d / f"{cell}.gds")
        lefs[cell] = pin_access.lef_pins(str(d / f"{cell}.lef"), cell)
        cdls[cell] = (Path(a.cdl_dir) / cell / f"{cell}.cdl").read_text()
    top = ly.create_cell(top_name)

    # ---- placement: abutted row
    xs, x = [], 0
    for name, cell, _ in inst:
        xs.append(x)
        top.insert(kdb.CellInstArray(cells[cell].cell_index(), kdb.Trans(x, 0)))
        x += width(ly, cells[cell])
    wtot = x
    top.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, wtot, CELL_H))

    # ---- connections: (net, instance index, pin)
    conns = {}
    for k, (name, cell, nets) in enumerate(inst):
        for p, n in nets.items():
            if lefs[cell][p][1] in ("POWER", "GROUND") or n == "VBP":
                continue
            conns.setdefault(n, []).append((k, p))
    # every net of two or more pins, and a design pin on one cell pin (its run is the LEF pin)
    routed = {n: c for n, c in conns.items() if len(c) >= 2 or n in pins}

    # ---- access points: per instance, a column per routed pin, clear upward; where a cell's pins
    # share their only Metal2 column (a band cell's pin stubs: nand2_x1's A above its Y), the lower
    # pin takes a dogleg: a Metal2 stub down to a Metal3 track inside the row, a Metal3 jog to a
    # free column and its riser from there (the row cells have no Metal3 of their own)
    top_y = 5040
    CH0 = 13 * R["m1_pitch"]              # first channel track (Metal3 pitch = Metal1 pitch 0.42)
    m2_all = kdb.Region(top.begin_shapes_rec(ly.layer(*M2)))
    v1_all = kdb.Region(top.begin_shapes_rec(ly.layer(*V1)))
    occ = ColumnUse(R)
    point = {}                            # (k, pin) -> Access (Via1 point, riser column, dogleg track)
    pa_cache = {}
    for k, (name, cell, nets) in enumerate(inst):
        want = [p for p in nets if any((k, p) in c for c in routed.values())]
        if not want:
            continue
        c = cells[cell]
        if cell not in pa_cache:
            pa_cache[cell] = {p: sorted(pin_access.access_points(ly, c, p, lefs[cell][p][2], R)[1],
                                        key=lambda q: (-q[1], q[0]))      # highest first
                              for p in lefs[cell] if lefs[cell][p][1] not in ("POWER", "GROUND")}
        pts = {p: [(xs[k] + px, py) for px, py in pa_cache[cell].get(p, [])] for p in want}
        sol = None
        for doglegs in (False, True):
            opts = {p: list(access_options(pts[p], doglegs, m2_all, v1_all, R, wtot, top_y)) for p in want}
            sol = assign(want, opts, occ)
            if sol is not None:
                break
        if sol is None:
            raise vc.VerifyError(f"{name} ({cell}): no column assignment for pins {want}: "
                                 + ", ".join(f"{p}:{len(pts[p])}" for p in want))
        for p, acc in sol.items():
            point[(k, p)] = acc

    # ---- channel: left-edge track assignment
    pad3 = R["v2"] // 2 + R["v2_endcap"]

    def run_x(n):
        gx = [point[q].col for q in routed[n]]
        # a pin's run spans two Metal2 (= Metal4) tracks: the block router wants two on-track
        # access points per pin (flow.tcl -min_access_points 2), or it takes off-track ones
        lo, hi = min(gx) - pad3, max(max(gx), min(gx) + R["m2_pitch"] * (n in pins)) + pad3
        return grown(lo, hi, min_length(R, R["m3_w"]))             # Mn.d: a one-pin run's length
    segs = []
    for n in routed:
        segs.append(run_x(n) + (n,))
    segs.sort()
    tracks = []                        # list of right ends
    track_of = {}
    for lo, hi, n in segs:
        for t, end in enumerate(tracks):
            if lo - end >= R["m3_s"]:
                tracks[t] = hi
                track_of[n] = t
                break
        else:
            tracks.append(hi)
            track_of[n] = len(tracks) - 1

    def box(lay, x0, y0, x1, y1):
        top.shapes(ly.layer(*lay)).insert(kdb.Box(x0, y0, x1, y1))

    v1h, v2h = R["v1"] // 2, R["v2"] // 2
    hw2, hw3 = R["m2_w"] // 2, R["m3_w"] // 2
    runs = {}                          # net -> its Metal3 channel run
    for n, c in routed.items():
        ty = CH0 + track_of[n] * R["m1_pitch"]
        runs[n] = kdb.Box(run_x(n)[0], ty - hw3, run_x(n)[1], ty + hw3)
        box(M3, runs[n].left, runs[n].bottom, runs[n].right, runs[n].top)
        for q in c:
            draw_access(box, point[q], ty, R)
    ntr = len(tracks)
    if CH0 + ntr * R["m1_pitch"] > CELL_H - R["m1_pitch"]:
        raise vc.VerifyError(f"{top_name}: {ntr} channel tracks do not fit below {CELL_H / 1000} um")

    # ---- pins: each signal pin on its net's Metal3 channel run (the block router reaches it by
    # Via3 from Metal4, over the channel); VDD/VSS on the rails (the children's texts)
    lef_pins = {}
    for n in pins:
        if n in runs:
            TDC.pin_label(top, ly, 30, n, runs[n])
            lef_pins[n] = (netlists.PIN_DIRS[n], "SIGNAL", [("Metal3", runs[n])])
    done = set(lef_pins)
    for k, (name, cell, nets) in enumerate(inst):
        c = cells[cell]
        for (t, l, x, y) in texts(ly, c):
            n = nets.get(t)
            if n is None or n not in ("VDD", "VSS") or n in done:
                continue
            label(top, ly, n, l, xs[k] + x, y, c, kdb.Trans(xs[k], 0))
            done.add(n)
    missing = set(pins) - done
    if missing:
        raise vc.VerifyError(f"no label for {sorted(missing)}")
    lef_pins["VDD"] = ("INOUT", "POWER", [("Metal1", kdb.Box(0, TDC.HEIGHT - 145, wtot, TDC.HEIGHT + 145))])
    lef_pins["VSS"] = ("INOUT", "GROUND", [("Metal1", kdb.Box(0, -145, wtot, 145))])
    TDC.write_cell(ly, top, out / f"{top_name}.gds")
    (out / f"{top_name}.lef").write_text(TDC.lef(ly, top, wtot, lef_pins, pins, height=CELL_H))
    (out / f"{top_name}.cdl").write_text("\n".join(cdls[c] for c in cdls) + "\n" + Path(TDC.need(HERE / f"{top_name}.cdl")).read_text())
    (out / f"{top_name}.stats.json").write_text(json.dumps(dict(
        cell=top_name, width_um=round(wtot / 1000, 3), height_um=CELL_H / 1000,
        assembled_by="usecases/pd/assemble.py", cells=[c for _, c, _ in inst])) + "\n")
    info = dict(top=top_name, width_um=wtot / 1000, height_um=CELL_H / 1000,
                channel_top_um=(CH0 + (ntr - 1) * R["m1_pitch"] + hw3) / 1000,
                cells=len(inst), nets_routed=len(routed), channel_tracks=ntr)
    (out / f"{top_name}.json").write_text(json.dumps(info, indent=1))
    print(f"assemble: {top_name}: {len(inst)} cells, {wtot / 1000:.2f} x 5.04 um row, "
          f"{len(routed)} nets on {ntr} Metal3 channel tracks, cell {wtot / 1000:.2f} x {CELL_H / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
