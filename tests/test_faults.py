"""Planted faults: a real edit to a copy in a run folder (the faults themselves: tests/faults/);
each passes only when the named check fails for the named reason."""
import json
import shutil

import pytest
import subprocess
import sys
from pathlib import Path

from zaslimlna import ROOT, bench, spec as speclib
from zaslimlna.check import judge
from conftest import BUILD, LAID_OUT, built, fail_unbuilt
from faults.broken_guard_ring import break_guard_ring
from faults.licon_on_gate import cut_licon_poly_spacing
from faults.open_feedback_resistor import open_feedback_resistor
from faults.quarter_device import quarter_device

per_cell = pytest.mark.parametrize("cell", LAID_OUT)
# the net each laid-out cell's net-opened fault cuts, and the key device its mis-sized fault
# quarters: named per cell, so a newly laid-out cell without one fails until it has one
OPENED_NET = {"lna_fb": open_feedback_resistor}
KEY_DEVICE = {"lna_fb": "mn"}


def _run(args, rundir) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def _copy_gds(rundir: Path, cell: str) -> Path:
    src = built(f"{cell}.gds", cell)
    dst = rundir / f"{cell}.good.gds"
    shutil.copyfile(src, dst)
    return dst


@per_cell
def test_licon_to_poly_spacing_cut_fails_both_drc_decks(pdk, rundir, cell):
    bad = rundir / f"{cell}.gds"
    expect = cut_licon_poly_spacing(_copy_gds(rundir, cell), bad, cell)["expect"]
    for tool in ("magic", "klayout"):
        out = rundir / f"drc_{tool}.json"
        proc = _run([f"zaslimlna.signoff.drc_{tool}", bad, cell, out], rundir)
        assert proc.returncode != 0, f"{tool} DRC passed a licon-to-poly spacing cut"
        rules = json.loads(out.read_text())["rules"]
        want = expect[f"drc_{tool}"]
        assert any(want in r for r in rules), f"{tool}: {want} not in {list(rules)}"


@per_cell
def test_net_opened_in_the_layout_fails_lvs(pdk, rundir, cell):
    """lna_fb: the feedback resistor's net opened in the GDS."""
    if cell not in OPENED_NET:
        pytest.fail(f"{cell}: no net-opened fault named for this cell")
    bad = rundir / f"{cell}.gds"
    OPENED_NET[cell](_copy_gds(rundir, cell), bad, cell)
    schem = built(f"{cell}.spice", cell)
    ext = rundir / "ext"
    _run(["zaslimlna.signoff.extract", bad, cell, schem, ext, "nom"], rundir)
    lay = ext / "nom" / f"{cell}.lvs.spice"
    assert lay.is_file(), "extraction of the faulty layout wrote no netlist"
    out = rundir / "lvs.json"
    proc = _run(["zaslimlna.signoff.lvs", lay, schem, cell, out], rundir)
    assert proc.returncode != 0, "LVS passed an opened net"
    assert not json.loads(out.read_text())["match"]


@per_cell
def test_broken_guard_ring_fails_ring_check(pdk, rundir, cell):
    bad = rundir / f"{cell}.gds"
    break_guard_ring(_copy_gds(rundir, cell), bad, cell)
    out = rundir / "ring.json"
    proc = _run(["zaslimlna.signoff.ring_check", bad, cell, out], rundir)
    assert proc.returncode != 0, "ring check passed a broken guard ring"
    assert not json.loads(out.read_text())["pass"]


@per_cell
def test_key_device_missized_misses_its_rows(pdk, rundir, cell):
    """The key (input) device at a quarter of its fingers, in params then netlist: the spec check
    misses a row."""
    if cell not in KEY_DEVICE:
        pytest.fail(f"{cell}: no key device named for the mis-sized fault")
    net = quarter_device(cell, KEY_DEVICE[cell], rundir / f"{cell}.spice")
    # judged as the check judges: at every temperature of the corner (the bias holds the current,
    # so a quarter of MN shows where gm/Id is lowest, hot)
    res = bench.run(cell, net, "pre", "tt", "short", rundir / "tt.json", rundir / "sim",
                    temps={"smallsig": [27, 125], "two_tone": []})
    rows = {r["id"]: r for r in speclib.load()["rows"]}
    verdict = {(t, k): judge(f[k], rows[k]) for t, f in res["temps"].items()
               for k in ("gain_db", "s11_db", "nf_db")}
    assert "MISS" in verdict.values(), f"a quarter-size input NMOS still met gain, S11 and NF: {verdict}"


def test_common_gate_input_width_divided_by_four_misses_s11_and_nf(pdk, rundir):
    """The specification's planted fault: the CG rival's input device at a quarter of its width (params,
    then netlist) misses both S11 (1/gm is no longer 50 ohm) and NF in the spec check."""
    cell = "lna_cg"
    rows = {r["id"]: r for r in speclib.load()["rows"]}
    net = quarter_device(cell, "mn", rundir / f"{cell}.spice")
    # judged as the check judges: at every temperature of the corner (the sink holds MN's current,
    # so a quarter of MN moves gm only as far as gm/Id falls at 4x the density: most when hot)
    temps = [27, 125]
    res = bench.run(cell, net, "pre", "tt", "short", rundir / "tt.json", rundir / "sim",
                    temps={"smallsig": temps, "two_tone": []})
    verdict = {k: {judge(f[k], rows[k]) for f in res["temps"].values()} for k in ("s11_db", "nf_db")}
    assert all("MISS" in v for v in verdict.values()), verdict
    # against the unfaulted cell as the short form ran it: S11 met at each of these temperatures,
    # NF clearly worse with the fault at each
    good = json.loads(fail_unbuilt(BUILD / cell / "bench-short" / "pre" / "tt.json", cell)
                      .read_text())["temps"]
    for t in temps:
        g, f = good[str(t)], res["temps"][str(t)]
        assert judge(g["s11_db"], rows["s11_db"]) == "pass", (t, g["s11_db"])
        assert f["nf_db"] > g["nf_db"] + 1.0, (t, f["nf_db"], g["nf_db"])
