#!/usr/bin/env python3
"""Budrift use case 2 (issues 7, 14): reports/tdc.md (+ reports/tdc.png) from what `make` ran.

    .venv/bin/python usecases/tdc/report.py --json build/tdc/results.json --build build/tdc
        --out reports/tdc.md [--png reports/tdc.png]

Every number comes from build/tdc/results.json (usecases/tdc/tdc_sim.py), the layout
summaries written by usecases/tdc/assemble.py, the kit DRC/LVS logs in build/tdc/chk and
the extracted netlists.  Nothing is typed in.  One of them missing (a verdict log that is not
there or ends in the batch's error line, a result, a netlist) ends the run with one line and
exit 2 (verify/vcommon.py cli), never a word or a blank in the report.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

PROG = "report.py"

DNL_BOUND = 0.5          # LSB: use case 2's acceptance, |DNL| < 0.5 LSB at tt
# Bounds that serve use case 2's DNL, each a small part of its 0.5 LSB: a slice delay within
# +-10 % of their mean (the LSB) is a tap DNL within 0.1 LSB; a STOP arrival spread over the
# samplers under 0.05 LSB moves a code width (one transition against the next) by under 0.05 LSB
SPREAD_BOUND = 0.10
SKEW_BOUND = 0.05        # LSB: STOP arrival spread over the 16 samplers, per path
N = 16


def dnl_ok(r):
    """The acceptance check: |DNL| + its uncertainty < 0.5 LSB at every code 1..15 (an
    unmeasured code, None, is not ok)."""
    return (r is not None and len(r["dnl"]) == N - 1
            and all(x is not None and abs(x) + u < DNL_BOUND for x, u in zip(r["dnl"], r["dnl_unc"])))


def dnl_fails(r):
    """The bound is violated beyond doubt: |DNL| - its uncertainty >= 0.5 LSB at some measured code."""
    return r is not None and any(x is not None and abs(x) - u >= DNL_BOUND for x, u in zip(r["dnl"], r["dnl_unc"]))


def last_line(p):
    """A check log's verdict: its last line, without the run time (an error when there is none)."""
    return vc.log_verdict(p)


def ndev(spice):
    """The devices of an extracted netlist (an error when it is not there or holds none)."""
    n = sum(1 for ln in vc.check_text_file(spice, "extracted netlist").splitlines() if ln[:1] in "xX" and "sg13_lv_" in ln)
    if not n:
        raise vc.VerifyError(f"{spice}: no devices in the extracted netlist")
    return n


def sampled(res):
    """The corners with a ramp (tdc_sim.py's `sampled`: TDC_RAMP_CORNERS); the others have the
    edge run only, by design, and their code columns are "—"."""
    return {c: r for c, r in res["corners"].items() if r["sampled"]}


def plot(res, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(15, 4.2))
    tt = res["corners"]["tt"]
    pts = tt["points"]
    ax[0].step([p["offset_ps"] / tt["lsb_ps"] for p in pts], [p["code"] for p in pts], where="post",
               label="code per offset (ramp + refinement runs), tt")
    T = tt["trans_ps"]
    ax[0].plot([x / tt["lsb_ps"] for x in T], range(1, N + 1), "o", ms=4, label="transitions T_c")
    ax[0].set_xlabel("start/stop offset (LSB at tt)")
    ax[0].set_ylabel("thermometer code")
    ax[0].set_title("transfer curve, extracted line, tt")
    ax[0].legend(fontsize=8)
    for c, r in sampled(res).items():
        ax[1].errorbar(range(1, N), r["dnl"], yerr=r["dnl_unc"], fmt="o-", ms=3, capsize=2, label=c)
        ax[2].plot(range(1, N + 1), r["inl"], "o-", ms=3, label=c)
    for a_, t in ((ax[1], "DNL"), (ax[2], "INL")):
        a_.set_xlabel("code")
        a_.set_ylabel(f"{t} (LSB)")
        a_.set_title(f"{t} per corner")
        a_.grid(alpha=0.3)
        a_.legend(fontsize=8)
    for y in (-DNL_BOUND, DNL_BOUND):
        ax[1].axhline(y, color="red", lw=0.8, ls=":")
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def spread(delays):
    """(min, max) of d_k / mean - 1 over the slice delays."""
    mu = sum(delays) / len(delays)
    return min(delays) / mu - 1, max(delays) / mu - 1


