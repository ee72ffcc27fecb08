"""A negotiated-congestion maze router (PathFinder) over the z3 router's grid.

It gives every signal net a tree of grid elements (route.z3assign.resources:
li1/met1 nodes, edges, mcons, strip-contact elements) that joins its terminals
and, for an I/O net, reaches a li1 pin point.  Each net is grown as a Steiner
tree by repeated Dijkstra searches from the tree to the nearest terminal not yet
joined (a strip contact reached with its cheapest contact element), then (an
I/O net) to the pin point whose via stack (z3assign.pin_blockers) is least in
the way of used met1.  All nets are routed, then re-routed while elements of
different nets conflict (touch, or closer than the layer's spacing); a
conflicted element costs more each round (present and history costs), so nets
negotiate who moves.  A pin is the net's li1 (LEF ports as bars) with one access
point kept free for the block router's via stack; ``route`` keeps it in one of
two ways (PIN_MODES): a held pin point whose via stack the other nets pay to
use, or an access point looked for among the tree's nodes after each round
(``pin_access``).

The answer is a guide, not a layout: the rules it does not model (minimum
area, bridges between close pieces of one net, met1 holes, dangling ends, a
pin's way out on met1 beside its via stack) are left to z3assign.route, which
assigns the tracks inside a corridor around each net's tree (``corridors``).  Deterministic: no randomness, ties broken
by element index.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .. import template as T
from .model import LI_MIN_LEN, M1_MIN_LEN, Box, Cell, Fixed, relation
from .z3assign import SPACE, WIDTH, _bridges, _pairs, necked, pin_blockers, pins_clash, resources, routed_nets

# element costs (a unit is one short li1 step); met1 and mcons cost more, as z3's objective
# puts fewer met1/mcon elements first
BASE = {"lnode": 0.2, "ledge": 1.0, "lcon": 0.2, "mnode": 2.0, "medge": 8.0, "via": 12.0}
LEN_UNIT = 370                     # nm of wire per cost unit beyond the base
PRES_START, PRES_GROW = 0.5, 1.1   # present-congestion factor and its growth per round
HIST_STEP = 1.0                    # history cost added per round to an element in conflict
MAX_ROUNDS = 60                    # rounds of the 'reserve' pin mode
AFTER_ROUNDS = 200                 # rounds of the 'after' pin mode (measured: gpk_d1 at 31 sites and ao22_d1
                                   # at 13 come within 2 conflicts in 200 rounds, 16 and 22 in 60)
PIN_ROUNDS = 20                    # 'reserve': rounds after which conflicts at held pins alone leave it to z3
PIN_BLOCK = 10.0                   # cost of a pin point with an element in use in its via stack's way
PAID = 2                           # search state: a target node whose contact element is paid for


@dataclass
class MazeResult:
    ok: bool                                   # no conflict left
    rounds: int
    trees: dict = field(default_factory=dict)  # net -> sorted list of element indices
    conflicts: int = 0                         # conflicting element pairs in the last round
    failed: list = field(default_factory=list) # nets with a terminal no path reaches
    hot: list = field(default_factory=list)    # the last round's conflicts: (element, element, nets)
    pins: dict = field(default_factory=dict)   # I/O net -> its access point (a li1 node) in the last round


class Grid:
    """The resource grid with what the maze search needs: links between nodes, the nets each
    element is open to, conflicting element pairs, and each terminal's li1 nodes."""

    def __init__(self, cell: Cell, fixed: list[Fixed]):
        self.cell = cell
        self.fixed = fixed
        self.X, self.Y, self.el = resources(cell, fixed)
        el = self.el
        self.nets = routed_nets(cell, fixed)
        nets = set(self.nets)
        node = {(x.kind, x.key): e for e, x in enumerate(el) if x.kind in ("lnode", "mnode")}
        self.links: dict[int, list[tuple[int, int]]] = {}
        for e, x in enumerate(el):
            if x.kind == "via":
                a, b = node.get(("lnode", x.key)), node.get(("mnode", x.key))
            elif x.kind in ("ledge", "medge"):
                nk = "lnode" if x.kind == "ledge" else "mnode"
                a, b = node.get((nk, x.key[0])), node.get((nk, x.key[1]))
            else:
                continue
            if a is None or b is None:
                continue
            self.links.setdefault(a, []).append((e, b))
            self.links.setdefault(b, []).append((e, a))
        # conflicts: same-layer pairs that touch or come closer than the spacing; for different
        # nets always, for one net only where the rules forbid the pair outright (mcon spacing,
        # a neck narrower than the width, two pieces too close that no shape can bridge)
        self.conf: list[list[int]] = [[] for _ in el]
        self.self_conf: list[list[int]] = [[] for _ in el]
        lay: dict[str, list[int]] = {}
        for e, x in enumerate(el):
            lay.setdefault(x.layer, []).append(e)
        near = []
        for layer, es in lay.items():
            for e1, e2, rel in _pairs(el, es, SPACE[layer]):
                self.conf[e1].append(e2)
                self.conf[e2].append(e1)
                if layer == "mcon" or (rel == "touch" and necked(el[e1].box, el[e2].box, WIDTH[layer])):
                    self.self_conf[e1].append(e2)
                    self.self_conf[e2].append(e1)
                elif rel == "near":
                    near.append((e1, e2))
        for e1, e2 in near:
            if not self._bridged(e1, el[e2].box):
                self.self_conf[e1].append(e2)
                self.self_conf[e2].append(e1)
        for e in range(len(el)):
            self.conf[e].append(e)                  # an element used twice conflicts with itself
        # the nets each element is open to (None: every net), from the fixed shapes around it
        self.owner: list[str | None] = [None] * len(el)
        self.closed = [False] * len(el)
        attach: dict[int, list[int]] = {}
        by_layer: dict[str, list[int]] = {}
        for fi, f in enumerate(fixed):
            by_layer.setdefault(f.layer, []).append(fi)
        for e, x in enumerate(el):
            owners = set()
            for fi in by_layer.get(x.layer, []):
                f = fixed[fi]
                rel = relation(x.box, f.box, SPACE[x.layer])
                if rel == "far":
                    continue
                if x.layer == "mcon" or (rel == "touch" and necked(x.box, f.box, WIDTH[x.layer])):
                    self.closed[e] = True
                    continue
                if rel == "near" and not self._bridged(e, f.box):
                    self.closed[e] = True          # too close to a piece of any net, and unbridgeable
                    continue
                owners.add(f.net)
                if rel == "touch" and x.kind == "lnode":
                    attach.setdefault(fi, []).append(e)
            if x.kind == "lcon":
                owners.add(x.net)
            if len(owners) > 1 or (owners and not owners <= nets):
                self.closed[e] = True
            elif owners:
                self.owner[e] = next(iter(owners))
        # a strip contact's terminal nodes: the li1 nodes its open contact elements reach
        node = {x.key: e for e, x in enumerate(el) if x.kind == "lnode"}
        term_key = {f.key: fi for fi, f in enumerate(fixed) if f.kind == "contact"}
        self.lcons: dict[tuple[str, int], list[int]] = {}      # (net, lnode) -> its lcons
        for e, x in enumerate(el):
            if x.kind == "lcon" and self.open(x.net, e) and self.open(x.net, node[x.key[:2]]):
                attach.setdefault(term_key[x.term], []).append(node[x.key[:2]])
                self.lcons.setdefault((x.net, node[x.key[:2]]), []).append(e)
        self.term: dict[str, list[list[int]]] = {n: [] for n in self.nets}
        self.term_kind: dict[str, list[str]] = {n: [] for n in self.nets}
        for fi, f in enumerate(fixed):
            if f.net in self.term:
                self.term[f.net].append(sorted(set(e for e in attach.get(fi, []) if self.open(f.net, e))))
                self.term_kind[f.net].append(f.kind)
        self.attach_of = {n: {e for g in gs for e in g} for n, gs in self.term.items()}
        self.length = {e: abs(x.key[1][0] - x.key[0][0]) + abs(x.key[1][1] - x.key[0][1])
                       for e, x in enumerate(el) if x.kind in ("ledge", "medge")}
        # each node's links as the search walks them: (link, node, is a via, is long enough
        # to anchor its nodes alone: LI_MIN_LEN, M1_MIN_LEN)
        self.hops = {v: [(l, w, el[l].kind == "via", el[l].kind != "via" and self.length[l] >= (
                          LI_MIN_LEN if el[l].kind == "ledge" else M1_MIN_LEN)) for l, w in ls]
                     for v, ls in self.links.items()}
        pin_x = {T.li1_track_x(k) for k in range(cell.sites)}
        self.pin_nodes = [e for e, x in enumerate(el) if x.kind == "lnode" and x.key[0] in pin_x]
        blockers = [e for e, x in enumerate(el) if x.layer in ("met1", "mcon")]
        # the via stacks alone: the way out on met1 beside each (pin_exits) is z3's to keep, as
        # the other rules the maze leaves to it (measured in make engine: holding the exits in
        # the maze too made i4_d1_h, i4_d2_h, h4_d2_l and g70_d2_c0 one or two sites wider and
        # g3_d1_l one narrower, and gpk_d1 did not route up to 32 sites)
        self.pin_block = {v: pin_blockers(el, blockers, el[v].key, cell.width, exits=False)
                          for v in self.pin_nodes}

    def _bridged(self, e: int, b: Box) -> bool:
        """Whether some element touching both ``e`` and ``b`` fills the gap between them (z3's
        bridge rule for two close pieces of one net)."""
        a = self.el[e].box
        cands = [c for c in self.conf[e] if c != e and relation(self.el[c].box, a, 0) == "touch"
                 and relation(self.el[c].box, b, 0) == "touch"]
        return bool(_bridges(self.el, cands, a, b))

    def pins_clash(self, v: int, w: int) -> bool:
        return pins_clash(self.el[v].key, self.el[w].key)

    def open(self, net: str, e: int) -> bool:
        return not self.closed[e] and self.owner[e] in (None, net)

    def base(self, e: int) -> float:
        x = self.el[e]
        b = x.box
        return BASE[x.kind] + max(b.x1 - b.x0, b.y1 - b.y0) / LEN_UNIT * (x.kind in ("ledge", "medge"))


