"""Check arrays for the per-cell layout chain, built with gdstk (pure: cells in, cells out).

For every cell under test two arrays are built:

* ``between taps``: ``tap | X | tap`` with our tap cell, one row;
* ``abutment``: three rows, the second placed as in a real placement (origin at y = 2*ROW_H,
  mirrored about the x axis, MX), sharing the VPWR rail with the first, and the third upright
  at y = 2*ROW_H, sharing the VGND rail with the second.  Each row holds X next to itself, X
  mirrored left-right (MY) next to X, X between sky130_fd_sc_hs cells (``inv_1``, ``nand2_1``),
  and both tap cells (ours and the kit's ``tapvpwrvgnd_1``).  The second row holds the same
  items in reverse order, so that X sits over different neighbours in both joints.  A tap is inserted wherever the
  distance from the last tap would exceed ``template.TAP_MAX_DISTANCE``.

The kit cells come from the sky130hs GDS read at run time (:func:`load_hs`); the libraries built
here are written to a build/ or temporary folder only, never into the repository.
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk

from .. import template as T
from .tools import ToolError

HS_PREFIX = "sky130_fd_sc_hs__"
HS_TAP = HS_PREFIX + "tapvpwrvgnd_1"
HS_NEIGHBOURS = (HS_PREFIX + "inv_1", HS_PREFIX + "nand2_1")
TAP = "amrail__tap"
ROW_H = T.ROW_H / 1000
STDC = (81, 4)             # areaid.standardc: equals the cell boundary in both libraries
CHECK_PREFIX = "amrail_chk__"
CONTAINER = CHECK_PREFIX + "all"
GAP = 10.0                 # um between arrays in the container


def hs_gds_path() -> Path:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise ToolError("hs", "environment variable FLOW_HOME is not set")
    p = Path(flow) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    if not p.is_file():
        raise ToolError("hs", f"sky130_fd_sc_hs GDS not found: {p}")
    return p


@lru_cache(maxsize=4)
def _load(path: str) -> dict[str, gdstk.Cell]:
    if not Path(path).is_file():
        raise ToolError("hs", f"GDS file not found: {path}")
    try:
        cells = {c.name: c for c in gdstk.read_gds(path).cells}
    except (OSError, RuntimeError) as e:
        raise ToolError("hs", f"GDS {path} does not read: {e}") from None
    if not any(c.polygons for c in cells.values()):
        raise ToolError("hs", f"GDS {path} holds no cell with a shape")
    return cells


def load_hs(path: str | Path | None = None) -> dict[str, gdstk.Cell]:
    """name -> cell of the sky130_fd_sc_hs GDS (read at run time, cached per path); ToolError
    naming the file when it is missing, does not read, or holds no cell with a shape."""
    return _load(str(Path(path or hs_gds_path()).resolve()))


def outline(cell: gdstk.Cell) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) of the cell's areaid.standardc shape(s), in um."""
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=STDC[0], datatype=STDC[1], depth=0)]
    if not boxes:
        raise ValueError(f"cell {cell.name} has no areaid.standardc {STDC} shape")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def width(cell: gdstk.Cell) -> float:
    x0, _, x1, _ = outline(cell)
    return round(x1 - x0, 3)


@dataclass(frozen=True)
class Item:
    cell: gdstk.Cell
    mirror: bool = False        # MY: mirrored left-right

    @property
    def width(self) -> float:
        return width(self.cell)

    @property
    def is_tap(self) -> bool:
        return self.cell.name in (TAP, HS_TAP)


@dataclass(frozen=True)
class Placed:
    cell: str
    row: int                    # 0: upright at y=0; 1: MX at y=2*ROW_H; 2: upright at y=2*ROW_H
    mirror: bool                # MY
    x0: float
    x1: float


def place_row(top: gdstk.Cell, items: list[Item], row: int, x0: float = 0.0,
              record: list[Placed] | None = None) -> float:
    """Place ``items`` side by side from ``x0``; row 0 upright at y=0, row 1 MX at y=2*ROW_H
    (sharing the VPWR rail at y=ROW_H with row 0), row 2 upright at y=2*ROW_H (sharing the VGND
    rail at y=2*ROW_H with row 1).  Returns the x of the row's right end; every placement is
    appended to ``record`` if given."""
    if row not in (0, 1, 2):
        raise ValueError(f"row must be 0, 1 or 2, not {row}")
    x = x0
    for it in items:
        w = it.width
        ox = outline(it.cell)[0]
        if row in (0, 2):
            y = 0 if row == 0 else 2 * ROW_H
            if it.mirror:   # MY: rotation pi of an MX reference
                ref = gdstk.Reference(it.cell, (x + w + ox, y), rotation=math.pi, x_reflection=True)
            else:
                ref = gdstk.Reference(it.cell, (x - ox, y))
        else:
            y = 2 * ROW_H
            if it.mirror:   # MX and MY: rotation pi
                ref = gdstk.Reference(it.cell, (x + w + ox, y), rotation=math.pi)
            else:           # MX
                ref = gdstk.Reference(it.cell, (x - ox, y), x_reflection=True)
        top.add(ref)
        if record is not None:
            record.append(Placed(it.cell.name, row, it.mirror, x, round(x + w, 3)))
        x = round(x + w, 3)
    return x


