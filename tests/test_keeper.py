"""Keeper tests (amrail.char.keeper) on every domino cell of the library (the names
``<logic>_d1``/``<logic>_d2``, and ``<logic>_d1_<output>``/``_d2_<output>`` for a cell built as
one cell per output, each with its hand CDL in ``cells/``), at tt_025C_1v80 and ss_100C_1v60.

* structure, on the hand CDLs and on copies renamed and reordered as an extraction writes them:
  dynamic nodes, exposed ports, the pair sequence;
* nominal, on each cell Magic-extracted with parasitic C: every gate passes (V_M window,
  charge-sharing margin and output level, stopped clock end voltage and output level,
  noise-pulse sanity), and the figures hang together (V_M with and without the keeper, every
  ordered pair measured, the held node's low point that droop);
* keepers removed (the extracted cell's copy without its keeper pfets): the stopped-clock test
  fails for every cell at both corners, the copy held after its cell's worst pairs as well as
  its own (nothing clamps the node to VDD);
* the module's own DC noise search (which the library takes from the first domino bench
  instead) against the first bench's, on three extracted cells at both corners;
* every gate function 1 mV inside and 1 mV past its limit on each side; and, in a result built
  for each cell's outputs and codes with every figure 1 mV inside its limit, one output moved
  1 mV past: exactly one finding, naming that output (and its code pair).

The simulated figures are the library's characterisation (conftest's ``domino_library``, run
once per test run and shared with tests/test_domino_library.py): one
:func:`amrail.char.keeper.run` per corner on every extracted cell and its keeper-less copy
(DC, charge-sharing, stopped-clock and noise-pulse decks, the pulses on the library's grid).
"""
from __future__ import annotations

import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from amrail.char import domino as D
from amrail.char import keeper as K
from amrail.char.netlists import parse_subckt
from amrail.logic.functions import CELLS as LOGIC, Cell, stage
from amrail.sim.functional import HIGH
from amrail.sim.ngspice import CORNERS, vdd

from conftest import jobs, run_once

needs_tools = pytest.mark.needs("magic", "ngspice", "$PDK_ROOT", "$FLOW_HOME")
CELL_DIR = Path(__file__).resolve().parents[1] / "cells"
NAME = re.compile(r"(?P<logic>[a-z0-9]+?)_d[12](?:_(?P<out>[a-z0-9]+))?")
MV = 1e-3
# Pulse grid of the planted pulse cases: 0.5 V steps at 100 ps and 1 ns.
TEST_PULSES = K.PulseGrid(0.5, (100e-12, 1e-9), ())


def logic_of(name: str) -> Cell:
    """``and2_d1`` -> and2; ``gpk_d1_g`` -> gpk at output g (a stage)."""
    m = NAME.fullmatch(name)
    if not m or m["logic"] not in LOGIC:
        raise ValueError(f"{name}: not a domino cell name")
    cell = LOGIC[m["logic"]]
    return stage(cell, (m["out"],)) if m["out"] else cell


def domino_cells() -> list[str]:
    """The library's domino cells with a hand CDL (the cells with a CDL and no layout yet,
    ``amrail.cells.domino.PLANNED``, are simulated before layout in tests/test_prelayout.py)."""
    from amrail.cells.domino import PLANNED
    return sorted(p.stem for p in CELL_DIR.glob("*.cdl") if NAME.fullmatch(p.stem)
                  and NAME.fullmatch(p.stem)["logic"] in LOGIC and p.stem not in PLANNED)


CELL_NAMES = domino_cells()
# the cells simulated here: every library cell after extraction (the library's run)
SIM_CELLS = CELL_NAMES
# the module's own noise search: a footed 2-pair cell, the unfooted 3-pair cell, a GPK part
SEARCH_CELLS = ["and2_d1", "ao21_d2", "gpk_d2_p"]


def _top(name: str) -> str:
    return f"amrail__{name}"


@pytest.fixture(scope="session")
def keeper(domino_library):
    """``keeper(corner)[label]``: the library's keeper results, ``<cell>`` and ``<cell> nokeeper``
    (measured once per test run, shared by xdist workers)."""
    runs, _ = domino_library

    def at(corner: str) -> dict[str, K.Keeper]:
        return ({n: r.keeper[corner] for n, r in runs.items()}
                | {f"{n} nokeeper": r.nokeeper[corner] for n, r in runs.items()})
    return at


