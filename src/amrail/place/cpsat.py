"""Transistor placement with OR-Tools CP-SAT over the model of place/model.py.

Decisions: which nfet and pfet fingers share a gate column (P/N pairing,
only on the same gate net and L), the column order, and each finger's flip
(source/drain swap).  Diffusion sharing follows: facing terminals on the
same net share a strip, others break.  Wide devices arrive folded into
fingers (model.fold), and the fingers of one device are placed like any
other transistors, so folding, keepers, clocked devices and tall stacks
need no special case.

Formulation (class _Chains): candidate columns (a finger alone, or a
compatible nfet/pfet pair, in each orientation) are the nodes of a
multiple-circuit constraint; arcs join columns whose gap is not a
diffusion break and cost that gap plus the next gate's L; a chain ends and
the next begins through the depot for the cost of one break.  Its LP bound
is strong enough to prove the fewest sites quickly (see reports/solver.md).

Phase 1 minimises sites (480 nm).  Phase 2, with the sites fixed and the
phase-1 answer as a complete hint, minimises the track-density estimate
(model.density_of) and then the width in nm; it is best effort within its
limit, and a phase-2 answer is kept only if it is no worse by the model's
own measure.

Deterministic: one worker by default, a fixed seed, and limits in CP-SAT's
deterministic time, so the same netlist gives the same placement.
"""
from __future__ import annotations

import time
from collections import defaultdict

from ortools.sat.python import cp_model

from .. import template as T
from ..cdl.reader import Netlist
from .model import (BREAK, EDGE, END, Column, Finger, Placement, PlaceError, Slot, SolveInfo,
                    contact_nets, fingers, geometry, row_need)

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.MODEL_INVALID: "MODEL_INVALID",
          cp_model.UNKNOWN: "UNKNOWN"}


MAX_FINGERS = 64


