"""Signal met1 of every library cell against the spec's targets (spec.toml [cells]): in the
sky130hs flow met1 is the block router's first layer, so a cell of fewer than
``met1_small_transistors`` transistors draws none between its rails, and a larger one at most
``met1_share_max`` of the area between them (amrail.verify.density).  Each cell is measured as
built; a cell above its target stands in unmet.toml with this test as its measure.

The gate's limits are planted: a share just past and just inside the limit, a small cell with
one met1 landing, the transistor count at the boundary."""
from __future__ import annotations

import pytest

from amrail import spec
from amrail.cells.registry import all_cells
from amrail.verify import density

CELLS = all_cells()
NAMES = [c.name for c in CELLS]
SPEC = spec.load().cells
SMALL, SHARE = SPEC.met1_small_transistors, SPEC.met1_share_max
EPS = 1e-3


@pytest.fixture(scope="module")
def figures():
    return {c.name: density.drawing_met1(c.draw()) for c in CELLS}


def verdict(c, fig: density.Met1Figure) -> list[str]:
    """The gate on cell ``c``: its drawing measured no transistor while the cell has some (every
    kind but fill and tap: the measure read nothing), or the spec's target not met."""
    if c.kind not in ("fill", "tap") and fig.gates == 0:
        return [f"{c.name}: the drawing measures no transistor (a {c.kind} cell has some)"]
    return fig.problems(SMALL, SHARE)


@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_signal_met1_meets_target(figures, name):
    fig = figures[name]
    assert verdict(next(c for c in CELLS if c.name == name), fig) == []


@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_the_measure_reads_the_drawing(figures, name):
    """The figure is the drawing's met1 between the rails: a met1 square added in the band adds
    its area, one on a rail adds none."""
    c = {x.name: x for x in CELLS}[name]
    d = c.draw()
    base = figures[name].met1_um2
    from amrail.geom import Rect
    x = d.boundary.x1 // 2
    d.add("met1", Rect(x - 100, 1500, x + 100, 1700))
    band = density.drawing_signal_met1_um2(d)
    assert band >= base - EPS and band <= base + 0.04 + EPS
    d2 = c.draw()
    d2.add("met1", Rect(x - 100, -200, x + 100, 0))
    assert density.drawing_signal_met1_um2(d2) == pytest.approx(base, abs=EPS)


# ------------------------------------------------------------------ planted cases

INNER = density.inner_area_um2(10 * 480)


@pytest.mark.parametrize("share, flagged", [(SHARE * (1 + EPS), True), (SHARE * (1 - EPS), False),
                                            (SHARE, False)])
def test_share_past_the_limit_is_flagged(share, flagged):
    fig = density.Met1Figure("planted", SMALL + 2, share * INNER, INNER)
    assert bool(fig.problems(SMALL, SHARE)) == flagged


@pytest.mark.parametrize("gates, met1, flagged", [
    (SMALL - 1, 0.0, False),                  # small, none: met
    (SMALL - 1, 0.0529, True),                # small, one mcon landing (0.23 x 0.23): not met
    (SMALL, 0.0529, False),                   # at the boundary the share rule applies
])
def test_small_cells_draw_no_met1(gates, met1, flagged):
    fig = density.Met1Figure("planted", gates, met1, INNER)
    assert bool(fig.problems(SMALL, SHARE)) == flagged


@pytest.mark.needs("$FLOW_HOME")
def test_hs_figures_are_read_from_the_platform():
    """The hs side of the engine report: fa_1 draws a little signal met1, mux4_1 and and2_1 none."""
    cells = {c[0].removeprefix("sky130_fd_sc_hs__"): c for c in density._hs_cells(str(density.hs_gds_path()))}
    assert cells["fa_1"][3] > 0.3 and cells["fa_1"][3] < 1.0
    assert cells["mux4_1"][3] == 0 and cells["and2_1"][3] == 0
    name, gates, sites, _ = density.nearest_hs(cells["fa_1"][1], cells["fa_1"][2])
    assert name.endswith("__fa_1") or gates == cells["fa_1"][1]
