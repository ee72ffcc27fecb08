"""The rules table and both DRC tools, proven together.

For every rule in :data:`amrail.proof.rulegeo.CASES` the minimum legal
geometry (delta 0) must be clean in Magic ``drc(full)`` and in the kit's
KLayout deck, and the same geometry one grid step below the rule (delta -5
nm) must be flagged by both, under that rule's own label -- except where the
case states that the deck has no check for the rule (``Case.klayout_unchecked``,
poly.7): then Magic must flag it, KLayout must report nothing on it, and the
deck must hold no output of that name.

All cells go into one GDS.  Magic checks them in one session
(``run_batch``); KLayout checks one container cell holding every cell far
apart, its markers attributed to cells by the report's cell or by position.
The two tools run concurrently, once per test session (pytest-xdist workers
share the result through a lock file), so the module leans on two cores.

The deck is parsed at run time from $PDK_ROOT (never copied): every
``.output("<name>", "... : <value>um")`` whose name is in the table must
carry the table's value.
"""
from __future__ import annotations

import ast
import hashlib
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from amrail import rules
from amrail.geom import Drawing, Rect
from amrail.proof import rulegeo
from amrail.proof.rulegeo import CASES, draw
from amrail.rules import GRID_NM, R, RULES
from amrail.verify.tools import kit_file

from conftest import run_once

DELTAS = (0, -GRID_NM)
PITCH_UM = 20.0          # container placement pitch, far beyond any rule's reach
CONTAINER = "amrail__rules_all"
CONTROL = "ctrl_nwell_without_tap"   # Magic must flag nwell.4: drc(full) really ran

needs_tools = pytest.mark.needs("magic", "klayout", "$PDK_ROOT")


def _deck_path() -> Path:
    return kit_file("klayout", "drc", "sky130A_mr.drc")


# ------------------------------------------------------------------ layout


def _control() -> Drawing:
    d = Drawing(CONTROL)
    d.add("nwell", Rect(0, 0, R["nwell.1"], R["nwell.1"]))
    return d


def _drawings() -> list[Drawing]:
    ds = [draw(rule, delta) for rule in CASES for delta in DELTAS]
    return ds + [_control()]


def _write(path: Path) -> tuple[Path, dict[str, tuple[float, float, float, float]]]:
    """All cells plus the container; returns the GDS and each cell's window
    (container coordinates, um) for attributing KLayout markers."""
    import gdstk

    from amrail.writer.gds import new_library, to_cell

    lib = new_library()
    top = gdstk.Cell(CONTAINER)
    windows = {}
    half = PITCH_UM / 2
    for i, d in enumerate(_drawings()):
        c = to_cell(d)
        lib.add(c)
        x, y = (i % 8) * PITCH_UM, (i // 8) * PITCH_UM
        top.add(gdstk.Reference(c, (x, y)))
        b = d.bbox()
        if min(b.x0, b.y0) / 1000 <= -half or max(b.x1, b.y1) / 1000 >= half:
            raise ValueError(f"{d.name} does not fit its {PITCH_UM} um slot")
        windows[c.name] = (x - half, y - half, x + half, y + half)
    lib.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path, windows


# ------------------------------------------------------------------ tools


def _klayout_by_cell(report: Path, windows) -> dict[str, dict[str, int]]:
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(report))
    out: dict[str, dict[str, int]] = {c: {} for c in windows}
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name().strip("'\"")
        cell = db.cell_by_id(item.cell_id()).name()
        if cell not in windows:           # marker in the container: attribute by position
            boxes = []
            for v in item.each_value():
                for kind in ("box", "polygon", "edge", "edge_pair", "path"):
                    if getattr(v, f"is_{kind}")():
                        boxes.append(getattr(v, kind)().bbox())
            if not boxes:
                raise AssertionError(f"KLayout marker {rule} in {cell} has no geometry")
            cx = sum(b.center().x for b in boxes) / len(boxes)
            cy = sum(b.center().y for b in boxes) / len(boxes)
            hits = [c for c, (x0, y0, x1, y1) in windows.items() if x0 <= cx < x1 and y0 <= cy < y1]
            if len(hits) != 1:
                raise AssertionError(f"KLayout marker {rule} at ({cx}, {cy}) lies in no cell window")
            cell = hits[0]
        out[cell][rule] = out[cell].get(rule, 0) + 1
    return out


