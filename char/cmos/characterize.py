#!/usr/bin/env python3
"""Budrift CMOS row-cell characterization: SPICE netlist -> Liberty (NLDM).

    characterize.py CELL.json [CELL.json ...] --corners tt,ss,ff
                    --out-dir build/char_cmos [--jobs N] [--grid 7x7]
                    [--netlist CELL=path.spice]

CELL.json describes one cell:
    {"cell": "inv_x1",
     "netlist": "build/extract/inv_x1/inv_x1.spice",   (optional; $VARS expanded,
                                                          relative to the json)
     "area": 2.4192,
     "pins": {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
     "functions": {"Y": "!A"}}
Pin directions: input, output, power, ground (also nwell -> tied to power,
pwell/substrate -> tied to ground).  The netlist's .subckt is bound by pin
NAME, so any pin order works; every .subckt pin must be described.

One Liberty file per corner, budrift_<corner>.lib in --out-dir/lib, written
atomically.  Decks and ngspice logs go to --out-dir/work/<corner>/<cell>/.
Conventions are the kit's (sg13g2_stdcell_*.lib header): delay thresholds 50 %,
slew 20-80 % with slew_derate_from_library 1, the index values of the kit's
sg13g2_inv_1 tables; time ns, capacitance pF, leakage pW, energy pJ.

Exit 0 when every corner's Liberty is written. Exit 2, one line on stderr and no Liberty
written, on an input it cannot read (a cell description, a netlist), an ngspice run that
fails or an internal error (verify/vcommon.py cli).
"""
import argparse
import concurrent.futures as cf
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "verify"))
import boolfn    # noqa: E402
import liberty   # noqa: E402
import vcommon as vc  # noqa: E402  (the checkers' exit policy)
# sequential.py imports this module by name: run as a script, it must find
# this very module (one CharError, one set of benches), not a second copy
sys.modules.setdefault("characterize", sys.modules[__name__])
import sequential  # noqa: E402  (flip-flops and latches; uses this module's benches)

CORNERS = {
    # name: (cornerMOSlv.lib section, VDD [V], temperature [C], process)
    "tt": ("mos_tt", 1.20, 25.0, 1.0),
    "ss": ("mos_ss", 1.08, 125.0, 1.0),
    "ff": ("mos_ff", 1.32, -40.0, 1.0),
}
# kit conventions (header of sg13g2_stdcell_typ_1p20V_25C.lib)
TH_DELAY = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
SLEW_DERATE = 1.0
SETTLE_TOL = 0.01           # output within 1 % of the rail at window end
MAX_RETRIES = 3
TANH_SPAN = 4                # tanh edge spans +-4 tau (tanh(4) = 0.9993)
EDGE_SEGMENTS = 20 * TANH_SPAN  # PWL segments of one tanh input edge

KIT_LIB_REL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_NGSPICE_REL = "ihp-sg13g2/libs.tech/ngspice"


class CharError(vc.VerifyError):
    """A bad input or a failed ngspice run; the message names the file (exit 2)."""


def pdk_root():
    r = os.environ.get("PDK_ROOT")
    if not r or not os.path.isdir(os.path.join(r, "ihp-sg13g2")):
        raise CharError("PDK_ROOT is not set or holds no ihp-sg13g2")
    return r


# ---------------------------------------------------------------- indices
def kit_indices():
    """index_1 (input slew, ns) and index_2 (load, pF) of the kit's
    sg13g2_inv_1 cell_rise table."""
    with open(os.path.join(pdk_root(), KIT_LIB_REL)) as f:
        text = f.read()
    cell = liberty.parse(liberty.cell_block(text, "sg13g2_inv_1")).one("cell")
    tabs = liberty.timing_tables(cell)
    i1, i2, _ = tabs[("Y", "A", "cell_rise")]
    return i1, i2


def kit_constraint_indices():
    """index_1 of the kit's CONSTRAINT_4x4 template (constraint tables of the
    sequential cells: constrained and related pin slew, ns)."""
    with open(os.path.join(pdk_root(), KIT_LIB_REL)) as f:
        text = f.read()
    m = re.search(r"lu_table_template\s*\(\s*CONSTRAINT_4x4\s*\)\s*\{[^}]*?index_1\s*\(\s*\"([^\"]*)\"", text)
    if not m:
        raise CharError("kit Liberty has no CONSTRAINT_4x4 template")
    return liberty.floats(m.group(1))


def pick(values, n):
    if n >= len(values):
        return list(values)
    if n == 1:
        return [values[0]]
    return [values[round(k * (len(values) - 1) / (n - 1))] for k in range(n)]


