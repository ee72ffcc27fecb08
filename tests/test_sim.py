"""Verilog models of the cells, and ngspice on the Magic-extracted netlists (with parasitics)
against those models at tt_025C_1v80 and ss_100C_1v60: one deck per cell and corner.

The GDS is written once per (xdist) worker into a temporary folder; each cell is extracted there
on first use.  Negative controls: a deliberately wrong (inverted) model must be reported as a
mismatch by the same comparison code; the tap check must fail on a fill, the fill check on an
inverter.  Run with ``pytest -n 8 tests/test_sim.py``.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from amrail.cells.registry import all_cells
from amrail.sim import functional
from amrail.sim.ngspice import CORNERS, vdd as corner_vdd
from amrail.writer import verilog

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "verilog" / "amrail.v"
CELLS = {c.name: c for c in all_cells()}

needs_eda = pytest.mark.needs("magic", "ngspice", "$PDK_ROOT")
needs_iverilog = pytest.mark.needs("iverilog", "vvp")


def inverted(function: dict[str, str]) -> dict[str, str]:
    """A deliberately wrong model, for the negative controls: every output complemented.
    Kept here, not in amrail.sim.functional: no product code builds a wrong model."""
    return {o: f"!({e})" for o, e in function.items()}


# ----------------------------------------------------------------- Verilog


def test_verilog_committed_is_regenerated():
    assert COMMITTED.is_file(), "run: python -m amrail.writer.verilog --out verilog/amrail.v"
    assert COMMITTED.read_text() == verilog.library(), \
        "verilog/amrail.v is stale: python -m amrail.writer.verilog --out verilog/amrail.v"


def test_verilog_has_every_cell():
    text = verilog.library()
    for name in CELLS:
        assert f"module amrail__{name} (" in text
    assert text.count("`ifdef USE_POWER_PINS") == len(CELLS)


@needs_iverilog
@pytest.mark.parametrize("power", [False, True], ids=["no_power_pins", "USE_POWER_PINS"])
def test_verilog_compiles(tmp_path, power):
    cmd = ["iverilog", "-Wall", "-g2005", "-o", str(tmp_path / "a.vvp")]
    cmd += ["-DUSE_POWER_PINS"] if power else []
    r = subprocess.run(cmd + [str(COMMITTED)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def _truth_table_bench() -> str:
    """A testbench printing every output of every logic/tie cell for every input vector."""
    lines = ["module tb;"]
    for c in CELLS.values():
        if not c.outputs:
            continue
        for i in c.inputs:
            lines.append(f"  reg {c.name}_{i};")
        for o in c.outputs:
            lines.append(f"  wire {c.name}_{o};")
        conns = ", ".join(f".{p}({c.name}_{p})" for p in (*c.inputs, *c.outputs))
        lines.append(f"  amrail__{c.name} u_{c.name} ({conns});")
    lines.append("  initial begin")
    for c in CELLS.values():
        if not c.outputs:
            continue
        for vec in functional.vectors_for(c.inputs):
            for i, v in vec.items():
                lines.append(f"    {c.name}_{i} = 1'b{v};")
            lines.append("    #1;")
            ins = " ".join(f"{i}={v}" for i, v in vec.items())
            for o in c.outputs:
                lines.append(f'    $display("{c.name} {o} {ins or "-"} %b", {c.name}_{o});')
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _verilog_vs_python(rows: list[str], model) -> list[str]:
    bad = []
    for row in rows:
        words = row.split(" ")
        name, out, ins, got = (words[0], words[1], words[2:-1], words[-1]) if len(words) >= 4 else (None,) * 4
        vec = {} if ins == ["-"] else {k: int(v) for k, v in (t.split("=") for t in ins)}
        if got not in ("0", "1") or int(got) != verilog.evaluate(model(CELLS[name])[out], vec):
            bad.append(row)
    return bad


@needs_iverilog
def test_verilog_simulates_like_python_model(tmp_path):
    (tmp_path / "tb.v").write_text(_truth_table_bench())
    r = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "tb.vvp"), str(COMMITTED),
                        str(tmp_path / "tb.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    rows = [ln for ln in r.stdout.splitlines() if ln.split(" ", 1)[0] in CELLS]
    n_rows = sum(len(functional.vectors_for(c.inputs)) * len(c.outputs) for c in CELLS.values())
    assert len(rows) == n_rows > 0
    assert _verilog_vs_python(rows, lambda c: c.function) == []
    # negative control: the same comparison flags every row against an inverted model
    assert len(_verilog_vs_python(rows, lambda c: inverted(c.function))) == n_rows


def test_expressions():
    env = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    cases = {"!A": lambda a, b: 1 - a, "A & !B": lambda a, b: a & (1 - b), "A | B": lambda a, b: a | b,
             "A ^ B": lambda a, b: a ^ b, "~(A & B)": lambda a, b: 1 - (a & b), "1": lambda a, b: 1,
             "1'b0": lambda a, b: 0, "A | B & !A": lambda a, b: a | (b & (1 - a))}
    for text, ref in cases.items():
        assert [verilog.evaluate(text, e) for e in env] == [ref(e["A"], e["B"]) for e in env], text
    assert verilog.to_verilog(verilog.parse("!A")) == "~A"
    assert verilog.to_verilog(verilog.parse("1")) == "1'b1"
    for bad in ("A &", "(A", "A B", "A + B", ""):
        with pytest.raises(ValueError):
            verilog.parse(bad)


# ----------------------------------------------------------------- comparison code


def test_vectors_and_levels():
    assert functional.vectors_for(("A",)) == [{"A": 0}, {"A": 1}, {"A": 0}]
    v2 = functional.vectors_for(("A", "B"))
    assert len(v2) == 5 and len({tuple(v.values()) for v in v2}) == 4
    assert all(sum(a[k] != b[k] for k in a) == 1 for a, b in zip(v2, v2[1:]))   # Gray order
    vdd = 1.8
    assert functional.compare({"Y": 1}, {"Y": 1.70}, vdd) == {"Y": "ok"}
    assert functional.compare({"Y": 1}, {"Y": 1.60}, vdd) == {"Y": "undefined"}   # < 0.9*VDD
    assert functional.compare({"Y": 0}, {"Y": 0.17}, vdd) == {"Y": "ok"}
    assert functional.compare({"Y": 0}, {"Y": 0.19}, vdd) == {"Y": "undefined"}   # > 0.1*VDD
    assert functional.compare({"Y": 0}, {"Y": 1.8}, vdd) == {"Y": "mismatch"}
    assert functional.compare({"Y": 0}, {}, vdd) == {"Y": "undefined"}
    empty = functional.FunctionalResult("x", "tt_025C_1v80", "logic", vdd)
    assert not empty.ok          # nothing checked is not a pass


# ----------------------------------------------------------------- gates just past their limits
# The functional check (_logic and _tie) judges every sampled output with functional.compare
# (through functional.level); the tie's unloaded level with functional.tie_unloaded_ok.  These
# cases put a level 1 mV either side of each limit at each corner's VDD.

MV = 1e-3
LIMIT_SIDES = [pytest.param(c, bit, side, id=f"{c}-logic{bit}-{side}")
               for c in CORNERS for bit in (1, 0) for side in ("inside", "past")]


@pytest.mark.parametrize("corner,bit,side", LIMIT_SIDES)
def test_level_just_past_threshold(corner, bit, side):
    """Logic 1 needs v > HIGH*VDD, logic 0 v < LOW*VDD: 1 mV inside is ok, 1 mV past is undefined."""
    vdd = corner_vdd(corner)
    limit = (functional.HIGH if bit else functional.LOW) * vdd
    towards_rail = 1 if bit else -1
    v = limit + (towards_rail if side == "inside" else -towards_rail) * MV
    verdict = functional.compare({"Y": bit}, {"Y": v}, vdd)["Y"]
    assert verdict == ("ok" if side == "inside" else "undefined"), (vdd, limit, v, verdict)
    assert functional.level(v, vdd) == (bit if side == "inside" else None)


@pytest.mark.parametrize("corner,bit,side", LIMIT_SIDES)
def test_level_wrong_rail_just_past_threshold(corner, bit, side):
    """A level on the other side of the opposite threshold is a mismatch; 1 mV short of it,
    undefined (both fail; the verdict names which)."""
    vdd = corner_vdd(corner)
    other = (functional.LOW if bit else functional.HIGH) * vdd   # the opposite rail's threshold
    towards_other_rail = -1 if bit else 1
    v = other + (towards_other_rail if side == "past" else -towards_other_rail) * MV
    verdict = functional.compare({"Y": bit}, {"Y": v}, vdd)["Y"]
    assert verdict == ("mismatch" if side == "past" else "undefined"), (vdd, other, v, verdict)


@pytest.mark.parametrize("corner,bit,side", LIMIT_SIDES)
def test_tie_levels_just_past_limits(corner, bit, side):
    """Tie cell (tiehi: bit 1, tielo: bit 0).  Loaded (TIE_CURRENT towards the other rail): the
    logic threshold, judged by compare as in _tie.  Unloaded: within TIE_UNLOADED*VDD of the
    rail, a limit on both sides of the rail (abs), 1 mV inside passes, 1 mV past fails."""
    vdd = corner_vdd(corner)
    rail = bit * vdd
    inside = side == "inside"
    # loaded level, 1 mV either side of the logic threshold
    limit = (functional.HIGH if bit else functional.LOW) * vdd
    towards_rail = 1 if bit else -1
    loaded = limit + (towards_rail if inside else -towards_rail) * MV
    assert functional.compare({"HI": bit}, {"HI": loaded}, vdd) == {"HI": "ok" if inside else "undefined"}
    # unloaded level, 1 mV either side of rail -/+ TIE_UNLOADED*VDD
    margin = functional.TIE_UNLOADED * vdd
    for direction in (-1, 1):
        v = rail + direction * (margin - MV if inside else margin + MV)
        assert functional.tie_unloaded_ok(v, bit, vdd) is inside, (vdd, rail, margin, v)
    assert not functional.tie_unloaded_ok(None, bit, vdd)
    assert not functional.tie_unloaded_ok(float("nan"), bit, vdd)


# ----------------------------------------------------------------- one output of many just past
# The functional verdict runs over every vector and output (functional.judge_logic, as _logic
# uses it on ngspice's measures).  Every output of every vector is planted well inside its rail
# (2 % of VDD from it) but one, put 1 mV past its limit: the result fails with exactly one
# line, naming that vector (index, inputs) and output.  Models: a two-output one (S = A ^ B,
# C = A & B over the vectors 00 01 11 10 00) and inv_1's (A = 0 1 0: the first and last vectors
# share their inputs, so only the index tells them apart).

TWO_OUTPUTS = ("two_outputs", ("A", "B"), ("S", "C"), {"S": "A ^ B", "C": "A & B"})
INV_1 = ("inv_1", CELLS["inv_1"].inputs, CELLS["inv_1"].outputs, CELLS["inv_1"].function)
WELL_INSIDE = 0.02          # fraction of VDD from its rail for every output that must pass


def _past(term: str, bit: int, vdd: float, side: str = "past") -> float | None:
    """A level for an output expected ``bit``: 1 mV past (or inside) its own threshold
    ('undefined'), 1 mV past the opposite one ('mismatch'), or no measurement ('missing')."""
    if term == "missing":
        return None
    sign = 1 if side == "past" else -1
    if term == "undefined":
        limit = (functional.HIGH if bit else functional.LOW) * vdd
        return limit - sign * MV if bit else limit + sign * MV
    limit = (functional.LOW if bit else functional.HIGH) * vdd     # the other rail's threshold
    return limit - sign * MV if bit else limit + sign * MV


def _measures(function, outputs, vecs, vdd, plant=None) -> dict[str, float]:
    """ngspice-style measures, every output well inside its rail, but ``plant`` = (k, o, v)."""
    vals = {}
    for k, vec in enumerate(vecs):
        for o, e in functional.expected_for(function, outputs, vec).items():
            vals[functional.sample_key(k, o)] = (1 - WELL_INSIDE) * vdd if e else WELL_INSIDE * vdd
    if plant:
        k, o, v = plant
        del vals[functional.sample_key(k, o)]
        if v is not None:
            vals[functional.sample_key(k, o)] = v
    return vals


def _result(model, corner, vals) -> functional.FunctionalResult:
    name, inputs, outputs, function = model
    vdd = corner_vdd(corner)
    r = functional.FunctionalResult(name, corner, "logic", vdd)
    r.vectors = functional.judge_logic(function, outputs, functional.vectors_for(inputs), vals, vdd)
    return r


def _one_output_plants():
    out = []
    for model in (TWO_OUTPUTS, INV_1):
        name, inputs, outputs, function = model
        vecs = functional.vectors_for(inputs)
        for corner in CORNERS:
            for bit in (1, 0):
                for o in outputs:
                    # the last vector expecting ``bit`` on o
                    k = max(k for k, v in enumerate(vecs) if verilog.evaluate(function[o], v) == bit)
                    for term in ("undefined", "mismatch", "missing"):
                        out.append(pytest.param(model, corner, bit, o, k, term,
                                                id=f"{name}-{corner}-logic{bit}-{term}-{o}@v{k}"))
    return out


@pytest.mark.parametrize("model,corner,bit,output,k,term", _one_output_plants())
def test_one_output_just_past_is_named(model, corner, bit, output, k, term):
    """Exactly one output of one vector past its limit (1 mV below 0.9 VDD for a logic 1,
    1 mV above 0.1 VDD for a logic 0; 1 mV past the other rail's threshold; not measured),
    the others well inside: the result fails and names that vector and output only."""
    _, inputs, outputs, function = model
    vdd = corner_vdd(corner)
    vecs = functional.vectors_for(inputs)
    assert len(vecs) > 2
    clean = _result(model, corner, _measures(function, outputs, vecs, vdd))
    assert clean.ok and clean.mismatches == [], clean.summary()
    if term == "undefined":     # 1 mV inside the limit passes
        inside = _result(model, corner, _measures(function, outputs, vecs, vdd,
                                                  (k, output, _past(term, bit, vdd, "inside"))))
        assert inside.ok and inside.mismatches == [], inside.summary()
    r = _result(model, corner, _measures(function, outputs, vecs, vdd, (k, output, _past(term, bit, vdd))))
    assert not r.ok
    failing = [(n, o) for n, v in enumerate(r.vectors) for o, x in v.verdict.items() if x != "ok"]
    assert failing == [(k, output)], r.summary()
    verdict = "mismatch" if term == "mismatch" else "undefined"
    assert r.vectors[k].verdict[output] == verdict
    assert len(r.mismatches) == 1, r.mismatches
    line = r.mismatches[0]
    assert line.startswith(f"vector {k} {vecs[k]} at "), line
    level = "not measured" if term == "missing" else "measured "
    assert f": {output} expected {bit} {level}" in line and line.endswith(f"({verdict})"), line


# The tie verdict (functional.judge_tie, as _tie uses it): the loaded level as a logic level and
# the unloaded level within TIE_UNLOADED * VDD of its rail.  One term planted just past, the
# other well inside: exactly one failure, naming the output and the term.

TIE_PLANTS = [pytest.param(corner, cell, term, id=f"{corner}-{cell}-{term}")
              for corner in CORNERS for cell in ("tiehi", "tielo")
              for term in ("loaded-undefined", "loaded-mismatch", "loaded-missing",
                           "unloaded-towards-other-rail", "unloaded-away-from-other-rail",
                           "unloaded-missing")]


def _tie_levels(bit, vdd, term=None, side="past"):
    """(loaded, unloaded) levels of a tie expected ``bit``: well inside, but ``term``."""
    rail = bit * vdd
    towards_other = -1 if bit else 1
    margin = functional.TIE_UNLOADED * vdd
    loaded = rail + towards_other * WELL_INSIDE * vdd
    unloaded = rail + towards_other * 0.2 * margin
    if term and term.startswith("loaded-"):
        loaded = _past(term.split("-", 1)[1], bit, vdd, side)
    elif term and term == "unloaded-missing":
        unloaded = None
    elif term:
        d = towards_other if term == "unloaded-towards-other-rail" else -towards_other
        unloaded = rail + d * (margin + MV if side == "past" else margin - MV)
    return loaded, unloaded


@pytest.mark.parametrize("corner,cell,term", TIE_PLANTS)
def test_tie_one_term_just_past_is_named(corner, cell, term):
    c = CELLS[cell]
    (o,) = c.outputs
    bit = verilog.evaluate(c.function[o], {})
    vdd = corner_vdd(corner)

    def result(loaded, unloaded):
        r = functional.FunctionalResult(cell, corner, "tie", vdd)
        vec, chk = functional.judge_tie(o, bit, loaded, unloaded, vdd, 1e-9)
        r.vectors.append(vec)
        r.checks.append(chk)
        return r

    clean = result(*_tie_levels(bit, vdd))
    assert clean.ok and clean.mismatches == [], clean.summary()
    if not term.endswith(("missing", "mismatch")):     # 1 mV inside the limit passes
        inside = result(*_tie_levels(bit, vdd, term, "inside"))
        assert inside.ok and inside.mismatches == [], inside.summary()
    r = result(*_tie_levels(bit, vdd, term))
    assert not r.ok
    assert len(r.mismatches) == 1, r.mismatches
    line = r.mismatches[0]
    if term.startswith("loaded-"):
        verdict = "mismatch" if term == "loaded-mismatch" else "undefined"
        assert [k.ok for k in r.checks] == [True], r.summary()
        assert line.startswith(f"vector 0 {{}} ({functional.TIE_LOADED}) at "), line
        level = "not measured" if term == "loaded-missing" else "measured "
        assert f": {o} expected {bit} {level}" in line and line.endswith(f"({verdict})"), line
    else:
        assert r.vectors[0].ok, r.summary()
        assert line.startswith(f"unloaded level of {o}: {o} = "), line


# ----------------------------------------------------------------- ngspice on extracted netlists


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Writes the library GDS once; returns ``netlist(name)`` extracting each cell on first use."""
    from amrail.verify.magic import extract
    from amrail.writer.gds import write_gds

    root = tmp_path_factory.mktemp("sim")
    gds = write_gds([c.draw() for c in CELLS.values()], root / "gds" / "amrail.gds")
    cache: dict[str, Path] = {}

    def netlist(name: str) -> Path:
        if name not in cache:
            cache[name] = extract(gds, f"amrail__{name}", root / "ext" / name, parasitics=True)
        return cache[name]

    netlist.root = root
    return netlist


# the domino cells' function after extraction is the domino bench's: every valid dual-rail code
# with precharge between codes (tests/test_domino_library.py, over every domino cell)
CASES = [pytest.param(n, c, id=f"{n}-{c}") for n in CELLS for c in CORNERS if CELLS[n].kind != "domino"]


@needs_eda
@pytest.mark.parametrize("name,corner", CASES)
def test_cell_matches_model(extracted, name, corner):
    c = CELLS[name]
    r = functional.check(c, corner, extracted(name), extracted.root / "run" / f"{name}_{corner}")
    print(r.summary())
    assert r.ok, r.summary() + "\n" + "\n".join(r.mismatches)
    if c.kind == "logic":
        assert len(r.vectors) == len(functional.vectors_for(c.inputs)) >= 2 ** len(c.inputs)
        assert all(set(v.measured) == set(c.outputs) for v in r.vectors)
    elif c.kind == "tie":
        assert len(r.vectors) == 1 and r.checks
    else:
        names = {k.name for k in r.checks}
        assert "no devices" in names and (c.kind != "tap" or {"VPWR = VPB", "VGND = VNB"} <= names)


@needs_eda
@pytest.mark.parametrize("name,corner", [("inv_1", "tt_025C_1v80"), ("clkbuf_2", "ss_100C_1v60"),
                                         ("tiehi", "tt_025C_1v80")])
def test_negative_inverted_model_is_a_mismatch(extracted, name, corner):
    c = CELLS[name]
    r = functional.check(c, corner, extracted(name), extracted.root / "neg" / f"{name}_{corner}",
                         function=inverted(c.function))
    assert not r.ok
    assert r.vectors and all(v.verdict[o] == "mismatch" for v in r.vectors for o in c.outputs), r.summary()


@needs_eda
def test_one_vector_of_a_real_run_is_named(extracted):
    """inv_1 simulated once at tt against a model wrong at A = 1 only (Y = 1): exactly one
    of its three vectors fails, named by index and inputs; the same measured levels judged
    against the real model pass."""
    c = CELLS["inv_1"]
    r = functional.check(c, "tt_025C_1v80", extracted("inv_1"), extracted.root / "neg" / "inv_1_one_vector",
                         function={"Y": "1"})
    assert len(r.vectors) == 3 and not r.ok, r.summary()
    assert len(r.mismatches) == 1, r.summary()
    assert r.mismatches[0].startswith("vector 1 {'A': 1} at 1.90 ns: Y expected 1 measured "), r.mismatches
    assert r.mismatches[0].endswith("(mismatch)"), r.mismatches
    measured = {functional.sample_key(k, o): x for k, v in enumerate(r.vectors) for o, x in v.measured.items()}
    again = functional.judge_logic(c.function, c.outputs, functional.vectors_for(c.inputs), measured, r.vdd)
    assert all(v.ok for v in again), r.summary()


@needs_eda
def test_negative_tap_check_on_a_fill(extracted):
    r = functional.check(CELLS["fill_1"], "tt_025C_1v80", extracted("fill_1"),
                         extracted.root / "neg" / "fill_as_tap", kind="tap")
    assert not r.ok
    assert {k.name for k in r.checks if not k.ok} == {"VPWR = VPB", "VGND = VNB"}, r.summary()


@needs_eda
def test_negative_fill_check_on_an_inverter(extracted):
    r = functional.check(CELLS["inv_1"], "tt_025C_1v80", extracted("inv_1"),
                         extracted.root / "neg" / "inv_as_fill", kind="fill")
    assert not r.ok
    assert {k.name for k in r.checks if not k.ok} == {"no devices"}, r.summary()


# ----------------------------------------------------------------- one thread per ngspice run

@pytest.mark.needs("ngspice", "$PDK_ROOT")
def test_every_deck_runs_one_thread(tmp_path):
    """The deck writer puts 'set num_threads=1' in a .control block ahead of the bench, and
    ngspice takes it (the bench's own .control block echoes the variable back)."""
    from amrail.sim.ngspice import simulate
    body = ("R1 a 0 1k\nV1 a 0 1\n.op\n"
            ".control\necho threads=$num_threads\n.endc\n")
    res = simulate(body, "tt_025C_1v80", tmp_path, name="threads")
    text = (tmp_path / "threads.spice").read_text()
    ctl = text.index(".control\nset num_threads=1\n.endc\n")
    assert ctl < text.index("R1 a 0 1k")
    assert res.values.get("threads") == 1.0, res.values


def test_ngspice_runs_only_through_the_deck_writer():
    """Every place that starts ngspice goes through sim.ngspice.simulate (and so through
    its one-thread deck)."""
    src = Path(__file__).resolve().parents[1] / "src" / "amrail"
    starts = [p.relative_to(src).as_posix() for p in src.rglob("*.py")
              if '"ngspice", "-b"' in p.read_text() or "'ngspice', '-b'" in p.read_text()]
    assert starts == ["sim/ngspice.py"], starts


def test_failed_measures_are_read_in_both_forms():
    """ngspice 45's words for a measure it could not take, from a .meas card and from a
    control-block meas: both names are read as failed, a measure that worked is not."""
    from amrail.sim.ngspice import _FAILED
    text = ("Error: measure  dot_bad  when(WHEN) : out of interval\n"
            " .meas tran dot_bad when v(a)=5 rise=1 failed!\n"
            "ctl_ok              =  1.500000e-09\n"
            " meas tran ctl_bad when v(a)=5 rise=1 failed!\n")
    assert [m.lower() for m in _FAILED.findall(text)] == ["dot_bad", "ctl_bad"]
