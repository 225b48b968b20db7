#!/usr/bin/env python3
"""Budrift use case 1 (issue 6): assemble the quiet ring DCO as ONE layout.

    .venv/bin/python usecases/dco/assemble.py --cells build/dco/cells --out build/dco/layout [--stages 11]
                                              [--family cascode]

Reads the tool's GDS (and LEF) of si_dco_bank_lo, si_dco_bank_hi, si_inv_f1, si_inv_f2 and
si_iv (DIR/NAME/NAME.gds) and writes, with klayout.db:

  OUT/si_dco_bank.gds/.cdl  the 4-bit bank: si_dco_bank_lo | si_dco_bank_hi abutted
  OUT/si_dco_stage.gds/.lef/.cdl/.stats.json  the DCO stage, a library slice (issue 14): one
                            si_inv_f1 whose IN and OUT reach the slice's left and right edges on
                            Metal4 (y = T_CHAIN; stacked Via1/Via2/Via3 on the pins' on-grid
                            access points, usecases/tdc/assemble.py's Router): abutted stages chain
  OUT/si_dco_ring.gds/.cdl  bank | N-1 x si_dco_stage | si_inv_f2 | si_iv, all abutted in one
                            row (rails, the Metal3 VBP line and the stage chain joined by abutment)

Wiring drawn at the ring's level (the only shapes not made by the tool or in the stage):
  * the last stage's OUT Metal4 on to a stacked-via riser on si_inv_f2's IN;
  * the closing wire si_inv_f2 OUT1 -> Metal4 at RET_Y back over the stages -> up into
    stage 0's IN Metal4;
  * the tap si_inv_f2 OUT2 -> si_iv IN on Metal2/Metal3 (the Router).
Top-level texts (with pin shapes under them) name IREF B0..B3 VBP VDD VSS, the ring node N0
(= stage 0 IN, the measured node) and CLK (si_iv OUT).

--family cascode (issue 16): the ring from the cascoded slice si_inv_f1c (all N stages) on
the cascoded bank si_dco_bank_loc | si_dco_bank_hic (usecases/dco/cells: the mirrors under
an NMOS cascode whose gate line VBN is the top of the reference stack; Iu enters VBN), with
si_dco_vbpc (the VBPC line: a diode fed 4 Iu from the bank's IREF through a cascode) abutted
between the bank and stage 0; top pins IREF VBN B0..B3 VBP VBPC N0 VDD VSS. No I-V tap
(the cascoded fanout-2 slice has no gap-track access for it): the ring node N0 is measured.
The slices' VBPC Metal2 stub stands on the gap track right of OUT, so stage k OUT -> stage
k+1 IN is a Metal2 jumper on a lower Metal1 track (low_link); the closing wire is the same
Metal3 run at y = 1.26 um, reached by Metal2 from that track.

Every view is written into a folder beside --out and moved into it only when all are written.
Exit 0 then; exit 2, one line on stderr and nothing written, on an input it cannot read, a
ring it cannot wire or an internal error (verify/vcommon.py cli).
"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("tdc_assemble", HERE.parent / "tdc" / "assemble.py")
TDC = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(TDC)     # the slice assembler: Router, Cellinfo, LEF writer, pins, GDS writer
vc = TDC.vc                       # verify/vcommon.py: the checkers' exit policy

DBU = 0.001
M1, M1P, M1T = (8, 0), (8, 2), (8, 25)
M2, V1, V2, M3, M3P, M3T = (10, 0), (19, 0), (29, 0), (30, 0), (30, 2), (30, 25)
BND = (189, 0)
VIA = 190            # nm, Via1/Via2 side (kit V1_a / Vn_a)
ENC = 50             # nm, metal endcap around a via (kit V1_c1 / Vn_c1), used on all sides
PAD = VIA // 2 + ENC
V1_C = 10            # nm, kit V1_c: Via1 enclosure by Metal1 on all sides (with ENC on two opposite ones)
WM = 200             # nm, Metal2/3 wire width (kit Mn_a)
M2PITCH, M1PITCH = 480, 420
GAP_Y = 6 * M1PITCH  # the gap track of the template
LOOP_Y = 3 * M1PITCH  # the Metal3 track of the closing wire
# family -> (stage, last stage: OUT1 continues the ring, OUT2 drives the I-V tap, VBPC cell or None)
FAMILIES = {"plain": ("si_inv_f1", "si_inv_f2", None),
            "cascode": ("si_inv_f1c", None, "si_dco_vbpc")}   # no I-V tap: the ring alone
# family -> the bank's halves and its cell (the cascoded ones are usecases/dco/cells, built into --vbpc-cells)
BANKS = {"plain": ("si_dco_bank_lo", "si_dco_bank_hi", "si_dco_bank"),
         "cascode": ("si_dco_bank_loc", "si_dco_bank_hic", "si_dco_bankc")}
IV = "si_iv"         # I-V translator slice abutted right of the ring: OUT = top pin CLK


def load(ly, path):
    """Read a cell GDS into ly, return its top cell (names are unique per cell)."""
    tmp = vc.check_gds(path, None)      # a layout it cannot read names itself
    top = tmp.top_cell()
    c = ly.create_cell(top.name)
    c.copy_tree(top)
    return c


def width(ly, cell):
    r = kdb.Region(cell.begin_shapes_rec(ly.layer(*BND)))
    return r.bbox().width()


def texts(ly, cell):
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, (info.layer, 25), s.text.x, s.text.y))
    return out


def via(top, ly, lay_via, lays_metal, x, y):
    top.shapes(ly.layer(*lay_via)).insert(kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    for m in lays_metal:
        top.shapes(ly.layer(*m)).insert(kdb.Box(x - PAD, y - PAD, x + PAD, y + PAD))


def wire(top, ly, lay, x1, y1, x2, y2):
    h = WM // 2
    top.shapes(ly.layer(*lay)).insert(kdb.Box(min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h))


def label(top, ly, name, layer, x, y, child=None, trans=None, childname=None):
    """Top-level text + the child's pin shapes under it (Magic ports need both)."""
    pin = (layer[0], 2)
    top.shapes(ly.layer(*(layer[0], 25))).insert(kdb.Text(name, kdb.Trans(x, y)))
    if child is not None:
        for s in child.shapes(ly.layer(*pin)).each():
            b = s.box if s.is_box() else s.polygon.bbox()
            bt = b.transformed(trans)
            if bt.contains(kdb.Point(x, y)):
                top.shapes(ly.layer(*pin)).insert(bt)


