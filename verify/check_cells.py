#!/usr/bin/env python3
"""Run every check on every cell, in parallel on all cores, with progress.

For each cell NAME (layout in build/cells/NAME/NAME.gds, CDL in cells/NAME):
  build/verify/NAME/drc/drc.json        kit DRC, main + extra, density off (the
                                        cells and their arrays checked together in
                                        a few batched kit runs, verify/drc_batch.py,
                                        build/verify/_drc_batch)
  build/verify/NAME/lvs/lvs.json        kit LVS against the CDL written as source (batched the
                                        same way, verify/lvs_batch.py,
                                        build/verify/_lvs_batch;
                                        cells without devices: the kit deck
                                        extracts no circuit, as for the kit's
                                        own fill; they are LVS-checked in the array)
  build/verify/NAME/array/...           the cell's tap row: 2 abutted rows, row 1
                                        mirrored (shared rails), each row
                                        tap | NAME | two neighbours | tap (row 1
                                        reversed: tap | n2 | n1 | NAME | tap), so
                                        NAME abuts a tap on each side and device
                                        cells on each side: DRC (LU.a/LU.b of a
                                        tapless cell are checked here) and LVS
A check is re-run only when its inputs are newer than its result.
Usage: check_cells.py --cells a,b,c [--jobs N] [--tap TAPCELL]
Exit 0 when every check ran (clean or not: the tests judge); 2, with one line on stderr, when
a check could not run (after its retry), an input cannot be read or on an internal error
(verify/vcommon.py cli).
"""
import argparse
import json
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = sys.executable
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402


def newer(target, *sources):
    if not os.path.exists(target):
        return True
    t = os.path.getmtime(target)
    return any(os.path.getmtime(s) > t for s in sources if os.path.exists(s))


def neighbours(cell, cells, with_devices):
    """Two other cells that have devices (an array of device-less cells gives
    the kit LVS nothing to compare), taken cyclically after the cell so that
    cells meet different neighbours across the library."""
    i = cells.index(cell)
    pick = [cells[(i + k) % len(cells)] for k in range(1, len(cells))]
    pick = [c for c in pick if c in with_devices]
    return (pick * 2)[:2]


def tap_row(cell, cells, with_devices, tap):
    """The row spec of a cell's array: between tap cells, with two device neighbours
    (they also give the LVS of a device-less cell something to compare)."""
    return [tap, cell] + neighbours(cell, cells, with_devices) + [tap]


def batch_job(check, part, k, n, build):
    """The job of one kit DRC or LVS run (verify/drc_batch.py, verify/lvs_batch.py) of the
    layouts `part`, [(cell, "alone" or "array")]: (label, their drc.json/lvs.json targets,
    sources, argv)."""
    cargs, targets, sources = [], [], []
    for c, kind in part:
        v = f"{build}/verify/{c}"
        if kind == "alone":
            gds, cdl, top, out = f"{build}/cells/{c}/{c}.gds", f"{ROOT}/cells/{c}/{c}.cdl", c, f"{v}/{check}"
        else:
            gds, cdl, top, out = (f"{v}/array/{c}_array.gds", f"{v}/array/{c}_array.cdl", f"{c}_array",
                                  f"{v}/array/{check}")
        cargs += ["--cell", gds] + ([cdl] if check == "lvs" else []) + [top, out]
        targets.append(f"{out}/{check}.json")
        sources += [gds] + ([cdl] if check == "lvs" else [])
    label = f"{check} batch {k + 1}/{n} ({len(part)} layouts: {','.join(c if kd == 'alone' else c + '_array' for c, kd in part)})"
    return (label, targets, sources, [PY, f"{ROOT}/verify/{check}_batch.py", "--work",
                                      f"{build}/verify/_{check}_batch/{k + 1}of{n}"] + cargs)


