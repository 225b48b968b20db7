#!/usr/bin/env python3
"""Budrift char/si report writer: the SI reports from the measurement results.

    report.py cells   --results build/char_si/ext/results.json --out reports/si_cells.md
    report.py logic   --results build/si_logic/char/results.json --build build --out reports/si_logic.md
    report.py liberty --results build/si_logic/lib/results.json --out reports/si_liberty.md
    report.py analog  --results build/si_analog/results.json --out reports/si_analog.md --png reports/si_analog.png
    report.py pareto  --results build/char_si/pareto.json --rings build/char_si/ext/results.json --build build
                      --out reports/si_cascode.md --png reports/si_cascode.png

cells: rings, noise margins, ripple (rings.py); logic: truth tables and delays with the
cells' DRC/LVS verdicts (logic.py, build/verify); liberty: what the SI Liberty holds and the
latch setup/hold (libchar.py); analog: bias cells and DCO bank (analog.py), with its plot.
Every file is written to a temporary name and renamed.  A result that is not there (a run of a
cell at a corner, a slew or a setup/hold side the benches always measure, a cell's stats or
DRC/LVS result) ends the run with one line and exit 2, never a row left out, "?" or "not run".
"""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import cells as ct     # noqa: E402  (the cell table)
import levels          # noqa: E402  (the SI logic levels, one definition)
import libchar         # noqa: E402  (the setup/hold method's constants)
import logic           # noqa: E402  (the truth-table windows)
import rings           # noqa: E402  (ring lengths)
import vcommon as vc   # noqa: E402  (the checkers' exit policy; benchlib put verify/ on the path)

PROG = "report.py"
I0 = bl.I0


def corner_text(C, sep=" · "):
    return sep.join(f"{k} = `{v[0]}` {v[1]:.2f} V {v[2]} °C" for k, v in C.items())


def f3(v, s=1.0, nd=3):
    """"—": a figure the bench found no point for (a measured outcome: e.g. no slope of -1 in a
    noise-margin sweep), never a missing result."""
    return "—" if v is None else f"{v*s:.{nd}f}"


def ps(x):
    """"—": an arc whose output did not cross in its window (logic.delays' None, measured)."""
    return "—" if x is None else f"{x * 1e12:.0f}"


def need(by, key, what):
    """by[key]: a result the benches always write; its absence is an error."""
    if key not in by or not by[key]:
        raise vc.VerifyError(f"no {what} result for {' '.join(map(str, key))}")
    return by[key]


