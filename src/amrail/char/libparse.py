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
    where: str = ""          # "<file>:<line>" of the group's head, for errors

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        gs = self.sub(kind, name)
        if len(gs) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(gs)} groups {kind} {name or ''}")
        return gs[0]


def _tokens(text: str, where: str = "Liberty"):
    """(token, offset) of every token of ``text``; a character no token starts with is an
    error naming ``where`` and its line."""
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"{where}:{text.count(chr(10), 0, pos) + 1}: Liberty: cannot read at "
                             f"{text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok:
            yield tok, m.start(m.lastindex)


def parse(text: str, where: str = "Liberty") -> Group:
    """Parse one top-level group (``library`` or a ``cell`` cut out of a file).  Text that is
    not Liberty, or that ends inside a group, is a ``ValueError`` naming ``where`` (the file)
    and the line."""
    found = list(_tokens(text, where))
    toks = [t for t, _ in found]
    i = 0

    def line(k: int) -> int:
        return text.count("\n", 0, found[min(k, len(found) - 1)][1]) + 1 if found else 1

    def at(k: int) -> str:
        if k >= len(toks):
            raise ValueError(f"{where}:{line(k)}: Liberty: the text ends inside a group "
                             "(truncated?)")
        return toks[k]

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group):
        nonlocal i
        while True:
            t = at(i)
            if t == "}":
                i += 1
                return
            name = t
            i += 1
            if at(i) == ":":
                val = at(i + 1)
                i += 2
                if i < len(toks) and toks[i] == ";":
                    i += 1
                g.attrs[name] = unq(val)
            elif toks[i] == "(":
                head = i
                i += 1
                args = []
                while at(i) != ")":
                    if toks[i] != ",":
                        args.append(unq(toks[i]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    child = Group(name, args[0] if args else "", where=f"{where}:{line(head)}")
                    group_body(child)
                    g.groups.append(child)
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"{where}:{line(i)}: Liberty: unexpected {toks[i]!r} after {name!r}")

    if not toks:
        raise ValueError(f"{where}: Liberty: no group (empty text)")
    kind = toks[0]
    if at(1) != "(":
        raise ValueError(f"{where}:{line(1)}: Liberty: not a group")
    j = 1
    while at(j) != ")":
        j += 1
    name = unq(toks[2]) if j > 2 else ""
    i = j + 1
    if at(i) != "{":
        raise ValueError(f"{where}:{line(i)}: Liberty: group has no body")
    i += 1
    top = Group(kind, name, where=f"{where}:{line(0)}")
    group_body(top)
    if i < len(toks):
        raise ValueError(f"{where}:{line(i)}: Liberty: text after the end of {kind} {name}")
    return top


def cut_cell(text: str, cell: str) -> str:
    """The text of ``cell ("<cell>") { ... }`` out of a whole Liberty file."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KeyError(f"cell {cell} not in the Liberty file")
    depth, k = 0, m.end() - 1
    while True:
        if k >= len(text):
            raise ValueError(f"cell {cell} is not closed: the Liberty text ends inside it (truncated?)")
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
    """The table of group ``g``; a missing index or values, a value that is not a number, or a
    row of another length is a ``ValueError`` naming the group's file and line."""
    try:
        t = Table(floats(g.complex["index_1"][0][0]), floats(g.complex["index_2"][0][0]),
                  [floats(r) for r in g.complex["values"][0]])
    except KeyError as e:
        raise ValueError(f"{g.where}: {g.kind} has no {e.args[0]}") from None
    except (ValueError, IndexError) as e:
        raise ValueError(f"{g.where}: {g.kind}: {e}") from None
    if len(t.values) != len(t.index_1) or any(len(r) != len(t.index_2) for r in t.values):
        raise ValueError(f"{g.where}: {g.kind}: {len(t.values)} rows of "
                         f"{sorted({len(r) for r in t.values})} values for a "
                         f"{len(t.index_1)} x {len(t.index_2)} index")
    return t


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
