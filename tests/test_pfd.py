"""The static-CMOS PFD `pfd` as a library cell (issue 14): what `make` built under build/pd
(usecases/pd/pd.mk), lib/lef/pfd.lef, lib/lib/budrift_pfd_*.lib and lib/verilog/budrift_pfd.v.

1. Kit DRC clean and LVS match against its CDL (usecases/pd/pfd.cdl with its cells'); NEGATIVE:
   the copy with A and B exchanged in the layout is an LVS mismatch.
2. The LEF reads clean in OpenROAD: one BLOCK of the GDS's size, two rows high, 6 pins.
3. OpenSTA reads each Liberty corner with no warning and finds the four rising-edge arcs
   (A -> UP rise, A -> DN fall, B -> DN rise, B -> UP fall) from the statetable cell.
4. The Verilog model in Icarus gives, after every step of the sequence check's stimulus,
   the state the statetable gives, on both outputs; the extraction in ngspice gives the same
   (at tt). NEGATIVE: the extraction of the A/B-swapped copy fails the sequence check.

The A/B-swapped copy (tests/patches/pfd_inputs_swapped.py on a copy of build/pd/layout/pfd.gds),
its kit LVS and its Magic extraction are made once for this file, in a temporary folder.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

import planted
from conftest import BUILD, PY, ROOT, openroad_reads_lef

sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
import characterize as ch   # noqa: E402
import sequential           # noqa: E402
import verilog              # noqa: E402

pytestmark = pytest.mark.heavy  # the swapped copy's kit LVS, extraction and sequence check in ngspice

PD = os.path.join(BUILD, "pd")
DESC = os.path.join(BUILD, "char_pfd", "desc", "pfd.json")
SLEW = 0.0186
CORNERS = ("tt", "ss", "ff")
ENV = dict(os.environ, PDK="ihp-sg13g2")


def need(path):
    if not os.path.exists(path):
        pytest.fail(f"{path} missing: run make")
    return path


@pytest.fixture(scope="module")
def swapped_ab(tmp_path_factory):
    """The A/B-swapped copy of the built pfd, its kit LVS against the pfd's CDL (verify/lvs_batch.py,
    the runner make's pfd LVS uses) and its Magic extraction (verify/extract.py, as make's)."""
    d = tmp_path_factory.mktemp("pfd_ab")
    gds, said = planted.damage("pfd_inputs_swapped.py", need(os.path.join(PD, "layout", "pfd.gds")), d / "pfd.gds")
    cdl = need(os.path.join(PD, "layout", "pfd.cdl"))
    p = subprocess.run([PY, os.path.join(ROOT, "verify", "lvs_batch.py"), "--logs", "--work", str(d / "lvs_batch"),
                        "--cell", str(gds), cdl, "pfd", str(d / "lvs")], capture_output=True, text=True, env=ENV)
    assert p.returncode in (0, 1) and (d / "lvs.log").exists(), f"lvs_batch: {p.stdout}{p.stderr}"
    p = subprocess.run([PY, os.path.join(ROOT, "verify", "extract.py"), "--gds", str(gds), "--top", "pfd", "--cdl", cdl,
                        "--out", str(d / "ext")], capture_output=True, text=True, env=ENV)
    assert p.returncode == 0, f"extract: {p.stdout}{p.stderr}"
    return dict(damage=said.strip(), lvs=(d / "lvs.log").read_text().strip().splitlines()[-1],
                ext=str(d / "ext" / "pfd.spice"))


@pytest.mark.parametrize("log,word", [("drc_pfd", "DRC CLEAN"), ("lvs_pfd", "LVS MATCH")])
def test_kit_drc_lvs(log, word):
    last = open(need(os.path.join(PD, "chk", f"{log}.log"))).read().strip().splitlines()[-1]
    assert last.startswith(word), last


def test_swapped_inputs_caught_by_lvs(swapped_ab, record_property):
    """NEGATIVE: the copy with A and B exchanged, against the CDL the pfd matches, is a mismatch."""
    record_property("planted", f"pfd_inputs_swapped.py: kit LVS {swapped_ab['lvs']}")
    assert swapped_ab["lvs"].startswith("LVS MISMATCH"), swapped_ab["lvs"]


def test_lef_reads_clean_in_openroad(tmp_path):
    import klayout.db as kdb
    out = openroad_reads_lef(os.path.join(ROOT, "lib", "lef", "pfd.lef"), "pfd", tmp_path)
    ly = kdb.Layout()
    ly.read(need(os.path.join(PD, "layout", "pfd.gds")))
    bb = kdb.Region(ly.cell("pfd").begin_shapes_rec(ly.layer(189, 0))).bbox()
    assert bb.height() == 2 * 5040, bb
    assert f"M BLOCK {bb.width()} {bb.height()} 6" in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_statetable_cell(corner, tmp_path):
    lib = os.path.join(ROOT, "lib", "lib", f"budrift_pfd_{corner}.lib")
    assert "statetable" in open(need(lib)).read()
    f = tmp_path / "r.tcl"
    f.write_text(f"read_liberty {lib}\nreport_lib_cell budrift_pfd_{corner}/pfd\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True, text=True, timeout=60)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in out and "Error" not in out, out
    arcs = re.findall(r"^ (\w+) -> (\w+)\n  Reg Clk to Q\n  \^ -> ([v^])", out, re.M)
    assert sorted(arcs) == [("A", "DN", "v"), ("A", "UP", "^"), ("B", "DN", "^"), ("B", "UP", "v")], out


def cell(netlist=None):
    return ch.Cell(need(DESC), netlist)


def model_states(tmp_path):
    """[(UP, DN)] of the Verilog model after each step of the sequence check, and the
    statetable's (sequential.model_step)."""
    c = cell()
    text = open(need(os.path.join(ROOT, "lib", "verilog", "budrift_pfd.v"))).read()
    st, expect, samples, _ = sequential.sequence_stimulus(c.inputs, c.seq, SLEW)
    bits = {o: verilog.run_sequence(text, "pfd", c.inputs, [o] + [p for p in c.outputs if p != o], st.init,
                                    st.events(), samples, str(tmp_path / o)) for o in ("UP", "DN")}
    return list(zip(bits["UP"], bits["DN"])), expect


