"""reports/lna_fb/sizing.md: the hand design (build/lna_fb/sizing.json) beside what the flow measured.

    python -m zaslimlna.sizing.report_lna_fb FORM OUT.md

Measured figures are read from what the flow made (bench JSON of the form, the Monte Carlo
runs mc.plan names, gate_res.json, squares.json, the RC views' rc.json, layout.json); a missing
one is a FlowError naming the file and the figure, never a blank.
"""
import math
import sys

from .. import mc as mclib, spec as speclib
from ..errors import FlowError
from . import report_common
from .report_common import Measured, cell_dir, current_test_text, fmt, not_run, read_json
from ..report_data import made_at

CELL = "lna_fb"
MC_ROWS = ("idd_ma", "nf_db", "gain_db")      # the Monte Carlo table's figures


def mc_runs(form: str, spec: dict) -> dict:
    """{(view, section, temp): {row: (mean, sigma, n)}} of the Monte Carlo runs mc.plan names
    for the form; each must be in the build, every sample of the table's figures a number."""
    out = {}
    for e in mclib.plan(CELL, form, spec):
        path = cell_dir(CELL) / f"mc-{form}" / e["view"] / f"{e['key']}.json"
        samples = read_json(path, f"Monte Carlo run {e['key']} ({e['view']})").obj("samples")
        rows = {}
        for k in MC_ROWS:
            v = samples.seq(k).numbers()
            if None in v:
                raise samples.fail(f"{k}[{v.index(None)}]", "is null: a NaN sample (the Monte "
                                   "Carlo gate fails it)")
            if len(v) < 2:
                raise samples.fail(k, f"has {len(v)} sample(s): a sigma needs two")
            m = sum(v) / len(v)
            s = math.sqrt(sum((x - m) ** 2 for x in v) / (len(v) - 1))
            rows[k] = (m, s, len(v))
        out[(e["view"], e["section"], int(e["temp"]))] = rows
    if not out:
        raise FlowError(f"mc.plan names no Monte Carlo run for {CELL} in the {form} form")
    return out


def _hand_vs_measured(corners, hand: str, sim: dict, key: str, digits: int) -> list[str]:
    """Table rows: corner, temperature, the hand figure, the pre and post (RC) simulation."""
    return [f"| {x['corner']} | {x.num('temp_c')} | {fmt(x[hand], digits)} | "
            f"{sim['pre'].cell(key, x['corner'], x['temp_c'], digits)} | "
            f"{sim['post'].cell(key, x['corner'], x['temp_c'], digits)} |" for x in corners]


def _res(model: str) -> str:
    return model.split("__")[-1]


