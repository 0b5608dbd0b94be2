"""Planted faults: a real edit to a copy in a run folder (the faults themselves: tests/faults/);
each passes only when the named check fails for the named reason.

A device at a quarter of its width (quarter_device) is judged row by row and temperature by
temperature, as the check judges (zaslimlna.check.judge on the band-folded figures of
zaslimlna.bench), on the short form's temperatures of the typical corner: where the unfaulted cell
(the short form's own run, build/<cell>/bench-short/pre/) meets a named row, the faulted copy
misses it; where the unfaulted cell misses it already, the fault misses it too and mends nothing.
One bench run per faulted cell serves all its rows and temperatures."""
import functools
import json
import shutil

import pytest
import subprocess
import sys
from pathlib import Path

from zaslimlna import RUNS, ROOT, bench, spec as speclib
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

SPEC = speclib.load()
ROWS = {r["id"]: r for r in SPEC["rows"]}
FAULT_CORNER = "tt"
FAULT_TEMPS = speclib.temps(SPEC, "short", "smallsig", FAULT_CORNER)
# the rows a key device at a quarter of its width must miss: those its gm holds (the sizing's
# equations, zaslimlna/sizing/lna_fb.py: Av = (Gm Rf - 1) ro / (ro + Rf), Rin = (Rf + ro) /
# (1 + Gm ro), and the NF bound with Gm = gmn + gmp; MN's mirror quarters its current with it)
KEY_ROWS = ("gain_db", "s11_db", "nf_db")
# the specification's planted fault: common-gate input width divided by 4, S11 and NF fail
CG_ROWS = ("s11_db", "nf_db")
# the common-gate sizing record's hand S11 of the W/4 copy against its simulation: the record's
# unfaulted S11 sits within 0.36 dB of the short form's at the typical corner
CG_HAND_S11_DB = 0.5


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


@functools.cache
def _quarter(cell: str, device: str) -> dict:
    """{temperature: figures} of the copy with `device` at a quarter of its width, the short
    form's small-signal bench at FAULT_CORNER and FAULT_TEMPS (one ngspice run, kept for every
    row and temperature of the module)."""
    d = RUNS / f"test-faults-quarter-{cell}-{device}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    net = quarter_device(cell, device, d / f"{cell}.spice")
    res = bench.run(cell, net, "pre", FAULT_CORNER, "short", d / f"{FAULT_CORNER}.json", d / "sim",
                    temps={"smallsig": FAULT_TEMPS, "two_tone": []})
    return res["temps"]


def _unfaulted(cell: str) -> dict:
    path = BUILD / cell / "bench-short" / "pre" / f"{FAULT_CORNER}.json"
    return json.loads(fail_unbuilt(path, cell).read_text())["temps"]


def _holds_the_fault_missing(cell: str, device: str, rid: str, temp: int) -> None:
    row = ROWS[rid]
    good = _unfaulted(cell)[str(temp)][rid]
    bad = _quarter(cell, device)[str(temp)][rid]
    was, now = judge(good, row), judge(bad, row)
    lim = speclib.limit(row)
    where = (f"{cell} {device} at W/4, {FAULT_CORNER} {temp} C: {rid} {bad:.3f} {row['unit']} "
             f"{now} against {'>=' if row['dir'] == 'min' else '<='} {lim:g} (unfaulted "
             f"{good:.3f}, {was})")
    assert was in ("pass", "MISS"), where
    assert now == "MISS", where
    if was == "MISS":           # missed already: the fault mends nothing
        assert (bad >= good) if row["dir"] == "max" else (bad <= good), where


@pytest.mark.parametrize("cell, rid, temp", [
    pytest.param(c, r, t, id=f"{c}-{r}-{t}C") for c in LAID_OUT for r in KEY_ROWS
    for t in FAULT_TEMPS])
def test_key_device_missized_misses_its_rows(pdk, cell, rid, temp):
    """The key (input) device at a quarter of its fingers, in params then netlist: each row its gm
    holds misses at each temperature."""
    if cell not in KEY_DEVICE:
        pytest.fail(f"{cell}: no key device named for the mis-sized fault")
    _holds_the_fault_missing(cell, KEY_DEVICE[cell], rid, temp)


@pytest.mark.parametrize("rid, temp", [
    pytest.param(r, t, id=f"{r}-{t}C") for r in CG_ROWS for t in FAULT_TEMPS])
def test_common_gate_input_width_divided_by_four_misses_s11_and_nf(pdk, rid, temp):
    """The specification's planted fault: the CG rival's input device at a quarter of its width
    (params, then netlist) misses S11 (1/gm is no longer 50 ohm) and NF, each at each
    temperature."""
    _holds_the_fault_missing("lna_cg", "mn", rid, temp)


@pytest.mark.parametrize("temp", FAULT_TEMPS)
def test_common_gate_quarter_width_is_what_the_sizing_record_predicts(pdk, temp):
    """The CG sizing's hand model of the W/4 copy (zaslimlna/sizing/lna_cg.py, the record's
    fault_s11_db and fault_nf_bound_db) against its simulation: S11 within CG_HAND_S11_DB, the
    simulated NF above the hand bound."""
    cell = "lna_cg"
    rec = json.loads(fail_unbuilt(BUILD / cell / "sizing.json", cell).read_text())
    hand = [c for c in rec["corners"] if c["corner"] == FAULT_CORNER and c["temp_c"] == temp]
    assert len(hand) == 1, f"{BUILD / cell / 'sizing.json'}: {FAULT_CORNER} {temp} C: {hand}"
    hand = hand[0]
    sim = _quarter(cell, "mn")[str(temp)]
    assert sim["s11_db"] == pytest.approx(hand["fault_s11_db"], abs=CG_HAND_S11_DB), (
        temp, sim["s11_db"], hand["fault_s11_db"])
    assert sim["nf_db"] > hand["fault_nf_bound_db"], (temp, sim["nf_db"], hand["fault_nf_bound_db"])
