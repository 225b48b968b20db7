#!/usr/bin/env python3
"""Budrift demo block, end to end: our LEF for the block's cells, the
OpenROAD Tcl flow (flow.tcl), the Metal1 access check (access.py), OpenSTA at
every Liberty corner (sta.py), the GDS merge (merge.py), the block CDL
(netlist.py), then the kit DRC (main + extra, density off) and LVS
(verify/drc.py, verify/lvs.py, run in parallel).
Writes OUT/result.json with every number the report and the test read.

Usage: run.py --tool build/tool/budrift --out build/block [--cells-dir build/cells] [--route-only]
Exit 0 when the flow ran (whatever the verdicts: the test judges them). Exit 2, one line on
stderr and no result.json, on a tool error (a step that stops: the tool's site LEF, access.py,
sta.py, merge.py, netlist.py, the kit DRC or LVS runner with no verdict), an input it cannot
read or an internal error (verify/vcommon.py cli).
"""
import argparse
import collections
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
TECH_LEF = f"{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
VERILOG = os.path.join(HERE, "budrift_block.v")
LIB_DIR = os.path.join(ROOT, "lib", "lib")
# placement and routing see the tt models; OpenSTA (sta.py) times every corner
LIBS = [os.path.join(LIB_DIR, f) for f in ("budrift_tt.lib", "budrift_si_tt.lib", "budrift_pfd_tt.lib")]
RCX_RULES = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/IHP_rcx_patterns.rules")
# row cells the flow adds (taps, fill) besides the Verilog's masters
PHYSICAL = ["tap", "fill_1", "fill_2", "fill_4"]
PY = sys.executable
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)


def verilog_top():
    m = re.search(r"^\s*module\s+(\w+)", re.sub(r"//.*", "", open(VERILOG).read()), re.M)
    return m.group(1)


TOP = verilog_top()


def masters():
    text = re.sub(r"//.*", "", open(VERILOG).read())
    found = re.findall(r"^\s*(\w+)\s+u_\w+\s*\(", text, re.M)
    return sorted(set(found) | set(PHYSICAL))


def sh(cmd, log=None, **kw):
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, **kw)
    if log:
        with open(log, "w") as f:
            f.write(p.stdout + p.stderr)
    return p, round(time.time() - t, 2)


def write_lef(tool, out, cells_dir):
    site = os.path.join(out, "site.lef")
    p, _ = sh([tool, "--site-lef", site])
    if p.returncode:
        raise vc.VerifyError(f"{tool} --site-lef failed: {p.stderr.strip()}")
    parts = ['VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n',
             open(site).read()]
    for c in masters():
        parts.append("\n" + open(os.path.join(cells_dir, c, f"{c}.lef")).read())
    parts.append("\nEND LIBRARY\n")
    lef = os.path.join(out, "cells.lef")
    with open(lef, "w") as f:
        f.write("".join(parts))
    return lef


def openroad(lef, out):
    env = dict(os.environ, BLK_TECH_LEF=TECH_LEF, BLK_LEF=os.path.abspath(lef), BLK_LIBS=" ".join(LIBS),
               BLK_VERILOG=VERILOG, BLK_TOP=TOP, BLK_RCX_RULES=RCX_RULES, BLK_OUT=os.path.abspath(out))
    return sh(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(HERE, "flow.tcl")],
              log=os.path.join(out, "flow.log"), env=env, cwd=out)


def parse_flow(out):
    log = open(os.path.join(out, "flow.log")).read()
    viol = [int(v) for v in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)]
    noap = {k: int(v) for k, v in re.findall(r"^#(\w*NoAp\w*)\s*=\s*(\d+)", log, re.M)}
    wl = re.findall(r"^Total wire length = ([\d.]+) um", log, re.M)
    metrics = {}
    for line in open(os.path.join(out, "metrics.txt")):
        k, *v = line.split()
        if k != "inst":
            metrics[k] = float(v[0])
    insts = [line.split()[1:] for line in open(os.path.join(out, "metrics.txt")) if line.startswith("inst ")]
    rpt = os.path.join(out, "drt.rpt")
    rpt_items = len(re.findall(r"^violation type", open(rpt).read(), re.M)) if os.path.exists(rpt) else None
    return {
        "done": "FLOW DONE" in log,
        "errors": re.findall(r"^\[ERROR [^\n]*|^Error: [^\n]*", log, re.M),
        "drt_violations_per_iter": viol,
        "drt_violations": viol[-1] if viol else None,
        "drt_rpt_items": rpt_items,
        "noap": noap,
        "drt0419": re.findall(r"DRT-0419\][^\n]*", log),
        "drt0418": re.findall(r"DRT-0418\][^\n]*", log),
        "drt0073": re.findall(r"DRT-0073\][^\n]*", log),
        "warnings": dict(collections.Counter(re.findall(r"^\[WARNING (\w+-\d+)\]", log, re.M))),
        "wirelength_um": float(wl[-1]) if wl else None,
        "metrics": metrics,
        "instances": [{"name": n, "master": m, "class": c, "area": float(a), "status": s} for n, m, c, a, s in insts],
    }


def write_result(out, res):
    """OUT/result.json, whole or not at all."""
    tmp = os.path.join(out, "result.json.tmp")
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1)
    os.replace(tmp, os.path.join(out, "result.json"))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tool", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells-dir", default=os.path.join(ROOT, "build", "cells"),
                    help="the built cells (NAME/NAME.lef, NAME.gds) the block's LEF and GDS are made of")
    ap.add_argument("--route-only", action="store_true", help="stop after OpenROAD and the access check")
    a = ap.parse_args()
    return vc.cli("run", a.out, flow, a)


