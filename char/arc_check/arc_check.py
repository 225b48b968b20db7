#!/usr/bin/env python3
"""Budrift arc check: one timing arc per cell of a Liberty file re-simulated on the cell's
extracted netlist with a bench of its own, and compared with the value in the file.

    arc_check.py --extract build/extract --out DIR --lib tt=FILE [--lib ss=FILE ...]
                 [--jobs N] [--json F] [--tolerance 0.10]

It shares no code with the characterisers (char/cmos/characterize.py, char/si/libchar.py,
char/si/logic.py and char/si/benchlib.py): its own deck writer and measurement. It reads the Liberty with
the repository's reader (char/cmos/liberty.py, which simulates nothing).

The arc (one per cell with timing; the rule, written down once):
  the first output pin (file order) that has a timing group with a cell_rise or cell_fall
  table; its first such timing group; cell_rise if the group has one, else cell_fall; the
  table point at the middle index of every index (index k = len // 2: the 7x7 CMOS
  tables give slew 0.3294 ns, load 0.0648 pF; the SI si_slew template, 4 slews, gives 0.4 ns).
  The input edge that makes the output rise (cell_rise) or fall comes from the pin's
  function: the other inputs take the first assignment (in binary order, first input
  most significant) under which the related input changes the output. A preset/clear arc
  (the SI latch) first asserts and releases the latch's other control input (its `clear`
  for a preset arc), so the latch starts in the opposite state.

The bench measures what each Liberty's header says its tables are:
  CMOS (budrift_<corner>.lib): delay 50 %-50 % of VDD; input slew 20-80 % of VDD; the input
    edge a tanh S-curve ("tanh input edges" in the file's comment; here an ngspice B source
    v = V0 + (V1 - V0) (1 + tanh((t - tc) / tau)) / 2, tau = slew / (2 atanh 0.6), so that
    20-80 % takes exactly the slew); the load an ideal capacitor of the index value on the
    output; supply ideal VDD.
  SI (budrift_si_<corner>.lib, "Current-mode pins: logic 1 = I" and "bias I" in its comment):
    a current-mode input is driven by an ideal current source 0 <-> I with a linear edge
    whose 20-80 % time is the slew (0-100 % = slew / 0.6); its 50 % is the edge midpoint.
    A current-mode output flows through a 0 V ammeter into one extracted si_inv_f1 input
    (the "next SI input" the Liberty names; that load's own output held at 0.5 V), every
    output of the cell loaded so; the delay ends when that current crosses I / 2. Voltage
    pins (si_vi IN: linear voltage edge, 50 % = VDD / 2 at the midpoint; si_iv OUT: loaded
    by the tapered buffer tbuf_c50f with 50 fF on its output, as the file's header says
    the I-V translator is used) cross VDD / 2. Bias: each DUT has its own extracted si_bias
    fed I (drawn out of VBP), shared with its loads; loads and bias on their own supplies. A
    cascoded slice (a VBPC pin, issue 16) gets an extracted si_cascode_bias instead, I drawn
    out of VBP and out of VBPC.
  Corner: the kit's cornerMOSlv.lib section mos_<corner>, the file's nom_voltage and
  nom_temperature. Every DUT of one Liberty file is one independent circuit in one batched
  ngspice deck (edges aligned in time, so the fine time steps coincide); decks run in
  parallel, one thread each. Initial state: the DC operating point before the edge, i.e.
  the settled state the table describes (an SI slice's output settles for ~10 ns after an
  input change: a bench that moves the input again sooner measures a shorter delay). The
  latch's pre-pulse ends 3 ns before the edge (a longer hold moves its delay < 0.5 %).

Exit 0 when every arc is within --tolerance (relative) of its table value, 1 when one is
not (an arc whose measurement ngspice reports failed has no crossing: it is not). Exit 2,
with one line `arc_check: error: FILE: problem` on stderr and no --json written, when it
cannot judge: an input it cannot read, an ngspice run that fails or leaves a measurement
unreported, an internal error (verify/vcommon.py cli).
"""
import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cmos"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "verify"))
import liberty  # noqa: E402  (the repository's Liberty reader)
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

