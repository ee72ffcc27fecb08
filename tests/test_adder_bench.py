"""The 8-bit adder at transistor level before layout (amrail.block.adder_spice, adder_vectors,
adder_bench): the netlist and its wire estimate, the vectors and their methods, the judge's
limits on both sides, each worst or least value in either order, the bench on the longest
carries against reports/adder.md, and the two faults the bench must catch, each a patch applied to a
copy (tests/cases/adder): the H4 l rail's keeper removed (charge sharing at ss) and two wires
crossed.

ngspice runs here (one thread each): the four longest-carry steps at tt; the keeper fault and
the same pair on the committed cells at ss; the crossed wires on two steps at tt."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from amrail.block import adder as A
from amrail.block import adder_bench as B
from amrail.block import adder_spice as S
from amrail.block import adder_vectors as V
from amrail.char import sharing as SH
from amrail.verify.tools import ToolError
from conftest import run_once
from patches import apply as apply_patch

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "adder"
REPORT = REPO / "reports" / "adder.md"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"

needs_sim = pytest.mark.needs("ngspice", "$PDK_ROOT", "$FLOW_HOME")
needs_flow = pytest.mark.needs("$FLOW_HOME")


@pytest.fixture(scope="module")
def logic() -> V.Logic:
    return V.evaluate()


@pytest.fixture(scope="module")
def choice(logic) -> V.Choice:
    return V.choose(logic)


# ------------------------------------------------------------------ the netlist


@needs_flow
def test_netlist_holds_every_instance_and_a_wire_per_pin(tmp_path):
    nl = S.write(tmp_path)
    text = nl.path.read_text()
    top = text[text.index(f".subckt {S.TOP} "):]
    assert top.splitlines()[0].split()[2:] == S.PORTS
    body = A._strip_comments(A.NETLIST.read_text())
    assert len(re.findall(r"^X", top, re.M)) == len(A.connections(body)) == 70
    # a second count of the input pins on Cin_h, by a pattern on the Verilog text, not the writer's parse
    # (every one is an input pin: u_in_cin drives it through .y_h)
    cin_h = len(re.findall(r"\.\w+\(Cin_h\)", body)) - 1
    assert nl.pins["Cin_h"] == cin_h
    assert nl.wire_c["Cin_h"] == pytest.approx(cin_h * nl.wire.c_pin)
    caps = dict(re.findall(r"^CW_(\S+) \S+ VGND (\S+)$", top, re.M))
    assert set(caps) == set(nl.pins) and all(float(caps[n]) == pytest.approx(nl.wire_c[n], rel=1e-5) for n in caps)
    assert len(nl.domino) == 110 and "tie_lo" not in nl.domino


@needs_flow
def test_wire_estimate_reads_the_platform_and_refuses_a_garbled_file(tmp_path):
    layer, c = S.platform_rc()
    assert layer == "met2" and 0.05e-15 < c < 0.5e-15
    w = S.wire_estimate()
    assert w.l_pin == pytest.approx(w.side / 3) and w.transistors == 927
    assert w.side == pytest.approx((w.transistors * w.area_per_transistor / S.UTILISATION) ** 0.5)
    src = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs" / "setRC.tcl"
    bad = tmp_path / "setRC.tcl"
    bad.write_text(re.sub(r"^\s*set_wire_rc -signal.*$", "", src.read_text(), flags=re.M))
    with pytest.raises(ToolError, match=re.escape(str(bad)) + ".*no 'set_wire_rc -signal"):
        S.platform_rc(bad)
    bad.write_text(re.sub(r"^\s*set_layer_rc -layer met2 .*$", "", src.read_text(), flags=re.M))
    with pytest.raises(ToolError, match="no 'set_layer_rc -layer met2 -capacitance"):
        S.platform_rc(bad)


@needs_flow
def test_netlist_refuses_an_unconnected_pin_and_a_missing_cdl(tmp_path):
    text = A.NETLIST.read_text().replace(".x(cin)", ".x()", 1)
    bad = tmp_path / "open_pin.v"
    bad.write_text(text)
    with pytest.raises(ToolError, match=r"open_pin\.v: u_in_cin: pin x of amrail__input_gate_d1_x4 not connected"):
        S.write(tmp_path / "a", bad)
    cells = tmp_path / "cells"
    shutil.copytree(A.CELLS_DIR, cells)
    (cells / "sum_select_d1_x4.cdl").unlink()
    with pytest.raises(Exception, match=r"sum_select_d1_x4\.cdl"):
        S.write(tmp_path / "b", cells_dir=cells)


# ------------------------------------------------------------------ the vectors


def test_logic_is_a_plus_b_plus_cin(logic):
    assert V.expected_sums(logic) == []
    assert len(logic.domino) == 110


def test_logic_of_the_crossed_wires_is_wrong(tmp_path):
    bad = tmp_path / "swapped.v"
    bad.write_text(apply_patch(A.NETLIST.read_text(), (CASES / "swap_two_wires.patch").read_text()))
    assert V.expected_sums(V.evaluate(bad))


def test_longest_carry_propagates_every_bit_for_each_cin():
    vs = [V.operands(v) for v in V.longest_carry()]
    assert all(a ^ b == 0xFF for a, b, _ in vs) and {c for *_, c in vs} == {0, 1}
    assert len(set(vs)) == 4


def test_sharing_targets_cover_every_h4_and_manchester_output(choice, logic):
    from amrail.cells.drive import base_of
    want = set()
    for inst, (cell, _) in logic.instances.items():
        rail = base_of(cell)[-1]
        if cell.startswith("h4_"):
            want.add((inst, f"h4_{rail}"))
        elif cell.startswith(("manchester3_", "manchester3or_")):
            want |= {(inst, f"c{j}_{rail}") for j in range(3)}
    # h4 on H4:1 (2 rails), chain 1 and chain 2 of pseudo-carry 0 (manchester3, 4 x 3 outputs),
    # chain 2 of pseudo-carry 1 (manchester3or, 2 x 3 outputs)
    assert sum(1 for i, (c, _) in logic.instances.items() if c.startswith("manchester3or_")) == 2
    assert {(t.instance, t.output) for t in choice.targets} == want and len(want) == 20
    # every chosen pair stands consecutively in the gate's sequence
    seq = [s.vector for s in choice.steps]
    for t in choice.targets:
        assert any(seq[k] == t.prev and seq[k + 1] == t.vec for k in range(len(seq) - 1)), t
        assert logic.code(t.instance, t.prev) and logic.code(t.instance, t.vec)


@pytest.mark.parametrize("order", [1, -1])
def test_sharing_pick_is_the_highest_score_in_either_order(logic, monkeypatch, order):
    """A stand-in Model whose scores rank the codes: the pick is the pair of the highest score,
    whichever order the codes come in."""
    class Fake:
        def __init__(self, nl, cell, code_list):
            self.codes = list(code_list)[::order]
            self.n = len(self.codes)

        def terms(self, ip, ic, o):
            # a single peak at (ip, ic) = (1, 2) of the list as given
            i, j = (ip, ic) if order == 1 else (self.n - 1 - ip, self.n - 1 - ic)
            s = 0.9 if (i, j) == (1, 2) else 0.1 * ((i + j) % 3) / 3
            return (s, 0, 0, 0, 1.0, 0.0, 0)
    monkeypatch.setattr(SH, "Model", Fake)
    t = next(x for x in V.sharing_targets(logic) if x.instance == "u_h41_l")
    assert t.score == 0.9


def test_toggle_vector_is_the_most_changes_in_either_order():
    n = V.N_VECTORS
    for peak in (5, n - 6):
        x = np.zeros(n, bool)
        x[peak] = True                       # only v = peak (and its complement) differ
        y = np.zeros(n, bool)
        y[[peak, 7]] = True
        lg = V.Logic({"x": x, "y": y}, {}, ["x", "y"])
        v, changed = V.toggle_vector(lg)
        assert changed == 2 and v == min(peak, n - 1 - peak)


# ------------------------------------------------------------------ the judge and the figures


def _wave(vdd: float, period: float, rail: np.ndarray) -> dict:
    t = np.linspace(0, period * 1.5, 3001)
    clk = np.where((t % period) >= period / 2, vdd, 0.0)
    return {"time": t, "clk": clk, B.node("r"): rail(t)}


@pytest.mark.parametrize("side", [-1, 1])
def test_judge_limits_just_past_each_side(side):
    vdd, period = 1.8, 4e-9
    eps = side * 1e-3                               # 1 mV past (+) or short of (-) the limit
    lg = V.Logic({"r": np.array([True, False])}, {}, ["r"])
    lo, hi = B.LOW * vdd, B.HIGH * vdd
    mid = period / 2
    # a high rail that ends at HIGH*VDD - eps (+1 mV below the limit when side = 1)
    w = _wave(vdd, period, lambda t: np.where(t >= mid + 0.2e-9, hi - eps, 0.0))
    f = B.judge(w, lg, 0, 0, period, vdd, ["r"])
    assert bool(f) == (side == 1), f
    # a low rail whose glitch in evaluate peaks at LOW*VDD + eps
    w = _wave(vdd, period, lambda t: np.where(np.abs(t - mid - 0.5e-9) < 0.1e-9, lo + eps, 0.0))
    f = B.judge(w, lg, 0, 1, period, vdd, ["r"])
    assert bool(f) == (side == 1) and all("in evaluate" in x for x in f), f
    # a rail left at LOW*VDD + eps at the end of precharge
    w = _wave(vdd, period, lambda t: np.where(t < mid, lo + eps, 0.0))
    f = B.judge(w, lg, 0, 1, period, vdd, ["r"])
    assert bool(f) == (side == 1) and all("precharge" in x for x in f), f


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_and_precharge_are_the_largest_in_either_order(order):
    steps = [B.StepResult(1, ["x"], delay=1.0e-9, precharge=0.3e-9),
             B.StepResult(2, ["x"], delay=1.2e-9, precharge=0.2e-9),
             B.StepResult(3, ["x"], delay=0.9e-9, precharge=0.5e-9)][::order]
    r = B.Run(TT, 4e-9, steps, 75e-12, 0.0)
    assert r.worst_delay().vector == 2 and r.worst_precharge().vector == 3


@pytest.mark.parametrize("limit", [1.7e-9, 3.3e-9])
def test_shortest_period_is_the_least_that_passes(monkeypatch, tmp_path, limit):
    """A stand-in run that passes from ``limit`` up: the bisection ends on the least passing
    period it tried, never on a failing one."""
    def fake(steps, corner, wd, *, period=None, logic=None, name=""):
        return B.Run(corner, period, [B.StepResult(0, [], findings=[] if period >= limit else ["x"])], 1.0, 0.0)
    monkeypatch.setattr(B, "run", fake)
    best, tried = B.shortest_period([], TT, tmp_path, logic=object(), rounds=6, lo=1e-9, hi=4e-9)
    assert best >= limit and best - limit < 3e-9 / 2 ** 6 + 1e-15
    assert best == min(p for p, ok in tried if ok) and all(not ok for p, ok in tried if p < limit)


def test_crossing_and_charge_on_known_waves():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) / 0.1e-9, 0, 1) * 1.8
    assert B.crossing(t, v, 0.9, True, 0, 1e-9) == pytest.approx(0.25e-9)
    assert B.crossing(t, v, 0.9, False, 0, 1e-9) is None
    i = np.full_like(t, -2e-3)                  # 2 mA out of the source for 1 ns: 2 pC
    assert B.charge(t, i, 0, 1e-9) == pytest.approx(2e-12)


def test_read_raw_refuses_a_text_file_and_a_short_one(tmp_path):
    p = tmp_path / "x.raw"
    p.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(ToolError, match=re.escape(str(p))):
        B.read_raw(p)
    p.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                  b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(ToolError, match=r"values, 2 x 10 expected"):
        B.read_raw(p)


@needs_flow
def test_missing_ngspice_fails(tmp_path, monkeypatch, logic, choice):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice"):
        B.run(choice.steps[:1], TT, tmp_path, logic=logic)


@needs_sim
def test_a_run_past_its_cpu_limit_fails(tmp_path, logic, choice, monkeypatch):
    """The bench limits ngspice by CPU seconds (rlimit), not by time: a limit of one second
    (the models alone take longer to load) stops the run, and the run fails."""
    monkeypatch.setattr(B, "CPU_BASE", 1)
    monkeypatch.setattr(B, "CPU_PER_NS", 0.0)
    with pytest.raises(ToolError, match="ngspice"):
        B.run(choice.steps[:1], TT, tmp_path, logic=logic)


# ------------------------------------------------------------------ the report


def _section() -> str:
    assert REPORT.is_file(), "run: make adder"
    text = REPORT.read_text()
    assert B.SECTION in text, "reports/adder.md has no transistor-level section: make adder"
    return text.split(B.SECTION, 1)[1]


def step_rows(section: str, corner: str) -> dict[int, dict]:
    """The per-step table of ``corner`` in the report: step -> its figures (s, J)."""
    part = section.split(f"#### Every step at {corner}", 1)
    assert len(part) == 2, f"no step table at {corner}"
    rows = {}
    for line in part[1].split("\n\n", 2)[1].splitlines()[2:]:
        c = [x.strip() for x in line.strip("|").split("|")]
        rows[int(c[0])] = {"vector": c[1], "groups": c[2], "delay": float(c[3]) * 1e-12, "last": c[4],
                           "precharge": float(c[5]) * 1e-12, "energy": float(c[6]) * 1e-12,
                           "clock": float(c[7]) * 1e-12, "findings": c[8]}
    return rows


@needs_flow
def test_report_is_of_the_netlist_written_now(tmp_path):
    nl = S.write(tmp_path)
    m = re.search(r"sha256 ([0-9a-f]{12})", _section())
    assert m and m.group(1) == B.digest(nl.path), \
        "reports/adder.md was measured on another netlist: make adder"


def test_report_every_gate_step_right_at_both_corners(choice):
    sec = _section()
    for corner in B.PERIOD:
        rows = step_rows(sec, corner)
        assert [r["vector"] for _, r in sorted(rows.items())] == [s.label for s in choice.steps]
        assert all(r["findings"] == "none" for r in rows.values()), corner
        assert re.search(rf"^\| {corner} \| [\d.]+ \| {len(rows)} of {len(rows)} \|", sec, re.M)


def test_report_summary_is_the_worst_step_not_the_best():
    sec = _section()
    for corner in B.PERIOD:
        rows = step_rows(sec, corner)
        worst = max(r["delay"] for r in rows.values())
        row = re.search(rf"^\| {corner} \| [\d.]+ \| \d+ of \d+ \| (\d+) \| (\d+) \| ([\d.]+) \|", sec, re.M)
        assert row, corner
        assert float(row.group(1)) * 1e-12 == pytest.approx(worst, abs=0.6e-12)
        assert float(row.group(1)) > min(r["delay"] for r in rows.values()) * 1e12
        assert float(row.group(3)) == pytest.approx(float(row.group(1)) / float(row.group(2)), abs=0.06)


@pytest.mark.parametrize("target", [B.TARGET_FO4, B.STEP_FO4], ids=["project", "step"])
def test_report_target_line_is_the_worst_tt_delay_in_fo4(target):
    sec = _section()
    m = re.search(rf"At most {target:g} FO4 at tt before layout .*?: ([\d.]+) FO4 measured, (met|not met)", sec)
    row = re.search(rf"^\| {TT} \| [\d.]+ \| \d+ of \d+ \| (\d+) \| (\d+) \|", sec, re.M)
    assert m and row
    assert float(m.group(1)) == pytest.approx(float(row.group(1)) / float(row.group(2)), abs=0.06)
    assert (m.group(2) == "met") == (float(m.group(1)) <= target)


def test_report_before_and_after_rows_hold_the_first_run_and_this_one():
    sec = _section()
    for corner, b in B.BEFORE.items():
        row = re.search(rf"^\| {corner} \| (\d+) \| ([\d.]+) \| (\d+) \| ([\d.]+) \|", sec, re.M)
        assert row, corner
        assert float(row.group(1)) == pytest.approx(b[0] * 1e12, abs=0.6)
        assert float(row.group(2)) == pytest.approx(b[0] / b[1], abs=0.06)
        summary = re.search(rf"^\| {corner} \| [\d.]+ \| \d+ of \d+ \| (\d+) \| (\d+) \| ([\d.]+) \|", sec, re.M)
        assert row.group(3) == summary.group(1) and row.group(4) == summary.group(3)


def test_report_lists_the_load_of_every_domino_output(logic):
    sec = _section()
    part = sec.split("### Loads and drives", 1)[1].split("\n### ", 1)[0]
    rows = re.findall(r"^\| (u_\w+) \| (\w+) \| (\w+) \| \d+ \|", part, re.M)
    assert len(rows) == len(set(logic.domino))
    assert {n for _, _, n in rows} == set(logic.domino)


def test_adder_evaluate_delay_at_most_9_fo4_at_tt():
    """The step's target, read from the committed report (make adder): the worst evaluate
    delay at tt before layout, in FO4 of the same run, at most STEP_FO4 (half of the first
    netlist's 17.4 FO4)."""
    row = re.search(rf"^\| {TT} \| [\d.]+ \| \d+ of \d+ \| (\d+) \| (\d+) \|", _section(), re.M)
    assert row
    assert float(row.group(1)) / float(row.group(2)) <= B.STEP_FO4


def test_adder_evaluate_delay_at_most_5_fo4_at_tt():
    """The speed target, read from the committed report (make adder): the worst
    evaluate delay at tt before layout, in FO4 of the same run, at most TARGET_FO4."""
    row = re.search(rf"^\| {TT} \| [\d.]+ \| \d+ of \d+ \| (\d+) \| (\d+) \|", _section(), re.M)
    assert row
    assert float(row.group(1)) / float(row.group(2)) <= B.TARGET_FO4


# ------------------------------------------------------------------ ngspice on the adder


@pytest.fixture(scope="module")
def carry_tt(shared_root, logic, choice):
    steps = [s for s in choice.steps if s.groups == ["longest carry"]]
    return run_once(shared_root, "adder_carry_tt", lambda wd: B.run(steps, TT, wd, logic=logic))


@needs_sim
def test_longest_carries_at_tt_pass_and_match_the_report(carry_tt):
    assert carry_tt.passed, [s.findings for s in carry_tt.steps]
    assert 40e-12 < carry_tt.fo4 < 150e-12
    rows = step_rows(_section(), TT)
    for k, s in enumerate(carry_tt.steps):
        assert rows[k]["vector"] == s.label
        assert s.delay == pytest.approx(rows[k]["delay"], abs=1e-12)
        assert s.energy == pytest.approx(rows[k]["energy"], rel=2e-3)
        assert rows[k]["last"] == s.last


def _keeper_pair(choice):
    return next(t for t in choice.targets if t.instance == "u_h41_l")


@pytest.fixture(scope="module")
def no_keeper_cells(tmp_path_factory) -> Path:
    cells = tmp_path_factory.mktemp("cells") / "cells"
    shutil.copytree(A.CELLS_DIR, cells)
    p = cells / "h4_d1_l_x4.cdl"
    p.write_text(apply_patch(p.read_text(), (CASES / "h4_l_keeper_removed.patch").read_text()))
    return cells


@needs_sim
def test_keeper_removed_fails_at_ss_where_the_committed_cells_pass(choice, logic, no_keeper_cells, tmp_path):
    """The charge-sharing pair of u_h41_l at ss: the committed cells pass it in the report's
    run of the whole sequence (same netlist, test_report_is_of_the_netlist_written_now); the
    copy without the l rail's H4 keeper fails it here."""
    t = _keeper_pair(choice)
    seq = [s.vector for s in choice.steps]
    k = next(k for k in range(len(seq) - 1) if (seq[k], seq[k + 1]) == (t.prev, t.vec))
    rows = step_rows(_section(), SS)
    assert rows[k]["findings"] == rows[k + 1]["findings"] == "none"
    steps = [V.Step(t.prev, ["charge sharing"]), V.Step(t.vec, ["charge sharing"])]
    bad = B.run(steps, SS, tmp_path / "bad", logic=logic, cells_dir=no_keeper_cells)
    assert not bad.passed
    assert any("H41_l rises to" in f for f in bad.steps[1].findings), bad.steps[1].findings


@needs_sim
def test_crossed_wires_fail(choice, logic, tmp_path):
    bad_v = tmp_path / "swapped.v"
    bad_v.write_text(apply_patch(A.NETLIST.read_text(), (CASES / "swap_two_wires.patch").read_text()))
    wrong = V.evaluate(bad_v)
    k = next(k for k, s in enumerate(choice.steps)
             if any(wrong.nets[o][s.vector] != logic.nets[o][s.vector] for o in S.OUTPUTS))
    steps = [choice.steps[k]]
    r = B.run(steps, TT, tmp_path / "run", logic=logic, netlist=bad_v)
    assert not r.passed and any(re.match(r"s_[hl]_[45] ", f) for f in r.steps[0].findings), r.steps[0].findings


def test_revision_ignores_only_the_paths_it_is_given(tmp_path):
    """The report's head names the commit; the report being written does not make it "with
    uncommitted changes", any other change does."""
    import subprocess
    from amrail.verify.tools import revision
    git = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "r.md").write_text("a\n")
    (tmp_path / "x.py").write_text("a\n")
    git("add", "."), git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x")
    (tmp_path / "r.md").write_text("b\n")
    assert "uncommitted" not in revision(tmp_path, ["r.md"])
    assert "uncommitted" in revision(tmp_path)
    (tmp_path / "x.py").write_text("b\n")
    assert "uncommitted" in revision(tmp_path, ["r.md"])