def check_all(a):
    cells = a.cells.split(",")
    if a.tap not in cells:
        raise vc.VerifyError(f"--cells: the tap cell '{a.tap}' is not among the cells")
    build = os.path.join(ROOT, "build")
    jobs = []  # (label, target, sources, argv)
    with_devices = [c for c in cells
                    if json.load(open(f"{build}/cells/{c}/{c}.stats.json"))["devices"]]
    for c in cells:
        gds = f"{build}/cells/{c}/{c}.gds"
        v = f"{build}/verify/{c}"
        lef = f"{build}/cells/{c}/{c}.lef"
        jobs.append((f"pin-access {c}", f"{v}/pin_access.json", [gds, lef],
                     [PY, f"{ROOT}/verify/pin_access.py", "--gds", gds, "--lef", lef, "--top", c,
                      "--out", f"{v}/pin_access.json"]))
        row = tap_row(c, cells, with_devices, a.tap)
        agds = f"{v}/array/{c}_array.gds"
        srcs = [f"{build}/cells/{x}/{x}.gds" for x in row] + [f"{ROOT}/cells/{x}/{x}.cdl" for x in row]
        jobs.append((f"array {c}", agds, srcs,
                     [PY, f"{ROOT}/verify/abut_array.py", "--gds-dir", f"{build}/cells", "--cells", ",".join(row),
                      "--row1", "reverse", "--out", agds, "--top", f"{c}_array", "--cdl-dir", f"{ROOT}/cells"]))
    # kit DRC and LVS once the arrays exist (second wave): the cells alone and their arrays
    # together in a few batched kit runs, one DRC and one LVS run per two workers
    # (verify/drc_batch.py, verify/lvs_batch.py: one run checks many layouts, GAP apart;
    # ~15 CPU-s of a small cell's DRC run and ~4 CPU-s of its LVS run are the decks'
    # start-up, not its geometry). LVS alone: the cells with devices (see the docstring).
    n = max(1, a.jobs // 2)
    wave2 = []
    for check, alone in (("drc", cells), ("lvs", with_devices)):
        layouts = [(c, "alone") for c in alone] + [(c, "array") for c in cells]
        wave2 += [batch_job(check, layouts[k::n], k, n, build) for k in range(n) if layouts[k::n]]
    lock = threading.Lock()
    done = [0]
    errors = []
    t0 = time.time()

    again = []

    def run(job, total, retry=False):
        label, target, sources, argv = job
        # the checking script itself (and the helpers it imports) is a source too: a
        # changed check re-runs on the cells it has already judged
        sources = list(sources) + [argv[1], f"{ROOT}/verify/vcommon.py"]
        targets = target if isinstance(target, list) else [target]
        if not any(newer(t, *sources) for t in targets):
            with lock:
                done[0] += 1
            return
        for t in targets:
            os.makedirs(os.path.dirname(t), exist_ok=True)
        r = subprocess.run(argv, capture_output=True, text=True)
        if r.returncode not in (0, 1) and not retry:
            # the kit's KLayout run sometimes dies when many run at once: such a
            # job is run again alone after the wave; a result is never repeated
            with lock:
                done[0] += 1
                again.append(job)
                print(f"[{done[0]}/{total}] {label}: tool error, will run again alone", flush=True)
            return
        last = (r.stdout.strip().splitlines() or r.stderr.strip().splitlines() or [""])[-1]
        with lock:
            done[0] += 1
            print(f"[{done[0]}/{total}] {time.time() - t0:6.1f}s {label}: {last}", flush=True)
            if r.returncode not in (0, 1):
                errors.append(f"{label}: {r.stderr.strip()}")

    for wave in (jobs, wave2):
        done[0] = 0
        again.clear()
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            list(ex.map(lambda j: run(j, len(wave)), wave))
        for j in list(again):
            done[0] = 0
            run(j, 1, retry=True)
    if errors:
        raise vc.VerifyError(f"{len(errors)} check(s) could not run: " + "; ".join(errors))
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--tap", default="tap", help="the tap cell that bounds every array row")
    a = ap.parse_args()
    return vc.cli("check_cells", os.path.join(ROOT, "build"), check_all, a)


if __name__ == "__main__":
    sys.exit(main())
