#!/usr/bin/env python3
"""Budrift use case 1 (issue 6): ngspice driver for the EXTRACTED ring DCO.

    .venv/bin/python usecases/dco/dco_bench.py --ext build/dco/ext/si_dco_ring.spice
        --out build/dco/sim --json build/dco/results.json [--jobs N] [--corners tt,ss] [--codes-only]

Benches (every deck: kit .spiceinit beside it, `.lib cornerMOSlv.lib`, explicit
`.temp`, `.option num_threads=1`; decks run in parallel, one ngspice each; the first runs of
a corner's codes share two decks, the code bits `alter`ed between their transients):
  code  the Magic-extracted si_dco_ring (10 si_inv_f1 + 1 si_inv_f2 stages, si_iv tap, bank) for every
        code 0..15 at tt (mos_tt 1.20 V 25 C), ss (mos_ss 1.08 V 125 C) and
        ss27 (mos_ss 1.08 V 27 C).  The bank's unit current Iu = 3 uA is an
        ideal source from VDD into IREF (it is counted in the supply current);
        code bits are ideal 0 / VDD sources.  Stage bias = (2 + code) * Iu.
        Start-up kick: a one-shot 20 uA, 0.2 ns current pulse into N0 at 0.1 ns
        (the DC operating point is a metastable balanced state).
        Frequency: mean period between rising mid-swing crossings of v(N0)
        and, separately, of v(CLK) (the si_iv tap output, also its min/max
        over those periods: it must swing rail to rail)
        after 1.2 periods (every whole period after that, at least 2, in a first run of 4.4
        estimated periods at a maximum step of 3.8 / 400 of them; if fewer were seen on N0 or
        on CLK the deck is rerun twice as long, at twice the step).  Average supply current: the integral of
        -i(VDD) over those whole periods / their duration.  --corners: the code bench at those corners
        only; --codes-only: the code bench alone (no cmos and spike benches).
  cmos  two pre-runs of an 11-stage sg13g2_inv_1 ring (kit netlist) with a
        load CL per node, then the spike bench: the extracted DCO at code 5
        (21 uA, the stage's design bias) and the inv_1 ring with CL tuned
        (linear in CL between the pre-runs) to the DCO's frequency, on separate
        supplies in ONE transient (maxstep 5 ps).  Reported: peak-to-peak and
        peak-above-average of each supply current.  Compared only.

    dco_bench.py --family cascode --ext build/dco/ext_c/si_dco_ring.spice --out ... --json ...
  (issue 16) the cascoded ring (assemble.py --family cascode: VBPC pin, no CLK tap): every
        code at tt/ss/ss27, then the pushing bench.
    dco_bench.py [--family cascode] --push-only --ext build/dco/ext/si_dco_ring.spice ...  the pushing bench alone.
  push  frequency pushing: the same code deck with VDD (ring, bank and IREF's source) at
        VDD -/+ DV, codes PUSH_CODES at PUSH_CORNERS (or --corners); df/dVDD = (f+ - f-) / (2 DV) / f0 in %/V,
        f0 = (f+ + f-) / 2 (no third run; equal to f(VDD) to second order in DV).

Exit 0 with the JSON written (the tests and the reports judge it). Exit 2, one line on stderr
and no JSON, on an input it cannot read, an ngspice run that gives no data or an internal error
(verify/vcommon.py cli).
"""
import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "char" / "si"))
import benchlib  # noqa: E402  (char/si's bench library: the one ngspice runner and ring analysis)
import vcommon as vc  # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)

run_ngspice = benchlib.run_ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125), "ss27": ("mos_ss", 1.08, 27),
           # Monte Carlo (`--mc`): the kit's tt with its per-device mismatch section
           "tt_mm": ("mos_tt_mismatch", 1.20, 25)}
