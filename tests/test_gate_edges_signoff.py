"""Every sign-off gate bites just past its edge.

Report gates: a real clean report (tests/fixtures/, README there) is copied into the test's run
folder, ONE line of it is changed, and the copy goes to the parser the gate uses; the verdict must
fail for the named reason, and the unedited copy must pass. Geometry and netlist gates: a real edit
to a copy of the build's GDS / netlist, judged by the real tool.
"""
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from zaslimlna import ROOT, cellparams, kit
from zaslimlna.errors import FlowError
from zaslimlna.layout import rules
from zaslimlna.signoff import drc_klayout, drc_magic, extract, lvs
from zaslimlna.signoff.ring_check import region
from conftest import CELL, built
from faults.broken_guard_ring import RING_LAYERS, break_guard_ring

FIXTURES = ROOT / "tests" / "fixtures"


def _copy(name: str, rundir: Path) -> Path:
    dst = rundir / name
    shutil.copyfile(FIXTURES / name, dst)
    return dst


def _edit_one_line(path: Path, old: str, new: str) -> Path:
    """Deliberate test fault: `old` (found once) replaced by `new` in a copy, one line off what passes.

    In place, on a copy in the run folder; the file must differ in exactly one line."""
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {path.name}, not once"
    edited = text.replace(old, new)
    before, after = text.splitlines(), edited.splitlines()
    changed = [i for i, (a, b) in enumerate(zip(before, after)) if a != b]
    assert len(before) == len(after) and len(changed) == 1, f"edit changed lines {changed}, not one"
    path.write_text(edited)
    return path


