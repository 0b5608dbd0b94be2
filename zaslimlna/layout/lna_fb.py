"""lna_fb: inverter LNA with resistive shunt feedback and a mirror bias, from params/lna_fb.yaml.

Floor plan (x right, y up). CIN fills the left square. A west lane (met3-free) separates it from
the right column: CP on top, then a top lane (met3-free, the GN/GP/VDD via stacks), then CBYP,
whose VSS bottom plate runs down to the cell's bottom edge as a band over MN's sources. The
core sits under CBYP (its VSS plate shields it from the signal plates): MN along the bottom
(sources on the substrate ring, via2 rows up into the band), RF left of MN, MP in its n-ring
above MN. The bias cluster (MNR, MN2, RREF, MPR in its own n-ring, RBP) sits under CIN's right
edge, its NMOS sources on the substrate ring; VDD (met1) and GP (met2) reach it down the west
lane. One p+ substrate ring runs round the whole cell.
Nets: IN = CIN bottom plate; GN = CIN top plate = CP bottom plate = MN gate = RF top head;
GP = CP top plate = MP gate = RBP top; OUT = MN/MP drains = RF bottom; BP = MPR drain/gate =
MN2 drain = RBP bottom; BN = MNR drain/gate = MN2 gate = RREF bottom; VDD = CBYP top, MP/MPR
sources, n-rings, RREF top; VSS = CBYP bottom, substrate ring, NMOS sources.
Pins: IN (met3), OUT (met2), VDD (met4), VSS (met3).
"""
from .. import cellparams
from ..errors import FlowError
from . import rules
from .block import Block, Rect
from .cap_mim import cap_mim
from .guard_ring import WIDTH as RING_WIDTH, guard_ring, margin
from .mos import mos
from .res_high_po import res_high_po

STACK = 2.0            # side of a via-stack landing, um
WEST_LANE = 5.0        # between CIN and the column: GN's stack at the bottom, VDD/GP risers
TOP_LANE = 5.0         # between CP and CBYP (sizing's lane_um): GN, GP, VDD stacks
CAPM_CLEAR = 1.34      # unrelated met3 to capm (capm.2b as Magic counts it: 0.14 + 1.2)
DEVICE_GAP = 1.0       # clear space from a tap ring's inner edge to device shapes, um
ROW_SPACE = 0.3        # met1 clearance between neighbouring buses of different nets
RING_OVERLAP = 0.2     # NMOS source bus overlap onto the substrate ring's met1, um
RES_TO_NDIFF = 1.0     # resistor poly to an NMOS diffusion (> 0.525: rpm.3 + rpm.6 + nsd.5a)
WIRE = 0.6             # signal wires (bias nets, GP), um
MP_SOURCE_BUS = 1.6    # MP's shared source bus (met1), um
SUPPLY = 5.0           # supply trunks, um: the VDD trunk carries MP's current 35 um up


