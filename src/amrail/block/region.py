"""The dense region of the demo block: its utilisation, measured on a DEF.

The flow config (``block/config.mk``) names the region, ``AMRAIL_REGION = x0 y0 x1 y1`` (um),
and the instances placed in it, ``AMRAIL_REGION_INSTS`` (a glob: the domino cells);
``block/region.tcl`` places them there after the taps.  Measured here on the DEF the flow
writes (``6_final.def``, after routing and fill):

* cell area = the area of every placed component inside the region (the part of it inside, for
  one that crosses the edge), fill cells (``FILL_CELLS``) left out: logic, taps and anything
  else the placer put there;
* utilisation = cell area / region area, held at :data:`LIMIT` or more (:func:`problems`);
* every instance the glob names lies wholly inside the region.

Component sizes come from the LEFs the flow reads (the amrail LEF and the hs merged LEF).
"""
from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from ..verify.lef_check import parse_lef

LIMIT = 0.70
# DEF orientations with the cell's width along x
_ORIENT = {"N", "S", "FN", "FS"}


def config_values(config: Path) -> dict[str, str]:
    """``export NAME = value`` (and ``override export``) lines of a flow config, continuation
    lines joined."""
    text = re.sub(r"\\\n", " ", Path(config).read_text())
    out = {}
    for m in re.finditer(r"^\s*(?:override\s+)?export\s+(\w+)\s*[:?]?=\s*(.*?)\s*$", text, re.M):
        out[m.group(1)] = " ".join(m.group(2).split())
    return out


@dataclass(frozen=True)
class Region:
    box: tuple[int, int, int, int]      # nm
    insts: str                          # glob of the instances placed in it
    fills: frozenset[str]               # fill masters, left out of the cell area


def region_of(config: Path) -> Region:
    v = config_values(config)
    for k in ("AMRAIL_REGION", "AMRAIL_REGION_INSTS"):
        if not v.get(k):
            raise ValueError(f"{Path(config).name} sets no {k}")
    try:
        box = tuple(round(float(x) * 1000) for x in v["AMRAIL_REGION"].split())
    except ValueError:
        box = ()
    if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"{config}: AMRAIL_REGION {v['AMRAIL_REGION']!r} is not x0 y0 x1 y1 (um)")
    return Region(box, v["AMRAIL_REGION_INSTS"], frozenset(v.get("FILL_CELLS", "").split()))


def macro_sizes(lefs) -> dict[str, tuple[int, int]]:
    """Macro name -> (width, height) in nm, from LEF files; a SIZE that does not read as
    ``<w> BY <h>`` is a ``ValueError`` naming the file and the macro (a macro without SIZE has
    none, and a component of it is refused by :func:`def_components`)."""
    out = {}
    for lef in lefs:
        macros, _ = parse_lef(Path(lef).read_text(errors="replace"))
        for name, m in macros.items():
            if "SIZE" not in m.props:
                continue
            mm = re.fullmatch(r"(\S+) BY (\S+)", m.props["SIZE"])
            try:
                w, h = (round(float(mm[1]) * 1000), round(float(mm[2]) * 1000)) if mm else (0, 0)
            except ValueError:
                w = h = 0
            if w <= 0 or h <= 0:
                raise ValueError(f"{lef}: macro {name}: SIZE {m.props['SIZE']!r} is not <w> BY <h>")
            out[name] = (w, h)
    return out


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    box: tuple[int, int, int, int]      # nm


def def_components(def_path: Path, sizes: dict[str, tuple[int, int]]) -> list[Component]:
    """Every placed component of a DEF with its box (nm).  The DEF must state its units and
    hold as many component statements as its COMPONENTS line declares; a component without a
    placement that reads (``+ PLACED ( x y ) N``; ``+ UNPLACED`` ones are left out) or of a
    master without a LEF size is an error naming the file and the line."""
    text = Path(def_path).read_text()
    um = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not um or not int(um.group(1)):
        raise ValueError(f"{def_path}: no 'UNITS DISTANCE MICRONS <n> ;' line")
    scale = 1000 / int(um.group(1))
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise ValueError(f"no COMPONENTS section in {def_path}")
    out, statements = [], 0
    for c in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)(.*?);", m.group(2), re.S | re.M):
        statements += 1
        pl = re.search(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                       c.group(3))
        if not pl or pl.group(3) not in _ORIENT | {"E", "W", "FE", "FW"}:
            if not pl and "UNPLACED" in c.group(3).split():
                continue
            line = text.count("\n", 0, m.start(2) + c.start(1)) + 1
            raise ValueError(f"{def_path}:{line}: component {c.group(1)}: no placement that reads "
                             f"('+ PLACED ( x y ) <orientation>')")
        if c.group(2) not in sizes:
            raise KeyError(f"{def_path}: no LEF size for master {c.group(2)} of {c.group(1)}")
        w, h = sizes[c.group(2)]
        if pl.group(3) not in _ORIENT:
            w, h = h, w
        x, y = round(int(pl.group(1)) * scale), round(int(pl.group(2)) * scale)
        out.append(Component(c.group(1), c.group(2), (x, y, x + w, y + h)))
    if statements != int(m.group(1)):
        raise ValueError(f"{def_path}: COMPONENTS {m.group(1)} declared, {statements} component "
                         "statements read (a line missing or cut?)")
    return out


def _overlap(a, b) -> int:
    w = min(a[2], b[2]) - max(a[0], b[0])
    h = min(a[3], b[3]) - max(a[1], b[1])
    return w * h if w > 0 and h > 0 else 0


@dataclass(frozen=True)
class RegionUse:
    box: tuple[int, int, int, int]
    cell_area: int                      # nm^2
    region_area: int                    # nm^2
    members: tuple[Component, ...]      # the instances the glob names
    outside: tuple[str, ...]            # of those, the ones not wholly inside the region
    inside: tuple[Component, ...]       # every non-fill component with area in the region

    @property
    def utilisation(self) -> float:
        return self.cell_area / self.region_area


def measure(comps: list[Component], region: Region, box=None) -> RegionUse:
    """The region's use by ``comps`` (``box`` instead of the config's rectangle, when given)."""
    box = tuple(box or region.box)
    inside = tuple(c for c in comps if c.master not in region.fills and _overlap(c.box, box))
    members = tuple(c for c in comps if fnmatch.fnmatchcase(c.name, region.insts))
    outside = tuple(c.name for c in members if _overlap(c.box, box) !=
                    (c.box[2] - c.box[0]) * (c.box[3] - c.box[1]))
    return RegionUse(box, sum(_overlap(c.box, box) for c in inside),
                     (box[2] - box[0]) * (box[3] - box[1]), members, outside, inside)


def problems(use: RegionUse, limit: float = LIMIT) -> list[str]:
    """The gate: utilisation at ``limit`` or more; the named instances there, all inside."""
    out = []
    where = " ".join(f"{v / 1000:.3f}" for v in use.box)
    if use.utilisation < limit:
        out.append(f"region {where}: utilisation {100 * use.utilisation:.3f} % "
                   f"({use.cell_area / 1e6:.3f} of {use.region_area / 1e6:.3f} um^2), "
                   f"below {100 * limit:g} %")
    if not use.members:
        out.append(f"region {where}: no instance to place in it")
    for name in use.outside:
        out.append(f"region {where}: {name} is not wholly inside")
    return out
