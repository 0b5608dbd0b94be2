"""The analysis gates fail closed: an input removed or garbled is an error naming the file and
what is wrong, never a pass, a zero, a skip or a dropped item.

For each gate (the specification check, the Monte Carlo gate and its plan, each second route,
the second routes' and the benches' decks, the corner coverage, the skewed sections, the freeze,
ngspice's error lines) a copy of its real input (the short-form build, the committed report, the
specification) in the test's run folder is judged as it is (the control: it passes), then with
the input removed, and then garbled (a file cut short, a line changed to nonsense, a number
replaced by text). Parse- and judge-level only: the one simulation is a tiny ngspice deck.
"""
import json
import re
import shutil
from pathlib import Path

import pytest

from zaslimlna import (BUILD, ROOT, bench_conditions, check, corner_coverage, freeze, mc, ngspice,
                       second_route as sr, second_route_conditions as src, skewed,
                       spec as speclib)
from zaslimlna.errors import FlowError
from conftest import CELL, built, fail_unbuilt
from test_corner_coverage import post_label, set_figure

FORM = "short"
SPEC = speclib.load()


# ---- garbling a copy --------------------------------------------------------------------------

def truncate(path: Path, keep: float = 0.5) -> None:
    """The file cut short, as a run killed while writing it leaves it."""
    text = path.read_text()
    path.write_text(text[:int(len(text) * keep)])


def replace_once(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) >= 1, f"{path}: no `{old}` to replace"
    path.write_text(text.replace(old, new, 1))


def nonsense_line(path: Path, k: int) -> str:
    """Line k (0-based) changed to nonsense; returns the line as it was."""
    lines = path.read_text().split("\n")
    was = lines[k]
    lines[k] = "@@ zz qq ##"
    path.write_text("\n".join(lines))
    return was


def set_json(path: Path, edit) -> None:
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data, indent=1))


def copy_built(rundir: Path, *rels: str, cell: str = CELL) -> Path:
    """Copies of the short-form build's files (or folders) under rundir/<cell>/."""
    for rel in rels:
        src_dir = BUILD / cell / rel
        dst = rundir / cell / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src_dir.is_dir():
            shutil.copytree(src_dir, dst)
        else:
            shutil.copyfile(built(rel, cell), dst)
    return rundir / cell


# ---- the specification check (check.py) --------------------------------------------------------

def _check_build(rundir: Path) -> Path:
    """The inputs `make check` reads for the delivered LNA: the benches, the area, the MC runs."""
    built(f"bench-{FORM}/pre/tt.json")
    built(f"mc-{FORM}/pre/{mc.plan(CELL, FORM, SPEC)[0]['key']}.json")
    return copy_built(rundir, f"bench-{FORM}", "layout.json", f"mc-{FORM}")


def _judged(rundir: Path, capsys) -> tuple[dict, int, str]:
    res = check.evaluate(CELL, FORM, SPEC, rundir)
    code = check.main(["--cell", CELL, "--form", FORM, "--build", str(rundir)])
    out = capsys.readouterr()
    return res, code, out.out + out.err


def test_check_control_passes(rundir, capsys):
    _check_build(rundir)
    res, code, text = _judged(rundir, capsys)
    assert res["missing"] == [] and res["nans"] == [] and res["bad_figures"] == []
    assert res["mc_bad"] == [] and code == 0, text
    # the pairs the short form's two-tone bench does not run are said, not silently absent
    assert any(n.startswith("iip3_dbm, p1db_dbm: not run in the short form at ")
               for n in res["not_run"]), res["not_run"]
    assert "Not run by design" in text
    assert "not run in the short form (spec/lna.yaml forms.short.skewed: none)" in text


def test_check_bench_result_removed_fails(rundir, capsys):
    b = _check_build(rundir)
    path = b / f"bench-{FORM}" / "post" / "tt.json"
    path.unlink()
    res, code, text = _judged(rundir, capsys)
    assert code == 1 and any(m.startswith(f"{path}: missing") for m in res["missing"]), res["missing"]
    assert f"{path}: missing" in text


def test_check_layout_removed_fails(rundir, capsys):
    b = _check_build(rundir)
    (b / "layout.json").unlink()
    res, code, _ = _judged(rundir, capsys)
    assert code == 1 and any(f"{b / 'layout.json'}: missing" in m for m in res["missing"])


