"""The all-pairs abutment regression (amrail.verify.abutment): every amrail cell between every
sky130_fd_sc_hs cell with a layout and beside every amrail cell, normal and flipped rows, the
kit's KLayout deck over all of it (Magic drc(full) on the amrail pairs); and its just-past cases:
a tap whose implant band is one grid step off, a 0.375 um psdm sliver at a cell edge, and one
layer past its limit at one single boundary (``PLANTS``: implants, n-well, diffusion, poly, li1,
met1; each side of the limit), with every other layer and boundary at or inside it.  All of the
just-past cases go through one KLayout run."""
from __future__ import annotations

import gdstk
import pytest

from dataclasses import dataclass
from typing import Callable

from amrail import template as T
from amrail.cells.registry import all_cells
from amrail.geom import Drawing, Rect
from amrail.rules import GRID_NM, R, area_nm2, snap_up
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
    # each of the 390 hs cells' two edges against each amrail cell, in two rows, and the pairs
    assert full.pairs >= len(all_cells()) * 390 * 2 * 2 + len(all_cells()) ** 2 * 4 * 3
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
    (g,) = arrs[cells[0].name].groups
    assert [n for n, _ in g.items[1::2]] == names and {n for n, _ in g.items[::2]} == {cells[0].name}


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

def _drawing(name: str) -> Drawing:
    return next(c for c in all_cells() if c.name == name).draw()


def _damaged_tap(name: str, dy: int = 0, sliver: int = 0) -> gdstk.Cell:
    """The tap with its psdm band's top moved up by ``dy`` nm, or with a psdm band ``sliver`` nm
    tall across it from y = 1.66 (at both its edges)."""
    d = _drawing("tap")
    d.name = name
    d.shapes = [(layer, Rect(r.x0, r.y0, r.x1, r.y1 + dy)
                 if layer == "psdm" and r.y1 == T.HS_PSDM_BOTTOM_MIN - R["nsd.2"] else r)
                for layer, r in d.shapes]
    if sliver:
        d.add("psdm", Rect(0, T.SDM_Y, T.SITE_W, T.SDM_Y + sliver))
    return to_cell(d)


NEAR = [rows.HS_PREFIX + n for n in ("fill_1", "buf_1", "dfrtp_1", "inv_1", "decap_4")]


# ------------------------------------------------------------------ one layer past at one boundary
#
# Each plant is a cell whose geometry at its right edge, on one layer, is moved by ``delta`` nm:
# at delta 0 it sits at its limit, at the plant's ``past`` one grid step beyond.  It stands in one
# group ``tap | host | partner | tap`` in one row, so the planted boundary ``host | partner``
# occurs once; the partner and every other edge are at or inside their limits.  The same group
# with the host at delta 0 must be clean.

EDGE_BAND = R["nsd.1"]      # the width at a cell's left and right edges where the template states
                            # its implant profiles (docs/template.md)
STUB_HOST = "fill_2"        # stubs stand in a filler: rails, well and the row's implants only


@dataclass(frozen=True)
class Plant:
    id: str                        # readable test id: "<layer>-<what goes past>"
    label: str                     # the deck's name for the rule that must flag it (and nothing else)
    host: Callable[[int], Drawing]  # the host cell with its right-edge geometry moved by delta (nm)
    past: int                      # delta one grid step past the limit
    partner: str                   # the right neighbour: an hs cell, an amrail cell, or "" for
                                   # the host at its limit, mirrored (its edge geometry facing ours)

    def name(self, delta: int) -> str:
        tag = "min" if delta == 0 else (f"m{-delta}" if delta < 0 else f"p{delta}")
        return "plant_" + self.id.replace("-", "_") + "_" + tag


def _right_band(d: Drawing) -> tuple[int, int]:
    return d.boundary.x1 - EDGE_BAND, d.boundary.x1


def _psdm_band(delta: int) -> Drawing:
    """The tap's psdm ends HS_PSDM_BOTTOM_MIN - nsd.2 (1.275) high; ``delta`` raises it over the
    edge band at the right edge only (beside hs fill_1, whose psdm starts at 1.655)."""
    d = _drawing("tap")
    top = T.HS_PSDM_BOTTOM_MIN - R["nsd.2"]
    if delta:
        x0, x1 = _right_band(d)
        d.add("psdm", Rect(x0, top, x1, top + delta))
    return d