# ---------------------------------------------------------------- netlists
def read_subckts(path):
    """{name_lower: (name, [pins], [body lines])} with '+' continuations joined."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except UnicodeDecodeError:
        raise CharError(f"{path}: not a text netlist")
    lines = []
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    subs, cur = {}, None
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) < 2:
                raise CharError(f"{path}: .subckt without a name")
            pins = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], pins, [])
            subs[tok[1].lower()] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            cur[2].append(s)
    return subs


def subckt_text(path, name):
    subs = read_subckts(path)
    if name.lower() not in subs:
        raise CharError(f"{path}: no .subckt {name}")
    done, order = set(), []

    def visit(n):
        if n in done:
            return
        done.add(n)
        _, _, body = subs[n]
        for ln in body:
            if ln[0] in "xX":
                toks = [t for t in ln.split() if "=" not in t]
                if len(toks) >= 2 and toks[-1].lower() in subs:
                    visit(toks[-1].lower())
        order.append(n)
    visit(name.lower())
    text = []
    for n in order:
        nm, pins, body = subs[n]
        text.append(f".subckt {nm} {' '.join(pins)}")
        text += body
        text.append(".ends")
    # devices (X/M lines): a netlist of capacitors only (fill, tap) cannot
    # leak; its .op "leakage" would be ngspice's gmin on the floating nodes
    n_dev = sum(1 for ln in subs[name.lower()][2] if ln[0] in "xXmM")
    return "\n".join(text), subs[name.lower()][1], n_dev


# ---------------------------------------------------------------- cells
def read_desc(path, need=("cell", "area", "pins")):
    """A cell description (JSON object) holding the keys `need`; CharError naming the file
    for one that is no JSON object or lacks one."""
    try:
        with open(path) as f:
            d = json.load(f)
    except ValueError as e:             # not JSON, or not text
        raise CharError(f"{path}: not a cell description ({type(e).__name__}: {e})")
    if not isinstance(d, dict):
        raise CharError(f"{path}: not a cell description (a JSON {type(d).__name__})")
    miss = [k for k in need if k not in d]
    if miss:
        raise CharError(f"{path}: cell description without {', '.join(miss)}")
    return d


class Cell:
    def __init__(self, desc_path, netlist_override=None):
        d = read_desc(desc_path)
        self.name = d["cell"]
        self.area = float(d["area"])
        self.pins = d["pins"]
        # extra simple Liberty attributes (footprint, dont_use, is_filler_cell, ...)
        self.lib_attrs = d.get("lib_attrs", {})
        base = os.path.dirname(os.path.abspath(desc_path))
        nl = netlist_override or d.get("netlist")
        if not nl:
            raise CharError(f"{desc_path}: no netlist given")
        nl = os.path.expandvars(nl)
        self.netlist = nl if os.path.isabs(nl) else os.path.join(base, nl)
        ok = {"input", "output", "power", "ground", "nwell", "pwell", "substrate"}
        for p, kind in self.pins.items():
            if kind not in ok:
                raise CharError(f"{self.name}: pin {p} has unknown direction {kind!r}")
        self.inputs = [p for p, k in self.pins.items() if k == "input"]
        self.outputs = [p for p, k in self.pins.items() if k == "output"]
        pw = [p for p, k in self.pins.items() if k == "power"]
        gn = [p for p, k in self.pins.items() if k == "ground"]
        if len(pw) != 1 or len(gn) != 1:
            raise CharError(f"{self.name}: need exactly one power and one ground pin")
        self.power, self.ground = pw[0], gn[0]
        self.functions = {}
        # flip-flop / latch: outputs are the stored state (IQ/IQN), see sequential.py
        self.seq = sequential.check_desc(self, d["sequential"]) if "sequential" in d else None
        for o in (self.outputs if not self.seq else []):
            if o not in d.get("functions", {}):
                raise CharError(f"{self.name}: output {o} has no function")
            try:
                ast, names = boolfn.parse(d["functions"][o])
            except boolfn.FnError as e:
                raise CharError(f"{desc_path}: output {o}: {e}")
            bad = [n for n in names if n not in self.inputs]
            if bad:
                raise CharError(f"{self.name}: function of {o} uses non-input {bad}")
            self.functions[o] = (d["functions"][o], ast, names)
        if self.seq:
            self.functions = {o: d.get("functions", {}).get(o, sequential.state_node(self.seq, o))
                              for o in self.outputs}
        self.subckt, sub_pins, self.n_devices = subckt_text(self.netlist, self.name)
        # bind by name (case-insensitive like SPICE)
        desc_l = {p.lower(): p for p in self.pins}
        missing = [p for p in sub_pins if p.lower() not in desc_l]
        extra = [p for p in self.pins if p.lower() not in {q.lower() for q in sub_pins}]
        if missing or extra:
            raise CharError(f"{self.name}: .subckt pins {sub_pins} vs description "
                            f"{list(self.pins)} (unbound {missing}, absent {extra})")
        self.sub_pins = [desc_l[p.lower()] for p in sub_pins]

    @property
    def kind(self):
        if self.seq:
            return "sequential"
        if not self.outputs and not self.inputs:
            return "physical"       # fill, decap, tap
        if not self.inputs:
            return "tie"
        return "logic"

    def arcs(self):
        """[(in, out, side_env, sense)] -- one per sense per (in, out)."""
        arcs = []
        for o, (_, ast, names) in self.functions.items():
            for p in names:
                seen = {}
                for env, sense in boolfn.sensitizations(ast, p, names):
                    seen.setdefault(sense, env)
                for sense, env in seen.items():
                    # inputs outside the function: hold at 0
                    full = {q: 0 for q in self.inputs if q != p}
                    full.update(env)
                    arcs.append((p, o, full, sense, len(seen) > 1))
        return arcs


def node(p):
    return "n_" + p.lower()


def instance_line(cell):
    conn = []
    for p in cell.sub_pins:
        k = cell.pins[p]
        if k in ("power", "nwell"):
            conn.append(node(cell.power))
        elif k in ("ground", "pwell", "substrate"):
            conn.append(node(cell.ground))
        else:
            conn.append(node(p))
    return f"xdut {' '.join(conn)} {cell.name}"


def header(cell, corner, title):
    sec, vdd, temp, _ = CORNERS[corner]
    lib = os.path.join(pdk_root(), KIT_NGSPICE_REL, "models", "cornerMOSlv.lib")
    return "\n".join([
        f"* {title}",
        f".lib {lib} {sec}",
        f".temp {temp:g}",
        ".option reltol=1e-4",
        # time step by truncation error: the default charge tolerance 1e-14 C
        # is 10x the charge of a 1 fF node at 1.2 V, so the error control never
        # acted and only the maximum step resolved the output edges
        ".option chgtol=1e-18 trtol=0.5",
        # one thread per ngspice: we run nproc decks in parallel, and ngspice's
        # own OpenMP model loop spin-waits; oversubscribed it slows 100x
        ".option num_threads=1",
        cell.subckt,
        f"vsup_vdd {node(cell.power)} 0 {vdd:g}",
        f"vsup_vss {node(cell.ground)} 0 0",
        instance_line(cell),
    ])


# ---------------------------------------------------------------- decks
# One ngspice process runs many points: the netlist is read once (loading the
# kit's cornerMOSlv.lib costs ~0.13 s, as much as a short transient), then a
# .control block runs every point in turn: `alter` the input edge and the
# load, `tran`/`op`, `meas`, `destroy all`.  Each analysis starts afresh from
# its own operating point, so a point gives the same numbers alone or in a
# batch (tests/test_char_cmos.py checks it).
POINT_MARK = "@@point"


def input_span(slew, waveform):
    """Duration [s] of one input edge whose 20-80 % time is slew [ns]."""
    s = slew * SLEW_DERATE * 1e-9
    if waveform == "ramp":
        return s / (SLEW_HI - SLEW_LO)
    return 2 * TANH_SPAN * s / (2 * math.atanh(SLEW_HI - SLEW_LO))


def input_edge(ts, slew, vdd, rising, waveform):
    """PWL points of one input edge starting at ts.  'ramp': linear 0-100 %.
    'tanh': v = vdd/2 (1 + tanh((t - tc)/tau)), the S-shape of a real driver
    with tails; tau set so that 20-80 % takes exactly `slew`; spans
    +-TANH_SPAN tau (the 0.01 % residue at the ends is snapped to the rail)."""
    span = input_span(slew, waveform)
    if waveform == "ramp":
        v = [(0.0, 0.0), (span, 1.0)]
    else:
        n = EDGE_SEGMENTS
        v = []
        for k in range(n + 1):
            x = -TANH_SPAN + 2.0 * TANH_SPAN * k / n
            f = 0.5 * (1 + math.tanh(x))
            f = 0.0 if k == 0 else 1.0 if k == n else f
            v.append((span * k / n, f))
    return [f"{ts + t:.6g} {vdd * (f if rising else 1 - f):.6g}" for t, f in v]


def input_pulse(t0, t1, slew, vdd, waveform):
    """PWL text of the bench input: low, rising edge at t0, falling edge at t1."""
    pts = ["0 0"] + input_edge(t0, slew, vdd, True, waveform) \
        + input_edge(t1, slew, vdd, False, waveform)
    return " ".join(pts)


def edge_meas(e, pin, out, ts, din, dout, T, vdd, tr, slew):
    """meas commands (.control) of one input edge starting at ts (window T):
    delay, output transition, supply charges and input charge.  Shared by the
    Liberty benches and compare_kit.py, so both measure the same way."""
    vi, vo = f"v({node(pin)})", f"v({node(out)})"
    vh = TH_DELAY * vdd
    a, b = (SLEW_LO * vdd, SLEW_HI * vdd) if dout == "rise" else (SLEW_HI * vdd, SLEW_LO * vdd)
    # input charge while the input moves between the slew thresholds (20 % .. 80 %:
    # exactly tc -+ slew/2 for both waveforms); pin capacitance = this charge / 0.6 VDD
    tc, hs = ts + tr / 2, slew * SLEW_DERATE * 1e-9 / 2
    return [f"meas tran dly{e} trig {vi} val={vh:g} td={ts:.6g} {din}=1 "
            f"targ {vo} val={vh:g} td={ts:.6g} {dout}=1",
            f"meas tran tr{e} trig {vo} val={a:g} td={ts:.6g} {dout}=1 "
            f"targ {vo} val={b:g} td={ts:.6g} {dout}=1",
            f"meas tran qdd{e} integ i(vsup_vdd) from={ts:.6g} to={ts + T:.6g}",
            f"meas tran qss{e} integ i(vsup_vss) from={ts:.6g} to={ts + T:.6g}",
            f"meas tran qin{e} integ i(vsig_{pin.lower()}) from={tc - hs:.6g} to={tc + hs:.6g}"]


def max_step(slew, waveform):
    """Transient maximum step [s]: 1/EDGE_SEGMENTS of the input edge (one PWL
    segment of a tanh edge), at least 10 ps.  The input edge is resolved by
    its PWL corners (ngspice puts a time point on each and restarts with a
    small step), the output edges by the truncation error control
    (chgtol/trtol in header); this bound keeps the integrals of the supply
    currents accurate and lets the flat parts of the window go fast."""
    return max(10e-12, input_span(slew, waveform) / EDGE_SEGMENTS)


def pulse_times(slew, window, waveform):
    """Times of one bench run: input rises at t0, falls at t1 = t0 + window,
    the run ends one window later."""
    t0 = 0.2e-9
    return dict(t0=t0, t1=t0 + window, tend=t0 + 2 * window, T=window,
                tr=input_span(slew, waveform))


def load_cap(out, load):
    """Name and value text of the load capacitor [pF] on output out."""
    return f"cload_{out.lower()}", f"{load:.6g}p"


def pulse_run(pin, out, slew, load, tm, vdd, waveform):
    """Commands that set one point's input edge and load and run it."""
    pwl = input_pulse(tm["t0"], tm["t1"], slew, vdd, waveform)
    cname, cval = load_cap(out, load)
    return [f"alter @vsig_{pin.lower()}[pwl] = [ {pwl} ]",
            f"alter {cname} = {cval}",
            f"tran 1p {tm['tend']:.6g} 0 {max_step(slew, waveform):.6g}"]