RUN_CORNERS = ("tt", "ss", "ss27")
IU = 3e-6
KICK = "PULSE(0 20u 0.1n 20p 20p 0.2n 1)"
NSTAGE = 11
SPIKE_CODE = 5
# a rough period for code 0 per corner (only sets the first simulated time;
# a deck that shows too few periods is rerun longer)
P0 = {"tt": 27e-9, "ss": 30e-9, "ss27": 34e-9, "tt_mm": 27e-9}
NPER, SETTLE = 2, 1.2       # periods measured, periods skipped after the kick
# the first run lasts SETTLE + NPER + MARGIN estimated periods: room for NPER + 1 whole periods on N0
# and on CLK (which lags) while the estimate is up to ~6 % short (0.6 instead of MARGIN: a third of
# the plain ring's first runs came back short and ran again twice as long, from the start). The
# maximum step, (SETTLE + NPER + 0.6) / 400 estimated periods (~105 points a period), sets the cost
# of every run; the step before, 1.5 times finer, gave f within 0.25 %, the supply current within
# 0.6 % and the pushing within 0.5 % of these (every code and corner of both rings; tests/test_dco.py
# runs both steps at tt): a small part of the smallest code step (over 4 % of f), of the CLK check's
# 1 % and of the pushing goal's factor 5
MARGIN, STEP_PERIODS = 1.2, (SETTLE + NPER + 0.6) / 400
PUSH_CODES, PUSH_CORNERS, DV = (0, 8, 15), ("tt", "ss"), 0.05     # pushing: ends and mid code, +/- 50 mV
# family -> the ring's pins before and after the code bits (the reference source drives "iref"),
# the extra saved vector, the speed-up of P0, the rise of the frequency per code step (the estimate
# P0 * speed-up / (1 + rise * code); the cascoded ring's flattens at the top codes)
FAMILY = {"plain": ("iref", "vbp n0 clk", ["v(clk)"], 1.0, 0.25),
          "cascode": ("irefl iref", "vbp vbpc n0", [], 0.55, 0.18)}   # Iu into the cascoded bank's VBN


def supply(corner, dv=0.0):
    return round(CORNERS[corner][1] + dv, 4)


def deck(d, corner, title, body, runs, save, seed=None, dv=0.0):
    """runs: [(tstop, maxstep, alter lines)], one transient each in this ngspice (the netlist is
    read once; `alter` lines change sources before their run), appended to data.txt."""
    lib, _, temp = CORNERS[corner]
    vdd = supply(corner, dv)
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    L = [f"* Budrift usecases/dco: {title} ({corner}: {lib} {vdd} V {temp} C)",
         f".lib cornerMOSlv.lib {lib}", f".temp {temp}", ".option num_threads=1"]
    if seed is not None:   # the mismatch sample: same seed, same netlist -> same draws per device
        L.append(f".option seed={seed}")
    L += [ln.replace("$VDD", f"{vdd}") for ln in body]
    L += [".control", "set appendwrite"]
    for tstop, maxstep, alters in runs:
        L += alters + [f"tran 1p {tstop:.4e} 0 {maxstep:.3e}", "wrdata data.txt " + " ".join(save), "destroy all"]
    L += [".endc", ".end"]
    (d / "deck.sp").write_text("\n".join(L) + "\n")
    return d


def code_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def dco_lines(ext, code, sup="vdd", pfx="", family="plain"):
    bits = code_bits(code)
    pre, mid = (" ".join(f"{pfx}{n}" for n in FAMILY[family][k].split()) for k in (0, 1))
    L = [f".include {ext}", f"V{pfx}DD {sup} 0 $VDD", f"I{pfx}REF {sup} {pfx}iref {IU:.3e}"]
    L += [f"V{pfx}B{k} {pfx}b{k} 0 {'$VDD' if b else 0}" for k, b in enumerate(bits)]
    L.append(f"X{pfx}DCO {pre} {pfx}b0 {pfx}b1 {pfx}b2 {pfx}b3 {mid} {sup} 0 si_dco_ring")
    L.append(f"I{pfx}K 0 {pfx}n0 {KICK}")
    return L


def cmos_lines(cl, sup="vddc"):
    L = [f".include {STDCELL}", f"VDDC {sup} 0 $VDD"]
    L += [f"XC{i} c{(i + 1) % NSTAGE} c{i} {sup} 0 sg13g2_inv_1" for i in range(NSTAGE)]
    L += [f"CL{i} c{i} 0 {cl:.5e}" for i in range(NSTAGE)]
    L.append("IKC 0 c0 PULSE(0 200u 0.1n 20p 20p 0.1n 1)")
    return L


def osc(t, v, isup, t0):
    """char/si's period/supply analysis over the whole periods after t0, plus the
    peak of the supply current above its average."""
    r = benchlib.osc(t, v, isup, t0)
    if r:
        r.pop("win")
        r["ipk"] = r["imax"] - r["iavg"]
    return r


def estimate(corner, code, family):
    """The period estimate of a code (only sets the simulated time)."""
    _, _, _, speed, rise = FAMILY[family]
    return P0[corner] * speed / (1 + rise * code)


