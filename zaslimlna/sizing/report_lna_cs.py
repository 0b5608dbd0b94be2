"""reports/lna_cs/sizing.md: the hand design (build/lna_cs/sizing.json) beside the pre-layout benches.

    python -m zaslimlna.sizing.report_lna_cs FORM OUT.md

A rival without a layout (spec/rivals.yaml laid_out: false): the measured columns are the
schematic's (pre) benches of the form, build/lna_cs/bench-<FORM>/pre/<corner>.json; a missing
figure is a FlowError naming the file, one the form does not run there says so.
"""
import math
import sys

from .. import spec as speclib
from ..noise import T0
from . import report_common
from .nf_bounds import db
from .report_common import (NOTES_TITLE, Measured, current_test_text, fmt, laid_out_text, no_layout,
                            skew_not_run)
from ..report_data import made_at

CELL = "lna_cs"


def _search_table(rec: dict) -> list[str]:
    """Worst-corner NF bound at the highest R1 that keeps the hand S11 on target, per gm/Id pair."""
    best, gns, gps, off = {}, set(), set(), set()
    for gn, gp, r1, nf, s11, note in rec["tried"]:
        gns.add(gn)
        gps.add(gp)
        if nf is None:
            off.add((gn, gp))
        if nf is None or note:
            continue
        if (gn, gp) not in best or nf < best[(gn, gp)][1]:
            best[(gn, gp)] = (r1, nf)
    gps = sorted(gps)
    out = ["| gm/Id n \\ p | " + " | ".join(f"{g:g}" for g in gps) + " |",
           "|---|" + "---|" * len(gps)]
    for gn in sorted(gns):
        cells = []
        for gp in gps:
            if (gn, gp) not in best:
                cells.append("x" if (gn, gp) in off else "-")
                continue
            r1, nf = best[(gn, gp)]
            mark = "**" if (gn, gp) == (rec["gm_id_n"], rec["gm_id_p"]) else ""
            cells.append(f"{mark}{nf:.2f} ({r1:g}){mark}")
        out.append(f"| {gn:g} | " + " | ".join(cells) + " |")
    return out


def _c_for_s11(rs: float, f_hz: float, s11_db: float) -> float:
    """The shunt capacitance across Rs (R1 = Rs) that takes |S11| to s11_db at f_hz:
    |S11| = x / sqrt(4 + x^2), x = w C Rs."""
    g2 = 10 ** (s11_db / 10)
    return 2 * math.sqrt(g2 / (1 - g2)) / (2 * math.pi * f_hz * rs)


def _off_example(tried) -> str:
    """The first 'x' pair of the search and why (the record's note)."""
    off = [r for r in tried if r[3] is None]
    if not off:
        return ""
    gn, gp, note = off[0][0], off[0][1], str(off[0][5]).split(": ", 1)[-1]
    return f" ({len(off)} of {len(tried)} points; e.g. gm/Id {gn:g}, {gp:g}: {note})"