def pulse_netlist(cell, corner, title, pin, side, out, slew, load, tm, waveform):
    """Bench netlist: DUT, supplies, side inputs at their levels, the switching
    input as a PWL source and the load capacitor on out, both at the values
    of a first point (every point alters them)."""
    _, vdd, _, _ = CORNERS[corner]
    L = [header(cell, corner, title)]
    for q in cell.inputs:
        if q == pin:
            pwl = input_pulse(tm["t0"], tm["t1"], slew, vdd, waveform)
            L.append(f"vsig_{q.lower()} {node(q)} 0 PWL({pwl})")
        else:
            L.append(f"vsig_{q.lower()} {node(q)} 0 {vdd * side.get(q, 0):g}")
    cname, cval = load_cap(out, load)
    L.append(f"{cname} {node(out)} 0 {cval}")
    return "\n".join(L)


def batch_deck(netlist, points):
    """netlist + a .control block running each point [(run commands, meas
    commands)] in turn; a marker line before each point's results."""
    L = [netlist, ".control"]
    for k, (run, meas) in enumerate(points):
        L += run + [f"echo {POINT_MARK} {k}"] + meas + ["destroy all"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def arc_point(arc, vdd, slew, load, window, waveform):
    """(run, meas) commands and the numbers to read them back, of one
    (slew, load) point: the input rises at t0 and falls at t1."""
    pin, out, _, sense, _ = arc
    tm = pulse_times(slew, window, waveform)
    out_r1 = sense == "positive"            # edge 1: input rises
    run = pulse_run(pin, out, slew, load, tm, vdd, waveform)
    vo = f"v({node(out)})"
    d1o, d2o = ("rise", "fall") if out_r1 else ("fall", "rise")
    meas = []
    for e, (ts, din, dout) in enumerate(((tm["t0"], "rise", d1o), (tm["t1"], "fall", d2o)), 1):
        meas += edge_meas(e, pin, out, ts, din, dout, tm["T"], vdd, tm["tr"], slew)
    for k, t in (("a", tm["t0"] * 0.9), ("b", tm["t1"] - tm["T"] * 0.01),
                 ("c", tm["tend"] - tm["T"] * 0.01)):
        meas.append(f"meas tran idd_{k} find i(vsup_vdd) at={t:.6g}")
        meas.append(f"meas tran iss_{k} find i(vsup_vss) at={t:.6g}")
        meas.append(f"meas tran vo_{k} find {vo} at={t:.6g}")
    info = dict(T=tm["T"], vdd=vdd, out_r1=out_r1, load=load * 1e-12)
    return (run, meas), info


def arc_deck(cell, corner, arc, points, waveform):
    """Deck of one arc running points [(slew, load, window)]; returns the deck
    text and the read-back numbers of every point."""
    pin, out, side, sense, _ = arc
    _, vdd, _, _ = CORNERS[corner]
    runs, infos = [], []
    for slew, load, window in points:
        cmds, info = arc_point(arc, vdd, slew, load, window, waveform)
        runs.append(cmds)
        infos.append(info)
    s0, l0, w0 = points[0]
    title = (f"{cell.name} {pin}->{out} {sense} {corner} {len(points)} (slew, load) "
             f"points ({waveform})")
    net = pulse_netlist(cell, corner, title, pin, side, out, s0, l0,
                        pulse_times(s0, w0, waveform), waveform)
    return batch_deck(net, runs), infos


def leak_deck(cell, corner, states):
    """Deck of the total static power at .op, one point per input state."""
    _, vdd, _, _ = CORNERS[corner]
    L = [header(cell, corner, f"{cell.name} leakage {corner}")]
    for q in cell.inputs:
        L.append(f"vsig_{q.lower()} {node(q)} 0 0")
    srcs = ["vsup_vdd"] + [f"vsig_{q.lower()}" for q in cell.inputs]
    expr = " + ".join(f"v({node(cell.power) if s == 'vsup_vdd' else node(s[5:])})*i({s})"
                      for s in srcs)
    points = []
    for st in states:
        run = [f"alter vsig_{q.lower()} = {vdd * st[q]:g}" for q in cell.inputs] + ["op"]
        points.append((run, [f"let pleak = -({expr})", "print pleak"]))
    return batch_deck("\n".join(L), points)


# ---------------------------------------------------------------- ngspice
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
# a meas that finds no crossing prints this and "meas ... NAME ... failed!"
_MEAS_ERROR = re.compile(r"^\s*error: measure\s", re.I)


def parse_values(log):
    """{name: value} of the printed `name = value` lines; a failed meas -> None."""
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*" + _NUM, log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^\s*(\w+)\s*=\s*failed", log, re.M | re.I):
        vals[m.group(1).lower()] = None
    for m in re.finditer(r"^\s*\.?meas\s+\w+\s+(\w+)\s.*failed!\s*$", log, re.M | re.I):
        vals[m.group(1).lower()] = None
    return vals


