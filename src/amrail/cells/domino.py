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


def logic_of(name: str) -> Cell:
    """The logic model of library cell ``name`` (a stage of it when the cell is a part)."""
    logic, outputs, _ = DOMINO[name]
    return stage(LOGIC[logic], outputs) if outputs else LOGIC[logic]


def _register(name: str, hs: str) -> None:
    lc = logic_of(name)
    cell(name=name, kind="domino", inputs=tuple(lc.inputs), outputs=tuple(lc.outputs),
         function=expressions(lc), nearest_hs=hs)(lambda: solved.drawing(name))


for _name, (_, _, _hs) in DOMINO.items():
    _register(_name, _hs)
