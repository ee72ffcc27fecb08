"""Keeper tests for dual-rail domino cells, on any ngspice-ready subcircuit of a cell (the hand
CDL through :func:`amrail.char.domino.prepare`, or a Magic-extracted netlist with parasitic C)
at a given corner.

Probing
    :func:`dynamic_nodes` finds each output's dynamic node by structure (the net that gates
    the output inverter; with a keeper, the keeper pfet's non-VPWR side), whatever the
    extraction named it.  :func:`expose` writes a copy of the subcircuit with those nets
    added as ports, so a bench can drive or watch them.

The tests (each returns one result dataclass per subcircuit, with its figures and
``failures()``, empty = pass)

1. Switching threshold (:func:`switching_threshold`, :class:`Threshold`): V_M of every output
   inverter at the corner, measured on the cell itself.  DC, clk high (precharge pfets off),
   every input rail low (no evaluate path), every dynamic node tied to one source swept
   0 -> VDD in ``DC_STEP`` steps (it overpowers the keeper); V_M = the node voltage where
   the output falls through VDD/2.  Sanity gate :func:`threshold_ok`.
2. Charge sharing (:func:`charge_sharing`, :class:`Sharing`): one transient walks a sequence
   of valid dual-rail codes holding every ordered pair (previous code, code) once
   (:func:`pair_sequence`, an Eulerian circuit of the complete digraph with loops on the
   codes), so every internal-node state a previous evaluate can leave is followed by every
   code; precharge between codes, the code's rails rising with the clock edge (``PERIOD``,
   ``SLEW``, ``LOAD`` of the domino bench).  For each output that must stay low in an
   evaluate: the lowest voltage of its dynamic node and the highest of the output during
   that evaluate (clk rise to clk fall).  Figures: droop = VDD - lowest node voltage,
   margin = lowest node voltage - V_M of that output's inverter, worst over codes, with
   the (previous, code) pair that gives them.  Gates :func:`sharing_margin_ok` and
   :func:`output_low_ok`; sanity: every output that must fire is above 0.9 VDD 50 ps
   before the clock falls.
3. Stopped clock (:func:`stopped_clock`, :class:`Hold`): each output's worst charge-sharing
   pair (:func:`worst_pairs`; for a damaged copy of a cell, also the good cell's, see
   :func:`run`) is replayed (precharge, previous code, precharge, code; internal nodes the
   previous code does not reach start from the DC operating point) and the clock then stays
   high for ``HOLD``.  For each output that must stay low: its dynamic node at the end of the
   hold, the lowest node voltage during the hold and the highest output voltage.  Gates
   :func:`hold_ok` and :func:`output_low_ok`.
4. Input noise pulse (:func:`noise_pulse`, :class:`Pulse`): for the worst (code, low rail)
   of a DC noise search (:func:`noise_search`, the search of :mod:`amrail.char.domino`:
   clk high, the code applied, the low rail swept 0 -> VDD from the held state; the margin
   is that rail's voltage where an output that must stay low crosses VDD/2), a pulse with
   ``SLEW`` edges (:class:`PulseGrid`) on that rail while clk is high, ``PULSE_DELAY`` after
   the clock edge.  Width = full width at half height.  One instance per (width, height):
   the largest grid height below the lowest height that flips an output that must stay low
   (flip: above VDD/2 at any time in the evaluate, which lasts until ``PULSE_SETTLE`` after
   the last pulse edge), at each width of the grid, and the largest grid width of a
   full-VDD pulse below the narrowest that flips.
   No gate beyond sanity (:meth:`Pulse.failures`): the zero-height pulse and the lowest
   non-zero grid height do not flip, the widest full-VDD pulse flips when the DC search
   flipped, every instance measured.  The DC margin is gated in the domino bench.

Decks.  ngspice expands every sky130 device into the kit's subcircuit with its bins, and
that cost grows faster than the device count (measured: 10 instances of a 13-device cell
0.5 s, 40 instances 2.9 s, 160 instances 39 s, on top of ~3.3 s of model loading), so the
instances of a test are split into decks of at most ``DECK_DEVICES`` devices, instances of
one transient length together.  :func:`run` measures everything for several subcircuits at
one corner: DC decks (V_M and the noise search; one instance per code, its low rails swept
in turn, one source per slot) and charge-sharing decks, then stopped-clock decks and
noise-pulse decks.  The stopped-clock decks run ``HOLD`` with a coarse largest step
(``HOLD_TMAX``); a silent PWL source with a breakpoint every ``TICK`` keeps the step fine
through the clock edge and the charge sharing that follows it.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..logic.functions import Cell
from ..sim import ngspice
from ..sim.functional import HIGH, LOAD, LOW, SLEW
from ..verify.tools import workdir
from .bench import _inst
from .domino import (DC_STEP, PERIOD, SAMPLE_BEFORE, SUPPLY, NoiseConfig, _fmt_code, _pwl,
                     codes, keepers, model, noise_configs, rail_edges)
from .netlists import Subckt, parse_subckt

# ------------------------------------------------------------------ limits

# An output that must stay low stays below 0.1 VDD: the logic-0 level of every functional
# check (amrail.sim.functional.LOW); the next stage's evaluate nfet then sees at most 0.18 V
# (tt), under a third of its 0.6 V threshold.
OUT_LOW = LOW
# Charge sharing: the lowest dynamic-node voltage stays at least 10 % VDD above the output
# inverter's V_M (0.18 V at tt, 0.16 V at ss).  The inverter's output reaches the 0.1 VDD
# logic-0 level with its input 3.3-4.1 % VDD above V_M (measured, DC, on the D1 and D2
# inverters at tt and ss); the rest, ~6 % VDD (0.1 V), is room for what this bench does not
# model -- supply bounce, coupling from neighbouring wires, input noise -- on top of the
# charge the node lends to the stack.
SHARING_MARGIN = 0.10
# Stopped clock: after HOLD with the clock high the node is back within 10 mV of VDD.  With
# the output low the keeper pfet is on and clamps the node to VDD against the off stack's
# leakage and the charge lent to the stack: every kept node of the hand CDL, and of two
# Magic-extracted layouts with parasitic C, ends within 0.1 mV of VDD at tt and ss.  A node
# 10 mV off is not being held.  Without a keeper nothing clamps it (hand CDL, 1 us): D1 nodes
# end 0.14-0.5 V low; D2 nodes, lifted above VDD by the clock edge before the stack takes
# its charge, end 26-45 mV low (ao21_d2 0.23-0.27 V), or up to 0.11 V above VDD (tt).  At
# ss_100C the off precharge pfet's leakage pulls a floating node back up (within 4 mV of VDD
# after 10 us), so a longer hold would hide the missing keeper, and so would a 50 mV limit.
HOLD = 1e-6
HOLD_DROP = 0.01
# Sanity window of V_M as a fraction of VDD: a V_M near a rail means the probe is not on the
# inverter's input or the inverter lacks a device (these inverters sit near VDD/2).
VM_LO, VM_HI = 0.3, 0.7
# Flip: an output above VDD/2, where the next stage's inverter or evaluate nfet decides.
FLIP = 0.5

# ------------------------------------------------------------------ bench settings

# Largest step of the stopped clock once its fine window is over: the hold is leakage-slow
# (measured: end and lowest node voltages within 0.1 mV of a run with 2 ns steps).
HOLD_TMAX = 10e-9
# Breakpoints of the fine window: after each one ngspice cuts its step to a tenth of the
# distance to the next and lets it grow from there, so a breakpoint every 20 ps gives about
# four steps between two, none above 20 ps.  Measured (and2_d1, tt): every pulse flip the
# same as with 10 ps steps throughout, output peaks within 10 mV, at 3/4 of the time.
PULSE_TMAX = 10e-12     # largest step of the noise-pulse evaluates
TICK = 2 * PULSE_TMAX
TAIL = 0.1e-9           # the transients run this long past their last window
# Largest step of the charge-sharing walk: measured at ss,
# every lowest node voltage within 1.5 mV of a 10 ps run, at 2/3 of its time.
SHARE_TMAX = 2 * PULSE_TMAX
PULSE_DELAY = 0.3e-9    # clk rise -> start of the pulse: the code's output has fired by then
# The pulse's evaluate lasts this long after the last pulse edge: a node left near V_M has
# fallen or been restored by then (measured on and2_d1 at tt: every pulse's output peak the
# same as with the clock held high for 1 us).
PULSE_SETTLE = 4e-9
HOLD_FINE = 1e-9        # the stopped clock's fine window: its clock edge and charge sharing
# Devices per deck: model loading ~3.3 s a deck, expansion ~3 ms a device plus a term growing
# with the deck's size (above); 600 devices is near the least time per device.  A DC sweep's
# iterations also cost more per device in a larger deck (measured: 55 instances 16.5 s, the
# same split in two decks 4.0 + 3.1 s), so DC decks take half as many.
DECK_DEVICES = 600
DC_DECK_DEVICES = 300


@dataclass(frozen=True)
class PulseGrid:
    """Pulse heights and widths.  Heights: 0 (a control), then every ``step`` from one step
    below the DC noise margin of the configuration up to VDD, and VDD; at each of ``widths``.
    Full-VDD pulses at every ``full_widths`` width.  Widths are full widths at half height
    (s), at least ``edge``, the 0-100 % time of each pulse edge."""
    step: float
    widths: tuple[float, ...]
    full_widths: tuple[float, ...]
    edge: float = SLEW

    def heights(self, vdd: float, dc_margin: float) -> list[float]:
        k0 = max(1, int((dc_margin - self.step) / self.step + 1e-9))
        hs = [round(k * self.step, 6) for k in range(k0, int(vdd / self.step + 1e-9) + 1)]
        return [0.0] + [h for h in hs if h < vdd - 1e-9] + [vdd]

    def points(self, vdd: float, dc_margin: float) -> list[tuple[float, float]]:
        """(width, height) of every instance."""
        pts = [(w, h) for w in self.widths for h in self.heights(vdd, dc_margin)]
        return pts + [(w, vdd) for w in self.full_widths if (w, vdd) not in pts]


# The grid of the figures: 50 mV steps, three widths, full-VDD widths from a triangle
# (width = SLEW) up in 20 ps steps.
PULSES = PulseGrid(0.05, (100e-12, 300e-12, 1e-9), tuple(round(SLEW + k * 20e-12, 15) for k in range(12)))


# ------------------------------------------------------------------ structure


def _inverter_inputs(sub: Subckt, out: str) -> set[str]:
    """Nets that gate both a pfet between VPWR and ``out`` and an nfet between VGND and ``out``."""
    def gates(kind: str, rail: str) -> set[str]:
        return {d.g for d in sub.devices if kind in d.model and {d.d, d.s} == {out, rail}}
    return gates("pfet", "VPWR") & gates("nfet", "VGND")


def dynamic_nodes(sub: Subckt, outputs: Sequence[str]) -> dict[str, str]:
    """``{output: dynamic node}``: the net that gates the output's inverter.  Where the output
    has a keeper (:func:`amrail.char.domino.keepers`) it is the keeper's non-VPWR side, and
    it must gate that inverter; a subcircuit without keepers is probed through the inverter
    alone.  Raises ``ValueError`` when an output has no such net or more than one."""
    kept: dict[str, set[str]] = {}
    for k in keepers(sub, outputs):
        kept.setdefault(k.g, set()).add(k.s if k.d == "VPWR" else k.d)
    out = {}
    for o in outputs:
        inv = _inverter_inputs(sub, o)
        cand = kept[o] & inv if o in kept else inv
        if len(cand) != 1:
            raise ValueError(f"{sub.name}: output {o}: no single dynamic node (inverter inputs "
                             f"{sorted(inv)}, keeper nodes {sorted(kept.get(o, ()))})")
        out[o] = cand.pop()
    return out


def expose(sub: Subckt, nets: Sequence[str], path: Path | str, name: str | None = None) -> Subckt:
    """A copy of ``sub``'s file with ``nets`` appended to its ``.subckt`` line as ports (nets
    already ports are left as they are), written to ``path``.  ``name`` renames the copy, so
    one deck can hold two variants of a cell."""
    text = sub.path.read_text()
    head = re.compile(rf"^\.subckt\s+{re.escape(sub.name)}(?=\s)[^\n]*(?:\n\+[^\n]*)*", re.M | re.I)
    m = head.search(text)
    if not m:
        raise ValueError(f"{sub.path}: no .subckt {sub.name}")
    ports = " ".join(line.lstrip("+") for line in m.group(0).split("\n")).split()[2:]
    if tuple(ports) != sub.ports or any("=" in p for p in ports):
        raise ValueError(f"{sub.path}: .subckt line {ports} is not the ports {list(sub.ports)} "
                         "alone")
    new = ports + [n for n in dict.fromkeys(nets) if n not in ports]
    name = name or sub.name
    text = text[:m.start()] + f".subckt {name} " + " ".join(new) + text[m.end():]
    if name != sub.name:
        text = re.sub(rf"^(\.ends)\s+{re.escape(sub.name)}(?=\s|$)", rf"\1 {name}", text, flags=re.M | re.I)
    path = Path(path)
    path.write_text(text)
    got = parse_subckt(path)
    if got.name != name or got.ports != tuple(new):
        raise ValueError(f"{path}: first .subckt is {got.name} {got.ports}, not {name} {new}")
    return got


# ------------------------------------------------------------------ stimulus


def pair_sequence(cell: Cell) -> list[dict[str, int]]:
    """The valid codes of ``cell`` in the order of :func:`every_pair`."""
    return every_pair(codes(cell))


def every_pair(cs: Sequence) -> list:
    """``cs`` in an order where every ordered pair (previous, next), an item followed by itself
    included, appears exactly once: an Eulerian circuit of the complete digraph with loops
    on the items (Hierholzer's walk), n^2 + 1 items for n, first = last."""
    cs = list(cs)
    if not cs:
        return []
    todo = {u: list(range(len(cs) - 1, -1, -1)) for u in range(len(cs))}
    stack, walk = [0], []
    while stack:
        u = stack[-1]
        if todo[u]:
            stack.append(todo[u].pop())
        else:
            walk.append(stack.pop())
    return [cs[i] for i in reversed(walk)]


def low_outputs(cell: Cell, code: dict[str, int]) -> tuple[str, ...]:
    """Outputs that must stay low in the evaluate of ``code``."""
    return tuple(o for o, x in model(cell, code, 1).items() if not x)


def high_outputs(cell: Cell, code: dict[str, int]) -> tuple[str, ...]:
    return tuple(o for o, x in model(cell, code, 1).items() if x)


@dataclass(frozen=True)
class Target:
    """One subcircuit under test: ``sub`` (ngspice-ready), its logic ``cell`` (a
    :class:`~amrail.logic.functions.Cell` or a stage of one), a ``label`` for the figures."""
    sub: Subckt
    cell: Cell
    label: str = ""

    @property
    def name(self) -> str:
        return self.label or self.sub.name


# ------------------------------------------------------------------ gates


def threshold_ok(vm: float, vdd: float) -> bool:
    """V_M inside [VM_LO, VM_HI] x VDD (NaN fails)."""
    return VM_LO * vdd <= vm <= VM_HI * vdd


def sharing_margin_ok(margin: float, vdd: float) -> bool:
    """A charge-sharing margin (lowest node voltage - V_M) of at least SHARING_MARGIN x VDD."""
    return margin >= SHARING_MARGIN * vdd


def output_low_ok(v_out: float, vdd: float) -> bool:
    """An output that must stay low stayed below OUT_LOW x VDD (NaN fails)."""
    return v_out < OUT_LOW * vdd


def hold_ok(v_end: float, vdd: float) -> bool:
    """The dynamic node at the end of the hold within HOLD_DROP of VDD, either side (NaN
    fails): a kept node is clamped to VDD, one left floating sits below (charge lent to the
    stack, leakage) or above (lifted by the clock and input edges)."""
    return abs(v_end - vdd) <= HOLD_DROP


def flipped(v_out_max: float, vdd: float) -> bool:
    """The output went above FLIP x VDD (a missing value counts as a flip)."""
    return not v_out_max <= FLIP * vdd


# ------------------------------------------------------------------ results


@dataclass
class Threshold:
    """V_M (V) of each output inverter: the dynamic-node voltage where its output is VDD/2."""
    cell: str
    corner: str
    vdd: float
    outputs: tuple[str, ...]
    vm: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0

    def failures(self) -> list[str]:
        out = []
        for o in self.outputs:
            v = self.vm.get(o, float("nan"))
            if not threshold_ok(v, self.vdd):
                out.append(f"{self.cell} {self.corner} {o}: V_M {v:.3f} V outside "
                           f"[{VM_LO * self.vdd:.3f}, {VM_HI * self.vdd:.3f}] V")
        return out


@dataclass
class PairCase:
    """One evaluate of ``code`` after ``prev`` for one output that must stay low."""
    prev: dict[str, int]
    code: dict[str, int]
    output: str

    @property
    def pair(self) -> str:
        return f"({_fmt_code(self.prev)}) -> ({_fmt_code(self.code)})"


@dataclass
class ShareCase(PairCase):
    node_min: float            # lowest dynamic-node voltage during the evaluate (V)
    out_max: float             # highest output voltage during the evaluate (V)


@dataclass
class Sharing:
    """Charge sharing over every (previous, code) pair.  ``vm`` is the V_M of each output
    (from :func:`switching_threshold`); ``fired`` holds (code, output, V) for each evaluate
    where an output must fire, 50 ps before the clock falls (the sequence reaches the cell)."""
    cell: str
    corner: str
    vdd: float
    outputs: tuple[str, ...]
    vm: dict[str, float] = field(default_factory=dict)
    cases: list[ShareCase] = field(default_factory=list)
    fired: list[tuple[str, str, float]] = field(default_factory=list)
    missing: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def worst(self, output: str | None = None) -> ShareCase | None:
        """The case with the lowest node voltage (of ``output``, or of any output)."""
        cs = [c for c in self.cases if output in (None, c.output)]
        return min(cs, key=lambda c: c.node_min) if cs else None

    def margin(self, output: str) -> float:
        """``output``'s lowest node voltage over codes - its V_M (V)."""
        w = self.worst(output)
        return w.node_min - self.vm.get(output, float("nan")) if w else float("nan")

    @property
    def droop(self) -> float:
        """VDD - the lowest dynamic-node voltage of any output that must stay low (V)."""
        w = self.worst()
        return self.vdd - w.node_min if w else float("nan")

    @property
    def worst_margin(self) -> float:
        ms = [self.margin(o) for o in self.outputs]
        return min(ms, key=lambda m: (m == m, m)) if ms else float("nan")

    @property
    def out_max(self) -> float:
        return max((c.out_max for c in self.cases), default=float("nan"))

    def failures(self) -> list[str]:
        who = f"{self.cell} {self.corner}"
        out = [f"{who}: measure failed: {m}" for m in self.missing]
        for o in self.outputs:
            w = self.worst(o)
            if w is None:
                out.append(f"{who} {o}: no evaluate holds it low")
                continue
            m = self.margin(o)
            if not sharing_margin_ok(m, self.vdd):
                out.append(f"{who} {o}: charge-sharing margin {m * 1e3:.1f} mV < "
                           f"{SHARING_MARGIN * self.vdd * 1e3:.0f} mV (node {w.node_min:.4f} V, "
                           f"V_M {self.vm.get(o, float('nan')):.4f} V) at {w.pair}")
            bad = [c for c in self.cases if c.output == o and not output_low_ok(c.out_max, self.vdd)]
            if bad:
                hi = max(bad, key=lambda c: (c.out_max == c.out_max, c.out_max))
                out.append(f"{who} {o}: output {hi.out_max:.4f} V >= {OUT_LOW * self.vdd:.3f} V "
                           f"at {hi.pair} ({len(bad)} evaluates)")
        out += [f"{who} {o}: did not fire in ({c}): {v:.3f} V" for c, o, v in self.fired
                if not v > HIGH * self.vdd]
        return out


@dataclass
class HoldCase(PairCase):
    node_end: float            # dynamic node at the end of the hold (V)
    node_min: float            # lowest dynamic-node voltage during the hold (V)
    out_max: float             # highest output voltage during the hold (V)


@dataclass
class Hold:
    """Stopped clock: clk high for ``hold`` s after each output's worst charge-sharing pair;
    one case per (pair, output that must stay low in it)."""
    cell: str
    corner: str
    vdd: float
    hold: float
    outputs: tuple[str, ...]
    cases: list[HoldCase] = field(default_factory=list)
    missing: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def node_end(self) -> float:
        """The lowest end-of-hold node voltage of any watched output (V)."""
        return min((c.node_end for c in self.cases), default=float("nan"))

    @property
    def node_min(self) -> float:
        return min((c.node_min for c in self.cases), default=float("nan"))

    @property
    def out_max(self) -> float:
        return max((c.out_max for c in self.cases), default=float("nan"))

    def failures(self) -> list[str]:
        who = f"{self.cell} {self.corner}"
        out = [f"{who}: measure failed: {m}" for m in self.missing]
        watched = {c.output for c in self.cases}
        out += [f"{who} {o}: not watched in a hold" for o in self.outputs if o not in watched]
        for c in self.cases:
            if not hold_ok(c.node_end, self.vdd):
                out.append(f"{who} {c.output}: node {c.node_end:.4f} V after {self.hold * 1e6:g} us, "
                           f"more than {HOLD_DROP * 1e3:g} mV from VDD {self.vdd:g} V, after {c.pair}")
            if not output_low_ok(c.out_max, self.vdd):
                out.append(f"{who} {c.output}: output {c.out_max:.4f} V >= {OUT_LOW * self.vdd:.3f} V "
                           f"during the hold, after {c.pair}")
        return out


@dataclass
class Pulse:
    """Noise pulses on ``config.rail`` during the evaluate of ``config.code``.  ``grid`` maps
    (width s, height V) to the highest voltage of an output that must stay low."""
    cell: str
    corner: str
    vdd: float
    config: NoiseConfig
    dc_margin: float           # DC noise margin of that configuration (V)
    dc_flipped: bool           # the DC sweep flipped an output before VDD
    pulses: PulseGrid = PULSES
    grid: dict[tuple[float, float], float] = field(default_factory=dict)
    missing: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def heights(self, width: float) -> list[float]:
        return sorted(h for w, h in self.grid if w == width)

    def safe_height(self, width: float) -> float:
        """The largest grid height below the lowest one that flips (V); VDD when none flips."""
        hs = self.heights(width)
        bad = [h for h in hs if flipped(self.grid[width, h], self.vdd)]
        ok = [h for h in hs if not bad or h < min(bad)]
        return max(ok) if ok else float("nan")

    def safe_width(self) -> float:
        """The largest grid width of a full-VDD pulse below the narrowest that flips (s);
        0 when the narrowest flips."""
        ws = sorted(w for w, h in self.grid if h == self.vdd)
        bad = [w for w in ws if flipped(self.grid[w, self.vdd], self.vdd)]
        ok = [w for w in ws if not bad or w < min(bad)]
        return max(ok) if ok else 0.0

    def failures(self) -> list[str]:
        who = f"{self.cell} {self.corner}"
        out = [f"{who}: measure failed: {m}" for m in self.missing]
        for w in self.pulses.widths:
            hs = self.heights(w)
            if len(hs) < 2:
                out.append(f"{who}: no pulse grid at {w * 1e12:g} ps")
                continue
            for h in hs[:2]:
                if flipped(self.grid[w, h], self.vdd):
                    out.append(f"{who}: a {h:.3f} V pulse of {w * 1e12:g} ps on {self.config.rail} "
                               f"flips (the grid's {'control' if h == 0 else 'lowest height'})")
        wide = max(self.pulses.widths + self.pulses.full_widths)
        if self.dc_flipped and not flipped(self.grid.get((wide, self.vdd), float("nan")), self.vdd):
            out.append(f"{who}: a full-VDD pulse of {wide * 1e12:g} ps on {self.config.rail} does "
                       f"not flip although DC flips at {self.dc_margin:.3f} V")
        return out


@dataclass
class Keeper:
    """Every keeper figure of one subcircuit at one corner."""
    cell: str
    corner: str
    threshold: Threshold
    sharing: Sharing
    hold: Hold
    pulse: Pulse | None = None
    noise: list[tuple[NoiseConfig, float, bool]] = field(default_factory=list)

    def failures(self) -> list[str]:
        parts = [self.threshold, self.sharing, self.hold] + ([self.pulse] if self.pulse else [])
        return [f for p in parts for f in p.failures()]

    def summary(self) -> str:
        s, h, v = self.sharing, self.hold, self.sharing.vdd
        w = s.worst()
        line = (f"{self.cell} @ {self.corner}: V_M "
                + ", ".join(f"{o} {x:.3f}" for o, x in self.threshold.vm.items())
                + f" V; droop {s.droop * 1e3:.1f} mV, margin {s.worst_margin:.3f} V "
                f"({s.worst_margin / v * 100:.1f} % VDD)" + (f" [{w.output} {w.pair}]" if w else "")
                + f", out max {s.out_max * 1e3:.1f} mV; hold end {h.node_end:.4f} V, "
                f"min {h.node_min:.4f} V, out max {h.out_max * 1e3:.1f} mV")
        if self.pulse:
            p = self.pulse
            line += (f"; pulse on {p.config.rail} at ({_fmt_code(p.config.code)}), DC {p.dc_margin:.3f} V: "
                     + ", ".join(f"{wd * 1e12:g} ps {p.safe_height(wd):.2f} V" for wd in p.pulses.widths)
                     + f", full-VDD width {p.safe_width() * 1e12:g} ps")
        return "\n  ".join([line] + self.failures())


# ------------------------------------------------------------------ decks


@dataclass
class _Piece:
    """Part of a deck: one or more instances with their sources, the subcircuit they include,
    their measures (by analysis) and nodesets."""
    include: Path
    devices: int
    lines: list[str]
    meas: dict[str, list[str]]
    nodeset: list[str] = field(default_factory=list)
    tstop: float = 0.0         # end of the piece's transient (pieces of one deck share one)


@dataclass
class _Probe:
    """A target ready for a deck: its exposed subcircuit, its dynamic nodes and a tag."""
    target: Target
    sub: Subckt
    nodes: dict[str, str]
    tag: str

    @property
    def cell(self) -> Cell:
        return self.target.cell

    @property
    def rails(self) -> tuple[str, ...]:
        return tuple(r for r in self.cell.inputs if r != "clk")

    def piece(self, key: str, clk: str, rails: dict[str, str], node_nets: dict[str, str] | None = None
              ) -> tuple[_Piece, dict[str, str]]:
        """One instance ``X<tag><key>``: supplies, clk, input rails on the nets given, outputs
        on ``<tag><key>_<o>`` with LOAD, dynamic nodes on ``node_nets`` or ``<tag><key>_dn_<o>``.
        Returns the piece and the nets by output (``o``) and node (``dn_<o>``)."""
        pre = f"{self.tag}{key}"
        outs = {o: f"{pre}_{o}" for o in self.cell.outputs}
        dn = node_nets or {o: f"{pre}_dn_{o}" for o in self.cell.outputs}
        conn = dict(SUPPLY) | {"clk": clk} | rails | outs
        conn |= {self.nodes[o]: dn[o] for o in self.cell.outputs if self.nodes[o] not in conn}
        lines = [_inst(self.sub, conn, pre).rstrip()]
        lines += [f"C{pre}_{o} {n} 0 {LOAD:g}" for o, n in outs.items()]
        nets = outs | {f"dn_{o}": dn[o] for o in dn}
        return _Piece(self.sub.path, len(self.sub.devices), lines, {}), nets


def _probes(targets: Sequence[Target], wd: Path | str) -> list[_Probe]:
    """Exposed copies of every target's subcircuit, renamed apart (``<name>_k<j>``)."""
    out = []
    for j, t in enumerate(targets):
        for p in (*t.cell.inputs, *t.cell.outputs):
            if p not in t.sub.ports:
                raise ValueError(f"{t.sub.name}: {p} is not a port ({' '.join(t.sub.ports)})")
        nodes = dynamic_nodes(t.sub, t.cell.outputs)
        name = f"{t.sub.name}_k{j}"
        sub = expose(t.sub, list(nodes.values()), workdir(wd) / f"{name}.spice", name)
        out.append(_Probe(t, sub, nodes, f"k{j}"))
    return out


def _groups(pieces: Sequence[_Piece], limit: int) -> list[list[_Piece]]:
    """Pieces by transient length (pieces of one length together), cut into groups of at
    most ``limit`` devices (a larger piece alone)."""
    groups, n = [[]], 0
    for p in sorted(pieces, key=lambda x: x.tstop):
        if groups[-1] and (n + p.devices > limit or p.tstop != groups[-1][-1].tstop):
            groups.append([])
            n = 0
        groups[-1].append(p)
        n += p.devices
    return [g for g in groups if g]


def _simulate(pieces: Sequence[_Piece], common: list[str], analyses: list[tuple[str, str]], corner: str,
              wd: Path, name: str, jobs: int, limit: int = 0) -> tuple[dict[str, float], float, int]:
    """Run the pieces in decks of at most ``limit`` (DECK_DEVICES) devices; ``common`` lines in
    every deck, then each ``(key, command)`` analysis followed by the pieces' measures for that
    key (``{tstop}`` in a command is the group's transient end).  Returns the measured values
    of every deck, the summed ngspice seconds and the number of decks."""
    groups = _groups(pieces, limit or DECK_DEVICES)

    def one(i: int) -> tuple[dict, float]:
        g = groups[i]
        body = [f".include {p}" for p in dict.fromkeys(x.include for x in g)] + common
        body += [line for x in g for line in x.lines]
        ns = [n for x in g for n in x.nodeset]
        if ns:
            body.append(".nodeset " + " ".join(ns))
        ctl = [".control"]
        for key, cmd in analyses:
            meas = [m for x in g for m in x.meas.get(key, [])]
            if meas:
                ctl += [cmd.format(tstop=f"{g[0].tstop:.5e}")] + meas
        r = ngspice.simulate("\n".join(body + ctl + [".endc"]) + "\n", corner, wd, f"{name}_{i}")
        return r.values, r.seconds

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(one, range(len(groups))))
    values = {k: v for r, _ in res for k, v in r.items()}
    return values, sum(s for _, s in res), len(groups)


