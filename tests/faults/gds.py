"""GDS helpers the planted layout faults share: read a copy's flat top cell, find shapes, write."""
from pathlib import Path

import gdstk

from zaslimlna.errors import FlowError
from zaslimlna.layout import layers


def load(gds_in: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(str(gds_in))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise FlowError(f"{gds_in}: no cell `{cell}`")
    top = cells[cell]
    if top.references:
        top.flatten()
    return lib, top


def save(lib: gdstk.Library, gds_out: Path):
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds_out))


def on(cell: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    lay, dt = layers.gds(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def box(poly: gdstk.Polygon):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


def inside(inner, outer, tol=1e-6) -> bool:
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol
            and inner[2] <= outer[2] + tol and inner[3] <= outer[3] + tol)


def overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def cut(cell: gdstk.Cell, name: str, where):
    """Deliberate test fault step: cuts `where` out of layer `name`, opening what its shapes join.

    A real gap, not a deleted device; the faults call it on a copy's cell only."""
    lay, dt = layers.gds(name)
    cutter = gdstk.rectangle(where[:2], where[2:])
    for poly in on(cell, name):
        if overlap(box(poly), where):
            cell.remove(poly)
            cell.add(*gdstk.boolean(poly, cutter, "not", layer=lay, datatype=dt))
