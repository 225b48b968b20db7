"""Sequential cells for characterize.py: a D flip-flop (optionally with an
asynchronous active-low clear) and a D latch.

A description carries, besides pins and area,
    "sequential": {"kind": "ff", "clocked_on": "CLK", "next_state": "D",
                   "clear": "RESET_B", "q": "Q", "qn": "Q_N"}       (clear, qn optional)
    "sequential": {"kind": "latch", "enable": "GATE", "data_in": "D", "q": "Q"}
    "sequential": {"kind": "pfd", "up_on": "A", "dn_on": "B", "up": "UP", "dn": "DN"}
and "functions": {"Q": "IQ", "Q_N": "IQN"} as Liberty writes them.
The phase-frequency detector (kind pfd) holds two state bits: a rising edge of
up_on sets UP, one of dn_on sets DN, and when both would be high both are reset
(the reset pulse, a few hundred ps, shows on the other output as a glitch that
no Liberty model has: the datasheet says so).  Its Liberty is a statetable
(IUP, IDN), its arcs rising_edge: up_on -> UP rise and DN fall (the reset),
dn_on -> DN rise and UP fall.  It has no data pin, so no setup/hold; what it
needs (the reset pulse, the glitch width) is measured by the PD use case.

Every bench drives the inputs with the edges of characterize.py (tanh, 20-80 %
= slew) and runs many points in one ngspice process (characterize.batch_deck).
What is measured, per corner:
  * the sequence check: a fixed stimulus (reset, load 1, load 0, hold, ...)
    whose Q, sampled after each step, must equal the Liberty model; a cell
    that fails it is not characterised;
  * clock-to-Q (latch: enable-to-Q and D-to-Q) and clear-to-Q delay and
    transition vs the slew of the switching input and the load (7x7, one
    deck per output for all points), the internal energy of each event, the
    passive energy of a clock edge that changes nothing, pin capacitances;
  * constraints by bisection of the offset between the constrained and the
    related edge (50 % to 50 %), all (constrained slew, related slew) points
    of one kind in one ngspice run per bisection step, until the bracket is
    below RESOLUTION; the value is the passing end.  Criterion: an edge that
    must change Q passes when Q reaches the new value and its 50 % crossing is
    at most PUSHOUT (10 %) later than with the offset at the far passing end
    (the reference, same run); an edge that must not change Q passes when Q
    stays within GLITCH (10 % of VDD) of its rail to the end of the run.
      setup / recovery (FF): Q must change, reference edge the clock
      hold (FF): the clock captures the old D, Q must change
      removal (FF): the clock edge while clear is held must not change Q
      setup (latch): D before the enable closes, Q must change, reference D
      hold (latch): D after the enable closes must not change Q
      min pulse width: the narrowest pulse (centres of its two edges) after
        which Q ends at the right value (FF clock high / low, clear low;
        latch enable high)
  * leakage per state (inputs and stored Q), after a transient that sets it.
"""
import itertools
import os
import math

import characterize as ch

PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION = 2e-12          # bisection stops below this bracket [s]
# PWL segments of one tanh edge: every corner is a breakpoint where ngspice
# restarts with a small step; a sequential bench has ~15 edges per point
SEGMENTS = 24


# ---------------------------------------------------------------- description
def check_desc(cell, seq):
    """Validate the "sequential" entry against the cell's pins."""
    kind = seq.get("kind")
    need = {"ff": ("clocked_on", "next_state", "q"), "latch": ("enable", "data_in", "q"),
            "pfd": ("up_on", "dn_on", "up", "dn")}
    if kind not in need:
        raise ch.CharError(f"{cell.name}: sequential kind {kind!r} is not ff, latch or pfd")
    for k in need[kind]:
        if k not in seq:
            raise ch.CharError(f"{cell.name}: sequential entry has no {k}")
    ins = [seq[k] for k in ("clocked_on", "next_state", "clear", "enable", "data_in", "up_on", "dn_on") if k in seq]
    outs = [seq[k] for k in ("q", "qn", "up", "dn") if k in seq]
    if sorted(ins) != sorted(cell.inputs) or sorted(outs) != sorted(cell.outputs):
        raise ch.CharError(f"{cell.name}: sequential pins {ins} -> {outs} do not match the "
                           f"inputs {cell.inputs} and outputs {cell.outputs}")
    return dict(seq)


def clock_pin(seq):
    return seq[{"ff": "clocked_on", "latch": "enable", "pfd": "up_on"}[seq["kind"]]]


def data_pin(seq):
    """the pin that moves first in a step of the sequence check (a PFD's has none: up_on)."""
    return seq[{"ff": "next_state", "latch": "data_in", "pfd": "up_on"}[seq["kind"]]]


def is_clock(seq, pin):
    return pin == clock_pin(seq) or (seq["kind"] == "pfd" and pin == seq["dn_on"])


def state_node(seq, out):
    """The Liberty state variable an output shows: IQ/IQN of ff and latch groups, IUP/IDN of
    the PFD's statetable."""
    if seq["kind"] == "pfd":
        return "IUP" if out == seq["up"] else "IDN"
    return "IQ" if out == seq["q"] else "IQN"


def state_levels(seq, state):
    """{output: 0/1} of a stored state (a PFD's state is the pair (UP, DN); QN is not checked)."""
    if seq["kind"] == "pfd":
        return {seq["up"]: state[0], seq["dn"]: state[1]}
    return {seq["q"]: state}


# ---------------------------------------------------------------- stimulus
def edge_points(waveform):
    """Times (fractions of the span) of one edge's PWL corners: equal steps in
    voltage (SEGMENTS of them) between the two ends, so the steep middle is
    sampled densely and the flat tails are one segment each.  Every corner is
    a breakpoint where ngspice restarts with a small step, and a sequential
    bench has many edges per point: this keeps the corners few."""
    if waveform == "ramp":
        return [0.0, 1.0]
    xs = [0.0]
    lim = math.tanh(ch.TANH_SPAN)
    for k in range(1, SEGMENTS):
        f = 2.0 * k / SEGMENTS - 1.0            # -1 .. 1 in equal steps
        if abs(f) < lim:
            xs.append((math.atanh(f) + ch.TANH_SPAN) / (2 * ch.TANH_SPAN))
    return xs + [1.0]


def edge_frac(t, span, waveform):
    """Fraction 0..1 of one rising edge that starts at 0 and lasts span."""
    if t <= 0:
        return 0.0
    if t >= span:
        return 1.0
    if waveform == "ramp":
        return t / span
    return 0.5 * (1 + math.tanh(-ch.TANH_SPAN + 2 * ch.TANH_SPAN * t / span))


