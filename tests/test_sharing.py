"""The charge-sharing method (amrail.char.sharing): worst (previous code, code) pairs from the
switch-level view of a hand CDL, and the keeper bench walking the chosen pairs alone.

* on tiny hand-written CDLs (tests/cases/sharing/): the worst pair known by construction, and
  the order of the next; two mirrored cells whose larger stack node is first in one file and
  second in the other (the ranking follows the capacitance, not the file order); a stack node
  precharged by a clocked pfet is never discharged; a single-rail input with a static
  inverter conducts in the precharge; a netlist whose output has no inverter, one whose
  inverter input has no precharge (no dynamic node), and one whose low output is wired to
  the foot, raise;
* on every domino cell with a hand CDL in cells/ (built or planned): the ranked candidates
  are the best pairs of the score over every (previous, code) pair;
* the agreement: at ss_100C_1v60, on each library cell's hand CDL with the estimated diffusion
  of the sizing sweep, the lowest dynamic-node voltage of each output over every ordered
  pair (the keeper bench's own walk, :func:`amrail.char.keeper.charge_sharing`) against the
  lowest over the method's candidates walked by the same bench, within ``AGREE`` V;
* :func:`amrail.char.sharing.run`: every keeper test with the chosen pairs, on one cell;
* every ordered pair in pieces: :func:`amrail.char.sharing.chained_pieces` holds every ordered
  pair exactly once for 1 to 64 codes, is the bench's own walk when uncut, and a piece dropped
  or doubled is found; the method's first candidate has rank 1 in its order of every pair;
* the report (reports/sharing.md, ``python -m amrail.char.sharing``): every library cell and
  output at both corners present and within tolerance; a garbled copy (a row removed, a value
  pushed past 2 mV, a corner section missing, no head, a row without result) gives a finding.
"""
from __future__ import annotations

import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from amrail import cdl
from amrail.cells.domino import logic_of
from amrail.char import domino_sizing as DS
from amrail.char import keeper as K
from amrail.char import sharing as S
from amrail.sim import ngspice
from amrail.char.domino import codes
from amrail.logic.functions import CELLS as LOGIC, stage

from conftest import jobs

CASES = Path(__file__).resolve().parent / "cases" / "sharing"
CELL_DIR = Path(__file__).resolve().parents[1] / "cells"
needs_sim = pytest.mark.needs("ngspice", "$PDK_ROOT")
CORNER = "ss_100C_1v60"
# The library cells where the keeper bench still walks every ordered pair.
LIBRARY = ["and2_d1", "and2_d2", "or2_d1", "or2_d2", "ao21_d1", "ao21_d2",
           "gpk_d1_g", "gpk_d1_p", "gpk_d1_k", "gpk_d2_g", "gpk_d2_p", "gpk_d2_k"]
# Agreement of the lowest node voltages (V): the bench's own step error is 1.5 mV
# (amrail.char.keeper.SHARE_TMAX); one pair measured in two sequences differed by up to
# 0.9 mV (gpk_d1_p, the history of the nets the previous code leaves floating).
AGREE = 2e-3


def _code(**rails) -> dict:
    return dict(rails)


def _analyse(name: str, cell, k: int = S.K_BEST) -> S.Analysis:
    return S.analyse_file(CASES / f"{name}.cdl", name, cell, k)


def _and2():
    return LOGIC["and2"]


def _xor():
    return stage(LOGIC["gpk"], ("p",))


# ------------------------------------------------------------------ the method on tiny cells


def test_worst_pair_known_by_construction():
    a = _analyse("and2_known", _and2())
    hi = a.candidates["y_h"]
    assert hi[0].prev == _code(a_h=1, a_l=0, b_h=1, b_l=0)
    assert hi[0].code == _code(a_h=1, a_l=0, b_h=0, b_l=1)
    assert hi[0].discharged == ("nh",) and hi[0].shared == ("nh",)
    # the same code after (a_l b_h): nh discharged too, one falling gate on it instead of two
    assert hi[1].prev == _code(a_h=0, a_l=1, b_h=1, b_l=0) and hi[1].code == hi[0].code
    assert hi[0].score > hi[1].score > 0
    # y_l has no stack node: nothing to share in any code
    assert all(not c.shared and c.score <= 0 for c in a.candidates["y_l"])


