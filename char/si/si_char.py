#!/usr/bin/env python3
"""Budrift char/si: characterisation of the EXTRACTED SI cells (issue 3, items 4/5).

    python char/si/si_char.py --extract build/extract [--rc build/extract_rc]
                              [--jobs N] [--out build/char_si/ext] [--report reports/si_cells.md]

Every device under test is a .subckt of a Magic-extracted netlist, bound to
the benches by pin name.  All ngspice decks run in parallel (one ngspice per
worker, `.option num_threads=1`), progress is printed per bench.

Benches (per corner tt, ss, ff, ss27):
  ring11  11-stage ring of the cell (OUT1 -> next IN; spare outputs into an
          NMOS diode equal to M1), VBP from the extracted si_bias fed by an
          ideal 20 uA reference; gives t_pd, node swing, the current carried
          between two stages, supply current average and peak-to-peak
  ring5   5-stage ring of the same cells: maximum toggle rate
  nm      DC transfer of si_inv_f1 (both sweep directions), thesis definitions
  bfly    two cascaded si_inv_f1: largest-square margin
plus, at tt, the ripple bench: the 11-stage si_inv_f1 ring beside an 11-stage
sg13g2_inv_1 ring (kit netlist) in ONE transient, the CMOS load tuned to equal
frequency from two CMOS-only pre-runs, and an R+C ring check (extract_rc).
"""
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import run as sch  # noqa: E402  (schematic driver: netlist reader and NM analysis)

ROOT = HERE.parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = sch.CORNERS
I0 = sch.I0
SI_CELLS = ["si_inv_f1", "si_inv_f2", "si_inv_f3"]
NRING, NFAST = 11, 5
DIODE = "sg13_lv_nmos w=2u l=0.13u ng=2"      # = M1 of an SI input (spare-output load)


# ------------------------------------------------------------------ decks
def header(corner, title):
    lib, vdd, temp = CORNERS[corner]
    return [f"* Budrift char/si: {title} ({corner}: {lib} {vdd} V {temp} C)",
            f".lib cornerMOSlv.lib {lib}", f".temp {temp}", ".option num_threads=1",
            ".include cells.inc"], vdd


