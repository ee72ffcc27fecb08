"""The placement model shared by the CP-SAT placer, the Euler-path baseline,
the checker and the drawing back-end.

A cell is one row of *gate columns* (x grows to the right).  Each column
holds at most one nfet finger (N row, below the channel) and at most one
pfet finger (P row, above); when it holds both they share one poly column,
so they have the same gate net and the same L.  Between column c-1 and
column c lies *gap* c (gap 0 is the left cell edge, gap C the right one).
In each row a gap is one of

  ``shared``  both neighbours present and their facing terminals are on the
              same net: one diffusion strip, contacted unless the net is an
              internal node that touches only these two terminals
              (strip_width(contacted, end=False, shared=True): 0.28 / 0.21 um);
              between fingers of different widths at least SHARED_MIXED
              = poly.7 + poly.4 (0.325 um): the wider finger's diffusion
              beyond the narrower one's stops poly.4 short of the neighbour's
              poly (route/draw.py _diff_pieces) and must still reach poly.7
              beyond its own gate;
  ``break``   both present, nets differ: two end strips and a difftap.3 gap
              (2 x 0.265 + 0.27 um);
  ``end``     only the left neighbour present (or the cell edge follows);
  ``start``   only the right neighbour present;
  ``none``    neither.

A row that has no finger in a column has no diffusion under it; the end
strips beside such a hole are padded so that the diffusion on either side of
it keeps difftap.3 (h(L) = (0.27 - L)/2 on each side).  Every gap takes the
larger of the two rows' needs; width = sum(gaps) + sum(L); the cell edges add
EDGE_DIFF from cells/chain.py.  These are the strip-width rules of the FET
PCell (pcell/fet.py strip_width) and the spacing of cells/chain.py.

Sharing is not a free choice: two facing terminals on the same net always
share (a break would only be wider), so a list of columns (who sits where,
flipped or not) fixes the whole geometry; :func:`geometry` derives it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import template as T
from ..cdl.reader import Device, Netlist
from ..template import EDGE_DIFF
from ..pcell.fet import strip_width
from ..rules import GRID_NM, R

# largest finger width each row of the template holds (nm)
from ..route.plan import ROW_W_MAX  # noqa: E402  (the rows the engine draws)
from ..route.plan import (CHANNELS, GATE_LICON_Y, HOLE_LICON_Y, HOLE_ROW, JOINED,  # noqa: E402
                          OUTER_LICON_Y, OUTER_ROW, OUTER_W_MAX, ROW_SUPPLY, SUPPLY_STUB_CLEAR)
END = strip_width(True, True, False)             # contacted end strip, 0.265
SHARED_C = strip_width(True, False, True)        # contacted shared strip, 0.28
SHARED_U = strip_width(False, False, True)       # uncontacted shared strip, 0.21
# a strip shared by fingers of different widths: the wider finger's part beyond the narrower
# one's diffusion stops poly.4 short of the neighbour's poly (there an end cap, not a gate) and
# keeps poly.7 of diffusion beyond its own gate, 0.325
SHARED_MIXED = R["poly.7"] + R["poly.4"]
BREAK_SPACE = R["difftap.3"]                     # 0.27
BREAK = 2 * END + BREAK_SPACE                    # 0.80
EDGE = EDGE_DIFF                                 # diffusion to cell edge, 0.14


def hole_pad(l_nm: int) -> int:
    """Extra strip width beside a hole of one gate column of length L in a row,
    so that the diffusions on both sides of it keep difftap.3."""
    v = max(0, BREAK_SPACE - l_nm)
    v = -(-v // 2)
    return -(-v // GRID_NM) * GRID_NM


class PlaceError(ValueError):
    """A netlist cannot be placed in the row template (message says why)."""


# ------------------------------------------------------------------ fingers

@dataclass(frozen=True)
class Finger:
    """One gate finger of a netlist device (after folding)."""
    device: str
    index: int           # 0 .. count-1 within the device
    count: int           # fingers of the device after folding
    kind: str            # 'n' | 'p'
    d: str
    g: str
    s: str
    w_nm: int
    l_nm: int
    model: str

    @property
    def key(self) -> tuple[str, int]:
        return (self.device, self.index)

    @property
    def label(self) -> str:
        return self.device if self.count == 1 else f"{self.device}.{self.index}"


def split_width(w_nm: int, k: int) -> list[int]:
    """k finger widths on the 5 nm grid summing to w_nm, as equal as possible
    (wider fingers first)."""
    units = w_nm // GRID_NM
    base, extra = divmod(units, k)
    return [(base + (1 if i < extra else 0)) * GRID_NM for i in range(k)]


def fold(dev: Device) -> list[Finger]:
    """Fingers of a device: nf x m as written, each split into the fewest
    equal fingers that fit the template's row (folding)."""
    limit = ROW_W_MAX[dev.kind]
    wf = round(dev.w_nm / dev.nf)
    k = max(1, math.ceil(wf / limit))
    widths = split_width(wf, k) * (dev.nf * dev.m)
    n = len(widths)
    return [Finger(dev.name, i, n, dev.kind, dev.d, dev.g, dev.s, w, dev.l_nm, dev.model)
            for i, w in enumerate(widths)]


