"""Checks of the routed demo block: layers, Magic and KLayout DRC, Magic extraction + netgen LVS.

LVS approach (hierarchical, so that it really compares):

* layout: Magic ``ext2spice lvs`` of ``final_fixed.gds`` (every cell with devices becomes a
  ``.subckt``; amrail cells and hs cells are extracted from the merged stream as placed).
* schematic: the routed netlist ``write_verilog -include_pwr_gnd`` converted to a SPICE top
  cell, plus ``cells/<name>.cdl`` for the amrail cells (the hand-written schematics, so each
  amrail cell's extracted devices are compared with its schematic, W/L included) and, for the hs
  cells, which have no SPICE in the platform, subcircuits extracted with Magic from the
  platform's ``sky130_fd_sc_hs.gds`` alone (into ``<work>/hs``), outside the block.
* netgen (kit setup) compares cell by cell, then the top-level connectivity. Physical-only
  cells (fills, taps) have no devices: Magic writes no instances of them and netgen drops
  empty cells, so they take no part.
"""

from __future__ import annotations

import re
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..verify import klayout_drc, magic
from ..verify.layers import unknown_layers
from ..verify.lvs import LvsResult, lvs
from ..verify.pin_access import START as PA_START, PinAccess, read_logs
from ..verify.results import DrcResult
from ..verify.tools import ToolError, kit_file, run, workdir
from . import region as region_mod
from .flow import CONFIG, DESIGN, PLATFORM, REPO, FlowResult, platform_dir

CDL_DIR = REPO / "cells"
AMRAIL = "amrail__"
HS = "sky130_fd_sc_hs__"


# ----------------------------------------------------------------------------- DEF / netlist


def def_components(def_path: Path) -> Counter:
    """Master name -> instance count of the COMPONENTS section of a DEF."""
    text = Path(def_path).read_text()
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise ToolError("def", f"no COMPONENTS section in {def_path}")
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1), re.M))


@dataclass
class VModule:
    name: str
    ports: list[str]
    instances: list[tuple[str, str, dict[str, str]]]  # (master, name, pin -> net)