def lef_port(lef, name):
    """The Metal1 rectangles (dbu) of pin `name`'s PORT in the tool's LEF of the cell."""
    boxes, inpin, m1 = [], False, False
    for ln in Path(lef).read_text().splitlines():
        f = ln.split()
        if f[:2] == ["PIN", name]:
            inpin = True
        elif inpin and f[:2] == ["END", name]:
            break
        elif inpin and f[:1] == ["LAYER"]:
            m1 = f[1] == "Metal1"
        elif inpin and m1 and f[:1] == ["RECT"]:
            boxes.append(kdb.Box(*[round(float(v) / DBU) for v in f[1:5]]))
    return boxes


def grid_points(lef, name):
    """Every on-grid Via1 access (x on a Metal2 track, y on a Metal1 track) inside the Metal1
    of pin `name`'s LEF port, with the kit's Via1 enclosure (see grid_access)."""
    reg = kdb.Region(lef_port(lef, name)).merged()
    out = []
    for p in reg.each():
        pr, bb = kdb.Region(p), p.bbox()
        for j in range(bb.bottom // M1PITCH, bb.top // M1PITCH + 1):
            for k in range(bb.left // M2PITCH, bb.right // M2PITCH + 1):
                x, y, h, e = k * M2PITCH, j * M1PITCH, VIA // 2, V1_C
                if any((kdb.Region(kdb.Box(x - h - ex, y - h - ey, x + h + ex, y + h + ey)) - pr).is_empty()
                       for ex, ey in ((e, ENC), (ENC, e))):
                    out.append((x, y))
    return out


def low_link(lef):
    """Stage OUT -> next stage IN for slices whose VBPC Metal2 stub stands on the gap track
    right of OUT (the cascoded ones): one Metal1 track y, below the gap track by at least a
    Metal2 space under the stubs, where OUT and IN both have an on-grid Via1; the rightmost
    OUT and the leftmost IN point on it."""
    po, pi = grid_points(lef, "OUT"), grid_points(lef, "IN")
    for y in sorted({y for _, y in po} & {y for _, y in pi}, reverse=True):
        if y + WM // 2 + 210 <= GAP_Y - 130:
            return max(x for x, yy in po if yy == y), min(x for x, yy in pi if yy == y), y
    raise vc.VerifyError(f"{lef}: OUT and IN share no on-grid Via1 row below the gap track")


def cascode_ring(ly, ring, st, xs, ws, lef):
    """Stages of the cascoded ring, their low links and the Metal3 closing wire; the width."""
    for x in xs:
        ring.insert(kdb.CellInstArray(st.cell_index(), kdb.Trans(x, 0)))
    xo, xi, y = low_link(lef)
    if xo >= ws + xi:
        raise vc.VerifyError(f"{lef}: OUT access point is right of the next IN's")
    for k in range(len(xs) - 1):
        via(ring, ly, V1, [M2], xs[k] + xo, y)
        via(ring, ly, V1, [M2], xs[k + 1] + xi, y)
        wire(ring, ly, M2, xs[k] + xo, y, xs[k + 1] + xi, y)
    x1, x2 = xs[-1] + xo, xs[0] + xi
    for x in (x1, x2):      # the Via1 and Via2 pads are one pitch apart: one Metal2 box (no notch)
        via(ring, ly, V1, [M2], x, y)
        ring.shapes(ly.layer(*M2)).insert(kdb.Box(x - PAD, LOOP_Y - PAD, x + PAD, y + PAD))
        via(ring, ly, V2, [M2, M3], x, LOOP_Y)
    wire(ring, ly, M3, x2, LOOP_Y, x1, LOOP_Y)
    wtot = xs[-1] + ws
    ring.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, wtot, 5040))
    return wtot


