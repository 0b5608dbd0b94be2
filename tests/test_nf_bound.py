"""The shunt-feedback NF bound (zaslimlna/sizing/nf_bounds.py) against simulation: at every
corner-temperature CI runs, the simulated pre-layout NF over the band sits above the bound
recomputed at the simulated operating point (gm, gds, the corner's fitted gamma at the device's
gm/Id, the temperature, RF's value there); and the closed form against a nodal solve."""
import pytest

from zaslimlna import cellparams, devices, ngspice, spec as speclib
from zaslimlna.netlist import render_template
from zaslimlna.noise import KELVIN
from zaslimlna.sizing.nf_bounds import db, shunt_feedback_factor, shunt_feedback_factor_nodal
from conftest import CASES, CELL, built, built_json

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def bound_holds(sim_nf_db: float, bound_db: float) -> bool:
    """The comparison: the simulated NF at or above the bound (a bound above it is a defect)."""
    return sim_nf_db >= bound_db


@pytest.mark.parametrize("point", [
    dict(rs=50, rf=600, gmn=0.03, gmp=0.015, go=0.002, gamma_n=1.7, gamma_p=0.85, temp_k=300.15),
    dict(rs=50, rf=400, gmn=0.05, gmp=0.0, go=0.0005, gamma_n=1.5, gamma_p=0.0, temp_k=398.15),
    dict(rs=50, rf=1200, gmn=0.01, gmp=0.02, go=0.004, gamma_n=2.0, gamma_p=0.6, temp_k=233.15)])
def test_closed_form_agrees_with_a_nodal_solve(point):
    a, b = shunt_feedback_factor(**point), shunt_feedback_factor_nodal(**point)
    assert a == pytest.approx(b, rel=1e-9)
    # and with the familiar approximation when go -> 0 and Gm >> 1/Rf
    p = {**point, "go": 1e-12}
    g = p["gmn"] + p["gmp"]
    gam = (p["gamma_n"] * p["gmn"] + p["gamma_p"] * p["gmp"]) / g
    rs, rf = p["rs"], p["rf"]
    approx = 1 + p["temp_k"] / 290 * (rs / rf * (1 + 1 / (g * rs)) ** 2 + gam / (g * rs) * (1 + rs / rf) ** 2)
    assert shunt_feedback_factor(**p) == pytest.approx(approx, rel=0.1)


@pytest.fixture(scope="module")
def op_points(pdk, tmp_path_factory):
    spec = speclib.load()
    c = spec["conditions"]
    p = cellparams.load(CELL)
    rundir = tmp_path_factory.mktemp("nf_bound")
    out = {}
    for corner in dict.fromkeys(k for k, _ in speclib.corner_list(spec, "short", "smallsig")):
        temps = speclib.temps(spec, "short", "smallsig", corner)
        d = rundir / corner
        d.mkdir()
        deck = d / "op.spice"
        deck.write_text(render_template(CASES / "lna_fb_op.spice.j2", dict(
            model_lib=str(pdk / "libs.tech/combined/sky130.lib.spice"), corner=corner, temps=temps,
            dut=str(built(f"{CELL}.spice").resolve()), vdd=c["supply_v"], rs=c["source_ohm"],
            cload=c["load_f"], cell=CELL, rf_model=p["devices"]["rf"]["model"],
            rf_l=p["devices"]["rf"]["l"], nmodel=p["devices"]["mn"]["model"],
            pmodel=p["devices"]["mp"]["model"])))
        ngspice.run(deck, d)
        for t in temps:
            row = ngspice.read_table(d / f"op_{t}.txt")
            out[(corner, t)] = {k: abs(float(v[0])) for k, v in row.items()}
    return out


def test_simulated_nf_sits_above_the_bound_at_every_ci_corner(op_points):
    spec = speclib.load()
    rs = spec["conditions"]["source_ohm"]
    l = cellparams.load(CELL)["devices"]["mn"]["l"]
    rows = []
    for (corner, t), op in sorted(op_points.items()):
        gn = devices.gamma(NFET, l, op["gmn"] / op["idn"], corner, t)["gamma_gm"]
        gp = devices.gamma(PFET, l, op["gmp"] / op["idp"], corner, t)["gamma_gm"]
        f = shunt_feedback_factor(rs, op["rf"], op["gmn"], op["gmp"], op["gdsn"] + op["gdsp"],
                                  gn, gp, t + KELVIN)
        sim = min(built_json(f"bench-short/pre/{corner}.json")["temps"][str(t)]["band"]["nf_db"])
        rows.append((corner, t, db(f), sim))
        assert bound_holds(sim, db(f)), f"{corner} {t} C: bound {db(f):.2f} dB above simulated {sim:.2f} dB"
        # the comparison refuses a bound just above the simulated NF
        assert not bound_holds(sim, sim + 0.01)
    # the bound is a bound, not a copy: it sits measurably below
    assert all(sim - b > 0.1 for _, _, b, sim in rows)
