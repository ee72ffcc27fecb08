"""The committed LEF equals the regenerated one, checks clean against the
drawings, a damaged copy is caught, and OpenROAD reads it next to sky130hs."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import pytest

from amrail.cells.registry import all_cells
from amrail.geom import Drawing, Label, Rect
from amrail.verify.damage import DAMAGES
from amrail.writer import lef as lef_writer
from amrail.rules import GRID_NM
from amrail.template import PIN_SIZE
from amrail.verify.lef_check import (_box, check_lef, gds_layer, obs_against_gds, openroad_reads,
                                     openroad_routes, parse_lef)
from amrail.verify.pin_access import (ORIENTS, blanket_copy, describe, library_pin_access,
                                      macro_block, one_pin_copy, read_report, signal_pins)
from amrail.writer import stale_lines
from amrail.writer.lef import lef_text

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "amrail.lef"
BUILT_GDS = ROOT / "build" / "gds" / "amrail.gds"      # the library as `make lib` builds it


@pytest.fixture(scope="module")
def cells():
    return all_cells()


@pytest.fixture(scope="module")
def text(cells):
    return lef_text(cells)


def test_committed_lef_is_current(text):
    assert COMMITTED.exists(), "lef/amrail.lef missing: python -m amrail.writer.lef --out lef/amrail.lef"
    assert stale_lines(COMMITTED.read_text(), text) == [], \
        "lef/amrail.lef is stale: python -m amrail.writer.lef --out lef/amrail.lef"


def test_committed_lef_comparison_catches_one_unit(text):
    """The regeneration gate is exact: one coordinate off by one LEF unit (0.001 um, either
    way) is a stale file."""
    m = re.search(r"RECT (\d+\.\d{3}) ", text)
    v, line = float(m.group(1)), text.count("\n", 0, m.start()) + 1
    for d in (0.001, -0.001):
        bad = text[:m.start(1)] + f"{v + d:.3f}" + text[m.end(1):]
        found = stale_lines(bad, text)
        assert len(found) == 1 and found[0].startswith(f"line {line}:"), found


def test_deterministic(cells, text):
    assert lef_text(list(reversed(cells))) == text


def test_lef_check_clean(cells):
    assert check_lef(COMMITTED.read_text(), cells) == []


def test_every_cell_has_a_macro(cells, text):
    macros, problems = parse_lef(text)
    assert problems == []
    assert sorted(macros) == sorted(f"amrail__{c.name}" for c in cells)
    for c in cells:
        m = macros[f"amrail__{c.name}"]
        assert m.props["CLASS"] == c.lef_class
        assert m.props["SITE"] == "unit"
        for p in c.inputs:
            assert m.pins[p].direction == "INPUT"
        for p in c.outputs:
            assert m.pins[p].direction == "OUTPUT"


def _move_first_port(text: str, pin: str, dx_um: float, dy_um: float = 0.0) -> str:
    bad = DAMAGES["LEF pin moved off its shape"].apply(text, pin, dx_um, dy_um)
    assert bad is not None, f"no PIN {pin} in the LEF"
    return bad


def test_damaged_pin_is_caught(cells, text):
    """A signal pin moved 0.48 um (one track) off its shape: still on a track
    point and still a 0.17 square, so only the shape check can catch it."""
    # first macro in file order with pin A
    first = re.search(r"MACRO (\S+)\n(?:(?!END \1).)*?  PIN A\n", text, re.S)[1]
    bad = _move_first_port(text, "A", 0.48)
    assert bad != text
    problems = check_lef(bad, cells)
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"{first}: pin A: li1 RECT"), problems
    assert "not on a li1 pin shape of net A" in problems[0], problems
    assert "track point" not in problems[0] and "square" not in problems[0], problems


# ----------------------------------------------------------------- one pin just past its limit
# A copy of the committed LEF against the drawn cells, with one pin of one multi-pin macro
# (clkbuf_2: A, X, VGND, VNB, VPB, VPWR) put just past one term of the pin verdict in
# check_macro while every other pin of every macro stays right.  The check must give exactly
# one finding, naming the macro and that pin and the term; the same input without the plant
# (or just inside the limit) gives none.

MACRO, CELL = "amrail__clkbuf_2", "clkbuf_2"
STEP = GRID_NM / 1000                            # the 5 nm grid, in um
DIRS = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}

TRACK = "square centred on an li1 track point"
SHAPE = "pin shape of net"
COVER = "of its pin shape not covered by its port or OBS"
GRID_OFF = "is off the 5 nm grid"
SQUARE = f"signal ports must be li1 holding a {PIN_SIZE / 1000:.2f} square"
DRAWN = "is not on drawn"
DIR_USE = "expected DIRECTION"
POWER_USE = "expected USE"
NO_PORT = "no port geometry"
NO_PIN = "labelled in the drawing, no PIN in the LEF"
NOT_DRAWN = "no labelled pin shape in the drawing"
WIDTH = "rail port must be met1 across the full width"
BODY_LAYER = "body pin must be on met1"
RAIL = "is not on the met1 rail of"


def _well(pin):
    return f"is not on the {'nwell' if pin == 'VPB' else 'pwell'} pin of {pin}"


def _span(text: str, start: str, end: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    i = text.index(start, lo, hi)
    return i, text.index(end, i, hi) + len(end)


def _pin_span(text: str, pin: str) -> tuple[int, int]:
    lo, hi = _span(text, f"MACRO {MACRO}\n", f"END {MACRO}\n")
    return _span(text, f"  PIN {pin}\n", f"  END {pin}\n", lo, hi)


def _edit_port(text: str, pin: str, edit) -> str:
    """Rewrite the first port RECT of ``pin`` in MACRO: edit(x0, y0, x1, y1) -> new values."""
    i, j = _pin_span(text, pin)
    m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, i, j)
    new = edit(*(float(v) for v in m.groups()))
    return text[:m.start()] + "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;" + text[m.end():]


def _move(text: str, pin: str, dx: float, dy: float) -> str:
    return _edit_port(text, pin, lambda x0, y0, x1, y1: (x0 + dx, y0 + dy, x1 + dx, y1 + dy))


def _in_pin(text: str, pin: str, old: str, new: str) -> str:
    i, j = _pin_span(text, pin)
    block = text[i:j]
    assert old in block, (pin, old)
    return text[:i] + block.replace(old, new, 1) + text[j:]


def _copy(d: Drawing) -> Drawing:
    return Drawing(d.name, list(d.shapes), list(d.labels), d.boundary,
                   {k: list(v) for k, v in d.pins.items()}, dict(d.info))


def _with_drawing(cells, plant):
    """The cells with CELL's drawing replaced by ``plant(copy of its drawing)``."""
    def swap(c):
        return replace(c, draw=lambda c=c: plant(_copy(c.draw())))
    return [swap(c) if c.name == CELL else c for c in cells]


