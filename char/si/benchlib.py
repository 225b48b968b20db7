"""Budrift char/si bench library: what every SI bench shares (standard library only).

- the kit corners (the one table; .temp always explicit) and the bias current I0;
- netlists: the .SUBCKTs of a CDL/extracted file, bound to a bench by PIN NAME (never by
  position); CDL device lines `M... sg13_lv_nmos` become X calls (the kit MOS models are
  subcircuits);
- the deck header (corner section, .temp, one thread per ngspice), the bias from the
  extracted si_bias fed an ideal I0, the current-mode loads, input sources;
- the ngspice runner (one folder per deck: deck.sp -> data.txt, ngspice.log) and the
  parsers and waveform measurements of its wrdata output (split_runs: the runs of a deck
  that runs several transients, `alter`ing sources between them);
- a thread pool that runs a set of benches and lets a finished one queue more.

The use cases (usecases/tdc, dco, pd) and char/dc import their runner, corners and I0 here.
An ngspice run that gives no data, data that is no numbers, or does not exit 0 is an
NgspiceError: a vcommon.VerifyError (verify/vcommon.py, standard library only too), so a script under
vcommon.cli ends with exit 2 and its one line.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Kit Liberty conditions (the specification (Budrift — what the library is and what it must prove), section Corners) and the SI slices' own slow point (ss at 27 C).
CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
    "ss27": ("mos_ss", 1.08, 27),
}
LIB_CORNERS = ("tt", "ss", "ff")      # the corners of the shipped SI Liberty
I0 = 20e-6                            # nominal bias current per branch (reference into si_bias)
DIODE = "sg13_lv_nmos w=2u l=0.13u ng=2"     # = M1 of an SI input (terminates a spare output)


class NgspiceError(vc.VerifyError, RuntimeError):
    """ngspice gave no data, or data that is no numbers: a tool run that failed (exit 2 under
    vcommon.cli); a RuntimeError too, as the use cases catch it."""


# ------------------------------------------------------------------ netlists
class Subckt:
    def __init__(self, name, pins, text, path):
        self.name, self.pins, self.text, self.path = name, pins, text, path


def read_subckts(path):
    """All .SUBCKTs of a CDL/SPICE file, MOS lines turned into X calls. KeyError (what
    load_lib's callers catch as a bad netlist) for a file that is no text."""
    try:
        lines, out = Path(path).read_text().splitlines(), []
    except UnicodeDecodeError:
        raise KeyError(f"{path}: not a text netlist")
    for ln in lines:                       # join '+' continuations
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    subs, cur = {}, None
    for ln in out:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            if len(f) < 2:
                raise KeyError(f"{path}: .subckt without a name")
            cur = [f[1], [p for p in f[2:] if "=" not in p], [s]]
            continue
        if cur is None:
            continue
        if low.startswith(".ends"):
            cur[2].append(".ends")
            subs[cur[0]] = Subckt(cur[0], cur[1], "\n".join(cur[2]), path)
            cur = None
            continue
        if s and s[0] in "mM" and re.search(r"\bsg13_(lv|hv)_(n|p)mos\b", s):
            f = s.split()
            f[0] = "X" + re.sub(r"[^A-Za-z0-9_]", "", f[0])
            s = " ".join(f)
        cur[2].append(s)
    return subs


def load_lib(extract, cells, overrides=None):
    """{name: Subckt} of the extracted cells (build/extract/NAME/NAME.spice), and of the
    overrides {name: path}: another netlist of that cell (its .subckt NAME) in its place."""
    lib = {}
    for c in cells:
        p = Path(extract) / c / f"{c}.spice"
        subs = read_subckts(p)
        if c not in subs:
            raise KeyError(f"{p}: no .subckt {c}")
        lib[c] = subs[c]
    for c, p in (overrides or {}).items():
        subs = read_subckts(p)
        if c not in subs:
            raise KeyError(f"{p}: no .subckt {c}")
        lib[c] = subs[c]
    return lib


def xline(lib, inst, cell, nets):
    """Instance line bound by pin name (case-insensitive)."""
    up = {k.upper(): v for k, v in nets.items()}
    miss = [p for p in lib[cell].pins if p.upper() not in up]
    if miss:
        raise KeyError(f"{cell}: bench has no net for pin(s) {miss}")
    return f"X{inst} " + " ".join(up[p.upper()] for p in lib[cell].pins) + f" {cell}"


def outputs(lib, cell):
    return [p for p in lib[cell].pins if re.fullmatch(r"OUT\d*", p.upper())]


def includes(lib, cells):
    """.include lines of the cells' own netlist files (the deck reads them where they are)."""
    return [f".include {Path(lib[c].path).resolve()}" for c in sorted(set(cells))]


# the experiments of the ripple and pushing budgets (usecases/dco/push_budget.py, char/si/ripple_budget.py)
STAGE_VARIANTS = ("as_drawn", "ideal_source", "cascode_only", "bulk_apart", "no_c_to_vdd", "bulk_apart_no_c_to_vdd")


def stage_variant(text, cell, kind):
    """An extracted cascoded slice (one .subckt `cell`) with one part of it taken out:
    ideal_source  every PMOS switched off (gate on VDD; its junctions stay on the nodes) and an
                  ideal current, parameter ist, from VDD into OUT
    cascode_only  M3 (the PMOS gated by VBP) switched off, ist into M3's drain (the cascode's source)
    bulk_apart    every PMOS bulk on an extra last pin VNW (its junctions' currents leave VDD)
    no_c_to_vdd   every extracted capacitor to VDD deleted
    (bulk_apart_no_c_to_vdd: both; as_drawn: unchanged). ValueError when the slice has no M3-cascode node."""
    if kind == "as_drawn":
        return text
    if kind not in STAGE_VARIANTS:
        raise ValueError(f"unknown stage variant {kind}")
    dev = [l.split() for l in text.splitlines() if l[:1] in "xX" and " sg13_lv_pmos" in l]
    nc = {f[k] for f in dev if f[2] == "VBP" for k in (1, 3)} & {f[k] for f in dev if f[2] == "VBPC" for k in (1, 3)}
    if len(nc) != 1:
        raise ValueError(f"{cell}: no single M3-cascode node ({sorted(nc)})")
    off = {"ideal_source": ("VBP", "VBPC"), "cascode_only": ("VBP",)}.get(kind, ())
    src = {"ideal_source": "OUT", "cascode_only": nc.pop()}.get(kind)
    out = []
    for line in text.splitlines():
        f = line.split()
        low = line.lower()
        if line[:1] in "xX" and " sg13_lv_pmos" in line:
            if f[2] in off:
                f[2] = "VDD"
            if kind.startswith("bulk_apart"):
                f[4] = "VNW"
            line = " ".join(f)
        elif line[:1] in "cC" and kind.endswith("no_c_to_vdd") and "VDD" in f[1:3]:
            continue
        elif low.startswith(".ends") and src:
            out.append(f"IST VDD {src} {{ist}}")
        elif low.startswith(f".subckt {cell.lower()} "):
            line += " VNW" if kind.startswith("bulk_apart") else ""
            line += " ist=1u" if src else ""
        out.append(line)
    return "\n".join(out) + "\n"

# ------------------------------------------------------------------ deck parts
def header(corner, title, cells_inc=True):
    """The deck's first lines and the corner's VDD. cells_inc: the cells come from the
    deck folder's cells.inc (write_deck(..., lib, cells)); else the caller adds includes()."""
    mos, vdd, temp = CORNERS[corner]
    L = [f"* Budrift char/si: {title} ({corner}: {mos} {vdd} V {temp} C)",
         f".lib cornerMOSlv.lib {mos}", f".temp {temp}", ".option num_threads=1"]
    return L + ([".include cells.inc"] if cells_inc else []), vdd


def bias(lib, vdd_net="vddb", cell="si_bias", i0=I0):
    """The bias line(s) from the extracted bias cell (the cell table's `bias`), the reference
    i0 (default I0) drawn out of each line: si_bias makes VBP, si_cascode_bias VBP and VBPC;
    cell None: the reference alone, drawn out of the device under test's own diode."""
    if cell is None:                # the cell under test carries its own bias diode (si_tdc_slice)
        return [f"IREF vbp 0 {i0}"]
    if cell == "si_cascode_bias":
        return [f"IREF vbp 0 {i0}", f"IREFC vbpc 0 {i0}",
                xline(lib, "BIAS", cell, dict(VBP="vbp", VBPC="vbpc", VDD=vdd_net, VSS="0"))]
    return [f"IREF vbp 0 {i0}", xline(lib, "BIAS", cell, dict(VBP="vbp", VDD=vdd_net, VSS="0"))]


def split_supplies(lib, vdd, bias_cell="si_bias"):
    """Bias cell on VDDB, loads on VDDL, the device under test on VDUT: each supply current
    is that part's alone."""
    return [f"VDDB vddb 0 {vdd}", f"VDDL vddl 0 {vdd}", f"VDUT vdut 0 {vdd}"] + bias(lib, "vddb", bias_cell)


def current_load(lib, o):
    """A current output into an extracted si_inv_f1 input (0 V ammeter VM_o); the load's own
    output into a fixed 0.5 V."""
    return [f"VM_{o} out_{o} ld_{o} 0",
            xline(lib, f"LD_{o}", "si_inv_f1", dict(IN=f"ld_{o}", OUT=f"ldo_{o}", VBP="vbp", VDD="vddl", VSS="0")),
            f"VLL_{o} ldo_{o} 0 0.5"]


def stage_nets(lib, cell, inp, out):
    """Nets of one SI stage IN=inp, first output out; spare outputs get their own node."""
    nets = dict(IN=inp, VBP="vbp", VBPC="vbpc", VDD="vdd", VSS="0")
    outs = outputs(lib, cell)
    nets[outs[0]] = out
    for k, o in enumerate(outs[1:], 2):
        nets[o] = f"{out}_x{k}"
    return nets


def load_chain(lib, cell, node, tag):
    """node -> identical stage -> identical stage -> NMOS diode."""
    ll = []
    for i, (a, b) in enumerate([(node, f"{tag}m"), (f"{tag}m", f"{tag}n")]):
        n = stage_nets(lib, cell, a, b)
        ll.append(xline(lib, f"{tag}L{i}", cell, n))
        ll += [f"XT{tag}{i}{k} {v} {v} 0 0 {DIODE}" for k, v in n.items() if k.startswith("OUT") and v != b]
    ll.append(f"XT{tag} {tag}n {tag}n 0 0 {DIODE}")
    return ll


def pwl(values, edge, win, t0=0.0):
    """values per window -> PWL points with linear edges (0-100 % in `edge`) at window starts."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = t0 + k * win
        pts += [(t, values[k - 1]), (t + edge, values[k])]
    return "PWL(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in pts) + ")"


def control(commands, save):
    """The .control block: the commands (run, or an analysis), then the saved vectors into
    data.txt (wrdata), which run_ngspice reads."""
    return [".control", *commands, "wrdata data.txt " + " ".join(save), ".endc"]


# ------------------------------------------------------------------ runner
def write_deck(out, name, lines, lib=None, cells=()):
    """Folder out/name with deck.sp (+ '.end'), the kit's .spiceinit, and cells.inc holding
    the cells' .subckt text when lib is given."""
    d = Path(out) / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
    if lib is not None:
        (d / "cells.inc").write_text("\n\n".join(lib[c].text for c in sorted(set(cells))) + "\n")
    (d / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    return d


def read_data(path):
    """Rows [x, y1, y2, ...] of a wrdata file (it writes x before every vector)."""
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        raise NgspiceError(f"{path}: not text")
    rows = []
    for n, ln in enumerate(text.split("\n"), 1):
        f = ln.split()
        if f and re.match(r"^[-+0-9.]", f[0]):
            try:
                v = [float(x) for x in f]
            except ValueError:
                raise NgspiceError(f"{path}: line {n}: not numbers ({ln.strip()[:60]})")
            rows.append([v[0]] + v[1::2])
    return rows


def columns(rows):
    """(x, [y1, y2, ...]) column lists of read_data rows."""
    return [r[0] for r in rows], [list(c) for c in zip(*(r[1:] for r in rows))]


def ngspice(d, out, timeout=None):
    """Run ngspice on d/deck.sp (its output in d/ngspice.log), which writes d/out (removed first:
    never read a stale result); its exit status.  NgspiceError when d/out was not written."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    d = Path(d)
    (d / out).unlink(missing_ok=True)
    with open(d / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                            env=env, timeout=timeout).returncode
    if not (d / out).exists():
        tail = " | ".join((d / "ngspice.log").read_text(errors="replace").strip().splitlines()[-3:])
        raise NgspiceError(f"ngspice produced no {'data' if out == 'data.txt' else out} in {d} (ngspice.log: {tail})")
    return rc


# ngspice's word that a transient stopped: "doAnalyses: TRAN:  Timestep too small; time = T, ..."
TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def check_status(d, rc, rows=None, end=None):
    """ngspice's exit status is the run's verdict: not 0 is an NgspiceError, its data may stop
    anywhere (an analysis it aborted, a deck it did not read whole).  One stop is the end of a
    complete run: end (the caller's transient end time, given where it is known to happen)
    with ngspice stopped by "Timestep too small" at that time only and rows reaching it (ngspice
    45 does that on the last step of some of the TDC slice's sampling decks, libchar.slice_sh_eval,
    after writing every point up to the end)."""
    if rc == 0:
        return
    log = (Path(d) / "ngspice.log").read_text(errors="replace")
    at = [float(x) for x in TOO_SMALL.findall(log)]
    if end is not None and rows and at and all(abs(x - end) <= 1e-6 * end for x in at) \
            and abs(rows[-1][0] - end) <= 1e-6 * end:
        return
    why = next((ln.strip() for ln in log.splitlines() if re.search(r"error|timestep too small", ln, re.I)),
               " | ".join(log.strip().splitlines()[-3:]))
    raise NgspiceError(f"ngspice exited {rc} in {d} (ngspice.log: {why})")


def run_ngspice(d, timeout=None, end=None):
    """Run d/deck.sp; (rows of d/data.txt, seconds). NgspiceError when no data came out, or when
    ngspice did not exit 0 (check_status; end: the transient's end time, for its one exception)."""
    t = time.time()
    rc = ngspice(d, "data.txt", timeout)
    rows = read_data(Path(d) / "data.txt")
    check_status(d, rc, rows, end)
    return rows, time.time() - t


def split_runs(rows, n, d):
    """The rows of the n transients one deck appended to its data.txt (`set appendwrite`;
    time restarts at 0 in each). NgspiceError when there are not n."""
    parts = [[]]
    for r in rows:
        if parts[-1] and r[0] < parts[-1][-1][0]:
            parts.append([])
        parts[-1].append(r)
    if len(parts) != n:
        raise NgspiceError(f"{d}: {len(parts)} runs in data.txt, expected {n} (see ngspice.log)")
    return parts


def run_jobs(jobs, workers, tag, fn=run_ngspice, on_result=None):
    """Run fn(arg) for every (key, arg) of jobs on a thread pool (one ngspice per worker), in
    the given order; {key: result}. on_result(key, result, submit) may queue follow-up jobs
    with submit(key, arg). Progress on stdout."""
    res, t0 = {}, time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pend = {}

        def submit(key, arg):
            pend[pool.submit(fn, arg)] = key

        for key, arg in jobs:
            submit(key, arg)
        print(f"[{tag}] {len(pend)} benches on {workers} workers", flush=True)
        while pend:
            fut = next(as_completed(list(pend)))
            key = pend.pop(fut)
            res[key] = fut.result()
            print(f"[{tag}] {len(res):3d} {'_'.join(map(str, key)):32s} (elapsed {time.time() - t0:5.1f}s)",
                  flush=True)
            if on_result:
                on_result(key, res[key], submit)
    return res


# ------------------------------------------------------------------ waveform measurements
def interp(xs, ys, x):
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pts[0][1] if x < pts[0][0] else pts[-1][1]


def window_mean(t, y, a, b):
    v = [yy for tt, yy in zip(t, y) if a <= tt <= b]
    return sum(v) / len(v) if v else float("nan")


def crossing(t, y, level, a, b):
    """First time in [a, b] where y passes level (linear between samples)."""
    for k in range(1, len(t)):
        if t[k] < a or t[k - 1] > b:
            continue
        y0, y1 = y[k - 1], y[k]
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return t[k - 1] + (level - y0) * (t[k] - t[k - 1]) / (y1 - y0)
    return None


def osc(t, v, i_sup, t0):
    """Period from rising mid crossings of v after t0; supply stats over whole periods."""
    idx = [k for k in range(len(t)) if t[k] >= t0]
    vv = [v[k] for k in idx]
    if not vv or max(vv) - min(vv) < 0.02:
        return None
    mid = (max(vv) + min(vv)) / 2
    cr = []
    for a, b in zip(idx, idx[1:]):
        if v[a] < mid <= v[b]:
            cr.append(t[a] + (mid - v[a]) * (t[b] - t[a]) / (v[b] - v[a]))
    if len(cr) < 3:
        return None
    per = (cr[-1] - cr[0]) / (len(cr) - 1)
    win = [k for k in idx if cr[0] <= t[k] <= cr[-1]]
    i = [-i_sup[k] for k in win]
    area = sum((t[win[k+1]] - t[win[k]]) * (i[k] + i[k+1]) / 2 for k in range(len(win) - 1))
    return dict(f=1 / per, per=per, nper=len(cr) - 1, iavg=area / (cr[-1] - cr[0]),
                ipp=max(i) - min(i), imax=max(i), imin=min(i),
                vmin=min(v[k] for k in win), vmax=max(v[k] for k in win), win=win)


def write_json(path, data, indent=1):
    """data as JSON into path, through a temporary file (no partial output)."""
    tmp = Path(f"{path}.tmp")
    tmp.write_text(json.dumps(data, indent=indent))
    os.replace(tmp, path)


def die(prog, where, msg):
    """The one-line error of every char/si script (an OSError names its own file)."""
    if isinstance(msg, OSError) and msg.filename:
        where, msg = msg.filename, msg.strerror
    print(f"{prog}: error: {where}: {msg}", file=sys.stderr)
    raise SystemExit(2)
