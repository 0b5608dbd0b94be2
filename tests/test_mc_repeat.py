"""The Monte Carlo (zaslimlna/mc.py, benches/bench_mc.spice.j2) repeats, draws real mismatch,
and its gate bites at its edges.

- Repeatability: a sample's figures are its seed's alone, not its place in the run: the full
  form's seeds and three seeds outside them run in one ngspice start; its last three seeds, run
  again first in a start of their own, give the same samples to the last digit (the tables
  ngspice writes are byte-identical); the other seeds move every figure.
- Pelgrom: the A_VT the sizing reads from the kit (zaslimlna/sizing/lna_fb.py,
  mismatch_coefficients) is the one the Monte Carlo section applies, read a second way here: the
  `.lib` section's own includes, mismatch_factor x MC_MM_SWITCH x sw_mm_vth0_<model>, and the
  subckt's delvto checked to scale it by AGAUSS(0,1,1) / sqrt(l w mult). Over the full form's
  seeds the input device's threshold differs in every sample, and its sample sigma lies within a
  factor of 2 of the sizing's own Pelgrom figure for MN (lna_fb.pelgrom, sigma_vt_mn_mv), sized
  as params/<cell>.yaml has it.
- The gate (mc.gate) on a standardized pattern (tests/cases/mc_gate_edges.yaml): mean -/+ 3 sigma
  exactly on the limit of spec/lna.yaml passes, 0.01 past it is a MISS, 0.01 inside passes; a NaN
  sample fails, fewer samples than the form runs fail.
- The sign-off report's Monte Carlo section judges planted runs as mc.results/mc.gate do (pass,
  MISS, nan, short) and names a run not made; the histogram SVG is byte-identical run to run.
"""
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from zaslimlna import RUNS, band, cellparams, devices, kit, mc, spec as speclib, yamlio
from zaslimlna.errors import FlowError
from zaslimlna.sizing import lna_fb
from conftest import CASES, CELL, built

SPEC = speclib.load()
M = mc.settings()
SECTION, TEMP = M["mismatch"]["section"], int(M["mismatch"]["temp"])
FIGS = ("gain_db", "nf_db", "s11_db", "idd_ma", "vth_v")
FACTOR = 2.0        # the Pelgrom estimate is a hand figure: a factor of 2 either way
FULL = mc.seeds(M, "full")
OTHER = [int(M["seed"]) + 1000 + k for k in range(3)]      # outside the full form's seeds


def _mc(rundir: Path, seeds: list[int]) -> dict:
    """The real MC bench on the schematic at the mismatch-only section, one ngspice start."""
    p = mc.simulate(CELL, built(f"{CELL}.spice"), "pre", SECTION, TEMP, seeds, rundir, SPEC, M)
    return mc.analyse(rundir, p, band.worst_of(SPEC))


def _tables(rundir: Path, seeds: list[int]) -> dict[str, str]:
    return {f"{kind}_{s}.txt": (rundir / f"{kind}_{s}.txt").read_text()
            for s in seeds for kind in ("op", "ac", "noise")}


@pytest.fixture(scope="module")
def full_run(pdk):
    """The full form's seeds, then OTHER, in one ngspice start: (run folder, samples)."""
    d = RUNS / "test-mc_repeat-full"
    shutil.rmtree(d, ignore_errors=True)
    return d, _mc(d, FULL + OTHER)


# ---- repeatability ----------------------------------------------------------------------------

def test_same_seeds_repeat_other_seeds_differ(full_run, rundir):
    d, s = full_run
    n = len(FULL)
    same = FULL[-3:]
    a = _mc(rundir, same)                       # first in a start of their own
    assert set(a) == set(s) == set(FIGS), f"pre view samples {sorted(a)}, expected {FIGS}"
    for k in FIGS:
        assert len(s[k]) == n + len(OTHER), (k, s[k])
        assert all(math.isfinite(x) for x in s[k]), (k, s[k])
        was = s[k][n - 3:n]
        assert a[k] == was, f"{k}: seeds {same} gave {a[k]} alone, {was} after {n - 3} others"
        moved = [x != y for x, y in zip(was, s[k][n:])]
        assert all(moved), f"{k}: seeds {OTHER} repeat seeds {same}: {was} vs {s[k][n:]}"
    ta, tb = _tables(rundir, same), _tables(d, same)
    assert ta == tb, "same seeds, different tables: " + ", ".join(
        name for name in ta if ta[name] != tb[name])


