"""The rivals of the comparison and the delivered LNA (spec/rivals.yaml)."""
from pathlib import Path

from . import ROOT, yamlio
from .errors import FlowError

RIVALS = ROOT / "spec" / "rivals.yaml"


def load(path: Path = RIVALS) -> dict:
    data = yamlio.load_file(path, "rivals table")
    if not isinstance(data, dict) or "delivered" not in data or not isinstance(data.get("rivals"), dict):
        raise FlowError(f"{path}: needs `delivered` and `rivals` (cell: {{topology, laid_out}})")
    for cell, r in data["rivals"].items():
        if not isinstance(r, dict) or not r.get("topology") or not isinstance(r.get("laid_out"), bool):
            raise FlowError(f"{path}: rival {cell}: needs `topology` and `laid_out: true|false`")
    if data["delivered"] not in data["rivals"]:
        raise FlowError(f"{path}: the delivered LNA {data['delivered']!r} is not one of the rivals "
                        f"{sorted(data['rivals'])}")
    if not data["rivals"][data["delivered"]]["laid_out"]:
        raise FlowError(f"{path}: the delivered LNA {data['delivered']} must be laid out")
    return data


def entry(cell: str, data: dict | None = None) -> dict:
    data = data or load()
    if cell not in data["rivals"]:
        raise FlowError(f"{RIVALS}: {cell!r} is not a rival ({sorted(data['rivals'])})")
    return data["rivals"][cell]


def is_delivered(cell: str, data: dict | None = None) -> bool:
    data = data or load()
    entry(cell, data)
    return data["delivered"] == cell


def views(cell: str, data: dict | None = None) -> tuple[str, ...]:
    """The netlist views the check holds: pre, and the RC view (post) once the cell is laid out."""
    return ("pre", "post") if entry(cell, data)["laid_out"] else ("pre",)


def make_vars(data: dict) -> str:
    """RIVALS, and LAID_OUT_<cell> (yes or empty) for each."""
    lines = [f"RIVALS := {' '.join(data['rivals'])}", f"DELIVERED := {data['delivered']}"]
    lines += [f"LAID_OUT_{c} := {'yes' if r['laid_out'] else ''}" for c, r in data["rivals"].items()]
    return "\n".join(lines) + "\n"
