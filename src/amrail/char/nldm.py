"""NLDM characterisation of the library at one corner.

One ngspice deck per logic cell and corner holds every arc x slew x load
point (``amrail.char.bench``); decks run in parallel.  Tie cells share one
leakage deck per corner; cells without devices (tap, fills) need no run.

Table indices (decision, see reports/cells.md):
  * input transition (ns, 20-80): ``SLEWS`` for every cell;
  * output load (pF): ``LOADS_UNIT`` times the cell's drive factor, the
    channel width on the output net over that of inv_1 (wn + wp), rounded
    to 3 significant digits, so each cell's table spans a like range of
    its own delays.
"""
from __future__ import annotations

import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..cells import sizing
from ..cells.registry import CellDef
from ..sim.ngspice import CORNERS
from ..template import SITE_W
from . import bench as B
from .expr import arcs as find_arcs, when
from .netlists import Subckt

SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2)
LOADS_UNIT = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06)
REF_WIDTH = sizing.INV_1[0] + sizing.INV_1[1]
CAP_POINT = (1, 2)     # (slew, load) table point whose input charge gives the pin capacitance


@dataclass
class Arc:
    pin: str
    out: str
    sense: str                       # negative_unate | positive_unate
    when: str                        # "" or the side-input condition of a binate pin's arc
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]   # cell_rise, cell_fall, rise_transition, fall_transition,
                                           # rise_power, fall_power; [slew][load]


@dataclass
class CellChar:
    name: str
    kind: str
    lef_class: str
    area: float                      # um^2
    width_sites: int
    transistors: int
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    pin_cap: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> rise/fall pF
    leakage: list[tuple[str, float]] = field(default_factory=list)       # (when, nW)
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class LibChar:
    corner: str
    process: str
    temperature: float
    voltage: float
    cells: list[CellChar]
    seconds: float = 0.0

    def cell(self, name: str) -> CellChar:
        return next(c for c in self.cells if c.name == name)

    def to_json(self) -> dict:
        return asdict(self)

    @staticmethod
    def from_json(d: dict) -> "LibChar":
        cells = []
        for c in d["cells"]:
            c = dict(c)
            c["arcs"] = [Arc(**a) for a in c["arcs"]]
            c["leakage"] = [tuple(x) for x in c["leakage"]]
            cells.append(CellChar(**c))
        return LibChar(**{**d, "cells": cells})


def drive_factor(sub: Subckt, out: str) -> float:
    return sub.drive_width(out) / REF_WIDTH


def loads_for(sub: Subckt, out: str) -> list[float]:
    f = drive_factor(sub, out)
    return [float(f"{x * f:.3g}") for x in LOADS_UNIT]


_when = when


def _states(inputs) -> list[tuple[tuple[str, int], ...]]:
    import itertools
    return [tuple(zip(inputs, vals)) for vals in itertools.product((0, 1), repeat=len(inputs))]


def _shell(c: CellDef, sub: Subckt) -> CellChar:
    d = c.draw()
    b = d.boundary
    sites = b.w // SITE_W
    return CellChar(name=c.name, kind=c.kind, lef_class=c.lef_class,
                    area=round(b.w * b.h / 1e6, 6), width_sites=sites,
                    transistors=len(sub.devices), inputs=list(c.inputs), outputs=list(c.outputs),
                    function=dict(c.function))


def logic_points(c: CellDef, sub: Subckt) -> tuple[list[B.Point], list[tuple]]:
    points, meta = [], []
    for out in c.outputs:
        loads = loads_for(sub, out)
        for a, (pin, inverting, side, cond) in enumerate(find_arcs(tuple(c.inputs), c.function[out])):
            for i, s in enumerate(SLEWS):
                for j, l in enumerate(loads):
                    key = f"{out}{a}s{i}l{j}".lower()
                    points.append(B.Point(key, sub, pin, out, inverting, s, l, side))
            meta.append((out, pin, inverting, loads, a, when(side) if cond else ""))
    return points, meta


