#!/usr/bin/env python3
"""Budrift char/si analog benches: the cell table's "bias" and "bank" cells (bias, cascode
bias, DCO bias bank) on their EXTRACTED netlists: the numbers of their Liberty entries and
datasheets (issue 5).

    analog.py --extract build/extract --out build/si_analog/sim --json results.json [--jobs N]

Benches, each at tt / ss / ff / ss27 (benchlib CORNERS: the kit's mos_* sections,
explicit .temp, .option num_threads=1, one ngspice per worker):
  bias     si_bias; the reference current drawn out of VBP swept 0..60 uA (.dc):
           VBP(I) and the supply current.
  cascode  si_cascode_bias; equal reference currents drawn out of VBP and VBPC swept
           0..60 uA: VBP, VBPC, the supply current. Then the output characteristic the
           cell exists for (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), fig. 3.3.b): at 20 uA, a plain M3 copy (8.4/0.5, gate
           on the extracted si_bias's VBP) beside a cascoded copy (M3 + cascode 8.4/0.5,
           gates on the extracted si_cascode_bias's VBP / VBPC), drain voltage swept
           0..VDD: current and output resistance over the range a slice's output node
           spans (OUT_RANGE). The two copies are kit-model devices of the CDL's W/L (they
           stand for the M3 of a slice); the bias cells are extracted.
  bank     si_dco_bank_lo + si_dco_bank_hi (abutted as in the DCO: IREF and VBP shared),
           unit current Iu = 3 uA from its own supply into IREF, each half on its own
           VDD source; every code 0..15 (.op): the bank current drawn through the PMOS
           diodes (the sum of the halves' supply currents), VBP, and per half its supply.
  cin      the bank's code inputs B0..B3, each ramped 0 -> VDD in 50 ps in turn (tt, ss,
           ff): input capacitance = the charge the source delivered / VDD.

Exit 0 with the results written (the tests and the Liberty judge them). Exit 2, one line on
stderr and no results, on an input it cannot read, an ngspice run that gives no data (or data
that is no numbers) or an internal error (verify/vcommon.py cli).
"""
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import cells as ct     # noqa: E402  (the cell table)
import vcommon as vc   # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)

PROG = "analog.py"
CORNERS = bl.CORNERS
LIB_CORNERS = bl.LIB_CORNERS
I0 = bl.I0                         # 20 uA: the library's nominal bias current
IU = 3e-6                          # the DCO bank's unit current (usecases/dco/dco_bench.py)
ISWEEP = (0.0, 60e-6, 1e-6)
M3 = "sg13_lv_pmos w=8.4u l=0.5u ng=6"     # the slices' current source (cells/si_*/*.cdl MP M3)
CELLS = ct.ANALOG_CELLS
BANK_BITS = {n: ct.CELLS[n].inputs for n in CELLS if ct.CELLS[n].kind == "bank"}
OUT_RANGE = (0.1, 0.6)             # V: see rout_summary
TRAMP, TGAP = 50e-12, 2e-9


def dc_deck(out, lib, corner, name, body, sweep, save):
    L, vdd = bl.header(corner, name)
    L += [ln.replace("$VDD", f"{vdd}") for ln in body]
    L += [f".dc {sweep}"] + bl.control(["run"], save)
    return bl.write_deck(out, f"{name}_{corner}", L, lib, [c for c in lib if c in "\n".join(body)])


def bias_deck(out, lib, corner):
    body = ["VDD vdd 0 $VDD", "IREF vbp 0 DC 0",
            bl.xline(lib, "BIAS", "si_bias", dict(VBP="vbp", VDD="vdd", VSS="0"))]
    return dc_deck(out, lib, corner, "bias", body, "IREF %g %g %g" % ISWEEP, ["v(vbp)", "i(VDD)"])


def cascode_deck(out, lib, corner):
    body = ["VDD vdd 0 $VDD", "IREF vbp s DC 0", "VSENS s 0 0", "F2 vbpc 0 VSENS 1",
            bl.xline(lib, "CB", "si_cascode_bias", dict(VBP="vbp", VBPC="vbpc", VDD="vdd", VSS="0"))]
    return dc_deck(out, lib, corner, "cascode", body, "IREF %g %g %g" % ISWEEP,
                   ["v(vbp)", "v(vbpc)", "i(VDD)"])


