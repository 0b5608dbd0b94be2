"""The sizing's worst, least and greatest values, fed in both orders (zaslimlna/sizing/).

The hand models are replaced by stand-ins that return planted figures per corner-temperature
(no table, no simulation): once the worst corner-temperature comes first in the loop (the table's
corners and temperatures reversed), once last. What is held: the claimed current range
(common.claim), the hand worst gain, S11 and NF and the current at 3 sigma of each rival, the
hottest corner the NF budget is taken at, the search's least-NF choice, the worst corners each
`causes` sentence names, and what the sizing reports print from the records (tests/cases/
sizing_record_<cell>.json: records the sizing code wrote, trimmed, their long texts shortened,
read back strictly as the reports' CLI reads them, beside bench and layout files planted in the
test's folder).
"""
import copy
import json
import math

import pytest

from zaslimlna import mc as mclib, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.report_inputs import read_json
from zaslimlna.sizing import common, lna_cg, lna_cs, lna_fb, report_common, report_lna_cg
from zaslimlna.sizing import report_lna_cs, report_lna_fb
from zaslimlna.sizing.report_common import Measured
from both_orders import BASE, ORDERS, ends, write_json
from conftest import CASES

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}
RS = SPEC["conditions"]["source_ohm"]
WORST_AT = ("ff", 125)      # where every planted worst sits: last in table order, first reversed
BEST_AT = ("tt", -40)       # the planted best: the other end


def spec_in(order: str) -> dict:
    """The table with its corners and temperatures reversed when the worst must come first."""
    spec = copy.deepcopy(SPEC)
    if order == "worst_first":
        c = spec["conditions"]
        c["corners"], c["temps_c"] = c["corners"][::-1], c["temps_c"][::-1]
    pairs = speclib.corner_list(spec, "full", "smallsig")
    assert pairs[0 if order == "worst_first" else -1] == WORST_AT
    return spec


def plant(key: tuple, worst, best, mid):
    return worst if key == WORST_AT else best if key == BEST_AT else mid


def s11_of(rin: float) -> float:
    return 20 * math.log10(abs(rin - RS) / (rin + RS))


# ---- common.claim ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_claim_current_range_both_orders(order):
    """The least current widened down, the largest widened up, the largest first or last."""
    currents = [2.6, 2.2, 2.4, 2.0] if order == "worst_first" else [2.0, 2.4, 2.2, 2.6]
    assert common.claim(currents, 0.05) == pytest.approx([2.0 * 0.95, 2.6 * 1.05])


# ---- lna_fb: the design's worst corners and the record's hand figures ---------------------------

def _lna_fb_design(monkeypatch, order: str, rows: list | None = None) -> tuple[dict, list]:
    """lna_fb.design with its hand models planted, and the coupling-MiM trade's `rows` in place
    of the simulated one (none: the trade left out); also the pairs the NF budget's extra stage
    (the source paths' degeneration) was asked for."""
    hot_calls = []
    base = {k: 1.0 for k in ("l_um", "nf_n", "nf_p", "nf_r", "wn", "wp", "w_ref", "k", "w_n_exact",
                             "w_p_exact", "vsg_target_v", "rref_unit_ohm", "rref_l", "rref_units",
                             "rbn_l", "rpd_l", "rpu_l", "rpu_unit_ohm", "rpu_series", "rf_l",
                             "rf_ohm_target")}
    base.update(rf_model=lna_fb.MODEL[lna_fb.NFET], rref_model=lna_fb.MODEL[lna_fb.NFET])

    def current(d, vdd, corner, temp, where):
        i = plant((corner, temp), 2.6e-3, 2.0e-3, 2.3e-3)
        return {"key": (corner, temp), "total": i, "i_mn": 0.95 * i, "iref": 0.05 * i,
                "vgs_r": 0.5, "vout": 0.55, "vsg_p": 0.6, "alpha": 0.95, "rref": 1e4,
                "op_n": {"gm_id_s_a": 14.0}, "op_p": {"gm_id_s_a": 9.0}}

    def stage(d, cur, rs, corner, temp, gamma_path, scale_n=1.0, scale_p=1.0):
        if (scale_n, scale_p) != (1.0, 1.0):
            hot_calls.append((corner, temp))
        k = (corner, temp)
        return {"gmn": 0.04, "gmp": 0.02, "ro": 600.0, "rf": 500.0, "gamma_n": 1.2, "gamma_p": 0.9,
                "rin": plant(k, 80.0, 50.5, 55.0), "av": plant(k, 4.0, 8.0, 6.0), "cgg": 1e-12,
                "nf_bound_db": plant(k, 5.0, 3.5, 4.0)}

    def pelgrom(d, cur, mm):
        return {"sigma_rel": plant(cur["key"], 0.010, 0.004, 0.006), "parts_rel": {}}
    monkeypatch.setattr(lna_fb, "sizes", lambda t, vdd, where: dict(base))
    monkeypatch.setattr(lna_fb, "current_model", current)
    monkeypatch.setattr(lna_fb, "stage", stage)
    monkeypatch.setattr(lna_fb, "pelgrom", pelgrom)
    monkeypatch.setattr(lna_fb, "mismatch_coefficients", lambda: {})
    monkeypatch.setattr(lna_fb, "mim_trade", lambda d, t, spec, source_db: rows)
    d = lna_fb.design(spec_in(order), trade=rows is not None)
    if rows is not None:
        return d, hot_calls
    d.update(mim_choice=0, budget={"r_gate_budget_ohm": {"MN": 20.0, "MP": 10.0}},
             mim_rows=[{"total_pf": 30.0, "pre": {"nf_db": 4.8}, "with_budget": {"nf_db": 5.3}}])
    return d, hot_calls


