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
            "area_um2": w * h, "area_mm2": w * h * 1e-6, "split_um2": split(gds, cell)}


def split(gds: Path, cell: str) -> dict:
    """Footprints (um^2) of what fills the cell: MiM plates (met3 under capm, on top of the
    rest where they overlap it), MOS devices (their implant areas, rings' implants left out),
    poly resistors (rpm), tap rings, and the cell area no MiM plate covers (routing and gaps)."""
    import klayout.db as kdb
    from .layout import layers
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    dbu = ly.dbu

    def reg(name):
        idx = ly.find_layer(*layers.gds(name))
        return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx)).merged()

    a = lambda r: r.area() * dbu * dbu
    capm, tap, rpm = reg("capm"), reg("tap"), reg("rpm")
    plates = reg("met3").interacting(capm)
    implants = (reg("nsdm") + reg("psdm")).merged()
    rings = implants.interacting(tap)
    devices = (implants - rings - rpm.sized(int(0.2 / dbu))).merged()
    box = kdb.Region(top.bbox())
    return {"mim_plates": a(plates), "devices": a(devices), "devices_under_mim": a(devices & plates),
            "resistors": a(rpm), "tap_rings": a(tap), "outside_mim": a(box - plates),
            "cell": a(box)}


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
