"""Many cells through one Magic session: full DRC, LVS extraction and a
.mag save per cell, so that a sweep pays Magic's start-up once per chunk.

Used by the PCell sweep; single-cell checks use :mod:`amrail.verify.magic`.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .magic import TOOL, _MARK, _RULE_ID, _cmd, _tcl_word
from .tools import ToolError, run, workdir


@dataclass
class BatchCell:
    name: str
    drc_by_rule: dict[str, int]
    netlist: Path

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
foreach {{why boxes}} [drc listall why] {{ puts "{_MARK}_RULE\\t{cell}\\t[llength $boxes]\\t$why" }}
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
    if source.is_dir():
        head.append(f"addpath {_tcl_word(source)}")
    else:
        head.append(f"gds read {_tcl_word(source)}")
    script = "\n".join(head) + "\n" + "".join(_per_cell(c, out, save_mag, extract) for c in cells) \
        + f'puts "{_MARK}_DONE"\nquit -noprompt\n'
    (out / "batch.tcl").write_text(script)
    res = run(TOOL, _cmd(), out / "batch.log", cwd=out, stdin_text=script, timeout=timeout)
    text = res.text()
    if f"{_MARK}_DONE" not in text or f"{_MARK}_FAIL" in text:
        raise ToolError(TOOL, "batch did not complete", res.cmd, res.log, res.tail())
    results = {c: BatchCell(c, {}, out / f"{c}.spice") for c in cells}
    for line in text.splitlines():
        if line.startswith(f"{_MARK}_RULE\t"):
            _, cell, n, why = line.split("\t", 3)
            m = _RULE_ID.search(why)
            rule = m.group(1) if m else why.strip()
            br = results[cell].drc_by_rule
            br[rule] = br.get(rule, 0) + int(n)
    done = {ln.split(None, 1)[1] for ln in text.splitlines() if ln.startswith(f"{_MARK}_CELL ")}
    missing = [c for c in cells if c not in done or (extract and not results[c].netlist.is_file())]
    if missing:
        raise ToolError(TOOL, f"no result for {missing}", res.cmd, res.log, res.tail())
    return results