@pytest.mark.parametrize("order", ORDERS)
def test_lna_fb_worst_corners_of_the_design_both_orders(monkeypatch, order):
    """The current at 3 sigma at its worst corner-temperature, the worst NF bound, and the NF
    budget's corner: SS at the hottest temperature of the table."""
    d, hot_calls = _lna_fb_design(monkeypatch, order)
    c3 = d["current_3sigma"]
    assert (c3["corner"], c3["temp_c"]) == WORST_AT
    assert c3["i_3sigma_a"] == pytest.approx(2.6e-3 * (1 + 3 * 0.010))
    assert d["worst_nf_db"] == pytest.approx(5.0)
    assert hot_calls == [(lna_fb.NF_CORNER, 125)]


@pytest.mark.parametrize("order", ORDERS)
def test_lna_fb_record_hand_worst_gain_s11_and_claim_both_orders(monkeypatch, order):
    """The record's hand worst gain (least) and S11 (largest), and its claimed current range."""
    d, _ = _lna_fb_design(monkeypatch, order)
    rec = lna_fb.record(d)
    assert rec["worst_gain_db"] == pytest.approx(20 * math.log10(4.0))
    assert rec["worst_s11_db"] == pytest.approx(s11_of(80.0))
    tol = rec["current_model_tol"]
    assert rec["claimed_current_ma"] == pytest.approx([2.0 * (1 - tol), 2.6 * (1 + tol)])
    # the terminal line prints the hand current's range, least first
    assert "hand current 2.000-2.600 mA, ff 125 C + 3 sigma 2.678 mA" in lna_fb.summary(d)


@pytest.mark.parametrize("order", ORDERS)
def test_lna_fb_mim_choice_least_nf_that_fits_both_orders(monkeypatch, order):
    """The coupling MiMs: the row with the least pre-layout NF among those that fit (a row over
    the area with a lower NF is passed over)."""
    def row(nf, fits):
        return {"pre": {"nf_db": nf}, "fits": fits, "budget": {"r_gate_budget_ohm": {"MN": nf}}}
    rows = [row(4.70, True), row(4.90, True), row(4.50, False), row(5.10, True)]
    rows = rows if order == "worst_first" else rows[::-1]
    d, _ = _lna_fb_design(monkeypatch, order, rows)
    assert d["mim_choice"] == (0 if order == "worst_first" else 3)
    assert d["budget"] == {"r_gate_budget_ohm": {"MN": 4.70}}


class _Serial:
    """ProcessPoolExecutor's map, run in this process (the stand-in bench is not picklable)."""
    def __init__(self, *a):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def map(self, fn, jobs):
        return [fn(j) for j in jobs]


