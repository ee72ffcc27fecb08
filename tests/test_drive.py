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
    base, k = DRV.base_of(name), DRV.kind_of(name)
    assert base != name and k in DRV.SCALE
    want = DRV.scaled((CELLS / f"{base}.cdl").read_text(), base, k, f"cells/{base}.cdl")
    assert (CELLS / f"{name}.cdl").read_text() == want, f"cells/{name}.cdl: amrail.cells.drive.write"


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_has_its_x1_cells_devices_nets_and_logic(name):
    base, k = DRV.base_of(name), DRV.kind_of(name)
    v = cdl.read(CELLS / f"{name}.cdl", f"amrail__{name}")
    x1 = cdl.read(CELLS / f"{base}.cdl", f"amrail__{base}")
    assert v.ports == x1.ports
    assert logic_of(name).outputs == logic_of(base).outputs and name in PLANNED
    by = {dv.name: dv for dv in x1.devices}
    assert set(by) == {dv.name for dv in v.devices}
    for dv in v.devices:
        o = by[dv.name]
        assert (dv.d, dv.g, dv.s, dv.b, dv.model, dv.l) == (o.d, o.g, o.s, o.b, o.model, o.l)
        assert dv.w == pytest.approx(o.w * DRV.SCALE[k].get(DRV.role(dv.name), 1.0), abs=1e-3)


