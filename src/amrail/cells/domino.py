"""The domino cells of the library: each solved by the engine from its hand CDL
(``cells/<name>.cdl``, ``amrail.cells.solved``), its function that of ``amrail.logic.functions``
with ``clk`` (both rails low in precharge, ``docs/domino.md``).  The GPK is built as one cell
per output (``gpk_d1_g``, ``_p``, ``_k``: ``amrail.logic.functions.stage``); why is in
``docs/domino.md``, "Cells built in parts"."""
from __future__ import annotations

from ..logic.functions import CELLS as LOGIC, Cell, stage
from ..logic.verilog import expressions
from .registry import cell
from . import solved

# library cell -> (logic cell, its outputs this cell draws (all when empty), nearest
# sky130_fd_sc_hs static cell)
DOMINO = {
    "and2_d1": ("and2", (), "and2_1"),
    "and2_d2": ("and2", (), "and2_1"),
    "or2_d1": ("or2", (), "or2_1"),
    "or2_d2": ("or2", (), "or2_1"),
    "ao21_d1": ("ao21", (), "a21o_1"),
    "ao21_d2": ("ao21", (), "a21o_1"),
    **{f"gpk_{form}_{o}": ("gpk", (o,), "ha_1") for form in ("d1", "d2") for o in "gpk"},
}


FORMS = ("d1", "d2")

# Cells with a hand CDL in cells/ and no layout yet: the adder's remaining cells
# (docs/domino.md, "Cells built in parts").  Library cell -> (logic cell, its outputs this
# cell draws (all when empty)).  They are not registered: ``make lib`` does not solve them and
# verilog/amrail.v does not hold them; their Verilog models are verilog/amrail_planned.v
# (``python -m amrail.writer.verilog --planned``).  The G3, H4 and I4 gates are one rail each
# of the logic cells g3h4i4 and i4; H8 is the same G3 and H4 gates on the upper nibble
# (``amrail.mission.SHARED_PARTS``).
PLANNED = {
    **{f"g3_{f}_{r}": ("g3h4i4", (f"g3_{r}",)) for f in FORMS for r in "hl"},
    **{f"h4_{f}_{r}": ("g3h4i4", (f"h4_{r}",)) for f in FORMS for r in "hl"},
    **{f"i4_{f}_{r}": ("i4", (f"i4_{r}",)) for f in FORMS for r in "hl"},
    **{f"g70_{f}_{c}": ("g70", (f"{c}_h", f"{c}_l")) for f in FORMS for c in ("c0", "c1")},
    **{f"manchester3_{f}_{r}": ("manchester3", tuple(f"c{j}_{r}" for j in range(3)))
       for f in FORMS for r in "hl"},
    **{f"sum_select_{f}": ("sum_select", ()) for f in FORMS},
    "input_gate_d1": ("input_gate", ()),
    # the adder's own cells, footed only (its netlist is D1 throughout: docs/equations.md)
    **{f"i3_d1_{r}": ("i3", (f"i3_{r}",)) for r in "hl"},
    **{f"manchester3or_d1_{r}": ("manchester3or", tuple(f"c{j}_{r}" for j in range(3))) for r in "hl"},
    "carry_select_d1": ("carry_select", ()),
}


# Drive variants the adder uses (``amrail.cells.drive``: the x1 cell's hand CDL with its output
# stage widened; chosen per instance by ``amrail.block.adder_loads``).  Planned like the cells
# above: a CDL in cells/ and a Verilog model, no layout yet.  Each computes its x1 cell's logic.
VARIANTS = tuple(f"{c}_x4" for c in (
    "input_gate_d1", "gpk_d1_g", "gpk_d1_p", "gpk_d1_k", "g3_d1_h", "g3_d1_l", "h4_d1_h", "h4_d1_l",
    "i3_d1_h", "i3_d1_l", "i4_d1_h", "i4_d1_l", "g70_d1_c0", "g70_d1_c1", "sum_select_d1",
    "carry_select_d1")) + tuple(f"{c}_s2" for c in (
    "manchester3_d1_h", "manchester3_d1_l", "manchester3or_d1_h", "manchester3or_d1_l"))
for _v in VARIANTS:
    _b = _v.rsplit("_", 1)[0]
    PLANNED[_v] = PLANNED[_b] if _b in PLANNED else DOMINO[_b][:2]


def logic_of(name: str) -> Cell:
    """The logic model of library cell ``name``, built or planned (a stage of it when the
    cell is a part)."""
    if name in DOMINO:
        logic, outputs, _ = DOMINO[name]
    elif name in PLANNED:
        logic, outputs = PLANNED[name]
    else:
        raise KeyError(f"{name} is no domino cell of the library, built or planned")
    return _stage(logic, outputs)


def _stage(logic: str, outputs: tuple) -> Cell:
    key = (logic, outputs)
    if key not in _STAGES:
        _STAGES[key] = stage(LOGIC[logic], outputs) if outputs else LOGIC[logic]
    return _STAGES[key]


_STAGES: dict = {}


def planned_defs() -> list:
    """The planned cells as cell definitions for the Verilog writer (no drawing: they have no
    layout)."""
    from .registry import CellDef

    def no_layout():
        raise ValueError("a planned cell has no layout")
    out = []
    for name in sorted(PLANNED):
        lc = logic_of(name)
        out.append(CellDef(name=name, draw=no_layout, kind="domino", inputs=tuple(lc.inputs),
                           outputs=tuple(lc.outputs), function=expressions(lc)))
    return out


def _register(name: str, hs: str) -> None:
    lc = logic_of(name)
    cell(name=name, kind="domino", inputs=tuple(lc.inputs), outputs=tuple(lc.outputs),
         function=expressions(lc), nearest_hs=hs)(lambda: solved.drawing(name))


for _name, (_, _, _hs) in DOMINO.items():
    _register(_name, _hs)
