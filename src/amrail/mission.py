"""What amrail promises, item by item, and the check that decides whether each item is built.

The items: the domino cells of the 8-bit Naffziger adder (each footed, D1, and unfooted, D2,
where that form makes sense: ``docs/domino.md``), the proofs those cells owe (keeper margins and
faults after extraction, the comparison with hs, timing views), the adder blocks of Release 3 and
the variants after it.  Each item names its check: a function ``check(*args, workdir=...)`` that
returns the list of what is missing or wrong (empty: built).  ``tests/test_mission.py`` runs
every check; an item that is not built stands in ``unmet.toml`` with that test, as a strict
expected failure, so the list of unmet figures holds the whole mission and empties only when
all of it is built.

A check not written yet is named as ``module:function`` all the same: until that function exists
the item reports it as missing, together with the cells it needs that the library lacks.
"""
from __future__ import annotations

import importlib
import re
from dataclasses import dataclass
from pathlib import Path

from .spec import load as load_spec

REPO = Path(__file__).resolve().parents[2]
PREFIX = "amrail__"
NAFFZIGER = "High Speed Adder Design: Constructing an 8bit Naffziger Adder"
HOROWITZ = "Lecture 5: Adders"

@dataclass(frozen=True)
class DominoCell:
    logic: str              # the cell's name in amrail.logic.functions.CELLS
    title: str
    source: str             # where the reference documents define it
    forms: tuple[str, ...] = ("d1", "d2")

    def names(self) -> list[str]:
        return [f"{self.logic}_{f}" for f in self.forms]


DOMINO_CELLS = (
    DominoCell("gpk", "the 1-of-3-hot GPK", f"{NAFFZIGER}, section 3.2.1 (Figure 2)"),
    DominoCell("g3h4i4", "G3H4I4: H4:1 with G3:1 as a byproduct", f"{NAFFZIGER}, section 3.2.2 (Figure 3)"),
    DominoCell("i4", "I4", f"{NAFFZIGER}, section 3.2.2 (Figure 4)"),
    DominoCell("h8", "H8: the long pseudo-generate of the upper nibble", f"{NAFFZIGER}, section 3.2.2"),
    DominoCell("g70", "G7:0, the carry-select generate", f"{NAFFZIGER}, section 3.2.3 (Figure 5)"),
    DominoCell("manchester3", "a length-3 Manchester carry stage", f"{NAFFZIGER}, section 3.2.3 (Figure 6)"),
    DominoCell("sum_select", "the dual-rail sum-select gate", f"{NAFFZIGER}, section 3.2.5 (Figure 7)"),
    DominoCell("and2", "dual-rail AND2", "the adder's earlier carry out (docs/equations.md, item 13)"),
    DominoCell("or2", "dual-rail OR2", "the adder's G^1_3:0 (docs/equations.md)"),
    DominoCell("ao21", "dual-rail AO21", "the adder's earlier carry out (docs/equations.md, item 13)"),
    # The adder's own cells, footed only: the adder is D1 throughout (one clock, no delayed
    # precharge clock for a D2 stage behind a D1 stage; docs/domino.md, "Forms"), and no other
    # block of the mission takes them
    DominoCell("i3", "I3:1 = T3 T2 T1, I4 without its bit 0 (the pseudo-carry 1)",
               f"{NAFFZIGER}, section 3.2.2 (Figure 4); docs/equations.md, item 12", forms=("d1",)),
    DominoCell("manchester3or", "a length-3 Manchester carry stage with an OR carry in",
               f"{NAFFZIGER}, section 3.2.3 (Figure 6); docs/equations.md, item 12", forms=("d1",)),
    DominoCell("carry_select", "the dual-rail carry-select gate of the carry out",
               "the adder's carry out (docs/equations.md, items 7 and 13)", forms=("d1",)),
    # footed only: its input is a static single-rail signal, high or low in precharge
    # (docs/domino.md, "Forms")
    DominoCell("input_gate", "the clocked input gate that forces both rails low in precharge",
               f"{NAFFZIGER}, section 4.0", forms=("d1",)),
)


def domino_cell_names() -> list[str]:
    return [n for c in DOMINO_CELLS for n in c.names()]


def _logic_of(name: str) -> str:
    return name.rsplit("_", 1)[0]


@dataclass(frozen=True)
class Item:
    key: str                        # the test id
    release: str                    # a key of amrail.unmet.RELEASES
    what: str
    check: str                      # "module:function"
    args: tuple = ()
    cells: tuple[str, ...] = ()     # the library cells the item needs


