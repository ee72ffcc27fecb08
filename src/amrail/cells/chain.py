"""Single-row gate-column cells: a chain of stages, each a column of
nf paired gates (nfet below, pfet above, one poly per pair) between
diffusion strips.  Covers inverters of any size and skew, buffers and tie
cells.  Pure drawing: parameters in, Drawing out.

Vertical plan (docs/template.md): ndiff hangs from NDIFF_TOP, pdiff stands
on PDIFF_BOT, and the channel between them carries one li1 band on the
li1 pin track y = 1.665 for gate contacts and output straps.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import template as T
from ..geom import Drawing, Rect, um_to_nm
from ..pcell.contact import cut_positions, draw_stack
from ..pcell.fet import FetParams, validate
from ..rules import R
from ..row import draw_frame
from ..template import (CH_Y, DIFF_Y_MAX, DIFF_Y_MIN, EDGE_DIFF, EDGE_LI,  # noqa: F401
                        LI_RAIL_CLEAR_HI, LI_RAIL_CLEAR_LO, NDIFF_TOP, PDIFF_BOT)
LC = R["licon.1"]
CH_LICON = Rect(0, T.CH_LICON_Y[0], LC, T.CH_LICON_Y[1])   # y span of gate licons


class TemplateError(ValueError):
    """A cell does not fit the row template; the message says which limit."""


@dataclass(frozen=True)
class Stage:
    gate: str            # input net
    n_out: str           # net on the nfet drains
    p_out: str           # net on the pfet drains
    nf: int = 1
    wn: float = 0.42
    wp: float = 0.42
    l: float = 0.15


def _check(st: Stage, idx: int) -> tuple[int, int, int]:
    validate(FetParams("nfet_01v8", st.wn, st.l, st.nf))
    validate(FetParams("pfet_01v8", st.wp, st.l, st.nf))
    wn, wp, L = (um_to_nm(st.wn, "wn"), um_to_nm(st.wp, "wp"), um_to_nm(st.l, "l"))
    if NDIFF_TOP - wn < DIFF_Y_MIN:
        raise TemplateError(f"stage {idx}: wn={st.wn} um exceeds the template's nfet row "
                            f"({(NDIFF_TOP - DIFF_Y_MIN) / 1000} um per finger); add fingers")
    if PDIFF_BOT + wp > DIFF_Y_MAX:
        raise TemplateError(f"stage {idx}: wp={st.wp} um exceeds the template's pfet row "
                            f"({(DIFF_Y_MAX - PDIFF_BOT) / 1000} um per finger); add fingers")
    if st.n_out == st.gate and st.p_out == st.gate:
        raise TemplateError(f"stage {idx}: both drains on the gate net")
    return wn, wp, L


def draw_chain(name: str, stages: list[Stage], pins: dict[str, str]) -> Drawing:
    """``pins`` maps each pin net to its role ('input' or 'output'); every
    pin lands on a li1 pin point of a shape of its net."""
    if not stages:
        raise TemplateError("a chain needs at least one stage")
    d = Drawing(name)
    contacted = 2 * R["licon.11"] + LC
    end_w = R["licon.11"] + LC + R["licon.5a"]
    x = EDGE_DIFF
    col_x: list[dict] = []          # per stage: strip contact centres and gate spans
    for i, st in enumerate(stages):
        wn, wp, L = _check(st, i)
        x0 = x
        cs, gs = [], []
        x += end_w
        cs.append(x - R["licon.11"] - LC // 2)
        for f in range(st.nf):
            gs.append((x, x + L))
            x += L
            last = f == st.nf - 1
            w = end_w if last else contacted
            cs.append(x + R["licon.11"] + LC // 2)
            x += w
        col_x.append(dict(x0=x0, x1=x, cs=cs, gs=gs, wn=wn, wp=wp, L=L))
        x += R["difftap.3"]
    diff_end = x - R["difftap.3"]
    # channel items first, to learn the cell width
    sites = -(-(diff_end + EDGE_DIFF) // T.SITE_W)
    width = sites * T.SITE_W
    draw_frame(d, sites)
    outputs = {}
    for i, (st, c) in enumerate(zip(stages, col_x)):
        wn, wp, L = c["wn"], c["wp"], c["L"]
        nd = d.add("diff", Rect(c["x0"], NDIFF_TOP - wn, c["x1"], NDIFF_TOP))
        pd = d.add("diff", Rect(c["x0"], PDIFF_BOT, c["x1"], PDIFF_BOT + wp))
        # gates: poly from below ndiff to above pdiff, joined by a bar in the channel
        cap = R["poly.8"]
        for g0, g1 in c["gs"]:
            d.add("poly", Rect(g0, nd.y0 - cap, g1, pd.y1 + cap))
        # gate contact over strip 0, as far right as the first drain column allows
        # as far right as the first drain column's li1 spacing allows
        pc = c["cs"][1] - LC // 2 - R["li.3"] - R["li.5"] - LC // 2
        pc -= pc % 5
        lic = Rect(pc - LC // 2, CH_LICON.y0, pc + LC // 2, CH_LICON.y1)
        pad = lic.grown(R["licon.8a"], R["licon.8"])
        bar = Rect(min(pad.x0, c["gs"][0][0]), pad.y0, c["gs"][-1][1], pad.y1)
        d.add("poly", bar)
        d.add("poly", pad)
        d.add("licon1", lic)
        gate_li = Rect(lic.x0 - R["li.5"], lic.y0, lic.x1 + R["li.5"], lic.y1)
        if gate_li.x0 < EDGE_LI:
            raise TemplateError(f"stage {i}: gate contact li1 too close to the cell edge")
        d.add("li1", gate_li)
        # source/drain columns
        drains_n, drains_p = [], []
        for k, cx in enumerate(c["cs"]):
            src = k % 2 == 0
            # nfet strip
            if src:
                st_n = draw_stack(d, "diff", cx, nd.y0 + R["licon.5c"], nd.y1 - R["licon.5c"], 1)
                d.add("li1", Rect(cx - LC // 2, -T.LI1_RAIL_W // 2, cx + LC // 2, st_n.rects["li1"].y1))
                st_p = draw_stack(d, "diff", cx, pd.y0 + R["licon.5c"], pd.y1 - R["licon.5c"], 1)
                d.add("li1", Rect(cx - LC // 2, st_p.rects["li1"].y0, cx + LC // 2, T.ROW_H + T.LI1_RAIL_W // 2))
            else:
                lo_n = max(nd.y0 + R["licon.5c"], LI_RAIL_CLEAR_LO + R["li.5"])
                hi_p = min(pd.y1 - R["licon.5c"], LI_RAIL_CLEAR_HI - R["li.5"])
                st_n = draw_stack(d, "diff", cx, lo_n, nd.y1 - R["licon.5c"], 1, grow="hi")
                st_p = draw_stack(d, "diff", cx, pd.y0 + R["licon.5c"], hi_p, 1, grow="lo")
                drains_n.append((cx, st_n.rects["li1"]))
                drains_p.append((cx, st_p.rects["li1"]))
        # drain wiring through the channel band
        band = (CH_Y - LC // 2, CH_Y + LC // 2)
        xs = []
        if st.n_out == st.p_out:
            for (cx, rn), (_, rp) in zip(drains_n, drains_p):
                d.add("li1", Rect(cx - LC // 2, rn.y0, cx + LC // 2, rp.y1))
                xs.append(cx)
        elif st.n_out == st.gate:          # tie-hi: n drain to the gate
            for cx, rn in drains_n:
                d.add("li1", Rect(cx - LC // 2, rn.y0, cx + LC // 2, band[1]))
            d.add("li1", Rect(gate_li.x1 - 5, band[0], drains_n[-1][0] + LC // 2, band[1]))
        elif st.p_out == st.gate:          # tie-lo: p drain to the gate
            for cx, rp in drains_p:
                d.add("li1", Rect(cx - LC // 2, band[0], cx + LC // 2, rp.y1))
            d.add("li1", Rect(gate_li.x1 - 5, band[0], drains_p[-1][0] + LC // 2, band[1]))
        else:
            raise TemplateError(f"stage {i}: drains on {st.n_out}/{st.p_out} need routing this generator lacks")
        if len(xs) > 1:
            d.add("li1", Rect(xs[0], band[0], xs[-1], band[1]))
        c.update(gate_li=gate_li, xs=xs, drains_n=drains_n, drains_p=drains_p, out=st.p_out if st.n_out == st.p_out else None)
    # stage-to-stage nets: a driving stage's output column strapped to the next gate pad
    for i in range(1, len(stages)):
        prev, cur = col_x[i - 1], col_x[i]
        if stages[i].gate == prev["out"] and prev["xs"]:
            d.add("li1", Rect(prev["xs"][-1], CH_Y - LC // 2, cur["gate_li"].x0 + 5, CH_Y + LC // 2))
    # npc: one band across the whole cell, from licon.4 above the nfet row to
    # licon.15 above the channel licons.  It reaches both edges so that it
    # merges with a neighbour's npc: measured against every sky130_fd_sc_hs
    # cell, their edge npc overlaps this band by >= npc.1 or clears it by npc.2.
    d.add("npc", Rect(0, NDIFF_TOP + R["licon.4"], width, CH_LICON.y1 + R["licon.15"]))
    # pins on li1 track points
    for net in pins:
        _place_pin(d, net, stages, col_x, width)
    return d


def _place_pin(d: Drawing, net: str, stages, col_x, width: int) -> None:
    P = T.PIN_SIZE // 2
    tracks = [T.li1_track_x(k) for k in range(width // T.SITE_W)]
    for st, c in zip(stages, col_x):
        if st.gate == net and (c is col_x[0] or stages[col_x.index(c) - 1].p_out != net):
            g = c["gate_li"]
            x = min(tracks, key=lambda t: abs(t - g.cx))
            if not (g.x0 <= x - P and x + P <= g.x1):
                raise TemplateError(f"pin {net}: no li1 track over the gate contact")
            d.pin(net, "li1", Rect(x - P, CH_Y - P, x + P, CH_Y + P))
            return
    for st, c in zip(stages, col_x):
        if st.n_out == st.p_out == net and c["xs"]:
            lo, hi = c["xs"][0], c["xs"][-1]
            cand = [t for t in tracks if lo <= t <= hi] or \
                   sorted(tracks, key=lambda t: min(abs(t - lo), abs(t - hi)))[:1]
            x = cand[len(cand) // 2] if lo <= cand[0] <= hi else cand[0]
            strap = Rect(min(x, lo) - P, CH_Y - P, max(x, hi) + P, CH_Y + P)
            d.add("li1", strap)
            d.pin(net, "li1", Rect(x - P, CH_Y - P, x + P, CH_Y + P))
            return
        for side, drains in (("p", c["drains_p"]), ("n", c["drains_n"])):
            if (st.p_out if side == "p" else st.n_out) == net and net != st.gate:
                cx, r = drains[-1]
                x = min(tracks, key=lambda t: abs(t - cx))
                ys = [T.li1_track_y(k) for k in range(9)]
                ys = [y for y in ys if r.y0 + P <= y + 0 and y + P <= r.y1] or \
                     [min(ys, key=lambda y: abs(y - r.cy))]
                y = ys[len(ys) // 2] if side == "n" else ys[0]
                d.add("li1", Rect(min(x, cx) - P, y - P, max(x, cx) + P, y + P))
                d.pin(net, "li1", Rect(x - P, y - P, x + P, y + P))
                return
    raise TemplateError(f"pin {net}: no shape of that net to put it on")
