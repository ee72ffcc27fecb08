"""Worst charge-sharing pairs of a domino cell from its evaluate network, without simulation.

The keeper bench (:mod:`amrail.char.keeper`, test 2) walks every ordered pair (previous code,
code) of a cell's valid codes in one transient: n^2 + 1 evaluates, affordable for the
library's 4-8 codes, not for a cell with 256.  This module ranks the pairs on the
switch-level view of the hand CDL (:mod:`amrail.char.switch`) and hands the few best to the
same bench.

The method (:func:`analyse`, :class:`Model`)
    Capacitance (:func:`capacitance`, fF).  Every source/drain terminal on a net counts its
    estimated diffusion (area and perimeter of :func:`amrail.char.domino_sizing._sd`, the
    estimate the sizing sweep simulates) with the junction and overlap coefficients of the
    kit's ``nfet_01v8`` / ``pfet_01v8`` tt model cards (``COEF``: CJ on the area, CJSW on
    the perimeter off the gate edge, CJSWG + CGDO on the gate edge W); every device the net
    gates adds W x L x eps_ox / TOXE.  Coupling of a switching nfet (:func:`coupling`): half
    its channel (W x L x eps_ox / TOXE) plus its overlap (W x CGDO), into each of its source
    and drain, per VDD of gate swing.

    Net states.  In an evaluate (clk high, the code's rails) the conducting evaluate network
    (:meth:`amrail.char.switch.View.components`) leaves a net low when its component holds
    VGND, high when it holds a dynamic node, a clk-precharged net or VPWR, and keeps its
    value otherwise.  In the precharge (clk and every domino rail low) the nfets gated by
    static nets (the input gate's ``x'``) and single-rail inputs still conduct: first at the
    previous code's single-rail values, then at the next code's (they change mid-precharge,
    :func:`amrail.char.domino.rail_edges`); a component holding a dynamic node or a net that
    a pfet gated by clk ties to VPWR (:func:`precharged_nets`) goes high, one holding VGND
    low, the others keep their value.  A net is *discharged* at the start of code c's
    evaluate after code p when p's evaluate left it low and neither precharge phase pulled
    it high (or a phase grounded it).  A net left floating by p counts as not discharged.

    Shared set of output o in code c (o low in c by the logic model): the nets of o's
    dynamic-node component in c's evaluate.  A component holding VGND is a wiring error (o
    would fire) and raises; one holding VPWR never droops.  Its internal nets that p left
    discharged take charge (C_dis); its dynamic nodes (o's own and, in a Manchester chain,
    the nodes a pass nfet joins to it) and clk-precharged nets give it (C_don).

    Score(p, c, o) = (C_dis + K_p - K_c) / (C_dis + C_don): the node's droop as a fraction
    of VDD in a charge balance where the donors start at VDD and the discharged nets at 0,
    less the charge K_p (fF x VDD) that p's falling gates pulled out of the discharged nets
    at the precharge edge (the coupling of every nfet on in p whose gate is clk or a domino
    rail, per terminal on a discharged shared net), plus the charge K_c that c's rising
    gates push into the discharged nets and the donors.  Exposure(p, c, o): the capacitance
    of the discharged shared nets that p's evaluate joined to a dynamic node that fired
    (as the clock falls the rails are still on while that node's precharge starts).

    Candidates of o: for each code c holding o low, and for each distinct score over the
    codes p, the p of least exposure (then the first in :func:`amrail.char.domino.codes`
    order); these pairs ranked by score (highest first), exposure (least first), the whole
    shared set's capacitance (largest first), then c and p in code order; the first ``k``,
    skipping a pair with the same score, exposure, C_don, discharged nets and shared nets
    as one already taken.  Work: one pass over the n codes for the components, then n^2
    pairs of bitmask operations per output.

    Measured at ss_100C_1v60 on the hand CDLs with the estimated diffusion, by the keeper
    bench.  K_p: ``and2_d1`` y_h in (a_h b_h) -> (a_h b_l) 1.4934 V, in (a_l b_h) -> (a_h b_l)
    1.4987 V (nh discharged in both; two nfets on it turn off at the precharge edge, then
    one).  Exposure: ``ao21_d1`` y_l in (a_h b_h c_l) after (a_l b_l c_h) 1.3368 V, after
    (a_l b_h c_l) 1.3434 V and (a_h b_l c_l) 1.3534 V (one score; the last two fire y_l).
    Agreement: on each output of the twelve library cells the lowest node voltage over the
    candidates is within 0.9 mV of the lowest over every ordered pair
    (``tests/test_sharing.py``); on ``g3_d1_h`` and ``g3_d1_l`` (64 codes; the 4096 ordered
    pairs of :func:`amrail.char.keeper.pair_sequence` walked in eight pieces, each starting
    on the code the one before ends on) the first candidate is the pair with the lowest node
    voltage.  ``reports/sharing.md`` (:func:`main`) holds the whole comparison, at both
    corners, on the library cells and the four 64-code G3 cells, with every output where
    the method does not agree.  :func:`analyse` on a 256-code
    cell: 0.12-0.33 CPU s.

Simulation (:func:`charge_sharing`, :func:`run`)
    :func:`sequence` chains the chosen pairs into a short code sequence where every chosen
    (p, c) is consecutive; the keeper bench then walks that sequence instead of
    :func:`amrail.char.keeper.pair_sequence`, every target's sequence padded to one length
    (its last code repeated) so that the targets share decks.  Every consecutive pair of a
    sequence is measured, the chosen pairs and those that join them.

Every pair in pieces, and the report (:func:`main`)
    ``python -m amrail.char.sharing --out build/sharing --report reports/sharing.md
    [--jobs N]`` (``make sharing``) compares, at every corner of
    :data:`amrail.sim.ngspice.CORNERS`, per output, the lowest dynamic-node voltage over every
    ordered pair with the lowest over the output's own candidates (:func:`compare`, within
    ``AGREE``): on every library domino cell (:func:`library_run`, the keeper bench's own
    walk, as ``tests/test_sharing.py``) and on the 64-code planned cells
    (:func:`pieces_run`): their 4096 ordered pairs in :func:`chained_pieces`, pieces of at
    most ``PIECE_PAIRS`` consecutive pairs of :func:`every_pair`, each piece its own
    transient starting on the code the one before ends on (:func:`piece_problems` checks
    that together they hold every pair once).  It also gives the method's rank of the
    exhaustive worst pair (:func:`rank_of`), the ngspice CPU seconds of each walk and the
    CPU seconds of :func:`analyse` on every planned cell.  :func:`report_problems` checks a
    written report.  The command exits 1 when a comparison does not agree or has no result.
"""
from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .. import cdl
from ..cells.domino import DOMINO, PLANNED, logic_of
from ..logic.functions import Cell
from ..sim import ngspice
from ..verify.tools import children_cpu, revision, workdir
from . import keeper as K
from .keeper import every_pair
from . import switch
from .domino import _fmt_code, codes, model
from .domino_sizing import CELL_DIR, _sd, write_sized