@pytest.mark.parametrize("name, wide, narrow", [("xor_wide1", "np1", "np2"), ("xor_wide2", "np2", "np1")])
def test_larger_node_ranks_first_in_either_file_order(name, wide, narrow):
    a = _analyse(name, _xor(), k=8)
    cs = a.candidates["p"]
    assert cs[0].discharged == (wide,), [c.pair for c in cs]
    # the narrow stack's best pair is ranked, and below the wide one's
    first_narrow = next(c for c in cs if c.discharged == (narrow,))
    assert cs[0].score > first_narrow.score > 0
    assert cs[0].c_dis > first_narrow.c_dis


def test_precharged_stack_node_is_never_discharged():
    m = S.Model(cdl.read(CASES / "and2_prenh.cdl", "and2_prenh"), _and2())
    assert "nh" in m.pre
    n = len(m.codes)
    assert all("nh" not in m.nets_of(m.discharged(p, c)) for p in range(n) for c in range(n))
    a = _analyse("and2_prenh", _and2())
    assert all(not c.discharged for c in a.candidates["y_h"])
    # the precharged node is a donor beside d_h when the pair shares it
    known = _analyse("and2_known", _and2()).candidates["y_h"][0]
    shared = [c for c in a.candidates["y_h"] if c.code == known.code]
    assert shared and shared[0].c_don > known.c_don


def test_single_rail_input_conducts_in_the_precharge():
    cell = LOGIC["input_gate"]
    m = S.Model(cdl.read(CASES / "input_stack.cdl", "input_stack"), cell)
    assert m.view.static == {"xb": "x"}
    x1 = next(i for i, c in enumerate(m.codes) if c["x"])
    x0 = next(i for i, c in enumerate(m.codes) if not c["x"])
    # x' high: its evaluate grounds m and ft ...
    assert set(m.nets_of(m.ev_lo[x0])) == {"m", "ft"}
    # ... and in the precharge x' still joins them to d_l, which is being precharged
    lo, hi = m.precharge((0,))
    assert set(m.nets_of(hi)) == {"m", "ft"} and lo == 0
    lo, hi = m.precharge((1,))
    assert set(m.nets_of(hi)) == {"ft"}
    assert all(m.discharged(p, c) == 0 for p in (x0, x1) for c in (x0, x1))
    a = S.analyse(cdl.read(CASES / "input_stack.cdl", "input_stack"), cell)
    assert set(a.candidates) == {"y_h", "y_l"} and all(a.candidates.values())


def test_output_without_an_inverter_raises():
    with pytest.raises(ValueError, match="y_l is not driven by one inverter"):
        _analyse("no_inverter", _and2())


def test_node_without_precharge_raises():
    with pytest.raises(ValueError, match="y_l: its inverter's input d_l has no pfet gated by clk"):
        _analyse("no_precharge", _and2())


def test_low_output_wired_to_ground_raises():
    with pytest.raises(ValueError,
                       match=r"y_l must stay low in \(a_h b_h\) but its dynamic node d_l is joined to VGND"):
        _analyse("wrong_rail", _and2())


def test_wrong_logic_for_the_netlist_raises():
    with pytest.raises(ValueError, match="not ports"):
        _analyse("and2_known", _xor())


def test_sequence_holds_every_pair_consecutively():
    a, b, c, d, e = ({"x": i} for i in range(5))
    pairs = [(a, b), (d, e), (b, c), (c, a)]
    seq = S.sequence(pairs)
    assert seq == [a, b, c, a, d, e]
    held = list(zip(seq, seq[1:]))
    assert all(p in held for p in pairs)
    assert S.sequence([]) == []
    assert S._padded([[a, b], [c]]) == [[a, b], [c, c]]


# ------------------------------------------------------------------ the method on every cell