def _cut(d: Drawing, layer: str, box: Rect) -> Drawing:
    """Remove ``box`` from the drawn ``layer`` (its pin and label layers stay)."""
    kept = lef_writer.region_rects(lef_writer.region(d.on(layer)) - lef_writer.region([box]))
    d.shapes = [(l, r) for l, r in d.shapes if l != layer] + [(layer, r) for r in kept]
    return d


def _move_drawn_pin(d: Drawing, pin: str, dx: int, dy: int) -> Drawing:
    """Move a signal pin in the drawing: its li1 square, li1.pin shape, label and port."""
    (lay, r), = d.pins[pin]
    moved = r.moved(dx, dy)
    for layer in (lay, lay + ".pin"):
        k = d.shapes.index((layer, r))
        d.shapes[k] = (layer, moved)
    d.labels = [Label(lb.layer, lb.text, lb.x + dx, lb.y + dy) if lb.text == pin else lb
                for lb in d.labels]
    d.pins[pin] = [(lay, moved)]
    return d


def _with_macro_of(text: str, cells) -> str:
    """``text`` with MACRO regenerated by the LEF writer from CELL's (planted) drawing."""
    lo, hi = _span(text, f"MACRO {MACRO}\n", f"END {MACRO}\n")
    cell = next(c for c in cells if c.name == CELL)
    return text[:lo] + lef_writer.macro_text(cell) + text[hi:]


def _grow_well_pin(d: Drawing, pin: str) -> Drawing:
    """The body pin's well pin grown one grid step past its rail's met1 pin (into the cell)."""
    (lay, w), = d.pins[pin]
    step = _nm(STEP)
    d.add(lay + ".pin", Rect(w.x0, w.y0 - step, w.x1, w.y0) if pin == "VPB"
          else Rect(w.x0, w.y1, w.x1, w.y1 + step))
    return d


def _nm(um: float) -> int:
    return round(um * 1000)


@dataclass(frozen=True)
class Plant:
    """``make(text, cells, past)`` -> (LEF text, cells): just past the limit when ``past``,
    else the same input without the plant (or just inside the limit)."""
    id: str
    pin: str
    terms: tuple[str, ...]               # every one of these is in the single finding
    make: Callable
    absent: tuple[str, ...] = ()          # and none of these


def _lef_plant(id, pin, terms, edit, absent=()):
    return Plant(id, pin, terms, lambda t, c, past: (edit(t) if past else t, c), absent)


def _width(cells) -> float:
    return next(c for c in cells if c.name == CELL).draw().boundary.w / 1000