class Stim:
    """Input waveforms: an initial level per pin and edges given by the time of
    their 50 % crossing; overlapping edges of one pin add (a narrow pulse)."""

    def __init__(self, init, waveform):
        self.init, self.waveform = dict(init), waveform
        self.edges = {p: [] for p in init}
        self.max_step = None          # None: from the edges (run_cmds)
        self.t = 0.2e-9

    def edge(self, pin, t50, rising, slew, waveform=None):
        """An edge whose 50 % crossing is at t50; waveform "ramp" for the edges
        that only set a state (2 PWL corners, not 25: fewer breakpoints)."""
        w = waveform or self.waveform
        self.edges[pin].append((t50 - ch.input_span(slew, w) / 2, rising, slew, w))

    def at(self, pin, t50, level, slew, waveform=None):
        """An edge of pin to level at t50 (no edge if it is already there)."""
        if self.level(pin) != level:
            self.edge(pin, t50, bool(level), slew, waveform)

    def level(self, pin):
        return self.init[pin] + sum(1 if e[1] else -1 for e in self.edges[pin])

    def events(self):
        """[(t50, pin, level after the edge)] in time order (for a logic simulator)."""
        out = []
        for p, es in self.edges.items():
            lvl = self.init[p]
            for t0, rising, s, w in es:
                lvl += 1 if rising else -1
                out.append((t0 + ch.input_span(s, w) / 2, p, lvl))
        return sorted(out)

    def n_edges(self, pin):
        return len(self.edges[pin])

    def sources(self, pin, vdd, n):
        """PWL texts of n voltage sources in series that make pin's waveform:
        one per edge (the first also carries the initial level), padded with
        flat sources up to n.  One source per edge keeps every PWL vector
        short: ngspice's alter takes a bounded number of values."""
        out = []
        for k in range(n):
            base = self.init[pin] * vdd if k == 0 else 0.0
            if k < len(self.edges[pin]):
                t0, rising, s, w = self.edges[pin][k]
                amp = vdd if rising else -vdd
                span = ch.input_span(s, w)
            else:                                    # flat
                t0, amp, span, w = 1e-9, 0.0, 1e-9, self.waveform
            if t0 <= 0:
                raise ch.CharError(f"edge of {pin} starts at {t0:.3g} s, before the run")
            pts = [f"0 {base:.6g}"]
            for x in edge_points(w):
                t = t0 + span * x
                pts.append(f"{t:.6g} {base + amp * edge_frac(t - t0, span, w):.6g}")
            out.append(" ".join(pts))
        return out

    def min_span(self):
        spans = [ch.input_span(e[2], e[3]) for es in self.edges.values() for e in es]
        return min(spans) if spans else 1e-9


def source_names(pin, n):
    """(name, + node, - node) of pin's n series sources; the first one's
    current is the pin's input current."""
    nodes = [ch.node(pin)] + [f"{ch.node(pin)}_{k}" for k in range(1, n)] + ["0"]
    return [(f"vsig_{pin.lower()}" + (f"_{k}" if k else ""), nodes[k], nodes[k + 1]) for k in range(n)]


def run_cmds(cell, stim, loads, tend, vdd, counts):
    """alter every input source and every output's load, then the transient."""
    cmds = []
    for p in cell.inputs:
        for (name, _, _), pwl in zip(source_names(p, counts[p]), stim.sources(p, vdd, counts[p])):
            cmds.append(f"alter @{name}[pwl] = [ {pwl} ]")
    for o in cell.outputs:
        name, val = ch.load_cap(o, loads[o])
        cmds.append(f"alter {name} = {val}")
    # the PWL corners resolve the input edges (a breakpoint each) and the
    # truncation error the outputs; 50 ps in the flat parts changed no delay by
    # more than 0.2 ps against 10 ps
    step = stim.max_step or max(50e-12, stim.min_span() / ch.EDGE_SEGMENTS)
    cmds.append(f"tran 1p {tend:.6g} 0 {step:.6g}")
    return cmds


def base_netlist(cell, corner, title, stim, loads, counts):
    _, vdd, _, _ = ch.CORNERS[corner]
    L = [ch.header(cell, corner, title)]
    for p in cell.inputs:
        for (name, a, b), pwl in zip(source_names(p, counts[p]), stim.sources(p, vdd, counts[p])):
            L.append(f"{name} {a} {b} PWL({pwl})")
    for o in cell.outputs:
        name, val = ch.load_cap(o, loads[o])
        L.append(f"{name} {ch.node(o)} 0 {val}")
    return "\n".join(L)


def points_deck(cell, corner, title, points):
    """points: [(stim, loads, tend, meas)] -> the text of their one batch deck."""
    _, vdd, _, _ = ch.CORNERS[corner]
    counts = {p: max(1, max(st.n_edges(p) for st, _, _, _ in points)) for p in cell.inputs}
    runs = [(run_cmds(cell, st, ld, te, vdd, counts), meas) for st, ld, te, meas in points]
    st, ld, _, _ = points[0]
    return ch.batch_deck(base_netlist(cell, corner, title, st, ld, counts), runs)


def run_points(cell, corner, title, points, path):
    """points: [(stim, loads, tend, meas)] -> [{name: value}], one ngspice run."""
    return ch.run_batch(path, points_deck(cell, corner, title, points), len(points))


# ---------------------------------------------------------------- state setting
# edges that only set a state (start, leak_point) are fast: the smallest
# index slew; they are not what a table measures
SET_SLEW = 0.0186


def start(seq, waveform, slew, q0):
    """A stimulus whose first (fast) events put the stored value q0 into the
    cell, with the clock inactive afterwards: FF by clear (q0 = 0) or clear +
    one clock, latch by a transparent enable.  Returns (stim, time).  slew is
    unused (kept for the callers' symmetry)."""
    tw = 1e-9
    if seq["kind"] == "pfd":        # up_on then dn_on: UP set, then both reset; both low again
        a, b = seq["up_on"], seq["dn_on"]
        st, t = Stim({a: 0, b: 0}, waveform), 0.3e-9 + tw
        for p, lvl in ((a, 1), (b, 1), (a, 0), (b, 0)):
            st.at(p, t, lvl, SET_SLEW, "ramp")
            t += tw
        return st, t
    d, c = data_pin(seq), clock_pin(seq)
    if seq["kind"] == "latch":
        st = Stim({c: 1, d: q0}, waveform)
        t = 0.3e-9 + tw
        st.at(c, t, 0, SET_SLEW, "ramp")
        return st, t + tw
    init = {c: 0, d: q0}
    if "clear" in seq:
        init[seq["clear"]] = 0
    st = Stim(init, waveform)
    t = 0.3e-9 + tw
    if "clear" in seq:
        st.at(seq["clear"], t, 1, SET_SLEW, "ramp")
        t += tw
    if q0 or "clear" not in seq:
        st.at(c, t, 1, SET_SLEW, "ramp")
        st.at(c, t + tw, 0, SET_SLEW, "ramp")
        t += 2 * tw
    return st, t


# ---------------------------------------------------------------- sequence check
def model_step(seq, state, inputs, prev):
    """Stored value after inputs settle (rising clock edge from prev)."""
    if seq["kind"] == "pfd":        # up_on's edge first (it moves first in a step), then dn_on's
        up, dn = state
        if inputs[seq["up_on"]] and not prev[seq["up_on"]]:
            up, dn = (0, 0) if dn else (1, 0)
        if inputs[seq["dn_on"]] and not prev[seq["dn_on"]]:
            up, dn = (0, 0) if up else (0, 1)
        return up, dn
    if seq["kind"] == "latch":
        return inputs[seq["data_in"]] if inputs[seq["enable"]] else state
    if "clear" in seq and not inputs[seq["clear"]]:
        return 0
    c = seq["clocked_on"]
    if inputs[c] and not prev[c]:
        return inputs[seq["next_state"]]
    return state


