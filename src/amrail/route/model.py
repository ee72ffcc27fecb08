"""Routing resources of the row template, derived from a placement.

Gate contacts sit in the channel at y = 1.665 (li1 pin track 4), centred on
their gate column: licon 0.17 with the poly pad enclosing it by licon.8
across the gate and licon.8a along it (0.27 x 0.33), so the pad overhangs the
gate by (0.27 - L)/2 on each side.  How far apart the columns must stand for
that is :func:`gap_needs`; z3assign chooses the extra widths.

Routing resources (all in nm, every size from amrail.rules):

* li1 nodes on a grid X x Y: X = every strip-contact column, every gate
  centre and every li1 pin column (0.24 + k 0.48); Y = the pin/met1 tracks
  k = 1..7.  A node is a li.1 square; an edge between neighbouring nodes a
  li.1-wide bar.
* met1 nodes on the same grid (a landing that encloses an mcon by m1.4 and
  m1.5), met1 edges m1 wire = ct.1 + 2 m1.4 wide.
* an mcon per grid point joining li1 and met1 nodes.
* fixed shapes: strip-contact stubs, gate li1, the rails.

A net's terminals are its fixed shapes; I/O pins must be a li1 node on a
pin point (x on a li1 column, y on a track).
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

from .. import template as T
from ..cdl.reader import Netlist
from ..template import NDIFF_TOP
from ..place.model import (END, Geometry, Placement, channel_licon_y, placement_contact_nets,
                           row_strips, shared_contact_x, strip_kind)
from ..rules import GRID_NM, R, area_nm2, snap_up
from .plan import (GATE_LICON_Y, HOLE_LICON_SPACE, HOLE_ROW, JOIN_Y, JOINED, LC, OUTER_LI_HX, OUTER_ROW,
                   P_BOT, P_TOP_MAX, ROW_SUPPLY, SUPPLY_STUB_CLEAR)

PAD_HX = LC // 2 + R["licon.8"]                                  # pad half width across the gate
PAD_HY = LC // 2 + R["licon.8a"]                                 # pad half height along it
GATE_LI = (GATE_LICON_Y[0] - R["li.5"], GATE_LICON_Y[1] + R["li.5"])   # gate li1 y span
N_LI_TOP = GATE_LI[0] - R["li.3"]          # n strip li1 must stay below (1.33)
P_LI_BOT = GATE_LI[1] + R["li.3"]          # p strip li1 must stay above (2.00)
N_LICON_HI = N_LI_TOP - R["li.5"]
P_LICON_LO = P_LI_BOT + R["li.5"]
LI_W = R["li.1"]
M1_W = R["ct.1"] + 2 * R["m1.4"]                                 # 0.23
M1_LAND = (R["ct.1"] // 2 + R["m1.5"], R["ct.1"] // 2 + R["m1.4"])   # half sizes x, y of an mcon landing
# the least length of an li1 / met1 wire (beyond its width) that meets li.6 / m1.6 on its own
LI_MIN_LEN = snap_up(-(-area_nm2("li.6") // LI_W)) - LI_W
M1_MIN_LEN = snap_up(-(-area_nm2("m1.6") // M1_W)) - M1_W
Y_TRACKS = [T.met1_track(k) for k in range(1, T.N_MET1_TRACKS - 1)]  # 0.555 .. 2.775


def pad_over(l_nm: int) -> int:
    """How far a gate pad overhangs its gate column on each side."""
    return max(0, PAD_HX - l_nm // 2)


@dataclass(frozen=True)
class Col:
    """One gate column after packing."""
    x0: int
    l: int
    gate: str
    n_w: int | None          # finger width in the n row (None: no finger)
    p_w: int | None
    channel: str = "middle"  # where its gate contact sits (plan.CHANNELS)

    @property
    def cx(self) -> int:
        return self.x0 + self.l // 2


@dataclass
class Cell:
    """A placed cell with its gaps fixed: everything drawing and routing need."""
    name: str
    cols: list[Col]
    strips: dict                 # row -> list[Strip] (gap-indexed)
    width: int
    sites: int
    supplies: set[str]
    pins: dict[str, str]         # port -> direction (signal ports only)
    gaps: list[int]
    crossing_columns: bool = False   # the router grid gets a column in every gap a li1 crossing fits


def pad_y(channel: str) -> tuple[int, int] | None:
    """y extent of a gate's poly pad in ``channel`` (licon.8a beyond its licon); None for a
    joined column (no pad)."""
    if channel == JOINED:
        return None
    y0, y1 = channel_licon_y(channel)
    return y0 - (PAD_HY - LC // 2), y1 + (PAD_HY - LC // 2)


def poly_y(channel: str, n_w: int | None, p_w: int | None) -> tuple[int, int]:
    """y extent of a gate column's poly: its pad (a joined column: its bar's height) and its
    fingers with their end caps."""
    lo, hi = JOIN_Y if channel == JOINED else pad_y(channel)
    cap = R["poly.8"]
    if n_w:
        lo, hi = min(lo, NDIFF_TOP - n_w - cap), max(hi, NDIFF_TOP + cap)
    if p_w:
        lo, hi = min(lo, P_BOT - cap), max(hi, P_BOT + p_w + cap)
    return lo, hi


def _apart(a: tuple[int, int] | None, b: tuple[int, int]) -> int:
    if a is None:                 # no pad
        return 10 ** 9
    return max(a[0] - b[1], b[0] - a[1])


# a gap no packing reaches: a joined column beside a left neighbour whose contact is an outer pad
NO_JOIN = 10 ** 7


def _widths(col) -> tuple[int | None, int | None]:
    return (col.n.finger.w_nm if col.n.finger else None, col.p.finger.w_nm if col.p.finger else None)


NPC_HALF = LC // 2 + R["licon.15"]          # an outer or hole pad's own npc around its licon


def npc_y(channel: str) -> tuple[int, int] | None:
    """y extent of the npc a pad in ``channel`` draws around its licon (licon.15); None for the
    middle channel and a joined column (the row's npc band covers them)."""
    if channel in ("middle", JOINED):
        return None
    y0, y1 = channel_licon_y(channel)
    return y0 - R["licon.15"], y1 + R["licon.15"]


def npc_dx(dy: int) -> int:
    """Least x distance (on the grid) between two npc rectangles ``dy`` apart in y for npc.2,
    measured as the kit's deck measures it (euclidian: corner to corner)."""
    s = R["npc.2"]
    if dy <= 0:
        return s
    if dy >= s:
        return 0
    return snap_up(math.isqrt(s * s - dy * dy - 1) + 1)


def hole_need(ch: str, far_half: int, ws_other) -> int:
    """Least gap beside a pad in the other row's hole (``ch`` in plan.HOLE_ROW) for the
    neighbour's finger in that row (``ws_other``: its (n, p) widths), whose end strip reaches
    END (place.model) into the gap: its diffusion keeps licon.14 (n) / licon.9 (p) from the pad's licon
    and poly.4 from the pad and from the column's own poly (which crosses that row to the pad).
    ``far_half``: the pad column's gate edge to its centre on the gap's side.  0 for any other
    channel, or when the neighbour has no finger in that row."""
    if ch not in HOLE_ROW or ws_other[0 if HOLE_ROW[ch] == "n" else 1] is None:
        return 0
    return END + max(HOLE_LICON_SPACE[ch] + LC // 2 - far_half,
                           R["poly.4"] + PAD_HX - far_half, R["poly.4"])


def pair_need(ch_a: str, l_a: int, ws_a, ch_b: str, l_b: int, ws_b) -> int:
    """Least gate-edge-to-gate-edge gap between neighbouring columns a (left) and b for their
    gate pads: poly.2 between two pads of one channel (and li.3 between two outer pads' li1,
    each OUTER_LI_HX wide on either side of its centre), poly.2 from a pad to the other
    column's poly wherever that poly comes within poly.2 of the pad in y, npc.2 between the
    npc of two pads of different channels that come within npc.2 of each other in y (a pad's
    npc merges with one of its own channel's), and a pad in the other row's hole kept from the
    neighbour's diffusion in that row (:func:`hole_need`)."""
    if ch_b == JOINED:
        # b's gate is a's, joined by a poly bar at the middle licon's height: one poly shape
        return 0 if ch_a in ("middle", JOINED) else NO_JOIN
    oa = 0 if ch_a == JOINED else pad_over(l_a)
    ob = pad_over(l_b)
    half_a, half_b = l_a - l_a // 2, l_b // 2           # gate edge to centre, on the gap's side
    need = 0
    if ch_a == ch_b:
        need = oa + ob + R["poly.2"]
        if ch_a in OUTER_ROW:
            need = max(need, 2 * OUTER_LI_HX + R["li.3"] - half_a - half_b)
    if _apart(pad_y(ch_a), poly_y(ch_b, *ws_b)) < R["poly.2"]:
        need = max(need, oa + R["poly.2"])
    if _apart(pad_y(ch_b), poly_y(ch_a, *ws_a)) < R["poly.2"]:
        need = max(need, ob + R["poly.2"])
    na, nb = npc_y(ch_a), npc_y(ch_b)
    if ch_a != ch_b and na and nb and _apart(na, nb) < R["npc.2"]:
        need = max(need, 2 * NPC_HALF + npc_dx(_apart(na, nb)) - half_a - half_b)
    return max(need, hole_need(ch_a, half_a, ws_b), hole_need(ch_b, half_b, ws_a))


def supply_need(a, b, contacted: set[str]) -> int:
    """Least width of the shared strip between columns a and b when it is a contacted supply
    strip beside an outer pad: its contact (and the li1 it runs to the rail) keeps
    SUPPLY_STUB_CLEAR from the pad's centre (0 when no such strip)."""
    need = 0
    for ch, col, far in (("left", a, b), ("right", b, a)):
        if col.channel not in OUTER_ROW:
            continue
        row = OUTER_ROW[col.channel]
        sa, sb = a.slot(row), b.slot(row)
        if strip_kind(sa, sb) != "shared" or sa.right != ROW_SUPPLY[row] or sa.right not in contacted:
            continue
        la, lb = a.l_nm, b.l_nm
        g = 0
        while True:                       # the stub sits at the strip's centre, down to the grid
            x = shared_contact_x(la, la + g)
            d = x - la // 2 if ch == "left" else (la + g + lb // 2) - x
            if d >= SUPPLY_STUB_CLEAR:
                break
            g += GRID_NM
        need = max(need, g)
    return need


def gap_needs(pl: Placement, nl: Netlist, geo: Geometry) -> list[tuple[int, int]]:
    """Per interior gap i (between column i-1 and i): (base width from the
    diffusion, minimum width for the gate pads in their channels)."""
    cols = pl.columns
    contacted = placement_contact_nets(pl.columns, nl)
    return [(geo.gaps[i], _pair_gap_need(cols[i - 1], cols[i], contacted)) for i in range(1, len(cols))]


def gap_need_tables(pl: Placement, nl: Netlist, geo: Geometry,
                    allowed: list[tuple[str, ...]]) -> list[tuple[int, dict]]:
    """Per interior gap i: (base width, {(channel of column i-1, channel of column i): minimum
    width}) over the channels each column may take (``allowed``, place.model.allowed_channels)."""
    cols = pl.columns
    contacted = placement_contact_nets(pl.columns, nl)
    out = []
    for i in range(1, len(cols)):
        a, b = cols[i - 1], cols[i]
        out.append((geo.gaps[i], {(ca, cb): _pair_gap_need(dataclasses.replace(a, channel=ca),
                                                           dataclasses.replace(b, channel=cb), contacted)
                                  for ca in allowed[i - 1] for cb in allowed[i]}))
    return out


def _pair_gap_need(a, b, contacted: set[str]) -> int:
    return max(pair_need(a.channel, a.l_nm, _widths(a), b.channel, b.l_nm, _widths(b)),
               supply_need(a, b, contacted))


def pad_problems(cell: "Cell", needs: list[tuple[int, int]]) -> list[str]:
    """Interior gaps of a packed cell narrower than their gate pads need (:func:`gap_needs`)."""
    return [f"gap {i + 1}: gate pads in the {cell.cols[i].channel}/{cell.cols[i + 1].channel} "
            f"channels need {need} nm, the gates stand {cell.gaps[i + 1]} nm apart"
            for i, (_, need) in enumerate(needs) if cell.gaps[i + 1] < need]


CROSS_HALF = LI_W + R["li.3"]        # a li1 crossing's centre from a gate contact's centre
LI_EDGE = R["li.3"] // 2 + LI_W // 2  # nearest li1 centre line to a cell edge (half li.3 to the abutting cell)


def least_extra(needs: list[tuple[int, int]]) -> list[int]:
    """Per interior gap, the least extra width (on the grid) its gate pads need."""
    return [GRID_NM * max(0, -(-(need - base) // GRID_NM)) for base, need in needs]


def cross_width(l_a: int, l_b: int) -> int:
    """Width of the gap between gates of lengths l_a and l_b at which a li1
    wire can pass the channel between their contacts (li.3 to both gate li1)."""
    return 2 * CROSS_HALF - l_a // 2 - l_b // 2


def channel_joins(cell: "Cell") -> list[tuple[str, list[int]]]:
    """Signal nets contacted in both device rows: each must cross the channel's
    line of gate contacts somewhere.  Per net, the gaps from its leftmost to
    its rightmost contact in either row (the window a crossing is sought in)."""
    rows: dict[str, dict[str, list[int]]] = {}
    for r in ("n", "p"):
        for st in cell.strips[r]:
            for net, cx in zip(st.nets, st.contacts):
                if cx is not None and net not in cell.supplies:
                    rows.setdefault(net, {}).setdefault(r, []).append(st.gap)
    out = []
    for net in sorted(rows):
        g = rows[net]
        if "n" in g and "p" in g:
            allg = g["n"] + g["p"]
            out.append((net, list(range(min(allg), max(allg) + 1))))
    return out


def crossing_demands(cell: "Cell") -> tuple[list[list[int]], list[int], list[str]]:
    """The channel crossings as :func:`z3assign.pack` takes them: per net of
    :func:`channel_joins`, its candidate gaps (interior gap g as g-1, the
    right edge as C-1, the left edge as -1), and per gap the width a crossing
    needs (the left edge's last)."""
    cols, C = cell.cols, len(cell.cols)
    li_min = LI_EDGE
    need = [cross_width(cols[g - 1].l, cols[g].l) for g in range(1, C)]
    need.append(CROSS_HALF + li_min - cols[-1].l // 2)          # right edge gap
    need.append(CROSS_HALF + li_min - cols[0].l // 2)           # left edge gap (index -1)
    out, names = [], []
    for net, window in channel_joins(cell):
        out.append([g - 1 for g in window])
        names.append(net)
    return out, need, names


def build_cell(pl: Placement, nl: Netlist, geo: Geometry, extra: list[int], sites: int,
               left_extra: int = 0, crossing_columns: bool = False) -> Cell:
    """The geometry of ``pl`` with interior gap i widened by ``extra[i-1]``, the left edge gap
    by ``left_extra``, and the cell ``sites`` wide (the right edge gap takes the rest)."""
    cols = pl.columns
    C = len(cols)
    contacted = placement_contact_nets(cols, nl)
    gaps = list(geo.gaps)
    gaps[0] += left_extra
    for i in range(1, C):
        gaps[i] += extra[i - 1]
    xs, x = [], 0
    for g in range(C):
        x += gaps[g]
        xs.append(x)
        x += cols[g].l_nm
    width = sites * T.SITE_W
    if x + gaps[C] > width:
        raise ValueError("packing wider than the cell")
    gaps[C] = width - x
    strips = row_strips(cols, xs, width, contacted)
    cl = [Col(xs[i], c.l_nm, c.gate, c.n.finger.w_nm if c.n.finger else None,
              c.p.finger.w_nm if c.p.finger else None, c.channel) for i, c in enumerate(cols)]
    sup = nl.supplies()
    pins = {p: nl.directions.get(p, "inout") for p in nl.ports if p not in sup}
    return Cell(nl.name, cl, strips, width, sites, sup, pins, gaps, crossing_columns)


# ------------------------------------------------------------------ shapes

@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def gaps(self, o: "Box") -> tuple[int, int]:
        return (max(o.x0 - self.x1, self.x0 - o.x1), max(o.y0 - self.y1, self.y0 - o.y1))


def relation(a: Box, b: Box, space: int) -> str:
    """'touch' (overlap, or share an edge of positive length), 'near' (closer
    than ``space`` in both axes, without touching: a DRC error whoever owns
    them), or 'far'."""
    dx, dy = a.gaps(b)
    if (dx < 0 and dy <= 0) or (dx <= 0 and dy < 0):
        return "touch"
    if dx < space and dy < space:
        return "near"
    return "far"


def diff_rows(c: Col) -> dict:
    out = {}
    if c.n_w:
        out["n"] = (NDIFF_TOP - c.n_w, NDIFF_TOP)
    if c.p_w:
        if P_BOT + c.p_w > P_TOP_MAX:
            raise ValueError(f"pfet finger of {c.p_w} nm: the poly end cap would come closer than "
                             f"poly.2 / 2 to the VPWR edge (max {P_TOP_MAX - P_BOT} nm)")
        out["p"] = (P_BOT, P_BOT + c.p_w)
    return out


@dataclass(frozen=True)
class Fixed:
    """A fixed shape owned by a net: kind 'stub' | 'gate' | 'rail'."""
    net: str
    layer: str
    box: Box
    kind: str
    key: tuple


def strip_diff_y(cell: Cell, row: str, g: int, piece: int) -> tuple[int, int]:
    """y extent of the diffusion under a strip contact: the narrower of the
    fingers it touches."""
    cols = cell.cols
    st = cell.strips[row][g]
    cand = []
    if st.kind in ("shared", "end") or (st.kind == "break" and piece == 0):
        cand.append(cols[g - 1])
    if st.kind in ("shared", "start") or (st.kind == "break" and piece == 1):
        cand.append(cols[g])
    ys = [diff_rows(c)[row] for c in cand]
    return max(y[0] for y in ys), min(y[1] for y in ys)


def stub_licon_range(row: str, y0: int, y1: int) -> tuple[int, int]:
    """Where the licons of a strip contact go (licon.5c inside the diffusion,
    and far enough from the channel's gate li1)."""
    e = R["licon.5c"]
    if row == "n":
        return y0 + e, min(y1 - e, N_LICON_HI)
    return max(y0 + e, P_LICON_LO), y1 - e


# ------------------------------------------------------------------ strip contacts as routing choices
# A signal net's strip contact is not drawn up front: the router picks where along the strip
# its licon goes, as one of the contact elements below (z3assign.resources, kind 'lcon'), so
# that the li1 of a contact takes one track of its row and leaves the others to pass over it.

@dataclass(frozen=True)
class ContactSite:
    """One place for a strip contact's licon: at the height nearest the track ``y`` that the
    strip's licon range allows, its li1 enclosing it by li.5 across (``variant`` 'h', 0.33 x 0.17)
    or along the strip ('v', 0.17 x 0.33), and reaching the track's li1 node at (x, y)."""
    net: str
    term: tuple          # the contact's key (row, gap, piece), as its Fixed
    x: int
    y: int
    variant: str
    li: Box
    cut: Box


def contact_sites(net: str, term: tuple, x: int, lo: int, hi: int, width: int) -> list[ContactSite]:
    """Every ContactSite of a strip contact at ``x`` whose licons may go in [lo, hi] (the licon's
    bottom and top: stub_licon_range), inside a cell ``width`` wide (li1 keeps half li.3 from
    its edges).  A track farther than half a track pitch from every licon place has none."""
    h, e = LC // 2, R["li.5"]
    out = []
    if hi - lo < LC:
        return out
    half_pitch = T.MET1_PITCH // 2
    for y in Y_TRACKS:
        yc = min(max(y, lo + h), hi - h)
        if abs(yc - y) > half_pitch:
            continue
        cut = Box(x - h, yc - h, x + h, yc + h)
        node = (y - LI_W // 2, y + LI_W // 2)
        for variant, (hx, hy) in (("h", (h + e, h)), ("v", (LI_W // 2, h + e))):
            li = Box(x - hx, min(yc - hy, node[0]), x + hx, max(yc + hy, node[1]))
            if li.x0 < R["li.3"] // 2 or li.x1 > width - R["li.3"] // 2:
                continue
            out.append(ContactSite(net, term, x, y, variant, li, cut))
    return out


def supply_licon_range(row: str, lo: int, hi: int) -> tuple[int, int]:
    """The part of a supply strip contact's licon range [lo, hi] that its licons take: the li1
    runs from them to the row's rail, so they keep to the rail's side, stopping li.3 (and li.5
    of enclosure) short of the first track whose li1 they can leave free; the whole range when
    no such track leaves room for one licon."""
    h, e, s, lc = LI_W // 2, R["li.5"], R["li.3"], LC
    if row == "n":
        for y in Y_TRACKS:
            top = y - h - s - e
            if top - lo >= lc:
                return lo, min(hi, top)
        return lo, hi
    for y in reversed(Y_TRACKS):
        bot = y + h + s + e
        if hi - bot >= lc:
            return max(lo, bot), hi
    return lo, hi
