"""Functional check of one cell at one corner on its Magic-extracted netlist with parasitics.

Logic cells: ONE transient deck walks every input vector (Gray order, then back to the first
vector, so a one-input cell sees 0,1,0), inputs driven by PWL sources with an 80 ps 0-100 %
ramp, every output loaded with 5 fF.  Each output is sampled ``.measure tran .. FIND v(out) AT=t``
100 ps before the next input change and compared with the Verilog model's value
(:func:`amrail.writer.verilog.evaluate` of ``CellDef.function``): expected 1 needs
``v > 0.9*VDD``, expected 0 needs ``v < 0.1*VDD``; anything else is a mismatch
(``undefined`` when between the thresholds).  50 % input-to-output delays are measured for the
record, not judged.

Ties (stated test): the output level at DC with a 10 uA load current drawn towards the opposite
rail must be within 10 % of VDD of its rail (the same 0.9/0.1*VDD comparison) and, unloaded,
within 1 % of VDD.  The level with a 10 kOhm resistor to the opposite rail is measured for the
record only.

The verdicts are pure functions of the measured levels (:func:`judge_logic` over every vector
and output, :func:`judge_tie` for the loaded and unloaded tie levels); a failing output is named
in :attr:`FunctionalResult.mismatches` with its vector's index, inputs and sample time.

Tap: in the extraction VPWR and VPB are one node, VGND and VNB are one node, and VPWR is not
VGND; no devices.  Fill: no devices, all four supply ports present, VPWR not VGND.  Node identity
comes from the extraction (``<top>.ext`` beside the netlist: its ``port``/``node`` names and
``equiv`` lines; ext2spice drops merged port names from the ``.subckt`` line).

    from amrail.sim.functional import check
    r = check(cell, "tt_025C_1v80", netlist, workdir)
    r.ok, r.vectors, r.checks, r.summary()
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cdl import subckt_ports
from ..unionfind import UnionFind
from ..verify.tools import workdir
from ..writer.gds import cell_name
from ..writer.verilog import evaluate
from . import ngspice

HIGH = 0.9          # logic 1: v > HIGH * VDD
LOW = 0.1           # logic 0: v < LOW * VDD
SLEW = 80e-12       # input ramp, 0-100 %
LOAD = 5e-15        # output load per output
STEP = 1e-9         # time per input vector
SAMPLE_BEFORE = 100e-12
TIE_CURRENT = 10e-6
TIE_UNLOADED = 0.01  # unloaded tie level within 1 % of VDD of its rail
TIE_RES = 10e3       # informational load

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@dataclass
class Vector:
    inputs: dict[str, int]
    expected: dict[str, int]
    measured: dict[str, float]       # volts at t_sample
    verdict: dict[str, str]          # output -> ok | mismatch | undefined
    t_sample: float
    note: str = ""                   # what was applied besides the inputs (a tie's load)

    @property
    def ok(self) -> bool:
        return all(v == "ok" for v in self.verdict.values())


@dataclass
class Check:
    name: str
    ok: bool
    detail: str
    value: float | None = None


@dataclass
class FunctionalResult:
    cell: str
    corner: str
    kind: str
    vdd: float
    vectors: list[Vector] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)
    info: dict[str, float] = field(default_factory=dict)   # delays, informational levels
    log: Path | None = None
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        # a result with nothing checked is not a pass
        return bool(self.vectors or self.checks) and all(v.ok for v in self.vectors) \
            and all(c.ok for c in self.checks)

    @property
    def mismatches(self) -> list[str]:
        """One line per failing output of a vector (naming the vector by its index -- the
        first vector comes again at the end -- its inputs and sample time) and per failing
        check."""
        out = [f"vector {k} {v.inputs}{f' ({v.note})' if v.note else ''} at {v.t_sample * 1e9:.2f} ns: "
               f"{o} expected {v.expected[o]} "
               f"{f'measured {v.measured[o]:.4g} V' if o in v.measured else 'not measured'}"
               f" ({v.verdict[o]})"
               for k, v in enumerate(self.vectors) for o in v.verdict if v.verdict[o] != "ok"]
        return out + [f"{c.name}: {c.detail}" for c in self.checks if not c.ok]

    def summary(self) -> str:
        head = f"{self.cell} @ {self.corner} (VDD {self.vdd:g} V): {'PASS' if self.ok else 'FAIL'}"
        lines = [head]
        for n, v in enumerate(self.vectors):
            ins = " ".join(f"{k}={x}" for k, x in v.inputs.items()) or "-"
            outs = " ".join(f"{o}={v.measured.get(o, float('nan')):.4f}V(exp {v.expected[o]},{v.verdict[o]})"
                            for o in v.expected)
            lines.append(f"  {n}: {ins}{f' ({v.note})' if v.note else ''}: {outs}")
        lines += [f"  {c.name}: {'ok' if c.ok else 'FAIL'} {c.detail}" for c in self.checks]
        if self.info:
            lines.append("  info: " + ", ".join(f"{k}={x:.4g}" for k, x in self.info.items()))
        return "\n".join(lines)


# ----------------------------------------------------------------- comparison


def level(v: float, vdd: float) -> int | None:
    """Logic value of a voltage: 1 above HIGH*VDD, 0 below LOW*VDD, None between."""
    if v > HIGH * vdd:
        return 1
    if v < LOW * vdd:
        return 0
    return None


def tie_unloaded_ok(v: float | None, expected: int, vdd: float) -> bool:
    """The unloaded-tie gate: ``v`` within TIE_UNLOADED * VDD of the rail of ``expected``
    (strictly; a missing level fails).  The loaded level is judged by :func:`compare`."""
    return v is not None and abs(v - expected * vdd) < TIE_UNLOADED * vdd


def compare(expected: dict[str, int], measured: dict[str, float], vdd: float) -> dict[str, str]:
    """Verdict per output: ok, mismatch (wrong rail) or undefined (between thresholds / missing)."""
    out = {}
    for o, e in expected.items():
        v = measured.get(o)
        got = None if v is None else level(v, vdd)
        out[o] = "undefined" if got is None else ("ok" if got == e else "mismatch")
    return out


def vectors_for(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input vector in Gray order, then the first again (one input: 0, 1, 0)."""
    n = len(inputs)
    seq = []
    for k in range(2 ** n):
        g = k ^ (k >> 1)
        seq.append({name: (g >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)})
    return seq + [dict(seq[0])] if n else [{}]