def _run_tools(work: Path) -> dict:
    from amrail.verify import klayout_drc
    from amrail.verify.magic_batch import run_batch

    gds, windows = _write(work / "rules.gds")
    cells = list(windows)
    with ThreadPoolExecutor(2) as pool:
        fm = pool.submit(run_batch, gds, cells, work / "magic")
        fk = pool.submit(klayout_drc.drc, gds, CONTAINER, work / "klayout", 1)
        mres, kres = fm.result(), fk.result()
    return {
        "magic": {c: mres[c].drc_by_rule for c in cells},
        "klayout": _klayout_by_cell(kres.report, windows),
        "klayout_total": kres.count,
    }


@pytest.fixture(scope="module")
def drc(shared_root) -> dict:
    """{'magic': {cell: by_rule}, 'klayout': {cell: by_rule}}, computed once per session and
    shared by the xdist workers (conftest.run_once), keyed on the layout too: a result is only
    reused for the same cells."""
    key = hashlib.sha256(repr([(d.name, d.shapes) for d in _drawings()]).encode()).hexdigest()[:16]
    return run_once(shared_root, f"rules_{key}", _run_tools)


def _cell(rule: str, delta: int) -> str:
    from amrail.writer.gds import cell_name

    return cell_name(draw(rule, delta).name)


# ------------------------------------------------------------------ the proof

@needs_tools
@pytest.mark.parametrize("rule", list(CASES))
def test_minimum_geometry_is_clean(drc, rule):
    cell = _cell(rule, 0)
    assert drc["magic"][cell] == {}, f"Magic flags the minimum legal {rule} geometry: {drc['magic'][cell]}"
    assert drc["klayout"][cell] == {}, \
        f"KLayout flags the minimum legal {rule} geometry: {drc['klayout'][cell]}"


@needs_tools
@pytest.mark.parametrize("rule", list(CASES))
def test_one_grid_step_below_is_flagged(drc, rule):
    case = CASES[rule]
    cell = _cell(rule, -GRID_NM)
    m, k = drc["magic"][cell], drc["klayout"][cell]
    assert sum(m.values()) > 0 and case.magic in m, \
        f"Magic does not flag {case.magic} one grid step below {rule}: {m}"
    if case.klayout_checks:
        assert sum(k.values()) > 0 and case.klayout in k, \
            f"KLayout does not flag {case.klayout} one grid step below {rule}: {k}"
    else:
        assert k == {}, (f"KLayout reports {k} one grid step below {rule}, which the case says the "
                         f"deck does not check ({case.klayout_unchecked}): restate the case")


@needs_tools
def test_checkers_are_live(drc):
    """drc(full) ran (nwell.4 on a well without tap) and KLayout saw every cell."""
    from amrail.writer.gds import cell_name

    assert "nwell.4" in drc["magic"][cell_name(CONTROL)], drc["magic"][cell_name(CONTROL)]
    assert drc["klayout_total"] == sum(sum(v.values()) for v in drc["klayout"].values())


def test_geometry_moves_only_by_delta():
    """delta 0 and -5 differ (else the -5 check proves nothing) and stay on grid."""
    for rule in CASES:
        a, b = draw(rule, 0), draw(rule, -GRID_NM)
        assert sorted(map(repr, a.shapes)) != sorted(map(repr, b.shapes)), rule
    with pytest.raises(ValueError):
        draw("li.1", -3)
    with pytest.raises(KeyError):
        draw("no.such.rule", 0)


# ------------------------------------------------------------------ the table

_RULE_FUNCS = {"nm", "um", "area_nm2", "_len_for_area", "_wire_pair", "_cover", "Case"}


def _names_in_source() -> set[str]:
    """Rule names rulegeo passes to R[...] or to rule-reading helpers."""
    tree = ast.parse(Path(rulegeo.__file__).read_text())
    names: set[str] = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Subscript) and isinstance(node.value, ast.Name) \
                and node.value.id in ("R", "RULES") and isinstance(node.slice, ast.Constant):
            names.add(node.slice.value)
        elif isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id in _RULE_FUNCS:
            args = node.args[:1] if node.func.id == "Case" else node.args
            for a in args:
                if isinstance(a, ast.Constant) and isinstance(a.value, str) and "." in a.value:
                    names.add(a.value)
    return names


