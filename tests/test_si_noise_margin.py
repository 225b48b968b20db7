"""Use case 4 (issue 3): noise margins of the EXTRACTED SI inverter.

NMH > 0 and NML > 0 at ss (the definitions of V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991),
section 3.2) on the Magic-extracted
si_inv_f1, and the negative test: the same DC bench on the layout of a copy of
si_inv_f1 with M1 and M2 swapped (K = 1/1.5, tests/patches/si_inv_f1_swapped.diff)
must FAIL the check.

rings.py's exit codes (no build needed, on the cells' CDLs, written as source): ngspice data that is no
numbers, or one column where the benches save several, ends with exit 2, one error line, no
results.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import planted
from conftest import BUILD, PY, ROOT, run_tool, stand_in

sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import benchlib as bl  # noqa: E402
import rings  # noqa: E402

EXT = Path(BUILD) / "extract"
SWAPPED = "si_inv_f1_swapped.diff"      # tests/patches/: si_inv_f1 (same name) with M1 and M2 swapped


def swapped_copy(dst):
    """The folder holding the patched copy's si_inv_f1.cell and si_inv_f1.cdl."""
    return planted.copy_and_patch(SWAPPED, dst) / "cells" / "si_inv_f1"


def need(p):
    if not Path(p).exists():
        pytest.fail(f"{p} missing: run `make` first (make test builds it)")


def test_thesis_recomputation_k15():
    th = rings.thesis_noise_margins(1.5)
    assert th["NMH"] == pytest.approx(1 / 3) and th["NML"] == pytest.approx(0.5)


def test_noise_margin_positive_at_ss_extracted(tmp_path):
    for c in ("si_inv_f1", "si_bias"):
        need(EXT / c / f"{c}.spice")
    lib = bl.load_lib(EXT, ["si_inv_f1", "si_bias"])
    assert "extracted by Magic" in Path(lib["si_inv_f1"].path).read_text()
    r = rings.nm_measure(lib, "ss", "si_inv_f1", tmp_path)
    assert r["NMH"] is not None and r["NML"] is not None, r
    assert r["NMH"] > 0, r
    assert r["NML"] > 0, r
    assert rings.nm_ok(r)


def _body(path):
    return [l for l in Path(path).read_text().splitlines() if l.strip() and not l.startswith("#")]


def test_swapped_case_is_si_inv_f1_with_m1_m2_exchanged(tmp_path):
    """Keep the negative case honest: only MN0/MN1 sizes differ from the real cell."""
    ref = _body(Path(ROOT) / "cells/si_inv_f1/si_inv_f1.cell")
    sw = _body(swapped_copy(tmp_path) / "si_inv_f1.cell")
    size = lambda l: re.findall(r"\b(w|nf)=(\S+)", l)
    rd = {l.split()[1]: l for l in ref if l.startswith(("nmos", "pmos"))}
    sd = {l.split()[1]: l for l in sw if l.startswith(("nmos", "pmos"))}
    assert set(rd) == set(sd)
    assert size(sd["MN0"]) == size(rd["MN1"]) and size(sd["MN1"]) == size(rd["MN0"])
    for k in set(rd) - {"MN0", "MN1"}:
        assert sd[k] == rd[k]
    assert [l for l in sw if not l.startswith(("nmos", "pmos"))] == \
           [l for l in ref if not l.startswith(("nmos", "pmos"))]


def test_swapped_variant_fails_noise_margin(tmp_path, record_property):
    """NEGATIVE: the patched copy of si_inv_f1 laid out by the tool, extracted, and benched as
    si_inv_f1 in the noise-margin DC bench at ss."""
    need(EXT / "si_bias" / "si_bias.spice")
    case = swapped_copy(tmp_path / "src")
    gen = run_tool(str(case / "si_inv_f1.cell"), tmp_path / "gds")
    assert gen.returncode == 0, gen.stderr
    ext = tmp_path / "ext"
    p = subprocess.run([PY, os.path.join(ROOT, "verify/extract.py"), "--gds",
                        str(tmp_path / "gds" / "si_inv_f1.gds"), "--top", "si_inv_f1",
                        "--cdl", str(case / "si_inv_f1.cdl"), "--out", str(ext)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout + p.stderr
    lib = bl.load_lib(EXT, ["si_bias"], {"si_inv_f1": ext / "si_inv_f1.spice"})
    r = rings.nm_measure(lib, "ss", "si_inv_f1", tmp_path / "sim", step=bl.I0 / 40)
    record_property("planted", "si_inv_f1_swapped.diff: si_inv_f1 with M1/M2 swapped, ss: " + ", ".join(
        f"{k} {r[k] / bl.I0:.3f} I" for k in ("IIL", "IIH", "IOH", "IOL", "NMH", "NML") if r.get(k) is not None))
    assert math.isfinite(r["IOH"]) and math.isfinite(r["IOL"])
    assert not rings.nm_ok(r), f"swapped K=1/1.5 variant passed the noise-margin check: {r}"


# ------------------------------------------------------------------ rings.py's exit codes (no build needed)
RING_CELLS = sorted({c for m in ("ring", "noise_margin", "ripple") for c in rings.ct.with_measure(m)}
                    | {rings.ct.CELLS[c].bias for m in ("ring", "noise_margin", "ripple")
                       for c in rings.ct.with_measure(m)})


@pytest.mark.parametrize("data,names", [
    # data that is no numbers: before, a traceback (ValueError) with exit 1
    ("0.0 1.0\\n1e-12 nan-x\\n", "/data.txt: line 2: not numbers (1e-12 nan-x)"),
    # one column where the bench saves several: an internal error, exit 1 before
    ("0.0\\n1e-12\\n", "internal error "),
], ids=["no_numbers", "one_column"])
def test_rings_unreadable_ngspice_data_is_an_error(tmp_path, data, names):
    """rings.py on the cells' CDLs (for the extracted and the R+C netlists) with a
    stand-in ngspice that writes `data`: exit 2, one error line, no results."""
    ext = tmp_path / "extract"
    for c in RING_CELLS:
        (ext / c).mkdir(parents=True)
        (ext / c / f"{c}.spice").write_bytes((Path(ROOT) / "cells" / c / f"{c}.cdl").read_bytes())
    js = tmp_path / "res.json"
    p = subprocess.run([PY, os.path.join(ROOT, "char", "si", "rings.py"), "--extract", str(ext), "--rc", str(ext),
                        "--out", str(tmp_path / "sim"), "--json", str(js), "--jobs", "1"], capture_output=True,
                       text=True, timeout=300,
                       env=stand_in(tmp_path, "ngspice", f"printf '{data}' > data.txt", dict(os.environ, PDK="ihp-sg13g2")))
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert len(err) == 1 and err[0].startswith("rings.py: error: ") and names in err[0], p.stderr
    assert not js.exists() and not os.path.exists(f"{js}.tmp"), "results written"
