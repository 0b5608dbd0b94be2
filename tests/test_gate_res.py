"""Gate-path resistance of the input devices by two routes (zaslimlna.signoff.gate_res): the RC
view's network with the distributed in-channel part, against squares on the GDS (gate_squares).

The built lna_fb agrees within 30% per device and style; the comparison bites just past 30%;
the squares route fed a doubled poly sheet resistance, or its metal at 100x, disagrees; a missing
layer or netlist is an error naming it; one synthetic poly finger gives the closed forms 1/3
(contacted at one end) and 1/12 (both ends) of its squares.
"""
import re
import shutil

import gdstk
import klayout.db as kdb
import pytest

from zaslimlna import spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.layout import layers
from zaslimlna.signoff import gate_res, magic_tech
from zaslimlna.signoff.gate_squares import CHANNEL, Geometry, gate_resistance, tech_values
from conftest import CELL, built, built_json

STYLES = speclib.rc_styles(speclib.load())
DEVICES = list(gate_res.gates_of(CELL))


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("dev", DEVICES)
def test_built_routes_agree_within_30_percent(dev, style):
    g = built_json("gate_res.json")
    assert g["pass"] is True
    row = g["devices"][dev]["styles"][style]
    a, b = row["rc_view"]["ohm"], row["squares"]["ohm"]
    assert a > 0 and b > 0
    assert row["pass"] and max(a, b) <= 1.30 * min(a, b), (a, b)
    # both routes count the same fingers and end on the same plate
    assert row["rc_view"]["fingers"] == g["devices"][dev]["geometry"]["fingers"] > 1
    assert row["rc_view"]["plate_um2"] == pytest.approx(g["devices"][dev]["geometry"]["plate_um2"], rel=0.01)
    # the solve's channel part is the analytic one: rs W / (3 L N)
    assert row["squares"]["ohm_by_layer"][CHANNEL] == pytest.approx(row["rc_view"]["in_channel_ohm"], rel=0.02)


def test_comparison_bites_just_past_30_percent():
    b = 10.0
    for a, ok in ((12.99, True), (13.01, False), (b / 1.299, True), (b / 1.301, False), (b, True)):
        assert gate_res.compare(a, b)["pass"] is ok, a
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(FlowError, match="not positive"):
            gate_res.compare(bad, b)


@pytest.mark.parametrize("dev", DEVICES)
def test_built_paths_inside_the_sizing_budget(dev):
    g = built_json("gate_res.json")
    budget = gate_res.budgets_of(built("sizing.json"), CELL)[dev]
    for style, row in g["devices"][dev]["styles"].items():
        worst = max(row["rc_view"]["ohm"], row["squares"]["ohm"])
        assert row["budget_ohm"] == budget and row["within_budget"], (style, worst, budget)
        assert worst <= budget


def test_budget_bites_on_either_route_just_past_it():
    budget = 3.0
    for a, b, ok in ((3.0, 2.0, True), (2.0, 3.0, True), (3.01, 2.0, False), (2.0, 3.01, False),
                     (2.99, 2.99, True)):
        assert gate_res.within_budget(a, b, budget)["within_budget"] is ok, (a, b)


@pytest.mark.parametrize("record, words", [
    (None, "cannot read the sizing record"),
    ("{not json", "cannot read the sizing record"),
    ("{}", "no `r_gate_budget_ohm`"),
    ('{"r_gate_budget_ohm": {"MN": 3.0}}', "r_gate_budget_ohm.MP is None"),
    ('{"r_gate_budget_ohm": {"MN": 0, "MP": 3.0}}', "r_gate_budget_ohm.MN is 0"),
    ('{"r_gate_budget_ohm": {"MN": "3", "MP": 3.0}}', "r_gate_budget_ohm.MN is '3'"),
])
def test_missing_or_garbled_budget_is_an_error_naming_the_file(rundir, record, words):
    path = rundir / "sizing.json"
    if record is not None:
        path.write_text(record)
    with pytest.raises(FlowError, match=re.escape(f"{path}") + ".*" + re.escape(words)):
        gate_res.budgets_of(path, CELL)


def _scaled_tech(rundir, magic_types: set[str], factor: float, name: str):
    """Deliberate test fault: a copy of the kit's tech file with these types' `resist` scaled."""
    out, hits = [], 0
    for line in magic_tech.tech_file().read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) >= 3 and words[0] == "resist":
            types = set(words[1].split("/")[0].strip("()").split(","))
            if types & magic_types:
                line = re.sub(rf"\b{words[2]}\b", f"{float(words[2]) * factor:g}", line, count=1)
                hits += 1
        out.append(line)
    assert hits >= len(magic_types), f"{name}: only {hits} resist lines scaled"
    path = rundir / f"{name}.tech"
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.fixture(scope="module")
def geometries(pdk):
    gates = gate_res.gates_of(CELL)
    return {dev: Geometry(built(f"{CELL}.gds"), CELL, g["net"], g["device"]) for dev, g in gates.items()}


# The metal of lna_fb's gate paths is fed straight down from the plates' islands (a few
# hundredths of an ohm of ~1.5): doubled, it moves route B by ~1%, which no comparison of two
# routes can see; fed 100x, a route that counted no metal would still agree, so it must not.
@pytest.mark.parametrize("what, types, scaled, factor", [
    ("poly", {"allpolynonres"}, ("poly",), 2.0),
    ("metal", {"allli", "allm1", "allm2", "allm3", "allm4"}, ("li", "met1", "met2", "met3", "met4"), 100.0),
])
def test_scaled_sheet_resistance_disagrees(geometries, rundir, monkeypatch, what, types, scaled,
                                           factor):
    g = built_json("gate_res.json")
    tech = _scaled_tech(rundir, types, factor, what)
    kit_sheets = {style: tech_values(magic_tech.variant(style))[0] for style in STYLES}
    monkeypatch.setattr(magic_tech, "tech_file", lambda: tech)   # the copy in the kit's place
    for style in STYLES:
        variant = magic_tech.variant(style)
        sheet, contact = tech_values(variant)
        kit_sheet = kit_sheets[style]
        for layer in scaled:
            assert sheet[layer] == pytest.approx(factor * kit_sheet[layer])
        for dev, geo in geometries.items():
            a = g["devices"][dev]["styles"][style]["rc_view"]["ohm"]
            b = geo.solve(sheet, contact)["ohm"]
            assert not gate_res.compare(a, b)["pass"], f"{dev} [{style}] {what} x{factor:g}: A {a} B {b}"


