"""The delivered LNA meets every binding row of spec/lna.yaml on the figures CI's short form made:
both views (pre, and post on the RC view) at every corner-temperature each row's bench runs, the
area, and the Monte Carlo runs at mean -/+ 3 sigma on each row's failing side.

The edges are held on copies of the same figures in a run folder: one figure moved 0.01 past its
limit at ONE corner-temperature (post view), the rest left as measured, opens exactly that row
and names that corner-temperature as its worst; one Monte Carlo run's samples shifted so that its
mean -/+ 3 sigma sits 0.01 past the limit opens the row at that run. (Synthetic figure sets at
every edge: test_gate_edges.py.)
"""
import json
import shutil

import pytest

from zaslimlna import check, mc, rivals, spec as speclib
from conftest import built

FORM = "short"
STEP = 0.01
SPEC = speclib.load()
CELL = rivals.load()["delivered"]
BINDING = [r for r in SPEC["rows"] if not r["stretch"]]
PAIRS = [(r, k, t) for r in BINDING if r["bench"] != "layout"
         for k, t in speclib.corner_list(SPEC, FORM, r["bench"])]


def _open(res) -> dict:
    return {rid: (why, worst) for rid, _, why, worst in res["open_rows"]}


def _copy(rundir):
    """The short form's figures of the delivered cell, copied into a run folder."""
    built("layout.json", CELL)
    src = built("layout.json", CELL).parent
    dst = rundir / "build" / CELL
    for sub in (f"bench-{FORM}", f"mc-{FORM}"):
        shutil.copytree(src / sub, dst / sub, ignore=shutil.ignore_patterns("*.spice", "*.raw", "*.log"))
    shutil.copy(src / "layout.json", dst / "layout.json")
    if (src / "sizing.json").is_file():
        shutil.copy(src / "sizing.json", dst / "sizing.json")
    return rundir / "build"


@pytest.fixture(scope="module")
def measured():
    return check.evaluate(CELL, FORM, SPEC)


@pytest.mark.parametrize("row", BINDING, ids=lambda r: r["id"])
def test_row_met_everywhere_ci_measures_it(measured, row):
    assert not measured["missing"], measured["missing"][:4]
    got = _open(measured)
    assert row["id"] not in got, f"{CELL} {row['id']}: {got.get(row['id'])}"


def _past(row) -> float:
    lim = speclib.limit(row)
    return lim + STEP if row["dir"] == "max" else lim - STEP


@pytest.mark.parametrize("row,corner,temp", PAIRS,
                         ids=[f"{r['id']}-{k}{t}" for r, k, t in PAIRS])
def test_a_hair_past_at_one_corner_temperature_opens_the_row(rundir, row, corner, temp):
    build = _copy(rundir)
    path = build / CELL / f"bench-{FORM}" / "post" / f"{corner}.json"
    data = json.loads(path.read_text())
    data["temps"][str(temp)][row["id"]] = _past(row)
    path.write_text(json.dumps(data))
    got = _open(check.evaluate(CELL, FORM, SPEC, build))
    assert row["id"] in got
    where, value = got[row["id"]][1]
    assert where == f"{corner} {temp:+d}C post" and value == pytest.approx(_past(row))
    # the other binding rows keep what the measured figures gave them
    assert set(got) == {row["id"]} | set(_open(check.evaluate(CELL, FORM, SPEC))), got


def test_area_a_hair_past_opens_its_row(rundir):
    row = next(r for r in BINDING if r["bench"] == "layout")
    build = _copy(rundir)
    (build / CELL / "layout.json").write_text(json.dumps({row["id"]: _past(row)}))
    assert row["id"] in _open(check.evaluate(CELL, FORM, SPEC, build))


MC_RUNS = [(e, rid) for e in mc.plan(CELL, FORM, SPEC) for rid in mc.settings()["rows"]]


@pytest.mark.parametrize("entry,rid", MC_RUNS, ids=[f"{e['view']}-{e['key']}-{r}" for e, r in MC_RUNS])
def test_monte_carlo_a_hair_past_opens_the_row(rundir, entry, rid):
    row = next(r for r in SPEC["rows"] if r["id"] == rid)
    build = _copy(rundir)
    path = build / CELL / f"mc-{FORM}" / entry["view"] / f"{entry['key']}.json"
    data = json.loads(path.read_text())
    st = mc.stats(data["samples"][rid])
    k = mc.settings()["sigmas"]
    edge = st["mean"] + k * st["sigma"] if row["dir"] == "max" else st["mean"] - k * st["sigma"]
    shift = _past(row) - edge
    data["samples"][rid] = [v + shift for v in data["samples"][rid]]
    path.write_text(json.dumps(data))
    got = _open(check.evaluate(CELL, FORM, SPEC, build))
    assert rid in got
    assert got[rid][1][0].startswith(f"mc {entry['section']} {entry['temp']:+d}C {entry['view']}")
