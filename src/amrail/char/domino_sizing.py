"""Sizing of the dual-rail domino cells by simulation: sweeps, the sizing rule, the report.

A *point* is one library cell's hand CDL (``cells/``; a family built in parts, such as the
GPK, is one CDL per output) with its devices resized by role (:class:`Sizes`), each
source/drain given an estimated diffusion (:func:`write_sized`), characterised by the
domino bench (:mod:`amrail.char.domino`: function over every code, ``t_eval``,
``t_precharge``, energy per cycle, DC noise margin) at every corner of
``amrail.sim.ngspice.CORNERS``.  Points of one cell share a deck: each point's bench is the
bench's own deck text (:func:`amrail.char.domino.deck`) with its nodes, sources and measures
renamed under a per-point prefix; the supplies and the held clk / high rail of the noise
instances are shared, and each point's DC noise sweep runs on its own source (a shared sweep
moves the margins, see ``SHARED_NODES``).  Two figures are added per point, read from the
same transient:

* ``c_in``: per input rail, the charge its ideal source delivers over the evaluate
  half-cycle of the first code in which that rail rises, over VDD (gate and Miller charge of
  the evaluate nfets it drives: the load the cell puts on the stage before it).
* ``c_clk``: the same for ``clk`` (precharge pfets and foot): the load on the clock tree.

Device roles (:func:`roles`) are found from structure -- keeper: :func:`domino.keepers`;
dynamic node: the keeper's other terminal, or the net gating a device that drives an
output; inverter n/p: gate on a dynamic node, drain on an output; precharge: pfet gated by
clk between VPWR and a dynamic node; foot: nfet gated by clk; evaluate: nfet gated by an
input rail -- and checked against the device-name convention (``MPRE_*`` precharge,
``MH*/ML*/MG*/MP*/MK*`` with a digit evaluate, ``MFT*`` foot, ``MKP_*`` keeper, ``MIN_*`` /
``MIP_*`` inverter n / p): a device whose name says one role and whose wiring another is an
error; a device that structure cannot place takes the role its name gives.

The sweep (:func:`sweep`): every family at the first guess, then the stages of ``STAGES`` in
order on the units of ``GRIDS`` -- evaluate width (foot tied to it), foot width, output
inverter p at n 0.42, keeper length at W 0.42 (and a wider keeper at L 0.15, the strong
end), precharge width -- each stage's pick (the rule, :func:`choose`) fixed for the stages
after it; then every family at its chosen sizes, and a stopped-clock deck
(:func:`hold_deck`).  ``docs/domino.md`` ("Sizing") states the rule for designers.

    python -m amrail.char.domino_sizing --report reports/domino_sizing.md [--data FILE]
    python -m amrail.char.domino_sizing --from-data FILE --report reports/domino_sizing.md
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import cdl
from ..logic.functions import CELLS, Cell, stage
from ..route.plan import ROW_W_MAX
from ..sim import ngspice
from ..verify.tools import children_cpu, revision, workdir
from . import domino as D
from .netlists import Subckt, parse_subckt

ROOT = Path(__file__).resolve().parents[3]
CELL_DIR = ROOT / "cells"
# the eight domino cells sized here; each is one hand CDL, or one per output
# (``cells/gpk_d1_g.cdl``, ..., docs/domino.md: a cell may be built in parts)
FAMILIES = ("and2_d1", "and2_d2", "or2_d1", "or2_d2", "ao21_d1", "ao21_d2", "gpk_d1", "gpk_d2")


def family_logic(family: str) -> Cell:
    return CELLS[family.rsplit("_", 1)[0]]


def parts(family: str) -> list[str]:
    """The library cells with a hand CDL that make up ``family``: the cell itself, else one
    per output (``<family>_<suffix>``, the suffix the output's last ``_`` field: g, p, k,
    h, l)."""
    if (CELL_DIR / f"{family}.cdl").is_file():
        return [family]
    names = [f"{family}_{o.rsplit('_', 1)[-1]}" for o in family_logic(family).outputs]
    if all((CELL_DIR / f"{n}.cdl").is_file() for n in names):
        return names
    raise FileNotFoundError(f"no hand CDL for {family} in cells/ (neither {family}.cdl nor "
                            + ", ".join(f"{n}.cdl" for n in names) + ")")


def family_of(cell: str) -> str:
    """The family a library cell belongs to (itself, or the cell it is a part of)."""
    return cell if cell in FAMILIES else cell.rsplit("_", 1)[0]


def part_logic(cell: str) -> Cell:
    """The logic model of library cell ``cell`` (a family, or a part: the family at that output;
    a drive variant as its x1 cell, ``amrail.cells.drive``)."""
    from ..cells.drive import base_of
    cell = base_of(cell)
    if cell in FAMILIES:
        return family_logic(cell)
    family, suffix = cell.rsplit("_", 1)
    logic = family_logic(family)
    out = [o for o in logic.outputs if o.rsplit("_", 1)[-1] == suffix]
    if family not in FAMILIES or len(out) != 1:
        raise ValueError(f"{cell} is no domino cell nor part of one")
    return stage(logic, tuple(out))


# ------------------------------------------------------------------ sizes and roles

ROLES = ("precharge", "evaluate", "foot", "keeper", "inv_n", "inv_p")
L_MIN = 0.15            # um: the 1.8 V devices' minimum gate length
NFET_W_MIN = 0.36       # um: project limit, difftap.2.sc (drawn as special_nfet_01v8 below 0.42)
PFET_W_MIN = 0.42       # um: difftap.2, no narrow pfet model in a standard cell
NFET_NARROW = 0.42      # um: nfets narrower than this use the kit's special_nfet_01v8 model
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SC = "sky130_fd_pr__special_nfet_01v8"


@dataclass(frozen=True)
class Sizes:
    """Widths (um) per role; every gate at L 0.15 but the keeper's ``keep_l``."""
    pre_w: float = 0.42
    ev_w: float = 0.64
    foot_w: float = 0.64
    keep_w: float = 0.42
    keep_l: float = 1.0
    inv_n: float = 0.42
    inv_p: float = 0.84

    def wl(self, role: str) -> tuple[float, float]:
        return {"precharge": (self.pre_w, L_MIN), "evaluate": (self.ev_w, L_MIN),
                "foot": (self.foot_w, L_MIN), "keeper": (self.keep_w, self.keep_l),
                "inv_n": (self.inv_n, L_MIN), "inv_p": (self.inv_p, L_MIN)}[role]

    def label(self) -> str:
        return (f"pre {self.pre_w:g}, ev {self.ev_w:g}, foot {self.foot_w:g}, keeper "
                f"{self.keep_w:g}/{self.keep_l:g}, inv {self.inv_n:g}/{self.inv_p:g}")

    def check(self) -> None:
        """Raise when a width is below the device's minimum or a length below L_MIN."""
        for role in ROLES:
            w, l = self.wl(role)
            low = PFET_W_MIN if role in ("precharge", "keeper", "inv_p") else NFET_W_MIN
            if w < low - 1e-9 or l < L_MIN - 1e-9:
                raise ValueError(f"{role} W/L {w:g}/{l:g} um is below the minimum {low:g}/{L_MIN:g}")


