"""Where the sky130A kit and the tools are; `nokit` when they are not."""
import os
import shutil
from pathlib import Path

from .errors import NoKit

PDK = "sky130A"
TOOLS = ("ngspice", "magic", "netgen", "klayout")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    kit = Path(root) / PDK
    if not kit.is_dir():
        raise NoKit(f"no {PDK} under PDK_ROOT={root}")
    for need in (model_lib(kit), magicrc(kit), netgen_setup(kit), klayout_deck(kit)):
        if not need.is_file():
            raise NoKit(f"{need} is missing from the kit")
    return kit


def model_lib(kit: Path | None = None) -> Path:
    return (kit or pdk_root()) / "libs.tech/combined/sky130.lib.spice"


def spinit(kit: Path | None = None) -> Path:
    return (kit or pdk_root()) / "libs.tech/combined/spinit"


def magicrc(kit: Path | None = None) -> Path:
    return (kit or pdk_root()) / "libs.tech/magic/sky130A.magicrc"


def netgen_setup(kit: Path | None = None) -> Path:
    return (kit or pdk_root()) / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_deck(kit: Path | None = None) -> Path:
    return (kit or pdk_root()) / "libs.tech/klayout/drc/sky130A_mr.drc"


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise NoKit(f"tool `{name}` is not on PATH")
    return path