def write_ring(a, out, ly, ring, bank, st, xs, wtot, vb, xvb):
    """Labels, GDS and CDL of the cascoded ring (no I-V tap): pins IREF VBN B0..B3 VBP VBPC N0 VDD VSS."""
    STAGE, _, VBPC = FAMILIES[a.family]
    blo, bhi, bname = BANKS[a.family]
    for (n, l, x, y) in texts(ly, bank):
        label(ring, ly, n, l, x, y, bank, kdb.Trans(0, 0))
    for (n, l, x, y) in texts(ly, st):
        if n == "IN":
            label(ring, ly, "N0", l, xs[0] + x, y, st, kdb.Trans(xs[0], 0))
    for (n, l, x, y) in texts(ly, vb):
        if n == "VBPC":
            label(ring, ly, "VBPC", l, xvb + x, y, vb, kdb.Trans(xvb, 0))
    ly.write(str(out / "si_dco_ring.gds"))
    n = len(xs)
    L = ["************************************************************************",
         f"* Budrift issue 16: si_dco_ring, cascoded ({n} x {STAGE} + 4-bit bias bank + {VBPC})",
         "* written by usecases/dco/assemble.py --family cascode; stage k: IN=Nk OUT=N(k+1), N0 closes",
         "************************************************************************",
         ".SUBCKT si_dco_ring IREF VBN B0 B1 B2 B3 VBP VBPC N0 VDD VSS",
         "*.PININFO IREF:B VBN:I B0:I B1:I B2:I B3:I VBP:B VBPC:B N0:B VDD:B VSS:B",
         f"XBANK IREF VBN B0 B1 B2 B3 VBP VDD VSS {bname}",
         f"XVB IREF VBN VBP VBPC VDD VSS {VBPC}"]
    L += [f"XS{k} N{k} N{(k + 1) % n} VBP VBPC VDD VSS {STAGE}" for k in range(n)]
    L.append(".ENDS")
    body = [cdl_body(a.cdl_dir, [STAGE]), cdl_body(a.vbpc_cdl_dir, [blo, bhi, bname, VBPC])]
    (out / "si_dco_ring.cdl").write_text("\n".join(body) + "\n" + "\n".join(L) + "\n")
    print(f"assemble: si_dco_ring ({a.family}) {n} stages, {wtot * DBU:.2f} x 5.04 um")


