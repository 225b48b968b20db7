"""Liberty of the SI cells (lib/lib/budrift_si_{tt,ss,ff}.lib, issue 5).

- OpenSTA reads the three files with no error and no warning, and times a small SI path
  through them (V-I -> inverter -> NOR2 -> latch -> I-V); OpenROAD reads them with the kit
  tech LEF, our LEF and the CMOS Liberty with no warning or error.
- The Python Liberty reader the tests use parses them; every SI cell is there with the pins
  and directions of its .cell file, pg_pins VDD/VSS, the documented analog VBP, timing arcs
  with delay AND transition tables, power from the supply current; the latch has its S/R
  latch model and non-sequential setup/hold of S against R.
- The numbers are the measurements make took (build/si_logic/lib/results.json, char/si/libchar.py).
- One arc per cell re-simulated against the committed tables, with an independent bench,
  and its negatives: tests/test_arc_check.py.
- libchar.py's exit codes (no build needed): an ngspice that gives no data and a netlist that
  is no text end with exit 2, one error line, no JSON (exit 1 is a measurement that failed).
"""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, stand_in

sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
import liberty  # noqa: E402  (the repository's Liberty reader)

CORNERS = ("tt", "ss", "ff")
LIBS = {c: os.path.join(ROOT, "lib", "lib", f"budrift_si_{c}.lib") for c in CORNERS}
RES = os.path.join(BUILD, "si_logic", "lib", "results.json")
sys.path.append(os.path.join(ROOT, "char", "si"))   # after char/cmos: both hold a liberty.py
import cells as ct  # noqa: E402  (the SI cell table: the one list make, Liberty and datasheets use)

CELLS = ct.LIB_CELLS + ct.ANALOG_CELLS
assert "si_nor3_f2" in CELLS and "si_latch_rs" in CELLS   # the list is the library's, not empty
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def lib(corner):
    with open(LIBS[corner]) as f:
        return liberty.parse(f.read()).one("library")


def tables(cell):
    """{(pin, related, kind): [values]} of the 1-D tables of a cell group."""
    out = {}
    for pin in cell.find("pin"):
        for tg in pin.find("timing"):
            rel = tg.attrs["related_pin"].strip('"')
            tt = tg.attrs.get("timing_type", "combinational")
            for g in tg.groups:
                key = (pin.args[0], rel, g.kind if not tt.startswith("non_seq") else tt)
                out[key] = floats(g.complex["values"][0][0])
    return out


def cell_pins(name):
    """{pin: direction} of the .cell file, or of an assembled cell's CDL *.PININFO."""
    if name in ct.ASSEMBLED_CDL:
        text = open(os.path.join(ROOT, ct.cdl_path(name))).read()
        m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
        supply = {"VDD": "power", "VSS": "ground"}
        return {p: supply.get(p) or {"I": "input", "O": "output", "B": "inout"}[d]
                for p, d in (x.split(":") for x in m.group(1).split())}
    text = open(os.path.join(ROOT, "cells", name, name + ".cell")).read()
    m = re.search(r"^pins\s+(.*)$", text, re.M)
    return dict(p.split(":") for p in m.group(1).split())


# outputs that depend on only some inputs (the TDC slice: OUT = IN; D = IN latched by STOPN)
RELATED = {"si_tdc_slice": {"OUT": {"IN"}, "D": {"IN", "STOPN"}}}


def index_of(L, name):
    """index_1 of the cell's delay template (si_slew, or one of its own)."""
    cell = L.one("cell", name)
    tmpl = next((g.args[0] for p in cell.find("pin") for tg in p.find("timing") for g in tg.groups
                 if g.kind == "cell_rise"), "si_slew")
    return floats(L.one("lu_table_template", tmpl).complex["index_1"][0][0])


def run(cmd, tmp_path, timeout=120):
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp_path, timeout=timeout)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    return out


