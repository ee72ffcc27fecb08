"""Write Drawings to GDS with gdstk (deterministic bytes)."""
from __future__ import annotations

import datetime
from pathlib import Path
from typing import Iterable

import gdstk

from ..geom import Drawing
from ..layers import gds

PREFIX = "amrail__"
_STAMP = datetime.datetime(2026, 1, 1)


def cell_name(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


def to_cell(d: Drawing, name: str | None = None) -> gdstk.Cell:
    c = gdstk.Cell(cell_name(name or d.name))
    for layer, r in d.shapes:
        l, t = gds(layer)
        c.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                              layer=l, datatype=t))
    for lb in d.labels:
        l, t = gds(lb.layer)
        c.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=l, texttype=t))
    return c


def new_library() -> gdstk.Library:
    return gdstk.Library("amrail", unit=1e-6, precision=1e-9)


def write_gds(drawings: Iterable[Drawing], path: Path | str,
              extra_cells: Iterable[gdstk.Cell] = ()) -> Path:
    """Every drawing becomes a top cell of one GDS file."""
    lib = new_library()
    seen = set()
    for d in drawings:
        c = to_cell(d)
        if c.name in seen:
            raise ValueError(f"two cells named {c.name}")
        seen.add(c.name)
        lib.add(c)
    for c in extra_cells:
        lib.add(c)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=_STAMP)
    return path
