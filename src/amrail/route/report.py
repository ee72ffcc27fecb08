"""Checks of engine-built cells and the engine report.

verify() puts every built cell between taps and in an hs abutment array
(amrail.verify.rows.check_set), runs Magic drc(full) + LVS extraction
(verify.magic_batch), the kit's KLayout deck over the container (one run,
markers attributed per array), netgen LVS against the cell's CDL, and, when
asked, a Magic extraction with parasitic C simulated at tt and ss against a
Boolean function (sim.functional)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from ..cells.registry import all_cells
from ..geom import Drawing
from ..sim import ngspice
from ..verify import klayout_drc, layers, markers, rows
from ..verify import lvs as lvs_mod
from ..verify import magic as magic_mod
from ..verify.magic_batch import run_batch
from ..writer.gds import new_library, to_cell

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

    def failures(self) -> list[str]:
        f = []
        for k in ("magic_taps", "magic_abut", "klayout_taps", "klayout_abut"):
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


def verify(cells: list[tuple[Drawing, Path]], out: Path, functions: dict | None = None) -> dict[str, CellCheck]:
    """``cells``: (drawing, CDL path).  ``functions``: cell -> {'inputs', 'outputs', 'function'}
    for the functional simulation (skipped for cells not in it)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    g = [to_cell(d) for d, _ in cells]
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
    for (d, cdl), n in zip(cells, names):
        a = cs.arrays[n]
        r = CellCheck(d.name, mres[a.taps].drc_by_rule, mres[a.abut].drc_by_rule,
                      per.get(a.taps, {}), per.get(a.abut, {}))
        lv = lvs_mod.lvs(mres[n].netlist, n, cdl, d.name, out / "lvs")
        r.lvs_ok, r.lvs_summary = lv.ok, lv.summary
        fn = (functions or {}).get(d.name)
        if fn:
            pex = magic_mod.extract(lib_gds, n, out / "pex" / d.name, parasitics=True)
            from ..sim import functional
            c = SimpleNamespace(name=d.name, kind="logic", inputs=tuple(fn["inputs"]),
                                outputs=tuple(fn["outputs"]), function=fn["function"])
            for corner in CORNERS:
                fr = functional.check(c, corner, pex, out / "sim" / d.name)
                r.sim[corner] = (fr.ok, fr.summary())
        res[d.name] = r
    if orphans:
        for r in res.values():
            r.klayout_taps = dict(r.klayout_taps, orphan_markers=len(orphans))
    return res