def test_sta_reads_and_times_si_liberty(tmp_path):
    (tmp_path / "top.v").write_text(
        "module top(vin, sr, vbp, vout);\n input vin, sr, vbp; output vout; wire c0, c1, c2, q, qb;\n"
        " si_vi u0 (.IN(vin), .OUT(c0), .VBP(vbp));\n si_inv_f1 u1 (.IN(c0), .OUT(c1), .VBP(vbp));\n"
        " si_nor2_f1 u2 (.A(c1), .B(sr), .OUT(c2), .VBP(vbp));\n"
        " si_latch_rs u3 (.S(c2), .R(sr), .Q(q), .QB(qb), .VBP(vbp));\n"
        " si_iv u4 (.IN(q), .OUT(vout), .VBP(vbp));\nendmodule\n")
    for c in CORNERS:
        (tmp_path / "s.tcl").write_text(
            f"read_liberty {LIBS[c]}\nread_verilog top.v\nlink_design top\n"
            "set sta_preset_clear_arcs_enabled 1\n"   # time through the latch S -> Q (preset) arc
            "set_input_transition 0.15 [get_ports vin]\n"
            "report_checks -from [get_ports vin] -to [get_ports vout] -unconstrained -fields {slew}\n"
            "puts BUDRIFT-OK\n")
        out = sta_clean(tmp_path / "s.tcl", tmp_path)
        assert "data arrival time" in out and "u3/Q" in out, out
    (tmp_path / "all.tcl").write_text("".join(f"read_liberty {LIBS[c]}\n" for c in CORNERS) + "puts BUDRIFT-OK\n")
    out = run(["sta", "-no_init", "-exit", str(tmp_path / "all.tcl")], tmp_path)
    assert "BUDRIFT-OK" in out and not re.search(r"\b(Error|Warning)\b", out), out


def sta_clean(script, cwd):
    """OpenSTA's output of a script that ends with `puts BUDRIFT-OK`: it ran to the end with
    no error and no warning."""
    out = run(["sta", "-no_init", "-exit", str(script)], cwd)
    bad = [ln for ln in out.splitlines() if re.search(r"\b(Error|Warning)\b", ln)]
    assert "BUDRIFT-OK" in out and not bad, out
    return out


def test_sta_times_the_tdc_slice(tmp_path):
    """OpenSTA times through the TDC slice (IN -> OUT, STOPN -> D) and checks the sampling:
    IN against the closing (falling) edge of STOPN with the Liberty's setup time, at every
    corner, with no warning."""
    (tmp_path / "top.v").write_text(
        "module top(start, stopn, vbp, d, nxt);\n input start, stopn; inout vbp; output d, nxt; wire o;\n"
        " si_tdc_slice u0 (.IN(start), .STOPN(stopn), .OUT(o), .D(d), .VBP(vbp));\n"
        " si_tdc_slice u1 (.IN(o), .STOPN(stopn), .OUT(nxt), .D(), .VBP(vbp));\nendmodule\n")
    for c in CORNERS:
        setup = liberty.floats(lib(c).one("cell", "si_tdc_slice").one("pin", "IN").find("timing")[0]
                               .one("rise_constraint").complex["values"][0][0])[0]
        (tmp_path / "s.tcl").write_text(
            f"read_liberty {LIBS[c]}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name stop -period 20 [get_ports stopn]\n"
            "set_input_delay 0 -clock stop [get_ports start]\nset_input_transition 0.15 [all_inputs]\n"
            "report_checks -to [get_pins u1/IN] -path_delay max -format full -digits 4\n"
            "report_checks -from [get_ports start] -to [get_ports nxt] -unconstrained -digits 4\n"
            "puts BUDRIFT-OK\n")
        out = sta_clean(tmp_path / "s.tcl", tmp_path)
        assert re.search(rf"library setup time\s.*?{-setup:.4f}", out) or f"{setup:.4f}" in out, out
        assert "u0/OUT" in out and "u1/OUT" in out, out      # the delay line through both slices


def test_openroad_reads_si_liberty(tmp_path):
    cmos = "".join(f"read_liberty {os.path.join(ROOT, 'lib', 'lib', f'budrift_{c}.lib')}\n" for c in CORNERS)
    (tmp_path / "r.tcl").write_text(f"read_lef {TECH}\nread_lef {os.path.join(ROOT, 'lib', 'lef', 'budrift.lef')}\n"
                                    + cmos + "".join(f"read_liberty {LIBS[c]}\n" for c in CORNERS)
                                    + "puts BUDRIFT-OK\n")
    out = run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")], tmp_path)
    assert "BUDRIFT-OK" in out
    assert not [ln for ln in out.splitlines() if "[WARNING" in ln or "[ERROR" in ln or "Error" in ln], out


