"""What each adder cell computes on each rail -- the single source of the cell logic.

Every cell is a function ``fn(ops, r) -> dict`` from a dict of input rail values ``r`` to a
dict of output rail values.  The function only combines values through ``ops`` (``and_``,
``or_``, ``not_``, ``const``), so the same definition evaluates with Python bools
(:class:`BoolOps`), with z3 expressions (``amrail.logic.prove``) and prints as Verilog
(``amrail.logic.verilog``).  Equations: ``docs/equations.md``.

Conventions
  * A dual-rail signal ``x`` has rails ``x_h`` (true) and ``x_l`` (complement); both low is
    precharge, both high is invalid.
  * The 1-of-3-hot GPK triple of a bit is ``g``, ``p`` (``A xor B``), ``k``.
  * Every cell has the input ``clk``; a footed domino output is ``clk AND f`` -- low while
    ``clk`` is low (precharge), ``f`` of the input rails while ``clk`` is high (evaluate).
  * Rail functions of domino cells use no inversion of an input rail (monotone); only the
    clocked input gate, which makes a dual-rail pair from a single-rail input, inverts.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Callable


class BoolOps:
    """The Boolean algebra on Python ``bool``."""

    @staticmethod
    def and_(*xs):
        return all(xs)

    @staticmethod
    def or_(*xs):
        return any(xs)

    @staticmethod
    def not_(x):
        return not x

    @staticmethod
    def const(v):
        return bool(v)


# ---------------------------------------------------------------- rail-level building blocks

def _clocked(ops, r, outs: dict) -> dict:
    return {name: ops.and_(r["clk"], v) for name, v in outs.items()}


def _gen(ops, r, i):
    """Bit generate A_i B_i: (h, l) rails from the input pairs a{i}, b{i}."""
    return (ops.and_(r[f"a{i}_h"], r[f"b{i}_h"]), ops.or_(r[f"a{i}_l"], r[f"b{i}_l"]))


def _tprop(ops, r, i):
    """Bit OR-propagate A_i + B_i: (h, l) rails.  (Its l rail equals the GPK K of the bit.)"""
    return (ops.or_(r[f"a{i}_h"], r[f"b{i}_h"]), ops.and_(r[f"a{i}_l"], r[f"b{i}_l"]))


def _group_gen(ops, r, bits):
    """G over ``bits`` (lsb first) with OR-propagates: G_n + T_n(G_n-1 + ... + T G_lsb)."""
    h, l = _gen(ops, r, bits[0])
    for i in bits[1:]:
        gh, gl = _gen(ops, r, i)
        th, tl = _tprop(ops, r, i)
        h, l = ops.or_(gh, ops.and_(th, h)), ops.and_(gl, ops.or_(tl, l))
    return h, l


def _group_tprop(ops, r, bits):
    """Product of the OR-propagates of ``bits`` (Ling's pseudo-propagate I)."""
    ts = [_tprop(ops, r, i) for i in bits]
    return ops.and_(*[t[0] for t in ts]), ops.or_(*[t[1] for t in ts])


def _g3h4(ops, r):
    """G3:1 (byproduct) and H4:1 = G4 + G3:1 over the group bits 1..4."""
    g3h, g3l = _group_gen(ops, r, [1, 2, 3])
    g4h, g4l = _gen(ops, r, 4)
    return {"g3_h": g3h, "g3_l": g3l, "h4_h": ops.or_(g4h, g3h), "h4_l": ops.and_(g4l, g3l)}


def _i3(ops, r):
    """I3:1 = T3 T2 T1 over the group bits 1..3: I4:1 with T0 = 1, the pseudo-carry c = 1."""
    h, l = _group_tprop(ops, r, [3, 2, 1])
    return {"i3_h": h, "i3_l": l}


def _i4(ops, r):
    """I4:1 = T3 T2 T1 T0 over the group bits 0..3 (bit 0 is the bit below the group)."""
    h, l = _group_tprop(ops, r, [3, 2, 1, 0])
    return {"i4_h": h, "i4_l": l}


# ---------------------------------------------------------------- the cells

def gpk(ops, r):
    """1-of-3-hot GPK: G = A B, P = A xor B, K = A' B' from dual-rail A, B."""
    return _clocked(ops, r, {
        "g": ops.and_(r["a_h"], r["b_h"]),
        "p": ops.or_(ops.and_(r["a_h"], r["b_l"]), ops.and_(r["a_l"], r["b_h"])),
        "k": ops.and_(r["a_l"], r["b_l"]),
    })


def g3h4i4(ops, r):
    """G3:1, H4:1 = G4 + G3:1 over group bits 1..4, and I4:1 over bits 0..3."""
    return _clocked(ops, r, {**_g3h4(ops, r), **_i4(ops, r)})


def i4(ops, r):
    """I4:1 = (A3+B3)(A2+B2)(A1+B1)(A0+B0) over group-local bits 0..3."""
    return _clocked(ops, r, _i4(ops, r))


def i3(ops, r):
    """I3:1 = (A3+B3)(A2+B2)(A1+B1) over group-local bits 1..3: I4:1 with T0 = 1, so that
    G^1_3:0 = G3:1 + I3:1 assumes Cin = 1 (docs/equations.md)."""
    return _clocked(ops, r, _i3(ops, r))


def h8(ops, r):
    """H8:5 = G8 + G7:5 on the upper group (group-local bits 1..4 = adder bits 5..8)."""
    o = _g3h4(ops, r)
    return _clocked(ops, r, {"g3_h": o["g3_h"], "g3_l": o["g3_l"],
                             "h8_h": o["h4_h"], "h8_l": o["h4_l"]})


def g70(ops, r):
    """G7:0 for both pseudo-carries: G^0 = G7:5 + I8:5 H4:1, G^1 = G7:5 + I8:5 (H4:1 + i41), where
    the adder feeds i41 with I3:1 (the pseudo-carry 1 assumes Cin = 1: docs/equations.md)."""
    s1h = ops.or_(r["h41_h"], r["i41_h"])
    s1l = ops.and_(r["h41_l"], r["i41_l"])
    return _clocked(ops, r, {
        "c0_h": ops.or_(r["g75_h"], ops.and_(r["i85_h"], r["h41_h"])),
        "c0_l": ops.and_(r["g75_l"], ops.or_(r["i85_l"], r["h41_l"])),
        "c1_h": ops.or_(r["g75_h"], ops.and_(r["i85_h"], s1h)),
        "c1_l": ops.and_(r["g75_l"], ops.or_(r["i85_l"], s1l)),
    })


def manchester3(ops, r):
    """Length-3 Manchester stage: c_j = g_j + p_j c_(j-1), c_-1 = gin; l rail k_j + p_j c_(j-1)_l."""
    outs = {}
    ch, cl = r["gin_h"], r["gin_l"]
    for j in range(3):
        g, p, k = r[f"g{j}"], r[f"p{j}"], r[f"k{j}"]
        ch, cl = ops.or_(g, ops.and_(p, ch)), ops.or_(k, ops.and_(p, cl))
        outs[f"c{j}_h"], outs[f"c{j}_l"] = ch, cl
    return _clocked(ops, r, outs)


def manchester3or(ops, r):
    """manchester3 whose carry in is an OR: gin = gina + ginb (l rail gina_l ginb_l)."""
    return manchester3(ops, {**r, "gin_h": ops.or_(r["gina_h"], r["ginb_h"]),
                             "gin_l": ops.and_(r["gina_l"], r["ginb_l"])})


def sum_select(ops, r):
    """S = P xor (Cin_l C^0 + Cin_h C^1); P-bar = G + K taken from the GPK triple."""
    ch = ops.or_(ops.and_(r["cin_l"], r["c0_h"]), ops.and_(r["cin_h"], r["c1_h"]))
    cl = ops.or_(ops.and_(r["cin_l"], r["c0_l"]), ops.and_(r["cin_h"], r["c1_l"]))
    pbar = ops.or_(r["g"], r["k"])
    return _clocked(ops, r, {
        "s_h": ops.or_(ops.and_(r["p"], cl), ops.and_(pbar, ch)),
        "s_l": ops.or_(ops.and_(r["p"], ch), ops.and_(pbar, cl)),
    })


def carry_select(ops, r):
    """Cout = G + P (Cin_l C^0 + Cin_h C^1): the Manchester step of the top bit on the carry
    that Cin selects; l rail K + P (Cin_l C^0_l + Cin_h C^1_l)."""
    ch = ops.or_(ops.and_(r["cin_l"], r["c0_h"]), ops.and_(r["cin_h"], r["c1_h"]))
    cl = ops.or_(ops.and_(r["cin_l"], r["c0_l"]), ops.and_(r["cin_h"], r["c1_l"]))
    return _clocked(ops, r, {"co_h": ops.or_(r["g"], ops.and_(r["p"], ch)),
                             "co_l": ops.or_(r["k"], ops.and_(r["p"], cl))})


def input_gate(ops, r):
    """Clocked input gate: both rails low while clk is low, (x, x') while clk is high."""
    return _clocked(ops, r, {"y_h": r["x"], "y_l": ops.not_(r["x"])})


def and2(ops, r):
    return _clocked(ops, r, {"y_h": ops.and_(r["a_h"], r["b_h"]),
                             "y_l": ops.or_(r["a_l"], r["b_l"])})


def or2(ops, r):
    return _clocked(ops, r, {"y_h": ops.or_(r["a_h"], r["b_h"]),
                             "y_l": ops.and_(r["a_l"], r["b_l"])})


def ao21(ops, r):
    """y = a b + c."""
    return _clocked(ops, r, {"y_h": ops.or_(ops.and_(r["a_h"], r["b_h"]), r["c_h"]),
                             "y_l": ops.and_(ops.or_(r["a_l"], r["b_l"]), r["c_l"])})


# ---------------------------------------------------------------- the table of cells

@dataclass(frozen=True)
class Cell:
    name: str
    fn: Callable
    in_pairs: tuple = ()       # dual-rail inputs x -> rails x_h, x_l
    in_onehot: tuple = ()      # 1-of-3-hot input triples (g, p, k rail names)
    in_single: tuple = ()      # single-rail inputs (input gate only)
    out_pairs: tuple = ()
    out_onehot: tuple = ()

    @property
    def inputs(self) -> tuple:
        rails = ["clk", *self.in_single]
        for x in self.in_pairs:
            rails += [f"{x}_h", f"{x}_l"]
        for tri in self.in_onehot:
            rails += list(tri)
        return tuple(rails)

    @property
    def outputs(self) -> tuple:
        rails = []
        for x in self.out_pairs:
            rails += [f"{x}_h", f"{x}_l"]
        for tri in self.out_onehot:
            rails += list(tri)
        return tuple(rails)


def _bits(lo, hi):
    return tuple(f"{v}{i}" for i in range(lo, hi + 1) for v in "ab")


_GPK3 = tuple((f"g{j}", f"p{j}", f"k{j}") for j in range(3))

CELLS: dict[str, Cell] = {c.name: c for c in (
    Cell("gpk", gpk, in_pairs=("a", "b"), out_onehot=(("g", "p", "k"),)),
    Cell("g3h4i4", g3h4i4, in_pairs=_bits(0, 4), out_pairs=("g3", "h4", "i4")),
    Cell("i4", i4, in_pairs=_bits(0, 3), out_pairs=("i4",)),
    Cell("i3", i3, in_pairs=_bits(1, 3), out_pairs=("i3",)),
    Cell("h8", h8, in_pairs=_bits(1, 4), out_pairs=("g3", "h8")),
    Cell("g70", g70, in_pairs=("g75", "i85", "h41", "i41"), out_pairs=("c0", "c1")),
    Cell("manchester3", manchester3, in_pairs=("gin",), in_onehot=_GPK3,
         out_pairs=("c0", "c1", "c2")),
    Cell("manchester3or", manchester3or, in_pairs=("gina", "ginb"), in_onehot=_GPK3,
         out_pairs=("c0", "c1", "c2")),
    Cell("sum_select", sum_select, in_pairs=("cin", "c0", "c1"), in_onehot=(("g", "p", "k"),),
         out_pairs=("s",)),
    Cell("carry_select", carry_select, in_pairs=("cin", "c0", "c1"), in_onehot=(("g", "p", "k"),),
         out_pairs=("co",)),
    Cell("input_gate", input_gate, in_single=("x",), out_pairs=("y",)),
    Cell("and2", and2, in_pairs=("a", "b"), out_pairs=("y",)),
    Cell("or2", or2, in_pairs=("a", "b"), out_pairs=("y",)),
    Cell("ao21", ao21, in_pairs=("a", "b", "c"), out_pairs=("y",)),
)}


def evaluate(cell: Cell, ops, values: dict) -> dict:
    """Run ``cell`` on ``values`` (every input rail) and return every output rail, in order."""
    missing = [n for n in cell.inputs if n not in values]
    if missing:
        raise KeyError(f"{cell.name}: missing input rails {missing}")
    out = cell.fn(ops, {n: values[n] for n in cell.inputs})
    return {n: out[n] for n in cell.outputs}


# ---------------------------------------------------------------- one output stage as a cell

@dataclass(frozen=True)
class Stage(Cell):
    """A cell seen at some of its outputs only: the output stages of a multi-output domino
    cell drawn as cells of their own (``tests/cases/gpk_g.cdl`` is :func:`gpk` at ``g``).
    Its inputs are ``clk`` and the rails those outputs depend on; build it with :func:`stage`.
    ``in_pairs`` stay those of the whole cell, so a bench walks the same dual-rail codes."""
    rails_in: tuple = ()
    rails_out: tuple = ()

    @property
    def inputs(self) -> tuple:
        return self.rails_in

    @property
    def outputs(self) -> tuple:
        return self.rails_out


class TableOps:
    """The Boolean algebra on truth tables: a value is a Python int whose bit ``b`` is the
    value under assignment ``b`` of ``n`` variables (variable ``i`` is bit ``i`` of ``b``)."""

    def __init__(self, n: int):
        self.n = n
        self.full = (1 << (1 << n)) - 1

    def var(self, i: int) -> int:
        """The table of variable ``i``: blocks of 2^i zeros then 2^i ones."""
        block = ((1 << (1 << i)) - 1) << (1 << i)
        period = 1 << (i + 1)
        out, reps = block, 1
        while reps * period < (1 << self.n):     # doubling: log steps, not 2^n
            out |= out << (reps * period)
            reps *= 2
        return out & self.full

    def and_(self, *xs):
        out = self.full
        for x in xs:
            out &= x
        return out

    def or_(self, *xs):
        out = 0
        for x in xs:
            out |= x
        return out

    def not_(self, x):
        return self.full & ~x

    def const(self, v):
        return self.full if v else 0


def _depends(cell: Cell, outputs: tuple, rail: str) -> bool:
    """True when flipping ``rail`` changes one of ``outputs`` for some value of the other
    input rails (every Boolean assignment, valid dual-rail code or not): the outputs' truth
    tables over all inputs, cofactor against cofactor."""
    names = list(cell.inputs)
    ops = TableOps(len(names))
    tables = evaluate(cell, ops, {n: ops.var(i) for i, n in enumerate(names)})
    i = names.index(rail)
    hi = ops.var(i)
    for o in outputs:
        f = tables[o]
        if (f & hi) != ((f & ~hi & ops.full) << (1 << i)):
            return True
    return False


def stage(cell: Cell, outputs) -> Stage:
    """``cell`` at ``outputs`` (a subset of its output rails).  The rails none of those
    outputs depends on are dropped from the inputs (they are no ports of the stage's cell);
    ``clk`` always stays."""
    outputs = tuple(outputs)
    bad = [o for o in outputs if o not in cell.outputs]
    if not outputs or bad or len(set(outputs)) != len(outputs):
        raise ValueError(f"{cell.name}: outputs {outputs} are not distinct outputs of "
                         f"{cell.outputs}")
    used = tuple(n for n in cell.inputs if n == "clk" or _depends(cell, outputs, n))
    unused = tuple(n for n in cell.inputs if n not in used)

    def fn(ops, r):
        # the dropped rails change none of these outputs (checked above): any value will do
        full = cell.fn(ops, {**{n: ops.const(False) for n in unused}, **r})
        return {o: full[o] for o in outputs}
    fn.__doc__ = f"{cell.name} at {', '.join(outputs)}."
    return Stage(f"{cell.name}[{','.join(outputs)}]", fn, in_pairs=cell.in_pairs,
                 in_onehot=cell.in_onehot, in_single=cell.in_single,
                 rails_in=used, rails_out=outputs)
