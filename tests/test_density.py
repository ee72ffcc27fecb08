"""Density measures of the engine report (verify.density, route.draw.gate_contact_channels),
the same way for our cells and for hs cells."""
from __future__ import annotations

import pytest

from amrail.cells.registry import all_cells
from amrail.geom import Drawing, Rect
from amrail.route.draw import gate_contact_channels
from amrail.route.model import Box
from amrail.verify import density as D

CELLS = {c.name: c for c in all_cells()}


@pytest.mark.parametrize("name, fingers", [("inv_1", 2), ("inv_2", 4), ("clkbuf_2", 6), ("fill_1", 0)])
def test_drawing_gates_count_fingers(name, fingers):
    assert D.drawing_gates(CELLS[name].draw()) == fingers


def test_gates_of_two_fingers_on_one_diffusion():
    d = Drawing("t")
    d.add("diff", Rect(0, 0, 1000, 500))
    d.add("poly", Rect(200, -130, 350, 630))
    d.add("poly", Rect(600, -130, 750, 630))
    assert D.drawing_gates(d) == 2
    d.add("poly", Rect(200, 630, 750, 800))          # joined above the diffusion: still two gates
    assert D.drawing_gates(d) == 2


def test_met1_area_is_merged():
    assert D.met1_area_um2([Box(0, 0, 1000, 1000), Box(500, 0, 1500, 1000)]) == pytest.approx(1.5)


def test_gate_contacts_by_channel():
    """Each gate licon counts in the channel whose licon height is nearest: under the n row, in
    its hole, between the rows, in the p row's hole, over the p row (one of each; the middle
    one twice, 5 nm off its height either way)."""
    d = Drawing("t")
    for x, y in ((0, 340), (0, 925), (0, 1590), (600, 1600), (0, 2405), (0, 2990)):
        d.add("poly", Rect(x, y - 135, x + 270, y + 135))
        d.add("licon1", Rect(x + 50, y - 85, x + 220, y + 85))
    d.add("licon1", Rect(1000, 500, 1170, 670))      # a diffusion contact: not counted
    assert gate_contact_channels(d) == {"bottom": 1, "lower": 1, "middle": 2, "upper": 1, "top": 1}


@pytest.mark.needs("$FLOW_HOME")
def test_hs_medians_by_size():
    m = D.hs_medians()
    assert set(m) == set(D.BUCKETS)
    assert sum(n for _, n in m.values()) > 300                     # every hs cell with a gate
    assert all(0.5 < v < 2.5 for v, _ in m.values()), m
    assert D.bucket(9) == (1, 9) and D.bucket(10) == (10, 19) and D.bucket(45) == (30, 10 ** 6)
