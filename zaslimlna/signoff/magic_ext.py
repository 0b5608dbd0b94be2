"""Read what rc_view.py needs from Magic's extraction files.

.ext:     `substrate "VSS" ...` names the substrate node; `node "IN" R C x y ...` gives each net's
          capacitance to the substrate (C in attofarads); `cap "G" "IN" C` the coupling
          capacitance between two nets (attofarads).
.res.ext: `rnode "G.n12" R C x y 0`, one line per node of extresist's network, with its place.
Positions stay in Magic's internal units: only distances between them are used.

Every line is read or is of a kind listed as ignored below (with why); any other line, a field
that is not a number, a node listed twice, is an error naming file:line. Both files end with
their `device` lines, one per device of the netlist written from them, so the count of those
lines is returned for the caller to hold against the netlist: a file cut short has fewer.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FlowError
from .common import read_text

ATTO = 1e-18

# .ext line kinds rc_view needs nothing from: the file's header (timestamp, version, tech, style,
# scale, resistclasses: the extraction style the flow chose, checked by extract.py), the device
# parameter maps and the devices (the netlist carries the devices; only counted), the ports (the
# netlist's `.subckt` line carries them, held by the LVS step).
EXT_IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
               "port", "device"}
# .res.ext line kinds: the resistors (the RC netlist carries extresist's network as written,
# rc_view reads it there), the nodes extresist replaced (killnode: their names leave the netlist),
# the scale (positions are compared with each other only) and the devices (counted).
RES_EXT_IGNORED = {"scale", "killnode", "resist", "device"}


@dataclass
class Ext:
    substrate: str | None = None
    ground_cap: dict[str, float] = field(default_factory=dict)      # net -> F to substrate
    coupling: dict[tuple[str, str], float] = field(default_factory=dict)  # (a, b) sorted -> F
    position: dict[str, tuple[float, float]] = field(default_factory=dict)
    devices: int = 0                                                 # `device` lines


@dataclass
class ResExt:
    position: dict[str, tuple[float, float]] = field(default_factory=dict)  # rnode -> (x, y)
    devices: int = 0


def _name(token: str) -> str:
    # Magic marks generated names with a trailing '#'; ext2spice writes them without it
    return token.rstrip("#")


def _number(word: str) -> float:
    v = float(word)
    if not math.isfinite(v):
        raise ValueError(f"{word!r} is not a finite number")
    return v


def _numbers(words: list[str]):
    """The area/perimeter fields after a node's type: all numbers, else the line is garbled."""
    for w in words:
        _number(w)


_WORD = re.compile(r'"([^"]*)"|([^\s"]+)')


def _lines(path: Path, what: str):
    """(line number, line, words) of each non-blank line, quotes taken off the quoted words;
    FlowError naming file:line for an unclosed quote."""
    for lineno, line in enumerate(read_text(path, what).splitlines(), 1):
        if not line.strip():
            continue
        if line.count('"') % 2:
            raise FlowError(f"{path}:{lineno}: cannot read `{line[:80]}`: an unclosed quote")
        yield lineno, line, [q or w for q, w in _WORD.findall(line)]


def read_ext(path: Path) -> Ext:
    path = Path(path)
    ext = Ext()
    for lineno, line, words in _lines(path, "Magic .ext file"):
        kind = words[0]
        try:
            if kind == "substrate":
                if ext.substrate is not None:
                    raise ValueError("a second `substrate` line")
                if len(words) < 7:
                    raise ValueError("a substrate line is `substrate NAME R C x y type ...`")
                _numbers(words[2:6] + words[7:])
                ext.substrate = _name(words[1])
            elif kind == "node":
                if len(words) < 7:
                    raise ValueError("a node line is `node NAME R C x y type ...`")
                name = _name(words[1])
                if name in ext.ground_cap:
                    raise ValueError(f"node `{name}` listed twice")
                _numbers(words[2:3] + words[7:])
                ext.ground_cap[name] = _number(words[3]) * ATTO
                ext.position[name] = (_number(words[4]), _number(words[5]))
            elif kind == "cap":
                if len(words) != 4:
                    raise ValueError("a cap line is `cap A B C`")
                a, b = sorted((_name(words[1]), _name(words[2])))
                ext.coupling[(a, b)] = ext.coupling.get((a, b), 0.0) + _number(words[3]) * ATTO
            elif kind == "device":
                ext.devices += 1
            elif kind not in EXT_IGNORED:
                raise ValueError(f"`{kind}` is no line kind rc_view reads or ignores "
                                 f"(ignored: {', '.join(sorted(EXT_IGNORED))})")
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line[:80]}`: {exc}") from None
    if ext.substrate is None:
        raise FlowError(f"{path}: no `substrate` line")
    return ext


def read_res_ext(path: Path) -> ResExt:
    """extresist's node positions and the count of `device` lines."""
    path = Path(path)
    out = ResExt()
    for lineno, line, words in _lines(path, "Magic .res.ext file"):
        kind = words[0]
        try:
            if kind == "rnode":
                if len(words) != 7:
                    raise ValueError("an rnode line is `rnode NAME R C x y type`")
                name = _name(words[1])
                # extresist writes a net's own node once per port rectangle of the net (the
                # label's point and the pin's corner, as the .ext's `port` lines): the last is
                # kept. A subnode (<net>.n<k>, <net>.t<k>) is written once.
                if name in out.position and "." in name:
                    raise ValueError(f"rnode `{name}` listed twice")
                _numbers(words[2:4] + words[6:])
                out.position[name] = (_number(words[4]), _number(words[5]))
            elif kind == "device":
                out.devices += 1
            elif kind not in RES_EXT_IGNORED:
                raise ValueError(f"`{kind}` is no line kind rc_view reads or ignores "
                                 f"(ignored: {', '.join(sorted(RES_EXT_IGNORED))})")
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line[:80]}`: {exc}") from None
    if not out.position:
        raise FlowError(f"{path}: no `rnode` line")
    return out


def read_rnodes(path: Path) -> dict[str, tuple[float, float]]:
    """extresist's node positions: name -> (x, y)."""
    return read_res_ext(path).position
