"""OpenROAD's pin access, read from its own report.

The detailed router's pin-access step (``pin_access``, which ORFS runs at the start of global
routing, and again inside ``detailed_route``) looks for access points on the pins of every
placed instance that has a net (measured with OpenROAD 26Q2: an instance with no net is not
looked at; an instance with one pin on a net is looked at on every pin).  It prints, per run:

* ``[INFO DRT-0165] Start pin access.`` ... ``[INFO DRT-0166] Complete pin access.``;
* a summary with ``#stdCellPinCnt = N`` (pins it looked at) and ``#stdCellPinNoAp = M`` (pins
  without an access point);
* ``No access point for <instance>/<pin> (<master>).`` (DRT-0073) for each unique instance
  (master and orientation) with a pin it cannot reach, naming one instance and only the first
  such pin of the master, on a net or not; in 26Q2 these are ERRORs and the run stops after
  listing them, before the summary.

:func:`read_report` reads that text; :meth:`PinAccess.problems` is the gate: pin access ran to
its end, every completed run printed its summary (one ``#stdCellPinCnt`` and one
``#stdCellPinNoAp``, each line read whole), the summary counts no pin without an access point,
and no DRT-0073 line.

:func:`library_pin_access` asks OpenROAD about every signal pin of every macro of a LEF, one
pin at a time, so that no failing pin hides behind an earlier one of its master: each pin
through a copy of its macro in which it is the only signal pin (:func:`one_pin_copy`), placed
once per orientation with that pin on a net of its own.  The instances stand in rows of the
sky130hs site, read next to the hs tech LEF (and merged LEF) as ORFS reads them, with the
platform's tracks and the flow's routing layers (met1-met5).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..writer.lef import HEADER
from .lef_check import LefMacro, SITE, _nm, hs_tech_lef, parse_lef

START = "[INFO DRT-0165] Start pin access."
DONE = "[INFO DRT-0166] Complete pin access."
NO_AP = re.compile(r"^\[(ERROR|WARNING) DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.",
                   re.M)
COUNT = re.compile(r"#(stdCellPinCnt|stdCellPinNoAp|macroNoAp)\s*=\s*(\d+)\s*")
# a line of the summary that :data:`COUNT` must read whole (one it cannot is a finding)
COUNT_LINE = re.compile(r"^#(?:stdCellPin|macroNoAp).*$", re.M)
# the counts every completed run prints (OpenROAD prints them just before DONE)
RUN_COUNTS = ("stdCellPinCnt", "stdCellPinNoAp")
# one row per orientation: (orientation, row parity: 0 = N rows, 1 = FS rows)
ORIENTS = (("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1))


@dataclass
class PinAccess:
    """What the pin-access runs of one log said."""
    runs: int = 0                     # 'Start pin access' lines
    completed: int = 0                # 'Complete pin access' lines
    counts: dict[str, list[int]] = field(default_factory=dict)  # '#name = N' of every run
    no_access: list[tuple[str, str, str]] = field(default_factory=list)  # (instance, pin, master)
    unreadable: list[str] = field(default_factory=list)  # '<where>: <line>' of a count line not read

    def problems(self) -> list[str]:
        """Empty when pin access ran to its end in every run, printed its #stdCellPinCnt and
        #stdCellPinNoAp counts once per completed run (no more than once per run), every count
        line read, found an access point for every pin, and named no pin without one."""
        out = []
        if self.runs == 0:
            out.append("no pin-access run in the log")
        elif self.completed < self.runs:
            out.append(f"pin access did not complete ({self.completed} of {self.runs} runs)")
        out += [f"unreadable pin-access count: {u}" for u in self.unreadable]
        for name in ("stdCellPinNoAp", "macroNoAp"):
            for n in self.counts.get(name, []):
                if n:
                    out.append(f"#{name} = {n}")
        for name in RUN_COUNTS:
            n = len(self.counts.get(name, []))
            if n < self.completed:
                out.append(f"#{name} summary in {n} of {self.completed} completed runs")
            elif self.runs and n > self.runs:
                out.append(f"#{name} summary {n} times in {self.runs} runs")
        out += [f"no access point for {inst}/{pin} ({master})"
                for inst, pin, master in self.no_access]
        return out


def read_report(text: str, source: str = "") -> PinAccess:
    """Every pin-access run in ``text`` (an OpenROAD or ORFS log, the file ``source`` when
    given): a ``#stdCellPin...``/``#macroNoAp`` line that is not ``#<name> = <count>`` is
    listed in ``unreadable`` as ``<source>:<line>: <text>`` (``line <n>: <text>`` without
    ``source``)."""
    pa = PinAccess(runs=text.count(START), completed=text.count(DONE))
    line, at = 1, 0
    for mm in COUNT_LINE.finditer(text):
        line += text.count("\n", at, mm.start())
        at = mm.start()
        c = COUNT.fullmatch(mm[0])
        if c:
            pa.counts.setdefault(c[1], []).append(int(c[2]))
        else:
            pa.unreadable.append(f"{source}:{line}: {mm[0].strip()}" if source
                                 else f"line {line}: {mm[0].strip()}")
    # sorted: the threads of a run print them in any order
    pa.no_access = sorted({(inst, pin, master) for _, inst, pin, master in NO_AP.findall(text)})
    return pa


def read_logs(paths) -> tuple[PinAccess, list[str]]:
    """The pin-access report of several logs together (each read on its own, so that a line
    it cannot read is named by file and line), and the logs that are missing."""
    pa, missing = PinAccess(), []
    for p in paths:
        if not Path(p).is_file():
            missing.append(str(p))
            continue
        one = read_report(Path(p).read_text(errors="replace"), str(p))
        pa.runs += one.runs
        pa.completed += one.completed
        for name, ns in one.counts.items():
            pa.counts.setdefault(name, []).extend(ns)
        pa.no_access = sorted(set(pa.no_access) | set(one.no_access))
        pa.unreadable += one.unreadable
    return pa, missing


# ----------------------------------------------------------------- one pin at a time
# Each pin is asked about through a copy of its macro in which it is the only signal pin: the
# other signal pins' ports become OBS of their layers (the same geometry, as the router sees
# another net's metal); the supply pins stay.

@dataclass(frozen=True)
class Probe:
    """The instance that asks about one pin of one macro in one orientation."""
    inst: str
    macro: str
    pin: str
    orient: str
    master: str       # the copy of ``macro`` with ``pin`` its only signal pin


def signal_pins(m: LefMacro) -> list[str]:
    return sorted(n for n, p in m.pins.items() if p.use == "SIGNAL")


def macro_block(text: str, macro: str) -> str:
    i = text.index(f"MACRO {macro}\n")
    return text[i:text.index(f"END {macro}\n", i) + len(f"END {macro}\n")]


def one_pin_copy(block: str, macro: str, pin: str, copy: str) -> str:
    """MACRO ``block`` of ``macro`` renamed ``copy``, with every signal pin but ``pin`` turned
    into OBS of its port's layers."""
    macros, _ = parse_lef(block)
    m = macros[macro]
    extra: dict[str, list[tuple[float, ...]]] = {}
    for other in signal_pins(m):
        if other == pin:
            continue
        i = block.index(f"  PIN {other}\n")
        j = block.index(f"  END {other}\n", i) + len(f"  END {other}\n")
        block = block[:i] + block[j:]
        for layer, vals in m.pins[other].ports:
            extra.setdefault(layer, []).append(vals)
    block = block.replace(f"MACRO {macro}\n", f"MACRO {copy}\n", 1) \
        .replace(f"FOREIGN {macro} ", f"FOREIGN {copy} ", 1).replace(f"END {macro}\n", f"END {copy}\n")
    lines = "".join(f"    LAYER {layer} ;\n" + "".join(
        f"      RECT {' '.join(f'{v:.3f}' for v in r)} ;\n" for r in rects)
        for layer, rects in sorted(extra.items()))
    if not lines:
        return block
    if "  OBS\n" in block:
        k = block.index("  OBS\n") + len("  OBS\n")
        return block[:k] + lines + block[k:]
    k = block.index(f"END {copy}\n")
    return block[:k] + "  OBS\n" + lines + "  END\n" + block[k:]