PROG = "arc_check"
SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
TOLERANCE = 0.10
SLEW_LINEAR = 0.6                       # 20-80 % of a linear edge, as a part of 0-100 %
TANH_SLEW = 2 * math.atanh(0.6)         # 20-80 % of a tanh edge, in units of tau
TANH_HALF_SPAN = 4                      # tanh edge centred 4 tau after its start
# SI bench conditions (char/si/liberty.py docstring: the load the slices are used with)
SI_VOLTAGE_PINS = {"si_vi": {"IN"}, "si_iv": {"OUT"}, "si_tdc_slice": {"STOPN", "D"}, "si_bbpd": {"A", "B", "UP", "DN"}}
SI_LOAD_CELL, SI_BIAS_CELL, SI_CASCODE_BIAS_CELL = "si_inv_f1", "si_bias", "si_cascode_bias"
SI_BIAS_PINS = {"VBP", "VBPC"}          # analog bias inputs of the slices, not logic inputs
SI_LOAD_OUT_V = 0.5
SI_VOUT_LOAD = ("tbuf_c50f", 50e-15)    # a voltage output drives the tapered buffer + 50 fF
SI_PRE_EDGE = 50e-12                    # the latch's pre-pulse release edge (0-100 %)
T_START = {False: 0.1e-9, True: 3.5e-9}     # edge start: CMOS, SI (after the latch pre-pulse)
T_PRE = 0.5e-9                          # SI latch: the other control input released here
T_AFTER = {False: 3e-9, True: 4.5e-9}   # simulated after the edge
TMAX = 10e-12                           # largest time step (5 ps changes no delay by more than 0.3 ps)


class ArcError(vc.VerifyError):
    """A problem with an input or an ngspice run; the message starts with its file."""


@dataclass
class Arc:
    cell: str
    out: str
    related: str
    table: str              # cell_rise | cell_fall
    ttype: str              # combinational | preset | clear
    slew: float             # ns
    load: float             # pF (None for the SI tables: their load is the fixed bench load)
    value: float            # ns, from the Liberty
    inputs: list            # logic inputs (SI: without VBP, VBPC)
    outputs: list
    start: dict             # input -> 0/1 before the edge (the related input flips)
    pre: str = None         # preset/clear arcs: the control input asserted then released first
    si: bool = False
    vdd: float = 0.0
    temp: float = 0.0
    i0: float = 0.0         # SI logic-1 current [A]
    ibias: float = 0.0      # SI bias reference [A]
    sim: float = None       # re-simulated value, ns
    cascode: bool = False   # SI: a cascoded slice (VBPC pin), biased by si_cascode_bias
    own_bias: bool = False  # SI: VBP inout (the cell's own bias diode): I drawn out of it, no si_bias

    @property
    def key(self):
        return (self.cell, self.out, self.related, self.table)

    def label(self):
        at = f"slew {self.slew:g} ns" + ("" if self.load is None else f", load {self.load:g} pF")
        return f"{self.related}->{self.out} {self.table} @ {at}"


# ------------------------------------------------------------------ the Liberty side
def _table(g, templates):
    """(indices, values as a flat row-major list) of a table group; indices from the group
    or from its lu_table_template."""
    src = g if "index_1" in g.complex else templates.get(g.args[0] if g.args else "")
    if src is None:
        raise ArcError(f"table {g.kind} ({','.join(g.args)}) has no index and no template")
    idx = [liberty.floats(src.complex[k][0][0]) for k in ("index_1", "index_2") if k in src.complex]
    vals = [v for row in g.complex["values"][0] for v in liberty.floats(row)]
    if len(vals) != math.prod(len(i) for i in idx):
        raise ArcError(f"table {g.kind}: {len(vals)} values for indices {[len(i) for i in idx]}")
    return idx, vals


