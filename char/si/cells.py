"""The SI cell table: every cell char/si measures, one entry each.

An entry says what the benches need to know about a cell:
  kind      how a bench drives and judges it (KINDS below: current or voltage pins, the
            logic function, the truth-table sequence)
  inputs, outputs   signal pins (VBP/VDD/VSS are bound by every bench)
  measure   which measurements apply (MEASUREMENTS below); each measurement module takes
            its cells from this table, in table order
  bias      the cell that makes the bias line(s) in the benches (None: the cell makes
            or takes it itself, the analog benches bind it)
  desc      one line for the datasheet

Adding a cell of an existing kind is adding one entry here; a new kind also needs its
KINDS entry (and, for a new truth-table shape, its sequence in logic.py).
"""
from collections import namedtuple

# measurement -> what it is and which module makes it
MEASUREMENTS = {
    "ring": "rings.py: 11-stage ring (delay, swing, supply current) and 5-stage ring (max toggle rate)",
    "noise_margin": "rings.py: DC transfer (the noise margins of V. Subramanian, *Switched-Current Logic for "
                    "Digital Circuit Design* (1991), section 3.2) and butterfly of two stages",
    "ripple": "rings.py: supply ripple beside the kit inverter ring, 15-stage and R+C ring checks",
    "truth": "logic.py: truth table, delays, swing, supply current at tt/ss/ff/ss27",
    "liberty": "libchar.py: arcs vs input slew, DC transfer; its Liberty cell (liberty.py)",
    "setup_hold": "libchar.py: latch setup/hold by bisection",
    "bias": "analog.py: bias line(s) vs reference current, M3 copy output resistance",
    "bank": "analog.py: DCO bank current and VBP per code, code-input capacitance",
}

# kind -> (input pins carry current?, outputs carry current?, Liberty function or None,
#          the pins that carry CMOS voltages in a kind whose pins mix both (current_in/out None))
Kind = namedtuple("Kind", "current_in current_out function voltage_pins", defaults=((),))
KINDS = {
    "inv": Kind(True, True, "!IN"),
    "nor": Kind(True, True, "nor"),        # !(A|B|...) over the cell's inputs
    "latch": Kind(True, True, None),       # S/R latch: Liberty latch group, not a function
    "vi": Kind(False, True, "!IN"),
    "iv": Kind(True, False, "!IN"),
    "tbuf": Kind(False, False, None),      # CMOS row cell (its Liberty is budrift_*.lib)
    "chain": Kind(False, False, None),     # V-I -> 3 SI inverters -> I-V, a composite bench
    # TDC slice: IN -> OUT an SI delay (current), D = IN sampled by a gated latch that is
    # transparent while STOPN (CMOS) is high and holds once it falls; D is CMOS
    "tdc_slice": Kind(None, None, None, ("STOPN", "D")),
    # bang-bang phase detector: clocks A, B (CMOS) decide a latch (the first to rise wins), UP / DN
    # (CMOS) = which came first while both are high, both 0 while both are low (liberty.bbpd_pins)
    "bbpd": Kind(False, False, None),
    "bias": Kind(None, None, None),        # analog: no logic
    "bank": Kind(None, None, None),
}

Cell = namedtuple("Cell", "kind inputs outputs measure bias desc")


def cell(kind, inputs, outputs, measure, desc, bias="si_bias"):
    return Cell(kind, tuple(inputs), tuple(outputs), frozenset(measure), bias, desc)


