#!/usr/bin/env python3
"""make bench: solve every cell afresh and print per-cell and whole-library time.

Exit 0 when every cell was solved (the times are printed, not judged). Exit 2, one line on
stderr, when the tool fails on a cell or leaves no stats, or on an internal error
(verify/vcommon.py cli)."""
import argparse
import json
import os
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)


def bench(a):
    print(f"{'cell':<14}{'sites':>6}{'solve s':>9}{'proof s':>9}{'wall s':>8}  width")
    t0 = time.time()
    slow = []
    with tempfile.TemporaryDirectory() as tmp:
        for c in a.cells:
            out = os.path.join(tmp, c)
            t = time.time()
            cell = f"{ROOT}/cells/{c}/{c}.cell"
            r = subprocess.run([a.tool, "--cell", cell, "--out", out, "--z3", a.z3], capture_output=True, text=True)
            wall = time.time() - t
            if r.returncode:
                raise vc.VerifyError(f"{cell}: {a.tool} failed (exit {r.returncode}): {r.stderr.strip()}")
            s = json.load(open(f"{out}/{c}.stats.json"))
            how = "fixed" if s["fixed_width"] else ("proven minimal" if s["proven_minimal"] else "NOT proven minimal")
            print(f"{c:<14}{s['sites']:>6}{float(s['solve_s']):>9.3f}{float(s['proof_s']):>9.3f}{wall:>8.3f}  {how}")
            if wall > 5:
                slow.append(c)
    print(f"whole library: {time.time() - t0:.2f} s for {len(a.cells)} cells")
    if slow:
        print("over the 5 s goal: " + ", ".join(slow))
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tool", required=True)
    ap.add_argument("--z3", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    return vc.cli("bench", a.tool, bench, a)


if __name__ == "__main__":
    sys.exit(main())
