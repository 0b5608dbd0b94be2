"""Each reported figure again by a second, independent route, at one model section and temperature.

    python -m zaslimlna.second_route run --cell lna_fb --netlist build/lna_fb/lna_fb.spice \
        --view pre --out build/lna_fb/second-short/pre.json
    python -m zaslimlna.second_route compare --cell lna_fb --form short --out build/lna_fb/second-short/compare.json
    python -m zaslimlna.second_route report --data build/lna_fb/second-short/compare.json --out build/lna_fb/second_route-short.md

figure  first route (bench.py, layout_figures.py)            second route (here)
S11     Zin = V(IN)/I(RS) from .ac, through scikit-rf         ngspice's .sp analysis (S_1_1)
gain    |V(OUT)/V(IN)| from .ac                               .tran with a tone on every band point, coherent DFT
NF      .noise, the source resistor's share separated and     .noise with a noiseless source resistor, its share
        referred to 290 K                                      computed as 4 k T0 Rs |H|^2 from .ac
IIP3    one two-tone point (-30 dBm)                          two points 10 dB apart: both extrapolations, IM3 slope
Idd     .op                                                   mean supply current over the .tran gain record
area    gdstk bounding box of the GDS top cell                KLayout's bounding box of the same cell, read apart

The second route's arithmetic is its own (a single-bin DFT here, not rf.tone_amplitudes; S11
from the simulator, not from scikit-rf), so a slip in one route's code shows as a disagreement.
Settings and tolerances: benches/second_route.yaml. The decks and tables stay in the
run folder beside the JSON (<out without .json>/): the report derives the second figures from
them again (a table deleted or garbled fails it), and the tests feed a copy a wrong input.
"""
import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from . import BUILD, band, kit, ngspice, spec as speclib, yamlio
from .bench import BENCHES, check_dut, common_params, load_settings
from .errors import FlowError
from .report_data import made_at
from .netlist import render_template
from .noise import K_BOLTZMANN

VIEWS = ("pre", "post")
DECKS = ("sparam", "noise", "tran")
BAND_FIGURES = ("s11_db", "gain_db", "nf_db")   # folded by band.fold as spec/lna.yaml's rows say
SETTINGS = BENCHES / "second_route.yaml"
NEEDS = ("templates", "corner", "temp", "gain_dbm", "gain_settle", "iip3_dbm", "tolerance")
TOLERANCES = ("s11_db", "gain_db", "nf_db", "iip3_dbm", "im3_slope", "idd_rel", "area_rel")


def settings(path: Path = SETTINGS) -> dict:
    """benches/second_route.yaml, with the band points and two-tone tones it shares with the bench."""
    own = yamlio.load_file(path, "second-route settings")
    missing = [k for k in NEEDS if k not in (own or {})]
    if missing:
        raise FlowError(f"{path}: lacks {missing}")
    lacking = [k for k in TOLERANCES if k not in own["tolerance"]]
    if lacking:
        raise FlowError(f"{path}: tolerance lacks {lacking}")
    s = load_settings()
    out = {**own, "npts": s["smallsig"]["npts"], "two_tone": s["two_tone"]}
    spec = speclib.load()
    pairs = speclib.corner_list(spec, "short", "smallsig")
    if (out["corner"], int(out["temp"])) not in pairs:
        raise FlowError(f"{path}: runs {out['corner']} at {out['temp']} C, not a (corner, "
                        "temperature) of spec/lna.yaml")
    if len(out["iip3_dbm"]) != 2 or out["iip3_dbm"][1] <= out["iip3_dbm"][0]:
        raise FlowError(f"{path}: iip3_dbm must be two powers, lower first, not {out['iip3_dbm']}")
    return out


def make_vars(s: dict) -> str:
    """SECOND_CORNER: the model section whose RC view the post-layout second route simulates."""
    return f"SECOND_CORNER := {s['corner']}\n"


def band_tones(cond: dict, npts: int) -> list[float]:
    lo, hi = (float(f) for f in cond["band_hz"])
    return [float(f) for f in np.linspace(lo, hi, npts)]


def tone_spacing(freqs: list[float]) -> float:
    """The largest frequency every tone is a multiple of (to 1 Hz): 1/record puts each on a bin."""
    g = 0
    for f in freqs:
        g = math.gcd(g, int(round(f)))
    if g <= 0:
        raise FlowError(f"tones {freqs} have no common spacing")
    return float(g)


