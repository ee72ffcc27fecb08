"""The maze router (route/maze.py) and the corridor-guided track assignment (route/guided.py),
on the static engine cases the maze routes at their final width (reports/engine.md): mux2 and
ao21 leave it in conflict there and are routed by the full model."""
from __future__ import annotations

import functools
from pathlib import Path

import pytest

from amrail import cdl, engine
from amrail.route import draw as rdraw
from amrail.route import guided, maze, z3assign
from amrail.route import model as rmodel
from amrail.unionfind import UnionFind

CASES_DIR = Path(__file__).parent / "cases"
# final widths, and the gate order the engine routes there (1: the placement's own; k: the
# k-th of engine.alternative_placements), as in reports/engine.md
SITES = {"nand2": 3, "nor3": 4, "aoi21": 4, "aoi22": 5, "xor2": 7}
ORDER: dict[str, int] = {}


@functools.lru_cache(maxsize=None)
def packed(case: str, sites: int):
    """The case placed and packed at ``sites`` as the engine does (no routing)."""
    nl = cdl.read(CASES_DIR / f"{case}.cdl")
    pl, geo, _, _ = engine.choose_placement(nl)
    if ORDER.get(case, 1) > 1:
        pl, geo = engine.alternative_placements(nl, pl, geo.sites)[ORDER[case] - 2]
    # paired columns in the middle channel, as the engine's first two packings put them
    needs, edge_w, cx0, pin_cols, allowed = engine.pack_inputs(pl, nl, geo, hole_channels=(), paired_channels=("middle",))
    pk = z3assign.pack(needs, edge_w, cx0, pin_cols, sites, allowed=allowed)
    assert pk.extra is not None, pk.status
    cell = rmodel.build_cell(engine.with_channels(pl, pk.channels), nl, geo, pk.extra, sites)
    return cell, rdraw.draw_base(cell)[1]


@pytest.mark.parametrize("case", sorted(SITES))
def test_maze_trees_join_terminals_without_conflict(case):
    cell, fixed = packed(case, SITES[case])
    G = maze.Grid(cell, fixed)
    r = maze.route(cell, fixed, grid=G)
    assert r.ok and not r.failed, (r.conflicts, r.failed)
    assert set(r.trees) == set(G.nets)
    owner = {}
    for n, t in r.trees.items():
        # every element open to its net, every terminal joined through the tree's links
        assert all(G.open(n, e) for e in t), n
        uf = UnionFind(t)
        ts = set(t)
        for v in t:
            for l, w in G.links.get(v, ()):
                if l in ts and w in ts:
                    uf.union(v, w)
        assert all(set(g) & ts for g in G.term[n]), f"{n}: a terminal not reached"
        roots = {uf.find(sorted(set(g) & ts)[0]) for g in G.term[n]}
        assert len(roots) == 1, f"{n}: tree in {len(roots)} pieces"
        if n in cell.pins:
            assert ts & set(G.pin_nodes), f"{n}: no pin point"
        for e in t:
            owner.setdefault(e, set()).add(n)
    # recount: no two nets on conflicting elements
    for e, ns in owner.items():
        assert len(ns) == 1, (G.el[e].key, ns)
        for c in G.conf[e]:
            assert owner.get(c, ns) == ns, (G.el[e].key, ns, G.el[c].key, owner[c])


def test_maze_reports_a_net_without_path():
    """With every met1 and mcon element closed, the nets that need met1 have no path: the
    maze says which, and the guided router falls back to the full model."""
    cell, fixed = packed("xor2", 7)
    G = maze.Grid(cell, fixed)
    for e, x in enumerate(G.el):
        if x.layer != "li1":
            G.closed[e] = True
    r = maze.route(cell, fixed, grid=G)
    assert not r.ok and r.failed


@pytest.mark.parametrize("hops", [0, 1, 2])
def test_corridors_hold_the_trees_and_grow(hops):
    cell, fixed = packed("aoi21", 4)
    G = maze.Grid(cell, fixed)
    r = maze.route(cell, fixed, grid=G)
    dom = maze.corridors(G, r.trees, hops)
    wider = maze.corridors(G, r.trees, hops + 1)
    for n, t in r.trees.items():
        keys = {(G.el[e].kind, G.el[e].key) for e in t}
        assert keys <= dom[n] <= wider[n]
        assert len(wider[n]) > len(dom[n]), n


def test_guided_route_is_sat_in_a_corridor():
    cell, fixed = packed("nor3", 4)
    r = guided.route(cell, fixed)
    assert r.status == "sat" and r.guide.startswith("maze"), r.guide


def _count_full_model(monkeypatch) -> list:
    """Calls of z3assign.route over the whole cell (no corridor domain), recorded."""
    calls, real = [], z3assign.route

    def spy(c, f, **kw):
        if kw.get("domain") is None:
            calls.append(kw)
        return real(c, f, **kw)
    monkeypatch.setattr(z3assign, "route", spy)
    return calls


