"""The committed LEF equals the regenerated one, checks clean against the
drawings, a damaged copy is caught, and OpenROAD reads it next to sky130hs."""
from __future__ import annotations

import os
import re

from amrail.verify.damage import DAMAGES
from pathlib import Path

import pytest

from amrail.cells.registry import all_cells
from amrail.verify.lef_check import check_lef, openroad_reads, openroad_routes, parse_lef
from amrail.writer import stale_lines
from amrail.writer.lef import lef_text

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "amrail.lef"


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
    assert problems, "moved pin not detected"
    assert any(p.startswith(f"{first}: pin A li1 RECT") and "not on a li1 pin shape of net A" in p
               for p in problems), problems
    # nothing but that macro is blamed
    assert all(p.startswith(f"{first}:") for p in problems), problems


@pytest.mark.parametrize("dx, dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_one_grid_step_off_its_track_is_caught(cells, text, dx, dy):
    """Pins on tracks: a signal pin moved one 5 nm grid step off its li1 track point, in each
    direction, fails the track check itself (the committed LEF passes: test_lef_check_clean)."""
    problems = check_lef(_move_first_port(text, "A", dx, dy), cells)
    assert any("pin A" in p and "is not an li1 track point" in p for p in problems), problems


def test_damaged_variants_are_caught(cells, text):
    # wrong size
    assert any("SIZE" in p for p in check_lef(
        text.replace("SIZE 0.960 BY 3.330", "SIZE 1.440 BY 3.330", 1), cells))
    # missing symmetry
    assert any("SYMMETRY" in p for p in check_lef(
        text.replace("  SYMMETRY X Y ;\n", "", 1), cells))
    # wrong direction
    assert any("DIRECTION" in p for p in check_lef(
        text.replace("DIRECTION INPUT", "DIRECTION OUTPUT", 1), cells))
    # OBS dropped from one macro: drawn li1 no longer covered
    cut = re.sub(r"  OBS\n.*?\n  END\n", "", text, count=1, flags=re.S)
    assert any("not covered" in p for p in check_lef(cut, cells))
    # a site declared in our LEF (it must come from the hs tech LEF)
    site = text.replace("DIVIDERCHAR \"/\" ;\n",
                        "DIVIDERCHAR \"/\" ;\nSITE unit\n  SIZE 0.48 BY 3.33 ;\nEND unit\n", 1)
    assert any("SITE" in p for p in check_lef(site, cells))
    # VPB moved down off the rail / well pin
    assert any("pin VPB" in p for p in check_lef(_move_first_port(text, "VPB", 0, -0.37), cells))
    # VGND rail port shortened: no longer spans the width
    assert any("pin VGND" in p for p in check_lef(
        text.replace("RECT 0.000 -0.245 2.400 0.245", "RECT 0.000 -0.245 1.920 0.245", 1), cells))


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


@pytest.mark.needs("openroad", "$FLOW_HOME")
def test_openroad_routes_every_cell(tmp_path):
    """Pin access and detailed routing of every macro in a normal and a flipped
    row (signal pins chained), read next to the hs LEFs as ORFS does."""
    tech, sc = _hs_lefs()
    problems, log = openroad_routes(COMMITTED, tmp_path, tech_lef=tech, sc_lef=sc)
    assert problems == [], log[-3000:]
    assert "AMRAIL_DRVS 0" in log


def test_openroad_route_catches_blocked_pin(tmp_path):
    """Negative control: a met1 OBS over inv_1's pins leaves no access point."""
    tech, _ = _hs_lefs()
    text = COMMITTED.read_text()
    i = text.index("MACRO amrail__inv_1\n")
    j = text.index("  OBS\n", i) + len("  OBS\n")
    bad = tmp_path / "blocked.lef"
    bad.write_text(text[:j] + "    LAYER met1 ;\n      RECT 0.000 0.300 0.960 3.000 ;\n" + text[j:])
    problems, log = openroad_routes(bad, tmp_path / "or", tech_lef=tech)
    assert any("DRT-0073" in p and "amrail__inv_1" in p for p in problems), log[-3000:]
