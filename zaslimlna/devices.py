"""Device data for hand sizing: the gm/Id tables and the fitted gamma (params/devices/).

    size_for(device, l_um, gm_s, gm_id)  -> W, Vgs, Id, fT, Cgg ... for a gm at a target gm/Id
    gamma(device, l_um, gm_id)           -> gamma (gd0), gamma_gm, alpha at that gm/Id

The width follows from the table of the reference device: Id = gm / (gm/Id), and
W = Id / (Id/W at that gm/Id). gm/Id is read on the branch above the subthreshold plateau, where it
falls monotonically with Vgs (on the plateau a gm/Id fixes no current density).
A target outside the table is refused with the table's file and range named, never extrapolated.
The gate capacitance is the tables' .ac Cgg (overlaps included; zaslimlna/device_table.py), per um
as `cgg_f_um` and as the fT it gives, gm/(2 pi Cgg).
"""
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import ROOT, yamlio
from .device_table import COLUMNS, META, table_name
from .errors import FlowError

PARAMS = ROOT / "params" / "devices"


def table_path(device: str, l_um: float, corner: str = "tt", temp_c: int = 27,
               where: Path = PARAMS) -> Path:
    return Path(where) / table_name(device, l_um, corner, temp_c)


def load_table(path: Path) -> dict:
    """A table with its metadata line; a missing file, column or key is an error naming the file.
    Read once per file version (the sizing search asks for the same tables thousands of times)."""
    path = Path(path)
    return _load_table(path, _version(path, "device table", "make devices"))


def _version(path: Path, what: str, make: str) -> int:
    """The file's modification stamp: the cache key of a data file read many times."""
    try:
        return path.stat().st_mtime_ns
    except OSError:
        raise FlowError(f"{path}: {what} is missing (run `{make}`)") from None


