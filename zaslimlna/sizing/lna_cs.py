"""lna_cs sized from theory: spec conditions + device tables + fitted gamma -> params/lna_cs.yaml.

    python -m zaslimlna.sizing.lna_cs [--check | --record FILE]     (make sizing CELL=lna_cs)

Writes params/lna_cs.yaml (what the netlist reads) and build/lna_cs/sizing.json, the design
record zaslimlna/sizing/report_lna_cs.py turns into reports/lna_cs/sizing.md. The design choices
are data: params/sizing/lna_cs.yaml. Fields listed under `hand_tuned` (with a written reason)
are kept from the committed file; everything else is this code's.

The rival: common source behind a shunt termination R1 (RF Integrated Circuits: Notes, Unit 3,
section 2.2, figure 1.1), complementary (current reuse, Gm = gmn + gmp), gain set by RL to an AC
ground (RL + CRL to VSS). Two other ways to build a CS at the same current are sized by the same
search for the comparison (`weigh`): the NMOS alone with a PMOS current-source load, and the
NMOS alone with RL to VDD.

Equations. Low frequency (coupling capacitors short, device capacitances open):
  input match   Rin = R1 || RB/(1 + A0)  ~ R1 (RB, OUT to the NMOS gate, is bias: RB/(1 + A0) >> R1)
  voltage gain  A0 = Gm / (gdsn + gdsp + 1/RL)      (|V(OUT)/V(IN)|)
  noise bound   F = 1 + (T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp + g_load) Rs / (Gm Rp)^2],
                Rp = Rs || R1, g_load = Re(1/(RL + 1/(j w CRL))) at f_lo (nf_bounds.cs_shunt_factor;
                R1 = Rs, one device, no load: the notes' 2 + 4 gamma/(gm Rs))
In the band (the hand model of `nodal`): the nodes GN, GP, OUT solved with V(IN) = 1, each gate
with its coupling capacitor, its gate capacitance (the tables' .ac Cgg per um, overlaps included)
and Cgd to OUT, RB from OUT to GN, RBP from GP to the reference, the output
with gds, the load branch, the drain capacitances and the bench's load; the input current
V(IN)/R1 + the two coupling capacitors' currents gives Zin, hence S11, and V(OUT) the gain.
Cgd (1 - A) with A lagging (the notes' phase-lag argument) puts a conductance at the input that
grows with frequency.

Bias and how the current moves (`current_model`, lna_fb's bias): Iref = (VDD - Vgs(MNR))/RREF
(MNR's Vgs from the NMOS table at Iref/W, bisection); MN2 copies it into the PMOS diode MPR with
the error (Vds_MN2 - Vds_MNR) gds/Id; MP copies MPR k times with the error
(Vsd_MP - Vsd_MPR) gds/Id, Vsd_MPR = Vsg(MPR), Vsd_MP = VDD - Vout, Vout = Vgs(MN) at the core
current (MN is diode-connected at DC through RB). gds/Id = (gm/Id)/(gm/gds) of the tables.
"""
import math
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, devices, spec as speclib, yamlio
from ..errors import FlowError
from ..noise import KELVIN, T0
from . import common, kit_passives as kp
from .common import MIM, MODEL, NFET, PFET, claim, fingers, span
from .nf_bounds import cs_shunt_factor, db

CELL = "lna_cs"
TARGETS = ROOT / "params" / "sizing" / "lna_cs.yaml"
PARAMS = common.params_path(CELL)
# the hand current model's stated accuracy against simulation (tables at one Vds, the mirrors'
# error linear in Vds, the reference resistor from its table): the claimed range is the model's
# range widened by this
CURRENT_MODEL_TOL = 0.08
FINGER_MULTIPLE = 4        # MN's nf and MP's: the planted fault divides MN by 4 (nf too)
# the ways to build the CS stage that the search sizes (the first is the cell)
VARIANTS = {
    "inverter": "NMOS and PMOS both driven (current reuse), RL + CRL to VSS",
    "nmos_pmos_load": "NMOS driven, PMOS current source (gate at AC ground) as the DC load, RL + CRL",
    "nmos_res_load": "NMOS driven, RL to VDD carries the current (no PMOS)",
}


def load_targets(path: Path = TARGETS) -> dict:
    t = yamlio.load_file(path, "lna_cs design choices")
    return common.need_keys(t, (
        "topology", "l_um", "finger_um", "search", "current_share", "ref_fingers",
        "mirror_fingers_p", "s11_target_db", "gain_target_db", "gate_divider", "crl_x_ratio",
        "rb_over_rs", "rbp_ohm", "r_l_min_um", "r1_model", "rl_model", "bias_res_model", "cbyp_f",
        "headroom_v", "device_c_f_per_um"), path)


# -- resistors: a value as equal fingers in parallel ------------------------------------------

