"""The static anchor of the domino 8-bit adder: ``block/hs_adder8.v`` (``a + b + cin``)
synthesised by Yosys onto sky130_fd_sc_hs cells with the sky130hs platform's own synthesis
script (ORFS ``make synth``, ``block/hs_adder8_config.mk``), and measured before layout:

* cells: the hs masters of the synthesised netlist (:func:`cells`);
* transistors: the device cards of each cell's netlist, multipliers counted (:func:`transistors`).
  The kit holds no sky130_fd_sc_hs CDL or SPICE (``$PDK_ROOT/sky130A/libs.ref`` has hd only), so
  the cells' netlists are Magic extractions (``ext2spice lvs``) of the platform's hs GDS
  (:func:`amrail.block.check.extract_hs_cells`, as the block's LVS makes them);
* cell area: the sum of the hs Liberty ``area`` of the cells;
* delay: OpenSTA (``sta``) with the hs Liberty of a corner, every output loaded by ``load_pf``
  (``set_load -pin_load``), every input driven with ``input_transition_ns`` and arriving at 0;
  no wire load (OpenSTA applies none unless asked, and the hs Liberty's ``default_wire_load``
  is not applied): the worst input -> output path of ``report_checks -unconstrained``;
* function: Icarus over all 2^17 (a, b, cin) against ``a + b + cin``.  The kit holds no
  sky130_fd_sc_hs Verilog models either, so the cells' models are written by Yosys from the
  ``function`` of each cell in the hs Liberty (``read_liberty``, ``write_verilog``).

The platform ships hs Liberty at tt_025C_1v80 and tt_100C_1v80 only: a corner of
``spec.toml`` without one (ss_100C_1v60) raises :class:`ToolError`, naming where it looked.

    python -m amrail.block.hs_adder --out build/hs_adder --load-pf 0.00784 --input-transition-ns 0.05

prints the result as JSON.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import spec
from ..verify.tools import ToolError, children_cpu, log_tail, pdk_root, run as run_tool, workdir
from .flow import BLOCK_DIR, PLATFORM, REPO, flow_home, platform_dir, run_make

DESIGN = "hs_adder8"
CONFIG = BLOCK_DIR / "hs_adder8_config.mk"
HS = "sky130_fd_sc_hs__"
OUTPUTS = {"s": 8, "cout": 1}    # output -> width: one worst path is reported per output bit
ALL_VECTORS = 1 << 17          # every (a, b, cin)
FUNCTION_LIB_CORNER = "tt_025C_1v80"   # the Liberty the synthesis read: functions and areas
SYNTH_TIMEOUT_S = 900          # measured: the synthesis takes about 5 s


class ReadError(ValueError):
    """A file this module reads holds something it cannot read; the message names the file
    (and line where there is one)."""


# ------------------------------------------------------------------ synthesis


# The SDC of the synthesis run, written into its work folder (not a block SDC of the project:
# those follow spec.toml).  hs_adder8 is combinational, and ORFS synthesis needs no clock: it
# copies this file beside the netlist (1_synth.sdc) and takes a clock period from it only to
# pass to ABC as -D; with none, ABC runs the platform's script without -D, so nothing here
# constrains the synthesis.  The delay is measured apart, with OpenSTA, inputs arriving at 0
# (sta_delay).
NO_CLOCK_SDC = "# hs_adder8: combinational, no clock (amrail.block.hs_adder.NO_CLOCK_SDC)\n"


def synthesise(out: Path) -> Path:
    """Run ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/hs_adder8_config.mk
    WORK_HOME=<out>/orfs SDC_FILE=<out>/hs_adder8.sdc NUM_CORES=1 synth`` (the platform's Yosys
    script; the SDC is ``NO_CLOCK_SDC``, written there) in its own process
    group, stopped as a whole after ``SYNTH_TIMEOUT_S``; returns the netlist it writes,
    ``1_2_yosys.v``.  A previous run in ``<out>/orfs`` is removed first.  A failed run raises
    :class:`ToolError` with the log's tail."""
    out = workdir(out)
    if not CONFIG.is_file():
        raise ToolError("orfs", f"design config not found: {CONFIG}")
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    sdc = out / "hs_adder8.sdc"
    sdc.write_text(NO_CLOCK_SDC)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"SDC_FILE={sdc}", "NUM_CORES=1", "synth"]
    log = out / "orfs_synth.log"
    run_make(cmd, out, log, SYNTH_TIMEOUT_S)
    netlist = work / "results" / PLATFORM / DESIGN / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ToolError("orfs", f"make synth finished without {netlist.name}", cmd, log,
                        log_tail(log))
    return netlist


