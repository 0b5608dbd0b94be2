"""Every sign-off gate fails closed on a removed or a garbled input.

The specification's rule: a check that cannot run fails. A missing file, tool, report section or
layer, a line that does not read, a number that is text, a file cut short: each is an error
naming the file and what is wrong, never a pass, a zero or a dropped item.

Per gate, on copies in the test's run folder taken from the short-form build (conftest `built`):
the unedited copy passes, the input removed fails, the input garbled fails, each with the error
that names it. The calls are the gates' own readers and judges, parse-level: no Magic, netgen or
ngspice run. Each edit below is a deliberate test fault applied to a copy (its docstring says so).
"""
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from zaslimlna import ROOT, kit
from zaslimlna.errors import FlowError
from zaslimlna.layout import layers
from zaslimlna.signoff import (drc_klayout, drc_magic, extract, gate_res, gate_squares, lvs,
                               magic_tech, mim_plates, rc_network, rc_restore, rc_view,
                               ring_check, spice_read, squares)
from conftest import LAID_OUT, built, built_json

per_cell = pytest.mark.parametrize("cell", LAID_OUT)
STYLE = "nom"  # the style whose files a garble lands in; every style's are read alike


# ---------------------------------------------------------------- deliberate test faults
def _copy(src: Path, rundir: Path, name: str | None = None) -> Path:
    dst = rundir / (name or Path(src).name)
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    return dst


def _replace(path: Path, old: str, new: str, regex: bool = False) -> Path:
    """Deliberate test fault: the first `old` (a regex when `regex`) in a copy made `new`.

    In place, on a copy in the run folder; fails the test when `old` is not there."""
    text = path.read_text()
    edited = re.sub(old, new, text, count=1, flags=re.M) if regex else text.replace(old, new, 1)
    assert edited != text, f"{old!r} not in {path.name}"
    path.write_text(edited)
    return path


def _cut_short(path: Path, keep: float = 0.5, before: str | None = None) -> Path:
    """Deliberate test fault: a copy cut short at a line boundary, to `keep` of its lines or
    just before the first line starting with `before`."""
    lines = path.read_text().splitlines(keepends=True)
    n = (next(i for i, ln in enumerate(lines) if ln.startswith(before)) if before
         else int(len(lines) * keep))
    assert 0 < n < len(lines), (path.name, n, len(lines))
    path.write_text("".join(lines[:n]))
    return path


def _cut_bytes(path: Path, keep: int = 20000) -> Path:
    """Deliberate test fault: a binary copy (a GDS) cut short after `keep` bytes."""
    path.write_bytes(path.read_bytes()[:keep])
    return path


def _append(path: Path, text: str) -> Path:
    """Deliberate test fault: `text` added at the end of a copy."""
    path.write_text(path.read_text() + text)
    return path


def _not_text(path: Path) -> Path:
    """Deliberate test fault: the copy's bytes made binary garbage (no text encoding reads it)."""
    path.write_bytes(b"\xff\xfe\x00\x80garbage\xc3\x28\n")
    return path


def _gds_without(cell: str, layer: str, dst: Path) -> Path:
    """Deliberate test fault: a copy of the cell's GDS with every shape of one layer cleared."""
    layout = kdb.Layout()
    layout.read(str(built(f"{cell}.gds", cell)))
    index = layout.find_layer(*layers.gds(layer))
    assert index is not None, f"{cell}.gds has no {layer}"
    layout.clear_layer(index)
    layout.write(str(dst))
    return dst


def _raises(match_file: Path, *words: str):
    """pytest.raises(FlowError) whose message names the file and holds each word, in order."""
    return pytest.raises(FlowError, match=".*".join(re.escape(w) for w in (str(match_file.name), *words)))


# ---------------------------------------------------------------- Magic DRC report
@per_cell
def test_magic_drc_report_copy_passes(rundir, cell):
    verdict = drc_magic.judge(_copy(built("drc_magic.txt", cell), rundir))
    assert verdict["pass"] and verdict["error_areas"] == 0, verdict


@per_cell
def test_magic_drc_report_removed_fails(rundir, cell):
    with _raises(rundir / "drc_magic.txt", "no such Magic DRC report"):
        drc_magic.judge(rundir / "drc_magic.txt")


