"""The domino cells of the library after extraction: each cell's GDS from the build, its
Magic extraction with parasitic C, and on that netlist, at every corner, the domino bench
(``amrail.char.domino``: function over every valid dual-rail code with precharge between
codes, evaluate and precharge delays, energy, DC noise margin) and its faults.

Faults (each must fail, else the bench could not see it):

* ``swapped``: an asymmetric cell (one whose function changes when two input pairs trade
  places, :func:`asymmetric_pair`) instantiated with those two pairs' pins swapped: the
  function over every code must fail.

    python -m amrail.char.domino_library --out build/domino --report reports/domino.md
"""
from __future__ import annotations

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.domino import DOMINO, logic_of
from ..cells.registry import all_cells
from ..logic.functions import BoolOps, Cell, evaluate
from ..sim.ngspice import CORNERS
from ..verify.tools import revision, workdir
from . import domino as D
from . import keeper as KP
from .netlists import Subckt, extract_many, parse_subckt
from ..writer.gds import cell_name, write_gds


def names() -> list[str]:
    """The library's domino cells, in the registry's order."""
    return [c.name for c in all_cells() if c.kind == "domino"]


def extract(out: Path, jobs: int, cells: list[str] | None = None) -> dict[str, Subckt]:
    """The C-extracted subcircuit of each domino cell (drawn from source into ``out/gds``)."""
    cells = names() if cells is None else cells
    defs = {c.name: c for c in all_cells()}
    gds = write_gds([defs[n].draw() for n in cells], workdir(out) / "gds" / "domino.gds")
    subs = extract_many(gds, [cell_name(n) for n in cells], Path(out) / "extract", jobs)
    return {n: subs[cell_name(n)] for n in cells}


# ------------------------------------------------------------------ faults


def asymmetric_pair(cell: Cell) -> tuple[str, str] | None:
    """The first two dual-rail input pairs whose exchange changes some output for some valid
    code (``None`` when every exchange leaves the cell's function unchanged)."""
    for x, y in itertools.combinations(cell.in_pairs, 2):
        rails = {f"{x}_h", f"{x}_l", f"{y}_h", f"{y}_l"}
        if not rails <= set(cell.inputs):
            continue
        swap = {f"{x}_h": f"{y}_h", f"{x}_l": f"{y}_l", f"{y}_h": f"{x}_h", f"{y}_l": f"{x}_l"}
        for code in D.codes(cell):
            values = {"clk": 1, **{r: code[r] for r in cell.inputs if r != "clk"}}
            moved = {r: values[swap.get(r, r)] for r in values}
            if evaluate(cell, BoolOps, values) != evaluate(cell, BoolOps, moved):
                return x, y
    return None


