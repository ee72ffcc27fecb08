"""The primitive cells of Release 1 (sizes from `amrail.cells.sizing`)."""
from __future__ import annotations

from .. import template as T
from ..geom import Drawing, Rect
from ..pcell.contact import draw_stack
from ..rules import R
from ..row import draw_frame
from .chain import Stage, draw_chain
from .registry import cell
from . import sizing as S


@cell(kind="logic", inputs=("A",), outputs=("Y",), function={"Y": "!A"}, nearest_hs="inv_1")
def inv_1() -> Drawing:
    return draw_chain("inv_1", [Stage("A", "Y", "Y", 1, *S.INV_1)], {"A": "input", "Y": "output"})


@cell(kind="logic", inputs=("A",), outputs=("Y",), function={"Y": "!A"}, nearest_hs="inv_2")
def inv_2() -> Drawing:
    return draw_chain("inv_2", [Stage("A", "Y", "Y", 2, *S.INV_1)], {"A": "input", "Y": "output"})


@cell(kind="logic", inputs=("A",), outputs=("Y",), function={"Y": "!A"}, nearest_hs="inv_1")
def invhs_1() -> Drawing:
    """High-skew inverter: favours the rising output (strong pfet, weak nfet)."""
    return draw_chain("invhs_1", [Stage("A", "Y", "Y", 1, *S.INV_HS_1)], {"A": "input", "Y": "output"})


@cell(kind="logic", inputs=("A",), outputs=("Y",), function={"Y": "!A"}, nearest_hs="inv_1")
def invls_1() -> Drawing:
    """Low-skew inverter: favours the falling output (strong nfet, weak pfet)."""
    return draw_chain("invls_1", [Stage("A", "Y", "Y", 1, *S.INV_LS_1)], {"A": "input", "Y": "output"})


def _clkbuf(name: str, nf2: int) -> Drawing:
    return draw_chain(name, [Stage("A", "Xb", "Xb", 1, *S.CLKBUF_IN),
                             Stage("Xb", "X", "X", nf2, *S.CLKBUF_OUT)],
                      {"A": "input", "X": "output"})


@cell(kind="logic", inputs=("A",), outputs=("X",), function={"X": "A"}, nearest_hs="clkbuf_2")
def clkbuf_2() -> Drawing:
    return _clkbuf("clkbuf_2", 2)


@cell(kind="logic", inputs=("A",), outputs=("X",), function={"X": "A"}, nearest_hs="clkbuf_4")
def clkbuf_4() -> Drawing:
    return _clkbuf("clkbuf_4", 4)


@cell(kind="tie", lef_class="CORE TIEHIGH", outputs=("HI",), function={"HI": "1"}, nearest_hs="conb_1")
def tiehi() -> Drawing:
    return draw_chain("tiehi", [Stage("Xt", "Xt", "HI", 1, *S.TIE)], {"HI": "output"})


@cell(kind="tie", lef_class="CORE TIELOW", outputs=("LO",), function={"LO": "0"}, nearest_hs="conb_1")
def tielo() -> Drawing:
    return draw_chain("tielo", [Stage("Xt", "LO", "Xt", 1, *S.TIE)], {"LO": "output"})


@cell(kind="tap", lef_class="CORE WELLTAP", nearest_hs="tapvpwrvgnd_1")
def tap() -> Drawing:
    """n+ tap in the n-well to VPWR, p+ tap to VGND, one site."""
    d = Drawing("tap")
    W = T.SITE_W
    draw_frame(d, 1, implants=False)
    cx = W // 2
    half = T.SITE_W // 2 - (R["difftap.3"] + 1) // 2 - 5   # tap 0.20 um wide, 0.14 from each edge
    # Implants at the edges (docs/template.md, "Implants at the cell edges"): within nsd.1 of
    # its edges an hs neighbour starts psdm no lower than HS_PSDM_BOTTOM_MIN and ends nsdm no
    # higher than HS_NSDM_TOP_MAX, so the tap's psdm ends and its nsdm starts nsd.2 from those;
    # between them it draws no implant.  At 0.19 / 3.14 it changes implant where a flipped
    # neighbour row does.
    sdm_lo, sdm_hi = T.NSDM_Y0 + R["nsd.1"], T.PSDM_Y1 - R["nsd.1"]
    p_top = T.HS_PSDM_BOTTOM_MIN - R["nsd.2"]
    n_bot = T.HS_NSDM_TOP_MAX + R["nsd.2"]
    pt = d.add("tap", Rect(cx - half, sdm_lo + R["psd.5a"], cx + half, p_top - R["psd.5a"]))
    nt = d.add("tap", Rect(cx - half, n_bot + R["nsd.5a"], cx + half, sdm_hi - R["nsd.5a"]))
    d.add("nsdm", Rect(0, T.NSDM_Y0, W, sdm_lo))
    d.add("psdm", Rect(0, sdm_lo, W, p_top))
    d.add("nsdm", Rect(0, n_bot, W, sdm_hi))
    d.add("psdm", Rect(0, sdm_hi, W, T.PSDM_Y1))
    for t, rail_y in ((pt, 0), (nt, T.ROW_H)):
        st = draw_stack(d, "tap", cx, t.y0 + R["licon.7"], t.y1 - R["licon.7"], 1)
        li = st.rects["li1"]
        d.add("li1", Rect(li.x0, min(li.y0, rail_y), li.x1, max(li.y1, rail_y)))
    return d


def _fill(n: int):
    def f() -> Drawing:
        d = Drawing(f"fill_{n}")
        draw_frame(d, n, li_rails=False)
        return d
    return f


for _n in (1, 2, 4, 8):
    cell(kind="fill", lef_class="CORE SPACER", nearest_hs=f"fill_{_n}", name=f"fill_{_n}")(_fill(_n))
