"""The engine's cases built, checked and reported (``make engine`` -> reports/engine.md).

    python -m amrail.engine_report CDL... --out build/engine [--check] [--report reports/engine.md]
        [--before reports/engine_before.md]

Above the engine (``amrail.engine`` knows nothing of the checks): each CDL is built by
``engine.build_cell`` in a process of its own (``--jobs`` at once), its CPU seconds counted
there by ``resource.getrusage``;
with ``--check`` every built cell goes through ``verify.engine_cells.verify`` (Magic and
KLayout DRC between taps and in an hs abutment array, netgen LVS) and OpenROAD's pin access
on every signal pin in all four orientations (``verify.pin_access``).  A CDL the engine
cannot build stays in the report with the engine's reason (``engine.why_not_routed``: net,
layer and run of sites where the nets fight).  ``--before``: a report of this same form
made before a change, whose figures are set beside each cell's.
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cdl, spec
from .engine import (ENGINE_CHANNELS, HOLE_CHANNELS, JOINT_MAX_SITES, PAIRED_CHANNELS, EngineError,
                     EngineReport, build_cell)
from .route import maze, z3assign
from .route.plan import CHANNELS
from .verify import density


@dataclass
class CaseRow:
    """One CDL's line of the report: what the engine built (``rep``) or why not (``why``)."""
    name: str
    transistors: int
    cpu_s: float
    rep: EngineReport | None = None
    why: str = ""
    gates: int = 0
    met1_um2: float = 0.0
    inner_um2: float = 0.0
    check: str = "not run"

    @property
    def share(self) -> float | None:
        return self.met1_um2 / self.inner_um2 if self.inner_um2 else None


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def build(path: Path) -> tuple[CaseRow, object]:
    """The engine on one CDL: (its row, the drawing or None)."""
    nl = cdl.read(path)
    t0 = _cpu()
    try:
        d, rep = build_cell(path)
    except EngineError as e:
        return CaseRow(nl.name, len(nl.devices), _cpu() - t0, why=str(e)), None
    row = CaseRow(nl.name, len(nl.devices), _cpu() - t0, rep=rep, gates=density.drawing_gates(d),
                  met1_um2=density.drawing_signal_met1_um2(d),
                  inner_um2=density.inner_area_um2(d.boundary.x1))
    return row, d


# ------------------------------------------------------------------ the figures before a change

BEFORE_HEAD = ("| cell | transistors | sites | CPU s | signal met1 (um^2, share) | result |")


def before_table(rows: list[CaseRow]) -> list[str]:
    """The short table a later report reads as its 'before' figures."""
    out = [BEFORE_HEAD, "|---|---|---|---|---|---|"]
    for r in rows:
        if r.rep:
            out.append(f"| {r.name} | {r.transistors} | {r.rep.sites} | {r.cpu_s:.0f} | "
                       f"{r.met1_um2:.2f} ({100 * r.share:.1f} %) | built |")
        else:
            out.append(f"| {r.name} | {r.transistors} | - | {r.cpu_s:.0f} | - | not built |")
    return out


def read_before(path: Path) -> dict[str, dict]:
    """cell -> {sites, cpu, met1, share, result} from a report's 'before' table (the rows under
    BEFORE_HEAD); a line of that table that does not parse is an error naming file and line."""
    out: dict[str, dict] = {}
    lines = path.read_text().splitlines()
    try:
        start = lines.index(BEFORE_HEAD) + 2
    except ValueError:
        raise ValueError(f"{path}: no table headed {BEFORE_HEAD!r}") from None
    for i in range(start, len(lines)):
        ln = lines[i]
        if not ln.startswith("|"):
            break
        m = re.fullmatch(r"\| (\S+) \| (\d+) \| (\d+|-) \| (\d+|>\d+) \| (?:([\d.]+) \(([\d.]+) %\)|-) \| "
                         r"(built|not built[^|]*) \|", ln)
        if not m:
            raise ValueError(f"{path}:{i + 1}: unreadable row {ln!r}")
        out[m[1]] = dict(transistors=int(m[2]), sites=None if m[3] == "-" else int(m[3]), cpu=m[4],
                         met1=float(m[5]) if m[5] else None, share=float(m[6]) if m[6] else None,
                         result=m[7])
    return out


# ------------------------------------------------------------------ the report