@pytest.mark.parametrize("order", ORDERS)
def test_lna_fb_mim_trade_at_the_hottest_both_orders(tmp_path, monkeypatch, order):
    """The trade's benches run at the NF corner at the hottest temperature of the table."""
    spec = copy.deepcopy(SPEC)
    temps = sorted(spec["conditions"]["temps_c"])
    spec["conditions"]["temps_c"] = temps[::-1] if order == "worst_first" else temps
    asked = []
    plates = {"devices": {n: {"w": 20.0, "l": 20.0} for n in ("cin", "cp", "cf", "cbyp")}}
    monkeypatch.setattr(lna_fb, "ProcessPoolExecutor", _Serial)
    monkeypatch.setattr(lna_fb, "_bench", lambda job: asked.append(job[1:]) or {"nf_db": 4.5})
    monkeypatch.setattr(lna_fb, "params_from_sizes", lambda d, row, side: plates)
    monkeypatch.setattr(lna_fb, "render_template", lambda *a: "")
    monkeypatch.setattr(lna_fb, "with_allowances", lambda net, out, *a: out)
    t = lna_fb.load_targets()
    rows = lna_fb.mim_trade({}, t, spec, 0.05, tmp_path)
    assert len(rows) == len(t["mim_rows"]) and len(asked) == 2 * len(rows)
    assert set(asked) == {(lna_fb.NF_CORNER, 125)}


# ---- lna_cs -----------------------------------------------------------------------------------

def _pairs(order: str) -> list:
    return speclib.corner_list(spec_in(order), "full", "smallsig")


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cs_with_r1_hand_worst_figures_both_orders(monkeypatch, order):
    """The worst NF bound, S11 and gain over the corner-temperatures and the band points."""
    def stage(d, cur, spec, corner, temp, where, gamma_path):
        k = (corner, temp)
        s11 = plant(k, [-9.0, -14.0, -13.0], [-20.0, -19.0, -18.0], [-16.0, -15.0, -14.5])
        gain = plant(k, [11.0, 15.0, 17.0], [20.0, 19.0, 18.0], [18.0, 17.0, 16.0])
        if order == "worst_last":         # the worst band point last too
            s11, gain = s11[::-1], gain[::-1]
        return {"nf_bound_db": plant(k, 7.4, 6.1, 6.6), "s11_band_db": s11, "gain_band_db": gain}
    monkeypatch.setattr(lna_cs, "stage", stage)
    monkeypatch.setattr(lna_cs, "parallel_resistor", lambda *a, **k: {})
    d = {"targets": {"r1_model": "r", "r_l_min_um": 1.0},
         "currents": {k: {} for k in _pairs(order)}}
    out = lna_cs.with_r1(d, 80.0, SPEC, None, None)
    assert (out["worst_nf_db"], out["worst_s11_db"], out["worst_gain_db"]) == (7.4, -9.0, 11.0)


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cs_worst_gain_at_f_hi_both_orders(monkeypatch, order):
    """RL is chosen for the worst corner-temperature's gain at f_hi: the least."""
    monkeypatch.setattr(lna_cs, "nodal", lambda f, s, c_load: (50.0, s["a"]))
    inputs = {k: {"a": plant(k, 3.0, 9.0, 6.0)} for k in _pairs(order)}
    got = lna_cs.worst_gain_fhi(inputs, 1e3, None, {k: 1.0 for k in inputs}, 0.9e9, 1e-13)
    assert got == pytest.approx(20 * math.log10(3.0))


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cs_sized_current_budget_at_the_largest_both_orders(monkeypatch, order):
    """lna_cs.sized scales the core current until the largest corner-temperature's total is the
    current budget; the sizing that follows the current is not this test's (it is stopped)."""
    share = {k: plant(k, 1.3, 0.8, 1.0) for k in _pairs(order)}
    seen = {"core": None}

    def size_for(device, l, gm_s, gm_id, **k):
        if device == lna_cs.NFET:
            seen["core"] = gm_s / gm_id           # the core current the widths are sized for
        return {"w_um": 10.0}

    def current(d, vdd, corner, temp, where):
        return {"total": seen["core"] * share[(corner, temp)]}

    class Stop(Exception):
        pass

    def stop(*a, **k):
        raise Stop
    monkeypatch.setattr(lna_cs.devices, "size_for", size_for)
    monkeypatch.setattr(lna_cs.devices, "at_density", lambda *a, **k: {"vgs_v": 0.5})
    monkeypatch.setattr(lna_cs.devices, "res_length", lambda *a, **k: 1.0)
    monkeypatch.setattr(lna_cs, "current_model", current)
    monkeypatch.setattr(lna_cs, "device_caps", stop)
    t = lna_cs.load_targets()
    with pytest.raises(Stop):
        lna_cs.sized(8.0, 8.0, t, spec_in(order), None)
    i_max = speclib.limit(ROWS["idd_ma"]) * 1e-3 * t["current_share"]
    totals = {k: seen["core"] * v for k, v in share.items()}
    assert totals[WORST_AT] == pytest.approx(i_max, rel=0.005)
    assert all(v < totals[WORST_AT] for k, v in totals.items() if k != WORST_AT)


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cs_search_least_nf_both_orders(monkeypatch, order):
    """The search keeps the least worst-corner NF bound among points whose S11 holds; with none
    holding, the error names the least S11 reached."""
    t = copy.deepcopy(lna_cs.load_targets())
    t["search"] = {"gm_id_n": [5.0, 7.0, 1.0], "gm_id_p": [8.0, 8.0, 1.0], "r1_ohm": [90.0, 90.0, 1.0]}
    nf = {5.0: 6.0, 6.0: 5.0, 7.0: 7.0} if order == "worst_first" else {5.0: 7.0, 6.0: 5.0, 7.0: 6.0}
    s11 = {5.0: -13.0, 6.0: -5.0, 7.0: -13.0}            # gm/Id 6 has the lowest NF but misses S11
    least = min(v for g, v in nf.items() if g != 6.0)
    state = {"s11_off": 0.0}
    monkeypatch.setattr(lna_cs, "sized", lambda gn, gp, *a, **k: {"gm_id_n": gn})
    monkeypatch.setattr(lna_cs, "with_r1", lambda base, r1, *a: {
        **base, "worst_nf_db": nf[base["gm_id_n"]],
        "worst_s11_db": s11[base["gm_id_n"]] + state["s11_off"]})
    best = lna_cs.search("inverter", SPEC, t, None, None)
    assert (best["gm_id_n"], best["worst_nf_db"]) == (5.0 if order == "worst_first" else 7.0, least)
    state["s11_off"] = 20.0                                # now no point holds S11
    s11[5.0 if order == "worst_first" else 7.0] = -14.0   # the least S11 reached, first or last
    with pytest.raises(FlowError, match=r"no point of the search meets .* \(best 6\.00 dB\)"):
        lna_cs.search("inverter", SPEC, t, None, None)


