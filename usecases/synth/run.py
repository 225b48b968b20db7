#!/usr/bin/env python3
"""Synthesized blocks on our library and on the kit's, one method for both.

For every design of DESIGNS (Verilog in tests/cases/synth/) and every library:
  ours: lib/lib/budrift_tt.lib (every row cell; cells marked dont_use in the
        Liberty -- fill, decap, tap -- and any SI slice excluded), our LEF
        (lib/lef/budrift.lef, SITE budrift_site), our GDS (build/cells);
  kit:  the kit's cells characterised by OUR benches (char/cmos/kitlib.py,
        built), the kit LEFs (SITE CoreSite), each used kit cell's GDS copied
        out of the kit GDS (build by kitlib.py);
Yosys maps the design (read_verilog -sv; synth; dfflibmap; abc; tie cells;
buffers for port-to-port wires), then OpenROAD places and routes it at the
same utilisation (pnr.tcl) and times it at tt with OpenRCX parasitics (SDC:
one 10 ns clock, virtual for a combinational block). Our routed block is
merged (usecases/block/merge.py), and checked by the kit's DRC (main + extra,
density off) and LVS (against the CDL derived from the Yosys netlist,
usecases/block/netlist.py). A sequential design on a library without a
flip-flop is not mapped: the flow says so in one line and records it.

Usage: run.py --out build/synth --kit-lib build/synth/kitlib/kit_bench_tt.lib
              --kit-gds-dir build/synth/kitlib [--jobs N]
Writes OUT/result.json. Exit 0 when every flow ran (the tests judge), 2 on a tool error.
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
import liberty  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_REF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell")
TECH_LEF = os.path.join(KIT_REF, "lef", "sg13g2_tech.lef")
RCX_RULES = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/IHP_rcx_patterns.rules")
CASES = os.path.join(ROOT, "tests", "cases", "synth")
OUR_LIB = os.path.join(ROOT, "lib", "lib", "budrift_tt.lib")
DESIGNS = {"therm2bin": "combinational", "counter4": "sequential"}
UTIL = 0.5
PERIOD_NS = 10.0
PY = sys.executable


class FlowError(Exception):
    pass


def sh(cmd, log, **kw):
    t = time.time()
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))   # abc hangs otherwise
    p = subprocess.run(cmd, capture_output=True, text=True, env=kw.pop("env", env), **kw)
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    return p, round(time.time() - t, 2)


# ---------------------------------------------------------------- libraries
def lib_cells(lib_path):
    """{cell: {"area", "dont_use", "pins": {pin: direction}, "functions": {pin: fn}, "ff": bool}}."""
    root = liberty.parse(open(lib_path).read())
    out = {}
    for c in root.groups[0].find("cell"):
        pins = {p.args[0]: p.attrs.get("direction", "").strip('"') for p in c.find("pin")}
        fns = {p.args[0]: p.attrs["function"].strip('"') for p in c.find("pin") if "function" in p.attrs}
        out[c.args[0]] = {"area": float(c.attrs["area"]), "dont_use": c.attrs.get("dont_use") == "true",
                          "pins": pins, "functions": fns, "ff": bool(c.find("ff"))}
    return out


def pick_cell(cells, want):
    """The smallest usable cell whose only output has function want ("1", "0",
    or "A" for a buffer): (name, input pin or None, output pin)."""
    best = None
    for n, c in cells.items():
        if c["dont_use"] or len(c["functions"]) != 1:
            continue
        (out, fn), = c["functions"].items()
        ins = [p for p, d in c["pins"].items() if d == "input"]
        ok = fn == want if want in ("0", "1") else (len(ins) == 1 and fn == ins[0])
        if ok and (best is None or c["area"] < cells[best[0]]["area"]):
            best = (n, ins[0] if ins else None, out)
    if best is None:
        raise FlowError(f"no usable cell with function {want!r}")
    return best


def library(name, kit_lib, kit_gds_dir, build, our_lib=OUR_LIB):
    """Inputs of one library's flow (ours from the Liberty our_lib)."""
    if name == "ours":
        lib = our_lib
        cells = lib_cells(lib)
        return dict(name="ours", lib=lib, cells=cells, lefs=[os.path.join(ROOT, "lib", "lef", "budrift.lef")],
                    site="budrift_site", rail_w=0.29, tap="tap",
                    fill=sorted((c for c in cells if cells[c]["functions"] == {} and c.startswith("fill")),
                                key=lambda c: -cells[c]["area"]),
                    dont_use=["si_*"] + sorted(c for c in cells if cells[c]["dont_use"]),
                    gds=lambda m: os.path.join(build, "cells", m, f"{m}.gds"))
    cells = lib_cells(kit_lib)
    return dict(name="kit", lib=kit_lib, cells=cells, lefs=[os.path.join(KIT_REF, "lef", "sg13g2_stdcell.lef")],
                site="CoreSite", rail_w=0.44, tap="",
                fill=["sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"],
                dont_use=sorted(c for c in cells if cells[c]["dont_use"]),
                gds=lambda m: kit_cell_gds(m, kit_gds_dir))