@pytest.mark.parametrize("corner,vdd,temp", [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)])
def test_si_liberty_structure(corner, vdd, temp):
    L = lib(corner)
    assert L.args == [f"budrift_si_{corner}"]
    assert float(L.attrs["nom_voltage"]) == vdd and float(L.attrs["nom_temperature"]) == temp
    got = {c.args[0]: c for c in L.find("cell")}
    assert sorted(got) == sorted(CELLS)
    text = open(LIBS[corner]).read()
    for name in CELLS:
        cell = got[name]
        stats = json.load(open(os.path.join(BUILD, "cells", name, name + ".stats.json")))
        assert float(cell.attrs["area"]) == pytest.approx(stats["width_um"] * stats["height_um"], abs=1e-4)
        assert {g.args[0]: g.attrs["pg_type"] for g in cell.find("pg_pin")} == \
            {"VDD": "primary_power", "VSS": "primary_ground"}
        want = {p: d for p, d in cell_pins(name).items() if d in ("input", "output", "inout")}
        pins = {p.args[0]: p.attrs["direction"] for p in cell.find("pin")}
        assert pins == want, name
        assert float(cell.attrs["cell_leakage_power"]) > 1e3, name         # nW: ~20 uA x VDD per branch
        block = liberty.cell_block(text, name)
        vbp = block[block.index("pin (VBP)"):]
        assert "analog" in vbp[:vbp.index("}")], name                       # VBP documented as the analog bias
        assert "timing (" not in vbp[:vbp.index("}")], name
        if "VBPC" in want:                                                   # a cascoded slice (issue 16)
            vbpc = block[block.index("pin (VBPC)"):]
            assert "analog" in vbpc[:vbpc.index("}")] and "timing (" not in vbpc[:vbpc.index("}")], name
        tabs = tables(cell)
        outs = [p for p, d in want.items() if d == "output"]
        npts = len(index_of(L, name))
        for o in outs:
            rel = {k[1] for k in tabs if k[0] == o}
            ins = RELATED.get(name, {}).get(o) or {p for p, d in want.items() if d == "input" and p not in ("VBP", "VBPC")}
            assert rel == ins, (name, o, rel)
            for i in ins:
                kinds = {k[2] for k in tabs if k[:2] == (o, i)}
                assert kinds in ({"cell_rise", "rise_transition", "cell_fall", "fall_transition"},
                                 {"cell_rise", "rise_transition"}, {"cell_fall", "fall_transition"}), (name, o, i, kinds)
                for k in kinds:
                    v = tabs[(o, i, k)]
                    assert len(v) == npts and all(x == x for x in v), (name, k)
                    if "transition" in k:
                        assert all(x > 0 for x in v), (name, o, i, k, v)
    latch = got["si_latch_rs"]
    lg = latch.one("latch")
    assert lg.attrs["preset"].strip('"') == "S" and lg.attrs["clear"].strip('"') == "R"
    tabs = tables(latch)
    su, ho = tabs[("S", "R", "non_seq_setup_falling")], tabs[("S", "R", "non_seq_hold_falling")]
    assert all(s + h > 0 for s, h in zip(su, ho)), (su, ho)               # a window, not a gap
    assert float(got["si_vi"].one("pin", "IN").attrs["capacitance"]) > 1e-4   # pF: a gate
    sl = got["si_tdc_slice"]                   # the TDC slice: a D latch (data IN, enable STOPN)
    lg = sl.one("latch")
    assert lg.attrs["enable"].strip('"') == "STOPN" and lg.attrs["data_in"].strip('"') == "IN"
    assert sl.one("pin", "D").attrs["function"].strip('"') == "IQ"
    assert sl.one("pin", "OUT").attrs["function"].strip('"') == "IN"
    assert float(sl.one("pin", "STOPN").attrs["capacitance"]) > 1e-4
    checks = {tg.attrs["timing_type"]: liberty.floats(tg.one("rise_constraint").complex["values"][0][0])[0]
              for tg in sl.one("pin", "IN").find("timing")}
    assert set(checks) == {"setup_falling", "hold_falling"}
    assert checks["setup_falling"] + checks["hold_falling"] > 0         # a window, not a gap
    bb = got["si_bbpd"]                        # the bang-bang slice: IQ = A rose first
    lg = bb.one("latch")
    assert (lg.attrs["preset"].strip('"'), lg.attrs["clear"].strip('"')) == ("A & !B", "!A & B")
    assert bb.one("pin", "UP").attrs["function"].strip('"') == "A & (!B | IQ)"
    assert bb.one("pin", "DN").attrs["function"].strip('"') == "B & (!A | IQN)"
    assert bb.one("pin", "VBP").attrs["direction"] == "inout"             # its own bias diode


