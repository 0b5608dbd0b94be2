"""Guard-ring check: `python3 -m zaslimlna.signoff.ring_check GDS CELL OUT.json`.

Passes when the p+ substrate ring is closed on every layer that makes it (tap & psdm, and li),
i.e. one merged polygon with a hole, and the hole holds every NMOS gate (poly & diff & nsdm
outside nwell): the input device sits inside an unbroken ring. A layer it reads that the GDS
lacks is an error naming it and the GDS (nwell alone may be absent: see NEEDED).
"""
import time
from pathlib import Path

import klayout.db as kdb

from .common import cli, need_cell, need_file, need_layer, optional_layer, write_json
from ..errors import FlowError


def region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    """The merged shapes of a layer; an absent layer is an empty region (for callers that hold
    the result to something else; the check itself reads through `need`)."""
    return optional_layer(layout, cell, name)


# What the check reads and must find drawn: the NMOS gates' layers and the ring's. nwell is read
# to take PMOS diffusion away from the gate set; without it no nsdm-typed diffusion is taken away
# (n+ in nwell is tap, not diff), so an absent nwell can only make the check stricter.
NEEDED = ("poly", "diff", "nsdm", "tap", "psdm", "li")


def need(layout: kdb.Layout, cell: kdb.Cell, name: str, what: str) -> kdb.Region:
    return need_layer(layout, cell, name, what, "the guard-ring check reads it")


def enclosing_rings(ring_layer: kdb.Region, inside: kdb.Region) -> list[kdb.Polygon]:
    """Polygons of ring_layer that have a hole and hold all of `inside` in their holes."""
    found = []
    for poly in ring_layer.each():
        if poly.holes() == 0:
            continue
        holes = kdb.Region()
        for h in range(poly.holes()):
            holes.insert(kdb.SimplePolygon(list(poly.each_point_hole(h))))
        if (inside - holes).is_empty():
            found.append(poly)
    return found


def check(gds: Path, cell_name: str, out_json: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell_name)
    t0 = time.monotonic()
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    what = f"{gds}:{cell_name}"
    reg = {name: need(layout, cell, name, what) for name in NEEDED}
    gates = (reg["poly"] & reg["diff"] & reg["nsdm"]) - region(layout, cell, "nwell")
    if gates.is_empty():
        raise FlowError(f"{what}: no NMOS gate found to guard")
    ptap = reg["tap"] & reg["psdm"]
    li = reg["li"]
    tap_rings = enclosing_rings(ptap, gates)
    # The li ring must be the one over the p+ tap, not some other li loop. Judged against the tap
    # shapes, not the closed tap ring, so an li gap and a tap gap are told apart.
    li_rings = [p for p in enclosing_rings(li, gates) if not (kdb.Region(p) & ptap).is_empty()]
    dbu = layout.dbu
    result = {
        "cell": cell_name, "gds": str(gds),
        "nmos_gates": gates.count(),
        "ptap_polygons": ptap.count(),
        "ptap_polygons_with_hole": sum(1 for p in ptap.each() if p.holes() > 0),
        "tap_ring_closed_around_nmos": bool(tap_rings),
        "li_ring_closed_around_nmos": bool(li_rings),
        "ring_bbox_um": ([round(v * dbu, 3) for v in (tap_rings[0].bbox().left, tap_rings[0].bbox().bottom,
                                                       tap_rings[0].bbox().right, tap_rings[0].bbox().top)]
                         if tap_rings else None),
        "seconds": round(time.monotonic() - t0, 2),
    }
    result["open_layers"] = [name for name, closed in (("tap&psdm", bool(tap_rings)), ("li", bool(li_rings)))
                             if not closed]
    result["pass"] = not result["open_layers"]
    result["reason"] = ("p+ ring closed on tap&psdm and li around every NMOS gate" if result["pass"] else
                        "p+ guard ring open (or not round every NMOS gate) on "
                        + ", ".join(result["open_layers"]))
    write_json(out_json, result)
    return result


def main(gds, cell, out_json):
    r = check(Path(gds), cell, Path(out_json))
    print(f"ring_check {cell}: {r['reason']} ({r['nmos_gates']} NMOS gates)")
    return r["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.ring_check GDS CELL OUT.json", 3)