def parallel_resistor(model: str, r_ohm: float, l_min: float, where: Path) -> dict:
    """The fewest equal fingers, each at least l_min long, that make r_ohm in parallel."""
    r_min = devices.resistance(model, l_min, where=where)
    n = max(1, math.ceil(r_min / r_ohm - 1e-9))
    return {"model": model, "n": n, "l": devices.res_length(model, n * r_ohm, where=where)}


def resistor_value(res: dict, corner: str, temp: int, where: Path) -> float:
    return devices.resistance(res["model"], res["l"], corner, temp, where) / res["n"]


# -- the bias: how the current moves over the corner-temperatures ------------------------------

def _gds_per_id(op: dict) -> float:
    return op["gm_id_s_a"] / op["gm_gds"]


def _iref(d: dict, vdd: float, corner: str, temp: int, where: Path) -> tuple[float, dict]:
    """Iref = (VDD - Vgs_r(Iref)) / RREF: bisection on the reference branch; with MNR's op."""
    l = d["l_um"]
    r = devices.resistance(d["bias_res_model"], d["rref_l"], corner, temp, where)
    lo, hi = 1e-7, vdd / r
    for _ in range(60):
        i = (lo + hi) / 2
        vgs = devices.at_density(NFET, l, i / d["w_nr"], corner, temp, where)["vgs_v"]
        lo, hi = (i, hi) if (vdd - vgs) / r > i else (lo, i)
    iref = (lo + hi) / 2
    return iref, devices.at_density(NFET, l, iref / d["w_nr"], corner, temp, where)


def current_model(d: dict, vdd: float, corner: str, temp: int, where: Path) -> dict:
    """Branch currents of the reference and the pair at one corner-temperature (tables only)."""
    l = d["l_um"]
    iref, op_r = _iref(d, vdd, corner, temp, where)
    # MN2 -> MPR, then MPR -> MP (k); the core current appears on both sides: fixed point
    i_mpr = iref
    core = d["k"] * iref
    for _ in range(30):
        op_pr = devices.at_density(PFET, l, i_mpr / d["w_pr"], corner, temp, where)
        i_mpr = iref * (1 + ((vdd - op_pr["vgs_v"]) - op_r["vgs_v"]) * _gds_per_id(op_r))
        op_n = devices.at_density(NFET, l, core / d["wn"], corner, temp, where)
        op_p = devices.at_density(PFET, l, core / d["wp"], corner, temp, where)
        vout = op_n["vgs_v"]
        new = d["k"] * i_mpr * (1 + ((vdd - vout) - op_pr["vgs_v"]) * _gds_per_id(op_p))
        if abs(new - core) < 1e-9:
            break
        core = new
    return {"iref": iref, "i_mpr": i_mpr, "core": core, "total": core + iref + i_mpr,
            "vout": vout, "vsg_mpr": op_pr["vgs_v"], "op_n": op_n, "op_p": op_p}


def current_model_res(d: dict, vdd: float, corner: str, temp: int, where: Path) -> dict:
    """The RL-to-VDD variant: MN copies MNR directly (one branch), k = nf_n / nf_nr, with the
    mirror's error taken at mid-rail (RL, and so the drain's DC, is sized after the current)."""
    iref, op_r = _iref(d, vdd, corner, temp, where)
    core = d["k"] * iref
    op_n = devices.at_density(NFET, d["l_um"], core / d["wn"], corner, temp, where)
    core *= 1 + (vdd / 2 - op_r["vgs_v"]) * _gds_per_id(op_n)
    op_n = devices.at_density(NFET, d["l_um"], core / d["wn"], corner, temp, where)
    return {"iref": iref, "i_mpr": 0.0, "core": core, "total": core + iref, "vout": vdd / 2,
            "vsg_mpr": 0.0, "op_n": op_n, "op_p": None}


# -- the small-signal stage --------------------------------------------------------------------

def device_caps(d: dict, cur: dict) -> dict:
    """Gate (total: the tables' .ac Cgg at the density, overlaps included), Cgd and drain
    capacitances of MN and MP at this operating point."""
    dc = d["targets"]["device_c_f_per_um"]
    out = {f"{c}_p": 0.0 for c in ("cgg", "cgd", "cdd")}
    for dev, key, w in ((NFET, "n", d["wn"]), (PFET, "p", d["wp"])):
        op = cur[f"op_{key}"]
        if op is None:
            continue
        out[f"cgg_{key}"] = op["cgg_f_um"] * w
        out[f"cgd_{key}"] = dc[dev]["cgd"] * w
        out[f"cdd_{key}"] = dc[dev]["cdd"] * w
    return out


