"""lna_fb sized from theory: spec conditions + device tables + fitted gamma -> params/lna_fb.yaml.

    python -m zaslimlna.sizing.lna_fb [--check | --record FILE]     (make sizing CELL=lna_fb)

Writes params/lna_fb.yaml (what the netlist and layout read); `--record` writes the design record
build/lna_fb/sizing.json instead, which zaslimlna/sizing/report_lna_fb.py turns into
reports/lna_fb/sizing.md beside the measured figures. The design choices are data:
params/sizing/lna_fb.yaml. Fields of params/lna_fb.yaml listed under `hand_tuned` (with a written
reason) are kept from the committed file; everything else is this code's. `--check` compares
instead of writing (tests/test_sizing.py).

Sizes (typical 27 C tables): MN's width for gm/Id at the core current; MNR = ref_fingers, k its
ratio; RREF = units x (VDD - Vgs(MNR at Iref)) / Iref, Iref = I / k; MP's width the one whose Vsg
at I puts OUT at its target, Vsg = alpha (VDD - Vout); RPD chosen, RPU = RPD alpha / (1 - alpha)
in `series` units; RF from the low-frequency match (below); the coupling MiMs from a simulated
NF-against-area trade (`mim_trade`).

Equations (low frequency: coupling capacitors and CF short, device capacitances open):
  input match   Rin = (Rf + ro) / (1 + Gm ro) = Rin_target  ->  Rf = Rin_target (1 + Gm ro) - ro
  voltage gain  Av = (Gm Rf - 1) ro / (ro + Rf)       (|V(OUT)/V(IN)|)
with Gm = gmn + gmp, ro = 1 / (gdsn + gdsp). The noise bound: zaslimlna/sizing/nf_bounds.py.

The bias and how the current moves (`current_model`, tables of the corner-temperature only):
  Iref  = (VDD - Vgs(MNR)) / RREF                RREF = R_unit(l, corner, T) / units
  I_MN  = k Iref (1 + lam (Vout - Vtab)) / (1 + lam (Vgs(MNR) - Vtab))     (MN at MNR's Vgs)
  Vout  = VDD - Vsg(MP at I_MP) / alpha          alpha = RPU / (RPU + RPD), I_MP = I_MN - I_div
  Idd   = I_MN + Iref                            (the divider's current flows on into MN)
lam = gds/Id = (gm/Id) / (gm/gds) of the table row and Vtab the tables' |Vds|: each device's
current is the table's at its Vgs, moved by lam (Vds - Vtab) (channel-length modulation).

The current's mismatch (`pelgrom`): Vth of MNR and MN, A_VT / sqrt(W L), and RREF's units (body
A_R / sqrt(w l), head A_head / sqrt(w), one head per unit), the coefficients read from the kit's
model files (MISMATCH below); linearised: dIref/Iref = -a dR/R - b dVt(MNR) with
a = Vr / (Vr + 1/(gm/Id)), b = 1 / (Vr + 1/(gm/Id)), Vr = Iref RREF; dI_MN/I_MN = dIref/Iref +
(gm/Id) (dVt(MNR) - dVt(MN)). Left out: MP's and the divider's mismatch (they move OUT, which
moves MN's current only through lam).
"""
import hashlib
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

from .. import RUNS, ROOT, bench, devices, kit, spec as speclib, yamlio
from ..errors import FlowError
from ..netlist import render_template
from ..noise import KELVIN
from . import common, kit_passives as kp
from .common import MIM, MODEL, NFET, PFET, claim, fingers
from .nf_bounds import db, shunt_feedback_factor

CELL = "lna_fb"
TARGETS = ROOT / "params" / "sizing" / "lna_fb.yaml"
PARAMS = common.params_path(CELL)
TEMPLATE = ROOT / "netlists" / "lna_fb.spice.j2"
TRADE_RUNS = RUNS / "lna_fb-sizing"
NF_CORNER = "ss"          # where NF is worst (slow devices, hottest temperature of the spec)

