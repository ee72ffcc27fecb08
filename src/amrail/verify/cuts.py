"""Contact and via cuts are exact squares of their rule's size: licon1 licon.1, mcon ct.1,
via via.1a (the rules table).

Neither DRC tool judges every side of these rules: Magic has no maximum cut size at all, and the
kit's KLayout deck checks a too-large mcon and via (ct.1, via.1a) but no too-large licon.  So
this check reads the cut layers of a GDS itself: per cell, the merged shapes of each cut layer
(two touching or overlapping cuts merge into one larger cut) must each be a box of exactly the
rule's width and height.

    cut_problems(gds) -> {cell: [finding, ...]}     (cells with no finding left out)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..layers import gds as gds_layer
from ..rules import R

CUTS = {"licon1": "licon.1", "mcon": "ct.1", "via": "via.1a"}


def cut_problems(gds: str | Path, cells: list[str] | None = None) -> dict[str, list[str]]:
    """Every cut of every cell (``cells``: those only) that is not an exact square of its
    rule's size, named by cell, layer, rule and position (um).  ValueError naming the file
    when it is missing or does not read, or when a cell of ``cells`` is not in it (a cell
    that is not there has no cut to judge, and passes nothing)."""
    if not Path(gds).is_file():
        raise ValueError(f"GDS file not found: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ValueError(f"GDS {gds} does not read: {e}") from None
    absent = sorted(set(cells or ()) - {c.name for c in ly.each_cell()})
    if absent:
        raise ValueError(f"GDS {gds} has no cell {', '.join(absent)}")
    dbu_nm = round(ly.dbu * 1000, 6)
    out: dict[str, list[str]] = {}
    for cell in ly.each_cell():
        if cells is not None and cell.name not in cells:
            continue
        found = []
        for name, rule in CUTS.items():
            layer, dtype = gds_layer(name)
            li = ly.find_layer(layer, dtype)
            if li is None:
                continue
            size = round(R[rule] / dbu_nm)
            for poly in kdb.Region(cell.begin_shapes_rec(li)).merged().each():
                b = poly.bbox()
                if not poly.is_box() or b.width() != size or b.height() != size:
                    um = ly.dbu
                    found.append(f"{cell.name}: {name} at ({b.left * um:.3f}, {b.bottom * um:.3f}) is "
                                 f"{b.width() * um:.3f} x {b.height() * um:.3f}"
                                 f"{'' if poly.is_box() else ' (not a box)'}, {rule} wants "
                                 f"{R[rule] / 1000:.3f} x {R[rule] / 1000:.3f}")
        if found:
            out[cell.name] = found
    return out
