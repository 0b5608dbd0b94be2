"""The short-form flow's results, held as gates: DRC, extraction, LVS, ring, post-layout benches.

`make test` runs `make signoff FORM=short` first; a missing result file fails here (never skips).
"""
import math

import pytest

from zaslimlna import spec as speclib
from zaslimlna.check import evaluate
from conftest import CELL, built, built_json

SCHEM_TYPES = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
               "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1"}


def test_magic_drc_clean():
    assert built_json("drc_magic.json")["errors"] == 0


def test_klayout_drc_clean():
    assert built_json("drc_klayout.json")["errors"] == 0


def test_extraction_finds_every_device_type():
    text = built(f"ext/{CELL}.lvs.spice").read_text()
    for t in SCHEM_TYPES:
        assert t in text, f"extraction dropped {t}"


def test_lvs_unique_match_without_property_errors():
    lvs = built_json("lvs.json")
    assert lvs["match"] and lvs["pins_ok"] and not lvs["property_errors"], lvs.get("verdict")


def test_guard_ring_closed_around_input_device():
    assert built_json("ring.json")["pass"]


@pytest.mark.parametrize("view", ["pre", "post"])
def test_benches_ran_at_every_short_corner(view):
    spec = speclib.load()
    for corner, temp in speclib.corner_list(spec, "short"):
        fig = built_json(f"bench-short/{view}/{corner}.json")["temps"][str(temp)]
        for key in ("idd_ma", "gain_db", "s11_db", "nf_db", "iip3_dbm"):
            assert math.isfinite(fig[key]), f"{view} {corner} {temp} C: {key} = {fig[key]}"


def test_post_layout_ran_on_the_extracted_netlist():
    for corner in ("tt", "ss", "ff"):
        net = built_json(f"bench-short/post/{corner}.json")["netlist"]
        assert net.endswith(f"{CELL}.pex.spice")


def test_check_has_no_missing_figures():
    res = evaluate(CELL, "short", speclib.load())
    assert not res["missing"] and not res["nans"]
