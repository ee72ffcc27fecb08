"""Liberty files lib/amrail__<corner>.lib: OpenSTA reads them (and computes the tabled
delays), they equal a fresh characterisation, and one arc per cell re-simulated lies
within 10 % of its table at a point where rise and fall differ -- with damaged copies
(each table scaled just past and just within 10 % either way, rise and fall tables swapped,
a delay table halved) that must fail or pass at exactly the damaged table; a table scaled
just past in one corner's file is the one finding of the gate over all corners, and it names
that corner, cell, arc and table.

Cost: the regeneration extracts every cell and runs one ngspice deck per cell and corner
(plus one leakage deck per corner), ``AMRAIL_JOBS`` (default: all cores) at a time; the
re-simulation is one more deck per corner, run once per test run and shared by the xdist
workers (conftest.run_once); the damage tests only compare damaged copies again (0.1-0.7 s
each).  Measured (shared 8-core machine, AMRAIL_JOBS=2, ``pytest -n 2``): 83 s for the
regeneration test, 8-10 s per re-simulation test, ~4 min of CPU in all; with ``-n 3`` and
AMRAIL_JOBS unset: 39 s wall (63 s under a load average of ~10), one re-simulation 7-9 s
(14 s under that load).

Exact text equality: the decks are fixed text, and repeated runs (2 and 8 parallel decks,
with and without OMP_NUM_THREADS=1) wrote identical files.  Leakage, the one quantity near
the solver's noise floor, is quantised to 1e-5 nW (amrail.char.bench.LEAK_QUANTUM) before it
is written: unquantised, a tie cell's ~1e-8 nW flipped sign between two runs.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from amrail.char import check as CK
from amrail.verify.damage import DAMAGES
from amrail.char import libparse as L
from amrail.char.__main__ import characterise_libraries, lib_path
from amrail.sim.ngspice import CORNERS
from amrail.writer import stale_lines
from amrail.writer.liberty import liberty_text

from conftest import jobs, run_once

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = ROOT / "lib"

needs_sim = pytest.mark.needs("magic", "ngspice", "$PDK_ROOT")
needs_sta = pytest.mark.needs("sta")


def committed(corner: str) -> str:
    p = lib_path(LIB_DIR, corner)
    assert p.is_file(), f"{p} is not committed; run python -m amrail.char --lib lib/"
    return p.read_text()


def _logic_subckts(out: Path):
    """Freshly extracted logic cells (the re-simulation's netlists)."""
    from amrail.cells.registry import all_cells
    from amrail.char.netlists import extract_library
    cells = [c for c in all_cells() if c.kind == "logic"]
    return extract_library(out, jobs(), cells)


# ---------------------------------------------------------------- OpenSTA


def _sta(script: str, wd: Path) -> str:
    (wd / "s.tcl").write_text(script)
    r = subprocess.run(["sta", "-no_init", "-exit", str(wd / "s.tcl")], capture_output=True,
                       text=True, timeout=120)
    text = r.stdout + r.stderr
    assert r.returncode == 0, text
    return text


@needs_sta
@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_lib_and_computes_table_delays(corner, tmp_path):
    """OpenSTA reads the file without warnings, lists each cell's arcs, and its delay
    calculation at a table point returns the tabled cell_rise / cell_fall."""
    text = committed(corner)
    lib = L.parse(text)
    points = CK.arc_points(text)
    assert points, "no timing arcs in the Liberty file"
    ports, insts = [], []
    for n, p in enumerate(points):
        conns = [f".{p.pin}(a{n})", f".{p.out}(y{n})"] + [f".{s}(s{n}_{s})" for s, _ in p.side]
        ports += [f"a{n}", f"y{n}"] + [f"s{n}_{s}" for s, _ in p.side]
        insts.append(f"  amrail__{p.cell} u{n} ({', '.join(conns)});")
    ins = [x for x in ports if not x.startswith("y")]
    outs = [x for x in ports if x.startswith("y")]
    (tmp_path / "top.v").write_text(
        f"module top ({', '.join(ports)});\n  input {', '.join(ins)};\n  output {', '.join(outs)};\n"
        + "\n".join(insts) + "\nendmodule\n")
    script = [f"read_liberty {lib_path(LIB_DIR, corner)}", f"read_verilog {tmp_path / 'top.v'}",
              "link_design top"]
    for c in sorted(g.name for g in lib.sub("cell")):
        script.append(f"report_lib_cell {c}")
    for n, p in enumerate(points):
        script += [f"set_input_transition {p.slew} [get_ports a{n}]", f"set_load {p.load} [get_ports y{n}]"]
    for n, p in enumerate(points):
        script.append(f'puts "DCALC u{n}"')
        script.append(f"report_dcalc -from u{n}/{p.pin} -to u{n}/{p.out} -digits 6")
    out = _sta("\n".join(script) + "\n", tmp_path)
    assert not re.search(r"^(Warning|Error)", out, re.M), out
    for g in lib.sub("cell"):
        assert f"Cell {g.name}" in out
    blocks = re.split(r"^DCALC ", out, flags=re.M)[1:]
    assert len(blocks) == len(points)
    for n, (p, blk) in enumerate(zip(points, blocks)):
        delays = [float(x) for x in re.findall(r"^Delay = ([-0-9.e]+)", blk, re.M)]
        tabs = L.arc_tables(lib.one("cell", f"amrail__{p.cell}"), p.out, p.pin, p.when)
        want = sorted(tabs[t].at(p.slew, p.load) for t in ("cell_rise", "cell_fall"))
        assert len(delays) == 2, blk
        assert sorted(delays) == pytest.approx(want, rel=1e-4), f"{p.cell}: sta {delays}, table {want}"


# ---------------------------------------------------------------- regeneration
# One test for both corners (and one for each corner's re-simulation below): with
# pytest-xdist a module fixture would run once per worker, repeating the costly part.


@needs_sim
def test_committed_libs_equal_regenerated(tmp_path):
    libs, _, _ = characterise_libraries(tmp_path, jobs())
    problems = []
    for corner, lc in libs.items():
        new, old = liberty_text(lc), committed(corner)
        diff = stale_lines(old, new)
        if diff:
            (tmp_path / f"regenerated_{corner}.lib").write_text(new)
            problems.append(f"lib/amrail__{corner}.lib differs from a fresh characterisation "
                            f"(regenerated copy in {tmp_path}); first differences:\n" + "\n".join(diff))
    assert set(libs) == set(CORNERS)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_lib_comparison_catches_one_digit(corner):
    """The regeneration gate is exact: one table value off by one unit in its last written digit
    (either way) is a stale file, found at its line."""
    text = committed(corner)
    m = re.search(r'values\("([0-9]+\.[0-9]+)', text)
    digits = len(m.group(1).split(".")[1])
    line = text.count("\n", 0, m.start()) + 1
    for d in (1, -1):
        v = f"{float(m.group(1)) + d * 10 ** -digits:.{digits}f}"
        bad = text[:m.start(1)] + v + text[m.end(1):]
        found = stale_lines(bad, text)
        assert len(found) == 1 and found[0].startswith(f"line {line}:"), found


# ---------------------------------------------------------------- re-simulation
# The re-simulation gate: every table at its arc's check point within TOL (10 %) of a
# re-simulation by a deck of its own (amrail.char.check; the same extracted netlists).  One
# re-simulation per corner for the whole run (shared by the xdist workers, conftest.run_once);
# damaged copies of the committed file are only compared again, at the committed file's check
# points.

SCALE_PAST = (1.11, 0.89)     # just past the 10 % limit, on each side: must fail
SCALE_WITHIN = (1.09, 0.91)   # just within it: must pass
CLOSE = 0.005                 # table vs simulation before the 1.09/0.91 cases mean anything


def _resim(shared_root, corner: str):
    """(committed text, its check points, simulated values) of one corner."""
    text = committed(corner)
    points = CK.arc_points(text)
    subs = run_once(shared_root, "resim_logic_cells", lambda out: _logic_subckts(out))
    sims = run_once(shared_root, f"resim_{corner}",
                    lambda out: CK.simulate_points(points, subs, corner, out))
    return text, points, sims


def _tables(text: str, p: CK.ArcPoint) -> dict:
    return L.arc_tables(L.parse(text).one("cell", f"amrail__{p.cell}"), p.out, p.pin, p.when)


def _findings(text: str, sims, points, corner: str = "") -> list[CK.Finding]:
    """What the gate (compare at its default tolerance) flags in ``text`` of ``corner``."""
    return CK.compare(text, sims, points=points, corner=corner)[1]


def _caught(text: str, sims, points) -> list[tuple[str, str]]:
    """(cell, table) of what the gate flags in ``text``."""
    return [(f.cell, f.table) for f in _findings(text, sims, points)]


def _grid(rise, fall, rtr, ftr) -> dict:
    """Four 2 x 2 tables on one index (rows: slew 0.1/0.2 ns, columns: load 0.01/0.02 pF)."""
    return {t: L.Table([0.1, 0.2], [0.01, 0.02], v)
            for t, v in zip(CK.TABLES, (rise, fall, rtr, ftr))}


def test_check_index_choice_and_refusal():
    """The check point maximises the smaller of the delay and transition rise/fall
    separations, skips points with a value below 10 ps (or negative), breaks ties towards
    the lowest indices, and is refused (CheckPointError) when no point separates rise from
    fall by more than 1.5 x TOL."""
    same = [[0.1, 0.2], [0.3, 0.4]]
    # (1, 1): delay 0.4 vs 0.2 (50 %), transition 0.4 vs 0.3 (25 %): the best point
    assert CK.check_index(_grid(same, [[0.1, 0.2], [0.3, 0.2]], same, [[0.1, 0.2], [0.3, 0.3]])) == (1, 1)
    # the same point with a 9 ps transition is skipped; (0, 1) is the next best (20 % / 20 %)
    assert CK.check_index(_grid([[0.1, 0.25], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.2]],
                                [[0.1, 0.25], [0.3, 0.009]], [[0.1, 0.2], [0.3, 0.3]])) == (0, 1)
    # a negative value is skipped too
    assert CK.check_index(_grid([[0.1, 0.25], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.2]],
                                [[0.1, 0.25], [0.3, -0.4]], [[0.1, 0.2], [0.3, 0.3]])) == (0, 1)
    # two equal best points: the lower slew index wins
    tie = [[0.1, 0.2], [0.2, 0.1]]
    assert CK.check_index(_grid(tie, [[0.2, 0.1], [0.1, 0.2]], tie, [[0.2, 0.1], [0.1, 0.2]])) == (0, 0)
    # rise and fall equal everywhere: refused
    with pytest.raises(CK.CheckPointError, match="no table point where rise and fall differ"):
        CK.check_index(_grid(same, same, same, same), "cell X")
    # delay apart by just over / just under 1.5 x TOL (transition by 50 %): taken / refused
    flat = lambda v: [[v] * 2] * 2
    for sep, ok in ((1.5 * CK.TOL + 0.001, True), (1.5 * CK.TOL - 0.001, False)):
        tabs = _grid(flat(0.2), flat(0.2 * (1 - sep)), flat(0.2), flat(0.1))
        assert CK.separation(0.2, 0.2 * (1 - sep)) == pytest.approx(sep)
        if ok:
            assert CK.check_index(tabs) == (0, 0)
        else:
            with pytest.raises(CK.CheckPointError, match=r"cell X: .*delay 14\.9 %, transition 50\.0 %"):
                CK.check_index(tabs, "cell X")
    # every point below 10 ps: refused with its own reason
    tiny = [[0.001, 0.002], [0.003, 0.004]]
    with pytest.raises(CK.CheckPointError, match="below"):
        CK.check_index(_grid(tiny, tiny, tiny, tiny))