@per_cell
def test_magic_drc_report_not_text_fails(rundir, cell):
    """(A `total` line cut or made text is held by tests/test_gate_edges_signoff.py.)"""
    report = _not_text(_copy(built("drc_magic.txt", cell), rundir))
    with _raises(report, "unreadable Magic DRC report"):
        drc_magic.judge(report)


@per_cell
def test_magic_drc_report_rule_line_with_count_zero_fails(rundir, cell):
    """The Tcl writes a rule line only for a rule that has boxes: a count of 0 is a garbled one."""
    report = _append(_copy(built("drc_magic.txt", cell), rundir),
                     "0\tDiffusion contact to gate < 0.055um (licon.11)\n")
    verdict = drc_magic.judge(report)
    assert not verdict["pass"] and "rule errors: 0 Diffusion contact" in verdict["reason"], verdict


# ---------------------------------------------------------------- KLayout report database
def _deck_run() -> set:
    return drc_klayout.deck_categories(kit.klayout_deck(kit.pdk_root()))[0]


@per_cell
def test_klayout_report_copy_passes(pdk, rundir, cell):
    verdict = drc_klayout.judge(_copy(built("drc_klayout.lyrdb", cell), rundir), cell=cell)
    assert verdict["pass"] and verdict["categories"] == len(_deck_run()) > 100, verdict


@per_cell
def test_klayout_report_removed_fails(pdk, rundir, cell):
    with _raises(rundir / "drc_klayout.lyrdb", "no such KLayout report database"):
        drc_klayout.judge(rundir / "drc_klayout.lyrdb", cell=cell)


def _no_categories(path: Path):
    """Deliberate test fault: the report's top-level category list emptied, as a deck that ran no
    rule writes it (its <items> list stays empty: no item either)."""
    _replace(path, r"^ <categories>\n[\s\S]*?^ </categories>\n", " <categories>\n </categories>\n", regex=True)


