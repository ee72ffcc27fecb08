"""The rules table and both DRC tools, proven together.

For every rule in :data:`amrail.proof.rulegeo.CASES` the minimum legal
geometry (delta 0) must be clean in Magic ``drc(full)`` and in the kit's
KLayout deck, and the same geometry one grid step past each side of the
rule's limit (``Case.sides``: 5 nm below a minimum, 5 nm above an upper limit)
must be flagged by both, under that rule's own label -- except where the side
states that a tool has no check for it (``Side.magic_unchecked`` /
``klayout_unchecked``: poly.7 and the latch-up distances in the deck, a cut one
step too large in Magic, a licon one step too large in both): then that tool
must report nothing there, and the deck must hold no output of that name.

One item past while the rest pass: :func:`amrail.proof.rulegeo.plant` draws
every case in one layout at its limit, and for each side of each case the
same layout with that one case one grid step past.  The layout at its limits
is clean in both tools; each planted layout is flagged by each tool that
checks the side under exactly that rule's label and nothing else, and every
KLayout marker lies in the planted case's slot.

All cells go into one GDS.  Magic checks them in one session
(``run_batch``); KLayout checks one container cell holding every cell far
apart, its markers attributed by position to cells and, in the combined
layouts, to the case whose slot holds them.  The two tools run concurrently,
once per test session (pytest-xdist workers share the result through a lock
file), so the module leans on two cores.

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
from amrail.proof.rulegeo import CASES, all_sides, draw, plant, plant_name
from amrail.rules import R, RULES
from amrail.verify.tools import kit_file

from conftest import run_once

GAP_UM = 10.0            # between cells in the KLayout container, far beyond any rule the deck checks
ROW_ITEMS = 8            # single-rule cells per container row
CONTAINER = "amrail__rules_all"
CONTROL = "ctrl_nwell_without_tap"   # Magic must flag nwell.4: drc(full) really ran
SIDES = all_sides()
NO_PLANT = plant_name(None)

needs_tools = pytest.mark.needs("magic", "klayout", "$PDK_ROOT")


def _deck_path() -> Path:
    return kit_file("klayout", "drc", "sky130A_mr.drc")


# ------------------------------------------------------------------ layout


def _control() -> Drawing:
    d = Drawing(CONTROL)
    d.add("nwell", Rect(0, 0, R["nwell.1"], R["nwell.1"]))
    return d


def _deltas(rule: str) -> list[int]:
    return [0] + [s.delta for s in CASES[rule].sides]


def _singles() -> list[Drawing]:
    """Each case alone: at its limit and one grid step past each side."""
    return [draw(rule, delta) for rule in CASES for delta in _deltas(rule)]


def _plants():
    """(drawing, slots) of the combined layout at the limits and of each planted side."""
    return [plant(None)] + [plant(s) for s in SIDES]


def _drawings() -> list[Drawing]:
    return _singles() + [_control()] + [d for d, _ in _plants()]


def _write(path: Path):
    """All cells plus the container; returns the GDS, each cell's window (container coordinates,
    um) and each combined layout's slot windows ({cell: {rule: window}}), for attributing
    KLayout markers by position."""
    import gdstk

    from amrail.writer.gds import new_library, to_cell

    lib = new_library()
    top = gdstk.Cell(CONTAINER)
    windows: dict[str, tuple[float, float, float, float]] = {}
    slots: dict[str, dict[str, tuple[float, float, float, float]]] = {}
    singles = _singles() + [_control()]
    rows = [singles[i:i + ROW_ITEMS] for i in range(0, len(singles), ROW_ITEMS)]
    plants = _plants()
    rows += [[d] for d, _ in plants]
    plant_slots = {d.name: sl for d, sl in plants}
    half = GAP_UM / 2
    y = 0.0
    for row in rows:
        x, height = 0.0, 0.0
        for d in row:
            c = to_cell(d)
            lib.add(c)
            b = d.bbox()
            ox, oy = x - b.x0 / 1000, y - b.y0 / 1000
            top.add(gdstk.Reference(c, (ox, oy)))
            w = (x - half, y - half, x + b.w / 1000 + half, y + b.h / 1000 + half)
            windows[c.name] = w
            if d.name in plant_slots:
                sl = plant_slots[d.name]
                slots[c.name] = {
                    s.rule: (w[0] if i == 0 else ox + s.x0 / 1000, w[1],
                             w[2] if i == len(sl) - 1 else ox + s.x1 / 1000, w[3])
                    for i, s in enumerate(sl)}
            x += b.w / 1000 + GAP_UM
            height = max(height, b.h / 1000)
        y += height + GAP_UM
    lib.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path, windows, slots


# ------------------------------------------------------------------ tools


def _inside(w, x, y) -> bool:
    return w[0] <= x < w[2] and w[1] <= y < w[3]


def _klayout_by_cell(report: Path, windows, slots):
    """({cell: {rule: markers}}, {combined cell: {case: {rule: markers}}}, markers in no window)."""
    from amrail.verify.markers import klayout_boxes

    by_cell: dict[str, dict[str, int]] = {c: {} for c in windows}
    by_slot: dict[str, dict[str, dict[str, int]]] = {c: {} for c in slots}
    orphans = []
    for rule, (x0, y0, x1, y1) in klayout_boxes(report):
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        hits = [c for c, w in windows.items() if _inside(w, cx, cy)]
        if len(hits) != 1:
            orphans.append((rule, (x0, y0, x1, y1)))
            continue
        cell = hits[0]
        by_cell[cell][rule] = by_cell[cell].get(rule, 0) + 1
        if cell in slots:
            case = next((r for r, w in slots[cell].items() if _inside(w, cx, cy)), "(no slot)")
            per = by_slot[cell].setdefault(case, {})
            per[rule] = per.get(rule, 0) + 1
    return by_cell, by_slot, orphans


def _run_tools(work: Path) -> dict:
    from amrail.verify import klayout_drc
    from amrail.verify.magic_batch import run_batch

    gds, windows, slots = _write(work / "rules.gds")
    cells = list(windows)
    with ThreadPoolExecutor(2) as pool:
        fm = pool.submit(run_batch, gds, cells, work / "magic", None, 1200, False)
        fk = pool.submit(klayout_drc.drc, gds, CONTAINER, work / "klayout", 1)
        mres, kres = fm.result(), fk.result()
    by_cell, by_slot, orphans = _klayout_by_cell(kres.report, windows, slots)
    return {
        "magic": {c: mres[c].drc_by_rule for c in cells},
        "klayout": by_cell,
        "klayout_slots": by_slot,
        "klayout_orphans": orphans,
        "klayout_total": kres.count,
    }


@pytest.fixture(scope="module")
def drc(shared_root) -> dict:
    """{'magic': {cell: by_rule}, 'klayout': {cell: by_rule}, 'klayout_slots': {combined cell:
    {case: by_rule}}}, computed once per session and shared by the xdist workers
    (conftest.run_once), keyed on the layout too: a result is only reused for the same cells."""
    key = hashlib.sha256(repr([(d.name, d.shapes) for d in _drawings()]).encode()).hexdigest()[:16]
    return run_once(shared_root, f"rules_{key}", _run_tools)


def _cell(rule: str, delta: int) -> str:
    from amrail.writer.gds import cell_name

    return cell_name(draw(rule, delta).name)


# ------------------------------------------------------------------ the proof

def _flagged_alone(drc, side) -> None:
    """The single-rule cell one grid step past ``side``: each tool that checks the side flags it
    under the rule's label; a tool that does not (as the side states) reports nothing."""
    cell = _cell(side.rule, side.delta)
    m, k = drc["magic"][cell], drc["klayout"][cell]
    step = f"one grid step {side.name} {side.rule}"
    if side.magic:
        assert sum(m.values()) > 0 and side.magic in m, f"Magic does not flag {side.magic} {step}: {m}"
    else:
        assert m == {}, (f"Magic reports {m} {step}, which the case says it does not check "
                         f"({side.magic_unchecked}): restate the case")
    if side.klayout:
        assert sum(k.values()) > 0 and side.klayout in k, \
            f"KLayout does not flag {side.klayout} {step}: {k}"
    else:
        assert k == {}, (f"KLayout reports {k} {step}, which the case says the deck does not "
                         f"check ({side.klayout_unchecked}): restate the case")


