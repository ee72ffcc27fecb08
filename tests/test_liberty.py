"""Liberty files lib/amrail__<corner>.lib: OpenSTA reads them (and computes the tabled
delays), they equal a fresh characterisation, and one arc per cell re-simulated lies
within 10 % of its table -- with damaged copies (a delay table halved) that must fail.

Cost: the regeneration extracts every cell and runs one ngspice deck per cell and corner
(plus one leakage deck per corner), ``AMRAIL_JOBS`` (default: all cores) at a time; the
re-simulation is one more deck per corner.  Measured (shared 8-core machine, AMRAIL_JOBS=2,
``pytest -n 2``): 83 s for the regeneration test, 8-10 s per re-simulation test, ~4 min of
CPU in all.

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
from amrail.writer.liberty import liberty_text

from conftest import jobs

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
        if new != old:
            (tmp_path / f"regenerated_{corner}.lib").write_text(new)
            diff = [f"- {a}\n+ {b}" for a, b in zip(old.splitlines(), new.splitlines()) if a != b][:10]
            problems.append(f"lib/amrail__{corner}.lib differs from a fresh characterisation "
                            f"(regenerated copy in {tmp_path}); first differences:\n" + "\n".join(diff))
    assert set(libs) == set(CORNERS)
    assert not problems, "\n".join(problems)


# ---------------------------------------------------------------- re-simulation


@needs_sim
@pytest.mark.parametrize("corner", list(CORNERS))
def test_one_arc_per_cell_resimulated_within_10pct_and_damage_caught(corner, tmp_path):
    """The committed tables at the check point match a re-simulation within 10 %; copies
    with each cell's cell_rise or cell_fall table halved in turn fail the same check, at
    exactly the damaged table (the arcs and indices come from the committed file)."""
    text = committed(corner)
    points = CK.arc_points(text)
    sims = CK.simulate_points(points, _logic_subckts(tmp_path / "x"), corner, tmp_path / "sim")
    found, bad = CK.compare(text, sims)
    cells = {p.cell for p in points}
    assert {f.cell for f in found} == cells and len(found) == 4 * len(cells)
    assert not bad, "\n".join(map(str, bad))

    for p in points:
        for table in ("cell_rise", "cell_fall"):
            damaged = DAMAGES["Liberty delay table halved"].apply(text, p.cell, table)
            assert damaged is not None
            assert damaged != text
            _, bad = CK.compare(damaged, sims)
            assert [(f.cell, f.table) for f in bad] == [(p.cell, table)], \
                f"halving {p.cell} {table} was not caught (or caught elsewhere): {[str(f) for f in bad]}"