# ------------------------------------------------------------------ capacitance

EPS_OX = 3.9 * 8.854e-3       # fF/um (SiO2)
# Junction and overlap coefficients of the kit's tt model cards (nfet_01v8, pfet_01v8):
# CJ fF/um^2, CJSW fF/um (perimeter off the gate), CJSWG + CGDO fF/um (gate edge), TOXE um.
COEF = {
    "n": {"cj": 1.3397, "cjsw": 0.0367, "cjswg": 0.2382, "cgdo": 0.2449, "tox": 4.148e-3},
    "p": {"cj": 0.7380, "cjsw": 0.0989, "cjswg": 0.2392, "cgdo": 0.0525, "tox": 4.23e-3},
}
K_BEST = 3                    # candidate pairs per output


def capacitance(nl: cdl.Netlist, net: str) -> float:
    """Estimated capacitance of ``net`` (fF): diffusion and overlap of every source/drain on
    it, oxide of every gate on it (module docstring)."""
    c = 0.0
    for d in nl.devices:
        k = COEF[d.kind]
        for term in (d.d, d.s):
            if term == net:
                area, perim = _sd(nl, net, d.w)
                c += area * k["cj"] + max(perim - d.w, 0.0) * k["cjsw"] + d.w * (k["cjswg"] + k["cgdo"])
        if d.g == net:
            c += d.w * d.l * EPS_OX / k["tox"]
    return c


# ------------------------------------------------------------------ results


@dataclass
class Candidate:
    """A (previous code, code) pair for one output that must stay low in ``code``."""
    output: str
    prev: dict
    code: dict
    score: float                 # (C_dis + K_p - K_c) / (C_dis + C_don)
    discharged: tuple            # shared nets ``prev`` leaves discharged
    shared: tuple                # internal nets joined to the node in ``code``
    c_dis: float                 # fF
    c_don: float                 # fF: dynamic nodes and precharged nets of the component
    k_prev: float = 0.0          # fF: coupling of the previous code's falling gates
    k_code: float = 0.0          # fF: coupling of the code's rising gates
    exposure: float = 0.0        # fF: discharged nets the previous code joined to a node that fired

    @property
    def pair(self) -> str:
        return f"({_fmt_code(self.prev)}) -> ({_fmt_code(self.code)})"


@dataclass
class Analysis:
    """The method's result for one cell: ``candidates[o]``, best first."""
    name: str
    outputs: tuple
    n_codes: int
    candidates: dict = field(default_factory=dict)
    seconds: float = 0.0         # CPU seconds of the analysis

    def pairs(self) -> list[tuple[dict, dict]]:
        """Every candidate pair once, in output order then rank."""
        out = []
        for o in self.outputs:
            for c in self.candidates.get(o, []):
                if (c.prev, c.code) not in out:
                    out.append((c.prev, c.code))
        return out

    def best(self, output: str) -> Candidate | None:
        cs = self.candidates.get(output, [])
        return cs[0] if cs else None


# ------------------------------------------------------------------ the method


def _mask(nets, index: dict[str, int]) -> int:
    m = 0
    for n in nets:
        if n in index:
            m |= 1 << index[n]
    return m


def precharged_nets(nl: cdl.Netlist) -> set[str]:
    """Nets a pfet gated by clk ties to VPWR (the dynamic nodes and any precharged stack
    node)."""
    return {d.s if d.d == switch.POWER else d.d for d in nl.devices
            if d.kind == "p" and d.g == "clk" and switch.POWER in (d.d, d.s)}


def coupling(nl: cdl.Netlist, device: str) -> float:
    """Charge (fF x the gate swing) a switching nfet of the evaluate network moves into each
    of its source and drain: half its channel (W x L x eps_ox / TOXE) and its overlap
    (W x CGDO)."""
    d = next(x for x in nl.devices if x.name == device)
    k = COEF[d.kind]
    return d.w * (k["cgdo"] + 0.5 * d.l * EPS_OX / k["tox"])


