#!/usr/bin/env python3
"""Issue 16: write reports/dco_cascode.md (+ reports/dco_cascode.png): the cascoded ring DCO
(assemble.py --family cascode) per code at tt/ss/ss27 and the frequency pushing df/dVDD of
the plain and the cascoded ring, from build/dco/results_c.json, build/dco/push_plain.json,
build/dco/results.json (the plain ring's codes) and the cascoded ring's DRC/LVS logs.

    .venv/bin/python usecases/dco/cascode_report.py --dir build/dco --out reports/dco_cascode.md --png reports/dco_cascode.png

A result that is not there (a verdict log, a code's or a pushing corner's result) ends the run
with one line and exit 2 (verify/vcommon.py cli).
"""
import argparse
import os
import sys
from pathlib import Path

from report import CORNERS, code_results, freqs, monotonic, vc, verdict   # the plain DCO report's (one definition)
from dco_bench import PUSH_CODES, PUSH_CORNERS   # noqa: E402  (the pushing bench's; after report: it puts char/si, which has a report.py, on the path)

PROG = "cascode_report.py"

# Budrift's goal for the cascoded ring: its pushing at least 5x lower than the plain one's (tt).
# The specification (Budrift — what the library is and what it must prove) adds cascode current
# sources in phase 2 (section "Releases and phases") without a figure; they are there to make
# the stage current, and so f, follow VDD less than M3's output conductance lets it.
PUSH_GOAL = 5.0


def worst(push, corner):
    """Largest |df/dVDD| (%/V) over the pushing codes at a corner; None when a code's ring did not
    oscillate at VDD - or + DV (dco_bench.pushing's None: measured, not missing).  A corner or a
    code with no result is an error."""
    v = push.get(corner)
    if not v or any(str(k) not in v for k in PUSH_CODES):
        raise vc.VerifyError(f"no pushing result at {corner} for codes {PUSH_CODES}")
    v = [v[str(k)] for k in PUSH_CODES]
    return None if None in v else max(abs(x) for x in v)


def pct(x):
    """A pushing figure; "—": a ring that did not oscillate (measured)."""
    return "—" if x is None else f"{x:.1f}"


def push_ratio(plain, casc, corner="tt"):
    """Plain over cascoded worst pushing: the figure Budrift's goal is set on (>= PUSH_GOAL to pass)."""
    p, c = worst(plain, corner), worst(casc, corner)
    return None if None in (p, c) or c == 0 else p / c


def table(rc, pp):
    L = ["| code | " + " | ".join(f"f {c} (MHz)" for c in CORNERS) + " |", "|---:|" + "---:|" * len(CORNERS)]
    for code in range(16):
        # "—": the code's ring did not oscillate (f None, measured)
        L.append(f"| {code} | " + " | ".join(f"{code_results(rc['codes'][c])[code]['f'] / 1e6:.2f}"
                                            if code_results(rc["codes"][c])[code]["f"] else "—" for c in CORNERS) + " |")
    L += ["", "| corner | f min (MHz) | f max (MHz) | strictly monotonic |", "|---|---:|---:|---|"]
    for c, name in CORNERS.items():
        fs = freqs(rc["codes"][c])
        ok = monotonic(fs)
        L.append(f"| {name} | {min(f for f in fs if f) / 1e6:.2f} | {max(f for f in fs if f) / 1e6:.2f} | "
                 f"{'yes' if ok else '**no**'} |")
    return L


def push_table(pp, rc):
    L = ["| ring | corner | " + " | ".join(f"code {k} (%/V)" for k in PUSH_CODES) + " | worst (%/V) |",
         "|---|---|---:|---:|---:|---:|"]
    rows = [("plain (si_inv_f1)", pp["push"]), ("cascoded (si_inv_f1c)", rc["push"])]
    for name, push in rows:
        for c in PUSH_CORNERS:      # (the bench's order, not the order its runs ended in)
            worst(push, c)          # every corner and code has its result
            v = push[c]
            L.append(f"| {name} | {c} | " + " | ".join(f"{v[str(k)]:+.1f}" if v[str(k)] is not None else "—"
                                                      for k in PUSH_CODES) + f" | {pct(worst(push, c))} |")
    return L


