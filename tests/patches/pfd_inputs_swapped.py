# A deliberate test bug: the PFD's inputs A and B exchanged in a copy of the built pfd.gds (the pin
# texts A and B trade places on their Metal3 channel runs, so the net labelled A clocks the DN
# flip-flop and B the UP one; no shape moves). Kit LVS of the copy against the pfd CDL must be a
# mismatch, and its extraction must fail the sequence check (tests/test_pfd.py).
#     python pfd_inputs_swapped.py IN.gds OUT.gds
"""The A/B-swapped copy of the PFD. Each signal pin of the pfd is its net's own Metal3 channel run
with the pin's text on it (30/25); assembling the pfd with A and B exchanged in its netlist
gave the same shapes with these two texts exchanged, which is what this writes."""
import sys

import klayout.db as kdb

src, dst = sys.argv[1:3]
P, Q = "A", "B"
ly = kdb.Layout()
ly.read(src)
top = ly.cell("pfd")
assert top is not None, f"{src}: no cell pfd"
texts = {}
for li in ly.layer_indexes():
    for s in top.shapes(li).each(kdb.Shapes.STexts):
        if s.text_string in (P, Q):
            texts.setdefault(s.text_string, []).append((ly.get_info(li), s))
assert sorted(texts) == [P, Q] and all(len(v) == 1 for v in texts.values()), \
    f"{src}: pfd has not one text each of {P} and {Q}: {texts}"
(lp, sp), (lq, sq) = texts[P][0], texts[Q][0]
assert lp.layer == lq.layer == 30 and lp.datatype == lq.datatype == 25, (lp, lq)
sp.text_string, sq.text_string = Q, P
ly.write(dst)
print(f"pfd: text {P} at ({sp.text.x}, {sp.text.y}) now {Q}, text {Q} at ({sq.text.x}, {sq.text.y}) now {P}")
