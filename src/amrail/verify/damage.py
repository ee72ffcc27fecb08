"""Damaged copies: a registry of ways to break a cell's view, each paired
with the check that must catch it.  CI builds every damaged copy and
asserts the check fails on it (and passes on the undamaged view).

A damage is a pure function view -> damaged view (None when the view has
nothing it can damage); the check is named by the registry entry.  New
kinds (Release 2: inputs swapped, inner node cut) register the same way.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..unionfind import UnionFind
from ..geom import Drawing, Label, Rect
from ..rules import R


@dataclass(frozen=True)
class Damage:
    name: str
    view: str                  # 'layout' | 'lef' | 'liberty'
    catcher: str               # which check must catch it: 'drc' | 'lvs' | 'lef' | 'liberty'
    apply: Callable


DAMAGES: dict[str, Damage] = {}


def damage(name: str, view: str, catcher: str):
    def deco(fn):
        if name in DAMAGES:
            raise ValueError(f"damage {name} registered twice")
        DAMAGES[name] = Damage(name, view, catcher, fn)
        return fn
    return deco


def _copy(d: Drawing, shapes, labels=None) -> Drawing:
    out = Drawing(d.name, list(shapes), list(d.labels if labels is None else labels),
                  d.boundary, dict(d.pins), dict(d.info))
    return out


@damage("li1 spacing cut below li.3", "layout", "drc")
def li_spacing_cut(d: Drawing) -> Drawing | None:
    """Grow one li1 shape towards a shape of another li1 polygon until the
    gap between them is one grid step below li.3 (the closest such pair)."""
    lis = [r for l, r in d.shapes if l == "li1"]
    group = _groups(lis)
    best = None
    for i, a in enumerate(lis):
        for j, b in enumerate(lis):
            if group[i] == group[j] or not a.x1 <= b.x0:
                continue
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            gap = b.x0 - a.x1
            if y1 - y0 >= R["li.1"] and gap >= R["li.3"] and (best is None or gap < best[0]):
                best = (gap, a, y0)
    if best is None:
        return None
    gap, a, y0 = best
    bump = Rect(a.x1 - 5, y0, a.x1 + gap - (R["li.3"] - 5), y0 + R["li.1"])
    return _copy(d, list(d.shapes) + [("li1", bump)])


def _groups(rs: list[Rect]) -> list[int]:
    """Connected groups of touching or overlapping rectangles (union-find)."""
    uf = UnionFind(range(len(rs)))
    for i, a in enumerate(rs):
        for j in range(i + 1, len(rs)):
            b = rs[j]
            if a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                uf.union(i, j)
    return [uf.find(i) for i in range(len(rs))]


@damage("only contact of a gate node removed", "layout", "lvs")
def gate_contact_removed(d: Drawing) -> Drawing | None:
    """Drop the licon of the first poly contact: its gate node floats."""
    polys = [r for l, r in d.shapes if l == "poly"]
    for k, (l, r) in enumerate(d.shapes):
        if l == "licon1" and any(p.x0 <= r.x0 and r.x1 <= p.x1 and p.y0 <= r.y0 and r.y1 <= p.y1
                                 for p in polys):
            return _copy(d, d.shapes[:k] + d.shapes[k + 1:])
    return None


@damage("two input pins swapped", "layout", "lvs")
def inputs_swapped(d: Drawing, inputs: tuple[str, ...] = ()) -> Drawing | None:
    """Swap the labels of the first two inputs (Release 2 asymmetric cells)."""
    if len(inputs) < 2:
        return None
    a, b = inputs[:2]
    swap = {a: b, b: a}
    labels = [Label(lb.layer, swap.get(lb.text, lb.text), lb.x, lb.y) for lb in d.labels]
    return _copy(d, d.shapes, labels)


@damage("LEF pin moved off its shape", "lef", "lef")
def lef_pin_moved(text: str, pin: str = "A", dx_um: float = 0.48, dy_um: float = 0.0) -> str | None:
    """Move the first RECT of PIN ``pin`` (first macro that has it)."""
    m = re.search(rf"  PIN {pin}\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", text, re.S)
    if not m:
        return None
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx_um:.3f} {y0 + dy_um:.3f} {x1 + dx_um:.3f} {y1 + dy_um:.3f} ;"
    start = m.start(1) - len("RECT ")
    return text[:start] + new + text[m.end():]


@damage("Liberty delay table halved", "liberty", "liberty")
def liberty_delay_halved(text: str, cell: str, table: str = "cell_rise") -> str | None:
    from ..char.check import halve_table
    out = halve_table(text, cell, table)
    return out if out != text else None


# ------------------------------------------------------------------ W at netgen's tolerance

GRID = 5                     # nm: the manufacturing grid, the least step a width can take
_EXT_DEVICE = re.compile(r'^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$')


def netgen_w_tolerance(setup: str | Path | None = None,
                       device: str = "sky130_fd_pr__nfet_01v8") -> float:
    """The relative W tolerance that the kit's netgen setup (``sky130A_setup.tcl``) gives
    ``device``: the ``tolerance {w x}`` of the block whose device list names it, the same for
    both circuits.  ValueError naming the file and line when it is absent or differs."""
    from .tools import kit_file
    path = Path(setup) if setup else kit_file("netgen", "sky130A_setup.tcl")
    lines = path.read_text().splitlines()
    listed, found = False, {}
    for n, line in enumerate(lines, 1):
        tok = line.split()
        if tok[:3] == ["set", "devices", "{}"]:
            listed = False
        elif tok[:2] == ["lappend", "devices"] and len(tok) == 3 and tok[2] == device:
            listed = True
        elif listed and "tolerance" in tok:
            m = re.search(r'"-(circuit[12]) \$dev"\s+tolerance\s+(.*)$', line)
            w = re.search(r"\{w\s+([0-9.eE+-]+)\}", line)
            if not m or not w:
                raise ValueError(f"{path}:{n}: cannot read the tolerance line: {line.strip()}")
            found[m.group(1)] = (float(w.group(1)), n)
    if set(found) != {"circuit1", "circuit2"}:
        raise ValueError(f"{path}: no W tolerance for {device} on both circuits (found {found})")
    (w1, n1), (w2, _) = found["circuit1"], found["circuit2"]
    if w1 != w2:
        raise ValueError(f"{path}:{n1}: W tolerance of {device} differs between circuits: {w1}, {w2}")
    return w1


@dataclass(frozen=True)
class ExtDevice:
    model: str
    x: int                   # nm: a point inside the device's gate
    y: int
    w: int                   # nm
    l: int                   # nm
    gate: str
    terminals: tuple[str, ...]


def ext_devices(path: str | Path) -> list[ExtDevice]:
    """The MOSFETs of a Magic ``.ext`` file, with a point of each gate and its nets, in nm.
    ValueError naming the file and line for a device line or a scale it cannot read."""
    path = Path(path)
    unit, out = None, []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("scale "):
            tok = line.split()
            if len(tok) != 4 or int(tok[3]) % 100000:
                raise ValueError(f"{path}:{n}: cannot read the scale line: {line}")
            unit = int(tok[3]) // 100000          # centimicrons x 1000 per unit -> nm
        elif line.startswith("device "):
            m = _EXT_DEVICE.match(line)
            if not m or unit is None:
                raise ValueError(f"{path}:{n}: cannot read the device line: {line}")
            model, x, y, rest = m.group(1), int(m.group(2)), int(m.group(3)), m.group(4)
            par = dict(re.findall(r"\b([lw])=(\d+)", rest))
            nets = re.findall(r'"([^"]*)"', rest)
            if set(par) != {"l", "w"} or len(nets) < 4:
                raise ValueError(f"{path}:{n}: a device line without l, w or its nets: {line}")
            out.append(ExtDevice(model, x * unit, y * unit, int(par["w"]) * unit,
                                 int(par["l"]) * unit, nets[1], tuple(nets[2:])))
    if unit is None:
        raise ValueError(f"{path}: no scale line (not a Magic .ext file?)")
    return out


def parallel_widths(devs: list[ExtDevice]) -> dict[ExtDevice, int]:
    """Each device's W summed over the devices netgen merges with it (the kit's setup:
    ``parallel enable``, ``{w add}``, ``{l critical}``; source and drain permute): the same
    model, L, gate and source/drain nets."""
    def key(d):
        return d.model, d.l, d.gate, frozenset(d.terminals)
    total: dict = {}
    for d in devs:
        total[key(d)] = total.get(key(d), 0) + d.w
    return {d: total[key(d)] for d in devs}


def w_steps(wg: int, tol: float, step: int = GRID) -> tuple[int, int]:
    """(inside, past): the most steps of ``step`` nm a device of summed width ``wg`` (nm) may
    grow by and stay within ``tol`` however the relative difference is taken (growth / ``wg``,
    the smaller base), and the fewest that leave it (growth / (``wg`` + growth), the larger)."""
    inside = 0
    while step * (inside + 1) < tol * wg:
        inside += 1
    past = 1
    while step * past <= tol * (wg + step * past):
        past += 1
    return inside, past


@dataclass(frozen=True)
class Widening:
    device: ExtDevice        # the (leftmost) device grown
    summed_w: int            # nm, over its parallel devices
    inside: int              # grid steps
    past: int
    gates: int = 1           # side by side gates of that one parallel device, grown together


def edge_distances(drawings) -> dict[str, int]:
    """The least distance (nm) of any diffusion and of any poly shape of ``drawings`` to its
    cell's top or bottom edge: nearer than the library already comes, a grown shape would meet
    neighbours no library cell is checked against."""
    out = {}
    for lay in ("diff", "poly"):
        out[lay] = min(min(r.y0 - d.boundary.y0, d.boundary.y1 - r.y1)
                       for d in drawings for l, r in d.shapes if l == lay)
    return out


def widenings(d: Drawing, devs: list[ExtDevice], tol: float,
              near: dict[str, int] | None = None) -> list[tuple[Widening, Drawing, Drawing]]:
    """Every way to grow one device of ``d`` (as netgen sees it: its parallel devices merged)
    on its rail side, an nfet down and a pfet up: a run of side by side gates of that device in
    one diffusion island, keeping every rule the grown shapes touch and coming no nearer to the
    cell's top or bottom edge than ``near`` (default: :func:`edge_distances` of ``d``).  Each is
    (its widening, the copy grown ``inside`` steps, the copy grown ``past`` steps).  The
    diffusion grows under the gates, between them, and poly.7 into the outer source and drain
    (to the island's end where that is nearer); each gate's poly grows with it, so that its end
    cap stays at poly.8."""
    import klayout.db as kdb

    def reg(*lays):
        return kdb.Region([kdb.Box(r.x0, r.y0, r.x1, r.y1) for l, r in d.shapes if l in lays]).merged()

    diff, poly = reg("diff"), reg("poly")
    implant = {"n": reg("nsdm"), "p": reg("psdm")}
    nwell = reg("nwell")
    gates = diff & poly
    b = d.boundary
    near = near or edge_distances([d])
    groups = parallel_widths(devs)
    key = lambda dv: (dv.model, dv.l, dv.gate, frozenset(dv.terminals))
    placed = []                                   # (gate box, device) of every MOSFET
    for dev in devs:
        if not ("nfet" in dev.model or "pfet" in dev.model):
            continue
        hit = [p.bbox() for p in gates.each() if p.is_box() and p.bbox().contains(kdb.Point(dev.x, dev.y))]
        if len(hit) == 1 and hit[0].height() == dev.w and hit[0].width() == dev.l:
            placed.append((hit[0], dev))
    out = []
    for island_poly in diff.each():
        island = kdb.Region(island_poly)
        row = sorted(((g, dv) for g, dv in placed if island.interacting(kdb.Region(g)).count()),
                     key=lambda t: t[0].left)
        for i in range(len(row)):
            for j in range(i, len(row)):
                run = row[i:j + 1]
                dev = run[0][1]
                pfet = "pfet" in dev.model
                edge = run[0][0].top if pfet else run[0][0].bottom
                if key(run[-1][1]) != key(dev) or (run[-1][0].top if pfet else run[-1][0].bottom) != edge:
                    break
                found = _widen(d, run, row[i - 1][0] if i else None,
                               row[j + 1][0] if j + 1 < len(row) else None, island, diff, poly,
                               implant["p" if pfet else "n"], nwell, pfet, edge, groups[dev], tol, near)
                if found:
                    out.append(found)
    return out


def _widen(d, run, left, right, island, diff, poly, implant, nwell, pfet, edge, wg, tol, near):
    import klayout.db as kdb
    b = d.boundary
    g0, g1 = run[0][0], run[-1][0]
    # poly.7 beyond the outer gates (or the island's end), poly.4 clear of a neighbour's poly
    ext = R["poly.7"]
    if (left and g0.left - left.right < ext + R["poly.4"]) or \
            (right and right.left - g1.right < ext + R["poly.4"]):
        return None
    x0 = g0.left - ext if left else max(island.bbox().left, g0.left - ext)
    x1 = g1.right + ext if right else min(island.bbox().right, g1.right + ext)
    # the island runs along the whole edge under the grown piece
    rim = kdb.Region(kdb.Box(x0, edge - 1, x1, edge) if pfet else kdb.Box(x0, edge, x1, edge + 1))
    if not (rim - diff).is_empty():
        return None
    columns = kdb.Region([kdb.Box(g.left, b.y0 - 1000, g.right, b.y1 + 1000) for g, _ in run])
    inside, past = w_steps(wg, tol, GRID * len(run))
    copies = []
    for k in (inside, past):
        dy = GRID * k
        if dy == 0:
            copies.append(_copy(d, d.shapes))
            continue
        bump = Rect(x0, edge, x1, edge + dy) if pfet else Rect(x0, edge - dy, x1, edge)
        caps = [Rect(g.left, edge, g.right, edge + dy + R["poly.8"]) if pfet
                else Rect(g.left, edge - dy - R["poly.8"], g.right, edge) for g, _ in run]
        kb = kdb.Region(kdb.Box(bump.x0, bump.y0, bump.x1, bump.y1))
        ke = kdb.Region([kdb.Box(c.x0, c.y0, c.x1, c.y1) for c in caps])
        if not _room(kb, ke, diff - island, poly - columns, implant, nwell, pfet, b, near):
            return None
        copies.append(_copy(d, list(d.shapes) + [("diff", bump)] + [("poly", c) for c in caps]))
    return (Widening(run[0][1], wg, inside, past, len(run)), *copies)


def _room(bump, ext, other_diff, other_poly, implant, nwell, pfet: bool, b: Rect, near) -> bool:
    """Whether the grown diffusion ``bump`` and poly ``ext`` keep every spacing and enclosure
    they touch (difftap.3, poly.2, poly.4, n/psd.5a, difftap.8 / difftap.9) and come no nearer
    to the cell's top or bottom edge than the drawing's own diffusion and poly."""
    um = lambda rule: round(R[rule])          # nm

    def edge_gap(reg):
        bb = reg.bbox()
        return min(bb.bottom - b.y0, b.y1 - bb.top)
    if edge_gap(bump) < near["diff"] or edge_gap(ext) < near["poly"]:
        return False
    if not (bump.sized(um("difftap.3") - 1) & other_diff).is_empty():
        return False
    if not (ext.sized(um("poly.2") - 1) & other_poly).is_empty():
        return False
    if not (ext.sized(um("poly.4") - 1) & other_diff).is_empty() or \
            not (bump.sized(um("poly.4") - 1) & other_poly).is_empty():
        return False
    sd = "psd.5a" if pfet else "nsd.5a"
    if not (bump.sized(um(sd)) - implant).is_empty():
        return False
    if pfet:
        return (bump.sized(um("difftap.8")) - nwell).is_empty()
    return (bump.sized(um("difftap.9") - 1) & nwell).is_empty()


def pick_widening(found: list[tuple[Widening, Drawing, Drawing]]):
    """The device to widen: one whose inside side is a real step (summed W above the width
    that one grid step already leaves the tolerance at) when any is, then the fewest steps
    past, then the fewest gates grown, then the lowest, leftmost gate; None when no device can
    grow."""
    if not found:
        return None
    return min(found, key=lambda f: (f[0].inside == 0, f[0].past, f[0].gates, f[0].device.y,
                                     f[0].device.x))


@damage("one device's W just past netgen's tolerance", "layout", "lvs")
def w_past(d: Drawing, devs: list[ExtDevice], tol: float, near=None) -> Drawing | None:
    """The device of :func:`pick_widening` grown the fewest grid steps that leave the kit's
    netgen W tolerance (``tol``: :func:`netgen_w_tolerance`) on its summed parallel W."""
    f = pick_widening(widenings(d, devs, tol, near))
    return None if f is None else f[2]


@damage("the same device's W just inside netgen's tolerance", "layout", "none")
def w_inside(d: Drawing, devs: list[ExtDevice], tol: float, near=None) -> Drawing | None:
    """The same device grown the most grid steps that stay within the tolerance (none when a
    single step already leaves it: the copy is then the cell unchanged).  It must pass every
    check."""
    f = pick_widening(widenings(d, devs, tol, near))
    return None if f is None else f[1]


# ------------------------------------------------------------------ the schematic's port order

@damage("two ports swapped on the .SUBCKT line", "cdl", "lvs")
def ports_swapped(text: str, cell: str) -> str | None:
    """The schematic with the first two ports of ``.SUBCKT cell`` swapped (continuation lines
    read); None when the cell has fewer than two ports."""
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            body = "".join(lines[i:j])
            words = re.findall(r"\S+", body.replace("\n+", " "))
            ports = [w for w in words[2:] if "=" not in w]
            if len(ports) < 2:
                return None
            a, b = ports[:2]
            new = f"{words[0]} {cell} {b} {a} " + " ".join(words[4:]) if words[2:4] == [a, b] else None
            if new is None:
                raise ValueError(f".SUBCKT {cell}: parameters before the ports")
            return "".join(lines[:i]) + new.rstrip() + "\n" + "".join(lines[j:])
    return None