def probe_lef(text: str, macros: dict[str, LefMacro], orients=ORIENTS) -> tuple[str, list[Probe]]:
    """A LEF of one-pin copies of ``macros`` (taken from LEF ``text``) and the probes placing
    each copy once per orientation."""
    out, pr = [HEADER], []
    for name in sorted(macros):
        block = macro_block(text, name)
        for pin in signal_pins(macros[name]):
            copy = f"{name}__{pin}"
            out.append("\n" + one_pin_copy(block, name, pin, copy))
            for orient, _ in orients:
                pr.append(Probe(f"p{len(pr)}", name, pin, orient, copy))
    out.append("\nEND LIBRARY\n")
    return "".join(out), pr


def design(pr: list[Probe], widths: dict[str, int], tech_lef: Path, sc_lef: Path | None,
           lef: Path, tracks: Path | None, orients=ORIENTS,
           row_sites: int = 160) -> tuple[str, str]:
    """(verilog, tcl): every probe placed FIRM, abutting, in rows of the sky130hs site (N rows
    for R0/MY, FS rows for MX/R180), then ``pin_access``."""
    parity = dict(orients)
    site_w, row_h = 480, 3330
    row_w = row_sites * site_w
    rows: dict[int, list[list[Probe]]] = {0: [[]], 1: [[]]}
    used: dict[int, int] = {0: 0, 1: 0}
    for p in pr:
        par = parity[p.orient]
        w = widths[p.macro]
        if used[par] + w > row_w and rows[par][-1]:
            rows[par].append([])
            used[par] = 0
        rows[par][-1].append(p)
        used[par] += w
    n_rows = 2 * max(len(rows[0]), len(rows[1]))
    x0, y0 = 4800, 6660
    # each probe's pin on a net of its own (pin access looks only at instances with a net)
    v = ["module pins ();"] + [f"  wire n_{p.inst};" for p in pr]
    v += [f"  {p.master} {p.inst} (.{p.pin}(n_{p.inst}));" for p in pr] + ["endmodule"]
    die_w, die_h = row_w + 2 * x0 + 2 * site_w, n_rows * row_h + 2 * y0
    t = [f"read_lef {{{tech_lef}}}"]
    if sc_lef:
        t.append(f"read_lef {{{sc_lef}}}")
    t += [f"read_lef {{{Path(lef).resolve()}}}", "read_verilog pins.v", "link_design pins",
          f"initialize_floorplan -site {SITE} -die_area {{0 0 {die_w / 1000} {die_h / 1000}}} "
          f"-core_area {{{x0 / 1000} {y0 / 1000} {(die_w - x0) / 1000} {(die_h - y0) / 1000}}}",
          f"source {{{tracks}}}" if tracks else "make_tracks"]
    for par in (0, 1):
        for k, row in enumerate(rows[par]):
            y = y0 + (2 * k + par) * row_h
            x = x0 + site_w
            for p in row:
                t.append(f"place_inst -name {p.inst} -location {{{x / 1000} {y / 1000}}} "
                         f"-orientation {p.orient} -status FIRM")
                x += widths[p.macro]
    t += ["set_routing_layers -signal met1-met5", "pin_access", "puts AMRAIL_PIN_ACCESS_DONE"]
    return "\n".join(v) + "\n", "\n".join(t) + "\n"