@needs_tools
@pytest.mark.parametrize("rule", list(CASES))
def test_minimum_geometry_is_clean(drc, rule):
    cell = _cell(rule, 0)
    assert drc["magic"][cell] == {}, f"Magic flags the minimum legal {rule} geometry: {drc['magic'][cell]}"
    assert drc["klayout"][cell] == {}, \
        f"KLayout flags the minimum legal {rule} geometry: {drc['klayout'][cell]}"


@needs_tools
@pytest.mark.parametrize("side", [s for s in SIDES if s.name == "below"], ids=lambda s: s.rule)
def test_one_grid_step_below_is_flagged(drc, side):
    _flagged_alone(drc, side)


@needs_tools
@pytest.mark.parametrize("side", [s for s in SIDES if s.name == "above"], ids=lambda s: s.rule)
def test_one_grid_step_above_is_flagged(drc, side):
    """Upper limits: a cut one grid step larger than its exact square (ct.1_b, via.1a_b in the
    deck; Magic and, for licon, the deck have no maximum), a diffusion one grid step beyond its
    latch-up distance from the tap (LU.2, LU.3: Magic only)."""
    _flagged_alone(drc, side)


# ------------------------------------------------------------------ one case past, the rest at their limits

TOOLS = {"magic": "Magic drc(full)", "klayout": "the kit's KLayout deck"}