PROOFS = (
    Item("beside_hs", "2", "each domino cell measured after extraction beside the nearest hs cell "
         "(area, delay at equal load, energy) at every corner",
         "amrail.char.domino_library:beside_hs_problems", args=(tuple(domino_cell_names()),),
         cells=tuple(domino_cell_names())),
    Item("charge_sharing_h4", "2", "worst-case charge sharing on the H4 internal node after extraction "
         "at every corner: the dynamic node stays above the output inverter's threshold by the "
         "stated margin", "amrail.char.domino_library:charge_sharing_problems",
         args=(tuple(DOMINO_CELLS[1].names()),), cells=tuple(DOMINO_CELLS[1].names())),
    Item("noise_pulse", "2", "the largest input noise pulse (height and width) that does not flip an "
         "output during evaluate, every domino cell after extraction at every corner",
         "amrail.char.domino_library:noise_pulse_problems", args=(tuple(domino_cell_names()),),
         cells=tuple(domino_cell_names())),
    Item("stopped_clock", "2", "every dynamic node held through a stopped clock for at least 1 us at "
         "the slow corner, after extraction", "amrail.char.domino_library:stopped_clock_problems",
         args=(tuple(domino_cell_names()),), cells=tuple(domino_cell_names())),
    Item("keeper_removed", "2", "fault: G3H4I4 with its H4 keeper removed fails the charge-sharing test "
         "at every corner", "amrail.char.domino_library:keeper_removed_problems",
         args=(tuple(DOMINO_CELLS[1].names()),), cells=tuple(DOMINO_CELLS[1].names())),
    Item("a4_a1_swapped", "2", "fault: G3H4I4 with inputs A4 and A1 swapped fails function at every "
         "corner", "amrail.char.domino_library:input_swap_problems",
         args=(tuple(DOMINO_CELLS[1].names()), ("a4", "a1")), cells=tuple(DOMINO_CELLS[1].names())),
    Item("timing_views", "2", "timing views of the domino cells: every shipped Liberty holds each "
         "domino cell with clk as its clock pin and arcs from clk to every output rail",
         "amrail.mission:timing_view_problems", cells=tuple(domino_cell_names())),
)


BLOCKS = (
    Item("adder8_netlist", "3", "a hand-written structural 8-bit adder (block/amrail_adder8.v, module "
         "amrail_adder8) made only of amrail cells, the paper's hierarchy",
         "amrail.block.adder:netlist_problems"),
    Item("adder8_icarus", "3", "the structural adder in Icarus against all 2^17 operand and carry "
         "pairs, precharge between vectors, both rails checked", "amrail.block.adder:icarus_problems",
),
    Item("adder8_wired", "3", "the adder wired from the cells' extracted netlists in ngspice at every "
         "corner on the worst vectors; a removed keeper fails a vector",
         "amrail.block.adder:wired_problems"),
    Item("adder8_signoff", "3", "the adder placed and routed in OpenROAD (sky130hs), its merged GDS at "
         "0 in Magic and KLayout DRC, no unknown layers, LVS match",
         "amrail.block.adder:signoff_problems"),
    Item("adder8_timing", "3", "the routed adder timed by OpenSTA with the domino Liberty and its "
         "parasitics within 10 % of ngspice on the extracted block, at every corner",
         "amrail.block.adder:timing_problems"),
    Item("adder8_inventory", "3", "the adder's area and transistor count beside the reference paper's "
         "gate inventory (its Table 2, 606 transistors) and a Yosys-synthesised sky130hs adder",
         "amrail.block.adder:inventory_problems"),
    Item("ci_block_every_cell", "3", "a CI block that uses every library cell, the domino cells "
         "included (block/amrail_demo.v)", "amrail.mission:ci_block_problems",
         cells=tuple(domino_cell_names())),
)

NEXT = (
    Item("adder16_carry_select", "next", "a 16-bit dual-level carry-select adder from amrail cells "
         f"({HOROWITZ}, Architecture and 16-bit Logic), placed, routed and signed off",
         "amrail.block.carry_select:adder16_problems"),
    Item("single_rail_carry", "next", "single-rail carries with a static sum mux "
         f"({HOROWITZ}, Domino Implementation, option 1)", "amrail.block.carry_select:single_rail_problems"),
)


# ------------------------------------------------------------------ the library as built

def library_cells() -> set[str]:
    from .cells.registry import all_cells
    return {c.name for c in all_cells()}


# Mission cells the library builds from gates that it shares between them (docs/domino.md,
# "Cells built in parts"): G3H4I4 is the G3, H4 and I4 gates side by side, one library cell per
# rail (``g3_d1_h``, ``g3_d1_l``, ...), and H8 the same G3 and H4 gates on the upper nibble.
SHARED_PARTS = {"g3h4i4": ("g3", "h4", "i4"), "h8": ("g3", "h4")}


