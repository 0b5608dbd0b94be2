"""Planted faults: a real edit to a copy in a run folder; each passes only when the named check
fails for the named reason."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

from zaslimlna import ROOT, bench, cellparams, faults, netlist, spec as speclib
from zaslimlna.check import judge
from conftest import BUILD, CELL, built, fail_unbuilt


def _run(args, rundir) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def _copy_gds(rundir: Path) -> Path:
    src = built(f"{CELL}.gds")
    dst = rundir / f"{CELL}.good.gds"
    shutil.copyfile(src, dst)
    return dst


def test_licon_to_poly_spacing_cut_fails_both_drc_decks(pdk, rundir):
    bad = rundir / f"{CELL}.gds"
    expect = faults.cut_licon_poly_spacing(_copy_gds(rundir), bad, CELL)["expect"]
    for tool in ("magic", "klayout"):
        out = rundir / f"drc_{tool}.json"
        proc = _run([f"zaslimlna.signoff.drc_{tool}", bad, CELL, out], rundir)
        assert proc.returncode != 0, f"{tool} DRC passed a licon-to-poly spacing cut"
        rules = json.loads(out.read_text())["rules"]
        want = expect[f"drc_{tool}"]
        assert any(want in r for r in rules), f"{tool}: {want} not in {list(rules)}"


def test_opened_feedback_resistor_fails_lvs(pdk, rundir):
    bad = rundir / f"{CELL}.gds"
    faults.open_feedback_resistor(_copy_gds(rundir), bad, CELL)
    schem = built(f"{CELL}.spice")
    ext = rundir / "ext"
    _run(["zaslimlna.signoff.extract", bad, CELL, schem, ext, "nom"], rundir)
    lay = ext / "nom" / f"{CELL}.lvs.spice"
    assert lay.is_file(), "extraction of the faulty layout wrote no netlist"
    out = rundir / "lvs.json"
    proc = _run(["zaslimlna.signoff.lvs", lay, schem, CELL, out], rundir)
    assert proc.returncode != 0, "LVS passed an opened feedback resistor"
    assert not json.loads(out.read_text())["match"]


def test_broken_guard_ring_fails_ring_check(pdk, rundir):
    bad = rundir / f"{CELL}.gds"
    faults.break_guard_ring(_copy_gds(rundir), bad, CELL)
    out = rundir / "ring.json"
    proc = _run(["zaslimlna.signoff.ring_check", bad, CELL, out], rundir)
    assert proc.returncode != 0, "ring check passed a broken guard ring"
    assert not json.loads(out.read_text())["pass"]


def test_nmos_divided_by_four_misses_gain_or_s11(pdk, rundir):
    params = cellparams.load(CELL)
    mn = params["devices"]["mn"]
    mn["w"], mn["nf"] = mn["w"] / 4, mn["nf"] // 4      # the real edit: a quarter of the fingers
    net = netlist.write(CELL, rundir / f"{CELL}.spice", params)
    # judged as the check judges: at every temperature of the corner (the bias holds the current,
    # so a quarter of MN shows where gm/Id is lowest, hot)
    res = bench.run(CELL, net, "pre", "tt", "short", rundir / "tt.json", rundir / "sim",
                    temps={"smallsig": [27, 125], "two_tone": []})
    rows = {r["id"]: r for r in speclib.load()["rows"]}
    verdict = {(t, k): judge(f[k], rows[k]) for t, f in res["temps"].items()
               for k in ("gain_db", "s11_db", "nf_db")}
    assert "MISS" in verdict.values(), f"a quarter-size input NMOS still met gain, S11 and NF: {verdict}"


def test_common_gate_input_width_divided_by_four_misses_s11_and_nf(pdk, rundir):
    """The brief's planted fault: the CG rival's input device at a quarter of its width (params,
    then netlist) misses both S11 (1/gm is no longer 50 ohm) and NF in the spec check."""
    cell = "lna_cg"
    rows = {r["id"]: r for r in speclib.load()["rows"]}
    params = cellparams.load(cell)
    mn = params["devices"]["mn"]
    mn["w"], mn["nf"] = mn["w"] / 4, mn["nf"] // 4      # the real edit: a quarter of the fingers
    net = netlist.write(cell, rundir / f"{cell}.spice", params)
    # judged as the check judges: at every temperature of the corner (the sink holds MN's current,
    # so a quarter of MN moves gm only as far as gm/Id falls at 4x the density: most when hot)
    temps = [27, 125]
    res = bench.run(cell, net, "pre", "tt", "short", rundir / "tt.json", rundir / "sim",
                    temps={"smallsig": temps, "two_tone": []})
    verdict = {k: {judge(f[k], rows[k]) for f in res["temps"].values()} for k in ("s11_db", "nf_db")}
    assert all("MISS" in v for v in verdict.values()), verdict
    # against the unfaulted cell as the short form ran it: S11 met at each of these temperatures,
    # NF clearly worse with the fault at each
    good = json.loads(fail_unbuilt(BUILD / cell / "bench-short" / "pre" / "tt.json", cell)
                      .read_text())["temps"]
    for t in temps:
        g, f = good[str(t)], res["temps"][str(t)]
        assert judge(g["s11_db"], rows["s11_db"]) == "pass", (t, g["s11_db"])
        assert f["nf_db"] > g["nf_db"] + 1.0, (t, f["nf_db"], g["nf_db"])
