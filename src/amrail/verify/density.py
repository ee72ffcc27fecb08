"""Layout density measures, the same way for our cells and for sky130_fd_sc_hs cells:
gates = separate regions of poly over diffusion (one per transistor finger), per 0.48 um site;
signal met1 area = merged met1 area outside the power rails.

The hs figures are read at run time from the platform GDS ($FLOW_HOME); nothing is copied."""
from __future__ import annotations

import statistics
from functools import lru_cache
from pathlib import Path

from .. import template as T
from ..geom import Drawing
from ..layers import gds
from .rows import HS_PREFIX, STDC, hs_gds_path

# hs cells by gate count, as engine_facts and the engine report group them
BUCKETS = ((1, 9), (10, 19), (20, 29), (30, 10 ** 6))


def _region(rects):
    import klayout.db as kdb
    r = kdb.Region()
    for x in rects:
        r.insert(kdb.Box(x.x0, x.y0, x.x1, x.y1))
    return r.merged()


def drawing_gates(d: Drawing) -> int:
    """Transistor fingers of a drawing: separate regions of poly AND diff."""
    poly = _region(r for layer, r in d.shapes if layer == "poly")
    diff = _region(r for layer, r in d.shapes if layer == "diff")
    return (poly & diff).count()


def met1_area_um2(rects) -> float:
    """Merged area (um^2) of met1 rectangles (geom.Rect or route.model.Box)."""
    return _region(rects).area() / 1e6


@lru_cache(maxsize=None)
def _hs_cells(path: str) -> tuple[tuple[str, int, float], ...]:
    """(cell, gates, sites) of every hs cell with a gate."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(path)
    li = {k: ly.find_layer(*gds(k)) for k in ("poly", "diff")}
    lstd = ly.find_layer(*STDC)
    out = []
    for cell in ly.each_cell():
        if not cell.name.startswith(HS_PREFIX):
            continue
        poly = kdb.Region(cell.begin_shapes_rec(li["poly"])).merged()
        diff = kdb.Region(cell.begin_shapes_rec(li["diff"])).merged()
        n = (poly & diff).count()
        box = kdb.Region(cell.begin_shapes_rec(lstd)).bbox() if lstd is not None else cell.bbox()
        if n and not box.empty():
            out.append((cell.name, n, box.width() * ly.dbu / (T.SITE_W / 1000)))
    return tuple(sorted(out))


def hs_medians(path: Path | None = None) -> dict[tuple[int, int], tuple[float, int]]:
    """Per gate-count bucket: (median gates per site, number of hs cells)."""
    cells = _hs_cells(str(path or hs_gds_path()))
    out = {}
    for lo, hi in BUCKETS:
        v = [n / s for _, n, s in cells if lo <= n <= hi]
        if v:
            out[(lo, hi)] = (statistics.median(v), len(v))
    return out


def bucket(n: int) -> tuple[int, int]:
    return next(b for b in BUCKETS if b[0] <= n <= b[1])
