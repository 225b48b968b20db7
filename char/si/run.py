#!/usr/bin/env python3
"""Budrift char/si driver: pre-layout (or extracted) characterisation of the
SI gates at the kit corners, all benches in parallel on every core.

    python3 char/si/run.py [--jobs N] [--netlist CELL=path.spice ...] [--quick]

Each device-under-test is a .SUBCKT read from a netlist file and bound to the
bench by PIN NAME (never by position), so an extracted netlist of a cell can
replace the hand-written CDL with `--netlist si_inv_f1=build/.../si_inv_f1.spice`.
CDL/LVS style device lines `M... d g s b sg13_lv_nmos` are turned into
subcircuit calls `X...` because the kit MOS models are subcircuits.

Outputs: build/char_si/<job>/ (deck, raw data, ngspice log) and
build/char_si/summary.md. Pure standard-library Python (no numpy).
"""
import argparse
import math
import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "char_si"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Kit Liberty conditions (../shared/SPEC.md), .temp always explicit.
CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
    "ss27": ("mos_ss", 1.08, 27),
}
I0 = 20e-6          # nominal bias current per branch (reference into si_bias)
NSTAGE = 11         # ring length
LOAD_CELL = "si_inv_f1"


# --------------------------------------------------------------- thesis
def thesis_noise_margins(K, I=1.0):
    """Noise margins of the SI inverter from Subramanian (1991), sec. 3.2.

    Square-law mirror, eqs. (2.1)-(2.2): M1 (diode) sets V_GS from I_in, M2
    with the same V_GS and L carries (W/L)2/(W/L)1 * I_in = K * I_in while
    saturated (eq. 2.4 with the shape factor of eq. 3.8).
      I_IL = 0        M1 conducts for any I_in > 0, the output falls at once
                      (fig. 3.8 gives I_IL = 0)
      I_IH = I / K    input at which K*I_in equals the bias I: the output
                      reaches 0 (fig. 3.8: 0.67 I for K = 1.5)
      I_OH = I        the M3 source current (table 2.1, fig. 3.8)
      I_OL = I - K*I  with input I_H = I, M2 can sink K*I, so the output sinks
                      (K-1)*I (sec. 3.2: I_OL = -0.5 I for K = 1.5)
      NM_H = I_OH - I_IH = I (1 - 1/K),  NM_L = I_IL - I_OL = (K - 1) I
    (sec. 3.2 definitions). For K = 1.5: 0.333 I and 0.5 I, the thesis values.
    Note: the thesis' remark that K = 2 makes both equal does not follow from
    these levels (K = 2 gives 0.5 I and 1.0 I); we only compare, as asked.
    """
    IIL, IIH, IOH, IOL = 0.0, I / K, I, I - K * I
    return dict(IIL=IIL, IIH=IIH, IOH=IOH, IOL=IOL, NMH=IOH - IIH, NML=IIL - IOL)


# --------------------------------------------------------------- netlists
class Subckt:
    def __init__(self, name, pins, text, path):
        self.name, self.pins, self.text, self.path = name, pins, text, path


def read_subckts(path):
    """All .SUBCKTs of a CDL/SPICE file, MOS lines turned into X calls."""
    lines, out = Path(path).read_text().splitlines(), []
    for ln in lines:                       # join '+' continuations
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    subs, cur = {}, None
    for ln in out:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            pins = [p for p in f[2:] if "=" not in p]
            cur = [f[1], pins, [s]]
            continue
        if cur is None:
            continue
        if low.startswith(".ends"):
            cur[2].append(".ends")
            subs[cur[0]] = Subckt(cur[0], cur[1], "\n".join(cur[2]), path)
            cur = None
            continue
        if s and s[0] in "mM" and re.search(r"\bsg13_(lv|hv)_(n|p)mos\b", s):
            f = s.split()
            f[0] = "X" + re.sub(r"[^A-Za-z0-9_]", "", f[0])
            s = " ".join(f)
        cur[2].append(s)
    return subs


def cell_library(overrides):
    files = sorted(ROOT.glob("cells/si_*/si_*.cdl")) + sorted(HERE.glob("dut/*.cdl"))
    lib = {}
    for f in files:
        lib.update(read_subckts(f))
    for name, path in overrides.items():
        subs = read_subckts(path)
        if name not in subs:
            sys.exit(f"--netlist {name}={path}: no .SUBCKT {name} in it")
        lib[name] = subs[name]
    return lib