def _body_move(pin, sx, sy):
    """Body port one step past the well pin: -x, +y, -y from its place at x = 0; +x from
    the right edge of the cell (its port at x1 = width passes)."""
    def make(t, c, past):
        if sx > 0:
            dx = _width(c) - lef_writer.BODY_PORT_W / 1000 + (STEP if past else 0)
            return _move(t, pin, dx, 0), c
        return (_move(t, pin, sx * STEP, sy * STEP) if past else t), c
    return make


def _off_track_plants():
    out = []
    for pin in ("A", "X", "VPWR", "VGND"):
        for d, (sx, sy) in DIRS.items():
            edit = lambda t, pin=pin, sx=sx, sy=sy: _move(t, pin, sx * STEP, sy * STEP)
            if pin in ("A", "X"):
                terms = (SHAPE, TRACK, COVER)
            else:
                terms = (SHAPE, COVER) + ((WIDTH,) if sx else ())
            out.append(_lef_plant(f"{pin}-{d}", pin, terms, edit))
    for pin in ("VPB", "VNB"):
        for d, (sx, sy) in DIRS.items():
            out.append(Plant(f"{pin}-{d}", pin, (_well(pin),), _body_move(pin, sx, sy)))
    return out


OFF_TRACK = _off_track_plants()


def _drawn_off_track(pin, sx, sy):
    """The drawing's pin off its track point by one step, the macro regenerated from it:
    on its shape, on drawn li1, a 0.17 square, covered; only the track term fails."""
    def make(t, c, past):
        if not past:
            return t, c
        c = _with_drawing(c, lambda d: _move_drawn_pin(d, pin, sx * _nm(STEP), sy * _nm(STEP)))
        return _with_macro_of(t, c), c
    return make


def _drawn_short(pin, sx, sy):
    """Drawn li1/met1 one step short of the pin shape at one edge (pin shape and LEF kept)."""
    def make(t, c, past):
        if not past:
            return t, c

        def plant(d):
            lay, r = next(p for p in d.pins[pin] if p[0] in ("li1", "met1"))
            s = _nm(STEP)
            edge = {(1, 0): Rect(r.x1 - s, r.y0, r.x1, r.y1), (-1, 0): Rect(r.x0, r.y0, r.x0 + s, r.y1),
                    (0, 1): Rect(r.x0, r.y1 - s, r.x1, r.y1), (0, -1): Rect(r.x0, r.y0, r.x1, r.y0 + s)}
            return _cut(d, lay, edge[(sx, sy)])
        return t, _with_drawing(c, plant)
    return make


def _body_off_rail(pin):
    """The well pin grown one step past the rail's met1 pin (passes: the port stays on the
    rail), and the body port moved one step into that growth (on its well pin, off the rail)."""
    def make(t, c, past):
        c = _with_drawing(c, lambda d: _grow_well_pin(d, pin))
        return (_move(t, pin, 0, -STEP if pin == "VPB" else STEP) if past else t), c
    return make


def _drop_pin(t, pin):
    i, j = _pin_span(t, pin)
    return t[:i] + t[j:]


def _drop_port(t, pin):
    i, j = _pin_span(t, pin)
    k, e = _span(t, "    PORT\n", "    END\n", i, j)
    return t[:k] + t[e:]


def _extra_pin(t):
    """PIN B: a copy of PIN A (a pin the drawing does not have)."""
    i, j = _pin_span(t, "A")
    return t[:j] + t[i:j].replace("  PIN A\n", "  PIN B\n").replace("  END A\n", "  END B\n") + t[j:]


