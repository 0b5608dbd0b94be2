"""The skewed model sections (spec/lna.yaml skewed_corners): run in the full form only, at every
temperature, reported in a table of their own beside the binding one, and gating nothing."""
import pytest
import yaml

from zaslimlna import spec as speclib
from zaslimlna.errors import FlowError
from conftest import CASES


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
