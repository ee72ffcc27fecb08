"""Each amrail cell beside the nearest sky130_fd_sc_hs cell, simulated the
same way: the hs cells are extracted with Magic (C only, like ours) from the
kit GDS in a scratch folder under ``out`` (never committed), and both run on
one bench at ``SLEW`` / ``LOAD`` at tt.  The hs Liberty's own tables at the
same point are read beside as a check of the bench (the hs NMOS is
nfet_01v8_lvt; the hs Liberty came from the kit's own extraction)."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.registry import CellDef
from ..verify.tools import workdir
from . import bench as B
from . import libparse as L
from .netlists import HS_PREFIX, Subckt, extract_many, flow_home, hs_gds, hs_lib
from .expr import arcs
from .nldm import _states

CORNER = "tt_025C_1v80"
SLEW = 0.05          # ns
LOAD = 0.005         # pF
SITE = 0.48


@dataclass
class Row:
    name: str                 # amrail short name or hs short name
    lib: str                  # "amrail" | "hs"
    width_sites: int
    transistors: int
    resistors: int = 0
    delay: dict[str, float] = field(default_factory=dict)     # output rise/fall, ns
    energy: dict[str, float] = field(default_factory=dict)    # pJ
    cin: float | None = None                                  # pF
    leakage: float | None = None                              # nW, mean over input states
    lib_delay: dict[str, float] = field(default_factory=dict)  # hs Liberty at the same point
    lib_cin: float | None = None
    lib_leakage: float | None = None


def hs_sites(name: str) -> int:
    lef = flow_home() / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
    m = re.search(rf"^MACRO {re.escape(HS_PREFIX + name)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY",
                  lef.read_text(), re.M | re.S)
    if not m:
        raise KeyError(f"{name} not in {lef}")
    return round(float(m.group(1)) / SITE)


def _io(s: Subckt) -> list[str]:
    return [p for p in s.ports if p not in ("VPWR", "VPB", "VGND", "VNB")]


def run(cells: list[CellDef], subs: dict[str, Subckt], widths: dict[str, int], out: Path,
        jobs: int) -> list[Row]:
    """Rows for our cells (``subs``: extracted amrail cells) and their nearest hs cells."""
    out = workdir(out)
    hs_names = sorted({c.nearest_hs for c in cells})
    hs_subs = extract_many(hs_gds(), [HS_PREFIX + n for n in hs_names], out / "hs_extract", jobs)
    hs_subs = {n: hs_subs[HS_PREFIX + n] for n in hs_names}
    hs_inputs = {"inv_1": ("A",), "inv_2": ("A",), "clkbuf_2": ("A",), "clkbuf_4": ("A",)}
    hs_out = {"inv_1": ("Y", True), "inv_2": ("Y", True), "clkbuf_2": ("X", False),
              "clkbuf_4": ("X", False)}

    points, leaks, rows = [], [], []
    for c in cells:
        s = subs[c.name]
        r = Row(c.name, "amrail", widths[c.name], len(s.devices), s.resistors)
        rows.append(r)
        if c.kind == "logic":
            o = c.outputs[0]
            pin, inverting, side, _ = arcs(tuple(c.inputs), c.function[o])[0]
            points.append((r, B.Point(f"a_{c.name}", s, pin, o, inverting, SLEW, LOAD, side)))
        if s.devices:
            leaks += [(r, B.Leak(f"a_{c.name}_{n}", s, st)) for n, st in enumerate(_states(c.inputs))]
    for n in hs_names:
        s = hs_subs[n]
        r = Row(n, "hs", hs_sites(n), len(s.devices), s.resistors)
        rows.append(r)
        ins = hs_inputs.get(n, ())
        if n in hs_out:
            o, inv = hs_out[n]
            points.append((r, B.Point(f"h_{n}", s, ins[0], o, inv, SLEW, LOAD)))
        if s.devices:
            leaks += [(r, B.Leak(f"h_{n}_{k}", s, st)) for k, st in enumerate(_states(ins))]

    with ThreadPoolExecutor(max_workers=2) as ex:
        ft = ex.submit(B.run, [p for _, p in points], [], CORNER, out, "compare_tran")
        fl = ex.submit(B.run_leakage, [lk for _, lk in leaks], CORNER, out, "compare_leak")
        tr, lk = ft.result(), fl.result()
    for r, p in points:
        pr = tr.points[p.key]
        r.delay, r.energy = pr.delay, pr.energy
        r.cin = (pr.cin["rise"] + pr.cin["fall"]) / 2
    per: dict[int, list[float]] = {}
    for r, l in leaks:
        per.setdefault(id(r), []).append(lk[l.key])
    for r in rows:
        vals = per.get(id(r))
        r.leakage = sum(vals) / len(vals) if vals else (0.0 if r.transistors == 0 else None)

    text = hs_lib(CORNER).read_text()
    for r in rows:
        if r.lib != "hs":
            continue
        try:
            g = L.parse(L.cut_cell(text, HS_PREFIX + r.name))
        except KeyError:
            continue      # tap / fill cells are not in the hs Liberty
        r.lib_leakage = float(g.attrs["cell_leakage_power"]) if "cell_leakage_power" in g.attrs else None
        if r.name in hs_out:
            o, _ = hs_out[r.name]
            (pin,) = hs_inputs[r.name]
            tabs = L.arc_tables(g, o, pin)
            r.lib_delay = {"rise": tabs["cell_rise"].at(SLEW, LOAD), "fall": tabs["cell_fall"].at(SLEW, LOAD)}
            r.lib_cin = float(g.one("pin", pin).attrs["capacitance"])
    return rows
