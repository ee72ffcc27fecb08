"""Clustered placement: the netlist split at its ports, each part placed by
CP-SAT, the parts laid side by side in the order and orientation that give
the least sites, then the least track density, then the least total span.

The parts are the classes of devices joined through *internal* nets (nets
that are neither ports nor supplies, whether they touch a gate or a
source/drain).  A domino gate with several outputs falls apart into one
part per output stage (dynamic node, stack, keeper, inverter); a static cell
whose devices all share internal nets stays one part, and then this module
has nothing to add to the flat placement (``place`` returns None).

Why: the flat placer minimises sites first, and on a wide cell it freely
interleaves the stages (gpk_d1: 27 sites, density 11), which leaves no room
for the horizontal tracks.  Kept together, each part's internal nets stay
local and only the shared inputs and the clock run along the cell.

Deterministic: parts in netlist order, each placed with cpsat's
deterministic settings, orders enumerated in a fixed order.
"""
from __future__ import annotations

import dataclasses
import itertools
import time

from .. import template as T
from ..cdl.reader import Netlist
from ..unionfind import UnionFind
from . import cpsat
from .model import Column, Placement, PlaceError, Slot, SolveInfo, geometry

TRACKS = T.N_MET1_TRACKS - 2    # met1 tracks between the rails (route.model.Y_TRACKS)
MAX_PARTS = 6          # 6! * 2^6 = 46 080 arrangements, each a geometry() call


def parts(nl: Netlist) -> list[list]:
    """Devices grouped by the internal nets that join them, in netlist order."""
    sup, ports = nl.supplies(), set(nl.ports)
    uf = UnionFind()
    first: dict[str, str] = {}
    for dv in nl.devices:
        uf.find(dv.name)
        for n in (dv.d, dv.g, dv.s):
            if n in sup or n in ports:
                continue
            if n in first:
                uf.union(first[n], dv.name)
            else:
                first[n] = dv.name
    out: dict[str, list] = {}
    for dv in nl.devices:
        out.setdefault(uf.find(dv.name), []).append(dv)
    return list(out.values())


def mirrored(cols: tuple[Column, ...]) -> tuple[Column, ...]:
    """The columns in reverse order, every finger flipped (the part seen in a mirror)."""
    def m(s: Slot) -> Slot:
        return Slot(s.finger, not s.flipped) if s.finger else s
    return tuple(Column(m(c.n), m(c.p)) for c in reversed(cols))


def place(nl: Netlist, num_workers: int = 1, time_limit: float = 30.0,
          tie_time_limit: float = 5.0, seed: int = 0) -> Placement | None:
    """The clustered placement of ``nl``, or None when it is one part."""
    ps = parts(nl)
    if len(ps) < 2:
        return None
    if len(ps) > MAX_PARTS:
        raise PlaceError(f"{nl.name}: {len(ps)} parts; clustered placement takes at most {MAX_PARTS}")
    t0 = time.perf_counter()
    placed, statuses = [], []
    for i, devs in enumerate(ps):
        used = {n for dv in devs for n in (dv.d, dv.g, dv.s, dv.b)}
        sub = dataclasses.replace(nl, name=f"{nl.name}.part{i}", devices=tuple(devs),
                                  ports=tuple(p for p in nl.ports if p in used))
        pl = cpsat.place(sub, num_workers=num_workers, time_limit=time_limit,
                         tie_time_limit=tie_time_limit, seed=seed)
        placed.append(pl.columns)
        statuses.append(f"{pl.info.status}/{pl.info.tie_status}")
    best = None
    for order in itertools.permutations(range(len(ps))):
        if order[0] > order[-1]:
            continue                # the whole row mirrored: covered by the reverse order
        for flips in itertools.product((False, True), repeat=len(ps)):
            cols = sum((mirrored(placed[i]) if f else placed[i] for i, f in zip(order, flips)), ())
            g = geometry(Placement(nl.name, cols), nl)
            key = (g.sites, g.density, g.span, g.width_nm)
            if best is None or key < best[0]:
                best = (key, cols)
    info = SolveInfo("cpsat-cluster", "PARTS", None, time.perf_counter() - t0,
                     ", ".join(statuses), num_workers, dict(parts=len(ps)))
    return Placement(nl.name, best[1], info)


def choose(nl: Netlist, flat: Placement):
    """The flat placement, unless its track density exceeds the met1 tracks between the rails
    and the clustered placement has a lower one: every net that crosses a column boundary needs
    a horizontal track there, and li1 has few free ones (strip stubs and gate pads cut it), so
    such a placement leaves the router no room.  Returns (placement, geometry, method,
    densities)."""
    geo = geometry(flat, nl)
    if geo.density <= TRACKS:
        return flat, geo, "flat", f"{geo.density}"
    cl = place(nl)
    if cl is None:
        return flat, geo, "flat", f"{geo.density}"
    cgeo = geometry(cl, nl)
    if cgeo.density >= geo.density:
        return flat, geo, "flat", f"{geo.density} (clustered {cgeo.density})"
    return cl, cgeo, "clustered", f"{geo.density} -> {cgeo.density}"
