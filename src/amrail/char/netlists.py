"""Netlists for characterisation: the library GDS, Magic extraction with
parasitic capacitances (``amrail.verify.magic.extract(parasitics=True)``),
and a parsed view of each extracted subcircuit (ports, devices)."""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells.registry import CellDef, all_cells
from ..verify.magic import extract
from ..verify.tools import ToolError, workdir
from ..writer.gds import cell_name, write_gds

HS_GDS_REL = ("platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds")
HS_LIB_REL = ("platforms", "sky130hs", "lib")
HS_PREFIX = "sky130_fd_sc_hs__"
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    path: Path
    resistors: int = 0           # sky130_fd_pr__res_* elements (e.g. the hs conb_1 ties)

    def text(self) -> str:
        return self.path.read_text()

    def drive_width(self, pin: str) -> float:
        """Sum of the channel widths (um) whose drain or source is ``pin``."""
        return sum(dv.w for dv in self.devices if pin in (dv.d, dv.s))


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.M | re.I)
_DEV = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$", re.M)


def parse_subckt(path: Path) -> Subckt:
    text = path.read_text()
    m = _SUBCKT.search(text)
    if not m:
        raise ToolError("extract", f"no .subckt in {path}")
    devs = []
    for d in _DEV.finditer(text):
        params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", d.group(7)))
        devs.append(Device(d.group(1), d.group(6), d.group(2), d.group(3), d.group(4), d.group(5),
                           float(params["w"]), float(params["l"])))
    res = len(re.findall(r"^X\S*\s.*\bsky130_fd_pr__res_\S+", text, re.M))
    return Subckt(m.group(1), tuple(m.group(2).split()), tuple(devs), Path(path), res)


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise ToolError("orfs", "environment variable FLOW_HOME is not set")
    return Path(fh)


def hs_gds() -> Path:
    p = flow_home().joinpath(*HS_GDS_REL)
    if not p.is_file():
        raise ToolError("orfs", f"sky130hs GDS not found: {p}")
    return p


def hs_lib(corner: str = "tt_025C_1v80") -> Path:
    p = flow_home().joinpath(*HS_LIB_REL, f"{HS_PREFIX}{corner}.lib")
    if not p.is_file():
        raise ToolError("orfs", f"sky130hs Liberty not found: {p}")
    return p


def build_gds(out: Path, cells: list[CellDef] | None = None) -> Path:
    """Draw the cells and write them (each a top cell) to ``out/gds/amrail.gds``."""
    cells = cells or all_cells()
    return write_gds([c.draw() for c in cells], Path(out) / "gds" / "amrail.gds")


def extract_many(gds: Path, tops: list[str], out: Path, jobs: int) -> dict[str, Subckt]:
    """C-extracted subcircuits of ``tops`` (Magic runs in parallel)."""
    out = workdir(out)

    def one(top: str) -> tuple[str, Subckt]:
        return top, parse_subckt(extract(gds, top, out / top, parasitics=True))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, tops))


def extract_library(out: Path, jobs: int, cells: list[CellDef] | None = None) -> dict[str, Subckt]:
    """Build the GDS and extract every cell; keys are the short cell names."""
    cells = cells or all_cells()
    gds = build_gds(out, cells)
    subs = extract_many(gds, [cell_name(c.name) for c in cells], Path(out) / "extract", jobs)
    return {c.name: subs[cell_name(c.name)] for c in cells}