# ------------------------------------------------------------------ cells and structure


def test_every_domino_cell_is_found():
    assert CELL_NAMES, f"no domino cell in {CELL_DIR}"
    for form in ("d1", "d2"):
        assert any(f"_{form}" in n for n in CELL_NAMES), (form, CELL_NAMES)
    assert logic_of("and2_d1") is LOGIC["and2"]
    assert logic_of("gpk_d2_p").outputs == ("p",)
    with pytest.raises(ValueError):
        logic_of("inv_1")


def test_the_cells_are_the_library_domino_cells():
    """The glob finds the library's domino cells, and the name gives the library's logic."""
    from amrail.cells import domino as library
    assert CELL_NAMES == sorted(library.DOMINO)
    for n in CELL_NAMES:
        a, b = logic_of(n), library.logic_of(n)
        assert (a.name, a.inputs, a.outputs) == (b.name, b.inputs, b.outputs), n


@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_ports_match_its_logic(name, tmp_path):
    sub = D.prepare(CELL_DIR / f"{name}.cdl", _top(name), tmp_path)
    cell = logic_of(name)
    assert set(cell.inputs) | set(cell.outputs) <= set(sub.ports)


@pytest.mark.parametrize("name", CELL_NAMES)
def test_pair_sequence_holds_every_ordered_pair_once(name):
    cell = logic_of(name)
    cs = [tuple(sorted(c.items())) for c in D.codes(cell)]
    seq = [tuple(sorted(c.items())) for c in K.pair_sequence(cell)]
    assert len(seq) == len(cs) ** 2 + 1 and seq[0] == seq[-1]
    pairs = list(zip(seq, seq[1:]))
    assert sorted(pairs) == sorted(itertools.product(cs, cs))


@pytest.mark.parametrize("name", CELL_NAMES)
def test_dynamic_nodes_with_and_without_keepers(name, tmp_path):
    cell = logic_of(name)
    cdl = CELL_DIR / f"{name}.cdl"
    sub = D.prepare(cdl, _top(name), tmp_path)
    want = {o: "d_" + o.split("_")[-1] for o in cell.outputs}     # the hand CDL's names
    assert K.dynamic_nodes(sub, cell.outputs) == want
    nk = D.prepare(cdl, _top(name), tmp_path, D.drop_keepers(cell.outputs), "_nk")
    assert K.dynamic_nodes(nk, cell.outputs) == want


def _extracted_like(sub, path: Path) -> tuple:
    """``sub`` with its internal nets renamed as Magic names unlabelled nets and every
    device's drain and source swapped (ext2spice writes either order)."""
    internal = sorted({n for d in sub.devices for n in (d.d, d.g, d.s)} - set(sub.ports))
    names = {n: f"a_{100 + 7 * i}_{40 + 3 * i}#" for i, n in enumerate(internal)}
    lines = [f".subckt {sub.name} " + " ".join(sub.ports)]
    for d in sub.devices:
        net = [names.get(x, x) for x in (d.s, d.g, d.d, d.b)]
        lines.append(f"X{d.name} {' '.join(net)} {d.model} w={d.w:g} l={d.l:g}")
        lines.append(f"C{d.name} {net[0]} VGND 0.1f")
    path.write_text("\n".join(lines + [".ends", ""]))
    return parse_subckt(path), names


@pytest.mark.parametrize("name", CELL_NAMES)
def test_dynamic_nodes_found_by_structure_not_by_name(name, tmp_path):
    cell = logic_of(name)
    sub = D.prepare(CELL_DIR / f"{name}.cdl", _top(name), tmp_path)
    ext, names = _extracted_like(sub, tmp_path / "ext.spice")
    got = K.dynamic_nodes(ext, cell.outputs)
    assert got == {o: names[n] for o, n in K.dynamic_nodes(sub, cell.outputs).items()}
    probe = K.expose(ext, list(got.values()), tmp_path / "probe.spice", f"{ext.name}_p")
    assert probe.ports == ext.ports + tuple(got.values())
    assert probe.name == f"{ext.name}_p" and len(probe.devices) == len(ext.devices)
    assert re.search(rf"^\.ends\s*$", probe.path.read_text(), re.M)