def kit_cell_gds(name, gds_dir):
    """The kit cell's own GDS (kitlib.py wrote the characterised ones; fill cells
    are copied out of the kit GDS here)."""
    path = os.path.join(gds_dir, name, f"{name}.gds")
    if not os.path.exists(path):
        import klayout.db as kdb
        src = kdb.Layout()
        src.read(os.path.join(KIT_REF, "gds", "sg13g2_stdcell.gds"))
        if src.cell(name) is None:
            raise FlowError(f"no cell {name} in the kit GDS")
        out = kdb.Layout()
        out.dbu = src.dbu
        out.create_cell(name).copy_tree(src.cell(name))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        out.write(path + ".tmp.gds")
        os.replace(path + ".tmp.gds", path)
    return path


# ---------------------------------------------------------------- Yosys
def yosys_script(design, lib, out_v, stat_json):
    tie_hi, tie_lo = pick_cell(lib["cells"], "1"), pick_cell(lib["cells"], "0")
    buf = pick_cell(lib["cells"], "A")
    du = " ".join(f"-dont_use {d}" for d in lib["dont_use"])
    return "\n".join([
        f"read_verilog -sv {os.path.join(CASES, design + '.v')}",
        f"synth -flatten -top {design}",
        f"dfflibmap -liberty {lib['lib']} {du}",
        f"abc -liberty {lib['lib']} {du}",
        "opt_clean -purge",
        "setundef -zero",
        f"hilomap -singleton -hicell {tie_hi[0]} {tie_hi[2]} -locell {tie_lo[0]} {tie_lo[2]}",
        f"insbuf -buf {buf[0]} {buf[1]} {buf[2]}",
        "opt_clean -purge",
        "rename -wire -suffix _w t:*" if False else "autoname",
        f"tee -o {stat_json} stat -json -liberty {lib['lib']}",
        f"write_verilog -noattr -noexpr -nohex -nodec {out_v}",
    ]) + "\n"


def synthesize(design, lib, out):
    """Yosys on one library; (netlist, stat dict) or raises FlowError."""
    os.makedirs(out, exist_ok=True)
    v, st = os.path.join(out, f"{design}.v"), os.path.join(out, "stat.json")
    ys = os.path.join(out, "synth.ys")
    with open(ys, "w") as f:
        f.write(yosys_script(design, lib, v, st))
    p, secs = sh(["yosys", "-q", "-s", ys], os.path.join(out, "yosys.log"))
    if p.returncode:
        raise FlowError(f"yosys failed on {design} / {lib['name']}: {p.stderr.strip()[-300:]}")
    text = re.sub(r"\\(\S+)", lambda m: re.sub(r"\W", "_", m.group(1)), open(v).read())   # plain names
    with open(v, "w") as f:
        f.write(text)
    stat = json.load(open(st))
    mod = stat["modules"][f"\\{design}"] if f"\\{design}" in stat["modules"] else stat["design"]
    unmapped = [c for c in mod.get("num_cells_by_type", {}) if c.startswith("$")]
    if unmapped:
        raise FlowError(f"{design} / {lib['name']}: unmapped cells {unmapped}")
    return v, {"area": mod["area"], "cells": mod["num_cells"], "by_type": mod["num_cells_by_type"], "secs": secs}


# ---------------------------------------------------------------- OpenROAD
def sdc(design, out):
    text = open(os.path.join(CASES, design + ".v")).read()
    clk = "clk" if re.search(r"\binput\b[^;]*\bclk\b", text) else None
    lines = [f"create_clock -name clk -period {PERIOD_NS} " + (f"[get_ports {clk}]" if clk else ""),
             "set ins [all_inputs -no_clocks]",
             "set_input_delay 0 -clock clk $ins", "set_input_transition 0.1 $ins",
             "set_output_delay 0 -clock clk [all_outputs]", "set_load 0.005 [all_outputs]"]
    path = os.path.join(out, "block.sdc")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def place_route(design, lib, netlist, out):
    env = dict(os.environ, SYN_TECH_LEF=TECH_LEF, SYN_LEFS=" ".join(map(os.path.abspath, lib["lefs"])), SYN_LIB=os.path.abspath(lib["lib"]),
               SYN_VERILOG=os.path.abspath(netlist), SYN_TOP=design, SYN_SITE=lib["site"], SYN_UTIL=str(UTIL),
               SYN_RAIL_W=str(lib["rail_w"]), SYN_TAP=lib["tap"], SYN_FILL=" ".join(lib["fill"]),
               SYN_SDC=os.path.abspath(sdc(design, out)), SYN_RCX_RULES=RCX_RULES, SYN_OUT=os.path.abspath(out))
    p, secs = sh(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(HERE, "pnr.tcl")],
                 os.path.join(out, "flow.log"), env=env, cwd=out)
    log = open(os.path.join(out, "flow.log")).read()
    if "FLOW DONE" not in log:
        raise FlowError(f"openroad failed on {design} / {lib['name']}: see {out}/flow.log")
    viol = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    wl = re.findall(r"^Total wire length = ([\d.]+) um", log, re.M)
    slack = re.findall(r"^worst slack(?: max)? (-?[\d.]+)", log, re.M)
    m = {}
    insts = []
    for line in open(os.path.join(out, "metrics.txt")):
        k, *v = line.split()
        if k == "inst":
            insts.append(v)
        else:
            m[k] = float(v[0])
    return {"drt_violations": int(viol[-1]) if viol else None, "wirelength_um": float(wl[-1]) if wl else None,
            "worst_slack_ns": float(slack[-1]) if slack else None,
            "worst_delay_ns": PERIOD_NS - float(slack[-1]) if slack else None,
            "instances": len(insts), "masters": sorted({i[1] for i in insts}), "secs": secs, **m}


