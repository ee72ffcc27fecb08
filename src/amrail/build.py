"""Build the library: the engine cells solved (in parallel, kept in ``build/solved``:
``amrail.cells.solved``), every registered cell drawn, written as one GDS (every cell a top
cell) and as Magic .mag views.

    python -m amrail.build --out build [--jobs N]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .cells.registry import all_cells
from .geom import Drawing
from .writer.gds import write_gds, cell_name


def draw_all(names=None) -> list[Drawing]:
    """Every registered cell drawn (or those of ``names``; a name not registered is an error)."""
    cells = all_cells()
    if names is not None:
        unknown = sorted(set(names) - {c.name for c in cells})
        if unknown:
            raise ValueError(f"no such cells in the library: {unknown}")
        cells = [c for c in cells if c.name in set(names)]
    return [c.draw() for c in cells]


def write_library(out: Path, log=print, names=None, jobs: int = 1) -> Path:
    """The library's GDS (every cell a top cell) and .mag views under ``out``; ``names`` limits
    it to those cells.  The engine cells among them are solved first, ``jobs`` at once."""
    from .cells import solved
    from .cells.domino import DOMINO
    t0 = time.perf_counter()
    todo = [n for n in DOMINO if names is None or n in set(names)]
    if todo:
        for n, line in solved.solve_all(todo, jobs, log).items():
            log(f"build: {line}")
    drawings = draw_all(names)
    gds = write_gds(drawings, out / "gds" / "amrail.gds")
    log(f"build: {len(drawings)} cells -> {gds}")
    from .verify.magic import gds_to_mag_many
    gds_to_mag_many(gds, [cell_name(d.name) for d in drawings], out / "mag")   # one Magic, one GDS read
    log(f"build: .mag views -> {out / 'mag'} ({time.perf_counter() - t0:.1f} s)")
    return gds


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="build the amrail library")
    ap.add_argument("--out", type=Path, default=Path("build"))
    from .verify.chain import jobs_default
    ap.add_argument("--jobs", type=int, default=jobs_default(),
                    help="engine solves at once (default: AMRAIL_JOBS, else the CPUs this process may use)")
    a = ap.parse_args(argv)
    try:
        write_library(a.out, jobs=a.jobs)
    except Exception as e:  # a clear message, not a traceback
        print(f"build failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
