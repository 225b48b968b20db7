#!/usr/bin/env python3
"""Liberty of the SI cells (lib/lib/budrift_si_{tt,ss,ff}.lib) from the extracted-netlist
measurements of char/si/libchar.py (build/si_logic/lib/results.json).

Cells: the cell table's "liberty" cells (cells.LIB_CELLS: inverters, NOR2/NOR3 fanout 1 and 2,
latch, V-I, I-V) and its analog cells, measured by char/si/analog.py (si_bias, si_cascode_bias,
si_dco_bank_lo/hi).
(tbuf_c50f is a CMOS row cell: its 7x7 NLDM model is in budrift_{tt,ss,ff}.lib.)

Conventions written into the file header:
- a current-mode pin carries 0 (logic 0) or the bias current I = 20 uA (logic 1); its
  "voltage" thresholds apply to that current: delay from input 50 % to output 50 %,
  transition 20-80 % of the swing. Voltage pins (si_vi IN, si_iv OUT) are ordinary.
- timing: 1-D tables over the input slew (input_net_transition), measured with a
  current-mode driver (ideal source, linear edge) and the current-mode load the slices are
  used with (an extracted si_inv_f1 input per output; si_iv drives the tapered buffer
  tbuf_c50f), at nominal bias (extracted si_bias fed 20 uA). The load is fixed, so the
  tables have no load index.
- capacitance only on voltage inputs (measured input charge / VDD); current inputs are
  low-impedance diode nodes, their capacitance does not enter the delay model.
- VBP: the analog bias input (gate of the PMOS current sources, on the Metal3 line from
  si_bias), no timing; si_bias's VBP is the reference-current node (inout).
- analog cells: pins documented as analog, no function, no timing; power = their measured
  supply current x VDD at the nominal reference (20 uA per bias branch; the DCO bank at its
  unit current 3 uA, per code state); the bank's code bits carry their measured capacitance.
- power: an SI cell draws a near-constant supply current, written as leakage_power per
  input state (mean supply current of the settled state x VDD) and cell_leakage_power
  (their mean); no internal_power tables (the dynamic part is the ripple, reported in
  reports/si_logic.md).
- si_latch_rs: an S/R latch (preset S, clear R; S = R = 1 gives Q = QB = 1) with
  non-sequential setup/hold of S against the falling (releasing) edge of R, found by
  bisection over the R slew (libchar.latch_setup_hold).
- si_tdc_slice (kind tdc_slice, per-pin current/voltage): OUT = IN through the SI delay (current);
  D (CMOS) = IQ of a latch with data IN, transparent while STOPN (CMOS) is high; arcs IN -> OUT,
  IN -> D, STOPN rising -> D at two input slews of its own (template si_slew_si_tdc_slice);
  setup/hold of IN rising against STOPN falling, scalar at one STOPN slew
  (libchar.slice_setup_hold). Its VBP is inout: the slice carries its own bias diode, the
  benches draw 20 uA out of it (no si_bias).
- si_dco_stage (kind inv): an SI inverter slice, written as every inverter.
- si_bbpd (kind bbpd, CMOS pins): a latch group IQ (preset A & !B, clear !A & B: the first clock
  to rise wins), UP = A & (!B | IQ), DN = B & (!A | IQN); arcs A -> UP and B -> DN both ways, the
  other clock falling -> rise, at two input slews of its own (bbpd_pins). Own bias diode, as the
  TDC slice's.

Usage: liberty.py --results results.json --analog si_analog.json --stats-dir build/cells --corner tt --out FILE
"""
import argparse
import json
import os
import sys

CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40)}
TS_SLEW_NS = 0.15       # the STOPN slew of the TDC slice's setup/hold (libchar.TS_SLEW_STOP)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import analog  # noqa: E402  (the analog cells' code bits)
import cells as ct  # noqa: E402  (the cell table: kind, inputs, outputs)


def cell_entry(name):
    """(inputs, outputs, function per output, voltage pins) of a logic cell of the table."""
    c = ct.CELLS[name]
    kind = ct.KINDS[c.kind]
    fn = "!(" + "|".join(c.inputs) + ")" if kind.function == "nor" else kind.function
    vpins = set(c.inputs if kind.current_in is False else ()) | set(c.outputs if kind.current_out is False else ())
    return list(c.inputs), list(c.outputs), fn, vpins


