#!/usr/bin/env python3
"""Issue 16: where the cascoded DCO's frequency pushing comes from (`make dco-push-budget`,
not in `make`: CI time). An 11-stage ring of the Magic-extracted si_inv_f1c (the cascoded
DCO's stage) under bias sources from ideal to the cascoded DCO's own bias cells, at tt:

  ideal_source  every stage's PMOS switched off (gates on VDD, junctions kept) and an ideal
                (2 + code) Iu from VDD into its output: the floor the output node's
                VDD-biased junctions set
  cascode_only  M3 switched off, the ideal current into the cascode's source, VBPC = VDD - 0.6 V
  ideal_bias    M3 and cascode as drawn; VBP from an M3 copy (8.4/0.5 diode) carrying an ideal
                (2 + code) Iu, VBPC = VDD - v for v in VSGV: the best v per code
  bias_cells    the cascoded DCO's bias cells (schematic from their CDLs, written as source: si_dco_bank_loc |
                si_dco_bank_hic | si_dco_vbpc), Iu into VBN, code bits at VDD
  bits_fixed    the same with the code bits held at the corner's nominal VDD (the bank switches
                in the mirrors' sources: their gate drive's share)
each at Iu = 3 uA (the DCO's: stages 6-51 uA) and Iu = 1 uA (stages 2-17 uA). Pushing as
dco_bench.py: (f+ - f-) / (2 DV) / ((f+ + f-) / 2) at VDD -/+ 50 mV (ring, bias and sources).

    .venv/bin/python usecases/dco/push_budget.py --stage build/extract/si_inv_f1c/si_inv_f1c.spice
        --out build/dco/budget --json build/dco/budget.json --report reports/dco_push_budget.md [--jobs N]

Exit 0 with the JSON and the report written; exit 2, one line on stderr, on an input it cannot
read (a --plain given and not there included), an ngspice run that gives no data or does not
exit 0, or an internal error (verify/vcommon.py cli).
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "char" / "si"))
import benchlib  # noqa: E402  (the one ngspice runner and ring analysis)
import vcommon as vc  # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)
from dco_bench import DV, PUSH_CODES, deck, pushing   # noqa: E402  (the DCO's pushing bench: one definition)

CORNER = "tt"
NSTAGE = 11
IUS = (3e-6, 1e-6)
VSGV = (0.70, 0.75, 0.80, 0.85, 0.90)
M3_COPY = "w=8.4u l=0.5u ng=6"
BIAS_CELLS = ("si_dco_bank_loc", "si_dco_bank_hic", "si_dco_vbpc")
KICK = "PULSE(0 20u 0.1n 20p 20p 0.2n 1)"


def cdl_devices(path, ammeters=()):
    """A CDL written as source, as an ngspice netlist: M lines become kit subckt instances; a device named in
    ammeters gets a 0 V source V<name> in its drain (its current: i(v.<instance>.v<name>))."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line[:1] in "Mm":
            f = line.split()
            if f[0] in ammeters:
                out.append(f"V{f[0]} {f[1]}_am {f[1]} 0")
                f[1] += "_am"
            line = "X" + " ".join(f)[1:].replace(" m=1", "")
        out.append(line)
    return out


def bias_lines(kind, code, iu, vsgv, vdd_nom, cdl_dir, ammeters=()):
    """The bias of the ring's VBP and VBPC lines."""
    ib = (2 + code) * iu
    if kind in ("ideal_source", "cascode_only"):
        return [f"VVBP vdd vbp 0.5", f"VVBPC vdd vbpc 0.6"]       # M3 is off; the cascode's gate
    if kind == "ideal_bias":
        return [f"XCOPY vbp vbp vdd vdd sg13_lv_pmos {M3_COPY}", f"IB vbp 0 {ib:.4e}", f"VVBPC vdd vbpc {vsgv}"]
    bits = [(code >> k) & 1 for k in range(4)]
    L = [ln for c in BIAS_CELLS for ln in cdl_devices(Path(cdl_dir) / c / f"{c}.cdl", ammeters)]
    L += [f"IU vdd vbn {iu:.4e}"]
    if kind == "bits_fixed":
        L += [f"VBIT{k} b{k} 0 {vdd_nom * b}" for k, b in enumerate(bits)]
    else:
        L += [f"EBIT{k} b{k} 0 vdd 0 {b}" for k, b in enumerate(bits)]
    L += ["XLO iref vbn b0 b1 vbp vdd 0 si_dco_bank_loc", "XHI iref vbn b2 b3 vbp vdd 0 si_dco_bank_hic",
          "XV iref vbn vbp vbpc vdd 0 si_dco_vbpc"]
    return L


