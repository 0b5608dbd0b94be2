"""The report writers fail closed: a missing or garbled input is a FlowError naming the file and
what is missing, never a `?`, `-`, `0 fF`, an empty cell or a dropped row; what is absent by design
(the short form's C-only view, skewed sections and two-tone pairs; a rival not laid out) prints
its reason.

Each writer reads a copy of the short-form build in the test's run folder (conftest `rundir`),
pointed at through its build argument or its module's BUILD, and is then handed the copy with one
input removed, one key removed, one file truncated or one number replaced by text. No simulation
runs: the tests read what `make test` built.
"""
import json
import re
import shutil
from pathlib import Path

import pytest

from zaslimlna import BUILD, mc_plot, milestone, rivals, signoff_report, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.sizing import report_common, report_lna_cg, report_lna_cs, report_lna_fb
from conftest import CELL, built, fail_unbuilt

FORM = "short"
SPEC = speclib.load()
RIVALS = rivals.load()
OTHERS = [c for c, r in RIVALS["rivals"].items() if not r["laid_out"]]
SIZING = {"lna_fb": report_lna_fb, "lna_cs": report_lna_cs, "lna_cg": report_lna_cg}


def _copy_cell(cell: str, dst: Path) -> Path:
    """build/<cell>'s JSON files and figures (not the netlists or the GDS) under dst/<cell>."""
    src = BUILD / cell
    fail_unbuilt(src / "sizing.json", cell)
    keep = (".json", ".svg")
    shutil.copytree(src, dst / cell, ignore=lambda d, names: [
        n for n in names if not (Path(d, n).is_dir() or n.endswith(keep))])
    return dst / cell


def _edit(path: Path, change) -> None:
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def _truncate(path: Path) -> None:
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


def _raises(path: Path, what: str):
    """A FlowError whose message names the file and, after it, what is wrong."""
    return pytest.raises(FlowError, match=re.escape(str(path)) + r": .*" + what)


# ---- the sign-off report ------------------------------------------------------------------------

@pytest.fixture
def fb(rundir):
    built("sensitivity.json")
    built(f"bench-{FORM}/post/tt.json")
    return _copy_cell(CELL, rundir)


def _signoff(build: Path) -> str:
    return signoff_report.render(CELL, FORM, build, build / CELL / f"signoff-{FORM}.md")


def test_signoff_report_of_the_copy_is_the_build_s(fb):
    assert _signoff(fb.parent) == _signoff(BUILD)


def test_signoff_short_form_says_what_it_does_not_run(fb):
    text = _signoff(fb.parent)
    assert "The post C-only view is not run in the short form" in text
    assert "Not run in the short form (spec/lna.yaml forms.short.skewed: none)" in text
    two_tone = speclib.corner_list(SPEC, FORM, "two_tone")
    cold = next(p for p in speclib.all_pairs(SPEC, FORM) if p not in two_tone)
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {cold[0]} {cold[1]:+d} C | pre |"))
    assert row.count("| not run in the short form ") == 2, row      # iip3_dbm, p1db_dbm
    assert "| post C-only |" not in text
    assert not re.search(r"\| (-|\?|) \|", text), "a placeholder cell in the report"


@pytest.mark.parametrize("rel", ["gate_res.json", "ext/nom/lna_fb.devices.json",
                                 f"bench-{FORM}/post/ss.json"])
def test_signoff_report_missing_input_is_named(fb, rel):
    (fb / rel).unlink()
    with _raises(fb / rel, "is missing"):
        _signoff(fb.parent)


def test_signoff_report_names_a_run_or_figure_not_made(fb):
    """A planned Monte Carlo run or the histogram not made is named in its place (and the run
    fails `make check`), never left out."""
    svg = fb / f"mc_hist-{FORM}.svg"
    run = sorted((fb / f"mc-{FORM}" / "post").glob("*.json"))[-1]
    svg.unlink()
    run.unlink()
    text = _signoff(fb.parent)
    shown = [signoff_report._shown(p) for p in (svg, run)]
    assert f"not made ({shown[0]} is missing: `python -m zaslimlna.mc_plot" in text
    assert f"**Not run**: {shown[1]} is missing." in text
    assert f"Missing Monte Carlo runs (1), each a failure of `make check CELL={CELL} FORM={FORM}`: " \
        f"{shown[1]}." in text