def _run(args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


# ---------------------------------------------------------------- Magic DRC report
# What Magic's drc(full) said for cut_licon_poly_spacing (tests/faults/licon_on_gate.py) here.
MAGIC_RULE_LINE = "1\tDiffusion contact to gate < 0.055um (licon.11)"
MAGIC_CASES = {  # id: (new text for the `total 0` line, words the reason must hold)
    "total_1": ("total 1", ["total 1"]),
    "rule_line_instead_of_total": (MAGIC_RULE_LINE, ["no `total N`", "licon.11", "magic_drc_clean.txt"]),
    "total_missing": ("", ["no `total N`", "magic_drc_clean.txt"]),
    "total_garbled": ("total O", ["no `total N`", "unreadable", "magic_drc_clean.txt"]),
}


def test_magic_clean_report_passes(rundir):
    verdict = drc_magic.judge(_copy("magic_drc_clean.txt", rundir))
    assert verdict["pass"] and verdict["errors"] == 0 and verdict["error_areas"] == 0, verdict


@pytest.mark.parametrize("case", sorted(MAGIC_CASES))
def test_magic_report_one_line_off_fails(rundir, case):
    new, words = MAGIC_CASES[case]
    verdict = drc_magic.judge(_edit_one_line(_copy("magic_drc_clean.txt", rundir), "total 0", new))
    assert not verdict["pass"], f"{case}: {verdict}"
    for word in words:
        assert word in verdict["reason"], f"{case}: {word!r} not in {verdict['reason']!r}"
    if case == "rule_line_instead_of_total":
        assert verdict["errors"] == 1 and verdict["rules"] == {MAGIC_RULE_LINE.split("\t")[1]: 1}


# ---------------------------------------------------------------- KLayout report database
LYRDB = "klayout_drc_clean.lyrdb.xml"
# The item KLayout's sky130A_mr.drc reported for cut_licon_poly_spacing, on one line.
KLAYOUT_ITEM = ("<item><tags/><category>'licon.5'</category><cell>lna_fb</cell><visited>false"
                "</visited><multiplicity>1</multiplicity><comment/><image/><values><value>polygon: "
                "(139.725,4.02;139.725,4.19;139.895,4.19;139.895,4.02)</value></values></item>")


def test_klayout_clean_report_passes(rundir):
    verdict = drc_klayout.judge(_copy(LYRDB, rundir))
    assert verdict["pass"] and verdict["errors"] == 0, verdict


def test_klayout_report_with_one_item_fails(rundir):
    src = _copy(LYRDB, rundir)
    assert "<name>licon.5</name>" in src.read_text(), "licon.5 is no category of the deck's report"
    verdict = drc_klayout.judge(_edit_one_line(src, " <items>\n", f" <items>{KLAYOUT_ITEM}\n"))
    assert not verdict["pass"], verdict
    assert verdict["errors"] == 1 and verdict["rules"] == {"licon.5": 1}, verdict
    assert "licon.5" in verdict["reason"]


def test_klayout_truncated_report_fails(rundir):
    verdict = drc_klayout.judge(_edit_one_line(_copy(LYRDB, rundir), "</report-database>\n", "\n"))
    assert not verdict["pass"], verdict
    assert "unreadable" in verdict["reason"] and LYRDB in verdict["reason"], verdict["reason"]


# ---------------------------------------------------------------- netgen LVS report
NETGEN = "netgen_lvs_clean.txt"
PROPERTY_LINE = " w circuit1: 360   circuit2: 364   (delta=1.1%, cutoff=1%)"  # netgen's, XMN w=364
FINAL = "Final result: Circuits match uniquely."
TOP_PINS_EQUIVALENT = "Cell pin lists are equivalent.\nDevice classes lna_fb and lna_fb"
PLACEHOLDER = "are black boxes.\nWarning: Equate pins:  cell {} is a placeholder"
NETGEN_CASES = {  # id: (old, new, reason prefix)
    # (a) a property line alone, no summary phrase, "Circuits match uniquely." kept
    "property_line_alone": ("Netlists match uniquely.\n\nSubcircuit pins:",
                            f"Netlists match uniquely.\n{PROPERTY_LINE}\nSubcircuit pins:", "property errors"),
    # (b) after the final result, as netgen writes it for a W off by 1.1%
    "property_errors_were_found": (f"{FINAL}\n.\n", f"{FINAL}\nProperty errors were found.\n",
                                   "property errors"),
    "with_property_errors": ("Netlists match uniquely.\n", "Netlists match uniquely with property errors.\n",
                             "property errors"),
    # (c) one top-cell pin row unmatched; "Cell pin lists are equivalent." stays
    "no_matching_pin": (None, "VSS                                        |(no matching pin)",
                        "pins not matched"),
    "with_port_errors": ("Netlists match uniquely.\n", "Netlists match uniquely with port errors.\n",
                         "pins not matched"),
    "altered_to_match": (TOP_PINS_EQUIVALENT,
                         TOP_PINS_EQUIVALENT.replace("are equivalent.",
                                                     "for lna_fb and lna_fb altered to match."),
                         "pins not matched"),
    "failed_pin_matching": (FINAL, "Final result: Top level cell failed pin matching.", "pins not matched"),
    "final_result_not_unique": (FINAL, "Final result: Netlists do not match.", "no unique match"),
    "final_result_missing": (f"{FINAL}\n", "\n", "no unique match"),
    # (d) a kit device's placeholder line naming an own cell
    "own_cell_black_box": (PLACEHOLDER.format("sky130_fd_pr__res_high_po_2p85"),
                           PLACEHOLDER.format(CELL), "black box of own cell"),
}


def test_netgen_clean_report_passes(rundir):
    verdict = lvs.judge_file(_copy(NETGEN, rundir), CELL)
    assert verdict["pass"], verdict["verdict"]
    assert set(verdict["devices"]) == {d["model"] for d in cellparams.load(CELL)["devices"].values()}


@pytest.mark.parametrize("case", sorted(NETGEN_CASES))
def test_netgen_report_one_line_off_fails(rundir, case):
    old, new, reason = NETGEN_CASES[case]
    src = _copy(NETGEN, rundir)
    if old is None:  # the top cell's VSS pin row, padded as netgen pads it
        rows = re.findall(r"^VSS +\|VSS *$", src.read_text(), re.M)
        assert len(rows) == 1, rows
        old = rows[0]
    text = _edit_one_line(src, old, new).read_text()
    verdict = lvs.judge_file(src, CELL)
    assert not verdict["pass"], f"{case}: {verdict['verdict']}"
    assert any(r.startswith(reason) for r in verdict["reasons"]), f"{case}: {verdict['reasons']}"
    if case == "property_line_alone":
        assert "Circuits match uniquely." in text and verdict["property_lines"] == [" ".join(PROPERTY_LINE.split())]
    if case == "no_matching_pin":
        assert "Cell pin lists are equivalent." in text and not verdict["pins_ok"]
    if case == "own_cell_black_box":
        assert verdict["black_boxes"] == [CELL]


# ---------------------------------------------------------------- LVS property edge, real netgen
def _mn_widths(pdk) -> dict:
    """XMN's W from params/ and netgen's w tolerance from the kit, and the whole-um widths just
    inside and just past the tolerance on each side."""
    mn = cellparams.load(CELL)["devices"]["mn"]
    w, tol = float(mn["w"]), lvs.netgen_tolerance(kit.netgen_setup(pdk), mn["model"], "w")["tolerance"]
    out = {"w": w, "tol": tol,
           ("max", "past"): math.ceil(w * (1 + tol)), ("max", "inside"): math.floor(w * (1 + tol)),
           ("min", "past"): math.floor(w * (1 - tol)), ("min", "inside"): math.ceil(w * (1 - tol))}
    # netgen's delta is over the mean of the two values (lvs.netgen_delta), so its edge lies
    # between w(1 +- tol) and w/(1 -+ tol): both must sit between inside and past.
    for side, edges in (("max", (w * (1 + tol), w / (1 - tol))), ("min", (w * (1 - tol), w / (1 + tol)))):
        lo, hi = sorted((out[side, "past"], out[side, "inside"]))
        assert all(lo < e < hi for e in edges), (side, lo, hi, edges)
    return out


@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_lvs_mn_width_at_netgen_tolerance(pdk, rundir, side, where):
    widths = _mn_widths(pdk)
    w_new = widths[side, where]
    schem = rundir / f"{CELL}.spice"
    shutil.copyfile(built(f"{CELL}.spice"), schem)
    xmn = re.findall(r"^XMN .*$", schem.read_text(), re.M)
    assert len(xmn) == 1 and f" w={widths['w']} " in xmn[0], xmn
    _edit_one_line(schem, xmn[0], xmn[0].replace(f" w={widths['w']} ", f" w={w_new:.1f} "))
    out = rundir / "lvs.json"
    proc = _run(["zaslimlna.signoff.lvs", built(f"ext/nom/{CELL}.lvs.spice"), schem, CELL, out])
    verdict = json.loads(out.read_text())
    if where == "past":
        assert proc.returncode == 1, f"LVS passed XMN w={w_new} against {widths['w']} (tol {widths['tol']})"
        assert verdict["property_errors"] and any(r.startswith("property errors") for r in verdict["reasons"])
        assert any(l.startswith("w circuit1:") and f"circuit2: {w_new}" in l
                   for l in verdict["property_lines"]), verdict["property_lines"]
    else:
        assert proc.returncode == 0 and verdict["pass"], verdict["verdict"]


# ---------------------------------------------------------------- guard ring, 0.01 um gap
RING_GAP = 0.01
RING_CASES = {  # id: (layers cut, ring_check's open layers)
    "all_ring_layers": (RING_LAYERS, ["tap&psdm", "li"]),
    "tap_and_psdm": (("tap", "psdm"), ["tap&psdm"]),
    "psdm_only": (("psdm",), ["tap&psdm"]),
    "li_only": (("li",), ["li"]),
}


DBU = 0.001  # um per GDS unit of the build's layout (checked in _shapes)


def _shapes(gds: Path, name: str) -> kdb.Region:
    layout = kdb.Layout()
    layout.read(str(gds))
    assert layout.dbu == DBU, layout.dbu
    return region(layout, layout.cell(CELL), name)


def _ring(gds: Path, rundir: Path) -> tuple[int, dict]:
    out = rundir / f"{gds.stem}.ring.json"
    proc = _run(["zaslimlna.signoff.ring_check", gds, CELL, out])
    return proc.returncode, json.loads(out.read_text())


def test_ring_unedited_copy_passes(pdk, rundir):
    good = rundir / f"{CELL}.good.gds"
    shutil.copyfile(built(f"{CELL}.gds"), good)
    rc, res = _ring(good, rundir)
    assert rc == 0 and res["pass"] and res["open_layers"] == [], res


@pytest.mark.parametrize("case", sorted(RING_CASES))
def test_ring_gap_of_0p01um_fails(pdk, rundir, case):
    layers, opened = RING_CASES[case]
    assert rules.snap(RING_GAP) == RING_GAP, "the gap must be drawable on the grid"
    good, bad = rundir / f"{CELL}.good.gds", rundir / f"{CELL}.gds"
    shutil.copyfile(built(f"{CELL}.gds"), good)
    fault = break_guard_ring(good, bad, CELL, gap=RING_GAP, layers=layers)
    assert fault["expect"]["ring_check"] == opened
    # the slot is RING_GAP tall on the layers cut and absent from the others
    for name in RING_LAYERS:
        gone = _shapes(good, name) - _shapes(bad, name)
        if name in layers:
            assert not gone.is_empty() and gone.bbox().height() == round(RING_GAP / DBU), (name, gone.bbox())
        else:
            assert gone.is_empty(), f"{name} was not to be cut: {gone.bbox()}"
    rc, res = _ring(bad, rundir)
    assert rc == 1 and not res["pass"], f"ring check passed {fault['edit']}"
    assert res["open_layers"] == opened, res
    assert all(name in res["reason"] for name in opened), res["reason"]


# ---------------------------------------------------------------- extraction device types
MODELS = sorted({d["model"] for d in cellparams.load(CELL)["devices"].values()})


def test_extraction_types_of_unedited_copy_pass(rundir):
    ext = rundir / f"{CELL}.ext.spice"
    shutil.copyfile(built(f"ext/nom/{CELL}.lvs.spice"), ext)
    types = extract.check_types(built(f"{CELL}.spice"), ext, CELL)
    assert types["missing_types"] == [] and set(types["extracted_devices"]) == set(MODELS), types


@pytest.mark.parametrize("model", MODELS)
def test_extraction_missing_one_device_type_fails(rundir, model):
    ext = rundir / f"{CELL}.ext.spice"
    lines = built(f"ext/nom/{CELL}.lvs.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if f" {model} " not in line]
    assert 0 < len(lines) - len(kept) < len(lines)
    if model.endswith("res_high_po_2p85"):
        assert len(lines) - len(kept) == 1, "RF is one device: one line"
    ext.write_text("".join(kept))
    with pytest.raises(FlowError, match=re.escape(model)):
        extract.check_types(built(f"{CELL}.spice"), ext, CELL)
