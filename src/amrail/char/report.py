"""reports/cells.md from the measurements of one ``python -m amrail.char`` run.
Every number printed here comes from the data handed in (simulations of
that run, or the hs Liberty/LEF files read in that run)."""
from __future__ import annotations

from ..cells import sizing
from ..verify.tools import revision
from . import bench as B
from . import check as CK
from . import clkdrive as CD
from . import compare as CMP
from . import nldm as N
from . import skew as SK

# what `make views` writes: the commit in the head counts none of them as a change
VIEWS = ("reports/cells.md", "lef/amrail.lef", "verilog/amrail.v", "verilog/amrail_planned.v",
         "lib/amrail__tt_025C_1v80.lib", "lib/amrail__ss_100C_1v60.lib")


def _f(x, nd=3, scale=1.0):
    if x is None:
        return "-"
    return f"{x * scale:.{nd}g}"


def _ps(x):
    return "-" if x is None else f"{x * 1000:.1f}"


def _fj(x):
    return "-" if x is None else f"{x * 1000:.2f}"


def _ff(x):
    return "-" if x is None else f"{x * 1000:.2f}"


def _nw(x):
    return "-" if x is None else f"{x:.3g}"


def comparison(rows: list[CMP.Row], cells) -> str:
    hs = {r.name: r for r in rows if r.lib == "hs"}
    ours = {r.name: r for r in rows if r.lib == "amrail"}
    out = [f"## Cells beside the nearest sky130_fd_sc_hs cell\n\n"
           f"Both simulated by the same bench at {CMP.CORNER}: input transition {CMP.SLEW * 1000:g} ps "
           f"(20-80), load {CMP.LOAD * 1000:g} fF, Magic C-extracted netlists (the hs cells extracted from "
           f"the kit GDS in a scratch folder). Delay 50-50 %; energy = internal energy per output "
           f"transition (supply energy minus C_load*VDD^2 on a rising output); input capacitance from the "
           f"input charge; leakage = mean over input states. Widths in 0.48 um sites. "
           f"\"hs lib\" columns are the hs Liberty's own values at the same point (bilinear), a check "
           f"of the bench (hs NMOS are nfet_01v8_lvt, ours nfet_01v8).\n\n"
           "Each hs cell is listed once, below the first amrail cell it is nearest to "
           "(invhs_1 and invls_1 compare with hs inv_1; tiehi and tielo with hs conb_1).\n\n"
           "| cell | sites | transistors | delay rise / fall (ps) | energy rise / fall (fJ) | "
           "C_in (fF) | leakage (nW) | hs lib delay rise / fall (ps) | hs lib C_in (fF) | hs lib leakage (nW) |\n"
           "|---|---|---|---|---|---|---|---|---|---|\n"]
    seen = set()
    for c in cells:
        for r in (ours[c.name], hs.get(c.nearest_hs)):
            if r is None or (r.lib == "hs" and r.name in seen):
                continue      # each hs cell once, after the first amrail cell it is nearest to
            label = f"amrail__{r.name}" if r.lib == "amrail" else f"hs {r.name}"
            d = (f"{_ps(r.delay.get('rise'))} / {_ps(r.delay.get('fall'))}" if r.delay else "-")
            e = (f"{_fj(r.energy.get('rise'))} / {_fj(r.energy.get('fall'))}" if r.energy else "-")
            ld = (f"{_ps(r.lib_delay['rise'])} / {_ps(r.lib_delay['fall'])}" if r.lib_delay else "-")
            tr = str(r.transistors) + (f" (+{r.resistors} poly resistors)" if r.resistors else "")
            out.append(f"| {label} | {r.width_sites} | {tr} | {d} | {e} | {_ff(r.cin)} | "
                       f"{_nw(r.leakage)} | {ld} | {_ff(r.lib_cin)} | {_nw(r.lib_leakage)} |\n")
            if r.lib == "hs":
                seen.add(r.name)
    out.append("\nA negative falling-output energy means the supply took back charge (Miller coupling "
               "of the rising input onto the output); rise + fall is the internal energy per cycle.\n")
    return "".join(out)


def skew_section(sk: dict) -> str:
    out = [f"## Skewed inverters\n\nSwitching threshold VM: DC sweep ({SK.DC_STEP * 1000:g} mV steps), "
           f"v(out) = v(in). Delays 50-50 % at {SK.SLEW * 1000:g} ps input transition and "
           f"{SK.LOAD * 1000:g} fF load; C_in measured in the same run (Magic-extracted cells). "
           "High skew favours the rising output (higher VM, faster rise than inv_1 at the same C_in); "
           "low skew the falling output.\n\n"
           "| corner | cell | wn / wp (um) | C_in (fF) | VM (V) | t_rise (ps) | t_fall (ps) | "
           "rise vs inv_1 | fall vs inv_1 |\n|---|---|---|---|---|---|---|---|---|\n"]
    for corner, rows in sk["cells"].items():
        ref = next(r for r in rows if r.name == "inv_1")
        for r in rows:
            out.append(f"| {corner} | {r.name} | {r.wn:g} / {r.wp:g} | {_ff(r.cin)} | {r.vm:.3f} | "
                       f"{_ps(r.t_rise)} | {_ps(r.t_fall)} | {100 * (r.t_rise / ref.t_rise - 1):+.0f} % | "
                       f"{100 * (r.t_fall / ref.t_fall - 1):+.0f} % |\n")
    out.append(f"\nSizes from `amrail.cells.sizing`: invhs_1 uses wn = {sizing.INV_HS_1[0]:g} um, the "
               f"narrowest nfet the PCell allows in a standard cell (rule difftap.2.sc; extracted as "
               f"`special_nfet_01v8`), for the strongest pull-up at wn + wp = {SK.TOTAL_W:g} um.\n")
    out.append(f"\nSizing sweep (schematic inverters, no wiring, wn + wp = {SK.TOTAL_W:g} um, "
               f"{sk['sweep_corner']}, same bench):\n\n| wn / wp (um) | VM (V) | t_rise (ps) | t_fall (ps) |"
               " C_in (fF) |\n|---|---|---|---|---|\n")
    for r in sk["sweep"]:
        out.append(f"| {r.wn:g} / {r.wp:g} | {r.vm:.3f} | {_ps(r.t_rise)} | {_ps(r.t_fall)} | {_ff(r.cin)} |\n")
    return "".join(out)


