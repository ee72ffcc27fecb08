"""The cell engine (amrail.engine): CDL -> CP-SAT placement -> z3 packing and
track assignment -> drawing, checked end to end: Magic drc(full) and the kit's
KLayout deck between taps and in an abutment array with hs cells, netgen LVS
against the CDL, and ngspice on the parasitic extraction at tt and ss against
the cell's Boolean function (a table here, itself checked against a
switch-level evaluation of the CDL's transistors); a domino cell (one with a clk
input) goes through the domino bench instead, against its logic definition
(amrail.logic.functions, checked against precharge/evaluate phases of the same
switch-level evaluation)."""
from __future__ import annotations

import functools
import itertools
from pathlib import Path

import pytest

from amrail import cdl
from amrail.char.domino import codes
from amrail.engine import EngineError, build_cell
from amrail.logic.functions import CELLS as LOGIC
from amrail.logic.functions import BoolOps, stage
from amrail.logic.functions import evaluate as logic_evaluate
from amrail.verify.engine_cells import is_domino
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
# domino cases: the logic definition each computes (the whole cell, or one of its output stages)
DOMINO = {
    "gpk_d1": LOGIC["gpk"],
    "gpk_g": stage(LOGIC["gpk"], ("g",)),
    "gpk_p": stage(LOGIC["gpk"], ("p",)),
    "gpk_k": stage(LOGIC["gpk"], ("k",)),
    "dand2_d1": LOGIC["and2"],
    "dand2_h": stage(LOGIC["and2"], ("y_h",)),
    "dand2_l": stage(LOGIC["and2"], ("y_l",)),
}
# The domino cases the library's cells cover: the library's 12 domino cells go through the
# engine at every build (`make lib`) and are checked after extraction by
# tests/test_domino_library.py, DRC/LVS by tests/test_cells.py.  `make engine` still reports
# these cases (reports/engine.md); dand2_h stays here as the engine's own domino case.  The whole
# footed GPK (27 transistors, three outputs; the library builds it as one cell per output) is one
# of the engine's larger cases, judged from that report (tests/test_engine_cases.py).  Their CDLs
# stay for the placement, clustering and crossing tests.
LIBRARY_COVERED = {"gpk_d1", "gpk_g", "gpk_p", "gpk_k", "dand2_d1", "dand2_l"}
# every other test case (those whose figures are not met yet stand in unmet.toml, and their
# tests run as strict expected failures)
CASES = [pytest.param(p.stem, id=p.stem, marks=pytest.mark.xdist_group(f"engine_{p.stem}"))
         for p in sorted(CASES_DIR.glob("*.cdl")) if p.stem not in LIBRARY_COVERED]

needs_tools = pytest.mark.needs("magic", "netgen", "klayout", "ngspice", "$PDK_ROOT", "$FLOW_HOME")


# ------------------------------------------------------------------ switch-level reference

WEAK_L = 0.5    # um: a longer channel is a keeper, weaker than any minimum-L path it fights


def switch_level(nl, vec: dict[str, int], prev: dict | None = None) -> dict[str, int | None]:
    """Net values of a CMOS netlist for one input vector: nets joined by conducting
    transistors take the rail they reach (None: floating or fight).  Devices longer than
    ``WEAK_L`` (keepers) only decide nets the others leave floating.  With ``prev`` (the
    values of the phase before) a net still floating keeps its value from ``prev`` (the
    charge held on a dynamic node)."""
    prev = prev or {}
    val: dict[str, int | None] = {**prev, **vec}
    sup = nl.supplies()

    def groups(devices):
        parent = {n: n for n in nl.nets()}

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for dv in devices:
            g = 1 if dv.g == "VPWR" else 0 if dv.g == "VGND" else val.get(dv.g)
            if g is None:
                continue
            if (dv.kind == "n" and g == 1) or (dv.kind == "p" and g == 0):
                parent[find(dv.d)] = find(dv.s)
        pw, gn = find("VPWR"), find("VGND")
        return lambda n: (find(n) == pw, find(n) == gn)

    for _ in range(len(nl.devices) + 2):
        strong = groups([dv for dv in nl.devices if dv.l <= WEAK_L])
        every = groups(nl.devices)
        new = dict(vec)
        for n in nl.nets():
            if n in vec or n in sup:
                continue
            up, down = strong(n)
            if not (up or down):
                up, down = every(n)
            new[n] = None if (up and down) else 1 if up else 0 if down else prev.get(n)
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


