"""A deliberate test bug: si_cascode_bias with its VBPC diode (MP2, 2/0.5) drawn at the cascode's
width (8.4/0.5) in a copy of its extracted netlist: VBPC sits too high and the M3 copy under the
cascode leaves saturation. Check that must fail: the cascode check (current within 2 % and 3x the
plain copy's R_out) at tt, tests/test_si_analog.py test_cascode_with_oversized_vbpc_diode_is_caught.

    python si_cascode_bias_vbpc_diode_wide.py SRC.spice DST.spice   (prints the number of fingers widened)"""
import re
import sys
from pathlib import Path

src, dst = sys.argv[1:3]
out, n = [], 0
for ln in Path(src).read_text().splitlines():
    f = ln.split()
    # the diode fingers: gate VBPC, drain/source VBPC and VDD
    if f and f[0].upper().startswith("X") and len(f) > 4 and f[2] == "VBPC" and {f[1], f[3]} == {"VBPC", "VDD"}:
        ln = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * 8.4 / 2:g}u", ln)
        n += 1
    out.append(ln)
if n == 0:
    sys.exit(f"{src}: no VBPC diode finger")
Path(dst).write_text("\n".join(out) + "\n")
print(n)