def run_ngspice(deck_path, meas_may_fail=False):
    """Run one deck; its printed values and log.  Any error line stops the run,
    except a failed meas when meas_may_fail (the caller checks the values)."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)],
                       cwd=os.path.dirname(deck_path), env=env,
                       capture_output=True, text=True, timeout=3600)
    log = p.stdout + p.stderr
    with open(deck_path[:-3] + ".log", "w") as f:
        f.write(log)
    errors = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)
              and not (meas_may_fail and _MEAS_ERROR.match(ln))]
    if p.returncode != 0 or errors:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise CharError(f"ngspice failed on {deck_path} (rc {p.returncode}):\n{tail}")
    return parse_values(log), log


def run_batch(path, deck, n_points):
    """Write and run a batch deck; [{name: value}] per point."""
    with open(path, "w") as f:
        f.write(deck)
    _, log = run_ngspice(path, meas_may_fail=True)
    return batch_values(log, n_points, path)


def batch_values(log, n_points, path):
    """[{name: value}] per point of a batch deck's ngspice log (path: the deck, for the error)."""
    parts = re.split(r"^%s (\d+)\s*$" % POINT_MARK, log, flags=re.M)
    got = {int(k): parse_values(text) for k, text in zip(parts[1::2], parts[2::2])}
    if sorted(got) != list(range(n_points)):
        raise CharError(f"{path}: ngspice ran {len(got)} of {n_points} points")
    return [got[k] for k in range(n_points)]


