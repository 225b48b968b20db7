#!/usr/bin/env python3
"""Our CMOS row cells beside the kit's nearest cells, one bench for both.

    compare_kit.py --desc build/char_cmos/desc --work build/char_cmos/kit \
                   --md reports/compare_kit.md [--jobs N] [--cells inv_x1,...]

For every (our cell, kit cell) pair -- kit cell from our stats JSON -- it
  1. copies the kit cell out of sg13g2_stdcell.gds (klayout.db) and extracts
     it with verify/extract.py (Magic, C to every node, exactly as our cells),
     against that cell's .SUBCKT cut out of the kit CDL;
  2. runs the SAME ngspice bench (characterize.py header/edges/batch deck) on
     our extracted netlist and on the kit's extracted netlist at tt, at two
     (input slew, load) points of the kit's 7x7 indices: input rises then
     falls, one load on the output; one ngspice run per netlist for both
     points (one more for the leakage states);
  3. reads the kit's own Liberty (typ 1.20 V 25 C) at the same points.
Measured: delay 50-50 %, output transition 20-80 %, energy drawn from VDD per
output transition (mean of rise and fall, static part removed, load charge
included), internal energy as in Liberty (1/2 V (Q_VDD + Q_VSS) - 1/2 C V^2,
mean of rise and fall), leakage (mean over input states, .op), peak supply
current (max |i(VDD)| over both edges), input capacitance (Liberty of ours).

Exit 0 with the report written; exit 2, one line on stderr and no report, on an input it
cannot read, a tool run that fails or an internal error (verify/vcommon.py cli).
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import characterize as ch   # noqa: E402
import compare              # noqa: E402
import liberty              # noqa: E402
import mkdesc               # noqa: E402
import vcommon as vc        # noqa: E402  (the checkers' exit policy; characterize put verify/ on the path)

KIT_REF = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
POINTS = [(1, 1), (3, 3)]          # (slew index, load index) into the kit 7x7
CORNER = "tt"
LOGIC = ("inv_x1", "inv_x2", "inv_x4", "inv_x8", "buf_x1", "buf_x2", "buf_x4", "buf_x8")


def kit_path(*p):
    return os.path.join(ch.pdk_root(), KIT_REF, *p)


def kit_lef_size(name):
    with open(kit_path("lef", "sg13g2_stdcell.lef")) as f:
        text = f.read()
    m = re.search(r"MACRO %s\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(name), text, re.S)
    return float(m.group(1)), float(m.group(2))


def kit_cdl(name):
    with open(kit_path("cdl", "sg13g2_stdcell.cdl")) as f:
        lines = f.read().splitlines()
    out, on = [], False
    for ln in lines:
        if re.match(r"\.SUBCKT\s+%s\s" % re.escape(name), ln, re.I):
            on = True
        if on:
            out.append(ln)
            if ln.upper().startswith(".ENDS"):
                break
    if not out:
        raise ch.CharError(f"kit CDL has no {name}")
    return "\n".join(out) + "\n"


def extract_kit(name, work, py):
    """GDS of one kit cell -> Magic-extracted netlist; returns its path."""
    import klayout.db as db
    d = os.path.join(work, name)
    os.makedirs(d, exist_ok=True)
    gds, cdl = os.path.join(d, name + ".gds"), os.path.join(d, name + ".cdl")
    src = db.Layout()
    src.read(kit_path("gds", "sg13g2_stdcell.gds"))
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(src.cell(name))
    out.write(gds)
    with open(cdl, "w") as f:
        f.write(kit_cdl(name))
    p = subprocess.run([py, os.path.join(ROOT, "verify", "extract.py"), "--gds", gds,
                        "--top", name, "--cdl", cdl, "--out", os.path.join(d, "ext")],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise ch.CharError(f"extracting {name}: {p.stderr.strip()}")
    return os.path.abspath(os.path.join(d, "ext", name + ".spice"))


def kit_desc(ours, name, netlist, work):
    w, h = kit_lef_size(name)
    pins = {}
    m = re.search(r"\*\.PININFO(.*)", kit_cdl(name))
    for tok in m.group(1).split():
        p, k = tok.split(":")
        pins[p] = {"I": "input", "O": "output"}.get(k, "power" if p == "VDD" else "ground")
    outs = [p for p, k in pins.items() if k == "output"]
    (fn,) = ours["functions"].values()
    d = {"cell": name, "netlist": netlist, "area": round(w * h, 6), "width_um": w,
         "height_um": h, "pins": pins, "functions": {outs[0]: fn}}
    path = os.path.join(work, name, name + ".json")
    with open(path, "w") as f:
        json.dump(d, f, indent=1)
    return path


def bench_point(cell, slew, load, vdd, inv):
    """(run, meas) commands of one (slew, load) point: input rises then falls."""
    (pin,) = cell.inputs
    (out,) = cell.outputs
    window = ch.input_span(slew, "tanh") + 3e-9 + 30e-3 * load * 1e-6
    tm = ch.pulse_times(slew, window, "tanh")
    T = tm["T"]
    run = ch.pulse_run(pin, out, slew, load, tm, vdd, "tanh")
    vo = f"v({ch.node(out)})"
    meas = []
    for e, ts, din in ((1, tm["t0"], "rise"), (2, tm["t1"], "fall")):
        dout = ("fall" if din == "rise" else "rise") if inv else din
        meas += ch.edge_meas(e, pin, out, ts, din, dout, T, vdd, tm["tr"], slew)
        meas.append(f"meas tran ipk{e} min i(vsup_vdd) from={ts:.6g} to={ts + T:.6g}")
        meas.append(f"meas tran ipx{e} max i(vsup_vdd) from={ts:.6g} to={ts + T:.6g}")
        meas.append(f"meas tran isx{e} max i(vsup_vss) from={ts:.6g} to={ts + T:.6g}")
    meas.append(f"meas tran idd_s find i(vsup_vdd) at={tm['t0'] * 0.9:.6g}")
    meas.append(f"meas tran idd_e find i(vsup_vdd) at={tm['t1'] - 0.01 * T:.6g}")
    meas.append(f"meas tran vo_b find {vo} at={tm['t1'] - 0.01 * T:.6g}")
    meas.append(f"meas tran vo_c find {vo} at={tm['tend'] - 0.01 * T:.6g}")
    return (run, meas), T


def bench_numbers(v, path, vdd, inv, load, T):
    """compare_kit numbers of one point from its measured values."""
    need = ["qin1", "qin2", "dly1", "dly2", "tr1", "tr2", "qdd1", "qdd2", "qss1", "qss2", "ipk1", "ipk2",
            "vo_b", "vo_c", "idd_s", "idd_e"]
    miss = [k for k in need if v.get(k) is None]
    if miss:
        raise ch.CharError(f"{path}: measurement failed {miss}")
    exp_b = 0.0 if inv else vdd
    if abs(v["vo_b"] - exp_b) > 0.01 * vdd or abs(v["vo_c"] - (vdd - exp_b)) > 0.01 * vdd:
        raise ch.CharError(f"{path}: output did not settle")
    C = load * 1e-12
    istat = -(v["idd_s"] + v["idd_e"]) / 2
    r = {}
    e_sup, e_int = [], []
    for e in (1, 2):
        rise = (e == 1) != inv
        k = "rise" if rise else "fall"
        r[f"delay_{k}"] = v[f"dly{e}"] * 1e12                 # ps
        r[f"tran_{k}"] = v[f"tr{e}"] * 1e12                   # ps
        qdd = -v[f"qdd{e}"] - istat * T
        qss = v[f"qss{e}"] - istat * T
        e_sup.append(vdd * qdd)
        e_int.append(0.5 * vdd * (qdd + qss) - 0.5 * C * vdd * vdd)
    r["e_supply_fj"] = sum(e_sup) / 2 * 1e15
    r["e_int_fj"] = sum(e_int) / 2 * 1e15
    r["cin_ff"] = sum(abs(v[f"qin{e}"]) for e in (1, 2)) / 2 / (0.6 * vdd) * 1e15
    r["ipeak_ua"] = max(-v["ipk1"], -v["ipk2"], v["ipx1"], v["ipx2"]) * 1e6
    return r


def bench(cell, points, wdir):
    """compare_kit numbers of one netlist at points [(slew, load)], one ngspice run."""
    _, vdd, _, _ = ch.CORNERS[CORNER]
    (pin,) = cell.inputs
    (out,) = cell.outputs
    inv = cell.functions[out][0].strip().startswith("!")
    runs, windows = zip(*(bench_point(cell, s, ld, vdd, inv) for s, ld in points))
    (s0, l0), w0 = points[0], windows[0]
    net = ch.pulse_netlist(cell, CORNER, f"compare_kit bench {cell.name}", pin, {}, out,
                           s0, l0, ch.pulse_times(s0, w0, "tanh"), "tanh")
    path = os.path.join(wdir, "bench.sp")
    vals = ch.run_batch(path, ch.batch_deck(net, list(runs)), len(points))
    return [bench_numbers(v, path, vdd, inv, ld, T)
            for v, (_, ld), T in zip(vals, points, windows)]


def leakage(cell, wdir):
    states = [{cell.inputs[0]: b} for b in (0, 1)]
    vals = ch.leakages(cell, CORNER, states, wdir, "leak")
    return sum(vals) / len(vals)


def kit_lib_numbers(name, slew, load):
    with open(os.path.join(ch.pdk_root(), ch.KIT_LIB_REL)) as f:
        text = f.read()
    cell = liberty.parse(liberty.cell_block(text, name)).one("cell")
    tabs = liberty.timing_tables(cell)
    r = {}
    for (o, i, kind), tab in tabs.items():
        val = compare.lookup(tab, slew, load)
        key = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
               "rise_transition": "tran_rise", "fall_transition": "tran_fall"}.get(kind)
        if key:
            r[key] = val * 1e3
        else:
            r.setdefault("e_int_fj", 0.0)
            r["e_int_fj"] += val * 1e3 / 2
    r["leak_pw"] = float(cell.attrs["cell_leakage_power"])
    r["cin_ff"] = list(compare.pin_caps(cell).values())[0] * 1e3
    return r


def compare_md(a):
    t_start = time.time()
    i1, i2 = ch.kit_indices()
    pts = [(i1[s], i2[l]) for s, l in POINTS]
    py = sys.executable
    pairs = []
    for n in a.cells.split(","):
        ours = ch.read_desc(os.path.join(a.desc, n + ".json"), ("cell", "kit", "functions"))
        kit = ours["kit"]
        net = extract_kit(kit, a.work, py)
        kd = kit_desc(ours, kit, net, a.work)
        pairs.append((ours, ch.Cell(os.path.join(a.desc, n + ".json")), kit, ch.Cell(kd)))
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for ours, oc, kit, kc in pairs:
            for who, c in (("ours", oc), ("kit", kc)):
                wdir = os.path.abspath(os.path.join(a.work, "bench", c.name))   # a run folder per task
                jobs[(c.name, "leak")] = ex.submit(leakage, c, ch.deck_dir(os.path.join(wdir, "leak")))
                jobs[(c.name, "bench")] = ex.submit(bench, c, pts, ch.deck_dir(os.path.join(wdir, "bench")))
        res = {}                    # (netlist, "leak") and (netlist, point index)
        for (name, what), f in jobs.items():
            if what == "leak":
                res[(name, what)] = f.result()
            else:
                res.update({(name, k): r for k, r in enumerate(f.result())})

    L = ["# Our CMOS row cells beside the kit's nearest cells", "",
         "Generated by `char/cmos/compare_kit.py` (run by `make`). One ngspice bench for "
         "every netlist: corner tt (`mos_tt`, 1.20 V, 25 °C), tanh input edge whose "
         "20–80 % time is the stated slew, input rises then falls, one capacitor on the "
         "output. **ours (ext)**: our layout extracted by Magic (`build/extract/`); "
         "**kit (ext)**: the kit cell copied out of `sg13g2_stdcell.gds` and extracted by "
         "the same `verify/extract.py` (Magic, C to every node); **kit (.lib)**: the "
         "kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` at the same point (bilinear), "
         "for reference only (its bench is not ours).", "",
         "Definitions: delay 50 %→50 %; transition 20–80 %; E supply = energy drawn from "
         "VDD per output transition (mean of rise and fall; static current removed; "
         "includes charging the load); E int = Liberty internal energy "
         "½·V·(Q_VDD+Q_VSS) − ½·C·V² per transition (mean of rise and fall); leakage = "
         "mean over both input states; I peak = max |i(VDD)| over both edges; "
         "C in = input charge between the 20 % and 80 % input crossings / (0.6·VDD), mean of both edges (the Liberty `capacitance` for the .lib row). "
         "Area: ours width × height from the tool's stats JSON (5.04 µm rows), kit from "
         "its LEF SIZE (3.78 µm rows).", ""]
    for k, (s, l) in enumerate(pts):
        L += [f"## Input slew {s:g} ns, load {l * 1e3:g} fF", "",
              "| cell | netlist | area µm² | delay rise ps | delay fall ps | tran rise ps | "
              "tran fall ps | E supply fJ | E int fJ | leakage pW | I peak µA | C in fF |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for ours, oc, kit, kc in pairs:
            kl = kit_lib_numbers(kit, s, l)
            for label, c, area in (("ours (ext)", oc, oc.area), ("kit (ext)", kc, kc.area)):
                r = res[(c.name, k)]
                cinv = r["cin_ff"]
                L.append(f"| {c.name} | {label} | {area:.3f} | {r['delay_rise']:.1f} | "
                         f"{r['delay_fall']:.1f} | {r['tran_rise']:.1f} | {r['tran_fall']:.1f} | "
                         f"{r['e_supply_fj']:.2f} | {r['e_int_fj']:.2f} | "
                         f"{res[(c.name, 'leak')]:.1f} | {r['ipeak_ua']:.1f} | "
                         f"{cinv:.2f} |")
            L.append(f"| {kit} | kit (.lib) | {kc.area:.3f} | {kl['delay_rise']:.1f} | "
                     f"{kl['delay_fall']:.1f} | {kl['tran_rise']:.1f} | {kl['tran_fall']:.1f} | "
                     f"– | {kl['e_int_fj']:.2f} | {kl['leak_pw']:.1f} | – | {kl['cin_ff']:.2f} |")
        L.append("")
    L += ["## Ratios ours (ext) / kit (ext) at the mid point", "",
          "| ours / kit | area | delay (mean r/f) | E supply | leakage | I peak |",
          "|---|---|---|---|---|---|"]
    k = len(pts) - 1
    for ours, oc, kit, kc in pairs:
        ro, rk = res[(oc.name, k)], res[(kc.name, k)]
        dm = lambda r: (r["delay_rise"] + r["delay_fall"]) / 2   # noqa: E731
        L.append(f"| {oc.name} / {kit} | {oc.area / kc.area:.2f} | {dm(ro) / dm(rk):.2f} | "
                 f"{ro['e_supply_fj'] / rk['e_supply_fj']:.2f} | "
                 f"{res[(oc.name, 'leak')] / res[(kc.name, 'leak')]:.2f} | "
                 f"{ro['ipeak_ua'] / rk['ipeak_ua']:.2f} |")
    L += ["", "Area is larger by construction: our rows are 5.04 µm (12 Metal1 tracks, "
          "room for the SI slices and the Metal3 bias track) against the kit's 3.78 µm.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(a.md)), exist_ok=True)
    with open(a.md + ".tmp", "w") as f:
        f.write("\n".join(L))
    os.replace(a.md + ".tmp", a.md)
    print(f"wrote {a.md} in {time.time() - t_start:.1f} s")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--desc", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--cells", default=",".join(LOGIC))
    a = ap.parse_args(argv)
    return vc.cli("compare_kit", a.md, compare_md, a)


if __name__ == "__main__":
    sys.exit(main())