@pytest.fixture(scope="module")
def res():
    if not os.path.exists(RES):
        pytest.fail(f"{RES} missing: `make` must run first")
    return json.load(open(RES))


@pytest.mark.parametrize("corner", CORNERS)
def test_si_liberty_numbers_are_the_measurements(res, corner):
    cells = {c.args[0]: c for c in lib(corner).find("cell")}
    slews = res["slews"]
    idx = floats(lib(corner).one("lu_table_template", "si_slew").complex["index_1"][0][0])
    assert idx == pytest.approx([s * 1e9 for s in slews], abs=1e-4)
    runs = {(r["cell"], res.get("cell_slews", {}).get(r["cell"], slews).index(r["slew"])): r
            for r in res["arc"] if r["corner"] == corner}
    for (cell, i), r in runs.items():
        tabs = tables(cells[cell])
        for key, d in r["arcs"].items():
            m = re.match(r"(\w+?)([rf])->(\w+?)([rf])$", key)
            pin, rel, e = m.group(3), m.group(1), "rise" if m.group(4) == "r" else "fall"
            assert tabs[(pin, rel, f"cell_{e}")][i] == pytest.approx(d * 1e9, abs=1e-4), (cell, key)
            assert tabs[(pin, rel, f"{e}_transition")][i] == pytest.approx(r["trans"][key] * 1e9, abs=1e-4)
    lt = tables(cells["si_latch_rs"])
    for r in res["latch"]:
        if r["corner"] == corner:
            k = ("S", "R", f"non_seq_{r['side']}_falling")
            assert lt[k][slews.index(r["slew"])] == pytest.approx(r["value"] * 1e9, abs=1e-4)
            assert len(r["steps"]) >= 9                 # found by bisection, not written in
    sl = cells["si_tdc_slice"]
    got = {tg.attrs["timing_type"].split("_")[0]: liberty.floats(tg.one("rise_constraint").complex["values"][0][0])[0]
           for tg in sl.one("pin", "IN").find("timing")}
    mine = [r for r in res["slice_sh"] if r["corner"] == corner and r["cell"] == "si_tdc_slice"]
    assert {r["side"] for r in mine} == {"setup", "hold"}
    for r in mine:
        assert got[r["side"]] == pytest.approx(r["value"] * 1e9, abs=1e-4)
        assert len(r["steps"]) >= 6


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_hold_bisection_brackets(res, corner):
    """Every setup/hold value sits between a passing and a failing offset within 10 ps (the
    TDC slice's: within its bisection's last step, libchar TS_SPAN / 2^TS_ITER)."""
    sys.path.insert(0, os.path.join(ROOT, "char", "si"))
    import libchar
    step = (libchar.TS_SPAN[1] - libchar.TS_SPAN[0]) / 2 ** libchar.TS_ITER
    for r in res["slice_sh"]:
        if r["corner"] != corner:
            continue
        failing = [d for d, ok in r["steps"] if not ok] + [libchar.TS_SPAN[1 if r["side"] == "setup" else 0]]
        assert min(abs(f - r["boundary"]) for f in failing) <= step * 1.001, r
        assert r["boundary"] in [d for d, ok in r["steps"] if ok] + [libchar.TS_SPAN[0 if r["side"] == "setup" else 1]]
    for r in res["latch"]:
        if r["corner"] != corner:
            continue
        passing = [d for d, ok, _ in r["steps"] if ok] + [r["boundary"]]
        failing = [d for d, ok, _ in r["steps"] if not ok]
        assert failing, r
        near = min(abs(f - r["boundary"]) for f in failing)
        assert near < 10e-12, r
        assert r["boundary"] in passing