# ------------------------------------------------------------------ netlist


def _blank(m: re.Match) -> str:
    """The matched text with everything but its newlines blanked (line numbers stay right)."""
    return re.sub(r"[^\n]", " ", m.group(0))


_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_DECL = re.compile(r"(?:input|output|inout|wire)\s+(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?"
                   rf"{_ID}(?:\s*,\s*{_ID})*")
_ASSIGN = re.compile(r"assign\s+\S.*=.*\S", re.S)
_MODULE = re.compile(rf"module\s+{_ID}\s*\([^()]*\)", re.S)
_INSTANCE = re.compile(rf"({_ID})\s+({_ID})\s*\((.*)\)", re.S)
_PIN = re.compile(r"\.\s*([A-Za-z_]\w*)\s*\(([^()]*)\)")


def cells(netlist: Path) -> Counter:
    """hs master -> instance count of a structural Verilog netlist (as Yosys writes it: module
    header, port and wire declarations, ``assign``, instances with named pins).  Any other
    statement, an instance of a master that is no hs cell, or a file without a module raises
    :class:`ReadError` naming the file and line."""
    path = Path(netlist)
    if not path.is_file():
        raise ReadError(f"{path}: no netlist")
    text = path.read_text()
    for pat in (r"\(\*.*?\*\)", r"/\*.*?\*/", r"//[^\n]*"):
        text = re.sub(pat, _blank, text, flags=re.S)
    out: Counter = Counter()
    modules = 0
    for m in re.finditer(r"[^;]*;|[^;]+$", text):
        raw = m.group(0)
        # 'endmodule' carries no ';': it heads the statement after it
        body = re.sub(r"^(?:\s*\bendmodule\b)*", "", raw.rstrip(";")).strip()
        if not body:
            continue
        line = text.count("\n", 0, m.start() + raw.find(body)) + 1
        if not raw.endswith(";"):
            raise ReadError(f"{path}:{line}: statement without ';': {body[:60]!r}")
        if _MODULE.fullmatch(body):
            modules += 1
            continue
        if _DECL.fullmatch(body) or _ASSIGN.fullmatch(body):
            continue
        inst = _INSTANCE.fullmatch(body)
        if inst and _PIN.sub("", inst.group(3)).replace(",", "").strip() == "":
            master = inst.group(1)
            if not master.startswith(HS):
                raise ReadError(f"{path}:{line}: instance {inst.group(2)} of {master}, "
                                f"not a {HS}* cell")
            out[master] += 1
            continue
        raise ReadError(f"{path}:{line}: cannot read statement: {' '.join(body.split())[:80]!r}")
    if modules != 1:
        raise ReadError(f"{path}: {modules} modules, not one")
    if not out:
        raise ReadError(f"{path}: no cell instance in the module")
    return out


# ------------------------------------------------------------------ transistors


def cell_netlists(names, out: Path) -> Path:
    """Magic extraction of the hs cells ``names`` from the platform's GDS into
    ``<out>/hs_cells.spice`` (one ``.subckt`` each); see the module's docstring for why."""
    from .check import extract_hs_cells
    return extract_hs_cells(sorted(names), out)


_MULT = re.compile(r"\bm\s*=\s*([0-9.eE+-]+)", re.I)