def test_verilog_model_follows_the_statetable(tmp_path):
    got, expect = model_states(tmp_path)
    assert got == [tuple(e) for e in expect]
    assert {(1, 0), (0, 1), (0, 0)} <= set(got)     # the stimulus visits every state


def test_extraction_passes_and_swapped_inputs_fail_the_sequence_check(tmp_path, swapped_ab, record_property):
    """The extracted pfd passes the sequence check at tt: read from the run the characteriser
    made (build/char_pfd/work/tt, the same deck byte for byte, judged here); NEGATIVE: the
    extraction of the copy with A and B exchanged in the layout, run here, does not (the
    characteriser refuses it)."""
    good = cell()
    made = os.path.join(BUILD, "char_pfd", "work", "tt", "pfd")
    assert sequential.sequence_check_made(good, good.seq, "tt", made, SLEW) == []
    bad = cell(swapped_ab["ext"])
    with pytest.raises(ch.CharError, match="sequence check failed") as e:
        sequential.check(bad, "tt", ch.deck_dir(str(tmp_path / "bad")), SLEW)
    record_property("planted", f"pfd_inputs_swapped.py: sequence check at tt: {str(e.value).splitlines()[0][:160]}")


def test_a_made_sequence_run_is_judged_on_its_own_deck_only(tmp_path, swapped_ab):
    """NEGATIVE of reading make's run (sequential.sequence_run_made, here and in
    test_char_seq): the A/B-swapped netlist is not the deck make ran (an error, not a pass),
    and a made run whose outputs are wrong fails the check."""
    made = os.path.join(BUILD, "char_pfd", "work", "tt", "pfd")
    bad = cell(swapped_ab["ext"])
    with pytest.raises(ch.CharError, match="not the sequence deck"):
        sequential.sequence_check_made(bad, bad.seq, "tt", made, SLEW)
    good = cell()
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    shutil.copy(need(os.path.join(made, "sequence.sp")), wrong / "sequence.sp")
    log = open(need(os.path.join(made, "sequence.log"))).read()
    vdd = ch.CORNERS["tt"][1]
    # every sampled output reads as the opposite rail
    flipped = re.sub(r"^(\s*s\d+_\w+\s*=\s*)(\S+)", lambda m: f"{m.group(1)}{vdd - float(m.group(2)):.6e}",
                     log, flags=re.M)
    assert flipped != log
    (wrong / "sequence.log").write_text(flipped)
    assert sequential.sequence_check_made(good, good.seq, "tt", str(wrong), SLEW)


def test_datasheet_page_and_index():
    """The one-page datasheet (build/datasheets/pfd.pdf) and its index row per corner, whose
    tt delays are the Liberty's at the kit's mid point."""
    pdf = need(os.path.join(BUILD, "datasheets", "pfd.pdf"))
    assert os.path.getsize(pdf) > 10000
    md = open(need(os.path.join(ROOT, "reports", "datasheet_pfd.md"))).read()
    rows = [ln for ln in md.splitlines() if re.search(r"\| (tt|ss|ff) \|", ln)]
    assert len(rows) == 3, md
    lib = open(os.path.join(ROOT, "lib", "lib", "budrift_pfd_tt.lib")).read()
    up = lib[lib.index("pin (UP)"):lib.index("pin (DN)")]
    rise = re.search(r"cell_rise \(delay_3x3\) \{.*?values \( \\\s*\"[^\"]*\", \\\s*\"([^\"]*)\"", up, re.S)
    mid = float(rise.group(1).split(",")[1])          # slew 0.3294 ns, load 0.0648 pF
    assert f"{mid * 1e3:.1f}" == rows[0].split("|")[6].strip(), (mid, rows[0])