def flow(a):
    os.makedirs(a.out, exist_ok=True)
    for f in ("result.json", "access.json"):      # OUT is not cleared: no earlier run's result is
        if os.path.exists(os.path.join(a.out, f)):  # left to read as this one's, by us or by make
            os.unlink(os.path.join(a.out, f))
    res = {"top": TOP, "times_s": {}}
    lef = write_lef(a.tool, a.out, a.cells_dir)
    p, res["times_s"]["openroad"] = openroad(lef, a.out)
    res["openroad_rc"] = p.returncode
    res["flow"] = parse_flow(a.out) if os.path.exists(os.path.join(a.out, "metrics.txt")) else {"done": False}
    if res["flow"].get("done"):
        acc = os.path.join(a.out, "access.json")
        p, _ = sh([PY, os.path.join(HERE, "access.py"), "--def", os.path.join(a.out, "block.def"),
                   "--lef", lef, "--tech-lef", TECH_LEF, "--out", acc])
        if p.returncode not in (0, 1):  # 0 on grid, 1 off grid: a verdict; else none
            raise vc.VerifyError(f"{acc}: access.py failed (exit {p.returncode}): {p.stderr.strip()}")
        res["access"] = json.load(open(acc))
        res["access"]["stdout"] = p.stdout
    if a.route_only or not res["flow"].get("done"):
        write_result(a.out, res)
        return 0
    p, res["times_s"]["sta"] = sh([PY, os.path.join(HERE, "sta.py"), "--netlist", os.path.join(a.out, "block_final.v"),
                                   "--spef", os.path.join(a.out, "block.spef"), "--sdc", os.path.join(HERE, "block.sdc"),
                                   "--top", TOP, "--lib-dir", LIB_DIR, "--out", os.path.join(a.out, "sta.json")])
    if p.returncode not in (0, 1):      # 0/1: sta.py's verdict; 2 (or a signal): no timing
        raise vc.VerifyError(f"sta.py failed (exit {p.returncode}): {p.stderr.strip()}")
    res["sta_rc"] = p.returncode
    res["sta"] = {c: {k: v for k, v in r.items() if k != "report"}
                  for c, r in json.load(open(os.path.join(a.out, "sta.json")))["corners"].items()}
    gds = os.path.join(a.out, f"{TOP}.gds")
    cdl = os.path.join(a.out, f"{TOP}.cdl")
    cell_gds = [os.path.join(a.cells_dir, c, f"{c}.gds") for c in masters()]
    p, res["times_s"]["merge"] = sh([PY, os.path.join(HERE, "merge.py"), "--def", os.path.join(a.out, "block.def"),
                                     "--tech-lef", TECH_LEF, "--lef", lef, "--top", TOP, "--out", gds] + cell_gds)
    if p.returncode:
        raise vc.VerifyError(f"{gds}: merge.py failed (exit {p.returncode}): {p.stdout}{p.stderr}")
    patches = re.search(r"(\d+) min-area patches \((\d+) islands left unpatched\)", p.stdout)
    res["min_area_patches"], res["min_area_unpatched"] = int(patches.group(1)), int(patches.group(2))
    p, _ = sh([PY, os.path.join(HERE, "netlist.py"), "--verilog", VERILOG, "--def", os.path.join(a.out, "block.def"),
               "--cells-dir", os.path.join(ROOT, "cells"), "--out", cdl])
    if p.returncode:
        raise vc.VerifyError(f"{cdl}: netlist.py failed (exit {p.returncode}): {p.stdout}{p.stderr}")
    drc_dir, lvs_dir = os.path.join(a.out, "drc"), os.path.join(a.out, "lvs")
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(sh, [PY, os.path.join(ROOT, "verify", "drc.py"), "--gds", gds, "--top", TOP, "--out", drc_dir],
                       os.path.join(a.out, "drc.log"))
        fl = ex.submit(sh, [PY, os.path.join(ROOT, "verify", "lvs.py"), "--gds", gds, "--cdl", cdl, "--top", TOP,
                            "--out", lvs_dir], os.path.join(a.out, "lvs.log"))
        (pd, res["times_s"]["drc"]), (pl, res["times_s"]["lvs"]) = fd.result(), fl.result()
    res["drc_rc"], res["lvs_rc"] = pd.returncode, pl.returncode
    for what, q, log in (("drc.py", pd, "drc.log"), ("lvs.py", pl, "lvs.log")):
        if q.returncode not in (0, 1):  # 0 clean, 1 violations: a verdict; 2 (or a signal): its json is not this run's
            raise vc.VerifyError(f"{os.path.join(a.out, log)}: {what} failed (exit {q.returncode}): "
                                 f"{q.stderr.strip()}")
    res["drc"] = json.load(open(os.path.join(drc_dir, "drc.json"))) if os.path.exists(os.path.join(drc_dir, "drc.json")) else None
    res["lvs"] = json.load(open(os.path.join(lvs_dir, "lvs.json"))) if os.path.exists(os.path.join(lvs_dir, "lvs.json")) else None
    if res["lvs"]:
        res["lvs"].pop("circuits", None)
    res["gds"], res["cdl"] = gds, cdl
    write_result(a.out, res)
    print(f"block {TOP}: DRT violations {res['flow']['drt_violations']}, NoAp {res['flow']['noap']}, "
          f"DRC {'clean' if res['drc_rc'] == 0 else 'FAIL'}, LVS {'match' if res['lvs_rc'] == 0 else 'FAIL'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
