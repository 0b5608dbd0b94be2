"""Planted layout faults: real edits to a COPY of a GDS; tests/test_faults.py runs the checks on them.

Each function reads gds_in, edits the flat top cell `cell`, writes gds_out and returns what
must catch it: {"check": ..., "expect": [...rule ids / verdict words...], "edit": ...}.
"""
from pathlib import Path

import gdstk

from .errors import FlowError
from .layout import layers, rules

# Where the moved contact ends relative to the gate edge (0 = touching). The KLayout deck has no
# licon.11 (contact-to-gate spacing): it only flags licon.5 (licon interacting both poly and
# diff), which needs the contact to touch the gate; Magic reports licon.11 for the same edit.
# An overlap (> 0) is worse for Magic: the part over the gate is no contact, and it reports
# licon.1 (contact width) instead of licon.11.
CONTACT_OVER_GATE = 0.0
RES_HEAD_MOAT = (0.1, 0.6)  # met1 removed from this band round the resistor's head (inner, outer)
RING_GAP = 1.0  # um of guard ring removed
RING_LAYERS = ("tap", "psdm", "li", "met1")  # what makes the substrate ring, all cut by default


def _load(gds_in: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(str(gds_in))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise FlowError(f"{gds_in}: no cell `{cell}`")
    top = cells[cell]
    if top.references:
        top.flatten()
    return lib, top


def _save(lib: gdstk.Library, gds_out: Path):
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds_out))


