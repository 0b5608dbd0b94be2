"""The MiM plate correction: Magic's sky130A tech file stacks the MiM plane (cap1, capm) after
every metal in its `planeorder`, so its met4-over-met3 plate capacitance is not shielded by the
capm top plate between them: over each cap_mim_m3_1 the extraction adds the met4-met3 overlap
(84 aF/um^2 nominal, 191 at hrhc) between the MiM's own two plates, on top of the MiM device.
The flow extracts with a copy of the kit's tech file (stacked_tech.py) whose planeorder puts cap1
right above metal3 and cap2 right above metal4, where the layers are; capm then shields the
plates as it does on silicon, and nothing else changes.

Two routes for what that takes away, per pair of nets, in each RC-corner style:
  magic:    the C-only view extracted with the kit's own tech file minus the flow's C-only view
  geometry: the area of met4 over each capm polygon (KLayout boolean on the GDS) times the tech
            file's `defaultoverlap allm4 metal4 allm3 metal3` of the style (read, not typed),
            given to the net pair of the MiM device of that size in the extracted netlist; where
            two MiMs on different net pairs share a size (lna_fb: CF and CBYP), to the one whose
            place in Magic's .ext lies on the polygon
`python3 -m zaslimlna.signoff.mim_plates GDS CELL STYLEDIR STYLE` writes STYLEDIR/CELL.plates.json
and fails when the two differ by more than TOLERANCE on any pair.
"""
from pathlib import Path

import klayout.db as kdb

from . import magic_ext, magic_tech, rc_network, spice_read
from .common import cli, need_cell, need_file, need_layer, read_text, write_json
from ..errors import FlowError

MIM = "sky130_fd_pr__cap_mim_m3_1"
PLATE_OVERLAP = ("allm4", "metal4", "allm3", "metal3")
TOLERANCE = 0.10
# a pair moved by more than this and not a MiM's plates: the stacked tech changed something else
OTHER_PAIR_F = 2e-15


def magic_route(kit_pex: Path, pex: Path, cell: str) -> dict[tuple[str, str], float]:
    """Per net pair, the capacitance the kit's planeorder adds over the flow's (F)."""
    kit = rc_network.cap_table(spice_read.read(need_file(kit_pex, "C-only netlist (kit tech)"), cell))
    flow = rc_network.cap_table(spice_read.read(need_file(pex, "C-only netlist"), cell))
    return {k: kit.get(k, 0.0) - flow.get(k, 0.0) for k in sorted(set(kit) | set(flow))}


def mim_devices(netlist: Path, cell: str) -> list[dict]:
    """The MiMs of an extracted netlist: top (C0, met4) and bottom (C1, met3) nets, w, l (um)."""
    net = spice_read.read(need_file(netlist, "extracted netlist"), cell)
    out = []
    for d in net.devices:
        if d.model != MIM:
            continue
        try:
            w, l = (float(spice_read.value(d.params[k])) for k in ("w", "l"))
        except KeyError as exc:
            raise FlowError(f"{netlist}: MiM {d.name} has no {exc.args[0]}") from None
        except ValueError as exc:
            raise FlowError(f"{netlist}: MiM {d.name}: {exc}") from None
        out.append({"name": d.name, "top": rc_network.base_name(d.nodes[0]),
                    "bottom": rc_network.base_name(d.nodes[1]), "w": w, "l": l})
    if not out:
        raise FlowError(f"{netlist}: no {MIM} device: nothing for the plate correction to hold")
    return out


def mim_places(ext: Path) -> list[dict]:
    """The MiMs of a Magic .ext: lower-left corner (um), top and bottom nets, w and l (um).
    A MiM line that does not read (a field not a number, a net or size missing) is an error
    naming file:line, as is no MiM line at all."""
    text = read_text(ext, "Magic .ext file").splitlines()
    unit = None
    out = []
    for lineno, line in enumerate(text, 1):
        words = line.split()
        try:
            if words[:1] == ["scale"]:
                unit = float(words[3]) * 1e-8          # lscale: internal units (0.005 um) in 1e-8 um
            if words[:3] == ["device", "csubckt", MIM]:
                if unit is None:
                    raise ValueError("a device line before the `scale` line")
                quoted = [w.strip('"') for w in words if w.startswith('"')]
                size = {k: float(v) * unit for k, v in (w.split("=") for w in words if w[:2] in ("w=", "l="))}
                if sorted(size) != ["l", "w"] or len(quoted) < 3:
                    raise ValueError("a MiM line needs w=, l= and its substrate, top and bottom nets")
                out.append({"x": float(words[3]) * unit, "y": float(words[4]) * unit,
                            "top": rc_network.base_name(quoted[1]),
                            "bottom": rc_network.base_name(quoted[2]), **size})
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{ext}:{lineno}: cannot read `{line[:80]}`: {exc}") from None
    if not out:
        raise FlowError(f"{ext}: no `device csubckt {MIM}` line")
    return out


def pair(a: str, b: str) -> tuple[str, str]:
    return tuple(sorted((a, b)))