FIRST_GUESS = Sizes()
_NAMED = ((re.compile(r"^X?MPRE_", re.I), "precharge"), (re.compile(r"^X?MKP_", re.I), "keeper"),
          (re.compile(r"^X?MIN_", re.I), "inv_n"), (re.compile(r"^X?MIP_", re.I), "inv_p"),
          (re.compile(r"^X?MFT", re.I), "foot"), (re.compile(r"^X?M[HLGPK]\d", re.I), "evaluate"))


def named_role(name: str) -> str | None:
    """The role the device-name convention gives ``name`` (None when it gives none)."""
    return next((r for rx, r in _NAMED if rx.match(name)), None)


def dynamic_nodes(nl, outputs) -> set[str]:
    """The keeper's non-VPWR terminal, and every net gating a device that drives an output."""
    dyn = set()
    for k in D.keepers(nl, outputs):
        dyn.add(k.d if k.s == "VPWR" else k.s)
    dyn |= {d.g for d in nl.devices if (d.d in outputs or d.s in outputs) and d.g not in outputs}
    return dyn


def output_nodes(nl, outputs) -> dict[str, str]:
    """Output -> its dynamic node (the net gating the devices that drive it)."""
    out = {}
    for o in outputs:
        gates = {d.g for d in nl.devices if o in (d.d, d.s) and d.g not in outputs and d.g != "clk"}
        if len(gates) != 1:
            raise ValueError(f"{nl.name}: output {o} is driven from {sorted(gates)}, not one dynamic node")
        out[o] = gates.pop()
    return out


def structural_role(d, cell: Cell, dyn: set[str], keeper_names: set[str]) -> str | None:
    p = "pfet" in d.model
    rails = {r for r in cell.inputs if r != "clk"}
    if d.name in keeper_names:
        return "keeper"
    if d.g in dyn and (d.d in cell.outputs or d.s in cell.outputs):
        return "inv_p" if p else "inv_n"
    if p and d.g == "clk" and {d.d, d.s} & {"VPWR"} and {d.d, d.s} & dyn:
        return "precharge"
    if not p and d.g == "clk":
        return "foot"
    if not p and d.g in rails:
        return "evaluate"
    return None


def roles(nl, cell: Cell) -> dict[str, str]:
    """Device name -> role for a CDL-derived or extracted netlist (module docstring)."""
    ks = {k.name for k in D.keepers(nl, cell.outputs)}
    dyn = dynamic_nodes(nl, cell.outputs)
    out = {}
    for d in nl.devices:
        s, n = structural_role(d, cell, dyn, ks), named_role(d.name)
        if s and n and s != n:
            raise ValueError(f"{nl.name}: {d.name} is named as {n} but wired as {s}")
        if not (s or n):
            raise ValueError(f"{nl.name}: {d.name} has no sizing role (neither wiring nor name gives one)")
        out[d.name] = s or n
    return out


def resize(nl: cdl.Netlist, cell: Cell, sizes: Sizes, name: str | None = None) -> cdl.Netlist:
    """``nl`` with every device at its role's W/L (nfets below 0.42 um on the narrow model)."""
    sizes.check()
    rl = roles(nl, cell)
    devs = []
    for d in nl.devices:
        w, l = sizes.wl(rl[d.name])
        model = d.model if d.kind == "p" else (NFET_SC if w < NFET_NARROW - 1e-9 else NFET)
        devs.append(dataclasses.replace(d, w=w, l=l, model=model))
    return dataclasses.replace(nl, devices=tuple(devs), name=name or nl.name)


_WL = re.compile(r"\b([WL])\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.I)


def rewrite_cdl(text: str, top: str, new: cdl.Netlist) -> str:
    """The CDL ``text`` with ``top``'s device cards at ``new``'s W/L and model (matched by
    name), the subcircuit renamed to ``new.name``; comments and order kept.  W and L must
    stand on each card's first line."""
    by_name = {d.name.upper(): d for d in new.devices}
    out, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT":
            inside = tok[1] == top
            if inside:
                line = re.sub(rf"(\.SUBCKT\s+){re.escape(top)}\b", rf"\g<1>{new.name}", line, flags=re.I)
        elif tok and tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok and tok[0].upper() in by_name:
            d = by_name[tok[0].upper()]
            keys = {m.group(1).upper() for m in _WL.finditer(line)}
            if keys != {"W", "L"}:
                raise ValueError(f"{top}: {tok[0]} has no W and L on its first line")
            line = _WL.sub(lambda m: f"{m.group(1)}={d.w if m.group(1).upper() == 'W' else d.l:g}", line)
            line = re.sub(r"\bsky130_fd_pr__(special_)?nfet_01v8\b", d.model, line)
        out.append(line)
    return "\n".join(out) + "\n"


def sized_cdl(src: Path, top: str, cell: Cell, sizes: Sizes, dst: Path, name: str | None = None) -> Path:
    """Write ``src``'s ``top`` at ``sizes`` to ``dst`` (subcircuit renamed to ``name``)."""
    nl = resize(cdl.read(src, top), cell, sizes, name)
    Path(dst).write_text(rewrite_cdl(Path(src).read_text(), top, nl))
    return Path(dst)


# Source/drain diffusion, as Magic extracts the cell engine's layouts of these cells
# (ad = W x length, perimeter around it): a terminal on a wired net (a port, a supply, a net
# that gates a device) sits on a contacted diffusion 0.265 um long; one on a net only
# channels share (inside a series stack) on an uncontacted gap 0.165 um long.  The hand CDL
# has no diffusion, and the kit's device wrappers default it to zero; without it a wider
# device loads no node and widening looks free.
SD_CONTACTED = 0.265     # um (licon with its spacing to both gates)
SD_SHARED = 0.165        # um (gap between two gates in one diffusion)


def _sd(nl: cdl.Netlist, net: str, w: float) -> tuple[float, float]:
    wired = net in nl.ports or net in nl.supplies() or any(d.g == net for d in nl.devices)
    if wired:
        return w * SD_CONTACTED, 2 * (w + SD_CONTACTED)
    return w * SD_SHARED, w + 2 * SD_SHARED


def write_sized(nl: cdl.Netlist, path: Path) -> Subckt:
    """``nl`` as an ngspice subcircuit: X cards with plain um W/L and the diffusion area and
    perimeter of each terminal (``SD_CONTACTED`` / ``SD_SHARED``)."""
    lines = [f"* {nl.name}: resized by amrail.char.domino_sizing, diffusion estimated",
             f".subckt {nl.name} " + " ".join(nl.ports)]
    for d in nl.devices:
        (ad, pd), (as_, ps) = _sd(nl, d.d, d.w), _sd(nl, d.s, d.w)
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.6g} l={d.l:.6g} "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    Path(path).write_text("\n".join(lines + [".ends", ""]))
    return parse_subckt(Path(path))


