"""The engine's larger cases, judged from reports/engine.md (`make engine`: each CDL built by the
engine, then Magic and KLayout DRC between taps and beside hs cells, netgen LVS and OpenROAD pin
access on every signal pin in four orientations): the footed domino netlists of
tests/cases/engine, the whole footed GPK, and every part of the adder's cells with a hand CDL in
cells/ and no layout yet.  Each must stand in the report built and clean; those that do not are
in unmet.toml with the report's figure and cause (their tests run as strict expected failures).
Building them takes longer than CI allows (reports/engine.md gives each one's CPU seconds), so
the report is the measurement and this file reads it."""
from __future__ import annotations

from pathlib import Path

import pytest

from amrail import cdl
from amrail.cells.domino import PLANNED
from amrail.engine_report import REPORT_HEAD, read_results

REPO = Path(__file__).resolve().parents[1]
REPORT = REPO / "reports" / "engine.md"
CASES = ([REPO / "tests" / "cases" / "gpk_d1.cdl"] + sorted((REPO / "tests" / "cases" / "engine").glob("*.cdl"))
         + [REPO / "cells" / f"{n}.cdl" for n in sorted(PLANNED)])


def verdict(results: dict, name: str) -> list[str]:
    """What keeps cell ``name`` from standing clean in the report (empty: clean)."""
    r = results.get(name)
    if r is None:
        return [f"{name}: no row in the report"]
    if not r["built"]:
        return [f"{name}: not built: {r['why']}"]
    out = []
    if not r["checks"].startswith("clean: Magic 0/0, KLayout 0/0, LVS match"):
        out.append(f"{name}: {r['checks']}")
    if "pin access: every pin" not in r["checks"]:
        out.append(f"{name}: pin access not shown for every pin ({r['checks']})")
    return out


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_case_is_clean_in_the_report(path):
    assert verdict(read_results(REPORT), cdl.read(path).name) == []


def test_every_case_is_a_cdl_of_its_own():
    names = [cdl.read(p).name for p in CASES]
    assert len(set(names)) == len(names) > 20


ROW_OK = ("| c | 26 | 31 | - | 200 | - | 1.00 (3.0 %) | - | flat (3) | 31 route sat 9.0 | maze | 0 / 9 / 1 "
          "| 0.90 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |")


def _report(tmp_path, *rows):
    p = tmp_path / "engine.md"
    p.write_text("# Engine report\n\n" + REPORT_HEAD + " before: CPU s | ... |\n|---|\n" + "\n".join(rows) + "\n\nend\n")
    return p


def test_verdict_on_one_item_past_each_term(tmp_path):
    """A clean row passes; the same row with one term past fails on that term alone: DRC count,
    LVS, pin access, not built, no row."""
    assert verdict(read_results(_report(tmp_path, ROW_OK)), "c") == []
    for old, new, word in [("Magic 0/0", "Magic 1/0", "Magic 1/0"), ("KLayout 0/0", "KLayout 0/1", "KLayout 0/1"),
                           ("LVS match", "LVS: mismatch", "mismatch"),
                           ("pin access: every pin", "pin access: amrail__c a: N", "pin access not shown")]:
        bad = verdict(read_results(_report(tmp_path, ROW_OK.replace(old, new))), "c")
        assert len(bad) >= 1 and any(word in b for b in bad), (old, bad)
    nb = "| c | 26 | NOT BUILT | - | 900 | - | - | - | | c: no packing/routing up to 34 sites | | | | |"
    assert verdict(read_results(_report(tmp_path, nb)), "c") == ["c: not built: c: no packing/routing up to 34 sites"]
    assert verdict(read_results(_report(tmp_path, ROW_OK)), "d") == ["d: no row in the report"]


def test_a_garbled_report_names_file_and_line(tmp_path):
    p = _report(tmp_path, ROW_OK, ROW_OK.replace("| 31 |", "| thirty-one |", 1))
    with pytest.raises(ValueError, match=rf"{p}:6: unreadable row"):
        read_results(p)
    q = tmp_path / "other.md"
    q.write_text("# Engine report\n\nno table\n")
    with pytest.raises(ValueError, match="no table headed"):
        read_results(q)
