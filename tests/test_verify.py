"""Tests of amrail.verify against kit cells read at run time (never copied into the repo).

Layouts are built in temporary folders with gdstk from the sky130hs GDS in
$FLOW_HOME/platforms/sky130hs/gds/. Every positive check has a negative control that must fail.
Independent tests: run with ``pytest -n 4``.
"""

from __future__ import annotations

import os
from pathlib import Path

import pytest

from amrail.verify import ToolError, klayout_drc, layers, lvs, magic, tools

CASES = Path(__file__).parent / "cases"
HS = "sky130_fd_sc_hs__"
INV = HS + "inv_1"
ROW = ["tapvpwrvgnd_1", "inv_1", "nand2_1", "tapvpwrvgnd_1"]
# li1 drawing 0.10 um wide (li.1 asks 0.17) over the inverter's interior, away from other li1.
BAD_LI = ((0.50, 1.00), (0.60, 1.50))


def _hs_gds() -> Path | None:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        return None
    path = Path(flow) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    return path if path.is_file() else None


# A kit cell's layout lists its ports in the order of its GDS labels, not of its schematic: the
# port order that verify.lvs judges is the library's own (tested in test_damage.py), not the kit's.
KIT = False

pytestmark = pytest.mark.needs("magic", "netgen", "klayout", "$PDK_ROOT", "$FLOW_HOME")


# ---------------------------------------------------------------- layouts built at run time


def _write(path: Path, cells: list[str], extra=()) -> Path:
    """A GDS with top ROW abutting the hs ``cells`` (by boundary width) plus ``extra`` shapes."""
    import gdstk

    lib = gdstk.read_gds(str(_hs_gds()))
    by_name = {c.name: c for c in lib.cells}
    top = gdstk.Cell("ROW")
    x = 0.0
    for name in cells:
        cell = by_name[HS + name]
        top.add(gdstk.Reference(cell, (x, 0)))
        boundary = [p for p in cell.polygons if (p.layer, p.datatype) == (236, 0)]
        x += boundary[0].bounding_box()[1][0]
    for layer, datatype, (p0, p1) in extra:
        top.add(gdstk.rectangle((p0[0] + 0.48, p0[1]), (p1[0] + 0.48, p1[1]),
                                layer=layer, datatype=datatype))
    out = gdstk.Library(unit=lib.unit, precision=lib.precision)
    out.add(top, *top.dependencies(True))
    out.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("gds")
    return {
        "row": _write(d / "row.gds", ROW),
        "bad": _write(d / "bad.gds", ROW, [(67, 20, BAD_LI)]),        # li1 drawing
        "lone": _write(d / "lone.gds", ["inv_1"]),                    # no taps
        "unknown": _write(d / "unknown.gds", ROW, [(1, 0, ((0, 0), (1, 1)))]),
    }


@pytest.fixture(scope="module")
def inv_lvs_netlist(gds, tmp_path_factory) -> Path:
    # Extract the kit cell itself (top INV), not the wrapper ROW.
    return magic.extract(gds["lone"], INV, tmp_path_factory.mktemp("ext_inv"))


# ---------------------------------------------------------------- tools / layers


def test_pdk_root_unset_is_a_clear_tool_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        tools.kit_file("magic", "sky130A.magicrc")


def test_tool_failure_names_command_and_log(tmp_path):
    with pytest.raises(ToolError) as err:
        tools.run("sh", ["sh", "-c", "echo something broke; exit 3"], tmp_path / "x.log")
    text = str(err.value)
    assert "status 3" in text and "sh -c" in text and "something broke" in text


def test_unknown_layers(gds):
    assert layers.unknown_layers(gds["row"]) == set()
    assert layers.unknown_layers(gds["unknown"]) == {(1, 0)}


# ---------------------------------------------------------------- Magic DRC


def test_magic_drc_clean_row(gds, tmp_path):
    res = magic.drc(gds["row"], "ROW", tmp_path)
    assert res.count == 0 and res.by_rule == {}, res.messages


def test_magic_drc_flags_narrow_li1(gds, tmp_path):
    res = magic.drc(gds["bad"], "ROW", tmp_path)
    assert res.count > 0
    assert "li.1" in res.by_rule, res.by_rule


def test_magic_drc_sees_errors_inside_subcells(gds, tmp_path):
    # A lone logic cell has no taps: the errors lie in the subcell, not in ROW itself.
    res = magic.drc(gds["lone"], "ROW", tmp_path)
    assert res.count > 0
    assert "nwell.4" in res.by_rule, res.by_rule


