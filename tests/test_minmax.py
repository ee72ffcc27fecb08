"""Every worst, least or greatest value the suite judges, a report prints or a Liberty file holds,
taken on unequal made-up inputs in both orders: the list as given and reversed (where the pick is
a position, the extreme placed first and last).  Each test asserts the right extreme, so it fails
when a min and a max change places.  Pure Python on the picking functions: no simulator, no
layout tool runs here (one CP-SAT placement of four fingers does, in well under a second).
docs/gates.md, "Worst, least and greatest values", lists these tests beside each gate.

The picks already held in both orders elsewhere (``test_adder_bench.py``: the worst delay and
precharge step, the sharing pair, the toggle vector, the shortest period; ``test_hs_adder.py``:
the worst OpenSTA path; ``test_drive.py``: the largest drive a cell's outputs ask for;
``test_sharing.py``: the larger stack node ranked first in either file order) are not repeated.
"""
from __future__ import annotations

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from amrail import engine as E
from amrail import spec as SP
from amrail import spec_check as SC
from amrail.block import __main__ as BM
from amrail.block import adder as A
from amrail.block import adder_bench as B
from amrail.block import adder_loads as LD
from amrail.block import adder_recheck as RC
from amrail.block import adder_vectors as V
from amrail.block import region as RG
from amrail.char import beside_hs as BH
from amrail.char import check as CK
from amrail.char import clkdrive as CD
from amrail.char import domino as D
from amrail.char import domino_check as DC
from amrail.char import domino_library as DL
from amrail.char import domino_sizing as S
from amrail.char import keeper as K
from amrail.char import libparse as L
from amrail.char import nldm
from amrail.char import prelayout as PL
from amrail.char import sharing as SH
from amrail.logic.functions import CELLS as LOGIC
from amrail.place import model as PM
from amrail.route import guided as G
from amrail.route import maze as MZ
from amrail.sim.ngspice import vdd
from amrail.verify import abutment as AB
from amrail.verify import chain as CH
from amrail.writer import liberty as WL

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["as-given", "reversed"])
PS, MV = 1e-12, 1e-3


def ordered(items, order):
    """``items`` as a list, or reversed."""
    return list(items)[::order]


def as_dict(pairs, order):
    return dict(ordered(pairs, order))


# ------------------------------------------------------------------ char.domino

@ORDERS
def test_domino_worst_eval_and_precharge_are_the_largest_over_codes(order):
    r = D.DominoResult("x", TT, 1.8,
                       t_eval=as_dict([("a->y", 120 * PS), ("b->y", 150 * PS), ("c->y", 90 * PS)], order),
                       t_precharge=as_dict([("a->y", 70 * PS), ("b->y", 40 * PS), ("c->y", 60 * PS)], order))
    assert r.worst_eval == 150 * PS and r.worst_precharge == 70 * PS


@ORDERS
def test_domino_noise_margin_is_the_least_and_names_its_configuration(order):
    cfgs = [D.NoiseConfig({"a_h": 0}, r, ("y_h",)) for r in ("a_h", "b_h", "c_h")]
    r = D.DominoResult("x", TT, 1.8, noise=ordered(zip(cfgs, (0.92, 0.71, 0.85), (True,) * 3), order))
    assert r.noise_margin == 0.71 and r.worst_noise is cfgs[1]


@ORDERS
def test_a_configurations_noise_level_is_its_lowest_victim(order):
    cfg = D.NoiseConfig({"a_h": 0}, "a_h", ("g", "k"))
    assert D.config_noise(cfg, ordered([0.93, 0.78, 1.1], order), 1.8) == (cfg, 0.78, True)
    assert D.config_noise(cfg, [], 1.8) == (cfg, 1.8, False)


# ------------------------------------------------------------------ char.domino_check

@ORDERS
def test_second_bench_worst_is_the_largest_per_output(order):
    per = as_dict([("a->y_h", 100 * PS), ("b->y_h", 130 * PS), ("c->y_l", 95 * PS), ("d->y_l", 80 * PS)], order)
    assert DC.worst(per) == {"y_h": 130 * PS, "y_l": 95 * PS}
    # the consistency term of the gate: the maximum passes, the minimum reported as worst is named
    t = DC.Timing("x", TT, per, dict(per), DC.worst(per), DC.worst(per))
    assert not [m for m in DC.compare(t, t) if "not the maximum" in m]
    low = DC.Timing("x", TT, per, dict(per), {"y_h": 100 * PS, "y_l": 80 * PS}, DC.worst(per))
    assert len([m for m in DC.compare(low, t) if "not the maximum" in m]) == 2


@pytest.mark.parametrize("rise, fall, edge", [(3e-15, 2e-15, "rise"), (2e-15, 3e-15, "fall")])
def test_clk_capacitance_is_the_larger_edge(rise, fall, edge):
    c = DC.ClkCap(rise, fall)
    assert c.value == 3e-15 and c.edge == edge


@ORDERS
def test_clk_small_signal_low_and_high_are_the_extreme_levels(order):
    c = DC.ClkCap(1e-15, 1e-15, as_dict([(0.9, 2e-15), (0.0, 1e-15), (1.8, 3e-15)], order))
    assert c.ac_low == 1e-15 and c.ac_high == 3e-15


# ------------------------------------------------------------------ char.keeper

def _code(k: int) -> dict[str, int]:
    """A distinct made-up code per k (its pair string names it)."""
    return {f"r{b}": (k >> b) & 1 for b in range(4)}


def _share(output, prev, node_min, out_max=0.01):
    return K.ShareCase(_code(prev + 1), _code(0), output, node_min, out_max)


