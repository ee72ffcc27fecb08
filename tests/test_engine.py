"""The cell engine (amrail.engine): CDL -> CP-SAT placement -> z3 packing and
track assignment -> drawing, checked end to end: Magic drc(full) and the kit's
KLayout deck between taps and in an abutment array with hs cells, netgen LVS
against the CDL, and ngspice on the parasitic extraction at tt and ss against
the cell's Boolean function (a table here, itself checked against a
switch-level evaluation of the CDL's transistors)."""
from __future__ import annotations

import functools
import itertools
from pathlib import Path

import pytest

from amrail import cdl
from amrail.engine import EngineError, build_cell
from amrail.writer.gds import write_gds
from amrail.writer.verilog import evaluate

CASES_DIR = Path(__file__).parent / "cases"
FUNCTIONS = {
    "nand2": (("A", "B"), ("Y",), {"Y": "!(A & B)"}),
    "nor3": (("A", "B", "C"), ("Y",), {"Y": "!(A | B | C)"}),
    "aoi21": (("A1", "A2", "B1"), ("Y",), {"Y": "!((A1 & A2) | B1)"}),
    "aoi22": (("A1", "A2", "B1", "B2"), ("Y",), {"Y": "!((A1 & A2) | (B1 & B2))"}),
    "xor2": (("A", "B"), ("X",), {"X": "(A & !B) | (!A & B)"}),
    "mux2": (("A0", "A1", "S"), ("X",), {"X": "(S & A1) | (!S & A0)"}),
    "ao21": (("A1", "A2", "B1"), ("X",), {"X": "(A1 & A2) | B1"}),
}
# every test case (those whose figures are not met yet stand in unmet.toml, and their tests run
# as strict expected failures)
CASES = [pytest.param(p.stem, id=p.stem, marks=pytest.mark.xdist_group(f"engine_{p.stem}"))
         for p in sorted(CASES_DIR.glob("*.cdl"))]

needs_tools = pytest.mark.needs("magic", "netgen", "klayout", "ngspice", "$PDK_ROOT", "$FLOW_HOME")


# ------------------------------------------------------------------ switch-level reference

def switch_level(nl, vec: dict[str, int]) -> dict[str, int | None]:
    """Net values of a static CMOS netlist for one input vector: nets joined by
    conducting transistors take the rail they reach (None: floating or fight)."""
    val: dict[str, int | None] = dict(vec)
    sup = nl.supplies()
    for _ in range(len(nl.devices) + 2):
        parent = {n: n for n in nl.nets()}

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for dv in nl.devices:
            g = 1 if dv.g == "VPWR" else 0 if dv.g == "VGND" else val.get(dv.g)
            if g is None:
                continue
            if (dv.kind == "n" and g == 1) or (dv.kind == "p" and g == 0):
                parent[find(dv.d)] = find(dv.s)
        pw, gn = find("VPWR"), find("VGND")
        new = dict(vec)
        for n in nl.nets():
            if n in vec or n in sup:
                continue
            r = find(n)
            new[n] = None if (r == pw and r == gn) else 1 if r == pw else 0 if r == gn else None
        if new == val:
            break
        val = new
    return val


@pytest.mark.parametrize("case", sorted(FUNCTIONS))
def test_function_table_matches_cdl(case):
    nl = cdl.read(CASES_DIR / f"{case}.cdl")
    ins, outs, fn = FUNCTIONS[case]
    for bits in itertools.product((0, 1), repeat=len(ins)):
        vec = dict(zip(ins, bits))
        got = switch_level(nl, vec)
        for o in outs:
            assert got[o] == evaluate(fn[o], vec), (case, vec, o)


def test_switch_level_catches_a_wrong_table():
    nl = cdl.read(CASES_DIR / "nand2.cdl")
    assert any(switch_level(nl, dict(zip(("A", "B"), b)))["Y"] != evaluate("A & B", dict(zip(("A", "B"), b)))
               for b in itertools.product((0, 1), repeat=2))


# ------------------------------------------------------------------ engine

# one build and one check per case and worker; the tests of a case share an xdist group (the
# Makefile runs pytest with --dist loadgroup), so each cell is routed once
@functools.lru_cache(maxsize=None)
def _build(case):
    """The cell, or the engine's error (kept, so that a case that does not route is tried once)."""
    try:
        return build_cell(CASES_DIR / f"{case}.cdl")
    except EngineError as e:
        return e


def _built(case):
    got = _build(case)
    # an engine that builds no cell misses the figure: an assertion, not a crash
    assert not isinstance(got, EngineError), f"the engine built no cell: {got}"
    return got


@functools.lru_cache(maxsize=None)
def _checked(case, root):
    from amrail.route.report import verify
    fns = ({case: dict(inputs=FUNCTIONS[case][0], outputs=FUNCTIONS[case][1], function=FUNCTIONS[case][2])}
           if case in FUNCTIONS else {})
    return verify([(_built(case)[0], CASES_DIR / f"{case}.cdl")], root / case, fns)[case]


class _ByCase:
    """``fixture[case]`` -> the cached result for that case."""
    def __init__(self, fn):
        self.fn = fn

    def __getitem__(self, case):
        return self.fn(case)


@pytest.fixture
def built():
    return _ByCase(_built)


@pytest.fixture(scope="session")
def checked(tmp_path_factory):
    root = tmp_path_factory.mktemp("engine_check")      # under the worker's own basetemp
    return _ByCase(lambda case: _checked(case, root))


