"""Damaged copies: a registry of ways to break a cell's view, each paired
with the check that must catch it.  CI builds every damaged copy and
asserts the check fails on it (and passes on the undamaged view).

A damage is a pure function view -> damaged view (None when the view has
nothing it can damage); the check is named by the registry entry.  New
kinds (Release 2: inputs swapped, inner node cut) register the same way.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Callable

from ..unionfind import UnionFind
from ..geom import Drawing, Label, Rect
from ..rules import R


@dataclass(frozen=True)
class Damage:
    name: str
    view: str                  # 'layout' | 'lef' | 'liberty'
    catcher: str               # which check must catch it: 'drc' | 'lvs' | 'lef' | 'liberty'
    apply: Callable


DAMAGES: dict[str, Damage] = {}


def damage(name: str, view: str, catcher: str):
    def deco(fn):
        if name in DAMAGES:
            raise ValueError(f"damage {name} registered twice")
        DAMAGES[name] = Damage(name, view, catcher, fn)
        return fn
    return deco


def _copy(d: Drawing, shapes, labels=None) -> Drawing:
    out = Drawing(d.name, list(shapes), list(d.labels if labels is None else labels),
                  d.boundary, dict(d.pins), dict(d.info))
    return out


@damage("li1 spacing cut below li.3", "layout", "drc")
def li_spacing_cut(d: Drawing) -> Drawing | None:
    """Grow one li1 shape towards a shape of another li1 polygon until the
    gap between them is one grid step below li.3 (the closest such pair)."""
    lis = [r for l, r in d.shapes if l == "li1"]
    group = _groups(lis)
    best = None
    for i, a in enumerate(lis):
        for j, b in enumerate(lis):
            if group[i] == group[j] or not a.x1 <= b.x0:
                continue
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            gap = b.x0 - a.x1
            if y1 - y0 >= R["li.1"] and gap >= R["li.3"] and (best is None or gap < best[0]):
                best = (gap, a, y0)
    if best is None:
        return None
    gap, a, y0 = best
    bump = Rect(a.x1 - 5, y0, a.x1 + gap - (R["li.3"] - 5), y0 + R["li.1"])
    return _copy(d, list(d.shapes) + [("li1", bump)])


def _groups(rs: list[Rect]) -> list[int]:
    """Connected groups of touching or overlapping rectangles (union-find)."""
    uf = UnionFind(range(len(rs)))
    for i, a in enumerate(rs):
        for j in range(i + 1, len(rs)):
            b = rs[j]
            if a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                uf.union(i, j)
    return [uf.find(i) for i in range(len(rs))]


@damage("only contact of a gate node removed", "layout", "lvs")
def gate_contact_removed(d: Drawing) -> Drawing | None:
    """Drop the licon of the first poly contact: its gate node floats."""
    polys = [r for l, r in d.shapes if l == "poly"]
    for k, (l, r) in enumerate(d.shapes):
        if l == "licon1" and any(p.x0 <= r.x0 and r.x1 <= p.x1 and p.y0 <= r.y0 and r.y1 <= p.y1
                                 for p in polys):
            return _copy(d, d.shapes[:k] + d.shapes[k + 1:])
    return None


@damage("two input pins swapped", "layout", "lvs")
def inputs_swapped(d: Drawing, inputs: tuple[str, ...] = ()) -> Drawing | None:
    """Swap the labels of the first two inputs (Release 2 asymmetric cells)."""
    if len(inputs) < 2:
        return None
    a, b = inputs[:2]
    swap = {a: b, b: a}
    labels = [Label(lb.layer, swap.get(lb.text, lb.text), lb.x, lb.y) for lb in d.labels]
    return _copy(d, d.shapes, labels)


@damage("LEF pin moved off its shape", "lef", "lef")
def lef_pin_moved(text: str, pin: str = "A", dx_um: float = 0.48, dy_um: float = 0.0) -> str | None:
    """Move the first RECT of PIN ``pin`` (first macro that has it)."""
    m = re.search(rf"  PIN {pin}\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", text, re.S)
    if not m:
        return None
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx_um:.3f} {y0 + dy_um:.3f} {x1 + dx_um:.3f} {y1 + dy_um:.3f} ;"
    start = m.start(1) - len("RECT ")
    return text[:start] + new + text[m.end():]


@damage("Liberty delay table halved", "liberty", "liberty")
def liberty_delay_halved(text: str, cell: str, table: str = "cell_rise") -> str | None:
    from ..char.check import halve_table
    out = halve_table(text, cell, table)
    return out if out != text else None