@ORDERS
def test_charge_sharing_worst_droop_and_margin(order):
    cases = [_share("y_h", 0, 1.60), _share("y_h", 1, 1.42), _share("y_h", 2, 1.55),
             _share("y_l", 3, 1.50), _share("y_l", 4, 1.47)]
    s = K.Sharing("x", TT, 1.8, ("y_h", "y_l"), {"y_h": 0.90, "y_l": 1.0}, ordered(cases, order))
    assert s.worst("y_h") is cases[1] and s.worst("y_l") is cases[4] and s.worst() is cases[1]
    assert s.droop == pytest.approx(1.8 - 1.42)
    assert s.margin("y_h") == pytest.approx(0.52) and s.margin("y_l") == pytest.approx(0.47)
    assert s.worst_margin == pytest.approx(0.47)
    assert K.worst_pairs(s) == [(cases[1].prev, cases[1].code), (cases[4].prev, cases[4].code)]


@ORDERS
def test_charge_sharing_missing_vm_is_the_worst_margin(order):
    cases = [_share("y_h", 0, 1.6), _share("y_l", 1, 1.6)]
    s = K.Sharing("x", TT, 1.8, ordered(("y_h", "y_l"), order), {"y_h": 0.9}, cases)
    assert math.isnan(s.worst_margin)


@ORDERS
def test_charge_sharing_output_is_the_highest_and_the_finding_names_it(order):
    v = 1.8
    lim = K.OUT_LOW * v
    cases = [_share("y_h", 0, 1.7, 0.02), _share("y_h", 1, 1.7, lim + 30 * MV),
             _share("y_h", 2, 1.7, lim + 10 * MV), _share("y_h", 3, 1.7, 0.05)]
    s = K.Sharing("x", TT, v, ("y_h",), {"y_h": 0.9}, ordered(cases, order))
    assert s.out_max == lim + 30 * MV
    f = [m for m in s.failures() if ": output" in m]
    assert len(f) == 1 and f"output {lim + 30 * MV:.4f} V" in f[0] and cases[1].pair in f[0], f


@ORDERS
def test_stopped_clock_lowest_node_and_highest_output(order):
    cases = [K.HoldCase(_code(k + 1), _code(0), "y_h", end, low, out)
             for k, (end, low, out) in enumerate([(1.796, 1.70, 0.02), (1.785, 1.74, 0.06), (1.799, 1.65, 0.03)])]
    h = K.Hold("x", TT, 1.8, K.HOLD, ("y_h",), ordered(cases, order))
    assert h.node_end == 1.785 and h.node_min == 1.65 and h.out_max == 0.06


def _pulse(widths, full_widths, grid, dc_flipped=True, v=1.8):
    cfg = D.NoiseConfig({"a_h": 0}, "a_h", ("y_h",))
    return K.Pulse("x", TT, v, cfg, 0.8, dc_flipped, K.PulseGrid(0.2, tuple(widths), tuple(full_widths)), grid)


@ORDERS
def test_safe_pulse_height_is_the_largest_below_the_lowest_that_flips(order):
    v, w = 1.8, 1e-10
    # flips at 0.6 and at 1.4, not at 1.0: the safe height is 0.4 (not 0.2, not 1.0)
    out = {0.0: 0.0, 0.2: 0.0, 0.4: 0.1, 0.6: v, 1.0: 0.2, 1.4: v}
    p = _pulse((w,), (), as_dict([((w, h), x) for h, x in out.items()], order))
    assert p.safe_height(w) == 0.4


@ORDERS
def test_safe_pulse_width_is_the_largest_below_the_narrowest_that_flips(order):
    v = 1.8
    out = {10 * PS: 0.0, 30 * PS: 0.2, 50 * PS: v, 70 * PS: 0.1, 90 * PS: v}
    p = _pulse((), tuple(out), as_dict([((w, v), x) for w, x in out.items()], order))
    assert p.safe_width() == 30 * PS


@ORDERS
def test_widest_pulse_is_the_one_held_against_dc(order):
    v = 1.8
    narrow, wide = 100 * PS, 1e-9
    grid = {(narrow, 0.0): 0.0, (narrow, 0.2): 0.0, (wide, 0.0): 0.0, (wide, 0.2): 0.0}
    flips_wide = _pulse(ordered((narrow, wide), order), (), grid | {(narrow, v): 0.0, (wide, v): v})
    assert not [m for m in flips_wide.failures() if "does not flip" in m]
    flips_narrow = _pulse(ordered((narrow, wide), order), (), grid | {(narrow, v): v, (wide, v): 0.0})
    f = [m for m in flips_narrow.failures() if "does not flip" in m]
    assert len(f) == 1 and f"{wide * 1e12:g} ps" in f[0], f


@ORDERS
def test_noise_search_configuration_is_its_lowest_victim(order):
    cell = LOGIC["gpk"]
    p = SimpleNamespace(cell=cell, tag="t", rails=tuple(r for r in cell.inputs if r != "clk"))
    cs = D.codes(cell)
    cfgs = D.noise_configs(cell)

    def key(c):
        return c.rail, tuple(sorted(c.code.items()))
    two = [key(c) for c in cfgs if len(c.victims) == 2]
    assert two, "gpk has a configuration with two victims"
    val = {}
    for c in cfgs:
        i = next(k for k, x in enumerate(cs) if x == c.code)
        j = K._slots(p, c.code).index(c.rail)
        for o, x in zip(c.victims, ordered([0.81, 0.95], order)):
            val[f"tz{i}_{j}_{o}"] = 0.0
            val[f"tnm{i}_{j}_{o}"] = x
    got = {key(c): (m, flip) for c, m, flip in K._noise(p, val, 1.8)}
    assert all(got[k] == (0.81, True) for k in two), got


@ORDERS
def test_pulse_grid_point_is_its_highest_victim(order):
    cfg = D.NoiseConfig({"a_h": 0}, "a_h", ("g", "k"))
    p = SimpleNamespace(target=SimpleNamespace(name="x"), tag="t")
    pts = [(1e-10, 0.4), (1e-10, 0.8)]
    val = {"tp0_g": 0.3, "tp0_k": 1.2, "tp1_g": 0.05, "tp1_k": 0.02}
    if order == -1:
        val = {"tp0_g": 1.2, "tp0_k": 0.3, "tp1_g": 0.02, "tp1_k": 0.05}
    pl = K._pulse(p, val, TT, (cfg, 0.8, True), pts, K.PULSES, 0.0)
    assert pl.grid == {(1e-10, 0.4): 1.2, (1e-10, 0.8): 0.05}


