"""z3 models: gate-contact packing and li1/met1 track assignment.

pack()  -- chooses the extra width of every interior gap so that each gate
           column's channel contact (route.model) keeps poly.2 to its
           neighbours' pads and gate poly, within a given number of sites;
           prefers input-pin gates centred on a li1 pin column, then spreads
           any slack.
route() -- assigns every signal net li1 and met1 grid resources
           (route.model) so that shapes of different nets keep li.3 / m1.2 /
           ct.2 (and same-net pieces that do not touch keep them too), every
           mcon has li1 and met1 landings, every net is connected and every
           I/O pin gets a li1 node on a pin point.  A pure Boolean model
           (z3's QF_FD SAT engine): local rules and crossing cuts up front,
           connectivity, met1 cycles and met1 holes (m1.7) as lazy cuts
           taken from each model found.  Objective, lexicographic: fewest
           met1 resources, then fewest li1, by a descent of the bound.
Both return None when unsatisfiable; the engine then adds a site.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import z3

from .. import template as T
from ..unionfind import UnionFind
from ..rules import GRID_NM, R
from .plan import CHANNELS, JOINED
from .model import (CROSS_HALF, LI_EDGE, LI_MIN_LEN, LI_W, M1_LAND, M1_MIN_LEN, M1_W, Y_TRACKS, Box, Cell,
                    Fixed, contact_sites, relation)

SPACE = {"li1": R["li.3"], "met1": R["m1.2"], "mcon": R["ct.2"]}
WIDTH = {"li1": R["li.1"], "met1": R["m1.1"]}


def necked(a: Box, b: Box, width: int) -> bool:
    """Two touching rectangles offset in both axes (neither holds the other's extent in x or
    in y) merge into a polygon whose neck, the diagonal of their overlap, may be narrower than
    the layer's width rule."""
    nested_x = (a.x0 <= b.x0 and b.x1 <= a.x1) or (b.x0 <= a.x0 and a.x1 <= b.x1)
    nested_y = (a.y0 <= b.y0 and b.y1 <= a.y1) or (b.y0 <= a.y0 and a.y1 <= b.y1)
    if nested_x or nested_y:
        return False
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox * ox + oy * oy < width * width


# ------------------------------------------------------------------ packing

@dataclass
class Packing:
    """What :func:`pack` chose: the extra width of every interior gap (and, with planned
    crossings, of the left edge), each column's gate-contact channel, and z3's status."""
    extra: list[int] | None
    channels: list[str] | None
    status: str
    left: int = 0


# z3's code for each channel in pack: the first four as they were before the hole channels
# (lower, upper) came, so that a packing that offers neither is the formula it was, and z3
# finds the answer it found (its optimum among equal ones depends on the constants)
PACK_CODES = ("bottom", "middle", "top", JOINED, "lower", "upper")
assert sorted(PACK_CODES) == sorted(CHANNELS + (JOINED,))


