"""lna_fb sized from theory: spec conditions + device tables + fitted gamma -> params/lna_fb.yaml.

    python -m zaslimlna.sizing.lna_fb [--check | --record FILE]     (make sizing CELL=lna_fb)

Writes params/lna_fb.yaml (what the netlist and layout read); `--record` writes the design record
build/lna_fb/sizing.json instead, which zaslimlna/sizing/report_lna_fb.py turns into
reports/lna_fb/sizing.md beside the measured figures. The design choices are data: params/sizing/lna_fb.yaml. Fields of params/lna_fb.yaml listed under
`hand_tuned` (with a written reason) are kept from the committed file; everything else is
this code's. `--check` compares instead of writing (tests/test_sizing.py).

Equations (low frequency: coupling capacitors short, device capacitances open):
  input match   Rin = (Rf + ro) / (1 + Gm ro) = Rin_target  ->  Rf = Rin_target (1 + Gm ro) - ro
  voltage gain  Av = (Gm Rf - 1) ro / (ro + Rf)       (|V(OUT)/V(IN)|)
with Gm = gmn + gmp, ro = 1 / (gdsn + gdsp). Derivation: KCL at OUT with the input node driven:
(vo - vi)/Rf + Gm vi + vo/ro = 0 gives Av; the current into IN, (vi - vo)/Rf, gives Rin. The
noise bound: zaslimlna/sizing/nf_bounds.py. Device sizes come from the gm/Id tables (W for a
gm at a gm/Id), gamma from params/devices/gamma.yaml, R from the simulated res_high_po tables
of params/devices/, C from the kit's MiM model (kit_passives.py).

Bias and how the current moves (the hand model of `current_model`): Iref = (VDD - Vgs_r)/RREF
with Vgs_r the reference NMOS's at Iref (table); MN2 copies it into the PMOS diode MPR with the
error (Vds_MN2 - Vds_MNR) gds/Id; MP copies MPR k times with the error (Vsd_MP - Vsd_MPR) gds/Id,
where Vsd_MPR = Vsg(MPR) and Vsd_MP = VDD - Vout, Vout = Vgs(MN) (the NMOS is diode-connected
at DC through RF). gds/Id = (gm/Id)/(gm/gds) from the tables of the corner-temperature.
"""
import math
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, devices, spec as speclib, yamlio
from ..errors import FlowError
from ..noise import KELVIN
from . import common, kit_passives as kp
from .common import MODEL, NFET, PFET, claim, fingers, span
from .nf_bounds import db, shunt_feedback_factor

CELL = "lna_fb"
TARGETS = ROOT / "params" / "sizing" / "lna_fb.yaml"
PARAMS = common.params_path(CELL)
# the hand current model's stated accuracy against simulation (tables at one Vds, the mirrors'
# error linear in Vds): the claimed current range is the model's range widened by this
CURRENT_MODEL_TOL = 0.08


def load_targets(path: Path = TARGETS) -> dict:
    need = ("l_um", "finger_um", "search", "cgg_budget_f", "current_share", "ref_fingers",
            "mirror_fingers_p", "rin_target_ohm", "cin_s11_db", "cp_divider", "rbp_ohm",
            "cbyp_min_f", "lane_um", "band_um", "rf_model", "bias_res_model", "source_r_share")
    return common.need_keys(yamlio.load_file(path, "lna_fb design choices"), need, path)


# -- the bias: how the current moves over the corner-temperatures ------------------------------

def _gds_per_id(op: dict) -> float:
    return op["gm_id_s_a"] / op["gm_gds"]


