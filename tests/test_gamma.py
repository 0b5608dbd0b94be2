"""The fitted channel-noise gamma: its window, its agreement with a second route, and the
committed data (params/devices/gamma.yaml) against a fresh typical run (CI's short form)."""
import math
import copy

import pytest

from zaslimlna import device_bench as db, devices, gamma, ngspice, yamlio
from zaslimlna.compare import within_rel
from zaslimlna.netlist import render_template
from zaslimlna.noise import K_BOLTZMANN, KELVIN
from conftest import CASES, built_devices

SETTINGS = db.settings()
GATES = SETTINGS["gates"]
FRESH_KEYS = ("vgs_v", "id_a", "gm_s", "gd0_s", "alpha", "gamma_gm", "gamma_gd0", "sid_a2_hz",
              "f_corner_hz")


def short_gamma() -> dict:
    return yamlio.load(built_devices("gamma.yaml").read_text())


def test_every_gamma_inside_its_window():
    data = short_gamma()
    assert data["points"], "no gamma points"
    assert gamma.gate(data["points"]) == []
    # every target of the sweep is either fitted or beyond the device's subthreshold peak
    targets = SETTINGS["gamma"]["gm_id_targets"]
    for dev in SETTINGS["devices"]:
        for l_um in SETTINGS["lengths_um"]:
            got = {p["gm_id_target"] for p in data["points"] if p["device"] == dev and p["l_um"] == l_um}
            far = {u["gm_id_target"] for u in data["unreachable"]
                   if u["device"] == dev and u["l_um"] == l_um and u["gm_id_peak"] < u["gm_id_target"]}
            assert got | far == set(map(float, targets)), f"{dev} L={l_um}"
            for p in data["points"]:
                assert abs(p["gm_id"] - p["gm_id_target"]) < 0.01 * p["gm_id_target"]


@pytest.mark.parametrize("side", ["min", "max"])
def test_gamma_window_bites_just_past_each_edge(side):
    """gamma (the notes' Sid = 4 k T gamma gd0) inside [0.5, 4]: at the edge it passes, 0.01
    outside it fails; gamma_gm has no window, only finite and positive."""
    win = GATES["gamma_gd0"]
    assert (win["min"], win["max"]) == (0.5, 4.0)
    p = copy.deepcopy(short_gamma()["points"][0])
    edge = win[side]
    p["gamma_gd0"] = edge
    assert gamma.gate([p]) == [], "the edge itself is inside"
    p["gamma_gd0"] = edge - 0.01 if side == "min" else edge + 0.01
    bad = gamma.gate([p])
    assert len(bad) == 1 and "gamma_gd0" in bad[0] and "outside" in bad[0], bad
    p["gamma_gd0"] = float("nan")
    assert gamma.gate([p]), "NaN passes"


@pytest.mark.parametrize("value", [0.3, 10.0])
def test_gamma_gm_has_no_window(value):
    p = copy.deepcopy(short_gamma()["points"][0])
    p["gamma_gm"] = value
    assert gamma.gate([p]) == []


@pytest.mark.parametrize("value", [0.0, -0.5, float("nan"), float("inf")])
def test_gamma_gm_not_finite_and_positive_fails(value):
    p = copy.deepcopy(short_gamma()["points"][0])
    p["gamma_gm"] = value
    bad = gamma.gate([p])
    assert len(bad) == 1 and "gamma_gm" in bad[0], bad


def test_committed_gamma_matches_a_fresh_typical_run():
    fresh = short_gamma()["points"]
    committed = devices.load_gamma()["points"]
    rel = GATES["fresh_rel"]
    key = lambda p: (p["device"], p["l_um"], p["corner"], p["temp_c"], p["gm_id_target"])
    by_key = {key(p): p for p in committed}
    for p in fresh:
        c = by_key.get(key(p))
        assert c is not None, f"{key(p)} is not in params/devices/gamma.yaml"
        for k in FRESH_KEYS:
            assert within_rel(p[k], c[k], rel), f"{key(p)} {k}: fresh {p[k]} committed {c[k]}"
    # just past the limit: the same comparison rejects a value 1.5% off
    assert not within_rel(fresh[0]["gamma_gm"] * 1.015, fresh[0]["gamma_gm"], rel)


SECOND = [("nfet_01v8_lvt", 0.35, 10.0), ("pfet_01v8_lvt", 0.35, 10.0), ("nfet_01v8_lvt", 0.7, 15.0)]


