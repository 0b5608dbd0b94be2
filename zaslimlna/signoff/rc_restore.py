"""Put Magic's extracted capacitances back onto extresist's resistor network.

Why: Magic 8.3's extresist adds every coupling capacitance of a net to that net's capacitance to
the substrate before it spreads it over the net's new subnodes (resis/ResReadExt.c, "coupling
capacitors are added twice, moving the capacitance to the substrate"; Magic's tracker, "extresist converts
coupling capacitance to substrate capacitance"). ext2spice then drops the coupling capacitors of a net whose node was replaced
(killnode) and keeps, on top of the lumped share, those of a net whose node kept its name. On
lna_fb that turned the 0.84 pF IN-G plate coupling into 0.84 pF from IN to ground and left
OUT's and VDD's couplings counted twice (docs/tool-notes.md).

What is kept from Magic's RC netlist: the devices and the resistor network as written, and the
share of a net's capacitance that extresist put at each subnode (where the net's area is).
What is rebuilt, from the same extraction's .ext: each net's capacitance to the substrate,
spread over its subnodes by those shares, and each coupling capacitance between two nets, whole,
from the subnode of the net with more subnodes that holds the largest share (where most of its
area is: on lna_fb G's strap over the CIN plate) to the nearest subnode of the other net, by
extresist's node positions in .res.ext. Why whole: spread over node pairs, the couplings tie
hundreds of nodes of different nets together and the .tran matrix fills in (27 s instead of
5 s per 2000 steps on lna_fb); where along a net a coupling sits matters only when the net's
wiring resistance nears the coupling's reactance (188 ohm for 0.85 pF at 1 GHz; the nets'
wiring is ohms).
"""
from collections import defaultdict

import numpy as np
from scipy.spatial import cKDTree

from ..errors import FlowError
from .magic_ext import Ext
from .rc_network import nets_of
from .spice_read import Netlist


def restore(raw: Netlist, ext: Ext, rnode_xy: dict[str, tuple[float, float]]) -> Netlist:
    """Magic's RC netlist `raw` with the .ext's capacitances put back (module docstring).

    Fails closed: a net of the netlist the .ext has no `node` line for (its capacitance would be
    lost), a net the .ext gives capacitance that has no node in the netlist, or no share at any of
    its nodes (extresist spread nothing there: where its C sits is unknown), a negative
    capacitance, a coupling of a net to itself, and a subnode without an `rnode` position are
    errors naming the net. A zero capacitance places nothing and is passed over."""
    node_net = nets_of(raw)
    members = defaultdict(list)
    for node, net in node_net.items():
        members[net].append(node)
    for net in members:
        members[net].sort()
    sub = ext.substrate
    if sub not in members:
        raise FlowError(f"{raw.cell}: substrate node `{sub}` is not in the RC netlist")
    unknown = sorted(set(members) - set(ext.ground_cap) - {sub})
    if unknown:
        raise FlowError(f"{raw.cell}: nets {unknown[:6]} of the RC netlist have no `node` line in "
                        f"the .ext: their capacitance would be lost")

    # extresist's share of each net's capacitance at each of its nodes
    share = defaultdict(float)
    for a, b, c in raw.capacitors:
        for end, other in ((a, b), (b, a)):
            if node_net[end] != node_net[other]:
                share[end] += c

    def weights(net: str) -> list[tuple[str, float]]:
        nodes = members.get(net)
        if not nodes:
            raise FlowError(f"{raw.cell}: net `{net}` of the .ext is not in the RC netlist")
        total = sum(share[n] for n in nodes)
        if total <= 0:
            raise FlowError(f"{raw.cell}: net `{net}` has capacitance in the .ext but extresist "
                            f"put no share of it at any of its {len(nodes)} node(s) in the RC "
                            f"netlist: where it sits is unknown")
        return [(n, share[n] / total) for n in nodes if share[n] > 0]

    def place(node: str, net: str) -> tuple[float, float]:
        if node in rnode_xy:
            return rnode_xy[node]
        if node == net and net in ext.position:   # a net extresist left whole: the .ext's node
            return ext.position[net]
        raise FlowError(f"{raw.cell}: no position for node `{node}` of net `{net}` "
                        f"(no `rnode` line in the .res.ext)")

    caps = defaultdict(float)
    for net, c in ext.ground_cap.items():
        if c < 0:
            raise FlowError(f"{raw.cell}: net `{net}` has a negative capacitance "
                            f"{c * 1e15:.4g} fF to the substrate in the .ext")
        if net == sub or c == 0:
            continue
        for node, w in weights(net):
            caps[(node, sub)] += c * w
    for (na, nb), c in ext.coupling.items():
        if c < 0 or na == nb:
            raise FlowError(f"{raw.cell}: coupling capacitance {c * 1e15:.4g} fF between `{na}` "
                            f"and `{nb}` in the .ext is no coupling between two nets")
        if c == 0:
            continue
        spread, near = (na, nb) if len(members.get(na, ())) >= len(members.get(nb, ())) else (nb, na)
        far_nodes = members.get(near) or []
        if not far_nodes:
            raise FlowError(f"{raw.cell}: net `{near}` of the .ext is not in the RC netlist")
        node = max(weights(spread), key=lambda nw: nw[1])[0]
        tree = cKDTree(np.array([place(n, near) for n in far_nodes]))
        _, j = tree.query(place(node, spread))
        caps[(node, far_nodes[int(j)])] += c
    out = Netlist(raw.cell, list(raw.ports), list(raw.devices), list(raw.resistors))
    out.capacitors = [(a, b, c) for (a, b), c in caps.items() if c > 0]
    return out