def _cs_stage(nf: float, s11_hi: float) -> dict:
    return {"nf_bound_db": nf, "gmn": 0.03, "gmp": 0.02, "r1": 80.0, "gamma_n": 1.2,
            "gamma_p": 0.8, "g_load": 1e-4, "s11_band_db": [-20.0, -15.0, s11_hi],
            "cin_eff_fhi": 1.5e-12}


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cs_causes_worst_corners_both_orders(order):
    """The NF cause names the corner-temperature of the largest bound, and the match's limit
    the one of the largest hand S11 over the band."""
    corners = {k: {"stage": _cs_stage(plant(k, 7.4, 5.4, 6.2), plant(k, -10.5, -13.0, -12.0)),
                   "current": {"core": 2.5e-3}} for k in _pairs(order)}
    d = {"corners": corners, "worst_s11_db": -10.5, "band_f": [0.3e9, 0.9e9]}
    why = lna_cs.causes(d, SPEC)["nf_db"]
    assert "worst 7.40 dB at FF 125 C" in why
    assert "hand S11 -10.5 dB at FF 125 C" in why
    assert "at 8 of 9 corner-temperatures" in why


# ---- lna_cg -----------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_lna_cg_small_signal_worse_band_edge_both_orders(monkeypatch, order):
    """S11 and gain at both band edges: the worse of each (the larger S11, the smaller gain)."""
    f_lo, f_hi = SPEC["conditions"]["band_hz"]
    bad = f_lo if order == "worst_first" else f_hi
    monkeypatch.setattr(lna_cg, "source_impedance", lambda f, *a: f)
    monkeypatch.setattr(lna_cg, "input_impedance", lambda f, zs, cin: zs)
    monkeypatch.setattr(lna_cg, "s11_db", lambda z, rs: -9.0 if z == bad else -16.0)
    monkeypatch.setattr(lna_cg, "gain", lambda f, *a: 3.0 if f == bad else 7.0)
    ss = lna_cg.small_signal(0.02, 2e3, 1e-12, 800.0, 1e-13, 5e-12, SPEC)
    assert (ss["s11_db"], ss["gain_db"]) == (-9.0, pytest.approx(20 * math.log10(3.0)))