class _Chains:
    """Nodes are candidate columns in a fixed orientation: every finger alone
    and every compatible (nfet, pfet) pair, times the flips; each finger lies
    in exactly one chosen node.

    The width of a gap depends only on the two columns beside it, and it is
    BREAK (0.80 um) whenever either row breaks; every other gap is narrower.
    So a placement is a set of *chains* of columns joined by non-break gaps,
    and the chains follow one another with a break between them.  That is a
    multiple-circuit (VRP) constraint through a depot: an arc i -> j (only
    for non-break gaps) costs the gap plus L of j; leaving a chain costs
    BREAK/2, entering one BREAK/2 + L.  Both cell edges are EDGE + END
    (every column holds at least one finger), so

        width = sum(arc costs) + 2 (EDGE + END) - BREAK.

    Joining two chains whose real gap is narrower than a break only
    overestimates; the narrowest placement never needs that.  The gap
    formula is model.row_need, the same the drawing and the checker use."""

    def __init__(self, nl: Netlist, fs: list[Finger]):
        self.nl, self.fs = nl, fs
        m = self.m = cp_model.CpModel()
        contacted = contact_nets(nl, fs)
        ns = [f for f in fs if f.kind == "n"]
        ps = [f for f in fs if f.kind == "p"]
        units = [(f, None) for f in ns] + [(None, f) for f in ps]
        units += [(a, b) for a in ns for b in ps if a.g == b.g and a.l_nm == b.l_nm]

        def flips(f):
            return (False,) if f is None or f.d == f.s else (False, True)
        nodes: list[Column] = []
        for a, b in units:
            for fa in flips(a):
                for fb in flips(b):
                    nodes.append(Column(Slot(a, fa) if a else Slot(), Slot(b, fb) if b else Slot()))
        self.nodes = nodes
        N = len(nodes)
        keys = [{s.finger.key for s in (c.n, c.p) if s.finger} for c in nodes]
        self.keys = keys
        # node k in the circuit is nodes[k-1]; 0 is the depot
        self.skip = [None] + [m.NewBoolVar(f"skip{k}") for k in range(1, N + 1)]
        self.arc, cost = {}, {}

        def gap(a: Column, b: Column) -> int:
            return max(row_need(a.slot(r), b.slot(r), a.l_nm, b.l_nm, contacted) for r in "np")
        half = BREAK // 2
        for j, b in enumerate(nodes, 1):
            self.arc[0, j] = m.NewBoolVar(f"a0_{j}")
            cost[0, j] = BREAK - half + b.l_nm
            self.arc[j, 0] = m.NewBoolVar(f"a{j}_0")
            cost[j, 0] = half
        for i, a in enumerate(nodes, 1):
            for j, b in enumerate(nodes, 1):
                if i != j and not (keys[i - 1] & keys[j - 1]):
                    g = gap(a, b)
                    if g < BREAK:
                        self.arc[i, j] = m.NewBoolVar(f"a{i}_{j}")
                        cost[i, j] = g + b.l_nm
        arcs = [(i, j, lit) for (i, j), lit in self.arc.items()]
        arcs += [(k, k, self.skip[k]) for k in range(1, N + 1)]
        m.AddMultipleCircuit(arcs)
        self.cost = cost
        for f in fs:
            m.AddExactlyOne([self.skip[k].Not() for k in range(1, N + 1)
                             if f.key in keys[k - 1]])
        self.width = m.NewIntVar(0, 10 ** 7, "width")
        m.Add(self.width == sum(c * self.arc[a] for a, c in cost.items())
              + 2 * (EDGE + END) - BREAK)
        self.sites = m.NewIntVar(1, 10 ** 4, "sites")
        m.Add(self.sites * T.SITE_W >= self.width)

    def add_density(self):
        """Column ranks and the track-density estimate of model.density_of.
        Ranks are distinct, consecutive along a chain; chains lie in rank order."""
        m, nodes, N = self.m, self.nodes, len(self.nodes)
        C = len(self.fs)
        rank = [None] + [m.NewIntVar(0, C + N, f"rank{k}") for k in range(1, N + 1)]
        for k in range(1, N + 1):
            m.Add(rank[k] <= C - 1).OnlyEnforceIf(self.skip[k].Not())
            m.Add(rank[k] == C + k).OnlyEnforceIf(self.skip[k])
        m.AddAllDifferent(rank[1:])
        for (i, j), lit in self.arc.items():
            if i and j:
                m.Add(rank[j] == rank[i] + 1).OnlyEnforceIf(lit)
        self.rank = rank
        sup = self.nl.supplies()
        npos = 2 * C + 1
        term = defaultdict(list)        # net -> (node, offset)
        for k, col in enumerate(nodes, 1):
            for s in (col.n, col.p):
                if s.finger is None:
                    continue
                for n, off in ((s.left, 0), (s.gate, 1), (s.right, 2)):
                    if n not in sup:
                        term[n].append((k, off))
        nets = sorted(term)
        self.term, self.npos = term, npos
        self.density = m.NewIntVar(0, len(nets), "density")
        per_t = defaultdict(list)
        self.dvars = {}
        for n in nets:
            lo = m.NewIntVar(0, npos - 1, f"lo_{n}")
            hi = m.NewIntVar(0, npos - 1, f"hi_{n}")
            self.dvars[n] = (lo, hi, [])
            for k, off in term[n]:
                used = self.skip[k].Not()
                m.Add(lo <= 2 * rank[k] + off).OnlyEnforceIf(used)
                m.Add(hi >= 2 * rank[k] + off).OnlyEnforceIf(used)
            for t in range(npos - 1):
                b1 = m.NewBoolVar(f"lo_{n}_{t}")       # lo <= t
                b2 = m.NewBoolVar(f"hi_{n}_{t}")       # hi > t
                m.Add(lo >= t + 1).OnlyEnforceIf(b1.Not())
                m.Add(hi <= t).OnlyEnforceIf(b2.Not())
                s = m.NewBoolVar(f"sp_{n}_{t}")
                m.Add(s >= b1 + b2 - 1)
                per_t[t].append(s)
                self.dvars[n][2].append((t, b1, b2, s))
        for ss in per_t.values():
            m.Add(self.density >= sum(ss))

    def chains(self, solver) -> list[list[int]]:
        nxt = {i: j for (i, j), lit in self.arc.items() if i and solver.Value(lit)}
        starts = [j for (i, j), lit in self.arc.items() if i == 0 and solver.Value(lit)]
        out = []
        for k in starts:
            ch = []
            while k != 0:
                ch.append(k)
                k = nxt[k]
            out.append(ch)
        return out

    def extract(self, solver, ranked: bool = False) -> list[Column]:
        chains = self.chains(solver)
        if ranked:
            chains.sort(key=lambda ch: solver.Value(self.rank[ch[0]]))
        return [self.nodes[k - 1] for ch in chains for k in ch]

    def hint(self, solver):
        """Warm start from a phase-1 solution (chains in phase-1 order)."""
        for lit in self.arc.values():
            self.m.AddHint(lit, solver.Value(lit))
        for lit in self.skip[1:]:
            self.m.AddHint(lit, solver.Value(lit))
        r, rank = 0, {}
        for ch in self.chains(solver):
            for k in ch:
                rank[k] = r
                r += 1
        for k in range(1, len(self.nodes) + 1):
            if solver.Value(self.skip[k]):
                rank[k] = len(self.fs) + k
            self.m.AddHint(self.rank[k], rank[k])
        count = defaultdict(int)
        for n, (lo, hi, ts) in self.dvars.items():
            pos = [2 * rank[k] + off for k, off in self.term[n] if not solver.Value(self.skip[k])]
            lv, hv = min(pos), max(pos)
            self.m.AddHint(lo, lv)
            self.m.AddHint(hi, hv)
            for t, b1, b2, sp in ts:
                self.m.AddHint(b1, lv <= t)
                self.m.AddHint(b2, hv > t)
                self.m.AddHint(sp, lv <= t < hv)
                count[t] += lv <= t < hv
        self.m.AddHint(self.density, max(count.values(), default=0))


