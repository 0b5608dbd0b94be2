"""The larger of two, the hottest temperature and a histogram's range, fed in both orders.

signoff/gate_res.py holds a gate path's two routes to each other (the larger within the tolerance
of the smaller) and to the sizing's budget (the larger decides); signoff/rc_network.compare_caps
skips a net or pair only when the larger of its two values is under the floor; sensitivity.py
holds its second route within a factor either way and runs at the hottest temperature of the
table; mc_plot.py bins both views with half the smaller sigma over both views' extremes; the
gate paths' largest layers are printed and listed first. Each is fed the two values (the
temperatures, the views, the layers) once with the deciding one first, once last.
"""
import copy

import numpy as np
import pytest

from zaslimlna import bench, mc, mc_plot, sensitivity, signoff_report, spec as speclib
from zaslimlna.signoff import gate_res, rc_network
from both_orders import ORDERS, write_json
from conftest import CELL

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}


def _pair(big: float, small: float, order: str) -> tuple[float, float]:
    return (big, small) if order == "worst_first" else (small, big)


@pytest.mark.parametrize("order", ORDERS)
def test_gate_res_routes_agree_larger_over_smaller_both_orders(order):
    tol = gate_res.TOL
    assert not gate_res.compare(*_pair(10.0 * (1 + tol) + 0.01, 10.0, order), tol)["pass"]
    assert gate_res.compare(*_pair(10.0 * (1 + tol) - 0.01, 10.0, order), tol)["pass"]


@pytest.mark.parametrize("order", ORDERS)
def test_gate_res_within_budget_larger_route_both_orders(order):
    assert not gate_res.within_budget(*_pair(12.0, 8.0, order), 10.0)["within_budget"]
    assert gate_res.within_budget(*_pair(10.0, 8.0, order), 10.0)["within_budget"]


@pytest.mark.parametrize("order", ORDERS)
def test_rc_network_floor_takes_the_larger_both_orders(order):
    """A coupling present in one view and absent from the other is compared, whichever it is."""
    big, small = 5e-15, 0.0
    ref_c, got_c = _pair(big, small, order)
    ref = {("GN", "IN"): ref_c, ("IN", "VSS"): 20e-15}
    got = {("GN", "IN"): got_c, ("IN", "VSS"): 20e-15}
    problems = rc_network.compare_caps(ref, got, 0.10, floor=1e-15)
    assert f"pair GN-IN: {got_c * 1e15:.2f} fF against {ref_c * 1e15:.2f} fF (limit 10%)" in problems
    # both under the floor: not compared, either way round
    ref[("GN", "IN")], got[("GN", "IN")] = _pair(0.5e-15, 0.2e-15, order)
    assert not [p for p in rc_network.compare_caps(ref, got, 0.10, floor=1e-15) if "GN-IN" in p]


@pytest.mark.parametrize("order", ORDERS)
def test_sensitivity_within_factor_both_orders(order):
    k = sensitivity.FACTOR
    assert not sensitivity.within_factor(*_pair(1.0 * k + 0.01, 1.0, order))
    assert sensitivity.within_factor(*_pair(1.0 * k - 0.01, 1.0, order))


@pytest.mark.parametrize("order", ORDERS)
def test_sensitivity_runs_at_the_hottest_temperature_both_orders(tmp_path, monkeypatch, order):
    """sensitivity.run with the table's temperatures hottest first, then last; the benches are
    replaced by stand-ins that record the temperature they are asked for."""
    spec = copy.deepcopy(SPEC)
    temps = sorted(spec["conditions"]["temps_c"])
    spec["conditions"]["temps_c"] = temps[::-1] if order == "worst_first" else temps
    asked = []
    band = {"f_hz": [0.3e9, 0.9e9], "nf_db": [4.0, 4.2]}

    def smallsig(p, s, rundir, spec_, temp, extra=""):
        asked.append(temp)
        return {"nf_db": 4.2, "band": band}

    def transfer(p, s, rundir, temp):
        asked.append(temp)
        return np.ones(2)
    monkeypatch.setattr(speclib, "load", lambda *a, **k: spec)
    monkeypatch.setattr(bench, "check_dut", lambda *a, **k: tmp_path / "dut.spice")
    monkeypatch.setattr(sensitivity, "_smallsig", smallsig)
    monkeypatch.setattr(sensitivity, "_transfer", transfer)
    monkeypatch.setattr(sensitivity, "_h_s", lambda rundir, temp, rs: asked.append(temp) or np.ones(2))
    monkeypatch.setattr(sensitivity, "split_plate", lambda *a, **k: {})
    out = sensitivity.run(CELL, tmp_path / "dut.spice", tmp_path / "run")
    assert out["temp_c"] == max(temps) == 125
    assert set(asked) == {125}


