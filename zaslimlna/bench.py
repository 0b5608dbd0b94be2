"""Run the LNA benches for one cell, one netlist view and one model section; write figures as JSON.

    python -m zaslimlna.bench --cell lna_fb --netlist build/lna_fb/lna_fb.spice --view pre \
        --corner tt --form short --out build/lna_fb/bench-short/pre/tt.json

Views: pre (schematic), post (the RC view extracted in the style spec/lna.yaml pairs with the
model section), post_c (the C-only extraction, diagnostic). One ngspice start per deck: the
temperatures loop inside .control (the model load costs seconds). The form says which
temperatures each bench runs (spec/lna.yaml `forms`). A skewed section (spec/lna.yaml
skewed_corners: sf, fs; informative) runs both benches at every temperature, in a form that runs
skewed sections only (the full one). The rendered decks are kept beside the
JSON (<corner>.smallsig.spice, <corner>.two_tone.spice) for tests/test_bench_conditions.py.
"""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import yamlio

from . import ROOT, RUNS, band, kit, ngspice, noise, rf, spec as speclib
from .errors import FlowError
from .netlist import render_template

BENCHES = ROOT / "benches"


def load_settings(path: Path = BENCHES / "lna_benches.yaml") -> dict:
    return yamlio.load_file(path, "bench settings")


VIEWS = ("pre", "post", "post_c")
# the stretch figures that are NaN when their edge lies beyond the sweep (no -3 dB edge, no 1 dB
# compression inside it): every other figure must be finite
NAN_BEYOND_SWEEP = ("f3db_hi_ghz", "p1db_dbm")
VIEW_NETLIST = {"post": "rcx", "post_c": "pex"}   # the RC view; the C-only view (diagnostic)


def extracted_netlist(cell: str, view: str, corner: str, spec: dict) -> Path:
    """The netlist a post view of a model section simulates, under build/<cell>/ext/: the
    extraction style spec/lna.yaml pairs with the section."""
    return Path(speclib.rc_style(spec, corner)) / f"{cell}.{VIEW_NETLIST[view]}.spice"


def check_dut(netlist: Path, cell: str, view: str, corner: str, spec: dict) -> Path:
    """The DUT netlist, absolute; a post view must be the RC view of the corner's paired style."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FlowError(f"{netlist}: DUT netlist is missing")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", netlist.read_text(), re.M | re.I):
        raise FlowError(f"{netlist}: no `.subckt {cell}` in it")
    if view in VIEW_NETLIST:
        want = extracted_netlist(cell, view, corner, spec)
        if netlist.parts[-2:] != want.parts:
            raise FlowError(f"{netlist}: the {view} view of {corner} is {want} "
                            f"(spec/lna.yaml rc_corners pairs {corner} with {want.parent})")
    return netlist


def common_params(cell, view, corner, dut, cond) -> dict:
    return dict(cell=cell, view=view, corner=corner, dut=str(dut), rundir=".",
                model_lib=str(kit.model_lib()), vdd=cond["supply_v"], rs=cond["source_ohm"],
                cload=cond["load_f"], f_lo=cond["band_hz"][0], f_hi=cond["band_hz"][1],
                nf_ref_k=cond["nf_reference_k"])


def run_smallsig(p: dict, s: dict, rundir: Path, spec: dict) -> dict:
    deck = rundir / "smallsig.spice"
    deck.write_text(render_template(BENCHES / s["template"], {**p, **s}))
    if p["temps"]:
        ngspice.run(deck, rundir)
    worst = band.worst_of(spec)
    return {str(t): smallsig_figures(rundir, t, p["rs"], s, worst) for t in p["temps"]}


def smallsig_figures(rundir: Path, t, rs: float, s: dict, worst: dict) -> dict:
    """The small-signal figures at temperature t from the deck's tables in rundir; the band
    figures folded to one value the way spec/lna.yaml's rows say (`worst`: max NF and S11, min gain)."""
    op = ngspice.read_table(rundir / f"op_{t}.txt")
    ac = ngspice.read_table(rundir / f"ac_{t}.txt")
    acw = ngspice.read_table(rundir / f"acw_{t}.txt")
    nz = ngspice.read_table(rundir / f"noise_{t}.txt")
    psrr = ngspice.read_table(rundir / f"psrr_{t}.txt")
    rev = ngspice.read_table(rundir / f"rev_{t}.txt")
    f = ac["frequency"]
    curves = {"gain_db": 20 * np.log10(ac["gain"]),
              "s11_db": rf.s11_db(f, ac["zre"] + 1j * ac["zim"], rs),
              "nf_db": noise.nf_db_referred(nz["ntot"], nz["nrs"], nz["nrs_ref"])}
    a_sig = float(np.interp(s["f_psrr"], acw["frequency"], acw["gainw"]))
    return {
        "idd_ma": float(op["idd"][0] * 1e3),
        "vout_v": float(op["vout"][0]),
        **{k: band.fold(v, worst[k]) for k, v in curves.items()},
        "f3db_hi_ghz": rf.upper_edge_hz(acw["frequency"], acw["gainw"], s["f_ref_hz"]) / 1e9,
        "psrr_db": float(20 * np.log10(a_sig / psrr["asup"][0])),
        "rev_iso_db": float(20 * np.log10(rev["rev"][0])),
        "band": {"f_hz": f.tolist(), **{k: v.tolist() for k, v in curves.items()}},
    }


