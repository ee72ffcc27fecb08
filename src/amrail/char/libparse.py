"""A small Liberty reader: enough to pull cells, pins, timing and power
tables (ours, and single cells out of the large sky130_fd_sc_hs files) and
to look values up by bilinear interpolation."""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        gs = self.sub(kind, name)
        if len(gs) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(gs)} groups {kind} {name or ''}")
        return gs[0]


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok:
            yield tok


def parse(text: str) -> Group:
    """Parse one top-level group (``library`` or a ``cell`` cut out of a file)."""
    toks = list(_tokens(text))
    i = 0

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group):
        nonlocal i
        while True:
            t = toks[i]
            if t == "}":
                i += 1
                return
            name = t
            i += 1
            if toks[i] == ":":
                val = toks[i + 1]
                i += 2
                if toks[i] == ";":
                    i += 1
                g.attrs[name] = unq(val)
            elif toks[i] == "(":
                i += 1
                args = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(unq(toks[i]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    child = Group(name, args[0] if args else "")
                    group_body(child)
                    g.groups.append(child)
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {toks[i]!r} after {name!r}")

    kind = toks[0]
    if toks[1] != "(":
        raise ValueError("Liberty: not a group")
    j = toks.index(")")
    name = unq(toks[2]) if j > 2 else ""
    i = j + 1
    if toks[i] != "{":
        raise ValueError("Liberty: group has no body")
    i += 1
    top = Group(kind, name)
    group_body(top)
    return top


def cut_cell(text: str, cell: str) -> str:
    """The text of ``cell ("<cell>") { ... }`` out of a whole Liberty file."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KeyError(f"cell {cell} not in the Liberty file")
    depth, k = 0, m.end() - 1
    while True:
        ch = text[k]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():k + 1]
        k += 1


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def at(self, x: float, y: float) -> float:
        """Bilinear interpolation (extrapolation at the ends) as STA tools do."""
        def seg(idx, v):
            k = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
            return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        i, fx = seg(self.index_1, x)
        j, fy = seg(self.index_2, y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
                + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def table(g: Group) -> Table:
    return Table(floats(g.complex["index_1"][0][0]), floats(g.complex["index_2"][0][0]),
                 [floats(r) for r in g.complex["values"][0]])


def arc_tables(cell: Group, out: str, related: str, when: str = "") -> dict[str, Table]:
    """cell_rise ... fall_transition and rise_power/fall_power of one arc (``when``: the
    condition of a conditional arc, "" for an unconditional one)."""
    pin = cell.one("pin", out)
    res = {}
    for t in pin.sub("timing"):
        if t.attrs.get("related_pin") == related and t.attrs.get("when", "") == when:
            for g in t.groups:
                res[g.kind] = table(g)
    for p in pin.sub("internal_power"):
        if p.attrs.get("related_pin") == related and p.attrs.get("when", "") == when:
            for g in p.groups:
                res[g.kind] = table(g)
    return res
