"""The adder's cells with a hand CDL and no layout yet (``amrail.cells.domino.PLANNED``),
simulated before layout with the library's benches.

Each cell's hand CDL (``cells/<name>.cdl``) is written for ngspice with the source/drain
diffusion the cell engine draws (:func:`amrail.char.domino_sizing.write_sized`: a contacted
terminal 0.265 um long, a shared gap 0.165 um), then, at every corner of
``amrail.sim.ngspice.CORNERS``:

* **function** (:mod:`amrail.char.domino`): every valid code (dual-rail pairs, 1-of-3-hot
  triples, the input gate's static ``x``), precharge between codes, both rails low in
  precharge and the model's rails in evaluate; t_eval, t_precharge and energy per cycle as
  the bench defines them.  The bench's DC noise search is not run here (module note below).
* **keeper tests** (:mod:`amrail.char.keeper`): the output inverters' V_M, charge sharing on
  the worst (previous code, code) pairs that :mod:`amrail.char.sharing` ranks from the
  evaluate network (every ordered pair is no longer affordable: 256 codes are 65,536 pairs),
  and the stopped clock (clk held high 1 us) after each output's worst simulated pair.  Gates:
  the keeper module's (charge-sharing margin >= 10 % VDD above V_M, output below 0.1 VDD,
  node back within 10 mV of VDD after the hold).
The mission's two G3H4I4 faults (its H4 keepers removed, its inputs A4 and A1 swapped) are
tests/test_prelayout.py's: patches applied to copies of the H4 gates' CDLs, run through
:func:`simulate` like the cells themselves.

Noise margin.  The bench's DC noise search holds one instance per (code, low rail): for a
Manchester half (54 codes, about 200 configurations of a 20-transistor cell) one point at one
corner had not finished after 11 minutes, so this module does not run it; the new cells'
DC noise margins are not measured yet (``unmet.toml``).

    python -m amrail.char.prelayout --out build/prelayout --report reports/prelayout.md \\
        [--jobs N] [--cells NAME ...] [--no-sweeps]
"""
from __future__ import annotations

import argparse
import hashlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cdl
from ..cells.domino import PLANNED, logic_of
from ..sim import ngspice
from ..verify.tools import revision, workdir
from . import domino as D
from . import keeper as K
from . import sharing as SH
from .domino_sizing import write_sized
from .switch import check as switch_check

ROOT = Path(__file__).resolve().parents[3]
CELL_DIR = ROOT / "cells"
CHECKS = ("function", "charge sharing")


def names() -> list[str]:
    return sorted(PLANNED)


def cdl_path(name: str) -> Path:
    return CELL_DIR / f"{name}.cdl"


def digest(text: str) -> str:
    """The first 12 hex digits of the SHA-256 of a CDL's text (the report's freshness key)."""
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def counts(nl: cdl.Netlist) -> tuple[int, int]:
    """(transistors, keepers) of a hand CDL: every device (m copies count m), keepers the
    pfets named MKP_*."""
    t = sum(d.m for d in nl.devices)
    k = sum(d.m for d in nl.devices if d.kind == "p" and d.name.upper().startswith("MKP_"))
    return t, k


# Up to this many codes every ordered pair (previous code, code) is simulated, as for the
# library's cells (and2 to ao21: 4 to 8 codes); above it, the method's candidates.
EXHAUSTIVE_CODES = 8


def worst_pairs(nl: cdl.Netlist, cell) -> list[tuple[dict, dict]]:
    """The (previous code, code) pairs the charge-sharing test walks: every ordered pair for
    a cell of at most EXHAUSTIVE_CODES codes, else the candidates of
    :func:`amrail.char.sharing.analyse`."""
    cs = D.codes(cell)
    if len(cs) <= EXHAUSTIVE_CODES:
        return [(p, c) for p in cs for c in cs]
    return SH.analyse(nl, cell).pairs()