# ------------------------------------------------------------------ the DCO stage (issue 14)
STAGE_CELL = "si_dco_stage"
STAGE_PINS = ["IN", "OUT", "VBP", "VDD", "VSS"]
STAGE_CDL = HERE / "si_dco_stage.cdl"
# the stage's delay chain: Metal4 at this height (a Metal3 routing track below the bias tracks:
# the bank's IREF line is bias track 2, y = 4.20 um, the TDC slice's chain height, and the first
# stage abuts the bank); the ring's closing wire: Metal4 at RET_Y over the stages
T_CHAIN = 2520
RET_Y = 420


def build_stage(ly, inv):
    """si_dco_stage: one si_inv_f1 (TDC.Cellinfo inv) with its IN on a Metal4 stub from the left
    edge and its OUT on one to the right edge (stacked Via1/Via2/Via3 on the pins' on-grid access
    points): N abutted stages are a chain with no wiring between them.  Returns (cell, LEF pins)."""
    cell = ly.create_cell(STAGE_CELL)
    cell.insert(kdb.CellInstArray(inv.cell.cell_index(), kdb.Trans(0, 0)))
    w = inv.w
    cell.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, w, TDC.HEIGHT))
    rt = TDC.Router(cell, ly, inv.m2.merged())
    xi = rt.route("IN", [inv.pins["IN"][0]], [T_CHAIN], via3=True)[0]
    xo = rt.route("OUT", [inv.pins["OUT"][0]], [T_CHAIN], via3=True)[0]
    h = TDC.WM4 // 2
    if xi + TDC.PAD + 210 > xo - TDC.PAD:
        raise vc.VerifyError(f"{STAGE_CELL}: IN riser ({xi} nm) not left of the OUT riser ({xo} nm)")
    pins = {"IN": ("INPUT", "SIGNAL", [("Metal4", kdb.Box(0, T_CHAIN - h, xi + TDC.PAD, T_CHAIN + h))]),
            "OUT": ("OUTPUT", "SIGNAL", [("Metal4", kdb.Box(xo - TDC.PAD, T_CHAIN - h, w, T_CHAIN + h))]),
            "VBP": ("INOUT", "ANALOG", [("Metal3", kdb.Box(0, TDC.T_VBP - 100, w, TDC.T_VBP + 100))]),
            "VDD": ("INOUT", "POWER", [("Metal1", kdb.Box(0, TDC.HEIGHT - 145, w, TDC.HEIGHT + 145))]),
            "VSS": ("INOUT", "GROUND", [("Metal1", kdb.Box(0, -145, w, 145))])}
    for n in ("IN", "OUT"):
        cell.shapes(ly.layer(*TDC.M4)).insert(pins[n][2][0][1])
    TDC.pin_label(cell, ly, 50, "IN", kdb.Box(0, T_CHAIN - h, 200, T_CHAIN + h))
    TDC.pin_label(cell, ly, 50, "OUT", kdb.Box(w - 200, T_CHAIN - h, w, T_CHAIN + h))
    TDC.rails(cell, ly, w)
    return cell, pins


def write_stage(out, ly, cell, pins, cdl_dir, inv):
    """The stage's library views from the ring's build: GDS (with its SI inverter inv), LEF, CDL
    (with inv's, for LVS and extraction), size."""
    w = width(ly, cell)
    TDC.write_cell(ly, cell, out / f"{STAGE_CELL}.gds")
    (out / f"{STAGE_CELL}.lef").write_text(TDC.lef(ly, cell, w, pins, STAGE_PINS))
    (out / f"{STAGE_CELL}.cdl").write_text(cdl_body(cdl_dir, [inv]) + "\n" + STAGE_CDL.read_text())
    (out / f"{STAGE_CELL}.stats.json").write_text(json.dumps(dict(
        cell=STAGE_CELL, width_um=round(w * DBU, 3), height_um=TDC.HEIGHT * DBU,
        assembled_by="usecases/dco/assemble.py", cells=[inv])) + "\n")


