"""The cell engine: CDL -> placement (CP-SAT) -> gate-contact packing and
track assignment (z3) -> drawing.  It knows nothing of the library, the benches
or the checks: ``amrail.engine_report`` checks what it draws and writes
reports/engine.md (``make engine``).

When packing or routing is unsatisfiable at some width, the engine says so
and retries with one more site; the report counts the retries.
"""
from __future__ import annotations

import dataclasses
import sys
import time
from dataclasses import dataclass, field

from . import cdl
from .geom import Drawing
from .place import check as pcheck
from .place import model as pmodel
from .place import cluster, cpsat
from .route import draw as rdraw
from .route import guided, maze
from .route import model as rmodel
from .route import z3assign
from .route.plan import JOINED, OUTER_ROW
from . import template as T

MAX_RETRIES = 4
MIDDLE = ("middle", "middle")
# the channels the engine packs gate contacts into unless told otherwise.  The bottom channel
# is drawn and proven (proof/channels.py) but left out: measured on gpk_d1, bottom pads put its
# four inputs' contacts under the n row, where each leaves only by an mcon and met1 over the
# row, beside the evaluation stacks' own nets; the maze kept 108-238 conflicts at 28-32 sites
# on met1 tracks 0.555-1.295 between a_h, a_l, b_h and b_l, where top pads alone route at 31
ENGINE_CHANNELS = ("middle", "top")
# what the 'staggered' packing (PACKINGS) adds.  A column of one finger may put its pad in the
# other row's hole (route/plan.py HOLE_ROW: 'upper' over an nfet alone, 'lower' under a pfet
# alone).  A paired column (an nfet and a pfet on one poly) may take any outer channel, beyond
# its finger in the pad's row: its gate drives both rows (an inverter, a clocked pair), so a
# bottom pad there is not the input under the n row that kept the bottom channel out of
# ENGINE_CHANNELS
HOLE_CHANNELS = ("lower", "upper")
PAIRED_CHANNELS = ("bottom", "middle", "top")
ALT_PLACEMENTS = 4      # other gate orders tried at the placement's own width before a site is
                        # added (flat placements of narrow cells; cpsat.alternatives, in its order)
JOINT_MAX_SITES = 12    # wider cells get no full-model fallback (route.guided): the joint model's
                        # lazy connectivity loop does not close on gpk_d1 (28-38 sites), and a
                        # net-by-net rip-up router ran 1,800 s without routing it (removed)


@dataclass
class EngineReport:
    cell: str
    min_sites: int = 0                 # placement's diffusion-limited sites
    sites: int = 0                     # final
    retries: int = 0
    attempts: list = field(default_factory=list)    # (sites, stage, status, seconds)
    place_status: str = ""
    place_method: str = ""             # 'flat' or 'clustered' (see choose_placement)
    place_density: str = ""            # track density of the flat placement, and of the one used
    place_s: float = 0.0
    route_status: str = ""
    route_s: float = 0.0
    router: str = ""                   # how route.guided got its answer
    met1_used: int = 0
    li1_used: int = 0
    hole_cuts: int = 0                 # met1 holes found in z3 models and forbidden (m1.7)
    route_shapes: list = field(default_factory=list, repr=False)    # (net, layer, Box) drawn
    extra: list = field(default_factory=list)
    crossings: int = 0                 # channel crossings planned in packing (wide cells)
    channels: dict = field(default_factory=dict)    # gate contacts per channel (bottom/middle/top)

    def line(self) -> str:
        return (f"{self.cell}: {self.sites} sites (placement {self.min_sites}), retries {self.retries}, "
                f"z3 {self.route_status} {self.route_s:.1f}s, met1/mcon elements {self.met1_used}, "
                f"li1 elements {self.li1_used}, met1 hole cuts {self.hole_cuts}")


class EngineError(RuntimeError):
    pass


def choose_placement(nl):
    """The flat CP-SAT placement or the clustered one (place/cluster.choose)."""
    return cluster.choose(nl, cpsat.place(nl))


def paired(col) -> bool:
    """A gate column with an nfet and a pfet finger on its one poly."""
    return col.n.finger is not None and col.p.finger is not None


