"""sky130A design rules (um) as named constants, the one place the generators read them.

Values are from the Magic tech file (libs.tech/magic/sky130A.tech, `drc` section, full style)
and the KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc); the rule id is in each comment.
Where the two differ the stricter one is kept and the comment says so.
Lookups: width("met1"), space("licon", "gate"), enclosure("li", "licon"),
enclosure("li", "licon", end=True) for the larger one-direction value, extension("poly", "diff").
"""
from ..errors import FlowError

GRID = 0.005  # x.1b manufacturing grid

# Minimum width of a drawn shape.
WIDTH = {
    "diff": 0.15,  # difftap.1
    "tap": 0.15,  # difftap.1
    "nwell": 0.84,  # nwell.1
    "poly": 0.15,  # poly.1a
    "li": 0.17,  # li.1
    "met1": 0.14,  # m1.1
    "met2": 0.14,  # m2.1
    "met3": 0.30,  # m3.1
    "met4": 0.30,  # m4.1
    "nsdm": 0.38,  # nsd.1
    "psdm": 0.38,  # psd.1
    "lvtn": 0.38,  # lvtn.1a
    "npc": 0.27,  # npc.1
    "rpm": 1.27,  # rpm.1a
    "capm": 1.00,  # capm.1
    "met5": 1.60,  # m5.1
}

# Cuts have one exact size (square), except the poly-resistor licon slot.
CUT = {
    "licon": 0.17,  # licon.1
    "mcon": 0.17,  # ct.1
    "via": 0.15,  # via.1a
    "via2": 0.20,  # via2.1a
    "via3": 0.20,  # via3.1
    "via4": 0.80,  # via4.1
}
RES_LICON_SLOT = (0.19, 2.0)  # licon.1b, licon.1c: poly-resistor contact slot (w, l)

# Minimum spacing; symmetric in the pair. "gate" = poly over diff, "poly_licon" = licon on poly,
# "diff_licon" = licon on diff/tap, "res_poly" = high-resistance poly incl. its heads,
# "mim_plate" = met3 under capm (bottom plate).
SPACE = {
    ("diff", "diff"): 0.27,  # difftap.3
    ("tap", "tap"): 0.27,  # difftap.3
    ("diff", "tap"): 0.27,  # difftap.3 (not butting)
    ("nwell", "nwell"): 1.27,  # nwell.2a
    ("nwell", "ndiff"): 0.34,  # difftap.9
    ("nwell", "ptap"): 0.13,  # difftap.11
    ("poly", "poly"): 0.21,  # poly.2
    ("poly", "diff"): 0.075,  # poly.4
    ("licon", "licon"): 0.17,  # licon.2
    ("res_licon", "res_licon"): 0.35,  # licon.2b (slots)
    ("diff_licon", "gate"): 0.055,  # licon.11
    ("poly_licon", "diff"): 0.19,  # licon.14
    ("poly_licon", "pdiff"): 0.235,  # licon.9 + psdm.5a (Magic)
    ("npc", "diff_licon"): 0.09,  # licon.4
    ("li", "li"): 0.17,  # li.3
    ("mcon", "mcon"): 0.19,  # ct.2
    ("met1", "met1"): 0.14,  # m1.2
    ("via", "via"): 0.17,  # via.2
    ("met2", "met2"): 0.14,  # m2.2
    ("via2", "via2"): 0.20,  # via2.2
    ("met3", "met3"): 0.30,  # m3.2
    ("via3", "via3"): 0.20,  # via3.2
    ("met4", "met4"): 0.30,  # m4.2
    ("via4", "via4"): 0.80,  # via4.2
    ("met5", "met5"): 1.60,  # m5.2
    ("nsdm", "nsdm"): 0.38,  # nsd.1
    ("psdm", "psdm"): 0.38,  # psd.1
    ("lvtn", "lvtn"): 0.38,  # lvtn.2
    ("npc", "npc"): 0.27,  # npc.2
    ("rpm", "rpm"): 0.84,  # rpm.2
    ("res_poly", "diff"): 0.48,  # poly.9
    ("res_poly", "poly"): 0.48,  # poly.9
    ("res_poly", "ndiff"): 0.525,  # rpm.3 + rpm.6 + nsd.5a (Magic)
    ("capm", "capm"): 0.84,  # capm.2a
    ("capm", "via3"): 0.14,  # capm.5
    ("capm", "via2"): 0.10,  # capm.8 - via2.4 (Magic; KLayout has no capm.8)
    ("mim_plate", "met3"): 1.20,  # capm.2b; Magic: unrelated met3 to capm 1.34 = 0.14 + 1.2
}
# Metal wider than HUGE_WIDTH needs the wider spacing (m1.3ab, m2.3ab, m3.3cd, m4.5ab).
HUGE_WIDTH = 3.0
SPACE_HUGE = {"met1": 0.28, "met2": 0.28, "met3": 0.40, "met4": 0.40}

