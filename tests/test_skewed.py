"""The skewed model sections (spec/lna.yaml skewed_corners): run in the full form only, at every
temperature, reported in a table of their own beside the binding one, and gating nothing."""
import subprocess

import pytest
import yaml

from zaslimlna import ROOT, bench, spec as speclib
from zaslimlna.bench_conditions import view_pairs
from zaslimlna.errors import FlowError
from conftest import CASES, CELL


@pytest.fixture(scope="module")
def spec():
    return speclib.load()


# ---- the table ---------------------------------------------------------------------------------

def test_binding_pairs_stay_binding_and_skewed_ones_apart(spec):
    c = spec["conditions"]
    assert speclib.skewed_sections(spec) == ["sf", "fs"]
    assert speclib.slow_device(spec, "sf") == "pfet" and speclib.slow_device(spec, "fs") == "nfet"
    assert speclib.skew_text(spec, "sf") == "sf: fast NMOS, slow PMOS"
    assert speclib.skew_text(spec, "fs") == "fs: slow NMOS, fast PMOS"
    for form in speclib.FORMS:   # what the check holds: the binding corners only
        assert {k for k, _ in speclib.all_pairs(spec, form)} == set(c["corners"])
    assert speclib.skewed_pairs(spec, "short") == []
    assert speclib.skewed_pairs(spec, "full") == [(k, t) for k in ("sf", "fs") for t in c["temps_c"]]
    for form, bench_kind in (("full", "smallsig"), ("full", "two_tone")):
        assert speclib.temps(spec, form, bench_kind, "sf") == c["temps_c"]
    assert speclib.temps(spec, "short", "two_tone", "fs") == []
    assert speclib.rc_style(spec, "sf") == speclib.rc_style(spec, "fs") == "nom"


def test_skewed_section_with_unknown_slow_device_is_refused():
    with pytest.raises(FlowError, match=r"spec_skewed_slow_unknown\.yaml: skewed_corners\.sf\.slow: "
                                        r"one of \('nfet', 'pfet'\), not 'nmos'"):
        speclib.load(CASES / "spec_skewed_slow_unknown.yaml")


def _drop_sf_rc(c):
    del c["rc_corners"]["sf"]


@pytest.mark.parametrize("edit, words", [
    (lambda c: c.pop("skewed_corners"), r"conditions lack \['skewed_corners'\]"),
    (lambda c: c.update(skewed_corners=["sf", "fs"]), r"skewed_corners must map"),
    (lambda c: c["skewed_corners"].update(ss={"slow": "nfet"}), r"'ss' is a binding corner"),
    (lambda c: c["skewed_corners"].update(hh={"slow": "nfet"}), r"'hh' is not a process section"),
    (lambda c: c["skewed_corners"].update(sf={"slow": "pfet", "rc": "nom"}), r"skewed_corners\.sf: needs exactly"),
    (_drop_sf_rc, r"rc_corners: model section 'sf' needs an extraction style"),
    (lambda c: c["rc_corners"].update(hl="nom"), r"rc_corners: \['hl'\] are not model sections"),
    (lambda c: c["forms"]["full"].update(skewed="some"), r"forms\.full\.skewed: `all`"),
    (lambda c: c["forms"]["short"].update(skewd="none"), r"forms\.short: unknown key\(s\) \['skewd'\]"),
], ids=["no_key", "a_list", "binding_section", "not_a_kit_section", "extra_key", "no_rc_pairing",
        "rc_pairing_of_no_section", "form_value", "form_key_typo"])
def test_bad_skewed_condition_names_file_and_what(tmp_path, edit, words):
    data = yaml.safe_load(speclib.SPEC.read_text())
    edit(data["conditions"])
    path = tmp_path / "lna.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(FlowError, match=rf"{path}: .*{words}"):
        speclib.load(path)


# ---- bench.py and the Makefile -----------------------------------------------------------------

def test_bench_refuses_a_skewed_section_in_the_short_form(pdk, capsys, tmp_path):
    out = tmp_path / "sf.json"
    rc = bench.main(["--cell", CELL, "--netlist", str(tmp_path / "none.spice"), "--view", "pre",
                     "--corner", "sf", "--form", "short", "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 1 and not out.exists()
    assert "'sf' is a skewed section" in err and "forms.short.skewed" in err and "--form full" in err


def test_make_vars_give_the_skewed_list(spec):
    lines = speclib.make_vars(spec).splitlines()
    for want in ("SKEWED := sf fs", "SKEWED_full := sf fs", "SKEWED_short := ", "RC_sf := nom",
                 "RC_fs := nom"):
        assert want in lines, want


def _make(*args: str) -> str:
    proc = subprocess.run(["make", *args, f"CELL={CELL}"], cwd=ROOT, capture_output=True, text=True)
    return proc.stdout


def _prerequisites(target: str, form: str) -> list[str]:
    """What `target` depends on in `form`, from Make's database (-p; -q runs nothing)."""
    db = _make("-pnq", target, f"FORM={form}").splitlines()
    line = next((ln for ln in db if ln.startswith(f"{target}:")), None)
    assert line is not None, f"make -p FORM={form} lists no `{target}:` rule"
    return line.split(":", 1)[1].split()


def test_makefile_runs_skewed_sections_in_the_full_form_only(spec):
    binding = spec["conditions"]["corners"]
    for view in ("pre", "post"):
        full = _prerequisites(view, "full")
        assert full == [f"build/{CELL}/bench-full/{view}/{k}.json" for k in [*binding, "sf", "fs"]]
        short = _prerequisites(view, "short")
        assert short == [f"build/{CELL}/bench-short/{view}/{k}.json" for k in binding]
    assert not [p for p in _prerequisites("post_c", "full") if "/sf." in p or "/fs." in p]
    for section in ("sf", "fs"):   # post with the paired style (nominal), whatever is up to date
        dry = _make("-n", "-B", f"build/{CELL}/bench-full/post/{section}.json", "FORM=full")
        run = [ln for ln in dry.splitlines() if "-m zaslimlna.bench " in ln]
        assert len(run) == 1 and f"--netlist build/{CELL}/ext/nom/{CELL}.rcx.spice" in run[0] \
            and f"--corner {section} --form full" in run[0], run


def test_decks_of_a_view_claim_skewed_pairs_in_pre_and_post_of_the_full_form(spec):
    skew = speclib.skewed_pairs(spec, "full")
    for bench_kind in ("smallsig", "two_tone"):
        for view in ("pre", "post"):
            assert set(skew) <= set(view_pairs(spec, "full", bench_kind, view))
            assert not {k for k, _ in view_pairs(spec, "short", bench_kind, view)} & {"sf", "fs"}
        assert not {k for k, _ in view_pairs(spec, "full", bench_kind, "post_c")} & {"sf", "fs"}