def xline(lib, inst, cell, nets):
    """Instance line bound by pin name (case-insensitive)."""
    up = {k.upper(): v for k, v in nets.items()}
    miss = [p for p in lib[cell].pins if p.upper() not in up]
    if miss:
        raise KeyError(f"{cell}: bench has no net for pin(s) {miss}")
    return f"X{inst} " + " ".join(up[p.upper()] for p in lib[cell].pins) + f" {cell}"


def outputs(lib, cell):
    return [p for p in lib[cell].pins if re.fullmatch(r"OUT\d*", p.upper())]


# --------------------------------------------------------------- jobs
def write_job(name, tpl, subst, cells, lib):
    d = BUILD / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    (d / "cells.inc").write_text("\n\n".join(lib[c].text for c in sorted(set(cells))) + "\n")
    subst = dict(subst, INCLUDE="cells.inc", OUT="data.txt", STDCELL=str(STDCELL))
    deck = string.Template((HERE / "benches" / tpl).read_text()).substitute(subst)
    (d / "deck.sp").write_text(deck)
    return d


def run_ngspice(d):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    t = time.time()
    (d / "data.txt").unlink(missing_ok=True)  # never read a stale result
    with open(d / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT, env=env)
    if not (d / "data.txt").exists():
        raise RuntimeError(f"ngspice produced no data in {d} (see ngspice.log)")
    cols = []
    for ln in (d / "data.txt").read_text().split("\n"):
        if ln.strip():
            v = [float(x) for x in ln.split()]
            cols.append([v[0]] + v[1::2])
    return cols, time.time() - t


def bias_block(lib, cell, vdd="vdd"):
    if "VBPC" in [p.upper() for p in lib[cell].pins]:
        return ("si_cascode_bias", f"IREF vbp 0 {I0}\nIREFC vbpc 0 {I0}\n"
                + xline(lib, "BIAS", "si_cascode_bias", dict(VBP="vbp", VBPC="vbpc", VDD=vdd, VSS="0")))
    return ("si_bias", f"IREF vbp 0 {I0}\n" + xline(lib, "BIAS", "si_bias", dict(VBP="vbp", VDD=vdd, VSS="0")))


def stage_nets(lib, cell, inp, out, tail=""):
    nets = dict(IN=inp, VBP="vbp", VBPC="vbpc", VDD="vdd", VSS="0")
    outs = outputs(lib, cell)
    nets[outs[0]] = out
    for k, o in enumerate(outs[1:], 2):      # spare outputs: own terminated load
        nets[o] = f"{out}_x{k}{tail}"
    return nets


def load_chain(lib, cell, node, tag):
    """node -> identical stage -> identical stage -> NMOS diode."""
    ll = []
    for i, (a, b) in enumerate([(node, f"{tag}m"), (f"{tag}m", f"{tag}n")]):
        n = stage_nets(lib, cell, a, b)
        ll.append(xline(lib, f"{tag}L{i}", cell, n))
        ll += [f"XT{tag}{i}{k} {v} {v} 0 0 sg13_lv_nmos w=2u l=0.13u ng=2"
               for k, v in n.items() if k.startswith("OUT") and v != b]
    ll.append(f"XT{tag} {tag}n {tag}n 0 0 sg13_lv_nmos w=2u l=0.13u ng=2")
    return ll


def nm_job(lib, cell, corner, direction):
    libn, vdd, temp = CORNERS[corner]
    load = LOAD_CELL if cell.startswith("si_inv_f") and "_" not in cell[8:] else cell
    bname, bias = bias_block(lib, cell)
    outs = outputs(lib, cell)
    nets = dict(IN="in", VBP="vbp", VBPC="vbpc", VDD="vdd", VSS="0")
    loads, save = [], []
    for k, o in enumerate(outs, 1):
        nets[o] = f"o{k}"
        loads.append(f"VM{k} o{k} l{k} 0")
        loads += load_chain(lib, load, f"l{k}", f"c{k}")
        save.append(f"i(VM{k})")
    stop = 1.3 * I0
    sweep = f"0 {stop} {I0/400}" if direction == "up" else f"{stop} 0 {-I0/400}"
    subst = dict(LIB=libn, TEMP=temp, VDD=vdd, BIAS=bias, XDUT=xline(lib, "DUT", cell, nets),
                 LOADS="\n".join(loads), SWEEP=sweep, SAVE=" ".join(save + ["v(in)", "v(o1)"]))
    return write_job(f"nm_{cell}_{corner}_{direction}", "dc_nm.sp.tpl", subst, [cell, load, bname], lib)


