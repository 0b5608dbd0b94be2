"""The two-tone bench is converged where its IM3 products split most (lna_benches.yaml two_tone
convergence: SS -40 C on the RC view): the short form's two products agree within 0.5 dB, and its
IIP3 moves less than 0.1 dB when reltol is tightened 10 times more. Each judge bites just past its
edge, and a garbled record fails."""
import pytest

from zaslimlna import bench, spec as speclib, two_tone_study as study
from zaslimlna.errors import FlowError
from conftest import CELL, built_json

S = bench.load_settings()["two_tone"]
C = S["convergence"]


def _bench_result() -> dict:
    r = built_json(f"bench-short/{C['view']}/{C['corner']}.json")
    temps = r["temps"]
    assert str(C["temp"]) in temps, f"the short form ran no two-tone at {C['corner']} {C['temp']} C"
    return temps[str(C["temp"])]


def test_the_pair_is_one_the_short_form_runs():
    pairs = speclib.corner_list(speclib.load(), "short", "two_tone")
    assert (C["corner"], C["temp"]) in pairs


def test_im3_products_agree_within_half_a_db():
    tt = _bench_result()["two_tone"]
    assert study.split_db(tt["a_im3_lo_v"], tt["a_im3_hi_v"]) <= C["im3_split_db"], tt


def test_iip3_moves_less_than_a_tenth_under_ten_times_tighter_reltol():
    """The tightened run is `make test`'s (build/lna_fb/two_tone_tight.json, beside the benches,
    on the netlist the bench ran): the same record with reltol / convergence.tighten."""
    bench_run = built_json(f"bench-short/{C['view']}/{C['corner']}.json")
    tight = built_json("two_tone_tight.json")
    assert tight["netlist"] == bench_run["netlist"]
    assert (tight["corner"], tight["temp"], tight["view"]) == (C["corner"], C["temp"], C["view"])
    assert tight["changes"] == {"reltol": S["reltol"] / C["tighten"]}
    got = _bench_result()["iip3_dbm"]
    assert abs(tight["iip3_worse_dbm"] - got) < C["iip3_move_db"], (got, tight)
    assert tight["split_db"] <= C["im3_split_db"], tight


@pytest.mark.parametrize("move, ok", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_iip3_move_judge_bites_just_past_a_tenth(move, ok):
    assert (abs(move) < C["iip3_move_db"]) is ok


@pytest.mark.parametrize("lo, hi, ok", [(1.0, 10 ** (0.49 / 20), True), (10 ** (0.49 / 20), 1.0, True),
                                        (1.0, 10 ** (0.51 / 20), False), (10 ** (0.51 / 20), 1.0, False)])
def test_split_judge_bites_just_past_half_a_db_in_both_orders(lo, hi, ok):
    assert (study.split_db(lo, hi) <= C["im3_split_db"]) is ok


@pytest.mark.parametrize("lo, hi", [(0.0, 1e-4), (1e-4, float("nan")), (-1e-4, 1e-4)])
def test_split_of_a_garbled_record_fails(lo, hi):
    with pytest.raises(FlowError, match="not both positive"):
        study.split_db(lo, hi)


def test_unknown_setting_in_a_variant_fails(rundir):
    with pytest.raises(FlowError, match="unknown setting"):
        study.run_variant(CELL, rundir / "x.spice", C["corner"], C["temp"], {"abstol": 1e-15}, rundir)