def fingers(nl: Netlist) -> list[Finger]:
    out = []
    for d in nl.devices:
        out.extend(fold(d))
    return out


def contact_nets(nl: Netlist, fs: list[Finger]) -> set[str]:
    """Nets whose diffusion strips need a contact: every net but an internal
    node with exactly two source/drain terminals and no gate."""
    count: dict[str, int] = {}
    for f in fs:
        for n in (f.d, f.s):
            count[n] = count.get(n, 0) + 1
    gates = {f.g for f in fs}
    ports = set(nl.ports)
    sup = nl.supplies()
    return {n for n, c in count.items() if c != 2 or n in gates or n in ports or n in sup}


# ------------------------------------------------------------------ the placement

@dataclass(frozen=True)
class Slot:
    """One row's part of a gate column: a finger (or None: a hole) and its flip.
    Not flipped: source on the left, drain on the right; flipped: the reverse."""
    finger: Finger | None = None
    flipped: bool = False

    @property
    def left(self) -> str | None:
        if self.finger is None:
            return None
        return self.finger.d if self.flipped else self.finger.s

    @property
    def right(self) -> str | None:
        if self.finger is None:
            return None
        return self.finger.s if self.flipped else self.finger.d

    @property
    def gate(self) -> str | None:
        return None if self.finger is None else self.finger.g


EMPTY = Slot()


@dataclass(frozen=True)
class Column:
    """A gate column: its nfet and pfet slots and the channel of its gate contact
    (route/plan.py CHANNELS: 'bottom' under the n row, 'lower' in the n row's hole over a
    pfet alone, 'middle' between the rows, 'upper' in the p row's hole over an nfet alone,
    'top' over the p row; see :func:`channel_problems` for which column may take which)."""
    n: Slot = EMPTY
    p: Slot = EMPTY
    channel: str = "middle"

    def slot(self, row: str) -> Slot:
        return self.n if row == "n" else self.p

    @property
    def gate(self) -> str:
        return (self.n.finger or self.p.finger).g

    @property
    def l_nm(self) -> int:
        return (self.n.finger or self.p.finger).l_nm


@dataclass(frozen=True)
class SolveInfo:
    method: str                  # 'cpsat' | 'euler'
    status: str                  # OPTIMAL | FEASIBLE | GREEDY ...
    bound_sites: float | None    # proven lower bound on sites (CP-SAT), None for greedy
    time_s: float                # wall time of the whole placement
    tie_status: str = ""         # status of the tie-break (track density) phase
    workers: int = 0
    detail: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Strip:
    """One row's diffusion in one gap.  ``kind`` as in the module doc.
    ``nets`` are the nets of the diffusion pieces in the gap, left to right
    (one for shared/end/start, two for break).  ``spans`` are the diffusion
    x extents (nm) inside the gap, one per net; ``contacts`` the licon column
    centre x of each piece, or None when the piece needs no contact."""
    gap: int
    kind: str
    nets: tuple[str, ...]
    spans: tuple[tuple[int, int], ...]
    contacts: tuple[int | None, ...]


