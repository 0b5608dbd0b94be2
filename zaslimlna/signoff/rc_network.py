"""Questions asked of an extracted netlist: which net a node is on, the capacitance per net and
per pair of nets, the devices as a circuit would see them, and a DC resistance between nodes.
"""
from collections import Counter, defaultdict

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla
from scipy.sparse.csgraph import connected_components

from ..errors import FlowError
from .spice_read import Netlist


def base_name(node: str) -> str:
    """Magic names extresist's subnodes <net>.n<k> / <net>.t<k>; generated nets end in '#'."""
    return node.split(".", 1)[0].rstrip("#")


def nets_of(net: Netlist) -> dict[str, str]:
    """node -> net name, by joining every resistor (a wiring resistor never joins two nets).

    Fails when one resistive island holds two net names: that would be a short in the network.
    """
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b, _ in net.resistors:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    groups = defaultdict(set)
    for node in net.nodes():
        groups[find(node)].add(node)
    out = {}
    for members in groups.values():
        names = {base_name(m) for m in members}
        if len(names) > 1:
            raise FlowError(f"{net.cell}: one resistive island joins nets {sorted(names)[:6]}")
        name = names.pop()
        for m in members:
            out[m] = name
    return out


def cap_table(net: Netlist, node_net: dict[str, str] | None = None) -> dict[tuple[str, str], float]:
    """(net a, net b) sorted -> total capacitance between them; caps inside one net dropped."""
    node_net = node_net or {n: base_name(n) for n in net.nodes()}
    table = Counter()
    for a, b, c in net.capacitors:
        na, nb = node_net[a], node_net[b]
        if na != nb:
            table[tuple(sorted((na, nb)))] += c
    return dict(table)


def per_net(table: dict[tuple[str, str], float]) -> dict[str, float]:
    """Net -> total capacitance attached to it (to every other net and the substrate)."""
    out = Counter()
    for (a, b), c in table.items():
        out[a] += c
        out[b] += c
    return dict(out)


def device_signatures(net: Netlist, node_net: dict[str, str] | None = None) -> Counter:
    """Devices as (model, sorted terminal nets of the symmetric pair, other nets, sizes).

    Drain and source of a MOS are interchangeable in an extraction, so they are compared as a
    set; the sizes are w and l (the junction areas differ between views by design).
    """
    node_net = node_net or {n: base_name(n) for n in net.nodes()}
    sigs = Counter()
    for d in net.devices:
        terms = [node_net[n] for n in d.nodes]
        if len(terms) == 4:                      # MOS: d g s b
            key = (tuple(sorted((terms[0], terms[2]))), terms[1], terms[3])
        else:
            key = tuple(terms)
        sizes = tuple(sorted((k, d.params[k]) for k in ("w", "l") if k in d.params))
        sigs[(d.model, key, sizes)] += 1
    return sigs


def dc_resistance(net: Netlist, a_nodes: set[str], b_nodes: set[str]) -> float:
    """DC resistance between node set a (shorted) and node set b (shorted) through the resistors."""
    index = {}
    for x, y, _ in net.resistors:
        index.setdefault(x, len(index))
        index.setdefault(y, len(index))
    # every node of either set must be on the network: one dropped would leave its path out
    off = sorted(n for n in set(a_nodes) | set(b_nodes) if n not in index)
    if off or not a_nodes or not b_nodes:
        raise FlowError(f"{net.cell}: DC resistance needs every node of both sets on a resistor "
                        f"({len(a_nodes)} and {len(b_nodes)} nodes; on no resistor: {off[:6]})")
    a = [index[n] for n in a_nodes]
    b = [index[n] for n in b_nodes]
    rows, cols, vals = [], [], []
    for x, y, r in net.resistors:
        if x == y:
            continue
        if not r > 0:
            raise FlowError(f"{net.cell}: resistor {x}-{y} of {r} ohm: no DC resistance through it")
        g, i, j = 1.0 / r, index[x], index[y]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    lap = sp.csr_matrix((vals, (rows, cols)), shape=(len(index),) * 2)
    v = np.full(len(index), np.nan)
    v[a], v[b] = 1.0, 0.0
    fixed = ~np.isnan(v)
    # only the part connected to the electrodes: the rest would make the system singular
    _, label = connected_components(lap, directed=False)
    keep = np.isin(label, np.unique(label[np.nonzero(fixed)[0]]))
    free = ~fixed & keep
    if free.any():
        rhs = -(lap[free][:, fixed] @ v[fixed])
        v[free] = sla.spsolve(lap[free][:, free].tocsc(), rhs)
    v[~keep] = 0.0
    current = float((lap @ v)[a].sum())
    if current <= 0:
        raise FlowError(f"{net.cell}: no DC path between the two node sets")
    return 1.0 / current


def compare_caps(ref: dict[tuple[str, str], float], got: dict[tuple[str, str], float],
                 tol: float = 0.10, floor: float = 1e-15) -> list[str]:
    """Per-net totals and per-pair couplings of `got` against `ref` (relative `tol`); nets and
    pairs below `floor` farad in both are not compared (0.3 fF couplings carry no weight)."""
    problems = []
    for what, a, b in (("net", per_net(ref), per_net(got)), ("pair", ref, got)):
        for key in sorted(set(a) | set(b)):
            r, g = a.get(key, 0.0), b.get(key, 0.0)
            if max(r, g) < floor:
                continue
            if r == 0 or abs(g - r) / r > tol:
                name = key if isinstance(key, str) else "-".join(key)
                problems.append(f"{what} {name}: {g * 1e15:.2f} fF against {r * 1e15:.2f} fF "
                                f"(limit {100 * tol:.0f}%)")
    return problems
