"""The nearest sky130_fd_sc_hs static cell of each domino cell, simulated with the domino
bench's input edge and load, for a side-by-side comparison.

Nearest cells (:data:`NEAREST`): and2 -> ``and2_1``, or2 -> ``or2_1``, ao21 -> ``a21o_1``, gpk ->
``ha_1`` (its COUT = A B is g, its SUM = A xor B is p; the hs library has no k).  Netlists: Magic
extraction with parasitic C from the platform GDS (:func:`amrail.char.netlists.hs_gds`), as the
domino cells are extracted.

Bench (one deck per corner, one instance per arc, each with its own VPWR source): an *arc* is
one input toggled with the other inputs held at values that make at least one output follow it
(every such assignment, :func:`arcs`).  The input rises at ``T_RISE`` with the domino bench's
``SLEW`` (0-100 % ramp, 20-80 = 0.6 ``SLEW``) and falls at ``T_FALL``; every output carries the
domino bench's ``LOAD``.  Figures:

* delay: 50 % input -> 50 % output, for every output that switches, on both input edges (output
  rise and fall); the cell's figure is the worst over every arc and edge;
* energy per cycle of an arc: the charge drawn from its VPWR source from the input's rise to the
  end of the window after its fall (one up-and-down toggle), times VDD.  It includes the charge
  that ends on the output loads (as the domino bench's energy does) and the leakage over the
  window (below 0.03 fJ at ss, 0.1 % of the figure); the cell's figure is the mean over its arcs;
* area: width x height of the cell's ``SIZE`` in the hs LEF.

Check against the hs Liberty (:func:`liberty_delays`, :func:`lib_compare`): the ``cell_rise`` /
``cell_fall`` table of the same arc (the ``when`` condition that the side values satisfy) at the
same input transition and load, where the Liberty has the corner (the platform ships tt_025C_1v80
and tt_100C_1v80; ss_100C_1v60 has none).
"""
from __future__ import annotations

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..logic.functions import Cell
from ..sim import ngspice
from ..verify.magic import extract as magic_extract
from ..verify.tools import ToolError, workdir
from ..writer.verilog import evaluate
from . import libparse as L
from .domino import LOAD, SLEW
from .domino_check import crossing, integral, read_wrdata, rel
from .netlists import HS_PREFIX, Subckt, flow_home, hs_gds, hs_lib, parse_subckt

# domino logic cell -> nearest hs static cell
NEAREST = {"and2": "and2_1", "or2": "or2_1", "ao21": "a21o_1", "gpk": "ha_1"}
# hs cell -> (inputs, output -> function), as the hs Liberty states them
FUNCTIONS = {
    "and2_1": (("A", "B"), {"X": "A&B"}),
    "or2_1": (("A", "B"), {"X": "A|B"}),
    "a21o_1": (("A1", "A2", "B1"), {"X": "(A1&A2)|B1"}),
    "ha_1": (("A", "B"), {"COUT": "A&B", "SUM": "(A&!B)|(!A&B)"}),
}
# domino output -> the hs output it stands beside
OUTPUTS = {"and2": {"y_h": "X"}, "or2": {"y_h": "X"}, "ao21": {"y_h": "X"},
           "gpk": {"g": "COUT", "p": "SUM"}}
HS_LEF_REL = ("platforms", "sky130hs", "lef", "sky130_fd_sc_hs_merged.lef")

T_RISE = 0.1e-9        # input rise starts
WINDOW = 1.5e-9        # each input edge gets this long: 6x the slowest hs delay (ss, 241 ps)
T_FALL = T_RISE + WINDOW
T_END = T_FALL + WINDOW
TMAX = 5e-12           # delays within 0.1 %, energies within 0.05 % of a 1 ps run (measured)
SETTLED = 0.1          # outputs within 10 % of VDD of their level at the end of each window
LIB_SLEW_NS = SLEW * 0.6 * 1e9    # the Liberty index is the 20-80 time of a linear ramp
LIB_LOAD_PF = LOAD * 1e12

