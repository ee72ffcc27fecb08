"""Abstract (LEF) view of the library: ``lef_text(cells) -> str``.

The text is meant to be read *after* the sky130hs tech LEF and merged LEF, as an
ORFS ``ADDITIONAL_LEFS`` entry.  Hence it declares no SITE and no LAYER: site
``unit`` (0.48 x 3.33) and the layers li1/mcon/met1 come from
``$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef``; a second ``SITE unit``
would redefine the site of the reference library.

Per macro (style of sky130_fd_sc_hs_merged.lef): CLASS from ``CellDef.lef_class``,
ORIGIN 0 0, FOREIGN, SIZE = drawing boundary, SYMMETRY X Y, SITE unit.
Pins:

* signal pins: DIRECTION INPUT/OUTPUT from the CellDef, USE SIGNAL, one li1 RECT
  = the 0.17 x 0.17 pin square of the drawing; ANTENNAGATEAREA (poly over diff
  connected to the pin) and ANTENNADIFFAREA (source/drain diffusion connected to
  the pin), computed from the drawing, written when non-zero;
* VPWR / VGND: USE POWER / GROUND, SHAPE ABUTMENT, the full-width met1 rail;
* VPB / VNB: as hs declares them.  hs puts them on **met1** (a 0.25 square in the
  lower-left corner of the rail), not on nwell/pwell: the hs tech LEF defines no
  nwell/pwell layer, so ``LAYER nwell`` would not load next to it.  We write a
  met1 RECT x 0..0.25 that is the intersection of the drawing's well pin
  (nwell.pin / pwell.pin) with the met1 rail of the same supply.
OBS: li1, mcon and met1 geometry of the drawing minus the pin ports, merged per
layer (klayout.db Region, cut into rectangles), so the router avoids it.

Coordinates are written in um with 3 decimals (all drawing coordinates are on the
5 nm grid), areas in um^2 with 6 decimals.  Output is deterministic: macros,
pins and rectangles are sorted.
"""
from __future__ import annotations

import argparse
from pathlib import Path
from typing import Iterable

import klayout.db as kdb

from ..geom import Drawing, Rect
from ..unionfind import UnionFind

PREFIX = "amrail__"
SITE = "unit"
SIGNAL_LAYER = "li1"
RAIL_LAYER = "met1"
OBS_LAYERS = ("li1", "mcon", "met1")
BODY_PORT_W = 250          # hs: VPB/VNB met1 port 0.25 wide at the left edge
SUPPLY = {                 # pin -> (USE, SHAPE)
    "VPWR": ("POWER", "ABUTMENT"),
    "VGND": ("GROUND", "ABUTMENT"),
}
BODY = {                   # body pin -> (USE, rail pin it sits on)
    "VPB": ("POWER", "VPWR"),
    "VNB": ("GROUND", "VGND"),
}
HEADER = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\n"
          "DIVIDERCHAR \"/\" ;\n")