def _term_plants():
    out = []
    for d, (sx, sy) in DIRS.items():
        out.append(Plant(f"on-track-drawn-A-{d}", "A", (TRACK,), _drawn_off_track("A", sx, sy),
                         absent=(SHAPE, COVER, SQUARE, DRAWN)))
        out.append(_lef_plant(f"grid-A-{d}", "A", (GRID_OFF, COVER),
                              lambda t, sx=sx, sy=sy: _move(t, "A", sx * 0.001, sy * 0.001)))
        out.append(Plant(f"on-drawn-li1-A-{d}", "A", (DRAWN + " li1",), _drawn_short("A", sx, sy),
                         absent=(SHAPE, COVER, SQUARE, TRACK)))
        out.append(Plant(f"on-drawn-met1-VPWR-{d}", "VPWR", (DRAWN + " met1",),
                         _drawn_short("VPWR", sx, sy), absent=(SHAPE, COVER, WIDTH)))
    # size: one edge of the 0.17 square one step in (on its shape, on drawn li1)
    edges = {"x0+": (STEP, 0, 0, 0), "x1-": (0, 0, -STEP, 0),
             "y0+": (0, STEP, 0, 0), "y1-": (0, 0, 0, -STEP)}
    for pin in ("A", "X"):
        for e, (a, b, c_, d_) in edges.items():
            out.append(_lef_plant(f"square-{pin}-{e}", pin, (SQUARE, COVER),
                                  lambda t, pin=pin, a=a, b=b, c_=c_, d_=d_: _edit_port(
                                      t, pin, lambda x0, y0, x1, y1: (x0 + a, y0 + b, x1 + c_, y1 + d_)),
                                  absent=(SHAPE, TRACK, DRAWN)))
    for pin in ("VPWR", "VGND"):
        out.append(_lef_plant(f"full-width-{pin}-x0+", pin, (WIDTH, COVER),
                              lambda t, pin=pin: _edit_port(t, pin, lambda x0, y0, x1, y1: (x0 + STEP, y0, x1, y1)),
                              absent=(SHAPE,)))
        out.append(_lef_plant(f"full-width-{pin}-x1-", pin, (WIDTH, COVER),
                              lambda t, pin=pin: _edit_port(t, pin, lambda x0, y0, x1, y1: (x0, y0, x1 - STEP, y1)),
                              absent=(SHAPE,)))
    out.append(_lef_plant("layer-A-met1", "A", ("not on a met1 " + SHAPE, SQUARE, COVER),
                          lambda t: _in_pin(t, "A", "LAYER li1 ;", "LAYER met1 ;")))
    out.append(_lef_plant("layer-VPWR-li1", "VPWR", ("not on a li1 " + SHAPE, WIDTH, COVER),
                          lambda t: _in_pin(t, "VPWR", "LAYER met1 ;", "LAYER li1 ;")))
    for pin in ("VPB", "VNB"):
        out.append(_lef_plant(f"body-layer-{pin}-li1", pin, (BODY_LAYER,),
                              lambda t, pin=pin: _in_pin(t, pin, "LAYER met1 ;", "LAYER li1 ;")))
        out.append(Plant(f"body-on-rail-{pin}", pin, (RAIL,), _body_off_rail(pin)))
    out += [
        _lef_plant("direction-A", "A", (DIR_USE,),
                   lambda t: _in_pin(t, "A", "DIRECTION INPUT", "DIRECTION OUTPUT")),
        _lef_plant("direction-X", "X", (DIR_USE,),
                   lambda t: _in_pin(t, "X", "DIRECTION OUTPUT", "DIRECTION INPUT")),
        _lef_plant("use-X", "X", (DIR_USE,), lambda t: _in_pin(t, "X", "USE SIGNAL", "USE CLOCK")),
        _lef_plant("use-VPWR", "VPWR", (POWER_USE,),
                   lambda t: _in_pin(t, "VPWR", "USE POWER", "USE GROUND")),
        _lef_plant("direction-VGND", "VGND", (POWER_USE,),
                   lambda t: _in_pin(t, "VGND", "DIRECTION INOUT", "DIRECTION INPUT")),
        _lef_plant("use-VNB", "VNB", (POWER_USE,), lambda t: _in_pin(t, "VNB", "USE GROUND", "USE POWER")),
        _lef_plant("no-port-X", "X", (NO_PORT, COVER), lambda t: _drop_port(t, "X")),
        _lef_plant("no-pin-X", "X", (NO_PIN, COVER), lambda t: _drop_pin(t, "X")),
        _lef_plant("no-pin-VPB", "VPB", (NO_PIN,), lambda t: _drop_pin(t, "VPB")),
        _lef_plant("not-drawn-B", "B", (NOT_DRAWN, SHAPE, "expected DIRECTION ?"), _extra_pin),
    ]
    return out


TERMS = _term_plants()


def _assert_only_this_pin(cells, plant: Plant):
    committed = COMMITTED.read_text()
    ok_text, ok_cells = plant.make(committed, cells, False)
    assert check_lef(ok_text, ok_cells) == [], "the input without the plant must pass"
    bad_text, bad_cells = plant.make(committed, cells, True)
    assert (bad_text, bad_cells) != (ok_text, ok_cells), "nothing planted"
    found = check_lef(bad_text, bad_cells)
    assert len(found) == 1, found
    assert found[0].startswith(f"{MACRO}: pin {plant.pin}: "), found
    assert all(t in found[0] for t in plant.terms), (plant.terms, found)
    assert not any(t in found[0] for t in plant.absent), (plant.absent, found)


@pytest.mark.parametrize("plant", OFF_TRACK, ids=[p.id for p in OFF_TRACK])
def test_pin_one_grid_step_off_its_track_is_caught(cells, plant):
    """One pin of clkbuf_2 moved one 5 nm grid step off its place (signal pins: their li1
    track point; rails: their met1 pin; body pins: their well pin, +x from the cell's right
    edge), every other pin right: exactly one finding, naming the macro and the pin."""
    _assert_only_this_pin(cells, plant)


