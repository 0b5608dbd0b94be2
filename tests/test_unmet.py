"""The one list (zaslimlna/unmet.py) and the release it gates, on copies in a run folder.

A world where everything is built is made in a run folder: every artifact of every deliverable
(spec/deliverables.yaml, expanded) present, every gate passing, a pytest report in which every
named test passed, and figures that meet every binding row (tests/cases/gate_edges.yaml). There
the list is empty. Then ONE thing is taken away or moved: an artifact removed puts exactly its
entry in the list; a gate that fails, a test that failed or is absent keeps the entry in; a figure
0.01 past a limit puts its row in. Garbled inputs fail with an error naming the file, never an
empty list. The release refuses while the list holds anything, except a row with three recorded
attempts and an out-of-reach analysis.
"""
import json
import shutil
from xml.sax.saxutils import quoteattr

import pytest

from zaslimlna import attempts, deliverables, rivals, unmet
from zaslimlna.errors import FlowError
from conftest import CASES, CELL
from test_gate_edges import BINDING, SPEC, VIEW_CASES, _mover, _past, write_build

UCASES = CASES / "unmet"
FORM = "short"
RIV = rivals.load()
ENTRIES = deliverables.expand(deliverables.load(), FORM, RIV["delivered"])


def _nodeid(pattern: str) -> str:
    """A concrete node id the pattern matches."""
    nid = pattern.replace("*", "x")
    return nid if "::" in nid else nid + "::test_any"


def write_junit(path, outcomes: dict[str, str]) -> None:
    cases = []
    for nid, outcome in outcomes.items():
        file, name = nid.split("::", 1)
        cls = file[:-3].replace("/", ".")
        body = {"passed": "", "failed": "<failure message='x'/>",
                "skipped": "<skipped type='pytest.skip' message='x'/>",
                "xfailed": "<skipped type='pytest.xfail' message='x'/>"}[outcome]
        cases.append(f"<testcase classname={quoteattr(cls)} name={quoteattr(name)}>{body}</testcase>")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("<?xml version='1.0'?><testsuites><testsuite name='pytest'>"
                    + "".join(cases) + "</testsuite></testsuites>")


def world(root, edit=None, outcomes=None) -> dict:
    """Everything built in `root`; returns the paths the list reads."""
    build = root / "build"
    write_build(build, SPEC, edit)
    for e in ENTRIES:
        for a in e["artifacts"]:
            p = root / a
            if not p.exists():
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text("artifact\n")
        for g in e["gates"]:
            (root / g).parent.mkdir(parents=True, exist_ok=True)
            (root / g).write_text(json.dumps({"pass": True}))
    tests = {_nodeid(t): "passed" for e in ENTRIES for t in e["tests"]}
    tests.update(outcomes or {})
    write_junit(build / "pytest.xml", tests)
    listed = root / "listed_misses.yaml"
    listed.write_text("misses: []\n")
    return {"build": build, "root": root, "report": build / "pytest.xml", "listed": listed}


def evaluate(w: dict, deliv=deliverables.DELIVERABLES) -> dict:
    return unmet.evaluate(FORM, SPEC, w["build"], w["root"], w["report"], deliv, w["listed"], RIV)


def test_everything_built_and_met_is_an_empty_list(rundir):
    res = evaluate(world(rundir))
    assert unmet.count(res) == 0, unmet.render(res)
    assert unmet.holds_release(res) == []
    assert "Unmet (0)" in unmet.render(res)


def test_every_deliverable_of_the_specification_is_an_entry():
    ids = {e["id"] for e in ENTRIES}
    laid = list(RIV["rivals"])
    for cell in laid:
        for kind in ("layout", "drc", "lvs", "extraction", "post_layout", "ring", "monte_carlo",
                     "fault_spacing_cut", "fault_ring_broken", "fault_device_missized",
                     "fault_net_opened", "fault_net_shorted", "sizing", "netlist", "benches",
                     "nf_above_bound"):
            assert f"{kind}_{cell}" in ids, f"{kind}_{cell}"
    for eid in ("comparison", "winner_symbol", "winner_lef", "winner_verilog_a", "winner_datasheet",
                "mixer_netlist", "mixer_conversion_gain", "mixer_lo_if_isolation", "mixer_nf",
                "mixer_layout", "trsw_netlist", "trsw_insertion_loss", "trsw_isolation",
                "trsw_layout", "gdsfactory_port", "noise_cancelling_rival", "closed_forms",
                "pad_nf_equals_loss", "fault_cg_width_quarter", "fault_feedback_resistor_opened",
                "noise_library", "gamma_fit", "nf_bounds", "generators", "milestone1",
                "stretch_rows_measured"):
        assert eid in ids, eid
    assert all(e["section"] for e in ENTRIES)