def small_signal(d: dict, cur: dict) -> dict:
    """gm and gds of both devices (zero for a device the variant has not) and their capacitances,
    with the coupling capacitors and the bias resistors at their nominal values."""
    op_n, op_p = cur["op_n"], cur["op_p"]
    gmn = cur["core"] * op_n["gm_id_s_a"]
    gmp = cur["core"] * op_p["gm_id_s_a"] if op_p else 0.0
    return {"gmn": gmn, "gmp": gmp, "gdsn": gmn / op_n["gm_gds"],
            "gdsp": gmp / op_p["gm_gds"] if op_p else 0.0, "drive_p": d["variant"] == "inverter",
            "cin": d["cin_f"], "cp": d["cp_f"], "crl": d["crl_f"], "rb": d["rb_ohm"],
            "rbp": d["rbp_ohm"], **device_caps(d, cur)}


def nodal(f_hz: float, s: dict, c_load: float) -> tuple[complex, complex]:
    """(Zin, V(OUT)/V(IN)) at f_hz: GN, GP (when the input drives it, else an AC ground) and OUT
    solved with V(IN) = 1 (see the module docstring). CRL None: RL goes to an AC ground."""
    jw = 2j * math.pi * f_hz
    grb = 1 / s["rb"]
    y_load = 1 / s["rl"] if s["crl"] is None else 1 / (s["rl"] + 1 / (jw * s["crl"]))
    # every capacitance at OUT on its diagonal (the drain's includes Cgd); Cgd off it to the gates
    y_out = (s["gdsn"] + s["gdsp"] + y_load + grb
             + jw * (c_load + s["cdd_n"] + s["cdd_p"]))
    cin = s["cin"]
    if s["drive_p"]:
        cp = s["cp"]
        a = np.array([
            [jw * (cin + s["cgg_n"]) + grb, 0, -(jw * s["cgd_n"] + grb)],
            [0, jw * (cp + s["cgg_p"]) + 1 / s["rbp"], -jw * s["cgd_p"]],
            [s["gmn"] - jw * s["cgd_n"] - grb, s["gmp"] - jw * s["cgd_p"], y_out]], dtype=complex)
        vgn, vgp, vo = np.linalg.solve(a, np.array([jw * cin, jw * cp, 0], dtype=complex))
        y_in = 1 / s["r1"] + jw * cin * (1 - vgn) + jw * cp * (1 - vgp)
    else:
        a = np.array([
            [jw * (cin + s["cgg_n"]) + grb, -(jw * s["cgd_n"] + grb)],
            [s["gmn"] - jw * s["cgd_n"] - grb, y_out]], dtype=complex)
        vgn, vo = np.linalg.solve(a, np.array([jw * cin, 0], dtype=complex))
        y_in = 1 / s["r1"] + jw * cin * (1 - vgn)
    return 1 / y_in, vo


def s11_db(zin: complex, rs: float) -> float:
    return 20 * math.log10(abs((zin - rs) / (zin + rs)))


def load_conductance(rl: float, crl: float | None, f_hz: float) -> float:
    """Re(1/(RL + 1/(j w CRL))): the load branch's noise conductance, least at the lowest f."""
    if crl is None:
        return 1 / rl
    w = 2 * math.pi * f_hz
    return rl / (rl * rl + 1 / (w * crl) ** 2)


def stage(d: dict, cur: dict, spec: dict, corner: str, temp: int, where: Path,
          gamma_path: Path) -> dict:
    """The small-signal figures of the hand model at one corner-temperature."""
    c = spec["conditions"]
    rs, f_lo = c["source_ohm"], c["band_hz"][0]
    l = d["l_um"]
    s = {**small_signal(d, cur), "r1": resistor_value(d["r1"], corner, temp, where),
         "rl": resistor_value(d["rl"], corner, temp, where),
         "rb": devices.resistance(d["bias_res_model"], d["rb_l"], corner, temp, where),
         "rbp": devices.resistance(d["bias_res_model"], d["rbp_l"], corner, temp, where)}
    s["gamma_n"] = devices.gamma(NFET, l, cur["op_n"]["gm_id_s_a"], corner, temp, gamma_path)["gamma_gm"]
    s["gamma_p"] = (devices.gamma(PFET, l, cur["op_p"]["gm_id_s_a"], corner, temp, gamma_path)["gamma_gm"]
                    if cur["op_p"] else 0.0)
    # a PMOS that does not amplify is a noise current at the output, like the load's
    gmp_sig = s["gmp"] if s["drive_p"] else 0.0
    s["g_load"] = load_conductance(s["rl"], s["crl"], f_lo)
    g_noise = s["g_load"] + (0.0 if s["drive_p"] else s["gamma_p"] * s["gmp"])
    s["nf_bound_db"] = db(cs_shunt_factor(rs, s["r1"], s["gmn"], gmp_sig, s["gamma_n"],
                                          s["gamma_p"], temp + KELVIN, g_noise))
    s["av0"] = (s["gmn"] + gmp_sig) / (s["gdsn"] + s["gdsp"] + 1 / s["rl"])
    band = [nodal(f, s, c["load_f"]) for f in d["band_f"]]
    s["s11_band_db"] = [s11_db(z, rs) for z, _ in band]
    s["gain_band_db"] = [20 * math.log10(abs(a)) for _, a in band]
    z_hi = band[-1][0]
    s["zin_fhi"] = [z_hi.real, z_hi.imag]
    # the input's shunt capacitance at f_hi, as the S11 rule of thumb counts it
    s["cin_eff_fhi"] = (1 / z_hi).imag / (2 * math.pi * d["band_f"][-1])
    return s