def _cg_stage(k: tuple, rin: float) -> dict:
    return {"rin": rin, "nf_hand_db": plant(k, 7.0, 5.6, 6.0), "nf_bound_db": plant(k, 6.8, 5.4, 5.9),
            "s11_db": plant(k, -9.5, -16.0, -12.0), "gain_db": plant(k, 12.0, 16.0, 14.5),
            "fault_s11_db": plant(k, -6.0, -12.0, -9.0)}


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cg_candidate_worst_over_corners_both_orders(monkeypatch, order):
    """A candidate's hand figures over the corner-temperatures: the largest NF (hand and bound),
    S11 and W/4 copy's S11, the least gain."""
    monkeypatch.setattr(lna_cg, "_resistor", lambda model, r, where: {"model": model, "r": r})
    monkeypatch.setattr(lna_cg, "_size", lambda d, i_d, fw, where: None)
    monkeypatch.setattr(lna_cg, "_bias", lambda d, i_d, vdd, pairs, where: {k: {"key": k} for k in pairs})
    monkeypatch.setattr(lna_cg, "stage", lambda d, cur, spec, corner, temp, where, gp:
                        _cg_stage((corner, temp), d["rin_target"]))
    d = lna_cg._candidate(14.0, 10.0, 50.0, lna_cg.load_targets(), spec_in(order), None, None, 5e-12)
    got = {k: d[k] for k in ("worst_nf_db", "worst_bound_db", "worst_s11_db", "worst_gain_db",
                             "fault_s11_db")}
    assert got == {"worst_nf_db": 7.0, "worst_bound_db": 6.8, "worst_s11_db": -9.5,
                   "worst_gain_db": 12.0, "fault_s11_db": -6.0}


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cg_headroom_least_both_orders(monkeypatch, order):
    """RL and RDS: the largest values every corner-temperature allows, i.e. the least of the
    corners' limits, at the shortest of the corners' longest lengths."""
    monkeypatch.setattr(lna_cg, "_resistor", lambda model, r, where: {"model": model, "r": r})
    monkeypatch.setattr(lna_cg, "_longest", lambda r, v, corner, temp, where:
                        plant((corner, temp), 3.0, 9.0, 6.0))
    vdd, m = 1.2, 0.05
    d = {"vds_margin_v": m, "load_res_model": "rl", "deg_res_model": "rds"}
    cur = {k: {"id": 1e-3, "vs": plant(k, 0.70, 0.50, 0.60),
               "op_m": {"vdsat_v": plant(k, 0.15, 0.05, 0.10)},
               "op_s": {"vdsat_v": plant(k, 0.55, 0.10, 0.20)}} for k in _pairs(order)}
    rl, rds = lna_cg._headroom(d, cur, vdd, None)
    assert rl == {"model": "rl", "r": pytest.approx((vdd - 0.70 - 0.15 - m) / 1e-3), "l": 3.0}
    assert rds == {"model": "rds", "r": pytest.approx((0.70 - 0.55 - m) / 1e-3), "l": 3.0}
    cur[WORST_AT]["op_s"]["vdsat_v"] = 0.70         # no room left at the worst corner only
    with pytest.raises(FlowError, match="ff 125 C: no headroom left for RDS"):
        lna_cg._headroom(d, cur, vdd, None)


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cg_search_least_nf_both_orders(monkeypatch, order):
    """The search keeps the candidate of least worst-corner NF among those its verdict passes."""
    t = copy.deepcopy(lna_cg.load_targets())
    t["search"] = {"gm_id_main": [10.0, 12.0, 1.0], "gm_id_sink": [8.0, 8.0, 1.0],
                   "rin_target_ohm": [50.0, 50.0, 1.0]}
    nf = {10.0: 6.1, 11.0: 5.0, 12.0: 6.5} if order == "worst_first" else {10.0: 6.5, 11.0: 5.0, 12.0: 6.1}
    ok = {"worst_s11_db": t["s11_max_db"] - 1, "fault_s11_db": t["fault_s11_min_db"] + 1}

    def candidate(gn, gk, rin, *a):
        out = {"gm_id_main": gn, "worst_nf_db": nf[gn], "worst_bound_db": 5.0, "worst_gain_db": 14.0,
               **ok}
        if gn == 11.0:
            out["worst_s11_db"] = t["s11_max_db"] + 1      # the lowest NF, but S11 misses
        return out
    monkeypatch.setattr(lna_cg, "_candidate", candidate)
    monkeypatch.setattr(lna_cg, "finish", lambda d, t, where: None)
    best = lna_cg.design(SPEC, t)
    assert (best["gm_id_main"], best["worst_nf_db"]) == (10.0 if order == "worst_first" else 12.0, 6.1)


