"""Re-simulation check of a Liberty file: for one arc of every logic cell,
simulate one table point again with a deck written here (one instance per
arc, 1 ps time step cap, not the characterisation bench) and compare the
four timing tables (cell_rise/fall, rise/fall_transition) read from the
Liberty text at that index point.  A table off by more than ``TOL`` fails.

The index point is chosen per arc (and so per corner) from the Liberty text
itself: the table grid point where the rise and fall values differ most, in
delay and in transition alike (see ``check_index``), so that tables swapped
rise for fall are off by more than ``TOL`` there and fail too.

    python -m amrail.char.check lib/amrail__tt_025C_1v80.lib --corner tt_025C_1v80
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..sim.ngspice import simulate, vdd as corner_vdd
from ..verify.tools import ToolError
from . import expr
from . import libparse as L
from .libedit import groups as _groups
from .netlists import Subckt

TOL = 0.10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))
MIN_SEPARATION = 1.5 * TOL   # rise vs fall at the check point, both pairs, both directions
MIN_VALUE = 0.010            # ns: a point with any of the four tables below this is not used


class CheckPointError(ValueError):
    """No table point of an arc separates rise from fall by MIN_SEPARATION."""


@dataclass(frozen=True)
class ArcPoint:
    cell: str             # short name (inv_1)
    pin: str
    out: str
    inverting: bool
    slew: float           # ns
    load: float           # pF
    side: tuple[tuple[str, int], ...] = ()    # other inputs held at these values
    when: str = ""                            # condition of the timing group ("" = none)
    index: tuple[int, int] = ()               # (slew index, load index) of (slew, load), 0-based


@dataclass(frozen=True)
class Finding:
    cell: str
    table: str
    slew: float
    load: float
    table_value: float
    simulated: float
    arc: str = ""         # "A -> Y" (and " when <cond>" for a conditional arc)
    corner: str = ""      # the corner (Liberty file) compared, when the caller names it

    @property
    def error(self) -> float:
        return abs(self.table_value - self.simulated) / abs(self.simulated)

    def __str__(self) -> str:
        where = " ".join(x for x in (f"{self.corner}:" if self.corner else "", self.cell,
                                     f"arc {self.arc}" if self.arc else "", self.table) if x)
        return (f"{where} @ ({self.slew:g} ns, {self.load:g} pF): "
                f"table {self.table_value:.4g} vs simulated {self.simulated:.4g} ns "
                f"({100 * self.error:.1f} %)")


def arc_name(p: "ArcPoint") -> str:
    """How a finding names an arc: "A -> Y", with " when <cond>" for a conditional one."""
    return f"{p.pin} -> {p.out}" + (f" when {p.when}" if p.when else "")


def separation(a: float, b: float) -> float:
    """min(|a/b - 1|, |b/a - 1|) of two positive values: how far apart a and b are seen
    from either side (a table swapped for the other is off by at least this)."""
    return abs(a - b) / max(a, b)


def rise_fall_separation(tabs: dict[str, L.Table], i: int, j: int) -> tuple[float, float] | None:
    """(cell_rise vs cell_fall, rise_transition vs fall_transition) separation at the grid
    point (i, j), or None when a value there is below MIN_VALUE (or negative): too small
    for a relative comparison to mean much."""
    v = {t: tabs[t].values[i][j] for t in TABLES}
    if min(v.values()) < MIN_VALUE:
        return None
    return tuple(separation(v[a], v[b]) for a, b in PAIRS)


def check_index(tabs: dict[str, L.Table], what: str = "arc") -> tuple[int, int]:
    """The grid point (slew index, load index) of an arc's four timing tables with the
    largest min(delay separation, transition separation); ties go to the lowest slew
    index, then the lowest load index.  CheckPointError when the best is not above
    MIN_SEPARATION (a rise/fall swap there would not be caught by a TOL gate)."""
    for t in TABLES:
        if t not in tabs:
            raise CheckPointError(f"{what}: no {t} table")
    first = tabs[TABLES[0]]
    for t in TABLES:
        if tabs[t].index_1 != first.index_1 or tabs[t].index_2 != first.index_2:
            raise CheckPointError(f"{what}: {t} has other indices than {TABLES[0]}")
    best = None
    for i in range(len(first.index_1)):
        for j in range(len(first.index_2)):
            sep = rise_fall_separation(tabs, i, j)
            if sep is not None and (best is None or min(sep) > best[0]):
                best = (min(sep), (i, j), sep)
    if best is None:
        raise CheckPointError(f"{what}: every table point has a value below {MIN_VALUE:g} ns")
    if not best[0] > MIN_SEPARATION:
        i, j = best[1]
        raise CheckPointError(
            f"{what}: no table point where rise and fall differ by more than "
            f"{100 * MIN_SEPARATION:g} % in delay and in transition; best ({i}, {j}) = "
            f"(slew {first.index_1[i]:g} ns, load {first.index_2[j]:g} pF): delay "
            f"{100 * best[2][0]:.1f} %, transition {100 * best[2][1]:.1f} %")
    return best[1]


def arc_points(lib_text: str, where: str = "Liberty") -> list[ArcPoint]:
    """The first arc (sorted by output, related pin) of every cell with timing, at the
    index point ``check_index`` picks from its tables in ``lib_text`` (``where``: its file, for
    the errors)."""
    lib = L.parse(lib_text, where)
    pts = []
    for cell in sorted(lib.sub("cell"), key=lambda g: g.name):
        arcs = []
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                arcs.append((pin.name, t.attrs["related_pin"], t))
        if not arcs:
            continue
        out, rel, t = sorted(arcs, key=lambda a: (a[0], a[1]))[0]
        when = t.attrs.get("when", "")
        tabs = L.arc_tables(cell, out, rel, when)
        i, j = check_index(tabs, f"{cell.name} {rel} -> {out}" + (f" when {when}" if when else ""))
        tb = tabs["cell_rise"]
        inverting = t.attrs["timing_sense"] == "negative_unate"
        inputs = tuple(sorted(p.name for p in cell.sub("pin") if p.attrs.get("direction") == "input"))
        func = cell.one("pin", out).attrs["function"]
        side = next(sd for pin, inv, sd, _ in expr.arcs(inputs, func)
                    if pin == rel and inv == inverting
                    and (expr.when(sd) == t.attrs["when"] if "when" in t.attrs else True))
        pts.append(ArcPoint(cell.name.removeprefix("amrail__"), rel, out, inverting,
                            tb.index_1[i], tb.index_2[j], side, when, (i, j)))
    return pts


def simulate_points(points: list[ArcPoint], subs: dict[str, Subckt], corner: str,
                    wd: Path) -> dict[tuple[str, str], float]:
    """(cell, table) -> simulated value (ns)."""
    v = corner_vdd(corner)
    lines, meas = [], []
    t0 = 0.1e-9
    tlong = 6e-9
    for n, p in enumerate(points):
        sub = subs[p.cell]
        lines.append(f".include {sub.path}\n")
        ramp = p.slew * 1e-9 / 0.6          # 20-80 time -> 0-100 time
        a, y, s = f"a{n}", f"y{n}", f"s{n}"
        lines.append(f"V{s} {s} 0 {v}\n")
        lines.append(f"VA{n} {a} 0 PWL(0 0 {t0:.6g} 0 {t0 + ramp:.6g} {v} "
                     f"{t0 + ramp + tlong:.6g} {v} {t0 + 2 * ramp + tlong:.6g} 0)\n")
        conn = {"VPWR": s, "VPB": s, "VGND": "0", "VNB": "0", p.pin: a, p.out: y}
        conn |= {name: (s if val else "0") for name, val in p.side}
        lines.append(f"XI{n} " + " ".join(conn[x] for x in sub.ports) + f" {sub.name}\n")
        lines.append(f"CL{n} {y} 0 {p.load}p\n")
        up, dn = ("fall", "rise") if p.inverting else ("rise", "fall")
        for edge, oedge in (("RISE", up), ("FALL", dn)):
            meas.append(f".measure tran c{n}_cell_{oedge} TRIG v({a}) VAL={v / 2} {edge}=1 "
                        f"TARG v({y}) VAL={v / 2} {oedge.upper()}=1\n")
            lo, hi = (0.2 * v, 0.8 * v) if oedge == "rise" else (0.8 * v, 0.2 * v)
            meas.append(f".measure tran c{n}_{oedge}_transition TRIG v({y}) VAL={lo} {oedge.upper()}=1 "
                        f"TARG v({y}) VAL={hi} {oedge.upper()}=1\n")
    tend = t0 + 2 * max(p.slew for p in points) * 1e-9 / 0.6 + 2 * tlong
    body = "".join(lines) + f".tran 1p {tend:.6g} 0 1p\n" + "".join(meas)
    res = simulate(body, corner, wd, f"resim__{corner}")
    out = {}
    for n, p in enumerate(points):
        for t in TABLES:
            key = f"c{n}_{t}"
            if key not in res.values:
                raise ToolError("check", f"measure {key} ({p.cell} {t}) missing", log=res.log)
            out[(p.cell, t)] = res.values[key] * 1e9
    return out


def compare(lib_text: str, simulated: dict[tuple[str, str], float],
            tol: float = TOL, points: list[ArcPoint] | None = None, corner: str = "",
            where: str = "Liberty") -> tuple[list[Finding], list[Finding]]:
    """(all comparisons, those off by more than ``tol``).  Table values are read from
    ``lib_text`` at ``points``: the arcs and index points the simulation used (default:
    ``arc_points(lib_text)``, right when ``simulated`` was simulated at that text's
    points).  The points depend on the tables, so a damaged copy of a file is compared at
    the points of the file that was simulated.  Each finding names ``corner`` (the file's
    corner), the cell, the arc and the table.  ``where`` names the file in errors; a text with
    no timing arc is a ValueError (nothing compared is no pass)."""
    lib = L.parse(lib_text, where)
    pts = arc_points(lib_text, where) if points is None else points
    if not pts:
        raise ValueError(f"{where}: no timing arc to compare")
    found = []
    for p in pts:
        tabs = L.arc_tables(lib.one("cell", f"amrail__{p.cell}"), p.out, p.pin, p.when)
        for t in TABLES:
            if t not in tabs:
                raise ValueError(f"{where}: cell amrail__{p.cell} has no {t} table for arc {arc_name(p)}")
            if (p.cell, t) not in simulated:
                raise KeyError(f"no simulated value for {p.cell} {t}")
            found.append(Finding(p.cell, t, p.slew, p.load, tabs[t].at(p.slew, p.load),
                                 simulated[(p.cell, t)], arc_name(p), corner))
    return found, [f for f in found if f.error > tol]


# ---------------------------------------------------------------- damaged copies
# Pure functions Liberty text -> damaged Liberty text, for the tests of the gate.

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _table_span(lib_text: str, cell: str, table: str, arc: ArcPoint | None = None) -> tuple[int, int]:
    """(start, end) of the body (between the braces) of ``table`` in ``cell``'s timing group
    of ``arc`` (its out pin, related pin and ``when``), or in the cell's first timing group
    that has ``table`` when ``arc`` is None."""
    cells = _groups(lib_text, 0, len(lib_text), r'cell\s*\(\s*"?amrail__' + re.escape(cell) + r'"?\s*\)')
    if len(cells) != 1:
        raise KeyError(f"cell {cell}: {len(cells)} groups in the Liberty text")
    _, c0, c1 = cells[0]
    if arc is None:
        timings = _groups(lib_text, c0 + 1, c1 - 1, r"timing\s*\(\s*\)")
    else:
        pins = _groups(lib_text, c0 + 1, c1 - 1, r'pin\s*\(\s*"?' + re.escape(arc.out) + r'"?\s*\)')
        if len(pins) != 1:
            raise KeyError(f"{cell}: {len(pins)} pins {arc.out}")
        timings = [g for g in _groups(lib_text, pins[0][1] + 1, pins[0][2] - 1, r"timing\s*\(\s*\)")
                   if (lambda t: t.attrs.get("related_pin") == arc.pin
                       and t.attrs.get("when", "") == arc.when)(L.parse(lib_text[g[0]:g[2]]))]
        if len(timings) != 1:
            raise KeyError(f"{cell} {arc.pin} -> {arc.out}: {len(timings)} timing groups")
    for _, t0, t1 in timings:
        tabs = _groups(lib_text, t0 + 1, t1 - 1, re.escape(table) + r"\s*\([^)]*\)")
        if len(tabs) > 1:
            raise KeyError(f"{cell}: {len(tabs)} {table} tables in one timing group")
        if tabs:
            return tabs[0][1] + 1, tabs[0][2] - 1
    raise KeyError(f"{cell}: no {table} table" + (f" in arc {arc.pin} -> {arc.out}" if arc else ""))


def scale_table(lib_text: str, arc: ArcPoint | str, table: str, factor: float) -> str:
    """A damaged copy: every value of ``table`` of the arc ``arc`` multiplied by
    ``factor`` (6 significant digits).  ``arc`` may be a cell name: then the cell's first
    timing group that has ``table``."""
    cell, arc = (arc, None) if isinstance(arc, str) else (arc.cell, arc)
    b0, b1 = _table_span(lib_text, cell, table, arc)
    v0 = lib_text.index("values", b0, b1)
    v0 = lib_text.index("(", v0, b1) + 1
    v1 = lib_text.index(");", v0, b1)
    vals = _NUMBER.sub(lambda x: f"{float(x.group(0)) * factor:.6g}", lib_text[v0:v1])
    return lib_text[:v0] + vals + lib_text[v1:]


def swap_tables(lib_text: str, arc: ArcPoint, a: str, b: str) -> str:
    """A damaged copy: the whole tables ``a`` and ``b`` (e.g. cell_rise and cell_fall) of
    the arc ``arc`` swapped, each body (indices and values) put in the other's group."""
    sa, sb = _table_span(lib_text, arc.cell, a, arc), _table_span(lib_text, arc.cell, b, arc)
    (s0, e0), (s1, e1) = sorted((sa, sb))
    return (lib_text[:s0] + lib_text[s1:e1] + lib_text[e0:s1] + lib_text[s0:e0]
            + lib_text[e1:])


def halve_table(lib_text: str, cell: str, table: str) -> str:
    """A damaged copy: every value of the first ``table`` of ``cell`` halved."""
    return scale_table(lib_text, cell, table, 0.5)


def main(argv=None) -> int:
    import argparse
    from .netlists import extract_library
    ap = argparse.ArgumentParser(description="re-simulate one arc per cell against a Liberty file")
    ap.add_argument("lib", type=Path)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", type=Path, default=Path("build/char/check"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    text = a.lib.read_text()
    subs = extract_library(a.out, a.jobs)
    sims = simulate_points(arc_points(text, str(a.lib)), subs, a.corner, a.out / "sim")
    found, bad = compare(text, sims, corner=a.corner, where=str(a.lib))
    for f in found:
        print(("FAIL " if f in bad else "ok   ") + str(f))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
