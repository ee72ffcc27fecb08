"""The load on every output of the 8-bit adder before layout, and the drive each instance takes
for it (``docs/domino.md``, "Sizing for the load").

Load of an output rail = the gate capacitance of the input pins it drives + the wire estimate
of :mod:`amrail.block.adder_spice` (``Wire.c_pin`` per input pin).  An adder output rail drives
the bench's ``LOAD_INVERTERS`` copies of ``amrail__inv_1`` (``amrail.block.adder_bench``), whose
A pins count as its pins.

Gate capacitance (:func:`gate_caps`): ngspice, one nfet and one pfet of W 1 um, L 0.15 um at
each corner, the gate ramped over VDD with source, drain and bulk held (the nfet's at ground,
the pfet's at VDD); the charge the gate source delivers / VDD, per um of W.  A pin's C is the
sum over the devices it gates of W x that figure (:func:`pin_caps`, from the hand CDL: each
device by its kind; L is 0.15 um on every gate a domino input drives).  This is the gate alone:
no Miller charge of a switching drain, so it is a little below the C_in a cell bench measures
by charge while the cell evaluates.

Drive (:func:`drive_for`): the output inverter of a domino cell only pulls its output up in
evaluate, so its pfet sets the rise.  Its electrical effort h = C_load / C_inv, C_inv the gate
capacitance of the inverter (its nfet and pfet) at that drive.  The drive is the smallest of
``amrail.cells.drive.DRIVES`` whose h is at most ``EFFORT`` (4, the fan-out of the FO4 that the
delays are counted in); the largest where none is.  A cell takes the largest drive any of its
outputs asks for.

Chains (:func:`is_chain`): the dynamic stage's pulldown is a series stack, whose logical effort
grows with the devices in series.  The Manchester chain's far node discharges through three
pass nfets, the carry in and the foot (five in series, six with the OR carry in of
``manchester3or``), and its x1 widths leave that stage the slowest of the adder's path whatever
its load.  A chain cell takes its ``s2`` variant (``amrail.cells.drive``: evaluate and pass
nfets x2, foot x4).

    python -m amrail.block.adder_loads --out build/adder_loads      # prints the table
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cdl
from ..cells import drive as DRV
from ..sim import ngspice
from ..verify.tools import ToolError, workdir
from . import adder as A
from . import adder_spice as S

EFFORT = 4.0
W_REF = 1.0                 # um: the devices of the gate-capacitance bench
L_REF = 0.15


def gate_caps(corner: str, wd: Path | str) -> dict[str, float]:
    """{'n': F/um, 'p': F/um}: gate capacitance per um of W at ``corner`` (module docstring)."""
    from ..char.domino_sizing import SD_CONTACTED as c
    v = ngspice.vdd(corner)
    sd = f"ad={W_REF * c:g} as={W_REF * c:g} pd={2 * (W_REF + c):g} ps={2 * (W_REF + c):g}"
    body = "\n".join([
        f"XN 0 gn 0 0 sky130_fd_pr__nfet_01v8 w={W_REF:g} l={L_REF:g} {sd}",
        f"XP vp gp vp vp sky130_fd_pr__pfet_01v8 w={W_REF:g} l={L_REF:g} {sd}",
        f"VP vp 0 {v:g}",
        f"VGN gn 0 PWL(0 0 100p 0 200p {v:g} 1n {v:g})",
        f"VGP gp 0 PWL(0 {v:g} 100p {v:g} 200p 0 1n 0)",
        ".tran 1p 1n",
        ".measure tran qn INTEG i(VGN) from=0 to=1n",
        ".measure tran qp INTEG i(VGP) from=0 to=1n", ""])
    r = ngspice.simulate(body, corner, workdir(wd), "gate_caps", timeout=None, cpu=60)
    lost = [k for k in ("qn", "qp") if k not in r.values]
    if lost:
        raise ToolError("ngspice", f"gate capacitance: measures {lost} not taken ({r.log})")
    cn, cp = -r.values["qn"] / v / W_REF, r.values["qp"] / v / W_REF
    if not (0 < cn < 1e-13 and 0 < cp < 1e-13):
        raise ToolError("ngspice", f"gate capacitance out of range: n {cn:.3g} F/um, p {cp:.3g} F/um ({r.log})")
    return {"n": cn, "p": cp}


def pin_caps(nl: cdl.Netlist, caps: dict[str, float]) -> dict[str, float]:
    """{port: F}: the gate capacitance each port of ``nl`` drives."""
    out = {p: 0.0 for p in nl.ports}
    for d in nl.devices:
        if d.g in out:
            out[d.g] += d.w * d.m * caps[d.kind]
    return out


def inverter_of(nl: cdl.Netlist, port: str) -> tuple[cdl.Device, ...]:
    """The output inverter driving ``port``: the devices with ``port`` on a drain or source
    whose gates are one internal node (the dynamic node)."""
    devs = tuple(d for d in nl.devices if port in (d.d, d.s) and d.g not in nl.ports)
    if {d.kind for d in devs} != {"n", "p"} or len({d.g for d in devs}) != 1:
        raise ToolError("cdl", f"{nl.file}: {nl.name}: output {port} is not driven by one inverter "
                        f"({', '.join(d.name for d in devs) or 'no device'})")
    return devs


@dataclass
class Load:
    instance: str
    cell: str
    pin: str                    # the output pin
    net: str
    sinks: list[str]            # instance.pin (or the bench's inverters) on the net
    c_pins: float               # F
    c_wire: float               # F
    c_inv: float                # F, the output inverter's gate at drive 1
    c_inv_p: float              # F, its pfet's part

    @property
    def c_load(self) -> float:
        return self.c_pins + self.c_wire

    def effort(self, drive: int = 1) -> float:
        """h = C_load / C_inv with the inverter's pfet at ``drive`` times its x1 width."""
        return self.c_load / (self.c_inv + (drive - 1) * self.c_inv_p)