def part_sets(name: str) -> list[tuple[str, ...]]:
    """The ways ``name`` may be built in parts (docs/domino.md): its two halves, one per output
    rail (``_h``, ``_l``); for a cell with a 1-of-3-hot output triple, one part per output of
    the triple (``gpk_d1_g``, ``_p``, ``_k``); for a cell with several output pairs, one part
    per pair (``g70_d1_c0``, ``_c1``); and for G3H4I4 and H8 the shared gates of
    ``SHARED_PARTS``, one cell per rail (``g3_d1_h``, ``g3_d1_l``, ...)."""
    from .logic.functions import CELLS
    sets = [(f"{name}_h", f"{name}_l")]
    logic_name = _logic_of(name)
    logic = CELLS.get(logic_name)
    for tri in (logic.out_onehot if logic else ()):
        sets.append(tuple(f"{name}_{o}" for o in tri))
    if logic and len(logic.out_pairs) > 1:
        sets.append(tuple(f"{name}_{x}" for x in logic.out_pairs))
    if logic_name in SHARED_PARTS:
        form = name.rsplit("_", 1)[1]
        sets.append(tuple(f"{g}_{form}_{r}" for g in SHARED_PARTS[logic_name] for r in "hl"))
    return sets


def realised_by(name: str, library: set[str]) -> tuple[str, ...]:
    """The library cells that realise ``name``: the cell itself, or all parts of one of its
    part sets (:func:`part_sets`); () when none."""
    if name in library:
        return (name,)
    for parts in part_sets(name):
        if all(p in library for p in parts):
            return parts
    return ()


def missing_cells(names, library: set[str] | None = None) -> list[str]:
    library = library_cells() if library is None else library
    return [n for n in names if not realised_by(n, library)]


def shipped_libs() -> dict[str, Path]:
    """Corner -> the Liberty file the library ships for it (one per spec corner)."""
    return {c: REPO / "lib" / f"{PREFIX}{c}.lib" for c in load_spec().corners}


def _macro_names(lef_text: str) -> set[str]:
    from .verify.lef_check import parse_lef
    return set(parse_lef(lef_text)[0])


def _lib_cells(lib_text: str, where: str = "Liberty") -> set[str]:
    """The cells of a Liberty text (none for an empty one); text that is not Liberty is a
    ``ValueError`` naming ``where`` and the line."""
    from .char import libparse as L
    return {c.name for c in L.parse(lib_text, where).sub("cell")} if lib_text.strip() else set()


def _verilog_modules(text: str) -> set[str]:
    return set(re.findall(r"^\s*module\s+(\w+)", text, re.M))


def _cdl_subckt(path: Path) -> set[str]:
    from .cdl import parse
    return {n.name for n in parse(path.read_text(), str(path))} if path.is_file() else set()


def cell_view_problems(name: str, *, workdir: Path, lef_text: str | None = None,
                       lib_texts: dict[str, str] | None = None, verilog_text: str | None = None,
                       cdl_dir: Path | None = None, build: bool = True) -> list[str]:
    """What ``name`` lacks of a library cell: registered in the library (``@cell``), drawn into
    the build's GDS and .mag, a LEF macro, a cell in the Liberty of every shipped corner, a
    Verilog model and a hand-written CDL.  Each of the texts defaults to the committed view;
    a cell built as two halves needs every view of both."""
    library = library_cells()
    parts = realised_by(name, library)
    problems = []
    if not parts:
        problems.append(f"not in the library (no @cell {name}, nor all parts of "
                        + " or ".join("/".join(s) for s in part_sets(name)) + ")")
        parts = (name,)
    lef_text = (REPO / "lef" / "amrail.lef").read_text() if lef_text is None else lef_text
    if lib_texts is None:
        lib_texts = {c: p.read_text() if p.is_file() else "" for c, p in shipped_libs().items()}
    verilog_text = (REPO / "verilog" / "amrail.v").read_text() if verilog_text is None else verilog_text
    cdl_dir = REPO / "cells" if cdl_dir is None else cdl_dir
    macros, modules = _macro_names(lef_text), _verilog_modules(verilog_text)
    libs = {c: _lib_cells(t, f"lib/{PREFIX}{c}.lib") for c, t in lib_texts.items()}
    for part in parts:
        full = PREFIX + part
        if full not in macros:
            problems.append(f"no LEF macro {full} in lef/amrail.lef")
        for corner, cells in sorted(libs.items()):
            if full not in cells:
                problems.append(f"no Liberty cell {full} in lib/{PREFIX}{corner}.lib")
        if full not in modules:
            problems.append(f"no Verilog model module {full} in verilog/amrail.v")
        if full not in _cdl_subckt(cdl_dir / f"{part}.cdl"):
            problems.append(f"no hand CDL cells/{part}.cdl with .SUBCKT {full}")
    if build and all(p in library for p in parts):
        problems += build_problems(parts, workdir)
    return problems