# The kit's mismatch coefficients (Pelgrom), read from the model files, never typed in:
#   models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (V um: delvto's sigma is it
#     / sqrt(l w mult), models_fet.spice), sw_mm_sky130_fd_pr__res_high_po (the body's relative
#     sigma x sqrt(w l)), sw_mm_sky130_fd_pr__res_generic_po_head (the head's, x sqrt(w))
#   models_resistors.spice, subckt sky130_fd_pr__res_high_po: rhead_ps (the head's ohm x um),
#     rbody_dw, and the head instance's width weff + <x> (the head is rhead_ps / (weff + x))
KIT_DIR = "libs.tech/combined/continuous"
MISMATCH = {"a_vt_n": ("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
            "a_r_body": ("models_global.spice", "sw_mm_sky130_fd_pr__res_high_po"),
            "a_r_head": ("models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head"),
            "rhead_ps": ("models_resistors.spice", "rhead_ps")}


def load_targets(path: Path = TARGETS) -> dict:
    need = ("topology", "l_um", "finger_um", "row_fingers", "i_core_a", "gm_id_n", "ref_fingers",
            "vout_target_v", "alpha", "rpd_ohm", "rpu_series", "rref_units", "rbn_ohm",
            "rin_target_ohm", "rf_model", "bias_res_model", "cbyp_side_um", "current_model_tol",
            "sigmas", "mim_rows", "area_ref", "area_share", "budget")
    t = common.need_keys(yamlio.load_file(path, "lna_fb design choices"), need, path)
    common.need_keys(t["budget"], ("sens_db_per_ohm", "sens_db_per_0p1pf_in", "margin_db", "c_in_f",
                                   "r_gate_mp_ohm", "source_r_share"), path)
    return t


# -- the kit's mismatch coefficients ------------------------------------------------------------

@lru_cache(maxsize=None)
def _kit_text(name: str) -> str:
    path = kit.pdk_root() / KIT_DIR / name
    try:
        return path.read_text()
    except OSError:
        raise FlowError(f"{path}: kit model file is missing") from None


def kit_param(name: str, param: str) -> float:
    m = re.search(rf"\b{re.escape(param)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", _kit_text(name))
    if not m:
        raise FlowError(f"{kit.pdk_root() / KIT_DIR / name}: no `{param} =` in the kit model")
    return float(m.group(1))


def head_geometry() -> dict:
    """From sky130_fd_pr__res_high_po's subckt: rbody_dw's constant, the narrow-width term of weff
    and the head instance's width offset."""
    text = _kit_text("models_resistors.spice")
    start = text.find(".subckt  sky130_fd_pr__res_high_po ")
    body = text[start:text.find(".ends", start)] if start >= 0 else ""
    dw = re.search(r"rbody_dw\s*=\s*\{\s*([-+]?[0-9.]+)\s*\+\s*sw_polycd", body)
    narrow = re.search(r"weff\s*=\s*\{w\+rbody_dw-([0-9.]+)\*max\(([0-9.]+)-w,0\)", body)
    head = re.search(r"rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{weff\+([0-9.]+)\}", body)
    if not (dw and narrow and head):
        raise FlowError(f"{kit.pdk_root() / KIT_DIR}/models_resistors.spice: the res_high_po "
                        "subckt's rbody_dw, weff or rhead line is not as expected")
    return {"dw": float(dw.group(1)), "narrow": float(narrow.group(1)),
            "w_narrow": float(narrow.group(2)), "head_dw": float(head.group(1))}


def mismatch_coefficients() -> dict:
    return {k: kit_param(*where) for k, where in MISMATCH.items()} | head_geometry()


def model_width(model: str) -> float:
    """The drawn width of a fixed-width res_high_po model (..._0p35 -> 0.35 um)."""
    m = re.search(r"_(\d+)p(\d+)$", model)
    if not m:
        raise FlowError(f"{model}: not a fixed-width poly resistor model")
    return float(f"{m.group(1)}.{m.group(2)}")


# -- the bias: how the current moves over the corner-temperatures ------------------------------

def _lam(op: dict) -> float:
    return op["gm_id_s_a"] / op["gm_gds"]


def _vtab(where: Path) -> float:
    return devices.load_table(devices.table_path(NFET, 0.35, where=where))["meta"]["vds_v"]


def _at_vds(dev: str, l: float, i: float, w: float, vds: float, corner: str, temp: int,
            vtab: float, where: Path) -> dict:
    """The table's operating point of a device carrying i at |Vds| = vds: the table density
    moved back by lam (vds - Vtab)."""
    op = devices.at_density(dev, l, i / w, corner, temp, where)
    for _ in range(6):
        op = devices.at_density(dev, l, i / w / (1 + _lam(op) * (vds - vtab)), corner, temp, where)
    return op


def resistances(d: dict, corner: str, temp: int, where: Path) -> dict:
    r = lambda key: devices.resistance(d[f"{key}_model"], d[f"{key}_l"], corner, temp, where)
    out = {"rref": r("rref") / d["rref_units"], "rbn": r("rbn"), "rpd": r("rpd"),
           "rpu": r("rpu") * d["rpu_series"]}
    if "rf_l" in d:               # RF is sized after the bias (from the match at its gm)
        out["rf"] = r("rf")
    return out


def current_model(d: dict, vdd: float, corner: str, temp: int, where: Path) -> dict:
    """Branch currents and OUT of the bias at one corner-temperature (tables only)."""
    l, wr, wn, wp = d["l_um"], d["w_ref"], d["wn"], d["wp"]
    vtab = _vtab(where)
    r = resistances(d, corner, temp, where)
    alpha = r["rpu"] / (r["rpu"] + r["rpd"])
    # the reference: Iref RREF = VDD - Vgs(Iref), MNR at Vds = Vgs; bisection
    lo, hi = 1e-7, vdd / r["rref"]
    for _ in range(60):
        i = (lo + hi) / 2
        op = devices.at_density(NFET, l, i / wr, corner, temp, where)
        for _ in range(5):
            op = devices.at_density(NFET, l, i / wr / (1 + _lam(op) * (op["vgs_v"] - vtab)),
                                    corner, temp, where)
        lo, hi = (i, hi) if (vdd - op["vgs_v"]) / r["rref"] > i else (lo, i)
    iref, opr = (lo + hi) / 2, op
    # MN at MNR's Vgs: the same table density at Vtab, moved by lam (Vout - Vtab); Vout from MP
    dens = iref / wr / (1 + _lam(opr) * (opr["vgs_v"] - vtab))
    vout = vdd / 2
    for _ in range(80):
        i_n = dens * wn * (1 + _lam(opr) * (vout - vtab))
        i_div = (vdd - vout) / (r["rpu"] + r["rpd"])
        opp = _at_vds(PFET, l, i_n - i_div, wp, vdd - vout, corner, temp, vtab, where)
        new = vdd - opp["vgs_v"] / alpha
        if abs(new - vout) < 1e-7:
            break
        vout = (vout + new) / 2
    op_n = _at_vds(NFET, l, i_n, wn, vout, corner, temp, vtab, where)
    return {"iref": iref, "vgs_r": opr["vgs_v"], "gm_id_r": opr["gm_id_s_a"], "lam_r": _lam(opr),
            "rref": r["rref"], "alpha": alpha, "i_mn": i_n, "i_mp": i_n - i_div, "total": i_n + iref,
            "vout": vout, "vsg_p": opp["vgs_v"], "op_n": op_n, "op_p": opp, "r": r}


def pelgrom(d: dict, cur: dict, mm: dict) -> dict:
    """The supply current's relative mismatch sigma (module docstring) and its parts."""
    l = d["l_um"]
    s_vt_r = mm["a_vt_n"] / math.sqrt(d["w_ref"] * l)
    s_vt_n = mm["a_vt_n"] / math.sqrt(d["wn"] * l)
    w = model_width(d["rref_model"])
    weff = w + mm["dw"] - mm["narrow"] * max(mm["w_narrow"] - w, 0)
    r_unit = cur["rref"] * d["rref_units"]
    r_head = mm["rhead_ps"] / (weff + mm["head_dw"])
    r_body = r_unit - r_head
    s_head = mm["a_r_head"] / math.sqrt(w)
    s_body = mm["a_r_body"] / math.sqrt(w * d["rref_l"])
    s_unit = math.hypot(r_head * s_head, r_body * s_body) / r_unit
    s_rref = s_unit / math.sqrt(d["rref_units"])
    g, vr = cur["gm_id_r"], cur["iref"] * cur["rref"]
    a, b = vr / (vr + 1 / g), 1 / (vr + 1 / g)
    i_n, i_r, idd = cur["i_mn"], cur["iref"], cur["total"]
    parts = {"MNR Vth": abs((-(i_n + i_r) * b + i_n * g) * s_vt_r) / idd,
             "MN Vth": abs(i_n * g * s_vt_n) / idd,
             "RREF": abs((i_n + i_r) * a * s_rref) / idd}
    return {"sigma_rel": math.sqrt(sum(v * v for v in parts.values())), "parts_rel": parts,
            "sigma_vt_mnr_mv": s_vt_r * 1e3, "sigma_vt_mn_mv": s_vt_n * 1e3,
            "sigma_r_unit_rel": s_unit, "sigma_rref_rel": s_rref, "r_head_ohm": r_head,
            "gm_id_mnr": g, "a": a, "b": b}


# -- the small-signal design at one corner-temperature ----------------------------------------

def stage(d: dict, cur: dict, rs: float, corner: str, temp: int, gamma_path: Path,
          scale_n: float = 1.0, scale_p: float = 1.0) -> dict:
    """Low-frequency gain, match and NF bound at the hand operating point; scale_n, scale_p lower
    the gm (a source path's degeneration)."""
    l = d["l_um"]
    op_n, op_p = cur["op_n"], cur["op_p"]
    gmn = cur["i_mn"] * op_n["gm_id_s_a"] * scale_n
    gmp = cur["i_mp"] * op_p["gm_id_s_a"] * scale_p
    gds = cur["i_mn"] * _lam(op_n) + cur["i_mp"] * _lam(op_p)
    gm, ro, rf = gmn + gmp, 1 / gds, cur["r"]["rf"]
    gn = _gamma(NFET, l, op_n["gm_id_s_a"], corner, temp, gamma_path)
    gp = _gamma(PFET, l, op_p["gm_id_s_a"], corner, temp, gamma_path)
    f = shunt_feedback_factor(rs, rf, gmn, gmp, gds, gn, gp, temp + KELVIN)
    return {"gmn": gmn, "gmp": gmp, "gm": gm, "ro": ro, "rf": rf, "gamma_n": gn, "gamma_p": gp,
            "rin": (rf + ro) / (1 + gm * ro), "av": (gm * rf - 1) * ro / (ro + rf),
            "nf_bound_db": db(f),
            "cgg": op_n["cgg_f_um"] * d["wn"] + op_p["cgg_f_um"] * d["wp"]}


GAMMA_EDGE = 0.1     # gm/Id this far (relative) past the fitted points reads the nearest one


def _gamma(dev: str, l: float, gm_id: float, corner: str, temp: int, path: Path) -> float:
    """gamma_gm at gm/Id; within GAMMA_EDGE past the fitted points (MP in strong inversion at
    the hot fast corners, gm/Id ~4.6 against the lowest point 5) the end segment extended:
    gamma_gm moves 3 % from gm/Id 7.5 to 5 there."""
    pts = sorted((p["gm_id"], p["gamma_gm"]) for p in devices.load_gamma(path)["points"]
                 if p["device"] == dev and p["corner"] == corner and p["temp_c"] == temp
                 and math.isclose(p["l_um"], l))
    if len(pts) > 1:
        for (x0, g0), (x1, g1), past in ((pts[0], pts[1], gm_id < pts[0][0]),
                                         (pts[-1], pts[-2], gm_id > pts[-1][0])):
            if past and abs(gm_id - x0) <= GAMMA_EDGE * x0:
                return g0 + (gm_id - x0) * (g1 - g0) / (x1 - x0)
    return devices.gamma(dev, l, gm_id, corner, temp, path)["gamma_gm"]


def _density_at_vgs(dev: str, l: float, vgs: float, where: Path) -> float:
    """The table's |Id|/W at |Vgs| (typical 27 C): bisection in log density."""
    t = devices.load_table(devices.table_path(dev, l, where=where))
    lo, hi = math.log(t["id_per_w_a_um"][0]), math.log(t["id_per_w_a_um"][-1])
    for _ in range(80):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if devices.at_density(dev, l, math.exp(m), where=where)["vgs_v"] < vgs else (lo, m)
    return math.exp((lo + hi) / 2)


def sizes(t: dict, vdd: float, where: Path) -> dict:
    """Device sizes at typical 27 C from the choices and the tables."""
    l, fw, i = t["l_um"], t["finger_um"], t["i_core_a"]
    d = {"l_um": l, "rf_model": t["rf_model"], "rref_model": t["bias_res_model"],
         "rbn_model": t["bias_res_model"], "rpu_model": t["bias_res_model"],
         "rpd_model": t["bias_res_model"], "rref_units": t["rref_units"], "rpu_series": t["rpu_series"]}
    w_n = devices.size_for(NFET, l, i * t["gm_id_n"], t["gm_id_n"], where=where)["w_um"]
    d["nf_n"] = fingers(w_n, fw, t["row_fingers"])
    d["nf_r"] = t["ref_fingers"]
    d["wn"], d["w_ref"] = d["nf_n"] * fw, d["nf_r"] * fw
    d["k"] = d["nf_n"] / d["nf_r"]
    iref = i / d["k"]
    vgs_r = devices.at_density(NFET, l, iref / d["w_ref"], where=where)["vgs_v"]
    d["rref_unit_ohm"] = (vdd - vgs_r) / iref * t["rref_units"]
    d["rref_l"] = devices.res_length(t["bias_res_model"], d["rref_unit_ohm"], where=where)
    vsg = t["alpha"] * (vdd - t["vout_target_v"])
    w_p = i / _density_at_vgs(PFET, l, vsg, where)
    d["nf_p"] = fingers(w_p, fw, t["row_fingers"])
    d["wp"] = d["nf_p"] * fw
    d["vsg_target_v"], d["w_p_exact"], d["w_n_exact"] = vsg, w_p, w_n
    d["rpd_l"] = devices.res_length(t["bias_res_model"], t["rpd_ohm"], where=where)
    d["rpu_unit_ohm"] = t["rpd_ohm"] * t["alpha"] / (1 - t["alpha"]) / t["rpu_series"]
    d["rpu_l"] = devices.res_length(t["bias_res_model"], d["rpu_unit_ohm"], where=where)
    d["rbn_l"] = devices.res_length(t["bias_res_model"], t["rbn_ohm"], where=where)
    # RF from the match at typical, at the hand model's operating point (RF carries no DC)
    cur = current_model(d, vdd, "tt", 27, where)
    gm = cur["i_mn"] * cur["op_n"]["gm_id_s_a"] + cur["i_mp"] * cur["op_p"]["gm_id_s_a"]
    ro = 1 / (cur["i_mn"] * _lam(cur["op_n"]) + cur["i_mp"] * _lam(cur["op_p"]))
    d["rf_ohm_target"] = t["rin_target_ohm"] * (1 + gm * ro) - ro
    d["rf_l"] = devices.res_length(t["rf_model"], d["rf_ohm_target"], where=where)
    return d


# -- the layout's NF budget and the coupling capacitors' trade ------------------------------------

def params_from_sizes(d: dict, mim_row, cbyp_side: float) -> dict:
    """params/lna_fb.yaml (widths are total widths, um) for one row of coupling MiM sides."""
    fw = d["finger_um"]

    def fet(dev, nf):
        return {"model": MODEL[dev], "w": round(nf * fw, 3), "l": d["l_um"], "nf": nf}

    def mim(side):
        return {"model": MIM, "w": float(side), "l": float(side)}

    def res(key, **extra):
        return {"model": d[f"{key}_model"], "l": d[f"{key}_l"], **extra}

    from ..layout import rules
    # half of the shared source/drain strip the MOS generator draws (licon + 2 x licon.11)
    sd_half = rules.snap((rules.cut("licon") + 2 * rules.space("diff_licon", "gate")) / 2)
    cin, cp, cf = mim_row
    return {
        "cell": CELL,
        "pins": ["IN", "OUT", "VDD", "VSS"],
        "sd_half": sd_half,
        "devices": {
            "mn": fet(NFET, d["nf_n"]), "mp": fet(PFET, d["nf_p"]), "mnr": fet(NFET, d["nf_r"]),
            "rref": res("rref", units=d["rref_units"]), "rbn": res("rbn"),
            "rpu": res("rpu", series=d["rpu_series"]), "rpd": res("rpd"), "rf": res("rf"),
            "cf": mim(cf), "cin": mim(cin), "cp": mim(cp), "cbyp": mim(cbyp_side),
        },
    }


def with_allowances(netlist: Path, out: Path, r_gn: float, r_gp: float, c_in: float) -> Path:
    """A copy of the rendered netlist with the layout's budget as ideal elements (the product
    template carries none): r_gn, r_gp in series between CIN's / CP's top plate and the gate,
    c_in from IN to VSS."""
    lines, done = [], set()
    for line in netlist.read_text().splitlines():
        w = line.split()
        for inst, gate, r in (("XCIN", "GN", r_gn), ("XCP", "GP", r_gp)):
            if w[:2] == [inst, gate]:
                line = " ".join([inst, f"{gate}_BUDGET", *w[2:]])
                lines.append(line)
                line = f"RBUDGET_{gate} {gate}_BUDGET {gate} {r:.6g}"
                done.add(inst)
        if w[:1] == [".ends"]:
            lines.append(f"CBUDGET_IN IN VSS {c_in:.6g}")
            done.add(".ends")
        lines.append(line)
    if done != {"XCIN", "XCP", ".ends"}:
        raise FlowError(f"{netlist}: expected `XCIN GN`, `XCP GP` and `.ends` lines to add the layout "
                        f"budget at (found {sorted(done)})")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _bench(args) -> dict:
    """The small-signal bench at one corner-temperature, pre layout, on a netlist (cached by the
    content of the netlist, the bench and the spec: an unchanged set's figures are read back)."""
    net, corner, temp = args
    out = net.parent / f"{corner}{temp}.json"
    h = hashlib.sha256(net.read_bytes())
    for src in (bench.BENCHES / "lna_benches.yaml", bench.BENCHES / "bench_smallsig.spice.j2",
                speclib.SPEC, ROOT / "zaslimlna" / "bench.py"):
        h.update(Path(src).read_bytes())
    stamp = h.hexdigest()
    if out.is_file():
        old = json.loads(out.read_text())
        if old.get("netlist_sha256") == stamp:
            return old["figures"]
    res = bench.run(CELL, net, "pre", corner, "full", net.parent / f"bench-{corner}{temp}.json",
                    rundir=net.parent / f"run-{corner}{temp}", temps={"smallsig": [temp], "two_tone": []})
    figs = {k: v for k, v in res["temps"][str(temp)].items() if k != "band"}
    out.write_text(json.dumps({"netlist_sha256": stamp, "figures": figs}, indent=1))
    return figs


def budget_for(nf_pre_db: float, limit_db: float, b: dict, source_db: float) -> dict:
    """The layout's share of NF (limit - margin - the pre-layout worst) allotted: IN's
    capacitance and the source paths at their chosen values, GP's path at its chosen ohm, GN's
    path the rest; ohm from the sensitivities."""
    share = limit_db - b["margin_db"] - nf_pre_db
    c_db = b["c_in_f"] / 0.1e-12 * b["sens_db_per_0p1pf_in"]
    mp_db = b["r_gate_mp_ohm"] * b["sens_db_per_ohm"]["MP"]
    mn_db = share - c_db - mp_db - source_db
    return {"share_db": share, "c_in_f": b["c_in_f"], "c_in_db": c_db, "source_db": source_db,
            "r_gate_budget_ohm": {"MN": mn_db / b["sens_db_per_ohm"]["MN"], "MP": b["r_gate_mp_ohm"]},
            "r_gate_db": {"MN": mn_db, "MP": mp_db}}


def mim_trade(d: dict, t: dict, spec: dict, source_db: float, rundir: Path = TRADE_RUNS) -> list[dict]:
    """Per row of coupling MiM sides: total MiM, the cell area estimate, the pre-layout NF at SS
    at the hottest temperature without and with the layout budget (simulated), the GN budget."""
    temp = int(max(spec["conditions"]["temps_c"]))
    limit = speclib.limit(next(r for r in spec["rows"] if r["id"] == "nf_db"))
    ref = t["area_ref"]
    rows, jobs = [], []
    for k, row in enumerate(t["mim_rows"]):
        p = params_from_sizes(d, row, t["cbyp_side_um"])
        net = rundir / f"row{k}" / "pre" / "lna_fb.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(render_template(TEMPLATE, p))
        c = {n: kp.mim_value(p["devices"][n]["w"], p["devices"][n]["l"]) for n in ("cin", "cp", "cf", "cbyp")}
        total = sum(c.values())
        rows.append({"sides_um": {"cin": row[0], "cp": row[1], "cf": row[2], "cbyp": t["cbyp_side_um"]},
                     "c_pf": {n: v * 1e12 for n, v in c.items()}, "total_pf": total * 1e12,
                     "plate_mm2": sum(p["devices"][n]["w"] * p["devices"][n]["l"] for n in c) * 1e-6,
                     "area_mm2": total * 1e12 * ref["cell_mm2"] / ref["mim_pf"], "net": net})
        jobs.append((net, NF_CORNER, temp))
    with ProcessPoolExecutor(2) as ex:          # at most two ngspice at once
        pre = list(ex.map(_bench, jobs))
    jobs = []
    for r, f in zip(rows, pre):
        r["pre"] = f
        r["budget"] = budget_for(f["nf_db"], limit, t["budget"], source_db)
        g = r["budget"]["r_gate_budget_ohm"]
        net = with_allowances(r["net"], r["net"].parent.parent / "budget" / "lna_fb.spice",
                              max(g["MN"], 0.0), g["MP"], r["budget"]["c_in_f"])
        jobs.append((net, NF_CORNER, temp))
    with ProcessPoolExecutor(2) as ex:
        allowed = list(ex.map(_bench, jobs))
    area_max = t["area_share"] * speclib.limit(next(r for r in spec["rows"] if r["id"] == "area_mm2"))
    for r, f in zip(rows, allowed):
        r["with_budget"] = f
        r["net"] = str(r["net"])
        r["fits"] = r["area_mm2"] <= area_max and r["budget"]["r_gate_budget_ohm"]["MN"] > 0
    return rows


# -- the design -------------------------------------------------------------------------------

def design(spec: dict | None = None, targets: dict | None = None,
           where: Path = devices.PARAMS, gamma_path: Path | None = None,
           targets_path: Path = TARGETS, trade: bool = True) -> dict:
    """Sizes from the tables, the hand current model and its mismatch at every corner-temperature,
    the layout's NF budget and the coupling MiMs (simulated trade; trade=False leaves it out)."""
    spec = spec or speclib.load()
    t = targets or load_targets(targets_path)
    gamma_path = gamma_path or where / "gamma.yaml"
    c = spec["conditions"]
    vdd, rs = c["supply_v"], c["source_ohm"]
    try:
        d = sizes(t, vdd, where)
    except FlowError as exc:
        raise FlowError(f"{targets_path}: the choices leave the device data: {exc}") from None
    d["finger_um"] = t["finger_um"]
    mm = mismatch_coefficients()
    pairs = speclib.corner_list(spec, "full", "smallsig")
    d["corners"] = {}
    for key in pairs:
        cur = current_model(d, vdd, *key, where)
        d["corners"][key] = {"current": cur, "stage": stage(d, cur, rs, *key, gamma_path),
                             "pelgrom": pelgrom(d, cur, mm)}
    d["mismatch_kit"] = mm
    limit = speclib.limit(next(r for r in spec["rows"] if r["id"] == "idd_ma")) * 1e-3
    worst = max(d["corners"], key=lambda k: d["corners"][k]["current"]["total"] *
                (1 + t["sigmas"] * d["corners"][k]["pelgrom"]["sigma_rel"]))
    w = d["corners"][worst]
    d["current_3sigma"] = {"corner": worst[0], "temp_c": worst[1], "limit_a": limit,
                           "i_a": w["current"]["total"], "sigma_rel": w["pelgrom"]["sigma_rel"],
                           "i_3sigma_a": w["current"]["total"] * (1 + t["sigmas"] * w["pelgrom"]["sigma_rel"])}
    if d["current_3sigma"]["i_3sigma_a"] > limit:
        raise FlowError(f"{targets_path}: i_core_a = {t['i_core_a']:g} A puts the hand current at "
                        f"{worst[0]} {worst[1]} C plus {t['sigmas']} sigma at "
                        f"{d['current_3sigma']['i_3sigma_a'] * 1e3:.3f} mA, over {limit * 1e3:g} mA")
    d["worst_nf_db"] = max(v["stage"]["nf_bound_db"] for v in d["corners"].values())
    st = d["corners"][("tt", 27)]["stage"]
    d["cgg_tt27"] = st["cgg"]
    d["rs_ohm"] = rs
    # source paths: what costs each device source_r_share of its gm; its NF cost by the bound at
    # the NF corner (slow, hottest), gm lowered by the share
    b = t["budget"]
    sh = b["source_r_share"]
    d["r_source_max"] = {"mn": sh["MN"] / st["gmn"], "mp": sh["MP"] / st["gmp"]}
    hot = (NF_CORNER, int(max(c["temps_c"])))
    cur = d["corners"][hot]["current"]
    d["source_db"] = (stage(d, cur, rs, *hot, gamma_path, 1 / (1 + sh["MN"]), 1 / (1 + sh["MP"]))["nf_bound_db"]
                      - d["corners"][hot]["stage"]["nf_bound_db"])
    d["targets"] = t
    if not trade:
        return d
    d["mim_rows"] = mim_trade(d, t, spec, d["source_db"])
    fits = [r for r in d["mim_rows"] if r["fits"]]
    if not fits:
        raise FlowError(f"{targets_path}: no row of mim_rows fits the area "
                        f"({t['area_share']:g} of the spec's) with a positive GN budget")
    d["mim_choice"] = min(range(len(d["mim_rows"])),
                          key=lambda k: (not d["mim_rows"][k]["fits"], d["mim_rows"][k]["pre"]["nf_db"]))
    d["budget"] = d["mim_rows"][d["mim_choice"]]["budget"]
    return d


def params_from(d: dict) -> dict:
    t = d["targets"]
    row = t["mim_rows"][d["mim_choice"]]
    return params_from_sizes(d, row, t["cbyp_side_um"])


HEADER = """# lna_fb: inverter with resistive shunt feedback; MN biased from a reference diode (MNR, RREF),
# MP's gate on a divider from VDD to OUT (RPU, RPD); RF DC-blocked by CF.
# WRITTEN BY `make sizing CELL=lna_fb` (zaslimlna/sizing/lna_fb.py) from spec/lna.yaml,
# params/sizing/lna_fb.yaml and params/devices/; see reports/lna_fb/sizing.md. Do not edit a
# field unless it goes under `hand_tuned` with its reason (the sizing test enforces it).
# One source of sizes: the netlist template and the layout generator both read this file.
# Widths are TOTAL widths in um (W = finger width * nf), lengths in um; a resistor's `units` is
# how many equal instances sit in parallel, `series` how many in series.
"""


def record(d: dict) -> dict:
    """The design as JSON-able data (build/lna_fb/sizing.json), what the report and tests read."""
    corners = []
    for (k, tc), v in d["corners"].items():
        c, st, pg = v["current"], v["stage"], v["pelgrom"]
        corners.append({"corner": k, "temp_c": tc, "i_total_ma": c["total"] * 1e3,
                        "i_mn_ma": c["i_mn"] * 1e3, "i_ref_ua": c["iref"] * 1e6,
                        "vgs_mnr_v": c["vgs_r"], "vout_v": c["vout"], "vsg_mp_v": c["vsg_p"],
                        "alpha": c["alpha"], "rref_ohm": c["rref"],
                        "gm_id_n": c["op_n"]["gm_id_s_a"], "gm_id_p": c["op_p"]["gm_id_s_a"],
                        "sigma_i_rel": pg["sigma_rel"], "sigma_parts_rel": pg["parts_rel"],
                        **{k2: st[k2] for k2 in ("gmn", "gmp", "ro", "rf", "rin", "av", "gamma_n",
                                                 "gamma_p", "nf_bound_db", "cgg")}})
    lo = min(c["i_total_ma"] for c in corners)
    hi = max(c["i_total_ma"] for c in corners)
    t = d["targets"]
    keep = ("l_um", "nf_n", "nf_p", "nf_r", "wn", "wp", "w_ref", "k", "w_n_exact", "w_p_exact",
            "vsg_target_v", "rref_unit_ohm", "rref_l", "rref_units", "rbn_l", "rpd_l", "rpu_l",
            "rpu_unit_ohm", "rpu_series", "rf_l", "rf_ohm_target", "rf_model", "rref_model",
            "worst_nf_db", "cgg_tt27", "r_source_max", "source_db", "current_3sigma",
            "mismatch_kit", "mim_choice", "budget")
    rs = d["rs_ohm"]
    hand = {"worst_gain_db": min(20 * math.log10(c["av"]) for c in corners),
            "worst_s11_db": max(20 * math.log10(abs(c["rin"] - rs) / (c["rin"] + rs)) for c in corners)}
    pg = {f"{c['corner']} {c['temp_c']}": c["sigma_i_rel"] for c in corners}
    return {**{k: d[k] for k in keep}, **hand, "corners": corners,
            "mim_rows": d["mim_rows"], "targets": t, "current_model_tol": t["current_model_tol"],
            "claimed_current_ma": claim([lo, hi], t["current_model_tol"]),
            "r_gate_budget_ohm": d["budget"]["r_gate_budget_ohm"],
            "pelgrom_sigma_rel": pg,
            "nf_corner": NF_CORNER,
            "mismatch_sources": {k: f"$PDK_ROOT/sky130A/{KIT_DIR}/{f}: {p}" for k, (f, p) in MISMATCH.items()}}


def summary(d: dict) -> str:
    st = d["corners"][("tt", 27)]
    row = d["mim_rows"][d["mim_choice"]]
    g = d["budget"]["r_gate_budget_ohm"]
    lo = min(v["current"]["total"] for v in d["corners"].values()) * 1e3
    hi = max(v["current"]["total"] for v in d["corners"].values()) * 1e3
    return (f"lna_fb sized: MN {d['nf_n']} x {d['finger_um']:g} um, MP {d['nf_p']} x {d['finger_um']:g} um, "
            f"k {d['k']:g}; hand current {lo:.3f}-{hi:.3f} mA, {d['current_3sigma']['corner']} "
            f"{d['current_3sigma']['temp_c']} C + {d['targets']['sigmas']:g} sigma "
            f"{d['current_3sigma']['i_3sigma_a'] * 1e3:.3f} mA; RF {st['stage']['rf']:.0f} ohm; MiM "
            f"{row['total_pf']:.1f} pF, NF at {NF_CORNER.upper()} {max(k[1] for k in d['corners'])} C "
            f"{row['pre']['nf_db']:.2f} dB pre, {row['with_budget']['nf_db']:.2f} dB with the layout "
            f"budget (gate R MN {g['MN']:.1f} ohm, MP {g['MP']:.1f} ohm)")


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
    g = devices.PARAMS / "gamma.yaml"
    gn = _gamma(NFET, l, op["gmn"] / op["idn"], corner, temp, g)
    gp = _gamma(PFET, l, op["gmp"] / op["idp"], corner, temp, g)
    return shunt_feedback_factor(spec["conditions"]["source_ohm"], op["rf"], op["gmn"], op["gmp"],
                                 op["gdsn"] + op["gdsp"], gn, gp, temp + KELVIN)


if __name__ == "__main__":
    sys.exit(common.main(sys.modules[__name__]))