@dataclass(frozen=True)
class Geometry:
    gaps: tuple[int, ...]                   # gap widths, nm (C + 1 of them)
    col_x: tuple[int, ...]                  # left x of each gate column, nm
    col_l: tuple[int, ...]
    strips: dict                            # row -> tuple[Strip] (C + 1 each)
    width_nm: int                           # diffusion-limited width incl. edges
    sites: int
    density: int                            # routing estimate (tracks)
    span: int                               # sum of net spans (positions)


@dataclass(frozen=True)
class Placement:
    cell: str
    columns: tuple[Column, ...]
    info: SolveInfo | None = None

    def row(self, kind: str) -> list[Slot]:
        return [c.slot(kind) for c in self.columns]

    def describe(self) -> str:
        def cell(s: Slot):
            if s.finger is None:
                return "-"
            return f"{s.left}|{s.finger.label}({s.gate}){'~' if s.flipped else ''}|{s.right}"
        lines = []
        for k in ("p", "n"):
            lines.append(f"{k}: " + "  ".join(cell(c.slot(k)) for c in self.columns))
        return "\n".join(lines)


def strip_kind(a: Slot, b: Slot) -> str:
    if a.finger and b.finger:
        return "shared" if a.right == b.left else "break"
    if a.finger:
        return "end"
    if b.finger:
        return "start"
    return "none"


def row_need(a: Slot, b: Slot, l_a: int | None, l_b: int | None, contacted: set[str]) -> int:
    """Width one row needs in the gap between slot a (column of length l_a,
    None = cell edge) and slot b."""
    k = strip_kind(a, b)
    if k == "shared":
        w = SHARED_C if a.right in contacted else SHARED_U
        return w if a.finger.w_nm == b.finger.w_nm else max(w, SHARED_MIXED)
    if k == "break":
        return BREAK
    if k == "end":
        return END + (EDGE if l_b is None else hole_pad(l_b))
    if k == "start":
        return END + (EDGE if l_a is None else hole_pad(l_a))
    return 0


def density_of(columns, supplies: set[str]) -> tuple[int, int]:
    """Track-density estimate: positions 2c (gap c) and 2c+1 (column c); a
    net occupies a track across every boundary between its leftmost and its
    rightmost terminal; density = the most nets across one boundary.  Supply
    nets run on the rails and do not count.  Also returns the total span."""
    lo: dict[str, int] = {}
    hi: dict[str, int] = {}

    def put(n, pos):
        if n is None or n in supplies:
            return
        lo[n] = min(lo.get(n, pos), pos)
        hi[n] = max(hi.get(n, pos), pos)
    for c, col in enumerate(columns):
        for s in (col.n, col.p):
            if s.finger is None:
                continue
            put(s.left, 2 * c)
            put(s.gate, 2 * c + 1)
            put(s.right, 2 * c + 2)
    npos = 2 * len(columns) + 1
    dens = 0
    for t in range(npos - 1):
        dens = max(dens, sum(1 for n in lo if lo[n] <= t < hi[n]))
    return dens, sum(hi[n] - lo[n] for n in lo)


def shared_contact_x(x0: int, x1: int) -> int:
    """The contact column of a shared strip from x0 to x1: its centre, down to the grid."""
    cx = (x0 + x1) // 2
    return cx - cx % GRID_NM