# ---- Pelgrom ----------------------------------------------------------------------------------
# The second reading of A_VT (the sizing's is lna_fb.mismatch_coefficients): through the MC
# section of the kit's sky130.lib.spice, as ngspice applies it.

def _lib_section(lib: Path, section: str) -> str:
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                  text, re.M | re.S | re.I)
    if not m:
        pytest.fail(f"{lib}: no `.lib {section}` ... `.endl {section}` section")
    return m.group(1)


def _param(text: str, name: str, where: Path) -> float:
    m = re.search(rf"\b{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.I)
    if not m:
        pytest.fail(f"{where}: no `{name} = <number>`")
    return float(m.group(1))


def kit_avt(section: str, model: str) -> dict:
    """A_VT of `model` in the kit's `section`: sw_mm_vth0_<model> x mismatch_factor x
    MC_MM_SWITCH, each read from the files the section includes; and the subckt's delvto
    checked to scale it by AGAUSS(0,1,1) / sqrt(l w mult) (what the Pelgrom figure assumes)."""
    lib = kit.model_lib()
    body = _lib_section(lib, section)
    where = Path(f"{lib} [.lib {section}]")
    factor, switch = _param(body, "mismatch_factor", where), _param(body, "MC_MM_SWITCH", where)
    includes = [lib.parent / p for p in re.findall(r"^\.include\s+(\S+)", body, re.M | re.I)]
    name = f"sw_mm_vth0_{model}"
    found = [p for p in includes if p.is_file() and re.search(rf"\b{name}\s*=", p.read_text())]
    if not found:
        pytest.fail(f"{lib}: no file the `{section}` section includes sets {name} "
                    f"(looked in {', '.join(str(p) for p in includes)})")
    sw = _param(found[0].read_text(), name, found[0])
    term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)".lower()
    sub = None
    for p in includes:
        if p.is_file():
            s = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", p.read_text(),
                          re.M | re.S | re.I)
            if s:
                sub = (p, s.group(0))
                break
    if sub is None:
        pytest.fail(f"{lib}: no `.subckt {model}` in the files the `{section}` section includes")
    if term not in re.sub(r"\s+", "", sub[1]).lower():
        pytest.fail(f"{sub[0]}: the {model} subckt's delvto lacks `{term}`: the Pelgrom "
                    "figure assumes it")
    return {"avt_v_um": sw * factor * switch, "sw_mm_vth0": sw, "mismatch_factor": factor,
            "mc_mm_switch": switch, "file": found[0]}


def test_sizing_reads_the_a_vt_the_monte_carlo_section_applies(pdk):
    mn = cellparams.load(CELL)["devices"]["mn"]
    mine = kit_avt(SECTION, mn["model"])
    theirs = lna_fb.mismatch_coefficients()["a_vt_n"]
    assert theirs == pytest.approx(mine["avt_v_um"], rel=1e-12), (
        f"the sizing's A_VT {theirs:g} V um ({lna_fb.MISMATCH['a_vt_n']}), the {SECTION} "
        f"section's for {mn['model']}: sw_mm_vth0 {mine['sw_mm_vth0']:g} ({mine['file']}) x "
        f"mismatch_factor {mine['mismatch_factor']:g} x MC_MM_SWITCH {mine['mc_mm_switch']:g}")


def _sizing_pelgrom() -> tuple[dict, dict]:
    """The sizing's sizes and its Pelgrom figures at typical 27 C (the code `make sizing` runs)."""
    vdd = SPEC["conditions"]["supply_v"]
    d = lna_fb.sizes(lna_fb.load_targets(), vdd, devices.PARAMS)
    cur = lna_fb.current_model(d, vdd, "tt", 27, devices.PARAMS)
    return d, lna_fb.pelgrom(d, cur, lna_fb.mismatch_coefficients())


