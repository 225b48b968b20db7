#!/usr/bin/env python3
"""Budrift use case 2 (issue 7): assemble the 16-slice TDC delay line as ONE layout.

    .venv/bin/python usecases/tdc/assemble.py --cells build/cells --out build/tdc/layout
        [--slices 16] [--variant K:ROLE:CELLDIR]   (negative test: slice K's cell ROLE (A or INV)
                                                    is CELLDIR/NAME/NAME.gds, NAME = CELLDIR's name)

One slice (left to right, all tool-made cells abutted, rails and the Metal3 VBP
line joined by abutment).  The delay path is TWO inverting SI stages, so a slice is
non-inverting (one rising and one falling stage delay per slice: every slice has the
same delay; a single inverting stage per slice made even and odd code widths differ):
  A    si_inv_f1   first delay stage: IN = N<k>, OUT = M<k> = NOT N<k>
  INV  si_inv_f3   second delay stage: IN = M<k>, OUT1 = N<k+1> (next slice), OUT2 -> NS.A, OUT3 -> IX.IN
                   (OUT1..3 are equal copies of N<k+1> = N<k> delayed by one slice)
  NS   si_nor2_f1  S  = NOR(OUT2, STOP) = !N<k+1> . !STOP
  IX   si_inv_f1   c  = NOT(OUT3) = !N<k+1>
  NR   si_nor2_f1  R  = NOR(c, STOP)    = N<k+1> . !STOP
  LAT  si_latch_rs Q follows !N<k+1> while STOP = 0 and holds it after STOP rises (gated D latch)
  IV   si_iv       D<k> = CMOS voltage of NOT Q = high once the start edge has passed N<k+1>
                   (thermometer bit k, same polarity in every slice: D<k> high = 1)
STOP enters every NS.B / NR.B as its own top pin STS<k> / STR<k> (the bench drives them).

Wiring drawn here (only shapes not made by the tool): for each net, at each pin an on-grid
Via1 access point (verify/pin_access.py), a Metal2 riser on that Metal2 track to a Metal3
routing track (y = 0.42, 1.26, 2.52 or 4.20 um; the VBP line is at 3.36), Via2, and a
Metal3 run between the risers.  Tracks are assigned greedily so that runs on one track
do not overlap; riser x are all distinct.
"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "verify"))
import pin_access as PA  # noqa: E402

DBU = 0.001
M1, M2, V1, V2, M3 = (8, 0), (10, 0), (19, 0), (29, 0), (30, 0)
BND = (189, 0)
VIA, ENC = 190, 50
PAD = VIA // 2 + ENC
WM = 200
TRACKS = [420, 1260, 2520, 4200]
SEP = 700            # nm, minimum gap between runs on one track (pad to pad)
SLICE = [("A", "si_inv_f1"), ("INV", "si_inv_f3"), ("NS", "si_nor2_f1"), ("IX", "si_inv_f1"),
         ("NR", "si_nor2_f1"), ("LAT", "si_latch_rs"), ("IV", "si_iv")]
LOCAL = [(("A", "OUT"), ("INV", "IN")), (("INV", "OUT2"), ("NS", "A")), (("INV", "OUT3"), ("IX", "IN")),
         (("IX", "OUT"), ("NR", "A")), (("NS", "OUT"), ("LAT", "S")),
         (("NR", "OUT"), ("LAT", "R")), (("LAT", "Q"), ("IV", "IN"))]


def load(ly, path, name=None):
    tmp = kdb.Layout()
    tmp.read(str(path))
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

    def route(self, name, ends, tracks=TRACKS):
        """ends: list of candidate point lists (absolute nm), one per pin; picks a track
        and one point per pin so that the run fits and the risers are legal."""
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
            x0, x1 = min(c[0] for c in choice) - PAD, max(c[0] for c in choice) + PAD
            if any(not (x1 + SEP <= a or b + SEP <= x0) for a, b in self.runs[yt]):
                continue
            cost = sum(abs(c[1] - yt) for c in choice)
            if best is None or cost < best[0]:
                best = (cost, yt, choice, x0, x1)
        if best is None:
            for yt in TRACKS:
                print(name, yt, [[p for p in pts if self.riser_ok(p[0], p[1], yt)] for pts in ends], self.runs[yt], file=sys.stderr)
            die(f"no route for net {name}")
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
        box(t, ly, M3, x0, yt - WM // 2, x1, yt + WM // 2)
        self.nets.append((name, yt, choice))


def label(top, ly, name, cell, trans, pin_rects):
    """Top-level Metal1 text + the child's pin shape under it (Magic ports need both)."""
    r = kdb.Box(*pin_rects[0]).transformed(trans)
    top.shapes(ly.layer(8, 2)).insert(r)
    top.shapes(ly.layer(8, 25)).insert(kdb.Text(name, kdb.Trans(r.center().x, r.center().y)))