@ORDERS
def test_pulses_run_at_the_configuration_of_least_margin(order):
    cfgs = [D.NoiseConfig({"a_h": 0}, r, ("y_h",)) for r in ("a_h", "b_h", "c_h")]
    noise = ordered(zip(cfgs, (0.90, 0.74, 0.88), (True,) * 3), order)
    assert K.worst_config(noise)[0] is cfgs[1]


# ------------------------------------------------------------------ char.domino_sizing

def _part(t_eval, t_pre, nm, c_in):
    p = S.Point("x_g", S.FIRST_GUESS)
    p.figs = {TT: {"functional": 1.0, "t_eval": t_eval, "t_pre": t_pre, "energy": 1e-15, "nm": nm,
                   "c_in": c_in, "c_clk": 1e-15}}
    return p


@ORDERS
def test_family_figures_take_the_worst_part_in_either_order(order):
    parts = [_part(100 * PS, 80 * PS, 0.85, {"a_h": 1e-15}), _part(130 * PS, 60 * PS, 0.90, {"a_h": 2e-15}),
             _part(90 * PS, 95 * PS, 0.78, {"b_h": 4e-15})]
    f = S.family_figs(ordered(parts, order), TT)
    assert f["t_eval"] == 130 * PS and f["t_pre"] == 95 * PS and f["nm"] == 0.78
    assert f["c_in"] == pytest.approx(4e-15, rel=1e-9, abs=0)      # b_h 4 fF against a_h 3 fF


@ORDERS
def test_sizing_hold_figures_highest_output_lowest_node(order):
    keys = ordered(["0_y_h", "1_y_l", "2_y_h"], order)
    val = {"hx0_y_h": 0.02, "hx1_y_l": 0.09, "hx2_y_h": 0.04,
           "hd0_y_h": 1.71, "hd1_y_l": 1.76, "hd2_y_h": 1.63, "ht1_y_l": 5e-7}
    assert S.hold_figures(val, keys) == {"v_out": 0.09, "v_dyn": 1.63, "flips": 1}


def _keeper_row(length, tt, ss):
    figs = {c: {"functional": 1.0, "t_eval": t * PS, "t_pre": 50 * PS, "energy": 1e-15, "nm": 0.9,
                "c_in": 1e-15, "c_clk": 1e-15} for c, t in ((TT, tt), (SS, ss))}
    return S.Row((S.KEEPER_W, length), S.Sizes(keep_l=length), figs)


# L 1.0 slowest at ss (130 ps), L 0.5 at ss (126), L 0.35 at ss (126.5): 0.5 is the fastest by its
# slowest corner, 0.35 ties with it (within 2 %), 1.0 does not.  A min over corners would take 1.0
# (100 ps at tt); a max of the slowest as "best" would let 1.0 tie; the shortest L would be 0.35.
KEEPER_ROWS = [(1.0, 100, 130), (0.5, 125, 126), (0.35, 120, 126.5)]


@ORDERS
@pytest.mark.parametrize("corners", [(TT, SS), (SS, TT)], ids=["tt-ss", "ss-tt"])
def test_keeper_pick_is_the_longest_of_the_fastest_by_the_slowest_corner(order, corners):
    rows = [_keeper_row(*x) for x in ordered(KEEPER_ROWS, order)]
    assert 126 * (1 + S.KEEPER_TIE) < 130 and 126.5 < 126 * (1 + S.KEEPER_TIE)
    i = S.choose_keeper(rows, corners)
    assert rows[i].value[1] == 0.5


@ORDERS
def test_keeper_report_column_is_slowest_corner_over_the_fastest_row(order):
    rows = [_keeper_row(*x) for x in ordered(KEEPER_ROWS, order)]
    sw = S.Sweep((TT, SS), rows={"f": {"keeper": rows}}, picked={"f": {"keeper": 0}})
    col = {r.value[1]: line.split("|")[-3].strip() for r, line in zip(rows, S._stage_table(sw, "f", "keeper")[2:])}
    assert col == {1.0: f"{130 / 126:.3f}", 0.5: "1.000", 0.35: f"{126.5 / 126:.3f}"}


def _sweep_run(fails: bool, t_eval: float):
    return SimpleNamespace(failures=lambda: ["x"] if fails else [], bench={TT: SimpleNamespace(worst_eval=t_eval * PS)})


# 0.42 fails a gate; 0.64 gains little by the step to 1.0 (e 0.07 < E_KNEE), 0.42 -> 0.64 would gain much
SWEEP = [(0.42, True, 200), (0.64, False, 120), (1.0, False, 115)]


@ORDERS
@pytest.mark.parametrize("rule", ["narrowest", "knee"])
def test_prelayout_sweep_pick_is_the_narrowest_passing_width(order, rule):
    runs = {v: _sweep_run(f, t) for v, f, t in ordered(SWEEP, order)}
    assert PL.pick(SimpleNamespace(rule=rule), runs, (TT,)) == 0.64


# ------------------------------------------------------------------ block.adder_loads (the drive rule)

@ORDERS
def test_drive_rule_takes_the_smallest_drive_that_meets_the_effort(order):
    drives = ordered((1, 2, 4), order)
    # 5 fF on an inverter of 1 fF (+0.6 fF per drive step): h = 5, 3.1, 1.8 at x1, x2, x4
    meets = LD.Load("u", "or2_d1", "y_h", "n", ["x.a"], 5e-15, 0.0, c_inv=1.0e-15, c_inv_p=0.6e-15)
    assert LD.drive_for(meets, drives) == 2
    none = LD.Load("u", "or2_d1", "y_h", "n", ["x.a"], 20e-15, 0.0, c_inv=1.0e-15, c_inv_p=0.6e-15)
    assert LD.drive_for(none, drives) == 4


# ------------------------------------------------------------------ char.beside_hs, char.clkdrive