# cell -> (inputs, outputs, function per output, voltage pins)
CELLS = {c: cell_entry(c) for c in ct.LIB_CELLS}


# analog cells: no logic, measured by char/si/analog.py
ANALOG = ct.ANALOG_CELLS
BANK_BITS = analog.BANK_BITS


def die(msg):
    print(f"liberty: error: {msg}", file=sys.stderr)
    sys.exit(2)


def vals(xs):
    return '"' + ", ".join(f"{x:.4f}" for x in xs) + '"'


def pin_lines(name, direction, comment, cap=None, function=None):
    L = [f"    pin ({name}) {{", f"      direction : {direction};", f"      /* {comment} */"]
    if cap is not None:
        L.append(f"      capacitance : {cap:.5f};")
    if function:
        L.append(f'      function : "{function}";')
    L += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    return L


def arc_lines(rel, sense, ttype, tabs, template="si_slew"):
    L = ["      timing () {", f'        related_pin : "{rel}";']
    if sense:
        L.append(f"        timing_sense : {sense};")
    if ttype:
        L.append(f"        timing_type : {ttype};")
    for kind, xs in tabs:
        L.append(f"        {kind} ({template}) {{ values ({vals(xs)}); }}")
    return L + ["      }"]


def cell_slews(res, cell):
    """The input slews a cell was measured at (a kind may have its own: libchar.SLEWS_KIND)."""
    return res.get("cell_slews", {}).get(cell, res["slews"])


def template(res, cell):
    """The name of the cell's delay template: si_slew, or si_slew_CELL for slews of its own."""
    return "si_slew" if cell_slews(res, cell) == res["slews"] else f"si_slew_{cell}"


def collect(res, corner):
    """{cell: {slew_index: run}} of the arc runs of one corner."""
    out = {}
    for r in res["arc"]:
        if r.get("corner") != corner:
            continue
        if not r.get("ok") or "arcs" not in r:
            die(f"{r.get('cell')}@{corner} slew {r.get('slew')}: bench failed ({r.get('error', 'truth table')})")
        out.setdefault(r["cell"], {})[cell_slews(res, r["cell"]).index(r["slew"])] = r
    return out


def tdc_slice_pins(cell, runs, n, tmpl, sh, corner, results):
    """The pins of a TDC slice (kind tdc_slice): IN -> OUT the SI delay; D = IQ of a latch with
    data IN, enabled while STOPN is high (transparent) and closing when STOPN falls; IN's
    setup/hold against STOPN falling (scalar: one STOPN slew, IN rising: the start edge)."""
    def tabs(key_r, key_f):
        return [("cell_rise", series(runs, key_r, "arcs", n, cell)),
                ("rise_transition", series(runs, key_r, "trans", n, cell)),
                ("cell_fall", series(runs, key_f, "arcs", n, cell)),
                ("fall_transition", series(runs, key_f, "trans", n, cell))]

    L = ["    latch (IQ, IQN) {", '      enable : "STOPN";', '      data_in : "IN";', "    }"]
    L += pin_lines("IN", "input", "current-mode input: logic 1 = 20 uA into the pin (the start edge of the "
                   "delay line); the data of the sampling latch")
    L.append(f"      /* IN rising vs STOPN falling (midpoints), STOPN slew {TS_SLEW_NS:g} ns; bisection: setup = D "
             "takes IN within 110 % of its delay, hold = D keeps its value (libchar.slice_setup_hold); IN falling "
             "is the line's reset, made with STOPN high: not checked */")
    for side, ttype in (("setup", "setup_falling"), ("hold", "hold_falling")):
        r = sh.get(side)
        if not r or "value" not in r or abs(r["slew"] * 1e9 - TS_SLEW_NS) > 1e-9:
            die(f"{results}: {cell}@{corner}: no {side} of IN rising vs STOPN at slew {TS_SLEW_NS:g} ns "
                f"({r.get('error', r.get('slew')) if r else 'not run'})")
        L += ["      timing () {", '        related_pin : "STOPN";', f"        timing_type : {ttype};",
              f'        rise_constraint (scalar) {{ values ("{r["value"] * 1e9:.4f}"); }}', "      }"]
    L.append("    }")
    cap = pin_cap(runs, n, cell, "STOPN")
    L += pin_lines("STOPN", "input", "voltage input (CMOS levels), active low: the sampling latch is transparent "
                   "while STOPN is high and holds D once it falls", cap=cap) + ["      clock : true;", "    }"]
    L += pin_lines("VBP", "inout", "analog: the slice's own 1:1 PMOS bias diode is on this node: draw the bias "
                   "current (20 uA per slice; a line of N slices: N x 20 uA) out of it; no timing") + ["    }"]
    L += pin_lines("OUT", "output", "current-mode output: sources 20 uA (logic 1) into the next slice's IN",
                   function="IN")
    L += arc_lines("IN", "positive_unate", None, tabs("INr->OUTr", "INf->OUTf"), tmpl) + ["    }"]
    L += pin_lines("D", "output", "voltage output (CMOS levels): the thermometer bit, IN sampled by STOPN",
                   function="IQ")
    L += arc_lines("IN", "positive_unate", None, tabs("INr->Dr", "INf->Df"), tmpl)
    L += arc_lines("STOPN", None, "rising_edge", tabs("STOPNr->Dr", "STOPNr->Df"), tmpl)
    return L + ["    }"]