def _cg_rows(k: tuple) -> dict:
    return {"stage": {"nf_bound_db": plant(k, 6.9, 5.2, 5.8), "nf_channel_db": 5.0, "gamma": 1.7,
                      "gm_id": 12.0, "gs": 0.02, "rl": 800.0, "gain_db": plant(k, 11.5, 15.0, 13.5),
                      "av": 6.0, "c_out": 1e-13, "s11_db": plant(k, -8.5, -14.0, -9.5), "rin": 60.0},
            "current": {"vout": 0.8}}


@pytest.mark.parametrize("order", ORDERS)
def test_lna_cg_causes_worst_corners_both_orders(order):
    """Each cause names its worst corner-temperature: the largest NF bound and S11, the least gain."""
    d = {"corners": {k: _cg_rows(k) for k in _pairs(order)}, "eta": 0.2, "cin_f": 5e-12}
    why = lna_cg.causes(d, SPEC)
    assert why["nf_db"].startswith("the notes' low-frequency bound") and \
        "is 6.90 dB at FF 125 C, above 5.5, and above it at 8 of 9" in why["nf_db"]
    assert why["gain_db"].startswith("the hand gain is 11.5 dB at FF 125 C") and \
        "at 8 of 9 corner-temperatures" in why["gain_db"]
    assert why["s11_db"].startswith("the hand S11 is -8.5 dB at FF 125 C, above -10")


# ---- the sizing reports ------------------------------------------------------------------------
# A report reads its inputs strictly (zaslimlna/report_inputs.py): the record is handed to render
# as the CLI reads build/<cell>/sizing.json (a Doc), and the benches and the layout's files are
# planted under report_common.BUILD (the test's folder), where report_common.Measured and the
# writers read them. Measured reads a view's pairs in name order: (corner, temperature) sorted.

def _record(build, cell: str, change=None):
    """tests/cases/sizing_record_<cell>.json, changed by `change`, written to build/<cell>/
    sizing.json and read back as the report's CLI reads it."""
    data = json.loads((CASES / f"sizing_record_{cell}.json").read_text())
    if change is not None:
        change(data)
    return read_json(write_json(build / cell / "sizing.json", data), "the sizing record")


def _bench(build, cell: str, form: str, figures, view: str = "pre") -> None:
    """build/<cell>/bench-<form>/<view>/<corner>.json at every corner and temperature of the
    table: BASE's figures and a flat band, with figures((corner, temp)) in their place."""
    c = SPEC["conditions"]
    for corner in c["corners"]:
        temps = {str(t): {**BASE, "band": {"nf_db": [BASE["nf_db"]] * 3}, **figures((corner, t))}
                 for t in c["temps_c"]}
        write_json(build / cell / f"bench-{form}" / view / f"{corner}.json",
                   {"corner": corner, "temps": temps})


def _read_order(cell: str, form: str, key: str) -> list:
    """The pairs in the order the product's Measured hands `key`'s figures on."""
    return [p for p, _ in Measured(cell, form, SPEC).figures(key)]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db", "iip3_dbm"])
def test_report_lna_cg_row_check_worst_both_orders(tmp_path, monkeypatch, rid, order):
    """Each row's worst pre-layout figure, where, and how many corner-temperatures miss: the
    worst the first pair Measured reads, then the last (the full form: every pair for each row)."""
    row = ROWS[rid]
    lim = speclib.limit(row)
    side = 1 if row["dir"] == "max" else -1
    worst, best = ends(sorted(speclib.corner_list(SPEC, "full", row["bench"])), order)
    monkeypatch.setattr(report_common, "BUILD", tmp_path)
    _bench(tmp_path, "lna_cg", "full",
           lambda k: {rid: lim + side * (2.0 if k == worst else -1.0 if k == best else 0.5)})
    assert ends(_read_order("lna_cg", "full", rid), order) == (worst, best)
    sim = Measured("lna_cg", "full", SPEC)
    got = {r["id"]: (worst, where, missed) for r, _, worst, where, missed
           in report_lna_cg._row_check(SPEC, sim)}
    assert got[rid] == (pytest.approx(lim + side * 2.0), worst, (8, 9))


