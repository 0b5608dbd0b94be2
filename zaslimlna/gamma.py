"""Channel-noise gamma of the kit's devices, fitted from a single-device .noise bench.

    python -m zaslimlna.gamma run --device nfet_01v8_lvt --corner tt --form short --out X.json
    python -m zaslimlna.gamma merge --form short --yaml gamma.yaml --md gamma.md X.json ...

The drain current noise of a saturated MOSFET is written (RF Integrated Circuits: Notes, Unit 3,
section 1.2, the drain noise equation; it is an image in the text copy, so it is derived again
here):
    Sid = 4 k T gamma gd0        (A^2/Hz)
gd0 being the drain-source conductance at Vds = 0 and the same Vgs. At Vds = 0 the channel is a
plain conductance gd0 and its Johnson noise 4kT gd0 gives gamma = 1; in saturation, in a long
device, integrating the local conductance noise along the channel (charge falling linearly in
the square-law model) gives gamma = 2/3. Short devices: gamma above 1 (the notes, section 1.2).
Designers also write it against gm (the form the hand sizing uses, gm being what the bias buys):
    Sid = 4 k T gamma_gm gm,   gamma_gm = gamma / alpha,   alpha = gm / gd0
(alpha = 1 long-channel in strong inversion; it falls as the channel shortens: the notes,
section 2.1, eq. 9).
In weak inversion the channel noise is shot noise 2 q Id and gm = Id / (n kT/q), so
gamma_gm -> n/2 and gamma (gd0) -> 1/2 (gd0 = Id / (kT/q) there): the bound the gate uses.
gm, gd0 (and the gm/Id of the targets) are BSIM4's operating-point values, inside the source and
drain resistances; tests/test_gamma.py holds the terminal values (finite differences) to them.
Sid is the terminal drain noise, all of the device's sources included.
Both are read at f_gamma_hz (benches/devices.yaml), above every 1/f corner. The 1/f corner is
where the flicker part of Sid (BSIM4's `1overf` contribution, ~1/f^EF) equals the white part.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from . import ngspice, spec as speclib
from . import device_bench as db
from .errors import FlowError
from .noise import K_BOLTZMANN, KELVIN
from .report_data import made_at



def loglog_at(f: np.ndarray, y: np.ndarray, f0: float) -> float:
    """y(f0) by interpolation in log-log (exact for a power law between samples)."""
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(y))))


def corner_frequency(f: np.ndarray, s1f: np.ndarray, white: float) -> float:
    """Lowest frequency where the flicker density s1f (A^2/Hz) falls to the white level;
    log-log interpolation between the straddling samples. nan if outside the sweep."""
    below = np.nonzero(s1f <= white)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    i = below[0]
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = math.log(s1f[i - 1]), math.log(s1f[i])
    return float(math.exp(x0 + (math.log(white) - y0) * (x1 - x0) / (y1 - y0)))


def point(rundir: Path, i: int, t: int, q, l_um: float, f_gamma: float) -> dict:
    """One bias point from the files the deck wrote for length index i, temperature t, target q."""
    op = ngspice.read_table(rundir / f"op_{i}_{t}_{q}.txt")
    nz = ngspice.read_table(rundir / f"noise_{i}_{t}_{q}.txt")
    gd0 = float(ngspice.read_table(rundir / f"gd0_{i}_{t}_{q}.txt")["gd0"][0])
    gm, idd = float(op["gm"][0]), abs(float(op["id"][0]))
    f = nz["frequency"]
    sid_f = nz["sid"] ** 2                  # the CCVS output, V/sqrt(Hz) = A/sqrt(Hz) at 1 V/A
    s1f_f = nz["s1f"] ** 2
    sid = loglog_at(f, sid_f, f_gamma)
    white = sid - loglog_at(f, s1f_f, f_gamma)
    four_kt = 4 * K_BOLTZMANN * (t + KELVIN)      # the device's own temperature
    return {"l_um": l_um, "temp_c": t, "gm_id_target": float(q), "gm_id": gm / idd,
            "vgs_v": abs(float(op["vg"][0])), "id_a": idd, "gm_s": gm,
            "gds_s": float(op["gds"][0]), "gd0_s": gd0, "alpha": gm / gd0,
            "gamma_gm": sid / (four_kt * gm), "gamma_gd0": sid / (four_kt * gd0),
            "sid_a2_hz": sid, "f_corner_hz": corner_frequency(f, s1f_f, white),
            "ft_hz": gm / (2 * math.pi * float(op["cgg"][0])),
            "vdsat_v": abs(float(op["vdsat"][0]))}


def run(name: str, corner: str, form: str, out: Path, rundir: Path | None = None) -> dict:
    s = db.settings()
    spec = speclib.load()
    g = s["gamma"]
    temps = db.temps(spec, form, corner)
    rundir = rundir or db.rundir(f"gamma-{form}-{name}-{corner}")
    p = {**db.common(s, spec, name, corner, temps), "vgs_step": g["vgs_step_v"],
         "targets": g["gm_id_targets"], "vds0": g["vds0_v"], "noise_f_lo": g["noise_f_lo_hz"],
         "noise_f_hi": g["noise_f_hi_hz"], "noise_per_decade": g["noise_per_decade"]}
    db.run_deck(g["template"], p, rundir, keep=out.with_suffix(".spice"))
    points, unreachable = [], []
    for i, l_um in enumerate(s["lengths_um"]):
        for t in temps:
            peak = float(ngspice.read_table(rundir / f"sweep_{i}_{t}.txt")["gmid"].max())
            for q in g["gm_id_targets"]:
                if (rundir / f"op_{i}_{t}_{q}.txt").is_file():
                    points.append({"device": name, "corner": corner,
                                   **point(rundir, i, t, q, l_um, g["f_gamma_hz"])})
                elif peak < q:
                    # physics, not a failure: the subthreshold slope caps gm/Id at ~1/(n kT/q)
                    unreachable.append({"device": name, "corner": corner, "l_um": l_um,
                                        "temp_c": t, "gm_id_target": float(q), "gm_id_peak": peak})
                else:
                    raise FlowError(f"{rundir}: gm/Id = {q} is below the sweep's peak {peak:.2f} "
                                    f"at L = {l_um} um, {t} C but the deck wrote no point for it")
    result = {"device": name, "corner": corner, "form": form, "temps": temps,
              "points": points, "unreachable": unreachable}
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(result, indent=1))
    tmp.replace(out)
    return result


def gate(points: list[dict], windows: dict | None = None) -> list[str]:
    """gamma (gd0's, the notes' definition) finite and inside its window (benches/devices.yaml
    gates.gamma_gd0); gamma_gm finite and positive, no window. The misses, named."""
    windows = windows or db.settings()["gates"]
    lo, hi = windows["gamma_gd0"]["min"], windows["gamma_gd0"]["max"]
    bad = []
    for p in points:
        where = (f"{p['device']} L={p['l_um']} {p['corner']} {p['temp_c']} C "
                 f"gm/Id={p['gm_id_target']}")
        v = p.get("gamma_gd0")
        if not _number(v):
            bad.append(f"{where}: gamma_gd0 is {v!r}, not a number")
        elif not (math.isfinite(v) and lo <= v <= hi):
            bad.append(f"{where}: gamma_gd0 = {v:.3g} outside [{lo}, {hi}]")
        g = p.get("gamma_gm")
        if not _number(g):
            bad.append(f"{where}: gamma_gm is {g!r}, not a number")
        elif not (math.isfinite(g) and g > 0):
            bad.append(f"{where}: gamma_gm = {g:.3g} is not finite and positive")
    return bad


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def merge(form: str, parts: list[Path], yaml_out: Path, md_out: Path) -> dict:
    s = db.settings()
    spec = speclib.load()
    points, unreachable = [], []
    for part in parts:
        try:
            data = json.loads(Path(part).read_text())
        except (OSError, ValueError) as exc:
            raise FlowError(f"{part}: cannot read the gamma run: {exc}") from None
        if not isinstance(data, dict):
            raise FlowError(f"{part}: not a gamma run (a JSON mapping)")
        if data.get("form") != form:
            raise FlowError(f"{part}: made by the {data.get('form')} form, not {form}")
        if not isinstance(data.get("points"), list) or not isinstance(data.get("unreachable"), list):
            raise FlowError(f"{part}: needs `points` and `unreachable` lists")
        points += data["points"]
        unreachable += data["unreachable"]
    order = {n: k for k, n in enumerate(spec["conditions"]["corners"])}
    key = lambda p: (p["device"], p["l_um"], order[p["corner"]], p["temp_c"], p["gm_id_target"])
    points.sort(key=key)
    unreachable.sort(key=key)
    data = {"form": form, "f_gamma_hz": s["gamma"]["f_gamma_hz"], "vds_v": db.vds(spec),
            "vds0_v": s["gamma"]["vds0_v"], "w_um": db.width_um(s), "nf": s["nf"],
            "points": [_rounded(p) for p in points], "unreachable": unreachable}
    header = ("# Channel-noise gamma of the kit devices: written by `make gamma FORM=" + form +
              "` (zaslimlna/gamma.py,\n# benches/device_gamma.spice.j2). Data the sizing code "
              "reads (zaslimlna.devices.gamma); never typed in.\n")
    for path, text in ((yaml_out, header + _yaml(data)), (md_out, report(data))):
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return data


def _rounded(p: dict) -> dict:
    return {k: (float(f"{v:.6g}") if isinstance(v, float) else v) for k, v in p.items()}


def _yaml(data: dict) -> str:
    return yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=200)


def report(data: dict) -> str:
    """reports/devices/gamma.md: the table, and how gamma moves with L, gm/Id and temperature."""
    pts = data["points"]
    out = ["# Channel-noise gamma of nfet_01v8_lvt and pfet_01v8_lvt",
           "",
           f"Made by `make gamma FORM={data['form']}` at {made_at()} (zaslimlna/gamma.py, "
           "benches/device_gamma.spice.j2). Single device, W = "
           f"{data['w_um']:g} um in {data['nf']} fingers, |Vds| = {data['vds_v']:g} V, "
           "drain current noise sensed through a 0 V source by a noiseless CCVS, read at "
           f"{data['f_gamma_hz'] / 1e6:g} MHz. gamma_gm = Sid/(4kT gm); gamma = Sid/(4kT gd0), "
           f"alpha = gm/gd0 with gd0 at |Vds| = {data['vds0_v']:g} V and the same Vgs; T is the "
           "device temperature; gm, gd0 are BSIM4's operating-point values (intrinsic, inside the "
           "source and drain resistances; tests/test_gamma.py holds the terminal values, by finite "
           "differences, to them). f_c: 1/f corner (flicker part of Sid equals the white part).",
           "", _summary(pts), "",
           f"alpha = gm/gd0 above 1 ({_alpha_peak(pts)}) is "
           "drain-induced barrier lowering: at Vds = 0 the drain does not lower the barrier, so "
           "gd0 at the same Vgs belongs to a smaller current than Id at the bench's Vds, and "
           "gamma against gd0 rises with alpha.", "", _windows(), ""]
    for dev in dict.fromkeys(p["device"] for p in pts):
        out += [f"## {dev}", "",
                "| L um | corner | T C | gm/Id S/A | Vgs V | Id uA | gm mS | alpha | gamma_gm | gamma (gd0) | f_c kHz | fT GHz |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for p in (q for q in pts if q["device"] == dev):
            out.append(f"| {p['l_um']:g} | {p['corner']} | {p['temp_c']} | {p['gm_id']:.2f} | "
                       f"{p['vgs_v']:.3f} | {p['id_a'] * 1e6:.1f} | {p['gm_s'] * 1e3:.3f} | "
                       f"{p['alpha']:.2f} | {p['gamma_gm']:.2f} | {p['gamma_gd0']:.2f} | "
                       f"{p['f_corner_hz'] / 1e3:.0f} | {p['ft_hz'] / 1e9:.2f} |")
        out.append("")
    if data["unreachable"]:
        out += ["Targets above the subthreshold peak of gm/Id (no bias reaches them):", ""]
        for u in data["unreachable"]:
            out.append(f"- {u['device']} L = {u['l_um']:g} um, {u['corner']} {u['temp_c']} C: "
                       f"gm/Id = {u['gm_id_target']:g} asked, peak {u['gm_id_peak']:.2f}")
        out.append("")
    return "\n".join(out)


def typical_table(pts: list[dict]) -> str:
    """The typical 27 C points at the shortest length, as `make gamma` prints them."""
    sel = [p for p in pts if p["corner"] == "tt" and p["temp_c"] == 27]
    if not sel:
        return "(no typical 27 C points)"
    l0 = min(p["l_um"] for p in sel)
    out = [f"tt 27 C, L = {l0:g} um: device, gm/Id, Vgs, Id, alpha, gamma_gm, gamma (gd0), 1/f corner"]
    for p in (q for q in sel if q["l_um"] == l0):
        out.append(f"  {p['device']:14s} {p['gm_id']:5.2f} S/A  {p['vgs_v']:.3f} V  "
                   f"{p['id_a'] * 1e6:7.1f} uA  {p['alpha']:.2f}  {p['gamma_gm']:.2f}  "
                   f"{p['gamma_gd0']:.2f}  {p['f_corner_hz'] / 1e3:7.0f} kHz")
    return "\n".join(out)


def _alpha_peak(pts: list[dict]) -> str:
    """Where alpha is highest: device, L, its value and the gm/Id there."""
    p = max(pts, key=lambda q: q["alpha"])
    return (f"{p['device']} at L = {p['l_um']:g} um up to {p['alpha']:.1f}, at gm/Id "
            f"{p['gm_id']:.1f} S/A, {p['corner']} {p['temp_c']} C")


def _windows() -> str:
    w = db.settings()["gates"]["gamma_gd0"]
    return (f"Gate: every gamma (Sid = 4 k T gamma gd0, RF Integrated Circuits: Notes, Unit 3, "
            f"section 1.2) finite and in [{w['min']:g}, {w['max']:g}]; gamma_gm finite and positive, "
            "reported with no window of its own.")


# the summary's bands of gm/Id target (S/A): at or below, strong inversion; at or above, weak
STRONG_GM_ID, WEAK_GM_ID = 7.5, 17.5


def _summary(pts: list[dict]) -> str:
    """One line each on how gamma moves with L, gm/Id and temperature (typical section)."""
    def mean(sel):
        v = [p["gamma_gm"] for p in pts if sel(p)]
        return sum(v) / len(v) if v else float("nan")
    lines = []
    for dev in dict.fromkeys(p["device"] for p in pts):
        ls = sorted({p["l_um"] for p in pts if p["device"] == dev})
        temps = sorted({p["temp_c"] for p in pts if p["device"] == dev})
        base = lambda p: p["device"] == dev and p["corner"] == "tt"
        by_l = ", ".join(f"{mean(lambda p, l=l: base(p) and p['l_um'] == l and p['temp_c'] == 27):.2f} at L = {l:g}"
                         for l in ls)
        lo = mean(lambda p: base(p) and p["l_um"] == ls[0] and p["temp_c"] == 27
                  and p["gm_id_target"] <= STRONG_GM_ID)
        hi = mean(lambda p: base(p) and p["l_um"] == ls[0] and p["temp_c"] == 27
                  and p["gm_id_target"] >= WEAK_GM_ID)
        line = (f"- {dev}, tt: gamma_gm (mean over gm/Id at 27 C) {by_l} um; at L = {ls[0]:g} um "
                f"{lo:.2f} at gm/Id <= {STRONG_GM_ID:g} (strong inversion) against {hi:.2f} at "
                f"gm/Id >= {WEAK_GM_ID:g} (weak)")
        if len(temps) > 1:
            line += "; over temperature " + ", ".join(
                f"{mean(lambda p, t=t: base(p) and p['l_um'] == ls[0] and p['temp_c'] == t):.2f} at {t} C"
                for t in temps)
        lines.append(line + ".")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--device", required=True)
    r.add_argument("--corner", required=True)
    r.add_argument("--form", required=True, choices=speclib.FORMS)
    r.add_argument("--out", required=True, type=Path)
    m = sub.add_parser("merge")
    m.add_argument("--form", required=True, choices=speclib.FORMS)
    m.add_argument("--yaml", required=True, type=Path)
    m.add_argument("--md", required=True, type=Path)
    m.add_argument("parts", nargs="+", type=Path)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            res = run(a.device, a.corner, a.form, a.out)
            print(f"{a.device} {a.corner}: {len(res['points'])} points, "
                  f"{len(res['unreachable'])} targets unreachable")
            return 0
        data = merge(a.form, a.parts, a.yaml, a.md)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    bad = gate(data["points"])
    print(typical_table(data["points"]))
    print(_summary(data["points"]))
    for b in bad:
        print(f"gamma gate: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