@pytest.mark.parametrize("kind", ["row", "bad"])
def test_magic_drc_mag_equals_gds(gds, tmp_path, kind):
    files = magic.gds_to_mag(gds[kind], "ROW", tmp_path / "mag")
    assert files[0].name == "ROW.mag"
    assert {f.name for f in files} == {"ROW.mag"} | {f"{HS}{c}.mag" for c in set(ROW)}
    from_gds = magic.drc(gds[kind], "ROW", tmp_path / "g")
    from_mag = magic.drc(tmp_path / "mag", "ROW", tmp_path / "m")
    assert (from_mag.count, from_mag.by_rule) == (from_gds.count, from_gds.by_rule)


def test_magic_gds_to_mag_many_writes_what_one_run_per_top_writes(gds, tmp_path):
    """The build's one Magic run for every cell: each top's files, byte for byte, as a run of
    its own writes them; a top missing from the GDS fails the run, naming it."""
    sub = INV
    many = magic.gds_to_mag_many(gds["row"], ["ROW", sub], tmp_path / "many")
    assert list(many) == ["ROW", sub] and many[sub] == [tmp_path / "many" / f"{sub}.mag"]
    for top in ("ROW", sub):
        one = magic.gds_to_mag(gds["row"], top, tmp_path / top)
        assert [f.name for f in one] == [f.name for f in many[top]] and one[0].name == f"{top}.mag"
        assert all(f.read_bytes() == g.read_bytes() for f, g in zip(one, many[top])), top
    with pytest.raises(ToolError, match="NOPE"):
        magic.gds_to_mag_many(gds["row"], ["ROW", "NOPE"], tmp_path / "bad")


def test_magic_missing_cell_is_a_tool_error(gds, tmp_path):
    with pytest.raises(ToolError, match="NOPE"):
        magic.drc(gds["row"], "NOPE", tmp_path)


# ---------------------------------------------------------------- KLayout DRC


def test_klayout_drc_clean_row(gds, tmp_path):
    res = klayout_drc.drc(gds["row"], "ROW", tmp_path)
    assert res.count == 0 and res.by_rule == {}, res.by_rule
    assert res.report.is_file()


def test_klayout_drc_flags_narrow_li1(gds, tmp_path):
    res = klayout_drc.drc(gds["bad"], "ROW", tmp_path, threads=2)
    assert res.count > 0
    assert "li.1" in res.by_rule, res.by_rule


def test_klayout_missing_cell_is_a_tool_error(gds, tmp_path):
    with pytest.raises(ToolError, match="NOPE"):
        klayout_drc.drc(gds["row"], "NOPE", tmp_path)


# ---------------------------------------------------------------- extraction


def test_extract_lvs_netlist_devices_in_um(inv_lvs_netlist):
    text = inv_lvs_netlist.read_text()
    assert "sky130_fd_pr__nfet_01v8_lvt" in text and "sky130_fd_pr__pfet_01v8" in text
    assert "w=0.74 l=0.15" in text and "w=1.12 l=0.15" in text
    assert not any(line.startswith("C") for line in text.splitlines())


def test_extract_parasitics_has_capacitors(gds, tmp_path):
    net = magic.extract(gds["lone"], INV, tmp_path, parasitics=True)
    lines = net.read_text().splitlines()
    assert any(line.startswith("C") for line in lines)
    assert any(line.lower().startswith(f".subckt {INV}".lower()) for line in lines)


# ---------------------------------------------------------------- LVS


@pytest.mark.parametrize("case", ["hs_inv_1.spice", "hs_inv_1_cdl.spice"])
def test_lvs_inv_matches(inv_lvs_netlist, tmp_path, case):
    res = lvs.lvs(inv_lvs_netlist, INV, CASES / case, INV, tmp_path, port_order=KIT)
    assert res.ok and res.match and not res.property_errors, res.summary


@pytest.mark.parametrize("case", ["hs_inv_1.spice", "hs_inv_1_cdl.spice"])
def test_lvs_wrong_width_is_a_property_error(inv_lvs_netlist, tmp_path, case):
    text = (CASES / case).read_text()
    wrong = text.replace("w=0.74", "w=0.65").replace("W=0.74u", "W=0.65u")
    assert wrong != text
    sch = tmp_path / "wrong_w.spice"
    sch.write_text(wrong)
    res = lvs.lvs(inv_lvs_netlist, INV, sch, INV, tmp_path / "run", port_order=KIT)
    assert res.match, res.summary          # netgen still says "match uniquely" ...
    assert res.property_errors and not res.ok   # ... but W differs