def _vname(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok


def read_structural_verilog(path: Path) -> VModule:
    """Parse the flat netlist OpenROAD's ``write_verilog`` writes (one module, scalar ports,
    named pin connections). Anything else (assign, buses, constants) is an error, not skipped."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        raise ToolError("verilog", f"{path}: expected one module, found {len(mods)}")
    name, ports, body = mods[0]
    port_list = [_vname(p) for p in ports.split(",") if p.strip()]
    instances = []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        kw = stmt.split()[0]
        if kw in ("input", "output", "inout", "wire"):
            if "[" in stmt.split(None, 1)[1].split()[0]:
                raise ToolError("verilog", f"{path}: bus declaration not supported: {stmt}")
            continue
        m = re.match(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", stmt)
        if not m or kw in ("assign", "supply0", "supply1"):
            raise ToolError("verilog", f"{path}: unsupported statement: {stmt}")
        master, inst, conns = m.group(1), _vname(m.group(2)), m.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\S+?)\s*\(\s*([^()]*?)\s*\)", conns):
            net = _vname(pm.group(2))
            if not net or "'" in net or "{" in net:
                raise ToolError("verilog", f"{path}: unsupported connection {pm.group(0)} of {inst}")
            pins[pm.group(1)] = net
        instances.append((master, inst, pins))
    return VModule(name, port_list, instances)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", re.I | re.M)


def subckt_ports(spice_text: str) -> dict[str, list[str]]:
    out = {}
    for m in _SUBCKT.finditer(spice_text):
        out[m.group(1)] = [t for t in m.group(2).split() if "=" not in t]
    return out


def _spice_net(net: str) -> str:
    return re.sub(r"[^A-Za-z0-9_./\[\]<>:-]", "_", net)


def verilog_to_spice(mod: VModule, ports: dict[str, list[str]]) -> str:
    """SPICE ``.subckt`` of ``mod``; ``ports`` gives each master's port order. A pin a master
    has but the instance leaves unconnected gets a unique dangling net."""
    lines = [f".subckt {mod.name} " + " ".join(_spice_net(p) for p in mod.ports)]
    for master, inst, pins in mod.instances:
        if master not in ports:
            raise ToolError("lvs", f"no schematic for {master} (instance {inst})")
        order = ports[master]
        unknown = set(pins) - set(order)
        if unknown:
            raise ToolError("lvs", f"{inst}: pins {sorted(unknown)} not in {master} {order}")
        nets = [_spice_net(pins.get(p, f"{inst}__nc_{p}")) for p in order]
        lines.append(f"X{_spice_net(inst)} " + " ".join(nets) + f" {master}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- hs cells


def extract_hs_cells(cells: list[str], wd: Path, *, timeout: float = 600) -> Path:
    """Magic extraction (``ext2spice lvs``) of ``cells`` from the platform's hs GDS, one
    ``.subckt`` each, concatenated into ``wd/hs_cells.spice``."""
    wd = workdir(wd)
    gds = sorted((platform_dir() / "gds").glob("*.gds"))
    if len(gds) != 1:
        raise ToolError("magic", f"expected one hs GDS in {platform_dir() / 'gds'}, found {gds}")
    lines = [f"gds read {{{gds[0]}}}"]
    for c in cells:
        lines += [f"if {{[lsearch -exact [cellname list allcells] {c}] < 0}} "
                  f"{{ puts \"AMRAIL_FAIL {c}\"; quit -noprompt }}",
                  f"load {c}", f"extract path {{{wd}}}", "extract all", "ext2spice lvs",
                  f"ext2spice -o {{{wd / (c + '.spice')}}}"]
    lines += ['puts "AMRAIL_DONE"', "quit -noprompt"]
    script = "\n".join(lines) + "\n"
    (wd / "extract_hs.tcl").write_text(script)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file("magic", "sky130A.magicrc"))]
    res = run("magic", cmd, wd / "extract_hs.log", cwd=wd, stdin_text=script, timeout=timeout)
    text = res.text()
    if "AMRAIL_DONE" not in text or "AMRAIL_FAIL" in text:
        raise ToolError("magic", "hs cell extraction failed", res.cmd, res.log, res.tail())
    out = []
    for c in cells:
        sp = (wd / f"{c}.spice").read_text()
        if c not in subckt_ports(sp):
            raise ToolError("magic", f"no .subckt {c} in {wd / (c + '.spice')}")
        if not re.search(r"^X", sp, re.M):
            raise ToolError("magic", f"hs cell {c} extracted without devices")
        out.append(sp)
    path = wd / "hs_cells.spice"
    path.write_text("\n".join(out))
    return path


def build_schematic(pwr_verilog: Path, wd: Path) -> tuple[Path, VModule]:
    """SPICE schematic of the routed block: amrail CDL + hs extracted cells + top."""
    wd = workdir(wd)
    mod = read_structural_verilog(pwr_verilog)
    masters = sorted({m for m, _, _ in mod.instances})
    parts, ports = [], {}
    for m in masters:
        if m.startswith(AMRAIL):
            cdl = CDL_DIR / (m[len(AMRAIL):] + ".cdl")
            if not cdl.is_file():
                raise ToolError("lvs", f"no schematic {cdl} for {m}")
            text = cdl.read_text()
            if m not in subckt_ports(text):
                raise ToolError("lvs", f"{cdl} has no .SUBCKT {m}")
            parts.append(text)
            ports.update(subckt_ports(text))
        elif not m.startswith(HS):
            raise ToolError("lvs", f"unexpected master {m} in {pwr_verilog}")
    hs = [m for m in masters if m.startswith(HS)]
    # fill/tap cells of hs (no devices) would fail extract_hs_cells' device check
    hs_logic = [m for m in hs if not re.search(r"__(fill|tapvpwrvgnd|decap)_", m)]
    if hs_logic:
        text = extract_hs_cells(hs_logic, wd / "hs").read_text()
        parts.append(text)
        ports.update(subckt_ports(text))
    for m in hs:
        if m not in ports:  # device-free hs cells: empty subcircuits with the supply pins
            ports[m] = ["VGND", "VNB", "VPB", "VPWR"]
            parts.append(f".subckt {m} VGND VNB VPB VPWR\n.ends\n")
    parts.append(verilog_to_spice(mod, ports))
    path = wd / f"{mod.name}_sch.spice"
    path.write_text("\n".join(parts))
    return path, mod


# ----------------------------------------------------------------------------- flow reports

# the logs of the flow's two pin-access runs: global routing's (pin_access) and detailed routing's
PIN_ACCESS_LOGS = ("5_1_grt.log", "5_2_route.log")


def orfs_logs(work: Path) -> Path:
    """The ORFS log folder of a flow run whose WORK_HOME is ``work``."""
    return Path(work) / "logs" / PLATFORM / DESIGN / "base"


# a log that is there but holds no pin-access run (empty, or cut before it) is listed with this
NO_RUN = " (holds no pin-access run)"


def pin_access(work: Path) -> tuple[PinAccess, list[str]]:
    """The flow's pin-access report (both runs) and the logs of it that are missing, or that
    hold no pin-access run (marked with ``NO_RUN``): each log holds one run."""
    paths = [orfs_logs(work) / name for name in PIN_ACCESS_LOGS]
    report, missing = read_logs(paths)
    runless = [f"{p}{NO_RUN}" for p in paths
               if p.is_file() and PA_START not in p.read_text(errors="replace")]
    return report, missing + runless


def pin_access_problems(report: PinAccess, missing_logs: list[str]) -> list[str]:
    """The gate: both pin-access runs in the logs, one in each, each complete, with no pin
    without an access point (``PinAccess.problems``)."""
    return [f"{Path(m.removesuffix(NO_RUN)).name}: no pin-access run in it" if m.endswith(NO_RUN)
            else f"no log {Path(m).name}" for m in missing_logs] + report.problems()


def drt_problems(metrics: dict) -> list[str]:
    """The detailed router's violation count (ORFS metric of 5_2_route) must be 0; a count that
    is missing or no whole number of at least 0 is a finding."""
    n = metrics.get("detailed_route_drc")
    if n is None:
        return ["no detailed-route violation count in the flow's metrics"]
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        return [f"detailed-route violation count {n!r} is no count"]
    return [f"detailed routing left {n} violation(s)"] if n else []


def components(def_path: Path, amrail_lef: Path) -> list[region_mod.Component]:
    """The placed components of ``def_path`` with their boxes, sized by the amrail LEF and the
    hs merged LEF."""
    hs_lef = platform_dir() / "lef" / "sky130_fd_sc_hs_merged.lef"
    return region_mod.def_components(def_path, region_mod.macro_sizes([hs_lef, amrail_lef]))


def region_use(def_path: Path, amrail_lef: Path, config: Path = CONFIG) -> region_mod.RegionUse:
    """The dense region's use in ``def_path``."""
    return region_mod.measure(components(def_path, amrail_lef), region_mod.region_of(config))


# ----------------------------------------------------------------------------- report record


@dataclass
class BlockCheck:
    components: Counter
    raw_unknown: set
    fixed_unknown: set
    magic: DrcResult
    klayout: DrcResult
    lvs: LvsResult
    pin_access: PinAccess = field(default_factory=PinAccess)
    pin_access_missing_logs: list = field(default_factory=list)
    region: region_mod.RegionUse | None = None
    metrics: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)

    @property
    def amrail_cells(self) -> dict[str, int]:
        return {k: v for k, v in sorted(self.components.items()) if k.startswith(AMRAIL)}

    @property
    def pin_access_problems(self) -> list[str]:
        return pin_access_problems(self.pin_access, self.pin_access_missing_logs)

    @property
    def region_problems(self) -> list[str]:
        return ["no region measured"] if self.region is None else region_mod.problems(self.region)

    @property
    def ok(self) -> bool:
        return (not self.fixed_unknown and bool(self.raw_unknown) and self.magic.clean
                and not self.magic.warnings and self.klayout.clean and self.lvs.ok
                and not self.pin_access_problems and not self.region_problems
                and not drt_problems(self.metrics))


