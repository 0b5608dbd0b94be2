"""Layout figures from the GDS: bounding box and area (guard ring and bypass caps included).

    python -m zaslimlna.layout_figures GDS CELL OUT.json
"""
import json
import sys
from pathlib import Path

import gdstk

from .errors import FlowError


def figures(gds: Path, cell: str) -> dict:
    if not gds.is_file():
        raise FlowError(f"{gds}: GDS is missing")
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise FlowError(f"{gds}: no top cell `{cell}` (has {sorted(cells)[:8]})")
    bb = cells[cell].bounding_box()
    if bb is None:
        raise FlowError(f"{gds}: cell `{cell}` is empty")
    (x0, y0), (x1, y1) = bb
    w, h = x1 - x0, y1 - y0
    return {"cell": cell, "bbox_um": [x0, y0, x1, y1], "width_um": w, "height_um": h,
            "area_um2": w * h, "area_mm2": w * h * 1e-6}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m zaslimlna.layout_figures GDS CELL OUT.json", file=sys.stderr)
        return 2
    try:
        fig = figures(Path(argv[0]), argv[1])
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(json.dumps(fig, indent=1))
    print(f"{argv[1]}: {fig['width_um']:.2f} x {fig['height_um']:.2f} um = {fig['area_mm2']:.5f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