def _domino_cells() -> list[str]:
    out = []
    for p in sorted(CELL_DIR.glob("*.cdl")):
        try:
            logic_of(p.stem)
        except KeyError:
            continue
        out.append(p.stem)
    return out


@pytest.mark.parametrize("name", _domino_cells())
def test_candidates_are_the_best_pairs_of_the_score(name):
    """The ranked search against the score of every (previous, code) pair."""
    cell = logic_of(name)
    nl = cdl.read(CELL_DIR / f"{name}.cdl", f"amrail__{name}")
    a = S.analyse(nl, cell)
    m = S.Model(nl, cell)
    n = len(m.codes)
    assert a.n_codes == n == len(codes(cell))
    for o in cell.outputs:
        scores = [m.score(p, c, o) for c in range(n) for p in range(n)]
        scores = [s for s in scores if s is not None]
        got = a.candidates[o]
        if not scores:
            assert not got, (o, "fires in every code")
            continue
        assert got and got[0].score == pytest.approx(max(scores), abs=1e-9), o
        assert [c.score for c in got] == sorted((c.score for c in got), reverse=True)
        for c in got:
            assert m.score(m.codes.index(c.prev), m.codes.index(c.code), o) == pytest.approx(c.score)


# ------------------------------------------------------------------ agreement with the bench


def _targets(wd: Path) -> tuple[list[K.Target], list[list]]:
    targets, pairs = [], []
    for name in LIBRARY:
        nl = cdl.read(CELL_DIR / f"{name}.cdl", f"amrail__{name}")
        cell = logic_of(name)
        targets.append(K.Target(DS.write_sized(nl, wd / f"{name}.spice"), cell, name))
        pairs.append(S.analyse(nl, cell).pairs())
    return targets, pairs


@needs_sim
def test_method_agrees_with_every_pair_on_the_library(tmp_path):
    targets, pairs = _targets(tmp_path)
    none = [{} for _ in targets]
    r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    with ThreadPoolExecutor(max_workers=2) as ex:
        every = ex.submit(K.charge_sharing, targets, CORNER, tmp_path / "every", none, jobs())
        chosen = ex.submit(S.charge_sharing, targets, CORNER, tmp_path / "chosen", none, pairs, jobs())
        every, chosen = every.result(), chosen.result()
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime
    rows, bad = [], []
    for t, e, c, pr in zip(targets, every, chosen, pairs):
        assert not e.missing and not c.missing, (t.name, e.missing, c.missing)
        assert len(e.cases) == sum(len(K.low_outputs(t.cell, x)) for x in codes(t.cell)) * len(codes(t.cell))
        for o in t.cell.outputs:
            we = e.worst(o)
            mine = [x for x in S.cases_of(c, pr) if x.output == o]
            assert we is not None and mine, (t.name, o)
            wm = min(mine, key=lambda x: x.node_min)
            rows.append(f"{t.name} {o}: every pair {we.pair} {we.node_min:.4f} V; "
                        f"method {wm.pair} {wm.node_min:.4f} V ({(wm.node_min - we.node_min) * 1e3:+.2f} mV)")
            if abs(wm.node_min - we.node_min) > AGREE:
                bad.append(rows[-1])
    print("\n".join(rows + [f"ngspice CPU {cpu:.1f} s, wall {time.perf_counter() - t0:.1f} s"]))
    assert not bad, "\n".join(bad)


@needs_sim
def test_run_with_the_chosen_pairs(tmp_path):
    name = "ao21_d1"
    nl = cdl.read(CELL_DIR / f"{name}.cdl", f"amrail__{name}")
    cell = logic_of(name)
    t = K.Target(DS.write_sized(nl, tmp_path / f"{name}.spice"), cell, name)
    pairs = S.analyse(nl, cell).pairs()
    (r,) = S.run([t], CORNER, tmp_path, [pairs], pulses=False, hold=2e-9, jobs=jobs())
    assert not r.sharing.missing and not r.hold.missing
    measured = [(c.prev, c.code) for c in r.sharing.cases]
    assert all(p in measured for p in pairs)
    # the sequence holds the chosen pairs, far from every ordered pair
    assert len(r.sharing.cases) < len(codes(cell)) ** 2
    # the stopped clock follows each output's worst measured pair
    worst = K.worst_pairs(r.sharing)
    held = [(c.prev, c.code) for c in r.hold.cases]
    assert all(p in worst for p in held) and all(p in held for p in worst)
    assert {c.output for c in r.hold.cases} == set(cell.outputs)
    with pytest.raises(ValueError, match="one non-empty list of pairs per target"):
        S.run([t], CORNER, tmp_path, [[]])