def _search(G: Grid, net: str, tree: set[int], targets: set[int], cost, opn: list[bool],
            tcost=None) -> list[int] | None:
    """Dijkstra from every node of ``tree`` to the nearest node of ``targets``: the elements
    of the path (links and nodes), or None.  ``opn``: whether each element is open to the net
    (Grid.open).

    The search keeps the minimum-area rules as z3assign states them (li.6, m1.6): a node is
    anchored by a long edge of its layer (LI_MIN_LEN, M1_MIN_LEN), by a terminal of the net
    (li1), or by a short edge to a node anchored by a long edge.  A state is a node with
    (has a long edge or terminal, is anchored, its next edge must be long); a path leaves a
    layer through an mcon, and ends, only at an anchored node that owes nothing."""
    attach = G.attach_of[net]
    # a strip contact's node is reached with its cheapest contact element (route.model.contact_sites)
    def con(v):
        if tcost is not None:        # what reaching this target costs (a pin's keep-out)
            return tcost(v)
        cs = G.lcons.get((net, v))
        return min(cost(c) for c in cs) if cs else 0.0
    dist: dict[tuple, float] = {}
    prev: dict[tuple, tuple] = {}
    h = []
    for v in sorted(tree):
        if G.el[v].kind in ("lnode", "mnode"):
            st = (v, True, True, False)
            dist[st] = 0.0
            h.append((0.0,) + st)
    heapq.heapify(h)
    while h:
        d, v, lng, ok, must = heapq.heappop(h)
        st = (v, lng, ok, must)
        if d > dist.get(st, float("inf")):
            continue
        if v in targets and ok and not must:
            if lng != PAID:              # first time here: pay for its contact element, if any
                c = con(v)
                if c:
                    done = (v, PAID, ok, must)
                    if d + c < dist.get(done, float("inf")):
                        dist[done] = d + c
                        prev[done] = prev.get(st)
                        heapq.heappush(h, (d + c,) + done)
                    continue
            out = [v]
            while st in prev and prev[st] is not None:
                l, st = prev[st]
                out += [l, st[0]]
            return out
        if lng == PAID:
            continue
        for l, w, via, long_ in G.hops.get(v, ()):
            if not (opn[l] and opn[w]):
                continue
            at = w in attach
            if via:
                if not ok or must:
                    continue
                nst = (w, at, at, False)
            else:
                if must and not long_:
                    continue
                v_ok = ok or long_
                nst = (w, long_ or at, long_ or at or lng, not v_ok and not at)
            nd = d + cost(l) + cost(w)
            if nd < dist.get(nst, float("inf")):
                dist[nst] = nd
                prev[nst] = (l, st)
                heapq.heappush(h, (nd,) + nst)
    return None