@pytest.mark.parametrize("plant", TERMS, ids=[p.id for p in TERMS])
def test_one_pin_past_one_term_is_the_only_finding(cells, plant):
    """Each term of check_macro's pin verdict, planted just past on one pin of clkbuf_2:
    exactly one finding, naming the macro, the pin and the term."""
    _assert_only_this_pin(cells, plant)


def test_damaged_variants_are_caught(cells, text):
    def one(bad, macro, *words):
        found = check_lef(bad, cells)
        assert len(found) == 1 and found[0].startswith(f"{macro}: "), found
        assert all(w in found[0] for w in words), found

    assert check_lef(text, cells) == []
    # wrong size (the first macro 0.960 um wide)
    first_960 = re.search(r"MACRO (\S+)\n(?:(?!END \1\n).)*?SIZE 0\.960 BY 3\.330", text, re.S)[1]
    one(text.replace("SIZE 0.960 BY 3.330", "SIZE 1.440 BY 3.330", 1), first_960, "SIZE")
    first = re.search(r"MACRO (\S+)\n", text)[1]
    # missing symmetry
    one(text.replace("  SYMMETRY X Y ;\n", "", 1), first, "SYMMETRY")
    # wrong direction
    first_in = re.search(r"MACRO (\S+)\n(?:(?!END \1\n).)*?PIN (\S+)\n(?:(?!END \2\n).)*?DIRECTION INPUT",
                         text, re.S)
    one(text.replace("DIRECTION INPUT", "DIRECTION OUTPUT", 1), first_in[1],
        f"pin {first_in[2]}: DIRECTION OUTPUT")
    # OBS dropped from one macro: drawn li1 no longer covered
    first_obs = re.search(r"MACRO (\S+)\n(?:(?!END \1\n).)*?  OBS\n", text, re.S)[1]
    cut = re.sub(r"  OBS\n.*?\n  END\n", "", text, count=1, flags=re.S)
    found = check_lef(cut, cells)
    assert found and all(p.startswith(f"{first_obs}: ") for p in found), found
    assert any("drawn li1 not covered by pins or OBS" in p for p in found), found
    # a site declared in our LEF (it must come from the hs tech LEF)
    site = text.replace("DIVIDERCHAR \"/\" ;\n",
                        "DIVIDERCHAR \"/\" ;\nSITE unit\n  SIZE 0.48 BY 3.33 ;\nEND unit\n", 1)
    assert [p for p in check_lef(site, cells) if "SITE" in p] == check_lef(site, cells) != []


def _hs_lefs():
    lefdir = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs" / "lef"
    tech, sc = lefdir / "sky130_fd_sc_hs.tlef", lefdir / "sky130_fd_sc_hs_merged.lef"
    assert tech.is_file() and sc.is_file(), f"sky130hs LEFs missing under {lefdir}"
    return tech, sc


@pytest.mark.needs("openroad", "$FLOW_HOME")
def test_openroad_reads_with_sky130hs(tmp_path):
    tech, sc = _hs_lefs()
    problems, log = openroad_reads(COMMITTED, tmp_path, tech_lef=tech, sc_lef=sc)
    assert problems == [], log
    assert "created 13 library cells" in log or "AMRAIL_MASTERS" in log


@pytest.mark.needs("openroad", "$FLOW_HOME")
def test_openroad_check_catches_bad_layer(tmp_path):
    """The OpenROAD check is not blind: a port on nwell (undefined in the hs
    tech LEF) is reported."""
    tech, _ = _hs_lefs()
    bad = tmp_path / "bad.lef"
    bad.write_text(COMMITTED.read_text().replace("      LAYER met1 ;\n        RECT 0.000 3.085 0.250",
                                                 "      LAYER nwell ;\n        RECT 0.000 3.085 0.250", 1))
    assert bad.read_text() != COMMITTED.read_text()
    problems, log = openroad_reads(bad, tmp_path / "or", tech_lef=tech)
    assert any("nwell" in p for p in problems), log


ROUTE_GROUPS = {"primitives": lambda c: c.kind != "domino", "domino": lambda c: c.kind == "domino"}


def _group(group: str) -> list[str]:
    return [f"amrail__{c.name}" for c in all_cells() if ROUTE_GROUPS[group](c)]


