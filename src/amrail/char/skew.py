"""Skewed inverters: switching threshold and rise/fall delays beside inv_1.

* VM: DC sweep of the input (0.5 mV steps), VM where v(out) = v(in);
* delays: the characterisation bench (50 % to 50 %) at ``SLEW`` input
  transition and ``LOAD`` output load, with the input capacitance measured
  in the same runs (the three inverters share wn + wp = 1.26 um);
* sizing sweep: schematic inverters (no wiring parasitics) with the same
  total width wn + wp and wn stepped over ``SWEEP_WN``, at tt, to show where
  the chosen skewed sizes sit.  Chosen sizes live in ``amrail.cells.sizing``.

A high-skew inverter favours the rising output (higher VM, faster rise than
inv_1 at equal input capacitance); a low-skew one the falling output.

Gate (:func:`skew_failures`, over one corner's rows):

* VM: invhs_1 at least ``VM_MARGIN`` above inv_1, invls_1 at least ``VM_MARGIN``
  below.  5 mV is ten DC sweep steps: the ordering is resolved, not a step's
  rounding.  (The high-skew shift is small at tt, 11 mV in reports/cells.md:
  in the sizing sweep VM peaks at wn = 0.42 um and drops at 0.36 um, the width
  the PCell draws as ``special_nfet_01v8``.)
* delays at SLEW / LOAD: invhs_1's rising output and invls_1's falling output at
  least ``DELAY_GAIN`` (10 %) faster than inv_1's: a skewed cell that gains less on
  its favoured edge is not worth placing instead of inv_1.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells import sizing
from ..pcell.fet import FetParams
from ..sim.ngspice import simulate, vdd as corner_vdd
from ..verify.tools import ToolError, workdir
from . import bench as B
from .netlists import Subckt, parse_subckt

CELLS = ("inv_1", "invhs_1", "invls_1")
SLEW = 0.05          # ns, 20-80
LOAD = 0.008         # pF (about four inv_1 inputs)
DC_STEP = 0.0005     # V
TOTAL_W = round(sizing.INV_1[0] + sizing.INV_1[1], 3)
SWEEP_WN = (0.36, 0.42, 0.48, 0.52, 0.58, 0.64, 0.70, 0.74, 0.80, 0.84)
VM_MARGIN = 0.005    # V: VM(invhs_1) >= VM(inv_1) + 5 mV, VM(invls_1) <= VM(inv_1) - 5 mV
DELAY_GAIN = 0.10    # favoured edge <= (1 - 0.10) x inv_1's (invhs_1 rise, invls_1 fall)


@dataclass
class SkewRow:
    name: str
    wn: float
    wp: float
    vm: float             # V
    t_rise: float         # ns, output rising
    t_fall: float         # ns, output falling
    cin: float            # pF (mean of the input rising / falling charge)


def vm_deck(subs: list[Subckt], corner: str) -> str:
    v = corner_vdd(corner)
    out = [f".include {s.path}\n" for s in subs]
    out.append(f"Vs vs 0 {v}\nVin in 0 0\n")
    meas = []
    for k, s in enumerate(subs):
        inp = [p for p in s.ports if p not in ("VPWR", "VPB", "VGND", "VNB")]
        conn = {"VPWR": "vs", "VPB": "vs", "VGND": "0", "VNB": "0", inp[0]: "in", inp[1]: f"o{k}"}
        out.append(f"X{k} " + " ".join(conn[p] for p in s.ports) + f" {s.name}\n")
        meas.append(f".meas dc vm{k} WHEN v(o{k})=v(in)\n")
    out.append(f".dc Vin 0 {v} {DC_STEP}\n")
    return "".join(out) + "".join(meas)


def switching_thresholds(subs: list[Subckt], corner: str, wd: Path, name: str) -> list[float]:
    res = simulate(vm_deck(subs, corner), corner, wd, name)
    try:
        return [res.values[f"vm{k}"] for k in range(len(subs))]
    except KeyError as e:
        raise ToolError("ngspice", f"switching threshold {e} not measured", log=res.log) from None


def delays(subs: list[Subckt], corner: str, wd: Path, name: str) -> list[tuple[float, float, float]]:
    """(t_rise, t_fall, cin) of each inverter at SLEW / LOAD."""
    pts = []
    for k, s in enumerate(subs):
        a, y = [p for p in s.ports if p not in ("VPWR", "VPB", "VGND", "VNB")]
        pts.append(B.Point(f"k{k}", s, a, y, True, SLEW, LOAD))
    res = B.run(pts, [], corner, wd, name)
    return [(r.delay["rise"], r.delay["fall"], (r.cin["rise"] + r.cin["fall"]) / 2)
            for r in (res.points[f"k{k}"] for k in range(len(subs)))]


def schematic(wd: Path, wn: float, wp: float) -> Subckt:
    """A schematic inverter; the nfet model as the PCell names it (narrow-width
    ``special_nfet_01v8`` below difftap.2, as Magic extracts it)."""
    name = f"sweep_inv_n{int(round(wn * 1000))}"
    p = workdir(wd) / f"{name}.spice"
    mn = FetParams("nfet_01v8", wn, 0.15).model
    mp = FetParams("pfet_01v8", wp, 0.15).model
    p.write_text(f".subckt {name} VGND VPWR VPB VNB A Y\n"
                 f"XN Y A VGND VNB {mn} w={wn:g} l=0.15\n"
                 f"XP Y A VPWR VPB {mp} w={wp:g} l=0.15\n.ends\n")
    return parse_subckt(p)


def measure(subs: dict[str, Subckt], corners: list[str], wd: Path, jobs: int,
            sweep_corner: str = "tt_025C_1v80") -> dict:
    """{'cells': {corner: [SkewRow]}, 'sweep': [SkewRow]} -- 2 decks per corner + 2 sweep decks."""
    wd = workdir(wd)
    ext = [subs[c] for c in CELLS]
    sizes = {"inv_1": sizing.INV_1, "invhs_1": sizing.INV_HS_1, "invls_1": sizing.INV_LS_1}
    sw = [schematic(wd / "sweep", wn, round(TOTAL_W - wn, 3)) for wn in SWEEP_WN]
    jobs_ = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for c in corners:
            jobs_[("vm", c)] = ex.submit(switching_thresholds, ext, c, wd, f"skew_vm__{c}")
            jobs_[("d", c)] = ex.submit(delays, ext, c, wd, f"skew_delay__{c}")
        jobs_[("vm", "sweep")] = ex.submit(switching_thresholds, sw, sweep_corner, wd, "sweep_vm")
        jobs_[("d", "sweep")] = ex.submit(delays, sw, sweep_corner, wd, "sweep_delay")
        r = {k: f.result() for k, f in jobs_.items()}
    cells = {}
    for c in corners:
        cells[c] = [SkewRow(n, sizes[n][0], sizes[n][1], vm, *d)
                    for n, vm, d in zip(CELLS, r[("vm", c)], r[("d", c)])]
    sweep = [SkewRow(f"wn={wn:g}", wn, round(TOTAL_W - wn, 3), vm, *d)
             for wn, vm, d in zip(SWEEP_WN, r[("vm", "sweep")], r[("d", "sweep")])]
    return {"cells": cells, "sweep": sweep, "sweep_corner": sweep_corner}


def skew_failures(rows: list[SkewRow]) -> list[str]:
    """The skew gate over one corner's rows (one per name in ``CELLS``): one message per
    failure, empty when it passes."""
    by = {}
    for r in rows:
        by.setdefault(r.name, []).append(r)
    odd = {c: len(by.get(c, [])) for c in CELLS if len(by.get(c, [])) != 1}
    if odd:
        return [f"expected one row per cell of {CELLS}, got counts {odd}"]
    ref, hs, ls = by["inv_1"][0], by["invhs_1"][0], by["invls_1"][0]
    bad = []
    if not hs.vm >= ref.vm + VM_MARGIN:                 # NaN fails too
        bad.append(f"invhs_1 VM {hs.vm:.4f} V is not {VM_MARGIN * 1e3:g} mV above inv_1's {ref.vm:.4f} V")
    if not ls.vm <= ref.vm - VM_MARGIN:
        bad.append(f"invls_1 VM {ls.vm:.4f} V is not {VM_MARGIN * 1e3:g} mV below inv_1's {ref.vm:.4f} V")
    if not hs.t_rise <= (1 - DELAY_GAIN) * ref.t_rise:
        bad.append(f"invhs_1 rise {hs.t_rise * 1e3:.2f} ps is not {DELAY_GAIN:.0%} faster than inv_1's "
                   f"{ref.t_rise * 1e3:.2f} ps")
    if not ls.t_fall <= (1 - DELAY_GAIN) * ref.t_fall:
        bad.append(f"invls_1 fall {ls.t_fall * 1e3:.2f} ps is not {DELAY_GAIN:.0%} faster than inv_1's "
                   f"{ref.t_fall * 1e3:.2f} ps")
    return bad
