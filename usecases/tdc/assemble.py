#!/usr/bin/env python3
"""Budrift use case 2 (issues 7, 14): the TDC slice si_tdc_slice as one cell, and the line
si_tdc_line as N abutted slices and nothing else.

    .venv/bin/python usecases/tdc/assemble.py --cells build/cells --out build/tdc/layout [--slices 16]

One slice (left to right, all tool-made library cells abutted; rails and the Metal3 VBP
line join by abutment).  The delay path is TWO inverting SI stages, so a slice is
non-inverting (one rising and one falling stage delay per slice: every slice has the
same delay; a single inverting stage per slice made even and odd code widths differ):
  A    si_inv_f1   first delay stage: IN = N<k>, OUT = M = NOT N<k>
  INV  si_inv_f3   second delay stage: IN = M, OUT1 = N<k+1> (next slice), OUT2 -> NS.A, OUT3 -> IX.IN
  NS   si_nor2_f1  S  = NOR(OUT2, STOP) = !N<k+1> . !STOP
  VS   si_vi       STOP current for NS.B: STOPN (CMOS, active low) -> I_H once STOPN falls
  LAT  si_latch_rs Q follows !N<k+1> while STOP = 0 and holds it after STOP rises (gated D latch)
  NR   si_nor2_f1  R  = NOR(c, STOP)    = N<k+1> . !STOP
  VR   si_vi       STOP current for NR.B (a second si_vi: an SI output has fanout 1)
  IX   si_inv_f1   c  = NOT(OUT3) = !N<k+1>
  IV   si_iv       D = CMOS voltage of NOT Q = high once the start edge has passed N<k+1>
  BIAS si_bias     the slice's own 1:1 PMOS bias diode on VBP: the line's reference current
                   (N x I0) is shared by N diodes spread along VBP, so the bias line is held
                   in every slice (one diode for the whole line let VBP rise 21 mV as the
                   edge travelled, and the slice delay grew 1124 -> 1506 ps along the line)

Edge pins of the slice (a line is N abutted slices, no wiring between them):
  IN, OUT  Metal4 y = 4.05..4.35 um from the left edge to A.IN / from INV.OUT1 to the right edge
           (the delay chain; each end reaches its pin by a stacked Via1/Via2/Via3)
  STOPN    Metal4 line y = 2.12..2.92 um over the whole slice; each si_vi IN reaches it by
           a stacked Via1/Via2/Via3 (the STOP distribution: one CMOS driver at the line's end)
  VBP      the cells' Metal3 bias track (y = 3.36 um); VDD, VSS the Metal1 rails
  D        the si_iv output (Metal1 pin inside the cell)

Wiring drawn here (only shapes not made by the tool): for each net, at each pin an on-grid
Via1 access point (verify/pin_access.py), a Metal2 riser on that Metal2 track to a Metal3
routing track (y = 0.42, 1.26, 2.52 or 4.20 um), Via2, and a Metal3 run between the risers.
Tracks are assigned greedily so that runs on one track do not overlap; riser x are all distinct.

Every view is written into a folder beside --out and moved into it only when all are written.
Exit 0 then; exit 2, one line on stderr and nothing written, on an input it cannot read, a
slice it cannot route or an internal error (verify/vcommon.py cli).
"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "verify"))
import pin_access as PA  # noqa: E402
import vcommon as vc      # noqa: E402  (the checkers' exit policy; verify/ is on the path for pin_access)

DBU = 0.001
M1, M2, V1, V2, M3, V3, M4 = (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0)
BND = (189, 0)
VIA, ENC = 190, 50
PAD = VIA // 2 + ENC
WM = 200
HEIGHT = 5040
TRACKS = [420, 1260, 2520, 4200]
T_CHAIN = 4200       # the delay chain: Metal4 at this height (IN from the left edge, OUT to the right), taps on Metal3
WM4 = 300            # nm, width of the delay-chain Metal4
T_STOP = 2520        # the STOPN taps: stacked vias at this height, under the Metal4 line
M4_HALF = 400        # the Metal4 STOPN line is 0.8 um wide
T_VBP = 3360
SEP = 700            # nm, minimum gap between runs on one track (pad to pad)
MIN_RUN = 700        # nm, Metal3 length of a single-pin tap (Mn.d minimum area with its pad)
SLICE = [("A", "si_inv_f1"), ("INV", "si_inv_f3"), ("NS", "si_nor2_f1"), ("VS", "si_vi"), ("LAT", "si_latch_rs"), ("NR", "si_nor2_f1"), ("VR", "si_vi"), ("IX", "si_inv_f1"), ("IV", "si_iv"), ("BIAS", "si_bias")]
LOCAL = [(("A", "OUT"), ("INV", "IN")), (("INV", "OUT2"), ("NS", "A")), (("INV", "OUT3"), ("IX", "IN")),
         (("VS", "OUT"), ("NS", "B")), (("VR", "OUT"), ("NR", "B")),
         (("IX", "OUT"), ("NR", "A")), (("NS", "OUT"), ("LAT", "S")),
         (("NR", "OUT"), ("LAT", "R")), (("LAT", "Q"), ("IV", "IN"))]
SLICE_PINS = ["IN", "OUT", "STOPN", "D", "VBP", "VDD", "VSS"]
SLICE_CDL = ROOT / "usecases" / "tdc" / "si_tdc_slice.cdl"


def load(ly, path, name=None):
    tmp = vc.check_gds(path, None)      # a layout it cannot read names itself
    top = tmp.top_cell()
    c = ly.create_cell(name or top.name)
    c.copy_tree(top)
    return c


def width(ly, cell):
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*BND))).bbox().width()


class Cellinfo:
    def __init__(self, ly, cell, lef, R):
        self.cell, self.w = cell, width(ly, cell)
        self.pins = {}
        for n, (d, u, rects) in PA.lef_pins(lef, cell.name).items():
            if u in ("POWER", "GROUND", "ANALOG"):
                continue
            _, pts = PA.access_points(ly, cell, n, rects, R)
            self.pins[n] = (pts, rects)
        self.m2 = kdb.Region(cell.begin_shapes_rec(ly.layer(*M2)))


def box(top, ly, lay, x1, y1, x2, y2):
    top.shapes(ly.layer(*lay)).insert(kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(top, ly, lay_via, lays, x, y):
    box(top, ly, lay_via, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    for m in lays:
        box(top, ly, m, x - PAD, y - PAD, x + PAD, y + PAD)


class Router:
    def __init__(self, top, ly, m2_obst):
        self.top, self.ly = top, ly
        self.used_x = set()
        self.runs = {t: [] for t in TRACKS}
        self.m2_obst = m2_obst         # Region of the cells' own Metal2
        self.nets = []

    def riser_ok(self, x, y, yt):
        if any(abs(x - u) < 480 for u in self.used_x):
            return False
        if 0 < abs(y - yt) < 2 * PAD + 210:     # the Via1 and Via2 landings would leave a notch
            return False
        r = kdb.Region(kdb.Box(x - WM // 2, min(y, yt) - PAD, x + WM // 2, max(y, yt) + PAD))
        return (r & self.m2_obst.sized(210 - 1)).is_empty()

    def span(self, choice):
        """the Metal3 run of a net: its risers' pads, at least MIN_RUN long (a single tap)."""
        x0, x1 = min(c[0] for c in choice) - PAD, max(c[0] for c in choice) + PAD
        if x1 - x0 < MIN_RUN:
            m = (x0 + x1) // 2
            x0, x1 = m - MIN_RUN // 2, m + MIN_RUN // 2
        return x0, x1

    def route(self, name, ends, tracks=TRACKS, via3=False):
        """ends: list of candidate point lists (absolute nm), one per pin; picks a track
        and one point per pin so that the run fits and the risers are legal; via3: every
        riser also gets a Via3 to Metal4 (a tap of a Metal4 line); returns the riser x."""
        best = None
        for yt in tracks:
            choice = []
            for pts in ends:
                ok = [p for p in pts if self.riser_ok(p[0], p[1], yt) and p[0] not in [c[0] for c in choice]]
                if not ok:
                    choice = None
                    break
                # prefer points toward the other ends
                cx = sum(sum(q[0] for q in e) / len(e) for e in ends) / len(ends)
                choice.append(min(ok, key=lambda p: (abs(p[0] - cx), abs(p[1] - yt))))
            if choice is None:
                continue
            x0, x1 = self.span(choice)
            if any(not (x1 + SEP <= a or b + SEP <= x0) for a, b in self.runs[yt]):
                continue
            cost = sum(abs(c[1] - yt) for c in choice)
            if best is None or cost < best[0]:
                best = (cost, yt, choice, x0, x1)
        if best is None:                # per track: each pin's legal riser points and the runs there
            die(f"no route for net {name}: " + "; ".join(
                f"track {yt}: points {[[p for p in pts if self.riser_ok(p[0], p[1], yt)] for pts in ends]} "
                f"runs {self.runs[yt]}" for yt in tracks))
        _, yt, choice, x0, x1 = best
        self.runs[yt].append((x0, x1))
        t, ly = self.top, self.ly
        for (x, y) in choice:
            self.used_x.add(x)
            via(t, ly, V1, [M2], x, y)
            y0, y1 = min(y, yt) - PAD, max(y, yt) + PAD
            if y1 - y0 < 500:            # stacked Via1/Via2: Metal2 minimum area (M2.d)
                y0, y1 = (y0 + y1) // 2 - 250, (y0 + y1) // 2 + 250
                box(t, ly, M2, x - PAD, y0, x + PAD, y1)
            box(t, ly, M2, x - WM // 2, y0, x + WM // 2, y1)
            via(t, ly, V2, [M2, M3], x, yt)
            if via3:
                via(t, ly, V3, [M3, M4], x, yt)
        box(t, ly, M3, x0, yt - WM // 2, x1, yt + WM // 2)
        self.nets.append((name, yt, choice))
        return [x for x, _ in choice]


def die(msg):
    raise vc.VerifyError(msg)


def need(path):
    if not Path(path).is_file():
        die(f"{path}: missing")
    return path


def pin_label(cell, ly, layer, name, b):
    """a pin: its shape on the layer's pin purpose (2) and its text (25) at the centre."""
    cell.shapes(ly.layer(layer, 2)).insert(b)
    cell.shapes(ly.layer(layer, 25)).insert(kdb.Text(name, kdb.Trans(b.center().x, b.center().y)))


def rails(cell, ly, w):
    """VDD/VSS Metal1 rails and the VBP Metal3 track as pins over the whole width."""
    pin_label(cell, ly, 8, "VDD", kdb.Box(0, HEIGHT - 145, w, HEIGHT + 145))
    pin_label(cell, ly, 8, "VSS", kdb.Box(0, -145, w, 145))
    pin_label(cell, ly, 30, "VBP", kdb.Box(0, T_VBP - 100, w, T_VBP + 100))


def build_slice(ly, name, roles, info):
    """the slice cell: the library cells abutted left to right, routed; returns (cell, width, D rect)."""
    cell = ly.create_cell(name)
    x, at, obst = 0, {}, kdb.Region()
    for role, c in roles:
        ci = info[c]
        cell.insert(kdb.CellInstArray(ci.cell.cell_index(), kdb.Trans(x, 0)))
        obst += ci.m2.moved(x, 0)
        at[role] = (ci, x)
        x += ci.w
    w = x
    cell.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, w, HEIGHT))
    rt = Router(cell, ly, obst.merged())

    def pts(role, pin):
        ci, dx = at[role]
        return [(px + dx, py) for (px, py) in ci.pins[pin][0]]
    # the delay chain on Metal4 from the left edge to A.IN and from INV.OUT1 to the right edge
    xi = rt.route("IN", [pts("A", "IN")], [T_CHAIN], via3=True)[0]
    xo = rt.route("OUT", [pts("INV", "OUT1")], [T_CHAIN], via3=True)[0]
    pins = {"IN": ("INPUT", "SIGNAL", [("Metal4", kdb.Box(0, T_CHAIN - WM4 // 2, xi + PAD, T_CHAIN + WM4 // 2))]),
            "OUT": ("OUTPUT", "SIGNAL", [("Metal4", kdb.Box(xo - PAD, T_CHAIN - WM4 // 2, w, T_CHAIN + WM4 // 2))]),
            "STOPN": ("INPUT", "SIGNAL", [("Metal4", kdb.Box(0, T_STOP - M4_HALF, w, T_STOP + M4_HALF))])}
    for _, (_, _, rects) in pins.items():
        for _, b in rects:
            cell.shapes(ly.layer(*M4)).insert(b)
    rt.route("STOPN", [pts("VS", "IN")], [T_STOP], via3=True)
    rt.route("STOPN", [pts("VR", "IN")], [T_STOP], via3=True)
    for (r1, p1), (r2, p2) in LOCAL:
        rt.route(f"{r1}.{p1}", [pts(r1, p1), pts(r2, p2)])
    pin_label(cell, ly, 50, "IN", kdb.Box(0, T_CHAIN - WM4 // 2, 200, T_CHAIN + WM4 // 2))
    pin_label(cell, ly, 50, "OUT", kdb.Box(w - 200, T_CHAIN - WM4 // 2, w, T_CHAIN + WM4 // 2))
    # the pin shapes are short stubs at the edge: a pin over the whole line would make the
    # R extraction treat the line as one node (no wire resistance between the slices)
    pin_label(cell, ly, 50, "STOPN", kdb.Box(0, T_STOP - M4_HALF, 400, T_STOP + M4_HALF))
    ci, dx = at["IV"]
    d = kdb.Box(*ci.pins["OUT"][1][0]).moved(dx, 0)
    pin_label(cell, ly, 8, "D", d)
    rails(cell, ly, w)
    pins["D"] = ("OUTPUT", "SIGNAL", [("Metal1", kdb.Box(*r).moved(dx, 0)) for r in ci.pins["OUT"][1]])
    pins["VBP"] = ("INOUT", "ANALOG", [("Metal3", kdb.Box(0, T_VBP - 100, w, T_VBP + 100))])
    pins["VDD"] = ("INOUT", "POWER", [("Metal1", kdb.Box(0, HEIGHT - 145, w, HEIGHT + 145))])
    pins["VSS"] = ("INOUT", "GROUND", [("Metal1", kdb.Box(0, -145, w, 145))])
    return cell, w, d, len(rt.nets), pins


def lef(ly, cell, w, pins, order=SLICE_PINS, height=HEIGHT):
    """a slice's LEF: CLASS BLOCK, its edge pins (in `order`), OBS = every other shape of
    Metal1..Metal3 (also the DCO stage's, the PD slice's and the two-row PFD's: usecases/dco,
    usecases/pd)."""
    um = lambda v: f"{v * DBU:.3f}".rstrip("0").rstrip(".")  # noqa: E731

    def rect(b):
        return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
         f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {um(w)} BY {um(height)} ;", "  SYMMETRY X Y ;"]
    for name in order:
        d, use, rects = pins[name]
        L += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for layer in sorted({la for la, _ in rects}):
            L.append(f"      LAYER {layer} ;")
            L += [f"        {rect(b)}" for la, b in sorted(rects, key=lambda r: (r[1].left, r[1].bottom)) if la == layer]
        L += ["    END", f"  END {name}"]
    L.append("  OBS")
    for layer, gds in (("Metal1", M1), ("Metal2", M2), ("Metal3", M3)):
        pin = kdb.Region([b for d_, u_, rs in pins.values() for la, b in rs if la == layer])
        obs = (kdb.Region(cell.begin_shapes_rec(ly.layer(*gds))) - pin).merged()
        boxes = sorted((p.bbox() for p in obs.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()),
                       key=lambda b: (b.bottom, b.left, b.top, b.right))
        L.append(f"    LAYER {layer} ;")
        L += [f"      {rect(b)}" for b in boxes]
    return "\n".join(L + ["  END", f"END {cell.name}", "", "END LIBRARY"]) + "\n"


def build_line(ly, slices, n):
    """si_tdc_line: n abutted slice instances (slices[k] = (cell, w, D rect)) and its pin labels."""
    top = ly.create_cell("si_tdc_line")
    x = 0
    for k in range(n):
        cell, w, d = slices[k][:3]
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        if k == 0:
            pin_label(top, ly, 50, "N0", kdb.Box(0, T_CHAIN - WM4 // 2, 200, T_CHAIN + WM4 // 2))
        pin_label(top, ly, 8, f"D{k}", d.moved(x, 0))
        x += w
        a = min(200, w // 2)
        pin_label(top, ly, 50, f"N{k + 1}", kdb.Box(x - a, T_CHAIN - WM4 // 2, x + (a if k < n - 1 else 0), T_CHAIN + WM4 // 2))
    top.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, x, HEIGHT))
    # the STOPN driver sits at the line's far end (x = line end): its pin is the last 0.4 um of the line
    pin_label(top, ly, 50, "STOPN", kdb.Box(x - 400, T_STOP - M4_HALF, x, T_STOP + M4_HALF))
    rails(top, ly, x)
    return top, x


def gds_options():
    """GDS without the writer's time stamps: the same inputs give the same bytes."""
    o = kdb.SaveLayoutOptions()
    o.gds2_write_timestamps = False
    return o


def write_cell(ly, cell, path):
    """cell and the cells under it, alone in one GDS (no time stamps)."""
    o = gds_options()
    o.select_cell(cell.cell_index())
    tmp = Path(f"{path}.tmp.gds")
    ly.write(str(tmp), o)
    tmp.rename(path)


def write_flat(ly, top, path):
    """the line flattened into one cell, for the R+C extraction of STOPN: Magic's extresist of
    the hierarchical line joins every slice boundary of a net into one node (no wire R between
    slices); flat, the Metal4 line is one shape and gets its resistance.  Drawn shapes of every
    level, pins and texts of the top level only (the cells' own labels would become ports)."""
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    c = flat.create_cell(top.name)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        fl = flat.layer(info.layer, info.datatype)
        if info.datatype in (2, 25):
            c.shapes(fl).insert(top.shapes(li))
        else:
            c.shapes(fl).insert(kdb.Region(top.begin_shapes_rec(li)))
    tmp = path.with_name(path.name + ".tmp.gds")
    flat.write(str(tmp), gds_options())
    tmp.rename(path)


def line_cdl(n, names):
    pins = " ".join([f"N{k}" for k in range(n + 1)] + ["STOPN"] + [f"D{k}" for k in range(n)] + ["VBP", "VDD", "VSS"])
    L = ["*" * 72, f"* Budrift use case 2: si_tdc_line ({n} abutted TDC slices), written by usecases/tdc/assemble.py",
         "*" * 72, f".SUBCKT si_tdc_line {pins}"]
    L += [f"XS{k} N{k} N{k + 1} STOPN D{k} VBP VDD VSS {names[k]}" for k in range(n)]
    return "\n".join(L + [".ENDS"]) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="DIR with NAME/NAME.gds and .lef")
    ap.add_argument("--cdl-dir", default=str(ROOT / "cells"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--slices", type=int, default=16)
    a = ap.parse_args()
    return vc.cli("assemble", a.out, run, a)


def run(a):
    with vc.staged(a.out) as out:       # every view, or none
        assemble(a, Path(out))
    return 0


def assemble(a, out):
    if a.slices < 2:
        die(f"--slices {a.slices}: need at least 2")
    R = PA.rules()
    ly = kdb.Layout()
    ly.dbu = DBU
    info = {}
    for _, c in SLICE:
        if c not in info:
            d = Path(a.cells) / c
            info[c] = Cellinfo(ly, load(ly, need(d / f"{c}.gds")), need(str(d / f"{c}.lef")), R)
    name = "si_tdc_slice"
    sl = build_slice(ly, name, SLICE, info)
    slices, names, cdl = [sl] * a.slices, [name] * a.slices, [Path(need(SLICE_CDL)).read_text()]
    top, x = build_line(ly, slices, a.slices)
    lib = "\n".join(Path(need(Path(a.cdl_dir, c, f"{c}.cdl"))).read_text() for c in sorted({c for _, c in SLICE}))
    lef_text = lef(ly, sl[0], sl[1], sl[4])
    # write every view only now (no partial outputs on an error above)
    out.mkdir(parents=True, exist_ok=True)
    for f in ("si_tdc_line.gds", "si_tdc_line_flat.gds", "si_tdc_line.cdl", "si_tdc_line.json", "si_tdc_slice.cdl",
              f"{name}.lef", f"{name}.gds", f"{name}.stats.json"):
        (out / f).unlink(missing_ok=True)
    ly.write(str(out / "si_tdc_line.gds.tmp.gds"), gds_options())
    (out / "si_tdc_line.cdl").write_text("\n".join([lib] + cdl + [line_cdl(a.slices, names)]))
    (out / "si_tdc_slice.cdl").write_text("\n".join([lib] + cdl))
    (out / f"{name}.lef").write_text(lef_text)
    (out / "si_tdc_line.json").write_text(json.dumps(dict(
        slices=a.slices, slice_cell=name, slice_um=sl[1] * DBU, line_um=[x * DBU, HEIGHT * DBU],
        routed_nets_per_slice=sl[3], slice_cells=[c for _, c in SLICE], bias_diodes=a.slices,
        slice_names=names), indent=1))
    # the slice alone (with its library cells) and its size: the library cell's GDS and stats
    write_cell(ly, sl[0], out / f"{name}.gds")
    (out / f"{name}.stats.json").write_text(json.dumps(dict(
        cell=name, width_um=round(sl[1] * DBU, 3), height_um=HEIGHT * DBU,
        assembled_by="usecases/tdc/assemble.py", cells=[c for _, c in SLICE])) + "\n")
    (out / "si_tdc_line.gds.tmp.gds").rename(out / "si_tdc_line.gds")   # the slice cells are in it too
    write_flat(ly, top, out / "si_tdc_line_flat.gds")
    print(f"assemble: si_tdc_line = {a.slices} x {name} ({sl[1] * DBU:.2f} um, {sl[3]} routed nets), "
          f"line {x * DBU:.2f} x {HEIGHT * DBU:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