def plain_ring(a, out, ly, ring, bank, wb):
    """bank | N-1 abutted si_dco_stage | si_inv_f2 (the last stage: OUT1 closes the ring, OUT2 is
    the tap) | si_iv.  Drawn here: the last si_dco_stage's OUT Metal4 on to si_inv_f2's IN riser;
    the closing wire si_inv_f2 OUT1 -> Metal4 at RET_Y back over the stages -> up into stage 0's IN
    Metal4; the tap OUT2 -> si_iv IN (Metal2/Metal3, TDC.Router)."""
    cdir, R = Path(a.cells), TDC.PA.rules()
    inv, tap = FAMILIES["plain"][:2]      # the stage's SI inverter, the tap stage
    info = {c: TDC.Cellinfo(ly, load(ly, TDC.need(cdir / c / f"{c}.gds")), TDC.need(str(cdir / c / f"{c}.lef")), R)
            for c in (inv, tap, IV)}
    stage, pins = build_stage(ly, info[inv])
    ws, n = info[inv].w, a.stages
    xs = [wb + k * ws for k in range(n - 1)]
    x2 = xs[-1] + ws
    xv = x2 + info[tap].w
    wtot = xv + info[IV].w
    for x in xs:
        ring.insert(kdb.CellInstArray(stage.cell_index(), kdb.Trans(x, 0)))
    obst = kdb.Region()
    for c, x in ((tap, x2), (IV, xv)):
        ring.insert(kdb.CellInstArray(info[c].cell.cell_index(), kdb.Trans(x, 0)))
        obst += info[c].m2.moved(x, 0)
    ring.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, wtot, TDC.HEIGHT))
    rt = TDC.Router(ring, ly, obst.merged())

    def pts(c, x, pin):
        return [(px + x, py) for (px, py) in info[c].pins[pin][0]]
    h = TDC.WM4 // 2
    m4 = ly.layer(*TDC.M4)
    xr = rt.route("TAPIN", [pts(tap, x2, "IN")], [T_CHAIN], via3=True)[0]
    ring.shapes(m4).insert(kdb.Box(x2 - 200, T_CHAIN - h, xr + TDC.PAD, T_CHAIN + h))
    xl = rt.route("LOOP", [pts(tap, x2, "OUT1")], [RET_Y], via3=True)[0]
    xin = xs[0] + 300           # the jog up into stage 0's IN Metal4 (its pin stub starts at the stage's edge)
    ring.shapes(m4).insert(kdb.Box(xin - h, RET_Y - h, xl + TDC.PAD, RET_Y + h))
    ring.shapes(m4).insert(kdb.Box(xin - h, RET_Y - h, xin + h, T_CHAIN + h))
    rt.route("TAP", [pts(tap, x2, "OUT2"), pts(IV, xv, "IN")], [420, 1260, 2520])
    for (nm, l, x, y) in texts(ly, bank):
        label(ring, ly, nm, l, x, y, bank, kdb.Trans(0, 0))
    TDC.pin_label(ring, ly, 50, "N0", kdb.Box(xs[0], T_CHAIN - h, xs[0] + 200, T_CHAIN + h))
    for (nm, l, x, y) in texts(ly, info[IV].cell):
        if nm == "OUT":
            label(ring, ly, "CLK", l, xv + x, y, info[IV].cell, kdb.Trans(xv, 0))
    ly.write(str(out / "si_dco_ring.gds"), TDC.gds_options())
    write_stage(out, ly, stage, pins, a.cdl_dir, inv)
    L = ["*" * 72,
         f"* Budrift use case 1: si_dco_ring ({n}-stage SI ring + 4-bit bias bank + I-V tap)",
         f"* written by usecases/dco/assemble.py; stages 0..{n - 2} are si_dco_stage (IN=Nk OUT=N(k+1)),",
         f"* stage {n - 1} is si_inv_f2 (OUT1 closes the ring to N0, OUT2 = TAP into si_iv, OUT = CLK)",
         "*" * 72,
         ".SUBCKT si_dco_ring IREF B0 B1 B2 B3 VBP N0 CLK VDD VSS",
         "*.PININFO IREF:I B0:I B1:I B2:I B3:I VBP:B N0:B CLK:O VDD:B VSS:B",
         "XBANK IREF B0 B1 B2 B3 VBP VDD VSS si_dco_bank"]
    L += [f"XS{k} N{k} N{k + 1} VBP VDD VSS {STAGE_CELL}" for k in range(n - 1)]
    L += [f"XS{n - 1} N{n - 1} N0 TAP VBP VDD VSS {tap}", f"XIV TAP CLK VBP VDD VSS {IV}", ".ENDS"]
    lib = cdl_body(a.cdl_dir, ["si_dco_bank_lo", "si_dco_bank_hi", "si_dco_bank", inv, tap, IV])
    (out / "si_dco_ring.cdl").write_text("\n".join([lib, STAGE_CDL.read_text(), "\n".join(L)]) + "\n")
    print(f"assemble: si_dco_ring (plain) {n - 1} x {STAGE_CELL} + si_inv_f2 + I-V tap, {wtot * DBU:.2f} x 5.04 um")