class Model:
    """The switch-level model of one cell for :func:`analyse` (module docstring): per code,
    the nets its evaluate discharges, the kicks of its switching gates, the shared set of
    each output it holds low; per single-rail value, what each precharge phase does."""

    def __init__(self, nl: cdl.Netlist, cell: Cell, code_list: Sequence[dict] | None = None):
        self.nl, self.cell = nl, cell
        self.view = v = switch.view(nl, cell)
        # every valid code, or the codes the caller gives (an instance's codes in a block)
        self.codes = cs = codes(cell) if code_list is None else list(code_list)
        if not cs:
            raise ValueError(f"{nl.name}: no valid code")
        dyn = self.dyn = set(v.dynamic.values())
        tied = precharged_nets(nl)
        on_network = {n for _, a, _, b, _ in v.network for n in (a, b)}
        for o, d in v.dynamic.items():
            if d not in tied:
                raise ValueError(f"{nl.name}: output {o}: its inverter's input {d} has no pfet gated "
                                 "by clk from VPWR (no dynamic node)")
            if d not in on_network:
                raise ValueError(f"{nl.name}: output {o}: its inverter's input {d} is on no "
                                 "evaluate nfet (no dynamic node)")
        pre = self.pre = tied - dyn
        self.nets = sorted({n for _, a, _, b, _ in v.network for n in (a, b)} | dyn | pre
                           | {switch.GROUND, switch.POWER})
        self.internal = [n for n in self.nets if n not in dyn and n not in (switch.GROUND, switch.POWER)]
        self.index = {n: i for i, n in enumerate(self.internal)}
        self.cap = {n: capacitance(nl, n) for n in self.nets if n not in (switch.GROUND, switch.POWER)}
        self.singles = [s for s in cell.in_single if s in cell.inputs]
        # gates that switch with the clock edges: clk and the domino rails (not the static
        # single-rail inputs nor the nets they drive)
        edge = {"clk"} | {r for r in cell.inputs if r not in self.singles}
        couple = {name: coupling(nl, name) for name, _, g, _, _ in v.network if g in edge}
        self._pre: dict[tuple, tuple[int, int]] = {}
        self.ev_lo, self.ev_fired, self.skey, self.kick, self.shared = [], [], [], [], []
        for c in cs:
            key = tuple(c[s] for s in self.singles)
            self.skey.append(key)
            self.precharge(key)
            groups, root = self._groups({**c, "clk": 1})
            self.ev_lo.append(sum(self._mask(g) for g in groups.values() if switch.GROUND in g))
            self.ev_fired.append(sum(self._mask(g) for g in groups.values()
                                     if switch.GROUND in g and set(g) & dyn))
            # per net: the charge the switching gates of this code move (fF x VDD): the
            # same in at its evaluate edge as out at the precharge edge
            kick: dict[str, float] = {}
            g_val = v.gate_values({**c, "clk": 1})
            for name, a, g, b, _ in v.network:
                if name in couple and g_val[g]:
                    for n in (a, b):
                        kick[n] = kick.get(n, 0.0) + couple[name]
            self.kick.append(kick)
            want = model(cell, c, 1)
            sh = {}
            for o in cell.outputs:
                if want[o]:
                    continue
                g = groups[root[v.dynamic[o]]]
                if switch.GROUND in g:
                    raise ValueError(f"{nl.name}: output {o} must stay low in ({_fmt_code(c)}) but "
                                     f"its dynamic node {v.dynamic[o]} is joined to VGND")
                sh[o] = g
            self.shared.append(sh)
        self._w: dict[int, float] = {}
        self._k: dict[tuple, float] = {}
        self._c: dict[tuple, tuple | None] = {}

    def _mask(self, nets) -> int:
        return _mask(nets, self.index)

    def _groups(self, values: dict[str, int]) -> tuple[dict[str, list[str]], dict[str, str]]:
        sets = self.view.components(values)
        groups: dict[str, list[str]] = {}
        root = {}
        for n in self.nets:
            r = root[n] = sets.find(n)
            groups.setdefault(r, []).append(n)
        return groups, root

    def precharge(self, key: tuple) -> tuple[int, int]:
        """(nets grounded, nets pulled high) by a precharge phase with single-rail values
        ``key``."""
        if key not in self._pre:
            vals = {r: 0 for r in self.cell.inputs} | dict(zip(self.singles, key)) | {"clk": 0}
            lo = hi = 0
            for g in self._groups(vals)[0].values():
                if switch.GROUND in g:
                    lo |= self._mask(g)
                elif set(g) & (self.dyn | self.pre | {switch.POWER}):
                    hi |= self._mask(g)
            self._pre[key] = (lo, hi | self._mask(self.pre))
        return self._pre[key]

    def discharged(self, ip: int, ic: int) -> int:
        """Nets low at the start of code ``ic``'s evaluate after code ``ip`` (bitmask)."""
        lo1, hi1 = self.precharge(self.skey[ip])
        lo2, hi2 = self.precharge(self.skey[ic])
        return (((self.ev_lo[ip] & ~hi1) | lo1) & ~hi2) | lo2

    def nets_of(self, m: int) -> tuple[str, ...]:
        return tuple(n for n, i in self.index.items() if m >> i & 1)

    def weight(self, m: int) -> float:
        """Capacitance (fF) of the nets of mask ``m``."""
        if m not in self._w:
            self._w[m] = sum(self.cap[n] for n in self.nets_of(m))
        return self._w[m]

    def kicked(self, i: int, m: int) -> float:
        """Coupling (fF) of code ``i``'s switching gates onto the nets of mask ``m``."""
        key = (i, m)
        if key not in self._k:
            self._k[key] = sum(self.kick[i].get(n, 0.0) for n in self.nets_of(m))
        return self._k[key]

    def component(self, ic: int, o: str) -> tuple | None:
        """(shared mask, C_don, coupling of ``ic``'s rising gates onto the donors, C_shared)
        of output ``o`` in code ``ic``; None when ``o`` fires in ``ic``.  A component holding
        VPWR has C_don infinite (nothing droops)."""
        key = (ic, o)
        if key not in self._c:
            g = self.shared[ic].get(o)
            if g is None:
                self._c[key] = None
            else:
                inner = self._mask(n for n in g if n not in self.pre)
                donors = [n for n in g if n in self.dyn or n in self.pre]
                don = float("inf") if switch.POWER in g else sum(self.cap[n] for n in donors)
                k_don = sum(self.kick[ic].get(n, 0.0) for n in donors)
                self._c[key] = (inner, don, k_don, self.weight(inner))
        return self._c[key]

    def terms(self, ip: int, ic: int, o: str) -> tuple | None:
        """(score, C_dis, K_prev, K_code, C_don, exposure, discharged mask) of the pair (fF)
        for output ``o`` (module docstring); None when ``o`` fires in ``ic``."""
        comp = self.component(ic, o)
        if comp is None:
            return None
        inner, don, k_don, _ = comp
        d = self.discharged(ip, ic) & inner
        c_dis = self.weight(d)
        k_prev, k_code = self.kicked(ip, d), self.kicked(ic, d) + k_don
        score = (c_dis + k_prev - k_code) / (c_dis + don)
        return score, c_dis, k_prev, k_code, don, self.weight(d & self.ev_fired[ip]), d

    def score(self, ip: int, ic: int, o: str) -> float | None:
        t = self.terms(ip, ic, o)
        return None if t is None else t[0]


def analyse(nl: cdl.Netlist, cell: Cell, k: int = K_BEST) -> Analysis:
    """The ``k`` worst charge-sharing pairs of each output of ``nl`` (the hand CDL of a domino
    cell with the logic ``cell``), by the method of the module docstring.  Raises
    ``ValueError`` (from :class:`Model`) when an output has no dynamic node (the output is
    not driven by one inverter, or that inverter's input has no pfet gated by clk from VPWR
    or is on no evaluate nfet), when an output that must stay low is joined to VGND, or
    when the cell has no valid code."""
    t0 = time.process_time()
    m = Model(nl, cell)
    n = len(m.codes)
    res = Analysis(nl.name, tuple(cell.outputs), n)
    for o in cell.outputs:
        ranked = []
        for ic in range(n):
            comp = m.component(ic, o)
            if comp is None:
                continue
            level: dict[float, tuple] = {}
            for ip in range(n):
                t = m.terms(ip, ic, o)
                s, key = round(t[0], 9), (round(t[5], 9), ip)
                if s not in level or key < level[s]:
                    level[s] = key
            ranked += [(-s, e, -comp[3], ic, ip) for s, (e, ip) in level.items()]
        ranked.sort()
        out, seen = [], set()
        for *_, ic, ip in ranked:
            score, c_dis, k_prev, k_code, don, expo, d = m.terms(ip, ic, o)
            shared = m.nets_of(m.component(ic, o)[0])
            same = (round(score, 9), round(expo, 9), round(don, 9), m.nets_of(d), shared)
            if same in seen:
                continue
            seen.add(same)
            out.append(Candidate(o, m.codes[ip], m.codes[ic], score, m.nets_of(d), shared,
                                 c_dis, don, k_prev, k_code, expo))
            if len(out) == k:
                break
        res.candidates[o] = out
    res.seconds = time.process_time() - t0
    return res


