"""Magic extraction in one RC-corner style: `python3 -m zaslimlna.signoff.extract GDS CELL SCHEM.spice OUTDIR STYLE`.

STYLE is a name from spec/lna.yaml `rc_corners` (nom, hrhc, lrlc, hrlc, lrhc); nom is Magic's
`ngspice()`, the others `ngspice(<style>)`. Magic runs with the stacked tech file
(stacked_tech.py: the MiM planes in their place, so capm shields its plates), and once more with
the kit's own for the plate correction's first route (mim_plates.py). Writes into OUTDIR/STYLE/:
  CELL.lvs.spice       devices only (netgen)
  CELL.pex.spice       devices + capacitances (the C-only view, diagnostic)
  CELL.kit_pex.spice   the same with the kit's tech file (the plate correction's Magic route)
  CELL.magic_rc.spice  Magic's RC netlist as written (input of rc_view.py, not simulated)
  CELL.c.ext, CELL.rc.ext, CELL.res.ext   Magic's extraction files that rc_view.py reads
  CELL.devices.json    device types against the schematic's
Fails when a device type of the schematic is missing from the extraction (e.g. a dropped resistor),
or when a netlist's ports differ from the schematic's.
"""
import tempfile
import time
from collections import Counter
from pathlib import Path

from . import magic_tech, spice_read, stacked_tech
from .common import cli, magic, need_cell, need_file, write_json
from ..errors import FlowError


def device_types(net: spice_read.Netlist) -> dict[str, int]:
    """Model name -> instance count of the X devices; R and C elements by letter."""
    counts = Counter(d.model for d in net.devices)
    for letter, elements in (("R", net.resistors), ("C", net.capacitors)):
        if elements:
            counts[letter] = len(elements)
    return dict(counts)


def compare_types(schem: Path, extracted: Path, cell: str) -> dict:
    """Device types of the schematic netlist against the extracted one (two files, no tool run);
    an extraction with no device is an error naming it."""
    want = device_types(spice_read.read(schem, cell))
    got = device_types(spice_read.read(extracted, cell))
    if not any(k not in ("R", "C") for k in got):
        raise FlowError(f"{extracted}: no device in `.subckt {cell}`")
    return {"extracted_netlist": str(extracted), "schematic_devices": want, "extracted_devices": got,
            "missing_types": sorted(set(want) - set(got)),
            "extra_types": sorted(set(got) - set(want) - {"R", "C"})}


def require_types(types: dict, cell: str):
    """FlowError naming every schematic device type the extraction lost (e.g. a dropped resistor)
    and every device type it found that the schematic has not (a misread or garbled model)."""
    if types["missing_types"]:
        raise FlowError(f"{types['extracted_netlist']}: extraction of {cell} lost device type(s) "
                        f"{', '.join(types['missing_types'])} "
                        f"(extracted {types['extracted_devices']})")
    if types["extra_types"]:
        raise FlowError(f"{types['extracted_netlist']}: extraction of {cell} found device type(s) "
                        f"{', '.join(types['extra_types'])} "
                        f"the schematic has not (schematic {types['schematic_devices']})")


def check_types(schem: Path, extracted: Path, cell: str) -> dict:
    types = compare_types(schem, extracted, cell)
    require_types(types, cell)
    return types


def outputs(outdir: Path, cell: str, style: str) -> dict[str, Path]:
    d = Path(outdir) / style
    return {"dir": d, "lvs": d / f"{cell}.lvs.spice", "pex": d / f"{cell}.pex.spice",
            "kit_pex": d / f"{cell}.kit_pex.spice",
            "raw": d / f"{cell}.magic_rc.spice", "c_ext": d / f"{cell}.c.ext",
            "rc_ext": d / f"{cell}.rc.ext", "res_ext": d / f"{cell}.res.ext",
            "devices": d / f"{cell}.devices.json"}


def extract(gds: Path, cell: str, schem: Path, outdir: Path, style: str = "nom") -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    schem = need_file(schem, "schematic netlist")
    variant = magic_tech.variant(style)
    out = outputs(Path(outdir).resolve(), cell, style)
    out["dir"].mkdir(parents=True, exist_ok=True)
    for key, old in out.items():
        if key != "dir":
            old.unlink(missing_ok=True)
    t0 = time.monotonic()
    tech = stacked_tech.ensure()
    common = {"ZL_GDS": str(gds), "ZL_CELL": cell, "ZL_SCHEM": str(schem), "ZL_STYLE": variant}
    with tempfile.TemporaryDirectory(prefix="extract_") as tmp:
        log = magic("extract.tcl", Path(tmp), {
            **common, "ZL_TECH": str(tech), "ZL_OUTDIR": str(out["dir"]), "ZL_LVS": str(out["lvs"]),
            "ZL_PEX": str(out["pex"]), "ZL_RAW": str(out["raw"])},
            log=out["dir"] / f"{cell}.extract.log")
    with tempfile.TemporaryDirectory(prefix="extract_kit_") as tmp:
        kit_log = magic("extract.tcl", Path(tmp), {**common, "ZL_OUTDIR": tmp,
                                                   "ZL_PEX": str(out["kit_pex"])},
                        log=out["dir"] / f"{cell}.extract_kit.log")
    if f"zaslimlna: tech {tech}" not in log:
        raise FlowError(f"{cell}: magic did not load the stacked tech file {tech}")
    for text in (log, kit_log):
        if f'Extraction style is now "ngspice({variant})"' not in text:
            raise FlowError(f"{cell}: magic did not switch to extraction style ngspice({variant})")
    for key in ("lvs", "pex", "kit_pex", "raw", "c_ext", "rc_ext", "res_ext"):
        if not out[key].is_file():
            raise FlowError(f"magic wrote no {out[key]}")
    schem_ports = spice_read.read(schem, cell).ports
    lay_ports = spice_read.read(out["lvs"], cell).ports
    pex_ports = spice_read.read(out["pex"], cell).ports
    raw_ports = spice_read.read(out["raw"], cell).ports
    types = compare_types(schem, out["lvs"], cell)
    report = {"cell": cell, "gds": str(gds), "schematic": str(schem), "style": style,
              "magic_style": f"ngspice({variant})",
              "tech": str(tech), "schematic_ports": schem_ports, "layout_ports": lay_ports, "pex_ports": pex_ports,
              "rc_ports": raw_ports, **types,
              "seconds": round(time.monotonic() - t0, 2)}
    write_json(out["devices"], report)  # written before the verdict, so a failure is on record
    require_types(types, cell)
    # Magic takes the ports from the schematic (readspice); their order against params/<cell>.yaml
    # `pins` is the LVS step's gate (lvs.py), over these netlists and the RC view
    for name, ports in (("LVS", lay_ports), ("pex", pex_ports), ("RC", raw_ports)):
        if ports != schem_ports:
            raise FlowError(f"{cell}: {name} ports {ports} differ from schematic {schem_ports}")
    return report


def main(gds, cell, schem, outdir, style):
    report = extract(Path(gds), cell, Path(schem), Path(outdir), style)
    print(f"extract {cell} [{report['magic_style']}]: {report['extracted_devices']} "
          f"in {report['seconds']} s")
    return True


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.extract GDS CELL SCHEM.spice OUTDIR STYLE", 5)
