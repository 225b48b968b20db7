#!/usr/bin/env python3
"""Deliberate test bug: si_inv_f1's IN pin moved half a Metal1 pitch up, off its Metal1 track,
in a copy of the cell's built LEF (the GDS is not touched). The routed block's access check
(usecases/block/access.py; tests/test_block.py::test_pin_moved_off_grid_is_caught_in_the_routed_block)
must find every si_inv_f1 IN entered off grid, or not entered at all (NoAp).

Usage: si_inv_f1_in_off_grid.py IN.lef OUT.lef   (PDK_ROOT set: the pitch is the kit tech LEF's)
The move is conftest.shift_lef_pin, the helper the cell-level pin tests use.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))   # tests/
from conftest import shift_lef_pin, tech_pitch_nm  # noqa: E402


def main(src, dst):
    dy = tech_pitch_nm("Metal1") // 2
    text = open(src).read()
    bad = shift_lef_pin(text, "si_inv_f1", "IN", 0, dy)
    if bad == text:
        sys.exit(f"{src}: si_inv_f1 IN has no RECT to move")
    with open(dst, "w") as f:
        f.write(bad)
    print(f"si_inv_f1 IN moved by (0, {dy}) nm")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