def bfly_job(lib, corner):
    libn, vdd, temp = CORNERS[corner]
    c = LOAD_CELL
    bname, bias = bias_block(lib, c)
    a = xline(lib, "A", c, stage_nets(lib, c, "in", "o1"))
    loads = ["VM1 o1 ab 0", xline(lib, "B", c, stage_nets(lib, c, "ab", "o2")), "VM2 o2 bc 0"]
    loads += load_chain(lib, c, "bc", "c1")
    subst = dict(LIB=libn, TEMP=temp, VDD=vdd, BIAS=bias, XDUT=a, LOADS="\n".join(loads),
                 SWEEP=f"0 {1.3*I0} {I0/400}", SAVE="i(VM1) i(VM2) v(in) v(o1)")
    return write_job(f"bfly_{corner}", "dc_nm.sp.tpl", subst, [c, bname], lib)


def ring_job(lib, corner, cl, tag):
    libn, vdd, temp = CORNERS[corner]
    c = LOAD_CELL
    bname, bias = bias_block(lib, c, vdd="vddb")
    si, cm = [], []
    for i in range(NSTAGE):
        n = stage_nets(lib, c, f"s{i+1}", f"s{(i+1) % NSTAGE + 1}")
        n["VDD"] = "vddsi"
        si.append(xline(lib, f"S{i}", c, n))
        cm.append(f"XC{i} c{(i+1) % NSTAGE + 1} c{i+1} vddc 0 sg13g2_inv_1")
        cm.append(f"CL{i} c{i+1} 0 {cl:.4e}")
    tstop = 40e-9 if corner.startswith("ss") else 30e-9
    subst = dict(LIB=libn, TEMP=temp, VDD=vdd, BIAS=bias, SIRING="\n".join(si),
                 CMOSRING="\n".join(cm), I0=I0, TSTOP=f"{tstop:.3e}")
    return write_job(f"ring_{corner}_{tag}", "ring.sp.tpl", subst, [c, bname], lib)


# --------------------------------------------------------------- analysis
def interp(xs, ys, x):
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pts[0][1] if x < pts[0][0] else pts[-1][1]


def unity_points(x, y):
    """Lower and upper input where dI_out/dI_in = -1 (thesis/fig. 3.5 style)."""
    s = [(y[i+1] - y[i]) / (x[i+1] - x[i]) for i in range(len(x) - 1)]
    xm = [(x[i+1] + x[i]) / 2 for i in range(len(x) - 1)]
    idx = [i for i, v in enumerate(s) if v <= -1]
    if not idx:
        return None, None
    i, j = idx[0], idx[-1]
    lo = x[0] if i == 0 else xm[i-1] + (xm[i] - xm[i-1]) * (-1 - s[i-1]) / (s[i] - s[i-1])
    hi = x[-1] if j == len(s) - 1 else xm[j] + (xm[j+1] - xm[j]) * (-1 - s[j]) / (s[j+1] - s[j])
    return lo, hi


def nm_analyse(up, dn):
    """Conservative over both sweep directions (hysteresis would show here)."""
    r = {}
    for tag, cols in (("up", up), ("dn", dn)):
        cols = sorted(cols)
        x = [c[0] for c in cols]
        y = [c[1] for c in cols]
        lo, hi = unity_points(x, y)
        ioh = interp(x, y, 0.0)
        r[tag] = dict(IIL=lo, IIH=hi, IOH=ioh, IOL=interp(x, y, ioh),
                      VOH=interp(x, [c[-1] for c in cols], 0.0),
                      VOL=interp(x, [c[-1] for c in cols], ioh),
                      VIH=interp(x, [c[-2] for c in cols], ioh))
    u, d = r["up"], r["dn"]
    out = dict(VOH=u["VOH"], VOL=u["VOL"], VIH=u["VIH"], IOH=min(u["IOH"], d["IOH"]),
               IOL=max(u["IOL"], d["IOL"]), hyst=None)
    if None in (u["IIL"], d["IIL"]):
        out.update(IIL=None, IIH=None, NMH=None, NML=None)
        return out
    out.update(IIL=min(u["IIL"], d["IIL"]), IIH=max(u["IIH"], d["IIH"]),
               hyst=max(abs(u["IIL"] - d["IIL"]), abs(u["IIH"] - d["IIH"])))
    out["NMH"] = out["IOH"] - out["IIH"]
    out["NML"] = out["IIL"] - out["IOL"]
    return out