@ORDERS
def test_hs_worst_delay_and_arc_are_the_largest(order):
    h = BH.HsFigures("ha_1", TT, 1.8, delays=as_dict([("A->X rise", 110 * PS), ("B->X fall", 170 * PS),
                                                      ("A->COUT rise", 90 * PS)], order))
    assert h.worst_delay == 170 * PS and h.worst_arc == "B->X fall"


@ORDERS
def test_clock_drive_sweep_slew_is_the_larger_edge(order):
    assert CD.worst_transition(as_dict([("rise", 0.104), ("fall", 0.081)], order)) == 0.104


@pytest.mark.parametrize("past", ["rise", "fall"])
def test_clock_drive_gate_judges_the_larger_edge(past):
    hi = CD.TARGET_SLEW + CD.SLEW_TOL + 0.001        # 1 ps past the limit
    ok = CD.TARGET_SLEW - CD.SLEW_TOL + 0.001        # 1 ps inside the lower limit
    r, f = (hi, ok) if past == "rise" else (ok, hi)
    assert CD.CELLS == ("clkbuf_2", "clkbuf_4")
    drives = [CD.Drive("clkbuf_2", TT, 0.02, r, f, 0.1, 0.1, 0.002),
              CD.Drive("clkbuf_4", TT, 0.04, CD.TARGET_SLEW, CD.TARGET_SLEW, 0.1, 0.1, 0.002)]
    bad = [m for m in CD.drive_failures(drives) if "re-simulated" in m]
    assert len(bad) == 1 and bad[0].startswith("clkbuf_2") and f"{hi * 1e3:.2f} ps" in bad[0], bad


# ------------------------------------------------------------------ char.check (Liberty re-simulation)

@pytest.mark.parametrize("a, b", [(0.5, 0.4), (0.4, 0.5)])
def test_rise_fall_separation_is_over_the_larger(a, b):
    assert CK.separation(a, b) == pytest.approx(0.2)


def _tabs(rise, fall, rtr, ftr) -> dict:
    return {t: L.Table([0.1, 0.2], [0.01, 0.02], v) for t, v in zip(CK.TABLES, (rise, fall, rtr, ftr))}


@pytest.mark.parametrize("where", range(4), ids=list(CK.TABLES))
def test_a_point_with_any_value_below_the_floor_is_not_used(where):
    vals = [[[0.3, 0.3], [0.3, 0.3]] for _ in range(4)]
    vals[1] = [[0.2, 0.2], [0.2, 0.2]]
    vals[where] = [[CK.MIN_VALUE / 2, 0.3], [0.3, 0.3]] if where != 1 else [[CK.MIN_VALUE / 2, 0.2], [0.2, 0.2]]
    t = _tabs(*vals)
    assert CK.rise_fall_separation(t, 0, 0) is None and CK.rise_fall_separation(t, 1, 1) is not None


def _flip(grid, order):
    """A 2 x 2 grid as given, or with both indices reversed."""
    return grid if order == 1 else [row[::-1] for row in grid[::-1]]


@ORDERS
def test_check_point_is_the_largest_separation_at_either_corner_of_the_grid(order):
    flat = [[0.3, 0.3], [0.3, 0.3]]
    fall = _flip([[0.3, 0.3], [0.3, 0.2]], order)       # 33 % apart at one point only
    ftr = _flip([[0.3, 0.3], [0.3, 0.2]], order)
    assert CK.check_index(_tabs(flat, fall, flat, ftr)) == ((1, 1) if order == 1 else (0, 0))


@ORDERS
def test_check_point_maximises_the_smaller_of_the_two_separations(order):
    # (0, 1): delay 60 %, transition 16 %; (1, 0): 20 % and 20 %: (1, 0) by the smaller one
    rise = [[0.3, 0.5], [0.5, 0.3]]
    fall = [[0.3, 0.2], [0.4, 0.3]]
    ftr = [[0.3, 0.42], [0.4, 0.3]]
    if order == -1:
        rise, fall, ftr = ([list(r) for r in zip(*g)] for g in (rise, fall, ftr))     # transposed
    want = (1, 0) if order == 1 else (0, 1)
    assert CK.check_index(_tabs(rise, fall, rise, ftr)) == want


# ------------------------------------------------------------------ writer.liberty, spec_check

def _lib(big_on: str) -> nldm.LibChar:
    """A nand2 with arcs A -> Y and B -> Y; the arc ``big_on`` carries the larger last load
    (0.09 pF against 0.05) and the larger last slew (0.8 ns against 0.5)."""
    def arc(pin, big):
        slews, loads = [0.1, 0.8 if big else 0.5], [0.01, 0.09 if big else 0.05]
        return nldm.Arc(pin, "Y", "negative_unate", "", slews, loads,
                        {t: [[0.1, 0.2], [0.3, 0.4]] for t in WL.TABLES + WL.POWER})
    c = nldm.CellChar("nand2", "logic", "CORE", 1.0, 3, 4, ["A", "B"], ["Y"], {"Y": "!(A&B)"},
                      {p: {"rise": 0.002, "fall": 0.002} for p in "AB"}, [("", 1.0)],
                      [arc("A", big_on == "A"), arc("B", big_on == "B")])
    return nldm.LibChar(TT, "tt", 25.0, 1.8, [c])


@pytest.mark.parametrize("big_on", ["A", "B"])
def test_liberty_max_capacitance_and_max_transition_are_the_largest_over_arcs(big_on):
    lib = _lib(big_on)
    for arcs in (lib.cells[0].arcs, lib.cells[0].arcs[::-1]):
        lib.cells[0].arcs = list(arcs)
        cell = L.parse(WL.liberty_text(lib)).sub("cell")[0]
        assert float(cell.one("pin", "Y").attrs["max_capacitance"]) == 0.09
        assert float(cell.one("pin", "A").attrs["max_transition"]) == 0.8