def rout_deck(out, lib, corner):
    """Plain vs cascoded M3 copy at 20 uA, drain swept 0..VDD."""
    body = ["VDD vdd 0 $VDD", f"IB1 pb 0 {I0}", f"IB2 cb 0 {I0}", f"IB3 cc 0 {I0}",
            bl.xline(lib, "BIAS", "si_bias", dict(VBP="pb", VDD="vdd", VSS="0")),
            bl.xline(lib, "CB", "si_cascode_bias", dict(VBP="cb", VBPC="cc", VDD="vdd", VSS="0")),
            f"XMS d1 pb vdd vdd {M3}", f"XMC1 n cb vdd vdd {M3}", f"XMC2 d2 cc n vdd {M3}",
            "VO o 0 0", "VS1 d1 o 0", "VS2 d2 o 0"]
    return dc_deck(out, lib, corner, "rout", body, f"VO 0 {CORNERS[corner][1]} 0.01", ["i(VS1)", "i(VS2)"])


def bank_lines(lib, bits, iu=IU, lo="si_dco_bank_lo", hi="si_dco_bank_hi"):
    L = ["VDDL vddl 0 $VDD", "VDDH vddh 0 $VDD", "VDDR vddr 0 $VDD", f"IREF vddr iref {iu:.4e}",
         bl.xline(lib, "LO", lo, dict(IREF="iref", B0="b0", B1="b1", VBP="vbp", VDD="vddl", VSS="0")),
         bl.xline(lib, "HI", hi, dict(IREF="iref", B2="b2", B3="b3", VBP="vbp", VDD="vddh", VSS="0"))]
    return L + [f"VB{k} b{k} 0 {v}" for k, v in enumerate(bits)]


def bank_deck(out, lib, corner, code, tag="bank", **kw):
    # one-point .dc of the (unused) reference supply: the operating point as wrdata columns
    vdd = CORNERS[corner][1]
    bits = ["$VDD" if (code >> k) & 1 else "0" for k in range(4)]
    body = bank_lines(lib, bits, **kw)
    return dc_deck(out, lib, corner, f"{tag}{code:02d}", body, f"VDDR {vdd} {vdd} 1",
                   ["i(VDDL)", "i(VDDH)", "v(vbp)", "v(iref)"])


def cin_deck(out, lib, corner):
    L, vdd = bl.header(corner, "code-input capacitance")
    bits = []
    for k in range(4):
        t0 = TGAP * (k + 0.5)
        bits.append(f"PULSE(0 {vdd} {t0:.4e} {TRAMP:.1e} {TRAMP:.1e} 1 1)")
    L += [ln.replace("$VDD", f"{vdd}") for ln in bank_lines(lib, bits)]
    L += [f".tran 1p {TGAP * 4.5:.4e} 0 5p"] + bl.control(["run"], [f"i(VB{k})" for k in range(4)])
    return bl.write_deck(out, f"cin_{corner}", L, lib, ["si_dco_bank_lo", "si_dco_bank_hi"])


# ------------------------------------------------------------------ analysis
def cin_measure(cols, vdd):
    """Charge each B source delivered over its own ramp window (+ settling) / VDD."""
    t = [c[0] for c in cols]
    caps = {}
    for k in range(4):
        a, b = TGAP * (k + 0.5) - 0.1e-9, TGAP * (k + 1.5) - 0.1e-9
        q = 0.0
        for j in range(1, len(t)):
            if a <= t[j - 1] and t[j] <= b:
                q += 0.5 * (cols[j][k + 1] + cols[j - 1][k + 1]) * (t[j] - t[j - 1])
        caps[f"B{k}"] = -q / vdd          # the source's current is negative when it charges the gate
    return caps


def bank_result(cols, corner, code):
    c = cols[0]
    il, ih = -c[1], -c[2]
    return {"corner": corner, "code": code, "i_lo": il, "i_hi": ih, "i_bank": il + ih, "vbp": c[3], "viref": c[4]}


def at_iref(d, keys, i=I0):
    """Values of a reference-current sweep at the nominal bias (linear interpolation)."""
    return {f"{k}_nom": bl.interp(d["i"], d[k], i) for k in keys}


def rout_result(cols, vdd):
    """The rout bench's curves (VS1/VS2 carry the copies' drain current) and summary."""
    d = {"vout": [c[0] for c in cols], "i_plain": [c[1] for c in cols], "i_cascode": [c[2] for c in cols]}
    d.update(rout_summary(d, vdd))
    return d


