"""Deliberate test fault: a diffusion contact slid onto its gate breaks licon-to-gate spacing."""
import gdstk

from zaslimlna.errors import FlowError
from zaslimlna.layout import layers, rules

from .gds import box, inside, load, on, overlap, save

# Where the moved contact ends relative to the gate edge (0 = touching). The KLayout deck has no
# licon.11 (contact-to-gate spacing): it only flags licon.5 (licon interacting both poly and
# diff), which needs the contact to touch the gate; Magic reports licon.11 for the same edit.
# An overlap (> 0) is worse for Magic: the part over the gate is no contact, and it reports
# licon.1 (contact width) instead of licon.11.
CONTACT_OVER_GATE = 0.0


def cut_licon_poly_spacing(gds_in, gds_out, cell: str) -> dict:
    """Deliberate test fault: breaks licon-to-gate spacing (licon.11, licon.5) in a GDS copy.

    The NMOS diffusion contact nearest the middle of its row slides onto the next gate."""
    lib, top = load(gds_in, cell)
    nwell = [box(p) for p in on(top, "nwell")]
    ndiff = [box(p) for p in on(top, "diff")
             if not any(inside(box(p), w) for w in nwell)
             and any(inside(box(p), box(s)) for s in on(top, "nsdm"))]
    if not ndiff:
        raise FlowError(f"{cell}: no NMOS diffusion to plant a contact fault in")
    diff = max(ndiff, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = sorted(box(p) for p in on(top, "poly") if overlap(box(p), diff))
    contacts = [p for p in on(top, "licon") if inside(box(p), diff)]
    mid_x = (diff[0] + diff[2]) / 2
    victim = min(contacts, key=lambda p: abs((box(p)[0] + box(p)[2]) / 2 - mid_x)
                 + abs((box(p)[1] + box(p)[3]) / 2 - (diff[1] + diff[3]) / 2))
    vb = box(victim)
    gate = min((g for g in gates if g[0] >= vb[2]), key=lambda g: g[0])
    dx = rules.snap(gate[0] - vb[2] + CONTACT_OVER_GATE)
    victim.translate(dx, 0)
    # Keep it landed: Magic reads a diffusion contact only where li covers the licon.
    lay, dt = layers.gds("li")
    end = rules.enclosure("li", "licon", end=True)
    top.add(gdstk.rectangle((vb[0] + dx, vb[1] - end), (vb[2] + dx, vb[3] + end),
                            layer=lay, datatype=dt))
    save(lib, gds_out)
    return {"fault": "cut_licon_poly_spacing", "check": ["drc_magic", "drc_klayout"],
            "expect": {"drc_magic": "licon.11", "drc_klayout": "licon.5"},
            "edit": f"licon at ({vb[0]:.3f}, {vb[1]:.3f}) moved {dx:+.3f} um onto the gate at "
                    f"x={gate[0]:.3f} (licon.11 spacing {rules.space('diff_licon', 'gate')} -> "
                    f"{-CONTACT_OVER_GATE + 0.0:g})"}