def build(params: dict | None = None) -> Block:
    p = params or cellparams.load("lna_fb")
    d = p["devices"]
    need = {"mn", "mp", "mpr", "mnr", "mn2", "rf", "rref", "rbp", "cin", "cp", "cbyp"}
    missing = need - set(d)
    if missing:
        raise FlowError(f"params/lna_fb.yaml: devices lack {sorted(missing)} (the layout places them all)")
    top = Block(p["cell"])

    # -- capacitors define the outline ---------------------------------------------------------
    cin = cap_mim(d["cin"]["model"], d["cin"]["w"], d["cin"]["l"])
    cp = cap_mim(d["cp"]["model"], d["cp"]["w"], d["cp"]["l"])
    cbyp = cap_mim(d["cbyp"]["model"], d["cbyp"]["w"], d["cbyp"]["l"])
    pc, pp, pb = cin.pins["C1"].rect, cp.pins["C1"].rect, cbyp.pins["C1"].rect
    if abs(pp.w - pb.w) > 1e-6:
        raise FlowError(f"lna_fb: CP ({pp.w}) and CBYP ({pb.w}) plates must be equally wide (one column)")
    height = pc.h
    cx0 = pc.w + WEST_LANE
    outline = Rect(0, 0, cx0 + pp.w, height)
    cin_p = top.place(cin, 0, 0)
    cp_y = height - pp.h
    cp_p = top.place(cp, cx0, cp_y)
    lane = Rect(cx0, cp_y - TOP_LANE, outline.x1, cp_y)
    byp_y = lane.y0 - pb.h
    band_top = byp_y + rules.enclosure("met3", "capm") - rules.space("capm", "via2")
    if band_top < 2.0:
        raise FlowError(f"lna_fb: CBYP ({d['cbyp']['l']} um) leaves a {byp_y:.2f} um band under it; "
                        "the VSS via2 row needs 2 um (sizing's band_um)")
    byp_p = top.place(cbyp, cx0, byp_y)
    band = top.add("met3", Rect(cx0, 0, outline.x1, byp_y + 0.5))   # CBYP's VSS plate, extended

    # -- substrate ring round everything -------------------------------------------------------
    ring = top.place(guard_ring("p", outline.grown(-margin("p"))))
    rb = ring["bottom"].rect

    # -- MN along the bottom of the column, RF at its left --------------------------------------
    mn = mos(d["mn"]["model"], d["mn"]["w"], d["mn"]["l"], d["mn"]["nf"])
    rf = res_high_po(d["rf"]["model"], d["rf"]["l"])
    rf_x = cx0 + 0.3
    mn_x = rules.snap(rf_x + rf.bbox_of("poly").x1 + RES_TO_NDIFF)
    mn_y = rb.y1 - RING_OVERLAP - mn.pins["S"].rect.y0
    mnp = top.place(mn, mn_x, mn_y)
    rf_y = mnp["D"].rect.y0 - rf.pins["R0"].rect.y0
    rfp = top.place(rf, rf_x, rf_y)
    # VSS: via1/via2 stacks on separate met2 pads along MN's source bus up into the band (a
    # continuous via-row-fed met2 strap is lumped end to end by Magic's extresist)
    sb = mnp["S"].rect
    pad, pitch = 1.0, 2.0
    x = sb.x0
    while x + pad <= sb.x1 + 1e-9:
        cell = Rect(x, sb.y0, x + pad, sb.y1)
        top.add("met2", cell)
        _via1(top, cell)
        _cuts_between(top, "via2", Rect(cell.x0, cell.y0, cell.x1, min(cell.y1, band_top)),
                      ("met2", "met3"))
        x = rules.snap(x + pitch)
    # OUT: MN's drain bus to RF's bottom head; GN: MN's gate bus to RF's top head
    dn, gn = mnp["D"].rect, mnp["G"].rect
    r0, r1 = rfp["R0"].rect, rfp["R1"].rect
    top.add("met2", Rect(r0.x0, dn.y0, dn.x0, dn.y1))
    _via1(top, Rect(r0.x0, max(dn.y0, r0.y0), r0.x1, min(dn.y1, r0.y1)))
    top.add("met1", Rect(r1.x0, gn.y0, gn.x0, gn.y1))
    top.add("met1", Rect(r1.x0, min(gn.y0, r1.y0), r1.x1, max(gn.y1, r1.y1)))

    # -- MP (two rows) in its n-ring above MN --------------------------------------------------
    # a wide shared source bus: it carries MP's current along the device (Magic's extresist lumps
    # a via-row-fed met2 strap into one end-to-end resistor, so the bus itself is made wide)
    mp = mos(d["mp"]["model"], d["mp"]["w"], d["mp"]["l"], d["mp"]["nf"], rows=2, source_bus=MP_SOURCE_BUS)
    body = Rect(mp.pins["B"].rect.x0, mp.pins["G"].rect.y0,
                mp.pins["G_strap"].rect.x1, mp.pins["G_top"].rect.y1)
    nring_local = body.grown(DEVICE_GAP)
    # MP's n-ring (and its well) right of RF; MP's drain strap hangs left of the ring
    rf_right = rfp["R0"].rect.x1 + 1.0
    mp_x = rules.snap(max(cx0 + 4.0, rf_right + RING_WIDTH + rules.enclosure("nwell", "ntap") + DEVICE_GAP + 0.5) - body.x0)
    mp_y = gn.y1 + ROW_SPACE + RING_WIDTH - nring_local.y0
    mpp = top.place(mp, mp_x, mp_y)
    nring = top.place(guard_ring("n", nring_local.moved(mp_x, mp_y)))
    # OUT: MP's drain strap down to MN's drain bus
    dp = mpp["D"].rect
    top.add("met2", Rect(dp.x0, dn.y0, dp.x1, dp.y1))
    # GN and GP gate buses doubled in met2 (their end-fed met1 resistance is gate noise); GN's
    # strap stops short of MP's drain strap coming down (OUT)
    for x0, x1 in ((gn.x0, dp.x0 - ROW_SPACE), (max(gn.x0, dp.x1 + ROW_SPACE), gn.x1)):
        if x1 - x0 > 1.0:
            top.add("met2", Rect(x0, gn.y0, x1, gn.y1))
            _via1(top, Rect(x0, gn.y0, x1, gn.y1))
    for bus in (mpp["G_top"].rect, mpp["G"].rect):
        top.add("met2", Rect(bus.x0 + ROW_SPACE, bus.y0, bus.x1, bus.y1))
        _via1(top, Rect(bus.x0 + ROW_SPACE, bus.y0, bus.x1, bus.y1))
    # VDD: MP's source bus to the n-ring's left side (met1), a met2 strap on it fed from the right
    sp = mpp["S"].rect
    top.add("met1", Rect(nring["left"].rect.x0, sp.y0, sp.x0, sp.y1))
    gs = mpp["G_strap"].rect
    vdd_x0 = gs.x1 + 0.5
    vdd_trunk = Rect(vdd_x0, sp.y0, vdd_x0 + SUPPLY, lane.y1 - 0.5)
    # the trunk lands on a met1 bridge from MP's source bus over the n-ring's right side; the
    # bus crosses MP's gate strap in met2 (the strap is met1)
    top.add("met1", Rect(gs.x1 + ROW_SPACE, sp.y0, vdd_trunk.x1, sp.y1))
    top.add("met2", Rect(gs.x0 - 1.0, sp.y0, vdd_trunk.x1, sp.y1))
    _via1(top, Rect(gs.x0 - 1.0, sp.y0, gs.x0 - ROW_SPACE, sp.y1))
    _via1(top, Rect(gs.x1 + ROW_SPACE, sp.y0, vdd_trunk.x1, sp.y1))
    top.add("met2", vdd_trunk)

    # -- top lane: the GN, GP and VDD stacks ----------------------------------------------------
    sy0, sy1 = lane.y0 + CAPM_CLEAR, lane.y1 - CAPM_CLEAR
    if sy1 - sy0 < STACK:
        raise FlowError(f"lna_fb: top lane {TOP_LANE} um leaves no room for a {STACK} um stack")
    sy = rules.snap((sy0 + sy1) / 2 - STACK / 2)
    # VDD: CBYP's top plate up an arm to a met4..met2 stack on the trunk; met1 too, for the west wire
    vdd_stack = Rect(vdd_trunk.x0, sy, vdd_trunk.x1, sy + STACK)
    top.stack("met1", "met4", vdd_stack)
    bt = byp_p["C0"].rect
    vdd_arm = top.add("met4", Rect(vdd_stack.x0, bt.y1 - 1.0, vdd_stack.x1, vdd_stack.y1))
    # GP: CP's top plate down an arm to a met4..met2 stack; a trunk down to MP's top gate bus
    gpt = mpp["G_top"].rect
    gp_x0 = rules.snap(cx0 + 20.0)
    gp_stack = Rect(gp_x0, sy, gp_x0 + STACK, sy + STACK)
    top.stack("met2", "met4", gp_stack)
    ct = cp_p["C0"].rect
    top.add("met4", Rect(gp_stack.x0, gp_stack.y0, gp_stack.x1, ct.y0 + 1.0))
    # (it lands on G_top's met2 strap, whose via row is the connection)
    gp_trunk = top.add("met2", Rect(gp_x0 + 0.5, gpt.y0, gp_x0 + 0.5 + WIRE * 2, gp_stack.y0))
    # GN: CIN's top plate over the west lane into the top lane, down onto a met3 tab of CP's
    # bottom plate (both GN)
    gn_tab = top.add("met3", Rect(cx0 + 0.5, sy, cx0 + 0.5 + STACK, cp_y + 0.5))
    top.add("met4", Rect(cin_p["C0"].rect.x1 - 1.0, sy, gn_tab.x1, sy + STACK))
    _cuts_between(top, "via3", Rect(gn_tab.x0, sy, gn_tab.x1, sy + STACK), ("met3", "met4"))

    # -- west lane: GN's stack down at the bottom onto RF's top head -----------------------------
    wl = Rect(pc.w, 0, cx0, height)
    wx0 = rules.snap(wl.x0 + CAPM_CLEAR - rules.enclosure("met3", "capm"))
    gn_stack = Rect(wx0, r1.y0, wx0 + STACK, r1.y0 + STACK)
    if gn_stack.x1 > cx0 + rules.enclosure("met3", "capm") - CAPM_CLEAR:
        raise FlowError(f"lna_fb: west lane {WEST_LANE} um too narrow for GN's stack")
    top.stack("met1", "met4", gn_stack)
    top.add("met4", Rect(cin_p["C0"].rect.x1 - 1.0, gn_stack.y0, gn_stack.x1, gn_stack.y1))
    top.add("met1", Rect(gn_stack.x1 - 0.5, r1.y0, r1.x1, r1.y0 + STACK))
    top.label("GN", "met1", Rect(gn_stack.x1, r1.y0, r1.x0, r1.y0 + STACK))

    # -- the bias cluster under CIN's right edge --------------------------------------------------
    xc = rules.snap(pc.w - 24.0)
    mnr = mos(d["mnr"]["model"], d["mnr"]["w"], d["mnr"]["l"], d["mnr"]["nf"])
    mn2 = mos(d["mn2"]["model"], d["mn2"]["w"], d["mn2"]["l"], d["mn2"]["nf"])
    nr = top.place(mnr, xc, mn_y)
    n2 = top.place(mn2, rules.snap(nr["B"].rect.x1 + 1.0), mn_y)
    # BN: the two gate buses joined; MNR's drain up to its gate (diode)
    top.add("met1", Rect(nr["G"].rect.x0, nr["G"].rect.y0, n2["G"].rect.x1, nr["G"].rect.y1))
    ndr = nr["D"].rect
    riser = top.add("met2", Rect(ndr.x0, ndr.y0, ndr.x0 + WIRE, nr["G"].rect.y1))
    _via1(top, Rect(riser.x0, nr["G"].rect.y0, riser.x1, nr["G"].rect.y1))
    # RREF right of MN2: bottom head on the BN gate bus, top head to VDD
    rref = res_high_po(d["rref"]["model"], d["rref"]["l"])
    rref_x = rules.snap(n2["B"].rect.x1 + RES_TO_NDIFF + 0.5)
    rrefp = top.place(rref, rref_x, nr["G"].rect.y0 - rref.pins["R0"].rect.y0)
    top.add("met1", Rect(n2["G"].rect.x1, nr["G"].rect.y0, rrefp["R0"].rect.x1, nr["G"].rect.y1))
    # MPR in its own n-ring above MNR/MN2
    mpr = mos(d["mpr"]["model"], d["mpr"]["w"], d["mpr"]["l"], d["mpr"]["nf"])
    pbody = Rect(mpr.pins["B"].rect.x0, mpr.pins["S"].rect.y0, mpr.pins["B"].rect.x1, mpr.pins["G"].rect.y1)
    pring_local = pbody.grown(DEVICE_GAP)
    mpr_x = xc - pbody.x0
    mpr_y = nr["G"].rect.y1 + ROW_SPACE + RING_WIDTH - pring_local.y0 + 0.5
    prp = top.place(mpr, mpr_x, mpr_y)
    pring = top.place(guard_ring("n", pring_local.moved(mpr_x, mpr_y)))
    top.add("met1", Rect(pring["left"].rect.x0, prp["S"].rect.y0, prp["S"].rect.x0, prp["S"].rect.y1))
    # MPR diode: drain up to gate; BP down to MN2's drain
    pdr, pg = prp["D"].rect, prp["G"].rect
    priser = top.add("met2", Rect(pdr.x1 - WIRE, pdr.y0, pdr.x1, pg.y1))
    _via1(top, Rect(priser.x0, pg.y0, priser.x1, pg.y1))
    n2d = n2["D"].rect
    bp_down = top.add("met2", Rect(n2d.x0, n2d.y0, n2d.x0 + WIRE, pdr.y1))
    top.add("met2", Rect(pdr.x0, pdr.y0, max(bp_down.x1, pdr.x1), pdr.y1))
    # RBP right of the cluster: bottom head on BP, top head to GP
    rbp = res_high_po(d["rbp"]["model"], d["rbp"]["l"])
    rbp_x = rules.snap(max(rrefp["R0"].rect.x1, pring["right"].rect.x1) + 2.5)
    rbpp = top.place(rbp, rbp_x, pdr.y0 - rbp.pins["R0"].rect.y0)
    rb0, rb1 = rbpp["R0"].rect, rbpp["R1"].rect
    top.add("met2", Rect(pdr.x1, pdr.y0, rb0.x1, pdr.y1))
    _via1(top, Rect(rb0.x0, pdr.y0, rb0.x1, pdr.y1))

    # -- west lane risers: VDD (met1) and GP (met2) from the top lane down to the cluster ---------
    # VDD: met1 west along the top lane from its stack, down the west lane, west to RREF's top
    # head and the cluster n-ring's top side
    vx = rules.snap(gn_stack.x0)
    vw_y = rules.snap(sy + 1.0)           # on the VDD stack's met1; the GN/GP stacks have none
    top.add("met1", Rect(vx, vw_y, vdd_stack.x1, vw_y + WIRE))
    r1t = rrefp["R1"].rect
    pt = pring["top"].rect
    vdd_low = rules.snap(max(r1t.y1, pt.y1) + 2.0)
    top.add("met1", Rect(vx, vdd_low, vx + WIRE, vw_y + WIRE))
    top.add("met1", Rect(pt.x0, vdd_low, vx + WIRE, vdd_low + WIRE))
    top.add("met1", Rect(pt.x0, pt.y0, pt.x0 + WIRE, vdd_low + WIRE))
    top.add("met1", Rect(r1t.x0, r1t.y0, r1t.x1, vdd_low + WIRE))
    # GP: met2 west along the top lane, down the west lane, west to RBP's top head
    gx = rules.snap(vx + WIRE + 0.5)
    gw_y = rules.snap(sy + 0.3)
    top.add("met2", Rect(gx, gw_y, gp_stack.x0, gw_y + WIRE))
    top.add("met2", Rect(gx, rb1.y0, gx + WIRE, gw_y + WIRE))
    top.add("met2", Rect(rb1.x0, rb1.y0, gx + WIRE, rb1.y0 + WIRE * 2))
    _via1(top, Rect(rb1.x0, rb1.y0, rb1.x1, rb1.y0 + WIRE * 2))
    if rb1.y0 < vdd_low + WIRE + 0.5:
        raise FlowError("lna_fb: RBP's top head sits below the VDD west wire")

    # -- pins -----------------------------------------------------------------------------------
    cb = cin_p["C1"].rect
    top.pin("IN", "met3", Rect(cb.x0 + 1, cb.cy - 1, cb.x0 + 3, cb.cy + 1))
    top.pin("OUT", "met2", Rect(dn.x1 - 1.5, dn.y0, dn.x1, dn.y1))
    top.pin("VDD", "met4", Rect(vdd_arm.x0, vdd_stack.y0, vdd_arm.x1, vdd_stack.y1))
    # at the band's middle: where Magic's extresist puts the net's node on the plate-and-band
    # tile, so the RC view and the squares count share one electrode (docs/tool-notes.md)
    top.pin("VSS", "met3", Rect(band.cx - 1.5, band.y0, band.cx + 1.5, band.y1))
    top.label("GP", "met2", gp_trunk)
    top.label("BP", "met2", bp_down)
    top.label("BN", "met2", riser)
    return top


def _via1(blk: Block, rect: Rect):
    """via (met1-met2) cuts inside rect, which both metals already cover."""
    _cuts_between(blk, "via", rect, ("met1", "met2"))


def _cuts_between(blk: Block, cut: str, rect: Rect, metals: tuple[str, str]):
    margin = max(rules.enclosure(m, cut, end=True) for m in metals)
    blk.cuts(cut, rect.grown(-margin))
