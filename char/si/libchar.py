#!/usr/bin/env python3
"""Budrift char/si Liberty measurements: what lib/lib/budrift_si_{tt,ss,ff}.lib and the SI
datasheets say about the cell table's "liberty" cells, on the EXTRACTED netlists.

    python char/si/libchar.py --extract build/extract --out build/si_logic/lib \
        [--cells a,b] [--corners tt,ss,ff] [--netlist NAME=path.spice] [--no-dc] [--no-latch] [--jobs N] [--json F]

Four kinds of jobs, all in parallel on --jobs workers (one ngspice each, progress printed):

  arc    logic.py's extracted bench (current-mode driver: ideal 0/20 uA source with a linear
         edge; current-mode load: an extracted si_inv_f1 input per output; bias from the
         extracted si_bias fed 20 uA) once per input slew in SLEWS (20-80 %, edge = slew/0.6).
         Per arc: delay 50 %-50 % and output transition 20-80 %, the worst occurrence; supply
         current per input state; voltage-input pin capacitance from the input charge.
         Compact input sequence (each input alone up and down), WIN_ARC per state.
  dc     transfer curve per cell and corner (datasheet plot): .dc of the first input with the
         others at 0 (si_vi: input voltage; si_latch_rs: a slow 60 ns triangle of S after a
         reset pulse, both directions, so its hysteresis shows).
  latch  setup/hold of the "setup_hold" latch cells (si_latch_rs) by bisection (latch_setup_hold),
         for every slew of the related (clocking) input R in SLEWS.
  slice_sh  setup/hold of a TDC slice's sampling: IN against STOPN falling, by bisection
         (slice_setup_hold), at one STOPN slew.
A kind may have slews of its own (SLEWS_KIND: the TDC slice, two).

Results as JSON. Exit 0 when every job measured what it measures, 1 when one failed to (a
latch or slice with no boundary in range, a truth table wrong at a slew). Exit 2, one line on
stderr and no JSON, when it cannot judge: an input it cannot read, an ngspice run that gives
no data, an internal error (verify/vcommon.py cli).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "verify"))
import benchlib as bl  # noqa: E402
import cells as ct     # noqa: E402  (the cell table)
import levels          # noqa: E402  (the SI logic levels: the latch's final state)
import logic           # noqa: E402  (the truth-table bench, run per slew for the arcs)
import vcommon as vc   # noqa: E402  (the checkers' exit policy)

PROG = "libchar.py"
SLEWS = [0.03e-9, 0.15e-9, 0.4e-9, 1.0e-9]         # input slew 20-80 % (Liberty index_1)
# a kind with slews of its own (a Liberty template of its own): the TDC slice, ~75 ns of
# transient per slew, gets two (CI time): 0.15 ns (a CMOS STOPN driver, the Verilog slew) and
# 1.0 ns (IN from the previous slice's OUT: its transition is 0.5-0.9 ns)
SLEWS_KIND = {"tdc_slice": [0.15e-9, 1.0e-9], "bbpd": [0.15e-9, 1.0e-9]}    # (the PD slice's clocks: CMOS)


def slews_of(cell):
    return SLEWS_KIND.get(ct.CELLS[cell].kind, SLEWS)
I0 = bl.I0
LT_MID, LT_END = 35e-9, 65e-9   # latch transfer: S triangle 5 ns -> LT_MID (1.5 I) -> LT_END (0)

# latch setup/hold (see latch_setup_hold)
SH_TREL = 2.5e-9        # R (the clocking input) released at this time
SH_SPAN = 2.5e-9        # offsets searched: -SPAN .. +1 ns (setup side), -1 ns .. +SPAN (hold side)
SH_TOBS = 4.5e-9        # observed after the later release
SH_EDGE_S = 0.05e-9     # S (constrained input) edge 0-100 % (slew 30 ps)
SH_PUSH = 1.10          # pass: output delay within 110 % of its nominal (far-offset) value
SH_ITER = 9             # bisection steps (3.5 ns / 2^9 = 7 ps)
# window per input state in the arc runs (default 3 ns): an SI inverter/NOR output takes
# ~10 ns to settle after an edge (its slow tail), and a Liberty arc starts from a settled
# state; at 3 ns the second edge of a window pair started unsettled and came out up to
# 19 % fast (char/arc_check, which starts from the operating point, found it)
DC_HELD = {"tdc_slice": {"STOPN": 1}}        # inputs held at 1 in the transfer bench (else 0)
WIN_ARC = {"latch": 5e-9, "iv": 4e-9, "inv": 12e-9, "nor": 12e-9, "tdc_slice": logic.WIN_KIND["tdc_slice"],
           "bbpd": logic.WIN_KIND["bbpd"]}


def head(lib, corner, cells, title):
    """Header, the cells' includes (with the first cell's bias cell and the si_inv_f1 load),
    split supplies."""
    bias = ct.CELLS[cells[0]].bias
    L, vdd = bl.header(corner, f"libchar {title} (extracted)", cells_inc=False)
    return L + bl.includes(lib, (set(cells) | {bias, "si_inv_f1"}) - {None}) + bl.split_supplies(lib, vdd, bias), vdd


# ------------------------------------------------------------------ DC transfer
def dc_deck(lib, cell, corner):
    """(deck lines, saved outputs) of the transfer bench."""
    c = ct.CELLS[cell]
    kind, ins, outs = c.kind, c.inputs, c.outputs
    vout = kind == "iv" or not all(ct.current_out(cell, o) for o in outs)     # drives tbuf_c50f
    L, vdd = head(lib, corner, [cell] + (["tbuf_c50f"] if vout else []), f"{cell} transfer")
    nets = {p: f"in_{p}" for p in ins}
    nets.update({o: f"out_{o}" for o in outs})
    nets.update(VBP="vbp", VBPC="vbpc", VDD="vdut", VSS="0")
    L.append(bl.xline(lib, "DUT", cell, nets))
    if kind == "latch":
        # reset pulse on R, then S: 0 -> 1.5 I -> 0 over 60 ns (quasi-static both ways)
        L += [f"IIN_R 0 in_R PWL(0 0 0.1n {I0} 3n {I0} 3.1n 0)",
              f"IIN_S 0 in_S PWL(0 0 5n 0 {LT_MID * 1e9:g}n {1.5 * I0} {LT_END * 1e9:g}n 0)"]
    else:
        # the inputs not swept: 0, or the level under which the first input drives the outputs
        # (the TDC slice's latch open: STOPN high)
        held = DC_HELD.get(kind, {})
        L += [f"VIN_{p} in_{p} 0 {vdd * held.get(p, 0):g}" if ct.voltage_in(cell, p) else f"IIN_{p} 0 in_{p} 0"
              for p in ins]
    if kind == "iv":
        L += [bl.xline(lib, "TB", "tbuf_c50f", dict(A="out_OUT", Y="ybuf", VDD="vddl", VSS="0")),
              f"CLY ybuf 0 {logic.CL_TBUF}"]
    else:           # current outputs into si_inv_f1 inputs; a mixed cell's CMOS output: dut_lines' buffer
        L += logic.dut_lines(lib, cell, kind, ins, outs)[0][1:]
        for o in outs:
            L += bl.current_load(lib, o) if ct.current_out(cell, o) else []
    ys = [f"i(VM_{o})" if ct.current_out(cell, o) else f"v(out_{o})" for o in outs]
    if kind == "latch":
        L += [f".tran 10p {LT_END * 1e9:g}n 0 50p"] + bl.control(["run"], ["v(in_S)"] + ys)
    else:
        x = ins[0]
        src = f"VIN_{x} 0 {vdd:.4g} {vdd / 240:.5g}" if ct.voltage_in(cell, x) else f"IIN_{x} 0 {1.5 * I0:.4g} {I0 / 160:.4g}"
        L += bl.control([f"dc {src}"], ys + ["i(VDUT)"])
    return L, ys


def dc_run(lib, cell, corner, out):
    kind, ins, outs = ct.CELLS[cell].kind, ct.CELLS[cell].inputs, ct.CELLS[cell].outputs
    L, ys = dc_deck(lib, cell, corner)
    d = bl.write_deck(Path(out) / "dc", f"{cell}_{corner}", L)
    res = {"cell": cell, "corner": corner, "ok": True}
    try:
        t, cols = bl.columns(bl.run_ngspice(d)[0])
    except bl.NgspiceError as e:
        res.update(ok=False, error=str(e))
        return res
    if kind == "latch":
        # x = S current (the source's PWL), keep every 10th point after the reset
        def s_of(tt):
            h = LT_MID - 5e-9
            return 0.0 if tt < 5e-9 else (1.5 * I0 * (tt - 5e-9) / h if tt < LT_MID else 1.5 * I0 * (LT_END - tt) / h)
        keep = [k for k in range(len(t)) if t[k] >= 4e-9][::10]
        res.update(x=[s_of(t[k]) for k in keep], y={o: [cols[1 + j][k] for k in keep] for j, o in enumerate(outs)},
                   xunit="A", yunit="A", sweep="S (R = 0) up then down", dir=[1 if t[k] < LT_MID else -1 for k in keep])
    else:
        held = DC_HELD.get(kind, {})
        others = ", ".join(f"{p} {held.get(p, 0)}" for p in ins[1:]) or "no other input"
        res.update(x=t, y={o: cols[j] for j, o in enumerate(outs)},
                   xunit="V" if ct.voltage_in(cell, ins[0]) else "A",
                   yunit="A" if ct.current_out(cell, outs[0]) else "V",
                   yunits={o: "A" if ct.current_out(cell, o) else "V" for o in outs},
                   sweep=f"{ins[0]} ({others})", idd=[-v for v in cols[len(ys)]])
    return res


# ------------------------------------------------------------------ latch setup/hold
def sh_deck(lib, cell, corner, d_off, slew_r):
    """S and R both held at I (the forbidden overlap: Q = QB = I), R released at SH_TREL with
    slew slew_r (linear edge slew_r/0.6), S released d_off later (d_off < 0: before).
    Returns (deck lines, R release midpoint, S release midpoint)."""
    er = slew_r / 0.6
    trel = SH_TREL + max(0.0, -d_off)      # the overlap lasts >= SH_TREL before the first release
    r_mid = trel + er / 2
    s_start = r_mid + d_off - SH_EDGE_S / 2
    L, vdd = head(lib, corner, [cell], "setup/hold")
    L.append(bl.xline(lib, "DUT", cell, dict(S="in_S", R="in_R", Q="out_Q", QB="out_QB",
                                                     VBP="vbp", VDD="vdut", VSS="0")))
    L += [f"IIN_R 0 in_R PWL(0 0 0.2n 0 0.25n {I0} {trel:.6g} {I0} {trel + er:.6g} 0)",
          f"IIN_S 0 in_S PWL(0 0 0.2n 0 0.25n {I0} {s_start:.6g} {I0} {s_start + SH_EDGE_S:.6g} 0)"]
    L += bl.current_load(lib, "Q") + bl.current_load(lib, "QB")
    tstop = max(r_mid, r_mid + d_off) + SH_TOBS
    L += [f".tran 2p {tstop:.6g} 0 10p"] + bl.control(["run"], ["i(VM_Q)", "i(VM_QB)"])
    return L, r_mid, r_mid + d_off


def sh_eval(lib, cell, corner, out, name, d_off, slew_r, side):
    """side 'setup': S released first, the latch must end RESET; the measured delay is S release
    -> Q falling through I/2.  side 'hold': S released after R, the latch must end SET; the
    measured delay is R release -> QB falling through I/2. Returns (final state right, delay)."""
    L, r_mid, s_mid = sh_deck(lib, cell, corner, d_off, slew_r)
    t, (q, qb) = bl.columns(bl.run_ngspice(bl.write_deck(out, name, L))[0])
    end = t[-1]
    qf = bl.window_mean(t, q, end - 0.5e-9, end)
    qbf = bl.window_mean(t, qb, end - 0.5e-9, end)
    if side == "setup":
        right = qf < levels.LO_I and qbf > levels.HI_I
        ref, y = s_mid, q
    else:
        right = qf > levels.HI_I and qbf < levels.LO_I
        ref, y = r_mid, qb
    # last downward crossing of I/2 (a metastable output may cross more than once)
    tc = None
    for k in range(1, len(t)):
        if t[k] >= min(r_mid, s_mid) - 0.1e-9 and y[k - 1] > I0 / 2 >= y[k]:
            tc = t[k - 1] + (I0 / 2 - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return right, (None if tc is None else tc - ref)


def latch_setup_hold(lib, cell, corner, k, side, out):
    """Bisection of the S-release offset d (S release midpoint minus R release midpoint) for
    one corner, one R slew SLEWS[k] and one side. Nominal: the delay at the far offset
    (d = -SPAN for setup, +SPAN for hold). Pass: right final state and delay <= 1.1 nominal.
    setup = -(largest passing d on the setup side), hold = smallest passing d on the hold side."""
    slew = SLEWS[k]
    base = Path(out) / "latch" / f"{cell}_{corner}_s{k}_{side}"
    far = -SH_SPAN if side == "setup" else SH_SPAN
    ok, dnom = sh_eval(lib, cell, corner, base, "nom", far, slew, side)
    res = {"cell": cell, "corner": corner, "slew": slew, "side": side, "nominal_delay": dnom, "steps": []}
    if not ok or dnom is None:
        res["error"] = "nominal run did not reach the expected state"
        return res
    if side == "setup":
        good, bad = -SH_SPAN, 1.0e-9       # d = good passes; bad assumed to fail (checked)
    else:
        good, bad = SH_SPAN, -1.0e-9
    okb, db = sh_eval(lib, cell, corner, base, "edge", bad, slew, side)
    if okb and db is not None and db <= SH_PUSH * dnom:
        res["error"] = f"the far side {bad:g} s also passes: no boundary in range"
        return res
    def step(d):
        okm, dm = sh_eval(lib, cell, corner, base, f"it{len(res['steps'])}", d, slew, side)
        return okm and dm is not None and dm <= SH_PUSH * dnom, dm

    good = res["boundary"] = bisect(step, good, bad, SH_ITER, res["steps"])
    res["value"] = -good if side == "setup" else good
    return res


# ------------------------------------------------------------------ TDC slice sampling: setup/hold
# IN (the data) against the falling (closing) edge of STOPN, at one STOPN slew, for IN rising
# (the start edge) and falling; pass/fail as the latch's (push-out of the D delay, final state)
TS_T0 = 1.0e-9          # STOPN falls (or IN moves, whichever is first) this long after t = 0
TS_SLEW_STOP = 0.15e-9  # STOPN slew 20-80 % (the Liberty constraint is a scalar at this slew)
# offsets searched, IN midpoint - STOPN midpoint: IN must move ~3-4 ns before STOPN falls (it
# reaches the sampling NORs through two SI stages); 6 halvings of 4 ns: 63 ps
TS_SPAN = (-5.5e-9, -1.5e-9)
TS_ITER = 6
# IN rising only: the start edge the TDC samples (IN falls to reset the line with STOPN high);
# each edge costs 2 x 8 runs per corner
TS_EDGES = ("rise",)
TS_TOBS = 8.0e-9        # observed after the later edge (D settles ~6 ns after IN)


def slice_sh_deck(lib, cell, corner, d_off, rise):
    """IN steps (0 -> I if rise, else I -> 0; edge SH_EDGE_S) d_off after STOPN's midpoint
    (STOPN: VDD -> 0, slew TS_SLEW_STOP); before both the slice sits in its settled state
    (STOPN high, D = IN).  Returns (deck lines, IN midpoint, STOPN midpoint, VDD, the transient's
    end as the deck writes it)."""
    c = ct.CELLS[cell]
    L, vdd = head(lib, corner, [cell, "tbuf_c50f"], f"{cell} sampling")
    es = TS_SLEW_STOP / 0.6
    t_stop = TS_T0 + max(0.0, -d_off) + es / 2
    t_in = t_stop + d_off
    i0, i1 = (0.0, I0) if rise else (I0, 0.0)
    dut, _ = logic.dut_lines(lib, cell, c.kind, c.inputs, c.outputs)
    L += dut + bl.current_load(lib, "OUT")
    L += [f"IIN_IN 0 in_IN PWL(0 {i0:g} {t_in - SH_EDGE_S / 2:.6g} {i0:g} {t_in + SH_EDGE_S / 2:.6g} {i1:g})",
          f"VIN_STOPN in_STOPN 0 PWL(0 {vdd:g} {t_stop - es / 2:.6g} {vdd:g} {t_stop + es / 2:.6g} 0)"]
    tend = float(f"{max(t_in, t_stop) + TS_TOBS:.6g}")
    L += [f".tran 2p {tend:.6g} 0 10p"] + bl.control(["run"], ["v(out_D)"])
    return L, t_in, t_stop, vdd, tend


def slice_sh_eval(lib, cell, corner, out, name, d_off, rise):
    """One run at offset d_off: ((setup verdict, D delay from the IN midpoint or None), hold
    verdict). Setup: D ends at IN's new value; hold: D keeps the old value and never crosses
    VDD/2."""
    L, t_in, t_stop, vdd, tend = slice_sh_deck(lib, cell, corner, d_off, rise)
    # (ngspice stops on the last step at tend in most of these decks, every point written:
    # benchlib.check_status's one exception)
    t, (d,) = bl.columns(bl.run_ngspice(bl.write_deck(out, name, L), end=tend)[0])
    final = levels.voltage_bit(bl.window_mean(t, d, t[-1] - 0.5e-9, t[-1]), vdd)
    tc = bl.crossing(t, d, vdd / 2, min(t_in, t_stop) - 0.1e-9, t[-1])
    new = 1 if rise else 0
    setup = (final == new and tc is not None, None if tc is None else tc - t_in)
    return setup, final == 1 - new and tc is None


def bisect(evalf, good, bad, iters, steps):
    """The boundary between a passing offset `good` and a failing `bad` after `iters` halvings
    (evalf(d) -> (passes, *detail)); every step appended to steps as [d, passes, *detail]."""
    for _ in range(iters):
        mid = (good + bad) / 2
        r = evalf(mid)
        steps.append([mid, *r])
        good, bad = (mid, bad) if r[0] else (good, mid)
    return good


def slice_setup_hold(lib, cell, corner, edge, out):
    """Setup (IN change before STOPN falls, D takes it within 110 % of its nominal delay) and
    hold (IN change after STOPN falls, D keeps the old value) of IN `edge` ("rise" or "fall")
    against STOPN falling; each by bisection of the offset d = t(IN) - t(STOPN) from the far
    end of TS_SPAN on its side. setup = -(largest passing d), hold = smallest passing d.
    One job for both sides: a run both need (the span's ends, a shared midpoint) runs once.
    Returns [setup result, hold result]."""
    rise = edge == "rise"
    base = Path(out) / "slice_sh" / f"{cell}_{corner}_{edge}"
    memo = {}

    def run(d):
        if d not in memo:
            memo[d] = slice_sh_eval(lib, cell, corner, base, f"d{len(memo)}", d, rise)
        return memo[d]

    out_ = []
    for side in ("setup", "hold"):
        res = {"cell": cell, "corner": corner, "edge": edge, "side": side, "slew": TS_SLEW_STOP, "steps": []}
        far, near = (TS_SPAN[0], TS_SPAN[1]) if side == "setup" else (TS_SPAN[1], TS_SPAN[0])
        dnom = run(TS_SPAN[0])[0][1]           # the D delay with IN far ahead of STOPN

        def passes(d):
            (ps, dl), ph = run(d)
            return ph if side == "hold" else ps and dl <= SH_PUSH * dnom

        res["nominal_delay"] = dnom
        if dnom is None or not passes(far):
            res["error"] = f"the far offset {far:g} s fails"
        elif passes(near):
            res["error"] = f"the near offset {near:g} s also passes: no boundary in range"
        else:
            res["boundary"] = bisect(lambda d: (passes(d),), far, near, TS_ITER, res["steps"])
            res["value"] = -res["boundary"] if side == "setup" else res["boundary"]
        out_.append(res)
    out_[0]["runs"] = out_[1]["runs"] = len(memo)
    return out_


def arc_run(lib, cell, corner, i, out):
    """The truth-table bench at the cell's input slew slews_of(cell)[i], compact sequence,
    settled windows."""
    slew = slews_of(cell)[i]
    r = logic.run_one(lib, cell, corner, str(Path(out) / "arc"), edge=slew / 0.6, tag=f"_s{i}",
                      win=WIN_ARC.get(ct.CELLS[cell].kind, 3e-9), compact=True)
    r["slew"] = slew
    return r


# ------------------------------------------------------------------ driver
def job_list(cells, corners, dc=True, latch=True):
    """[(key, job)], the long ones first (bisections), so the workers end together."""
    sh = [c for c in cells if "setup_hold" in ct.CELLS[c].measure and latch]
    jobs = [(("latch", c, k, i, side), ("latch", (c, k, i, side)))
            for c in sh if ct.CELLS[c].kind == "latch"
            for k in corners for i in range(len(SLEWS)) for side in ("setup", "hold")]
    jobs += [(("slice_sh", c, k, e), ("slice_sh", (c, k, e)))
             for c in sh if ct.CELLS[c].kind == "tdc_slice" for k in corners for e in TS_EDGES]
    jobs += [(("arc", c, k, i), ("arc", (c, k, i))) for c in cells for k in corners for i in range(len(slews_of(c)))]
    if dc:
        jobs += [(("dc", c, k), ("dc", (c, k))) for c in cells for k in corners]
    return jobs


def measure(a):
    cells, corners = a.cells.split(","), a.corners.split(",")
    for given, known in ((cells, ct.LIB_CELLS), (corners, bl.CORNERS)):
        if set(given) - set(known):
            bl.die(PROG, ",".join(given), f"unknown: {sorted(set(given) - set(known))}")
    try:
        lib = logic.bench_lib(a.extract, cells, dict(x.split("=", 1) for x in a.netlist))
    except (OSError, KeyError) as e:
        bl.die(PROG, a.extract, e)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)

    def run(job):
        kind, p = job
        if kind == "arc":
            return arc_run(lib, *p, out)
        if kind == "latch":
            return latch_setup_hold(lib, *p, out)
        if kind == "slice_sh":
            return slice_setup_hold(lib, *p, out)
        return dc_run(lib, *p, out)

    jobs = job_list(cells, corners, not a.no_dc, not a.no_latch)
    try:
        done = bl.run_jobs(jobs, a.jobs, "si_lib", fn=run)
    except bl.NgspiceError as e:
        bl.die(PROG, a.out, e)
    res = {"slews": SLEWS, "arc": [], "latch": [], "slice_sh": [], "dc": [],
           "cell_slews": {c: slews_of(c) for c in cells if slews_of(c) != SLEWS}}
    for key, _ in jobs:                         # in job order: the same file every run
        res[key[0]] += done[key] if key[0] == "slice_sh" else [done[key]]
    # an arc's or a transfer curve's error is ngspice's giving no data (logic.run_one, dc_run):
    # nothing measured to judge; the bisections' errors are their measurements
    broken = [r for kind in ("arc", "dc") for r in res[kind] if "error" in r]
    if broken:
        more = f" (and {len(broken) - 1} more runs)" if len(broken) > 1 else ""
        raise vc.VerifyError(f"{broken[0]['cell']}@{broken[0]['corner']}: {broken[0]['error']}{more}")
    bl.write_json(a.json or out / "results.json", res, indent=0)
    bad = [r for kind in ("arc", "latch", "slice_sh", "dc") for r in res[kind] if r.get("error") or r.get("ok") is False]
    print(f"[si_lib] {len(jobs)} jobs, failing: {len(bad)}")
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--extract", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells", default=",".join(ct.LIB_CELLS))
    ap.add_argument("--corners", default=",".join(bl.LIB_CORNERS))
    ap.add_argument("--netlist", action="append", default=[], help="NAME=path.spice")
    ap.add_argument("--no-dc", action="store_true")
    ap.add_argument("--no-latch", action="store_true")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--json", default=None)
    a = ap.parse_args()
    return vc.cli(PROG, a.out, measure, a)


if __name__ == "__main__":
    sys.exit(main())
