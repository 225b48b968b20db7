#!/usr/bin/env python3
"""Budrift use case 3 (issue 8): ngspice benches for the EXTRACTED phase detectors.

    .venv/bin/python usecases/pd/pd_bench.py --si build/pd/ext/si_bbpd.spice --pfd build/pd/ext/pfd.spice
        --tdc build/tdc/results.json --out build/pd/sim --json build/pd/results.json [--jobs N]

Every deck: kit .spiceinit beside it in a folder of its own, `.lib cornerMOSlv.lib`,
explicit `.temp`, `.option num_threads=1`, run by char/si's run_ngspice.
One run = one edge pair (the sweep runs BATCH of them per deck, the clocks altered between
them): clock A rises at T0, clock B at T0 + dt (dt > 0: A
leads, the right answer is UP; dt < 0: B leads, DN), both ideal 0..VDD
sources with RISE edges, high for THIGH, then low again.

  si   the Magic-extracted si_bbpd slice (si_vi x2, si_latch_rs, si_iv x2, si_bias),
       VBP from an ideal I0 = 20 uA drawn out of VBP (so it is counted in
       i(VDD)).  Decision: UP and DN sampled just before the clocks fall
       (T0 + THIGH - 50 ps): UP > VDD/2 > DN -> "UP", DN > VDD/2 > UP -> "DN",
       anything else -> none.  Right = the decision equals the sign of dt.  The run ends as the
       clocks start to fall (nothing later enters a figure).
  pfd  the Magic-extracted pfd (nand2_x1/inv_x1 row).  Net correction
       w = integral(UP - DN) dt / VDD over the event.  Right = w has the sign of dt
       and |w| >= |dt| / 4 (a smaller net pulse is counted as the dead zone).
  Both outputs carry a 2 fF load each.

Steps: |dt| from 1 ns down to 0.1 ps (and exactly one TDC LSB), both signs,
at tt, ss, ff (char/si CORNERS); then, per detector, corner and sign, a
bisection (BISECT halvings in log scale) between the smallest |dt| of the
unbroken right run and the next smaller one that failed: the smallest
resolvable step.  Supply current: i(VDD) of the dt = +LSB run, peak above the
pre-edge average and peak-to-peak over the event (maxstep 5 ps).

The TDC LSB per corner is the one the TDC measured on its extracted line
(--tdc build/tdc/results.json, written by usecases/tdc before this runs).

Exit 0 with the JSON written (the tests and the report judge it). Exit 2, one line on stderr
and no JSON, on an input it cannot read, an ngspice run that gives no data or an internal
error (verify/vcommon.py cli).
"""
import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char" / "si"))
import benchlib  # noqa: E402  (char/si's bench library: the one ngspice runner; CORNERS, I0)
import vcommon as vc  # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)

run_ngspice = benchlib.run_ngspice
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {c: benchlib.CORNERS[c] for c in ("tt", "ss", "ff")}
I0 = benchlib.I0
T0, RISE, CLOAD = 1.0e-9, 30e-12, 2e-15
THIGH = {"si": 8e-9, "pfd": 3e-9}
MAGS = [1e-9, 500e-12, 200e-12, 100e-12, 50e-12, 20e-12, 10e-12, 5e-12, 2e-12, 1e-12, 0.5e-12, 0.2e-12, 0.1e-12]
BISECT = 4
BATCH = 14                 # edge pairs per ngspice deck in the sweep (half a detector-corner's sweep)
SUBCKT = {"si": ("si_bbpd", "A B UP DN VBP VDD VSS"), "pfd": ("pfd", "A B UP DN VDD VSS")}


# ------------------------------------------------------------------ TDC LSB
def tdc_lsb(path):
    """{corner: seconds}, source text: the LSB the TDC measured on its extracted line
    (usecases/tdc, results.json: corners.<c>.lsb_ps), per corner."""
    try:
        cs = json.load(open(path))["corners"]
        return ({c: cs[c]["lsb_ps"] * 1e-12 for c in CORNERS},
                f"TDC LSB per corner from {path} (mean slice delay of the extracted 16-slice line)")
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise vc.VerifyError(f"{path}: no TDC LSB per corner ({type(e).__name__}: {e})")


# ------------------------------------------------------------------ decks
def clocks(kind, dt, vdd):
    """The PWL points of clocks A and B for one edge pair."""
    ta, tb = T0 + max(0.0, -dt), T0 + max(0.0, dt)
    th = THIGH[kind]
    return [f"0 0 {t:.6e} 0 {t + RISE:.6e} {vdd} {T0 + th:.6e} {vdd} {T0 + th + RISE:.6e} 0" for t in (ta, tb)]


