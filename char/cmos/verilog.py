#!/usr/bin/env python3
"""Behavioural Verilog with specify blocks for the row cells.

    verilog.py --lib lib/lib/budrift_tt.lib --desc DIR --out lib/verilog/budrift.v

One module per cell description in DIR (mkdesc.py output, sorted by name).
Ports are the signal pins (no supply pins, like the kit's sg13g2_stdcell.v).
Function: from the description (the Liberty `function`), as a continuous
assignment.  Path delays: cell_rise / cell_fall of the tt Liberty at the
kit's mid table point, index_1[3] x index_2[3] of the kit's 7x7 sg13g2_inv_1
indices (0.3294 ns input slew, 0.0648 pF load); the exact point is written in
the file header.
"""
import argparse
import glob
import json
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import boolfn    # noqa: E402
import liberty   # noqa: E402

MID = 3     # 0-based index into the 7-point kit indices
MID_SLEW, MID_LOAD = 0.3294, 0.0648     # ns, pF: those entries


def vexpr(ast):
    k = ast[0]
    if k == "id":
        return ast[1]
    if k == "const":
        return "1'b1" if ast[1] else "1'b0"
    if k == "not":
        return f"~{vexpr(ast[1])}"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({vexpr(ast[1])} {op} {vexpr(ast[2])})"


def nearest(values, target):
    """Index of the value closest to target on a log scale (the lower one on a tie)."""
    return min(range(len(values)), key=lambda k: (abs(math.log(values[k] / target)), k))


def mid_point(tab, second=None):
    """(index_1, index_2, value) at the kit's mid point: the 7-point kit indices'
    4th entries (0.3294 ns slew, 0.0648 pF load), or on a coarser table the points
    nearest to them.  `second`: what index_2 holds, a load (default) or a slew
    (constraint tables: related pin slew)."""
    i1, i2, v = tab
    if len(i1) == 7 and len(i2) == 7:
        a, b = MID, MID
    else:
        a = nearest(i1, MID_SLEW)
        b = 0 if i2 == [None] else nearest(i2, second or MID_LOAD)   # 1-D: a pulse width
    return i1[a], i2[b], v[a][b]


def state_lines(seq):
    """The stored state IQ (and IQN) of a flip-flop or latch, as the Liberty
    ff/latch group names it: a flip-flop takes next_state at the rising clock
    edge, an active-low clear forces 0; a latch follows data_in while enabled.
    A PFD's IUP/IDN (its statetable): a rising edge sets its own bit, or clears
    both when the other is set; blocking assignments, so two edges in one time
    step reset both, as the statetable's R R row says.  From the unknown power-up
    state (x) an edge sets its own bit and clears the other: one edge of each
    input leaves a known state, as in the circuit."""
    if seq["kind"] == "pfd":
        a, b = seq["up_on"], seq["dn_on"]
        return ["  reg IUP, IDN;",
                f"  always @(posedge {a}) if (IDN === 1'b1) {{IUP, IDN}} = 2'b00; else {{IUP, IDN}} = 2'b10;",
                f"  always @(posedge {b}) if (IUP === 1'b1) {{IUP, IDN}} = 2'b00; else {{IUP, IDN}} = 2'b01;"]
    if seq["kind"] == "ff":
        c, d, r = seq["clocked_on"], seq["next_state"], seq.get("clear")
        if r:
            body = [f"  always @(posedge {c} or negedge {r})",
                    f"    if (!{r}) IQ <= 1'b0;", f"    else IQ <= {d};"]
        else:
            body = [f"  always @(posedge {c}) IQ <= {d};"]
    else:
        e, d = seq["enable"], seq["data_in"]
        body = [f"  always @({e} or {d})", f"    if ({e}) IQ <= {d};"]
    return ["  reg IQ;", "  wire IQN = ~IQ;"] + body


def comb_paths(tabs):
    """(input => output) paths of a combinational cell: cell_rise, cell_fall."""
    paths = []
    for (o, i, kind) in sorted(tabs):
        if kind != "cell_rise":
            continue
        _, _, r = mid_point(tabs[(o, i, "cell_rise")])
        _, _, f = mid_point(tabs[(o, i, "cell_fall")])
        paths.append(f"    ({i} => {o}) = ({r:.4f}, {f:.4f});")
    return paths


