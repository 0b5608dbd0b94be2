"""A generated layout block: a flat gdstk cell plus named pin rectangles.

Generators return a Block; a parent copies child blocks in flat (`place`), so the final
cell has no hierarchy for Magic/KLayout/LVS to black-box, and an edit of its copy reaches
shapes directly.
"""
import math
from dataclasses import dataclass

import gdstk

from . import layers, rules
from ..errors import FlowError

# Metal stack, bottom up, and the cut between each layer and the next one.
METALS = ("li", "met1", "met2", "met3", "met4")
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise FlowError(f"inverted rectangle {self}")

    @property
    def w(self):
        return round(self.x1 - self.x0, 6)

    @property
    def h(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx=0.0, dy=0.0):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def mirrored_y(self, axis=0.0):
        return Rect(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)

    def snapped(self):
        return Rect(rules.snap(self.x0), rules.snap(self.y0), rules.snap(self.x1), rules.snap(self.y1))


@dataclass(frozen=True)
class Pin:
    layer: str
    rect: Rect


class Block:
    def __init__(self, name: str):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.pins: dict[str, Pin] = {}

    # -- drawing ---------------------------------------------------------------------------
    def add(self, layer: str, rect: Rect) -> Rect:
        rect = rect.snapped()
        if rect.w <= 0 or rect.h <= 0:
            raise FlowError(f"{self.name}: empty {layer} rectangle {rect}")
        lay, dt = layers.gds(layer)
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=lay, datatype=dt))
        return rect

    def add_ring(self, layer: str, outer: Rect, inner: Rect):
        """One polygon with a hole (a closed ring), not four bars."""
        outer, inner = outer.snapped(), inner.snapped()
        lay, dt = layers.gds(layer)
        ring = gdstk.boolean(gdstk.rectangle((outer.x0, outer.y0), (outer.x1, outer.y1)),
                             gdstk.rectangle((inner.x0, inner.y0), (inner.x1, inner.y1)),
                             "not", layer=lay, datatype=dt)
        self.cell.add(*ring)

    def cuts(self, layer: str, region: Rect, pitch_x=None, pitch_y=None) -> int:
        """Fill `region` (already shrunk by the enclosures) with as many cuts as fit, centred."""
        size = rules.cut(layer)
        px = pitch_x or rules.cut_pitch(layer)
        py = pitch_y or rules.cut_pitch(layer)
        nx = int(math.floor((region.w - size) / px + 1e-6)) + 1
        ny = int(math.floor((region.h - size) / py + 1e-6)) + 1
        if region.w < size - 1e-9 or region.h < size - 1e-9:
            raise FlowError(f"{self.name}: no room for a {layer} cut in {region}")
        x0 = region.x0 + _grid_floor((region.w - size - (nx - 1) * px) / 2)
        y0 = region.y0 + _grid_floor((region.h - size - (ny - 1) * py) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * px, y0 + j * py
                self.add(layer, Rect(x, y, x + size, y + size))
        return nx * ny

    def stack(self, bottom: str, top: str, rect: Rect):
        """Metal on every layer from bottom to top over rect, with cuts between each pair."""
        lo, hi = METALS.index(bottom), METALS.index(top)
        for metal in METALS[lo:hi + 1]:
            self.add(metal, rect)
        for metal in METALS[lo:hi]:
            upper = METALS[METALS.index(metal) + 1]
            cut = CUT_ABOVE[metal]
            margin = max(_enc(metal, cut), _enc(upper, cut))
            self.cuts(cut, rect.grown(-margin))

    def pin(self, name: str, layer: str, rect: Rect, label: bool = True):
        """A port: shape on the pin datatype plus text on the label and pin datatypes."""
        rect = rect.snapped()
        self.pins[name] = Pin(layer, rect)
        if label:
            self.add(f"{layer}.pin", rect)
            for purpose in ("label", "pin"):
                lay, tt = layers.gds(f"{layer}.{purpose}")
                self.cell.add(gdstk.Label(name, (rect.cx, rect.cy), layer=lay, texttype=tt))

    def label(self, name: str, layer: str, rect: Rect):
        """A net name (text on the label datatype only, no pin shape): names an internal net in
        the extraction, so its resistive subnodes read G.n1 ... rather than a_21073_261.n1."""
        rect = rect.snapped()
        lay, tt = layers.gds(f"{layer}.label")
        self.cell.add(gdstk.Label(name, (rect.cx, rect.cy), layer=lay, texttype=tt))

    # -- composition -----------------------------------------------------------------------
    def place(self, child: "Block", dx=0.0, dy=0.0, mirror_y=False) -> dict[str, Pin]:
        """Copy a child's shapes in flat (optionally mirrored about y=0 first, then moved).
        Child pins come back transformed; their pin shapes/labels are not copied."""
        dx, dy = rules.snap(dx), rules.snap(dy)
        for poly in child.cell.polygons:
            if poly.datatype == layers.PIN_DATATYPE:
                continue
            copy = poly.copy()
            if mirror_y:
                copy.mirror((0, 0), (1, 0))
            copy.translate(dx, dy)
            self.cell.add(copy)
        out = {}
        for name, pin in child.pins.items():
            r = pin.rect.mirrored_y() if mirror_y else pin.rect
            out[name] = Pin(pin.layer, r.moved(dx, dy))
        return out

    def bbox(self) -> Rect:
        box = self.cell.bounding_box()
        if box is None:
            raise FlowError(f"{self.name}: empty block")
        (x0, y0), (x1, y1) = box
        return Rect(x0, y0, x1, y1)

    def bbox_of(self, layer: str) -> Rect:
        lay, dt = layers.gds(layer)
        boxes = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == (lay, dt)]
        if not boxes:
            raise FlowError(f"{self.name}: nothing on {layer}")
        return Rect(min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                    max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def _enc(outer: str, cut: str) -> float:
    if outer == "li":
        return rules.enclosure("li", "mcon")
    return rules.enclosure(outer, cut, end=True)


def _grid_floor(x: float) -> float:
    return math.floor(round(x / rules.GRID, 6)) * rules.GRID