def ring_run(d, stage, cell, kind, code, iu, vsgv, dv, cdl_dir):
    """f (Hz) of the ring at VDD + dv, or None; the deck is rerun twice as long when it shows too
    few periods."""
    vdd_nom = benchlib.CORNERS[CORNER][1]
    ib = (2 + code) * iu
    per = 1 / (75e6 * (ib / 6e-6) ** 0.75)     # a rough period (only sets the simulated time)
    body = [f".include {stage}", "VDD vdd 0 $VDD"] + bias_lines(kind, code, iu, vsgv, vdd_nom, cdl_dir)
    param = f" ist={ib:.4e}" if kind in ("ideal_source", "cascode_only") else ""
    body += [f"XS{k} n{k} n{(k + 1) % NSTAGE} vbp vbpc vdd 0 {cell}{param}" for k in range(NSTAGE)]
    body.append(f"IK 0 n0 {KICK}")
    for tstop in (8 * per, 16 * per, 32 * per):
        deck(d, CORNER, f"push budget {kind} code {code}", body, [(tstop, tstop / 1500, [])],
             ["i(VDD)", "v(n0)"], dv=dv)
        rows, _ = benchlib.run_ngspice(d)
        t = [r[0] for r in rows]
        r = benchlib.osc(t, [x[2] for x in rows], [x[1] for x in rows], 0.3 * tstop)
        if r and r["nper"] >= 3:
            return r["f"]
    return None


def bias_dc(d, code, iu, kind, cdl_dir):
    """DC of the bias cells alone at VDD -/+ DV: the bank current (through the VBP diodes MPD of
    both halves) and the VBPC diode's (MPV), %/V each."""
    vdd_nom = benchlib.CORNERS[CORNER][1]
    body = ["VDD vdd 0 $VDD"] + bias_lines(kind, code, iu, None, vdd_nom, cdl_dir, ("MPD", "MPV"))
    vals = []
    for dv in (-DV, DV):
        dd = deck(d / f"dv{dv:+.2f}", CORNER, f"bias cells DC code {code}", body, [], [], dv=dv)
        text = (dd / "deck.sp").read_text().replace(".control\nset appendwrite\n",
                ".control\nop\nprint i(v.xlo.vmpd) i(v.xhi.vmpd) i(v.xv.vmpv) > dc.txt\n")
        (dd / "deck.sp").write_text(text)
        _run_op(dd)
        got = dict(re.findall(r"^(\S+)\s*=\s*([-+\d.e]+)", (dd / "dc.txt").read_text(), re.M))
        # the 0 V sources sit in the diodes' drains: current from the drain into the line is positive
        vals.append((float(got["i(v.xlo.vmpd)"]) + float(got["i(v.xhi.vmpd)"]), float(got["i(v.xv.vmpv)"])))
    (b0, v0), (b1, v1) = vals
    return dict(ibank=(b0 + b1) / 2, ibank_push=(b1 - b0) / (2 * DV) / ((b0 + b1) / 2) * 100,
                ivbpc=(v0 + v1) / 2, ivbpc_push=(v1 - v0) / (2 * DV) / ((v0 + v1) / 2) * 100)