# --- DC: V_M and the noise search


def _slots(p: _Probe, code: dict[str, int]) -> list[str]:
    """The low input rails of ``code`` (each swept in turn: slot j on source VN<j>)."""
    return [r for r in p.rails if not code.get(r, 1)]


def _dc_pieces(p: _Probe, v: float, search: bool) -> list[_Piece]:
    # V_M: clk high, every rail low, every dynamic node on the first swept source (VN0, the
    # sweep of the noise search's first slot: one sweep serves both)
    piece, nets = p.piece("v", "clkh", {r: "0" for r in p.rails}, {o: "vn0" for o in p.cell.outputs})
    piece.meas["n0"] = [f"meas dc {p.tag}vm_{o} FIND v(vn0) WHEN v({nets[o]})={v / 2:g} FALL=1"
                        for o in p.cell.outputs]
    out = [piece]
    if not search:
        return out
    for i, code in enumerate(codes(p.cell)):
        slots = _slots(p, code)
        rails = {r: ("hi" if code[r] else f"vn{slots.index(r)}") for r in p.rails}
        piece, nets = p.piece(f"n{i}", "clkh", rails)
        exp = model(p.cell, code, 1)
        # start from the held, evaluated state (as the domino bench)
        piece.nodeset = [f"v({nets[o]})={exp[o] * v:g}" for o in p.cell.outputs]
        piece.nodeset += [f"v({nets['dn_' + o]})={(1 - exp[o]) * v:g}" for o in p.cell.outputs]
        for j in range(len(slots)):
            piece.meas[f"n{j}"] = [m for o in low_outputs(p.cell, code) for m in (
                f"meas dc {p.tag}z{i}_{j}_{o} FIND v({nets[o]}) AT=0",
                f"meas dc {p.tag}nm{i}_{j}_{o} FIND v(vn{j}) WHEN v({nets[o]})={v / 2:g} RISE=1")]
        out.append(piece)
    return out