def test_guided_route_falls_back_to_the_full_model(monkeypatch):
    """No corridor tried: the full model answers (and says so)."""
    monkeypatch.setattr(guided, "HOPS", ())
    cell, fixed = packed("nand2", 3)
    calls = _count_full_model(monkeypatch)
    r = guided.route(cell, fixed)
    assert calls and r.status == "sat" and r.guide.startswith("full model")


def test_guided_route_without_the_full_model_gives_up(monkeypatch):
    """Wide cells: no corridor satisfiable and no full model: 'unknown', and the full model is
    never built."""
    monkeypatch.setattr(guided, "HOPS", ())
    cell, fixed = packed("nand2", 3)
    calls = _count_full_model(monkeypatch)
    r = guided.route(cell, fixed, full=False)
    assert calls == [] and r.status == "unknown" and r.guide.startswith("no route"), r.guide


def _modes_run(monkeypatch) -> list:
    """The pin modes the maze is run in, each made to end in conflict (no corridor to try)."""
    modes = []

    def stuck(cell, fixed, grid=None, pins="reserve", **kw):
        modes.append(pins)
        return maze.MazeResult(False, 1, conflicts=99)
    monkeypatch.setattr(maze, "route", stuck)
    monkeypatch.setattr(maze, "congestion", lambda G, res: [])
    return modes


@pytest.mark.parametrize("full", [True, False])
def test_guided_route_runs_the_second_pin_mode_only_without_the_full_model(monkeypatch, full):
    """Where the full model decides, the maze runs in the first pin mode only and the full
    model follows; on wide cells (no full model) both modes run, in PIN_MODES' order."""
    cell, fixed = packed("nand2", 3)
    modes = _modes_run(monkeypatch)
    calls = _count_full_model(monkeypatch)
    r = guided.route(cell, fixed, full=full)
    assert modes == (list(maze.PIN_MODES[:1]) if full else list(maze.PIN_MODES)), modes
    assert bool(calls) == full and r.status == ("sat" if full else "unknown"), (r.status, r.guide)


@pytest.mark.parametrize("case", sorted(SITES))
def test_after_mode_names_free_access_points(case):
    """The second pin mode holds no pin point; the access points it names for the last round
    (MazeResult.pins) each lie on its net's tree with a via stack no wire comes near, no two
    clash, and each I/O net without one counts as a conflict (so an ok answer names one per
    pin).  Run on the cases the first mode routes: nand2 and aoi22 end without conflict in it,
    aoi21 (7), nor3 (1) and xor2 (1) end in conflict after AFTER_ROUNDS: on small cells the
    first mode routes, this one is the slower (the engine runs it only on cells too wide for
    the full model, route.guided)."""
    cell, fixed = packed(case, SITES[case])
    G = maze.Grid(cell, fixed)
    r = maze.route(cell, fixed, grid=G, pins="after")
    io = set(cell.pins) & set(r.trees)
    used = {e for t in r.trees.values() for e in t}
    for n, v in r.pins.items():
        assert n in io and v in set(r.trees[n]) and v in G.pin_block, n
        assert any(not (set(bl) & used) for bl in G.pin_block[v]), f"{n}: via stack blocked"
    pts = sorted(r.pins.items())
    assert not any(G.pins_clash(v, w) for i, (_, v) in enumerate(pts) for _, w in pts[i + 1:])
    assert r.conflicts >= len(io - set(r.pins)), (r.conflicts, sorted(io - set(r.pins)))
    assert not r.ok or set(r.pins) == io


def _unanchored(G: maze.Grid, net: str, tree) -> list:
    """Nodes of ``tree`` that break li.6 / m1.6 as z3assign states them: an li1 node touches a
    terminal of the net, or a long li1 edge of the tree, or a short one to such a node; a met1
    node likewise, with no terminal."""
    ts = set(tree)
    attach = {e for g in G.term[net] for e in g}
    long_of, short_of = {}, {}
    for v in ts:
        kind = G.el[v].kind
        if kind not in ("lnode", "mnode"):
            continue
        for l, w in G.links.get(v, ()):
            if l not in ts or G.el[l].kind == "via":
                continue
            lim = rmodel.LI_MIN_LEN if kind == "lnode" else rmodel.M1_MIN_LEN
            (a, b) = G.el[l].key
            length = abs(b[0] - a[0]) + abs(b[1] - a[1])
            (long_of if length >= lim else short_of).setdefault(v, []).append(w)

    def first(v):
        return v in long_of or (G.el[v].kind == "lnode" and v in attach)
    return [G.el[v].key for v in ts if G.el[v].kind in ("lnode", "mnode")
            and not first(v) and not any(first(w) for w in short_of.get(v, ()))]


@pytest.mark.parametrize("case", sorted(SITES))
def test_maze_trees_keep_minimum_area(case):
    cell, fixed = packed(case, SITES[case])
    G = maze.Grid(cell, fixed)
    r = maze.route(cell, fixed, grid=G)
    assert r.ok
    for n, t in r.trees.items():
        assert not _unanchored(G, n, t), (n, _unanchored(G, n, t))


