"""The 8-bit adder at transistor level before layout: its SPICE netlist
(:mod:`amrail.block.adder_spice`) in ngspice on the chosen vectors
(:mod:`amrail.block.adder_vectors`), judged and measured from the waveforms.

The bench (:func:`deck`, :func:`run`)
    Steps k = 0 .. n-1 of period T: step k's cycle is [kT, (k+1)T), clk low (precharge) in
    its first half and high (evaluate) in its second; clk is a 0-100 % ramp of ``SLEW``
    starting at kT + T/2 and at (k+1)T.  Each input a_i, b_i, cin is a ramp of ``SLEW`` to
    step k's value starting at kT + T/8 (step 0's values from t = 0).  The run ends at
    nT + T/2, a last precharge.  Every output rail drives ``LOAD_INVERTERS`` copies of the
    hand-CDL ``amrail__inv_1``, their outputs open.  Supplies: one ``VPWR`` source for the
    adder and its loads; the FO4 chain (below) on a source of its own.  ``.tran`` with the
    largest step ``TMAX``; the waveforms of every domino rail, clk and the currents of the VPWR and
    clk sources are written to a binary raw file, read back here (:func:`read_raw`).

Judged per step (:func:`judge`), on every rail a domino cell drives (110 nets, the adder's
outputs among them), by the logic model's value of that rail in the step:
    * end of precharge (``SAMPLE`` before clk rises): every rail below ``LOW`` x VDD;
    * end of evaluate (``SAMPLE`` before clk falls): a high rail above ``HIGH`` x VDD, a low
      rail below ``LOW`` x VDD;
    * during evaluate (clk's rise to its fall): a low rail never above ``LOW`` x VDD (charge
      sharing on an unkept node shows here first).

Measured per step (:func:`figures`)
    * delay: clk's 50 % rise to the latest 50 % rise among the adder's output rails that are
      high in the step (the last sum or carry rail); the arrival of every other high rail too;
    * precharge: clk's 50 % fall to the latest fall below ``LOW`` x VDD among every rail that
      was high in the step;
    * energy: VDD x the charge drawn from VPWR over [kT + T/2, (k+1)T + T/2] (the evaluate
      and the precharge after it); the clock's apart: VDD x the signed charge the clk source
      delivers from the start of its rise to the start of its fall (signed: its current rings
      in sign from time point to time point while clk is held, and the signed integral
      cancels that);
    * FO4: a chain of five ``amrail__inv_1`` (hand CDL), each driving the next and three
      more copies; the third stage's mean of its rising and falling 50 %-50 % delays.

The shortest period (:func:`shortest_period`): bisection on T over ``PERIOD_ROUNDS`` rounds
between ``PERIOD_LO`` and the corner's run period, a period passing when every step of the
gate's sequence passes :func:`judge`.

    python -m amrail.block.adder_bench --out build/adder --report reports/adder.md [--jobs N] [--data F]
    python -m amrail.block.adder_bench --out build/adder --report reports/adder.md --from-data F
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import cdl
from ..char.domino_sizing import write_sized
from ..sim import ngspice
from ..sim.functional import HIGH, LOW
from ..verify.tools import ToolError, children_cpu, revision, workdir
from . import adder as A
from . import adder_spice as S
from . import adder_vectors as V

SLEW = 50e-12              # clk and input ramps, 0-100 %
TMAX = 10e-12              # largest time step (the delays within 1 ps of a 5 ps run, measured)
SAMPLE = 50e-12            # samples this long before a clk edge
LOAD_INVERTERS = 4         # amrail__inv_1 copies on each output rail
FO4_STAGES = 5
FO4_DUT = 2                # the stage measured (0-based)
# The run period per corner: twice the slowest evaluate measured at tt and ss with room
# (the shortest period is found apart, by shortest_period).
PERIOD = {"tt_025C_1v80": 4e-9, "ss_100C_1v60": 6e-9}
PERIOD_LO = 1e-9
PERIOD_ROUNDS = 5
# CPU seconds an ngspice run may take per ns of simulated time (measured 1.4 s/ns at tt on
# the whole adder); the rlimit is that times the run's length, plus the model loading.
CPU_PER_NS = 8.0
CPU_BASE = 60
TARGET_FO4 = 5.0           # the speed target (a benchmark): the evaluate delay at tt before layout
# The step before it (a benchmark): at most 9 FO4 at tt before layout, half of the first netlist's
# figure (BEFORE).
STEP_FO4 = 9.0
# The first netlist's figures (every cell x1, I4:1 with Cin, the OR2 in front of chain 2, the
# carry out in six stages), measured by `make adder` at commit bb8e65d and written in
# reports/adder.md at commit f8f73e7: corner -> (worst delay s, FO4 s, vector, last rail,
# [(instance, cell, stage s)]).
BEFORE = {
    "tt_025C_1v80": (1308e-12, 75e-12, "a=0xFF b=0x00 cin=1", "s_l_6",
                     [("u_in_cin", "input_gate_d1", 352e-12), ("u_i41_h", "i4_d1_h", 312e-12),
                      ("u_g30_c1", "or2_d1", 140e-12), ("u_mc2c1_h", "manchester3_d1_h", 289e-12),
                      ("u_sum7", "sum_select_d1", 214e-12)]),
    "ss_100C_1v60": (2053e-12, 110e-12, "a=0xFF b=0x00 cin=1", "s_l_6",
                     [("u_in_cin", "input_gate_d1", 469e-12), ("u_i41_h", "i4_d1_h", 524e-12),
                      ("u_g30_c1", "or2_d1", 217e-12), ("u_mc2c1_h", "manchester3_d1_h", 499e-12),
                      ("u_sum7", "sum_select_d1", 344e-12)]),
}
BEFORE_RUN = ("`make adder` at commit bb8e65d (reports/adder.md at commit f8f73e7): 80 instances, "
              "1067 transistors, every cell x1")


# ------------------------------------------------------------------ the deck


def _pwl(levels: list[int], vdd: float, period: float) -> str:
    pts = [f"0 {levels[0] * vdd:g}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period + period / 8
            pts.append(f"{t:.6g} {levels[k - 1] * vdd:g} {t + SLEW:.6g} {levels[k] * vdd:g}")
    return "PWL(" + " ".join(pts) + ")"


def node(net: str) -> str:
    """The deck's node of an adder net: a port as itself, an inner net under the instance."""
    return net.lower() if net in S.PORTS else f"xa.{net.lower()}"