def loads(caps: dict[str, float], netlist_: S.Netlist, cells_dir: Path = A.CELLS_DIR,
          masters_: dict[str, str] | None = None) -> list[Load]:
    """The load on every domino output of the adder written in ``netlist_`` (from
    :func:`amrail.block.adder_spice.write`): the input pins of each instance as the cell
    ``masters_`` gives it (default: its cell in the netlist); the output inverter of each driver
    read at drive 1 (the x1 cell of a variant: :func:`amrail.cells.drive.base_of`)."""
    masters_ = masters_ or {}
    models, problems = A.read_models()
    if problems:
        raise ToolError("netlist", "; ".join(problems))
    nls: dict[str, cdl.Netlist] = {}

    def nl_of(cell: str) -> cdl.Netlist:
        """A cell's netlist; a variant's from its x1 cell's CDL (``amrail.cells.drive``), so
        the rule does not read the variants it makes."""
        if cell not in nls:
            base, kind = DRV.base_of(cell), DRV.kind_of(cell)
            src = Path(cells_dir) / f"{base}.cdl"
            if kind:
                found = [n for n in cdl.parse(DRV.scaled(src.read_text(), base, kind), str(src))
                         if n.name == S.PREFIX + cell]
                nls[cell] = found[0]
            else:
                nls[cell] = cdl.read(src, S.PREFIX + cell)
        return nls[cell]

    sinks: dict[str, list[tuple[str, float]]] = {}
    for inst, (cell, pins) in netlist_.instances.items():
        if cell == "tielo":
            continue
        caps_of = pin_caps(nl_of(masters_.get(inst, cell)), caps)
        for p, n in pins.items():
            if p in models[cell].inputs:
                sinks.setdefault(n, []).append((f"{inst}.{p}", caps_of[p]))
    inv = nl_of("inv_1")
    c_a = pin_caps(inv, caps)["A"]
    for o in S.OUTPUTS:
        sinks.setdefault(o, []).extend((f"bench inv_1 #{j}.A", c_a) for j in range(_bench_inverters()))
    out = []
    for inst, (cell, pins) in netlist_.instances.items():
        if cell == "tielo":
            continue
        base = nl_of(DRV.base_of(cell))
        for p in models[cell].outputs:
            n = pins[p]
            devs = inverter_of(base, p)
            c_inv = sum(d.w * d.m * caps[d.kind] for d in devs)
            c_p = sum(d.w * d.m * caps[d.kind] for d in devs if d.kind == "p")
            s = sinks.get(n, [])
            out.append(Load(inst, cell, p, n, [x for x, _ in s], sum(c for _, c in s),
                            netlist_.wire_c.get(n, 0.0), c_inv, c_p))
    return out


def _bench_inverters() -> int:
    from .adder_bench import LOAD_INVERTERS
    return LOAD_INVERTERS


def is_chain(nl: cdl.Netlist) -> bool:
    """A pass chain: the cell has Manchester pass nfets (``MPS_*``), through which the path of
    each chain node runs on to the nodes below it."""
    return any(d.name.upper().startswith("MPS_") for d in nl.devices)


def drive_for(load: Load, drives=DRV.DRIVES, effort: float = EFFORT) -> int:
    """The smallest drive whose output inverter sees h <= ``effort``; the largest where none."""
    for d in sorted(drives):
        if load.effort(d) <= effort:
            return d
    return max(drives)


def drives(rows: list[Load], drives_=DRV.DRIVES, effort: float = EFFORT) -> dict[str, int]:
    """{instance: drive}: the largest drive any output of the instance asks for."""
    out: dict[str, int] = {}
    for r in rows:
        out[r.instance] = max(out.get(r.instance, 1), drive_for(r, drives_, effort))
    return out