def im3_sides(vo: np.ndarray, s: dict) -> tuple[float, float, float]:
    """One coherent record of the two-tone output: the tones' mean amplitude and the IM3
    products at 2 f1 - f2 (lower) and 2 f2 - f1 (upper), V."""
    f1, f2 = s["f1"], s["f2"]
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    amp = rf.tone_amplitudes(vo - vo.mean(), 1.0 / s["tstep"], (f1, f2, lo, hi))
    return (amp[f1] + amp[f2]) / 2, amp[lo], amp[hi]


def two_tone_params(p: dict, s: dict, p1_dbm: list) -> dict:
    """The two-tone deck's template parameters: the two-tone record after `settle`, then the
    P1dB sweep over the available powers `p1_dbm` (dBm), its own record after `p1_settle`."""
    rec = 1.0 / s["fbase"]
    amps = [rf.available_dbm_to_emf(d, p["rs"]) for d in p1_dbm]
    return {**p, **s, "vamp": rf.available_dbm_to_emf(s["pin_dbm"], p["rs"]),
            "tstart": s["settle"], "tstop": s["settle"] + rec,
            "p1_tstart": s["p1_settle"], "p1_tstop": s["p1_settle"] + 1.0 / s["p1_fbase"],
            "p1_dbm": p1_dbm, "p1_amps": [f"{a:.6g}" for a in amps]}


def run_two_tone(p: dict, s: dict, rundir: Path, form: str) -> dict:
    rec = 1.0 / s["fbase"]
    p1_dbm = s["p1_dbm"][form]
    q = two_tone_params(p, s, p1_dbm)
    deck = rundir / "two_tone.spice"
    deck.write_text(render_template(BENCHES / s["template"], q))
    if p["temps"]:
        ngspice.run(deck, rundir)
    out = {}
    f1, f2 = s["f1"], s["f2"]
    im3 = (2 * f1 - f2, 2 * f2 - f1)
    for t in p["temps"]:
        tr = ngspice.read_table(rundir / f"tran_{t}.txt")
        n = int(round(rec / s["tstep"]))
        vo = tr["vo"][:n]          # drop the closing sample: exactly one record
        if len(vo) != n:
            raise FlowError(f"{rundir}/tran_{t}.txt: {len(vo)} samples, expected {n}")
        a_f, lo, hi = im3_sides(vo, s)
        a_3 = max(lo, hi)                     # the worse side
        gains = []
        n1 = int(round(1.0 / s["p1_fbase"] / s["tstep"]))
        for a in q["p1_amps"]:
            v1 = ngspice.read_table(rundir / f"p1_{t}_{a}.txt")["vo"][:n1]
            if len(v1) != n1:
                raise FlowError(f"{rundir}/p1_{t}_{a}.txt: {len(v1)} samples, expected {n1}")
            a1 = rf.tone_amplitudes(v1 - v1.mean(), 1.0 / s["tstep"], (s["f_p1"],))[s["f_p1"]]
            gains.append(20 * np.log10(a1 / float(a)))
        out[str(t)] = {"iip3_dbm": float(rf.iip3_dbm(s["pin_dbm"], a_f, a_3)),
                       "p1db_dbm": rf.p1db_dbm(p1_dbm, gains),
                       "two_tone": {"pin_dbm": s["pin_dbm"], "a_fund_v": a_f, "a_im3_v": a_3,
                                    "a_im3_lo_v": lo, "a_im3_hi_v": hi},
                       "compression": {"pin_dbm": p1_dbm, "gain_db": gains}}
    return out


