"""lna_fb: inverter LNA with resistive shunt feedback, laid out from params/lna_fb.yaml.

Floor plan (x right, y up): the input cap CIN fills the left square; the bypass cap CBYP sits
top right; the active devices sit in the notch under CBYP, away from the IN plate:
MN at the bottom (its source bus on the substrate ring = VSS), MP above it in an n-tap ring
(its source bus on the ring = VDD), RF right of MN. One p+ substrate ring runs round the whole
cell under the cap plates. CIN's top plate (G) comes over in met4 to a via stack onto the G
trunk; CBYP's top plate (VDD) comes down in met4 to a stack onto the n-ring; its bottom
plate (VSS) has a tab with a stack onto the substrate ring.
Pins: IN (met3, CIN bottom plate), OUT (met2), VDD (met4), VSS (met2).
"""
from .. import cellparams
from . import rules
from .block import Block, Rect
from .cap_mim import cap_mim
from .guard_ring import WIDTH as RING_WIDTH, guard_ring, margin
from .mos import mos
from .res_high_po import res_high_po

STACK = 2.0  # side of a via-stack landing (met2..met4), um
ARM = 2.0  # width of the met4 arms from the cap top plates, um
DEVICE_GAP = 1.0  # clear space from a tap ring's inner edge to device shapes, um
ROW_SPACE = 0.3  # met1 clearance between neighbouring buses of different nets (>= m1.3ab)
RING_OVERLAP = 0.2  # MN source bus overlap onto the substrate ring's met1, um
RES_CLEAR = 1.5  # x clearance from the n-ring to the feedback resistor (> rpm + rpm.3), um