@pytest.mark.parametrize("entry", ENTRIES, ids=[e["id"] for e in ENTRIES])
def test_removing_one_artifact_lists_exactly_its_entry(rundir, entry):
    w = world(rundir)
    artifact = entry["artifacts"][-1]
    shared = [e["id"] for e in ENTRIES if artifact in e["artifacts"]]
    (rundir / artifact).unlink()
    res = evaluate(w)
    got = [d["id"] for d in res["deliverables"]]
    assert got == shared and entry["id"] in got, (artifact, got)
    assert f"{artifact} missing" in unmet.render(res)
    assert unmet.holds_release(res)


GATED = [e for e in ENTRIES if e["gates"]]


@pytest.mark.parametrize("entry", GATED, ids=[e["id"] for e in GATED])
@pytest.mark.parametrize("verdict", ["fail", "garbled", "absent"])
def test_artifact_present_but_gate_not_passing_stays_in_the_list(rundir, entry, verdict):
    w = world(rundir)
    gate = rundir / entry["gates"][0]
    if verdict == "fail":
        gate.write_text(json.dumps({"pass": False}))
    elif verdict == "garbled":
        gate.write_text('{"pass": tru')
    else:
        gate.unlink()
    res = evaluate(w)
    got = {d["id"]: d["why"] for d in res["deliverables"]}
    assert entry["id"] in got, got
    if verdict != "absent":
        assert all((rundir / a).exists() for a in entry["artifacts"] if a != entry["gates"][0])


TESTED = [e for e in ENTRIES if e["tests"]]


@pytest.mark.parametrize("outcome", ["failed", "skipped", "xfailed", "absent"])
def test_named_test_not_passing_keeps_its_entry(rundir, outcome):
    for entry in (TESTED[0], TESTED[-1]):
        nid = _nodeid(entry["tests"][0])
        d = rundir / entry["id"]
        w = world(d)
        if outcome == "absent":
            report = {n: "passed" for e in ENTRIES for n in map(_nodeid, e["tests"]) if n != nid}
            write_junit(w["report"], report)
        else:
            world(d, outcomes={nid: outcome})
        res = evaluate(w)
        ids = [x["id"] for x in res["deliverables"]]
        assert entry["id"] in ids, (outcome, ids)


def test_one_failing_parametrization_among_passing_ones_keeps_the_entry(rundir):
    entry = next(e for e in ENTRIES if e["id"] == "extraction_lna_fb")
    pat = entry["tests"][0]
    w = world(rundir, outcomes={pat.replace("*", "nom-x"): "passed", pat.replace("*", "hrhc-x"): "failed"})
    ids = [x["id"] for x in evaluate(w)["deliverables"]]
    assert "extraction_lna_fb" in ids


def test_no_test_report_lists_every_tested_entry(rundir):
    w = world(rundir)
    w["report"].unlink()
    res = evaluate(w)
    assert {d["id"] for d in res["deliverables"]} == {e["id"] for e in TESTED}
    assert "no test report" in unmet.render(res)


@pytest.mark.parametrize("row, view", VIEW_CASES, ids=[f"{r['id']}-{v}" for r, v in VIEW_CASES])
def test_figure_a_hair_past_its_limit_lists_its_row(rundir, row, view):
    at = evaluate(world(rundir / "at", _mover(row, SPEC, float(row["limit"]), view)))
    assert not at["rows"], at["rows"]
    past = evaluate(world(rundir / "past", _mover(row, SPEC, _past(row, row["limit"]), view)))
    assert [r["id"] for r in past["rows"]] == [row["id"]]
    assert not past["deliverables"]
    text = unmet.render(past)
    assert f"{CELL} {row['id']}" in text and "Unmet (1)" in text
    assert unmet.holds_release(past) == [f"row {row['id']}"]


# ---- garbled inputs: an error naming the file, never an empty list ----------------------------