def test_minimum_area_check_finds_a_lone_landing():
    """The check above can fail: a met1 landing with its mcon and nothing else is too small."""
    cell, fixed = packed("nand2", 3)
    G = maze.Grid(cell, fixed)
    via = next(e for e, x in enumerate(G.el) if x.kind == "via")
    ends = [e for e, x in enumerate(G.el) if x.kind in ("lnode", "mnode") and x.key == G.el[via].key]
    assert _unanchored(G, G.nets[0], ends + [via])


def test_z3_descent_stops_at_its_resource_budget():
    """The met1/li1 descent takes no new step once its z3 resource budget (deterministic units,
    not seconds) is spent: with none it keeps the first routing found and says it is not proven
    optimal; with the default budget nand2's descent runs to its proof within it."""
    cell, fixed = packed("nand2", 3)
    full = z3assign.route(cell, fixed)
    none = z3assign.route(cell, fixed, descent_rlimit=0)
    assert none.status == full.status == "sat"
    assert none.steps == 0 and not none.optimal
    assert full.steps > 0 and full.optimal
    assert full.descent_units <= z3assign.DESCENT_RLIMIT
    assert full.met1_used <= none.met1_used


# ------------------------------------------------------------------ the way out of a pin's via

def _m1(x0, y0, x1, y1):
    from amrail.route.model import Box
    return z3assign.Elem("medge", "met1", Box(x0, y0, x1, y1), (x0, y0))


@pytest.mark.parametrize("side", ["down", "left"])
@pytest.mark.parametrize("gap, blocked", [(140, False), (135, True)])
def test_a_pin_is_left_by_a_met1_exit_just_clear_or_just_blocked(side, gap, blocked):
    """OpenROAD takes an access point only where a met1 wire of m1.1 leaves the via PIN_EXIT
    along one direction clear of other met1 by m1.2 (measured on ao22_d1's pin b: a met1 edge
    0.625 below the point blocks the way down, 0.630 does not).  A met1 piece m1.2 (clear) or
    5 nm less (blocked) beyond the exit's end, the other three ways blocked by met1 beside the
    via's: the pin is reachable only in the first case."""
    x, y = 2160, 1665
    walls = {"up": _m1(x - 300, y + z3assign.PIN_VIA_M1 + 140, x + 300, y + 900),
             "right": _m1(x + z3assign.PIN_VIA_M1 + 140, y - 300, x + 900, y + 300),
             "down": _m1(x - 300, y - 900, x + 300, y - z3assign.PIN_VIA_M1 - 140),
             "left": _m1(x - 900, y - 300, x - z3assign.PIN_VIA_M1 - 140, y + 300)}
    # the wall on ``side`` moved out to ``gap`` beyond the exit's end
    end = z3assign.PIN_EXIT + gap
    walls[side] = (_m1(x - 300, y - 900, x + 300, y - end) if side == "down"
                   else _m1(x - 900, y - 300, x - end, y + 300))
    el = list(walls.values())
    ways = z3assign.pin_blockers(el, list(range(len(el))), (x, y), 5760)
    assert len(ways) == 4
    # the via stack itself is clear of every wall (they stand m1.2 from its met1)
    assert sum(1 for bl in ways if not bl) == (0 if blocked else 1), ways
    if not blocked:
        free = next(i for i, bl in enumerate(ways) if not bl)
        assert z3assign.pin_exits((x, y), 5760)[free] == (
            z3assign.pin_exits((x, y), 5760)[3 if side == "down" else 1])


def test_pin_exits_stay_off_the_rails_and_inside_the_cell():
    """A pin on track 1 has no way down (the VGND rail), on track 7 none up (VPWR); one 0.24
    from the left edge none to the left."""
    from amrail import template as T
    assert len(z3assign.pin_exits((2160, T.met1_track(4)), 5760)) == 4
    down = [b for b in z3assign.pin_exits((2160, T.met1_track(1)), 5760) if b.y1 == T.met1_track(1)]
    assert down == [] and len(z3assign.pin_exits((2160, T.met1_track(1)), 5760)) == 3
    assert len(z3assign.pin_exits((2160, T.met1_track(7)), 5760)) == 3
    assert len(z3assign.pin_exits((2160, T.met1_track(2)), 5760)) == 4
    assert len(z3assign.pin_exits((240, T.met1_track(4)), 5760)) == 3
    assert len(z3assign.pin_exits((5520, T.met1_track(4)), 5760)) == 3
    # a cell one site wide, on track 1: only the way up
    assert z3assign.pin_blockers([], [], (240, T.met1_track(1)), 480) == ([],)
    # the maze holds the via stacks alone (one list each), z3 the ways out
    cell, fixed = packed("nand2", SITES["nand2"])
    G = maze.Grid(cell, fixed)
    assert G.pin_nodes and all(len(G.pin_block[v]) == 1 for v in G.pin_nodes)
    v = G.pin_nodes[0]
    assert len(z3assign.pin_blockers(G.el, list(range(len(G.el))), G.el[v].key, cell.width)) >= 1