@dataclass
class LibraryPinAccess:
    probes: list[Probe]
    report: PinAccess
    missing: list[Probe]          # pins without an access point
    problems: list[str]           # anything else wrong with the run
    log: str


def library_pin_access(lef: Path, workdir: Path, *, only=None, tech_lef: Path | None = None,
                       sc_lef: Path | None = None, orients=ORIENTS) -> LibraryPinAccess:
    """Ask OpenROAD's pin access about every signal pin of every macro of ``lef`` (or of those
    named in ``only``) in every orientation of ``orients``, one pin per macro copy."""
    from .tools import run
    tech_lef = Path(tech_lef or hs_tech_lef())
    tracks = tech_lef.parent.parent / "make_tracks.tcl"
    text = Path(lef).read_text()
    macros, _ = parse_lef(text)
    if only is not None:
        unknown = sorted(set(only) - set(macros))
        if unknown:
            raise KeyError(f"no such macros in {lef}: {unknown}")
        macros = {n: m for n, m in macros.items() if n in set(only)}
    macros = {n: m for n, m in macros.items() if signal_pins(m)}
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ptext, pr = probe_lef(text, macros, orients)
    plef = workdir / "probes.lef"
    plef.write_text(ptext)
    widths = {n: _nm(float(m.props["SIZE"].split()[0])) for n, m in macros.items()}
    verilog, tcl = design(pr, widths, tech_lef, sc_lef, plef,
                          tracks if tracks.exists() else None, orients)
    (workdir / "pins.v").write_text(verilog)
    (workdir / "pin_access.tcl").write_text(tcl)
    res = run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", "pin_access.tcl"],
              workdir / "pin_access.log", cwd=workdir, timeout=600, check=False)
    log = res.text()
    rep = read_report(log, str(workdir / "pin_access.log"))
    by_inst = {p.inst: p for p in pr}
    problems, missing = [], []
    for inst, pin, master in rep.no_access:
        p = by_inst.get(inst)
        if p is None or (p.pin, p.master) != (pin, master):
            problems.append(f"DRT-0073 names {inst}/{pin} ({master}), which no probe asks about")
        else:
            missing.append(p)
    if not rep.no_access:
        if res.returncode != 0:
            problems.append(f"openroad exited with {res.returncode}: {res.tail(5)}")
        problems += rep.problems()
        if "AMRAIL_PIN_ACCESS_DONE" not in log:
            problems.append("pin_access did not finish")
    for line in log.splitlines():
        if "[ERROR" in line and "DRT-0073" not in line:
            problems.append(line.strip())
    return LibraryPinAccess(pr, rep, missing, problems, log)