# Tolerance of lib_compare(), relative, simulated vs hs Liberty delay of each arc and output
# edge at tt_025C_1v80.  Measured on the four cells: within 12.0 % (a21o_1 B1 -> X rise; the
# Liberty came from the kit's own extraction and input waveform, ours is a linear ramp on a
# C-only Magic netlist).  A factor of 2 is 100 %; rise and fall of an arc lie 20-63 % apart on
# or2_1, a21o_1 and the SUM of ha_1, so a rise/fall swap is caught there, but only 0.3-7 % apart
# on and2_1 and the COUT of ha_1, where a swap stays within the bench-vs-Liberty spread.
# 20 % is 1.7x the agreement.
LIB_TOL = 0.20


def nearest(cell: Cell) -> str:
    """The hs cell beside a domino logic cell (a stage of one, e.g. ``gpk[g]``, as the whole)."""
    return NEAREST[cell.name.split("[", 1)[0]]


# ------------------------------------------------------------------ arcs


@dataclass(frozen=True)
class Arc:
    pin: str                               # the toggled input
    side: tuple[tuple[str, int], ...]      # the other inputs and their values
    outputs: tuple[tuple[str, bool], ...]  # (output that follows, inverting)

    @property
    def name(self) -> str:
        return f"{self.pin}[" + ",".join(f"{n}={v}" for n, v in self.side) + "]"


def arcs(hs: str) -> list[Arc]:
    """Every single-input toggle that switches at least one output of ``hs``."""
    ins, funcs = FUNCTIONS[hs]
    out = []
    for pin in ins:
        others = [x for x in ins if x != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, vals))
            env = dict(side)
            follow = []
            for o, f in funcs.items():
                lo, hi = evaluate(f, env | {pin: 0}), evaluate(f, env | {pin: 1})
                if lo != hi:
                    follow.append((o, hi == 0))
            if follow:
                out.append(Arc(pin, side, tuple(follow)))
    return out


def key(arc: Arc, out: str, edge: str) -> str:
    """Name of one delay figure: the arc, the output and the output's edge."""
    return f"{arc.name}->{out} {edge}"


# ------------------------------------------------------------------ results


@dataclass
class HsFigures:
    """One hs cell at one corner (seconds, joules, um)."""
    hs: str
    corner: str
    vdd: float
    delays: dict[str, float] = field(default_factory=dict)    # key(arc, out, edge) -> s
    energy: dict[str, float] = field(default_factory=dict)    # arc name -> J per cycle
    width: float = 0.0
    height: float = 0.0
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def worst_delay(self) -> float:
        return max(self.delays.values()) if self.delays else float("nan")

    @property
    def worst_arc(self) -> str:
        return max(self.delays, key=self.delays.get) if self.delays else ""

    @property
    def mean_energy(self) -> float:
        return sum(self.energy.values()) / len(self.energy) if self.energy else float("nan")

    @property
    def area(self) -> float:
        return self.width * self.height

    def summary(self) -> str:
        s = (f"hs {self.hs} @ {self.corner}: worst delay {self.worst_delay * 1e12:.1f} ps "
             f"({self.worst_arc}), energy/cycle {self.mean_energy * 1e15:.2f} fJ, "
             f"{self.width:g} x {self.height:g} um = {self.area:.3f} um2")
        return "\n  ".join([s] + self.problems)


# ------------------------------------------------------------------ netlists and LEF


def extract(hs: str, wd: Path | str) -> Subckt:
    """The hs cell from the platform GDS, Magic-extracted with parasitic C."""
    top = HS_PREFIX + hs
    return parse_subckt(magic_extract(hs_gds(), top, workdir(Path(wd) / top), parasitics=True))