@pytest.mark.parametrize("order", ORDERS)
def test_mc_plot_bins_span_both_views_both_orders(tmp_path, monkeypatch, order):
    """The extremes and the smaller sigma in the first view (pre), then in the last (post)."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.axes import Axes
    m = mc.settings()
    n = int(m["runs"]["short"])
    z = np.array([(-1.0) ** k * (1 + k % 3) for k in range(n)])
    narrow = {"gain_db": 16.0 + 0.05 * z, "nf_db": 4.0 + 0.02 * z}
    wide = {"gain_db": 15.0 + 0.4 * z, "nf_db": 4.5 + 0.3 * z}
    views = dict(zip(mc.VIEWS, _pair(narrow, wide, order)))
    for view, s in views.items():
        write_json(tmp_path / CELL / "mc-short" / view / f"{mc_plot.mismatch_key()}.json",
                   {"samples": {k: v.tolist() for k, v in s.items()}})
    bins = []
    real = Axes.hist

    def hist(self, x, *a, **k):
        bins.append(np.asarray(k["bins"]))
        return real(self, x, *a, **k)
    monkeypatch.setattr(Axes, "hist", hist)
    mc_plot.plot(CELL, "short", tmp_path / "h.svg", tmp_path)
    assert len(bins) == 2 * len(mc_plot.FIGS)
    for k, fid in enumerate(mc_plot.FIGS):
        edges = bins[2 * k]
        assert np.array_equal(edges, bins[2 * k + 1])          # one set of bins for both views
        assert np.diff(edges) == pytest.approx(np.std(narrow[fid], ddof=1) / mc_plot.BINS_PER_SIGMA)
        every = np.concatenate([narrow[fid], wide[fid]])
        # the side each view's gate holds (mean -/+ 3 sigma) is drawn too
        held = [mc.gate(v[fid], ROWS[fid], n, m["sigmas"])["edge"] for v in views.values()]
        assert edges[0] < min(every.min(), *held) and edges[-1] > max(every.max(), *held)


LAYERS = {"poly": 6.0, "li": 3.0, "met1": 2.0, "licon": 1.0, "mcon": 0.5, "met2": 0.01}


def _gate_res(order: str) -> dict:
    """gate_res.json of one device at one style, its squares' layers largest first, then last."""
    by = dict(sorted(LAYERS.items(), key=lambda kv: kv[1], reverse=order == "worst_first"))
    row = {"rc_view": {"fingers": 8, "ends": 1, "network_ohm": 10.0, "in_channel_ohm": 2.0,
                       "ohm": 12.0},
           "squares": {"ohm": sum(LAYERS.values()), "ohm_by_layer": by}, "diff": 0.0,
           "pass": True, "budget_ohm": 20.0, "within_budget": True}
    return {"tolerance": 0.3, "routes_agree": True, "within_budget": True, "pass": True,
            "devices": {"MN": {"net": "GN", "cap": "CIN", "styles": {"nom": row}}}}


@pytest.mark.parametrize("order", ORDERS)
def test_gate_res_prints_the_largest_layers_both_orders(tmp_path, monkeypatch, capsys, order):
    """The terminal line names the four largest layers of the squares' count, largest first."""
    monkeypatch.setattr(gate_res, "build", lambda *a, **k: _gate_res(order))
    monkeypatch.setattr(gate_res, "budgets_of", lambda *a, **k: {})
    assert gate_res.main("x.gds", CELL, tmp_path, tmp_path / "sizing.json", tmp_path / "g.json")
    assert "(poly 6.00, li 3.00, met1 2.00, licon 1.00)," in capsys.readouterr().out


@pytest.mark.parametrize("order", ORDERS)
def test_signoff_report_gate_res_layers_largest_first_both_orders(tmp_path, order):
    """The report lists where the squares' count sits, the largest layer first."""
    write_json(tmp_path / CELL / "gate_res.json", _gate_res(order))
    lines = signoff_report.gate_res_section(CELL, tmp_path)
    assert ("Where MN's squares count sits (nom, ohm): poly 6.00, li 3.00, met1 2.00, licon 1.00, "
            "mcon 0.50, met2 0.01.") in lines