def spread_ok(delays):
    lo, hi = spread(delays)
    return max(-lo, hi) < SPREAD_BOUND


def skew_of(arrival_ps):
    """the largest spread of one path's (S or R) STOP arrival over the slices, ps."""
    return max(max(a[j] for a in arrival_ps) - min(a[j] for a in arrival_ps) for j in (0, 1))


def skew_ok(arrival_ps, lsb_ps):
    return len(arrival_ps) == N and skew_of(arrival_ps) / lsb_ps < SKEW_BOUND


def built_section(B, L0):
    """what was built: the slice cell, the line of abutted slices, DRC/LVS, extraction."""
    return [
        f"- **Slice cell** `{L0['slice_cell']}` ({L0['slice_um']:.2f} x {L0['line_um'][1]:.2f} um, hierarchical: "
        + ", ".join(f"`{c}`" for c in L0["slice_cells"]) + f", left to right, all our tool-made library cells, "
        f"{L0['routed_nets_per_slice']} nets routed on Metal2/Metal3 by `usecases/tdc/assemble.py`; CDL written as source "
        "`usecases/tdc/si_tdc_slice.cdl`). The delay path is two inverting SI stages (`si_inv_f1` then `si_inv_f3`): "
        "a slice is non-inverting, so every slice holds one rising and one falling stage delay (a line of single "
        "inverting stages alternates between the two delays: even and odd code widths differed). `si_inv_f3`'s spare "
        "outputs feed the sampler: two `si_nor2_f1` gated by STOP and one `si_inv_f1` make S and R of the "
        "`si_latch_rs` (gated D latch, transparent while STOP = 0); `si_iv` gives the CMOS bit D. STOP enters as the "
        "CMOS line STOPN (active low) through two `si_vi` (an SI current has fanout 1: one per NOR). `si_bias` is the "
        "slice's own 1:1 bias diode on VBP.",
        "- **Edges of the slice** (a line is N abutted slices and nothing else): the delay chain IN/OUT on Metal4 "
        "(y = 4.05..4.35 um) from the left edge / to the right edge, STOPN a 0.8 um Metal4 line over the whole slice "
        "(y = 2.12..2.92 um, stacked Via1-Via3 down to each `si_vi`), VBP the cells' Metal3 track (y = 3.36 um), "
        "VDD/VSS the Metal1 rails.",
        f"- **Line** `si_tdc_line` = {L0['slices']} abutted `{L0['slice_cell']}` instances "
        f"({L0['line_um'][0]:.2f} x {L0['line_um'][1]:.2f} um), no other shapes than pin labels.",
        f"- **Kit DRC** (main + extra rule sets, density off): the slice alone `{last_line(B / 'chk/drc_slice.log')}`; "
        f"the line of abutted slices `{last_line(B / 'chk/drc_line.log')}`",
        f"- **Kit LVS** (hierarchical, against the slice's CDL written as source): the slice `{last_line(B / 'chk/lvs_slice.log')}`; "
        f"the line `{last_line(B / 'chk/lvs_line.log')}`",
        f"- **Extraction**: Magic (`verify/extract.py`, C only, cthresh 0, flat): the line "
        f"{ndev(B / 'ext/si_tdc_line.spice')} devices, the slice alone "
        f"{ndev(B / 'ext_si_tdc_slice/si_tdc_slice.spice')}. All simulations below use these extracted netlists; "
        "`si_bias`, `si_inv_f1`, `si_inv_f3` and `buf_x4` of the bench are the Magic-extracted library cells."]


def bias_section(res):
    """slice-delay spread of the line."""
    tt = res["corners"]["tt"]
    L = ["## The bias holds along the line", "",
         "Each slice carries its own 1:1 PMOS bias diode (`si_bias`) on the Metal3 VBP line; the line's reference "
         "(N x I0, drawn from VBP at the line's end) is shared by the diodes spread along it, so the M3 gates of every "
         "slice see a low-impedance bias in their own slice. Bound: every slice delay within ±10 % of the mean "
         "(tt, extracted line, edge run), a tap DNL within 0.1 LSB: a fifth of use case 2's 0.5 LSB, the rest "
         "left to the samplers and the STOP.", "",
         "| line (tt, extracted) | LSB (ps) | slice delay min..max (ps) | spread vs mean | VBP during the run (V) | within ±10 % |",
         "|---|---|---|---|---|---|"]
    d, e = tt["edge"]["delays_ps"], tt["edge"]
    lo, hi = spread(d)
    L.append(f"| 16 slices with their own bias diode | {tt['lsb_ps']:.1f} | {min(d):.0f}..{max(d):.0f} | "
             f"{lo * 100:+.1f} % / {hi * 100:+.1f} % | {e['vbp_min']:.4f}..{e['vbp_max']:.4f} | "
             f"{'**yes**' if spread_ok(d) else '**NO**'} |")
    return L + [""]


