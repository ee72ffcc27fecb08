"""ngspice in batch mode with the kit's combined model library.

One deck holds many benches (model loading costs ~3 s a run): callers
build the deck text, this module adds the model library, runs ngspice and
returns the values printed by ``.measure`` and ``print`` lines."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..verify.tools import ToolError, kit_file, run, workdir

# name: (model corner, temperature C, VDD), from the spec (spec.toml)
CORNERS = {n: (c.model, c.temperature, c.voltage) for n, c in spec.load().corners.items()}

# a printed value: "name = number" ("d1 = 9.689119e-12 targ= ... trig= ..." too).  ngspice
# prints measures and scalars as %e ("1.800000e+00"); a value that starts like a number
# ([-+.0-9]) must be one such, followed by a blank or the line's end: a log cut inside a
# number ("1.8000", "1.800000e-0") is not read as another number
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+.0-9]\S*)")
# a value as ngspice prints a measure (%e), or a whole number (an echoed variable)
_NUMBER = re.compile(r"[-+]?\d\.\d+[eE][-+]\d{2,3}|[-+]?\d+")
# ngspice 45 prints a measure it could not take as the statement followed by "failed!", for
# .meas cards and control-block meas alike (" meas tran NAME when ... failed!")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][\w.]*)\s.*\bfailed!?\s*$", re.M | re.I)


@dataclass
class SimResult:
    values: dict[str, float]
    failed: list[str]
    log: Path
    seconds: float


def read_measures(text: str, source: str | Path = "ngspice log") -> dict[str, float]:
    """Every ``name = number`` line of an ngspice log (``.measure`` results, ``print`` of a
    scalar, an echoed whole number), keyed by lower-case name.  A line whose value starts like
    a number but is not one as ngspice prints it (cut short, a digit garbled: ``1.8000``,
    ``1.8e``, ``1.8x``, ``-``) is a ToolError naming ``source`` and the line: a garbled value
    is never read as another number or left out unnoticed (a value cut to its first digit
    reads as that whole number: ngspice prints no measure so)."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _MEAS.match(line)
        if not m:
            continue
        rest = line[m.end():].split()
        if rest and rest[0][0].isalpha() and "=" not in rest[0]:
            continue        # a figure with its unit ("Stack = 0 bytes."), not a measure: a
                            # measure's value stands alone or before "at=", "targ=", "trig="
        if not _NUMBER.fullmatch(m.group(2)):
            raise ToolError("ngspice", f"{source}:{n}: cannot read the value of {m.group(1)} "
                            f"in {line.strip()!r}")
        out[m.group(1).lower()] = float(m.group(2))
    return out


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
    values = read_measures(text, res.log)
    failed = [f.lower() for f in _FAILED.findall(text)]
    return SimResult(values, failed, res.log, res.seconds)
