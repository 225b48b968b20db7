#!/usr/bin/env python3
"""Budrift char/si logic benches: truth tables and delays of the EXTRACTED SI logic and
interface cells (the cell table's "truth" cells).

    python char/si/logic.py --extract build/extract --out build/si_logic/char \
        [--corners tt,ss,ff,ss27] [--cells a,b] [--netlist NAME=path.spice]
        [--jobs N] [--json F] [--no-fail] [--edge S]

Every cell is bound by PIN NAME to its extracted .subckt (Magic, C only). The bias line
VBP comes from the extracted si_bias fed by an ideal 20 uA reference drawn out of VBP, on
its own supply; loads are extracted si_inv_f1 inputs (current outputs) on another supply,
so the DUT supply current is the DUT's alone.

Truth tables: every input combination, each held WIN ns (settling), sampled as the mean
over the last 0.5 ns of the window. Logic levels: char/si/levels.py, the one definition.
Delays: from the input step midpoint (ideal current sources, linear edges: 50 ps by
default, --edge for the Liberty runs) or the input voltage crossing VDD/2, to the output
crossing I/2 (current) or VDD/2 (voltage). Results as JSON (a list, one run per
cell and corner); libchar.py runs the same bench for the Liberty arcs.

Exit 0 when every truth table passes (or --no-fail), 1 when one fails. Exit 2, one line on
stderr and no JSON, when it cannot judge: an input it cannot read, an ngspice run that gives
no data, an internal error (verify/vcommon.py cli); --no-fail does not cover these.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "verify"))
import benchlib as bl  # noqa: E402
import cells as ct     # noqa: E402  (the cell table)
import levels          # noqa: E402  (the SI logic levels, one definition)
import vcommon as vc   # noqa: E402  (the checkers' exit policy)

PROG = "logic.py"
I0 = bl.I0
WIN = 5e-9          # settling window per input combination
# ... of a kind that settles slower: the TDC slice's bit D settles ~6 ns after IN (two SI
# stages, a NOR, the latch and the I-V in series)
WIN_KIND = {"tdc_slice": 8e-9, "bbpd": 8e-9}    # (the PD slice: the latch's decision, then si_iv)
TEDGE = 50e-12
CL_TBUF = 50e-15
CORNERS = ("tt", "ss", "ff", "ss27")


def sequence(kind, n, nout=1, compact=False):
    """input vectors (tuples of 0/1) per window, and the expected outputs (or None).
    compact: only what the Liberty arcs need (each input alone up and down; the latch's
    reset, set, reset), no full truth table."""
    if kind == "tdc_slice":
        # (IN, STOPN) -> (OUT, D): OUT = IN; D follows IN while STOPN = 1 and holds once it
        # falls; every arc once (IN up/down with the latch open, STOPN reopening onto a
        # changed IN both ways) and IN moving under a closed latch both ways; compact = full
        seq = [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1)]
        return seq, [(0, 0), (1, 1), (1, 1), (0, 1), (0, 0), (0, 0), (1, 0), (1, 1), (0, 0)]
    if kind == "bbpd":
        # (A, B) -> (UP, DN): A first (UP), B rises (held), A falls (DN: clear), A rises (held),
        # B falls (UP: preset), both low (0, 0), B alone up and down; every arc once; compact = full
        seq = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0)]
        return seq, [(0, 0), (1, 0), (1, 0), (0, 1), (0, 1), (1, 0), (0, 0), (0, 1), (0, 0)]
    if compact:
        if kind == "nor":
            seq = [(0,) * n]
            for i in range(n):
                seq += [tuple(int(j == i) for j in range(n)), (0,) * n]
            return seq, [(int(not any(v)),) * nout for v in seq]
        if kind == "latch":
            seq = [(0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (0, 0)]
            return seq, [(0, 1), (0, 1), (1, 0), (1, 0), (0, 1), (0, 1)]
        seq = [(0,), (1,), (0,)]
        return seq, [(1 - v[0],) * nout for v in seq]
    if kind == "nor":
        seq = []
        for c in range(1, 2 ** n):
            seq += [(0,) * n, tuple((c >> (n - 1 - i)) & 1 for i in range(n))]
        seq += [(0,) * n]
        return seq, [(int(not any(v)),) * nout for v in seq]  # every output of a fanout-n NOR
    if kind == "latch":
        # (S, R): reset, hold, set, hold, reset, hold, forbidden, (release: undefined), set, hold
        seq = [(0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 1), (0, 0), (1, 0), (0, 0)]
        exp = [(0, 1), (0, 1), (1, 0), (1, 0), (0, 1), (0, 1), (1, 1), None, (1, 0), (1, 0)]
        return seq, exp
    # inv: every output is !IN; vi, iv invert (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), tables 2.3, 2.4); tbuf: three stages;
    # chain: V-I, 3 SI inverters, I-V: five inversions
    seq = [(0,), (1,), (0,), (1,), (0,)]
    return seq, [(1 - v[0],) * nout for v in seq]


def dut_lines(lib, cell, kind, ins, outs):
    """The device under test (and, for si_iv, the tapered buffer it fronts) and the cells
    the deck must include (with its bias cell and the si_inv_f1 load)."""
    used = {ct.CELLS[cell].bias, "si_inv_f1"} - {None}
    if kind == "chain":
        used |= {"si_vi", "si_iv"}
        L = [bl.xline(lib, "VI", "si_vi", dict(IN="in_VIN", OUT="c0", VBP="vbp", VDD="vdut", VSS="0"))]
        for k in range(3):
            L.append(bl.xline(lib, f"I{k}", "si_inv_f1", dict(IN=f"c{k}", OUT=f"c{k+1}", VBP="vbp", VDD="vdut", VSS="0")))
        L.append(bl.xline(lib, "IV", "si_iv", dict(IN="c3", OUT="out_OUT", VBP="vbp", VDD="vdut", VSS="0")))
        return L + ["CLOUT out_OUT 0 2f"], used
    if kind == "iv":
        used |= {cell, "tbuf_c50f"}
        L = [bl.xline(lib, "DUT", cell, dict(IN="in_IN", OUT="out_OUT", VBP="vbp", VDD="vdut", VSS="0"))]
        # its load: the tapered buffer it fronts (on the load supply) driving 50 fF
        L += [bl.xline(lib, "TB", "tbuf_c50f", dict(A="out_OUT", Y="ybuf", VDD="vddl", VSS="0")),
              f"CLTB ybuf 0 {CL_TBUF}"]
        return L, used
    if kind == "tbuf":
        return [bl.xline(lib, "DUT", cell, dict(A="in_A", Y="out_Y", VDD="vdut", VSS="0")),
                f"CLY out_Y 0 {CL_TBUF}"], used | {cell}
    nets = {p: f"in_{p}" for p in ins}
    nets.update({o: f"out_{o}" for o in outs})
    nets.update(VBP="vbp", VBPC="vbpc", VDD="vdut", VSS="0")
    L = [bl.xline(lib, "DUT", cell, nets)]
    for o in outs:      # a CMOS output of a mixed cell: si_iv's load, the tapered buffer + 50 fF
        if not ct.is_current(cell, o):
            used.add("tbuf_c50f")
            L += [bl.xline(lib, f"TB_{o}", "tbuf_c50f", dict(A=f"out_{o}", Y=f"ybuf_{o}", VDD="vddl", VSS="0")),
                  f"CLTB_{o} ybuf_{o} 0 {CL_TBUF}"]
    return L, used | {cell}


def build_deck(lib, cell, corner, edge=TEDGE, win=WIN, compact=False):
    """edge: input edge time 0-100 % (linear; 20-80 % slew = 0.6 edge). Loads: an extracted
    si_inv_f1 input per current output; si_iv (and a mixed cell's CMOS output) the tapered
    buffer with 50 fF; tbuf_c50f 50 fF; the chain 2 fF.
    Returns (sequence, expected outputs, saved signals, deck lines)."""
    c = ct.CELLS[cell]
    kind, ins, outs = c.kind, c.inputs, c.outputs
    vdd = bl.CORNERS[corner][1]
    seq, exp = sequence(kind, len(ins), len(outs), compact)
    src = []
    for i, p in enumerate(ins):
        col = [v[i] for v in seq]
        if ct.voltage_in(cell, p):
            src.append(f"VIN_{p} in_{p} 0 " + bl.pwl([vdd * x for x in col], edge, win))
        else:
            src.append(f"IIN_{p} 0 in_{p} " + bl.pwl([I0 * x for x in col], edge, win))
    dut, used = dut_lines(lib, cell, kind, ins, outs)
    loads = []
    for o in outs:      # each current output flows into an extracted si_inv_f1 input
        if ct.current_out(cell, o):
            loads += bl.current_load(lib, o)
    sig = [f"v(in_{p})" for p in ins]   # input node voltage (the drive is the known PWL)
    sig += [f"i(VM_{o})" if ct.current_out(cell, o) else f"v(out_{o})" for o in outs]
    sig.append("i(VDUT)")
    if kind == "iv":
        sig.append("v(ybuf)")
    sig.append("i(VDDB)")                     # the bias cell's own supply
    sig += [f"i(VIN_{p})" for p in ins if ct.voltage_in(cell, p)]   # input charge -> pin capacitance
    L, _ = bl.header(corner, f"logic bench {cell} (extracted)", cells_inc=False)
    L += bl.includes(lib, used) + bl.split_supplies(lib, vdd, c.bias) + src + dut + loads
    L += [f".tran 2p {len(seq) * win:.4g} 0 10p"] + bl.control(["run"], sig)
    return seq, exp, sig, L


def worst(seen, key, v):
    """seen[key]: the worst (largest) of an arc's value over its occurrences so far, v this one's.
    None (a crossing not found) in any occurrence makes it None: the worst is not known, and the
    Liberty writer refuses an arc without it (liberty.series), never one of the other occurrences."""
    if key not in seen:
        seen[key] = v
    elif seen[key] is not None:
        seen[key] = None if v is None else max(seen[key], v)


def delays(t, col, ys, seq, exp, settled, cell, vdd, edge, win):
    """Per arc (single-input transitions that change an output): the worst delay, the worst
    20-80 % output transition, and the input charge of voltage pins -> capacitance."""
    c = ct.CELLS[cell]
    ins, outs = c.inputs, c.outputs
    arcs, trans, cin = {}, {}, {}
    for w in range(1, len(seq)):
        diff = [k for k in range(len(ins)) if seq[w][k] != seq[w - 1][k]]
        if len(diff) != 1:
            continue
        p = ins[diff[0]]
        volt_in = ct.voltage_in(cell, p)
        tin = w * win + edge / 2
        for k, o in enumerate(outs):
            if exp[w] is None or exp[w - 1] is None or exp[w][k] == exp[w - 1][k]:
                continue
            lvl = I0 / 2 if ct.current_out(cell, o) else vdd / 2
            if volt_in:
                tin = bl.crossing(t, col[f"v(in_{p})"], vdd / 2, w * win - 1e-12, w * win + edge + 1e-9) or tin
            tc = bl.crossing(t, ys[o], lvl, w * win, (w + 1) * win)
            key = f"{p}{'r' if seq[w][diff[0]] else 'f'}->{o}{'r' if exp[w][k] else 'f'}"
            worst(arcs, key, None if tc is None else tc - tin)
            # output transition 20-80 % of this edge's own settled swing (previous -> this window)
            y0, y1 = settled[o][w - 1], settled[o][w]
            t20 = bl.crossing(t, ys[o], y0 + 0.2 * (y1 - y0), w * win, (w + 1) * win)
            t80 = bl.crossing(t, ys[o], y0 + 0.8 * (y1 - y0), w * win, (w + 1) * win)
            worst(trans, key, None if t20 is None or t80 is None else t80 - t20)
        if volt_in and seq[w][diff[0]]:
            # input charge of a voltage pin over the rising edge -> C = Q / VDD (largest occurrence)
            ii = col[f"i(VIN_{p})"]
            a0, a1 = w * win - 0.05e-9, w * win + edge + 0.5e-9
            q = sum(-(ii[k] + ii[k - 1]) / 2 * (t[k] - t[k - 1])
                    for k in range(1, len(t)) if a0 <= t[k - 1] and t[k] <= a1)
            cin[p] = max(cin.get(p, 0.0), q / vdd)
    return arcs, trans, cin


def run_one(lib, cell, corner, out, edge=TEDGE, tag="", win=WIN, compact=False):
    """One bench run of a cell at a corner: {"cell", "corner", "ok", "rows", "arcs", ...},
    or {"ok": False, "error"} when ngspice gave no data."""
    c = ct.CELLS[cell]
    ins, outs = c.inputs, c.outputs
    vdd = bl.CORNERS[corner][1]
    seq, exp, sig, L = build_deck(lib, cell, corner, edge, win, compact)
    # one folder per run: threads copying .spiceinit into a shared folder truncated it
    # under another thread's starting ngspice (seen in CI as "ngspice produced no data")
    d = bl.write_deck(out, f"{cell}_{corner}{tag}", L)
    res = {"cell": cell, "corner": corner, "ok": False}
    try:
        t, cols = bl.columns(bl.run_ngspice(d, timeout=600)[0])
    except bl.NgspiceError as e:
        res["error"] = str(e)
        return res
    col = dict(zip(sig, cols))
    nin = len(ins)
    ys = {o: cols[nin + k] for k, o in enumerate(outs)}
    idd = cols[nin + len(outs)]
    rows, ok = [], True
    settled = {o: [] for o in outs}
    for w, (v, e) in enumerate(zip(seq, exp)):
        a, b = (w + 1) * win - 0.5e-9, (w + 1) * win - 0.02e-9
        got = []
        for o in outs:
            m = bl.window_mean(t, ys[o], a, b)
            settled[o].append(m)
            bit = levels.current_bit(m) if ct.current_out(cell, o) else levels.voltage_bit(m, vdd)
            got.append((bit, m))
        good = e is None or all(g[0] == x for g, x in zip(got, e))
        ok &= good
        rows.append({"in": list(v), "exp": None if e is None else list(e),
                     "got": [g[0] for g in got], "val": [g[1] for g in got], "pass": good,
                     "idd": -bl.window_mean(t, idd, a, b)})
    arcs, trans, cin = delays(t, col, ys, seq, exp, settled, cell, vdd, edge, win)
    res.update(ok=ok, rows=rows, arcs=arcs, trans=trans, edge=edge)
    if cin:
        res["cin"] = cin
    # swing (per output: min/max of settled levels), supply current
    res["swing"] = {o: [min(settled[o]), max(settled[o])] for o in outs}
    t0 = win * 0.5
    iv = [-x for tt, x in zip(t, idd) if tt >= t0]
    res["idd"] = {"avg": sum(iv) / len(iv), "pp": max(iv) - min(iv), "min": min(iv), "max": max(iv)}
    ib = [-x for tt, x in zip(t, col["i(VDDB)"]) if tt >= t0]
    res["ibias"] = sum(ib) / len(ib)
    if c.kind == "iv":
        yb = col["v(ybuf)"]
        res["tbuf_swing"] = [min(yb[len(yb) // 10:]), max(yb[len(yb) // 10:])]
    res["vdd"] = vdd
    return res


def bench_lib(extract, cells, overrides):
    """The netlists a logic bench of these cells includes (extracted, or the overrides)."""
    need = {"si_bias", "si_inv_f1"}             # the loads' bias and the loads
    for c in cells:
        kind = ct.CELLS[c].kind
        need |= {c, ct.CELLS[c].bias} | ({"si_vi", "si_iv"} if kind == "chain" else set())
        if kind == "iv" or not all(ct.is_current(c, o) for o in ct.CELLS[c].outputs):   # a CMOS output drives tbuf_c50f
            need.add("tbuf_c50f")
    need -= {"chain", None}
    return bl.load_lib(extract, sorted(need - set(overrides)), overrides)


def run(a):
    over = dict(x.split("=", 1) for x in a.netlist)
    cells, corners = a.cells.split(","), a.corners.split(",")
    for given, known in ((cells, ct.CELLS), (corners, bl.CORNERS)):
        if set(given) - set(known):
            bl.die(PROG, ",".join(given), f"unknown: {sorted(set(given) - set(known))}")
    try:
        lib = bench_lib(a.extract, cells, over)
    except (OSError, KeyError) as e:
        bl.die(PROG, a.extract, e)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [((c, k), (c, k)) for c in cells for k in corners]
    done = bl.run_jobs(jobs, a.jobs, "si_logic",
                       fn=lambda ck: run_one(lib, ck[0], ck[1], str(out), a.edge,
                                             win=WIN_KIND.get(ct.CELLS[ck[0]].kind, WIN)))
    res = [done[key] for key, _ in jobs]
    broken = [r for r in res if "error" in r]       # ngspice gave no data: no truth table to judge
    if broken:
        more = f" (and {len(broken) - 1} more runs)" if len(broken) > 1 else ""
        raise vc.VerifyError(f"{broken[0]['cell']}@{broken[0]['corner']}: {broken[0]['error']}{more}")
    bl.write_json(a.json or out / "results.json", res)
    bad = [f"{r['cell']}@{r['corner']}" for r in res if not r["ok"]]
    print(f"si_logic bench: {len(res)} runs, failing: {bad or 'none'}")
    return 1 if bad and not a.no_fail else 0


def main():
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--extract", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--cells", default=",".join(ct.with_measure("truth")))
    ap.add_argument("--netlist", action="append", default=[], help="NAME=path.spice (replaces the extracted one)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--json", default=None)
    ap.add_argument("--no-fail", action="store_true", help="exit 0 even when a truth table fails")
    ap.add_argument("--edge", type=float, default=TEDGE, help="input edge 0-100 %% in s (default 50 ps)")
    a = ap.parse_args()
    return vc.cli(PROG, a.out, run, a)


if __name__ == "__main__":
    sys.exit(main())
