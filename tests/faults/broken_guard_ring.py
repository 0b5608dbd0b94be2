"""Deliberate test fault: a slot through the substrate guard ring, which opens the ring."""
from zaslimlna.errors import FlowError
from zaslimlna.layout import rules

from .gds import box, cut, inside, load, on, overlap, save

RING_GAP = 1.0  # um of guard ring removed
RING_LAYERS = ("tap", "psdm", "li", "met1")  # what makes the substrate ring, all cut by default


def break_guard_ring(gds_in, gds_out, cell: str, gap: float = RING_GAP,
                     layers: tuple[str, ...] = RING_LAYERS) -> dict:
    """Deliberate test fault: breaks the substrate guard ring (ring check) in a GDS copy.

    A `gap` um slot through the ring's left side at mid-height, on `layers`."""
    if rules.snap(gap) != gap or gap <= 0:
        raise FlowError(f"ring gap {gap} um is not a positive multiple of the {rules.GRID} um grid")
    unknown = set(layers) - set(RING_LAYERS)
    if not layers or unknown:
        raise FlowError(f"ring layers {list(layers)}: cut some of {', '.join(RING_LAYERS)}")
    lib, top = load(gds_in, cell)
    psdm = [box(p) for p in on(top, "psdm")]
    taps = [p for p in on(top, "tap") if any(inside(box(p), s) for s in psdm)]
    if not taps:
        raise FlowError(f"{cell}: no p+ tap ring to break")
    ring = max(taps, key=lambda p: p.area())
    rx0, ry0, rx1, ry1 = box(ring)
    ymid = rules.snap((ry0 + ry1) / 2)
    # A box across the left side: from outside the cell to just inside the ring's implant.
    depth = 2.0
    slot = (rx0 - depth, rules.snap(ymid - gap / 2), rx0 + depth, rules.snap(ymid + gap / 2))
    for name in layers:
        cut(top, name, slot)
    # cuts left in the slot would sit on nothing: a contact goes with either layer it joins
    for name, joins in (("licon", {"tap", "li"}), ("mcon", {"li", "met1"})):
        if joins & set(layers):
            for p in on(top, name):
                if overlap(box(p), slot):
                    top.remove(p)
    save(lib, gds_out)
    # ring_check's names: the p+ ring is tap AND psdm, so a gap in either opens it
    opened = (["tap&psdm"] if {"tap", "psdm"} & set(layers) else []) + (["li"] if "li" in layers else [])
    return {"fault": "break_guard_ring", "check": ["ring_check"],
            "expect": {"ring_check": opened},
            "edit": f"{gap:g} um gap through {'/'.join(layers)} at x={rx0:.3f}, y={ymid:.3f}"}
