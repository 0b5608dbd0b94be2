"""The MiM plate correction (signoff/mim_plates.py, signoff/stacked_tech.py): the extraction that
the post views come from no longer adds met4-over-met3 capacitance between a MiM's own plates.
Its two routes agree within 10% per net pair at every RC-corner style; a MiM one grid step larger
moves both by the area it adds; the comparison bites just past 10% on either side; a tech file
without the plate capacitance or the planeorder lines fails loudly, never a zero correction."""
import json

import gdstk
import pytest

from zaslimlna import cellparams, spec as speclib
from zaslimlna.errors import FlowError
from zaslimlna.layout import lna_fb as lna_fb_layout
from zaslimlna.signoff import extract, magic_tech, mim_plates, stacked_tech
from conftest import LAID_OUT, built, built_json

STYLES = speclib.rc_styles(speclib.load())
GRID = 0.005


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("cell", LAID_OUT)
def test_two_routes_agree_on_every_mim(cell, style):
    pl = built_json(f"ext/{style}/{cell}.plates.json", cell)
    devices = pl["devices"]
    assert pl["agree"] and not pl["problems"], pl["problems"]
    assert len(pl["pairs"]) == len({tuple(sorted((d["top"], d["bottom"]))) for d in devices})
    for k, v in pl["pairs"].items():
        assert v["geometry_f"] > 0 and abs(v["magic_f"] - v["geometry_f"]) <= 0.10 * v["geometry_f"], (k, v)
    # the plate capacitance is the tech file's for the style, read, not typed
    assert pl["plate_f_per_um2"] == magic_tech.overlap_cap(magic_tech.variant(style), *mim_plates.PLATE_OVERLAP)


@pytest.mark.parametrize("cell", LAID_OUT)
def test_post_views_come_from_the_stacked_tech_file(cell):
    for style in STYLES:
        dev = built_json(f"ext/{style}/{cell}.devices.json", cell)
        assert dev["tech"] == str(stacked_tech.OUT)


@pytest.mark.parametrize("magic, agree", [(1.0999, True), (0.9001, True), (1.101, False), (0.899, False)])
def test_comparison_bites_just_past_ten_percent_each_side(magic, agree):
    geom = {("GN", "IN"): {"f": 1e-12, "area_um2": 11.9}}
    res = mim_plates.compare({("GN", "IN"): magic * 1e-12}, geom)
    assert res["agree"] is agree, res


def test_other_pair_moved_by_the_stacking_fails():
    geom = {("GN", "IN"): {"f": 1e-12, "area_um2": 11.9}}
    res = mim_plates.compare({("GN", "IN"): 1e-12, ("OUT", "VSS"): 3e-15}, geom)
    assert not res["agree"] and "OUT|VSS" in res["problems"][0]


def _write_gds(block, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(block.cell)
    lib.write_gds(str(path))
    return path


def test_mim_one_grid_step_larger_moves_both_routes_by_its_area(pdk, rundir):
    cell = "lna_fb"
    params = cellparams.load(cell)
    cin = params["devices"]["cin"]
    schem = built(f"{cell}.spice", cell)
    res = {}
    for name, dw in (("base", 0.0), ("wider", GRID)):
        p = json.loads(json.dumps(params))
        p["devices"]["cin"]["w"] = round(cin["w"] + dw, 3)
        gds = _write_gds(lna_fb_layout.build(p), rundir / f"{name}.gds")
        extract.extract(gds, cell, schem, rundir / name, "nom")
        res[name] = mim_plates.run(gds, cell, rundir / name / "nom", "nom")
        assert res[name]["agree"], res[name]["problems"]
    plate = res["base"]["plate_f_per_um2"]
    # CIN's pair: the largest plate on IN (CP and CF share the IN plate)
    key = max((k for k in res["base"]["pairs"] if "IN" in k.split("|")),
              key=lambda k: res["base"]["pairs"][k]["area_um2"])
    d_area = GRID * cin["l"]                       # the top plate grows with capm: w + 5 nm
    for route in ("magic_f", "geometry_f"):
        moved = res["wider"]["pairs"][key][route] - res["base"]["pairs"][key][route]
        assert moved == pytest.approx(d_area * plate, rel=0.10), (route, moved, d_area * plate)


def test_tech_without_the_plate_capacitance_fails_loudly(rundir, monkeypatch):
    text = magic_tech.tech_file().read_text()
    cut = "\n".join(ln for ln in text.splitlines()
                    if not ln.split()[:5] == ["defaultoverlap", *mim_plates.PLATE_OVERLAP])
    tech = rundir / "no_plate.tech"
    tech.write_text(cut)
    monkeypatch.setattr(magic_tech, "tech_file", lambda: tech)   # the copy in the kit's place
    with pytest.raises(FlowError, match="no `defaultoverlap allm4 metal4 allm3 metal3` line"):
        magic_tech.overlap_cap("", *mim_plates.PLATE_OVERLAP)


def test_tech_without_planeorder_lines_fails_loudly(rundir, monkeypatch):
    text = magic_tech.tech_file().read_text()
    cut = "\n".join(ln for ln in text.splitlines() if not ln.split()[:2] == ["planeorder", "cap1"])
    kit = rundir / "no_cap1.tech"
    kit.write_text(cut)
    monkeypatch.setattr(magic_tech, "tech_file", lambda: kit)   # the copy in the kit's place
    with pytest.raises(FlowError, match=r"no `planeorder` line for \['cap1'\]"):
        stacked_tech.ensure(rundir / "out.tech")
    kit.write_text(text.replace("planeorder metal3 \t6", "planeorder metal3 \tsix"))
    with pytest.raises(FlowError, match="is not a number"):
        stacked_tech.ensure(rundir / "out.tech")


def test_stacked_tech_moves_only_the_mim_planes(rundir):
    kit = magic_tech.tech_file().read_text().splitlines()
    out = stacked_tech.ensure(out=rundir / "s.tech").read_text().splitlines()
    changed = [(a, b) for a, b in zip(kit, out) if a != b]
    assert len(kit) == len(out)
    assert changed and all(a.split()[0] == b.split()[0] == "planeorder" for a, b in changed)
    order = {b.split()[1]: int(b.split()[2]) for b in out if b.split()[:1] == ["planeorder"]}
    assert order["metal3"] < order["cap1"] < order["metal4"] < order["cap2"] < order["metal5"]
