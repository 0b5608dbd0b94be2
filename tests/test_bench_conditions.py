"""The decks as run hold the conditions of spec/lna.yaml (zaslimlna/bench_conditions.py).

The real short-form run must pass. Each planted case is a copy of that run with ONE edit to one
deck, and must fail with a problem naming that deck and the quantity edited (and no other deck).
"""
import shutil

import pytest

from zaslimlna import BUILD, spec as speclib
from zaslimlna.bench_conditions import check, main, spice_number
from conftest import CELL

REAL = BUILD / CELL / "bench-short"


@pytest.fixture(scope="module")
def spec():
    return speclib.load()


def real_run():
    if not (REAL / "pre").is_dir() or not (REAL / "post").is_dir():
        pytest.fail(f"{REAL}/pre and post are missing: run `make signoff FORM=short CELL={CELL}` "
                    "before pytest")
    return REAL


def planted(rundir, spec, deck: str, old: str, new: str, times: int = 1):
    """Copy the real run into rundir, replace `old` by `new` in view/file `deck`, check it."""
    run = rundir / "bench-short"
    shutil.copytree(real_run(), run)
    path = run / deck
    text = path.read_text()
    assert text.count(old) == times, f"{path}: `{old.strip()}` is there {text.count(old)} times, not {times}"
    path.write_text(text.replace(old, new))
    return path, check(run, spec, "short", CELL, BUILD)


def assert_names(path, problems, *words):
    """Every problem is about the edited deck, and one says all of `words`."""
    assert problems, f"the edit to {path} went unnoticed"
    assert all(str(path) in p for p in problems), "\n".join(problems)
    assert any(all(w in p for w in words) for p in problems), \
        f"no problem says {words}:\n" + "\n".join(problems)


def test_real_short_run_holds(spec):
    problems = check(real_run(), spec, "short", CELL, BUILD)
    assert problems == [], "\n".join(problems)
    assert main([str(REAL), "short"]) == 0


def test_spice_numbers():
    assert spice_number("200f") == pytest.approx(200e-15, rel=1e-12)
    assert spice_number("200fF") == pytest.approx(200e-15, rel=1e-12)
    assert spice_number("2p") == pytest.approx(2e-12, rel=1e-12)
    assert spice_number("1.2V") == 1.2
    assert spice_number("1meg") == 1e6
    assert spice_number("2.5E-11") == 2.5e-11
    assert spice_number("50ohm") == 50
    with pytest.raises(ValueError):
        spice_number("{rs}")


@pytest.mark.parametrize("deck, element, key, edited, words", [
    ("pre/tt.smallsig.spice", "RS src in", "source_ohm", "25", ("source resistance", "25 ohm")),
    ("post/ff.two_tone.spice", "VDD vdd 0 dc", "supply_v", "1.8", ("supply voltage", "1.8 V")),
    ("pre/ss.smallsig.spice", "CL out 0", "load_f", "2p", ("load capacitance", "2e-12 F")),
], ids=["source_25_ohm", "supply_1p8_v", "load_2_pf"])
def test_bench_element_edited(rundir, spec, deck, element, key, edited, words):
    value = spec["conditions"][key]
    path, problems = planted(rundir, spec, deck, f"{element} {value}\n", f"{element} {edited}\n")
    assert_names(path, problems, *words)


def test_load_with_suffix_is_read_as_a_number(rundir, spec):
    c = spec["conditions"]["load_f"]
    _, problems = planted(rundir, spec, "post/tt.smallsig.spice", f"CL out 0 {c}\n", "CL out 0 200fF\n")
    assert problems == [], "\n".join(problems)


def test_ss_two_tone_at_27_c(rundir, spec):
    claimed = speclib.temps(spec, "short", "two_tone", "ss")
    assert len(claimed) == 1 and ("ss", 27) not in speclib.corner_list(spec, "short", "two_tone")
    # both loops of the deck (two-tone, then P1dB) run the deck's temperature list
    path, problems = planted(rundir, spec, "pre/ss.two_tone.spice", f"foreach t {claimed[0]}\n",
                             "foreach t 27\n", times=2)
    assert_names(path, problems, "two_tone", "ss +27 C", "does not claim")
    assert_names(path, problems, "two_tone", f"ss {claimed[0]:+d} C", "no pre deck runs it")


