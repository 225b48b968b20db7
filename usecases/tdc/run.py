#!/usr/bin/env python3
"""Budrift use case 2 (issue 7): ngspice driver for the EXTRACTED 16-slice TDC line.

    .venv/bin/python usecases/tdc/run.py --ext build/tdc/ext/si_tdc_line.spice --ramp tests/cases/tdc_ramp.txt
        --out build/tdc/sim --json build/tdc/results.json [--corners tt,ss,ff] [--jobs N] [--tag nominal]

Every deck: kit .spiceinit beside it, `.lib cornerMOSlv.lib`, explicit `.temp`,
`.option num_threads=1`.  Bias: the extracted si_bias with an ideal 20 uA reference
drawn from VBP.  Start: an ideal 0 -> 20 uA current step (50 ps) into N0 at T0 = 1.5 ns.
Stop: at T0 + offset every STS<k>/STR<k> gets its own ideal 0 -> 20 uA step (50 ps).
N16 is loaded by an extracted si_inv_f1 input (as the next slice would).
Bit k (thermometer) = the latch of slice k holds the new value of N<k>, read as the
si_iv voltage D<k> at the end of the run (D < VDD/2 <=> Q = 1; rest value of N<k> is
I for odd k, 0 for even k).  Code = number of set bits; bubbles (a set bit above an
unset one) are counted, the code is then the count of set bits.

  edge  one run with no stop: mid-swing crossings of v(N0..N16); the LSB is the mean
        of the slice delays t(N<k+1>) - t(N<k>) over the 16 slices (also the spread).
  ramp  one run per offset of the ramp file; then every code transition (first offset
        with code >= c) is bisected between its ramp neighbours down to RES_PS.
Transfer: T_c = the offset where the code becomes >= c (c = 1..16); code width
W_c = T_{c+1} - T_c (c = 1..15); DNL_c = W_c/LSB - 1; INL_c = (T_c - T_1)/LSB - (c - 1).
"""
import argparse
import json
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}
N = 16
IB = 20e-6
T0 = 1.5e-9
SETTLE = 4.0e-9          # after the stop edge, for the latches and the I-V translators
RES_PS = 10


def deck(d, corner, ext, stop_ps, tstop, save):
    lib, vdd, temp = CORNERS[corner]
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    L = [f"* Budrift usecases/tdc ({corner}: {lib} {vdd} V {temp} C) stop={stop_ps}",
         f".lib cornerMOSlv.lib {lib}", f".temp {temp}", ".option num_threads=1",
         f".include {ext}", f".include {ROOT}/build/extract/si_bias/si_bias.spice",
         f".include {ROOT}/build/extract/si_inv_f1/si_inv_f1.spice",
         f"VDD vdd 0 {vdd}", "XB vbp vdd 0 si_bias", f"IREF vbp 0 {IB}",
         f"ISTART 0 n0 PULSE(0 {IB} {T0} 50p 50p 1 2)",
         "XLOAD n16 nl vbp vdd 0 si_inv_f1"]
    if stop_ps is not None:
        ts = T0 + stop_ps * 1e-12
        for k in range(N):
            L += [f"ISS{k} 0 sts{k} PULSE(0 {IB} {ts} 50p 50p 1 2)", f"ISR{k} 0 str{k} PULSE(0 {IB} {ts} 50p 50p 1 2)"]
    else:
        for k in range(N):
            L += [f"ISS{k} 0 sts{k} 0", f"ISR{k} 0 str{k} 0"]
    pins = ([f"n{k}" for k in range(N + 1)] + [f"sts{k}" for k in range(N)] + [f"str{k}" for k in range(N)]
            + [f"d{k}" for k in range(N)] + ["vbp", "vdd", "0"])
    L.append("XL " + " ".join(pins) + " si_tdc_line")
    L += [f".tran 5p {tstop:.4e} 0 20p", ".control", "run", "wrdata data.txt " + " ".join(save), ".endc", ".end"]
    (d / "deck.sp").write_text("\n".join(L) + "\n")


def ngspice(d):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    t = time.time()
    (d / "data.txt").unlink(missing_ok=True)
    with open(d / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT, env=env)
    if not (d / "data.txt").exists():
        raise RuntimeError(f"ngspice produced no data in {d}")
    rows = [[float(x) for x in ln.split()] for ln in (d / "data.txt").read_text().split("\n") if ln.strip()]
    return [[r[0]] + r[1::2] for r in rows], time.time() - t