def test_check_bench_result_truncated_fails(rundir, capsys):
    b = _check_build(rundir)
    path = b / f"bench-{FORM}" / "pre" / "ss.json"
    truncate(path)
    res, code, _ = _judged(rundir, capsys)
    assert code == 1 and any(m.startswith(f"{path}: cannot read bench result") for m in res["missing"])


def test_check_figure_dropped_from_a_result_fails_naming_file_and_figure(rundir, capsys):
    """A result that is there but lacks a figure its bench runs is not `unmeasured`: it fails."""
    b = _check_build(rundir)
    path = b / f"bench-{FORM}" / "post" / "ff.json"
    set_json(path, lambda d: d["temps"]["125"].pop("iip3_dbm"))
    res, code, text = _judged(rundir, capsys)
    want = f"{path}: no iip3_dbm figure at 125 C"
    assert code == 1 and any(m.startswith(want) for m in res["missing"]), res["missing"]
    assert want in text


def test_check_area_dropped_from_layout_fails(rundir, capsys):
    b = _check_build(rundir)
    set_json(b / "layout.json", lambda d: d.pop("area_mm2"))
    res, code, _ = _judged(rundir, capsys)
    assert code == 1 and f"{b / 'layout.json'}: no area_mm2 figure" in res["missing"]


@pytest.mark.parametrize("value, status", [("5.1 dB", "not a number"), (float("inf"), "non-finite"),
                                           (float("nan"), "nan")], ids=["text", "inf", "nan"])
def test_check_figure_replaced_by_text_fails(rundir, capsys, value, status):
    b = _check_build(rundir)
    path = b / f"bench-{FORM}" / "pre" / "tt.json"
    set_json(path, lambda d: d["temps"]["27"].update(nf_db=value))
    res, code, text = _judged(rundir, capsys)
    assert code == 1 and res["nans"] == ["nf_db"], text
    named = [f for f in res["bad_figures"] if f.startswith(f"{path}: nf_db at 27 C is")]
    assert named and named[0].endswith(f"({status})"), res["bad_figures"]
    assert named[0] in text


def test_check_figure_set_to_null_is_missing(rundir, capsys):
    b = _check_build(rundir)
    path = b / f"bench-{FORM}" / "pre" / "tt.json"
    set_json(path, lambda d: d["temps"]["27"].update(nf_db=None))
    res, code, _ = _judged(rundir, capsys)
    assert code == 1 and any(m.startswith(f"{path}: no nf_db figure at 27 C") for m in res["missing"])


RIVAL = "lna_cs"          # its short-form findings need the causes of its sizing record


def _rival_build(rundir: Path) -> Path:
    """A rival's check inputs: its pre-layout benches and its sizing record."""
    for rel in (f"bench-{FORM}/pre/tt.json", "sizing.json"):
        fail_unbuilt(BUILD / RIVAL / rel, RIVAL)
    return copy_built(rundir, f"bench-{FORM}", "sizing.json", cell=RIVAL)


def _rival_main(rundir: Path, capsys) -> tuple[int, str]:
    code = check.main(["--cell", RIVAL, "--form", FORM, "--build", str(rundir)])
    out = capsys.readouterr()
    return code, out.out + out.err


def test_check_rival_control_passes(rundir, capsys):
    _rival_build(rundir)
    res = check.evaluate(RIVAL, FORM, SPEC, rundir)
    assert res["missing"] == [] and res["uncaused"] == []
    assert any(f[0] != "area_mm2" for f in res["findings"]), "no finding needs its record"
    assert _rival_main(rundir, capsys)[0] == 0


@pytest.mark.parametrize("how, words", [
    ("removed", "the sizing record is missing"),
    ("truncated", "cannot read the sizing record"),
    ("text_cause", "`causes` must map each row id to a written cause"),
])
def test_check_rival_sizing_record_removed_or_garbled_fails(rundir, capsys, how, words):
    """A rival's findings need the causes its sizing record states: a record that is missing or
    unreadable is an error naming it, never an empty list of causes."""
    rec = _rival_build(rundir) / "sizing.json"
    if how == "removed":
        rec.unlink()
    elif how == "truncated":
        truncate(rec)
    else:
        set_json(rec, lambda d: d["causes"].update(nf_db=4.2))
    with pytest.raises(FlowError, match=rf"{re.escape(str(rec))}: {words}"):
        check.evaluate(RIVAL, FORM, SPEC, rundir)
    code, text = _rival_main(rundir, capsys)
    assert code == 1 and f"error: {rec}: {words}" in text