def _cards(path: Path):
    """(line number, card) of a SPICE/CDL file, continuation lines ('+') joined, comments
    and blank lines left out."""
    card, first = None, 0
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if card is None:
                raise ReadError(f"{path}:{n}: continuation line with nothing before it")
            card += " " + s[1:].strip()
            continue
        if card is not None:
            yield first, card
        card, first = s, n
    if card is not None:
        yield first, card


def subckt_transistors(spice: Path) -> dict[str, int]:
    """Transistors of each ``.subckt`` of a SPICE/CDL file: ``M`` cards, and ``X`` cards of a
    sky130_fd_pr FET model, each counted ``m=`` times (1 without); an ``X`` card of a subcircuit
    of the same file counts its transistors; ``R``/``C``/``D`` cards and ``X`` cards of other
    sky130_fd_pr devices (resistors, capacitors, diodes) count none.  Any other card, or an X card
    of an unknown master, raises :class:`ReadError` naming the file and line."""
    path = Path(spice)
    subs: dict[str, list[tuple[int, str, str, int]]] = {}   # name -> (line, kind, master, m)
    current = None
    for n, card in _cards(path):
        tok = card.split()
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2 or current is not None:
                raise ReadError(f"{path}:{n}: misplaced .subckt")
            current = tok[1]
            subs[current] = []
            continue
        if head == ".ends":
            if current is None:
                raise ReadError(f"{path}:{n}: .ends without .subckt")
            current = None
            continue
        if current is None:
            if head.startswith("."):
                continue            # .include, .param ... outside a subcircuit
            raise ReadError(f"{path}:{n}: device card outside a .subckt: {card[:60]!r}")
        mm = _MULT.search(card)
        mult = float(mm.group(1)) if mm else 1.0
        if mult != int(mult) or mult < 1:
            raise ReadError(f"{path}:{n}: multiplier m={mm.group(1)} is no positive whole number")
        kind = head[0]
        if kind == "m":
            subs[current].append((n, "m", "", int(mult)))
        elif kind == "x":
            master = [t for t in tok[1:] if "=" not in t][-1]
            subs[current].append((n, "x", master, int(mult)))
        elif kind in "rcd":
            continue
        else:
            raise ReadError(f"{path}:{n}: cannot read card: {card[:60]!r}")
    if current is not None:
        raise ReadError(f"{path}: .subckt {current} has no .ends")

    counts: dict[str, int] = {}

    def count(name: str, seen: tuple) -> int:
        if name in counts:
            return counts[name]
        total = 0
        for n, kind, master, mult in subs[name]:
            if kind == "m" or re.fullmatch(r"sky130_fd_pr__[np]fet\w*", master):
                total += mult
            elif master in subs and master not in seen:
                total += mult * count(master, seen + (master,))
            elif master.startswith("sky130_fd_pr__"):
                continue
            else:
                raise ReadError(f"{path}:{n}: X card of {master}, neither a sky130_fd_pr "
                                f"device nor a .subckt of the file")
        counts[name] = total
        return total

    for name in subs:
        count(name, (name,))
    return counts


def transistors(counter: Counter, spice: Path) -> int:
    """Sum over the cells of ``counter`` of instances x transistors of the cell in ``spice``
    (:func:`subckt_transistors`); a cell without a ``.subckt`` there raises :class:`ReadError`."""
    per = subckt_transistors(spice)
    lack = sorted(c for c in counter if c not in per)
    if lack:
        raise ReadError(f"{spice}: no .subckt for {', '.join(lack)}")
    return sum(n * per[c] for c, n in counter.items())


# ------------------------------------------------------------------ Liberty


