"""The adder's cells with a hand CDL and no layout yet (amrail.cells.domino.PLANNED), checked
before layout.

* switch level (amrail.char.switch), on every domino CDL of cells/, built or planned: the
  wiring computes the logic model on every valid code, in evaluate and precharge; a planted
  wiring fault and a garbled schematic are caught;
* the committed report of ``make prelayout`` (reports/prelayout.md): every planned cell
  simulated on its current CDL text at every corner, function and keeper gates met, every
  role sweep's pick drawn in the CDL; a stale, garbled or failing report is caught;
* simulated here: the two G3H4I4 faults of the mission (its H4 keepers removed; its inputs A4
  and A1 swapped), each a patch applied to copies of the H4 gates' CDLs, fail their test at
  every corner (the cells as drawn pass the same tests in the report, on their current CDL).
  The patches are applied here (tests/patches.py), never by product code.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from amrail import cdl
from amrail.cells import domino as CD
from amrail.char import domino as D
from amrail.char import prelayout as P
from amrail.char import switch as S
from amrail.sim.ngspice import CORNERS

import patches
from conftest import jobs, run_once

REPO = Path(__file__).resolve().parents[1]
FAULT_DIR = REPO / "tests" / "cases" / "prelayout"
FAULTS = sorted(FAULT_DIR.glob("*.patch"))
REPORT = REPO / "reports" / "prelayout.md"
ALL = sorted(CD.DOMINO) + sorted(CD.PLANNED)


@dataclass
class Fault:
    """A planted bug: a patch over CDLs of cells/ and the test (``checks:`` line) that must fail."""
    path: Path
    check: str                          # one of amrail.char.prelayout.CHECKS
    texts: dict[str, str]               # cell name -> its patched CDL text

    @property
    def name(self) -> str:
        return self.path.stem


def load_fault(path: Path) -> Fault:
    """Read a fault patch: its ``checks:`` comment line and every CDL it patches (applied to a
    copy of the text of ``cells/<name>.cdl``).  A patch without that line or without saying
    that it is a deliberate test bug, naming a file other than the CDL of a cell without
    layout, whose hunks do not fit or are cut short, or that changes nothing raises
    ``ValueError`` naming the patch."""
    text = Path(path).read_text()
    said = [c.split(":", 1)[1].strip() for c in patches.comments(text) if c.lower().startswith("checks:")]
    if len(said) != 1 or said[0] not in P.CHECKS:
        raise ValueError(f"{path}: needs one comment line 'checks: function' or 'checks: charge sharing'")
    if not any("deliberate test bug" in c.lower() for c in patches.comments(text)[:2]):
        raise ValueError(f"{path}: its first lines must say that it is a deliberate test bug")
    texts = {}
    try:
        parts = patches.split(text)
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None
    for rel, part in parts.items():
        f = Path(rel)
        if f.parent.name != "cells" or f.suffix != ".cdl" or f.stem not in CD.PLANNED:
            raise ValueError(f"{path}: patches {rel}, not the hand CDL of a cell without layout")
        try:
            texts[f.stem] = patches.apply((REPO / "cells" / f"{f.stem}.cdl").read_text(), part)
        except ValueError as e:
            raise ValueError(f"{path}: {rel}: {e}") from None
        if texts[f.stem] == (REPO / "cells" / f"{f.stem}.cdl").read_text():
            raise ValueError(f"{path}: {rel}: the patch changes nothing (no hunk)")
    return Fault(Path(path), said[0], texts)


def caught(fault: Fault, runs: dict[str, P.CellRun]) -> dict[str, list[str]]:
    """Per corner, what the fault's test finds on the simulated copies (empty: missed)."""
    out: dict[str, list[str]] = {}
    for r in runs.values():
        if fault.check == "function":
            for c, b in r.bench.items():
                out.setdefault(c, [])
                if not b.functional:
                    out[c] += [f"{r.name}: {f}" for f in b.failures()] or [f"{r.name}: not functional"]
        else:
            for c, k in r.keeper.items():
                out.setdefault(c, []).extend(k.sharing.failures())
    return out


def _read(name: str) -> cdl.Netlist:
    return cdl.read(REPO / "cells" / f"{name}.cdl", f"amrail__{name}")


# ------------------------------------------------------------------ switch level


@pytest.mark.parametrize("name", ALL)
def test_switch_level_computes_the_model(name):
    assert S.check(_read(name), CD.logic_of(name)) == []


