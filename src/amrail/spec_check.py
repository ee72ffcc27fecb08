"""Hold the repository's SDC files, flow configs and Liberty files against the spec (amrail.spec).

Each ``check_*`` returns a list of problems (empty: agrees with the spec). The readers use the
tools' own interpreters where the files are programs: an SDC is run by ``tclsh`` with SDC
commands recorded by stubs (an SDC command the stubs do not know is a problem, not skipped), and a
flow config is evaluated by ``make`` together with the platform config ORFS reads after it (so a
variable the platform sets again with ``=`` shows its real value).
"""
from __future__ import annotations

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .char import libparse as L
from .spec import Spec
from .verify.tools import find_tool

TOL = 1e-9

# SDC commands recorded by the stubs; every other command an SDC calls is reported
_SDC_STUBS = r'''
proc _rec {args} { puts "AMRAIL\t[join $args \t]" }
proc _objs {l} { return [join [lmap o $l {string map {port: ""} $o}] ,] }
proc get_ports {args} { set out {}; foreach a $args { foreach p $a { lappend out port:$p } }; return $out }
proc all_inputs {} { return $::_inputs }
proc all_outputs {} { return $::_outputs }
proc create_clock {args} {
    set name ""; set period ""; set objs {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            -name { set name [lindex $args [incr i]] }
            -period { set period [lindex $args [incr i]] }
            -waveform { incr i }
            default { set objs [concat $objs $a] }
        }
    }
    if {$name eq ""} { set name [string map {port: ""} [lindex $objs 0]] }
    _rec clock $name $period [_objs $objs]
}
proc _io {kind args} {
    set clock ""; set value ""; set objs {}; set flags {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            -clock { set clock [lindex $args [incr i]] }
            -max - -min - -rise - -fall - -add_delay - -clock_fall { lappend flags $a }
            default { if {$value eq ""} { set value $a } else { set objs [concat $objs $a] } }
        }
    }
    _rec $kind $value $clock [_objs $objs] [join $flags ,]
}
proc set_input_delay {args} { _io input_delay {*}$args }
proc set_output_delay {args} { _io output_delay {*}$args }
proc set_timing_derate {args} {
    set kind ""; set value ""; set scope {}
    foreach a $args {
        switch -- $a {
            -early { set kind early }
            -late { set kind late }
            -cell_delay - -net_delay - -data - -clock { lappend scope $a }
            default { if {$value eq ""} { set value $a } else { lappend scope $a } }
        }
    }
    _rec derate $kind $value [join $scope ,]
}
rename unknown _tcl_unknown
proc unknown {args} { _rec unsupported [lindex $args 0]; exit 3 }
'''


@dataclass
class Sdc:
    path: Path
    clocks: dict[str, tuple[float, tuple[str, ...]]] = field(default_factory=dict)
    input_delays: list[tuple[float, str, tuple[str, ...], str]] = field(default_factory=list)
    output_delays: list[tuple[float, str, tuple[str, ...], str]] = field(default_factory=list)
    derates: list[tuple[str, float, str]] = field(default_factory=list)
    unsupported: list[str] = field(default_factory=list)
    unread: list[str] = field(default_factory=list)     # the SDC did not run, or a value is no number
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()


def read_sdc(path: Path, inputs: tuple[str, ...], outputs: tuple[str, ...]) -> Sdc:
    """Run the SDC in tclsh with recording stubs; ``inputs``/``outputs``: the design's ports."""
    path = Path(path)
    script = (_SDC_STUBS + f"set ::_inputs [list {' '.join('port:' + p for p in inputs)}]\n"
              f"set ::_outputs [list {' '.join('port:' + p for p in outputs)}]\n"
              f"source {{{path}}}\n")
    with tempfile.TemporaryDirectory(prefix="amrail_sdc_") as wd:
        tcl = Path(wd) / "run.tcl"
        tcl.write_text(script)
        p = subprocess.run([find_tool("tclsh"), str(tcl)], capture_output=True, text=True, timeout=60)
    out = Sdc(path, inputs=tuple(inputs), outputs=tuple(outputs))
    for ln in p.stdout.splitlines():
        if not ln.startswith("AMRAIL\t"):
            continue
        kind, *f = ln.split("\t")[1:]
        try:
            _record(out, kind, f)
        except (ValueError, IndexError):
            out.unread.append(f"{kind} {' '.join(f)}: a value is no number")
    if p.returncode not in (0, 3):
        out.unread.append(f"tclsh exit {p.returncode}: {p.stderr.strip()[-300:]}")
    return out