def _dc_run(ps: Sequence[_Probe], corner: str, wd: Path, name: str, search: Sequence[bool], jobs: int):
    v = ngspice.vdd(corner)
    pieces = [x for p, s in zip(ps, search) for x in _dc_pieces(p, v, s)]
    n_slots = max((len(_slots(p, c)) for p, s in zip(ps, search) if s for c in codes(p.cell)), default=1)
    common = [f"VPWR vpwr 0 {v:g}", f"VCLKH clkh 0 {v:g}", f"VHI hi 0 {v:g}"]
    common += [f"VN{j} vn{j} 0 0" for j in range(n_slots)]
    # DC_STEP sweeps, as the domino bench; V_M from one is within 3 uV of a 0.2 mV sweep's (tt)
    analyses = [(f"n{j}", f"dc VN{j} 0 {v:g} {DC_STEP:g}") for j in range(n_slots)]
    return _simulate(pieces, common, analyses, corner, wd, name, jobs, DC_DECK_DEVICES)


def _threshold(p: _Probe, val: dict, corner: str, secs: float) -> Threshold:
    v = ngspice.vdd(corner)
    return Threshold(p.target.name, corner, v, tuple(p.cell.outputs),
                     {o: val[f"{p.tag}vm_{o}"] for o in p.cell.outputs if f"{p.tag}vm_{o}" in val}, secs)


