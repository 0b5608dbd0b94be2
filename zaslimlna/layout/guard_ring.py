"""Tap guard rings: a closed p+ substrate ring (tie to VSS) or an n+ ring in an nwell (tie to VDD).

The tap, li and met1 are each ONE polygon with a hole, so a checker can prove the ring closed.
`inner` is the clear interior of the tap ring. Pins: left/right/bottom/top met1 sides.
"""
from . import rules
from .block import Block, Pin, Rect
from ..errors import FlowError

WIDTH = 0.41  # licon 0.17 + 2 x 0.12 (licon.7, tap enclosure in one direction)


def margin(kind: str, width: float = WIDTH) -> float:
    """Distance from the tap ring's inner edge to the outer edge of its implant/well."""
    outer = rules.enclosure("nwell", "ntap") if kind == "n" else rules.enclosure("psdm", "tap")
    return width + outer


SIDES = ("left", "right", "bottom", "top")


def guard_ring(kind: str, inner: Rect, width: float = WIDTH, name: str | None = None,
               met1_sides: tuple[str, ...] = SIDES) -> Block:
    """met1_sides: the sides that carry met1 (and mcons); all four make a closed met1 ring, fewer
    leave the others to tap and li alone, so met1 wires may cross them."""
    if kind not in ("p", "n"):
        raise FlowError(f"guard_ring: kind `{kind}` is not p (substrate) or n (nwell)")
    lic = rules.cut("licon")
    lateral = rules.snap((width - lic) / 2)
    if lateral < rules.enclosure("tap", "licon", end=True):
        raise FlowError(f"guard_ring: width {width} too narrow for a tap contact")
    blk = Block(name or f"{kind}tap_ring")
    outer = inner.grown(width)
    unknown = set(met1_sides) - set(SIDES)
    if unknown:
        raise FlowError(f"guard_ring: unknown sides {sorted(unknown)} (have {SIDES})")
    for layer in ("tap", "li", "met1") if set(met1_sides) == set(SIDES) else ("tap", "li"):
        blk.add_ring(layer, outer, inner)
    side_box = {"left": Rect(outer.x0, outer.y0, inner.x0, outer.y1),
                "right": Rect(inner.x1, outer.y0, outer.x1, outer.y1),
                "bottom": Rect(outer.x0, outer.y0, outer.x1, inner.y0),
                "top": Rect(outer.x0, inner.y1, outer.x1, outer.y1)}
    if set(met1_sides) != set(SIDES):
        for side in met1_sides:
            blk.add("met1", side_box[side])
    sdm = "psdm" if kind == "p" else "nsdm"
    enc = rules.enclosure(sdm, "tap")
    blk.add_ring(sdm, outer.grown(enc), inner.grown(-enc))
    if kind == "n":
        blk.add("nwell", outer.grown(rules.enclosure("nwell", "ntap")))

    # Contacts along each side; side strips stop short of the corners so cuts never crowd.
    for cut, gap in (("licon", rules.space("licon")), ("mcon", rules.space("mcon"))):
        size = rules.cut(cut)
        keep = lateral if cut == "licon" else rules.snap((width - size) / 2)
        x0, x1 = outer.x0 + keep, outer.x1 - keep
        y0, y1 = outer.y0 + keep, outer.y1 - keep
        strips = {"bottom": Rect(x0, y0, x1, y0 + size), "top": Rect(x0, y1 - size, x1, y1),
                  "left": Rect(x0, y0 + size + gap + width, x0 + size, y1 - size - gap - width),
                  "right": Rect(x1 - size, y0 + size + gap + width, x1, y1 - size - gap - width)}
        for side, strip in strips.items():
            if cut == "licon" or side in met1_sides:
                blk.cuts(cut, strip)
    blk.pins.update({side: Pin("met1" if side in met1_sides else "li", r)
                     for side, r in side_box.items()})
    return blk
