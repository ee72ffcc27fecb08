"""Boolean functions as written in CellDef.function / Liberty: names, 0, 1,
``!`` (not), ``&`` or juxtaposition-free ``*`` (and), ``|`` or ``+`` (or),
``^`` (xor), parentheses.  Precedence: ! > & > ^ > |."""
from __future__ import annotations

import itertools
import re

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()'])")


def _tokens(text: str) -> list[str]:
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"cannot parse function {text!r} at {text[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def evaluate(text: str, env: dict[str, int]) -> int:
    toks = _tokens(text)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def atom() -> int:
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orr()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        if t not in env:
            raise ValueError(f"function {text!r} uses unknown input {t!r}")
        return int(bool(env[t]))

    def andd() -> int:
        v = atom()
        while peek() in ("&", "*"):
            take()
            v &= atom()
        return v

    def xor() -> int:
        v = andd()
        while peek() == "^":
            take()
            v ^= andd()
        return v

    def orr() -> int:
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = orr()
    if i != len(toks):
        raise ValueError(f"trailing text in function {text!r}")
    return v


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
