"""Place and route the amrail demo block with OpenROAD-flow-scripts (platform sky130hs).

One flow run into ``<out>/orfs`` (ORFS ``WORK_HOME``), then the layer-map fix:

The ``klayout.lyt`` ORFS generates for sky130hs maps only names like ``met1.drawing`` in its LEF/DEF
layer map, while KLayout's DEF reader produces ``li1``, ``met1``, ``met1.PIN``, ``met1.LABEL``,
``mcon``, ``via`` ... and ``OUTLINE``. Those fall through to fresh layers 1/0..12/0 (and x/1, x/2)
in ``6_final.gds``: no sky130 tool checks them. :func:`fix_layer_map` writes a copy of that .lyt
(under ``<out>/fix``) with the missing names mapped to the sky130 layers, and :func:`restream`
re-runs ``$FLOW_HOME/util/def2stream.py`` with it to give ``<out>/final_fixed.gds``.

Nothing is written outside ``<out>`` (the amrail GDS is drawn into ``<out>/lib``); the kit and
platform files are used where they lie.
"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec
from ..verify.tools import ToolError, log_tail, run, workdir

DESIGN = "amrail_demo"
PLATFORM = "sky130hs"
REPO = Path(__file__).resolve().parents[3]
BLOCK_DIR = REPO / "block"
CONFIG = BLOCK_DIR / "config.mk"
LEF = REPO / "lef" / "amrail.lef"
LIB = REPO / "lib" / f"amrail__{spec.load().block.corner}.lib"     # the block's corner

# DEF-reader layer names -> sky130 GDS layer/datatype (drawing, pin, label; vias; cell outline).
_METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
_VIAS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}


def extra_layer_map() -> list[str]:
    """The entries the generated layer map lacks, as ``'name : layer/datatype'``."""
    out = []
    for name, layer in _METALS.items():
        out += [f"{name} : {layer}/20", f"{name}.PIN : {layer}/16", f"{name}.LABEL : {layer}/5"]
    out += [f"{name} : {l}/{d}" for name, (l, d) in _VIAS.items()]
    out.append("OUTLINE : 235/4")  # die outline -> prBoundary.boundary
    return out


@dataclass
class FlowResult:
    out: Path
    work: Path
    results: Path
    raw_gds: Path          # ORFS 6_final.gds (routing on unknown layers)
    fixed_gds: Path        # re-streamed with the fixed layer map
    fixed_lyt: Path
    final_def: Path
    final_odb: Path
    pwr_verilog: Path      # write_verilog -include_pwr_gnd of 6_final.odb
    amrail_gds: Path
    liberty: Path
    times: dict[str, float] = field(default_factory=dict)
    lef: Path = LEF        # the amrail LEF the flow read


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise ToolError("orfs", "FLOW_HOME is not set or holds no ORFS Makefile")
    return Path(home)


def platform_dir() -> Path:
    return flow_home() / "platforms" / PLATFORM


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"  # yosys/abc and openroad scratch
    return env


def write_amrail_gds(out: Path) -> Path:
    """Draw the amrail cells into ``out/lib/amrail.gds`` (fresh, independent of build/gds)."""
    from ..build import draw_all
    from ..writer.gds import write_gds

    return Path(write_gds(draw_all(), workdir(out / "lib") / "amrail.gds"))


def run_make(cmd: list[str], cwd: Path, log: Path, timeout: float) -> None:
    """Run an ORFS ``make`` command in its own process group (a timeout stops make and every
    tool it started) with its output in ``log``; ToolError when it cannot start, times out or
    exits non-zero."""
    t0 = time.perf_counter()
    with open(log, "w") as fh:
        try:
            proc = subprocess.Popen(cmd, cwd=cwd, env=_env(), stdout=fh, stderr=subprocess.STDOUT,
                                    start_new_session=True)
        except OSError as exc:
            raise ToolError("orfs", f"could not start make: {exc}", cmd, log) from None
        try:
            proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)
            proc.wait()
            raise ToolError("orfs", f"timed out after {timeout:g} s", cmd, log,
                            log_tail(log)) from None
    if proc.returncode != 0:
        raise ToolError("orfs", f"make exited with status {proc.returncode} "
                        f"after {time.perf_counter() - t0:.0f} s", cmd, log, log_tail(log))


def make_overrides(lef: Path = LEF, liberty: Path = LIB, amrail_gds: Path | None = None) -> list[str]:
    """The variables the flow's make command line sets over the design config (the amrail views)."""
    out = [f"ADDITIONAL_LEFS={Path(lef).resolve()}", f"ADDITIONAL_LIBS={Path(liberty).resolve()}"]
    return out + ([f"ADDITIONAL_GDS={Path(amrail_gds).resolve()}"] if amrail_gds else [])