def clock_section(drives: list[CD.Drive], inv_cin: float | None) -> str:
    out = [f"## Clock buffer drive\n\nLoad at which max(rise, fall) output transition (20-80) reaches "
           f"{CD.TARGET_SLEW * 1000:g} ps, input transition {CD.INPUT_SLEW * 1000:g} ps: swept over "
           f"{len(CD.GRID)} loads ({CD.GRID[0] * 1000:g}-{CD.GRID[-1] * 1000:.0f} fF, x1.5 steps), "
           "interpolated, then re-simulated at that load (\"check\" columns).\n\n"
           "| cell | corner | load (fF) | = inv_1 inputs | check rise / fall transition (ps) | "
           "delay rise / fall (ps) | C_in (fF) |\n|---|---|---|---|---|---|---|\n"]
    for d in drives:
        n = f"{d.load / inv_cin:.0f}" if inv_cin else "-"
        out.append(f"| {d.cell} | {d.corner} | {d.load * 1000:.1f} | {n} | {_ps(d.check_rise)} / "
                   f"{_ps(d.check_fall)} | {_ps(d.delay_rise)} / {_ps(d.delay_fall)} | {_ff(d.cin)} |\n")
    return "".join(out)


def liberty_section(libs: dict[str, N.LibChar], checks: dict[str, list], timings: dict[str, float]) -> str:
    any_lib = next(iter(libs.values()))
    loads = {c.name: c.arcs[0].loads for c in any_lib.cells if c.arcs}
    out = ["## Liberty characterisation\n\n",
           f"- Files `lib/amrail__<corner>.lib` for {', '.join(libs)}; ngspice on Magic C-extracted "
           "netlists, one deck per cell and corner holding every arc x slew x load point.\n",
           "- Thresholds as the sky130_fd_sc_hs Liberty: delay 50 %/50 %, transition 20-80 %, "
           "`slew_derate_from_library : 1` (tabled value = the 20-80 time; input ramps are linear with "
           "that 20-80 time).\n",
           f"- Input transition index (ns): {', '.join(f'{x:g}' for x in N.SLEWS)}.\n",
           f"- Load index (pF) = ({', '.join(f'{x:g}' for x in N.LOADS_UNIT)}) x drive factor "
           f"(channel width on the output net / {N.REF_WIDTH:g} um):\n"]
    for name, ls in sorted(loads.items()):
        out.append(f"  - {name}: {', '.join(f'{x:g}' for x in ls)}\n")
    out += [f"- Time step cap {B.TMAX * 1e12:g} ps; each window = slowest ramp + {B.SETTLE * 1e9:g} ns, "
            f"outputs checked settled within {B.SETTLED * 100:g} % of VDD.\n",
            "- Internal energy (pJ): supply energy of the window minus C_load*VDD^2 for a rising output, "
            "leakage subtracted. Pin capacitance: input charge / VDD at table point "
            f"(slew {N.SLEWS[N.CAP_POINT[0]]:g} ns, load index {N.CAP_POINT[1]}), rise and fall edges.\n",
            f"- Leakage: separate deck, `{B.LEAK_OPTIONS.strip()}` (the default gmin adds ~2 pA per "
            f"junction), quantised to {B.LEAK_QUANTUM:g} nW.\n",
            "- Numbers written with 4 significant digits.\n\n",
            "Re-simulation check (`amrail.char.check`: a deck of its own, not the characterisation "
            "bench, on the same extracted netlists and device models; 1 ps step cap), tolerance "
            f"{CK.TOL * 100:g} %, at each cell's table point where rise and fall differ the most "
            f"(both delays and transitions more than {CK.MIN_SEPARATION * 100:g} % apart, every value "
            f"at least {CK.MIN_VALUE * 1e3:g} ps), so that a swapped rise and fall is caught:\n\n"
            "| corner | cell | table | slew (ns) | load (pF) | table (ps) | simulated (ps) | error |\n"
            "|---|---|---|---|---|---|---|---|\n"]
    for corner, found in checks.items():
        for f in found:
            out.append(f"| {corner} | {f.cell} | {f.table} | {f.slew:g} | {f.load:g} | {_ps(f.table_value)} | "
                       f"{_ps(f.simulated)} | {100 * f.error:.2f} % |\n")
    out.append("\nRun times of this report's run (s): "
               + ", ".join(f"{k} {v:.1f}" for k, v in timings.items()) + ".\n")
    return "".join(out)


def write(libs, sk, drives, rows, checks, cells, timings) -> str:
    inv = next((r for r in rows if r.lib == "amrail" and r.name == "inv_1"), None)
    return ("# amrail cells: characterisation report\n\n"
            f"Generated by `python -m amrail.char` (`make views`) at commit "
            f"{revision(ignore=VIEWS)} (each run of `make views` writes it again).\n\n"
            + comparison(rows, cells) + "\n" + skew_section(sk) + "\n"
            + clock_section(drives, inv.cin if inv else None) + "\n"
            + liberty_section(libs, checks, timings))