def _bool(function, env):
    """Value of a Liberty function (! & | and parentheses) under env {input: 0/1}."""
    toks = re.findall(r"[A-Za-z_]\w*|\S", function)
    py = []
    for t in toks:
        if t in env:
            py.append(str(env[t]))
        elif t in ("!", "&", "|", "(", ")"):
            py.append({"!": " not ", "&": " and ", "|": " or "}.get(t, t))
        else:
            raise ArcError(f"function {function!r}: cannot evaluate {t!r}")
    try:
        return int(bool(eval("".join(py), {"__builtins__": {}})))  # only 0/1, not/and/or, parentheses
    except SyntaxError:
        raise ArcError(f"function {function!r}: not a Boolean expression")


def _start_state(function, inputs, related, rise, states=()):
    """Inputs before the edge: the first side assignment under which `related` changes the
    output whatever the latch's state variables (states: a latch group's IQ, IQN) hold, with
    `related` at the value that gives the output's start level."""
    others = [p for p in inputs if p != related]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        f = {(v, q): _bool(function, {**env, **dict.fromkeys(states, q), related: v})
             for v in (0, 1) for q in (0, 1)}
        f0, f1 = f[(0, 0)], f[(1, 0)]
        if f0 != f1 and all(f[(0, q)] == f0 and f[(1, q)] == f1 for q in (0, 1)):
            env[related] = 0 if (f0 == 0) == rise else 1
            return env
    raise ArcError(f"function {function!r} does not depend on {related}")


def _si_currents(lib):
    text = lib.attrs.get("comment", "")
    m, b = re.search(r"logic 1 = ([\d.]+) uA", text), re.search(r"bias ([\d.]+) uA", text)
    if not m or not b:
        return None
    return float(m.group(1)) * 1e-6, float(b.group(1)) * 1e-6


