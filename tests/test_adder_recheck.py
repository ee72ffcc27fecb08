"""The adder's second bench (amrail.block.adder_recheck): delay and energy by ngspice ``meas`` on
the netlist of amrail.block.adder_spice.

Two ngspice runs, each once per module: the four longest-carry steps at tt, the first four
steps of the main bench's sequence (the figures; compared with reports/adder.md, which the main
bench wrote, and with copies of that report planted with damage), and two steps on a copy of the
netlist whose ``cout_h`` cannot rise (the carry select without its output pfet).  The garbled
netlist is refused before ngspice runs."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from amrail.block import adder_spice
from amrail.block import adder_recheck as R
from amrail.block import adder_vectors as V
from conftest import run_once

needs_tools = pytest.mark.needs("ngspice", "$PDK_ROOT", "$FLOW_HOME")

CORNER = "tt_025C_1v80"
PERIOD = 4e-9
# the longest carries, the first four steps of the main bench's sequence (amrail.block.adder_vectors)
STEPS = [V.operands(v) for v in V.longest_carry()]
NOCARRY, CARRY = 0, 2          # 0xFF+0x00+0 (no carry out), 0xFF+0x00+1 (the carry through all 8 bits)
REPORT = Path(__file__).resolve().parents[1] / "reports" / "adder.md"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    return adder_spice.write(tmp_path_factory.mktemp("adder_netlist")).path


@pytest.fixture(scope="module")
def run4(shared_root) -> R.Recheck:
    def compute(wd: Path) -> R.Recheck:
        return R.recheck(adder_spice.write(wd / "netlist").path, STEPS, CORNER, PERIOD, wd / "run")
    return run_once(shared_root, "adder_recheck4", compute)


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    assert m, f"no .subckt {name} in the netlist"
    return m.group(0)


COUT_CELL = "amrail__carry_select_d1_x4"    # the carry out, instance u_cout


def no_cout_h(netlist: Path, out: Path) -> Path:
    """A copy of ``netlist`` where the carry out's carry select (instance u_cout) is a copy of
    ``amrail__carry_select_d1_x4`` without the pfet of its co_h output inverter: cout_h cannot
    rise."""
    text = netlist.read_text()
    cell = _subckt(text, COUT_CELL)
    broken = re.sub(r"^XMIP_H .*\n", "", cell, flags=re.M).replace(COUT_CELL, COUT_CELL + "_nopfet", 1)
    assert broken.count("\n") == cell.count("\n") - 1, "the carry select's XMIP_H line not found"
    inst = re.search(rf"^(Xu_cout .*) {COUT_CELL}$", text, re.M)
    assert inst, f"no instance u_cout of {COUT_CELL}"
    text = text.replace(inst.group(0), inst.group(1) + f" {COUT_CELL}_nopfet")
    text = text.replace(f".subckt {adder_spice.TOP} ", broken + "\n\n" + f".subckt {adder_spice.TOP} ", 1)
    out.write_text(text)
    return out


# ------------------------------------------------------------------ no simulator needed


def test_high_rails_from_the_sum():
    assert R.high_rails(0, 0, 0) == [f"s_l_{i}" for i in range(8)] + ["cout_l"]
    assert R.high_rails(0xFF, 0, 1) == [f"s_l_{i}" for i in range(8)] + ["cout_h"]
    assert R.high_rails(0xFF, 0, 0) == [f"s_h_{i}" for i in range(8)] + ["cout_l"]
    assert R.high_rails(0x0F, 0x01, 1) == ["s_h_0", "s_l_1", "s_l_2", "s_l_3", "s_h_4",
                                           "s_l_5", "s_l_6", "s_l_7", "cout_l"]          # 17 = 0x11
    assert set(R.high_rails(3, 5, 1)) | set(R.low_rails(3, 5, 1)) == set(R.RAILS)
    assert R.PORTS == adder_spice.PORTS


def test_compare_on_made_up_figures():
    steps = [R.Step(0, 0, 0, 1e-9, "s_l_0", 4e-12, 1e-12, 2e-10)]
    re_ = R.Recheck(Path("x.spice"), CORNER, PERIOD, 1.8, steps, Path("x.log"), 0.0)
    assert R.compare({0: {"delay": 1.02e-9, "energy": 4.1e-12, "clock": 0.96e-12}}, re_) == []
    assert len(R.compare({0: {"delay": 1.04e-9, "energy": 4e-12, "clock": 1e-12}}, re_)) == 1
    assert len(R.compare({0: {"delay": 1e-9, "energy": 4.3e-12, "clock": 1e-12}}, re_)) == 1
    assert len(R.compare({0: {"delay": 1e-9, "energy": 4e-12, "clock": float("nan")}}, re_)) == 1
    assert len(R.compare({}, re_)) == 1
    assert len(R.compare({0: {"delay": 1e-9, "energy": 4e-12, "clock": 1e-12}, 1: {}}, re_)) == 1


def _refused(netlist: Path, tmp_path: Path, name: str, pattern: str, new: str) -> str:
    """The error of :func:`R.recheck` on a copy of ``netlist`` (``tmp_path/name``) with the first
    match of ``pattern`` replaced by ``new``; the error must name the copy."""
    text = netlist.read_text()
    m = re.search(pattern, text, re.M)
    assert m, pattern
    bad = tmp_path / name
    bad.write_text(text.replace(m.group(0), new, 1))
    with pytest.raises(R.RecheckError) as e:
        R.recheck(bad, STEPS[:1], CORNER, PERIOD, tmp_path / "wd")
    assert str(bad) in str(e.value)
    return str(e.value)


@needs_tools
def test_garbled_netlist_is_refused_naming_the_file(netlist, tmp_path):
    _refused(netlist, tmp_path, "garbled.spice", r"^\.subckt amrail__or2_d1 .*\n", "")
    with pytest.raises(R.RecheckError) as e:
        R.recheck(tmp_path / "absent.spice", STEPS[:1], CORNER, PERIOD, tmp_path / "wd")
    assert "absent.spice" in str(e.value)


@needs_tools
def test_netlist_ngspice_refuses_is_named(netlist, tmp_path):
    """A netlist this bench reads but ngspice does not (an instance short of one node): the
    error names the netlist, not only the deck."""
    assert "ngspice" in _refused(netlist, tmp_path, "short_node.spice", r"^Xu_cout (\S+) ", "Xu_cout ")


# ------------------------------------------------------------------ one ngspice run, four steps


@needs_tools
def test_delays_and_energies(run4):
    assert len(run4.steps) == len(STEPS)
    for k, s in enumerate(run4.steps):
        assert (s.a, s.b, s.cin) == STEPS[k]
        assert 0 < s.delay < PERIOD / 2, f"step {k}: delay {s.delay:g} s"
        assert s.last in R.high_rails(s.a, s.b, s.cin)
        assert set(s.rails) == set(R.high_rails(s.a, s.b, s.cin))
        assert s.delay == max(s.rails.values())
        assert 0 < s.t_pre < PERIOD / 2
        assert s.energy > 0 and s.clock > 0, f"step {k}: energy {s.energy:g} J, clock {s.clock:g} J"
    assert STEPS[CARRY] == (0xFF, 0x00, 1) and STEPS[NOCARRY] == (0xFF, 0x00, 0)


@needs_tools
def test_compare_finds_planted_damage(run4):
    good = run4.figures()
    assert R.compare(good, run4) == []

    doubled = copy.deepcopy(good)
    doubled[2]["delay"] *= 2
    found = R.compare(doubled, run4)
    assert len(found) == 1 and found[0].startswith("step 2: delay"), found

    halved = copy.deepcopy(good)
    halved[1]["energy"] /= 2
    found = R.compare(halved, run4)
    assert len(found) == 1 and found[0].startswith("step 1: energy"), found

    swapped = copy.deepcopy(good)       # clk's fall to the rails' fall, in place of the delay
    swapped[CARRY]["delay"] = run4.steps[CARRY].t_pre
    found = R.compare(swapped, run4)
    assert len(found) == 1 and found[0].startswith(f"step {CARRY}: delay"), found


# ------------------------------------------------------------------ a rail that never rises


@needs_tools
def test_rail_that_never_rises_names_step_and_rail(netlist, tmp_path):
    bad = no_cout_h(netlist, tmp_path / "no_cout_h.spice")
    with pytest.raises(R.RecheckError) as e:
        R.recheck(bad, [STEPS[NOCARRY], STEPS[CARRY]], CORNER, PERIOD, tmp_path / "wd")
    msg = str(e.value)
    assert "step 1" in msg and "cout_h" in msg, msg


# ------------------------------------------------------------------ the main bench's report


def report_figures(text: str) -> dict:
    """``{step: {"delay", "energy", "clock"}}`` of the first four steps in the tt step table
    of reports/adder.md (delays in ps, energies in pJ there), read by this module's own parser."""
    part = text.split(f"#### Every step at {CORNER}", 1)
    assert len(part) == 2, "reports/adder.md has no tt step table: make adder"
    lines = [ln for ln in part[1].splitlines() if re.match(r"\| \d+ \|", ln)][:4]
    out = {}
    for ln in lines:
        c = [x.strip() for x in ln.strip("|").split("|")]
        k = int(c[0])
        assert c[1] == V.label(V.vector(*STEPS[k])), f"report step {k} is {c[1]}, not {STEPS[k]}"
        out[k] = {"delay": float(c[3]) * 1e-12, "energy": float(c[6]) * 1e-12, "clock": float(c[7]) * 1e-12}
    assert sorted(out) == [0, 1, 2, 3]
    return out