def _route_net(G: Grid, net: str, cost, opn: list[bool], pin_cost=None) -> tuple[set[int], bool, int | None]:
    """A Steiner tree of ``net``: from its first terminal, the nearest unjoined terminal by
    Dijkstra, then the next, then (an I/O net) the nearest pin point."""
    if not all(G.term[net]):
        return set(), False, None
    # start from a fixed terminal (its nodes touch one shape), else at the strip contact node
    # with the cheapest contact element
    order = sorted(zip(G.term[net], G.term_kind[net]), key=lambda gk: gk[1] == "contact")
    first, kind = order[0]
    if kind == "contact":
        first = [min(first, key=lambda v: (min(cost(c) for c in G.lcons[(net, v)]), v))]
    tree = set(first[:1])
    left = [set(g) for g, _ in order[1:]]
    while left:
        # the first group's other nodes touch the same fixed shape: joined already
        joined = [g for g in left if g & tree]
        for g in joined:
            left.remove(g)
        if not left:
            break
        targets = set().union(*left)
        p = _search(G, net, tree, targets, cost, opn)
        if p is None:
            return tree, False, None
        tree.update(p)
    pin = None
    if net in G.cell.pins:
        # the pin point: a node of the tree or a new one, its keep-out (pin_keepout) paid for
        tc = (lambda v: pin_cost(v, tree)) if pin_cost else (lambda v: 0.0)
        p = _search(G, net, tree, {e for e in G.pin_nodes if opn[e]}, cost, opn, tc)
        if p is None:
            return tree, False, None
        tree.update(p)
        pin = p[0]
    # each strip contact the tree reaches gets its cheapest contact element at a node it uses
    for g, kind in zip(G.term[net], G.term_kind[net]):
        if kind != "contact":
            continue
        cands = [c for v in g if v in tree for c in G.lcons.get((net, v), ())]
        tree.add(min(cands, key=lambda c: (sum(1 for o in G.self_conf[c] if o in tree), cost(c), c)))
    return tree, True, pin


