"""The second bench of the 8-bit domino adder: delay and energy re-measured by ngspice's own
``meas`` statements on the netlist of :mod:`amrail.block.adder_spice`.

The project's main bench measures the same two figures from a binary raw file with numpy.
This module shares no measurement code with it: it writes its own deck (sources, load,
``tran``), and every figure is an ngspice ``meas`` (TRIG/TARG for a delay, INTEG for a charge,
WHEN for a clock edge, MAX for a rail that must stay low); Python only adds, multiplies by VDD
and compares.  The rails that must rise come from the integers ``a + b + cin`` directly, not
from any logic model of the project.

Definitions (the ones the main bench uses)
-------------------------------------------
* Steps ``k = 0 .. n-1``, period ``T``: step ``k``'s cycle is ``[kT, (k+1)T)``, clk low in the
  first half (precharge: every output rail low), high in the second (evaluate).  clk is
  ``PULSE(0 VDD T/2 50p 50p T/2-50p T)``: a 0-100 % linear ramp of 50 ps starting at
  ``kT + T/2`` (rise) and at ``(k+1)T`` (fall).  The simulation ends at ``nT + T/2`` (a last
  precharge).
* Inputs: each of ``a_i``, ``b_i``, ``cin`` has its own source, a 0-100 % ramp of 50 ps
  starting at ``kT + T/8`` to step ``k``'s value (step 0's values from ``t = 0``).
* Load: every output rail (``s_h_*``, ``s_l_*``, ``cout_h``, ``cout_l``) drives four copies of
  the project's ``amrail__inv_1`` (its hand CDL ``cells/inv_1.cdl`` written for ngspice by
  :func:`amrail.char.domino_sizing.write_sized`), their outputs open, supplied from the same
  VPWR/VGND.
* Supply: one source ``VPWR`` (the adder's VPWR and the loads') at VDD, VGND at 0; clk from its
  own source.  ``tran`` with the largest step 10 ps.
* Delay of step ``k``: from clk's 50 % crossing on its rise in step ``k`` to the latest 50 %
  rising crossing, within step ``k``'s evaluate half, among the rails that must be high: for
  each bit ``i`` ``s_h_i`` if bit ``i`` of ``a + b + cin`` is 1 else ``s_l_i``, and ``cout_h``
  if bit 8 is 1 else ``cout_l``.  A rail that must be high and does not cross within the
  evaluate half, and a rail that must stay low and crosses VDD/2 in it, raise :class:`RecheckError`
  naming the step and the rail; so does a measure ngspice reports as failed.
* Energy of step ``k``: VDD x the charge drawn from VPWR over ``[kT + T/2, (k+1)T + T/2]`` (its
  evaluate and the precharge after it).  Clock energy, apart: VDD x the signed charge the clk
  source delivers over ``[kT + T/2, (k+1)T]``, from the start of its rise to the start of its
  fall (the charge of its rise, and what the evaluate's coupling asks while it is held).
  Signed, because the clk source's current flips sign at nearly every time point while clk is
  held (step-to-step ringing under the trapezoidal rule): counting only its outgoing part took
  in half of that ringing, 0.07 to 0.19 pC beside the ramp's 0.68 pC at tt, T = 4 ns, which
  two runs with their own time points would not share.
* Also reported, not compared: ``t_pre``, clk's 50 % fall at ``(k+1)T`` to the latest 50 %
  falling crossing of the same rails (the precharge).  It is the number a swapped edge would
  give in place of the delay.

Tolerances of :func:`compare`
-----------------------------
Both benches simulate the same netlist with the same models and sources; what is left between
them is the time step and the interpolation of crossings (a few ps at a 10 ps largest step, on
delays of hundreds of ps) and the integration rule of a charge (trapezoids on the same points,
against ngspice's own).  3 % on a delay and 5 % on an energy hold that; a factor of 2 moves a
figure by 50 % or 100 %, far past either.  A swapped edge -- the delay taken on clk's fall, or
on a falling rail -- measures the precharge (one stage: clk fall to the output inverter) in
place of the evaluate path through the carry logic, a very different number (``t_pre`` against
``delay`` in :class:`Step`), so it is found as well.

    python -m amrail.block.adder_recheck --netlist build/adder/amrail_adder8.spice --out build/recheck
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cdl
from ..char.domino_sizing import write_sized
from ..sim import ngspice
from ..verify.tools import ToolError, workdir

REPO = Path(__file__).resolve().parents[3]
INV = REPO / "cells" / "inv_1.cdl"
INV_NAME = "amrail__inv_1"
TOP = "amrail_adder8"
WIDTH = 8
LOADS = 4                  # copies of amrail__inv_1 on every output rail
EDGE = 50e-12              # s, 0-100 % ramp of clk and of every input
TMAX = 10e-12              # s, largest transient step
DELAY_TOL = 0.03
ENERGY_TOL = 0.05

A_PINS = [f"a_{i}" for i in range(WIDTH)]
B_PINS = [f"b_{i}" for i in range(WIDTH)]
INPUTS = ["clk", *A_PINS, *B_PINS, "cin"]
RAILS = [*(f"s_h_{i}" for i in range(WIDTH)), *(f"s_l_{i}" for i in range(WIDTH)), "cout_h", "cout_l"]
PORTS = INPUTS + RAILS + ["VPWR", "VGND"]


class RecheckError(ToolError):
    """The second bench could not measure a figure (tool "adder_recheck")."""

    def __init__(self, message: str, log: Path | None = None):
        super().__init__("adder_recheck", message, log=log)


@dataclass
class Step:
    a: int
    b: int
    cin: int
    delay: float               # s, clk rise 50 % -> latest rising rail 50 %
    last: str                  # the rail that crossed last
    energy: float              # J from VPWR over [kT+T/2, (k+1)T+T/2]
    clock: float               # J: VDD x the clk source's signed charge from its rise to its fall
    t_pre: float               # s, clk fall 50 % -> latest falling rail 50 % (not compared)
    rails: dict[str, float] = field(default_factory=dict)   # rail that must rise -> its delay

    @property
    def total(self) -> int:
        return self.a + self.b + self.cin


@dataclass
class Recheck:
    netlist: Path
    corner: str
    period: float
    vdd: float
    steps: list[Step]
    log: Path
    seconds: float

    def figures(self) -> dict[int, dict[str, float]]:
        """``{k: {"delay", "energy", "clock"}}``, the form :func:`compare` takes from the main bench."""
        return {k: {"delay": s.delay, "energy": s.energy, "clock": s.clock} for k, s in enumerate(self.steps)}


# ------------------------------------------------------------------ what must rise


def high_rails(a: int, b: int, cin: int) -> list[str]:
    """The output rails that must be high in evaluate, from the integer ``a + b + cin``."""
    total = a + b + cin
    out = [f"s_h_{i}" if (total >> i) & 1 else f"s_l_{i}" for i in range(WIDTH)]
    out.append("cout_h" if (total >> WIDTH) & 1 else "cout_l")
    return out


def low_rails(a: int, b: int, cin: int) -> list[str]:
    hi = set(high_rails(a, b, cin))
    return [r for r in RAILS if r not in hi]


def check_steps(steps) -> list[tuple[int, int, int]]:
    out = []
    for k, st in enumerate(steps):
        if len(st) != 3:
            raise ValueError(f"step {k}: {st!r} is not (a, b, cin)")
        a, b, c = (int(x) for x in st)
        if not (0 <= a < 1 << WIDTH and 0 <= b < 1 << WIDTH and c in (0, 1)):
            raise ValueError(f"step {k}: {st!r} out of range (a, b in 0..255, cin 0 or 1)")
        out.append((a, b, c))
    if not out:
        raise ValueError("no steps")
    return out


# ------------------------------------------------------------------ the netlist, read before the run

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
KIT_DEVICE = "sky130_fd_pr__"


def precheck(path: Path) -> None:
    """Read ``path`` before ngspice does: ``.subckt``/``.ends`` pair up, ``amrail_adder8`` is
    there with the ports of :data:`PORTS`, and every X card names a subcircuit of the file (or
    a device of the kit).  Anything else raises naming the file and the line."""
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"{path}: no such netlist")
    defined: dict[str, list[str]] = {}
    uses: list[tuple[int, str, str]] = []
    inside: str | None = None
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _SUBCKT.match(s)
        if m:
            if inside is not None:
                raise RecheckError(f"{path}:{n}: .subckt {m.group(1)} inside .subckt {inside} (an .ends missing)")
            inside = m.group(1).lower()
            defined[inside] = m.group(2).split()
            continue
        if _ENDS.match(s):
            if inside is None:
                raise RecheckError(f"{path}:{n}: .ends without a .subckt (a .subckt line missing)")
            inside = None
            continue
        if s[0] in "xX":
            toks = [t for t in s.split() if "=" not in t]
            if len(toks) < 2:
                raise RecheckError(f"{path}:{n}: X card without a subcircuit: {s}")
            uses.append((n, toks[0], toks[-1]))
        elif s[0] not in "cCrRmM+.":
            raise RecheckError(f"{path}:{n}: line not read by this bench: {s}")
        elif inside is None and s[0] != ".":
            raise RecheckError(f"{path}:{n}: element outside any .subckt: {s}")
    if inside is not None:
        raise RecheckError(f"{path}: .subckt {inside} has no .ends")
    if TOP not in defined:
        raise RecheckError(f"{path}: no .subckt {TOP}")
    if [p.lower() for p in defined[TOP]] != [p.lower() for p in PORTS]:
        raise RecheckError(f"{path}: .subckt {TOP} ports {' '.join(defined[TOP])}, expected {' '.join(PORTS)}")
    for n, inst, master in uses:
        if master.lower() not in defined and not master.lower().startswith(KIT_DEVICE):
            raise RecheckError(f"{path}:{n}: {inst} names subcircuit {master}, which the file does not define")


# ------------------------------------------------------------------ the deck


def _pwl(values: list[int], period: float, vdd: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        t = k * period + period / 8
        pts += [(t, values[k - 1] * vdd), (t + EDGE, values[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def _meas_names(k: int, rail: str) -> tuple[str, str, str]:
    return f"d{k}_{rail}", f"p{k}_{rail}", f"x{k}_{rail}"


def deck(netlist: Path, inv: Path, inv_ports: list[str], steps: list[tuple[int, int, int]],
         corner: str, period: float) -> str:
    """The deck body (``amrail.sim.ngspice.deck`` adds the models and one thread)."""
    v = ngspice.vdd(corner)
    n = len(steps)
    half = period / 2
    stop = n * period + half
    body = [f".include {Path(netlist).resolve()}", f".include {Path(inv).resolve()}",
            f"VPWR vpwr 0 {v:g}", "VGND vgnd 0 0",
            f"VCLK clk 0 PULSE(0 {v:g} {half:.6e} {EDGE:.6e} {EDGE:.6e} {half - EDGE:.6e} {period:.6e})"]
    for i in range(WIDTH):
        body.append(f"VA{i} a_{i} 0 {_pwl([(s[0] >> i) & 1 for s in steps], period, v)}")
        body.append(f"VB{i} b_{i} 0 {_pwl([(s[1] >> i) & 1 for s in steps], period, v)}")
    body.append(f"VCIN cin 0 {_pwl([s[2] for s in steps], period, v)}")
    nodes = {p: p.lower() for p in INPUTS + RAILS} | {"VPWR": "vpwr", "VGND": "vgnd"}
    body.append("XDUT " + " ".join(nodes[p] for p in PORTS) + f" {TOP}")
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    for r in RAILS:
        for j in range(LOADS):
            conn = supply | {"A": r, "Y": f"ld{j}_{r}"}
            body.append(f"XLD{j}_{r} " + " ".join(conn[p] for p in inv_ports) + f" {INV_NAME}")
    ctl = [".control", f"tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
           "let iclk = -i(vclk)"]
    for k, (a, b, c) in enumerate(steps):
        rise, fall = k * period + half, (k + 1) * period
        ctl.append(f"meas tran tc{k} WHEN v(clk)={v / 2:g} RISE={k + 1}")
        for r in high_rails(a, b, c):
            d, p, _ = _meas_names(k, r)
            ctl.append(f"meas tran {d} TRIG v(clk) VAL={v / 2:g} RISE={k + 1}"
                       f" TARG v({r}) VAL={v / 2:g} TD={rise:.6e} RISE=1")
            ctl.append(f"meas tran {p} TRIG v(clk) VAL={v / 2:g} FALL={k + 1}"
                       f" TARG v({r}) VAL={v / 2:g} TD={fall:.6e} FALL=1")
        for r in low_rails(a, b, c):
            ctl.append(f"meas tran {_meas_names(k, r)[2]} MAX v({r}) FROM={rise:.6e} TO={fall:.6e}")
        ctl.append(f"meas tran q{k} INTEG i(vpwr) FROM={rise:.6e} TO={rise + period:.6e}")
        ctl.append(f"meas tran qc{k} INTEG iclk FROM={rise:.6e} TO={fall:.6e}")
    return "\n".join(body + ctl + [".endc"]) + "\n"


# ------------------------------------------------------------------ the run

_ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$", re.I | re.M)


def recheck(netlist_path: Path | str, steps, corner: str = "tt_025C_1v80", period: float = 4e-9,
            wd: Path | str = "build/adder_recheck") -> Recheck:
    """Simulate ``steps`` (a list of ``(a, b, cin)``) on ``netlist_path`` in one ngspice run and
    measure every step (module docstring).  A netlist this bench cannot read, an ngspice error,
    a failed or missing measure, a rail that must rise and does not within its evaluate half,
    and a rail that must stay low and rises raise :class:`RecheckError`."""
    steps = check_steps(steps)
    netlist_path = Path(netlist_path)
    if corner not in ngspice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(ngspice.CORNERS)}")
    if not (period > 8 * EDGE):
        raise ValueError(f"period {period:g} s: the input ramp ({EDGE:g} s from T/8) must end before clk rises")
    precheck(netlist_path)
    wd = workdir(wd)
    if not INV.is_file():
        raise RecheckError(f"{INV}: no hand CDL of the load inverter")
    inv_nl = cdl.read(INV, INV_NAME)
    inv = wd / "inv_1.spice"
    write_sized(inv_nl, inv)
    missing = {"A", "Y", "VPWR", "VGND", "VPB", "VNB"} ^ set(inv_nl.ports)
    if missing:
        raise RecheckError(f"{INV}: {INV_NAME} ports {inv_nl.ports}, expected A Y VPWR VGND VPB VNB")
    v = ngspice.vdd(corner)
    body = deck(netlist_path, inv, list(inv_nl.ports), steps, corner, period)
    try:
        sim = ngspice.simulate(body, corner, wd, "adder_recheck")
    except ToolError as e:
        raise RecheckError(f"{netlist_path}: ngspice failed on the deck with this netlist: {e}") from None
    text = sim.log.read_text(errors="replace")
    errors = [ln.strip() for ln in _ERROR.findall(text) if "measure" not in ln.lower()]
    if errors:
        raise RecheckError(f"{netlist_path}: ngspice reports errors on the deck with this netlist: "
                           + "; ".join(errors[:5]), sim.log)
    if not re.search(r"^\s*tc0\s*=", text, re.M) and "tc0" not in sim.failed:
        raise RecheckError(f"{netlist_path}: ngspice ran no transient with this netlist (no measure printed)", sim.log)
    val, failed = sim.values, set(sim.failed)

    def get(name: str, what: str) -> float:
        if name in failed or name not in val or not math.isfinite(val[name]):
            raise RecheckError(f"{what}: measure {name} failed", sim.log)
        return val[name]

    out = []
    for k, (a, b, c) in enumerate(steps):
        rise, fall = k * period + period / 2, (k + 1) * period
        label = f"step {k} ({a:#04x} + {b:#04x} + {c})"
        tclk = get(f"tc{k}", f"{label}: clk's rise")
        if not rise <= tclk < rise + EDGE:
            raise RecheckError(f"{label}: clk's 50 % rise measured at {tclk:.4e} s, not in its ramp", sim.log)
        rails, pre = {}, {}
        for r in high_rails(a, b, c):
            d, p, _ = _meas_names(k, r)
            if d in failed or d not in val:
                raise RecheckError(f"{label}: rail {r} must rise and never crosses VDD/2 after "
                                   f"{rise:.4e} s (measure {d} failed)", sim.log)
            t = tclk + val[d]
            if not (rise < t < fall):
                raise RecheckError(f"{label}: rail {r} must rise in the evaluate half [{rise:.4e}, {fall:.4e}) s "
                                   f"and crosses VDD/2 first at {t:.4e} s", sim.log)
            rails[r] = val[d]
            pre[r] = get(p, f"{label}: rail {r}'s precharge")
            if not 0 < pre[r] < period / 2:
                raise RecheckError(f"{label}: rail {r} falls {pre[r]:.4e} s after clk's fall, not in the "
                                   f"precharge half", sim.log)
        for r in low_rails(a, b, c):
            x = _meas_names(k, r)[2]
            mx = get(x, f"{label}: rail {r} (must stay low)")
            if mx >= v / 2:
                raise RecheckError(f"{label}: rail {r} must stay low in evaluate and reaches {mx:.3f} V", sim.log)
        last, delay, t_pre = step_figures(rails, pre)
        q = get(f"q{k}", f"{label}: VPWR charge")
        qc = get(f"qc{k}", f"{label}: clk charge")
        out.append(Step(a, b, c, delay, last, -q * v, qc * v, t_pre, rails))
    return Recheck(netlist_path, corner, period, v, out, sim.log, sim.seconds)


def step_figures(rails: dict[str, float], pre: dict[str, float]) -> tuple[str, float, float]:
    """(the high rail that rises last, its delay, the longest precharge) of one step, from
    each high rail's delay after clk's rise and its fall after clk's fall (s)."""
    last = max(rails, key=rails.get)
    return last, rails[last], max(pre.values())


