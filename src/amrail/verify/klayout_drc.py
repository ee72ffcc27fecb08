"""KLayout DRC with the kit deck ``libs.tech/klayout/drc/sky130A_mr.drc``.

Every rule group of that deck is off by default; we always switch on ``feol``, ``beol`` and
``offgrid``. The deck runs in the ``klayout`` binary (the pip module has no DRC engine); the
report is read with the pip module ``klayout.rdb``.
"""

from __future__ import annotations

import re
from pathlib import Path

from .results import DrcResult
from .tools import ToolError, kit_file, run, workdir

TOOL = "klayout"
GROUPS = ("feol", "beol", "offgrid")
# Lines the deck prints when a group runs (measured on the kit deck).
_SECTION = {"feol": "FEOL section", "beol": "BEOL section", "offgrid": "OFFGRID-ANGLES section"}


def count_report(report: str | Path) -> tuple[int, dict[str, int], dict[str, str]]:
    """(items, items per category, category descriptions) of a KLayout ``.lyrdb`` report.
    ToolError naming the report when it is missing, has no ``<items>`` section (KLayout writes
    one, empty or not: without it a report reads as 0 items), or does not load (cut short,
    garbled: KLayout's message names the line)."""
    import klayout.rdb as rdb

    path = Path(report)
    if not path.is_file():
        raise ToolError(TOOL, f"report not found: {path}")
    if not re.search(r"<items\s*/?>", path.read_text(errors="replace")):
        raise ToolError(TOOL, f"report {path} has no <items> section")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise ToolError(TOOL, f"report {path} does not load: {e}") from None
    by_rule: dict[str, int] = {}
    messages: dict[str, str] = {}
    total = 0
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.name().strip("'\"")
        by_rule[name] = by_rule.get(name, 0) + 1
        messages[name] = cat.description
        total += 1
    return total, by_rule, messages


def drc(gds: str | Path, top: str, workdir_: str | Path, threads: int = 1, *,
        extra_groups: tuple[str, ...] = (), timeout: float = 1200) -> DrcResult:
    """Run the kit deck on ``top`` of ``gds`` with feol, beol and offgrid on (plus ``extra_groups``,
    e.g. ``("floating_met",)``); the report is ``workdir_/<top>.lyrdb``."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(TOOL, f"GDS file not found: {gds}")
    wd = workdir(workdir_)
    report = wd / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    deck = kit_file("klayout", "drc", "sky130A_mr.drc")
    cmd: list[str] = ["klayout", "-b", "-r", str(deck),
                      "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    for group in (*GROUPS, *extra_groups):
        cmd += ["-rd", f"{group}=1"]
    cmd += ["-rd", f"thr={max(1, int(threads))}"]
    res = run(TOOL, cmd, wd / "klayout_drc.log", cwd=wd, timeout=timeout)
    if not report.is_file():
        raise ToolError(TOOL, f"no report written to {report}", res.cmd, res.log, res.tail())
    text = res.text()
    errors = [ln for ln in text.splitlines() if ln.startswith("ERROR")]
    if errors:
        raise ToolError(TOOL, f"the deck reported: {errors[0]}", res.cmd, res.log, res.tail())
    # A zero is only worth something if the rule groups really ran.
    for group in (*GROUPS, *extra_groups):
        marker = _SECTION.get(group)
        if marker and marker not in text:
            raise ToolError(TOOL, f"rule group {group} did not run (no '{marker}' in the log)",
                            res.cmd, res.log, res.tail())
    total, by_rule, messages = count_report(report)
    _check_top(report, top, res)
    return DrcResult(TOOL, total, by_rule, messages, (), report, res.seconds)


def _check_top(report: Path, top: str, res) -> None:
    """The deck silently checks *some* top cell; make sure it checked ``top``.  A report that
    names no top cell cannot say which it checked, and fails as well."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(report))
    if db.top_cell_name != top:
        raise ToolError(TOOL, f"report {report} is for cell {db.top_cell_name or '(none named)'!r}, "
                        f"not {top!r}", res.cmd, res.log, res.tail())
