"""Characterisation bench for dual-rail footed (D1) domino cells.

One ngspice deck per corner (corners run in parallel) holds two kinds of bench:

Functional / timing / energy instance (``XF``)
    Every valid dual-rail input code (each input pair one-hot) gets one clock cycle of
    ``PERIOD``: precharge (clk low, all input rails low) for the first half, evaluate
    (clk high) for the second.  The code's rails rise monotonically *with* the clock edge
    (same ``SLEW`` ramp, 0-100 %) and fall with the falling clock edge, the way a preceding
    domino stage delivers them.  The code list is followed by a repeat of the first code so
    every code's evaluate phase is followed by a precharge.  Each output carries ``LOAD``.

    * functional: 50 ps before each clk rise every output must be low (``< 0.1 VDD``);
      50 ps before each clk fall every output must match the logic model
      (:mod:`amrail.logic.functions`, with clk = 1) -- the same 0.9/0.1 VDD thresholds as
      :mod:`amrail.sim.functional`.
    * ``t_eval``: 50 % clk rise -> 50 % rise of the output that fires, worst over codes.
    * ``t_precharge``: 50 % clk fall -> 50 % fall of that output, worst over codes.
    * energy per cycle: charge from the instance's own VPWR source, integrated from one clk
      rise to the next (evaluate of code k plus the precharge that restores it) times VDD,
      averaged over the codes.  It includes the energy that charges the output loads.

Keeper / noise-margin instances (``XN<i>``), a DC sweep in the same deck
    clk is held high and a valid code applied; one rail that is *low* in that code is tied
    to the swept source ``VNOISE`` (every instance sweeps its own rail on that one source).
    ``.nodeset`` starts each instance in its held, evaluated state (outputs as the model
    says), and the DC sweep continues from the previous point, so it follows the kept
    branch until the keeper loses: the noise margin of a configuration is the noisy rail's
    voltage where any output that must stay low crosses VDD/2 (VDD when none does).  The
    rails in series with the noisy one may be on (the code's high rails), which is the
    worst case for a dual-rail stack.  The cell's noise margin is the minimum over every
    (code, low rail) pair.  Without a keeper the dynamic node is held by nothing at DC, so
    its margin is set by leakage alone.

    Gate (:func:`noise_margin_ok`): the cell's noise margin must be at least
    ``KEEPER_NM_MIN`` = 0.60 V, the threshold of the evaluate nfet (nfet_01v8, W/L
    0.64/0.15, at 100 nA x W/L with Vds = VDD: 0.598 V tt_025C_1v80, 0.581 V
    ss_100C_1v60): below its threshold an evaluate nfet only leaks, and the keeper
    exists to hold the dynamic node against that; a cell whose output flips before a
    noisy input reaches the threshold is held by nothing better than a floating node.

Netlist source: a CDL file with ``M`` cards on ``sky130_fd_pr__`` models (read with
:mod:`amrail.cdl`, ``.param`` expressions evaluated, written back as ``X`` cards with plain
um W/L), or an ngspice-ready subcircuit such as a Magic ``ext2spice`` netlist with parasitic
C, which is included as it is.  :func:`prepare` picks by content.

    python -m amrail.char.domino --report reports/domino.md [--netlist tests/cases/gpk_d1.cdl
        --top gpk_d1 --logic gpk]
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import cdl
from ..logic.functions import CELLS, BoolOps, Cell, evaluate
from ..sim import ngspice
from ..sim.functional import LOAD, SLEW, compare, level
from ..verify.tools import workdir
from .bench import _inst
from .netlists import Subckt, parse_subckt

PERIOD = 2e-9          # one precharge + evaluate cycle
DC_STEP = 5e-3         # noise sweep step (V)
SAMPLE_BEFORE = 50e-12
TMAX = 5e-12           # largest time step: t_eval and t_precharge within 0.14 % of a 2 ps run (measured)
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
ROOT = Path(__file__).resolve().parents[3]
KEEPER_NM_MIN = 0.60   # V: noise margin >= the evaluate nfet's threshold (module docstring)


# ------------------------------------------------------------------ netlist source


def _x_card(d: cdl.Device) -> str:
    extra = (f" nf={d.nf}" if d.nf != 1 else "") + (f" m={d.m}" if d.m != 1 else "")
    return f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.6g} l={d.l:.6g}{extra}"


def write_subckt(nl: cdl.Netlist, path: Path) -> Subckt:
    """``nl`` as an ngspice subcircuit (X cards, plain um W/L)."""
    lines = [f"* {nl.name} from {nl.file} (amrail.char.domino)",
             f".subckt {nl.name} " + " ".join(nl.ports)]
    lines += [_x_card(d) for d in nl.devices] + [".ends", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return parse_subckt(path)


def is_cdl(path: Path) -> bool:
    """True when the file has M cards (a hand CDL) rather than X cards (ngspice-ready)."""
    return bool(re.search(r"^\s*M\S*\s", Path(path).read_text(), re.M | re.I))


def prepare(netlist: Path | str, top: str, wd: Path | str,
            mutate: Callable[[cdl.Netlist], cdl.Netlist] | None = None, tag: str = "") -> Subckt:
    """The subcircuit ``top`` of ``netlist`` ready for ngspice.  ``mutate`` (CDL only)
    rewrites the parsed netlist first -- used by the negative controls."""
    netlist = Path(netlist)
    if is_cdl(netlist):
        nl = cdl.read(netlist, top)
        if mutate is not None:
            nl = mutate(nl)
        return write_subckt(nl, workdir(wd) / f"{top}{tag}.spice")
    if mutate is not None:
        raise ValueError("mutations apply to CDL input only")
    sub = parse_subckt(netlist)
    if sub.name != top:
        raise ValueError(f"{netlist}: first .subckt is {sub.name}, not {top}")
    return sub


# ------------------------------------------------------------------ structure


def keepers(sub: Subckt, outputs) -> list:
    """Keeper pfets: gate on an output, one side on VPWR, the other on a net that gates
    that output's inverter (the dynamic node)."""
    out = []
    for d in sub.devices:
        if "pfet" not in d.model or d.g not in outputs:
            continue
        node = d.d if d.s == "VPWR" else d.s if d.d == "VPWR" else None
        if node and any(x.g == node and d.g in (x.d, x.s) for x in sub.devices):
            out.append(d)
    return out