# ------------------------------------------------------------------ every pair in chained pieces


@pytest.mark.parametrize("n, max_pairs", [(1, 1), (1, 512), (2, 1), (3, 4), (7, 10), (8, 64), (64, 512), (64, 1000)])
def test_chained_pieces_hold_every_ordered_pair_once(n, max_pairs):
    cs = [{"c": i} for i in range(n)]
    pieces = S.chained_pieces(cs, max_pairs)
    assert S.piece_problems(pieces, cs, max_pairs) == []
    held = [(p["c"], c["c"]) for s in pieces for p, c in zip(s, s[1:])]
    assert sorted(held) == [(a, b) for a in range(n) for b in range(n)]
    assert all(1 <= len(s) - 1 <= max_pairs for s in pieces)
    assert len(pieces) == -(-n * n // max_pairs)
    # chained: each piece starts on the code the one before ends on
    assert all(a[-1] == b[0] for a, b in zip(pieces, pieces[1:]))
    # a piece dropped, or one held twice, is found
    for i in range(len(pieces)):
        dropped = pieces[:i] + pieces[i + 1:]
        assert len(S.piece_problems(dropped, cs, max_pairs)) == len(pieces[i]) - 1
    assert S.piece_problems(pieces + pieces[:1], cs, max_pairs)
    longest = max(len(s) - 1 for s in pieces)
    if longest > 1:
        assert S.piece_problems(pieces, cs, longest - 1)


def test_chained_pieces_are_the_benchs_walk():
    for name in ("and2_d1", "ao21_d1", "g3_d1_h"):
        cell = logic_of(name)
        assert S.every_pair(codes(cell)) == K.pair_sequence(cell)
        (whole,) = S.chained_pieces(codes(cell), len(codes(cell)) ** 2)
        assert whole == K.pair_sequence(cell)
    pieces = S.chained_pieces(codes(logic_of("g3_d1_h")))
    assert [len(s) - 1 for s in pieces] == [S.PIECE_PAIRS] * 8
    assert S.sixty_four() == ["g3_d1_h", "g3_d1_h_x4", "g3_d1_l", "g3_d1_l_x4", "g3_d2_h", "g3_d2_l",
                             "i3_d1_h", "i3_d1_h_x4", "i3_d1_l", "i3_d1_l_x4"]
    with pytest.raises(ValueError, match="max_pairs 0 < 1"):
        S.chained_pieces(codes(logic_of("and2_d1")), 0)


@pytest.mark.parametrize("name", LIBRARY + ["g3_d1_h", "g3_d1_l", "g3_d2_h", "g3_d2_l"])
def test_first_candidate_has_rank_one(name):
    cell = logic_of(name)
    nl = cdl.read(CELL_DIR / f"{name}.cdl", f"amrail__{name}")
    a, m = S.analyse(nl, cell), S.Model(nl, cell)
    for o in cell.outputs:
        first = a.best(o)
        rank, ties = S.rank_of(m, o, first.prev, first.code)
        assert rank == 1 and ties >= 1, (o, rank, ties)
        for c in a.candidates[o][1:]:
            assert S.rank_of(m, o, c.prev, c.code)[0] > 1 or c.score == first.score


# ------------------------------------------------------------------ the report (reports/sharing.md)

REPORT = Path(__file__).resolve().parents[1] / "reports" / "sharing.md"
SS, TT = "ss_100C_1v60", "tt_025C_1v80"


def _report() -> str:
    return REPORT.read_text()


def _row(text: str, cell: str, output: str, corner: str) -> str:
    sec = text.split(f"## {S.LIBRARY_TITLE.format(corner=corner)}\n", 1)[1].split("\n## ", 1)[0]
    return next(ln for ln in sec.splitlines() if ln.startswith(f"| {cell} | {output} |"))


def test_committed_report_has_every_library_cell_within_tolerance():
    text = _report()
    assert S.report_problems(text) == []
    for corner in (SS, TT):
        for name in LIBRARY:
            for o in logic_of(name).outputs:
                cols = [x.strip() for x in _row(text, name, o, corner).strip("|").split("|")]
                assert cols[-1] == "agree" and abs(float(cols[7])) <= S.AGREE * 1e3, (name, o, corner)
    assert text.startswith("# Charge sharing") and "Written by `python -m amrail.char.sharing --out " in text


def _push(row: str, mv: float, diff_too: bool) -> str:
    cols = row.strip("|").split("|")
    v = float(cols[6]) + mv * 1e-3
    cols[6] = f" {v:.4f} "
    if diff_too:
        cols[7] = f" {(v - float(cols[3])) * 1e3:+.2f} "
    return "|" + "|".join(cols) + "|"


def _cut_section(text: str, title: str) -> str:
    head, rest = text.split(f"## {title}\n", 1)
    return head + ("## " + rest.split("\n## ", 1)[1] if "\n## " in rest else "")


GARBLES = {
    "row removed": (lambda t: t.replace(_row(t, "ao21_d2", "y_l", SS) + "\n", ""),
                    "ao21_d2 y_l: 0 rows"),
    "value and difference past 2 mV": (lambda t: t.replace(_row(t, "gpk_d1_p", "p", TT),
                                                            _push(_row(t, "gpk_d1_p", "p", TT), 2.5, True)),
                                       "gpk_d1_p p: verdict 'agree'"),
    "value past 2 mV": (lambda t: t.replace(_row(t, "or2_d1", "y_l", SS),
                                             _push(_row(t, "or2_d1", "y_l", SS), -2.5, False)),
                        "or2_d1 y_l: difference"),
    "library corner section missing": (lambda t: _cut_section(t, S.LIBRARY_TITLE.format(corner=TT)),
                                       f"section '{S.LIBRARY_TITLE.format(corner=TT)}' missing"),
    "64-code corner section missing": (lambda t: _cut_section(t, S.PIECES_TITLE.format(corner=SS)),
                                       f"section '{S.PIECES_TITLE.format(corner=SS)}' missing"),
    "no head": (lambda t: t.replace("Written by `python -m amrail.char.sharing", "Written by `amrail", 1),
                "head:"),
    "no result": (lambda t: t.replace(_row(t, "and2_d1", "y_h", TT),
                                      "| and2_d1 | y_h |" + " |" * (len(S.COLUMNS) - 3)
                                      + " no result: ngspice failed |"),
                  "and2_d1 y_h: no result"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_report_gives_a_finding(garble):
    change, finding = GARBLES[garble]
    text = change(_report())
    assert text != _report()
    found = S.report_problems(text)
    assert any(finding in f for f in found), found


def test_method_agrees_with_every_ordered_pair_on_the_64_code_cells():
    """Where every ordered pair still runs (the 64-code G3 gates, in chained pieces, make
    sharing), the method's worst candidate is within the 2 mV tolerance of the exhaustive worst
    at every corner (reports/sharing.md).  Not met on g3_d2_l (unmet.toml)."""
    text = REPORT.read_text()
    secs = S._sections(text)
    bad = []
    for c in ngspice.CORNERS:
        title = S.PIECES_TITLE.format(corner=c)
        assert title in secs, f"reports/sharing.md has no section {title}"
        rows = S._table_rows(secs[title])
        assert {r.get("cell") for r in rows} >= set(S.sixty_four()), rows
        bad += [f"{r['cell']} {r['output']} {c}: {r['difference (mV)']} mV" for r in rows
                if r.get("verdict") != "agree"]
    assert not bad, "the method disagrees with every ordered pair: " + "; ".join(bad)