@dataclass
class CellRun:
    """One cell (or a changed copy of its CDL) at every corner."""
    name: str
    digest: str
    transistors: int
    keepers: int
    switch: list[str]                                   # switch-level disagreements
    bench: dict[str, D.DominoResult] = field(default_factory=dict)
    keeper: dict[str, K.Keeper] = field(default_factory=dict)
    pairs: list = field(default_factory=list)           # the method's candidate pairs

    def failures(self) -> list[str]:
        out = list(self.switch)
        for c, r in self.bench.items():
            out += [f"{self.name} {c}: {f}" for f in r.failures()]
            if not r.functional and not r.failures():
                out.append(f"{self.name} {c}: function not measured")
        for c, k in self.keeper.items():
            out += k.failures()
        return out


def _sub(name: str, text: str, wd: Path, tag: str):
    src = wd / f"{name}{tag}.cdl"
    src.write_text(text)
    nl = cdl.read(src, f"amrail__{name}")
    return nl, write_sized(nl, wd / f"{name}{tag}.spice")


def simulate(cells: dict[str, str], wd: Path | str, corners=tuple(ngspice.CORNERS), jobs: int = 2,
             tests=CHECKS, pairs_of: dict[str, list] | None = None, tag: str = "") -> dict[str, CellRun]:
    """Run ``tests`` on every cell of ``cells`` (name -> CDL text) at every corner.  The
    charge-sharing pairs are those of :func:`worst_pairs` on each text, or ``pairs_of[name]``
    (a copy of a cell may take the cell's own pairs)."""
    wd = workdir(wd)
    runs, subs = {}, {}
    for name, text in cells.items():
        lc = logic_of(name)
        nl, sub = _sub(name, text, wd, tag)
        t, k = counts(nl)
        r = CellRun(name, digest(text), t, k, switch_check(nl, lc))
        if "charge sharing" in tests:
            r.pairs = pairs_of[name] if pairs_of and name in pairs_of else worst_pairs(nl, lc)
        runs[name], subs[name] = r, sub
    jobs_f = [(n, c) for n in cells for c in corners] if "function" in tests else []

    def bench(job):
        n, c = job
        return n, c, D.run(subs[n], logic_of(n), c, wd, f"{n}{tag}_{c}", noise=False)

    def keepers(c):
        order = [n for n in cells if runs[n].pairs]
        # a folder per corner: the keeper bench writes its exposed copies under fixed names
        ks = SH.run([K.Target(subs[n], logic_of(n)) for n in order], c, workdir(wd / f"keeper_{c}"),
                    [runs[n].pairs for n in order], pulses=False, jobs=1, name=f"keeper{tag}")
        return c, dict(zip(order, ks))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        kf = [ex.submit(keepers, c) for c in corners] if "charge sharing" in tests else []
        for n, c, r in ex.map(bench, jobs_f):
            runs[n].bench[c] = r
        for f in kf:
            c, ks = f.result()
            for n, k in ks.items():
                runs[n].keeper[c] = k
    return runs


# ------------------------------------------------------------------ the roles the sizing rule did not cover


def resized(text: str, prefixes: tuple[str, ...], w: float) -> str:
    """``text`` (a hand CDL) with every device whose name starts with one of ``prefixes`` at
    width ``w`` (um); ``w`` = 0 removes those devices."""
    out, hit = [], 0
    for line in text.splitlines(keepends=True):
        tok = line.split()
        if tok and tok[0].upper().startswith(tuple(x.upper() for x in prefixes)) and not tok[0].startswith("*"):
            hit += 1
            if w == 0:
                continue
            line = re.sub(r"\bW=\S+", f"W={w:g}", line, count=1)
        out.append(line)
    if not hit:
        raise ValueError(f"no device named {'/'.join(prefixes)}* in the CDL")
    return "".join(out)


@dataclass(frozen=True)
class RoleSweep:
    """One role swept on one cell: the devices named ``prefixes`` at each width of ``values``
    (0: without them); ``rule`` picks among the widths (:func:`pick`)."""
    role: str
    cell: str
    prefixes: tuple[str, ...]
    values: tuple[float, ...]
    rule: str                  # "knee": the evaluate rule on t_eval; "narrowest": the narrowest that meets every gate


