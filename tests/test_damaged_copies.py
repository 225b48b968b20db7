"""Damaged copies of built library cells, each caught by the project's own check
(the specification (Budrift — what the library is and what it must prove), section
"The CI contract"). Every damage is made in a COPY of build/cells/NAME
(never the shipped file), and the same check passes on the undamaged cell in the
same test, so each test can fail both ways.

(b) the only contact of a node removed: the kit LVS against the CDL written as source;
(c) two inputs of an asymmetric cell swapped (labels only): the kit LVS;
(d) a LEF pin moved off its shape (LEF only, GDS untouched): verify/pin_access.py.
The LVS is the one make runs on the cells (verify/check_cells.py): verify/lvs_batch.py,
all six layouts (2 good, 4 damaged, each damaged copy renamed NAME_CASE with its CDL's
.SUBCKT renamed alike) in one kit run, once per session; each is judged on its own.
"""
import json
import os
import re
import subprocess

import klayout.db as kdb
import pytest

from conftest import BUILD, PY, ROOT, shift_lef_pin, tech_pitch_nm

ENV = dict(os.environ, PDK="ihp-sg13g2")
CONT, ACTIV, GATPOLY = (6, 0), (1, 0), (5, 0)
# one row cell and one SI slice; the contact removed sits on poly (a single-finger
# gate) in the row cell and on a source/drain in the slice
CONTACT_ON = {"nand2_x1": "poly", "si_latch_rs": "sd"}
# A drives the NMOS next to Y, B the one next to VSS; S and R feed different NOR cores
SWAPS = {"nand2_x1": ("A", "B"), "si_latch_rs": ("S", "R")}


def built(cell, ext):
    return f"{BUILD}/cells/{cell}/{cell}.{ext}"


def read_cell(cell):
    ly = kdb.Layout()
    ly.read(built(cell, "gds"))
    return ly, ly.cell(cell)


def only_contacts(ly, top, on):
    """Cont shapes that are the only contact of their node: the single Cont on a
    GatPoly piece ("poly") or on a source/drain piece of Activ next to a gate ("sd")."""
    region = lambda ld: kdb.Region(top.begin_shapes_rec(ly.layer(*ld)))  # noqa: E731
    cont, poly = region(CONT), region(GATPOLY).merged()
    pieces = poly if on == "poly" else (region(ACTIV) - poly).merged().interacting(poly.sized(1))
    found = []
    for s in top.shapes(ly.layer(*CONT)).each():
        piece = pieces.interacting(kdb.Region(s.bbox()))
        if piece.count() == 1 and cont.interacting(piece).count() == 1:
            found.append(s)
    return sorted(found, key=lambda s: (s.bbox().left, s.bbox().bottom))


def remove_only_contact(cell, on, out):
    ly, top = read_cell(cell)
    found = only_contacts(ly, top, on)
    assert found, f"{cell}: no node with a single contact on {on}"
    box = found[0].bbox()
    top.shapes(ly.layer(*CONT)).erase(found[0])
    ly.write(str(out))
    return box


def swap_labels(cell, a, b, out):
    """Copy with the texts of pins a and b exchanged: the layout claims a where b is.
    (The Metal1 pin shapes carry no name; the 8/25 texts name them.)"""
    ly, top = read_cell(cell)
    swapped = 0
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string in (a, b):
                t = s.text
                t.string = b if t.string == a else a
                s.text = t
                swapped += 1
    assert swapped == 2, f"{cell}: {swapped} texts named {a}/{b}"
    ly.write(str(out))


def renamed_copy(gds_in, cell, name, out):
    """The layout with its top cell renamed (two layouts of one batch must not share a name)."""
    ly = kdb.Layout()
    ly.read(str(gds_in))
    ly.cell(cell).name = name
    ly.write(str(out))


@pytest.fixture(scope="session")
def lvs_runs(tmp_path_factory):
    """{(cell, case): (exit code of its verdict, its status line, lvs.json, its top cell)},
    case in good / no_contact / swapped; all six layouts in one batched kit LVS run."""
    d = tmp_path_factory.mktemp("damaged")
    args, tops = [], {}
    for cell, on in CONTACT_ON.items():
        for case in ("good", "no_contact", "swapped"):
            top = cell if case == "good" else f"{cell}_{case}"
            gds, cdl = d / f"{top}.gds", d / f"{top}.cdl"
            if case == "good":
                gds = built(cell, "gds")
            elif case == "no_contact":
                remove_only_contact(cell, on, d / "tmp.gds")
                renamed_copy(d / "tmp.gds", cell, top, gds)
            else:
                swap_labels(cell, *SWAPS[cell], d / "tmp.gds")
                renamed_copy(d / "tmp.gds", cell, top, gds)
            text = open(f"{ROOT}/cells/{cell}/{cell}.cdl").read()
            cdl.write_text(text if case == "good" else re.sub(rf"(?im)^(\.SUBCKT\s+){cell}\b", rf"\g<1>{top}", text))
            args += ["--cell", str(gds), str(cdl), top, str(d / top)]
            tops[cell, case] = top
    p = subprocess.run([PY, f"{ROOT}/verify/lvs_batch.py", "--work", str(d / "batch")] + args, env=ENV, text=True,
                       capture_output=True, timeout=600)
    assert p.returncode in (0, 1) and "LVS batch: 6 layouts in one kit run" in p.stdout, p.stdout + p.stderr
    runs = {}
    for k, top in tops.items():
        res = json.loads((d / top / "lvs.json").read_text())
        line = next(ln for ln in p.stdout.splitlines() if re.match(rf"LVS (MATCH|MISMATCH) {top}:", ln))
        runs[k] = (0 if res["match"] else 1, line, res, top)
    return runs


