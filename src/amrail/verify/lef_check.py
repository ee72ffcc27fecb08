"""Check a LEF text against the cell drawings.

``check_lef(text, cells) -> list[str]`` returns problems (empty = ok).  The pin
facts are taken from the drawing's *pin layers and labels* (``li1.pin`` +
``li1.label`` text, ``met1.pin`` + ``met1.label``, ``nwell.pin``/``pwell.pin`` +
their labels), i.e. from what goes into the GDS, not from the ``Drawing.pins``
dictionary the writer uses.  Checked per macro:

* every cell has exactly one macro ``amrail__<name>`` and no extra macros;
* CLASS = CellDef.lef_class, ORIGIN 0 0, SIZE = boundary, SYMMETRY X Y, SITE unit;
* the pin set equals the labelled pins of the drawing; DIRECTION/USE agree with
  the CellDef (INPUT/OUTPUT/SIGNAL, POWER/GROUND for VPWR/VPB, VGND/VNB);
* every port RECT is on the 5 nm grid and lies on a pin shape of the same net
  (the pin-layer shape carrying that net's label) and on drawn geometry of the
  port layer; a signal pin's ports are li1 (a square, or a bar: the li1 of its net) and
  together hold a 0.17 x 0.17 square centred on an li1 track point (x = 0.24 + k*0.48,
  y = 0.185 + k*0.37), the access point kept free for the block router's via; VPWR/VGND
  ports span the width;
  VPB/VNB (hs style, met1) lie on the well pin of their net and on the met1 rail
  of VPWR/VGND;
* OBS rects lie on drawn geometry of their layer, and the drawn li1/mcon/met1
  not covered by pin ports is covered by OBS.

A pin gives at most one problem, ``<macro>: pin <name>: <term>; <term> ...``, listing
every term it fails (uncovered metal on its drawn pin shape included), so a single
damaged pin is named once and the other pins of the macro stay silent.

``obs_against_gds(macro, layout) -> list[str]`` reads one macro's OBS against its cell in a
GDS (the library as built), as merged regions per layer: no OBS where nothing is drawn, no
drawn metal outside OBS and the pin ports.

``openroad_reads(lef, tech_lef, workdir) -> list[str]`` reads tech LEF + LEF with
OpenROAD and reports errors / warnings mentioning the LEF.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..geom import Drawing, Rect
from ..template import LI1_PITCH_X, LI1_PITCH_Y, LI1_X0, LI1_Y0, PIN_SIZE

PREFIX = "amrail__"
GRID = 5
SITE = "unit"
USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
BODY = {"VPB": ("nwell", "VPWR"), "VNB": ("pwell", "VGND")}
OBS_LAYERS = ("li1", "mcon", "met1")
MARK = "AMRAIL_READ_LEF_BEGIN"
LABEL_LAYER = {"li1.pin": "li1.label", "met1.pin": "met1.label",
               "nwell.pin": "nwell.label", "pwell.pin": "pwell.label"}


# ---------------------------------------------------------------- parsing

@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    ports: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    props: dict[str, str] = field(default_factory=dict)
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


def _statements(text: str) -> list[tuple[int, list[str]]]:
    """Split LEF into statements: (line number from 1, tokens up to ';' or a block keyword
    line)."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        for part in line.split(";"):
            toks = part.split()
            if toks:
                out.append((n, toks))
    return out


