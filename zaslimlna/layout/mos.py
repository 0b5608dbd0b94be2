"""Multi-finger nfet_01v8_lvt / pfet_01v8_lvt.

One row: a single diffusion crossed by nf vertical gates (source, drain alternate; nf even, so
both ends are sources). Gates join in a poly bar above the diffusion with a li/met1 gate bus;
sources drop in met1 to a source bus below; drains go up by via to a met2 bus across the middle.
rows > 1 folds the fingers into rows mirrored in pairs so that two rows share one source bus.

Pins: G (met1 gate bus), S (met1 source bus), D (met2 drain bus or strap), B (body region:
the diffusion; tie it with a guard ring / tap).
"""
from . import rules
from .block import Block, Pin, Rect
from ..errors import FlowError

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
SOURCE_BUS_GAP = 0.30  # drain strip end to source bus (>= huge-metal spacing, m1.3ab)


def mos(model: str, w: float, l: float, nf: int, rows: int = 1,
        source_bus: float = 0.8, gate_bus: float = 0.6, name: str | None = None) -> Block:
    if model not in MODELS:
        raise FlowError(f"mos: unsupported model `{model}` (have {sorted(MODELS)})")
    kind = MODELS[model]
    if nf % rows or (nf // rows) % 2:
        raise FlowError(f"mos {model}: nf={nf} must be even per row (rows={rows})")
    fw = rules.snap(w / nf)
    if abs(fw * nf - w) > 1e-6:
        raise FlowError(f"mos {model}: w={w}/nf={nf} is not on the {rules.GRID} um grid")
    if l < rules.width("poly"):
        raise FlowError(f"mos {model}: l={l} below poly width {rules.width('poly')}")
    row = _row(kind, fw, l, nf // rows, source_bus, gate_bus)
    blk = Block(name or f"{model.split('__')[1]}_w{w:g}_l{l:g}_nf{nf}")
    if rows == 1:
        pins = blk.place(row)
        blk.pins.update(pins)
        return blk
    if rows != 2:
        raise FlowError(f"mos {model}: rows={rows}; only 1 or 2 are built")
    sb = row.pins["S"].rect
    lower = blk.place(row, dy=sb.y0 + sb.y1, mirror_y=True)  # shares the source bus
    upper = blk.place(row)
    # Gate buses joined by a met1 strap past the right end; drains by a met2 strap on the left.
    gap = rules.space("met1", huge=True)
    g0, g1 = lower["G"].rect, upper["G"].rect
    strap_x0 = sb.x1 + gap
    strap = Rect(strap_x0, g0.y0, strap_x0 + gate_bus, g1.y1)
    blk.add("met1", strap)
    blk.add("met1", Rect(g0.x0, g0.y0, strap.x1, g0.y1))
    blk.add("met1", Rect(g1.x0, g1.y0, strap.x1, g1.y1))
    d0, d1 = lower["D"].rect, upper["D"].rect
    dstrap = Rect(d0.x0 - gap - d0.h, d0.y0, d0.x0, d1.y1)
    blk.add("met2", dstrap)
    blk.add("met2", Rect(dstrap.x0, d0.y0, d0.x1, d0.y1))
    blk.add("met2", Rect(dstrap.x0, d1.y0, d1.x1, d1.y1))
    if kind == "p":  # one well over both rows (two would sit closer than nwell.2a)
        blk.add("nwell", lower["B"].rect.union(upper["B"].rect).grown(rules.enclosure("nwell", "pdiff")))
    blk.pins.update({"G": lower["G"], "G_top": upper["G"], "G_strap": Pin("met1", strap),
                     "S": upper["S"],
                     "D": Pin("met2", dstrap),
                     "B": Pin("diff", lower["B"].rect.union(upper["B"].rect))})
    return blk


def _row(kind: str, fw: float, l: float, nf: int, source_bus: float, gate_bus: float) -> Block:
    """One row, diffusion bottom-left at (0, 0)."""
    blk = Block("row")
    lic = rules.cut("licon")
    enc_diff = rules.enclosure("diff", "licon", end=True)
    to_gate = rules.space("diff_licon", "gate")
    pitch = rules.snap(l + 2 * to_gate + lic)
    if enc_diff + lic + to_gate < rules.extension("diff", "poly"):
        raise FlowError("mos: source/drain shorter than poly.7")
    col = [enc_diff + lic / 2 + i * pitch for i in range(nf + 1)]  # contact column centres
    diff = blk.add("diff", Rect(0, 0, col[-1] + lic / 2 + enc_diff, fw))

    # Source/drain columns: licon, li, mcon, met1 strip (wide enough for a via on drains).
    m1_half = rules.cut("via") / 2 + rules.enclosure("met1", "via")
    li_end = rules.enclosure("li", "licon", end=True)
    bus_top = -SOURCE_BUS_GAP
    sbus = Rect(0, bus_top - source_bus, diff.x1, bus_top)
    for i, x in enumerate(col):
        blk.cuts("licon", Rect(x - lic / 2, enc_diff, x + lic / 2, fw - enc_diff))
        blk.add("li", Rect(x - lic / 2, enc_diff - li_end, x + lic / 2, fw - enc_diff + li_end))
        blk.cuts("mcon", Rect(x - lic / 2, enc_diff, x + lic / 2, fw - enc_diff))
        y0 = sbus.y0 if i % 2 == 0 else 0.0
        blk.add("met1", Rect(x - m1_half, y0, x + m1_half, fw))
    blk.add("met1", sbus)

    # Drain bus in met2 across the middle, one via column per drain strip.
    dbus_h = rules.snap(min(2.0, fw - 1.0))
    dbus = blk.add("met2", Rect(0, fw / 2 - dbus_h / 2, diff.x1, fw / 2 + dbus_h / 2))
    v_end = max(rules.enclosure("met1", "via", end=True), rules.enclosure("met2", "via", end=True))
    for x in col[1::2]:
        blk.cuts("via", Rect(x - rules.cut("via") / 2, dbus.y0 + v_end,
                             x + rules.cut("via") / 2, dbus.y1 - v_end))

    # Gates, poly bar with one contact per gate, npc, li strap, mcons, met1 gate bus.
    to_diff = rules.space("poly_licon", "pdiff" if kind == "p" else "diff")
    plic_y0 = rules.snap_up(fw + to_diff)
    poly_end = rules.enclosure("poly", "licon", end=True)
    bar = Rect(col[0] + lic / 2 + to_gate, plic_y0 - poly_end,
               col[-1] - lic / 2 - to_gate, plic_y0 + lic + poly_end)
    endcap = rules.extension("poly", "diff")
    gate_x = [x + lic / 2 + to_gate for x in col[:-1]]
    for x in gate_x:
        blk.add("poly", Rect(x, -endcap, x + l, bar.y1))
    blk.add("poly", bar)
    lic_xs = [x + l / 2 - lic / 2 for x in gate_x]
    for x in lic_xs:
        blk.add("licon", Rect(x, plic_y0, x + lic, plic_y0 + lic))
    npc = rules.enclosure("npc", "licon")
    blk.add("npc", Rect(lic_xs[0] - npc, plic_y0 - npc, lic_xs[-1] + lic + npc, plic_y0 + lic + npc))
    li_strap = blk.add("li", Rect(lic_xs[0] - li_end, plic_y0, lic_xs[-1] + lic + li_end, plic_y0 + lic))
    m1_end = rules.enclosure("met1", "mcon", end=True)
    blk.cuts("mcon", Rect(li_strap.x0 + m1_end, li_strap.y0, li_strap.x1 - m1_end, li_strap.y1))
    gbus = blk.add("met1", Rect(0, plic_y0 - rules.enclosure("met1", "mcon"), diff.x1,
                                plic_y0 - rules.enclosure("met1", "mcon") + gate_bus))

    # Implants and well.
    sdm = "nsdm" if kind == "n" else "psdm"
    blk.add(sdm, diff.grown(rules.enclosure(sdm, "diff")))
    lvtn = rules.enclosure("lvtn", "gate")
    blk.add("lvtn", Rect(diff.x0 - lvtn, -endcap - lvtn, diff.x1 + lvtn, fw + lvtn))
    if kind == "p":
        blk.add("nwell", diff.grown(rules.enclosure("nwell", "pdiff")))

    blk.pins.update({"G": Pin("met1", gbus), "S": Pin("met1", sbus),
                     "D": Pin("met2", dbus), "B": Pin("diff", diff)})
    return blk

