"""The Monte Carlo's worst, least and greatest values, fed in both orders (zaslimlna/mc.py).

mc.gate: the worst sample (the largest for a `dir: max` row, the smallest for `min`) and the min
and max columns, with the extreme sample first, then last. mc._margin: its sign, negative past the
limit on either kind of row. mc.process_pairs: sorted from the least margin whether the row with
the least margin comes first or last in the MC's rows. mc.plan: the short form's one process-plus-
mismatch run at the least-margin row's worst pair. The sign-off report's Monte Carlo table
(signoff_report.mc_section) prints those columns as the gate computed them.
"""
import pytest

from zaslimlna import mc, signoff_report, spec as speclib
from both_orders import ORDERS, write_json, write_report
from conftest import CELL

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}
M = mc.settings()


def _samples(rid: str, order: str, n: int) -> tuple[list, float, float]:
    """n unequal samples, the worst at one end and the best at the other; (samples, worst, best)."""
    row = ROWS[rid]
    lim = speclib.limit(row)
    inside = -1.0 if row["dir"] == "max" else 1.0          # toward the passing side
    worst, best = lim + inside * 0.2, lim + inside * 1.4
    mid = [lim + inside * (0.5 + 0.1 * k) for k in range(n - 2)]
    v = [worst, *mid, best]
    return (v if order == "worst_first" else v[::-1]), worst, best


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_mc_gate_worst_sample_and_extremes_both_orders(rid, order):
    n = int(M["runs"]["short"])
    v, worst, best = _samples(rid, order, n)
    g = mc.gate(v, ROWS[rid], n, 3.0)
    assert g["worst_sample"] == pytest.approx(worst)
    assert (g["min"], g["max"]) == pytest.approx((min(worst, best), max(worst, best)))
    # held on the failing side: mean + 3 sigma for a max row, mean - 3 sigma for a min row
    side = 1 if ROWS[rid]["dir"] == "max" else -1
    assert g["edge"] == pytest.approx(g["mean"] + side * 3 * g["sigma"])


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_mc_margin_sign_both_sides(rid, side):
    """Relative to the limit, positive inside it and negative past it, on either kind of row."""
    row = ROWS[rid]
    lim = speclib.limit(row)
    step = 0.1 * abs(lim) * (1 if side == "past" else -1)
    value = lim + step if row["dir"] == "max" else lim - step
    want = -0.1 if side == "past" else 0.1
    assert mc._margin(value, row) == pytest.approx(want)


# the worst pair of each MC row in a planted report, and the margin it sits at
PLANTED = {("ss", 125, "post"): {"nf_db": 5.8},       # past 5.5: margin -5.5 %
           ("ff", -40, "pre"): {"gain_db": 14.2}}     # inside 14: margin +1.4 %
SORTED = [("nf_db", "ss", 125, (5.5 - 5.8) / 5.5), ("gain_db", "ff", -40, (14.2 - 14) / 14),
          ("idd_ma", "tt", -40, (3 - 2) / 3), ("s11_db", "tt", -40, (-10 + 15) / 10)]


@pytest.mark.parametrize("order", ORDERS)
def test_mc_process_pairs_sorted_from_least_margin_both_orders(tmp_path, order):
    """The row with the least margin (nf_db, a miss) given first in the MC's rows, then last."""
    rows = ["nf_db", "gain_db", "s11_db", "idd_ma"]
    m = {**M, "rows": rows if order == "worst_first" else rows[::-1]}
    report = write_report(tmp_path / "signoff.md", SPEC, PLANTED)
    got = mc.process_pairs(CELL, SPEC, m, report)
    assert [(p["row"], p["corner"], p["temp"]) for p in got] == [s[:3] for s in SORTED]
    assert [p["margin"] for p in got] == pytest.approx([s[3] for s in SORTED])
    assert got[0]["margin"] < 0 < got[1]["margin"]


# the least-margin row first in the MC's rows (gain_db), then last (idd_ma); its worst pair
SHORT_CASES = {
    "worst_first": ({("ss", 125, "post"): {"gain_db": 13.9}, ("ff", -40, "pre"): {"nf_db": 5.4}},
                    ("ss_mm", 125, "gain_db")),
    "worst_last": ({("ff", -40, "post"): {"idd_ma": 3.1}, ("ss", 125, "pre"): {"gain_db": 14.5}},
                   ("ff_mm", -40, "idd_ma")),
}


@pytest.mark.parametrize("order", ORDERS)
def test_mc_short_plan_runs_the_least_margin_pair_both_orders(tmp_path, order):
    planted, (section, temp, rid) = SHORT_CASES[order]
    assert [M["rows"][0], M["rows"][-1]] == ["gain_db", "idd_ma"]
    report = write_report(tmp_path / "signoff.md", SPEC, planted)
    plan = mc.plan(CELL, "short", SPEC, report)
    process = [e for e in plan if e["section"] != M["mismatch"]["section"]]
    assert {(e["section"], e["temp"]) for e in process} == {(section, temp)}, plan
    assert all(f"where {rid} is worst" in e["why"] and "margin -" in e["why"] for e in process)
    # the full form runs every row's worst pair, the least margin first
    full = [(e["section"], e["temp"]) for e in mc.plan(CELL, "full", SPEC, report) if e["view"] == "pre"]
    assert full[1] == (section, temp)


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_mc_report_worst_sample_and_min_max_columns_both_orders(tmp_path, monkeypatch, rid, order):
    """signoff_report.mc_section over runs whose extreme sample comes first, then last; the
    plan from a planted full-form report (reports/<cell>/signoff.md under a stand-in top)."""
    monkeypatch.setattr(mc, "ROOT", tmp_path)
    write_report(tmp_path / "reports" / CELL / "signoff.md", SPEC, SHORT_CASES["worst_first"][0])
    n = int(M["runs"]["short"])
    v, worst, best = _samples(rid, order, n)
    plan = mc.plan(CELL, "short", SPEC)
    for e in plan:
        samples = {k: [1.0 + 0.01 * (-1) ** i for i in range(n)] for k in M["rows"]}
        samples[rid] = v
        write_json(tmp_path / CELL / "mc-short" / e["view"] / f"{e['key']}.json",
                   {"cell": CELL, "view": e["view"], "samples": samples})
    lines = signoff_report.mc_section(CELL, "short", SPEC, tmp_path, tmp_path / "signoff.md")
    # each process-plus-mismatch run is headed with its row's margin, a miss's negative
    assert "ss_mm +125 C: process plus mismatch where gain_db is worst (13.9, margin -0.7%)." in lines
    head = next(i for i, ln in enumerate(lines) if ln.startswith("| figure | unit | mean |"))
    cols = _cells(lines[head])
    rows = [dict(zip(cols, _cells(ln))) for ln in lines if ln.startswith(f"| {rid} |")]
    assert len(rows) == len(plan)
    for r in rows:
        assert float(r["worst sample"]) == pytest.approx(worst, abs=5e-4)
        assert (float(r["min"]), float(r["max"])) == pytest.approx((min(worst, best), max(worst, best)),
                                                                   abs=5e-4)