def sequence_steps(seq):
    """Input vectors of the sequence check: load 1, hold with D toggling, load 0,
    clear / transparency; every vector is held one step."""
    d, c = data_pin(seq), clock_pin(seq)
    steps = []
    if seq["kind"] == "pfd":        # UP set, reset by dn_on; DN set, reset by up_on; a held state; both at once
        b = seq["dn_on"]
        for av, bv in ((1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (0, 0),
                       (1, 0), (1, 1), (0, 0), (0, 1), (0, 0), (0, 1), (1, 1), (0, 0), (1, 1), (0, 0)):
            steps.append({c: av, b: bv})
    elif seq["kind"] == "ff":
        r = seq.get("clear")
        base = {r: 1} if r else {}
        for dv, cv in ((1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0),
                       (1, 1), (0, 1), (0, 0)):
            steps.append(dict(base, **{d: dv, c: cv}))
        if r:
            steps += [{r: 0, d: 1, c: 0}, {r: 0, d: 1, c: 1}, {r: 1, d: 1, c: 1}, {r: 1, d: 1, c: 0},
                      {r: 1, d: 1, c: 1}]
    else:
        for dv, cv in ((1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0)):
            steps.append({d: dv, c: cv})
    return steps


def sequence_check(cell, seq, corner, wdir, slew):
    """Run the sequence; [(step, inputs, expected, measured)] of the steps
    whose Q is wrong (or not within GLITCH of a rail)."""
    expect, v = sequence_run(cell, seq, corner, wdir, slew)
    return sequence_wrong(seq, corner, expect, v)


def sequence_wrong(seq, corner, expect, v):
    """The steps of a sequence run (model state per step, its measured values) whose Q is
    wrong: sequence_check's verdict, also on a run already made (tests read make's)."""
    _, vdd, _, _ = ch.CORNERS[corner]
    bad = []
    for k, (vec, e) in enumerate(zip(sequence_steps(seq), expect)):
        for o, lvl in state_levels(seq, e).items():
            got = v.get(f"s{k}_{o.lower()}")
            if got is None or abs(got - lvl * vdd) > GLITCH * vdd:
                bad.append((k, vec, e, got))
                break
    return bad


def sequence_stimulus(inputs, seq, slew):
    """The sequence check's stimulus, no simulation: (Stim, model Q per step,
    sample time per step, end time).  After start() each step holds one input vector: the
    data pin moves first, every other pin a quarter step later; Q is sampled
    just before the step ends."""
    q0 = (0, 0) if seq["kind"] == "pfd" else 0
    st, t = start(seq, "tanh", slew, q0)
    # a PFD's reset (the second edge sets the other flip-flop, which clears both through the
    # reset NAND and its delay) takes 2 ns at ss: its steps are held longer
    tw = 2 * ch.input_span(slew, "tanh") + (5e-9 if seq["kind"] == "pfd" else 2e-9)
    prev = {p: st.level(p) for p in inputs}
    state, expect, samples = q0, [], []
    for vec in sequence_steps(seq):
        order = [data_pin(seq)] + [p for p in vec if p != data_pin(seq)]
        for j, p in enumerate(order):
            st.at(p, t + j * tw / 4, vec[p], slew)
        state = model_step(seq, state, vec, prev)
        prev = dict(vec)
        t += tw
        expect.append(state)
        samples.append(t - 0.05 * tw)
    return st, expect, samples, t


def sequence_points(cell, seq, slew):
    """The sequence check's one point for run_points / points_deck, and the model state per step."""
    st, expect, samples, tend = sequence_stimulus(cell.inputs, seq, slew)
    meas = [f"meas tran s{k}_{o.lower()} find v({ch.node(o)}) at={ts:.6g}"
            for k, ts in enumerate(samples) for o in state_levels(seq, expect[k])]
    loads = {o: 0.005 for o in cell.outputs}
    return [(st, loads, tend, meas)], expect


def sequence_title(cell, corner):
    return f"{cell.name} sequence check {corner}"


def sequence_run(cell, seq, corner, wdir, slew):
    """The sequence on the netlist: (model state per step, {"s<k>_<out>": the output's voltage
    sampled at the end of step k}), run as wdir/sequence.sp."""
    points, expect = sequence_points(cell, seq, slew)
    (v,) = run_points(cell, corner, sequence_title(cell, corner), points, os.path.join(wdir, "sequence.sp"))
    return expect, v


def sequence_run_made(cell, seq, corner, wdir, slew):
    """sequence_run's result read from the run already made in wdir (the characteriser's,
    which checks every sequential cell before measuring it): its deck must be, byte for byte,
    the one sequence_run would run now (the same netlist, corner and stimulus), else CharError."""
    path = os.path.join(wdir, "sequence.sp")
    points, expect = sequence_points(cell, seq, slew)
    deck = points_deck(cell, corner, sequence_title(cell, corner), points)
    for f in (path, path[:-3] + ".log"):
        if not os.path.exists(f):
            raise ch.CharError(f"{f}: no sequence run here (run make)")
    with open(path) as f:
        if f.read() != deck:
            raise ch.CharError(f"{path}: not the sequence deck of this netlist, corner and slew (run make)")
    with open(path[:-3] + ".log") as f:
        (v,) = ch.batch_values(f.read(), 1, path)
    return expect, v


def sequence_check_made(cell, seq, corner, wdir, slew):
    """sequence_check's verdict on the run already made in wdir (sequence_run_made)."""
    return sequence_wrong(seq, corner, *sequence_run_made(cell, seq, corner, wdir, slew))


# ---------------------------------------------------------------- delay tables
def ff_events(seq):
    """Events of the FF delay bench after start(q0=0): (tag, pin, level,
    output that moves (or None), out direction).  Data moves in its own
    window before each clock edge."""
    d, c, q = seq["next_state"], seq["clocked_on"], seq["q"]
    ev = [("d1", d, 1, None, None), ("cr", c, 1, q, "rise"), ("cf", c, 0, None, None),
          ("d0", d, 0, None, None), ("cq", c, 1, q, "fall"), ("cp", c, 0, None, None),
          ("cn", c, 1, None, None), ("cg", c, 0, None, None)]
    if "clear" in seq:
        ev += [("d2", d, 1, None, None), ("c2", c, 1, q, "rise"), ("c3", c, 0, None, None),
               ("rf", seq["clear"], 0, q, "fall"), ("rr", seq["clear"], 1, None, None)]
    return ev


def latch_events(seq):
    d, g, q = seq["data_in"], seq["enable"], seq["q"]
    return [("d1", d, 1, None, None), ("cr", g, 1, q, "rise"), ("cf", g, 0, None, None),
            ("d0", d, 0, None, None), ("cq", g, 1, q, "fall"),
            ("dr", d, 1, q, "rise"), ("df", d, 0, q, "fall"),
            ("cp", g, 0, None, None), ("d3", d, 1, None, None), ("d4", d, 0, None, None),
            ("cn", g, 1, None, None)]


def pfd_events(seq):
    """Events of the PFD delay bench after start() (both low, UP = DN = 0): the output that
    moves is named; the other output of a reset event only glitches (not measured)."""
    a, b, up, dn = seq["up_on"], seq["dn_on"], seq["up"], seq["dn"]
    return [("ua", a, 1, up, "rise"), ("uf", a, 0, None, None), ("ub", b, 1, up, "fall"), ("bf", b, 0, None, None),
            ("db", b, 1, dn, "rise"), ("df", b, 0, None, None), ("da", a, 1, dn, "fall"), ("af", a, 0, None, None)]


def flip(direction, seq, out, mover=None):
    """Direction of out when Q moves in direction (a PFD: the moving output's only)."""
    if seq["kind"] == "pfd":
        return direction if out == mover else None
    if out == seq["q"] or direction is None:
        return direction
    return "fall" if direction == "rise" else "rise"


def event_state(seq, state, mover, qdir):
    """The stored state after an event that moves mover in direction qdir."""
    if seq["kind"] != "pfd":
        return {"rise": 1, "fall": 0}.get(qdir, state)
    if not qdir:
        return state
    lvl = 1 if qdir == "rise" else 0
    return (lvl, state[1]) if mover == seq["up"] else (state[0], lvl)


def windows(slew, load, moves):
    """Window [s] of one event: the edge, 2.5 ns and 30 ns/pF of load when an
    output moves (a point that does not settle is re-run with doubled
    windows), else the edge plus 0.5 ns (nothing to wait for)."""
    if moves:
        return ch.input_span(slew, "tanh") + 2.5e-9 + 30e-3 * load * 1e-6
    return ch.input_span(slew, "tanh") + 0.5e-9


def delay_point(cell, seq, corner, slew, load, scale=1.0):
    """(stim, loads, tend, meas, info) of one (slew, load) point of the delay
    bench: every output carries load (one deck for Q and QN); scale
    lengthens every window (retry of a point that did not settle)."""
    _, vdd, _, _ = ch.CORNERS[corner]
    q = (0, 0) if seq["kind"] == "pfd" else 0
    st, t = start(seq, "tanh", slew, q)
    span = ch.input_span(slew, "tanh")
    meas, info = [], []
    for tag, pin, lvl, mover, qdir in events_of(seq):
        t0, T = t, windows(slew, load, qdir) * scale
        st.edge(pin, t0 + span / 2, bool(lvl), slew)
        din = "rise" if lvl else "fall"
        outs = [o for o in cell.outputs if flip(qdir, seq, o, mover)]
        if qdir:
            for o in outs:
                meas += ch.edge_meas(f"{tag}_{o.lower()}", pin, o, t0, din, flip(qdir, seq, o, mover), T, vdd, span, slew)
        else:
            hs = slew * 1e-9 / 2
            meas += [f"meas tran qdd{tag} integ i(vsup_vdd) from={t0:.6g} to={t0 + T:.6g}",
                     f"meas tran qss{tag} integ i(vsup_vss) from={t0:.6g} to={t0 + T:.6g}",
                     f"meas tran qin{tag} integ i(vsig_{pin.lower()}) from={t0 + span / 2 - hs:.6g}"
                     f" to={t0 + span / 2 + hs:.6g}"]
        q = event_state(seq, q, mover, qdir)
        levels = state_levels(seq, q)
        meas += [f"meas tran vq{tag}_{o.lower()} find v({ch.node(o)}) at={t0 + T * 0.99:.6g}" for o in levels]
        info.append((tag, pin, lvl, qdir, {o.lower(): v for o, v in levels.items()}, [o.lower() for o in outs]))
        t += T
    return st, {o: load for o in cell.outputs}, t, meas, dict(events=info, vdd=vdd, load=load * 1e-12)


def event_numbers(v, info):
    """{tag: {energy, cin, delay_OUT, tran_OUT}} of one delay-bench point; None
    when a measurement failed or Q did not settle at its value in a window."""
    vdd, res = info["vdd"], {}
    for tag, pin, lvl, qdir, levels, outs in info["events"]:
        e = [f"{tag}_{o}" for o in outs] if qdir else [tag]
        need = [f"vq{tag}_{o}" for o in levels] + [f"{k}{x}" for x in e for k in ("qdd", "qss", "qin")]
        if qdir:
            need += [f"{k}{x}" for x in e for k in ("dly", "tr")]
        if any(v.get(k) is None for k in need) or \
                any(abs(v[f"vq{tag}_{o}"] - q * vdd) > ch.SETTLE_TOL * vdd for o, q in levels.items()):
            return None
        # the outputs that switch when the state moves (Q and QN; a PFD's one): their load
        # energy is not internal.  No static part removed: leakage x window is below 1e-18 J
        # here, while the supply current read at a window's end is nA-level solver noise
        c_sw = info["load"] * len(outs) if qdir else 0.0
        x = e[0]
        r = {"energy": (0.5 * vdd * (-v[f"qdd{x}"] + v[f"qss{x}"]) - 0.5 * c_sw * vdd * vdd) * 1e12,
             "cin": abs(v[f"qin{x}"]) / ((ch.SLEW_HI - ch.SLEW_LO) * vdd) * 1e12}
        if qdir:
            for o in outs:
                r[f"delay_{o}"] = v[f"dly{tag}_{o}"] * 1e9
                r[f"tran_{o}"] = v[f"tr{tag}_{o}"] * 1e9 / ch.SLEW_DERATE
        res[tag] = r
    return res


def delay_task(cell, seq, corner, slews, loads, wdir):
    """{("seqd", corner, cell, si, li): event numbers}, one ngspice run for all
    points; a point that fails is run again with doubled windows."""
    pts = {(si, li): (s, ld) for si, s in enumerate(slews) for li, ld in enumerate(loads)}
    res = {}
    for attempt in range(ch.MAX_RETRIES + 1):
        keys = list(pts)
        built = [delay_point(cell, seq, corner, pts[k][0], pts[k][1], 2.0 ** attempt) for k in keys]
        path = os.path.join(wdir, "delay" + (f"_retry{attempt}" if attempt else "") + ".sp")
        vals = run_points(cell, corner, f"{cell.name} delays {corner} {len(keys)} points",
                          [b[:4] for b in built], path)
        for k, v, b in zip(keys, vals, built):
            r = event_numbers(v, b[4])
            if r is not None:
                res[("seqd", corner, cell.name, k[0], k[1])] = r
                del pts[k]
        if not pts:
            return res
    raise ch.CharError(f"{path}: {len(pts)} point(s) failed after {ch.MAX_RETRIES} retries: {sorted(pts)}")


# ---------------------------------------------------------------- constraints
# kind -> (Liberty timing_type, constrained pin key, table, offset sense)
# sense "before": the constrained edge at t_ref - offset (setup, recovery);
# "after": at t_ref + offset (hold, removal).  Tables: rise/fall = direction of
# the constrained pin's edge.
FF_KINDS = {
    "setup_rise": ("setup_rising", "next_state", "rise_constraint", "before"),
    "setup_fall": ("setup_rising", "next_state", "fall_constraint", "before"),
    "hold_rise": ("hold_rising", "next_state", "rise_constraint", "after"),
    "hold_fall": ("hold_rising", "next_state", "fall_constraint", "after"),
    "recovery": ("recovery_rising", "clear", "rise_constraint", "before"),
    "removal": ("removal_rising", "clear", "rise_constraint", "after"),
}
LATCH_KINDS = {
    "setup_rise": ("setup_falling", "data_in", "rise_constraint", "before"),
    "setup_fall": ("setup_falling", "data_in", "fall_constraint", "before"),
    "hold_rise": ("hold_falling", "data_in", "rise_constraint", "after"),
    "hold_fall": ("hold_falling", "data_in", "fall_constraint", "after"),
}
# pulse kinds -> (pin key, Liberty table, pulse level)
FF_PULSES = {"mpw_clk_high": ("clocked_on", "rise_constraint", 1),
             "mpw_clk_low": ("clocked_on", "fall_constraint", 0),
             "mpw_clear_low": ("clear", "fall_constraint", 0)}
LATCH_PULSES = {"mpw_enable_high": ("enable", "rise_constraint", 1)}


def constraint_kinds(seq):
    kinds = {"ff": FF_KINDS, "latch": LATCH_KINDS}.get(seq["kind"], {})
    return {k: v for k, v in kinds.items() if v[1] in seq}


def pulse_kinds(seq):
    kinds = {"ff": FF_PULSES, "latch": LATCH_PULSES}.get(seq["kind"], {})
    return {k: v for k, v in kinds.items() if v[0] in seq}


def constraint_bench(seq, kind, off, s_con, s_rel, reach):
    """(stim, t_ref, tend, mode, q_new, t_from) of one constraint trial: mode
    "change" (Q must move to q_new) or "hold" (Q must stay at 1 - q_new).
    The constrained edge lies within t_ref +- reach (the bracket); the run
    ends 3 ns after the last edge."""
    ttype, con_key, table, sense = (FF_KINDS if seq["kind"] == "ff" else LATCH_KINDS)[kind]
    con, clk = seq[con_key], clock_pin(seq)
    rising = table == "rise_constraint"
    sc, sr = ch.input_span(s_con, "tanh"), ch.input_span(s_rel, "tanh")
    if seq["kind"] == "latch":
        q_old = 0 if rising else 1
        st, t0 = Stim({clk: 1, con: q_old}, "tanh"), 0.3e-9
        mode = "change" if sense == "before" else "hold"
    elif con_key == "clear":                       # recovery / removal: D = 1, Q = 0 under clear
        st, t0 = Stim({clk: 0, seq["next_state"]: 1, con: 0}, "tanh"), 0.3e-9
        q_old, mode = 0, "change" if sense == "before" else "hold"
    else:
        # setup: the new D captured (Q moves to it); hold: the old D captured
        new_d = 1 if rising else 0
        q_old = (1 - new_d) if sense == "before" else new_d
        st, t0 = start(seq, "tanh", s_rel, q_old)
        if st.level(con) != (q_old if sense == "before" else 1 - new_d):
            st.at(con, t0 + 0.2e-9, 1 - st.level(con), SET_SLEW, "ramp")
            t0 += 1e-9
        mode = "change"
    t_ref = t0 + reach + max(sc, sr) / 2 + 0.2e-9
    st.edge(clk, t_ref, seq["kind"] == "ff", s_rel)
    t_con = t_ref - off if sense == "before" else t_ref + off
    st.edge(con, t_con, rising, s_con)
    tend = t_ref + reach + sc / 2 + 3e-9
    # clock-to-Q from the clock edge; a latch's setup from the D edge (D-to-Q)
    t_from = t_con if seq["kind"] == "latch" else t_ref
    return st, t_ref, tend, mode, 1 - q_old, t_from


def trial_meas(seq, tend, vdd, q_new, mode):
    q = f"v({ch.node(seq['q'])})"
    m = [f"meas tran qend find {q} at={tend * 0.999:.6g}",
         f"meas tran qmax max {q} from=0 to={tend * 0.999:.6g}",
         f"meas tran qmin min {q} from=0 to={tend * 0.999:.6g}"]
    if mode == "change":     # the last 50 % crossing towards the new value
        m.append(f"meas tran tq when {q}={ch.TH_DELAY * vdd:g} {'rise' if q_new else 'fall'}=last")
    return m


def judge(v, vdd, q_new, mode, t_from, ref_delay):
    """(passed, delay) of one trial (see the module doc for the criterion).
    mode "change": Q moves to q_new, no later than the pushout allows (t_from:
    the 50 % time of the reference edge); "hold": Q stays at 1 - q_new within
    GLITCH; "end": Q ends at q_new (pulse width)."""
    if any(v.get(k) is None for k in ("qend", "qmax", "qmin")):
        return False, None
    if mode == "end":
        return abs(v["qend"] - q_new * vdd) <= GLITCH * vdd, None
    if mode == "hold":
        held = (1 - q_new) * vdd
        return max(abs(v["qmax"] - held), abs(v["qmin"] - held)) <= GLITCH * vdd, None
    if abs(v["qend"] - q_new * vdd) > GLITCH * vdd or v.get("tq") is None:
        return False, None
    delay = v["tq"] - t_from
    return (ref_delay is None or delay <= (1 + PUSHOUT) * ref_delay), delay


def pulse_bench(seq, kind, w, slew):
    """(stim, tend, q_new) of one pulse-width trial: the pulse's edges centred
    w apart (they add, so a narrow pulse does not reach its rail)."""
    key, table, level = (FF_PULSES if seq["kind"] == "ff" else LATCH_PULSES)[kind]
    pin, span = seq[key], ch.input_span(slew, "tanh")
    q_old = 1 if key == "clear" else 0
    st, t = start(seq, "tanh", slew, q_old)
    d, clk = data_pin(seq), clock_pin(seq)
    if kind == "mpw_clk_low":          # clock high first, D = 1 while it is high
        st.at(clk, t + 0.2e-9, 1, SET_SLEW, "ramp")
        t += 1e-9
    st.at(d, t + 0.2e-9, 1, SET_SLEW, "ramp")
    tc = t + span / 2 + 1e-9
    st.edge(pin, tc, bool(level), slew)
    st.edge(pin, tc + w, not level, slew)
    return st, tc + w + span / 2 + 3e-9, 1 - q_old


# ---------------------------------------------------------------- bisection
def trial(seq, kind, off, s_con, s_rel, reach, vdd, pulse):
    """(stim, tend, meas, judge args) of one bisection trial."""
    if pulse:
        st, tend, q_new = pulse_bench(seq, kind, off, s_con)
        return st, tend, trial_meas(seq, tend, vdd, q_new, "end"), (q_new, "end", 0.0)
    st, _, tend, mode, q_new, t_from = constraint_bench(seq, kind, off, s_con, s_rel, reach)
    return st, tend, trial_meas(seq, tend, vdd, q_new, mode), (q_new, mode, t_from)


def run_trials(cell, seq, corner, kind, trials, pulse, path):
    """trials: [(key, offset, s_con, s_rel, reach)] -> [(values, vdd, judge args)], one ngspice run."""
    _, vdd, _, _ = ch.CORNERS[corner]
    built = [trial(seq, kind, off, sc, sr, reach, vdd, pulse) for _, off, sc, sr, reach in trials]
    loads = {o: 0.005 for o in cell.outputs}
    vals = run_points(cell, corner, f"{cell.name} {kind} {corner} {len(trials)} trials",
                      [(st, loads, tend, meas) for st, tend, meas, _ in built], path)
    return [(v, vdd, *args) for v, (_, _, _, args) in zip(vals, built)]


def bracket(seq, kind, s_con, s_rel, pulse, grow=0):
    """(lo, hi) offsets [s] that must fail and pass: a quarter of both edges
    plus 0.5 ns, tripled on each grow (when the first run finds it does not hold)."""
    sc, sr = ch.input_span(s_con, "tanh"), ch.input_span(s_rel, "tanh")
    if pulse:
        return 0.0, (sc / 2 + 0.5e-9) * 3 ** grow
    b = ((sc + sr) / 4 + 0.5e-9) * 3 ** grow
    return -b, b


GROWS = 2


def first_run(cell, seq, corner, kind, points, wdir, pulse):
    """Brackets that hold and the reference delay at their passing end:
    ({key: [lo, hi]}, {key: delay}); a bracket that does not hold grows."""
    br, ref, todo = {}, {}, list(points)
    for grow in range(GROWS + 1):
        cand = {k: list(bracket(seq, kind, *points[k], pulse, grow)) for k in todo}
        trials = [(k, cand[k][j], *points[k], cand[k][1]) for j in (1, 0) for k in todo]
        got = run_trials(cell, seq, corner, kind, trials, pulse, os.path.join(wdir, f"{kind}_0g{grow}.sp"))
        res = {}
        for (k, off, _, _, _), (v, vdd, q_new, mode, t_from) in zip(trials, got):
            res[(k, off == cand[k][1])] = judge(v, vdd, q_new, mode, t_from, None)
        for k in list(todo):
            (ok_hi, d_hi), (ok_lo, _) = res[(k, True)], res[(k, False)]
            if ok_hi and not ok_lo:
                br[k], ref[k] = cand[k], d_hi
                todo.remove(k)
        if not todo:
            return br, ref
    raise ch.CharError(f"{cell.name} {corner} {kind}: no bracket holds at slews "
                       f"{[points[k] for k in todo]} (offsets to {cand[todo[0]]} s)")


def bisect_task(cell, seq, corner, kind, points, wdir, pulse=False):
    """{("seqc", corner, cell, kind, ci, ri): smallest passing offset [ns]} for
    points {(ci, ri): (constrained slew, related slew)}: every bisection step
    is one ngspice run over all points still open."""
    br, ref = first_run(cell, seq, corner, kind, points, wdir, pulse)
    step = 0
    while True:
        todo = [k for k in points if br[k][1] - br[k][0] > RESOLUTION]
        if not todo:
            break
        step += 1
        trials = [(k, 0.5 * (br[k][0] + br[k][1]), *points[k], max(map(abs, br[k]))) for k in todo]
        got = run_trials(cell, seq, corner, kind, trials, pulse, os.path.join(wdir, f"{kind}_{step}.sp"))
        for (k, off, _, _, _), (v, vdd, q_new, mode, t_from) in zip(trials, got):
            ok, _ = judge(v, vdd, q_new, mode, t_from, ref.get(k))
            br[k][1 if ok else 0] = off
    return {("seqc", corner, cell.name, kind, k[0], k[1]): br[k][1] * 1e9 for k in points}


# ---------------------------------------------------------------- leakage
def leak_states(cell, seq):
    """[(inputs {pin: 0/1}, stored q)] that the cell can hold (a PFD: its three states with
    both inputs low)."""
    if seq["kind"] == "pfd":
        return [({p: 0 for p in cell.inputs}, q) for q in ((0, 0), (1, 0), (0, 1))]
    out = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        ins = dict(zip(cell.inputs, bits))
        for q in (0, 1):
            if seq["kind"] == "ff" and "clear" in seq and not ins[seq["clear"]] and q:
                continue
            if seq["kind"] == "latch" and ins[seq["enable"]] and q != ins[seq["data_in"]]:
                continue
            out.append((ins, q))
    return out


def leak_point(cell, seq, ins, q, slew):
    """Stimulus that stores q and ends with the inputs at ins: D first to q,
    then the clock/enable (a rising clock captures q again), then D and clear."""
    st, t = start(seq, "tanh", slew, q)
    d, c = data_pin(seq), clock_pin(seq)
    dt = 1e-9
    if seq["kind"] == "pfd":        # one rising edge of the pin that sets the state, then the inputs
        setter = [seq["up_on"]] if q[0] else [seq["dn_on"]] if q[1] else []
        order = [(p, lvl) for p in setter for lvl in (1, 0)] + [(p, ins[p]) for p in cell.inputs]
    else:
        order = [(d, q), (c, ins[c]), (d, ins[d])] + [(p, ins[p]) for p in cell.inputs if p not in (d, c)]
    for p, lvl in order:
        if st.level(p) != lvl:
            t += dt
            st.at(p, t, lvl, SET_SLEW, "ramp")
    # the stored state's internal nodes settle by leakage, over microseconds:
    # 2 us after the last edge, with steps up to 5 ns once it is flat
    tend = t + 2e-6
    st.max_step = 5e-9
    # mean over the last microsecond: a single time point's current carries the
    # solver's charge error (nA-level), the mean does not
    meas = [f"meas tran i_{s} avg i({s}) from={tend - 1e-6:.6g} to={tend:.6g}"
            for s in ["vsup_vdd"] + [f"vsig_{p.lower()}" for p in cell.inputs]]
    meas += [f"meas tran vq_{o.lower()} find v({ch.node(o)}) at={tend * 0.999:.6g}" for o in state_levels(seq, q)]
    return st, tend, meas


def leak_task(cell, seq, corner, slew, wdir):
    """{("seqleak", corner, cell): [(when, pW)]} after a transient per state."""
    _, vdd, _, _ = ch.CORNERS[corner]
    states = leak_states(cell, seq)
    built = [leak_point(cell, seq, ins, q, slew) for ins, q in states]
    loads = {o: 0.001 for o in cell.outputs}
    path = os.path.join(wdir, "leak.sp")
    vals = run_points(cell, corner, f"{cell.name} leakage {corner}",
                      [(st, loads, tend, meas) for st, tend, meas in built], path)
    out = []
    for (ins, q), v in zip(states, vals):
        for o, lvl in state_levels(seq, q).items():
            got = v.get(f"vq_{o.lower()}")
            if got is None or abs(got - lvl * vdd) > GLITCH * vdd:
                raise ch.CharError(f"{path}: state {ins} {o}={lvl} not held ({o} = {got})")
        p = -(vdd * v["i_vsup_vdd"] + sum(vdd * ins[i] * v[f"i_vsig_{i.lower()}"] for i in cell.inputs))
        env = dict(ins, **state_levels(seq, q))
        if "qn" in seq:
            env[seq["qn"]] = 1 - q
        out.append((ch.boolfn.when_string(env), p * 1e12))
    return {("seqleak", corner, cell.name): out}


# ---------------------------------------------------------------- tasks
def check(cell, corner, wdir, slew):
    """Raise when the cell fails its sequence check."""
    bad = sequence_check(cell, cell.seq, corner, wdir, slew)
    if bad:
        k, vec, e, got = bad[0]
        raise ch.CharError(f"{cell.name} {corner}: sequence check failed at {len(bad)} step(s), first step "
                           f"{k} inputs {vec}: Q expected {e}, measured {got}")


def tasks(cell, corner, wdir, slews, loads, cslews):
    """[(label, fn, args)] of one sequential cell at one corner."""
    seq, out = cell.seq, []

    def run_dir(name):              # one run folder per task: a cell's tasks run in parallel
        return ch.deck_dir(os.path.join(wdir, name))
    out.append((f"{corner} {cell.name} delays", delay_task, (cell, seq, corner, slews, loads, run_dir("delay"))))
    pts = {(ci, ri): (sc, sr) for ci, sc in enumerate(cslews) for ri, sr in enumerate(cslews)}
    for kind in constraint_kinds(seq):
        out.append((f"{corner} {cell.name} {kind}", bisect_task, (cell, seq, corner, kind, pts, run_dir(kind))))
    one = {(ci, 0): (s, s) for ci, s in enumerate(cslews)}
    for kind in pulse_kinds(seq):
        out.append((f"{corner} {cell.name} {kind}", bisect_task,
                    (cell, seq, corner, kind, one, run_dir(kind), True)))
    out.append((f"{corner} {cell.name} leakage", leak_task, (cell, seq, corner, slews[0], run_dir("leak"))))
    return out


# ---------------------------------------------------------------- Liberty
def templates(sgrid, slews, loads):
    """Templates of the sequential tables (written only when a library holds
    a sequential cell): constraints vs (constrained, related) slew, pulse
    width vs the pulse's slew, passive energy of an input pin vs its slew, and
    the delay/energy tables when their grid is not the library's."""
    dslews, dloads, cslews = sgrid
    n, m = len(cslews), len(dslews)
    ci, si = ", ".join(ch.fl(s) for s in cslews), ", ".join(ch.fl(s) for s in dslews)
    L = [f"  lu_table_template (constraint_{n}x{n}) {{",
         "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;",
         f'    index_1 ("{ci}");', f'    index_2 ("{ci}");', "  }",
         f"  lu_table_template (mpw_constraint_{n}) {{",
         "    variable_1 : constrained_pin_transition;", f'    index_1 ("{ci}");', "  }",
         f"  power_lut_template (passive_energy_{m}) {{",
         "    variable_1 : input_transition_time;", f'    index_1 ("{si}");', "  }"]
    if (len(dslews), len(dloads)) != (len(slews), len(loads)):
        li = ", ".join(ch.fl(c) for c in dloads)
        for kind, tmpl, v1 in (("lu_table_template", "delay", "input_net_transition"),
                               ("power_lut_template", "energy", "input_transition_time")):
            L += [f"  {kind} ({tmpl}_{m}x{len(dloads)}) {{", f"    variable_1 : {v1};",
                  "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{si}");',
                  f'    index_2 ("{li}");', "  }"]
    return L


