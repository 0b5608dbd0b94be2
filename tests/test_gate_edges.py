"""Every binding row of spec/lna.yaml bites at its edge, on either side (min and max rows alike).

A figure set that meets every row (tests/cases/gate_edges.yaml) is written as the benches write
it (build/<cell>/bench-short/<view>/<corner>.json, layout.json) into a run folder, and the real
check (zaslimlna.check: evaluate, the printed open-rows list, the exit of `main --release`) judges
it. Each case moves ONE figure: to its limit it
passes; `step` past it on the failing side it is a MISS and the open-rows list names the row. A
NaN, a missing corner-temperature, a missing view and a missing layout figure each fail.
(The sign-off gates' edges are in test_gate_edges_signoff.py.)
"""
import json
import math

import pytest

from zaslimlna import check, mc, spec as speclib, yamlio
from conftest import CASES, CELL

FORM = "short"
CASE = yamlio.load_file(CASES / "gate_edges.yaml", "gate-edge cases")
STEP = CASE["step"]
SPEC = speclib.load()
BINDING = [r for r in SPEC["rows"] if not r["stretch"]]


def _where(spec: dict, row: dict) -> tuple[str, int]:
    """The corner-temperature a case moves: the last its bench runs in the form."""
    return speclib.corner_list(spec, FORM, row["bench"])[-1]


def write_build(build, spec: dict, edit=None, cell: str = CELL, views=check.VIEWS,
                layout: bool = True) -> None:
    """The base figures at every corner-temperature and view of the form; edit(view, corner,
    temp, figures) may change one place."""
    pairs = speclib.all_pairs(spec, FORM)
    for view in views:
        for corner in dict.fromkeys(k for k, _ in pairs):
            temps = {}
            for k, t in pairs:
                if k != corner:
                    continue
                fig = {r: v for r, v in CASE["base"].items() if r != "area_mm2"}
                if edit:
                    edit(view, corner, t, fig)
                temps[str(t)] = fig
            path = build / cell / f"bench-{FORM}" / view / f"{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"cell": cell, "view": view, "corner": corner, "temps": temps}))
    if layout:
        fig = {"area_mm2": CASE["base"]["area_mm2"]}
        if edit:
            edit("layout", None, None, fig)
        (build / cell / "layout.json").write_text(json.dumps(fig))
        write_mc(build, spec, cell)


MC_PATTERN = [-1.0, 1.0] * 4          # 8 samples, mean 0, spread +/-1 around the base


def write_mc(build, spec: dict, cell: str = CELL, samples: dict | None = None) -> None:
    """The Monte Carlo runs of the form's plan, every sample near the base figures (a laid-out
    cell is held at them too); `samples` replaces a figure's samples in every run."""
    n = mc.settings()["runs"][FORM]
    for e in mc.plan(cell, FORM, spec):
        base = {k: [CASE["base"][k] + 0.01 * z for z in (MC_PATTERN * n)[:n]]
                for k in mc.settings()["rows"]}
        base.update(samples or {})
        path = build / cell / f"mc-{FORM}" / e["view"] / f"{e['key']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "view": e["view"], "samples": base}))


def _judge(build, spec, release=True) -> tuple[dict, int, str]:
    res = check.evaluate(CELL, FORM, spec, build)
    text = check.report(res, CELL, FORM)
    argv = ["--cell", CELL, "--form", FORM, "--build", str(build)] + (["--release"] if release else [])
    return res, _main_with_spec(spec, argv), text


def _main_with_spec(spec, argv) -> int:
    """check.main loads spec/lna.yaml itself: hand it this case's table instead."""
    real = speclib.load
    speclib.load = lambda *a, **k: spec
    try:
        return check.main(argv)
    finally:
        speclib.load = real


def _open(res) -> dict:
    return {rid: (why, worst) for rid, _, why, worst in res["open_rows"]}


def _past(row, limit: float) -> float:
    return limit + STEP if row["dir"] == "max" else limit - STEP


def _mover(row, spec, value, view):
    corner, temp = _where(spec, row) if row["bench"] != "layout" else (None, None)

    def edit(v, k, t, fig):
        if row["bench"] == "layout":
            if v == "layout":
                fig[row["id"]] = value
        elif (v, k, t) == (view, corner, temp):
            fig[row["id"]] = value
    return edit


