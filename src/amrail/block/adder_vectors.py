"""The vectors the adder's transistor-level bench runs, each chosen by a stated method on the
logic of ``block/amrail_adder8.v`` (every instance's cell model, :mod:`amrail.logic.functions`,
evaluated over all 2^17 (a, b, cin) at once).

A vector is the integer ``a | b << 8 | cin << 16``; every vector is one add: precharge (clk
low, the new a, b, cin applied), then evaluate.  The groups (:func:`choose`):

* **longest carry**: every bit propagating (a xor b = 0xFF), for each Cin, with the
  propagate on either operand: (0xFF, 0x00, c) and (0x00, 0xFF, c), c = 0, 1.
* **charge sharing**: for every output of every H4 and Manchester instance (the Manchester
  chains with an OR carry in, ``manchester3or``, among them), the worst
  (previous vector, vector) pair by the charge-sharing method of :mod:`amrail.char.sharing`
  (:class:`amrail.char.sharing.Model`: the droop a previous code's discharged internal nets
  take from the dynamic node), ranked over the input codes that instance actually sees in
  the adder (its reachable codes, not every valid code: chain 1's gin rails are tied low);
  ties go to the least exposure, then the first code pair in vector order.  Each code is
  realised by the smallest vector that gives the instance that code.  The pairs are chained
  (:func:`amrail.char.sharing.sequence`) so that each chosen previous vector is directly
  followed by its vector.
* **most rails toggled**: every dual-rail pair has one rail high in every evaluate, so the
  rails that rise are as many in every add; what differs between adds is which rail of a
  pair rises.  The pair (v, ~v) flips every input, and the vector v chosen is the one whose
  complement changes the most of the adder's domino rails (the smallest such v); run as
  v, ~v, v.
* **random** (a score, not a gate): ``RANDOM`` vectors drawn with the fixed seed ``SEED``.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cdl
from ..cells.domino import logic_of
from ..char import sharing as SH
from ..char.domino import codes
from . import adder as A
from .adder_spice import PREFIX, spice_net

N_VECTORS = 1 << 17
SEED = 2026
RANDOM = 24
SHARING_CELLS = ("h4_", "manchester3_", "manchester3or_")


class NpOps:
    """The Boolean algebra on numpy bool arrays (one element per vector)."""
    and_ = staticmethod(lambda *xs: functools.reduce(np.logical_and, xs))
    or_ = staticmethod(lambda *xs: functools.reduce(np.logical_or, xs))
    not_ = staticmethod(np.logical_not)
    const = staticmethod(lambda v: np.full(N_VECTORS, bool(v)))


def operands(v: int) -> tuple[int, int, int]:
    return v & 0xFF, v >> 8 & 0xFF, v >> 16 & 1


def vector(a: int, b: int, cin: int) -> int:
    return (a & 0xFF) | (b & 0xFF) << 8 | (cin & 1) << 16


def label(v: int) -> str:
    a, b, c = operands(v)
    return f"a=0x{a:02X} b=0x{b:02X} cin={c}"


@dataclass
class Logic:
    """Every net of the adder (SPICE names) over all vectors, in evaluate (clk high)."""
    nets: dict[str, np.ndarray]
    instances: dict[str, tuple[str, dict[str, str]]]     # inst -> (cell, pin -> net)
    domino: list[str]                                     # nets driven by a domino output

    def code(self, inst: str, v: int) -> dict[str, int]:
        cell, pins = self.instances[inst]
        return {p: int(self.nets[n][v]) for p, n in pins.items() if n in self.nets and p != "clk"}


def evaluate(netlist: Path = A.NETLIST) -> Logic:
    """:class:`Logic` of ``netlist``: inputs from the vector index, ``tielo`` low, every
    domino instance's model in an order where its inputs are known.  Raises when an
    instance's inputs never become known (a loop or an undriven net) or a net has two
    drivers."""
    body = A._strip_comments(Path(netlist).read_text())
    conns = A.connections(body)
    models, problems = A.read_models()
    if problems:
        raise ValueError("; ".join(problems))
    idx = np.arange(N_VECTORS)
    nets: dict[str, np.ndarray] = {"clk": np.ones(N_VECTORS, bool)}
    for i in range(8):
        nets[f"a_{i}"] = (idx >> i & 1).astype(bool)
        nets[f"b_{i}"] = (idx >> (8 + i) & 1).astype(bool)
    nets["cin"] = (idx >> 16 & 1).astype(bool)
    instances = {inst: (m[len(PREFIX):], {p: spice_net(n) for p, n in pins})
                 for inst, (m, pins) in conns.items()}
    domino, todo = [], dict(instances)
    while todo:
        done = []
        for inst, (cell, pins) in todo.items():
            model = models[cell]
            if any(pins[p] not in nets for p in model.inputs):
                continue
            if cell == "tielo":
                outs = {"LO": np.zeros(N_VECTORS, bool)}
            else:
                logic = logic_of(cell)
                outs = logic.fn(NpOps, {r: nets[pins[r]] for r in logic.inputs})
                domino += [pins[o] for o in model.outputs]
            for o in model.outputs:
                if pins[o] in nets:
                    raise ValueError(f"{netlist}: net {pins[o]} has a second driver ({inst})")
                nets[pins[o]] = np.broadcast_to(outs[o], (N_VECTORS,))
            done.append(inst)
        if not done:
            raise ValueError(f"{netlist}: inputs never known for {sorted(todo)}")
        for inst in done:
            del todo[inst]
    return Logic(nets, instances, domino)


def expected_sums(logic: Logic) -> list[str]:
    """Findings where the evaluated outputs differ from a + b + cin (empty when right)."""
    idx = np.arange(N_VECTORS)
    total = (idx & 0xFF) + (idx >> 8 & 0xFF) + (idx >> 16 & 1)
    bad = []
    for i in range(9):
        h, l = ("cout_h", "cout_l") if i == 8 else (f"s_h_{i}", f"s_l_{i}")
        want = (total >> i & 1).astype(bool)
        for rail, w in ((h, want), (l, ~want)):
            wrong = np.flatnonzero(logic.nets[rail] != w)
            if wrong.size:
                bad.append(f"{rail} wrong on {wrong.size} vectors, first {label(int(wrong[0]))}")
    return bad


# ------------------------------------------------------------------ charge sharing


def _full_code(keys: list[str], pins: dict[str, int], cell) -> dict[str, int]:
    """An instance's code with the rails the bench's codes carry (``codes(cell)``); a rail
    that is no pin of the stage takes its valid value from the rest of its pair or triple."""
    out = {k: pins[k] for k in keys if k in pins}
    for x in cell.in_pairs:
        h, l = f"{x}_h", f"{x}_l"
        if h in keys and h not in out and l in out:
            out[h] = 1 - out[l]
        if l in keys and l not in out and h in out:
            out[l] = 1 - out[h]
    for tri in cell.in_onehot:
        for r in tri:
            if r in keys and r not in out:
                out[r] = int(not any(out.get(o, 0) for o in tri if o != r))
    missing = [k for k in keys if k not in out]
    if missing:
        raise ValueError(f"{cell.name}: rails {missing} neither pins nor implied")
    return out


@dataclass
class SharingTarget:
    instance: str
    cell: str
    output: str
    prev: int               # vector
    vec: int                # vector
    score: float            # the method's droop, fraction of VDD
    n_codes: int            # codes the instance sees in the adder


def sharing_targets(logic: Logic, cells_dir: Path = A.CELLS_DIR) -> list[SharingTarget]:
    """The worst (previous, vector) pair of every output of every H4 and Manchester instance,
    ``manchester3or`` included (module docstring)."""
    out = []
    for inst, (cell, pins) in logic.instances.items():
        if not cell.startswith(SHARING_CELLS):
            continue
        stage = logic_of(cell)
        keys = list(codes(stage)[0])
        ins = [r for r in stage.inputs if r != "clk"]
        stack = np.stack([logic.nets[pins[r]] for r in ins]).astype(np.int64)
        key = (stack * (1 << np.arange(len(ins)))[:, None]).sum(axis=0)
        uniq, first = np.unique(key, return_index=True)
        order = np.argsort(first)                       # codes in the order of their first vector
        firsts = [int(first[i]) for i in order]
        code_list = [_full_code(keys, {r: int(logic.nets[pins[r]][v]) for r in ins}, stage) for v in firsts]
        nl = cdl.read(Path(cells_dir) / f"{cell}.cdl", PREFIX + cell)
        m = SH.Model(nl, stage, code_list)
        for o in stage.outputs:
            best = None
            for ic in range(len(code_list)):
                for ip in range(len(code_list)):
                    t = m.terms(ip, ic, o)
                    if t is None:
                        continue
                    k = (-round(t[0], 9), round(t[5], 9), firsts[ic], firsts[ip])
                    if best is None or k < best[0]:
                        best = (k, ip, ic, t[0])
            if best is None:
                continue                  # the output fires in every code the adder gives it
            _, ip, ic, score = best
            out.append(SharingTarget(inst, cell, o, firsts[ip], firsts[ic], score, len(code_list)))
    return out


def toggle_vector(logic: Logic) -> tuple[int, int]:
    """(v, rails changed): the smallest vector v whose complement ~v changes the most domino
    rails of the adder."""
    idx = np.arange(N_VECTORS)
    comp = idx ^ (N_VECTORS - 1)
    changed = np.zeros(N_VECTORS, np.int64)
    for n in logic.domino:
        x = logic.nets[n]
        changed += x != x[comp]
    v = int(np.argmax(changed))
    return v, int(changed[v])


# ------------------------------------------------------------------ the groups


@dataclass
class Step:
    vector: int
    groups: list[str] = field(default_factory=list)

    @property
    def label(self) -> str:
        return label(self.vector)


GROUPS = ("longest carry", "charge sharing", "most rails toggled")


@dataclass
class Choice:
    steps: list[Step]                      # the gate's sequence
    random: list[Step]                     # the score's draw
    targets: list[SharingTarget]
    toggle: tuple[int, int]


def longest_carry() -> list[int]:
    return [vector(a, b, c) for c in (0, 1) for a, b in ((0xFF, 0x00), (0x00, 0xFF))]


def choose(logic: Logic | None = None, cells_dir: Path = A.CELLS_DIR) -> Choice:
    """Every group of the module docstring as one sequence of steps (a step that serves two
    groups is listed once with both), and the random draw apart."""
    logic = evaluate() if logic is None else logic
    steps: list[Step] = [Step(v, ["longest carry"]) for v in longest_carry()]
    targets = sharing_targets(logic, cells_dir)
    pairs = []
    for t in targets:
        if (t.prev, t.vec) not in pairs:
            pairs.append((t.prev, t.vec))
    for v in SH.sequence(pairs):
        steps.append(Step(v, ["charge sharing"]))
    tv, n = toggle_vector(logic)
    steps += [Step(v, ["most rails toggled"]) for v in (tv, tv ^ (N_VECTORS - 1), tv)]
    rng = np.random.default_rng(SEED)
    rand = [Step(int(v), ["random"]) for v in rng.integers(0, N_VECTORS, RANDOM)]
    return Choice(steps, rand, targets, (tv, n))
