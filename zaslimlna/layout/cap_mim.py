"""sky130_fd_pr__cap_mim_m3_1: capm (w x l) on a met3 bottom plate, via3 grid up to a met4 top.

Pins: C0 (top plate, met4), C1 (bottom plate, met3).
"""
from . import rules
from .block import Block, Pin, Rect
from ..errors import FlowError

MODEL = "sky130_fd_pr__cap_mim_m3_1"
VIA_PITCH = 2.0  # top-plate via3 grid pitch (um): enough for a low-ohm top plate


def cap_mim(model: str, w: float, l: float, via_pitch: float = VIA_PITCH,
            name: str | None = None) -> Block:
    if model != MODEL:
        raise FlowError(f"cap_mim: unsupported model `{model}` (have {MODEL})")
    if min(w, l) < rules.width("capm"):
        raise FlowError(f"cap_mim: {w} x {l} below capm width {rules.width('capm')}")
    blk = Block(name or f"cap_mim_m3_1_w{w:g}_l{l:g}")
    m = rules.enclosure("met3", "capm")
    plate = blk.add("met3", Rect(0, 0, w + 2 * m, l + 2 * m))
    capm = blk.add("capm", Rect(m, m, m + w, m + l))
    blk.cuts("via3", capm.grown(-rules.enclosure("capm", "via3")), via_pitch, via_pitch)
    top = blk.add("met4", capm)
    blk.pins.update({"C0": Pin("met4", top), "C1": Pin("met3", plate)})
    return blk