def with_pins_swapped(sub: Subckt, pair: tuple[str, str], path: Path) -> Subckt:
    """``sub`` wired with input pairs ``pair`` exchanged: a subcircuit ``<name>_swapped`` with
    the same ports whose pin ``x_h`` drives the cell's ``y_h`` (and so on), written to ``path``
    ahead of the cell's own subcircuit."""
    x, y = pair
    swap = {f"{x}_h": f"{y}_h", f"{x}_l": f"{y}_l", f"{y}_h": f"{x}_h", f"{y}_l": f"{x}_l"}
    name = f"{sub.name}_swapped"
    wrapper = [f".subckt {name} " + " ".join(sub.ports),
               "Xcell " + " ".join(swap.get(p, p) for p in sub.ports) + f" {sub.name}",
               f".ends {name}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(wrapper) + sub.path.read_text())
    return parse_subckt(path)


def without_keepers(sub: Subckt, cell: Cell, path: Path) -> Subckt:
    """A copy of ``sub`` (written to ``path``, subcircuit ``<name>_nokeeper``) without its
    keeper pfets (``amrail.char.domino.keepers``): the fault the keeper tests must see."""
    gone = {d.name for d in D.keepers(sub, cell.outputs)}
    if not gone:
        raise ValueError(f"{sub.name}: no keeper found")
    name = f"{sub.name}_nokeeper"
    lines = []
    for ln in sub.path.read_text().splitlines():
        if ln.split()[:1] and ln.split()[0] in gone:
            continue
        lines.append(re.sub(rf"^(\.subckt|\.ends)\s+{re.escape(sub.name)}\b", rf"\1 {name}", ln,
                            flags=re.I))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return parse_subckt(path)


# ------------------------------------------------------------------ one cell


@dataclass
class CellRun:
    name: str
    sub: Subckt
    sites: int = 0
    width: float = 0.0                                                  # um
    bench: dict[str, D.DominoResult] = field(default_factory=dict)      # corner -> result
    swapped: dict[str, D.DominoResult] = field(default_factory=dict)    # corner -> result
    pair: tuple[str, str] | None = None
    second: dict = field(default_factory=dict)       # corner -> domino_check.CheckResult
    keeper: dict = field(default_factory=dict)       # corner -> keeper.Keeper
    nokeeper: dict = field(default_factory=dict)     # corner -> keeper.Keeper, keepers removed

    @property
    def cell(self) -> Cell:
        return logic_of(self.name)

    @property
    def transistors(self) -> int:
        return len(self.sub.devices)

    def function_problems(self) -> list[str]:
        """Function after extraction at every corner (empty: every code right); no bench run,
        or a run that is not functional without naming a failure (nothing checked), fails."""
        if not self.bench:
            return [f"{self.name}: no bench result"]
        return [f"{self.name} {c}: {p}" for c, r in self.bench.items()
                for p in r.failures() or ([] if r.functional else ["not functional (nothing checked)"])]

    def swap_problems(self) -> list[str]:
        """The swapped-pins fault must fail function at every corner (asymmetric cells)."""
        if self.pair is None:
            return []
        return [f"{self.name} {c}: {self.pair[0]} and {self.pair[1]} swapped still passes function"
                for c, r in self.swapped.items() if r.functional]

    def second_bench_problems(self) -> list[str]:
        """The second bench agrees on every delay, the two clk capacitance methods agree."""
        from . import domino_check as K
        out = [] if self.second else [f"{self.name}: no second bench result"]
        for c, s in self.second.items():
            out += [f"{self.name} {c}: {p}" for p in s.problems + K.compare(self.bench[c], s)]
            if s.clk is not None:
                out += [f"{self.name} {c}: {p}" for p in K.cap_compare(s.clk)]
        return out

    def keeper_problems(self) -> list[str]:
        """Every keeper test passes (charge sharing, stopped clock, pulse sanity); no keeper
        result fails."""
        if not self.keeper:
            return [f"{self.name}: no keeper test result"]
        return [f for k in self.keeper.values() for f in k.failures()]

    def keeper_removed_problems(self) -> list[str]:
        """Without its keepers the cell must fail the charge-sharing or the stopped-clock test
        at every corner."""
        return [f"{self.name} {c}: without keepers it still passes charge sharing and the stopped clock"
                for c, k in self.nokeeper.items() if not (k.sharing.failures() or k.hold.failures())]


# The library's noise pulses: heights in 0.1 V steps at 100 ps, 300 ps and 1 ns, full-VDD
# widths from the SLEW triangle up in 40 ps steps (half the points of the keeper module's own
# grid, for the run time of a whole library at every corner)
PULSE_GRID = KP.PulseGrid(0.1, KP.PULSES.widths, tuple(round(D.SLEW + k * 40e-12, 15) for k in range(6)))


def run_cell(name: str, sub: Subckt, wd: Path, corners=tuple(CORNERS)) -> CellRun:
    """The first bench and the swapped-pins fault of one cell (no keeper tests)."""
    cell = logic_of(name)
    wd = workdir(wd)
    r = CellRun(name, sub, pair=asymmetric_pair(cell))
    for c in corners:
        r.bench[c] = D.run(sub, cell, c, wd, f"{name}_{c}")
    if r.pair is not None:
        sw = with_pins_swapped(sub, r.pair, wd / f"{name}_swapped.spice")
        for c in corners:
            # function alone must catch it: the deck without the DC noise search
            r.swapped[c] = D.run(sw, cell, c, wd, f"{name}_swapped_{c}", noise=False)
    return r


def characterise(out: Path, jobs: int, cells: list[str] | None = None,
                 corners=tuple(CORNERS), log=lambda *_: None) -> dict[str, CellRun]:
    """Every domino cell (or ``cells``) after extraction at every corner: the first bench and
    its faults, the second bench and the clk capacitance, the keeper tests on the cell and
    on its copy without keepers."""
    from . import domino_check as K
    from ..cells.solved import solve

    out = workdir(out)
    cells = names() if cells is None else cells
    subs = extract(out, jobs, cells)
    log(f"domino: {len(cells)} cells extracted")
    defs = {c.name: c for c in all_cells()}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        runs = dict(zip(cells, ex.map(lambda n: run_cell(n, subs[n], out / "bench" / n, corners), cells)))
    for n, r in runs.items():
        d = defs[n].draw()
        r.width = d.boundary.w / 1000
        r.sites = solve(n).sites
    log("domino: first bench and faults done")
    nk = {n: without_keepers(subs[n], runs[n].cell, out / "nokeeper" / f"{n}.spice") for n in cells}
    targets = ([KP.Target(subs[n], runs[n].cell, n) for n in cells]
               + [KP.Target(nk[n], runs[n].cell, f"{n} (no keeper)") for n in cells])
    hold_after = [None] * len(cells) + list(range(len(cells)))
    pulses = [True] * len(cells) + [False] * len(cells)
    def keeper_at(c: str) -> list:
        noise = [runs[n].bench[c].noise for n in cells] + [None] * len(cells)
        # a folder per corner: both corners run at once, and the probe netlists carry no corner
        return KP.run(targets, c, out / "keeper" / c, pulses=pulses, grid=PULSE_GRID, jobs=jobs,
                      hold_after=hold_after, noise=noise)

    # every corner's keeper decks and second bench at once: each keeps up to ``jobs`` ngspice
    # runs going, so the cores stay busy while one corner's last decks finish
    with ThreadPoolExecutor(max_workers=2 * len(corners)) as ex:
        kf = {c: ex.submit(keeper_at, c) for c in corners}
        sf = {c: ex.submit(K.run_many, [(subs[n], runs[n].cell) for n in cells], c, out / "second" / c)
              for c in corners}
        for c in corners:
            ks = kf[c].result()
            for i, n in enumerate(cells):
                runs[n].keeper[c], runs[n].nokeeper[c] = ks[i], ks[len(cells) + i]
            for n, s in zip(cells, sf[c].result()):
                runs[n].second[c] = s
    log("domino: keeper tests and second bench done")
    return runs


def problems(runs: dict[str, CellRun]) -> list[str]:
    """Every gate over every cell: function, the swapped-pins fault, the second bench, the
    keeper tests, and the keeper-removed fault."""
    out = []
    for r in runs.values():
        out += (r.function_problems() + r.swap_problems() + r.second_bench_problems()
                + r.keeper_problems() + r.keeper_removed_problems())
    return out


# ------------------------------------------------------------------ the mission's proofs
# Each check takes the mission's cell names (``and2_d1``, ``gpk_d1``: amrail.mission) and a
# work folder, and returns what is not met (empty: met).  The library cells that realise them
# are characterised once per process and cell list.

_MEMO: dict = {}


def _runs_for(cells, workdir: Path) -> dict[str, CellRun]:
    from ..mission import library_cells, realised_by
    from ..verify.chain import jobs_default
    library = library_cells()
    parts = tuple(p for c in cells for p in realised_by(c, library))
    if parts not in _MEMO:
        _MEMO[parts] = characterise(Path(workdir) / "domino", jobs_default(), list(parts))
    return _MEMO[parts]


def noise_pulse_problems(cells, *, workdir: Path) -> list[str]:
    """Every cell's noise-pulse figures measured after extraction at every corner."""
    out = []
    for r in _runs_for(cells, workdir).values():
        for c, k in r.keeper.items():
            out += k.pulse.failures() if k.pulse else [f"{r.name} {c}: no noise pulse measured"]
    return out


def stopped_clock_problems(cells, *, workdir: Path) -> list[str]:
    """Every dynamic node held through the stopped clock (>= 1 us) at every corner."""
    out = []
    for r in _runs_for(cells, workdir).values():
        for k in r.keeper.values():
            out += k.hold.failures() + ([] if k.hold.hold >= 1e-6 else [f"{r.name}: hold below 1 us"])
    return out


def charge_sharing_problems(cells, *, workdir: Path) -> list[str]:
    """The worst charge sharing keeps every dynamic node its margin above V_M, every corner."""
    return [f for r in _runs_for(cells, workdir).values() for k in r.keeper.values()
            for f in k.sharing.failures()]


def keeper_removed_problems(cells, *, workdir: Path) -> list[str]:
    """Without its keepers every cell fails the charge-sharing test at every corner."""
    return [f"{r.name} {c}: without keepers it still passes the charge-sharing test"
            for r in _runs_for(cells, workdir).values() for c, k in r.nokeeper.items()
            if not k.sharing.failures()]


def input_swap_problems(cells, pair: tuple[str, str], *, workdir: Path) -> list[str]:
    """Every cell wired with input pairs ``pair`` swapped fails function at every corner."""
    out = []
    for r in _runs_for(cells, workdir).values():
        sw = with_pins_swapped(r.sub, pair, Path(workdir) / "swap" / f"{r.name}.spice")
        for c in r.bench:
            if D.run(sw, r.cell, c, Path(workdir) / "swap", f"{r.name}_{c}", noise=False).functional:
                out.append(f"{r.name} {c}: {pair[0]} and {pair[1]} swapped still passes function")
    return out


def beside_hs_problems(cells, *, workdir: Path) -> list[str]:
    """Every cell measured beside its nearest hs static cell at every corner: area, delay at
    equal load, energy."""
    runs = _runs_for(cells, workdir)
    hs = beside_hs(Path(workdir) / "hs")
    out = []
    for r in runs.values():
        for c, b in r.bench.items():
            h = hs.get((DOMINO[r.name][2], c))
            if h is None or h.problems or not (b.worst_eval > 0 and b.mean_energy > 0 and r.width > 0):
                out.append(f"{r.name} {c}: no comparison with hs {DOMINO[r.name][2]}")
    return out


# ------------------------------------------------------------------ beside hs


def beside_hs(out: Path, corners=tuple(CORNERS)) -> dict:
    """(hs cell, corner) -> figures of the nearest hs static cells (``amrail.char.beside_hs``)."""
    from . import beside_hs as H
    hs = tuple(dict.fromkeys(DOMINO[n][2] for n in DOMINO))
    return H.characterise(Path(out) / "hs", corners, hs)


def families(runs: dict[str, CellRun]) -> dict[str, list[CellRun]]:
    """Logic cell and form (``gpk_d1``) -> the library cells that make it (its parts, or itself)."""
    out: dict[str, list[CellRun]] = {}
    for n, r in runs.items():
        logic, outputs, _ = DOMINO[n]
        key = n[: -len(outputs[0]) - 1] if outputs else n
        out.setdefault(key, []).append(r)
    return out


# ------------------------------------------------------------------ report


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _fj(x: float) -> str:
    return f"{x * 1e15:.2f}"


def _cell_row(r: CellRun, c: str) -> str:
    from . import domino_check as K
    b, s, k = r.bench[c], r.second.get(c), r.keeper.get(c)
    agree = "-"
    if s is not None:
        worst = max(abs(K.rel(x, y)) for x, y in
                    ((b.t_eval[q], s.timing.t_eval[q]) for q in b.t_eval if q in s.timing.t_eval))
        agree = f"{worst * 100:.2f} %" + ("" if not K.compare(b, s) else " FAIL")
    clk = f"{s.clk.value * 1e15:.2f} ({s.clk.ac_mean * 1e15:.2f})" if s is not None and s.clk else "-"
    kp = ", ".join(sorted({f"{w:g}/{l:g}" for w, l in b.keeper})) or "none"
    share = hold = pulse = "-"
    if k is not None:
        share = f"{k.sharing.droop * 1e3:.0f} / {k.sharing.worst_margin:.3f}"
        hold = f"{k.hold.node_end:.4f}"
        if k.pulse is not None:
            p = k.pulse
            sw = p.safe_width()
            pulse = (" / ".join(f"{p.safe_height(w):.2f}" for w in p.pulses.widths)
                     + (f"; {sw * 1e12:g}" if sw else f"; < {min(p.pulses.full_widths) * 1e12:g}"))
    ok = not (r.function_problems() or r.second_bench_problems() or (k.failures() if k else ["-"]))
    return (f"| {r.name} | {r.sites} | {r.transistors} | {'PASS' if b.functional else 'FAIL'} | "
            f"{_ps(b.worst_eval)} | {_ps(b.worst_precharge)} | {agree} | {_fj(b.mean_energy)} | {clk} | "
            f"{b.noise_margin:.3f} | {share} | {hold} | {pulse} | {kp} | {'met' if ok else 'NOT MET'} |")


def _fault_row(r: CellRun, c: str) -> str:
    k = r.nokeeper.get(c)
    if k is None:
        removed = "-"
    else:
        which = [t for t, f in (("charge sharing", k.sharing.failures()), ("stopped clock", k.hold.failures())) if f]
        removed = (f"fails {' and '.join(which)}" if which else "PASSES (not caught)") + \
            f": node {k.hold.node_end:.3f} V after the hold, margin {k.sharing.worst_margin:.3f} V"
    swap = "-" if r.pair is None else (
        f"{r.pair[0]} <-> {r.pair[1]}: " + ("PASSES (not caught)" if r.swapped[c].functional
                                           else f"fails ({len(r.swapped[c].failures())} findings)"))
    return f"| {r.name} | {removed} | {swap} |"


def _beside_rows(runs: dict[str, CellRun], hs: dict, c: str) -> list[str]:
    rows = []
    for fam, parts in families(runs).items():
        h = hs.get((DOMINO[parts[0].name][2], c))
        area = sum(r.width for r in parts) * 3.33
        t = max(r.bench[c].worst_eval for r in parts)
        e = sum(r.bench[c].mean_energy for r in parts)
        name = fam + (f" ({' + '.join(r.name for r in parts)})" if len(parts) > 1 else "")
        hcell = f"{h.hs} | {h.area:.2f} | {_ps(h.worst_delay)} | {_fj(h.mean_energy)}" if h else "- | - | - | -"
        rows.append(f"| {name} | {area:.2f} | {_ps(t)} | {_fj(e)} | {hcell} |")
    return rows


def report(runs: dict[str, CellRun], hs: dict, seconds: float = 0.0) -> str:
    from . import domino_check as K
    corners = list(next(iter(runs.values())).bench)
    L = ["# Domino cells of the library after extraction", "",
         "Written by `python -m amrail.char.domino_library --report reports/domino.md` "
         f"(`make domino`) at commit {revision(ignore=['reports/domino.md'])} from the library's "
         "domino cells: drawn from source, Magic-extracted with "
         "parasitic C, simulated in ngspice at every corner. Every figure below is measured on "
         "that extracted netlist.", "",
         f"- Function: every valid dual-rail code, one {D.PERIOD * 1e9:g} ns precharge + evaluate "
         f"cycle each, inputs rising with clk ({D.SLEW * 1e12:g} ps), {D.LOAD * 1e15:g} fF per output "
         "(`amrail.char.domino`). t_eval: 50 % clk rise -> 50 % output rise, t_precharge: 50 % clk "
         "fall -> 50 % output fall, worst over codes; energy per cycle: VPWR charge x VDD over one "
         "evaluate and the precharge after it, mean over codes.",
         f"- Second bench: the same delays from a second bench (`amrail.char.domino_check`: "
         "its own sources, waveform dump and crossings; the cell netlist, stimulus constants, codes "
         "and logic model shared with the first); the column gives the largest per-code "
         f"difference; its tolerance is {K.DELAY_TOL * 100:g} %. C_clk: clk source charge over a clk "
         "edge with every input low, over VDD (larger edge), and in brackets the small-signal mean "
         f"over the clk swing; tolerance {K.CAP_TOL * 100:g} %.",
         f"- Noise margin: DC, the lowest low-rail voltage that flips an output (gate "
         f"{D.KEEPER_NM_MIN:g} V). Charge sharing (`amrail.char.keeper`): every ordered pair of codes; "
         "droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that "
         f"lowest voltage - the output inverter's V_M (gate {KP.SHARING_MARGIN * 100:g} % VDD). "
         f"Stopped clock: clk held high {KP.HOLD * 1e6:g} us after each output's worst charge-sharing "
         f"pair; the dynamic node's lowest end voltage (gate: within {KP.HOLD_DROP * 1e3:g} mV of VDD). "
         "Noise pulse: on the worst (code, low rail) of the DC search, the largest pulse height that "
         f"flips no output ({PULSE_GRID.step:g} V steps) at widths "
         + " / ".join(f"{w * 1e12:g}" for w in PULSE_GRID.widths)
         + " ps, and the largest full-VDD pulse width (ps) that flips none (< the narrowest tried: "
         "every full-VDD pulse flips an output).", ""]
    for c in corners:
        L += [f"## {c}", "",
              "| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | "
              "energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | "
              "stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        L += [_cell_row(r, c) for r in runs.values()]
        L += ["", "Faults (each must fail): the cell without its keepers (charge-sharing or stopped-"
              "clock test), and an asymmetric cell wired with two input pairs swapped (function).", "",
              "| cell | keepers removed | input pairs swapped |", "|---|---|---|"]
        L += [_fault_row(r, c) for r in runs.values()]
        L += ["", "Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the "
              "platform GDS, the same input edge and load; delay = worst over single-input arcs, "
              "energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: "
              "areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.", "",
              "| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | "
              "delay (ps) | energy/cycle (fJ) |", "|---|---|---|---|---|---|---|---|"]
        L += _beside_rows(runs, hs, c)
        L.append("")
    bad = problems(runs)
    L += [f"Gates: {'all met' if not bad else f'{len(bad)} not met'}"
          + (f" (wall {seconds:.0f} s)." if seconds else "."), ""]
    L += [f"- {p}" for p in bad[:20]]
    return "\n".join(L).rstrip() + "\n"


def main(argv=None) -> int:
    import argparse
    import time
    from ..verify.chain import jobs_default
    ap = argparse.ArgumentParser(prog="python -m amrail.char.domino_library", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=Path("build/domino"))
    ap.add_argument("--report", type=Path)
    ap.add_argument("--jobs", type=int, default=jobs_default())
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    runs = characterise(a.out, a.jobs, log=print)
    hs = beside_hs(a.out)
    text = report(runs, hs, time.perf_counter() - t0)
    if a.report:
        a.report.write_text(text)
        print(f"wrote {a.report}")
    bad = problems(runs)
    for p in bad:
        print(p)
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
