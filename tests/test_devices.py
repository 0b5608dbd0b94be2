"""The gm/Id device tables (params/devices/*.csv) and the width lookup on them."""
import math

import numpy as np
import pytest

from zaslimlna import device_bench as db, devices, ngspice
from zaslimlna.compare import column_mismatches, within_rel
from zaslimlna.device_table import COLUMNS, gate_cap_mismatches
from zaslimlna.errors import FlowError
from zaslimlna.netlist import render_template
from conftest import CASES, built_devices

SETTINGS = db.settings()
GATES = SETTINGS["gates"]


def fresh_tables() -> list:
    tables = sorted(p for p in built_devices("tables").glob("*.csv") if not p.name.startswith("res_"))
    assert tables, "the short form made no tables"
    return tables


def test_committed_tables_match_a_fresh_typical_run():
    names = {p.name for p in fresh_tables()}
    # the short form is typical at 27 C: both devices at every length
    assert names == {f"{d}_{db.length_tag(l)}_tt27.csv" for d in SETTINGS["devices"]
                     for l in SETTINGS["lengths_um"]}
    # and every poly resistor the sizing reads
    from zaslimlna.res_table import table_name
    for model in SETTINGS["resistors"]["models"]:
        fresh = devices.res_table(model, where=built_devices("tables"))
        committed = devices.res_table(model)
        assert column_mismatches(fresh, committed, ("l_um", "r_ohm"), GATES["fresh_rel"]) == [], model
        assert (built_devices("tables") / table_name(model, "tt", 27)).is_file()
    for path in fresh_tables():
        fresh, committed = devices.load_table(path), devices.load_table(devices.PARAMS / path.name)
        assert fresh["meta"] == committed["meta"], path.name
        assert column_mismatches(fresh, committed, COLUMNS, GATES["fresh_rel"]) == [], path.name


