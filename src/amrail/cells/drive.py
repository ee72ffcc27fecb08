"""Drive variants of the domino cells: the x1 cell's hand CDL with its output stage widened for
a larger load (``docs/domino.md``, "Sizing for the load").

A variant of the x1 cell ``<cell>`` is the same schematic, device for device and net for net,
with the widths of some roles multiplied (:data:`SCALE`), named by its kind:

* ``<cell>_x4``: the output drive x4.  The output inverter's pfet x4, the foot x4 (the dynamic
  node now carries the larger inverter's gate) and the precharge pfet x2; the evaluate nfets
  keep their widths, so the cell's input pins load its drivers as the x1 cell's do.
* ``<cell>_s2``: the evaluate stack x2, for a pass chain (the Manchester stage) whose series
  stack sets its delay whatever its load: the evaluate and pass nfets x2, the foot x4, the
  precharge and internal precharge pfets and the keeper x2 (the keeper holds against a stack
  twice as wide: the same ratio as the x1 cell).

The roles are read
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

DRIVES = (1, 4)                 # the output drives (x1: the cell itself)
# kind -> role -> width factor (roles not named keep their x1 width)
SCALE = {
    "x4": {"invp": 4.0, "foot": 4.0, "pre": 2.0},
    "s2": {"eval": 2.0, "foot": 4.0, "pre": 2.0, "keeper": 2.0, "pint": 2.0, "invp": 2.0},
}
# amrail.char.domino_sizing's roles by device name, as SCALE names them; and the devices that
# naming leaves out: internal precharge (MPI_*), the Manchester pass nfets (MPS_*, evaluate
# nfets here) and the input gate's static inverter (MIX*)
_NAMED = {"precharge": "pre", "evaluate": "eval", "foot": "foot", "keeper": "keeper", "inv_n": "invn",
          "inv_p": "invp"}
_OTHER = (("MPI_", "pint"), ("MPS_", "eval"), ("MIX", "xinv"))
_SUFFIX = re.compile(r"^(?P<base>.+)_(?P<k>x\d+|s\d+)$")
_CARD = re.compile(r"^(?P<head>M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+.*?\bW=)(?P<w>[0-9.]+)(?P<tail>.*)$", re.I)


def role(device: str) -> str:
    from ..char.domino_sizing import named_role
    r = named_role(device)
    if r:
        return _NAMED[r]
    for prefix, r in _OTHER:
        if device.upper().startswith(prefix):
            return r
    raise ValueError(f"device {device}: no role")


def name(base: str, kind: str | int) -> str:
    """The variant of ``base`` of ``kind`` (``"x4"``, ``"s2"``; an output drive as a number:
    1 is ``base`` itself, 4 is ``"x4"``)."""
    if isinstance(kind, int):
        kind = "" if kind == 1 else f"x{kind}"
    return f"{base}_{kind}" if kind else base


def base_of(cell: str) -> str:
    """The x1 cell of ``cell`` (``cell`` itself when it is no variant)."""
    m = _SUFFIX.match(cell)
    return m.group("base") if m and m.group("k") in SCALE else cell


def kind_of(cell: str) -> str:
    """``"x4"``, ``"s2"``, or ``""`` for an x1 cell."""
    m = _SUFFIX.match(cell)
    return m.group("k") if m and m.group("k") in SCALE else ""


def scaled(text: str, base: str, kind: str, source: str = "") -> str:
    """The CDL text of ``base``'s variant ``kind`` from ``base``'s CDL ``text``."""
    if kind not in SCALE:
        raise ValueError(f"variant {kind!r}: not one of {sorted(SCALE)}")
    new = name(base, kind)
    scale = SCALE[kind]
    src = source or f"cells/{base}.cdl"
    out = [f"* amrail__{new}: {base}, variant {kind}, written by amrail.cells.drive from {src}",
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
        if re.match(rf"\.SUBCKT\s+amrail__{re.escape(new)}\s", line, re.I):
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


def write(cells_dir: Path, base: str, kind: str) -> Path:
    src = Path(cells_dir) / f"{base}.cdl"
    dst = Path(cells_dir) / f"{name(base, kind)}.cdl"
    dst.write_text(scaled(src.read_text(), base, kind, f"cells/{base}.cdl"))
    return dst