def _run_op(d):
    """ngspice on d/deck.sp for an operating point (print > dc.txt); NgspiceError without it or
    when ngspice does not exit 0 (benchlib's runner and its status check)."""
    benchlib.check_status(d, benchlib.ngspice(d, "dc.txt"))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--stage", required=True, help="the extracted si_inv_f1c (Magic, C)")
    ap.add_argument("--cell", default="si_inv_f1c")
    ap.add_argument("--bias-cdl", default=str(HERE / "cells"), help="folder of the bias cells' CDLs (written as source)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--plain", default="", help="dco_bench.py --push-only JSON of the plain ring (reference)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    return vc.cli("push_budget.py", a.out, run, a)


def run(a):
    t0 = time.time()
    # (--plain not given: the report has no plain ring's line, by request; given, it must be there)
    plain = vc.load_result(a.plain, "plain ring pushing results")["push"][CORNER] if a.plain else None
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(a.stage).read_text()
        stages = {}
        for kind in ("ideal_source", "cascode_only", "as_drawn"):
            p = out / f"stage_{kind}.spice"
            p.write_text(benchlib.stage_variant(text, a.cell, kind))
            stages[kind] = str(p)
    except (OSError, ValueError) as e:
        benchlib.die("push_budget.py", a.stage, e)
    cases = []     # (kind, iu, vsgv)
    for iu in IUS:
        cases += [("ideal_source", iu, None), ("cascode_only", iu, None)]
        cases += [("ideal_bias", iu, v) for v in VSGV]
        cases += [("bias_cells", iu, None), ("bits_fixed", iu, None)]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        for kind, iu, v in cases:
            stage = stages.get(kind, stages["as_drawn"])
            for code in PUSH_CODES:
                for dv in (-DV, DV):
                    d = out / f"{kind}_iu{iu * 1e6:.0f}_v{v or 0:.2f}_c{code:02d}_dv{dv:+.2f}"
                    futs[(kind, iu, v, code, dv)] = ex.submit(ring_run, d, stage, a.cell, kind, code, iu, v, dv, a.bias_cdl)
        dcf = {(kind, iu, code): ex.submit(bias_dc, out / f"dc_{kind}_iu{iu * 1e6:.0f}_c{code:02d}", code, iu, kind, a.bias_cdl)
               for kind in ("bias_cells", "bits_fixed") for iu in IUS for code in PUSH_CODES}
        f = {k: fu.result() for k, fu in futs.items()}
        dc = {k: fu.result() for k, fu in dcf.items()}
    res = {"corner": CORNER, "dv": DV, "codes": list(PUSH_CODES), "rows": []}
    for kind, iu, v in cases:
        runs = {(CORNER, code, dv): f[(kind, iu, v, code, dv)] for code in PUSH_CODES for dv in (-DV, DV)}
        p = pushing(runs)[CORNER]
        fmid = {code: (runs[(CORNER, code, DV)] + runs[(CORNER, code, -DV)]) / 2
                if None not in (runs[(CORNER, code, DV)], runs[(CORNER, code, -DV)]) else None for code in PUSH_CODES}
        res["rows"].append(dict(kind=kind, iu=iu, vsgv=v, push={str(c): p[c] for c in PUSH_CODES},
                                f={str(c): fmid[c] for c in PUSH_CODES}))
    res["dc"] = [dict(kind=k, iu=iu, code=code, **v) for (k, iu, code), v in dc.items()]
    if plain is not None:
        res["plain"] = plain
    res["wall_s"] = time.time() - t0
    benchlib.write_json(a.json, res)
    Path(a.report).write_text(report(res))
    # the run time stays in the JSON (and here), out of the committed report
    print(f"push_budget: wrote {a.report} ({res['wall_s']:.0f} s wall, {a.jobs} jobs)")


def best_ideal(rows, iu):
    """Per code, the ideal_bias row of least pushing: {code: (push, vsgv)}."""
    best = {}
    for r in rows:
        if r["kind"] == "ideal_bias" and r["iu"] == iu:
            for c, p in r["push"].items():
                if p is not None and (c not in best or abs(p) < abs(best[c][0])):
                    best[c] = (p, r["vsgv"])
    return best


def fmt(p):
    """A pushing figure; "—": a ring that did not oscillate at VDD - or + DV (ring_run's None, measured)."""
    return "—" if p is None else f"{p:+.1f}"


WHAT = {"ideal_source": "ideal current into each output (PMOS off, junctions kept)",
        "cascode_only": "M3 off, ideal current into the cascode (VBPC = VDD − 0.6 V)",
        "bias_cells": "the cascoded DCO's bias cells (schematic), code bits at VDD",
        "bits_fixed": "the same, code bits held at 1.20 V"}


def report(res):
    codes = [str(c) for c in res["codes"]]
    L = ["# Cascoded DCO: where the frequency pushing comes from (issue 16)", "",
         "Generated by `usecases/dco/push_budget.py` (`make dco-push-budget`, not in `make`). An 11-stage ring of the "
         "**Magic-extracted si_inv_f1c** (the cascoded DCO's stage) at tt (mos_tt, 1.20 V, 25 °C) under bias sources "
         "from ideal to the cascoded DCO's own bias cells; pushing = (f₊ − f₋)/(2·50 mV)/f₀ in %/V as "
         "`reports/dco_cascode.md` (VDD of ring, bias and sources moved together). Stage current = (2 + code)·Iu.", ""]
    if "plain" in res:
        pl = res["plain"]
        L += [f"Plain DCO (extracted ring, `reports/dco_cascode.md`): " + ", ".join(
              f"code {c} {pl[c]:+.1f} %/V" for c in codes if c in pl) + "; the goal is 5× below it.", ""]
    hdr = "| Iu (µA) | bias | " + " | ".join(f"code {c} (%/V)" for c in codes) + " | " + \
          " | ".join(f"f code {c} (MHz)" for c in codes) + " |"
    L += [hdr, "|---:|---|" + "---:|" * (2 * len(codes))]
    for iu in sorted({r["iu"] for r in res["rows"]}, reverse=True):
        rows = [r for r in res["rows"] if r["iu"] == iu]
        for r in rows:
            if r["kind"] == "ideal_bias":
                continue
            L.append(f"| {iu * 1e6:.0f} | {WHAT[r['kind']]} | " + " | ".join(fmt(r["push"][c]) for c in codes) + " | " +
                     " | ".join("—" if r["f"][c] is None else f"{r['f'][c] / 1e6:.1f}" for c in codes) + " |")
            if r["kind"] == "cascode_only":
                b = best_ideal(res["rows"], iu)
                ff = {c: next(x["f"][c] for x in rows if x["kind"] == "ideal_bias" and x["vsgv"] == b[c][1])
                      for c in codes if c in b}
                L.append(f"| {iu * 1e6:.0f} | M3 + cascode, VBP from an M3 copy on the ideal bank current, VBPC = VDD − v "
                         f"(best v of {', '.join(f'{v:.2f}' for v in VSGV)} V per code) | " +
                         " | ".join(f"{b[c][0]:+.1f} (v {b[c][1]:.2f})" if c in b else "—" for c in codes) + " | " +
                         " | ".join(f"{ff[c] / 1e6:.1f}" if ff.get(c) else "—" for c in codes) + " |")
    L += ["", "Every ideal_bias run (VBPC = VDD − v):", "",
          "| Iu (µA) | v (V) | " + " | ".join(f"code {c} (%/V)" for c in codes) + " |", "|---:|---:|" + "---:|" * len(codes)]
    for r in res["rows"]:
        if r["kind"] == "ideal_bias":
            L.append(f"| {r['iu'] * 1e6:.0f} | {r['vsgv']:.2f} | " + " | ".join(fmt(r["push"][c]) for c in codes) + " |")
    L += ["", "The bias cells alone (DC, the same schematic): the bank current (through the VBP diodes) and the "
          "VBPC diode's current against VDD:", "",
          "| Iu (µA) | code bits | code | I bank (µA) | I bank (%/V) | I VBPC diode (µA) | I VBPC diode (%/V) |",
          "|---:|---|---:|---:|---:|---:|---:|"]
    for r in sorted(res["dc"], key=lambda r: (-r["iu"], r["kind"], r["code"])):
        L.append(f"| {r['iu'] * 1e6:.0f} | {'at VDD' if r['kind'] == 'bias_cells' else 'held at 1.20 V'} | {r['code']} | "
                 f"{r['ibank'] * 1e6:.2f} | {r['ibank_push']:+.2f} | {r['ivbpc'] * 1e6:.2f} | {r['ivbpc_push']:+.2f} |")
    L += [""]
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