def analyse_file(path: Path | str, top: str, cell: Cell, k: int = K_BEST) -> Analysis:
    """:func:`analyse` on the subcircuit ``top`` of the CDL file ``path``."""
    return analyse(cdl.read(path, top), cell, k)


# ------------------------------------------------------------------ simulation


def sequence(pairs: Sequence[tuple[dict, dict]]) -> list[dict]:
    """A code sequence holding every (previous, code) of ``pairs`` consecutively: pairs are
    chained where one's code is the next one's previous code (the first unused such pair,
    in the order given), else the next unused pair starts after the last code."""
    todo = list(pairs)
    if not todo:
        return []
    seq = list(todo.pop(0))
    while todo:
        nxt = next((i for i, (p, _) in enumerate(todo) if p == seq[-1]), None)
        if nxt is None:
            seq += list(todo.pop(0))
        else:
            seq.append(todo.pop(nxt)[1])
    return seq


def _padded(seqs: Sequence[list]) -> list[list]:
    """Every sequence as long as the longest (its last code repeated): one transient length,
    so the bench puts every target in the same deck."""
    n = max(len(s) for s in seqs)
    return [list(s) + [s[-1]] * (n - len(s)) for s in seqs]


def charge_sharing(targets: Sequence[K.Target], corner: str, wd: Path | str,
                   vm: Sequence[dict[str, float]], pairs: Sequence[Sequence[tuple[dict, dict]]],
                   jobs: int = 1, name: str = "sharing") -> list[K.Sharing]:
    """The keeper bench's charge-sharing test (:func:`amrail.char.keeper.charge_sharing`) on
    every target, walking :func:`sequence` of its ``pairs`` instead of every ordered pair."""
    if len(pairs) != len(targets) or any(not p for p in pairs):
        raise ValueError("charge_sharing: one non-empty list of pairs per target")
    wd = workdir(wd)
    ps = K._probes(targets, wd)
    seqs = _padded([sequence(p) for p in pairs])
    val, secs, _ = K._sharing_run(ps, corner, wd, f"{name}_{corner}", jobs, seqs)
    return [K._sharing(p, val, corner, m, secs, s) for p, m, s in zip(ps, vm, seqs)]


def run(targets: Sequence[K.Target], corner: str, wd: Path | str,
        pairs: Sequence[Sequence[tuple[dict, dict]]], **kw) -> list[K.Keeper]:
    """Every keeper test (:func:`amrail.char.keeper.run`, same keywords) with the charge
    sharing walking :func:`sequence` of each target's ``pairs``."""
    if len(pairs) != len(targets) or any(not p for p in pairs):
        raise ValueError("run: one non-empty list of pairs per target")
    return K.run(targets, corner, wd, sequences=_padded([sequence(p) for p in pairs]), **kw)


def cases_of(s: K.Sharing, pairs: Sequence[tuple[dict, dict]]) -> list[K.ShareCase]:
    """The cases of ``s`` whose (previous, code) is one of ``pairs``."""
    return [c for c in s.cases if (c.prev, c.code) in list(pairs)]


# ------------------------------------------------------------------ every ordered pair, in pieces

# Ordered pairs per piece of the exhaustive walk on a cell with many codes.  Measured on
# g3_d1_h at ss_100C_1v60: the whole walk (4096 pairs, 8.2 us) aborted with "Timestep too
# small" 7.65 us in, after 196 CPU s; eight pieces of 512 pairs (1.0 us each) ran.
PIECE_PAIRS = 512


