#!/usr/bin/env python3
"""make bench: solve every cell afresh and print, per cell and for the whole library, z3's
resource count (`:rlimit-count`, the figure the solve goals bound: the same on every machine
and load) beside this run's CPU and wall seconds and the rate between count and CPU seconds.
The seconds are printed for people, never judged and never written into a committed file.

Exit 0 when every cell was solved (the cells over the goal's count are listed, not judged:
tests/test_library.py judges the row cells, OPEN.md lists the others). Exit 2, one line on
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

# The solve goals are in seconds of one core; they are judged as z3 counts at RATE, z3's
# resource units per CPU-second: the median rate of the row cells' runs on the chip machine,
# one cell at a time on an idle core (15 cells, 11.6-23.7 M units/s: b773eba's tool,
# `taskset -c 5 budrift` one cell after another). The rate column below repeats that
# measurement (count / CPU-s of the tool's z3 runs).
RATE = 17_000_000
GOAL_S = 10       # every cell solved and its width proven minimal (OPEN.md, "solve time")
ROW_GOAL_S = 5    # the row cells (tests/test_library.py)
GOAL_COUNT = GOAL_S * RATE
ROW_GOAL_COUNT = ROW_GOAL_S * RATE


def bench(a):
    print(f"{'cell':<16}{'sites':>6}{'solve M':>10}{'proof M':>10}{'total M':>10}{'CPU s':>8}{'wall s':>8}"
          f"{'M/s':>7}  width")
    t0 = time.time()
    total, over = 0, []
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
            count = int(s["solve_rlimit"]) + int(s["proof_rlimit"])
            cpu = float(s["solve_s"]) + float(s["proof_s"])
            total += count
            how = "fixed" if s["fixed_width"] else ("proven minimal" if s["proven_minimal"] else "NOT proven minimal")
            rate = f"{count / cpu / 1e6:7.1f}" if cpu > 0 else f"{'-':>7}"
            print(f"{c:<16}{s['sites']:>6}{int(s['solve_rlimit']) / 1e6:>10.2f}{int(s['proof_rlimit']) / 1e6:>10.2f}"
                  f"{count / 1e6:>10.2f}{cpu:>8.2f}{wall:>8.2f}{rate}  {how}")
            if count > GOAL_COUNT:
                over.append(c)
    print(f"whole library: z3 count {total / 1e6:.2f} M for {len(a.cells)} cells ({time.time() - t0:.1f} s wall)")
    if over:
        print(f"over the {GOAL_S} s goal ({GOAL_COUNT / 1e6:.0f} M at {RATE / 1e6:.0f} M/s): " + ", ".join(over))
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
