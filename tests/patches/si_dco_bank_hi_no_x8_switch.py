"""A deliberate test bug: si_dco_bank_hi with the devices gated by B3 (the x8 branch's switch)
removed from a copy of its extracted netlist, so codes 8..15 fall back to 0..7.
Check that must fail: the bank's monotonic current over the 16 codes at tt,
tests/test_si_analog.py test_bank_without_x8_switch_is_not_monotonic.

    python si_dco_bank_hi_no_x8_switch.py SRC.spice DST.spice   (prints the number of devices removed)"""
import sys
from pathlib import Path

src, dst = sys.argv[1:3]
kept, cut = [], 0
for ln in Path(src).read_text().splitlines():
    f = ln.split()
    if f and f[0].upper().startswith("X") and "sg13_lv_nmos" in ln and f[2] == "B3":
        cut += 1
        continue
    kept.append(ln)
if cut == 0:
    sys.exit(f"{src}: no NMOS gated by B3")
Path(dst).write_text("\n".join(kept) + "\n")
print(cut)
