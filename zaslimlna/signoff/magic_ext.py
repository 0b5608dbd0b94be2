"""Read what rc_view.py needs from Magic's extraction files.

.ext:     `substrate "VSS" ...` names the substrate node; `node "IN" R C x y ...` gives each net's
          capacitance to the substrate (C in attofarads); `cap "G" "IN" C` the coupling
          capacitance between two nets (attofarads).
.res.ext: `rnode "G.n12" R C x y 0`, one line per node of extresist's network, with its place.
Positions stay in Magic's internal units: only distances between them are used.
"""
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FlowError

ATTO = 1e-18


@dataclass
class Ext:
    substrate: str | None = None
    ground_cap: dict[str, float] = field(default_factory=dict)      # net -> F to substrate
    coupling: dict[tuple[str, str], float] = field(default_factory=dict)  # (a, b) sorted -> F
    position: dict[str, tuple[float, float]] = field(default_factory=dict)


def _name(token: str) -> str:
    # Magic marks generated names with a trailing '#'; ext2spice writes them without it
    return token.rstrip("#")


def read_ext(path: Path) -> Ext:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such Magic .ext file")
    ext = Ext()
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line or line[0] not in "nsc":
            continue
        try:
            words = shlex.split(line)
            if words[0] == "substrate":
                ext.substrate = _name(words[1])
            elif words[0] == "node":
                name = _name(words[1])
                ext.ground_cap[name] = float(words[3]) * ATTO
                ext.position[name] = (float(words[4]), float(words[5]))
            elif words[0] == "cap":
                a, b = sorted((_name(words[1]), _name(words[2])))
                ext.coupling[(a, b)] = ext.coupling.get((a, b), 0.0) + float(words[3]) * ATTO
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line[:80]}`: {exc}") from None
    if ext.substrate is None:
        raise FlowError(f"{path}: no `substrate` line")
    return ext


def read_rnodes(path: Path) -> dict[str, tuple[float, float]]:
    """extresist's node positions: name -> (x, y)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such Magic .res.ext file")
    out = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("rnode"):
            continue
        try:
            words = shlex.split(line)
            out[_name(words[1])] = (float(words[4]), float(words[5]))
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line[:80]}`: {exc}") from None
    return out
