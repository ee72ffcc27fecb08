"""Re-simulation check of a Liberty file: for one arc of every logic cell,
simulate one table point again with a deck written here (one instance per
arc, 1 ps time step cap, not the characterisation bench) and compare the
four timing tables (cell_rise/fall, rise/fall_transition) read from the
Liberty text at that index point.  A table off by more than ``TOL`` fails.

    python -m amrail.char.check lib/amrail__tt_025C_1v80.lib --corner tt_025C_1v80
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..sim.ngspice import simulate, vdd as corner_vdd
from ..verify.tools import ToolError
from . import expr
from . import libparse as L
from .netlists import Subckt

TOL = 0.10
POINT = (2, 3)            # (input transition index, load index), 0-based
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class ArcPoint:
    cell: str             # short name (inv_1)
    pin: str
    out: str
    inverting: bool
    slew: float           # ns
    load: float           # pF
    side: tuple[tuple[str, int], ...] = ()    # other inputs held at these values
    when: str = ""                            # condition of the timing group ("" = none)


@dataclass(frozen=True)
class Finding:
    cell: str
    table: str
    slew: float
    load: float
    table_value: float
    simulated: float

    @property
    def error(self) -> float:
        return abs(self.table_value - self.simulated) / abs(self.simulated)

    def __str__(self) -> str:
        return (f"{self.cell} {self.table} @ ({self.slew:g} ns, {self.load:g} pF): "
                f"table {self.table_value:.4g} vs simulated {self.simulated:.4g} ns "
                f"({100 * self.error:.1f} %)")


def arc_points(lib_text: str) -> list[ArcPoint]:
    """The first arc (sorted by output, related pin) of every cell with timing."""
    lib = L.parse(lib_text)
    pts = []
    for cell in sorted(lib.sub("cell"), key=lambda g: g.name):
        arcs = []
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                arcs.append((pin.name, t.attrs["related_pin"], t))
        if not arcs:
            continue
        out, rel, t = sorted(arcs, key=lambda a: (a[0], a[1]))[0]
        tb = L.table(t.one("cell_rise"))
        inverting = t.attrs["timing_sense"] == "negative_unate"
        inputs = tuple(sorted(p.name for p in cell.sub("pin") if p.attrs.get("direction") == "input"))
        func = cell.one("pin", out).attrs["function"]
        side = next(sd for pin, inv, sd, _ in expr.arcs(inputs, func)
                    if pin == rel and inv == inverting
                    and (expr.when(sd) == t.attrs["when"] if "when" in t.attrs else True))
        pts.append(ArcPoint(cell.name.removeprefix("amrail__"), rel, out, inverting,
                            tb.index_1[POINT[0]], tb.index_2[POINT[1]], side,
                            t.attrs.get("when", "")))
    return pts


def simulate_points(points: list[ArcPoint], subs: dict[str, Subckt], corner: str,
                    wd: Path) -> dict[tuple[str, str], float]:
    """(cell, table) -> simulated value (ns)."""
    v = corner_vdd(corner)
    lines, meas = [], []
    t0 = 0.1e-9
    tlong = 6e-9
    for n, p in enumerate(points):
        sub = subs[p.cell]
        lines.append(f".include {sub.path}\n")
        ramp = p.slew * 1e-9 / 0.6          # 20-80 time -> 0-100 time
        a, y, s = f"a{n}", f"y{n}", f"s{n}"
        lines.append(f"V{s} {s} 0 {v}\n")
        lines.append(f"VA{n} {a} 0 PWL(0 0 {t0:.6g} 0 {t0 + ramp:.6g} {v} "
                     f"{t0 + ramp + tlong:.6g} {v} {t0 + 2 * ramp + tlong:.6g} 0)\n")
        conn = {"VPWR": s, "VPB": s, "VGND": "0", "VNB": "0", p.pin: a, p.out: y}
        conn |= {name: (s if val else "0") for name, val in p.side}
        lines.append(f"XI{n} " + " ".join(conn[x] for x in sub.ports) + f" {sub.name}\n")
        lines.append(f"CL{n} {y} 0 {p.load}p\n")
        up, dn = ("fall", "rise") if p.inverting else ("rise", "fall")
        for edge, oedge in (("RISE", up), ("FALL", dn)):
            meas.append(f".measure tran c{n}_cell_{oedge} TRIG v({a}) VAL={v / 2} {edge}=1 "
                        f"TARG v({y}) VAL={v / 2} {oedge.upper()}=1\n")
            lo, hi = (0.2 * v, 0.8 * v) if oedge == "rise" else (0.8 * v, 0.2 * v)
            meas.append(f".measure tran c{n}_{oedge}_transition TRIG v({y}) VAL={lo} {oedge.upper()}=1 "
                        f"TARG v({y}) VAL={hi} {oedge.upper()}=1\n")
    tend = t0 + 2 * max(p.slew for p in points) * 1e-9 / 0.6 + 2 * tlong
    body = "".join(lines) + f".tran 1p {tend:.6g} 0 1p\n" + "".join(meas)
    res = simulate(body, corner, wd, f"resim__{corner}")
    out = {}
    for n, p in enumerate(points):
        for t in TABLES:
            key = f"c{n}_{t}"
            if key not in res.values:
                raise ToolError("check", f"measure {key} ({p.cell} {t}) missing", log=res.log)
            out[(p.cell, t)] = res.values[key] * 1e9
    return out


def compare(lib_text: str, simulated: dict[tuple[str, str], float],
            tol: float = TOL) -> tuple[list[Finding], list[Finding]]:
    """(all comparisons, those off by more than ``tol``).  Table values are read from
    ``lib_text`` at the index point the simulation used."""
    lib = L.parse(lib_text)
    found = []
    for p in arc_points(lib_text):
        tabs = L.arc_tables(lib.one("cell", f"amrail__{p.cell}"), p.out, p.pin, p.when)
        for t in TABLES:
            if (p.cell, t) not in simulated:
                raise KeyError(f"no simulated value for {p.cell} {t}")
            found.append(Finding(p.cell, t, p.slew, p.load, tabs[t].at(p.slew, p.load),
                                 simulated[(p.cell, t)]))
    return found, [f for f in found if f.error > tol]


def halve_table(lib_text: str, cell: str, table: str) -> str:
    """A damaged copy: every value of the first ``table`` of ``cell`` halved."""
    m = re.search(r'cell \("amrail__' + re.escape(cell) + r'"\)', lib_text)
    if not m:
        raise KeyError(cell)
    t = lib_text.index(f"{table} (", m.end())
    v0 = lib_text.index("values(", t)
    v1 = lib_text.index(");", v0)
    vals = re.sub(r"-?[0-9.]+(?:e-?\d+)?", lambda x: f"{float(x.group(0)) / 2:.4g}",
                  lib_text[v0 + 7:v1])
    return lib_text[:v0 + 7] + vals + lib_text[v1:]


def main(argv=None) -> int:
    import argparse
    from .netlists import extract_library
    ap = argparse.ArgumentParser(description="re-simulate one arc per cell against a Liberty file")
    ap.add_argument("lib", type=Path)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", type=Path, default=Path("build/char/check"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    text = a.lib.read_text()
    subs = extract_library(a.out, a.jobs)
    sims = simulate_points(arc_points(text), subs, a.corner, a.out / "sim")
    found, bad = compare(text, sims)
    for f in found:
        print(("FAIL " if f in bad else "ok   ") + str(f))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