def test_dynamic_node_needs_an_output_inverter(tmp_path):
    name = next(n for n in CELL_NAMES if n.endswith("_d1"))
    cell = logic_of(name)
    o = cell.outputs[0]
    sub = D.prepare(CELL_DIR / f"{name}.cdl", _top(name), tmp_path)
    inv_n = next(d.name for d in sub.devices
                 if "nfet" in d.model and {d.d, d.s} == {o, "VGND"})
    broken = D.prepare(CELL_DIR / f"{name}.cdl", _top(name), tmp_path,
                       D.swap_gate(inv_n[1:], "clk"), "_noinv")
    with pytest.raises(ValueError, match=f"output {o}"):
        K.dynamic_nodes(broken, cell.outputs)


def test_expose_adds_ports_and_refuses_a_port_list_it_cannot_match(tmp_path):
    body = ("X1 y a VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "X2 y n VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends top\n")
    src = tmp_path / "c.spice"
    src.write_text("* x\n.subckt top a b y VPWR VGND\n" + body)
    got = K.expose(parse_subckt(src), ["n", "a", "n"], tmp_path / "e.spice", "top_e")
    assert got.ports == ("a", "b", "y", "VPWR", "VGND", "n")
    assert got.name == "top_e" and ".ends top_e" in got.path.read_text()
    # a port list on continuation lines: the parsed subcircuit holds its first line only, and
    # exposing it would drop ports -- refused
    src.write_text("* x\n.subckt top a b\n+ y VPWR VGND\n" + body)
    with pytest.raises(ValueError, match="is not"):
        K.expose(parse_subckt(src), ["n"], tmp_path / "e2.spice")
    # so is a parameter on the .subckt line (the parsed ports would hold it)
    src.write_text("* x\n.subckt top a b y VPWR VGND wn=1\n" + body)
    with pytest.raises(ValueError, match="is not"):
        K.expose(parse_subckt(src), ["n"], tmp_path / "e3.spice")


# ------------------------------------------------------------------ simulated: nominal


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SIM_CELLS)
def test_switching_threshold(keeper, corner, name):
    r, nk = keeper(corner)[name], keeper(corner)[f"{name} nokeeper"]
    assert set(r.threshold.vm) == set(logic_of(name).outputs)
    assert r.threshold.failures() == []
    # the swept source overpowers the keeper: the same V_M with and without it
    for o, v in r.threshold.vm.items():
        assert abs(v - nk.threshold.vm[o]) < MV, (o, v, nk.threshold.vm[o])


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SIM_CELLS)
def test_charge_sharing(keeper, corner, name):
    s = keeper(corner)[name].sharing
    cell = logic_of(name)
    cs = D.codes(cell)
    # every (previous, code) pair is measured for every output that must stay low in code
    assert len(s.cases) == sum(len(cs) * len(K.low_outputs(cell, c)) for c in cs)
    assert len(s.fired) == sum(len(K.high_outputs(cell, c)) for c in K.pair_sequence(cell))
    assert 0 < s.droop < vdd(corner) and s.worst_margin > 0
    assert s.failures() == [], s.failures()


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SIM_CELLS)
def test_stopped_clock(keeper, corner, name):
    r = keeper(corner)[name]
    h = r.hold
    assert {c.output for c in h.cases} == set(logic_of(name).outputs)
    assert h.hold >= 1e-6
    # the worst charge-sharing pair is the one held: the hold's lowest node is that droop
    assert h.node_min == pytest.approx(vdd(corner) - r.sharing.droop, abs=20 * MV)
    assert h.failures() == [], h.failures()


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SIM_CELLS)
def test_noise_pulse(keeper, corner, name):
    r = keeper(corner)[name]
    p = r.pulse
    worst = min(r.noise, key=lambda x: x[1])
    assert p.config == worst[0] and p.dc_margin == worst[1]
    assert len(r.noise) == len(D.noise_configs(logic_of(name)))
    assert D.noise_margin_ok(p.dc_margin), r.noise
    assert p.failures() == [], p.failures()
    v = vdd(corner)
    # a narrower pulse needs at least the height of a wider one
    hs = [p.safe_height(w) for w in sorted(p.pulses.widths)]
    assert hs == sorted(hs, reverse=True), hs
    assert 0 < hs[-1] <= v


