"""CI's short form runs, for every binding row, the pair where the committed full form is worst.

The two-tone bench runs only a few pairs in the short form (spec/lna.yaml forms.short.two_tone);
if the full form's worst IIP3 moves to another pair, this fails and the list must follow.
"""
import pytest

from zaslimlna import spec as speclib
from zaslimlna.corner_coverage import REPORT, missed, worst_pairs
from zaslimlna.errors import FlowError


@pytest.fixture(scope="module")
def spec():
    return speclib.load()


@pytest.fixture(scope="module")
def report():
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing: it is committed; `make signoff FORM=full` writes it")
    return REPORT.read_text()


def post_label(text: str) -> str:
    """The post (RC) view's label: `post RC` in the new report, `post` in the old one."""
    return "post RC" if "| post RC |" in text else "post"


def set_figure(text: str, where: str, view: str, figure: str, value: str) -> str:
    """The report with one figure of the `| <where> | <view> |` row replaced."""
    lines = text.splitlines()
    cols = next(ln for ln in lines if ln.startswith("| corner | view |")).strip("|").split("|")
    col = [c.strip() for c in cols].index(figure)
    hits = [i for i, ln in enumerate(lines) if ln.startswith(f"| {where} | {view} |")]
    assert len(hits) == 1, f"no single `| {where} | {view} |` row"
    cells = lines[hits[0]].strip("|").split("|")
    cells[col] = f" {value} "
    lines[hits[0]] = "|" + "|".join(cells) + "|"
    return "\n".join(lines) + "\n"


def test_short_form_runs_every_worst_pair(report, spec):
    gaps = missed(report, spec, str(REPORT))
    assert gaps == [], "\n".join(gaps)


def test_planted_iip3_worst_outside_the_short_set(report, spec):
    assert ("ss", 27) not in speclib.corner_list(spec, "short", "two_tone")
    text = set_figure(report, "ss +27 C", post_label(report), "iip3_dbm", "-20.00")
    assert worst_pairs(text, spec)["iip3_dbm"] == ("ss", 27, -20.0)
    gaps = missed(text, spec)
    assert any("iip3_dbm" in g and "ss +27 C" in g for g in gaps), gaps


def test_c_only_view_is_not_held(report, spec):
    """A worst figure on the C-only rows (a diagnostic) does not count; new labels are read."""
    post = post_label(report)
    text = report.replace(f"| {post} |", "| post RC |")
    if "| ss +27 C | post C-only |" not in text:   # a report of the old format has no such row
        row = next(ln for ln in text.splitlines() if ln.startswith("| ss +27 C | post RC |"))
        text = text.replace(row, row + "\n" + row.replace("| post RC |", "| post C-only |"))
    text = set_figure(text, "ss +27 C", "post C-only", "iip3_dbm", "-50.00")
    assert missed(text, spec) == []
    assert worst_pairs(text, spec) == worst_pairs(report, spec)


def test_report_without_figures_table_is_an_error(spec):
    with pytest.raises(FlowError, match="no figures table"):
        missed("# lna_fb: sign-off report\n", spec)