def _attempts(rep: EngineReport) -> str:
    return "; ".join(f"{s} {st} {stat} {sec:.1f}" for s, st, stat, sec in rep.attempts)


def _was(b: dict | None) -> tuple[str, str, str]:
    if b is None:
        return "-", "-", "-"
    sites = str(b["sites"]) if b["sites"] else b["result"]
    met1 = f"{b['met1']:.2f} ({b['share']:.1f} %)" if b["met1"] is not None else "-"
    return sites, b["cpu"], met1


def write_report(rows: list[CaseRow], path: Path, before: dict | None = None,
                 before_note: str = "", head: str = "") -> None:
    before = before or {}
    s = spec.load().cells
    lines = ["# Engine report", ""] + ([head, ""] if head else []) + [
        "CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track "
        "assignment -> drawing (`amrail.engine`); built, checked and reported by "
        "`python -m amrail.engine_report` (`make engine`), each CDL in a process of its own, "
        "its CPU seconds from `getrusage` there. Packing puts each gate contact in a "
        f"channel the engine may use ({', '.join(ENGINE_CHANNELS)}; docs/template.md), a column "
        "holding an nfet and a pfet in the middle one; when such a packing does not route, the same "
        "width is tried with gate columns joined in poly to a same-net neighbour as well ('joined'), "
        "then staggered as well ('staggered': a column of one finger may put its pad in the other "
        f"row's hole, {', '.join(HOLE_CHANNELS)}; a paired column beyond its finger in any of "
        f"{', '.join(PAIRED_CHANNELS)}), then with every contact in the middle "
        "channel ('middle'), before a site is added (`engine.PACKINGS`). Track assignment is guided (`route/guided.py`): a "
        f"negotiated-congestion maze router (`route/maze.py`) finds a tree per net and keeps an access "
        f"point per pin free, first holding each pin's point ({maze.MAX_ROUNDS} rounds), then, when "
        f"that gives no routing on a cell too wide for the full model, looking for one after each round "
        f"({maze.AFTER_ROUNDS} rounds); then the z3 model assigns the tracks with every rule "
        "inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count "
        f"within {z3assign.DESCENT_RLIMIT // 10 ** 6}M resource units; when the maze leaves conflicts "
        f"or no corridor is satisfiable, the full model decides (up to {JOINT_MAX_SITES} sites). "
        "A signal pin's LEF port is its net's li1 (bars, as hs); the router keeps one access point "
        "of each pin free for the block router's via stack. A gate column whose gate net is its left "
        "neighbour's may join it by a poly bar and take no contact of its own (docs/template.md, "
        "'Gates joined in poly').", "",
        "| cell | T | sites | before: sites | CPU s | before: CPU s | signal met1 um^2 (share) "
        "| before: signal met1 | placement (density) | attempts (sites stage status s) | router "
        f"| gate contacts {' / '.join(CHANNELS)} | gates / site (hs median) | checks |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    hs = density.hs_medians()
    for r in rows:
        bs, bc, bm = _was(before.get(r.name))
        if r.rep is None:
            why = r.why.split("\n")[0].replace("|", "/")
            lines.append(f"| {r.name} | {r.transistors} | NOT BUILT | {bs} | {r.cpu_s:.0f} | {bc} | - | {bm} "
                         f"| | {why} | | | | |")
            continue
        rep = r.rep
        ch = " / ".join(str(rep.channels.get(k, 0)) for k in CHANNELS)
        med = hs.get(density.bucket(r.gates)) if r.gates else None
        dens = f"{r.gates / rep.sites:.2f} ({med[0]:.2f})" if med else f"{r.gates / max(1, rep.sites):.2f}"
        lines.append(f"| {r.name} | {r.transistors} | {rep.sites} | {bs} | {r.cpu_s:.0f} | {bc} "
                     f"| {r.met1_um2:.2f} ({100 * r.share:.1f} %) | {bm} "
                     f"| {rep.place_method} ({rep.place_density}) | {_attempts(rep)} | {rep.router} "
                     f"| {ch} | {dens} | {r.check} |")
    lines += ["", "T: transistors in the CDL. Gates = transistor fingers (separate poly-over-diffusion "
              "regions), counted the same way in the hs GDS. Signal met1: merged met1 between the rails "
              f"(y {density.INNER_Y[0] / 1000:.3f} to {density.INNER_Y[1] / 1000:.3f}) and its share of "
              f"that inner area; targets (spec.toml [cells]): none under {s.met1_small_transistors} "
              f"transistors, at most {100 * s.met1_share_max:.0f} % of the inner area above."]
    if before_note:
        lines += ["", before_note]
    failed = [r for r in rows if r.rep is None]
    if failed:
        lines += ["", "## Why the cells not built were not", ""]
        for r in failed:
            lines += [f"### {r.name}", "", r.why.replace("\n/", "\n|").strip(), ""]
    lines += ["", f"Built: {len(rows) - len(failed)} of {len(rows)}; retries: "
              f"{sum(1 for r in rows if r.rep and r.rep.retries)} cells needed at least one."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


REPORT_HEAD = "| cell | T | sites | before: sites | CPU s |"


def read_results(path: Path) -> dict[str, dict]:
    """cell -> {built, sites, checks} from a report of :func:`write_report` (its main table);
    a row that does not parse is an error naming file and line."""
    lines = Path(path).read_text().splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.startswith(REPORT_HEAD)), None)
    if start is None:
        raise ValueError(f"{path}: no table headed {REPORT_HEAD!r}")
    if start + 1 >= len(lines) or not re.fullmatch(r"\|[-:| ]*-[-:| ]*", lines[start + 1].strip()):
        raise ValueError(f"{path}:{start + 2}: the table's head is not followed by its |---| line")
    out = {}
    for i in range(start + 2, len(lines)):
        ln = lines[i]
        if not ln.startswith("|"):
            break
        f = [c.strip() for c in ln.strip("|").split("|")]
        if len(f) != 14 or not (f[2] == "NOT BUILT" or f[2].isdigit()):
            raise ValueError(f"{path}:{i + 1}: unreadable row {ln[:120]!r}")
        out[f[0]] = dict(built=f[2] != "NOT BUILT", sites=int(f[2]) if f[2].isdigit() else None,
                         checks=f[13], why=f[9])
    return out


