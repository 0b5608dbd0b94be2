"""Deliberate test fault: a device at a quarter of its fingers breaks the rows its gm holds."""
from pathlib import Path

from zaslimlna import cellparams, netlist


def quarter_device(cell: str, device: str, out: Path) -> Path:
    """Deliberate test fault: a netlist copy with `device` at a quarter of its width, missing rows.

    The real edit, in the cell's params then the netlist written from them: W / 4 and nf / 4 (a
    quarter of the fingers); params/ and build/ are left as they are."""
    params = cellparams.load(cell)
    dev = params["devices"][device]
    dev["w"], dev["nf"] = dev["w"] / 4, dev["nf"] // 4
    return netlist.write(cell, out, params)