def test_freshness_check_bites_just_past_one_percent():
    path = fresh_tables()[0]
    fresh, committed = devices.load_table(path), devices.load_table(devices.PARAMS / path.name)
    moved = dict(fresh)
    moved["gm_id_s_a"] = fresh["gm_id_s_a"].copy()
    moved["gm_id_s_a"][len(moved["gm_id_s_a"]) // 2] *= 1.015
    bad = column_mismatches(moved, committed, COLUMNS, GATES["fresh_rel"])
    assert len(bad) == 1 and bad[0].startswith("gm_id_s_a")


def committed_tables() -> list:
    tables = sorted(p for p in devices.PARAMS.glob("*.csv") if not p.name.startswith("res_"))
    assert tables, "no committed device tables"
    return tables


def test_gate_capacitance_ac_route_agrees_with_op_plus_overlaps():
    """Cgg = Im(Y11)/omega of the .ac, and the Cgg the fT stands for, against BSIM4's op cgg plus
    its overlaps cgso + cgdo + cgbo, at every row of every committed table (the typical ones
    among them) and of the fresh typical run."""
    rel = GATES["gate_cap_rel"]
    for path in committed_tables() + fresh_tables():
        assert gate_cap_mismatches(devices.load_table(path), rel) == [], path
    # the typical nfet really carries the overlaps the op route leaves out (a quarter at 0.35 um)
    t = devices.load_table(devices.table_path("nfet_01v8_lvt", 0.35))
    assert np.all(t["cgov_f_um"] > 0.2 * t["cgg_op_f_um"])


def op_only_copy(t: dict) -> dict:
    """The table as the op route alone makes it: Cgg and fT from BSIM4's cgg (no overlaps)."""
    cgg = t["cgg_op_f_um"]
    return {**t, "cgg_ac_f_um": cgg.copy(),
            "ft_hz": t["gm_id_s_a"] * t["id_per_w_a_um"] / (2 * math.pi * cgg)}


# the nfet's overlaps are a quarter of its Cgg at 0.35 um, a tenth at 0.7; the pfet's (the kit's
# cgso is a twelfth of the nfet's) stay inside 5%, so only the nfet tells the routes apart
@pytest.mark.parametrize("l_um", [0.35, 0.7])
def test_gate_capacitance_comparison_fails_a_table_from_the_op_cgg_alone(l_um):
    t = devices.load_table(devices.table_path("nfet_01v8_lvt", l_um))
    rel = GATES["gate_cap_rel"]
    assert gate_cap_mismatches(t, rel) == []
    bad = gate_cap_mismatches(op_only_copy(t), rel)
    assert len(bad) == 2, bad
    assert "nfet_01v8_lvt_" in bad[0] and "cgg_ac_f_um" in bad[0]
    assert "gm/(2 pi ft_hz)" in bad[1]
    # only the fT from the op's cgg (the .ac column kept) fails as well
    only_ft = {**t, "ft_hz": op_only_copy(t)["ft_hz"]}
    bad = gate_cap_mismatches(only_ft, rel)
    assert len(bad) == 1 and "gm/(2 pi ft_hz)" in bad[0], bad


def test_table_without_the_ac_gate_capacitance_is_refused_naming_file_and_column():
    case = CASES / "device_table_missing_cgg_ac.csv"
    with pytest.raises(FlowError, match=r"device_table_missing_cgg_ac\.csv: column\(s\) \['cgg_ac_f_um'\] missing"):
        devices.load_table(case)
    with pytest.raises(FlowError, match=r"device_table_missing_cgg_ac\.csv"):
        devices.size_for("nfet_01v8_lvt", 0.35, 1e-3, 10.0, path=case)
    # the comparison, handed such a table, names the file and the column too
    t = devices.load_table(devices.table_path("nfet_01v8_lvt", 0.35))
    t = {k: v for k, v in t.items() if k != "cgg_ac_f_um"}
    t["path"] = case
    bad = gate_cap_mismatches(t, GATES["gate_cap_rel"])
    assert len(bad) == 1 and "device_table_missing_cgg_ac.csv" in bad[0] and "'cgg_ac_f_um'" in bad[0]


# (device, L, gm asked, gm/Id asked): strong, moderate and near-weak inversion, both devices
LOOKUPS = [("nfet_01v8_lvt", 0.35, 20e-3, 10.0), ("nfet_01v8_lvt", 0.7, 5e-3, 15.0),
           ("pfet_01v8_lvt", 0.35, 10e-3, 8.0), ("pfet_01v8_lvt", 0.7, 2e-3, 12.0),
           ("nfet_01v8_lvt", 0.35, 2e-3, 6.0)]


def test_looked_up_width_gives_the_asked_gm(pdk, rundir):
    cases = []
    for dev, l_um, gm, q in LOOKUPS:
        r = devices.size_for(dev, l_um, gm, q)
        nf = max(1, round(r["w_um"] / r["w_finger_um"]))
        cases.append({**r, "nf": nf, "model": SETTINGS["devices"][dev]["model"],
                      "pol": SETTINGS["devices"][dev]["polarity"], "w_um": round(r["w_um"], 3)})
    deck = rundir / "gm_lookup.spice"
    dv = 1e-3
    deck.write_text(render_template(CASES / "gm_lookup_check.spice.j2", dict(
        model_lib=str(pdk / "libs.tech/combined/sky130.lib.spice"), corner="tt", temp_c=27,
        cases=cases, dv=dv)))
    ngspice.run(deck, rundir)
    rel = GATES["lookup_gm_rel"]
    for k, c in enumerate(cases):
        t = ngspice.read_table(rundir / f"gm_{k}.txt")
        gm_op = float(t["gm"][0])
        gm_term = abs(float(t["ip"][0]) - float(t["im"][0])) / (2 * dv)
        what = f"{c['device']} L={c['l_um']} W={c['w_um']} nf={c['nf']}"
        assert within_rel(gm_op, c["gm_s"], rel), f"{what}: gm {gm_op:.4g} asked {c['gm_s']:.4g}"
        assert within_rel(gm_term, c["gm_s"], rel), f"{what}: terminal gm {gm_term:.4g}"
        # just past the limit either way fails the same comparison
        for m in (1 + 1.2 * rel, 1 - 1.2 * rel):
            assert not within_rel(c["gm_s"] * m, c["gm_s"], rel)


def test_table_missing_a_column_is_refused_naming_file_and_column(tmp_path):
    case = CASES / "device_table_missing_column.csv"
    with pytest.raises(FlowError, match=r"device_table_missing_column\.csv: column\(s\) \['gm_gds'\] missing"):
        devices.load_table(case)
    with pytest.raises(FlowError, match="device_table_missing_column.csv"):
        devices.size_for("nfet_01v8_lvt", 0.35, 1e-3, 10.0, path=case)


@pytest.mark.parametrize("gm_id", [40.0, 1.0])
def test_gm_id_outside_the_table_is_refused_naming_table_and_value(gm_id):
    with pytest.raises(FlowError, match=rf"nfet_01v8_lvt_0p35_tt27\.csv: gm/Id = {gm_id:g} S/A is outside the table"):
        devices.size_for("nfet_01v8_lvt", 0.35, 1e-3, gm_id)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(FlowError, match=r"nfet_01v8_lvt_0p35_zz27\.csv: device table is missing"):
        devices.size_for("nfet_01v8_lvt", 0.35, 1e-3, 10.0, corner="zz")


def short_decks() -> list:
    decks = sorted(built_devices("gamma").glob("*.spice")) + sorted(built_devices("tables").glob("*.spice"))
    assert decks, "the short form kept no decks"
    return decks


def test_rendered_device_decks_hold_the_spec_conditions():
    from zaslimlna import spec as speclib
    spec = speclib.load()
    run = set()
    for deck in short_decks():
        assert db.deck_problems(deck, spec, SETTINGS, "short") == [], deck.name
        run.add((deck.parent.name, deck.stem))
    # every device and model section of the form, for both benches
    corners = dict.fromkeys(k for k, _ in speclib.corner_list(spec, "short", "devices"))
    want = {(b, f"{d}.{c}") for b in ("gamma", "tables") for d in SETTINGS["devices"] for c in corners}
    want |= {("tables", f"res.{c}") for c in corners}
    assert run == want


@pytest.mark.parametrize("edit, why", [
    (("dc 0.6\n", "dc 0.61\n"), "not +-0.6 V"),
    (("foreach t 27", "foreach t 27 125"), "runs temperatures"),
    (("sky130.lib.spice tt", "sky130.lib.spice ss"), "runs temperatures"),
    (("L=0.7 ", "L=0.75 "), "settings want L")])
def test_deck_conditions_check_bites(rundir, edit, why):
    from zaslimlna import spec as speclib
    deck = sorted(built_devices("gamma").glob("*.spice"))[0]
    text = deck.read_text()
    assert edit[0] in text
    bad = rundir / deck.name
    bad.write_text(text.replace(edit[0], edit[1], 1))
    problems = db.deck_problems(bad, speclib.load(), SETTINGS, "short")
    assert problems and why in problems[0], problems


def test_settings_without_a_key_are_refused_naming_file_and_key():
    case = CASES / "devices_settings_missing_gates.yaml"
    with pytest.raises(FlowError, match=r"devices_settings_missing_gates\.yaml: lacks \['gates'\]"):
        db.settings(case)
    with pytest.raises(FlowError, match=r"devices\.yaml: no device 'nokit_fet'"):
        db.device(SETTINGS, "nokit_fet")
