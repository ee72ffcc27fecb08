"""The 8-bit adder as one SPICE netlist before layout: ``block/amrail_adder8.v`` with every
cell's hand CDL (``cells/<cell>.cdl``) and a wire capacitance on every net.

Cells.  Each master's hand CDL is written for ngspice as the cell benches write it
(:func:`amrail.char.domino_sizing.write_sized`: X cards, every source/drain with the
diffusion the cell engine draws), one ``.subckt`` per master.

Top.  ``.subckt amrail_adder8`` with the ports of :data:`PORTS` (buses as ``a_0`` .. ``a_7``;
``VPWR``/``VGND`` last, the cells' ``VPB``/``VNB`` tied to them), one X card per instance of
the Verilog netlist (its named connections, read by :func:`amrail.block.adder.connections`),
and one capacitor to ``VGND`` per net: the wire estimate of :class:`Wire`.

Wire estimate (:func:`wire_estimate`), stated, not extracted.  A net with ``n`` input pins
on it gets ``n * L_pin`` of the platform's signal-wire layer at its capacitance per um
(``set_wire_rc -signal -layer`` and that layer's ``set_layer_rc -capacitance`` in the sky130hs
platform's ``setRC.tcl``, the figure OpenROAD's estimate uses before routing).  ``L_pin`` is a
third of the side ``S`` of a square holding the adder: ``S^2`` = transistors x (cell area per
transistor of the built domino cells of the adder, from their LEF macros) / ``UTILISATION``.
A third of the side is the mean distance between two random points along one axis; a placed
net's pins stand nearer each other than random points, so it is a guess for a placed block,
not a bound.  An adder output rail counts the bench's load as one pin.

    python -m amrail.block.adder_spice --out build/adder   # writes build/adder/amrail_adder8.spice
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cdl
from ..char.domino_sizing import write_sized
from ..verify.tools import ToolError, workdir
from . import adder as A
from .region import macro_sizes

REPO = A.REPO
LEF = REPO / "lef" / "amrail.lef"
PREFIX = "amrail__"
TOP = "amrail_adder8"
# The adder's cells placed at this share of their block's area: the dense region of the
# project's block is held at 70 % or more (block/config.mk, amrail.block.region).
UTILISATION = 0.70
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def bus(name: str, width: int) -> list[str]:
    return [f"{name}_{i}" for i in range(width)] if width > 1 else [name]


INPUTS = ["clk", *bus("a", 8), *bus("b", 8), "cin"]
OUTPUTS = [*bus("s_h", 8), *bus("s_l", 8), "cout_h", "cout_l"]
PORTS = INPUTS + OUTPUTS + ["VPWR", "VGND"]


def spice_net(net: str) -> str:
    """A Verilog net as a SPICE node: ``a[3]`` -> ``a_3``."""
    m = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    return f"{m.group(1)}_{m.group(2)}" if m else net


# ------------------------------------------------------------------ the wire estimate


@dataclass(frozen=True)
class Wire:
    layer: str                 # the platform's signal-wire layer
    c_per_um: float            # F/um
    area_per_transistor: float  # um^2, built domino cells of the adder
    transistors: int           # of the adder
    utilisation: float
    side: float                # um
    l_pin: float               # um of wire per input pin

    @property
    def c_pin(self) -> float:
        """F of wire per input pin."""
        return self.c_per_um * self.l_pin


def platform_rc(set_rc: Path | None = None) -> tuple[str, float]:
    """(signal-wire layer, its capacitance in F/um) from the sky130hs platform's setRC.tcl."""
    if set_rc is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise ToolError("orfs", "FLOW_HOME is not set: the platform's setRC.tcl gives the wire estimate")
        set_rc = Path(home) / "platforms" / "sky130hs" / "setRC.tcl"
    if not Path(set_rc).is_file():
        raise ToolError("orfs", f"no {set_rc}")
    text = Path(set_rc).read_text()
    m = re.search(r"^\s*set_wire_rc\s+-signal\s+-layer\s+(\S+)", text, re.M)
    if not m:
        raise ToolError("orfs", f"{set_rc}: no 'set_wire_rc -signal -layer' line")
    layer = m.group(1)
    c = re.search(rf"^\s*set_layer_rc\s+-layer\s+{re.escape(layer)}\s+-capacitance\s+(\S+)", text, re.M)
    if not c:
        raise ToolError("orfs", f"{set_rc}: no 'set_layer_rc -layer {layer} -capacitance' line")
    return layer, float(c.group(1)) * 1e-12          # pF/um -> F/um