def _noise(p: _Probe, val: dict, v: float) -> list[tuple[NoiseConfig, float, bool]]:
    """(configuration, margin V, flipped) for every (code, low rail), as the domino bench:
    an output not low at the sweep's start has no margin; one never crossing VDD/2, VDD."""
    cs = codes(p.cell)
    out = []
    for cfg in noise_configs(p.cell):
        i = next(k for k, c in enumerate(cs) if c == cfg.code)
        j = _slots(p, cfg.code).index(cfg.rail)
        start = [val.get(f"{p.tag}z{i}_{j}_{o}") for o in cfg.victims]
        if any(z is None or not z < LOW * v for z in start):
            out.append((cfg, 0.0, True))
            continue
        hits = [val[f"{p.tag}nm{i}_{j}_{o}"] for o in cfg.victims if f"{p.tag}nm{i}_{j}_{o}" in val]
        out.append((cfg, min(hits), True) if hits else (cfg, v, False))
    return out


# --- charge sharing


def _sharing_pieces(p: _Probe, v: float, seq: list | None = None) -> list[_Piece]:
    seq = pair_sequence(p.cell) if seq is None else seq
    half = PERIOD / 2
    rails = {r: f"{p.tag}s_{r}" for r in p.rails}
    clk = f"{p.tag}s_clk"
    piece, nets = p.piece("s", clk, rails)
    piece.tstop = len(seq) * PERIOD + TAIL
    clk_edges = [e for k in range(len(seq)) for e in ((k * PERIOD + half, 1), ((k + 1) * PERIOD, 0))]
    piece.lines.append(f"V{clk} {clk} 0 {_pwl(clk_edges, v)}")
    meas = []
    for r, net in rails.items():
        edges = rail_edges(p.cell, r, [(k * PERIOD + half, (k + 1) * PERIOD, c) for k, c in enumerate(seq)])
        piece.lines.append(f"V{net} {net} 0 {_pwl(edges, v)}")
    for k, c in enumerate(seq):
        t0, t1 = k * PERIOD + half, (k + 1) * PERIOD
        if k:
            for o in low_outputs(p.cell, c):
                meas += [f"meas tran {p.tag}n{k}_{o} MIN v({nets['dn_' + o]}) FROM={t0:.5e} TO={t1:.5e}",
                         f"meas tran {p.tag}y{k}_{o} MAX v({nets[o]}) FROM={t0:.5e} TO={t1:.5e}"]
        meas += [f"meas tran {p.tag}f{k}_{o} FIND v({nets[o]}) AT={t1 - SAMPLE_BEFORE:.5e}"
                 for o in high_outputs(p.cell, c)]
    piece.meas["tran"] = meas
    return [piece]