def _nsdm_band(delta: int) -> Drawing:
    """The tap's nsdm starts HS_NSDM_TOP_MAX + nsd.2 (2.04) high; ``delta`` lowers it over the
    edge band at the right edge only (beside hs inv_1, whose nsdm ends at 1.66)."""
    d = _drawing("tap")
    bottom = T.HS_NSDM_TOP_MAX + R["nsd.2"]
    if delta:
        x0, x1 = _right_band(d)
        d.add("nsdm", Rect(x0, bottom - delta, x1, bottom))
    return d


def _psdm_sliver(delta: int) -> Drawing:
    """A psdm band nsd.1 (+delta) tall over the tap's right edge band, from the row's switch at
    1.66 up into the tap's implant-free window (its nsdm starts at 2.04)."""
    d = _drawing("tap")
    x0, x1 = _right_band(d)
    d.add("psdm", Rect(x0, T.SDM_Y, x1, T.SDM_Y + R["nsd.1"] + delta))
    return d


def _nsdm_sliver(delta: int) -> Drawing:
    """An nsdm band nsd.1 (+delta) tall over the tap's right edge band, from the row's switch at
    1.66 down into the tap's implant-free window (its top nsd.2 below the tap's nsdm at 2.04)."""
    d = _drawing("tap")
    x0, x1 = _right_band(d)
    d.add("nsdm", Rect(x0, T.SDM_Y - R["nsd.1"] - delta, x1, T.SDM_Y))
    return d


def _nwell_short(delta: int) -> Drawing:
    """The filler with its n-well ending NWELL_X_EXT inside its right edge (where a neighbour's
    well, overhanging by NWELL_X_EXT, starts), moved right by ``delta``: short by 5 nm it leaves
    a 5 nm gap between the two wells."""
    d = _drawing(STUB_HOST)
    d.shapes = [(layer, Rect(r.x0, r.y0, d.boundary.x1 - T.NWELL_X_EXT + delta, r.y1)
                 if layer == "nwell" else r) for layer, r in d.shapes]
    return d


# family: (drawn layer, spacing rule, width rule, area rule, the deck's names for the spacing
# and the width rule: the deck states diffusion width in the periphery as difftap.1_a)
STUBS = {
    "diff": ("diff", "difftap.3", "difftap.1", None, "difftap.3", "difftap.1_a"),
    "poly": ("poly", "poly.2", "poly.1a", None, "poly.2", "poly.1a"),
    "li1": ("li1", "li.3", "li.1", "li.6", "li.3", "li.1"),
    "met1": ("met1", "m1.2", "m1.1", "m1.6", "m1.2", "m1.1"),
}