# ------------------------------------------------------------------ simulated: no keeper


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SIM_CELLS)
def test_without_keepers_the_stopped_clock_fails(keeper, corner, name):
    """Nothing restores the charge the stack takes or leaks away, nor clamps a node the clock
    edge lifts above VDD: the stopped-clock gate names a node more than HOLD_DROP from VDD
    after a pair the good cell is held after."""
    r, nk = keeper(corner)[name], keeper(corner)[f"{name} nokeeper"]
    assert nk.threshold.failures() == []
    good = K.worst_pairs(r.sharing)
    assert all(p in [(c.prev, c.code) for c in nk.hold.cases] for p in good)
    assert any("from VDD" in f for f in nk.hold.failures()), [(c.output, c.pair, c.node_end)
                                                               for c in nk.hold.cases]


# ------------------------------------------------------------------ the module's own noise search

# Two DC searches over the same grid from the same held state, in decks of different instances:
# the keeper loses regeneratively, so each finds the flip at the sweep point where its solution
# leaves the kept branch, and the two may leave it a few points apart.  Measured on the extracted
# cells: the twelve at tt within 15 mV, SEARCH_CELLS at ss within 20 mV (four 5 mV steps, ao21_d2
# c_l), most configurations on the same point.  The tolerance is twice that, 40 mV: a fifth of
# the margins' distance (0.22 V and more) from the 0.60 V gate.
SEARCH_TOL = 8 * D.DC_STEP


def noise_differences(a: list, b: list, tol: float = SEARCH_TOL) -> list[str]:
    """Where two noise searches ((configuration, margin V, flipped) per (code, low rail)) differ:
    the configurations or their order, a flip on one side only, margins more than ``tol`` apart."""
    if [c for c, _, _ in a] != [c for c, _, _ in b]:
        return ["the searches hold different configurations"]
    out = []
    for (cfg, x, f), (_, y, g) in zip(a, b):
        where = f"{cfg.rail} at ({D._fmt_code(cfg.code)})"
        if f != g:
            out.append(f"{where}: flipped in one search only")
        if not abs(x - y) <= tol:
            out.append(f"{where}: margins {x:.4f} V and {y:.4f} V")
    return out


@pytest.fixture(scope="session")
def own_search(domino_library, shared_root):
    """(cell, corner) -> (Threshold, noise) of :func:`amrail.char.keeper.noise_search` on the
    extracted cells of SEARCH_CELLS: one DC deck a corner, once per test run."""
    runs, _ = domino_library

    def go(out: Path) -> dict:
        ts = [K.Target(runs[n].sub, runs[n].cell, n) for n in SEARCH_CELLS]
        return {(n, c): r for c in CORNERS
                for n, r in zip(SEARCH_CELLS, K.noise_search(ts, c, out, jobs=jobs()))}
    return run_once(shared_root, "keeper_noise_search", go)


@needs_tools
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", SEARCH_CELLS)
def test_own_noise_search_is_the_first_bench_s(domino_library, own_search, name, corner):
    """The library takes each cell's noise search from the first domino bench (keeper.run
    noise=); the module's own search, in its V_M decks, finds the same configurations, flips
    and margins (within SEARCH_TOL), and the same V_M as the library's keeper run."""
    runs, _ = domino_library
    th, noise = own_search[(name, corner)]
    assert len(noise) == len(D.noise_configs(logic_of(name)))
    assert noise_differences(runs[name].bench[corner].noise, noise) == []
    vm = runs[name].keeper[corner].threshold.vm
    assert set(th.vm) == set(vm) and all(abs(th.vm[o] - vm[o]) < MV for o in vm), (th.vm, vm)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_noise_search_margin_at_the_tolerance(where, side):
    """One margin of one configuration SEARCH_TOL x (1 +- 5 %) from the other search's: flagged
    alone just past the tolerance, not at all just inside it; a flip on one side only and a
    configuration out of order are flagged."""
    cfgs = D.noise_configs(LOGIC["ao21"])
    a = [(c, 0.8 + 0.01 * i, True) for i, c in enumerate(cfgs)]
    dev = SEARCH_TOL * (1.05 if where == "past" else 0.95) * (1 if side == "above" else -1)
    k = len(a) // 2
    b = list(a)
    b[k] = (a[k][0], a[k][1] + dev, True)
    got = noise_differences(a, b)
    if where == "inside":
        assert got == []
    else:
        assert len(got) == 1 and got[0].startswith(f"{cfgs[k].rail} at ({D._fmt_code(cfgs[k].code)}): margins")
    b[k] = (a[k][0], a[k][1], False)
    assert len(noise_differences(a, b)) == 1 and "one search only" in noise_differences(a, b)[0]
    assert noise_differences(a, a[1:] + a[:1]) == ["the searches hold different configurations"]


