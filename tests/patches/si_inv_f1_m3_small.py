"""A deliberate test bug: si_inv_f1's M3 current source (the PMOS fingers gated by VBP) at 0.6 of
its drawn width in a copy of the extracted netlist, so a logic 1 is about 0.6 I, below 0.7 I.
Check that must fail: the stated swing (char/si/levels.py) of the truth-table bench at ss,
tests/test_si_logic.py test_resized_mirror_misses_the_swing.

    python si_inv_f1_m3_small.py SRC.spice DST.spice   (prints the number of fingers resized)"""
import re
import sys
from pathlib import Path

src, dst = sys.argv[1:3]
out, n = [], 0
for ln in Path(src).read_text().splitlines():
    f = ln.split()
    if f and f[0].upper().startswith("X") and "sg13_lv_pmos" in ln and f[2] == "VBP":
        ln = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * 0.6:g}u", ln)
        n += 1
    out.append(ln)
if n == 0:
    sys.exit(f"{src}: no PMOS gated by VBP")
Path(dst).write_text("\n".join(out) + "\n")
print(n)
