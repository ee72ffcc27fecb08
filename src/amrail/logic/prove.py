"""Theorems about the cell functions and the 8-bit adder, proved with z3; mutants that must fail.

``python -m amrail.logic.prove [name ...]`` runs every check (or the named ones), prints one
line per check and a counterexample where one exists, and exits nonzero unless every theorem
holds, every mutant is caught and every check of the paper's text comes out as documented in
``docs/equations.md``.
"""

from __future__ import annotations

import functools
import operator
import sys
import time
from dataclasses import dataclass
from typing import Callable

import z3

from . import functions as F
from .adder import adder8, sum_rails


class Z3Bool:
    @staticmethod
    def and_(*xs):
        return z3.And(*xs) if len(xs) > 1 else xs[0]

    @staticmethod
    def or_(*xs):
        return z3.Or(*xs) if len(xs) > 1 else xs[0]

    not_ = staticmethod(z3.Not)
    const = staticmethod(z3.BoolVal)


class Z3Bit:
    """The same algebra on 1-bit bit-vectors, so the adder theorem is a bit-vector theorem."""

    @staticmethod
    def and_(*xs):
        return functools.reduce(operator.and_, xs)

    @staticmethod
    def or_(*xs):
        return functools.reduce(operator.or_, xs)

    @staticmethod
    def not_(x):
        return ~x

    @staticmethod
    def const(v):
        return z3.BitVecVal(int(bool(v)), 1)


def _refute(claim):
    """None if ``claim`` is valid, else a model of its negation."""
    s = z3.Solver()
    s.add(z3.Not(claim))
    return s.model() if s.check() == z3.sat else None


def _fmt(model, exprs: dict) -> str:
    return " ".join(f"{k}={model.eval(v, model_completion=True)}" for k, v in exprs.items())


# ---------------------------------------------------------------- theorems

def appendix_a():
    """G + (A xor B) Gin == G + (A + B) Gin, G = A B (reference 000, Appendix A)."""
    a, b, gin = z3.Bools("A B Gin")
    g = z3.And(a, b)
    m = _refute(z3.Or(g, z3.And(z3.Xor(a, b), gin)) == z3.Or(g, z3.And(z3.Or(a, b), gin)))
    return None if m is None else _fmt(m, {"A": a, "B": b, "Gin": gin})


def adder_counterexample(fns=None, patch=None):
    """None if the model gives exactly A + B + Cin (9 bits) with every output pair
    complementary, for all 8-bit A, B and 1-bit Cin; else a counterexample."""
    A, B = z3.BitVec("A", 8), z3.BitVec("B", 8)
    C = z3.BitVec("Cin", 1)
    bits = [z3.Extract(i, i, A) for i in range(8)], [z3.Extract(i, i, B) for i in range(8)]
    rails = sum_rails(adder8(Z3Bit, *bits, C, fns=fns, patch=patch))
    got = z3.Concat(*[h for h, _ in reversed(rails)])
    want = z3.ZeroExt(1, A) + z3.ZeroExt(1, B) + z3.ZeroExt(8, C)
    compl = z3.And([l == ~h for h, l in rails])
    m = _refute(z3.And(got == want, compl))
    if m is None:
        return None
    ev = lambda e: m.eval(e, model_completion=True).as_long()  # noqa: E731
    bad = [n for n, (h, l) in zip([f"S{i}" for i in range(1, 9)] + ["Cout"], rails)
           if ev(h) == ev(l)]
    text = (f"A={ev(A)} B={ev(B)} Cin={ev(C)}: model gives {ev(got)}, "
            f"A+B+Cin = {ev(want)}")
    return text + (f"; non-complementary {','.join(bad)}" if bad else "")


def adder_sum():
    return adder_counterexample()


def _cell_vars(cell):
    return {n: z3.Bool(f"{cell.name}.{n}") for n in cell.inputs}


def _onehot(xs):
    return z3.PbEq([(x, 1) for x in xs], 1)


def _valid_inputs(cell, v):
    return z3.And([v["clk"]] + [z3.Xor(v[f"{x}_h"], v[f"{x}_l"]) for x in cell.in_pairs]
                  + [_onehot([v[n] for n in tri]) for tri in cell.in_onehot])