def _record(out: Sdc, kind: str, f: list[str]) -> None:
    """One command the stubs recorded, into ``out`` (``ValueError`` when a value is no finite
    number)."""
    def num(x: str) -> float:
        v = float(x)
        if not math.isfinite(v):
            raise ValueError(x)
        return v
    if kind == "clock":
        out.clocks[f[0]] = (num(f[1]), tuple(x for x in f[2].split(",") if x))
    elif kind in ("input_delay", "output_delay"):
        rec = (num(f[0]), f[1], tuple(x for x in f[2].split(",") if x), f[3])
        (out.input_delays if kind == "input_delay" else out.output_delays).append(rec)
    elif kind == "derate":
        out.derates.append((f[0], num(f[1]), f[2]))
    elif kind == "unsupported":
        out.unsupported.append(f[0])


def check_sdc(s: Sdc, spec: Spec) -> list[str]:
    b, bad = spec.block, []
    bad += [f"{s.path}: SDC not read: {u}" for u in s.unread]
    bad += [f"{s.path}: SDC command not known to the spec check: {u}" for u in s.unsupported]
    if len(s.clocks) != 1:
        bad.append(f"{s.path}: {len(s.clocks)} clocks, the spec has one")
    for name, (period, ports) in s.clocks.items():
        if ports != (b.clock_port,):
            bad.append(f"{s.path}: clock {name} on {ports}, the spec's clock port is {b.clock_port}")
        if abs(period - b.clock_period_ns) > TOL:
            bad.append(f"{s.path}: clock {name} period {period:g} ns, spec {b.clock_period_ns:g} ns")
    clock = next(iter(s.clocks), None)
    for kind, recs, ports, want in (
            ("input", s.input_delays, [p for p in s.inputs if p != b.clock_port], b.input_delay_ns),
            ("output", s.output_delays, list(s.outputs), b.output_delay_ns)):
        got: dict[str, list[float]] = {}
        for value, clk, objs, flags in recs:
            on = ", ".join(objs) or "no port"
            if clk != clock:
                bad.append(f"{s.path}: {kind} delay of {on} relative to {clk or 'no clock'}, not {clock}")
            if flags:
                bad.append(f"{s.path}: {kind} delay of {on} with {flags}: the spec has one value per port")
            for o in objs:
                got.setdefault(o, []).append(value)
        for p in ports:
            vals = got.pop(p, [])
            if len(vals) != 1 or abs(vals[0] - want) > TOL:
                bad.append(f"{s.path}: {kind} delay of {p} is {vals or 'unset'}, spec {want:g} ns")
        for p, v in got.items():
            if p == b.clock_port:
                bad.append(f"{s.path}: {kind} delay on the clock port {p} ({v}): the spec has none")
            else:
                bad.append(f"{s.path}: {kind} delay on {p} ({v}), which the spec does not constrain")
    derates = {}
    for kind, value, scope in s.derates:
        if scope:
            bad.append(f"{s.path}: derate {kind} limited to {scope}: the spec's derates apply to all")
        derates.setdefault(kind, []).append(value)
    for kind, want in (("early", spec.derate_early), ("late", spec.derate_late)):
        vals = derates.pop(kind, [])
        if len(vals) != 1 or abs(vals[0] - want) > TOL:
            bad.append(f"{s.path}: {kind} derate {vals or 'missing'}, spec {want:g}")
    bad += [f"{s.path}: derate {k or '(no -early/-late)'} {v}: not in the spec" for k, v in derates.items()]
    return bad


# ----------------------------------------------------------------------------- flow configs

FLOW_VARS = ("LIB_FILES", "RCX_RULES", "OR_SEED")       # what check_flow compares
# the kit's corner names (ss_100C_1v60): model, "n" for a negative temperature, temperature,
# volts, hundredths; group 1 is the whole name
_CORNER = r"((?P<model>[a-z]{2})_(?P<neg>n?)(?P<t>\d+)C_(?P<v>\d)v(?P<vv>\d\d))"
_LIB_CORNER = re.compile(r"__" + _CORNER + r"\.lib$")
_LIBRARY = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


def library_name(path: Path, head: int = 1 << 16) -> str | None:
    """The name of the library group of a Liberty file (read from its first ``head`` bytes)."""
    with open(path, errors="replace") as fh:
        m = _LIBRARY.search(fh.read(head))
    return m.group(1) if m else None