def crossing_x(xs, ys, c):
    """x where the polyline (xs, ys) meets y = x + c (first sign change)."""
    h = [y - x - c for x, y in zip(xs, ys)]
    for i in range(len(h) - 1):
        if h[i] == 0:
            return xs[i]
        if h[i] * h[i+1] < 0:
            t = h[i] / (h[i] - h[i+1])
            return xs[i] + t * (xs[i+1] - xs[i])
    return None


def butterfly(cols):
    """Largest square between y = f1(x) (stage A) and x = f2(y) (stage B)."""
    xa = [c[0] for c in cols]; ya = [c[1] for c in cols]          # A: I_in -> I_AB
    xb = [c[2] for c in cols]; yb = [c[1] for c in cols]          # B mirrored: (I_BC, I_AB)
    top = max(ya + xa)
    best = {1: 0.0, -1: 0.0}
    n = 400
    for k in range(-n, n + 1):
        c = top * k / n
        a, b = crossing_x(xa, ya, c), crossing_x(xb, yb, c)
        if a is None or b is None:
            continue
        sgn = 1 if c > 0 else -1
        side = (a - b) * sgn
        best[sgn] = max(best[sgn], side)
    return min(best.values()), best


def ring_analyse(cols):
    t = [c[0] for c in cols]
    tstop = t[-1]
    res = {}
    for key, ic, iv in (("si", 1, 3), ("cmos", 2, 4)):
        w = [c for c in cols if c[0] >= 0.35 * tstop]
        v = [c[iv] for c in w]
        mid = (max(v) + min(v)) / 2
        cr = []
        for p, q in zip(w, w[1:]):
            if p[iv] < mid <= q[iv]:
                cr.append(p[0] + (mid - p[iv]) * (q[0] - p[0]) / (q[iv] - p[iv]))
        if len(cr) < 3:
            res[key] = None
            continue
        per = (cr[-1] - cr[0]) / (len(cr) - 1)
        win = [c for c in w if cr[0] <= c[0] <= cr[-1]]
        i = [-c[ic] for c in win]
        area = sum((win[k+1][0] - win[k][0]) * (i[k] + i[k+1]) / 2 for k in range(len(win) - 1))
        res[key] = dict(f=1 / per, tpd=per / (2 * NSTAGE), iavg=area / (cr[-1] - cr[0]),
                        ipp=max(i) - min(i), imax=max(i), vmin=min(v), vmax=max(v), nper=len(cr) - 1)
    return res