def measure(rows, corner, dv, pest, tstop, attempt, clk):
    """The code's result from one run, or None when N0 (or CLK, which lags N0) shows fewer than
    NPER whole periods after the settling (the deck must run longer)."""
    t = [r[0] for r in rows]
    t0 = SETTLE * pest if attempt == 0 else 0.35 * tstop
    r = osc(t, [x[2] for x in rows], [x[1] for x in rows], t0)
    if not r:
        return None
    # the I-V tap output CLK: same window rule, its own crossings
    c = osc(t, [x[4] for x in rows], [x[1] for x in rows], t0) if clk else None
    r.update(vbp=rows[-1][3], tstop=tstop, attempts=attempt + 1, vdd=CORNERS[corner][1] + dv,
             clk=dict(f=c["f"], vmin=c["vmin"], vmax=c["vmax"]) if c else None)
    return r if c or not clk else dict(r, short_clk=True)


def codes_job(out, ext, corner, codes, tag, seed=None, family="plain", dv=0.0, with_clk=True):
    """{code: result} of codes at one corner (VDD + dv): the first runs of all codes in one
    ngspice (the code bits altered between them), then each code whose run was too short alone,
    twice as long, up to 3 more times (N0 and, unless with_clk is False, the CLK tap: the
    pushing bench needs N0 alone)."""
    clk = with_clk and bool(FAMILY[family][2])
    save = ["i(VDD)", "v(n0)", "v(vbp)"] + (FAMILY[family][2] if clk else [])
    vdd = supply(corner, dv)
    pest = {c: estimate(corner, c, family) for c in codes}
    runs = [((SETTLE + NPER + MARGIN) * pest[c], STEP_PERIODS * pest[c],
             [] if i == 0 else [f"alter @vb{k}[dc] = {vdd if b else 0}" for k, b in enumerate(code_bits(c))])
            for i, c in enumerate(codes)]
    d = deck(out / f"{tag}_{corner}_c{codes[0]:02d}x{len(codes)}", corner, f"extracted DCO codes {codes}",
             dco_lines(ext, codes[0], family=family), runs, save, seed, dv)
    rows, dt = run_ngspice(d)
    res = {}
    for c, part, (tstop, maxstep, _) in zip(codes, benchlib.split_runs(rows, len(codes), d), runs):
        r = measure(part, corner, dv, pest[c], tstop, 0, clk)
        tsim = dt / len(codes)
        for attempt in range(1, 4):
            if r and not r.get("short_clk"):
                break
            tstop, maxstep = 2 * tstop, 2 * maxstep
            dd = deck(out / f"{tag}_{corner}_c{c:02d}", corner, f"extracted DCO code {c}",
                      dco_lines(ext, c, family=family), [(tstop, maxstep, [])], save, seed, dv)
            part, t1 = run_ngspice(dd)
            tsim += t1
            r = measure(part, corner, dv, pest[c], tstop, attempt, clk)
        res[c] = dict(r, sim_s=tsim) if r else dict(f=None, sim_s=tsim, tstop=tstop, attempts=4)
        res[c].pop("short_clk", None)
    return res


def code_groups(codes):
    """codes split in two interleaved decks (slow and fast codes in each: the decks last alike)."""
    return [tuple(codes[0::2]), tuple(codes[1::2])]


def cmos_job(out, cl, tag, fguess):
    tstop = 6 / fguess
    d = deck(out / f"cmos_{tag}", "tt", f"inv_1 ring CL={cl:.3e}", cmos_lines(cl), [(tstop, tstop / 3000, [])],
             ["i(VDDC)", "v(c0)"])
    rows, dt = run_ngspice(d)
    t = [r[0] for r in rows]
    r = osc(t, [x[2] for x in rows], [x[1] for x in rows], 0.3 * tstop)
    if r:
        r.update(cl=cl, sim_s=dt)
    return r


def spike_job(out, ext, cl, f):
    tstop = (SETTLE + NPER + 0.6) / f
    body = dco_lines(ext, SPIKE_CODE) + cmos_lines(cl)
    d = deck(out / "spike_tt", "tt", "spike: DCO beside inv_1 ring", body, [(tstop, 5e-12, [])],
             ["i(VDD)", "v(n0)", "i(VDDC)", "v(c0)"])
    rows, dt = run_ngspice(d)
    t = [r[0] for r in rows]
    t0 = SETTLE / f
    si = osc(t, [x[2] for x in rows], [x[1] for x in rows], t0)
    cm = osc(t, [x[4] for x in rows], [x[3] for x in rows], t0)
    return dict(si=si, cmos=cm, cl=cl, sim_s=dt, code=SPIKE_CODE, maxstep=5e-12)