def sized_subckt(cell: str, sizes: Sizes, wd: Path, name: str,
                 mutate: Callable[[cdl.Netlist], cdl.Netlist] | None = None) -> Subckt:
    """Library cell ``cell``'s hand CDL at ``sizes`` as an ngspice subcircuit ``name`` in
    ``wd``; the resized CDL is written beside it (``<name>.cdl``)."""
    src = sized_cdl(CELL_DIR / f"{cell}.cdl", f"amrail__{cell}", part_logic(cell), sizes, wd / f"{name}.cdl", name)
    nl = cdl.read(src, name)
    return write_sized(mutate(nl) if mutate else nl, wd / f"{name}.spice")

# ------------------------------------------------------------------ many points in one deck

# Shared by every point of a deck: the supplies and the held clk / high rail of the noise
# instances.  The swept noise source is *not* shared: a DC sweep holding several points'
# instances jumps as a whole when one of them flips (ngspice restarts the solution), which
# moved the other points' margins to that step (measured: every margin of an 8-point deck
# equal to the first flip's voltage).  Each point gets its own source and its own sweep.
SHARED_NODES = {"0", "vpwr", "n_clk", "n_hi"}
SHARED_SOURCES = {"VPWR", "VCLKN", "VHI"}


FIGURES = ("functional", "t_eval", "t_pre", "energy", "nm", "c_in", "c_clk")


@dataclass
class Point:
    """One library cell (a family's own CDL or one of its parts) at ``sizes``, and its
    figures per corner: ``functional`` (1.0 / 0.0), ``t_eval`` / ``t_pre`` (s, worst over
    codes), ``energy`` (J per cycle, mean over codes), ``nm`` (V, DC noise margin),
    ``c_in`` (F per input rail) and ``c_clk`` (F), as the module docstring defines them."""
    cell: str
    sizes: Sizes
    figs: dict[str, dict] = field(default_factory=dict)       # corner -> figure -> value
    results: dict[str, D.DominoResult] = field(default_factory=dict, repr=False)


def figures_of(r: D.DominoResult, c_in: dict[str, float], c_clk: float) -> dict:
    return {"functional": float(r.functional), "t_eval": r.worst_eval, "t_pre": r.worst_precharge,
            "energy": r.mean_energy, "nm": r.noise_margin, "c_in": c_in, "c_clk": c_clk}


def _extra_measures(cell: Cell, corner: str) -> list[str]:
    """Input-rail and clk charge over one evaluate half-cycle (module docstring: c_in, c_clk)."""
    seq = D.codes(cell)
    half = D.PERIOD / 2
    out = [f"meas tran qclk INTEG i(VCLKF) FROM={half:.5e} TO={D.PERIOD:.5e}"]
    for r in cell.inputs:
        if r == "clk":
            continue
        k = next(i for i, c in enumerate(seq) if c[r])
        t = k * D.PERIOD + half
        out.append(f"meas tran qin_{r} INTEG i(VF_{r}) FROM={t:.5e} TO={t + half:.5e}")
    return out


def _rename(key: str, node: str) -> str:
    return node if node.lower() in SHARED_NODES else f"{key}{node}"


def _rename_el(key: str, name: str) -> str:
    return name if name.upper() in SHARED_SOURCES else f"{name[0]}{key}{name[1:]}"


def _refs(key: str, s: str) -> str:
    s = re.sub(r"\bv\(([^)]+)\)", lambda m: f"v({_rename(key, m.group(1))})", s)
    return re.sub(r"\bi\(([^)]+)\)", lambda m: f"i({_rename_el(key, m.group(1))})", s)


def prefixed(text: str, key: str) -> tuple[list[str], list[str], list[str], list[str]]:
    """One bench deck (:func:`domino.deck`) split and renamed under ``key``: (includes,
    element lines, .nodeset lines, control lines).  Shared sources come back unrenamed
    (the caller keeps one copy)."""
    inc, elems, nodeset, ctl = [], [], [], []
    in_ctl = False
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".control":
            in_ctl = True
        elif head == ".endc":
            in_ctl = False
        elif in_ctl:
            if head == "meas":
                tok[2] = key + tok[2]
                ctl.append(_refs(key, " ".join(tok)))
            else:
                ctl.append(line)
        elif head == ".include":
            inc.append(line)
        elif head == ".nodeset":
            nodeset.append(_refs(key, line))
        elif head[0] in "vc":
            elems.append(" ".join([_rename_el(key, tok[0]), _rename(key, tok[1]), _rename(key, tok[2])] + tok[3:]))
        elif head[0] == "x":
            elems.append(" ".join([_rename_el(key, tok[0])] + [_rename(key, n) for n in tok[1:-1]] + [tok[-1]]))
        else:
            raise ValueError(f"unexpected bench line: {line}")
    return inc, elems, nodeset, ctl


def multi_deck(subs: list[Subckt], cell: Cell, corner: str) -> tuple[str, list[dict]]:
    """One deck with the bench of every subcircuit in ``subs`` (keys ``s0_``, ``s1_``, ...)."""
    incs, elems, nodesets, dc, tran, plans = [], [], [], [], [], []
    shared: dict[str, str] = {}
    for j, sub in enumerate(subs):
        text, plan = D.deck(sub, cell, corner)
        text = text.replace(".endc", "\n".join(_extra_measures(cell, corner)) + "\n.endc")
        inc, el, ns, ctl = prefixed(text, f"s{j}_")
        incs += inc
        for e in el:
            name = e.split()[0]
            if name.upper() in SHARED_SOURCES:
                if shared.setdefault(name.upper(), e) != e:
                    raise ValueError(f"shared source {name} differs between points")
            else:
                elems.append(e)
        nodesets += ns
        analyses = [c for c in ctl if not c.startswith("meas")]
        if j == 0:
            first = analyses
        elif analyses != first:
            raise ValueError("points of one deck must share their analyses (one cell per deck)")
        dc += [c for c in ctl if c.startswith("meas dc")]
        tran += [c for c in ctl if c.startswith("meas tran")]
        plans.append(plan)
    tran_line = next(c for c in first if c.startswith("tran "))
    body = incs + list(shared.values()) + elems + nodesets + [".control"]
    for j in range(len(subs)):        # one DC sweep per point, on the point's own noise source
        tok = next(c for c in first if c.startswith("dc ")).split()
        body.append(" ".join([tok[0], _rename_el(f"s{j}_", tok[1])] + tok[2:]))
        body += [c for c in dc if c.split()[2].startswith(f"s{j}_")]
    body += [tran_line] + tran + [".endc"]
    return "\n".join(body) + "\n", plans


