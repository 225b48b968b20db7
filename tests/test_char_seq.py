"""Sequential characterisation (char/cmos/sequential.py), developed on the KIT's
sg13g2_dfrbp_1 and sg13g2_dlhq_1, extracted by Magic as compare_kit does and
characterised by our benches at tt (make's build/synth/kitlib/kit_bench_tt.lib,
char/cmos/kitlib.py).

1. Against the kit's own Liberty at the same points.  They are different benches
   (the kit's own netlists and characterisation conditions; ours: Magic C-only
   extraction, tanh input edges, the stated pass/fail criteria), so the
   tolerances are what such a comparison can hold, stated per quantity below.
2. Structure: the ff / latch groups and the timing types the kit writes.
3. The Verilog model that char/cmos/verilog.py writes from that Liberty (ff / latch
   state, edge paths, timing checks) gives, in Icarus, the same Q after every step
   of the sequence check's stimulus as the extracted netlist in ngspice, at tt and
   ss; a model clocked on the wrong edge does not.
4. Negatives: a flip-flop netlist with D and CLK swapped fails the sequence
   check (and the characteriser refuses it); a copy of the Liberty with a
   setup value halved is caught by re-simulating that value; a latch whose
   hold value is set far below the measured one is caught the same way.
"""
import os
import re
import sys

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
import characterize as ch   # noqa: E402
import compare              # noqa: E402
import json                 # noqa: E402
import liberty              # noqa: E402
import sequential           # noqa: E402
import verilog              # noqa: E402
import seqsim               # noqa: E402  (the sequence check in Icarus and in ngspice)

KIT_BENCH = os.path.join(BUILD, "synth", "kitlib", "kit_bench_tt.lib")
KIT_WORK = os.path.join(BUILD, "synth", "kitlib")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", ""), ch.KIT_LIB_REL)
FF, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"

# clock-to-Q / clear-to-Q / D-to-Q delays and output transitions: 35 % + 10 ps.
# Ours run on Magic's extraction of the kit layout (C on every internal node); the
# kit's Liberty matches the kit's pre-layout netlist: on our bench that schematic
# netlist gives GATE->Q 147/152 ps (kit .lib 151/161) and CLK->Q 182/162 ps (kit
# 190/172) at 18.6 ps / 1 fF, within 7 %, where the extracted ones give 195/208 and
# 207/199 ps: the extracted latch is up to 30 % slower at light load, a few % at 0.3 pF.
DELAY_RTOL, DELAY_ATOL = 0.35, 0.010
# constraints (setup/hold/recovery/removal, ns) at the shared slews: 60 ps +
# 25 %.  The criteria are not the kit's (unknown): ours is a 10 % clock-to-Q
# push-out or a 10 % glitch, found to 2 ps.
CON_RTOL, CON_ATOL = 0.25, 0.060
# pin capacitance: ours is 1.4-1.6x the kit's on every pin of both cells. Ours is the
# mean over every edge of the pin in the delay bench (charge while the input crosses
# 20-80 % / 0.6 V) on the extracted netlist; the kit's averaging is not stated (on the
# kit's schematic netlist the capturing CLK edge alone gives 2.76 fF against the kit's
# 2.97 fF rise_capacitance). The bound checks the order of magnitude only.
CAP_RATIO = (0.8, 1.8)


def cell_of(path, name):
    with open(path) as f:
        return liberty.parse(liberty.cell_block(f.read(), name)).one("cell")


@pytest.fixture(scope="module")
def bench():
    if not os.path.exists(KIT_BENCH):
        pytest.fail(f"{KIT_BENCH} missing: `make` (kit-lib) must run before the tests")
    return {n: cell_of(KIT_BENCH, n) for n in (FF, LATCH)}


@pytest.fixture(scope="module")
def kit():
    return {n: cell_of(KIT_LIB, n) for n in (FF, LATCH)}


def timing(cell, pin, related, ttype):
    (p,) = cell.find("pin", pin)
    gs = [t for t in p.find("timing") if t.attrs.get("related_pin", "").strip('"') == related
          and t.attrs.get("timing_type") == ttype]
    assert len(gs) == 1, f"{cell.args[0]} {pin}: {len(gs)} timing groups {ttype} vs {related}"
    return gs[0]


def close(a, b, rtol, atol):
    return abs(a - b) <= atol + rtol * abs(b)