def pin_access(G: Grid, trees: dict[str, set[int]], users) -> tuple[dict[str, int], list[str]]:
    """Each I/O net's access point: a li1 node of its tree on a pin point whose via stack
    (pin_blockers) no used met1 or mcon comes near, and whose vias keep clear of the other pins'
    (pins_clash); nets in order of fewest such nodes, each taking its first in grid order.
    Returns (net -> node, nets left without one)."""
    free: dict[str, list[int]] = {}
    for n in sorted(G.cell.pins):
        if n not in trees:
            continue
        free[n] = [v for v in sorted(trees[n]) if v in G.pin_block
                   and any(not any(users[b] for b in bl) for bl in G.pin_block[v])]
    got: dict[str, int] = {}
    left = []
    for n in sorted(free, key=lambda m: (len(free[m]), m)):
        v = next((v for v in free[n] if not any(G.pins_clash(v, w) for w in got.values())), None)
        if v is None:
            left.append(n)
        else:
            got[n] = v
    return got, left


PIN_MODES = ("reserve", "after")


def route(cell: Cell, fixed: list[Fixed], max_rounds: int | None = None, log=None,
          grid: Grid | None = None, pins: str = "reserve") -> MazeResult:
    """Every net's tree (an I/O net's reaching a pin point), negotiated until no two nets
    conflict and every I/O net has an access point free (``pins`` says how):

    * 'reserve': each time an I/O net is routed, the pin point its tree reaches holds its via
      stack's blockers (pin_blockers, the orientation with the fewest in use) for the round
      after: the other nets pay for using them, and one in use, or two pins too close for both
      vias, is a conflict.  After PIN_ROUNDS, conflicts at held pins alone end the maze (z3
      settles them).
    * 'after': nothing is held while the wires negotiate; after each round :func:`pin_access`
      looks for an access point per I/O net among its tree's nodes, and a net without one makes
      the met1 and mcons in the way of its tree's pin points costlier (history), as a conflict
      does.

    The answer's pins are the access points of the last round; z3 chooses its own
    (z3assign.route)."""
    if pins not in PIN_MODES:
        raise ValueError(f"pins={pins!r}: one of {PIN_MODES}")
    if max_rounds is None:
        max_rounds = MAX_ROUNDS if pins == "reserve" else AFTER_ROUNDS
    G = grid or Grid(cell, fixed)
    n_el = len(G.el)
    hist = [0.0] * n_el
    trees: dict[str, set[int]] = {}
    users: list[set[str]] = [set() for _ in range(n_el)]
    held: dict[str, tuple] = {}                            # net -> (its pin node, blockers held)
    kept: list[set[str]] = [set() for _ in range(n_el)]    # nets whose held pin keeps this element clear
    near = [0] * n_el         # uses of each element and of the elements in conflict with it (G.conf)
    opens = {n: [G.open(n, e) for e in range(n_el)] for n in G.nets}
    pres = PRES_START
    base = [G.base(e) for e in range(n_el)]

    # a net's own tree and held pin are out of users and kept while it is routed: an element
    # costs more by every use of it or of an element in conflict with it (near), and by every
    # other net's held pin it keeps clear (pres and hist as they stand in this round)
    def cost(e):
        return (base[e] + hist[e]) * (1.0 + pres * (near[e] + len(kept[e])))

    # narrowest nets first: their terminals leave them the fewest ways
    span = {}
    for n in G.nets:
        xs = [b for f in fixed if f.net == n for b in (f.box.x0, f.box.x1)]
        span[n] = max(xs) - min(xs)
    order = sorted(G.nets, key=lambda n: (span[n], n))
    res = MazeResult(False, 0)
    for rnd in range(1, max_rounds + 1):
        res.rounds = rnd
        failed = []
        for n in order:
            for e in trees.pop(n, ()):
                users[e].discard(n)
                for c in G.conf[e]:
                    near[c] -= 1
            if n in held:
                for b in held.pop(n)[1]:
                    kept[b].discard(n)

            def pin_cost(v, tree, n=n):
                # a pin point costs more when some used met1 or mcon (the net's own included)
                # is in its via stack's way, or (held pins) another net's pin is too close
                taken = min(sum(1 for b in bl if b in tree or users[b] - {n}) for bl in G.pin_block[v])
                taken += sum(1 for m, (w, _) in held.items() if m != n and G.pins_clash(v, w))
                return (1.0 + hist[v]) * (1.0 + pres * taken) * PIN_BLOCK * (taken > 0)
            t, ok, pin = _route_net(G, n, cost, opens[n], pin_cost)
            if not ok:
                failed.append(n)
            trees[n] = t
            for e in t:
                users[e].add(n)
                for c in G.conf[e]:
                    near[c] += 1
            if pin is not None and pins == "reserve":
                bl = min(G.pin_block[pin], key=lambda bl: (sum(1 for b in bl if users[b]), len(bl)))
                held[n] = (pin, bl)
                for b in bl:
                    kept[b].add(n)
        conflicts = 0
        hot = []
        for e in range(n_el):
            if not users[e]:
                continue
            for c in G.conf[e]:
                if c >= e and users[c] and (len(users[e] | users[c]) > 1 or c != e and
                                            c in G.self_conf[e]):
                    conflicts += 1
                    hist[e] += HIST_STEP
                    hist[c] += HIST_STEP
                    hot.append((e, c, tuple(sorted(users[e] | users[c]))))
        wire_conflicts = conflicts
        if pins == "reserve":
            for n, (v, keep) in held.items():   # a used element in the way of a held pin's via
                for b in keep:
                    if users[b]:
                        conflicts += 1
                        hist[b] += HIST_STEP
                        hist[v] += HIST_STEP
                        hot.append((v, b, tuple(sorted(users[b] | {n}))))
                for m, (w, _) in held.items():  # two pins too close for both vias
                    if m > n and G.pins_clash(v, w):
                        conflicts += 1
                        hist[v] += HIST_STEP
                        hist[w] += HIST_STEP
                        hot.append((v, w, (n, m)))
            res.pins = {n: v for n, (v, _) in held.items()}
        else:
            got, blocked = pin_access(G, trees, users)
            for n in blocked:          # no access point free: its pin points' blockers cost more
                conflicts += 1
                for v in trees[n]:
                    if v not in G.pin_block:
                        continue
                    hist[v] += HIST_STEP
                    for bl in G.pin_block[v]:
                        for b in bl:
                            if users[b]:
                                hist[b] += HIST_STEP
                                hot.append((v, b, tuple(sorted(users[b] | {n}))))
            res.pins = got
        res.conflicts, res.failed, res.hot = conflicts, failed, hot
        if log:
            log(f"maze round {rnd} ({pins}): {conflicts} conflicts"
                f"{', unroutable: ' + ' '.join(failed) if failed else ''}")
        if failed:
            break
        if conflicts == 0 or (pins == "reserve" and wire_conflicts == 0 and rnd >= PIN_ROUNDS):
            res.ok = True
            break
        pres *= PRES_GROW
    res.trees = {n: sorted(t) for n, t in trees.items()}
    return res


