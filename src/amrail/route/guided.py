"""Track assignment guided by the maze router: route.maze finds a conflict-free
tree per net in seconds, then z3assign.route assigns the tracks
with every rule inside a corridor around each tree (the tree's elements and
those within ``hops`` links), the trees as the SAT engine's first guesses (also
when the maze ends within NEAR_CONFLICTS conflicts of converging: z3 settles
them inside the corridor).  A corridor that is too narrow is widened once; when
the maze ends farther from converging or no corridor is satisfiable, the full model decides (so an UNSAT, which
makes the engine add a site, is always the full model's), unless the caller
turns it off: on wide cells its lazy connectivity loop does not close, so there
the engine takes the maze's failure as the answer and adds a site."""
from __future__ import annotations

import time

from . import maze, z3assign
from .model import Cell, Fixed

HOPS = (1, 2)           # corridor widths tried, in links around each tree
NEAR_CONFLICTS = 4      # a maze that ends this close to a conflict-free answer still guides z3


def route(cell: Cell, fixed: list[Fixed], full: bool = True, log=None) -> z3assign.RouteResult:
    """``full``: fall back on the full model (z3assign.route over the whole cell) when no maze
    converges or no corridor is satisfiable; without it the result is 'unknown'.  The maze runs
    once per way of keeping pins reachable (maze.PIN_MODES, in order: held pin points, then
    access points found after the wires), the second only when the first gives no routing and
    the full model does not decide: where it does (``full``), the second mode's rounds
    (maze.AFTER_ROUNDS) only delay it (no cell of up to engine.JOINT_MAX_SITES sites routed by
    it in reports/engine.md at 722fe4b, where it ran before every full model)."""
    t0 = time.perf_counter()
    G = maze.Grid(cell, fixed)
    say = log or (lambda m: None)
    tried, worst = [], None
    for mode in maze.PIN_MODES[:1] if full else maze.PIN_MODES:
        mz = maze.route(cell, fixed, grid=G, pins=mode)
        why = ("no conflict" if mz.ok else f"no path for {' '.join(mz.failed)}" if mz.failed
               else f"{mz.conflicts} conflicts left") + f" after {mz.rounds} rounds"
        say(f"maze ({mode} pins): {why}")
        near = mz.ok or (not mz.failed and mz.conflicts <= NEAR_CONFLICTS)
        if near:
            hint = {n: {(G.el[e].kind, G.el[e].key) for e in t} for n, t in mz.trees.items()}
            for hops in HOPS:
                dom = maze.corridors(G, mz.trees, hops)
                r = z3assign.route(cell, fixed, region_margin=None, domain=dom, hint=hint)
                say(f"z3 in corridors of {hops} link(s): {r.status} {r.seconds:.1f}s")
                if r.status == "sat":
                    r.guide = f"maze {mz.rounds} rounds, {mode} pins, corridor {hops}"
                    r.seconds = time.perf_counter() - t0
                    return r
        tried.append(f"{mode} pins: {why}{', corridors unsatisfiable' if near else ''}")
        if not mz.ok and (worst is None or (len(mz.failed), mz.conflicts) < (len(worst.failed), worst.conflicts)):
            worst = mz
    failed = "maze: " + "; ".join(tried)
    hot = maze.congestion(G, worst) if worst is not None else []
    if not full:
        r = z3assign.RouteResult("unknown", 0.0)
        r.guide = f"no route ({failed}; no full model on wide cells)"
    else:
        r = z3assign.route(cell, fixed)
        r.guide = f"full model ({failed})"
    r.congestion, r.failed = hot, list(worst.failed) if worst is not None else []
    r.seconds = time.perf_counter() - t0
    return r