def test_every_domino_cdl_is_built_or_planned():
    pat = re.compile(r"[a-z0-9_]+?_d[12](_[a-z0-9_]+)?")
    cdls = {p.stem for p in (REPO / "cells").glob("*.cdl") if pat.fullmatch(p.stem)}
    assert cdls == set(CD.DOMINO) | set(CD.PLANNED), cdls ^ (set(CD.DOMINO) | set(CD.PLANNED))
    assert not set(CD.DOMINO) & set(CD.PLANNED)


@pytest.mark.parametrize("fault", [f for f in FAULTS if "swapped" in f.name], ids=lambda p: p.stem)
def test_switch_level_catches_the_swapped_inputs(fault, tmp_path):
    f = load_fault(fault)
    for name, text in f.texts.items():
        (tmp_path / f"{name}.cdl").write_text(text)
        bad = S.check(cdl.read(tmp_path / f"{name}.cdl", f"amrail__{name}"), CD.logic_of(name))
        assert bad and all(name in b for b in bad), bad


def test_switch_level_names_two_swapped_gates(tmp_path):
    """Two evaluate nfets of sum_select_d1 with their gates c0_h and c1_h swapped: the
    disagreements are evaluates of s_h / s_l only."""
    text = (REPO / "cells" / "sum_select_d1.cdl").read_text()
    bad = text.replace("MG1 nch c0_h mc0", "MG1 nch c1_h mc0").replace("MG2 nch c1_h mc1", "MG2 nch c0_h mc1")
    assert bad != text
    (tmp_path / "x.cdl").write_text(bad)
    got = S.check(cdl.read(tmp_path / "x.cdl", "amrail__sum_select_d1"), CD.logic_of("sum_select_d1"))
    assert got and all(("s_h" in g or "s_l" in g) and "evaluate" in g for g in got), got


def test_switch_level_refuses_an_output_without_inverter(tmp_path):
    text = (REPO / "cells" / "g70_d1_c0.cdl").read_text()
    bad = re.sub(r"^MIN_H [^\n]*\n", "", text, flags=re.M)
    (tmp_path / "x.cdl").write_text(bad)
    with pytest.raises(ValueError, match="c0_h"):
        S.check(cdl.read(tmp_path / "x.cdl", "amrail__g70_d1_c0"), CD.logic_of("g70_d1_c0"))


def test_input_gate_codes_change_x_in_the_precharge():
    cell = CD.logic_of("input_gate_d1")
    assert D.codes(cell) == [{"x": 1}, {"x": 0}]
    edges = D.rail_edges(cell, "x", [(1e-9, 2e-9, {"x": 1}), (3e-9, 4e-9, {"x": 0})])
    assert edges == [(1e-9 - D.PERIOD / 4, 1), (3e-9 - D.PERIOD / 4, 0)]
    assert D.noise_configs(cell) == []


def test_codes_cover_one_hot_triples_and_skip_unused_pairs():
    m = CD.logic_of("manchester3_d1_h")
    cs = D.codes(m)
    assert len(cs) == 2 * 27 and all(c["g0"] + c["p0"] + c["k0"] == 1 for c in cs)
    g3 = CD.logic_of("g3_d1_h")           # G3:1 on bits 1..3: no a0/b0/a4/b4 pairs
    assert len(D.codes(g3)) == 64 and all("a4_h" not in c and "a0_h" not in c for c in D.codes(g3))


# ------------------------------------------------------------------ the faults as patches


@pytest.mark.parametrize("fault", FAULTS, ids=lambda p: p.stem)
def test_fault_patches_say_they_are_deliberate_and_fit(fault):
    f = load_fault(fault)
    assert f.check in P.CHECKS and f.texts
    for name, text in f.texts.items():
        assert text != (REPO / "cells" / f"{name}.cdl").read_text()


def test_a_fault_patch_without_its_check_line_is_refused(tmp_path):
    text = FAULTS[0].read_text()
    bad = tmp_path / "bad.patch"
    bad.write_text(re.sub(r"^# checks:[^\n]*\n", "", text, flags=re.M))
    with pytest.raises(ValueError, match="checks"):
        load_fault(bad)
    bad.write_text(text.replace("Deliberate test bug", "A change"))
    with pytest.raises(ValueError, match="deliberate"):
        load_fault(bad)


def test_a_fault_patch_that_no_longer_fits_is_refused(tmp_path):
    text = FAULTS[0].read_text()
    bad = tmp_path / "stale.patch"
    bad.write_text(re.sub(r"^( [^\n]*)VNB", r"\1VPB", text, count=1, flags=re.M))
    with pytest.raises(ValueError, match="does not match"):
        load_fault(bad)


