"""lna_fb: inverter LNA, split gates on MiM couplers, RF DC-blocked by CF, from params/lna_fb.yaml.

Floor plan (x right, y up; capm sides from the params, everything else follows):

    +------------------+--------+-----------------------+
    |                  | GN     |                       |
    |   CIN            |  (MN)  |   CP                  |
    |                  | GP     |   (RPD RBN RPU RREF,  |
    |                  |  (MP)  |    MNR under it)      |
    |                  | FB isl +--------------+--------+
    |                  +--------+              |        |
    +------------------+   CF                  | CBYP   |VSS
    | (strip)          |   (RF under its top)  |        |rim
    +------------------+-----------------------+--------+

CIN, CP and CF share ONE met3 bottom plate (IN), CIN-CF at capm.2a; CBYP (VSS plate) sits at
capm.11 + capm.3 from it, and so does CF from CP (KLayout capm.2b). The pocket between CIN and
CP, above CF, is the one place clear of met3 plates: the top plates' own met3 islands sit there
(each under a met4 arm of its plate, via3 down, via2 onto met2), and the input devices sit right
under them, so a gate is fed straight down onto every gate bar (fingers contacted at both ends,
mos.mos_two_end): MN under GN's comb of islands, MP (in its n-ring) under GP's, RF under FB's
island. CBYP's top plate (VDD) goes up by via4 and over CF in met5 to a pad over MP's first
source band; its VSS plate comes out at the east edge onto the substrate ring.
Sources: MN's source bands west into a VSS column (to the ring's top side), MP's west into a VDD
column (down and along the cell's foot in met1 and up a riser to the bias resistors); drains east
into the OUT column. The bias resistors and MNR sit under CP, east of the pocket. One p+
substrate ring runs round the whole cell under the plates, a p+ strip beside MN (LU.2).
Pins: IN (met3, the shared plate), OUT (met2), VDD (met2, MP's source column), VSS (met2, MN's
source column). Labels (no pin) name GN, GP, FB, BN for the extraction.
"""
from .. import cellparams
from ..errors import FlowError
from . import layers, rules
from .block import Block, Rect
from .cap_mim import cap_mim
from .guard_ring import WIDTH as RING_WIDTH, guard_ring, margin
from .mos import mos, mos_two_end, rows_for, shifted
from .res_high_po import res_high_po

E = rules.enclosure("met3", "capm")          # capm.3: bottom plate round capm
SAME = rules.space("capm")                   # capm.2a: capm to capm on one plate
CLEAR = rules.space("mim_plate", "met3") + E  # capm.11 (Magic): unrelated met3 to capm, 1.34
OTHER = CLEAR + E                            # capm to capm on different plates (1.48)
VDD_M5 = 1.6         # met5 from CBYP's top plate to the pocket, at m5.1: over CF's plate it is
                     # FB's capacitance to VDD
VSS_RIM = 0.5        # CBYP's VSS plate past its capm at the cell's east edge: a via2 column
                     # at capm.8 from the capm
ISLAND_GAP = 0.4     # met3 and met4 between neighbouring islands / plate arms (wide-metal space)
FB_ISLAND = 2.0      # height of CF's island at the pocket's foot
COLUMN = 2.2         # VSS / VDD / OUT met2 columns beside the input devices
COL_GAP = 0.3        # device edge to a column
STRAP = 1.0          # met1 gate straps east of the OUT column (GN, GP to the bias resistors)
NRING_GAP = 0.5      # MP's core to its n-ring's inner edge
DEVICE_SLACK = 1.0   # a row may overhang its island by this much in all (strips fed from above)
RES_PITCH = 2.2      # bias resistor columns (0p35: rpm 1.27 wide, rpm.2 0.84 apart)
WIRE = 1.0           # bias and supply wires
RING_OVERLAP = 0.2   # MNR's source bus onto the substrate ring's met1
FB_STACK_OFF = 0.8   # RF's FB head to its via stack: clear of a 0.6 um moat round the head
# gate-path via2/via3 pitch: past Magic's cifinput merge distance (0.2 um spacing), so that each
# cut is its own extresist contact node (merged, a row becomes one node at its middle)
SPREAD_PITCH = 0.45


