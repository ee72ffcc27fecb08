"""Clock-buffer drive: the load at which the output still switches within a
stated transition.

For each clock buffer and corner: one deck sweeps the load over a geometric
grid (``GRID``), the load where max(rise, fall) 20-80 transition reaches
``TARGET_SLEW`` is interpolated (log-linear between grid points), and a
second deck re-simulates at that load to confirm the slew it holds.

Gate (:func:`drive_failures`, over the Drive records of every corner):

* the re-simulated max(rise, fall) transition at the reported load lies within
  ``SLEW_TOL`` of ``TARGET_SLEW``: the reported load is honest.  Log-linear
  interpolation on the x1.5 grid of a transition that grows linearly with load
  overestimates the transition between grid points by at most 2.5 % of the
  load-dependent part (chord of exp over ln 1.5), so the re-simulation lands at
  most ~2.5 ps below the target; the tolerance is twice that bound, either side;
* at each corner clkbuf_4 drives at least ``MIN_RATIO_4_2`` times clkbuf_2's load.
  Ideal is 2 (twice the output stage, its own drain load doubling too); the shared,
  unscaled first stage slows the bigger output stage's input, which lowers it.
  1.75 is the point where the drive, in units of clkbuf_2 = 2, rounds to 4
  rather than 3: below it the cell would not deserve its name."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..verify.tools import ToolError, workdir
from . import bench as B
from .netlists import Subckt

CELLS = ("clkbuf_2", "clkbuf_4")
TARGET_SLEW = 0.10      # ns, 20-80, max of rise and fall
INPUT_SLEW = 0.05       # ns
GRID = tuple(0.002 * 1.5 ** k for k in range(12))   # pF, 2 fF .. 173 fF
SLEW_TOL = 0.005        # ns: |re-simulated max(rise, fall) - TARGET_SLEW| <= 5 ps
MIN_RATIO_4_2 = 1.75    # load(clkbuf_4) >= 1.75 x load(clkbuf_2) at each corner


@dataclass
class Drive:
    cell: str
    corner: str
    load: float            # pF at which max(rise, fall) transition = TARGET_SLEW
    check_rise: float      # ns, re-simulated at ``load``
    check_fall: float
    delay_rise: float      # ns at ``load``
    delay_fall: float
    cin: float             # pF


def _points(cells: list[tuple[str, Subckt]], loads: dict[str, list[float]]) -> list[B.Point]:
    pts = []
    for n, (name, s) in enumerate(cells):
        a, x = [p for p in s.ports if p not in ("VPWR", "VPB", "VGND", "VNB")]
        for j, l in enumerate(loads[name]):
            pts.append(B.Point(f"c{n}l{j}", s, a, x, False, INPUT_SLEW, l))
    return pts


def _crossing(loads: list[float], slews: list[float], target: float) -> float:
    for k in range(len(loads) - 1):
        if slews[k] <= target < slews[k + 1]:
            x0, x1 = math.log(loads[k]), math.log(loads[k + 1])
            f = (target - slews[k]) / (slews[k + 1] - slews[k])
            return math.exp(x0 + f * (x1 - x0))
    raise ToolError("char", f"target slew {target} ns outside the swept range "
                    f"{slews[0]:.3g}..{slews[-1]:.3g} ns")


def worst_transition(trans: dict[str, float]) -> float:
    """The larger of a point's rise and fall output transitions (ns)."""
    return max(trans.values())


def drive_one_corner(subs: dict[str, Subckt], corner: str, wd: Path) -> list[Drive]:
    cells = [(c, subs[c]) for c in CELLS]
    grid = {c: list(GRID) for c in CELLS}
    r1 = B.run(_points(cells, grid), [], corner, wd, f"clkdrive_sweep__{corner}")
    found = {}
    for n, (c, _) in enumerate(cells):
        slews = [worst_transition(r1.points[f"c{n}l{j}"].trans) for j in range(len(GRID))]
        found[c] = [float(f"{_crossing(list(GRID), slews, TARGET_SLEW):.4g}")]
    r2 = B.run(_points(cells, found), [], corner, wd, f"clkdrive_check__{corner}")
    out = []
    for n, (c, _) in enumerate(cells):
        p = r2.points[f"c{n}l0"]
        out.append(Drive(c, corner, found[c][0], p.trans["rise"], p.trans["fall"],
                         p.delay["rise"], p.delay["fall"], (p.cin["rise"] + p.cin["fall"]) / 2))
    return out


def measure(subs: dict[str, Subckt], corners: list[str], wd: Path, jobs: int) -> list[Drive]:
    wd = workdir(wd)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(lambda c: drive_one_corner(subs, c, wd), corners))
    return [d for r in res for d in r]


def drive_failures(drives: list[Drive]) -> list[str]:
    """The clock-drive gate: one message per failure, empty when every record passes.

    Every corner present must hold one record of each cell in ``CELLS``."""
    bad = []
    by_corner: dict[str, dict[str, list[Drive]]] = {}
    for d in drives:
        by_corner.setdefault(d.corner, {}).setdefault(d.cell, []).append(d)
        worst = max(d.check_rise, d.check_fall)
        if not abs(worst - TARGET_SLEW) <= SLEW_TOL:       # NaN fails too
            bad.append(f"{d.cell} @ {d.corner}: re-simulated transition {worst * 1e3:.2f} ps at "
                       f"{d.load * 1e3:.2f} fF is not within {SLEW_TOL * 1e3:g} ps of "
                       f"{TARGET_SLEW * 1e3:g} ps")
        if not d.load > 0:
            bad.append(f"{d.cell} @ {d.corner}: load {d.load} pF")
    if not drives:
        bad.append("no drive records")
    for corner, cells in by_corner.items():
        odd = {c: len(cells.get(c, [])) for c in CELLS if len(cells.get(c, [])) != 1}
        if odd:
            bad.append(f"{corner}: expected one record per cell of {CELLS}, got counts {odd}")
            continue
        l2, l4 = cells["clkbuf_2"][0].load, cells["clkbuf_4"][0].load
        if not l4 >= MIN_RATIO_4_2 * l2:
            bad.append(f"{corner}: clkbuf_4 drives {l4 * 1e3:.2f} fF = {l4 / l2:.3f} x clkbuf_2's "
                       f"{l2 * 1e3:.2f} fF, below {MIN_RATIO_4_2:g} x")
    return bad