def _faults(out: Path):
    """Every fault of tests/cases/prelayout on copies of its CDLs at every corner, with its test
    only (charge sharing on the good cells' worst pairs).  The copies are simulated one cell
    at a time in the patch's order until one fails at every corner: one failing cell catches
    the fault.  The cells as drawn pass the same tests in reports/prelayout.md (checked on
    their current CDL text by test_report_shows_every_planned_cell_passing_on_its_current_cdl)."""
    res = {}
    for path in FAULTS:
        f = load_fault(path)
        found: dict[str, list[str]] = {}
        for name, text in f.texts.items():
            good = (REPO / "cells" / f"{name}.cdl").read_text()
            pairs = {name: P.worst_pairs(cdl.parse(good, name)[0], CD.logic_of(name))}
            bad = P.simulate({name: text}, out / f.name, jobs=jobs(), tests=(f.check,), pairs_of=pairs,
                             tag=f"_{f.name}")
            for c, x in caught(f, bad).items():
                found.setdefault(c, []).extend(x)
            if all(found.get(c) for c in CORNERS):
                break
        res[f.name] = (f.check, found)
    return res


@pytest.fixture(scope="session")
def faults(shared_root):
    return run_once(shared_root, "prelayout_faults", _faults)


@pytest.mark.needs("ngspice", "$PDK_ROOT")
@pytest.mark.parametrize("fault", [f.stem for f in FAULTS])
def test_fault_is_caught_at_every_corner(fault, faults):
    check, bad = faults[fault]
    for c in CORNERS:
        assert bad.get(c), f"{fault}: the copy passes {check} at {c}"


# ------------------------------------------------------------------ the committed report


def test_report_shows_every_planned_cell_passing_on_its_current_cdl():
    assert REPORT.is_file(), "no reports/prelayout.md: run make prelayout"
    assert P.report_problems(REPORT.read_text()) == []


def test_report_names_its_command_and_commit():
    head = REPORT.read_text().splitlines()[2]
    assert "python -m amrail.char.prelayout" in head and re.search(r"at commit [0-9a-f]{7}", head), head


@pytest.mark.parametrize("plant", ["stale CDL", "missing corner", "failed gate", "missing cell",
                                   "garbled table", "sweep pick"])
def test_report_check_catches_a_bad_report(plant):
    text = REPORT.read_text()
    name, corner = "h4_d1_l", list(CORNERS)[-1]
    if plant == "stale CDL":
        row = next(l for l in text.splitlines() if l.startswith(f"| {name} |") and len(l.split("|")) == 8)
        bad = text.replace(row, row.replace(row.split("|")[2], " 000000000000 "))
    elif plant == "missing corner":
        bad = text.replace(f"\n## {corner}\n", "\n## nokit_corner\n")
    elif plant == "failed gate":
        sec = text.index(f"\n## {corner}\n")
        row = next(l for l in text[sec:].splitlines() if l.startswith(f"| {name} |"))
        bad = text[:sec] + text[sec:].replace(row, row[:row.rstrip().rstrip('|').rstrip().rfind('|')] + "| FAIL |", 1)
    elif plant == "missing cell":
        bad = "\n".join(l for l in text.splitlines() if not l.startswith(f"| {name} |"))
    elif plant == "sweep pick":
        rows = [l for l in text.splitlines() if l.startswith("| pass nfet | manchester3_d1_h |")]
        moved = {r: r.replace(" **picked** |", " |") for r in rows if "**picked**" in r}
        moved |= {r: r[:r.rstrip().rstrip("|").rstrip().rfind("|")] + "| **picked** |"
                  for r in rows if "| 0.8 |" in r}
        bad = text
        for old, new in moved.items():
            bad = bad.replace(old, new)
    else:
        bad = text.replace("| cell | CDL | T |", "| cell | digest | T |")
    assert bad != text
    got = P.report_problems(bad)
    assert got, plant
    want = {"stale CDL": name, "missing corner": corner, "failed gate": name,
            "missing cell": name, "garbled table": "cell table", "sweep pick": "manchester3_d1_h"}[plant]
    assert all(want in g for g in got), got


def test_report_holds_every_planned_cells_noise_margin():
    """The DC noise margin (the domino bench's gate, KEEPER_NM_MIN) of every cell without
    layout at every corner.  Not measured yet: the search over every (code, low rail) did not
    finish in 11 minutes for one Manchester half at one corner (amrail.char.prelayout); the
    row stands in unmet.toml."""
    text = REPORT.read_text()
    rep = P.read_report(text)
    for c in CORNERS:
        head = next(l for l in text[text.index(f"\n## {c}\n"):].splitlines() if l.startswith("| cell |"))
        assert "noise margin" in head, f"reports/prelayout.md has no noise margin at {c}"
        assert set(rep.corners[c]) >= set(P.names())