# ---------------------------------------------------------------- jobs
class Progress:
    def __init__(self, total, quiet=False):
        self.total, self.done, self.t0 = total, 0, time.time()
        self.lock, self.quiet = threading.Lock(), quiet

    def tick(self, what):
        with self.lock:
            self.done += 1
            step = max(1, self.total // 50)      # about 50 lines per run
            if not self.quiet and (self.done % step == 0 or self.done == self.total):
                el = time.time() - self.t0
                print(f"[{self.done:4d}/{self.total}] {el:6.1f}s {what}", flush=True)


ARC_VALUES = ["dly1", "dly2", "tr1", "tr2", "qdd1", "qdd2", "qss1", "qss2",
              "qin1", "qin2", "vo_b", "vo_c", "idd_a", "idd_b", "idd_c",
              "iss_a", "iss_b", "iss_c"]


def settled(v, info):
    """Every value measured and the output within SETTLE_TOL of its rail at the
    end of both windows."""
    vdd = info["vdd"]
    exp_b = vdd if info["out_r1"] else 0.0
    return (all(v.get(k) is not None for k in ARC_VALUES)
            and abs(v["vo_b"] - exp_b) < SETTLE_TOL * vdd
            and abs(v["vo_c"] - (vdd - exp_b)) < SETTLE_TOL * vdd)


def arc_result(v, info):
    """Liberty numbers of one settled point."""
    T, C, vdd = info["T"], info["load"], info["vdd"]
    res = {}
    # edge 1 is the input rising, edge 2 the input falling
    for e, ia, ib in ((1, "a", "b"), (2, "b", "c")):
        orise = info["out_r1"] if e == 1 else not info["out_r1"]
        key = "rise" if orise else "fall"
        qdd = -v[f"qdd{e}"]                    # charge delivered by VDD
        qss = v[f"qss{e}"]                     # charge sunk by VSS
        i_static = 0.5 * (-(v[f"idd_{ia}"] + v[f"idd_{ib}"]) / 2 + (v[f"iss_{ia}"] + v[f"iss_{ib}"]) / 2)
        e_int = 0.5 * vdd * (qdd + qss) - 0.5 * C * vdd * vdd - vdd * i_static * T
        res[f"cell_{key}"] = v[f"dly{e}"] * 1e9
        res[f"{key}_transition"] = v[f"tr{e}"] * 1e9 / SLEW_DERATE
        res[f"{key}_power"] = e_int * 1e12                    # pJ
        res["cin_rise" if e == 1 else "cin_fall"] = \
            abs(v[f"qin{e}"]) / ((SLEW_HI - SLEW_LO) * vdd) * 1e12                # pF
    return res


def first_window(slew, load, waveform):
    """Window [s] per input edge: the edge, twice its length (at least 2 ns)
    for the output to follow, 30 ns/pF of load, 1 ns margin."""
    tr_full = input_span(slew, waveform)
    return tr_full + max(2e-9, 2 * tr_full) + 30e-3 * load * 1e-6 + 1e-9


def measure_arc(cell, corner, arc, points, wdir, tag, waveform):
    """Liberty numbers of one arc at points {key: (slew, load, window)}, one
    ngspice run for all; a point that does not settle (or whose meas fails)
    runs again with its window doubled, up to MAX_RETRIES times."""
    todo, res = dict(points), {}
    for attempt in range(MAX_RETRIES + 1):
        keys = list(todo)
        deck, infos = arc_deck(cell, corner, arc, [todo[k] for k in keys], waveform)
        path = os.path.join(wdir, tag + (f"_retry{attempt}" if attempt else "") + ".sp")
        for k, v, info in zip(keys, run_batch(path, deck, len(keys)), infos):
            if settled(v, info):
                res[k] = arc_result(v, info)
                del todo[k]
        if not todo:
            return res
        todo = {k: (s, ld, w * 2) for k, (s, ld, w) in todo.items()}
    raise CharError(f"{path}: {len(todo)} point(s) did not settle / measurement failed "
                    f"after {MAX_RETRIES} retries: {sorted(todo)}")


def leakages(cell, corner, states, wdir, tag):
    """Static power [pW] per input state ({pin: 0/1}), one ngspice run."""
    path = os.path.join(wdir, f"{tag}.sp")
    vals = run_batch(path, leak_deck(cell, corner, states), len(states))
    if any(v.get("pleak") is None for v in vals):
        raise CharError(f"{path}: no leakage value")
    return [v["pleak"] * 1e12 for v in vals]


def leak_task(cell, corner, wdir):
    """{("leak", corner, cell, bits): pW} of every input state."""
    if cell.kind == "physical" and not cell.n_devices:
        return {}                       # see subckt_text: capacitors cannot leak
    bits = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    states = [dict(zip(cell.inputs, b)) for b in bits]
    vals = leakages(cell, corner, states, wdir, "leak")
    return {("leak", corner, cell.name, b): v for b, v in zip(bits, vals)}


def arc_task(cell, corner, ai, arc, slews, loads, wdir, waveform):
    """{("tran", corner, cell, arc index, slew index, load index): numbers}."""
    points = {(si, li): (s, ld, first_window(s, ld, waveform))
              for si, s in enumerate(slews) for li, ld in enumerate(loads)}
    tag = f"arc{ai}_{arc[0]}_{arc[1]}_{arc[3][:3]}"
    res = measure_arc(cell, corner, arc, points, wdir, tag, waveform)
    return {("tran", corner, cell.name, ai, si, li): r for (si, li), r in res.items()}


def deck_dir(wdir):
    """Create a directory for decks, with the kit's .spiceinit beside them."""
    os.makedirs(wdir, exist_ok=True)
    shutil.copy(os.path.join(pdk_root(), KIT_NGSPICE_REL, ".spiceinit"),
                os.path.join(wdir, ".spiceinit"))
    return wdir


def run_tasks(tasks, jobs, quiet):
    """Run [(label, fn, args)] on a thread pool (each runs ngspice); the union
    of their result dicts."""
    prog = Progress(len(tasks), quiet)
    results = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(fn, *args): label for label, fn, args in tasks}
        try:
            for fu in cf.as_completed(futs):
                results.update(fu.result())
                prog.tick(futs[fu])
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return results