def die(msg):
    print(f"assemble: error: {msg}", file=sys.stderr)
    raise SystemExit(1)


def need(path):
    if not Path(path).is_file():
        die(f"{path}: missing")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="DIR with NAME/NAME.gds and .lef")
    ap.add_argument("--cdl-dir", default=str(ROOT / "cells"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--slices", type=int, default=16)
    ap.add_argument("--variant", default="", metavar="K:ROLE:DIR",
                    help="slice K's cell ROLE (A or INV) is DIR/NAME.gds/.lef, NAME = the folder's name")
    ap.add_argument("--variant-cdl", default="", help="hand CDL of the variant cell (.SUBCKT NAME)")
    a = ap.parse_args()
    if a.slices < 2:
        die(f"--slices {a.slices}: need at least 2")
    R = PA.rules()
    out = Path(a.out)
    ly = kdb.Layout()
    ly.dbu = DBU
    info = {}
    for _, c in SLICE:
        if c not in info:
            d = Path(a.cells) / c
            info[c] = Cellinfo(ly, load(ly, need(d / f"{c}.gds")), need(str(d / f"{c}.lef")), R)
    vk, vrole, vinfo, vname, vcdl = -1, None, None, None, None
    if a.variant:
        f = a.variant.split(":", 2)
        if len(f) != 3 or not f[0].isdigit() or not 0 <= int(f[0]) < a.slices or f[1] not in ("A", "INV"):
            die(f"--variant {a.variant}: expected K:ROLE:DIR with 0 <= K < {a.slices}, ROLE A or INV")
        vk, vrole, d = int(f[0]), f[1], Path(f[2])
        vname = d.name
        if not a.variant_cdl:
            die("--variant needs --variant-cdl")
        vinfo = Cellinfo(ly, load(ly, need(d / f"{vname}.gds"), vname), need(str(d / f"{vname}.lef")), R)
        vcdl = Path(need(a.variant_cdl)).read_text()
        if f".SUBCKT {vname} ".lower() not in vcdl.lower():
            die(f"{a.variant_cdl}: no .SUBCKT {vname}")
        base = info[dict(SLICE)[vrole]]
        if set(vinfo.pins) != set(base.pins):
            die(f"{vname}: pins {sorted(vinfo.pins)} differ from {dict(SLICE)[vrole]}'s {sorted(base.pins)}")
    top = ly.create_cell("si_tdc_line")
    x = 0
    inst = []          # per slice: {role: (Cellinfo, dx)}
    obst = kdb.Region()
    for k in range(a.slices):
        s = {}
        for role, c in SLICE:
            ci = vinfo if (k == vk and role == vrole) else info[c]
            top.insert(kdb.CellInstArray(ci.cell.cell_index(), kdb.Trans(x, 0)))
            obst += ci.m2.moved(x, 0)
            s[role] = (ci, x)
            x += ci.w
        inst.append(s)
    top.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, x, 5040))
    rt = Router(top, ly, obst.merged())

    def pts(k, role, pin):
        ci, dx = inst[k][role]
        return [(px + dx, py) for (px, py) in ci.pins[pin][0]]
    for k in range(a.slices - 1):      # the delay path first, alternating between the outer tracks
        rt.route(f"N{k + 1}", [pts(k, "INV", "OUT1"), pts(k + 1, "A", "IN")], [TRACKS[0] if k % 2 else TRACKS[-1]])
    for k in range(a.slices):
        for (r1, p1), (r2, p2) in LOCAL:
            rt.route(f"{r1}.{p1}_{k}", [pts(k, r1, p1), pts(k, r2, p2)])
    # labels: N0..N<n>, STS<k>, STR<k>, D<k>, VBP, VDD, VSS
    n = a.slices
    for k in range(n):
        for role, pin, nm in (("NS", "B", f"STS{k}"), ("NR", "B", f"STR{k}"), ("IV", "OUT", f"D{k}")):
            ci, dx = inst[k][role]
            label(top, ly, nm, ci.cell, kdb.Trans(dx, 0), ci.pins[pin][1])
    for k in range(n):                 # every delay-line node is a pin (N0 the start input)
        ci, dx = inst[k]["A"]
        label(top, ly, f"N{k}", ci.cell, kdb.Trans(dx, 0), ci.pins["IN"][1])
    ci, dx = inst[n - 1]["INV"]
    label(top, ly, f"N{n}", ci.cell, kdb.Trans(dx, 0), ci.pins["OUT1"][1])
    top.shapes(ly.layer(8, 2)).insert(kdb.Box(0, 4895, x, 5185))
    top.shapes(ly.layer(8, 2)).insert(kdb.Box(0, -145, x, 145))
    top.shapes(ly.layer(30, 2)).insert(kdb.Box(0, 3260, x, 3460))
    top.shapes(ly.layer(8, 25)).insert(kdb.Text("VDD", kdb.Trans(x // 2, 5040)))
    top.shapes(ly.layer(8, 25)).insert(kdb.Text("VSS", kdb.Trans(x // 2, 0)))
    top.shapes(ly.layer(30, 25)).insert(kdb.Text("VBP", kdb.Trans(x // 2, 3360)))
    # CDL
    names = sorted({c for _, c in SLICE})
    body = "\n".join(Path(need(Path(a.cdl_dir, c, f"{c}.cdl"))).read_text() for c in names)
    if vcdl:
        body += "\n" + vcdl
    pins = " ".join([f"N{k}" for k in range(n + 1)] + [f"STS{k}" for k in range(n)] + [f"STR{k}" for k in range(n)]
                    + [f"D{k}" for k in range(n)] + ["VBP", "VDD", "VSS"])
    L = ["*" * 72, f"* Budrift use case 2: si_tdc_line ({n} TDC slices), written by usecases/tdc/assemble.py",
         "*" * 72, f".SUBCKT si_tdc_line {pins}"]
    for k in range(n):
        ca = vname if (k == vk and vrole == "A") else "si_inv_f1"
        ci_ = vname if (k == vk and vrole == "INV") else "si_inv_f3"
        L += [f"XA{k} N{k} M{k} VBP VDD VSS {ca}",
              f"XINV{k} M{k} N{k + 1} A{k} B{k} VBP VDD VSS {ci_}",
              f"XNS{k} A{k} STS{k} S{k} VBP VDD VSS si_nor2_f1",
              f"XIX{k} B{k} C{k} VBP VDD VSS si_inv_f1",
              f"XNR{k} C{k} STR{k} R{k} VBP VDD VSS si_nor2_f1",
              f"XLAT{k} S{k} R{k} Q{k} QB{k} VBP VDD VSS si_latch_rs",
              f"XIV{k} Q{k} D{k} VBP VDD VSS si_iv"]
    L.append(".ENDS")
    # write both views only now (no partial outputs on an error above)
    out.mkdir(parents=True, exist_ok=True)
    for f in ("si_tdc_line.gds", "si_tdc_line.cdl", "si_tdc_line.json"):
        (out / f).unlink(missing_ok=True)
    ly.write(str(out / "si_tdc_line.gds.tmp.gds"))
    (out / "si_tdc_line.cdl").write_text(body + "\n" + "\n".join(L) + "\n")
    slice_w = sum(inst[0][r][0].w for r, _ in SLICE)
    (out / "si_tdc_line.json").write_text(json.dumps(dict(
        slices=n, slice_um=slice_w * DBU, line_um=[x * DBU, 5.04], routed_nets=len(rt.nets),
        slice_cells=[c for _, c in SLICE], variant=dict(slice=vk, role=vrole, cell=vname) if vname else None,
        slice_widths_um=[sum(inst[k][r][0].w for r, _ in SLICE) * DBU for k in range(n)]), indent=1))
    (out / "si_tdc_line.gds.tmp.gds").rename(out / "si_tdc_line.gds")
    print(f"assemble: si_tdc_line {n} slices, slice {slice_w * DBU:.2f} um, line {x * DBU:.2f} x 5.04 um, "
          f"{len(rt.nets)} routed nets" + (f"; slice {vk} {vrole} = {vname}" if vname else ""))


if __name__ == "__main__":
    main()