def rout_summary(d, vdd):
    """Current and output resistance of both copies over the range a slice's output
    node spans: it is the next stage's input diode, 0.08..0.61 V in the extracted
    si_inv_f1 ring at every corner (reports/si_cells.md) -> OUT_RANGE."""
    v = d["vout"]
    lo, hi = OUT_RANGE
    s = {}
    for key in ("plain", "cascode"):
        i = d[f"i_{key}"]
        ia, ib = bl.interp(v, i, lo), bl.interp(v, i, hi)
        s[f"i_lo_{key}"], s[f"i_hi_{key}"] = ia, ib
        s[f"rout_{key}"] = abs((hi - lo) / (ia - ib)) if ia != ib else float("inf")
    s["range_v"] = [lo, hi]
    return s


# ------------------------------------------------------------------ driver
def load_lib(extract, overrides=None):
    return bl.load_lib(extract, [c for c in CELLS if c not in (overrides or {})], overrides)


def measure_bank(lib, out, corners, jobs, tag="bank", **kw):
    """{corner: [16 rows]} of the bank bench on the bank halves that lib holds (load_lib)."""
    decks = [((k, code), bank_deck(out, lib, k, code, tag=tag, **kw)) for k in corners for code in range(16)]
    done = bl.run_jobs(decks, jobs, "si_analog")
    return {k: [bank_result(done[(k, code)][0], k, code) for code in range(16)] for k in corners}


def collect(done):
    """The results JSON from the finished benches, in corner order (deterministic files)."""
    res = {"iref": I0, "iu": IU, "corners": {k: list(CORNERS[k]) for k in CORNERS},
           "bias": {}, "cascode": {}, "rout": {}, "bank": {}, "cin": {}}
    for k in CORNERS:
        vdd = CORNERS[k][1]
        cols = done[("bias", k)][0]
        res["bias"][k] = {"i": [c[0] for c in cols], "vbp": [c[1] for c in cols], "idd": [-c[2] for c in cols]}
        cols = done[("cascode", k)][0]
        res["cascode"][k] = {"i": [c[0] for c in cols], "vbp": [c[1] for c in cols],
                             "vbpc": [c[2] for c in cols], "idd": [-c[3] for c in cols]}
        res["rout"][k] = rout_result(done[("rout", k)][0], vdd)
        res["bank"][k] = [bank_result(done[("bank", k, code)][0], k, code) for code in range(16)]
        res["bias"][k].update(at_iref(res["bias"][k], ("vbp", "idd")))
        res["cascode"][k].update(at_iref(res["cascode"][k], ("vbp", "vbpc", "idd")))
    for k in LIB_CORNERS:
        res["cin"][k] = cin_measure(done[("cin", k)][0], CORNERS[k][1])
    return res


def main():
    ap = argparse.ArgumentParser(prog=PROG)
    ap.add_argument("--extract", required=True, help="build/extract (one NAME/NAME.spice per cell)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()
    return vc.cli(PROG, a.out, run, a)


def run(a):
    for c in CELLS:
        p = Path(a.extract) / c / f"{c}.spice"
        if not p.exists():
            bl.die(PROG, p, "extracted netlist missing (run make extract)")
    try:
        lib = load_lib(a.extract)
    except (OSError, KeyError) as e:
        bl.die(PROG, a.extract, e)
    t0 = time.time()
    jobs = []
    for k in CORNERS:
        jobs += [(("bias", k), bias_deck(a.out, lib, k)), (("cascode", k), cascode_deck(a.out, lib, k)),
                 (("rout", k), rout_deck(a.out, lib, k))]
        jobs += [(("bank", k, code), bank_deck(a.out, lib, k, code)) for code in range(16)]
    jobs += [(("cin", k), cin_deck(a.out, lib, k)) for k in LIB_CORNERS]
    try:
        res = collect(bl.run_jobs(jobs, a.jobs, "si_analog"))
    except bl.NgspiceError as e:
        bl.die(PROG, a.out, e)
    res["seconds"] = round(time.time() - t0, 1)
    bl.write_json(a.json, res)
    print(f"[si_analog] wrote {a.json} ({res['seconds']} s wall, {len(jobs)} decks on {a.jobs} workers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