def table_lines(ind, kind, tmpl, i1, i2, rows):
    L = [f"{ind}{kind} ({tmpl}) {{", f'{ind}  index_1 ("{", ".join(ch.fl(x) for x in i1)}");']
    if i2 is not None:
        L.append(f'{ind}  index_2 ("{", ".join(ch.fl(x) for x in i2)}");')
    L.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        L.append(f'{ind}    "{", ".join(ch.fl(x) for x in r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
    return L + [f"{ind}  );", f"{ind}}}"]


class Tables:
    """Read-back of one sequential cell's results at one corner."""

    def __init__(self, cell, corner, R, slews, loads, cslews):
        self.c, self.corner, self.R = cell, corner, R
        self.slews, self.loads, self.cslews = slews, loads, cslews
        self.seq = cell.seq

    def ev(self, si, li):
        return self.R[("seqd", self.corner, self.c.name, si, li)]

    def grid(self, tag, key):
        return [[self.ev(si, li)[tag][key] for li in range(len(self.loads))]
                for si in range(len(self.slews))]

    def passive(self, tag):
        """Energy of an event that moves no output: load index 0, over slew."""
        return [[self.ev(si, 0)[tag]["energy"] for si in range(len(self.slews))]]     # one row: a 1-D table

    def constraint(self, kind):
        n = len(self.cslews)
        return [[self.R[("seqc", self.corner, self.c.name, kind, ci, ri)] for ri in range(n)] for ci in range(n)]

    def mpw(self, kind):
        return [[self.R[("seqc", self.corner, self.c.name, kind, ci, 0)] for ci in range(len(self.cslews))]]

    def cin(self, tags):
        """(mean, min, max) of the input charge capacitance over events and points."""
        vals = [self.ev(si, li)[t]["cin"] for t in tags
                for si in range(len(self.slews)) for li in range(len(self.loads))]
        return sum(vals) / len(vals), min(vals), max(vals)


def events_of(seq):
    return {"ff": ff_events, "latch": latch_events, "pfd": pfd_events}[seq["kind"]](seq)


def out_arcs(seq, out):
    """[(related pin, timing_type, sense, {rise|fall: tag})] of one output."""
    arcs = {}
    for tag, pin, lvl, mover, qdir in events_of(seq):
        d = flip(qdir, seq, out, mover)
        if not d:
            continue
        if pin == seq.get("clear"):
            ttype = "clear" if out == seq["q"] else "preset"
            sense = "positive_unate" if out == seq["q"] else "negative_unate"
        elif seq["kind"] == "latch" and pin == data_pin(seq):
            ttype, sense = "combinational", "positive_unate" if out == seq["q"] else "negative_unate"
        else:
            ttype, sense = "rising_edge", "non_unate"
        arcs.setdefault((pin, ttype, sense), {}).setdefault(d, tag)
    return [(p, t, s, tags) for (p, t, s), tags in arcs.items()]


def pin_events(seq, pin):
    """{rise: [tags], fall: [tags]} of the events that move pin."""
    out = {"rise": [], "fall": []}
    for tag, p, lvl, _, _ in events_of(seq):
        if p == pin:
            out["rise" if lvl else "fall"].append(tag)
    return out


def output_pin(t, out, fn):
    seq, ns, nl = t.seq, len(t.slews), len(t.loads)
    tm, pm = f"delay_{ns}x{nl}", f"energy_{ns}x{nl}"
    fkey = "state_function" if seq["kind"] == "pfd" else "function"      # a statetable's node
    L = [f"    pin ({out}) {{", '      direction : "output";', f'      {fkey} : "{fn}";',
         '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
         f"      min_capacitance : {ch.fl(t.loads[0])};", f"      max_capacitance : {ch.fl(t.loads[-1])};"]
    arcs = out_arcs(seq, out)
    for pin, ttype, sense, tags in arcs:
        L += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
              f"        timing_type : {ttype};"]
        for d in ("rise", "fall"):
            if d in tags:
                o = out.lower()
                L += table_lines("        ", f"cell_{d}", tm, t.slews, t.loads, t.grid(tags[d], f"delay_{o}"))
                L += table_lines("        ", f"{d}_transition", tm, t.slews, t.loads, t.grid(tags[d], f"tran_{o}"))
        L.append("      }")
    if out == seq.get("q", out):   # an event's whole energy (both outputs) sits on Q (a PFD's on its mover)
        for pin, ttype, sense, tags in arcs:
            L += ["      internal_power () {", f'        related_pin : "{pin}";']
            for d in ("rise", "fall"):
                if d in tags:
                    L += table_lines("        ", f"{d}_power", pm, t.slews, t.loads, t.grid(tags[d], "energy"))
            L.append("      }")
    return L + ["    }"]