def slice_section(res):
    """the datasheet of si_tdc_slice: the measured slice table."""
    sd = res["slice_dc"]
    L = ["## si_tdc_slice datasheet: the measured slice table", "",
         "Pins: IN (SI current, delay chain in, Metal4 at the left edge), OUT (SI current, delay chain out, Metal4 at the "
         "right edge), STOPN (CMOS, active low: the samplers hold once it falls; Metal4 over the whole cell), D (CMOS "
         "thermometer bit: high once the start edge has passed OUT while STOPN was high; Metal1), VBP (Metal3 bias track, "
         "the slice's own 1:1 bias diode on it: give the line N x I0), VDD/VSS (Metal1 rails). LEF "
         "`lib/lef/si_tdc_slice.lef` (CLASS BLOCK), CDL `usecases/tdc/si_tdc_slice.cdl` (written as source).", "",
         "Delay in the line = the LSB (edge run of the extracted line). Slice alone = extracted slices, IN from an "
         "extracted `si_inv_f1` (a real edge), OUT into an extracted `si_inv_f1`, mid-swing IN -> OUT. DC: the slice "
         "on its own supply with its bias diode at I0, IN an ideal current, OUT into an NMOS diode like the next "
         "slice's input.", "",
         "| corner | delay in the line (ps) | slice alone: IN current falls / rises (ps) | V(IN) at 0 / I0 (V) | "
         "V(OUT) at IN 0 / I0 (V) | D at IN 0 / I0 (V) | supply current at IN 0 / I0 (uA) |",
         "|---|---|---|---|---|---|---|"]
    for c, r in sd.items():
        lo, hi, e = r["in_low"], r["in_high"], r["edges"]
        L.append(f"| {c} | {res['corners'][c]['lsb_ps']:.0f} | {e['in_falls']:.0f} / {e['in_rises']:.0f} | "
                 f"{lo['v_in']:.3f} / {hi['v_in']:.3f} | {lo['v_out']:.3f} / {hi['v_out']:.3f} | "
                 f"{lo['v_d']:.3f} / {hi['v_d']:.3f} | {lo['supply_uA']:.0f} / {hi['supply_uA']:.0f} |")
    e = sd["tt"]["edges"]
    L += ["", "Why two SI stages per slice: the slice delay depends on the direction of its input edge "
          f"({e['in_falls']:.0f} ps for a falling, {e['in_rises']:.0f} ps for a rising input current at tt, slice "
          "alone): an SI stage is not symmetric in rise and fall. In a line of single inverting stages the edge direction "
          "alternates from slice to slice, so even and odd codes would get the two different delays; two inverting "
          "stages make the slice non-inverting, every slice of a line sees the same edge direction and has the same "
          "delay (the line's slice delays above). Maximum rate: not measured (the line is a one-shot TDC: one start "
          "edge per conversion).", ""]
    return L