def _solver(workers: int, dtime: float, seed: int) -> cp_model.CpSolver:
    s = cp_model.CpSolver()
    s.parameters.num_workers = workers
    s.parameters.random_seed = seed
    s.parameters.max_deterministic_time = dtime
    # probing in presolve costs more than it gains on these models (measured)
    s.parameters.cp_model_probing_level = 0
    return s


def place(nl: Netlist, num_workers: int = 1, dtime: float = 30.0,
          tie_dtime: float = 2.0, seed: int = 0, tie_break: bool = True) -> Placement:
    """Place ``nl``; limits are in CP-SAT deterministic seconds (about wall
    seconds on one worker).  Raises PlaceError if no placement was found."""
    if num_workers < 1:
        raise ValueError("num_workers must be >= 1")
    t0 = time.perf_counter()
    fs = fingers(nl)
    if len(fs) > MAX_FINGERS:
        raise PlaceError(f"{nl.name}: {len(fs)} fingers after folding; the placer takes at most "
                         f"{MAX_FINGERS} (split the cell)")
    mod = _Chains(nl, fs)
    s1 = _solver(num_workers, dtime, seed)
    m = mod.m
    m.Minimize(mod.sites)
    st = s1.Solve(m)
    status = STATUS[st]
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"{nl.name}: CP-SAT found no placement ({status}) within {dtime} deterministic s")
    t1 = time.perf_counter()
    cols = mod.extract(s1)
    sites, bound = int(s1.Value(mod.sites)), s1.BestObjectiveBound()
    width1 = int(s1.Value(mod.width))
    detail = dict(phase1_s=round(t1 - t0, 3), phase1_status=status, nodes=len(mod.nodes),
                  arcs=len(mod.arc),
                  fingers=len(fs), conflicts1=s1.NumConflicts())
    geo1 = _checked(nl, cols, width1)
    tie_status = ""
    if tie_break:
        mod.add_density()
        m.ClearObjective()
        m.Add(mod.sites <= sites)
        m.Minimize(mod.density * 10 ** 6 + mod.width)
        mod.hint(s1)
        s2 = _solver(num_workers, tie_dtime, seed)
        st2 = s2.Solve(m)
        tie_status = STATUS[st2]
        if st2 in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            cols2 = mod.extract(s2, ranked=True)
            geo2 = _checked(nl, cols2, int(s2.Value(mod.width)))
            detail["density_solver"] = int(s2.Value(mod.density))
            # the solver's density variables may be slack in a FEASIBLE answer:
            # keep whichever placement is better by the model's own measure
            if (geo2.sites, geo2.density, geo2.width_nm) <= (geo1.sites, geo1.density, geo1.width_nm):
                cols = cols2
            else:
                detail["tie_kept_phase1"] = True
        detail["phase2_s"] = round(time.perf_counter() - t1, 3)
    info = SolveInfo("cpsat", status, bound, time.perf_counter() - t0, tie_status,
                     num_workers, detail)
    return Placement(nl.name, tuple(cols), info)