# --------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    a = ap.parse_args()
    t0 = time.time()
    lib = cell_library(dict(s.split("=", 1) for s in a.netlist))
    BUILD.mkdir(parents=True, exist_ok=True)

    nm_cells = ["si_inv_f1", "si_inv_f2", "si_inv_f3", "si_inv_f1_swapped", "si_inv_f1_plain", "si_inv_f1_casc"]
    jobs = {}                      # long transients first, DC sweeps fill the other workers
    ring_corners = ["tt", "ss"]      # the bench run the SPEC asks for (tt and ss)
    CLA, CLB = 45e-15, 60e-15        # pre-run loads bracketing the SI frequency
    for c in ring_corners:
        jobs[("ring", c, "a")] = ring_job(lib, c, CLA, "a")
        jobs[("ring", c, "b")] = ring_job(lib, c, CLB, "b")
    for cell in nm_cells:
        for c in CORNERS:
            for d in ("up", "dn"):
                jobs[("nm", cell, c, d)] = nm_job(lib, cell, c, d)
    for c in CORNERS:
        jobs[("bfly", c)] = bfly_job(lib, c)

    results, done, simtime = {}, 0, 0.0
    pool = ThreadPoolExecutor(max_workers=a.jobs)

    def submit(key, d):
        return pool.submit(run_ngspice, d), key

    pending = dict(submit(k, d) for k, d in jobs.items())
    ring_state = {c: {} for c in ring_corners}
    total = len(pending) + 2 * len(ring_corners)
    print(f"[char_si] {len(pending)} benches queued on {a.jobs} workers", flush=True)
    while pending:
        fut = next(as_completed(list(pending)))
        key = pending.pop(fut)
        cols, dt = fut.result()
        results[key] = cols
        simtime += dt
        done += 1
        print(f"[char_si] {done:3d}/~{total} {'_'.join(map(str, key)):40s} {dt:5.1f}s  "
              f"(elapsed {time.time()-t0:5.1f}s)", flush=True)
        if key[0] == "ring":
            c = key[1]
            r = ring_analyse(cols)
            ring_state[c][key[2]] = (r, {"a": CLA, "b": CLB}.get(key[2], ring_state[c].get("cl_" + key[2])))
            st = ring_state[c]
            # equal-frequency tuning of the CMOS load: 1/f = p + q*CL (secant)
            if key[2] in ("a", "b") and "a" in st and "b" in st and "fin" not in st:
                st["fin"] = None
                (ra, ca), (rb, cb) = st["a"], st["b"]
                fsi = rb["si"]["f"]
                q = (1 / rb["cmos"]["f"] - 1 / ra["cmos"]["f"]) / (cb - ca)
                cl = ca + (1 / fsi - 1 / ra["cmos"]["f"]) / q
                st["cl_f1"] = cl
                d = ring_job(lib, c, cl, "f1")
                f, k2 = submit(("ring", c, "f1"), d)
                pending[f] = k2
            elif key[2] == "f1":
                rf, cf = st["f1"]
                err = rf["cmos"]["f"] / rf["si"]["f"] - 1
                if abs(err) > 0.01:
                    (rb, cb) = st["b"]
                    q = (1 / rf["cmos"]["f"] - 1 / rb["cmos"]["f"]) / (cf - cb)
                    cl = cf + (1 / rf["si"]["f"] - 1 / rf["cmos"]["f"]) / q
                    st["cl_f2"] = cl
                    d = ring_job(lib, c, cl, "f2")
                    f, k2 = submit(("ring", c, "f2"), d)
                    pending[f] = k2
    pool.shutdown()
    wall = time.time() - t0
    write_summary(lib, results, ring_state, wall, simtime, a.jobs)
    print(f"[char_si] done in {wall:.1f}s wall ({simtime:.1f}s of ngspice); "
          f"summary: {BUILD/'summary.md'}", flush=True)


def fmt(v, scale=1.0, nd=3):
    return "—" if v is None else f"{v*scale:.{nd}f}"