def monte_carlo(a, out, ext, t_start):
    """N mismatch samples (seeds 1..N) of the extracted ring, every code at tt: the fraction
    of samples whose frequency still rises strictly over all 16 codes."""
    res = {"corner": "tt_mm", "lib": CORNERS["tt_mm"][0], "samples": {}, "jobs": a.jobs}
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(codes_job, out / f"mc{s:03d}", ext, "tt_mm", g, "ring", s): s
                for s in range(1, a.mc + 1) for g in code_groups(range(16))}
        for n, fu in enumerate(as_completed(futs), 1):
            s = futs[fu]
            for code, r in fu.result().items():
                res["samples"].setdefault(s, {})[code] = r.get("f")
                print(f"[dco-mc] {n}/{len(futs)} sample {s} code {code}: "
                      f"{r['f'] / 1e6:.2f} MHz" if r.get("f") else f"[dco-mc] {n}/{len(futs)} sample {s} code {code}: no osc",
                      flush=True)
    for s, fs in res["samples"].items():
        f = [fs[c] for c in range(16)]
        res["samples"][s] = {"f": f, "monotonic": all(x is not None for x in f) and
                             all(b > a_ for a_, b in zip(f, f[1:]))}
    res["fraction_monotonic"] = sum(v["monotonic"] for v in res["samples"].values()) / a.mc
    res["wall_s"] = time.time() - t_start
    benchlib.write_json(a.json, res)            # through a temporary file: whole or not at all
    print(f"[dco-mc] {res['fraction_monotonic'] * 100:.0f} % of {a.mc} samples monotonic; wrote {a.json}")


def push_jobs(ex, out, ext, tag, family, corners=PUSH_CORNERS):
    """Futures of the pushing bench: VDD -/+ DV at the pushing codes of the corners (one deck per
    corner and VDD)."""
    return {ex.submit(codes_job, out / f"{tag}_dv{dv:+.2f}", ext, c, PUSH_CODES, tag, None, family, dv, False): (tag, c, dv)
            for c in corners for dv in (-DV, DV)}


def pushing(runs):
    """{corner: {code: %/V}} from {(corner, code, dv): f}: (f+ - f-) / (2 DV) / ((f+ + f-) / 2)."""
    res = {}
    for (c, code, dv), f in runs.items():
        if dv > 0:
            fm = runs.get((c, code, -dv))
            res.setdefault(c, {})[code] = None if None in (f, fm) else (f - fm) / dv / (f + fm) * 100
    return res


def main_cascode(a, out, ext, t_start):
    """Issue 16: the cascoded ring's codes at every corner (unless --push-only) and the pushing
    bench (the plain or the cascoded ring)."""
    res = {"family": a.family, "codes": {c: {} for c in RUN_CORNERS}, "iu": IU, "stages": NSTAGE, "dv": DV}
    runs, sim_s = {}, 0.0
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        if a.family == "cascode" and not a.push_only:
            for corner in a.corners or RUN_CORNERS:
                for g in code_groups(range(16)):
                    futs[ex.submit(codes_job, out, ext, corner, g, "ring", None, a.family)] = ("codes", corner, 0)
        futs.update(push_jobs(ex, out, ext, "push", a.family, a.corners or PUSH_CORNERS))
        for fu in as_completed(futs):
            kind, c, dv = futs[fu]
            for code, r in fu.result().items():
                sim_s += r["sim_s"]
                if kind == "codes":
                    res["codes"][c][code] = r
                else:
                    runs.setdefault(kind, {})[(c, code, dv)] = r.get("f")
                fs = f"{r['f'] / 1e6:8.2f} MHz" if r.get("f") else "  no oscillation"
                print(f"[dco-{a.family}] {kind:6s} {c:4s} code {code:2d} dv {dv:+.2f}: {fs} ({r['sim_s']:.1f} s)", flush=True)
    res["push"] = pushing(runs["push"])
    res["push_f"] = {f"{c}/{code}/{dv:+.2f}": f for (c, code, dv), f in runs["push"].items()}
    res["sim_s"] = sim_s             # ngspice seconds of every run (CI time)
    res["wall_s"], res["jobs"] = time.time() - t_start, a.jobs
    benchlib.write_json(a.json, res)            # through a temporary file: whole or not at all
    print(f"[dco-{a.family}] pushing (%/V): {res['push']}")
    print(f"[dco-{a.family}] wrote {a.json} ({res['wall_s']:.1f} s wall, {a.jobs} jobs)")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ext", required=True)
    ap.add_argument("--family", default="plain", choices=sorted(FAMILY))
    ap.add_argument("--push-only", action="store_true", help="the pushing bench alone")
    ap.add_argument("--codes-only", action="store_true", help="the code bench alone (no cmos and spike benches)")
    ap.add_argument("--corners", default=None, type=lambda s: tuple(s.split(",")),
                    help="comma-separated corners of the benches run (default: tt,ss,ss27 for the codes, "
                         "tt,ss for the pushing)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--mc", type=int, default=0, help="Monte Carlo: N mismatch samples x 16 codes at tt")
    a = ap.parse_args()
    bad = [c for c in a.corners or () if c not in RUN_CORNERS]
    if bad:
        ap.error(f"--corners: unknown corner(s) {','.join(bad)} (known: {','.join(RUN_CORNERS)})")
    return vc.cli("dco_bench.py", a.out, run, a)


