"""Demo block (issue 9): reads what `make` wrote in build/block/result.json
(usecases/block/run.py) and checks the acceptance: OpenROAD detailed routing
with 0 violations, no pin without access point, no DRT-0419 for our pins, every
slice pin entered on grid, kit DRC clean (main + extra), LVS match. The negative
test (a slice pin moved 0.1 um off the Metal2 grid is caught by verify/pin_access.py)
is in tests/test_pin_access.py; OpenROAD itself does not warn about it (issue 9, open)."""
import json
import os
import shutil

import pytest

from conftest import BUILD

RESULT = os.path.join(BUILD, "block", "result.json")

needs_openroad = pytest.mark.skipif(not shutil.which("openroad"), reason="needs openroad")


@pytest.fixture(scope="module")
def result():
    assert os.path.exists(RESULT), "run `make` first (build/block/result.json)"
    return json.load(open(RESULT))


def test_flow_ran(result):
    f = result["flow"]
    assert result["openroad_rc"] == 0 and f["done"], f.get("errors")
    assert not f["errors"], f["errors"]
    assert len([i for i in f["instances"] if i["class"] == "BLOCK"]) == 8


def test_detailed_route_clean(result):
    f = result["flow"]
    assert f["drt_violations_per_iter"], "no DRT-0199 violation count in the log"
    assert f["drt_violations"] == 0
    assert f["drt_rpt_items"] == 0


def test_pin_access(result):
    noap = result["flow"]["noap"]
    assert set(noap) >= {"stdCellPinNoAp", "macroNoAp"}, noap
    assert all(v == 0 for v in noap.values()), noap
    assert not result["flow"]["drt0419"], result["flow"]["drt0419"]
    assert not result["flow"]["drt0418"] and not result["flow"]["drt0073"]
    acc = result["access"]
    assert acc["pins"] == 16 and acc["offgrid"] == 0, acc["stdout"]


# warnings about the kit's tech LEF (LEF58 enclosure rules the router skips) and about
# Liberty cells the block does not instantiate; anything else is about our views
KIT_OR_UNUSED = {"DRT-0349", "ORD-2056"}


def test_no_warning_about_our_views(result):
    w = result["flow"]["warnings"]
    assert set(w) <= KIT_OR_UNUSED, {k: v for k, v in w.items() if k not in KIT_OR_UNUSED}


def test_drc_clean(result):
    d = result["drc"]
    assert result["drc_rc"] == 0 and d["total"] == 0 and d["main"] == 0 and d["extra"] == 0, d["categories"]
    assert "--no_density" in d["options"] and "extra" in d["options"]


def test_lvs_match(result):
    lvs = result["lvs"]
    assert result["lvs_rc"] == 0 and lvs["match"] and lvs["status"] == "Match", lvs
    assert lvs["layout_devices"] == lvs["schematic_devices"] > 100

# The negative test (a pin moved off the Metal2 grid in the solver output, the block's
# macro si_inv_f1 among them) is tests/test_pin_access.py.