def macro_name(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


def um(v: int | float) -> str:
    return f"{v / 1000:.3f}"


def rect_line(r: Rect) -> str:
    return f"RECT {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)} ;"


# ---------------------------------------------------------------- regions

def region(rects: Iterable[Rect]) -> kdb.Region:
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    reg.merge()
    return reg


def region_rects(reg: kdb.Region) -> list[Rect]:
    """A merged region cut into non-overlapping rectangles, sorted."""
    out = []
    for poly in reg.merged().decompose_trapezoids_to_region(
            kdb.Polygon.TD_htrapezoids).each():
        # trapezoids of a Manhattan region are rectangles
        if not poly.is_box():
            raise ValueError(f"non-rectangular piece {poly}")
        b = poly.bbox()
        out.append(Rect(b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r.y0, r.x0, r.y1, r.x1))


# ---------------------------------------------------------------- antenna

def _polys(reg: kdb.Region) -> list[kdb.Region]:
    return [kdb.Region(p) for p in reg.each_merged()]


def antenna_areas(d: Drawing) -> dict[str, tuple[float, float]]:
    """pin name -> (gate area, diff area) in um^2, by connectivity in the drawing.

    Conductors: poly, source/drain diffusion (diff minus poly), li1, met1;
    licon1 joins li1 to poly or s/d diff, mcon joins li1 to met1.
    Gate area = poly & diff of the poly polygons on the pin's net;
    diff area = area of the s/d polygons on the pin's net.
    """
    layer = {n: region(d.on(n)) for n in
             ("poly", "diff", "li1", "met1", "licon1", "mcon")}
    sd = layer["diff"] - layer["poly"]
    nodes: list[tuple[str, kdb.Region]] = []
    for name, reg in (("poly", layer["poly"]), ("sd", sd),
                      ("li1", layer["li1"]), ("met1", layer["met1"])):
        nodes += [(name, p) for p in _polys(reg)]
    uf = UnionFind(range(len(nodes)))
    find, join = uf.find, uf.union

    cuts = (("licon1", "li1", ("poly", "sd")), ("mcon", "li1", ("met1",)))
    for cut, top, bottoms in cuts:
        for c in _polys(layer[cut]):
            touched = [i for i, (n, p) in enumerate(nodes)
                       if (n == top or n in bottoms) and not (p & c).is_empty()]
            for i in touched[1:]:
                join(touched[0], i)
    out = {}
    for pin, ports in d.pins.items():
        seeds = set()
        for lay, r in ports:
            box = region([r])
            seeds |= {find(i) for i, (n, p) in enumerate(nodes)
                      if n == lay and not (p & box).is_empty()}
        gate = diff = 0
        for i, (n, p) in enumerate(nodes):
            if find(i) not in seeds:
                continue
            if n == "poly":
                gate += (p & layer["diff"]).area()
            elif n == "sd":
                diff += p.area()
        out[pin] = (gate / 1e6, diff / 1e6)
    return out


# ---------------------------------------------------------------- ports

def body_port(d: Drawing, pin: str) -> tuple[str, Rect]:
    """The hs-style met1 port of VPB/VNB: well pin & rail, x 0..0.25."""
    well_layer, well = d.pins[pin][0]
    rail_pin = BODY[pin][1]
    _, rail = next(p for p in d.pins[rail_pin] if p[0] == RAIL_LAYER)
    x1 = min(BODY_PORT_W, well.x1, rail.x1)
    r = Rect(max(well.x0, rail.x0), max(well.y0, rail.y0),
             x1, min(well.y1, rail.y1))
    if r.x0 != 0:
        raise ValueError(f"{d.name}: {pin} well pin does not start at x=0")
    return RAIL_LAYER, r


def pin_ports(d: Drawing, pin: str) -> list[tuple[str, Rect]]:
    if pin in BODY:
        return [body_port(d, pin)]
    return list(d.pins[pin])


def pin_order(pins: Iterable[str]) -> list[str]:
    sig = [p for p in pins if p not in SUPPLY and p not in BODY]
    return sorted(sig) + sorted(p for p in pins if p in SUPPLY or p in BODY)


# ---------------------------------------------------------------- text

def macro_text(cell) -> str:
    d = cell.draw()
    if d.boundary is None:
        raise ValueError(f"{cell.name}: drawing has no boundary")
    b = d.boundary
    if (b.x0, b.y0) != (0, 0):
        raise ValueError(f"{cell.name}: boundary {b} does not start at the origin")
    name = macro_name(cell.name)
    ant = antenna_areas(d)
    L = [f"MACRO {name}",
         f"  CLASS {cell.lef_class} ;",
         f"  ORIGIN {um(0)} {um(0)} ;",
         f"  FOREIGN {name} {um(0)} {um(0)} ;",
         f"  SIZE {um(b.w)} BY {um(b.h)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {SITE} ;"]
    ports_all: list[tuple[str, Rect]] = []
    for pin in pin_order(d.pins):
        L.append(f"  PIN {pin}")
        if pin in SUPPLY or pin in BODY:
            use = SUPPLY[pin][0] if pin in SUPPLY else BODY[pin][0]
            direction = "INOUT"
        else:
            if pin in cell.inputs:
                direction = "INPUT"
            elif pin in cell.outputs:
                direction = "OUTPUT"
            else:
                raise ValueError(f"{cell.name}: pin {pin} is neither input nor output")
            use = "SIGNAL"
            gate, diff = ant.get(pin, (0.0, 0.0))
            if gate > 0:
                L.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
            if diff > 0:
                L.append(f"    ANTENNADIFFAREA {diff:.6f} ;")
        L.append(f"    DIRECTION {direction} ;")
        L.append(f"    USE {use} ;")
        if pin in SUPPLY:
            L.append(f"    SHAPE {SUPPLY[pin][1]} ;")
        ports = pin_ports(d, pin)
        ports_all += ports
        L.append("    PORT")
        for lay in sorted({l for l, _ in ports}):
            L.append(f"      LAYER {lay} ;")
            for r in sorted((r for l, r in ports if l == lay),
                            key=lambda r: (r.y0, r.x0, r.y1, r.x1)):
                L.append(f"        {rect_line(r)}")
        L.append("    END")
        L.append(f"  END {pin}")
    obs = []
    for lay in OBS_LAYERS:
        reg = region(d.on(lay)) - region(r for l, r in ports_all if l == lay)
        rects = region_rects(reg)
        if rects:
            obs.append(f"    LAYER {lay} ;")
            obs += [f"      {rect_line(r)}" for r in rects]
    if obs:
        L += ["  OBS", *obs, "  END"]
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def lef_text(cells) -> str:
    """The LEF of ``cells`` (CellDefs), macros sorted by name."""
    cells = sorted(cells, key=lambda c: macro_name(c.name))
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise ValueError("duplicate cell names")
    parts = [HEADER]
    for c in cells:
        parts.append("\n" + macro_text(c))
    parts.append("\nEND LIBRARY\n")
    return "".join(parts)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write the amrail LEF")
    ap.add_argument("--out", default="lef/amrail.lef")
    a = ap.parse_args(argv)
    from ..cells.registry import all_cells
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(all_cells()))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