def characterize(cells, corners, out_dir, jobs, grid, quiet=False,
                 waveform="tanh", seq_grid=4, lib_name="budrift", seq_dgrid=(7, 7)):
    i1_all, i2_all = kit_indices()
    slews, loads = pick(i1_all, grid[0]), pick(i2_all, grid[1])
    # sequential cells: constraint slews from the kit's 4, delay tables on their own grid
    sgrid = (pick(i1_all, seq_dgrid[0]), pick(i2_all, seq_dgrid[1]), pick(kit_constraint_indices(), seq_grid))
    tasks = []
    for corner in corners:
        for cell in cells:
            wdir = deck_dir(os.path.join(out_dir, "work", corner, cell.name))
            if cell.seq:        # checked before any table is measured
                sequential.check(cell, corner, wdir, slews[0])
                tasks += sequential.tasks(cell, corner, wdir, *sgrid)
                continue
            # one run folder per task: a cell's tasks run in parallel
            tasks.append((f"{corner} {cell.name} leakage", leak_task,
                          (cell, corner, deck_dir(os.path.join(wdir, "leak")))))
            if cell.kind != "logic":
                continue
            for ai, arc in enumerate(cell.arcs()):
                tasks.append((f"{corner} {cell.name} {arc[0]}->{arc[1]} {arc[3]}", arc_task,
                              (cell, corner, ai, arc, slews, loads, deck_dir(os.path.join(wdir, f"arc{ai}")),
                               waveform)))
    results = run_tasks(tasks, jobs, quiet)
    global WAVEFORM_NOTE
    WAVEFORM_NOTE = f"{waveform} input edges"
    texts = {}
    for corner in corners:          # build and check every file before writing any
        texts[corner] = write_liberty(cells, corner, slews, loads, results, sgrid, lib_name)
        liberty.parse(texts[corner])
    written = []
    for corner in corners:
        path = os.path.join(out_dir, "lib", f"{lib_name}_{corner}.lib")
        atomic_write(path, texts[corner])
        written.append(path)
    return written


