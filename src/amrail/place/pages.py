"""Can the gate nets be wired in met1 without crossing, given that every gate
contact sits on one line (the channel, route.plan.GATE_LICON_Y)?

A gate net reaches met1 only through an mcon on its gate contact, so the
nets that join gate columns are curves between points on one line, in one
layer.  Each stretch of a net between two of its consecutive gate columns
runs above the line or below it (a net may change side at its own contacts);
two stretches of different nets on the same side must not interleave
(a < c < b < d).  That is a two-page book embedding: it exists exactly when
the graph of interleaving stretches is bipartite.  The clustered placer uses
this as a tie-break after the width (place/cluster.py).
"""
from __future__ import annotations

import networkx as nx

from .model import Column


def stretches(cols: tuple[Column, ...]) -> list[tuple[str, int, int]]:
    """(net, a, b) for consecutive gate columns a < b - 1 of the same net."""
    pos: dict[str, list[int]] = {}
    for i, c in enumerate(cols):
        pos.setdefault(c.gate, []).append(i)
    return [(g, a, b) for g, ps in sorted(pos.items()) for a, b in zip(ps, ps[1:]) if b > a + 1]


def conflict_graph(cols: tuple[Column, ...]) -> nx.Graph:
    st = stretches(cols)
    G = nx.Graph()
    G.add_nodes_from(range(len(st)))
    for i, (g, a, b) in enumerate(st):
        for j in range(i + 1, len(st)):
            h, c, d = st[j]
            if g != h and (a < c < b < d or c < a < d < b):
                G.add_edge(i, j)
    return G


def two_pages(cols: tuple[Column, ...]) -> bool:
    """True when the gate nets' stretches fit on the two sides of the line without crossing."""
    return nx.is_bipartite(conflict_graph(cols))
