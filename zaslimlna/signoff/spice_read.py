"""Read a flat extracted SPICE subcircuit (Magic's ext2spice output, or ours) into elements.

Only what extraction writes: X devices (nodes, model, name=value parameters), R and C elements.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FlowError
from ..spice_number import spice_number

def value(text: str) -> float:
    return spice_number(text)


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


def read(path: Path, cell: str) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text())
    net, inside = None, False
    for lineno, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            net, inside = Netlist(cell, [w for w in words[2:] if "=" not in w]), True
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
                net.devices.append(Device(words[0], pos[:-1], pos[-1], params))
            elif key[0] == "r":
                net.resistors.append((words[1], words[2], value(words[3])))
            elif key[0] == "c":
                net.capacitors.append((words[1], words[2], value(words[3])))
            else:
                raise ValueError(f"element `{words[0]}` is not X, R or C")
        except (ValueError, IndexError) as exc:
            raise FlowError(f"{path}:{lineno}: cannot read `{line.strip()[:80]}`: {exc}") from None
    if net is None:
        raise FlowError(f"{path}: no .subckt {cell}")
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
