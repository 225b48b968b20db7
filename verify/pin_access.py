#!/usr/bin/env python3
"""Pin access: every logic pin of a cell offers at least two on-grid Metal2
access points.

An access point is a Via1 at (x, y) with x on a Metal2 track (k * M2 pitch)
and y on a Metal1 track (j * M1 pitch), pitches from the kit's tech LEF, that
is legal against the cell's own shapes by the kit's rule values
(sg13g2_tech_mod.json): the Via1 (V1.a) inside the pin's Metal1 with V1.c on
every side and V1.c1 on two opposite sides; the Metal2 landing (Mn.a wide,
Vn.c1 endcaps) at Mn.b from the cell's other Metal2; Via1 space V1.b to the
cell's other vias. Pins, directions and uses come from the cell's LEF; pin
shapes from the GDS (Metal1 pin 8/2 on the net of the pin's 8/25 label).

Each LEF port is compared with THAT pin's own shapes, exactly and both ways:
every Metal1 port rectangle lies inside the pin's 8/2 shapes, and every 8/2
island of the pin that the port touches is covered by the port. The port may be
a part of the pin (the tool writes the metal-connected part with the most
on-grid Via1 landings; pieces joined only through poly go to OBS), but a port
moved by any offset fails, named with the pin and the offset in um.

Usage: pin_access.py --gds G --lef L --top T [--out result.json] [--min 2]
Exit 0: every logic pin has >= min points and its port on its own shapes;
1: some pin has fewer points or a port off its shapes; 2: it cannot judge (an input it
cannot read, an internal error: one line on stderr, no --out; verify/vcommon.py cli).
Run with the project venv python (klayout.db).
"""
import argparse
import json
import os
import re
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcommon as vc  # noqa: E402

PROG = "pin_access"
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")


def fail(msg):
    # a bad input's one line, also for the assemblers that call rules() and lef_pins()
    vc.die(PROG, msg)


def rules():
    path = f"{KIT}/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    lef = f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not os.path.exists(path) or not os.path.exists(lef):
        fail(f"{path}: kit rule files not found (is PDK_ROOT set?)")
    try:
        r = json.load(open(path))["drc_rules"]
    except (ValueError, KeyError, TypeError) as e:
        fail(f"{path}: not the kit's rule JSON ({type(e).__name__}: {e})")
    text = open(lef).read()

    def pitch(layer):
        block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", text, re.S).group(1)
        return float(re.search(r"^\s*PITCH\s+([\d.]+)", block, re.M).group(1))
    um = lambda v: int(round(v * 1000))  # noqa: E731  (nm)
    return {"v1": um(r["V1_a"]), "v1_encl": um(r["V1_c"]), "v1_endcap": um(r["V1_c1"]),
            "v1_space": um(r["V1_b"]), "m2_w": um(r["Mn_a"]), "m2_s": um(r["Mn_b"]),
            "m2_endcap": um(r["Vn_c1"]), "m1_pitch": um(pitch("Metal1")), "m2_pitch": um(pitch("Metal2"))}