def test_vth_spread_is_the_sizings_pelgrom_figure(full_run):
    _, s = full_run
    vth = s["vth_v"][:len(FULL)]
    assert all(math.isfinite(v) for v in vth), vth
    assert len(set(vth)) == len(vth), f"input device vth repeats across {len(FULL)} seeds: {vth}"
    d, pg = _sizing_pelgrom()
    mn = cellparams.load(CELL)["devices"]["mn"]
    assert (d["wn"], d["l_um"]) == (float(mn["w"]), float(mn["l"])), (
        f"the sizing's MN (W {d['wn']} um, L {d['l_um']} um) is not params/{CELL}.yaml's "
        f"(W {mn['w']} um, L {mn['l']} um), which the Monte Carlo draws")
    est = pg["sigma_vt_mn_mv"] * 1e-3
    st = mc.stats(vth)
    ratio = st["sigma"] / est
    msg = (f"{CELL} pre {SECTION} {TEMP} C, {len(FULL)} seeds: vth mean {st['mean']:.5f} V, "
           f"sample sigma {st['sigma'] * 1e3:.4f} mV; the sizing's sigma of MN's Vth "
           f"{pg['sigma_vt_mn_mv']:.4f} mV (W {d['wn']:g} um, L {d['l_um']:g} um); ratio "
           f"{ratio:.3f} (held within {FACTOR:g}x either way)")
    print(msg)
    assert est / FACTOR <= st["sigma"] <= est * FACTOR, msg


# ---- the gate's edges -------------------------------------------------------------------------

CASE = yamlio.load_file(CASES / "mc_gate_edges.yaml", "MC gate-edge cases")
ROWS = {r["id"]: r for r in SPEC["rows"]}
K = float(M["sigmas"])
N = int(M["runs"][CASE["form"]])


def _samples(mean: float, sigma: float) -> list[float]:
    return [mean + sigma * p for p in CASE["pattern"]]


def test_pattern_is_standardized():
    st = mc.stats(CASE["pattern"])
    assert (st["mean"], st["sigma"]) == (0.0, 1.0), st
    assert st["n"] == N, f"the pattern has {st['n']} samples, the {CASE['form']} form runs {N}"
    dirs = {ROWS[r]["dir"] for r in CASE["rows"]}
    assert dirs == {"min", "max"}, f"the cases need a min and a max row, have {dirs}"


@pytest.mark.parametrize("where, status", [("at", "pass"), ("past", "MISS"), ("inside", "pass")])
@pytest.mark.parametrize("rid", list(CASE["rows"]))
def test_gate_edge(rid, where, status):
    row, sigma = ROWS[rid], float(CASE["rows"][rid]["sigma"])
    lim = speclib.limit(row)
    fail = 1.0 if row["dir"] == "max" else -1.0     # the direction a figure fails in
    at = lim - fail * K * sigma                     # mean -/+ k sigma exactly on the limit
    mean = at + fail * {"at": 0.0, "past": CASE["step"], "inside": -CASE["step"]}[where]
    g = mc.gate(_samples(mean, sigma), row, N, K)
    assert g["status"] == status, f"{rid} ({row['dir']} {lim:g}) mean {mean!r} sigma {sigma}: {g}"
    assert (g["mean"], g["sigma"]) == pytest.approx((mean, sigma), abs=1e-12)
    if where == "at":
        assert g["edge"] == lim, f"{rid}: the case is not on the edge: {g}"


@pytest.mark.parametrize("bad", [float("nan"), None])
@pytest.mark.parametrize("rid", list(CASE["rows"]))
def test_gate_nan_fails(rid, bad):
    row, sigma = ROWS[rid], float(CASE["rows"][rid]["sigma"])
    mean = speclib.limit(row) + (-1.0 if row["dir"] == "max" else 1.0) * 10 * sigma  # deep inside
    v = _samples(mean, sigma)
    assert mc.gate(v, row, N, K)["status"] == "pass"
    v[3] = bad
    assert mc.gate(v, row, N, K)["status"] == "nan"


@pytest.mark.parametrize("rid", list(CASE["rows"]))
def test_gate_short_fails(rid):
    row, sigma = ROWS[rid], float(CASE["rows"][rid]["sigma"])
    mean = speclib.limit(row) + (-1.0 if row["dir"] == "max" else 1.0) * 10 * sigma
    v = _samples(mean, sigma)
    assert mc.gate(v, row, N, K)["status"] == "pass"
    g = mc.gate(v[:-1], row, N, K)
    assert g["status"] == "short", g
    assert np.isfinite(v[:-1]).all()


# ---- the report's Monte Carlo section and the histogram ---------------------------------------

def _plant(build: Path, view: str, run_key: str, form: str, figs: dict) -> None:
    path = build / CELL / f"mc-{form}" / view / f"{run_key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    section, temp = mc.parse_key(run_key)
    path.write_text(json.dumps({"cell": CELL, "view": view, "section": section, "temp": temp,
                                "form": form, "seeds": mc.seeds(M, form), "samples": figs}))


