"""A SPICE schematic generated from PCell parameters, not from layout."""
from __future__ import annotations

from .harness import Harnessed


def harness_schematic(h: Harnessed, cell: str, w_override: float | None = None) -> str:
    ports = []
    lines = []
    n = 0
    for i, p in enumerate(h.devices):
        nets = h.strip_nets[i]
        g = h.gate_nets[i]
        for f in range(p.nf):
            a, b = nets[f], nets[f + 1]
            w = w_override if w_override is not None else p.w
            lines.append(f"X{n} {a} {g if p.gate else g + str(f)} {b} B {p.model} w={w:g} l={p.l:g}")
            n += 1
        for net in nets + [g]:
            if net[0] in "SG" and net not in ports:
                ports.append(net)
    ports.append("B")
    return "\n".join([f"* generated from PCell parameters", f".subckt {cell} {' '.join(ports)}",
                      *lines, ".ends", ""])