def plot(pp, rc, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    for c, st in (("tt", "-"), ("ss", "--"), ("ss27", ":")):
        ax[0].plot(range(16), [f / 1e6 for f in freqs(rc["codes"][c])], st, marker="o", ms=3, label=f"cascoded {c}")
    ax[0].set_xlabel("code"); ax[0].set_ylabel("f (MHz)"); ax[0].legend(fontsize=7); ax[0].grid(alpha=.3)
    for name, push, m in (("plain", pp["push"], "s"), ("cascoded", rc["push"], "o")):
        for c, st in (("tt", "-"), ("ss", "--")):
            if c in push:
                ks = sorted(push[c], key=int)
                ax[1].plot([int(k) for k in ks], [push[c][k] for k in ks], st, marker=m, label=f"{name} {c}")
    ax[1].set_xlabel("code"); ax[1].set_ylabel("df/dVDD (%/V)"); ax[1].legend(fontsize=7); ax[1].grid(alpha=.3)
    fig.tight_layout()
    tmp = f"{png}.tmp.png"
    fig.savefig(tmp, dpi=90, metadata={"Software": None})
    os.replace(tmp, png)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--png", required=True)
    a = ap.parse_args()
    return vc.cli(PROG, a.out, write, a)


def write(a):
    d = Path(a.dir)
    rc = vc.load_result(d / "results_c.json", "cascoded ring results")
    pp = vc.load_result(d / "push_plain.json", "plain ring pushing results")
    r = push_ratio(pp["push"], rc["push"])
    L = ["# Cascoded ring DCO and frequency pushing (issue 16)", "",
         "Generated by `usecases/dco/cascode_report.py` (`make reports/dco_cascode.md`); every number is ngspice on the "
         "**Magic-extracted (C) layout of a whole ring**: the plain `build/dco/ext/si_dco_ring.spice` (reports/dco.md) and "
         "the cascoded `build/dco/ext_c/si_dco_ring.spice`.", "",
         "## Layout", "",
         "`assemble.py --family cascode`: the cascoded bank `si_dco_bank_loc` | `si_dco_bank_hic` (usecases/dco/cells, "
         "tool-generated use-case cells: the branches of `si_dco_bank_lo`/`_hi` with their drains under one NMOS cascode "
         "per half, 4.0/0.5 and 8.0/0.5, whose gate line VBN (Metal3 track 3) is the top of the reference stack: Iu enters "
         "VBN, a 2.0/0.5 diode over the 1.0/1.0 reference diode; the plain bank's mirrors sit on VBP = VDD − VSG), then "
         "`si_dco_vbpc` (4 Iu from the IREF line through a cascode on VBN out of a PMOS diode 1.0/0.5 whose gate is the "
         "VBPC line, so VBPC = VDD − VSG; a 1.0/1.0 PMOS decoupling cap on VBP), then 11 abutting `si_inv_f1c`; stage "
         "links are Metal2 jumpers on the Metal1 track y = 1.68 µm (the VBPC Metal2 stub stands on the gap track right of "
         "OUT), the closing wire runs on Metal3 at y = 1.26 µm. No I-V tap (the cascoded fanout-2 slice offers no "
         "gap-track access for it): N0 is measured. Stage bias = (2 + code)·Iu, Iu = 3 µA (ideal source into VBN).", "",
         "| check | verdict |", "|---|---|",
         f"| drc ring | `{verdict(d / 'chk_c', 'drc_ring')}` |", f"| lvs ring | `{verdict(d / 'chk_c', 'lvs_ring')}` |", "",
         "## Frequency per code (cascoded)", "",
         "Bench as reports/dco.md (one-shot kick into N0, f over whole periods after 1.2 periods).", ""] + table(rc, pp)
    L += ["", "## Frequency pushing df/dVDD", "",
          f"**Bench:** the code deck with VDD (ring, bank, IREF's source and code-bit highs) at VDD − {rc['dv'] * 1e3:.0f} mV and "
          f"VDD + {rc['dv'] * 1e3:.0f} mV; df/dVDD = (f₊ − f₋)/(2·ΔV)/f₀ in %/V with f₀ = (f₊ + f₋)/2, codes 0, 8 (mid) "
          "and 15, tt and ss.", ""]
    L += push_table(pp, rc)
    L += ["", f"Worst pushing at tt: plain {pct(worst(pp['push'], 'tt'))} %/V, cascoded {pct(worst(rc['push'], 'tt'))} %/V: "
          f"ratio plain/cascoded = **{'—' if r is None else f'{r:.2f}'}×** (goal ≥ {PUSH_GOAL:g}×): "
          f"**{'met' if r is not None and r >= PUSH_GOAL else 'NOT met'}**.",
          "",
          "What the numbers say: the upper codes' 28–51 µA leave M3 too little VSD under the cascode. "
          "`reports/dco_push_budget.md` "
          "(`make dco-push-budget`) splits the figure on the extracted stage: its output node's VDD-biased junctions alone "
          "are a floor at every code; even on ideal VDD-referenced bias at the best fixed VBPC the stage keeps most "
          "of the upper codes' pushing (at 51 µA the cascode's VSG and the output's top leave M3 under 0.2 V of "
          "1.2 V), and the bias cells here add the rest (the bank's current moves with VDD through the switches in "
          "its mirrors' sources and its L = 0.5 µm cascodes). The cascoded bank is there because the plain bank's "
          "mirrors have their drains on VBP = VDD − VSG and follow VDD in both rings. OPEN.md holds the figure.", "",
          "![cascoded DCO and pushing](dco_cascode.png)", ""]
    tmp = Path(f"{a.out}.tmp")
    tmp.write_text("\n".join(L))
    os.replace(tmp, a.out)
    plot(pp, rc, a.png)
    # the run times stay in the results JSONs (and here), out of the committed report
    print(f"wrote {a.out} (cascoded ring {rc['wall_s']:.0f} s wall, {rc['sim_s']:.0f} s of ngspice on {rc['jobs']} "
          f"jobs; plain ring's pushing {pp['wall_s']:.0f} s wall, {pp['sim_s']:.0f} s of ngspice)")


if __name__ == "__main__":
    sys.exit(main())