def worst_gain_fhi(inputs: dict, rl: float, crl: float | None, rl_scale: dict, f_hi: float,
                   c_load: float) -> float:
    """The worst corner-temperature's hand gain (dB) at f_hi with RL (typical; each corner's
    scaled by its resistor table) and CRL."""
    return min(20 * math.log10(abs(nodal(f_hi, {**s, "rl": rl * rl_scale[k], "crl": crl},
                                         c_load)[1])) for k, s in inputs.items())


# -- the sizing of one gm/Id pair (R1 aside: it moves the match and the noise, not the gain) ----

def sized(gn: float, gp: float, t: dict, spec: dict, where: Path,
          variant: str = "inverter") -> dict:
    """Widths and the reference at the current budget, then RL for the gain target at f_hi at
    the worst corner-temperature, with the coupling capacitors, RB and CRL that go with it."""
    c = spec["conditions"]
    vdd, rs = c["supply_v"], c["source_ohm"]
    row = next(r for r in spec["rows"] if r["id"] == "idd_ma")
    i_max = speclib.limit(row) * 1e-3 * t["current_share"]
    pairs = speclib.corner_list(spec, "full", "smallsig")
    l, fw = t["l_um"], t["finger_um"]
    f_lo, f_hi = c["band_hz"]
    has_p = variant != "nmos_res_load"
    d = {"variant": variant, "l_um": l, "gm_id_n": gn, "gm_id_p": gp if has_p else None,
         "bias_res_model": t["bias_res_model"], "targets": t,
         "band_f": [float(f) for f in np.linspace(f_lo, f_hi, 7)],
         "nf_nr": t["ref_fingers"], "w_nr": t["ref_fingers"] * fw,
         "nf_pr": t["mirror_fingers_p"], "w_pr": t["mirror_fingers_p"] * fw}
    model = current_model if has_p else current_model_res
    core = 2e-3
    for _ in range(8):  # size at the typical core current, then scale it to the current budget
        nn = fingers(devices.size_for(NFET, l, core * gn, gn, where=where)["w_um"], fw, FINGER_MULTIPLE)
        nfp = (fingers(devices.size_for(PFET, l, core * gp, gp, where=where)["w_um"], fw, FINGER_MULTIPLE)
               if has_p else 0)
        d.update(nf_n=nn, wn=nn * fw, nf_p=nfp, wp=nfp * fw,
                 k=nfp / t["mirror_fingers_p"] if has_p else nn / t["ref_fingers"])
        iref = core / d["k"]
        vgs_r = devices.at_density(NFET, l, iref / d["w_nr"], "tt", 27, where)["vgs_v"]
        d["rref_l"] = devices.res_length(t["bias_res_model"], (vdd - vgs_r) / iref, where=where)
        currents = {(k, tc): model(d, vdd, k, tc, where) for k, tc in pairs}
        d["core_tt27"] = core          # the core current these sizes were made for
        scale = i_max / max(cur["total"] for cur in currents.values())
        if abs(scale - 1) < 0.005:
            break
        core *= scale
    d["currents"] = currents
    d["rbp_ohm"] = t["rbp_ohm"]
    d["rbp_l"] = devices.res_length(t["bias_res_model"], t["rbp_ohm"], where=where)
    tt = currents[("tt", 27)]
    caps = device_caps(d, tt)
    rl_t = {k: devices.resistance(t["rl_model"], 1.0, *k, where) for k in pairs}
    rl_scale = {k: v / rl_t[("tt", 27)] for k, v in rl_t.items()}
    target = t["gain_target_db"]
    a = 10 ** (target / 20)
    kdiv = t["gate_divider"] / (1 - t["gate_divider"])
    dc_block = variant != "nmos_res_load"          # RL to VDD needs no CRL

    def crl(rl):
        return 1 / (2 * math.pi * f_lo * t["crl_x_ratio"] * rl) if dc_block else None

    for _ in range(4):   # the coupling capacitors and RB follow the gain, the gain RL: settle
        d["cin_f"] = kdiv * (caps["cgg_n"] + caps["cgd_n"] * a)
        d["cp_f"] = kdiv * (caps["cgg_p"] + caps["cgd_p"] * a) if variant == "inverter" else 0.0
        d["rb_ohm"] = t["rb_over_rs"] * rs * (1 + a)
        d["crl_f"] = None
        inputs = {k: {**small_signal(d, cur), "r1": math.inf} for k, cur in currents.items()}
        lo, hi = math.log(20.0), math.log(2e4)
        if worst_gain_fhi(inputs, math.exp(hi), None, rl_scale, f_hi, c["load_f"]) < target:
            raise FlowError(f"gm/Id {gn:g}, {gp:g}: the gain target {target:g} dB is out of reach "
                            "at f_hi even with an open load")
        for _ in range(30):   # log bisection: the gain rises with RL
            mid = (lo + hi) / 2
            if worst_gain_fhi(inputs, math.exp(mid), crl(math.exp(mid)), rl_scale, f_hi,
                              c["load_f"]) > target:
                hi = mid
            else:
                lo = mid
        d["rl_ohm"] = math.exp(hi)
        d["crl_f"] = crl(d["rl_ohm"])
        s = inputs[("tt", 27)]
        gm_sig = s["gmn"] + (s["gmp"] if s["drive_p"] else 0.0)
        a = gm_sig / (s["gdsn"] + s["gdsp"] + 1 / d["rl_ohm"])   # A0 at typical
    d["av0_tt27"] = a
    if not dc_block:   # RL carries the current: the drain must stay above Vdsat + headroom_v
        for (k, tc), cur in currents.items():
            vout = vdd - cur["core"] * d["rl_ohm"] * rl_scale[(k, tc)]
            if vout < cur["op_n"]["vdsat_v"] + t["headroom_v"]:
                raise FlowError(f"gm/Id {gn:g}: RL = {d['rl_ohm']:.0f} ohm leaves the drain at "
                                f"{vout:.2f} V at {k} {tc} C, below Vdsat + {t['headroom_v']:g} V")
    d["rl"] = parallel_resistor(t["rl_model"], d["rl_ohm"], t["r_l_min_um"], where)
    d["rb_l"] = devices.res_length(t["bias_res_model"], d["rb_ohm"], where=where)
    d["cgg_tt27"] = caps["cgg_n"] + (caps["cgg_p"] if variant == "inverter" else 0.0)
    return d