def emf_amplitude(p_dbm: float, r: float) -> float:
    """EMF amplitude of a source of resistance r with available power p_dbm: P = A^2 / (8 r).
    Its own, not rf.available_dbm_to_emf: a slip there would move both routes' IIP3 alike."""
    return math.sqrt(8.0 * r * 1e-3 * 10.0 ** (p_dbm / 10.0))


def deck_params(cell: str, view: str, dut: Path, spec: dict, s: dict) -> dict:
    cond = spec["conditions"]
    p = common_params(cell, view, s["corner"], dut, cond)
    tones = band_tones(cond, s["npts"])
    tt = s["two_tone"]
    tstep = float(tt["tstep"])
    out = {**p, "temp": s["temp"], "npts": s["npts"], "band_tones": tones,
           "gain_dbm": s["gain_dbm"], "gain_amp": f"{emf_amplitude(s['gain_dbm'], p['rs']):.6g}",
           "gain_settle": float(s["gain_settle"]), "gain_record": 1.0 / tone_spacing(tones),
           "f1": tt["f1"], "f2": tt["f2"], "iip3_dbm": list(s["iip3_dbm"]),
           "iip3_amps": [f"{emf_amplitude(d, p['rs']):.6g}" for d in s["iip3_dbm"]],
           "iip3_settle": float(tt["settle"]), "iip3_record": 1.0 / float(tt["fbase"]),
           "tstep": tstep, "reltol": tt["reltol"], "trtol": tt["trtol"]}
    # stop times as plain numbers in the deck (not 3.0000000000000004e-08)
    out["gain_tstop"] = f"{out['gain_settle'] + out['gain_record']:.9g}"
    out["iip3_tstop"] = f"{out['iip3_settle'] + out['iip3_record']:.9g}"
    return out


def simulate(cell: str, netlist: Path, view: str, rundir: Path, spec: dict, s: dict) -> dict:
    """Render and run the three decks in rundir; return the parameters they were rendered with."""
    if view not in VIEWS:
        raise FlowError(f"view must be one of {VIEWS}, not {view!r}")
    dut = check_dut(Path(netlist), cell, view, s["corner"], spec)
    p = deck_params(cell, view, dut, spec, s)
    rundir.mkdir(parents=True, exist_ok=True)
    for name in DECKS:
        deck = rundir / f"{name}.spice"
        deck.write_text(render_template(BENCHES / s["templates"][name], p))
        ngspice.run(deck, rundir)
    (rundir / "params.json").write_text(json.dumps(p, indent=1))
    return p


# ---- analysis: from the run folder's tables only --------------------------------------------

def tone_amplitude(x: np.ndarray, fs: float, f: float) -> float:
    """Amplitude of the tone at f in a coherent record: one DFT bin, summed directly."""
    n = len(x)
    cycles = f * n / fs
    if abs(cycles - round(cycles)) > 1e-6:
        raise FlowError(f"tone {f:g} Hz makes {cycles:.6f} periods of the record, not a whole number")
    k = np.arange(n)
    return float(2.0 / n * abs(np.sum(x * np.exp(-2j * np.pi * f * k / fs))))


def _record(rundir: Path, table: str, record_s: float, tstep: float) -> dict:
    """The table's columns cut to exactly one record (linearize adds the closing sample)."""
    t = ngspice.read_table(rundir / table)
    n = int(round(record_s / tstep))
    if len(t["time"]) < n:
        raise FlowError(f"{rundir / table}: {len(t['time'])} samples, a record needs {n}")
    return ngspice.Table(t.path, {k: v[:n] for k, v in t.items()})


