"""Cell parameters (params/<cell>.yaml): the one source of sizes for netlist and layout."""
from pathlib import Path

import yaml

from . import yamlio

from . import ROOT
from .errors import FlowError

REQUIRED = {"cell", "pins", "devices"}
# the devices each cell's netlist template and layout generator place
DEVICES = {"lna_fb": {"mn", "mp", "mnr", "rref", "rbn", "rpu", "rpd", "rf", "cf", "cin", "cp", "cbyp"},
           "lna_cs": {"mn", "mp", "mpr", "mnr", "mn2", "r1", "rl", "rb", "rbp", "rref", "cin", "cp",
                      "crl", "cbyp"},
           "lna_cg": {"mn", "mns", "mnr", "rl", "rds", "rdr", "rref", "rf", "cin", "cf", "cbyp"}}


def load(cell: str, path: Path | None = None) -> dict:
    path = path or ROOT / "params" / f"{cell}.yaml"
    if not path.is_file():
        raise FlowError(f"{path}: no parameter file for cell `{cell}`")
    try:
        data = yamlio.load(path.read_text())
    except yaml.YAMLError as exc:
        raise FlowError(f"{path}: not valid YAML: {exc}") from None
    if not isinstance(data, dict) or not REQUIRED <= data.keys():
        raise FlowError(f"{path}: needs the keys {sorted(REQUIRED)}")
    if data["cell"] != cell:
        raise FlowError(f"{path}: cell is `{data['cell']}`, expected `{cell}`")
    for name, dev in data["devices"].items():
        if "model" not in dev:
            raise FlowError(f"{path}: device `{name}` has no model")
    missing = sorted(DEVICES.get(cell, set()) - set(data["devices"]))
    if missing:
        raise FlowError(f"{path}: devices {missing} missing (the {cell} netlist and layout place them)")
    return data
