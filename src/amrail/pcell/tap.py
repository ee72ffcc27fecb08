"""Well tap (n+ tap in n-well, to VPWR) and substrate tap (p+ tap, to VGND).

A horizontal tap strip of length ``length`` with licons along it, li1
over them, and the implant that makes it a tap.  The n-well around an
n-tap is left to the caller (it usually belongs to the row)."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Drawing, Rect
from ..rules import R, area_nm2, snap_up
from .contact import draw_stack, Stack


@dataclass
class TapLayout:
    drawing: Drawing
    tap: Rect
    implant: Rect
    stack: Stack


def tap_height() -> int:
    """Tap strip height: one licon with li.5-free enclosure across it."""
    return R["licon.1"] + 2 * R["licon.5a"]


def draw_tap(kind: str, length: int, depth: int = 1, x0: int = 0, y0: int = 0,
             height: int | None = None, implant: bool = True,
             d: Drawing | None = None) -> TapLayout:
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"tap kind must be 'ntap' or 'ptap', not {kind!r}")
    h = height or tap_height()
    min_len = R["licon.1"] + 2 * R["licon.7"]
    area_len = snap_up(-(-area_nm2("nsd.10b") // h))
    if length < max(min_len, area_len):
        raise ValueError(f"tap length {length} nm is below {max(min_len, area_len)} nm "
                         f"(licon.7 enclosure / nsd.10b area)")
    d = d or Drawing(f"{kind}_{length}")
    t = d.add("tap", Rect(x0, y0, x0 + length, y0 + h))
    imp = None
    if implant:
        layer = "nsdm" if kind == "ntap" else "psdm"
        imp = d.add(layer, t.grown(R["nsd.5a"] if kind == "ntap" else R["psd.5a"]))
    st = draw_stack(d, "tap", y0 + h // 2, x0 + R["licon.7"], x0 + length - R["licon.7"],
                    depth, vertical=False, grow="both")
    return TapLayout(d, t, imp, st)