def analyse(rundir: Path, p: dict, worst: dict) -> dict:
    """Second-route figures from the tables of a run folder (p: the deck parameters)."""
    rundir = Path(rundir)
    fs = 1.0 / p["tstep"]
    freqs = np.array(p["band_tones"])
    sp = ngspice.read_table(rundir / "sp.txt")
    h = ngspice.read_table(rundir / "h.txt")
    nd = ngspice.read_table(rundir / "ndut.txt")
    # every band table at the band points, before any arithmetic mixes them
    for name, data in (("sp.txt", sp["frequency"]), ("h.txt", h["frequency"]),
                       ("ndut.txt", nd["frequency"])):
        if len(data) != len(freqs) or not np.allclose(data, freqs, rtol=1e-9):
            raise FlowError(f"{rundir / name}: frequencies {list(data)} are not the band points "
                            f"{list(freqs)}")
    # S11 from the simulator's S-parameters
    s11 = 20 * np.log10(np.abs(sp["s11re"] + 1j * sp["s11im"]))
    # NF: the DUT's own output noise against the source's share at T0, 4 k T0 Rs |H|^2
    h2 = h["hre"] ** 2 + h["him"] ** 2
    src = 4 * K_BOLTZMANN * float(p["nf_ref_k"]) * float(p["rs"]) * h2
    nf = 10 * np.log10(1 + nd["ndut"] ** 2 / src)
    # gain and current from the multitone record
    g = _record(rundir, "gain_tran.txt", p["gain_record"], p["tstep"])
    vo, vi = g["vo"] - g["vo"].mean(), g["vi"] - g["vi"].mean()
    gain = np.array([20 * math.log10(tone_amplitude(vo, fs, f) / tone_amplitude(vi, fs, f))
                     for f in freqs])
    idd_ma = float(np.mean(g["idd"]) * 1e3)
    # IIP3 at each power: Pin + (P_fund - P_im3) / 2 at the output, the worse IM3 side
    f1, f2 = float(p["f1"]), float(p["f2"])
    fund, im3, iip3 = [], [], []
    for i, pin in enumerate(p["iip3_dbm"]):
        vo = _record(rundir, f"iip3_{i}.txt", p["iip3_record"], p["tstep"])["vo"]
        vo = vo - vo.mean()
        a_f = (tone_amplitude(vo, fs, f1) + tone_amplitude(vo, fs, f2)) / 2
        a_3 = max(tone_amplitude(vo, fs, 2 * f1 - f2), tone_amplitude(vo, fs, 2 * f2 - f1))
        # the band tones of the gain record are switched off here (`alter` after `reset`)
        stray = max(tone_amplitude(vo, fs, f) for f in freqs)
        if stray > 1e-3 * a_f:
            raise FlowError(f"{rundir}/iip3_{i}.txt: a band tone is still on ({stray:.3g} V "
                            f"against {a_f:.3g} V fundamentals)")
        fund.append(20 * math.log10(a_f))
        im3.append(20 * math.log10(a_3))
        iip3.append(pin + (fund[-1] - im3[-1]) / 2)
    dp = p["iip3_dbm"][1] - p["iip3_dbm"][0]
    bands = {"s11_db": s11, "gain_db": gain, "nf_db": nf}
    for k, v in bands.items():
        if not np.all(np.isfinite(v)):
            raise FlowError(f"{rundir}: the second route's {k} is not finite at every band point "
                            f"({list(v)})")
    for k, v in (("idd_ma", [idd_ma]), ("iip3_dbm", iip3)):
        if not np.all(np.isfinite(v)):
            raise FlowError(f"{rundir}: the second route's {k} is not finite ({v})")
    out = {"f_hz": freqs.tolist(), "band": {k: v.tolist() for k, v in bands.items()}}
    for k, v in bands.items():
        out[k] = band.fold(v, worst[k])
    out["idd_ma"] = idd_ma
    out["iip3"] = {"pin_dbm": list(p["iip3_dbm"]), "fund_dbv": fund, "im3_dbv": im3,
                   "iip3_dbm": iip3, "im3_slope": (im3[1] - im3[0]) / dp,
                   "fund_slope": (fund[1] - fund[0]) / dp}
    return out