@pytest.mark.needs("openroad", "$FLOW_HOME")
@pytest.mark.parametrize("group", list(ROUTE_GROUPS))
def test_openroad_routes_every_cell(tmp_path, group):
    """Every signal pin of every macro of the group (the primitives; the domino cells) has an
    access point in OpenROAD's pin access, in every orientation, each pin asked about alone;
    then the macros in a normal and a flipped row (signal pins chained) route with 0 DRVs,
    read next to the hs LEFs as ORFS does."""
    tech, sc = _hs_lefs()
    only = _group(group)
    assert only
    pa = library_pin_access(COMMITTED, tmp_path / "pins", only=only, tech_lef=tech, sc_lef=sc)
    assert pa.problems == [], pa.log[-3000:]
    assert pa.missing == [], "pins without an access point:\n" + "\n".join(describe(pa.missing))
    assert len(pa.probes) == len(ORIENTS) * sum(
        len([p for p in m.pins.values() if p.use == "SIGNAL"])
        for n, m in parse_lef(COMMITTED.read_text())[0].items() if n in only)
    problems, log = openroad_routes(COMMITTED, tmp_path / "route", tech_lef=tech, sc_lef=sc, only=only)
    assert problems == [], log[-3000:]
    assert "AMRAIL_DRVS 0" in log


def _layer_regions(m) -> dict[str, object]:
    import klayout.db as kdb
    out: dict[str, kdb.Region] = {}
    for lay, v in [*m.obs, *((l, v) for p in m.pins.values() for l, v in p.ports)]:
        out.setdefault(lay, kdb.Region()).insert(_box(v))
    return {lay: r.merged() for lay, r in out.items()}


def test_one_pin_copies_keep_the_geometry():
    """The copies pin access asks about: each holds exactly one signal pin, the supply pins as
    they are, and per layer the same merged metal (ports and OBS) as its macro."""
    text = COMMITTED.read_text()
    macros, _ = parse_lef(text)
    n = 0
    for name, m in sorted(macros.items()):
        for pin in signal_pins(m):
            copies, problems = parse_lef(one_pin_copy(macro_block(text, name), name, pin, "c"))
            assert problems == [] and list(copies) == ["c"]
            c = copies["c"]
            assert signal_pins(c) == [pin]
            assert {k: v for k, v in c.pins.items() if k != pin} == \
                {k: v for k, v in m.pins.items() if k not in signal_pins(m)}
            a, b = _layer_regions(m), _layer_regions(c)
            assert sorted(a) == sorted(b) and all((a[k] ^ b[k]).is_empty() for k in a), (name, pin)
            n += 1
    assert n > 0


BLANKET_CELL = "amrail__clkbuf_2"
BLANKET_PINS = sorted(n for n, p in parse_lef(COMMITTED.read_text())[0][BLANKET_CELL].pins.items()
                      if p.use == "SIGNAL")


@pytest.mark.needs("openroad", "$FLOW_HOME")
@pytest.mark.parametrize("pin", BLANKET_PINS)
def test_openroad_pin_access_catches_a_blanketed_pin(tmp_path, pin):
    """A copy of clkbuf_2 whose signal pin (its input, then its output) lies under a met1 OBS
    blanket, beside every primitive: pin access names exactly that pin of the copy, in every
    orientation, and no pin of a real cell nor the copy's other pin; the route smoke stops at
    the same pin (DRT-0073)."""
    tech, sc = _hs_lefs()
    text, copy = blanket_copy(COMMITTED.read_text(), BLANKET_CELL, pin)
    lef = tmp_path / "blanket.lef"
    lef.write_text(text)
    only = _group("primitives") + [copy]
    assert BLANKET_CELL in only
    pa = library_pin_access(lef, tmp_path / "pins", only=only, tech_lef=tech, sc_lef=sc)
    assert pa.problems == [], pa.log[-3000:]
    assert sorted((p.macro, p.pin, p.orient) for p in pa.missing) == \
        sorted((copy, pin, o) for o, _ in ORIENTS), describe(pa.missing)
    problems, log = openroad_routes(lef, tmp_path / "route", tech_lef=tech, only=[copy])
    assert any("DRT-0073" in p and f"/{pin} ({copy})" in p for p in problems), log[-3000:]


@pytest.mark.needs("openroad", "$FLOW_HOME")
def test_openroad_route_catches_blocked_pin(tmp_path):
    """Negative control of the route smoke: a met1 OBS over inv_1's pins leaves no access point."""
    tech, _ = _hs_lefs()
    text = COMMITTED.read_text()
    i = text.index("MACRO amrail__inv_1\n")
    j = text.index("  OBS\n", i) + len("  OBS\n")
    bad = tmp_path / "blocked.lef"
    bad.write_text(text[:j] + "    LAYER met1 ;\n      RECT 0.000 0.300 0.960 3.000 ;\n" + text[j:])
    problems, log = openroad_routes(bad, tmp_path / "or", tech_lef=tech)
    assert any("DRT-0073" in p and "amrail__inv_1" in p for p in problems), log[-3000:]


# ----------------------------------------------------------------- the pin-access report
# PinAccess.problems, the gate on OpenROAD's pin-access report (here and on the block's flow
# logs), on a clean report of the primitives and on that report with one item planted past it.