def render(rec: dict, spec: dict, form: str) -> str:
    c = spec["conditions"]
    t = rec["targets"]
    rs = c["source_ohm"]
    corners = rec["corners"]
    no_layout(CELL, "the schematic's figures only")
    tt = rec.find("corners", "tt 27 C", lambda x: x["corner"] == "tt" and x["temp_c"] == 27)
    hot = max((x for x in corners if x["corner"] == "tt"), key=lambda x: x["temp_c"])
    sim = Measured(CELL, form, spec)
    db20 = lambda a: 20 * math.log10(a)
    f_lo, f_hi = rec["band_f"][0], rec["band_f"][-1]
    rp = rs * tt["r1"] / (rs + tt["r1"])
    gm = tt["gmn"] + tt["gmp"]
    lim = {r["id"]: speclib.limit(r) for r in spec["rows"]}
    out = [f"# {CELL}: sizing from theory (a rival, pre-layout)", "",
           f"Made at {made_at()}: `make sizing CELL={CELL}` (zaslimlna/sizing/{CELL}.py writes params/{CELL}.yaml "
           f"and build/{CELL}/sizing.json) and this report by `python -m zaslimlna.sizing.report_{CELL} "
           f"{form} reports/{CELL}/sizing.md` (measured columns: the schematic's benches, {form} form; "
           f"this rival is {laid_out_text(CELL)}, so there are no post-layout columns and no area). "
           f"Design choices, each with its reason: params/sizing/{CELL}.yaml. Device data: "
           "params/devices/ (gm/Id tables, fitted gamma, poly-resistor tables), all at the "
           "corner-temperature named.", "",
           "## Topology", "", t["topology"], "",
           "### Why the complementary CS is this topology's best", "",
           "The same search (gm/Id of the devices and R1, the same current budget, S11 and gain "
           "targets, the same coupling-capacitor and load rules) sized each way to build the CS "
           "behind a shunt termination (zaslimlna/sizing/lna_cs.py `weigh`):", "",
           "| variant | gm/Id n, p | W n, p um | R1 ohm | RL ohm | core mA (TT 27) | signal Gm mS (TT 27) | "
           "input C at f_hi pF | NF bound TT 27 dB | worst NF bound dB |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for name, v in rec["variants"].items():
        if "none" in v:
            out.append(f"| {name}: {v['what']} | none: {v['none']} | | | | | | | | |")
            continue
        gp = "no PMOS" if v.maybe("gm_id_p") is None else f"{v['gm_id_p']:g}"   # null: the variant has none
        out.append(f"| {name}: {v['what']} | {v['gm_id_n']:g}, {gp} | {v['wn']:g}, {v['wp']:g} | "
                   f"{v['r1_ohm']:g} | {v['rl_ohm']:.0f} | {v['core_tt27_ma']:.2f} | "
                   f"{v['gm_signal_tt27_ms']:.1f} | {v['cin_eff_fhi_tt27_pf']:.2f} | "
                   f"{v['nf_bound_tt27_db']:.2f} | {v['worst_nf_db']:.2f} |")
    inv = rec["variants"]["inverter"]
    dc = t["device_c_f_per_um"]
    cgd_n, cgd_p = dc["nfet_01v8_lvt"]["cgd"] * 1e15, dc["pfet_01v8_lvt"]["cgd"] * 1e15
    others = {k: v for k, v in rec["variants"].items() if k != "inverter" and "none" not in v}
    if others:
        runner = min(others.items(), key=lambda kv: kv[1]["worst_nf_db"])
        out += ["", f"The current-reuse pair wins by {runner[1]['worst_nf_db'] - inv['worst_nf_db']:.2f} dB "
                f"of worst-corner bound over the next ({runner[0]}). At one current the pair "
                "delivers Gm = (gm/Id_n + gm/Id_p) Id while its drain noise is gamma_n gmn + "
                f"gamma_p gmp, and the fitted PMOS gamma_gm ({tt['gamma_p']:.2f} at TT 27 C) is "
                f"about half the NMOS's ({tt['gamma_n']:.2f}): the bound's device term "
                "(gamma_n gmn + gamma_p gmp)/Gm^2 falls below gamma_n/gmn of the NMOS alone. A "
                "PMOS current-source load carries the same PMOS noise without its gain; RL to VDD "
                f"spends the {c['supply_v']:g} V on the resistor; and either NMOS-only stage needs "
                "a wider NMOS "
                f"for its Gm, with more Miller capacitance (Cgd per um: NMOS {cgd_n:.2f} fF, PMOS "
                f"{cgd_p:.2f} fF), which pulls R1 down for the match."]
    out += ["", "## Equations", "",
            "Low frequency (coupling capacitors short, device capacitances open):", "",
            f"- Input match: Rin = R1 || RB/(1 + A0) ~ R1. R1 = {tt['r1']:.1f} ohm at TT 27 C "
            f"({rec['r1'].num('n')} fingers of {rec['r1']['model'].split('__')[1]}, l = {rec['r1'].num('l')} um, "
            f"in parallel), above Rs = {rs} ohm: |S11| at low frequency = (R1 - Rs)/(R1 + Rs) = "
            f"{db20((tt['r1'] - rs) / (tt['r1'] + rs)):.1f} dB; RB/(1 + A0) = "
            f"{tt['rb'] / (1 + tt['av0']) / 1e3:.2f} kohm.",
            f"- Voltage gain: A0 = Gm / (gdsn + gdsp + 1/RL) = {gm * 1e3:.1f} mS / "
            f"({(tt['gdsn'] + tt['gdsp']) * 1e3:.2f} + {1e3 / tt['rl']:.2f}) mS = {tt['av0']:.2f} "
            f"({db20(tt['av0']):.1f} dB) at TT 27 C.",
            f"- NF bound (zaslimlna/sizing/nf_bounds.py cs_shunt_factor, the bound of the notes' "
            f"figure 1.1 ({NOTES_TITLE}, section 2.2) with R1 != Rs, an inverter's Gm = gmn + "
            "gmp and the load's noise): F = 1 + "
            "(T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp + g_load) Rs/(Gm Rp)^2], Rp = Rs || R1, "
            f"g_load = Re(1/(RL + 1/(j w CRL))) at {f_lo / 1e9:g} GHz, where it is least. With R1 = "
            f"Rs and one device it is the notes' F = 2 + 4 gamma/(gm Rs): never below {db(2):.0f} dB. At TT "
            f"27 C: Rs/R1 = {rs / tt['r1']:.2f}, Rp = {rp:.1f} ohm, device term "
            f"{(tt['gamma_n'] * tt['gmn'] + tt['gamma_p'] * tt['gmp']) * rs / (gm * rp) ** 2:.2f}, "
            f"load term {tt['g_load'] * rs / (gm * rp) ** 2:.2f}: {tt['nf_bound_db']:.2f} dB. "
            "Assumptions: no gate noise, no Miller, coupling dividers lossless, RB/RBP and the "
            "reference left out, drain noise 4kT gamma_gm gm with the fitted gamma of the corner "
            f"at the device's gm/Id, the source at {T0:g} K: a lower bound.",
            f"- In the band (the nodal model, `nodal`): GN, GP, OUT solved with V(IN) = 1, each "
            "gate with its coupling capacitor, its gate capacitance (the tables' .ac Cgg, overlaps "
            "included) and Cgd to OUT, RB, RBP, the load branch, the drain "
            f"capacitances and the bench's {c['load_f'] * 1e15:.0f} fF; Zin gives S11, V(OUT) the "
            f"gain. Cgd (1 - A) with A lagging puts a conductance at the input that grows with "
            f"frequency (the notes' phase-lag argument): at {f_hi / 1e9:g} GHz, TT 27 C, Zin = "
            f"{tt['zin_fhi'][0]:.1f} {tt['zin_fhi'][1]:+.1f}j ohm against R1 = {tt['r1']:.1f}, with "
            f"{tt['cin_eff_fhi'] * 1e12:.2f} pF of shunt capacitance (with R1 = Rs, {lim['s11_db']:g} "
            f"dB at {f_hi / 1e9:g} GHz takes {_c_for_s11(rs, f_hi, lim['s11_db']) * 1e12:.2f} pF in "
            "shunt).",
            "- Current (hand model, tables only, lna_fb's bias): Iref = (VDD - Vgs(MNR)) / RREF; "
            "MN2 into MPR with (Vds(MN2) - Vds(MNR)) gds/Id; MPR into MP (x k) with (Vsd(MP) - "
            "Vsd(MPR)) gds/Id, Vsd(MPR) = Vsg(MPR), Vsd(MP) = VDD - Vout, Vout = Vgs(MN).", "",
            "## Search", "",
            f"gm/Id of MN and MP and the termination R1 searched. Each gm/Id pair is sized at the "
            f"core current that puts the hand model's worst corner-temperature at "
            f"{t['current_share']:.0%} of the current limit; RL is then chosen so that the worst "
            f"corner-temperature's hand gain at {f_hi / 1e9:g} GHz is {t['gain_target_db']:g} dB "
            f"(the {lim['gain_db']:g} dB row with margin); CIN and CP put {t['gate_divider']:.0%} "
            f"of V(IN) on their gates. Kept: the hand S11 at or below {t['s11_target_db']:g} dB "
            f"over the band at every corner-temperature (the {lim['s11_db']:g} dB row with margin). "
            "Chosen: the "
            "lowest worst-corner NF bound. The bound falls as R1 rises and S11 rises with it, so "
            "each pair's best is its highest R1 on target; the table gives that bound (dB) and R1 "
            "(ohm) per pair, the chosen one in bold; '-' = no R1 of the search on target (too much "
            "input capacitance); 'x' = a corner-temperature leaves the tables or the fitted gamma, "
            "or the gain target is out of reach" + _off_example(rec["tried"]) + ".", ""]
    out += _search_table(rec)
    out += ["", "## The design (typical, 27 C)", "",
            f"- MN: nfet_01v8_lvt, L = {rec.num('l_um')} um, {rec.num('nf_n')} fingers of {t.num('finger_um')} um "
            f"= {rec['wn']:g} um, gm/Id {rec['gm_id_n']:g} S/A; gmn {tt['gmn'] * 1e3:.1f} mS",
            f"- MP: pfet_01v8_lvt, {rec.num('nf_p')} fingers = {rec['wp']:g} um, gm/Id {rec['gm_id_p']:g} "
            f"S/A; gmp {tt['gmp'] * 1e3:.1f} mS; ro = 1/(gdsn + gdsp) = "
            f"{1 / (tt['gdsn'] + tt['gdsp']):.0f} ohm",
            f"- core current {rec['core_tt27'] * 1e3:.3f} mA (the sizing point); hand at TT 27 C "
            f"{tt['i_core_ma']:.3f} mA in the pair, {tt['i_ref_ua']:.1f} + {tt['i_mpr_ua']:.1f} uA in "
            f"the two reference branches (k = {rec['k']:g}), {tt['i_total_ma']:.3f} mA in all; OUT at "
            f"{tt['vout_v']:.3f} V",
            f"- R1: {rec['r1'].num('n')} x {rec['r1']['model'].split('__')[1]} l = {rec['r1'].num('l')} um "
            f"in parallel = {tt['r1']:.1f} ohm (searched: {rec['r1_target_ohm']:g} ohm)",
            f"- RL: {rec['rl'].num('n')} x {rec['rl']['model'].split('__')[1]} l = {rec['rl'].num('l')} um "
            f"= {tt['rl']:.0f} ohm; CRL {rec['crl_f'] * 1e12:.2f} pF ({rec.num('crl_side')} um square: "
            f"|X| = {t['crl_x_ratio']:g} RL at {f_lo / 1e9:g} GHz)",
            f"- CIN {rec['cin_f'] * 1e12:.2f} pF ({rec.num('cin_side')} um square), CP {rec['cp_f'] * 1e12:.2f} pF "
            f"({rec.num('cp_side')} um): {t['gate_divider']:.0%} of V(IN) on the gates against "
            f"Cgg + Cgd A (MN {tt['cgg_n'] * 1e12:.2f} + {tt['cgd_n'] * 1e12:.3f} A pF, MP "
            f"{tt['cgg_p'] * 1e12:.2f} + {tt['cgd_p'] * 1e12:.3f} A pF); CBYP {t['cbyp_f'] * 1e12:g} pF "
            f"({rec.num('cbyp_side')} um)",
            f"- Bias: RREF {rec['bias_res_model'].split('__')[1]} l = {rec.num('rref_l')} um into MNR "
            f"({rec.num('nf_nr')} fingers); MN2 ({rec.num('nf_nr')} fingers) into MPR ({rec.num('nf_pr')} "
            f"fingers); RB l = {rec.num('rb_l')} um ({rec['rb_ohm'] / 1e3:.1f} kohm, OUT to GN: "
            f"{t['rb_over_rs']:g} Rs (1 + A)); RBP l = {rec.num('rbp_l')} um ({rec['rbp_ohm'] / 1e3:g} kohm)",
            f"- MiM in all: {(rec['cin_f'] + rec['cp_f'] + rec['crl_f'] + t['cbyp_f']) * 1e12:.1f} pF",
            "", "## Over the corner-temperatures: hand against the pre-layout benches", "",
            "Hand: this design's hand model at the corner-temperature. Sim: the schematic's benches "
            f"({form} form), worst over the band as the spec folds it.", "",
            "| corner | T C | gm/Id n, p | Gm mS | R1 ohm | gamma n, p | I hand mA | I sim mA | "
            "gain hand dB | gain sim dB | S11 hand dB | S11 sim dB | IIP3 sim dBm | -3 dB sim GHz |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for x in corners:
        c, tc = x["corner"], x["temp_c"]
        out.append(f"| {c} | {x.num('temp_c')} | {x['gm_id_n']:.1f}, {x['gm_id_p']:.1f} | "
                   f"{(x['gmn'] + x['gmp']) * 1e3:.1f} | {x['r1']:.1f} | "
                   f"{x['gamma_n']:.2f}, {x['gamma_p']:.2f} | {x['i_total_ma']:.3f} | "
                   f"{sim.cell('idd_ma', c, tc, 3)} | {min(x['gain_band_db']):.2f} | "
                   f"{sim.cell('gain_db', c, tc, 2)} | {max(x['s11_band_db']):.2f} | "
                   f"{sim.cell('s11_db', c, tc, 2)} | {sim.cell('iip3_dbm', c, tc, 2)} | "
                   f"{sim.cell('f3db_hi_ghz', c, tc, 2)} |")
    head = ("Skewed model sections (informative, they gate nothing; spec/lna.yaml "
            "skewed_corners), the same benches")
    if speclib.skewed_sections(spec, form):
        skew = Measured(CELL, form, spec, skewed=True)
        out += ["", f"{head}:", "",
                "| section | T C | I mA | gain dB | S11 dB | NF dB | IIP3 dBm |", "|---|---|---|---|---|---|---|"]
        for (k, tc), m in skew.items():
            out.append(f"| {k} | {tc} | {fmt(m['idd_ma'], 3)} | {fmt(m['gain_db'], 2)} | "
                       f"{fmt(m['s11_db'], 2)} | {fmt(m['nf_db'], 2)} | "
                       f"{fmt(m['iip3_dbm'], 2)} |")
    elif speclib.skewed_sections(spec):
        out += ["", f"{head}: {skew_not_run(form)}."]
    lo, hi = rec["claimed_current_ma"]
    idd = [v for _, v in sim.figures("idd_ma")]
    out += ["", "## Supply current: the claimed range", "",
            f"Claimed: the hand model's range over the corner-temperatures widened by its stated "
            f"accuracy ({rec['current_model_tol']:.0%}): **{lo:.3f} to {hi:.3f} mA** "
            f"({current_test_text(CELL, spec)}). Simulated: "
            + f"{min(idd):.3f} to {max(idd):.3f} mA.",
            "", "## The notes' bound against the simulated NF", "",
            "The bound at this design's hand operating point, with the fitted gamma_gm of the "
            "corner-temperature at each device's gm/Id, beside the simulated NF (pre; its best "
            "and its worst over the band). The bound test (tests/test_nf_bound.py) recomputes "
            "the bound at each simulated operating point (bound_factor) and holds the simulated "
            "NF above it.", "",
            "| corner | T C | gamma_gm n | gamma_gm p | bound dB | sim NF best dB | sim NF worst dB | sim - bound dB |",
            "|---|---|---|---|---|---|---|---|"]
    for x in corners:
        c, tc = x["corner"], x["temp_c"]
        best = min(sim.value("band", c, tc).seq("nf_db").numbers(null_ok=False))
        out.append(f"| {c} | {x.num('temp_c')} | {x['gamma_n']:.2f} | {x['gamma_p']:.2f} | "
                   f"{x['nf_bound_db']:.2f} | {fmt(best, 2)} | {sim.cell('nf_db', c, tc, 2)} | "
                   f"{fmt(best - x['nf_bound_db'], 2)} |")
    out += ["", "## Rows this design misses, and why", ""]
    misses = []
    for row in spec["rows"]:
        if row["stretch"] or row["id"] == "area_mm2" or row["bench"] not in ("smallsig", "two_tone"):
            continue
        vals = [v for _, v in sim.figures(row["id"])]
        worst = max(vals) if row["dir"] == "max" else min(vals)
        bad = worst > lim[row["id"]] if row["dir"] == "max" else worst < lim[row["id"]]
        if bad:
            misses.append(row["id"])
        out.append(f"- {row['id']}: simulated worst {worst:.2f} {row['unit']} against "
                   f"{'<=' if row['dir'] == 'max' else '>='} {lim[row['id']]:g}: "
                   + ("**missed**" if bad else "met"))
    out += [f"- area_mm2: {laid_out_text(CELL)}: no area.", ""]
    for rid in misses:
        out.append(f"**{rid}**: {rec['causes'][rid]}")
        out.append("")
    out += ["## What limits it", "",
            "The input capacitance against S11 at the top of the band. Every pF at the input "
            "(the pair's gates, and Cgd_n times the gain) forces R1 down toward Rs to hold "
            f"{t['s11_target_db']:g} dB at {f_hi / 1e9:g} GHz, and R1 near Rs is the notes' "
            f"factor of 2 ({db(2):.0f} dB) before any device noise; wider devices would buy Gm at "
            f"{lim['idd_ma']:g} mA only with more capacitance. The current ({lim['idd_ma']:g} mA, "
            "shared by the pair) sets Gm at the chosen "
            f"density, and the fitted gamma_gm rises with temperature (NMOS {tt['gamma_n']:.2f} at "
            f"TT 27 C, {hot['gamma_n']:.2f} at TT {hot['temp_c']} C, at the density the pair runs at there) "
            "while T/T0 multiplies every own-noise term: the hot corners miss most. "
            "The gain row is not what binds: RL is chosen for it, and a lower gain would only "
            "raise RL's share of the noise."]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    return report_common.main(CELL, render, argv)


if __name__ == "__main__":
    sys.exit(main())