def liberty(corner: str) -> Path:
    """The hs Liberty of ``corner`` (a corner of spec.toml): the platform's
    ``lib/sky130_fd_sc_hs__<corner>.lib``, else the kit's ``libs.ref/sky130_fd_sc_hs/lib``.
    Neither holding it raises :class:`ToolError` naming both places and what they hold."""
    corners = spec.load().corners
    if corner not in corners:
        raise ValueError(f"corner {corner} is not one of spec.toml's: {', '.join(corners)}")
    name = f"{HS}{corner}.lib"
    places = [platform_dir() / "lib", pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hs" / "lib"]
    for place in places:
        if (place / name).is_file():
            return place / name
    held = []
    for place in places:
        libs = sorted(p.name for p in place.glob(f"{HS}*.lib")) if place.is_dir() else []
        held.append(f"{_show(place)} holds {', '.join(libs) or 'none'}")
    raise ToolError("sta", f"no sky130_fd_sc_hs Liberty for corner {corner} ({name}): "
                           + "; ".join(held))


def cell_area(counter: Counter, lib: Path) -> float:
    """Sum over the cells of ``counter`` of instances x the cell's Liberty ``area`` (um^2)."""
    from ..char import libparse as L
    text = Path(lib).read_text()
    total = 0.0
    for c, n in counter.items():
        try:
            area = L.parse(L.cut_cell(text, c), str(lib)).attrs["area"]
        except KeyError:
            raise ReadError(f"{lib}: no cell {c} with an area") from None
        try:
            a = float(area)
        except ValueError:
            a = float("nan")
        if not a > 0 or a == float("inf"):
            raise ReadError(f"{lib}: cell {c}: area {area!r} is no positive number")
        total += n * a
    return total


# ------------------------------------------------------------------ OpenSTA


@dataclass
class StaResult:
    """The worst input -> output path of one STA run."""
    corner: str
    delay_ns: float
    start: str              # input port
    end: str                # output port
    report: Path


_START = re.compile(r"^Startpoint:\s+(\S+)\s+\(([^)]*)\)")
_END = re.compile(r"^Endpoint:\s+(\S+)\s+\(([^)]*)\)")
_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$")


def worst_path(report: Path, corner: str = "", ends=None) -> StaResult:
    """The path of largest data arrival time in a ``report_checks`` text (full format), each
    path from its ``Startpoint:`` line on.  A path without one ``Endpoint:`` and one
    ``data arrival time`` line, a start or end that is no port, or a report without a path
    raises :class:`ReadError` naming the report (and line); so does, when ``ends`` (the output
    ports) is given, a report without exactly one path to each of them (a path lost)."""
    path, want = Path(report), None if ends is None else list(ends)
    if not path.is_file():
        raise ReadError(f"{path}: no STA report")
    lines = path.read_text().splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.startswith("Startpoint:")]
    if not starts:
        raise ReadError(f"{path}: no path (no 'Startpoint:' line)")
    paths = []
    for k, i in enumerate(starts):
        block = range(i, starts[k + 1] if k + 1 < len(starts) else len(lines))
        sm = _START.match(lines[i])
        ends = [(j, _END.match(lines[j])) for j in block if lines[j].startswith("Endpoint:")]
        arr = [(j, _ARRIVAL.match(lines[j])) for j in block if "data arrival time" in lines[j]]
        where = f"{path}:{i + 1}"
        if not sm or sm.group(2) != "input port":
            raise ReadError(f"{where}: startpoint is not read as an input port: {lines[i]!r}")
        if len(ends) != 1 or not ends[0][1] or ends[0][1].group(2) != "output port":
            raise ReadError(f"{where}: path without one 'Endpoint: <output> (output port)' line")
        if len(arr) != 1 or not arr[0][1]:
            raise ReadError(f"{where}: path without one readable 'data arrival time' line"
                            + (f" (line {arr[0][0] + 1}: {lines[arr[0][0]]!r})" if arr else ""))
        paths.append((float(arr[0][1].group(1)), sm.group(1), ends[0][1].group(1)))
    if want is not None and sorted(p[2] for p in paths) != sorted(want):
        raise ReadError(f"{path}: paths to {sorted(p[2] for p in paths)}, not one to each output "
                        f"{sorted(want)}")
    delay, start, end = max(paths)
    return StaResult(corner, delay, start, end, path)


