#!/usr/bin/env python3
# A deliberate test bug: every cascode of an extracted SI netlist is shorted drain to source in a
# copy, so each M3 (the PMOS gated by VBP) drives its output directly and the cascode is gone.
# Checks that must fail (tests/test_si_cascode.py): si_inv_f1c's 11-stage ring delay goal at ss27,
# and on the cascoded DCO ring the pushing goal (plain ring's worst df/dVDD at tt >= 5x the ring's).
"""python cascodes_bypassed.py SRC.spice DST.spice TOP

A cascode is a PMOS gated by VBPC with neither channel end on VBPC (a VBPC diode has one), in
.subckt TOP of SRC; its M3-side end (a channel end of a PMOS gated by VBP) is renamed to its
output end in every device, capacitor and resistor line, so M3's drain is the output node.
Prints the number of cascodes shorted."""
import sys
from pathlib import Path


def bypass(src, dst, top):
    lines = Path(src).read_text().splitlines()
    start = next((k for k, l in enumerate(lines) if l.lower().startswith(f".subckt {top.lower()} ")), None)
    if start is None:
        raise SystemExit(f"cascodes_bypassed: {src}: no .subckt {top}")
    dev = [l.split() for l in lines[start:] if l[:1] in "xX" and " sg13_lv_pmos" in l]
    m3 = {f[k] for f in dev if f[2] == "VBP" for k in (1, 3)}
    ren = {}
    for f in dev:
        d, g, s = f[1], f[2], f[3]
        if g == "VBPC" and "VBPC" not in (d, s):
            nc, o = (s, d) if s in m3 else (d, s)
            ren[nc] = o
    if not ren:
        raise SystemExit(f"cascodes_bypassed: {src}: no cascode (PMOS gated by VBPC) in {top}")
    out = [" ".join(ren.get(x, x) for x in l.split()) if l[:1] in "xXcCrR" else l for l in lines]
    Path(dst).write_text("\n".join(out) + "\n")
    return len(ren)


if __name__ == "__main__":
    print(f"cascodes_bypassed: cascodes shorted: {bypass(*sys.argv[1:4])}")