def cdl_body(cdl_dir, names):
    out = []
    for n in names:
        out.append(Path(cdl_dir, n, f"{n}.cdl").read_text())
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--cdl-dir", default=str(Path(__file__).resolve().parents[2] / "cells"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--stages", type=int, default=11)
    ap.add_argument("--family", default="plain", choices=sorted(FAMILIES))
    ap.add_argument("--vbpc-cells", default="", help="folder of the VBPC cell's GDS (DIR/NAME/NAME.gds)")
    ap.add_argument("--vbpc-cdl-dir", default=str(Path(__file__).resolve().parent / "cells"))
    a = ap.parse_args()
    return vc.cli("assemble", a.out, run, a)


def run(a):
    with vc.staged(a.out) as out:       # every view, or none
        assemble(a, Path(out))
    return 0


def assemble(a, out):
    if a.stages < 3 or a.stages % 2 == 0:
        raise vc.VerifyError("--stages must be odd and >= 3")
    cdir = Path(a.cells)
    STAGE, TAP, VBPC = FAMILIES[a.family]

    # ---------------------------------------------------------------- bank
    ly = kdb.Layout()
    ly.dbu = DBU
    blo, bhi, bname = BANKS[a.family]
    bdir = cdir if a.family == "plain" else Path(a.vbpc_cells)
    lo = load(ly, bdir / f"{blo}/{blo}.gds")
    hi = load(ly, bdir / f"{bhi}/{bhi}.gds")
    bank = ly.create_cell(bname)
    wlo, whi = width(ly, lo), width(ly, hi)
    bank.insert(kdb.CellInstArray(lo.cell_index(), kdb.Trans(0, 0)))
    bank.insert(kdb.CellInstArray(hi.cell_index(), kdb.Trans(wlo, 0)))
    bank.shapes(ly.layer(*BND)).insert(kdb.Box(0, 0, wlo + whi, lo.bbox().height() and 5040))
    for child, dx in ((lo, 0), (hi, wlo)):
        for (n, l, x, y) in texts(ly, child):
            if n in ("VDD", "VSS", "VBP", "IREF", "VBN") and child is hi:
                continue
            label(bank, ly, n, l, x + dx, y, child, kdb.Trans(dx, 0))
    if a.family == "plain":
        ly.write(str(out / "si_dco_bank.gds"), TDC.gds_options())
        (out / "si_dco_bank.cdl").write_text(cdl_body(a.cdl_dir, ["si_dco_bank_lo", "si_dco_bank_hi", "si_dco_bank"]))

    # ---------------------------------------------------------------- ring
    ring = ly.create_cell("si_dco_ring")
    wb = wlo + whi
    ring.insert(kdb.CellInstArray(bank.cell_index(), kdb.Trans(0, 0)))
    if TAP:       # bank | stage 0 .. N-2 (si_dco_stage) | stage N-1 (si_inv_f2) | si_iv
        plain_ring(a, out, ly, ring, bank, wb)
        return
    st = load(ly, cdir / f"{STAGE}/{STAGE}.gds")
    ws = width(ly, st)
    if VBPC:      # the VBPC cell abuts the bank: IREF and VBP lines run through it
        vb = load(ly, Path(a.vbpc_cells) / VBPC / f"{VBPC}.gds")
        ring.insert(kdb.CellInstArray(vb.cell_index(), kdb.Trans(wb, 0)))
        xvb, wb = wb, wb + width(ly, vb)
    xs = [wb + k * ws for k in range(a.stages)]
    wtot = cascode_ring(ly, ring, st, xs, ws, cdir / STAGE / f"{STAGE}.lef")
    write_ring(a, out, ly, ring, bank, st, xs, wtot, VBPC and vb, VBPC and xvb)


if __name__ == "__main__":
    sys.exit(main())
