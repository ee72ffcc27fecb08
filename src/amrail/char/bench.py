"""Transient benches: many independent cell instances in one ngspice deck.

Each *point* is one instance of an extracted cell with its own supply
source (so its supply charge can be integrated), its own input source and
its own load capacitor.  The switching input rises at ``T1`` and falls at
``T2``; the other inputs sit at their sensitising values.  One deck holds
every slew x load point of a cell (model loading is ~3.4 s a run).

Conventions (as the sky130_fd_sc_hs Liberty header states them):
  * delays from 50 % of the input to 50 % of the output;
  * transitions from 20 % to 80 % (``slew_derate_from_library : 1``, so the
    tabled number is the 20-80 time itself);
  * the input is a linear ramp whose 20-80 time is the index slew
    (0-100 % time = slew / 0.6).
Energies: the internal energy of an output-rising transition is the supply
energy minus C_load * VDD^2 (the charge that ends on the external load);
of a falling transition, the supply energy.  Leakage during the window is
subtracted.  Input capacitance is |charge from the input source| / VDD over
each input edge (includes the Miller charge at that load).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..sim.ngspice import simulate, vdd as corner_vdd
from ..verify.tools import ToolError
from .netlists import Subckt

SLEW_LO, SLEW_HI = 0.2, 0.8
SLEW_SPAN = SLEW_HI - SLEW_LO
T1 = 0.05e-9          # first input edge starts (s)
PROBE = 1e-12         # steady-state probes sit this long before a window ends
TAIL = 0.1e-9         # the run goes on this long past the last window
SETTLED = 0.005
SETTLE = 4e-9         # each window lasts the slowest ramp plus this
# Largest time step: 2 ps keeps the fastest 20-80 transitions (~8 ps) within 1.5 % of a
# 0.5 ps-step run (measured: 10 ps gave 17 %, delays stay within 0.1 %).
TMAX = 2e-12
# Leakage benches: ngspice's default gmin (1e-12 S across every junction) adds ~2 pA, as
# much as an off nfet leaks, and the default abstol (1 pA) cannot resolve it.
LEAK_OPTIONS = ".option gmin=1e-18 abstol=1e-16\n"
LEAK_SETTLE = 0.5e-9
# Leakage is quantised to this (nW): the solver's current tolerance (abstol x VDD, 2e-7 nW)
# is 50x below it; cells with no DC path (ties) print 0 instead of sign-flipping noise.
LEAK_QUANTUM = 1e-5


@dataclass(frozen=True)
class Point:
    key: str                 # unique measure prefix, letters/digits
    sub: Subckt
    pin: str                 # switching input
    out: str
    inverting: bool          # output falls when ``pin`` rises
    slew: float              # ns, 20-80 time of the input ramp
    load: float              # pF on the output
    side: tuple[tuple[str, int], ...] = ()   # other inputs and their values


@dataclass(frozen=True)
class Leak:
    key: str
    sub: Subckt
    state: tuple[tuple[str, int], ...]      # every input and its value


@dataclass
class PointResult:
    delay: dict[str, float]        # 'rise'/'fall' of the output, ns
    trans: dict[str, float]        # 'rise'/'fall' output 20-80, ns
    energy: dict[str, float]       # 'rise'/'fall' of the output, internal energy, pJ
    cin: dict[str, float]          # 'rise'/'fall' of the input, pF


@dataclass
class BenchResult:
    points: dict[str, PointResult] = field(default_factory=dict)
    leak: dict[str, float] = field(default_factory=dict)   # nW
    seconds: float = 0.0


def _inst(sub: Subckt, conn: dict[str, str], name: str) -> str:
    missing = [p for p in sub.ports if p not in conn]
    if missing:
        raise ToolError("char", f"{sub.name}: no connection for ports {missing}")
    return f"X{name} " + " ".join(conn[p] for p in sub.ports) + f" {sub.name}\n"


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def windows(points: list[Point], settle: float) -> tuple[float, float, float]:
    ramp = max((p.slew for p in points), default=0.0) * 1e-9 / SLEW_SPAN
    t2 = T1 + ramp + settle
    return T1, t2, t2 + ramp + settle


def deck(points: list[Point], leaks: list[Leak], corner: str, settle: float = SETTLE,
         tmax: float = TMAX, options: str = "") -> str:
    v = corner_vdd(corner)
    subs = {p.sub.name: p.sub for p in points} | {lk.sub.name: lk.sub for lk in leaks}
    out = [options] + [".include " + str(s.path) + "\n"
                       for s in sorted(subs.values(), key=lambda s: s.name)]
    out.append(f"Vhi_side hi_side 0 {_fmt(v)}\n")
    t1, t2, tend = windows(points, settle)
    meas: list[str] = []
    for p in points:
        k = p.key
        r = p.slew * 1e-9 / SLEW_SPAN
        conn = {"VPWR": f"vp_{k}", "VPB": f"vp_{k}", "VGND": "0", "VNB": "0",
                p.pin: f"in_{k}", p.out: f"out_{k}"}
        for s, val in p.side:
            conn[s] = "hi_side" if val else "0"
        out.append(f"Vdd_{k} vp_{k} 0 {_fmt(v)}\n")
        out.append(f"Vin_{k} in_{k} 0 PWL(0 0 {_fmt(t1)} 0 {_fmt(t1 + r)} {_fmt(v)} "
                   f"{_fmt(t2)} {_fmt(v)} {_fmt(t2 + r)} 0)\n")
        out.append(_inst(p.sub, conn, k))
        out.append(f"Cl_{k} out_{k} 0 {_fmt(p.load * 1e-12)}\n")
        e1, e2 = ("FALL", "RISE") if p.inverting else ("RISE", "FALL")
        o1, o2 = ("fall", "rise") if p.inverting else ("rise", "fall")
        half = _fmt(v / 2)
        lo, hi = _fmt(SLEW_LO * v), _fmt(SLEW_HI * v)
        for edge_in, edge_out, name in (("RISE", e1, o1), ("FALL", e2, o2)):
            meas.append(f".meas tran {k}_d{name} TRIG v(in_{k}) VAL={half} {edge_in}=1 "
                        f"TARG v(out_{k}) VAL={half} {edge_out}=1\n")
            a, b = (lo, hi) if edge_out == "RISE" else (hi, lo)
            meas.append(f".meas tran {k}_t{name} TRIG v(out_{k}) VAL={a} {edge_out}=1 "
                        f"TARG v(out_{k}) VAL={b} {edge_out}=1\n")
        for w, (ta, tb) in (("1", (t1, t2)), ("2", (t2, tend))):
            meas.append(f".meas tran {k}_q{w} INTEG i(Vdd_{k}) FROM={_fmt(ta)} TO={_fmt(tb)}\n")
            meas.append(f".meas tran {k}_qi{w} INTEG i(Vin_{k}) FROM={_fmt(ta)} TO={_fmt(tb)}\n")
            meas.append(f".meas tran {k}_i{w} FIND i(Vdd_{k}) AT={_fmt(tb - PROBE)}\n")
            meas.append(f".meas tran {k}_v{w} FIND v(out_{k}) AT={_fmt(tb - PROBE)}\n")
    for lk in leaks:
        k = lk.key
        conn = {"VPWR": f"vp_{k}", "VPB": f"vp_{k}", "VGND": "0", "VNB": "0"}
        for s, val in lk.state:
            conn[s] = "hi_side" if val else "0"
        outs = [p for p in lk.sub.ports if p not in conn]
        for o in outs:
            conn[o] = f"o_{k}_{o}"
        out.append(f"Vdd_{k} vp_{k} 0 {_fmt(v)}\n")
        out.append(_inst(lk.sub, conn, k))
        meas.append(f".meas tran {k}_leak FIND i(Vdd_{k}) AT={_fmt(tend - PROBE)}\n")
    out.append(f".tran 1p {_fmt(tend + TAIL)}" + (f" 0 {_fmt(tmax)}" if tmax else "") + "\n")
    return "".join(out) + "".join(meas)


def run(points: list[Point], leaks: list[Leak], corner: str, wd: Path, name: str,
        settle: float = SETTLE, tmax: float = TMAX, options: str = "") -> BenchResult:
    v = corner_vdd(corner)
    res = simulate(deck(points, leaks, corner, settle, tmax, options), corner, wd, name)
    vals = res.values
    t1, t2, tend = windows(points, settle)

    def get(key: str) -> float:
        key = key.lower()
        if key not in vals:
            raise ToolError("ngspice", f"measure {key} missing (failed: {key in res.failed})",
                            log=res.log)
        return vals[key]

    br = BenchResult(seconds=res.seconds)
    for p in points:
        k = p.key
        o1, o2 = ("fall", "rise") if p.inverting else ("rise", "fall")
        # the output must have settled at the end of each window, else energies are wrong
        for w, final in (("1", 0.0 if p.inverting else v), ("2", v if p.inverting else 0.0)):
            got = get(f"{k}_v{w}")
            if abs(got - final) > SETTLED * v:
                raise ToolError("char", f"{p.sub.name} point {k}: output {got:.4g} V at the end of "
                                f"window {w}, not settled to {final:g} V; lengthen settle", log=res.log)
        energy, cin = {}, {}
        for w, oname, (ta, tb), iname in (("1", o1, (t1, t2), "rise"), ("2", o2, (t2, tend), "fall")):
            e = -get(f"{k}_q{w}") * v + get(f"{k}_i{w}") * v * (tb - ta)
            if oname == "rise":
                e -= p.load * 1e-12 * v * v
            energy[oname] = e * 1e12
            cin[iname] = abs(get(f"{k}_qi{w}")) / v * 1e12
        br.points[k] = PointResult(
            delay={o: get(f"{k}_d{o}") * 1e9 for o in (o1, o2)},
            trans={o: get(f"{k}_t{o}") * 1e9 for o in (o1, o2)},
            energy=energy, cin=cin)
    for lk in leaks:
        br.leak[lk.key] = round(-get(f"{lk.key}_leak") * v * 1e9 / LEAK_QUANTUM) * LEAK_QUANTUM + 0.0
    return br


def run_leakage(leaks: list[Leak], corner: str, wd: Path, name: str) -> dict[str, float]:
    """Static supply power (nW) of each instance, inputs held (separate deck, tight tolerances)."""
    return run([], leaks, corner, wd, name, settle=LEAK_SETTLE, tmax=0.0,
               options=LEAK_OPTIONS).leak