def row_strips(cols, xs, width: int, contacted: set[str]) -> dict[str, list[Strip]]:
    """Each row's diffusion strips, gap by gap, for gate columns at ``xs``
    (left edges) in a cell ``width`` wide (used by the placer and the router)."""
    hc = R["licon.11"] + R["licon.1"] // 2          # end contact centre from the gate edge
    C = len(cols)
    strips = {}
    for r in ("n", "p"):
        out = []
        for g in range(C + 1):
            a = cols[g - 1].slot(r) if g > 0 else EMPTY
            b = cols[g].slot(r) if g < C else EMPTY
            x0 = xs[g - 1] + cols[g - 1].l_nm if g > 0 else 0   # gap left edge = gate right edge
            x1 = xs[g] if g < C else width
            k = strip_kind(a, b)
            if k == "shared":
                cx = shared_contact_x(x0, x1)
                out.append(Strip(g, k, (a.right,), ((x0, x1),),
                                 (cx if a.right in contacted else None,)))
            elif k == "break":
                out.append(Strip(g, k, (a.right, b.left), ((x0, x0 + END), (x1 - END, x1)),
                                 (x0 + hc, x1 - hc)))
            elif k == "end":
                out.append(Strip(g, k, (a.right,), ((x0, x0 + END),), (x0 + hc,)))
            elif k == "start":
                out.append(Strip(g, k, (b.left,), ((x1 - END, x1),), (x1 - hc,)))
            else:
                out.append(Strip(g, k, (), (), ()))
        strips[r] = out
    return strips


def placement_contact_nets(columns, nl: Netlist) -> set[str]:
    """:func:`contact_nets` of the fingers placed in ``columns``."""
    return contact_nets(nl, [s.finger for c in columns for s in (c.n, c.p) if s.finger])