@pytest.mark.parametrize("big_on", ["A", "B"])
@pytest.mark.parametrize("mc, flagged", [(0.07, True), (0.04, False)])
def test_liberty_limit_is_below_the_least_of_the_tables_largest_loads(big_on, mc, flagged):
    text = WL.liberty_text(_lib(big_on))
    text, n = re.subn(r"max_capacitance : [^;]+;", f"max_capacitance : {mc};", text)
    assert n == 1
    bad = [m for m in SC.check_liberty_limits(text, SP.load()) if "max_capacitance" in m]
    assert bool(bad) == flagged, bad
    if flagged:
        assert "largest load index 0.05 pF" in bad[0], bad


# ------------------------------------------------------------------ char.domino_library (report)

def _result(t_eval: dict, energy=1e-15) -> D.DominoResult:
    return D.DominoResult("x", TT, 1.8, t_eval=t_eval, t_precharge=dict(t_eval),
                          energy={k: energy for k in t_eval}, keeper=[(0.42, 0.5)])


def _keeper(full_widths) -> K.Keeper:
    v = 1.8
    th = K.Threshold("x", TT, v, ("y_h",), {"y_h": 0.9})
    sh = K.Sharing("x", TT, v, ("y_h",), {"y_h": 0.9}, [_share("y_h", 0, 1.5)])
    ho = K.Hold("x", TT, v, K.HOLD, ("y_h",), [K.HoldCase(_code(1), _code(0), "y_h", 1.799, 1.79, 0.01)])
    grid = {(w, v): v for w in full_widths}           # every full-VDD pulse flips: no safe width
    return K.Keeper("x", TT, th, sh, ho, _pulse((), full_widths, grid))


@ORDERS
def test_domino_report_row_agreement_is_the_largest_and_pulse_bound_the_narrowest(order):
    b = _result(as_dict([("a->y_h", 100 * PS), ("b->y_h", 200 * PS)], order))
    sec = as_dict([("a->y_h", 101 * PS), ("b->y_h", 197 * PS)], order)       # +1.0 %, -1.5 %
    s = DC.CheckResult("x", TT, 1.8, DC.Timing("x", TT, sec, dict(sec), DC.worst(sec), DC.worst(sec)))
    r = DL.CellRun("and2_d1", SimpleNamespace(devices=[]), bench={TT: b}, second={TT: s},
                   keeper={TT: _keeper(ordered((30 * PS, 10 * PS, 20 * PS), order))})
    cols = [x.strip() for x in DL._cell_row(r, TT).split("|")]
    assert cols[7].startswith("1.50 %"), cols
    assert cols[13].endswith("; < 10"), cols


@ORDERS
def test_domino_report_beside_hs_takes_the_slowest_part(order):
    parts = [("gpk_d1_g", 110), ("gpk_d1_p", 140), ("gpk_d1_k", 120)]
    runs = {n: DL.CellRun(n, None, width=3.0, bench={TT: _result({"a->y": t * PS})})
            for n, t in ordered(parts, order)}
    row = DL._beside_rows(runs, {}, TT)
    assert len(row) == 1 and row[0].split("|")[3].strip() == "140.0", row


# ------------------------------------------------------------------ char.sharing (method against every pair)

@ORDERS
def test_sharing_agreement_rows_take_the_lowest_node(order, monkeypatch):
    cell = LOGIC["and2"]
    monkeypatch.setattr(SH, "rank_of", lambda m, o, prev, code: (1, 0))
    cs = D.codes(cell)
    o = "y_h"
    low = [c for c in cs if o in K.low_outputs(cell, c)]
    pairs = [(cs[k], c) for k in range(3) for c in low][:3]
    every = K.Sharing("x", SS, 1.6, cell.outputs, {}, ordered(
        [K.ShareCase(p, c, o, x, 0.0) for (p, c), x in zip(pairs, (1.45, 1.31, 1.40))]
        + [K.ShareCase(cs[1], low[0], o, 1.20, 0.0)], order))              # not a candidate
    chosen = K.Sharing("x", SS, 1.6, cell.outputs, {}, ordered(
        [K.ShareCase(p, c, o, x, 0.0) for (p, c), x in zip(pairs, (1.46, 1.30, 1.42))], order))
    a = SimpleNamespace(candidates={o: [SimpleNamespace(prev=p, code=c) for p, c in ordered(pairs, order)]})
    row = next(r for r in SH.compare("x", SS, cell, every, chosen, a, None) if r.output == o)
    assert row.every_min == 1.20 and row.method_min == 1.30 and row.every_cand_min == 1.31
    assert row.method_pair == K.ShareCase(*pairs[1], o, 0, 0).pair


# ------------------------------------------------------------------ block

def _wave(t, vdd_, up, down, ramp=20 * PS):
    return vdd_ * (np.clip((t - up) / ramp, 0, 1) - np.clip((t - down) / ramp, 0, 1))


@ORDERS
def test_adder_step_delay_is_the_last_output_and_precharge_the_slowest_fall(order):
    v, period = 1.8, 4e-9
    rise, fall = period / 2, period
    t = np.linspace(0, fall + period / 2, 6001)
    outs = ["s_h_0", "s_h_1"]
    arrive, drop = ordered((100 * PS, 300 * PS), order), ordered((300 * PS, 100 * PS), order)
    w = {"time": t, "clk": _wave(t, v, rise, fall), "i(vpwr)": np.zeros_like(t), "i(vclk)": np.zeros_like(t)}
    for n, a, d in zip(outs, arrive, drop):
        w[B.node(n)] = _wave(t, v, rise + a, fall + d)
    logic = V.Logic({n: np.array([True]) for n in outs}, {}, outs)
    s = B.StepResult(0, [])
    B.figures(w, logic, s, 0, period, v, outs)
    assert not s.findings, s.findings
    assert s.last == outs[arrive.index(300 * PS)] and s.delay == pytest.approx(300 * PS, abs=1 * PS)
    # the slower fall: 300 ps after clk's, plus 90 % - 50 % of the 20 ps ramp
    assert s.precharge == pytest.approx(300 * PS + 8 * PS, abs=1 * PS)