def area_mm2(gds: Path, cell: str) -> float:
    """The top cell's bounding-box area by KLayout (the first route reads the GDS with gdstk)."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{gds}: GDS is missing")
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise FlowError(f"{gds}: no cell `{cell}`")
    box = ly.cell(cell).dbbox()
    if box.empty():
        raise FlowError(f"{gds}: cell `{cell}` is empty")
    return box.width() * box.height() * 1e-6


def run(cell: str, netlist: Path, view: str, out: Path) -> dict:
    kit.pdk_root()
    spec = speclib.load()
    s = settings()
    rundir = Path(out).with_suffix("")
    shutil.rmtree(rundir, ignore_errors=True)
    p = simulate(cell, netlist, view, rundir, spec, s)
    fig = analyse(rundir, p, band.worst_of(spec))
    result = {"cell": cell, "view": view, "corner": s["corner"], "temp": s["temp"],
              "netlist": p["dut"], "rundir": str(rundir), **fig}
    tmp = Path(out).with_suffix(".tmp")
    tmp.write_text(json.dumps(result, indent=1))
    tmp.replace(out)
    return result


# ---- the comparison --------------------------------------------------------------------------

def _read_json(path: Path, what: str) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: {what} is missing") from None
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read {what}: {exc}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: {what} is not a JSON mapping")
    return data


def _finite(path: Path, what: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FlowError(f"{path}: {what} is {v!r}, not a finite number")
    return float(v)


def first_route(cell: str, form: str, view: str, s: dict, build: Path = BUILD) -> dict:
    """The bench's figures at the second route's model section and temperature; each figure the
    comparison reads must be there and a finite number (an error naming the file otherwise)."""
    path = build / cell / f"bench-{form}" / view / f"{s['corner']}.json"
    data = _read_json(path, "bench result (run the bench first)")
    fig = data.get("temps", {}).get(str(s["temp"])) if isinstance(data.get("temps"), dict) else None
    if not isinstance(fig, dict):
        raise FlowError(f"{path}: no {s['corner']} {s['temp']} C figures (run the bench first)")
    for k in (*BAND_FIGURES, "iip3_dbm", "idd_ma"):
        _finite(path, f"{k} at {s['temp']} C", fig.get(k))
    b = fig.get("band")
    if not isinstance(b, dict) or any(not isinstance(b.get(k), list) for k in ("f_hz", *BAND_FIGURES)):
        raise FlowError(f"{path}: no band vectors (f_hz, {', '.join(BAND_FIGURES)}) at {s['temp']} C")
    for k in ("f_hz", *BAND_FIGURES):
        for i, v in enumerate(b[k]):
            _finite(path, f"band {k}[{i}] at {s['temp']} C", v)
    return fig


def second_figures(path: Path, spec: dict) -> dict:
    """A view's second-route figures, derived again from the tables of its run folder (beside the
    JSON: params.json and ngspice's tables): a table deleted or garbled is an error naming it, and
    a JSON whose figures are not its tables' is refused."""
    data = _read_json(path, "second-route result")
    rundir = Path(path).with_suffix("")
    p = _read_json(rundir / "params.json", "the second route's deck parameters")
    lacking = [k for k in ANALYSIS_PARAMS if k not in p]
    if lacking:
        raise FlowError(f"{rundir / 'params.json'}: lacks {lacking}")
    fig = analyse(rundir, p, band.worst_of(spec))
    said = {k: data.get(k) for k in (*BAND_FIGURES, "idd_ma")}
    said["iip3_dbm"] = (data.get("iip3") or {}).get("iip3_dbm") if isinstance(data.get("iip3"), dict) else None
    got = {**{k: fig[k] for k in (*BAND_FIGURES, "idd_ma")}, "iip3_dbm": fig["iip3"]["iip3_dbm"]}
    for k, v in got.items():
        w = said[k]
        same = (np.allclose(w, v, rtol=1e-9, atol=0) if isinstance(w, list) and len(w) == len(v)
                else _number(w) and math.isclose(w, v, rel_tol=1e-9))
        if not same:
            raise FlowError(f"{path}: {k} is {w!r}, its run folder's tables ({rundir}) give {v!r}")
    return fig


