"""Gates on the skewed inverters (amrail.char.skew.skew_failures) and the clock buffers' drive
(amrail.char.clkdrive.drive_failures): measured on freshly extracted cells at both corners and
judged, then the same gate functions on records moved just past each limit (1 mV for VM,
1 ps for delays and transitions, 0.1 fF for loads), one case inside and one past each side.

One measurement per test run (conftest.run_once, shared by xdist workers): Magic extracts the
five cells, skew.measure (2 decks per corner + 2 sizing-sweep decks) and clkdrive.measure
(2 decks per corner) run side by side.
"""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from amrail.char import clkdrive as CD
from amrail.char import skew as SK
from amrail.sim.ngspice import CORNERS

from conftest import jobs, run_once

needs_eda = pytest.mark.needs("magic", "ngspice", "$PDK_ROOT")
MV = 1e-3          # V
PS = 1e-3          # ns
FF = 1e-4          # pF (0.1 fF)
SIDES = ("inside", "past")


def _measure(out):
    from amrail.cells.registry import all_cells
    from amrail.char.netlists import extract_library
    names = set(SK.CELLS) | set(CD.CELLS)
    n = jobs()
    subs = extract_library(out, n, [c for c in all_cells() if c.name in names])
    with ThreadPoolExecutor(max_workers=2) as ex:
        sk = ex.submit(SK.measure, subs, list(CORNERS), out / "skew", n)
        dr = ex.submit(CD.measure, subs, list(CORNERS), out / "clkdrive", n)
        return {"skew": sk.result()["cells"], "drives": dr.result()}


@pytest.fixture(scope="session")
def measured(shared_root):
    return run_once(shared_root, "char_gates", _measure)


# ------------------------------------------------------------------ real measurements


@needs_eda
@pytest.mark.parametrize("corner", list(CORNERS))
def test_skew_gate_on_measured_cells(measured, corner):
    rows = measured["skew"][corner]
    for r in rows:
        print(f"{corner} {r.name}: VM {r.vm:.4f} V, rise {r.t_rise * 1e3:.1f} ps, "
              f"fall {r.t_fall * 1e3:.1f} ps, C_in {r.cin * 1e3:.2f} fF")
    assert [r.name for r in rows] == list(SK.CELLS)
    assert SK.skew_failures(rows) == []


def _judged(bad: list[str], inside: bool, who: str) -> None:
    """Just inside a limit the gate passes; just past it, it fails once, naming ``who``."""
    if inside:
        assert bad == []
    else:
        assert len(bad) == 1 and bad[0].startswith(who), bad


@needs_eda
def test_clock_drive_gate_on_measured_cells(measured):
    drives = measured["drives"]
    for d in drives:
        print(f"{d.corner} {d.cell}: load {d.load * 1e3:.2f} fF, check rise/fall "
              f"{d.check_rise * 1e3:.2f} / {d.check_fall * 1e3:.2f} ps")
    assert sorted((d.corner, d.cell) for d in drives) == sorted((c, n) for c in CORNERS for n in CD.CELLS)
    for c in CORNERS:
        load = {d.cell: d.load for d in drives if d.corner == c}
        print(f"{c}: clkbuf_4 / clkbuf_2 = {load['clkbuf_4'] / load['clkbuf_2']:.3f}")
    assert CD.drive_failures(drives) == []


# ------------------------------------------------------------------ skew: just past each limit


def _moved(rows, name, **kw):
    return [dataclasses.replace(r, **kw) if r.name == name else r for r in rows]


SKEW_LIMITS = ("invhs_1-vm", "invls_1-vm", "invhs_1-rise", "invls_1-fall")


@needs_eda
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("limit", SKEW_LIMITS)
@pytest.mark.parametrize("side", SIDES)
def test_skew_gate_just_past_limit(measured, corner, limit, side):
    rows = measured["skew"][corner]
    ref = next(r for r in rows if r.name == "inv_1")
    inside = side == "inside"
    name = limit.split("-")[0]
    if limit == "invhs_1-vm":          # VM >= VM(inv_1) + margin
        moved = _moved(rows, name, vm=ref.vm + SK.VM_MARGIN + (MV if inside else -MV))
    elif limit == "invls_1-vm":        # VM <= VM(inv_1) - margin
        moved = _moved(rows, name, vm=ref.vm - SK.VM_MARGIN + (-MV if inside else MV))
    elif limit == "invhs_1-rise":      # t_rise <= (1 - gain) t_rise(inv_1)
        moved = _moved(rows, name, t_rise=(1 - SK.DELAY_GAIN) * ref.t_rise + (-PS if inside else PS))
    else:                              # t_fall <= (1 - gain) t_fall(inv_1)
        moved = _moved(rows, name, t_fall=(1 - SK.DELAY_GAIN) * ref.t_fall + (-PS if inside else PS))
    bad = SK.skew_failures(moved)
    _judged(bad, inside, name)


# ------------------------------------------------------------------ clock drive: just past each limit


def _with_slew(d: CD.Drive, edge: str, v: float) -> CD.Drive:
    """``d`` with max(rise, fall) = v, reached on ``edge``."""
    other = "check_fall" if edge == "rise" else "check_rise"
    return dataclasses.replace(d, **{f"check_{edge}": v, other: min(getattr(d, other), v)})


@needs_eda
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", CD.CELLS)
@pytest.mark.parametrize("limit", ["slew_max", "slew_min"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)
def test_clock_drive_slew_just_past_limit(measured, corner, cell, limit, edge, side):
    """The re-simulated transition 1 ps inside / past TARGET_SLEW +- SLEW_TOL."""
    sign = 1 if limit == "slew_max" else -1
    v = CD.TARGET_SLEW + sign * (CD.SLEW_TOL + (-PS if side == "inside" else PS))
    drives = [_with_slew(d, edge, v) if (d.corner, d.cell) == (corner, cell) else d
              for d in measured["drives"]]
    bad = CD.drive_failures(drives)
    _judged(bad, side == "inside", f"{cell} @ {corner}: re-simulated")


@needs_eda
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("side", SIDES)
def test_clock_drive_ratio_just_past_limit(measured, corner, side):
    """clkbuf_4's load 0.1 fF above / below MIN_RATIO_4_2 x clkbuf_2's at that corner."""
    l2 = next(d.load for d in measured["drives"] if (d.corner, d.cell) == (corner, "clkbuf_2"))
    l4 = CD.MIN_RATIO_4_2 * l2 + (FF if side == "inside" else -FF)
    drives = [dataclasses.replace(d, load=l4) if (d.corner, d.cell) == (corner, "clkbuf_4") else d
              for d in measured["drives"]]
    bad = CD.drive_failures(drives)
    _judged(bad, side == "inside", f"{corner}: clkbuf_4 drives")


def test_gates_refuse_incomplete_records():
    """A missing cell is a failure, not a pass (pure: hand-made records)."""
    d2 = CD.Drive("clkbuf_2", "tt_025C_1v80", 0.024, 0.099, 0.06, 0.13, 0.14, 0.002)
    assert CD.drive_failures([]) != []
    assert any("expected one record" in m for m in CD.drive_failures([d2]))
    r = SK.SkewRow("inv_1", 0.52, 0.74, 0.86, 0.09, 0.06, 0.002)
    assert SK.skew_failures([]) != [] and SK.skew_failures([r]) != []
