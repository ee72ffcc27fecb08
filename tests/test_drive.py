"""Drive variants (amrail.cells.drive) and the adder's choice of them (amrail.block.adder_loads)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amrail import cdl
from amrail.block import adder as A
from amrail.block import adder_loads as LD
from amrail.block import adder_spice as S
from amrail.cells import drive as DRV
from amrail.cells.domino import PLANNED, VARIANTS, logic_of

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"


@pytest.mark.parametrize("name", VARIANTS)
def test_committed_variant_is_its_x1_cell_scaled(name):
    base, d = DRV.base_of(name), DRV.drive_of(name)
    assert base != name and d in DRV.SCALE
    want = DRV.scaled((CELLS / f"{base}.cdl").read_text(), base, d, f"cells/{base}.cdl")
    assert (CELLS / f"{name}.cdl").read_text() == want, f"cells/{name}.cdl: python -m amrail.cells.drive"


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_has_its_x1_cells_devices_nets_and_logic(name):
    base, d = DRV.base_of(name), DRV.drive_of(name)
    v = cdl.read(CELLS / f"{name}.cdl", f"amrail__{name}")
    x1 = cdl.read(CELLS / f"{base}.cdl", f"amrail__{base}")
    assert v.ports == x1.ports
    assert logic_of(name).outputs == logic_of(base).outputs and name in PLANNED
    by = {dv.name: dv for dv in x1.devices}
    assert set(by) == {dv.name for dv in v.devices}
    for dv in v.devices:
        o = by[dv.name]
        assert (dv.d, dv.g, dv.s, dv.b, dv.model, dv.l) == (o.d, o.g, o.s, o.b, o.model, o.l)
        assert dv.w == pytest.approx(o.w * DRV.SCALE[d].get(DRV.role(dv.name), 1.0), abs=1e-3)


def test_scaling_widens_the_named_roles_only():
    text = (CELLS / "or2_d1.cdl").read_text()
    out = DRV.scaled(text, "or2_d1", 4)
    w = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(M\S+) .*W=([0-9.]+)", out, re.M)}
    assert w["MIP_H"] == pytest.approx(3.36) and w["MIN_H"] == pytest.approx(0.42)
    assert w["MFT"] == pytest.approx(2.56) and w["MH1"] == pytest.approx(2.0)
    assert w["MPRE_H"] == pytest.approx(1.68) and w["MKP_H"] == pytest.approx(0.84)
    with pytest.raises(ValueError):
        DRV.scaled(text, "or2_d1", 3)
    with pytest.raises(ValueError, match="no .SUBCKT"):
        DRV.scaled(text, "and2_d1", 4)


# ------------------------------------------------------------------ the rule


def _load(c_pins, c_wire=0.0, inst="u", cell="or2_d1"):
    return LD.Load(inst, cell, "y_h", "n", ["x.a"], c_pins, c_wire, c_inv=1.0e-15, c_inv_p=0.6e-15)


@pytest.mark.parametrize("c, want", [(3.99e-15, 1), (4.01e-15, 4), (1e-14, 4)])
def test_drive_rule_at_its_limit(c, want):
    """h = C_load / C_inv at x1 just under and just over EFFORT (4)."""
    assert LD.drive_for(_load(c)) == want


def test_drive_rule_takes_the_largest_where_none_meets_the_effort():
    big = _load(1e-12)
    assert big.effort(4) > LD.EFFORT and LD.drive_for(big) == max(DRV.DRIVES)


@pytest.mark.parametrize("order", [0, 1])
def test_cell_takes_the_largest_drive_any_output_asks_for(order):
    rows = [_load(2e-15), _load(9e-15)]
    rows = rows if order == 0 else rows[::-1]
    assert LD.drives(rows) == {"u": 4}
    assert LD.drives([_load(2e-15), _load(3e-15)]) == {"u": 1}


def test_chain_cells_take_the_largest_drive_whatever_their_load():
    light = _load(1e-15, cell="manchester3_d1_h")
    assert LD.drives([light]) == {"u": 1}
    assert LD.drives([light], chains={"manchester3_d1_h"}) == {"u": 4}
    chains = LD.chains_of(["manchester3_d1_h", "manchester3or_d1_l_x4", "or2_d1", "sum_select_d1"])
    assert chains == {"manchester3_d1_h", "manchester3or_d1_l"}


def test_an_output_not_driven_by_one_inverter_is_refused(tmp_path):
    text = (CELLS / "or2_d1.cdl").read_text().replace("MIN_H y_h d_h", "MIN_H y_h d_l")
    p = tmp_path / "or2_d1.cdl"
    p.write_text(text)
    nl = cdl.read(p, "amrail__or2_d1")
    with pytest.raises(Exception, match="not driven by one inverter"):
        LD.inverter_of(nl, "y_h")


def test_pin_caps_sum_the_gates_of_each_pin():
    nl = cdl.read(CELLS / "or2_d1.cdl", "amrail__or2_d1")
    c = LD.pin_caps(nl, {"n": 1.0, "p": 10.0})
    assert c["a_h"] == pytest.approx(1.0) and c["clk"] == pytest.approx(0.64 + 2 * 0.84 * 10.0)


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    wd = tmp_path_factory.mktemp("loads")
    caps = LD.gate_caps("tt_025C_1v80", wd / "caps")
    nl = S.write(wd / "netlist")
    return caps, nl, LD.choose(caps, nl)


def test_gate_capacitance_is_of_the_kit(chosen):
    caps = chosen[0]
    # a 1 um x 0.15 um gate of 4 nm oxide holds about 1 fF; pfet and nfet within a factor of 2
    assert 0.5e-15 < caps["n"] < 3e-15 and 0.5e-15 < caps["p"] < 3e-15
    assert 0.5 < caps["p"] / caps["n"] < 2


def test_the_netlist_takes_the_drive_the_rule_asks_for(chosen):
    _, nl, (rows, drives, chains) = chosen
    want = LD.masters(nl, drives)
    wrong = {i: (nl.instances[i][0], c) for i, c in want.items() if nl.instances[i][0] != c}
    assert not wrong, wrong
    assert set(VARIANTS) == {c for c in want.values() if DRV.drive_of(c) > 1}


def test_every_domino_output_has_a_load_row(chosen):
    _, nl, (rows, drives, chains) = chosen
    outs = {(r.instance, r.pin) for r in rows}
    assert len(outs) == len(rows) == len(nl.domino)
    assert all(r.c_load > 0 and r.sinks for r in rows)


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_is_in_the_library(name, tmp_path):
    """Every view of a library cell (``amrail.mission.cell_view_problems``): until the variant
    is built it stands in unmet.toml."""
    from amrail.mission import cell_view_problems
    assert cell_view_problems(name, workdir=tmp_path) == []