def with_r1(d: dict, r1_ohm: float, spec: dict, where: Path, gamma_path: Path) -> dict:
    """The sized pair with the termination R1: the hand figures at every corner-temperature."""
    t = d["targets"]
    d = {**d, "r1_target_ohm": r1_ohm,
         "r1": parallel_resistor(t["r1_model"], r1_ohm, t["r_l_min_um"], where)}
    d["corners"] = {key: {"current": cur, "stage": stage(d, cur, spec, *key, where, gamma_path)}
                    for key, cur in d["currents"].items()}
    st = [v["stage"] for v in d["corners"].values()]
    d["worst_nf_db"] = max(x["nf_bound_db"] for x in st)
    d["worst_s11_db"] = max(max(x["s11_band_db"]) for x in st)
    d["worst_gain_db"] = min(min(x["gain_band_db"]) for x in st)
    return d


def search(variant: str, spec: dict, t: dict, where: Path, gamma_path: Path,
           targets_path: Path = TARGETS) -> dict:
    """gm/Id of the devices and R1 searched for the lowest worst-corner NF bound whose hand S11
    stays inside its target over the band at every corner-temperature."""
    tried, best = [], None
    gps = np.arange(*span(t["search"]["gm_id_p"])) if variant != "nmos_res_load" else [0.0]
    for gn in np.arange(*span(t["search"]["gm_id_n"])):
        for gp in gps:
            pair = (float(gn), float(gp))
            try:
                base = sized(*pair, t, spec, where, variant)
            except FlowError as exc:       # outside a table, out of gain or headroom
                tried.append((*pair, None, None, None, str(exc)))
                continue
            for r1 in np.arange(*span(t["search"]["r1_ohm"])):
                try:
                    d = with_r1(base, float(r1), spec, where, gamma_path)
                except FlowError as exc:   # a corner's gm/Id outside the fitted gamma
                    tried.append((*pair, float(r1), None, None, str(exc)))
                    break
                ok = d["worst_s11_db"] <= t["s11_target_db"]
                tried.append((*pair, float(r1), d["worst_nf_db"], d["worst_s11_db"], "" if ok else "S11"))
                if ok and (best is None or d["worst_nf_db"] < best["worst_nf_db"]):
                    best = d
    if best is None:
        computed = [r for r in tried if r[3] is not None]
        if not computed:
            first = tried[0]
            raise FlowError(f"{targets_path}: {variant}: every point of the search fails, e.g. "
                            f"gm/Id n {first[0]:g}, p {first[1]:g}: {first[5]}")
        raise FlowError(f"{targets_path}: {variant}: no point of the search meets s11_target_db "
                        f"= {t['s11_target_db']:g} dB (best {min(r[4] for r in computed):.2f} dB)")
    return {**best, "tried": tried}