def tstop(kind, dt):
    """A run's end. The SI detector's figures are all read by its sample, 50 ps before the clocks
    fall (T0 + THIGH): its run ends as they start to fall. The PFD's net correction w takes in the
    clocks' fall too (their edges couple into UP and DN): its run ends |dt| + 1 ns after the fall."""
    return T0 + THIGH[kind] if kind == "si" else T0 + abs(dt) + THIGH[kind] + 1.0e-9


def deck(d, corner, ext, kind, dts, maxstep):
    """One ngspice deck for the edge pairs dts, run one after another (`alter` of the clocks'
    PWL between `tran`s: the netlist is read once; each run's data is the same as a deck of
    its own, measured 0.0 apart)."""
    lib, vdd, temp = CORNERS[corner]
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    name, pins = SUBCKT[kind]
    a, b = clocks(kind, dts[0], vdd)
    L = [f"* Budrift usecases/pd: {kind} dt={', '.join(f'{dt:.4e}' for dt in dts)} ({corner}: {lib} {vdd} V {temp} C)",
         f".lib cornerMOSlv.lib {lib}", f".temp {temp}", ".option num_threads=1", f".include {ext}",
         f"VDD vdd 0 {vdd}", f"VA a 0 PWL({a})", f"VB b 0 PWL({b})", f"CU up 0 {CLOAD}", f"CD dn 0 {CLOAD}"]
    if kind == "si":
        L += [f"IREF vbp 0 {I0}", f"XPD a b up dn vbp vdd 0 {name}"]
    else:
        L += [f"XPD a b up dn vdd 0 {name}"]
    L += [".control", "set appendwrite"]
    for i, dt in enumerate(dts):
        if i:
            a, b = clocks(kind, dt, vdd)
            L += [f"alter @va[pwl] = [ {a} ]", f"alter @vb[pwl] = [ {b} ]"]
        L += [f"tran 1p {tstop(kind, dt):.4e} 0 {maxstep:.2e}",
              "wrdata data.txt i(VDD) v(up) v(dn)", "destroy all"]
    L += [".endc", ".end"]
    (d / "deck.sp").write_text("\n".join(L) + "\n")
    return d


def analyse(rows, kind, corner, dt):
    vdd = CORNERS[corner][1]
    t = [r[0] for r in rows]
    i = [-r[1] for r in rows]
    up = [r[2] for r in rows]
    dn = [r[3] for r in rows]
    ts = T0 + THIGH[kind] - 50e-12
    k = max(j for j in range(len(t)) if t[j] <= ts)
    pre = [i[j] for j in range(len(t)) if 0.5 * T0 <= t[j] <= T0]
    iavg = sum(pre) / len(pre) if pre else None
    ev = [i[j] for j in range(len(t)) if T0 <= t[j] <= ts]
    r = dict(dt=dt, up=up[k], dn=dn[k], iavg=iavg, ipk=max(ev) - iavg if iavg is not None else None,
             ipp=max(ev) - min(ev), imax=max(ev), upmax=max(up), dnmax=max(dn))
    if kind == "si":
        dec = "UP" if up[k] > vdd / 2 > dn[k] else "DN" if dn[k] > vdd / 2 > up[k] else "none"
        r["decision"] = dec
        r["right"] = dec == ("UP" if dt > 0 else "DN")
    else:
        w = 0.0
        for j in range(len(t) - 1):
            if t[j] >= T0 - 0.1e-9:
                w += (t[j + 1] - t[j]) * ((up[j] - dn[j]) + (up[j + 1] - dn[j + 1])) / 2 / vdd
        r["w"] = w
        r["right"] = w * dt > 0 and abs(w) >= abs(dt) / 4
    return r