def parse_lef(text: str) -> tuple[dict[str, LefMacro], list[str]]:
    macros: dict[str, LefMacro] = {}
    problems: list[str] = []
    m: LefMacro | None = None
    pin: LefPin | None = None
    in_port = in_obs = False
    layer = ""

    def value(n: int, toks: list[str]) -> str:
        """The argument of keyword statement ``toks`` (line ``n``); one missing is a problem
        (of the macro read, else of the library) and reads as ''."""
        if len(toks) > 1:
            return toks[1]
        (m.problems if m is not None else problems).append(f"line {n}: {toks[0]} without its value")
        return ""

    for n, toks in _statements(text):
        kw = toks[0]
        if m is None:
            if kw == "MACRO":
                # a MACRO without its name is read to its END but kept out of ``macros``
                m = LefMacro(value(n, toks))
                if m.name in macros:
                    problems.append(f"macro {m.name} declared twice")
                if m.name:
                    macros[m.name] = m
            elif kw in ("SITE", "LAYER", "VIA", "VIARULE"):
                problems.append(f"library declares {kw} {' '.join(toks[1:])}: "
                                f"it must come from the sky130hs tech LEF")
            continue
        if kw == "END":
            tag = toks[1] if len(toks) > 1 else ""
            if in_port:
                in_port = False
            elif in_obs:
                in_obs = False
            elif pin is not None:
                if pin.name and tag != pin.name:
                    m.problems.append(f"PIN {pin.name} closed by END {tag}")
                pin = None
            elif tag == m.name or not m.name:
                if not m.name:
                    problems.extend(f"unnamed macro: {p}" for p in m.problems)
                m = None
            else:
                m.problems.append(f"unexpected END {tag}")
            continue
        if kw == "PIN":
            # a PIN without its name is read to its END but kept out of ``m.pins``
            pin = LefPin(value(n, toks))
            if pin.name in m.pins:
                m.problems.append(f"pin {pin.name} declared twice")
            if pin.name:
                m.pins[pin.name] = pin
        elif kw == "PORT" and pin is not None:
            in_port, layer = True, ""
        elif kw == "OBS" and pin is None:
            in_obs, layer = True, ""
        elif kw == "LAYER" and (in_port or in_obs):
            layer = value(n, toks)
        elif kw == "RECT" and (in_port or in_obs):
            try:
                vals = tuple(float(v) for v in toks[1:])
            except ValueError:
                vals = ()
            if len(vals) != 4 or not all(map(math.isfinite, vals)):
                m.problems.append(f"bad RECT {' '.join(toks)}")
                continue
            (pin.ports if in_port else m.obs).append((layer, vals))
        elif pin is not None:
            if kw == "DIRECTION":
                pin.direction = value(n, toks)
            elif kw == "USE":
                pin.use = value(n, toks)
        else:
            m.props[kw] = " ".join(toks[1:])
    if m is not None:
        if not m.name:
            problems.extend(f"unnamed macro: {p}" for p in m.problems)
        problems.append(f"macro {m.name or '(unnamed)'} not closed")
    return macros, problems


# ---------------------------------------------------------------- geometry

def _nm(v: float) -> int:
    return round(v * 1000)


def _on_grid(vals) -> bool:
    return all(abs(v * 1000 - _nm(v)) < 1e-6 and _nm(v) % GRID == 0 for v in vals)


def _box(vals) -> kdb.Box:
    x0, y0, x1, y1 = (_nm(v) for v in vals)
    return kdb.Box(x0, y0, x1, y1)


def _region(rects) -> kdb.Region:
    reg = kdb.Region()
    for r in rects:
        reg.insert(r if isinstance(r, kdb.Box) else kdb.Box(r.x0, r.y0, r.x1, r.y1))
    reg.merge()
    return reg


def _inside(box: kdb.Box, reg: kdb.Region) -> bool:
    return (kdb.Region(box) - reg).is_empty()


def drawn_pins(d: Drawing) -> dict[str, dict[str, kdb.Region]]:
    """net -> {port layer: region of pin-layer shapes carrying the net's label}."""
    out: dict[str, dict[str, kdb.Region]] = {}
    for pin_layer, label_layer in LABEL_LAYER.items():
        layer = pin_layer.split(".")[0]
        for poly in _region(d.on(pin_layer)).each_merged():
            names = {lb.text for lb in d.labels
                     if lb.layer == label_layer and poly.inside(kdb.Point(lb.x, lb.y))}
            for n in names:
                out.setdefault(n, {}).setdefault(layer, kdb.Region())
                out[n][layer].insert(poly)
    return out