# ------------------------------------------------------------------ against the main bench

FIGURES = ("delay", "energy", "clock")


def _rel(x: float, y: float) -> float:
    big = max(abs(x), abs(y))
    return 0.0 if big == 0 else abs(x - y) / big


def compare(main: dict, re: Recheck, delay_tol: float = DELAY_TOL, energy_tol: float = ENERGY_TOL) -> list[str]:
    """Findings where the main bench's figures ``main`` (``{k: {"delay": s, "energy": J,
    "clock": J}}``) differ from this bench's by more than the relative tolerance (``|x - y| /
    max(|x|, |y|)``; delay ``delay_tol``, energy and clock energy ``energy_tol``).  A step or a
    figure one bench has and the other not, or a figure that is no finite number, is a finding
    too.  No finding: the benches agree."""
    mine = re.figures()
    out = []
    for k in sorted(set(mine) | set(main), key=lambda x: (str(type(x)), x)):
        if k not in main:
            out.append(f"step {k}: measured by the recheck, absent from the main bench")
            continue
        if k not in mine:
            out.append(f"step {k}: in the main bench, not measured by the recheck")
            continue
        for f in FIGURES:
            tol = delay_tol if f == "delay" else energy_tol
            x = main[k].get(f) if isinstance(main[k], dict) else None
            y = mine[k][f]
            if not isinstance(x, (int, float)) or not math.isfinite(x):
                out.append(f"step {k}: {f}: the main bench gives {x!r}")
                continue
            d = _rel(x, y)
            if d > tol:
                unit = "s" if f == "delay" else "J"
                out.append(f"step {k}: {f}: main {x:.4e} {unit}, recheck {y:.4e} {unit} "
                           f"({d * 100:.1f} % apart, tolerance {tol * 100:g} %)")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the adder's delay and energy re-measured by ngspice meas")
    ap.add_argument("--netlist", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--period", type=float, default=4e-9)
    ap.add_argument("steps", nargs="*", default=["0,0,0", "255,0,1", "255,0,0", "0,255,1"],
                    help="a,b,cin (integers; 0x.. allowed)")
    a = ap.parse_args(argv)
    steps = [tuple(int(x, 0) for x in s.split(",")) for s in a.steps]
    r = recheck(a.netlist, steps, a.corner, a.period, a.out)
    for k, s in enumerate(r.steps):
        print(f"step {k} {s.a:#04x}+{s.b:#04x}+{s.cin}: delay {s.delay * 1e12:.1f} ps ({s.last}), "
              f"t_pre {s.t_pre * 1e12:.1f} ps, energy {s.energy * 1e15:.1f} fJ, clock {s.clock * 1e15:.1f} fJ")
    print(f"{r.log} ({r.seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