def chained_pieces(cs: Sequence, max_pairs: int = PIECE_PAIRS) -> list[list]:
    """:func:`every_pair` of the codes ``cs`` cut into pieces of at most ``max_pairs``
    consecutive pairs, each starting on the code the one before ends on: together the pieces
    hold every ordered pair once (a piece's pairs are its consecutive codes)."""
    if max_pairs < 1:
        raise ValueError(f"chained_pieces: max_pairs {max_pairs} < 1")
    walk = every_pair(cs)
    n = len(walk) - 1
    k = -(-n // max_pairs) if n > 0 else 0
    size = -(-n // k) if k else 0          # as even as the pieces can be
    return [walk[i:i + size + 1] for i in range(0, n, size)] if k else []


def _key(code) -> tuple:
    return tuple(sorted(code.items())) if isinstance(code, dict) else (code,)


def piece_problems(pieces: Sequence[Sequence], cs: Sequence, max_pairs: int | None = None) -> list[str]:
    """What keeps ``pieces`` from holding every ordered pair of the codes ``cs`` exactly once
    (a pair held twice or never, a code not in ``cs``, a piece of more than ``max_pairs``
    pairs); empty when they do."""
    known = {_key(c): c for c in cs}
    held: dict[tuple, int] = {}
    out = []
    for i, s in enumerate(pieces):
        if len(s) < 2:
            out.append(f"piece {i}: {len(s)} code(s), no pair")
        if max_pairs is not None and len(s) - 1 > max_pairs:
            out.append(f"piece {i}: {len(s) - 1} pairs > {max_pairs}")
        for c in s:
            if _key(c) not in known:
                out.append(f"piece {i}: {c} is not one of the codes")
        for p, c in zip(s, s[1:]):
            held[(_key(p), _key(c))] = held.get((_key(p), _key(c)), 0) + 1
    for a in known:
        for b in known:
            n = held.get((a, b), 0)
            if n != 1:
                out.append(f"pair ({_fmt_code(known[a]) if isinstance(known[a], dict) else known[a]}) -> "
                           f"({_fmt_code(known[b]) if isinstance(known[b], dict) else known[b]}) "
                           f"held {n} times")
    return out


def every_pair_sharing(target: K.Target, corner: str, wd: Path | str, jobs: int = 1,
                       max_pairs: int = PIECE_PAIRS, name: str = "every") -> K.Sharing:
    """The keeper bench's charge-sharing test over every ordered pair of ``target``'s codes,
    walked as :func:`chained_pieces` (one transient, one deck, per piece; up to ``jobs`` at a
    time); the pieces' cases together, ``seconds`` the summed ngspice wall seconds.  Raises
    ``ValueError`` when the pieces do not hold every pair once."""
    cs = codes(target.cell)
    pieces = chained_pieces(cs, max_pairs)
    bad = piece_problems(pieces, cs, max_pairs)
    if bad:
        raise ValueError(f"{target.name}: the pieces do not hold every ordered pair once: "
                         + "; ".join(bad[:5]) + (f" (and {len(bad) - 5} more)" if len(bad) > 5 else ""))
    wd = workdir(wd)
    ps = K._probes([target] * len(pieces), wd)

    def one(i: int):
        return K._sharing_run([ps[i]], corner, wd, f"{name}_{corner}_p{i}", 1, [pieces[i]])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(one, range(len(pieces))))
    v = ngspice.vdd(corner)
    out = K.Sharing(target.name, corner, v, tuple(target.cell.outputs), {},
                    seconds=sum(s for _, s, _ in res))
    for p, (val, secs, _), seq in zip(ps, res, pieces):
        part = K._sharing(p, val, corner, {}, secs, seq)
        out.cases += part.cases
        out.fired += part.fired
        out.missing += part.missing
    return out


# ------------------------------------------------------------------ the method's order of every pair


def order_key(m: Model, ip: int, ic: int, o: str) -> tuple | None:
    """The key :func:`analyse` ranks the pair (``ip``, ``ic``) of output ``o`` by (score
    highest first, exposure least first, the shared set's capacitance largest first); None
    when ``o`` fires in ``ic``."""
    comp = m.component(ic, o)
    if comp is None:
        return None
    t = m.terms(ip, ic, o)
    return (-round(t[0], 9), round(t[5], 9), -round(comp[3], 9))


def rank_of(m: Model, o: str, prev: dict, code: dict) -> tuple[int, int]:
    """(rank, ties) of the pair (``prev``, ``code``) among every ordered pair holding ``o``
    low, in the method's order (:func:`order_key`): rank = 1 + the pairs the method puts
    strictly ahead of it, ties = the pairs with its key (itself included)."""
    n = len(m.codes)
    mine = order_key(m, m.codes.index(prev), m.codes.index(code), o)
    if mine is None:
        raise ValueError(f"{o} fires in ({_fmt_code(code)})")
    ahead = ties = 0
    for ic in range(n):
        for ip in range(n):
            k = order_key(m, ip, ic, o)
            if k is None:
                continue
            ahead += k < mine
            ties += k == mine
    return 1 + ahead, ties


# ------------------------------------------------------------------ the comparison

# Agreement of the lowest node voltages (V), as tests/test_sharing.py: the bench's own step
# error is 1.5 mV (amrail.char.keeper.SHARE_TMAX); one pair measured in two sequences
# differed by up to 0.9 mV (gpk_d1_p, the history of the nets the previous code leaves
# floating).
AGREE = 2e-3


@dataclass
class Row:
    """One output of one cell at one corner: the worst pair of the exhaustive walk against
    the worst of the method's candidates for that output, walked by the same bench."""
    cell: str
    corner: str
    output: str
    every_pair: str = ""
    every_min: float = float("nan")        # V
    method_pair: str = ""
    method_index: int = 0                  # 1-based among the output's candidates
    method_min: float = float("nan")       # V
    rank: int = 0                          # the method's rank of the exhaustive worst pair
    ties: int = 0
    every_cand_min: float = float("nan")   # V: the lowest over the candidates in the exhaustive walk
    problem: str = ""                      # why there is no result

    @property
    def diff_mv(self) -> float:
        return (self.method_min - self.every_min) * 1e3

    @property
    def verdict(self) -> str:
        d = self.diff_mv
        if self.problem or d != d:
            return "no result"
        return "agree" if abs(round(d, 2)) <= AGREE * 1e3 else "DISAGREE"   # as printed


def compare(name: str, corner: str, cell: Cell, every: K.Sharing, chosen: K.Sharing,
            a: Analysis, m: Model) -> list[Row]:
    """Per output of ``cell``: the exhaustive walk's worst pair (``every``) against the worst
    of the output's own candidates (``a``) in the method's walk (``chosen``)."""
    cs = codes(cell)
    want = sum(len(K.low_outputs(cell, x)) for x in cs) * len(cs)
    rows = []
    for o in cell.outputs:
        r = Row(name, corner, o)
        rows.append(r)
        probs = [f"exhaustive walk: {x}" for x in every.missing] + [f"method walk: {x}" for x in chosen.missing]
        if len(every.cases) != want and not every.missing:
            probs.append(f"exhaustive walk: {len(every.cases)} cases, {want} wanted")
        own = [(c.prev, c.code) for c in a.candidates.get(o, [])]
        mine = [x for x in chosen.cases if x.output == o and (x.prev, x.code) in own]
        we = every.worst(o)
        if we is None:
            probs.append(f"no exhaustive case holds {o} low")
        if not mine:
            probs.append(f"no candidate of {o} measured")
        if we is not None:
            r.every_pair, r.every_min = we.pair, we.node_min
            r.rank, r.ties = rank_of(m, o, we.prev, we.code)
        if mine:
            wm = min(mine, key=lambda x: x.node_min)
            r.method_pair, r.method_min = wm.pair, wm.node_min
            r.method_index = own.index((wm.prev, wm.code)) + 1
        there = [x.node_min for x in every.cases if x.output == o and (x.prev, x.code) in own]
        if there:
            r.every_cand_min = min(there)
        r.problem = "; ".join(probs[:3])
    return rows


def _target(name: str, wd: Path) -> tuple[K.Target, cdl.Netlist, Cell]:
    nl = cdl.read(CELL_DIR / f"{name}.cdl", f"amrail__{name}")
    cell = logic_of(name)
    return K.Target(write_sized(nl, wd / f"{name}.spice"), cell, name), nl, cell


def _said(exc: Exception) -> str:
    """The first line of an error, with the repository's location left out."""
    line = f"{type(exc).__name__}: {exc}".splitlines()[0]
    return line.replace(str(CELL_DIR.parent) + "/", "").replace(str(CELL_DIR.parent), ".")


@dataclass
class Run:
    """One comparison run: its rows, the ngspice CPU seconds of each walk, its wall seconds."""
    label: str
    corner: str
    rows: list = field(default_factory=list)
    cpu_every: float = 0.0
    cpu_method: float = 0.0
    wall: float = 0.0
    pairs: int = 0                         # ordered pairs of the exhaustive walk
    pieces: int = 1
    candidates: int = 0                    # pairs the method's walk holds (its candidates)
    error: str = ""


def library_run(names: Sequence[str], corner: str, wd: Path | str, jobs: int = 1) -> Run:
    """The comparison on cells ``names`` at ``corner`` as ``tests/test_sharing.py`` makes
    it: hand CDL with the estimated diffusion, the keeper bench's own walk over every ordered
    pair (:func:`amrail.char.keeper.charge_sharing`) against the method's candidates walked
    by :func:`charge_sharing`; the two walks one after the other."""
    wd = workdir(wd)
    run_ = Run("library", corner)
    t0 = time.perf_counter()
    try:
        ts, an, ms = [], [], []
        for n in names:
            t, nl, cell = _target(n, wd)
            ts.append(t)
            an.append(analyse(nl, cell))
            ms.append(Model(nl, cell))
        none = [{} for _ in ts]
        c0 = children_cpu()
        every = K.charge_sharing(ts, corner, wd / "every", none, jobs)
        c1 = children_cpu()
        chosen = charge_sharing(ts, corner, wd / "method", none, [a.pairs() for a in an], jobs)
        c2 = children_cpu()
        run_.cpu_every, run_.cpu_method = c1 - c0, c2 - c1
        run_.pairs = sum(len(codes(t.cell)) ** 2 for t in ts)
        run_.candidates = sum(len(a.pairs()) for a in an)
        for t, e, c, a, m in zip(ts, every, chosen, an, ms):
            run_.rows += compare(t.name, corner, t.cell, e, c, a, m)
    except Exception as exc:  # reported as a failed comparison, never skipped
        run_.error = _said(exc)
    run_.wall = time.perf_counter() - t0
    return run_


def pieces_run(name: str, corner: str, wd: Path | str, jobs: int = 1,
               max_pairs: int = PIECE_PAIRS) -> Run:
    """The comparison on cell ``name`` at ``corner`` with the exhaustive walk in
    :func:`chained_pieces` (:func:`every_pair_sharing`), then the method's walk."""
    wd = workdir(wd)
    run_ = Run(name, corner)
    t0 = time.perf_counter()
    try:
        t, nl, cell = _target(name, wd)
        a, m = analyse(nl, cell), Model(nl, cell)
        n = len(codes(cell))
        run_.pairs, run_.pieces = n * n, len(chained_pieces(codes(cell), max_pairs))
        run_.candidates = len(a.pairs())
        c0 = children_cpu()
        every = every_pair_sharing(t, corner, wd / "every", jobs, max_pairs)
        c1 = children_cpu()
        (chosen,) = charge_sharing([t], corner, wd / "method", [{}], [a.pairs()], jobs)
        c2 = children_cpu()
        run_.cpu_every, run_.cpu_method = c1 - c0, c2 - c1
        run_.rows = compare(name, corner, cell, every, chosen, a, m)
    except Exception as exc:  # reported as a failed comparison, never skipped
        run_.error = _said(exc)
    run_.wall = time.perf_counter() - t0
    return run_


@dataclass
class Timing:
    """The method's analysis (no simulation) on one planned cell."""
    cell: str
    codes: int = 0
    outputs: tuple = ()
    seconds: float = float("nan")          # CPU seconds of :func:`analyse`
    candidates: int = 0
    error: str = ""


def method_times(names: Sequence[str]) -> list[Timing]:
    """:func:`analyse` on each cell's hand CDL, its CPU seconds (the analysis alone)."""
    out = []
    for n in names:
        t = Timing(n)
        try:
            cell = logic_of(n)
            a = analyse(cdl.read(CELL_DIR / f"{n}.cdl", f"amrail__{n}"), cell)
            t.codes, t.outputs, t.seconds, t.candidates = a.n_codes, a.outputs, a.seconds, len(a.pairs())
        except Exception as exc:  # reported, never skipped
            t.error = _said(exc)
        out.append(t)
    return out


def sixty_four() -> list[str]:
    """The planned cells with 64 valid codes (the G3 gates)."""
    return [n for n in sorted(PLANNED) if len(codes(logic_of(n))) == 64]


# ------------------------------------------------------------------ the report

LIBRARY_TITLE = "Library cells at {corner}"
PIECES_TITLE = "64-code planned cells at {corner}"
TIMES_TITLE = "The method's CPU time per planned cell"
COLUMNS = ("cell", "output", "exhaustive worst pair", "node min (V)", "method's worst candidate",
           "candidate", "its node min (V)", "difference (mV)", "rank of the exhaustive worst",
           "candidates in the exhaustive walk (V)", "verdict")


def _expected(names: Sequence[str]) -> list[tuple[str, str]]:
    return [(n, o) for n in names for o in logic_of(n).outputs]


def _rows_of(run_: Run, names: Sequence[str]) -> list[Row]:
    """The run's rows, one per (cell, output) of ``names``; those it lacks have its error."""
    got = {(r.cell, r.output): r for r in run_.rows}
    return [got.get((n, o)) or Row(n, run_.corner, o, problem=run_.error or "not measured")
            for n, o in _expected(names)]


def _cell_row(r: Row) -> str:
    rank = "" if not r.rank else str(r.rank) if r.ties <= 1 else f"{r.rank}-{r.rank + r.ties - 1} ({r.ties} tied)"
    v = (lambda x: "" if x != x else f"{x:.4f}")
    d = "" if r.diff_mv != r.diff_mv else f"{r.diff_mv:+.2f}"
    verdict = r.verdict + (f": {r.problem}" if r.problem else "")
    return (f"| {r.cell} | {r.output} | {r.every_pair} | {v(r.every_min)} | {r.method_pair} | "
            f"{('#' + str(r.method_index)) if r.method_index else ''} | {v(r.method_min)} | {d} | {rank} | "
            f"{v(r.every_cand_min)} | {verdict} |")


def _table(rows: Sequence[Row]) -> list[str]:
    return ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)] + [_cell_row(r) for r in rows]