def sta_delay(netlist: Path, corner: str, load_pf: float, input_transition_ns: float,
              out: Path, wire_pf_per_pin: float = 0.0) -> StaResult:
    """Run ``sta -no_init -no_splash -threads 1 -exit`` on ``<out>/sta_<corner>.tcl``: the hs
    Liberty of ``corner`` (:func:`liberty`), the netlist, ``set_load -pin_load load_pf`` on every
    output, ``set_input_transition input_transition_ns`` and ``set_input_delay 0`` on every
    input, a wire of ``wire_pf_per_pin`` per input pin on every net (``set_load`` on the net;
    an output port counts as one pin), then ``report_checks -unconstrained -path_delay max`` with one path per output into
    ``<out>/sta_<corner>.rpt``; returns its worst path (:func:`worst_path`)."""
    lib = liberty(corner)
    out = workdir(out)
    report = out / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    ends = sum(OUTPUTS.values())
    script = out / f"sta_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{lib}}}",
        f"read_verilog {{{Path(netlist).resolve()}}}",
        f"link_design {DESIGN}",
        "set_cmd_units -time ns -capacitance pF",
        f"set_load -pin_load {load_pf!r} [all_outputs]",
        f"set_input_transition {input_transition_ns!r} [all_inputs]",
        "set_input_delay 0 [all_inputs]",
        f"set wire_per_pin {wire_pf_per_pin!r}",
        "foreach net [get_nets *] {",
        "  set n [llength [get_pins -quiet -of_objects $net -filter \"direction == input\"]]",
        "  incr n [llength [get_ports -quiet -of_objects $net -filter \"direction == output\"]]",
        "  if {$n > 0 && $wire_per_pin > 0} { set_load [expr {$n * $wire_per_pin}] $net }",
        "}",
        f"report_checks -unconstrained -path_delay max -group_path_count {ends} "
        f"-endpoint_path_count 1 -digits 4 > {{{report}}}",
        ""]))
    run_tool("sta", ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
             out / f"sta_{corner}.log", cwd=out)
    return worst_path(report, corner, [n if w == 1 else f"{n}[{i}]" for n, w in OUTPUTS.items()
                                       for i in range(w)])


# ------------------------------------------------------------------ Icarus


@dataclass
class FunctionCheck:
    """The Icarus run of the netlist over every (a, b, cin); ``errors`` say what kept it from
    giving a full count (a compile failure, a warning, no summary line)."""
    models: str
    vectors: int | None = None
    wrong: int | None = None
    errors: list[str] = field(default_factory=list)

    @property
    def right(self) -> int | None:
        return None if self.vectors is None or self.wrong is None else self.vectors - self.wrong


TESTBENCH = """\
// hs_adder8_tb: every (a, b, cin) once; {cout, s} must equal a + b + cin (!== counts x and z).
`default_nettype none
module hs_adder8_tb;
  reg [7:0] a, b;
  reg cin;
  wire [7:0] s;
  wire cout;
  integer v, wrong;
  hs_adder8 dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
  initial begin
    wrong = 0;
    for (v = 0; v < %(n)d; v = v + 1) begin
      {cin, b, a} = v[16:0];
      #1;
      if ({cout, s} !== {1'b0, a} + {1'b0, b} + {8'b0, cin}) begin
        if (wrong < 8) $display("WRONG a=%%h b=%%h cin=%%b s=%%b cout=%%b", a, b, cin, s, cout);
        wrong = wrong + 1;
      end
    end
    $display("RESULT vectors=%%0d wrong=%%0d", v, wrong);
    $finish;
  end
endmodule
`default_nettype wire
"""
_RESULT = re.compile(r"^RESULT vectors=(\d+) wrong=(\d+)\s*$", re.M)