def test_post_deck_includes_c_only_view(rundir, spec):
    style = speclib.rc_style(spec, "tt")
    rcx = BUILD / CELL / "ext" / style / f"{CELL}.rcx.spice"
    path, problems = planted(rundir, spec, "post/tt.smallsig.spice", f".include {rcx}\n",
                             f".include {rcx.with_name(f'{CELL}.pex.spice')}\n")
    assert_names(path, problems, "DUT", f"{CELL}.pex.spice", f"{CELL}.rcx.spice")


def test_ss_post_deck_includes_lrlc_not_hrhc(rundir, spec):
    assert speclib.rc_style(spec, "ss") == "hrhc"
    rcx = BUILD / CELL / "ext" / "hrhc" / f"{CELL}.rcx.spice"
    path, problems = planted(rundir, spec, "post/ss.two_tone.spice", f".include {rcx}\n",
                             f".include {BUILD / CELL / 'ext' / 'lrlc' / f'{CELL}.rcx.spice'}\n")
    assert_names(path, problems, "DUT", "/lrlc/", "/hrhc/")


def test_nf_reference_300_k(rundir, spec):
    k = spec["conditions"]["nf_reference_k"]
    path, problems = planted(rundir, spec, "post/tt.smallsig.spice", f"sqrt({k} / ($t + 273.15))",
                             "sqrt(300 / ($t + 273.15))")
    assert_names(path, problems, "NF reference", "300 K")


def test_tone_off_bin(rundir, spec):
    path, problems = planted(rundir, spec, "pre/tt.two_tone.spice", "sin(0 0.02 895000000.0)",
                             "sin(0 0.02 895500000.0)")
    assert_names(path, problems, "tone f1", "not on an FFT bin")


def test_missing_line_is_a_problem_not_an_exception(rundir, spec):
    c = spec["conditions"]["load_f"]
    path, problems = planted(rundir, spec, "post/ss.smallsig.spice", f"CL out 0 {c}\n", "")
    assert_names(path, problems, "load capacitance", "no `CL` element line")
    assert main([str(path.parent.parent), "short", "--cell", CELL]) == 1


def test_skewed_deck_in_the_short_form(rundir, spec):
    """The short form runs no skewed section (spec/lna.yaml forms.short.skewed): the tt decks
    copied as sf ones, loading sf, are named."""
    run = rundir / "bench-short"
    shutil.copytree(real_run(), run)
    for bench in ("smallsig", "two_tone"):
        text = (run / "pre" / f"tt.{bench}.spice").read_text()
        lib = next(ln for ln in text.splitlines() if ln.lower().startswith(".lib "))
        (run / "pre" / f"sf.{bench}.spice").write_text(text.replace(lib, lib.rsplit(" ", 1)[0] + " sf"))
    problems = check(run, spec, "short", CELL, BUILD)
    assert problems, "an sf deck in the short form went unnoticed"
    assert all(f"{run / 'pre'}/sf." in p for p in problems), "\n".join(problems)
    for bench in ("smallsig", "two_tone"):
        assert any(f"sf.{bench}.spice" in p and "model section sf" in p and "tt, ss, ff" in p
                   for p in problems), "\n".join(problems)


@pytest.mark.parametrize("old, new, words", [
    ("option reltol=1e-05 trtol=50", "option reltol=0.001 trtol=50", ("reltol = 0.001", "two_tone.reltol")),
    ("option reltol=1e-05 trtol=50", "option trtol=50", ("without `option reltol=`",)),
    ("option reltol=1e-05 trtol=50", "option reltol=1e-05", ("without `option trtol=`",)),
], ids=["reltol_1e-3", "reltol_dropped", "trtol_dropped"])
def test_two_tone_solver_edited(rundir, spec, old, new, words):
    """The two-tone .tran's solver is the bench's data: a looser reltol, or a step control that
    lets steps leave the tstep grid, is named."""
    path, problems = planted(rundir, spec, "post/ss.two_tone.spice", old, new)
    assert_names(path, problems, *words)