def library_corner(name: str | None) -> str | None:
    """The corner a library name ends with (``sky130_fd_sc_hs__tt_025C_1v80``), or None."""
    m = re.search(r"__" + _CORNER + r"$", name or "")
    return m.group(1) if m else None


def flow_vars(config: Path, platform_config: Path, overrides: list[str]) -> dict[str, str]:
    """The variables ORFS sees: ``config``, then the platform's config (read after it by ORFS),
    with the flow's command-line ``overrides``, evaluated by make."""
    config, platform_config = Path(config).resolve(), Path(platform_config).resolve()
    with tempfile.TemporaryDirectory(prefix="amrail_flowvars_") as wd:
        printer = Path(wd) / "print.mk"
        printer.write_text("print-%:\n\t@echo '$*=$($*)'\n")
        p = subprocess.run([find_tool("make"), "-s", "-f", str(config), "-f", str(platform_config),
                            "-f", str(printer), f"DESIGN_CONFIG={config}",
                            f"PLATFORM_DIR={platform_config.parent}", *overrides,
                            *[f"print-{v}" for v in FLOW_VARS]],
                           capture_output=True, text=True, timeout=60, cwd=wd)
    if p.returncode:
        raise RuntimeError(f"make could not read {config}: {p.stderr.strip()[-500:]}")
    return dict(ln.split("=", 1) for ln in p.stdout.splitlines() if "=" in ln)


def check_flow(v: dict[str, str], spec: Spec, pdk_root: Path, config: str = "flow config") -> list[str]:
    """Every Liberty the flow reads is of the block's corner, by its file name and by the name
    of the library it holds; the RC rules are those the spec pairs with that corner.  One
    finding per Liberty file, naming it and the corner it is of."""
    bad = []
    corner = spec.corners[spec.block.corner]
    libs = v.get("LIB_FILES", "").split()
    if not libs:
        bad.append(f"{config}: no LIB_FILES")
    for lib in libs:
        m = _LIB_CORNER.search(lib)
        by_file = m.group(1) if m else None
        if by_file != corner.name:
            bad.append(f"{config}: Liberty {lib} is named for corner {by_file or '(none)'}, "
                       f"not the block corner {corner.name}")
        elif not Path(lib).is_file():
            bad.append(f"{config}: Liberty {lib} not found")
        elif (name := library_name(Path(lib))) is None or library_corner(name) != corner.name:
            bad.append(f"{config}: Liberty {lib} holds library {name} of corner "
                       f"{library_corner(name)}, not the block corner {corner.name}")
    want = corner.rc_rules(pdk_root)
    got = v.get("RCX_RULES", "")
    if Path(got) != want:
        m = re.search(r"\.(min|nom|max)\.calibre$", got)
        bad.append(f"{config}: RCX_RULES {got or 'unset'}"
                   + (f" (RC corner {m.group(1)})" if m else "")
                   + f": the block corner {corner.name} pairs with the {corner.rc} RC rules {want}")
    elif not want.is_file():
        bad.append(f"{config}: RC rules {want} of corner {corner.name} ({corner.rc}) not found")
    if not re.fullmatch(r"\d+", v.get("OR_SEED", "")):
        bad.append(f"{config}: OR_SEED unset (the flow's seed is fixed)")
    return bad


# ----------------------------------------------------------------------------- spec corners

# The RC corner each process corner pairs with (docs/spec.md): the slow corner with the largest
# parasitics, the fast one with the smallest, the others with the nominal ones.
RC_OF_MODEL = {"ss": "max", "ff": "min", "tt": "nom", "sf": "nom", "fs": "nom"}