def drop_keepers(outputs) -> Callable[[cdl.Netlist], cdl.Netlist]:
    """Negative control: the netlist without its keeper pfets."""
    def f(nl: cdl.Netlist) -> cdl.Netlist:
        ks = {d.name for d in keepers(nl, outputs)}
        if not ks:
            raise ValueError(f"{nl.name}: no keeper found")
        return dataclasses.replace(nl, devices=tuple(d for d in nl.devices if d.name not in ks))
    return f


def swap_gate(device: str, new_gate: str) -> Callable[[cdl.Netlist], cdl.Netlist]:
    """Negative control: ``device``'s gate moved to ``new_gate``."""
    def f(nl: cdl.Netlist) -> cdl.Netlist:
        names = [d.name for d in nl.devices]
        if device not in names:
            raise ValueError(f"{nl.name}: no device {device}")
        return dataclasses.replace(nl, devices=tuple(
            dataclasses.replace(d, g=new_gate) if d.name == device else d for d in nl.devices))
    return f


# ------------------------------------------------------------------ stimulus


def codes(cell: Cell) -> list[dict[str, int]]:
    """Every valid code of the inputs ``cell`` takes: each dual-rail pair one-hot (h first),
    each 1-of-3-hot triple with exactly one rail high (in the triple's order), each
    single-rail input (the input gate's ``x``) high, then low.  A pair or
    triple none of whose rails is an input of ``cell`` (a stage that does not depend on it,
    :func:`amrail.logic.functions.stage`) is left out; a pair one rail of which is an input
    keeps both rails in the code."""
    pairs = [x for x in cell.in_pairs if {f"{x}_h", f"{x}_l"} & set(cell.inputs)]
    tris = [t for t in cell.in_onehot if set(t) & set(cell.inputs)]
    singles = [x for x in cell.in_single if x in cell.inputs]
    out = []
    for bits in itertools.product((1, 0), repeat=len(pairs) + len(singles)):
        for hot in itertools.product(range(3), repeat=len(tris)):
            r = dict(zip(singles, bits[len(pairs):]))
            for x, b in zip(pairs, bits):
                r[f"{x}_h"], r[f"{x}_l"] = b, 1 - b
            for tri, h in zip(tris, hot):
                r.update({rail: int(i == h) for i, rail in enumerate(tri)})
            out.append(r)
    return out