@pytest.mark.parametrize("rel, change, what", [
    ("lvs.json", lambda d: d.pop("verdict"), "verdict is missing"),
    ("ring.json", lambda d: d.pop("pass"), "pass is missing"),
    ("ext/nom/lna_fb.rc.json", lambda d: d["per_net_f"]["rc"].pop("IN"), r"per_net_f\.rc\.IN is missing"),
    (f"bench-{FORM}/post/tt.json", lambda d: d["temps"]["27"].pop("nf_db"), r"temps\.27\.nf_db is missing"),
    (f"bench-{FORM}/pre/ff.json", lambda d: d["temps"].pop("-40"), r"temps\.-40 is missing"),
    ("ext/nom/lna_fb.devices.json", lambda d: d["schematic_devices"].popitem(),
     "schematic_devices has no .* extra_types does not list"),
], ids=["lvs_verdict", "ring_pass", "rc_net", "figure", "temperature", "device_type"])
def test_signoff_report_missing_key_is_named(fb, rel, change, what):
    _edit(fb / rel, change)
    with _raises(fb / rel, what):
        _signoff(fb.parent)


def _first_mc(fb: Path) -> Path:
    return sorted((fb / f"mc-{FORM}" / "post").glob("*.json"))[0]


def test_signoff_report_garbled_inputs_are_named(fb):
    _truncate(fb / "sensitivity.json")
    with _raises(fb / "sensitivity.json", "not valid JSON"):
        _signoff(fb.parent)
    shutil.copy(built("sensitivity.json"), fb / "sensitivity.json")
    _edit(fb / "gate_res.json", lambda d: d["devices"]["MN"]["styles"]["nom"]["squares"].update(ohm="low"))
    with _raises(fb / "gate_res.json", r"devices\.MN\.styles\.nom\.squares\.ohm is not a number"):
        _signoff(fb.parent)
    shutil.copy(built("gate_res.json"), fb / "gate_res.json")
    mc = _first_mc(fb)
    _edit(mc, lambda d: d["samples"]["nf_db"].__setitem__(0, "n/a"))
    with _raises(mc, r"samples\.nf_db\[0\] is not a number"):
        _signoff(fb.parent)
    _edit(mc, lambda d: d["samples"].pop("nf_db"))
    with _raises(mc, r"samples\.nf_db is missing"):
        _signoff(fb.parent)


def test_full_form_needs_the_c_only_view(fb):
    """The full form runs the C-only view: its bench missing is an error, not a dropped row."""
    full = fb / "bench-full"
    for view in ("pre", "post"):
        shutil.copytree(fb / f"bench-{FORM}" / view, full / view)
    with _raises(full / "post_c" / f"{SPEC['conditions']['corners'][0]}.json", "is missing"):
        signoff_report.figures_section(CELL, "full", SPEC, fb.parent)


# ---- the sizing reports -------------------------------------------------------------------------

@pytest.fixture(params=list(SIZING))
def sized(request, rundir, monkeypatch):
    """(cell, its copy): every cell's build copied, report_common.BUILD on the copy."""
    for cell in SIZING:
        _copy_cell(cell, rundir)
    monkeypatch.setattr(report_common, "BUILD", rundir)
    return request.param, rundir / request.param


def _sizing(cell: str, out: Path) -> str:
    """The report's CLI (report_common.main), errors raised rather than printed."""
    rec = report_common.read_json(report_common.cell_dir(cell) / "sizing.json", "the sizing record")
    text = SIZING[cell].render(rec, SPEC, FORM)
    assert SIZING[cell].main([FORM, str(out)]) == 0
    assert out.read_text() == text
    return text