@pytest.fixture(scope="module")
def primitives_pin_access_log(tmp_path_factory):
    tech, sc = _hs_lefs()
    pa = library_pin_access(COMMITTED, tmp_path_factory.mktemp("pa"), only=_group("primitives"),
                            tech_lef=tech, sc_lef=sc)
    assert pa.problems == [] and pa.missing == [], pa.log[-3000:]
    return pa.log


def _plant_no_ap(log: str) -> str:
    i = log.index("[INFO DRT-0165] Start pin access.\n") + len("[INFO DRT-0165] Start pin access.\n")
    return log[:i] + "[ERROR DRT-0073] No access point for p0/A (amrail__inv_1__A).\n" + log[i:]


def _count_one(log: str, name: str) -> str:
    return re.sub(rf"^(#{name}\s*=\s*)0$", r"\g<1>1", log, count=1, flags=re.M)


REPORT_PLANTS = {
    "no-access-point-line": (_plant_no_ap, "no access point for p0/A (amrail__inv_1__A)"),
    "one-pin-counted-without": (lambda log: _count_one(log, "stdCellPinNoAp"), "#stdCellPinNoAp = 1"),
    "macro-pin-counted-without": (lambda log: _count_one(log, "macroNoAp"), "#macroNoAp = 1"),
    "not-completed": (lambda log: log.replace("[INFO DRT-0166] Complete pin access.\n", "", 1),
                      "pin access did not complete (0 of 1 runs)"),
    "no-summary": (lambda log: re.sub(r"^#stdCellPinCnt.*\n", "", log, count=1, flags=re.M),
                   "#stdCellPinCnt summary in 0 of 1 completed runs"),
    "no-run": (lambda log: log.replace("[INFO DRT-0165] Start pin access.\n", "", 1)
               .replace("[INFO DRT-0166] Complete pin access.\n", "", 1), "no pin-access run in the log"),
}


@pytest.mark.needs("openroad", "$FLOW_HOME")
@pytest.mark.parametrize("plant", list(REPORT_PLANTS))
def test_pin_access_report_one_item_past_is_the_only_finding(primitives_pin_access_log, plant):
    """The clean report passes; each planted item (a DRT-0073 line, a count of one pin without
    an access point, a run that did not complete or left no summary, no run) gives exactly
    one finding, naming it."""
    edit, finding = REPORT_PLANTS[plant]
    assert read_report(primitives_pin_access_log).problems() == []
    bad = edit(primitives_pin_access_log)
    assert bad != primitives_pin_access_log
    assert read_report(bad).problems() == [finding]


# ----------------------------------------------------------------- OBS against the GDS
# Each macro's OBS read against its cell in the library's GDS (build/gds/amrail.gds), as merged
# regions per layer: OBS - drawn = empty, drawn - (OBS + ports) = empty (lef_check.obs_against_gds).

@pytest.fixture(scope="module")
def built_gds():
    import klayout.db as kdb
    assert BUILT_GDS.is_file(), "build/gds/amrail.gds missing: make lib"
    layout = kdb.Layout()
    layout.read(str(BUILT_GDS))
    return layout


@pytest.fixture(scope="module")
def committed_macros():
    macros, problems = parse_lef(COMMITTED.read_text())
    assert problems == []
    return macros


@pytest.mark.parametrize("name", [c.name for c in all_cells()])
def test_obs_matches_the_gds(built_gds, committed_macros, name):
    """OBS on li1, mcon and met1 lies on drawn metal of the cell's GDS, and every drawn piece
    outside the pin ports (signal pins, rails, body pins) is covered by OBS."""
    macro = committed_macros.get(f"amrail__{name}")
    assert macro is not None, f"no macro amrail__{name} in lef/amrail.lef"
    assert obs_against_gds(macro, built_gds) == []


def _plant_target(macros, layout):
    """(macro name, index into its OBS) of the first met1 OBS rectangle (macros in name order)
    that is a drawn met1 polygon by itself, so that a grid step in any direction leaves drawn
    metal bare and covers undrawn area.  When no cell has one, a 0.30 um met1 square is added
    to the middle of inv_1 (drawn, in a copy of the layout, and as its OBS) and used."""
    import copy as _copy

    import klayout.db as kdb
    for name in sorted(macros):
        m = macros[name]
        boxes = {p.bbox() for p in gds_layer(layout, name, "met1").each_merged() if p.is_box()}
        for k, (lay, v) in enumerate(m.obs):
            if lay == "met1" and _box(v) in boxes:
                return name, k, macros, layout
    name = "amrail__inv_1"
    macros = _copy.deepcopy(macros)
    layout = layout.dup()
    m = macros[name]
    w, h = (float(v) for v in m.props["SIZE"].split()[::2])
    sq = (round(w / 2 - 0.15, 3), round(h / 2 - 0.15, 3), round(w / 2 + 0.15, 3), round(h / 2 + 0.15, 3))
    cell = layout.cell(name)
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(*(round(v / layout.dbu) for v in sq)))
    m.obs.append(("met1", sq))
    return name, len(m.obs) - 1, macros, layout