def model(cell: Cell, code: dict[str, int], clk: int) -> dict[str, int]:
    return {o: int(v) for o, v in evaluate(cell, BoolOps, {"clk": clk, **code}).items()}


def _pwl(edges: list[tuple[float, int]], v: float, init: int = 0) -> str:
    """Piecewise-linear source from (time, new level) steps with a ``SLEW`` ramp."""
    pts, cur = [(0.0, init * v)], init
    for t, lv in edges:
        if lv == cur:
            continue
        pts += [(t, cur * v), (t + SLEW, lv * v)]
        cur = lv
    return "PWL(" + " ".join(f"{t:.5e} {x:g}" for t, x in pts) + ")"


def rail_edges(cell: Cell, rail: str, cycles) -> list[tuple[float, int]]:
    """The (time, level) steps of input ``rail`` over ``cycles``, each (clk rise, clk fall or
    None, code).  A domino rail high in a code rises with the clock edge and falls with the
    next falling edge, the way a preceding domino stage delivers it.  A single-rail input
    (the input gate's static ``x``) takes its code's value a quarter period before the
    clock rises, in the precharge, and holds it through the evaluate (the protocol: inputs
    change while clk is low)."""
    if rail in cell.in_single:
        return [(t_rise - PERIOD / 4, c[rail]) for t_rise, _, c in cycles]
    return [e for t_rise, t_fall, c in cycles if c[rail]
            for e in ((t_rise, 1),) + (((t_fall, 0),) if t_fall is not None else ())]


def _fmt_code(code: dict[str, int]) -> str:
    return " ".join(k for k, v in code.items() if v)


@dataclass
class NoiseConfig:
    code: dict[str, int]
    rail: str                  # the low rail that is swept
    victims: tuple[str, ...]   # outputs that must stay low


def noise_configs(cell: Cell) -> list[NoiseConfig]:
    out = []
    for code in codes(cell):
        exp = model(cell, code, 1)
        low = tuple(o for o in cell.outputs if not exp[o])
        # a single-rail input is a static signal with a full logic swing, not a domino rail
        out += [NoiseConfig(code, r, low) for r in cell.inputs
                if r != "clk" and r not in cell.in_single and not code.get(r, 1)]
    return out


# ------------------------------------------------------------------ results


@dataclass
class CycleCheck:
    code: dict[str, int]
    phase: str                 # 'precharge' | 'evaluate'
    expected: dict[str, int]
    measured: dict[str, float]
    verdict: dict[str, str]

    @property
    def ok(self) -> bool:
        return all(v == "ok" for v in self.verdict.values())


