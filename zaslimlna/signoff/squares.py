"""Supply-path DC resistance from layout geometry: `python3 -m zaslimlna.signoff.squares GDS CELL OUT.json`.

A second route, independent of Magic's RC extraction: squares counted on the drawn shapes times
the sheet resistances of the kit's Magic tech file (`magic_tech.py`), solved as a 2.5-D
finite-volume network.

Conductors: li, met1..met5 and the device type's source/drain diffusion (diff minus poly: the
channel is not a conductor; nfet = diff in nsdm outside nwell, pfet = diff in psdm inside nwell).
Left out on purpose: the tap diffusion and the substrate/well (the p+/n+ tap rings run in parallel
with the met1 ring at ~1000x its sheet resistance: 197 and 120 ohm/sq against 0.125), poly, and
the MiM top plate capm (a via3 that lands on capm is not a met3-met4 connection).
Layers: a layer the count reads and does not find is an error naming it and the GDS, never an
empty region (`_layers`): the diffusion, poly, the device's implant and li, licon, mcon, met1
always; the stack above met1 as far as it is drawn, with no gap; nwell for a pfet; capm where
via3s are drawn. Only an nfet's nwell may be absent (it takes no nfet diffusion away).
Cuts: licon on the source/drain diffusion (per-cut licon_ndiff / licon_pdiff), mcon, via, via2,
via3, via4; each drawn cut polygon is one cut (the generators draw only standard-size cuts).

Cells: each layer's merged region is split into rectangles, each rectangle into near-square cells
of side = its smaller dimension, capped at CELL_MAX (1 um) and floored at CELL_MIN (0.1 um).
Why: every narrow conductor that carries the current (0.26 um strips, the 0.41 um rings, 1-2 um
risers) is then resolved at its own width, where the two-point flux between equal cells along a
strip is exact; the cap keeps a MiM plate that hangs on the net (no DC current) at one cell per
um^2; the floor stops a 15 nm sliver of abutting shapes from turning into hundreds of cells.
On lna_fb a 0.5 um or 2 um cap moves the result by < 0.2 %.
Neighbours on a layer: Rs*(d_a/2)/s + Rs*(d_b/2)/s over a shared edge of length s. A cut is a
node joined to the cells it overlaps below and above (half its resistance each side, shared by
overlap area).

Electrodes: (a) every edge where a source/drain cell of the device type meets its gate
(diff & poly), through the half-cell diffusion resistance, to one node; only the diffusion that
is connected to the pin's net survives the connected-component step, so drains fall out.
(b) all cells of the pin's layer inside the pin rectangle, shorted. `metal_ohm` is the same
solve with the diffusion, its gate edges and the licon cuts shorted (the metal part alone);
`ohm_by_layer` splits `ohm` by what dissipates it at 1 A (it sums to `ohm`).

The CLI writes, for every RC-corner style of spec/lna.yaml (nom = the `()` variant),
{"styles": {style: {"VSS": nfet sources -> VSS, "VDD": pfet sources -> VDD}}}, each with ohms,
cell and cut counts and the tech values used.
"""
import time
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from ..errors import FlowError
from ..layout import layers
from . import magic_tech
from .common import cli, need_cell, need_file, need_layer, optional_layer, write_json

CELL_MAX = 1.0  # um, largest cell side
CELL_MIN = 0.1  # um, smallest cell length along a sliver
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = (  # cut, layer below, layer above, our contact-resistance name
    ("licon", "sd", "li", None),  # licon_ndiff / licon_pdiff, set per device
    ("mcon", "li", "met1", "mcon"),
    ("via", "met1", "met2", "via"),
    ("via2", "met2", "met3", "via2"),
    ("via3", "met3", "met4", "via3"),
    ("via4", "met4", "met5", "via4"),
)
DEVICES = {"nfet": ("ndiff", "nsdm"), "pfet": ("pdiff", "psdm")}
PATHS = {"VSS": "nfet", "VDD": "pfet"}  # the LNA's supply pins and the device fed from each