def geometry(pl: Placement, nl: Netlist) -> Geometry:
    contacted = placement_contact_nets(pl.columns, nl)
    cols = pl.columns
    C = len(cols)
    ls = [c.l_nm for c in cols]
    gaps = []
    for g in range(C + 1):
        need = 0
        for r in ("n", "p"):
            a = cols[g - 1].slot(r) if g > 0 else EMPTY
            b = cols[g].slot(r) if g < C else EMPTY
            need = max(need, row_need(a, b, ls[g - 1] if g > 0 else None,
                                      ls[g] if g < C else None, contacted))
        gaps.append(need)
    xs, x = [], 0
    for g in range(C):
        x += gaps[g]
        xs.append(x)
        x += ls[g]
    width = x + gaps[C]
    strips = {r: tuple(v) for r, v in row_strips(cols, xs, width, contacted).items()}
    dens, span = density_of(cols, nl.supplies())
    return Geometry(tuple(gaps), tuple(xs), tuple(ls), strips, width,
                    -(-width // T.SITE_W), dens, span)


# ------------------------------------------------------------------ gate-contact channels

def channel_problems(cols, contacted: set[str]) -> list[str]:
    """What keeps each column's gate contact out of its channel (empty: all fit); see
    :func:`column_channel_problems`."""
    return [p for c in range(len(cols)) for p in column_channel_problems(cols, c, contacted)]


def allowed_channels(cols, contacted: set[str]) -> list[tuple[str, ...]]:
    """Per column, the channels its gate contact may take (CHANNELS order)."""
    out = []
    for c, col in enumerate(cols):
        trial = list(cols)
        ok = []
        for ch in CHANNELS + (JOINED,):
            trial[c] = Column(col.n, col.p, ch)
            if not column_channel_problems(trial, c, contacted):
                ok.append(ch)
        out.append(tuple(ok))
    return out


def column_channel_problems(cols, c: int, contacted: set[str]) -> list[str]:
    """What keeps column ``c``'s gate contact out of its channel (empty: it fits).

    A 'bottom' pad serves a column with an nfet, a 'top' pad one with a pfet: the pad sits
    beyond that finger, on the gate's own poly, whether the column holds the other row's finger
    too (a paired column's poly crosses the other row as that finger's gate) or not.  A column
    without a finger in the pad's row is refused: its poly would cross that row through a hole
    whose padding (hole_pad) keeps the neighbours' diffusion there difftap.3 apart, closer than
    poly.4 to the poly (a pad in the hole itself, 'lower' or 'upper', widens its gaps for that:
    route.model.hole_need).
    The finger beside an outer pad keeps
    its diffusion licon.14 (n) / licon.9 (p) from the pad's licon: W <= OUTER_W_MAX; so does
    a wider neighbour sharing a strip with it, whose extra diffusion stops poly.4 short of
    this column's gate.  A contacted supply strip beside the pad runs li1 to its rail past
    the pad: its contact must stand SUPPLY_STUB_CLEAR from the pad's centre, which an end or
    break strip (contact at licon.11 + licon.1 / 2 from the gate) cannot unless the gate is
    long; a shared strip can, by width (route.model.gap_needs)."""
    bad = []
    hc = R["licon.11"] + R["licon.1"] // 2
    col = cols[c]
    ch = col.channel
    if ch == JOINED:
        if c == 0 or cols[c - 1].gate != col.gate:
            return [f"column {c}: joined by poly to a left neighbour of another gate net"]
        if cols[c - 1].channel not in ("middle", JOINED):
            return [f"column {c}: joined by poly to a neighbour whose contact is in the "
                    f"{cols[c - 1].channel} channel"]
        return []
    if ch not in CHANNELS:
        return [f"column {c}: unknown channel {ch!r} (one of {', '.join(CHANNELS + (JOINED,))})"]
    if ch == "middle":
        return []
    if ch in HOLE_ROW:
        # the pad sits in the hole of the row the column has no finger in, its poly coming
        # from the column's finger in the other row; the gaps keep the neighbours' diffusion
        # in that row clear of it (route.model.pair_need)
        hole = HOLE_ROW[ch]
        other = "p" if hole == "n" else "n"
        if col.slot(hole).finger is not None or col.slot(other).finger is None:
            return [f"column {c}: the {ch} channel takes a column with {'an' if other == 'n' else 'a'} "
                    f"{other}fet and no {hole}fet"]
        return []
    row = OUTER_ROW[ch]
    f = col.slot(row).finger
    if f is None:
        return [f"column {c}: the {ch} channel takes a column with {'an' if row == 'n' else 'a'} {row}fet"]
    lim = OUTER_W_MAX[ch]
    space = R["licon.14"] if row == "n" else R["licon.9"]
    if f.w_nm > lim:
        bad.append(f"column {c}: {f.label} W={f.w_nm} nm is wider than the {ch} channel's "
                   f"pad allows ({lim} nm)")
    # a wider neighbour's diffusion reaches poly.4 from this gate: within the licon rule?
    reach = f.l_nm // 2 - R["licon.1"] // 2 + R["poly.4"]
    for j in (c - 1, c + 1):
        if not 0 <= j < len(cols):
            continue
        nb = cols[j].slot(row)
        a, b = (nb, col.slot(row)) if j < c else (col.slot(row), nb)
        if strip_kind(a, b) != "shared" or nb.finger.w_nm <= max(f.w_nm, lim):
            continue
        if reach < space:
            bad.append(f"column {c}: neighbour {nb.finger.label} W={nb.finger.w_nm} nm shares a "
                       f"strip with the {ch} pad's column, wider than the pad allows ({lim} nm)")
    # contacted supply strips on either side whose contact sits at a fixed place
    sup = ROW_SUPPLY[row]
    s = col.slot(row)
    for side, net, j in (("left", s.left, c - 1), ("right", s.right, c + 1)):
        if net != sup or net not in contacted:
            continue
        nb = cols[j].slot(row) if 0 <= j < len(cols) else EMPTY
        a, b = (nb, s) if side == "left" else (s, nb)
        if strip_kind(a, b) == "shared":
            continue
        if f.l_nm // 2 + hc < SUPPLY_STUB_CLEAR:
            bad.append(f"column {c}: the {sup} strip on its {side} runs li1 to the rail within "
                       f"li.3 of the {ch} pad (contact {f.l_nm // 2 + hc} nm from the pad's "
                       f"centre, {SUPPLY_STUB_CLEAR} nm needed)")
    return bad


def channel_licon_y(channel: str) -> tuple[int, int]:
    """y extent of a gate licon in ``channel``."""
    if channel in ("middle", JOINED):
        return GATE_LICON_Y
    return HOLE_LICON_Y[channel] if channel in HOLE_LICON_Y else OUTER_LICON_Y[channel]