# ---- the Monte Carlo gate and its plan (mc.py) -------------------------------------------------

def _mc_build(rundir: Path) -> tuple[Path, dict]:
    """A copy of the form's Monte Carlo runs, and the plan's first process-plus-mismatch entry."""
    entries = mc.plan(CELL, FORM, SPEC)
    for e in entries:
        built(f"mc-{FORM}/{e['view']}/{e['key']}.json")
    copy_built(rundir, f"mc-{FORM}")
    e = entries[-1]
    return rundir / CELL / f"mc-{FORM}" / e["view"] / f"{e['key']}.json", e


def test_mc_control_passes(rundir):
    _mc_build(rundir)
    found, missing = mc.results(CELL, FORM, SPEC, rundir)
    assert missing == [] and found
    assert {g["status"] for _, _, g in found} <= {"pass", "MISS"}, found


def test_mc_run_removed_fails(rundir, capsys):
    path, e = _mc_build(rundir)
    path.unlink()
    _, missing = mc.results(CELL, FORM, SPEC, rundir)
    assert missing == [f"{path} (Monte Carlo {e['key']} {e['view']}: not run)"]
    _check_build(rundir / "check")
    (rundir / "check" / CELL / f"mc-{FORM}" / e["view"] / f"{e['key']}.json").unlink()
    assert check.main(["--cell", CELL, "--form", FORM, "--build", str(rundir / "check")]) == 1
    capsys.readouterr()


@pytest.mark.parametrize("how, words", [
    ("truncated", "cannot read the Monte Carlo run"),
    ("text_sample", r"nf_db sample 3 is 'n/a', not a number"),
    ("row_dropped", "no gain_db samples"),
    ("not_a_mapping", "no `samples` mapping"),
])
def test_mc_run_garbled_fails_naming_file(rundir, how, words):
    path, _ = _mc_build(rundir)
    if how == "truncated":
        truncate(path)
    elif how == "text_sample":
        set_json(path, lambda d: d["samples"]["nf_db"].__setitem__(3, "n/a"))
    elif how == "row_dropped":
        set_json(path, lambda d: d["samples"].pop("gain_db"))
    else:
        set_json(path, lambda d: d.update(samples=[1, 2, 3]))
    with pytest.raises(FlowError, match=rf"{re.escape(str(path))}: {words}"):
        mc.results(CELL, FORM, SPEC, rundir)


def test_mc_infinite_sample_fails_the_gate(rundir):
    path, e = _mc_build(rundir)
    set_json(path, lambda d: d["samples"]["s11_db"].__setitem__(0, float("-inf")))
    found, _ = mc.results(CELL, FORM, SPEC, rundir)
    g = next(g for x, r, g in found if r == "s11_db" and x == e)
    assert g["status"] == "nan" and "infinite" in g["why"]


def _report_copy(rundir: Path) -> Path:
    report = ROOT / "reports" / CELL / "signoff.md"
    assert report.is_file(), f"{report} is committed"
    dst = rundir / "signoff.md"
    shutil.copyfile(report, dst)
    return dst


def test_mc_plan_report_removed_or_garbled_fails(rundir):
    """The plan runs where the committed full form is worst: it reads that report whole."""
    rep = _report_copy(rundir)
    assert mc.plan(CELL, FORM, SPEC, rep) == mc.plan(CELL, FORM, SPEC)      # the control
    rep.write_text(set_figure(rep.read_text(), "ss +125 C", post_label(rep.read_text()),
                              "gain_db", "16,28"))
    with pytest.raises(FlowError, match=rf"{re.escape(str(rep))}: gain_db at ss \+125 C post.* is `16,28`"):
        mc.plan(CELL, FORM, SPEC, rep)
    rep.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(rep))}: the committed full-form report is missing"):
        mc.plan(CELL, FORM, SPEC, rep)