@needs_sim
@pytest.mark.parametrize("corner", list(CORNERS))
def test_resimulated_within_10pct_at_rise_fall_check_points(corner, shared_root):
    """The committed tables match the re-simulation within 10 % at each cell's check point,
    a table grid point where rise and fall differ by more than 1.5 x 10 % both ways, in
    delay and in transition (so that the swap cases below mean something)."""
    text, points, sims = _resim(shared_root, corner)
    found, bad = CK.compare(text, sims)
    cells = {p.cell for p in points}
    assert {f.cell for f in found} == cells and len(found) == 4 * len(cells)
    assert not bad, "\n".join(map(str, bad))
    for p in points:
        tabs = _tables(text, p)
        i, j = p.index
        assert (p.slew, p.load) == (tabs["cell_rise"].index_1[i], tabs["cell_rise"].index_2[j])
        sep = CK.rise_fall_separation(tabs, i, j)
        assert sep is not None and min(sep) > 1.5 * CK.TOL, f"{p.cell} {p.index}: {sep}"
        assert all(tabs[t].values[i][j] >= CK.MIN_VALUE for t in CK.TABLES)


def _scaled_cases(shared_root, corner: str, table: str, factor: float):
    """(arc point, damaged text) for each cell's ``table`` scaled by ``factor`` in a copy of
    the committed file, after checking that the copy differs from it in exactly that."""
    text, points, sims = _resim(shared_root, corner)
    out = []
    for p in points:
        damaged = CK.scale_table(text, p, table, factor)
        old, new = _tables(text, p), _tables(damaged, p)
        for t in CK.TABLES:
            want = [[v * (factor if t == table else 1) for v in row] for row in old[t].values]
            assert new[t].values == [pytest.approx(r, rel=1e-5) for r in want], f"{p.cell} {t}"
        assert all(L.cut_cell(damaged, f"amrail__{q.cell}") == L.cut_cell(text, f"amrail__{q.cell}")
                   for q in points if q.cell != p.cell), f"scaling {p.cell} {table} changed another cell"
        out.append((p, damaged))
    return out