def current_model(d: dict, vdd: float, corner: str, temp: int, where: Path) -> dict:
    """Branch currents of the bias and the core at one corner-temperature (tables only)."""
    l, wr = d["l_um"], d["w_ref"]
    r = devices.resistance(d["bias_res_model"], d["rref_l"], corner, temp, where)
    # Iref = (VDD - Vgs_r(Iref)) / R: bisection on the reference branch
    lo, hi = 1e-7, vdd / r
    for _ in range(60):
        i = (lo + hi) / 2
        vgs = devices.at_density(NFET, l, i / wr, corner, temp, where)["vgs_v"]
        lo, hi = (i, hi) if (vdd - vgs) / r > i else (lo, i)
    iref = (lo + hi) / 2
    opr = devices.at_density(NFET, l, iref / wr, corner, temp, where)
    # MN2 -> MPR, then MPR -> MP (k); the core current appears on both sides: fixed point
    i_mpr = iref
    core = d["k"] * iref
    for _ in range(30):
        op_pr = devices.at_density(PFET, l, i_mpr / d["w_mpr"], corner, temp, where)
        vds_mn2 = vdd - op_pr["vgs_v"]
        i_mpr = iref * (1 + (vds_mn2 - opr["vgs_v"]) * _gds_per_id(opr))
        op_n = devices.at_density(NFET, l, core / d["wn"], corner, temp, where)
        op_p = devices.at_density(PFET, l, core / d["wp"], corner, temp, where)
        vout = op_n["vgs_v"]
        new = d["k"] * i_mpr * (1 + ((vdd - vout) - op_pr["vgs_v"]) * _gds_per_id(op_p))
        if abs(new - core) < 1e-9:
            break
        core = new
    return {"iref": iref, "i_mpr": i_mpr, "core": core, "total": core + iref + i_mpr,
            "vout": vout, "vsg_mpr": op_pr["vgs_v"], "op_n": op_n, "op_p": op_p}


# -- the small-signal design at one corner-temperature ----------------------------------------

def stage(d: dict, cur: dict, rs: float, corner: str, temp: int, where: Path,
          gamma_path: Path) -> dict:
    l = d["l_um"]
    op_n, op_p = cur["op_n"], cur["op_p"]
    gmn, gmp = cur["core"] * op_n["gm_id_s_a"], cur["core"] * op_p["gm_id_s_a"]
    gds = gmn / op_n["gm_gds"] + gmp / op_p["gm_gds"]
    gm, ro = gmn + gmp, 1 / gds
    rf = devices.resistance(d["rf_model"], d["rf_l"], corner, temp, where)
    gn = devices.gamma(NFET, l, op_n["gm_id_s_a"], corner, temp, gamma_path)["gamma_gm"]
    gp = devices.gamma(PFET, l, op_p["gm_id_s_a"], corner, temp, gamma_path)["gamma_gm"]
    f = shunt_feedback_factor(rs, rf, gmn, gmp, gds, gn, gp, temp + KELVIN)
    return {"gmn": gmn, "gmp": gmp, "gm": gm, "ro": ro, "rf": rf, "gamma_n": gn, "gamma_p": gp,
            "rin": (rf + ro) / (1 + gm * ro), "av": (gm * rf - 1) * ro / (ro + rf),
            "nf_bound_db": db(f),
            # the gates' total capacitance: the tables' .ac Cgg per um (overlaps included)
            "cgg": op_n["cgg_f_um"] * d["wn"] + op_p["cgg_f_um"] * d["wp"],
            "cgg_p": op_p["cgg_f_um"] * d["wp"]}


