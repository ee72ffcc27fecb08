"""z3 models: gate-contact packing and li1/met1 track assignment.

pack()  -- chooses the extra width of every interior gap so that each gate
           column's channel contact (route.model) keeps poly.2 to its
           neighbours' pads and gate poly, within a given number of sites;
           prefers input-pin gates centred on a li1 pin column, then spreads
           any slack.
route() -- assigns every signal net li1 and met1 grid resources
           (route.model) so that shapes of different nets keep li.3 / m1.2 /
           ct.2 (and same-net pieces that do not touch keep them too), every
           mcon has li1 and met1 landings, every net is connected (rank
           encoding), and every I/O pin gets a li1 node on a pin point.
           Objective, lexicographic: fewest met1 resources, then fewest li1.
Both return None when unsatisfiable; the engine then adds a site.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import z3

from .. import template as T
from ..rules import GRID_NM, R, area_nm2, snap_up
from .model import (LI_W, M1_LAND, M1_W, Y_TRACKS, Box, Cell, Fixed, relation)

SPACE = {"li1": R["li.3"], "met1": R["m1.2"], "mcon": R["ct.2"]}


# ------------------------------------------------------------------ packing

def pack(needs: list[tuple[int, int]], edge_w: int, gate_cx0: list[int], pin_cols: list[bool],
         sites: int, rlimit: int = 50_000_000) -> tuple[list[int] | None, str]:
    """``needs[i]`` = (base, minimum) width of interior gap i+1; ``edge_w`` the
    fixed rest of the width (edge gaps + gate lengths); ``gate_cx0[c]`` the
    centre of column c with no extra; ``pin_cols[c]``: column c's gate is an
    input pin.  Returns the extra per gap (multiples of the grid)."""
    o = z3.Optimize()
    o.set("rlimit", rlimit)          # a resource limit, not wall time: deterministic
    ks = [z3.Int(f"e{i}") for i in range(len(needs))]
    ex = [GRID_NM * k for k in ks]
    for k, (base, need) in zip(ks, needs):
        o.add(k >= max(0, -(-(need - base) // GRID_NM)))
    o.add(edge_w + sum(b for b, _ in needs) + z3.Sum(ex + [z3.IntVal(0)]) <= sites * T.SITE_W)
    on = []
    for c, x0 in enumerate(gate_cx0):
        if not pin_cols[c]:
            continue
        cx = x0 + z3.Sum([z3.IntVal(0)] + ex[:c])
        on.append(z3.If((cx - T.LI1_X0) % T.LI1_PITCH_X == 0, 1, 0))
    if on:
        o.maximize(z3.Sum(on))
    # spread slack: reward gap width up to a channel crossing (li1 between two gate contacts)
    cross = 2 * (LI_W // 2 + R["li.3"] + LI_W // 2)
    spread = [z3.If(b + e < cross, b + e, cross) for (b, _), e in zip(needs, ex)]
    if spread:
        o.maximize(z3.Sum(spread))
    r = o.check()
    if r != z3.sat:
        return None, str(r)
    m = o.model()
    return [GRID_NM * m.eval(k).as_long() for k in ks], str(r)


# ------------------------------------------------------------------ routing

@dataclass(frozen=True)
class Elem:
    kind: str            # 'lnode' | 'mnode' | 'ledge' | 'medge' | 'via'
    layer: str
    box: Box
    key: tuple


@dataclass
class RouteResult:
    status: str
    seconds: float
    shapes: list = field(default_factory=list)       # (net, layer, Box)
    pins: dict = field(default_factory=dict)         # net -> Box
    met1_used: int = 0
    li1_used: int = 0
    nets: list = field(default_factory=list)
    steps: int = 0
    first_rlimit: int = 0
    optimal: bool = True           # both descents ended in UNSAT (not a timeout)
    hole_cuts: int = 0             # met1 holes found in models and forbidden


def _sq(x, y, hx, hy) -> Box:
    return Box(x - hx, y - hy, x + hx, y + hy)


def resources(cell: Cell) -> tuple[list[int], list[int], list[Elem]]:
    xs = set()
    for r in ("n", "p"):
        for st in cell.strips[r]:
            xs.update(c for c in st.contacts if c is not None)
    xs.update(c.cx for c in cell.cols)
    k = 0
    while T.li1_track_x(k) < cell.width:
        xs.add(T.li1_track_x(k))
        k += 1
    li_min, li_max = R["li.3"] // 2 + LI_W // 2, cell.width - R["li.3"] // 2 - LI_W // 2
    m_min, m_max = R["m1.2"] // 2 + M1_LAND[0], cell.width - R["m1.2"] // 2 - M1_LAND[0]
    X = sorted(xs)
    Y = list(Y_TRACKS)
    h = LI_W // 2
    hw = M1_W // 2
    el: list[Elem] = []
    for x in X:
        for y in Y:
            if li_min <= x <= li_max:
                el.append(Elem("lnode", "li1", _sq(x, y, h, h), (x, y)))
            if m_min <= x <= m_max:
                el.append(Elem("mnode", "met1", _sq(x, y, *M1_LAND), (x, y)))
                el.append(Elem("via", "mcon", _sq(x, y, R["ct.1"] // 2, R["ct.1"] // 2), (x, y)))
    for i, x in enumerate(X):
        for j, y in enumerate(Y):
            if i + 1 < len(X):
                x2 = X[i + 1]
                if li_min <= x and x2 <= li_max:
                    el.append(Elem("ledge", "li1", Box(x - h, y - h, x2 + h, y + h), ((x, y), (x2, y))))
                if m_min <= x and x2 <= m_max:
                    el.append(Elem("medge", "met1", Box(x - hw, y - hw, x2 + hw, y + hw), ((x, y), (x2, y))))
            if j + 1 < len(Y):
                y2 = Y[j + 1]
                if li_min <= x <= li_max:
                    el.append(Elem("ledge", "li1", Box(x - h, y - h, x + h, y2 + h), ((x, y), (x, y2))))
                if m_min <= x <= m_max:
                    el.append(Elem("medge", "met1", Box(x - hw, y - hw, x + hw, y2 + hw), ((x, y), (x, y2))))
    return X, Y, el


MAX_RANK = 64


def _rl(o: z3.Solver) -> int:
    st = o.statistics()
    return int(st.get_key_value("rlimit count")) if "rlimit count" in st.keys() else 0


def _facing(a: Box, b: Box) -> Box | None:
    """The rectangle between two boxes that do not touch, over their common
    extent (None when they face only corner to corner)."""
    dx, dy = a.gaps(b)
    if dx > 0 and dy <= 0:
        return Box(min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1))
    if dy > 0 and dx <= 0:
        return Box(max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0))
    return None


def _bridges(el, cands, a: Box, b: Box) -> list[int]:
    """Candidates that fill the whole gap between a and b (so that the two
    merge without a notch)."""
    g = _facing(a, b)
    if g is None:
        return []
    out = []
    for c in sorted(cands):
        x = el[c].box
        if x.x0 <= g.x0 and x.x1 >= g.x1 and x.y0 <= g.y0 and x.y1 >= g.y1:
            out.append(c)
    return out


MAX_CUT_ROUNDS = 20              # hole cuts per check before giving up (status unknown)


def met1_holes(boxes: list[Box]) -> list[Box]:
    """Bounding boxes of the holes of the merged union of ``boxes`` (one net's met1)."""
    import klayout.db as kdb
    reg = kdb.Region()
    for b in boxes:
        reg.insert(kdb.Box(b.x0, b.y0, b.x1, b.y1))
    out = []
    for poly in reg.merged().each():
        for h in range(poly.holes()):
            hb = kdb.Polygon(list(poly.each_point_hole(h))).bbox()
            out.append(Box(hb.left, hb.bottom, hb.right, hb.top))
    return out


def _hole_cuts(el, nets, U, m) -> list:
    """For every hole in a net's used met1 (nodes and edges) in model ``m``: a constraint that
    the elements around it are not all used by that net unless one inside it is."""
    out = []
    for a in nets:
        used = [e for e, x in enumerate(el) if x.layer == "met1" and z3.is_true(m.eval(U[a, e]))]
        for hb in met1_holes([el[e].box for e in used]):
            ring = [e for e in used if relation(el[e].box, hb, 1) != "far"]
            inside = [e for e, x in enumerate(el) if x.layer == "met1" and e not in ring
                      and relation(x.box, hb, 0) == "touch"]
            out.append(z3.Or([z3.Not(U[a, e]) for e in ring] + [U[a, e] for e in inside]))
    return out


RLIMIT_FIRST = 400_000_000        # z3 resource units for the first (feasibility) check
RLIMIT_STEP = 10_000_000          # units per descent step
MAX_STEPS = 8                     # bisection steps per objective (met1, then li1)


def route(cell: Cell, fixed: list[Fixed], rlimit_first: int = RLIMIT_FIRST,
          rlimit_step: int = RLIMIT_STEP, max_steps: int = MAX_STEPS) -> RouteResult:
    """Limits are z3 resource counts (``rlimit``), so that the same cell always gets the
    same answer whatever the machine load; ``unknown`` when the first check runs out."""
    t0 = time.perf_counter()
    X, Y, el = resources(cell)
    signal_fixed = [f for f in fixed if f.net not in cell.supplies]
    nets = sorted({f.net for f in signal_fixed} | set(cell.pins))
    # nets that need routing: more than one fixed terminal, or a pin
    term: dict[str, list[int]] = {n: [] for n in nets}
    for i, f in enumerate(fixed):
        if f.net in term:
            term[f.net].append(i)
    nets = [n for n in nets if len(term[n]) > 1 or n in cell.pins]
    for n in nets:
        if not term[n]:
            raise ValueError(f"net {n} has no terminal in the layout")
    # a context of its own: the answer under a resource limit depends on the context's state, so a
    # shared one would make a cell's routing depend on what was routed before it
    ctx = z3.Context()
    o = z3.Solver(ctx=ctx)
    o.set("rlimit", rlimit_first)
    U = {(a, e): z3.Bool(f"u_{a}_{e}", ctx) for a in nets for e in range(len(el))}
    anyu = []
    for e in range(len(el)):
        vs = [U[a, e] for a in nets]
        o.add(z3.AtMost(*vs, 1)) if len(vs) > 1 else None
        anyu.append(z3.Or(vs) if vs else z3.BoolVal(False, ctx))
    # spacing against fixed shapes and between candidates
    by_layer: dict[str, list[int]] = {}
    for e, x in enumerate(el):
        by_layer.setdefault(x.layer, []).append(e)
    attach: dict[int, list[int]] = {}         # fixed index -> lnodes touching it
    touch_c: dict[int, set[int]] = {e: set() for e in range(len(el))}    # candidate -> touching candidates
    touch_f: dict[int, set[int]] = {fi: set() for fi in range(len(fixed))}
    near_f: list[tuple[int, int]] = []
    near_c: list[tuple[int, int]] = []
    for e, x in enumerate(el):
        for fi, f in enumerate(fixed):
            if f.layer != x.layer:
                continue
            rel = relation(x.box, f.box, SPACE[x.layer])
            if x.layer == "mcon" and rel != "far":
                o.add(z3.Not(anyu[e]))
            elif rel == "near":
                near_f.append((e, fi))
            elif rel == "touch":
                touch_f[fi].add(e)
                for a in nets:
                    if a != f.net:
                        o.add(z3.Not(U[a, e]))
                if f.net not in nets:
                    o.add(z3.Not(anyu[e]))
                elif x.kind == "lnode":
                    attach.setdefault(fi, []).append(e)
    for layer, es in by_layer.items():
        s = SPACE[layer]
        for ii, e1 in enumerate(es):
            b1 = el[e1].box
            for e2 in es[ii + 1:]:
                b2 = el[e2].box
                if b2.x0 - b1.x1 >= s and b2.x0 > b1.x1:     # es sorted by nothing: cheap reject only
                    pass
                rel = relation(b1, b2, s)
                if rel == "far":
                    continue
                if layer == "mcon":
                    o.add(z3.Not(z3.And(anyu[e1], anyu[e2])))
                elif rel == "near":
                    near_c.append((e1, e2))
                else:
                    touch_c[e1].add(e2)
                    touch_c[e2].add(e1)
                    for a in nets:
                        o.add(z3.Implies(U[a, e1], z3.Or(z3.Not(anyu[e2]), U[a, e2])))
    # pieces closer than the spacing that do not touch: other nets never; the same
    # net only when a used shape of that net touches both (they merge)
    for e, fi in near_f:
        f = fixed[fi]
        br = _bridges(el, touch_c[e] & touch_f[fi], el[e].box, f.box)
        for a in nets:
            if a != f.net:
                o.add(z3.Not(U[a, e]))
        if f.net not in nets:
            o.add(z3.Not(anyu[e]))
        else:
            a = f.net
            o.add(z3.Implies(U[a, e], z3.Or([U[a, b] for b in br] + [z3.BoolVal(False, ctx)])))
    for e1, e2 in near_c:
        br = _bridges(el, touch_c[e1] & touch_c[e2], el[e1].box, el[e2].box)
        for a in nets:
            for b_ in nets:
                if a != b_:
                    o.add(z3.Not(z3.And(U[a, e1], U[b_, e2])))
            o.add(z3.Implies(z3.And(U[a, e1], U[a, e2]), z3.Or([U[a, b] for b in br] + [z3.BoolVal(False, ctx)])))
    # structure: edges need their end nodes, vias need both landings
    node = {}
    for e, x in enumerate(el):
        if x.kind in ("lnode", "mnode"):
            node[(x.kind, x.key)] = e
    adj: dict[int, list[tuple[int, int]]] = {}      # vertex -> [(link elem or -1, vertex)]
    for e, x in enumerate(el):
        if x.kind in ("ledge", "medge"):
            nk = "lnode" if x.kind == "ledge" else "mnode"
            a_, b_ = node.get((nk, x.key[0])), node.get((nk, x.key[1]))
            if a_ is None or b_ is None:
                o.add(z3.Not(anyu[e]))
                continue
            for a in nets:
                o.add(z3.Implies(U[a, e], z3.And(U[a, a_], U[a, b_])))
            adj.setdefault(a_, []).append((e, b_))
            adj.setdefault(b_, []).append((e, a_))
        elif x.kind == "via":
            l_, m_ = node.get(("lnode", x.key)), node.get(("mnode", x.key))
            if l_ is None or m_ is None:
                o.add(z3.Not(anyu[e]))
                continue
            for a in nets:
                o.add(z3.Implies(U[a, e], z3.And(U[a, l_], U[a, m_])))
            adj.setdefault(l_, []).append((e, m_))
            adj.setdefault(m_, []).append((e, l_))
    # m1.6: a met1 node is only ever a via landing or a wire joint, never a piece of its own: it
    # has a used met1 edge long enough for the area by itself, or a short one to such a node
    m_len = snap_up(-(-area_nm2("m1.6") // M1_W)) - M1_W        # centre-to-centre length
    medges_of: dict[int, list[tuple[int, int, int]]] = {}       # mnode -> (edge, other, length)
    for e, x in enumerate(el):
        if x.kind == "medge":
            (xa, ya), (xb, yb) = x.key
            ln = abs(xb - xa) + abs(yb - ya)
            a_, b_ = node[("mnode", x.key[0])], node[("mnode", x.key[1])]
            medges_of.setdefault(a_, []).append((e, b_, ln))
            medges_of.setdefault(b_, []).append((e, a_, ln))

    def m_anchored(v):
        return z3.Or([anyu[m] for m, _, ln in medges_of.get(v, []) if ln >= m_len]
                     + [z3.BoolVal(False, ctx)])
    for e, x in enumerate(el):
        if x.kind == "mnode":
            short = [z3.And(anyu[m], m_anchored(w)) for m, w, ln in medges_of.get(e, []) if ln < m_len]
            o.add(z3.Implies(anyu[e], z3.Or([m_anchored(e)] + short)))
    # li.6: an li1 node is never a piece of its own: it touches a fixed shape of its net or a
    # used li1 edge long enough for the area, or a short edge to such a node
    li_len = snap_up(-(-area_nm2("li.6") // LI_W)) - LI_W       # centre-to-centre length
    ledges_of: dict[int, list[tuple[int, int, int]]] = {}         # lnode -> (edge, other, length)
    for e, x in enumerate(el):
        if x.kind == "ledge":
            (xa, ya), (xb, yb) = x.key
            ln = abs(xb - xa) + abs(yb - ya)
            a_, b_ = node.get(("lnode", x.key[0])), node.get(("lnode", x.key[1]))
            if a_ is not None and b_ is not None:
                ledges_of.setdefault(a_, []).append((e, b_, ln))
                ledges_of.setdefault(b_, []).append((e, a_, ln))
    on_fixed: dict[int, list[int]] = {}
    for fi, lns in attach.items():
        for ln in lns:
            on_fixed.setdefault(ln, []).append(fi)
    for a in nets:
        def anchored(v):
            return z3.Or([z3.BoolVal(fixed[fi].net == a, ctx) for fi in on_fixed.get(v, [])]
                         + [U[a, e] for e, _, ln in ledges_of.get(v, []) if ln >= li_len]
                         + [z3.BoolVal(False, ctx)])
        for e, x in enumerate(el):
            if x.kind != "lnode":
                continue
            short = [z3.And(U[a, le], anchored(w)) for le, w, ln in ledges_of.get(e, []) if ln < li_len]
            o.add(z3.Implies(U[a, e], z3.Or([anchored(e)] + short)))
    # connectivity by ranks; fixed shapes are vertices too (index len(el) + fi)
    NV = len(el) + len(fixed)
    rank = [z3.Int(f"r{v}", ctx) for v in range(NV)]
    for v in range(NV):
        o.add(rank[v] >= 0, rank[v] < MAX_RANK)
    for fi, lnodes in attach.items():
        fv = len(el) + fi
        for ln in lnodes:
            adj.setdefault(fv, []).append((-1, ln))
            adj.setdefault(ln, []).append((-1, fv))
    for a in nets:
        ts = term[a]
        root = len(el) + ts[0]
        o.add(rank[root] == 0)

        def used(v):
            return z3.BoolVal(fixed[v - len(el)].net == a, ctx) if v >= len(el) else U[a, v]

        def link(l):
            return z3.BoolVal(True, ctx) if l < 0 else U[a, l]
        verts = [v for v in range(len(el)) if el[v].kind in ("lnode", "mnode")] + [len(el) + t for t in ts[1:]]
        for v in verts:
            pre = [z3.And(link(l), used(w), rank[w] < rank[v]) for l, w in adj.get(v, [])
                   if w < len(el) or fixed[w - len(el)].net == a]
            o.add(z3.Implies(used(v), z3.Or(pre + [z3.BoolVal(False, ctx)])))
    # met1 edges form a forest (a cycle of met1 wires encloses a hole, m1.7): every used edge
    # is the parent edge of one of its end nodes, a node has at most one parent edge, and a
    # parent's order is below its child's.  Edges of one component share nodes, so are of one
    # net: the forest needs no per-net variables.
    morder = {}
    parents: dict[int, list] = {}
    for e, x in enumerate(el):
        if x.kind != "medge":
            continue
        u, v = node[("mnode", x.key[0])], node[("mnode", x.key[1])]
        for w in (u, v):
            if w not in morder:
                morder[w] = z3.Int(f"mo{w}", ctx)
                o.add(morder[w] >= 0)
        pu, pv = z3.Bool(f"pe{e}_u", ctx), z3.Bool(f"pe{e}_v", ctx)      # u (v) is the child
        o.add(z3.Implies(anyu[e], z3.Or(pu, pv)))
        o.add(z3.Implies(pu, z3.And(anyu[e], morder[v] < morder[u])))
        o.add(z3.Implies(pv, z3.And(anyu[e], morder[u] < morder[v])))
        parents.setdefault(u, []).append(pu)
        parents.setdefault(v, []).append(pv)
    for w, ps in parents.items():
        if len(ps) > 1:
            o.add(z3.AtMost(*ps, 1))
    # pins: one li1 node on a pin point per I/O net
    pin_choice: dict[str, list[tuple[z3.BoolRef, int]]] = {}
    pin_x = {T.li1_track_x(k) for k in range(cell.sites)}
    for a in nets:
        if a not in cell.pins:
            continue
        cands = [e for e, x in enumerate(el) if x.kind == "lnode" and x.key[0] in pin_x]
        bs = []
        for e in cands:
            b = z3.Bool(f"pin_{a}_{e}", ctx)
            o.add(z3.Implies(b, U[a, e]))
            bs.append((b, e))
        o.add(z3.PbEq([(b, 1) for b, _ in bs], 1))
        pin_choice[a] = bs
    met = [(anyu[e], 1) for e, x in enumerate(el) if x.layer in ("met1", "mcon")]
    li = [(anyu[e], 1) for e, x in enumerate(el) if x.layer == "li1"]
    # no enclosed met1 holes (m1.7): checked on each model found, each hole found becomes a
    # constraint (its ring of elements is not all used unless its inside is filled) and the
    # check is repeated; cuts stay for the whole solve
    cuts: list = []                   # cuts added inside a push, to re-add after its pop

    def check_no_holes():
        for _ in range(MAX_CUT_ROUNDS):
            r_ = o.check()
            if r_ != z3.sat:
                return r_, None
            m_ = o.model()
            new = _hole_cuts(el, nets, U, m_)
            if not new:
                return r_, m_
            res.hole_cuts += len(new)
            for c in new:
                cuts.append(c)
                o.add(c)
        return z3.unknown, None

    # the first model has no objective yet and may be full of met1 rings: a few rounds of cuts
    # try to clear them; when they do not, the descent (whose models are accepted only without
    # holes) or a last round of cuts under its bound does
    res = RouteResult("", 0.0, nets=nets)
    r = o.check()
    res.status, res.first_rlimit = str(r), _rl(o)
    res.seconds = time.perf_counter() - t0
    if r != z3.sat:
        return res
    m = o.model()
    holes_ok = False
    r2, m2 = check_no_holes()      # a hole-free start when a few rounds of cuts find one
    if r2 == z3.sat:
        m, holes_ok = m2, True
    # lexicographic descent: fewer met1/mcon elements first, then fewer li1 elements; per
    # objective a bisection of the bound between 0 and the best count found, each step one
    # check under a resource limit (unknown counts as "no better")
    for terms in (met, li):
        lo = 0
        steps = 0
        while True:
            cnt = sum(1 for b_, _ in terms if z3.is_true(m.eval(b_)))
            if lo >= cnt or steps >= max_steps:
                res.optimal = res.optimal and lo >= cnt
                break
            steps += 1
            res.steps += 1
            mid = (lo + cnt - 1) // 2
            o.push()
            o.set("rlimit", rlimit_step)
            o.add(z3.PbLe(terms, mid))
            r2, m2 = check_no_holes()
            o.pop()
            for c in cuts:            # cuts hold whatever the bound: keep them past the pop
                o.add(c)
            cuts.clear()
            if r2 == z3.sat:
                m, holes_ok = m2, True
            else:
                if r2 != z3.unsat:
                    res.optimal = False
                lo = mid + 1
        if not holes_ok:
            o.push()
            o.add(z3.PbLe(terms, sum(1 for b_, _ in terms if z3.is_true(m.eval(b_)))))
            r2, m2 = check_no_holes()
            o.pop()
            for c in cuts:
                o.add(c)
            cuts.clear()
            if r2 != z3.sat:
                r2, m2 = check_no_holes()           # without the bound
            if r2 != z3.sat:
                res.status = "unknown" if r2 != z3.unsat else "unsat"
                res.seconds = time.perf_counter() - t0
                return res
            m, holes_ok = m2, True
            res.optimal = False
        o.add(z3.PbLe(terms, sum(1 for b_, _ in terms if z3.is_true(m.eval(b_)))))
    for e, x in enumerate(el):
        for a in nets:
            if z3.is_true(m.eval(U[a, e])):
                res.shapes.append((a, x.layer, x.box))
                if x.layer == "li1":
                    res.li1_used += 1
                else:
                    res.met1_used += 1
    for a, bs in pin_choice.items():
        for b, e in bs:
            if z3.is_true(m.eval(b)):
                res.pins[a] = el[e].box
    res.seconds = time.perf_counter() - t0
    return res