@needs_sim
@pytest.mark.parametrize("table", CK.TABLES)
@pytest.mark.parametrize("factor", SCALE_PAST)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_table_scaled_just_past_10pct_caught(corner, factor, table, shared_root):
    """Each cell's ``table`` scaled by 1.11 or 0.89 (just past the limit, each side) in the
    file of ``corner``, every other cell and the other corners' files unchanged: the gate over
    all corners fails with exactly one finding, and it names that corner, cell, arc and table.
    Without the plant the gate passes at every corner."""
    for c in CORNERS:      # without the plant; the other corners' files stay so with it
        t, pts, sims = _resim(shared_root, c)
        assert not _findings(t, sims, pts, c), f"{c} fails without a plant"
    text, points, sims = _resim(shared_root, corner)
    wrong = []
    for p, damaged in _scaled_cases(shared_root, corner, table, factor):
        found = [str(f) for f in _findings(damaged, sims, points, corner)]
        want = f"{corner}: {p.cell} arc {CK.arc_name(p)} {table} @ "
        if len(found) != 1 or not found[0].startswith(want):
            wrong.append(f"{p.cell} {table} x {factor}: want one finding '{want}...', got {found}")
    assert not wrong, "want exactly the scaled table caught:\n" + "\n".join(wrong)


@needs_sim
@pytest.mark.parametrize("table", CK.TABLES)
@pytest.mark.parametrize("factor", SCALE_WITHIN)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_table_scaled_just_within_10pct_passes(corner, factor, table, shared_root):
    """Each cell's ``table`` scaled by 1.09 or 0.91 (just within the limit) passes the gate.
    First the committed table must lie within 0.5 % of the simulation: else passing here
    would prove nothing about where the limit is."""
    text, points, sims = _resim(shared_root, corner)
    found, _ = CK.compare(text, sims, points=points)
    far = [str(f) for f in found if f.table == table and f.error > CLOSE]
    assert not far, f"committed {table} not within {100 * CLOSE:g} % of the simulation:\n" + "\n".join(far)
    wrong = [f"{p.cell} {table} x {factor}: caught {caught}"
             for p, damaged in _scaled_cases(shared_root, corner, table, factor)
             if (caught := _caught(damaged, sims, points))]
    assert not wrong, "want nothing caught:\n" + "\n".join(wrong)