def write_deck(out, name, lines, lib, cells):
    d = Path(out) / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    (d / "cells.inc").write_text("\n\n".join(lib[c].text for c in sorted(set(cells))) + "\n")
    (d / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    return d


def bias(lib, vdd_net="vddb"):
    return [f"IREF vbp 0 {I0}", sch.xline(lib, "BIAS", "si_bias", dict(VBP="vbp", VDD=vdd_net, VSS="0"))]


def si_ring(lib, cell, n, sup="vddsi", pfx="s", meter=True):
    """n-stage ring; stage i drives node i+1.  VA meters the current from
    stage 1 (node s2 side) into stage 2 (positive = into the next input)."""
    L = []
    outs = sch.outputs(lib, cell)
    for i in range(n):
        src, dst = f"{pfx}{i+1}", f"{pfx}{(i+1) % n + 1}"
        if meter and i == 0:
            dst = f"{pfx}2m"
        nets = dict(IN=src, VBP="vbp", VDD=sup, VSS="0")
        nets[outs[0]] = dst
        for k, o in enumerate(outs[1:], 2):
            nets[o] = f"{pfx}{i+1}_x{k}"
            L.append(f"XD{pfx}{i}_{k} {pfx}{i+1}_x{k} {pfx}{i+1}_x{k} 0 0 {DIODE}")
        L.append(sch.xline(lib, f"{pfx.upper()}{i}", cell, nets))
    if meter:
        L.append(f"VA {pfx}2m {pfx}2 0")
    L.append(f"IK{pfx} 0 {pfx}1 PULSE(0 {I0} 0.1n 20p 20p 0.2n 1)")
    return L


def cmos_ring(n, cl, sup="vddc"):
    L = [f"XC{i} c{(i+1) % n + 1} c{i+1} {sup} 0 sg13g2_inv_1" for i in range(n)]
    L += [f"CL{i} c{i+1} 0 {cl:.5e}" for i in range(n)]
    L.append("IKC 0 c1 PULSE(0 200u 0.1n 20p 20p 0.1n 1)")
    return L


def ring_deck(out, lib, corner, cell, n, tstop, name, cmos_cl=None, si=True, maxstep=10e-12):
    L, vdd = header(corner, name)
    if cmos_cl is not None:
        L.append(f".include {STDCELL}")
    L += [f"VDDB vddb 0 {vdd}", f"VDDSI vddsi 0 {vdd}", f"VDDC vddc 0 {vdd}"]
    save = []
    if si:
        L += bias(lib) + si_ring(lib, cell, n)
        save += ["i(VDDSI)", "v(s1)", "i(VA)"]
    if cmos_cl is not None:
        L += cmos_ring(n, cmos_cl)
        save += ["i(VDDC)", "v(c1)"]
    L += [f".tran 1p {tstop:.3e} 0 {maxstep:.0e}", ".control", "run", "wrdata data.txt " + " ".join(save), ".endc"]
    return write_deck(out, name, L, lib, [cell, "si_bias"] if si else [])


def nm_deck(out, lib, corner, cell, direction, step):
    """DC transfer: ideal current into IN; OUT drives an identical stage (which
    drives one more and a diode) through the 0 V ammeter VM1."""
    L, vdd = header(corner, f"DC transfer {cell} {direction}")
    L += [".option gmin=1e-15 abstol=1e-14", f"VDD vdd 0 {vdd}"] + bias(lib, "vdd")
    nets = dict(IN="in", VBP="vbp", VDD="vdd", VSS="0")
    outs = sch.outputs(lib, cell)
    save = []
    for k, o in enumerate(outs, 1):
        nets[o] = f"o{k}"
        L.append(f"VM{k} o{k} l{k} 0")
        L += sch.load_chain(lib, cell, f"l{k}", f"c{k}")
        save.append(f"i(VM{k})")
    L += ["IIN 0 in 0", sch.xline(lib, "DUT", cell, nets)]
    stop = 1.3 * I0
    sweep = f"0 {stop} {step}" if direction == "up" else f"{stop} 0 {-step}"
    L += [".control", f"dc IIN {sweep}", "wrdata data.txt " + " ".join(save + ["v(in)", "v(o1)"]), ".endc"]
    return write_deck(out, f"nm_{cell}_{corner}_{direction}", L, lib, [cell, "si_bias"])


def bfly_deck(out, lib, corner, cell="si_inv_f1", step=I0 / 400):
    L, vdd = header(corner, "butterfly: two cascaded stages")
    L += [".option gmin=1e-15 abstol=1e-14", f"VDD vdd 0 {vdd}"] + bias(lib, "vdd")
    L += ["IIN 0 in 0", sch.xline(lib, "A", cell, sch.stage_nets(lib, cell, "in", "o1")), "VM1 o1 ab 0",
          sch.xline(lib, "B", cell, sch.stage_nets(lib, cell, "ab", "o2")), "VM2 o2 bc 0"]
    L += sch.load_chain(lib, cell, "bc", "c1")
    L += [".control", f"dc IIN 0 {1.3*I0} {step}", "wrdata data.txt i(VM1) i(VM2) v(in) v(o1)", ".endc"]
    return write_deck(out, f"bfly_{corner}", L, lib, [cell, "si_bias"])


# ------------------------------------------------------------------ run / analyse
run_ngspice = sch.run_ngspice  # one batch runner for both drivers


def osc(t, v, i_sup, t0):
    """Period from rising mid crossings of v after t0; supply stats over whole periods."""
    idx = [k for k in range(len(t)) if t[k] >= t0]
    vv = [v[k] for k in idx]
    if not vv or max(vv) - min(vv) < 0.02:
        return None
    mid = (max(vv) + min(vv)) / 2
    cr = []
    for a, b in zip(idx, idx[1:]):
        if v[a] < mid <= v[b]:
            cr.append(t[a] + (mid - v[a]) * (t[b] - t[a]) / (v[b] - v[a]))
    if len(cr) < 3:
        return None
    per = (cr[-1] - cr[0]) / (len(cr) - 1)
    win = [k for k in idx if cr[0] <= t[k] <= cr[-1]]
    i = [-i_sup[k] for k in win]
    area = sum((t[win[k+1]] - t[win[k]]) * (i[k] + i[k+1]) / 2 for k in range(len(win) - 1))
    return dict(f=1 / per, per=per, nper=len(cr) - 1, iavg=area / (cr[-1] - cr[0]),
                ipp=max(i) - min(i), imax=max(i), imin=min(i),
                vmin=min(v[k] for k in win), vmax=max(v[k] for k in win), win=win)


def ring_result(cols, n, si=True, cmos=False, settle=0.15):
    t = [c[0] for c in cols]
    t0 = settle * t[-1]
    r = {}
    k = 1
    if si:
        s = osc(t, [c[k+1] for c in cols], [c[k] for c in cols], t0)
        if s:
            cur = [cols[j][k+2] for j in s.pop("win")]
            s.update(tpd=s["per"] / (2 * n), ihi=max(cur), ilo=min(cur))
        r["si"] = s
        k += 3
    if cmos:
        c = osc(t, [c[k+1] for c in cols], [c[k] for c in cols], t0)
        if c:
            c.pop("win")
            c["tpd"] = c["per"] / (2 * n)
        r["cmos"] = c
    return r


def nm_measure(lib, corner, cell, out, step=I0 / 400):
    """Run the DC transfer bench (both directions) and return the thesis-definition levels."""
    cols = [run_ngspice(nm_deck(out, lib, corner, cell, d, step))[0] for d in ("up", "dn")]
    return sch.nm_analyse(*cols)


def nm_ok(r):
    """The use-case-4 check: both thesis noise margins strictly positive."""
    return r["NMH"] is not None and r["NML"] is not None and r["NMH"] > 0 and r["NML"] > 0


# ------------------------------------------------------------------ main
def load_lib(extract, cells, extra=None):
    lib = {}
    for c in cells:
        p = Path(extract) / c / f"{c}.spice"
        subs = sch.read_subckts(p)
        if c not in subs:
            sys.exit(f"{p}: no .subckt {c}")
        lib[c] = subs[c]
    for c, p in (extra or {}).items():
        lib[c] = sch.read_subckts(p)[c]
    return lib


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--extract", default=str(ROOT / "build/extract"))
    ap.add_argument("--rc", default=str(ROOT / "build/extract_rc"))
    ap.add_argument("--out", default=str(ROOT / "build/char_si/ext"))
    ap.add_argument("--report", default=str(ROOT / "reports/si_cells.md"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    t_start = time.time()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    lib = load_lib(a.extract, SI_CELLS + ["si_bias"])
    rc_path = Path(a.rc) / "si_inv_f1" / "si_inv_f1.spice"
    rclib = dict(lib)
    rclib["si_inv_f1"] = sch.read_subckts(rc_path)["si_inv_f1"]

    T11, T5 = 45e-9, 28e-9          # ~4 periods after settling at every corner
    jobs = {}
    for c in CORNERS:
        for cell in SI_CELLS:
            jobs[("ring", cell, c)] = ring_deck(out, lib, c, cell, NRING, T11, f"ring11_{cell}_{c}")
        for cell in SI_CELLS:
            jobs[("fast", cell, c)] = ring_deck(out, lib, c, cell, NFAST, T5, f"ring5_{cell}_{c}")
        for d in ("up", "dn"):
            jobs[("nm", c, d)] = nm_deck(out, lib, c, "si_inv_f1", d, I0 / 400)
        jobs[("bfly", c)] = bfly_deck(out, lib, c)
    jobs[("rc", "si_inv_f1", "tt")] = ring_deck(out, rclib, "tt", "si_inv_f1", NRING, T11, "ring11_rc_si_inv_f1_tt")
    jobs[("ring15", "si_inv_f1", "tt")] = ring_deck(out, lib, "tt", "si_inv_f1", 15, 60e-9, "ring15_si_inv_f1_tt")
    CLA, CLB = 60e-15, 120e-15
    for tag, cl in (("a", CLA), ("b", CLB)):
        jobs[("cmos", tag)] = ring_deck(out, lib, "tt", "si_inv_f1", NRING, T11, f"cmos11_pre_{tag}_tt",
                                        cmos_cl=cl, si=False)
    order = sorted(jobs, key=lambda k: k[0] not in ("ring", "rc", "ring15"))  # long ones first
    res, simtime = {}, 0.0
    total = len(jobs) + 1
    print(f"[char_si] {len(jobs)} benches on {a.jobs} workers (+1 ripple bench after tuning)", flush=True)
    pool = ThreadPoolExecutor(max_workers=a.jobs)
    pend = {pool.submit(run_ngspice, jobs[k]): k for k in order}
    done = 0
    ripple_cl = None
    while pend:
        fut = next(as_completed(list(pend)))
        key = pend.pop(fut)
        res[key], dt = fut.result()
        simtime += dt
        done += 1
        print(f"[char_si] {done:3d}/{total} {'_'.join(key):28s} {dt:5.1f}s (elapsed {time.time()-t_start:5.1f}s)",
              flush=True)
        have = ("ring", "si_inv_f1", "tt") in res and ("cmos", "a") in res and ("cmos", "b") in res
        if have and ripple_cl is None:
            fsi = ring_result(res[("ring", "si_inv_f1", "tt")], NRING)["si"]["f"]
            fa = ring_result(res[("cmos", "a")], NRING, si=False, cmos=True)["cmos"]["f"]
            fb = ring_result(res[("cmos", "b")], NRING, si=False, cmos=True)["cmos"]["f"]
            q = (1 / fb - 1 / fa) / (CLB - CLA)         # 1/f linear in CL
            ripple_cl = CLA + (1 / fsi - 1 / fa) / q
            tune = [(CLB, fb), (ripple_cl, None)]
            d = ring_deck(out, lib, "tt", "si_inv_f1", NRING, T11, "ripple11_tt", cmos_cl=ripple_cl, maxstep=2e-12)
            pend[pool.submit(run_ngspice, d)] = ("ripple", "tt")
        if key == ("ripple", "tt") and total < len(jobs) + 3:
            rr = ring_result(res[key], NRING, cmos=True)
            if rr["si"] and rr["cmos"] and abs(rr["cmos"]["f"] / rr["si"]["f"] - 1) > 0.02:
                (c0, f0), c1, f1 = tune[0], ripple_cl, rr["cmos"]["f"]
                q = (1 / f1 - 1 / f0) / (c1 - c0)
                ripple_cl = c1 + (1 / rr["si"]["f"] - 1 / f1) / q
                total += 1
                d = ring_deck(out, lib, "tt", "si_inv_f1", NRING, T11, "ripple11_tt", cmos_cl=ripple_cl, maxstep=2e-12)
                pend[pool.submit(run_ngspice, d)] = ("ripple", "tt")
    pool.shutdown()
    wall = time.time() - t_start
    data = analyse(res, ripple_cl)
    data.update(wall=wall, simtime=simtime, jobs=a.jobs)
    (out / "results.json").write_text(json.dumps(data, indent=1))
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(report(data, a))
    print(f"[char_si] done: {wall:.1f}s wall, {simtime:.1f}s of ngspice; wrote {a.report}", flush=True)


def analyse(res, ripple_cl):
    D = {"cells": {}, "nm": {}, "bfly": {}}
    for cell in SI_CELLS:
        for c in CORNERS:
            D["cells"][f"{cell}/{c}"] = dict(ring=ring_result(res[("ring", cell, c)], NRING)["si"],
                                             fast=ring_result(res[("fast", cell, c)], NFAST)["si"])
    for c in CORNERS:
        D["nm"][c] = sch.nm_analyse(res[("nm", c, "up")], res[("nm", c, "dn")])
        m, b = sch.butterfly(res[("bfly", c)])
        D["bfly"][c] = dict(margin=m, lobes=[b[1], b[-1]])
    D["rc"] = ring_result(res[("rc", "si_inv_f1", "tt")], NRING)["si"]
    D["ring15"] = ring_result(res[("ring15", "si_inv_f1", "tt")], 15)["si"]
    D["ripple"] = ring_result(res[("ripple", "tt")], NRING, si=True, cmos=True)
    D["ripple"]["cl"] = ripple_cl
    D["thesis"] = sch.thesis_noise_margins(1.5)
    return D


def f3(v, s=1.0, nd=3):
    return "—" if v is None else f"{v*s:.{nd}f}"


def report(D, a):
    ci = " · ".join(f"{k} = `{v[0]}` {v[1]:.2f} V {v[2]} °C" for k, v in CORNERS.items())
    L = ["# SI cells — measured on the extracted netlists", "",
         f"Generated by `make` (`char/si/si.mk` → `char/si/si_char.py`): {D['wall']:.0f} s wall, "
         f"{D['simtime']:.0f} s of ngspice on {D['jobs']} workers. Corners: {ci}.", "",
         "**Extraction:** every DUT is the Magic-extracted netlist (`build/extract/NAME/NAME.spice`, C only, "
         "cthresh 0) of the tool's GDS, bound by pin name; one R+C check (`build/extract_rc`) on the si_inv_f1 "
         "ring at tt. **Bias:** VBP comes from the extracted `si_bias` cell (PMOS reference diode, 1:1 to M3) "
         f"fed by an ideal reference current of {I0*1e6:.0f} µA drawn out of VBP; the bias cell sits on its own "
         "supply so the ring supply current is the stages' only.", "",
         "## Per-cell table", "",
         f"**Bench:** ring of {NRING} extracted stages, OUT1 of stage k into IN of stage k+1; the spare outputs of "
         "si_inv_f2/f3 each drive an NMOS diode equal to an SI input M1 (2/0.13 µm, ng=2; no keeper, no wiring "
         "cap of a real fanout stage). One-shot current kick, transient max step 10 ps (2 ps in the ripple bench), 45 ns; all figures over "
         "whole periods after the first 15 % of the run. t_pd = period / (2·N). V swing = min–max of a ring node (an SI input, i.e. "
         "the diode voltage). I levels = min/max of the current that stage 1 delivers into stage 2 (0 V ammeter). "
         f"I_avg / I_pp = average and peak-to-peak of the ring supply current (all {NRING} stages); bias/stage = "
         f"I_avg / {NRING}. Max toggle rate = oscillation frequency of a {NFAST}-stage ring of the same cells (each "
         "stage then toggles as fast as its peers can drive it); its current swing is given for judging it.", "",
         "| cell | corner | bias/stage (µA) | V swing (V) | I low / high (µA) | t_pd (ps) | f ring11 (MHz) "
         f"| max toggle (MHz) | I swing @max (µA) | I_avg (µA) | I_pp (µA) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in SI_CELLS:
        for c in CORNERS:
            r = D["cells"][f"{cell}/{c}"]
            g, fa = r["ring"], r["fast"]
            if g is None:
                L.append(f"| {cell} | {c} | no oscillation | | | | | | | | |")
                continue
            fs = f"{fa['f']/1e6:.0f}" if fa else "no osc."
            sw = f"{fa['ilo']*1e6:.1f}…{fa['ihi']*1e6:.1f}" if fa else "—"
            L.append(f"| {cell} | {c} | {g['iavg']/NRING*1e6:.1f} | {g['vmin']:.3f}–{g['vmax']:.3f} | "
                     f"{g['ilo']*1e6:.1f} / {g['ihi']*1e6:.1f} | {g['tpd']*1e12:.0f} | {g['f']/1e6:.0f} | {fs} | {sw} | "
                     f"{g['iavg']*1e6:.1f} | {g['ipp']*1e6:.2f} |")
    r11 = D["cells"]["si_inv_f1/tt"]["ring"]
    r15, rc = D["ring15"], D["rc"]
    L += ["", "Checks at tt on si_inv_f1: "
          + (f"N = 15 ring gives t_pd = {r15['tpd']*1e12:.0f} ps vs {r11['tpd']*1e12:.0f} ps at N = 11 "
             f"({(r15['tpd']/r11['tpd']-1)*100:+.1f} %), " if r15 and r11 else "N = 15 ring: no oscillation, ")
          + (f"R+C extraction gives t_pd = {rc['tpd']*1e12:.0f} ps ({(rc['tpd']/r11['tpd']-1)*100:+.1f} % vs C only), "
             f"I_pp {rc['ipp']*1e6:.2f} µA." if rc and r11 else "R+C ring: no oscillation."), ""]
    th = D["thesis"]
    L += ["## Noise margin (use case 4) — extracted si_inv_f1", "",
          "**Bench:** ideal current source into IN swept 0 → 1.3 I (I = 20 µA, step I/400) up and down; OUT drives "
          "the input of an identical extracted stage (which drives one more stage and an NMOS diode) through a 0 V "
          "ammeter, so I_OUT is the current into the next stage's input. **Thesis definitions (sec. 3.2, fig. 3.8):** "
          "I_IL / I_IH = lowest / highest input where dI_OUT/dI_IN = −1; I_OH = I_OUT at I_IN = 0; I_OL = I_OUT at "
          "I_IN = I_OH; NMH = I_OH − I_IH, NML = I_IL − I_OL; the worse of the two sweep directions for each level.", "",
          f"Recomputed from the thesis equations for K = 1.5 (compared only): I_IL = {th['IIL']:.3f} I, I_IH = "
          f"{th['IIH']:.3f} I, I_OH = {th['IOH']:.3f} I, I_OL = {th['IOL']:.3f} I → NMH = {th['NMH']:.3f} I, "
          f"NML = {th['NML']:.3f} I.", "",
          "| corner | I_IL | I_IH | I_OH | I_OL | NMH | NML | hysteresis | V_OH (V) | V_OL (V) | NMH, NML > 0 | butterfly (largest square) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        r, b = D["nm"][c], D["bfly"][c]
        ok = nm_ok(r)
        L.append(f"| {c} | {f3(r['IIL'],1/I0)} I | {f3(r['IIH'],1/I0)} I | {f3(r['IOH'],1/I0)} I | {f3(r['IOL'],1/I0)} I | "
                 f"**{f3(r['NMH'],1/I0)} I** | **{f3(r['NML'],1/I0)} I** | {f3(r['hyst'],1/I0)} I | {r['VOH']:.3f} | "
                 f"{r['VOL']:.3f} | {'yes' if ok else '**NO**'} | {b['margin']/I0:.3f} I |")
    L += ["", "Butterfly: stage A driven by the source, stage B by A; I_AB(I_IN) and the mirrored I_BC(I_AB); "
          "side of the largest square in the smaller lobe. Measured vs thesis: the keeper (MN2, gate OUT) makes "
          "I_IL > 0 instead of the thesis's 0, and the output cannot sink current (I_OL ≥ 0, thesis −0.5 I), so NML "
          "is far below the thesis value while NMH exceeds it. The negative test (M1/M2 swapped, K = 1/1.5, "
          "`tests/test_si_noise_margin.py`) makes the check fail.", ""]
    rp = D["ripple"]
    s, m = rp.get("si"), rp.get("cmos")
    L += ["## Supply-current ripple: SI ring vs sg13g2_inv_1 ring (tt, one bench run)", "",
          f"**Bench:** {NRING}-stage ring of extracted si_inv_f1 at nominal bias (supply VDDSI) and an {NRING}-stage "
          "ring of the kit's `sg13g2_inv_1` (kit netlist `sg13g2_stdcell.spice`, supply VDDC) with a load capacitor "
          "CL per node, in the SAME transient. CL tuned to equal frequency from two CMOS-only pre-runs "
          "(60 and 120 fF, 1/f linear in CL; one more secant step if the frequencies differ by more than 2 %). I_pp = max − min supply current over whole periods. Compared, not pass/fail.", ""]
    if s and m:
        L += ["| CL (fF) | f SI (MHz) | f CMOS (MHz) | SI I_avg (µA) | SI I_pp (µA) | CMOS I_avg (µA) | CMOS I_pp (µA) | CMOS peak (µA) | I_pp CMOS / SI |",
              "|---|---|---|---|---|---|---|---|---|",
              f"| {rp['cl']*1e15:.1f} | {s['f']/1e6:.1f} | {m['f']/1e6:.1f} | {s['iavg']*1e6:.1f} | {s['ipp']*1e6:.2f} | "
              f"{m['iavg']*1e6:.1f} | {m['ipp']*1e6:.0f} | {m['imax']*1e6:.0f} | **{m['ipp']/s['ipp']:.0f}×** |", ""]
    else:
        L += [f"Ripple bench: a ring did not oscillate (SI: {bool(s)}, CMOS: {bool(m)}) — OPEN.", ""]
    return "\n".join(L)


if __name__ == "__main__":
    main()