def build_problems(parts, workdir: Path) -> list[str]:
    """The build (amrail.build.write_library) writes each of ``parts`` into its GDS as a top
    cell and as a .mag view."""
    from .build import write_library
    import gdstk

    gds = write_library(Path(workdir) / "build", names=list(parts), log=lambda *_: None)
    tops = {c.name for c in gdstk.read_rawcells(str(gds)).values()} if gds.is_file() else set()
    problems = []
    for part in parts:
        full = PREFIX + part
        if full not in tops:
            problems.append(f"the build's GDS holds no cell {full}")
        if not (Path(workdir) / "build" / "mag" / f"{full}.mag").is_file():
            problems.append(f"the build wrote no .mag view {full}.mag")
    return problems


def timing_view_problems(*, workdir: Path, lib_texts: dict[str, str] | None = None,
                         names=None, library: set[str] | None = None) -> list[str]:
    """Every domino cell the library holds, in the Liberty of every shipped corner: a ``clk``
    pin with ``clock : true`` and, on every output pin, a timing arc related to clk."""
    from .char import libparse as L

    if lib_texts is None:
        lib_texts = {c: p.read_text() if p.is_file() else "" for c, p in shipped_libs().items()}
    library = library_cells() if library is None else library
    problems = []
    for corner, text in sorted(lib_texts.items()):
        cells = {c.name: c for c in L.parse(text, f"lib/{PREFIX}{corner}.lib").sub("cell")} \
            if text.strip() else {}
        for name in domino_cell_names() if names is None else names:
            for part in realised_by(name, library):
                full = PREFIX + part
                cell = cells.get(full)
                if cell is None:
                    problems.append(f"{corner}: no Liberty cell {full}")
                    continue
                pins = {p.name: p for p in cell.sub("pin")}
                clk = pins.get("clk")
                if clk is None or clk.attrs.get("clock") != "true":
                    problems.append(f"{corner}: {full} has no pin clk with clock : true")
                for pin in pins.values():
                    if pin.attrs.get("direction") != "output":
                        continue
                    if not any(t.attrs.get("related_pin") == "clk" for t in pin.sub("timing")):
                        problems.append(f"{corner}: {full} output {pin.name} has no timing arc from clk")
    return problems


def ci_block_problems(*, workdir: Path, verilog: Path | None = None, config: Path | None = None) -> list[str]:
    """The CI block (block/amrail_demo.v with its flow config block/config.mk, whose taps and
    fills the flow adds) uses every library cell and every domino cell of the mission."""
    verilog = REPO / "block" / "amrail_demo.v" if verilog is None else verilog
    config = REPO / "block" / "config.mk" if config is None else config
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    used = set(re.findall(rf"^\s*{PREFIX}(\w+)\s+\S+\s*\(", text, re.M))
    for m in re.finditer(r"^\s*(?:override\s+)?export\s+(TAP_CELL_NAME|FILL_CELLS)\s*[:?]?=\s*((?:.*\\\n)*.*)$",
                         config.read_text(), re.M):
        used |= set(re.findall(rf"{PREFIX}(\w+)", m.group(2)))
    library = library_cells()
    want = sorted(library | {p for n in domino_cell_names() for p in (realised_by(n, library) or (n,))})
    return [f"{verilog.name} has no instance of {PREFIX}{c}" for c in want if c not in used]


# ------------------------------------------------------------------ every item and its check

def cell_items() -> tuple[Item, ...]:
    return tuple(Item(n, "2", f"{c.title}, {'footed (D1)' if n.endswith('_d1') else 'unfooted (D2)'}: "
                      "in the library with every view (GDS/.mag from the build, LEF, Liberty at every "
                      "shipped corner, Verilog model, hand CDL)", "amrail.mission:cell_view_problems",
                      args=(n,))
                 for c in DOMINO_CELLS for n in c.names())


def items() -> tuple[Item, ...]:
    return cell_items() + PROOFS + BLOCKS + NEXT


def resolve(check: str):
    """The function ``module:function`` names, or None while it is not written."""
    mod, _, fn = check.partition(":")
    try:
        module = importlib.import_module(mod)
    except ModuleNotFoundError as e:
        if e.name and mod.startswith(e.name):     # the module itself, not one it imports
            return None
        raise
    return getattr(module, fn, None)


def problems(item: Item, workdir: Path) -> list[str]:
    """What keeps ``item`` from being built: the cells it needs that the library lacks, a check
    not written yet, and then the check's own findings."""
    lack = missing_cells(item.cells)
    out = [f"needs {len(lack)} cell(s) the library lacks: {', '.join(lack)}"] if lack else []
    fn = resolve(item.check)
    if fn is None:
        out.append(f"its check {item.check} is not written yet")
    elif not out:
        out += fn(*item.args, workdir=Path(workdir))
    return out