def atomic_write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)),
                               prefix="." + os.path.basename(path) + ".")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.chmod(tmp, 0o644)                # mkstemp makes 0600
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


# ---------------------------------------------------------------- Liberty
def fl(x):
    return f"{x:.6g}"


WAVEFORM_NOTE = ""


def write_liberty(cells, corner, slews, loads, R, sgrid=None, lib_name="budrift"):
    sec, vdd, temp, proc = CORNERS[corner]
    ns, nl = len(slews), len(loads)
    tmpl, ptmpl = f"delay_{ns}x{nl}", f"energy_{ns}x{nl}"
    i1 = ", ".join(fl(s) for s in slews)
    i2 = ", ".join(fl(c) for c in loads)
    o = []
    w = o.append
    w(f"library ({lib_name}_{corner}) {{")
    w(f'  comment : "Budrift CMOS row cells, ngspice {sec} {vdd:g} V {temp:g} C, '
      f'{WAVEFORM_NOTE}";')
    w("  delay_model : table_lookup;")
    w("  capacitive_load_unit (1,pf);")
    w('  current_unit : "1uA";')
    w('  leakage_power_unit : "1pW";')
    w('  pulling_resistance_unit : "1kohm";')
    w('  time_unit : "1ns";')
    w('  voltage_unit : "1V";')
    w("  default_cell_leakage_power : 0;")
    w("  default_fanout_load : 1;")
    w("  default_inout_pin_cap : 0.006;")
    w("  default_input_pin_cap : 0.006;")
    w("  default_output_pin_cap : 0;")
    w("  default_leakage_power_density : 0;")
    w(f"  default_max_capacitance : {fl(loads[-1])};")
    w("  default_max_fanout : 8;")
    w(f"  default_max_transition : {fl(slews[-1])};")
    for d in ("rise", "fall"):
        w(f"  input_threshold_pct_{d} : {TH_DELAY * 100:g};")
        w(f"  output_threshold_pct_{d} : {TH_DELAY * 100:g};")
        w(f"  slew_lower_threshold_pct_{d} : {SLEW_LO * 100:g};")
        w(f"  slew_upper_threshold_pct_{d} : {SLEW_HI * 100:g};")
    w(f"  slew_derate_from_library : {SLEW_DERATE:g};")
    w(f"  nom_process : {proc:g};")
    w(f"  nom_temperature : {temp:g};")
    w(f"  nom_voltage : {vdd:g};")
    w(f"  voltage_map (VDD, {vdd:g});")
    w("  voltage_map (VSS, 0);")
    w(f"  operating_conditions ({lib_name}_{corner}) {{")
    w(f"    process : {proc:g};")
    w(f"    temperature : {temp:g};")
    w(f"    voltage : {vdd:g};")
    w("  }")
    w(f"  default_operating_conditions : {lib_name}_{corner};")
    w(f"  lu_table_template ({tmpl}) {{")
    w("    variable_1 : input_net_transition;")
    w("    variable_2 : total_output_net_capacitance;")
    w(f'    index_1 ("{i1}");')
    w(f'    index_2 ("{i2}");')
    w("  }")
    w(f"  power_lut_template ({ptmpl}) {{")
    w("    variable_1 : input_transition_time;")
    w("    variable_2 : total_output_net_capacitance;")
    w(f'    index_1 ("{i1}");')
    w(f'    index_2 ("{i2}");')
    w("  }")
    if any(c.seq for c in cells):
        o.extend(sequential.templates(sgrid, slews, loads))

    def table(ind, kind, name, key_of):
        w(f"{ind}{kind} ({name}) {{")
        w(f'{ind}  index_1 ("{i1}");')
        w(f'{ind}  index_2 ("{i2}");')
        rows = []
        for si in range(ns):
            rows.append('"' + ", ".join(fl(key_of(si, li)) for li in range(nl)) + '"')
        w(f"{ind}  values ( \\")
        for k, r in enumerate(rows):
            sep = ", \\" if k < len(rows) - 1 else " \\"
            w(f"{ind}    {r}{sep}")
        w(f"{ind}  );")
        w(f"{ind}}}")

    for cell in cells:
        if cell.seq:
            o.extend(sequential.liberty_cell(cell, corner, R, *sgrid))
            continue
        w(f"  cell ({cell.name}) {{")
        w(f"    area : {fl(cell.area)};")
        for k, v in cell.lib_attrs.items():
            w(f"    {k} : {v};")
        # leakage
        states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        if cell.kind == "physical" and not cell.n_devices:
            leaks = {(): 0.0}
        else:
            leaks = {b: R[("leak", corner, cell.name, tuple(b))] for b in states}
        w(f"    cell_leakage_power : {fl(sum(leaks.values()) / len(leaks))};")
        if cell.inputs:
            for b, val in leaks.items():
                wh = boolfn.when_string(dict(zip(cell.inputs, b)))
                w("    leakage_power () {")
                w(f"      value : {fl(val)};")
                w(f'      when : "{wh}";')
                w('      related_pg_pin : "VDD";')
                w("    }")
        w("    pg_pin (VDD) {")
        w("      voltage_name : VDD;")
        w("      pg_type : primary_power;")
        w("    }")
        w("    pg_pin (VSS) {")
        w("      voltage_name : VSS;")
        w("      pg_type : primary_ground;")
        w("    }")
        arcs = list(enumerate(cell.arcs())) if cell.kind == "logic" else []
        for outp in cell.outputs:
            fn = cell.functions[outp][0]
            w(f"    pin ({outp}) {{")
            w('      direction : "output";')
            w(f'      function : "{fn}";')
            w('      related_power_pin : "VDD";')
            w('      related_ground_pin : "VSS";')
            if cell.kind == "logic":
                w(f"      min_capacitance : {fl(loads[0])};")
                w(f"      max_capacitance : {fl(loads[-1])};")
            for ai, arc in arcs:
                pin, out, env, sense, nonunate = arc
                if out != outp:
                    continue
                key = lambda k: (lambda si, li: R[("tran", corner, cell.name, ai, si, li)][k])
                w("      timing () {")
                w(f'        related_pin : "{pin}";')
                w(f"        timing_sense : {sense}_unate;")
                w("        timing_type : combinational;")
                if nonunate:
                    wh = boolfn.when_string(env)
                    w(f'        when : "{wh}";')
                    w(f'        sdf_cond : "{wh}";')
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    table("        ", k, tmpl, key(k))
                w("      }")
                w("      internal_power () {")
                w(f'        related_pin : "{pin}";')
                if nonunate:
                    w(f'        when : "{boolfn.when_string(env)}";')
                for k in ("rise_power", "fall_power"):
                    table("        ", k, ptmpl, key(k))
                w("      }")
            w("    }")
        for inp in cell.inputs:
            cr, cf_ = [], []
            for ai, arc in arcs:
                if arc[0] != inp:
                    continue
                for si in range(ns):
                    for li in range(nl):
                        r = R[("tran", corner, cell.name, ai, si, li)]
                        cr.append(r["cin_rise"])
                        cf_.append(r["cin_fall"])
            w(f"    pin ({inp}) {{")
            w('      direction : "input";')
            w('      related_power_pin : "VDD";')
            w('      related_ground_pin : "VSS";')
            w(f"      max_transition : {fl(slews[-1])};")
            # an input's capacitance is measured on its arcs; with none, the pin would take the
            # library's default_input_pin_cap (a number nobody measured): an error
            if not cr:
                raise CharError(f"{cell.name}: input {inp} has no measured capacitance (no arc from it)")
            rc, fc = sum(cr) / len(cr), sum(cf_) / len(cf_)
            w(f"      capacitance : {fl((rc + fc) / 2)};")
            w(f"      rise_capacitance : {fl(rc)};")
            w(f"      rise_capacitance_range ({fl(min(cr))}, {fl(max(cr))});")
            w(f"      fall_capacitance : {fl(fc)};")
            w(f"      fall_capacitance_range ({fl(min(cf_))}, {fl(max(cf_))});")
            w("    }")
        w("  }")
    w("}")
    return "\n".join(o) + "\n"