def geometry_route(gds: Path, cell: str, devices: list[dict], plate_f_um2: float,
                   places: list[dict] | None = None) -> dict:
    """Per net pair of the MiMs: area of met4 over each capm polygon x the plate capacitance.
    Each capm polygon is given to the device of its size (w, l); where two devices on different
    net pairs share that size, to the one of `places` (mim_places) whose corner lies on the
    polygon; a polygon still matching none or several pairs is an error."""
    gds = need_cell(need_file(gds, "GDS file"), cell)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    what = f"{gds}:{cell}"
    capm = need_layer(layout, top, "capm", what, "the MiM plates are counted on it")
    met4 = need_layer(layout, top, "met4", what, "the top plates' met4 is counted over capm")
    dbu = layout.dbu
    out: dict[tuple[str, str], dict] = {}
    for poly in capm.each():
        box = poly.bbox()
        w, l = box.width() * dbu, box.height() * dbu
        owners = {pair(d["top"], d["bottom"]) for d in devices
                  if {round(d["w"], 3), round(d["l"], 3)} == {round(w, 3), round(l, 3)}}
        if len(owners) > 1 and places:
            at = {pair(m["top"], m["bottom"]) for m in places
                  if box.left * dbu - 0.01 <= m["x"] <= box.right * dbu + 0.01
                  and box.bottom * dbu - 0.01 <= m["y"] <= box.top * dbu + 0.01}
            owners &= at
        if len(owners) != 1:
            raise FlowError(f"{gds}: capm polygon {w:g} x {l:g} um at {box.left * dbu:g}, "
                            f"{box.bottom * dbu:g} matches {len(owners)} MiM net pairs {sorted(owners)}")
        area = (met4 & kdb.Region(poly)).area() * dbu * dbu
        k = owners.pop()
        e = out.setdefault(k, {"area_um2": 0.0, "f": 0.0})
        e["area_um2"] += area
        e["f"] += area * plate_f_um2
    return out


def compare(magic: dict[tuple[str, str], float], geom: dict, tol: float = TOLERANCE) -> dict:
    """Each MiM pair's two routes within tol of the geometry route; every other pair unmoved."""
    pairs, bad = {}, []
    for k, g in geom.items():
        m = magic.get(k, 0.0)
        rel = abs(m - g["f"]) / g["f"] if g["f"] > 0 else float("inf")
        ok = rel <= tol
        pairs["|".join(k)] = {"magic_f": m, "geometry_f": g["f"], "area_um2": g["area_um2"],
                              "rel": rel, "agree": ok}
        if not ok:
            bad.append(f"{'|'.join(k)}: magic {m * 1e12:.4f} pF, geometry {g['f'] * 1e12:.4f} pF "
                       f"({rel:.1%} > {tol:.0%})")
    others = {"|".join(k): v for k, v in magic.items() if k not in geom and abs(v) > OTHER_PAIR_F}
    bad += [f"{k}: moved {v * 1e15:.2f} fF by the stacked planes, not a MiM's plates"
            for k, v in others.items()]
    return {"pairs": pairs, "others_moved": others, "agree": not bad, "problems": bad}


def run(gds: Path, cell: str, styledir: Path, style: str) -> dict:
    d = Path(styledir)
    plate = magic_tech.overlap_cap(magic_tech.variant(style), *PLATE_OVERLAP)
    devices = mim_devices(d / f"{cell}.lvs.spice", cell)
    c_ext = d / f"{cell}.c.ext"
    # the .ext read whole (every line of a known kind) and of the netlist's extraction: one
    # `device` line per device of the LVS netlist, one MiM line per MiM
    n_lines = magic_ext.read_ext(c_ext).devices
    n_devices = len(spice_read.read(d / f"{cell}.lvs.spice", cell).devices)
    places = mim_places(c_ext)
    if n_lines != n_devices or len(places) != len(devices):
        raise FlowError(f"{c_ext}: {n_lines} device lines ({len(places)} MiM), {n_devices} devices "
                        f"({len(devices)} MiM) in {cell}.lvs.spice: not the whole extraction the "
                        f"netlist came from")
    geom = geometry_route(gds, cell, devices, plate, places)
    magic = magic_route(d / f"{cell}.kit_pex.spice", d / f"{cell}.pex.spice", cell)
    res = {"cell": cell, "style": style, "plate_f_per_um2": plate, "devices": devices,
           **compare(magic, geom)}
    write_json(d / f"{cell}.plates.json", res)
    return res


def main(gds, cell, styledir, style):
    r = run(Path(gds), cell, Path(styledir), style)
    for k, v in r["pairs"].items():
        print(f"mim plates {cell} [{style}] {k}: magic {v['magic_f'] * 1e12:.4f} pF, geometry "
              f"{v['geometry_f'] * 1e12:.4f} pF ({v['area_um2']:.1f} um2, {v['rel']:.1%})")
    for p in r["problems"]:
        print(f"  FAIL {p}")
    return r["agree"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.mim_plates GDS CELL STYLEDIR STYLE", 4)
