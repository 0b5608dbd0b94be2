"""NF sensitivity to gate resistance and input capacitance (zaslimlna.sensitivity), built by
`make sensitivity` on the RC view at SS 125 C.

Each figure is finite and costs NF (more R in a gate path, more C at IN: worse); each gate path's
figure agrees within a factor 2 with the second route (noise arithmetic on .ac transfers), and
that second route disagrees when it leaves out the signal the resistor takes or is fed the
resistor four times over. The netlist edit puts the resistor where it says.
"""
import math

import pytest

from zaslimlna import sensitivity, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.signoff import gate_res, rc_network, spice_read
from conftest import CELL, built, built_json

SPEC = speclib.load()
NETS = [g["net"] for g in gate_res.gates_of(CELL).values()]


def test_conditions_are_ss_hottest_on_its_rc_view():
    s = built_json("sensitivity.json")
    assert s["corner"] == "ss" and s["temp_c"] == max(SPEC["conditions"]["temps_c"])
    assert s["rc_style"] == speclib.rc_style(SPEC, "ss")
    assert s["netlist"].endswith(f"ext/{s['rc_style']}/{CELL}.rcx.spice")


@pytest.mark.parametrize("net", NETS)
def test_gate_resistance_costs_nf_and_the_second_route_agrees(net):
    s = built_json("sensitivity.json")
    x = s["gates"][net]
    assert math.isfinite(x["db_per_ohm"]) and x["db_per_ohm"] > 0
    assert sensitivity.within_factor(x["db_per_ohm"], x["predicted_db_per_ohm"]), x
    # the stored arrays give the stored prediction
    own = s["t_over_t0"] * s["delta_ohm"] / s["rs_ohm"]
    pred = sensitivity.second_route_db(s["base"]["nf_band_db"], x["signal_ratio"],
                                       x["transfer_ratio"], own, s["worst"]) / s["delta_ohm"]
    assert pred == pytest.approx(x["predicted_db_per_ohm"], rel=1e-9)


@pytest.mark.parametrize("net", NETS)
@pytest.mark.parametrize("wrong", ["signal loss left out", "resistor x4"])
def test_second_route_fed_a_wrong_input_disagrees(net, wrong):
    s = built_json("sensitivity.json")
    x = s["gates"][net]
    own = s["t_over_t0"] * s["delta_ohm"] / s["rs_ohm"]
    sig = [1.0] * len(x["signal_ratio"]) if wrong == "signal loss left out" else x["signal_ratio"]
    tr = [t / r for t, r in zip(x["transfer_ratio"], x["signal_ratio"])] \
        if wrong == "signal loss left out" else x["transfer_ratio"]
    k = 4.0 if wrong == "resistor x4" else 1.0
    pred = sensitivity.second_route_db(s["base"]["nf_band_db"], sig, tr, k * own, s["worst"]) / s["delta_ohm"]
    assert not sensitivity.within_factor(x["db_per_ohm"], pred), (x["db_per_ohm"], pred)


def test_input_capacitance_costs_nf():
    c = built_json("sensitivity.json")["in_cap"]
    assert math.isfinite(c["db_per_0p1pf"]) and c["db_per_0p1pf"] > 0


def test_within_factor_bites_each_side():
    assert sensitivity.within_factor(2.0, 1.0) and sensitivity.within_factor(0.5, 1.0)
    assert not sensitivity.within_factor(2.01, 1.0) and not sensitivity.within_factor(0.49, 1.0)
    assert not sensitivity.within_factor(-1.0, 1.0) and not sensitivity.within_factor(0.0, 1.0)


@pytest.mark.parametrize("net", NETS)
def test_resistor_between_plate_and_gate_net(rundir, net):
    src = built(f"ext/{speclib.rc_style(SPEC, 'ss')}/{CELL}.rcx.spice")
    out = rundir / f"{CELL}.rcx.spice"
    where = sensitivity.split_plate(src, CELL, net, "R 5", out)
    copy = spice_read.read(out, CELL)
    mim = next(d for d in copy.devices if d.name == where["mim"])
    assert mim.nodes[0] == f"{where['plate_node']}_sens"
    added = [r for r in copy.resistors if where["plate_node"] + "_sens" in r[:2]]
    assert added == [(f"{where['plate_node']}_sens", where["plate_node"], 5.0)]
    assert rc_network.nets_of(copy)[mim.nodes[0]] == net
    with pytest.raises(FlowError, match=rf"{CELL}\.rcx\.spice: 0 .* top plate on OUT"):
        sensitivity.split_plate(src, CELL, "OUT", "R 5", rundir / "out.spice")