def characterise_logic(c: CellDef, sub: Subckt, corner: str, wd: Path) -> CellChar:
    """Timing, transition, internal energy and pin capacitance (leakage: ``leakage``)."""
    points, meta = logic_points(c, sub)
    res = B.run(points, [], corner, wd, f"{c.name}__{corner}")
    cc = _shell(c, sub)
    for out, pin, inverting, loads, a, cond in meta:
        key = lambda i, j: f"{out}{a}s{i}l{j}".lower()  # noqa: E731
        grid = lambda f: [[f(res.points[key(i, j)]) for j in range(len(loads))]  # noqa: E731
                          for i in range(len(SLEWS))]
        cc.arcs.append(Arc(pin=pin, out=out, when=cond,
                           sense="negative_unate" if inverting else "positive_unate",
                           slews=list(SLEWS), loads=list(loads), tables={
                               "cell_rise": grid(lambda r: r.delay["rise"]),
                               "cell_fall": grid(lambda r: r.delay["fall"]),
                               "rise_transition": grid(lambda r: r.trans["rise"]),
                               "fall_transition": grid(lambda r: r.trans["fall"]),
                               "rise_power": grid(lambda r: r.energy["rise"]),
                               "fall_power": grid(lambda r: r.energy["fall"]),
                           }))
        if pin not in cc.pin_cap:
            r = res.points[key(*CAP_POINT)]
            cc.pin_cap[pin] = dict(r.cin)
    return cc


def leakage(cells: list[tuple[CellDef, Subckt]], corner: str, wd: Path) -> dict[str, list]:
    """Leakage (when, nW) of every input state of every cell, one deck for all cells.
    A cell without devices in its extracted netlist (tap, fills) has none: ("", 0)."""
    leaks = [B.Leak(f"{c.name}_lk{n}", sub, st)
             for c, sub in cells if sub.devices for n, st in enumerate(_states(c.inputs))]
    res = B.run_leakage(leaks, corner, wd, f"leakage__{corner}") if leaks else {}
    return {c.name: ([(_when(st), res[f"{c.name}_lk{n}"]) for n, st in enumerate(_states(c.inputs))]
                     if sub.devices else [("", 0.0)]) for c, sub in cells}


def characterise(cells: list[CellDef], subs: dict[str, Subckt], corners: list[str], wd: Path,
                 jobs: int, log=print) -> dict[str, LibChar]:
    """Every cell at every corner; decks run ``jobs`` at a time."""
    import time
    t0 = time.perf_counter()
    wd = Path(wd)
    tasks = []
    for corner in corners:
        # the slowest decks first, so that the pool drains evenly
        for c in sorted(cells, key=lambda c: -subs[c.name].drive_width(c.outputs[0])
                        if c.kind == "logic" else 0):
            if c.kind == "logic":
                tasks.append((corner, c.name, lambda c=c, corner=corner:
                              characterise_logic(c, subs[c.name], corner, wd / corner)))
            else:
                tasks.append((corner, c.name, lambda c=c: _shell(c, subs[c.name])))
        tasks.append((corner, "", lambda corner=corner:
                      leakage([(c, subs[c.name]) for c in cells], corner, wd / corner)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [(corner, name, ex.submit(fn)) for corner, name, fn in tasks]
        done: dict[str, list[CellChar]] = {k: [] for k in corners}
        leaks: dict[str, dict] = {}
        for corner, name, f in futs:
            if name:
                done[corner].append(f.result())
            else:
                leaks[corner] = f.result()
    for corner in corners:
        for cc in done[corner]:
            cc.leakage = leaks[corner][cc.name]
    out = {}
    for corner in corners:
        model, temp, v = CORNERS[corner]
        out[corner] = LibChar(corner, model, temp, v, sorted(done[corner], key=lambda c: c.name),
                              round(time.perf_counter() - t0, 1))
    log(f"char: {len(cells)} cells x {len(corners)} corners in {time.perf_counter() - t0:.1f} s")
    return out


def pin_capacitance(cc: CellChar, pin: str) -> float:
    return statistics.mean(cc.pin_cap[pin].values())