# ------------------------------------------------------------------ planted limits


def _vm(cell: Cell, v: float) -> dict[str, float]:
    return {o: 0.5 * v for o in cell.outputs}


def _sharing_at_limit(cell: Cell, corner: str) -> K.Sharing:
    """Every output's lowest node exactly SHARING_MARGIN x VDD + 1 mV above V_M and its output
    1 mV under OUT_LOW x VDD, in every (previous, code) pair: one step inside both limits."""
    v = vdd(corner)
    vm = _vm(cell, v)
    s = K.Sharing(cell.name, corner, v, tuple(cell.outputs), vm)
    cs = D.codes(cell)
    for prev, code in itertools.product(cs, cs):
        for o in K.low_outputs(cell, code):
            s.cases.append(K.ShareCase(prev, code, o, vm[o] + K.SHARING_MARGIN * v + MV, K.OUT_LOW * v - MV))
    s.fired = [(D._fmt_code(c), o, HIGH * v + MV) for c in cs for o in K.high_outputs(cell, c)]
    return s


SIDES = ("inside", "past")


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("side", SIDES)
def test_gate_functions_one_step_each_side(corner, side):
    v = vdd(corner)
    d = MV if side == "inside" else -MV
    past = side == "past"
    assert K.sharing_margin_ok(K.SHARING_MARGIN * v + d, v) is not past
    assert K.output_low_ok(K.OUT_LOW * v - d, v) is not past
    assert K.hold_ok(v - K.HOLD_DROP + d, v) is not past           # below VDD
    assert K.hold_ok(v + K.HOLD_DROP - d, v) is not past           # above VDD
    assert K.threshold_ok(K.VM_LO * v + d, v) is not past
    assert K.threshold_ok(K.VM_HI * v - d, v) is not past
    assert K.flipped(K.FLIP * v - d, v) is past
    nan = float("nan")
    assert not (K.sharing_margin_ok(nan, v) or K.output_low_ok(nan, v) or K.hold_ok(nan, v)
                or K.threshold_ok(nan, v)) and K.flipped(nan, v)


def _one_case(name: str) -> list:
    cell = logic_of(name)
    return [(name, o) for o in cell.outputs]


PLANT_OUTPUTS = [x for n in CELL_NAMES for x in _one_case(n)]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name, output", PLANT_OUTPUTS)
def test_charge_sharing_one_output_past_each_limit(corner, name, output):
    cell = logic_of(name)
    v = vdd(corner)
    s = _sharing_at_limit(cell, corner)
    assert s.failures() == []
    # margin: one case of one output 2 mV lower (1 mV past the limit)
    case = next(c for c in s.cases if c.output == output)
    m = dataclasses.replace(s, cases=[dataclasses.replace(c, node_min=c.node_min - 2 * MV) if c is case else c
                                      for c in s.cases])
    f = m.failures()
    assert len(f) == 1 and f" {output}: charge-sharing margin" in f[0] and case.pair in f[0], f
    # output level: the same case's output 2 mV higher
    y = dataclasses.replace(s, cases=[dataclasses.replace(c, out_max=c.out_max + 2 * MV) if c is case else c
                                      for c in s.cases])
    f = y.failures()
    assert len(f) == 1 and f" {output}: output" in f[0] and case.pair in f[0], f
    # the output that must fire: one evaluate 1 mV under 0.9 VDD
    k = next(i for i, (_, o, _) in enumerate(s.fired) if o == output)
    fired = list(s.fired)
    fired[k] = (fired[k][0], output, HIGH * v - MV)
    f = dataclasses.replace(s, fired=fired).failures()
    assert len(f) == 1 and f" {output}: did not fire" in f[0], f
    # a missing V_M is no margin
    f = dataclasses.replace(s, vm={**s.vm, output: float("nan")}).failures()
    assert len(f) == 1 and f" {output}: charge-sharing margin" in f[0], f


