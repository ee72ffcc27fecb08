"""``python -m amrail.place [--report FILE.md] [--workers N] CDL...``

Places each cell with CP-SAT and with the Euler-path baseline, prints one
line per cell and, with --report, writes the markdown table.  A bad CDL
prints ``file:line: message`` and exits with status 2."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..cdl.reader import CdlError
from .check import CheckError
from .model import PlaceError
from . import report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amrail.place")
    ap.add_argument("cdl", nargs="+")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--dtime", type=float, default=30.0,
                    help="CP-SAT deterministic seconds for the sites objective")
    ap.add_argument("--tie-dtime", type=float, default=2.0,
                    help="CP-SAT deterministic seconds for the track-density tie-break")
    ap.add_argument("--lef", type=Path, default=None, help="hs LEF (default from $FLOW_HOME)")
    ap.add_argument("--head", default="", help="a line under the report's title (the command and commit)")
    a = ap.parse_args(argv)
    if a.workers < 1:
        print("error: --workers must be >= 1", file=sys.stderr)
        return 2
    try:
        rows = report.run(a.cdl, a.workers, a.dtime, a.tie_dtime)
    except CdlError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except (PlaceError, CheckError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for r in rows:
        i = r.cp.info
        print(f"{r.nl.name:<8} cpsat {r.cp_sites:>3} sites ({i.status}, bound {i.bound_sites:g}, "
              f"{i.time_s:.2f} s, tie {i.tie_status})  euler {r.eu_sites:>3} sites")
    if a.report:
        lef = a.lef or report.hs_lef_path()
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(report.markdown(rows, lef, dict(
            workers=a.workers, dtime=a.dtime, tie_dtime=a.tie_dtime, head=a.head)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
