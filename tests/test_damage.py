"""Damaged copies (verify.damage), on every library cell: every layout damage that applies to
a cell is caught by its check, and the undamaged cell passes the same check; a device's W just
past netgen's tolerance and two ports swapped on the schematic's .SUBCKT line are caught by LVS
alone (the sections below)."""
from pathlib import Path

import pytest

from amrail.cells.registry import all_cells
from amrail.geom import Drawing
from amrail.verify.damage import DAMAGES
from amrail.verify.lvs import lvs
from amrail.verify.magic_batch import run_batch
from amrail.writer.gds import write_gds, cell_name

CDL = Path(__file__).resolve().parents[1] / "cells"
W_PAST = DAMAGES["one device's W just past netgen's tolerance"]
W_INSIDE = DAMAGES["the same device's W just inside netgen's tolerance"]
SWAP = DAMAGES["two ports swapped on the .SUBCKT line"]
# the layout damages that need nothing but the drawing (the W damages need its extraction: below)
LAYOUT = [d for d in DAMAGES.values() if d.view == "layout" and d not in (W_PAST, W_INSIDE)]


def _cases():
    out = []
    for c in all_cells():
        d = c.draw()
        for k, dm in enumerate(LAYOUT):
            args = (c.inputs,) if "swapped" in dm.name else ()
            bad = dm.apply(d, *args)
            if bad is not None:
                bad.name = f"{c.name}__dmg{k}"
                out.append((c, dm, d, bad))
    return out


CASES = _cases()


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    wd = tmp_path_factory.mktemp("damage")
    drawings = {c.name: d for c, _, d, _ in CASES}
    all_d = list(drawings.values()) + [bad for *_, bad in CASES]
    gds = write_gds(all_d, wd / "damaged.gds")
    res = run_batch(gds, [cell_name(x.name) for x in all_d], wd / "ext")
    return wd, res


def test_every_damage_applies_somewhere():
    names = {dm.name for _, dm, _, _ in CASES}
    assert {"li1 spacing cut below li.3", "only contact of a gate node removed"} <= names


@pytest.mark.parametrize("c,dm,good,bad", CASES, ids=[f"{c.name}-{dm.name.split()[0]}{i}" for i, (c, dm, _, _) in enumerate(CASES)])
def test_damage_is_caught(batch, c, dm, good, bad):
    wd, res = batch
    g, b = res[cell_name(good.name)], res[cell_name(bad.name)]
    if dm.catcher == "drc":
        assert "li.3" not in g.drc_by_rule
        assert b.drc_by_rule.get("li.3", 0) > 0, b.drc_by_rule
    elif dm.catcher == "lvs":
        sch = CDL / f"{c.name}.cdl"
        ok = lvs(g.netlist, cell_name(good.name), sch, cell_name(c.name), wd / "lvs" / good.name)
        assert ok.ok, ok.summary
        r = lvs(b.netlist, cell_name(bad.name), sch, cell_name(c.name), wd / "lvs" / bad.name)
        assert not r.ok, f"damage not caught: {r.summary}"
    else:
        pytest.fail(f"no catcher {dm.catcher}")


def test_inputs_swapped_on_a_solved_cell_is_caught(tmp_path):
    """Release 2 damage on an engine-built cell (nand2: A and B sit at different
    places in the series stack): two input labels
    swapped; LVS against the CDL passes before and fails after."""
    from amrail import cdl
    from amrail.engine import build_cell

    src = Path(__file__).resolve().parent / "cases" / "nand2.cdl"
    nl = cdl.read(src)
    good, _ = build_cell(src)
    ins = tuple(p for p in nl.ports if nl.directions.get(p) in ("I", "input"))
    bad = DAMAGES["two input pins swapped"].apply(good, ins)
    assert bad is not None and len(ins) >= 2, ins
    bad.name = good.name + "__swapped"
    gds = write_gds([good, bad], tmp_path / "sw.gds")
    res = run_batch(gds, [cell_name(good.name), cell_name(bad.name)], tmp_path / "ext")
    ok = lvs(res[cell_name(good.name)].netlist, cell_name(good.name), src, nl.name, tmp_path / "g")
    assert ok.ok, ok.summary
    r = lvs(res[cell_name(bad.name)].netlist, cell_name(bad.name), src, nl.name, tmp_path / "b")
    assert not r.ok, r.summary