def _sharing(p: _Probe, val: dict, corner: str, vm: dict[str, float], secs: float,
             seq: list | None = None) -> Sharing:
    v = ngspice.vdd(corner)
    seq = pair_sequence(p.cell) if seq is None else seq
    r = Sharing(p.target.name, corner, v, tuple(p.cell.outputs), dict(vm), seconds=secs)
    for k, c in enumerate(seq):
        if k:
            for o in low_outputs(p.cell, c):
                kn, ky = f"{p.tag}n{k}_{o}", f"{p.tag}y{k}_{o}"
                if kn in val and ky in val:
                    r.cases.append(ShareCase(seq[k - 1], c, o, val[kn], val[ky]))
                else:
                    r.missing += [m for m in (kn, ky) if m not in val]
        r.fired += [(_fmt_code(c), o, val.get(f"{p.tag}f{k}_{o}", float("nan")))
                    for o in high_outputs(p.cell, c)]
    return r


# --- stopped clock: precharge, previous code, precharge, code held for ``hold``

T_HOLD = PERIOD + PERIOD / 2        # clk rises for the held evaluate


def worst_pairs(s: Sharing) -> list[tuple[dict, dict]]:
    """The distinct worst (previous, code) pairs of the outputs of ``s``, in output order."""
    out = []
    for o in s.outputs:
        w = s.worst(o)
        if w and (w.prev, w.code) not in out:
            out.append((w.prev, w.code))
    return out


