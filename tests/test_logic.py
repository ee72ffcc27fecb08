"""Proofs of the cell equations (amrail.logic) and checks that the Verilog models match them."""

from __future__ import annotations

import random
import subprocess
import sys
import time
from pathlib import Path

import pytest

from amrail.logic import functions as F
from amrail.logic import prove, verilog
from amrail.logic.adder import adder8, sum_rails

CELLS = list(F.CELLS.values())
IDS = [c.name for c in CELLS]
EQUATIONS_MD = Path(__file__).resolve().parents[1] / "docs" / "equations.md"


def test_appendix_a():
    assert prove.appendix_a() is None


def test_adder_is_a_plus_b_plus_cin():
    assert prove.adder_sum() is None


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_cell_complementary_in_evaluate(cell):
    assert prove.cell_evaluate(cell) is None


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_cell_outputs_low_in_precharge(cell):
    assert prove.cell_precharge(cell) is None


@pytest.mark.parametrize("cell", [c for c in CELLS if not c.in_single],
                         ids=[c.name for c in CELLS if not c.in_single])
def test_domino_cell_quiescent_inputs_give_low_outputs(cell):
    assert prove.cell_quiescent(cell) is None


@pytest.mark.parametrize("name", sorted(prove.MUTANTS))
def test_mutant_fails_with_counterexample(name):
    cex = prove.mutant(name)
    assert cex is not None and cex.startswith("A=") and "A+B+Cin = " in cex


@pytest.mark.parametrize("name", sorted(prove.PAPER_TEXT))
def test_paper_text_as_documented(name):
    expected, check = prove.PAPER_TEXT[name]
    assert ("holds" if check() is None else "refuted") == expected
    assert f"`{name}`" in EQUATIONS_MD.read_text()


def test_python_bool_adder_matches_integers():
    rng = random.Random(4)
    vecs = [(a, b, c) for a in (0, 1, 127, 128, 255) for b in (0, 1, 128, 255) for c in (0, 1)]
    vecs += [(rng.randrange(256), rng.randrange(256), rng.randrange(2)) for _ in range(1500)]
    for a, b, c in vecs:
        rails = sum_rails(adder8(F.BoolOps, [bool(a >> i & 1) for i in range(8)],
                                 [bool(b >> i & 1) for i in range(8)], bool(c)))
        assert all(h != l for h, l in rails), (a, b, c)
        assert sum(h << i for i, (h, _) in enumerate(rails)) == a + b + c, (a, b, c)


def test_adder_precharge_all_rails_low():
    nets = adder8(F.BoolOps, [True] * 8, [False] * 8, True, clk=False)
    assert not any(any(v) for v in nets.values())


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_table_matches_function(cell):
    out = cell.fn(F.BoolOps, {n: False for n in cell.inputs})
    assert sorted(out) == sorted(cell.outputs)
    assert len(set(cell.inputs)) == len(cell.inputs)


def test_surviving_mutant_makes_cli_fail(monkeypatch, capsys):
    monkeypatch.setitem(prove.MUTANTS, "h4_g4_dropped", {})  # "mutant" identical to the design
    assert prove.main(["h4_g4_dropped"]) == 1
    assert "SURVIVED" in capsys.readouterr().out


def test_cli_runs_all_checks_under_10_seconds():
    t0 = time.perf_counter()
    p = subprocess.run([sys.executable, "-m", "amrail.logic.prove"], capture_output=True,
                       text=True, timeout=60)
    wall = time.perf_counter() - t0
    assert p.returncode == 0, p.stdout + p.stderr
    for name in prove.MUTANTS:
        assert f"{name}" in p.stdout
    assert p.stdout.count("CAUGHT") == len(prove.MUTANTS)
    assert p.stdout.count("counterexample:") >= len(prove.MUTANTS)
    assert "FAIL" not in p.stdout and "SURVIVED" not in p.stdout
    assert wall < 10.0, wall


# ---------------------------------------------------------------- Verilog models

def _vectors(cell, rng):
    n = len(cell.inputs)
    return list(range(2 ** n)) if n <= 12 else sorted(rng.sample(range(2 ** n), 512))


@pytest.mark.needs("iverilog", "vvp")
def test_verilog_models_simulate_like_the_functions(tmp_path):
    rng = random.Random(425)
    tb, expect = [], []
    for k, cell in enumerate(CELLS):
        n, outs = len(cell.inputs), cell.outputs
        conns = ", ".join([f".{p}(v{k}[{j}])" for j, p in enumerate(cell.inputs)]
                          + [f".{p}(o{k}[{len(outs) - 1 - j}])" for j, p in enumerate(outs)])
        tb.append(f"reg [{n - 1}:0] v{k}; wire [{len(outs) - 1}:0] o{k};")
        tb.append(f"{verilog.PREFIX}{cell.name} u{k} ({conns});")
        for x in _vectors(cell, rng):
            vals = {p: bool(x >> j & 1) for j, p in enumerate(cell.inputs)}
            got = F.evaluate(cell, F.BoolOps, vals)
            expect.append(f"{cell.name} {x} " + "".join(str(int(got[o])) for o in outs))
    stim, k_of = [], {c.name: k for k, c in enumerate(CELLS)}
    for line in expect:
        name, x, _ = line.split()
        k = k_of[name]
        stim.append(f'v{k} = {x}; #1 $display("{name} {x} %b", o{k});')
    src = (verilog.library() + "module tb;\n" + "\n".join(tb)
           + "\ninitial begin\n" + "\n".join(stim) + "\n$finish;\nend\nendmodule\n")
    (tmp_path / "tb.v").write_text(src)
    subprocess.run(["iverilog", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v")],
                   check=True, capture_output=True, timeout=60)
    p = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True,
                       timeout=60, check=True)
    lines = [ln for ln in p.stdout.splitlines() if ln and ln.split()[0] in k_of]
    assert lines == expect
