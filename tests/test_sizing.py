"""lna_fb sized as code: the committed params are the code's, the hand current model's claimed
range holds every simulated corner-temperature, and bad input is named."""
import copy
import json

import pytest

from zaslimlna import cellparams, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.sizing import lna_fb as sizing
from conftest import CASES, CELL, built, built_json


@pytest.fixture(scope="module")
def generated():
    return sizing.params_from(sizing.design())


def test_committed_params_are_what_the_sizing_code_writes(generated):
    committed = cellparams.load(CELL)
    assert sizing.differences(generated, committed) == []


def test_a_hand_edited_field_is_caught(generated):
    committed = copy.deepcopy(cellparams.load(CELL))
    committed["devices"]["rf"]["l"] = round(committed["devices"]["rf"]["l"] + 0.01, 3)
    bad = sizing.differences(generated, committed)
    assert len(bad) == 1 and bad[0].startswith("devices.rf.l:")
    # the same field under hand_tuned with a reason is accepted, without a reason refused
    committed["hand_tuned"] = {"devices.rf.l": {"reason": "a test: RF trimmed by 10 nm"}}
    assert sizing.differences(generated, committed) == []
    committed["hand_tuned"] = {"devices.rf.l": {"reason": ""}}
    with pytest.raises(FlowError, match="hand_tuned devices.rf.l: needs a written `reason`"):
        sizing.differences(generated, committed)


def _measured_currents() -> dict:
    spec = speclib.load()
    out = {}
    for view in ("pre", "post"):
        for corner in dict.fromkeys(k for k, _ in speclib.corner_list(spec, "short", "smallsig")):
            data = built_json(f"bench-short/{view}/{corner}.json")
            for t, f in data["temps"].items():
                out[(view, corner, int(t))] = f["idd_ma"]
    return out


def test_current_at_every_ci_corner_inside_the_claimed_range():
    rec = json.loads(built("sizing.json").read_text())
    claim = rec["claimed_current_ma"]
    cur = _measured_currents()
    spec = speclib.load()
    assert {(c, t) for _, c, t in cur} == set(speclib.corner_list(spec, "short", "smallsig"))
    for key, i in cur.items():
        assert sizing.inside_claim(i, claim), f"{key}: {i:.3f} mA outside {claim}"
    # the same comparison fails 0.01 mA outside either edge
    assert not sizing.inside_claim(claim[1] + 0.01, claim)
    assert not sizing.inside_claim(claim[0] - 0.01, claim)
    assert sizing.inside_claim(claim[0], claim) and sizing.inside_claim(claim[1], claim)


def test_sizing_target_outside_the_device_tables_is_named():
    case = CASES / "lna_fb_sizing_outside_tables.yaml"
    targets = sizing.load_targets(case)
    with pytest.raises(FlowError) as exc:
        sizing.design(targets=targets, targets_path=case)
    msg = str(exc.value)
    assert msg.startswith(f"{case}: every gm/Id pair of the search leaves the device data")
    assert "pfet_01v8_lvt_0p35_tt27.csv: gm/Id = 40 S/A is outside the table" in msg


def test_params_missing_a_device_are_named(tmp_path):
    case = CASES / "lna_fb_params_missing_mp.yaml"
    with pytest.raises(FlowError, match=r"lna_fb_params_missing_mp\.yaml: devices \['mp'\] missing"):
        cellparams.load(CELL, case)
