"""python -m amrail.char --out build/char --lib lib/ --report reports/cells.md --jobs N

Extracts every cell (Magic, C), characterises the Liberty corners, writes
``<lib>/amrail__<corner>.lib``, re-simulates one arc per cell against the
written files, measures the skewed inverters and the clock buffers' drive,
compares with the nearest sky130_fd_sc_hs cells and writes the report."""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ..cells.registry import all_cells
from ..sim.ngspice import CORNERS
from ..writer.liberty import liberty_text
from . import check as CK
from . import clkdrive, compare, nldm, report, skew
from .netlists import extract_library


def lib_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"amrail__{corner}.lib"


def characterise_libraries(out: Path, jobs: int, corners=None, log=print):
    """(LibChar per corner, extracted subckts, cells): the regenerating part.  The domino cells
    are left out: their timing is clocked (precharge and evaluate, ``amrail.char.domino``), not
    the static arcs characterised here."""
    cells = [c for c in all_cells() if c.kind != "domino"]
    subs = extract_library(out, jobs, cells)
    libs = nldm.characterise(cells, subs, list(corners or CORNERS), out / "nldm", jobs, log)
    return libs, subs, cells


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="characterise the amrail cells")
    ap.add_argument("--out", type=Path, default=Path("build/char"))
    ap.add_argument("--lib", type=Path, default=Path("lib"))
    ap.add_argument("--report", type=Path, default=Path("reports/cells.md"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-report", action="store_true", help="only the Liberty files")
    a = ap.parse_args(argv)
    t = {}
    try:
        t0 = time.perf_counter()
        libs, subs, cells = characterise_libraries(a.out, a.jobs)
        t["extract + Liberty"] = time.perf_counter() - t0
        a.lib.mkdir(parents=True, exist_ok=True)
        texts = {}
        for corner, lc in libs.items():
            texts[corner] = liberty_text(lc)
            lib_path(a.lib, corner).write_text(texts[corner])
            print(f"char: wrote {lib_path(a.lib, corner)}")
        (a.out / "char.json").write_text(json.dumps({k: v.to_json() for k, v in libs.items()}, indent=1))
        if a.no_report:
            return 0
        t1 = time.perf_counter()
        checks, bad = {}, []
        for corner, text in texts.items():
            sims = CK.simulate_points(CK.arc_points(text), subs, corner, a.out / "check")
            checks[corner], b = CK.compare(text, sims)
            bad += b
        t["re-simulation check"] = time.perf_counter() - t1
        t2 = time.perf_counter()
        sk = skew.measure(subs, list(libs), a.out / "skew", a.jobs)
        t["skew"] = time.perf_counter() - t2
        t3 = time.perf_counter()
        drives = clkdrive.measure(subs, list(libs), a.out / "clkdrive", a.jobs)
        t["clock drive"] = time.perf_counter() - t3
        t4 = time.perf_counter()
        widths = {c.name: c.draw().boundary.w // 480 for c in cells}
        rows = compare.run(cells, subs, widths, a.out / "compare", a.jobs)
        t["hs comparison"] = time.perf_counter() - t4
        t["total"] = time.perf_counter() - t0
        (a.out / "measurements.json").write_text(json.dumps(
            {"skew": {k: [asdict(r) for r in v] for k, v in sk["cells"].items()},
             "sweep": [asdict(r) for r in sk["sweep"]], "clkdrive": [asdict(d) for d in drives],
             "compare": [asdict(r) for r in rows], "timings": t}, indent=1))
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(report.write(libs, sk, drives, rows, checks, cells, t))
        print(f"char: wrote {a.report} ({t['total']:.1f} s)")
        for f in bad:
            print(f"char: re-simulation check FAILED: {f}", file=sys.stderr)
        return 1 if bad else 0
    except Exception as e:  # a clear message, not a traceback
        print(f"char failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