def _inside(form: str) -> dict:
    """Every MC row well inside its limit (mean 10 sigma from it), on the case's pattern."""
    out = {}
    for rid in M["rows"]:
        row, sigma = ROWS[rid], 0.125
        mean = speclib.limit(row) + (-1.0 if row["dir"] == "max" else 1.0) * 10 * sigma
        out[rid] = [mean + sigma * p for p in CASE["pattern"]]
    return out


def _mc_tables(lines: list[str]) -> dict:
    """{(view label, run heading's section and temp): {figure: verdict}} from the report."""
    out, view, run = {}, None, None
    for ln in lines:
        if ln.startswith("### "):
            view = ln[4:]
        elif view and re.match(r"\w+ [+-]\d+ C: ", ln):
            run = ln.split(":")[0]
            out[(view, run)] = "not run" if "**Not run**" in ln else {}
        elif view and ln.startswith("| ") and not ln.startswith("| figure"):
            cells = [c.strip() for c in ln.strip("|").split("|")]
            out[(view, run)][cells[0]] = cells[8]
        elif ln.startswith("## ") and view:
            break
    return out


def test_report_mc_section_holds_runs_as_the_gate(rundir):
    from zaslimlna import signoff_report
    form, n = CASE["form"], N
    entries = mc.plan(CELL, form, SPEC)
    mis = mc.key(SECTION, TEMP)
    proc = [e for e in entries if e["key"] != mis]
    assert proc, f"the {form} form plans no process-plus-mismatch run: {entries}"
    nf_row = ROWS["nf_db"]
    for e in entries:
        figs = _inside(form)
        if e["view"] == "pre" and e["key"] == proc[0]["key"]:
            continue                                            # a run not made
        if e["view"] == "post" and e["key"] == proc[0]["key"]:  # nf_db 0.01 past its edge
            mean = speclib.limit(nf_row) - K * 0.125 + CASE["step"]
            figs["nf_db"] = [mean + 0.125 * p for p in CASE["pattern"]]
        if e["view"] == "post" and e["key"] == mis:
            figs["idd_ma"][2] = None                            # a NaN sample
            figs["s11_db"] = figs["s11_db"][:-1]                # one sample short
        _plant(rundir, e["view"], e["key"], form, figs)
    lines = signoff_report.mc_section(CELL, form, SPEC, rundir, rundir / "signoff.md")
    got = _mc_tables(lines)
    p_run = f"{proc[0]['section']} {proc[0]['temp']:+d} C"
    m_run = f"{SECTION} {TEMP:+d} C"
    assert got[("pre", p_run)] == "not run", got
    assert got[("pre", m_run)] == {r: "pass" for r in M["rows"]}, got
    assert got[("post RC", p_run)] == {**{r: "pass" for r in M["rows"]}, "nf_db": "MISS"}, got
    post = got[("post RC", m_run)]
    assert post["idd_ma"].startswith("nan") and post["s11_db"].startswith("short"), post
    assert post["gain_db"] == post["nf_db"] == "pass", post
    missing = f"{CELL}/mc-{form}/pre/{proc[0]['key']}.json"
    named = [ln for ln in lines if ln.startswith("Missing Monte Carlo runs (1)")]
    assert len(named) == 1 and missing in named[0], lines
    # the check's own reading of the same files agrees, row by row
    found, miss = mc.results(CELL, form, SPEC, rundir)
    assert len(miss) == 1 and missing in miss[0], miss
    nf_post = {g["status"] for e, r, g in found if e["view"] == "post" and r == "nf_db"}
    assert nf_post == {"pass", "MISS"}, nf_post
    assert sum(1 for _ in found) == (len(entries) - 1) * len(M["rows"])


def test_mc_histogram_svg_repeats(rundir):
    from zaslimlna import mc_plot
    form, key = CASE["form"], mc.key(SECTION, TEMP)
    for view in mc.VIEWS:
        _plant(rundir, view, key, form, _inside(form))
    a = mc_plot.plot(CELL, form, rundir / "a.svg", rundir)
    b = mc_plot.plot(CELL, form, rundir / "b.svg", rundir)
    text = a.read_text()
    assert a.read_bytes() == b.read_bytes(), "the histogram SVG differs between two runs"
    assert text.startswith("<?xml") and "<svg" in text and "dc:date" not in text.lower()
    (rundir / CELL / f"mc-{form}" / "post" / f"{key}.json").unlink()
    with pytest.raises(FlowError, match=f"post/{key}.json"):
        mc_plot.plot(CELL, form, rundir / "c.svg", rundir)
    assert not (rundir / "c.svg").exists()