def _candidate(gn: float, gp: float, t: dict, spec: dict, where: Path, gamma_path: Path) -> dict:
    c = spec["conditions"]
    vdd, rs = c["supply_v"], c["source_ohm"]
    limit = next(r for r in spec["rows"] if r["id"] == "idd_ma")
    i_max = speclib.limit(limit) * 1e-3 * t["current_share"]
    pairs = speclib.corner_list(spec, "full", "smallsig")
    l, fw = t["l_um"], t["finger_um"]
    d = {"l_um": l, "gm_id_n": gn, "gm_id_p": gp, "rf_model": t["rf_model"],
         "bias_res_model": t["bias_res_model"], "w_ref": t["ref_fingers"] * fw}
    core = 2e-3
    for _ in range(6):  # size at the typical core current, then scale it to the current budget
        nn = fingers(devices.size_for(NFET, l, core * gn, gn, where=where)["w_um"], fw)
        nfp = fingers(devices.size_for(PFET, l, core * gp, gp, where=where)["w_um"], fw, 4)
        d.update(nf_n=nn, wn=nn * fw, nf_p=nfp, wp=nfp * fw, nf_pr=t["mirror_fingers_p"],
                 w_mpr=t["mirror_fingers_p"] * fw)
        d["k"] = nfp / t["mirror_fingers_p"]
        iref = core / d["k"]
        vgs_r = devices.at_density(NFET, l, iref / d["w_ref"], "tt", 27, where)["vgs_v"]
        d["rref_l"] = devices.res_length(d["bias_res_model"], (vdd - vgs_r) / iref, where=where)
        # Rf from the match at typical
        op_n = devices.at_density(NFET, l, core / d["wn"], "tt", 27, where)
        op_p = devices.at_density(PFET, l, core / d["wp"], "tt", 27, where)
        gm = core * (op_n["gm_id_s_a"] + op_p["gm_id_s_a"])
        ro = 1 / (core * (op_n["gm_id_s_a"] / op_n["gm_gds"] + op_p["gm_id_s_a"] / op_p["gm_gds"]))
        rin = t["rin_target_ohm"]
        d["rf_l"] = devices.res_length(d["rf_model"], rin * (1 + gm * ro) - ro, where=where)
        currents = {(k, tc): current_model(d, vdd, k, tc, where) for k, tc in pairs}
        d["core_tt27"] = core          # the core current these sizes were made for
        scale = i_max / max(cur["total"] for cur in currents.values())
        if abs(scale - 1) < 0.005:
            break
        core *= scale
    d["corners"] = {key: {"current": cur, "stage": stage(d, cur, rs, *key, where, gamma_path)}
                    for key, cur in currents.items()}
    d["worst_nf_db"] = max(v["stage"]["nf_bound_db"] for v in d["corners"].values())
    d["cgg_tt27"] = d["corners"][("tt", 27)]["stage"]["cgg"]
    return d


def design(spec: dict | None = None, targets: dict | None = None,
           where: Path = devices.PARAMS, gamma_path: Path | None = None,
           targets_path: Path = TARGETS) -> dict:
    """Search gm/Id of both devices for the lowest worst-corner NF bound inside the input
    capacitance budget, at the current the budget allows; then size the passives."""
    spec = spec or speclib.load()
    t = targets or load_targets()
    gamma_path = gamma_path or where / "gamma.yaml"
    c = spec["conditions"]
    rs, f_lo = c["source_ohm"], c["band_hz"][0]
    tried, best = [], None
    for gn in np.arange(*span(t["search"]["gm_id_n"])):
        for gp in np.arange(*span(t["search"]["gm_id_p"])):
            try:
                d = _candidate(float(gn), float(gp), t, spec, where, gamma_path)
            except FlowError as exc:       # a density outside a table: not a candidate
                tried.append((float(gn), float(gp), None, None, str(exc)))
                continue
            ok = d["cgg_tt27"] <= t["cgg_budget_f"]
            tried.append((float(gn), float(gp), d["worst_nf_db"], d["cgg_tt27"], "" if ok else "C"))
            if ok and (best is None or d["worst_nf_db"] < best["worst_nf_db"]):
                best = d
    if best is None:
        computed = [r for r in tried if r[2] is not None]
        if not computed:
            first = next(r for r in tried)
            raise FlowError(f"{targets_path}: every gm/Id pair of the search leaves the device "
                            f"data, e.g. gm/Id n {first[0]:g}, p {first[1]:g}: {first[4]}")
        raise FlowError(f"{targets_path}: no gm/Id pair of the search meets cgg_budget_f = "
                        f"{t['cgg_budget_f']:g} F")
    d = best
    d["rs_ohm"] = rs
    st = d["corners"][("tt", 27)]["stage"]
    # CIN: its reactance alone takes |S11| to cin_s11_db at f_lo: X = 2 Rs g / sqrt(1 - g^2)
    g = 10 ** (t["cin_s11_db"] / 20)
    x = 2 * rs * g / math.sqrt(1 - g * g)
    d["cin_f"] = 1 / (2 * math.pi * f_lo * x)
    d["cp_f"] = st["cgg_p"] * t["cp_divider"] / (1 - t["cp_divider"])
    d["rbp_l"] = devices.res_length(t["bias_res_model"], t["rbp_ohm"], where=where)
    for name in ("cin", "cp"):
        d[f"{name}_side"] = kp.mim_square(d[f"{name}_f"])
    # CBYP fills the rest of the column under CP, over the devices (its VSS plate shields them):
    # CP's width, and the height left by CIN's side less CP, the lane and the band
    d["cbyp_w"] = d["cp_side"]
    d["cbyp_l"] = round(d["cin_side"] - d["cp_side"] - t["lane_um"] - t["band_um"], 1)
    d["cbyp_f"] = kp.mim_value(d["cbyp_w"], d["cbyp_l"])
    if d["cbyp_f"] < t["cbyp_min_f"]:
        raise FlowError(f"{TARGETS}: the column leaves CBYP {d['cbyp_f'] * 1e12:.2f} pF, below "
                        f"cbyp_min_f = {t['cbyp_min_f']:g} F")
    d["r_source_max"] = {"mn": t["source_r_share"] / st["gmn"], "mp": t["source_r_share"] / st["gmp"]}
    d["tried"] = tried
    d["targets"] = t
    return d