@dataclass
class DominoResult:
    cell: str
    corner: str
    vdd: float
    checks: list[CycleCheck] = field(default_factory=list)
    t_eval: dict[str, float] = field(default_factory=dict)        # code -> s
    t_precharge: dict[str, float] = field(default_factory=dict)   # code -> s
    energy: dict[str, float] = field(default_factory=dict)        # code -> J per cycle
    noise: list[tuple[NoiseConfig, float, bool]] = field(default_factory=list)  # (cfg, V, flipped)
    keeper: list[tuple[float, float]] = field(default_factory=list)             # (W, L) um
    missing: list[str] = field(default_factory=list)              # measures that failed
    seconds: float = 0.0
    log: Path | None = None

    @property
    def functional(self) -> bool:
        return bool(self.checks) and all(c.ok for c in self.checks) and not self.missing_timing

    @property
    def missing_timing(self) -> list[str]:
        return [m for m in self.missing if m.startswith(("te", "tp"))]

    @property
    def worst_eval(self) -> float:
        return max(self.t_eval.values()) if self.t_eval else float("nan")

    @property
    def worst_precharge(self) -> float:
        return max(self.t_precharge.values()) if self.t_precharge else float("nan")

    @property
    def mean_energy(self) -> float:
        return sum(self.energy.values()) / len(self.energy) if self.energy else float("nan")

    @property
    def noise_margin(self) -> float:
        return min(v for _, v, _ in self.noise) if self.noise else float("nan")

    @property
    def worst_noise(self) -> NoiseConfig | None:
        return min(self.noise, key=lambda x: x[1])[0] if self.noise else None

    def failures(self) -> list[str]:
        out = [f"{c.phase} {_fmt_code(c.code)}: {o} expected {c.expected[o]} measured "
               f"{c.measured.get(o, float('nan')):.3f} V ({c.verdict[o]})"
               for c in self.checks for o in c.verdict if c.verdict[o] != "ok"]
        return out + [f"measure failed: {m}" for m in self.missing_timing]

    def summary(self) -> str:
        s = (f"{self.cell} @ {self.corner}: functional {'PASS' if self.functional else 'FAIL'}, "
             f"t_eval {self.worst_eval * 1e12:.1f} ps, t_precharge {self.worst_precharge * 1e12:.1f} ps, "
             f"E/cycle {self.mean_energy * 1e15:.2f} fJ, noise margin {self.noise_margin:.3f} V, "
             f"keeper {self.keeper}, {self.seconds:.1f} s")
        return "\n  ".join([s] + self.failures())


def noise_margin_ok(nm: float) -> bool:
    """The keeper gate: a noise margin (V) of at least KEEPER_NM_MIN (NaN fails)."""
    return nm >= KEEPER_NM_MIN


# ------------------------------------------------------------------ deck


