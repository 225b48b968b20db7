#!/usr/bin/env python3
"""A Liberty of the KIT's cells made by OUR benches (built, never committed).

    kitlib.py --desc build/char_cmos/desc --work build/synth/kitlib \
              --out build/synth/kitlib/kit_bench_tt.lib [--jobs N] [--grid 7x7] [--seq-grid 4]

The cells: the kit counterpart (`kit` of each description) of every row cell
of ours that has a signal output -- so a new row cell brings its kit cell
along -- plus the kit's sequential cells SEQUENTIAL (our library's flip-flop
and latch to be).  Each kit cell is copied out of sg13g2_stdcell.gds and
extracted by Magic exactly as our cells (compare_kit.extract_kit); its pins
come from the kit CDL, its area from the kit LEF, and its logic -- only the
logic -- from the kit's Liberty (function, ff/latch groups).  Then
characterize.py measures it at tt on the same benches as our cells, so blocks
synthesized on both libraries are compared with one method.

Exit 0 with the Liberty written; exit 2, one line on stderr and no Liberty, on an input it
cannot read (a description, the kit's Liberty), a tool run that fails or an internal error
(verify/vcommon.py cli).
"""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import characterize as ch   # noqa: E402
import compare_kit          # noqa: E402
import liberty              # noqa: E402
import vcommon as vc        # noqa: E402  (the checkers' exit policy; characterize put verify/ on the path)

SEQUENTIAL = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
CORNER = "tt"


def kit_cells(desc_dir):
    """Kit counterparts of our row cells with a signal output, plus SEQUENTIAL."""
    names = set()
    for f in sorted(os.listdir(desc_dir)):
        if f.endswith(".json"):
            d = ch.read_desc(os.path.join(desc_dir, f), ())
            if d.get("functions") and d.get("kit"):
                names.add(d["kit"])
    return sorted(names) + [n for n in SEQUENTIAL if n not in names]


def kit_logic(name):
    """(functions {out: fn}, sequential entry or None) from the kit's Liberty."""
    with open(os.path.join(ch.pdk_root(), ch.KIT_LIB_REL)) as f:
        cell = liberty.parse(liberty.cell_block(f.read(), name)).one("cell")
    fns = {p.args[0]: p.attrs["function"].strip('"') for p in cell.find("pin") if "function" in p.attrs}
    seq = None
    for kind in ("ff", "latch"):
        for g in cell.find(kind):
            a = {k: v.strip('"') for k, v in g.attrs.items()}
            outs = {fn: p for p, fn in fns.items()}
            seq = {"kind": kind, "q": outs["IQ"]}
            if "IQN" in outs:
                seq["qn"] = outs["IQN"]
            if kind == "ff":
                seq.update(clocked_on=a["clocked_on"], next_state=a["next_state"])
                if "clear" in a:
                    if not a["clear"].startswith("!"):
                        raise ch.CharError(f"{name}: clear {a['clear']!r} is not active low")
                    seq["clear"] = a["clear"][1:]
            else:
                seq.update(enable=a["enable"], data_in=a["data_in"])
    return fns, seq


def describe(name, work):
    """Write the description of one extracted kit cell; returns its path."""
    netlist = compare_kit.extract_kit(name, work, sys.executable)
    w, h = compare_kit.kit_lef_size(name)
    pins = {}
    info = [ln for ln in compare_kit.kit_cdl(name).splitlines() if ln.startswith("*.PININFO")]
    for tok in info[0].split()[1:]:
        p, k = tok.split(":")
        pins[p] = {"I": "input", "O": "output"}.get(k, "power" if p == "VDD" else "ground")
    fns, seq = kit_logic(name)
    d = {"cell": name, "netlist": netlist, "area": round(w * h, 6), "width_um": w, "height_um": h,
         "pins": pins, "functions": fns}
    if seq:
        d["sequential"] = seq
    path = os.path.join(work, name, name + ".json")
    with open(path, "w") as f:
        json.dump(d, f, indent=1)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--desc", required=True, help="our row-cell descriptions (mkdesc.py)")
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True, help="the Liberty to write")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--grid", type=ch.parse_grid, default=(7, 7))
    ap.add_argument("--seq-grid", type=int, choices=range(1, 5), default=4)
    ap.add_argument("--seq-delay-grid", type=ch.parse_grid, default=(7, 7))
    a = ap.parse_args(argv)
    return vc.cli("kitlib", a.out, kit_liberty, a)


def kit_liberty(a):
    os.makedirs(a.work, exist_ok=True)
    cells = [ch.Cell(describe(n, a.work)) for n in kit_cells(a.desc)]
    (path,) = ch.characterize(cells, [CORNER], a.work, a.jobs, a.grid, quiet=True,
                              seq_grid=a.seq_grid, lib_name="kit_bench", seq_dgrid=a.seq_delay_grid)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    os.replace(path, a.out)
    print(f"wrote {a.out}: {len(cells)} kit cells at {CORNER} on our benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
