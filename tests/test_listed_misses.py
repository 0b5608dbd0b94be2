"""Listed misses: a test case of the project's own making that fails on the truth stays in the
suite as a strict expected failure, marked only from tests/listed_misses.yaml, and the one list
prints it. No test file marks an expected failure of its own."""
import re
import subprocess
import sys

from zaslimlna import ROOT, unmet
from conftest import listed_marks

TESTS = ROOT / "tests"
# an expected-failure mark written in a test file (spelled in two pieces so this file holds none)
OWN_MARK = re.compile(r"\b(mark\.xfail|pytest\.xfail\(|" + "xfail" + r"_strict\s*=\s*False)")


def test_no_test_file_marks_an_expected_failure_of_its_own():
    own = []
    for f in sorted(TESTS.rglob("*.py")):
        if f.name == "conftest.py":
            continue
        for k, line in enumerate(f.read_text().splitlines(), 1):
            if OWN_MARK.search(line):
                own.append(f"{f.relative_to(ROOT)}:{k}: {line.strip()}")
    assert not own, "expected failures outside tests/listed_misses.yaml:\n" + "\n".join(own)


def test_planted_own_mark_is_found(rundir):
    planted = rundir / "test_planted.py"
    planted.write_text("import pytest\n\n@pytest.mark." + "xfail(reason='x')\ndef test_x():\n    assert 0\n")
    assert any(OWN_MARK.search(line) for line in planted.read_text().splitlines())


def test_expected_failures_are_strict(request):
    assert request.config.getini("xfail_strict") is True
    marks = listed_marks([{"test": "tests/test_example.py::test_y", "reason": "why"}])
    mark = marks["tests/test_example.py::test_y"].mark
    assert mark.name == "xfail" and mark.kwargs["strict"] is True and "why" in mark.kwargs["reason"]


def test_every_listed_miss_is_a_collected_test_and_printed_in_the_one_list():
    misses = unmet.listed_misses()
    text = unmet.render({"form": "short", "delivered": "lna_fb", "rows": [], "deliverables": [],
                         "misses": misses})
    assert f"Unmet ({len(misses)})" in text
    for m in misses:
        assert f"{m['test']}: {m['reason']}" in text
    if misses:
        out = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"],
                             cwd=ROOT, capture_output=True, text=True).stdout.splitlines()
        for m in misses:
            assert m["test"] in out, f"{m['test']}: listed but not a test of the suite"
