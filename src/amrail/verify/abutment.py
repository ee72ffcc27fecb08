"""The all-pairs abutment regression: every amrail cell between every cell of
sky130_fd_sc_hs that has a layout (one row ``X | h1 | X | h2 | ... | X`` per amrail cell X: its
left edge against each hs cell's right edge, its right edge against each one's left edge, each
hs cell placed once), in a normal row and the flipped row above it (MX, sharing VPWR); and
beside every amrail cell (itself too), plain and mirrored, each pair framed by amrail taps, in
those two rows and a normal row above them (sharing VGND with the flipped row).  Groups stand
GROUP_GAP apart so that each marker of a DRC run belongs to one group, and :func:`attribute`
maps it back to the boundary it sits on.

Pure layout (gdstk cells in, cells out); verify.klayout_drc and verify.magic_batch run the decks.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import klayout_drc, layers, markers, rows
from .magic_batch import run_batch
from .rows import Item

GROUP_GAP = 2.0            # um between groups: n-wells (0.19 beyond each cell) keep nwell.2a (1.27)
PREFIX = "amrail_abut__"


@dataclass(frozen=True)
class Group:
    """One group of a row: its items left to right, and where it stands (um, array coordinates)."""
    items: tuple               # (cell name, mirrored) left to right
    x0: float
    bounds: tuple              # x of each boundary between neighbouring items

    @property
    def x1(self) -> float:
        return self.bounds[-1]


@dataclass
class Array:
    cell: gdstk.Cell
    groups: list = field(default_factory=list)      # Group, in x order (every row holds them)
    rows: tuple = (0, 1, 2)                         # 0: upright at y=0; 1: MX above, sharing VPWR;
                                                    # 2: upright above that, sharing VGND


def hs_with_layout(hs: dict[str, gdstk.Cell]) -> list[str]:
    """The sky130_fd_sc_hs cells that have a layout (any polygon), by name; ValueError when
    there is none (no neighbour to abut is no pass)."""
    out = sorted(n for n, c in hs.items() if n.startswith(rows.HS_PREFIX) and c.get_polygons())
    if not out:
        raise ValueError(f"no {rows.HS_PREFIX}* cell with a layout among {len(hs)} cells")
    return out


def _place(top: gdstk.Cell, items: list[Item], x0: float, in_rows: tuple = (0, 1, 2)) -> tuple[float, ...]:
    """The rows of one group (rows.place_row): upright at y=0, MX at y=2*ROW_H, upright at
    y=2*ROW_H."""
    for r in in_rows:
        rows.place_row(top, items, r, x0)
    bounds, x = [x0], x0
    for it in items:
        x = round(x + it.width, 3)
        bounds.append(x)
    return tuple(bounds)


def build(name: str, groups: list[list[Item]], in_rows: tuple = (0, 1, 2)) -> Array:
    """An array of ``groups`` side by side, GROUP_GAP apart, in a normal row, a flipped row
    sharing its VPWR and a normal row sharing the flipped row's VGND (or only in the rows
    ``in_rows`` names: (0,) puts each boundary of a group in the layout once)."""
    if not in_rows or set(in_rows) - {0, 1, 2}:
        raise ValueError(f"rows must be among 0, 1 and 2, not {in_rows}")
    top = gdstk.Cell(PREFIX + name)
    arr = Array(top, rows=tuple(in_rows))
    x = 0.0
    for items in groups:
        b = _place(top, items, x, arr.rows)
        arr.groups.append(Group(tuple((it.cell.name, it.mirror) for it in items), x, b))
        x = round(b[-1] + GROUP_GAP, 3)
    return arr


def hs_groups(cell: gdstk.Cell, tap: gdstk.Cell, hs: dict[str, gdstk.Cell],
              names: list[str]) -> list[list[Item]]:
    """One group ``cell | h1 | cell | h2 | ... | hN | cell`` over the hs cells of ``names``: the
    amrail cell's right edge against each h's left edge and its left edge against each h's right
    edge, each hs cell placed once (``tap`` is not used: the tap's own group puts it beside every
    hs cell)."""
    items = [Item(cell)]
    for n in names:
        items += [Item(hs[n]), Item(cell)]
    return [items]


def pair_groups(cells: list[gdstk.Cell], tap: gdstk.Cell) -> list[list[Item]]:
    """``tap | a | b | tap`` for every ordered pair of amrail cells, each plain or mirrored."""
    out = []
    for a in cells:
        for b in cells:
            for ma in (False, True):
                for mb in (False, True):
                    out.append([Item(tap), Item(a, ma), Item(b, mb), Item(tap)])
    return out


def attribute(arr: Array, x: float, y: float) -> tuple[Group, int] | None:
    """The group a marker at (x, y) (array coordinates, um) belongs to and the boundary nearest
    to it (index into Group.bounds: 1 is between the first and second item); None outside."""
    for g in arr.groups:
        if g.x0 - GROUP_GAP / 2 <= x <= g.x1 + GROUP_GAP / 2:
            k = min(range(len(g.bounds)), key=lambda i: abs(g.bounds[i] - x))
            return g, k
    return None


def boundary_name(g: Group, k: int) -> str:
    """'left | right': the items on both sides of boundary k of a group."""
    def nm(i):
        n, m = g.items[i]
        return n + (" (MY)" if m else "")
    if k <= 0:
        return f"| {nm(0)}"
    if k >= len(g.items):
        return f"{nm(len(g.items) - 1)} |"
    return f"{nm(k - 1)} | {nm(k)}"


# ------------------------------------------------------------------ the run

@dataclass
class Result:
    pairs: int                                    # boundaries checked (each row counts once)
    groups: int
    errors: dict = field(default_factory=dict)    # (rule, boundary) -> markers
    orphans: int = 0                              # markers outside every group
    seconds: float = 0.0
    magic: dict = field(default_factory=dict)     # array -> Magic drc(full) by rule
    by_array: dict = field(default_factory=dict)  # array (arrays' key) -> {(rule, boundary): markers}


def arrays_for(cells: list[gdstk.Cell], tap: gdstk.Cell, hs: dict[str, gdstk.Cell],
               names: list[str] | None = None) -> dict[str, Array]:
    """One array per amrail cell against the hs cells (``names``: all with a layout), and one of
    every amrail pair."""
    names = names if names is not None else hs_with_layout(hs)
    # the hs groups in the rows sharing VPWR; the pairs also in the row above, so that every
    # amrail cell and pair, plain and mirrored, meets its mirror image across a VGND rail (the
    # hs groups would add only hs cells over hs cells there, at twice the cost of the check)
    out = {c.name: build(c.name.removeprefix("amrail__"), hs_groups(c, tap, hs, names), in_rows=(0, 1))
           for c in cells}
    out["pairs"] = build("pairs", pair_groups(cells, tap))
    return out


def run(cells: list[gdstk.Cell], tap: gdstk.Cell, out, threads: int = 1,
        hs: dict[str, gdstk.Cell] | None = None, names: list[str] | None = None,
        magic_arrays: tuple[str, ...] = ("pairs",), extra: dict[str, Array] | None = None) -> Result:
    """Every array of :func:`arrays_for` (and the ``extra`` arrays, by key) through :func:`check`."""
    hs = hs if hs is not None else rows.load_hs()
    arrs = arrays_for(cells, tap, hs, names)
    for k, a in (extra or {}).items():
        if k in arrs:
            raise ValueError(f"two arrays keyed {k}")
        arrs[k] = a
    return check(arrs, tap, out, threads, hs, magic_arrays)


def check(arrs: dict[str, Array], tap: gdstk.Cell, out, threads: int = 1,
          hs: dict[str, gdstk.Cell] | None = None, magic_arrays: tuple[str, ...] = ()) -> Result:
    """Every array in one container (rows.check_set), the kit's KLayout deck over it
    (``threads``) and Magic drc(full) on ``magic_arrays``; every marker mapped to its group's
    boundary, counted over all arrays and per array."""
    t0 = time.perf_counter()
    out = Path(out)
    hs = hs if hs is not None else rows.load_hs()
    by_name = {a.cell.name: (k, a) for k, a in arrs.items()}
    cs = rows.check_set([], tap, hs, extra=[a.cell for a in arrs.values()], hs_control=False)
    gds = rows.write(cs, out / "abutment.gds")
    unk = layers.unknown_layers(gds)
    if unk:
        raise RuntimeError(f"unknown layers in {gds}: {unk}")
    kl = klayout_drc.drc(gds, cs.container, out / "klayout", threads=threads)
    res = Result(pairs=sum(len(a.rows) * (len(g.items) - 1) for a in arrs.values() for g in a.groups),
                 groups=sum(len(a.groups) for a in arrs.values()),
                 by_array={k: {} for k in arrs})
    for rule, box in markers.klayout_boxes(kl.report):
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        owner = cs.owner(cx, cy)
        hit = None
        if owner in by_name:
            ox, oy = cs.origin[owner]
            hit = attribute(by_name[owner][1], cx - ox, cy - oy)
        if hit is None:
            res.orphans += 1
            continue
        k = (rule, boundary_name(*hit))
        res.errors[k] = res.errors.get(k, 0) + 1
        mine = res.by_array[by_name[owner][0]]
        mine[k] = mine.get(k, 0) + 1
    if magic_arrays:
        # Magic reads only these arrays (a GDS of their own): reading every array costs minutes
        ms = rows.check_set([], tap, hs, extra=[arrs[k].cell for k in magic_arrays], hs_control=False)
        mres = run_batch(rows.write(ms, out / "abutment_magic.gds"),
                         [arrs[k].cell.name for k in magic_arrays], out / "magic", extract=False)
        res.magic = {k: mres[arrs[k].cell.name].drc_by_rule for k in magic_arrays}
    res.seconds = time.perf_counter() - t0
    return res


def report(res: Result) -> str:
    from .tools import revision
    lines = ["# All-pairs abutment", "",
             "Written by `python -m amrail.verify.abutment --out build/abutment --report "
             f"reports/abutment.md` (`make abutment`) at commit {revision(ignore=['reports/abutment.md'])}.", "",
             "Every amrail cell between every sky130_fd_sc_hs cell with a layout (one row per amrail "
             "cell X, `X | h1 | X | h2 | ... | X`: each hs cell on X's left and on its right) and beside "
             "every amrail cell, plain and "
             "mirrored (`tap | a | b | tap`), in a normal row and the flipped row above it (sharing "
             "VPWR), and the amrail pairs also in a normal row above that (sharing VGND with the "
             "flipped row) "
             "(`src/amrail/verify/abutment.py`); the kit's KLayout deck (feol, beol, offgrid) over all "
             "of it, every marker mapped to the boundary it sits on; Magic `drc(full)` on the amrail "
             "pairs (it sees wells, taps and latch-up; reading GDS it never sees drawn implants).", "",
             "| groups | boundaries checked | KLayout markers | outside every group | Magic (amrail pairs) | time (s) |",
             "|---|---|---|---|---|---|",
             f"| {res.groups} | {res.pairs} | {sum(res.errors.values())} | {res.orphans} | "
             f"{sum(sum(v.values()) for v in res.magic.values())} | {res.seconds:.0f} |", ""]
    if res.errors:
        lines += ["| rule | boundary | markers |", "|---|---|---|"]
        for (rule, b), n in sorted(res.errors.items()):
            lines.append(f"| {rule} | {b} | {n} |")
    else:
        lines.append("No errors by any rule at any boundary.")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse

    from ..cells.registry import all_cells
    from ..writer.gds import to_cell
    from .chain import jobs_default
    ap = argparse.ArgumentParser(prog="python -m amrail.verify.abutment")
    ap.add_argument("--out", type=Path, default=Path("build/abutment"))
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--jobs", type=int, default=jobs_default())
    a = ap.parse_args(argv)
    cells = [to_cell(c.draw()) for c in all_cells()]
    tap = next(c for c in cells if c.name == rows.TAP)
    res = run(cells, tap, a.out, threads=a.jobs)
    text = report(res)
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0 if not res.errors and not res.orphans and not any(res.magic.values()) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
