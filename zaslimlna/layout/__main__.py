"""Write a cell's GDS: `python3 -m zaslimlna.layout CELL OUT.gds` (top cell CELL, flat)."""
import sys
from pathlib import Path

import gdstk

from ..errors import FlowError
from . import lna_fb

CELLS = {"lna_fb": lna_fb.build}  # cell name -> generator reading params/<cell>.yaml


def write(cell: str, out: Path, params: dict | None = None) -> dict:
    """The cell's GDS from params/<cell>.yaml, or from `params` (a dict of the same form)."""
    if cell not in CELLS:
        raise FlowError(f"no layout generator for cell `{cell}` (have {', '.join(CELLS)})")
    block = CELLS[cell](params)
    if block.cell.name != cell:
        raise FlowError(f"generator for `{cell}` made a cell named `{block.cell.name}`")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(block.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    tmp.replace(out)  # no half-written GDS survives an error
    box = block.bbox()
    return {"cell": cell, "gds": str(out), "width_um": round(box.w, 3), "height_um": round(box.h, 3),
            "area_um2": round(box.w * box.h, 1), "pins": sorted(block.pins)}


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m zaslimlna.layout CELL OUT.gds", file=sys.stderr)
        return 2
    try:
        info = write(argv[0], Path(argv[1]))
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{info['cell']}: {info['gds']}  bbox {info['width_um']} x {info['height_um']} um"
          f" = {info['area_um2']} um2  pins {' '.join(info['pins'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