@needs_tools
def test_report_figures_agree_with_this_bench(run4):
    """The main bench's committed figures (its raw-file reading) against this bench's meas
    figures on the same netlist and steps: delay within 3 %, energies within 5 %."""
    assert REPORT.is_file(), "run: make adder"
    assert R.compare(report_figures(REPORT.read_text()), run4) == []


@needs_tools
@pytest.mark.parametrize("damage", ["delay x2", "energy / 2", "clock x2", "delay from precharge"])
def test_damaged_report_copies_are_caught(run4, damage):
    text = REPORT.read_text()
    head, tail = text.split(f"#### Every step at {CORNER}", 1)
    lines = tail.splitlines()
    i = next(j for j, ln in enumerate(lines) if ln.startswith(f"| {CARRY} | "))
    c = lines[i].strip("|").split("|")
    if damage == "delay x2":
        c[3] = f" {float(c[3]) * 2:.0f} "
    elif damage == "energy / 2":
        c[6] = f" {float(c[6]) / 2:.3f} "
    elif damage == "clock x2":
        c[7] = f" {float(c[7]) * 2:.3f} "
    else:                            # the precharge column in place of the delay: a swapped edge
        c[3] = c[5]
    lines[i] = "|" + "|".join(c) + "|"
    found = R.compare(report_figures(head + f"#### Every step at {CORNER}" + "\n".join(lines)), run4)
    assert len(found) == 1 and found[0].startswith(f"step {CARRY}:"), found
