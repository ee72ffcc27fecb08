"""Contact and via stacks: diff/tap/poly -> li1 (depth 1) -> met1 (depth 2)
-> met2 (depth 3).  A stack is drawn as a column of cuts along one axis;
every size comes from amrail.rules."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Drawing, Rect
from ..rules import R, area_nm2, snap_up

MAX_DEPTH = 3
LAYERS_BY_DEPTH = {1: "li1", 2: "met1", 3: "met2"}


def cut_positions(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of ``size`` as fit in [lo, hi] at
    ``space``, centred (on the grid).  At least one cut; the caller makes
    sure one fits."""
    span = hi - lo
    if span < size:
        raise ValueError(f"no room for a {size} nm cut in {span} nm")
    n = (span - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + (span - used) // 2
    start -= start % 5
    return [start + i * (size + space) for i in range(n)]


@dataclass
class Stack:
    """What a stack drew, per layer, along the column axis (for spacing)."""
    rects: dict[str, Rect]


def _orient(vertical: bool, c: int, a: int, b: int, half: int) -> Rect:
    """A rect centred on ``c`` across the column, from a to b along it."""
    if vertical:
        return Rect(c - half, a, c + half, b)
    return Rect(a, c - half, b, c + half)


def _grow_for_area(a: int, b: int, width: int, min_area: int, grow: str) -> tuple[int, int]:
    need = snap_up(-(-min_area // width))
    if b - a >= need:
        return a, b
    extra = need - (b - a)
    if grow == "lo":
        return a - extra, b
    if grow == "hi":
        return a, b + extra
    lo = snap_up(extra // 2)
    return a - lo, b + (extra - lo)


def draw_stack(d: Drawing, bottom: str, c: int, lo: int, hi: int, depth: int,
               vertical: bool = True, grow: str = "both") -> Stack:
    """Contacts from ``bottom`` (diff, tap or poly) up to ``depth``.

    ``c`` is the column centre across; licons go in [lo, hi] along the
    column (the caller has already taken the bottom layer's enclosure off).
    ``grow`` says where metal may grow to meet a minimum-area rule
    ('lo', 'hi' or 'both' along the column).
    """
    if bottom not in ("diff", "tap", "poly"):
        raise ValueError(f"stack bottom must be diff, tap or poly, not {bottom!r}")
    if not 1 <= depth <= MAX_DEPTH:
        raise ValueError(f"stack depth must be 1..{MAX_DEPTH}, got {depth}")
    out: dict[str, Rect] = {}
    lc, ls = R["licon.1"], R["licon.2"]
    pos = cut_positions(lo, hi, lc, ls)
    h = lc // 2
    for p in pos:
        d.add("licon1", _orient(vertical, c, p, p + lc, h))
    # li1 covers the licons, extending li.5 along the column
    a, b = pos[0] - R["li.5"], pos[-1] + lc + R["li.5"]
    hw = R["li.1"] // 2
    a, b = _grow_for_area(a, b, R["li.1"], area_nm2("li.6"), grow)
    out["li1"] = d.add("li1", _orient(vertical, c, a, b, hw))
    out["licon1"] = _orient(vertical, c, pos[0], pos[-1] + lc, h)
    if depth >= 2:
        mc, ms = R["ct.1"], R["ct.2"]
        mpos = cut_positions(a, b, mc, ms)          # ct.4: li1 encloses mcon by 0
        for p in mpos:
            d.add("mcon", _orient(vertical, c, p, p + mc, mc // 2))
        m1w = mc + 2 * R["m1.4"]
        enc_along = R["m1.5"]
        if depth >= 3:
            m1w = max(m1w, R["via.1a"] + 2 * R["via.4a"])
        a1, b1 = mpos[0] - enc_along, mpos[-1] + mc + enc_along
        if depth >= 3:
            vpos = cut_positions(a1 + R["via.5a"], b1 - R["via.5a"], R["via.1a"], R["via.2"]) \
                if b1 - a1 >= R["via.1a"] + 2 * R["via.5a"] else None
            if vpos is None:                      # lengthen met1 to hold one via
                need = R["via.1a"] + 2 * R["via.5a"]
                extra = need - (b1 - a1)
                a1 -= snap_up(extra // 2)
                b1 = a1 + need
                vpos = [a1 + R["via.5a"]]
        a1, b1 = _grow_for_area(a1, b1, m1w, area_nm2("m1.6"), grow)
        out["met1"] = d.add("met1", _orient(vertical, c, a1, b1, m1w // 2))
        out["mcon"] = _orient(vertical, c, mpos[0], mpos[-1] + mc, mc // 2)
        if depth >= 3:
            vc = R["via.1a"]
            for p in vpos:
                d.add("via", _orient(vertical, c, p, p + vc, vc // 2))
            m2w = vc + 2 * R["m2.4"]
            a2, b2 = vpos[0] - R["m2.5"], vpos[-1] + vc + R["m2.5"]
            a2, b2 = _grow_for_area(a2, b2, m2w, area_nm2("m2.6"), grow)
            out["met2"] = d.add("met2", _orient(vertical, c, a2, b2, m2w // 2))
    return Stack(out)
