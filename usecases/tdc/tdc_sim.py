#!/usr/bin/env python3
"""Budrift use case 2 (issue 7): ngspice benches of the EXTRACTED 16-slice TDC line.

    .venv/bin/python usecases/tdc/tdc_sim.py --ext build/tdc/ext/si_tdc_line.spice
        --ext-rc build/tdc/ext_rc/si_tdc_line.spice --ramp tests/cases/tdc_ramp.txt [--slice SPICE]
        --out build/tdc/sim --json build/tdc/results.json [--corners tt,ss,ff] [--ramp-corners tt]
        [--ramp-window] [--benches ramp,step,skew,slice] [--iref UA] [--jobs N]

The ngspice runner (`run_ngspice`: kit .spiceinit beside the deck, PDK=ihp-sg13g2, one
folder per deck), the corner table and the bias current come from char/si/benchlib.py, the
SI bench library (imported as module `si_run`).  Every deck: `.lib cornerMOSlv.lib`, explicit `.temp`,
`.option num_threads=1 klu`, `.tran 5p TSTOP 0 200p` (maximum step 200 ps; checked by repeating
the tt edge run at a 50 ps maximum step: the step bench).

Bench: the extracted line (--ext, subcircuit si_tdc_line); an ideal reference current drawn
from VBP (--iref, default 17 x 20 uA: one I0 for each slice's bias diode and the start slice's);
the bench's start slice is the extracted slice (--slice, default ext_si_tdc_slice/si_tdc_slice.spice
in the folder above the line's); start = an ideal 0 -> 20 uA step (50 ps) at T0 into a start buffer of two extracted
si_inv_f1 stages that drives N0 (so slice 0 sees the edge of a real stage); N16 loaded by
an extracted si_inv_f1 (the next slice's first stage) and its output by an NMOS diode.
Stop = at T0 + offset an ideal 0 -> 20 uA step (50 ps) into every STS<k> and STR<k>
(no stop tree: 32 ideal sources).  Bit k = D<k> > VDD/2 at the end of the run (D<k> is the
si_iv output; it goes high once the start edge has passed N<k+1> while the latch was
transparent); a bit between 20 % and 80 % of VDD at the end counts as unresolved.
Code = number of set bits; a bubble is a 0 below a 1 (bit k = 0, bit k+1 = 1).

Method (a ramp refined by bisection was ~160 transients of ~25 s: too slow for CI).  Every
code comes from a COMMON-stop run: one stop time for all 32 stop inputs, as the TDC is used.
  edge     one run without stop: mid-swing crossing times of N0..N16; slice delay
           d_k = t(N<k+1>) - t(N<k>); LSB = mean of the 16 slice delays; delay-line ("tap")
           DNL_k = d_k / LSB - 1 and INL_k = (t(N<k>) - t(N0)) / LSB - k (no sampler).  Every
           corner of --corners (tt, ss, ff).
  The ramp and the refinement run at the corners of --ramp-corners (default tt: ss and ff
  add ~2 x 57 runs, `make TDC_RAMP_CORNERS=tt,ss,ff`).  With --ramp-window the ramp file is a
  window of offsets around some codes: it runs as given (no extension, no refinement); its
  transitions, DNL and INL are those of the bits that switch inside it (None elsewhere), INL
  counted from the first of them.
  ramp     every offset of tests/cases/tdc_ramp.txt (extended by its step until code 16 is seen):
           the thermometer code per offset; bubbles and unresolved bits counted.
  refine   code transition T_c (c = 1..16) = the offset at which bit c-1 sets.  Its bracket is
           (last offset with bit c-1 = 0, first offset with bit c-1 = 1) over all runs so far;
           HALVINGS rounds of one common-stop run at the middle of every bracket (16 runs per
           round, in parallel).  T_c = bracket middle +- half its width; that uncertainty is
           carried into DNL/INL (dnl_unc, inl_unc) and the acceptance uses |DNL| + unc < 0.5.
  step     the tt edge run again at a 50 ps maximum step (results.json `step_check`).
  skew     STOPN alone on the flat line extracted with STOPN's resistance (--ext-rc).
  slice    the slice table: the extracted slice alone, DC and one transient, every corner.
  --benches names those run besides the edge runs (default all four: ramp,step,skew,slice).
  Every run after a line's edge run starts its operating point from the edge run's (.nodeset of
  every node).  A common-stop run is the edge run until its stop source moves (the same deck but
  for that source), so it starts from the edge run's state: every node's voltage at the edge run's
  last time point t_k before the stop edge, held by switches through the operating point (the kit
  devices' inner nodes settle there) and let go at the first time step; the sources shifted by t_k.
  It simulates from t_k to SETTLE past its stop edge, where a run from 0 ends, not the ~T0 +
  offset before t_k again.
  Runs are batched into --jobs decks per round, MIN_BATCH runs a deck at least (`alter` of the
  held voltages and the start and stop sources between `tran`s: the parse is paid once per deck).
(A faster search that skews the stop per slice was tried and rejected: its transitions came
out up to ~1 ns earlier than common-stop runs at the end of the line, so it is not the bench.)
Transfer: W_c = T_{c+1} - T_c (c = 1..15), DNL_c = W_c / LSB - 1,
INL_c = (T_c - T_1) / LSB - (c - 1) (c = 1..16).
Exit 0 with the JSON written (the tests and the report judge it). Exit 2, one line
`tdc_sim: error: ...` on stderr and no JSON, on an input it cannot read, a bench that cannot
measure (an ngspice run that gives no data, an edge that does not reach the line's end) or an
internal error (verify/vcommon.py cli).
"""
import argparse
import heapq
import importlib.util
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.dont_write_bytecode = True   # keep char/si free of __pycache__
ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("si_run", ROOT / "char/si/benchlib.py")
si_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(si_run)
sys.path.insert(0, str(ROOT / "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

CORNERS = {k: si_run.CORNERS[k] for k in ("tt", "ss", "ff")}
IB = si_run.I0
N = 16
T0 = 0.5e-9
SETTLE = 6.5e-9          # after the last stop edge: latch + si_iv settle (D lags N by ~5 ns at tt)
MAXSTEP = 200e-12
FINE_STEP = 50e-12       # the check run
HALVINGS = {"tt": 2, "other": 1}   # bisection rounds on every ramp bracket (700 ps -> 175 ps at tt)
# KLU: the sparse solver ngspice has built in (SPARSE 1.3 is its default); the same waveforms to
# ~1e-8 V, the 40 ns edge run 8 % faster.  A line deck without a start guess (.nodeset) skips the
# plain Newton from zero, which never converges on the line (100 iterations, then gmin stepping
# anyway): noopiter, 2.4 s less per 40 ns edge run, the same waveforms to ~1e-8 V.
OPTIONS = ".option num_threads=1 klu"
BENCHES = ("ramp", "step", "skew", "slice")
MIN_BATCH = 4            # runs per deck at least: a deck's netlist parse costs about one run
DNL_BOUND = 0.5          # LSB: use case 2's acceptance, |DNL| < 0.5 LSB at tt
# every slice delay within +-10 % of their mean (tt): a tap DNL within 0.1 LSB, a fifth of use
# case 2's 0.5 LSB (usecases/tdc/report.py judges it from the same delays)
SPREAD_BOUND = 0.10
EXTRACTED = ROOT / "build" / "extract"


def die(msg):
    raise vc.VerifyError(msg)


class Slots:
    """At most `n` ngspice at once; a waiting job with a lower priority number goes first
    (the serial bisection chains before the independent ramp batches)."""

    def __init__(self, n):
        self.free, self.cv, self.wait, self.seq = n, threading.Condition(), [], 0

    def run(self, prio, fn, *args):
        with self.cv:
            me = (prio, self.seq)
            self.seq += 1
            heapq.heappush(self.wait, me)
            while not (self.free > 0 and self.wait[0] == me):
                self.cv.wait()
            heapq.heappop(self.wait)
            self.free -= 1
            self.cv.notify_all()
        try:
            return fn(*args)
        finally:
            with self.cv:
                self.free += 1
                self.cv.notify_all()


class Bench:
    """One extracted line at one corner; every run goes through si_run.run_ngspice."""

    def __init__(self, name, ext, corner, out, pool, log, slice_ext, maxstep=MAXSTEP, prio=0, iref=IB * (N + 1), decks=2):
        self.name, self.ext, self.corner, self.out, self.pool, self.log = name, ext, corner, out, pool, log
        self.maxstep, self.prio, self.iref, self.decks = maxstep, prio, iref, decks
        self.slice_ext, self.slice = slice_ext, subckt_name(slice_ext)     # the start slice
        self.lib, self.vdd, self.temp = CORNERS[corner]
        self.nrun, self.sim_s = 0, 0.0
        self.nodeset = []       # the edge run's operating point: the start guess of every later run
        self.state = None       # the edge run's every node at every time point (edge(state=True))

    def bias(self):
        """the line's reference, drawn from VBP: (N + 1) x I0 by default, shared by the bias
        diodes of the line's slices and of the start slice."""
        return [f"IREF vbp 0 {self.iref:.6e}"]

    def stop(self, t):
        """STOPN's one source: an ideal VDD -> 0 step (50 ps) at T0 + t into the extracted
        buf_x4 that drives the line's STOPN at its far end; t None = no stop."""
        at = 1.0 if t is None else T0 + t
        return f"{self.vdd} 0 {at:.5e} 50p 50p 1 2"

    def includes(self):
        return [self.ext, f"{EXTRACTED}/si_inv_f1/si_inv_f1.spice", f"{EXTRACTED}/si_inv_f3/si_inv_f3.spice",
                f"{EXTRACTED}/buf_x4/buf_x4.spice", str(self.slice_ext)]

    def head(self, tag, what):
        """the deck's folder and its lines up to the sources: title, corner, options, netlists, VDD, start guess."""
        d = self.out / f"{self.name}_{self.corner}_{tag}"
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_bytes((si_run.KIT / "libs.tech/ngspice/.spiceinit").read_bytes())
        L = [f"* Budrift usecases/tdc {self.name} ({self.corner}: {self.lib} {self.vdd} V {self.temp} C) {what}",
             f".lib cornerMOSlv.lib {self.lib}", f".temp {self.temp}", OPTIONS + ("" if self.nodeset else " noopiter")]
        L += [f".include {x}" for x in self.includes()] + [f"VDD vdd 0 {self.vdd}"]
        return d, L + self.nodeset

    def body(self, istart, vstop):
        """the bench around the line: the reference, the start source (PULSE arguments istart), the
        start slice, the next slice's delay path, the stop source (PULSE arguments vstop) and its
        buffer, the line."""
        pins = [f"n{k}" for k in range(N + 1)] + ["stopn"] + [f"d{k}" for k in range(N)] + ["vbp", "vdd", "0"]
        return self.bias() + [
             f"ISTART 0 s0 PULSE({istart})",
             f"XSTART s0 n0 vdd ds vbp vdd 0 {self.slice}",
             # the next slice's delay path (its IN's Metal4 is a 0.6 um stub: N16's load is its si_inv_f1)
             "XNA n16 nm vbp vdd 0 si_inv_f1", "XNI nm ne nx2 nx3 vbp vdd 0 si_inv_f3",
             "XND2 nx2 nx2 0 0 sg13_lv_nmos w=2u l=0.13u ng=2", "XND3 nx3 nx3 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
             "XLOAD ne nl vbp vdd 0 si_inv_f1", "XTL nl nl 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
             f"VSTP stp 0 PULSE({vstop})", "XSTB stp stopn vdd 0 buf_x4",
             "XL " + " ".join(pins) + " si_tdc_line"]

    def deck(self, tag, runs, save, start=True, state=False):
        """runs: list of (stop, tstop); stop None (no stop) or the stop offset in s; start False:
        no start edge; state: also every node of the bench at every time point into state.raw
        (the restart runs' start states, restart_deck)."""
        d, L = self.head(tag, tag)
        body = self.body(f"0 {IB} {T0 if start else 1} 50p 50p 1 2", self.stop(runs[0][0]))
        saved = save + ([f"v({n})" for n in self.nodes(body) if f"v({n})" not in save] if state else [])
        L += body + [".save " + " ".join(saved), ".control", "set appendwrite"]
        for i, (stop, tstop) in enumerate(runs):
            if i:
                L += [f"alter @vstp[pulse] = [ {self.stop(stop)} ]"]
            L += [f"tran 5p {tstop:.5e} 0 {self.maxstep:.3e}", "wrdata data.txt " + " ".join(save)]
            # (wrdata reads its vectors as expressions: a node named a/b#, as Magic names nets inside
            # the extracted cells, is no vector to it; write takes the saved vectors as they are)
            L += ["set filetype=ascii", "write state.raw"] if state else []
            L += ["destroy all"]
        L += [".endc", ".end"]
        (d / "deck.sp").write_text("\n".join(L) + "\n")
        return d

    def nodes(self, body):
        """every node of the bench (lower case, as ngspice names them): the nodes of the bench's own
        lines and, through every instance of a subcircuit of the included netlists, its inner nets
        (instance.net, as ngspice flattens them); ground and the nodes inside the kit's device
        models (their own, set by the devices) not.  Checked against the operating point ngspice
        prints (restart_state)."""
        subs = {}
        for f in self.includes():
            subs.update(subckts(f))
        out = []

        def walk(lines, prefix, ports):
            for ln in lines:
                w = ln.lower().split()
                c = w[0][0]
                if c == "x":
                    k = next((i for i, t in enumerate(w) if "=" in t), len(w))
                    nets, sub = w[1:k - 1], w[k - 1]
                elif c in "vicrdl":
                    nets, sub = w[1:3], None
                elif c == "m":
                    nets, sub = w[1:5], None
                else:
                    raise RuntimeError(f"{self.name}: cannot tell the nodes of '{ln[:40]}'")
                own = [n if n == "0" else ports.get(n, prefix + n) for n in nets]
                out.extend(own)
                if sub in subs:
                    pins, inner = subs[sub]
                    walk(inner, f"{prefix}{w[0]}.", dict(zip(pins, own)))
        walk(body, "", {})
        return list(dict.fromkeys(n for n in out if n != "0"))

    def load_edge(self, d, state=True):
        """from the edge run in folder d: its operating point (the start guess of every later run)
        and, with state, its every node at every time point (restart_deck)."""
        self.nodeset = op_nodeset(d / "ngspice.log")
        if state:
            self.state = self.restart_state(d, self.body(f"0 {IB} {T0} 50p 50p 1 2", self.stop(None)))

    def restart_state(self, d, body):
        """the edge run's state (run in d, its deck's lines body): the time points and, per time
        point, every node's voltage (nodes(body), in that order); an error when ngspice's operating
        point names a node (one without a '#') that is not among them: a node left out would start a
        restart run from its DC value instead of its charge."""
        names, rows = read_raw(d / "state.raw")
        nodes = self.nodes(body)
        col = {n: i for i, n in enumerate(names)}
        missing = [n for n in nodes if f"v({n})" not in col]
        printed = {f.split("=")[0][2:-1] for ln in self.nodeset for f in ln.split()[1:]}
        unknown = sorted(n for n in printed if n not in set(nodes))
        if col.get("time") != 0 or missing:
            raise RuntimeError(f"{d}/state.raw: no time first or no vector of the nodes {missing[:3]}")
        if unknown:
            raise RuntimeError(f"{d}/state.raw: the operating point has nodes the netlists do not: {unknown[:3]}")
        return [r[0] for r in rows], nodes, [[r[col[f"v({n})"]] for n in nodes] for r in rows]

    def run(self, tag, runs, save, start=True, state=False):
        return self.go(tag, self.deck(tag, runs, save, start, state), len(runs))

    def go(self, tag, d, n):
        cols, dt = self.pool.run(self.prio, si_run.run_ngspice, d)
        parts = si_run.split_runs(cols, n, d)     # an NgspiceError is a RuntimeError
        self.nrun += n
        self.sim_s += dt
        self.log(f"{self.name} {self.corner} {tag}: {n} run(s) {dt:.1f} s")
        return parts

    # ---------------------------------------------------------------- benches
    def edge(self, state=False):
        """the run without stop; state: it also keeps every node at every time point, the start
        states of this bench's common-stop runs (restart_deck)."""
        tstop = 40e-9
        for _ in range(3):
            tag = f"edge_{tstop * 1e9:.0f}n"
            rows = self.run(tag, [(None, tstop)], [f"v(n{k})" for k in range(N + 1)] + ["v(vbp)"], state=state)[0]
            self.load_edge(self.out / f"{self.name}_{self.corner}_{tag}", state)
            t = [r[0] for r in rows]
            cross = []
            for k in range(N + 1):
                v = [r[1 + k] for r in rows]
                mid = (min(v) + max(v)) / 2
                cross.append(first_cross(t, v, mid, T0))
            if cross[-1] is not None and all(c is not None for c in cross):
                d = [cross[k + 1] - cross[k] for k in range(N)]
                vb = [r[-1] for r in rows]
                return dict(cross_ps=[c * 1e12 for c in cross], delays_ps=[x * 1e12 for x in d],
                            lsb_ps=sum(d) / N * 1e12, vbp_min=min(vb), vbp_max=max(vb), vbp_0=vb[0])
            tstop *= 2
        raise RuntimeError(f"{self.name} {self.corner}: the start edge did not reach N16 in {tstop / 2 * 1e9:.0f} ns")

    def skew(self, taps):
        """STOPN alone (no start edge): its one source falls at T0; taps[k] = the two si_vi
        output nodes (the samplers' STOP inputs S and R paths) of slice k.  Per slice and
        path the mid-swing arrival (ps after T0); skew = the largest spread of one path's
        arrival over the 16 slices; first_last = slice 15 - slice 0 (mean of both paths)."""
        nodes = [n for k in range(N) for n in taps[k]]
        rows = self.run("skew", [(0.0, T0 + 3e-9)], [f"v(xl.{n})" for n in nodes], start=False)[0]
        t = [r[0] for r in rows]
        arr = []
        for i in range(len(nodes)):
            v = [r[1 + i] for r in rows]
            c = first_cross(t, v, (min(v) + max(v)) / 2, T0)
            if c is None:
                raise RuntimeError(f"{self.name}: STOP never reached {nodes[i]}")
            arr.append((c - T0) * 1e12)
        per = [arr[2 * k:2 * k + 2] for k in range(N)]
        spread = [max(a[j] for a in per) - min(a[j] for a in per) for j in (0, 1)]
        return dict(arrival_ps=per, path_spread_ps=spread, skew_ps=max(spread),
                    first_last_ps=sum(per[-1]) / 2 - sum(per[0]) / 2, taps=taps)

    def slice_dc(self):
        """the slice table: extracted slices (their own bias diodes, 2 x I0, STOPN high).
        DC: slice XS on its own supply, IN driven by an ideal current 0 and I0, OUT into an NMOS diode like the next slice's
        input: per input state the supply current and the IN/OUT/D voltages.  Transient: IN
        driven by an extracted si_inv_f1 (a real edge) from an ideal step up at 0.5 ns and down
        at 6 ns, OUT into an extracted si_inv_f1: the slice delay IN -> OUT (mid-swing) for a
        falling and a rising input current (a line's slices all see one direction)."""
        d = self.out / f"{self.name}_{self.corner}_slice"
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_bytes((si_run.KIT / "libs.tech/ngspice/.spiceinit").read_bytes())
        L = [f"* Budrift usecases/tdc slice alone ({self.corner}: {self.lib} {self.vdd} V {self.temp} C)",
             f".lib cornerMOSlv.lib {self.lib}", f".temp {self.temp}", OPTIONS,
             f".include {self.slice_ext}", f".include {EXTRACTED}/si_inv_f1/si_inv_f1.spice",
             f"VDD vdd 0 {self.vdd}", f"VDDS vdds 0 {self.vdd}", f"IREF vbp 0 {2 * IB}", f"IIN 0 in DC 0",
             f"ISTEP 0 s PULSE(0 {IB} 0.5n 50p 50p 5.5n 20n)",
             "XB s in2 vbp vdd 0 si_inv_f1", f"XS in out vdds d vbp vdds 0 {self.slice}",
             f"XS2 in2 out2 vdd d2 vbp vdd 0 {self.slice}", "XL out2 nl vbp vdd 0 si_inv_f1",
             "XTL nl nl 0 0 sg13_lv_nmos w=2u l=0.13u ng=2", "XD out out 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
             ".control", f"dc IIN 0 {IB} {IB}", "wrdata dc.txt -i(vdds) v(in) v(out) v(d)", "destroy all",
             f"tran 5p 12n 0 {self.maxstep:.3e}", "wrdata data.txt v(in2) v(out2)", ".endc", ".end"]
        (d / "deck.sp").write_text("\n".join(L) + "\n")
        rows, dt = self.pool.run(self.prio, si_run.run_ngspice, d)
        self.sim_s += dt
        dc = si_run.read_data(d / "dc.txt")
        # XS has a supply of its own (VDDS): its current is the slice's, its bias diode's I0 included
        st = [dict(supply_uA=r[1] * 1e6, v_in=r[2], v_out=r[3], v_d=r[4]) for r in dc]
        t = [r[0] for r in rows]
        cols = [[r[1 + i] for r in rows] for i in range(2)]
        edges = {}
        for name, t_from in (("in_falls", 0.4e-9), ("in_rises", 5.9e-9)):
            c = [first_cross(t, v, (min(v) + max(v)) / 2, t_from) for v in cols]
            if None in c:
                raise RuntimeError(f"slice {self.corner}: no {name} edge through the slice")
            edges[name] = (c[1] - c[0]) * 1e12
        return dict(corner=self.corner, in_low=st[0], in_high=st[-1], edges=edges)

    def bits(self, rows):
        dv = rows[-1][1:]
        b = [int(v > self.vdd / 2) for v in dv]
        unres = [k for k, v in enumerate(dv) if 0.2 * self.vdd < v < 0.8 * self.vdd]
        return b, unres

    def restart_deck(self, tag, stops):
        """one common-stop run per stop offset (s), each from the edge run's state at its last time
        point t_k at or before the stop edge (T0 + offset): until the stop source moves, a
        common-stop run IS the edge run (the same deck but for the stop source, the same time
        points), so it starts where the edge run was at t_k.  Every node of the bench is held at
        its t_k voltage by a switch to a source of that voltage through the operating point (the
        kit devices' own inner nodes settle there), the switches open at the first time step; the
        start and stop sources are those of the edge run shifted by t_k (the stop edge at T0 +
        offset - t_k, < one time step), and the run ends SETTLE after the stop edge, as a run from
        0 does.
        The held voltages, the start and the stop source are `alter`ed between the runs."""
        times, nodes, volts = self.state
        base = self.body(f"0 {IB} {T0} 50p 50p 1 2", self.stop(None))
        driven = {"vdd"} | {ln.split()[1].lower() for ln in base if ln[0] in "vV" and ln.split()[2] == "0"}
        held = [i for i, n in enumerate(nodes) if n not in driven]
        runs = []
        for st in stops:
            # the start source's ramp (T0 .. T0 + 50 ps) is no start state: the time point before it
            k = max(i for i, t in enumerate(times) if t <= T0 + st + 1e-15 and not T0 + 1e-15 < t < T0 + 50e-12 - 1e-15)
            tk = times[k]
            istart = f"{0 if tk < T0 + 50e-12 else IB} {IB} {max(T0 - tk, 0.0):.6e} 50p 50p 1 2"
            vstop = f"{self.vdd} 0 {T0 + st - tk:.6e} 50p 50p 1 2"
            runs.append((volts[k], istart, vstop, T0 + st - tk + SETTLE))
        d, L = self.head(tag, f"{tag}: common-stop runs from the edge run's state")
        L += self.body(runs[0][1], runs[0][2])
        # the switches' control: 1 in the operating point, 0 from the first time step on (a B source
        # sets no breakpoint: a source's corner at release would start the run with femtosecond steps)
        L += [".model hold sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15", "BHOLD hold 0 V = time > 0 ? 0 : 1"]
        for j, i in enumerate(held):
            L += [f"VH{j} h{j} 0 DC {runs[0][0][i]:.15e}", f"SH{j} {nodes[i]} h{j} hold 0 hold"]
        save = [f"v(d{k})" for k in range(N)]
        L += [".save " + " ".join(save), ".control", "set appendwrite"]
        for r, (v, istart, vstop, tstop) in enumerate(runs):
            if r:
                L += [f"alter @vh{j}[dc] = {v[i]:.15e}" for j, i in enumerate(held)]
                L += [f"alter @istart[pulse] = [ {istart} ]", f"alter @vstp[pulse] = [ {vstop} ]"]
            L += [f"tran 5p {tstop:.5e} 0 {self.maxstep:.3e}", "wrdata data.txt " + " ".join(save), "destroy all"]
        L += [".endc", ".end"]
        (d / "deck.sp").write_text("\n".join(L) + "\n")
        return d

    def codes(self, tag, stops):
        """one common-stop run per stop offset (s), from the edge run's state; [(bits, unresolved)]."""
        return [self.bits(r) for r in self.go(tag, self.restart_deck(tag, stops), len(stops))]

    def common(self, tag, offsets_ps):
        """common-stop runs (STOPN's one source at T0 + offset), up to `decks` decks in parallel
        (the netlist parse is paid once per deck)."""
        res = [None] * len(offsets_ps)
        n = min(self.decks, -(-len(offsets_ps) // MIN_BATCH))     # decks, runs spread evenly over them
        chunks = [list(range(len(offsets_ps)))[i::n] for i in range(n)]

        def one(ci, idx):
            r = self.codes(f"{tag}{ci:02d}", [offsets_ps[i] * 1e-12 for i in idx])
            for i, x in zip(idx, r):
                res[i] = x
        with ThreadPoolExecutor(max_workers=max(1, len(chunks))) as ex:
            for f in [ex.submit(one, ci, idx) for ci, idx in enumerate(chunks)]:
                f.result()
        return res


def subckts(netlist):
    """{name: (pins, element lines)} of the subcircuits of a netlist (lower case; continuation
    lines joined)."""
    lines = []
    for ln in Path(netlist).read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        w = ln.lower().split()
        if w[0] == ".subckt":
            cur = out.setdefault(w[1], ([t for t in w[2:] if "=" not in t], []))
        elif w[0] == ".ends":
            cur = None
        elif cur is not None and not w[0].startswith("."):
            cur[1].append(ln)
    return out


def read_raw(path):
    """ngspice's ASCII raw file (`write` with filetype=ascii): (vector names, rows of values)."""
    text = Path(path).read_text()
    try:
        head, vals = text.split("\nValues:\n", 1)
        nv = int(re.search(r"^No\. Variables: *(\d+)", head, re.M).group(1))
        npt = int(re.search(r"^No\. Points: *(\d+)", head, re.M).group(1))
        names = [ln.split()[1] for ln in head.split("\nVariables:\n", 1)[1].splitlines()[:nv]]
        w = vals.split()
        rows = [[float(x) for x in w[p * (nv + 1) + 1:(p + 1) * (nv + 1)]] for p in range(npt)]
    except (AttributeError, IndexError, ValueError) as e:
        raise RuntimeError(f"{path}: not an ngspice ASCII raw file ({type(e).__name__})")
    if len(names) != nv or any(len(r) != nv for r in rows):
        raise RuntimeError(f"{path}: {npt} points of {nv} vectors expected, the file holds fewer")
    return names, rows


def subckt_name(netlist):
    m = re.search(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise RuntimeError(f"{netlist}: no .subckt in it")
    return m.group(1)


def op_nodeset(log):
    """.nodeset lines of every node of the operating point ngspice printed in `log` ("Initial
    Transient Solution").  Every run of a bench starts from the same operating point (the stop
    and start sources only move after T0); from this guess Newton finds it in ~25 iterations
    instead of ~190 (a failed first Newton, then gmin stepping), and the same to ~1e-8 V."""
    text = Path(log).read_text()
    if "Initial Transient Solution" not in text:
        raise RuntimeError(f"{log}: no operating point printed")
    lines = text.split("Initial Transient Solution", 1)[1].splitlines()
    start = next(k for k, ln in enumerate(lines) if ln.split()[:2] == ["Node", "Voltage"]) + 2
    vals = []
    for ln in lines[start:]:
        f = ln.split()
        if len(f) != 2:
            break
        if not f[0].endswith("#branch"):
            vals.append(f"v({f[0]})={float(f[1]):.6g}")
    return [".nodeset " + " ".join(vals[i:i + 8]) for i in range(0, len(vals), 8)]


def stop_taps(netlist):
    """the STOP inputs of every slice in the FLAT R+C netlist of the line (assemble.py's
    si_tdc_line_flat.gds, STOPN's resistance extracted): the drains of the devices whose gate is
    on STOPN (the two si_vi MN0 of each slice), ordered by x (Magic names an unlabelled node
    a_X_Y# after its position); slice k = the (2k)th and (2k+1)th from the left (S path, R path)."""
    taps = set()
    for ln in Path(netlist).read_text().splitlines():
        w = ln.split()
        if len(w) > 5 and w[0][:1] in "xX" and w[5] == "sg13_lv_nmos" and re.match(r"STOPN(\.\w+)?$", w[2]):
            taps.update(d for d in (w[1], w[3]) if re.match(r"a_-?\d+_-?\d+#$", d))
    if len(taps) != 2 * N:
        raise RuntimeError(f"{netlist}: {len(taps)} devices gated by STOPN with an unnamed drain, expected {2 * N}")
    xs = sorted(taps, key=lambda n: int(n.split("_")[1]))
    return [xs[2 * k:2 * k + 2] for k in range(N)]


def spread(delays):
    """the largest |d_k / mean - 1| of the slice delays."""
    mu = sum(delays) / len(delays)
    return max(abs(d / mu - 1) for d in delays)


def brackets(pts):
    """pts {offset_ps: (bits, unres)} -> per bit k: (lo, hi) = last offset with bit 0 below the
    first offset with bit 1; lo None if bit k is already set at the lowest offset, hi None if
    never set.  Also the bits that are 0 again above their first 1 (non-monotonic)."""
    xs = sorted(pts)
    br, nonmono = [], []
    for k in range(N):
        hi = next((x for x in xs if pts[x][0][k]), None)
        lo = max((x for x in xs if not pts[x][0][k] and (hi is None or x < hi)), default=None)
        if hi is not None and any(not pts[x][0][k] for x in xs if x > hi):
            nonmono.append(k)
        br.append((lo, hi))
    return br, nonmono


def first_cross(t, v, lev, after):
    for a in range(len(t) - 1):
        if t[a] < after:
            continue
        if (v[a] - lev) * (v[a + 1] - lev) <= 0 and v[a] != v[a + 1]:
            return t[a] + (lev - v[a]) * (t[a + 1] - t[a]) / (v[a + 1] - v[a])
    return None


def transfer(T, lsb):
    """T: transition offsets T_1..T_16 (ps, list index c-1; None where not measured); lsb in ps.
    DNL where both ends are measured, INL from the first measured transition."""
    first = next(c for c in range(N) if T[c] is not None)
    dnl = [None if None in (T[c], T[c - 1]) else (T[c] - T[c - 1]) / lsb - 1 for c in range(1, N)]  # codes 1..15
    inl = [None if T[c] is None else (T[c] - T[first]) / lsb - (c - first) for c in range(N)]      # codes 1..16
    return dnl, inl


def bubbles(bits):
    return sum(1 for k in range(len(bits) - 1) if bits[k] == 0 and bits[k + 1] == 1)


def read_ramp(path):
    p = Path(path)
    if not p.is_file():
        die(f"{path}: ramp file missing")
    vals = []
    for i, ln in enumerate(p.read_text().splitlines(), 1):
        s = ln.split("#", 1)[0].strip()
        if not s:
            continue
        try:
            v = float(s)
        except ValueError:
            die(f"{path}:{i}: '{s}' is not an offset in ps")
        if not math.isfinite(v) or v < 0:
            die(f"{path}:{i}: offset {s} must be a finite number >= 0 ps")
        vals.append(v)
    if len(vals) < 2 or vals != sorted(set(vals)):
        die(f"{path}: need at least two offsets, strictly increasing")
    return vals


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ext", required=True)
    ap.add_argument("--slice", default="", help="the extracted slice: the start slice of every bench and the slice "
                    "bench (default ext_si_tdc_slice/si_tdc_slice.spice in the folder above --ext's)")
    ap.add_argument("--ext-rc", default="", help="the flat line extracted with STOPN's resistance (the skew bench)")
    ap.add_argument("--ramp", default="", help="offsets file of the ramp bench (ps, one a line)")
    ap.add_argument("--ramp-window", action="store_true",
                    help="the ramp is a window around some codes: run as given, no extension to code 16, no refinement")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--corners", default="tt,ss,ff", help="corners with an edge run (LSB, slice delays)")
    ap.add_argument("--ramp-corners", default="tt",
                    help="corners that also get the common-stop ramp + refinement (code DNL/INL); must include tt")
    ap.add_argument("--benches", default=",".join(BENCHES),
                    help=f"benches besides the edge runs: some of {','.join(BENCHES)}, or none (default all)")
    ap.add_argument("--iref", type=float, default=IB * (N + 1) * 1e6,
                    help="uA drawn from VBP (default (N + 1) x I0: the slices' and the start slice's bias diodes)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    return vc.cli("tdc_sim", a.ext, run, a)


def run(a):
    t0 = time.time()
    corners = a.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            die(f"--corners: unknown corner '{c}' (have {', '.join(CORNERS)})")
    if "tt" not in corners:
        die(f"--corners {a.corners}: must include tt")
    benches = [] if a.benches == "none" else a.benches.split(",")
    for x in benches:
        if x not in BENCHES:
            die(f"--benches: unknown bench '{x}' (have {', '.join(BENCHES)}, or none)")
    rcorners = a.ramp_corners.split(",") if "ramp" in benches else []
    if rcorners and ("tt" not in rcorners or not set(rcorners) <= set(corners)):
        die(f"--ramp-corners {a.ramp_corners}: must include tt and be among --corners {a.corners}")
    if "skew" in benches and not a.ext_rc:
        die("the skew bench needs --ext-rc")
    if not a.iref > 0:
        die(f"--iref {a.iref}: need > 0 uA")
    if "ramp" in benches and not a.ramp:
        die("the ramp bench needs --ramp")
    ramp = read_ramp(a.ramp) if "ramp" in benches else []
    lines = [a.ext] + ([a.ext_rc] if "skew" in benches else [])
    slice_ext = (Path(a.slice) if a.slice else Path(a.ext).parent.parent / "ext_si_tdc_slice/si_tdc_slice.spice").resolve()
    for p in lines + [slice_ext] + [EXTRACTED / f"{c}/{c}.spice" for c in ("si_inv_f1", "si_inv_f3", "buf_x4")]:
        if not Path(p).is_file():
            die(f"{p}: missing")
        if ".subckt" not in vc.check_text_file(p, "netlist").lower():
            die(f"{p}: no .subckt in it")
    if a.jobs < 1:
        die(f"--jobs {a.jobs}: need >= 1")
    Path(a.json).unlink(missing_ok=True)
    out = Path(a.out).resolve()
    lock = threading.Lock()

    def log(msg):
        with lock:
            print(f"[tdc] {time.time() - t0:6.1f}s {msg}", flush=True)
    pool = Slots(a.jobs)
    streams = [("line", str(Path(a.ext).resolve()), c,
                None if c not in rcorners else HALVINGS["tt" if c == "tt" else "other"], 0 if c == "tt" else 2)
               for c in corners]
    window = a.ramp_window
    res = {"corners": {}, "jobs": a.jobs, "benches": benches, "halvings": {"tt": 0, "other": 0} if window else HALVINGS,
           "ramp_window": window, "maxstep_ps": MAXSTEP * 1e12, "settle_ns": SETTLE * 1e9, "t0_ns": T0 * 1e9,
           "ib_uA": IB * 1e6, "iref_uA": a.iref}
    fine_box = {}
    side_box = {}

    def stream(name, ext, corner, halvings, prio):
        offsets = ramp
        if window and halvings is not None:
            halvings = 0                           # a window: its own runs only
        ts = time.time()
        b = Bench(name, ext, corner, out, pool, log, slice_ext, prio=prio, iref=a.iref * 1e-6, decks=a.jobs)
        e = b.edge(state=halvings is not None)
        log(f"{name} {corner}: LSB {e['lsb_ps']:.1f} ps (slice delays {min(e['delays_ps']):.0f}..{max(e['delays_ps']):.0f} ps)")
        lsb = e["lsb_ps"]
        tap = dict(edge=e, lsb_ps=lsb, tap_dnl=[d / lsb - 1 for d in e["delays_ps"]],
                   tap_inl=[(x - e["cross_ps"][0]) / lsb - k for k, x in enumerate(e["cross_ps"])],
                   corner=dict(zip(("lib", "vdd", "temp"), CORNERS[corner])), sampled=halvings is not None)
        if halvings is None:                       # edge run only (LSB and the delay-line taps)
            return dict(tap, runs=b.nrun, sim_s=b.sim_s, wall_s=time.time() - ts)
        pts = dict(zip(offsets, b.common("ramp", offsets)))
        step = max(y - x for x, y in zip(offsets, offsets[1:]))
        n_ext = 0
        while not window and sum(pts[max(pts)][0]) < N:   # the ramp ends before code 16: extend it
            if n_ext == 8:
                raise RuntimeError(f"{name} {corner}: code {sum(pts[max(pts)][0])} at {max(pts):.0f} ps, never 16")
            x = max(pts) + step
            pts[x] = b.common(f"ext{n_ext}", [x])[0]
            n_ext += 1
        log(f"{name} {corner}: ramp codes " + " ".join(str(sum(pts[x][0])) for x in sorted(pts)))
        for h in range(halvings):
            br, _ = brackets(pts)
            if any(lo is None or hi is None for lo, hi in br):
                raise RuntimeError(f"{name} {corner}: bits {[k for k, (l, h_) in enumerate(br) if l is None or h_ is None]} "
                                   "have no 0 -> 1 transition on the ramp")
            mids = sorted({(lo + hi) / 2 for lo, hi in br} - set(pts))
            pts.update(zip(mids, b.common(f"refine{h}", mids)))
        br, nonmono = brackets(pts)
        seen = [lo is not None and hi is not None for lo, hi in br]
        if not all(seen) and not (window and sum(a_ and b_ for a_, b_ in zip(seen, seen[1:]))):
            raise RuntimeError(f"{name} {corner}: " + ("a bit has no 0 -> 1 transition" if not window else
                               "the window holds no two neighbouring transitions (no DNL)"))
        T = [(lo + hi) / 2 if ok else None for (lo, hi), ok in zip(br, seen)]
        U = [(hi - lo) / 2 if ok else None for (lo, hi), ok in zip(br, seen)]
        first = seen.index(True)
        dnl, inl = transfer(T, lsb)
        r = dict(tap, trans_ps=T, trans_unc_ps=U,
                 widths_ps=[None if None in (T[c], T[c - 1]) else T[c] - T[c - 1] for c in range(1, N)],
                 dnl=dnl, dnl_unc=[None if None in (U[c], U[c - 1]) else (U[c] + U[c - 1]) / lsb for c in range(1, N)],
                 inl=inl, inl_unc=[None if U[c] is None else (U[c] + U[first]) / lsb for c in range(N)],
                 max_abs_dnl=max(abs(x) for x in dnl if x is not None),
                 max_abs_inl=max(abs(x) for x in inl if x is not None), ramp_window=window,
                 halvings=halvings, nonmonotonic_bits=nonmono,
                 points=[dict(offset_ps=x, bits=pts[x][0], code=sum(pts[x][0]), bubbles=bubbles(pts[x][0]),
                              unresolved=pts[x][1], on_ramp=x in offsets) for x in sorted(pts)],
                 bubbles=sum(bubbles(v[0]) for v in pts.values()), unresolved=sum(len(v[1]) for v in pts.values()),
                 runs=b.nrun, sim_s=b.sim_s, wall_s=time.time() - ts)
        log(f"{name} {corner}: max|DNL| {r['max_abs_dnl']:.3f} LSB, max|INL| {r['max_abs_inl']:.3f} LSB, "
            f"T_c to +-{max(u for u in U if u is not None):.0f} ps, {r['bubbles']} bubbles ({b.nrun} runs, {r['wall_s']:.0f} s)")
        return r

    def fine_stream():                     # the time-step check: the tt edge run at a finer maximum step
        b = Bench("fine", str(Path(a.ext).resolve()), "tt", out, pool, log, slice_ext, maxstep=FINE_STEP, prio=9)
        fine_box["fine"] = dict(b.edge(), maxstep_ps=FINE_STEP * 1e12, sim_s=b.sim_s)

    def slice_stream(corner):              # the slice table: the extracted slice alone, DC
        b = Bench("slice", str(Path(a.ext).resolve()), corner, out, pool, log, slice_ext, prio=3)
        side_box[f"slice_{corner}"] = dict(b.slice_dc(), sim_s=b.sim_s)

    def skew_stream():                     # STOP alone: its arrival at every sampler (flat line, STOPN's R + all C)
        b = Bench("skew", str(Path(a.ext_rc).resolve()), "tt", out, pool, log, slice_ext, prio=3)
        r_stopn = sum(1 for ln in Path(a.ext_rc).read_text().splitlines() if ln[:1] in "rR" and "STOPN" in ln)
        side_box["skew"] = dict(b.skew(stop_taps(a.ext_rc)), sim_s=b.sim_s, r_count=r_stopn)

    try:
        with ThreadPoolExecutor(max_workers=len(streams) + 1) as sx:
            futs = {(n, c): sx.submit(stream, n, e, c, h, p) for n, e, c, h, p in streams}
            side = (([sx.submit(fine_stream)] if "step" in benches else [])
                    + ([sx.submit(skew_stream)] if "skew" in benches else [])
                    + ([sx.submit(slice_stream, c) for c in corners] if "slice" in benches else []))
            got = {k: f.result() for k, f in futs.items()}
            for f in side:
                f.result()
    except RuntimeError as e:
        die(str(e))
    for (n, c), r in got.items():
        res["corners"][c] = r
    tt = res["corners"]["tt"]
    res["acceptance"] = dict(spread_bound=SPREAD_BOUND, spread_pass=spread(tt["edge"]["delays_ps"]) < SPREAD_BOUND)
    log(f"slice-delay spread at tt {spread(tt['edge']['delays_ps']) * 100:.1f} % of the mean")
    if tt["sampled"]:
        tt_ok = all(x is not None and abs(x) + u < DNL_BOUND for x, u in zip(tt["dnl"], tt["dnl_unc"]))
        res["acceptance"].update(bound=DNL_BOUND, tt_pass=tt_ok)
        rp = [p for p in tt["points"] if p["on_ramp"]]
        res["ramp"] = dict(n=len(rp), max_lsb=max(ramp) / tt["lsb_ps"],
                           step_lsb=max(y - x for x, y in zip(ramp, ramp[1:])) / tt["lsb_ps"],
                           codes_seen=sorted({p["code"] for p in rp}), bubbles=sum(p["bubbles"] for p in rp))
        log(f"tt: DNL < {DNL_BOUND} LSB at every code (incl. the +-uncertainty): {'PASS' if tt_ok else 'FAIL'}")
    if "skew" in benches:
        sk = side_box["skew"]
        res["skew"] = dict(sk, skew_lsb=sk["skew_ps"] / tt["lsb_ps"])
        log(f"STOP skew over the 16 samplers (tt): {sk['skew_ps']:.1f} ps = {res['skew']['skew_lsb']:.4f} LSB")
    if "step" in benches:
        fine, coarse = fine_box["fine"], tt["edge"]
        res["step_check"] = dict(maxstep_ps=MAXSTEP * 1e12, fine_maxstep_ps=FINE_STEP * 1e12, fine_lsb_ps=fine["lsb_ps"],
                                 max_tap_diff_ps=max(abs(x - y) for x, y in zip(fine["cross_ps"], coarse["cross_ps"])),
                                 max_delay_diff_ps=max(abs(x - y) for x, y in zip(fine["delays_ps"], coarse["delays_ps"])),
                                 lsb_diff_ps=coarse["lsb_ps"] - fine["lsb_ps"], fine_delays_ps=fine["delays_ps"])
        log(f"time-step check at tt: slice delays at {MAXSTEP * 1e12:.0f} ps vs {FINE_STEP * 1e12:.0f} ps max step "
            f"differ by <= {res['step_check']['max_delay_diff_ps']:.1f} ps")
    if "slice" in benches:
        res["slice_dc"] = {c: side_box[f"slice_{c}"] for c in corners}
    res["wall_s"] = time.time() - t0
    res["sim_s"] = (sum(r["sim_s"] for r in got.values()) + sum(r["sim_s"] for r in fine_box.values())
                    + sum(r["sim_s"] for r in side_box.values()))
    si_run.write_json(a.json, res, indent=1)     # through a temporary file: whole or not at all
    log(f"wrote {a.json} ({res['wall_s']:.1f} s wall, {res['sim_s']:.1f} s of ngspice on {a.jobs} workers)")


if __name__ == "__main__":
    sys.exit(main())
