"""Gate-path DC resistance from layout geometry: the second route for gate_res.py, independent of Magic.

The same 2.5-D finite-volume count as squares.py (its cell rule, edge and cut machinery), on
the gate's conductors: poly (the poly over the channel included; res_high_po bodies, poly under
rpm, left out: a resistor is a device, not wiring), li, met1..met4, and the cuts licon on poly
(the tech file's per-cut `pc` resistance), mcon, via, via2, via3 (not a via3 landing on capm:
that is the MiM's top-plate contact, inside the electrode).

Net: the conductor under a text label `net` (a `.label`/`.pin` datatype of li..met4), with
everything joined to it through conductors and cuts. Electrode: the met4 over capm on that net,
the top plate of its MiM, shorted and ideal (no half-cell in series). Source: the channel poly of
`device` (poly over that device type's diffusion) on the net, each cell fed in proportion to its
area, 1 A in all. The figure is the area-weighted mean voltage of the channel cells, the
noise-equivalent series resistance of distributed fingers: one finger contacted at one end reads
1/3 of its squares, at both ends 1/12, N equal fingers in parallel 1/N of that, as Rs*W/(3 L N).
`ohm_by_layer` splits it by where it dissipates at 1 A (it sums to `ohm`); `poly over the
channel` is the in-channel part.
"""
import time
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from ..errors import FlowError
from ..layout import layers
from . import magic_tech
from .common import need_cell, need_file, need_layer, optional_layer
from .squares import CELL_MAX, CELL_MIN, DEVICES, _Grid, _rectangles, _split, _touching

METALS = ("li", "met1", "met2", "met3", "met4")
CONDUCTORS = ("poly", *METALS)
CUTS = (  # cut, layer below, layer above, contact-resistance name
    ("licon", "poly", "li", "licon_poly"),
    ("mcon", "li", "met1", "mcon"),
    ("via", "met1", "met2", "via"),
    ("via2", "met2", "met3", "via2"),
    ("via3", "met3", "met4", "via3"),
)
CHANNEL = "poly over the channel"
# the Magic types of the poly lines (magic_tech.py reads the metals and the other cuts)
POLY_SHEET = {"poly": "allpolynonres"}
POLY_CONTACT = {"licon_poly": "pc"}


def tech_values(variant: str = "") -> tuple[dict, dict]:
    """(ohm per square, ohm per cut) of the gate path's layers and cuts in one corner."""
    sheet = {**magic_tech.sheet_resistances(variant),
             **magic_tech._pick(variant, "resist", POLY_SHEET)}
    contact = {**magic_tech.contact_resistances(variant),
               **magic_tech._pick(variant, "contact", POLY_CONTACT)}
    return ({k: sheet[k] for k in CONDUCTORS}, {r: contact[r] for *_, r in CUTS})


def _need(layout: kdb.Layout, top: kdb.Cell, name: str, what: str) -> kdb.Region:
    """A layer the path cannot be counted without: absent or empty is an error, never a zero."""
    return need_layer(layout, top, name, what, "the gate path needs it")


def _label_point(layout: kdb.Layout, top: kdb.Cell, net: str, what: str) -> tuple[str, kdb.Point]:
    for name in METALS:
        for purpose in ("label", "pin"):
            index = layout.find_layer(*layers.gds(f"{name}.{purpose}"))
            if index is None:
                continue
            for text in kdb.Texts(top.begin_shapes_rec(index)).each():
                if text.string == net:
                    return name, text.position()
    raise FlowError(f"{what}: no text label `{net}` on {', '.join(METALS)} (.label/.pin datatypes)")