def corridors(G: Grid, trees: dict[str, list[int]], hops: int) -> dict[str, set[tuple]]:
    """Per net, the keys (kind, key) of its tree's elements and of every element within
    ``hops`` links of its tree's nodes that the net may use: the domain z3 assigns it in."""
    out = {}
    for n, t in trees.items():
        nodes = {e for e in t if G.el[e].kind in ("lnode", "mnode")}
        keep = set(t)
        front = set(nodes)
        for _ in range(hops):
            nxt = set()
            for v in front:
                for l, w in G.links.get(v, ()):
                    if G.open(n, l) and G.open(n, w):
                        keep.add(l)
                        if w not in nodes:
                            nxt.add(w)
            nodes |= nxt
            keep |= nxt
            front = nxt
        # links between two kept nodes
        for v in nodes:
            for l, w in G.links.get(v, ()):
                if w in nodes and G.open(n, l):
                    keep.add(l)
        out[n] = {(G.el[e].kind, G.el[e].key) for e in keep}
        out[n] |= {("lcon", G.el[c].key) for (net, _), cs in G.lcons.items() if net == n for c in cs}
    return out


def congestion(G: Grid, res: MazeResult) -> list[tuple[str, int, int, int, int, tuple[str, ...]]]:
    """Where the nets of the last round still fight: per layer and track (a node's or mcon's grid
    y, an edge's from its first end) and run of sites, the number of conflicting element pairs
    and the nets in them, as (layer, y, x0, x1, pairs, nets) in nm, rows of one layer and track
    with the same nets over neighbouring sites merged."""
    cells: dict[tuple[str, int, int], list] = {}
    for e, c, nets in res.hot:
        for x in {e, c}:
            el = G.el[x]
            gx, gy = el.key[:2] if el.kind in ("lnode", "mnode", "via", "lcon") else el.key[0]
            k = (el.layer, gy, gx // T.SITE_W)
            cnt, ns = cells.get(k, [0, set()])
            cells[k] = [cnt + 1, ns | set(nets)]
    rows = []
    for (layer, y, site), (cnt, ns) in sorted(cells.items()):
        nets = tuple(sorted(ns))
        r = rows[-1] if rows else None
        if r and (r[0], r[1], r[3], r[5]) == (layer, y, site * T.SITE_W, nets):
            rows[-1] = (layer, y, r[2], (site + 1) * T.SITE_W, r[4] + cnt, nets)
        else:
            rows.append((layer, y, site * T.SITE_W, (site + 1) * T.SITE_W, cnt, nets))
    return rows


def congestion_table(rows) -> str:
    """:func:`congestion` as a Markdown table (um)."""
    out = ["| layer | track y | x from | x to | conflicts | nets |", "|---|---|---|---|---|---|"]
    for layer, y, x0, x1, cnt, nets in rows:
        out.append(f"| {layer} | {y / 1000:.3f} | {x0 / 1000:.2f} | {x1 / 1000:.2f} | {cnt} | {' '.join(nets)} |")
    return "\n".join(out)