def verdict_line(rows: Sequence[Row]) -> str:
    """One line: which comparisons agree and which do not (or have no result)."""
    bad = [r for r in rows if r.verdict != "agree"]
    lib = sorted({r.cell for r in rows if r.cell in DOMINO})
    big = sorted({r.cell for r in rows if r.cell not in DOMINO})
    corners = sorted({r.corner for r in rows})
    if not bad:
        return (f"Verdict: every comparison agrees within {AGREE * 1e3:g} mV: {len(rows)} (cell, output, "
                f"corner) comparisons, the {len(lib)} library cells and the 64-code cells "
                f"{', '.join(big)}, at {' and '.join(corners)}.")
    dis = [r for r in bad if r.verdict == "DISAGREE"]
    none = [r for r in bad if r.verdict != "DISAGREE"]
    parts = [f"Verdict: {len(rows) - len(bad)} of {len(rows)} (cell, output, corner) comparisons agree "
             f"within {AGREE * 1e3:g} mV"]
    if dis:
        parts.append("they DISAGREE on " + ", ".join(f"{r.cell} {r.output} {r.corner} ({r.diff_mv:+.2f} mV)"
                                                    for r in dis))
    if none:
        parts.append("NO RESULT for " + ", ".join(f"{r.cell} {r.output} {r.corner}" for r in none))
    agree_cells = sorted({r.cell for r in rows} - {r.cell for r in bad})
    parts.append("every output of " + (", ".join(agree_cells) if agree_cells else "no cell")
                 + " agrees at every corner")
    return "; ".join(parts) + "."


