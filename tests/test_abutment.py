"""The all-pairs abutment regression (amrail.verify.abutment): every amrail cell between every
sky130_fd_sc_hs cell with a layout and beside every amrail cell, normal and flipped rows, the
kit's KLayout deck over all of it (Magic drc(full) on the amrail pairs); and its just-past cases:
a tap whose implant band is one grid step off, and a 0.375 um psdm sliver at a cell edge."""
from __future__ import annotations

import gdstk
import pytest

from amrail import template as T
from amrail.cells.registry import all_cells
from amrail.rules import R
from amrail.verify import abutment, rows
from amrail.writer.gds import to_cell

from conftest import jobs, run_once

needs_tools = pytest.mark.needs("magic", "klayout", "$PDK_ROOT", "$FLOW_HOME")
needs_hs = pytest.mark.needs("$FLOW_HOME")
NSDM, PSDM = (93, 44), (94, 20)


def _cells():
    return [to_cell(c.draw()) for c in all_cells()]


def _tap(cells):
    return next(c for c in cells if c.name == rows.TAP)


@pytest.fixture(scope="module")
def full(shared_root):
    def go(out):
        cells = _cells()
        return abutment.run(cells, _tap(cells), out, threads=jobs())
    return run_once(shared_root, "abutment_all_pairs", go)


@needs_tools
def test_every_amrail_cell_abuts_every_hs_cell_and_each_other(full):
    assert full.groups > 13 * 390 and full.pairs > 13 * 390 * 4
    assert full.errors == {}, abutment.report(full)
    assert full.orphans == 0
    assert full.magic == {"pairs": {}}, full.magic


@needs_hs
def test_every_hs_cell_with_a_layout_is_a_neighbour():
    hs = rows.load_hs()
    names = abutment.hs_with_layout(hs)
    assert len(names) == 390
    cells = _cells()
    arrs = abutment.arrays_for(cells[:1], _tap(cells), hs, names)
    got = {g.items[1][0] for g in arrs[cells[0].name].groups}
    assert got == set(names)


# ------------------------------------------------------------------ where hs changes implant

def _edges_within(cell: gdstk.Cell, ld, band: float, y0: float, y1: float, bottom: bool) -> list[float]:
    """Heights (um, between y0 and y1) of the bottom (or top) edges of ``cell``'s polygons on
    layer ``ld`` that reach within ``band`` of its left or right side."""
    x0, _, x1, _ = rows.outline(cell)
    polys = [p for p in cell.get_polygons() if (p.layer, p.datatype) == ld]
    out = []
    for p in polys:
        pts = list(p.points)
        for (ax, ay), (bx, by) in zip(pts, pts[1:] + pts[:1]):
            if abs(ay - by) > 1e-6 or not y0 < ay < y1:
                continue
            lo, hi = min(ax, bx), max(ax, bx)
            if not (lo < x0 + band - 1e-6 or hi > x1 - band + 1e-6):
                continue
            probe = ((lo + hi) / 2, ay + (0.001 if bottom else -0.001))
            if gdstk.inside([probe], [p])[0]:
                out.append(round(ay, 3))
    return out


@needs_hs
def test_neighbour_implant_heights_are_measured_from_hs():
    """Within nsd.1 of an edge, between the row's implant switches at 0.19 and 3.14, no hs cell
    starts psdm below HS_PSDM_BOTTOM_MIN or ends nsdm above HS_NSDM_TOP_MAX, and some hs cell
    meets each (the tap's implant window is derived from them)."""
    hs = rows.load_hs()
    band = R["nsd.1"] / 1000
    names = abutment.hs_with_layout(hs)
    p_bot = [y for n in names for y in _edges_within(hs[n], PSDM, band, 0.5, 2.8, True)]
    n_top = [y for n in names for y in _edges_within(hs[n], NSDM, band, 0.5, 2.8, False)]
    assert round(min(p_bot) * 1000) == T.HS_PSDM_BOTTOM_MIN, sorted(set(p_bot))[:5]
    assert round(max(n_top) * 1000) == T.HS_NSDM_TOP_MAX, sorted(set(n_top))[-5:]