def _cell_arc(cell, templates, si, vdd, temp, currents):
    pins = cell.find("pin")
    inputs = [p.args[0] for p in pins if p.attrs.get("direction") == "input" and not (si and p.args[0] in SI_BIAS_PINS)]
    outputs = [p.args[0] for p in pins if p.attrs.get("direction") == "output"]
    for pin in pins:
        for tg in pin.find("timing"):
            tabs = tg.find("cell_rise") or tg.find("cell_fall")
            if not tabs:
                continue
            g = tabs[0]
            idx, vals = _table(g, templates)
            mid = [len(i) // 2 for i in idx]
            flat = mid[0] * (len(idx[1]) if len(idx) > 1 else 1) + (mid[1] if len(idx) > 1 else 0)
            rel, ttype = tg.attrs["related_pin"], tg.attrs.get("timing_type", "combinational")
            rise = g.kind == "cell_rise"
            arc = Arc(cell.args[0], pin.args[0], rel, g.kind, ttype, idx[0][mid[0]],
                      idx[1][mid[1]] if len(idx) > 1 else None, vals[flat], inputs, outputs, {}, si=si,
                      vdd=vdd, temp=temp)
            if si:
                arc.i0, arc.ibias = currents
                arc.cascode = any(p.args[0] == "VBPC" for p in pins)
                arc.own_bias = any(p.args[0] == "VBP" and p.attrs.get("direction") == "inout" for p in pins)
            if ttype in ("preset", "clear"):
                latch = cell.one("latch")
                arc.pre = latch.attrs["clear" if ttype == "preset" else "preset"]
                arc.start = {p: 0 for p in inputs}
            elif ttype == "combinational":
                latch = cell.find("latch")
                states = [x.strip() for x in latch[0].args] if latch else []
                arc.start = _start_state(pin.attrs["function"], inputs, rel, rise, states)
            else:
                raise ArcError(f"{cell.args[0]}: timing_type {ttype} is not a delay arc")
            return arc
    return None


def select_arcs(text):
    """The checked arc of every cell with timing in a Liberty text, in file order."""
    lib = liberty.parse(text).one("library")
    templates = {g.args[0]: g for g in lib.find("lu_table_template")}
    currents = _si_currents(lib)
    vdd, temp = float(lib.attrs["nom_voltage"]), float(lib.attrs["nom_temperature"])
    arcs = [_cell_arc(c, templates, currents is not None, vdd, temp, currents) for c in lib.find("cell")]
    return lib.args[0], [a for a in arcs if a]


# ------------------------------------------------------------------ the deck
def subckt_pins(path, cell):
    try:
        with open(path) as f:
            for line in f:
                t = line.split()
                if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
                    return t[2:]
    except OSError as e:
        raise ArcError(f"{path}: {e.strerror}")
    except UnicodeDecodeError:
        raise ArcError(f"{path}: not a text netlist")
    raise ArcError(f"{path}: no .subckt {cell}")


def instance(name, cell, nets, extract):
    path = os.path.abspath(os.path.join(extract, cell, f"{cell}.spice"))
    pins = subckt_pins(path, cell)
    unbound = [p for p in pins if p not in nets]
    if unbound:
        raise ArcError(f"{path}: pins {unbound} of {cell} have no net in the bench")
    return f"X{name} {' '.join(nets[p] for p in pins)} {cell}", path


def linear_pwl(t0, width, v0, v1, pre=None):
    pts = pre or [(0.0, v0)]
    pts = pts + [(t0, v0), (t0 + width, v1)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def cmos_circuit(k, a, extract):
    """Lines of one CMOS DUT and its measurement; returns (lines, files, edge-midpoint time)."""
    n = {p: f"k{k}_{p}" for p in a.inputs + a.outputs}
    n.update(VDD="vdd", VSS="0")
    x, path = instance(f"D{k}", a.cell, n, extract)
    tau = a.slew * 1e-9 / TANH_SLEW
    tc = T_START[False] + TANH_HALF_SPAN * tau
    v0 = a.vdd * a.start[a.related]
    v1 = a.vdd - v0
    L = [f"* {k}: {a.cell} {a.label()}", x,
         f"B{k} {n[a.related]} 0 V = {v0:g} + {v1 - v0:g} * 0.5 * (1 + tanh((time - {tc:.6g}) / {tau:.6g}))",
         f"C{k} {n[a.out]} 0 {a.load:g}p"]
    L += [f"V{k}_{p} {n[p]} 0 {a.vdd * a.start[p]:g}" for p in a.inputs if p != a.related]
    L.append(f".meas tran t{k} when v({n[a.out]})={a.vdd / 2:g} {a.table[5:]}=1 td={T_START[False]:g}")
    return L, {path}, tc


def si_circuit(k, a, extract):
    n = {p: f"k{k}_{p}" for p in a.inputs + a.outputs}
    n.update(VBP=f"k{k}_vbp", VDD="vdd", VSS="0")
    vpins = SI_VOLTAGE_PINS.get(a.cell, set())
    if a.cascode:
        n["VBPC"] = f"k{k}_vbpc"
    x, path = instance(f"D{k}", a.cell, n, extract)
    bias = dict(VBP=n["VBP"], VDD="vddb", VSS="0")
    if a.cascode:
        bias["VBPC"] = n["VBPC"]
    L, files = [f"* {k}: {a.cell} {a.label()}", x, f"IREF{k} {n['VBP']} 0 {a.ibias:g}"], {path}
    if not a.own_bias:
        xb, pb = instance(f"B{k}", SI_CASCODE_BIAS_CELL if a.cascode else SI_BIAS_CELL, bias, extract)
        L.insert(2, xb)
        files.add(pb)
    if a.cascode:
        L.append(f"IREFC{k} {n['VBPC']} 0 {a.ibias:g}")
    edge = a.slew * 1e-9 / SLEW_LINEAR
    for p in a.inputs:
        hi = a.vdd if p in vpins else a.i0
        v0 = hi * a.start[p]
        if p == a.related:
            wave = linear_pwl(T_START[True], edge, v0, hi - v0)
        elif p == a.pre:       # asserted from the operating point, released at T_PRE
            wave = linear_pwl(T_PRE, SI_PRE_EDGE, hi, 0.0)
        else:
            wave = f"{v0:g}"
        L.append(f"V{k}_{p} {n[p]} 0 {wave}" if p in vpins else f"I{k}_{p} 0 {n[p]} {wave}")
    for o in a.outputs:
        if o in vpins:          # the tapered buffer and its capacitor
            cell, cap = SI_VOUT_LOAD
            xl, pl = instance(f"L{k}_{o}", cell, dict(A=n[o], Y=f"{n[o]}_y", VDD="vddl", VSS="0"), extract)
            L += [xl, f"C{k}_{o} {n[o]}_y 0 {cap:g}"]
        else:                   # an ammeter into one si_inv_f1 input, that load's output held
            xl, pl = instance(f"L{k}_{o}", SI_LOAD_CELL, dict(IN=f"{n[o]}_ld", OUT=f"{n[o]}_lo", VBP=n["VBP"],
                                                             VDD="vddl", VSS="0"), extract)
            L += [f"VM{k}_{o} {n[o]} {n[o]}_ld 0", xl, f"VL{k}_{o} {n[o]}_lo 0 {SI_LOAD_OUT_V:g}"]
        files.add(pl)
    probe, level = (f"v({n[a.out]})", a.vdd / 2) if a.out in vpins else (f"i(VM{k}_{a.out})", a.i0 / 2)
    L.append(f".meas tran t{k} when {probe}={level:g} {a.table[5:]}=1 td={T_START[True]:g}")
    return L, files, T_START[True] + edge / 2


def deck(arcs, corner, extract, title):
    """One ngspice deck holding every arc's circuit; returns (text, {k: input 50 % time})."""
    si = arcs[0].si
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    vdd = arcs[0].vdd
    body, files, t_in = [], set(), {}
    for k, a in enumerate(arcs):
        L, f, t_in[k] = (si_circuit if si else cmos_circuit)(k, a, extract)
        body += L
        files |= f
    edge = max((a.slew * 1e-9 / SLEW_LINEAR) if si else 2 * TANH_HALF_SPAN * a.slew * 1e-9 / TANH_SLEW for a in arcs)
    tstop = T_START[si] + edge + T_AFTER[si]
    head = [f"* arc_check: {title} at {corner} (extracted netlists)", f".lib {kit} {SECTION[corner]}",
            f".temp {arcs[0].temp:g}", ".option num_threads=1"]
    head += [f".include {p}" for p in sorted(files)]
    head += [f"VDD vdd 0 {vdd:g}"] + ([f"VDDB vddb 0 {vdd:g}", f"VDDL vddl 0 {vdd:g}"] if si else [])
    return "\n".join(head + body + [f".tran 1p {tstop:.6g} 0 {TMAX:g}", ".end"]) + "\n", t_in


def run_deck(workdir, name, text):
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(workdir, ".spiceinit"))
    with open(os.path.join(workdir, name + ".sp"), "w") as f:
        f.write(text)
    t0 = time.process_time()
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"), timeout=900)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        why = next((ln.strip() for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)), "")
        raise ArcError(f"{workdir}/{name}.sp: ngspice exit {p.returncode} ({why})")
    vals = {}
    for m in re.finditer(r"^\s*t(\d+)\s*=\s*(\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ArcError(f"{workdir}/{name}.log: unparsed measurement line '{m.group(0).strip()}'")
    # ngspice's own word that a measurement found no crossing (`.meas tran tK ... failed!`)
    failed = set(re.findall(r"^\s*\.meas\s+tran\s+t(\d+)\b.*\bfailed!", log, re.M | re.I))
    return vals, failed


def cpu_of_children():
    r = os.times()
    return r.children_user + r.children_system


def simulate(jobs, extract, out, njobs):
    """jobs: [(corner, title, arcs)]. Fills every arc's .sim (ns; None: no crossing)."""
    def one(job):
        corner, title, arcs = job
        text, t_in = deck(arcs, corner, extract, title)
        work = os.path.join(out, f"{title}_{corner}")
        vals, failed = run_deck(work, "arcs", text)
        for k, a in enumerate(arcs):
            if str(k) in vals:
                a.sim = (vals[str(k)] - t_in[k]) * 1e9
            elif str(k) in failed:
                a.sim = None
            else:               # no value and no failure: the run cannot be judged
                raise ArcError(f"{work}/arcs.log: ngspice reported nothing for measurement t{k} ({a.cell})")
    with ThreadPoolExecutor(njobs) as ex:
        list(ex.map(one, jobs))


def off(a):
    """Relative difference of the re-simulated value from the table value (None: no crossing)."""
    return None if a.sim is None else (a.sim - a.value) / abs(a.value)


def failures(arcs, tolerance=TOLERANCE):
    return [a for a in arcs if off(a) is None or abs(off(a)) > tolerance]


def report(arcs, corner, tolerance=TOLERANCE):
    lines = []
    for a in arcs:
        d = off(a)
        verdict = "ok" if d is not None and abs(d) <= tolerance else "FAIL"
        sim = "no crossing" if a.sim is None else f"{a.sim:.4f}"
        lines.append(f"{corner:3s} {a.cell:12s} {a.label():48s} table {a.value:.4f} sim {sim} ns"
                     f"{'' if d is None else f' {100 * d:+.1f} %'} {verdict}")
    return lines


# ------------------------------------------------------------------ command line
def load(spec):
    corner, _, path = spec.partition("=")
    if corner not in SECTION or not path:
        raise ArcError(f"{spec}: give --lib CORNER=FILE with CORNER one of " + ", ".join(SECTION))
    try:
        with open(path) as f:
            name, arcs = select_arcs(f.read())
    except Exception as e:          # whatever a damaged file trips in the reader: name the file
        raise ArcError(f"{path}: {type(e).__name__}: {e}")
    if not name.endswith("_" + corner):
        raise ArcError(f"{path}: library {name} is not a {corner} library")
    if not arcs:
        raise ArcError(f"{path}: no cell with a timing arc")
    return corner, name, arcs


def run(a):
    if not os.environ.get("PDK_ROOT"):
        raise ArcError("PDK_ROOT: not set")
    jobs = [load(s) for s in a.lib]
    t0, c0 = time.time(), cpu_of_children()
    simulate(jobs, a.extract, a.out, a.jobs)
    bad = []
    for corner, name, arcs in jobs:
        print("\n".join(report(arcs, corner, a.tolerance)))
        bad += failures(arcs, a.tolerance)
    print(f"{PROG}: {sum(len(j[2]) for j in jobs)} arcs in {len(jobs)} decks, {time.time() - t0:.1f} s wall, "
          f"{cpu_of_children() - c0:.1f} s ngspice CPU, beyond {100 * a.tolerance:g} %: {len(bad)}")
    if a.json:
        text = json.dumps([dict(asdict(x), corner=c) for c, _, arcs in jobs for x in arcs], indent=1)
        tmp = f"{a.json}.tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, a.json)
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--extract", required=True, help="folder of NAME/NAME.spice")
    ap.add_argument("--out", required=True, help="work folder for the decks and logs")
    ap.add_argument("--lib", action="append", required=True, help="CORNER=FILE (repeat)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--tolerance", type=float, default=TOLERANCE)
    ap.add_argument("--json", help="write every arc and its result here")
    a = ap.parse_args()
    return vc.cli(PROG, a.out, run, a)


if __name__ == "__main__":
    sys.exit(main())