def _widths(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(M\S+) .*W=([0-9.]+)", text, re.M)}


def test_scaling_widens_the_named_roles_only():
    text = (CELLS / "or2_d1.cdl").read_text()
    w = _widths(DRV.scaled(text, "or2_d1", "x4"))
    assert w["MIP_H"] == pytest.approx(3.36) and w["MIN_H"] == pytest.approx(0.42)
    assert w["MFT"] == pytest.approx(2.56) and w["MH1"] == pytest.approx(1.0)
    assert w["MPRE_H"] == pytest.approx(1.68) and w["MKP_H"] == pytest.approx(0.42)
    chain = (CELLS / "manchester3_d1_h.cdl").read_text()
    w = _widths(DRV.scaled(chain, "manchester3_d1_h", "s2"))
    assert w["MPS_1"] == pytest.approx(2.0) and w["MG1"] == pytest.approx(2.0) and w["MH1"] == pytest.approx(2.0)
    assert w["MFT"] == pytest.approx(2.56) and w["MKP_0"] == pytest.approx(0.84)
    assert w["MIP_0"] == pytest.approx(1.68) and w["MIN_0"] == pytest.approx(0.42)
    with pytest.raises(ValueError):
        DRV.scaled(text, "or2_d1", "x3")
    with pytest.raises(ValueError, match="no .SUBCKT"):
        DRV.scaled(text, "and2_d1", "x4")


def test_variant_names_round_trip():
    for base in ("or2_d1", "gpk_d1_g", "manchester3or_d1_l"):
        for k in DRV.SCALE:
            v = DRV.name(base, k)
            assert DRV.base_of(v) == base and DRV.kind_of(v) == k
        assert DRV.name(base, 1) == base and DRV.name(base, 4) == f"{base}_x4"
    assert DRV.base_of("inv_1") == "inv_1" and DRV.kind_of("clkbuf_4") == ""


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


def test_chain_cells_take_the_wide_stack_whatever_their_load():
    light = _load(1e-15, cell="manchester3_d1_h")
    assert LD.drives([light]) == {"u": 1}
    assert LD.kinds([light], set()) == {"u": ""}
    assert LD.kinds([light], {"manchester3_d1_h"}) == {"u": "s2"}
    assert LD.kinds([_load(9e-15)], set()) == {"u": "x4"}
    chains = LD.chains_of(["manchester3_d1_h", "manchester3or_d1_l_s2", "or2_d1", "sum_select_d1"])
    assert chains == {"manchester3_d1_h", "manchester3or_d1_l"}


def test_a_chain_loaded_past_its_variant_is_refused():
    """h at the s2 variant's output pfet (x2) just over EFFORT on one output of two."""
    c_s2 = 1.0e-15 + (LD.S2_INVP - 1) * 0.6e-15
    rows = [_load(LD.EFFORT * c_s2 * 0.99, cell="manchester3_d1_h"),
            _load(LD.EFFORT * c_s2 * 1.01, cell="manchester3_d1_h")]
    assert LD.kinds(rows[:1], {"manchester3_d1_h"}) == {"u": "s2"}
    with pytest.raises(Exception, match="above h"):
        LD.kinds(rows, {"manchester3_d1_h"})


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
    assert set(VARIANTS) == {c for c in want.values() if DRV.kind_of(c)}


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


# ------------------------------------------------------------------ input order


def _stages():
    """{net: stage}: the input gates' rails 1, a cell's outputs one more than its latest input."""
    from amrail.block import adder_vectors as V
    logic = V.evaluate()
    models, _ = A.read_models()
    stage = {n: 0 for n in ("clk", "cin", *(f"{v}_{i}" for v in "ab" for i in range(8)))}
    todo = dict(logic.instances)
    while todo:
        for inst, (cell, pins) in list(todo.items()):
            ins = [pins[p] for p in models[cell].inputs if p != "clk"]
            if cell == "tielo":
                stage[pins["LO"]] = 0
            elif all(n in stage for n in ins):
                s = 1 + max(stage[n] for n in ins)
                for o in models[cell].outputs:
                    stage[pins[o]] = s
            else:
                continue
            del todo[inst]
    return logic, stage


# the stack that departs from the rule, and why: docs/domino.md, "Sizing for the load"
ORDER_EXCEPTIONS = {"sum_select_d1"}


def order_problems(cells_dir: Path = CELLS) -> list[str]:
    """Every pair of evaluate nfets in series where the upper one (nearer a dynamic node) takes
    an input that arrives at an earlier stage than the lower one's (``_stages``; clk, the foot's
    gate, counts as stage 0).  Devices between two dynamic nodes (pass nfets) join no stack."""
    logic, stage = _stages()
    bad = []
    for inst, (cell, pins) in sorted(logic.instances.items()):
        base = DRV.base_of(cell)
        if cell == "tielo" or base.startswith("input_gate") or base in ORDER_EXCEPTIONS:
            continue
        nl = cdl.read(Path(cells_dir) / f"{cell}.cdl", f"amrail__{cell}")
        gnd = {x for d in nl.devices if d.kind == "n" and d.g == "clk" for x in (d.d, d.s)} | {"VGND"}
        dyn = {d.g for o in nl.ports for d in nl.devices if o in (d.d, d.s) and d.g not in nl.ports}
        ns = [d for d in nl.devices if d.kind == "n" and d.g not in dyn and d.g != "clk"
              and not ({d.d, d.s} <= dyn)]
        # depth of each node: devices from the nearest dynamic node
        depth = {x: 0 for x in dyn}
        frontier = list(dyn)
        while frontier:
            nxt = []
            for x in frontier:
                for d in ns:
                    for a, b in ((d.d, d.s), (d.s, d.d)):
                        if a == x and b not in depth and b not in gnd:
                            depth[b] = depth[x] + 1
                            nxt.append(b)
            frontier = nxt

        def st(g):
            return 0 if g == "clk" else stage.get(pins.get(g, ""), 0)
        for up in ns:
            hi = min((up.d, up.s), key=lambda n: depth.get(n, 99))
            lo = up.s if hi == up.d else up.d
            if lo in gnd or lo in dyn:
                continue
            for dn in ns:
                if dn is not up and lo in (dn.d, dn.s) and depth.get(lo, 99) < depth.get(dn.s if lo == dn.d else dn.d, 99 if (dn.s if lo == dn.d else dn.d) not in gnd else 100):
                    if st(up.g) < st(dn.g):
                        bad.append(f"{inst} ({cell}): {up.name} ({up.g}, stage {st(up.g)}) stands above "
                                   f"{dn.name} ({dn.g}, stage {st(dn.g)})")
    return bad


def test_latest_input_stands_next_to_the_dynamic_node():
    assert order_problems() == []


def test_input_order_check_catches_a_latest_input_under_another(tmp_path):
    """The carry select with c0_h and cin_l changing places (cin_l on top, c0_h at the foot)."""
    d = tmp_path / "cells"
    d.mkdir()
    for p in CELLS.glob("*.cdl"):
        (d / p.name).write_text(p.read_text())
    text = (CELLS / "carry_select_d1_x4.cdl").read_text()
    text = text.replace("MH2 d_h c0_h y0", "MH2 d_h cin_l y0").replace("MG3 w0 cin_l ft", "MG3 w0 c0_h ft")
    assert "MH2 d_h cin_l y0" in text and "MG3 w0 c0_h ft" in text
    (d / "carry_select_d1_x4.cdl").write_text(text)
    bad = order_problems(d)
    assert bad and all(b.startswith("u_cout") for b in bad) and any("MH2 (cin_l" in b for b in bad)


# ------------------------------------------------------------------ the loads by a second method


def test_pin_load_matches_a_charge_measurement(chosen, tmp_path):
    """The loads table's C pins of the heaviest net against ngspice: the sink instances (their
    cells as the adder netlist writes them, with diffusion) alone in a deck, every other input
    low, the net ramped over VDD by an ideal source; its charge / VDD.  Within 15 %: the
    table counts the gate alone, the deck adds overlap and the bias of the stacks' nodes; a
    factor of 2 or the wrong pins fail.  clk is high (evaluate, when a domino input rises): the
    foot is on, so the stacks' lower nodes sit at ground as in the table's bench."""
    from amrail.sim import ngspice
    caps, nl, (rows, drives, chains) = chosen
    models, _ = A.read_models()
    row = max(rows, key=lambda r: r.c_pins)
    v = ngspice.vdd("tt_025C_1v80")
    lines = [f".include {nl.path}", f"VPWR vpwr 0 {v:g}", f"VN n 0 PWL(0 0 100p 0 300p {v:g} 2n {v:g})"]
    k = 0
    for sink in row.sinks:
        inst, pin = sink.split(".")
        if inst.startswith("bench"):
            continue
        cell, pins = nl.instances[inst]
        sub = cdl.read(CELLS / f"{cell}.cdl", f"amrail__{cell}")
        nets = []
        for p in sub.ports:
            if p in ("VPWR", "VPB"):
                nets.append("vpwr")
            elif p in ("VGND", "VNB"):
                nets.append("0")
            elif p == pin:
                nets.append("n")
            elif p == "clk":
                nets.append("vpwr")
            elif p in models[cell].outputs:
                nets.append(f"o{k}_{p}")
            else:
                nets.append("0")
        lines.append(f"X{k} " + " ".join(nets) + f" amrail__{cell}")
        k += 1
    lines += [".tran 1p 2n", ".measure tran q INTEG i(VN) from=0 to=2n", ""]
    r = ngspice.simulate("\n".join(lines), "tt_025C_1v80", tmp_path, "pins", timeout=None, cpu=120)
    assert "q" in r.values, r.log
    c = -r.values["q"] / v
    assert k >= 3 and row.c_pins > 0
    print(f"{row.net}: {k} pins, table {row.c_pins * 1e15:.2f} fF, charge {c * 1e15:.2f} fF")
    assert c == pytest.approx(row.c_pins, rel=0.15), (row.net, c, row.c_pins)


# ------------------------------------------------------------------ after layout


ADDER_CHANGED = tuple(sorted(set(VARIANTS) | {"i3_d1_h", "i3_d1_l", "manchester3or_d1_h", "manchester3or_d1_l",
                                              "carry_select_d1"}))


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_changed_cells_meet_the_keeper_gates_after_extraction(corner):
    """Every cell this sizing added or widened, after Magic extraction of its layout (with its
    wiring), meets function and every keeper gate in reports/domino.md (make domino, library
    cells only).  None is a library cell yet: the row in unmet.toml says so."""
    text = (REPO / "reports" / "domino.md").read_text()
    sec = text.split(f"## {corner}", 1)[1].split("\n## ", 1)[0]
    rows = {l.split("|")[1].strip(): l for l in sec.splitlines() if l.startswith("| ")}
    missing = [c for c in ADDER_CHANGED if c not in rows]
    failing = [c for c in ADDER_CHANGED if c in rows and not rows[c].rstrip().endswith("| met |")]
    assert not missing and not failing, (missing, failing)