def _hold_pieces(p: _Probe, v: float, pairs: list[tuple[dict, dict]], tstop: float) -> list[_Piece]:
    half = PERIOD / 2
    out = []
    for i, (prev, code) in enumerate(pairs):
        rails = {r: f"{p.tag}h{i}_{r}" for r in p.rails}
        piece, nets = p.piece(f"h{i}", "clk", rails)
        for r, net in rails.items():
            edges = rail_edges(p.cell, r, [(half, PERIOD, prev), (T_HOLD, None, code)])
            piece.lines.append(f"V{net} {net} 0 {_pwl(edges, v)}")
        piece.meas["tran"] = [m for o in low_outputs(p.cell, code) for m in (
            f"meas tran {p.tag}he{i}_{o} FIND v({nets['dn_' + o]}) AT={tstop:.5e}",
            f"meas tran {p.tag}hn{i}_{o} MIN v({nets['dn_' + o]}) FROM={T_HOLD:.5e} TO={tstop:.5e}",
            f"meas tran {p.tag}hy{i}_{o} MAX v({nets[o]}) FROM={T_HOLD:.5e} TO={tstop:.5e}")]
        piece.tstop = tstop
        out.append(piece)
    return out


def _hold_run(ps: Sequence[_Probe], corner: str, wd: Path, name: str, pairs: Sequence[list],
              hold: float, jobs: int) -> tuple[dict, float, int]:
    v = ngspice.vdd(corner)
    tstop = T_HOLD + hold
    t_fine = T_HOLD + HOLD_FINE
    if t_fine > tstop:
        raise ValueError(f"hold {hold:g} s is shorter than its fine window {HOLD_FINE:g} s")
    pieces = [x for p, pr in zip(ps, pairs) for x in _hold_pieces(p, v, pr, tstop)]
    ticks = " ".join(f"{k * TICK:.5e} 0" for k in range(int(t_fine / TICK) + 2))
    common = [f"VPWR vpwr 0 {v:g}", f"VCLK clk 0 {_pwl([(PERIOD / 2, 1), (PERIOD, 0), (T_HOLD, 1)], v)}",
              # breakpoints every TICK keep the step fine through the edges
              f"VTICK tick 0 PWL({ticks})", "RTICK tick 0 1k"]
    tran = [("tran", f"tran 1p {{tstop}} 0 {HOLD_TMAX:.3e}")]
    return _simulate(pieces, common, tran, corner, wd, name, jobs)