SIGNAL_PORT = f"signal ports must be li1 holding a {PIN_SIZE / 1000:.2f} square"


def _track_squares(bb: kdb.Box) -> list[kdb.Box]:
    """The PIN_SIZE squares centred on li1 track points (x = LI1_X0 + k LI1_PITCH_X,
    y = LI1_Y0 + k LI1_PITCH_Y) whose centre lies in ``bb``."""
    h = PIN_SIZE // 2
    kx0 = max(0, -(-(bb.left - LI1_X0) // LI1_PITCH_X))
    ky0 = max(0, -(-(bb.bottom - LI1_Y0) // LI1_PITCH_Y))
    out = []
    x = LI1_X0 + kx0 * LI1_PITCH_X
    while x <= bb.right:
        y = LI1_Y0 + ky0 * LI1_PITCH_Y
        while y <= bb.top:
            out.append(kdb.Box(x - h, y - h, x + h, y + h))
            y += LI1_PITCH_Y
        x += LI1_PITCH_X
    return out


# ---------------------------------------------------------------- check

def check_macro(cell, m: LefMacro) -> list[str]:
    d = cell.draw()
    P = [f"{m.name}: {p}" for p in m.problems]

    def bad(msg):
        P.append(f"{m.name}: {msg}")

    def numbers(text: str) -> list[float] | None:
        """The numbers of ``text``; None when one is not a finite number."""
        try:
            vals = [float(x) for x in text.split()]
        except ValueError:
            return None
        return vals if all(map(math.isfinite, vals)) else None

    b = d.boundary
    want = {"CLASS": cell.lef_class, "ORIGIN": "0.000 0.000",
            "SYMMETRY": "X Y", "SITE": SITE}
    for k, v in want.items():
        got = m.props.get(k)
        if got is None:
            bad(f"no {k}")
        elif " ".join(got.split()) == v:
            continue
        elif k != "ORIGIN":
            bad(f"{k} {got!r}, expected {v!r}")
        elif numbers(got) is None:
            bad(f"ORIGIN {got!r} unreadable")
        elif numbers(got) != [0.0, 0.0]:
            bad(f"{k} {got!r}, expected {v!r}")
    size = m.props.get("SIZE", "")
    sm = re.fullmatch(r"(\S+) BY (\S+)", size)
    wh = numbers(f"{sm[1]} {sm[2]}") if sm else None
    if wh is None:
        bad(f"SIZE {size!r} unreadable")
    elif b is None or (_nm(wh[0]), _nm(wh[1])) != (b.w, b.h) or (b.x0, b.y0) != (0, 0):
        bad(f"SIZE {size} differs from the boundary {b}")

    dp = drawn_pins(d)
    # one finding per pin, naming the macro and the pin, with every term it fails
    pin_terms: dict[str, list[str]] = {}

    def pin_bad(name, msg):
        pin_terms.setdefault(name, []).append(msg)

    for name in sorted(set(dp) - set(m.pins)):
        pin_bad(name, "labelled in the drawing, no PIN in the LEF")
    for name in sorted(set(m.pins) - set(dp)):
        pin_bad(name, "no labelled pin shape in the drawing")
    metal = {lay: _region(d.on(lay)) for lay in OBS_LAYERS}
    ports_by_layer: dict[str, kdb.Region] = {}
    for name, pin in sorted(m.pins.items()):
        if name in USE:
            if pin.use != USE[name] or pin.direction != "INOUT":
                pin_bad(name, f"USE {pin.use} DIRECTION {pin.direction}, "
                              f"expected USE {USE[name]} DIRECTION INOUT")
        else:
            exp = ("INPUT" if name in cell.inputs else
                   "OUTPUT" if name in cell.outputs else "?")
            if pin.direction != exp or pin.use != "SIGNAL":
                pin_bad(name, f"DIRECTION {pin.direction} USE {pin.use}, "
                              f"expected DIRECTION {exp} USE SIGNAL")
        if not pin.ports:
            pin_bad(name, "no port geometry")
        for layer, vals in pin.ports:
            where = f"{layer} RECT {' '.join(f'{v:.3f}' for v in vals)}"
            if not _on_grid(vals):
                pin_bad(name, f"{where} is off the {GRID} nm grid")
                continue
            r = _box(vals)
            ports_by_layer.setdefault(layer, kdb.Region()).insert(r)
            drawn = dp.get(name, {})
            if name in BODY:
                well, rail = BODY[name]
                if layer != "met1":
                    pin_bad(name, f"{where}: body pin must be on met1 (hs style)")
                elif not (well in drawn and _inside(r, drawn[well])):
                    pin_bad(name, f"{where} is not on the {well} pin of {name}")
                elif not _inside(r, dp.get(rail, {}).get("met1", kdb.Region())):
                    pin_bad(name, f"{where} is not on the met1 rail of {rail}")
                continue
            if layer not in drawn or not _inside(r, drawn[layer]):
                pin_bad(name, f"{where} is not on a {layer} pin shape of net {name}")
            elif layer not in metal or not _inside(r, metal[layer]):
                pin_bad(name, f"{where} is not on drawn {layer}")
            if name in ("VPWR", "VGND"):
                if layer != "met1" or b is None or (r.left, r.right) != (0, b.w):
                    pin_bad(name, f"{where}: rail port must be met1 across the full width")
            elif name not in USE and layer != "li1":
                pin_bad(name, f"{where}: {SIGNAL_PORT}")
    for name, pin in sorted(m.pins.items()):
        # a signal pin's li1 ports together (a square or a bar) hold a PIN_SIZE square
        # centred on an li1 track point: the access point the cell keeps free for a via
        if name in USE or not pin.ports or any(lay != "li1" for lay, _ in pin.ports) \
                or any(not _on_grid(v) for _, v in pin.ports):
            continue
        reg = _region([_box(v) for _, v in pin.ports])
        if not any(_inside(sq, reg) for sq in _track_squares(reg.bbox())):
            bb = reg.bbox()
            where = (f"li1 port {bb.left / 1000:.3f} {bb.bottom / 1000:.3f} "
                     f"{bb.right / 1000:.3f} {bb.top / 1000:.3f}")
            if reg.sized(-(PIN_SIZE // 2 - 1)).is_empty():      # no PIN_SIZE square fits anywhere
                pin_bad(name, f"{where}: {SIGNAL_PORT}")
            else:
                pin_bad(name, f"{where}: holds no {PIN_SIZE / 1000:.2f} square centred on an "
                              "li1 track point")
    obs_by_layer: dict[str, kdb.Region] = {}
    for layer, vals in m.obs:
        where = f"OBS {layer} RECT {' '.join(f'{v:.3f}' for v in vals)}"
        if not _on_grid(vals):
            bad(f"{where} is off the {GRID} nm grid")
            continue
        r = _box(vals)
        obs_by_layer.setdefault(layer, kdb.Region()).insert(r)
        if layer not in metal or not _inside(r, metal[layer]):
            bad(f"{where} is not on drawn {layer}")

    def e_g(reg: kdb.Region) -> str:
        bb = reg.bbox()
        return (f"{bb.left / 1000:.3f} {bb.bottom / 1000:.3f} "
                f"{bb.right / 1000:.3f} {bb.top / 1000:.3f}")

    for layer in OBS_LAYERS:
        left = metal[layer] - ports_by_layer.get(layer, kdb.Region()) \
            - obs_by_layer.get(layer, kdb.Region())
        # uncovered metal on a pin's drawn shape belongs to that pin's finding
        for name in sorted(dp):
            shape = dp[name].get(layer)
            if shape is None or left.is_empty():
                continue
            on_pin = left & shape
            if not on_pin.is_empty():
                pin_bad(name, f"drawn {layer} of its pin shape not covered by its port "
                              f"or OBS, e.g. {e_g(on_pin)}")
                left -= shape
        if not left.is_empty():
            bad(f"drawn {layer} not covered by pins or OBS, e.g. {e_g(left)}")
    for name in sorted(pin_terms):
        bad(f"pin {name}: " + "; ".join(pin_terms[name]))
    return P


def check_lef(text: str, cells) -> list[str]:
    """Problems of LEF ``text`` against the CellDefs ``cells`` (empty = ok)."""
    macros, problems = parse_lef(text)
    by_name = {PREFIX + c.name: c for c in cells}
    for name in sorted(set(macros) - set(by_name)):
        problems.append(f"macro {name} is not a library cell")
    for name in sorted(by_name):
        if name not in macros:
            problems.append(f"cell {name} has no macro")
            continue
        problems += check_macro(by_name[name], macros[name])
    return problems


# ---------------------------------------------------------------- OBS against the GDS

def gds_layer(layout: kdb.Layout, cell: str, layer: str) -> kdb.Region:
    """Merged region of drawn ``layer`` (kit layer name) in ``cell`` of ``layout`` (with its
    subcells), in nm."""
    from ..layers import gds
    c = layout.cell(cell)
    if c is None:
        raise KeyError(f"no cell {cell} in the GDS")
    reg = kdb.Region(c.begin_shapes_rec(layout.layer(*gds(layer))))
    if layout.dbu != 0.001:
        reg = reg.transformed(kdb.ICplxTrans(layout.dbu / 0.001))
    return reg.merged()


def _lef_region(rects) -> kdb.Region:
    return _region(_box(v) for v in rects)


def _where(reg: kdb.Region) -> str:
    bb = reg.bbox()
    return (f"{reg.area() / 1e6:.6f} um^2 within {bb.left / 1000:.3f} {bb.bottom / 1000:.3f} "
            f"{bb.right / 1000:.3f} {bb.top / 1000:.3f}")


def obs_against_gds(m: LefMacro, layout: kdb.Layout, layers=OBS_LAYERS) -> list[str]:
    """The OBS of macro ``m`` against the drawing of its cell in the GDS ``layout``, per layer
    as merged regions: OBS minus drawn metal must be empty (an obstruction where nothing is
    drawn), and drawn metal minus (OBS + the pin ports on that layer: signal pins, rails, body
    pins) must be empty (drawn metal the router does not see).  One finding per layer that
    fails, naming the macro, the layer and every term it fails."""
    out = []
    for layer in layers:
        drawn = gds_layer(layout, m.name, layer)
        obs = _lef_region(v for lay, v in m.obs if lay == layer)
        ports = _lef_region(v for p in m.pins.values() for lay, v in p.ports if lay == layer)
        terms = []
        off = obs - drawn
        if not off.is_empty():
            terms.append(f"OBS not on drawn {layer}: {_where(off)}")
        bare = drawn - obs - ports
        if not bare.is_empty():
            terms.append(f"drawn {layer} not covered by OBS or a pin port: {_where(bare)}")
        if terms:
            out.append(f"{m.name}: {layer}: " + "; ".join(terms))
    return out


# ---------------------------------------------------------------- OpenROAD

def hs_tech_lef() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FileNotFoundError("FLOW_HOME is not set")
    p = Path(home) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"
    if not p.exists():
        raise FileNotFoundError(p)
    return p


def openroad_reads(lef: Path, workdir: Path, tech_lef: Path | None = None,
                   sc_lef: Path | None = None) -> tuple[list[str], str]:
    """Read tech LEF (+ optional hs merged LEF) + ``lef`` in OpenROAD, as ORFS does.

    Returns (problems, log text).  A problem is a non-zero exit, any ``[ERROR``
    or ``[WARNING ODB`` line printed while reading ``lef`` (the kit LEFs' own
    warnings are not ours), a master of ``lef`` missing afterwards, or a master
    with another site or pin count.
    """
    from .tools import run
    tech_lef = tech_lef or hs_tech_lef()
    macros, _ = parse_lef(Path(lef).read_text())
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lefs = [tech_lef] + ([sc_lef] if sc_lef else []) + [Path(lef)]
    tcl = ["set db [ord::get_db]"]
    tcl += [f"read_lef {{{Path(p).resolve()}}}" for p in lefs[:-1]]
    tcl += [f"puts {MARK}", f"read_lef {{{Path(lef).resolve()}}}"]
    tcl += ["set n 0",
            "foreach lib [$db getLibs] { foreach m [$lib getMasters] {"
            " if {[string match amrail__* [$m getName]]} {"
            " incr n; puts \"MASTER [$m getName] [$m getWidth] [$m getHeight]"
            " [[$m getSite] getName] [llength [$m getMTerms]]\" } } }",
            "puts \"AMRAIL_MASTERS $n\"", "exit"]
    script = workdir / "read_lef.tcl"
    script.write_text("\n".join(tcl) + "\n")
    res = run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", script],
              workdir / "read_lef.log", cwd=workdir, timeout=300, check=False)
    log = res.text()
    problems = []
    if res.returncode != 0:
        problems.append(f"openroad exited with {res.returncode}")
    ours = log.split(MARK + "\n", 1)[-1] if MARK + "\n" in log else log
    for line in ours.splitlines():
        if "[ERROR" in line or "[WARNING ODB" in line or "Duplicate" in line:
            problems.append(line.strip())
    seen = set(re.findall(r"^MASTER (\S+)", log, re.M))
    for name in sorted(set(macros) - seen):
        problems.append(f"OpenROAD has no master {name} after read_lef")
    for mm in re.finditer(r"^MASTER (\S+) \d+ \d+ (\S+) (\d+)", log, re.M):
        name, site, nterm = mm[1], mm[2], int(mm[3])
        if site != SITE:
            problems.append(f"OpenROAD: {name} on site {site}")
        if name in macros and nterm != len(macros[name].pins):
            problems.append(f"OpenROAD: {name} has {nterm} pins, LEF {len(macros[name].pins)}")
    return problems, log


def route_smoke_tcl(lef: Path, macros: dict[str, LefMacro], tech_lef: Path,
                    sc_lef: Path | None, tracks: Path | None) -> tuple[str, str]:
    """(verilog, tcl) of a two-row block holding every macro once per row (row 0
    R0, row 1 MX), signal pins chained input <- previous output, tie outputs to
    ports; routed met1..met5 like ORFS sky130hs (MIN_ROUTING_LAYER met1)."""
    insts, nets, ports = [], [], ["a"]
    prev = "a"
    k = 0
    order = [n for n in sorted(macros)] * 2
    for row, start in ((0, 0), (1, len(order) // 2)):
        for name in order[start:start + len(order) // 2]:
            m = macros[name]
            conns = []
            for pn, pin in sorted(m.pins.items()):
                if pin.use != "SIGNAL":
                    continue
                if pin.direction == "INPUT":
                    conns.append(f".{pn}({prev})")
                else:
                    k += 1
                    net = f"n{k}"
                    nets.append(net)
                    conns.append(f".{pn}({net})")
                    if any(p.direction == "INPUT" for p in m.pins.values()):
                        prev = net
                    else:
                        ports.append(net)
            insts.append((row, name, f"u{len(insts)}", conns))
    outs = sorted(set(ports[1:]) | {prev}) if prev != "a" else ports[1:]
    v = [f"module smoke ({', '.join(['a'] + outs)});", "  input a;"]
    v += [f"  output {o};" for o in outs]
    v += [f"  wire {n};" for n in nets if n not in outs]
    v += [f"  {m} {i} ({', '.join(c)});" for _, m, i, c in insts]
    v.append("endmodule")
    widths = {n: _nm(float(macros[n].props["SIZE"].split()[0])) for n in macros}
    row_w = max(sum(widths[m] for r, m, _, _ in insts if r == row) for row in (0, 1))
    core_w = row_w + 480 * 4
    x0, y0 = 4800, 6660
    t = [f"read_lef {{{tech_lef}}}"]
    if sc_lef:
        t.append(f"read_lef {{{sc_lef}}}")
    t += [f"read_lef {{{Path(lef).resolve()}}}", "read_verilog smoke.v", "link_design smoke",
          f"initialize_floorplan -site {SITE} -die_area {{0 0 {(core_w + 2 * x0) / 1000} "
          f"{(2 * y0 + 2 * 3330) / 1000}}} -core_area {{{x0 / 1000} {y0 / 1000} "
          f"{(x0 + core_w) / 1000} {(y0 + 2 * 3330) / 1000}}}"]
    if tracks:
        t.append(f"source {{{tracks}}}")
    else:
        t.append("make_tracks")
    t.append("place_pins -hor_layers met3 -ver_layers met2")
    x = {0: x0 + 480, 1: x0 + 480}
    for row, name, inst, _ in insts:
        y = y0 + row * 3330
        orient = "R0" if row == 0 else "MX"
        t.append(f"place_inst -name {inst} -location {{{x[row] / 1000} {y / 1000}}} "
                 f"-orientation {orient} -status FIRM")
        x[row] += widths[name]
    t += ["set_routing_layers -signal met1-met5", "global_route",
          "detailed_route -output_drc drc.rpt -verbose 1",
          "puts \"AMRAIL_DRVS [detailed_route_num_drvs]\""]
    return "\n".join(v) + "\n", "\n".join(t) + "\n"


def openroad_routes(lef: Path, workdir: Path, tech_lef: Path | None = None,
                    sc_lef: Path | None = None, only=None) -> tuple[list[str], str]:
    """Place every macro of ``lef`` (or those named in ``only``) in two abutting rows (normal
    and flipped), chain their signal pins and route with OpenROAD (global + detailed route).
    Problems: non-zero exit, ERROR lines, pin-access warnings (DRT-0073 etc.),
    or a non-zero number of DRVs after detailed routing."""
    from .tools import run
    tech_lef = tech_lef or hs_tech_lef()
    tracks = tech_lef.parent.parent / "make_tracks.tcl"
    macros, _ = parse_lef(Path(lef).read_text())
    if only is not None:
        unknown = sorted(set(only) - set(macros))
        if unknown:
            raise KeyError(f"no such macros in {lef}: {unknown}")
        macros = {n: m for n, m in macros.items() if n in set(only)}
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    verilog, tcl = route_smoke_tcl(lef, macros, tech_lef, sc_lef,
                                   tracks if tracks.exists() else None)
    (workdir / "smoke.v").write_text(verilog)
    (workdir / "route.tcl").write_text(tcl)
    res = run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", "route.tcl"],
              workdir / "route.log", cwd=workdir, timeout=600, check=False)
    log = res.text()
    problems = []
    if res.returncode != 0:
        problems.append(f"openroad exited with {res.returncode}: {res.tail(5)}")
    for line in log.splitlines():
        if "[ERROR" in line or re.search(r"WARNING DRT-00(7\d|8\d|9\d)", line):
            problems.append(line.strip())
    mm = re.search(r"^AMRAIL_DRVS (\d+)", log, re.M)
    if not mm:
        problems.append("detailed routing did not finish")
    elif int(mm[1]):
        problems.append(f"detailed routing left {mm[1]} violation(s), see {workdir / 'drc.rpt'}")
    return problems, log


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="check a LEF against the drawings")
    ap.add_argument("lef", nargs="?", default="lef/amrail.lef")
    ap.add_argument("--openroad", metavar="WORKDIR",
                    help="also read it in OpenROAD and route a smoke block")
    a = ap.parse_args(argv)
    from ..cells.registry import all_cells
    problems = check_lef(Path(a.lef).read_text(), all_cells())
    if a.openroad:
        problems += openroad_reads(Path(a.lef), Path(a.openroad) / "read")[0]
        problems += openroad_routes(Path(a.lef), Path(a.openroad) / "route")[0]
    for p in problems:
        print(p)
    print(f"{a.lef}: {len(problems)} problem(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
