"""The sequence check of a flip-flop or latch on both sides, for the tests: a Verilog model
in Icarus and an extracted netlist in ngspice, on one stimulus
(char/cmos/sequential.sequence_stimulus), read with the library's logic levels."""
import os
import sys

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
sys.path.append(os.path.join(ROOT, "char", "si"))   # after char/cmos: both hold a liberty.py
import characterize as ch   # noqa: E402
import levels               # noqa: E402
import sequential           # noqa: E402
import verilog              # noqa: E402

SLEW = 0.0186   # ns: the sequence check's edges (the smallest index slew)


def model_bits(model_text, name, inputs, seq, workdir):
    """(Q of the model after each step (0/1/None), the Liberty state model's Q per step)."""
    st, expect, samples, _ = sequential.sequence_stimulus(inputs, seq, SLEW)
    outs = [o for o in (seq["q"], seq.get("qn")) if o]
    got = verilog.run_sequence(model_text, name, inputs, outs, st.init, st.events(), samples, str(workdir))
    return got, expect


def spice_bits(cell, corner, workdir, made=None):
    """Q (0/1/None) of a characterize.Cell's netlist after each step, at this corner: run in
    workdir, or read from the characteriser's run of the same deck in made (sequence_run_made)."""
    _, vdd, _, _ = ch.CORNERS[corner]
    if made:
        _, v = sequential.sequence_run_made(cell, cell.seq, corner, made, SLEW)
    else:
        _, v = sequential.sequence_run(cell, cell.seq, corner, ch.deck_dir(str(workdir)), SLEW)
    q = f"s{{}}_{cell.seq['q'].lower()}"
    return [None if v.get(q.format(k)) is None else levels.voltage_bit(v[q.format(k)], vdd)
            for k in range(len(sequential.sequence_steps(cell.seq)))]
