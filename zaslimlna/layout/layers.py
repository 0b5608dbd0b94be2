"""sky130A GDS layer map, by name: the one place a (layer, datatype) pair is written."""
from ..errors import FlowError

# name -> (GDS layer, datatype); drawing purposes unless the name says otherwise.
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res_marker": (66, 13),  # poly resistor body ID (66/13): body only
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}

# Pin shapes and text labels exist for the routing layers only.
PIN_DATATYPE = 16
LABEL_DATATYPE = 5
ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")


class UnknownLayer(FlowError):
    pass


def gds(name: str) -> tuple[int, int]:
    """(layer, datatype) of a drawing layer, `met1.pin` or `met1.label`."""
    base, _, purpose = name.partition(".")
    if base not in DRAWING:
        raise UnknownLayer(f"unknown layer `{name}` (known: {', '.join(sorted(DRAWING))})")
    layer, datatype = DRAWING[base]
    if not purpose:
        return layer, datatype
    if base not in ROUTING or purpose not in ("pin", "label"):
        raise UnknownLayer(f"unknown layer `{name}`: only {ROUTING} have .pin and .label")
    return layer, PIN_DATATYPE if purpose == "pin" else LABEL_DATATYPE


def name_of(layer: int, datatype: int) -> str | None:
    """Inverse lookup for readers (the checks); None for layers not in the map."""
    for name, pair in DRAWING.items():
        if pair == (layer, datatype):
            return name
    return None