def domino_mismatches(nl, cell) -> list[str]:
    """A domino netlist against a logic definition, at switch level: for every valid
    dual-rail code a precharge phase (clk and every input rail low: every output low), then
    an evaluate phase (clk high, the code's rails: the outputs the definition gives), the
    dynamic nodes holding their charge between the two.  The ports must be the definition's
    rails."""
    ins = {p for p, d in nl.directions.items() if d == "input"}
    outs = {p for p, d in nl.directions.items() if d == "output"}
    if ins != set(cell.inputs) or outs != set(cell.outputs):
        return [f"ports {sorted(ins)} -> {sorted(outs)}, definition {cell.inputs} -> {cell.outputs}"]
    bad = []
    for code in codes(cell):
        code = {r: v for r, v in code.items() if r in ins}
        pre = switch_level(nl, {r: 0 for r in ins})
        ev = switch_level(nl, {**code, "clk": 1}, prev=pre)
        want = {o: int(v) for o, v in logic_evaluate(cell, BoolOps, {**code, "clk": 1}).items()}
        for o in cell.outputs:
            if pre[o] != 0:
                bad.append(f"precharge before {code}: {o} = {pre[o]}")
            if ev[o] != want[o]:
                bad.append(f"evaluate {code}: {o} = {ev[o]}, definition {want[o]}")
    return bad


@pytest.mark.parametrize("case", sorted(DOMINO))
def test_domino_definition_matches_cdl(case):
    nl = cdl.read(CASES_DIR / f"{case}.cdl")
    assert is_domino(nl)
    assert domino_mismatches(nl, DOMINO[case]) == []


def test_domino_switch_level_catches_a_wrong_definition():
    """dand2_d1 is no OR2 and dand2_h no OR2's y_h rail (same ports, other function);
    gpk_p is no gpk_g (other ports)."""
    nl = cdl.read(CASES_DIR / "dand2_d1.cdl")
    assert domino_mismatches(nl, LOGIC["or2"])
    assert domino_mismatches(cdl.read(CASES_DIR / "dand2_h.cdl"), stage(LOGIC["or2"], ("y_h",)))
    assert domino_mismatches(cdl.read(CASES_DIR / "gpk_p.cdl"), stage(LOGIC["gpk"], ("g",)))


def test_every_case_has_one_function():
    """Every case is simulated after extraction: a static one against its table, a domino
    one (clk input) against its logic definition."""
    for p in sorted(CASES_DIR.glob("*.cdl")):
        dom = is_domino(cdl.read(p))
        assert (p.stem in DOMINO) == dom and (p.stem in FUNCTIONS) == (not dom), p.stem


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


def _functions(case) -> dict:
    """What verify simulates ``case`` against: its table (static) or its logic definition
    (domino); verify itself tells the two kinds apart from the CDL."""
    if case in FUNCTIONS:
        ins, outs, fn = FUNCTIONS[case]
        return {case: dict(inputs=ins, outputs=outs, function=fn)}
    return {case: DOMINO[case]} if case in DOMINO else {}


@functools.lru_cache(maxsize=None)
def _checked(case, root):
    from amrail.verify.engine_cells import verify
    return verify([(_built(case)[0], CASES_DIR / f"{case}.cdl")], root / case, _functions(case))[case]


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
    assert r.cuts == [], r.cuts
    assert r.lvs_ok, r.lvs_summary
    assert set(r.sim) == {"tt_025C_1v80", "ss_100C_1v60"}
    for corner, (ok, summary) in r.sim.items():
        assert ok, f"{corner}: {summary}"