@pytest.mark.parametrize("order", ORDERS)
def test_report_lna_cs_search_table_least_nf_both_orders(order):
    """Per gm/Id pair, the least NF bound of the points that hold S11 (and its R1)."""
    tried = [[9.0, 6.0, 80.0, 6.4, -12.0, ""], [9.0, 6.0, 90.0, 7.1, -11.8, ""],
             [9.0, 6.0, 100.0, 5.9, -9.0, "S11"], [9.0, 6.0, 110.0, 6.9, -11.6, ""]]
    rows = tried if order == "worst_first" else tried[::-1]
    text = "\n".join(report_lna_cs._search_table({"tried": rows, "gm_id_n": 9.0, "gm_id_p": 6.0}))
    assert "| 9 | **6.40 (80)** |" in text


def _rival_bench(monkeypatch, build, cell: str, order: str) -> tuple:
    """build/<cell>/bench-short/pre/<corner>.json: the largest current and the worst NF and gain
    at the first pair Measured reads (FF -40 C), then at the last (TT 125 C); each band's best NF
    at its first point, then at its last. Returns (the worst pair, the best)."""
    far, near = ends(sorted(speclib.corner_list(SPEC, "short", "smallsig")), order)

    def figures(k):
        nf = 8.3 if k == far else 5.0 if k == near else 6.0
        band = [nf - 1.9, nf - 0.5, nf]
        return {"idd_ma": 3.4 if k == far else 1.2 if k == near else 2.5, "nf_db": nf,
                "gain_db": 12.5 if k == far else 19.0 if k == near else 16.0,
                "band": {"nf_db": band if order == "worst_first" else band[::-1]}}
    monkeypatch.setattr(report_common, "BUILD", build)
    _bench(build, cell, "short", figures)
    for key in ("idd_ma", "nf_db", "gain_db"):
        assert ends(_read_order(cell, "short", key), order) == (far, near)
    return far, near


def _row(text: str, start: str, ncells: int) -> list[str]:
    """The cells of the table row that starts with `start` and has `ncells` cells."""
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith(start) and len(cells) == ncells:
            return cells
    raise AssertionError(f"no row {start!r} of {ncells} cells")


@pytest.mark.parametrize("order", ORDERS)
def test_report_lna_cs_worsts_both_orders(tmp_path, monkeypatch, order):
    """The hottest typical corner, the runner-up variant (least worst NF), the per-corner hand
    worst gain and S11 over the band, the simulated current range and each row's worst."""
    def change(rec):
        tt = [c for c in rec["corners"] if c["corner"] == "tt"]
        hot, cold = (next(c for c in tt if c["temp_c"] == t) for t in (125, -40))
        hot["gamma_n"], cold["gamma_n"] = 1.777, 1.111
        rest = [c for c in rec["corners"] if c["corner"] != "tt"]
        rec["corners"] = (sorted(tt, key=lambda c: -c["temp_c"]) + rest if order == "worst_first"
                          else rest + sorted(tt, key=lambda c: c["temp_c"]))
        (_, va), (_, vb) = [(k, v) for k, v in rec["variants"].items() if k != "inverter"]
        va["worst_nf_db"], vb["worst_nf_db"] = (8.1, 8.9) if order == "worst_first" else (8.9, 8.1)
        ss = next(c for c in rec["corners"] if (c["corner"], c["temp_c"]) == ("ss", 27))
        band_gain, band_s11 = [13.2, 15.0, 16.0], [-9.7, -12.0, -14.0]
        ss["gain_band_db"] = band_gain if order == "worst_first" else band_gain[::-1]
        ss["s11_band_db"] = band_s11 if order == "worst_first" else band_s11[::-1]
        # the rows the planted benches miss each have their cause
        rec["causes"].update(gain_db="the planted gain", idd_ma="the planted current")
    _rival_bench(monkeypatch, tmp_path, "lna_cs", order)
    rec = _record(tmp_path, "lna_cs", change)
    a, b = (k for k in rec["variants"] if k != "inverter")
    runner = a if order == "worst_first" else b
    text = report_lna_cs.render(rec, SPEC, "short")
    assert "1.78 at TT 125 C" in text and "1.11 at TT" not in text
    assert f"over the next ({runner})" in text
    cells = _row(text, "| ss | 27 | ", 14)               # hand against the benches
    assert (cells[8], cells[10]) == ("13.20", "-9.70"), cells
    cells = _row(text, "| ss | 27 | ", 8)                # the bound against the simulated NF
    assert cells[5:7] == ["4.10", "6.00"], cells          # the band's best, and its worst
    assert "Simulated: 1.200 to 3.400 mA." in text
    assert "- nf_db: simulated worst 8.30 dB against <= 5.5: **missed**" in text
    assert "- gain_db: simulated worst 12.50 dB against >= 14: **missed**" in text
    assert "- idd_ma: simulated worst 3.40 mA against <= 3: **missed**" in text


