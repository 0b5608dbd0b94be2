"""Every rival sized as code: the committed params are the code's, a hand-edited field is caught,
the hand current model's claimed range holds every simulated corner-temperature, and bad input
is named (lna_fb's cases)."""
import copy
import importlib
import json

import pytest

from zaslimlna import BUILD, cellparams, rivals, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.sizing import common, lna_fb
from conftest import CASES, fail_unbuilt

CELLS = list(rivals.load()["rivals"])


def _sizing(cell):
    return importlib.import_module(f"zaslimlna.sizing.{cell}")


@pytest.fixture(scope="module", params=CELLS)
def generated(request):
    """The params the sizing code writes, as the flow's record carries them (`make test` makes
    build/<cell>/sizing.json with `python -m zaslimlna.sizing.<cell> --record`)."""
    cell = request.param
    rec = json.loads(fail_unbuilt(BUILD / cell / "sizing.json", cell).read_text())
    if "params" not in rec:
        pytest.fail(f"{BUILD / cell / 'sizing.json'}: no `params` (made by an older sizing code)")
    return cell, rec["params"]


def test_committed_params_are_what_the_sizing_code_writes(generated):
    cell, gen = generated
    assert common.differences(gen, cellparams.load(cell), common.params_path(cell)) == []


def _first_length(devs: dict) -> str:
    """A device field to edit: the first device with a length."""
    return next(name for name, d in devs.items() if "l" in d)


def test_a_hand_edited_field_is_caught(generated):
    cell, gen = generated
    path = common.params_path(cell)
    committed = copy.deepcopy(cellparams.load(cell))
    name = _first_length(committed["devices"])
    committed["devices"][name]["l"] = round(committed["devices"][name]["l"] + 0.01, 3)
    bad = common.differences(gen, committed, path)
    assert len(bad) == 1 and bad[0].startswith(f"devices.{name}.l:"), bad
    # the same field under hand_tuned with a reason is accepted, without a reason refused
    committed["hand_tuned"] = {f"devices.{name}.l": {"reason": "a test: trimmed by 10 nm"}}
    assert common.differences(gen, committed, path) == []
    committed["hand_tuned"] = {f"devices.{name}.l": {"reason": ""}}
    with pytest.raises(FlowError, match=f"hand_tuned devices.{name}.l: needs a written `reason`"):
        common.differences(gen, committed, path)


def _measured_currents(cell: str) -> dict:
    spec = speclib.load()
    out = {}
    for view in rivals.views(cell):
        for corner in dict.fromkeys(k for k, _ in speclib.corner_list(spec, "short", "smallsig")):
            path = fail_unbuilt(BUILD / cell / "bench-short" / view / f"{corner}.json", cell)
            for t, f in json.loads(path.read_text())["temps"].items():
                out[(view, corner, int(t))] = f["idd_ma"]
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_current_at_every_ci_corner_inside_the_claimed_range(cell):
    rec = json.loads(fail_unbuilt(BUILD / cell / "sizing.json", cell).read_text())
    claim = rec["claimed_current_ma"]
    cur = _measured_currents(cell)
    spec = speclib.load()
    assert {(c, t) for _, c, t in cur} == set(speclib.corner_list(spec, "short", "smallsig"))
    for key, i in cur.items():
        assert common.inside_claim(i, claim), f"{cell} {key}: {i:.3f} mA outside {claim}"
    # the same comparison fails 0.01 mA outside either edge
    assert not common.inside_claim(claim[1] + 0.01, claim)
    assert not common.inside_claim(claim[0] - 0.01, claim)
    assert common.inside_claim(claim[0], claim) and common.inside_claim(claim[1], claim)


def test_sizing_target_outside_the_device_tables_is_named():
    case = CASES / "lna_fb_sizing_outside_tables.yaml"
    targets = lna_fb.load_targets(case)
    with pytest.raises(FlowError) as exc:
        lna_fb.design(targets=targets, targets_path=case)
    msg = str(exc.value)
    assert msg.startswith(f"{case}: every gm/Id pair of the search leaves the device data")
    assert "pfet_01v8_lvt_0p35_tt27.csv: gm/Id = 40 S/A is outside the table" in msg


def test_params_missing_a_device_are_named(tmp_path):
    case = CASES / "lna_fb_params_missing_mp.yaml"
    with pytest.raises(FlowError, match=r"lna_fb_params_missing_mp\.yaml: devices \['mp'\] missing"):
        cellparams.load("lna_fb", case)