def agrees(a: float, b: float, tol: float = 0.30) -> bool:
    """True when a is within tol of b, relative to b (b is the reference figure)."""
    return abs(a - b) <= tol * abs(b)


# The metal stack from li up, each conductor with the cut above it: the layers a layout holds must
# be a run of it from li with no gap, ending on a conductor. A missing layer between two present
# ones (a via2 with met2 and met3 drawn, a met3 under via3s) or a cut with nothing drawn above it
# is an error naming the layer: counted as absent, it would leave a path out of the figure.
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
# The supply path cannot start without these (the source diffusion, its contacts, the first metal).
BASE = ("diff", "poly", "li", "licon", "mcon", "met1")


def _layers(layout: kdb.Layout, cell: kdb.Cell, device: str, what: str) -> dict[str, kdb.Region]:
    """Each layer the count reads, held to the rules above; FlowError naming the layer and GDS."""
    sdm = DEVICES[device][1]
    reg = {n: need_layer(layout, cell, n, what, f"the {device} supply path needs it")
           for n in (*BASE, sdm)}
    present = {n: optional_layer(layout, cell, n) for n in STACK if n not in reg}
    reg.update(present)
    have = [not reg[n].is_empty() for n in STACK]
    top = max(i for i, h in enumerate(have) if h)
    gap = [n for n, h in zip(STACK[:top], have) if not h]
    if gap or STACK[top] in (c for c, *_ in CUTS):
        missing = gap[0] if gap else STACK[top + 1]
        lay, dt = layers.gds(missing)
        raise FlowError(f"{what}: no {missing} ({lay}/{dt}) shapes, but {STACK[top]} is drawn: "
                        f"the metal stack has a gap")
    # nwell: a pfet's diffusion lies in it; an nfet's is the diffusion outside it, and without an
    # nwell no diffusion of an nsdm-typed source is taken away (n+ in nwell is tap, not diff)
    reg["nwell"] = (need_layer(layout, cell, "nwell", what, "a pfet lies in it")
                    if device == "pfet" else optional_layer(layout, cell, "nwell"))
    # capm: a via3 on it is a MiM top-plate contact, not a met3-met4 joint; it cannot be told
    # apart without capm, so a layout with via3 and no capm is refused
    reg["capm"] = (need_layer(layout, cell, "capm", what, "via3s are drawn and a via3 on a MiM "
                              "top plate is no met3-met4 joint")
                   if not reg["via3"].is_empty() else optional_layer(layout, cell, "capm"))
    return reg


def _rectangles(region: kdb.Region, what: str) -> list[kdb.Box]:
    out = []
    for poly in region.decompose_convex_to_region(kdb.Polygon.PO_any).each():
        if not poly.is_box():
            raise FlowError(f"{what}: non-Manhattan shape at {poly.bbox()}; squares counts rectangles only")
        out.append(poly.bbox())
    return out


def _split(box: kdb.Box, dbu: float) -> list[tuple[int, int, int, int]]:
    """Near-square cells of one rectangle (the cell rule in the module docstring)."""
    w, h = box.width(), box.height()
    short, long_ = min(w, h), max(w, h)
    side = min(max(short, CELL_MIN / dbu), CELL_MAX / dbu)
    n_short = max(1, int(np.ceil(short / (CELL_MAX / dbu) - 1e-9)))
    n_long = max(1, int(round(long_ / side)))
    nx, ny = (n_long, n_short) if w >= h else (n_short, n_long)
    xs = np.round(np.linspace(box.left, box.right, nx + 1)).astype(np.int64)
    ys = np.round(np.linspace(box.bottom, box.top, ny + 1)).astype(np.int64)
    return [(int(xs[i]), int(ys[j]), int(xs[i + 1]), int(ys[j + 1])) for i in range(nx) for j in range(ny)]


