"""Cuts are exact squares (amrail.verify.cuts): every licon1, mcon and via of every library
cell is a box of its rule's size (licon.1, ct.1, via.1a).  The DRC tools leave sides of these
rules unchecked (Magic has no maximum cut size, the kit's KLayout deck no maximum licon:
tests/test_rules.py), so this check judges both sides itself; one cut of one cell one grid step
past on each side, and two cuts merged into one, are each the only finding."""
from __future__ import annotations

import copy

import pytest

from amrail.build import draw_all
from amrail.cells.registry import all_cells
from amrail.geom import Rect
from amrail.rules import GRID_NM, R
from amrail.verify.cuts import CUTS, cut_problems
from amrail.writer.gds import cell_name, write_gds

NAMES = [c.name for c in all_cells()]


@pytest.fixture(scope="module")
def library_gds(tmp_path_factory):
    return write_gds(draw_all(), tmp_path_factory.mktemp("cuts") / "amrail.gds")


@pytest.mark.parametrize("name", NAMES)
def test_every_cut_is_an_exact_square(library_gds, name):
    assert cut_problems(library_gds, [cell_name(name)]) == {}


def _with_via(d):
    """inv_1 has no via: one of the right size on its VGND rail, so that a via can be planted."""
    s = R["via.1a"]
    d.add("via", Rect(400, 0, 400 + s, s))
    return d


# (layer, which edge moves, by how much): each side of the size, in x and in y
PLANTS = [(layer, edge, delta) for layer in CUTS for edge in ("x1", "y1") for delta in (GRID_NM, -GRID_NM)]


@pytest.mark.parametrize("layer, edge, delta", PLANTS,
                         ids=[f"{l}-{'w' if e == 'x1' else 'h'}{'+' if d > 0 else '-'}{abs(d)}nm" for l, e, d in PLANTS])
def test_one_cut_one_grid_step_off_is_the_only_finding(tmp_path, layer, edge, delta):
    good = _with_via(next(c for c in all_cells() if c.name == "inv_1").draw())
    bad = copy.deepcopy(good)
    k = next(i for i, (l, _) in enumerate(bad.shapes) if l == layer)
    r = bad.shapes[k][1]
    bad.shapes[k] = (layer, Rect(r.x0, r.y0, r.x1 + (delta if edge == "x1" else 0),
                                 r.y1 + (delta if edge == "y1" else 0)))
    ok = cut_problems(write_gds([good], tmp_path / "good.gds"))
    got = cut_problems(write_gds([bad], tmp_path / "bad.gds"))
    assert ok == {}, ok
    assert list(got) == ["amrail__inv_1"] and len(got["amrail__inv_1"]) == 1, got
    assert f"amrail__inv_1: {layer} at ({r.x0 / 1000:.3f}, {r.y0 / 1000:.3f})" in got["amrail__inv_1"][0], got
    assert CUTS[layer] in got["amrail__inv_1"][0], got


def test_two_touching_cuts_merge_into_one_finding(tmp_path):
    d = next(c for c in all_cells() if c.name == "inv_1").draw()
    r = d.on("licon1")[0]
    d.add("licon1", Rect(r.x1, r.y0, r.x1 + r.w, r.y1))      # a second square abutting the first
    got = cut_problems(write_gds([d], tmp_path / "bad.gds"))
    assert len(got.get("amrail__inv_1", [])) == 1 and "0.340 x 0.170" in got["amrail__inv_1"][0], got
