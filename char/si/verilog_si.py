#!/usr/bin/env python3
"""Behavioural Verilog with specify blocks for the SI slices.

    verilog_si.py --lib lib/lib/budrift_si_tt.lib --out lib/verilog/budrift_si.v

One module per cell of the SI tt Liberty (sorted by name).  Ports: the signal
pins in Liberty order (VBP included: it is a port of every slice, an analog bias
input with no logic function); no supply pins.  Logic value 1 on a current pin
means the nominal current flows (see the Liberty pin comments).
Function: each output's Liberty `function` as a continuous assignment; the
latch group (preset S, clear R, both asserted -> Q = QB = 1 as measured; or, the
TDC slice's sampler, data_in transparent while enable is high) as a
level-sensitive always block.  Path delays: cell_rise / cell_fall of the tt
Liberty at input slew SLEW (a point of each table's template), written in the
header; the slice's setup/hold as a $setuphold check.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cmos"))
import boolfn    # noqa: E402
import liberty   # noqa: E402
from verilog import vexpr   # noqa: E402  (one Boolean-to-Verilog printer for both libraries)

SLEW = 0.15      # ns: the SI slices' typical input edge (inverter output fall ~0.13-0.24 ns)


def at_slew(table, templates):
    """The value of a 1-D table at input slew SLEW (an index_1 point of its template)."""
    index = templates[table.args[0]]
    if SLEW not in index:
        raise liberty.LibertyError(f"input slew {SLEW} ns is not an index_1 point of {table.args[0]} ({index})")
    return liberty.floats(table.complex["values"][0][0])[index.index(SLEW)]


def arcs(cell, templates):
    """{(out, related): (rise, fall)} in ns at input slew SLEW from the 1-D tables
    (templates: {template name: index_1})."""
    out = {}
    for pin in cell.find("pin"):
        for tg in pin.find("timing"):
            if tg.attrs.get("timing_type", "combinational") not in ("combinational", "preset", "clear",
                                                                    "rising_edge"):
                continue                           # setup/hold checks are not paths
            rel = tg.attrs["related_pin"].strip('"')
            v = {kind: at_slew(tg.one(kind), templates) for kind in ("cell_rise", "cell_fall") if tg.find(kind)}
            # a preset (clear) arc has only the rise (fall): the other edge of the output
            # never follows that input, so the path carries the one measured value for both
            r, f = v.get("cell_rise", v.get("cell_fall")), v.get("cell_fall", v.get("cell_rise"))
            out[(pin.args[0], rel)] = (r, f)
    return out


def checks(cell):
    """$setuphold lines of the constraint groups (a data pin against the closing edge of a latch
    enable; scalar tables, rising data: the only ones the Liberty has)."""
    out, lim = [], {}
    for pin in cell.find("pin"):
        for tg in pin.find("timing"):
            tt = tg.attrs.get("timing_type", "")
            if tt in ("setup_falling", "hold_falling"):
                rel = tg.attrs["related_pin"].strip('"')
                lim.setdefault((pin.args[0], rel), {})[tt.split("_")[0]] = \
                    liberty.floats(tg.one("rise_constraint").complex["values"][0][0])[0]
    for (d, en), v in sorted(lim.items()):
        out.append(f"    $setuphold(negedge {en}, posedge {d}, {v['setup']:.4f}, {v['hold']:.4f});")
    return out


def module(cell, templates):
    name = cell.args[0]
    pins = [(p.args[0], p.attrs.get("direction", "input")) for p in cell.find("pin")]
    outs = [p for p, d in pins if d == "output"]
    L = ["`celldefine", f"module {name} ({', '.join(p for p, _ in pins)});"]
    L += [f"  {d} {p};" for p, d in pins]
    latch = cell.find("latch")
    funcs = {p.args[0]: p.attrs.get("function", "").strip('"') for p in cell.find("pin")}
    if latch and "enable" in latch[0].attrs:      # a D latch (the TDC slice's sampler)
        g = latch[0]
        iq, iqn = (a.strip() for a in g.args)
        en, dat = g.attrs["enable"].strip('"'), g.attrs["data_in"].strip('"')
        L += [f"  reg {iq}, {iqn};",
              f"  always @* begin  // transparent while {en} is high, holds once it falls",
              f"    if ({en}) begin {iq} = {dat}; {iqn} = !{dat}; end",
              "  end"]
        for o in outs:
            ast, _ = boolfn.parse(funcs[o]) if funcs[o] not in (iq, iqn) else (None, None)
            L.append(f"  assign {o} = {funcs[o] if ast is None else vexpr(ast)};")
    elif latch:
        g = latch[0]
        iq, iqn = (a.strip() for a in g.args)
        pre, clr = g.attrs["preset"].strip('"'), g.attrs["clear"].strip('"')
        both = (g.attrs.get("clear_preset_var1", "L"), g.attrs.get("clear_preset_var2", "L"))
        bits = {"H": "1'b1", "L": "1'b0"}
        L += [f"  reg {iq}, {iqn};",
              f"  always @* begin  // {pre} sets, {clr} resets, neither: hold",
              f"    if ({pre} && {clr}) begin {iq} = {bits[both[0]]}; {iqn} = {bits[both[1]]}; end",
              f"    else if ({pre}) begin {iq} = 1'b1; {iqn} = 1'b0; end",
              f"    else if ({clr}) begin {iq} = 1'b0; {iqn} = 1'b1; end",
              "  end"]
        for o in outs:
            L.append(f"  assign {o} = {funcs[o]};")
    else:
        for o in outs:
            ast, _ = boolfn.parse(funcs[o])
            L.append(f"  assign {o} = {vexpr(ast)};")
    paths = [f"    ({i} => {o}) = ({r:.4f}, {f:.4f});" for (o, i), (r, f) in sorted(arcs(cell, templates).items())]
    if paths:
        L += ["  specify", *paths, *checks(cell), "  endspecify"]
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def generate(lib_path):
    with open(lib_path) as f:
        root = liberty.parse(f.read()).one("library")
    cells = sorted(root.find("cell"), key=lambda c: c.args[0])
    templates = {t.args[0]: liberty.floats(t.complex["index_1"][0][0]) for t in root.find("lu_table_template")}
    out = ["// Budrift SI slices: behavioural models (generated by char/si/verilog_si.py).",
           f"// Path delays: cell_rise/cell_fall of {os.path.basename(lib_path)} ({root.args[0]})",
           f"// at input slew {SLEW:g} ns; logic 1 on a current pin = the nominal current flows.",
           "`timescale 1ns/1ps", ""]
    out += [module(c, templates) for c in cells]
    return "\n".join(out), len(cells)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="verilog_si.py", description=__doc__.split("\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text, n = generate(a.lib)
    except (OSError, KeyError, liberty.LibertyError) as e:
        sys.exit(f"verilog_si.py: error: {a.lib}: {e}")
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    print(f"wrote {a.out} ({n} modules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