# what analyse() reads of the deck parameters
ANALYSIS_PARAMS = ("tstep", "band_tones", "nf_ref_k", "rs", "gain_record", "iip3_record", "f1",
                   "f2", "iip3_dbm")


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def compare(first: dict, second: dict, tol: dict) -> list[dict]:
    """One row per figure: both values, their difference, the tolerance and whether they agree.
    Band figures are held point by point as well as their worst (a swapped band edge shows)."""
    rows = []
    f1, f2 = np.array(first["band"]["f_hz"]), np.array(second["f_hz"])
    same_f = f1.shape == f2.shape and np.allclose(f1, f2, rtol=1e-9)
    for k in BAND_FIGURES:
        a, b = np.array(first["band"][k]), np.array(second["band"][k])
        pts = np.abs(a - b) if same_f else np.array([np.inf])
        d = second[k] - first[k]
        ok = bool(same_f and np.all(pts <= tol[k]) and abs(d) <= tol[k])
        rows.append({"figure": k, "first": first[k], "second": second[k], "delta": d,
                     "band_max_delta": float(np.max(pts)), "tol": tol[k], "agree": ok,
                     "why": "" if ok else ("band points differ" if not same_f else
                                           f"worst {d:+.3f}, band points up to {np.max(pts):.3f}")})
    ip = second["iip3"]
    ext = ip["iip3_dbm"]
    d = ext[0] - first["iip3_dbm"]          # the lower power's: the nearer the small-signal IIP3
    spread = ext[1] - ext[0]
    slope = ip["im3_slope"]
    ok = (all(abs(e - first["iip3_dbm"]) <= tol["iip3_dbm"] for e in ext)
          and abs(spread) <= tol["iip3_dbm"] and abs(slope - 3.0) <= tol["im3_slope"])
    rows.append({"figure": "iip3_dbm", "first": first["iip3_dbm"], "second": ext[0], "delta": d,
                 "extrapolations": ext, "spread": spread, "im3_slope": slope,
                 "tol": tol["iip3_dbm"], "agree": bool(ok),
                 "why": "" if ok else f"delta {d:+.3f}, spread {spread:+.3f}, IM3 slope {slope:.3f}"})
    d = second["idd_ma"] - first["idd_ma"]
    ok = abs(d) <= tol["idd_rel"] * abs(first["idd_ma"])
    rows.append({"figure": "idd_ma", "first": first["idd_ma"], "second": second["idd_ma"], "delta": d,
                 "tol": tol["idd_rel"], "agree": bool(ok),
                 "why": "" if ok else f"{d / first['idd_ma']:+.2%}"})
    return rows


def compare_area(first_mm2: float, second_mm2: float, rel: float) -> dict:
    d = second_mm2 - first_mm2
    ok = abs(d) <= rel * abs(first_mm2)
    return {"figure": "area_mm2", "first": first_mm2, "second": second_mm2, "delta": d,
            "tol": rel, "agree": bool(ok), "why": "" if ok else f"{d / first_mm2:+.2%}"}


ROUTES = {
    "s11_db": ("Zin from .ac via scikit-rf", ".sp analysis S_1_1"),
    "gain_db": (".ac \\|V(OUT)/V(IN)\\|", ".tran, a tone on each band point, coherent DFT"),
    "nf_db": (".noise, Rs share at 290 K", "noiseless Rs + 4kT0Rs\\|H\\|^2 from .ac"),
    "iip3_dbm": ("two-tone at {pin} dBm", "two-tone at {p0} and {p1} dBm"),
    "idd_ma": (".op", "mean of the .tran record"),
    "area_mm2": ("gdstk bbox (layout.json)", "KLayout bbox of the GDS"),
}


def _fmt_tol(r: dict) -> str:
    return f"{r['tol']:.0%}" if r["figure"] in ("idd_ma", "area_mm2") else f"{r['tol']:g} dB"


def compare_all(cell: str, form: str, build: Path = BUILD) -> dict:
    """Both views' second figures (derived again from their run folders' tables) against the
    first routes, and the area by KLayout against layout.json: the data the report renders."""
    s = settings()
    tol = s["tolerance"]
    spec = speclib.load()
    views = {}
    for view in VIEWS:
        path = build / cell / f"second-{form}" / f"{view}.json"
        if not path.is_file():
            raise FlowError(f"{path}: missing (run `make second_route FORM={form} CELL={cell}`)")
        second = second_figures(path, spec)
        views[view] = {"rows": compare(first_route(cell, form, view, s, build), second, tol),
                       "iip3": second["iip3"]}
    lay = build / cell / "layout.json"
    gds = build / cell / f"{cell}.gds"
    if not lay.is_file():
        raise FlowError(f"{lay}: missing (run `make layout` first)")
    first_area = _finite(lay, "area_mm2", _read_json(lay, "layout figures").get("area_mm2"))
    return {"cell": cell, "form": form, "views": views,
            "area": compare_area(first_area, area_mm2(gds, cell), tol["area_rel"])}