# ------------------------------------------------------------------ LVS alone: W and port order
#
# Two damages that only LVS may catch, run on every library cell:
# - one device's W grown on its rail side to just past the kit's netgen W tolerance (read from
#   its setup), and the same device grown to just inside it; the tolerance is judged on the W
#   netgen compares, the device's W summed over the devices it merges in parallel (read from
#   Magic's extraction of the undamaged cell).  The damaged copies go through the library's DRC
#   (Magic and the kit's KLayout deck, between taps and in the hs abutment arrays; pin shapes;
#   cut squares), the LEF check (the committed macro against the copy's drawing and GDS) and,
#   for the cells the Liberty files time, the Liberty re-simulation check at every corner on the
#   copy's extraction: each must pass on both copies, and LVS must fail just past and pass just
#   inside.  Cells with no device (tap, fill) have nothing to widen; a cell whose only growable
#   device is already past the tolerance after one grid step has the undamaged cell as its
#   inside side (listed by test_w_damage_reaches_every_cell_with_devices).
# - two ports swapped on the .SUBCKT line of the cell's schematic: netgen matches the top
#   cell's pins by name and passes it; the port-order comparison of verify.lvs must fail it.

from types import SimpleNamespace

from amrail.verify import damage as DMG
from amrail.verify.engine_cells import drc as library_drc

ALL = all_cells()


@pytest.fixture(scope="module")
def goods(tmp_path_factory):
    """Every library cell drawn and extracted by Magic (netlists and .ext files)."""
    wd = tmp_path_factory.mktemp("goods")
    ds = {c.name: c.draw() for c in ALL}
    gds = write_gds(list(ds.values()), wd / "goods.gds")
    res = run_batch(gds, [cell_name(n) for n in ds], wd / "ext")
    return wd, ds, {n: res[cell_name(n)] for n in ds}


@pytest.fixture(scope="module")
def widened(goods, tmp_path_factory):
    """cell -> (widening, inside copy, past copy) and the library DRC of the goods and copies."""
    wd, ds, res = goods
    tol = DMG.netgen_w_tolerance()
    near = DMG.edge_distances(list(ds.values()))     # no nearer the edges than the library comes
    plan = {}
    for c in ALL:
        devs = DMG.ext_devices(res[c.name].netlist.with_suffix(".ext"))
        found = DMG.widenings(ds[c.name], devs, tol, near)
        if not devs:
            continue
        inside = W_INSIDE.apply(ds[c.name], devs, tol, near)
        past = W_PAST.apply(ds[c.name], devs, tol, near)
        assert (inside is None) == (past is None) == (not found)
        if past is None:
            continue
        inside.name, past.name = f"{c.name}__winside", f"{c.name}__wpast"
        plan[c.name] = (DMG.pick_widening(found)[0], inside, past)
    out = tmp_path_factory.mktemp("widened")
    # the copies alone: the undamaged cells' DRC is the library's own (test_cells.py)
    checks, lib_gds, mres = library_drc([d for _, i, p in plan.values() for d in (i, p)], out / "drc")
    return tol, plan, checks, lib_gds, mres, out, res


def test_netgen_tolerance_is_read_from_the_kit_setup(tmp_path):
    assert DMG.netgen_w_tolerance() == 0.01
    from amrail.verify.tools import kit_file
    text = kit_file("netgen", "sky130A_setup.tcl").read_text()
    bad = tmp_path / "setup.tcl"
    bad.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.02} {l 0.01}", 1))
    with pytest.raises(ValueError, match="differs between circuits"):
        DMG.netgen_w_tolerance(bad)
    bad.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w x} {l 0.01}"))
    with pytest.raises(ValueError, match=r"setup\.tcl:\d+: cannot read"):
        DMG.netgen_w_tolerance(bad)
    bad.write_text(text.replace("lappend devices sky130_fd_pr__nfet_01v8\n", ""))
    with pytest.raises(ValueError, match="no W tolerance"):
        DMG.netgen_w_tolerance(bad)


@pytest.mark.parametrize("wg,inside,past", [(420, 0, 1), (520, 1, 2), (1000, 1, 3), (1040, 2, 3),
                                            (2170, 4, 5)])
def test_w_steps_at_the_tolerance(wg, inside, past):
    """The inside side stays within 1 % on the smaller base, the past side leaves it on the
    larger: W 0.42 is past after one 5 nm step, W 1.0 is not."""
    assert DMG.w_steps(wg, 0.01) == (inside, past)
    assert 5 * inside < 0.01 * wg and 5 * (inside + 1) >= 0.01 * wg
    assert 5 * past > 0.01 * (wg + 5 * past) and 5 * (past - 1) <= 0.01 * (wg + 5 * (past - 1))