def bbpd_pins(cell, runs, n, tmpl):
    """The pins of a bang-bang phase-detector slice (kind bbpd): clocks A and B (CMOS) decide the
    latch IQ = A rose first (preset while A & !B, clear while !A & B, held while both are high);
    UP = A & (!B | IQ), DN = B & (!A | IQN): both 0 while both clocks are low.  A clock's own
    output follows it both ways (positive unate); the other clock only makes it rise, by falling
    (B falling after B won hands the decision to A: UP rises)."""
    def tab(key, e):
        return [(f"cell_{e}", series(runs, key, "arcs", n, cell)), (f"{e}_transition", series(runs, key, "trans", n, cell))]

    L = ["    latch (IQ, IQN) {", '      preset : "A & !B";', '      clear : "!A & B";', "    }"]
    for p in ("A", "B"):
        cap = pin_cap(runs, n, cell, p)
        L += pin_lines(p, "input", "voltage input (CMOS levels): a clock; the first to rise decides UP / DN",
                       cap=cap) + ["    }"]
    L += pin_lines("VBP", "inout", "analog: the slice's own 1:1 PMOS bias diode is on this node: draw the bias "
                   "current (20 uA) out of it; no timing") + ["    }"]
    for o, own, other, iq in (("UP", "A", "B", "IQ"), ("DN", "B", "A", "IQN")):
        L += pin_lines(o, "output", f"voltage output (CMOS levels): {own} rose first (valid while both clocks are "
                       "high; 0 while both are low)", function=f"{own} & (!{other} | {iq})")
        L += arc_lines(own, "positive_unate", None, tab(f"{own}r->{o}r", "rise") + tab(f"{own}f->{o}f", "fall"), tmpl)
        L += arc_lines(other, "negative_unate", None, tab(f"{other}f->{o}r", "rise"), tmpl) + ["    }"]
    return L


def pin_cap(runs, n, cell, pin):
    """A voltage input's capacitance (pF): the largest over the slew runs of its input charge / VDD
    (logic.delays; every voltage input rises alone in each run's sequence, so every run has it).
    A run without it is a missing measurement: an error, never a 0.  (A current input has none,
    by design: pin_lines is given no capacitance for it.)"""
    xs = []
    for i in range(n):
        v = runs[i].get("cin", {}).get(pin)
        if v is None:
            die(f"{cell}: no input capacitance of {pin} at slew index {i}")
        xs.append(v)
    return max(xs) * 1e12