def _hold(p: _Probe, val: dict, corner: str, pairs: list, hold: float, secs: float) -> Hold:
    v = ngspice.vdd(corner)
    h = Hold(p.target.name, corner, v, hold, tuple(p.cell.outputs), seconds=secs)
    for i, (prev, code) in enumerate(pairs):
        for o in low_outputs(p.cell, code):
            keys = [f"{p.tag}{x}{i}_{o}" for x in ("he", "hn", "hy")]
            if all(k in val for k in keys):
                h.cases.append(HoldCase(prev, code, o, *(val[k] for k in keys)))
            else:
                h.missing += [k for k in keys if k not in val]
    return h


# --- noise pulses: precharge, then the code with a pulse on its noisy rail

T_EVAL = PERIOD / 2                 # clk rises
T_PULSE = T_EVAL + PULSE_DELAY      # the pulse's rising edge starts


def _pulse_pwl(t: float, width: float, h: float, edge: float) -> str:
    """0 -> h -> 0 from ``t`` with ``edge`` ramps, ``width`` between the half-height points."""
    if width < edge - 1e-15:
        raise ValueError(f"pulse width {width:g} s below the edge time {edge:g} s")
    top = [(t + edge, h)] + ([(t + width, h)] if width > edge + 1e-15 else [])
    pts = [(0.0, 0.0), (t, 0.0)] + top + [(t + width + edge, 0.0)]
    return "PWL(" + " ".join(f"{a:.5e} {b:g}" for a, b in pts) + ")"


def _pulse_pieces(p: _Probe, cfg: NoiseConfig, points: list[tuple[float, float]], edge: float,
                  tstop: float) -> list[_Piece]:
    out = []
    for i, (w, h) in enumerate(points):
        noisy = f"{p.tag}p{i}_noise"
        rails = {r: ("hi_eval" if cfg.code[r] else noisy if r == cfg.rail else "0") for r in p.rails}
        piece, nets = p.piece(f"p{i}", "clk", rails)
        piece.lines.append(f"V{noisy} {noisy} 0 {_pulse_pwl(T_PULSE, w, h, edge)}")
        piece.meas["tran"] = [f"meas tran {p.tag}p{i}_{o} MAX v({nets[o]}) FROM={T_EVAL:.5e} TO={tstop:.5e}"
                              for o in cfg.victims]
        piece.tstop = tstop
        out.append(piece)
    return out


def worst_config(noise: list[tuple[NoiseConfig, float, bool]]) -> tuple[NoiseConfig, float, bool]:
    """The entry of a DC noise search with the lowest margin (the first of equal ones): the
    configuration the noise pulses are run at."""
    return min(noise, key=lambda x: x[1])


def _pulse_run(ps: Sequence[_Probe], corner: str, wd: Path, name: str, worst: Sequence[tuple | None],
               grid: PulseGrid, jobs: int) -> tuple[dict, float, int, list]:
    """``worst``: per probe, None or (noise config, DC margin, flipped)."""
    v = ngspice.vdd(corner)
    points = [grid.points(v, n[1]) if n else [] for n in worst]
    widest = max((w for pts in points for w, _ in pts), default=0.0)
    tstop = T_PULSE + widest + grid.edge + PULSE_SETTLE
    pieces = [x for p, n, pts in zip(ps, worst, points) if n
              for x in _pulse_pieces(p, n[0], pts, grid.edge, tstop)]
    if not pieces:
        return {}, 0.0, 0, points
    common = [f"VPWR vpwr 0 {v:g}", f"VCLK clk 0 {_pwl([(T_EVAL, 1)], v)}",
              f"VHIE hi_eval 0 {_pwl([(T_EVAL, 1)], v)}"]
    tran = [("tran", f"tran 1p {{tstop}} 0 {PULSE_TMAX:.3e}")]
    val, secs, n = _simulate(pieces, common, tran, corner, wd, name, jobs)
    return val, secs, n, points


def _pulse(p: _Probe, val: dict, corner: str, noise: tuple, points: list, grid: PulseGrid,
           secs: float) -> Pulse:
    v = ngspice.vdd(corner)
    cfg, dc, dc_flip = noise
    pl = Pulse(p.target.name, corner, v, cfg, dc, dc_flip, grid, seconds=secs)
    for i, wh in enumerate(points):
        keys = [f"{p.tag}p{i}_{o}" for o in cfg.victims]
        pl.missing += [k for k in keys if k not in val]
        pl.grid[wh] = max(val[k] for k in keys) if all(k in val for k in keys) else float("nan")
    return pl


# ------------------------------------------------------------------ the tests


def switching_threshold(targets: Sequence[Target], corner: str, wd: Path | str, jobs: int = 1,
                        name: str = "keeper_vm") -> list[Threshold]:
    """Test 1: V_M of every output inverter of every target."""
    wd = workdir(wd)
    ps = _probes(targets, wd)
    val, secs, _ = _dc_run(ps, corner, wd, f"{name}_{corner}", [False] * len(ps), jobs)
    return [_threshold(p, val, corner, secs) for p in ps]