def role_sweeps() -> tuple[RoleSweep, ...]:
    """The sweeps of the roles ``docs/domino.md`` ("Sizing") adds for these cells: the
    Manchester pass nfets on both chains' h rail (the l chain is its mirror), the internal
    precharge pfet on every cell that has one (without it, and at the two narrowest widths on
    the cell with the least margin), and the input gate's static inverter.  The drive variants
    (``amrail.cells.drive``) are not swept: each keeps every device of its x1 cell, widened by
    its kind, and the sweeps size the x1 cells."""
    from ..cells.drive import kind_of
    out = [RoleSweep("pass nfet", f"manchester3_{f}_h", ("MPS_",), (0.42, 0.64, 0.8, 1.0), "knee")
           for f in ("d1", "d2")]
    for n in names():
        if "MPI_" in cdl_path(n).read_text() and not kind_of(n):
            out.append(RoleSweep("internal precharge", n, ("MPI_",),
                                 (0.0, 0.42, 0.64) if n == "h4_d1_l" else (0.0, 0.42), "narrowest"))
    out.append(RoleSweep("input inverter p", "input_gate_d1", ("MIXP",), (0.42, 0.84, 1.18), "narrowest"))
    return tuple(out)


def pick(sw: RoleSweep, runs: dict[float, CellRun], corners) -> float | None:
    """The rule's width: "narrowest", the narrowest value at which the cell passes function
    and every keeper gate at every corner; "knee", the evaluate rule of docs/domino.md
    ("Sizing", 2): the narrowest such width whose step to the next buys
    e = (relative t_eval gained) / (relative width added) < E_KNEE at every corner, or whose
    next width does not pass.  None when no value passes."""
    from .domino_sizing import E_KNEE
    vals = sorted(runs)
    ok = [v for v in vals if not runs[v].failures() and all(runs[v].bench.get(c) for c in corners)]
    if not ok:
        return None
    if sw.rule == "narrowest":
        return ok[0]
    for i, v in enumerate(vals):
        if v not in ok:
            continue
        if i + 1 == len(vals) or vals[i + 1] not in ok:
            return v
        nxt = vals[i + 1]
        e = [((runs[v].bench[c].worst_eval - runs[nxt].bench[c].worst_eval) / runs[v].bench[c].worst_eval)
             / ((nxt - v) / v) for c in corners]
        if all(x < E_KNEE for x in e):
            return v
    return None


def run_sweeps(sweeps, wd: Path, corners=tuple(ngspice.CORNERS), jobs: int = 2,
               known: dict[str, CellRun] | None = None):
    """Every sweep's cell at every value: function and keeper tests.  A value at which the
    resized CDL is the cell's CDL text as it stands takes the cell's run from ``known`` (the
    report's own runs) instead of simulating it again.  Returns
    ``[(sweep, {value: CellRun}, picked value)]``."""
    known = known or {}

    def one(job):
        sw, v = job
        tag = f"_{sw.prefixes[0].strip('_').lower()}{v:g}"
        text = resized(cdl_path(sw.cell).read_text(), sw.prefixes, v)
        have = known.get(sw.cell)
        if have is not None and have.digest == digest(text) and set(have.bench) >= set(corners):
            return sw, v, have
        return sw, v, simulate({sw.cell: text}, wd / f"{sw.cell}{tag}", corners, 2, tag=tag)[sw.cell]

    runs: dict = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as ex:
        for sw, v, r in ex.map(one, [(sw, v) for sw in sweeps for v in sw.values]):
            runs.setdefault(sw, {})[v] = r
    return [(sw, runs[sw], pick(sw, runs[sw], corners)) for sw in sweeps]