def test_structure_as_the_kit_writes_it(bench):
    ff, la = bench[FF], bench[LATCH]
    (g,) = ff.find("ff")
    assert g.args == ["IQ", "IQN"] and g.attrs["clear"] == "!RESET_B" and g.attrs["next_state"] == "D"
    (g,) = la.find("latch")
    assert g.attrs["enable"] == "GATE" and g.attrs["data_in"] == "D"
    for pin, rel, tt in (("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("Q_N", "RESET_B", "preset"),
                         ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                         ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
                         ("CLK", "CLK", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")):
        timing(ff, pin, rel, tt)
    for pin, rel, tt in (("Q", "GATE", "rising_edge"), ("Q", "D", "combinational"), ("D", "GATE", "setup_falling"),
                         ("D", "GATE", "hold_falling"), ("GATE", "GATE", "min_pulse_width")):
        timing(la, pin, rel, tt)
    assert float(ff.attrs["cell_leakage_power"]) > 0 and len(ff.find("leakage_power")) == 12


def table_pairs(ours, theirs, kind):
    """[(slew, load, our value, kit value)] at our table's points (kit bilinear)."""
    i1, i2, rows = liberty.table(ours.one(kind))
    kt = liberty.table(theirs.one(kind))
    return [(s, c, rows[a][b], compare.lookup(kt, s, c)) for a, s in enumerate(i1) for b, c in enumerate(i2)]


@pytest.mark.parametrize("cell,pin,rel,ttype,kinds", [
    (FF, "Q", "CLK", "rising_edge", ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
    (FF, "Q_N", "CLK", "rising_edge", ("cell_rise", "cell_fall")),
    (FF, "Q", "RESET_B", "clear", ("cell_fall", "fall_transition")),
    (LATCH, "Q", "GATE", "rising_edge", ("cell_rise", "cell_fall")),
    (LATCH, "Q", "D", "combinational", ("cell_rise", "cell_fall")),
])
def test_delays_beside_the_kit_liberty(bench, kit, cell, pin, rel, ttype, kinds):
    ours, theirs = timing(bench[cell], pin, rel, ttype), timing(kit[cell], pin, rel, ttype)
    bad = [(k, s, c, round(o, 4), round(t, 4)) for k in kinds for s, c, o, t in table_pairs(ours, theirs, k)
           if not close(o, t, DELAY_RTOL, DELAY_ATOL)]
    assert not bad, f"{cell} {pin}<-{rel}: (table, slew, load, ours, kit) off: {bad[:6]}"


@pytest.mark.parametrize("cell,pin,ttype,kinds", [
    (FF, "D", "setup_rising", ("rise_constraint", "fall_constraint")),
    (FF, "D", "hold_rising", ("rise_constraint", "fall_constraint")),
    (FF, "RESET_B", "recovery_rising", ("rise_constraint",)),
    (FF, "RESET_B", "removal_rising", ("rise_constraint",)),
    (LATCH, "D", "setup_falling", ("rise_constraint", "fall_constraint")),
    (LATCH, "D", "hold_falling", ("rise_constraint", "fall_constraint")),
])
def test_constraints_beside_the_kit_liberty(bench, kit, cell, pin, ttype, kinds):
    rel = "CLK" if cell == FF else "GATE"
    ours, theirs = timing(bench[cell], pin, rel, ttype), timing(kit[cell], pin, rel, ttype)
    bad = []
    for k in kinds:
        i1, i2, rows = liberty.table(ours.one(k))
        k1, k2, krows = liberty.table(theirs.one(k))
        for a, s in enumerate(i1):
            for b, r in enumerate(i2):
                t = krows[k1.index(s)][k2.index(r)]          # ours are on the kit's own slews
                if not close(rows[a][b], t, CON_RTOL, CON_ATOL):
                    bad.append((k, s, r, rows[a][b], t))
    assert not bad, f"{cell} {ttype}: (table, data slew, clock slew, ours, kit) off: {bad}"


def test_min_pulse_width_and_pin_caps_beside_the_kit(bench, kit):
    """Pulse width at the fastest slew only: the kit's grows as 1.65 x slew (a
    full-swing linear ramp each way), ours is the functional minimum of two tanh
    edges centred w apart, so they part at slow slews by definition."""
    for cell, pin, kind in ((FF, "CLK", "rise_constraint"), (FF, "CLK", "fall_constraint"),
                            (FF, "RESET_B", "fall_constraint"), (LATCH, "GATE", "rise_constraint")):
        o = liberty.table(timing(bench[cell], pin, pin, "min_pulse_width").one(kind))[2][0][0]
        t = liberty.table(timing(kit[cell], pin, pin, "min_pulse_width").one(kind))[2][0][0]
        assert 0 < o and close(o, t, 0.5, 0.05), f"{cell} {pin} {kind}: ours {o} kit {t}"
    for cell in (FF, LATCH):
        ko, kk = compare.pin_caps(bench[cell]), compare.pin_caps(kit[cell])
        for p in kk:
            assert CAP_RATIO[0] <= ko[p] / kk[p] <= CAP_RATIO[1], f"{cell}.{p}: ours {ko[p]} kit {kk[p]}"


def kit_cell(name, netlist=None):
    return ch.Cell(os.path.join(KIT_WORK, name, name + ".json"), netlist)


def made_run(name, corner):
    """The characteriser's work folder of a kit cell at a corner, where make ran its sequence
    check (tt only: the bench Liberty's corner), else None (the test runs it)."""
    d = os.path.join(KIT_WORK, "work", corner, name)
    return d if corner == "tt" else None


def test_sequence_check_passes_the_kit_cells():
    """Read from the characteriser's own run at tt (the same deck byte for byte, judged here;
    sequential.sequence_run_made); its negative: test_pfd's made-run test."""
    for n in (FF, LATCH):
        c = kit_cell(n)
        assert sequential.sequence_check_made(c, c.seq, "tt", made_run(n, "tt"), 0.0186) == []


def test_d_and_clk_swapped_fail_the_sequence_check(tmp_path):
    """NEGATIVE: the flip-flop's netlist with the nets D and CLK swapped inside it
    (every device terminal on D now sits on CLK and the other way round)."""
    text = open(kit_cell(FF).netlist).read()
    head, body = text.split("\n", 1) if not text.lower().startswith(".subckt") else ("", text)
    m = re.search(r"^\.subckt[^\n]*\n", body, re.M | re.I)
    swap = {"D": "CLK", "CLK": "D"}
    inner = re.sub(r"(?<![\w#])(D|CLK)(?![\w#])", lambda t: swap[t.group(1)], body[m.end():])
    assert inner != body[m.end():]
    bad = tmp_path / "swapped.spice"
    bad.write_text(head + "\n" + body[:m.end()] + inner)
    c = kit_cell(FF, str(bad))
    wdir = ch.deck_dir(str(tmp_path / "w"))
    with pytest.raises(ch.CharError, match="sequence check failed"):      # the check fails: one run
        sequential.check(c, "tt", wdir, 0.0186)


def constraint_value(cell_group, pin, rel, ttype, kind, a=0, b=0):
    i1, i2, rows = liberty.table(timing(cell_group, pin, rel, ttype).one(kind))
    return i1[a], i2[b], rows[a][b]


def test_stated_setup_holds_and_a_halved_one_is_caught(bench, tmp_path):
    """The setup (rise) at the fastest slews re-simulated: our Liberty's value
    meets the criterion; the value halved in a copy of the Liberty does not."""
    c = kit_cell(FF)
    wdir = ch.deck_dir(str(tmp_path))
    sd, sc, v = constraint_value(bench[FF], "D", "CLK", "setup_rising", "rise_constraint")
    assert v > 0.02, f"setup {v} ns too small for halving to matter"
    assert sequential.constraint_holds(c, "tt", "setup_rise", sd, sc, v, wdir)
    text = open(KIT_BENCH).read()
    blk = liberty.cell_block(text, FF)
    # the first value of setup_rising's rise_constraint table, halved in the text
    m = re.search(r"timing_type : setup_rising;.*?rise_constraint.*?values \( \\\n\s*\"(" + re.escape(ch.fl(v)) + ")",
                  blk, re.S)
    assert m, "setup_rising rise_constraint not found"
    halved = blk[:m.start(1)] + ch.fl(v / 2) + blk[m.end(1):]
    copy = tmp_path / "halved.lib"
    copy.write_text(text.replace(blk, halved))
    _, _, v2 = constraint_value(cell_of(str(copy), FF), "D", "CLK", "setup_rising", "rise_constraint")
    assert v2 == pytest.approx(v / 2, rel=1e-5)
    assert not sequential.constraint_holds(c, "tt", "setup_rise", sd, sc, v2, wdir), \
        "a setup value halved passed the re-simulation"


def test_latch_hold_far_below_the_measured_one_is_caught(bench, tmp_path):
    c = kit_cell(LATCH)
    wdir = ch.deck_dir(str(tmp_path))
    sd, sc, v = constraint_value(bench[LATCH], "D", "GATE", "hold_falling", "fall_constraint")
    assert sequential.constraint_holds(c, "tt", "hold_fall", sd, sc, v, wdir)
    assert not sequential.constraint_holds(c, "tt", "hold_fall", sd, sc, v - 0.1, wdir)


def test_leakage_and_clock_energy_beside_the_kit(bench, kit):
    """Leakage per cell (mean over states) within 20 %: measured 553 vs 567 pW (dfrbp_1),
    347 vs 369 pW (dlhq_1). The clock pin's passive energy (a clock edge that moves no
    output) at the fastest slew against the kit's mean over its `when` states, as an order
    of magnitude only (0.5-2x): measured CLK rise/fall 13.6/13.8 fJ vs 11.1/18.6 (dfrbp_1),
    GATE 13.3/10.4 vs 8.3/14.8 (dlhq_1) -- the extracted netlist carries more internal
    capacitance (see DELAY_RTOL), and the kit's energy convention is not stated."""
    for cell in (FF, LATCH):
        o, k = float(bench[cell].attrs["cell_leakage_power"]), float(kit[cell].attrs["cell_leakage_power"])
        assert close(o, k, 0.20, 0), f"{cell}: leakage ours {o} kit {k} pW"
    for cell, pin in ((FF, "CLK"), (LATCH, "GATE")):
        ours = [g for g in bench[cell].one("pin", pin).find("internal_power")]
        assert len(ours) == 1
        for kind in ("rise_power", "fall_power"):
            if not ours[0].find(kind):
                continue
            o = liberty.table(ours[0].one(kind))[2][0][0]
            kv = [liberty.table(g.one(kind))[2][0][0] for g in kit[cell].one("pin", pin).find("internal_power")
                  if g.find(kind) and "index_1" in g.one(kind).complex]      # (the kit has scalar 0 placeholders)
            t = sum(kv) / len(kv)
            assert 0.5 <= o / t <= 2.0, f"{cell}.{pin} {kind}: ours {o} kit mean {t} pJ"


def test_bad_sequential_entry_is_one_error_line(tmp_path):
    """A description whose sequential entry names a pin the cell does not have: one
    `characterize: error:` line, exit 2, no Liberty written."""
    import json
    import subprocess
    d = json.load(open(os.path.join(KIT_WORK, FF, FF + ".json")))
    d["sequential"]["clocked_on"] = "CK"
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(d))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "cmos", "characterize.py"), str(bad),
                        "--corners", "tt", "--out-dir", str(tmp_path / "out"), "--quiet"],
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and err[0].startswith("characterize: error:"), p.stderr
    assert "sequential pins" in err[0]
    assert not (tmp_path / "out" / "lib").exists()


def kit_model(bench, name):
    with open(os.path.join(KIT_WORK, name, name + ".json")) as f:
        return verilog.module(json.load(f), bench[name])


@pytest.fixture(scope="module")
def spice_bits(tmp_path_factory):
    """seqsim.spice_bits of a kit cell at a corner, run (or read, made_run) once per module:
    the flip-flop at ss is both the model check's and the wrong-edge negative's."""
    memo = {}

    def get(name, corner):
        if (name, corner) not in memo:
            memo[name, corner] = seqsim.spice_bits(kit_cell(name), corner, tmp_path_factory.mktemp("spice"),
                                                   made_run(name, corner))
        return memo[name, corner]
    return get


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", [FF, LATCH])
def test_verilog_model_equals_extracted_sequence(bench, spice_bits, name, corner, tmp_path):
    c = kit_cell(name)
    spice = spice_bits(name, corner)
    model, _ = seqsim.model_bits(kit_model(bench, name), name, c.inputs, c.seq, tmp_path)
    assert None not in spice and spice == model, (spice, model)
    assert set(spice) == {0, 1}


def test_model_on_the_wrong_edge_is_caught(bench, spice_bits, tmp_path):
    """NEGATIVE: the flip-flop's model clocked on the falling edge differs from the
    extracted netlist on the same stimulus."""
    c = kit_cell(FF)
    good = kit_model(bench, FF)
    bad = good.replace("always @(posedge CLK", "always @(negedge CLK")
    assert bad != good
    spice = spice_bits(FF, "ss")
    assert seqsim.model_bits(bad, FF, c.inputs, c.seq, tmp_path)[0] != spice
