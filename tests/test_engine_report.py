"""The engine report's own parts (amrail.engine_report): the 'before' table it writes and reads
back, a cell the engine could not build kept with its reason, and why a packing found nothing
(engine.why_not_packed); a pin as a bar (route.draw.pin_bar)."""
from __future__ import annotations

import pytest

from amrail.engine import EngineReport, why_not_packed
from amrail.engine_report import BEFORE_HEAD, CaseRow, before_table, read_before, write_report
from amrail.route.draw import pin_bar
from amrail.route.model import Box


def _rows():
    a = EngineReport("amrail__a", sites=7, min_sites=7, attempts=[(7, "route", "sat", 1.0)])
    return [CaseRow("amrail__a", 11, 12.4, rep=a, gates=11, met1_um2=1.5, inner_um2=10.0),
            CaseRow("b", 26, 900.0, why="b: no packing/routing up to 34 sites (...)\nwhere ...")]


def test_before_table_reads_back(tmp_path):
    p = tmp_path / "before.md"
    p.write_text("# made by ...\n\n" + "\n".join(before_table(_rows())) + "\n\ntext after\n")
    got = read_before(p)
    assert got["amrail__a"] == dict(transistors=11, sites=7, cpu="12", met1=1.5, share=15.0, result="built")
    assert got["b"] == dict(transistors=26, sites=None, cpu="900", met1=None, share=None, result="not built")


def test_before_table_with_a_garbled_row_names_file_and_line(tmp_path):
    p = tmp_path / "before.md"
    lines = before_table(_rows())
    lines[3] = lines[3].replace("| 26 |", "| twenty-six |")
    p.write_text("# head\n\n" + "\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"{p}:6: unreadable row"):
        read_before(p)


def test_before_without_its_table_fails(tmp_path):
    p = tmp_path / "before.md"
    p.write_text("# head\n\n| cell | sites |\n|---|---|\n| a | 7 |\n")
    with pytest.raises(ValueError, match="no table headed"):
        read_before(p)
    assert BEFORE_HEAD not in p.read_text()


def test_report_keeps_a_cell_not_built_with_its_reason(tmp_path):
    before = {"amrail__a": dict(transistors=11, sites=9, cpu="40", met1=2.0, share=20.0, result="built"),
              "b": dict(transistors=26, sites=None, cpu=">900", met1=None, share=None, result="not built")}
    p = tmp_path / "engine.md"
    write_report(_rows(), p, before, "Before: a test table.")
    text = p.read_text()
    row_a = next(ln for ln in text.splitlines() if ln.startswith("| amrail__a |"))
    assert "| 7 | 9 | 12 | 40 | 1.50 (15.0 %) | 2.00 (20.0 %) |" in row_a
    row_b = next(ln for ln in text.splitlines() if ln.startswith("| b |"))
    assert "NOT BUILT" in row_b and "| >900 |" in row_b and "no packing/routing up to 34 sites" in row_b
    assert "### b" in text and "where ..." in text
    assert "Built: 1 of 2" in text


class _Col:
    def __init__(self, gate):
        self.gate = gate


def test_why_not_packed_names_the_crossing_left_without_a_gap():
    """Two nets whose only window is the same gap: one of them is named, with its window."""
    cols = [_Col(g) for g in ("a", "b", "c")]
    needs = [(300, {("middle", "middle"): 400}), (300, {("middle", "middle"): 400})]
    cross = dict(crossings=[[0], [0, 1], [0]], cross_need=[0, 0, 0, 0])
    why = why_not_packed(needs, 1000, 10, cols, cross, ["n1", "n2", "n3"])
    assert "left without one" in why
    assert ("n1 (between a and b (gap 1))" in why) != ("n3 (between a and b (gap 1))" in why)
    assert "n2" not in why.split("left without one")[1]
    ok = dict(crossings=[[0], [1]], cross_need=[0, 0, 0, 0])
    assert "left without one" not in why_not_packed(needs, 1000, 10, cols, ok, ["n1", "n2"])


def test_why_not_packed_names_the_width_just_past():
    """The pads' least gaps and the fixed width one grid step over the cell's width, and at it."""
    cols = [_Col(g) for g in ("a", "b")]
    needs = [(200, {("middle", "middle"): 400, ("middle", "top"): 300})]
    assert "least gaps take 4.805 um of the 4.800 um (10 sites)" in why_not_packed(needs, 4505, 10, cols, {}, [])
    assert "least gaps" not in why_not_packed(needs, 4500, 10, cols, {}, [])


def test_pin_bar_is_the_li1_touching_the_access_point():
    """The bar holds the li1 that touches the access point (through other li1), cut into
    rectangles; a piece of the same net apart from it is not in it."""
    at = Box(155, 1580, 325, 1750)
    li = [Box(155, 1580, 325, 1750), Box(155, 1580, 1000, 1750), Box(830, 1000, 1000, 1750),
          Box(2000, 1000, 2170, 1750)]
    rects = pin_bar(li, at)
    area = sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in rects)
    assert area == 845 * 170 + 170 * 580
    assert all(r.x1 <= 1000 for r in rects)
    assert pin_bar([Box(2000, 1000, 2170, 1750)], at) == [type(rects[0])(155, 1580, 325, 1750)]