def edge_run(out, ext, corner):
    d = out / f"{corner}_edge"
    deck(d, corner, ext, None, T0 + 12e-9, [f"v(n{k})" for k in range(N + 1)])
    rows, dt = ngspice(d)
    t = [r[0] for r in rows]
    cross = []
    for k in range(N + 1):
        v = [r[1 + k] for r in rows]
        i0 = max(i for i in range(len(t)) if t[i] <= T0)
        vlo, vhi = min(v), max(v)
        mid = (vlo + vhi) / 2
        tc = None
        for a in range(i0, len(t) - 1):
            if (v[a] - mid) * (v[a + 1] - mid) <= 0 and v[a] != v[a + 1]:
                tc = t[a] + (mid - v[a]) * (t[a + 1] - t[a]) / (v[a + 1] - v[a])
                break
        cross.append(tc)
    dl = [(cross[k + 1] - cross[k]) for k in range(N) if cross[k + 1] and cross[k]]
    return dict(cross=cross, delays=dl, lsb=sum(dl) / len(dl) if len(dl) == N else None, sim_s=dt)


def code_run(out, ext, corner, stop_ps, vdd):
    d = out / f"{corner}_s{stop_ps:05d}"
    deck(d, corner, ext, stop_ps, T0 + stop_ps * 1e-12 + SETTLE, [f"v(d{k})" for k in range(N)])
    rows, dt = ngspice(d)
    dv = rows[-1][1:]
    bits = [int((dv[k] < vdd / 2) != (k % 2 == 1)) for k in range(N)]
    shutil.rmtree(d / "data.txt", ignore_errors=True)
    return dict(bits=bits, code=sum(bits), bubbles=sum(1 for k in range(N - 1) if bits[k + 1] > bits[k]),
                dv=dv, sim_s=dt)


def sweep(out, ext, corner, ramp, ex):
    vdd = CORNERS[corner][1]
    res = {}
    futs = {s: ex.submit(code_run, out, ext, corner, s, vdd) for s in ramp}
    edge = ex.submit(edge_run, out, ext, corner)
    for s, f in futs.items():
        res[s] = f.result()
    # bisect every transition: T_c = min offset with code >= c
    trans = {}
    for c in range(1, N + 1):
        lo = max([s for s in ramp if res[s]["code"] < c], default=None)
        hi = min([s for s in ramp if res[s]["code"] >= c and (lo is None or s > lo)], default=None)
        trans[c] = [lo, hi]
    while True:
        todo = {}
        for c, (lo, hi) in trans.items():
            if lo is not None and hi is not None and hi - lo > RES_PS:
                m = (lo + hi) // 2
                todo.setdefault(m, []).append(c)
        if not todo:
            break
        fs = {m: ex.submit(code_run, out, ext, corner, m, vdd) for m in todo if m not in res}
        for m, f in fs.items():
            res[m] = f.result()
        for m, cs in todo.items():
            for c in cs:
                if res[m]["code"] >= c:
                    trans[c][1] = m
                else:
                    trans[c][0] = m
    e = edge.result()
    T = {c: (None if hi is None or lo is None else (lo + hi) / 2) for c, (lo, hi) in trans.items()}
    out_r = dict(edge=e, runs={str(s): r for s, r in sorted(res.items())}, ramp=ramp,
                 trans={str(c): T[c] for c in T}, res_ps=RES_PS)
    lsb = e["lsb"] * 1e12 if e["lsb"] else None
    out_r["lsb_ps"] = lsb
    if lsb and all(T[c] is not None for c in range(1, N + 1)):
        out_r["dnl"] = {str(c): (T[c + 1] - T[c]) / lsb - 1 for c in range(1, N)}
        out_r["inl"] = {str(c): (T[c] - T[1]) / lsb - (c - 1) for c in range(1, N + 1)}
        out_r["max_abs_dnl"] = max(abs(v) for v in out_r["dnl"].values())
        out_r["max_abs_inl"] = max(abs(v) for v in out_r["inl"].values())
    out_r["bubbles"] = sum(r["bubbles"] for r in res.values())
    out_r["nruns"] = len(res)
    out_r["ramp_lsb_max"] = max(ramp) / lsb if lsb else None
    return out_r


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ext", required=True)
    ap.add_argument("--ramp", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    t0 = time.time()
    ramp = [int(float(ln)) for ln in Path(a.ramp).read_text().split("\n") if ln.strip() and not ln.startswith("#")]
    out = Path(a.out).resolve()
    ext = str(Path(a.ext).resolve())
    res = {"corners": {}, "jobs": a.jobs}
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for c in a.corners.split(","):
            r = sweep(out, ext, c, ramp, ex)
            res["corners"][c] = r
            print(f"[tdc] {c}: LSB {r['lsb_ps']:.1f} ps, max|DNL| {r.get('max_abs_dnl', float('nan')):.3f}, "
                  f"max|INL| {r.get('max_abs_inl', float('nan')):.3f}, bubbles {r['bubbles']}, {r['nruns']} runs", flush=True)
    res["wall_s"] = time.time() - t0
    Path(a.json).write_text(json.dumps(res, indent=1))
    print(f"[tdc] wrote {a.json} ({res['wall_s']:.1f} s)")


if __name__ == "__main__":
    main()