def test_ext_devices_and_parallel_widths(tmp_path):
    ext = tmp_path / "c.ext"
    ext.write_text("scale 1000 1 500000\n"
                   'device msubckt sky130_fd_pr__nfet_01v8 10 20 11 21 l=30 w=104 "VNB" "A" 60 0 "Y" 104 0 "VGND" 104 0\n'
                   'device msubckt sky130_fd_pr__nfet_01v8 40 20 41 21 l=30 w=100 "VNB" "A" 60 0 "VGND" 104 0 "Y" 104 0\n'
                   'device msubckt sky130_fd_pr__nfet_01v8 70 20 71 21 l=30 w=100 "VNB" "B" 60 0 "VGND" 104 0 "Y" 104 0\n')
    devs = DMG.ext_devices(ext)
    assert [(d.x, d.y, d.w, d.l, d.gate) for d in devs] == [(50, 100, 520, 150, "A"), (200, 100, 500, 150, "A"),
                                                           (350, 100, 500, 150, "B")]
    assert list(DMG.parallel_widths(devs).values()) == [1020, 1020, 500]
    ext.write_text("scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 10 20 11 l=30\n")
    with pytest.raises(ValueError, match=r"c\.ext:2: cannot read the device line"):
        DMG.ext_devices(ext)
    ext.write_text('device msubckt m 1 2 3 4 l=1 w=2 "a" "b" 0 0 "c" 0 0\n')
    with pytest.raises(ValueError, match=r"c\.ext:1: cannot read the device line"):
        DMG.ext_devices(ext)
    ext.write_text("")
    with pytest.raises(ValueError, match="no scale line"):
        DMG.ext_devices(ext)


def test_w_damage_reaches_every_cell_with_devices(widened, goods):
    """Every library cell with a device has a device to widen; the cells whose inside side is
    the undamaged cell (one grid step already past) are the ones named here."""
    tol, plan, *_ = widened
    _, ds, res = goods
    with_devices = {c.name for c in ALL if DMG.ext_devices(res[c.name].netlist.with_suffix(".ext"))}
    assert set(plan) == with_devices and with_devices
    assert {c.name for c in ALL} - with_devices == {"tap", "fill_1", "fill_2", "fill_4", "fill_8"}
    for n, (w, inside, past) in plan.items():
        assert w.past == w.inside + 1 or (w.inside == 0 and w.past == 1), (n, w)
    no_step = sorted(n for n, (w, *_) in plan.items() if w.inside == 0)
    assert all(plan[n][0].summed_w <= 500 for n in no_step), no_step


@pytest.mark.parametrize("cell", [c.name for c in ALL if c.kind != "tap" and not c.name.startswith("fill")])
def test_w_just_past_is_caught_by_lvs_alone(widened, cell):
    tol, plan, checks, lib_gds, mres, out, goods_res = widened
    assert cell in plan, f"{cell}: no device to widen"
    w, inside, past = plan[cell]
    sch = CDL / f"{cell}.cdl"
    for d in (inside, past):
        # DRC as the library is judged: Magic and KLayout between taps and in the abutment
        # arrays, pin shapes on their drawing, cut squares; LVS is not in this list
        f = [x for x in checks[d.name].failures() if not x.startswith("LVS")]
        assert f == [], (d.name, f)
    # Magic extracts the copies with exactly the one device grown by the planned steps
    ext = {cell: goods_res[cell].netlist.with_suffix(".ext")} | \
        {d: mres[d].netlist.with_suffix(".ext") for d in (inside.name, past.name)}
    total = {d: sum(x.w for x in DMG.ext_devices(e)) for d, e in ext.items()}
    assert (total[inside.name] - total[cell], total[past.name] - total[cell]) == \
        (DMG.GRID * w.gates * w.inside, DMG.GRID * w.gates * w.past), total
    ok = lvs(mres[inside.name].netlist, cell_name(inside.name), sch, cell_name(cell), out / "lvs" / inside.name)
    assert ok.ok, f"{cell}: {w.inside} step(s) on W {w.summed_w} nm must pass: {ok.summary}"
    bad = lvs(mres[past.name].netlist, cell_name(past.name), sch, cell_name(cell), out / "lvs" / past.name)
    # netgen finds the property errors; on a cell whose inputs are symmetric (gpk_d2_p: a_h and
    # a_l), it then pairs the pins across the symmetry and also fails pin matching
    assert bad.property_errors and not bad.port_order and not bad.ok, \
        f"{cell}: {w.past} step(s) on W {w.summed_w} nm must fail on its properties: {bad.summary}"