# Minimum enclosure of inner by outer: (all sides, one direction / two adjacent sides).
ENCLOSURE = {
    ("diff", "licon"): (0.04, 0.06),  # licon.5a, licon.5c
    ("tap", "licon"): (0.04, 0.12),  # licon.5a, licon.7
    ("poly", "licon"): (0.05, 0.08),  # licon.8, licon.8a
    ("npc", "licon"): (0.10, 0.10),  # licon.15
    ("li", "licon"): (0.0, 0.08),  # li.5
    ("li", "mcon"): (0.0, 0.0),  # ct.4
    ("met1", "mcon"): (0.03, 0.06),  # m1.4, m1.5
    ("met1", "via"): (0.055, 0.085),  # via.4a, via.5a
    ("met2", "via"): (0.055, 0.085),  # m2.4, m2.5
    ("met2", "via2"): (0.04, 0.085),  # via2.4, via2.5
    ("met3", "via2"): (0.065, 0.065),  # m3.4
    ("met3", "via3"): (0.06, 0.09),  # via3.4, via3.5
    ("met4", "via3"): (0.065, 0.065),  # m4.3
    ("met4", "via4"): (0.19, 0.19),  # via4.4
    ("met5", "via4"): (0.31, 0.31),  # m5.3
    ("met3", "capm"): (0.14, 0.14),  # capm.3
    ("capm", "via3"): (0.14, 0.14),  # capm.4
    ("nsdm", "diff"): (0.125, 0.125),  # nsd.5a
    ("psdm", "diff"): (0.125, 0.125),  # psd.5a
    ("nsdm", "tap"): (0.125, 0.125),  # nsd.5b
    ("psdm", "tap"): (0.125, 0.125),  # psd.5b
    ("nwell", "pdiff"): (0.18, 0.18),  # difftap.8
    ("nwell", "ntap"): (0.18, 0.18),  # difftap.10
    ("lvtn", "gate"): (0.18, 0.18),  # lvtn.4b
    ("psdm", "res_poly"): (0.11, 0.11),  # Magic cifoutput basePSDM around xhrpoly
    ("npc", "res_poly"): (0.095, 0.095),  # Magic cifoutput NPC around xhrpoly
    ("rpm", "res_poly"): (0.20, 0.20),  # rpm.3
    ("res_poly", "res_licon"): (0.08, 0.08),  # licon.1c + li.5: slot to poly end
}

# Minimum extension of a past b.
EXTENSION = {
    ("poly", "diff"): 0.13,  # poly.8 gate endcap
    ("diff", "poly"): 0.25,  # poly.7 source/drain past gate
}

# Minimum area (um^2).
AREA = {
    "li": 0.0561,  # li.6
    "met1": 0.083,  # m1.6
    "met2": 0.0676,  # m2.6
    "met3": 0.240,  # m3.6
    "met4": 0.240,  # m4.4a
}


class RuleError(FlowError):
    pass


def _get(table: dict, key, what: str):
    try:
        return table[key]
    except KeyError:
        raise RuleError(f"no {what} rule for {key}") from None


def width(layer: str) -> float:
    return _get(WIDTH, layer, "width")


def cut(layer: str) -> float:
    return _get(CUT, layer, "cut size")


def space(a: str, b: str | None = None, huge: bool = False) -> float:
    b = b or a
    if huge and a == b and a in SPACE_HUGE:
        return SPACE_HUGE[a]
    if (a, b) in SPACE:
        return SPACE[(a, b)]
    return _get(SPACE, (b, a), "spacing")


def enclosure(outer: str, inner: str, end: bool = False) -> float:
    both, one_direction = _get(ENCLOSURE, (outer, inner), "enclosure")
    return one_direction if end else both


def extension(a: str, past: str) -> float:
    return _get(EXTENSION, (a, past), "extension")


def area(layer: str) -> float:
    return _get(AREA, layer, "area")


def snap(x: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 3)


def snap_up(x: float) -> float:
    import math
    return round(math.ceil(round(x / GRID, 6)) * GRID, 3)


def cut_pitch(layer: str) -> float:
    return cut(layer) + space(layer)
