"""sky130_fd_pr__res_high_po_<w>: a vertical p+ poly resistor with licon-slot heads.

The body marker (poly_res_marker, 66/13) covers the drawn length l exactly; Magic extracts
l = (marker length - 2 x 0.08) + 0.16 = l. Each head is a 2.0 um licon slot row starting at
the marker edge, under li and met1. Pins: R0 (bottom head, met1), R1 (top head, met1).
"""
import re

from . import rules
from .block import Block, Pin, Rect
from ..errors import FlowError

MODEL = re.compile(r"^sky130_fd_pr__res_high_po_(\d+)p(\d+)$")
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # the fixed widths with a model (Magic device table)


def width_of(model: str) -> float:
    m = MODEL.match(model)
    if not m:
        raise FlowError(f"res_high_po: `{model}` is not sky130_fd_pr__res_high_po_<W>p<WW>")
    w = float(f"{m.group(1)}.{m.group(2)}")
    if w not in WIDTHS:
        raise FlowError(f"res_high_po: width {w} of `{model}` has no model (have {WIDTHS})")
    return w


def res_high_po(model: str, l: float, name: str | None = None) -> Block:
    w = width_of(model)
    if l <= 0 or abs(rules.snap(l) - l) > 1e-9:
        raise FlowError(f"res_high_po: l={l} must be positive and on the {rules.GRID} um grid")
    blk = Block(name or f"{model.split('__')[1]}_l{l:g}")
    slot_w, slot_l = rules.RES_LICON_SLOT
    end = rules.enclosure("res_poly", "res_licon")
    head = slot_l + end
    poly = blk.add("poly", Rect(0, 0, w, 2 * head + l))
    blk.add("poly_res_marker", Rect(0, head, w, head + l))

    space = rules.space("res_licon")
    n = int((w - 2 * end + space) / (slot_w + space) + 1e-9)  # float floor: 0.35 fits one slot
    if n < 1:
        raise FlowError(f"res_high_po: width {w} leaves no room for a contact slot")
    span = n * slot_w + (n - 1) * space
    x0 = rules.snap((w - span) / 2)
    heads = {}
    for pin, y0 in (("R0", end), ("R1", head + l)):
        for i in range(n):
            x = x0 + i * (slot_w + space)
            blk.add("licon", Rect(x, y0, x + slot_w, y0 + slot_l))
        li = Rect(x0 - end, y0 - end, x0 + span + end, y0 + slot_l + end)  # li.5 all round
        blk.add("li", li)
        m1_end = rules.enclosure("met1", "mcon", end=True)
        blk.cuts("mcon", li.grown(-m1_end))
        heads[pin] = blk.add("met1", li)

    blk.add("psdm", poly.grown(rules.enclosure("psdm", "res_poly")))
    blk.add("npc", poly.grown(rules.enclosure("npc", "res_poly")))
    rpm = poly.grown(rules.enclosure("rpm", "res_poly"))
    grow_x = max(0.0, (rules.width("rpm") - rpm.w) / 2)
    blk.add("rpm", rpm.grown(rules.snap_up(grow_x), 0))
    blk.pins.update({name: Pin("met1", r) for name, r in heads.items()})
    return blk