def build(params: dict | None = None) -> Block:
    p = params or cellparams.load("lna_fb")
    d = p["devices"]
    need = {"mn", "mp", "mnr", "rref", "rbn", "rpu", "rpd", "rf", "cf", "cin", "cp", "cbyp"}
    missing = need - set(d)
    if missing:
        raise FlowError(f"params/lna_fb.yaml: devices lack {sorted(missing)} (the layout places them all)")
    top = Block(p["cell"])

    # -- the plates define the outline ------------------------------------------------------
    side = {k: (float(d[k]["w"]), float(d[k]["l"])) for k in ("cin", "cp", "cf", "cbyp")}
    (cin_w, cin_l), (cp_w, cp_l), (cf_w, cf_l), (cb_w, cb_l) = (side[k] for k in ("cin", "cp", "cf", "cbyp"))
    W = rules.snap_up(E + cin_w + SAME + cf_w + OTHER + cb_w + VSS_RIM)
    H = rules.snap_up(max(E + cin_l + E, E + cb_l + OTHER + cp_l + E))
    cin_c = Rect(E, H - E - cin_l, E + cin_w, H - E).snapped()
    cp_c = Rect(W - E - cp_w, H - E - cp_l, W - E, H - E).snapped()
    # CF at OTHER under CP: at capm.2a the plates' gap would need met3 right to its ends (KLayout
    # capm.2b), and at CF's east end that met3 would come within capm.11 of CBYP
    cf_c = Rect(cin_c.x1 + SAME, cp_c.y0 - OTHER - cf_l, cin_c.x1 + SAME + cf_w, cp_c.y0 - OTHER).snapped()
    cb_c = Rect(cf_c.x1 + OTHER, E, cf_c.x1 + OTHER + cb_w, E + cb_l).snapped()
    if cf_c.y0 < E:
        raise FlowError(f"lna_fb: CF ({cf_w} x {cf_l}) does not fit under CP ({cp_w} x {cp_l}) in a "
                        f"{H:.2f} um tall cell")
    if cb_c.y1 > cp_c.y0 - OTHER + 1e-6 and cb_c.x0 < cp_c.x1:
        raise FlowError("lna_fb: CBYP reaches CP's plate")
    pocket = Rect(cin_c.x1 + CLEAR, cf_c.y1 + CLEAR, cp_c.x0 - CLEAR, H).snapped()
    if pocket.w < 8.0 or cf_c.x0 > pocket.x0 or cf_c.x1 < pocket.x1:
        raise FlowError(f"lna_fb: the pocket between CIN and CP is {pocket.w:.2f} um wide over CF "
                        f"(CP {cp_w} against CF + CBYP {cf_w} + {cb_w}): no room for the input devices")
    caps = {}
    for key, c in (("cin", cin_c), ("cp", cp_c), ("cf", cf_c), ("cbyp", cb_c)):
        blk = cap_mim(d[key]["model"], side[key][0], side[key][1])
        caps[key] = top.place(blk, c.x0 - E, c.y0 - E)
    # the shared IN plate: bridges across the gaps (CIN-CF, CF-CP); CIN-CF's runs on above CF
    # to cover the plates' capm.2b corner zone
    top.add("met3", Rect(cin_c.x1, cf_c.y0 - E, cf_c.x0, cf_c.y1 + CLEAR))
    top.add("met3", Rect(max(cf_c.x0, cp_c.x0) - E, cf_c.y1, min(cf_c.x1, cp_c.x1) + E, cp_c.y0))
    # CBYP's VSS plate out to the cell's east edge: a via2 column beside its capm
    vss_rim = top.add("met3", Rect(cb_c.x1, cb_c.y0 - E, W, cb_c.y1 + E))

    # -- substrate ring round everything, under the plates ------------------------------------
    outline = Rect(0, 0, W, H)
    ring = top.place(guard_ring("p", outline.grown(-margin("p"))))
    r_top, r_bot = ring["top"].rect, ring["bottom"].rect

    # -- the input devices, stacked in the pocket -------------------------------------------
    max_row = pocket.w + DEVICE_SLACK
    n_rows = rows_for(d["mn"]["nf"], d["mn"]["w"], d["mn"]["l"], max_row)
    ring_side = NRING_GAP + RING_WIDTH + rules.enclosure("nwell", "ntap")
    p_rows = rows_for(d["mp"]["nf"], d["mp"]["w"], d["mp"]["l"], max_row - 2 * ring_side)
    mn = mos_two_end(d["mn"]["model"], d["mn"]["w"], d["mn"]["l"], d["mn"]["nf"], n_rows)
    mp = mos_two_end(d["mp"]["model"], d["mp"]["w"], d["mp"]["l"], d["mp"]["nf"], p_rows)
    fb_isl = Rect(pocket.x0, pocket.y0, pocket.x1, pocket.y0 + FB_ISLAND)
    gp_y0 = fb_isl.y1 + ISLAND_GAP
    mp_x = rules.snap(pocket.cx - mp.core.w / 2)
    mp_y = rules.snap(gp_y0 + ring_side)
    top.place(mp, mp_x, mp_y)
    P = shifted(mp, mp_x, mp_y)
    nring_in = P["core"].grown(NRING_GAP)
    nring = top.place(guard_ring("n", nring_in, met1_sides=("left", "bottom", "top")))
    nwell_top = nring_in.y1 + ring_side - NRING_GAP
    mn_x = rules.snap(pocket.cx - mn.core.w / 2)
    mn_y = rules.snap(nwell_top + rules.space("nwell", "ndiff"))
    top.place(mn, mn_x, mn_y)
    N = shifted(mn, mn_x, mn_y)
    if N["core"].y1 > r_top.y0 - 0.5:
        raise FlowError(f"lna_fb: MN ({n_rows} rows) and MP ({p_rows} rows) need "
                        f"{N['core'].y1 + 0.5 - pocket.y0:.1f} um of the pocket's "
                        f"{r_top.y0 - pocket.y0:.1f} um (CP's side sets it)")
    # the gates' islands are combs: a met3 tooth over each gate strip (via2 down, via3 up) under
    # a met4 tooth of the plate's arm, the arm's spine beside the device (west from CIN, east
    # from CP). Nothing of the gate's met3/met4 lies over the drain bands (Miller capacitance).
    top.add("met3", fb_isl)
    top.add("met4", Rect(fb_isl.x0, cf_c.y1 - 1.0, fb_isl.x1, fb_isl.y1))
    _cuts_between(top, "via3", fb_isl, ("met3", "met4"), SPREAD_PITCH)
    teeth = {}
    for net, strips, spine in (("GN", N["g_strips"], Rect(cin_c.x1 - 1.0, 0, pocket.x0 + 0.6, 0)),
                               ("GP", P["g_strips"], Rect(pocket.x1 - 0.6, 0, cp_c.x0 + 1.0, 0))):
        top.add("met4", Rect(spine.x0, strips[0].y0, spine.x1, strips[-1].y1))
        teeth[net] = []
        for s in strips:
            tooth = Rect(max(s.x0, pocket.x0), s.y0, min(s.x1, pocket.x1), s.y1)
            if tooth.w < 1.0:
                raise FlowError(f"lna_fb: the {net} strip {s} lies outside the pocket")
            teeth[net].append(top.add("met3", tooth))
            top.add("met4", Rect(min(tooth.x0, spine.x0), s.y0, max(tooth.x1, spine.x1), s.y1))
            _cuts_between(top, "via3", tooth, ("met3", "met4"), SPREAD_PITCH)
            _cuts_between(top, "via2", tooth, ("met2", "met3"), SPREAD_PITCH)
    split = rules.snap((P["g_strips"][-1].y1 + N["g_strips"][0].y0) / 2)
    # CBYP's top plate (VDD) has no met3 of its own in reach: via4 up from it, met5 over CF's
    # plate into the pocket, via4 down onto a met4 pad over MP's first source band, via3 to a
    # met3 island, via2 into the band itself
    sb0 = P["s_bands"][0]
    pad = Rect(max(pocket.x0 + 0.3, sb0.x0), sb0.y0,
               min(pocket.x1 - 0.6 - rules.space("met4") - 0.1, sb0.x1), sb0.y1)
    top.add("met3", pad)
    top.add("met4", pad)
    _cuts_between(top, "via2", pad, ("met2", "met3"), SPREAD_PITCH)
    _cuts_between(top, "via3", pad, ("met3", "met4"), SPREAD_PITCH)
    m5w = VDD_M5
    land = Rect(cb_c.x0 + 0.5, cb_c.y1 - 1.0 - 4.0, cb_c.x0 + 0.5 + 8.0, cb_c.y1 - 1.0)
    top.add("met5", Rect(pad.x0, land.y1 - m5w, pad.x0 + m5w, pad.y1))
    top.add("met5", Rect(pad.x0, land.y1 - m5w, land.x1, land.y1))
    top.add("met5", land)
    top.add("met5", pad)
    _cuts_between(top, "via4", pad, ("met4", "met5"))
    _via4_between_via3(top, land)

    # -- columns: sources west (VSS for MN, VDD for MP), drains east (OUT) ---------------------
    west = rules.snap(min(N["core"].x0, nring_in.x0 - RING_WIDTH) - COL_GAP)
    east = rules.snap(max(N["core"].x1, nring_in.x1 + RING_WIDTH) + COL_GAP)
    vss_col = top.add("met2", Rect(west - COLUMN, N["diffs"][0].y0, west, r_top.y1))
    _via1(top, Rect(vss_col.x0, r_top.y0, vss_col.x1, r_top.y1))
    for b in N["s_bands"]:
        top.add("met2", Rect(vss_col.x1 - 0.1, b.y0, b.x0 + 0.1, b.y1))
    for b in P["s_bands"]:
        top.add("met2", Rect(west - 0.1, b.y0, b.x0 + 0.1, b.y1))
        # the n-ring's west side (met1) tied to MP's sources: the well sits at VDD
        lside = nring["left"].rect
        _via1(top, Rect(lside.x0, b.y0, lside.x1, b.y1))
    # a p+ tap down MN's west side under the VSS column: every n-diffusion within 15 um of a
    # substrate tap (LU.2), the ring alone is too far from MN's lower rows
    tap_x1 = rules.snap(N["core"].x0 - rules.space("diff", "tap"))
    tap = Rect(tap_x1 - RING_WIDTH, N["diffs"][0].y0, tap_x1, N["diffs"][-1].y1)
    _ptap(top, tap)
    # its implant up to MN's nsdm edge (no sliver between the two implants)
    top.add("psdm", Rect(tap.x1, tap.y0 - 0.125, N["core"].x0 - rules.enclosure("nsdm", "diff"), tap.y1 + 0.125))
    foot = rules.snap(r_bot.y1 + 0.5)             # the VDD run along the cell's foot
    vdd_col = top.add("met2", Rect(west - COLUMN, foot, west, P["s_bands"][-1].y1))
    # RF under the FB island's west end: its FB head beside a via stack under the island
    rf = res_high_po(d["rf"]["model"], d["rf"]["l"])
    rf_head = rf.pins["R1"].rect
    rf_x = rules.snap(vdd_col.x1 + 1.5 - rf.bbox().x0)
    rf_y = rules.snap(fb_isl.y0 + 1.2 - rf_head.y1)
    rfp = top.place(rf, rf_x, rf_y)
    h1, h0 = rfp["R1"].rect, rfp["R0"].rect
    fb_pad = Rect(h1.x1 + FB_STACK_OFF, fb_isl.y0, h1.x1 + FB_STACK_OFF + 1.5, h1.y1)
    top.add("met1", Rect(h1.x1 - 0.3, fb_pad.y0, fb_pad.x1, fb_pad.y1))
    top.add("met2", fb_pad)
    _via1(top, fb_pad)
    _cuts_between(top, "via2", fb_pad, ("met2", "met3"))
    out_col = top.add("met2", Rect(east, h0.y0, east + COLUMN, N["d_bands"][-1].y1))
    for b in N["d_bands"] + P["d_bands"]:
        top.add("met2", Rect(b.x1 - 0.1, b.y0, out_col.x0 + 0.1, b.y1))
    # RF's OUT head east to the OUT column
    top.add("met2", Rect(h0.x0, h0.y0, out_col.x0 + 0.1, h0.y0 + WIRE * 1.5))
    _via1(top, Rect(h0.x0, h0.y0, h0.x1, h0.y0 + WIRE * 1.5))

    # -- VDD: MP's column down to the foot, east along it (met1) to CBYP's VDD island ---------
    riser_x = rules.snap(cb_c.x1 - 1.0 - COLUMN)
    run = top.add("met1", Rect(vdd_col.x0, foot, riser_x + COLUMN, foot + 2 * WIRE))
    _via1(top, Rect(vdd_col.x0, foot, vdd_col.x1, run.y1))
    # CBYP's VSS rim: via2 onto a met2 strip over the ring's east side, via1 onto the ring
    r_east = ring["right"].rect
    rim2 = top.add("met2", Rect(cb_c.x1 - 0.5, r_bot.y0, W, cb_c.y1))
    _cuts_between(top, "via2", Rect(cb_c.x1 + rules.space("capm", "via2"), cb_c.y0, W, cb_c.y1),
                  ("met2", "met3"))
    _via1(top, Rect(r_east.x0, rim2.y0, r_east.x1, rim2.y1))

    # -- gate straps east of the OUT column: GN and GP to the bias resistors -------------------
    sx0 = rules.snap(out_col.x1 + COL_GAP)
    bus_x1 = sx0 + STRAP
    for b in N["g_buses"] + P["g_buses"]:
        top.add("met1", Rect(b.x1 - 0.1, b.y0, bus_x1, b.y1))
    gn_strap = top.add("met1", Rect(sx0, N["g_buses"][0].y0, bus_x1, N["g_buses"][-1].y1))

    # -- bias resistors under CP: RPD, RBN, RPU (chain), RREF; MNR at the top ----------------
    y_res = rules.snap(pocket.y0)
    x = rules.snap(bus_x1 + 1.0)
    rpd = top.place(res_high_po(d["rpd"]["model"], d["rpd"]["l"]), x, y_res)       # R0 GP, R1 OUT
    top.add("met1", Rect(sx0, y_res + 0.5, bus_x1, P["g_buses"][-1].y1))   # GP strap
    x = rules.snap(x + RES_PITCH)
    rbn_blk = res_high_po(d["rbn"]["model"], d["rbn"]["l"])
    rbn_y = rules.snap(r_top.y0 - 1.0 - rbn_blk.bbox().y1)
    rbn = top.place(rbn_blk, x, rbn_y)                                              # R0 BN, R1 GN
    rpu_model, rpu_l, n_pu = d["rpu"]["model"], d["rpu"]["l"], int(d["rpu"].get("series", 1))
    rpu = []
    for k in range(n_pu):                                   # west to east: RPU(n-1) .. RPU0
        x = rules.snap(x + RES_PITCH)
        rpu.append(top.place(res_high_po(rpu_model, rpu_l), x, y_res))
    rpu_top = rpu[0]["R1"].rect
    if rpu_top.y1 > r_top.y0 - 1.0:
        raise FlowError(f"lna_fb: RPU units (l = {rpu_l}) are taller than the cell")
    n_ref = int(d["rref"].get("units", 1))
    rref = []
    for k in range(n_ref):
        x = rules.snap(x + RES_PITCH)
        rref.append(top.place(res_high_po(d["rref"]["model"], d["rref"]["l"]), x, y_res))  # R0 VDD, R1 BN
    if rref and rref[-1]["R0"].rect.x1 > riser_x - 1.0:
        raise FlowError("lna_fb: the bias resistors run into the VDD riser under CBYP")
    # GP: the strap, RPD's foot and the chain's last unit's foot, in met1 along the heads
    foot_y = (y_res + 0.5, y_res + 0.5 + WIRE)
    top.add("met1", Rect(sx0, foot_y[0], rpu[0]["R0"].rect.x1, foot_y[1]))
    # the chain: unit j (west to east) is RPU(n-1-j); RPU(k) runs top->bottom for odd k, so the
    # units pair at the top (RPU(k+1) start = RPU(k) end, k even) and at the foot (k odd)
    for j in range(n_pu - 1):
        k = n_pu - 1 - j                                   # this unit is RPU(k), its east one RPU(k-1)
        head = "R1" if k % 2 == 1 else "R0"
        a, b = rpu[j][head].rect, rpu[j + 1][head].rect
        top.add("met1", Rect(a.x0, a.y0 + 0.5, b.x1, a.y0 + 0.5 + WIRE))
    if n_pu % 2 == 1:
        raise FlowError(f"lna_fb: RPU series {n_pu}: the chain's ends must both be at the foot (even count)")
    # VDD: RPU0's foot, the RREF feet, east to the riser; the riser down to the VDD island
    top.add("met1", Rect(rpu[-1]["R0"].rect.x0, foot_y[0], riser_x + COLUMN, foot_y[1]))
    top.add("met2", Rect(riser_x, run.y0, riser_x + COLUMN, foot_y[1]))
    _via1(top, Rect(riser_x, foot_y[0], riser_x + COLUMN, foot_y[1]))
    _via1(top, Rect(riser_x, run.y0, riser_x + COLUMN, run.y1))
    # RPD's top head (OUT) west to the OUT column, in met2 over the GP strap
    o = rpd["R1"].rect
    top.add("met2", Rect(out_col.x1 - 0.1, o.y0, o.x1, o.y0 + WIRE))
    _via1(top, Rect(o.x0, o.y0, o.x1, o.y0 + WIRE))
    # RBN's top head (GN) west to the GN strap, met2 with via1 at both ends
    g = rbn["R1"].rect
    top.add("met2", Rect(sx0, g.y1 - WIRE, g.x1, g.y1))
    _via1(top, Rect(sx0, g.y1 - WIRE, bus_x1, g.y1))
    _via1(top, Rect(g.x0, g.y1 - WIRE, g.x1, g.y1))
    top.add("met1", Rect(sx0, min(gn_strap.y1, g.y1 - WIRE), bus_x1, g.y1))
    # BN: RREF tops joined in met1, up in met2 to the BN wire from RBN's foot to MNR
    bn_y = rbn["R0"].rect.y0 + 0.5
    tops = [r["R1"].rect for r in rref]
    if tops:
        top.add("met1", Rect(tops[0].x0, tops[0].y0 + 0.5, tops[-1].x1, tops[0].y0 + 0.5 + WIRE))
    mnr = mos(d["mnr"]["model"], d["mnr"]["w"], d["mnr"]["l"], d["mnr"]["nf"])
    sb = mnr.pins["S"].rect
    mnr_x = rules.snap((tops[-1].x1 if tops else x) + 3.0 - mnr.bbox().x0)
    mnr_y = rules.snap(r_top.y0 + RING_OVERLAP + sb.y0)    # mirrored: S bus up on the ring
    nr = top.place(mnr, mnr_x, mnr_y, mirror_y=True)
    if nr["B"].rect.x1 > W - margin("p") - 1.0:
        raise FlowError("lna_fb: MNR runs into the ring's east side")
    # MNR's source to the VSS column in met2 over the ring's top side (via1 all along): on the
    # ring's met1 alone MNR's current lifts its source ~3.7 mV over MN's sources, which MN reads
    # as Vgs (+2.6% current against the schematic)
    ns = nr["S"].rect
    strap = top.add("met2", Rect(vss_col.x0, r_top.y0, ns.x1, r_top.y1))
    _via1(top, Rect(vss_col.x1 + rules.space("via"), strap.y0, strap.x1, strap.y1))  # the column has its own
    # east of the gate straps the strap widens down to m2.2 from RBN's GN wire
    top.add("met2", Rect(sx0, g.y1 + rules.space("met2"), ns.x1, r_top.y1))
    ng, nd = nr["G"].rect, nr["D"].rect
    diode = top.add("met2", Rect(nd.x0, ng.y0, nd.x0 + WIRE, nd.y1))     # drain to gate (BN)
    _via1(top, Rect(diode.x0, ng.y0, diode.x1, ng.y1))
    bn_wire = top.add("met2", Rect(rbn["R0"].rect.x0, bn_y, diode.x1, bn_y + WIRE))
    top.add("met2", Rect(diode.x0, bn_wire.y0, diode.x1, ng.y1))
    b0 = rbn["R0"].rect
    _via1(top, Rect(b0.x0, bn_y, b0.x1, bn_y + WIRE))
    if tops:
        riser_bn = top.add("met2", Rect(tops[-1].x0, tops[-1].y0 + 0.5, tops[-1].x1, bn_wire.y1))
        _via1(top, Rect(riser_bn.x0, tops[-1].y0 + 0.5, riser_bn.x1, tops[-1].y0 + 0.5 + WIRE))

    # -- pins and net labels ----------------------------------------------------------------
    ib = caps["cin"]["C1"].rect
    top.pin("IN", "met3", Rect(ib.x0 + 1, ib.cy - 1, ib.x0 + 3, ib.cy + 1))
    mid_n = N["s_bands"][len(N["s_bands"]) // 2]
    top.pin("VSS", "met2", Rect(vss_col.x0, mid_n.y0, vss_col.x1, mid_n.y1))
    mid_p = P["s_bands"][len(P["s_bands"]) // 2]
    top.pin("VDD", "met2", Rect(vdd_col.x0, mid_p.y0, vdd_col.x1, mid_p.y1))
    top.pin("OUT", "met2", Rect(out_col.x0, split - 1.0, out_col.x1, split + 1.0))
    top.label("GN", "met3", teeth["GN"][0])
    top.label("GP", "met3", teeth["GP"][-1])
    top.label("FB", "met3", fb_isl)
    top.label("BN", "met2", bn_wire)
    return top


def _ptap(blk: Block, tap: Rect):
    """A p+ substrate tap strip with licon, li, mcon and met1 up to a via1 row: under a VSS met2."""
    blk.add("tap", tap)
    blk.add("psdm", tap.grown(rules.enclosure("psdm", "tap")))
    lic = rules.cut("licon")
    inner = Rect(tap.cx - lic / 2, tap.y0 + rules.enclosure("tap", "licon", end=True),
                 tap.cx + lic / 2, tap.y1 - rules.enclosure("tap", "licon", end=True))
    blk.cuts("licon", inner)
    blk.add("li", tap)
    blk.cuts("mcon", inner)
    blk.add("met1", tap)
    _via1(blk, tap)


def _via4_between_via3(blk: Block, region: Rect):
    """via4 on a MiM top plate, each in the middle of a square of the plate's via3 grid: Magic
    reads a via4 over a MiM contact (via3 on capm) as a cut through that contact (capm.4)."""
    lay, dt = layers.gds("via3")
    centres = sorted({(round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3),
                       round((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2, 3))
                      for p in blk.cell.polygons if (p.layer, p.datatype) == (lay, dt)})
    size = rules.cut("via4")
    pitch = size + rules.space("via4")
    inner = region.grown(-rules.enclosure("met5", "via4"))
    placed = []
    for x, y in centres:
        cx, cy = x + 1.0, y + 1.0
        box = Rect(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        inside = box.x0 >= inner.x0 and box.x1 <= inner.x1 and box.y0 >= inner.y0 and box.y1 <= inner.y1
        if inside and all(abs(cx - a) >= pitch - 1e-6 or abs(cy - b) >= pitch - 1e-6 for a, b in placed):
            blk.add("via4", box)
            placed.append((cx, cy))
    if not placed:
        raise FlowError(f"lna_fb: no room for a via4 between the MiM contacts in {region}")


def _via1(blk: Block, rect: Rect):
    """via (met1-met2) cuts inside rect, which both metals already cover."""
    _cuts_between(blk, "via", rect, ("met1", "met2"))


def _cuts_between(blk: Block, cut: str, rect: Rect, metals: tuple[str, str], pitch=None):
    margin_ = max(rules.enclosure(m, cut, end=True) for m in metals)
    blk.cuts(cut, rect.grown(-margin_), pitch, pitch)