def test_missing_layer_is_an_error_naming_it(pdk, rundir):
    layout = kdb.Layout()
    layout.read(str(built(f"{CELL}.gds")))
    layout.clear_layer(layout.find_layer(*layers.gds("via2")))
    gds = rundir / "no_via2.gds"
    layout.write(str(gds))
    with pytest.raises(FlowError, match=r"no_via2\.gds:lna_fb: no via2 \(69/44\) shapes"):
        Geometry(gds, CELL, "GN", "nfet")


@pytest.mark.parametrize("which", ["rcx", "rcx_full"])
def test_missing_netlist_is_an_error_naming_it(pdk, rundir, which):
    src = built(f"ext/nom/{CELL}.rcx.spice").parent
    dst = rundir / "ext" / "nom"
    dst.mkdir(parents=True)
    for other in ("rcx", "rcx_full"):
        if other != which:
            shutil.copy(src / f"{CELL}.{other}.spice", dst)
    with pytest.raises(FlowError, match=rf"nom/{CELL}\.{which}\.spice: no such netlist"):
        gate_res.build(built(f"{CELL}.gds"), CELL, rundir / "ext", ["nom"],
                       gate_res.budgets_of(built("sizing.json"), CELL))


# -- one synthetic poly finger, fed at one end or at both -----------------------------------------
L = 0.35           # channel length = poly width, um
HEAD = 1.2         # poly head beyond the diffusion, with the contact stack on it


def _rect(cell, layer, x0, y0, x1, y1):
    lay, dt = layers.gds(layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def _head(cell, y_end, sign):
    """Poly head past the finger's end (sign +1 above, -1 below), every cut of the path on it,
    met4 over to the plate; mirror images of each other about the finger's middle."""
    y0, y1 = sorted((y_end, y_end + sign * HEAD))
    for layer in ("poly", "li", "met1", "met2", "met3"):
        _rect(cell, layer, -0.6, y0, 0.95, y1)
    _rect(cell, "met4", -0.6, y0, 3.0, y1)
    for cut, size in (("licon", 0.17), ("mcon", 0.17), ("via", 0.15), ("via2", 0.2), ("via3", 0.2)):
        for x in (-0.3, 0.5):
            for off in (0.3, 0.75):
                ya = y_end + sign * off
                _rect(cell, cut, x, min(ya, ya + sign * size), x + size, max(ya, ya + sign * size))


def finger(rundir, w, ends, name):
    cell = gdstk.Cell("top")
    _rect(cell, "diff", -0.5, 0.0, 0.85, w)
    _rect(cell, "nsdm", -0.625, -0.125, 0.975, w + 0.125)
    _rect(cell, "poly", 0.0, -0.13 if ends == 1 else 0.0, L, w)
    _head(cell, w, +1)
    if ends == 2:
        _head(cell, 0.0, -1)
    _rect(cell, "met4", 3.0, -HEAD, 6.0, w + HEAD)   # the MiM top plate
    _rect(cell, "capm", 3.0, -HEAD, 6.0, w + HEAD)
    lay, tt = layers.gds("met1.label")
    cell.add(gdstk.Label("G", (0.2, w + HEAD / 2), layer=lay, texttype=tt))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = rundir / f"{name}.gds"
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("ends, factor", [(1, 3.0), (2, 12.0)])
def test_one_finger_closed_form(pdk, rundir, ends, factor):
    """The head, cuts and metal are the same whatever the finger's width: the difference of two
    widths is the finger's own, rs * dW / L / 3 fed at one end, / 12 at both."""
    rs = tech_values("")[0]["poly"]
    r = {w: gate_resistance(finger(rundir, w, ends, f"w{w:g}"), "top", "G", "nfet")
         for w in (7.0, 14.0)}
    assert all(x["fingers"] == 1 and x["cuts"]["licon_poly"] == 4 * ends for x in r.values())
    assert r[14.0]["ohm"] - r[7.0]["ohm"] == pytest.approx(rs * 7.0 / L / factor, rel=0.01)
    for w, x in r.items():
        assert x["ohm_by_layer"][CHANNEL] == pytest.approx(rs * w / L / factor, rel=0.01)
        assert sum(x["ohm_by_layer"].values()) == pytest.approx(x["ohm"], rel=1e-3)


def test_no_plate_on_the_net_is_an_error(pdk, rundir):
    path = finger(rundir, 7.0, 1, "noplate")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    # the plate moved off the net: met4 cut between the head and the plate
    top.shapes(layout.find_layer(*layers.gds("met4"))).clear()
    top.shapes(layout.layer(*layers.gds("met4"))).insert(kdb.DBox(-0.6, 7.0, 2.0, 7.0 + HEAD))
    top.shapes(layout.layer(*layers.gds("met4"))).insert(kdb.DBox(3.0, -HEAD, 6.0, 7.0 + HEAD))
    layout.write(str(path))
    with pytest.raises(FlowError, match="net `G` reaches no MiM top plate"):
        gate_resistance(path, "top", "G", "nfet")