@ORDERS
def test_adder_low_rail_is_judged_on_its_highest_point_in_evaluate(order):
    v, period = 1.8, 4e-9
    lo = B.LOW * v
    mid = period / 2
    bumps = ordered([(mid + 0.3e-9, lo + MV), (period - 0.3e-9, lo - 20 * MV)], order)

    def rail(t):
        y = np.zeros_like(t)
        for c, h in bumps:
            y = np.where(np.abs(t - c) < 0.1e-9, h, y)
        return y
    t = np.linspace(0, period * 1.5, 3001)
    w = {"time": t, "clk": np.where((t % period) >= period / 2, v, 0.0), B.node("r"): rail(t)}
    f = B.judge(w, V.Logic({"r": np.array([False])}, {}, ["r"]), 0, 0, period, v, ["r"])
    assert len(f) == 1 and f"rises to {lo + MV:.3f} V" in f[0], f


@ORDERS
def test_adder_critical_path_goes_back_through_the_latest_input(order):
    models, _ = A.read_models()
    m = models["and2_d1"]
    assert {"a_h", "b_h", "y_h"} <= set(m.inputs) | set(m.outputs)

    def inst(a_h, b_h, y_h):
        return ("and2_d1", {p: {"a_h": a_h, "b_h": b_h, "y_h": y_h}.get(p, f"nc_{y_h}_{p}")
                            for p in list(m.inputs) + list(m.outputs)})
    logic = V.Logic({}, {"ua": inst("x0", "x1", "na"), "ub": inst("x2", "x3", "nb"),
                         "u1": inst("na", "nb", "out")}, [])
    ta, tb = ordered((120 * PS, 160 * PS), order)
    s = B.StepResult(0, [], last="out")
    s.arrival = {"na": ta, "nb": tb, "out": 250 * PS}
    path = B.critical_path(s, logic)
    late = "ub" if tb > ta else "ua"
    assert [p[0] for p in path] == [late, "u1"], path


@ORDERS
def test_adder_recheck_step_takes_the_last_rail_and_the_longest_precharge(order):
    rails = as_dict([("s_h_0", 300 * PS), ("s_h_3", 520 * PS), ("cout_h", 410 * PS)], order)
    pre = as_dict([("s_h_0", 180 * PS), ("s_h_3", 90 * PS), ("cout_h", 130 * PS)], order)
    assert RC.step_figures(rails, pre) == ("s_h_3", 520 * PS, 180 * PS)


@pytest.mark.parametrize("x, y", [(1.0, 0.96), (0.96, 1.0)])
def test_adder_recheck_tolerance_is_over_the_larger_figure(x, y):
    assert RC._rel(x, y) == pytest.approx(0.04)
    assert RC._rel(-x, -y) == pytest.approx(0.04)


@ORDERS
@pytest.mark.parametrize("short", ["g3_d1_h", "h4_d1_l"])
def test_adder_gate_copies_are_the_fewest_over_the_rails(order, short):
    two = ["g3_d1_h", "g3_d1_l", "h4_d1_h", "h4_d1_l"]
    cells = [n for n in two for _ in range(1 if n == short else 2)]
    got = A.logic_present(ordered(cells, order))
    assert "g3h4i4" in got and "h8" not in got, got
    assert "h8" in A.logic_present(ordered(cells + [short], order))


@ORDERS
@pytest.mark.parametrize("missing", ["gpk_d1_g", "gpk_d1_k"])
def test_adder_logic_cell_needs_every_rail(order, missing):
    cells = [n for n in ("gpk_d1_g", "gpk_d1_p", "gpk_d1_k") if n != missing]
    assert "gpk" not in A.logic_present(ordered(cells, order))


@ORDERS
def test_block_report_pin_count_is_the_larger_run(order):
    assert "(7 pins)" in BM._pin_access_row([], ordered([3, 7], order))


@pytest.mark.parametrize("a, b", [((0, 0, 10, 10), (5, 2, 20, 8)), ((5, 2, 20, 8), (0, 0, 10, 10))])
def test_region_overlap_is_the_intersection(a, b):
    assert RG._overlap(a, b) == 5 * 6
    assert RG._overlap(a, (30, 30, 40, 40)) == 0


# ------------------------------------------------------------------ verify

@pytest.mark.parametrize("x, k", [(0.1, 0), (0.9, 1), (2.3, 2), (3.7, 3), (4.05, 3)])
def test_abutment_marker_goes_to_the_nearest_boundary(x, k):
    g = AB.Group((("tap", False), ("a", False), ("b", True)), 0.0, (0.0, 1.0, 2.5, 4.0))
    arr = AB.Array(None, [g])
    assert AB.attribute(arr, x, 0.0) == (g, k)


@ORDERS
def test_stage_timing_spans_the_earliest_start_to_the_latest_end(order, monkeypatch):
    spans = ordered([(5.0, 7.0), (0.0, 1.0), (2.0, 5.0)], order)
    clock = iter([x for s in spans for x in s])
    monkeypatch.setattr(CH, "time", SimpleNamespace(perf_counter=lambda: next(clock)))
    st = CH._Stages()
    stage = CH.STAGES[0]
    for _ in spans:
        st.timed(stage, lambda: None)
    assert st.table()[stage] == [7.0, 6.0, 3]            # span, busy time, calls


# ------------------------------------------------------------------ engine, route, place (reports)

@ORDERS
def test_why_not_packed_counts_each_pads_least_gap_and_its_base(order):
    needs = ordered([(100, as_dict([("middle", 700), ("top", 500)], order)),
                     (600, as_dict([("middle", 300), ("top", 900)], order)), (250, 150)], order)
    why = E.why_not_packed(needs, 0, 2, [], {}, [])
    assert "take 1.350 um of the 0.960 um" in why, why