# ---------------------------------------------------------------- CLI
def parse_grid(s):
    m = re.fullmatch(r"(\d+)x(\d+)", s)
    if not m or not (1 <= int(m.group(1)) <= 7 and 1 <= int(m.group(2)) <= 7):
        raise argparse.ArgumentTypeError("grid must be SxL with 1..7 each, e.g. 7x7")
    return int(m.group(1)), int(m.group(2))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+", help="cell description JSON files")
    ap.add_argument("--corners", default="tt,ss,ff", help="comma list of tt, ss, ff")
    ap.add_argument("--out-dir", default="build/char_cmos")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--grid", type=parse_grid, default=(7, 7),
                    help="slews x loads taken from the kit's 7x7 indices (default 7x7)")
    ap.add_argument("--netlist", action="append", default=[],
                    help="CELL=path: use this netlist instead of the description's")
    ap.add_argument("--waveform", choices=("tanh", "ramp"), default="tanh",
                    help="input edge shape (default tanh: S-curve with tails, "
                         "20-80 %% = slew; ramp: linear)")
    ap.add_argument("--seq-grid", type=int, choices=range(1, 5), default=4,
                    help="constraint slews of the sequential cells, from the kit's 4 (default 4)")
    ap.add_argument("--seq-delay-grid", type=parse_grid, default=(7, 7),
                    help="slews x loads of the sequential cells' delay tables (default 7x7)")
    ap.add_argument("--lib-name", default="budrift", help="library name: OUT/lib/NAME_<corner>.lib (default budrift)")
    ap.add_argument("--quiet", action="store_true")
    a = ap.parse_args(argv)
    return vc.cli("characterize", a.out_dir, run, a)


def run(a):
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        raise CharError(f"unknown corner {','.join(bad) or '(none)'}: "
                        f"use {', '.join(CORNERS)}")
    over = dict(x.split("=", 1) for x in a.netlist)
    cells = [Cell(p, over.get(read_desc(p)["cell"])) for p in a.cells]
    t = time.time()
    paths = characterize(cells, corners, a.out_dir, a.jobs, a.grid,
                         a.quiet, a.waveform, a.seq_grid, a.lib_name, a.seq_delay_grid)
    print(f"wrote {' '.join(paths)} in {time.time() - t:.1f} s "
          f"({a.jobs} jobs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
