"""Fixed-seed Monte Carlo of a laid-out cell: gain, NF, S11 and supply current, held at 3 sigma.

    python -m zaslimlna.mc plan --cell lna_fb --form short          (the runs the form makes)
    python -m zaslimlna.mc run --cell lna_fb --netlist N --view pre --key tt_mm_27 --form short \
        --out build/lna_fb/mc-short/pre/tt_mm_27.json

One ngspice start per (view, kit section, temperature): every sample inside its .control
(benches/bench_mc.spice.j2), seeds from benches/lna_benches.yaml `mc`. The plan: mismatch only
(tt_mm, 27 C) on the schematic and the RC view; and process plus mismatch (<corner>_mm) at the
corner-temperature where the committed full form (reports/<cell>/signoff.md) is worst for each
row the MC holds: every such pair in the full form, in the short form (CI) the one whose row has
the least margin. Per row and run: mean, sigma, min, max, the worst sample, and mean -/+ 3 sigma
on the failing side against the limit (`gate`); a NaN sample or fewer samples than the form's
count fail. `make check` holds them (a miss is an open row of the delivered LNA).
"""
import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, band, kit, ngspice, noise, rf, rivals, spec as speclib
from .bench import BENCHES, check_dut, common_params, load_settings
from .errors import FlowError
from .netlist import render_template

VIEWS = ("pre", "post")


def settings() -> dict:
    s = load_settings()
    if "mc" not in s:
        raise FlowError(f"{BENCHES / 'lna_benches.yaml'}: no `mc` section")
    m = s["mc"]
    need = ("template", "seed", "runs", "mismatch", "process_sections", "rows", "sigmas")
    missing = [k for k in need if k not in m]
    if missing:
        raise FlowError(f"{BENCHES / 'lna_benches.yaml'}: mc lacks {missing}")
    return {**m, "npts": s["smallsig"]["npts"]}


def seeds(m: dict, form: str) -> list[int]:
    return [int(m["seed"]) + k for k in range(int(m["runs"][form]))]


def key(section: str, temp: int) -> str:
    return f"{section}_{temp}"


def parse_key(k: str) -> tuple[str, int]:
    section, _, temp = k.rpartition("_")
    return section, int(temp)


def corner_of(section: str) -> str:
    """The process corner of a kit section (ss_mm -> ss), whose RC style the post view takes."""
    return section.removesuffix("_mm")


# ---- the plan -------------------------------------------------------------------------------

def _margin(value: float, row: dict) -> float:
    """How far inside its limit a figure sits, relative to the limit (negative: a miss)."""
    lim = speclib.limit(row)
    d = (lim - value) if row["dir"] == "max" else (value - lim)
    return d / abs(lim)


def process_pairs(cell: str, spec: dict, m: dict, report: Path | None = None) -> list[dict]:
    """The worst corner-temperature of each MC row in the committed full-form report, with its
    margin; sorted from the least margin."""
    from .corner_coverage import worst_pairs
    report = report or ROOT / "reports" / cell / "signoff.md"
    if not report.is_file():
        raise FlowError(f"{report}: the committed full-form report is missing: the process-plus-"
                        "mismatch Monte Carlo runs where it is worst")
    rows = {r["id"]: r for r in spec["rows"]}
    worst = worst_pairs(report.read_text(), spec, str(report))
    out = []
    for rid in m["rows"]:
        if rid not in worst:
            raise FlowError(f"{BENCHES / 'lna_benches.yaml'}: mc row {rid} is not a binding row "
                            f"measured per corner, so {report} names no worst pair for it")
        corner, temp, value = worst[rid]
        out.append({"row": rid, "corner": corner, "temp": int(temp), "value": value,
                    "margin": _margin(value, rows[rid])})
    return sorted(out, key=lambda p: p["margin"])


