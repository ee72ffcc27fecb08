"""Place PCell devices with a tap, implants, n-well and areaid.standardc so
that Magic's drc(full) (which checks latch-up and well taps) applies, and
label every terminal so that extraction names the nets."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Drawing, Rect
from ..rules import R
from ..pcell.fet import FetParams, draw_fet
from ..pcell.tap import draw_tap, tap_height

TOP_LAYER = {1: "li1", 2: "met1", 3: "met2"}


@dataclass
class Harnessed:
    drawing: Drawing
    devices: list[FetParams]
    # per device: list of net names, strips 0..nf then gate
    strip_nets: list[list[str]]
    gate_nets: list[str]


def _bbox(d: Drawing, layers: set[str]) -> Rect | None:
    rs = [r for l, r in d.shapes if l in layers]
    if not rs:
        return None
    b = rs[0]
    for r in rs[1:]:
        b = b.union_bbox(r)
    return b


def harness(name: str, devices: list[FetParams]) -> Harnessed:
    """Devices left to right; a device whose share_left is set abuts the
    previous one (which must have share_right), sharing that strip."""
    if not devices:
        raise ValueError("harness needs at least one device")
    is_p = devices[0].is_p
    if any(p.is_p != is_p for p in devices):
        raise ValueError("a harness row holds devices of one polarity")
    d = Drawing(name)
    strip_nets: list[list[str]] = []
    gate_nets: list[str] = []
    x = 0
    k = 0          # global strip counter
    prev_edge = None
    for i, p in enumerate(devices):
        lay = draw_fet(p)
        if p.share_left:
            if i == 0 or not devices[i - 1].share_right:
                raise ValueError(f"device {i} shares left but its neighbour does not share right")
            dx = prev_edge
            k -= 1                           # the shared strip is the same net
        else:
            dx = x
            if i:
                dx += R["difftap.3"] + 200   # clear of diff, poly and metal
            bb = lay.drawing.bbox()
            dx -= bb.x0
        d.extend(lay.drawing, dx, 0)
        prev_edge = dx + lay.diff.x1
        x = dx + lay.drawing.bbox().x1
        con = p.strip_contacts()
        nets = []
        for s in range(p.nf + 1):
            nets.append(f"S{k}" if con[s] else f"n{k}")
            if con[s] and not (s == 0 and p.share_left):
                r = lay.terminals[f"s{s}"].moved(dx, 0)
                layer = TOP_LAYER[p.depth]
                d.add(layer + ".pin", r)
                d.label(layer + ".label", f"S{k}", _c(r.cx), _c(r.cy))
            k += 1
        strip_nets.append(nets)
        if p.gate is not None:
            gname = f"G{i}"
            r = lay.terminals["g"].moved(dx, 0)
            layer = TOP_LAYER[p.depth]
            d.add(layer + ".pin", r)
            d.label(layer + ".label", gname, _c(r.cx), _c(r.cy))
        else:
            gname = f"g{i}_"
        gate_nets.append(gname)
    # tap under everything, clear of every layer it could touch
    diff = _bbox(d, {"diff"})
    poly = _bbox(d, {"poly"})
    li = _bbox(d, {"li1"})
    npc = _bbox(d, {"npc"})
    top = min(diff.y0 - R["difftap.3"],
              poly.y0 - R["poly.5"],
              li.y0 - R["li.3"] - (tap_height() - R["licon.1"]) // 2,
              (npc.y0 - R["licon.14"]) if npc else 10**9)
    top -= top % 5
    span = _bbox(d, {"diff", "poly", "li1", "met1", "met2"})
    t = draw_tap("ntap" if is_p else "ptap", span.x1 - span.x0, depth=1,
                 x0=span.x0, y0=top - tap_height(), d=d)
    tr = t.stack.rects["li1"]
    d.add("li1.pin", tr)
    d.label("li1.label", "B", _c(tr.cx), _c(tr.cy))
    # implants and well around the devices
    sd = "psdm" if is_p else "nsdm"
    d.add(sd, diff.grown(R["psd.5a"] if is_p else R["nsd.5a"]))
    if is_p:
        d.add("nwell", diff.union_bbox(t.tap).grown(R["difftap.8"]))
    box = d.bbox()
    d.add("areaid.standardc", box.grown(0))
    return Harnessed(d, list(devices), strip_nets, gate_nets)


def _c(v: float) -> int:
    v = int(round(v))
    return v - v % 5