def test_lvs_wrong_topology_does_not_match(inv_lvs_netlist, tmp_path):
    text = (CASES / "hs_inv_1.spice").read_text()
    wrong = text.replace("XMN Y A VGND", "XMN Y VGND A")
    assert wrong != text
    sch = tmp_path / "wrong_topo.spice"
    sch.write_text(wrong)
    res = lvs.lvs(inv_lvs_netlist, INV, sch, INV, tmp_path / "run", port_order=KIT)
    assert not res.match and not res.ok, res.summary


def test_lvs_unknown_cell_is_a_tool_error(inv_lvs_netlist, tmp_path):
    with pytest.raises(ToolError, match="netgen"):
        lvs.lvs(inv_lvs_netlist, "NOPE", CASES / "hs_inv_1.spice", INV, tmp_path, port_order=KIT)


def test_normalize_netlist_units():
    text = ("M1 d g s b sky130_fd_pr__nfet_01v8 w=7.4e-07 l=150n\n"
            "XI0 d g s b / sky130_fd_pr__pfet_01v8 w=1.12u l=0.15\n"
            "X2 a b other_cell w=1u\n")
    out = lvs.normalize_netlist(text).splitlines()
    assert out[0] == "XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.74 l=0.15"
    assert out[1] == "XI0 d g s b sky130_fd_pr__pfet_01v8 w=1.12 l=0.15"
    assert out[2] == "X2 a b other_cell w=1u"


@pytest.mark.parametrize("top", ["inv", "top"], ids=["flat", "hierarchical"])
@pytest.mark.parametrize("scale, ok", [(1.0, True), (1.009, True), (0.991, True),
                                       (1.011, False), (0.989, False)])
def test_lvs_property_tolerance(tmp_path, top, scale, ok):
    """A pfet's w just inside netgen's 1 % tolerance matches, just past it is a property error,
    whether netgen compares a flat cell ('Property errors were found') or a subcircuit of a
    hierarchy ('Netlists match uniquely with property errors.', never the flat wording)."""
    lay = CASES / "lvs_two_inverters.spice"
    text = lay.read_text()
    sch = tmp_path / "sch.spice"
    sch.write_text(text.replace("w=0.9 l=0.15", f"w={0.9 * scale:.4f} l=0.15", 1))
    res = lvs.lvs(lay, top, sch, top, tmp_path / "run")
    assert res.match, res.summary
    assert res.ok == ok and res.property_errors == (not ok), res.summary