@ORDERS
def test_route_reports_the_maze_that_came_closest(order, monkeypatch):
    # closer: no net without a path, conflicts too many to guide z3; farther: one net without a path
    closer = SimpleNamespace(ok=False, failed=[], conflicts=G.NEAR_CONFLICTS + 5, rounds=9, name="closer")
    farther = SimpleNamespace(ok=False, failed=["n1"], conflicts=0, rounds=9, name="farther")
    assert len(MZ.PIN_MODES) == 2
    by_mode = dict(zip(MZ.PIN_MODES, ordered((closer, farther), order)))
    monkeypatch.setattr(MZ, "Grid", lambda cell, fixed: None)
    monkeypatch.setattr(MZ, "route", lambda cell, fixed, grid, pins: by_mode[pins])
    monkeypatch.setattr(MZ, "congestion", lambda grid, mz: [mz.name])
    r = G.route(None, [], full=False)
    assert r.congestion == ["closer"] and r.failed == []


def _fet(d, g, s):
    return PM.Slot(PM.Finger(f"M{g}", 0, 1, "n", d, g, s, 500, 150, "nfet"))


@ORDERS
def test_track_density_is_the_most_nets_across_one_boundary(order):
    # positions 0..6 (as given): A spans 0-4, G0 1-3 (two columns' gate), B 2-2, C 4-6, G2 5-5:
    # the most nets across one boundary is 2 (A and G0, nearer one end of the row); spans 8
    cols = [PM.Column(n=_fet("B", "G0", "A")), PM.Column(n=_fet("A", "G0", "B")),
            PM.Column(n=_fet("C", "G2", "C"))]
    dens, span = PM.density_of(ordered(cols, order), {"VGND"})
    assert (dens, span) == (2, 8)


# The gap between two columns is the greater of what the two rows need there: a break in one
# row (0.80 um) and a shared strip in the other (0.28 um), with the break in the n row and then
# in the p row.  The model's gap (place.model.geometry) and CP-SAT's (its column-to-column cost)
# take the same greater need: CP-SAT's answer is refused when its width is narrower than the
# model's (place.cpsat._checked), so a smaller pick in either fails here.
def _two_columns(breaks: str) -> str:
    """A CDL of two gates A and B, one finger each per row: the row ``breaks`` shares no net
    between them (a break), the other shares ``o`` (a contacted shared strip)."""
    sup = {"n": ("VGND", "VNB", "nfet"), "p": ("VPWR", "VPB", "pfet")}
    rows = []
    for r in "np":
        s, b, m = sup[r]
        devs = [("x", "A", s), ("y", "B", "z")] if r == breaks else [("o", "A", s), ("o", "B", s)]
        rows += [f"M{r.upper()}{k} {d} {g} {so} {b} sky130_fd_pr__{m}_01v8 W=0.5 L=0.15"
                 for k, (d, g, so) in enumerate(devs)]
    return ".SUBCKT two A B o x y z VGND VNB VPB VPWR\n" + "\n".join(rows) + "\n.ENDS\n"


@pytest.mark.parametrize("breaks", ["n", "p"])
def test_column_gap_is_the_greater_need_of_the_two_rows(breaks, tmp_path):
    from amrail import cdl
    from amrail.place import cpsat
    from amrail.place import check as PC
    path = tmp_path / "two.cdl"
    path.write_text(_two_columns(breaks))
    nl = cdl.read(path, "two")
    assert PM.BREAK > PM.SHARED_C
    fs = {f.device: f for f in PM.fingers(nl)}
    share = "p" if breaks == "n" else "n"
    for first, second in (("0", "1"), ("1", "0")):          # the two gates in either order
        a = PM.Column(**{breaks: PM.Slot(fs[f"M{breaks.upper()}{first}"]),
                         share: PM.Slot(fs[f"M{share.upper()}{first}"], first == "1")})
        b = PM.Column(**{breaks: PM.Slot(fs[f"M{breaks.upper()}{second}"]),
                         share: PM.Slot(fs[f"M{share.upper()}{second}"], second == "1")})
        assert PM.strip_kind(a.slot(breaks), b.slot(breaks)) == "break"
        assert PM.strip_kind(a.slot(share), b.slot(share)) == "shared"
        pl = PM.Placement("two", (a, b))
        geo = PM.geometry(pl, nl)
        assert geo.gaps[1] == PM.BREAK, (first, geo.gaps)
        assert PC.check(pl, nl, geo) == []
    pl = cpsat.place(nl, dtime=5.0, tie_dtime=1.0)          # refused if CP-SAT's gap were narrower
    assert PM.geometry(pl, nl).gaps[1] == PM.BREAK


@ORDERS
def test_cell_outline_spans_every_standardc_shape(order):
    import gdstk
    from amrail.verify import rows as RW
    c = gdstk.Cell("outline")
    for (x0, y0), (x1, y1) in ordered([((0.0, 0.0), (1.0, 1.0)), ((0.48, -1.0), (2.4, 0.5)),
                                       ((-0.48, 0.2), (0.5, 3.33))], order):
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=RW.STDC[0], datatype=RW.STDC[1]))
    assert RW.outline(c) == (-0.48, -1.0, 2.4, 3.33)
    assert RW.width(c) == 2.88


def _nfet(name, d, g, s, w):
    return PM.Finger(name, 0, 1, "n", d, g, s, w, 150, "nfet")


@pytest.mark.parametrize("side", ["right", "left"])
def test_a_pads_neighbour_may_reach_the_larger_of_its_finger_and_the_channel_limit(side):
    # a bottom pad column whose finger is 0.1 um under the channel's limit, sharing strip m with a
    # neighbour: the neighbour at the limit passes, one grid step past it fails (the bound is the
    # larger of the two widths, not the pad finger's own)
    lim = PM.OUTER_W_MAX["bottom"]
    flip = side == "left"
    for w, flagged in ((lim, False), (lim + 5, True)):
        pad = PM.Column(n=PM.Slot(_nfet("MA", "m", "A", "x", lim - 100), flip), channel="bottom")
        nb = PM.Column(n=PM.Slot(_nfet("MB", "y", "B", "m", w), flip), channel="middle")
        cols, c = ([pad, nb], 0) if side == "right" else ([nb, pad], 1)
        assert PM.strip_kind(cols[0].n, cols[1].n) == "shared"
        bad = [p for p in PM.column_channel_problems(cols, c, {"m", "x", "y"}) if "shares a strip" in p]
        assert bool(bad) == flagged, (w, bad)