def expected_for(function: dict[str, str], outputs, vec: dict[str, int]) -> dict[str, int]:
    return {o: evaluate(function[o], vec) for o in outputs}


def sample_key(k: int, output: str) -> str:
    """The ``.measure`` name of ``output`` sampled in vector ``k``."""
    return f"s{k}_{output.lower()}"


def sample_time(k: int) -> float:
    return (k + 1) * STEP - SAMPLE_BEFORE


def judge_logic(function: dict[str, str], outputs, vecs: list[dict[str, int]],
                values: dict[str, float], vdd: float) -> list[Vector]:
    """The logic verdict: one Vector per input vector, each output's sampled level
    (``values[sample_key(k, o)]``, missing = undefined) judged by :func:`compare` against
    the model."""
    out = []
    for k, vec in enumerate(vecs):
        meas = {o: values[sample_key(k, o)] for o in outputs if sample_key(k, o) in values}
        exp = expected_for(function, outputs, vec)
        out.append(Vector(vec, exp, meas, compare(exp, meas, vdd), sample_time(k)))
    return out


TIE_LOADED = f"loaded {TIE_CURRENT * 1e6:g} uA towards the other rail"


def judge_tie(output: str, expected: int, loaded: float | None, unloaded: float | None,
              vdd: float, t: float) -> tuple[Vector, Check]:
    """The tie verdict: the loaded level as a logic level (:func:`compare`), the unloaded
    level within TIE_UNLOADED * VDD of its rail (:func:`tie_unloaded_ok`)."""
    meas = {} if loaded is None else {output: loaded}
    vec = Vector({}, {output: expected}, meas, compare({output: expected}, meas, vdd), t,
                 note=TIE_LOADED)
    ok_u = tie_unloaded_ok(unloaded, expected, vdd)
    chk = Check(f"unloaded level of {output}", ok_u,
                f"{output} = {'not measured' if unloaded is None else f'{unloaded:.4g} V'}, "
                f"rail {expected * vdd:g} V, margin {TIE_UNLOADED * vdd:.3g} V",
                unloaded)
    return vec, chk