def write_summary(lib, results, ring_state, wall, simtime, nj):
    L = ["# SI gates — char/si summary", "",
         f"Generated by `char/si/run.py` in {wall:.1f} s wall ({simtime:.1f} s of ngspice on {nj} workers).",
         f"Bias I = {I0*1e6:.0f} µA per branch (reference into `si_bias`). Corners: " +
         ", ".join(f"{k} = {v[0]} {v[1]:.2f} V {v[2]} °C" for k, v in CORNERS.items()) + ".",
         "", "DUT netlists (bound by pin name):", ""]
    for c in sorted({k[1] for k in results if k[0] == "nm"}):
        L.append(f"- `{c}`: `{os.path.relpath(lib[c].path, ROOT)}` pins {' '.join(lib[c].pins)}")
    th = thesis_noise_margins(1.5)
    ths = thesis_noise_margins(1 / 1.5)
    L += ["", "## Noise margin (thesis sec. 3.2 definitions, currents in units of I)", "",
          "Set-up: ideal current source into IN swept 0 → 1.3 I, up and down; each output drives the input of an",
          "identical stage (itself loaded by one more stage and a diode) through a 0 V ammeter; I_OUT = current into",
          "the next stage's input pin. I_IL/I_IH = lowest/highest input where dI_OUT/dI_IN = −1 (I_IL = 0 if the slope",
          "is already steeper than −1 at zero input); I_OH = I_OUT at I_IN = 0; I_OL = I_OUT at I_IN = I_OH (the high",
          "level an identical stage delivers). NMH = I_OH − I_IH, NML = I_IL − I_OL. Over the two sweep directions",
          "the worse value of each level is used (max hysteresis reported).", "",
          f"Recomputed from the thesis equations (K = 1.5): I_IL = {th['IIL']:.3f}, I_IH = {th['IIH']:.3f}, "
          f"I_OH = {th['IOH']:.3f}, I_OL = {th['IOL']:.3f} → **NMH = {th['NMH']:.3f} I, NML = {th['NML']:.3f} I**; "
          f"for K = 1/1.5: NMH = {ths['NMH']:.3f} I, NML = {ths['NML']:.3f} I.", "",
          "| cell | corner | I_IL | I_IH | I_OH | I_OL | NMH | NML | hyst | V_OH | V_OL | V_IH (V) | NM>0 |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    verdict = {}
    for cell in ["si_inv_f1", "si_inv_f2", "si_inv_f3", "si_inv_f1_casc", "si_inv_f1_plain", "si_inv_f1_swapped"]:
        for c in CORNERS:
            if ("nm", cell, c, "up") not in results:
                continue
            r = nm_analyse(results[("nm", cell, c, "up")], results[("nm", cell, c, "dn")])
            ok = r["NMH"] is not None and r["NMH"] > 0 and r["NML"] > 0
            verdict[(cell, c)] = ok
            L.append(f"| {cell} | {c} | {fmt(r['IIL'],1/I0)} | {fmt(r['IIH'],1/I0)} | {fmt(r['IOH'],1/I0)} | "
                     f"{fmt(r['IOL'],1/I0)} | {fmt(r['NMH'],1/I0)} | {fmt(r['NML'],1/I0)} | {fmt(r['hyst'],1/I0)} | "
                     f"{r['VOH']:.3f} | {r['VOL']:.3f} | {r['VIH']:.3f} | {'yes' if ok else '**no**'} |")
    L += ["", "Acceptance-style checks (schematic):", ""]
    for cell in ("si_inv_f1", "si_inv_f2", "si_inv_f3"):
        L.append(f"- `{cell}` NMH>0 and NML>0 at ss: **{'PASS' if verdict.get((cell,'ss')) else 'FAIL'}**; "
                 f"all corners: {'PASS' if all(verdict.get((cell,c)) for c in CORNERS) else 'FAIL'}")
    L.append(f"- negative test `si_inv_f1_swapped` (K = 1/1.5) at ss: noise-margin test "
             f"{'passes (BAD: test cannot see the swap)' if verdict.get(('si_inv_f1_swapped','ss')) else 'fails, as required'}")
    L.append(f"- `si_inv_f1_plain` (no keeper, pre-study circuit) at ss: "
             f"{'passes' if verdict.get(('si_inv_f1_plain','ss')) else 'fails (NML <= 0), as in the pre-study'}")
    L += ["", "## Butterfly (largest square) of two cascaded si_inv_f1 stages", "",
          "Stage A driven by the current source, stage B loaded by A's output; curves I_AB(I_IN) and I_BC(I_AB),",
          "the second mirrored; side of the largest square in each lobe, in units of I.", "",
          "| corner | lobe 1 | lobe 2 | butterfly margin |", "|---|---|---|---|"]
    for c in CORNERS:
        m, b = butterfly(results[("bfly", c)])
        L.append(f"| {c} | {b[1]/I0:.3f} | {b[-1]/I0:.3f} | **{m/I0:.3f}** |")
    L += ["", f"## {NSTAGE}-stage rings: si_inv_f1 vs sg13g2_inv_1 at equal frequency (one transient each)", "",
          "SI ring supply VDDSI (stages only; bias cell on its own supply); CMOS ring supply VDDC with CL per node",
          "tuned by secant steps (pre-runs CL = 45 and 60 fF) so both rings run at the same frequency in the final run.",
          "Supply current averaged over whole periods; p-p = max − min of the supply current in that window.", "",
          "| corner | CL (fF) | f SI (MHz) | f CMOS (MHz) | t_pd SI (ps) | SI I_avg (µA) | SI I_pp (µA) | "
          "SI node swing (V) | CMOS I_avg (µA) | CMOS I_pp (µA) | I_pp CMOS/SI |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, st in ring_state.items():
        tag = "f2" if "f2" in st else "f1"
        if tag not in st:
            continue
        r, cl = st[tag]
        s, m = r["si"], r["cmos"]
        if s is None or m is None:
            L.append(f"| {c} | — | no oscillation | | | | | | | | |")
            continue
        L.append(f"| {c} | {cl*1e15:.1f} | {s['f']/1e6:.1f} | {m['f']/1e6:.1f} | {s['tpd']*1e12:.1f} | "
                 f"{s['iavg']*1e6:.1f} | {s['ipp']*1e6:.2f} | {s['vmin']:.3f}–{s['vmax']:.3f} | "
                 f"{m['iavg']*1e6:.1f} | {m['ipp']*1e6:.1f} | {m['ipp']/s['ipp']:.0f}× |")
    L += ["", "All figures are pre-layout (schematic CDL). Re-run with `--netlist CELL=extracted.spice` after extraction.", ""]
    (BUILD / "summary.md").write_text("\n".join(L))


if __name__ == "__main__":
    main()