@lru_cache(maxsize=256)
def _load_table(path: Path, stamp: int) -> dict:
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise FlowError(f"{path}: device table is missing (run `make devices`)") from None
    comments = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not comments or not body:
        raise FlowError(f"{path}: not a device table (no metadata line or no header)")
    meta = dict(kv.split("=", 1) for kv in comments[0].split() if "=" in kv)
    missing = [k for k in META if k not in meta]
    if missing:
        raise FlowError(f"{path}: metadata line lacks {missing}")
    header = [h.strip() for h in body[0].split(",")]
    absent = [c for c in COLUMNS if c not in header]
    if absent:
        raise FlowError(f"{path}: column(s) {absent} missing (has {header})")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in body[1:]])
    except ValueError as exc:
        raise FlowError(f"{path}: a value is not a number: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 3:
        raise FlowError(f"{path}: rows do not match the {len(header)} columns, or fewer than 3 rows")
    cols = {h: data[:, k] for k, h in enumerate(header)}
    for k in ("l_um", "w_um", "vds_v"):
        meta[k] = float(meta[k])
    meta["nf"], meta["temp_c"] = int(meta["nf"]), int(meta["temp_c"])
    return {"path": path, "meta": meta, **cols}


def _strong_branch(t: dict) -> dict:
    """The rows above the subthreshold plateau (gm/Id below 99% of its peak), where gm/Id falls
    monotonically with Vgs; on the plateau a gm/Id fixes no current density, so no width."""
    g = t["gm_id_s_a"]
    k = int(np.nonzero(g >= 0.99 * g.max())[0][-1]) + 1
    br = {c: t[c][k:] for c in COLUMNS}
    if len(br["gm_id_s_a"]) < 3 or np.any(np.diff(br["gm_id_s_a"]) >= 0):
        raise FlowError(f"{t['path']}: gm/Id does not fall monotonically above its plateau")
    return br


def size_for(device: str, l_um: float, gm_s: float, gm_id: float, corner: str = "tt",
             temp_c: int = 27, where: Path = PARAMS, path: Path | None = None) -> dict:
    """Width (um, total) and bias for transconductance gm_s at gm/Id = gm_id (S/A)."""
    path = Path(path) if path else table_path(device, l_um, corner, temp_c, where)
    t = load_table(path)
    br = _strong_branch(t)
    g = br["gm_id_s_a"]
    lo, hi = float(g.min()), float(g.max())
    if not (lo <= gm_id <= hi):
        raise FlowError(f"{path}: gm/Id = {gm_id:g} S/A is outside the table "
                        f"({lo:.3g} to {hi:.3g} S/A above the subthreshold plateau)")
    if not gm_s > 0:
        raise FlowError(f"{path}: gm = {gm_s:g} S: a transconductance target must be positive")
    # np.interp wants a rising abscissa: gm/Id falls with Vgs, so read the branch backwards;
    # Id/W spans decades, so it is interpolated in log
    x = g[::-1]
    at = lambda col: float(np.interp(gm_id, x, br[col][::-1]))
    id_per_w = math.exp(float(np.interp(gm_id, x, np.log(br["id_per_w_a_um"][::-1]))))
    id_a = gm_s / gm_id
    return {"table": str(path), "device": device, "l_um": l_um, "corner": corner, "temp_c": temp_c,
            "gm_s": gm_s, "gm_id": gm_id, "id_a": id_a, "w_um": id_a / id_per_w,
            "vgs_v": at("vgs_v"), "ft_hz": math.exp(float(np.interp(gm_id, x, np.log(br["ft_hz"][::-1])))),
            "gm_gds": at("gm_gds"), "vdsat_v": at("vdsat_v"), "cgg_f_um": at("cgg_ac_f_um"),
            "vds_v": t["meta"]["vds_v"],
            "w_finger_um": t["meta"]["w_um"] / t["meta"]["nf"]}


def load_gamma(path: Path = PARAMS / "gamma.yaml") -> dict:
    path = Path(path)
    return _load_gamma(path, _version(path, "gamma data", "make gamma"))


@lru_cache(maxsize=8)
def _load_gamma(path: Path, stamp: int) -> dict:
    data = yamlio.load_file(path, "gamma data", " (run `make gamma`)")
    if not isinstance(data, dict) or "points" not in data:
        raise FlowError(f"{path}: no `points`")
    return data


def gamma(device: str, l_um: float, gm_id: float, corner: str = "tt", temp_c: int = 27,
          path: Path = PARAMS / "gamma.yaml") -> dict:
    """gamma (Sid = 4kT gamma gd0), gamma_gm (Sid = 4kT gamma_gm gm) and alpha = gm/gd0 at gm_id,
    interpolated linearly between the fitted points of that device, length and corner."""
    pts = [p for p in load_gamma(path)["points"] if p["device"] == device and p["corner"] == corner
           and p["temp_c"] == temp_c and math.isclose(p["l_um"], l_um)]
    if not pts:
        raise FlowError(f"{path}: no gamma points for {device} L = {l_um} um at {corner} {temp_c} C")
    pts.sort(key=lambda p: p["gm_id"])
    x = np.array([p["gm_id"] for p in pts])
    if not (x[0] <= gm_id <= x[-1]):
        raise FlowError(f"{path}: gm/Id = {gm_id:g} S/A is outside the fitted points of {device} "
                        f"L = {l_um} um ({x[0]:.3g} to {x[-1]:.3g} S/A)")
    return {k: float(np.interp(gm_id, x, [p[k] for p in pts]))
            for k in ("gamma_gd0", "gamma_gm", "alpha")}


def at_density(device: str, l_um: float, id_per_w: float, corner: str = "tt", temp_c: int = 27,
               where: Path = PARAMS) -> dict:
    """The table's operating point at a current density |Id|/W (A/um): Vgs, gm/Id, gm/gds, fT,
    Vdsat and the .ac Cgg per um (cgg_f_um), interpolated in log(Id/W), which rises monotonically
    with Vgs over the whole table."""
    path = table_path(device, l_um, corner, temp_c, where)
    t = load_table(path)
    x = np.log(t["id_per_w_a_um"])
    if np.any(np.diff(x) <= 0):
        raise FlowError(f"{path}: Id/W does not rise monotonically with Vgs")
    if not (x[0] <= math.log(id_per_w) <= x[-1]):
        raise FlowError(f"{path}: Id/W = {id_per_w:.3g} A/um is outside the table "
                        f"({t['id_per_w_a_um'][0]:.3g} to {t['id_per_w_a_um'][-1]:.3g} A/um)")
    q = math.log(id_per_w)
    out = {c: float(np.interp(q, x, t[c])) for c in ("vgs_v", "gm_id_s_a", "gm_gds", "vdsat_v")}
    out["cgg_f_um"] = float(np.interp(q, x, t["cgg_ac_f_um"]))
    out["ft_hz"] = math.exp(float(np.interp(q, x, np.log(t["ft_hz"]))))
    out["id_per_w_a_um"] = id_per_w
    return out


def res_table(model: str, corner: str = "tt", temp_c: int = 27, where: Path = PARAMS) -> dict:
    from .res_table import COLUMNS as RCOLS, table_name as rname
    path = Path(where) / rname(model, corner, temp_c)
    return _load_res(path, _version(path, "resistor table", "make devices"), RCOLS)


@lru_cache(maxsize=64)
def _load_res(path: Path, stamp: int, cols: tuple) -> dict:
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    header = [h.strip() for h in lines[0].split(",")]
    if header != list(cols):
        raise FlowError(f"{path}: columns {header}, expected {list(cols)}")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    except ValueError as exc:
        raise FlowError(f"{path}: a value is not a number: {exc}") from None
    return {"path": path, "l_um": data[:, 0], "r_ohm": data[:, 1]}


def resistance(model: str, l_um: float, corner: str = "tt", temp_c: int = 27,
               where: Path = PARAMS) -> float:
    """R of a drawn length, linear between the table's lengths (R is linear in l); refused
    outside them."""
    t = res_table(model, corner, temp_c, where)
    if not (t["l_um"][0] <= l_um <= t["l_um"][-1]):
        raise FlowError(f"{t['path']}: l = {l_um:g} um is outside the table "
                        f"({t['l_um'][0]:g} to {t['l_um'][-1]:g} um)")
    return float(np.interp(l_um, t["l_um"], t["r_ohm"]))


def res_length(model: str, r_ohm: float, corner: str = "tt", temp_c: int = 27,
               where: Path = PARAMS, grid: float = 0.01) -> float:
    """Drawn length for a resistance, on the layout grid; refused outside the table."""
    t = res_table(model, corner, temp_c, where)
    if not (t["r_ohm"][0] <= r_ohm <= t["r_ohm"][-1]):
        raise FlowError(f"{t['path']}: R = {r_ohm:.0f} ohm is outside the table "
                        f"({t['r_ohm'][0]:.0f} to {t['r_ohm'][-1]:.0f} ohm)")
    l = float(np.interp(r_ohm, t["r_ohm"], t["l_um"]))
    return round(round(l / grid) * grid, 6)
