"""reports/lna_fb/sizing.md: the hand design (build/lna_fb/sizing.json) beside what the flow measured.

    python -m zaslimlna.sizing.report_lna_fb FORM OUT.md

Measured figures are read where the flow has made them (bench JSON of the form, squares.json,
the RC views' rc.json, layout.json); a missing one is said, not invented.
"""
import math
import sys

from .. import BUILD
from . import report_common
from .report_common import read_json

B = BUILD / "lna_fb"



def measured(form: str, what: str) -> dict:
    """{(view, corner, temp): figure} from the form's bench JSON (binding sections only)."""
    out = {}
    for view in ("pre", "post"):
        for path in sorted((B / f"bench-{form}" / view).glob("*.json")):
            data = read_json(path)
            if not data or data.get("skewed"):
                continue
            for t, f in data["temps"].items():
                if what in f:
                    out[(view, data["corner"], int(t))] = f[what]
    return out


def _hand_vs_measured(corners: list[dict], hand: str, sim: dict, digits: int) -> list[str]:
    """Table rows: corner, temperature, the hand figure, the pre and post (RC) simulation."""
    fmt = lambda v: "-" if v is None else f"{v:.{digits}f}"
    return [f"| {x['corner']} | {x['temp_c']} | {fmt(x[hand])} | "
            f"{fmt(sim.get(('pre', x['corner'], x['temp_c'])))} | "
            f"{fmt(sim.get(('post', x['corner'], x['temp_c'])))} |" for x in corners]