def report(lib: dict[str, Run], big: dict[str, dict[str, Run]], times: Sequence[Timing],
           command: str, commit: str, total: dict[str, float], jobs: int) -> str:
    """The report's text: ``lib[corner]`` the library runs, ``big[cell][corner]`` the 64-code
    runs, ``times`` the method's analysis per planned cell; ``total`` the whole command's
    wall, CPU and ngspice seconds."""
    corners = list(lib)
    big_names = list(big)
    all_rows = ([r for c in corners for r in _rows_of(lib[c], list(DOMINO))]
                + [r for c in corners for n in big_names for r in _rows_of(big[n][c], [n])])
    out = [
        "# Charge sharing: the method's candidates against every ordered pair", "",
        f"Written by `{command}` at commit {commit}. Whole command: wall {total['wall']:.0f} s, "
        f"CPU {total['cpu']:.0f} s (ngspice {total['ngspice']:.0f} s, one thread a run, at most "
        f"{jobs} at once).", "",
        verdict_line(all_rows), "",
        "## The method", "",
        "`amrail.char.sharing` (its module docstring gives the method in full) ranks the (previous "
        "code, code) pairs of each output without simulation.  On the switch-level view of the "
        "hand CDL it finds, for each code that holds the output low, the nets joined to the "
        "output's dynamic node, and which of them the previous code's evaluate left discharged "
        "through both precharge phases; it scores the pair by the charge balance "
        "(C_dis + K_p - K_c) / (C_dis + C_don), the capacitances estimated from the sizing "
        "sweep's diffusion estimate and the kit's tt model coefficients.  Its candidates are the "
        f"first {K_BEST} pairs per output by score, then exposure, then the shared set's "
        "capacitance.  The same code and constants on every cell; nothing is set per cell.", "",
        "The bench: the keeper bench's charge-sharing test (`amrail.char.keeper`, test 2: 2 ns "
        f"cycles, largest step {K.SHARE_TMAX * 1e12:.0f} ps) on each cell's hand CDL with the "
        "estimated diffusion (`amrail.char.domino_sizing.write_sized`).  Exhaustive: every ordered "
        "pair of codes; the library cells in the bench's own walk (`keeper.pair_sequence`, as "
        "`tests/test_sharing.py`), the 64-code cells in `chained_pieces` of at most "
        f"{PIECE_PAIRS} pairs, each piece its own transient starting on the code the one before "
        "ends on.  The method: the candidates of every output chained by `sequence` into one "
        "walk of the same bench.  Per output: the exhaustive walk's lowest dynamic-node voltage "
        "and its pair; the lowest over the output's own candidates in the method's walk "
        "(candidate = its place in the method's list); difference = method - exhaustive; "
        f"agree when |difference| <= {AGREE * 1e3:g} mV.  Rank: the place of the exhaustive worst "
        "pair among every ordered pair holding the output low in the method's order (a range "
        "when pairs tie on score, exposure and shared capacitance).  Candidates in the exhaustive "
        "walk: the lowest node voltage over the output's own candidates as the exhaustive walk "
        "measured them (the same pairs, in the other walk's history).", "",
    ]
    for c in corners:
        r = lib[c]
        out += [f"## {LIBRARY_TITLE.format(corner=c)}", "",
                f"The {len(DOMINO)} library domino cells (`amrail.cells.domino.DOMINO`): {r.pairs} ordered "
                f"pairs; the method's walk holds {r.candidates} candidate pairs.  ngspice CPU: "
                f"exhaustive walk {r.cpu_every:.1f} s, method's walk {r.cpu_method:.1f} s; wall {r.wall:.1f} s."
                + (f"  **No result: {r.error}**" if r.error else ""), ""]
        out += _table(_rows_of(r, list(DOMINO))) + [""]
    for c in corners:
        out += [f"## {PIECES_TITLE.format(corner=c)}", "",
                "The planned cells with 64 valid codes (`amrail.cells.domino.PLANNED`), every ordered "
                "pair in chained pieces.", ""]
        out += _table([x for n in big_names for x in _rows_of(big[n][c], [n])]) + [""]
        out += ["| cell | ordered pairs | pieces | exhaustive walk ngspice CPU (s) | method's walk "
                "ngspice CPU (s) | candidate pairs | wall (s) | run |", "|---|---|---|---|---|---|---|---|"]
        for n in big_names:
            r = big[n][c]
            out.append(f"| {n} | {r.pairs} | {r.pieces} | {r.cpu_every:.1f} | {r.cpu_method:.1f} | "
                       f"{r.candidates} | {r.wall:.1f} | {'no result: ' + r.error if r.error else 'ran'} |")
        out.append("")
    out += [f"## {TIMES_TITLE}", "",
            "`analyse` on each planned cell's hand CDL (`amrail.cells.domino.PLANNED`), no simulation: "
            "the CPU seconds of the analysis alone, one run each.", "",
            "| cell | codes | outputs | candidate pairs | analysis CPU (s) |", "|---|---|---|---|---|"]
    for t in times:
        if t.error:
            out.append(f"| {t.cell} | | | | no result: {t.error} |")
        else:
            out.append(f"| {t.cell} | {t.codes} | {' '.join(t.outputs)} | {t.candidates} | {t.seconds:.3f} |")
    return "\n".join(out) + "\n"


def _sections(text: str) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    cur = None
    for line in text.splitlines():
        if line.startswith("## "):
            cur = line[3:].strip()
            out[cur] = []
        elif cur is not None:
            out[cur].append(line)
    return out


def _table_rows(lines: Sequence[str]) -> list[dict[str, str]]:
    """The rows of the first table in ``lines`` with the columns ``COLUMNS``, as dicts."""
    rows, head = [], None
    for line in lines:
        if not line.startswith("|"):
            if head is not None and rows:
                break
            continue
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if head is None:
            if tuple(cells) == COLUMNS:
                head = cells
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        rows.append(dict(zip(head, cells)) if len(cells) == len(head) else {"_bad": line})
    return rows


