"""Is any amrail cell a copy of a sky130_fd_sc_hs cell?  A KLayout (``klayout.db``) Region XOR.

Each amrail cell is compared with every hs cell of the same width (width of the
``areaid.standardc`` outline, 81/4, which equals the cell boundary in both libraries).  Both cells
are flattened and moved so that their outline's lower-left corner is at the origin; the hs cell is
taken as drawn (R0) and mirrored left-right (MY), since a mirrored copy is still a copy.  Two cells
are *equal* when the XOR is empty on every layer of :data:`XOR_LAYERS` (diffusion, tap, poly, li1,
met1).  The hs GDS is read at run time from ``$FLOW_HOME`` (see :func:`rows.hs_gds_path`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .rows import HS_PREFIX, STDC, hs_gds_path

XOR_LAYERS: tuple[tuple[int, int], ...] = ((65, 20), (65, 44), (66, 20), (67, 20), (68, 20))
ORIENTATIONS = ("R0", "MY")


@dataclass(frozen=True)
class XorResult:
    cell: str                         # amrail cell name (as in the GDS)
    width: float                      # um
    same_width: tuple[str, ...]       # hs cells of that width (all compared)
    equal: tuple[str, ...]            # those whose XOR is empty on every layer (in R0 or MY)
    min_diff: int                     # smallest XOR polygon count over the compared cells (-1: none)

    @property
    def any_equal(self) -> bool:
        return bool(self.equal)


def _load(path: str | Path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def _outline(ly, cell):
    import klayout.db as kdb
    li = ly.find_layer(*STDC)
    if li is None:
        return None
    r = kdb.Region(cell.begin_shapes_rec(li))
    return None if r.is_empty() else r.bbox()


def _regions(ly, cell) -> dict[tuple[int, int], "object"] | None:
    """Flattened regions of XOR_LAYERS, moved so the outline starts at (0, 0), in database units
    of 1 nm; None if the cell has no outline."""
    import klayout.db as kdb
    box = _outline(ly, cell)
    if box is None:
        return None
    scale = ly.dbu / 0.001                     # to 1 nm units whatever the file's dbu
    t = kdb.ICplxTrans(scale) * kdb.ICplxTrans(kdb.Trans(-box.left, -box.bottom))
    out = {}
    for lt in XOR_LAYERS:
        li = ly.find_layer(*lt)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[lt] = r.transformed(t).merged()
    w = round(box.width() * scale)
    out[("width",)] = w
    return out


def _mirror(regs: dict, width_nm: int) -> dict:
    import klayout.db as kdb
    t = kdb.Trans(kdb.Trans.M90, width_nm, 0)   # x -> W - x
    return {k: (v.transformed(t) if k != ("width",) else v) for k, v in regs.items()}


def xor_count(a: dict, b: dict) -> int:
    """Number of XOR polygons over XOR_LAYERS between two region sets (0: equal)."""
    return sum((a[lt] ^ b[lt]).count() for lt in XOR_LAYERS)


def xor_against(ours: str | Path, reference: str | Path, cells: list[str] | None = None,
                ref_prefix: str = "") -> dict[str, XorResult]:
    """Compare every cell of ``ours`` (or only ``cells``) that has an outline with every cell of
    ``reference`` whose name starts with ``ref_prefix`` and whose width is the same."""
    ly_a, ly_b = _load(ours), _load(reference)
    refs: dict[int, list[tuple[str, dict, dict]]] = {}
    for c in ly_b.each_cell():
        if not c.name.startswith(ref_prefix):
            continue
        r = _regions(ly_b, c)
        if r is None:
            continue
        w = r[("width",)]
        refs.setdefault(w, []).append((c.name, r, _mirror(r, w)))
    names = cells if cells is not None else [c.name for c in ly_a.each_cell()]
    out: dict[str, XorResult] = {}
    for n in names:
        c = ly_a.cell(n)
        if c is None:
            raise KeyError(f"cell {n} not in {ours}")
        r = _regions(ly_a, c)
        if r is None:
            if cells is not None:
                raise ValueError(f"cell {n} has no areaid.standardc {STDC} outline")
            continue
        w = r[("width",)]
        same, equal, best = [], [], -1
        for name, r0, rmy in refs.get(w, []):
            same.append(name)
            d = min(xor_count(r, r0), xor_count(r, rmy))
            best = d if best < 0 else min(best, d)
            if d == 0:
                equal.append(name)
        out[n] = XorResult(n, w / 1000, tuple(same), tuple(equal), best)
    return out


def xor_against_hs(ours: str | Path, cells: list[str] | None = None,
                   hs_gds: str | Path | None = None) -> dict[str, XorResult]:
    """:func:`xor_against` with the sky130_fd_sc_hs GDS (read at run time) as reference."""
    return xor_against(ours, hs_gds or hs_gds_path(), cells, ref_prefix=HS_PREFIX)