def params_from(d: dict) -> dict:
    """params/lna_fb.yaml from the design (widths are total widths, um)."""
    t, l = d["targets"], d["l_um"]
    fw, rf_ = t["finger_um"], t["ref_fingers"]

    def fet(dev, nf):
        return {"model": MODEL[dev], "w": round(nf * fw, 3), "l": l, "nf": nf}

    def mim(side):
        return {"model": "sky130_fd_pr__cap_mim_m3_1", "w": side, "l": side}

    from ..layout import rules
    # half of the shared source/drain strip the MOS generator draws (licon + 2 x licon.11)
    sd_half = rules.snap((rules.cut("licon") + 2 * rules.space("diff_licon", "gate")) / 2)
    return {
        "cell": "lna_fb",
        "pins": ["IN", "OUT", "VDD", "VSS"],
        "sd_half": sd_half,
        "devices": {
            "mn": fet(NFET, d["nf_n"]), "mp": fet(PFET, d["nf_p"]),
            "mpr": fet(PFET, d["nf_pr"]), "mnr": fet(NFET, rf_), "mn2": fet(NFET, rf_),
            "rf": {"model": d["rf_model"], "l": d["rf_l"]},
            "rref": {"model": d["bias_res_model"], "l": d["rref_l"]},
            "rbp": {"model": d["bias_res_model"], "l": d["rbp_l"]},
            "cin": mim(d["cin_side"]), "cp": mim(d["cp_side"]),
            "cbyp": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": d["cbyp_w"], "l": d["cbyp_l"]},
        },
    }


HEADER = """# lna_fb: inverter with resistive shunt feedback and a current-mirror bias (issue 7).
# WRITTEN BY `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py) from spec/lna.yaml,
# params/sizing/lna_fb.yaml and params/devices/; see reports/lna_fb/sizing.md. Do not edit a
# field by hand unless it goes under `hand_tuned` with its reason (the sizing test enforces it).
# One source of sizes: the netlist template and the layout generator both read this file.
# Widths are TOTAL widths in um (W = finger width * nf), lengths in um.
"""