@pytest.mark.parametrize("case", CASES)
def test_engine_report(built, case):
    d, rep = built[case]
    assert rep.route_status == "sat"
    assert rep.sites >= rep.min_sites
    assert d.boundary.x1 == rep.sites * 480
    nl = cdl.read(CASES_DIR / f"{case}.cdl")
    assert set(d.pins) >= set(nl.ports) - set(nl.supplies())


@pytest.mark.parametrize("case", CASES)
def test_engine_met1_has_no_holes(built, case):
    """m1.7: the routed met1 of every net encloses no hole (the router forbids them)."""
    from amrail.route.z3assign import met1_holes
    rr = built[case][1]
    assert rr.route_shapes, "no routed shapes recorded"
    by_net = {}
    for net, layer, b in rr.route_shapes:
        if layer == "met1":
            by_net.setdefault(net, []).append(b)
    for net, boxes in by_net.items():
        assert met1_holes(boxes) == [], (case, net)


def test_met1_holes_finds_a_ring():
    from amrail.route.model import Box
    from amrail.route.z3assign import met1_holes
    ring = [Box(0, 0, 600, 230), Box(0, 370, 600, 600), Box(0, 0, 230, 600), Box(370, 0, 600, 600)]
    assert met1_holes(ring) == [Box(230, 230, 370, 370)]
    assert met1_holes(ring[:3]) == []


@needs_tools
@pytest.mark.parametrize("case", CASES)
def test_engine_cell_checks(checked, case):
    r = checked[case]
    assert r.magic_taps == {}, r.magic_taps
    assert r.magic_abut == {}, r.magic_abut
    assert r.klayout_taps == {}, r.klayout_taps
    assert r.klayout_abut == {}, r.klayout_abut
    assert r.lvs_ok, r.lvs_summary
    assert set(r.sim) == {"tt_025C_1v80", "ss_100C_1v60"}
    for corner, (ok, summary) in r.sim.items():
        assert ok, f"{corner}: {summary}"


def test_engine_deterministic(tmp_path):
    p = CASES_DIR / "nand2.cdl"
    a = write_gds([build_cell(p)[0]], tmp_path / "a.gds").read_bytes()
    b = write_gds([build_cell(p)[0]], tmp_path / "b.gds").read_bytes()
    assert a == b


def test_unsat_falls_back_to_one_more_site():
    """Started one site below what the gate contacts need, packing is UNSAT; the
    engine reports it and succeeds with one more site."""
    d, rep = build_cell(CASES_DIR / "nand2.cdl", start_sites=2)
    assert rep.retries == 1
    assert rep.attempts[0][0] == 2 and rep.attempts[0][2] == "unsat"
    assert rep.sites == 3


def test_pack_out_of_limit_falls_back_to_least_extra():
    """When the packing objectives run out of their limit, the least extra per gap is used if it
    fits, and nothing is returned when it does not."""
    from amrail.route.z3assign import pack
    needs = [(300, 330), (400, 330), (280, 333)]
    extra, st = pack(needs, 1000, [100, 600, 1100, 1600], [True] * 4, sites=8, rlimit=1)
    assert st.startswith("sat (least extra")
    assert extra == [30, 0, 55]
    extra, st = pack(needs, 3000, [100, 600, 1100, 1600], [True] * 4, sites=8, rlimit=1)
    assert extra is None and st == "unknown"
    extra, st = pack(needs, 1000, [100, 600, 1100, 1600], [True] * 4, sites=8)
    assert st == "sat" and all(e >= l for e, l in zip(extra, [30, 0, 55]))


def test_pack_plans_channel_crossings():
    """With crossings, every net gets a gap of its own from its candidates at least as wide as a
    crossing needs; when the cell is too narrow for that, packing is UNSAT."""
    from amrail.route.z3assign import pack
    needs = [(280, 330), (280, 330), (280, 330)]
    cx0 = [100, 530, 960, 1390]
    need = [530, 530, 530, 435]
    cr = [[0, 1], [1, 2]]
    extra, st = pack(needs, 1200, cx0, [False] * 4, sites=6, crossings=cr, cross_need=need,
                     right_gap=200)
    assert st == "sat" and extra[0] == 0          # the left edge's extra comes first
    extra = extra[1:]
    wide = [i for i, ((b, _), e) in enumerate(zip(needs, extra)) if b + e >= 530]
    assert len(wide) >= 2 and any(i in (0, 1) for i in wide) and any(i in (1, 2) for i in wide)
    extra, st = pack(needs, 1200, cx0, [False] * 4, sites=5, crossings=cr, cross_need=need,
                     right_gap=200)
    assert extra is None and st == "unsat"
    # without crossings the same width packs
    assert pack(needs, 1200, cx0, [False] * 4, sites=5)[0] is not None


def test_crossing_demands_of_gpk():
    """gpk_d1's nets that join the rows, each with a window of gaps in its part."""
    from amrail.engine import choose_placement
    from amrail.route import model as rmodel
    nl = cdl.read(CASES_DIR / "gpk_d1.cdl")
    pl, geo, _, _ = choose_placement(nl)
    needs = rmodel.gap_needs(pl, nl, geo)
    cell = rmodel.build_cell(pl, nl, geo, rmodel.least_extra(needs), geo.sites + 10)
    cr, need, names = rmodel.crossing_demands(cell)
    joined = {n for n, _ in rmodel.channel_joins(cell)}
    assert {"d_g", "d_k", "d_p", "ng", "nk", "np1", "np2"} <= joined
    assert set(names) <= joined and len(cr) == len(names) and all(cr)
    assert len(need) == len(cell.cols) + 1        # interior gaps, the right edge, the left edge
    assert all(-1 <= g < len(need) - 1 for c in cr for g in c)