def run_orfs(out: Path, amrail_gds: Path, *, lef: Path = LEF, liberty: Path = LIB,
             cores: int = 2, timeout: float = 1800) -> Path:
    """Run the full ORFS flow (synthesis skipped: the block is a structural netlist) into
    ``out/orfs``; returns the results folder. A previous run there is removed first."""
    for f, what in ((lef, "LEF"), (liberty, "Liberty"), (amrail_gds, "GDS"), (CONFIG, "config")):
        if not Path(f).is_file():
            raise ToolError("orfs", f"amrail {what} not found: {f}")
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={cores}", *make_overrides(lef, liberty, amrail_gds)]
    log = out / "orfs_make.log"
    run_make(cmd, out, log, timeout)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.gds", "6_final.def", "6_final.odb"):
        if not (results / name).is_file():
            raise ToolError("orfs", f"flow finished without {name}", cmd, log)
    return results


def fix_layer_map(lyt: Path, dst: Path, reference_dir: Path) -> Path:
    """Copy ORFS's generated ``klayout.lyt`` to ``dst`` with :func:`extra_layer_map` added to the
    LEF/DEF layer map and the LEF file paths made absolute (they are relative to
    ``reference_dir``, the ORFS results folder)."""
    text = Path(lyt).read_text()
    m = re.search(r"(<lefdef>.*?<layer-map>layer_map\()(.*?)(\)</layer-map>)", text, re.S)
    if not m:
        raise ToolError("orfs", f"no lefdef layer_map(...) in {lyt}")
    entries = m.group(2)
    have = {e.strip().strip("'").split(":")[0].strip() for e in entries.split(";") if e.strip()}
    add = [e for e in extra_layer_map() if e.split(":")[0].strip() not in have]
    new_entries = entries + "".join(f";'{e}'" for e in add)
    text = text[:m.start(2)] + new_entries + text[m.end(2):]

    def _abs(mm: re.Match) -> str:
        p = Path(mm.group(1))
        if not p.is_absolute():
            p = (Path(reference_dir) / p).resolve()
        if not p.is_file():
            raise ToolError("orfs", f"LEF listed in {lyt} not found: {p}")
        return f"<lef-files>{p}</lef-files>"

    text = re.sub(r"<lef-files>([^<]*)</lef-files>", _abs, text)
    # The layer properties file is looked up relative to the base path: point at the platform.
    text = re.sub(r"<base-path>[^<]*</base-path>", f"<base-path>{platform_dir()}/</base-path>", text)
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return dst


def restream(tech_lyt: Path, in_def: Path, gds_files: list[Path], out_gds: Path,
             log: Path, *, timeout: float = 600) -> Path:
    """Re-run ORFS's ``util/def2stream.py`` (DEF + cell GDS -> merged GDS) with ``tech_lyt``."""
    out_gds = Path(out_gds)
    out_gds.unlink(missing_ok=True)
    cmd = ["klayout", "-zz",
           "-rd", f"design_name={DESIGN}", "-rd", f"in_def={in_def}",
           "-rd", "in_files=" + " ".join(str(g) for g in gds_files),
           "-rd", "seal_file=", "-rd", f"out_file={out_gds}",
           "-rd", f"tech_file={tech_lyt}", "-rd", "layer_map=",
           "-r", str(flow_home() / "util" / "def2stream.py")]
    res = run("klayout", cmd, log, cwd=out_gds.parent, timeout=timeout)
    text = res.text()
    if "[ERROR]" in text or not out_gds.is_file():
        raise ToolError("klayout", "def2stream failed", res.cmd, res.log, res.tail())
    return out_gds


