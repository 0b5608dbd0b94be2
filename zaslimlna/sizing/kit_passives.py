"""The kit's MiM capacitor model, read from $PDK_ROOT (never typed in).

cap_mim_m3_1: C = camimc * w * l + cpmimc * 2 (w + l) (the subcircuit's carea + cperim, with the
typical section's camimc and cpmimc). Resistors come from the simulated tables instead
(zaslimlna.devices.resistance): the res_high_po subcircuit's end and voltage terms make the
nominal rcon + l * rsheet 5-25% off.
"""
import math
import re
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..errors import FlowError

CAP_PARAMS = "libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"


def _param(path: Path, name: str) -> float:
    try:
        text = path.read_text()
    except OSError:
        raise FlowError(f"{path}: kit model file is missing") from None
    m = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise FlowError(f"{path}: no `{name} =` in the kit model")
    return float(m.group(1))


@lru_cache(maxsize=None)
def mim_density() -> tuple[float, float]:
    """(camimc F/um^2, cpmimc F/um) of the typical section."""
    path = kit.pdk_root() / CAP_PARAMS
    return _param(path, "camimc"), _param(path, "cpmimc")


def mim_value(w_um: float, l_um: float) -> float:
    ca, cp = mim_density()
    return ca * w_um * l_um + cp * 2 * (w_um + l_um)


def mim_square(c_farad: float, grid: float = 0.5) -> float:
    """Side of a square MiM of capacitance c (rounded up to `grid` um)."""
    ca, cp = mim_density()
    # ca s^2 + 4 cp s - c = 0
    s = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * c_farad)) / (2 * ca)
    return math.ceil(s / grid - 1e-9) * grid