def constraint_groups(t, pin):
    """timing groups of the constrained pin pin."""
    seq = t.seq
    kinds = {**constraint_kinds(seq)}
    n = len(t.cslews)
    by_type = {}
    for kind, (ttype, key, table, _) in kinds.items():
        if seq[key] == pin:
            by_type.setdefault(ttype, []).append((table, kind))
    L = []
    for ttype, tabs in by_type.items():
        L += ["      timing () {", f'        related_pin : "{clock_pin(seq)}";', f"        timing_type : {ttype};"]
        for table, kind in tabs:
            L += table_lines("        ", table, f"constraint_{n}x{n}", t.cslews, t.cslews, t.constraint(kind))
        L.append("      }")
    pulses = [(table, kind) for kind, (key, table, _) in pulse_kinds(seq).items() if seq[key] == pin]
    if pulses:
        L += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for table, kind in pulses:
            L += table_lines("        ", table, f"mpw_constraint_{n}", t.cslews, None, t.mpw(kind))
        L.append("      }")
    return L


def input_pin(t, pin):
    seq = t.seq
    ev = pin_events(seq, pin)
    (rc, rlo, rhi), (fc, flo, fhi) = t.cin(ev["rise"]), t.cin(ev["fall"])
    L = [f"    pin ({pin}) {{", '      direction : "input";']
    if is_clock(seq, pin):
        L.append("      clock : true;")
    L += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
          f"      max_transition : {ch.fl(t.slews[-1])};",
          f"      capacitance : {ch.fl((rc + fc) / 2)};", f"      rise_capacitance : {ch.fl(rc)};",
          f"      rise_capacitance_range ({ch.fl(rlo)}, {ch.fl(rhi)});", f"      fall_capacitance : {ch.fl(fc)};",
          f"      fall_capacitance_range ({ch.fl(flo)}, {ch.fl(fhi)});"]
    L += constraint_groups(t, pin)
    # passive energy: the pin's edges that move no output (first of each direction)
    quiet = {d: [tag for tag, p, _, _, qd in events_of(seq) if p == pin and not qd and tag in ev[d]]
             for d in ("rise", "fall")}
    if quiet["rise"] or quiet["fall"]:
        L.append("      internal_power () {")
        for d in ("rise", "fall"):
            if quiet[d]:
                L += table_lines("        ", f"{d}_power", f"passive_energy_{len(t.slews)}", t.slews, None,
                                 t.passive(quiet[d][0]))
        L.append("      }")
    return L + ["    }"]