def pack(needs: list[tuple[int, int | dict]], edge_w: int, gate_cx0: list[int], pin_cols: list[bool],
         sites: int, rlimit: int = 50_000_000, crossings: list[list[int]] | None = None,
         cross_need: list[int] | None = None, right_gap: int = 0,
         left_gap: int = 0, allowed: list[tuple[str, ...]] | None = None,
         feasible_rlimit: int = 50_000_000) -> Packing:
    """``needs[i]`` = (base, minimum) width of interior gap i+1, the minimum either one number
    or, per pair of channels of its two columns, {(left, right): minimum}; ``allowed[c]`` the
    channels column c's gate contact may take (default: the middle one); ``edge_w`` the
    fixed rest of the width (edge gaps + gate lengths); ``gate_cx0[c]`` the
    centre of column c with no extra; ``pin_cols[c]``: column c's gate is an
    input pin.  Chooses the extra per gap (multiples of the grid) and a channel per column.

    ``crossings`` (optional): per net that must pass the middle channel's line of gate
    contacts, the gaps it may pass in (interior gap i+1 as index i, the right edge gap as
    len(needs), the left edge gap as -1); each net gets a gap of its own, at least
    ``cross_need[i]`` wide when the gate contacts on both sides of it are in the middle
    channel (the right edge: ``right_gap`` base plus the cell's slack; the left edge:
    ``left_gap`` base plus an extra that moves every column).

    Objectives, in order: fewest middle-channel pads (they block the crossings between the
    rows), input-pin gates centred on li1 pin columns, gaps spread up to a crossing's width,
    the least left-edge extra; all within ``rlimit`` (z3 resource units).  When they run out
    of it, any packing that keeps the hard constraints (found within ``feasible_rlimit``)."""
    ctx = z3.Context()               # a fresh context: the answer must not depend on earlier calls
    zero = z3.IntVal(0, ctx)
    C = len(gate_cx0)
    allowed = allowed or [("middle",)] * C
    kinds = PACK_CODES
    code = {ch: i for i, ch in enumerate(kinds)}
    hard = []
    chv = []
    for c, al in enumerate(allowed):
        if not al:
            raise ValueError(f"column {c} has no channel to take")
        v = z3.Int(f"ch{c}", ctx)
        hard.append(z3.Or([v == code[a] for a in al]))
        chv.append(v)
    middle = [v == code["middle"] for v in chv]
    ks = [z3.Int(f"e{i}", ctx) for i in range(len(needs))]
    ex = [GRID_NM * k for k in ks]
    for i, (k, (base, need)) in enumerate(zip(ks, needs)):
        hard.append(k >= 0)
        table = need if isinstance(need, dict) else {("middle", "middle"): need}
        for ca in allowed[i]:
            for cb in allowed[i + 1]:
                if (ca, cb) not in table:
                    raise ValueError(f"gap {i + 1}: no need given for channels {ca}/{cb}")
                hard.append(z3.Implies(z3.And(chv[i] == code[ca], chv[i + 1] == code[cb]),
                                       base + GRID_NM * k >= table[ca, cb]))
    kl = z3.Int("e_left", ctx)
    planned = crossings is not None
    hard.append(kl >= 0 if planned else kl == 0)
    el = GRID_NM * kl
    hard.append(edge_w + el + sum(b for b, _ in needs) + z3.Sum(ex + [zero])
                <= sites * T.SITE_W)
    if crossings:
        slack = (sites * T.SITE_W - edge_w - el - sum(b for b, _ in needs)
                 - z3.Sum(ex + [zero]))
        width = [b + e for (b, _), e in zip(needs, ex)] + [right_gap + slack, left_gap + el]
        # the pads on both sides of each gap are in the middle channel (an edge gap: its column)
        walled = [z3.And(middle[i], middle[i + 1]) for i in range(len(needs))] + [middle[-1], middle[0]]
        use: dict[int, list] = {}
        for j, cands in enumerate(crossings):
            vs = []
            for g in cands:
                v = z3.Bool(f"x{j}_{g}", ctx)
                hard.append(z3.Implies(z3.And(v, walled[g]), width[g] >= cross_need[g]))
                use.setdefault(g, []).append(v)
                vs.append(v)
            hard.append(z3.Or(vs) if vs else z3.BoolVal(False, ctx))
        for vs in use.values():
            if len(vs) > 1:
                hard.append(z3.AtMost(*vs, 1))
    o = z3.Optimize(ctx=ctx)
    o.set("rlimit", rlimit)          # a resource limit, not wall time: deterministic
    o.add(hard)
    o.minimize(z3.Sum([z3.If(m, 1, 0) for m in middle] + [zero]))
    on = []
    for c, x0 in enumerate(gate_cx0):
        if not pin_cols[c]:
            continue
        cx = x0 + el + z3.Sum([zero] + ex[:c])
        on.append(z3.If((cx - T.LI1_X0) % T.LI1_PITCH_X == 0, 1, 0))
    if on:
        o.maximize(z3.Sum(on))
    # spread slack: reward gap width up to a channel crossing (li1 between two gate contacts)
    cross = 2 * CROSS_HALF
    spread = [z3.If(b + e < cross, b + e, cross) for (b, _), e in zip(needs, ex)]
    if spread:
        o.maximize(z3.Sum(spread))
    if planned:
        o.minimize(kl)                 # the left edge widens only for a crossing
    r = o.check()
    status = str(r)
    if r == z3.unknown:
        # the objectives ran out of the limit (wide cells: much slack to place): any packing
        # that keeps the hard constraints
        sv = z3.Solver(ctx=ctx)
        sv.set("rlimit", feasible_rlimit)
        sv.add(hard)
        r = sv.check()
        status = "sat (objectives out of limit)" if r == z3.sat else str(r)
        m = sv.model() if r == z3.sat else None
    else:
        m = o.model() if r == z3.sat else None
    if m is None:
        return Packing(None, None, status)
    val = lambda v: m.eval(v, model_completion=True).as_long()        # noqa: E731
    return Packing([GRID_NM * val(k) for k in ks], [kinds[val(v)] for v in chv], status,
                   GRID_NM * val(kl))


# ------------------------------------------------------------------ routing

@dataclass(frozen=True)
class Elem:
    kind: str            # 'lnode' | 'mnode' | 'ledge' | 'medge' | 'via' | 'lcon'
    layer: str
    box: Box
    key: tuple
    net: str | None = None       # an lcon: the one net that may use it
    term: tuple | None = None    # an lcon: the key of the strip contact (Fixed 'contact') it makes
    cut: Box | None = None       # an lcon: its licon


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
    optimal: bool = True           # both descents ended in UNSAT (not a timeout)
    rounds: int = 0                # checks run (each lazy round is one)
    cuts: int = 0                  # lazy cuts added (connectivity, met1 cycles and holes)
    hole_cuts: int = 0             # met1 holes found in models and forbidden
    guide: str = ""                # route.guided: how the answer was found
    descent_units: int = 0         # z3 resource units the descent spent
    congestion: list = field(default_factory=list)   # route.maze.congestion rows when the maze failed
    failed: list = field(default_factory=list)       # nets the maze found no path for


def _sq(x, y, hx, hy) -> Box:
    return Box(x - hx, y - hy, x + hx, y + hy)