# ---- the corner coverage (corner_coverage.py) --------------------------------------------------

def test_coverage_control_passes(rundir, monkeypatch, capsys):
    rep = _report_copy(rundir)
    assert corner_coverage.missed(rep.read_text(), SPEC, str(rep)) == []
    monkeypatch.setattr(corner_coverage, "REPORT", rep)
    assert corner_coverage.main() == 0
    assert "runs every binding row's worst pair" in capsys.readouterr().out


def test_coverage_report_removed_fails(rundir, monkeypatch, capsys):
    rep = _report_copy(rundir)
    rep.unlink()
    monkeypatch.setattr(corner_coverage, "REPORT", rep)
    assert corner_coverage.main() == 1
    assert f"{rep}: the committed full-form report is missing" in capsys.readouterr().err


@pytest.mark.parametrize("how, words", [
    ("truncated", r"no (pre|post) row for \w+ [+-]\d+ C: not a full-form report"),
    ("nonsense_row", r"`@@ zz qq ##` is not `<corner> <\+temp> C`|figures row has"),
    ("text_figure", r"iip3_dbm at ff \+125 C pre is `n/a`, not a number"),
    ("nan_figure", r"nf_db at tt \+27 C pre is nan, not a finite figure"),
    ("dash_on_a_held_row", r"no s11_db figure at ss -40 C pre \(the full form runs it there\)"),
])
def test_coverage_report_garbled_fails_naming_file_and_cell(rundir, how, words):
    rep = _report_copy(rundir)
    text = rep.read_text()
    if how == "truncated":
        rows = [i for i, ln in enumerate(text.splitlines()) if ln.startswith("| ff ")]
        text = "\n".join(text.splitlines()[:rows[2]]) + "\n"
    elif how == "nonsense_row":
        lines = text.splitlines()
        k = next(i for i, ln in enumerate(lines) if ln.startswith("| tt +27 C | pre |"))
        lines[k] = "| @@ zz qq ## |" + lines[k].split("|", 2)[2]
        text = "\n".join(lines) + "\n"
    elif how == "text_figure":
        text = set_figure(text, "ff +125 C", "pre", "iip3_dbm", "n/a")
    elif how == "nan_figure":
        text = set_figure(text, "tt +27 C", "pre", "nf_db", "nan")
    else:
        text = set_figure(text, "ss -40 C", "pre", "s11_db", "-")
    rep.write_text(text)
    with pytest.raises(FlowError, match=rf"{re.escape(str(rep))}: ({words})"):
        corner_coverage.missed(rep.read_text(), SPEC, str(rep))


# ---- the skewed sections (skewed.py) -----------------------------------------------------------

def _full_bench_dir(rundir: Path) -> Path:
    """A full-form bench folder (binding and skewed sections, every temperature, pre and post)
    holding the short-form build's tt 27 C figures (the short form runs no skewed section)."""
    fig = json.loads(built(f"bench-{FORM}/pre/tt.json").read_text())["temps"]["27"]
    b = rundir / "bench-full"
    c = SPEC["conditions"]
    for view in skewed.VIEWS:
        for section in [*c["corners"], *speclib.skewed_sections(SPEC)]:
            path = b / view / f"{section}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"corner": section, "view": view,
                                        "temps": {str(t): fig for t in c["temps_c"]}}))
    return b


def test_skewed_control_passes(rundir):
    b = _full_bench_dir(rundir)
    res = skewed.table(b, SPEC, "full")
    assert res["not_run"] is None and len(res["rows"]) == len(skewed.figure_rows(SPEC))
    nf = next(r for r in res["rows"] if r[0]["id"] == "nf_db")
    assert nf[2]["post"][0] == pytest.approx(nf[1][0])


def test_skewed_short_form_says_not_run():
    res = skewed.table(Path("no-bench-dir"), SPEC, FORM)
    assert res["not_run"] == "not run in the short form (spec/lna.yaml forms.short.skewed: none)"