# ---------------------------------------------------------------- checks (ours)
def merge_check(design, lib, netlist, out):
    """Merged GDS, kit DRC and LVS of a routed block (the block use case's scripts)."""
    block = os.path.join(ROOT, "usecases", "block")
    gds, cdl = os.path.join(out, f"{design}.gds"), os.path.join(out, f"{design}.cdl")
    dfile = os.path.join(out, "block.def")
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", open(dfile).read(), re.S | re.M).group(1)
    masters = sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", comps, re.M)))
    p, _ = sh([PY, os.path.join(block, "merge.py"), "--def", dfile, "--tech-lef", TECH_LEF, "--lef", *lib["lefs"][:1],
               "--top", design, "--out", gds] + [lib["gds"](m) for m in masters], os.path.join(out, "merge.log"))
    if p.returncode:
        raise FlowError(f"merge failed on {design} / {lib['name']}: {p.stdout}{p.stderr}")
    res = {"gds": gds}
    if lib["name"] != "ours":
        return res
    p, _ = sh([PY, os.path.join(block, "netlist.py"), "--verilog", netlist, "--def", dfile,
               "--cells-dir", os.path.join(ROOT, "cells"), "--out", cdl], os.path.join(out, "netlist.log"))
    if p.returncode:
        raise FlowError(f"netlist failed on {design}: {p.stdout}{p.stderr}")
    drc_dir, lvs_dir = os.path.join(out, "drc"), os.path.join(out, "lvs")
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(sh, [PY, os.path.join(ROOT, "verify", "drc.py"), "--gds", gds, "--top", design, "--out", drc_dir],
                       os.path.join(out, "drc.log"))
        fl = ex.submit(sh, [PY, os.path.join(ROOT, "verify", "lvs.py"), "--gds", gds, "--cdl", cdl, "--top", design,
                            "--out", lvs_dir], os.path.join(out, "lvs.log"))
        (pd, _), (pl, _) = fd.result(), fl.result()
    res["drc_rc"], res["lvs_rc"] = pd.returncode, pl.returncode
    for what, q, log in (("drc.py", pd, "drc.log"), ("lvs.py", pl, "lvs.log")):
        if q.returncode not in (0, 1):  # 0 clean, 1 violations: a verdict; 2 (or a signal): no result of this run
            raise FlowError(f"{os.path.join(out, log)}: {what} failed on {design} (exit {q.returncode}): "
                            f"{q.stderr.strip()}")
    res["drc"] = json.load(open(os.path.join(drc_dir, "drc.json")))
    res["lvs"] = {k: v for k, v in json.load(open(os.path.join(lvs_dir, "lvs.json"))).items() if k != "circuits"}
    return res


def one_flow(design, lib, build, out):
    """Synthesis, place and route, timing (and for ours the checks) of one pair."""
    r = {"design": design, "kind": DESIGNS[design], "library": lib["name"]}
    if DESIGNS[design] == "sequential" and not any(c["ff"] for c in lib["cells"].values()):
        r["status"] = "no flip-flop in the library"
        print(f"synth: {design} on {lib['name']}: no flip-flop in the library "
              f"({os.path.basename(lib['lib'])} has no cell with an ff group)")
        return r
    netlist, r["synth"] = synthesize(design, lib, out)
    r["pnr"] = place_route(design, lib, netlist, out)
    r.update(merge_check(design, lib, netlist, out))
    r["status"] = "routed"
    return r


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--kit-lib", required=True)
    ap.add_argument("--kit-gds-dir", required=True)
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()
    try:
        libs = [library(n, a.kit_lib, a.kit_gds_dir, a.build) for n in ("ours", "kit")]
        jobs = [(d, lib, os.path.join(a.out, d, lib["name"])) for d in DESIGNS for lib in libs]
        with ThreadPoolExecutor(a.jobs) as ex:
            futs = [ex.submit(one_flow, d, lib, a.build, o) for d, lib, o in jobs]
            runs = [f.result() for f in futs]
    except FlowError as e:
        print(f"synth: error: {e}", file=sys.stderr)
        return 2
    res = {"util": UTIL, "period_ns": PERIOD_NS, "runs": runs}
    tmp = os.path.join(a.out, "result.json.tmp")
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1)
    os.replace(tmp, os.path.join(a.out, "result.json"))
    for r in runs:
        print(f"synth: {r['design']} on {r['library']}: {r['status']}"
              + (f", area {r['synth']['area']:.1f} um2, {r['synth']['cells']} cells, DRT {r['pnr']['drt_violations']}"
                 if r["status"] == "routed" else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