@needs_tools
@pytest.mark.xdist_group("engine_dand2_h")
def test_domino_sim_after_extraction_catches_a_wrong_definition(checked, tmp_path):
    """The extracted dand2_h (y_h = a_h b_h) put through the same domino bench as the rail of
    an OR2 fails at both corners, in the evaluate phase of the codes where AND and OR differ."""
    from amrail.verify.engine_cells import simulate
    r = checked["dand2_h"]
    assert r.pex is not None and r.pex.is_file()
    sim = simulate("dand2_h", "amrail__dand2_h", CASES_DIR / "dand2_h.cdl", r.pex,
                   stage(LOGIC["or2"], ("y_h",)), tmp_path)
    assert set(sim) == {"tt_025C_1v80", "ss_100C_1v60"}
    for corner, (ok, summary) in sim.items():
        assert not ok, summary
        assert "evaluate a_h" in summary and "y_h expected 1" in summary, summary


def test_simulate_refuses_a_function_of_the_other_kind(tmp_path):
    """verify tells static from domino by the CDL's clk input: a table for a domino cell, or a
    logic definition for a static one, is an error before anything is simulated."""
    from amrail.verify.engine_cells import simulate
    nowhere = tmp_path / "never_read.spice"
    with pytest.raises(ValueError, match="needs a logic definition"):
        simulate("dand2_h", "amrail__dand2_h", CASES_DIR / "dand2_h.cdl", nowhere,
                 _functions("nand2")["nand2"], tmp_path)
    with pytest.raises(ValueError, match="without a clk input"):
        simulate("nand2", "amrail__nand2", CASES_DIR / "nand2.cdl", nowhere, DOMINO["dand2_h"],
                 tmp_path)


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


def test_pack_out_of_limit_falls_back_to_a_feasible_packing():
    """When the packing objectives run out of their limit, a packing that keeps every gap's
    need (found without objectives) is used if one fits, and nothing is returned when none
    does."""
    from amrail.route.z3assign import pack
    needs = [(300, 330), (400, 330), (280, 333)]
    pk = pack(needs, 1000, [100, 600, 1100, 1600], [True] * 4, sites=8, rlimit=1)
    assert pk.status.startswith("sat (objectives out of limit")
    assert all(b + e >= n for (b, n), e in zip(needs, pk.extra))
    assert pk.channels == ["middle"] * 4
    pk = pack(needs, 3000, [100, 600, 1100, 1600], [True] * 4, sites=8, rlimit=1)
    assert pk.extra is None and pk.status == "unsat"
    pk = pack(needs, 1000, [100, 600, 1100, 1600], [True] * 4, sites=8)
    assert pk.status == "sat" and all(e >= l for e, l in zip(pk.extra, [30, 0, 55]))


def test_pack_chooses_channels():
    """Per gap a need per pair of channels: packing puts as few pads in the middle channel as
    the width allows, and keeps each gap's need for the channels it chose."""
    from amrail.route.z3assign import pack
    table = {("middle", "middle"): 330, ("middle", "bottom"): 270, ("bottom", "middle"): 270,
             ("bottom", "bottom"): 500}
    needs = [(210, table), (210, table)]
    allowed = [("middle",), ("bottom", "middle"), ("bottom", "middle")]
    cx = [100, 500, 900]
    # 5 sites: room for two bottom pads side by side (extra 60 + 290)
    pk = pack(needs, 1300, cx, [False] * 3, sites=5, allowed=allowed)
    assert pk.status == "sat" and pk.channels == ["middle", "bottom", "bottom"]
    assert pk.extra[0] >= 60 and pk.extra[1] >= 290
    # 4 sites leave 200 nm of extra: one bottom pad only
    pk = pack(needs, 1300, cx, [False] * 3, sites=4, allowed=allowed)
    assert pk.status == "sat" and pk.channels.count("bottom") == 1
    for i, (base, tb) in enumerate(needs):
        assert base + pk.extra[i] >= tb[pk.channels[i], pk.channels[i + 1]]
    # the middle channel only
    pk = pack(needs, 1300, cx, [False] * 3, sites=5, allowed=[("middle",)] * 3)
    assert pk.channels == ["middle"] * 3 and all(e >= 120 for e in pk.extra)
    with pytest.raises(ValueError, match="no need given for channels middle/top"):
        pack(needs, 1300, cx, [False] * 3, sites=4, allowed=[("middle",), ("middle",), ("top",)])