def plan(cell: str, form: str, spec: dict | None = None, report: Path | None = None) -> list[dict]:
    """[{view, key, section, temp, why}] the form runs for `cell` (none for a cell without a
    layout: the MC holds the schematic and the RC view together)."""
    spec = spec or speclib.load()
    m = settings()
    if not rivals.entry(cell)["laid_out"]:
        return []
    mis = m["mismatch"]
    runs = [(mis["section"], int(mis["temp"]), "mismatch only, process typical")]
    pairs = process_pairs(cell, spec, m, report)
    if form == "short":
        pairs = pairs[:1]
    seen = set()
    for p in pairs:
        if p["corner"] not in m["process_sections"]:
            raise FlowError(f"{BENCHES / 'lna_benches.yaml'}: mc process_sections has no kit "
                            f"section for {p['corner']} (where {p['row']} is worst)")
        section = m["process_sections"][p["corner"]]
        k = (section, p["temp"])
        if k in seen or k == (mis["section"], int(mis["temp"])):
            continue
        seen.add(k)
        runs.append((section, p["temp"], f"process plus mismatch where {p['row']} is worst "
                                         f"({p['value']:g}, margin {p['margin']:+.1%})"))
    return [{"view": v, "key": key(s, t), "section": s, "temp": t, "why": why}
            for s, t, why in runs for v in VIEWS]


# ---- a run ------------------------------------------------------------------------------------

def vth_expr(cell: str, view: str) -> str | None:
    """The input device's threshold, read on the schematic (the RC view's fingers are separate
    instances with their own names)."""
    if view != "pre":
        return None
    from . import cellparams
    mn = cellparams.load(cell)["devices"]["mn"]
    return f"@m.xdut.xmn.m{mn['model']}[vth]"


def simulate(cell: str, netlist: Path, view: str, section: str, temp: int, sds: list[int],
             rundir: Path, spec: dict, m: dict) -> dict:
    corner = corner_of(section)
    dut = check_dut(Path(netlist), cell, view, corner, spec)
    p = {**common_params(cell, view, section, dut, spec["conditions"]), "section": section,
         "temp": temp, "seeds": sds, "npts": m["npts"], "vth_expr": vth_expr(cell, view)}
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "mc.spice"
    deck.write_text(render_template(BENCHES / m["template"], p))
    ngspice.run(deck, rundir)
    return p


def analyse(rundir: Path, p: dict, worst: dict) -> dict:
    """Per sample, the figures as the small-signal bench folds them (worst over the band)."""
    samples = {k: [] for k in ("gain_db", "nf_db", "s11_db", "idd_ma", "vth_v")}
    for s in p["seeds"]:
        op = ngspice.read_table(rundir / f"op_{s}.txt")
        ac = ngspice.read_table(rundir / f"ac_{s}.txt")
        nz = ngspice.read_table(rundir / f"noise_{s}.txt")
        f = ac["frequency"]
        curves = {"gain_db": 20 * np.log10(ac["gain"]),
                  "s11_db": rf.s11_db(f, ac["zre"] + 1j * ac["zim"], p["rs"]),
                  "nf_db": noise.nf_db_referred(nz["ntot"], nz["nrs"], nz["nrs_ref"])}
        for k, v in curves.items():
            samples[k].append(band.fold(v, worst[k]))
        samples["idd_ma"].append(float(op["idd"][0] * 1e3))
        samples["vth_v"].append(float(op["vth"][0]) if "vth" in op else None)
    if all(v is None for v in samples["vth_v"]):
        del samples["vth_v"]
    return samples


def run(cell: str, netlist: Path, view: str, run_key: str, form: str, out: Path) -> dict:
    kit.pdk_root()
    spec = speclib.load()
    m = settings()
    section, temp = parse_key(run_key)
    sds = seeds(m, form)
    rundir = Path(out).with_suffix("")
    shutil.rmtree(rundir, ignore_errors=True)
    p = simulate(cell, netlist, view, section, temp, sds, rundir, spec, m)
    samples = analyse(rundir, p, band.worst_of(spec))
    result = {"cell": cell, "view": view, "section": section, "temp": temp, "form": form,
              "seeds": sds, "netlist": p["dut"], "samples": samples}
    tmp = Path(out).with_suffix(".tmp")
    tmp.write_text(json.dumps(result, indent=1))
    tmp.replace(out)
    return result


# ---- statistics and the gate ------------------------------------------------------------------

def stats(values) -> dict:
    v = np.asarray(values, float)
    return {"n": int(v.size), "mean": float(np.mean(v)), "sigma": float(np.std(v, ddof=1)),
            "min": float(np.min(v)), "max": float(np.max(v))}