def run(cell: str, netlist: Path, view: str, corner: str, form: str, out: Path,
        rundir: Path | None = None, temps: dict[str, list[int]] | None = None) -> dict:
    """Both benches of one model section; `temps` ({bench: [temps]}) overrides the form's."""
    kit.pdk_root()                      # nokit before anything else
    spec = speclib.load()
    cond = spec["conditions"]
    settings = load_settings()
    if view not in VIEWS:
        raise FlowError(f"view must be one of {VIEWS}, not {view!r}")
    skewed = corner in speclib.skewed_sections(spec)
    if skewed and corner not in speclib.skewed_sections(spec, form):
        raise FlowError(f"model section {corner!r} is a skewed section (spec/lna.yaml "
                        f"skewed_corners); the {form} form runs none (forms.{form}.skewed): "
                        "run it with --form full")
    temps = temps or {b: speclib.temps(spec, form, b, corner) for b in ("smallsig", "two_tone")}
    if not any(temps.values()):
        raise FlowError(f"corner {corner!r} is not in the {form} form of spec/lna.yaml")
    rundir = rundir or RUNS / f"{cell}-{form}-{view}-{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    dut = check_dut(Path(netlist), cell, view, corner, spec)
    p = common_params(cell, view, corner, dut, cond)
    small = run_smallsig({**p, "temps": temps["smallsig"]}, settings["smallsig"], rundir, spec)
    tone = run_two_tone({**p, "temps": temps["two_tone"]}, settings["two_tone"], rundir, form)
    figures = {}
    for t in sorted({*small, *tone}, key=int):
        figures[t] = {**small.get(t, {}), **tone.get(t, {})}
    for t, fig in figures.items():
        bad = [k for k, v in fig.items() if isinstance(v, float) and not np.isfinite(v)
               and k not in NAN_BEYOND_SWEEP]
        if bad:
            raise FlowError(f"{cell} {view} {corner} {t} C: measurement NaN/inf: {bad} (run folder {rundir})")
    result = {"cell": cell, "view": view, "corner": corner, "form": form, "netlist": str(dut),
              "rc_style": speclib.rc_style(spec, corner) if view != "pre" else None,
              "skewed": skewed,                 # informative: the check never holds it
              "bench_temps": temps, "temps": figures}
    out.parent.mkdir(parents=True, exist_ok=True)
    for bench in ("smallsig", "two_tone"):   # the decks as run, for the conditions test
        shutil.copyfile(rundir / f"{bench}.spice", out.with_name(f"{out.stem}.{bench}.spice"))
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(result, indent=1))
    tmp.replace(out)
    return result


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True, type=Path)
    ap.add_argument("--view", required=True, choices=list(VIEWS))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--form", default="short", choices=["short", "full"],
                    help="which temperatures each bench runs (spec/lna.yaml forms)")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--rundir", type=Path)
    a = ap.parse_args(argv)
    try:
        res = run(a.cell, a.netlist, a.view, a.corner, a.form, a.out, a.rundir)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for t, fig in res["temps"].items():
        short = {k: round(v, 3) for k, v in fig.items() if isinstance(v, float)}
        print(f"{a.cell} {a.view} {a.corner} {t}C: {short}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
