"""Drive variants of the domino cells: the x1 cell's hand CDL with its output stage widened for
a larger load (``docs/domino.md``, "Sizing for the load").

A variant ``<cell>_x<d>`` of the x1 cell ``<cell>`` is the same schematic, device for device
and net for net, with the widths of some roles multiplied (:data:`SCALE`); the roles are read
from the device names as ``amrail.char.domino_sizing`` reads them (``MIP_*`` output inverter
pfet, ``MFT*`` foot, ``MPRE_*`` precharge, the evaluate nfets ``MH*``/``ML*``/``MG*``/``MK*``/
``MPS_*``).  The keeper (``MKP_*``), the internal precharge (``MPI_*``), the output inverter's
nfet (``MIN_*``, it only pulls the output down in precharge) and the input gate's static
inverter (``MIX*``) keep their x1 sizes.  A device wider than one finger of its row is folded
into fingers by the cell engine.

:func:`write` makes ``cells/<cell>_x<d>.cdl`` from ``cells/<cell>.cdl``; the committed
variants are compared with it by ``tests/test_drive.py``.
"""
from __future__ import annotations

import re
from pathlib import Path

DRIVES = (1, 4)
# drive -> role -> width factor (roles not named keep their x1 width)
SCALE = {
    4: {"invp": 4.0, "foot": 4.0, "eval": 2.0, "pre": 2.0, "keeper": 2.0, "pint": 2.0},
}
_ROLES = (("keeper", "MKP_"), ("pint", "MPI_"), ("pre", "MPRE_"), ("invn", "MIN_"), ("invp", "MIP_"),
          ("foot", "MFT"), ("xinv", "MIX"), ("eval", "M"))
_SUFFIX = re.compile(r"^(?P<base>.+)_x(?P<d>\d+)$")
_CARD = re.compile(r"^(?P<head>M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+.*?\bW=)(?P<w>[0-9.]+)(?P<tail>.*)$", re.I)


def role(device: str) -> str:
    for r, prefix in _ROLES:
        if device.startswith(prefix):
            return r
    raise ValueError(f"device {device}: no role")


def name(base: str, drive: int) -> str:
    return base if drive == 1 else f"{base}_x{drive}"


def base_of(cell: str) -> str:
    """The x1 cell of ``cell`` (``cell`` itself when it is no variant)."""
    m = _SUFFIX.match(cell)
    return m.group("base") if m and int(m.group("d")) in SCALE else cell


def drive_of(cell: str) -> int:
    m = _SUFFIX.match(cell)
    return int(m.group("d")) if m and int(m.group("d")) in SCALE else 1


def scaled(text: str, base: str, drive: int, source: str = "") -> str:
    """The CDL text of ``base``'s variant at ``drive`` from ``base``'s CDL ``text``."""
    if drive not in SCALE:
        raise ValueError(f"drive {drive}: not one of {sorted(SCALE)}")
    new = name(base, drive)
    scale = SCALE[drive]
    src = source or f"cells/{base}.cdl"
    out = [f"* amrail__{new}: {base} at drive {drive}, written by amrail.cells.drive from {src}",
           "* (the same schematic; widths: " + ", ".join(f"{r} x{f:g}" for r, f in scale.items())
           + "; every other device at its x1 width: docs/domino.md, \"Sizing for the load\")."]
    seen = False
    for line in text.splitlines():
        if line.startswith("*") and not line.startswith("*.PININFO"):
            if line.startswith(f"* amrail__{base}:"):
                line = "* x1: " + line[2:]
            out.append(line)
            continue
        line = re.sub(rf"\bamrail__{re.escape(base)}\b", f"amrail__{new}", line)
        if line.upper().startswith(".SUBCKT"):
            seen = True
        m = _CARD.match(line)
        if m:
            dev = line.split()[0]
            f = scale.get(role(dev), 1.0)
            if f != 1.0:
                w = float(m.group("w")) * f
                line = f"{m.group('head')}{w:.4g}{m.group('tail')}"
        out.append(line)
    if not seen:
        raise ValueError(f"{src}: no .SUBCKT amrail__{base}")
    return "\n".join(out) + "\n"


def write(cells_dir: Path, base: str, drive: int) -> Path:
    src = Path(cells_dir) / f"{base}.cdl"
    dst = Path(cells_dir) / f"{name(base, drive)}.cdl"
    dst.write_text(scaled(src.read_text(), base, drive, f"cells/{base}.cdl"))
    return dst
