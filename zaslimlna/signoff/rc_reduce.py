"""Shrink an RC network for simulation without changing it at DC: eliminate quick internal nodes.

Why: Magic's RC netlist of lna_fb has ~9,500 nodes and ~15,000 resistors, and a 10,000-step
two-tone .tran on it takes minutes where the C-only view takes seconds. Most nodes are points
along a wire or a tap diffusion with time constants of femtoseconds.

How (Gaussian elimination of one node at a time, as in TICER): a node that is neither a port
nor a device terminal, with at most `max_degree` resistive neighbours and a time constant
C_node / G_node at most `max_tau`, is removed; each pair of its neighbours i, j gets the
conductance g_i g_j / sum(g), which leaves every DC resistance between the remaining nodes
exactly as it was. Each capacitor at the removed node moves to its neighbours in proportion
g_i / sum(g) (exact at DC, first order in omega*tau). Nodes are taken lowest degree first.
"""
import heapq
from collections import defaultdict

from .spice_read import Netlist

MAX_DEGREE = 20      # fill-in of a removed node is degree^2/2 resistors: keep the matrix sparse
MAX_TAU = 1e-12      # s; 2*pi*1 GHz*1 ps = 0.6 %: far below the band's and the tones' periods


def reduce(net: Netlist, max_degree: int = MAX_DEGREE, max_tau: float = MAX_TAU) -> tuple[Netlist, dict]:
    g = defaultdict(dict)
    for a, b, r in net.resistors:
        if a == b:
            continue
        y = 1.0 / r
        g[a][b] = g[a].get(b, 0.0) + y
        g[b][a] = g[b].get(a, 0.0) + y
    cap = defaultdict(dict)
    for a, b, c in net.capacitors:
        if a == b:
            continue
        cap[a][b] = cap[a].get(b, 0.0) + c
        cap[b][a] = cap[b].get(a, 0.0) + c
    keep = set(net.ports)
    for d in net.devices:
        keep.update(d.nodes)

    heap = [(len(nb), n) for n, nb in g.items() if n not in keep]
    heapq.heapify(heap)
    removed = 0
    while heap:
        deg, n = heapq.heappop(heap)
        if n in keep or n not in g:
            continue
        if len(g[n]) != deg:                     # stale entry: its degree changed since
            heapq.heappush(heap, (len(g[n]), n))
            continue
        if deg > max_degree:
            break                                # every node left has a higher degree
        gsum = sum(g[n].values())
        csum = sum(cap.get(n, {}).values())
        if deg == 0 or csum / gsum > max_tau:
            keep.add(n)                          # a slow node stays
            continue
        nbrs = list(g.pop(n).items())
        for i, _ in nbrs:
            del g[i][n]
        for x, (i, gi) in enumerate(nbrs):
            for j, gj in nbrs[x + 1:]:
                y = gi * gj / gsum
                g[i][j] = g[i].get(j, 0.0) + y
                g[j][i] = g[j].get(i, 0.0) + y
        for other, c in cap.pop(n, {}).items():
            del cap[other][n]
            for i, gi in nbrs:
                if i == other:
                    continue                     # would be a capacitor from a node to itself
                share = c * gi / gsum
                cap[i][other] = cap[i].get(other, 0.0) + share
                cap[other][i] = cap[other].get(i, 0.0) + share
        for i, _ in nbrs:
            heapq.heappush(heap, (len(g[i]), i))
        removed += 1

    out = Netlist(net.cell, list(net.ports), list(net.devices))
    out.resistors = [(a, b, 1.0 / y) for a in sorted(g) for b, y in sorted(g[a].items()) if a < b]
    out.capacitors = [(a, b, c) for a in sorted(cap) for b, c in sorted(cap[a].items())
                      if a < b and c > 0]
    stats = {"nodes_in": len(net.nodes()), "nodes_out": len(out.nodes()), "removed": removed,
             "resistors_in": len(net.resistors), "resistors_out": len(out.resistors),
             "capacitors_in": len(net.capacitors), "capacitors_out": len(out.capacitors),
             "max_degree": max_degree, "max_tau_s": max_tau}
    return out, stats
