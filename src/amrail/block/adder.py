"""The structural 8-bit adder of Release 3 (``block/amrail_adder8.v``): what its hand-written
netlist must be before it is simulated, placed and routed.

    module amrail_adder8(clk, a[7:0], b[7:0], cin, s_h[7:0], s_l[7:0], cout_h, cout_l)

made only of amrail library cells, with every cell of the adder's hierarchy (High Speed Adder
Design: Constructing an 8bit Naffziger Adder, Figure 1 and Table 2; ``docs/equations.md``).
"""
from __future__ import annotations

import re
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
NETLIST = REPO / "block" / "amrail_adder8.v"
MODULE = "amrail_adder8"
# port -> (direction, width)
PORTS = {"clk": ("input", 1), "a": ("input", 8), "b": ("input", 8), "cin": ("input", 1),
         "s_h": ("output", 8), "s_l": ("output", 8), "cout_h": ("output", 1), "cout_l": ("output", 1)}
# the logic cells of the adder's hierarchy (amrail.logic.functions.CELLS); either form will do
ADDER_LOGIC = ("input_gate", "gpk", "g3h4i4", "i4", "h8", "g70", "manchester3", "sum_select")
_KEYWORDS = {"input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1", "endmodule"}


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


def netlist_problems(*, workdir: Path, netlist: Path = NETLIST, library: set[str] | None = None,
                     logic_cells=None) -> list[str]:
    """What the netlist lacks: the file, the module with exactly the ports above, instances of
    library cells only, and an instance of every logic cell of the hierarchy (either form)."""
    from ..cells.registry import all_cells
    from ..writer.gds import PREFIX

    if not Path(netlist).is_file():
        return [f"no structural netlist {Path(netlist).name} under block/"]
    library = {c.name for c in all_cells()} if library is None else library
    logic_cells = ADDER_LOGIC if logic_cells is None else logic_cells
    text = _strip_comments(Path(netlist).read_text())
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    mod = [m for m in mods if m[0] == MODULE]
    if not mod:
        return [f"{Path(netlist).name} defines no module {MODULE}"]
    _, header, body = mod[0]
    problems = []
    names = [re.sub(r".*?([A-Za-z_]\w*)\s*$", r"\1", p.strip()) for p in header.split(",") if p.strip()]
    if sorted(names) != sorted(PORTS):
        problems.append(f"{MODULE} ports {names}, not {list(PORTS)}")
    ports = declared_ports(header + ";" + body)
    for p, want in PORTS.items():
        if p in names and ports.get(p) != want:
            problems.append(f"{MODULE} port {p} is {ports.get(p)}, not {want[0]} of width {want[1]}")
    insts = instances(body)
    if not insts:
        problems.append(f"{MODULE} instantiates no cell")
    used = set()
    for master, inst in insts:
        cell = master[len(PREFIX):] if master.startswith(PREFIX) else None
        if cell not in library:
            problems.append(f"instance {inst} is a {master}, not an amrail library cell")
        else:
            used.add(cell)
    for logic in logic_cells:
        if not any(re.fullmatch(rf"{logic}_d[12](_[hl])?", u) for u in used):
            problems.append(f"no instance of the {logic} cell (D1 or D2)")
    return problems