def _hold_at_limit(cell: Cell, corner: str, above: bool) -> K.Hold:
    v = vdd(corner)
    h = K.Hold(cell.name, corner, v, K.HOLD, tuple(cell.outputs))
    cs = D.codes(cell)
    for o in cell.outputs:
        code = next(c for c in cs if o in K.low_outputs(cell, c))
        end = v + (K.HOLD_DROP - MV) * (1 if above else -1)
        h.cases.append(K.HoldCase(cs[0], code, o, end, end, K.OUT_LOW * v - MV))
    return h


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("side", ("below", "above"))
@pytest.mark.parametrize("name, output", PLANT_OUTPUTS)
def test_stopped_clock_one_output_past_each_limit(corner, side, name, output):
    cell = logic_of(name)
    h = _hold_at_limit(cell, corner, side == "above")
    assert h.failures() == []
    step = 2 * MV * (1 if side == "above" else -1)
    f = dataclasses.replace(h, cases=[dataclasses.replace(c, node_end=c.node_end + step) if c.output == output
                                      else c for c in h.cases]).failures()
    assert len(f) == 1 and f" {output}: node" in f[0] and "from VDD" in f[0], f
    f = dataclasses.replace(h, cases=[dataclasses.replace(c, out_max=c.out_max + 2 * MV) if c.output == output
                                      else c for c in h.cases]).failures()
    assert len(f) == 1 and f" {output}: output" in f[0], f
    f = dataclasses.replace(h, cases=[c for c in h.cases if c.output != output]).failures()
    assert f == [f"{cell.name} {corner} {output}: not watched in a hold"], f


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("side", ("low", "high"))
@pytest.mark.parametrize("name, output", PLANT_OUTPUTS)
def test_switching_threshold_one_output_past_each_limit(corner, side, name, output):
    cell = logic_of(name)
    v = vdd(corner)
    edge = K.VM_LO * v + MV if side == "low" else K.VM_HI * v - MV
    t = K.Threshold(cell.name, corner, v, tuple(cell.outputs), {o: edge for o in cell.outputs})
    assert t.failures() == []
    past = edge + (-2 * MV if side == "low" else 2 * MV)
    f = dataclasses.replace(t, vm={**t.vm, output: past}).failures()
    assert len(f) == 1 and f" {output}: V_M" in f[0], f
    f = dataclasses.replace(t, vm={o: x for o, x in t.vm.items() if o != output}).failures()
    assert len(f) == 1 and f" {output}: V_M nan" in f[0], f


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", CELL_NAMES)
def test_noise_pulse_sanity_is_judged(corner, name):
    cell = logic_of(name)
    v = vdd(corner)
    cfg = D.noise_configs(cell)[0]
    dc = 0.8 * v
    pts = TEST_PULSES.points(v, dc)
    # a pulse flips at and above the DC margin, and only there
    ok = K.Pulse(cell.name, corner, v, cfg, dc, True, TEST_PULSES,
                 {(w, h): (v if h >= dc else 0.0) for w, h in pts})
    assert ok.failures() == []
    assert ok.safe_height(1e-9) == max(h for w, h in pts if w == 1e-9 and h < dc)
    low = min(h for w, h in pts if h > 0)
    for w in TEST_PULSES.widths:
        for h in (0.0, low):
            bad = dataclasses.replace(ok, grid={**ok.grid, (w, h): K.FLIP * v + MV})
            f = bad.failures()
            assert len(f) == 1 and f"{h:.3f} V pulse of {w * 1e12:g} ps" in f[0], f
            good = dataclasses.replace(ok, grid={**ok.grid, (w, h): K.FLIP * v - MV})
            assert good.failures() == []
    wide = max(TEST_PULSES.widths)
    f = dataclasses.replace(ok, grid={**ok.grid, (wide, v): K.FLIP * v - MV}).failures()
    assert len(f) == 1 and "does not flip although DC flips" in f[0], f
    # with no DC flip up to VDD a full pulse that does not flip is no finding
    assert dataclasses.replace(ok, dc_flipped=False, grid={**ok.grid, (wide, v): 0.0}).failures() == []