@pytest.mark.parametrize("rel", ["post/fs.json", "pre/tt.json"], ids=["skewed", "binding"])
def test_skewed_result_removed_in_a_form_that_runs_it_fails(rundir, rel):
    b = _full_bench_dir(rundir)
    (b / rel).unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(b / rel))}: bench result is missing"):
        skewed.table(b, SPEC, "full")


@pytest.mark.parametrize("how, words", [
    ("truncated", "cannot read bench result"),
    ("temp_dropped", "no figures at 125 C"),
    ("figure_dropped", "no gain_db figure at sf -40 C"),
    ("text_figure", r"nf_db at sf \+27 C is '4,2', not a number"),
    ("nan_figure", r"s11_db at sf \+27 C is nan, not a finite figure"),
])
def test_skewed_result_garbled_fails_naming_file_and_figure(rundir, how, words):
    b = _full_bench_dir(rundir)
    path = b / "post" / "sf.json"
    if how == "truncated":
        truncate(path)
    elif how == "temp_dropped":
        set_json(path, lambda d: d["temps"].pop("125"))
    elif how == "figure_dropped":
        set_json(path, lambda d: d["temps"]["-40"].pop("gain_db"))
    elif how == "text_figure":
        set_json(path, lambda d: d["temps"]["27"].update(nf_db="4,2"))
    else:
        set_json(path, lambda d: d["temps"]["27"].update(s11_db=float("nan")))
    with pytest.raises(FlowError, match=rf"{re.escape(str(path))}: {words}"):
        skewed.table(b, SPEC, "full")


def test_skewed_nan_beyond_the_sweep_is_said():
    """A stretch figure whose edge lies beyond the sweep is NaN by design: it is on the good side,
    and a worst that is NaN everywhere says so."""
    row = next(r for r in SPEC["rows"] if r["id"] == "p1db_dbm")
    p = Path("x.json")
    w = skewed.worst_of({"a": (p, {"p1db_dbm": float("nan")}), "b": (p, {"p1db_dbm": -12.0})}, row)
    assert w == (-12.0, "b")
    w = skewed.worst_of({"a": (p, {"p1db_dbm": float("nan")})}, row)
    assert w[1] == "beyond the sweep at every pair"


# ---- the freeze (spec.py, freeze.py) ------------------------------------------------------------

def _spec_copies(rundir: Path, monkeypatch) -> tuple[Path, Path]:
    """spec/lna.yaml and its frozen limits copied, the copies put in their place."""
    spec, frozen = rundir / "lna.yaml", rundir / "lna.limits.frozen"
    shutil.copyfile(speclib.SPEC, spec)
    shutil.copyfile(freeze.FROZEN, frozen)
    monkeypatch.setattr(speclib, "SPEC", spec)
    monkeypatch.setattr(freeze, "FROZEN", frozen)
    return spec, frozen


def test_freeze_control_passes(rundir, monkeypatch, capsys):
    spec, _ = _spec_copies(rundir, monkeypatch)
    assert speclib.load(spec)["milestone"]["number"] == 1
    assert freeze.main([]) == 0
    capsys.readouterr()


def test_freeze_milestone_block_removed_fails(rundir, monkeypatch):
    """Deleting the block does not turn the freeze off."""
    spec, _ = _spec_copies(rundir, monkeypatch)
    text = spec.read_text()
    spec.write_text(text[:text.index("\nmilestone:")] + "\n")
    with pytest.raises(FlowError, match=rf"{re.escape(str(spec))}: no `milestone` block"):
        speclib.load(spec)


def test_freeze_frozen_limits_removed_fails(rundir, monkeypatch):
    spec, frozen = _spec_copies(rundir, monkeypatch)
    frozen.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(frozen))}: frozen limits is missing"):
        speclib.load(spec)