def check_spec_corners(spec: Spec) -> list[str]:
    """Each corner's name is the kit's name of its model, temperature and voltage
    (``<model>_<temperature>C_<volts>v<hundredths>``, ``n`` for a negative temperature, as
    in ``sky130_fd_sc_hs__ss_100C_1v60.lib``): ``check_flow`` judges each Liberty the flow
    reads, the platform's hs Liberty too, by that name, so a value that disagrees with it
    would pass amrail's cells with hs cells of another corner.  Its RC corner is the one its
    process corner pairs with (``RC_OF_MODEL``).  One finding per value, naming the corner."""
    bad = []
    for c in spec.corners.values():
        m = re.fullmatch(_CORNER, c.name)
        if not m:
            bad.append(f"corner {c.name}: not a kit corner name (<model>_<T>C_<V>v<VV>)")
            continue
        model, neg, t, v, vv = m.group("model", "neg", "t", "v", "vv")
        named = {"model": model, "temperature": (-1 if neg else 1) * float(t),
                 "voltage": float(f"{v}.{vv}")}
        if c.model != named["model"]:
            bad.append(f"corner {c.name}: model {c.model}, its name says {model}")
        for what, got in (("temperature", c.temperature), ("voltage", c.voltage)):
            if abs(got - named[what]) > TOL:
                bad.append(f"corner {c.name}: {what} {got:g}, its name says {named[what]:g}")
        want = RC_OF_MODEL.get(model)
        if want is None:
            bad.append(f"corner {c.name}: no RC pairing for the model corner {model}")
        elif c.rc != want:
            bad.append(f"corner {c.name}: rc {c.rc}, a {model} corner pairs with {want}")
    return bad


# ----------------------------------------------------------------------------- Liberty

def _num(x: str | None) -> float | None:
    """The number ``x`` states; None when it is missing or no finite number."""
    try:
        v = float(x) if x is not None else None
    except ValueError:
        return None
    return v if v is None or math.isfinite(v) else None


def check_liberty_header(text: str, spec: Spec, name: str = "Liberty") -> list[str]:
    """Library name, nominal and operating conditions and supply maps against the spec corner.
    Text that is not Liberty is a ``ValueError`` naming ``name`` and the line."""
    lib = L.parse(text, name)
    m = re.fullmatch(r"amrail__(.+)", lib.name)
    if not m or m.group(1) not in spec.corners:
        return [f"{name}: library {lib.name!r} names no spec corner"]
    c = spec.corners[m.group(1)]
    bad = []

    def want(what, got, value):
        if got is None or abs(got - value) > TOL:
            bad.append(f"{name}: {what} {got}, spec {c.name} {value:g}")
    want("nom_voltage", _num(lib.attrs.get("nom_voltage")), c.voltage)
    want("nom_temperature", _num(lib.attrs.get("nom_temperature")), c.temperature)
    ocs = lib.sub("operating_conditions")
    if [g.name for g in ocs] != [c.name]:
        bad.append(f"{name}: operating_conditions {[g.name for g in ocs]}, spec {c.name} alone")
    if lib.attrs.get("default_operating_conditions") != c.name:
        bad.append(f"{name}: default_operating_conditions "
                   f"{lib.attrs.get('default_operating_conditions')}, spec {c.name}")
    for g in ocs:
        want("operating_conditions voltage", _num(g.attrs.get("voltage")), c.voltage)
        want("operating_conditions temperature", _num(g.attrs.get("temperature")), c.temperature)
    vmap = {a[0]: _num(a[1]) for a in lib.complex.get("voltage_map", [])}
    for pin, value in (("VPWR", c.voltage), ("VPB", c.voltage), ("VGND", 0.0), ("VNB", 0.0)):
        want(f"voltage_map {pin}", vmap.get(pin), value)
    return bad


def check_liberty_limits(text: str, spec: Spec, name: str = "Liberty") -> list[str]:
    """default_max_transition and every pin's max_transition equal the spec's limit; every
    output pin has a max_capacitance below the largest load index of its tables.  Text that is
    not Liberty, or a table that does not read, is a ``ValueError`` naming ``name`` and the line."""
    lib = L.parse(text, name)
    lim, bad = spec.max_transition_ns, []
    d = _num(lib.attrs.get("default_max_transition"))
    if d is None or abs(d - lim) > TOL:
        bad.append(f"{name}: default_max_transition {d}, spec {lim:g} ns")
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            where = f"{name}: {cell.name}/{pin.name}"
            raw = pin.attrs.get("max_transition")
            mt = _num(raw)
            if raw is not None and (mt is None or abs(mt - lim) > TOL):
                bad.append(f"{where}: max_transition {raw}, spec {lim:g} ns")
            timing = pin.sub("timing")
            if pin.attrs.get("direction") != "output" or not timing:
                continue
            mc = _num(pin.attrs.get("max_capacitance"))
            loads = [max(L.table(t).index_2) for tm in timing for t in tm.groups
                     if t.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            if mc is None:
                bad.append(f"{where}: no max_capacitance")
            elif loads and not mc < min(loads):
                bad.append(f"{where}: max_capacitance {mc:g} pF is not inside its tables "
                           f"(largest load index {min(loads):g} pF)")
    return bad