def with_taps(items: list[Item], taps: list[gdstk.Cell],
              max_distance: float = T.TAP_MAX_DISTANCE / 1000) -> list[Item]:
    """``items`` framed by taps, with taps (taken in turn from ``taps``) inserted so that the
    stretch between two consecutive tap centres is at most ``max_distance`` (the template's tap
    policy) wherever a single item allows it."""
    k = 0

    def next_tap() -> Item:
        nonlocal k
        t = Item(taps[k % len(taps)])
        k += 1
        return t

    out: list[Item] = []
    span = 0.0                        # from the last tap centre to the current x
    for it in items:
        if not out and not it.is_tap:
            out.append(next_tap())
            span = out[-1].width / 2
        if it.is_tap:
            out.append(it)
            span = it.width / 2
            continue
        closing = width(taps[k % len(taps)]) / 2
        if span + it.width + closing > max_distance + 1e-9 and not out[-1].is_tap:
            out.append(next_tap())
            span = out[-1].width / 2
        out.append(it)
        span += it.width
    if not out or not out[-1].is_tap:
        out.append(next_tap())
    return out


def tap_problems(items: list[Item], max_distance: float = T.TAP_MAX_DISTANCE / 1000) -> list[str]:
    """The tap-distance gate of a row: it starts and ends with a tap, and consecutive tap centres
    are at most ``max_distance`` (um) apart."""
    xs, x, bad = [], 0.0, []
    for it in items:
        if it.is_tap:
            xs.append(round(x + it.width / 2, 3))
        x = round(x + it.width, 3)
    if not items or not items[0].is_tap or not items[-1].is_tap:
        bad.append("the row does not start and end with a tap")
    bad += [f"taps at x {a:.3f} and {b:.3f} um are {b - a:.3f} um apart (at most {max_distance:g})"
            for a, b in zip(xs, xs[1:]) if b - a > max_distance + 1e-9]
    return bad


def between_taps(cell: gdstk.Cell, tap: gdstk.Cell, name: str,
                 record: list[Placed] | None = None) -> gdstk.Cell:
    """``tap | cell | tap`` in one upright row."""
    top = gdstk.Cell(name)
    place_row(top, [Item(tap), Item(cell), Item(tap)], 0, record=record)
    return top


def abutment_items(cell: gdstk.Cell, tap: gdstk.Cell, hs: dict[str, gdstk.Cell]) -> list[Item]:
    """One row's neighbours for ``cell``, before tap insertion."""
    inv, nand = (hs[n] for n in HS_NEIGHBOURS)
    X, Xm = Item(cell), Item(cell, mirror=True)
    return [Item(tap), X, X, Xm, X, Item(hs[HS_TAP]), Item(inv), X, Item(nand), Xm, Item(inv), Item(tap)]


def abutment_array(cell: gdstk.Cell, tap: gdstk.Cell, hs: dict[str, gdstk.Cell],
                   name: str, record: list[Placed] | None = None) -> gdstk.Cell:
    """Three rows of ``cell`` next to itself, mirrored, and hs cells: the second MX, sharing
    VPWR with the first; the third upright, sharing VGND with the second."""
    taps = [tap, hs[HS_TAP]]
    row = abutment_items(cell, tap, hs)
    top = gdstk.Cell(name)
    place_row(top, with_taps(row, taps), 0, record=record)
    place_row(top, with_taps(row[::-1], taps), 1, record=record)
    place_row(top, with_taps(row, taps), 2, record=record)
    return top


def hs_reference(hs: dict[str, gdstk.Cell], name: str = CHECK_PREFIX + "hs_reference",
                 record: list[Placed] | None = None) -> gdstk.Cell:
    """Control array of kit cells only (tap, inv_1, nand2_1, mirrored, two rows): whatever a deck
    reports here is the deck's or the kit's, not ours."""
    inv, nand = (hs[n] for n in HS_NEIGHBOURS)
    row = [Item(hs[HS_TAP]), Item(inv), Item(nand), Item(inv, True), Item(nand, True), Item(hs[HS_TAP])]
    top = gdstk.Cell(name)
    place_row(top, row, 0, record=record)
    place_row(top, row[::-1], 1, record=record)
    return top


