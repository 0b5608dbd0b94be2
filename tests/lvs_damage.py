"""Damages that LVS alone must catch, each made on a COPY in a run folder (tests/test_lvs_alone.py).

The sizes move just past the tolerance the kit's netgen setup gives the device class, read from
$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl (`lvs.netgen_tolerance`): netgen fails a
property when 2|a - b| / (a + b) exceeds it. A move is a whole number of grid steps (the 5 nm
manufacturing grid; for a MOSFET's total W, one step on each of its nf fingers), so it can be drawn.
Each function that makes a damage says so in its first line.
"""
import copy
import math
import re
from pathlib import Path

import gdstk

from zaslimlna.layout import rules
from zaslimlna.layout.__main__ import write as write_layout
from zaslimlna.signoff import lvs, spice_read

NETLIST_GRID = 0.001  # um: the step of a netlist edit where the 5 nm grid has no move inside

def device_class(model: str) -> str | None:
    if "fet_" in model:
        return "mos"
    if "res_high_po" in model:
        return "res"
    if "cap_mim" in model:
        return "mim"
    return None


def _instances(dev: dict) -> int:
    return int(dev.get("nf", 1)) * int(dev.get("units", 1)) * int(dev.get("series", 1))


def pick(params: dict) -> dict:
    """One device of each class, the one the move shows most plainly: the MOSFET with the fewest
    fingers (netgen adds W over parallel fingers, so the whole device moves, all its fingers), the
    res_high_po and MiM that are one instance each, the smallest (the finest step of the grid
    against their size); ties by name. {class: params key}."""
    found = {}
    for key, dev in sorted(params["devices"].items()):
        cls = device_class(dev["model"])
        if cls is None or (cls != "mos" and _instances(dev) != 1):
            continue
        size = {"mos": lambda d: (int(d["nf"]), float(d["w"])),
                "res": lambda d: (float(d["l"]),),
                "mim": lambda d: (float(d["w"]) * float(d["l"]),)}[cls](dev)
        if cls not in found or size < found[cls][0]:
            found[cls] = (size, key)
    missing = {"mos", "res", "mim"} - set(found)
    if missing:
        raise AssertionError(f"{params['cell']}: no single-instance device of class {sorted(missing)}")
    return {cls: key for cls, (_, key) in found.items()}


def steps(value: float, tol: float, step: float) -> dict:
    """Upward moves of `value` by whole `step`s: `past`, the smallest whose netgen delta exceeds
    `tol`, and `inside`, the largest that does not (None when one step is already past)."""
    k = 1
    while lvs.netgen_delta(value, value + k * step) <= tol:
        k += 1
    past = round(value + k * step, 6)
    inside = round(value + (k - 1) * step, 6) if k > 1 else None
    return {"past": past, "inside": inside, "step": step,
            "delta_past": lvs.netgen_delta(value, past),
            "delta_inside": lvs.netgen_delta(value, inside) if inside is not None else None}


def moves(params: dict, setup: Path) -> dict:
    """Per case (mos_w, mos_l, res_l, mim_w): the device, its model, the property, the schematic's
    value (a MOSFET's total W), the tolerance with its setup-file line, and the moves: `layout` on
    the drawing grid (per finger for W: the total moves nf x 5 nm), `netlist` the inside twin
    drawn as a netlist edit (the netlist's 1 nm step) where the grid has none inside."""
    chosen = pick(params)
    out = {}
    for case, cls, prop in (("mos_w", "mos", "w"), ("mos_l", "mos", "l"),
                            ("res_l", "res", "l"), ("mim_w", "mim", "w")):
        key = chosen[cls]
        dev = params["devices"][key]
        tol = lvs.netgen_tolerance(setup, dev["model"], prop)
        nf = int(dev.get("nf", 1)) if (cls, prop) == ("mos", "w") else 1
        value = float(dev[prop])
        grid = steps(value, tol["tolerance"], nf * rules.GRID)
        twin = steps(value, tol["tolerance"], NETLIST_GRID) if grid["inside"] is None else None
        out[case] = {"key": key, "model": dev["model"], "prop": prop, "value": value, "nf": nf,
                     "tol": tol, "grid": grid, "inside_twin": twin}
    return out