def design(spec: dict | None = None, targets: dict | None = None,
           where: Path = devices.PARAMS, gamma_path: Path | None = None,
           targets_path: Path = TARGETS) -> dict:
    """The cell: the complementary CS searched (see `search`) at the current the budget allows
    and the gain target's RL; then the capacitors' plates."""
    spec = spec or speclib.load()
    t = targets or load_targets(targets_path)
    gamma_path = gamma_path or where / "gamma.yaml"
    d = search("inverter", spec, t, where, gamma_path, targets_path)
    d["cin_side"], d["cp_side"] = kp.mim_square(d["cin_f"]), kp.mim_square(d["cp_f"])
    d["crl_side"], d["cbyp_side"] = kp.mim_square(d["crl_f"]), kp.mim_square(t["cbyp_f"])
    d["where"], d["gamma_path"] = where, gamma_path
    return d


def weigh(d: dict, spec: dict) -> dict:
    """The other ways to build the CS, each searched like the cell: {variant: its best, or why
    none}. Slow (two more searches): the record calls it, the params do not need it."""
    out = {}
    for variant in VARIANTS:
        if variant == d["variant"]:
            v = d
        else:
            try:
                v = search(variant, spec, d["targets"], d["where"], d["gamma_path"])
            except FlowError as exc:
                out[variant] = {"what": VARIANTS[variant], "none": str(exc)}
                continue
        tt = v["corners"][("tt", 27)]["stage"]
        out[variant] = {"what": VARIANTS[variant], "gm_id_n": v["gm_id_n"], "gm_id_p": v["gm_id_p"],
                        "wn": v["wn"], "wp": v["wp"], "r1_ohm": v["r1_target_ohm"],
                        "rl_ohm": v["rl_ohm"], "core_tt27_ma": v["core_tt27"] * 1e3,
                        "gm_signal_tt27_ms": (tt["gmn"] + (tt["gmp"] if tt["drive_p"] else 0)) * 1e3,
                        "cin_eff_fhi_tt27_pf": tt["cin_eff_fhi"] * 1e12,
                        "worst_nf_db": v["worst_nf_db"], "worst_s11_db": v["worst_s11_db"],
                        "worst_gain_db": v["worst_gain_db"],
                        "nf_bound_tt27_db": tt["nf_bound_db"]}
    return out


# -- the files ---------------------------------------------------------------------------------

def params_from(d: dict) -> dict:
    """params/lna_cs.yaml from the design (widths are total widths, um)."""
    t, l = d["targets"], d["l_um"]
    fw = t["finger_um"]

    def fet(dev, nf):
        return {"model": MODEL[dev], "w": round(nf * fw, 3), "l": l, "nf": nf}

    def mim(side):
        return {"model": MIM, "w": side, "l": side}

    def res(r):
        return {"model": r["model"], "l": r["l"], "parallel": r["n"]}

    from ..layout import rules
    # half of the shared source/drain strip the MOS generator draws (licon + 2 x licon.11)
    sd_half = rules.snap((rules.cut("licon") + 2 * rules.space("diff_licon", "gate")) / 2)
    bias = d["bias_res_model"]
    return {
        "cell": CELL,
        "pins": ["IN", "OUT", "VDD", "VSS"],
        "sd_half": sd_half,
        "devices": {
            "mn": fet(NFET, d["nf_n"]), "mp": fet(PFET, d["nf_p"]), "mpr": fet(PFET, d["nf_pr"]),
            "mnr": fet(NFET, d["nf_nr"]), "mn2": fet(NFET, d["nf_nr"]),
            "r1": res(d["r1"]), "rl": res(d["rl"]),
            "rb": {"model": bias, "l": d["rb_l"]}, "rbp": {"model": bias, "l": d["rbp_l"]},
            "rref": {"model": bias, "l": d["rref_l"]},
            "cin": mim(d["cin_side"]), "cp": mim(d["cp_side"]), "crl": mim(d["crl_side"]),
            "cbyp": mim(d["cbyp_side"]),
        },
    }


HEADER = """# lna_cs: complementary common source behind a shunt termination of Rs
# (a rival: spec/rivals.yaml).
# WRITTEN BY `make sizing CELL=lna_cs` (zaslimlna/sizing/lna_cs.py) from spec/lna.yaml,
# params/sizing/lna_cs.yaml and params/devices/; see reports/lna_cs/sizing.md. Do not edit a
# field unless it goes under `hand_tuned` with its reason (the sizing test enforces it).
# Widths are TOTAL widths in um (W = finger width * nf), lengths in um; a resistor's `parallel`
# is its count of equal fingers side by side.
"""


