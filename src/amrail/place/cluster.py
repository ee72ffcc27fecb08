"""Clustered placement: the netlist split at its ports, each part placed by
CP-SAT (a few gate orders per part in its least sites), the parts laid side
by side in the order and orientation that give, first, what the router needs
(gate nets that can be wired in met1 without crossing, place/pages.py, and a
track density within the met1 tracks), then the least sites, then the least
track density, then the least total span.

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
from .pages import two_pages
from .model import Column, Placement, PlaceError, Slot, SolveInfo, geometry

TRACKS = T.N_MET1_TRACKS - 2    # met1 tracks between the rails (route.model.Y_TRACKS)
MAX_PARTS = 6          # 6! / 2 * 2^6 = 23 040 arrangements of one order per part
ALT_MAX_PARTS = 3      # up to this many parts, ALTERNATIVES orders per part (at most 3 * 8 * 12^3)
ALTERNATIVES = 12      # gate orders per part (the tie-broken placement and CP-SAT's others)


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


def place(nl: Netlist, num_workers: int = 1, dtime: float = 30.0,
          tie_dtime: float = 5.0, seed: int = 0,
          alt_dtime: float = 3.0) -> Placement | None:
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
        pl = cpsat.place(sub, num_workers=num_workers, dtime=dtime,
                         tie_dtime=tie_dtime, seed=seed)
        # other gate orders in the same sites: the order of the gates decides whether the
        # gate nets can be wired without crossing (pages.two_pages), which CP-SAT does not see
        cands, seen = [pl.columns], {cpsat.gate_order(pl.columns)}
        alts = (cpsat.alternatives(sub, ALTERNATIVES, dtime=alt_dtime, seed=seed)
                if len(ps) <= ALT_MAX_PARTS else [])
        for cols in alts:
            if cpsat.gate_order(cols) not in seen and len(cands) < ALTERNATIVES:
                seen.add(cpsat.gate_order(cols))
                cands.append(cols)
        placed.append(cands)
        statuses.append(f"{pl.info.status}/{pl.info.tie_status}, {len(cands)} orders")
    arrangements = []
    for order in itertools.permutations(range(len(ps))):
        if order[0] > order[-1]:
            continue                # the whole row mirrored: covered by the reverse order
        for pick, flips in itertools.product(itertools.product(*(range(len(c)) for c in placed)),
                                             itertools.product((False, True), repeat=len(ps))):
            chosen = [placed[i][pick[i]] for i in order]
            arrangements.append(sum((mirrored(c) if f else c for c, f in zip(chosen, flips)), ()))
    # the two-page test is cheap, geometry() is not: when some arrangements pass the test,
    # only those are measured
    planar = [cols for cols in arrangements if two_pages(cols)]
    best = None
    for cols in planar or arrangements:
        g = geometry(Placement(nl.name, cols), nl)
        key = (g.density > TRACKS, g.sites, g.density, g.span, g.width_nm)
        if best is None or key < best[0]:
            best = (key, cols)
    statuses.append(f"{len(planar)} of {len(arrangements)} arrangements two-page")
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
