#!/usr/bin/env python3
"""Write characterize.py cell descriptions (JSON) for our row cells.

    mkdesc.py --build build --out build/char_cmos/desc [--cells a,b] [--list]

Everything is derived from cells/NAME/NAME.cell (class, pins and their
directions) and build/cells/NAME/NAME.stats.json (width_um x height_um ->
area); the netlist is the Magic-extracted build/extract/NAME/NAME.spice.
Only the logic function is not in the .cell file: it comes from FUNCTIONS
below, keyed by the cell family (name without the _xN drive suffix).
Cells of class block (SI slices) are skipped.  --list prints the row cells.
A CMOS cell assembled from row cells (ASSEMBLED: the PFD, usecases/pd) has no
.cell file: its pins are in the table, its size in its stats.json, as a row cell's.
"""
import argparse
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# family -> {output pin: function}; physical cells (no signal pins) need none
FUNCTIONS = {
    "inv": {"Y": "!A"},
    "buf": {"X": "A"},
    "nand2": {"Y": "!(A&B)"},
    "nor2": {"Y": "!(A|B)"},
    "nand3": {"Y": "!(A&B&C)"},
    "nor3": {"Y": "!(A|B|C)"},
    "aoi21": {"Y": "!((A1&A2)|B1)"},
    "oai21": {"Y": "!((A1|A2)&B1)"},
    "tiehi": {"HI": "1"},
    "tielo": {"LO": "0"},
    "tbuf_c50f": {"Y": "!A"},      # tapered buffer, three inverting stages
}


# family -> flip-flop / latch (char/cmos/sequential.py); pins as the kit names
# them, so a generated dfrbp_xN / dlhq_xN with those pins joins by itself
SEQUENTIAL = {
    "dfrbp": {"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "RESET_B",
              "q": "Q", "qn": "Q_N"},
    "dfrbpq": {"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "RESET_B", "q": "Q"},
    "dlhq": {"kind": "latch", "enable": "GATE", "data_in": "D", "q": "Q"},
}


# family -> extra Liberty attributes (the kit's own conventions for these cells)
LIB_ATTRS = {
    "fill": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
    "decap": {"dont_touch": "true", "dont_use": "true", "is_decap_cell": "true"},
    "tap": {"dont_touch": "true", "dont_use": "true"},
    "tiehi": {"dont_touch": "true"},
    "tielo": {"dont_touch": "true"},
}


class DescError(Exception):
    pass


def read_cell(path):
    d = {"pins": {}}
    with open(path) as f:
        for ln in f:
            ln = ln.split("#", 1)[0].strip()
            if not ln:
                continue
            key, *rest = ln.split()
            if key in ("cell", "class", "kit"):
                d[key] = rest[0] if rest else ""
            elif key == "pins":
                for p in rest:
                    name, kind = p.split(":", 1)
                    d["pins"][name] = kind
    if "cell" not in d or "class" not in d:
        raise DescError(f"{path}: no cell/class line")
    return d


def family(name):
    """inv_x2 -> inv, fill_4 -> fill, decap_8 -> decap, tiehi -> tiehi"""
    return re.sub(r"_(x?\d+)$", "", name)


# CMOS cells assembled from row cells (not tool-made): pins and state model here
ASSEMBLED = {
    "pfd": {"pins": {"A": "input", "B": "input", "UP": "output", "DN": "output", "VDD": "power", "VSS": "ground"},
            "sequential": {"kind": "pfd", "up_on": "A", "dn_on": "B", "up": "UP", "dn": "DN"},
            "functions": {"UP": "IUP", "DN": "IDN"}, "cdl": "usecases/pd/pfd.cdl"},
}


def row_cells(root=ROOT):
    out = []
    for n in sorted(os.listdir(os.path.join(root, "cells"))):
        p = os.path.join(root, "cells", n, n + ".cell")
        if os.path.exists(p) and read_cell(p)["class"] == "core":
            out.append(n)
    return out


def entry(name, build, kit, **rest):
    """A cell's description: its extracted netlist and size (from the build), then `rest`."""
    with open(os.path.join(build, "cells", name, name + ".stats.json")) as f:
        st = json.load(f)
    return {
        "cell": name,
        "netlist": os.path.abspath(os.path.join(build, "extract", name, name + ".spice")),
        "area": round(st["width_um"] * st["height_um"], 6),
        "width_um": st["width_um"],
        "height_um": st["height_um"],
        "kit": st.get("kit") or kit,
        **rest,
    }


def describe_assembled(name, build):
    a = ASSEMBLED[name]
    return entry(name, build, "", cdl=a["cdl"], pins=a["pins"], functions=a["functions"],
                 lib_attrs={"cell_footprint": f'"{name}"'}, sequential=a["sequential"])


def describe(name, build, root=ROOT):
    if name in ASSEMBLED:
        return describe_assembled(name, build)
    c = read_cell(os.path.join(root, "cells", name, name + ".cell"))
    if c["class"] != "core":
        raise DescError(f"{name}: class {c['class']} is not a row cell")
    outs = [p for p, k in c["pins"].items() if k == "output"]
    fam = family(name)
    # the entry's pins that the cell has (a flip-flop without Q_N or reset)
    seq = {k: v for k, v in SEQUENTIAL.get(fam, {}).items() if k == "kind" or v in c["pins"]} or None
    fns = FUNCTIONS.get(fam, {}) if outs else {}
    if seq:
        fns = {seq["q"]: "IQ", seq.get("qn"): "IQN"}
    missing = [o for o in outs if o not in fns]
    if missing:
        raise DescError(f"{name}: no function for output(s) {missing} in mkdesc.FUNCTIONS")
    return entry(name, build, c.get("kit", ""), pins=c["pins"], functions={o: fns[o] for o in outs},
                 lib_attrs=dict({"cell_footprint": f'"{fam}"'}, **LIB_ATTRS.get(fam, {})),
                 **({"sequential": seq} if seq else {}))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    ap.add_argument("--out", default=None)
    ap.add_argument("--cells", default=None)
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args(argv)
    try:
        names = a.cells.split(",") if a.cells else row_cells()
        if a.list:
            print(" ".join(names))
            return 0
        os.makedirs(a.out, exist_ok=True)
        if not a.cells:                           # drop descriptions of removed cells
            for f in os.listdir(a.out):
                if f.endswith(".json") and f[:-5] not in names:
                    os.unlink(os.path.join(a.out, f))
        for n in names:
            d = describe(n, a.build)
            path = os.path.join(a.out, n + ".json")
            text = json.dumps(d, indent=1) + "\n"
            old = open(path).read() if os.path.exists(path) else None
            if old != text:                       # keep mtimes stable for make
                with open(path, "w") as f:
                    f.write(text)
    except (DescError, OSError, KeyError, ValueError) as e:
        print(f"mkdesc: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