def run(a):
    t_start = time.time()
    vc.check_text_file(a.ext, "netlist")
    out = Path(a.out).resolve()
    ext = str(Path(a.ext).resolve())
    if a.family == "cascode" or a.push_only:
        return main_cascode(a, out, ext, t_start)
    if a.mc:
        return monte_carlo(a, out, ext, t_start)
    corners = a.corners or RUN_CORNERS
    if "tt" not in corners and not a.codes_only:
        raise vc.VerifyError("--corners: the spike bench is at tt: add tt to --corners or give --codes-only")
    res = {"codes": {c: {} for c in corners}, "iu": IU, "stages": NSTAGE, "kick": KICK, "nper": NPER}
    CL_A, CL_B = 60e-15, 140e-15
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        for g in code_groups(range(16)):
            for corner in corners:
                futs[ex.submit(codes_job, out, ext, corner, g, "ring")] = ("codes", corner, None)
        for tag, cl in () if a.codes_only else (("a", CL_A), ("b", CL_B)):
            futs[ex.submit(cmos_job, out, cl, tag, 94e6 * 100e-15 / cl)] = ("cmos", tag, cl)
        for fu in as_completed(futs):
            kind, x, y = futs[fu]
            r = fu.result()
            if kind == "cmos":
                res.setdefault("cmos_pre", {})[x] = r
                print(f"[dco] cmos pre {x}: CL={y:.2e} f={r['f'] / 1e6:.1f} MHz" if r else f"[dco] cmos pre {x}: no osc")
            else:
                for code, rc in r.items():
                    res[kind][x][code] = rc
                    fs = f"{rc['f'] / 1e6:8.2f} MHz" if rc.get("f") else "  no oscillation"
                    print(f"[dco] {kind:5s} {x:4s} code {code:2d}: {fs}  ({rc['sim_s']:.1f} s)", flush=True)
    if not a.codes_only:
        # spike bench: inv_1 ring CL tuned to the DCO's tt frequency at SPIKE_CODE
        fsi = res["codes"]["tt"][SPIKE_CODE]["f"]
        pa, pb = res["cmos_pre"]["a"], res["cmos_pre"]["b"]
        # period is linear in CL: per = p0 + k*CL
        k = (pb["per"] - pa["per"]) / (CL_B - CL_A)
        cl = CL_A + (1 / fsi - pa["per"]) / k
        res["spike"] = spike_job(out, ext, cl, fsi)
        sp = res["spike"]
        print(f"[dco] spike: DCO f={sp['si']['f'] / 1e6:.2f} MHz ipp={sp['si']['ipp'] * 1e6:.2f} uA; "
              f"inv_1 CL={cl * 1e15:.1f} fF f={sp['cmos']['f'] / 1e6:.2f} MHz ipp={sp['cmos']['ipp'] * 1e6:.1f} uA "
              f"({sp['sim_s']:.1f} s)")
    res["wall_s"] = time.time() - t_start
    res["jobs"] = a.jobs
    benchlib.write_json(a.json, res)            # through a temporary file: whole or not at all
    print(f"[dco] wrote {a.json} ({res['wall_s']:.1f} s wall, {a.jobs} jobs)")


if __name__ == "__main__":
    sys.exit(main())
