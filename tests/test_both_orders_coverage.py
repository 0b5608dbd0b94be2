"""The worst pair of the full form (corner_coverage.py) and the skewed sections' worst (skewed.py),
fed in both orders.

corner_coverage.worst_pairs decides CI's two-tone pairs (corner_coverage.missed) and the Monte
Carlo's plan: for every binding row measured per corner, the worst is planted once at the first
corner-temperature of the report's table (pre view) and once at the last (post RC view), with a
nearer value at the other end. skewed.table gives, per figure and view, the worst over the skewed
sections x temperatures and over the binding pairs: planted at the first section's first
temperature, then at the last section's last, for a `dir: max` and a `dir: min` row.
"""
import json

import pytest

from zaslimlna import check, corner_coverage, signoff_report, skewed, spec as speclib
from both_orders import BASE, ORDERS, ends, report_text

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}
BINDING = [r["id"] for r in SPEC["rows"]
           if r["bench"] in ("smallsig", "two_tone") and not r["stretch"]]


def _toward_miss(rid: str, by: float) -> float:
    """BASE moved `by` toward the row's failing side."""
    return BASE[rid] + by if ROWS[rid]["dir"] == "max" else BASE[rid] - by


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", BINDING)
def test_corner_coverage_worst_pair_both_orders(rid, order):
    full = speclib.corner_list(SPEC, "full")
    first, last = (*full[0], "pre"), (*full[-1], "post")
    far, near = ends([first, last], order)
    text = report_text(SPEC, {far: {rid: _toward_miss(rid, 3.0)}, near: {rid: _toward_miss(rid, 1.0)}})
    assert corner_coverage.worst_pairs(text, SPEC)[rid] == (far[0], far[1], _toward_miss(rid, 3.0))
    # CI's short form: the gap names the far pair when its bench does not run it there
    gaps = [g for g in corner_coverage.missed(text, SPEC) if g.startswith(f"{rid}:")]
    short = speclib.corner_list(SPEC, "short", ROWS[rid]["bench"])
    if (far[0], far[1]) in short:
        assert gaps == []
    else:
        assert len(gaps) == 1 and f"worst at {far[0]} {far[1]:+d} C" in gaps[0], gaps


# ---- the skewed sections -----------------------------------------------------------------------

def _write(bench_dir, view: str, section: str, temps: list, planted: dict) -> None:
    figs = {str(t): {**BASE, **planted.get((view, section, t), {})} for t in temps}
    path = bench_dir / view / f"{section}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": section, "view": view, "form": "full", "temps": figs}))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rid", ["nf_db", "gain_db"])
def test_skewed_sections_worst_both_orders(tmp_path, rid, order):
    """skewed.table (worst_of, binding_worst), as check.py and the sign-off report print it."""
    temps = SPEC["conditions"]["temps_c"]
    sections = speclib.skewed_sections(SPEC, "full")
    binding = speclib.corner_list(SPEC, "full", ROWS[rid]["bench"])
    far_v, near_v = _toward_miss(rid, 3.0), _toward_miss(rid, 1.0)
    planted = {}
    for view in ("pre", "post"):       # the skewed sections: both views, the same ends
        far, near = ends([(sections[0], temps[0]), (sections[-1], temps[-1])], order)
        planted[(view, *far)] = {rid: far_v}
        planted[(view, *near)] = {rid: near_v}
    bfar, bnear = ends([("pre", *binding[0]), ("post", *binding[-1])], order)
    planted[bfar] = {rid: far_v - (1.0 if ROWS[rid]["dir"] == "max" else -1.0)}
    planted[bnear] = {rid: near_v}
    for view in ("pre", "post"):
        for section in sections:
            _write(tmp_path, view, section, temps, planted)
        for corner in SPEC["conditions"]["corners"]:
            _write(tmp_path, view, corner, [t for k, t in binding if k == corner], planted)
    res = skewed.table(tmp_path, SPEC, "full")
    row, bind, views = next(r for r in res["rows"] if r[0]["id"] == rid)
    at = skewed.where(*far)
    assert views == {"pre": (far_v, at), "post": (far_v, at)}
    bwhere = f"{skewed.where(bfar[1], bfar[2])} {bfar[0]}"
    assert bind == (planted[bfar][rid], bwhere)
    # printed as information by the check, and in the report's table of their own
    line = next(ln for ln in check.skewed_report(res, "full") if ln.strip().startswith(rid))
    assert f"{check.fmt(far_v)} ({at})" in line and f"({bwhere})" in line
    line = next(ln for ln in signoff_report.skewed_section(tmp_path, SPEC, "full")
                if ln.startswith(f"| {rid} |"))
    assert line.endswith(f"| {far_v:.2f} ({at}) | {far_v:.2f} ({at}) |"), line