def _stub(family: str, side: str) -> Callable[[int], Drawing]:
    """The filler with one vertical strip of ``family``'s layer at its right edge, topped at the
    highest n-diffusion edge (NDIFF_Y_MAX: below the well by difftap.9, in the row's nsdm, clear
    of the rails) and long enough for the layer's area rule at one grid step below its width.

    ``space``: the strip is the width rule wide and half the spacing rule (+delta) from the
    edge; beside its own mirror image (at delta 0) the two strips are the spacing rule apart.
    ``width``: the strip touches the edge and is half the width rule (+delta) wide; with its
    mirror image it makes one strip across the boundary the width rule wide."""
    layer, space, width, area = STUBS[family][:4]
    for rule in (space, width):
        if R[rule] % (2 * GRID_NM):
            raise ValueError(f"half of {rule} is off the grid")
    length = max(4 * R[width], snap_up(-(-area_nm2(area) // (R[width] - GRID_NM))) if area else 0)

    def draw(delta: int) -> Drawing:
        d = _drawing(STUB_HOST)
        x1 = d.boundary.x1
        if side == "space":
            x1 -= R[space] // 2 + delta
            w = R[width]
        else:
            w = R[width] // 2 + delta
        d.add(layer, Rect(x1 - w, T.NDIFF_Y_MAX - length, x1, T.NDIFF_Y_MAX))
        return d
    return draw


PLANTS = [
    Plant("psdm-band-up", "psdm.1", _psdm_band, GRID_NM, rows.HS_PREFIX + "fill_1"),
    Plant("psdm-sliver-narrow", "psdm.2", _psdm_sliver, -GRID_NM, rows.TAP),
    Plant("nsdm-band-down", "nsdm.1", _nsdm_band, GRID_NM, rows.HS_PREFIX + "inv_1"),
    Plant("nsdm-sliver-narrow", "nsdm.2", _nsdm_sliver, -GRID_NM, rows.TAP),
    Plant("nwell-short", "nwell.2a", _nwell_short, -GRID_NM, "amrail__" + STUB_HOST),
] + [Plant(f"{family}-{side}", label, _stub(family, side), -GRID_NM, "")
     for family in STUBS
     for side, label in (("space", STUBS[family][4]), ("width", STUBS[family][5]))]


PLANT_KEYS = ("past_", "limit_", "vgnd_")


# ------------------------------------------------------------------ two rows sharing VGND
#
# A poly stub ``gap`` nm above the host's bottom edge, in the middle of the host: alone and in a
# row it is clean, and across the VPWR joint of rows 0 and 1 its bottom edges are far apart; only
# where two rows share a VGND rail (row 1, flipped, under row 2) do the two stubs face each other,
# 2 x gap apart: poly.2 (0.21) is broken at gap 100 (0.20) and held at gap 105 (0.21).

VGND_STUB = 300        # nm tall, poly.1a wide


def _stub_host(gap: int) -> Drawing:
    d = _drawing(STUB_HOST)
    cx = (d.boundary.x0 + d.boundary.x1) // 2 // GRID_NM * GRID_NM
    d.add("poly", Rect(cx - R["poly.1a"] // 2 // GRID_NM * GRID_NM,
                       gap, cx - R["poly.1a"] // 2 // GRID_NM * GRID_NM + R["poly.1a"], gap + VGND_STUB))
    return d


def _vgnd_arrays(tap: gdstk.Cell) -> dict[str, abutment.Array]:
    near, at = (to_cell(_stub_host(g), f"vgnd_stub_{g}")
                for g in (R["poly.2"] // 2 - GRID_NM, R["poly.2"] // 2))
    group = lambda host: [[rows.Item(tap), rows.Item(host), rows.Item(tap)]]
    return {"vgnd_past": abutment.build("vgnd_past", group(near)),
            "vgnd_past_two_rows": abutment.build("vgnd_past_two_rows", group(near), in_rows=(0, 1)),
            "vgnd_limit": abutment.build("vgnd_limit", group(at))}


def _plant_arrays(cells: list[gdstk.Cell], tap: gdstk.Cell, hs) -> dict[str, abutment.Array]:
    """For each plant an array ``past_<id>`` (the host one grid step past) and ``limit_<id>``
    (the host at its limit), each one group in one row."""
    ours = {c.name: c for c in cells}
    out = {}
    for p in PLANTS:
        at = to_cell(p.host(0), p.name(0))
        past = to_cell(p.host(p.past), p.name(p.past))
        partner = (rows.Item(at, mirror=True) if not p.partner else
                   rows.Item(hs[p.partner] if p.partner in hs else ours[p.partner]))
        for key, host in (("limit", at), ("past", past)):
            out[f"{key}_{p.id}"] = abutment.build(f"{key}_{p.id}", [[
                rows.Item(tap), rows.Item(host), partner, rows.Item(tap)]], in_rows=(0,))
    return out


@pytest.fixture(scope="module")
def past(shared_root):
    """The damaged taps of the first cases against NEAR (both rows, and beside each other) and
    every plant, in one KLayout run."""
    def go(out):
        cells = _cells()
        tap = _tap(cells)
        hs = rows.load_hs()
        test = [tap, _damaged_tap("amrail__tap_up5", dy=5), _damaged_tap("amrail__tap_sliver375", sliver=375)]
        return abutment.run(test, tap, out, threads=jobs(), hs=hs, names=NEAR, magic_arrays=(),
                            extra=_plant_arrays(cells, tap, hs) | _vgnd_arrays(tap))
    return run_once(shared_root, "abutment_past", go)


@pytest.fixture(scope="module")
def planted():
    """Each plant array's planted boundary (``host | partner``), by the array's key."""
    cells = _cells()
    arrs = _plant_arrays(cells, _tap(cells), rows.load_hs())
    return {k: abutment.boundary_name(a.groups[0], 2) for k, a in arrs.items()}


def _sides(b: str) -> list[str]:
    return [s.strip().removesuffix(" (MY)") for s in b.split("|")]


def _rules_at(res, cell, beside_damaged: bool = True):
    """Rules flagged at any boundary with ``cell`` (plain or mirrored) on one side (and, unless
    ``beside_damaged``, no damaged tap on the other), in the damaged taps' arrays (not the
    plants')."""
    errors = [k for a, v in res.by_array.items() if not a.startswith(PLANT_KEYS) for k in v]
    return {rule for rule, b in errors if cell in _sides(b) and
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


@needs_tools
@pytest.mark.parametrize("plant", PLANTS, ids=lambda p: p.id)
def test_one_layer_past_at_one_boundary_is_named(past, planted, plant):
    """The host one grid step past its limit at its right edge: the check reports that one
    boundary, under that layer's rule alone, and nothing anywhere else in the group."""
    got = past.by_array[f"past_{plant.id}"]
    where = planted[f"past_{plant.id}"]
    assert got, f"{plant.id}: nothing reported at {where}: the plant is not caught"
    assert set(got) == {(plant.label, where)}, \
        f"{plant.id}: reported {sorted(got)}, not {plant.label} at {where} alone"


@needs_tools
@pytest.mark.parametrize("plant", PLANTS, ids=lambda p: p.id)
def test_same_boundary_at_the_limit_is_clean(past, planted, plant):
    """The group without the plant (its host at the limit): no marker at any boundary."""
    got = past.by_array[f"limit_{plant.id}"]
    assert got == {}, f"{plant.id} at its limit ({planted[f'limit_{plant.id}']}): {got}"


@needs_tools
def test_past_run_maps_every_marker(past):
    """Every marker of the just-past run lies in a group, and the plants' markers lie in their
    own arrays only."""
    assert past.orphans == 0, abutment.report(past)
    planted = {k for k, v in past.by_array.items() if v and k.startswith(PLANT_KEYS)}
    assert planted == {f"past_{p.id}" for p in PLANTS} | {"vgnd_past"}, sorted(planted)


def test_plants_move_one_layer_at_one_edge():
    """Each host differs from its limit on one layer only, in shapes that end within nsd.1 of
    its right edge."""
    for p in PLANTS:
        a, b = p.host(0), p.host(p.past)
        diff = set(map(repr, a.shapes)) ^ set(map(repr, b.shapes))
        layers = {layer for layer, _ in a.shapes + b.shapes if repr((layer, _)) in diff}
        assert len(layers) == 1, (p.id, layers)
        moved = [r for layer, r in a.shapes + b.shapes if repr((layer, r)) in diff]
        assert all(a.boundary.x1 - EDGE_BAND <= r.x1 <= a.boundary.x1 for r in moved), p.id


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


@needs_tools
def test_rows_sharing_vgnd_are_checked(past):
    """The stubs 0.100 um above the bottom edge break poly.2 across the VGND joint of rows 1 and
    2 and nowhere else: the two-row array (rows 0 and 1, the arrays as they stood) does not see
    it; 0.105 um is at the limit and clean."""
    assert {rule for rule, _ in past.by_array["vgnd_past"]} == {"poly.2"}, abutment.report(past)
    assert past.by_array["vgnd_past_two_rows"] == {}, past.by_array["vgnd_past_two_rows"]
    assert past.by_array["vgnd_limit"] == {}, past.by_array["vgnd_limit"]


def test_the_third_row_shares_the_second_rows_vgnd():
    """Row 2 stands upright on the VGND rail of the flipped row 1 (y = 2 x ROW_H), rows 0 and 1
    share VPWR (y = ROW_H); a fourth row is refused."""
    c = to_cell(_drawing("tap"))
    for r, (y, flipped) in {0: (0, False), 1: (2 * rows.ROW_H, True), 2: (2 * rows.ROW_H, False)}.items():
        top = gdstk.Cell(f"t{r}")
        rows.place_row(top, [rows.Item(c)], r)
        ref = top.references[0]
        assert (round(ref.origin[1], 3), ref.x_reflection) == (round(y, 3), flipped), r
    with pytest.raises(ValueError):
        rows.place_row(gdstk.Cell("t3"), [rows.Item(c)], 3)
    with pytest.raises(ValueError):
        abutment.build("bad", [[rows.Item(c)]], in_rows=(0, 3))