def test_property_errors_in_every_wording():
    assert lvs.has_property_errors("Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert lvs.has_property_errors("Netlists match uniquely with property errors.\n")
    assert lvs.has_property_errors("The following cells had property errors: amrail__invhs_1\n")
    assert not lvs.has_property_errors("Netlists match uniquely.\nFinal result: Circuits match uniquely.\n")


EXTRA_DEVICE = "X2 Y VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"   # an off nfet on Y


@pytest.mark.parametrize("top", ["inv", "top"], ids=["flat", "hierarchical"])
@pytest.mark.parametrize("damage", ["one extra device", "one missing device"])
def test_lvs_one_device_more_or_less_fails(tmp_path, top, damage):
    """The LVS gate on topology, just past the limit on each side: the schematic with one device
    more (an off nfet on the output, gate on VGND: not in parallel with any, so netgen cannot
    merge it into a width) or one fewer (the nfet gone) does not match."""
    lay = CASES / "lvs_two_inverters.spice"
    text = lay.read_text()
    nfet = "X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    assert text.count(nfet) == 1
    bad = text.replace(nfet, nfet + EXTRA_DEVICE if damage == "one extra device" else "")
    sch = tmp_path / "sch.spice"
    sch.write_text(bad)
    res = lvs.lvs(lay, top, sch, top, tmp_path / "run")
    assert not res.match and not res.ok, res.summary


# ---------------------------------------------------------------- gaps of the check wrappers
#
# Each test below fails on the wrappers as they stood before these checks: pin shapes read as
# metal, a stale netlist kept, a log's load failure or a report without a top cell passed, the
# shorted-port warnings unread.

from types import SimpleNamespace

from amrail.geom import Rect
from amrail.verify import chain, magic_batch, pins as pins_mod


def _library_cell(name: str):
    from amrail.cells.registry import all_cells
    return next(c for c in all_cells() if c.name == name)


def _moved_rail(d, dy: int = 40):
    """A copy of drawing ``d`` with its VPWR met1 drawing moved ``dy`` nm; the pin stays."""
    import copy
    out = copy.deepcopy(d)
    top = max(r.y1 for l, r in d.shapes if l == "met1")
    out.shapes = [(l, Rect(r.x0, r.y0 + dy, r.x1, r.y1 + dy) if l == "met1" and r.y1 == top else r)
                  for l, r in d.shapes]
    out.name = d.name + "__rail_moved"
    return out


def _hole_under_pin(d, pin: str):
    """A copy of drawing ``d`` with the li1 drawing cut away under pin ``pin``'s li1.pin shapes
    (the pin shapes and the label stay)."""
    import copy
    from amrail.writer.lef import region, region_rects
    out = copy.deepcopy(d)
    under = [r for l, r in d.pins[pin] if l == "li1"]
    assert under, f"{pin} has no li1 pin shape"
    li = region_rects(region(r for l, r in d.shapes if l == "li1") - region(under))
    out.shapes = [(l, r) for l, r in d.shapes if l != "li1"] + [("li1", r) for r in li]
    out.name = d.name + "__li1_hole"
    return out


def test_pin_shapes_off_their_drawing_are_found(tmp_path):
    """A VPWR rail moved 40 nm under its pin, and li1 cut away under an output pin: the pin
    check names the layer of each; the undamaged cell has none."""
    from amrail.writer.gds import cell_name, write_gds
    d = _library_cell("inv_1").draw()
    gds = write_gds([d, _moved_rail(d), _hole_under_pin(d, "Y")], tmp_path / "p.gds")
    found = pins_mod.pin_problems(gds)
    assert found[cell_name(d.name)] == []
    assert [p.split()[0] for p in found[cell_name(d.name + "__rail_moved")]] == ["met1.pin"]
    assert [p.split()[0] for p in found[cell_name(d.name + "__li1_hole")]] == ["li1.pin"]
    with pytest.raises(KeyError):
        pins_mod.pin_problems(gds, ["amrail__nokit_cell"])
    with pytest.raises(FileNotFoundError):
        pins_mod.pin_problems(tmp_path / "missing.gds")


def test_lvs_extracts_from_the_drawing_not_the_pins(tmp_path):
    """inv_1 with its li1 cut away under pin Y: read with the pin shapes as metal (Magic on the
    GDS as written, the wrappers' old way) LVS still matches; run_batch extracts from the
    drawing alone, where the hole disconnects Y, and LVS fails; its pin check names the pin."""
    from amrail.verify.magic_batch import run_batch
    from amrail.writer.gds import cell_name, write_gds
    d = _library_cell("inv_1").draw()
    bad = _hole_under_pin(d, "Y")
    gds = write_gds([d, bad], tmp_path / "h.gds")
    sch = Path(__file__).resolve().parents[1] / "cells" / "inv_1.cdl"
    n, nb = cell_name(d.name), cell_name(bad.name)
    as_written = magic.extract(gds, nb, tmp_path / "old")
    old = lvs.lvs(as_written, nb, sch, n, tmp_path / "lvs_old")
    assert old.match, f"the pin shapes as metal hide the hole: {old.summary}"
    res = run_batch(gds, [n, nb], tmp_path / "batch")
    assert res[n].pins == [] and res[nb].pins and res[nb].pins[0].startswith("li1.pin")
    good = lvs.lvs(res[n].netlist, n, sch, n, tmp_path / "lvs_good")
    assert good.ok, good.summary
    new = lvs.lvs(res[nb].netlist, nb, sch, n, tmp_path / "lvs_new")
    assert not new.ok, new.summary


def test_a_moved_rail_under_its_pin_fails_the_chain_verdict():
    r = chain.CellReport("inv_1", "logic")
    r.pins = ["met1.pin not on met1 drawing: 0.0384 um2 uncovered"]
    assert any(f.startswith("pin shapes off their drawing") for f in r.failures())
    r.pins = None
    assert "pin shapes on their drawing: not run" in r.failures()


class _FakeMagic:
    """Stands in for tools.run in magic_batch: writes ``log`` and no netlist."""

    def __init__(self, log: str):
        self.text_ = log

    def __call__(self, tool, cmd, log, **kw):
        Path(log).write_text(self.text_)
        return SimpleNamespace(cmd=cmd, log=Path(log), text=lambda: self.text_, tail=lambda n=20: self.text_)


def _batch_log(cells, extra=""):
    mark = magic_batch._MARK
    return extra + "".join(f"{mark}_RULES_END\t{c}\t0\n{mark}_CELL {c}\n" for c in cells) \
        + f"{mark}_DONE\n"


def test_run_batch_does_not_keep_a_stale_netlist(tmp_path, monkeypatch):
    """A netlist left from an earlier run is removed before Magic runs: an extraction that
    writes none fails instead of returning the old file."""
    (tmp_path / "src.mag").mkdir()
    out = tmp_path / "out"
    out.mkdir()
    (out / "amrail__inv_1.spice").write_text(".subckt amrail__inv_1 A Y\n.ends\n")
    monkeypatch.setattr(magic_batch, "run", _FakeMagic(_batch_log(["amrail__inv_1"])))
    with pytest.raises(ToolError, match="no result for"):
        magic_batch.run_batch(tmp_path / "src.mag", ["amrail__inv_1"], out)
    assert not (out / "amrail__inv_1.spice").exists()


@pytest.mark.parametrize("line", ["Cannot open file amrail__inv_1.mag", "Failure to read entire subtree",
                                  "Error while reading cell \"amrail__inv_1\""])
def test_run_batch_fails_on_a_load_failure_in_its_log(tmp_path, monkeypatch, line):
    (tmp_path / "src.mag").mkdir()
    monkeypatch.setattr(magic_batch, "run", _FakeMagic(_batch_log(["amrail__inv_1"], line + "\n")))
    with pytest.raises(ToolError, match="did not load cleanly"):
        magic_batch.run_batch(tmp_path / "src.mag", ["amrail__inv_1"], tmp_path / "out", extract=False)


def test_run_batch_fails_on_a_netlist_of_another_cell(tmp_path, monkeypatch):
    (tmp_path / "src.mag").mkdir()
    out = tmp_path / "out"

    class Writes(_FakeMagic):
        def __call__(self, tool, cmd, log, **kw):
            (out / "amrail__inv_1.spice").write_text(".subckt amrail__inv_2 A Y\n.ends\n")
            return super().__call__(tool, cmd, log, **kw)
    monkeypatch.setattr(magic_batch, "run", Writes(_batch_log(["amrail__inv_1"])))
    with pytest.raises(ToolError, match="has no .subckt amrail__inv_1"):
        magic_batch.run_batch(tmp_path / "src.mag", ["amrail__inv_1"], out)


def _rdb(path: Path, top: str | None) -> Path:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("t")
    if top is not None:
        db.top_cell_name = top
    db.save(str(path))
    return path


@pytest.mark.parametrize("top,ok", [("TOP", True), (None, False), ("", False), ("OTHER", False)],
                         ids=["named", "none", "empty", "another"])
def test_klayout_report_must_name_the_top_cell(tmp_path, top, ok):
    rep = _rdb(tmp_path / "r.lyrdb", top)
    res = SimpleNamespace(cmd=["klayout"], log=tmp_path / "log", tail=lambda n=20: "")
    if ok:
        klayout_drc._check_top(rep, "TOP", res)
    else:
        with pytest.raises(ToolError, match="not 'TOP'"):
            klayout_drc._check_top(rep, "TOP", res)


def test_shorted_port_warnings_are_read_per_cell():
    log = ("Extracting amrail__a into amrail__a.ext:\n"
           'Ports "VPB" and "VPWR" are electrically shorted.\n'
           "Extracting amrail__b into amrail__b.ext:\n"
           'Warning: Ports "Y" and "A" are electrically shorted.\n'
           'Ports "A" and "Y" are electrically shorted.\n')
    assert magic.shorted_ports(log) == {"amrail__a": {("VPB", "VPWR")}, "amrail__b": {("A", "Y")}}
    assert magic.shorted_ports("Extracting amrail__c into amrail__c.ext:\n") == {}
    with pytest.raises(ValueError, match="which cell"):
        magic.shorted_ports('Ports "A" and "Y" are electrically shorted.\n')


def test_shorted_ports_fail_a_cell_that_does_not_short_them_by_design(tmp_path):
    """inv_1 with its A label moved onto the Y net: Magic shorts ports A and Y; run_batch keeps
    the pair, the chain's verdict and the engine cells' verdict fail on it, and the single-cell
    extraction refuses it.  The tap's two pairs are by design (and only the tap's)."""
    import copy

    from amrail.geom import Label
    from amrail.verify.engine_cells import CellCheck
    from amrail.verify.magic_batch import run_batch
    from amrail.writer.gds import cell_name, write_gds
    d = _library_cell("inv_1").draw()
    bad = copy.deepcopy(d)
    bad.name = d.name + "__a_on_y"
    y = next(lb for lb in d.labels if lb.text == "Y")
    bad.labels = [Label(lb.layer, lb.text, y.x, y.y) if lb.text == "A" else lb for lb in d.labels]
    tap = _library_cell("tap").draw()
    gds = write_gds([d, bad, tap], tmp_path / "s.gds")
    n, nb, nt = cell_name(d.name), cell_name(bad.name), cell_name(tap.name)
    res = run_batch(gds, [n, nb, nt], tmp_path / "batch")
    assert res[n].shorted == ()
    assert res[nb].shorted == (("A", "Y"),)
    assert set(res[nt].shorted) == chain.SHORTED_EXPECTED["tap"]
    r = chain.CellReport("inv_1", "logic")
    r.pins, r.shorted = [], res[nb].shorted
    assert any(f.startswith("ports electrically shorted") for f in r.failures())
    t = chain.CellReport("tap", "tap")
    t.pins, t.shorted = [], res[nt].shorted
    assert not any(f.startswith("ports electrically shorted") for f in t.failures())
    t.shorted = res[nt].shorted[:1]
    assert any(f.startswith("ports electrically shorted") for f in t.failures())
    assert any("shorted" in f for f in CellCheck(nb, pins=[], shorted=res[nb].shorted).failures())


@pytest.mark.parametrize("cell,pairs,ok", [("amrail__inv_1", [("A", "Y")], False),
                                           ("amrail__tap", [("VPB", "VPWR"), ("VGND", "VNB")], True),
                                           ("amrail__tap", [("VPB", "VPWR"), ("VGND", "VPWR")], False)],
                         ids=["inv_1-A-Y", "tap-by-design", "tap-another-pair"])
def test_single_cell_extraction_refuses_ports_shorted_not_by_design(tmp_path, monkeypatch, cell, pairs, ok):
    """magic.extract reads the warnings of its own log (Magic stood in by its log text)."""
    log = f"Extracting {cell} into {cell}.ext:\n" + "".join(
        f'Ports "{a}" and "{b}" are electrically shorted.\n' for a, b in pairs) + f"{magic._MARK}_DONE\n"
    run = SimpleNamespace(cmd=["magic"], log=tmp_path / "log", tail=lambda n=20: log)
    monkeypatch.setattr(magic, "_run_magic", lambda *a, **k: (run, log))
    monkeypatch.setattr(magic, "_check_netlist", lambda out, top, res: out)
    (tmp_path / "x.gds").write_bytes(b"")                # read by the stand-in alone
    if ok:
        magic.extract(tmp_path / "x.gds", cell, tmp_path / "w")
    else:
        with pytest.raises(ToolError, match="electrically shorted"):
            magic.extract(tmp_path / "x.gds", cell, tmp_path / "w")


@pytest.mark.parametrize("text,ok", [("* Top level circuit amrail_chk__arr\n\n.end\n", True),
                                     ("* Top level circuit amrail_chk__arr_2\n\n.end\n", False)],
                         ids=["array-without-ports", "another-array"])
def test_run_batch_reads_a_top_level_circuit_of_its_own_name(tmp_path, monkeypatch, text, ok):
    """ext2spice writes an array of cells without ports or devices of its own as a top level
    circuit, not a .subckt: the name must still be the cell's."""
    (tmp_path / "src.mag").mkdir()
    out = tmp_path / "out"

    class Writes(_FakeMagic):
        def __call__(self, tool, cmd, log, **kw):
            (out / "amrail_chk__arr.spice").write_text(text)
            return super().__call__(tool, cmd, log, **kw)
    monkeypatch.setattr(magic_batch, "run", Writes(_batch_log(["amrail_chk__arr"])))
    if ok:
        magic_batch.run_batch(tmp_path / "src.mag", ["amrail_chk__arr"], out)
    else:
        with pytest.raises(ToolError, match="has no .subckt amrail_chk__arr"):
            magic_batch.run_batch(tmp_path / "src.mag", ["amrail_chk__arr"], out)