def test_sizing_report_of_the_copy_is_the_build_s(sized, monkeypatch, rundir):
    cell, _ = sized
    text = _sizing(cell, rundir / "copy.md")
    monkeypatch.setattr(report_common, "BUILD", BUILD)
    assert _sizing(cell, rundir / "build.md") == text


@pytest.mark.parametrize("cell", OTHERS)
def test_sizing_short_form_says_what_it_does_not_run(cell, rundir, monkeypatch):
    """The rivals' reports show the skewed sections and IIP3 per corner-temperature."""
    _copy_cell(cell, rundir)
    monkeypatch.setattr(report_common, "BUILD", rundir)
    text = _sizing(cell, rundir / "out.md")
    assert "not run in the short form (spec/lna.yaml forms.short.skewed: none)." in text
    # one IIP3 cell per corner-temperature the short form's two-tone bench does not run
    rows = [ln.split("|")[1:3] for ln in text.splitlines() if "| not run in the short form |" in ln]
    pairs = [(c.strip(), int(t)) for c, t in rows]
    off = set(speclib.all_pairs(SPEC, FORM)) - set(speclib.corner_list(SPEC, FORM, "two_tone"))
    assert sorted(pairs) == sorted(off) and off, rows


SIZING_HOLES = {
    "lna_fb": [("gate_res.json", None, "is missing"),
               ("sizing.json", lambda d: d.pop("nf_corner"), "nf_corner is missing"),
               ("layout.json", lambda d: d["split_um2"].pop("resistors"), r"split_um2\.resistors is missing"),
               (f"bench-{FORM}/post/ss.json", lambda d: d["temps"]["125"].pop("idd_ma"),
                r"temps\.125\.idd_ma is missing")],
    "lna_cs": [(f"bench-{FORM}/pre/tt.json", None, "is missing"),
               ("sizing.json", lambda d: d["causes"].clear(), r"causes\.nf_db is missing"),
               (f"bench-{FORM}/pre/ss.json", lambda d: d["temps"]["-40"].pop("iip3_dbm"),
                r"temps\.-40\.iip3_dbm is missing")],
    "lna_cg": [(f"bench-{FORM}/pre/ff.json", None, "is missing"),
               ("sizing.json", lambda d: d["corners"][0].pop("rin"), r"corners\[0\]\.rin is missing"),
               (f"bench-{FORM}/pre/tt.json", lambda d: d["temps"]["27"]["band"].pop("nf_db"),
                r"temps\.27\.band\.nf_db is missing")],
}


@pytest.mark.parametrize("cell, rel, change, what", [
    (c, *h) for c, holes in SIZING_HOLES.items() for h in holes])
def test_sizing_report_missing_input_is_named(cell, rel, change, what, rundir, monkeypatch):
    path = _copy_cell(cell, rundir) / rel
    monkeypatch.setattr(report_common, "BUILD", rundir)
    if change is None:
        path.unlink()
    else:
        _edit(path, change)
    with _raises(path, what):
        _sizing(cell, rundir / "out.md")


@pytest.mark.parametrize("cell, rel, change, what", [
    ("lna_fb", "sizing.json", lambda d: d["corners"][0].update(rin="fifty"), r"corners\[0\]\.rin is not a number"),
    ("lna_fb", f"mc-{FORM}/post", None, r"samples\.idd_ma\[1\] is null"),
    ("lna_cs", f"bench-{FORM}/pre/tt.json", lambda d: d["temps"]["27"].update(gain_db="high"),
     r"temps\.27\.gain_db is not a number"),
    ("lna_cg", "sizing.json", "truncate", "not valid JSON"),
], ids=["fb_text", "fb_nan_sample", "cs_text", "cg_truncated"])
def test_sizing_report_garbled_input_is_named(cell, rel, change, what, rundir, monkeypatch):
    path = _copy_cell(cell, rundir) / rel
    monkeypatch.setattr(report_common, "BUILD", rundir)
    if path.is_dir():           # a Monte Carlo run with a NaN sample
        path = sorted(path.glob("*.json"))[0]
        _edit(path, lambda d: d["samples"]["idd_ma"].__setitem__(1, None))
    elif change == "truncate":
        _truncate(path)
    else:
        _edit(path, change)
    with _raises(path, what):
        _sizing(cell, rundir / "out.md")