def render(rec: dict, spec: dict, form: str) -> str:
    c = spec["conditions"]
    t = rec["targets"]
    b = t["budget"]
    p = rec["params"]["devices"]
    corners = rec["corners"]
    tt = rec.find("corners", "tt 27 C", lambda x: x["corner"] == "tt" and x["temp_c"] == 27)
    sim = {v: Measured(CELL, form, spec, v) for v in ("pre", "post")}
    dbf = lambda a: 20 * math.log10(a)
    hot = int(max(c["temps_c"]))
    out = ["# lna_fb: sizing from theory", "",
           f"Made at {made_at()}: `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py writes params/lna_fb.yaml "
           "and build/lna_fb/sizing.json) and this report by `make signoff FORM=full` "
           f"(measured columns from the {form} form). Design choices, each with its reason: "
           "params/sizing/lna_fb.yaml. Device data: params/devices/ (gm/Id tables, fitted gamma, "
           "poly-resistor tables), all at the corner-temperature named.", "",
           "## Topology", "", t["topology"], "",
           "## Equations", "",
           "- Sizes (typical 27 C tables): MN's width for gm/Id "
           f"{t['gm_id_n']:g} S/A at {t['i_core_a'] * 1e3:g} mA; MNR {t.num('ref_fingers')} fingers, "
           "k = nf(MN)/nf(MNR); RREF = units x (VDD - Vgs(MNR at Iref)) / Iref, Iref = I/k; MP's "
           f"width the one whose Vsg at I puts OUT at {t['vout_target_v']:g} V, Vsg = alpha (VDD - Vout), "
           f"alpha = {t['alpha']:g}; RPU = RPD alpha / (1 - alpha) in {t.num('rpu_series')} units.",
           "- Input match (low frequency: coupling MiMs and CF short, device capacitances open): "
           "Rin = (Rf + ro) / (1 + Gm ro); Rf = Rin_t (1 + Gm ro) - ro with "
           f"Rin_t = {t.num('rin_target_ohm')} ohm. Gm = gmn + gmp, ro = 1/(gdsn + gdsp). "
           "Voltage gain Av = (Gm Rf - 1) ro / (ro + Rf).",
           "- NF bound (zaslimlna/sizing/nf_bounds.py): the shunt-feedback inverter's low-frequency "
           "noise factor with the fitted gamma of the corner at the device's gm/Id; bias resistors, "
           "gate noise, wiring left out: a lower bound.",
           "- Current (hand model, tables only): Iref = (VDD - Vgs(MNR)) / RREF; I_MN = k Iref "
           "(1 + lam (Vout - Vtab)) / (1 + lam (Vgs(MNR) - Vtab)); Vout = VDD - Vsg(MP) / alpha; "
           "Idd = I_MN + Iref. lam = gds/Id of the table row, Vtab the tables' |Vds|.",
           "- Current mismatch (Pelgrom, the kit's coefficients): sigma of Vth = A_VT / sqrt(W L) "
           "for MNR and MN; RREF's unit: body A_R / sqrt(w l), head A_head / sqrt(w); "
           "dIref/Iref = -a dR/R - b dVt(MNR), a = Vr / (Vr + 1/(gm/Id)), b = 1 / (Vr + 1/(gm/Id)); "
           "dI_MN/I_MN = dIref/Iref + (gm/Id) (dVt(MNR) - dVt(MN)). Coefficients read from "
           + "; ".join(f"{v}" for v in rec["mismatch_sources"].values()) + ": "
           + ", ".join(f"{k} = {rec['mismatch_kit'][k]:g}" for k in ("a_vt_n", "a_r_body", "a_r_head", "rhead_ps"))
           + ". Left out: MP's and the divider's mismatch (they move OUT, which moves MN's "
           "current only through lam).", ""]
    # the design
    out += ["## The design (typical, 27 C)", "",
            f"- MN: nfet_01v8_lvt, L = {rec.num('l_um')} um, {rec.num('nf_n')} fingers of {t.num('finger_um')} um = "
            f"{rec['wn']:g} um (the table's width {rec['w_n_exact']:.1f} um, to a multiple of "
            f"{t.num('row_fingers')} fingers); gm/Id at the hand point {tt['gm_id_n']:.1f} S/A",
            f"- MP: pfet_01v8_lvt, {rec.num('nf_p')} fingers = {rec['wp']:g} um (the table's "
            f"{rec['w_p_exact']:.1f} um for Vsg {rec['vsg_target_v']:.3f} V); gm/Id {tt['gm_id_p']:.1f} S/A",
            f"- MNR: {rec.num('nf_r')} fingers = {rec['w_ref']:g} um, k = {rec['k']:g}; RREF "
            f"{rec.num('rref_units')} x {_res(rec['rref_model'])} l = {rec.num('rref_l')} um in parallel "
            f"({rec['rref_unit_ohm'] / rec['rref_units']:.0f} ohm)",
            f"- Iref {tt['i_ref_ua']:.1f} uA, MN {tt['i_mn_ma']:.3f} mA, Idd {tt['i_total_ma']:.3f} mA; "
            f"Vgs(MNR) {tt['vgs_mnr_v']:.3f} V, Vout {tt['vout_v']:.3f} V, Vsg(MP) {tt['vsg_mp_v']:.3f} V",
            f"- RBN l = {rec.num('rbn_l')} um ({t['rbn_ohm'] / 1e3:g} kohm); RPD l = {rec.num('rpd_l')} um "
            f"({t['rpd_ohm'] / 1e3:g} kohm); RPU {rec.num('rpu_series')} x l = {rec.num('rpu_l')} um in series "
            f"({rec['rpu_unit_ohm'] * rec['rpu_series'] / 1e3:.0f} kohm)",
            f"- RF {_res(rec['rf_model'])}, l = {rec.num('rf_l')} um, {tt['rf']:.0f} ohm; Rin {tt['rin']:.1f} ohm; "
            f"Av {tt['av']:.2f} ({dbf(tt['av']):.1f} dB); gmn {tt['gmn'] * 1e3:.1f} mS, gmp "
            f"{tt['gmp'] * 1e3:.1f} mS, ro {tt['ro']:.0f} ohm",
            f"- gate capacitance at the input {rec['cgg_tt27'] * 1e12:.2f} pF"]
    out.append("- MiM (sides um): " + ", ".join(
            f"{n.upper()} {p[n]['w']:g} x {p[n]['l']:g}" for n in ("cin", "cp", "cf", "cbyp")))
    out += ["", "## Over the corner-temperatures (hand)", "",
            "| corner | T C | Idd mA | Iref uA | Vout V | alpha | gm/Id n, p | Gm mS | Rf ohm | Rin ohm | Av dB | gamma n, p | NF bound dB |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for x in corners:
        out.append(f"| {x['corner']} | {x.num('temp_c')} | {x['i_total_ma']:.3f} | {x['i_ref_ua']:.1f} | "
                   f"{x['vout_v']:.3f} | {x['alpha']:.4f} | {x['gm_id_n']:.1f}, {x['gm_id_p']:.1f} | "
                   f"{(x['gmn'] + x['gmp']) * 1e3:.1f} | {x['rf']:.0f} | {x['rin']:.1f} | "
                   f"{dbf(x['av']):.1f} | {x['gamma_n']:.2f}, {x['gamma_p']:.2f} | {x['nf_bound_db']:.2f} |")
    # current: hand against measured
    lo, hi = rec["claimed_current_ma"]
    out += ["", "## Supply current: the claimed range against the simulation", "",
            f"Claimed: the hand model's range widened by its stated accuracy "
            f"({rec['current_model_tol']:.0%}): **{lo:.3f} to {hi:.3f} mA** "
            f"({current_test_text(CELL, spec)}).", "",
            "| corner | T C | hand mA | pre mA | post (RC) mA | pre / hand |", "|---|---|---|---|---|---|"]
    for x, row in zip(corners, _hand_vs_measured(corners, "i_total_ma", sim, "idd_ma", 3)):
        pre = sim["pre"].value("idd_ma", x["corner"], x["temp_c"])
        out.append(row + (f" {not_run(form)} |" if pre is None else
                          f" {100 * (pre / x['i_total_ma'] - 1):+.2f} % |"))
    # mismatch
    m3 = rec["current_3sigma"]
    out += ["", "## Current mismatch: Pelgrom against the Monte Carlo", "",
            f"Hand: the worst corner-temperature with {t.num('sigmas')} sigma is {m3['corner']} "
            f"{m3.num('temp_c')} C: {m3['i_a'] * 1e3:.3f} mA x (1 + {t.num('sigmas')} x "
            f"{100 * m3['sigma_rel']:.2f} %) = **{m3['i_3sigma_a'] * 1e3:.3f} mA** against "
            f"{m3['limit_a'] * 1e3:g} mA.", "",
            "| corner | T C | sigma(Idd) hand % | MNR Vth % | MN Vth % | RREF % |", "|---|---|---|---|---|---|"]
    for x in corners:
        pr = x["sigma_parts_rel"]
        out.append(f"| {x['corner']} | {x.num('temp_c')} | {100 * x['sigma_i_rel']:.2f} | "
                   f"{100 * pr['MNR Vth']:.2f} | {100 * pr['MN Vth']:.2f} | {100 * pr['RREF']:.2f} |")
    mc = mc_runs(form, spec)
    k = mclib.settings()["sigmas"]      # the sigmas the Monte Carlo gate holds each row at
    out += ["", "Fixed-seed Monte Carlo (the kit's <corner>_mm sections, process and mismatch; "
            "sigma with n - 1):", "",
            f"| view | section | T C | n | Idd mean mA | sigma mA | sigma % | hand sigma % | mean + {k:g} "
            f"sigma mA | NF mean dB | NF mean + {k:g} sigma dB | gain mean - {k:g} sigma dB |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (view, sec, temp), rows in sorted(mc.items()):
        i, nf, g = (rows[k] for k in MC_ROWS)
        hand = rec.find("corners", f"{sec.removesuffix('_mm')} {temp} C (the Monte Carlo run "
                        f"{sec} {temp} C)", lambda x: x["corner"] == sec.removesuffix("_mm")
                        and x["temp_c"] == temp)["sigma_i_rel"]
        out.append(f"| {view} | {sec} | {temp} | {i[2]} | {fmt(i[0], 3)} | "
                   f"{fmt(i[1], 4)} | {fmt(100 * i[1] / i[0], 2)} | "
                   f"{fmt(100 * hand, 2)} | {fmt(i[0] + k * i[1], 3)} | "
                   f"{fmt(nf[0], 3)} | {fmt(nf[0] + k * nf[1], 3)} | "
                   f"{fmt(g[0] - k * g[1], 2)} |")
    # NF against MiM
    area_lim = speclib.limit(next(r for r in spec["rows"] if r["id"] == "area_mm2"))
    ref = t["area_ref"]
    out += ["", "## Coupling capacitors: NF against MiM area", "",
            f"Each row of sides simulated pre layout at {rec['nf_corner'].upper()} {hot} C "
            "(the small-signal bench, worst NF over the band), without and with the layout budget "
            "below in place (a copy of the rendered netlist with the gate resistances in series "
            "between each coupling MiM and its gate and the capacitance from IN to VSS; the product "
            "template carries no ideal element). Cell area estimate: total MiM x the old layout's "
            f"{ref.num('cell_mm2')} mm2 per {ref.num('mim_pf')} pF, held to {t['area_share']:g} x "
            f"{area_lim} mm2. GN budget: what the row's pre-layout NF leaves for MN's gate path. "
            "Chosen: the lowest NF that fits.", "",
            "| CIN, CP, CF, CBYP sides um | total MiM pF | plates mm2 | cell estimate mm2 | NF pre dB | NF with budget dB | S11 with budget dB | GN budget ohm | |",
            "|---|---|---|---|---|---|---|---|---|"]
    for k, r in enumerate(rec["mim_rows"]):
        s = r["sides_um"]
        mark = "**chosen**" if k == rec["mim_choice"] else ("" if r["fits"] else "over the area")
        out.append(f"| {s['cin']:g}, {s['cp']:g}, {s['cf']:g}, {s['cbyp']:g} | {r['total_pf']:.1f} | "
                   f"{r['plate_mm2']:.4f} | {r['area_mm2']:.4f} | {r['pre']['nf_db']:.3f} | "
                   f"{r['with_budget']['nf_db']:.3f} | {r['with_budget']['s11_db']:.2f} | "
                   f"{r['budget']['r_gate_budget_ohm']['MN']:.2f} | {mark} |")
    # the budget
    bu = rec["budget"]
    ch = rec["mim_rows"][rec["mim_choice"]]
    nf_lim = speclib.limit(next(r for r in spec["rows"] if r["id"] == "nf_db"))
    g = bu["r_gate_budget_ohm"]
    nf_at = f"{rec['nf_corner'].upper()} {hot} C"
    out += ["", "## NF budget of the layout", "",
            f"The layout's share at {nf_at}: {nf_lim:g} dB - {b['margin_db']:g} dB kept back - "
            f"{ch['pre']['nf_db']:.3f} dB pre layout = **{bu['share_db']:.3f} dB**, allotted with the "
            "old layout's post-layout sensitivities (params/sizing/lna_fb.yaml `budget`: its RC view "
            f"at {nf_at}: "
            f"{b['sens_db_per_ohm'].num('MN')} dB per ohm in GN's path, {b['sens_db_per_ohm'].num('MP')} dB "
            f"per ohm in GP's, {b.num('sens_db_per_0p1pf_in')} dB per 0.1 pF at IN).", "",
            "| item | budget | NF share dB |", "|---|---|---|",
            f"| extra capacitance IN-VSS | {bu['c_in_f'] * 1e12:.2f} pF | {bu['c_in_db']:.3f} |",
            f"| source paths (MN, MP) | {rec['r_source_max']['mn']:.2f} ohm, {rec['r_source_max']['mp']:.2f} ohm "
            f"({b['source_r_share']['MN']:.0%}, {b['source_r_share']['MP']:.0%} of gm; hand bound) | {bu['source_db']:.3f} |",
            f"| gate path GP (MP) `r_gate_budget_ohm.MP` | {g['MP']:.2f} ohm | {bu['r_gate_db']['MP']:.3f} |",
            f"| gate path GN (MN) `r_gate_budget_ohm.MN` | {g['MN']:.2f} ohm | {bu['r_gate_db']['MN']:.3f} |",
            "", f"Simulated with the gate and IN budget in place: NF {ch['with_budget']['nf_db']:.3f} dB "
            f"(+{ch['with_budget']['nf_db'] - ch['pre']['nf_db']:.3f} dB against the "
            f"{bu['c_in_db'] + bu['r_gate_db']['MN'] + bu['r_gate_db']['MP']:.3f} dB the old "
            "sensitivities predict).", ""]
    gr = read_json(cell_dir(CELL) / "gate_res.json", "the gate paths (signoff/gate_res.py)")
    style = speclib.rc_style(spec, "ss")
    out += [f"Extracted gate paths ({style}, the style paired with SS; build/lna_fb/gate_res.json):", "",
            "| path | budget ohm | RC view ohm | squares ohm | |", "|---|---|---|---|---|"]
    for dev in ("MN", "MP"):
        row = gr["devices"][dev]["styles"][style]
        rc = row["rc_view"]["ohm"]
        sq = row["squares"]["ohm"]
        verdict = "inside" if rc <= g[dev] else "OVER"
        out.append(f"| {dev} | {g[dev]:.2f} | {fmt(rc, 2)} | {fmt(sq, 2)} | {verdict} |")
    # NF bound against simulated NF
    out += ["", "## NF bound against the simulated NF", "",
            "Hand bound (this design's hand operating point) beside the simulated worst-over-band "
            "NF. The bound test (tests/test_nf_bound.py) recomputes the bound at each simulated "
            "operating point and holds the simulated NF above it.", "",
            "| corner | T C | bound dB | pre NF dB | post (RC) NF dB |", "|---|---|---|---|---|"]
    out += _hand_vs_measured(corners, "nf_bound_db", sim, "nf_db", 2)
    # source paths
    out += ["", "## Source paths: allowed against the layout", "",
            "| path | allowed ohm | squares (nom) ohm | RC view (nom) ohm |", "|---|---|---|---|"]
    sq = read_json(cell_dir(CELL) / "squares.json", "the squares count (signoff/squares.py)")
    rc = read_json(cell_dir(CELL) / "ext" / "nom" / f"{CELL}.rc.json", "the RC view's record")
    for dev, pin, key in (("mn", "VSS", "nfet_01v8_lvt:VSS"), ("mp", "VDD", "pfet_01v8_lvt:VDD")):
        s = sq["styles"]["nom"][pin]["ohm"]
        r = rc["supply_paths"][key]["ohm"]
        out.append(f"| {dev.upper()} sources -> {pin} | {rec['r_source_max'][dev]:.2f} | "
                   f"{fmt(s, 2)} | {fmt(r, 2)} |")
    lay = read_json(cell_dir(CELL) / "layout.json", "the layout's figures")
    out += ["", "## Area", ""]
    sp = lay["split_um2"]
    out += [f"Cell {lay['width_um']:.2f} x {lay['height_um']:.2f} um = {lay['area_mm2']:.5f} mm2 "
            f"(limit {area_lim} mm2; the sizing's estimate {ch['area_mm2']:.4f} mm2). "
            "Footprints (um2; the MiM plates sit over the core, so they overlap the devices):", "",
            "| MiM plates | devices (under MiM) | poly resistors | tap rings | not under a plate (routing, lanes) |",
            "|---|---|---|---|---|",
            f"| {sp['mim_plates']:.0f} | {sp['devices']:.0f} ({sp['devices_under_mim']:.0f}) | "
            f"{sp['resistors']:.0f} | {sp['tap_rings']:.0f} | {sp['outside_mim']:.0f} |"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    return report_common.main("lna_fb", render, argv)


if __name__ == "__main__":
    sys.exit(main())