def deck(sub: Subckt, cell: Cell, corner: str, noise: bool = True) -> tuple[str, dict]:
    """The bench's deck and its plan; without ``noise`` the deck holds the functional / timing /
    energy instance alone (no DC noise search: the result has no noise margin)."""
    v = ngspice.vdd(corner)
    for p in (*cell.inputs, *cell.outputs):
        if p not in sub.ports:
            raise ValueError(f"{sub.name}: {p} is not a port ({' '.join(sub.ports)})")
    seq = codes(cell)
    cyc = seq + [seq[0]]
    half = PERIOD / 2
    body = [f".include {sub.path}", f"VPWR vpwr 0 {v:g}", f"VPWRF vpwrf 0 {v:g}"]
    # --- functional / timing / energy instance
    conn = {"VPWR": "vpwrf", "VPB": "vpwrf", "VGND": "0", "VNB": "0", "clk": "f_clk"}
    conn |= {r: f"f_{r}" for r in cell.inputs if r != "clk"} | {o: f"f_{o}" for o in cell.outputs}
    body.append(_inst(sub, conn, "F").rstrip())
    clk_edges = [e for k in range(len(cyc)) for e in ((k * PERIOD + half, 1), ((k + 1) * PERIOD, 0))]
    body.append(f"VCLKF f_clk 0 {_pwl(clk_edges, v)}")
    for r in cell.inputs:
        if r == "clk":
            continue
        edges = rail_edges(cell, r, [(k * PERIOD + half, (k + 1) * PERIOD, c) for k, c in enumerate(cyc)])
        body.append(f"VF_{r} f_{r} 0 {_pwl(edges, v)}")
    body += [f"CF_{o} f_{o} 0 {LOAD:g}" for o in cell.outputs]
    meas = []
    plan = {"cycles": cyc, "noise": []}
    for k, c in enumerate(cyc):
        t_rise, t_fall = k * PERIOD + half, (k + 1) * PERIOD
        for o in cell.outputs:
            meas.append(f"meas tran sp{k}_{o} FIND v(f_{o}) AT={t_rise - SAMPLE_BEFORE:.5e}")
            meas.append(f"meas tran se{k}_{o} FIND v(f_{o}) AT={t_fall - SAMPLE_BEFORE:.5e}")
        if k == len(seq):
            continue
        fire = [o for o, x in model(cell, c, 1).items() if x]
        for o in fire:
            meas.append(f"meas tran te{k}_{o} TRIG v(f_clk) VAL={v / 2:g} TD={t_rise - 1e-12:.5e} RISE=1"
                        f" TARG v(f_{o}) VAL={v / 2:g} TD={t_rise - 1e-12:.5e} RISE=1")
            meas.append(f"meas tran tp{k}_{o} TRIG v(f_clk) VAL={v / 2:g} TD={t_fall - 1e-12:.5e} FALL=1"
                        f" TARG v(f_{o}) VAL={v / 2:g} TD={t_fall - 1e-12:.5e} FALL=1")
        meas.append(f"meas tran q{k} INTEG i(VPWRF) FROM={t_rise:.5e} TO={t_rise + PERIOD:.5e}")
    # --- noise-margin instances: DC, clk high, code applied, every noisy rail on one swept source
    cfgs = noise_configs(cell) if noise else []
    if cfgs:
        body += [f"VCLKN n_clk 0 {v:g}", f"VHI n_hi 0 {v:g}", "VNOISE n_noise 0 0"]
    nodeset = []
    for i, cfg in enumerate(cfgs):
        conn = dict(SUPPLY) | {"clk": "n_clk"} | {o: f"n{i}_{o}" for o in cell.outputs}
        conn |= {r: ("n_noise" if r == cfg.rail else "n_hi" if cfg.code[r] else "0")
                 for r in cell.inputs if r != "clk"}
        body.append(_inst(sub, conn, f"N{i}").rstrip())
        body += [f"CN{i}_{o} n{i}_{o} 0 {LOAD:g}" for o in cell.outputs]
        # start every instance from its held (evaluated) state: outputs as the model says
        nodeset += [f"v(n{i}_{o})={model(cell, cfg.code, 1)[o] * v:g}" for o in cell.outputs]
        for o in cfg.victims:
            meas.append(f"meas dc z{i}_{o} FIND v(n{i}_{o}) AT=0")
            meas.append(f"meas dc nm{i}_{o} FIND v(n_noise) WHEN v(n{i}_{o})={v / 2:g} RISE=1")
        plan["noise"].append(cfg)
    tstop = len(cyc) * PERIOD + 0.1e-9
    # .measure cards only see the last analysis: run both from a control block
    ctl = [".control"]
    if cfgs:
        body.append(".nodeset " + " ".join(nodeset))
        ctl += [f"dc VNOISE 0 {v:g} {DC_STEP:g}"] + [m for m in meas if m.startswith("meas dc")]
    ctl += [f"tran 1p {tstop:.5e} 0 {TMAX:.3e}"] + [m for m in meas if m.startswith("meas tran")]
    return "\n".join(body + ctl + [".endc"]) + "\n", plan


def run(sub: Subckt, cell: Cell, corner: str, wd: Path | str, name: str = "",
        noise: bool = True) -> DominoResult:
    """The bench on ``sub`` at ``corner``; ``noise=False`` leaves the DC noise search out (for
    a fault that only function has to catch)."""
    text, plan = deck(sub, cell, corner, noise)
    sim = ngspice.simulate(text, corner, wd, name or f"{sub.name}_{corner}")
    res = result(sim.values, plan, sub, cell, corner)
    res.seconds, res.log = sim.seconds, sim.log
    return res


