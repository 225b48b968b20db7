#!/usr/bin/env python3
"""Budrift char/si rings, noise margins and ripple of the EXTRACTED SI cells (issue 3).

    python char/si/rings.py --extract build/extract [--rc build/extract_rc]
                            [--jobs N] [--out build/char_si/ext] [--json F]

Every device under test is a .subckt of a Magic-extracted netlist, bound to the benches
by pin name. All ngspice decks run in parallel (one ngspice per worker, `.option
num_threads=1`). The cells come from the cell table (cells.py):

  "ring" cells, per corner tt, ss, ff, ss27:
    ring11  11-stage ring of the cell (OUT1 -> next IN; spare outputs into an NMOS diode
            equal to M1), VBP from the extracted si_bias fed by an ideal 20 uA reference;
            gives t_pd, node swing, the current carried between two stages, supply
            current average and peak-to-peak
    ring5   5-stage ring of the same cells: maximum toggle rate
  "noise_margin" cells, per corner:
    nm      DC transfer (both sweep directions), the definitions of V. Subramanian,
            *Switched-Current Logic for Digital Circuit Design* (1991), section 3.2
    bfly    two cascaded stages: largest-square margin
  "ripple" cells, at tt: the 11-stage ring beside an 11-stage sg13g2_inv_1 ring (kit netlist)
    in ONE transient, the CMOS load tuned to equal frequency from two CMOS-only pre-runs
    (shared by the cells); on the first ripple cell, a 15-stage ring and an R+C ring
    (extract_rc) as checks of the 11-stage figures.
Results as JSON (report.py cells writes reports/si_cells.md from it).

    python char/si/rings.py --pareto [--extract ...] [--jobs N] [--out build/char_si/pareto] --json F

  the plain vs cascoded Pareto (issue 16, PARETO cells): per cell, corner and reference current
  in PARETO_I (drawn out of each bias line, so the stage current follows it): the 11-stage ring
  (t_pd, swing, supply current average and I_pp) and the DC transfer (both directions, step
  I/100: NMH, NML); the cell's area from the tool's stats (build/cells). report.py pareto
  writes reports/si_cascode.md from it.

Exit 0 with the results written (the tests and reports judge them). Exit 2, one line on stderr
and no results, on an input it cannot read, an ngspice run that gives no data (or data that is
no numbers) or an internal error (verify/vcommon.py cli).
"""
import argparse
import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import cells as ct     # noqa: E402  (the cell table)
import vcommon as vc   # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)

PROG = "rings.py"
CORNERS = bl.CORNERS
I0 = bl.I0
NRING, NFAST = 11, 5
T11, T5 = 45e-9, 28e-9          # ~4 periods after settling at every corner
CLA, CLB = 60e-15, 120e-15      # CMOS-only pre-runs bracketing the SI ring's frequency