OFF = "OBS not on drawn met1"
BARE = "drawn met1 not covered by OBS or a pin port"
S = GRID_NM / 1000


def _blanket(v, w, h):
    return (0.0, 0.0, w, h)


OBS_PLANTS = {
    "blanket": (_blanket, (OFF,), (BARE,)),
    "missing": (None, (BARE,), (OFF,)),
    **{f"shift{d}": ((lambda v, w, h, dx=dx, dy=dy: (v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy)),
                     (OFF, BARE), ())
       for d, (dx, dy) in {"+x": (S, 0), "-x": (-S, 0), "+y": (0, S), "-y": (0, -S)}.items()},
    **{f"grow-{e}": ((lambda v, w, h, k=k, s=s: tuple(x + s if i == k else x for i, x in enumerate(v))),
                     (OFF,), (BARE,))
       for e, (k, s) in {"x0": (0, -S), "y0": (1, -S), "x1": (2, S), "y1": (3, S)}.items()},
    **{f"shrink-{e}": ((lambda v, w, h, k=k, s=s: tuple(x + s if i == k else x for i, x in enumerate(v))),
                       (BARE,), (OFF,))
       for e, (k, s) in {"x0": (0, S), "y0": (1, S), "x1": (2, -S), "y1": (3, -S)}.items()},
}


@pytest.mark.parametrize("plant", list(OBS_PLANTS))
def test_one_obs_rectangle_past_the_gds_is_the_only_finding(built_gds, committed_macros, plant):
    """One met1 OBS rectangle of one macro, every other macro and rectangle as committed:
    grown into a blanket over the whole cell (covers undrawn area), dropped (its drawn piece
    bare), shifted one 5 nm grid step each way (both), one edge moved out one step (undrawn
    area) or in one step (bare metal).  Over every macro exactly one finding, naming that macro
    and met1 and the term(s); the same macros without the plant give none."""
    import copy as _copy
    name, k, macros, layout = _plant_target(committed_macros, built_gds)
    assert [p for n in sorted(macros) for p in obs_against_gds(macros[n], layout)] == []
    edit, terms, absent = OBS_PLANTS[plant]
    bad = _copy.deepcopy(macros)
    m = bad[name]
    w, h = (float(v) for v in m.props["SIZE"].split()[::2])
    lay, v = m.obs[k]
    if edit is None:
        del m.obs[k]
    else:
        m.obs[k] = (lay, tuple(round(x, 3) for x in edit(v, w, h)))
    found = [p for n in sorted(bad) for p in obs_against_gds(bad[n], layout)]
    assert len(found) == 1, found
    assert found[0].startswith(f"{name}: met1: "), found
    assert all(t in found[0] for t in terms) and not any(t in found[0] for t in absent), found


# ----------------------------------------------------------------- a pin as a bar
def _bar_cell(x0: int, x1: int, y0: int = 1580, y1: int = 1750):
    """A 3-site cell whose input pin A is one li1 bar from x0 to x1 (nm), its label on the bar."""
    from types import SimpleNamespace
    from amrail.row import draw_frame
    d = Drawing("bar")
    draw_frame(d, 3)
    r = Rect(x0, y0, x1, y1)
    d.add("li1", r)
    d.add("li1.pin", r)
    d.label("li1.label", "A", (x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5)
    d.pins["A"] = [("li1", r)]
    return SimpleNamespace(name="bar", lef_class="CORE", inputs=("A",), outputs=(), draw=lambda: d)


def test_a_bar_pin_holds_a_track_point_or_is_named():
    """A signal pin drawn as an li1 bar passes when it holds a 0.17 square centred on an li1 track
    point (x = 0.24 + k 0.48, y = 0.185 + k 0.37); one grid step short of that square at either
    end, or one step too thin for any 0.17 square, it is the one finding."""
    ok = _bar_cell(155, 805)                      # holds the squares at x = 0.24 and 0.72
    assert check_lef(lef_writer.lef_text([ok]), [ok]) == []
    for x0, x1 in ((160, 640), (330, 800)):       # 0.24's square starts at 0.155, 0.72's ends at 0.805
        bad = _bar_cell(x0, x1)
        found = check_lef(lef_writer.lef_text([bad]), [bad])
        assert len(found) == 1 and found[0].startswith("amrail__bar: pin A: ") and TRACK in found[0], found
    thin = _bar_cell(155, 805, 1585, 1750)        # 0.165 tall
    found = check_lef(lef_writer.lef_text([thin]), [thin])
    assert len(found) == 1 and SQUARE in found[0], found