def _row_limit(spec: dict, row_id: str) -> float:
    return speclib.limit(next(r for r in spec["rows"] if r["id"] == row_id))


def nf_terms(st: dict, rs: float, temp: int) -> dict:
    """The bound's terms at one corner-temperature (the cell): F = 1 + (T/T0) (r1 + device +
    load)."""
    gm = st["gmn"] + st["gmp"]
    rp = rs * st["r1"] / (rs + st["r1"])
    per_g = rs / (gm * rp) ** 2
    return {"t_ratio": (temp + KELVIN) / T0, "r1": rs / st["r1"],
            "device": (st["gamma_n"] * st["gmn"] + st["gamma_p"] * st["gmp"]) * per_g,
            "load": st["g_load"] * per_g, "gm": gm}


def r1_for_nf(st: dict, rs: float, temp: int, f_max: float) -> float:
    """The R1 that would bring the bound to f_max at this Gm (inf when no R1 does)."""
    def bound(r1):
        return cs_shunt_factor(rs, r1, st["gmn"], st["gmp"], st["gamma_n"], st["gamma_p"],
                               temp + KELVIN, st["g_load"])
    lo, hi = st["r1"], 1e6
    if bound(hi) > f_max:
        return math.inf
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if bound(mid) > f_max else (lo, mid)
    return hi


def causes(d: dict, spec: dict) -> dict:
    """{row id: why this topology misses it}, from the hand analysis' numbers."""
    out = {}
    rs = spec["conditions"]["source_ohm"]
    nf_lim = _row_limit(spec, "nf_db")
    over = [(k, tc) for (k, tc), v in d["corners"].items() if v["stage"]["nf_bound_db"] > nf_lim]
    if over:
        (kw, tw), worst = max(d["corners"].items(), key=lambda kv: kv[1]["stage"]["nf_bound_db"])
        st = worst["stage"]
        x = nf_terms(st, rs, tw)
        f_max = 10 ** (nf_lim / 10)
        # what it would take at the worst corner: the device term for the limit, at this R1
        dev_max = (f_max - 1) / x["t_ratio"] - x["r1"] - x["load"]
        gm_need = x["gm"] * x["device"] / dev_max if dev_max > 0 else math.inf
        i_need = worst["current"]["core"] * gm_need / x["gm"]
        r1_need = r1_for_nf(st, rs, tw, f_max)
        s11_lf = 20 * math.log10((r1_need - rs) / (r1_need + rs)) if math.isfinite(r1_need) else 0.0
        (ks, ts), ws = max(d["corners"].items(), key=lambda kv: max(kv[1]["stage"]["s11_band_db"]))
        out["nf_db"] = (
            f"the notes' low-frequency bound, F >= 1 + (T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp "
            f"+ g_load) Rs/(Gm Rp)^2], is above {nf_lim:g} dB at {len(over)} of "
            f"{len(d['corners'])} corner-temperatures ("
            + ", ".join(f"{k.upper()} {tc} C" for k, tc in over) +
            f"), worst {st['nf_bound_db']:.2f} dB at {kw.upper()} {tw} C: 1 + {x['t_ratio']:.2f} x "
            f"({x['r1']:.2f} from R1 = {st['r1']:.1f} ohm + {x['device']:.2f} from the drains at "
            f"Gm = {x['gm'] * 1e3:.1f} mS + {x['load']:.2f} from RL). R1 is as high as the match "
            f"allows (hand S11 {d['worst_s11_db']:.1f} dB at {ks.upper()} {ts} C with "
            f"{ws['stage']['cin_eff_fhi'] * 1e12:.2f} pF at the input at {d['band_f'][-1] / 1e9:g} "
            f"GHz); the limit there needs Gm >= {gm_need * 1e3:.0f} mS ({i_need * 1e3:.1f} mA in "
            f"the pair, over the {_row_limit(spec, 'idd_ma'):g} mA row) or R1 >= {r1_need:.0f} ohm "
            f"(S11 {s11_lf:.1f} dB even at low frequency). With R1 = Rs the notes' 2 + 4 gamma/(gm "
            f"Rs) is {db(2):.0f} dB before any device noise.")
    return out


