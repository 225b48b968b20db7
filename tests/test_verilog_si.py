"""lib/verilog/budrift_si.v (issue 5): every SI slice of the tt Liberty has a model whose
specify delays are the Liberty's; Icarus runs each model through the input sequence the
EXTRACTED truth-table bench applied (build/si_logic/char/results.json) and must give
the bench's expected outputs AND the levels ngspice measured (judged with the SI levels of
char/si/levels.py), at tt, ss AND ss 27 C (the specification
(Budrift — what the library is and what it must prove), section "The CI contract":
a typical and a slow corner; section Corners: the SI slices' own slow point); the tapered buffer tbuf_c50f, benched there too, is held
against its model in lib/verilog/budrift.v the same way. The path delays seen in Icarus
equal the specify values. Negative: a model with a wrong function (NOR turned into OR)
fails the comparison with the extracted SPICE truth table at every one of the corners; the
TDC slice (si_tdc_slice, issue 14: IN -> OUT delay, D = IN sampled while STOPN is high)
benched on a copy of its extracted netlist whose STOP translators are tied high (the
sampling never closes) fails the comparison with its model (the real netlist passes it)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, PY, ROOT

sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import cells as ct  # noqa: E402  (the SI cell table: kind, inputs, outputs)
import levels  # noqa: E402  (the SI logic levels, one definition)
import verilog_si  # noqa: E402

VLOG = os.path.join(ROOT, "lib", "verilog", "budrift_si.v")
ROW_VLOG = os.path.join(ROOT, "lib", "verilog", "budrift.v")   # the row cells' models (tbuf_c50f)
LIB = os.path.join(ROOT, "lib", "lib", "budrift_si_tt.lib")
RES = os.path.join(BUILD, "si_logic", "char", "results.json")
HOLD = 10          # ns per input vector: longer than every path delay (si_tdc_slice IN -> D ~5.6 ns)
CELLS = sorted(c for c in ct.with_measure("truth") if c.startswith("si_"))
CORNERS = ["tt", "ss", "ss27"]
ROW_CELLS = ["tbuf_c50f"]


@pytest.fixture(scope="module")
def vtext():
    assert os.path.exists(VLOG), "run make (lib/verilog/budrift_si.v)"
    return open(VLOG).read()


@pytest.fixture(scope="module")
def all_spice():
    assert os.path.exists(RES), "run make (build/si_logic/char/results.json)"
    return {(r["cell"], r["corner"]): r for r in json.load(open(RES))}


@pytest.fixture(scope="module")
def spice(all_spice):
    return {c: r for (c, k), r in all_spice.items() if k == "tt"}


def modules(text):
    return dict(re.findall(r"^module (\w+) \((.*?)\);", text, re.M))


def test_file_is_generated_from_the_tt_liberty(vtext):
    text, n = verilog_si.generate(LIB)
    assert vtext == text, "lib/verilog/budrift_si.v is stale: make regenerates it from the tt Liberty"
    lib_cells = re.findall(r"^\s*cell \((\w+)\)", open(LIB).read(), re.M)
    assert sorted(modules(vtext)) == sorted(lib_cells) and n == len(lib_cells)


def test_specify_equals_liberty_at_the_stated_slew(vtext):
    k = [0.03, 0.15, 0.4, 1.0].index(verilog_si.SLEW)
    lib = open(LIB).read()
    m = re.search(r"cell \(si_nor2_f1\).*?pin \(OUT\).*?related_pin : \"A\";.*?cell_rise \(si_slew\) "
                  r"\{ values \(\"([^\"]+)\"\)", lib, re.S)
    want = float(m.group(1).split(",")[k])
    got = re.search(r"module si_nor2_f1 .*?\(A => OUT\) = \(([\d.]+),", vtext, re.S).group(1)
    assert float(got) == pytest.approx(want, abs=1e-4)


def icarus(cell, vtext, vectors, tmp_path):
    """Apply the vectors HOLD ns apart; return (levels after each, [(t_in, t_out, out, v)])."""
    ins, outs = ct.CELLS[cell].inputs, ct.CELLS[cell].outputs
    ports = modules(vtext)[cell].split(", ")
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};"]
    ties = [p for p in ports if p not in ins + outs]       # VBP (an inout on the TDC slice): a net at 1
    L += [f"  wire {p}_tie = 1'b1;" for p in ties]
    conn = ", ".join(f".{p}({p})" if p in ins + outs else f".{p}({p}_tie)" for p in ports)
    L.append(f"  {cell} dut ({conn});")
    for o in outs:
        L.append(f'  always @({o}) $display("EDGE %f {o} %b", $realtime, {o});')
    L.append("  initial begin")
    for v in vectors:
        L += [f"    {p} = 1'b{b};" for p, b in zip(ins, v)]
        L += ['    $display("SET %f", $realtime);', f"    #{HOLD};",
              '    $display("STATE ' + " ".join("%b" for _ in outs) + f'", {", ".join(outs)});']
    L += ["    $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(L) + "\n")
    (tmp_path / "m.v").write_text(vtext)
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "x.vvp"), str(tmp_path / "m.v"),
                        str(tmp_path / "tb.v")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp_path / "x.vvp")], capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    states, sets, edges = [], [], []
    for ln in p.stdout.splitlines():
        w = ln.split()
        if w[:1] == ["STATE"]:
            states.append([None if x not in "01" else int(x) for x in w[1:]])
        elif w[:1] == ["SET"]:
            sets.append(float(w[1]))
        elif w[:1] == ["EDGE"] and w[3] in "01":
            edges.append((max(s for s in sets if s <= float(w[1])), float(w[1]), w[2], w[3]))
    return states, edges


def measured_bits(cell, res, row):
    """The bench's measured output values as logic bits, by the SI levels (one definition)."""
    return [levels.current_bit(v) if ct.current_out(cell, o) else levels.voltage_bit(v, res["vdd"])
            for o, v in zip(ct.CELLS[cell].outputs, row["val"])]


