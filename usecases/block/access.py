#!/usr/bin/env python3
"""Where OpenROAD's router entered each SI-slice pin.

OpenROAD 26Q2 gives no DRT-0419 for our slice pins even when a pin is moved
off grid: io::Parser::checkPins skips the "center" test for pins it merges
into polygons (every multi-rectangle pin of ours) and for rectangles wider
than the layer's minimum width. So the block flow reads the router's answer
instead: every Metal1 point of a routed (non-special) net -- a Via1 or the
end of a Metal1 wire -- that lies on a Metal1 pin shape of a CLASS BLOCK
instance of that net is an access point the router used (a Via1 counts
whether the route reaches it on Metal1 or comes down to it on Metal2); it is
on grid when x is on a Metal2 track (k * 0.48) and y on a Metal1 track
(j * 0.42), the pitches from the kit's tech LEF. A Metal4 pin (the TDC
slice's IN, OUT, STOPN) likewise: a Metal4 point (a wire end, a Via3) on it,
on grid on a Metal4 track (x) and a Metal3 track (y); a Metal3 pin (the PFD's) the same
with a Metal3 point (PIN_LAYERS). A pin whose shape touches
a pin shape of the same net on another slice (two abutted DCO stages: OUT meets IN at the
shared edge) is joined by abutment; the router needs no landing there ("abutted" in the result).

Usage: access.py --def D --lef L --tech-lef T [--out access.json]
Prints one line per off-grid landing ("ACCESS OFFGRID inst/pin x y") and a
summary; exit 0 when every landing is on grid, 1 otherwise. Exit 2, one line on stderr and
no --out, on an input it cannot read or an internal error (verify/vcommon.py cli); --out is
written through a temporary file.
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)


def lef_pitch(text, layer):
    block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", text, re.S).group(1)
    pitch = float(re.search(r"^\s*PITCH\s+([\d.]+)", block, re.M).group(1))
    off = re.search(r"^\s*OFFSET\s+([\d.]+)", block, re.M)
    return round(pitch * 1000), round(float(off.group(1)) * 1000) if off else 0


# the pin layers whose landings are checked, and the tracks a landing must sit on: (the
# layer whose pitch fixes x, the layer whose pitch fixes y). Metal1 pins (every slice) are
# entered by a Via1 on a Metal2 track and a Metal1 track; Metal4 pins (the TDC slice's
# IN/OUT/STOPN) and Metal3 pins (the PFD's A/B/UP/DN, its channel runs: a Via3 from Metal4)
# on a Metal4 track and a Metal3 track.
PIN_LAYERS = {"Metal1": ("Metal2", "Metal1"), "Metal3": ("Metal4", "Metal3"), "Metal4": ("Metal4", "Metal3")}


def lef_macros(text):
    """{macro: (class, (w,h) nm, {pin: [(layer, rect nm)] on the PIN_LAYERS})}"""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M):
        body = m.group(2)
        cls = re.search(r"CLASS (\w+)", body).group(1)
        w, h = (round(float(v) * 1000) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body).groups())
        pins = {}
        for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.S | re.M):
            if "USE SIGNAL" not in pm.group(2):      # bias lines and rails: joined by abutment, not routed
                continue
            layer, rects = None, []
            for line in pm.group(2).splitlines():
                lm = re.match(r"\s*LAYER (\S+)", line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
                if rm and layer in PIN_LAYERS:
                    rects.append((layer, tuple(round(float(v) * 1000) for v in rm.groups())))
            pins[pm.group(1)] = rects
        out[m.group(1)] = (cls, (w, h), pins)
    return out


def layer_points(stmt):
    """[(layer, point)] of one routed DEF statement: the points of a wire on its layer and
    the point of every via on both layers it joins (the statement may reach it from
    either side). A via named ViaN... / viaN_... joins MetalN and MetalN+1."""
    tokens = re.findall(r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)|([A-Za-z]\w*)", stmt)
    layer, last, out = None, None, []
    for x, y, word in tokens:
        if word:
            via = re.match(r"(?i)via(\d)", word)
            if layer is None:
                layer = word
            elif via and last is not None:
                lo, hi = f"Metal{via.group(1)}", f"Metal{int(via.group(1)) + 1}"
                out += [(lo, last), (hi, last)]
                layer = hi if layer == lo else lo
            continue
        last = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y)) if last else (int(x), int(y))
        out.append((layer, last))
    return out


def place(rect, x, y, orient, w, h):
    x0, y0, x1, y1 = rect
    if orient == "N":
        pts = [(x0, y0), (x1, y1)]
    elif orient == "FS":  # MX
        pts = [(x0, h - y0), (x1, h - y1)]
    elif orient == "FN":  # MY
        pts = [(w - x0, y0), (w - x1, y1)]
    elif orient == "S":
        pts = [(w - x0, h - y0), (w - x1, h - y1)]
    else:
        raise vc.VerifyError(f"DEF orientation {orient} not handled")
    xs, ys = [p[0] + x for p in pts], [p[1] + y for p in pts]
    return min(xs), min(ys), max(xs), max(ys)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--def", dest="def_file", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--out")
    a = ap.parse_args()
    return vc.cli("access", a.def_file, check, a)


def section(text, name, path):
    """The body of a DEF section (COMPONENTS, NETS); VerifyError naming the file without one."""
    m = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.S | re.M)
    if not m:
        raise vc.VerifyError(f"{path}: no {name} section")
    return m.group(1)


def check(a):
    tech = vc.check_text_file(a.tech_lef, "tech LEF")
    grid = {pl: (lef_pitch(tech, xl), lef_pitch(tech, yl)) for pl, (xl, yl) in PIN_LAYERS.items()}
    macros = lef_macros(vc.check_text_file(a.lef, "LEF"))
    d = vc.check_text_file(a.def_file, "DEF")
    comps = {}
    body = section(d, "COMPONENTS", a.def_file)
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", body, re.M):
        comps[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
    nets = section(d, "NETS", a.def_file)
    landings, seen, abutted = [], set(), set()
    for nm in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", nets, re.S | re.M):
        text = nm.group(2)
        conns = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", text.split("+")[0])
        shapes = []
        for inst, pin in conns:
            if inst == "PIN" or inst not in comps:
                continue
            master, x, y, orient = comps[inst]
            cls, (w, h), pins = macros[master]
            if cls != "BLOCK":
                continue
            shapes += [(inst, pin, ly, place(r, x, y, orient, w, h)) for ly, r in pins.get(pin, [])]
        if not shapes:
            continue
        for i, (ia, pa, la, ra) in enumerate(shapes):
            for ib, pb, lb, rb in shapes[i + 1:]:
                if ia != ib and la == lb and ra[0] <= rb[2] and rb[0] <= ra[2] and ra[1] <= rb[3] and rb[1] <= ra[3]:
                    abutted |= {(ia, pa), (ib, pb)}
        # routed statements: LAYER ( x y [ext] ) ( x y ) [VIA] ; a point counts
        # when it is on a pin's layer (a wire end, a via) and inside that pin shape
        for stmt in re.split(r"\b(?:ROUTED|NEW)\s+", text)[1:]:
            for ly, pt in layer_points(stmt):
                for inst, pin, pl, (x0, y0, x1, y1) in shapes:
                    if pl == ly and x0 <= pt[0] <= x1 and y0 <= pt[1] <= y1 and (inst, pin, pt) not in seen:
                        seen.add((inst, pin, pt))
                        (xp, xo), (yp, yo) = grid[pl]
                        on = (pt[0] - xo) % xp == 0 and (pt[1] - yo) % yp == 0
                        landings.append({"inst": inst, "pin": pin, "layer": pl, "x_um": pt[0] / 1000,
                                         "y_um": pt[1] / 1000, "on_grid": on})
    off = [l for l in landings if not l["on_grid"]]
    for l in off:
        print(f"ACCESS OFFGRID {l['inst']}/{l['pin']} {l['x_um']:.3f} {l['y_um']:.3f}")
    pins_landed = {(l["inst"], l["pin"]) for l in landings}
    res = {"landings": landings, "pins": len(pins_landed), "offgrid": len(off),
           "abutted": sorted(f"{i}/{p}" for i, p in abutted - pins_landed)}
    if a.out:                           # whole or not at all: run.py reads it as this run's
        with open(f"{a.out}.tmp", "w") as f:
            json.dump(res, f, indent=1)
        os.replace(f"{a.out}.tmp", a.out)
    print(f"ACCESS {'OK' if not off else 'FAIL'}: {len(landings)} landings on {len(pins_landed)} slice pins, "
          f"{len(res['abutted'])} joined by abutment, {len(off)} off grid")
    return 0 if not off else 1


if __name__ == "__main__":
    sys.exit(main())
