"""The second routes' decks as run hold spec/lna.yaml's conditions (zaslimlna/second_route_conditions.py).

The real short-form run must pass. Each planted case is a copy of it with ONE edit to one deck
(or to the analysis parameters) and must fail with a problem naming that file and the quantity.
"""
import shutil

import pytest

from zaslimlna import BUILD, spec as speclib
from zaslimlna.second_route_conditions import check, main
from conftest import CELL

REAL = BUILD / CELL / "second-short"


def real_run():
    if not (REAL / "pre").is_dir() or not (REAL / "post").is_dir():
        pytest.fail(f"{REAL}/pre and post are missing: run `make second_route FORM=short` before pytest")
    return REAL


def planted(rundir, rel: str, old: str, new: str):
    run = rundir / "second-short"
    shutil.copytree(real_run(), run)
    path = run / rel
    text = path.read_text()
    assert text.count(old) == 1, f"{path}: `{old.strip()}` is there {text.count(old)} times"
    path.write_text(text.replace(old, new))
    return path, check(run, speclib.load(), CELL, BUILD)


def test_real_second_route_decks_hold():
    assert check(real_run(), speclib.load(), CELL, BUILD) == []
    assert main([str(REAL)]) == 0


@pytest.mark.parametrize("rel, old, new, words", [
    ("pre/sparam.spice", "portnum 1 z0 50\n", "portnum 1 z0 25\n", ("port VP1", "z0 25 ohm")),
    ("post/noise.spice", "RS src in 50 noisy=0\n", "RS src in 50\n", ("not noiseless",)),
    ("post/tran.spice", "CL out 0 2e-13\n", "CL out 0 2e-12\n", ("load capacitance", "2e-12 F")),
    ("pre/tran.spice", "RS src in 50\n", "RS src in 75\n", ("source resistance", "75 ohm")),
    ("pre/sparam.spice", "sp lin 7 ", "sp lin 5 ", ("the .sp sweep has 5 points",)),
    ("post/noise.spice", "option temp=27\n", "option temp=125\n", ("125 C",)),
    ("post/sparam.spice", "ext/nom/lna_fb.rcx.spice", "ext/nom/lna_fb.pex.spice", ("includes the DUT",)),
    ("pre/tran.spice", "sin(0 0.002 900000000.0)", "sin(0 0.002 950000000.0)", ("gain tones",)),
    ("post/params.json", '"nf_ref_k": 290', '"nf_ref_k": 300', ("nf_ref_k = 300",)),
], ids=["port_z0_25", "noisy_source", "load_2p", "source_75", "sp_5_points", "temp_125",
        "post_c_only_view", "tone_off_band_point", "nf_reference_300k"])
def test_planted_edit_is_named(rundir, rel, old, new, words):
    path, problems = planted(rundir, rel, old, new)
    assert problems, f"the edit to {path} went unnoticed"
    assert all(str(path) in p for p in problems), "\n".join(problems)
    assert any(all(w in p for w in words) for p in problems), "\n".join(problems)