def stop_section(res):
    sk, tt = res["skew"], res["corners"]["tt"]
    a0 = [sum(x) / 2 for x in sk["arrival_ps"]]
    return ["## STOP distribution in the layout", "",
            "STOPN is a Metal4 line through every slice (joined at the slice edges); in each slice two `si_vi` turn it "
            "into the STOP currents of the two sampler NORs. The bench has ONE source: an ideal VDD -> 0 step (50 ps) "
            "into an extracted `buf_x4` that drives STOPN at the line's far end (past slice 15).", "",
            f"- **Skew** (tt; the line flattened and extracted with STOPN's wire resistance (`verify/extract.py --rc "
            f"--rc-nets STOPN`: Magic extresist of STOPN, C of every net; {sk['r_count']} resistors on STOPN); a run with "
            f"STOPN falling and no start edge): the mid-swing arrival of the STOP current at the NOR inputs, per path (S and "
            f"R) over the 16 slices, spreads by at most **{sk['skew_ps']:.1f} ps = {sk['skew_lsb']:.4f} LSB** (S path "
            f"{sk['path_spread_ps'][0]:.1f} ps, R path {sk['path_spread_ps'][1]:.1f} ps); slice 15 - slice 0: "
            f"{sk['first_last_ps']:+.1f} ps (the driver is past slice 15). The S and R paths of one slice differ by "
            f"{abs(sk['arrival_ps'][0][1] - sk['arrival_ps'][0][0]):.0f} ps in every slice alike (different NOR input "
            "states), which shifts all transitions together and does not enter the DNL.",
            "- The ramp and the DNL below run with this STOP (one source, the layout's STOPN and its 32 `si_vi`) on the "
            "C-only extraction of the hierarchical line (STOPN without its resistance there; the skew above, "
            f"{sk['skew_lsb'] * 100:.1f} % of an LSB, bounds what the resistance adds).",
            "- Arrival per slice (ps after the source edge, mean of S and R paths): " + " ".join(f"{x:.1f}" for x in a0), ""]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--json", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--png", default="")
    a = ap.parse_args()
    return vc.cli(PROG, a.out, write, a)