def assert_lvs_match(run):
    rc, log, res, _ = run
    assert rc == 0 and "LVS MATCH" in log and res["match"], log


def top_pin_pairs(res, top):
    """{schematic pin name: layout pin name or None} of circuit `top` in the run's lvsdb."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(res["lvsdb"])
    xref = lvs.xref()
    pairs = {}
    for cp in xref.each_circuit_pair():
        if cp.first() and cp.first().name.lower() == top.lower():
            for p in xref.each_pin_pair(cp):
                if p.second():
                    pairs[p.second().expanded_name().upper()] = p.first().expanded_name().upper() if p.first() else None
    return pairs


def assert_lvs_sees(run):
    """The damaged run is a mismatch for an electrical reason: either the netlists
    differ, or the compare (pairing nets by topology) ties a schematic pin to a
    layout net of another name or to none, which the port-label check flags."""
    rc, log, res, top = run
    assert rc == 1 and "LVS MISMATCH" in log and res["mismatches"], log
    crossed = {s: l for s, l in top_pin_pairs(res, top).items() if s != l}
    assert res["status"] not in ("Match", "MatchWithWarning") or crossed, (res, crossed)
    return crossed


@pytest.mark.parametrize("cell", sorted(CONTACT_ON))
def test_only_contact_of_a_node_removed_is_an_lvs_mismatch(lvs_runs, cell):
    assert_lvs_match(lvs_runs[cell, "good"])
    assert_lvs_sees(lvs_runs[cell, "no_contact"])


@pytest.mark.parametrize("cell", sorted(SWAPS))
def test_two_inputs_swapped_is_an_lvs_mismatch(lvs_runs, cell):
    a, b = SWAPS[cell]
    assert_lvs_match(lvs_runs[cell, "good"])
    assert not {s: l for s, l in top_pin_pairs(lvs_runs[cell, "good"][2], cell).items() if s != l}
    crossed = assert_lvs_sees(lvs_runs[cell, "swapped"])
    # where the netlists agree (nand2_x1), the compare did not treat the two inputs
    # as interchangeable: it paired the layout's "a" with the schematic's b
    assert not crossed or (crossed[a] == b and crossed[b] == a), crossed


def exchange_lef_ports(text, macro, a, b):
    """LEF text with the PORT blocks of pins a and b exchanged (each port then sits
    on a real Metal1 pin shape of the cell, but on the other pin's)."""
    ma, mb = (re.search(rf"^MACRO {macro}\n.*?^  PIN {p}\n.*?(^    PORT\n.*?^    END\n)", text, re.S | re.M)
              for p in (a, b))
    assert ma and mb, f"{macro}: no PORT of {a} or {b}"
    (first, fb), (second, sb) = sorted([(ma, mb.group(1)), (mb, ma.group(1))], key=lambda m: m[0].start(1))
    return (text[:first.start(1)] + fb + text[first.end(1):second.start(1)] + sb + text[second.end(1):])


def pin_access(cell, lef):
    return subprocess.run([PY, f"{ROOT}/verify/pin_access.py", "--top", cell, "--gds", built(cell, "gds"),
                           "--lef", str(lef)], capture_output=True, text=True, env=ENV)


# nand2_x1.A is a whole Metal1 island; si_inv_f1.IN's port is one of its two islands
# (joined through poly), so the pin's shapes are larger than its port
@pytest.mark.parametrize("cell,pin,damage", [("nand2_x1", "A", "x"), ("nand2_x1", "A", "y"),
                                             ("si_inv_f1", "IN", "x"), ("si_inv_f1", "IN", "y"),
                                             ("nand2_x1", "A", "B")])
def test_lef_pin_moved_off_its_shape(tmp_path, cell, pin, damage):
    ok = pin_access(cell, built(cell, "lef"))
    assert ok.returncode == 0 and "PIN ACCESS OK" in ok.stdout, ok.stdout + ok.stderr
    text = open(built(cell, "lef")).read()
    if damage == "x":
        dx, dy = tech_pitch_nm("Metal2"), 0
    elif damage == "y":
        dx, dy = 0, tech_pitch_nm("Metal1")
    if damage in ("x", "y"):
        bad_text, expect = shift_lef_pin(text, cell, pin, dx, dy), f"offset ({dx / 1000:.3f}, {dy / 1000:.3f}) um"
    else:  # the ports of two pins exchanged: each on some pin shape, not its own
        bad_text, expect = exchange_lef_ports(text, cell, pin, damage), "offset ("
    assert bad_text != text
    (tmp_path / f"{cell}.lef").write_text(bad_text)
    bad = pin_access(cell, tmp_path / f"{cell}.lef")
    assert bad.returncode == 1 and "PIN ACCESS FAIL" in bad.stdout, bad.stdout + bad.stderr
    assert f"pin {pin}: LEF port" in bad.stdout and expect in bad.stdout, bad.stdout