def pfd_statetable(seq):
    """The PFD's two state bits (IUP, IDN) as a Liberty statetable: a rising edge (R) of
    up_on sets IUP unless IDN is set, in which case both reset; the same for dn_on; both
    edges at once reset both; no edge: no change (N)."""
    rows = ["R ~R : L L : H L", "R ~R : H L : H L", "R ~R : L H : L L",
            "~R R : L L : L H", "~R R : L H : L H", "~R R : H L : L L",
            "R R : - - : L L", "~R ~R : - - : N N"]
    L = [f'    statetable ("{seq["up_on"]} {seq["dn_on"]}", "IUP IDN") {{', '      table : "\\']
    L += [f"        {r}" + (", \\" if k < len(rows) - 1 else '";') for k, r in enumerate(rows)]
    return L + ["    }"]


def liberty_cell(cell, corner, R, slews, loads, cslews):
    """Lines of one sequential cell's Liberty group."""
    t, seq = Tables(cell, corner, R, slews, loads, cslews), cell.seq
    leaks = R[("seqleak", corner, cell.name)]
    L = [f"  cell ({cell.name}) {{", f"    area : {ch.fl(cell.area)};"]
    L += [f"    {k} : {v};" for k, v in cell.lib_attrs.items()]
    L.append(f"    cell_leakage_power : {ch.fl(sum(v for _, v in leaks) / len(leaks))};")
    for wh, v in leaks:
        L += ["    leakage_power () {", f"      value : {ch.fl(v)};", f'      when : "{wh}";',
              '      related_pg_pin : "VDD";', "    }"]
    L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if seq["kind"] == "pfd":
        L += pfd_statetable(seq)
    elif seq["kind"] == "ff":
        L += ["    ff (IQ,IQN) {"] + ([f'      clear : "!{seq["clear"]}";'] if "clear" in seq else []) + \
             [f'      clocked_on : "{seq["clocked_on"]}";', f'      next_state : "{seq["next_state"]}";', "    }"]
    else:
        L += ["    latch (IQ,IQN) {", f'      data_in : "{seq["data_in"]}";', f'      enable : "{seq["enable"]}";', "    }"]
    for o in cell.outputs:
        L += output_pin(t, o, cell.functions[o])
    for p in cell.inputs:
        L += input_pin(t, p)
    return L + ["  }"]


# ---------------------------------------------------------------- re-simulation
def constraint_holds(cell, corner, kind, s_con, s_rel, offset, wdir):
    """Re-simulate one constraint value (ns) of a Liberty: True when the cell
    meets the criterion at that offset (the reference delay from the far end
    of the bracket, in the same run).  A value made optimistic (e.g. a setup
    halved) fails here."""
    seq, pulse = cell.seq, kind in pulse_kinds(cell.seq)
    hi = bracket(seq, kind, s_con, s_rel, pulse, GROWS)[1]
    reach = max(hi, abs(offset * 1e-9))
    got = run_trials(cell, seq, corner, kind, [(0, hi, s_con, s_rel, reach), (1, offset * 1e-9, s_con, s_rel, reach)],
                     pulse, os.path.join(wdir, f"recheck_{kind}.sp"))
    (v0, vdd, q_new, mode, t0), (v1, _, _, _, t1) = got
    ok_ref, ref = judge(v0, vdd, q_new, mode, t0, None)
    if not ok_ref:
        raise ch.CharError(f"{cell.name} {kind}: the reference trial fails")
    return judge(v1, vdd, q_new, mode, t1, ref)[0]