def test_si_datasheets_index_and_pages():
    """reports/si_datasheets.md lists every SI logic cell with the shipped tt numbers (input slew
    index 1), and make built one PDF page per cell in build/datasheets_si."""
    md = open(os.path.join(ROOT, "reports", "si_datasheets.md")).read()
    slew_i = 1
    for name in ct.LIB_CELLS:                            # analog cells: tests/test_si_analog.py
        assert os.path.getsize(os.path.join(BUILD, "datasheets_si", name + ".pdf")) > 10000, name
        row = next(ln for ln in md.splitlines() if ln.startswith(f"| {name} |"))
        f = [x.strip() for x in row.split("|")]
        out, rel = f[5].split("->")[1], f[5].split("->")[0]
        tabs = tables(lib("tt").one("cell", name))
        k = index_of(lib("tt"), name).index(index_of(lib("tt"), "si_inv_f1")[slew_i])   # that slew in its template
        for col, kind in ((6, "cell_rise"), (7, "cell_fall"), (8, "rise_transition"), (9, "fall_transition")):
            if f[col] != "–":
                assert float(f[col]) == pytest.approx(tabs[(out, rel, kind)][k] * 1e3, abs=0.5), (name, kind)


# ------------------------------------------------------------------ exit codes of libchar.py
def libchar_on(tmp_path, *extra, ngspice=None, cdl=True):
    """libchar.py on si_inv_f1's arcs at tt, the cells' CDLs (or binary files) standing in for the
    extracted netlists; ngspice: the body of a stand-in ngspice script."""
    ext = tmp_path / "extract"
    for c in ("si_bias", "si_inv_f1"):          # what the bench of si_inv_f1 reads
        (ext / c).mkdir(parents=True)
        if cdl:
            shutil.copy(os.path.join(ROOT, "cells", c, f"{c}.cdl"), ext / c / f"{c}.spice")
        else:
            (ext / c / f"{c}.spice").write_bytes(b"\xff\xfe\x00 not a netlist \x80")
    env = dict(os.environ, PDK="ihp-sg13g2")
    if ngspice:
        env = stand_in(tmp_path, "ngspice", ngspice, env)
    js = tmp_path / "res.json"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "libchar.py"), "--extract", str(ext),
                        "--cells", "si_inv_f1", "--corners", "tt", "--no-dc", "--no-latch", "--jobs", "1",
                        "--out", str(tmp_path / "bench"), "--json", str(js), *extra],
                       capture_output=True, text=True, env=env, timeout=300)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("libchar.py: error: "), p.stderr
    assert not js.exists() and not os.path.exists(f"{js}.tmp"), "results written"
    return err[0]


def test_libchar_ngspice_without_data_is_an_error_not_a_miss(tmp_path):
    """An ngspice that crashes: before, every arc a failed measurement (exit 1) in a results file."""
    line = libchar_on(tmp_path, ngspice="echo 'Segmentation fault'; exit 139")
    assert "si_inv_f1@tt: ngspice produced no data in " + str(tmp_path / "bench" / "arc") in line, line


def test_libchar_unreadable_netlist_is_an_error_not_a_miss(tmp_path):
    line = libchar_on(tmp_path, cdl=False)
    assert f"{tmp_path / 'extract' / 'si_bias' / 'si_bias.spice'}: not a text netlist" in line, line


# ------------------------------------------------------------------ liberty.py: a missing measurement
def drop_cin(res, cell, pin, corner="tt", slew_index=1):
    r = [x for x in res["arc"] if x["cell"] == cell and x["corner"] == corner]
    r = sorted(r, key=lambda x: x["slew"])[slew_index]
    del r["cin"][pin]