LICON_5 = r"^  <category>\n   <name>licon\.5</name>\n[\s\S]*?^  </category>\n"  # one whole category
KLAYOUT_GARBLES = {  # case: (edit, words the reason holds)
    "no_categories": (_no_categories, ["no rule categories", "a deck that ran no rule"]),
    "one_category_gone": (lambda p: _replace(p, LICON_5, "", regex=True),
                          ["1 of the deck's", "rule categories missing (licon.5)"]),
    "category_renamed": (lambda p: _replace(p, "<name>licon.5</name>", "<name>licon.5x</name>"),
                         ["missing (licon.5)", "does not name (licon.5x)"]),
    "other_top_cell": (lambda p: _replace(p, r"<top-cell>[^<]*</top-cell>", "<top-cell>other</top-cell>",
                                          regex=True), ["report of top cell `other`"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(KLAYOUT_GARBLES))
def test_klayout_report_garbled_fails(pdk, rundir, cell, case):
    report = _copy(built("drc_klayout.lyrdb", cell), rundir)
    edit, words = KLAYOUT_GARBLES[case]
    edit(report)
    verdict = drc_klayout.judge(report, cell=cell)
    assert not verdict["pass"] and verdict["errors"] in (0, None), verdict
    for word in [report.name, *words]:
        assert word in verdict["reason"], (word, verdict["reason"])


DECK_GARBLES = {  # case: (old line, new line, words)
    "rule_under_unknown_condition": ("if FLOATING_MET", "if FLOATING_METAL",
                                     ["rule `m1.x` under the condition `FLOATING_METAL`"]),
    "block_not_closed": ("end #OFFGRID", "", ["block(s) not closed"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(DECK_GARBLES) + ["removed"])
def test_klayout_deck_garbled_or_removed_fails(pdk, rundir, cell, case):
    """The categories a clean report must hold are read from the deck: a deck the judge cannot
    read is an error naming it, never a report judged against no rule."""
    report = _copy(built("drc_klayout.lyrdb", cell), rundir)
    deck = _copy(kit.klayout_deck(kit.pdk_root()), rundir)
    if case == "removed":
        deck.unlink()
        words = ["no such KLayout DRC deck"]
    else:
        old, new, words = DECK_GARBLES[case]
        _replace(deck, rf"^{re.escape(old)}\b.*$", new, regex=True)
    with _raises(deck, *words):
        drc_klayout.judge(report, deck, cell)


# ---------------------------------------------------------------- netgen LVS report
@per_cell
def test_netgen_report_copy_passes(rundir, cell):
    verdict = lvs.judge_file(_copy(built("lvs.txt", cell), rundir), cell)
    assert verdict["pass"] and verdict["devices"], verdict["verdict"]


@per_cell
def test_netgen_report_removed_fails(rundir, cell):
    with _raises(rundir / "lvs.txt", "no such netgen report"):
        lvs.judge_file(rundir / "lvs.txt", cell)


# the MiM row of the top cell's summary, up to the schematic's count
MIM_ROW = r"^(sky130_fd_pr__cap_mim_m3_1 \(\d+\) +\|sky130_fd_pr__cap_mim_m3_1 \()(\d+)"
NETGEN_GARBLES = {  # case: (edit, words one reason holds)
    "cut_short": (lambda p, c: _cut_short(p, before="Subcircuit summary:"),
                  ["no unique match", "no subcircuit summary of {cell}"]),
    "summary_gone": (lambda p, c: _replace(p, rf"^Subcircuit summary:\n(Circuit 1: {c}\b)", r"\1", regex=True),
                     ["no subcircuit summary of {cell}"]),
    "device_count_as_text": (lambda p, c: _replace(p, r"^(Number of devices: )\d+", r"\1many", regex=True),
                             ["unreadable summary line", "many"]),
    "row_count_changed": (lambda p, c: _replace(p, MIM_ROW, lambda m: f"{m[1]}{int(m[2]) + 1}", regex=True),
                          ["summary row", "differs"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(NETGEN_GARBLES) + ["not_text"])
def test_netgen_report_garbled_fails(rundir, cell, case):
    report = _copy(built("lvs.txt", cell), rundir)
    if case == "not_text":
        with _raises(report, "unreadable netgen report"):
            lvs.judge_file(_not_text(report), cell)
        return
    edit, words = NETGEN_GARBLES[case]
    edit(report, cell)
    verdict = lvs.judge_file(report, cell)
    assert not verdict["pass"], verdict["verdict"]
    assert verdict["verdict"].startswith(f"{report}: fail: "), verdict["verdict"]
    for word in words:
        assert word.format(cell=cell) in verdict["verdict"], (word, verdict["verdict"])


# ---------------------------------------------------------------- the port-order check's inputs
@per_cell
def test_pins_copy_and_netlists_read_alike(rundir, cell):
    """The pins of a params copy, and the `.subckt` ports of the schematic and of every view read
    by the one reader both the LVS step and the netlist reader use."""
    params = _copy(ROOT / "params" / f"{cell}.yaml", rundir)
    pins, _ = lvs.cell_pins(cell, params)
    assert lvs.read_ports is spice_read.read_ports
    for rel in (f"{cell}.spice", f"ext/{STYLE}/{cell}.lvs.spice", f"ext/{STYLE}/{cell}.rcx.spice"):
        net = _copy(built(rel, cell), rundir)
        assert lvs.read_ports(net, cell) == spice_read.read(net, cell).ports == pins, rel


@per_cell
def test_pins_file_removed_fails(rundir, cell):
    with _raises(rundir / f"{cell}.yaml", "no parameter file"):
        lvs.cell_pins(cell, rundir / f"{cell}.yaml")


PIN_GARBLES = {  # case: (old, new, words)
    "pin_a_parameter": (r"^- OUT$", "- OUT=1", ["`pins` must be a list of distinct node names", "OUT=1"]),
    "pin_a_number": (r"^- OUT$", "- 3", ["`pins` must be a list of distinct node names", "3"]),
    "pins_not_yaml": (r"^pins:$", "pins: [IN, OUT", ["not valid YAML"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(PIN_GARBLES))
def test_pins_file_garbled_fails(rundir, cell, case):
    params = _copy(ROOT / "params" / f"{cell}.yaml", rundir)
    old, new, words = PIN_GARBLES[case]
    _replace(params, old, new, regex=True)
    with _raises(params, *words):
        lvs.cell_pins(cell, params)


@per_cell
@pytest.mark.parametrize("which", ["magic_rc", "rcx"])
def test_garbled_subckt_line_fails_both_readers_alike(rundir, cell, which):
    """A parameter on the `.subckt` line: the LVS step's port reader and the netlist reader of the
    RC view and gate_res fail with the same error, naming file:line."""
    net = _replace(_copy(built(f"ext/{STYLE}/{cell}.{which}.spice", cell), rundir),
                   rf"^(\.subckt {cell} .*)$", r"\1 m=1", regex=True)
    with _raises(net, "unreadable port list", "m=1") as first:
        lvs.read_ports(net, cell)
    with pytest.raises(FlowError) as second:
        spice_read.read(net, cell)
    assert str(first.value) == str(second.value) and re.search(rf"{net.name}:\d+: ", str(first.value))


# ---------------------------------------------------------------- guard-ring check
@per_cell
def test_ring_gds_copy_passes(pdk, rundir, cell):
    res = ring_check.check(_copy(built(f"{cell}.gds", cell), rundir), cell, rundir / "ring.json")
    assert res["pass"], res["reason"]


@per_cell
def test_ring_gds_removed_fails(pdk, rundir, cell):
    with _raises(rundir / f"{cell}.gds", "no such GDS file"):
        ring_check.check(rundir / f"{cell}.gds", cell, rundir / "ring.json")
    assert not (rundir / "ring.json").exists()


@per_cell
@pytest.mark.parametrize("case", ["cut_short", *ring_check.NEEDED])
def test_ring_gds_garbled_fails(pdk, rundir, cell, case):
    gds = rundir / f"{cell}.gds"
    if case == "cut_short":
        _cut_bytes(_copy(built(f"{cell}.gds", cell), rundir))
        words = ["unreadable GDS"]
    else:
        _gds_without(cell, case, gds)
        words = [f"{cell}: no {case} ({'/'.join(map(str, layers.gds(case)))}) shapes"]
    with _raises(gds, *words):
        ring_check.check(gds, cell, rundir / "ring.json")
    assert not (rundir / "ring.json").exists()


# ---------------------------------------------------------------- extraction device check
def _ext_netlist(rundir: Path, cell: str) -> Path:
    return _copy(built(f"ext/{STYLE}/{cell}.lvs.spice", cell), rundir)


@per_cell
def test_extraction_device_check_copy_passes(rundir, cell):
    types = extract.check_types(built(f"{cell}.spice", cell), _ext_netlist(rundir, cell), cell)
    assert not types["missing_types"] and not types["extra_types"], types


@per_cell
def test_extraction_device_check_removed_fails(rundir, cell):
    with _raises(rundir / f"{cell}.lvs.spice", "no such netlist"):
        extract.check_types(built(f"{cell}.spice", cell), rundir / f"{cell}.lvs.spice", cell)


EXTRACT_GARBLES = {  # case: (old regex, new, words); the first MiM or nfet line of the netlist
    "model_misread": (r"(^X\S* .*sky130_fd_pr__nfet_01v8_lvt)\b", r"\1x",
                      ["found device type(s)", "sky130_fd_pr__nfet_01v8_lvtx"]),
    "node_lost": (r"^(X\S*) \S+ (.*sky130_fd_pr__cap_mim_m3_1)", r"\1 \2",
                  ["cannot read", "has 2 terminals, the line gives 1"]),
    "line_of_nonsense": (r"^(X\S* .*sky130_fd_pr__cap_mim_m3_1.*)$", r"\1\nQ17 nonsense here",
                         ["cannot read", "element `Q17` is not X, R or C"]),
    "cut_short": (None, None, ["has no `.ends`", "a truncated netlist"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(EXTRACT_GARBLES))
def test_extraction_device_check_garbled_fails(rundir, cell, case):
    net = _ext_netlist(rundir, cell)
    old, new, words = EXTRACT_GARBLES[case]
    if old is None:
        _cut_short(net)
    else:
        _replace(net, old, new, regex=True)
    with _raises(net, *words):
        extract.check_types(built(f"{cell}.spice", cell), net, cell)


# ---------------------------------------------------------------- RC view inputs
RC_FILES = ("raw", "pex", "rc_ext", "res_ext")


def _styledir(rundir: Path, cell: str) -> Path:
    d = rundir / STYLE
    src = rc_view.paths(built(f"ext/{STYLE}/{cell}.rcx.spice", cell).parent, cell)
    for key in RC_FILES:
        _copy(src[key], d)
    return d


@per_cell
def test_rc_view_inputs_copy_pass(rundir, cell):
    """The copies read whole; the restored view's capacitances are the built view's."""
    raw, _, ext, res = rc_view.inputs(cell, _styledir(rundir, cell))
    full = rc_restore.restore(raw, ext, res.position)
    built_full = spice_read.read(built(f"ext/{STYLE}/{cell}.rcx_full.spice", cell), cell)
    got = sorted((a, b, float(f"{c:.6g}")) for a, b, c in full.capacitors)
    assert got == sorted(built_full.capacitors)
    net = spice_read.read(_copy(built(f"ext/{STYLE}/{cell}.rcx.spice", cell), rundir), cell)
    paths = rc_view.supply_paths(net, rc_network.nets_of(net))
    assert {p["port"] for p in paths.values()} == set(rc_view.SUPPLY_PORTS), paths


@per_cell
@pytest.mark.parametrize("which", RC_FILES)
def test_rc_view_input_removed_fails(rundir, cell, which):
    d = _styledir(rundir, cell)
    path = rc_view.paths(d, cell)[which]
    path.unlink()
    with _raises(path, "no such"):
        rc_view.inputs(cell, d)


def _rc_garble(rundir, cell, which, old, new):
    d = _styledir(rundir, cell)
    path = rc_view.paths(d, cell)[which]
    if old is None:
        _cut_short(path, before=new)
    else:
        _replace(path, old, new, regex=True)
    return d, path


RC_GARBLES = {  # case: (file, old regex or None to cut before `new`, new, words)
    "ext_line_of_nonsense": ("rc_ext", r"^cap ", "kap ", [":", "`kap` is no line kind"]),
    "ext_cap_as_text": ("rc_ext", r'^(node "\S+" \S+ )\S+', r"\1lots", [":", "cannot read", "lots"]),
    "ext_cut_short": ("rc_ext", None, "device", ["0 `device` lines", "devices in"]),
    "ext_two_substrates": ("rc_ext", r"^(substrate .*)$", r"\1\n\1", [":", "a second `substrate` line"]),
    "res_ext_place_as_text": ("res_ext", r'^(rnode "\S+" \S+ \S+ )\S+', r"\1west",
                              [":", "cannot read", "west"]),
    "res_ext_cut_short": ("res_ext", None, "device", ["0 `device` lines", "devices in"]),
    "res_ext_unclosed_quote": ("res_ext", r'^(rnode "[^"]*)"', r"\1", [":", "an unclosed quote"]),
    "raw_resistor_as_text": ("raw", r"^(R\S* \S+ \S+ )\S+", r"\1ohm",
                             [":", "cannot read", "not a SPICE number"]),
    "raw_resistor_zero": ("raw", r"^(R\S* \S+ \S+ )\S+", r"\g<1>0", [":", "a resistor of 0 ohm"]),
    "raw_cut_short": ("raw", None, "R", ["has no `.ends`"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(RC_GARBLES))
def test_rc_view_input_garbled_fails(rundir, cell, case):
    which, old, new, words = RC_GARBLES[case]
    d, path = _rc_garble(rundir, cell, which, old, new)
    with _raises(path, *words):
        rc_view.inputs(cell, d)


def _drop_lines(path: Path, keep) -> int:
    """Deliberate test fault: the copy's lines for which `keep` is false left out; returns how many."""
    lines = path.read_text().splitlines(keepends=True)
    kept = [ln for ln in lines if keep(ln)]
    path.write_text("".join(kept))
    return len(lines) - len(kept)


@per_cell
def test_rc_restore_net_without_share_fails(rundir, cell):
    """extresist spread none of FB's capacitance over its nodes (every C at an FB node gone): where
    the .ext's C of FB sits is unknown, an error, not all of it at one node."""
    d = _styledir(rundir, cell)
    raw_path = rc_view.paths(d, cell)["raw"]
    assert _drop_lines(raw_path, lambda ln: not (ln[:1] in "Cc" and re.search(r" FB(\.\S+)? ", ln))) > 0
    raw, _, ext, res = rc_view.inputs(cell, d)
    with pytest.raises(FlowError, match=r"net `FB` has capacitance in the \.ext but extresist put no share"):
        rc_restore.restore(raw, ext, res.position)


@per_cell
def test_rc_restore_net_missing_from_ext_fails(rundir, cell):
    d = _styledir(rundir, cell)
    assert _drop_lines(rc_view.paths(d, cell)["rc_ext"], lambda ln: not ln.startswith('node "FB" ')) == 1
    raw, _, ext, res = rc_view.inputs(cell, d)
    with pytest.raises(FlowError, match=r"nets \['FB'\] of the RC netlist have no `node` line in the \.ext"):
        rc_restore.restore(raw, ext, res.position)


@per_cell
def test_rc_restore_subnode_without_place_fails(rundir, cell):
    d = _styledir(rundir, cell)
    res_path = rc_view.paths(d, cell)["res_ext"]
    assert _drop_lines(res_path, lambda ln: not ln.startswith('rnode "IN.')) > 0
    raw, _, ext, res = rc_view.inputs(cell, d)
    with pytest.raises(FlowError, match=r"no position for node `IN\.\S+` of net `IN`"):
        rc_restore.restore(raw, ext, res.position)


@per_cell
def test_supply_source_off_the_network_fails(rundir, cell):
    """A VSS source terminal whose resistors are gone from the RC view: the DC resistance is not
    taken over the rest with it dropped, it is an error naming it."""
    path = _copy(built(f"ext/{STYLE}/{cell}.rcx.spice", cell), rundir)
    net = spice_read.read(path, cell)
    sp = rc_view.supply_paths(net, rc_network.nets_of(net))
    node = sorted(next(p for p in sp.values() if p["port"] == "VSS")["sources"])[0]
    assert _drop_lines(path, lambda ln: not (ln[:1] in "Rr" and node in ln.split()[1:3])) > 0
    net = spice_read.read(path, cell)
    sp = rc_view.supply_paths(net, rc_network.nets_of(net))
    vss = next(p for p in sp.values() if p["port"] == "VSS")
    assert node in vss["sources"]
    with pytest.raises(FlowError, match=rf"on no resistor: \['{re.escape(node)}'\]"):
        rc_network.dc_resistance(net, vss["sources"], {"VSS"})


@per_cell
@pytest.mark.parametrize("port", rc_view.SUPPLY_PORTS)
def test_supply_port_missing_fails(rundir, cell, port):
    path = _replace(_copy(built(f"ext/{STYLE}/{cell}.rcx.spice", cell), rundir),
                    rf"^(\.subckt {cell} .*) {port}\b", r"\1", regex=True)
    net = spice_read.read(path, cell)
    with pytest.raises(FlowError, match=rf"supply port\(s\) {port} not among the RC view's ports"):
        rc_view.supply_paths(net, rc_network.nets_of(net))


# ---------------------------------------------------------------- squares (supply-path route)
@per_cell
def test_squares_layers_of_copy_pass(pdk, rundir, cell):
    """The layer gate of the squares count passes on the copy for both supply paths (the figures
    are held by tests/test_rc_view.py against the RC view)."""
    gds = _copy(built(f"{cell}.gds", cell), rundir)
    layout = kdb.Layout()
    layout.read(str(gds))
    for device in squares.DEVICES:
        reg = squares._layers(layout, layout.cell(cell), device, str(gds))
        assert all(not reg[n].is_empty() for n in squares.STACK + squares.BASE), device


@per_cell
def test_squares_gds_removed_fails(pdk, rundir, cell):
    with _raises(rundir / f"{cell}.gds", "no such GDS file"):
        squares.supply_resistance(rundir / f"{cell}.gds", cell, "VSS", "nfet")


SQUARES_LAYERS = {  # layer cleared: (path, words)
    "via2": ("VSS", ["no via2 (69/44) shapes, but met5 is drawn", "a gap"]),
    "met5": ("VSS", ["no met5 (72/20) shapes, but via4 is drawn"]),
    "nsdm": ("VSS", ["no nsdm (93/44) shapes: the nfet supply path needs it"]),
    "nwell": ("VDD", ["no nwell (64/20) shapes: a pfet lies in it"]),
    "capm": ("VSS", ["no capm (89/44) shapes: via3s are drawn"]),
}


@per_cell
@pytest.mark.parametrize("layer", sorted(SQUARES_LAYERS))
def test_squares_gds_layer_missing_fails(pdk, rundir, cell, layer):
    pin, words = SQUARES_LAYERS[layer]
    gds = _gds_without(cell, layer, rundir / f"{cell}.gds")
    with _raises(gds, f"{cell}: ", *words):
        squares.supply_resistance(gds, cell, pin, squares.PATHS[pin])


@per_cell
def test_squares_gds_cut_short_fails(pdk, rundir, cell):
    gds = _cut_bytes(_copy(built(f"{cell}.gds", cell), rundir))
    with _raises(gds, "unreadable GDS"):
        squares.supply_resistance(gds, cell, "VSS", "nfet")


def test_tech_file_removed_fails(pdk, rundir, monkeypatch):
    missing = rundir / "sky130A.tech"
    monkeypatch.setattr(magic_tech, "tech_file", lambda: missing)   # the copy in the kit's place
    with _raises(missing, "cannot read the Magic tech file"):
        magic_tech.sheet_resistances("")


TECH_GARBLES = {  # case: (old regex, new, words)
    "resist_as_text": (r"^(\s*resist\s+\(?allm1\)?/metal1\s+)\S+", r"\1lots",
                       [":", "resist value 'lots' is not a number"]),
    "contact_as_text": (r"^(\s*contact\s+mcon\s+)\S+", r"\1some",
                        [":", "contact value 'some' is not a number"]),
    "line_of_nonsense": (r"^(\s*)sidehalo\b", r"\1sidehallo", [":", "`sidehallo` is no extract line kind"]),
    "unknown_variant": (r"^(\s*variants\s+)\(hrhc\),\(hrlc\)", r"\1(hrhc),(hrxx)", [":", "variants (hrxx)"]),
    "cut_short": (None, None, ["the extract section has no `end`"]),
}


def _cut_before_extract_end(tech: Path) -> Path:
    """Deliberate test fault: a tech-file copy cut short just before its extract section's `end`."""
    lines = tech.read_text().splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines) if ln.strip() == "extract")
    end = next(i for i in range(start + 1, len(lines))
               if lines[i].split()[:1] == ["end"] and not lines[i][:1].isspace())
    tech.write_text("".join(lines[:end]))
    return tech


@pytest.mark.parametrize("case", sorted(TECH_GARBLES))
def test_tech_file_garbled_fails(pdk, rundir, monkeypatch, case):
    """The sheet and contact resistances squares, gate_res and mim_plates read: every line of the
    extract section reads or is of a kind listed as ignored."""
    tech = _copy(magic_tech.tech_file(), rundir, "garbled.tech")
    old, new, words = TECH_GARBLES[case]
    if case == "cut_short":
        _cut_before_extract_end(tech)
    else:
        _replace(tech, old, new, regex=True)
    monkeypatch.setattr(magic_tech, "tech_file", lambda: tech)   # the copy in the kit's place
    with _raises(tech, *words):
        magic_tech.sheet_resistances("")
        magic_tech.contact_resistances("hrhc")


# ---------------------------------------------------------------- gate_res
def _gate_dir(rundir: Path, cell: str) -> Path:
    d = rundir / STYLE
    for which in ("rcx", "rcx_full"):
        _copy(built(f"ext/{STYLE}/{cell}.{which}.spice", cell), d)
    return d


def _route_a(d: Path, cell: str, dev: str) -> dict:
    gate = gate_res.gates_of(cell)[dev]
    poly = gate_squares.tech_values(magic_tech.variant(STYLE))[0]["poly"]
    return gate_res.rc_route(d, cell, gate, poly)


@per_cell
def test_gate_res_copy_passes(pdk, rundir, cell):
    """Route A on the copies is the built figure, for every input device."""
    d = _gate_dir(rundir, cell)
    rec = built_json("gate_res.json", cell)
    for dev in gate_res.gates_of(cell):
        assert _route_a(d, cell, dev)["ohm"] == rec["devices"][dev]["styles"][STYLE]["rc_view"]["ohm"]


@per_cell
def test_gate_res_gds_removed_fails(pdk, rundir, cell):
    gate = next(iter(gate_res.gates_of(cell).values()))
    with _raises(rundir / f"{cell}.gds", "no such GDS file"):
        gate_squares.Geometry(rundir / f"{cell}.gds", cell, gate["net"], gate["device"])


@per_cell
@pytest.mark.parametrize("which", ["rcx", "rcx_full"])
def test_gate_res_finger_size_as_text_fails(pdk, rundir, cell, which):
    """One input-device finger's w made text: an error naming the netlist and the device, never a
    crash or a finger dropped."""
    d = _gate_dir(rundir, cell)
    dev, gate = next(iter(gate_res.gates_of(cell).items()))
    path = d / f"{cell}.{which}.spice"
    # the gate node is an X line's second: a finger of this device, gate on its net
    _replace(path, rf"^(X\S+ \S+ {gate['net']}(?:\.\S+)? \S+ \S+ {gate['model']} .*\bw=)\S+", r"\1wide",
             regex=True)
    with _raises(path, "'wide' is not a SPICE number"):
        _route_a(d, cell, dev)


@per_cell
def test_gate_res_resistor_as_text_fails(pdk, rundir, cell):
    d = _gate_dir(rundir, cell)
    path = _replace(d / f"{cell}.rcx_full.spice", r"^(R\S* \S+ \S+ )\S+", r"\1ohm", regex=True)
    with _raises(path, ":", "cannot read", "not a SPICE number"):
        _route_a(d, cell, next(iter(gate_res.gates_of(cell))))


@per_cell
def test_gate_res_resistor_body_marker_without_rpm_fails(pdk, rundir, cell):
    """rpm gone while the resistor bodies' marker stays: the bodies' poly would count as wiring."""
    gate = next(iter(gate_res.gates_of(cell).values()))
    gds = _gds_without(cell, "rpm", rundir / f"{cell}.gds")
    with _raises(gds, "no rpm (86/20) shapes: poly resistor bodies"):
        gate_squares.Geometry(gds, cell, gate["net"], gate["device"])


# ---------------------------------------------------------------- MiM plate correction
PLATE_FILES = ("lvs", "c_ext", "kit_pex", "pex")


def _plates_dir(rundir: Path, cell: str) -> Path:
    d = rundir / STYLE
    names = {"lvs": "lvs.spice", "c_ext": "c.ext", "kit_pex": "kit_pex.spice", "pex": "pex.spice"}
    for which in PLATE_FILES:
        _copy(built(f"ext/{STYLE}/{cell}.{names[which]}", cell), d)
    _copy(built(f"{cell}.gds", cell), rundir)
    return d


def _plates(rundir: Path, cell: str, d: Path) -> dict:
    return mim_plates.run(rundir / f"{cell}.gds", cell, d, STYLE)


@per_cell
def test_mim_plates_copy_passes(pdk, rundir, cell):
    d = _plates_dir(rundir, cell)
    res = _plates(rundir, cell, d)
    ref = built_json(f"ext/{STYLE}/{cell}.plates.json", cell)
    assert res["agree"] and res["pairs"] == ref["pairs"], res["problems"]


@per_cell
@pytest.mark.parametrize("which", PLATE_FILES + ("gds",))
def test_mim_plates_input_removed_fails(pdk, rundir, cell, which):
    d = _plates_dir(rundir, cell)
    path = rundir / f"{cell}.gds" if which == "gds" else extract.outputs(rundir, cell, STYLE)[which]
    path.unlink()
    with _raises(path, "no such"):
        _plates(rundir, cell, d)


PLATE_GARBLES = {  # case: (file, old regex, new, words)
    "mim_place_as_text": ("c_ext", r"^(device csubckt sky130_fd_pr__cap_mim_m3_1 )\S+", r"\1left",
                          [":", "cannot read", "left"]),
    "mim_size_lost": ("c_ext", r"^(device csubckt sky130_fd_pr__cap_mim_m3_1 .*?) w=\S+", r"\1",
                      [":", "a MiM line needs w=, l="]),
    "ext_cut_short": ("c_ext", None, "device", ["no `device csubckt sky130_fd_pr__cap_mim_m3_1` line"]),
    "ext_cut_after_mims": ("c_ext", r"^device (?!csubckt sky130_fd_pr__cap_mim_m3_1 )[\s\S]*\Z", "",
                           ["device lines (", "MiM)", "not the whole extraction"]),
    "ext_line_of_nonsense": ("c_ext", r"^cap ", "kap ", [":", "`kap` is no line kind"]),
    "mim_w_as_text": ("lvs", r"^(X\S+ .*sky130_fd_pr__cap_mim_m3_1.*\bw=)\S+", r"\1wide",
                      ["MiM", "'wide' is not a SPICE number"]),
    "pex_cap_as_text": ("pex", r"^(C\S* \S+ \S+ )\S+", r"\1fF", [":", "cannot read"]),
}


@per_cell
@pytest.mark.parametrize("case", sorted(PLATE_GARBLES) + ["met4_gone"])
def test_mim_plates_input_garbled_fails(pdk, rundir, cell, case):
    d = _plates_dir(rundir, cell)
    if case == "met4_gone":
        path = _gds_without(cell, "met4", rundir / f"{cell}.gds")
        words = ["no met4 (71/20) shapes"]
    else:
        which, old, new, words = PLATE_GARBLES[case]
        path = extract.outputs(rundir, cell, STYLE)[which]
        if old is None:
            _cut_short(path, before=new)
        else:
            _replace(path, old, new, regex=True)
    with _raises(path, *words):
        _plates(rundir, cell, d)