def _num(s: str) -> float:
    try:
        return float(s)
    except ValueError:
        return float("nan")


def report_problems(text: str, corners: Sequence[str] | None = None,
                    planned: Sequence[str] | None = None) -> list[str]:
    """Findings on a report of this command (empty = none): its head (command and commit);
    at every corner a library section with one row per library cell and output, each within
    ``AGREE`` (difference consistent with its two node voltages, verdict "agree"); a 64-code
    section with one row per cell and output of ``planned`` (default :func:`sixty_four`), its
    verdict consistent with its figures (a stated disagreement is a figure, not a finding);
    the CPU section with every planned cell; a verdict line naming every comparison that
    does not agree."""
    corners = list(ngspice.CORNERS) if corners is None else list(corners)
    planned = sixty_four() if planned is None else list(planned)
    found = []
    if not re.search(r"^Written by `python -m amrail\.char\.sharing[^`]*` at commit [0-9a-f]{4,}", text, re.M):
        found.append("head: no 'Written by `python -m amrail.char.sharing ...` at commit <hash>' line")
    verdicts = [ln for ln in text.splitlines() if ln.startswith("Verdict: ")]
    if len(verdicts) != 1:
        found.append(f"{len(verdicts)} verdict lines, one wanted")
    vline = verdicts[0] if verdicts else ""
    secs = _sections(text)
    not_agree = []

    def check(title: str, names: Sequence[str], strict: bool):
        if title not in secs:
            found.append(f"section '{title}' missing")
            return
        rows = _table_rows(secs[title])
        if not rows:
            found.append(f"{title}: no table")
            return
        seen: dict[tuple, int] = {}
        for r in rows:
            if "_bad" in r:
                found.append(f"{title}: row not of the table: {r['_bad']}")
                continue
            key = (r["cell"], r["output"])
            seen[key] = seen.get(key, 0) + 1
            who = f"{title}: {r['cell']} {r['output']}"
            if key not in set(_expected(names)):
                found.append(f"{who}: not a cell output of this section")
                continue
            ve, vm, d = _num(r["node min (V)"]), _num(r["its node min (V)"]), _num(r["difference (mV)"])
            verdict = r["verdict"].split(":")[0].strip()
            if verdict != "agree":
                not_agree.append((r["cell"], r["output"], title.split(" at ")[-1]))
            if ve != ve or vm != vm or d != d:
                found.append(f"{who}: no result ({r['verdict']})")
                continue
            if abs(d - (vm - ve) * 1e3) > 0.11:
                found.append(f"{who}: difference {d:+.2f} mV but the node voltages differ by "
                             f"{(vm - ve) * 1e3:+.2f} mV")
            ok = abs(d) <= AGREE * 1e3
            if ok != (verdict == "agree") or verdict not in ("agree", "DISAGREE"):
                found.append(f"{who}: verdict '{verdict}' with a difference of {d:+.2f} mV")
            elif strict and not ok:
                found.append(f"{who}: {d:+.2f} mV, beyond {AGREE * 1e3:g} mV")
        for key in _expected(names):
            if seen.get(key, 0) != 1:
                found.append(f"{title}: {key[0]} {key[1]}: {seen.get(key, 0)} rows, one wanted")

    for c in corners:
        check(LIBRARY_TITLE.format(corner=c), list(DOMINO), True)
        check(PIECES_TITLE.format(corner=c), planned, False)
    if TIMES_TITLE not in secs:
        found.append(f"section '{TIMES_TITLE}' missing")
    else:
        listed = {ln.split("|")[1].strip(): ln for ln in secs[TIMES_TITLE] if ln.startswith("| ")}
        for n in sorted(PLANNED):
            if n not in listed:
                found.append(f"{TIMES_TITLE}: {n} missing")
            elif _num(listed[n].strip().strip("|").split("|")[-1]) != _num(listed[n].strip().strip("|").split("|")[-1]):
                found.append(f"{TIMES_TITLE}: {n}: no CPU time")
    if vline:
        if not_agree:
            if vline.startswith("Verdict: every comparison agrees"):
                found.append("the verdict line says every comparison agrees; "
                             + ", ".join(" ".join(x) for x in not_agree) + " do(es) not")
            for cell, o, corner in not_agree:
                if f"{cell} {o} {corner}" not in vline:
                    found.append(f"the verdict line does not name {cell} {o} {corner}")
        elif not vline.startswith("Verdict: every comparison agrees"):
            found.append("every row agrees but the verdict line does not say so")
    return found


# ------------------------------------------------------------------ command


def _shown(p: Path) -> str:
    try:
        return Path(p).resolve().relative_to(CELL_DIR.parent).as_posix()
    except ValueError:
        return str(p)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m amrail.char.sharing",
                                 description="The charge-sharing method against every ordered pair "
                                             "(reports/sharing.md)")
    ap.add_argument("--out", type=Path, default=CELL_DIR.parent / "build" / "sharing")
    ap.add_argument("--report", type=Path, required=True)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (one thread each)")
    a = ap.parse_args(argv)
    jobs = max(1, a.jobs)
    command = (f"python -m amrail.char.sharing --out {_shown(a.out)} --report {_shown(a.report)} "
               f"--jobs {a.jobs}")
    commit = revision(CELL_DIR.parent)
    t0, p0, c0 = time.perf_counter(), time.process_time(), children_cpu()
    times = method_times(sorted(PLANNED))
    corners = list(ngspice.CORNERS)
    lib, big = {}, {n: {} for n in sixty_four()}
    for c in corners:
        lib[c] = library_run(list(DOMINO), c, a.out / c / "library", jobs)
        print(f"library {c}: {lib[c].error or 'ran'} ({lib[c].wall:.0f} s)", flush=True)
    for n in big:
        for c in corners:
            big[n][c] = pieces_run(n, c, a.out / c / n, jobs)
            print(f"{n} {c}: {big[n][c].error or 'ran'} ({big[n][c].wall:.0f} s)", flush=True)
    ng = children_cpu() - c0
    total = {"wall": time.perf_counter() - t0, "cpu": ng + time.process_time() - p0, "ngspice": ng}
    text = report(lib, big, times, command, commit, total, jobs)
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(text)
    problems = report_problems(text)
    verdict = next(ln for ln in text.splitlines() if ln.startswith("Verdict: "))
    print(verdict)
    print(f"wall {total['wall']:.0f} s, CPU {total['cpu']:.0f} s (ngspice {total['ngspice']:.0f} s)")
    for p in problems:
        print("finding:", p)
    return 1 if problems or not verdict.startswith("Verdict: every comparison agrees") else 0


if __name__ == "__main__":
    raise SystemExit(main())