def cell_evaluate(cell):
    """Evaluate, valid inputs: every output pair complementary, every output triple 1-of-3."""
    v = _cell_vars(cell)
    out = F.evaluate(cell, Z3Bool, v)
    ok = z3.And([z3.Xor(out[f"{x}_h"], out[f"{x}_l"]) for x in cell.out_pairs]
                + [_onehot([out[n] for n in tri]) for tri in cell.out_onehot] + [True])
    m = _refute(z3.Implies(_valid_inputs(cell, v), ok))
    return None if m is None else _fmt(m, {**v, **out})


def cell_precharge(cell):
    """clk low: every output rail low, whatever the inputs."""
    v = _cell_vars(cell)
    out = F.evaluate(cell, Z3Bool, v)
    m = _refute(z3.Implies(z3.Not(v["clk"]), z3.Not(z3.Or(*out.values()))))
    return None if m is None else _fmt(m, {**v, **out})


def cell_quiescent(cell):
    """Domino cells: clk high with every input rail low leaves every output rail low."""
    v = _cell_vars(cell)
    out = F.evaluate(cell, Z3Bool, v)
    idle = z3.And(v["clk"], *[z3.Not(x) for n, x in v.items() if n != "clk"])
    m = _refute(z3.Implies(idle, z3.Not(z3.Or(*out.values()))))
    return None if m is None else _fmt(m, {**v, **out})


# ---------------------------------------------------------------- mutants (must be caught)

def _wrap(fn, before=None, after=None):
    def mutant(ops, r):
        out = fn(ops, before(dict(r)) if before else r)
        return after(out) if after else out
    return mutant


def _swap(r, x, y):
    r[x], r[y] = r[y], r[x]
    return r


def _swap_a1_a4(r):
    return _swap(_swap(r, "a1_h", "a4_h"), "a1_l", "a4_l")


def _drop_g4(out):
    return {**out, "h4_h": out["g3_h"], "h4_l": out["g3_l"]}


def _p2_from_bit1(r):
    return {**r, "p2": r["p1"]}


def _ginb_dropped(r):
    return {**r, "ginb_h": r["gina_h"], "ginb_l": r["gina_l"]}


MUTANTS: dict[str, dict] = {
    "g3h4i4_a1_a4_swapped": {"g3h4i4": _wrap(F.g3h4i4, before=_swap_a1_a4)},
    "h4_g4_dropped": {"g3h4i4": _wrap(F.g3h4i4, after=_drop_g4)},
    "sum_select_cin_swapped": {"sum_select": _wrap(F.sum_select,
                                                   before=lambda r: _swap(r, "cin_h", "cin_l"))},
    "manchester_p2_from_bit1": {"manchester3": _wrap(F.manchester3, before=_p2_from_bit1)},
    # the carry out picks G^1_7:0 when Cin is low and G^0_7:0 when it is high
    "carry_select_cin_swapped": {"carry_select": _wrap(F.carry_select,
                                                       before=lambda r: _swap(r, "cin_h", "cin_l"))},
    # chain 2 of pseudo-carry 1 takes G3:1 alone as its carry in, without I3:1
    "manchester3or_ginb_dropped": {"manchester3or": _wrap(F.manchester3or, before=_ginb_dropped)},
}


def mutant(name):
    """The adder theorem with one cell replaced by its mutant; returns the counterexample."""
    return adder_counterexample(fns=MUTANTS[name])


# ---------------------------------------------------------------- the paper's literal text

def _patch(table: dict) -> Callable:
    return lambda name, value, nets: table[name](nets) if name in table else value


def _i4_on(nets, lo):
    r = {"clk": Z3Bit.const(1)}
    for j in range(4):
        for v in "ab":
            r[f"{v}{j}_h"], r[f"{v}{j}_l"] = nets[f"{v.upper()}{lo + j}"]
    o = F.i4(Z3Bit, r)
    return (o["i4_h"], o["i4_l"])


def _xor_i(nets, lo, n):
    """Ling's I over the ``n`` bits from ``lo`` up, built from the GPK XOR propagates P in place
    of the OR propagates T (rails: the product of the P, and its complement: some G or K)."""
    tri = [nets[f"GPK{lo + j}"] for j in range(n)]
    return (Z3Bit.and_(*[p for _, p, _ in tri]), Z3Bit.or_(*[Z3Bit.or_(g, k) for g, _, k in tri]))


