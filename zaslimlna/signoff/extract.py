"""Magic extraction: `python3 -m zaslimlna.signoff.extract GDS CELL SCHEM.spice OUTDIR`.

Writes OUTDIR/CELL.lvs.spice (devices), OUTDIR/CELL.pex.spice (devices + C parasitics, a
subckt CELL with the schematic's ports in order) and OUTDIR/CELL.devices.json. Fails when a
device type of the schematic is missing from the extraction (e.g. a dropped resistor).
"""
import re
import tempfile
import time
from pathlib import Path

from .common import cli, magic, need_cell, need_file, write_json
from ..errors import FlowError


def subckt(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(ports, instance lines) of subckt `cell` in a SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif key == ".ends" and inside:
            break
        elif inside:
            body.append(line)
    if ports is None:
        raise FlowError(f"no .subckt {cell}")
    return ports, body


def device_types(lines: list[str]) -> dict[str, int]:
    """Model name -> instance count for X (subcircuit) devices; other elements by letter."""
    counts = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            model = next(w for w in reversed(words[1:]) if "=" not in w)
        else:
            model = words[0][0].upper()
        counts[model] = counts.get(model, 0) + 1
    return counts


def extract(gds: Path, cell: str, schem: Path, outdir: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    schem = need_file(schem, "schematic netlist")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    lvs, pex = outdir / f"{cell}.lvs.spice", outdir / f"{cell}.pex.spice"
    for old in (lvs, pex):
        old.unlink(missing_ok=True)
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="extract_") as tmp:
        magic("extract.tcl", Path(tmp), {"ZL_GDS": str(gds), "ZL_CELL": cell,
                                          "ZL_SCHEM": str(schem), "ZL_LVS": str(lvs),
                                          "ZL_PEX": str(pex)}, log=outdir / f"{cell}.extract.log")
    for f in (lvs, pex):
        if not f.is_file():
            raise FlowError(f"magic wrote no {f}")
    schem_ports, schem_body = subckt(schem.read_text(), cell)
    lay_ports, lay_body = subckt(lvs.read_text(), cell)
    pex_ports, _ = subckt(pex.read_text(), cell)
    want, got = device_types(schem_body), device_types(lay_body)
    missing = sorted(set(want) - set(got))
    report = {"cell": cell, "gds": str(gds), "schematic": str(schem),
              "schematic_ports": schem_ports, "layout_ports": lay_ports, "pex_ports": pex_ports,
              "schematic_devices": want, "extracted_devices": got, "missing_types": missing,
              "extra_types": sorted(set(got) - set(want)),
              "seconds": round(time.monotonic() - t0, 2)}
    write_json(outdir / f"{cell}.devices.json", report)
    if missing:
        raise FlowError(f"{cell}: extraction lost device type(s) {', '.join(missing)} "
                        f"(extracted {got})")
    if pex_ports != schem_ports:
        raise FlowError(f"{cell}: pex ports {pex_ports} differ from schematic {schem_ports}")
    return report


def main(gds, cell, schem, outdir):
    report = extract(Path(gds), cell, Path(schem), Path(outdir))
    print(f"extract {cell}: {report['extracted_devices']} in {report['seconds']} s")
    return True


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.extract GDS CELL SCHEM.spice OUTDIR", 4)