def lef_pins(path, top):
    """{pin: (direction, use, [(x0,y0,x1,y1) nm on Metal1])} of MACRO top."""
    if not os.path.exists(path):
        fail(f"{path}: LEF file does not exist")
    text = open(path).read()
    m = re.search(rf"^MACRO {re.escape(top)}\s*$(.*?)^END {re.escape(top)}\s*$", text, re.S | re.M)
    if not m:
        fail(f"{path}: no MACRO {top}")
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.S | re.M):
        body = pm.group(2)
        d = re.search(r"DIRECTION (\w+)", body)
        u = re.search(r"USE (\w+)", body)
        rects, layer = [], None
        for line in body.splitlines():
            lm = re.match(r"\s*LAYER (\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
            if rm and layer == "Metal1":
                rects.append(tuple(int(round(float(v) * 1000)) for v in rm.groups()))
        pins[pm.group(1)] = (d.group(1) if d else "", u.group(1) if u else "SIGNAL", rects)
    return pins


# the layers that join a pin's pieces into one net (Metal1 through Cont and
# GatPoly: the tool joins some pin pieces through poly; Metal2 jumpers through Via1)
NET_LAYERS = [(8, 0), (8, 2), (6, 0), (5, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
NET_VIAS = {(6, 0): [(8, 0), (5, 0)], (19, 0): [(8, 0), (10, 0)], (29, 0): [(10, 0), (30, 0)]}


def pin_shapes(ly, top, pin):
    """The Metal1 pin shapes (8/2) on the net of `pin`'s 8/25 label, merged; None without a label."""
    li = lambda l, d: ly.layer(l, d)  # noqa: E731
    labels = [s.text for s in top.shapes(li(8, 25)).each() if s.is_text() and s.text.string == pin]
    if not labels:
        return None
    metal = {ld: kdb.Region(top.begin_shapes_rec(li(*ld))) for ld in NET_LAYERS}
    metal[(8, 0)] = (metal[(8, 0)] + metal.pop((8, 2))).merged()
    for ld in ((5, 0), (10, 0), (30, 0)):
        metal[ld] = metal[ld].merged()
    seed = kdb.Region([kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1) for t in labels])
    net = {ld: kdb.Region() for ld in metal}
    net[(8, 0)] = metal[(8, 0)].interacting(seed)
    grown = True
    while grown:  # flood the net through the cuts until it stops growing
        grown = False
        for via, (lo, hi) in NET_VIAS.items():
            cuts = metal[via].interacting(net[lo]) + metal[via].interacting(net[hi])
            for ld in (lo, hi):
                more = (net[ld] + metal[ld].interacting(cuts)).merged()
                if more.area() > net[ld].area():
                    net[ld], grown = more, True
    return kdb.Region(top.begin_shapes_rec(li(8, 2))).merged().interacting(net[(8, 0)])


def port_offset_error(pin, rects, shapes):
    """None if the LEF port is exactly on the pin's shapes (a whole island of them
    or several); else one line naming the pin and its offset from the nearest
    island."""
    port = kdb.Region([kdb.Box(*r) for r in rects]).merged()
    if port.is_empty():
        return f"pin {pin}: the LEF has no Metal1 port"
    if shapes.is_empty():
        return f"pin {pin}: the GDS has no Metal1 pin shape (8/2) on the net of its label"
    touched = shapes.interacting(port)
    if (port - shapes).is_empty() and (touched - port).is_empty():
        return None
    pb = port.bbox()
    # the offset is taken from the nearest island of the port's size (a moved port)
    near = min((p.bbox() for p in shapes.each()),
               key=lambda b: (b.width() != pb.width() or b.height() != pb.height(),
                              abs(b.center().x - pb.center().x) + abs(b.center().y - pb.center().y), b.left, b.bottom))
    dx, dy = pb.left - near.left, pb.bottom - near.bottom
    return (f"pin {pin}: LEF port {pb.to_dtype(0.001).to_s()} um is not on the pin's own Metal1 pin shapes; "
            f"offset ({dx / 1000:.3f}, {dy / 1000:.3f}) um from its nearest shape {near.to_dtype(0.001).to_s()}")


def access_points(ly, top, pin, rects, R):
    li = lambda l, d: ly.layer(l, d)  # noqa: E731
    m1 = kdb.Region(top.begin_shapes_rec(li(8, 0))).merged()
    labels = [s.text for s in top.shapes(li(8, 25)).each() if s.is_text() and s.text.string == pin]
    if not labels:
        return None, []
    # the pin's metal: the Metal1 under its LEF ports (a pin may be several
    # islands joined through poly)
    metal = m1.interacting(kdb.Region([kdb.Box(*r) for r in rects]))
    m2 = kdb.Region(top.begin_shapes_rec(li(10, 0)))
    v1 = kdb.Region(top.begin_shapes_rec(li(19, 0)))
    v, e, c = R["v1"] // 2, R["v1_encl"], R["v1_endcap"]
    pts = []
    box = metal.bbox()
    kx0 = -(-box.left // R["m2_pitch"])
    for kx in range(kx0, box.right // R["m2_pitch"] + 1):
        x = kx * R["m2_pitch"]
        for jy in range(-(-box.bottom // R["m1_pitch"]), box.top // R["m1_pitch"] + 1):
            y = jy * R["m1_pitch"]
            # enclosure: V1.c all round, V1.c1 on two opposite sides (either pair)
            ok = any(kdb.Region(kdb.Box(x - v - ex, y - v - ey, x + v + ex, y + v + ey)).not_inside(metal).is_empty()
                     for ex, ey in ((c, e), (e, c)))
            if not ok:
                continue
            land = kdb.Region(kdb.Box(x - R["m2_w"] // 2, y - v - R["m2_endcap"], x + R["m2_w"] // 2, y + v + R["m2_endcap"]))
            if not (m2.sized(R["m2_s"] - 1) & land).is_empty():
                continue
            if not (v1.sized(R["v1_space"] - 1) & kdb.Region(kdb.Box(x - v, y - v, x + v, y + v))).is_empty():
                continue
            pts.append((x, y))
    return metal, pts


def run(a):
    R = rules()
    ly = vc.check_gds(a.gds, a.top)
    top = ly.cell(a.top)
    pins = lef_pins(a.lef, a.top)
    result, bad, off = {"cell": a.top, "pins": {}}, [], []
    for name, (direction, use, rects) in sorted(pins.items()):
        if use in ("POWER", "GROUND", "ANALOG"):
            continue  # rails abut; the SI bias line is an analog Metal3 line
        shapes = pin_shapes(ly, top, name)
        if shapes is None:
            fail(f"{a.gds}: pin {name} of the LEF has no label in the layout")
        err = port_offset_error(name, rects, shapes)
        if err:
            off.append(err)
        metal, pts = access_points(ly, top, name, rects, R)
        result["pins"][name] = {"points_um": [[x / 1000, y / 1000] for x, y in pts], "count": len(pts)}
        if len(pts) < a.min:
            bad.append(f"{name}:{len(pts)}")
    result["port_errors"] = off
    result["ok"] = not bad and not off
    if a.out:
        tmp = a.out + ".tmp"
        with open(tmp, "w") as f:
            json.dump(result, f, indent=1)
        os.replace(tmp, a.out)
    counts = ", ".join(f"{n}:{p['count']}" for n, p in result["pins"].items())
    print(f"PIN ACCESS {'OK' if result['ok'] else 'FAIL'} {a.top}: {counts}"
          + (f" (below {a.min}: {' '.join(bad)})" if bad else "") + "".join(f"; {e}" for e in off))
    return 0 if result["ok"] else 1


def main():
    ap = argparse.ArgumentParser(prog=PROG)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out")
    ap.add_argument("--min", type=int, default=2)
    a = ap.parse_args()
    return vc.cli(PROG, a.gds, run, a)


if __name__ == "__main__":
    sys.exit(main())
