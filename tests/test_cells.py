"""The per-cell check chain, part "layout": every registered cell rebuilt from source and checked
between taps and in abutment arrays (Magic drc(full), the kit's KLayout deck), LVS against its
hand-written schematic (or a stated test for cells without logic), and XOR against every
sky130_fd_sc_hs cell of the same width.

The tools run once per session (:func:`amrail.verify.chain.run`, shared between xdist workers
through a lock file); the parametrised tests read its result.  Kit cells are read at run time from
$FLOW_HOME and only written to temporary folders.
"""
from __future__ import annotations

import gdstk
import pytest

from amrail import template as T
from amrail.cells.registry import all_cells
from amrail.verify import chain, rows, xor
from amrail.writer.gds import new_library, to_cell, write_gds

from conftest import jobs, run_once

CELLS = all_cells()
NAMES = [c.name for c in CELLS]
KIND = {c.name: c.kind for c in CELLS}
HS = rows.HS_PREFIX

needs_tools = pytest.mark.needs("magic", "netgen", "klayout", "$PDK_ROOT", "$FLOW_HOME")
needs_hs = pytest.mark.needs("$FLOW_HOME")


@pytest.fixture(scope="session")
def res(shared_root):
    """One chain run per pytest session, shared by xdist workers (conftest.run_once)."""
    return run_once(shared_root, "cell_chain", lambda out: chain.run(out, jobs()))


def _where(r: chain.CellReport) -> str:
    w = sorted(set(r.klayout_where))
    return "\n  ".join(w[:20]) + (f"\n  ... {len(w) - 20} more" if len(w) > 20 else "")


# ------------------------------------------------------------------ per cell


@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_rebuild_is_deterministic(name, tmp_path):
    d = {c.name: c for c in CELLS}[name]
    a = write_gds([d.draw()], tmp_path / "a.gds").read_bytes()
    b = write_gds([d.draw()], tmp_path / "b.gds").read_bytes()
    assert a == b


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_magic_drc_between_taps(res, name):
    assert res.cells[name].magic_taps == {}, res.cells[name].magic_taps


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_magic_drc_abutment_array(res, name):
    assert res.cells[name].magic_abut == {}, res.cells[name].magic_abut


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_klayout_drc_between_taps(res, name):
    r = res.cells[name]
    assert r.klayout_taps == {}, f"{r.klayout_taps}\n  {_where(r)}"


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_klayout_drc_abutment_array(res, name):
    r = res.cells[name]
    assert r.klayout_abut == {}, f"{r.klayout_abut}\n  {_where(r)}"


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_lone_cell_magic_reports_only_tap_rules(res, name):
    """Without taps Magic may report nwell.4 / LU only; anything else is a defect of the cell."""
    extra = set(res.cells[name].magic_lone) - chain.LONE_EXPECTED
    assert not extra, res.cells[name].magic_lone


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_lvs_or_stated_connectivity(res, name):
    r = res.cells[name]
    if KIND[name] in ("tap", "fill"):
        assert r.stated_ok, r.stated_notes
    else:
        assert r.lvs_ok, f"{r.lvs_summary} ({r.lvs_report})"


@needs_tools
@pytest.mark.parametrize("name", NAMES, ids=NAMES)
def test_not_a_copy_of_a_kit_cell(res, name):
    x = res.cells[name].xor
    assert x is not None
    assert x.same_width, f"no hs cell {x.width} um wide to compare with"
    assert not x.any_equal, f"equal to {x.equal}"


# ------------------------------------------------------------------ the run as a whole


@needs_tools
def test_every_registered_cell_was_checked(res):
    assert sorted(res.cells) == sorted(NAMES)
    for n in NAMES:
        if KIND[n] not in ("tap", "fill"):
            assert (chain.CDL_DIR / f"{n}.cdl").is_file(), n


@needs_tools
def test_controls_negative_and_kit_only(res):
    """Both DRC tools flag the planted errors in the same container; the kit-only array is clean;
    netgen fails a wrong W."""
    bad = [k for k, v in res.controls.items() if not v]
    assert not bad, (bad, res.control_notes)
    assert len(res.controls) >= 7


@needs_tools
def test_every_marker_attributed_and_layers_known(res):
    assert not res.orphans, res.orphans[:5]
    assert not res.unknown_layers, res.unknown_layers


# ------------------------------------------------------------------ array builders (pure)


