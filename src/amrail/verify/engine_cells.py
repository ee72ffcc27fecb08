"""Checks of engine-built cells (used by amrail.engine_report).

verify() puts every built cell between taps and in an hs abutment array
(amrail.verify.rows.check_set), runs Magic drc(full) + LVS extraction
(verify.magic_batch), the kit's KLayout deck over the container (one run,
markers attributed per array), netgen LVS against the cell's CDL, and, when
asked, a Magic extraction with parasitic C simulated at tt and ss: a static
cell against a Boolean function table (sim.functional), a domino cell (its CDL
has a clk input) through the domino bench (char.domino: every valid dual-rail
code through precharge/evaluate cycles) against its logic definition
(logic.functions)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from .. import cdl as cdl_mod
from ..cells.registry import all_cells
from ..geom import Drawing
from ..logic.functions import Cell as LogicCell
from ..sim import ngspice
from . import klayout_drc, layers, markers, rows
from .cuts import cut_problems
from . import lvs as lvs_mod
from . import magic as magic_mod
from .magic_batch import run_batch
from ..writer.gds import cell_name, new_library, to_cell

CORNERS = tuple(ngspice.CORNERS)


@dataclass
class CellCheck:
    name: str
    magic_taps: dict = field(default_factory=dict)
    magic_abut: dict = field(default_factory=dict)
    klayout_taps: dict = field(default_factory=dict)
    klayout_abut: dict = field(default_factory=dict)
    lvs_ok: bool = False
    lvs_summary: str = ""
    sim: dict = field(default_factory=dict)      # corner -> (ok, summary)
    cuts: list = field(default_factory=list)     # cuts not an exact square (verify.cuts)
    pex: Path | None = None                      # the netlist simulated (extracted with C)
    pins: list | None = None                     # pin shapes off their drawing (verify.pins)
    shorted: tuple = ()                          # port pairs Magic found electrically shorted

    def failures(self) -> list[str]:
        f = []
        if self.pins is None:
            f.append("pin shapes on their drawing: not run")
        elif self.pins:
            f.append(f"pins: {self.pins}")
        if self.shorted:
            f.append(f"ports electrically shorted: {list(self.shorted)}")
        for k in ("magic_taps", "magic_abut", "klayout_taps", "klayout_abut", "cuts"):
            if getattr(self, k):
                f.append(f"{k}: {getattr(self, k)}")
        if not self.lvs_ok:
            f.append(f"LVS: {self.lvs_summary}")
        for c, (ok, s) in self.sim.items():
            if not ok:
                f.append(f"sim {c}: {s}")
        return f

    def line(self) -> str:
        f = self.failures()
        sims = ", ".join(f"{c.split('_')[0]} {'ok' if ok else 'FAIL'}" for c, (ok, _) in self.sim.items())
        return ("clean: Magic 0/0, KLayout 0/0, LVS match" + (f", sim {sims}" if sims else "")) \
            if not f else "FAIL: " + "; ".join(f)


def _tap() -> Drawing:
    return next(c for c in all_cells() if c.name == "tap").draw()


def is_domino(nl: cdl_mod.Netlist) -> bool:
    """A domino cell is one with a ``clk`` input (footed domino: precharge while clk is low)."""
    return nl.directions.get("clk") == "input"


def simulate(name: str, top: str, cdl_path: Path, pex: Path, fn, wd: Path) -> dict:
    """corner -> (ok, summary) of the extracted netlist ``pex`` (subcircuit ``top``).

    Static or domino is decided from the CDL (:func:`is_domino`); ``fn`` must be of the
    matching kind: a table {'inputs', 'outputs', 'function'} for a static cell, a
    :class:`amrail.logic.functions.Cell` (or a ``stage`` of one) for a domino cell."""
    nl = cdl_mod.read(cdl_path)
    if is_domino(nl):
        if not isinstance(fn, LogicCell):
            raise ValueError(f"{name}: a domino cell (clk input) needs a logic definition "
                             f"(amrail.logic.functions.Cell), not {type(fn).__name__}")
        from ..char import domino
        runs = domino.characterise(pex, top, fn, wd, corners=CORNERS)
        return {c: (runs[c].functional, runs[c].summary()) for c in CORNERS}
    if isinstance(fn, LogicCell):
        raise ValueError(f"{name}: a logic definition ({fn.name}) for a cell without a clk input")
    from ..sim import functional
    c = SimpleNamespace(name=name, kind="logic", inputs=tuple(fn["inputs"]),
                        outputs=tuple(fn["outputs"]), function=fn["function"])
    res = {}
    for corner in CORNERS:
        fr = functional.check(c, corner, pex, wd)
        res[corner] = (fr.ok, fr.summary())
    return res


def drc(drawings: list[Drawing], out: Path) -> tuple[dict[str, CellCheck], Path, dict]:
    """Magic drc(full) and the kit's KLayout deck on every drawing between taps and in its hs
    abutment array: per cell a CellCheck with the DRC fields filled (LVS not run), the library
    GDS written, and Magic's per-cell results (their LVS netlists)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    g = [to_cell(d) for d in drawings]
    tap = to_cell(_tap())
    lib = new_library()
    for c in g:
        lib.add(c)
    lib.add(tap)
    lib_gds = out / "cells.gds"
    lib.write_gds(str(lib_gds))
    cs = rows.check_set(g, tap, rows.load_hs(), hs_control=False)
    check_gds = rows.write(cs, out / "check.gds")
    unk = layers.unknown_layers(check_gds)
    if unk:
        raise RuntimeError(f"unknown layers in {check_gds}: {unk}")
    names = [c.name for c in g]
    arrs = [cs.arrays[n].taps for n in names] + [cs.arrays[n].abut for n in names]
    mres = run_batch(check_gds, names + arrs, out / "magic")
    kl = klayout_drc.drc(check_gds, cs.container, out / "klayout")
    per, orphans = markers.attribute(markers.klayout_boxes(kl.report), cs.owner)
    res: dict[str, CellCheck] = {}
    for d, n in zip(drawings, names):
        a = cs.arrays[n]
        res[d.name] = CellCheck(d.name, mres[a.taps].drc_by_rule, mres[a.abut].drc_by_rule,
                                per.get(a.taps, {}), per.get(a.abut, {}),
                                pins=mres[n].pins, shorted=mres[n].shorted)
    drawn = {n: d.name for d, n in zip(drawings, names)}
    for n, found in cut_problems(lib_gds, names).items():
        res[drawn[n]].cuts = found
    if orphans:
        for r in res.values():
            r.klayout_taps = dict(r.klayout_taps, orphan_markers=len(orphans))
    return res, lib_gds, {d.name: mres[n] for d, n in zip(drawings, names)}