def test_base_meets_every_row(rundir):
    write_build(rundir, SPEC)
    res, code, _ = _judge(rundir, SPEC)
    assert not res["open_rows"] and not res["missing"] and not res["nans"], res["open_rows"]
    assert code == 0


VIEW_CASES = [(r, v) for r in BINDING for v in (("layout",) if r["bench"] == "layout" else check.VIEWS)]


@pytest.mark.parametrize("row, view", VIEW_CASES, ids=[f"{r['id']}-{v}" for r, v in VIEW_CASES])
def test_at_the_limit_passes_and_a_hair_past_it_misses(rundir, row, view):
    lim = speclib.limit(row)
    write_build(rundir / "at", SPEC, _mover(row, SPEC, float(lim), view))
    res, code, _ = _judge(rundir / "at", SPEC)
    assert row["id"] not in _open(res) and code == 0, f"{row['id']} = {lim} (its limit) is open"
    write_build(rundir / "past", SPEC, _mover(row, SPEC, _past(row, lim), view))
    res, code, text = _judge(rundir / "past", SPEC)
    opened = _open(res)
    assert set(opened) == {row["id"]}, f"{row['id']} {STEP} past its limit: open rows {opened}"
    why, worst = opened[row["id"]]
    assert why == "MISS"
    assert worst[1] == pytest.approx(_past(row, lim))
    if row["bench"] != "layout":
        corner, temp = _where(SPEC, row)
        assert worst[0] == f"{corner} {temp:+d}C {view}", worst
    assert f"  - {row['id']}: " in text.split("Open rows")[1]      # the list CI prints
    assert code == 1                                                # after the first release


def test_nan_fails_even_before_release(rundir):
    row = next(r for r in BINDING if r["id"] == "nf_db")
    write_build(rundir, SPEC, _mover(row, SPEC, float("nan"), "post"))
    res, code, text = _judge(rundir, SPEC, release=False)
    assert res["nans"] == ["nf_db"] and code == 1
    assert "nan" in _open(res)["nf_db"][0]


def test_missing_corner_temperature_fails(rundir):
    write_build(rundir, SPEC)
    corner, temp = speclib.corner_list(SPEC, FORM, "smallsig")[0]
    path = rundir / CELL / f"bench-{FORM}" / "pre" / f"{corner}.json"
    data = json.loads(path.read_text())
    del data["temps"][str(temp)]
    path.write_text(json.dumps(data))
    res, code, _ = _judge(rundir, SPEC, release=False)
    assert code == 1 and any(f"{corner} {temp} C" in m for m in res["missing"]), res["missing"]
    assert all("unmeasured" in why for why, _ in _open(res).values())
    assert {r["id"] for r in BINDING if r["bench"] == "smallsig"} <= set(_open(res))


def test_missing_view_fails(rundir):
    write_build(rundir, SPEC)
    corner = SPEC["conditions"]["corners"][-1]
    (rundir / CELL / f"bench-{FORM}" / "post" / f"{corner}.json").unlink()
    res, code, _ = _judge(rundir, SPEC, release=False)
    assert code == 1 and any(f"post/{corner}.json" in m for m in res["missing"]), res["missing"]


def test_missing_layout_figure_fails(rundir):
    write_build(rundir, SPEC)
    (rundir / CELL / "layout.json").unlink()
    res, code, _ = _judge(rundir, SPEC, release=False)
    assert code == 1 and "area_mm2" in _open(res)
    assert "unmeasured" in _open(res)["area_mm2"][0]


def test_worst_over_corners_takes_the_failing_side(rundir):
    """Two corner-temperatures miss by different amounts: the list names the farther one."""
    for rid in ("nf_db", "gain_db"):
        row = next(r for r in BINDING if r["id"] == rid)
        lim = speclib.limit(row)
        (k1, t1), (k2, t2) = speclib.corner_list(SPEC, FORM, "smallsig")[:2]
        far = _past(row, lim) + (0.5 if row["dir"] == "max" else -0.5)

        def edit(v, k, t, fig):
            if v == "pre" and (k, t) == (k1, t1):
                fig[rid] = _past(row, lim)
            if v == "post" and (k, t) == (k2, t2):
                fig[rid] = far
        write_build(rundir / rid, SPEC, edit)
        res, _, _ = _judge(rundir / rid, SPEC, release=False)
        where, value = _open(res)[rid][1]
        assert value == pytest.approx(far) and where == f"{k2} {t2:+d}C post", (where, value)
        assert not math.isnan(value)