def _cells():
    return {c.name: to_cell(c.draw()) for c in CELLS}


@needs_hs
def test_abutment_array_layout():
    g = _cells()
    hs = rows.load_hs()
    rec: list[rows.Placed] = []
    arr = rows.abutment_array(g["inv_1"], g["tap"], hs, "A", rec)
    for row in (0, 1, 2):
        r = [p for p in rec if p.row == row]
        assert r[0].x0 == 0 and all(abs(a.x1 - b.x0) < 1e-9 for a, b in zip(r, r[1:]))  # abutting
        names = [(p.cell, p.mirror) for p in r]
        for want in [("amrail__inv_1", False), ("amrail__inv_1", True), (HS + "inv_1", False),
                     (HS + "nand2_1", False), (HS + "tapvpwrvgnd_1", False), ("amrail__tap", False)]:
            assert want in names, (row, want)
        assert any(a == b == ("amrail__inv_1", False) for a, b in zip(names, names[1:]))  # next to itself
        # tap centres at most TAP_MAX_DISTANCE apart
        c = [(p.x0 + p.x1) / 2 for p in r if p.cell in (rows.TAP, rows.HS_TAP)]
        assert c[0] < 0.5 and r[-1].cell in (rows.TAP, rows.HS_TAP)
        assert max(b - a for a, b in zip(c, c[1:])) <= T.TAP_MAX_DISTANCE / 1000
    # second row: MX about y = ROW_H, origin at 2*ROW_H (MX, or MX+MY = R180); third row:
    # upright at 2*ROW_H (R0, or MY = R180 of MX), on the second row's VGND
    up = [ref for ref in arr.references if abs(ref.origin[1] - 2 * rows.ROW_H) < 1e-9]
    flips = [ref for ref in up if ref.x_reflection != (abs(ref.rotation) > 1)]
    assert len(flips) == len([p for p in rec if p.row == 1])
    assert len(up) - len(flips) == len([p for p in rec if p.row == 2])
    assert all(ref.x_reflection for ref in flips if abs(ref.rotation) < 1)
    # the rails of neighbouring rows coincide: VPWR over y = ROW_H, VGND over y = 2*ROW_H
    (x0, y0), (x1, y1) = arr.bounding_box()
    assert abs(y1 - (3 * rows.ROW_H + 0.245)) < 1e-6 and abs(y0 + 0.245) < 1e-6


def test_tap_insertion_keeps_distance():
    wide = gdstk.Cell("amrail__wide")
    wide.add(gdstk.rectangle((0, 0), (6.24, rows.ROW_H), layer=81, datatype=4))
    tap = gdstk.Cell(rows.TAP)
    tap.add(gdstk.rectangle((0, 0), (0.48, rows.ROW_H), layer=81, datatype=4))
    items = rows.with_taps([rows.Item(wide)] * 5, [tap])
    assert rows.tap_problems(items) == []
    assert sum(it.is_tap for it in items) > 2          # taps were inserted


@pytest.mark.parametrize("gap_um, ok", [(0.0, True), (-0.005, True), (0.005, False)],
                         ids=["at-limit", "inside", "one-grid-step-past"])
def test_tap_distance_gate_just_past_its_limit(gap_um, ok):
    """tap | filler | tap with the tap centres 14 um (TAP_MAX_DISTANCE) apart, 5 nm less, and
    5 nm more: only the last fails; a row without a closing tap fails too."""
    tap = gdstk.Cell(rows.TAP)
    tap.add(gdstk.rectangle((0, 0), (0.48, rows.ROW_H), layer=81, datatype=4))
    w = round(T.TAP_MAX_DISTANCE / 1000 - 0.48 + gap_um, 3)
    filler = gdstk.Cell("amrail__filler")
    filler.add(gdstk.rectangle((0, 0), (w, rows.ROW_H), layer=81, datatype=4))
    items = [rows.Item(tap), rows.Item(filler), rows.Item(tap)]
    assert (rows.tap_problems(items) == []) == ok, rows.tap_problems(items)
    assert rows.tap_problems(items[:2]) != []


# ------------------------------------------------------------------ XOR: it can fail


def _write(tmp_path, name, cells):
    lib = new_library()
    for c in cells:
        lib.add(c)
    p = tmp_path / name
    lib.write_gds(str(p))
    return p


