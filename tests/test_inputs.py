"""Bad input gets a clear error naming the file and what is wrong; nothing computed is lost."""
import subprocess
import sys

import pytest

from zaslimlna import ROOT, cellparams, netlist, spec
from zaslimlna.errors import FlowError
from conftest import CASES, env_without_kit


def test_spec_has_every_row_of_the_specification():
    data = spec.load()
    ids = [r["id"] for r in data["rows"]]
    assert set(spec.SPECIFIED_ROWS) <= set(ids)
    binding = {r["id"] for r in data["rows"] if not r["stretch"]}
    assert binding == {"nf_db", "s11_db", "gain_db", "idd_ma", "iip3_dbm", "area_mm2"}
    specified = {"nf_db": 5.5, "s11_db": -10, "gain_db": 14, "idd_ma": 3, "iip3_dbm": -10,
             "area_mm2": 0.02, "f3db_hi_ghz": 1.2}
    for r in data["rows"]:
        if r["id"] in specified:
            assert r["limit"] == specified[r["id"]], r["id"]


def test_spec_missing_row_names_file_and_row():
    path = CASES / "spec_missing_gain_row.yaml"
    with pytest.raises(FlowError, match=r"spec_missing_gain_row.yaml.*gain_db"):
        spec.load(path)


def test_spec_revised_field_is_refused_naming_file_and_row():
    with pytest.raises(FlowError, match=r"spec_revised_field.yaml: row nf_db: a `revised` field"):
        spec.load(CASES / "spec_revised_field.yaml")


def test_template_missing_parameter_names_file_and_keeps_old_netlist(rundir):
    out = rundir / "lna_fb.spice"
    out.write_text("* an earlier good netlist\n")
    params = cellparams.load("lna_fb")
    tpl = CASES / "lna_fb_missing_param.spice.j2"
    with pytest.raises(FlowError, match=r"lna_fb_missing_param.spice.j2.*fingers"):
        netlist.render_template(tpl, params)
    # the writer renders before it touches the file: the earlier netlist survives a bad template
    with pytest.raises(FlowError):
        netlist.write("no_such_cell", out, params)
    assert out.read_text() == "* an earlier good netlist\n"


@pytest.mark.parametrize("module", [
    ["zaslimlna.kitcheck"],
    ["zaslimlna.bench", "--cell", "lna_fb", "--netlist", "build/lna_fb/lna_fb.spice",
     "--view", "pre", "--corner", "tt", "--out", "runs/nokit/tt.json"],
    ["zaslimlna.gamma", "run", "--device", "nfet_01v8_lvt", "--corner", "tt", "--form", "short",
     "--out", "runs/nokit/gamma.json"],
    ["zaslimlna.device_table", "--device", "nfet_01v8_lvt", "--corner", "tt", "--form", "short",
     "--outdir", "runs/nokit/tables", "--stamp", "runs/nokit/tables.json"],
])
def test_empty_pdk_root_is_nokit(tmp_path, module):
    proc = subprocess.run([sys.executable, "-m", *module], cwd=ROOT, capture_output=True,
                          text=True, env=env_without_kit(tmp_path))
    assert proc.returncode != 0
    assert "nokit" in proc.stderr and str(tmp_path) in proc.stderr


def test_make_stops_with_nokit(tmp_path):
    proc = subprocess.run(["make", "-s", "kit"], cwd=ROOT, capture_output=True, text=True,
                          env=env_without_kit(tmp_path))
    assert proc.returncode != 0
    assert "nokit: no sky130A under PDK_ROOT" in proc.stderr