def _json(path: Path) -> dict:
    """A metrics file of the flow; one that is not a JSON object is a ``ToolError`` naming it
    and the line."""
    import json
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ToolError("orfs", f"{path}:{e.lineno}: not JSON: {e.msg}") from None
    if not isinstance(d, dict):
        raise ToolError("orfs", f"{path}: not a JSON object of metrics")
    return d


def orfs_metrics(flow: FlowResult) -> dict:
    rep = orfs_logs(flow.work) / "6_report.json"
    route = orfs_logs(flow.work) / "5_2_route.json"
    out = {}
    if rep.is_file():
        d = _json(rep)
        for k, key in (("die_area_um2", "finish__design__die__area"),
                       ("core_area_um2", "finish__design__core__area"),
                       ("stdcell_area_um2", "finish__design__instance__area__stdcell"),
                       ("utilisation", "finish__design__instance__utilization")):
            if key in d:
                out[k] = d[key]
    if route.is_file():
        d = _json(route)
        if "detailedroute__route__drc_errors" in d:
            out["detailed_route_drc"] = d["detailedroute__route__drc_errors"]
    return out


def check_block(flow: FlowResult, *, threads: int = 2, log=print) -> BlockCheck:
    wd = workdir(flow.out / "check")
    times: dict[str, float] = {}

    t0 = time.perf_counter()
    comps = def_components(flow.final_def)
    pa, pa_missing = pin_access(flow.work)
    use = region_use(flow.final_def, flow.lef)
    raw_unknown = unknown_layers(flow.raw_gds)
    fixed_unknown = unknown_layers(flow.fixed_gds)
    times["layers"] = time.perf_counter() - t0
    log(f"check: unknown layers raw 6_final.gds {sorted(raw_unknown)}, fixed {sorted(fixed_unknown)}")

    t0 = time.perf_counter()
    mg = magic.drc(flow.fixed_gds, DESIGN, wd / "magic_drc")
    times["Magic DRC"] = time.perf_counter() - t0
    log(f"check: Magic DRC {mg.count} {mg.by_rule} ({times['Magic DRC']:.1f} s)")

    t0 = time.perf_counter()
    kl = klayout_drc.drc(flow.fixed_gds, DESIGN, wd / "klayout_drc", threads=threads)
    times["KLayout DRC"] = time.perf_counter() - t0
    log(f"check: KLayout DRC {kl.count} {kl.by_rule} ({times['KLayout DRC']:.1f} s)")

    t0 = time.perf_counter()
    # the block's taps tie each well to its rail: those two pairs of its ports are one net each
    lay = magic.extract(flow.fixed_gds, DESIGN, wd / "extract",
                        shorted_by_design={("VGND", "VNB"), ("VPB", "VPWR")})
    sch, _ = build_schematic(flow.pwr_verilog, wd / "schematic")
    # port_order=False: the block is instantiated by name (its Verilog), never by position, and
    # its layout lists its pins in the order the flow wrote their labels
    lv = lvs(lay, DESIGN, sch, DESIGN, wd / "lvs", port_order=False)
    times["LVS"] = time.perf_counter() - t0
    log(f"check: LVS {'ok' if lv.ok else 'FAILED'}: {lv.summary} ({times['LVS']:.1f} s)")

    return BlockCheck(comps, raw_unknown, fixed_unknown, mg, kl, lv, pa, pa_missing, use,
                      orfs_metrics(flow), times)