def series(runs, key, what, n, cell):
    xs = []
    for i in range(n):
        v = runs[i][what].get(key)
        # a delay may be negative (si_vi with a slow input edge: its output crosses 50 % before
        # the input reaches VDD/2); a transition may not
        if v is None or (what == "trans" and v <= 0):
            die(f"{cell}: arc {key} has no {what} at slew index {i}")
        xs.append(v * 1e9)
    return xs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", required=True)
    ap.add_argument("--stats-dir", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--analog", help="char/si/analog.py results.json (bias, cascode bias, DCO bank)")
    ap.add_argument("--cells", default=",".join(list(CELLS) + ANALOG),
                    help="subset to write (the regression tests build single-cell files)")
    a = ap.parse_args()
    want = a.cells.split(",")
    bad = [c for c in want if c not in CELLS and c not in ANALOG]
    if bad:
        die(f"unknown cell(s) {bad}")
    if a.corner not in CORNERS:
        die(f"unknown corner {a.corner}: use tt, ss, ff")
    vdd, temp = CORNERS[a.corner]
    res = json.load(open(a.results))
    slews = res["slews"]
    n = len(slews)
    by = collect(res, a.corner)
    sh = {(r["side"], slews.index(r["slew"])): r for r in res.get("latch", []) if r["corner"] == a.corner}
    slice_sh = {(r["cell"], r["side"]): r for r in res.get("slice_sh", []) if r["corner"] == a.corner}
    idx = vals([s * 1e9 for s in slews])
    L = [f"library (budrift_si_{a.corner}) {{",
         f'  comment : "Budrift SI cells, ngspice on Magic-extracted netlists, mos_{a.corner} {vdd} V {temp} C, '
         f'bias 20 uA. Current-mode pins: logic 1 = 20 uA, thresholds and slews refer to the current. '
         f'Written by char/si/liberty.py from char/si/libchar.py";',
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1,pf);", '  pulling_resistance_unit : "1kohm";',
         "  input_threshold_pct_rise : 50;", "  output_threshold_pct_rise : 50;",
         "  input_threshold_pct_fall : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
         f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);",
         f"  operating_conditions (budrift_si_{a.corner}) {{", "    process : 1;",
         f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
         f"  default_operating_conditions : budrift_si_{a.corner};",
         "  /* delay/transition vs input slew (20-80 %) at the fixed current-mode load */",
         "  lu_table_template (si_slew) {", "    variable_1 : input_net_transition;",
         f"    index_1 ({idx});", "  }",
         "  /* latch setup/hold vs the slew of the related (clocking) input */",
         "  lu_table_template (si_sh) {", "    variable_1 : related_pin_transition;",
         f"    index_1 ({idx});", "  }"]
    for cell in CELLS:      # cells with input slews of their own (a template each)
        if cell in want and template(res, cell) != "si_slew":
            L += [f"  /* {cell}: delay/transition at {len(cell_slews(res, cell))} input slews (CI time) */",
                  f"  lu_table_template ({template(res, cell)}) {{", "    variable_1 : input_net_transition;",
                  f"    index_1 ({vals([s * 1e9 for s in cell_slews(res, cell)])});", "  }"]
    for cell, (ins, outs, fn, vpins) in CELLS.items():
        if cell not in want:
            continue
        n = len(cell_slews(res, cell))
        runs = by.get(cell, {})
        if sorted(runs) != list(range(n)):
            die(f"{a.results}: {cell}@{a.corner}: measured slews {sorted(runs)} of {n}")
        stats = json.load(open(os.path.join(a.stats_dir, cell, f"{cell}.stats.json")))
        area = float(stats["width_um"]) * float(stats["height_um"])
        r0 = runs[0]
        # supply current per settled input state (mean over the state's windows, all slew runs)
        states = {}
        for i in range(n):
            for row in runs[i]["rows"]:
                states.setdefault(tuple(row["in"]), []).append(row["idd"])
        leak = {s: sum(v) / len(v) * vdd * 1e9 for s, v in states.items()}   # nW
        cell_leak = sum(leak.values()) / len(leak)
        L += [f"  cell ({cell}) {{", f"    area : {area:.4f};", "    dont_touch : true;",
              f"    /* supply current {cell_leak / vdd * 1e-3:.2f} uA mean over the input states; ripple p-p {r0['idd']['pp'] * 1e6:.1f} uA "
              f"at slew {cell_slews(res, cell)[0] * 1e9:g} ns"
              + (", its own bias diode's 20 uA included" if ct.CELLS[cell].bias is None else "") + " */",
              f"    cell_leakage_power : {cell_leak:.2f};"]
        for s, p in sorted(leak.items()):
            when = "&".join(f"{'' if b else '!'}{x}" for x, b in zip(ins, s))
            L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {p:.2f};", "    }"]
        L += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
        if ct.CELLS[cell].kind == "tdc_slice":
            L += tdc_slice_pins(cell, runs, n, template(res, cell),
                                {s: slice_sh.get((cell, s)) for s in ("setup", "hold")}, a.corner, a.results) + ["  }"]
            continue
        if ct.CELLS[cell].kind == "bbpd":
            L += bbpd_pins(cell, runs, n, template(res, cell)) + ["  }"]
            continue
        if cell == "si_latch_rs":
            L += ["    latch (IQ, IQN) {", '      preset : "S";', '      clear : "R";',
                  "      clear_preset_var1 : H;", "      clear_preset_var2 : H;", "    }"]
        for p in ins:
            if p in vpins:
                cap = pin_cap(runs, n, cell, p)
                L += pin_lines(p, "input", "voltage input (CMOS levels)", cap=cap)
            else:
                L += pin_lines(p, "input", "current-mode input: logic 1 = 20 uA into the pin (diode), 0 = ~0")
            if cell == "si_latch_rs" and p == "S":
                for side, ttype in (("setup", "non_seq_setup_falling"), ("hold", "non_seq_hold_falling")):
                    xs = []
                    for i in range(n):
                        r = sh.get((side, i))
                        if not r or "value" not in r:
                            die(f"si_latch_rs@{a.corner}: no {side} at R slew index {i} "
                                f"({r.get('error') if r else 'not run'})")
                        xs.append(r["value"] * 1e9)
                    L += ["      /* S release vs R release (both asserted before); bisection, 10 % push-out */",
                          "      timing () {", '        related_pin : "R";', f"        timing_type : {ttype};",
                          f"        fall_constraint (si_sh) {{ values ({vals(xs)}); }}", "      }"]
            L.append("    }")
        if ct.CELLS[cell].bias == "si_cascode_bias":      # the cascoded slices (issue 16)
            L += pin_lines("VBP", "input", "analog bias: gate of the PMOS current sources M3, the Metal3 VBP line "
                           "from si_cascode_bias (20 uA reference); no timing") + ["    }"]
            L += pin_lines("VBPC", "input", "analog bias: gate of the PMOS cascodes, the Metal3 VBPC line (bias "
                           "track 1) from si_cascode_bias (20 uA reference); no timing")
        else:
            L += pin_lines("VBP", "input", "analog bias: gate of the PMOS current sources, the Metal3 VBP line "
                           "from si_bias (20 uA reference); no timing")
        L.append("    }")
        for o in outs:
            kind = "voltage output (CMOS levels)" if o in vpins else "current-mode output: sources 20 uA (logic 1) into the next SI input"
            if cell == "si_latch_rs":
                L += pin_lines(o, "output", kind, function="IQ" if o == "Q" else "IQN")
                if o == "Q":
                    arcs = [("S", "positive_unate", "preset", "Sr->Qr", "rise"),
                            ("R", "negative_unate", "clear", "Rr->Qf", "fall")]
                else:
                    arcs = [("S", "negative_unate", "clear", "Sr->QBf", "fall"),
                            ("R", "positive_unate", "preset", "Rr->QBr", "rise")]
                for rel, sense, ttype, key, e in arcs:
                    L += arc_lines(rel, sense, ttype,
                                   [(f"cell_{e}", series(runs, key, "arcs", n, cell)),
                                    (f"{e}_transition", series(runs, key, "trans", n, cell))])
            else:
                L += pin_lines(o, "output", kind, function=fn)
                for p in ins:
                    L += arc_lines(p, "negative_unate", None,
                                   [("cell_rise", series(runs, f"{p}f->{o}r", "arcs", n, cell)),
                                    ("rise_transition", series(runs, f"{p}f->{o}r", "trans", n, cell)),
                                    ("cell_fall", series(runs, f"{p}r->{o}f", "arcs", n, cell)),
                                    ("fall_transition", series(runs, f"{p}r->{o}f", "trans", n, cell))])
            L.append("    }")
        L.append("  }")
    L += analog_cells(a, want, vdd)
    L.append("}")
    write(a.out, L)


