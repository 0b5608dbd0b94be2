"""The skewed model sections (spec/lna.yaml skewed_corners): run in the full form only, at every
temperature, reported in a table of their own beside the binding one, and gating nothing."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from zaslimlna import ROOT, bench, check, corner_coverage, mc, signoff_report, skewed, spec as speclib
from zaslimlna.bench_conditions import view_pairs
from zaslimlna.errors import FlowError
from conftest import CASES, CELL, built

# figures well inside every limit of spec/lna.yaml, and a set missing every one of them
GOOD = dict(idd_ma=2.0, vout_v=0.6, gain_db=20.0, s11_db=-15.0, nf_db=3.0, f3db_hi_ghz=2.0,
            psrr_db=20.0, rev_iso_db=-30.0, iip3_dbm=0.0, p1db_dbm=-10.0)
BAD = dict(GOOD, idd_ma=9.0, gain_db=2.0, s11_db=-1.0, nf_db=20.0, iip3_dbm=-40.0)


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


# ---- synthetic full-form results: the report and the check --------------------------------------

def write_bench(bench_dir, view, section, temps, figures):
    path = bench_dir / view / f"{section}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": CELL, "view": view, "corner": section, "form": "full",
                                "temps": {str(t): figures(t) for t in temps}}))


def full_form_results(build, spec, skewed_figures):
    """build/<cell>/bench-full with passing binding corners and the given skewed figures."""
    b = build / CELL / "bench-full"
    temps = spec["conditions"]["temps_c"]
    for view in ("pre", "post"):
        for corner in spec["conditions"]["corners"]:
            write_bench(b, view, corner, temps, lambda t: GOOD)
        for section in speclib.skewed_sections(spec):
            write_bench(b, view, section, temps, lambda t, v=view, s=section: skewed_figures(v, s, t))
    lay = build / CELL / "layout.json"
    if not lay.is_file():          # the check needs only the area
        lay.write_text(json.dumps({"area_mm2": 0.01}))
    # the form's Monte Carlo runs, every sample at the binding corners' figures (they hold too)
    n = mc.settings()["runs"]["full"]
    for e in mc.plan(CELL, "full", spec):
        path = build / CELL / "mc-full" / e["view"] / f"{e['key']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        samples = {k: [GOOD[k] + 0.01 * (-1) ** i for i in range(n)] for k in mc.settings()["rows"]}
        path.write_text(json.dumps({"cell": CELL, "view": e["view"], "samples": samples}))
    return b


def planted_worst(view, section, temp):
    """Good everywhere but fs at 125 C post: NF 9 dB, gain 8 dB."""
    if (view, section, temp) == ("post", "fs", 125):
        return dict(GOOD, nf_db=9.0, gain_db=8.0)
    return dict(GOOD, nf_db=4.0)


def test_report_has_the_skewed_table_beside_the_binding_one(tmp_path, spec):
    (tmp_path / CELL).mkdir()
    for name in ("drc_magic.json", "drc_klayout.json", "lvs.json", "ring.json", "layout.json",
                 "squares.json", "gate_res.json", "sensitivity.json"):
        shutil.copy(built(name), tmp_path / CELL / name)
    for style in speclib.rc_styles(spec):
        (tmp_path / CELL / "ext" / style).mkdir(parents=True)
        for name in (f"{CELL}.rc.json", f"{CELL}.plates.json"):
            shutil.copy(built(f"ext/{style}/{name}"), tmp_path / CELL / "ext" / style)
    shutil.copy(built(f"ext/nom/{CELL}.devices.json"), tmp_path / CELL / "ext" / "nom")
    b = full_form_results(tmp_path, spec, planted_worst)
    (b / "post_c").mkdir()
    for corner in spec["conditions"]["corners"]:   # the full form runs the C-only view too
        shutil.copy(b / "post" / f"{corner}.json", b / "post_c")
    text = signoff_report.render(CELL, "full", tmp_path)
    lines = text.splitlines()
    head = ("## Skewed sections (informative, gate nothing): sf: fast NMOS, slow PMOS; "
            "fs: slow NMOS, fast PMOS")
    assert head in lines
    binding = next(i for i, ln in enumerate(lines) if ln.startswith("| corner | view |"))
    assert lines.index(head) > binding
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.strip("|").split("|")]
            for ln in lines[lines.index(head):] if ln.startswith("| ") and "---" not in ln}
    assert rows["nf_db"][3:] == ["3.00 (tt -40 C pre)", "4.00 (sf -40 C)", "9.00 (fs +125 C)"]
    assert rows["gain_db"][3:] == ["20.00 (tt -40 C pre)", "20.00 (sf -40 C)", "8.00 (fs +125 C)"]
    assert rows["nf_db"][2] == "<= 5.5"
    # the binding table is read as before: the skewed sections are not in it
    table = corner_coverage.figures(text)
    assert {k for k, _, _ in table} == set(spec["conditions"]["corners"])
    assert corner_coverage.worst_pairs(text, spec)["nf_db"][2] == 3.0


def test_short_form_report_says_the_skewed_sections_are_not_run(tmp_path, spec):
    lines = signoff_report.skewed_section(tmp_path / "bench-short", spec, "short")
    assert lines[0].startswith("## Skewed sections (informative, gate nothing): sf: fast NMOS")
    assert "Not run in the short form" in lines[2] and "forms.short.skewed" in lines[2]


def test_skewed_figures_open_no_row(tmp_path, spec, capsys):
    full_form_results(tmp_path, spec, lambda v, s, t: BAD)
    res = check.evaluate(CELL, "full", spec, tmp_path)
    assert res["open_rows"] == [] and res["missing"] == [] and res["nans"] == []
    nf = next(r for r in res["skewed"]["rows"] if r[0]["id"] == "nf_db")
    assert nf[2]["post"] == (20.0, "sf -40 C")
    text = check.report(res, CELL, "full")
    assert "Skewed sections, informative, gate nothing (sf: fast NMOS, slow PMOS" in text
    assert check.main(["--cell", CELL, "--form", "full", "--build", str(tmp_path), "--release"]) == 0
    # a skewed result the form runs but that is missing fails the check, naming the file
    (tmp_path / CELL / "bench-full" / "post" / "fs.json").unlink()
    res = check.evaluate(CELL, "full", spec, tmp_path)
    assert res["open_rows"] == [] and res["skewed"] is None
    assert any("post/fs.json: bench result is missing" in m for m in res["missing"]), res["missing"]
    assert check.main(["--cell", CELL, "--form", "full", "--build", str(tmp_path), "--release"]) == 1
    capsys.readouterr()


def test_a_form_without_skewed_sections_says_not_run(spec):
    """The short form runs no skewed section: the table records why, and the check prints it."""
    res = skewed.table(Path("no-such-bench-dir"), spec, "short")
    assert res["rows"] == [] and res["sections"] == []
    assert res["not_run"] == "not run in the short form (spec/lna.yaml forms.short.skewed: none)"
    text = "\n".join(check.skewed_report(res, "short"))
    assert "not run in the short form (spec/lna.yaml forms.short.skewed: none)" in text