def noise_search(targets: Sequence[Target], corner: str, wd: Path | str, jobs: int = 1,
                 name: str = "keeper_dc") -> list[tuple[Threshold, list[tuple[NoiseConfig, float, bool]]]]:
    """V_M and the DC noise search (every (code, low rail)) of every target, in the same decks."""
    wd = workdir(wd)
    ps = _probes(targets, wd)
    val, secs, _ = _dc_run(ps, corner, wd, f"{name}_{corner}", [True] * len(ps), jobs)
    v = ngspice.vdd(corner)
    return [(_threshold(p, val, corner, secs), _noise(p, val, v)) for p in ps]


def charge_sharing(targets: Sequence[Target], corner: str, wd: Path | str,
                   vm: Sequence[dict[str, float]], jobs: int = 1,
                   name: str = "keeper_share") -> list[Sharing]:
    """Test 2 for every target; ``vm`` per target from :func:`switching_threshold`."""
    wd = workdir(wd)
    ps = _probes(targets, wd)
    val, secs, _ = _sharing_run(ps, corner, wd, f"{name}_{corner}", jobs)
    return [_sharing(p, val, corner, m, secs) for p, m in zip(ps, vm)]


def _sharing_run(ps: Sequence[_Probe], corner: str, wd: Path, name: str, jobs: int,
                 seqs: Sequence[list] | None = None):
    """``seqs``: a code sequence per probe (default: :func:`pair_sequence` of its cell)."""
    v = ngspice.vdd(corner)
    seqs = seqs or [None] * len(ps)
    return _simulate([x for p, s in zip(ps, seqs) for x in _sharing_pieces(p, v, s)], [f"VPWR vpwr 0 {v:g}"],
                     [("tran", f"tran 1p {{tstop}} 0 {SHARE_TMAX:.3e}")], corner, wd, name, jobs)


def stopped_clock(targets: Sequence[Target], corner: str, wd: Path | str,
                  pairs: Sequence[list[tuple[dict, dict]]], hold: float = HOLD, jobs: int = 1,
                  name: str = "keeper_hold") -> list[Hold]:
    """Test 3 for every target, after each of its ``pairs`` (previous code, code): the
    :func:`worst_pairs` of its charge-sharing result."""
    wd = workdir(wd)
    ps = _probes(targets, wd)
    val, secs, _ = _hold_run(ps, corner, wd, f"{name}_{corner}", pairs, hold, jobs)
    return [_hold(p, val, corner, pr, hold, secs) for p, pr in zip(ps, pairs)]


def noise_pulse(targets: Sequence[Target], corner: str, wd: Path | str,
                noise: Sequence[list[tuple[NoiseConfig, float, bool]]], grid: PulseGrid = PULSES,
                jobs: int = 1, name: str = "keeper_pulse") -> list[Pulse]:
    """Test 4 for every target, at the worst configuration of its ``noise`` search."""
    wd = workdir(wd)
    ps = _probes(targets, wd)
    worst = [worst_config(n) for n in noise]
    val, secs, _, points = _pulse_run(ps, corner, wd, f"{name}_{corner}", worst, grid, jobs)
    return [_pulse(p, val, corner, n, pts, grid, secs) for p, n, pts in zip(ps, worst, points)]


def run(targets: Sequence[Target], corner: str, wd: Path | str, pulses: Sequence[bool] | bool = True,
        grid: PulseGrid = PULSES, hold: float = HOLD, jobs: int = 1,
        hold_after: Sequence[int | None] | None = None, name: str = "keeper",
        noise: Sequence[list | None] | None = None,
        sequences: Sequence[list] | None = None) -> list[Keeper]:
    """Every test on every target at ``corner``: DC decks (V_M, and the noise search for the
    targets ``pulses`` selects) and charge-sharing decks, then stopped-clock decks and
    noise-pulse decks.  Up to ``jobs`` decks run at a time.

    ``hold_after[i] = j`` holds target i after target j's worst pairs as well as its own: a
    damaged copy of a cell (keepers removed) then gets the stimulus of the good cell, whatever
    its own charge sharing looks like (without a keeper the clock edge lifts a D2 node above
    VDD, which hides the charge the stack takes).

    ``noise[i]``, when given, is target i's DC noise search already made (the domino bench's
    ``DominoResult.noise``, the same search: every (code, low rail) from the held state): its
    pulses take their configuration from it and the search is not run again.

    ``sequences[i]``, when given, is the code sequence target i's charge-sharing test walks
    instead of :func:`pair_sequence` (``amrail.char.sharing`` chooses the pairs)."""
    wd = workdir(wd)
    search = [pulses] * len(targets) if isinstance(pulses, bool) else list(pulses)
    given = list(noise) if noise is not None else [None] * len(targets)
    wants = list(search)
    search = [s and g is None for s, g in zip(search, given)]
    ps = _probes(targets, wd)
    v = ngspice.vdd(corner)
    with ThreadPoolExecutor(max_workers=2 if jobs > 1 else 1) as ex:
        dc = ex.submit(_dc_run, ps, corner, wd, f"{name}_dc_{corner}", search, jobs)
        sh = ex.submit(_sharing_run, ps, corner, wd, f"{name}_share_{corner}", 1, sequences)
        (dval, dsecs, _), (sval, ssecs, _) = dc.result(), sh.result()
    ths = [_threshold(p, dval, corner, dsecs) for p in ps]
    noise = [list(g) if w and g is not None else _noise(p, dval, v) if s else []
             for p, s, w, g in zip(ps, search, wants, given)]
    seqs = sequences or [None] * len(ps)
    sharing = [_sharing(p, sval, corner, t.vm, ssecs, s) for p, t, s in zip(ps, ths, seqs)]
    pairs = [worst_pairs(s) for s in sharing]
    if hold_after is not None:
        pairs = [own + [x for x in pairs[j] if x not in own] if j is not None else own
                 for own, j in zip(pairs, hold_after)]
    worst = [worst_config(n) if n else None for n in noise]
    with ThreadPoolExecutor(max_workers=2 if jobs > 1 else 1) as ex:
        hf = ex.submit(_hold_run, ps, corner, wd, f"{name}_hold_{corner}", pairs, hold, 1)
        pf = ex.submit(_pulse_run, ps, corner, wd, f"{name}_pulse_{corner}", worst, grid, jobs)
        (hval, hsecs, _), (pval, psecs, _, points) = hf.result(), pf.result()
    return [Keeper(p.target.name, corner, th, s, _hold(p, hval, corner, pr, hold, hsecs),
                   _pulse(p, pval, corner, w, pts, grid, psecs) if w else None, n)
            for p, th, s, pr, w, pts, n in zip(ps, ths, sharing, pairs, worst, points, noise)]
