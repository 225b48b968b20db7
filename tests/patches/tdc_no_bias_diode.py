# A deliberate test bug, the second half of tdc_no_bias_diode.diff: the extracted TDC line whose slices
# have no bias diode gets ONE si_bias on VBP, the only diode of the line, which the bench feeds with I0
# (tdc_sim.py --iref 20); VBP is one node in the C-only extraction, so where the diode sits on it does not matter.
# With it the slice-delay spread check (every slice delay within +-10 % of their mean at tt) must fail.
# python tdc_no_bias_diode.py LINE.spice OUT.spice SI_BIAS.spice  (the extracted library si_bias)
import re
import sys
from pathlib import Path

src, dst, bias = (Path(p) for p in sys.argv[1:4])
text, cell = src.read_text(), bias.read_text()
m = re.search(r"^\.subckt si_tdc_line (.*)$.*?^(\.ends)", text, re.S | re.M | re.I)
assert m, f"{src}: no .subckt si_tdc_line"
assert {"VBP", "VDD", "VSS"} <= set(m.group(1).upper().split()), f"{src}: si_tdc_line has no VBP/VDD/VSS pins"
assert re.search(r"^\.subckt si_bias VBP VDD VSS\b", cell, re.M | re.I), f"{bias}: no .subckt si_bias VBP VDD VSS"
assert not re.search(r"^\.subckt si_bias\b", text, re.M | re.I), f"{src}: already holds si_bias"
i = m.start(2)
dst.write_text(text[:i] + "XBIAS_END VBP VDD VSS si_bias\n" + text[i:] + "\n" + cell)
print(f"{dst}: one si_bias on VBP at the end of si_tdc_line")