def test_w_damaged_copies_pass_the_lef_check(widened):
    """The committed LEF macro against each copy's drawing (pins) and its GDS (OBS)."""
    import klayout.db as kdb

    from amrail.verify.lef_check import check_lef, obs_against_gds, parse_lef
    tol, plan, checks, lib_gds, mres, out, _ = widened
    text = (Path(__file__).resolve().parents[1] / "lef" / "amrail.lef").read_text()
    macros, problems = parse_lef(text)
    assert problems == []
    by = {c.name: c for c in ALL}
    layout = kdb.Layout()
    layout.read(str(lib_gds))
    found = []
    for cell, (w, inside, past) in plan.items():
        c = by[cell]
        for d in (inside, past):
            copy = SimpleNamespace(name=cell, draw=lambda d=d: d, inputs=c.inputs, outputs=c.outputs,
                                   lef_class=c.lef_class, kind=c.kind)
            found += [f"{d.name}: {p}" for p in check_lef(text, [copy]) if "is not a library cell" not in p]
            m = macros[cell_name(cell)]
            lay = layout.dup()
            if lay.cell(m.name) is not None:        # the undamaged cell, where the GDS holds it
                lay.rename_cell(lay.cell(m.name).cell_index(), "__undamaged")
            lay.rename_cell(lay.cell(cell_name(d.name)).cell_index(), m.name)
            found += [f"{d.name}: {p}" for p in obs_against_gds(m, lay)]
    assert found == []


def test_w_damaged_copies_pass_the_liberty_check(widened, tmp_path):
    """The Liberty re-simulation check (char.check) of the committed files at every corner, on
    the C-extracted copies of the cells it times, in place of the cells."""
    from amrail.char import check as CK
    from amrail.char.__main__ import lib_path
    from amrail.char.netlists import extract_many
    from amrail.sim.ngspice import CORNERS
    from conftest import jobs
    tol, plan, checks, lib_gds, mres, out, _ = widened
    timed = None
    for corner in CORNERS:
        text = lib_path(Path(__file__).resolve().parents[1] / "lib", corner).read_text()
        points = CK.arc_points(text)
        timed = sorted({p.cell for p in points} & set(plan))
        assert timed, "no widened cell is timed by the Liberty"
        for side in (1, 2):
            copies = {n: plan[n][side] for n in timed}
            subs = extract_many(lib_gds, [cell_name(d.name) for d in copies.values()],
                                tmp_path / f"x{side}_{corner}", jobs())
            by = {n: subs[cell_name(d.name)] for n, d in copies.items()}
            pts = [p for p in points if p.cell in by]
            sims = CK.simulate_points(pts, by, corner, tmp_path / f"s{side}_{corner}")
            _, bad = CK.compare(text, sims, points=pts, corner=corner)
            assert bad == [], "\n".join(map(str, bad))


@pytest.mark.parametrize("cell", [c.name for c in ALL])
def test_ports_swapped_on_the_subckt_line_is_caught(goods, cell, tmp_path):
    """netgen passes the swap (it matches pins by name): the match stands, without property
    errors; the port order alone fails it.  The schematic as committed passes.  A cell without
    devices (tap, fill), which netgen does not compare, has the stated test as its LVS: it
    compares the same order."""
    from amrail.verify.chain import stated_test
    wd, ds, res = goods
    sch = CDL / f"{cell}.cdl"
    bad = SWAP.apply(sch.read_text(), cell_name(cell))
    assert bad is not None and bad != sch.read_text()
    swapped = tmp_path / f"{cell}.cdl"
    swapped.write_text(bad)
    kind = next(c.kind for c in ALL if c.name == cell)
    if kind in ("tap", "fill"):
        ext, spice = res[cell].netlist.with_suffix(".ext"), res[cell].netlist
        assert stated_test(kind, ext, spice, sch) == (True, [])
        ok, notes = stated_test(kind, ext, spice, swapped)
        assert not ok and len(notes) == 1 and notes[0].startswith("port order differs at position 1"), notes
        return
    ok = lvs(res[cell].netlist, cell_name(cell), sch, cell_name(cell), tmp_path / "good")
    assert ok.ok and not ok.port_order, ok.summary
    r = lvs(res[cell].netlist, cell_name(cell), swapped, cell_name(cell), tmp_path / "bad")
    assert r.match and not r.property_errors, r.summary
    assert r.port_order.startswith("port order differs at position 1") and not r.ok, r.summary


def test_port_swap_damage_keeps_the_rest_of_the_line():
    text = "* x\n.SUBCKT c A B\n+ C D\nM1 a b c d n W=1\n.ENDS\n"
    assert SWAP.apply(text, "c") == "* x\n.SUBCKT c B A C D\nM1 a b c d n W=1\n.ENDS\n"
    assert SWAP.apply(text, "other") is None
    assert SWAP.apply(".subckt c A\n.ends\n", "c") is None