def test_rulegeo_names_exist(monkeypatch):
    used: set[str] = set()

    class Recording:
        def __getitem__(self, name):
            used.add(name)
            return rules.nm(name)

    def area(name):
        used.add(name)
        return rules.area_nm2(name)

    monkeypatch.setattr(rulegeo, "R", Recording())
    monkeypatch.setattr(rulegeo, "area_nm2", area)
    for rule in CASES:
        for delta in DELTAS:
            draw(rule, delta)
    source = _names_in_source()
    assert set(CASES) <= used, f"rules under proof never read from the table: {set(CASES) - used}"
    assert set(CASES) <= source
    unknown = (used | source) - set(RULES)
    assert not unknown, f"rulegeo uses names not in amrail.rules: {sorted(unknown)}"


# Deck names whose text states a different rule than the table's name.  Each
# entry gives the deck value and a word of its description, so the test fails
# if the deck changes.
DECK_NAME_COLLISIONS = {
    # The deck's "difftap.2" is the diff width inside areaid:ce (SRAM), 0.14 um;
    # the periphery rule difftap.2 (min. transistor width, 0.42 um; Magic's
    # "diff/tap.2") has no output of that name in the deck.
    "difftap.2": (0.14, "areadid:ce"),
}
# Table rules the deck states under another name.
DECK_ALIASES = {
    "licon.1": ["licon.3"], "ct.1": ["ct.1_a"], "m1.4": ["791_m1.4"], "via.1a": ["via.1a_a"],
    "nsd.1": ["nsdm.2"], "nsd.2": ["nsdm.1"], "difftap.1": ["difftap.1_a", "difftap.1_c"],
}
_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"')
_VALUE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*um")


def _deck_values() -> dict[str, list[tuple[float, str]]]:
    out: dict[str, list[tuple[float, str]]] = {}
    for name, desc in _OUTPUT.findall(_deck_path().read_text()):
        m = _VALUE.findall(desc)
        if m:
            out.setdefault(name, []).append((float(m[-1]), desc))
    return out


needs_deck = pytest.mark.needs("$PDK_ROOT")


@needs_deck
def test_table_matches_deck():
    deck = _deck_values()
    checked, wrong = [], []
    for name, rule in RULES.items():
        if name not in deck:
            continue
        if name in DECK_NAME_COLLISIONS:
            value, word = DECK_NAME_COLLISIONS[name]
            assert all(abs(v - value) < 1e-9 and word in d for v, d in deck[name]), \
                f"the deck's {name} changed: {deck[name]}"
            continue
        checked.append(name)
        for v, desc in deck[name]:
            if abs(v - rule.value) > 1e-9:
                wrong.append(f"{name}: table {rule.value} vs deck {v} ({desc})")
    assert len(checked) >= 20, f"too few table rules found in the deck: {checked}"
    in_deck = {r for r, c in CASES.items() if c.klayout_checks}
    assert in_deck <= set(checked), f"rules under proof missing from the deck: {in_deck - set(checked)}"
    assert not wrong, "\n".join(wrong)


_UNCHECKED = [r for r, c in CASES.items() if not c.klayout_checks]


@needs_deck
@pytest.mark.parametrize("rule", _UNCHECKED)
def test_unchecked_rule_is_absent_from_deck(rule):
    """A case that says the deck does not check its rule: no output of the deck carries the
    rule's name, as a category or in its description."""
    case = CASES[rule]
    assert case.klayout_unchecked.strip(), rule
    outputs = _OUTPUT.findall(_deck_path().read_text())
    assert len(outputs) > 100, f"too few outputs parsed from the deck: {len(outputs)}"
    named = [(n, d) for n, d in outputs if n == case.klayout or re.search(
        rf"(^|[^\w.]){re.escape(rule)}([^\w.]|$)", d)]
    assert not named, f"the deck checks {rule} after all: {named}; drop klayout_unchecked"


@needs_deck
@pytest.mark.parametrize("name", sorted(DECK_ALIASES))
def test_table_matches_deck_alias(name):
    deck = _deck_values()
    for alias in DECK_ALIASES[name]:
        assert alias in deck, f"deck has no {alias}"
        for v, desc in deck[alias]:
            assert abs(v - RULES[name].value) < 1e-9, f"{name} = {RULES[name].value}, deck {alias}: {desc}"