@dataclass
class CellArrays:
    cell: str                   # amrail__<name>
    taps: str                   # name of the between-taps array
    abut: str                   # name of the abutment array


@dataclass
class CheckSet:
    library: gdstk.Library
    container: str
    arrays: dict[str, CellArrays]                           # amrail cell name -> its arrays
    boxes: dict[str, tuple[float, float, float, float]]     # array name -> bbox in the container
    placed: dict[str, list[Placed]] = field(default_factory=dict)   # array -> its cells (array coords)
    origin: dict[str, tuple[float, float]] = field(default_factory=dict)  # array -> its origin in the container

    def where(self, array: str, x: float, y: float, tol: float = 0.2) -> str:
        """Which cells of ``array`` are at container point (x, y), in array coordinates: e.g.
        ``'row 0 x=1.440 y=1.660: amrail__tap | amrail__inv_1'`` (every cell within ``tol`` um
        of the point is named, so a marker near an edge names both neighbours)."""
        ox, oy = self.origin[array]
        ax, ay = x - ox, y - oy
        row = min(int(ay // ROW_H), 2)
        hit = [p for p in self.placed.get(array, []) if p.row == row and p.x0 - tol <= ax <= p.x1 + tol]
        names = " | ".join(p.cell + (" (MY)" if p.mirror else "") for p in hit)
        return f"row {row} x={ax:.3f} y={ay:.3f}: {names}"

    def owner(self, x: float, y: float, margin: float = GAP / 2) -> str | None:
        """The array whose bbox (grown by ``margin``) holds (x, y), or None."""
        for name, (x0, y0, x1, y1) in self.boxes.items():
            if x0 - margin <= x <= x1 + margin and y0 - margin <= y <= y1 + margin:
                return name
        return None


def check_set(cells: list[gdstk.Cell], tap: gdstk.Cell, hs: dict[str, gdstk.Cell] | None = None,
              extra: list[gdstk.Cell] = (), extra_placed: dict[str, list[Placed]] | None = None,
              hs_control: bool = True) -> CheckSet:
    """Library holding ``cells``, the kit cells used, both arrays per cell and one container
    (``amrail_chk__all``) with every array placed ``GAP`` apart, one above the other: first the
    kit-only control :func:`hs_reference` (if ``hs_control``), then per cell its between-taps and
    abutment arrays, then the ``extra`` arrays (e.g. negative controls; their placements may be
    given in ``extra_placed`` for :meth:`CheckSet.where`)."""
    hs = hs if hs is not None else load_hs()
    lib = gdstk.Library("amrail_check", unit=1e-6, precision=1e-9)
    have: dict[str, gdstk.Cell] = {}

    def add(c: gdstk.Cell) -> None:
        for d in list(c.dependencies(True)) + [c]:
            if d.name not in have:
                have[d.name] = d
                lib.add(d)
            elif have[d.name] is not d:
                raise ValueError(f"two different cells named {d.name}")

    arrays: dict[str, CellArrays] = {}
    placed: list[gdstk.Cell] = []
    records: dict[str, list[Placed]] = dict(extra_placed or {})
    if hs_control:
        placed.append(hs_reference(hs, record=records.setdefault(CHECK_PREFIX + "hs_reference", [])))
    for c in cells:
        base = CHECK_PREFIX + c.name.removeprefix("amrail__")
        a = CellArrays(c.name, base + "__taps", base + "__abut")
        placed += [between_taps(c, tap, a.taps, records.setdefault(a.taps, [])),
                   abutment_array(c, tap, hs, a.abut, records.setdefault(a.abut, []))]
        arrays[c.name] = a
    placed += list(extra)
    for c in cells + [tap]:
        add(c)
    container = gdstk.Cell(CONTAINER)
    boxes: dict[str, tuple[float, float, float, float]] = {}
    origin: dict[str, tuple[float, float]] = {}
    y = 0.0
    for arr in placed:
        if arr.name in boxes:
            raise ValueError(f"two arrays named {arr.name}")
        add(arr)
        (bx0, by0), (bx1, by1) = arr.bounding_box()
        dx, dy = round(-bx0, 3), round(y - by0, 3)
        container.add(gdstk.Reference(arr, (dx, dy)))
        origin[arr.name] = (dx, dy)
        boxes[arr.name] = (round(bx0 + dx, 3), round(by0 + dy, 3),
                           round(bx1 + dx, 3), round(by1 + dy, 3))
        y = round(boxes[arr.name][3] + GAP, 3)
    lib.add(container)
    return CheckSet(lib, CONTAINER, arrays, boxes, records, origin)


def write(cs: CheckSet, path: str | Path) -> Path:
    """Write the check library (deterministic bytes) to ``path`` (a build/ or temporary folder)."""
    import datetime
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cs.library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))
    return path