def wire_estimate(rows=None, lef: Path = LEF, set_rc: Path | None = None) -> Wire:
    """:class:`Wire` from the adder's inventory (``amrail.block.adder.inventory``) and the
    LEF macros of its built domino cells (module docstring)."""
    rows = A.inventory() if rows is None else rows
    layer, c = platform_rc(set_rc)
    areas = {m: w * h / 1e6 for m, (w, h) in macro_sizes([lef]).items()}     # um^2
    built = [r for r in rows if not r.planned and r.keepers and PREFIX + r.cell in areas]
    if not built:
        raise ToolError("lef", f"{lef}: no LEF macro for any built domino cell of the adder")
    apt = sum(areas[PREFIX + r.cell] for r in built) / sum(r.transistors for r in built)
    t = sum(r.transistors_total for r in rows)
    side = math.sqrt(t * apt / UTILISATION)
    return Wire(layer, c, apt, t, UTILISATION, side, side / 3)


# ------------------------------------------------------------------ the netlist


@dataclass
class Netlist:
    path: Path
    wire: Wire
    pins: dict[str, int] = field(default_factory=dict)      # net -> input pins on it
    wire_c: dict[str, float] = field(default_factory=dict)  # net -> F
    domino: list[str] = field(default_factory=list)         # nets driven by a domino cell's output
    instances: dict[str, tuple[str, dict[str, str]]] = field(default_factory=dict)  # inst -> (cell, pin -> net)


def write(wd: Path | str, netlist: Path = A.NETLIST, cells_dir: Path = A.CELLS_DIR,
          wire: Wire | None = None) -> Netlist:
    """Write ``wd/amrail_adder8.spice`` (module docstring) and return what it holds.  A master
    without a hand CDL, a pin the Verilog model does not have, or an unconnected pin raises
    naming the instance."""
    wd = workdir(wd)
    wire = wire_estimate() if wire is None else wire
    body = A._strip_comments(Path(netlist).read_text())
    conns = A.connections(body)
    if not conns:
        raise ToolError("netlist", f"{netlist}: no instance with named connections")
    models, problems = A.read_models()
    if problems:
        raise ToolError("netlist", "; ".join(problems))
    parts, ports = [], {}
    for master in sorted({m for m, _ in conns.values()}):
        if not master.startswith(PREFIX):
            raise ToolError("netlist", f"{netlist}: {master} is no amrail cell")
        cell = master[len(PREFIX):]
        src = Path(cells_dir) / f"{cell}.cdl"
        nl = cdl.read(src, master)
        sub = wd / "cells" / f"{cell}.spice"
        sub.parent.mkdir(parents=True, exist_ok=True)
        write_sized(nl, sub)
        parts.append(sub.read_text())
        ports[master] = nl.ports
    out = Netlist(wd / f"{TOP}.spice", wire)
    top = [f".subckt {TOP} " + " ".join(PORTS)]
    for inst, (master, pins) in conns.items():
        cell = master[len(PREFIX):]
        d = dict(pins)
        model = models.get(cell)
        if model is None:
            raise ToolError("netlist", f"{netlist}: {inst}: no Verilog model of {master}")
        unknown = set(d) - set(model.inputs) - set(model.outputs)
        if unknown:
            raise ToolError("netlist", f"{netlist}: {inst}: pins {sorted(unknown)} not in {master}")
        nets = []
        for p in ports[master]:
            if p in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[p])
            elif not d.get(p):
                raise ToolError("netlist", f"{netlist}: {inst}: pin {p} of {master} not connected")
            else:
                nets.append(spice_net(d[p]))
        top.append(f"X{inst} " + " ".join(nets) + f" {master}")
        out.instances[inst] = (cell, {p: spice_net(n) for p, n in d.items()})
        for p, n in d.items():
            n = spice_net(n)
            if p in model.inputs:
                out.pins[n] = out.pins.get(n, 0) + 1
            elif cell != "tielo" and n not in out.domino:
                out.domino.append(n)
    for o in OUTPUTS:                       # the bench's load on each output rail
        out.pins[o] = out.pins.get(o, 0) + 1
    for net in sorted(out.pins):
        out.wire_c[net] = out.pins[net] * wire.c_pin
        top.append(f"CW_{net} {net} VGND {out.wire_c[net]:.6g}")
    top.append(".ends")
    header = [f"* {TOP}: {Path(netlist).name} with the hand CDL of every cell (amrail.block.adder_spice)",
              f"* wire: {wire.c_pin * 1e15:.4g} fF per input pin ({wire.l_pin:.4g} um of {wire.layer} at "
              f"{wire.c_per_um * 1e15:.4g} fF/um)"]
    out.path.write_text("\n".join(header) + "\n" + "\n".join(parts) + "\n" + "\n".join(top) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the 8-bit adder as one SPICE netlist before layout")
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    nl = write(a.out)
    w = nl.wire
    print(f"{nl.path}: {len(nl.instances)} instances, {len(nl.pins)} nets; wire {w.c_pin * 1e15:.3f} fF "
          f"per pin ({w.l_pin:.2f} um of {w.layer}; side {w.side:.1f} um, {w.area_per_transistor:.3f} um^2 "
          f"per transistor, {w.transistors} transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