def verify(cells: list[tuple[Drawing, Path]], out: Path, functions: dict | None = None) -> dict[str, CellCheck]:
    """``cells``: (drawing, CDL path).  ``functions``: cell -> what the simulation after
    extraction checks it against (see :func:`simulate`); cells not in it are not simulated."""
    out = Path(out).resolve()
    res, lib_gds, mres = drc([d for d, _ in cells], out)
    for d, cdl_path in cells:
        r = res[d.name]
        n = cell_name(d.name)
        lv = lvs_mod.lvs(mres[d.name].netlist, n, cdl_path, d.name, out / "lvs")
        r.lvs_ok, r.lvs_summary = lv.ok, lv.summary
        fn = (functions or {}).get(d.name)
        if fn:
            pex = magic_mod.extract(lib_gds, n, out / "pex" / d.name, parasitics=True)
            r.pex, r.sim = pex, simulate(d.name, n, cdl_path, pex, fn, out / "sim" / d.name)
    return res


def pin_access_of(cells: list[tuple[Drawing, Path]], out: Path) -> dict[str, list[str]]:
    """OpenROAD's pin access on every signal pin of every engine-built cell, in all four
    orientations, each pin asked about alone (verify.pin_access.library_pin_access) on the
    cells' LEF as the library's writer makes it: cell -> problems ('pin: orientations' without
    an access point, or what kept the run from its end); empty when every pin is reached."""
    from ..writer.lef import lef_text, macro_name
    from .pin_access import describe, library_pin_access
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    defs = []
    for d, cdl_path in cells:
        nl = cdl_mod.read(cdl_path)
        sup = nl.supplies()
        defs.append(SimpleNamespace(
            name=d.name, lef_class="CORE", draw=lambda d=d: d,
            inputs=tuple(p for p in nl.ports if p not in sup and nl.directions.get(p) == "input"),
            outputs=tuple(p for p in nl.ports if p not in sup and nl.directions.get(p) == "output")))
    lef = out / "cells.lef"
    lef.write_text(lef_text(defs))
    pa = library_pin_access(lef, out / "run")
    res: dict[str, list[str]] = {d.name: list(pa.problems) for d in defs}
    by_macro = {macro_name(d.name): d.name for d in defs}
    for line in describe(pa.missing):            # 'macro pin: orientations'
        res[by_macro[line.split()[0]]].append(line)
    return res