def mismatches(cell, vtext, spice, tmp_path):
    rows = spice[cell]["rows"]
    states, _ = icarus(cell, vtext, [r["in"] for r in rows], tmp_path)
    bad = []
    for r, s in zip(rows, states):
        if r["exp"] is None:
            continue                 # the latch's release from the forbidden state: undefined
        got = measured_bits(cell, spice[cell], r)
        if s != list(r["exp"]) or s != got:
            bad.append((r["in"], r["exp"], got, s))
    return bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS + ROW_CELLS)
def test_model_matches_truth_table_and_extracted_spice(cell, corner, vtext, all_spice, tmp_path):
    text = open(ROW_VLOG).read() if cell in ROW_CELLS else vtext
    at = {c: r for (c, k), r in all_spice.items() if k == corner}
    assert cell in at and "rows" in at[cell], f"{cell}: no extracted {corner} truth table"
    assert not mismatches(cell, text, at, tmp_path)


@pytest.mark.parametrize("cell", ["si_inv_f1", "si_nor2_f1", "si_latch_rs"])
def test_icarus_delays_are_the_specify_values(cell, vtext, spice, tmp_path):
    body = re.search(rf"^module {cell} .*?^endmodule", vtext, re.S | re.M).group(0)
    paths = {(i, o): (float(r), float(f)) for i, o, r, f in
             re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", body)}
    ins = ct.CELLS[cell].inputs
    rows = spice[cell]["rows"]
    vectors = [r["in"] for r in rows]
    _, edges = icarus(cell, vtext, vectors, tmp_path)
    checked = 0
    for t_in, t, o, v in edges:
        k = round(t_in / HOLD)
        if k == 0:
            continue                 # initial X -> value
        changed = [p for p, a, b in zip(ins, vectors[k - 1], vectors[k]) if a != b]
        if len(changed) != 1:
            continue
        r, f = paths[(changed[0], o)]
        assert t - t_in == pytest.approx(r if v == "1" else f, abs=1.5e-3), (cell, changed, o, v)
        checked += 1
    assert checked >= 2, edges


@pytest.mark.parametrize("corner", CORNERS)
def test_wrong_function_is_caught(vtext, all_spice, corner, tmp_path):
    bad = vtext.replace("assign OUT = ~(A | B);", "assign OUT = (A | B);", 1)
    assert bad != vtext
    at = {c: r for (c, k), r in all_spice.items() if k == corner}
    assert not mismatches("si_nor2_f1", vtext, at, tmp_path)
    assert mismatches("si_nor2_f1", bad, at, tmp_path)


def tie_gates(text, net, to):
    """The netlist text with every device gate on `net` moved to net `to` (the pin stays)."""
    out, n = [], 0
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "xX" and len(f) > 4 and f[2] == net:
            f[2], n = to, n + 1
            ln = " ".join(f)
        out.append(ln)
    return "\n".join(out) + "\n", n


def test_slice_with_its_sampling_cut_is_caught(vtext, all_spice, tmp_path, record_property):
    """NEGATIVE: si_tdc_slice whose two STOP translators (the si_vi gates on STOPN) are tied
    to VDD in a copy of the extracted netlist -- the sampling latch never closes, D follows IN
    -- is benched at tt by the same truth-table bench (char/si/logic.py) and differs from the
    si_tdc_slice model; the real slice matches it."""
    src = (Path(BUILD) / "extract" / "si_tdc_slice" / "si_tdc_slice.spice").read_text()
    bad, n = tie_gates(src, "STOPN", "VDD")
    assert n == 2                                  # the two si_vi inputs
    net = tmp_path / "si_tdc_slice.spice"         # the copy keeps the cell's name: benched as the cell
    net.write_text(bad)
    js = tmp_path / "res.json"
    subprocess.run([PY, os.path.join(ROOT, "char", "si", "logic.py"), "--extract", os.path.join(BUILD, "extract"),
                    "--netlist", f"si_tdc_slice={net}",
                    "--cells", "si_tdc_slice", "--corners", "tt", "--out", str(tmp_path / "bench"),
                    "--json", str(js), "--no-fail"], capture_output=True, text=True, check=True,
                   env=dict(os.environ, PDK="ihp-sg13g2"))
    r = dict(json.loads(js.read_text())[0], cell="si_tdc_slice")
    assert "rows" in r, r.get("error")
    at = {c: x for (c, k), x in all_spice.items() if k == "tt"}
    assert not mismatches("si_tdc_slice", vtext, at, tmp_path)
    bad_rows = mismatches("si_tdc_slice", vtext, {"si_tdc_slice": r}, tmp_path)
    # the rows where STOPN is low and IN has moved since it fell: D follows IN instead of holding
    record_property("planted", f"si_tdc_slice with its sampling cut, tt: {len(bad_rows)} rows differ from the model: {bad_rows}")
    assert bad_rows and all(row[0][1] == 0 for row in bad_rows), bad_rows