@pytest.mark.parametrize("case, words", [
    ("deliverables_no_entries.yaml", "non-empty `entries`"),
    ("deliverables_no_proof.yaml", "entry noise_library: `proof`"),
    ("deliverables_truncated.yaml", "deliverables_truncated.yaml"),
    ("deliverables_cell_without_cells.yaml", "without `cells`"),
])
def test_garbled_deliverables_file_is_an_error(rundir, case, words):
    w = world(rundir)
    with pytest.raises(FlowError, match=case.replace(".", r"\.")) as exc:
        evaluate(w, UCASES / case)
    assert words in str(exc.value)


def test_missing_deliverables_file_is_an_error(rundir):
    w = world(rundir)
    with pytest.raises(FlowError, match="no_such_deliverables.yaml"):
        evaluate(w, rundir / "no_such_deliverables.yaml")


def test_garbled_test_report_is_an_error(rundir):
    w = world(rundir)
    w["report"].write_text("<testsuites><testsuite><testcase classname='tests.test_x'")
    with pytest.raises(FlowError, match="pytest.xml: not a readable pytest report"):
        evaluate(w)


def test_cli_fails_loudly_on_a_garbled_file(rundir, monkeypatch, capsys):
    monkeypatch.setattr(deliverables, "DELIVERABLES", UCASES / "deliverables_no_entries.yaml")
    assert unmet.main(["--form", FORM, "--build", str(rundir)]) == 1
    assert "the one list cannot be made" in capsys.readouterr().err
    assert not (rundir / f"unmet-{FORM}.txt").exists()


# ---- attempts and the release ------------------------------------------------------------------

NF = next(r for r in BINDING if r["id"] == "nf_db")


def _nf_world(rundir, record: str | None):
    w = world(rundir, _mover(NF, SPEC, 5.6, "post"))
    if record:
        dst = rundir / "reports" / CELL / "attempts.yaml"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(UCASES / record, dst)
    return w


@pytest.mark.parametrize("record, allowed", [
    (None, False),
    ("attempts_two.yaml", False),
    ("attempts_three_no_analysis.yaml", False),
    ("attempts_three_with_analysis.yaml", True),
])
def test_release_refused_unless_three_attempts_and_an_analysis(rundir, record, allowed):
    res = evaluate(_nf_world(rundir, record))
    assert [r["id"] for r in res["rows"]] == ["nf_db"]
    assert (unmet.holds_release(res) == []) is allowed, unmet.holds_release(res)
    text = unmet.render(res)
    if record:
        n = len(attempts.load(CELL, rundir)["nf_db"]["attempts"])
        assert f"{n} recorded attempts, best" in text
    assert "nf_db" in text          # an excepted row is still printed in the list


def test_unbuilt_deliverable_is_never_excepted(rundir):
    w = _nf_world(rundir, "attempts_three_with_analysis.yaml")
    (rundir / "reports/comparison.md").unlink()
    res = evaluate(w)
    assert unmet.holds_release(res) == ["deliverable comparison"]


def test_attempt_without_its_command_is_an_error(rundir):
    w = _nf_world(rundir, "attempts_missing_command.yaml")
    with pytest.raises(FlowError, match=r"attempts.yaml: row nf_db, attempt 1: lacks \['command'\]"):
        evaluate(w)


@pytest.mark.parametrize("order", ["best_first", "best_last"])
def test_best_attempt_is_the_least_for_a_max_row_and_the_greatest_for_a_min_row(order):
    figs = [5.9, 5.6, 5.7]
    figs = sorted(figs) if order == "best_first" else sorted(figs, reverse=True)
    rec = {"attempts": [{"figure": f} for f in figs]}
    assert attempts.best(rec, {"dir": "max"}) == 5.6
    assert attempts.best(rec, {"dir": "min"}) == 5.9


# ---- listed misses -------------------------------------------------------------------------------

def test_listed_miss_is_printed_and_holds_the_release(rundir):
    w = world(rundir)
    shutil.copyfile(UCASES / "listed_misses_one.yaml", w["listed"])
    res = evaluate(w)
    text = unmet.render(res)
    assert "tests/test_example.py::test_fails_on_the_truth: the example's reason" in text
    assert "Unmet (1)" in text
    assert unmet.holds_release(res) == ["listed miss tests/test_example.py::test_fails_on_the_truth"]


def test_listed_miss_without_a_reason_is_an_error(rundir):
    w = world(rundir)
    shutil.copyfile(UCASES / "listed_misses_no_reason.yaml", w["listed"])
    with pytest.raises(FlowError, match="listed_misses.yaml: miss 0"):
        evaluate(w)