@pytest.mark.parametrize("how, which, words", [
    ("truncated", "frozen", "no longer match its sha256|needs `rows` and `sha256`|not valid YAML"),
    ("nonsense_row", "frozen", r"row 0 is not \[id, dir, limit, stretch\]"),
    ("text_limit", "frozen", "no longer match its sha256"),
    ("text_limit", "spec", r"row nf_db: limit '5.5 dB' is not a finite number"),
    ("truncated", "spec", "milestone|missing|lack|not valid YAML"),
    ("nonsense_decision", "spec", "milestone: binding row s11_db needs a decision"),
])
def test_freeze_input_garbled_fails_naming_file(rundir, monkeypatch, how, which, words):
    spec, frozen = _spec_copies(rundir, monkeypatch)
    path = {"spec": spec, "frozen": frozen}[which]
    if how == "truncated":
        truncate(path, 0.8)
    elif how == "nonsense_row":
        first = next(ln for ln in frozen.read_text().splitlines() if ln.startswith("  - ["))
        replace_once(frozen, first, "  - zz qq")
    elif how == "text_limit" and which == "frozen":
        replace_once(frozen, '["nf_db", "max", 5.5,', '["nf_db", "max", "5.5 dB",')
    elif how == "text_limit":
        replace_once(spec, "    limit: 5.5\n", "    limit: 5.5 dB\n")
    else:
        block = spec.read_text().split("    s11_db:\n      decision: confirmed", 1)
        assert len(block) == 2
        spec.write_text(block[0] + "    s11_db:\n      decision: zz qq" + block[1])
    with pytest.raises(FlowError, match=rf"{re.escape(str(path))}: .*({words})"):
        speclib.load(spec)


# ---- ngspice's error lines and its tables (ngspice.py) ------------------------------------------

TINY = """* a resistor divider: the one simulation of these tests
V1 a 0 dc 1
R1 a b 1k
R2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
op
{extra}wrdata divider.txt v(b)
quit
.endc
.end
"""


def _tiny(rundir: Path, extra: str = "") -> Path:
    deck = rundir / "divider.spice"
    deck.write_text(TINY.format(extra=extra))
    ngspice.run(deck, rundir)
    return rundir / "divider.txt"


def test_ngspice_error_line_fails_naming_deck_and_line(pdk, rundir):
    table = _tiny(rundir)                                            # the control: clean
    assert ngspice.read_table(table)["v(b)"][0] == pytest.approx(0.5)
    # a .control line changed to nonsense: ngspice prints an error line and still exits 0
    deck = rundir / "divider.spice"
    with pytest.raises(FlowError, match=rf"{re.escape(str(deck))}: ngspice printed 1 error "
                                        r"line\(s\) .*Error: .*v\(nosuch\)"):
        _tiny(rundir, "let zz = v(nosuch)\n")


def test_ngspice_error_lines_are_read_whatever_their_case():
    log = "Note: something\n  Error: no such vector x\nERROR: (internal) y\nError on line 3 : z\n" \
          "Warning: harmless\nerrors will be shown\n"
    assert ngspice.error_lines(log) == ["Error: no such vector x", "ERROR: (internal) y",
                                        "Error on line 3 : z"]
    assert not ngspice.KNOWN_BENIGN, "a benign error line is listed exactly, with its reason"


def _table(rundir: Path) -> Path:
    """A wrdata table as the benches write it (header of vector names, then numbers)."""
    t = rundir / "ac_27.txt"
    t.write_text(" frequency gain zre zim \n 3.0e8 10.0 50.0 1.0 \n 6.0e8 9.5 49.0 2.0 \n"
                 " 9.0e8 9.0 48.0 3.0 \n")
    return t


def test_ngspice_table_control_reads(rundir):
    t = ngspice.read_table(_table(rundir))
    assert list(t["gain"]) == [10.0, 9.5, 9.0]


def test_ngspice_table_removed_fails(rundir):
    t = _table(rundir)
    t.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(t))}: ngspice wrote no such table"):
        ngspice.read_table(t)


@pytest.mark.parametrize("how, words", [
    ("text_number", r"line 3 is not numbers: 6.0e8 9.5 forty-nine 2.0"),
    ("nonsense_line", r"line 2 is not numbers: @@ zz qq ##"),
    ("short_line", r"line 4 has 2 columns, the header names 4"),
    ("header", r"no vector `gain` in the table"),
])
def test_ngspice_table_garbled_fails_naming_file_and_line(rundir, how, words):
    t = _table(rundir)
    if how == "text_number":
        replace_once(t, " 49.0 ", " forty-nine ")
    elif how == "nonsense_line":
        nonsense_line(t, 1)
    elif how == "short_line":
        replace_once(t, " 9.0e8 9.0 48.0 3.0 ", " 9.0e8 9.0")
    else:
        replace_once(t, " gain ", " g@in ")
    with pytest.raises(FlowError, match=rf"{re.escape(str(t))}: {words}"):
        ngspice.read_table(t)["gain"]


