"""reports/lna_cg/sizing.md: the hand design (build/lna_cg/sizing.json) beside the pre-layout benches.

    python -m zaslimlna.sizing.report_lna_cg FORM OUT.md

Measured figures are read from the form's pre-layout bench JSON (build/lna_cg/bench-FORM/pre/);
a missing one is a FlowError naming the file, one the form does not run there says so. The
rival has no layout (spec/rivals.yaml laid_out: false): no post or area columns.
"""
import math
import sys

from .. import devices, spec as speclib
from ..noise import KELVIN, T0
from . import report_common
from .common import NFET, PFET
from .report_common import (NOTES_TITLE, Measured, current_test_text, fmt, laid_out_text, no_layout,
                            skew_not_run)
from ..report_data import made_at

CELL = "lna_cg"
# the binding rows a corner-temperature measures, and how its band is folded (spec/lna.yaml)
ROWS = ("nf_db", "s11_db", "gain_db", "idd_ma", "iip3_dbm")
# a sized search point's note (lna_cg.py `search`): why it was not kept, "" if it was
NOTES = {"": "", "S11": "S11 over the limit", "fault": "W/4 fault hidden",
         "S11,fault": "S11; W/4 fault hidden"}


def _res(r) -> str:
    name = r["model"].split("__")[1]
    n = r.num("parallel")
    return f"{name} l = {r.num('l')} um" + (f" x {n} in parallel" if n > 1 else "")


def _row_check(spec: dict, sim: Measured) -> list[tuple]:
    """(row, limit, worst measured, where, (corner-temperatures missed, measured)) for each
    binding row the benches measure, over the pairs the form runs its bench at."""
    out = []
    for r in spec["rows"]:
        if r["id"] not in ROWS:
            continue
        lim = speclib.limit(r)
        vals = [(v, k) for k, v in sim.figures(r["id"])]
        worst = max(vals) if r["dir"] == "max" else min(vals)
        missed = sum(1 for v, _ in vals if (v > lim if r["dir"] == "max" else v < lim))
        out.append((r, lim, worst[0], worst[1], (missed, len(vals))))
    return out


def _signed(v: float) -> str:
    """A difference to 0.1 dB with its sign (no -0.0)."""
    return f"{round(v, 1) + 0.0:+.1f}"


def _where(x) -> str:
    return f"{x['corner'].upper()} {x['temp_c']} C"


def _rin_window(rs: float, x_ohm: float, s11_db: float) -> tuple[float, float]:
    """The real Rin behind a series reactance x_ohm whose |S11| against rs is at most s11_db:
    (R - Rs)^2 + X^2 <= g^2 ((R + Rs)^2 + X^2), a quadratic in R."""
    g2 = 10 ** (s11_db / 10)
    a, b = 1 - g2, -2 * rs * (1 + g2)
    c = (1 - g2) * (rs * rs + x_ohm * x_ohm)
    disc = b * b - 4 * a * c
    if disc < 0:
        return math.nan, math.nan
    return (-b - math.sqrt(disc)) / (2 * a), (-b + math.sqrt(disc)) / (2 * a)


def _topology_figures(rec: dict, tt: dict, rs: float) -> str:
    """The figures behind the topology's reasons, at the hand design's typical 27 C point."""
    l = rec["l_um"]
    gam = {dev: devices.gamma(dev, l, tt["gm_id"], "tt", 27)["gamma_gm"] for dev in (NFET, PFET)}
    i_d = tt["i_d_ma"] * 1e-3
    rb = tt["vs_v"] / i_d
    return (f"Computed for the reasons above, at typical 27 C (params/devices/gamma.yaml and the "
            f"hand design below): the fitted gamma_gm at MN's gm/Id {tt['gm_id']:.1f} S/A is "
            f"{gam[PFET]:.2f} for {PFET} against {gam[NFET]:.2f} for {NFET}; a resistor RB = Vs/Id "
            f"= {rb:.0f} ohm in place of the sink adds Rs/RB = {rs / rb:.2f} of noise factor "
            f"before its loading of S, the degenerated sink's noise at S {tt['g_sink_noise'] * rs:.2f} "
            f"(g_b Rs, RDS {tt['r_rds']:.0f} ohm).")