@needs_sim
@pytest.mark.parametrize("pair", CK.PAIRS, ids=["cell_rise_vs_cell_fall", "rise_vs_fall_transition"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_rise_fall_tables_swapped_caught(corner, pair, shared_root):
    """Each cell's rise and fall tables (``pair``) swapped, whole tables, in a copy of the
    file: the gate fails at exactly those two tables of that cell.  The copy's own check
    points are the committed ones (a gate run on the damaged file simulates the same points)."""
    text, points, sims = _resim(shared_root, corner)
    a, b = pair
    wrong = []
    for p in points:
        damaged = CK.swap_tables(text, p, a, b)
        old, new = _tables(text, p), _tables(damaged, p)
        assert new[a].values == old[b].values and new[b].values == old[a].values
        assert CK.arc_points(damaged) == points
        caught = _caught(damaged, sims, points)
        if sorted(caught) != sorted([(p.cell, a), (p.cell, b)]):
            wrong.append(f"{p.cell} {a} <-> {b} swapped: caught {caught}")
    assert not wrong, "want exactly the two swapped tables caught:\n" + "\n".join(wrong)


@needs_sim
@pytest.mark.parametrize("corner", list(CORNERS))
def test_halved_delay_table_caught(corner, shared_root):
    """The registered damage "Liberty delay table halved" (each cell's cell_rise, then
    cell_fall) fails the gate at exactly the damaged table."""
    text, points, sims = _resim(shared_root, corner)
    for p in points:
        for table in ("cell_rise", "cell_fall"):
            damaged = DAMAGES["Liberty delay table halved"].apply(text, p.cell, table)
            assert damaged is not None and damaged != text
            caught = _caught(damaged, sims, points)
            assert caught == [(p.cell, table)], \
                f"halving {p.cell} {table} was not caught (or caught elsewhere): {caught}"