def resources(cell: Cell, fixed: list[Fixed] = ()) -> tuple[list[int], list[int], list[Elem]]:
    """The routing grid of ``cell``: li1 and met1 nodes on every grid point, edges between
    neighbouring points, an mcon per point, and per strip contact of ``fixed`` (kind
    'contact') its contact elements ('lcon', model.contact_sites), keyed (x, y, variant)."""
    xs = set()
    for r in ("n", "p"):
        for st in cell.strips[r]:
            xs.update(c for c in st.contacts if c is not None)
    xs.update(c.cx for c in cell.cols)
    k = 0
    while T.li1_track_x(k) < cell.width:
        xs.add(T.li1_track_x(k))
        k += 1
    li_min, li_max = LI_EDGE, cell.width - LI_EDGE
    # a column where li1 can pass the channel in every gap wide enough for one (cross_width)
    cs = ([li_min - CROSS_HALF] + [c.cx for c in cell.cols if c.channel == "middle"]
          + [li_max + CROSS_HALF])
    for a, b in zip(cs, cs[1:]) if cell.crossing_columns else ():
        lo, hi = a + CROSS_HALF, b - CROSS_HALF
        if lo <= hi and not any(lo <= x <= hi for x in xs):
            m = (lo + hi) // 2
            xs.add(m - m % GRID_NM if m - m % GRID_NM >= lo else m - m % GRID_NM + GRID_NM)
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
    nodes = {(x.key) for x in el if x.kind == "lnode"}
    for f in fixed:
        if f.kind != "contact":
            continue
        for c in contact_sites(f.net, f.key, (f.box.x0 + f.box.x1) // 2, f.box.y0, f.box.y1, cell.width):
            if (c.x, c.y) in nodes:
                el.append(Elem("lcon", "li1", c.li, (c.x, c.y, c.variant), c.net, c.term, c.cut))
    return X, Y, el


# a block router reaches a pin through an mcon on it and on up through a via to met2 (L1M1_PR
# and M1M2_PR of the sky130hs tech LEF): the mcon 0.17 square, and the met1 of both vias in
# either orientation (the long side of each: ct.1 + m1.5 and via.1a + via.5a, the larger, which
# also meets m1.6 where the mcon's landing alone does not).  Measured with OpenROAD's pin access:
# keeping one orientation clear is not enough, both are kept clear.
PIN_VIA_CUT = R["ct.1"] // 2
PIN_VIA_M1 = max(R["ct.1"] // 2 + R["m1.5"], R["via.1a"] // 2 + R["via.5a"])    # half side
# and it leaves the via on met1: OpenROAD's pin access (26Q2) takes an access point only where a
# met1 wire of the layer's width (m1.1) runs from the point's centre PIN_EXIT along one of the
# four directions clear of every other met1 (m1.2).  Measured on a pin whose via stack was clear
# and which OpenROAD did not reach (ao22_d1's b, its cell's LEF alone, met1 moved 5 nm at a
# time): a met1 edge 0.625 below the point blocks its way down, 0.630 does not (0.490 + m1.2),
# and the same to the left (0.480 to 0.500 from the point); each way alone, the other three
# blocked.  An exit that reaches the rails or leaves the cell is not counted on (the
# neighbour's met1 is not known).
PIN_EXIT = 490
PIN_EXIT_HW = R["m1.1"] // 2


def pins_clash(a: tuple[int, int], b: tuple[int, int]) -> bool:
    """Two pin points whose vias (pin_blockers) cannot both be dropped: their met1 closer than
    m1.2 in both axes."""
    return all(abs(a[i] - b[i]) < 2 * PIN_VIA_M1 + R["m1.2"] for i in (0, 1))


def pin_exits(at: tuple[int, int], width: int) -> list[Box]:
    """The met1 wires by which a block router leaves a via dropped on a pin at ``at`` (PIN_EXIT
    along each of the four directions), those that stay m1.2 from the rails and inside a cell
    ``width`` wide (by half m1.2 from its edges)."""
    x, y = at
    hw, s = PIN_EXIT_HW, R["m1.2"]
    lo_y, hi_y = T.MET1_RAIL_W // 2 + s, T.ROW_H - T.MET1_RAIL_W // 2 - s
    out = []
    for bx in (Box(x, y - hw, x + PIN_EXIT, y + hw), Box(x - PIN_EXIT, y - hw, x, y + hw),
               Box(x - hw, y, x + hw, y + PIN_EXIT), Box(x - hw, y - PIN_EXIT, x + hw, y)):
        if bx.y0 >= lo_y and bx.y1 <= hi_y and bx.x0 >= s // 2 and bx.x1 <= width - s // 2:
            out.append(bx)
    return out


def pin_blockers(el: list[Elem], candidates: list[int], at: tuple[int, int],
                 width: int, exits: bool = True) -> tuple[list[int], ...]:
    """The met1 and mcon elements of ``candidates`` in the way of a block router that drops a via
    stack on a pin at grid point ``at`` and leaves it on met1 (in a cell ``width`` wide): met1
    closer than m1.2 to the vias' met1 or to the exit's wire (pin_exits), mcons closer than ct.2
    to the cut.  One list per way of leaving (an exit); the pin is reachable when one list is
    clear, and never when no exit stays in the cell.  ``exits=False``: the via stack's alone,
    one list (the maze's guide: z3 keeps the exit)."""
    x, y = at
    cut = Box(x - PIN_VIA_CUT, y - PIN_VIA_CUT, x + PIN_VIA_CUT, y + PIN_VIA_CUT)
    m1 = Box(x - PIN_VIA_M1, y - PIN_VIA_M1, x + PIN_VIA_M1, y + PIN_VIA_M1)
    reach = max(PIN_EXIT, PIN_VIA_M1) + max(R["m1.2"], R["ct.2"])
    candidates = [f for f in candidates if relation(Box(x - reach, y - reach, x + reach, y + reach),
                                                    el[f].box, 0) == "touch"]
    stack = [f for f in candidates
             if (el[f].layer == "met1" and relation(m1, el[f].box, R["m1.2"]) != "far")
             or (el[f].layer == "mcon" and relation(cut, el[f].box, R["ct.2"]) != "far")]
    if not exits:
        return (sorted(stack),)
    ways = []
    for ex in pin_exits(at, width):
        extra = [f for f in candidates if el[f].layer == "met1" and f not in stack
                 and relation(ex, el[f].box, R["m1.2"]) != "far"]
        ways.append(sorted(stack + extra))
    return tuple(ways)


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
        used = [e for e, x in enumerate(el) if x.layer == "met1" and (a, e) in U
                and z3.is_true(m.eval(U[a, e], model_completion=True))]
        for hb in met1_holes([el[e].box for e in used]):
            ring = [e for e in used if relation(el[e].box, hb, 1) != "far"]
            inside = [e for e, x in enumerate(el) if x.layer == "met1" and e not in ring and (a, e) in U
                      and relation(x.box, hb, 0) == "touch"]
            out.append(z3.Or([z3.Not(U[a, e]) for e in ring] + [U[a, e] for e in inside]))
    return out


RLIMIT_FIRST = 400_000_000        # z3 resource units per feasibility check (one lazy round)
FIRST_BUDGET = 200_000_000        # units the whole first routing (all its lazy rounds) may spend
RLIMIT_STEP = 40_000_000          # units per check of a descent step
MAX_STEPS = 10                    # descent steps per objective (met1, then li1)
DESCENT_ROUNDS = 40               # lazy rounds per descent check
DESCENT_RLIMIT = 60_000_000        # z3 resource units the whole descent may spend (about 30 s; see route)
MAX_LAZY_ROUNDS = 400             # rounds of lazy cuts per check before giving up (status unknown)
REGION_MARGIN = 2 * T.SITE_W      # a net may use the grid this far beyond its terminals' x extent


@dataclass
class _Model:
    """The z3 encoding of one routing problem, and the lazy cuts it grows."""
    el: list
    nets: list
    term: dict
    fixed: list
    U: dict
    occ: list
    adj: dict            # node -> [(link elem, other node)]
    attach: dict         # fixed index -> [lnode]
    attached_to: dict    # lnode -> [fixed index]
    ctx: z3.Context
    solver: z3.Solver
    pinv: dict = field(default_factory=dict)
    cuts: int = 0
    rounds: int = 0


def _pairs(el, es, space):
    """Pairs (e1, e2) of ``es`` closer than ``space`` in both axes (or touching), by a sweep in x."""
    order = sorted(es, key=lambda e: (el[e].box.x0, e))
    for i, e1 in enumerate(order):
        b1 = el[e1].box
        for e2 in order[i + 1:]:
            b2 = el[e2].box
            if b2.x0 - b1.x1 >= space:
                break
            rel = relation(b1, b2, space)
            if rel != "far":
                yield e1, e2, rel


def _encode(cell: Cell, fixed: list[Fixed], el, nets, term, region_margin, domain=None) -> _Model:
    ctx = z3.Context()
    o = z3.SolverFor("QF_FD", ctx=ctx)
    F = z3.BoolVal(False, ctx)
    T_ = z3.BoolVal(True, ctx)
    # per-net region: the x extent of its terminals, widened by the margin (None: the whole cell)
    allowed = {}
    for a in nets:
        if region_margin is None:
            allowed[a] = None
            continue
        xs = [fixed[fi].box.x0 for fi in term[a]] + [fixed[fi].box.x1 for fi in term[a]]
        allowed[a] = (min(xs) - region_margin, max(xs) + region_margin)
    U = {}
    for e, x in enumerate(el):
        for a in nets:
            if x.net is not None and x.net != a:
                continue
            lim = allowed[a]
            if domain is not None and (x.kind, x.key) not in domain[a]:
                continue
            if lim is None or (x.box.x0 >= lim[0] and x.box.x1 <= lim[1]):
                U[a, e] = z3.Bool(f"u_{a}_{e}", ctx)

    def u(a, e):
        return U.get((a, e), F)
    occ = []
    for e in range(len(el)):
        vs = [U[a, e] for a in nets if (a, e) in U]
        oc = z3.Bool(f"occ_{e}", ctx)
        occ.append(oc)
        o.add(oc == (z3.Or(vs) if vs else F))
        if len(vs) > 1:
            o.add(z3.AtMost(*vs, 1))
    by_layer: dict[str, list[int]] = {}
    for e, x in enumerate(el):
        by_layer.setdefault(x.layer, []).append(e)
    attach: dict[int, list[int]] = {}
    touch_c: dict[int, set[int]] = {e: set() for e in range(len(el))}
    touch_f: dict[int, set[int]] = {fi: set() for fi in range(len(fixed))}
    near_f = []
    fixed_by_layer: dict[str, list[int]] = {}
    for fi, f in enumerate(fixed):
        fixed_by_layer.setdefault(f.layer, []).append(fi)
    for e, x in enumerate(el):
        for fi in fixed_by_layer.get(x.layer, []):
            f = fixed[fi]
            rel = relation(x.box, f.box, SPACE[x.layer])
            if rel == "far":
                continue
            if x.layer == "mcon":
                o.add(z3.Not(occ[e]))
            elif rel == "near":
                near_f.append((e, fi))
            elif necked(x.box, f.box, WIDTH[x.layer]):
                o.add(z3.Not(occ[e]))
            else:
                touch_f[fi].add(e)
                if f.net not in term:
                    o.add(z3.Not(occ[e]))
                else:
                    o.add(z3.Implies(occ[e], u(f.net, e)))
                    if x.kind == "lnode":
                        attach.setdefault(fi, []).append(e)
    near_c = []
    for layer, es in by_layer.items():
        for e1, e2, rel in _pairs(el, es, SPACE[layer]):
            if layer == "mcon":
                o.add(z3.Not(z3.And(occ[e1], occ[e2])))
            elif rel == "near":
                near_c.append((e1, e2))
            elif necked(el[e1].box, el[e2].box, WIDTH[layer]):
                o.add(z3.Not(z3.And(occ[e1], occ[e2])))
            else:
                touch_c[e1].add(e2)
                touch_c[e2].add(e1)
                for a in nets:                       # touching shapes are of one net
                    if (a, e1) in U:
                        o.add(z3.Implies(z3.And(U[a, e1], occ[e2]), u(a, e2)))
                    if (a, e2) in U:
                        o.add(z3.Implies(z3.And(U[a, e2], occ[e1]), u(a, e1)))
    # pieces closer than the spacing that do not touch: only of one net, and then merged by a
    # used shape that fills the gap between them
    for e, fi in near_f:
        f = fixed[fi]
        if f.net not in term:
            o.add(z3.Not(occ[e]))
            continue
        br = _bridges(el, touch_c[e] & touch_f[fi], el[e].box, f.box)
        o.add(z3.Implies(occ[e], z3.And(u(f.net, e), z3.Or([occ[b] for b in br] + [F]))))
    for e1, e2 in near_c:
        br = _bridges(el, touch_c[e1] & touch_c[e2], el[e1].box, el[e2].box)
        both = z3.And(occ[e1], occ[e2])
        o.add(z3.Implies(both, z3.Or([occ[b] for b in br] + [F])))
        for a in nets:
            if (a, e1) in U:
                o.add(z3.Implies(z3.And(U[a, e1], occ[e2]), u(a, e2)))
    # structure: edges need their end nodes, vias both landings (of the same net)
    node = {}
    for e, x in enumerate(el):
        if x.kind in ("lnode", "mnode"):
            node[(x.kind, x.key)] = e
    adj: dict[int, list[tuple[int, int]]] = {}
    for e, x in enumerate(el):
        if x.kind in ("ledge", "medge", "via"):
            if x.kind == "via":
                a_, b_ = node.get(("lnode", x.key)), node.get(("mnode", x.key))
            else:
                nk = "lnode" if x.kind == "ledge" else "mnode"
                a_, b_ = node.get((nk, x.key[0])), node.get((nk, x.key[1]))
            if a_ is None or b_ is None:
                o.add(z3.Not(occ[e]))
                continue
            for a in nets:
                if (a, e) in U:
                    o.add(z3.Implies(U[a, e], z3.And(u(a, a_), u(a, b_))))
            adj.setdefault(a_, []).append((e, b_))
            adj.setdefault(b_, []).append((e, a_))
    # a contact element is its strip contact's link to the li1 node it reaches: it needs that
    # node (of its net), and stands in the graph as a node of its own joined to it by itself
    lcons_at: dict[int, list[int]] = {}
    term_key = {f.key: fi for fi, f in enumerate(fixed) if f.kind == "contact"}
    for e, x in enumerate(el):
        if x.kind != "lcon":
            continue
        v = node.get(("lnode", x.key[:2]))
        if v is None or (x.net, e) not in U:
            o.add(z3.Not(occ[e]))
            continue
        o.add(z3.Implies(U[x.net, e], u(x.net, v)))
        adj.setdefault(v, []).append((e, e))
        adj.setdefault(e, []).append((e, v))
        lcons_at.setdefault(v, []).append(e)
        attach.setdefault(term_key[x.term], []).append(e)
    # m1.6: a met1 node is a via landing or a wire joint, never a piece of its own
    m_len = M1_MIN_LEN
    medges_of: dict[int, list[tuple[int, int, int]]] = {}
    ledges_of: dict[int, list[tuple[int, int, int]]] = {}
    for e, x in enumerate(el):
        if x.kind in ("medge", "ledge"):
            (xa, ya), (xb, yb) = x.key
            ln = abs(xb - xa) + abs(yb - ya)
            nk = "mnode" if x.kind == "medge" else "lnode"
            a_, b_ = node.get((nk, x.key[0])), node.get((nk, x.key[1]))
            if a_ is None or b_ is None:
                continue
            tgt = medges_of if x.kind == "medge" else ledges_of
            tgt.setdefault(a_, []).append((e, b_, ln))
            tgt.setdefault(b_, []).append((e, a_, ln))

    def m_anchored(v):
        return z3.Or([occ[m] for m, _, ln in medges_of.get(v, []) if ln >= m_len] + [F])
    for e, x in enumerate(el):
        if x.kind == "mnode":
            short = [z3.And(occ[m], m_anchored(w)) for m, w, ln in medges_of.get(e, []) if ln < m_len]
            o.add(z3.Implies(occ[e], z3.Or([m_anchored(e)] + short)))
    # li.6: an li1 node touches a fixed shape of its net, or a long enough used li1 edge, or a
    # short edge to such a node
    li_len = LI_MIN_LEN
    attached_to: dict[int, list[int]] = {}
    for fi, lns in attach.items():
        for ln in lns:
            attached_to.setdefault(ln, []).append(fi)
    for a in nets:
        def anchored(v):
            return z3.Or([T_ for fi in attached_to.get(v, []) if fixed[fi].net == a]
                         + [u(a, c) for c in lcons_at.get(v, [])]
                         + [u(a, e) for e, _, ln in ledges_of.get(v, []) if ln >= li_len] + [F])
        for e, x in enumerate(el):
            if x.kind != "lnode" or (a, e) not in U:
                continue
            short = [z3.And(u(a, le), anchored(w)) for le, w, ln in ledges_of.get(e, []) if ln < li_len]
            o.add(z3.Implies(U[a, e], z3.Or([anchored(e)] + short)))
    # connectivity, local part: every terminal of a routed net has a used li1 node on it; a used
    # node has a used link (edge, via) of its net or sits on a terminal of its net; an li1 node
    # that is neither on a terminal nor its net's pin point has two (no dangling ends).  The
    # global part (no islands) is added lazily as cuts (_conn_cuts).
    pin_x = {T.li1_track_x(k) for k in range(cell.sites)}
    pinv = {}
    for a in nets:
        if a in cell.pins:
            for e, x in enumerate(el):
                if x.kind == "lnode" and x.key[0] in pin_x and (a, e) in U:
                    pinv[a, e] = z3.Bool(f"pin_{a}_{e}", ctx)
                    o.add(z3.Implies(pinv[a, e], U[a, e]))
            o.add(z3.PbEq([(b, 1) for (a_, _), b in pinv.items() if a_ == a] + [(F, 1)], 1))
    # a block router reaches a pin through an mcon on its li1 square: the pin point keeps the
    # cell's met1 and mcons (of any net) clear of that via stack and of one way out on met1
    # (pin_blockers)
    m1_els = by_layer.get("met1", []) + by_layer.get("mcon", [])
    for (a, e), pv in pinv.items():
        ways = [z3.And([z3.Not(occ[f]) for f in bl] + [T_])
                for bl in pin_blockers(el, m1_els, el[e].key, cell.width)]
        o.add(z3.Implies(pv, z3.Or(ways)))
    # and two pins stand far enough apart for both vias
    pvs = sorted(pinv.items(), key=lambda kv: el[kv[0][1]].key)
    for i, ((a, e1), v1) in enumerate(pvs):
        for (b, e2), v2 in pvs[i + 1:]:
            if a != b and pins_clash(el[e1].key, el[e2].key):
                o.add(z3.Not(z3.And(v1, v2)))
    # two licons of one strip contact are one licon or keep licon.2 apart
    by_term: dict[tuple, list[int]] = {}
    for e, x in enumerate(el):
        if x.kind == "lcon":
            by_term.setdefault(x.term, []).append(e)
    for es in by_term.values():
        for i, e1 in enumerate(es):
            for e2 in es[i + 1:]:
                c1, c2 = el[e1].cut, el[e2].cut
                if c1 != c2 and relation(c1, c2, R["licon.2"]) != "far":
                    o.add(z3.Not(z3.And(occ[e1], occ[e2])))
    for a in nets:
        for fi in term[a]:
            o.add(z3.Or([u(a, ln) for ln in attach.get(fi, [])] + [F]))
        for v, links in adj.items():
            if (a, v) not in U:
                continue
            if any(fixed[fi].net == a for fi in attached_to.get(v, [])):
                continue
            ls = [U[a, l] for l, _ in links if (a, l) in U]
            o.add(z3.Implies(U[a, v], z3.Or(ls + [F])))
            if len(ls) > 1:
                o.add(z3.Implies(z3.And(U[a, v], z3.Not(pinv.get((a, v), F))), z3.AtLeast(*ls, 2)))
            else:
                o.add(z3.Implies(U[a, v], pinv.get((a, v), F)))
    # crossing cuts (valid for any routing, added up front): a net with terminals on both sides
    # of a line between two grid columns (rows), none of them across it, uses a link across it
    for axis in (0, 1):
        coords = sorted({x.key[axis] for x in el if x.kind == "lnode"} |
                        {x.key[axis] for x in el if x.kind == "mnode"})
        for c0, c1 in zip(coords, coords[1:]):
            across = [e for e, x in enumerate(el) if x.kind in ("ledge", "medge")
                      and x.key[0][axis] <= c0 and x.key[1][axis] >= c1]
            for a in nets:
                sides = set()
                for fi in term[a]:
                    ks = {el[ln].key[axis] for ln in attach.get(fi, [])}
                    if not ks:
                        continue
                    sides.add("lo" if max(ks) <= c0 else "hi" if min(ks) >= c1 else "both")
                if sides == {"lo", "hi"}:
                    o.add(z3.Or([U[a, e] for e in across if (a, e) in U] + [F]))
    return _Model(el, nets, term, fixed, U, occ, adj, attach, attached_to, ctx, o, pinv=pinv)


def _is(m, b) -> bool:
    return z3.is_true(m.eval(b, model_completion=True))


def _truth(M: "_Model", m) -> set[str]:
    """Names of the Boolean constants true in model ``m`` (read through the C API: the Python
    wrappers cost 100x more per value on models of tens of thousands of variables)."""
    from z3 import z3core as C
    c, mm = M.ctx.ref(), m.model
    out = set()
    for i in range(C.Z3_model_get_num_consts(c, mm)):
        d = C.Z3_model_get_const_decl(c, mm, i)
        if C.Z3_get_bool_value(c, C.Z3_model_get_const_interp(c, mm, d)) == 1:
            out.add(C.Z3_get_symbol_string(c, C.Z3_get_decl_name(c, d)))
    return out


def _used(M: _Model, tv: set[str]) -> dict[str, set[int]]:
    out = {a: set() for a in M.nets}
    for (a, e) in M.U:
        if f"u_{a}_{e}" in tv:
            out[a].add(e)
    return out


def _conn_cuts(M: _Model, used_by: dict) -> list:
    """Per net, every connected piece of its used shapes that does not hold its first terminal:
    a cut saying a path must leave that piece (a link from inside it to outside it is used)."""
    out = []
    el, F = M.el, z3.BoolVal(False, M.ctx)
    for a in M.nets:
        used = used_by[a]
        uf = UnionFind()
        find, union = uf.find, uf.union
        verts = [("e", e) for e in used if el[e].kind in ("lnode", "mnode", "lcon")] + [("f", fi) for fi in M.term[a]]
        for v in verts:
            find(v)
        for e in used:
            if el[e].kind in ("lnode", "mnode", "lcon"):
                for l, w in M.adj.get(e, []):
                    if l in used:
                        union(("e", e), ("e", w))
        for fi in M.term[a]:
            for ln in M.attach.get(fi, []):
                if ln in used:
                    union(("f", fi), ("e", ln))
        root = find(("f", M.term[a][0]))
        if any(find(("f", fi)) != root for fi in M.term[a]):
            # the root's piece must grow: a link from it to outside it is used
            grow = []
            for v in verts:
                if v[0] == "e" and find(v) == root:
                    for l, w in M.adj.get(v[1], []):
                        if (w not in used or find(("e", w)) != root) and (a, l) in M.U and l not in used:
                            grow.append(M.U[a, l])
                elif v[0] == "f" and find(v) == root:
                    for ln in M.attach.get(v[1], []):
                        if ln not in used and (a, ln) in M.U:
                            grow.append(M.U[a, ln])
            out.append(z3.Or(grow + [F]))
        comps: dict = {}
        for v in verts:
            r = find(v)
            if r != root:
                comps.setdefault(r, []).append(v)
        for comp in comps.values():
            inside = set(comp)
            bound = []
            for kind, v in comp:
                if kind == "e":
                    for l, w in M.adj.get(v, []):
                        if ("e", w) not in inside and (a, l) in M.U:
                            bound.append(M.U[a, l])
                else:
                    for ln in M.attach.get(v, []):
                        if ("e", ln) not in inside and (a, ln) in M.U:
                            bound.append(M.U[a, ln])
            exit_ = z3.Or(bound + [F])
            if any(kind == "f" for kind, _ in comp):
                out.append(exit_)
            else:
                for _, v in comp:
                    out.append(z3.Implies(M.U[a, v], exit_))
    return out


def _cycle_cuts(M: _Model, tv: set[str]) -> list:
    """met1 wires never form a cycle (a ring of met1 encloses a hole, m1.7): each cycle found in
    a model is forbidden."""
    import networkx as nx
    el = M.el
    g = nx.Graph()
    for e, x in enumerate(el):
        if x.kind == "medge" and f"occ_{e}" in tv:
            g.add_edge(x.key[0], x.key[1], e=e)
    out = []
    for cyc in nx.cycle_basis(g):
        es = [g.edges[cyc[i], cyc[(i + 1) % len(cyc)]]["e"] for i in range(len(cyc))]
        out.append(z3.Or([z3.Not(M.occ[e]) for e in es]))
    return out


def _check(M: _Model, res: RouteResult, rlimit: int, assumptions=(), max_rounds: int = MAX_LAZY_ROUNDS,
           until: int | None = None):
    """One check closed under the lazy cuts: returns (status, model) where a sat model has every
    net connected, no met1 cycle and no met1 hole.  Each round gets ``rlimit`` z3 resource
    units, never more than are left before the solver's count reaches ``until``."""
    o = M.solver
    for _ in range(max_rounds):
        left = rlimit if until is None else min(rlimit, until - _spent(o))
        if left <= 0:
            return z3.unknown, None
        o.set("rlimit", left)
        r = o.check(*assumptions)
        M.rounds += 1
        if r != z3.sat:
            return r, None
        m = o.model()
        tv = _truth(M, m)
        new = _conn_cuts(M, _used(M, tv)) + _cycle_cuts(M, tv)
        if not new:
            new = _hole_cuts(M.el, M.nets, M.U, m)
            res.hole_cuts += len(new)
        if not new:
            return r, m
        M.cuts += len(new)
        for c in new:
            o.add(c)
    return z3.unknown, None


def _spent(o) -> int:
    """z3 resource units the solver has used so far (its 'rlimit count', deterministic)."""
    st = o.statistics()
    return int(st.get_key_value("rlimit count")) if "rlimit count" in st.keys() else 0


def route(cell: Cell, fixed: list[Fixed], rlimit_first: int = RLIMIT_FIRST,
          rlimit_step: int = RLIMIT_STEP, max_steps: int = MAX_STEPS,
          region_margin: int | None = REGION_MARGIN, domain: dict | None = None,
          hint: dict | None = None, descent_rlimit: int = DESCENT_RLIMIT,
          first_budget: int = FIRST_BUDGET) -> RouteResult:
    """Limits are z3 resource counts (``rlimit``), so that the same cell always gets the
    same answer whatever the machine load; ``unknown`` when a check runs out.  With
    ``region_margin`` each net keeps within its terminals' x extent widened by it; when that is
    unsatisfiable the whole cell is tried (``None``).
    ``domain``: per net, the element keys (kind, key) it may use (route.maze.corridors); the
    grid outside every domain is left out of the model.  ``hint``: per net, element keys the
    SAT engine tries first (its initial values), e.g. the maze router's trees.
    ``descent_rlimit``: z3 resource units the whole descent (met1, then li1) may spend after
    the first routing is found; when they are spent the best routing so far is the answer.
    ``first_budget``: units the first routing may spend over all its lazy rounds; past them the
    answer is ``unknown`` (the engine then adds a site)."""
    t0 = time.perf_counter()
    X, Y, el = resources(cell, fixed)
    nets = routed_nets(cell, fixed)
    term: dict[str, list[int]] = {n: [] for n in nets}
    for i, f in enumerate(fixed):
        if f.net in term:
            term[f.net].append(i)
    for n in nets:
        if not term[n]:
            raise ValueError(f"net {n} has no terminal in the layout")
    term = {n: term[n] for n in nets}
    res = RouteResult("", 0.0, nets=nets)
    if domain is not None:
        keep = set().union(*(domain[n] for n in nets))
        el = [x for x in el if (x.kind, x.key) in keep]
    M = _encode(cell, fixed, el, nets, term, region_margin, domain)
    if hint:
        for (a, e), v in M.U.items():
            M.solver.set_initial_value(v, (el[e].kind, el[e].key) in hint.get(a, ()))
    r, m = _check(M, res, rlimit_first, until=_spent(M.solver) + first_budget)
    if r != z3.sat and region_margin is not None:
        res2 = route(cell, fixed, rlimit_first, rlimit_step, max_steps, None)
        res2.seconds = time.perf_counter() - t0
        return res2
    res.status = str(r)
    if r != z3.sat:
        res.seconds = time.perf_counter() - t0
        return res
    o = M.solver
    met = [(M.occ[e], 1) for e, x in enumerate(el) if x.layer in ("met1", "mcon")]
    li = [(M.occ[e], 1) for e, x in enumerate(el) if x.layer == "li1"]
    objectives = [met, li]
    # lexicographic descent: fewer met1/mcon elements, then fewer li1 elements; per objective
    # the bound is lowered below the best count found while a check (under an assumption, closed
    # under the lazy cuts, within DESCENT_ROUNDS rounds) finds a better routing; an UNSAT proves
    # that count optimal, a check out of its limits ends the descent without that proof
    budget = _spent(o) + descent_rlimit
    for terms in objectives:
        steps, lo = 0, 0
        cnt = sum(1 for b_, _ in terms if _is(m, b_))
        d = max(1, cnt // 2)                 # the step: halved after a failed check
        while cnt > lo:
            if steps >= max_steps or _spent(o) >= budget:
                res.optimal = False
                break
            steps += 1
            res.steps += 1
            d = min(d, cnt - lo)
            lit = z3.Bool(f"bound_{res.steps}", M.ctx)
            o.add(z3.Implies(lit, z3.PbLe(terms, cnt - d)))
            r2, m2 = _check(M, res, rlimit_step, (lit,), DESCENT_ROUNDS, until=budget)
            if r2 == z3.sat:
                m = m2
                cnt = sum(1 for b_, _ in terms if _is(m, b_))
                continue
            if r2 == z3.unsat:
                lo = cnt - d + 1
            elif d == 1:
                res.optimal = False
                break
            d = max(1, d // 2)
        o.add(z3.PbLe(terms, sum(1 for b_, _ in terms if _is(m, b_))))
    res.descent_units = _spent(o) - budget + descent_rlimit
    for e, x in enumerate(el):
        for a in nets:
            if (a, e) in M.U and _is(m, M.U[a, e]):
                res.shapes.append((a, x.layer, x.box))
                if x.kind == "lcon":
                    res.shapes.append((a, "licon1", x.cut))
                if x.layer == "li1":
                    res.li1_used += 1
                else:
                    res.met1_used += 1
    res.pins = _pins(cell, M, m)
    res.rounds, res.cuts = M.rounds, M.cuts
    res.seconds = time.perf_counter() - t0
    return res


def routed_nets(cell: Cell, fixed: list[Fixed]) -> list[str]:
    """The nets route() assigns: signal nets with two terminals or more, and I/O pins."""
    cnt: dict[str, int] = {}
    for f in fixed:
        if f.net not in cell.supplies:
            cnt[f.net] = cnt.get(f.net, 0) + 1
    return sorted(n for n in set(cnt) | set(cell.pins) if cnt.get(n, 0) > 1 or n in cell.pins)


def _pins(cell: Cell, M: _Model, m) -> dict:
    """One li1 node on a pin point per I/O net (the first in x, then y, that its net uses)."""
    out = {}
    for a in M.nets:
        if a not in cell.pins:
            continue
        for e, x in enumerate(M.el):
            if (a, e) in M.pinv and _is(m, M.pinv[a, e]):
                out[a] = x.box
                break
    return out