def test_xor_reports_copy_equal(tmp_path):
    g = _cells()
    a = _write(tmp_path, "a.gds", [g["inv_1"]])
    twin = g["inv_1"].copy("amrail__twin")
    moved = gdstk.Cell("amrail__twin_moved")      # same layout placed elsewhere and mirrored
    moved.add(gdstk.Reference(g["inv_1"], (5.96, -7.0), rotation=3.141592653589793, x_reflection=True))
    b = _write(tmp_path, "b.gds", [g["inv_1"], twin, moved])
    r = xor.xor_against(a, b, ["amrail__inv_1"])["amrail__inv_1"]
    assert set(r.equal) == {"amrail__inv_1", "amrail__twin", "amrail__twin_moved"}, r
    assert r.min_diff == 0


def test_xor_one_shape_differs_is_not_equal(tmp_path):
    g = _cells()
    a = _write(tmp_path, "a.gds", [g["inv_1"]])
    for lt in xor.XOR_LAYERS:
        other = g["inv_1"].copy("amrail__other")
        other.add(gdstk.rectangle((0.3, -0.9), (0.31, -0.89), layer=lt[0], datatype=lt[1]))
        b = _write(tmp_path, f"b{lt[0]}_{lt[1]}.gds", [other])
        r = xor.xor_against(a, b, ["amrail__inv_1"])["amrail__inv_1"]
        assert r.same_width == ("amrail__other",) and not r.equal and r.min_diff > 0, (lt, r)


@needs_hs
def test_xor_finds_a_kit_cell_copy(tmp_path):
    """A kit cell renamed (and one mirrored) in a temporary GDS must be reported equal to it."""
    hs = rows.load_hs()
    fake = hs[HS + "nand2_1"].copy("amrail__fake")
    (x0, _), (x1, _) = (0.0, 0.0), (rows.width(hs[HS + "nand2_1"]), 0.0)
    mirrored = gdstk.Cell("amrail__fake_my")
    mirrored.add(gdstk.Reference(hs[HS + "nand2_1"], (x1, 0), rotation=3.141592653589793,
                                 x_reflection=True))
    p = _write(tmp_path, "fake.gds", [fake, hs[HS + "nand2_1"], mirrored])
    r = xor.xor_against_hs(p, ["amrail__fake", "amrail__fake_my"])
    for n in r:
        assert HS + "nand2_1" in r[n].equal, r[n]
        assert r[n].width == 1.44


# ------------------------------------------------------------------ stated tests can fail

_EXT_TAP = """port "VPB" 4 0 617 96 666 nw
port "VPWR" 5 0 617 96 715 m1
port "VNB" 3 0 0 96 49 pw
port "VGND" 2 0 -49 96 49 m1
node "VPB" 2896 395.171 0 617 nw
substrate "VNB" 0 0 0 0 pw
"""


@pytest.mark.parametrize("kind,extra,ok", [
    ("tap", 'equiv "VPB" "VPWR"\nequiv "VNB" "VGND"\n', True),
    ("tap", 'equiv "VPB" "VPWR"\n', False),                       # VGND not tied to VNB
    ("tap", 'equiv "VPB" "VPWR"\nequiv "VNB" "VGND"\nequiv "VPWR" "VGND"\n', False),
    ("fill", "", True),
    ("fill", 'equiv "VPWR" "VGND"\n', False),
    ("fill", 'device mosfet sky130_fd_pr__nfet_01v8 0 0 1 1\n', False),
], ids=["tap-ok", "tap-open", "tap-short", "fill-ok", "fill-short", "fill-device"])
def test_stated_tests_can_fail(tmp_path, kind, extra, ok):
    ext, spice = tmp_path / "c.ext", tmp_path / "c.spice"
    ext.write_text(_EXT_TAP + extra)
    spice.write_text(".subckt c VPB VNB\n.ends\n")
    sch = tmp_path / "c.cdl"
    sch.write_text(".SUBCKT c VGND VNB VPB VPWR\n.ENDS\n")
    got, notes = chain.stated_test(kind, ext, spice, sch)
    assert got is ok, notes
    if ok:      # the schematic's first two ports swapped: the port order alone fails it
        sch.write_text(".SUBCKT c VNB VGND VPB VPWR\n.ENDS\n")
        got, notes = chain.stated_test(kind, ext, spice, sch)
        assert not got and notes == [n for n in notes if n.startswith("port order differs at position 1")], notes
