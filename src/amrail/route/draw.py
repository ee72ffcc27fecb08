"""Drawing of a packed and routed cell: the frame (row.draw_frame), device
rows, gate columns with their channel contacts, strip contacts
(pcell.contact.draw_stack), then the routed li1/mcon/met1 shapes and pins.

:func:`draw_base` draws everything fixed and returns the fixed shapes that
the router must respect; :func:`draw_routes` adds the router's answer."""
from __future__ import annotations

from .. import template as T
from ..template import NDIFF_TOP
from ..geom import Drawing, Rect
from ..pcell.contact import draw_stack
from ..rules import GRID_NM, R
from ..row import draw_frame
from ..place.model import channel_licon_y
from .model import (GATE_LI, GATE_LICON_Y, LC, NPC_HALF, PAD_HX, Box, Cell, Fixed, diff_rows, npc_y,
                    pad_y, poly_y, strip_diff_y, stub_licon_range, supply_licon_range)
from .plan import (CHANNELS, HOLE_ROW, JOIN_Y, JOINED, OUTER_LI_HX, OUTER_LI_Y, OUTER_ROW, ROW_SUPPLY,
                   STUB_LI_LIMIT, SUPPLY_STUB_CLEAR)


def gate_contact_channels(d: Drawing) -> dict[str, int]:
    """Gate contacts (licons on poly) of a drawing by channel: the channel whose licon height
    (place.model.channel_licon_y) is nearest the licon's centre."""
    polys = [r for layer, r in d.shapes if layer == "poly"]
    out = dict.fromkeys(CHANNELS, 0)
    centre = {ch: sum(channel_licon_y(ch)) // 2 for ch in CHANNELS}
    for layer, r in d.shapes:
        if layer != "licon1" or not any(p.x0 <= r.x0 and r.x1 <= p.x1 and p.y0 <= r.y0 and r.y1 <= p.y1
                                         for p in polys):
            continue
        cy = (r.y0 + r.y1) // 2
        out[min(CHANNELS, key=lambda ch: abs(cy - centre[ch]))] += 1
    return out


def _box(r: Rect) -> Box:
    return Box(r.x0, r.y0, r.x1, r.y1)


def draw_base(cell: Cell) -> tuple[Drawing, list[Fixed]]:
    d = Drawing(cell.name)
    draw_frame(d, cell.sites)
    W = cell.width
    fixed: list[Fixed] = []
    hm, hl = T.MET1_RAIL_W // 2, T.LI1_RAIL_W // 2
    for net, y in (("VGND", 0), ("VPWR", T.ROW_H)):
        fixed.append(Fixed(net, "met1", Box(0, y - hm, W, y + hm), "rail", (net, "m1")))
        fixed.append(Fixed(net, "li1", Box(0, y - hl, W, y + hl), "rail", (net, "li")))
        c = R["ct.1"] // 2
        for k in range(cell.sites):
            x = T.RAIL_MCON_X0 + k * T.RAIL_MCON_PITCH
            fixed.append(Fixed(net, "mcon", Box(x - c, y - c, x + c, y + c), "rail", (net, "ct", k)))
    # diffusion: one rect per finger, over the strips on both sides
    cap = R["poly.8"]
    outer_li: list[tuple[int, Box]] = []          # (column, li1) of every outer gate pad
    outer_npc: dict[str, list[Rect]] = {}
    for i, c in enumerate(cell.cols):
        rows = diff_rows(c)
        for r, (y0, y1) in rows.items():
            for x0, x1, b0, b1 in _diff_pieces(cell, i, r, y0, y1):
                d.add("diff", Rect(x0, b0, x1, b1))
        lo, hi = poly_y(c.channel, c.n_w, c.p_w)
        d.add("poly", Rect(c.x0, lo, c.x0 + c.l, hi))
        if c.channel == JOINED:
            # no contact: a poly bar across the gap joins this gate to its left neighbour's
            left = cell.cols[i - 1]
            if left.gate != c.gate:
                raise ValueError(f"column {i} joined by poly to column {i - 1} of another gate net")
            d.add("poly", Rect(left.x0 + left.l, JOIN_Y[0], c.x0, JOIN_Y[1]))
            continue
        py0, py1 = pad_y(c.channel)
        ly0, ly1 = channel_licon_y(c.channel)
        d.add("poly", Rect(c.cx - PAD_HX, py0, c.cx + PAD_HX, py1))
        d.add("licon1", Rect(c.cx - LC // 2, ly0, c.cx + LC // 2, ly1))
        if c.channel == "middle":
            gl = d.add("li1", Rect(c.cx - R["li.1"] // 2, GATE_LI[0], c.cx + R["li.1"] // 2, GATE_LI[1]))
        elif c.channel in HOLE_ROW:
            # a pad in the other row's hole: li1 as a middle pad's (li.5 along the gate)
            gl = d.add("li1", Rect(c.cx - R["li.1"] // 2, ly0 - R["li.5"], c.cx + R["li.1"] // 2,
                                   ly1 + R["li.5"]))
        else:
            y0, y1 = OUTER_LI_Y[c.channel]
            gl = d.add("li1", Rect(c.cx - OUTER_LI_HX, y0, c.cx + OUTER_LI_HX, y1))
            outer_li.append((i, _box(gl)))
        if c.channel != "middle":
            # an outer or hole pad's own npc (licon.15; model.npc_y, as packing reads it), merged
            # below with its channel's neighbours
            n0, n1 = npc_y(c.channel)
            outer_npc.setdefault(c.channel, []).append(Rect(c.cx - NPC_HALF, n0, c.cx + NPC_HALF, n1))
        fixed.append(Fixed(c.gate, "li1", _box(gl), "gate", ("gate", i)))
    # strip contacts.  A signal net's contact the router will join is a terminal only: the
    # router picks its licon's place (model.contact_sites).  A supply contact is drawn here, its
    # licons on its rail's side (model.supply_licon_range), its li1 run to the rail; beside an
    # outer pad a contact's li1 stops li.3 short of the pad's li1 (a supply contact, whose li1
    # runs to its rail, cannot: the placement refuses it)
    routed = _routed_signal_nets(cell)
    for r in ("n", "p"):
        for st in cell.strips[r]:
            for piece, (net, cx) in enumerate(zip(st.nets, st.contacts)):
                if cx is None:
                    continue
                y0, y1 = strip_diff_y(cell, r, st.gap, piece)
                lo, hi = stub_licon_range(r, y0, y1)
                if net in routed:
                    fixed.append(Fixed(net, "diff", Box(cx - LC // 2, lo, cx + LC // 2, hi), "contact",
                                       (r, st.gap, piece)))
                    continue
                near = [i for i, b in outer_li if OUTER_ROW[cell.cols[i].channel] == r
                        and abs(cx - (b.x0 + b.x1) // 2) < SUPPLY_STUB_CLEAR]
                if near and net == ROW_SUPPLY[r]:
                    raise ValueError(f"the {net} contact at x={cx} runs li1 to its rail within li.3 "
                                     f"of the gate pad of column {near[0]}")
                if net == ROW_SUPPLY[r]:
                    lo, hi = supply_licon_range(r, lo, hi)
                if near and r == "n":
                    lo = max(lo, STUB_LI_LIMIT["bottom"] + R["li.5"])
                elif near:
                    hi = min(hi, STUB_LI_LIMIT["top"] - R["li.5"])
                # li1 grows for li.6 towards its rail, or (beside a pad) towards the channel
                grow = ("lo" if r == "n" else "hi") if not near else ("hi" if r == "n" else "lo")
                s = draw_stack(d, "diff", cx, lo, hi, 1, grow=grow)
                li = s.rects["li1"]
                h = R["li.1"] // 2
                fits = STUB_LI_LIMIT["bottom"] <= li.y0 if r == "n" else li.y1 <= STUB_LI_LIMIT["top"]
                if near and not fits:
                    raise ValueError(f"the {net} contact at x={cx} does not fit beside the gate pad of "
                                     f"column {near[0]} (li1 {li.y0}..{li.y1})")
                if net == ROW_SUPPLY["n"] and r == "n":
                    li = d.add("li1", Rect(cx - h, -T.LI1_RAIL_W // 2, cx + h, li.y1))
                elif net == ROW_SUPPLY["p"] and r == "p":
                    li = d.add("li1", Rect(cx - h, li.y0, cx + h, T.ROW_H + T.LI1_RAIL_W // 2))
                elif net in cell.supplies:
                    raise ValueError(f"{net} on the {r} row needs routing to the far rail")
                fixed.append(Fixed(net, "li1", _box(li), "stub", (r, st.gap, piece)))
    # npc: the band over the middle channel, as cells/chain.py (abuts hs); around each outer
    # licon its own npc (licon.15), merged with its neighbour's where they are closer than npc.2
    d.add("npc", Rect(0, NDIFF_TOP + R["licon.4"], W, GATE_LICON_Y[1] + R["licon.15"]))
    for rects in outer_npc.values():
        merged = [rects[0]]
        for rc in rects[1:]:
            if rc.x0 - merged[-1].x1 < R["npc.2"]:
                merged[-1] = merged[-1].union_bbox(rc)
            else:
                merged.append(rc)
        for rc in merged:
            if rc.x0 < R["npc.2"] or rc.x1 > W - R["npc.2"]:
                raise ValueError(f"npc of an outer gate pad within npc.2 of the cell edge ({rc})")
            d.add("npc", rc)
    return d, fixed


def _routed_signal_nets(cell: Cell) -> set[str]:
    """Signal nets the router joins (z3assign.routed_nets): contacted or gated twice or more,
    or an I/O pin."""
    cnt: dict[str, int] = {}
    for r in ("n", "p"):
        for st in cell.strips[r]:
            for net, cx in zip(st.nets, st.contacts):
                if cx is not None:
                    cnt[net] = cnt.get(net, 0) + 1
    for c in cell.cols:
        if c.channel != JOINED:               # a joined gate has no contact of its own
            cnt[c.gate] = cnt.get(c.gate, 0) + 1
    return {n for n in set(cnt) | set(cell.pins)
            if n not in cell.supplies and (cnt.get(n, 0) > 1 or n in cell.pins)}


def _diff_pieces(cell: Cell, i: int, r: str, y0: int, y1: int) -> list[tuple[int, int, int, int]]:
    """The diffusion of column i's finger in row r as (x0, x1, y0, y1) rects: over the strips on
    both sides, except where it is wider than a neighbour it shares a strip with.  There the
    neighbour's poly is not a gate (its end cap), so the wider part stops poly.4 short of it,
    and it must still reach poly.7 beyond its own gate (the placement sizes such a strip
    poly.7 + poly.4 wide, place/model.py SHARED_MIXED); a narrower strip is refused here."""
    left, right = cell.strips[r][i], cell.strips[r][i + 1]
    x0, x1 = left.spans[-1][0], right.spans[0][1]
    c = cell.cols[i]
    cuts = {}                         # side -> (x limit, neighbour y span)
    for side, st, j in (("l", left, i - 1), ("r", right, i + 1)):
        if st.kind == "shared":
            nb = cell.cols[j]
            ny = diff_rows(nb)[r]
            lim = nb.x0 + nb.l + R["poly.4"] if side == "l" else nb.x0 - R["poly.4"]
            cuts[side] = (lim, ny)
            if not (ny[0] <= y0 and y1 <= ny[1]):      # this finger reaches past the neighbour's
                ext = c.x0 - lim if side == "l" else lim - (c.x0 + c.l)
                if ext < R["poly.7"]:
                    raise ValueError(f"column {i} ({r} row): diffusion beside the narrower "
                                     f"neighbour {j} reaches {ext} nm beyond the gate, poly.7 "
                                     f"needs {R['poly.7']} nm")
    ys = sorted({y0, y1} | {v for _, ny in cuts.values() for v in ny if y0 < v < y1})
    out = []
    for b0, b1 in zip(ys, ys[1:]):
        a, b = x0, x1
        for side, (lim, (n0, n1)) in cuts.items():
            if b0 >= n0 and b1 <= n1:
                continue              # the neighbour's diffusion covers this band
            if side == "l":
                a = lim
            else:
                b = lim
        out.append((a, b, b0, b1))
    return out


def draw_routes(d: Drawing, shapes: list[tuple[str, str, Box]], pins: dict[str, Box],
                fixed: list[Fixed] = ()) -> None:
    """``shapes``: (net, layer, box) chosen by the router; ``pins``: net -> the li1 node of its
    access point (the router kept the block router's via stack clear there); ``fixed``: the
    fixed shapes of draw_base.  A signal pin is a bar: the li1 of its net that touches its access
    point (pin_bar), drawn on li1.pin and written as the LEF port; its label sits on the access
    point."""
    for net, layer, b in shapes:
        d.add(layer, Rect(b.x0, b.y0, b.x1, b.y1))
    for net in sorted(pins):
        li = [b for n, layer, b in shapes if n == net and layer == "li1"]
        li += [f.box for f in fixed if f.net == net and f.layer == "li1"]
        b = pins[net]
        rects = pin_bar(li, b)
        for r in rects:
            d.add("li1.pin", r)
        x, y = (b.x0 + b.x1) // 2, (b.y0 + b.y1) // 2
        d.label("li1.label", net, x - x % GRID_NM, y - y % GRID_NM)
        d.pins[net] = [("li1", r) for r in rects]


def pin_bar(li: list[Box], at: Box) -> list[Rect]:
    """The li1 of one net (boxes ``li``) merged, the polygons of it that touch the access point
    ``at``, cut into non-overlapping rectangles (sorted), as the LEF writer cuts its ports."""
    from ..writer.lef import region, region_rects
    return region_rects(region(list(li) + [at]).interacting(region([at])))