def run_points(points: list[Point], wd: Path | str, corners=tuple(ngspice.CORNERS),
               per_deck: int = 3, jobs: int = 3) -> float:
    """Characterise ``points`` (hand CDL from ``cells/``, resized) at every corner: one deck
    per cell, corner and batch of at most ``per_deck`` points, ``jobs`` ngspice runs at once.
    (Model loading costs ~3 s a deck; the points' own setup and sweeps cost about as much
    each, so batches beyond 2-3 points gain nothing: measured 35 s for 8 and2_d1 points one
    per deck, 32 s two per deck, 62 s eight per deck.)  Returns the summed ngspice seconds
    (each run is one thread: its CPU time)."""
    wd = workdir(wd)
    subs = {}
    for j, p in enumerate(points):
        subs[j] = sized_subckt(p.cell, p.sizes, wd, f"amrail__{p.cell}_p{j}")
    decks = []
    for cell in dict.fromkeys(p.cell for p in points):
        idx = [j for j, p in enumerate(points) if p.cell == cell]
        for b in range(0, len(idx), per_deck):
            for corner in corners:
                decks.append((cell, corner, idx[b:b + per_deck], b // per_deck))

    def go(job):
        cell_name, corner, idx, b = job
        cell = part_logic(cell_name)
        text, plans = multi_deck([subs[j] for j in idx], cell, corner)
        sim = ngspice.simulate(text, corner, wd, f"{cell_name}_{corner}_b{b}")
        v = ngspice.vdd(corner)
        for n, (j, plan) in enumerate(zip(idx, plans)):
            key = f"s{n}_"
            val = {k[len(key):]: x for k, x in sim.values.items() if k.startswith(key)}
            r = D.result(val, plan, subs[j], cell, corner)
            r.seconds, r.log = sim.seconds / len(idx), sim.log
            c_in = {k[4:]: -x / v for k, x in val.items() if k.startswith("qin_")}
            points[j].results[corner] = r
            points[j].figs[corner] = figures_of(r, c_in, -val["qclk"] / v if "qclk" in val else math.nan)
        return sim.seconds

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return sum(ex.map(go, decks))


# ------------------------------------------------------------------ stopped clock

HOLD = 1e-3             # s: clk stopped high this long after the code's evaluate edge
HOLD_T0 = 1e-9          # s: precharge (clk low) before the clk rise
HOLD_TMAX = 1e-6        # s: largest step once the edge is past (leakage-slow)


def hold_deck(subs: list[tuple[Subckt, Cell]], corner: str) -> tuple[str, list[list[tuple]]]:
    """Stopped clock: one instance per (subcircuit, code): precharge for HOLD_T0, then clk and
    the code's high rails rise (SLEW) and stay high for HOLD, the other rails at 0 V (no
    noise).  For every output that must stay low: its highest voltage over the hold (``hx``),
    the lowest voltage of its dynamic node (``hd``) and the time the output first crosses
    VDD/2 (``ht``, absent when it never does)."""
    v = ngspice.vdd(corner)
    ramp = f"PWL(0 0 {HOLD_T0:.5e} 0 {HOLD_T0 + D.SLEW:.5e} {v:g})"
    body = [f".include {s.path}" for s, _ in subs]
    body += [f"VPWR vpwr 0 {v:g}", f"VHCLK h_clk 0 {ramp}", f"VHRAIL h_rail 0 {ramp}"]
    meas, plan = [], []
    window = f"FROM={HOLD_T0 + 0.5e-9:.5e} TO={HOLD_T0 + HOLD:.5e}"
    for j, (sub, cell) in enumerate(subs):
        dyn = output_nodes(sub, cell.outputs)
        rows = []
        for i, code in enumerate(D.codes(cell)):
            key = f"s{j}_{i}"
            conn = dict(D.SUPPLY) | {"clk": "h_clk"} | {o: f"{key}_{o}" for o in cell.outputs}
            conn |= {r: ("h_rail" if code[r] else "0") for r in cell.inputs if r != "clk"}
            body.append(D._inst(sub, conn, f"H{key}").rstrip())
            body += [f"C{key}_{o} {key}_{o} 0 {D.LOAD:g}" for o in cell.outputs]
            low = tuple(o for o, x in D.model(cell, code, 1).items() if not x)
            for o in low:
                meas += [f"meas tran hx{key}_{o} MAX v({key}_{o}) {window}",
                         f"meas tran hd{key}_{o} MIN v(xh{key}.{dyn[o]}) {window}",
                         f"meas tran ht{key}_{o} WHEN v({key}_{o})={v / 2:g} RISE=1"]
            rows.append((key, code, low))
        plan.append(rows)
    ctl = [".control", f"tran 1p {HOLD_T0 + HOLD:.5e} 0 {HOLD_TMAX:.3e}"] + meas + [".endc"]
    return "\n".join(body + ctl) + "\n", plan


def hold_figures(val: dict[str, float], keys: list[str]) -> dict:
    """One cell's stopped-clock figures from the measures of :func:`hold_deck` over its
    (code, output) ``keys``: the highest output that must stay low, the lowest dynamic node
    under it, and how many crossed VDD/2."""
    return {"v_out": max(val[f"hx{k}"] for k in keys),
            "v_dyn": min(val[f"hd{k}"] for k in keys),
            "flips": sum(f"ht{k}" in val for k in keys)}


def hold_run(cells: dict[str, Sizes], wd: Path | str, corners=tuple(ngspice.CORNERS),
             jobs: int = 3) -> tuple[dict[str, dict[str, dict]], float]:
    """The stopped-clock deck (:func:`hold_deck`) for every library cell in ``cells`` at its
    sizes, with its keepers and without them; one deck per corner.  Returns
    ``{"<cell>" or "<cell> (no keeper)": {corner: {"v_out": V, "v_dyn": V, "flips": n}}}``:
    the highest output that must stay low, the lowest dynamic node under it, and how many
    (code, output) cases crossed VDD/2 within HOLD; and the summed ngspice seconds."""
    wd = workdir(wd)
    subs, labels = [], []
    for cell, sizes in cells.items():
        logic = part_logic(cell)
        for tag, mutate in (("", None), ("_nk", D.drop_keepers(logic.outputs))):
            subs.append((sized_subckt(cell, sizes, wd, f"amrail__{cell}_hold{tag}", mutate), logic))
            labels.append(cell + (" (no keeper)" if tag else ""))

    def go(corner):
        text, plan = hold_deck(subs, corner)
        sim = ngspice.simulate(text, corner, wd, f"hold_{corner}")
        val, out = sim.values, {}
        for label, rows in zip(labels, plan):
            out[label] = hold_figures(val, [f"{key}_{o}" for key, _, low in rows for o in low])
        return corner, out, sim.seconds

    res: dict[str, dict[str, dict]] = {}
    cpu = 0.0
    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as ex:
        for corner, out, sec in ex.map(go, corners):
            cpu += sec
            for label, f in out.items():
                res.setdefault(label, {})[corner] = f
    return res, cpu


# ------------------------------------------------------------------ the sizing rule

NM_HEADROOM = 0.10      # V above KEEPER_NM_MIN at every corner (docs/domino.md, "Sizing")
# Least area: a device wider than the largest finger its row holds (route.plan.ROW_W_MAX: the
# engine's template) is folded into two fingers, a column and at least a site more; no
# admissible size needs a second finger
ROW_MAX_UM = {row: w / 1000 for row, w in ROW_W_MAX.items()}
P_ROLES = ("precharge", "keeper", "inv_p")
NM_FLOOR = D.KEEPER_NM_MIN + NM_HEADROOM
# Widen while a step buys e >= 0.25: a 10 % wider device at least 2.5 % faster.  What the
# width costs grows about in proportion (input or clk capacitance, area; measured C_in 0.96 ->
# 1.50 fF from W 0.64 to 1.0), and the stage driving the input slows by about C_in / LOAD
# of its own delay per relative width (0.2 at 0.64 um, 0.3 at 1.0 um): below ~0.25 a
# wider device no longer makes the two stages faster.
E_KNEE = 0.25
KEEPER_W = PFET_W_MIN   # the keeper is weakened by its length, never by width below the minimum
KEEPER_TIE = 0.02       # keeper lengths within 2 % of the fastest count as equally fast


@dataclass
class Row:
    """One value of a swept role with the cell's (family's) figures per corner."""
    value: object               # width (um); (W, L) for the keeper
    sizes: Sizes
    figs: dict[str, dict]       # corner -> figure -> value


def one_finger(s: Sizes) -> bool:
    """Every device fits one finger of its row (ROW_MAX_UM)."""
    return all(s.wl(r)[0] <= ROW_MAX_UM["p" if r in P_ROLES else "n"] + 1e-9 for r in ROLES)


def admissible(row: Row, corners) -> bool:
    """Every device one finger (:func:`one_finger`); functional at every corner, and the
    noise margin at least NM_FLOOR at every corner."""
    return one_finger(row.sizes) and all(row.figs[c]["functional"] == 1.0 and row.figs[c]["nm"] >= NM_FLOOR
                                         for c in corners)


def elasticity(a: Row, b: Row, corner: str, delay: str = "t_eval") -> float:
    """Relative delay (t_eval) gained from ``a`` to the wider ``b`` over the relative width added."""
    ta, tb = a.figs[corner][delay], b.figs[corner][delay]
    return ((ta - tb) / ta) / ((b.value - a.value) / a.value)


def choose_knee(rows: list[Row], corners, delay: str = "t_eval") -> int | None:
    """Index (in ``rows``, sorted by width) of the knee: the narrowest admissible width
    whose step to the next width buys e < E_KNEE at every corner, or whose next width is
    not admissible (or is the last).  None when no width is admissible."""
    for i, r in enumerate(rows):
        if not admissible(r, corners):
            continue
        if i + 1 == len(rows) or not admissible(rows[i + 1], corners):
            return i
        if all(elasticity(r, rows[i + 1], c, delay) < E_KNEE for c in corners):
            return i
    return None


def choose_keeper(rows: list[Row], corners) -> int | None:
    """Index of the keeper: among admissible rows at W = KEEPER_W, the lowest slowest-corner
    t_eval; rows within KEEPER_TIE of it count as equally fast and the longest L among them
    is taken (the weakest keeper, the long-L keeper the library's domino cells carry, for no
    measurable delay)."""
    ok = [i for i, r in enumerate(rows) if r.value[0] == KEEPER_W and admissible(r, corners)]
    if not ok:
        return None
    slow = {i: max(rows[i].figs[c]["t_eval"] for c in corners) for i in ok}
    best = min(slow.values())
    return max((i for i in ok if slow[i] <= best * (1 + KEEPER_TIE)), key=lambda i: rows[i].value[1])


def choose_precharge(rows: list[Row], corners) -> int | None:
    """Index of the narrowest admissible precharge width with t_precharge <= t_eval at every
    corner (the precharge half-cycle then never sets the clock); when no swept width gets
    there, the knee of t_precharge vs width (:func:`choose_knee` on t_precharge)."""
    ok = [i for i, r in enumerate(rows) if admissible(r, corners)]
    fast = [i for i in ok if all(rows[i].figs[c]["t_pre"] <= rows[i].figs[c]["t_eval"] for c in corners)]
    if fast:
        return fast[0]
    return choose_knee(rows, corners, "t_pre")


def choose(stage: str, rows: list[Row], corners) -> int | None:
    if stage == "keeper":
        return choose_keeper(rows, corners)
    if stage == "precharge":
        return choose_precharge(rows, corners)
    return choose_knee(rows, corners)


# ------------------------------------------------------------------ the sweep

STAGES = ("evaluate", "foot", "inv_p", "keeper", "precharge")      # in the order they are chosen
EV_W = (0.42, 0.64, 0.8, 1.0)                     # evaluate nfets (foot tied to them)
FOOT_W = (0.42, 0.64, 1.0)                        # the shared foot, evaluate at its choice
INV_P = (0.42, 0.84, 1.18)                        # inverter p at n 0.42, up to one p-row finger
PRE_W = (0.42, 0.64, 0.84, 1.18)
WIDE_KEEPER = (0.84, 0.15)                        # the strong end: a wider keeper at the shortest L


def keepers_at(*ls: float) -> tuple:
    return tuple((KEEPER_W, l) for l in ls)


# What is swept where (a family, or one part of a family built in parts; its pick sizes the
# whole family).  One point costs ~5 CPU-s per corner for and2 (3 s of it loading the
# models), ~12 s for ao21 (8 codes, 24 noise instances) and ~5 s for a gpk part, and the
# before and after runs of all eight families cost ~360 CPU-s by themselves; so every role
# is swept on and2_d1 (a 3-high y_h stack) and and2_d2 (the unfooted form), and on ao21_d1
# (3-high stacks on both rails) and gpk_d1_p (two 3-high stacks on one node, the heaviest gpk
# part) the two roles the stacks set, evaluate width above the first guess (below it t_eval
# rises steeply: e >= 0.29 measured on every cell) and the keeper near its and2 optimum.
GRIDS = {
    "and2_d1": {"evaluate": EV_W, "foot": FOOT_W, "inv_p": INV_P, "precharge": PRE_W,
                "keeper": keepers_at(0.15, 0.25, 0.35, 0.5, 1.0, 2.0) + (WIDE_KEEPER,)},
    "and2_d2": {"evaluate": EV_W, "inv_p": INV_P[1:], "precharge": (0.42, 0.84, 1.18),
                "keeper": keepers_at(0.25, 0.5, 1.0, 2.0) + (WIDE_KEEPER,)},
    "ao21_d1": {"evaluate": EV_W[1:], "keeper": keepers_at(0.25, 0.5, 1.0)},
    "gpk_d1_p": {"evaluate": EV_W[1:], "keeper": keepers_at(0.25, 0.5, 1.0, 2.0)},
}
# a family with no swept unit for a role takes the pick of its form's reference unit
REFERENCE = {"d1": "and2_d1", "d2": "and2_d2"}


def members(unit: str) -> list[str]:
    """The library cells a swept unit stands for: a family's parts, or the part itself."""
    return parts(unit) if unit in FAMILIES else [unit]


def form(family: str) -> str:
    return family.rsplit("_", 1)[1]


def with_value(sizes: Sizes, stage: str, value) -> Sizes:
    if stage == "evaluate":
        return dataclasses.replace(sizes, ev_w=value, foot_w=value)
    if stage == "keeper":
        return dataclasses.replace(sizes, keep_w=value[0], keep_l=value[1])
    return dataclasses.replace(sizes, **{{"foot": "foot_w", "inv_p": "inv_p", "precharge": "pre_w"}[stage]: value})


def value_of(sizes: Sizes, stage: str):
    return {"evaluate": sizes.ev_w, "foot": sizes.foot_w, "inv_p": sizes.inv_p,
            "keeper": (sizes.keep_w, sizes.keep_l), "precharge": sizes.pre_w}[stage]


def family_figs(points: list[Point], corner: str) -> dict:
    """A family's figures from its parts' at the same sizes: functional when every part is;
    t_eval, t_pre the worst part's; energy the sum (every part runs every cycle); nm the
    lowest; c_in per rail summed over the parts, the heaviest rail; c_clk summed."""
    fs = [p.figs[corner] for p in points]
    rails: dict[str, float] = {}
    for f in fs:
        for r, c in f["c_in"].items():
            rails[r] = rails.get(r, 0.0) + c
    return {"functional": float(all(f["functional"] == 1.0 for f in fs)),
            "t_eval": max(f["t_eval"] for f in fs), "t_pre": max(f["t_pre"] for f in fs),
            "energy": sum(f["energy"] for f in fs), "nm": min(f["nm"] for f in fs),
            "c_in": max(rails.values(), default=math.nan), "c_clk": sum(f["c_clk"] for f in fs)}


@dataclass
class Sweep:
    corners: tuple[str, ...]
    points: dict[tuple[str, Sizes], Point] = field(default_factory=dict)
    rows: dict[str, dict[str, list[Row]]] = field(default_factory=dict)      # family -> stage -> rows
    picked: dict[str, dict[str, int | None]] = field(default_factory=dict)   # family -> stage -> row index
    chosen: dict[str, Sizes] = field(default_factory=dict)                    # family -> sizes
    hold: dict[str, dict[str, dict]] = field(default_factory=dict)
    cpu: float = 0.0              # CPU-s of every simulator run of the sweep
    wall: float = 0.0
    cpu_by: dict[str, float] = field(default_factory=dict)     # step (before, a stage, after, hold) -> CPU-s

    def figs(self, unit: str, sizes: Sizes) -> dict[str, dict]:
        pts = [self.points[(c, sizes)] for c in members(unit)]
        return {c: family_figs(pts, c) for c in self.corners}

    def run(self, wanted: list[tuple[str, Sizes]], wd: Path, per_deck: int, jobs: int) -> None:
        """Characterise the (unit, sizes) pairs not measured yet; their CPU time is booked
        under the folder's name."""
        new = [Point(c, s) for u, s in dict.fromkeys(wanted) for c in members(u) if (c, s) not in self.points]
        c0 = children_cpu()
        if new:
            run_points(new, wd, self.corners, per_deck, jobs)
            self.points |= {(p.cell, p.sizes): p for p in new}
        self.cpu_by[wd.name] = self.cpu_by.get(wd.name, 0.0) + children_cpu() - c0


def sweep(wd: Path | str, families=FAMILIES, grids=GRIDS, corners=tuple(ngspice.CORNERS),
          per_deck: int = 2, jobs: int = 3, hold: bool = True) -> Sweep:
    """Before (FIRST_GUESS) for every family, then the stages in order: each swept unit's
    grid at its family's current sizes, the rule's pick fixed for the stages after; a family
    with no swept unit for the stage takes its form's reference unit's pick.  Then every
    family at its chosen sizes (after), and the stopped-clock deck on the swept units at
    theirs.  ``cpu`` is the CPU time of every simulator run started meanwhile."""
    t0, c0 = time.perf_counter(), children_cpu()
    wd = workdir(wd)
    sw = Sweep(tuple(corners))
    sw.run([(f, FIRST_GUESS) for f in families], wd / "before", per_deck, jobs)
    choice = {f: FIRST_GUESS for f in families}
    for stage in STAGES:
        units = [u for u in grids if stage in grids[u]]
        sw.run([(u, with_value(choice[family_of(u)], stage, v)) for u in units for v in grids[u][stage]],
               wd / stage, per_deck, jobs)
        for u in units:
            rows = [Row(v, with_value(choice[family_of(u)], stage, v), {}) for v in sorted(grids[u][stage])]
            for r in rows:
                r.figs = sw.figs(u, r.sizes)
            i = choose(stage, rows, corners)
            sw.rows.setdefault(u, {})[stage] = rows
            sw.picked.setdefault(u, {})[stage] = i
            if i is not None:
                choice[family_of(u)] = rows[i].sizes
        done = {family_of(u) for u in units}
        for f in families:
            ref = REFERENCE[form(f)]
            if f not in done and family_of(ref) in done:
                choice[f] = with_value(choice[f], stage, value_of(choice[family_of(ref)], stage))
    sw.chosen = choice
    sw.run([(f, choice[f]) for f in families], wd / "after", per_deck, jobs)
    if hold:
        c1 = children_cpu()
        sw.hold, _ = hold_run({u: choice[family_of(u)] for u in grids}, wd / "hold", corners, jobs)
        sw.cpu_by["hold"] = children_cpu() - c1
    sw.cpu, sw.wall = children_cpu() - c0, time.perf_counter() - t0
    return sw


def to_json(sw: Sweep) -> dict:
    """The sweep's measurements (no simulator objects), for :func:`from_json`."""
    return {"corners": list(sw.corners), "cpu": sw.cpu, "wall": sw.wall, "hold": sw.hold, "cpu_by": sw.cpu_by,
            "points": [{"cell": p.cell, "sizes": dataclasses.asdict(p.sizes), "figs": p.figs}
                       for p in sw.points.values()],
            "rows": {f: {st: [dataclasses.asdict(r.sizes) for r in rows] for st, rows in d.items()}
                     for f, d in sw.rows.items()},
            "picked": sw.picked, "chosen": {f: dataclasses.asdict(s) for f, s in sw.chosen.items()}}


def from_json(data: dict) -> Sweep:
    sw = Sweep(tuple(data["corners"]), cpu=data["cpu"], wall=data["wall"], hold=data["hold"],
               cpu_by=data.get("cpu_by", {}))
    for p in data["points"]:
        pt = Point(p["cell"], Sizes(**p["sizes"]), p["figs"])
        sw.points[(pt.cell, pt.sizes)] = pt
    for f, d in data["rows"].items():
        for st, rows in d.items():
            sizes = [Sizes(**s) for s in rows]
            sw.rows.setdefault(f, {})[st] = [Row(value_of(s, st), s, sw.figs(f, s)) for s in sizes]
    sw.picked = data["picked"]
    sw.chosen = {f: Sizes(**s) for f, s in data["chosen"].items()}
    return sw


# ------------------------------------------------------------------ report

def _pair(figs: dict, key: str, scale: float, fmt: str) -> str:
    return " / ".join(format(figs[c][key] * scale, fmt) for c in figs)


def _value(stage: str, v) -> str:
    return f"{v[0]:g}/{v[1]:g}" if stage == "keeper" else f"{v:g}"


def checks(figs: dict) -> list[str]:
    """What the chosen sizes of a cell must meet at every corner: functional, noise margin
    at least NM_FLOOR (empty: met).  No figures at all, or a corner without its functional
    verdict or noise margin, is a failure too."""
    if not figs:
        return ["no figures at any corner"]
    out = []
    for c, f in figs.items():
        if f.get("functional") != 1.0:
            out.append(f"not functional at {c}" if "functional" in f else f"no functional verdict at {c}")
        nm = f.get("nm", math.nan)
        if not nm >= NM_FLOOR:
            out.append(f"noise margin {nm:.3f} V < {NM_FLOOR:.2f} V at {c}")
    return out


def precharge_slower(figs: dict) -> list[str]:
    """The corners where t_precharge > t_eval: the precharge rule's aim, not met (the rule
    then took the knee of t_precharge, :func:`choose_precharge`)."""
    return [c for c, f in figs.items() if not f["t_pre"] <= f["t_eval"]]


def _stage_table(sw: Sweep, family: str, stage: str) -> list[str]:
    rows, pick = sw.rows[family][stage], sw.picked[family][stage]
    cs = sw.corners
    extra = {"keeper": "slowest t_eval / fastest admissible", "precharge": "t_pre <= t_eval"}.get(
        stage, "e to next width")
    head = (f"| {stage} {'W/L' if stage == 'keeper' else 'W'} (um) | t_eval (ps) | t_pre (ps) | "
            f"energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | {extra} | rule |")
    lines = [head, "|" + "---|" * 9]
    best = None
    if stage == "keeper":
        ok = [max(r.figs[c]["t_eval"] for c in cs) for r in rows if r.value[0] == KEEPER_W and admissible(r, cs)]
        best = min(ok) if ok else None
    for i, r in enumerate(rows):
        if stage == "keeper":
            col = (f"{max(r.figs[c]['t_eval'] for c in cs) / best:.3f}" if best else "-")
        elif stage == "precharge":
            col = " / ".join("yes" if r.figs[c]["t_pre"] <= r.figs[c]["t_eval"] else "no" for c in cs)
        else:
            col = (" / ".join(f"{elasticity(r, rows[i + 1], c):.2f}" for c in cs) if i + 1 < len(rows) else "-")
        edge = stage != "keeper" and i == pick and i == len(rows) - 1
        mark = ("**chosen** (widest swept)" if edge else "**chosen**") if i == pick else (
            "" if admissible(r, cs) else "NM < floor" if all(r.figs[c]["functional"] == 1.0 for c in cs)
            else "not functional")
        lines.append(f"| {_value(stage, r.value)} | {_pair(r.figs, 't_eval', 1e12, '.1f')} | "
                     f"{_pair(r.figs, 't_pre', 1e12, '.1f')} | {_pair(r.figs, 'energy', 1e15, '.2f')} | "
                     f"{_pair(r.figs, 'nm', 1, '.3f')} | {_pair(r.figs, 'c_in', 1e15, '.2f')} | "
                     f"{_pair(r.figs, 'c_clk', 1e15, '.2f')} | {col} | {mark} |")
    return lines


def _sizes_row(label: str, s: Sizes, footed: bool) -> str:
    return (f"| {label} | {s.pre_w:g} | {s.ev_w:g} | {s.foot_w if footed else '-'} | "
            f"{s.keep_w:g}/{s.keep_l:g} | {s.inv_n:g}/{s.inv_p:g} |")


def report(sw: Sweep, commit: str | None = None) -> str:
    """The report of ``sw``, headed by the command and ``commit`` (the commit the sweep ran
    at; by default the work tree's now)."""
    commit = commit or revision(ROOT, ["reports/domino_sizing.md"])
    cs = sw.corners
    npts = len(sw.points)
    lines = [
        "# Domino cell sizing", "",
        f"Written by `python -m amrail.char.domino_sizing --report reports/domino_sizing.md` (`make "
        f"sizing`), measured at commit {commit}, from "
        f"{npts} sized cells at {len(cs)} corners ({' and '.join(f'`{c}`' for c in cs)}): ngspice "
        f"{sw.cpu:.0f} CPU-s ({', '.join(f'{k} {v:.0f}' for k, v in sw.cpu_by.items())}; one thread "
        f"a run, at most 3 at once), wall {sw.wall:.0f} s.", "",
        "Each point is a cell's hand CDL (`cells/`) with its devices resized by role "
        "(`src/amrail/char/domino_sizing.py`), each source/drain given the diffusion area and "
        f"perimeter Magic extracts from the cell engine's layouts ({SD_CONTACTED:g} um contacted, "
        f"{SD_SHARED:g} um shared inside a stack), and run through the domino bench "
        "(`amrail.char.domino`: function over every code, t_eval = 50 % clk rise -> 50 % output "
        "rise, t_pre = 50 % clk fall -> 50 % output fall, both worst over codes, energy per cycle "
        "mean over codes, DC noise margin min over (code, low rail)). C_in = charge of the "
        "heaviest input rail over its first evaluate half-cycle / VDD, C_clk the same for clk. "
        "A cell built in parts (one per output) is the sum of its parts: worst delays, lowest "
        "margin, summed energy and clk load, per-rail summed input load. Every figure is given "
        "as " + " / ".join(cs) + ". Wiring capacitance is not in these figures: after "
        "extraction the delays are longer.", "",
        "## The rule", "",
        f"* Admissible: functional, and DC noise margin >= {NM_FLOOR:.2f} V "
        f"(`KEEPER_NM_MIN` {D.KEEPER_NM_MIN:.2f} V + {NM_HEADROOM:.2f} V headroom) at every corner.",
        f"* Evaluate (foot tied), then foot, then inverter p at n {FIRST_GUESS.inv_n:g}: the narrowest "
        f"admissible width whose step to the next swept width buys e < {E_KNEE:g} at every corner, "
        "e = (relative t_eval gained) / (relative width added); or whose next width is not admissible.",
        f"* Keeper: W {KEEPER_W:g}; among admissible lengths the lowest slowest-corner t_eval, lengths "
        f"within {KEEPER_TIE:.0%} of it equal, the longest of those.",
        "* Precharge: the narrowest admissible width with t_pre <= t_eval at every corner; when no "
        "swept width gets there, the knee of t_pre vs width (same e limit).",
        f"* Order: {', '.join(STAGES)}; each pick fixed for the stages after it; a part's pick sizes "
        "its whole family. A role not swept "
        "on a family takes the pick of its form's reference cell ("
        + ", ".join(f"{k.upper()}: {v}" for k, v in REFERENCE.items()) + ").", "",
        "## Chosen sizes (um; L 0.15 but the keeper)", "",
        "| cell | precharge W | evaluate W | foot W | keeper W/L | inverter n/p |", "|---|---|---|---|---|---|",
        _sizes_row("first guess (all)", FIRST_GUESS, True)]
    lines += [_sizes_row(f"{f} ({', '.join(parts(f))})" if parts(f) != [f] else f, s, form(f) == "d1")
              for f, s in sw.chosen.items()]
    lines += ["", "## Before and after", "",
              "| cell | sizes | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | checks |",
              "|---|---|---|---|---|---|---|---|---|"]
    for f, s in sw.chosen.items():
        for label, sz in (("first guess", FIRST_GUESS), ("chosen", s)):
            fg = sw.figs(f, sz)
            bad = checks(fg) + [f"t_pre > t_eval at {c}" for c in precharge_slower(fg)]
            lines.append(f"| {f} | {label} | {_pair(fg, 't_eval', 1e12, '.1f')} | {_pair(fg, 't_pre', 1e12, '.1f')} | "
                         f"{_pair(fg, 'energy', 1e15, '.2f')} | {_pair(fg, 'nm', 1, '.3f')} | "
                         f"{_pair(fg, 'c_in', 1e15, '.2f')} | {_pair(fg, 'c_clk', 1e15, '.2f')} | "
                         f"{'; '.join(bad) if bad else 'met'} |")
    lines += ["", "## Sweeps", ""]
    for f, stages in sw.rows.items():
        for st in stages:
            lines += [f"### {f}: {st}", ""] + _stage_table(sw, f, st) + [""]
    if sw.hold:
        lines += ["## Stopped clock", "",
                  f"clk stopped high for {HOLD * 1e3:g} ms after each code's evaluate edge, inputs "
                  "clean (0 V or VDD), chosen sizes, with the keepers and without them. Highest "
                  "output that must stay low, lowest dynamic node under it, cases whose output crossed "
                  "VDD/2 (all codes).", "",
                  "| cell | keeper | highest low output (mV) | lowest dynamic node (V) | flipped |",
                  "|---|---|---|---|---|"]
        for label, d in sw.hold.items():
            cell, nk = label.split(" ")[0], "(no keeper)" in label
            lines.append(f"| {cell} | {'none' if nk else 'yes'} | "
                         + " / ".join(f"{d[c]['v_out'] * 1e3:.2f}" for c in cs) + " | "
                         + " / ".join(f"{d[c]['v_dyn']:.3f}" for c in cs) + " | "
                         + " / ".join(str(d[c]["flips"]) for c in cs) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amrail.char.domino_sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "domino_sizing"))
    ap.add_argument("--report", help="write the Markdown report here")
    ap.add_argument("--data", help="write the measurements (JSON) here")
    ap.add_argument("--from-data", help="report from measurements written before, no simulation")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (at most 3)")
    a = ap.parse_args(argv)
    if a.from_data:
        data = json.loads(Path(a.from_data).read_text())
        sw, commit = from_json(data), data.get("commit", f"not recorded in {a.from_data}")
    else:
        sw = sweep(a.out, jobs=min(a.jobs, 3))
        commit = revision(ROOT, [a.report] if a.report else [])
        if a.data:
            Path(a.data).write_text(json.dumps(to_json(sw) | {"commit": commit}))
    for f, s in sw.chosen.items():
        bad = checks(sw.figs(f, s)) + [f"t_pre > t_eval at {c}" for c in precharge_slower(sw.figs(f, s))]
        print(f"{f}: {s.label()}" + (f"  [{'; '.join(bad)}]" if bad else ""))
    print(f"ngspice {sw.cpu:.0f} CPU-s, wall {sw.wall:.0f} s")
    if a.report:
        Path(a.report).write_text(report(sw, commit))
        print(f"wrote {a.report}")
    return 0 if all(not checks(sw.figs(f, s)) for f, s in sw.chosen.items()) else 1


if __name__ == "__main__":
    sys.exit(main())
