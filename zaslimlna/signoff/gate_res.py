"""Gate-path resistance of the input devices by two routes, held within 30% of each other and
both inside the budget the cell's sizing allots each gate path:
`python3 -m zaslimlna.signoff.gate_res GDS CELL EXTDIR SIZING.json OUT.json`.

Route A (the RC view, Magic's extraction): per RC-corner style, the DC resistance of
EXTDIR/<style>/CELL.rcx.spice's resistor network from the device's gate terminals to its MiM's
top-plate terminal. The fingers are N parallel devices: 1/N A into each gate terminal, the plate
node(s) at 0 V, the figure is the MEAN gate voltage (the noise-equivalent series resistance: a
uniformly tapped end-fed bus reads 1/3 of its end-to-end value). The lumped device hides the poly
over the channel: Magic's extresist puts each gate terminal at the middle of its channel and
hangs it on one resistor of W/2 squares of poly to each contacted end (rs*W/(2L), 344 ohm on a
5 um nominal finger): one resistor for a finger contacted at one end, a T of two for a finger
contacted at both. The T is exact at the ends (through resistance rs W/L, the injected current
split in half) but puts the terminal rs W/(4L) above the ends' mean, where the distributed line
fed along its width sits rs W/(12 L) above it (one end: rs W/(2L) against rs W/(3L)). So the
lump, the parallel of the terminal's resistors in the unreduced CELL.rcx_full.spice (held to
rs*W/(2L) / ends within 10%), is taken out to the extent of its channel part, rs*W/(2L) / ends
(what it holds beyond that is the poly from the diffusion edge to a bar's contacts, real and
kept: 0.115 um a side with mos_two_end's bars), and the distributed in-channel part put in
analytically: rs * (W / L) / 3 for a finger contacted at one end, / 12 at both, over N^2 summed
per finger, i.e. / N for equal fingers; rs is the tech file's poly sheet resistance.
Route B (squares, no Magic): gate_squares.py on the drawn GDS, the channel poly solved with the
rest.
Gate: the larger of A and B within 30% of the smaller, and the larger at most the budget
(SIZING.json `r_gate_budget_ohm`, ohm per device: the NF budget's share for this path), for every
device and style; the JSON says "pass".
"""
import json
import statistics
import time
from collections import Counter
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla
from scipy.sparse.csgraph import connected_components

from ..errors import FlowError
from . import magic_tech, rc_network, spice_read
from .common import cli, write_json
from .gate_squares import Geometry, tech_values