def _search_text(tried, corners) -> str:
    """What ruled the search's candidates out, and how NF moves with the match target, from the
    record's `tried` rows; why, from the chosen design's hand table."""
    sized = [r for r in tried if "worst_nf_db" in r]
    out = []
    hid = [r for r in sized if "fault" in r["note"]]
    if hid:
        out.append("The W/4 copy's gm falls too little for its S11 to miss (its density x4 stays "
                   f"near weak inversion) at {len(hid)} of the {len(sized)} sized candidates, from MN "
                   f"gm/Id {min(r['gm_id_main'] for r in hid):g} S/A up.")
    bad = [r for r in sized if "S11" in r["note"]]
    if bad:
        targets = sorted({r["rin_target_ohm"] for r in bad})
        tts = [x for x in corners if x["corner"] == "tt"]
        cold = min(tts, key=lambda x: x["temp_c"])
        typ = next(x for x in tts if x["temp_c"] == 27)
        out.append(f"The hand S11 rules out {len(bad)}, at Rin target "
                   + ", ".join(f"{v:g}" for v in targets) + " ohm: gm/Id, so gs, rises in the "
                   f"cold at the bias current ({100 * (cold['gs'] / typ['gs'] - 1):+.0f}% from 27 C "
                   f"to {cold['temp_c']} C at TT in the chosen design), and Rin falls with it (the "
                   "chosen design's worst hand S11 is at "
                   f"{_where(max(corners, key=lambda x: x['s11_db']))}).")
    pairs = {}
    for r in sized:
        pairs.setdefault((r["gm_id_main"], r["gm_id_sink"]), []).append(
            (r["rin_target_ohm"], r["worst_nf_db"]))
    rising = sum(1 for v in pairs.values()
                 if all(b[1] > a[1] for a, b in zip(sorted(v), sorted(v)[1:])))
    out.append(("A higher target costs NF: " if rising == len(pairs) else "")
               + f"the hand NF rises with the target at {rising} of the {len(pairs)} gm/Id pairs.")
    return " ".join(out)