def record(d: dict) -> dict:
    """The design as JSON-able data (build/lna_fb/sizing.json), what the report and tests read."""
    corners = []
    for (k, tc), v in d["corners"].items():
        c, st = v["current"], v["stage"]
        corners.append({"corner": k, "temp_c": tc, "i_total_ma": c["total"] * 1e3,
                        "i_core_ma": c["core"] * 1e3, "i_ref_ua": c["iref"] * 1e6,
                        "vout_v": c["vout"], "vsg_mpr_v": c["vsg_mpr"],
                        "gm_id_n": c["op_n"]["gm_id_s_a"], "gm_id_p": c["op_p"]["gm_id_s_a"],
                        **{k2: st[k2] for k2 in ("gmn", "gmp", "ro", "rf", "rin", "av", "gamma_n",
                                                 "gamma_p", "nf_bound_db", "cgg")}})
    lo = min(c["i_total_ma"] for c in corners)
    hi = max(c["i_total_ma"] for c in corners)
    keep = ("l_um", "gm_id_n", "gm_id_p", "nf_n", "nf_p", "wn", "wp", "k", "core_tt27", "rf_l", "rref_l",
            "rbp_l", "cin_f", "cp_f", "cbyp_f", "cin_side", "cp_side", "cbyp_w", "cbyp_l",
            "worst_nf_db", "cgg_tt27", "r_source_max", "rf_model", "bias_res_model")
    # the hand figures at their worst corner-temperature, low frequency (the milestone reads them)
    rs = d["rs_ohm"]
    hand = {"worst_gain_db": min(20 * math.log10(c["av"]) for c in corners),
            "worst_s11_db": max(20 * math.log10(abs(c["rin"] - rs) / (c["rin"] + rs)) for c in corners)}
    return {**{k: d[k] for k in keep}, **hand, "corners": corners, "tried": d["tried"],
            "targets": d["targets"], "current_model_tol": CURRENT_MODEL_TOL,
            "claimed_current_ma": claim([lo, hi], CURRENT_MODEL_TOL)}


def summary(d: dict) -> str:
    st = d["corners"][("tt", 27)]["stage"]
    return (f"lna_fb sized: gm/Id n {d['gm_id_n']:g} p {d['gm_id_p']:g}, core {d['core_tt27'] * 1e3:.2f} mA, "
            f"Wn {d['wn']:g} Wp {d['wp']:g} um, Rf {st['rf']:.0f} ohm, NF bound worst "
            f"{d['worst_nf_db']:.2f} dB, Cgg {d['cgg_tt27'] * 1e12:.2f} pF")


# -- the bound at a simulated operating point (tests/test_nf_bound.py) --------------------------

def op_deck(params: dict) -> dict:
    """MN's and MP's gm, gds, Id, and RF's value from a copy of it with 1 mV across (it carries
    no DC current in the cell)."""
    d = params["devices"]
    n, p = d["mn"]["model"], d["mp"]["model"]
    return {"lines": ["VRF rfa 0 dc 1m", f"XRFCOPY rfa 0 0 {d['rf']['model']} l={d['rf']['l']}"],
            "vectors": {"gmn": f"@m.xdut.xmn.m{n}[gm]", "gdsn": f"@m.xdut.xmn.m{n}[gds]",
                        "idn": f"@m.xdut.xmn.m{n}[id]", "gmp": f"@m.xdut.xmp.m{p}[gm]",
                        "gdsp": f"@m.xdut.xmp.m{p}[gds]", "idp": f"@m.xdut.xmp.m{p}[id]",
                        "rf": "-1m / i(VRF)"}}


def bound_factor(op: dict, corner: str, temp: int, params: dict, spec: dict) -> float:
    l = params["devices"]["mn"]["l"]
    gn = devices.gamma(NFET, l, op["gmn"] / op["idn"], corner, temp)["gamma_gm"]
    gp = devices.gamma(PFET, l, op["gmp"] / op["idp"], corner, temp)["gamma_gm"]
    return shunt_feedback_factor(spec["conditions"]["source_ohm"], op["rf"], op["gmn"], op["gmp"],
                                 op["gdsn"] + op["gdsp"], gn, gp, temp + KELVIN)


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