TOL = 0.30
LUMP_TOL = 0.10
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Per laid-out cell, each input device: its model, gate net, the MiM whose top plate (the
# extracted device's first terminal, c0: capm and the met4 on it) is on that net, the device type
# route B feeds, and the ends each finger is contacted at (mos.mos_two_end: a bar at both ends).
GATES = {
    "lna_fb": {
        "MN": {"model": "sky130_fd_pr__nfet_01v8_lvt", "net": "GN", "cap": "CIN", "device": "nfet",
               "ends": 2},
        "MP": {"model": "sky130_fd_pr__pfet_01v8_lvt", "net": "GP", "cap": "CP", "device": "pfet",
               "ends": 2},
    },
}
ENDS_FACTOR = {1: 3.0, 2: 12.0}


def gates_of(cell: str) -> dict:
    if cell not in GATES:
        raise FlowError(f"gate_res: no gate paths are named for cell `{cell}` "
                        f"(zaslimlna/signoff/gate_res.py GATES has {', '.join(GATES)})")
    return GATES[cell]


def mean_resistance(net: spice_read.Netlist, taps: Counter, ground: set[str]) -> float:
    """Mean voltage of the tap nodes with 1/N A into each of the N taps (a node counted as often
    as it is tapped) and the ground nodes at 0 V: the parallel fingers' equivalent resistance."""
    index = {}
    for a, b, _ in net.resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    missing = sorted(n for n in list(taps) + list(ground) if n not in index)
    if missing:
        raise FlowError(f"{net.cell}: nodes {missing[:4]} are on no resistor of the view")
    rows, cols, vals = [], [], []
    for a, b, r in net.resistors:
        if a == b:
            continue
        i, j, g = index[a], index[b], 1.0 / r
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(index)
    lap = sp.csr_matrix((vals, (rows, cols)), shape=(n, n))
    grounded = np.zeros(n, dtype=bool)
    grounded[[index[g] for g in ground]] = True
    total = sum(taps.values())
    inject = np.zeros(n)
    for node, k in taps.items():
        inject[index[node]] += k / total
    # the island of the taps and the ground: elsewhere the Laplacian is singular
    _, label = connected_components(lap, directed=False)
    ground_islands = set(label[grounded])
    stray = sorted(node for node in taps if label[index[node]] not in ground_islands)
    if stray:
        raise FlowError(f"{net.cell}: gate terminals {stray[:4]} have no resistive path to "
                        f"{sorted(ground)}")
    free = np.isin(label, list(ground_islands)) & ~grounded
    v = np.zeros(n)
    v[free] = sla.spsolve(lap[free][:, free].tocsc(), inject[free])
    return float(inject @ v)


def rc_route(styledir: Path, cell: str, gate: dict, poly_ohm_sq: float) -> dict:
    """Route A for one device in one style (module docstring)."""
    styledir = Path(styledir)
    rcx = spice_read.read(styledir / f"{cell}.rcx.spice", cell)
    full = spice_read.read(styledir / f"{cell}.rcx_full.spice", cell)
    out = {}
    for name, net in (("rcx", rcx), ("rcx_full", full)):
        node_net = rc_network.nets_of(net)
        fingers = [d for d in net.devices if d.model == gate["model"]
                   and node_net.get(d.nodes[1]) == gate["net"]]
        plates = [d for d in net.devices if d.model == MIM and node_net.get(d.nodes[0]) == gate["net"]]
        if not fingers:
            raise FlowError(f"{styledir / f'{cell}.{name}.spice'}: no {gate['model']} with its "
                            f"gate on {gate['net']}")
        if not plates:
            raise FlowError(f"{styledir / f'{cell}.{name}.spice'}: no {MIM} with its top plate "
                            f"(first terminal) on {gate['net']}")
        taps = Counter(d.nodes[1] for d in fingers)
        out[name] = {"fingers": fingers, "plates": plates, "taps": taps,
                     "ohm": mean_resistance(net, taps, {d.nodes[0] for d in plates})}
    n = len(out["rcx"]["fingers"])
    if len(out["rcx_full"]["fingers"]) != n:
        raise FlowError(f"{styledir}: {n} {gate['net']} fingers in {cell}.rcx.spice, "
                        f"{len(out['rcx_full']['fingers'])} in {cell}.rcx_full.spice")
    # Magic's gate lump: the one resistor each gate terminal hangs on in the unreduced view
    lumps, expect = [], []
    by_node = {}
    for a, b, r in full.resistors:
        by_node.setdefault(a, []).append(r)
        by_node.setdefault(b, []).append(r)
    ends = gate["ends"]
    for d in out["rcx_full"]["fingers"]:
        rs = by_node.get(d.nodes[1], [])
        if len(rs) != ends or out["rcx_full"]["taps"][d.nodes[1]] != 1:
            raise FlowError(f"{styledir / f'{cell}.rcx_full.spice'}: gate terminal {d.nodes[1]} of "
                            f"{d.name} hangs on {len(rs)} resistors ({ends}, its own to each "
                            f"contacted end, expected)")
        w, l = _size(d, styledir / f"{cell}.rcx_full.spice")
        lumps.append(1.0 / sum(1.0 / r for r in rs))
        expect.append(poly_ohm_sq * w / (2 * l) / ends)
    ratio = statistics.median(a / b for a, b in zip(lumps, expect))
    if abs(ratio - 1) > LUMP_TOL:
        raise FlowError(f"{styledir / f'{cell}.rcx_full.spice'}: the gate terminals' resistors are "
                        f"{ratio:.3f} x rs*W/(2L)/{ends} (median): not the half-finger lump "
                        f"route A takes out")
    lump = sum(lumps) / n ** 2
    removed = sum(expect) / n ** 2          # the channel's share of the lump (module docstring)
    rcx_file = styledir / f"{cell}.rcx.spice"
    in_channel = sum(poly_ohm_sq * (w / l) / ENDS_FACTOR[gate["ends"]]
                     for w, l in (_size(d, rcx_file) for d in out["rcx"]["fingers"])) / n ** 2
    cap = out["rcx"]["plates"]
    network = out["rcx"]["ohm"] - removed
    return {
        "fingers": n, "plate_nodes": sorted({d.nodes[0] for d in cap}),
        "plate_um2": round(sum(w * l for w, l in (_size(d, rcx_file) for d in cap)), 1),
        "as_extracted_ohm": round(out["rcx"]["ohm"], 4),
        "as_extracted_full_ohm": round(out["rcx_full"]["ohm"], 4),
        "magic_gate_lump_ohm": round(lump, 4), "magic_lump_vs_half_finger": round(ratio, 4),
        "removed_lump_ohm": round(removed, 4),
        "network_ohm": round(network, 4), "in_channel_ohm": round(in_channel, 4),
        "ohm": round(network + in_channel, 4), "poly_ohm_per_sq": poly_ohm_sq,
        "ends": gate["ends"],
    }


def _size(device, where) -> tuple[float, float]:
    try:
        return spice_read.value(device.params["w"]), spice_read.value(device.params["l"])
    except KeyError as exc:
        raise FlowError(f"{where}: {device.name} has no {exc.args[0]}= parameter") from None
    except ValueError as exc:
        raise FlowError(f"{where}: {device.name}: {exc}") from None


def compare(a: float, b: float, tol: float = TOL) -> dict:
    """Route A against route B: the difference relative to B, and the verdict. Neither route is
    the reference, so the larger must be within tol of the smaller, from either side."""
    if not (a > 0 and b > 0):
        raise FlowError(f"gate_res: a resistance that is not positive (A {a}, B {b}) is no figure")
    return {"diff": round((a - b) / b, 4), "pass": bool(max(a, b) <= (1 + tol) * min(a, b))}


def budgets_of(sizing: Path, cell: str) -> dict:
    """{device: ohm} from the sizing record; a missing or garbled record, or a device without a
    positive budget, is an error naming the file."""
    sizing = Path(sizing)
    try:
        rec = json.loads(sizing.read_text())
    except (OSError, ValueError) as exc:
        raise FlowError(f"{sizing}: cannot read the sizing record ({exc})") from None
    got = rec.get("r_gate_budget_ohm") if isinstance(rec, dict) else None
    if not isinstance(got, dict):
        raise FlowError(f"{sizing}: no `r_gate_budget_ohm` (ohm per gate path of {cell})")
    out = {}
    for dev in gates_of(cell):
        v = got.get(dev)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not v > 0:
            raise FlowError(f"{sizing}: r_gate_budget_ohm.{dev} is {v!r}, not a positive number of ohm")
        out[dev] = float(v)
    return out


def within_budget(a: float, b: float, budget: float) -> dict:
    """Both routes at most the budget: the larger decides (either route may be the one over)."""
    return {"budget_ohm": budget, "within_budget": bool(max(a, b) <= budget)}


def build(gds, cell: str, extdir: Path, styles: list[str], budgets: dict) -> dict:
    """Both routes per device and style, and the verdict."""
    t0 = time.monotonic()
    result = {"cell": cell, "gds": str(Path(gds).resolve()), "tolerance": TOL, "devices": {}}
    for dev, gate in gates_of(cell).items():
        geo = Geometry(gds, cell, gate["net"], gate["device"])
        rows = {}
        for style in styles:
            variant = magic_tech.variant(style)
            sheet, contact = tech_values(variant)
            a = rc_route(Path(extdir) / style, cell, gate, sheet["poly"])
            b = {**geo.solve(sheet, contact), "sheet_ohm_per_sq": sheet,
                 "contact_ohm_per_cut": contact}
            if abs(a["plate_um2"] - geo.plate_um2) > 0.01 * a["plate_um2"]:
                raise FlowError(f"gate_res {cell} {dev} [{style}]: the routes end on different "
                                f"plates ({a['plate_um2']} um2 in the RC view, "
                                f"{geo.plate_um2:.1f} um2 on the GDS)")
            if a["fingers"] != geo.fingers:
                raise FlowError(f"gate_res {cell} {dev} [{style}]: {a['fingers']} fingers in the "
                                f"RC view, {geo.fingers} on the GDS")
            rows[style] = {"rc_view": a, "squares": b, **compare(a["ohm"], b["ohm"]),
                           **within_budget(a["ohm"], b["ohm"], budgets[dev])}
        result["devices"][dev] = {**gate, "geometry": geo.summary(), "styles": rows}
    rows = [r for d in result["devices"].values() for r in d["styles"].values()]
    result["routes_agree"] = all(r["pass"] for r in rows)
    result["within_budget"] = all(r["within_budget"] for r in rows)
    result["pass"] = result["routes_agree"] and result["within_budget"]
    result["seconds"] = round(time.monotonic() - t0, 2)
    return result


def main(gds, cell, extdir, sizing, out_json):
    from .. import spec as speclib
    r = build(gds, cell, Path(extdir), speclib.rc_styles(speclib.load()), budgets_of(sizing, cell))
    for dev, d in r["devices"].items():
        for style, row in d["styles"].items():
            a, b = row["rc_view"], row["squares"]
            top = sorted(b["ohm_by_layer"].items(), key=lambda kv: -kv[1])[:4]
            print(f"gate_res {cell} {dev} ({d['net']} -> {d['cap']}) [{style}]: RC view "
                  f"{a['ohm']:.2f} ohm (network {a['network_ohm']:.2f} + in-channel "
                  f"{a['in_channel_ohm']:.2f}), squares {b['ohm']:.2f} ohm "
                  f"({', '.join(f'{k} {v:.2f}' for k, v in top)}), {100 * row['diff']:+.1f}% "
                  f"{'ok' if row['pass'] else 'DISAGREE'}; budget {row['budget_ohm']:.2f} ohm "
                  f"{'ok' if row['within_budget'] else 'OVER'}")
    write_json(Path(out_json), r)
    if not r["routes_agree"]:
        print(f"gate_res {cell}: the two routes differ by more than {100 * TOL:.0f}%")
    if not r["within_budget"]:
        print(f"gate_res {cell}: a gate path is over the budget of {sizing}")
    return r["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.gate_res GDS CELL EXTDIR SIZING.json OUT.json", 5)
