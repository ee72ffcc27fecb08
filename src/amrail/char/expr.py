"""Timing arcs of a cell's Boolean function (CellDef.function), evaluated by
the same parser that writes the Verilog models."""
from __future__ import annotations

import itertools

from ..writer.verilog import evaluate

def arcs(inputs: tuple[str, ...], func: str) -> list[tuple[str, bool, tuple[tuple[str, int], ...], bool]]:
    """Timing arcs of ``func``: (pin, inverting, side values, conditional).

    Side values are the first assignment (in binary order) of the other inputs that makes
    the output follow ``pin``.  A unate pin gives one unconditional arc; a binate pin (mux
    select, xor) one arc per sense, each conditional on its side values (Liberty ``when``)."""
    out = []
    for pin in inputs:
        others = [x for x in inputs if x != pin]
        first: dict[bool, tuple] = {}
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, vals))
            lo, hi = evaluate(func, env | {pin: 0}), evaluate(func, env | {pin: 1})
            if lo != hi:
                first.setdefault(hi == 0, tuple(zip(others, vals)))
        for inverting in sorted(first):
            out.append((pin, inverting, first[inverting], len(first) > 1))
    return out


def when(side: tuple[tuple[str, int], ...]) -> str:
    return "&".join(n if v else "!" + n for n, v in side)