def result(val: dict[str, float], plan: dict, sub: Subckt, cell: Cell, corner: str) -> DominoResult:
    """The bench's verdicts and figures from the measures ``val`` of a deck made by :func:`deck`
    (``plan`` its plan)."""
    v = ngspice.vdd(corner)
    res = DominoResult(sub.name, corner, v, keeper=sorted({(d.w, d.l) for d in keepers(sub, cell.outputs)}))
    seq = plan["cycles"]
    for k, c in enumerate(seq):
        for phase, key, clk in (("precharge", "sp", 0), ("evaluate", "se", 1)):
            exp = model(cell, c, clk)
            got = {o: val[f"{key}{k}_{o}"] for o in cell.outputs if f"{key}{k}_{o}" in val}
            res.checks.append(CycleCheck(c, phase, exp, got, compare(exp, got, v)))
        if k == len(seq) - 1:
            continue
        label = _fmt_code(c)
        for o, x in model(cell, c, 1).items():
            if not x:
                continue
            for key, store in (("te", res.t_eval), ("tp", res.t_precharge)):
                m = f"{key}{k}_{o}"
                if m in val and 0 < val[m] < PERIOD / 2:
                    store[f"{label}->{o}"] = val[m]
                else:
                    res.missing.append(m)
        if f"q{k}" in val:
            res.energy[label] = -val[f"q{k}"] * v
    for i, cfg in enumerate(plan["noise"]):
        start = [val.get(f"z{i}_{o}") for o in cfg.victims]
        if any(z is None or level(z, v) != 0 for z in start):
            # not held low even without noise: no margin (and never a false VDD)
            res.noise.append((cfg, 0.0, True))
            continue
        hits = [val[f"nm{i}_{o}"] for o in cfg.victims if f"nm{i}_{o}" in val]
        res.noise.append(config_noise(cfg, hits, v))
    return res


def config_noise(cfg: NoiseConfig, hits: list[float], v: float) -> tuple[NoiseConfig, float, bool]:
    """(configuration, margin V, flipped) of one noise configuration from the noise levels
    at which its victims crossed VDD/2: the lowest of them; none crossed: VDD, not flipped."""
    return (cfg, min(hits), True) if hits else (cfg, v, False)


def characterise(netlist: Path | str, top: str, cell: Cell, wd: Path | str,
                 corners=tuple(ngspice.CORNERS), mutate=None, tag: str = "",
                 noise: bool = True) -> dict[str, DominoResult]:
    """Run the bench on ``netlist`` at every corner (in parallel); ``noise`` as :func:`run`."""
    wd = workdir(wd)
    sub = prepare(netlist, top, wd, mutate, tag)
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        futs = {c: ex.submit(run, sub, cell, c, wd, f"{top}{tag}_{c}", noise) for c in corners}
        return {c: f.result() for c, f in futs.items()}


# ------------------------------------------------------------------ report


def _row(label: str, r: DominoResult) -> str:
    kp = ", ".join(f"{w:g}/{l:g}" for w, l in r.keeper) or "none"
    nm = f"{r.noise_margin:.3f}" + ("" if any(f for _, _, f in r.noise) else " (no flip up to VDD)")
    return (f"| {label} | {'PASS' if r.functional else 'FAIL'} | {r.worst_eval * 1e12:.1f} | "
            f"{r.worst_precharge * 1e12:.1f} | {r.mean_energy * 1e15:.2f} | {nm} | {kp} |")


