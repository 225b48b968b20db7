"""lib/verilog/budrift.v: behavioural models of the row cells.

- every row cell (class core) has a module with the signal pins of its .cell;
- Icarus (iverilog -gspecify, vvp) simulates every model over all input
  states: the output equals the cell's truth table, and each output edge
  comes exactly the specify delay after the input edge;
- the specify delays are the tt Liberty cell_rise/cell_fall at the mid point
  of the kit indices (0.3294 ns, 0.0648 pF);
- the truth table of each model (from Icarus) equals the truth table of the
  EXTRACTED SPICE netlist at tt AND ss (the specification (Budrift — what the library is and what it must prove),
  section "The CI contract": a typical and a slow corner;
  ngspice .op, one deck per cell and corner holding one instance per input state,
  output within 10 % of a rail: the voltage levels of char/si/levels.py);
- flip-flops and latches (a "sequential" description): the model's Q after every
  step of the sequence check's stimulus (char/cmos/sequential.py) equals the
  model of the Liberty ff/latch group, and equals the EXTRACTED netlist's Q in
  ngspice on the same stimulus at tt AND ss; each edge path of the model is the
  tt Liberty's clock/enable-to-Q delay at the mid point;
- NEGATIVE: a model copy with a wrong function (nand2_x1 as AND) fails at ss.
"""
import itertools
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAR = os.path.join(ROOT, "char", "cmos")
sys.path.insert(0, CHAR)
sys.path.append(os.path.join(ROOT, "char", "si"))  # after char/cmos: both hold a liberty.py
import boolfn        # noqa: E402
import characterize  # noqa: E402
import liberty       # noqa: E402
import mkdesc        # noqa: E402
import seqsim        # noqa: E402  (the sequence check in Icarus and in ngspice)
import levels        # noqa: E402  (char/si/levels.py: the library's logic levels)

VLOG = os.path.join(ROOT, "lib", "verilog", "budrift.v")
TT_LIB = os.path.join(ROOT, "lib", "lib", "budrift_tt.lib")
BUILD = os.path.join(ROOT, "build")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MID_SLEW, MID_LOAD = 0.3294, 0.0648
HOLD = 5.0     # ns per input state in the testbench
CORNERS = ["tt", "ss"]


ROW = mkdesc.row_cells()


class _Desc(dict):
    """cell -> description, read when first asked (a missing build/ then
    fails that test, not the collection)"""
    def __missing__(self, c):
        self[c] = mkdesc.describe(c, BUILD)
        return self[c]


DESC = _Desc()
# cells with outputs, from the .cell pins alone (no build needed)
LOGIC = [c for c in ROW if "output" in mkdesc.read_cell(
    os.path.join(ROOT, "cells", c, c + ".cell"))["pins"].values()]


def sig_pins(d, kind):
    return [p for p, k in d["pins"].items() if k == kind]


def truth(d):
    """{input bits tuple: {out: value}} from the description's functions."""
    ins = sig_pins(d, "input")
    tab = {}
    for bits in itertools.product((0, 1), repeat=len(ins)):
        env = dict(zip(ins, bits))
        tab[bits] = {o: boolfn.evaluate(boolfn.parse(f)[0], env)
                     for o, f in d["functions"].items()}
    return tab


