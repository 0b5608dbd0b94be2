"""Every rival sized as code: the committed params are the code's, a hand-edited field is caught,
the hand current model's claimed range holds the current the short form simulates at its 9
corner-temperatures (TT/SS/FF x -40/27/125 C; in each view the cell has, pre and, laid out, post),
and bad input is named (lna_fb's cases)."""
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
        lna_fb.design(targets=targets, targets_path=case, trade=False)
    msg = str(exc.value)
    assert msg.startswith(f"{case}: the choices leave the device data")
    assert "nfet_01v8_lvt_0p35_tt27.csv: gm/Id = 28 S/A is outside the table" in msg
    # the committed choice sits inside the table
    assert lna_fb.design(trade=False)["nf_n"] > 0


def test_current_over_the_limit_at_3_sigma_is_refused():
    """The hand current of the worst corner-temperature plus 3 sigma of the kit's Pelgrom
    mismatch against the limit: the committed core current inside, 0.8 % more just past it."""
    spec = speclib.load()
    limit = speclib.limit(next(r for r in spec["rows"] if r["id"] == "idd_ma")) * 1e-3
    t = lna_fb.load_targets()
    d = lna_fb.design(spec, targets=t, trade=False)
    m3 = d["current_3sigma"]
    assert m3["i_3sigma_a"] <= limit
    assert m3["i_3sigma_a"] == pytest.approx(m3["i_a"] * (1 + t["sigmas"] * m3["sigma_rel"]))
    over = {**t, "i_core_a": t["i_core_a"] * 1.008}
    with pytest.raises(FlowError, match=r"i_core_a = .* plus 3 sigma at 3\.0\d\d mA, over 3 mA"):
        lna_fb.design(spec, targets=over, trade=False)


def test_mismatch_coefficients_come_from_the_kit():
    mm = lna_fb.mismatch_coefficients()
    # models_global.spice's values for the kit this flow was sized with
    assert mm["a_vt_n"] == pytest.approx(5.456e-3)
    assert mm["a_r_body"] == pytest.approx(2.06e-2) and mm["a_r_head"] == pytest.approx(6.3e-2)
    assert mm["rhead_ps"] == pytest.approx(345.8312)


def test_layout_budget_goes_on_a_copy_of_the_netlist(tmp_path):
    net = tmp_path / "lna_fb.spice"
    net.write_text(".subckt lna_fb IN OUT VDD VSS\nXCIN GN IN m w=1 l=1\nXCP GP IN m w=1 l=1\n"
                   "XMN OUT GN VSS VSS n\n.ends lna_fb\n")
    before = net.read_text()
    out = lna_fb.with_allowances(net, tmp_path / "copy" / "lna_fb.spice", 3.9, 10.0, 0.2e-12)
    assert net.read_text() == before
    text = out.read_text().splitlines()
    assert "XCIN GN_BUDGET IN m w=1 l=1" in text and "RBUDGET_GN GN_BUDGET GN 3.9" in text
    assert "XCP GP_BUDGET IN m w=1 l=1" in text and "RBUDGET_GP GP_BUDGET GP 10" in text
    assert text.index("CBUDGET_IN IN VSS 2e-13") == text.index(".ends lna_fb") - 1
    # a netlist without CP's line is refused, not half edited
    net.write_text(before.replace("XCP GP IN m w=1 l=1\n", ""))
    with pytest.raises(FlowError, match="expected `XCIN GN`, `XCP GP` and `.ends`"):
        lna_fb.with_allowances(net, tmp_path / "copy2" / "lna_fb.spice", 3.9, 10.0, 0.2e-12)


def test_gate_budget_is_what_the_share_leaves():
    """lna_fb's record: the gate-resistance budget per path is the layout's NF share less the
    capacitance, source and GP items, over GN's sensitivity; one more ohm in GN's path is past it."""
    rec = json.loads(fail_unbuilt(BUILD / "lna_fb" / "sizing.json", "lna_fb").read_text())
    b, t = rec["budget"], rec["targets"]["budget"]
    g = rec["r_gate_budget_ohm"]
    assert set(g) == {"MN", "MP"} and g["MN"] > 0
    used = b["c_in_db"] + b["source_db"] + g["MP"] * t["sens_db_per_ohm"]["MP"] + g["MN"] * t["sens_db_per_ohm"]["MN"]
    assert used == pytest.approx(b["share_db"])
    assert used + t["sens_db_per_ohm"]["MN"] > b["share_db"]
    # the chosen MiM row fits the area and is the lowest NF that does
    rows = rec["mim_rows"]
    ch = rows[rec["mim_choice"]]
    assert ch["fits"] and all(r["pre"]["nf_db"] >= ch["pre"]["nf_db"] for r in rows if r["fits"])


def test_params_missing_a_device_are_named(tmp_path):
    case = CASES / "lna_fb_params_missing_mp.yaml"
    with pytest.raises(FlowError, match=r"lna_fb_params_missing_mp\.yaml: devices \['mp'\] missing"):
        cellparams.load("lna_fb", case)