def test_sizing_report_of_a_laid_out_rival_is_refused(monkeypatch):
    riv = json.loads(json.dumps(RIVALS))
    riv["rivals"][OTHERS[0]]["laid_out"] = True
    monkeypatch.setattr(rivals, "load", lambda path=rivals.RIVALS: riv)
    with pytest.raises(FlowError, match=f"{OTHERS[0]} is laid out, but its sizing report"):
        report_common.no_layout(OTHERS[0], "the schematic's figures only")


# ---- the milestone ------------------------------------------------------------------------------

@pytest.fixture
def ms(rundir, monkeypatch):
    """Every rival's copy; the milestone reads the short form's pre benches."""
    for cell in RIVALS["rivals"]:
        _copy_cell(cell, rundir)
    monkeypatch.setattr(milestone, "FORM", FORM)
    return rundir


def test_milestone_of_the_copy_is_the_build_s(ms):
    text = milestone.render(SPEC, RIVALS, ms)
    assert text == milestone.render(SPEC, RIVALS, BUILD)
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ")}
    # the rivals spec/rivals.yaml says are not laid out; no hand figure for IIP3 or area
    assert rows["area_mm2"].count("| not laid out |") == len(OTHERS)
    assert "none (the hand models are small-signal)" in rows["iip3_dbm"]
    assert "none (the hand models draw no layout)" in rows["area_mm2"]
    assert not re.search(r"\| (-|\?|) \|", text), "a placeholder cell in the milestone"


@pytest.mark.parametrize("cell, rel, change, what", [
    ("lna_fb", "layout.json", None, "is missing"),
    ("lna_cs", f"bench-{FORM}/pre/ss.json", lambda d: d["temps"]["125"].pop("nf_db"),
     r"temps\.125\.nf_db is missing"),
    ("lna_cg", "sizing.json", lambda d: d.pop("worst_gain_db"), "worst_gain_db is missing"),
    ("lna_cs", f"bench-{FORM}/pre/ff.json", lambda d: d["temps"]["125"].update(idd_ma="2.9 mA"),
     r"temps\.125\.idd_ma is not a number"),
    ("lna_fb", "sizing.json", "truncate", "not valid JSON"),
], ids=["layout_of_laid_out", "figure", "hand_figure", "text", "truncated"])
def test_milestone_missing_or_garbled_input_is_named(ms, cell, rel, change, what):
    path = ms / cell / rel
    if change is None:
        path.unlink()
    elif change == "truncate":
        _truncate(path)
    else:
        _edit(path, change)
    with _raises(path, what):
        milestone.render(SPEC, RIVALS, ms)


# ---- the Monte Carlo histogram ------------------------------------------------------------------

def test_histogram_inputs_read_strictly(fb):
    good = mc_plot.load(CELL, FORM, fb.parent)
    assert good == mc_plot.load(CELL, FORM, BUILD) and set(good) == {"pre", "post"}
    path = fb / f"mc-{FORM}" / "pre" / f"{mc_plot.mismatch_key()}.json"
    _edit(path, lambda d: d["samples"]["gain_db"].__setitem__(2, "19.1"))
    with _raises(path, r"samples\.gain_db\[2\] is not a number"):
        mc_plot.load(CELL, FORM, fb.parent)
    _edit(path, lambda d: d.pop("samples"))
    with _raises(path, "samples is missing"):
        mc_plot.load(CELL, FORM, fb.parent)
    _truncate(path)
    with _raises(path, "not valid JSON"):
        mc_plot.load(CELL, FORM, fb.parent)
