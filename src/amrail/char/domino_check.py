"""A second bench for dual-rail domino cells: evaluate and precharge delays per code, and the
clk pin capacitance.

It shares no measuring code with the deck of :mod:`amrail.char.domino` (the first bench): the
stimulus constants (``SLEW``, ``LOAD``, ``PERIOD``, so that the figures compare), the list of
valid codes, the logic model, the preparation of the cell's netlist (``prepare``) and the
result type come from there.  Its own sources, its own waveform dump and its own crossing
search make the figures.

Delays (one deck per corner, one instance per cell)
    The clk is a ``PULSE`` source: low for the first half of ``PERIOD``, a ``SLEW`` (0-100 %)
    ramp up, high, a ``SLEW`` ramp down at the end of the period.  The instance runs every valid
    dual-rail code, one a cycle, then the first code again (:func:`sequence`); each input rail
    has its own piecewise-linear source that is high through the evaluate half of every cycle
    whose code has it high, rising and falling with the clk edges (as a preceding domino stage
    delivers it).  Each output carries ``LOAD``.  The waveforms are written with ``wrdata`` and
    the 50 % crossings found here by linear interpolation between the simulator's own points:

    * ``t_eval``: 50 % clk rise -> 50 % rise of each output that fires in that code (model),
    * ``t_precharge``: 50 % clk fall -> 50 % fall of that output,

    per (code, output).  50 ps before each clk edge every output must be at its level (high
    > 0.9 VDD, low < 0.1 VDD); a miss is listed in :attr:`CheckResult.problems`.

Clock pin capacitance (a second deck per corner, one instance per cell)
    Every input rail held low (no output fires), the same ``PULSE`` clk on its own source, two
    cycles; in the second, ``C_rise`` / ``C_fall`` = |charge drawn from the clk source| from the
    start of the clk rise to the start of the fall / from the start of the fall for half a
    period, divided by VDD.  The larger is the cell's figure (:attr:`ClkCap.value`, the edge in
    :attr:`ClkCap.edge`).  The second estimate is small-signal: at ``AC_LEVELS`` DC clk levels
    from 0 to VDD the instance is solved at ``AC_FREQ`` and C(v) = -Im(i(Vclk)) / (2 pi f)
    (ngspice counts the current into the source's + node); their mean over the swing
    (trapezoid) is the charge a full swing moves divided by VDD, the quantity the transient
    measures.  C at clk low and clk high are kept for the record.

:func:`compare` sets two benches' delays side by side, :func:`cap_compare` the two clk
capacitance estimates.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..logic.functions import Cell
from ..sim import ngspice
from ..verify.tools import ToolError, workdir
from .domino import LOAD, PERIOD, SLEW, DominoResult, codes, model, prepare
from .netlists import Subckt

# Largest time step.  The crossings are interpolated between the simulator's points, so the
# step bounds their error: measured on the twelve hand CDLs at tt, 5 ps is within 0.14 % of a
# 2 ps run, in ~20 % less time (the first bench steps 5 ps as well).
TMAX = 5e-12
LEVEL_HIGH, LEVEL_LOW = 0.9, 0.1    # output levels 50 ps before a clk edge (x VDD)
SAMPLE_BEFORE = 50e-12
CAP_CYCLES = 2         # clk capacitance from the second cycle: every node back in its periodic state
AC_FREQ = 1e6          # Hz: far below any pole of a C-only cell netlist (MOS on-resistance x fF)
AC_LEVELS = 9          # DC clk levels 0 .. VDD (VDD/8 steps) for the small-signal mean
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# Tolerance of compare(), relative, on every per-code and worst-per-output delay.  Measured on
# the library's twelve domino cells, Magic-extracted with parasitic C, at tt_025C_1v80 and
# ss_100C_1v60 (tests/test_domino_check.py recomputes the figures and checks that the tolerance
# still sits between them; on the twelve hand CDLs the figures were alike: 0.01 %, 1.44 %,
# 0.09 % to 53 %):
#   * the two benches agree within 0.01 % (largest |second / first - 1| over every code and
#     output: 0.009 %; both step at most 5 ps);
#   * the spreads a planted fault has to cross: worst vs best code of an output 1.28 % and more
#     (gpk_d2_p at tt, the closest), t_eval vs t_precharge 0.20 % to 65 % per (code, output),
#     a factor of 2 is 100 %.
# 0.5 % is far above the agreement and below the closest worst-vs-best spread less the
# agreement.  A swap of t_eval and t_precharge is caught wherever the two lie more than 0.5 %
# apart on some code: on every cell and corner but gpk_d2_k at ss (0.31 %), where each swapped
# figure stays within 0.4 % of the right one.
DELAY_TOL = 0.005
# Tolerance of cap_compare(), relative: charge-based C (larger edge) vs the small-signal mean.
# Measured: within 0.63 % on the twelve extracted cells at both corners (2.0 % on the hand CDLs,
# the footed cells the most); a factor of 2 is 100 %.  5 % is 8x that agreement, 2.5x the hand
# CDLs'.
CAP_TOL = 0.05


# ------------------------------------------------------------------ results


@dataclass
class Timing:
    """Delay figures of one cell at one corner, in the shape both benches report them.

    ``t_eval`` / ``t_precharge``: ``"<high rails of the code>-><output>"`` -> seconds, for every
    (code, output that fires).  ``worst_eval`` / ``worst_precharge``: output -> the figure the
    bench reports as that output's worst (the maximum over its codes)."""
    cell: str
    corner: str
    t_eval: dict[str, float] = field(default_factory=dict)
    t_precharge: dict[str, float] = field(default_factory=dict)
    worst_eval: dict[str, float] = field(default_factory=dict)
    worst_precharge: dict[str, float] = field(default_factory=dict)


