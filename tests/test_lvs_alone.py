"""LVS alone catches a size just past the kit's tolerance and a swapped port.

On every laid-out cell (spec/rivals.yaml), a fixed list of damages, each on a copy in a run folder
(tests/lvs_damage.py makes them):
- one MOSFET's total W, and separately its L; one res_high_po's L; one MiM's W, each moved just
  past the tolerance the kit's netgen setup gives its device class (read from
  sky130A_setup.tcl, never typed): in the LAYOUT (the generator re-run with the size edited in a
  copy of the params, then re-extracted) and in the extracted LVS netlist (a text edit). The same
  move just inside the tolerance passes; where the 5 nm grid has no move inside (a MOSFET L of
  0.35 um: one step is 1.42% by netgen's measure), the inside twin is a netlist edit.
- one finger's L alone (netlist edit: the generator draws every finger from one L);
- two ports swapped in the `.subckt` line of the schematic netlist and of the LVS netlist:
  netgen pairs pins by name and passes them, the port-order check of the LVS step fails them;
- two pin labels swapped in the GDS (pins on the wrong nets): netgen fails it.
Each damaged layout must pass both DRC decks and the ring check, so LVS alone catches it; a netlist
damage comes from the flow's own layout, whose DRC and ring verdicts must be passes.
"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zaslimlna import RUNS, ROOT, cellparams, kit
from zaslimlna.errors import FlowError
from zaslimlna.signoff import drc_klayout, drc_magic, extract, lvs, ring_check
from conftest import LAID_OUT, built, built_json
import lvs_damage as D

per_cell = pytest.mark.parametrize("cell", LAID_OUT)
STYLE = "nom"  # the style the flow's LVS runs on (Makefile: ext/nom)


def _moves(cell: str) -> dict:
    return D.moves(cellparams.load(cell), kit.netgen_setup(kit.pdk_root()))


def _fresh(*parts) -> Path:
    d = RUNS.joinpath("test-lvs_alone", *parts)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


# ---------------------------------------------------------------- the tolerances and the moves
@per_cell
def test_moves_straddle_the_kits_tolerance(pdk, cell):
    """Each class's tolerance comes from a `property ... tolerance` line of the kit's setup file,
    and each move sits on its side of netgen's edge, 2|a - b| / (a + b) = tolerance: past by the
    smallest step, inside by the largest (the twin's 1 nm step where the grid has none)."""
    for case, mv in _moves(cell).items():
        tol, grid = mv["tol"], mv["grid"]
        assert tol["tolerance"] > 0 and "tolerance" in tol["text"] and f"{{{mv['prop']} " in tol["text"], (case, tol)
        assert grid["delta_past"] > tol["tolerance"], (case, grid)
        assert lvs.netgen_delta(mv["value"], grid["past"] - grid["step"]) <= tol["tolerance"], (case, grid)
        inside = grid if grid["inside"] is not None else mv["inside_twin"]
        assert inside is not None and inside["delta_inside"] <= tol["tolerance"], (case, mv)
        if grid["inside"] is None:  # no drawable move inside: one grid step is past already
            assert grid["past"] == round(mv["value"] + grid["step"], 6), (case, grid)


# ---------------------------------------------------------------- damaged layouts
LAYOUT_CASES = ["mos_w_past", "mos_l_past", "res_l_past", "mim_w_past", "all_inside", "pins_swapped"]


class Damaged:
    """One damaged layout of one cell in its run folder: the GDS, its extraction and LVS; the DRC
    decks and the ring check run when a test asks (each once)."""

    def __init__(self, cell: str, case: str):
        self.cell, self.case = cell, case
        self.dir = _fresh(cell, case)
        self.schem = built(f"{cell}.spice", cell)
        self.gds = self.dir / f"{cell}.gds"
        self.moves = _moves(cell)
        params = cellparams.load(cell)
        if case == "pins_swapped":
            a, b = params["pins"][:2]
            self.edit = D.swap_pin_labels(built(f"{cell}.gds", cell), self.gds, cell, a, b)
        else:
            self.edit = {}
            for name, mv in self.moves.items():
                if case == f"{name}_past":
                    value = mv["grid"]["past"]
                elif case == "all_inside" and mv["grid"]["inside"] is not None:
                    value = mv["grid"]["inside"]
                else:
                    continue
                self.edit.setdefault(mv["key"], {})[mv["prop"]] = value
            assert self.edit, f"{case}: nothing to move"
            D.layout_with_sizes(cell, params, self.edit, self.gds)
        self.ext = extract.extract(self.gds, cell, self.schem, self.dir / "ext", STYLE)
        out = extract.outputs(self.dir / "ext", cell, STYLE)
        self.lvs = lvs.compare(out["lvs"], self.schem, cell, self.dir / "lvs.json",
                               [out["lvs"], out["pex"], out["raw"]])
        self._tools = {}

    def tool(self, name: str) -> dict:
        if name not in self._tools:
            check = {"drc_magic": drc_magic.check, "drc_klayout": drc_klayout.check,
                     "ring": ring_check.check}[name]
            self._tools[name] = check(self.gds, self.cell, self.dir / f"{name}.json")
        return self._tools[name]


@pytest.fixture(scope="module", params=[(c, k) for c in LAID_OUT for k in LAYOUT_CASES],
                ids=lambda p: f"{p[0]}-{p[1]}")
def damaged(request, pdk):
    return Damaged(*request.param)


def test_layout_damage_lvs_verdict(damaged):
    res, moves = damaged.lvs, damaged.moves
    assert res["port_order_ok"], res["port_order"]["lines"]
    if damaged.case == "all_inside":
        assert res["pass"], f"moves inside the tolerance {damaged.edit} failed LVS: {res['verdict']}"
        return
    assert not res["pass"] and not res["netgen_pass"], f"LVS passed {damaged.case} {damaged.edit}"
    if damaged.case == "pins_swapped":  # netgen: "IN |OUT **Mismatch**", "failed pin matching"
        assert not res["pins_ok"] and any(r.startswith("pins not matched") for r in res["reasons"]), \
            res["reasons"]
        return
    mv = moves[damaged.case.removesuffix("_past")]
    assert any(r.startswith("property errors") for r in res["reasons"]), res["reasons"]
    # netgen's line for the moved device: the layout's (merged) value against the schematic's
    got = D.property_values(res["property_lines"], mv["prop"])
    assert any(D.close(a, mv["grid"]["past"]) and D.close(b, mv["value"]) for a, b in got), \
        (damaged.case, mv["grid"]["past"], mv["value"], res["property_lines"])
    assert len(res["property_lines"]) == 1, res["property_lines"]


@pytest.mark.parametrize("tool", ["drc_magic", "drc_klayout", "ring"])
def test_layout_damage_passes_drc_and_ring(damaged, tool):
    """The same damaged copy is clean for both DRC decks and the ring check: LVS alone catches it."""
    res = damaged.tool(tool)
    assert res["pass"], f"{tool} on {damaged.case} {damaged.edit}: {res.get('reason', res)}"


# ---------------------------------------------------------------- netlist damages
def _flow_layout_clean(cell: str):
    """A netlist damage comes from the flow's own layout: its DRC and ring verdicts are passes."""
    for name in ("drc_magic.json", "drc_klayout.json", "ring.json"):
        assert built_json(name, cell)["pass"], f"{cell}: {name} of the flow's layout fails"


@per_cell
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("case", ["mos_w", "mos_l", "res_l", "mim_w"])
def test_netlist_size_edit(pdk, rundir, cell, case, where):
    mv = _moves(cell)[case]
    twin = where == "inside" and mv["grid"]["inside"] is None  # the grid has no move inside
    value = (mv["inside_twin"] if twin else mv["grid"])[where]
    src = built(f"ext/{STYLE}/{cell}.lvs.spice", cell)
    names = D.extracted_lines(src, built(f"{cell}.spice", cell), cell, mv["key"])
    if mv["prop"] == "w":
        assert len(names) == mv["nf"], (names, mv["nf"])  # every finger moves: total W over nf
    bad = D.set_property(src, rundir / f"{cell}.lvs.spice", names, mv["prop"], value / mv["nf"])
    res = lvs.compare(rundir / f"{cell}.lvs.spice", built(f"{cell}.spice", cell), cell, rundir / "lvs.json")
    _flow_layout_clean(cell)
    assert res["port_order_ok"], res["reasons"]
    if where == "inside":
        assert res["pass"], f"{case} {value} inside the tolerance failed: {res['verdict']}"
        return
    assert not res["pass"], f"LVS passed {case} {value} on {bad}"
    got = D.property_values(res["property_lines"], mv["prop"])
    assert got and all(D.close(a, value) and D.close(b, mv["value"]) for a, b in got), res["property_lines"]


@per_cell
def test_one_finger_l_fails(pdk, rundir, cell):
    """One finger of the MOSFET at the next L on the grid: it no longer merges with its siblings,
    and netgen reports that finger's L (and the W the merged rest lacks)."""
    mv = _moves(cell)["mos_l"]
    src = built(f"ext/{STYLE}/{cell}.lvs.spice", cell)
    names = D.extracted_lines(src, built(f"{cell}.spice", cell), cell, mv["key"])
    assert len(names) > 1, f"{mv['key']} has one finger"
    D.set_property(src, rundir / f"{cell}.lvs.spice", names[:1], "l", mv["grid"]["past"])
    res = lvs.compare(rundir / f"{cell}.lvs.spice", built(f"{cell}.spice", cell), cell, rundir / "lvs.json")
    _flow_layout_clean(cell)
    assert not res["pass"] and any(r.startswith("property errors") for r in res["reasons"]), res["verdict"]
    assert any(D.close(a, mv["grid"]["past"]) and D.close(b, mv["value"])
               for a, b in D.property_values(res["property_lines"], "l")), res["property_lines"]


# ---------------------------------------------------------------- swapped ports
PORT_SWAPS = [("schematic", "IN", "OUT"), ("schematic", "VDD", "VSS"),
              ("lvs", "IN", "OUT"), ("lvs", "VDD", "VSS"), ("lvs", "OUT", "VDD")]


@per_cell
@pytest.mark.parametrize("which,a,b", PORT_SWAPS, ids=[f"{w}-{a}-{b}" for w, a, b in PORT_SWAPS])
def test_swapped_ports_fail_by_port_order(pdk, rundir, cell, which, a, b):
    pins = cellparams.load(cell)["pins"]
    assert {a, b} <= set(pins), (pins, a, b)
    schem, lay = rundir / f"{cell}.spice", rundir / f"{cell}.lvs.spice"
    shutil.copyfile(built(f"{cell}.spice", cell), schem)
    shutil.copyfile(built(f"ext/{STYLE}/{cell}.lvs.spice", cell), lay)
    damaged = schem if which == "schematic" else lay
    line = D.swap_ports(damaged, damaged, cell, a, b)
    out = rundir / "lvs.json"
    proc = _run(["zaslimlna.signoff.lvs", lay, schem, cell, out])
    res = json.loads(out.read_text())
    _flow_layout_clean(cell)
    assert proc.returncode == 1 and not res["pass"], f"LVS passed `{line}`"
    # netgen alone passes it (pins paired by name); the port-order line alone fails it
    assert res["netgen_pass"] and res["match"] and res["pins_ok"], res["verdict"]
    want = (f"port order: {damaged}: `{line}` against params/{cell}.yaml pins {' '.join(pins)}")
    assert res["reasons"] == [want], res["reasons"]


# ---------------------------------------------------------------- the port-order check itself
def _run(args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


@per_cell
def test_flow_lvs_holds_every_netlist_to_the_pin_order(cell):
    """`make lvs` reads the schematic and the LVS, C-only and RC netlists of every style."""
    from zaslimlna import spec as speclib
    res = built_json("lvs.json", cell)
    assert res["pass"] and res["port_order_ok"], res["verdict"]
    pins = cellparams.load(cell)["pins"]
    want = {str(built(f"{cell}.spice", cell).relative_to(ROOT))}
    want |= {f"build/{cell}/ext/{s}/{cell}.{v}.spice" for s in speclib.rc_styles(speclib.load())
             for v in ("lvs", "pex", "rcx")}
    got = res["port_order"]["ports"]
    assert set(got) == want, sorted(set(got) ^ want)
    assert all(p == pins for p in got.values()), got


GARBLED = {  # id: (old .subckt line -> new, words the reason must hold)
    "no_subckt_line": (lambda l: "* " + l, ["no `.subckt {cell}` line"]),
    "no_ports": (lambda l: " ".join(l.split()[:2]), ["unreadable port list", "no ports"]),
    "garbled_port": (lambda l: l.replace(" OUT ", " OUT, ", 1), ["unreadable port list", "OUT,"]),
    "port_twice": (lambda l: l.replace(" OUT ", " IN ", 1), ["unreadable port list", "twice"]),
    "a_parameter": (lambda l: l.replace(" OUT ", " OUT=1 ", 1), ["unreadable port list", "OUT=1"]),
}


@per_cell
@pytest.mark.parametrize("which", ["schematic", "view"])
@pytest.mark.parametrize("case", sorted(GARBLED) + ["removed", "not_text"])
def test_missing_or_garbled_netlist_fails_lvs(pdk, rundir, cell, case, which):
    schem = rundir / f"{cell}.spice"
    shutil.copyfile(built(f"{cell}.spice", cell), schem)
    lay = built(f"ext/{STYLE}/{cell}.lvs.spice", cell)
    view = rundir / f"{cell}.pex.spice"
    shutil.copyfile(built(f"ext/{STYLE}/{cell}.pex.spice", cell), view)
    target = schem if which == "schematic" else view
    words = {"removed": ["no such netlist"], "not_text": ["unreadable netlist"]}.get(case)
    if case == "removed":
        target.unlink()
    elif case == "not_text":
        target.write_bytes(b"\xff\xfe\x00garbage\x80\n")
    else:
        edit, words = GARBLED[case]
        words = [w.format(cell=cell) for w in words]
        lines = target.read_text().splitlines(keepends=True)
        hits = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
        assert len(hits) == 1 and " OUT " in lines[hits[0]], hits
        lines[hits[0]] = edit(lines[hits[0]].rstrip("\n")) + "\n"
        target.write_text("".join(lines))
    out = rundir / "lvs.json"
    proc = _run(["zaslimlna.signoff.lvs", lay, schem, cell, out, view])
    assert proc.returncode == 1, proc.stdout + proc.stderr
    res = json.loads(out.read_text())
    assert not res["pass"] and not res["port_order_ok"], res["verdict"]
    lines = [r for r in res["reasons"] if r.startswith(f"port order: {target}:")]
    assert lines, res["reasons"]
    assert all(w in lines[0] for w in words), (words, lines[0])


def test_read_ports_names_the_file(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(FlowError, match=r"x\.spice: no `\.subckt lna_fb` line"):
        lvs.read_ports(net, "lna_fb")
    net.write_text(".SUBCKT lna_fb IN OUT\n+ VDD VSS\n.ends\n")
    assert lvs.read_ports(net, "lna_fb") == ["IN", "OUT", "VDD", "VSS"]