# ---- the benches' decks (bench_conditions.py) ----------------------------------------------------

def _bench_decks(rundir: Path) -> Path:
    built(f"bench-{FORM}/pre/tt.smallsig.spice")
    return copy_built(rundir, f"bench-{FORM}") / f"bench-{FORM}"


def test_bench_decks_control_passes(rundir):
    assert bench_conditions.check(_bench_decks(rundir), SPEC, FORM, CELL, BUILD) == []


def test_bench_deck_removed_fails(rundir):
    b = _bench_decks(rundir)
    deck = b / "post" / "ss.two_tone.spice"
    deck.unlink()
    problems = bench_conditions.check(b, SPEC, FORM, CELL, BUILD)
    assert f"{deck}: missing (the post view of ss has no two_tone deck)" in problems, problems
    assert any("claims two_tone at ss -40 C, no post deck runs it" in p for p in problems), problems


@pytest.mark.parametrize("how, deck, words", [
    ("truncated", "pre/tt.smallsig.spice", "cannot read"),
    ("nonsense_line", "post/ff.smallsig.spice", "cannot read the source resistance: no `RS` element line"),
    ("text_number", "pre/ss.two_tone.spice", r"cannot read the supply voltage: supply voltage 'one' is not a number"),
])
def test_bench_deck_garbled_fails_naming_deck(rundir, how, deck, words):
    b = _bench_decks(rundir)
    path = b / deck
    if how == "truncated":
        truncate(path)
    elif how == "nonsense_line":
        k = next(i for i, ln in enumerate(path.read_text().split("\n")) if ln.startswith("RS "))
        nonsense_line(path, k)
    else:
        k = next(ln for ln in path.read_text().split("\n") if ln.startswith("VDD vdd 0 dc "))
        replace_once(path, k, "VDD vdd 0 dc one")
    problems = bench_conditions.check(b, SPEC, FORM, CELL, BUILD)
    assert problems and all(str(path) in p for p in problems), problems
    assert any(re.search(words, p) for p in problems), problems


# ---- the second routes (second_route.py) and their decks (second_route_conditions.py) -----------

S = sr.settings()
# each route's table in its run folder (<view>/): the second route of S11, gain and Idd, NF, IIP3
ROUTE_TABLES = {"s11_db": "sp.txt", "gain_db": "gain_tran.txt", "nf_db": "ndut.txt",
                "nf_db_transfer": "h.txt", "iip3_dbm": "iip3_0.txt", "iip3_dbm_upper": "iip3_1.txt"}


def _second_build(rundir: Path) -> Path:
    """What the second routes' report reads: both views' results and run folders, the bench's
    results at the routes' pair, the area and the GDS."""
    for view in sr.VIEWS:
        built(f"second-{FORM}/{view}.json")
        built(f"second-{FORM}/{view}/params.json")
        built(f"bench-{FORM}/{view}/{S['corner']}.json")
    b = copy_built(rundir, f"second-{FORM}", "layout.json", f"{CELL}.gds")
    for view in sr.VIEWS:
        copy_built(rundir, f"bench-{FORM}/{view}/{S['corner']}.json")
    return b


def _report(rundir: Path):
    return sr.report(CELL, FORM, rundir)


def test_second_routes_control_agree(rundir):
    _second_build(rundir)
    text, ok = _report(rundir)
    assert ok, text
    assert src.check(rundir / CELL / f"second-{FORM}", SPEC, CELL, BUILD) == []


@pytest.mark.parametrize("route", sorted(ROUTE_TABLES))
def test_second_route_table_removed_fails_the_report(rundir, route):
    b = _second_build(rundir)
    table = b / f"second-{FORM}" / "pre" / ROUTE_TABLES[route]
    table.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(table))}: ngspice wrote no such table"):
        _report(rundir)