def report(runs: dict[str, dict[str, DominoResult]], netlist: str, seconds: float) -> str:
    corners = list(next(iter(runs.values())))
    lines = ["# Domino characterisation bench", "",
             f"Written by `python -m amrail.char.domino --report ...` from `{netlist}` "
             f"(wall {seconds:.1f} s; one ngspice deck per corner and netlist, corners in parallel).", "",
             f"Bench (`src/amrail/char/domino.py`): every valid dual-rail code, one {PERIOD * 1e9:g} ns "
             f"precharge+evaluate cycle each, inputs rising with the clk edge ({SLEW * 1e12:g} ps ramp), "
             f"{LOAD * 1e15:g} fF per output. t_eval = 50 % clk rise -> 50 % output rise, t_precharge = "
             "50 % clk fall -> 50 % output fall, both worst over codes. Energy = VPWR charge x VDD from "
             "one clk rise to the next (evaluate + restoring precharge, output loads included), mean "
             "over codes. Noise margin = DC: clk high, a valid code applied, one low input rail swept "
             f"0 -> VDD ({DC_STEP * 1e3:g} mV steps, continuing from the held state); the lowest rail "
             "voltage at which an output that must stay low crosses VDD/2, minimum over (code, rail). "
             "Keeper W/L in um.", ""]
    if "no keeper" in " ".join(runs) or "damaged" in " ".join(runs):
        lines += ["Rows other than the first are negative controls built from the same netlist "
                  "(keeper pfets removed; one evaluate nfet's gate moved to the other rail). Without a keeper "
                  "the DC margin is set by leakage alone; the damaged row's other numbers are those of a "
                  "broken cell, listed only to show the functional check catches it.", ""]
    for c in corners:
        lines += [f"## {c}", "", "| cell | functional | t_eval (ps) | t_precharge (ps) | "
                  "energy/cycle (fJ) | noise margin (V) | keeper W/L |", "|---|---|---|---|---|---|---|"]
        for label, rs in runs.items():
            lines.append(_row(label, rs[c]))
        first = next(iter(runs.values()))[c]
        wc = first.worst_noise
        if wc is not None:
            lines += ["", f"Worst noise case: code `{_fmt_code(wc.code)}`, noise on `{wc.rail}`."]
        for label, rs in runs.items():
            if rs[c].failures():
                lines.append(f"\n{label} failures: " + "; ".join(rs[c].failures()[:4]))
        lines.append("")
    lines += ["Input is the hand CDL converted to X cards (no diffusion or wiring parasitics); the "
              "same bench takes a Magic-extracted netlist via `--netlist`.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amrail.char.domino", description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", default=str(ROOT / "tests" / "cases" / "gpk_d1.cdl"))
    ap.add_argument("--top", default="gpk_d1")
    ap.add_argument("--logic", default="gpk", choices=sorted(CELLS))
    ap.add_argument("--out", default=str(ROOT / "build" / "domino"))
    ap.add_argument("--report")
    ap.add_argument("--no-controls", action="store_true", help="skip the negative-control netlists")
    a = ap.parse_args(argv)
    cell = CELLS[a.logic]
    t0 = time.perf_counter()
    jobs = [(a.top, None, "")]
    if not a.no_controls and is_cdl(Path(a.netlist)):
        ev = next(d for d in cdl.read(a.netlist, a.top).devices
                  if d.kind == "n" and d.g in cell.inputs and d.g != "clk")
        other = ev.g[:-1] + ("l" if ev.g.endswith("h") else "h")
        jobs += [(f"{a.top} (no keeper)", drop_keepers(cell.outputs), "_nokeeper"),
                 (f"{a.top} (damaged: {ev.name} gate {ev.g}->{other})", swap_gate(ev.name, other), "_damaged")]
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as ex:
        futs = {lab: ex.submit(characterise, a.netlist, a.top, cell, a.out, mutate=m, tag=t)
                for lab, m, t in jobs}
        runs = {lab: f.result() for lab, f in futs.items()}
    dt = time.perf_counter() - t0
    for lab, rs in runs.items():
        for r in rs.values():
            print(f"[{lab}] {r.summary()}")
    if a.report:
        Path(a.report).write_text(report(runs, a.netlist if not Path(a.netlist).is_absolute()
                                         else str(Path(a.netlist).relative_to(ROOT))
                                         if Path(a.netlist).is_relative_to(ROOT) else a.netlist, dt))
        print(f"wrote {a.report}")
    base = runs[jobs[0][0]]
    return 0 if all(r.functional for r in base.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
