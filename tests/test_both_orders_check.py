"""The worst corner-temperature the check, the one list and the milestone print, fed in both orders.

Two places miss a row by different amounts; once the farther miss is at the first corner-
temperature of the table (and the pre view), once at the last (and the post view). The open-rows
list (check.py), the one list (unmet.py) and the milestone's pre-layout column (milestone.py) must
name the farther one and its value either way, for a `dir: max` row (NF) and a `dir: min` row
(gain): a worst taken with min and max in each other's place names the nearer miss, or the best
corner. The milestone's hand column names the corner-temperature of the largest NF bound, and the
one list's best attempt is the least figure of a max row and the greatest of a min row.
"""
import json

import pytest

from zaslimlna import attempts, check, milestone, rivals, spec as speclib, unmet
from both_orders import ORDERS
from conftest import CELL
from test_gate_edges import CASE, FORM, write_build

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}


def _past(row: dict, by: float) -> float:
    """`by` past the row's limit on its failing side."""
    lim = speclib.limit(row)
    return lim + by if row["dir"] == "max" else lim - by


def _two_misses(rid: str, order: str, pairs: list) -> tuple[dict, tuple, tuple]:
    """{(view, corner, temp): value}: a near miss and a far one at the first and last pair; the
    far one first or last. Returns the plan, the far place and the near place."""
    row = ROWS[rid]
    first, last = ("pre", *pairs[0]), ("post", *pairs[-1])
    far, near = (first, last) if order == "worst_first" else (last, first)
    return {far: _past(row, 0.8), near: _past(row, 0.1)}, far, near


def _where(place: tuple) -> str:
    view, corner, temp = place
    return f"{corner} {temp:+d}C {view}"


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_check_open_row_worst_corner_both_orders(rundir, rid, order):
    """check.worst through check.evaluate, the printed open-rows list and the one list."""
    plan, far, near = _two_misses(rid, order, speclib.corner_list(SPEC, FORM, ROWS[rid]["bench"]))

    def edit(view, corner, temp, fig):
        if (view, corner, temp) in plan:
            fig[rid] = plan[(view, corner, temp)]
    write_build(rundir, SPEC, edit)
    res = check.evaluate(CELL, FORM, SPEC, rundir)
    opened = {r[0]: r for r in res["open_rows"]}
    assert set(opened) == {rid}
    assert opened[rid][3] == (_where(far), pytest.approx(plan[far])), opened[rid]
    row = ROWS[rid]
    line = f"worst {check.fmt(plan[far])} {row['unit']} at {_where(far)}, limit {check.limit_text(row)}"
    assert line in check.report(res, CELL, FORM)
    # the one list prints the same worst place
    one = unmet.rows_part(FORM, SPEC, rundir, root=rundir)
    assert [(r["id"], r["worst"]) for r in one] == [(rid, opened[rid][3])]
    text = unmet.render({"form": FORM, "report": None, "rows": one, "deliverables": [],
                         "misses": [], "delivered": CELL})
    assert line in text and _where(near) not in text


def _bench_full(build, cell: str, figures: dict, view: str = "pre") -> None:
    """build/<cell>/bench-full/<view>/<corner>.json from {(corner, temp): {row: value}}."""
    for corner in SPEC["conditions"]["corners"]:
        temps = {str(t): {**{k: v for k, v in CASE["base"].items() if k != "area_mm2"},
                          **figures.get((corner, t), {})}
                 for t in SPEC["conditions"]["temps_c"]}
        path = build / cell / "bench-full" / view / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "view": view, "corner": corner, "temps": temps}))


def _sizing(build, cell: str, nf_bounds: dict) -> None:
    """A sizing record holding what milestone.hand reads: the NF bound per corner-temperature."""
    corners = [{"corner": k, "temp_c": t, "nf_bound_db": v} for (k, t), v in nf_bounds.items()]
    rec = {"corners": corners, "worst_nf_db": max(nf_bounds.values()),
           "claimed_current_ma": [1.0, 2.0], "worst_gain_db": 15.0, "worst_s11_db": -12.0}
    (build / cell).mkdir(parents=True, exist_ok=True)
    (build / cell / "sizing.json").write_text(json.dumps(rec))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_milestone_pre_worst_both_orders(rundir, rid, order):
    """milestone.pre_worst over the full form's pre-layout benches, and the line render prints."""
    pairs = speclib.corner_list(SPEC, "full", ROWS[rid]["bench"])
    plan, far, _ = _two_misses(rid, order, pairs)
    figures = {(k, t): {rid: v} for (_, k, t), v in plan.items()}
    riv = rivals.load()
    for cell in riv["rivals"]:
        _bench_full(rundir, cell, figures)
        _sizing(rundir, cell, {p: 4.0 for p in pairs})
    # the delivered cell's milestone line also gives its post-layout worst (same planted table)
    _bench_full(rundir, CELL, figures, "post")
    (rundir / CELL / "layout.json").write_text(json.dumps({"area_mm2": CASE["base"]["area_mm2"]}))
    where = f"{far[1]} {far[2]:+d}C"
    assert milestone.pre_worst(CELL, ROWS[rid], SPEC, rundir) == (where, pytest.approx(plan[far]))
    text = milestone.render(SPEC, riv, rundir)
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {rid} |"))
    want = f"{check.fmt(plan[far])} {ROWS[rid]['unit']} at {where} (MISS)"
    assert line.count(want) == len(riv["rivals"]), line


@pytest.mark.parametrize("order", ORDERS)
def test_milestone_hand_nf_bound_corner_both_orders(rundir, order):
    """milestone.hand names the corner-temperature of the largest hand NF bound."""
    pairs = speclib.corner_list(SPEC, "full", "smallsig")
    at = pairs[0] if order == "worst_first" else pairs[-1]
    bounds = {p: 4.0 + 0.01 * k for k, p in enumerate(pairs)}     # unequal, rising
    bounds[at] = 4.9
    _sizing(rundir, "lna_cs", bounds)
    got = milestone.hand("lna_cs", ROWS["nf_db"], rundir)
    assert got == f"LF bound >= 4.90 dB ({at[0]} {at[1]:+d}C)"


@pytest.mark.parametrize("order", ["best_first", "best_last"])
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_attempts_best_figure_both_orders(rid, order):
    """The one list's best attempt: the least figure of a max row, the greatest of a min row."""
    row = ROWS[rid]
    best = 5.6 if row["dir"] == "max" else 15.2
    others = [6.4, 7.0] if row["dir"] == "max" else [13.0, 14.1]
    figs = [best, *others] if order == "best_first" else [*others, best]
    rec = {"attempts": [{"figure": f} for f in figs]}
    assert attempts.best(rec, row) == best
