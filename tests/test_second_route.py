"""Every reported figure against a second, independent route (zaslimlna/second_route.py), at the
second route's model section and temperature, pre and post (RC view), and the area.

Each pair agrees within its tolerance (benches/second_route.yaml). Each pair also has a case
where the second route is fed a wrong input: a copy of its run folder with ONE table edited (a
doubled output, a swapped band edge, a swapped sign, swapped tone powers), or a GDS copy one
edge longer; the analysis is run again on the copy and that figure, and only that one, must
disagree. And the comparison itself bites just past each tolerance, on either side.
"""
import json
import shutil

import gdstk
import numpy as np
import pytest

from zaslimlna import spec as speclib
from zaslimlna import band, second_route as sr
from zaslimlna.errors import FlowError
from zaslimlna.layout import layers
from conftest import LAID_OUT, CELL, built, built_json

FORM = "short"
S = sr.settings()
TOL = S["tolerance"]


def second(view: str) -> dict:
    return built_json(f"second-{FORM}/{view}.json")


def first(view: str) -> dict:
    built(f"bench-{FORM}/{view}/{S['corner']}.json")
    return sr.first_route(CELL, FORM, view, S)


def by_figure(rows: list[dict]) -> dict:
    return {r["figure"]: r for r in rows}


@pytest.mark.parametrize("view", sr.VIEWS)
def test_every_figure_agrees_with_its_second_route(view):
    rows = by_figure(sr.compare(first(view), second(view), TOL))
    bad = {k: r["why"] for k, r in rows.items() if not r["agree"]}
    assert not bad, f"{view}: second routes disagree: {bad}"
    assert set(rows) == {*sr.BAND_FIGURES, "iip3_dbm", "idd_ma"}


@pytest.mark.parametrize("view", sr.VIEWS)
def test_iip3_powers_are_below_compression_with_a_third_order_slope(view):
    ip = second(view)["iip3"]
    assert ip["pin_dbm"][1] - ip["pin_dbm"][0] == pytest.approx(10.0)
    assert abs(ip["im3_slope"] - 3.0) <= TOL["im3_slope"], ip
    # compression not started: the fundamental grows 1 dB per dB to within 1 %
    assert abs(ip["fund_slope"] - 1.0) <= 0.01, ip


@pytest.mark.parametrize("cell", LAID_OUT)
def test_area_agrees_with_klayouts_bounding_box(cell):
    lay = built_json("layout.json", cell)
    r = sr.compare_area(lay["area_mm2"], sr.area_mm2(built(f"{cell}.gds", cell), cell), TOL["area_rel"])
    assert r["agree"], r


def test_band_worst_follows_the_spec_rows():
    assert band.worst_of(speclib.load()) == {"s11_db": "max", "gain_db": "min", "nf_db": "max"}


# ---- wrong inputs: a copy of the run folder, one table edited, analysed again ----------------

def _copy_run(rundir, view: str):
    src = built(f"second-{FORM}/{view}/params.json").parent
    dst = rundir / view
    shutil.copytree(src, dst)
    return dst, json.loads((dst / "params.json").read_text())


