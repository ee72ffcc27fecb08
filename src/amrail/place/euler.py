"""Greedy Euler-path baseline (after Uehara & van Cleemput, 1981) over the
same placement model as the CP-SAT placer, so the two widths compare like
for like.

Each row is a diffusion graph (networkx MultiGraph): nets are vertices,
fingers are edges.  A row drawn without a break is a trail in that graph;
the layout is good when the N and P rows walk trails with the same gate
sequence.  The greedy:

1. pair nfet and pfet fingers on the same gate net and L into shared
   columns (in netlist order); the rest stand alone (a hole in the other row);
2. walk: from the current net of each row, take next the unplaced column
   whose fingers continue both rows' trails (else one of them), orienting
   each finger so that its left terminal is the current net; when nothing
   continues, start a new trail at a column whose fingers touch an
   odd-degree vertex of what is left (Euler's rule for where trails start);
3. try every column as the first one, in both orientations, and keep the
   narrowest result (ties: lower track density, then the first found).

It is deterministic and quick, and makes no claim of optimality.
"""
from __future__ import annotations

import time

import networkx as nx

from ..cdl.reader import Netlist
from .model import Column, Finger, Placement, Slot, SolveInfo, fingers, geometry


def _pairs(fs: list[Finger]) -> list[tuple[Finger | None, Finger | None]]:
    ns = [f for f in fs if f.kind == "n"]
    ps = [f for f in fs if f.kind == "p"]
    out, taken = [], set()
    for n in ns:
        mate = next((p for p in ps if p.key not in taken and p.g == n.g and p.l_nm == n.l_nm), None)
        if mate is not None:
            taken.add(mate.key)
        out.append((n, mate))
    out += [(None, p) for p in ps if p.key not in taken]
    return out


def _graph(fs: list[Finger]) -> nx.MultiGraph:
    g = nx.MultiGraph()
    for f in fs:
        g.add_edge(f.s, f.d, key=f.key)
    return g


def _orient(f: Finger | None, cur: str | None, odd: set[str]) -> tuple[bool, bool]:
    """(continues, flipped) for finger f given the current net of its row."""
    if f is None:
        return False, False
    if cur is not None and f.s == cur:
        return True, False
    if cur is not None and f.d == cur:
        return True, True
    # start a trail: prefer the odd-degree end on the left
    if f.d in odd and f.s not in odd:
        return False, True
    return False, False


def _walk(units, first: int, first_flip: bool, graphs) -> list[Column]:
    todo = list(range(len(units)))
    cols: list[Column] = []
    cur = {"n": None, "p": None}
    remaining = {r: g.copy() for r, g in graphs.items()}

    def take(i, flips):
        n, p = units[i]
        slots = {}
        for r, f in (("n", n), ("p", p)):
            if f is None:
                slots[r] = Slot()
                cur[r] = None
                continue
            fl = flips[r]
            slots[r] = Slot(f, fl)
            cur[r] = f.s if fl else f.d
            remaining[r].remove_edge(f.s, f.d, key=f.key)
        cols.append(Column(slots["n"], slots["p"]))
        todo.remove(i)

    take(first, {"n": first_flip, "p": first_flip})
    while todo:
        odd = {r: {v for v, d in remaining[r].degree() if d % 2} for r in remaining}
        best, best_score, best_flips = None, None, None
        for i in todo:
            n, p = units[i]
            cn, fn = _orient(n, cur["n"], odd["n"])
            cp, fp = _orient(p, cur["p"], odd["p"])
            score = (2 * cn + 2 * cp + (n is not None and p is not None),
                     (n is not None and (n.s in odd["n"] or n.d in odd["n"])) +
                     (p is not None and (p.s in odd["p"] or p.d in odd["p"])))
            if best_score is None or score > best_score:
                best, best_score, best_flips = i, score, {"n": fn, "p": fp}
        take(best, best_flips)
    return cols


def place(nl: Netlist) -> Placement:
    t0 = time.perf_counter()
    fs = fingers(nl)
    units = _pairs(fs)
    graphs = {"n": _graph([f for f in fs if f.kind == "n"]),
              "p": _graph([f for f in fs if f.kind == "p"])}
    best, best_key = None, None
    for i in range(len(units)):
        for flip in (False, True):
            cols = _walk(units, i, flip, graphs)
            geo = geometry(Placement(nl.name, tuple(cols)), nl)
            key = (geo.width_nm, geo.density)
            if best_key is None or key < best_key:
                best, best_key = cols, key
    trails = {r: (nx.number_connected_components(g) if g.number_of_edges() else 0)
              for r, g in graphs.items()}
    info = SolveInfo("euler", "GREEDY", None, time.perf_counter() - t0,
                     detail=dict(units=len(units), components=trails))
    return Placement(nl.name, tuple(best), info)
