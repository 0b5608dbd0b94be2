"""Each rival's low-frequency NF bound (zaslimlna/sizing/nf_bounds.py, the notes' 2.2) against
simulation: at every corner-temperature CI runs, the simulated pre-layout NF over the band sits
above the bound recomputed at the simulated operating point (the devices' gm, gds, Id, the
corner's fitted gamma at the device's gm/Id, the temperature, the passives' values there), by a
measurable margin, and within HAND_DB of the sizing record's bound at the hand operating point
(build/<cell>/sizing.json, the tables' op point: a second route to the same figure, which a
bound too low fails as one too high does); and each closed form against the product's nodal solve of the same stage
(nf_bounds.*_nodal, its second route) and, at the notes' points, against the notes' closed
figures and the familiar shunt-feedback approximation, computed here. One test for every rival:
each sizing module names its operating-point probe (op_deck) and its bound (bound_factor)."""
import importlib
import json
import math

import pytest

from zaslimlna import cellparams, ngspice, rivals, spec as speclib
from zaslimlna.netlist import render_template
from zaslimlna.sizing import nf_bounds as nb
from conftest import BUILD, CASES, fail_unbuilt

CELLS = list(rivals.load()["rivals"])
MARGIN_DB = 0.1     # the bound is a bound, not a copy of the simulated NF: it sits this far below
# the bound at the simulated op point against the sizing record's at the hand (tables') op point:
# the two op points' currents differ by the hand current model's tolerance (a few %); the bounds
# have agreed within 0.06 dB at every short-form corner-temperature of the three rivals
HAND_DB = 0.2


@pytest.mark.parametrize("point", [
    dict(rs=50, rf=600, gmn=0.03, gmp=0.015, go=0.002, gamma_n=1.7, gamma_p=0.85, temp_k=300.15),
    dict(rs=50, rf=400, gmn=0.05, gmp=0.0, go=0.0005, gamma_n=1.5, gamma_p=0.0, temp_k=398.15),
    dict(rs=50, rf=1200, gmn=0.01, gmp=0.02, go=0.004, gamma_n=2.0, gamma_p=0.6, temp_k=233.15)])
def test_shunt_feedback_closed_form_agrees_with_a_nodal_solve(point):
    a, b = nb.shunt_feedback_factor(**point), nb.shunt_feedback_factor_nodal(**point)
    assert a == pytest.approx(b, rel=1e-9)
    # and with the familiar approximation when go -> 0 and Gm >> 1/Rf
    p = {**point, "go": 1e-12}
    g = p["gmn"] + p["gmp"]
    gam = (p["gamma_n"] * p["gmn"] + p["gamma_p"] * p["gmp"]) / g
    rs, rf = p["rs"], p["rf"]
    approx = 1 + p["temp_k"] / 290 * (rs / rf * (1 + 1 / (g * rs)) ** 2 + gam / (g * rs) * (1 + rs / rf) ** 2)
    assert nb.shunt_feedback_factor(**p) == pytest.approx(approx, rel=0.1)


@pytest.mark.parametrize("point", [
    dict(rs=50, r1=50, gmn=0.05, gmp=0.0, gamma_n=1.5, gamma_p=0.0, temp_k=290.0),
    dict(rs=50, r1=60, gmn=0.04, gmp=0.02, gamma_n=1.6, gamma_p=0.8, temp_k=398.15, g_load=0.002)])
def test_cs_shunt_closed_form_agrees_with_a_nodal_solve_and_the_notes(point):
    assert nb.cs_shunt_factor(**point) == pytest.approx(nb.cs_shunt_factor_nodal(**point), rel=1e-9)
    if point["r1"] == point["rs"] and point["gmp"] == 0 and point["temp_k"] == 290.0:
        # the notes' F >= 2 + 4 gamma / (alpha gm Rs), gamma/alpha = gamma_gm
        assert nb.cs_shunt_factor(**point) == pytest.approx(
            2 + 4 * point["gamma_n"] / (point["gmn"] * point["rs"]), rel=1e-12)


@pytest.mark.parametrize("point", [
    dict(rs=50, gm=0.02, gamma_gm=1.5, temp_k=290.0),
    dict(rs=50, gm=0.017, gamma_gm=1.4, temp_k=398.15, gmb=0.003, rb=300, g_bias_noise=0.001,
         go_load=0.004)])
def test_cg_closed_form_agrees_with_a_nodal_solve_and_the_notes(point):
    assert nb.cg_factor(**point) == pytest.approx(nb.cg_factor_nodal(**point), rel=1e-9)
    if len(point) == 4:
        # the notes' F >= 1 + gamma / alpha at gm Rs = 1
        assert nb.cg_factor(**point) == pytest.approx(1 + point["gamma_gm"], rel=1e-12)


def _op_points(cell: str, pdk, rundir) -> dict:
    spec = speclib.load()
    c = spec["conditions"]
    params = cellparams.load(cell)
    probe = importlib.import_module(f"zaslimlna.sizing.{cell}").op_deck(params)
    dut = fail_unbuilt(BUILD / cell / f"{cell}.spice", cell)
    out = {}
    for corner in dict.fromkeys(k for k, _ in speclib.corner_list(spec, "short", "smallsig")):
        temps = speclib.temps(spec, "short", "smallsig", corner)
        d = rundir / corner
        d.mkdir()
        deck = d / "op.spice"
        deck.write_text(render_template(CASES / "rival_op.spice.j2", dict(
            model_lib=str(pdk / "libs.tech/combined/sky130.lib.spice"), corner=corner, temps=temps,
            dut=str(dut.resolve()), vdd=c["supply_v"], rs=c["source_ohm"], cload=c["load_f"],
            cell=cell, lines=probe["lines"], vectors=probe["vectors"])))
        ngspice.run(deck, d)
        for t in temps:
            row = ngspice.read_table(d / f"op_{t}.txt")
            out[(corner, t)] = {k: float(v[0]) for k, v in row.items()}
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_simulated_nf_sits_above_the_bound_at_every_ci_corner(cell, pdk, rundir):
    spec = speclib.load()
    params = cellparams.load(cell)
    sizing = importlib.import_module(f"zaslimlna.sizing.{cell}")
    rec = json.loads(fail_unbuilt(BUILD / cell / "sizing.json", cell).read_text())
    hand = {(c["corner"], c["temp_c"]): c["nf_bound_db"] for c in rec["corners"]}
    rows = []
    for (corner, t), op in sorted(_op_points(cell, pdk, rundir).items()):
        b = nb.db(sizing.bound_factor(op, corner, t, params, spec))
        bench = fail_unbuilt(BUILD / cell / "bench-short" / "pre" / f"{corner}.json", cell)
        sim = min(json.loads(bench.read_text())["temps"][str(t)]["band"]["nf_db"])
        rows.append((corner, t, b, sim))
        assert math.isfinite(b), f"{cell} {corner} {t} C: bound {b}"
        assert sim >= b, f"{cell} {corner} {t} C: bound {b:.2f} dB above simulated {sim:.2f} dB"
        assert (corner, t) in hand, f"{BUILD / cell / 'sizing.json'}: no {corner} {t} C corner"
        assert abs(b - hand[(corner, t)]) <= HAND_DB, (
            f"{cell} {corner} {t} C: bound {b:.3f} dB at the simulated op point, "
            f"{hand[(corner, t)]:.3f} dB in the sizing record (hand op point)")
    # the bound is a bound, not a copy: it sits measurably below
    assert all(sim - b > MARGIN_DB for _, _, b, sim in rows), rows
