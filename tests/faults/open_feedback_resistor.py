"""Deliberate test fault: the feedback resistor's head cut free of its met1 opens RF's net."""
from zaslimlna import cellparams
from zaslimlna.errors import FlowError
from zaslimlna.layout import rules
from zaslimlna.layout.res_high_po import width_of

from .gds import box, cut, inside, load, on, overlap, save

RES_HEAD_MOAT = (0.1, 0.6)  # met1 removed from this band round the resistor's head (inner, outer)


def open_feedback_resistor(gds_in, gds_out, cell: str) -> dict:
    """Deliberate test fault: opens the feedback resistor's net (LVS) in a GDS copy.

    A met1 moat cut round the resistor's upper head: the head floats."""
    lib, top = load(gds_in, cell)
    # the feedback resistor is the one of RF's width (params/<cell>.yaml); bias resistors are narrower
    w_rf = width_of(cellparams.load(cell)["devices"]["rf"]["model"])
    bodies = [box(p) for p in on(top, "poly_res_marker")
              if abs((box(p)[2] - box(p)[0]) - w_rf) < 1e-3]
    if len(bodies) != 1:
        raise FlowError(f"{cell}: expected one poly resistor {w_rf} um wide (RF), found {len(bodies)}")
    body = bodies[0]
    heads = [box(p) for p in on(top, "licon") if box(p)[1] >= body[3] - 1e-6
             and overlap(box(p), (body[0], body[3], body[2], body[3] + 3.0))]
    if not heads:
        raise FlowError(f"{cell}: resistor has no upper head contacts")
    head = (min(h[0] for h in heads), min(h[1] for h in heads),
            max(h[2] for h in heads), max(h[3] for h in heads))
    m1_head = next(box(p) for p in on(top, "met1") if overlap(box(p), head)
                   and inside(head, box(p)) and (box(p)[2] - box(p)[0]) < w_rf + 0.5)
    inner, outer = RES_HEAD_MOAT
    x0, y0, x1, y1 = m1_head
    for band in ((x0 - outer, y0 - outer, x0 - inner, y1 + outer),  # left
                 (x1 + inner, y0 - outer, x1 + outer, y1 + outer),  # right
                 (x0 - outer, y0 - outer, x1 + outer, y0 - inner),  # below
                 (x0 - outer, y1 + inner, x1 + outer, y1 + outer)):  # above
        cut(top, "met1", tuple(rules.snap(v) for v in band))
    save(lib, gds_out)
    return {"fault": "open_feedback_resistor", "check": ["lvs"],
            "expect": {"lvs": "no unique match"},
            "edit": f"met1 moat {inner}-{outer} um round the resistor head at "
                    f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"}