@pytest.mark.parametrize("cell,pin", [(None, None), ("si_vi", "IN"), ("si_tdc_slice", "STOPN"), ("si_bbpd", "B")])
def test_liberty_missing_pin_capacitance_is_an_error(tmp_path, cell, pin):
    """liberty.py on build's results (written), and with a voltage input's measured capacitance
    missing from one slew run: exit 2, one line naming it, no Liberty.  Before, it wrote the other
    runs' value, or 0 when every run lacked it."""
    res = json.load(open(RES))
    if cell:
        drop_cin(res, cell, pin)
    js, out = tmp_path / "results.json", tmp_path / "si_tt.lib"
    js.write_text(json.dumps(res))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "liberty.py"), "--results", str(js),
                        "--analog", os.path.join(BUILD, "si_analog", "results.json"),
                        "--stats-dir", os.path.join(BUILD, "cells"), "--corner", "tt", "--out", str(out)],
                       capture_output=True, text=True, timeout=120)
    err = p.stderr.strip().splitlines()
    if cell is None:
        assert p.returncode == 0 and out.exists(), err
        return
    assert p.returncode == 2 and err == [f"liberty: error: {cell}: no input capacitance of {pin} at slew index 1"], err
    assert not out.exists()


# ------------------------------------------------------------------ char/si/report.py liberty: a missing result
def drop(res, kind, **match):
    res[kind] = [r for r in res[kind] if any(r[k] != v for k, v in match.items())]


@pytest.mark.parametrize("damage,said", [
    (lambda res: None, None),
    (lambda res: drop(res, "latch", corner="ss", slew=res["slews"][2], side="hold"), "no latch hold result for ss 4e-10 hold"),
    (lambda res: drop(res, "slice_sh", corner="ff", side="setup"), "no slice setup result for si_tdc_slice ff setup"),
    (lambda res: drop(res, "arc", cell="si_nor3_f2", corner="tt", slew=res["slews"][1]), "no arc result for si_nor3_f2 tt 1.5e-10"),
], ids=["built", "no-latch-side", "no-slice-side", "no-arc"])
def test_liberty_report_with_a_result_missing_is_an_error(tmp_path, damage, said):
    """reports/si_liberty.md's writer on build's results (written), and with a latch or slice
    setup/hold side or an arc run missing: exit 2, one line, no report.  Before, the row was left out."""
    res = json.load(open(RES))
    damage(res)
    js, out = tmp_path / "results.json", tmp_path / "si_liberty.md"
    js.write_text(json.dumps(res))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "report.py"), "liberty", "--results", str(js),
                        "--out", str(out)], capture_output=True, text=True, timeout=120)
    err = p.stderr.strip().splitlines()
    if said is None:
        assert p.returncode == 0 and out.exists(), err
        return
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("report.py: error: ") and said in err[0], (p.returncode, err)
    assert not out.exists()


@pytest.mark.parametrize("cell,corner", [(None, None), ("si_iv", "ss")])
def test_si_datasheets_without_a_dc_transfer_is_an_error(tmp_path, cell, corner):
    """char/si/si_datasheet.py on build's results (written), and with a cell's DC transfer missing at
    a corner: exit 2, one line, no index.  Before, the page's plot left that corner out."""
    res = json.load(open(RES))
    if cell:
        drop(res, "dc", cell=cell, corner=corner)
    js, md = tmp_path / "results.json", tmp_path / "si_datasheets.md"
    js.write_text(json.dumps(res))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "si", "si_datasheet.py"), "--libdir",
                        os.path.join(ROOT, "lib", "lib"), "--results", str(js), "--analog",
                        os.path.join(BUILD, "si_analog", "results.json"), "--build", BUILD, "--out", str(tmp_path / "ds"),
                        "--md", str(md), "--jobs", "2"], capture_output=True, text=True, timeout=600)
    err = p.stderr.strip().splitlines()
    if cell is None:
        assert p.returncode == 0 and md.exists(), err
        return
    assert p.returncode == 2 and err == [f"si_datasheet.py: error: {js}: no DC transfer of {cell} at {corner}"], err
    assert not md.exists()