def render(rec: dict, spec: dict, form: str) -> str:
    c = spec["conditions"]
    t = rec["targets"]
    corners = rec["corners"]
    no_layout(CELL, "the schematic's figures only")
    tt = rec.find("corners", "tt 27 C", lambda x: x["corner"] == "tt" and x["temp_c"] == 27)
    sim = Measured(CELL, form, spec)
    db20 = lambda a: 20 * math.log10(a)
    rs, vdd = c["source_ohm"], c["supply_v"]
    f_lo = c["band_hz"][0]
    limit = {r["id"]: speclib.limit(r) for r in spec["rows"]}
    vds_tab = devices.load_table(devices.table_path(NFET, rec["l_um"]))["meta"]["vds_v"]
    out = ["# lna_cg: sizing from theory", "",
           f"Made at {made_at()}: `make sizing CELL=lna_cg` (zaslimlna/sizing/lna_cg.py writes params/lna_cg.yaml "
           "and build/lna_cg/sizing.json) and this report by `python -m "
           f"zaslimlna.sizing.report_lna_cg {form} reports/lna_cg/sizing.md` (measured columns: the "
           f"pre-layout benches of the {form} form; this rival is {laid_out_text(CELL)}: no "
           "post-layout columns, no area). Design "
           "choices, each with its reason: params/sizing/lna_cg.yaml. Device data: params/devices/ "
           "(gm/Id tables, fitted gamma, poly-resistor tables), each at the corner-temperature named.",
           "", "## Topology, and why this is the common gate's best", "", t["topology"], "",
           _topology_figures(rec, tt, rs), "",
           "Load: " + t["load"], "",
           "## Equations (low frequency: CIN short, device capacitances open)", "",
           "- Input match: the resistance into MN's source, Rin = (ro + RL) / (1 + gs ro), gs = gm + gmb "
           f"= gm (1 + eta), eta = {rec.num('eta')} (the 1/gm match of the notes, {NOTES_TITLE}, "
           "section 2.2, with the body effect and MN's ro). "
           f"Target at typical 27 C: {rec['rin_target']:g} ohm; there the hand design has gm "
           f"{tt['gm'] * 1e3:.2f} mS, gmb {tt['gmb'] * 1e3:.2f} mS, ro {tt['ro']:.0f} ohm, RL "
           f"{tt['r_rl']:.0f} ohm: Rin = ({tt['ro']:.0f} + {tt['r_rl']:.0f}) / (1 + "
           f"{tt['gs'] * 1e3:.2f} mS x {tt['ro']:.0f}) = {tt['rin']:.1f} ohm.",
           f"- Voltage gain from the pin: Av = RL / Rin = {tt['r_rl']:.0f} / {tt['rin']:.1f} = "
           f"{tt['av']:.2f} ({db20(tt['av']):.1f} dB) at low frequency: all of the current MN takes "
           "from S reaches RL. Written with the headroom: Av = (1 + eta) (gm/Id) V_RL, V_RL = Id RL "
           f"= {vdd - tt['vout_v']:.3f} V. In the band: RL -> RL || 1/(j w C_out), C_out = "
           f"{c['load_f'] * 1e15:.0f} fF + MN's gate-drain overlap = {tt['c_out'] * 1e15:.0f} fF; "
           "CIN in series with Zs (S's impedance with C_s = Cgg(MN) less its drain overlap + the "
           "sink's overlap) divides the "
           f"signal: hand worst over the band {tt['gain_db']:.1f} dB.",
           "- Headroom (gate at VDD): Vs = VDD - Vgs(MN), Vgs raised eta Vs by the body; Vds(MN) = "
           "VDD - Id RL - Vs and Vds(MNS) = Vs - Id RDS, each >= Vdsat (tables) + "
           f"{t.num('vds_margin_v')} V at every corner-temperature: RL and RDS are the largest values "
           "that allow it.",
           "- NF bound (zaslimlna/sizing/nf_bounds.py cg_factor, the notes' 1 + gamma/alpha at gm "
           "Rs = 1 with gm Rs != 1, the body effect and the load): F = 1 + (T/T0) [gamma_gm gm G / "
           "gs^2 + go_load (G + gs)^2 / (gs^2 G)], G = 1/Rs, go_load = 1/RL, gamma_gm the fitted "
           "value at MN's gm/Id at the corner-temperature. Left out (so it is a bound): induced gate "
           "noise, the sink's noise, MN's finite ro (it lowers the bound's value; gm ro = "
           f"{tt['gm'] * tt['ro']:.0f} at typical 27 C), gate and substrate resistance, the CIN and Cgs "
           "frequency effects.",
           "- Hand NF estimate: the bound plus the degenerated sink's noise g_b = (gamma_s gm_s + "
           "gm_s^2 RDS) / (1 + (1 + eta) gm_s RDS)^2 at S.",
           "- Current (hand model, tables only): Iref from VDD = Iref (RREF + RDR) + Vgs(MNR) + eta "
           "Iref RDR; the sink's Id from Vgs(MNS) + (1 + eta) Id RDS = V(GR) (RF carries no DC); MN "
           f"sets S; each table current corrected to the device's Vds by (Vds - {vds_tab:g} V) gds/Id "
           "(the tables' |Vds|).", "",
           "## Search", "",
           "MN's gm/Id, the sink's gm/Id and the match target searched; each candidate sized and "
           "biased at every corner-temperature as above. Kept: hand S11 <= "
           f"{t.num('s11_max_db')} dB at both band edges at every corner-temperature, and the W/4 copy "
           f"of MN (the specification's planted fault, at the sink's current) with hand S11 >= "
           f"{t.num('fault_s11_min_db')} dB at its worst corner-temperature. Chosen: the lowest "
           "worst-corner hand NF. " + _search_text(rec["tried"], corners), "",
           "| MN gm/Id | sink gm/Id | Rin target ohm | worst NF hand dB | worst bound dB | worst S11 dB | "
           "worst gain dB | W/4 S11 dB | note |", "|---|---|---|---|---|---|---|---|---|"]
    chosen = (rec["gm_id_main"], rec["gm_id_sink"], rec["rin_target"])
    for r in rec["tried"]:
        key = (r["gm_id_main"], r["gm_id_sink"], r["rin_target_ohm"])
        if "worst_nf_db" not in r:      # not sized: the note says why
            out.append(f"| {key[0]:g} | {key[1]:g} | {key[2]:g} | "
                       + "not sized | " * 5 + f"{r['note'][:60]} |")
            continue
        if r["note"] not in NOTES:
            raise r.fail("note", f"is {str(r['note'])!r}, not one of {sorted(NOTES)}")
        note = "**chosen**" if key == chosen else NOTES[r["note"]]
        out.append(f"| {key[0]:g} | {key[1]:g} | {key[2]:g} | {r['worst_nf_db']:.2f} | "
                   f"{r['worst_bound_db']:.2f} | {r['worst_s11_db']:.1f} | {r['worst_gain_db']:.1f} | "
                   f"{r['fault_s11_db']:.1f} | {note} |")
    fw = t.num("finger_um")
    i_lim = speclib.limit(next(r for r in spec["rows"] if r["id"] == "idd_ma"))
    out += ["", "## The design (typical, 27 C)", "",
            f"- MN: nfet_01v8_lvt, L = {rec.num('l_um')} um, {rec.num('nf_m')} fingers of {fw} um = "
            f"{rec['w_main']:g} um, gm/Id {tt['gm_id']:.1f} S/A (searched {rec['gm_id_main']:g}), "
            f"Id {tt['i_d_ma']:.3f} mA (the width from the table at that gm/Id for gm = the match's "
            f"gs / (1 + eta)); gate at VDD, source S at {tt['vs_v']:.3f} V, drain OUT at "
            f"{tt['vout_v']:.3f} V (Vds {tt['vds_main_v']:.3f} V, Vdsat {tt['vdsat_main_v']:.3f} V)",
            f"- RL: {_res(rec['rl'])}, {tt['r_rl']:.0f} ohm to VDD",
            f"- sink MNS: {rec.num('nf_s')} fingers = {rec['w_sink']:g} um at gm/Id {tt['gm_id_sink']:.1f} "
            f"(searched {rec['gm_id_sink']:g}), Vds {tt['vds_sink_v']:.3f} V (Vdsat "
            f"{tt['vdsat_sink_v']:.3f} V); RDS {_res(rec['rds'])}, {tt['r_rds']:.0f} ohm "
            f"({tt['i_d_ma'] * tt['r_rds'] / 1e3:.3f} V): its noise at S {tt['g_sink_noise'] * 1e3:.2f} "
            f"mS against the source's {1e3 / rs:.0f} mS",
            f"- reference: MNR {rec.num('nf_r')} fingers = {rec['w_ref']:g} um (k = {rec['k']:g}), RDR "
            f"{_res(rec['rdr'])} ({tt['r_rdr']:.0f} ohm = k RDS), RREF {_res(rec['rref'])} "
            f"({tt['r_rref']:.0f} ohm), Iref {tt['i_ref_ua']:.1f} uA, V(GR) {tt['vgr_v']:.3f} V",
            f"- sink gate filter: RF {_res(rec['rf'])}, CF {rec['cf_f'] * 1e12:.2f} pF "
            f"({rec.num('cf_side')} um square), corner {t['filter_hz'] / 1e6:g} MHz",
            f"- CIN {rec['cin_f'] * 1e12:.2f} pF ({rec.num('cin_side')} um square: its reactance alone "
            f"gives S11 {t.num('cin_s11_db')} dB at {c['band_hz'][0] / 1e9:g} GHz); CBYP "
            f"{t['cbyp_f'] * 1e12:g} pF ({rec.num('cbyp_side')} um square, VDD to VSS)",
            f"- current {tt['i_total_ma']:.3f} mA of {i_lim:g}: the match fixes gm, so the CG "
            "cannot turn the rest of the budget into noise or gain", "",
            "## Over the corner-temperatures (hand)", "",
            "| corner | T C | I mA | Id mA | Vs V | Vds MN V | gm/Id | gs mS | Rin ohm | RL ohm | "
            "Av dB (LF) | gain dB (band) | S11 dB | W/4 Rin ohm | W/4 S11 dB |", "|---" * 15 + "|"]
    for x in corners:
        out.append(f"| {x['corner']} | {x.num('temp_c')} | {x['i_total_ma']:.3f} | {x['i_d_ma']:.3f} | "
                   f"{x['vs_v']:.3f} | {x['vds_main_v']:.3f} | {x['gm_id']:.1f} | {x['gs'] * 1e3:.1f} | "
                   f"{x['rin']:.1f} | {x['r_rl']:.0f} | {db20(x['av']):.1f} | {x['gain_db']:.1f} | "
                   f"{x['s11_db']:.1f} | {x['fault_rin']:.0f} | {x['fault_s11_db']:.1f} |")
    lo, hi = rec["claimed_current_ma"]
    hot = max(x["temp_c"] for x in corners)
    x_cin = 1 / (2 * math.pi * f_lo * rec["cin_f"])
    win = _rin_window(rs, x_cin, limit["s11_db"])
    i_top = max(corners, key=lambda x: x["i_total_ma"])
    out += ["", "## Supply current: the claimed range against the simulation", "",
            f"Claimed: the hand model's range widened by its stated accuracy "
            f"({rec['current_model_tol']:.0%}): **{lo:.3f} to {hi:.3f} mA** "
            f"({current_test_text(CELL, spec)}).", "",
            "| corner | T C | hand mA | pre mA |", "|---|---|---|---|"]
    for x in corners:
        out.append(f"| {x['corner']} | {x.num('temp_c')} | {x['i_total_ma']:.3f} | "
                   f"{sim.cell('idd_ma', x['corner'], x['temp_c'], 3)} |")
    out += ["", "## NF: the notes' bound with the fitted gamma against the simulated NF", "",
            "The bound at the hand operating point (channel, body effect, load), the hand estimate "
            "(and the sink), the simulated NF (worst and best over the band). tests/test_nf_bound.py "
            "recomputes the bound at each simulated operating point and holds the simulated NF (best "
            "over the band) above it.", "",
            "| corner | T C | MN gm/Id | gamma_gm (fitted) | channel alone dB | bound dB | hand dB | "
            "pre NF worst dB | pre NF best dB |", "|---|---|---|---|---|---|---|---|---|"]
    for x in corners:
        c, tc = x["corner"], x["temp_c"]
        best = min(sim.value("band", c, tc).seq("nf_db").numbers(null_ok=False))
        out.append(f"| {c} | {x.num('temp_c')} | {x['gm_id']:.1f} | {x['gamma']:.2f} | "
                   f"{x['nf_channel_db']:.2f} | {x['nf_bound_db']:.2f} | {x['nf_hand_db']:.2f} | "
                   f"{sim.cell('nf_db', c, tc, 2)} | {fmt(best, 2)} |")
    out += ["", "## Gain, S11, IIP3: hand against the simulation", "",
            "| corner | T C | hand gain dB | pre gain dB | hand S11 dB | pre S11 dB | pre IIP3 dBm | "
            "pre -3 dB edge GHz |", "|---|---|---|---|---|---|---|---|"]
    for x in corners:
        c, tc = x["corner"], x["temp_c"]
        out.append(f"| {c} | {x.num('temp_c')} | {x['gain_db']:.1f} | {sim.cell('gain_db', c, tc, 1)} | "
                   f"{x['s11_db']:.1f} | {sim.cell('s11_db', c, tc, 1)} | {sim.cell('iip3_dbm', c, tc, 1)} | "
                   f"{sim.cell('f3db_hi_ghz', c, tc, 2)} |")
    dg = [(x["gain_db"] - sim.value("gain_db", x["corner"], x["temp_c"]), x) for x in corners]
    ds = [(sim.value("s11_db", x["corner"], x["temp_c"]) - x["s11_db"], x) for x in corners]
    vds = sorted(corners, key=lambda x: x["vds_main_v"])
    most = max(dg, key=lambda d: d[0])[1]
    same = (most["corner"], most["temp_c"]) == (vds[0]["corner"], vds[0]["temp_c"])
    at_most = (f"where MN's Vds is least, {most['vds_main_v']:.2f} V" if same else
               f"where MN's Vds is {most['vds_main_v']:.2f} V; least {vds[0]['vds_main_v']:.2f} V at "
               f"{_where(vds[0])}")
    out += ["", f"The hand gain less the simulated: {_signed(min(d[0] for d in dg))} to "
            f"{_signed(max(d[0] for d in dg))} dB over the corner-temperatures (most at "
            f"{_where(most)}, {at_most}): the tables give MN's ro at |Vds| = "
            f"{vds_tab:g} V, MN works at {vds[0]['vds_main_v']:.2f} to {vds[-1]['vds_main_v']:.2f} V, "
            "where BSIM's gds is higher (Rin up, Av down). The hand S11 leaves out the junctions at "
            f"S: the simulated less the hand S11 is {_signed(min(d[0] for d in ds))} to "
            f"{_signed(max(d[0] for d in ds))} dB.", ""]
    head = "Skewed sections (informative, they gate nothing; spec/lna.yaml skewed_corners)"
    if speclib.skewed_sections(spec, form):
        skew = Measured(CELL, form, spec, skewed=True)
        out += [f"{head}:", "",
                "| section | T C | I mA | NF dB | S11 dB | gain dB | IIP3 dBm |",
                "|---|---|---|---|---|---|---|"]
        for (k, tc), f in skew.items():
            out.append(f"| {k} | {tc} | {fmt(f['idd_ma'], 3)} | {fmt(f['nf_db'], 2)} | "
                       f"{fmt(f['s11_db'], 1)} | {fmt(f['gain_db'], 1)} | "
                       f"{fmt(f['iip3_dbm'], 1)} |")
        out.append("")
    elif speclib.skewed_sections(spec):
        out += [f"{head}: {skew_not_run(form)}.", ""]
    miss = [x for x in corners if x["fault_s11_db"] > limit["s11_db"]]
    at27 = [x["fault_s11_db"] for x in corners if x["temp_c"] == 27]
    worst_f = max(corners, key=lambda x: x["fault_s11_db"])
    out += ["## The specification's planted fault (MN's width / 4)", "",
            "Hand: the W/4 copy at the sink's current (the bias holds Id, so gm falls only as gm/Id "
            "does at 4x the density): its S11 per corner-temperature is in the hand table above, "
            f"worst {rec['fault_s11_db']:.1f} dB at {_where(worst_f)}, where MN's gm/Id is "
            f"{worst_f['gm_id']:.1f} S/A (kept >= {t.num('fault_s11_min_db')} by the search). It "
            f"misses the {limit['s11_db']:g} dB row at {len(miss)} of {len(corners)} corner-temperatures"
            + (" (" + ", ".join(_where(x) for x in miss) + ")" if miss else "")
            + f"; at 27 C its S11 is {min(at27):.1f} to {max(at27):.1f} dB. Its NF bound rises by "
            f"{tt['fault_nf_bound_db'] - tt['nf_bound_db']:.1f} dB at typical 27 C. "
            "tests/test_faults.py simulates the W/4 copy (at TT) and holds it to missing S11 and NF.",
            "",
            "## The rows: met, missed, and why", ""]
    out += ["| row | limit | worst pre | at | met | corner-temperatures missed |",
            "|---|---|---|---|---|---|"]
    for r, lim, worst, where, missed in _row_check(spec, sim):
        at = f"{where[0].upper()} {where[1]} C"
        met = "yes" if not missed[0] else "**no**"
        count = f"{missed[0]} of {missed[1]}"
        out.append(f"| {r['id']} | {lim:g} | {fmt(worst, 2)} | {at} | {met} | {count} |")
    out += ["", "Causes (the design record's `causes`, from the hand analysis):", ""]
    for row, why in rec["causes"].items():
        out.append(f"- **{row}**: {why}.")
    out += ["", f"The area row: this rival is {laid_out_text(CELL)}, so the comparison reports no "
            "area.", "",
            "## What limits it", "",
            "- NF: the match. gm + gmb must be ~1/Rs, so the channel's share gamma_gm gm/gs (G/gs) "
            f"is set by the fitted gamma_gm ({min(x['gamma'] for x in corners):.2f} to "
            f"{max(x['gamma'] for x in corners):.2f} for {NFET} at L = {rec.num('l_um')} um, at MN's "
            "gm/Id over the corner-temperatures) and no current lowers it; at "
            f"{hot} C it carries T/T0 = {(hot + KELVIN) / T0:.2f} and gm/Id falls at the bias "
            "current. The load adds 4 Rs/RL at the match, RL capped by the headroom.",
            "- Gain: Av = (1 + eta)(gm/Id) V_RL: V_RL <= Vgs(MN) - Vdsat - margin with the gate at "
            "the supply, and gm/Id is capped by the planted fault (the W/4 copy must miss S11: "
            "moderate inversion) and falls with temperature; a bleed that would lift it costs NF "
            "and IIP3 headroom (params/sizing/lna_cg.yaml `load`).",
            f"- S11: CIN's reactance at {f_lo / 1e9:g} GHz, {x_cin:.0f} ohm, alone leaves a real Rin "
            f"of {win[0]:.0f} to {win[1]:.0f} ohm inside the {limit['s11_db']:g} dB row (the capacitance "
            "at S left out); the hand Rin moves over temperature at the bias current, "
            f"{min(x['rin'] for x in corners):.1f} to {max(x['rin'] for x in corners):.1f} ohm over "
            "the corner-temperatures.",
            f"- Not the current: the design draws at most {i_top['i_total_ma']:.2f} mA by the hand "
            f"model ({_where(i_top)}) of the {limit['idd_ma']:g} mA."]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    return report_common.main(CELL, render, argv)


if __name__ == "__main__":
    sys.exit(main())