# ---------------------------------------------------------------- layout damages
def layout_with_sizes(cell: str, params: dict, edits: dict, gds: Path) -> Path:
    """Deliberate test fault: the cell's layout drawn by its generator with device sizes moved
    (`edits`: {key: {prop: new total value}}), so the drawing no longer matches the schematic."""
    p = copy.deepcopy(params)
    for key, props in edits.items():
        for prop, value in props.items():
            if prop not in p["devices"][key]:
                raise AssertionError(f"{cell}: device {key} has no `{prop}` to move")
            p["devices"][key][prop] = value
    write_layout(cell, Path(gds), p)
    return Path(gds)


def swap_pin_labels(gds_in: Path, gds_out: Path, cell: str, a: str, b: str) -> dict:
    """Deliberate test fault: the texts of pin labels `a` and `b` swapped in a GDS copy, so each
    pin names the other's net (the shapes stay, DRC is unchanged)."""
    lib = gdstk.read_gds(str(gds_in))
    top = {c.name: c for c in lib.cells}.get(cell)
    if top is None:
        raise AssertionError(f"{gds_in}: no cell {cell}")
    swapped = {a: 0, b: 0}
    for label in top.labels:
        if label.text in swapped:
            swapped[label.text] += 1
            label.text = b if label.text == a else a
    if not all(swapped.values()):
        raise AssertionError(f"{gds_in}: labels found {swapped}, need both {a} and {b}")
    lib.write_gds(str(gds_out))
    return {"swapped": (a, b), "labels": swapped}


# ---------------------------------------------------------------- netlist damages
def extracted_lines(lvs_net: Path, schem: Path, cell: str, key: str) -> list[str]:
    """The extracted instances (X names) of schematic device X<KEY>: same model and the same
    nodes (as a multiset; a MOSFET's gate in place too)."""
    name = f"X{key.upper()}"
    want = [d for d in spice_read.read(schem, cell).devices if d.name.upper() == name]
    if len(want) != 1:
        raise AssertionError(f"{schem}: {len(want)} instances {name}, need one")
    want = want[0]
    found = []
    for d in spice_read.read(lvs_net, cell).devices:
        if d.model != want.model or sorted(d.nodes) != sorted(want.nodes):
            continue
        if device_class(d.model) == "mos" and d.nodes[1] != want.nodes[1]:
            continue
        found.append(d.name)
    if not found:
        raise AssertionError(f"{lvs_net}: no extracted instance of {name} ({want.model} {want.nodes})")
    return found


def set_property(src: Path, dst: Path, names: list[str], prop: str, value: float) -> list[str]:
    """Deliberate test fault: `prop` of the extracted instances `names` set to `value` in a copy of
    an LVS netlist (one line per instance changed), a size the schematic does not have."""
    lines = Path(src).read_text().splitlines(keepends=True)
    done = []
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0] in names:
            new = re.sub(rf"(?<=\s){re.escape(prop)}=\S+", f"{prop}={value:.6g}", line, count=1)
            if new == line:
                raise AssertionError(f"{src}: `{line.strip()}` has no {prop}=")
            lines[i] = new
            done.append(words[0])
    if sorted(done) != sorted(names):
        raise AssertionError(f"{src}: changed {done}, asked for {names}")
    Path(dst).write_text("".join(lines))
    return done


def swap_ports(src: Path, dst: Path, cell: str, a: str, b: str) -> str:
    """Deliberate test fault: ports `a` and `b` swapped in the `.subckt CELL` line of a netlist
    copy (netgen pairs pins by name, so only the port order is wrong)."""
    lines = Path(src).read_text().splitlines(keepends=True)
    hits = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
    if len(hits) != 1:
        raise AssertionError(f"{src}: {len(hits)} `.subckt {cell}` lines")
    words = lines[hits[0]].split()
    ia, ib = words.index(a), words.index(b)
    words[ia], words[ib] = words[ib], words[ia]
    lines[hits[0]] = " ".join(words) + "\n"
    Path(dst).write_text("".join(lines))
    return lines[hits[0]].strip()


def property_values(lines: list[str], prop: str) -> list[tuple[float, float]]:
    """(circuit1, circuit2) of netgen's `prop circuit1: A circuit2: B (delta=...)` lines."""
    out = []
    for line in lines:
        m = re.match(rf"^{re.escape(prop)} circuit1: (\S+) circuit2: (\S+)", line)
        if m:
            out.append((float(m.group(1)), float(m.group(2))))
    return out


def close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9)