@pytest.fixture(scope="module")
def second_route(pdk, tmp_path_factory):
    """Sid, 1/f corner, gd0 and gm of three fitted points by the routes of the case deck."""
    from zaslimlna import ROOT
    import shutil
    rundir = ROOT / "runs" / "test-gamma-second-route"
    shutil.rmtree(rundir, ignore_errors=True)
    rundir.mkdir(parents=True)
    pts = {(p["device"], p["l_um"], p["gm_id_target"]): p for p in short_gamma()["points"]
           if p["corner"] == "tt" and p["temp_c"] == 27}
    rows = []
    for dev, l_um, q in SECOND:
        p = pts[(dev, l_um, q)]
        # RD so that its own noise is a fifth of the device's: large enough to see, small
        # enough that removing it does not amplify an error
        rd = 5.0 / (p["gamma_gm"] * p["gm_s"])
        rows.append({**p, "model": SETTINGS["devices"][dev]["model"],
                     "pol": SETTINGS["devices"][dev]["polarity"], "vgs": p["vgs_v"],
                     "vds": short_gamma()["vds_v"], "id": p["id_a"], "rd": rd})
    g = SETTINGS["gamma"]
    deck = rundir / "second.spice"
    deck.write_text(render_template(CASES / "gamma_second_route.spice.j2", dict(
        model_lib=str(pdk / "libs.tech/combined/sky130.lib.spice"), corner="tt", temp_c=27,
        points=rows, w=db.width_um(SETTINGS), nf=SETTINGS["nf"], dv=1e-3,
        per_decade=g["noise_per_decade"], f_lo=g["noise_f_lo_hz"], f_hi=g["noise_f_hi_hz"])))
    ngspice.run(deck, rundir)
    out = []
    four_kt = 4 * K_BOLTZMANN * (27 + KELVIN)
    for k, p in enumerate(rows):
        z = ngspice.read_table(rundir / f"z_{k}.txt")
        sv = ngspice.read_table(rundir / f"sv_{k}.txt")
        fd = ngspice.read_table(rundir / f"fd_{k}.txt")
        f = z["frequency"]
        sid_f = sv["sv"] ** 2 / z["zmag"] ** 2 - four_kt / p["rd"]
        sid = gamma.loglog_at(f, sid_f, g["f_gamma_hz"])
        # the 1/f corner from the total only: where Sid is twice its white level
        fc = gamma.corner_frequency(f, sid_f - sid, sid)
        out.append({"p": p, "sid": sid, "fc": fc, "vdr": abs(fd["vdr"][0]),
                    "gd0": abs(fd["ia"][0] - fd["ib"][0]) / 2e-3,
                    "gm": abs(fd["ic"][0] - fd["ie"][0]) / 2e-3})
    return out


def assert_agrees(got, want, rel, what):
    """got within rel of want; and the same comparison rejects a value 2 rel off either way."""
    assert within_rel(got, want, rel), f"{what}: {got:.5g} against {want:.5g} (over {rel:.0%})"
    for k in (1 + 2 * rel, 1 - 2 * rel):
        assert not within_rel(want * k, want, rel), f"{what}: {k - 1:+.0%} off still agrees"


def test_sid_by_a_drain_resistor_agrees_with_the_ccvs_route(second_route):
    for r in second_route:
        p = r["p"]
        assert r["vdr"] == pytest.approx(p["vds"], abs=5e-3), "drain not at the fitted Vds"
        # the gate's 5% (benches/devices.yaml gates.second_route_rel), and a 10% offset fails
        assert_agrees(r["sid"], p["sid_a2_hz"], GATES["second_route_rel"],
                      f"Sid {p['device']} L={p['l_um']}: drain resistor against CCVS")


def test_flicker_corner_gd0_and_gm_by_second_routes(second_route):
    for r in second_route:
        p = r["p"]
        name = f"{p['device']} L={p['l_um']} gm/Id={p['gm_id_target']}"
        # corner: the total spectrum (Sid twice its white level) against the 1overf component
        assert_agrees(r["fc"], p["f_corner_hz"], 0.05, f"{name}: 1/f corner")
        # gd0 and gm: finite differences of the terminal drain current against BSIM4's
        # operating-point values, which sit inside the source/drain resistances (1-1.5% higher)
        assert_agrees(r["gd0"], p["gd0_s"], 0.02, f"{name}: gd0")
        assert_agrees(r["gm"], p["gm_s"], 0.02, f"{name}: gm")


def test_gamma_lookup_interpolates_and_refuses_outside():
    g = devices.gamma("nfet_01v8_lvt", 0.35, 10.0)
    pts = [p for p in devices.load_gamma()["points"] if p["device"] == "nfet_01v8_lvt"
           and p["l_um"] == 0.35 and p["corner"] == "tt" and p["temp_c"] == 27]
    at10 = min(pts, key=lambda p: abs(p["gm_id"] - 10.0))
    assert g["gamma_gm"] == pytest.approx(at10["gamma_gm"], rel=1e-3)
    assert math.isclose(g["gamma_gd0"] / g["gamma_gm"], g["alpha"], rel_tol=0.02)
    with pytest.raises(Exception, match=r"gamma\.yaml: gm/Id = 30 S/A is outside"):
        devices.gamma("nfet_01v8_lvt", 0.35, 30.0)