S2_INVP = DRV.SCALE["s2"]["invp"]


def kinds(rows: list[Load], chains: set[str]) -> dict[str, str]:
    """{instance: variant kind ('' for the x1 cell)}: ``s2`` for a chain cell, else the output
    drive of :func:`drives`.  The ``s2`` chain has its output pfet x2; a chain output whose h
    there is above ``EFFORT`` has no variant for both: an error."""
    out = {}
    for inst, d in drives(rows).items():
        mine = [r for r in rows if r.instance == inst]
        if DRV.base_of(mine[0].cell) in chains:
            over = [r.pin for r in mine if r.effort(S2_INVP) > EFFORT]
            if over:
                raise ToolError("netlist", f"{inst}: chain outputs {over} above h {EFFORT:g} with the s2 "
                                f"variant's output pfet x{S2_INVP:g}")
            out[inst] = "s2"
        else:
            out[inst] = f"x{d}" if d > 1 else ""
    return out


def chains_of(cells, cells_dir: Path = A.CELLS_DIR) -> set[str]:
    """The x1 cells among ``cells`` (variants read as their x1 cell) that are chains."""
    return {c for c in {DRV.base_of(c) for c in cells} if c != "tielo"
            and is_chain(cdl.read(Path(cells_dir) / f"{c}.cdl", S.PREFIX + c))}


def choose(caps: dict[str, float], netlist_: S.Netlist, cells_dir: Path = A.CELLS_DIR
           ) -> tuple[list[Load], dict[str, int], set[str]]:
    """(the loads, {instance: drive} by the rule, the chain cells) of the adder in ``netlist_``.
    A wider cell loads its drivers more (a variant's evaluate nfets are wider), so the rule is
    applied again on the loads of its own choice until no drive changes; drives only grow, so
    this ends (``ROUNDS`` at most, else an error)."""
    chains = chains_of({c for c, _ in netlist_.instances.values()}, cells_dir)
    chosen: dict[str, str] = {}
    for _ in range(ROUNDS):
        rows = loads(caps, netlist_, cells_dir, masters(netlist_, chosen))
        new = kinds(rows, chains)
        new = {i: k or chosen.get(i, "") for i, k in new.items()}
        if new == chosen:
            return rows, chosen, chains
        chosen = new
    raise ToolError("netlist", f"the drive rule did not settle in {ROUNDS} rounds")


ROUNDS = 10


def masters(netlist_: S.Netlist, chosen: dict[str, str]) -> dict[str, str]:
    """{instance: the cell it should be by ``chosen``}: its x1 cell's variant of that kind."""
    return {inst: DRV.name(DRV.base_of(cell), chosen.get(inst, ""))
            for inst, (cell, _) in netlist_.instances.items() if cell != "tielo"}


def table(rows: list[Load], chosen: dict[str, str], chains: set[str]) -> list[str]:
    """Markdown rows: instance, cell, output, net, pins, C_pins, C_wire, C_load, h at x1, the
    variant the rule takes and h there."""
    out = ["| instance | output | net | input pins | C pins (fF) | C wire (fF) | C load (fF) | "
           "C inverter x1 (fF) | h at x1 | cell by the rule (why) | h there |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        k = chosen.get(r.instance, "")
        d = int(k[1:]) if k.startswith("x") else S2_INVP if k == "s2" else 1
        why = "chain" if k == "s2" else ("h > %g at x1" % EFFORT if d > 1 and drive_for(r) == d else
                                         "another output" if d > drive_for(r) else "h <= %g" % EFFORT)
        out.append(f"| {r.instance} | {r.pin} | {r.net} | {len(r.sinks)} | {r.c_pins * 1e15:.2f} | "
                   f"{r.c_wire * 1e15:.2f} | {r.c_load * 1e15:.2f} | {r.c_inv * 1e15:.2f} | {r.effort(1):.1f} | "
                   f"{DRV.name(DRV.base_of(r.cell), k)} ({why}) | {r.effort(d):.1f} |")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the load on every output of the 8-bit adder")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corner", default="tt_025C_1v80")
    a = ap.parse_args(argv)
    out = workdir(a.out)
    caps = gate_caps(a.corner, out / "caps")
    nl = S.write(out / "netlist")
    rows, chosen, chains = choose(caps, nl)
    print(f"gate capacitance at {a.corner}: n {caps['n'] * 1e15:.3f} fF/um, p {caps['p'] * 1e15:.3f} fF/um")
    print("\n".join(table(rows, chosen, chains)))
    want = masters(nl, chosen)
    wrong = {i: (nl.instances[i][0], c) for i, c in want.items() if nl.instances[i][0] != c}
    for i, (has, should) in sorted(wrong.items()):
        print(f"{i}: {has}, the rule asks for {should}")
    return 1 if wrong else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