def pack_inputs(pl, nl, geo, channels: tuple[str, ...] = ENGINE_CHANNELS,
                hole_channels: tuple[str, ...] = HOLE_CHANNELS,
                paired_channels: tuple[str, ...] = PAIRED_CHANNELS):
    """What gate-contact packing (z3assign.pack) takes from a placement: each interior gap's
    (base, {channel pair: need}), the fixed width (edge gaps and gate lengths), each gate centre
    before packing, which gate columns carry an input pin, and the channels each column's gate
    contact may take (place.model.allowed_channels): ``channels`` and ``hole_channels`` on a
    column of one finger, ``paired_channels`` on a paired one."""
    cols = pl.columns
    edge_w = geo.gaps[0] + geo.gaps[-1] + sum(c.l_nm for c in cols)
    cx0, x = [], geo.gaps[0]
    for i, c in enumerate(cols):
        if i:
            x += geo.gaps[i]
        cx0.append(x + c.l_nm // 2)
        x += c.l_nm
    sup = nl.supplies()
    pin_cols = [c.gate in nl.ports and c.gate not in sup for c in cols]
    allowed = [tuple(a for a in al if a in (paired_channels if paired(c) else channels + hole_channels)
                     or a in ("middle", JOINED))
               for c, al in zip(cols, pmodel.allowed_channels(cols, pmodel.placement_contact_nets(cols, nl)))]
    return rmodel.gap_need_tables(pl, nl, geo, allowed), edge_w, cx0, pin_cols, allowed


def why_not_routed(rr) -> str:
    """A failed route's congestion table (route.maze.congestion of the maze that came closest:
    per layer, track and run of sites, the nets that fight there) and the nets it found no path
    for; empty when a maze converged (the z3 model then refused it)."""
    if not (rr.congestion or rr.failed):
        return ""
    return (f"\nwhere the nets fight in the last width tried, in the maze that came closest ({rr.guide}):\n"
            + maze.congestion_table(rr.congestion)
            + (f"\nno path for: {' '.join(rr.failed)}" if rr.failed else ""))


# the packings tried at each width, in order: gate contacts in the channels the engine may use
# (the middle one and, by default, the top one), outer pads on columns of one finger only;
# then the same, or joined in poly to a same-net neighbour (route/plan.py JOINED); then
# staggered as well: pads in the other row's hole on columns of one finger, outer pads on
# paired columns (HOLE_CHANNELS, PAIRED_CHANNELS), so that neighbours' pads stand at different
# heights; then all in the middle channel (the template without outer pads: a width that routes
# with it is not given up for them).  The earlier packings come first, so a cell that routed
# before the staggered pads routes as before.  One that packs as an earlier one did at the same
# width is not routed again.  (Measured: gpk_d1 routes at 31 sites with joins beside top pads,
# not with joins in the middle channel alone.)
PACKINGS = ("outer", "joined", "staggered", "middle")


def packing_channels(how: str, cols, allowed) -> list[tuple[str, ...]] | None:
    """Per column, the channels packing ``how`` (one of PACKINGS but 'middle') lets its gate
    contact take, out of ``allowed`` (every channel it may take); None when the packing offers
    nothing the earlier ones did not (no column to join, no staggered pad)."""
    def first(c, al):
        return tuple(a for a in al if a in ("middle", JOINED) or (not paired(c) and a in OUTER_ROW))
    if how == "outer":
        return [tuple(a for a in first(c, al) if a != JOINED) for c, al in zip(cols, allowed)]
    if how == "joined":
        if not any(JOINED in al for al in allowed):
            return None
        return [first(c, al) for c, al in zip(cols, allowed)]
    if how == "staggered":
        if all(first(c, al) == al for c, al in zip(cols, allowed)):
            return None
        return list(allowed)
    raise ValueError(f"unknown packing {how!r} (one of {', '.join(PACKINGS)})")


def packing(how: str, needs, edge_w, cx0, pin_cols, sites: int, allowed, cross: dict, cols):
    """z3assign.pack for one of PACKINGS (None: that packing offers nothing new,
    :func:`packing_channels`); ``cols`` the placement's columns."""
    if how == "middle":
        return z3assign.pack([(b, t[MIDDLE]) for b, t in needs], edge_w, cx0, pin_cols, sites, **cross)
    al = packing_channels(how, cols, allowed)
    if al is None:
        return None
    return z3assign.pack(needs, edge_w, cx0, pin_cols, sites, allowed=al, **cross)


def why_not_packed(needs, edge_w: int, sites: int, cols, cross: dict, names: list[str]) -> str:
    """Why gate-contact packing found nothing at ``sites``: the gate pads' least gaps wider
    than the cell, or channel crossings that cannot each have a gap of their own (the nets whose
    windows hold fewer gaps than nets, by a bipartite matching), else the two together."""
    import networkx as nx
    width = sites * T.SITE_W
    least = edge_w + sum(max(base, min(t.values()) if isinstance(t, dict) else t) for base, t in needs)
    if least > width:
        return (f"the gate pads' least gaps take {least / 1000:.3f} um of the {width / 1000:.3f} um "
                f"({sites} sites)")
    if cross.get("crossings"):
        g = nx.Graph()
        for j, cands in enumerate(cross["crossings"]):
            g.add_node(("net", j))
            g.add_edges_from((("net", j), ("gap", c)) for c in cands)
        m = nx.bipartite.maximum_matching(g, top_nodes=[("net", j) for j in range(len(cross["crossings"]))])
        lost = [j for j in range(len(cross["crossings"])) if ("net", j) not in m]
        if lost:
            def where(c):
                return "the right edge" if c == len(needs) else "the left edge" if c < 0 else \
                    f"between {cols[c].gate} and {cols[c + 1].gate} (gap {c + 1})"
            parts = [f"{names[j]} ({', '.join(where(c) for c in cross['crossings'][j])})" for j in lost]
            return ("nets that join the two rows cannot each cross the gate-contact line in a gap of "
                    "their own; left without one: " + "; ".join(parts))
    return ("the gate pads' gaps and the crossings of the nets that join the two rows do not fit "
            "together")


def with_channels(pl, channels: list[str]):
    """``pl`` with each column's gate contact in the channel packing chose."""
    return dataclasses.replace(pl, columns=tuple(dataclasses.replace(c, channel=ch)
                                                 for c, ch in zip(pl.columns, channels)))


def alternative_placements(nl, pl, sites: int) -> list:
    """Up to ALT_PLACEMENTS other gate orders of ``nl`` (cpsat.alternatives: CP-SAT solution
    enumeration, deterministic) as (placement, geometry) pairs exactly ``sites`` wide."""
    out = []
    for cols in cpsat.alternatives(nl, ALT_PLACEMENTS + 1):
        if tuple(cols) == tuple(pl.columns):
            continue
        alt = dataclasses.replace(pl, columns=tuple(cols))
        geo = pcheck.validate(alt, nl)
        if geo.sites == sites and len(out) < ALT_PLACEMENTS:
            out.append((alt, geo))
    return out


def route_placement(pl, nl, geo, extra: list[int], sites: int, left: int = 0, wide: bool = False,
                    log=None, check_pads: bool = True):
    """The cell of placement ``pl`` with interior gaps widened by ``extra`` (and the left edge
    by ``left``), ``sites`` wide: drawn, its gate pads checked against their channels' needs
    (``check_pads``: off only to draw past a limit on purpose, proof.channels), and routed
    (route.guided; the full model only when not ``wide`` and at most JOINT_MAX_SITES wide).
    Returns the drawing (with the routes when the router found them) and the router's result."""
    cell = rmodel.build_cell(pl, nl, geo, extra, sites, left_extra=left, crossing_columns=wide)
    bad = rmodel.pad_problems(cell, rmodel.gap_needs(pl, nl, geo)) if check_pads else []
    if bad:
        raise EngineError(f"{nl.name}: " + "; ".join(bad))
    d, fixed = rdraw.draw_base(cell)
    rr = guided.route(cell, fixed, full=not wide and sites <= JOINT_MAX_SITES, log=log)
    if rr.status == "sat":
        rdraw.draw_routes(d, rr.shapes, rr.pins, fixed)
    d.order_labels(nl.ports)       # Magic writes the ports in label order: the CDL's order
    return d, rr


def build_cell(cdl_path, start_sites: int | None = None,
               channels: tuple[str, ...] = ENGINE_CHANNELS,
               hole_channels: tuple[str, ...] = HOLE_CHANNELS,
               paired_channels: tuple[str, ...] = PAIRED_CHANNELS) -> tuple[Drawing, EngineReport]:
    """The cell of ``cdl_path``, its gate contacts in ``channels`` only (the middle one always),
    in the 'staggered' packing also a column of one finger's in ``hole_channels`` and a paired
    column's in ``paired_channels``."""
    nl = cdl.read(cdl_path)
    t0 = time.perf_counter()
    pl, geo, method, dens = choose_placement(nl)
    rep = EngineReport(nl.name, min_sites=geo.sites,
                       place_status=pl.info.status if pl.info else "", place_s=time.perf_counter() - t0,
                       place_method=method, place_density=dens)
    needs, edge_w, cx0, pin_cols, allowed = pack_inputs(pl, nl, geo, channels, hole_channels, paired_channels)
    cols = pl.columns
    sites = start_sites or geo.sites
    wide = sites > JOINT_MAX_SITES
    cross = {}
    if wide:
        # the channel crossings of the nets that join the two rows are planned here, a gap
        # of its own per net (route.model)
        c0 = rmodel.build_cell(pl, nl, geo, [0] * len(needs), geo.sites + len(cols))
        crossings, need, cross_names = rmodel.crossing_demands(c0)
        cross = dict(crossings=crossings, cross_need=need, right_gap=geo.gaps[-1],
                     left_gap=geo.gaps[0])
        rep.crossings = len(cross_names)
    max_sites = geo.sites + len(cols) + MAX_RETRIES
    route_fails = 0
    first = (pl, geo, needs, edge_w, cx0, pin_cols, allowed)
    pending = None            # other placements at the same width, computed on the first failure
    kind = 0                  # which of PACKINGS this width is trying
    seen: list = []           # the channels of the packings routed at this width
    last = None               # the last route's result (its congestion table when it failed)
    last_pack = ""            # why the last packing found nothing
    order = 1                 # which gate order is being routed (1: the placement's own)
    while True:
        t1 = time.perf_counter()
        how = PACKINGS[kind]
        pk = packing(how, needs, edge_w, cx0, pin_cols, sites, allowed, cross, pl.columns)
        stage = "" if how == "outer" else f" {how}"
        if pk is None or pk.extra is None or pk.channels in seen:
            if pk is not None and pk.extra is None:
                rep.attempts.append((sites, "pack" + stage, pk.status, time.perf_counter() - t1))
                last_pack = why_not_packed(needs, edge_w, sites, pl.columns, cross,
                                           cross_names if cross else [])
            if kind + 1 < len(PACKINGS):
                kind += 1
                continue
            routed = bool(seen)
        else:
            seen.append(pk.channels)
            log = lambda m: print(f"{nl.name} ({sites} sites) {m}", file=sys.stderr)  # noqa: E731
            d, rr = route_placement(with_channels(pl, pk.channels), nl, geo, pk.extra, sites, pk.left,
                                    wide, log)
            rep.router = rr.guide + (f", {rep.crossings} crossings planned" if wide else "")
            rep.attempts.append((sites, "route" + stage, rr.status, rr.seconds))
            last = rr
            if rr.status == "sat":
                extra = pk.extra
                break
            print(f"{nl.name}: track assignment {rr.status} at {sites} sites ({how} packing)",
                  file=sys.stderr)
            if kind + 1 < len(PACKINGS):
                kind += 1
                continue
            routed = True
        # every packing of this width tried: another gate order of the same width, else a site more
        kind, seen = 0, []
        if routed and method == "flat" and not wide and sites == first[1].sites:
            if pending is None:
                pending = alternative_placements(nl, pl, sites)
            if pending:
                order += 1
                pl, geo = pending.pop(0)
                needs, edge_w, cx0, pin_cols, allowed = pack_inputs(pl, nl, geo, channels, hole_channels, paired_channels)
                rep.place_method = f"flat, gate order {order}"
                print(f"{nl.name}: trying gate order {order} of {sites} sites", file=sys.stderr)
                continue
            pl, geo, needs, edge_w, cx0, pin_cols, allowed = first
            rep.place_method = method
        print(f"{nl.name}: no routing at {sites} sites; retrying with {sites + 1}", file=sys.stderr)
        sites += 1
        rep.retries += 1
        route_fails += routed
        if route_fails > MAX_RETRIES or sites > max_sites:
            break
    if last is not None and last.status == "sat":
        rep.channels = rdraw.gate_contact_channels(d)
        rep.sites, rep.route_status, rep.route_s = sites, rr.status, rr.seconds
        rep.met1_used, rep.li1_used, rep.extra = rr.met1_used, rr.li1_used, extra
        rep.hole_cuts, rep.route_shapes = rr.hole_cuts, list(rr.shapes)
        return d, rep
    tried = "; ".join(f"{n} {stage} {st} {sec:.1f} s" for n, stage, st, sec in rep.attempts)
    why = why_not_routed(last) if last is not None else ""
    if not why and last_pack:
        why = f"\nwhy the last packing tried found nothing: {last_pack}"
    raise EngineError(f"{nl.name}: no packing/routing up to {sites - 1} sites ({tried})" + why)