def _on(cell: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    lay, dt = layers.gds(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def _box(poly: gdstk.Polygon):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


def _inside(inner, outer, tol=1e-6) -> bool:
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol
            and inner[2] <= outer[2] + tol and inner[3] <= outer[3] + tol)


def _overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _cut(cell: gdstk.Cell, name: str, box):
    """Remove `box` from every shape on layer `name` (a real gap, not a deleted device)."""
    lay, dt = layers.gds(name)
    cutter = gdstk.rectangle(box[:2], box[2:])
    for poly in _on(cell, name):
        if _overlap(_box(poly), box):
            cell.remove(poly)
            cell.add(*gdstk.boolean(poly, cutter, "not", layer=lay, datatype=dt))


def cut_licon_poly_spacing(gds_in, gds_out, cell: str) -> dict:
    """Slide the NMOS diffusion contact nearest the middle of its row onto the next gate."""
    lib, top = _load(gds_in, cell)
    nwell = [_box(p) for p in _on(top, "nwell")]
    ndiff = [_box(p) for p in _on(top, "diff")
             if not any(_inside(_box(p), w) for w in nwell)
             and any(_inside(_box(p), _box(s)) for s in _on(top, "nsdm"))]
    if not ndiff:
        raise FlowError(f"{cell}: no NMOS diffusion to plant a contact fault in")
    diff = max(ndiff, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = sorted(_box(p) for p in _on(top, "poly") if _overlap(_box(p), diff))
    contacts = [p for p in _on(top, "licon") if _inside(_box(p), diff)]
    mid_x = (diff[0] + diff[2]) / 2
    victim = min(contacts, key=lambda p: abs((_box(p)[0] + _box(p)[2]) / 2 - mid_x)
                 + abs((_box(p)[1] + _box(p)[3]) / 2 - (diff[1] + diff[3]) / 2))
    vb = _box(victim)
    gate = min((g for g in gates if g[0] >= vb[2]), key=lambda g: g[0])
    dx = rules.snap(gate[0] - vb[2] + CONTACT_OVER_GATE)
    victim.translate(dx, 0)
    # Keep it landed: Magic reads a diffusion contact only where li covers the licon.
    lay, dt = layers.gds("li")
    end = rules.enclosure("li", "licon", end=True)
    top.add(gdstk.rectangle((vb[0] + dx, vb[1] - end), (vb[2] + dx, vb[3] + end),
                            layer=lay, datatype=dt))
    _save(lib, gds_out)
    return {"fault": "cut_licon_poly_spacing", "check": ["drc_magic", "drc_klayout"],
            "expect": {"drc_magic": "licon.11", "drc_klayout": "licon.5"},
            "edit": f"licon at ({vb[0]:.3f}, {vb[1]:.3f}) moved {dx:+.3f} um onto the gate at "
                    f"x={gate[0]:.3f} (licon.11 spacing {rules.space('diff_licon', 'gate')} -> "
                    f"{-CONTACT_OVER_GATE + 0.0:g})"}


def open_feedback_resistor(gds_in, gds_out, cell: str) -> dict:
    """Cut a moat through the met1 round the resistor's upper head: the head floats."""
    lib, top = _load(gds_in, cell)
    # the feedback resistor is the one of RF's width (params/<cell>.yaml); bias resistors are narrower
    from . import cellparams
    from .layout.res_high_po import width_of
    w_rf = width_of(cellparams.load(cell)["devices"]["rf"]["model"])
    bodies = [_box(p) for p in _on(top, "poly_res_marker")
              if abs((_box(p)[2] - _box(p)[0]) - w_rf) < 1e-3]
    if len(bodies) != 1:
        raise FlowError(f"{cell}: expected one poly resistor {w_rf} um wide (RF), found {len(bodies)}")
    body = bodies[0]
    heads = [_box(p) for p in _on(top, "licon") if _box(p)[1] >= body[3] - 1e-6
             and _overlap(_box(p), (body[0], body[3], body[2], body[3] + 3.0))]
    if not heads:
        raise FlowError(f"{cell}: resistor has no upper head contacts")
    head = (min(h[0] for h in heads), min(h[1] for h in heads),
            max(h[2] for h in heads), max(h[3] for h in heads))
    m1_head = next(_box(p) for p in _on(top, "met1") if _overlap(_box(p), head)
                   and _inside(head, _box(p)) and (_box(p)[2] - _box(p)[0]) < w_rf + 0.5)
    inner, outer = RES_HEAD_MOAT
    x0, y0, x1, y1 = m1_head
    for box in ((x0 - outer, y0 - outer, x0 - inner, y1 + outer),  # left
                (x1 + inner, y0 - outer, x1 + outer, y1 + outer),  # right
                (x0 - outer, y0 - outer, x1 + outer, y0 - inner),  # below
                (x0 - outer, y1 + inner, x1 + outer, y1 + outer)):  # above
        _cut(top, "met1", tuple(rules.snap(v) for v in box))
    _save(lib, gds_out)
    return {"fault": "open_feedback_resistor", "check": ["lvs"],
            "expect": {"lvs": "no unique match"},
            "edit": f"met1 moat {inner}-{outer} um round the resistor head at "
                    f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"}


def break_guard_ring(gds_in, gds_out, cell: str, gap: float = RING_GAP,
                     layers: tuple[str, ...] = RING_LAYERS) -> dict:
    """Cut a `gap` um slot through the substrate ring's left side at mid-height, on `layers`."""
    if rules.snap(gap) != gap or gap <= 0:
        raise FlowError(f"ring gap {gap} um is not a positive multiple of the {rules.GRID} um grid")
    unknown = set(layers) - set(RING_LAYERS)
    if not layers or unknown:
        raise FlowError(f"ring layers {list(layers)}: cut some of {', '.join(RING_LAYERS)}")
    lib, top = _load(gds_in, cell)
    psdm = [_box(p) for p in _on(top, "psdm")]
    taps = [p for p in _on(top, "tap") if any(_inside(_box(p), s) for s in psdm)]
    if not taps:
        raise FlowError(f"{cell}: no p+ tap ring to break")
    ring = max(taps, key=lambda p: p.area())
    rx0, ry0, rx1, ry1 = _box(ring)
    ymid = rules.snap((ry0 + ry1) / 2)
    # A box across the left side: from outside the cell to just inside the ring's implant.
    depth = 2.0
    box = (rx0 - depth, rules.snap(ymid - gap / 2), rx0 + depth, rules.snap(ymid + gap / 2))
    for name in layers:
        _cut(top, name, box)
    # cuts left in the slot would sit on nothing: a contact goes with either layer it joins
    for name, joins in (("licon", {"tap", "li"}), ("mcon", {"li", "met1"})):
        if joins & set(layers):
            for p in _on(top, name):
                if _overlap(_box(p), box):
                    top.remove(p)
    _save(lib, gds_out)
    # ring_check's names: the p+ ring is tap AND psdm, so a gap in either opens it
    opened = (["tap&psdm"] if {"tap", "psdm"} & set(layers) else []) + (["li"] if "li" in layers else [])
    return {"fault": "break_guard_ring", "check": ["ring_check"],
            "expect": {"ring_check": opened},
            "edit": f"{gap:g} um gap through {'/'.join(layers)} at x={rx0:.3f}, y={ymid:.3f}"}