# ------------------------------------------------------------------ thesis
def thesis_noise_margins(K, I=1.0):
    """Noise margins of the SI inverter from the thesis (above), section 3.2.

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


# ------------------------------------------------------------------ decks
def si_ring(lib, cell, n, sup="vddsi", pfx="s", meter=True, i0=I0):
    """n-stage ring; stage i drives node i+1.  VA meters the current from
    stage 1 (node s2 side) into stage 2 (positive = into the next input)."""
    L = []
    outs = bl.outputs(lib, cell)
    for i in range(n):
        src, dst = f"{pfx}{i+1}", f"{pfx}{(i+1) % n + 1}"
        if meter and i == 0:
            dst = f"{pfx}2m"
        nets = dict(IN=src, VBP="vbp", VBPC="vbpc", VDD=sup, VSS="0")
        nets[outs[0]] = dst
        for k, o in enumerate(outs[1:], 2):
            nets[o] = f"{pfx}{i+1}_x{k}"
            L.append(f"XD{pfx}{i}_{k} {pfx}{i+1}_x{k} {pfx}{i+1}_x{k} 0 0 {bl.DIODE}")
        L.append(bl.xline(lib, f"{pfx.upper()}{i}", cell, nets))
    if meter:
        L.append(f"VA {pfx}2m {pfx}2 0")
    L.append(f"IK{pfx} 0 {pfx}1 PULSE(0 {i0} 0.1n 20p 20p 0.2n 1)")
    return L


def cmos_ring(n, cl, sup="vddc"):
    L = [f"XC{i} c{(i+1) % n + 1} c{i+1} {sup} 0 sg13g2_inv_1" for i in range(n)]
    L += [f"CL{i} c{i+1} 0 {cl:.5e}" for i in range(n)]
    L.append("IKC 0 c1 PULSE(0 200u 0.1n 20p 20p 0.1n 1)")
    return L


def ring_deck(out, lib, corner, cell, n, tstop, name, cmos_cl=None, si=True, maxstep=10e-12, i0=I0):
    L, vdd = bl.header(corner, name)
    if cmos_cl is not None:
        L.append(f".include {bl.STDCELL}")
    L += [f"VDDB vddb 0 {vdd}", f"VDDSI vddsi 0 {vdd}", f"VDDC vddc 0 {vdd}"]
    save = []
    if si:
        L += bl.bias(lib, "vddb", ct.CELLS[cell].bias, i0) + si_ring(lib, cell, n, i0=i0)
        save += ["i(VDDSI)", "v(s1)", "i(VA)"]
    if cmos_cl is not None:
        L += cmos_ring(n, cmos_cl)
        save += ["i(VDDC)", "v(c1)"]
    L += [f".tran 1p {tstop:.3e} 0 {maxstep:.0e}"] + bl.control(["run"], save)
    return bl.write_deck(out, name, L, lib, [cell, ct.CELLS[cell].bias] if si else [])


def nm_deck(out, lib, corner, cell, direction, step, i0=I0, name=None):
    """DC transfer: ideal current into IN (0 .. 1.3 i0); OUT drives an identical stage (which
    drives one more and a diode) through the 0 V ammeter VM1."""
    L, vdd = bl.header(corner, f"DC transfer {cell} {direction}")
    L += [".option gmin=1e-15 abstol=1e-14", f"VDD vdd 0 {vdd}"] + bl.bias(lib, "vdd", ct.CELLS[cell].bias, i0)
    nets = dict(IN="in", VBP="vbp", VBPC="vbpc", VDD="vdd", VSS="0")
    save = []
    for k, o in enumerate(bl.outputs(lib, cell), 1):
        nets[o] = f"o{k}"
        L.append(f"VM{k} o{k} l{k} 0")
        L += bl.load_chain(lib, cell, f"l{k}", f"c{k}")
        save.append(f"i(VM{k})")
    L += ["IIN 0 in 0", bl.xline(lib, "DUT", cell, nets)]
    stop = 1.3 * i0
    sweep = f"0 {stop} {step}" if direction == "up" else f"{stop} 0 {-step}"
    L += bl.control([f"dc IIN {sweep}"], save + ["v(in)", "v(o1)"])
    return bl.write_deck(out, name or f"nm_{cell}_{corner}_{direction}", L, lib, [cell, ct.CELLS[cell].bias])


def bfly_deck(out, lib, corner, cell, step=I0 / 400):
    L, vdd = bl.header(corner, "butterfly: two cascaded stages")
    L += [".option gmin=1e-15 abstol=1e-14", f"VDD vdd 0 {vdd}"] + bl.bias(lib, "vdd", ct.CELLS[cell].bias)
    L += ["IIN 0 in 0", bl.xline(lib, "A", cell, bl.stage_nets(lib, cell, "in", "o1")), "VM1 o1 ab 0",
          bl.xline(lib, "B", cell, bl.stage_nets(lib, cell, "ab", "o2")), "VM2 o2 bc 0"]
    L += bl.load_chain(lib, cell, "bc", "c1")
    L += bl.control([f"dc IIN 0 {1.3*I0} {step}"], ["i(VM1)", "i(VM2)", "v(in)", "v(o1)"])
    return bl.write_deck(out, f"bfly_{cell}_{corner}", L, lib, [cell, ct.CELLS[cell].bias])


# ------------------------------------------------------------------ analysis
def ring_result(cols, n, si=True, cmos=False, settle=0.15):
    t = [c[0] for c in cols]
    t0 = settle * t[-1]
    r = {}
    k = 1
    if si:
        s = bl.osc(t, [c[k+1] for c in cols], [c[k] for c in cols], t0)
        if s:
            cur = [cols[j][k+2] for j in s.pop("win")]
            s.update(tpd=s["per"] / (2 * n), ihi=max(cur), ilo=min(cur))
        r["si"] = s
        k += 3
    if cmos:
        c = bl.osc(t, [c[k+1] for c in cols], [c[k] for c in cols], t0)
        if c:
            c.pop("win")
            c["tpd"] = c["per"] / (2 * n)
        r["cmos"] = c
    return r


def unity_points(x, y):
    """Lower and upper input where dI_out/dI_in = -1 (the thesis's fig. 3.5 style)."""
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
    """Thesis-definition levels; conservative over both sweep directions (hysteresis would show here)."""
    r = {}
    for tag, cols in (("up", up), ("dn", dn)):
        cols = sorted(cols)
        x = [c[0] for c in cols]
        y = [c[1] for c in cols]
        lo, hi = unity_points(x, y)
        ioh = bl.interp(x, y, 0.0)
        r[tag] = dict(IIL=lo, IIH=hi, IOH=ioh, IOL=bl.interp(x, y, ioh),
                      VOH=bl.interp(x, [c[-1] for c in cols], 0.0),
                      VOL=bl.interp(x, [c[-1] for c in cols], ioh),
                      VIH=bl.interp(x, [c[-2] for c in cols], ioh))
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
        best[sgn] = max(best[sgn], (a - b) * sgn)
    return min(best.values()), best


def nm_measure(lib, corner, cell, out, step=I0 / 400):
    """Run the DC transfer bench (both directions) and return the thesis-definition levels."""
    cols = [bl.run_ngspice(nm_deck(out, lib, corner, cell, d, step))[0] for d in ("up", "dn")]
    return nm_analyse(*cols)


def nm_ok(r):
    """The use-case-4 check: both thesis noise margins strictly positive."""
    return r["NMH"] is not None and r["NML"] is not None and r["NMH"] > 0 and r["NML"] > 0


# ------------------------------------------------------------------ Pareto (issue 16)
PARETO = ("si_inv_f1", "si_inv_f1c")       # plain vs cascoded stage
PARETO_I = (10e-6, 20e-6, 40e-6)


def pareto_decks(out, lib):
    """{key: deck} of the Pareto: per cell, corner and current an 11-stage ring (run long enough
    for ~4 periods of the plain ring at that current) and the DC transfer both ways."""
    jobs = {}
    for cell in PARETO:
        for c in CORNERS:
            for i in PARETO_I:
                tag = f"{cell}_{c}_{i * 1e6:.0f}u"
                jobs[("ring", cell, c, i)] = ring_deck(out, lib, c, cell, NRING, T11 * I0 / i, f"ring11_{tag}", i0=i)
                for d in ("up", "dn"):
                    jobs[("nm", cell, c, i, d)] = nm_deck(out, lib, c, cell, d, i / 100, i, f"nm_{tag}_{d}")
    return sorted(jobs.items(), key=lambda kv: kv[0][0] != "ring")


def cell_area(build, cell):
    """Width x height of the tool's layout (um2), from its stats."""
    st = json.loads((Path(build) / "cells" / cell / f"{cell}.stats.json").read_text())
    return float(st["width_um"]) * float(st["height_um"])


def pareto_analyse(res, build):
    """The Pareto JSON: per cell/corner/current (uA) the ring figures and the thesis margins."""
    D = {"cells": list(PARETO), "currents": list(PARETO_I), "corners": list(CORNERS), "points": {},
         "area": {c: cell_area(build, c) for c in PARETO}}
    for cell in PARETO:
        for c in CORNERS:
            for i in PARETO_I:
                r = ring_result(res[("ring", cell, c, i)], NRING)["si"]
                nm = nm_analyse(res[("nm", cell, c, i, "up")], res[("nm", cell, c, i, "dn")])
                D["points"][f"{cell}/{c}/{i * 1e6:.0f}"] = dict(ring=r, nm=nm)
    return D


def pareto_main(a, t_start):
    try:
        lib = bl.load_lib(a.extract, sorted(set(PARETO) | {ct.CELLS[c].bias for c in PARETO}))
    except (OSError, KeyError) as e:
        bl.die(PROG, a.extract, e)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        done = bl.run_jobs(pareto_decks(out, lib), a.jobs, "pareto")
    except bl.NgspiceError as e:
        bl.die(PROG, a.out, e)
    data = pareto_analyse({k: v[0] for k, v in done.items()}, Path(a.extract).parent)
    data.update(wall=time.time() - t_start, simtime=sum(v[1] for v in done.values()), jobs=a.jobs,
                decks=len(done))
    bl.write_json(a.json, data)
    print(f"[pareto] done: {data['wall']:.1f}s wall, {data['simtime']:.1f}s of ngspice; wrote {a.json}", flush=True)


# ------------------------------------------------------------------ driver
def decks(out, lib, rclib):
    """{key: deck folder} of every bench that does not wait for another; long ones first."""
    ring_cells, nm_cells = ct.with_measure("ring"), ct.with_measure("noise_margin")
    rip = ct.with_measure("ripple")[0]        # the checks' cell (every ripple cell: RippleTuning)
    jobs = {}
    for c in CORNERS:
        for cell in ring_cells:
            jobs[("ring", cell, c)] = ring_deck(out, lib, c, cell, NRING, T11, f"ring11_{cell}_{c}")
        for cell in ring_cells:
            jobs[("fast", cell, c)] = ring_deck(out, lib, c, cell, NFAST, T5, f"ring5_{cell}_{c}")
        for cell in nm_cells:
            for d in ("up", "dn"):
                jobs[("nm", cell, c, d)] = nm_deck(out, lib, c, cell, d, I0 / 400)
            jobs[("bfly", cell, c)] = bfly_deck(out, lib, c, cell)
    jobs[("rc", rip, "tt")] = ring_deck(out, rclib, "tt", rip, NRING, T11, f"ring11_rc_{rip}_tt")
    jobs[("ring15", rip, "tt")] = ring_deck(out, lib, "tt", rip, 15, 60e-9, f"ring15_{rip}_tt")
    for tag, cl in (("a", CLA), ("b", CLB)):
        jobs[("cmos", tag)] = ring_deck(out, lib, "tt", rip, NRING, T11, f"cmos11_pre_{tag}_tt",
                                        cmos_cl=cl, si=False)
    return sorted(jobs.items(), key=lambda kv: kv[0][0] not in ("ring", "rc", "ring15"))


class RippleTuning:
    """The CMOS load of the ripple bench: 1/f is linear in CL, so a secant from the two
    CMOS-only pre-runs gives the load for the SI ring's frequency; up to two more secant
    steps while the ripple run's rings differ by more than 2 %."""

    def __init__(self, out, lib, cell):
        self.out, self.lib, self.cell = out, lib, cell
        self.cl, self.tune, self.steps, self.res = None, None, 0, {}
        self.key = ("ripple", cell, "tt")

    def deck(self):
        return ring_deck(self.out, self.lib, "tt", self.cell, NRING, T11, f"ripple11_{self.cell}_tt",
                         cmos_cl=self.cl, maxstep=2e-12)

    def __call__(self, key, result, submit):
        self.res[key] = result[0]
        need = [("ring", self.cell, "tt"), ("cmos", "a"), ("cmos", "b")]
        if self.cl is None and key in need and all(k in self.res for k in need):
            fsi = ring_result(self.res[need[0]], NRING)["si"]["f"]
            fa = ring_result(self.res[("cmos", "a")], NRING, si=False, cmos=True)["cmos"]["f"]
            fb = ring_result(self.res[("cmos", "b")], NRING, si=False, cmos=True)["cmos"]["f"]
            q = (1 / fb - 1 / fa) / (CLB - CLA)
            self.cl = CLA + (1 / fsi - 1 / fa) / q
            self.tune = (CLB, fb)
            submit(self.key, self.deck())
        elif key == self.key and self.steps < 2:
            self.steps += 1
            rr = ring_result(result[0], NRING, cmos=True)
            if rr["si"] and rr["cmos"] and abs(rr["cmos"]["f"] / rr["si"]["f"] - 1) > 0.02:
                (c0, f0), c1, f1 = self.tune, self.cl, rr["cmos"]["f"]
                q = (1 / f1 - 1 / f0) / (c1 - c0)
                self.cl = c1 + (1 / rr["si"]["f"] - 1 / f1) / q
                submit(self.key, self.deck())


class Tunings:
    """One RippleTuning per ripple cell, all fed every finished bench."""

    def __init__(self, out, lib, cells):
        self.by_cell = {c: RippleTuning(out, lib, c) for c in cells}

    def __call__(self, key, result, submit):
        for t in self.by_cell.values():
            t(key, result, submit)


def analyse(res, ripple_cl):
    """The results JSON: per ring cell and corner, per noise-margin cell and corner, per
    ripple cell its ripple bench (ripple_cl: {cell: CL}), the checks on the first ripple
    cell, the thesis recomputation."""
    D = {"cells": {}, "nm": {}, "bfly": {}}
    for cell in ct.with_measure("ring"):
        for c in CORNERS:
            D["cells"][f"{cell}/{c}"] = dict(ring=ring_result(res[("ring", cell, c)], NRING)["si"],
                                             fast=ring_result(res[("fast", cell, c)], NFAST)["si"])
    for cell in ct.with_measure("noise_margin"):
        for c in CORNERS:
            D["nm"][f"{cell}/{c}"] = nm_analyse(res[("nm", cell, c, "up")], res[("nm", cell, c, "dn")])
            m, b = butterfly(res[("bfly", cell, c)])
            D["bfly"][f"{cell}/{c}"] = dict(margin=m, lobes=[b[1], b[-1]])
    rips = ct.with_measure("ripple")
    D["ripple_cells"], D["check_cell"] = rips, rips[0]
    D["rc"] = ring_result(res[("rc", rips[0], "tt")], NRING)["si"]
    D["ring15"] = ring_result(res[("ring15", rips[0], "tt")], 15)["si"]
    D["ripple"] = {}
    for c in rips:
        D["ripple"][c] = ring_result(res[("ripple", c, "tt")], NRING, si=True, cmos=True)
        D["ripple"][c]["cl"] = ripple_cl[c]
    D["thesis"] = thesis_noise_margins(1.5)
    return D


def main():
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--extract", default=str(bl.ROOT / "build/extract"))
    ap.add_argument("--rc", default=str(bl.ROOT / "build/extract_rc"))
    ap.add_argument("--out", default=str(bl.ROOT / "build/char_si/ext"))
    ap.add_argument("--json", default=None, help="results (default OUT/results.json)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--pareto", action="store_true", help="the plain vs cascoded Pareto (needs --json)")
    a = ap.parse_args()
    return vc.cli(PROG, a.out, run, a)


def run(a):
    t_start = time.time()
    if a.pareto:
        if not a.json:
            bl.die(PROG, "--json", "the Pareto needs --json")
        return pareto_main(a, t_start)
    rips = ct.with_measure("ripple")
    try:
        cells = set(ct.with_measure("ring") + ct.with_measure("noise_margin") + rips)
        lib = bl.load_lib(a.extract, sorted(cells | {ct.CELLS[c].bias for c in cells}))
        rclib = dict(lib, **bl.load_lib(a.rc, rips[:1]))
    except (OSError, KeyError) as e:
        bl.die(PROG, a.extract, e)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning = Tunings(out, lib, rips)
    try:
        done = bl.run_jobs(decks(out, lib, rclib), a.jobs, "char_si", on_result=tuning)
    except bl.NgspiceError as e:
        bl.die(PROG, a.out, e)
    data = analyse({k: v[0] for k, v in done.items()}, {c: t.cl for c, t in tuning.by_cell.items()})
    data.update(wall=time.time() - t_start, simtime=sum(v[1] for v in done.values()), jobs=a.jobs)
    js = a.json or out / "results.json"
    bl.write_json(js, data)
    print(f"[char_si] done: {data['wall']:.1f}s wall, {data['simtime']:.1f}s of ngspice; wrote {js}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