def build(params: dict | None = None) -> Block:
    p = params or cellparams.load("lna_fb")
    d = p["devices"]
    top = Block(p["cell"])

    # -- capacitors define the outline ---------------------------------------------------------
    cin = cap_mim(d["cin"]["model"], d["cin"]["w"], d["cin"]["l"])
    cbyp = cap_mim(d["cbyp"]["model"], d["cbyp"]["w"], d["cbyp"]["l"])
    cin_plate = cin.pins["C1"].rect
    byp_plate = cbyp.pins["C1"].rect
    plate_gap = rules.space("mim_plate", "met3")
    height = max(cin_plate.h, byp_plate.h)
    cin_pins = top.place(cin, 0, height - cin_plate.h)
    byp_x = cin_plate.w + plate_gap
    byp_pins = top.place(cbyp, byp_x, height - byp_plate.h)
    outline = Rect(0, 0, byp_x + byp_plate.w, height)
    notch = Rect(byp_x, 0, outline.x1, byp_pins["C1"].rect.y0 - plate_gap)  # met3-free zone

    # -- substrate ring round everything (outer implant edge on the outline) -----------------
    ring_inner = outline.grown(-margin("p"))
    ring = top.place(guard_ring("p", ring_inner))

    # -- MN: source bus overlaps the ring's bottom side (VSS) ---------------------------------
    mn = mos(d["mn"]["model"], d["mn"]["w"], d["mn"]["l"], d["mn"]["nf"])
    mn_x = notch.x0 + STACK + DEVICE_GAP + 2 * ROW_SPACE  # room for MP's drain strap on the left
    mn_y = ring["bottom"].rect.y1 - RING_OVERLAP - mn.pins["S"].rect.y0
    mnp = top.place(mn, mn_x, mn_y)

    # -- MP in its n-tap ring, above MN's gate bus ---------------------------------------------
    mp = mos(d["mp"]["model"], d["mp"]["w"], d["mp"]["l"], d["mp"]["nf"], rows=2)
    body = Rect(mp.pins["B"].rect.x0, mp.pins["G"].rect.y0,
                mp.pins["G_strap"].rect.x1, mp.pins["G_top"].rect.y1)
    nring_local = body.grown(DEVICE_GAP)
    mp_y = mnp["G"].rect.y1 + ROW_SPACE + RING_WIDTH - nring_local.y0
    mpp = top.place(mp, mn_x, mp_y)
    nring = top.place(guard_ring("n", nring_local.moved(mn_x, mp_y)))

    # -- RF right of MN: R0 on MN's drain bus level, R1 on MN's gate bus level ----------------
    rf = res_high_po(d["rf"]["model"], d["rf"]["l"])
    nwell_x1 = nring["right"].rect.x1 + rules.enclosure("nwell", "ntap")
    rf_x = nwell_x1 + RES_CLEAR
    rf_y = mnp["D"].rect.y0 - rf.pins["R0"].rect.y0
    rfp = top.place(rf, rf_x, rf_y)

    # -- G: MN gate bus out to R1, met2 trunk up past MP's gate strap to the CIN arm -----------
    g_bus = mnp["G"].rect
    top.add("met1", Rect(g_bus.x1, g_bus.y0, rfp["R1"].rect.x1, g_bus.y1))
    g_trunk_x0 = mpp["G_strap"].rect.x0
    g_trunk_w = mpp["G_strap"].rect.w
    g_island_y = nring["top"].rect.y1 + 2 * STACK
    g_trunk = top.add("met2", Rect(g_trunk_x0, g_bus.y0, g_trunk_x0 + g_trunk_w, g_island_y))
    _via1(top, Rect(g_trunk.x0, g_bus.y0, g_trunk.x1, g_bus.y1))
    _via1(top, Rect(g_trunk.x0, mpp["G"].rect.y1 + 1.0, g_trunk.x1, mpp["G_top"].rect.y0 - 1.0))
    g_stack = Rect(g_trunk.cx - STACK / 2, g_island_y, g_trunk.cx + STACK / 2, g_island_y + STACK)
    top.stack("met2", "met4", g_stack)
    top.label("G", "met2", g_trunk)
    cin_top = cin_pins["C0"].rect
    top.add("met4", Rect(cin_top.x1 - ARM, g_stack.y0, g_stack.x1, g_stack.y1))

    # -- OUT: MN drain bus left to MP's drain strap, and right onto R0 -------------------------
    dn, dp = mnp["D"].rect, mpp["D"].rect
    top.add("met2", Rect(dp.x0, dn.y0, dn.x1, dn.y1))
    top.add("met2", Rect(dp.x0, dn.y0, dp.x1, dp.y1))
    r0 = rfp["R0"].rect
    out_bus = top.add("met2", Rect(dn.x1, dn.y0, r0.x1, dn.y1))
    _via1(top, Rect(r0.x0, dn.y0, r0.x1, dn.y1))

    # -- VDD: MP source bus to the n-ring; ring top -> met2 -> stack -> met4 arm -> CBYP top ----
    sp = mpp["S"].rect
    top.add("met1", Rect(nring["left"].rect.x0, sp.y0, sp.x0, sp.y1))
    ntop = nring["top"].rect
    vdd_x0 = ntop.x0 + DEVICE_GAP
    vdd_stack_y = g_stack.y1 + 2 * STACK
    vdd_riser = top.add("met2", Rect(vdd_x0, ntop.y0, vdd_x0 + STACK / 2, vdd_stack_y))
    _via1(top, Rect(vdd_riser.x0, ntop.y0, vdd_riser.x1, ntop.y1))
    vdd_stack = Rect(vdd_x0, vdd_stack_y, vdd_x0 + STACK, vdd_stack_y + STACK)
    top.stack("met2", "met4", vdd_stack)
    byp_top = byp_pins["C0"].rect
    vdd_arm = top.add("met4", Rect(vdd_stack.x0, vdd_stack.y0, vdd_stack.x1, byp_top.y0 + ARM))

    # -- VSS: CBYP bottom-plate tab -> met2 -> substrate ring's right side ----------------------
    rside = ring["right"].rect
    byp_bottom = byp_pins["C1"].rect
    tab = Rect(rside.x0 - 2 * STACK, byp_bottom.y0 - STACK, rside.x1, byp_bottom.y0)
    top.add("met3", tab)
    via2_room = Rect(tab.x0, tab.y0, tab.x1, byp_pins["C0"].rect.y0 - rules.space("capm", "via2"))
    top.add("met2", tab)
    _cuts_between(top, "via2", via2_room, ("met2", "met3"))
    _via1(top, Rect(rside.x0, tab.y0, rside.x1, tab.y1))

    # -- pins -----------------------------------------------------------------------------------
    cin_plate_at = cin_pins["C1"].rect
    top.pin("IN", "met3", Rect(cin_plate_at.x0 + 1, cin_plate_at.cy - 1,
                               cin_plate_at.x0 + 3, cin_plate_at.cy + 1))
    top.pin("OUT", "met2", Rect(out_bus.x0, out_bus.y0, out_bus.x0 + 1.5, out_bus.y1))
    top.pin("VDD", "met4", Rect(vdd_arm.x0, vdd_arm.y0, vdd_arm.x1, vdd_arm.y0 + STACK))
    top.pin("VSS", "met2", tab)
    return top


def _via1(blk: Block, rect: Rect):
    """via (met1-met2) cuts inside rect, which both metals already cover."""
    _cuts_between(blk, "via", rect, ("met1", "met2"))


def _cuts_between(blk: Block, cut: str, rect: Rect, metals: tuple[str, str]):
    margin = max(rules.enclosure(m, cut, end=True) for m in metals)
    blk.cuts(cut, rect.grown(-margin))