def gate(values, row: dict, n_expected: int, sigmas: float = 3.0) -> dict:
    """The row held at `sigmas` on its failing side: mean + k sigma <= limit (dir max), mean -
    k sigma >= limit (dir min). NaN anywhere, or fewer samples than the form runs, fails."""
    v = [float("nan") if x is None else float(x) for x in values]
    if len(v) < n_expected:
        return {"status": "short", "n": len(v), "why": f"{len(v)} samples, the form runs {n_expected}"}
    if any(math.isnan(x) for x in v):
        return {"status": "nan", "n": len(v), "why": "a NaN sample"}
    if any(not math.isfinite(x) for x in v):
        return {"status": "nan", "n": len(v), "why": "an infinite sample"}
    st = stats(v)
    lim = speclib.limit(row)
    if row["dir"] == "max":
        edge, side = st["mean"] + sigmas * st["sigma"], f"mean + {sigmas:g} sigma"
        ok = edge <= lim
        worst = st["max"]
    else:
        edge, side = st["mean"] - sigmas * st["sigma"], f"mean - {sigmas:g} sigma"
        ok = edge >= lim
        worst = st["min"]
    return {**st, "status": "pass" if ok else "MISS", "edge": edge, "side": side, "limit": lim,
            "worst_sample": worst, "why": f"{side} = {edge:.4g} against {lim:g}"}


def results(cell: str, form: str, spec: dict, build: Path = BUILD) -> tuple[list, list]:
    """[(plan entry, row, gate)] for every planned run found, and the runs missing."""
    m = settings()
    rows = {r["id"]: r for r in spec["rows"]}
    n = int(m["runs"][form])
    found, missing = [], []
    for e in plan(cell, form, spec):
        path = build / cell / f"mc-{form}" / e["view"] / f"{e['key']}.json"
        if not path.is_file():
            missing.append(f"{path} (Monte Carlo {e['key']} {e['view']}: not run)")
            continue
        samples = read_samples(path, m["rows"])
        for rid in m["rows"]:
            found.append((e, rid, gate(samples[rid], rows[rid], n, m["sigmas"])))
    return found, missing


def read_samples(path: Path, rows: list[str]) -> dict:
    """{row: samples} of a run's JSON; a run that is unreadable, lacks a row's samples or holds
    a sample that is not a number is an error naming the file (a null sample is a NaN one: the
    gate fails it)."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read the Monte Carlo run: {exc}") from None
    samples = data.get("samples") if isinstance(data, dict) else None
    if not isinstance(samples, dict):
        raise FlowError(f"{path}: no `samples` mapping in the Monte Carlo run")
    for rid in rows:
        got = samples.get(rid)
        if not isinstance(got, list):
            raise FlowError(f"{path}: no {rid} samples (a list) in the Monte Carlo run")
        for i, x in enumerate(got):
            if x is not None and (isinstance(x, bool) or not isinstance(x, (int, float))):
                raise FlowError(f"{path}: {rid} sample {i} is {x!r}, not a number")
    return samples


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    pl = sub.add_parser("plan", help="print the runs (view/key.json) the form makes")
    pl.add_argument("--cell", required=True)
    pl.add_argument("--form", required=True, choices=list(speclib.FORMS))
    r = sub.add_parser("run", help="one view, kit section and temperature")
    r.add_argument("--cell", required=True)
    r.add_argument("--netlist", required=True, type=Path)
    r.add_argument("--view", required=True, choices=list(VIEWS))
    r.add_argument("--key", required=True, help="<kit section>_<temperature>, e.g. tt_mm_27")
    r.add_argument("--form", required=True, choices=list(speclib.FORMS))
    r.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "plan":
            print(" ".join(f"{e['view']}/{e['key']}.json" for e in plan(a.cell, a.form)))
            return 0
        res = run(a.cell, a.netlist, a.view, a.key, a.form, a.out)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    spec = speclib.load()
    rows = {r["id"]: r for r in spec["rows"]}
    m = settings()
    for rid in m["rows"]:
        g = gate(res["samples"][rid], rows[rid], len(res["seeds"]), m["sigmas"])
        print(f"{a.cell} {a.view} {a.key}: {rid} mean {g.get('mean', float('nan')):.3f} sigma "
              f"{g.get('sigma', float('nan')):.3f} {g['status']} ({g['why']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