def test_packings_offer_staggered_pads_after_the_earlier_ones():
    """engine.PACKINGS in order: 'outer' keeps every paired column in the middle channel, no pad
    in a hole, and joins nothing; 'joined' adds the joins; 'staggered' adds the outer pads of
    paired columns and the pads in the other row's hole (none of the earlier packings offers
    them); 'middle' last.  A packing with nothing new to offer is None, an unknown one refused."""
    from amrail import engine
    from amrail.place import check as pcheck
    from amrail.place.model import Column, Slot
    from amrail.proof import channels as C
    pl, nl = C.placement(C.CASES["ch_pair"])
    geo = pcheck.validate(pl, nl)
    _, _, _, _, allowed = engine.pack_inputs(pl, nl, geo)
    assert engine.PACKINGS == ("outer", "joined", "staggered", "middle")
    # A (paired, signal strips beside both fingers) may take any outer channel; B's VGND end
    # strip keeps it out of the bottom one
    assert allowed == [("bottom", "middle", "top"), ("middle", "top")]
    assert engine.packing_channels("outer", pl.columns, allowed) == [("middle",), ("middle",)]
    assert engine.packing_channels("joined", pl.columns, allowed) is None      # nothing to join
    assert engine.packing_channels("staggered", pl.columns, allowed) == allowed
    # the engine's channels for columns of one finger; paired_channels for paired ones
    _, _, _, _, only_mid = engine.pack_inputs(pl, nl, geo, hole_channels=(), paired_channels=("middle",))
    assert only_mid == [("middle",), ("middle",)]
    assert engine.packing_channels("staggered", pl.columns, only_mid) is None
    # a column of one finger keeps its outer channel in every packing, its hole channel in
    # the staggered one only
    pl, nl = C.placement(C.CASES["ch_u"])
    geo = pcheck.validate(pl, nl)
    _, _, _, _, allowed = engine.pack_inputs(pl, nl, geo)
    assert allowed[1] == ("middle", "upper") and allowed[0] == ("lower", "middle")
    assert engine.packing_channels("outer", pl.columns, allowed)[:2] == [("middle",), ("middle",)]
    assert engine.packing_channels("staggered", pl.columns, allowed) == allowed
    _, _, _, _, no_holes = engine.pack_inputs(pl, nl, geo, hole_channels=())
    assert no_holes[:2] == [("middle",), ("middle",)]
    f = pl.columns[0].p.finger
    cols = (pl.columns[1], Column(Slot(), Slot(f), "middle"))
    al = [("middle",), ("middle", "top", "joined")]
    assert engine.packing_channels("outer", cols, al) == [("middle",), ("middle", "top")]
    assert engine.packing_channels("joined", cols, al) == al
    assert engine.packing_channels("staggered", cols, al) is None
    with pytest.raises(ValueError, match="unknown packing 'side'"):
        engine.packing_channels("side", cols, al)


def test_pack_codes_keep_the_earlier_channels():
    """z3's channel codes in pack: bottom, middle, top and joined keep the codes they had
    before the hole channels, so that a packing offering none of those is the same formula
    (z3's answer among equal optima depends on the constants); every channel has one."""
    from amrail.route import z3assign
    from amrail.route.plan import CHANNELS, JOINED
    assert z3assign.PACK_CODES[:4] == ("bottom", "middle", "top", JOINED)
    assert sorted(z3assign.PACK_CODES) == sorted(CHANNELS + (JOINED,))