LOGIC = ("truth", "liberty")
CELLS = {
    "si_inv_f1": cell("inv", ["IN"], ["OUT"], LOGIC + ("ring", "noise_margin", "ripple"),
                      "SI inverter, fanout 1"),
    "si_inv_f2": cell("inv", ["IN"], ["OUT1", "OUT2"], LOGIC + ("ring",), "SI inverter, fanout 2"),
    "si_inv_f3": cell("inv", ["IN"], ["OUT1", "OUT2", "OUT3"], LOGIC + ("ring",), "SI inverter, fanout 3"),
    "si_nor2_f1": cell("nor", ["A", "B"], ["OUT"], LOGIC, "SI NOR2"),
    "si_nor3_f1": cell("nor", ["A", "B", "C"], ["OUT"], LOGIC, "SI NOR3"),
    "si_nor2_f2": cell("nor", ["A", "B"], ["OUT1", "OUT2"], LOGIC, "SI NOR2, fanout 2"),
    "si_nor3_f2": cell("nor", ["A", "B", "C"], ["OUT1", "OUT2"], LOGIC, "SI NOR3, fanout 2"),
    "si_latch_rs": cell("latch", ["S", "R"], ["Q", "QB"], LOGIC + ("setup_hold",),
                        "SI RS latch (S/R current inputs, Q/QB current outputs)"),
    "si_vi": cell("vi", ["IN"], ["OUT"], LOGIC, "V-I translator (CMOS voltage in, SI current out)"),
    "si_iv": cell("iv", ["IN"], ["OUT"], LOGIC, "I-V translator (SI current in, CMOS voltage out)"),
    "tbuf_c50f": cell("tbuf", ["A"], ["Y"], ("truth",), "tapered CMOS buffer for 50 fF (si_iv's load)"),
    "chain": cell("chain", ["VIN"], ["OUT"], ("truth",), "si_vi -> 3 x si_inv_f1 -> si_iv (bench only)"),
    # cascoded current source (issue 16): M3 + cascode on VBPC, biased by si_cascode_bias
    "si_inv_f1c": cell("inv", ["IN"], ["OUT"], LOGIC + ("ring", "noise_margin", "ripple"),
                       "SI inverter, fanout 1, cascoded source", bias="si_cascode_bias"),
    "si_inv_f2c": cell("inv", ["IN"], ["OUT1", "OUT2"], LOGIC + ("ring",),
                       "SI inverter, fanout 2, cascoded sources", bias="si_cascode_bias"),
    "si_nor2_f1c": cell("nor", ["A", "B"], ["OUT"], LOGIC, "SI NOR2, cascoded source", bias="si_cascode_bias"),
    "si_bias": cell("bias", [], [], ("bias",), "bias cell: PMOS reference diode setting the VBP line",
                    bias=None),
    "si_cascode_bias": cell("bias", [], [], ("bias",), "cascode bias cell: VBP and VBPC lines for "
                            "cascoded current sources", bias=None),
    "si_dco_bank_lo": cell("bank", ["B0", "B1"], [], ("bank",), "DCO bias bank, low half: reference "
                           "diode, base branch, code bits B0 (x1) and B1 (x2)", bias=None),
    "si_dco_bank_hi": cell("bank", ["B2", "B3"], [], ("bank",), "DCO bias bank, high half: code bits "
                           "B2 (x4) and B3 (x8)", bias=None),
    # assembled by usecases/tdc/assemble.py from ten library cells, its own bias diode on VBP
    # (bias=None: the benches draw I0 out of its VBP, as a line draws N x I0 out of N slices)
    "si_tdc_slice": cell("tdc_slice", ["IN", "STOPN"], ["OUT", "D"], LOGIC + ("setup_hold",),
                         "TDC slice: IN -> OUT delay, D = IN latched by STOPN, own bias diode", bias=None),
    # assembled by usecases/dco/assemble.py: si_inv_f1 with IN/OUT on Metal4 to the slice's edges
    "si_dco_stage": cell("inv", ["IN"], ["OUT"], LOGIC, "DCO ring stage: SI inverter, IN/OUT at the edges "
                         "(abutted stages chain)"),
    # assembled by usecases/pd/assemble.py from six library cells, its own bias diode on VBP
    "si_bbpd": cell("bbpd", ["A", "B"], ["UP", "DN"], LOGIC, "bang-bang phase detector: UP = A rose first, "
                    "DN = B rose first, own bias diode", bias=None),
}
assert all(m in MEASUREMENTS for c in CELLS.values() for m in c.measure)
assert all(c.kind in KINDS for c in CELLS.values())


def with_measure(m):
    """The cells a measurement applies to, in table order."""
    return [n for n, c in CELLS.items() if m in c.measure]


def is_current(name, pin):
    """Does this signal pin of the cell carry an SI current (else a CMOS voltage)?"""
    c, k = CELLS[name], KINDS[CELLS[name].kind]
    if pin in k.voltage_pins:
        return False
    return k.current_in is not False if pin in c.inputs else k.current_out is not False


def current_out(name, pin=None):
    """The cell's (first) output, or `pin`, carries current."""
    return is_current(name, pin or CELLS[name].outputs[0])


def voltage_in(name, pin=None):
    """The cell's (first) input, or `pin`, is a CMOS voltage."""
    return not is_current(name, pin or CELLS[name].inputs[0])


LIB_CELLS = with_measure("liberty")                            # logic cells of the SI Liberty
ANALOG_CELLS = [n for n, c in CELLS.items() if c.kind in ("bias", "bank")]


# cells assembled by a use case from library cells (no .cell file): their CDL, written as source
# (pfd is CMOS: its Liberty comes from char/cmos, mkdesc.ASSEMBLED, not from this table)
ASSEMBLED_CDL = {"si_tdc_slice": "usecases/tdc/si_tdc_slice.cdl", "si_dco_stage": "usecases/dco/si_dco_stage.cdl",
                 "si_bbpd": "usecases/pd/si_bbpd.cdl", "pfd": "usecases/pd/pfd.cdl"}


def cdl_path(name):
    """The CDL of a cell (written as source), relative to the repository root."""
    return ASSEMBLED_CDL.get(name, f"cells/{name}/{name}.cdl")


def layout_cells(measures):
    """The real cells (with a layout and an extracted netlist) any of the measurements
    applies to, in table order: what make's rules depend on."""
    return [n for n, c in CELLS.items() if c.kind != "chain" and c.measure & set(measures)]


if __name__ == "__main__":        # make: `python3 char/si/cells.py ring truth` lists those cells,
    import sys                    # `... --cdl liberty` their CDLs
    if sys.argv[1:2] == ["--cdl"]:
        print(" ".join(cdl_path(c) for c in layout_cells(sys.argv[2:])))
    else:
        print(" ".join(layout_cells(sys.argv[1:])))