PAPER_TEXT: dict[str, tuple[str, Callable]] = {
    # name: (what the proof is expected to say, check returning a counterexample or None)
    "i85_as_printed": ("refuted", lambda: adder_counterexample(
        patch=_patch({"I8:5": lambda nets: _i4_on(nets, 0)}))),
    "second_chain_as_printed": ("refuted", lambda: adder_counterexample(patch=_patch(
        {f"G{4 + j}:0^{c}": (lambda nets, j=j, c=c: nets[f"G{j}:0^{c}"])
         for j in range(3) for c in (0, 1)}))),
    # I3:1 (bits 1..3) and I8:5 (bits 4..7) both from XOR propagates: refuted by I8:5 ...
    "i_with_xor_propagate": ("refuted", lambda: adder_counterexample(patch=_patch(
        {"I3:1": lambda nets: _xor_i(nets, 1, 3), "I8:5": lambda nets: _xor_i(nets, 4, 4)}))),
    # ... for I3:1 alone holds: it enters the adder only as G3:1 + I3:1
    "i31_with_xor_propagate": ("holds", lambda: adder_counterexample(patch=_patch(
        {"I3:1": lambda nets: _xor_i(nets, 1, 3)}))),
    "k_is_g_low": ("refuted", lambda: _k_is_g_low()),
    "p0_zero_or_cin": ("holds", lambda: _p0_zero_or_cin()),
}


def _k_is_g_low():
    cell = F.CELLS["gpk"]
    v = _cell_vars(cell)
    out = F.evaluate(cell, Z3Bool, v)
    m = _refute(z3.Implies(_valid_inputs(cell, v), out["k"] == z3.Not(out["g"])))
    return None if m is None else _fmt(m, {**v, **out})


def _p0_zero_or_cin():
    """G_0:0 = G_0 + P_0 G_-1:0 with G_0 = Cin is Cin for P_0 = 0 (GPK) and P_0 = Cin."""
    cin, x = z3.Bools("Cin G_-1:0")
    m = _refute(z3.And(z3.Or(cin, z3.And(False, x)) == cin, z3.Or(cin, z3.And(cin, x)) == cin))
    return None if m is None else _fmt(m, {"Cin": cin, "G_-1:0": x})


# ---------------------------------------------------------------- runner

@dataclass
class Result:
    kind: str
    name: str
    ok: bool
    verdict: str
    detail: str | None


def checks() -> list[tuple[str, str, str, Callable]]:
    """(kind, name, expected, check); expected 'holds' or 'refuted'."""
    out = [("theorem", "appendix_a", "holds", appendix_a),
           ("theorem", "adder_sum", "holds", adder_sum)]
    for prop in (cell_evaluate, cell_precharge, cell_quiescent):
        for cell in F.CELLS.values():
            if prop is cell_quiescent and cell.in_single:
                continue  # the input gate makes the rails; it is not a domino stage
            out.append(("theorem", f"{prop.__name__}[{cell.name}]", "holds",
                        functools.partial(prop, cell)))
    out += [("mutant", n, "refuted", functools.partial(mutant, n)) for n in MUTANTS]
    out += [("paper", n, exp, fn) for n, (exp, fn) in PAPER_TEXT.items()]
    return out


def run(names=None, stream=None) -> list[Result]:
    stream = stream or sys.stdout
    results = []
    for kind, name, expected, fn in checks():
        if names and name not in names and kind not in names:
            continue
        cex = fn()
        got = "holds" if cex is None else "refuted"
        ok = got == expected
        verdict = {("theorem", True): "PASS", ("theorem", False): "FAIL",
                   ("mutant", True): "CAUGHT", ("mutant", False): "SURVIVED",
                   ("paper", True): f"{got.upper()} as documented",
                   ("paper", False): f"{got.upper()} -- docs/equations.md says {expected}"}[kind, ok]
        results.append(Result(kind, name, ok, verdict, cex))
        print(f"{kind:8s} {name:40s} {verdict}", file=stream)
        if cex is not None:
            print(f"         counterexample: {cex}", file=stream)
    return results


def main(argv=None) -> int:
    names = set((sys.argv[1:] if argv is None else argv))
    t0 = time.perf_counter()
    results = run(names)
    bad = [r for r in results if not r.ok]
    print(f"{len(results) - len(bad)}/{len(results)} as expected "
          f"in {time.perf_counter() - t0:.2f} s")
    if not results:
        print("no check matched", sorted(names))
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