def test_pack_plans_channel_crossings():
    """With crossings, every net gets a gap of its own from its candidates at least as wide as a
    crossing needs; when the cell is too narrow for that, packing is UNSAT."""
    from amrail.route.z3assign import pack
    needs = [(280, 330), (280, 330), (280, 330)]
    cx0 = [100, 530, 960, 1390]
    need = [530, 530, 530, 435]
    cr = [[0, 1], [1, 2]]
    pk = pack(needs, 1200, cx0, [False] * 4, sites=6, crossings=cr, cross_need=need,
              right_gap=200)
    assert pk.status == "sat" and pk.left == 0
    extra = pk.extra
    wide = [i for i, ((b, _), e) in enumerate(zip(needs, extra)) if b + e >= 530]
    assert len(wide) >= 2 and any(i in (0, 1) for i in wide) and any(i in (1, 2) for i in wide)
    pk = pack(needs, 1200, cx0, [False] * 4, sites=5, crossings=cr, cross_need=need,
              right_gap=200)
    assert pk.extra is None and pk.status == "unsat"
    # without crossings the same width packs
    assert pack(needs, 1200, cx0, [False] * 4, sites=5).extra is not None


def test_crossing_demands_of_gpk(gpk_placement):
    """gpk_d1's nets that join the rows, each with a window of gaps in its part (its placement
    as engine.choose_placement makes it: conftest)."""
    from amrail.route import model as rmodel
    nl = cdl.read(CASES_DIR / "gpk_d1.cdl")
    pl, geo, _, _ = gpk_placement
    needs = rmodel.gap_needs(pl, nl, geo)
    cell = rmodel.build_cell(pl, nl, geo, rmodel.least_extra(needs), geo.sites + 10)
    cr, need, names = rmodel.crossing_demands(cell)
    joined = {n for n, _ in rmodel.channel_joins(cell)}
    assert {"d_g", "d_k", "d_p", "ng", "nk", "np1", "np2"} <= joined
    assert set(names) <= joined and len(cr) == len(names) and all(cr)
    assert len(need) == len(cell.cols) + 1        # interior gaps, the right edge, the left edge
    assert all(-1 <= g < len(need) - 1 for c in cr for g in c)


def test_an_over_full_cell_says_where():
    """mux2 in its first gate order at 8 sites does not route in the maze (the engine routes it
    there with the full model): without the full model the maze gives up after its rounds in
    both pin modes, and the failure names the tracks and the nets of the cell that fight there
    (a row of one net is a pin whose via its own or another net's met1 blocks)."""
    from amrail import engine
    from amrail.route import maze
    from amrail.route import z3assign
    nl = cdl.read(CASES_DIR / "mux2.cdl")
    pl, geo, _, _ = engine.choose_placement(nl)
    # paired columns in the middle channel, as the engine's first two packings put them
    needs, edge_w, cx0, pin_cols, allowed = engine.pack_inputs(pl, nl, geo, hole_channels=(), paired_channels=("middle",))
    pk = z3assign.pack(needs, edge_w, cx0, pin_cols, 8, allowed=allowed)
    d, rr = engine.route_placement(engine.with_channels(pl, pk.channels), nl, geo, pk.extra, 8,
                                   wide=True)
    assert rr.status == "unknown" and "no full model" in rr.guide
    assert all(f"{m} pins:" in rr.guide for m in maze.PIN_MODES), rr.guide
    assert rr.congestion and all(row[5] for row in rr.congestion)
    why = engine.why_not_routed(rr)
    assert "| layer | track y | x from | x to | conflicts | nets |" in why
    assert all(set(row[5]) <= set(nl.nets()) for row in rr.congestion), why
    assert any(row[0] == "li1" and len(row[5]) >= 2 for row in rr.congestion), why
    assert f"conflicts left after {maze.MAX_ROUNDS} rounds" in rr.guide, rr.guide
    assert f"conflicts left after {maze.AFTER_ROUNDS} rounds" in rr.guide, rr.guide