class Geometry:
    """Cells, edges and cuts of the gate path of one net; the sheet and contact values are
    applied per corner by `solve`, so one geometry serves every style."""

    def __init__(self, gds, cell: str, net: str, device: str):
        if device not in DEVICES:
            raise FlowError(f"gate_squares: device `{device}` is not one of {', '.join(DEVICES)}")
        gds = need_cell(need_file(Path(gds), "GDS file"), cell)
        self.what = what = f"{gds}:{cell}"
        self.net, self.device = net, device
        t0 = time.monotonic()
        layout = kdb.Layout()
        layout.read(str(gds))
        top = layout.cell(cell)
        diff_name, sdm = DEVICES[device]
        reg = {n: _need(layout, top, n, what) for n in
               ("diff", sdm, "capm", *CONDUCTORS, *(c for c, *_ in CUTS))}
        typed = reg["diff"] & reg[sdm]
        if device == "pfet":
            typed = typed & _need(layout, top, "nwell", what)
        else:  # no nwell takes no nsdm-typed diffusion away (n+ in nwell is tap, not diff)
            typed = typed - optional_layer(layout, top, "nwell")
        # rpm marks a poly resistor's body, left out of the wiring; a layout without poly
        # resistors has none, one whose body marker (66/13) is drawn must have it
        rpm = (need_layer(layout, top, "rpm", what, "poly resistor bodies (poly_res_marker) are "
                          "drawn and their poly is no wiring")
               if not optional_layer(layout, top, "poly_res_marker").is_empty()
               else optional_layer(layout, top, "rpm"))
        poly = reg["poly"] - rpm
        channel = poly & typed
        plate = reg["met4"] & reg["capm"]
        # pieces per layer: (region, class); classes are the layer name, CHANNEL or "plate"
        pieces = {"poly": [(poly - channel, "poly"), (channel, CHANNEL)],
                  "met4": [(reg["met4"] - reg["capm"], "met4"), (plate, "plate")]}
        boxes, layer_of, cls = [], [], []
        for li, name in enumerate(CONDUCTORS):
            for region, c in pieces.get(name, [(reg[name], name)]):
                for box in _rectangles(region, f"{what} {name}"):
                    for b in _split(box, layout.dbu):
                        boxes.append(b); layer_of.append(li); cls.append(c)
        boxes = np.array(boxes, dtype=np.int64).reshape(-1, 4)
        layer_of, cls = np.array(layer_of), np.array(cls, dtype=object)
        is_plate = cls == "plate"

        # same-layer edges: squares of each half (zero for an electrode cell: it is ideal)
        ei, ej, ha, hb, elayer = [], [], [], [], []
        plate_pairs = []  # joined for the net's extent only: the electrode is shorted anyway
        for li in range(len(CONDUCTORS)):
            ids = np.nonzero(layer_of == li)[0]
            sub = boxes[ids]
            for i, j, s, axis in _touching(sub, sub):
                a, b = ids[i], ids[j]
                if is_plate[a] and is_plate[b]:
                    plate_pairs.append((a, b))
                    continue
                da = 0.0 if is_plate[a] else (sub[i, 2 + axis] - sub[i, axis]) / 2 / s
                db = 0.0 if is_plate[b] else (sub[j, 2 + axis] - sub[j, axis]) / 2 / s
                ei.append(a); ej.append(b); ha.append(da); hb.append(db); elayer.append(li)
        # cuts: one node each, half its resistance to each side, shared by overlap area
        grids = {li: _Grid(boxes, np.nonzero(layer_of == li)[0], int(2.0 / layout.dbu))
                 for li in range(len(CONDUCTORS))}
        on_capm = reg["via3"].interacting(reg["capm"])
        ci, cj, cfrac, cname = [], [], [], []
        n_cut = 0
        for cut, below, above, r_name in CUTS:
            shapes = reg[cut] - on_capm if cut == "via3" else reg[cut]
            lo_grid, hi_grid = grids[CONDUCTORS.index(below)], grids[CONDUCTORS.index(above)]
            for poly_ in shapes.each():
                b = poly_.bbox()
                box = (b.left, b.bottom, b.right, b.top)
                lo, hi = lo_grid.overlaps(box), hi_grid.overlaps(box)
                if not lo or not hi:
                    continue  # lands on nothing of the path (diffusion, tap, capm)
                node = len(boxes) + n_cut
                for side in (lo, hi):
                    total = sum(a for _, a in side)
                    for k, a in side:
                        ci.append(k); cj.append(node); cfrac.append(a / total); cname.append(r_name)
                n_cut += 1
        self.n_nodes = len(boxes) + n_cut
        self.layer_edges = (np.array(ei, dtype=np.int64), np.array(ej, dtype=np.int64),
                            np.array(ha), np.array(hb), np.array(elayer, dtype=np.int64))
        self.cut_edges = (np.array(ci, dtype=np.int64), np.array(cj, dtype=np.int64),
                          np.array(cfrac), np.array(cname, dtype=object))

        # the net: what joins the labelled conductor through conductors and cuts
        lab_layer, point = _label_point(layout, top, net, what)
        li = CONDUCTORS.index(lab_layer)
        at = kdb.Box(point, point).enlarged(1, 1)
        hit = [k for k, _ in grids[li].overlaps((at.left, at.bottom, at.right, at.top))]
        if not hit:
            raise FlowError(f"{what}: label `{net}` sits on no {lab_layer} shape")
        pp = np.array(plate_pairs, dtype=np.int64).reshape(-1, 2)
        si = np.concatenate([self.layer_edges[0], self.cut_edges[0], pp[:, 0]])
        sj = np.concatenate([self.layer_edges[1], self.cut_edges[1], pp[:, 1]])
        n = self.n_nodes
        _, comp = connected_components(coo_matrix((np.ones(len(si)), (si, sj)), shape=(n, n)),
                                       directed=False)
        keep = comp == comp[hit[0]]
        cells = keep[:len(boxes)]
        self.electrode = np.nonzero(cells & is_plate)[0]
        self.channel = np.nonzero(cells & (cls == CHANNEL))[0]
        if not len(self.electrode):
            raise FlowError(f"{what}: net `{net}` reaches no MiM top plate (met4 over capm)")
        if not len(self.channel):
            raise FlowError(f"{what}: net `{net}` reaches no {device} gate (poly over "
                            f"{diff_name} diffusion)")
        area = ((boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1])).astype(float)
        self.inject = area[self.channel] / area[self.channel].sum()
        self.keep, self.cls, self.boxes = keep, cls, boxes
        self.dbu = layout.dbu
        self.channel_um2 = float(area[self.channel].sum() * layout.dbu ** 2)
        self.plate_um2 = float(area[self.electrode].sum() * layout.dbu ** 2)
        self.fingers = _pieces(self.channel, *self.layer_edges[:2])
        self.cells = int(cells.sum())
        self.cuts = {r: len({int(k) for k, name in zip(self.cut_edges[1], self.cut_edges[3])
                             if name == r and keep[k]}) for *_, r in CUTS}
        self.seconds = round(time.monotonic() - t0, 2)

    def solve(self, sheet: dict, contact: dict) -> dict:
        """The mean-voltage resistance (ohm) with these sheet (ohm/sq) and contact (ohm/cut)
        values, and where it dissipates."""
        ei, ej, ha, hb, el = self.layer_edges
        rs = np.array([sheet[n] for n in CONDUCTORS])[el]
        r_layer = rs * (ha + hb)
        ci, cj, cf, cn = self.cut_edges
        r_cut = np.array([contact[n] for n in cn]) / 2.0 / cf if len(cn) else np.zeros(0)
        a = np.concatenate([ei, ci])
        b = np.concatenate([ej, cj])
        g = 1.0 / np.concatenate([r_layer, r_cut])
        live = self.keep[a] & self.keep[b]
        # ground: the electrode cells, one node; the rest numbered in order
        pos = -np.ones(self.n_nodes, dtype=np.int64)
        free = self.keep.copy()
        free[self.electrode] = False
        pos[free] = np.arange(free.sum())
        pa, pb, gl = pos[a[live]], pos[b[live]], g[live]
        rows, cols, vals = [], [], []
        for p, q in ((pa, pb), (pb, pa)):
            ok = p >= 0
            rows.append(p[ok]); cols.append(p[ok]); vals.append(gl[ok])
            both = ok & (q >= 0)
            rows.append(p[both]); cols.append(q[both]); vals.append(-gl[both])
        m = int(free.sum())
        lap = coo_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))),
                         shape=(m, m)).tocsc()
        rhs = np.zeros(m)
        np.add.at(rhs, pos[self.channel], self.inject)
        v = spsolve(lap, rhs)
        volts = np.where(pos >= 0, v[np.maximum(pos, 0)], 0.0)
        ohm = float(self.inject @ volts[self.channel])
        # power at 1 A by what carries it: a layer edge's halves to their cells' classes
        by = {}
        n_layer = len(ei)
        p_all = g * (volts[a] - volts[b]) ** 2
        p_all[~live] = 0.0
        pl = p_all[:n_layer]
        tot = ha + hb
        for half, cell in ((ha, ei), (hb, ej)):
            share = np.divide(half, tot, out=np.zeros_like(half), where=tot > 0)
            for c in np.unique(self.cls[cell]):
                sel = self.cls[cell] == c
                by[str(c)] = by.get(str(c), 0.0) + float((pl[sel] * share[sel]).sum())
        for c in np.unique(cn):
            by[str(c)] = by.get(str(c), 0.0) + float(p_all[n_layer:][cn == c].sum())
        by.pop("plate", None)
        return {"ohm": round(ohm, 4), "ohm_by_layer": {k: round(v, 4) for k, v in sorted(by.items())
                                                       if v > 0}}

    def summary(self) -> dict:
        return {"net": self.net, "device": self.device, "fingers": self.fingers,
                "channel_um2": round(self.channel_um2, 3), "plate_um2": round(self.plate_um2, 1),
                "cells": self.cells, "cuts": self.cuts, "cell_um": {"max": CELL_MAX, "min": CELL_MIN},
                "geometry_seconds": self.seconds}


def _pieces(channel: np.ndarray, ei: np.ndarray, ej: np.ndarray) -> int:
    """Channel strips joined by channel poly alone: the fingers."""
    inside = np.zeros(max(ei.max(initial=0), ej.max(initial=0), channel.max()) + 1, dtype=bool)
    inside[channel] = True
    both = inside[ei] & inside[ej]
    n = len(inside)
    _, comp = connected_components(coo_matrix((np.ones(both.sum()), (ei[both], ej[both])),
                                              shape=(n, n)), directed=False)
    return len(np.unique(comp[channel]))


def gate_resistance(gds, cell: str, net: str, device: str, variant: str = "") -> dict:
    """One net's gate path in one corner."""
    geo = Geometry(gds, cell, net, device)
    sheet, contact = tech_values(variant)
    return {**geo.summary(), **geo.solve(sheet, contact), "variant": variant or "nominal",
            "sheet_ohm_per_sq": sheet, "contact_ohm_per_cut": contact}
