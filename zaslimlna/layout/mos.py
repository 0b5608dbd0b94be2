"""Multi-finger nfet_01v8_lvt / pfet_01v8_lvt.

One row: a single diffusion crossed by nf vertical gates (source, drain alternate; nf even, so
both ends are sources). Gates join in a poly bar above the diffusion with a li/met1 gate bus;
sources drop in met1 to a source bus below; drains go up by via to a met2 bus across the middle.
rows > 1 folds the fingers into rows mirrored in pairs so that two rows share one source bus.

Pins: G (met1 gate bus), S (met1 source bus), D (met2 drain bus or strap), B (body region:
the diffusion; tie it with a guard ring / tap).

mos_two_end: the low-gate-resistance form for input devices: every finger contacted at both
ends (a contacted poly bar between and around the rows), sources and drains strapped in met2
bands across each row (no source bus), gate buses in met1 with met2 strips over them.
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
    # centred on the gate, on the grid: an L of an odd number of grid steps (0.355) would put
    # the cut's edges on half steps, which the GDS rounds into a 0.165 um cut (licon.1)
    lic_xs = [rules.snap(x + l / 2 - lic / 2) for x in gate_x]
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



# -- fingers contacted at both ends ------------------------------------------------------------
LICON_ROWS = 3     # rows of poly contacts in each gate bar: the contact resistance is per cut
# Gate-path cut pitches, each a little over the cut plus the space at which Magic's cifinput
# merges neighbouring cuts into one contact region (pc, mcon: 0.17/0.19; via: 0.17): merged, a
# bar's whole contact row is ONE extresist node at its middle and the poly bar runs to it.
GATE_PITCH = {"licon": 0.35, "mcon": 0.38, "via": 0.35}
# the met2 source and drain bands held this far inside the diffusion, off the gate strips beside
# it: the drain band against a gate strip is Miller capacitance
BAND_INSET = 0.3
# the drain band is narrow (it carries the drain current to the OUT column, no supply path) and
# the source band takes the rest of the finger: the source band is the supply path, lumped end to
# end by Magic's extresist (a strap fed through a row of vias), so the wider the better
DRAIN_BAND = 0.8


def mos_two_end(model: str, w: float, l: float, nf: int, rows: int,
                licon_rows: int = LICON_ROWS, name: str | None = None) -> Block:
    """Fingers in `rows` stacked rows, each finger's poly contacted at BOTH ends.

    Between and around the rows run rows + 1 poly bars (licon_rows rows of contacts each), with
    li, mcons and a met1 gate bus on every bar and a met2 gate strip over the bus (via1 rows):
    a gate fed from above (via2 onto the strips) or from the bus ends reaches every finger at
    both ends. Sources and drains: li/met1 strips on every contact column, strapped by a met2
    source band (most of each row) and a narrow met2 drain band (its top), via1 where a strip
    crosses its band. Every band runs the full row; the caller extends source bands to one side
    and drain bands to the other. Local origin: the lower-left corner of the first diffusion's
    column, bar 0 starting at y = 0.

    Attributes on the returned Block: s_bands, d_bands (met2, per row), g_strips (met2 over
    each bar), g_buses (met1, each bar), diffs (per row), core (diffusions and bars: the box a
    ring goes round), kind ("n"/"p").
    """
    if model not in MODELS:
        raise FlowError(f"mos: unsupported model `{model}` (have {sorted(MODELS)})")
    kind = MODELS[model]
    if rows < 1 or nf % rows or (nf // rows) % 2:
        raise FlowError(f"mos {model}: nf={nf} must split into {rows} rows of an even count")
    fw = rules.snap(w / nf)
    if abs(fw * nf - w) > 1e-6:
        raise FlowError(f"mos {model}: w={w}/nf={nf} is not on the {rules.GRID} um grid")
    if fw < 1.0:
        raise FlowError(f"mos {model}: finger width {fw} um leaves no room for two met2 bands")
    if l < rules.width("poly"):
        raise FlowError(f"mos {model}: l={l} below poly width {rules.width('poly')}")
    per_row = nf // rows
    blk = Block(name or f"{model.split('__')[1]}_w{w:g}_l{l:g}_nf{nf}_2end")
    lic = rules.cut("licon")
    enc_diff = rules.enclosure("diff", "licon", end=True)
    to_gate = rules.space("diff_licon", "gate")
    pitch = rules.snap(l + 2 * to_gate + lic)
    col = [enc_diff + lic / 2 + i * pitch for i in range(per_row + 1)]
    xd = rules.snap(col[-1] + lic / 2 + enc_diff)
    gate_x = [rules.snap(x + lic / 2 + to_gate) for x in col[:-1]]
    # poly contact to diffusion (licon.14; p: psdm.5a as Magic counts it), and the gate li
    # strap at li.3 from the S/D li strips that overhang the diffusion
    li_end = rules.enclosure("li", "licon", end=True)
    s_pd = rules.snap_up(max(rules.space("poly_licon", "pdiff" if kind == "p" else "diff"),
                             rules.space("li") + li_end - enc_diff) + 0.005)
    lic_pitch = GATE_PITCH["licon"]
    block_h = rules.snap(licon_rows * lic + (licon_rows - 1) * (lic_pitch - lic))
    gap = rules.snap(2 * s_pd + block_h)          # diffusion to diffusion across a bar
    poly_end = rules.enclosure("poly", "licon", end=True)
    m1 = rules.space("met1")

    diffs, s_bands, d_bands, g_strips, g_buses = [], [], [], [], []
    via = rules.cut("via")
    v_end = max(rules.enclosure("met1", "via", end=True), rules.enclosure("met2", "via", end=True))
    m1_half = rules.snap(via / 2 + rules.enclosure("met1", "via"))
    for r in range(rows):
        d0 = rules.snap(gap + r * (fw + gap))
        diff = blk.add("diff", Rect(0, d0, xd, d0 + fw))
        diffs.append(diff)
        d_lo = rules.snap(d0 + fw - BAND_INSET - max(DRAIN_BAND, rules.snap(fw / 2 - 0.1 - BAND_INSET)
                                                      if fw < 2 * (DRAIN_BAND + BAND_INSET + 0.3) else DRAIN_BAND))
        sb = blk.add("met2", Rect(0, d0 + BAND_INSET, col[-1] + m1_half, d_lo - rules.space("met2", huge=True) - 0.02))
        db = blk.add("met2", Rect(col[1] - m1_half, d_lo, xd, d0 + fw - BAND_INSET))
        s_bands.append(sb)
        d_bands.append(db)
        for i, x in enumerate(col):
            blk.cuts("licon", Rect(x - lic / 2, d0 + enc_diff, x + lic / 2, d0 + fw - enc_diff))
            blk.add("li", Rect(x - lic / 2, d0 + enc_diff - li_end, x + lic / 2, d0 + fw - enc_diff + li_end))
            # a drain strip's met1 only over its band's half, its other half collected in li: the
            # drain is no supply path, and met1 drain strips beside the source strips the whole
            # finger long are output capacitance
            m0 = d0 if i % 2 == 0 else rules.snap(db.y0 - 0.2)
            blk.cuts("mcon", Rect(x - lic / 2, max(m0, d0 + enc_diff), x + lic / 2, d0 + fw - enc_diff))
            blk.add("met1", Rect(x - m1_half, m0, x + m1_half, d0 + fw))
            band = sb if i % 2 == 0 else db
            blk.cuts("via", Rect(x - via / 2, band.y0 + v_end, x + via / 2, band.y1 - v_end))

    # bars: bar k lies in [k (fw + gap), k (fw + gap) + gap]
    npc_enc = rules.enclosure("npc", "licon")
    m1_enc = rules.enclosure("met1", "mcon")
    top = rules.snap(rows * (fw + gap) + gap)
    for k in range(rows + 1):
        a = rules.snap(k * (fw + gap))
        ly0 = rules.snap(a + s_pd)
        bar = Rect(gate_x[0], ly0 - poly_end, gate_x[-1] + l, ly0 + block_h + poly_end)
        blk.add("poly", bar)
        region = Rect(bar.x0 + poly_end, ly0, bar.x1 - poly_end, ly0 + block_h)
        blk.cuts("licon", region, lic_pitch, lic_pitch)
        blk.add("npc", region.grown(npc_enc))
        li = blk.add("li", Rect(region.x0 - li_end, region.y0, region.x1 + li_end, region.y1))
        blk.cuts("mcon", Rect(li.x0 + rules.enclosure("met1", "mcon", end=True), li.y0,
                              li.x1 - rules.enclosure("met1", "mcon", end=True), li.y1),
                 GATE_PITCH["mcon"], GATE_PITCH["mcon"])
        bus = Rect(0, rules.snap(a + m1), xd, rules.snap(a + gap - m1))
        if bus.y0 > li.y0 - m1_enc or bus.y1 < li.y1 + m1_enc:
            raise FlowError(f"mos {model}: gate bus {bus} does not enclose its mcons")
        g_buses.append(blk.add("met1", bus))
        g_strips.append(blk.add("met2", bus))
        blk.cuts("via", bus.grown(-v_end), GATE_PITCH["via"], GATE_PITCH["via"])
    for x in gate_x:  # each finger one strip through every row and bar
        blk.add("poly", Rect(x, rules.snap(s_pd - poly_end), x + l, rules.snap(top - s_pd + poly_end)))

    # implants over the rows (the bars between them too), low-Vt over every gate, well for p
    core = Rect(0, 0, xd, top)
    rows_box = Rect(0, diffs[0].y0, xd, diffs[-1].y1)
    sdm = "nsdm" if kind == "n" else "psdm"
    blk.add(sdm, rows_box.grown(rules.enclosure(sdm, "diff")))
    blk.add("lvtn", rows_box.grown(rules.enclosure("lvtn", "gate")))
    if kind == "p":
        blk.add("nwell", rows_box.grown(rules.enclosure("nwell", "pdiff")))
    blk.s_bands, blk.d_bands, blk.g_strips, blk.g_buses = s_bands, d_bands, g_strips, g_buses
    blk.diffs, blk.core, blk.kind, blk.finger_w = diffs, core, kind, fw
    blk.pins.update({"B": Pin("diff", rows_box)})
    return blk


def shifted(blk: Block, dx: float, dy: float) -> dict:
    """A two-ended device's band/strip/bus lists moved with its placement (Block.place moves
    shapes and pins only)."""
    move = (lambda r: r.moved(dx, dy))
    return {"s_bands": [move(r) for r in blk.s_bands], "d_bands": [move(r) for r in blk.d_bands],
            "g_strips": [move(r) for r in blk.g_strips], "g_buses": [move(r) for r in blk.g_buses],
            "diffs": [move(r) for r in blk.diffs], "core": move(blk.core)}


def rows_for(nf: int, w: float, l: float, max_width: float) -> int:
    """The fewest rows (each an even finger count) whose row fits max_width um."""
    lic = rules.cut("licon")
    pitch = rules.snap(l + 2 * rules.space("diff_licon", "gate") + lic)
    edge = 2 * rules.enclosure("diff", "licon", end=True) + lic
    for rows in range(1, nf + 1):
        if nf % rows or (nf // rows) % 2:
            continue
        if edge + (nf // rows) * pitch <= max_width + 1e-9:
            return rows
    raise FlowError(f"mos: nf={nf} (l={l}) has no even split whose row fits {max_width:.2f} um")