def specify_delays(text, cell):
    m = re.search(r"module %s\b.*?endmodule" % cell, text, re.S)
    return {(i, o): (float(r), float(f)) for i, o, r, f in re.findall(
        r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([\d.]+),\s*([\d.]+)\)", m.group(0))}


@pytest.fixture(scope="module")
def vtext():
    with open(VLOG) as f:
        return f.read()


def test_every_row_cell_has_a_module(vtext):
    mods = dict(re.findall(r"module\s+(\w+)\s*\(([^)]*)\)", vtext))
    assert sorted(mods) == sorted(ROW)
    for c in ROW:
        ports = {p.strip() for p in mods[c].split(",") if p.strip()}
        assert ports == set(sig_pins(DESC[c], "input") + sig_pins(DESC[c], "output")), c


def test_specify_from_tt_liberty(vtext):
    with open(TT_LIB) as f:
        lib = liberty.parse(f.read()).one("library")
    for c in LOGIC:
        tabs = liberty.timing_tables(lib.one("cell", c))
        if "sequential" in DESC[c]:
            check_edge_paths(vtext, c, DESC[c]["sequential"], tabs)
            continue
        sd = specify_delays(vtext, c)
        ins, outs = sig_pins(DESC[c], "input"), sig_pins(DESC[c], "output")
        assert set(sd) == {(i, o) for i in ins for o in outs}, c
        for (i, o), (r, f) in sd.items():
            i1, i2, v = tabs[(o, i, "cell_rise")]
            a, b = i1.index(MID_SLEW), i2.index(MID_LOAD)
            assert r == pytest.approx(v[a][b], abs=6e-5)
            assert f == pytest.approx(tabs[(o, i, "cell_fall")][2][a][b], abs=6e-5)


def check_edge_paths(vtext, cell, seq, tabs):
    """A flip-flop's / latch's (posedge CLK => (Q : D)) = (rise, fall) is the tt
    Liberty's clock-to-Q (enable-to-Q) cell_rise / cell_fall at the mid point."""
    m = re.search(r"module %s\b.*?endmodule" % cell, vtext, re.S)
    clk = seq.get("clocked_on") or seq["enable"]
    got = re.search(r"\(posedge %s => \(%s : \w+\)\) = \(([\d.]+), ([\d.]+)\);" % (clk, seq["q"]), m.group(0))
    assert got, f"{cell}: no clock-to-Q path"
    for kind, v in zip(("cell_rise", "cell_fall"), got.groups()):
        i1, i2, rows = tabs[(seq["q"], clk, kind)]
        assert float(v) == pytest.approx(rows[i1.index(MID_SLEW)][i2.index(MID_LOAD)], abs=6e-5), (cell, kind)


def icarus_truth(cell, vtext, tmp_path):
    """Simulate the model over all input states (Gray order, so one input
    changes at a time); return ({bits: {out: v}}, [(t_in, t_out, out, edge)])."""
    d = DESC[cell]
    ins, outs = sig_pins(d, "input"), sig_pins(d, "output")
    n = len(ins)
    states = [tuple((g ^ (g >> 1)) >> (n - 1 - k) & 1 for k in range(n)) for g in range(2 ** n)]  # Gray
    L = ["`timescale 1ns/1ps", "module tb;"]
    if ins:
        L.append(f"  reg {', '.join(ins)};")
    if outs:
        L.append(f"  wire {', '.join(outs)};")
    conn = ", ".join(f".{p}({p})" for p in outs + ins)
    L.append(f"  {cell} dut ({conn});")
    for o in outs:
        L.append(f'  always @({o}) $display("EDGE %f {o} %b", $realtime, {o});')
    L.append("  initial begin")
    for k, bits in enumerate(states):
        for p, b in zip(ins, bits):
            L.append(f"    {p} = 1'b{b};")
        tag = "".join(map(str, bits)) or "-"
        L.append(f'    $display("SET %f {tag}", $realtime);')
        L.append(f"    #{HOLD};")
        if outs:
            L.append(f'    $display("STATE {tag} ' + " ".join(f"{o}=%b" for o in outs)
                     + f'", {", ".join(outs)});')
        else:
            L.append(f'    $display("STATE {tag}");')
    L += ["    $finish;", "  end", "endmodule"]
    tb = tmp_path / f"tb_{cell}.v"
    tb.write_text("\n".join(L) + "\n")
    exe = tmp_path / f"{cell}.vvp"
    model = tmp_path / "model.v"          # the text under test (the shipped file or a damaged copy)
    model.write_text(vtext)
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(model), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    got, sets, edges = {}, [], []
    for ln in p.stdout.splitlines():
        w = ln.split()
        if w[:1] == ["STATE"]:
            bits = tuple(int(ch) for ch in w[1]) if ins else ()
            got[bits] = {kv.split("=")[0]: kv.split("=")[1] for kv in w[2:]}
        elif w[:1] == ["SET"]:
            sets.append(float(w[1]))
        elif w[:1] == ["EDGE"]:
            edges.append((float(w[1]), w[2], w[3]))
    return got, sets, edges


@pytest.mark.parametrize("cell", ROW)
def test_icarus_truth_table_and_delays(cell, vtext, tmp_path):
    d = DESC[cell]
    if "sequential" in d:
        got, expect = seqsim.model_bits(vtext, cell, sig_pins(d, "input"), d["sequential"], tmp_path / "icarus")
        assert got == expect and set(expect) == {0, 1}, (got, expect)
        return
    got, sets, edges = icarus_truth(cell, vtext, tmp_path)
    if not d["functions"]:
        assert got == {(): {}}
        return
    want = truth(d)
    assert {b: {o: int(v) for o, v in r.items()} for b, r in got.items()} == want
    sd = specify_delays(vtext, cell)
    ins = sig_pins(d, "input")
    checked = 0
    for t, o, v in edges:
        if v not in "01" or not ins:
            continue
        k = max(j for j, s in enumerate(sets) if s <= t)
        if k == 0:
            continue                     # initial X -> value, not a path edge
        t_in = sets[k]
        n = len(ins)
        g0, g1 = ((k - 1) ^ ((k - 1) >> 1)), (k ^ (k >> 1))
        (i,) = [ins[j] for j in range(n) if ((g0 ^ g1) >> (n - 1 - j)) & 1]   # Gray: one input moved
        r, f = sd[(i, o)]
        assert t - t_in == pytest.approx(r if v == "1" else f, abs=1.5e-3), (cell, o, v)
        checked += 1
    assert checked >= (1 if ins else 0), edges


def state_tag(bits):
    return "".join(map(str, bits)) or "x"


def truth_deck(c, corner):
    """One ngspice deck for every input state of cell c at this corner: one instance per
    state, each on its own input and output nets, on the shared supply; every output
    with a light 10 Mohm load to each rail. Returns (deck text, {bits: {out: vector}})."""
    _, vdd, _, _ = characterize.CORNERS[corner]
    head = characterize.header(c, corner, f"{c.name} truth table at {corner}").splitlines()
    assert head[-1] == characterize.instance_line(c)   # the header's single DUT: one per state below
    L, probes = head[:-1], {}
    sig = {characterize.node(p) for p in c.inputs + c.outputs}
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        tag = state_tag(bits)
        ren = {n: f"{n}_{tag}" for n in sig}
        L.append(" ".join(ren.get(t, t) for t in characterize.instance_line(c).replace("xdut", f"xs{tag}", 1).split()))
        for p, b in zip(c.inputs, bits):
            L.append(f"vsig_{p.lower()}_{tag} {ren[characterize.node(p)]} 0 {vdd * b:g}")
        for o in c.outputs:
            n = ren[characterize.node(o)]
            L += [f"rl_{o.lower()}_{tag}_h {n} {characterize.node(c.power)} 10meg", f"rl_{o.lower()}_{tag}_l {n} 0 10meg"]
        probes[bits] = {o: ren[characterize.node(o)] for o in c.outputs}
    L += [".control", "op"] + [f"print v({n})" for row in probes.values() for n in row.values()]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", probes


def spice_truth(cell, corner, tmp_path):
    """{bits: {out: 0/1/None}} of the EXTRACTED netlist by ngspice .op (one deck), the
    voltage levels of char/si/levels.py (the library's one definition: 1 > 0.9 VDD, 0 < 0.1 VDD)."""
    c = characterize.Cell(os.path.join(tmp_path, f"{cell}.json"))
    _, vdd, _, _ = characterize.CORNERS[corner]
    shutil.copy(os.path.join(PDK_ROOT, characterize.KIT_NGSPICE_REL, ".spiceinit"), tmp_path / ".spiceinit")
    text, probes = truth_deck(c, corner)
    path = tmp_path / f"{cell}_{corner}.sp"
    path.write_text(text)
    _, log = characterize.run_ngspice(str(path))
    res = {}
    for bits, row in probes.items():
        res[bits] = {}
        for o, n in row.items():
            m = re.search(r"^v\(%s\)\s*=\s*([-+\d.eE]+)" % re.escape(n), log, re.M)
            assert m, log
            res[bits][o] = levels.voltage_bit(float(m.group(1)), vdd)
    return res


def model_truth(cell, text, tmp_path):
    model, _, _ = icarus_truth(cell, text, tmp_path)
    return {b: {o: int(v) if v in "01" else None for o, v in r.items()} for b, r in model.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_model_matches_extracted_spice(cell, corner, vtext, tmp_path):
    """The shipped model's truth table equals the EXTRACTED netlist's at this corner
    (tt: mos_tt 1.20 V 25 C; ss: mos_ss 1.08 V 125 C, char/cmos/characterize.py CORNERS)."""
    import json
    if "sequential" in DESC[cell]:
        d = DESC[cell]
        (tmp_path / f"{cell}.json").write_text(json.dumps(d))
        spice = seqsim.spice_bits(characterize.Cell(str(tmp_path / f"{cell}.json")), corner, tmp_path / "spice")
        model, _ = seqsim.model_bits(vtext, cell, sig_pins(d, "input"), d["sequential"], tmp_path / "icarus")
        assert None not in spice and spice == model, spice
        return
    (tmp_path / f"{cell}.json").write_text(json.dumps(DESC[cell]))
    spice = spice_truth(cell, corner, tmp_path)
    model = model_truth(cell, vtext, tmp_path)
    assert spice == model, (spice, model)


def test_wrong_model_is_caught_at_ss(vtext, tmp_path):
    """NEGATIVE: a copy of budrift.v whose nand2_x1 computes AND (the function, not the
    delays, damaged) differs from the extracted nand2_x1 at ss; the shipped model does not."""
    import json
    bad = re.sub(r"(module nand2_x1\b.*?assign Y = )~\((.*?)\);", r"\1(\2);", vtext, count=1, flags=re.S)
    assert bad != vtext
    (tmp_path / "nand2_x1.json").write_text(json.dumps(DESC["nand2_x1"]))
    spice = spice_truth("nand2_x1", "ss", tmp_path)
    assert model_truth("nand2_x1", vtext, tmp_path) == spice
    assert model_truth("nand2_x1", bad, tmp_path) != spice