def write_pwr_verilog(odb: Path, out_v: Path, log: Path, *, timeout: float = 300) -> Path:
    """``write_verilog -include_pwr_gnd`` of the final database (the LVS schematic's top)."""
    out_v = Path(out_v)
    out_v.unlink(missing_ok=True)
    script = out_v.with_suffix(".tcl")
    script.write_text(f"read_db {{{odb}}}\nwrite_verilog -include_pwr_gnd {{{out_v}}}\nexit\n")
    res = run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", str(script)], log,
              cwd=out_v.parent, timeout=timeout)
    if not out_v.is_file():
        raise ToolError("openroad", "write_verilog wrote nothing", res.cmd, res.log, res.tail())
    return out_v


# the design databases of the flow, last first: the one a run that stopped early got to
STAGE_DBS = ("6_final.odb", "5_route.odb", "5_1_grt.odb", "4_cts.odb", "3_place.odb",
             "2_floorplan.odb")


def last_def(out: Path, *, timeout: float = 300) -> tuple[Path, str] | None:
    """(DEF, database name) of the last design database of the flow run in ``out/orfs``,
    written by OpenROAD to ``out/last/<database>.def``; None if the flow wrote none."""
    out = Path(out).resolve()
    results = out / "orfs" / "results" / PLATFORM / DESIGN / "base"
    for name in STAGE_DBS:
        odb = results / name
        if odb.is_file():
            wd = workdir(out / "last")
            d = wd / (odb.stem + ".def")
            d.unlink(missing_ok=True)
            script = wd / "write_def.tcl"
            script.write_text(f"read_db {{{odb}}}\nwrite_def {{{d}}}\nexit\n")
            run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                wd / "write_def.log", cwd=wd, timeout=timeout)
            return (d, name) if d.is_file() else None
    return None


def run_flow(out: str | Path, *, lef: Path | None = None, liberty: Path | None = None,
             cores: int = 2, log=print) -> FlowResult:
    """Flow + layer-map fix into ``out``; ``lef``/``liberty`` default to the committed
    lef/amrail.lef and lib/amrail__tt_025C_1v80.lib."""
    lef = Path(lef) if lef else LEF
    liberty = Path(liberty) if liberty else LIB
    out = workdir(out)
    times: dict[str, float] = {}

    t0 = time.perf_counter()
    amrail_gds = write_amrail_gds(out)
    times["amrail GDS"] = time.perf_counter() - t0
    log(f"block: amrail GDS -> {amrail_gds} ({times['amrail GDS']:.1f} s)")

    t0 = time.perf_counter()
    results = run_orfs(out, amrail_gds, lef=lef, liberty=liberty, cores=cores)
    times["ORFS flow"] = time.perf_counter() - t0
    log(f"block: ORFS flow -> {results} ({times['ORFS flow']:.1f} s)")

    t0 = time.perf_counter()
    work = out / "orfs"
    objects = work / "objects" / PLATFORM / DESIGN / "base"
    fixed_lyt = fix_layer_map(objects / "klayout.lyt", out / "fix" / "klayout_fixed.lyt", results)
    hs_gds = sorted((platform_dir() / "gds").glob("*.gds"))
    fixed = restream(fixed_lyt, results / "6_final.def", [*hs_gds, amrail_gds],
                     out / "final_fixed.gds", out / "fix" / "def2stream.log")
    times["re-stream"] = time.perf_counter() - t0
    log(f"block: fixed layer map -> {fixed} ({times['re-stream']:.1f} s)")

    t0 = time.perf_counter()
    pwr_v = write_pwr_verilog(results / "6_final.odb", out / f"{DESIGN}_pwr.v",
                              out / "write_verilog.log")
    times["write_verilog"] = time.perf_counter() - t0

    return FlowResult(out, work, results, results / "6_final.gds", fixed, fixed_lyt,
                      results / "6_final.def", results / "6_final.odb", pwr_v, amrail_gds,
                      Path(liberty).resolve(), times, Path(lef).resolve())