def deck(netlist: Path, inv: Path, vectors: list[int], corner: str, period: float,
         nets: list[str], raw: str = "adder.raw") -> str:
    vdd = ngspice.vdd(corner)
    n = len(vectors)
    ops = [V.operands(v) for v in vectors]
    out = [f".include {netlist}", f".include {inv}",
           f"VPWR vpwr 0 {vdd:g}",
           f"VCLK clk 0 PULSE(0 {vdd:g} {period / 2:.6g} {SLEW:.6g} {SLEW:.6g} "
           f"{period / 2 - SLEW:.6g} {period:.6g})"]
    for i in range(8):
        out.append(f"VA{i} a_{i} 0 " + _pwl([a >> i & 1 for a, _, _ in ops], vdd, period))
        out.append(f"VB{i} b_{i} 0 " + _pwl([b >> i & 1 for _, b, _ in ops], vdd, period))
    out.append("VCIN cin 0 " + _pwl([c for _, _, c in ops], vdd, period))
    out.append("XA " + " ".join(p.lower() if p not in ("VPWR", "VGND") else {"VPWR": "vpwr", "VGND": "0"}[p]
                                for p in S.PORTS) + f" {S.TOP}")
    for o in S.OUTPUTS:
        for j in range(LOAD_INVERTERS):
            out.append(f"XL_{o}_{j} {o} 0 0 vpwr vpwr nl_{o}_{j} amrail__inv_1")
    # the FO4 chain on its own supply
    out += [f"VPWRF vpwrf 0 {vdd:g}",
            f"VFO fo0 0 PWL(0 0 {0.2e-9:.6g} 0 {0.2e-9 + SLEW:.6g} {vdd:g} {1.2e-9:.6g} {vdd:g} "
            f"{1.2e-9 + SLEW:.6g} 0)"]
    for k in range(FO4_STAGES):
        out.append(f"XF{k} fo{k} 0 0 vpwrf vpwrf fo{k + 1} amrail__inv_1")
        for j in range(3):
            out.append(f"XFD{k}_{j} fo{k + 1} 0 0 vpwrf vpwrf fd{k}_{j} amrail__inv_1")
    t_end = n * period + period / 2
    saves = ["v(clk)", *(f"v({node(x)})" for x in nets), f"v(fo{FO4_DUT})", f"v(fo{FO4_DUT + 1})",
             "i(vpwr)", "i(vclk)"]
    out += [f".tran 1p {t_end:.6g} 0 {TMAX:.6g}",
            ".control", "set filetype=binary", "run", f"write {raw} " + " ".join(saves), ".endc"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ the raw file


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ngspice binary raw file (real data), by lower-case name as ngspice
    lists them (``time``, ``clk``, ``xa.gpk1_g``, ``i(vpwr)`` ...).  A file that is not one
    raises naming it."""
    if not Path(path).is_file():
        raise ToolError("ngspice", f"{path}: no raw file")
    data = Path(path).read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise ToolError("ngspice", f"{path}: no 'Binary:' section (not a binary raw file)")
    head = data[:cut].decode(errors="replace").splitlines()

    def field_(name: str) -> str:
        for line in head:
            if line.startswith(name + ":"):
                return line.split(":", 1)[1].strip()
        raise ToolError("ngspice", f"{path}: no '{name}:' line in the header")
    if "complex" in field_("Flags"):
        raise ToolError("ngspice", f"{path}: complex data, a transient was expected")
    counts = [field_("No. Variables"), field_("No. Points")]
    if not all(c.isdigit() and int(c) > 0 for c in counts):
        raise ToolError("ngspice", f"{path}: No. Variables {counts[0]!r}, No. Points {counts[1]!r}: "
                        "no counts")
    nvar, npts = (int(c) for c in counts)
    start = next((i for i, line in enumerate(head) if line.startswith("Variables:")), None)
    if start is None:
        raise ToolError("ngspice", f"{path}: no 'Variables:' list")
    names = []
    for line in head[start + 1:start + 1 + nvar]:
        parts = line.split()
        if len(parts) < 3:
            raise ToolError("ngspice", f"{path}: unparsed variable line {line!r}")
        names.append(parts[1].lower())
    body = np.frombuffer(data, dtype="<f8", offset=cut + len(b"Binary:\n"))
    if body.size < nvar * npts:
        raise ToolError("ngspice", f"{path}: {body.size} values, {nvar} x {npts} expected")
    arr = body[:nvar * npts].reshape(npts, nvar)
    out = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        key = m.group(1) if m else n
        key = re.sub(r"^(\S+)#branch$", r"i(\1)", key)
        out[key] = arr[:, i]
    if "time" not in out:
        raise ToolError("ngspice", f"{path}: no 'time' vector (a transient was expected)")
    out["time"] = np.abs(out["time"])
    return out


# ------------------------------------------------------------------ crossings


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t0: float,
             t1: float) -> float | None:
    """The first time in [t0, t1] that ``v`` crosses ``level`` upwards (``rising``) or
    downwards, linearly interpolated; None when it does not."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    if i1 - i0 < 2:
        return None
    x, y = t[i0:i1], v[i0:i1] - level
    s = (y[:-1] < 0) & (y[1:] >= 0) if rising else (y[:-1] > 0) & (y[1:] <= 0)
    hits = np.flatnonzero(s)
    if not hits.size:
        return None
    j = hits[0]
    return float(x[j] + (x[j + 1] - x[j]) * (-y[j]) / (y[j + 1] - y[j]))


def at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Charge a source delivers over [t0, t1] (C): the integral of -i (ngspice's branch current
    flows into the + terminal)."""
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(-np.interp(grid, t, i), grid))


# ------------------------------------------------------------------ judging and figures


@dataclass
class StepResult:
    vector: int
    groups: list[str]
    findings: list[str] = field(default_factory=list)
    delay: float | None = None          # s: clk 50 % rise -> last output rail 50 %
    last: str = ""                       # the last output rail
    precharge: float | None = None      # s
    energy: float = 0.0                  # J from VPWR
    clock: float = 0.0                   # J on the clock
    arrival: dict = field(default_factory=dict)   # net -> s after clk, every high domino rail

    @property
    def label(self) -> str:
        return V.label(self.vector)


@dataclass
class Run:
    corner: str
    period: float
    steps: list[StepResult]
    fo4: float | None
    cpu: float
    findings: list[str] = field(default_factory=list)   # whole-run findings (FO4 not measured ...)

    @property
    def passed(self) -> bool:
        return not self.findings and all(not s.findings for s in self.steps)

    def worst_delay(self) -> StepResult | None:
        ok = [s for s in self.steps if s.delay is not None]
        return max(ok, key=lambda s: s.delay) if ok else None

    def worst_precharge(self) -> StepResult | None:
        ok = [s for s in self.steps if s.precharge is not None]
        return max(ok, key=lambda s: s.precharge) if ok else None


def judge(w: dict[str, np.ndarray], logic: V.Logic, k: int, v: int, period: float, vdd: float,
          nets: list[str]) -> list[str]:
    """Findings of step ``k`` (vector ``v``) on every rail of ``nets`` (module docstring)."""
    t = w["time"]
    rise, fall = k * period + period / 2, (k + 1) * period
    lo, hi = LOW * vdd, HIGH * vdd
    i0, i1 = np.searchsorted(t, rise), np.searchsorted(t, fall, side="right")
    bad = []
    for n in nets:
        y = w[node(n)]
        want = bool(logic.nets[n][v])
        pre = at(t, y, rise - SAMPLE)
        if pre > lo:
            bad.append(f"{n} {pre:.3f} V at the end of precharge, above {lo:.3f} V")
        end = at(t, y, fall - SAMPLE)
        if want and end < hi:
            bad.append(f"{n} {end:.3f} V at the end of evaluate, below {hi:.3f} V (want high)")
        if not want:
            peak = float(y[i0:i1].max()) if i1 > i0 else end
            if peak > lo:
                bad.append(f"{n} rises to {peak:.3f} V in evaluate, above {lo:.3f} V (want low)")
    return bad


def figures(w: dict[str, np.ndarray], logic: V.Logic, s: StepResult, k: int, period: float,
            vdd: float, nets: list[str]) -> None:
    t, clk = w["time"], w["clk"]
    rise, fall = k * period + period / 2, (k + 1) * period
    t_rise = crossing(t, clk, vdd / 2, True, rise - SAMPLE, fall)
    t_fall = crossing(t, clk, vdd / 2, False, fall - SAMPLE, fall + period / 2)
    if t_rise is None or t_fall is None:
        s.findings.append("clk edge not found")
        return
    v = s.vector
    high = [n for n in nets if logic.nets[n][v]]
    for n in high:
        x = crossing(t, w[node(n)], vdd / 2, True, rise, fall)
        if x is not None:
            s.arrival[n] = x - t_rise
    outs = [n for n in high if n in S.OUTPUTS]
    if outs and all(n in s.arrival for n in outs):
        s.last = max(outs, key=lambda n: s.arrival[n])
        s.delay = s.arrival[s.last]
    else:
        s.findings.append("an output rail high in the step did not cross 50 % in evaluate: "
                          + ", ".join(n for n in outs if n not in s.arrival))
    drops = [crossing(t, w[node(n)], LOW * vdd, False, fall, fall + period / 2) for n in high]
    if high and all(d is not None for d in drops):
        s.precharge = max(drops) - t_fall
    else:
        s.findings.append("a rail high in the step was not below 10 % VDD by the next clk rise: "
                          + ", ".join(n for n, d in zip(high, drops) if d is None))
    w0, w1 = rise, fall + period / 2
    s.energy = vdd * charge(t, w["i(vpwr)"], w0, w1)
    s.clock = vdd * charge(t, w["i(vclk)"], rise, fall)


def fo4(w: dict[str, np.ndarray], vdd: float) -> float | None:
    t = w["time"]
    a, y = w[f"fo{FO4_DUT}"], w[f"fo{FO4_DUT + 1}"]
    d = []
    for rising_in in (True, False):
        t_in = crossing(t, a, vdd / 2, rising_in, 0, t[-1])
        t_out = crossing(t, y, vdd / 2, not rising_in, t_in or 0, t[-1]) if t_in else None
        if t_in is None or t_out is None:
            return None
        d.append(t_out - t_in)
    return sum(d) / 2


def run(steps: list[V.Step], corner: str, wd: Path | str, *, period: float | None = None,
        logic: V.Logic | None = None, netlist: Path = A.NETLIST, cells_dir: Path = A.CELLS_DIR,
        name: str = "adder") -> Run:
    """Simulate ``steps`` at ``corner`` (period ``PERIOD[corner]`` unless given) on the SPICE
    netlist written from ``netlist`` and ``cells_dir``; judge and measure every step."""
    wd = workdir(wd)
    period = PERIOD[corner] if period is None else period
    logic = V.evaluate(netlist) if logic is None else logic
    nl = S.write(wd / "netlist", netlist, cells_dir)
    inv = wd / "inv_1.spice"
    write_sized(cdl.read(A.CELLS_DIR / "inv_1.cdl", "amrail__inv_1"), inv)
    nets = sorted(set(logic.domino))
    missing = [n for n in nets if n not in nl.pins and n not in S.OUTPUTS]
    if missing:
        raise ToolError("netlist", f"domino rails {missing} are not nets of {nl.path}")
    vectors = [s.vector for s in steps]
    raw = f"{name}.raw"
    text = deck(nl.path, inv, vectors, corner, period, nets, raw)
    t_end = len(steps) * period + period / 2
    c0 = children_cpu()
    sim = ngspice.simulate(text, corner, wd, name, timeout=None, cpu=int(CPU_BASE + CPU_PER_NS * t_end * 1e9))
    cpu = children_cpu() - c0
    w = read_raw(wd / raw)
    (wd / raw).unlink()                          # tens of MB; the deck rebuilds it
    lost = [x for x in ["clk", *(node(n) for n in nets), "i(vpwr)", "i(vclk)"] if x not in w]
    if lost:
        raise ToolError("ngspice", f"{wd / raw}: vectors {lost[:5]} not written ({sim.log})")
    if w["time"][-1] < t_end * (1 - 1e-6):
        raise ToolError("ngspice", f"{wd / raw}: the transient stopped at {w['time'][-1]:.4g} s of "
                        f"{t_end:.4g} s ({sim.log})")
    vdd = ngspice.vdd(corner)
    res = Run(corner, period, [], fo4(w, vdd), cpu)
    if res.fo4 is None:
        res.findings.append("FO4 chain: no 50 % crossing on the measured stage")
    for k, st in enumerate(steps):
        s = StepResult(st.vector, list(st.groups))
        s.findings += judge(w, logic, k, st.vector, period, vdd, nets)
        figures(w, logic, s, k, period, vdd, nets)
        res.steps.append(s)
    return res


def shortest_period(steps: list[V.Step], corner: str, wd: Path | str, *, logic: V.Logic | None = None,
                    rounds: int = PERIOD_ROUNDS, lo: float = PERIOD_LO,
                    hi: float | None = None) -> tuple[float, list[tuple[float, bool]]]:
    """(the shortest period found to pass, every (period, passed) tried), by bisection between
    ``lo`` and ``hi`` (default the corner's run period, which must pass)."""
    wd = workdir(wd)
    logic = V.evaluate() if logic is None else logic
    hi = PERIOD[corner] if hi is None else hi
    tried = []
    for r in range(rounds):
        mid = (lo + hi) / 2
        ok = run(steps, corner, wd / f"r{r}", period=mid, logic=logic, name=f"period{r}").passed
        tried.append((mid, ok))
        lo, hi = (lo, mid) if ok else (mid, hi)
    return hi, tried


# ------------------------------------------------------------------ the critical path


def critical_path(s: StepResult, logic: V.Logic) -> list[tuple[str, str, float]]:
    """(instance, its output rail, arrival after clk) from an input gate to the step's last
    output rail: from each rail back to the latest high rail among the inputs of the instance
    that drives it that arrives before the rail itself (a later one is on no conducting path)."""
    models, _ = A.read_models()
    out_of = {}
    for inst, (cell, pins) in logic.instances.items():
        for o in models[cell].outputs:
            out_of[pins[o]] = inst
    path, net = [], s.last
    while net and net in out_of and net in s.arrival:
        inst = out_of[net]
        path.append((inst, net, s.arrival[net]))
        cell, pins = logic.instances[inst]
        ins = [pins[p] for p in models[cell].inputs
               if pins[p] in s.arrival and s.arrival[pins[p]] < s.arrival[net]]
        net = max(ins, key=lambda n: s.arrival[n]) if ins else None
    return path[::-1]


# ------------------------------------------------------------------ the report

REPO = A.REPO
SECTION = A.TRANSISTOR_SECTION
PAPER = {"transistors": 606, "fo4": 10, "mhz": 150}     # the paper's abstract


def digest(path: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def _ps(x: float | None) -> str:
    return "-" if x is None else f"{x * 1e12:.0f}"


def _pj(x: float) -> str:
    return f"{x * 1e12:.3f}"


def _fo4(x: float | None, f: float | None) -> str:
    return "-" if x is None or not f else f"{x / f:.1f}"


def _groups(steps: list[StepResult]) -> str:
    return ", ".join(sorted({g for s in steps for g in s.groups}))


def step_table(r: Run) -> list[str]:
    out = [f"| step | vector | group | delay (ps) | last rail | precharge (ps) | energy VPWR (pJ) | clock (pJ) | findings |",
           "|---|---|---|---|---|---|---|---|---|"]
    for k, s in enumerate(r.steps):
        f = "; ".join(s.findings[:3]) + (f" (+{len(s.findings) - 3} more)" if len(s.findings) > 3 else "")
        out.append(f"| {k} | {s.label} | {', '.join(s.groups)} | {_ps(s.delay)} | {s.last or '-'} | "
                   f"{_ps(s.precharge)} | {_pj(s.energy)} | {_pj(s.clock)} | {f or 'none'} |")
    return out


@dataclass
class Results:
    gate: dict[str, Run]
    random: dict[str, Run]
    period: dict[str, tuple[float, list[tuple[float, bool]]]]
    choice: V.Choice
    netlist: S.Netlist
    logic: V.Logic
    hs: object = None               # amrail.block.hs_adder.HsAdder
    hs_error: str = ""
    measured: str = ""              # "Measured by `command` at commit X"
    loads: tuple = ()               # (caps, rows, chosen, chains) of amrail.block.adder_loads
    area: tuple = ()                # (um^2 of the instances with a site count, instances counted, all)


def summary_rows(res: Results) -> list[str]:
    out = ["| corner | period (ns) | steps right | worst delay (ps) | FO4 (ps) | delay (FO4) | worst vector | "
           "precharge (ps) | energy per add (pJ): VPWR + clock | shortest period (ns) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, r in res.gate.items():
        w, p = r.worst_delay(), r.worst_precharge()
        ok = sum(1 for s in r.steps if not s.findings)
        e = np.mean([s.energy for s in r.steps]) if r.steps else 0.0
        c = np.mean([s.clock for s in r.steps]) if r.steps else 0.0
        sp = res.period.get(corner)
        out.append(f"| {corner} | {r.period * 1e9:g} | {ok} of {len(r.steps)} | {_ps(w.delay if w else None)} | "
                   f"{_ps(r.fo4)} | {_fo4(w.delay if w else None, r.fo4)} | "
                   f"{(w.label + ' (' + w.last + ')') if w else '-'} | {_ps(p.precharge if p else None)} | "
                   f"{_pj(e)} + {_pj(c)} = {_pj(e + c)} | {f'{sp[0] * 1e9:.3g}' if sp else '-'} |")
    return out


def report(res: Results, measured: str) -> str:
    """The section's text; ``measured`` says by which command and at which commit the figures
    were measured (the head line names both when the section is written from saved data)."""
    w = res.netlist.wire
    tt = next(iter(res.gate.values()))
    out = [SECTION, "",
           f"{measured}: the netlist "
           f"`{S.TOP}.spice` (written by `amrail.block.adder_spice` from `block/amrail_adder8.v` and "
           f"`cells/*.cdl`, sha256 {digest(res.netlist.path)}) in ngspice, one thread per run.", "",
           "The bench (`amrail.block.adder_bench`): the hand CDL of every cell with the diffusion the cell "
           "engine draws; no layout, no extracted wiring.  Wire: "
           f"{w.c_pin * 1e15:.3f} fF per input pin on every net ({w.l_pin:.2f} um of {w.layer} at "
           f"{w.c_per_um * 1e15:.4f} fF/um, the sky130hs platform's signal-wire figure; {w.l_pin:.2f} um is a "
           f"third of the side of a {w.side:.1f} um square holding {w.transistors} transistors at "
           f"{w.area_per_transistor:.3f} um^2 each, the built domino cells' LEF area per transistor, at "
           f"{w.utilisation:.0%} utilisation: a stated guess, not an extraction).  Each output rail drives "
           f"{LOAD_INVERTERS} `amrail__inv_1` (hand CDL).  clk and the inputs: {SLEW * 1e12:.0f} ps ramps from "
           "ideal sources (no clock tree); the inputs change a quarter of the precharge after clk falls.  "
           f"Largest time step {TMAX * 1e12:.0f} ps.  FO4: the third of five `amrail__inv_1` (hand CDL), each "
           "driving four, in the same run on its own supply; the mean of its rise and fall delays.", "",
           f"Judged per step on all {len(set(res.logic.domino))} rails that domino cells drive: every rail below 0.1 VDD at the end "
           "of precharge; a high rail above 0.9 VDD at the end of evaluate; a low rail never above 0.1 VDD "
           "in evaluate.  Delay: clk 50 % rise to the last output rail's 50 % rise.  Precharge: clk 50 % "
           "fall to the last high rail below 0.1 VDD.  Energy per add: VPWR's charge x VDD from clk's rise "
           "to the next rise (evaluate and the precharge after it), the clock's beside it (its source's "
           "signed charge x VDD from its rise to its fall); the inputs' ideal sources are not counted.", "",
           "### Vectors", "",
           "Chosen by `amrail.block.adder_vectors` (its docstring states each method):", "",
           "| group | steps |", "|---|---|"]
    by = {}
    for k, s in enumerate(res.choice.steps):
        for g in s.groups:
            by.setdefault(g, []).append(f"{k}: {s.label}")
    out += [f"| {g} | {'; '.join(v)} |" for g, v in by.items()]
    tv, n = res.choice.toggle
    out += ["", f"Most rails toggled: {V.label(tv)} and its complement change {n} of the {len(set(res.logic.domino))} domino rails.",
            "", "Charge sharing, the worst pair of each H4 and Manchester output over the codes the "
            "instance sees in the adder (the method's droop as a share of VDD; 0 where no pair droops "
            "by the method):", "",
            "| instance | output | codes seen | previous vector | vector | method's droop |",
            "|---|---|---|---|---|---|"]
    out += [f"| {t.instance} | {t.output} | {t.n_codes} | {V.label(t.prev)} | {V.label(t.vec)} | {t.score:.3f} |"
            for t in res.choice.targets]
    out += loads_section(res)
    out += ["", "### Results", ""] + summary_rows(res) + [""]
    for corner, r in res.gate.items():
        out += [f"#### Every step at {corner} (period {r.period * 1e9:g} ns, {r.cpu:.0f} CPU s)", ""]
        out += step_table(r) + [""]
        if r.findings:
            out += ["Run findings: " + "; ".join(r.findings), ""]
    out += ["### The critical path", ""]
    for corner, r in res.gate.items():
        wst = r.worst_delay()
        if not wst:
            continue
        path = critical_path(wst, res.logic)
        out += [f"At {corner}, step {r.steps.index(wst)} ({wst.label}): each instance on the path, the rail "
                "it drives and its 50 % arrival after clk's 50 % rise (from each rail back to the latest "
                "high input rail of its driver):", "",
                "| instance | cell | rail | arrival (ps) | stage (ps) | stage (FO4) |", "|---|---|---|---|---|---|"]
        prev = 0.0
        for inst, net, t in path:
            out.append(f"| {inst} | {res.logic.instances[inst][0]} | {net} | {_ps(t)} | {_ps(t - prev)} | "
                       f"{_fo4(t - prev, r.fo4)} |")
            prev = t
        out.append("")
    out += ["### Random draw (a score, not a gate)", "",
            f"{V.RANDOM} vectors drawn with seed {V.SEED} (`amrail.block.adder_vectors`).", "",
            "| corner | right | worst delay (ps) | delay (FO4) | energy per add, mean (pJ): VPWR + clock |",
            "|---|---|---|---|---|"]
    for corner, r in res.random.items():
        wst = r.worst_delay()
        e = np.mean([s.energy for s in r.steps]) if r.steps else 0.0
        c = np.mean([s.clock for s in r.steps]) if r.steps else 0.0
        out.append(f"| {corner} | {sum(1 for s in r.steps if not s.findings)} of {len(r.steps)} | "
                   f"{_ps(wst.delay if wst else None)} | {_fo4(wst.delay if wst else None, r.fo4)} | "
                   f"{_pj(e)} + {_pj(c)} = {_pj(e + c)} |")
    out += ["", "### Shortest period", "",
            f"Bisection over {PERIOD_ROUNDS} rounds from {PERIOD_LO * 1e9:g} ns to the run period, on the "
            "gate's whole sequence (a period passes when every step does; clk high half the period):", ""]
    for corner, (best, tried) in res.period.items():
        out.append(f"- {corner}: {best * 1e9:.3g} ns ({1e-6 / best:.0f} MHz); tried "
                   + ", ".join(f"{p * 1e9:.4g} ns {'pass' if ok else 'fail'}" for p, ok in tried))
    out += ["", "### Beside it", ""]
    t_tt = tt.worst_delay()
    sp = res.period.get(tt.corner)
    out += [f"| adder | transistors | delay at {tt.corner} | in FO4 | clock |", "|---|---|---|---|---|",
            f"| amrail_adder8 (this run) | {res.netlist.wire.transistors} | {_ps(t_tt.delay if t_tt else None)} ps | "
            f"{_fo4(t_tt.delay if t_tt else None, tt.fo4)} | shortest period "
            f"{f'{sp[0] * 1e9:.3g} ns' if sp else '-'} |",
            f"| the paper (High Speed Adder Design: Constructing an 8bit Naffziger Adder, abstract) | "
            f"{PAPER['transistors']} | - | about {PAPER['fo4']} | {PAPER['mhz']} MHz |"]
    if res.hs is not None:
        hs = res.hs
        d = hs.sta.get(tt.corner)
        out.append(f"| sky130_fd_sc_hs `a + b + cin` (Yosys with the platform's synthesis script; OpenSTA, "
                   f"hs Liberty) | {hs.transistors} | {d.delay_ns * 1e3:.0f} ps ({d.start} -> {d.end}) | "
                   f"{_fo4(d.delay_ns * 1e-9, tt.fo4)} | static |")
        out += ["", f"The hs adder: {sum(hs.cells.values())} cells (" + ", ".join(f"{c} x{n}" for c, n in sorted(hs.cells.items()))
                + f"), {hs.area_um2:.1f} um^2 of cell area (the hs Liberty), {hs.transistors} transistors (Magic "
                f"extraction of the platform's hs GDS: the kit holds no hs CDL), load {hs.load_pf * 1e3:.2f} fF per output (four amrail inv_1 A pins, the tt Liberty), "
                f"the same wire estimate ({hs.wire_pf_per_pin * 1e3:.3f} fF per input pin, set_load on each net), "
                f"input transition {hs.input_transition_ns * 1e3:.0f} ps; OpenSTA at "
                + "; ".join(f"{c}: {s.delay_ns * 1e3:.0f} ps" for c, s in hs.sta.items())
                + f" (the platform ships no hs Liberty at ss_100C_1v60); Icarus on models written from the hs "
                f"Liberty functions: {hs.function.right if hs.function.vectors is not None else '-'} of "
                f"{hs.function.vectors} vectors right.  Run by `amrail.block.hs_adder` from this command; "
                "before layout, as the amrail figure."]
    else:
        out.append(f"| sky130_fd_sc_hs `a + b + cin` | not run: {res.hs_error} | | | |")
    out += before_after(res)
    ratio = t_tt.delay / tt.fo4 if t_tt and t_tt.delay and tt.fo4 else None
    out += ["", "### The targets", "",
            f"At most {STEP_FO4:g} FO4 at tt before layout (a benchmark, not a timed test: half of the first "
            "netlist's figure): " + (f"{ratio:.1f} FO4 measured, "
                                     f"{'met' if ratio <= STEP_FO4 else 'not met (unmet.toml)'}."
                                     if ratio else "no figure (the run did not give one)."), "",
            f"At most {TARGET_FO4:g} FO4 at tt before layout (a benchmark, not a timed test): "
            + (f"{ratio:.1f} FO4 measured, {'met' if ratio <= TARGET_FO4 else 'not met (unmet.toml)'}."
               if ratio else "no figure (the run did not give one)."),
            ""]
    return "\n".join(out) + "\n"


def loads_section(res: Results) -> list[str]:
    """The loads on every domino output and the cell the drive rule takes for each
    (``amrail.block.adder_loads``)."""
    if not res.loads:
        return ["", "### Loads and drives", "", "Not computed in this run."]
    from . import adder_loads as LD
    caps, rows, chosen, chains = res.loads
    return ["", "### Loads and drives", "",
            "The load on every domino output (`amrail.block.adder_loads`, computed by this command): the gate "
            f"capacitance of the input pins it drives (ngspice at tt: nfet {caps['n'] * 1e15:.3f} fF/um, pfet "
            f"{caps['p'] * 1e15:.3f} fF/um of W at L 0.15 um, times the widths of the devices each pin gates, "
            "of the cell the netlist uses) and the wire estimate above; h = C_load / C_inverter, the gate of "
            "the output inverter (x1 widths; with its pfet x4 for the x4 variant, x2 for s2).  The rule "
            f"(docs/domino.md, \"Sizing for the load\"): the x4 variant where h at x1 is above {LD.EFFORT:g}, "
            "applied again until no cell changes; the pass chains (the Manchester cells) take s2 whatever "
            "their load.", ""] + LD.table(rows, chosen, chains)


def before_after(res: Results) -> list[str]:
    """The first netlist's figures (``BEFORE``) beside this run's, and the cell area."""
    out = ["", "### Before and after", "",
           f"Before: {BEFORE_RUN}.  After: this run.", "",
           "| corner | before: worst delay (ps) | before (FO4) | after: worst delay (ps) | after (FO4) | "
           "after: vector (last rail) |", "|---|---|---|---|---|---|"]
    for corner, r in res.gate.items():
        b = BEFORE.get(corner)
        w = r.worst_delay()
        out.append(f"| {corner} | {_ps(b[0]) if b else '-'} | {f'{b[0] / b[1]:.1f}' if b else '-'} | "
                   f"{_ps(w.delay if w else None)} | {_fo4(w.delay if w else None, r.fo4)} | "
                   f"{(w.label + ' (' + w.last + ')') if w else '-'} |")
    for corner, b in BEFORE.items():
        out += ["", f"Before, the path at {corner} ({b[2]}, last rail {b[3]}):", "",
                "| instance | cell | stage (ps) | stage (FO4) |", "|---|---|---|---|"]
        out += [f"| {i} | {c} | {_ps(s)} | {s / b[1]:.1f} |" for i, c, s in b[4]]
    from . import adder as A_
    rows = A_.inventory()
    t = sum(r.transistors_total for r in rows)
    k = sum(r.keepers * r.count for r in rows)
    out += ["", f"Transistors: {t} after ({k} of them keepers), 1067 before (128 keepers); "
            "counted in the hand CDL of every instance's cell."]
    if res.area:
        um2, counted, total = res.area
        out.append(f"Cell area from site counts (`reports/engine.md`, sites x 0.48 um x 3.33 um): {um2:.1f} um^2 "
                   f"for the {counted} of {total} instances whose cell the engine has built; the others have no "
                   "site count yet (their cells do not route or are not built), so the adder's area is not "
                   "reported whole.")
    return out


def site_area(netlist: S.Netlist, engine_report: Path) -> tuple[float, int, int]:
    """(um^2, instances with a site count, instances): each instance's cell's sites in the engine
    report times the site (0.48 x 3.33 um)."""
    sites = {}
    if Path(engine_report).is_file():
        for m in re.finditer(r"^\| amrail__(\w+) \| \d+ \| (\d+) \|", Path(engine_report).read_text(), re.M):
            sites[m.group(1)] = int(m.group(2))
    insts = [c for c, _ in netlist.instances.values() if c != "tielo"]
    got = [sites[c] for c in insts if c in sites]
    return sum(got) * 0.48 * 3.33, len(got), len(insts)


def write_section(path: Path, section: str) -> None:
    """Put ``section`` in place of the report's own (from ``SECTION`` to the end), after the
    part the Icarus report writes."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    head = text.split(SECTION, 1)[0].rstrip("\n")
    Path(path).write_text((head + "\n\n" if head else "") + section)


def to_data(res: Results) -> dict:
    """The run's results as plain data (``--data``), for :func:`from_data`."""
    hs = None
    if res.hs is not None:
        h = res.hs
        hs = {"cells": dict(h.cells), "transistors": h.transistors, "area_um2": h.area_um2, "load_pf": h.load_pf,
              "wire_pf_per_pin": h.wire_pf_per_pin, "input_transition_ns": h.input_transition_ns,
              "sta": {c: {"delay_ns": r.delay_ns, "start": r.start, "end": r.end} for c, r in h.sta.items()},
              "function": {"right": h.function.right, "vectors": h.function.vectors}}
    return {"netlist_sha256": digest(res.netlist.path), "measured": res.measured,
            "gate": {c: asdict(r) for c, r in res.gate.items()},
            "random": {c: asdict(r) for c, r in res.random.items()},
            "period": {c: [p, [list(t) for t in tried]] for c, (p, tried) in res.period.items()},
            "choice": {"steps": [asdict(x) for x in res.choice.steps],
                       "random": [asdict(x) for x in res.choice.random],
                       "targets": [asdict(t) for t in res.choice.targets],
                       "toggle": list(res.choice.toggle)},
            "hs": hs, "hs_error": res.hs_error}


def _ns(d):
    """A nested dict as attribute access (the hs anchor's figures read back)."""
    from types import SimpleNamespace
    if isinstance(d, dict) and all(isinstance(k, str) and k.isidentifier() for k in d):
        return SimpleNamespace(**{k: _ns(v) for k, v in d.items()})
    if isinstance(d, dict):
        return {k: _ns(v) for k, v in d.items()}
    return d


def from_data(d: dict, netlist: S.Netlist, logic: V.Logic) -> Results:
    """:class:`Results` from :func:`to_data`'s data; the netlist written now must be the one
    the data was measured on (same sha256), else ``ValueError``."""
    if digest(netlist.path) != d["netlist_sha256"]:
        raise ValueError(f"the data was measured on netlist sha256 {d['netlist_sha256']}, the netlist "
                         f"written now is {digest(netlist.path)}: run the bench again")

    def run_of(x: dict) -> Run:
        steps = [StepResult(**s) for s in x.pop("steps")]
        return Run(steps=steps, **x)
    ch = d["choice"]
    choice = V.Choice([V.Step(**x) for x in ch["steps"]], [V.Step(**x) for x in ch["random"]],
                      [V.SharingTarget(**t) for t in ch["targets"]], tuple(ch["toggle"]))
    res = Results({c: run_of(dict(r)) for c, r in d["gate"].items()},
                  {c: run_of(dict(r)) for c, r in d["random"].items()},
                  {c: (p, [tuple(t) for t in tried]) for c, (p, tried) in d["period"].items()},
                  choice, netlist, logic, hs_error=d.get("hs_error", ""), measured=d["measured"])
    if d.get("hs"):
        hs = d["hs"]
        res.hs = _ns({k: v for k, v in hs.items() if k not in ("cells", "sta")})
        res.hs.cells = hs["cells"]
        res.hs.sta = {c: _ns(v) for c, v in hs["sta"].items()}
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the 8-bit adder at transistor level before layout")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--report", type=Path, required=True)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--data", type=Path, default=None, help="write the results here as JSON")
    ap.add_argument("--from-data", type=Path, default=None,
                    help="write the report from this JSON of an earlier run (same netlist) instead of running")
    a = ap.parse_args(argv)
    command = "python -m amrail.block.adder_bench " + " ".join(argv if argv is not None else sys.argv[1:])
    out = workdir(a.out)
    rev = revision(REPO, [A._relative(a.report)])
    logic = V.evaluate()
    bad = V.expected_sums(logic)
    if bad:
        print("adder_bench: the netlist's logic is not a + b + cin: " + "; ".join(bad), file=sys.stderr)
        return 1
    netlist = S.write(out / "netlist")
    from . import adder_loads as LD
    caps = LD.gate_caps(next(iter(PERIOD)), out / "caps")
    if a.from_data:
        res = from_data(json.loads(a.from_data.read_text()), netlist, logic)
    else:
        res = _run_all(out, netlist, logic, a.jobs)
        res.measured = f"Measured by `{command}` at commit {rev}"
        if a.data:
            a.data.parent.mkdir(parents=True, exist_ok=True)
            a.data.write_text(json.dumps(to_data(res), indent=1))
    res.loads = (caps, *LD.choose(caps, netlist))
    res.area = site_area(netlist, REPO / "reports" / "engine.md")
    a.report.parent.mkdir(parents=True, exist_ok=True)
    head = res.measured if not a.from_data else \
        f"{res.measured}; this section written from its data by `{command}` at commit {rev}"
    write_section(a.report, report(res, head))
    print(f"adder_bench: {a.report}")
    for c, r in res.gate.items():
        wst = r.worst_delay()
        print(f"  {c}: {'pass' if r.passed else 'FAIL'}, worst {_ps(wst.delay if wst else None)} ps, "
              f"FO4 {_ps(r.fo4)} ps, shortest period {res.period[c][0] * 1e9:.3g} ns")
    if res.hs is None:
        print(f"adder_bench: the hs anchor did not run: {res.hs_error}", file=sys.stderr)
    return 0 if all(r.passed for r in res.gate.values()) and res.hs is not None else 1


def _run_all(out: Path, netlist: S.Netlist, logic: V.Logic, jobs: int) -> Results:
    """Every run of the report, ``jobs`` at a time: the gate's sequence and the random draw at
    every corner, the shortest period at every corner, and the hs anchor."""
    from . import hs_adder as H
    choice = V.choose(logic)
    corners = list(PERIOD)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        gate = {c: ex.submit(run, choice.steps, c, out / f"gate_{c}", logic=logic) for c in corners}
        rnd = {c: ex.submit(run, choice.random, c, out / f"random_{c}", logic=logic) for c in corners}
        per = {c: ex.submit(shortest_period, choice.steps, c, out / f"period_{c}", logic=logic) for c in corners}
        lib = A.REPO / "lib" / f"amrail__{corners[0]}.lib"
        load = LOAD_INVERTERS * _inv_pin_cap(lib)
        # the platform ships hs Liberty at tt only (no ss_100C_1v60): the anchor is timed at tt
        hs = ex.submit(H.run, out / "hs", load, SLEW * 1e9, corners=(corners[0],),
                       wire_pf_per_pin=netlist.wire.c_pin * 1e12)
        res = Results({c: f.result() for c, f in gate.items()}, {c: f.result() for c, f in rnd.items()},
                      {c: f.result() for c, f in per.items()}, choice, netlist, logic)
        try:
            res.hs = hs.result()
        except Exception as e:           # reported, and the command fails
            res.hs_error = str(e).splitlines()[0]
    return res


def _inv_pin_cap(lib: Path) -> float:
    """pF: the A pin capacitance of amrail__inv_1 in a Liberty file."""
    from ..char import libparse as L
    try:
        return float(L.parse(L.cut_cell(Path(lib).read_text(), "amrail__inv_1")).one("pin", "A").attrs["capacitance"])
    except (KeyError, ValueError) as e:
        raise ToolError("liberty", f"{lib}: no capacitance of amrail__inv_1 pin A ({e})") from None


if __name__ == "__main__":
    sys.exit(main())