# ------------------------------------------------------------------ si_cells.md
def cells_table(D):
    NRING, NFAST = rings.NRING, rings.NFAST
    L = ["## Per-cell table", "",
         f"**Bench:** ring of {NRING} extracted stages, OUT1 of stage k into IN of stage k+1; the spare outputs of "
         "si_inv_f2/f3 each drive an NMOS diode equal to an SI input M1 (2/0.13 µm, ng=2; no keeper, no wiring "
         "cap of a real fanout stage). One-shot current kick, transient max step 10 ps (2 ps in the ripple bench), "
         "45 ns; all figures over whole periods after the first 15 % of the run. t_pd = period / (2·N). V swing = "
         "min–max of a ring node (an SI input, i.e. the diode voltage). I levels = min/max of the current that stage 1 "
         "delivers into stage 2 (0 V ammeter). "
         f"I_avg / I_pp = average and peak-to-peak of the ring supply current (all {NRING} stages); bias/stage = "
         f"I_avg / {NRING}. Max toggle rate = oscillation frequency of a {NFAST}-stage ring of the same cells (each "
         "stage then toggles as fast as its peers can drive it); its current swing is given for judging it.", "",
         "| cell | corner | bias/stage (µA) | V swing (V) | I low / high (µA) | t_pd (ps) | f ring11 (MHz) "
         "| max toggle (MHz) | I swing @max (µA) | I_avg (µA) | I_pp (µA) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, r in D["cells"].items():
        cell, c = key.split("/")
        g, fa = r["ring"], r["fast"]
        if g is None:
            L.append(f"| {cell} | {c} | no oscillation | | | | | | | | |")
            continue
        fs = f"{fa['f']/1e6:.0f}" if fa else "no osc."
        sw = f"{fa['ilo']*1e6:.1f}…{fa['ihi']*1e6:.1f}" if fa else "—"
        L.append(f"| {cell} | {c} | {g['iavg']/NRING*1e6:.1f} | {g['vmin']:.3f}–{g['vmax']:.3f} | "
                 f"{g['ilo']*1e6:.1f} / {g['ihi']*1e6:.1f} | {g['tpd']*1e12:.0f} | {g['f']/1e6:.0f} | {fs} | {sw} | "
                 f"{g['iavg']*1e6:.1f} | {g['ipp']*1e6:.2f} |")
    rip = D["check_cell"]
    r11 = D["cells"][f"{rip}/tt"]["ring"]
    r15, rc = D["ring15"], D["rc"]
    L += ["", f"Checks at tt on {rip}: "
          + (f"N = 15 ring gives t_pd = {r15['tpd']*1e12:.0f} ps vs {r11['tpd']*1e12:.0f} ps at N = 11 "
             f"({(r15['tpd']/r11['tpd']-1)*100:+.1f} %), " if r15 and r11 else "N = 15 ring: no oscillation, ")
          + (f"R+C extraction gives t_pd = {rc['tpd']*1e12:.0f} ps ({(rc['tpd']/r11['tpd']-1)*100:+.1f} % vs C only), "
             f"I_pp {rc['ipp']*1e6:.2f} µA." if rc and r11 else "R+C ring: no oscillation."), ""]
    return L


def noise_margin_table(D):
    th = D["thesis"]
    L = []
    for cell in sorted({k.split("/")[0] for k in D["nm"]}, key=list(ct.CELLS).index):
        L += [f"## Noise margin (use case 4) — extracted {cell}", "",
              "**Bench:** ideal current source into IN swept 0 → 1.3 I (I = 20 µA, step I/400) up and down; OUT "
              "drives the input of an identical extracted stage (which drives one more stage and an NMOS diode) "
              "through a 0 V ammeter, so I_OUT is the current into the next stage's input. **Definitions of V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), "
              "section 3.2, fig. 3.8:** I_IL / I_IH = lowest / highest input where dI_OUT/dI_IN = −1; I_OH = I_OUT "
              "at I_IN = 0; I_OL = I_OUT at I_IN = I_OH; NMH = I_OH − I_IH, NML = I_IL − I_OL; the worse of the two "
              "sweep directions for each level.", "",
              f"Recomputed from the thesis equations for K = 1.5 (compared only): I_IL = {th['IIL']:.3f} I, I_IH = "
              f"{th['IIH']:.3f} I, I_OH = {th['IOH']:.3f} I, I_OL = {th['IOL']:.3f} I → NMH = {th['NMH']:.3f} I, "
              f"NML = {th['NML']:.3f} I.", "",
              "| corner | I_IL | I_IH | I_OH | I_OL | NMH | NML | hysteresis | V_OH (V) | V_OL (V) | NMH, NML > 0 "
              "| butterfly (largest square) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in bl.CORNERS:
            r, b = D["nm"][f"{cell}/{c}"], D["bfly"][f"{cell}/{c}"]
            L.append(f"| {c} | {f3(r['IIL'],1/I0)} I | {f3(r['IIH'],1/I0)} I | {f3(r['IOH'],1/I0)} I | "
                     f"{f3(r['IOL'],1/I0)} I | **{f3(r['NMH'],1/I0)} I** | **{f3(r['NML'],1/I0)} I** | "
                     f"{f3(r['hyst'],1/I0)} I | {r['VOH']:.3f} | {r['VOL']:.3f} | "
                     f"{'yes' if rings.nm_ok(r) else '**NO**'} | {b['margin']/I0:.3f} I |")
        L += ["", "Butterfly: stage A driven by the source, stage B by A; I_AB(I_IN) and the mirrored I_BC(I_AB); "
              "side of the largest square in the smaller lobe. Measured vs thesis: the keeper (MN2, gate OUT) makes "
              "I_IL > 0 instead of the thesis's 0, and the output cannot sink current (I_OL ≥ 0, thesis −0.5 I), so "
              "NML is far below the thesis value while NMH exceeds it.", ""]
    return L


def ripple_ratio(rp):
    """I_pp of the kit inverter ring over the SI ring's, same bench (None if a ring died)."""
    s, m = rp["si"], rp["cmos"]        # None: that ring did not oscillate (measured)
    return m["ipp"] / s["ipp"] if s and m and s["ipp"] > 0 else None


def ripple_table(D):
    n = rings.NRING
    L = ["## Supply-current ripple: SI ring vs sg13g2_inv_1 ring (tt, one bench run per SI cell)", "",
         f"**Bench:** {n}-stage ring of an extracted SI cell at nominal bias (supply VDDSI; VBP, and VBPC for the "
         f"cascoded si_inv_f1c, from its extracted bias cell) and an {n}-stage "
         "ring of the kit's `sg13g2_inv_1` (kit netlist `sg13g2_stdcell.spice`, supply VDDC) with a load capacitor "
         "CL per node, in the SAME transient. CL tuned to equal frequency from two CMOS-only pre-runs "
         f"({rings.CLA * 1e15:g} and {rings.CLB * 1e15:g} fF, 1/f linear in CL; more secant steps while the "
         "frequencies differ by more than 2 %). I_pp = max − min supply current over whole periods. Goals "
         "(Budrift's, OPEN.md): ≥ 100× for si_inv_f1, ≥ 150× for the cascoded si_inv_f1c. Use case 1 of the "
         "specification (Budrift — what the library is and what it must prove) asks 50× of the DCO's quiet supply; "
         "the bare ring at twice that leaves half of the spike to the DCO's bias bank on the same supply, and the "
         "cascoded ring is to have a third less ripple than the plain one.", "",
         "| SI cell | CL (fF) | f SI (MHz) | f CMOS (MHz) | SI I_avg (µA) | SI I_pp (µA) | CMOS I_avg (µA) "
         "| CMOS I_pp (µA) | CMOS peak (µA) | I_pp CMOS / SI |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, rp in D["ripple"].items():
        s, m, r = rp["si"], rp["cmos"], ripple_ratio(rp)
        if r is None:
            L.append(f"| {cell} | a ring did not oscillate (SI: {bool(s)}, CMOS: {bool(m)}) | | | | | | | | |")
            continue
        L.append(f"| {cell} | {rp['cl']*1e15:.1f} | {s['f']/1e6:.1f} | {m['f']/1e6:.1f} | {s['iavg']*1e6:.1f} | "
                 f"{s['ipp']*1e6:.2f} | {m['iavg']*1e6:.1f} | {m['ipp']*1e6:.0f} | {m['imax']*1e6:.0f} | **{r:.0f}×** |")
    return L + [""]


def cells_report(D):
    L = ["# SI cells — measured on the extracted netlists", "",
         f"Generated by `make` (`char/si/si.mk`: `char/si/rings.py` → `char/si/report.py cells`). "
         f"Corners: {corner_text(bl.CORNERS)}.", "",
         "**Extraction:** every DUT is the Magic-extracted netlist (`build/extract/NAME/NAME.spice`, C only, "
         f"cthresh 0) of the tool's GDS, bound by pin name; one R+C check (`build/extract_rc`) on the {D['check_cell']} "
         "ring at tt. **Bias:** VBP comes from the extracted `si_bias` cell (PMOS reference diode, 1:1 to M3) "
         f"fed by an ideal reference current of {I0*1e6:.0f} µA drawn out of VBP; for the cascoded cells (si_*c) VBP "
         f"and VBPC come from the extracted `si_cascode_bias`, {I0*1e6:.0f} µA drawn out of each; the bias cell sits "
         "on its own supply so the ring supply current is the stages' only.", ""]
    return "\n".join(L + cells_table(D) + noise_margin_table(D) + ripple_table(D))


# ------------------------------------------------------------------ si_logic.md
def verdict(build, c, sub):
    """A cell's DRC or LVS result (check_cells.py, build/verify); an error when it is not there."""
    d = vc.load_result(Path(build) / "verify" / c / sub, "check result")
    if "match" in d:
        return "match" if d["match"] else "MISMATCH"
    return "clean" if d["total"] == 0 else f"{d['main']}+{d['extra']} viol."


def devices(c):
    """'NAME W/L×nf' of the cell's devices (cells/NAME/NAME.cell)."""
    cellf = bl.ROOT / "cells" / c / f"{c}.cell"
    devs = []
    for line in cellf.read_text().splitlines():
        t = line.split()
        if t and t[0] in ("nmos", "pmos"):
            kv = dict(x.split("=") for x in t[2:])
            devs.append(f"{t[1]} {kv['w']}/{kv['l']}" + (f"×{kv['nf']}" if "nf" in kv else ""))
    return devs


def logic_cells_table(build, names):
    L = ["## Cells", "",
         "| cell | class | devices (W/L µm, nf) | sites | width µm | DRC | LVS | array DRC | array LVS |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c in names:
        st = vc.load_result(Path(build) / "cells" / c / f"{c}.stats.json", "cell stats")
        L.append(f"| {c} | {st['class']} | {', '.join(devices(c))} | {st['sites']} | "
                 f"{st['width_um']} | {verdict(build, c, 'drc/drc.json')} | "
                 f"{verdict(build, c, 'lvs/lvs.json')} | {verdict(build, c, 'array/drc/drc.json')} | "
                 f"{verdict(build, c, 'array/lvs/lvs.json')} |")
    return L


def values(c, vals):
    return ", ".join(f"{v*1e6:.2f} µA" if ct.current_out(c, o) else f"{v:.3f} V"
                     for o, v in zip(ct.CELLS[c].outputs, vals))


def logic_summary(by, names):
    L = ["", "## Summary per corner", "",
         "| cell | corner | truth table | arcs: delay (ps) | output swing | I_DD avg (µA) | I_DD ripple p-p (µA) |",
         "|---|---|---|---|---|---|---|"]
    for c in names:
        for k in bl.CORNERS:        # logic.py runs every cell at every corner (make: its defaults)
            r = need(by, (c, k), "truth-table")
            if "rows" not in r:
                L.append(f"| {c} | {k} | FAIL ({r.get('error')}) | | | | |")
                continue
            arcs = ", ".join(f"{n} {ps(v)}" for n, v in r["arcs"].items())
            sw = "; ".join(f"{o} {lo*1e6:.2f}…{hi*1e6:.2f} µA" if ct.current_out(c, o) else f"{o} {lo:.3f}…{hi:.3f} V"
                           for o, (lo, hi) in r["swing"].items())
            if ct.CELLS[c].kind == "iv":     # (si_iv alone drives tbuf_c50f as its load)
                sw += f"; tbuf Y {r['tbuf_swing'][0]:.3f}…{r['tbuf_swing'][1]:.3f} V"
            npass = sum(x["pass"] for x in r["rows"])
            L.append(f"| {c} | {k} | {'PASS' if r['ok'] else 'FAIL'} ({npass}/{len(r['rows'])}) | {arcs} | {sw} | "
                     f"{r['idd']['avg']*1e6:.1f} | {r['idd']['pp']*1e6:.1f} |")
    L += ["", "## Truth tables (tt, extracted)", ""]
    for c in names:
        r = by[(c, "tt")]
        if "rows" not in r:         # ngspice gave no data: logic.py writes no results then
            continue
        L += [f"### {c}", "", "| inputs | expected | measured | values |", "|---|---|---|---|"]
        for x in r["rows"]:
            exp = "undefined (after S=R=1)" if x["exp"] is None else "".join(map(str, x["exp"]))
            got = "".join("?" if g is None else str(g) for g in x["got"])
            L.append(f"| {''.join(map(str, x['in']))} | {exp} | {got} | {values(c, x['val'])} |")
        L.append("")
    return L


LOGIC_NOTES = [
    "## Notes", "",
    "- **Polarity.** `si_vi` and `si_iv` invert (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), tables 2.3, 2.4): V_IH → I_L, I_H → V_OL. "
    "`tbuf_c50f` has three stages (Y = not A), so `si_iv` + `tbuf_c50f` gives I_H → Y high. The chain "
    "`si_vi` → `si_inv_f1` ×3 → `si_iv` has five inversions (VIN high → OUT low).",
    "- **RS latch.** qi = NOR(R, qbi), qbi = NOR(S, qi); Q = NOT(qbi), QB = NOT(qi). S=1 sets, R=1 resets, "
    "S=R=0 holds. S=R=1 is the forbidden state: both cores are forced low so Q = QB = I_H (measured "
    "above); releasing S and R together leaves the state to the race (not checked, marked undefined). "
    "The cross branches run at I/6 so that the cell fits the tool's single gap track.",
    "- **Tapered buffer.** C_L = 50 fF, C_G (stage-1 input, 0.74+1.12 µm × 0.13 µm) estimated at "
    "~2.5 fF, y = 20, N = round(ln y) = 3, f = y^(1/3) = 2.7 ≈ e (the thesis, section 2.5, prints 2.313 for e). "
    "Stages 0.74/1.12, 2.0/3.0, 5.4/8.1 µm (n/p). The supply-current ripple of the CMOS buffer is "
    "listed for comparison with the SI cells.", ""]


def logic_report(res, build):
    by = {(r["cell"], r["corner"]): r for r in res}
    names = [c for c in ct.with_measure("truth") if any(k[0] == c for k in by)]
    real = [c for c in names if (bl.ROOT / "cells" / c / f"{c}.cell").exists()]
    L = ["# SI logic and interface cells (issue 4) — extracted benches", "",
         "Generated by `char/si/report.py logic` from `char/si/logic.py` runs on the Magic-extracted "
         "(C only) netlists `build/extract/NAME/NAME.spice`. Bias: extracted `si_bias` fed with an ideal "
         "20 µA reference (own supply); current outputs flow into an extracted `si_inv_f1` input on a "
         "separate load supply, so the supply current is the cell's own. Current inputs are ideal 0/20 µA "
         "sources with 50 ps edges; voltage inputs 0/VDD with 50 ps edges. Every input combination is held "
         f"{logic.WIN * 1e9:g} ns (" + ", ".join(f"{c} {logic.WIN_KIND[ct.CELLS[c].kind] * 1e9:g} ns" for c in names
                                        if ct.CELLS[c].kind in logic.WIN_KIND) + ") and sampled over its last 0.5 ns. "
         "A cell with its own bias diode (si_tdc_slice) gets the 20 µA reference drawn out of its VBP instead of "
         "an si_bias; its CMOS output D drives tbuf_c50f + 50 fF as si_iv does."
         f" Levels (char/si/levels.py): {levels.text()}. Delay: input step "
         "midpoint (or input at VDD/2) to output at I/2 (or VDD/2), the worst over the arc's occurrences. Corners: "
         "tt 1.20 V 25 °C, ss 1.08 V 125 °C, ff 1.32 V −40 °C, and ss at 27 °C. The SI inverters' rings, noise "
         "margins and ripple are in [si_cells.md](si_cells.md).", ""]
    L += logic_cells_table(build, real) + logic_summary(by, names) + LOGIC_NOTES
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ si_liberty.md
LIB_COND = {"tt": "1.20 V 25 °C", "ss": "1.08 V 125 °C", "ff": "1.32 V −40 °C"}


def liberty_contents(slews):
    sl = ", ".join(f"{s * 1e9:g}" for s in slews)
    return [
        "## Contents", "",
        f"- Cells: {', '.join(ct.LIB_CELLS)}, and the analog cells {', '.join(ct.ANALOG_CELLS)} "
        "(no timing; [si_analog.md](si_analog.md)); tbuf_c50f is a CMOS row cell: its 7×7 NLDM model is in "
        "`budrift_{tt,ss,ff}.lib`.",
        "- Pins with direction; pg_pin VDD/VSS; VBP documented as the analog bias input (gate of the PMOS "
        "current sources on the Metal3 line from si_bias), no timing; si_bias.VBP inout (the reference node).",
        "- Capacitance only on the voltage input si_vi.IN (input charge / VDD over the rising edge); current-mode "
        "inputs are diode nodes, the tables have no load index.",
        f"- Timing: 1-D tables `cell_rise/fall` and `rise/fall_transition` over the input slew ({sl} ns, 20–80 %), "
        "every input→output arc (all outputs of si_inv_f2/f3), driver an ideal current source with a linear edge "
        "(0/20 µA; si_vi: a 0/VDD ramp), load the current-mode load the slices see (one extracted si_inv_f1 input "
        "per current output; si_iv drives tbuf_c50f + 50 fF), nominal bias (extracted si_bias fed 20 µA). On a "
        "current pin the 50 % and 20/80 % points are of the 0…20 µA current. si_vi delays can be negative at slow "
        "input slews (its output current crosses 50 % before the input reaches VDD/2).",
        "- Power: `leakage_power` per input state = settled supply current × VDD, `cell_leakage_power` = their mean "
        "(SI cells draw a near-constant current; the switching ripple is in reports/si_logic.md).",
        "- si_latch_rs: `latch (IQ, IQN)` with preset S, clear R (S = R = 1 gives Q = QB = 1), arcs S→Q (preset), "
        "S→QB (clear), R→Q (clear), R→QB (preset), and `non_seq_setup_falling` / `non_seq_hold_falling` of S "
        "against R (table over the R slew).",
        "- si_tdc_slice (assembled from ten library cells, `usecases/tdc/assemble.py`): OUT = IN (the SI delay, "
        "current), D = `IQ` of `latch (IQ, IQN)` with `data_in` IN and `enable` STOPN (CMOS, transparent while "
        "high); arcs IN→OUT, IN→D and STOPN→D (`rising_edge`) on a template of its own over "
        + ", ".join(f"{x * 1e9:g}" for x in libchar.SLEWS_KIND["tdc_slice"]) + " ns (CI time); `setup_falling` / "
        "`hold_falling` of IN rising against STOPN, scalar; VBP inout: its own bias diode, the benches draw 20 µA "
        "out of it.", ""]


def setup_hold_table(res, slews):
    LC = libchar
    L = ["## si_latch_rs setup / hold", "",
         f"Method (`libchar.latch_setup_hold`): S and R both held at I (the forbidden overlap, Q = QB = I) for "
         f"≥ {LC.SH_TREL * 1e9:g} ns; R — the clocking (reference) input — is released with slew s_R; S is released "
         f"with a {LC.SH_EDGE_S * 0.6e12:.0f} ps slew at offset d after R (release midpoints). The input released last "
         "wins. *Setup*: the latch must end RESET (S released first); measured delay S release → Q falling through "
         "I/2. *Hold*: the latch must end SET (S released after R); measured delay R release → QB falling through "
         f"I/2. Pass = right final state and delay ≤ {LC.SH_PUSH:.2f} × the nominal delay (at |d| = "
         f"{LC.SH_SPAN * 1e9:g} ns), the usual 10 % push-out. Bisection of d over {LC.SH_ITER} steps (setup side on "
         f"[−{LC.SH_SPAN * 1e9:g}, +1] ns, hold side on [−1, +{LC.SH_SPAN * 1e9:g}] ns; the far end is checked to "
         "fail). setup = −(largest passing d), hold = smallest passing d; setup + hold is the window in which the "
         "outcome is late or wrong. Load: an extracted si_inv_f1 input on Q and on QB; bias nominal.", "",
         "| corner | R slew ns | setup ps | hold ps | window ps | nominal delay ps (setup / hold side) | bracket ps |",
         "|---|---|---|---|---|---|---|"]
    by = {(r["corner"], r["slew"], r["side"]): r for r in res["latch"]}
    for c in bl.LIB_CORNERS:
        for s in slews:             # libchar measures both sides at every corner and R slew
            su, ho = need(by, (c, s, "setup"), "latch setup"), need(by, (c, s, "hold"), "latch hold")
            if "value" not in su or "value" not in ho:
                L.append(f"| {c} ({LIB_COND[c]}) | {s * 1e9:g} | {su.get('error', '')} | {ho.get('error', '')} | | | |")
                continue
            br = max(min(abs(d - r["boundary"]) for d, ok, _ in r["steps"] if not ok) for r in (su, ho))
            L.append(f"| {c} ({LIB_COND[c]}) | {s * 1e9:g} | {ps(su['value'])} | {ps(ho['value'])} | "
                     f"{ps(su['value'] + ho['value'])} | {ps(su['nominal_delay'])} / {ps(ho['nominal_delay'])} | "
                     f"{ps(br)} |")
    return L


def slice_setup_hold_table(res):
    """The TDC slice's sampling window (libchar.slice_setup_hold) per corner."""
    LC = libchar
    L = ["", "## si_tdc_slice setup / hold (IN against STOPN falling)", "",
         f"Method (`libchar.slice_setup_hold`): the slice settled with STOPN high (D = IN); STOPN falls (slew "
         f"{LC.TS_SLEW_STOP * 1e9:g} ns) and IN rises (0 → 20 µA, {LC.SH_EDGE_S * 1e12:.0f} ps edge) at offset d = "
         "t(IN) − t(STOPN) (midpoints). *Setup*: D must end 1 with its delay from IN ≤ "
         f"{LC.SH_PUSH:.2f} × the delay at d = {LC.TS_SPAN[0] * 1e9:g} ns; *hold*: D must stay 0 (never crossing "
         f"VDD/2). Bisection of d on [{LC.TS_SPAN[0] * 1e9:g}, {LC.TS_SPAN[1] * 1e9:g}] ns, {LC.TS_ITER} halvings, "
         "both ends checked; one run serves both sides where they meet. setup = −(largest passing d), hold = "
         "smallest passing d. IN falling (the line's reset, made with STOPN high) is not checked. Loads as in the "
         "arc bench.", "",
         "| corner | setup ps | hold ps | window ps | D delay at the far offset ps | bracket ps | runs |",
         "|---|---|---|---|---|---|---|"]
    by = {(r["cell"], r["corner"], r["side"]): r for r in res["slice_sh"]}
    for cell in [c for c in ct.LIB_CELLS if ct.CELLS[c].kind == "tdc_slice"]:
        for c in bl.LIB_CORNERS:    # libchar measures both sides at every corner
            su, ho = need(by, (cell, c, "setup"), "slice setup"), need(by, (cell, c, "hold"), "slice hold")
            if "value" not in su or "value" not in ho:
                L.append(f"| {c} ({LIB_COND[c]}) | {su.get('error', '')} | {ho.get('error', '')} | | | | |")
                continue
            br = (LC.TS_SPAN[1] - LC.TS_SPAN[0]) / 2 ** LC.TS_ITER        # the last bracket's width
            L.append(f"| {c} ({LIB_COND[c]}) | {ps(su['value'])} | {ps(ho['value'])} | "
                     f"{ps(su['value'] + ho['value'])} | {ps(su['nominal_delay'])} | {ps(br)} | {su['runs']} |")
    return L


def liberty_report(res):
    slews = res["slews"]
    L = ["# Liberty of the SI cells — `lib/lib/budrift_si_{tt,ss,ff}.lib`", "",
         "Generated by `char/si/report.py liberty` from `char/si/libchar.py` runs (`make`), "
         "ngspice on the Magic-extracted netlists; the Liberty files are written by `char/si/liberty.py`.", ""]
    L += liberty_contents(slews) + setup_hold_table(res, slews) + slice_setup_hold_table(res)
    L += ["", "## Arcs at input slew " + f"{slews[1] * 1e9:g} ns (delay / transition, ps)", "",
          "| cell | corner | arc: delay / transition |", "|---|---|---|"]
    arc = {(r["cell"], r["corner"], r["slew"]): r for r in res["arc"]}
    for cell in ct.LIB_CELLS:
        for c in bl.LIB_CORNERS:
            r = need(arc, (cell, c, slews[1]), "arc")    # (slews[1] is among every kind's own slews)
            if "arcs" not in r:     # ngspice gave no data: libchar.py writes no results then
                continue
            txt = ", ".join(f"{k} {ps(v)} / {ps(r['trans'][k])}" for k, v in r["arcs"].items())
            L.append(f"| {cell} | {c} | {txt} |")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ si_analog.md
def bank_steps(rows):
    i = [r["i_bank"] for r in rows]
    d = [b - a for a, b in zip(i, i[1:])]
    return min(d), max(d)


def analog_bias_table(r):
    C, i0 = r["corners"], r["iref"] * 1e6
    lo, hi = r["rout"]["tt"]["range_v"]
    L = ["## Bias cells", "",
         f"**Bench:** the reference current drawn out of VBP (and, for `si_cascode_bias`, an equal one out of VBPC) "
         f"swept 0–60 µA (`.dc`); values at the nominal {i0:g} µA. Output resistance: at {i0:g} µA, a plain M3 copy "
         "(8.4/0.5 µm, gate on the extracted `si_bias`) beside a cascoded copy (M3 + cascode, both 8.4/0.5 µm, "
         "gates on the extracted `si_cascode_bias`'s VBP/VBPC); the copies are kit-model devices with the CDL's W/L, "
         f"the bias cells are extracted. Drain swept 0–VDD; R_out and the current at the ends of {lo:g}–{hi:g} V, the "
         "range an SI output node spans (the next stage's input diode: 0.08–0.61 V in the extracted si_inv_f1 ring, "
         "reports/si_cells.md).", "",
         "| corner | si_bias VBP (V) | I_DD (µA) | cascode VBP (V) | VBPC (V) | I_DD (µA) "
         f"| plain M3: I at {lo:g} / {hi:g} V (µA) | R_out (kΩ) | cascoded: I at {lo:g} / {hi:g} V (µA) | R_out (kΩ) "
         "| R_out ratio |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in C:
        b, c, o = r["bias"][k], r["cascode"][k], r["rout"][k]
        L.append(f"| {k} | {f3(b['vbp_nom'])} | {f3(b['idd_nom'], 1e6, 2)} | {f3(c['vbp_nom'])} | {f3(c['vbpc_nom'])} "
                 f"| {f3(c['idd_nom'], 1e6, 2)} | {f3(o['i_lo_plain'], 1e6, 2)} / {f3(o['i_hi_plain'], 1e6, 2)} "
                 f"| {o['rout_plain'] / 1e3:.0f} | {f3(o['i_lo_cascode'], 1e6, 2)} / {f3(o['i_hi_cascode'], 1e6, 2)} "
                 f"| {o['rout_cascode'] / 1e3:.0f} | {o['rout_cascode'] / o['rout_plain']:.1f} |")
    return L


def analog_bank_table(r):
    C, iu = r["corners"], r["iu"] * 1e6
    L = ["", "## DCO bias bank (si_dco_bank_lo + si_dco_bank_hi)", "",
         f"**Bench:** the two halves abutted as in the DCO (IREF and VBP shared), unit current Iu = {iu:g} µA "
         "from its own supply into IREF, each half on its own VDD source, code bits at 0 / VDD, operating point "
         "per code. I_bank = the current drawn through the PMOS diodes (sum of the halves' supply currents); "
         "ideal (2 + code)·Iu. VBP is what every ring stage's M3 sees.", "",
         "| code | " + " | ".join(f"I_bank {k} (µA)" for k in C) + " | ideal (µA) | " +
         " | ".join(f"VBP {k} (V)" for k in C) + " |",
         "|---" * (2 + 2 * len(C)) + "|"]
    for code in range(16):
        L.append(f"| {code} | " + " | ".join(f3(r["bank"][k][code]["i_bank"], 1e6, 2) for k in C)
                 + f" | {(2 + code) * iu:.1f} | " + " | ".join(f3(r["bank"][k][code]["vbp"]) for k in C) + " |")
    L += ["", "| corner | step min / max (µA) | monotonic | I(15) / I(0) (ideal 8.5) |", "|---|---|---|---|"]
    for k in C:
        rows = r["bank"][k]
        a, b = bank_steps(rows)
        L.append(f"| {k} | {a * 1e6:.2f} / {b * 1e6:.2f} | {'yes' if a > 0 else 'NO'} "
                 f"| {rows[15]['i_bank'] / rows[0]['i_bank']:.2f} |")
    L += ["", "Code-input capacitance (charge delivered by a 0 → VDD ramp of 50 ps / VDD, extracted): "
          + "; ".join(f"{k}: " + ", ".join(f"{p} {v * 1e15:.2f} fF" for p, v in r["cin"][k].items())
                      for k in r["cin"]) + "."]
    return L


def analog_report(r, png):
    L = ["# SI analog cells — measured on the extracted netlists", "",
         "Generated by `make` (`char/si/analog.py` → `char/si/report.py analog`). Every cell is its Magic-extracted "
         "netlist (`build/extract/NAME/NAME.spice`, C only), "
         "bound by pin name; the kit's `cornerMOSlv.lib` sections with an explicit `.temp`: "
         + corner_text(r["corners"]) + ".", ""]
    L += analog_bias_table(r) + analog_bank_table(r) + ["", f"![bias cells and DCO bank]({os.path.basename(png)})", ""]
    return "\n".join(L)


def analog_plot(r, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cols = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "ss27": "tab:green"}
    fig, ax = plt.subplots(2, 2, figsize=(11, 7.5))
    for k, col in cols.items():
        b, c, o = r["bias"][k], r["cascode"][k], r["rout"][k]
        ua = [x * 1e6 for x in b["i"]]
        ax[0, 0].plot(ua, b["vbp"], color=col, label=f"{k} si_bias VBP")
        ax[0, 0].plot([x * 1e6 for x in c["i"]], c["vbp"], "--", color=col, lw=1, label=f"{k} cascode VBP")
        ax[0, 0].plot([x * 1e6 for x in c["i"]], c["vbpc"], ":", color=col, lw=1, label=f"{k} cascode VBPC")
        ax[0, 1].plot(o["vout"], [x * 1e6 for x in o["i_plain"]], color=col, lw=1, label=f"{k} plain M3")
        ax[0, 1].plot(o["vout"], [x * 1e6 for x in o["i_cascode"]], "--", color=col, lw=1.4, label=f"{k} cascoded")
        ax[1, 0].plot(range(16), [x["i_bank"] * 1e6 for x in r["bank"][k]], "o-", ms=3, color=col, label=k)
        ax[1, 1].plot(range(16), [x["vbp"] for x in r["bank"][k]], "o-", ms=3, color=col, label=k)
    ax[1, 0].plot(range(16), [(2 + c) * r["iu"] * 1e6 for c in range(16)], "k:", lw=1, label="ideal (2+code)·Iu")
    lo, hi = r["rout"]["tt"]["range_v"]
    ax[0, 1].axvspan(lo, hi, color="0.9")
    ax[0, 1].set_ylim(0, r["iref"] * 1.3e6)
    for a, (xl, yl, t) in zip(ax.flat, [
            ("reference current (µA)", "V", "bias lines vs reference current"),
            ("drain voltage (V)", "µA", f"M3 copy at {r['iref'] * 1e6:g} µA: plain vs cascoded (shaded: SI node range)"),
            ("code", "µA", f"DCO bank current, Iu = {r['iu'] * 1e6:g} µA"),
            ("code", "V", "DCO bank VBP")]):
        a.set_xlabel(xl)
        a.set_ylabel(yl)
        a.set_title(t, fontsize=9)
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6, ncol=2)
    fig.suptitle("Budrift SI analog cells, extracted (char/si/analog.py)", fontsize=11)
    fig.tight_layout()
    fig.savefig(png + ".tmp.png", dpi=90)
    plt.close(fig)
    os.replace(png + ".tmp.png", png)


# ------------------------------------------------------------------ si_cascode.md (issue 16)
# Budrift's goals for the cascoded si_inv_f1c (the specification's phase 2 adds cascode current
# sources, section "Releases and phases", without a figure): its stage delay at 20 uA at ss 27 C,
# where SI cells are slowest (section "Corners"), at most 250 ps, about half the plain si_inv_f1's
# there, as the cascode's small drain on the output is to buy; its ring's ripple ratio at tt 150x,
# a third less ripple than the plain ring's 100x (both beyond use case 1's 50x: ripple_table)
DELAY_GOAL_PS, RIPPLE_GOAL = 250, 150


def pareto_table(P):
    L = ["| corner | I (µA) | cell | t_pd (ps) | V swing (V) | bias/stage (µA) | ring I_pp (µA) | NMH | NML | area (µm²) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c in P["corners"]:
        for i in P["currents"]:
            for cell in P["cells"]:
                p = P["points"][f"{cell}/{c}/{i * 1e6:.0f}"]
                g, nm = p["ring"], p["nm"]
                ring = (f"{g['tpd'] * 1e12:.0f} | {g['vmin']:.3f}–{g['vmax']:.3f} | {g['iavg'] / rings.NRING * 1e6:.1f} | "
                        f"{g['ipp'] * 1e6:.2f}") if g else "no osc. | | |"
                L.append(f"| {c} | {i * 1e6:.0f} | {cell} | {ring} | {f3(nm['NMH'], 1 / i)} I | {f3(nm['NML'], 1 / i)} I | "
                         f"{P['area'][cell]:.1f} |")
    return L


def goals(R):
    """Budrift's goals for the cascoded slice, measured by the main rings bench (rings.py): delay,
    margins, ripple."""
    g = R["cells"]["si_inv_f1c/ss27"]["ring"]
    nms = [R["nm"][f"si_inv_f1c/{c}"] for c in bl.CORNERS]
    rr = ripple_ratio(R["ripple"]["si_inv_f1c"])
    rp = ripple_ratio(R["ripple"]["si_inv_f1"])
    return [f"| si_inv_f1c t_pd, 20 µA, ss27 (11-stage ring) | ≤ {DELAY_GOAL_PS} ps | {g['tpd'] * 1e12:.0f} ps "
            f"(si_inv_f1: {R['cells']['si_inv_f1/ss27']['ring']['tpd'] * 1e12:.0f} ps) | "
            f"{'met' if g['tpd'] * 1e12 <= DELAY_GOAL_PS else '**not met**'} |",
            f"| si_inv_f1c NMH, NML > 0 at tt/ss/ff/ss27 | > 0 | NMH ≥ {min(n['NMH'] for n in nms) / I0:.3f} I, "
            f"NML ≥ {min(n['NML'] for n in nms) / I0:.3f} I | {'met' if all(rings.nm_ok(n) for n in nms) else '**not met**'} |",
            f"| ring I_pp below the sg13g2_inv_1 ring, equal f, tt | ≥ {RIPPLE_GOAL}× | "
            f"{rr:.0f}× (si_inv_f1: {rp:.0f}×) | {'met' if rr and rr >= RIPPLE_GOAL else '**not met**'} |"]


def pareto_report(P, R, png):
    L = ["# Cascoded SI cells — plain vs cascoded Pareto (issue 16)", "",
         f"Generated by `make si-cascode` (`char/si/rings.py --pareto` → `char/si/report.py pareto`): {P['decks']} decks. "
         "The goal rows come from the "
         "main bench (`reports/si_cells.md`, `make`). Corners: " + corner_text(bl.CORNERS) + ".", "",
         "**Cells** (`cells/si_*c`, tool-generated, kit DRC/LVS clean alone and in the tap-row array, `reports/cells.md`): "
         "per input M1 0.9/0.13 (diode), per output M2 1.35/0.13 (K = 1.5), keeper 0.3/0.13 (gate OUT); per output M3 "
         "8.4/0.5 nf=6 (the copy in `si_cascode_bias`, gate on VBP) with the cascode 2.0/0.13 nf=2 (gate on VBPC, Metal3 bias "
         "track 1) between M3's drain and the output. The plain cells have M1 2.0/0.13, M2 3.0/0.13, keeper 0.8/0.13 and M3 "
         "on the output. M3 keeps its long channel (matching the bias cell's copy); the speed comes from the output node "
         "seeing the small cascode's drain instead of M3's and from the smaller M1/M2/keeper (sizes: the fastest of a sweep "
         "of M1 0.5–1.0 µm at K = 1.5 on extracted rings at ss27; the keeper/M1 ratio, 1/3, sets the dead zone). "
         "`si_cascode_bias`'s VBPC diode is 1.0/0.5 (was 2.0/0.5), so that this short cascode leaves M3 saturated "
         "(19.4 µA per stage at ss27 instead of 16.8); its NMOS gate 4.8/3.0 from VBPC to VSS returns the charge the "
         "cascodes' gates take from their switching outputs to VSS (ring supply ripple: `reports/si_ripple_budget.md`). "
         "si_inv_f3c is not in the library yet: the tool solves it at 45 sites, but the every-cell block has no room "
         "for it (OPEN.md).", "",
         "## Budrift's goals (extracted, from the main bench)", "",
         "The specification (Budrift — what the library is and what it must prove) adds cascode current sources in "
         "phase 2 (section \"Releases and phases\") without a figure. Budrift's: the stage delay at ss 27 °C, where SI "
         "cells are slowest (section \"Corners\"), about half the plain si_inv_f1's; use case 4's noise margins at "
         "every corner; the ring ripple a third below the plain ring's goal (`reports/si_cells.md`). "
         "The cascoded DCO (monotonic over 16 codes, frequency pushing beside the plain DCO) is in "
         "`reports/dco_cascode.md`; the figures not met are rows of `OPEN.md`.", "",
         "| figure | goal | measured | verdict |", "|---|---|---|---|"] + goals(R) + ["",
         "## Pareto: stage delay, supply ripple, noise margins, area", "",
         "**Bench:** 11-stage ring of the extracted cell (as `reports/si_cells.md`), the reference current I drawn out of each "
         "bias line of its extracted bias cell (si_bias; si_cascode_bias for si_inv_f1c) so that every stage carries ≈ I; "
         "t_pd = period/22; ring I_pp = peak-to-peak of the ring's supply current over whole periods (the SI ring alone: "
         "the kit-inverter comparison is the goal row above, at 20 µA and tt); NMH/NML from the DC transfer (step "
         "I/100, both directions, the definitions of V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 3.2, as `reports/si_cells.md`), in units of I. Area = the tool's cell "
         "width × 5.04 µm.", ""] + pareto_table(P) + ["", f"![plain vs cascoded]({Path(png).name})", ""]
    return "\n".join(L)


def pareto_plot(P, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
    marks = {c: m for c, m in zip(P["corners"], "osD^")}
    for cell, col in zip(P["cells"], ("tab:blue", "tab:red")):
        for c in P["corners"]:
            pts = [P["points"][f"{cell}/{c}/{i * 1e6:.0f}"] for i in P["currents"]]
            ok = [(i, p) for i, p in zip(P["currents"], pts) if p["ring"]]
            ax[0].plot([p["ring"]["ipp"] * 1e6 for _, p in ok], [p["ring"]["tpd"] * 1e12 for _, p in ok], "-",
                       marker=marks[c], color=col, label=f"{cell} {c}")
            ax[1].plot([i * 1e6 for i, _ in ok], [p["ring"]["tpd"] * 1e12 for _, p in ok], "-", marker=marks[c],
                       color=col, label=f"{cell} {c}")
    ax[0].set_xlabel("ring supply I_pp (µA)"); ax[0].set_ylabel("t_pd (ps)"); ax[0].set_xscale("log")
    ax[1].set_xlabel("bias current per stage (µA)"); ax[1].set_ylabel("t_pd (ps)"); ax[1].set_xscale("log")
    for a in ax:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6, ncol=2)
    fig.suptitle("plain vs cascoded SI inverter, extracted (10/20/40 µA, tt/ss/ff/ss27)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png + ".tmp.png", dpi=90, metadata={"Software": None})
    plt.close(fig)
    os.replace(png + ".tmp.png", png)


# ------------------------------------------------------------------ main
def write(path, text):
    tmp = f"{path}.tmp"
    Path(tmp).write_text(text)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("report", choices=("cells", "logic", "liberty", "analog", "pareto"))
    ap.add_argument("--results", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--build", default="build", help="logic: the build folder (cell stats, DRC/LVS verdicts)")
    ap.add_argument("--png", help="analog, pareto: the plot")
    ap.add_argument("--rings", help="pareto: the main rings results (the goal rows)")
    a = ap.parse_args(argv)
    try:
        res = json.loads(Path(a.results).read_text())
    except (OSError, ValueError) as e:
        bl.die(PROG, a.results, e)
    try:
        if a.report == "cells":
            text = cells_report(res)
        elif a.report == "logic":
            text = logic_report(res, a.build)
        elif a.report == "liberty":
            text = liberty_report(res)
        elif a.report == "pareto":
            if not (a.png and a.rings):
                bl.die(PROG, a.out, "the pareto report needs --png and --rings")
            text = pareto_report(res, json.loads(Path(a.rings).read_text()), a.png)
            pareto_plot(res, a.png)
        else:
            if not a.png:
                bl.die(PROG, a.out, "the analog report needs --png")
            text = analog_report(res, a.png)
            analog_plot(res, a.png)
    except (KeyError, TypeError, IndexError) as e:
        bl.die(PROG, a.results, f"not a {a.report} results file ({type(e).__name__}: {e})")
    except vc.VerifyError as e:
        vc.die(PROG, e)
    write(a.out, text)
    # the run time stays in the results JSON (and here), out of the committed report
    t = res if isinstance(res, dict) else {}
    run = (f" (the run: {t['wall']:.0f} s wall, {t['simtime']:.0f} s of ngspice on {t['jobs']} workers)"
           if {"wall", "simtime", "jobs"} <= t.keys() else f" (the run: {t['seconds']:.0f} s)" if "seconds" in t else "")
    print(f"[si_report] wrote {a.out}{run}")


if __name__ == "__main__":
    main()