def describe(missing: list[Probe]) -> list[str]:
    """'macro pin: orientations' per pin without an access point, sorted."""
    by: dict[tuple[str, str], list[str]] = {}
    for p in missing:
        by.setdefault((p.macro, p.pin), []).append(p.orient)
    return [f"{m} {pin}: {' '.join(sorted(o))}" for (m, pin), o in sorted(by.items())]


# ----------------------------------------------------------------- a blanket over one pin

def blanket_copy(text: str, macro: str, pin: str, margin_um: float = 0.2,
                 suffix: str = "_blanket") -> tuple[str, str]:
    """``text`` with a copy of MACRO ``macro`` added as ``<macro><suffix>``, whose OBS holds a
    met1 blanket over signal pin ``pin``: the pin's port grown by ``margin_um`` on every side,
    kept inside the cell and off the met1 rails.  Returns (LEF text, name of the copy)."""
    macros, _ = parse_lef(text)
    m = macros[macro]
    (layer, (x0, y0, x1, y1)), *_ = m.pins[pin].ports
    w, h = (float(v) for v in m.props["SIZE"].split()[::2])
    rails = [r for n in ("VGND", "VPWR") for lay, r in m.pins[n].ports if lay == "met1"]
    lo = max((r[3] for r in rails if r[3] < h / 2), default=0.0) + 0.14
    hi = min((r[1] for r in rails if r[1] > h / 2), default=h) - 0.14
    b = (max(0.0, x0 - margin_um), max(lo, y0 - margin_um),
         min(w, x1 + margin_um), min(hi, y1 + margin_um))
    block = macro_block(text, macro)
    j = text.index(block) + len(block)
    copy = macro + suffix
    block = block.replace(f"MACRO {macro}\n", f"MACRO {copy}\n") \
        .replace(f"FOREIGN {macro} ", f"FOREIGN {copy} ").replace(f"END {macro}\n", f"END {copy}\n")
    rect = f"    LAYER met1 ;\n      RECT {b[0]:.3f} {b[1]:.3f} {b[2]:.3f} {b[3]:.3f} ;\n"
    if "  OBS\n" in block:
        k = block.index("  OBS\n") + len("  OBS\n")
        block = block[:k] + rect + block[k:]
    else:
        k = block.index(f"END {copy}\n")
        block = block[:k] + "  OBS\n" + rect + "  END\n" + block[k:]
    return text[:j] + "\n" + block + text[j:], copy
