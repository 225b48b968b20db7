"""Damaged copies of the TDC line (use case 2) for the planted-bug tests test_tdc_slice8_m2.py and
test_tdc_no_bias_diode.py: a patched copy of usecases/tdc/assemble.py builds the line in the test's
folder, the kit LVS (verify/lvs_batch.py, as make runs it) judges it, Magic extracts it
(verify/extract.py) and the product's usecases/tdc/tdc_sim.py benches it with generic options.
Every step runs once per test file (module fixtures); `Steps` keeps the CPU seconds of each."""
import json
import os
import resource
import subprocess
import time
from pathlib import Path

import planted

ROOT = planted.ROOT
BUILD = ROOT / "build"
PY = str(planted.PY)
ENV = dict(os.environ, PDK="ihp-sg13g2")
# the library cells of a slice (usecases/tdc/tdc.mk TDC_CELLS)
TDC_CELLS = ["si_inv_f1", "si_inv_f3", "si_nor2_f1", "si_latch_rs", "si_iv", "si_vi", "si_bias"]


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class Steps:
    """Runs the steps of one damaged copy, each a command that must succeed; records
    (step, CPU s of its processes, wall s)."""

    def __init__(self):
        self.times = []

    def run(self, step, cmd, cwd=None):
        c0, w0 = cpu_s(), time.time()
        r = subprocess.run([str(x) for x in cmd], capture_output=True, text=True, env=ENV, cwd=cwd)
        self.times.append((step, cpu_s() - c0, time.time() - w0))
        assert r.returncode == 0, f"{step}: exit {r.returncode}\n{r.stdout[-3000:]}{r.stderr[-3000:]}"
        return r.stdout

    def table(self):
        rows = [f"  {s:<12} {c:7.1f} CPU-s {w:7.1f} s" for s, c, w in self.times]
        return "\n".join(rows + [f"  {'total':<12} {sum(c for _, c, _ in self.times):7.1f} CPU-s "
                                 f"{sum(w for _, _, w in self.times):7.1f} s"])


def assemble(steps, tree, out, cells, cdl_dir):
    """the patched copy tree/usecases/tdc/assemble.py: the line into out/."""
    steps.run("assemble", [PY, tree / "usecases/tdc/assemble.py", "--cells", cells, "--cdl-dir", cdl_dir, "--out", out])
    return out / "si_tdc_line.gds"


def lvs(steps, layout, work):
    """make's kit LVS (verify/lvs_batch.py) of the line alone; returns its log line."""
    log = work / "lvs_line"
    steps.run("kit LVS", [PY, ROOT / "verify/lvs_batch.py", "--logs", "--work", work / "batch",
                          "--cell", layout / "si_tdc_line.gds", layout / "si_tdc_line.cdl", "si_tdc_line", log])
    return Path(f"{log}.log").read_text().strip().splitlines()[-1]


def extract(steps, layout, top, cdl, out):
    """Magic's C extraction as tdc.mk runs it: out/top.spice."""
    steps.run(f"extract {top}", [PY, ROOT / "verify/extract.py", "--gds", layout / "si_tdc_line.gds", "--top", top,
                                 "--cdl", layout / cdl, "--out", out])
    return out / f"{top}.spice"


def bench(steps, line, start_slice, out, *options):
    """the product's tdc_sim.py on the extracted line and slice (the bench's start slice) at tt, one
    ngspice at a time; returns its results."""
    steps.run("tdc_sim", [PY, ROOT / "usecases/tdc/tdc_sim.py", "--ext", line, "--slice", start_slice, "--corners", "tt",
                          *options, "--out", out / "sim", "--json", out / "results.json", "--jobs", "1"])
    return json.loads((out / "results.json").read_text())


def product_results():
    """make's results.json of the real line (tdc_sim.py on build/tdc)."""
    p = BUILD / "tdc" / "results.json"
    assert p.is_file(), f"{p} missing: run make (target reports/tdc.md)"
    return json.loads(p.read_text())


def cells_of(gds, top="si_tdc_line"):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return {ly.cell(i).name for i in ly.cell(top).called_cells()}