def _combined(drc, tool: str, side) -> dict[str, int]:
    from amrail.writer.gds import cell_name

    return drc[tool][cell_name(plant_name(side))]


@needs_tools
@pytest.mark.parametrize("tool", list(TOOLS))
def test_every_case_at_its_limit_in_one_layout_is_clean(drc, tool):
    """The input of every plant below without the plant: every case at its limit, side by side."""
    from amrail.writer.gds import cell_name

    got = _combined(drc, tool, None)
    where = drc["klayout_slots"][cell_name(NO_PLANT)] if tool == "klayout" else ""
    assert got == {}, f"{TOOLS[tool]} flags the layout of every case at its limit: {got} {where}"


@needs_tools
@pytest.mark.parametrize("tool", list(TOOLS))
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s.id)
def test_one_case_past_in_one_layout_is_named(drc, side, tool):
    """Every case at its limit and ``side``'s case one grid step past: the tool's verdict names
    exactly that rule (and, in KLayout, every marker lies in that case's slot); a tool that the
    side says does not check it reports nothing."""
    from amrail.writer.gds import cell_name

    got = _combined(drc, tool, side)
    label = getattr(side, tool)
    what = f"{TOOLS[tool]} on every case at its limit with {side.rule} one grid step {side.name}"
    if not label:
        assert got == {}, (f"{what} reports {got}, which the case says it does not check "
                           f"({getattr(side, tool + '_unchecked')}): restate the case")
        return
    assert got, f"{what} passes: the planted {side.rule} is not caught"
    assert set(got) == {label}, f"{what} names {sorted(got)}, not exactly {label}"
    if tool == "klayout":
        slots = drc["klayout_slots"][cell_name(plant_name(side))]
        assert set(slots) == {side.rule}, \
            f"{what}: markers in the slots of {sorted(slots)}, not only in {side.rule}'s: {slots}"


@needs_tools
def test_checkers_are_live(drc):
    """drc(full) ran (nwell.4 on a well without tap) and KLayout saw every cell: every marker of
    the report lies in one cell's window."""
    from amrail.writer.gds import cell_name

    assert "nwell.4" in drc["magic"][cell_name(CONTROL)], drc["magic"][cell_name(CONTROL)]
    assert drc["klayout_orphans"] == [], drc["klayout_orphans"]
    assert drc["klayout_total"] == sum(sum(v.values()) for v in drc["klayout"].values())


def test_geometry_moves_only_by_delta():
    """delta 0 and each side's delta differ (else the check proves nothing) and stay on grid."""
    for side in SIDES:
        a, b = draw(side.rule, 0), draw(side.rule, side.delta)
        assert sorted(map(repr, a.shapes)) != sorted(map(repr, b.shapes)), side.id
    with pytest.raises(ValueError):
        draw("li.1", -3)
    with pytest.raises(KeyError):
        draw("no.such.rule", 0)


