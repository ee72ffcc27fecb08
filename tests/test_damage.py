"""Damaged copies: every layout damage that applies to a cell is caught by
its check, and the undamaged cell passes the same check."""
from pathlib import Path

import pytest

from amrail.cells.registry import all_cells
from amrail.geom import Drawing
from amrail.verify.damage import DAMAGES
from amrail.verify.lvs import lvs
from amrail.verify.magic_batch import run_batch
from amrail.writer.gds import write_gds, cell_name

CDL = Path(__file__).resolve().parents[1] / "cells"
LAYOUT = [d for d in DAMAGES.values() if d.view == "layout"]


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