def render(rec: dict, spec: dict, form: str) -> str:
    c = spec["conditions"]
    t = rec["targets"]
    corners = rec["corners"]
    tt = next(x for x in corners if x["corner"] == "tt" and x["temp_c"] == 27)
    db = lambda a: 20 * math.log10(a)
    out = ["# lna_fb: sizing from theory", "",
           "Made by `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py writes params/lna_fb.yaml "
           "and build/lna_fb/sizing.json) and this report by `make signoff FORM=full` "
           f"(measured columns from the {form} form). Design choices, each with its reason: "
           "params/sizing/lna_fb.yaml. Device data: params/devices/ (gm/Id tables, fitted gamma, "
           "poly-resistor tables), all at the corner-temperature named.", "",
           "## Topology", "", t["topology"], "",
           "## Equations (low frequency: coupling capacitors short, device capacitances open)", "",
           "- Input match: Rin = (Rf + ro) / (1 + Gm ro); Rf = Rin_t (1 + Gm ro) - ro with "
           f"Rin_t = {t['rin_target_ohm']} ohm (below Rs = {c['source_ohm']} ohm: Rin rises with "
           "temperature and toward f_hi). Gm = gmn + gmp, ro = 1/(gdsn + gdsp).",
           "- Voltage gain: Av = (Gm Rf - 1) ro / (ro + Rf).",
           "- NF bound (zaslimlna/sizing/nf_bounds.py, derived from the notes' two-port method): "
           "F = 1 + (T/T0) (H_f^2 Gf + H_d^2 (gamma_n gmn + gamma_p gmp)) / (H_s^2 G) with the "
           "nodal transfers of the source, Rf and drain noise to OUT. Assumptions: low frequency "
           "(no gate noise, no Miller, coupling dividers lossless), drain noise 4kT gamma_gm gm "
           "with the fitted gamma of the corner at the device's gm/Id, the source at 290 K, bias "
           "resistors, substrate, gate and wiring resistance left out: a lower bound.",
           "- Current (hand model, tables only): Iref = (VDD - Vgs(MNR)) / RREF; MN2 into MPR with "
           "(Vds(MN2) - Vds(MNR)) gds/Id; MPR into MP (x k) with (Vsd(MP) - Vsd(MPR)) gds/Id, "
           "Vsd(MPR) = Vsg(MPR), Vsd(MP) = VDD - Vout, Vout = Vgs(MN).", "",
           "## Search", "",
           f"gm/Id of the NMOS and PMOS searched; each pair at the core current that puts the "
           f"hand model's worst corner at {t['current_share']:.0%} of the current limit; kept: "
           f"gate capacitance at typical <= {t['cgg_budget_f'] * 1e12:.2f} pF; chosen: the lowest "
           "worst-corner NF bound.", "",
           "| gm/Id n | gm/Id p | worst NF bound dB | Cgg pF | note |", "|---|---|---|---|---|"]
    for gn, gp, nf, cgg, note in rec["tried"]:
        if nf is None:
            continue
        mark = "**chosen**" if (gn, gp) == (rec["gm_id_n"], rec["gm_id_p"]) else (
            "over the C budget" if note == "C" else "")
        out.append(f"| {gn:g} | {gp:g} | {nf:.2f} | {cgg * 1e12:.2f} | {mark} |")
    skipped = [r for r in rec["tried"] if r[2] is None]
    if skipped:
        out += ["", f"{len(skipped)} pairs left the tables (a corner's density outside the gm/Id "
                "or gamma range), e.g. " + skipped[0][4].split(": ", 1)[-1][:80] + "."]
    out += ["", "## The design (typical, 27 C)", "",
            f"- MN: nfet_01v8_lvt, L = {rec['l_um']} um, "
            f"{rec['nf_n']} fingers of {t['finger_um']} um = {rec['wn']:g} um, gm/Id {rec['gm_id_n']:g} S/A",
            f"- MP: pfet_01v8_lvt, {rec['nf_p']} fingers = {rec['wp']:g} um, gm/Id {rec['gm_id_p']:g} S/A",
            f"- core current {rec['core_tt27'] * 1e3:.3f} mA; reference {tt['i_ref_ua']:.1f} uA in "
            f"each of two branches (k = {rec['k']:g}): the bias costs {2 * tt['i_ref_ua'] / 1e3:.3f} mA "
            f"of {tt['i_total_ma']:.3f} mA",
            f"- gmn {tt['gmn'] * 1e3:.1f} mS, gmp {tt['gmp'] * 1e3:.1f} mS, ro {tt['ro']:.0f} ohm",
            f"- RF {rec['rf_model'].split('__')[1]}, l = {rec['rf_l']} um, {tt['rf']:.0f} ohm; "
            f"Rin {tt['rin']:.1f} ohm; Av {tt['av']:.2f} ({db(tt['av']):.1f} dB)",
            f"- RREF {rec['bias_res_model'].split('__')[1]} l = {rec['rref_l']} um; RBP l = {rec['rbp_l']} um "
            f"({t['rbp_ohm'] / 1e3:g} kohm)",
            f"- CIN {rec['cin_f'] * 1e12:.2f} pF ({rec['cin_side']} um square: its reactance alone "
            f"gives S11 {t['cin_s11_db']} dB at {c['band_hz'][0] / 1e9:g} GHz); CP {rec['cp_f'] * 1e12:.2f} pF "
            f"({rec['cp_side']} um: {t['cp_divider']:.0%} of the input on the PMOS gate); CBYP "
            f"{rec['cbyp_f'] * 1e12:.2f} pF ({rec['cbyp_w']} x {rec['cbyp_l']} um, the column under CP)",
            f"- gate capacitance at the input {rec['cgg_tt27'] * 1e12:.2f} pF", "",
            "## Over the corner-temperatures (hand)", "",
            "| corner | T C | I total mA | core mA | Vout V | gm/Id n, p | Gm mS | Rf ohm | Rin ohm | Av dB | gamma n, p | NF bound dB |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for x in corners:
        out.append(f"| {x['corner']} | {x['temp_c']} | {x['i_total_ma']:.3f} | {x['i_core_ma']:.3f} | "
                   f"{x['vout_v']:.3f} | {x['gm_id_n']:.1f}, {x['gm_id_p']:.1f} | "
                   f"{(x['gmn'] + x['gmp']) * 1e3:.1f} | {x['rf']:.0f} | {x['rin']:.1f} | "
                   f"{db(x['av']):.1f} | {x['gamma_n']:.2f}, {x['gamma_p']:.2f} | {x['nf_bound_db']:.2f} |")
    # current: hand against measured
    lo, hi = rec["claimed_current_ma"]
    cur = measured(form, "idd_ma")
    out += ["", "## Supply current: the claimed range against the simulation", "",
            f"Claimed: the hand model's range widened by its stated accuracy "
            f"({rec['current_model_tol']:.0%}): **{lo:.3f} to {hi:.3f} mA** (tests/test_sizing.py "
            "holds every measured corner-temperature inside it).", "",
            "| corner | T C | hand mA | pre mA | post (RC) mA |", "|---|---|---|---|---|"]
    out += _hand_vs_measured(corners, "i_total_ma", cur, 3)
    # NF bound against simulated NF
    nf = measured(form, "nf_db")
    out += ["", "## NF bound against the simulated NF", "",
            "Hand bound (this design's hand operating point) beside the simulated worst-over-band "
            "NF. The bound test (tests/test_nf_bound.py) recomputes the bound at each simulated "
            "operating point and holds the simulated NF above it.", "",
            "| corner | T C | bound dB | pre NF dB | post (RC) NF dB |", "|---|---|---|---|---|"]
    out += _hand_vs_measured(corners, "nf_bound_db", nf, 2)
    # source paths
    out += ["", "## Source paths: allowed against the layout", "",
            f"Allowed: what costs a device {t['source_r_share']:.0%} of its gm "
            f"(R = {t['source_r_share']} / gm at typical).", "",
            "| path | allowed ohm | squares (nom) ohm | RC view (nom) ohm |", "|---|---|---|---|"]
    sq = read_json(B / "squares.json")
    rc = read_json(B / "ext" / "nom" / "lna_fb.rc.json")
    for dev, pin, key in (("mn", "VSS", "nfet_01v8_lvt:VSS"), ("mp", "VDD", "pfet_01v8_lvt:VDD")):
        s = sq["styles"]["nom"][pin]["ohm"] if sq else None
        r = rc["supply_paths"][key]["ohm"] if rc else None
        out.append(f"| {dev.upper()} sources -> {pin} | {rec['r_source_max'][dev]:.2f} | "
                   f"{'-' if s is None else f'{s:.2f}'} | {'-' if r is None else f'{r:.2f}'} |")
    lay = read_json(B / "layout.json")
    out += ["", "## Area", ""]
    if lay and "split_um2" in lay:
        sp = lay["split_um2"]
        out += [f"Cell {lay['width_um']:.2f} x {lay['height_um']:.2f} um = {lay['area_mm2']:.5f} mm2 "
                f"(limit {next(r for r in spec['rows'] if r['id'] == 'area_mm2')['limit']} mm2). "
                "Footprints (um2; the MiM plates sit over the core, so they overlap the devices):", "",
                "| MiM plates | devices (under MiM) | poly resistors | tap rings | not under a plate (routing, lanes) |",
                "|---|---|---|---|---|",
                f"| {sp['mim_plates']:.0f} | {sp['devices']:.0f} ({sp['devices_under_mim']:.0f}) | "
                f"{sp['resistors']:.0f} | {sp['tap_rings']:.0f} | {sp['outside_mim']:.0f} |"]
    else:
        out.append("(no layout figures in build/lna_fb/layout.json)")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    return report_common.main("lna_fb", render, argv)


if __name__ == "__main__":
    sys.exit(main())