def _touching(a: np.ndarray, b: np.ndarray):
    """Pairs (i, j, s, axis) where box a[i]'s right (axis 0) or top (axis 1) edge lies on box
    b[j]'s left or bottom edge over a length s > 0. Boxes within a and within b must not overlap."""
    out = []
    for axis in (0, 1):
        hi, lo = (2, 0) if axis == 0 else (3, 1)  # coordinate across the edge
        p0, p1 = (1, 3) if axis == 0 else (0, 2)  # coordinates along the edge
        groups = defaultdict(list)
        for j in range(len(b)):
            groups[b[j, lo]].append(j)
        index = {}
        for key, js in groups.items():
            js = np.array(sorted(js, key=lambda k: b[k, p0]))
            index[key] = (js, b[js, p0], b[js, p1])
        for i in range(len(a)):
            hit = index.get(a[i, hi])
            if hit is None:
                continue
            js, starts, ends = hit
            first = np.searchsorted(ends, a[i, p0], side="right")
            last = np.searchsorted(starts, a[i, p1], side="left")
            for k in range(first, last):
                s = min(a[i, p1], ends[k]) - max(a[i, p0], starts[k])
                if s > 0:
                    out.append((i, int(js[k]), int(s), axis))
    return out


class _Grid:
    """Bucket hash of cell boxes for 'which cells does this cut overlap'."""

    def __init__(self, boxes: np.ndarray, ids: np.ndarray, bucket: int):
        self.boxes, self.bucket = boxes, bucket
        self.table = defaultdict(list)
        for k in ids:
            x0, y0, x1, y1 = boxes[k]
            for bx in range(x0 // bucket, (x1 - 1) // bucket + 1):
                for by in range(y0 // bucket, (y1 - 1) // bucket + 1):
                    self.table[(bx, by)].append(int(k))

    def overlaps(self, box) -> list[tuple[int, int]]:
        """(cell, overlap area) for the cells a box overlaps."""
        x0, y0, x1, y1 = box
        seen, out = set(), []
        for bx in range(x0 // self.bucket, (x1 - 1) // self.bucket + 1):
            for by in range(y0 // self.bucket, (y1 - 1) // self.bucket + 1):
                for k in self.table.get((bx, by), ()):
                    if k in seen:
                        continue
                    seen.add(k)
                    c = self.boxes[k]
                    dx = min(x1, c[2]) - max(x0, c[0])
                    dy = min(y1, c[3]) - max(y0, c[1])
                    if dx > 0 and dy > 0:
                        out.append((k, int(dx * dy)))
        return out


def find_pin(layout: kdb.Layout, cell: kdb.Cell, pin: str, what: str) -> tuple[str, kdb.Box]:
    """(routing layer, pin rectangle) of a text label `pin` on a `.pin`/`.label` datatype
    that sits on a pin shape of the same layer."""
    for name in layers.ROUTING:
        shapes = optional_layer(layout, cell, f"{name}.pin")  # pins sit on some layers only
        for purpose in ("pin", "label"):
            index = layout.find_layer(*layers.gds(f"{name}.{purpose}"))
            if index is None:
                continue
            for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
                if text.string != pin:
                    continue
                where = kdb.Box(text.position(), text.position()).enlarged(1, 1)
                hits = [p.bbox() for p in shapes.each() if p.bbox().overlaps(where)]
                if hits:
                    return name, hits[0]
    raise FlowError(f"{what}: no pin `{pin}` (a text label on a routing layer's .pin/.label "
                    f"datatype over a .pin shape)")


class _Network:
    """Resistor network as edge lists: nodes are cells, then cuts, then the source electrode."""

    KINDS = ("layer", "licon", "cut", "gate")

    def __init__(self):
        self.ei, self.ej, self.eg, self.ek, self.el = [], [], [], [], []

    def add(self, i, j, conductance, kind, label):
        self.ei.append(int(i)); self.ej.append(int(j)); self.eg.append(float(conductance))
        self.ek.append(self.KINDS.index(kind)); self.el.append(label)

    def arrays(self):
        return (np.array(self.ei, dtype=np.int64), np.array(self.ej, dtype=np.int64),
                np.array(self.eg), np.array(self.ek, dtype=np.int64), np.array(self.el, dtype=object))


def supply_resistance(gds, cell: str, pin: str, device: str, variant: str = "") -> dict:
    """DC resistance from all `device` sources on the pin's net (shorted) to the pin, in ohm."""
    if device not in DEVICES:
        raise FlowError(f"squares: device `{device}` is not one of {', '.join(DEVICES)}")
    gds = need_cell(need_file(Path(gds), "GDS file"), cell)
    what = f"{gds}:{cell}"
    t0 = time.monotonic()
    sheet = magic_tech.sheet_resistances(variant)
    contact = magic_tech.contact_resistances(variant)
    diff_name, sdm = DEVICES[device]
    contact_of = {c: (r or f"licon_{diff_name}") for c, _, _, r in CUTS}

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    reg = _layers(layout, top, device, what)
    typed = reg["diff"] & reg[sdm]
    typed = typed & reg["nwell"] if device == "pfet" else typed - reg["nwell"]
    conductors = {"sd": typed - reg["poly"], **{m: reg[m] for m in METALS}}
    names = list(conductors)
    pin_layer, pin_box = find_pin(layout, top, pin, what)
    boxes, layer_of, pin_cells = _cells(conductors, pin_layer, pin_box, layout.dbu, what)
    if not pin_cells:
        raise FlowError(f"{what}: pin `{pin}` rectangle {pin_box} holds no {pin_layer}")
    rs = np.array([sheet[diff_name if n == "sd" else n] for n in names])

    net = _Network()
    for li, name in enumerate(names):
        ids = np.nonzero(layer_of == li)[0]
        sub = boxes[ids]
        for i, j, s, axis in _touching(sub, sub):
            da = sub[i, 2 + axis] - sub[i, axis]
            db = sub[j, 2 + axis] - sub[j, axis]
            net.add(ids[i], ids[j], s / (rs[li] * (da + db) / 2), "layer", name)
    cut_names = _cut_edges(net, reg, boxes, layer_of, names, contact, contact_of, layout.dbu)
    electrode = len(boxes) + len(cut_names)
    sd_ids = np.nonzero(layer_of == names.index("sd"))[0]
    gates = _rectangles(typed & reg["poly"], f"{what} gate")
    gate_boxes = np.array([(b.left, b.bottom, b.right, b.top) for b in gates], dtype=np.int64).reshape(-1, 4)
    sd = boxes[sd_ids]
    for i, _, s, axis in _touching(sd, gate_boxes) + _touching_rev(gate_boxes, sd):
        d = sd[i, 2 + axis] - sd[i, axis]  # half-cell of diffusion from the gate edge in
        net.add(sd_ids[i], electrode, s / (rs[names.index("sd")] * d / 2), "gate", "sd")
    n_nodes = electrode + 1
    ei, ej, eg, ek, el = net.arrays()

    # Keep the pin's connected component (without the electrode, so drains cannot join it).
    gate = _Network.KINDS.index("gate")
    conn = ek != gate
    _, comp = connected_components(coo_matrix((np.ones(conn.sum()), (ei[conn], ej[conn])),
                                              shape=(n_nodes, n_nodes)), directed=False)
    keep = np.isin(comp, np.unique(comp[pin_cells]))
    keep[electrode] = True
    live = keep[ei] & keep[ej]
    ei, ej, eg, ek, el = ei[live], ej[live], eg[live], ek[live], el[live]
    if not (ek == gate).any():
        raise FlowError(f"{what}: no {device} source diffusion is connected to pin `{pin}`")

    full, volts = _solve(n_nodes, ei, ej, eg, ek, pin_cells, electrode, shorts=())
    sd_edge = (ek == _Network.KINDS.index("layer")) & (el == "sd")
    metal, _ = _solve(n_nodes, ei, ej, eg, ek, pin_cells, electrode,
                      shorts=(_Network.KINDS.index("licon"), gate), extra_shorts=sd_edge)
    # At 1 A the power in the edges sums to the resistance (Tellegen): ohms by what carries it.
    power = eg * (volts[ei] - volts[ej]) ** 2
    by_layer = {_out(k): round(float(power[el == k].sum()), 4) for k in dict.fromkeys(el)}
    # Source strips: pieces of diffusion (joined by diffusion alone) that feed the electrode.
    _, piece = connected_components(coo_matrix((np.ones(sd_edge.sum()), (ei[sd_edge], ej[sd_edge])),
                                               shape=(n_nodes, n_nodes)), directed=False)
    kept_cells = keep[:len(boxes)]
    kept_cuts = keep[len(boxes):electrode]
    return {
        "pin": pin, "pin_layer": pin_layer, "device": device, "variant": variant or "nominal",
        "ohm": round(full, 4), "metal_ohm": round(metal, 4), "ohm_by_layer": by_layer,
        "cells": {_out(n): int((kept_cells & (layer_of == li)).sum()) for li, n in enumerate(names)},
        "cells_total": int(kept_cells.sum()),
        "cuts": {c: int(sum(1 for k, name in enumerate(cut_names) if name == c and kept_cuts[k]))
                 for c, *_ in CUTS},
        "gate_edges": int((ek == gate).sum()),
        "source_strips": len({int(piece[k]) for k in ei[ek == gate]}),
        "sheet_ohm_per_sq": {_out(n): float(rs[li]) for li, n in enumerate(names)},
        "contact_ohm_per_cut": {contact_of[c]: contact[contact_of[c]] for c, *_ in CUTS},
        "cell_um": {"max": CELL_MAX, "min": CELL_MIN},
        "seconds": round(time.monotonic() - t0, 2),
    }


def _out(name: str) -> str:
    return "diffusion" if name == "sd" else str(name)


def _cells(conductors: dict, pin_layer: str, pin_box: kdb.Box, dbu: float, what: str):
    """(boxes, layer index per box, pin cell ids); the pin layer is cut on the pin rectangle so
    that the pin cells are whole cells."""
    boxes, layer_of, pin_cells = [], [], []
    for li, (name, region) in enumerate(conductors.items()):
        parts = [(region, False)]
        if name == pin_layer:
            parts = [(region & kdb.Region(pin_box), True), (region - kdb.Region(pin_box), False)]
        for part, is_pin in parts:
            for box in _rectangles(part, f"{what} {name}"):
                for c in _split(box, dbu):
                    if is_pin:
                        pin_cells.append(len(boxes))
                    boxes.append(c)
                    layer_of.append(li)
    return (np.array(boxes, dtype=np.int64).reshape(-1, 4), np.array(layer_of, dtype=np.int64), pin_cells)


def _cut_edges(net, reg, boxes, layer_of, names, contact, contact_of, dbu) -> list[str]:
    """One node per cut (numbered after the cells), joined by half its resistance to the cells
    it overlaps below and above (shared by overlap area). Returns the cut name per cut node."""
    grids = {li: _Grid(boxes, np.nonzero(layer_of == li)[0], int(2.0 / dbu)) for li in range(len(names))}
    on_capm = reg["via3"].interacting(reg["capm"])
    cut_names = []
    for cut, below, above, _ in CUTS:
        r_cut = contact[contact_of[cut]]
        shapes = reg[cut] - on_capm if cut == "via3" else reg[cut]
        lo_grid, hi_grid = grids[names.index(below)], grids[names.index(above)]
        for poly in shapes.each():
            b = poly.bbox()
            box = (b.left, b.bottom, b.right, b.top)
            lo, hi = lo_grid.overlaps(box), hi_grid.overlaps(box)
            if not lo or not hi:
                continue  # lands on nothing we model (tap, poly, capm): not a connection
            node = len(boxes) + len(cut_names)
            for side in (lo, hi):
                total = sum(a for _, a in side)
                for k, a in side:
                    net.add(k, node, (a / total) * 2.0 / r_cut, "licon" if cut == "licon" else "cut", cut)
            cut_names.append(cut)
    return cut_names


def _touching_rev(gate_boxes: np.ndarray, sd: np.ndarray):
    """Gate-left-of/below-source pairs, returned as (source cell, gate, s, axis)."""
    return [(j, i, s, axis) for i, j, s, axis in _touching(gate_boxes, sd)]


def _solve(n, ei, ej, eg, ek, pin_cells, electrode, shorts, extra_shorts=None):
    """(resistance, node voltages at 1 A) between the electrode and the shorted pin cells.
    Edges of the kinds in `shorts`, and those marked in extra_shorts, become ideal shorts."""
    is_short = np.isin(ek, shorts)
    if extra_shorts is not None:
        is_short |= extra_shorts
    pins = np.asarray(pin_cells)
    si = np.concatenate([ei[is_short], pins[:-1]])
    sj = np.concatenate([ej[is_short], pins[1:]])
    _, group = connected_components(coo_matrix((np.ones(len(si)), (si, sj)), shape=(n, n)), directed=False)
    ground, source = group[pins[0]], group[electrode]
    if ground == source:
        raise FlowError("squares: the source electrode is shorted to the pin")
    a, b, g = group[ei[~is_short]], group[ej[~is_short]], eg[~is_short]
    used = np.unique(np.concatenate([a, b, [source]]))
    used = used[used != ground]
    pos = -np.ones(group.max() + 1, dtype=np.int64)
    pos[used] = np.arange(len(used))
    pa, pb = pos[a], pos[b]
    rows, cols, vals = [], [], []
    for p, q in ((pa, pb), (pb, pa)):  # Laplacian with the ground row and column struck out
        ok = p >= 0
        rows.append(p[ok]); cols.append(p[ok]); vals.append(g[ok])
        both = ok & (q >= 0)
        rows.append(p[both]); cols.append(q[both]); vals.append(-g[both])
    m = len(used)
    lap = coo_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))),
                     shape=(m, m)).tocsc()
    rhs = np.zeros(m)
    rhs[pos[source]] = 1.0
    v = spsolve(lap, rhs)
    volts = np.where(pos[group] >= 0, v[np.maximum(pos[group], 0)], 0.0)  # per original node
    return float(v[pos[source]]), volts


def lna_paths(gds, cell: str, variant: str = "") -> dict:
    return {pin: supply_resistance(gds, cell, pin, device, variant) for pin, device in PATHS.items()}


def main(gds, cell, out_json):
    """Both supply paths in every RC-corner style that spec/lna.yaml pairs with a model section."""
    from .. import spec as speclib
    t0 = time.monotonic()
    result = {"gds": str(Path(gds).resolve()), "cell": cell, "styles": {}}
    for style in speclib.rc_styles(speclib.load()):
        paths = lna_paths(gds, cell, magic_tech.variant(style))
        result["styles"][style] = paths
        for pin, r in paths.items():
            print(f"squares {cell} [{style}]: {r['device']} sources -> {pin}: "
                  f"{r['ohm']:.3g} ohm (metal only {r['metal_ohm']:.3g}), "
                  f"{r['cells_total']} cells, {r['gate_edges']} gate edges, {r['seconds']} s")
    result["seconds"] = round(time.monotonic() - t0, 2)
    write_json(Path(out_json), result)
    return True


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.squares GDS CELL OUT.json", 3)