def test_case_figures_cover_every_row():
    assert {r["id"] for r in SPEC["rows"]} <= set(CASE["base"])


# ---- a rival's misses are findings with their stated cause, never open rows ------------------

RIVAL = "lna_cs"


def _rival_build(rundir, causes: dict):
    row = next(r for r in BINDING if r["id"] == "nf_db")
    write_build(rundir, SPEC, _mover(row, SPEC, _past(row, speclib.limit(row)), "pre"),
                cell=RIVAL, views=("pre",), layout=False)
    (rundir / RIVAL / "sizing.json").write_text(json.dumps({"causes": causes}))
    res = check.evaluate(RIVAL, FORM, SPEC, rundir)
    code = _main_with_spec(SPEC, ["--cell", RIVAL, "--form", FORM, "--build", str(rundir),
                                  "--release"])
    return res, code, check.report(res, RIVAL, FORM)


def test_rival_miss_with_a_stated_cause_is_a_finding_not_an_open_row(rundir):
    res, code, text = _rival_build(rundir, {"nf_db": "the bound is above the limit (a test)"})
    assert res["open_rows"] == [] and not res["delivered"]
    found = {f[0]: f for f in res["findings"]}
    assert set(found) == {"nf_db", "area_mm2"}, found          # area: not laid out
    assert found["nf_db"][2] == "MISS" and found["nf_db"][4].startswith("the bound")
    assert check.NOT_LAID_OUT in found["area_mm2"][4]
    assert "Findings of the rival lna_cs (2)" in text and "Open rows" not in text
    assert code == 0                      # findings never fail the check, even --release
    assert not (rundir / RIVAL / "open_rows.json").exists()


def test_rival_miss_without_a_cause_fails(rundir):
    res, code, text = _rival_build(rundir, {})
    assert res["uncaused"] == ["nf_db"] and code == 1
    assert "NONE STATED" in text


# ---- the Monte Carlo runs: mean + 3 sigma past a max limit opens the row, named with its side --

def test_monte_carlo_past_the_limit_opens_the_row_with_its_side(rundir):
    write_build(rundir, SPEC)
    n = mc.settings()["runs"][FORM]
    lim = speclib.limit(next(r for r in BINDING if r["id"] == "nf_db"))
    sigma = 0.1
    # samples with mean + 3 sigma = lim + 0.01, all of them under the limit themselves
    z = [(-1.0) ** k for k in range(n)]
    scale = sigma / (sum(x * x for x in z) / (n - 1)) ** 0.5
    mean = lim + 0.01 - 3 * sigma
    write_mc(rundir, SPEC, samples={"nf_db": [mean + scale * x for x in z]})
    res, code, text = _judge(rundir, SPEC)
    why, worst = _open(res)["nf_db"]
    assert why == "MISS" and worst[0].startswith("mc ") and "(mean + 3 sigma)" in worst[0], worst
    assert worst[1] == pytest.approx(lim + 0.01) and code == 1
    assert max(mean + scale * x for x in z) < lim          # no single sample misses


def test_monte_carlo_run_missing_or_short_fails(rundir):
    write_build(rundir, SPEC)
    e = mc.plan(CELL, FORM, SPEC)[0]
    path = rundir / CELL / f"mc-{FORM}" / e["view"] / f"{e['key']}.json"
    data = json.loads(path.read_text())
    data["samples"]["gain_db"] = data["samples"]["gain_db"][:-1]
    path.write_text(json.dumps(data))
    res, code, _ = _judge(rundir, SPEC, release=False)
    assert code == 1 and any("gain_db" in b and "samples" in b for b in res["mc_bad"]), res["mc_bad"]
    path.unlink()
    res, code, _ = _judge(rundir, SPEC, release=False)
    assert code == 1 and any(e["key"] in m for m in res["missing"]), res["missing"]