def size(hs: str) -> tuple[float, float]:
    """(width, height) in um: the ``SIZE`` line of the hs cell in the hs LEF."""
    lef = flow_home().joinpath(*HS_LEF_REL)
    m = re.search(rf"^MACRO {re.escape(HS_PREFIX + hs)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                  lef.read_text(), re.M | re.S)
    if not m:
        raise KeyError(f"{HS_PREFIX + hs} has no SIZE in the hs LEF")
    return float(m.group(1)), float(m.group(2))


# ------------------------------------------------------------------ bench


def deck(jobs: list[tuple[Subckt, str]], corner: str, data: str) -> str:
    """Instance ``X h<j>a<i>`` for arc ``i`` of ``jobs[j]`` = (subckt, hs name)."""
    v = ngspice.vdd(corner)
    body = [f".include {p}" for p in dict.fromkeys(str(s.path) for s, _ in jobs)]
    body.append(f"VHI hi 0 {v:g}")
    ramp = f"PWL(0 0 {T_RISE:.6e} 0 {T_RISE + SLEW:.6e} {v:g} {T_FALL:.6e} {v:g} {T_FALL + SLEW:.6e} 0)"
    vecs = []
    for j, (sub, hs) in enumerate(jobs):
        ins, funcs = FUNCTIONS[hs]
        for i, arc in enumerate(arcs(hs)):
            pre = f"h{j}a{i}"
            conn = {"VPWR": f"{pre}_vp", "VPB": f"{pre}_vp", "VGND": "0", "VNB": "0", arc.pin: f"{pre}_in"}
            conn |= {n: ("hi" if x else "0") for n, x in arc.side}
            conn |= {o: f"{pre}_{o}" for o in funcs}
            lack = [p for p in sub.ports if p not in conn]
            if lack:
                raise ValueError(f"{sub.name}: ports {lack} have no connection")
            body.append(f"X{pre} " + " ".join(conn[p] for p in sub.ports) + f" {sub.name}")
            body.append(f"V{pre}_vp {pre}_vp 0 {v:g}")
            body.append(f"V{pre}_in {pre}_in 0 {ramp}")
            body += [f"C{pre}_{o} {pre}_{o} 0 {LOAD:g}" for o in funcs]
            vecs += [f"v({pre}_in)", f"i(v{pre}_vp)"] + [f"v({pre}_{o})" for o, _ in arc.outputs]
    ctl = [".control", f"tran 1p {T_END:.6e} 0 {TMAX:.3e}", "set wr_singlescale", "set wr_vecnames",
           f"wrdata {data} " + " ".join(vecs), ".endc"]
    return "\n".join(body + ctl) + "\n"


def run_many(jobs: list[tuple[Subckt, str]], corner: str, wd: Path | str, name: str = ""
             ) -> list[HsFigures]:
    """Figures of every (subckt, hs name) in ``jobs`` at ``corner``, one deck for all."""
    wd = workdir(wd)
    name = name or f"hs_{corner}"
    v = ngspice.vdd(corner)
    sim = ngspice.simulate(deck(jobs, corner, f"{name}.dat"), corner, wd, name)
    w = read_wrdata(wd / f"{name}.dat")
    t = w["time"]
    out = []
    for j, (sub, hs) in enumerate(jobs):
        fig = HsFigures(hs, corner, v, seconds=sim.seconds)
        fig.width, fig.height = size(hs)
        for i, arc in enumerate(arcs(hs)):
            pre = f"h{j}a{i}"
            vin = w[f"v({pre}_in)"]
            for t0, t1, rising in ((T_RISE, T_FALL, True), (T_FALL, T_END, False)):
                tin = crossing(t, vin, v / 2, rising, t0)
                for o, inverting in arc.outputs:
                    y = w[f"v({pre}_{o})".lower()]
                    up = rising != inverting
                    edge = "rise" if up else "fall"
                    d = crossing(t, y, v / 2, up, t0) - tin
                    end = float(np.interp(t1 - 1e-12, t, y))
                    if abs(end - (v if up else 0.0)) > SETTLED * v:
                        fig.problems.append(f"{arc.name}->{o}: {end:.3f} V at the end of the "
                                            f"{edge} window")
                    if np.isfinite(d):
                        fig.delays[key(arc, o, edge)] = d
                    else:
                        fig.problems.append(f"{key(arc, o, edge)}: no output edge")
            # charge drawn from VPWR = -integral of the current ngspice reports into its + node
            fig.energy[arc.name] = -integral(t, w[f"i(v{pre}_vp)"], T_RISE, T_END) * v
        out.append(fig)
    return out


def run(sub: Subckt, cell: Cell, corner: str, wd: Path | str) -> HsFigures:
    """The nearest hs cell of domino logic cell ``cell``, its netlist ``sub``, at ``corner``."""
    return run_many([(sub, nearest(cell))], corner, wd, f"{sub.name}_{corner}")[0]


def characterise(wd: Path | str, corners=tuple(ngspice.CORNERS),
                 hs_cells=tuple(dict.fromkeys(NEAREST.values()))) -> dict[tuple[str, str], HsFigures]:
    """(hs cell, corner) -> figures: each hs cell extracted once, one deck per corner (the
    Magic runs, then the corners, in parallel)."""
    wd = workdir(wd)
    with ThreadPoolExecutor(max_workers=len(hs_cells)) as ex:
        subs = dict(zip(hs_cells, ex.map(lambda h: extract(h, wd / "extract"), hs_cells)))
    jobs = [(subs[h], h) for h in hs_cells]
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        per = dict(zip(corners, ex.map(lambda c: run_many(jobs, c, wd), corners)))
    return {(f.hs, c): f for c, figs in per.items() for f in figs}


# ------------------------------------------------------------------ hs Liberty


def liberty_delays(hs: str, corner: str) -> dict[str, float] | None:
    """The hs Liberty's delay of every arc and output edge of ``hs`` (seconds) at the bench's
    input transition and load (bilinear in the tables), or None when the platform has no hs
    Liberty for ``corner``.  A conditional Liberty arc is the one whose ``when`` the side
    values satisfy."""
    try:
        path = hs_lib(corner)
    except ToolError:
        return None
    text = path.read_text()
    try:
        cut = L.cut_cell(text, HS_PREFIX + hs)
    except (KeyError, ValueError) as e:
        raise ValueError(f"{path}: {e.args[0]}") from None
    # the cell's text at its own lines of the file, so that an error names the file's line
    g = L.parse("\n" * text.count("\n", 0, text.find(cut)) + cut, str(path))
    out = {}
    for arc in arcs(hs):
        env = dict(arc.side)
        for o, _ in arc.outputs:
            groups = [t for t in g.one("pin", o).sub("timing") if t.attrs.get("related_pin") == arc.pin
                      and (not t.attrs.get("when") or evaluate(t.attrs["when"], env))]
            if len(groups) > 1:    # an unconditional arc beside conditional ones: take the condition
                groups = [t for t in groups if t.attrs.get("when")]
            if len(groups) != 1:
                raise KeyError(f"{hs}: {len(groups)} Liberty arcs {arc.pin} -> {o} for {arc.name}")
            tabs = {t.kind: L.table(t) for t in groups[0].groups}
            for edge in ("rise", "fall"):
                if f"cell_{edge}" not in tabs:
                    raise ValueError(f"{groups[0].where}: {hs} arc {arc.pin} -> {o} has no "
                                     f"cell_{edge} table")
                out[key(arc, o, edge)] = tabs[f"cell_{edge}"].at(LIB_SLEW_NS, LIB_LOAD_PF) * 1e-9
    return out


def lib_compare(fig: HsFigures, lib: dict[str, float] | None, tol: float = LIB_TOL) -> list[str]:
    """Simulated delays of ``fig`` against the Liberty's (:func:`liberty_delays`): each arc and
    edge within |sim / lib - 1| <= ``tol``; an arc on one side only is a disagreement, and so
    is no Liberty (``lib`` None: the corner has none) or no delay on either side."""
    if lib is None:
        return [f"{fig.hs}: no hs Liberty at {fig.corner} to compare with"]
    if not fig.delays and not lib:
        return [f"{fig.hs}: no delay to compare, simulated or in the Liberty"]
    out = []
    for k in sorted(set(fig.delays) | set(lib)):
        if k not in fig.delays or k not in lib:
            out.append(f"{fig.hs}: {k} only in the {'simulation' if k in fig.delays else 'Liberty'}")
            continue
        d = rel(lib[k], fig.delays[k])
        if not abs(d) <= tol:
            out.append(f"{fig.hs}: {k}: simulated {fig.delays[k] * 1e12:.1f} ps, Liberty "
                       f"{lib[k] * 1e12:.1f} ps ({d * 100:+.1f} %, tolerance {tol * 100:g} %)")
    return out