def sweep_rows(results, corners) -> list[str]:
    lines = ["", "## Sizing of the roles the rule did not cover", "",
             "Each role swept on the cell named (`amrail.char.prelayout.role_sweeps`), every other device at its "
             "hand CDL's size; 0 = without the role's devices. Rules: docs/domino.md, \"Sizing\". "
             "Margin = the charge-sharing margin of the worst pair (gate 10 % VDD).", "",
             "| role | cell | W (um) | " + " | ".join(f"t_eval {c} (ps)" for c in corners) + " | "
             + " | ".join(f"margin {c} (V)" for c in corners) + " | "
             + " | ".join(f"energy {c} (fJ)" for c in corners) + " | gates | picked |",
             "|---|---|---|" + "---|" * (3 * len(corners)) + "---|---|"]
    for sw, runs, chosen in results:
        for v, r in sorted(runs.items()):
            te = [_v(r.bench[c].worst_eval, 1e12) if c in r.bench else "-" for c in corners]
            mg = [f"{r.keeper[c].sharing.worst_margin:.3f}" if c in r.keeper and r.keeper[c].sharing.worst()
                  else "-" for c in corners]
            en = [_v(r.bench[c].mean_energy, 1e15, ".2f") if c in r.bench else "-" for c in corners]
            lines.append(f"| {sw.role} | {sw.cell} | {v:g} | " + " | ".join(te + mg + en)
                         + f" | {'met' if not r.failures() else 'FAIL'} | {'**picked**' if v == chosen else ''} |")
    return lines


# ------------------------------------------------------------------ report


def _v(x: float, scale: float = 1.0, fmt: str = ".1f") -> str:
    return format(x * scale, fmt) if x == x else "-"