def record(d: dict, spec: dict | None = None) -> dict:
    """The design as JSON-able data (build/lna_cs/sizing.json), what the report and tests read."""
    spec = spec or speclib.load()
    corners = []
    for (k, tc), v in d["corners"].items():
        c, st = v["current"], v["stage"]
        corners.append({"corner": k, "temp_c": tc, "i_total_ma": c["total"] * 1e3,
                        "i_core_ma": c["core"] * 1e3, "i_ref_ua": c["iref"] * 1e6,
                        "vout_v": c["vout"], "vsg_mpr_v": c["vsg_mpr"], "i_mpr_ua": c["i_mpr"] * 1e6,
                        "gm_id_n": c["op_n"]["gm_id_s_a"], "gm_id_p": c["op_p"]["gm_id_s_a"],
                        **{k2: st[k2] for k2 in (
                            "gmn", "gmp", "gdsn", "gdsp", "r1", "rl", "rb", "gamma_n", "gamma_p",
                            "g_load", "nf_bound_db", "av0", "s11_band_db", "gain_band_db",
                            "zin_fhi", "cin_eff_fhi", "cgg_n", "cgg_p", "cgd_n", "cgd_p",
                            "cdd_n", "cdd_p")}})
    lo = min(c["i_total_ma"] for c in corners)
    hi = max(c["i_total_ma"] for c in corners)
    keep = ("l_um", "gm_id_n", "gm_id_p", "nf_n", "nf_p", "wn", "wp", "nf_nr", "nf_pr", "k",
            "core_tt27", "r1_target_ohm", "rl_ohm", "rb_ohm", "rbp_ohm", "rref_l", "rb_l",
            "rbp_l", "cin_f", "cp_f", "crl_f", "cin_side", "cp_side", "crl_side", "cbyp_side",
            "av0_tt27", "worst_nf_db", "worst_s11_db", "worst_gain_db", "cgg_tt27", "band_f",
            "r1", "rl", "bias_res_model")
    return {**{k: d[k] for k in keep}, "corners": corners, "tried": d["tried"],
            "targets": d["targets"], "current_model_tol": CURRENT_MODEL_TOL,
            "claimed_current_ma": claim([lo, hi], CURRENT_MODEL_TOL), "causes": causes(d, spec),
            "variants": weigh(d, spec)}


def summary(d: dict) -> str:
    st = d["corners"][("tt", 27)]["stage"]
    return (f"lna_cs sized: gm/Id n {d['gm_id_n']:g} p {d['gm_id_p']:g}, R1 {st['r1']:.1f} ohm, "
            f"core {d['core_tt27'] * 1e3:.2f} mA, Wn {d['wn']:g} Wp {d['wp']:g} um, RL "
            f"{st['rl']:.0f} ohm, A0 {20 * math.log10(st['av0']):.1f} dB, NF bound worst "
            f"{d['worst_nf_db']:.2f} dB, hand S11 worst {d['worst_s11_db']:.2f} dB, gain worst "
            f"{d['worst_gain_db']:.2f} dB")


# -- the bound at a simulated operating point (tests/test_nf_bound.py) --------------------------

def op_deck(params: dict) -> dict:
    """MN's and MP's gm, gds, Id; R1's and RL's values from a copy of one finger each with 1 mV
    across (neither carries DC current in the cell), divided by the fingers in parallel."""
    d = params["devices"]
    n, p = d["mn"]["model"], d["mp"]["model"]
    return {"lines": ["VR1 r1a 0 dc 1m", f"XR1COPY r1a 0 0 {d['r1']['model']} l={d['r1']['l']}",
                      "VRL rla 0 dc 1m", f"XRLCOPY rla 0 0 {d['rl']['model']} l={d['rl']['l']}"],
            "vectors": {"gmn": f"@m.xdut.xmn.m{n}[gm]", "gdsn": f"@m.xdut.xmn.m{n}[gds]",
                        "idn": f"@m.xdut.xmn.m{n}[id]", "gmp": f"@m.xdut.xmp.m{p}[gm]",
                        "gdsp": f"@m.xdut.xmp.m{p}[gds]", "idp": f"@m.xdut.xmp.m{p}[id]",
                        "r1": f"-1m / i(VR1) / {d['r1']['parallel']}",
                        "rl": f"-1m / i(VRL) / {d['rl']['parallel']}"}}


def bound_factor(op: dict, corner: str, temp: int, params: dict, spec: dict) -> float:
    """cs_shunt_factor at the simulated point: the load's noise conductance at f_lo, where the
    load branch's is least (CRL from its drawn plate)."""
    op = {k: abs(v) for k, v in op.items()}
    dv = params["devices"]
    l = dv["mn"]["l"]
    gn = devices.gamma(NFET, l, op["gmn"] / op["idn"], corner, temp)["gamma_gm"]
    gp = devices.gamma(PFET, l, op["gmp"] / op["idp"], corner, temp)["gamma_gm"]
    c = spec["conditions"]
    crl = kp.mim_value(dv["crl"]["w"], dv["crl"]["l"])
    g_load = load_conductance(op["rl"], crl, c["band_hz"][0])
    return cs_shunt_factor(c["source_ohm"], op["r1"], op["gmn"], op["gmp"], gn, gp,
                           temp + KELVIN, g_load)


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