def test_a_plant_moves_one_case_only():
    """A planted layout differs from the layout at the limits in its case's slot alone, by that
    case's own delta; every slot holds its case."""
    base, slots = plant(None)
    assert [s.rule for s in slots] == list(CASES) and all(s.delta == 0 for s in slots)
    assert all(a.x1 <= b.x0 for a, b in zip(slots, slots[1:]))

    def by_slot(d, sl):
        """Each slot's shapes, moved to the slot's own bottom left corner."""
        out = {s.rule: [] for s in sl}
        for layer, r in d.shapes:
            hit = [s.rule for s in sl if s.x0 <= r.x0 and r.x1 <= s.x1]
            assert len(hit) == 1, (d.name, layer, r)
            out[hit[0]].append((layer, r))
        for k, v in out.items():
            x0, y0 = min(r.x0 for _, r in v), min(r.y0 for _, r in v)
            out[k] = sorted(repr((layer, r.moved(-x0, -y0))) for layer, r in v)
        return out

    ref = by_slot(base, slots)
    for side in SIDES:
        d, sl = plant(side)
        assert [(s.rule, s.delta) for s in sl] == [(s.rule, side.delta if s.rule == side.rule else 0)
                                                   for s in slots]
        got = by_slot(d, sl)
        assert [r for r in CASES if got[r] != ref[r]] == [side.rule], side.id


def test_latchup_cases_stand_beyond_every_other_tap():
    """The diffusion of a latch-up case lies farther than the rule from every tap licon of the
    other cases (Magic measures from the licon's centre): only its own tap can reach it."""
    d, slots = plant(None)
    for s in slots:
        if RULES[s.rule].kind != "length":
            continue
        mine = [r for layer, r in d.shapes if layer == "diff" and s.x0 <= r.x0 and r.x1 <= s.x1]
        others = [r for layer, r in d.shapes if layer == "licon1" and not (s.x0 <= r.x0 and r.x1 <= s.x1)]
        assert mine and others
        near = min(max(m.x0 - o.cx, o.cx - m.x1, m.y0 - o.cy, o.cy - m.y1)
                   for o in others for m in mine)
        assert near > R[s.rule], (s.rule, near)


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
        for delta in _deltas(rule):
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
    labels = {s.klayout for s in SIDES if s.klayout}
    outputs = {n for n, _ in _OUTPUT.findall(_deck_path().read_text())}
    assert labels <= outputs, f"labels the proof expects missing from the deck: {labels - outputs}"
    in_deck = {s.rule for s in SIDES if s.klayout == s.rule}
    assert in_deck <= set(checked), f"rules under proof missing from the deck: {in_deck - set(checked)}"
    assert not wrong, "\n".join(wrong)


# rules whose every side the deck does not check (a side of a rule the deck checks on its other
# side, the licon one step too large, is stated by the plants alone)
_UNCHECKED = [r for r, c in CASES.items() if all(not s.klayout for s in c.sides)]


@needs_deck
@pytest.mark.parametrize("rule", _UNCHECKED)
def test_unchecked_rule_is_absent_from_deck(rule):
    """A case that says the deck does not check its rule: no output of the deck carries the
    rule's name, as a category or in its description."""
    assert all(s.klayout_unchecked.strip() for s in CASES[rule].sides), rule
    outputs = _OUTPUT.findall(_deck_path().read_text())
    assert len(outputs) > 100, f"too few outputs parsed from the deck: {len(outputs)}"
    named = [(n, d) for n, d in outputs if n == rule or re.search(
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


_MAGIC_UNCHECKED = [s for s in SIDES if not s.magic]


def _magic_drc_section() -> list[str]:
    text = kit_file("magic", "sky130A.tech").read_text()
    m = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.S | re.M)
    assert m, "no drc section in sky130A.tech"
    return m.group(1).splitlines()


@needs_deck
@pytest.mark.parametrize("side", _MAGIC_UNCHECKED, ids=lambda s: s.id)
def test_magic_has_no_maximum_cut_size(side):
    """A side that says Magic does not check a cut one step too large: Magic's drc section holds
    no maxwidth rule (its cut rules are minimum widths under the side's rule's label)."""
    assert side.name == "above" and side.magic_unchecked.strip(), side.id
    lines = _magic_drc_section()
    assert len(lines) > 500, f"too few lines in Magic's drc section: {len(lines)}"
    assert any(re.match(r"\s*width\s", ln) and f"({CASES[side.rule].magic})" in ln for ln in lines), \
        f"Magic's drc section has no minimum width under {CASES[side.rule].magic}"
    maxw = [ln.strip() for ln in lines if re.match(r"\s*maxwidth\s", ln)]
    assert not maxw, f"Magic's drc section has maxwidth rules after all: {maxw}; restate {side.id}"
