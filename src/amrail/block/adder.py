"""The structural 8-bit adder of Release 3 (``block/amrail_adder8.v``): what its hand-written
netlist must be before it is simulated, placed and routed, its run in Icarus and its inventory.

    module amrail_adder8(clk, a[7:0], b[7:0], cin, s_h[7:0], s_l[7:0], cout_h, cout_l)

made only of amrail library cells, built (``verilog/amrail.v``) or planned (a hand CDL and no
layout yet: ``amrail.cells.domino.PLANNED``, ``verilog/amrail_planned.v``), with every cell of
the adder's hierarchy (High Speed Adder Design: Constructing an 8bit Naffziger Adder, Figure 1
and Table 2; ``docs/equations.md``).

    python -m amrail.block.adder --report reports/adder.md

runs the netlist in Icarus on all 2^17 vectors (``block/amrail_adder8_tb.v``) and writes the
inventory of cells and transistors (from the hand CDL of each cell) beside the paper's Table 2.
The copy with two wires crossed that the run must catch is tests/test_adder.py's (a patch
applied to a copy, ``tests/cases/adder/swap_two_wires.patch``).
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..verify.tools import revision

REPO = Path(__file__).resolve().parents[3]
NETLIST = REPO / "block" / "amrail_adder8.v"
TESTBENCH = REPO / "block" / "amrail_adder8_tb.v"
TB_MODULE = "amrail_adder8_tb"
# the cells' Verilog models: built cells, then planned cells
MODELS = (REPO / "verilog" / "amrail.v", REPO / "verilog" / "amrail_planned.v")
CELLS_DIR = REPO / "cells"
MODULE = "amrail_adder8"
ALL_VECTORS = 1 << 17          # every (a, b, cin)
# port -> (direction, width)
PORTS = {"clk": ("input", 1), "a": ("input", 8), "b": ("input", 8), "cin": ("input", 1),
         "s_h": ("output", 8), "s_l": ("output", 8), "cout_h": ("output", 1), "cout_l": ("output", 1)}
# the logic cells of the adder's hierarchy (amrail.logic.functions.CELLS; docs/equations.md,
# "The 8-bit adder"); either form will do.  The paper's cells, with I3:1 (i3) in place of I4:1
# and without H8 (its H8:5 is not used), and the project's own: the Manchester chain with an OR
# carry in (manchester3or), the OR2 of G^1_3:0 and the carry select of the carry out
ADDER_LOGIC = ("input_gate", "gpk", "g3h4i4", "i3", "i4", "g70", "manchester3", "manchester3or",
               "or2", "sum_select", "carry_select")
_KEYWORDS = {"input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1", "endmodule"}
_BEHAVIOUR = ("assign", "always", "initial", "reg", "function", "task")

# High Speed Adder Design: Constructing an 8bit Naffziger Adder, Table 2 (its rows and figures),
# and the amrail cells (by name prefix) of the same function: I4 by the i4 gates (I8:5) and the
# i3 gates (I3:1, in place of I4:1); H8 is not used (the carry out is the carry select)
PAPER_TABLE2 = (("1of3GPK", 8, ("gpk_",)), ("G3", 4, ("g3_",)), ("H4", 4, ("h4_",)),
                ("I4", 4, ("i4_", "i3_")), ("H8", 1, ()),
                ("Manchester Carry / RC", 10, ("manchester3_", "manchester3or_")),
                ("Sum Select", 8, ("sum_select_",)))
PAPER_TRANSISTORS = 606        # the same paper, its abstract
# the section of reports/adder.md that amrail.block.adder_bench writes after this module's part
TRANSISTOR_SECTION = "## Transistor level before layout"


def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", text), flags=re.S)


def declared_ports(body: str) -> dict[str, tuple[str, int]]:
    """Port declarations (``input [7:0] a, b;`` or in the ANSI header) -> (direction, width)."""
    out = {}
    for m in re.finditer(r"\b(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                         r"([A-Za-z_]\w*(?:\s*,\s*(?!input|output|inout)[A-Za-z_]\w*)*)", body):
        width = abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
        for name in re.split(r"\s*,\s*", m.group(4).strip()):
            out[name] = (m.group(1), width)
    return out


def instances(body: str) -> list[tuple[str, str]]:
    """(master, instance) of every module instance with named connections."""
    return [(m.group(1), m.group(2)) for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_\\]\S*)\s*\(\s*\.",
                                                           body, re.M)
            if m.group(1) not in _KEYWORDS]


_INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;",
                       re.M)
_PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")


def connections(body: str) -> dict[str, tuple[str, list[tuple[str, str]]]]:
    """instance -> (master, [(pin, net)]) for every instance statement with named connections;
    a net is written without blanks (``a[3]``), an open pin ``.x()`` as ''."""
    out = {}
    for m in _INSTANCE.finditer(body):
        if m.group(1) in _KEYWORDS:
            continue
        pins = [(p.group(1), re.sub(r"\s+", "", p.group(2))) for p in _PIN.finditer(m.group(3))]
        out[m.group(2)] = (m.group(1), pins)
    return out


@dataclass(frozen=True)
class Model:
    """A cell's pins, from its Verilog model: signal inputs and outputs, and the supply pins
    (``inout``, declared under ```ifdef USE_POWER_PINS``)."""
    inputs: tuple
    outputs: tuple
    supplies: tuple = ()


def read_models(paths=None) -> tuple[dict[str, Model], list[str]]:
    """``{cell name without the amrail__ prefix: Model}`` from the Verilog model files
    (``MODELS`` when None), and a finding per file that is missing or holds no model."""
    from ..writer.gds import PREFIX
    models, problems = {}, []
    for path in (MODELS if paths is None else paths):
        path = Path(path)
        if not path.is_file():
            hint = " --planned" if path.name == "amrail_planned.v" else ""
            problems.append(f"no Verilog models {path.parent.name}/{path.name} "
                            f"(python -m amrail.writer.verilog{hint})")
            continue
        text = _strip_comments(path.read_text())
        found = 0
        for name, ports in re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S):
            if not name.startswith(PREFIX):
                continue
            ins = tuple(re.findall(r"\binput\s+(?:wire\s+)?(\w+)", ports))
            outs = tuple(re.findall(r"\boutput\s+(?:wire\s+)?(\w+)", ports))
            sups = tuple(re.findall(r"\binout\s+(?:wire\s+)?(\w+)", ports))
            models[name[len(PREFIX):]] = Model(ins, outs, sups)
            found += 1
        if not found:
            problems.append(f"{path.parent.name}/{path.name} holds no amrail cell model")
    return models, problems


def logic_present(cells) -> set[str]:
    """The logic cells (``amrail.logic.functions.CELLS``) that the library cells ``cells`` (one
    name per instance) realise, whole or in parts.

    Each cell is mapped to its logic cell by ``amrail.cells.domino.logic_of`` (a part's logic
    is the name before ``[``); a logic cell is present when every output rail of it is drawn by
    some instance (i3, manchester3or and carry_select, the adder's own cells, so too).  The
    parts of G3H4I4, H8 and I8:5 are counted as the library builds them: g3 and h4 gates
    (logic g3h4i4, output rails g3_h, g3_l, h4_h, h4_l) and i4 gates (logic i4, rails i4_h,
    i4_l), where k "full copies" of a gate set means every one of its rails is drawn by at
    least k instances.  Then g3h4i4 is present with one copy of the g3/h4 gates (the adder
    takes G3:1 and H4:1 from them; its I4:1 is replaced by I3:1, docs/equations.md); i4
    (I8:5) with one copy of the i4 gate; h8 (the same g3 and h4 gates on the upper nibble)
    with a second copy of the g3/h4 gates, which the adder does not need (it takes only G7:5,
    a second g3 gate, from the upper nibble).  The rule counts gates, not the bits they sit
    on; the Icarus run checks the wiring.  A name that is no
    domino cell of the library, built or planned, counts by its name: ``<logic>_d1`` or
    ``<logic>_d2``, with an optional ``_h``/``_l`` (a test's stand-in library)."""
    from ..cells.domino import logic_of
    from ..logic.functions import CELLS as LOGIC

    cover: Counter = Counter()
    present = set()
    for name in cells:
        try:
            lc = logic_of(name)
        except KeyError:
            m = re.fullmatch(r"(.+?)_d[12](?:_[hl])?", name)
            if m:
                present.add(m.group(1))
            continue
        base = lc.name.split("[", 1)[0]
        for o in lc.outputs:
            cover[(base, o)] += 1

    def copies(logic, rails):
        return min(cover[(logic, r)] for r in rails)

    for logic, cell in LOGIC.items():
        if logic not in ("g3h4i4", "h8", "i4") and copies(logic, cell.outputs) >= 1:
            present.add(logic)
    g3h4 = copies("g3h4i4", ("g3_h", "g3_l", "h4_h", "h4_l"))
    if g3h4 >= 1:
        present.add("g3h4i4")
    if g3h4 >= 2:
        present.add("h8")
    if copies("i4", ("i4_h", "i4_l")) >= 1:
        present.add("i4")
    return present


def _bits(name: str, width: int) -> list[str]:
    return [name] if width == 1 else [f"{name}[{i}]" for i in range(width)]


def netlist_problems(*, workdir: Path, netlist: Path = NETLIST, library: set[str] | None = None,
                     logic_cells=None, models=None) -> list[str]:
    """What the netlist lacks: the file, the module with exactly the ports above, instances of
    library cells only (built or planned), an instance of every logic cell of the hierarchy
    (either form, whole or in parts: :func:`logic_present`), no behavioural code, and sound
    connections.

    Connections: every net is declared (a wire or a port; a bus by one of its bits, never whole
    on a cell pin) and no pin takes a constant (a tie cell gives one).  For every instance of a
    cell with a Verilog model (``MODELS``, or ``models``: {cell: Model}): each of its signal
    pins is connected and it names no pin the cell lacks (supply pins are optional, as in
    ``block/amrail_demo.v``); no net is driven by two outputs (cell outputs and module inputs),
    and every net an instance input reads is driven.  A net that touches a pin of a cell without
    a model is left out of the driver checks (its direction is unknown); the module's outputs
    must each be driven only when every instance has a model.  With the project's library
    (``library`` None) the models are read from ``MODELS`` and a library cell without one is a
    finding; with a stand-in ``library`` (a test's) no model is read unless ``models`` gives
    them, and the connections of its cells are then not checked."""
    from ..cells.domino import PLANNED
    from ..cells.registry import all_cells
    from ..writer.gds import PREFIX

    if not Path(netlist).is_file():
        return [f"no structural netlist {Path(netlist).name} under block/"]
    own_library = library is None
    library = {c.name for c in all_cells()} | set(PLANNED) if own_library else set(library)
    logic_cells = ADDER_LOGIC if logic_cells is None else logic_cells
    problems = []
    if models is None and own_library:
        models, model_problems = read_models()
        problems += model_problems
    models = models or {}
    text = _strip_comments(Path(netlist).read_text())
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    mod = [m for m in mods if m[0] == MODULE]
    if not mod:
        return problems + [f"{Path(netlist).name} defines no module {MODULE}"]
    _, header, body = mod[0]
    names = [re.sub(r".*?([A-Za-z_]\w*)\s*$", r"\1", p.strip()) for p in header.split(",") if p.strip()]
    if sorted(names) != sorted(PORTS):
        problems.append(f"{MODULE} ports {names}, not {list(PORTS)}")
    ports = declared_ports(header + ";" + body)
    for p, want in PORTS.items():
        if p in names and ports.get(p) != want:
            problems.append(f"{MODULE} port {p} is {ports.get(p)}, not {want[0]} of width {want[1]}")
    for word in _BEHAVIOUR:
        if re.search(rf"\b{word}\b", body):
            problems.append(f"{MODULE} holds '{word}': the netlist is cell instances only")
    insts = instances(body)
    if not insts:
        problems.append(f"{MODULE} instantiates no cell")
    conns = connections(body)
    used = []
    known = {}                                   # instance -> (cell, Model)
    for master, inst in insts:
        cell = master[len(PREFIX):] if master.startswith(PREFIX) else None
        if cell not in library:
            problems.append(f"instance {inst} is a {master}, not an amrail library cell (built or planned)")
            continue
        used.append(cell)
        if inst not in conns:
            problems.append(f"instance {inst} ({master}): its connections cannot be read")
        elif cell in models:
            known[inst] = (cell, models[cell])
        elif own_library:
            problems.append(f"instance {inst}: {master} has no Verilog model to read its ports from")
    present = logic_present(used)
    for logic in logic_cells:
        if logic not in present:
            problems.append(f"no instance of the {logic} cell (D1 or D2), whole or in parts")
    problems += _connection_problems(body, ports, conns, known)
    return problems


def _connection_problems(body, ports, conns, known) -> list[str]:
    widths = {p: w for p, (_, w) in ports.items()}
    for m in re.finditer(r"\bwire\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]*);", body):
        w = abs(int(m.group(1)) - int(m.group(2))) + 1 if m.group(1) else 1
        for n in re.split(r"\s*,\s*", m.group(3).strip()):
            if n:
                widths[n] = w
    declared = {b for n, w in widths.items() for b in _bits(n, w)}
    problems = []
    drivers: dict[str, list[str]] = {}
    readers: dict[str, list[str]] = {}
    unknown_nets = set()
    for p, (direction, w) in ports.items():
        if direction == "input":
            for b in _bits(p, w):
                drivers.setdefault(b, []).append(f"module input {b}")
    for inst, (master, pins) in conns.items():
        cell, model = known.get(inst, (None, None))
        seen = Counter(p for p, _ in pins)
        for pin, net in pins:
            where = f"{inst}.{pin}"
            if not net:
                continue
            if re.fullmatch(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+", net):
                problems.append(f"{where} takes the constant {net}: a tie cell gives a constant")
                continue
            if net not in declared:
                base = net.split("[", 1)[0]
                what = (f"the {widths[base]}-bit bus {base} whole" if net == base and widths.get(base, 1) > 1
                        else f"the undeclared net {net}")
                problems.append(f"{where} connects {what}")
                continue
            if model is None or pin not in model.inputs + model.outputs:
                unknown_nets.add(net)
            elif pin in model.outputs:
                drivers.setdefault(net, []).append(where)
            else:
                readers.setdefault(net, []).append(where)
        if model is None:
            continue
        for pin in sorted(seen):
            if seen[pin] > 1:
                problems.append(f"{inst} ({master}) connects port {pin} {seen[pin]} times")
        given = {p for p, net in pins if net}
        for pin in (*model.inputs, *model.outputs):
            if pin not in given:
                problems.append(f"{inst} ({master}) leaves port {pin} unconnected")
        for pin in sorted(set(seen) - set(model.inputs) - set(model.outputs) - set(model.supplies)):
            problems.append(f"{inst} ({master}) connects port {pin}, which the cell lacks")
    for net, who in sorted(drivers.items()):
        if len(who) > 1 and net not in unknown_nets:
            problems.append(f"net {net} is driven by {len(who)} outputs: {', '.join(who)}")
    for net, who in sorted(readers.items()):
        if net not in drivers and net not in unknown_nets:
            problems.append(f"net {net} is driven by nothing, read by {', '.join(who)}")
    if len(known) == len(conns):
        for p, (direction, w) in ports.items():
            if direction == "output":
                for b in _bits(p, w):
                    if b not in drivers:
                        problems.append(f"module output {b} is driven by nothing")
    return problems


# ------------------------------------------------------------------ Icarus


@dataclass
class IcarusResult:
    """One Icarus run of a netlist with the testbench: the counts of its summary line (None
    when there is none), the vectors asked for, the CPU time of the simulation and findings."""
    expected: int
    vectors: int | None = None
    wrong: int | None = None
    precharge_fail: int | None = None
    cpu_s: float = 0.0
    problems: list = field(default_factory=list)
    log: Path | None = None

    @property
    def right(self) -> int | None:
        return None if self.vectors is None or self.wrong is None else self.vectors - self.wrong


_RESULT = re.compile(r"^RESULT vectors=(\d+) wrong=(\d+) precharge_fail=(\d+)\s*$")


def _tool(tool: str, cmd: list, log: Path) -> tuple[int | None, str]:
    """(status, log text) of a tool run; status None when it could not run (the text says why)."""
    from ..verify.tools import ToolError, run
    try:
        res = run(tool, cmd, log, check=False)
    except ToolError as e:
        return None, str(e)
    return res.returncode, res.text()


def _failed(what: str, status: int | None, text: str) -> str:
    how = "could not run" if status is None else f"status {status}"
    tail = "\n    ".join(text.strip().splitlines()[-12:])
    return f"icarus: {what} failed ({how}):\n    {tail}"


def icarus_run(*, workdir: Path, netlist: Path = NETLIST, vectors: int | None = None,
               testbench: Path = TESTBENCH, models=MODELS) -> IcarusResult:
    """Compile ``netlist`` with the cell models and ``testbench`` (``iverilog -g2012 -Wall``) and
    run it (``vvp``) on ``vectors`` vectors (all 2^17 when None).  Every iverilog warning, a
    compile or run failure, a missing tool, a missing or doubled summary line and a vector count
    other than the one asked for are findings, as are wrong vectors and failed precharges."""
    n = ALL_VECTORS if vectors is None else int(vectors)
    if not 1 <= n <= ALL_VECTORS:
        raise ValueError(f"vectors must be 1 .. {ALL_VECTORS}, not {n}")
    out = IcarusResult(expected=n)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [Path(p) for p in (*models, netlist, testbench)]
    lack = [str(p) for p in sources if not p.is_file()]
    if lack:
        out.problems.append(f"icarus: missing source file(s): {', '.join(lack)}")
        return out
    vvp_file = workdir / "adder8.vvp"
    status, text = _tool("iverilog", ["iverilog", "-g2012", "-Wall", "-s", TB_MODULE, "-o", vvp_file,
                                      *sources], workdir / "iverilog.log")
    if status != 0:
        out.problems.append(_failed("compile", status, text))
        return out
    warnings = [ln for ln in text.splitlines() if "warning" in ln.lower()]
    if warnings:
        out.problems.append("icarus: compile warnings:\n    " + "\n    ".join(warnings[:12]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    out.log = workdir / "vvp.log"
    status, text = _tool("vvp", ["vvp", "-n", vvp_file, f"+vectors={n}"], out.log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    out.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        out.problems.append(_failed("vvp", status, text))
    lines = text.splitlines()
    found = [m for m in (_RESULT.match(ln) for ln in lines) if m]
    if len(found) != 1:
        out.problems.append(f"icarus: {len(found)} summary lines 'RESULT vectors=.. wrong=.. "
                            "precharge_fail=..' in the vvp output, not one")
        return out
    out.vectors, out.wrong, out.precharge_fail = (int(g) for g in found[0].groups())
    if out.vectors != n:
        out.problems.append(f"icarus: {out.vectors} vectors run, not {n}")
    firsts = [ln for ln in lines if ln.startswith(("WRONG ", "PRECHARGE "))][:4]
    detail = "".join(f"\n    {ln}" for ln in firsts)
    if out.wrong:
        out.problems.append(f"icarus: {out.wrong} of {out.vectors} vectors give a wrong sum or carry rail"
                            + detail)
    if out.precharge_fail:
        out.problems.append(f"icarus: {out.precharge_fail} of {out.vectors} precharges leave an output rail "
                            "not 0" + ("" if out.wrong else detail))
    return out


def icarus_problems(*, workdir: Path, netlist: Path = NETLIST, vectors: int | None = None,
                    testbench: Path = TESTBENCH) -> list[str]:
    """The findings of :func:`icarus_run` (empty: every vector right, every precharge clean)."""
    return icarus_run(workdir=workdir, netlist=netlist, vectors=vectors, testbench=testbench).problems


# ------------------------------------------------------------------ inventory


@dataclass(frozen=True)
class InventoryRow:
    cell: str
    count: int
    transistors: int          # per instance, from cells/<cell>.cdl (a device of m copies counts m)
    keepers: int              # per instance: pfets named MKP_*
    planned: bool             # a hand CDL and no layout yet

    @property
    def transistors_total(self) -> int:
        return self.count * self.transistors

    @property
    def keepers_total(self) -> int:
        return self.count * self.keepers


def inventory(netlist: Path = NETLIST, cells_dir: Path = CELLS_DIR) -> list[InventoryRow]:
    """The netlist's cells by type and count (tie cells too), with transistors and keepers per
    cell from its hand CDL; ``amrail.cdl.CdlError`` when a cell has no readable CDL."""
    from .. import cdl
    from ..cells.domino import PLANNED
    from ..char.prelayout import counts as cdl_counts
    from ..writer.gds import PREFIX

    body = _strip_comments(Path(netlist).read_text())
    counts = Counter(master[len(PREFIX):] if master.startswith(PREFIX) else master
                     for master, _ in instances(body))
    rows = []
    for cell, n in sorted(counts.items()):
        t, k = cdl_counts(cdl.read(Path(cells_dir) / f"{cell}.cdl"))
        rows.append(InventoryRow(cell=cell, count=n, transistors=t, keepers=k, planned=cell in PLANNED))
    return rows


# ------------------------------------------------------------------ report


def _icarus_line(r: IcarusResult) -> str:
    if r.vectors is None:
        return "no result: " + "; ".join(p.splitlines()[0] for p in r.problems)
    return (f"{r.right} of {r.vectors} vectors right ({r.wrong} wrong), {r.precharge_fail} "
            f"precharge failures, {r.cpu_s:.1f} s CPU (vvp)")


def report(committed: IcarusResult, rows: list[InventoryRow], command: str, ignore=()) -> str:
    """The report's text; ``ignore``: paths whose changes do not count against the commit
    named in its head (the report itself, :func:`amrail.verify.tools.revision`)."""
    total_t = sum(r.transistors_total for r in rows)
    total_k = sum(r.keepers_total for r in rows)
    total_n = sum(r.count for r in rows)
    planned = [r.cell for r in rows if r.planned]
    out = [
        "# The 8-bit adder: Icarus and inventory", "",
        f"Written by `{command}` at commit {revision(REPO, ignore)}, from `block/amrail_adder8.v` "
        "(module `amrail_adder8`, every domino cell in its footed D1 form), its testbench "
        "`block/amrail_adder8_tb.v` and the cell models `verilog/amrail.v` (built cells) and "
        "`verilog/amrail_planned.v` (planned cells).", "",
        "## Icarus", "",
        "Per vector: clk low (precharge), a, b, cin applied, every output rail must be 0; clk high, "
        "s_h = (a + b + cin)[7:0], s_l = ~s_h, cout_h = carry, cout_l = ~cout_h, compared with `!==` "
        "(an x or z fails).  All 2^17 (a, b, cin) once each.", "",
        "| netlist | result | findings |", "|---|---|---|",
        f"| block/amrail_adder8.v | {_icarus_line(committed)} | {len(committed.problems)} |", "",
        "A copy with two wires crossed (tests/cases/adder/swap_two_wires.patch, applied by "
        "tests/test_adder.py) must give wrong vectors.", "",
        "## Inventory", "",
        "Cells of `block/amrail_adder8.v` by type; transistors per cell counted in its hand CDL "
        "(`cells/<cell>.cdl`), keepers = pfets named `MKP_*`.", "",
        "| cell | layout | count | transistors each | transistors total | keepers each | keepers total |",
        "|---|---|---|---|---|---|---|",
    ]
    out += [f"| {r.cell} | {'planned' if r.planned else 'built'} | {r.count} | {r.transistors} | "
            f"{r.transistors_total} | {r.keepers} | {r.keepers_total} |" for r in rows]
    out += [f"| **total** | | {total_n} | | {total_t} | | {total_k} |", ""]
    out += [
        f"Totals: {total_n} instances, {total_t} transistors, of which {total_k} keepers "
        f"({total_t - total_k} without them).", "",
        "Beside it, the reference paper's gate inventory (High Speed Adder Design: Constructing an "
        "8bit Naffziger Adder, Table 2) and the amrail instances of the same function:", "",
        "| Table 2 row | paper | amrail instances | amrail cells |", "|---|---|---|---|",
    ]
    mapped = set()
    for name, n, prefixes in PAPER_TABLE2:
        mine = [r for r in rows if r.cell.startswith(prefixes)] if prefixes else []
        mapped |= {r.cell for r in mine}
        cells = ", ".join(f"{r.cell} x{r.count}" for r in mine) if prefixes else \
            ("not used: H8:5 is not needed (the carry out is carry_select_d1); G7:5 is a g3 gate "
             "on bits 5..7, counted in the G3 row")
        out.append(f"| {name} | {n} | {sum(r.count for r in mine) if prefixes else '-'} | {cells} |")
    rest = [r for r in rows if r.cell not in mapped]
    out.append(f"| (not in Table 2) | - | {sum(r.count for r in rest)} | "
               + ", ".join(f"{r.cell} x{r.count}" for r in rest) + " |")
    out += ["", f"Transistors: {total_t} here ({total_k} of them keepers), {PAPER_TRANSISTORS} in the "
            "paper (its abstract), whose conclusion says weak keepers must still be added against "
            "charge sharing.", ""]
    out += [
        "## Not reported yet", "",
        f"Cells with a hand CDL and no layout yet (planned): {', '.join(planned) or 'none'}.  "
        "The adder's area is not reported until they have layouts.", ""]
    return "\n".join(out)


def _relative(path: Path) -> str:
    """``path`` relative to the repository when it lies in it (for ``revision``'s ignore)."""
    p = Path(path).resolve()
    return p.relative_to(REPO).as_posix() if p.is_relative_to(REPO) else str(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the 8-bit adder in Icarus and its inventory")
    ap.add_argument("--report", type=Path, required=True, help="the Markdown report to write")
    ap.add_argument("--out", type=Path, default=None,
                    help="work folder for the Icarus runs (default: a temporary folder)")
    a = ap.parse_args(argv)
    command = "python -m amrail.block.adder " + " ".join(
        argv if argv is not None else sys.argv[1:])
    with tempfile.TemporaryDirectory(prefix="adder8_") as tmp:
        work = Path(a.out) if a.out else Path(tmp)
        committed = icarus_run(workdir=work / "committed")
    try:
        rows = inventory()
    except Exception as e:          # a missing or unreadable CDL
        print(f"adder: inventory: {e}", file=sys.stderr)
        return 1
    a.report.parent.mkdir(parents=True, exist_ok=True)
    # the transistor-level section (amrail.block.adder_bench) stays as it was
    old = a.report.read_text() if a.report.is_file() else ""
    tail = old[old.index(TRANSISTOR_SECTION):] if TRANSISTOR_SECTION in old else ""
    mine = [_relative(a.report)]
    a.report.write_text(report(committed, rows, command, mine) + ("\n" + tail if tail else ""))
    for p in committed.problems:
        print(f"adder: {p}", file=sys.stderr)
    print(f"adder: {a.report}: committed netlist {_icarus_line(committed)}")
    return 0 if not committed.problems else 1


if __name__ == "__main__":
    sys.exit(main())