def write(a):
    res = vc.load_result(a.json, "TDC results")
    B = Path(a.build)
    L0 = vc.load_result(B / "layout" / "si_tdc_line.json", "line layout summary")
    tt = res["corners"]["tt"]
    sc = res["step_check"]
    rp = res["ramp"]
    L = ["# Use case 2: the TDC delay line (issues 7, 14)", "",
         "Generated by `usecases/tdc/report.py` from `build/tdc/results.json` (`usecases/tdc/tdc_sim.py`), "
         "run by `make` (`usecases/tdc/tdc.mk`). Every number below is from that run.", "",
         "## What was built and checked", "",
         ] + built_section(B, L0) + [
         "", "## Bench and method (where, which corner, how)", "",
         f"- Corners: " + ", ".join(f"{c} = `{r['corner']['lib']}` {r['corner']['vdd']:.2f} V {r['corner']['temp']} °C"
                                    for c, r in res["corners"].items()) + ". Deck per run folder with the kit `.spiceinit`, "
         f"`.option num_threads=1`, `.tran 5p TSTOP 0 {res['maxstep_ps']:.0f}p`.",
         f"- Bias: the slices' own `si_bias` diodes with an ideal {res['ib_uA']:.0f} uA x {res['iref_uA'] / res['ib_uA']:.0f} reference "
         "drawn from VBP (16 slices + the bench's start slice). Start: an ideal "
         f"0 -> {res['ib_uA']:.0f} uA step (50 ps) at T0 = {res['t0_ns']:.1f} ns into an extracted `si_tdc_slice` (the "
         "start slice) whose OUT drives N0, so slice 0 sees the edge of a real slice with its Metal4 wire; N16 drives "
         "the next slice's delay path "
         "(extracted `si_inv_f1` -> `si_inv_f3`, its spare outputs into NMOS diodes; the next slice's IN Metal4 is a "
         "0.6 um stub) loaded by `si_inv_f1` and an NMOS diode. Stop: at T0 + offset ONE "
         "ideal VDD -> 0 step (50 ps) into an extracted `buf_x4` that drives the line's STOPN. Bit k = D<k> > VDD/2 at "
         f"{res['settle_ns']:.1f} ns after the stop edge (20-80 % of VDD counts as unresolved).",
         f"- **LSB** = the slice's own delay measured on the extracted line: the mean of the 16 slice delays "
         "t(N<k+1>) - t(N<k>) (mid-swing crossings of the delay-line nodes) in a run with the start edge and no stop.",
         f"- **Ramp** (`tests/cases/tdc_ramp.txt`): {rp['n']} offsets 0 .. {rp['max_lsb']:.2f} LSB (at the tt LSB) in "
         f"steps of {rp['step_lsb']:.2f} LSB; every offset is one transient of the extracted line with its one STOPN "
         "source (common stop, as the TDC is used), giving the thermometer code per offset. Run "
         "at " + ", ".join(sampled(res)) + " (extended by the same step if code 16 is not reached); the other corners get the edge run only (LSB and the delay line's own DNL/INL; "
         "`make TDC_RAMP_CORNERS=tt,ss,ff` adds their ramps, ~2 x 57 transients).",
         "- **Code transitions** T_c (c = 1..16: the offset where bit c-1 sets, i.e. the code becomes >= c): bracketed by "
         "the ramp (last offset with the bit 0, first with it 1), then refined by common-stop runs at the middle of every "
         f"bracket, {res['halvings']['tt']} rounds at tt ({res['halvings']['other']} at ss/ff when ramped), 16 runs per round in parallel. T_c = bracket middle ± half its width; "
         "that uncertainty is carried into DNL/INL. W_c = T_(c+1) - T_c, DNL_c = W_c / LSB - 1 (c = 1..15), "
         "INL_c = (T_c - T_1) / LSB - (c - 1) (c = 1..16). **Pass** = |DNL_c| + its uncertainty < 0.5 LSB at every code.",
         f"- **Why this bench**: a ramp refined by bisection one offset at a time was ~160 transients. Here "
         f"every offset is still one common-stop run of the whole bench, but: the ramp brackets all 16 transitions at once and "
         "each refinement round halves all 16 brackets in parallel; a common-stop run is the edge run until its stop "
         "source moves (the same deck but for that source), so it starts from the edge run's state at the edge run's last "
         "time point before its stop edge (every node held at its voltage there through the operating point, let go at "
         "the first time step; the sources shifted alike) and simulates the stop edge and what follows, not the "
         "T0 + offset before it again (`tests/test_tdc_restart.py` runs offsets both ways: the same thermometer words); "
         "runs are batched several per ngspice (`alter` of the held voltages and the sources between `tran`s: the netlist "
         "parse is paid once per deck); every run after a line's edge run starts "
         "its operating point from the edge run's (`.nodeset` of every node: ~25 Newton iterations instead of ~190, the "
         "same operating point), with ngspice's KLU solver; a run stops "
         f"{res['settle_ns']:.1f} ns after the stop edge; the maximum time step is {res['maxstep_ps']:.0f} ps "
         f"(checked: the tt edge run at {sc['fine_maxstep_ps']:.0f} ps gives slice delays within "
         f"{sc['max_delay_diff_ps']:.1f} ps and an LSB within {abs(sc['lsb_diff_ps']):.1f} ps, "
         f"{sc['max_delay_diff_ps'] / tt['lsb_ps'] * 100:.2f} % of an LSB). A faster search that skews the stop per "
         "slice (all 16 bisections in one run) was tried and rejected: its transitions came out up to ~1 ns earlier "
         "than common-stop runs at the far end of the line. "
         "Whole simulation step: "
         + ", ".join(f"{c} {r['runs']} runs" for c, r in res["corners"].items()) + ", STOP skew 1 run.",
         "", "## Results", "",
         "| corner | LSB (ps) | slice delay min..max (ps) | T_1 (ns) | T_16 (ns) | T_c ± (ps) | max abs DNL (LSB) | "
         "max abs INL (LSB) | DNL < 0.5 at every code | runs | bubbles | unresolved bits | non-monotonic bits |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res["corners"].items():
        d = r["edge"]["delays_ps"]
        if not r["sampled"]:      # edge run only (see sampled())
            L.append(f"| {c} | {r['lsb_ps']:.1f} | {min(d):.0f}..{max(d):.0f} | — | — | — | — (edge run only) | — | — | "
                     f"{r['runs']} | — | — | — |")
            continue
        L.append(f"| {c} | {r['lsb_ps']:.1f} | {min(d):.0f}..{max(d):.0f} | {r['trans_ps'][0] / 1e3:.3f} | "
                 f"{r['trans_ps'][-1] / 1e3:.3f} | {max(r['trans_unc_ps']):.0f} | {r['max_abs_dnl']:.3f} "
                 f"(± {max(r['dnl_unc']):.3f}) | {r['max_abs_inl']:.3f} | {'**yes**' if dnl_ok(r) else '**NO**'} | "
                 f"{r['runs']} | {r['bubbles']} | {r['unresolved']} | {r['nonmonotonic_bits'] or 'none'} |")
    L += ["", "Delay line alone (edge run, every corner): tap DNL_k = d_k / LSB - 1 of slice k and tap INL at N<k>, "
          "i.e. the line's own non-linearity before the sampler:", "",
          "| corner | LSB (ps) | max abs tap DNL | max abs tap INL | tap DNL per slice 0..15 |", "|---|---|---|---|---|"]
    for c, r in res["corners"].items():
        L.append(f"| {c} | {r['lsb_ps']:.1f} | {max(abs(x) for x in r['tap_dnl']):.3f} | "
                 f"{max(abs(x) for x in r['tap_inl']):.3f} | " + " ".join(f"{x:+.2f}" for x in r["tap_dnl"]) + " |")
    L += ["", f"Acceptance (tt, extracted 16-slice line): max |DNL| = **{tt['max_abs_dnl']:.3f} LSB** "
          f"(± {max(tt['dnl_unc']):.3f}), |DNL| + uncertainty < {DNL_BOUND} LSB at every code: "
          f"**{'PASS' if dnl_ok(tt) else 'FAIL'}** (checked by `tests/test_tdc.py` in `make test`).", "",
          "### DNL and INL per code (LSB; ± = from the bracket widths of the two transitions)", "",
          "| code | " + " | ".join(f"W (ps) {c} | DNL {c} | INL {c}" for c in sampled(res)) + " |",
          "|---|" + "---|---|---|" * len(sampled(res))]
    for code in range(1, N + 1):
        row = [str(code)]
        for c, r in sampled(res).items():
            if code < N:
                row += [f"{r['widths_ps'][code - 1]:.0f}", f"{r['dnl'][code - 1]:+.3f} ± {r['dnl_unc'][code - 1]:.3f}"]
            else:               # code 16 is open-ended: no width, no DNL (by design)
                row += ["—", "—"]
            row.append(f"{r['inl'][code - 1]:+.3f}")
        L.append("| " + " | ".join(row) + " |")
    L += ["", "Code 0 and code 16 are open-ended (no width). Slice delays along the line (edge run, ps):", "",
          "| corner | " + " | ".join(str(k) for k in range(N)) + " |", "|---|" + "---|" * N]
    for c, r in res["corners"].items():
        L.append(f"| {c} | " + " | ".join(f"{x:.0f}" for x in r["edge"]["delays_ps"]) + " |")
    L += [""] + bias_section(res) + stop_section(res) + slice_section(res)
    if a.png:
        plot(res, a.png)
        L += [f"![transfer, DNL, INL]({Path(a.png).name})", ""]
    L += ["### Ramp at tt: thermometer code per offset", "",
          f"Bubble errors (a 0 below a 1 in one thermometer word): **{tt['bubbles']}** in the {tt['runs'] - 1} tt code "
          "runs (" + ", ".join(f"{c} {r['bubbles']}" for c, r in sampled(res).items())
          + f"); unresolved bits at tt: {tt['unresolved']}; "
          f"codes seen on the tt ramp {rp['codes_seen'][0]}..{rp['codes_seen'][-1]}.", "",
          "| offset (ps) | offset (LSB) | bits D0..D15 | code | bubbles |", "|---|---|---|---|---|"]
    for p in tt["points"]:
        if p["on_ramp"]:
            L.append(f"| {p['offset_ps']:.0f} | {p['offset_ps'] / tt['lsb_ps']:.2f} | `{''.join(map(str, p['bits']))}` | "
                     f"{p['code']} | {p['bubbles']} |")
    L += ["", "## Open points", "",
          "- `si_tdc_slice` is a library cell (Liberty tt/ss/ff, Verilog and datasheet from `char/si`, "
          "`reports/si_liberty.md`); setup/hold of IN falling is not measured (issue 14).",
          ] + [
          f"- CI time: the code DNL needs full common-stop transients of the {ndev(B / 'ext/si_tdc_line.spice')}-device "
          "extracted line; the tt ramp is in `make`, the ramps at ss and ff only with "
          "`make TDC_RAMP_CORNERS=tt,ss,ff` (by default ss and ff get the edge run: LSB and the delay line's DNL/INL).", ""]
    Path(a.out).write_text("\n".join(L))
    # the run time stays in the results JSON (and here), out of the committed report
    print(f"{a.out}: simulation {res['wall_s']:.0f} s wall, {res['sim_s']:.0f} s of ngspice on {res['jobs']} workers")


if __name__ == "__main__":
    sys.exit(main())
