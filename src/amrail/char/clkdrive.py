"""Clock-buffer drive: the load at which the output still switches within a
stated transition.

For each clock buffer and corner: one deck sweeps the load over a geometric
grid (``GRID``), the load where max(rise, fall) 20-80 transition reaches
``TARGET_SLEW`` is interpolated (log-linear between grid points), and a
second deck re-simulates at that load to confirm the slew it holds."""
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


def drive_one_corner(subs: dict[str, Subckt], corner: str, wd: Path) -> list[Drive]:
    cells = [(c, subs[c]) for c in CELLS]
    grid = {c: list(GRID) for c in CELLS}
    r1 = B.run(_points(cells, grid), [], corner, wd, f"clkdrive_sweep__{corner}")
    found = {}
    for n, (c, _) in enumerate(cells):
        slews = [max(r1.points[f"c{n}l{j}"].trans.values()) for j in range(len(GRID))]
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