@pytest.mark.parametrize("l_nm, pad", [(150, 60), (PM.BREAK_SPACE, 0), (PM.BREAK_SPACE + 100, 0)])
def test_hole_pad_is_the_larger_of_the_missing_space_and_none(l_nm, pad):
    # beside a hole of a column of length L the strip grows by half of difftap.3 - L (up to the
    # grid), never by less than nothing
    assert PM.hole_pad(l_nm) == pad


@pytest.mark.parametrize("contacted", [set(), {"m"}], ids=["uncontacted", "contacted"])
@pytest.mark.parametrize("wider", ["left", "right"])
def test_a_strip_shared_by_unequal_widths_takes_the_larger_rule(contacted, wider):
    # poly.7 + poly.4 (0.325 um) against the shared strip's own width (0.21 / 0.28 um)
    a = PM.Slot(_nfet("MA", "m", "A", "x", 840 if wider == "left" else 420))
    b = PM.Slot(_nfet("MB", "y", "B", "m", 420 if wider == "left" else 840))
    assert PM.SHARED_MIXED > max(PM.SHARED_C, PM.SHARED_U)
    assert PM.row_need(a, b, 150, 150, contacted) == PM.SHARED_MIXED
    same = PM.Slot(_nfet("MB", "y", "B", "m", a.finger.w_nm))
    assert PM.row_need(a, same, 150, 150, contacted) == (PM.SHARED_C if contacted else PM.SHARED_U)


# ------------------------------------------------------------------ the no-skip policy

@pytest.mark.parametrize("seen, stashed, n", [(1, 0, 1), (0, 1, 1), (2, 1, 2), (1, 2, 2)],
                         ids=["terminal", "stash", "terminal-more", "stash-more"])
def test_skips_counted_are_the_larger_of_the_two_counts(seen, stashed, n):
    # the terminal's count of skipped reports and the plugin's own list (a skip no report hook
    # turned into a failure): the run fails on the larger, and says so
    from amrail import pytest_policy as PP
    lines: list[str] = []
    tr = SimpleNamespace(stats={"skipped": [object()] * seen}, write_line=lambda text, **_: lines.append(text))
    stash = {PP._SKIPS: [f"t{k}" for k in range(stashed)]}
    session = SimpleNamespace(exitstatus=pytest.ExitCode.OK, config=SimpleNamespace(
        stash=stash, pluginmanager=SimpleNamespace(get_plugin=lambda name: tr)))
    PP.pytest_sessionfinish(session, pytest.ExitCode.OK)
    assert session.exitstatus == pytest.ExitCode.TESTS_FAILED
    assert lines == [f"{PP.NO_SKIP}: {n} skipped"]


# ------------------------------------------------------------------ writer.lef (the body pins' ports)

@pytest.mark.parametrize("pin", ["VPB", "VNB"])
@pytest.mark.parametrize("narrow", ["well", "rail"])
def test_body_port_is_the_well_pin_and_rail_overlap_at_the_left_edge(pin, narrow):
    # the port is where the well pin and the rail's met1 pin overlap, x from 0 to at most 0.25 um;
    # each bound comes once from the well pin and once from the rail
    from amrail.geom import Drawing, Rect
    from amrail.writer import lef as WLEF
    wide, thin = Rect(0, 1000, 200, 1400), Rect(0, 1100, 2400, 1300)
    if narrow == "rail":
        wide, thin = Rect(0, 1100, 2400, 1300), Rect(0, 1000, 200, 1400)
    rail_pin = WLEF.BODY[pin][1]
    d = Drawing("x", pins={pin: [("met1", wide)], rail_pin: [(WLEF.RAIL_LAYER, thin)]})
    assert WLEF.body_port(d, pin) == (WLEF.RAIL_LAYER, Rect(0, 1100, 200, 1300))
    long_ = {pin: [("met1", Rect(0, 1000, 2400, 1400))], rail_pin: [(WLEF.RAIL_LAYER, Rect(0, 1100, 2400, 1300))]}
    if narrow == "rail":
        long_ = {pin: [("met1", Rect(0, 1100, 2400, 1300))], rail_pin: [(WLEF.RAIL_LAYER, Rect(0, 1000, 2400, 1400))]}
    assert WLEF.body_port(Drawing("x", pins=long_), pin)[1] == Rect(0, 1100, WLEF.BODY_PORT_W, 1300)
    # either pin starting one grid step right of x = 0 leaves no port at the edge: refused
    late = {k: [(lay, Rect(5, r.y0, r.x1, r.y1)) if k == (pin if narrow == "well" else rail_pin) else (lay, r)
                for lay, r in v] for k, v in long_.items()}
    with pytest.raises(ValueError, match="does not start at x=0"):
        WLEF.body_port(Drawing("x", pins=late), pin)


# ------------------------------------------------------------------ verify.damage (the W damage's device)

@ORDERS
def test_widened_device_is_a_real_inside_step_then_the_fewest_steps_past(order):
    from amrail.verify import damage as DMG

    def w(name, x, y, inside, past):
        dev = DMG.ExtDevice("sky130_fd_pr__nfet_01v8", x, y, 420, 150, name, ())
        return (DMG.Widening(dev, 420, inside, past), None, None)
    one_step = w("a", 0, 0, 0, 1)                   # one grid step already past: no inside side
    far = w("b", 100, 0, 5, 6)
    near_high, near_low = w("c", 0, 900, 2, 3), w("d", 500, 300, 2, 3)
    found = ordered([one_step, far, near_high, near_low], order)
    assert DMG.pick_widening(found) is near_low
    assert DMG.pick_widening(ordered([one_step, w("e", 0, 0, 0, 2)], order)) is one_step
    dev = DMG.ExtDevice("sky130_fd_pr__nfet_01v8", 0, 0, 420, 150, "f", ())
    two = (DMG.Widening(dev, 840, 2, 3, 2), None, None)      # two gates of one device, lower
    assert DMG.pick_widening(ordered([two, near_low], order)) is near_low
    assert DMG.pick_widening([]) is None