def worst(per_code: dict[str, float]) -> dict[str, float]:
    """Output -> maximum over codes of ``"code->output"`` figures."""
    out: dict[str, float] = {}
    for key, t in per_code.items():
        o = key.rsplit("->", 1)[1]
        out[o] = max(out.get(o, -math.inf), t)
    return out


@dataclass
class ClkCap:
    """Clock pin capacitance (F) of one cell at one corner, every input rail low.

    ``rise`` / ``fall``: |clk source charge| over the clk rise / fall, divided by VDD.
    ``ac``: clk DC level (V) -> small-signal C at ``AC_FREQ``."""
    rise: float
    fall: float
    ac: dict[float, float] = field(default_factory=dict)

    @property
    def value(self) -> float:
        """The cell's clk pin capacitance: the larger of the two edges."""
        return max(self.rise, self.fall)

    @property
    def edge(self) -> str:
        """Which edge gave :attr:`value`: 'rise' or 'fall'."""
        return "rise" if self.rise >= self.fall else "fall"

    @property
    def ac_mean(self) -> float:
        """Mean small-signal C over the clk swing (trapezoid over ``ac``)."""
        v = sorted(self.ac)
        if len(v) < 2:
            return float("nan")
        area = sum((v[i + 1] - v[i]) * (self.ac[v[i]] + self.ac[v[i + 1]]) / 2 for i in range(len(v) - 1))
        return area / (v[-1] - v[0])

    @property
    def ac_low(self) -> float:
        """Small-signal C with clk low (precharge)."""
        return self.ac[min(self.ac)] if self.ac else float("nan")

    @property
    def ac_high(self) -> float:
        """Small-signal C with clk high (evaluate)."""
        return self.ac[max(self.ac)] if self.ac else float("nan")


@dataclass
class CheckResult:
    cell: str
    corner: str
    vdd: float
    timing: Timing
    clk: ClkCap | None = None
    problems: list[str] = field(default_factory=list)   # levels missed, edges not found
    seconds: float = 0.0
    logs: tuple[Path, ...] = ()

    def summary(self) -> str:
        t = self.timing
        s = (f"{self.cell} @ {self.corner}: worst t_eval "
             + ", ".join(f"{o} {x * 1e12:.1f}" for o, x in t.worst_eval.items())
             + " ps; worst t_precharge "
             + ", ".join(f"{o} {x * 1e12:.1f}" for o, x in t.worst_precharge.items()) + " ps")
        if self.clk:
            s += (f"; C_clk {self.clk.value * 1e15:.3f} fF ({self.clk.edge}), small-signal mean "
                  f"{self.clk.ac_mean * 1e15:.3f} fF")
        return "\n  ".join([s] + self.problems)