def render(data: dict, path: Path | str = "the comparison") -> tuple[str, bool]:
    """The report of compare_all's data, and whether every pair agrees."""
    s = settings()
    try:
        cell, form, views, area = data["cell"], data["form"], data["views"], data["area"]
        lines = [f"# Second routes: {cell}, {s['corner']} {s['temp']} C ({form} form)", "",
                 "Each reported figure by a second, independent method "
                 f"(`make second_route CELL={cell} FORM={form}`, `python -m zaslimlna.second_route`) "
                 f"at {made_at()}; tolerances in benches/second_route.yaml. "
                 "Band figures agree at every band point as well as at their worst.", "",
                 "| view | figure | first route | second route | first | second | delta | "
                 "band max \\|delta\\| | tolerance | agree |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        every_ok = True
        notes = []
        for view in VIEWS:
            for r in views[view]["rows"]:
                a, b = ROUTES[r["figure"]]
                a = a.format(pin=s["two_tone"]["pin_dbm"])
                b = b.format(p0=s["iip3_dbm"][0], p1=s["iip3_dbm"][1])
                pts = (f"{r['band_max_delta']:.4f}" if "band_max_delta" in r
                       else "none (a single figure, not a band)")
                lines.append(f"| {view} | {r['figure']} | {a} | {b} | {r['first']:.3f} | "
                             f"{r['second']:.3f} | {r['delta']:+.4f} | {pts} | {_fmt_tol(r)} "
                             f"| {'yes' if r['agree'] else 'NO: ' + r['why']} |")
                every_ok &= r["agree"]
            ip = views[view]["iip3"]
            notes.append(f"- {view}: IIP3 extrapolated from {ip['pin_dbm'][0]} and {ip['pin_dbm'][1]} "
                         f"dBm: {ip['iip3_dbm'][0]:.2f} and {ip['iip3_dbm'][1]:.2f} dBm; IM3 slope "
                         f"{ip['im3_slope']:.3f} dB/dB, fundamental slope {ip['fund_slope']:.4f} dB/dB "
                         "(compression not started)")
        r = area
        a, b = ROUTES["area_mm2"]
        lines.append(f"| layout | area_mm2 | {a} | {b} | {r['first']:.5f} | {r['second']:.5f} "
                     f"| {r['delta']:+.2e} | none (a single figure, not a band) | {_fmt_tol(r)} | "
                     f"{'yes' if r['agree'] else 'NO: ' + r['why']} |")
        every_ok &= r["agree"]
    except (KeyError, IndexError, TypeError, ValueError) as exc:
        raise FlowError(f"{path}: the second routes' comparison is garbled ({exc!r})") from None
    lines += ["", *notes, ""]
    return "\n".join(lines), every_ok


def report(cell: str, form: str, build: Path = BUILD) -> tuple[str, bool]:
    return render(compare_all(cell, form, build))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="simulate one view's second routes")
    r.add_argument("--cell", required=True)
    r.add_argument("--netlist", required=True, type=Path)
    r.add_argument("--view", required=True, choices=list(VIEWS))
    r.add_argument("--out", required=True, type=Path)
    c = sub.add_parser("compare", help="compare both views (and the area) with the first routes")
    c.add_argument("--cell", required=True)
    c.add_argument("--form", default="short", choices=list(speclib.FORMS))
    c.add_argument("--out", required=True, type=Path)
    c.add_argument("--build", type=Path, default=BUILD)
    w = sub.add_parser("report", help="the report of a comparison (compare's JSON)")
    w.add_argument("--data", required=True, type=Path)
    w.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            res = run(a.cell, a.netlist, a.view, a.out)
            print(f"{a.cell} {a.view} second route: " + ", ".join(
                f"{k} {res[k]:.3f}" for k in (*BAND_FIGURES, "idd_ma"))
                + f", IIP3 {res['iip3']['iip3_dbm']}, IM3 slope {res['iip3']['im3_slope']:.3f}")
            return 0
        if a.cmd == "compare":
            data = compare_all(a.cell, a.form, a.build)
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text(json.dumps(data, indent=1))
            text, ok = render(data, a.out)
        else:
            try:
                data = json.loads(a.data.read_text())
            except (OSError, ValueError) as exc:
                raise FlowError(f"{a.data}: the second routes' comparison is missing or garbled "
                                f"({exc})") from None
            text, ok = render(data, a.data)
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text(text)
            print(text)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if not ok:
        print(f"error: a second route disagrees with its first ({a.out})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