@pytest.mark.parametrize("route", sorted(ROUTE_TABLES))
def test_second_route_table_garbled_fails_the_report(rundir, route):
    """A number of the post view's table replaced by text: the report names the table and line."""
    b = _second_build(rundir)
    table = b / f"second-{FORM}" / "post" / ROUTE_TABLES[route]
    lines = table.read_text().split("\n")
    cells = lines[2].split()
    cells[1] = "n/a"
    lines[2] = " ".join(cells)
    table.write_text("\n".join(lines))
    with pytest.raises(FlowError, match=rf"{re.escape(str(table))}: line 3 is not numbers"):
        _report(rundir)


@pytest.mark.parametrize("route", ["s11_db", "nf_db", "gain_db"])
def test_second_route_table_truncated_fails_the_report(rundir, route):
    b = _second_build(rundir)
    table = b / f"second-{FORM}" / "post" / ROUTE_TABLES[route]
    lines = table.read_text().split("\n")
    table.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(FlowError, match=rf"{re.escape(str(table))}: (frequencies .* are not the "
                                        r"band points|\d+ samples, a record needs \d+)"):
        _report(rundir)


def test_second_route_result_removed_or_garbled_fails_the_report(rundir):
    b = _second_build(rundir)
    res = b / f"second-{FORM}" / "post.json"
    set_json(res, lambda d: d.update(nf_db=d["nf_db"] - 0.5))   # not what its tables give
    with pytest.raises(FlowError, match=rf"{re.escape(str(res))}: nf_db is .*, its run folder's tables"):
        _report(rundir)
    truncate(res)
    with pytest.raises(FlowError, match=rf"{re.escape(str(res))}: cannot read second-route result"):
        _report(rundir)
    res.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(res))}: missing"):
        _report(rundir)


def test_second_route_params_and_first_route_garbled_fail_the_report(rundir):
    b = _second_build(rundir)
    pj = b / f"second-{FORM}" / "pre" / "params.json"
    set_json(pj, lambda d: d.pop("tstep"))
    with pytest.raises(FlowError, match=rf"{re.escape(str(pj))}: lacks \['tstep'\]"):
        _report(rundir)
    shutil.copyfile(built(f"second-{FORM}/pre/params.json"), pj)
    first = b / f"bench-{FORM}" / "pre" / f"{S['corner']}.json"
    set_json(first, lambda d: d["temps"][str(S["temp"])].update(gain_db="n/a"))
    with pytest.raises(FlowError, match=rf"{re.escape(str(first))}: gain_db at .* is 'n/a', not a finite"):
        _report(rundir)
    first.unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(first))}: bench result \(run the bench first\) is missing"):
        _report(rundir)


def test_second_route_area_input_garbled_fails_the_report(rundir):
    b = _second_build(rundir)
    set_json(b / "layout.json", lambda d: d.update(area_mm2="0.018 mm2"))
    with pytest.raises(FlowError, match=rf"{re.escape(str(b / 'layout.json'))}: area_mm2 is '0.018 mm2'"):
        _report(rundir)
    shutil.copyfile(built("layout.json"), b / "layout.json")
    (b / f"{CELL}.gds").unlink()
    with pytest.raises(FlowError, match=rf"{re.escape(str(b / f'{CELL}.gds'))}: GDS is missing"):
        _report(rundir)


@pytest.mark.parametrize("how", ["removed", "truncated", "text_number", "params_text"])
def test_second_route_decks_removed_or_garbled_fail(rundir, how):
    b = _second_build(rundir) / f"second-{FORM}"
    deck = b / "pre" / "noise.spice"
    if how == "removed":
        deck.unlink()
        want = rf"{re.escape(str(deck))}: cannot read the deck"
    elif how == "truncated":
        truncate(deck, 0.3)
        want = rf"{re.escape(str(deck))}: cannot read"
    elif how == "text_number":
        replace_once(deck, "RS src in 50", "RS src in fifty")
        want = rf"{re.escape(str(deck))}: cannot read .*'fifty' is not a number"
    else:
        deck = b / "post" / "params.json"
        set_json(deck, lambda d: d.update(rs="fifty"))
        want = rf"{re.escape(str(deck))}: the analysis parameter rs is 'fifty', not a number"
    problems = src.check(b, SPEC, CELL, BUILD)
    assert problems and any(re.search(want, p) for p in problems), problems
    assert all(str(deck) in p for p in problems), problems
