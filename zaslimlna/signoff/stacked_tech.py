"""The tech file the flow extracts with: the kit's sky130A.tech with each MiM plane put in its
place in the extraction's `planeorder` (cap1 right above metal3, cap2 right above metal4).

The kit orders cap1 and cap2 after every metal, so no metal-to-metal overlap capacitance is ever
shielded by a MiM plate: over a cap_mim_m3_1 the met4 top-plate strap couples to the met3 bottom
plate through the capm plate as if it were not there (mim_plates.py measures what that adds).
Only the two planeorder lines move; the copy lives in build/tech/, never in the repository.
"""
import os
import tempfile
from pathlib import Path

from . import magic_tech
from .. import BUILD
from ..errors import FlowError

STACK = {"cap1": "metal3", "cap2": "metal4"}   # each MiM plane and the metal it sits on
OUT = BUILD / "tech" / "sky130A.stacked.tech"


def stacked_text(kit_text: str, where: str) -> str:
    lines = kit_text.splitlines(keepends=True)
    order = {}
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) == 3 and w[0] == "planeorder":
            try:
                order[w[1]] = (int(w[2]), i)
            except ValueError:
                raise FlowError(f"{where}:{i + 1}: planeorder {w[1]} {w[2]!r} is not a number") from None
    missing = sorted({*STACK, *STACK.values()} - set(order))
    if missing:
        raise FlowError(f"{where}: no `planeorder` line for {missing}: cannot stack the MiM planes")
    planes = [p for p, _ in sorted(order.items(), key=lambda kv: kv[1][0]) if p not in STACK]
    for cap, metal in STACK.items():
        planes.insert(planes.index(metal) + 1, cap)
    for rank, plane in enumerate(planes):
        i = order[plane][1]
        indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = f"{indent}planeorder {plane} {rank}\n"
    return "".join(lines)


def ensure(out: Path = OUT) -> Path:
    """Write the stacked copy of the kit's tech file if it is absent or differs (atomically:
    parallel extractions)."""
    kit = magic_tech.tech_file()
    try:
        text = stacked_text(kit.read_text(), str(kit))
    except OSError as exc:
        raise FlowError(f"{kit}: cannot read the Magic tech file ({exc.strerror})") from None
    out = Path(out)
    if out.is_file() and out.read_text() == text:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return out