def _checked(nl: Netlist, cols: list[Column], width_solver: int):
    """Geometry of a solver answer; the model's width can only be narrower
    than the solver's (chains joined by a narrower gap than a break)."""
    geo = geometry(Placement(nl.name, tuple(cols)), nl)
    if geo.width_nm > width_solver:
        raise PlaceError(f"{nl.name}: internal error: the model's width {geo.width_nm} nm exceeds "
                         f"CP-SAT's {width_solver} nm")
    return geo


def gate_order(cols) -> tuple:
    """The gates left to right, the same for a placement and its mirror image."""
    seq = tuple(c.gate for c in cols)
    return min(seq, seq[::-1])


class _Collector(cp_model.CpSolverSolutionCallback):
    def __init__(self, mod: "_Chains", count: int, max_solutions: int):
        super().__init__()
        self.mod, self.count, self.max_solutions = mod, count, max_solutions
        self.seen: set = set()
        self.out: list[tuple[Column, ...]] = []
        self.solutions = 0

    def on_solution_callback(self):
        self.solutions += 1
        cols = tuple(self.mod.extract(self, ranked=True))
        key = gate_order(cols)
        if key not in self.seen:
            self.seen.add(key)
            self.out.append(cols)
        if len(self.out) >= self.count or self.solutions >= self.max_solutions:
            self.StopSearch()


def alternatives(nl: Netlist, count: int, dtime: float = 10.0, seed: int = 0,
                 max_solutions: int = 20_000) -> list[tuple[Column, ...]]:
    """Up to ``count`` placements of ``nl`` in its least sites with different gate orders
    (CP-SAT solution enumeration on one worker: deterministic), for callers that rank
    placements by a measure the model does not hold (place/cluster.py: place/pages.py)."""
    fs = fingers(nl)
    if len(fs) > MAX_FINGERS:
        raise PlaceError(f"{nl.name}: {len(fs)} fingers after folding; the placer takes at most "
                         f"{MAX_FINGERS} (split the cell)")
    mod = _Chains(nl, fs)
    s1 = _solver(1, dtime, seed)
    mod.m.Minimize(mod.sites)
    if s1.Solve(mod.m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return []
    sites = int(s1.Value(mod.sites))
    mod.add_density()                  # the chains' order (ranks) is part of a placement
    mod.m.ClearObjective()
    mod.m.Add(mod.sites <= sites)
    s2 = _solver(1, dtime, seed)
    s2.parameters.enumerate_all_solutions = True
    cb = _Collector(mod, count, max_solutions)
    s2.Solve(mod.m, cb)
    return [cols for cols in cb.out if _checked(nl, list(cols), 10 ** 9).sites <= sites]
