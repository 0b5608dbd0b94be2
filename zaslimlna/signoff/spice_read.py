"""Read a flat extracted SPICE subcircuit (Magic's ext2spice output, or ours) into elements.

Only what extraction writes: X devices (nodes, model, name=value parameters), R and C elements.
One reader of a `.subckt CELL` line (`subckt_ports`, `read_ports`) serves this module and the
LVS step's port-order check. Every line inside the subcircuit must read as one of these; a line
that does not, a missing `.ends`, or a second `.subckt CELL` is an error naming file:line.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FlowError
from ..spice_number import spice_number
from .common import read_text

# A node name as a .subckt line may carry it: no `=` (a parameter), no brackets of an expression,
# no comma or quote. Magic's own names (a_25881_17850#, X0/a_1_2#) pass.
NODE = re.compile(r"^[^\s=(){}\[\],;'\"]+$")
# Terminals of the kit's primitives the flow places, by model-name prefix: an X line of one of
# them with another count has lost or gained a node.
TERMINALS = {"sky130_fd_pr__nfet_": 4, "sky130_fd_pr__pfet_": 4, "sky130_fd_pr__res_high_po": 3,
             "sky130_fd_pr__cap_mim_m3_": 2}


def value(text: str) -> float:
    """A SPICE number; ValueError for text, nan or inf (no element has an infinite value)."""
    v = spice_number(text)
    if not math.isfinite(v):
        raise ValueError(f"{text!r} is not a finite number")
    return v


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    def nodes(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out.update(d.nodes)
        for a, b, _ in self.resistors + self.capacitors:
            out.update((a, b))
        return out


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first physical line number, line) with `+` continuation lines joined."""
    out = []
    for lineno, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((lineno, line))
    return out


def is_subckt(words: list[str], cell: str) -> bool:
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell


def subckt_ports(words: list[str], where: str, cell: str) -> list[str]:
    """The ports of one `.subckt CELL ...` line (split into words): FlowError naming `where`
    (file:line) for an empty port list, a parameter, a name that is no node, a duplicate."""
    ports = words[2:]
    bad = [w for w in ports if not NODE.match(w)]
    if not ports or bad or len(set(ports)) != len(ports):
        why = ("no ports" if not ports else f"not node names: {' '.join(bad)}" if bad
               else "a port listed twice")
        raise FlowError(f"{where}: unreadable port list in `{' '.join(words)[:120]}` ({why})")
    return ports


def _text(path: Path) -> str:
    return read_text(path, "netlist")


def read_ports(path: Path, cell: str) -> list[str]:
    """The ports of the one `.subckt CELL` line of a SPICE netlist (`+` continuation lines joined);
    FlowError naming the file when it is missing, unreadable, has no or several such lines, or a
    port list that is not plain node names (empty, a parameter, a duplicate)."""
    path = Path(path)
    hits = [(n, line.split()) for n, line in logical_lines(_text(path)) if is_subckt(line.split(), cell)]
    if not hits:
        raise FlowError(f"{path}: no `.subckt {cell}` line")
    if len(hits) > 1:
        raise FlowError(f"{path}: {len(hits)} `.subckt {cell}` lines, not one")
    lineno, words = hits[0]
    return subckt_ports(words, f"{path}:{lineno}", cell)


def read(path: Path, cell: str) -> Netlist:
    path = Path(path)
    text = _text(path)
    net, inside, start = None, False, 0
    for lineno, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if is_subckt(words, cell):
            if net is not None:
                raise FlowError(f"{path}:{lineno}: a second `.subckt {cell}` (the first at line {start})")
            net, inside, start = Netlist(cell, subckt_ports(words, f"{path}:{lineno}", cell)), True, lineno
            continue
        if key.startswith(".ends") and inside:
            inside = False
            continue
        if not inside:
            continue
        try:
            if key[0] == "x":
                pos = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if len(pos) < 2:
                    raise ValueError("an X line needs nodes and a model")
                model = pos[-1]
                want = next((n for prefix, n in TERMINALS.items() if model.startswith(prefix)), None)
                if want is not None and len(pos) - 1 != want:
                    raise ValueError(f"{model} has {want} terminals, the line gives {len(pos) - 1}")
                net.devices.append(Device(words[0], pos[:-1], model, params))
            elif key[0] in "rc":
                if len(words) != 4:
                    raise ValueError(f"an {key[0].upper()} line is `name a b value`, "
                                     f"this one has {len(words)} words")
                v = value(words[3])
                if key[0] == "r" and not v > 0:   # the readers divide by it: 1/R
                    raise ValueError(f"a resistor of {words[3]} ohm")
                (net.resistors if key[0] == "r" else net.capacitors).append((words[1], words[2], v))
            else:
                raise ValueError(f"element `{words[0]}` is not X, R or C")
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line.strip()[:80]}`: {exc}") from None
    if net is None:
        raise FlowError(f"{path}: no .subckt {cell}")
    if inside:
        raise FlowError(f"{path}: `.subckt {cell}` (line {start}) has no `.ends`: a truncated netlist")
    return net


def write(net: Netlist, path: Path, header: str) -> Path:
    """A flat subckt the benches include; values in plain SI numbers."""
    lines = [f"* {line}" for line in header.splitlines()]
    lines += ["", f".subckt {net.cell} {' '.join(net.ports)}"]
    for d in net.devices:
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(f"{d.name} {' '.join(d.nodes)} {d.model} {params}".rstrip())
    lines += [f"R{i} {a} {b} {r:.6g}" for i, (a, b, r) in enumerate(net.resistors)]
    lines += [f"C{i} {a} {b} {c:.6g}" for i, (a, b, c) in enumerate(net.capacitors)]
    lines += [f".ends {net.cell}", ""]
    path = Path(path)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)
    return path
