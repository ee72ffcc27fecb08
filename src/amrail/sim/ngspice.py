"""ngspice in batch mode with the kit's combined model library.

One deck holds many benches (model loading costs ~3 s a run): callers
build the deck text, this module adds the model library, runs ngspice and
returns the values printed by ``.measure`` and ``echo`` lines."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..verify.tools import ToolError, kit_file, run, workdir

# name: (model corner, temperature C, VDD), from the spec (spec.toml)
CORNERS = {n: (c.model, c.temperature, c.voltage) for n, c in spec.load().corners.items()}

_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)
# ngspice 45 prints a measure it could not take as the statement followed by "failed!", for
# .meas cards and control-block meas alike (" meas tran NAME when ... failed!")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][\w.]*)\s.*\bfailed!?\s*$", re.M | re.I)


@dataclass
class SimResult:
    values: dict[str, float]
    failed: list[str]
    log: Path
    seconds: float


def model_lines(corner: str) -> str:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    lib, temp, _ = CORNERS[corner]
    return (f".lib {kit_file('combined', 'sky130.lib.spice')} {lib}\n"
            f".temp {temp:g}\n.option tnom=25\n")


def vdd(corner: str) -> float:
    return CORNERS[corner][2]


# one thread per ngspice run: runs go in parallel (one per worker), never threads inside one
ONE_THREAD = ".control\nset num_threads=1\n.endc\n"


def deck(body: str, corner: str, name: str = "deck") -> str:
    """The whole deck: title, the corner's models, one thread, then ``body`` (a ``.control``
    block of its own runs after the one here)."""
    return (f"* amrail bench {name} at {corner}\n" + model_lines(corner) + ONE_THREAD + body
            + ("\n.end\n" if ".end\n" not in body else ""))


def simulate(body: str, corner: str, wd: Path | str, name: str = "deck",
             timeout: float | None = 900, cpu: int | None = None) -> SimResult:
    """Run ``body`` (netlist + sources + .tran/.dc + .measure + .control)
    with the corner's models.  ``.measure`` results come back by name.  ``cpu``: a limit in
    CPU seconds (rlimit) on the run, for a caller that limits by count and not by time."""
    wd = workdir(wd)
    deck_path = wd / f"{name}.spice"
    deck_path.write_text(deck(body, corner, name))
    res = run("ngspice", ["ngspice", "-b", deck_path.name], wd / f"{name}.log", cwd=wd,
              timeout=timeout, check=False, cpu=cpu)
    text = res.text()
    if res.returncode != 0 or re.search(r"^Error|fatal", text, re.M | re.I) and "Simulation interrupted" in text:
        raise ToolError("ngspice", f"exited with status {res.returncode}", res.cmd, res.log, res.tail())
    values = {k.lower(): float(v) for k, v in _MEAS.findall(text)}
    failed = [f.lower() for f in _FAILED.findall(text)]
    return SimResult(values, failed, res.log, res.seconds)
