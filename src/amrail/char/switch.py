"""Switch-level view of a domino cell's hand CDL: which nets its evaluate network joins for a
given input code, and what each output rail then is.

A transistor is a switch: an nfet conducts when its gate is high, a pfet when its gate is low.
The view takes the cell apart by wiring, as a designer reads a domino schematic:

* the *dynamic node* of each output is the net that gates the output's inverter (the pfet
  from VPWR and the nfet to VGND that drive it);
* a *static net* is the output of a CMOS inverter whose input is an input port or another
  static net (the input gate's ``x'``);
* the *evaluate network* is every nfet whose gate is an input rail, ``clk`` or a static net:
  the evaluate stacks, pass nfets and the foot.  Devices gated by a dynamic node or an output
  (inverters, keepers) and every pfet are left out.

In evaluate (clk high) an output rail is high exactly when the conducting part of the
evaluate network joins its dynamic node to VGND; in precharge (clk low) every dynamic node is
pulled up and every output is low.  :func:`check` holds this against the logic model
(``amrail.logic.functions``) for every valid code (:func:`amrail.char.domino.codes`): a
simulator-free check of the schematic's wiring that ngspice then confirms with real devices.
The same view gives the charge-sharing analysis its graph (``amrail.char.sharing``).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import cdl
from ..logic.functions import Cell
from .domino import codes, model

GROUND, POWER = "VGND", "VPWR"


class _Sets:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, x: str) -> str:
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def join(self, a: str, b: str) -> None:
        self.parent[self.find(a)] = self.find(b)


@dataclass(frozen=True)
class View:
    """A domino cell read at switch level (module docstring)."""
    name: str
    inputs: tuple[str, ...]              # input ports (rails, clk, single-rail inputs)
    outputs: tuple[str, ...]
    dynamic: dict                        # output -> its dynamic node
    static: dict                         # static net -> the net it inverts
    network: tuple                       # evaluate-network nfets: (name, a, gate, b, w)

    @property
    def internal(self) -> tuple[str, ...]:
        """Nets of the evaluate network that are neither a dynamic node nor a supply: the
        stack nodes that charge sharing can reach."""
        nets = {n for _, a, _, b, _ in self.network for n in (a, b)}
        return tuple(sorted(nets - set(self.dynamic.values()) - {GROUND, POWER}))

    def gate_values(self, values: dict[str, int]) -> dict[str, int]:
        """Every gate net's value: the inputs given, the static nets from them."""
        out = dict(values)
        todo = dict(self.static)
        while todo:
            ready = {n: src for n, src in todo.items() if src in out}
            if not ready:
                raise ValueError(f"{self.name}: static nets {sorted(todo)} have no driven input")
            for n, src in ready.items():
                out[n] = 1 - out[src]
                del todo[n]
        return out

    def components(self, values: dict[str, int]) -> _Sets:
        """The nets the conducting evaluate nfets join, for input values ``values``."""
        g = self.gate_values(values)
        sets = _Sets()
        for name, a, gate, b, _ in self.network:
            if gate not in g:
                raise ValueError(f"{self.name}: no value for the gate {gate} of {name}")
            if g[gate]:
                sets.join(a, b)
        return sets

    def outputs_at(self, values: dict[str, int]) -> dict[str, int]:
        """Each output rail: high when its dynamic node is joined to VGND (clk high), low in
        precharge (clk low)."""
        if not values.get("clk", 0):
            return {o: 0 for o in self.outputs}
        sets = self.components(values)
        gnd = sets.find(GROUND)
        return {o: int(sets.find(self.dynamic[o]) == gnd) for o in self.outputs}


def _inverter_pairs(nl: cdl.Netlist) -> dict[str, set[str]]:
    """Net -> the gates of the CMOS inverters that drive it (a pfet from VPWR and an nfet to
    VGND with one gate)."""
    def gates(kind: str, rail: str, net: str) -> set[str]:
        return {d.g for d in nl.devices if d.kind == kind and {d.d, d.s} == {net, rail}}
    nets = {n for d in nl.devices for n in (d.d, d.s)} - {GROUND, POWER}
    return {n: gates("p", POWER, n) & gates("n", GROUND, n) for n in nets}


def view(nl: cdl.Netlist, cell: Cell) -> View:
    """The switch-level view of ``nl`` as the logic cell ``cell`` (its inputs and outputs are
    ports of ``nl``)."""
    missing = [p for p in (*cell.inputs, *cell.outputs) if p not in nl.ports]
    if missing:
        raise ValueError(f"{nl.name}: {missing} are not ports ({' '.join(nl.ports)})")
    inv = _inverter_pairs(nl)
    dynamic = {}
    for o in cell.outputs:
        g = inv.get(o, set())
        if len(g) != 1:
            raise ValueError(f"{nl.name}: output {o} is not driven by one inverter (gates {sorted(g)})")
        dynamic[o] = next(iter(g))
    static, known = {}, set(cell.inputs)
    grew = True
    while grew:
        grew = False
        for net, g in inv.items():
            if net in static or net in cell.outputs or len(g) != 1:
                continue
            src = next(iter(g))
            if src in known:
                static[net], grew = src, True
                known.add(net)
    # nfets gated by an input or a static net, the static inverters' own nfets left out
    network = tuple((d.name, d.d, d.g, d.s, d.w) for d in nl.devices
                    if d.kind == "n" and d.g in known
                    and not {d.d, d.s} & (set(static) | set(cell.outputs)))
    return View(nl.name, tuple(cell.inputs), tuple(cell.outputs), dynamic, static, network)


def check(nl: cdl.Netlist, cell: Cell) -> list[str]:
    """Every valid code in evaluate and in precharge: the switch-level outputs of ``nl``
    against the logic model.  Returns one line per disagreement (empty: the wiring computes
    the model)."""
    v = view(nl, cell)
    out = []
    for code in codes(cell):
        for clk in (1, 0):
            want = model(cell, code, clk)
            got = v.outputs_at({**code, "clk": clk})
            for o in cell.outputs:
                if got[o] != want[o]:
                    phase = "evaluate" if clk else "precharge"
                    high = " ".join(k for k, x in code.items() if x) or "-"
                    out.append(f"{nl.name} {phase} ({high}): {o} is {got[o]}, the model says {want[o]}")
    if not codes(cell):
        out.append(f"{nl.name}: no valid code to check")
    return out