def analog_cells(a, want, vdd):
    """The analog cells (no logic function, no timing) from char/si/analog.py:
    power = the measured supply current x VDD; code inputs with their measured capacitance."""
    want = [c for c in ANALOG if c in want]
    if not want:
        return []
    if not a.analog or not os.path.exists(a.analog):
        die(f"{a.analog}: analog-cell results missing (char/si/analog.py)")
    r = json.load(open(a.analog))
    k = a.corner
    if k not in r["bias"] or k not in r["cin"]:
        die(f"{a.analog}: no analog-cell results at {k}")
    i0 = r["iref"] * 1e6
    iu = r["iu"] * 1e6
    L = []
    for cell in want:
        stats = json.load(open(os.path.join(a.stats_dir, cell, f"{cell}.stats.json")))
        L += [f"  cell ({cell}) {{", f"    area : {float(stats['width_um']) * float(stats['height_um']):.4f};",
              "    dont_touch : true;"]
        if cell == "si_bias":
            p = r["bias"][k]["idd_nom"] * vdd * 1e9
            L += [f"    /* supply current {p / vdd * 1e-3:.2f} uA with the {i0:g} uA reference drawn out of VBP "
                  f"(VBP = {r['bias'][k]['vbp_nom']:.3f} V) */", f"    cell_leakage_power : {p:.2f};"]
        elif cell == "si_cascode_bias":
            c = r["cascode"][k]
            p = c["idd_nom"] * vdd * 1e9
            L += [f"    /* supply current {p / vdd * 1e-3:.2f} uA with {i0:g} uA drawn out of VBP and of VBPC "
                  f"(VBP = {c['vbp_nom']:.3f} V, VBPC = {c['vbpc_nom']:.3f} V) */", f"    cell_leakage_power : {p:.2f};"]
        else:
            # the bank's current is set by all four bits: a half's power per own state is the
            # mean over the other half's states of its own supply current (the full 16-code
            # table is in reports/si_analog.md)
            bits = BANK_BITS[cell]
            side = "i_lo" if cell.endswith("_lo") else "i_hi"
            shift = 0 if cell.endswith("_lo") else 2
            rows = r["bank"][k]
            per = {}
            for row in rows:
                own = (row["code"] >> shift) & 3
                per.setdefault(own, []).append(row[side] * vdd * 1e9)
            leak = {s: sum(v) / len(v) for s, v in per.items()}
            L += [f"    /* supply current of this half with the bank's unit current Iu = {iu:g} uA into IREF; "
                  "per own code state, mean over the other half's states */",
                  f"    cell_leakage_power : {sum(leak.values()) / len(leak):.2f};"]
            for st, pw in sorted(leak.items()):
                when = "&".join(f"{'' if (st >> j) & 1 else '!'}{b}" for j, b in enumerate(bits))
                L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {pw:.2f};", "    }"]
        L += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
        if cell == "si_bias":
            L += pin_lines("VBP", "inout", f"analog: the reference current ({i0:g} uA) is drawn out of this node; "
                           "it is the VBP bias line of every abutting slice; no timing") + ["    }"]
        elif cell == "si_cascode_bias":
            L += pin_lines("VBP", "inout", f"analog: reference current ({i0:g} uA) drawn out of this node; gate line "
                           "of the M3 copies (Metal3 bias track 0); no timing") + ["    }"]
            L += pin_lines("VBPC", "inout", f"analog: a second {i0:g} uA drawn out of this node; gate line of the "
                           "cascode devices (Metal3 bias track 1); no timing") + ["    }"]
        else:
            L += pin_lines("IREF", "input", f"analog: the unit current Iu ({iu:g} uA nominal) into the bank's NMOS "
                           "reference diode (si_dco_bank_lo), the mirror gate line (Metal3 track 2); no timing") + ["    }"]
            for b in BANK_BITS[cell]:
                L += pin_lines(b, "input", "code bit (CMOS levels): switches a binary-weighted branch; static, no timing",
                               cap=r["cin"][k][b] * 1e12) + ["    }"]
            L += pin_lines("VBP", "inout", "analog output: the VBP bias line, (2 + code) x Iu through the PMOS "
                           "diodes, mirrored 1:1 into every slice's M3; no timing") + ["    }"]
        L.append("  }")
    return L


def write(path, L):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, path)


if __name__ == "__main__":
    main()