# ----------------------------------------------------------------- netlist


def device_cards(netlist: Path) -> list[str]:
    return [ln for ln in Path(netlist).read_text().splitlines() if ln[:1].upper() in ("X", "M")]


def extracted_nodes(netlist: Path, top: str) -> dict[str, str]:
    """Node name -> canonical node of the extraction (``<top>.ext`` beside the netlist)."""
    ext = Path(netlist).parent / f"{top}.ext"
    if not ext.is_file():
        raise FileNotFoundError(f"no Magic extraction {ext} beside {netlist}")
    uf = UnionFind()
    find = uf.find

    for ln in ext.read_text().splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0] in ("port", "node", "substrate"):
            find(w[1].strip('"'))
        elif len(w) >= 3 and w[0] == "equiv":
            uf.union(w[1].strip('"'), w[2].strip('"'))
    for p in subckt_ports(netlist, top):
        find(p)
    return {k: find(k) for k in list(uf.parent)}


# ----------------------------------------------------------------- decks


def _pwl(values: list[int], vdd: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        t = k * STEP
        pts += [(t, values[k - 1] * vdd), (t + SLEW, values[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.4e} {v:g}" for t, v in pts) + ")"


def _instance(name: str, ports: list[str], nets: dict[str, str], top: str) -> str:
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{top}: extracted ports {missing} are not supplies, inputs or outputs")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {top}"


def _logic(c, corner, net, ports, top, function, res: FunctionalResult, wd, name):
    vdd = res.vdd
    for p in (*c.inputs, *c.outputs):
        if p not in ports:
            raise ValueError(f"{top}: signal {p} is not a port of the extracted netlist {ports}")
    vecs = vectors_for(c.inputs)
    nets = dict(SUPPLY) | {i: f"in_{i}" for i in c.inputs} | {o: f"out_{o}" for o in c.outputs}
    body = [f".include {net}", f"VPWR vpwr 0 {vdd:g}", _instance("XDUT", ports, nets, top)]
    body += [f"V{i} in_{i} 0 {_pwl([v[i] for v in vecs], vdd)}" for i in c.inputs]
    body += [f"CL{o} out_{o} 0 {LOAD:g}" for o in c.outputs]
    tstop = len(vecs) * STEP
    body.append(f".tran 2p {tstop:.4e}")
    for k, _ in enumerate(vecs):
        body += [f".measure tran {sample_key(k, o)} FIND v(out_{o}) AT={sample_time(k):.4e}"
                 for o in c.outputs]
    for k in range(1, len(vecs)):
        changed = [i for i in c.inputs if vecs[k][i] != vecs[k - 1][i]]
        t0 = k * STEP
        for i in changed[:1]:
            for o in c.outputs:
                if evaluate(function[o], vecs[k]) != evaluate(function[o], vecs[k - 1]):
                    body.append(f".measure tran d{k}_{o.lower()} TRIG v(in_{i}) VAL={vdd / 2:g} TD={t0:.4e} CROSS=1"
                                f" TARG v(out_{o}) VAL={vdd / 2:g} TD={t0:.4e} CROSS=1")
    sim = ngspice.simulate("\n".join(body) + "\n", corner, wd, name)
    res.log, res.seconds = sim.log, sim.seconds
    res.vectors += judge_logic(function, c.outputs, vecs, sim.values, vdd)
    for k in range(1, len(vecs)):
        i = next(i for i in c.inputs if vecs[k][i] != vecs[k - 1][i])
        for o in c.outputs:
            if f"d{k}_{o.lower()}" in sim.values:
                edge = "rise" if vecs[k][i] else "fall"
                oedge = "rise" if evaluate(function[o], vecs[k]) else "fall"
                res.info[f"tpd{k}_{i}_{edge}_{o}_{oedge}"] = sim.values[f"d{k}_{o.lower()}"]


def _tie(c, corner, net, ports, top, function, res: FunctionalResult, wd, name):
    vdd = res.vdd
    if len(c.outputs) != 1 or c.inputs:
        raise ValueError(f"{top}: a tie cell has one output and no inputs")
    o = c.outputs[0]
    if o not in ports:
        raise ValueError(f"{top}: output {o} is not a port of the extracted netlist {ports}")
    exp = evaluate(function[o], {})
    body = [f".include {net}", f"VPWR vpwr 0 {vdd:g}"]
    for tag in ("u", "i", "r"):
        body.append(_instance(f"X{tag}", ports, dict(SUPPLY) | {o: f"o_{tag}"}, top))
        body.append(f"C{tag} o_{tag} 0 {LOAD:g}")
    # load towards the opposite rail: a 1 sinks current to ground, a 0 sources it from VDD
    body.append(f"Ii o_i 0 {TIE_CURRENT:g}" if exp else f"Ii vpwr o_i {TIE_CURRENT:g}")
    body.append(f"Rr o_r 0 {TIE_RES:g}" if exp else f"Rr vpwr o_r {TIE_RES:g}")
    t = 1e-9
    body.append(f".tran 10p {t:.4e}")
    body += [f".measure tran lvl_{tag} FIND v(o_{tag}) AT={t:.4e}" for tag in ("u", "i", "r")]
    sim = ngspice.simulate("\n".join(body) + "\n", corner, wd, name)
    res.log, res.seconds = sim.log, sim.seconds
    loaded = sim.values.get("lvl_i")
    vec, unloaded = judge_tie(o, exp, loaded, sim.values.get("lvl_u"), vdd, t)
    res.vectors.append(vec)
    res.checks.append(unloaded)
    res.info[f"level_{TIE_CURRENT * 1e6:g}uA"] = loaded if loaded is not None else float("nan")
    res.info[f"level_{TIE_RES / 1e3:g}kohm"] = sim.values.get("lvl_r", float("nan"))


def _same(nodes, a, b) -> bool:
    return a in nodes and b in nodes and nodes[a] == nodes[b]


def _tap_fill(c, netlist, top, res: FunctionalResult):
    nodes = extracted_nodes(netlist, top)
    devs = device_cards(netlist)
    res.checks.append(Check("no devices", not devs, f"{len(devs)} device cards" + (f": {devs[:3]}" if devs else "")))
    missing = [p for p in SUPPLY if p not in nodes]
    res.checks.append(Check("supply labels extracted", not missing, f"missing {missing}" if missing else "all four"))
    res.checks.append(Check("VPWR not VGND", not _same(nodes, "VPWR", "VGND") and not missing,
                            f"VPWR -> {nodes.get('VPWR')}, VGND -> {nodes.get('VGND')}"))
    if res.kind == "tap":
        for a, b in (("VPWR", "VPB"), ("VGND", "VNB")):
            res.checks.append(Check(f"{a} = {b}", _same(nodes, a, b),
                                    f"{a} -> {nodes.get(a)}, {b} -> {nodes.get(b)}"))


def check(c, corner: str, netlist: Path | str, wd: Path | str, *, function: dict | None = None,
          kind: str | None = None) -> FunctionalResult:
    """Check cell ``c`` (a CellDef) at ``corner`` on its parasitic-extracted ``netlist``.

    ``function`` overrides ``c.function`` (the model compared against) and ``kind`` overrides
    ``c.kind``: the netlist judged against another model."""
    function = c.function if function is None else function
    kind = kind or c.kind
    top = cell_name(c.name)
    wd = workdir(wd)
    res = FunctionalResult(c.name, corner, kind, ngspice.vdd(corner))
    netlist = Path(netlist)
    name = f"{c.name}_{corner}"
    if kind in ("tap", "fill"):
        _tap_fill(c, netlist, top, res)
        return res
    net = Path(netlist)
    ports = list(subckt_ports(net, top))
    if kind == "tie":
        _tie(c, corner, net, ports, top, function, res, wd, name)
    elif kind == "logic":
        _logic(c, corner, net, ports, top, function, res, wd, name)
    else:
        raise ValueError(f"{c.name}: unknown kind {kind!r}")
    return res