def report(runs: dict[str, CellRun], corners, command: str, commit: str, cpu: float, sweeps=()) -> str:
    lines = ["# The adder's cells before layout", "",
             f"Written by `{command}` at commit {commit} (ngspice CPU {cpu:.0f} s). Every figure is "
             "measured on the hand CDL in `cells/` with the diffusion the cell engine draws "
             "(`amrail.char.domino_sizing.write_sized`); no wiring. These cells have no layout yet.", "",
             "- Function: every valid code, 2 ns precharge + evaluate each, inputs rising with clk "
             "(the input gate's x changing in the precharge), 5 fF per output (`amrail.char.domino`). "
             "t_eval / t_precharge worst over codes; energy per cycle mean over codes.",
             "- Keeper tests (`amrail.char.keeper`): V_M of each output inverter; charge sharing on every "
             f"ordered pair of codes for a cell of at most {EXHAUSTIVE_CODES} codes, else on the "
             "worst (previous code, code) pairs ranked from the evaluate network (`amrail.char.sharing`; "
             "the method agrees with every ordered pair on the library's cells, tests/test_sharing.py); "
             "droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that "
             "voltage - V_M (gate 10 % VDD); stopped clock: clk high 1 us after each output's worst "
             "pair, the lowest end voltage of a node that must stay high (gate: within 10 mV of VDD).",
             "- Not run: the DC noise margin search (one instance per code and low rail; see "
             "`amrail.char.prelayout`): listed in `unmet.toml`.", "",
             "| cell | CDL | T | keepers | switch level | codes |",
             "|---|---|---|---|---|---|"]
    for n, r in sorted(runs.items()):
        ncodes = len(D.codes(logic_of(n)))
        lines.append(f"| {n} | {r.digest} | {r.transistors} | {r.keepers} | "
                     f"{'agrees' if not r.switch else f'{len(r.switch)} disagreements'} | {ncodes} |")
    for c in corners:
        lines += ["", f"## {c}", "",
                  "| cell | function | t_eval (ps) | t_precharge (ps) | energy/cycle (fJ) | V_M (V) | "
                  "worst pair (output) | droop (mV) / margin (V) | stopped clock: node (V) | gates |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for n, r in sorted(runs.items()):
            b, k = r.bench.get(c), r.keeper.get(c)
            fn = "-" if b is None else ("PASS" if b.functional else "FAIL")
            vm = "-" if k is None else ", ".join(f"{x:.3f}" for x in k.threshold.vm.values())
            w = k.sharing.worst() if k else None
            pair = f"{w.pair} ({w.output})" if w else "-"
            share = (f"{k.sharing.droop * 1e3:.0f} / {k.sharing.worst_margin:.3f}" if k and w else "-")
            hold = f"{k.hold.node_end:.4f}" if k and k.hold.cases else "-"
            fails = [f for f in r.failures() if f" {c}" in f or c in f]
            gates = "met" if (b is not None and k is not None and not fails) else \
                ("not run" if b is None or k is None else "FAIL")
            lines.append(f"| {n} | {fn} | {_v(b.worst_eval if b else float('nan'), 1e12)} | "
                         f"{_v(b.worst_precharge if b else float('nan'), 1e12)} | "
                         f"{_v(b.mean_energy if b else float('nan'), 1e15, '.2f')} | {vm} | {pair} | "
                         f"{share} | {hold} | {gates} |")
    if sweeps:
        lines += sweep_rows(sweeps, corners)
    fails = [x for r in runs.values() for x in r.failures()]
    lines += ["", f"Gates: {'all met' if not fails else f'{len(fails)} findings'}. The G3H4I4 faults (H4 "
              "keepers removed, A4 and A1 swapped) are simulated by tests/test_prelayout.py.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amrail.char.prelayout", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "prelayout")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-sweeps", dest="sweeps", action="store_false",
                    help="leave out the sweeps of the roles the sizing rule did not cover")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    cells = {n: cdl_path(n).read_text() for n in (a.cells or names())}
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = simulate(cells, a.out / "cells", jobs=a.jobs)
    sweeps = run_sweeps(role_sweeps(), a.out / "sweeps", jobs=a.jobs, known=runs) if a.sweeps else []
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
    corners = tuple(ngspice.CORNERS)
    for n, r in sorted(runs.items()):
        print(f"{n}: " + ("ok" if not r.failures() else "; ".join(r.failures()[:3])))
    if a.report:
        cmd = "python -m amrail.char.prelayout --report " + str(a.report) + ("" if a.sweeps else " --no-sweeps")
        a.report.write_text(report(runs, corners, cmd, revision(ROOT), cpu, sweeps))
        print(f"wrote {a.report} ({time.perf_counter() - t0:.0f} s)")
    return 1 if any(r.failures() for r in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------ reading the report


@dataclass
class Report:
    """What ``reports/prelayout.md`` states: per cell its CDL digest and transistor count, per
    corner and cell the function verdict and the gates, per role sweep its widths."""
    cells: dict[str, dict] = field(default_factory=dict)          # name -> {digest, T, keepers, switch}
    corners: dict[str, dict[str, dict]] = field(default_factory=dict)   # corner -> name -> {function, gates}
    sweeps: dict[tuple, dict[float, dict]] = field(default_factory=dict)  # (role, cell) -> W -> {gates, picked}


def _rows(block: str) -> list[list[str]]:
    out = []
    for line in block.splitlines():
        if line.startswith("|") and not line.startswith("|---"):
            out.append([x.strip() for x in line.strip().strip("|").split("|")])
    return out


def read_report(text: str, where: str = "reports/prelayout.md") -> Report:
    """Parse the report; a missing section, corner table or column raises ``ValueError``
    naming the file and what is missing."""
    rep = Report()
    parts = text.split("\n## ")
    head = _rows(parts[0])
    if not head or head[0][:3] != ["cell", "CDL", "T"]:
        raise ValueError(f"{where}: no cell table (cell | CDL | T | keepers | switch level | codes)")
    for row in head[1:]:
        if len(row) != 6:
            raise ValueError(f"{where}: cell table row {row} has {len(row)} columns, not 6")
        if not (row[2].isdigit() and row[3].isdigit()):
            raise ValueError(f"{where}: cell table row {row}: T and keepers are no counts")
        rep.cells[row[0]] = {"digest": row[1], "T": int(row[2]), "keepers": int(row[3]), "switch": row[4]}
    for part in parts[1:]:
        title, _, body = part.partition("\n")
        rows = _rows(body)
        if title.strip().startswith("Sizing"):
            if not rows or rows[0][:3] != ["role", "cell", "W (um)"] or rows[0][-1] != "picked":
                raise ValueError(f"{where}: section {title.strip()} has no sweep table (role | cell | W (um) | ... | picked)")
            for row in rows[1:]:
                try:
                    w = float(row[2]) if len(row) == len(rows[0]) else None
                except ValueError:
                    w = None
                if w is None:
                    raise ValueError(f"{where}: section {title.strip()}: sweep row {row} does not read "
                                     f"({len(rows[0])} columns, W a number)")
                rep.sweeps.setdefault((row[0], row[1]), {})[w] = {
                    "gates": row[-2], "picked": row[-1] == "**picked**"}
            continue
        corner = title.strip()
        if not rows or rows[0][:2] != ["cell", "function"] or rows[0][-1] != "gates":
            raise ValueError(f"{where}: section {corner} has no cell table (cell | function | ... | gates)")
        for row in rows[1:]:
            if len(row) != len(rows[0]):
                raise ValueError(f"{where}: section {corner}: row {row} has {len(row)} columns, "
                                 f"not {len(rows[0])}")
        rep.corners[corner] = {row[0]: {"function": row[1], "gates": row[-1]} for row in rows[1:]}
    if not rep.corners:
        raise ValueError(f"{where}: no corner section")
    return rep


def report_problems(text: str, *, cells=None, corners=tuple(ngspice.CORNERS), sweeps: bool = True,
                    where: str = "reports/prelayout.md") -> list[str]:
    """What keeps the report from showing every cell without layout simulated on its current
    CDL: a cell missing or on another CDL text (its digest), a corner missing, a function or a
    gate not passed, a role sweep missing or whose
    pick is not the width the cell's CDL draws."""
    try:
        rep = read_report(text, where)
    except ValueError as e:
        return [str(e)]
    cells = names() if cells is None else cells
    out = []
    for n in cells:
        row = rep.cells.get(n)
        if row is None:
            out.append(f"{where}: no row for {n}")
            continue
        now = digest(cdl_path(n).read_text())
        if row["digest"] != now:
            out.append(f"{where}: {n} was simulated on CDL {row['digest']}, cells/{n}.cdl is {now} now "
                       "(run make prelayout)")
        if row["switch"] != "agrees":
            out.append(f"{where}: {n} switch level: {row['switch']}")
        for c in corners:
            r = rep.corners.get(c, {}).get(n)
            if r is None:
                out.append(f"{where}: {n} has no row at {c}")
            elif r["function"] != "PASS" or r["gates"] != "met":
                out.append(f"{where}: {n} at {c}: function {r['function']}, gates {r['gates']}")
    for sw in (role_sweeps() if sweeps else ()):
        rows = rep.sweeps.get((sw.role, sw.cell))
        if not rows:
            out.append(f"{where}: no sweep of the {sw.role} on {sw.cell}")
            continue
        picked = [w for w, r in rows.items() if r["picked"]]
        if len(picked) != 1:
            out.append(f"{where}: the {sw.role} sweep on {sw.cell} picks {len(picked)} widths, not one")
            continue
        now = sorted({float(m) for m in re.findall(
            rf"^(?:{'|'.join(re.escape(x) for x in sw.prefixes)})\S*\s[^\n]*?\bW=(\S+)",
            cdl_path(sw.cell).read_text(), re.M | re.I)}) or [0.0]
        if now != [picked[0]]:
            out.append(f"{where}: the {sw.role} sweep on {sw.cell} picks W {picked[0]:g}, "
                       f"cells/{sw.cell}.cdl has {', '.join(f'{w:g}' for w in now)}")
    return out
