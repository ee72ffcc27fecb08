"""A decorator per cell (as gdsfactory does): ``@cell(...)`` registers a
drawing function with the facts every view needs."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from ..geom import Drawing


@dataclass(frozen=True)
class CellDef:
    name: str                    # without the amrail__ prefix
    draw: Callable[[], Drawing]
    lef_class: str = "CORE"      # CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH, CORE TIELOW
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    function: dict = field(default_factory=dict)   # output -> Boolean expression
    kind: str = "logic"          # logic | tap | fill | tie | domino
    nearest_hs: str = ""         # nearest sky130_fd_sc_hs cell, for reports


CELLS: dict[str, CellDef] = {}


def cell(**kw):
    def deco(fn):
        name = kw.pop("name", fn.__name__)
        if name in CELLS:
            raise ValueError(f"cell {name} registered twice")
        CELLS[name] = CellDef(name=name, draw=lambda: fn_named(fn, name), **kw)
        return fn
    return deco


def fn_named(fn, name: str) -> Drawing:
    """The drawing of ``fn`` named ``name``, its labels in the order of the ports of the cell's
    hand CDL (``cells/<name>.cdl``, when there is one): the order in which Magic then writes the
    extracted ``.subckt`` line, which LVS compares with the CDL's."""
    from .. import cdl
    from ..writer.gds import PREFIX
    from .solved import cdl_path

    d = fn()
    d.name = name
    path = cdl_path(name)
    if path.is_file():
        d.order_labels(cdl.subckt_ports(path, PREFIX + name))
    return d


def all_cells() -> list[CellDef]:
    from . import domino, library  # noqa: F401  (register)
    return [CELLS[k] for k in sorted(CELLS)]