# ------------------------------------------------------------------ just past the limits

def _damaged_tap(name: str, dy: int = 0, sliver: int = 0) -> gdstk.Cell:
    """The tap with its psdm band's top moved up by ``dy`` nm, or with a psdm band ``sliver`` nm
    tall across it from y = 1.66 (at both its edges)."""
    from amrail.geom import Rect
    d = next(c for c in all_cells() if c.name == "tap").draw()
    d.name = name
    d.shapes = [(layer, Rect(r.x0, r.y0, r.x1, r.y1 + dy)
                 if layer == "psdm" and r.y1 == T.HS_PSDM_BOTTOM_MIN - R["nsd.2"] else r)
                for layer, r in d.shapes]
    if sliver:
        d.add("psdm", Rect(0, T.SDM_Y, T.SITE_W, T.SDM_Y + sliver))
    return to_cell(d)


NEAR = [rows.HS_PREFIX + n for n in ("fill_1", "buf_1", "dfrtp_1", "inv_1", "decap_4")]


@pytest.fixture(scope="module")
def past(shared_root):
    def go(out):
        cells = _cells()
        tap = _tap(cells)
        test = [tap, _damaged_tap("amrail__tap_up5", dy=5), _damaged_tap("amrail__tap_sliver375", sliver=375)]
        return abutment.run(test, tap, out, threads=jobs(), names=NEAR, magic_arrays=())
    return run_once(shared_root, "abutment_past", go)


def _sides(b: str) -> list[str]:
    return [s.strip().removesuffix(" (MY)") for s in b.split("|")]


def _rules_at(res, cell, beside_damaged: bool = True):
    """Rules flagged at any boundary with ``cell`` (plain or mirrored) on one side (and, unless
    ``beside_damaged``, no damaged tap on the other)."""
    return {rule for (rule, b), n in res.errors.items() if cell in _sides(b) and
            (beside_damaged or not any(s.startswith(rows.TAP + "_") for s in _sides(b)))}


@needs_tools
def test_tap_band_one_grid_step_up_is_caught(past):
    """psdm 5 nm above 1.275 comes 0.375 from hs fill_1's psdm (from 1.655): psdm.1."""
    assert "psdm.1" in _rules_at(past, "amrail__tap_up5"), abutment.report(past)
    assert _rules_at(past, rows.TAP, beside_damaged=False) == set(), abutment.report(past)


@needs_tools
def test_psdm_sliver_at_an_edge_is_caught(past):
    """A psdm band 0.375 um tall across the tap, at both its edges, is caught (psdm.2 width)."""
    assert "psdm.2" in _rules_at(past, "amrail__tap_sliver375"), abutment.report(past)


# ------------------------------------------------------------------ the mapping

def test_markers_map_to_their_boundary():
    a = gdstk.Cell("a")
    a.add(gdstk.rectangle((0, 0), (1.0, 3.33)))
    b = gdstk.Cell("b")
    b.add(gdstk.rectangle((0, 0), (0.48, 3.33)))
    for c in (a, b):
        c.add(gdstk.rectangle((0, 0), (c.bounding_box()[1][0], 3.33), layer=81, datatype=4))
    arr = abutment.build("t", [[rows.Item(a), rows.Item(b)], [rows.Item(b), rows.Item(a, True)]])
    g0, g1 = arr.groups
    assert g0.bounds == (0.0, 1.0, 1.48) and g1.x0 == round(1.48 + abutment.GROUP_GAP, 3)
    g, k = abutment.attribute(arr, 1.02, 1.0)
    assert g is g0 and abutment.boundary_name(g, k) == "a | b"
    g, k = abutment.attribute(arr, g1.x0 + 0.5, 5.0)
    assert g is g1 and abutment.boundary_name(g, k) == "b | a (MY)"
    assert abutment.attribute(arr, g1.x1 + abutment.GROUP_GAP, 1.0) is None