def _fb_build(build, spec: dict) -> None:
    """What report_lna_fb reads beside its record, planted with figures of no consequence here:
    the short form's pre and post benches, the Monte Carlo runs mc.plan names, the gate paths,
    the squares count, the RC view's supply paths and the layout's figures."""
    cell = report_lna_fb.CELL
    for view in ("pre", "post"):
        _bench(build, cell, "short", lambda k: {}, view)
    samples = {"idd_ma": [2.0, 2.1, 2.2], "nf_db": [4.0, 4.1, 4.2], "gain_db": [16.0, 16.2, 16.4]}
    for e in mclib.plan(cell, "short", spec):
        write_json(build / cell / "mc-short" / e["view"] / f"{e['key']}.json", {"samples": samples})
    path = {"rc_view": {"ohm": 5.0}, "squares": {"ohm": 4.0}}
    write_json(build / cell / "gate_res.json", {"devices": {
        dev: {"styles": {speclib.rc_style(spec, "ss"): path}} for dev in ("MN", "MP")}})
    write_json(build / cell / "squares.json",
               {"styles": {"nom": {"VSS": {"ohm": 0.5}, "VDD": {"ohm": 0.5}}}})
    write_json(build / cell / "ext" / "nom" / f"{cell}.rc.json", {"supply_paths": {
        "nfet_01v8_lvt:VSS": {"ohm": 0.6}, "pfet_01v8_lvt:VDD": {"ohm": 0.6}}})
    write_json(build / cell / "layout.json", {
        "width_um": 200.0, "height_um": 200.0, "area_mm2": 0.04,
        "split_um2": {"mim_plates": 2e4, "devices": 8e3, "devices_under_mim": 6e3,
                      "resistors": 3e3, "tap_rings": 2e3, "outside_mim": 1e4}})


def _fb_plates(rec: dict) -> None:
    """The record's MiM sides (params.devices), which the trimmed record leaves out."""
    rec["params"] = {"devices": {n: {"w": 40.0, "l": 40.0} for n in ("cin", "cp", "cf", "cbyp")}}


@pytest.mark.parametrize("order", ORDERS)
def test_report_lna_fb_hottest_temperature_both_orders(tmp_path, monkeypatch, order):
    """The NF trade and the layout's share are at SS at the hottest temperature of the table."""
    spec = copy.deepcopy(SPEC)
    temps = sorted(spec["conditions"]["temps_c"])
    spec["conditions"]["temps_c"] = temps[::-1] if order == "worst_first" else temps
    assert ends(spec["conditions"]["temps_c"], order)[0] == 125
    monkeypatch.setattr(report_common, "BUILD", tmp_path)
    _fb_build(tmp_path, spec)
    text = report_lna_fb.render(_record(tmp_path, "lna_fb", _fb_plates), spec, "short")
    assert "Each row of sides simulated pre layout at SS 125 C" in text
    assert "The layout's share at SS 125 C:" in text


@pytest.mark.parametrize("order", ORDERS)
def test_report_lna_cg_best_nf_over_the_band_both_orders(tmp_path, monkeypatch, order):
    """The simulated NF's best over the band (held above the bound), and each row's worst."""
    far, _ = _rival_bench(monkeypatch, tmp_path, "lna_cg", order)
    text = report_lna_cg.render(_record(tmp_path, "lna_cg"), SPEC, "short")
    assert _row(text, "| ss | 27 | ", 9)[7:] == ["6.00", "4.10"]
    assert far == (("ff", -40) if order == "worst_first" else ("tt", 125))
    assert _row(text, "| nf_db | ", 6) == ["nf_db", "5.5", "8.30", f"{far[0].upper()} {far[1]} C",
                                           "**no**", "8 of 9"]