def main(argv=None) -> int:
    from .writer.gds import write_gds
    ap = argparse.ArgumentParser(prog="python -m amrail.engine_report")
    ap.add_argument("cdl", nargs="+")
    ap.add_argument("--out", type=Path, default=Path("build/engine"))
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--before", type=Path, default=None,
                    help="a report whose 'before' table is set beside each cell's figures")
    ap.add_argument("--before-table", type=Path, default=None,
                    help="write this run's figures as a 'before' table to this file")
    ap.add_argument("--check", action="store_true",
                    help="also run Magic/KLayout DRC (between taps, hs abutment array), LVS and "
                         "OpenROAD pin access")
    ap.add_argument("--head", default="", help="a line under the report's title (the command and commit)")
    ap.add_argument("--jobs", type=int, default=1, help="CDLs built at once, one process each")
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    rows, built, rc = [], [], 0
    paths = [Path(p) for p in a.cdl]
    if a.jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=a.jobs) as ex:
            results = list(ex.map(build, paths))
    else:
        results = [build(p) for p in paths]
    for p, (row, d) in zip(paths, results):
        rows.append(row)
        if d is None:
            print(f"{p}: NOT BUILT: {row.why}", file=sys.stderr)
            rc = 1
            continue
        write_gds([d], a.out / f"{d.name}.gds")
        print(f"{row.rep.line()}, {row.cpu_s:.0f} CPU s")
        built.append((d, Path(p)))
    if a.check and built:
        from .verify.engine_cells import verify, pin_access_of
        checks = verify(built, a.out / "check")
        pins = pin_access_of(built, a.out / "pins")
        for r in rows:
            if r.rep is None:
                continue
            c = checks[r.name]
            pa = pins.get(r.name, ["not run"])
            r.check = c.line() + (", pin access: every pin" if not pa else f", pin access: {'; '.join(pa)}")
            print(f"{r.name}: {r.check}")
            rc |= bool(c.failures()) or bool(pa)
    if a.before_table:
        a.before_table.write_text("\n".join(before_table(rows)) + "\n")
    if a.report:
        before = read_before(a.before) if a.before else None
        note = (f"Before: the figures of `{a.before}` (its own head names the commit and the command)."
                if a.before else "")
        write_report(rows, a.report, before, note, a.head)
    return rc


if __name__ == "__main__":
    sys.exit(main())
