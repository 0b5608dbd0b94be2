"""The short-form flow's results, held as gates: DRC, extraction, LVS, ring, post-layout benches.

`make test` runs `make signoff FORM=short` first; a missing result file fails here (never skips).
"""
import math

import pytest

from zaslimlna import spec as speclib
from zaslimlna.check import evaluate
from zaslimlna.signoff import extract, lvs
from conftest import CELL, built, built_json


def test_magic_drc_clean():
    dm = built_json("drc_magic.json")
    assert dm["pass"] and dm["errors"] == 0 and dm["error_areas"] == 0, dm


def test_klayout_drc_clean():
    dk = built_json("drc_klayout.json")
    assert dk["pass"] and dk["errors"] == 0, dk


STYLES = speclib.rc_styles(speclib.load())


@pytest.mark.parametrize("style", STYLES)
def test_extraction_finds_every_device_type(style):
    # the gate extract.py applies, on each netlist the flow simulates or compares
    for view in ("lvs", "pex", "rcx"):
        types = extract.check_types(built(f"{CELL}.spice"), built(f"ext/{style}/{CELL}.{view}.spice"), CELL)
        assert not types["missing_types"], (style, view, types)


def test_lvs_unique_match_without_property_errors():
    res = built_json("lvs.json")
    assert res["pass"] and res["match"] and res["pins_ok"] and not res["property_errors"], res.get("verdict")
    # netgen's report judged by today's judge, so a build older than a tightening still answers
    verdict = lvs.judge_file(built("lvs.txt"), CELL)
    assert verdict["pass"], verdict["verdict"]


def test_guard_ring_closed_around_input_device():
    assert built_json("ring.json")["pass"]


BENCH_KEYS = {"smallsig": ("idd_ma", "gain_db", "s11_db", "nf_db"), "two_tone": ("iip3_dbm",)}


@pytest.mark.parametrize("view", ["pre", "post"])
@pytest.mark.parametrize("kind", sorted(BENCH_KEYS))
def test_benches_ran_at_every_short_corner(view, kind):
    spec = speclib.load()
    for corner, temp in speclib.corner_list(spec, "short", kind):
        fig = built_json(f"bench-short/{view}/{corner}.json")["temps"][str(temp)]
        for key in BENCH_KEYS[kind]:
            assert math.isfinite(fig[key]), f"{view} {corner} {temp} C: {key} = {fig[key]}"


def test_post_layout_ran_on_the_rc_view_of_the_paired_style():
    spec = speclib.load()
    for corner in spec["conditions"]["corners"]:
        style = speclib.rc_style(spec, corner)
        net = built_json(f"bench-short/post/{corner}.json")["netlist"]
        assert net.endswith(f"ext/{style}/{CELL}.rcx.spice"), (corner, net)


def test_check_has_no_missing_figures():
    res = evaluate(CELL, "short", speclib.load())
    assert not res["missing"] and not res["nans"]