# Liberty timing check -> Verilog system task (worst of the rise/fall tables at
# the mid point); the kit's sg13g2_stdcell.v writes the same checks
CHECKS = {"setup_rising": "$setup({pin}, posedge {rel}, {v:.4f});",
          "hold_rising": "$hold(posedge {rel}, {pin}, {v:.4f});",
          "setup_falling": "$setup({pin}, negedge {rel}, {v:.4f});",
          "hold_falling": "$hold(negedge {rel}, {pin}, {v:.4f});",
          "recovery_rising": "$recovery(posedge {pin}, posedge {rel}, {v:.4f});",
          "removal_rising": "$removal(posedge {pin}, posedge {rel}, {v:.4f});"}


def seq_paths(seq, tabs, checks):
    """Edge-sensitive paths (clock/enable to Q, clear to Q, a latch's D to Q)
    and the timing checks of a flip-flop or latch (a PFD: each rising edge to the
    output it sets and the one it resets)."""
    if seq["kind"] == "pfd":
        paths = []
        for pin, o, kind, val in ((seq["up_on"], seq["up"], "cell_rise", "1'b1"), (seq["up_on"], seq["dn"], "cell_fall", "1'b0"),
                                  (seq["dn_on"], seq["dn"], "cell_rise", "1'b1"), (seq["dn_on"], seq["up"], "cell_fall", "1'b0")):
            _, _, v = mid_point(tabs[(o, pin, kind)])
            paths.append(f"    (posedge {pin} => ({o} : {val})) = ({v:.4f}, {v:.4f});")
        return paths
    outs = [o for o in (seq["q"], seq.get("qn")) if o]
    src = seq["next_state"] if seq["kind"] == "ff" else seq["data_in"]
    edge_pin = seq["clocked_on"] if seq["kind"] == "ff" else seq["enable"]
    paths = []
    for o in outs:
        pol = "" if o == seq["q"] else "-"
        if (o, edge_pin, "cell_rise") in tabs:
            _, _, r = mid_point(tabs[(o, edge_pin, "cell_rise")])
            _, _, f = mid_point(tabs[(o, edge_pin, "cell_fall")])
            paths.append(f"    (posedge {edge_pin} => ({o} {pol}: {src})) = ({r:.4f}, {f:.4f});")
        r = seq.get("clear")
        if r:
            kind = "cell_fall" if o == seq["q"] else "cell_rise"
            _, _, v = mid_point(tabs[(o, r, kind)])
            val = "1'b0" if o == seq["q"] else "1'b1"
            paths.append(f"    (negedge {r} => ({o} : {val})) = ({v:.4f}, {v:.4f});")
        if seq["kind"] == "latch" and (o, src, "cell_rise") in tabs:
            _, _, rr = mid_point(tabs[(o, src, "cell_rise")])
            _, _, ff = mid_point(tabs[(o, src, "cell_fall")])
            paths.append(f"    ({src} => {o}) = ({rr:.4f}, {ff:.4f});")
    worst = {}
    for (pin, rel, tt, kind), tab in checks.items():
        worst[(pin, rel, tt)] = max(worst.get((pin, rel, tt), float("-inf")), mid_point(tab, MID_SLEW)[2])
    for (pin, rel, tt), v in sorted(worst.items()):
        if tt in CHECKS:
            paths.append("    " + CHECKS[tt].format(pin=pin, rel=rel, v=v))
        elif tt == "min_pulse_width":
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if (pin, rel, tt, kind) in checks:
                    paths.append(f"    $width({edge} {pin}, {mid_point(checks[(pin, rel, tt, kind)], MID_SLEW)[2]:.4f});")
    return paths


