"""Marker boxes of a KLayout DRC report, for attributing the results of one run over a container
cell to the arrays it holds (by position).

The kit deck runs hierarchically: a report item sits in the cell where the deck found it, with
coordinates of that cell, and the report records how that cell is placed in its parents.  Boxes are
therefore mapped through every recorded reference path up to the report's top cell."""
from __future__ import annotations

from pathlib import Path
from typing import Callable

Box = tuple[float, float, float, float]      # x0, y0, x1, y1 in um, in the top cell
NAN_BOX: Box = (float("nan"),) * 4


def _value_box(v):
    for kind in ("box", "polygon", "edge", "edge_pair", "path"):
        if getattr(v, "is_" + kind)():
            return getattr(v, kind)().bbox()
    return None


def klayout_boxes(report: str | Path) -> list[tuple[str, Box]]:
    """(category name, bbox in um in the top cell) for every item of a ``.lyrdb`` report, once per
    placement of the item's cell in the top cell (an item in a cell placed twice gives two boxes).

    An item without geometry, or in a cell the report cannot place in its top cell, is returned
    with ``NAN_BOX`` so that no owner can claim it."""
    import klayout.db as kdb
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(report))
    top = db.top_cell_name
    paths: dict[int, list] = {}

    def to_top(cell_id: int, seen: tuple[int, ...] = ()) -> list:
        if cell_id in paths:
            return paths[cell_id]
        cell = db.cell_by_id(cell_id)
        if cell is None or cell_id in seen:
            return []
        if cell.name() == top:
            out = [kdb.DCplxTrans()]
        else:
            out = []
            for ref in cell.each_reference():
                for up in to_top(ref.parent_cell_id, seen + (cell_id,)):
                    out.append(up * ref.trans)
        paths[cell_id] = out
        return out

    result: list[tuple[str, Box]] = []
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name().strip("'\"")
        box = None
        for v in item.each_value():
            b = _value_box(v)
            if b is not None:
                box = b if box is None else box + b
        ts = to_top(item.cell_id()) if box is not None else []
        if not ts:
            result.append((name, NAN_BOX))
        for t in ts:
            b = t * box
            result.append((name, (b.left, b.bottom, b.right, b.top)))
    return result


def attribute(boxes: list[tuple[str, Box]], owner: Callable[[float, float], str | None]
              ) -> tuple[dict[str, dict[str, int]], list[tuple[str, Box]]]:
    """Count markers per owner (``owner(x, y)`` of the box centre) and rule.

    Returns (owner -> rule -> count, markers that no owner claims)."""
    per: dict[str, dict[str, int]] = {}
    orphans: list[tuple[str, Box]] = []
    for rule, b in boxes:
        cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        o = owner(cx, cy) if cx == cx and cy == cy else None
        if o is None:
            orphans.append((rule, b))
            continue
        r = per.setdefault(o, {})
        r[rule] = r.get(rule, 0) + 1
    return per, orphans