def timing_of(r: "DominoResult | CheckResult | Timing") -> Timing:
    """The delay figures of a result of either bench (worst per output = max over codes)."""
    if isinstance(r, Timing):
        return r
    if isinstance(r, CheckResult):
        return r.timing
    return Timing(r.cell, r.corner, dict(r.t_eval), dict(r.t_precharge),
                  worst(r.t_eval), worst(r.t_precharge))


# ------------------------------------------------------------------ waveforms


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time at or after ``after`` where ``v`` crosses ``level`` in the given direction,
    linearly interpolated between the two samples around it (NaN when it never does)."""
    start = max(int(np.searchsorted(t, after)) - 1, 0)
    a, b = v[start:-1], v[start + 1:]
    hit = (a < level) & (b >= level) if rising else (a > level) & (b <= level)
    for k in np.nonzero(hit)[0]:
        j = start + k
        tc = t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
        if tc >= after:
            return float(tc)
    return float("nan")


def _bad_row(lines: list[str], width: int) -> str:
    """':<line>' of the first data row of a wrdata file that is not ``width`` numbers ('' when
    none is found)."""
    for k, ln in enumerate(lines[1:], 2):
        vals = ln.split()
        try:
            [float(x) for x in vals]
        except ValueError:
            return f":{k}"
        if len(vals) != width:
            return f":{k}"
    return ""


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice ``wrdata`` file written with ``wr_singlescale`` and ``wr_vecnames``
    (one time column, then one column per vector), keyed by lower-case vector name.
    ToolError naming the file (and the line) when it is missing, empty, without its header,
    has too few rows, ends inside a row (ngspice ends every row with a newline: a file cut
    short), or has a row that is not its header's number of numbers (a value garbled)."""
    path = Path(path)
    if not path.is_file():
        raise ToolError("ngspice", f"waveform file not found: {path}")
    text = path.read_text()
    lines = text.splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0].lower() != "time":
        raise ToolError("ngspice", f"{path}:1: no header line 'time <vector>...'")
    if len(lines) < 3:
        raise ToolError("ngspice", f"{path}: {len(lines) - 1} data row(s), too few for a waveform")
    if not text.endswith("\n"):
        raise ToolError("ngspice", f"{path}:{len(lines)}: the last row has no end of line (the file "
                        "is cut short)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise ToolError("ngspice", f"{path}{_bad_row(lines, len(names))}: a row that is not "
                        f"{len(names)} numbers (the header's {' '.join(names)})") from None
    if data.shape[1] != len(names):
        raise ToolError("ngspice", f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Integral of ``y`` from ``t0`` to ``t1`` (trapezoid, the ends interpolated)."""
    ts = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(ts, t, y), ts))


# ------------------------------------------------------------------ stimulus


def label(code: dict[str, int]) -> str:
    """A code as both benches name it: its high rails, in pin order."""
    return " ".join(r for r, v in code.items() if v)


def sequence(cell: Cell) -> list[dict[str, int]]:
    """The codes the delay instance runs, one a cycle: every valid code, then the first again,
    so that every evaluate is followed by a precharge.  The order is the first bench's: an
    internal stack node keeps its charge from the last code that reached it, and measured, the
    same code run twice instead gives t_eval up to 5 % lower."""
    cs = codes(cell)
    return cs + cs[:1]


def _edges(k: int) -> tuple[float, float]:
    """Start of the clk rise and of the clk fall of cycle ``k`` (0-based)."""
    return k * PERIOD + PERIOD / 2, (k + 1) * PERIOD


def _pulse(v: float) -> str:
    half = PERIOD / 2
    return f"PULSE(0 {v:g} {half:.6e} {SLEW:.6e} {SLEW:.6e} {half - SLEW:.6e} {PERIOD:.6e})"


def _rail(seq: list[dict[str, int]], rail: str, v: float) -> str:
    """The source of ``rail``: high through the evaluate half of each cycle whose code has it
    high, on the clk's edges."""
    pts = [(0.0, 0.0)]
    for k, c in enumerate(seq):
        if c[rail]:
            up, down = _edges(k)
            pts += [(up, 0.0), (up + SLEW, v), (down, v), (down + SLEW, 0.0)]
    if len(pts) == 1:
        return "0"
    return "PWL(" + " ".join(f"{t:.6e} {x:g}" for t, x in pts) + ")"


def _line(sub: Subckt, conn: dict[str, str], name: str) -> str:
    lack = [p for p in sub.ports if p not in conn]
    if lack:
        raise ValueError(f"{sub.name}: ports {lack} have no connection")
    return f"X{name} " + " ".join(conn[p] for p in sub.ports) + f" {sub.name}"


def _ports(sub: Subckt, cell: Cell) -> list[str]:
    for p in (*cell.inputs, *cell.outputs):
        if p not in sub.ports:
            raise ValueError(f"{sub.name}: {p} is not a port ({' '.join(sub.ports)})")
    return [r for r in cell.inputs if r != "clk"]


def _includes(jobs) -> list[str]:
    return [f".include {p}" for p in dict.fromkeys(str(s.path) for s, _ in jobs)]


def delay_deck(jobs: list[tuple[Subckt, Cell]], corner: str, data: str) -> str:
    """The delay deck: instance ``X c<j>`` for ``jobs[j]``, waveforms to ``data``."""
    v = ngspice.vdd(corner)
    body, vecs, cycles = _includes(jobs) + [f"VPWR vpwr 0 {v:g}"], [], 1
    for j, (sub, cell) in enumerate(jobs):
        rails, seq, pre = _ports(sub, cell), sequence(cell), f"c{j}"
        cycles = max(cycles, len(seq))
        conn = dict(SUPPLY) | {"clk": f"{pre}_clk"} | {r: f"{pre}_{r}" for r in rails}
        conn |= {o: f"{pre}_{o}" for o in cell.outputs}
        body.append(_line(sub, conn, pre))
        body.append(f"V{pre}_clk {pre}_clk 0 {_pulse(v)}")
        body += [f"V{pre}_{r} {pre}_{r} 0 {_rail(seq, r, v)}" for r in rails]
        body += [f"C{pre}_{o} {pre}_{o} 0 {LOAD:g}" for o in cell.outputs]
        vecs += [f"v({pre}_clk)"] + [f"v({pre}_{o})" for o in cell.outputs]
    tstop = cycles * PERIOD + PERIOD / 4
    ctl = [".control", f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", "set wr_singlescale", "set wr_vecnames",
           f"wrdata {data} " + " ".join(vecs), ".endc"]
    return "\n".join(body + ctl) + "\n"


def cap_deck(jobs: list[tuple[Subckt, Cell]], corner: str, data: str) -> str:
    """The clk capacitance deck: instance ``X q<j>`` for ``jobs[j]`` (inputs low), its clk
    source ``Vq<j>``; the small-signal C are printed as ``cac<j>_<level index>``."""
    v = ngspice.vdd(corner)
    body, vecs = _includes(jobs) + [f"VPWR vpwr 0 {v:g}"], []
    for j, (sub, cell) in enumerate(jobs):
        rails, pre = _ports(sub, cell), f"q{j}"
        conn = dict(SUPPLY) | {"clk": f"{pre}_clk"} | {r: "0" for r in rails}
        conn |= {o: f"{pre}_{o}" for o in cell.outputs}
        body.append(_line(sub, conn, pre))
        body.append(f"V{pre} {pre}_clk 0 DC 0 AC 1 {_pulse(v)}")
        body += [f"C{pre}_{o} {pre}_{o} 0 {LOAD:g}" for o in cell.outputs]
        vecs.append(f"i(v{pre})")
    ctl = [".control"]
    for i in range(AC_LEVELS):
        x = v * i / (AC_LEVELS - 1)
        ctl += [f"alter @vq{j}[dc] = {x:.6g}" for j in range(len(jobs))]
        ctl.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
        ctl += [f"let cac{j}_{i} = -imag(i(vq{j}))/(2*pi*{AC_FREQ:g})" for j in range(len(jobs))]
        ctl.append("print " + " ".join(f"cac{j}_{i}" for j in range(len(jobs))))
    ctl += [f"alter @vq{j}[dc] = 0" for j in range(len(jobs))]
    tstop = CAP_CYCLES * PERIOD + PERIOD / 2
    ctl += [f"tran 1p {tstop:.6e} 0 {TMAX:.3e}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} " + " ".join(vecs), ".endc"]
    return "\n".join(body + ctl) + "\n"


# ------------------------------------------------------------------ measurement


def delays(sub: Subckt, cell: Cell, corner: str, w: dict[str, np.ndarray], pre: str
           ) -> tuple[Timing, list[str]]:
    """t_eval / t_precharge per (code, output that fires) from the waveforms ``w`` of the
    delay instance ``pre``, and the problems found (levels missed, edges not found)."""
    v = ngspice.vdd(corner)
    tm, problems, t = Timing(sub.name, corner), [], w["time"]
    clk = w[f"v({pre}_clk)"]
    seq = sequence(cell)
    for k, code in enumerate(seq):
        rise, fall = _edges(k)
        fire = [o for o, x in model(cell, code, 1).items() if x]
        for when, phase in ((rise, "precharge"), (fall, "evaluate")):
            for o in cell.outputs:
                high = o in fire and phase == "evaluate"
                x = float(np.interp(when - SAMPLE_BEFORE, t, w[f"v({pre}_{o})"]))
                if (x <= LEVEL_HIGH * v) if high else (x >= LEVEL_LOW * v):
                    problems.append(f"cycle {k} ({label(code)}): {o} at {x:.3f} V at the end of "
                                    f"{phase}, expected {'high' if high else 'low'}")
        if k == len(seq) - 1:
            continue      # the repeat of the first code only closes the last precharge
        tc_r = crossing(t, clk, v / 2, True, rise)
        tc_f = crossing(t, clk, v / 2, False, fall)
        for o in fire:
            y, key = w[f"v({pre}_{o})"], f"{label(code)}->{o}"
            for name, x, store in (("t_eval", crossing(t, y, v / 2, True, tc_r) - tc_r, tm.t_eval),
                                   ("t_precharge", crossing(t, y, v / 2, False, tc_f) - tc_f,
                                    tm.t_precharge)):
                if 0 < x < PERIOD / 2:
                    store[key] = x
                else:
                    problems.append(f"{key}: no {name} edge within the half period")
    tm.worst_eval, tm.worst_precharge = worst(tm.t_eval), worst(tm.t_precharge)
    return tm, problems


def clk_cap(corner: str, w: dict[str, np.ndarray], printed: dict[str, float], j: int
            ) -> tuple[ClkCap, list[str]]:
    """The clk capacitance of cap instance ``j`` from its waveform and printed AC values."""
    v, t, problems = ngspice.vdd(corner), w["time"], []
    i = w[f"i(vq{j})"]
    rise, fall = _edges(CAP_CYCLES - 1)
    # charge drawn from the source = -integral of the current ngspice reports into its + node
    q_rise = -integral(t, i, rise, fall)
    q_fall = -integral(t, i, fall, fall + PERIOD / 2)
    if not (q_rise > 0 > q_fall):
        problems.append(f"clk charge of the wrong sign: rise {q_rise:.3e} C, fall {q_fall:.3e} C")
    ac = {}
    for k in range(AC_LEVELS):
        x = v * k / (AC_LEVELS - 1)
        if f"cac{j}_{k}" in printed:
            ac[round(x, 6)] = printed[f"cac{j}_{k}"]
        else:
            problems.append(f"small-signal C at clk = {x:.3g} V not printed")
    return ClkCap(abs(q_rise) / v, abs(q_fall) / v, ac), problems


def run_many(jobs: list[tuple[Subckt, Cell]], corner: str, wd: Path | str, name: str = "",
             cap: bool = True) -> list[CheckResult]:
    """Delays (and, with ``cap``, the clk capacitance) of every (subcircuit, logic cell) in
    ``jobs`` at ``corner``: one delay deck and one capacitance deck for all of them."""
    wd = workdir(wd)
    name = name or f"check_{corner}"
    sim = ngspice.simulate(delay_deck(jobs, corner, f"{name}_delay.dat"), corner, wd, f"{name}_delay")
    w = read_wrdata(wd / f"{name}_delay.dat")
    out = []
    for j, (sub, cell) in enumerate(jobs):
        tm, problems = delays(sub, cell, corner, w, f"c{j}")
        out.append(CheckResult(sub.name, corner, ngspice.vdd(corner), tm, None, problems,
                               sim.seconds, (sim.log,)))
    if cap:
        sc = ngspice.simulate(cap_deck(jobs, corner, f"{name}_cap.dat"), corner, wd, f"{name}_cap")
        wc = read_wrdata(wd / f"{name}_cap.dat")
        for j, r in enumerate(out):
            r.clk, problems = clk_cap(corner, wc, sc.values, j)
            r.problems += problems
            r.seconds += sc.seconds
            r.logs += (sc.log,)
    return out


def run(sub: Subckt, cell: Cell, corner: str, wd: Path | str, name: str = "") -> CheckResult:
    """The second bench on one subcircuit at one corner."""
    return run_many([(sub, cell)], corner, wd, name or f"{sub.name}_check_{corner}")[0]


def check(netlist: Path | str, top: str, cell: Cell, corner: str, wd: Path | str) -> CheckResult:
    """:func:`run` on ``top`` of a hand CDL or an ngspice-ready (e.g. Magic-extracted)
    netlist, read as :func:`amrail.char.domino.prepare` reads it."""
    return run(prepare(netlist, top, wd), cell, corner, wd)


# ------------------------------------------------------------------ comparisons


def rel(a: float, b: float) -> float:
    """b / a - 1 (inf when a is 0)."""
    return b / a - 1 if a else math.inf


def compare(first, second, tol: float = DELAY_TOL) -> list[str]:
    """Disagreements between two benches' delays of one cell at one corner (empty when they
    agree).  ``first`` / ``second``: a :class:`DominoResult`, :class:`CheckResult` or
    :class:`Timing`.  Each of these must hold within |second / first - 1| <= ``tol``:

    * the worst t_eval and the worst t_precharge of every output, as each bench reports them;
    * every per-code t_eval and t_precharge (both benches list the same codes);

    and, on each side alone, the reported worst of an output is the maximum of its codes."""
    a, b = timing_of(first), timing_of(second)
    # no delay on a side is no agreement: nothing was measured there
    out = [f"{tm.cell}: no {what} in the {side} bench" for side, tm in (("first", a), ("second", b))
           for what, per in (("t_eval", tm.t_eval), ("t_precharge", tm.t_precharge)) if not per]
    for side, tm in (("first", a), ("second", b)):
        for what, per, reported in (("t_eval", tm.t_eval, tm.worst_eval),
                                    ("t_precharge", tm.t_precharge, tm.worst_precharge)):
            for o, m in worst(per).items():
                if o in reported and reported[o] != m:
                    out.append(f"{tm.cell} {side} bench: worst {what} {o}: {reported[o] * 1e12:.2f} ps "
                               f"is not the maximum over its codes ({m * 1e12:.2f} ps)")
    for what, x, y in (("worst t_eval", a.worst_eval, b.worst_eval),
                       ("worst t_precharge", a.worst_precharge, b.worst_precharge),
                       ("t_eval", a.t_eval, b.t_eval),
                       ("t_precharge", a.t_precharge, b.t_precharge)):
        for k in sorted(set(x) | set(y)):
            if k not in x or k not in y:
                out.append(f"{a.cell}: {what} {k} only in the {'first' if k in x else 'second'} bench")
                continue
            d = rel(x[k], y[k])
            if not abs(d) <= tol:
                out.append(f"{a.cell}: {what} {k}: first {x[k] * 1e12:.2f} ps, second "
                           f"{y[k] * 1e12:.2f} ps ({d * 100:+.2f} %, tolerance {tol * 100:g} %)")
    return out


def cap_compare(cap: ClkCap, tol: float = CAP_TOL) -> list[str]:
    """Disagreement between the charge-based clk capacitance (the larger edge) and the
    small-signal mean over the swing: |charge / small-signal - 1| <= ``tol``."""
    d = rel(cap.ac_mean, cap.value)
    if abs(d) <= tol:
        return []
    return [f"clk capacitance: charge ({cap.edge}) {cap.value * 1e15:.3f} fF, small-signal mean "
            f"{cap.ac_mean * 1e15:.3f} fF ({d * 100:+.1f} %, tolerance {tol * 100:g} %)"]