def module(desc, libcell):
    name = desc["cell"]
    ins = [p for p, k in desc["pins"].items() if k == "input"]
    outs = [p for p, k in desc["pins"].items() if k == "output"]
    seq = desc.get("sequential")
    ports = outs + ins
    L = ["`celldefine", f"module {name} ({', '.join(ports)});"]
    for o in outs:
        L.append(f"  output {o};")
    for i in ins:
        L.append(f"  input {i};")
    if seq:
        L += state_lines(seq)
    for o in outs:
        ast, _ = boolfn.parse(desc["functions"][o])
        L.append(f"  assign {o} = {vexpr(ast)};")
    paths = []
    if libcell is not None:
        tabs = liberty.timing_tables(libcell)
        paths = seq_paths(seq, tabs, liberty.constraint_tables(libcell)) if seq else comb_paths(tabs)
    if paths:
        L += ["  specify", *paths, "  endspecify"]
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def sequence_testbench(cell, ins, outs, init, events, samples):
    """An Icarus testbench that drives a model with a stimulus (initial levels,
    [(t50 s, pin, level)]) and prints "S<k> <q>" of the first output at each
    sample time (s): the logic side of the sequence check of sequential.py."""
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
         f"  {cell} dut ({', '.join(f'.{p}({p})' for p in outs + ins)});", "  initial begin"]
    L += [f"    {p} = 1'b{init[p]};" for p in ins]
    timed = sorted([(t, 0, f"{p} = 1'b{lvl};") for t, p, lvl in events]
                   + [(t, 1, f'$display("S{k} %b", {outs[0]});') for k, t in enumerate(samples)])
    now = 0.0
    for t, _, stmt in timed:
        ns = round(t * 1e9, 3)
        if ns > now:
            L.append(f"    #{ns - now:.3f};")
            now = ns
        L.append(f"    {stmt}")
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def run_sequence(model_text, cell, ins, outs, init, events, samples, workdir):
    """Q (0, 1 or None for x/z) of a model at each sample of a stimulus, by Icarus
    (iverilog -gspecify: the specify path delays apply)."""
    os.makedirs(workdir, exist_ok=True)
    model, tb, exe = (os.path.join(workdir, n) for n in ("model.v", "tb.v", "tb.vvp"))
    with open(model, "w") as f:
        f.write("`timescale 1ns/1ps\n" + model_text)
    with open(tb, "w") as f:
        f.write(sequence_testbench(cell, ins, outs, init, events, samples))
    p = subprocess.run(["iverilog", "-gspecify", "-o", exe, model, tb], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, timeout=60)
    if p.returncode:
        raise RuntimeError(f"vvp: {p.stdout.strip()} {p.stderr.strip()}")
    got = dict(ln.split() for ln in p.stdout.splitlines() if ln.startswith("S"))
    return [int(got[f"S{k}"]) if got.get(f"S{k}") in ("0", "1") else None for k in range(len(samples))]


def generate(lib_path, descs):
    with open(lib_path) as f:
        text = f.read()
    root = liberty.parse(text).one("library")
    cells = {c.args[0]: c for c in root.find("cell")}
    tmpl = root.find("lu_table_template")[0]
    i1 = liberty.floats(tmpl.complex["index_1"][0][0])
    i2 = liberty.floats(tmpl.complex["index_2"][0][0])
    s, c = i1[min(MID, len(i1) - 1)], i2[min(MID, len(i2) - 1)]
    out = ["// Budrift row cells: behavioural models (generated by char/cmos/verilog.py).",
           f"// Path delays: cell_rise/cell_fall of {os.path.basename(lib_path)} "
           f"({root.args[0]}) at input slew {s:g} ns, load {c:g} pF",
           "// (the mid point of the kit's 7x7 sg13g2_inv_1 indices).",
           "`timescale 1ns/1ps", ""]
    for d in descs:
        if d["cell"] not in cells:
            raise KeyError(f"{d['cell']} is not in {lib_path}")
        out.append(module(d, cells[d["cell"]]))
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--desc", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    descs = []
    for p in sorted(glob.glob(os.path.join(a.desc, "*.json"))):
        with open(p) as f:
            descs.append(json.load(f))
    text = generate(a.lib, descs)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    print(f"wrote {a.out} ({len(descs)} modules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