def liberty_models(names, lib: Path, out: Path) -> Path:
    """Verilog models of the hs cells ``names`` from their Liberty ``function``s: Yosys
    ``read_liberty -ignore_miss_func`` (the library's clock gates have none), ``select`` the
    cells, ``write_verilog -noattr -selected`` into ``<out>/hs_models.v``.  A cell it writes no
    module for, or an output no module assigns, raises :class:`ToolError`."""
    out = workdir(out)
    models = out / "hs_models.v"
    models.unlink(missing_ok=True)
    script = out / "hs_models.ys"
    script.write_text(f"read_liberty -ignore_miss_func {lib}\nselect -none\n"
                      f"select {' '.join(sorted(names))}\n"
                      f"write_verilog -noattr -selected {models}\n")
    res = run_tool("yosys", ["yosys", "-q", "-s", script], out / "hs_models.log", cwd=out)
    if not models.is_file():
        raise ToolError("yosys", "wrote no models", res.cmd, res.log, res.tail())
    text = models.read_text()
    for c in names:
        m = re.search(rf"\bmodule\s+{re.escape(c)}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
        if not m:
            raise ToolError("yosys", f"no model of {c} in {models}", res.cmd, res.log)
        for o in re.findall(r"\boutput\s+(\w+)\s*;", m.group(2)):
            if not re.search(rf"\bassign\s+{o}\s*=", m.group(2)):
                raise ToolError("yosys", f"model of {c} in {models} leaves output {o} unassigned "
                                         "(no Liberty function)", res.cmd, res.log)
    return models


def function_check(netlist: Path, models: Path, out: Path, what: str) -> FunctionCheck:
    """Compile ``netlist`` with ``models`` and the testbench (``iverilog -g2012 -Wall``), run it
    (``vvp -n``) over all 2^17 (a, b, cin); ``what`` names the models'
    source in the result.  A compile failure or warning, a failed run and a summary line missing,
    doubled or with another vector count are errors of the result; a missing tool raises."""
    out = workdir(out)
    res = FunctionCheck(models=what)
    tb = out / "hs_adder8_tb.v"
    tb.write_text(TESTBENCH % {"n": ALL_VECTORS})
    vvp = out / "hs_adder8.vvp"
    comp = run_tool("iverilog", ["iverilog", "-g2012", "-Wall", "-s", "hs_adder8_tb", "-o", vvp,
                                 models, Path(netlist).resolve(), tb],
                    out / "iverilog.log", check=False)
    text = comp.text()
    if comp.returncode != 0:
        res.errors.append(f"iverilog exited with status {comp.returncode} ({comp.log}): "
                          + " | ".join(text.strip().splitlines()[-6:]))
        return res
    res.errors += [f"iverilog ({comp.log}): {ln.strip()}" for ln in text.splitlines()
                   if "warning" in ln.lower()]
    sim = run_tool("vvp", ["vvp", "-n", vvp], out / "vvp.log", check=False)
    text = sim.text()
    if sim.returncode != 0:
        res.errors.append(f"vvp exited with status {sim.returncode} ({sim.log})")
    found = _RESULT.findall(text)
    if len(found) != 1:
        res.errors.append(f"{sim.log}: {len(found)} lines 'RESULT vectors=.. wrong=..', not one")
        return res
    res.vectors, res.wrong = (int(x) for x in found[0])
    if res.vectors != ALL_VECTORS:
        res.errors.append(f"{sim.log}: {res.vectors} vectors run, not {ALL_VECTORS}")
    return res


# ------------------------------------------------------------------ the whole run


@dataclass
class HsAdder:
    """The synthesised adder and its figures (delays in ns, area in um^2)."""
    netlist: Path
    cells: dict[str, int]
    cell_netlists: Path          # the cells' extracted .subckt, where the transistors are counted
    cell_models: Path            # the cells' Verilog models, written from the Liberty functions
    transistors_per_cell: dict[str, int]
    transistors: int
    area_um2: float
    load_pf: float
    input_transition_ns: float
    sta: dict[str, StaResult]
    function: FunctionCheck
    sources: dict[str, str]
    cpu_s: float = 0.0
    wire_pf_per_pin: float = 0.0


def _show(p: Path) -> str:
    """A path as the project's files name it: under $FLOW_HOME or $PDK_ROOT by that name, in
    the repository relative to it, else as it is."""
    p = Path(p).resolve()
    for var in ("FLOW_HOME", "PDK_ROOT"):
        root = os.environ.get(var)
        if root and p.is_relative_to(Path(root).resolve()):
            return f"${var}/{p.relative_to(Path(root).resolve())}"
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def run(out: Path, load_pf: float, input_transition_ns: float,
        corners=tuple(spec.load().corners), wire_pf_per_pin: float = 0.0) -> HsAdder:
    """Synthesise (:func:`synthesise`), read the cells, count transistors on the extracted cell
    netlists, sum the Liberty area, check the function in Icarus, and time the netlist with
    OpenSTA at each of ``corners`` (all of spec.toml's by default; one without an hs Liberty
    raises).  ``cpu_s`` is the CPU time of the tools it ran."""
    out = workdir(out)
    for c in corners:
        liberty(c)               # a corner without hs Liberty fails before the tools run
    cpu0 = children_cpu()
    netlist = synthesise(out)
    count = cells(netlist)
    spice = cell_netlists(count, out / "hs_cells")
    per = subckt_transistors(spice)
    total = transistors(count, spice)
    lib = liberty(FUNCTION_LIB_CORNER)
    area = cell_area(count, lib)
    models = liberty_models(count, lib, out / "models")
    func = function_check(netlist, models, out / "icarus",
                          f"Liberty functions of {_show(lib)} (yosys read_liberty; the kit holds "
                          "no sky130_fd_sc_hs Verilog models)")
    sta = {c: sta_delay(netlist, c, load_pf, input_transition_ns, out / "sta", wire_pf_per_pin)
           for c in corners}
    return HsAdder(netlist, dict(sorted(count.items())), spice, models, {c: per[c] for c in sorted(count)},
                   total, area, load_pf, input_transition_ns, sta, func,
                   {"synthesis": f"ORFS make synth, {_show(CONFIG)}",
                    "transistors": f"Magic ext2spice lvs of {_show(platform_dir() / 'gds')} "
                                   "(the kit holds no sky130_fd_sc_hs CDL)",
                    "area": _show(lib),
                    **{f"sta {c}": _show(r.report) for c, r in sta.items()}},
                   children_cpu() - cpu0, wire_pf_per_pin)


def to_json(r: HsAdder) -> dict:
    """The result as plain data, its paths shown as :func:`_show` does."""
    d = asdict(r)
    d["netlist"] = _show(r.netlist)
    d["cell_netlists"] = _show(r.cell_netlists)
    d["cell_models"] = _show(r.cell_models)
    d["sta"] = {c: {**asdict(s), "report": _show(s.report)} for c, s in r.sta.items()}
    d["function"]["right"] = r.function.right
    return d


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, required=True, help="work folder (ORFS WORK_HOME is <out>/orfs)")
    ap.add_argument("--load-pf", type=float, required=True, help="load on every output, pF")
    ap.add_argument("--input-transition-ns", type=float, required=True,
                    help="transition of every input, ns")
    ap.add_argument("--corner", action="append", choices=tuple(spec.load().corners),
                    help="a corner to time (repeat; default: every corner of spec.toml)")
    a = ap.parse_args(argv)
    corners = tuple(a.corner) if a.corner else tuple(spec.load().corners)
    try:
        r = run(a.out, a.load_pf, a.input_transition_ns, corners)
    except (ToolError, ReadError) as e:
        print(f"hs_adder: {e}", file=sys.stderr)
        return 1
    print(json.dumps(to_json(r), indent=2, default=str))
    return 0 if not r.function.errors and r.function.wrong == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
