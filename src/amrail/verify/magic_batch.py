"""Many cells through one Magic session: full DRC, LVS extraction and a
.mag save per cell, so that a sweep pays Magic's start-up once per chunk.

A GDS source is read as its drawing alone (:func:`amrail.verify.pins.drawn_copy`: the pin shapes
left out, their labels made ports on the drawing under them), and every cell's pin shapes are
checked against its drawing (:func:`amrail.verify.pins.pin_problems`).  Every netlist is removed
before the run and must be written again, with the cell's ``.subckt`` line; a log line that says
the layout did not load fails the run; Magic's "Ports ... are electrically shorted" warnings are
kept per cell (``BatchCell.shorted``).

Used by the library's check chain, the engine's cells, the damage tests, the abutment arrays and
the PCell sweep; single-cell checks use :mod:`amrail.verify.magic`.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import re

from .magic import TOOL, _LOAD_FAILURES, _MARK, _cmd, _drc_section, _tcl_word, drc_rules, shorted_ports
from .pins import drawn_copy, pin_problems
from .tools import ToolError, run, workdir



@dataclass
class BatchCell:
    name: str
    drc_by_rule: dict[str, int]
    netlist: Path
    shorted: tuple = ()             # (port, port) pairs Magic found shorted, sorted, each once
    pins: list | None = None        # pin shapes off their drawing (pins.pin_problems); None: a
                                    # .mag source, whose pins are already merged into the drawing

    @property
    def drc_count(self) -> int:
        return sum(self.drc_by_rule.values())


def _per_cell(cell: str, out: Path, save_mag: Path | None, extract: bool = True) -> str:
    c = _tcl_word(cell)
    save = f"save {_tcl_word(save_mag / cell)}\n" if save_mag else ""
    ext = (f"extract path {_tcl_word(out)}\nextract all\next2spice lvs\n"
           f"ext2spice -p {_tcl_word(out)} -o {_tcl_word(out / (cell + '.spice'))}\n") if extract else ""
    return f"""load {c}
select top cell
if {{[cellname list self] ne {c}}} {{ puts "{_MARK}_FAIL: {cell} did not load"; quit -noprompt }}
drc check
drc catchup
{_drc_section(cell)}
{ext}{save}puts "{_MARK}_CELL {cell}"
"""


def run_batch(source: Path, cells: list[str], out: Path, save_mag: Path | None = None,
              timeout: float = 1200, extract: bool = True) -> dict[str, BatchCell]:
    """``source`` is a GDS file or a directory of .mag files; ``extract``: also write each
    cell's LVS netlist (BatchCell.netlist)."""
    out = workdir(out)
    if save_mag:
        save_mag = workdir(save_mag)
    source = Path(source).resolve()
    head = ["drc style drc(full)"]
    pins = None
    if source.is_dir():
        head.append(f"addpath {_tcl_word(source)}")
    else:
        if not source.is_file():
            raise ToolError(TOOL, f"GDS file not found: {source}")
        pins = pin_problems(source, cells)
        head.append(f"gds read {_tcl_word(drawn_copy(source, out / (source.stem + '.drawn.gds')))}")
    for c in cells:
        (out / f"{c}.spice").unlink(missing_ok=True)
    script = "\n".join(head) + "\n" + "".join(_per_cell(c, out, save_mag, extract) for c in cells) \
        + f'puts "{_MARK}_DONE"\nquit -noprompt\n'
    (out / "batch.tcl").write_text(script)
    res = run(TOOL, _cmd(), out / "batch.log", cwd=out, stdin_text=script, timeout=timeout)
    text = res.text()
    if f"{_MARK}_DONE" not in text or f"{_MARK}_FAIL" in text:
        raise ToolError(TOOL, "batch did not complete", res.cmd, res.log, res.tail())
    for line in text.splitlines():
        if _LOAD_FAILURES.search(line):
            raise ToolError(TOOL, f"layout did not load cleanly: {line.strip()}", res.cmd, res.log,
                            res.tail())
    results = {c: BatchCell(c, {}, out / f"{c}.spice", pins=None if pins is None else pins[c])
               for c in cells}
    try:
        shorted = shorted_ports(text)
    except ValueError as e:
        raise ToolError(TOOL, str(e), res.cmd, res.log, res.tail()) from None
    try:
        rules = drc_rules(text, res.log, cells)
    except ValueError as e:
        raise ToolError(TOOL, str(e), res.cmd, res.log, res.tail()) from None
    for c in cells:
        results[c].drc_by_rule = rules[c][0]
    done = {ln.split(None, 1)[1] for ln in text.splitlines() if ln.startswith(f"{_MARK}_CELL ")}
    missing = [c for c in cells if c not in done or (extract and not results[c].netlist.is_file())]
    if missing:
        raise ToolError(TOOL, f"no result for {missing}", res.cmd, res.log, res.tail())
    for c in cells:
        results[c].shorted = tuple(sorted(shorted.get(c, ())))
        # ext2spice writes a cell as ".subckt <cell>", or a top cell without ports or devices
        # of its own (an array of cells) as "* Top level circuit <cell>"
        if extract and not re.search(rf"^(\.subckt|\* Top level circuit)\s+{re.escape(c)}\s",
                                     results[c].netlist.read_text(), re.M | re.I):
            raise ToolError(TOOL, f"netlist {results[c].netlist} has no .subckt {c}", res.cmd,
                            res.log, res.tail())
    return results
