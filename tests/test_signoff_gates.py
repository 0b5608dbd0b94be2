"""The short-form flow's results, held as gates: DRC, extraction, LVS, ring, post-layout benches.

`make test` runs `make signoff FORM=short` first; a missing result file fails here (never skips).
"""
import math

import pytest

from zaslimlna import mc, spec as speclib
from zaslimlna.check import evaluate
from zaslimlna.signoff import extract, lvs
from conftest import LAID_OUT, built, built_json

per_cell = pytest.mark.parametrize("cell", LAID_OUT)


@per_cell
def test_magic_drc_clean(cell):
    dm = built_json("drc_magic.json", cell)
    assert dm["pass"] and dm["errors"] == 0 and dm["error_areas"] == 0, dm


@per_cell
def test_klayout_drc_clean(cell):
    dk = built_json("drc_klayout.json", cell)
    assert dk["pass"] and dk["errors"] == 0, dk


STYLES = speclib.rc_styles(speclib.load())


@pytest.mark.parametrize("style", STYLES)
@per_cell
def test_extraction_finds_every_device_type(cell, style):
    # the gate extract.py applies, on each netlist the flow simulates or compares
    for view in ("lvs", "pex", "rcx"):
        types = extract.check_types(built(f"{cell}.spice", cell),
                                    built(f"ext/{style}/{cell}.{view}.spice", cell), cell)
        assert not types["missing_types"], (style, view, types)


@per_cell
def test_lvs_unique_match_without_property_errors(cell):
    res = built_json("lvs.json", cell)
    assert res["pass"] and res["match"] and res["pins_ok"] and not res["property_errors"], res.get("verdict")
    # netgen's report judged by today's judge, so a build older than a tightening still answers
    verdict = lvs.judge_file(built("lvs.txt", cell), cell)
    assert verdict["pass"], verdict["verdict"]


@per_cell
def test_guard_ring_closed_around_input_device(cell):
    assert built_json("ring.json", cell)["pass"]


BENCH_KEYS = {"smallsig": ("idd_ma", "gain_db", "s11_db", "nf_db"), "two_tone": ("iip3_dbm",)}


@pytest.mark.parametrize("view", ["pre", "post"])
@pytest.mark.parametrize("kind", sorted(BENCH_KEYS))
@per_cell
def test_benches_ran_at_every_short_corner(cell, view, kind):
    spec = speclib.load()
    for corner, temp in speclib.corner_list(spec, "short", kind):
        fig = built_json(f"bench-short/{view}/{corner}.json", cell)["temps"][str(temp)]
        for key in BENCH_KEYS[kind]:
            assert math.isfinite(fig[key]), f"{view} {corner} {temp} C: {key} = {fig[key]}"


@pytest.mark.parametrize("view", ["pre", "post"])
@per_cell
def test_stretch_rows_measured_at_every_short_corner(cell, view):
    """The stretch rows gate nothing but are measured and printed: a finite figure at every
    corner-temperature their bench runs in the short form, in both views."""
    spec = speclib.load()
    stretch = [r for r in spec["rows"] if r["stretch"]]
    assert {r["id"] for r in stretch} == {"f3db_hi_ghz", "rev_iso_db", "psrr_db", "p1db_dbm"}
    for row in stretch:
        for corner, temp in speclib.corner_list(spec, "short", row["bench"]):
            fig = built_json(f"bench-short/{view}/{corner}.json", cell)["temps"][str(temp)]
            assert math.isfinite(fig[row["id"]]), f"{view} {corner} {temp} C: {row['id']} = {fig[row['id']]}"


@per_cell
def test_post_layout_ran_on_the_rc_view_of_the_paired_style(cell):
    spec = speclib.load()
    for corner in spec["conditions"]["corners"]:
        style = speclib.rc_style(spec, corner)
        net = built_json(f"bench-short/post/{corner}.json", cell)["netlist"]
        assert net.endswith(f"ext/{style}/{cell}.rcx.spice"), (corner, net)


@per_cell
def test_check_has_no_missing_figures(cell):
    res = evaluate(cell, "short", speclib.load())
    assert not res["missing"] and not res["nans"]


@per_cell
def test_monte_carlo_ran_every_planned_run(cell):
    """Every run of the short form's plan (mismatch only at tt 27 C, process plus mismatch at the
    least-margin pair), pre and post, with its full count of finite samples of gain and NF."""
    spec = speclib.load()
    plan = mc.plan(cell, "short", spec)
    assert {e["view"] for e in plan} == {"pre", "post"} and len(plan) >= 2, plan
    found, missing = mc.results(cell, "short", spec)
    assert not missing, missing
    for e, rid, gate in found:
        assert gate["status"] in ("pass", "MISS"), (e["key"], e["view"], rid, gate)
    assert {rid for _, rid, _ in found} >= {"gain_db", "nf_db"}
