"""Draw the template parts that every cell carries: boundary, standard-cell
area, wells, implants, rails and their contacts."""
from __future__ import annotations

from . import template as T
from .geom import Drawing, Rect
from .rules import R


def draw_frame(d: Drawing, sites: int, nwell: bool = True, implants: bool = True,
               li_rails: bool = True) -> Rect:
    """Add the row frame for a cell ``sites`` wide; returns the outline."""
    W = T.cell_width(sites)
    box = Rect(0, 0, W, T.ROW_H)
    d.boundary = box
    d.add("prBoundary", box)
    d.add("areaid.standardc", box)
    if nwell:
        d.add("nwell", Rect(-T.NWELL_X_EXT, T.NWELL_Y0, W + T.NWELL_X_EXT, T.NWELL_Y1))
    if implants:
        d.add("nsdm", Rect(0, T.NSDM_Y0, W, T.SDM_Y))
        d.add("psdm", Rect(0, T.SDM_Y, W, T.PSDM_Y1))
    hm, hl = T.MET1_RAIL_W // 2, T.LI1_RAIL_W // 2
    c = R["ct.1"] // 2
    for name, y in (("VGND", 0), ("VPWR", T.ROW_H)):
        d.pin(name, "met1", Rect(0, y - hm, W, y + hm))
        if not li_rails:
            continue
        d.add("li1", Rect(0, y - hl, W, y + hl))
        for k in range(sites):
            x = T.RAIL_MCON_X0 + k * T.RAIL_MCON_PITCH
            d.add("mcon", Rect(x - c, y - c, x + c, y + c))
    # body pins: VPB on the n-well, VNB on the substrate, under the rails
    xm = W // 2 - (W // 2) % 5
    if nwell:
        r = Rect(0, T.ROW_H - hm, W, T.ROW_H)
        d.add("nwell.pin", r)
        d.label("nwell.label", "VPB", xm, T.ROW_H - 125)
        d.pins["VPB"] = [("nwell", r)]
    r = Rect(0, 0, W, hm)
    d.add("pwell.pin", r)
    d.label("pwell.label", "VNB", xm, 125)
    d.pins["VNB"] = [("pwell", r)]
    return box