def job(out, ext, kind, corner, dts, tag, maxstep=None):
    """The edge pairs dts in one deck (folder named after the first); [result per dt]."""
    dt = dts[0]
    d = out / f"{tag}_{corner}_{'p' if dt > 0 else 'm'}{abs(dt) * 1e15:.0f}fs"
    ms = maxstep or (5e-12 if kind == "pfd" else 10e-12)
    rows, sec = run_ngspice(deck(d, corner, ext, kind, dts, ms))
    res = [analyse(p, kind, corner, x) for p, x in zip(benchlib.split_runs(rows, len(dts), d), dts)]
    for r in res:
        r["sim_s"] = sec / len(dts)
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--si", required=True)
    ap.add_argument("--pfd", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--tdc", required=True, help="build/tdc/results.json (the TDC LSB per corner)")
    a = ap.parse_args()
    return vc.cli("pd_bench.py", a.out, run, a)


def run(a):
    t_start = time.time()
    for path in (a.si, a.pfd):
        vc.check_text_file(path, "netlist")
    out = Path(a.out).resolve()
    ext = {"si": str(Path(a.si).resolve()), "pfd": str(Path(a.pfd).resolve())}
    lsb, lsb_src = tdc_lsb(a.tdc)
    print(f"[pd] {lsb_src}: " + ", ".join(f"{c} {v * 1e12:.1f} ps" for c, v in lsb.items()), flush=True)
    res = {"lsb": lsb, "lsb_source": lsb_src, "corners": {c: list(v) for c, v in CORNERS.items()},
           "sweep": {}, "bisect": {}, "resolvable": {}, "spike": {},
           "t0": T0, "rise": RISE, "thigh": THIGH, "cload": CLOAD, "bisect_steps": BISECT}
    ex = ThreadPoolExecutor(max_workers=a.jobs)
    futs = {}
    for kind in ("si", "pfd"):
        for c in CORNERS:
            dts = [s * m for m in sorted(set(MAGS + [lsb[c]]), reverse=True) for s in (1, -1)]
            for k in range(0, len(dts), BATCH):
                futs[(kind, c, tuple(dts[k:k + BATCH]))] = ex.submit(job, out, ext[kind], kind, c, dts[k:k + BATCH], kind)
    for (kind, c, dts), f in futs.items():
        for dt, r in zip(dts, f.result()):
            res["sweep"].setdefault(kind, {}).setdefault(c, {})[f"{dt:.4e}"] = r
    print(f"[pd] sweep done ({time.time() - t_start:.1f} s)", flush=True)

    # bisection per detector, corner, sign (the searches run in parallel)
    def search(kind, c, s):
        sw = res["sweep"][kind][c]
        mags = sorted({abs(float(k)) for k in sw}, reverse=True)
        ok = [sw[f"{s * m:.4e}"]["right"] for m in mags]
        if not ok[0]:
            return dict(resolvable=None, note="wrong already at the largest step", steps=[])
        n = next((j for j in range(len(ok)) if not ok[j]), None)
        if n is None:
            return dict(resolvable=mags[-1], note=f"right down to the smallest step tried ({mags[-1] * 1e12:.2f} ps)",
                        steps=[])
        hi, lo = mags[n - 1], mags[n]          # hi right, lo wrong
        steps = []
        for _ in range(BISECT):
            mid = math.sqrt(hi * lo)
            (r,) = job(out, ext[kind], kind, c, [s * mid], f"{kind}_bis")
            steps.append(r)
            if r["right"]:
                hi = mid
            else:
                lo = mid
        return dict(resolvable=hi, first_wrong=lo, steps=steps, note="bisection")
    bf = {(kind, c, s): ex.submit(search, kind, c, s) for kind in ("si", "pfd") for c in CORNERS for s in (1, -1)}
    for (kind, c, s), f in bf.items():
        res["bisect"].setdefault(kind, {}).setdefault(c, {})["lead" if s > 0 else "lag"] = f.result()
    ex.shutdown()
    for kind in ("si", "pfd"):
        for c in CORNERS:
            b = res["bisect"][kind][c]
            v = [b[x]["resolvable"] for x in ("lead", "lag")]
            res["resolvable"].setdefault(kind, {})[c] = None if None in v else max(v)
            sw = res["sweep"][kind][c]
            lr = sw[f"{lsb[c]:.4e}"], sw[f"{-lsb[c]:.4e}"]
            res["spike"].setdefault(kind, {})[c] = dict(iavg=lr[0]["iavg"], ipk=lr[0]["ipk"], ipp=lr[0]["ipp"])
            res.setdefault("at_lsb", {}).setdefault(kind, {})[c] = lr[0]["right"] and lr[1]["right"]
            rv = res["resolvable"][kind][c]
            print(f"[pd] {kind:3s} {c}: right at +/-LSB: {res['at_lsb'][kind][c]}; smallest resolvable "
                  f"{rv * 1e12 if rv else float('nan'):.3f} ps; supply avg {lr[0]['iavg'] * 1e6:.1f} uA "
                  f"peak +{lr[0]['ipk'] * 1e6:.1f} uA", flush=True)
    # dead zone of the PFD: the |dt| below which the net correction is < |dt|/4 (either sign)
    for c in CORNERS:
        dz = res["resolvable"]["pfd"][c]
        res.setdefault("deadzone", {})[c] = dz
    res["wall_s"] = time.time() - t_start
    res["jobs"] = a.jobs
    res["ndecks"] = sum(1 for _ in out.glob("*/deck.sp"))
    benchlib.write_json(a.json, res)            # through a temporary file: whole or not at all
    print(f"[pd] wrote {a.json} ({res['wall_s']:.1f} s wall, {a.jobs} jobs)")


if __name__ == "__main__":
    sys.exit(main())