def _edit_columns(path, edit):
    """Rewrite a wrdata table (header line, whitespace columns) with edit(columns dict)."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.array([ln.split() for ln in lines[1:] if ln.strip()], dtype=float)
    cols = {n: data[:, i].copy() for i, n in enumerate(names)}
    edit(cols)
    rows = np.column_stack([cols[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")


def _swap_files(a, b):
    tmp = a.with_suffix(".swap")
    a.rename(tmp)
    b.rename(a)
    tmp.rename(b)


def _double(name):
    def edit(c):
        c[name] *= 2
    return edit


def _reverse(name_re, name_im):
    def edit(c):   # the band's values read from the other edge: frequencies kept, values reversed
        c[name_re] = c[name_re][::-1].copy()
        c[name_im] = c[name_im][::-1].copy()
    return edit


def _negate(name):
    def edit(c):
        c[name] = -c[name]
    return edit


WRONG = {
    # figure: (what is fed wrong, how)
    "s11_db": ("S11 read from the other band edge", lambda d: _edit_columns(d / "sp.txt", _reverse("s11re", "s11im"))),
    "gain_db": ("output record doubled", lambda d: _edit_columns(d / "gain_tran.txt", _double("vo"))),
    "nf_db": ("source-to-output transfer doubled", lambda d: _edit_columns(d / "h.txt", lambda c: (_double("hre")(c), _double("him")(c)))),
    "iip3_dbm": ("the two tone powers' records swapped", lambda d: _swap_files(d / "iip3_0.txt", d / "iip3_1.txt")),
    "idd_ma": ("supply current with its sign swapped", lambda d: _edit_columns(d / "gain_tran.txt", _negate("idd"))),
}


@pytest.mark.parametrize("view", sr.VIEWS)
@pytest.mark.parametrize("figure", sorted(WRONG))
def test_second_route_fed_a_wrong_input_disagrees(rundir, view, figure):
    d, p = _copy_run(rundir, view)
    spec = speclib.load()
    good = by_figure(sr.compare(first(view), sr.analyse(d, p, band.worst_of(spec)), TOL))
    assert all(r["agree"] for r in good.values()), "the unedited copy must agree"
    what, edit = WRONG[figure]
    edit(d)
    rows = by_figure(sr.compare(first(view), sr.analyse(d, p, band.worst_of(spec)), TOL))
    assert not rows[figure]["agree"], f"{view}: {figure} fed {what} still agrees: {rows[figure]}"
    others = [k for k, r in rows.items() if k != figure and not r["agree"]]
    assert not others, f"{view}: {what} also upset {others}"


def test_area_of_a_gds_one_edge_longer_disagrees(rundir):
    gds = rundir / f"{CELL}.gds"
    shutil.copyfile(built(f"{CELL}.gds"), gds)
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == CELL)
    (x0, y0), (x1, y1) = top.bounding_box()
    # a met1 strip reaching 5 % of the width past the right edge: the bounding box grows 5 %
    lay, dt = layers.gds("met1")
    top.add(gdstk.rectangle((x1, y0), (x1 + 0.05 * (x1 - x0), y0 + 1.0), layer=lay, datatype=dt))
    lib.write_gds(str(gds))
    lay_mm2 = built_json("layout.json")["area_mm2"]
    assert sr.compare_area(lay_mm2, sr.area_mm2(built(f"{CELL}.gds"), CELL), TOL["area_rel"])["agree"]
    r = sr.compare_area(lay_mm2, sr.area_mm2(gds, CELL), TOL["area_rel"])
    assert not r["agree"] and r["second"] > r["first"], r


def test_area_of_a_missing_cell_is_an_error(rundir):
    with pytest.raises(FlowError, match="nocell"):
        sr.area_mm2(built(f"{CELL}.gds"), "nocell")


# ---- the comparison's own edges: at the tolerance agrees, just past it (either side) does not --

def _synthetic(gain_shift=0.0, s11_shift=0.0, nf_shift=0.0, iip3=(-3.0, -3.1), slope=3.0,
               idd=2.0):
    f = [0.3e9, 0.6e9, 0.9e9]
    vec = {"gain_db": [18.0, 17.0, 16.0], "s11_db": [-12.0, -15.0, -14.0], "nf_db": [4.0, 4.2, 4.5]}
    one = {"band": {"f_hz": f, **vec}, "gain_db": 16.0, "s11_db": -12.0, "nf_db": 4.5,
           "iip3_dbm": -3.0, "idd_ma": 2.0}
    shift = {"gain_db": gain_shift, "s11_db": s11_shift, "nf_db": nf_shift}
    two_band = {k: [v + shift[k] for v in vals] for k, vals in vec.items()}
    two = {"f_hz": f, "band": two_band,
           **{k: band.fold(np.array(v), w) for (k, v), w in
              zip(two_band.items(), ("min", "max", "max"))},
           "iip3": {"iip3_dbm": list(iip3), "im3_slope": slope}, "idd_ma": idd}
    return one, two


def _verdict(one, two) -> dict:
    return {k: r["agree"] for k, r in by_figure(sr.compare(one, two, TOL)).items()}


@pytest.mark.parametrize("figure", sr.BAND_FIGURES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_band_figure_tolerance_edge(figure, sign):
    t = TOL[figure]
    assert _verdict(*_synthetic(**{figure.replace("_db", "_shift"): sign * (t - 0.01)}))[figure]
    assert not _verdict(*_synthetic(**{figure.replace("_db", "_shift"): sign * (t + 0.01)}))[figure]


@pytest.mark.parametrize("sign", [+1, -1])
def test_iip3_tolerance_edges(sign):
    t, ts = TOL["iip3_dbm"], TOL["im3_slope"]
    assert _verdict(*_synthetic(iip3=(-3.0 + sign * (t - 0.01),) * 2))["iip3_dbm"]
    assert not _verdict(*_synthetic(iip3=(-3.0 + sign * (t + 0.01),) * 2))["iip3_dbm"]
    # the two extrapolations against each other
    assert not _verdict(*_synthetic(iip3=(-3.0, -3.0 + sign * (t + 0.01))))["iip3_dbm"]
    assert _verdict(*_synthetic(slope=3.0 + sign * (ts - 0.01)))["iip3_dbm"]
    assert not _verdict(*_synthetic(slope=3.0 + sign * (ts + 0.01)))["iip3_dbm"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_current_and_area_tolerance_edges(sign):
    r = TOL["idd_rel"]
    assert _verdict(*_synthetic(idd=2.0 * (1 + sign * (r - 0.001))))["idd_ma"]
    assert not _verdict(*_synthetic(idd=2.0 * (1 + sign * (r + 0.001))))["idd_ma"]
    a = TOL["area_rel"]
    assert sr.compare_area(0.018, 0.018 * (1 + sign * (a - 0.001)), a)["agree"]
    assert not sr.compare_area(0.018, 0.018 * (1 + sign * (a + 0.001)), a)["agree"]


def test_swapped_band_edge_with_the_same_worst_is_caught():
    one, two = _synthetic()
    two["band"]["s11_db"] = two["band"]["s11_db"][::-1]    # the worst (max) is unchanged
    assert not _verdict(one, two)["s11_db"]


def test_fold_refuses_an_unknown_worst():
    with pytest.raises(FlowError, match="min or max"):
        band.fold(np.array([1.0, 2.0]), "mean")
