"""The RC post-layout view, held against the C-only view and the squares count.

Per extraction style that spec/lna.yaml pairs with a model section: the view exists, its
devices are the C-only view's, its capacitance per net and per pair of nets is within 10% of
the C-only extraction's, its reduction leaves DC resistances unchanged, and the supply-path
resistance it gives agrees within 30% with squares x sheet resistance counted on the layout.
"""
import json

import pytest

from zaslimlna import bench, spec as speclib
from zaslimlna.signoff import rc_network, spice_read, squares
from conftest import CELL, built, built_json

STYLES = speclib.rc_styles(speclib.load())


def _tables(style: str, which: str) -> dict:
    path = built(f"ext/{style}/{CELL}.{which}.spice")
    net = spice_read.read(path, CELL)
    return rc_network.cap_table(net, rc_network.nets_of(net))


@pytest.mark.parametrize("style", STYLES)
def test_rc_view_devices_are_the_c_only_views(style):
    rc = built_json(f"ext/{style}/{CELL}.rc.json")
    assert rc["devices"]["rc"] == rc["devices"]["c_only"] > 0
    assert not rc["devices"]["differences"], rc["devices"]["differences"][:3]


@pytest.mark.parametrize("style", STYLES)
def test_capacitance_per_net_and_pair_within_10_percent_of_c_only(style):
    problems = rc_network.compare_caps(_tables(style, "pex"), _tables(style, "rcx"))
    assert not problems, problems


def test_capacitance_gate_bites_on_magics_rc_netlist_as_written():
    """Magic's own RC netlist moves coupling to ground (G-IN 0.84 pF becomes IN-VSS): the same
    comparison must reject it, or the gate above proves nothing."""
    problems = rc_network.compare_caps(_tables("nom", "pex"), _tables("nom", "magic_rc"))
    assert any("pair G-VSS" in p or "pair IN-VSS" in p for p in problems), problems


def test_capacitance_gate_bites_just_past_10_percent():
    ref = {("IN", "VSS"): 100e-15, ("G", "IN"): 50e-15}
    assert not rc_network.compare_caps(ref, {("IN", "VSS"): 110e-15, ("G", "IN"): 50e-15})
    assert rc_network.compare_caps(ref, {("IN", "VSS"): 111e-15, ("G", "IN"): 50e-15})
    assert rc_network.compare_caps(ref, {("IN", "VSS"): 89e-15, ("G", "IN"): 50e-15})


@pytest.mark.parametrize("style", STYLES)
def test_reduction_is_exact_at_dc(style):
    for name, sp in built_json(f"ext/{style}/{CELL}.rc.json")["supply_paths"].items():
        assert sp["ohm"] == pytest.approx(sp["ohm_full"], rel=1e-6), name


@pytest.mark.parametrize("style", STYLES)
def test_supply_resistance_netlist_agrees_with_squares(style):
    rc = built_json(f"ext/{style}/{CELL}.rc.json")["supply_paths"]
    sq = built_json("squares.json")["styles"][style]
    assert {sp["port"] for sp in rc.values()} == {"VSS", "VDD"}
    for name, sp in rc.items():
        ref = sq[sp["port"]]["ohm"]
        assert squares.agrees(sp["ohm"], ref), f"{style} {name}: {sp['ohm']:.2f} vs {ref:.2f} ohm"
        # the same comparison must reject a factor of 2 either way, on either figure
        for k in (2.0, 0.5):
            assert not squares.agrees(sp["ohm"] * k, ref), (style, name, k)
            assert not squares.agrees(sp["ohm"], ref * k), (style, name, k)


@pytest.mark.parametrize("style", STYLES)
def test_supply_resistance_comparison_rejects_a_50_percent_offset(style):
    """Tighter than a factor of 2: holds only while the RC view and squares agree within ~5%."""
    rc = built_json(f"ext/{style}/{CELL}.rc.json")["supply_paths"]
    sq = built_json("squares.json")["styles"][style]
    for name, sp in rc.items():
        ref = sq[sp["port"]]["ohm"]
        assert not squares.agrees(sp["ohm"] * 1.5, ref), (style, name)
        assert not squares.agrees(sp["ohm"], ref * 1.5), (style, name, sp["ohm"], ref)


def test_reduced_view_matches_unreduced_in_the_band(pdk, rundir):
    """TT 27 C small-signal figures on the reduced RC view and on the unreduced one agree."""
    spec = speclib.load()
    settings = bench.load_settings()["smallsig"]
    out = {}
    for which in ("rcx", "rcx_full"):
        net = built(f"ext/nom/{CELL}.{which}.spice").resolve()
        p = bench.common_params(CELL, "post", "tt", net, spec["conditions"])
        d = rundir / which
        d.mkdir()
        out[which] = bench.run_smallsig({**p, "temps": [27]}, settings, d, spec)["27"]
    for key in ("gain_db", "s11_db", "nf_db"):
        assert out["rcx"][key] == pytest.approx(out["rcx_full"][key], abs=0.05), key
    assert out["rcx"]["idd_ma"] == pytest.approx(out["rcx_full"]["idd_ma"], rel=0.002)
