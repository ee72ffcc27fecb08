"""The per-cell layout check chain: every registered cell rebuilt from source, checked by Magic
drc(full) and the kit's KLayout deck (feol, beol, offgrid) between tap cells and in an abutment
array (itself, mirrored, flipped second row, sky130_fd_sc_hs neighbours and taps), netgen LVS of
its Magic extraction against ``cells/<name>.cdl`` (or, for cells without devices, a stated
connectivity test), and a KLayout XOR against every sky130_fd_sc_hs cell of the same width.

    python -m amrail.verify.chain --out build/check [--jobs N] [--report reports/check_chain.md]

Tools run few times: one Magic session per chunk of cells for the lone cells (extraction) and the
between-taps arrays, one per chunk for the abutment arrays, one KLayout run over a container holding
every array (markers attributed per array by position), one netgen run per cell.  The container
also holds negative controls (a cell with a too-narrow li1 shape, two cells 0.1 um apart) that
both DRC tools must flag, and a kit-only control array that both must pass; a wrong-W schematic
must fail LVS.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..cells.registry import CellDef, all_cells
from ..writer.gds import cell_name, new_library, to_cell
from . import klayout_drc, layers, lvs as lvs_mod, markers, rows, xor
from .magic import SHORTED_BY_DESIGN
from .magic_batch import run_batch
from .tools import revision

CDL_DIR = Path(__file__).resolve().parents[3] / "cells"
NEG_INTERNAL = rows.CHECK_PREFIX + "neg_internal"
NEG_GAP = rows.CHECK_PREFIX + "neg_gap"
HS_CONTROL = rows.CHECK_PREFIX + "hs_reference"
NEG_CELL = "amrail__neg_li"
BAD_LI = ((0.50, 1.00), (0.60, 1.50))      # li1 0.10 wide (li.1: 0.17), inside the cell
LONE_EXPECTED = {"nwell.4", "LU.2", "LU.3"}   # what Magic reports on a cell without taps
_SUSPICIOUS = re.compile(r"Unknown layer|couldn't be read|Failure to read", re.I)
STAGES = ("DRC between taps (Magic, + extraction)", "DRC arrays (Magic)",
          "DRC all arrays (KLayout, one run)", "LVS / stated tests (netgen)", "XOR vs hs (klayout.db)")


def jobs_default() -> int:
    return max(1, int(os.environ.get("AMRAIL_JOBS", len(os.sched_getaffinity(0)))))


# ------------------------------------------------------------------ .ext connectivity


def ext_nets(ext: str | Path) -> dict[str, str]:
    """name -> representative of its net, from a Magic ``.ext`` file (ports, nodes, substrate,
    ``equiv`` lines)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for line in Path(ext).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] in ("port", "node", "substrate") and len(tok) > 1:
            find(tok[1].strip('"'))
        elif tok[0] == "equiv" and len(tok) >= 3:
            a, b = find(tok[1].strip('"')), find(tok[2].strip('"'))
            parent[a] = b
    return {n: find(n) for n in list(parent)}


def ext_devices(ext: str | Path) -> int:
    return sum(1 for ln in Path(ext).read_text().splitlines()
               if ln.split()[:1] and ln.split()[0] in ("device", "fet"))


def ext_ports(ext: str | Path) -> list[str]:
    """The ports of a Magic ``.ext`` file in their order (Magic numbers them; shorted ports
    keep their own lines here, unlike the SPICE written from it).  ValueError naming the file
    and line for a port line it cannot read."""
    ports = []
    for n, line in enumerate(Path(ext).read_text().splitlines(), 1):
        tok = line.split()
        if tok[:1] == ["port"]:
            if len(tok) < 3 or not tok[2].isdigit() or not tok[1].startswith('"'):
                raise ValueError(f"{ext}:{n}: cannot read the port line: {line}")
            ports.append((int(tok[2]), tok[1].strip('"')))
    return [p for _, p in sorted(ports)]


def stated_test(kind: str, ext: Path, spice: Path, schematic: Path) -> tuple[bool, list[str]]:
    """The test for a cell without logic: tap (VPWR=VPB, VGND=VNB, VPWR!=VGND, no devices) or
    fill (no devices, VPWR, VGND, VPB, VNB four distinct nets); for both, the layout's ports
    in the order of the ``.SUBCKT`` line of ``schematic`` (netgen, which checks that order for
    every other cell, does not compare cells without devices)."""
    from ..cdl import subckt_ports
    nets = ext_nets(ext)
    notes: list[str] = []
    cell = Path(ext).stem
    order = lvs_mod.port_order_problem(ext_ports(ext), list(subckt_ports(schematic, cell)))
    if order:
        notes.append(order)
    ndev = ext_devices(ext) + sum(1 for ln in spice.read_text().splitlines() if ln[:1] and ln[0] in "XxMm")
    if ndev:
        notes.append(f"{ndev} devices extracted, none expected")
    missing = [p for p in ("VPWR", "VGND", "VPB", "VNB") if p not in nets]
    if missing:
        notes.append(f"no net named {missing} in the extraction")
        return False, notes
    same = lambda a, b: nets[a] == nets[b]
    if kind == "tap":
        if not same("VPWR", "VPB"):
            notes.append("VPWR not tied to VPB")
        if not same("VGND", "VNB"):
            notes.append("VGND not tied to VNB")
        if same("VPWR", "VGND"):
            notes.append("VPWR shorted to VGND")
    elif kind == "fill":
        groups = {}
        for p in ("VPWR", "VGND", "VPB", "VNB"):
            groups.setdefault(nets[p], []).append(p)
        for g in groups.values():
            if len(g) > 1:
                notes.append(f"rails not distinct: {'='.join(g)}")
    else:
        raise ValueError(f"no stated test for kind {kind}")
    return not notes, notes


# ------------------------------------------------------------------ results


# The port pairs a cell kind shorts by design (verify.magic.SHORTED_BY_DESIGN): the tap ties
# each well to its rail; every other cell keeps its ports apart.
SHORTED_EXPECTED = {"tap": SHORTED_BY_DESIGN["amrail__tap"]}


@dataclass
class CellReport:
    name: str                                   # registered name (no prefix)
    kind: str
    magic_lone: dict[str, int] = field(default_factory=dict)     # informative only
    magic_taps: dict[str, int] | None = None
    magic_abut: dict[str, int] | None = None
    klayout_taps: dict[str, int] | None = None
    klayout_abut: dict[str, int] | None = None
    klayout_where: list[str] = field(default_factory=list)      # "rule @ array row x: cells"
    lvs_ok: bool | None = None                  # None: not applicable (stated test instead)
    lvs_summary: str = ""
    lvs_report: Path | None = None
    stated_ok: bool | None = None
    stated_notes: list[str] = field(default_factory=list)
    xor: xor.XorResult | None = None
    pins: list[str] | None = None               # pin shapes off their drawing (verify.pins)
    shorted: tuple = ()                         # port pairs Magic found electrically shorted

    def failures(self) -> list[str]:
        f = []
        if self.pins is None:
            f.append("pin shapes on their drawing: not run")
        elif self.pins:
            f.append("pin shapes off their drawing: " + "; ".join(self.pins))
        if set(self.shorted) != SHORTED_EXPECTED.get(self.kind, set()):
            f.append(f"ports electrically shorted: {list(self.shorted)} (expected "
                     f"{sorted(SHORTED_EXPECTED.get(self.kind, set()))})")
        for label, d in (("Magic between taps", self.magic_taps), ("Magic abutment", self.magic_abut),
                         ("KLayout between taps", self.klayout_taps),
                         ("KLayout abutment", self.klayout_abut)):
            if d is None:
                f.append(f"{label}: not run")
            elif d:
                f.append(f"{label}: {dict(sorted(d.items()))}")
        unexpected = set(self.magic_lone) - LONE_EXPECTED
        if unexpected:
            f.append(f"Magic lone cell: unexpected rules {sorted(unexpected)}")
        if self.kind in ("tap", "fill"):
            if not self.stated_ok:
                f.append(f"stated {self.kind} test: {'; '.join(self.stated_notes) or 'not run'}")
        elif not self.lvs_ok:
            f.append(f"LVS: {self.lvs_summary or 'not run'}")
        if self.xor is None:
            f.append("XOR: not run")
        elif self.xor.any_equal:
            f.append(f"XOR: equal to {list(self.xor.equal)}")
        return f

    @property
    def clean(self) -> bool:
        return not self.failures()


@dataclass
class ChainResult:
    cells: dict[str, CellReport]
    stages: dict[str, list[float]]              # stage -> [wall s, summed tool s, runs]
    total_seconds: float
    jobs: int
    controls: dict[str, bool]
    control_notes: list[str]
    orphans: list[tuple[str, tuple]]            # KLayout markers no array claims
    unknown_layers: set[tuple[int, int]]
    check_gds: Path
    library_gds: Path

    @property
    def clean(self) -> bool:
        return (all(c.clean for c in self.cells.values()) and all(self.controls.values())
                and not self.orphans and not self.unknown_layers)


class _Stages:
    def __init__(self):
        self.lock = threading.Lock()
        self.data: dict[str, list[float]] = {s: [float("inf"), 0.0, 0.0, 0] for s in STAGES}

    def timed(self, stage: str, fn, *a, **kw):
        t0 = time.perf_counter()
        try:
            return fn(*a, **kw)
        finally:
            t1 = time.perf_counter()
            with self.lock:
                d = self.data[stage]
                d[0], d[1], d[2], d[3] = min(d[0], t0), max(d[1], t1), d[2] + t1 - t0, d[3] + 1

    def table(self) -> dict[str, list[float]]:
        return {s: ([d[1] - d[0], d[2], d[3]] if d[3] else [0.0, 0.0, 0]) for s, d in self.data.items()}


# ------------------------------------------------------------------ the chain


def negative_controls(inv: gdstk.Cell, tap: gdstk.Cell) -> tuple[list[gdstk.Cell], dict]:
    """Two arrays both DRC tools must flag: a copy of ``inv`` with a 0.10 um li1 shape between
    taps, and ``inv`` twice with a 0.1 um gap."""
    bad = inv.copy(NEG_CELL)
    bad.add(gdstk.rectangle(*BAD_LI, layer=67, datatype=20))
    rec: dict[str, list[rows.Placed]] = {NEG_INTERNAL: [], NEG_GAP: []}
    a1 = rows.between_taps(bad, tap, NEG_INTERNAL, rec[NEG_INTERNAL])
    a2 = gdstk.Cell(NEG_GAP)
    x = rows.place_row(a2, [rows.Item(tap), rows.Item(inv)], 0, record=rec[NEG_GAP])
    rows.place_row(a2, [rows.Item(inv), rows.Item(tap)], 0, x0=round(x + 0.1, 3), record=rec[NEG_GAP])
    return [a1, a2], rec


CELLS_PER_SESSION = 4      # below this, Magic's start-up outweighs the parallel gain


def _chunks(items: list, n: int) -> list[list]:
    n = max(1, min(n, -(-len(items) // CELLS_PER_SESSION)))
    return [items[i::n] for i in range(n)]


def run(out: str | Path, jobs: int | None = None, names: list[str] | None = None,
        log=lambda *_: None) -> ChainResult:
    """Run the chain over all registered cells (or ``names``) into ``out``."""
    t_start = time.perf_counter()
    jobs = jobs or jobs_default()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    defs: list[CellDef] = [c for c in all_cells() if names is None or c.name in names]
    if names is not None and len(defs) != len(set(names)):
        raise KeyError(f"unknown cells: {sorted(set(names) - {c.name for c in defs})}")
    by_name = {c.name: c for c in all_cells()}
    # rebuild from source
    gcells = {c.name: to_cell(c.draw()) for c in defs}
    tap = gcells.get("tap") or to_cell(by_name["tap"].draw())
    inv = gcells.get("inv_1") or to_cell(by_name["inv_1"].draw())
    lib = new_library()
    for c in gcells.values():
        lib.add(c)
    library_gds = out / "cells.gds"
    lib.write_gds(str(library_gds))
    extra, extra_rec = negative_controls(inv, tap)
    hs = rows.load_hs()
    cs = rows.check_set(list(gcells.values()), tap, hs, extra=extra, extra_placed=extra_rec)
    # the negative controls reference inv (and tap) as well: same objects, so no name clash
    check_gds = rows.write(cs, out / "check.gds")
    unknown = layers.unknown_layers(check_gds)
    log(f"chain: {len(defs)} cells, {len(cs.boxes)} arrays -> {check_gds}")

    st = _Stages()
    chunks = _chunks([cell_name(c.name) for c in defs], jobs)
    # the negative LVS control's cell: the first with transistors and a hand CDL
    control = next((cell_name(c.name) for c in defs if c.kind in ("logic", "domino")), None)
    lone: dict = {}
    taps_res: dict = {}
    abut_res: dict = {}
    lvs_res: dict[str, tuple] = {}
    pins_res: dict[str, tuple] = {}
    neg_lvs: dict[str, bool] = {}
    notes: list[str] = []

    def magic_log_check(wd: Path) -> None:
        bad = [ln for ln in (wd / "batch.log").read_text(errors="replace").splitlines()
               if _SUSPICIOUS.search(ln)]
        if bad:
            notes.append(f"Magic log {wd}: {bad[0]}")

    def lvs_cell(n: str, wd: Path) -> None:
        d = by_name[n.removeprefix("amrail__")]
        ext, spice = wd / f"{n}.ext", wd / f"{n}.spice"
        if d.kind in ("tap", "fill"):
            lvs_res[n] = ("stated",) + stated_test(d.kind, ext, spice, CDL_DIR / f"{d.name}.cdl")
            return
        cdl = CDL_DIR / f"{d.name}.cdl"
        if not cdl.is_file():
            lvs_res[n] = ("lvs", False, f"no schematic {cdl}", None)
            return
        r = lvs_mod.lvs(spice, n, cdl, n, out / "lvs")
        lvs_res[n] = ("lvs", r.ok, r.summary, r.report)

    def task_taps(i: int, chunk: list[str]) -> None:
        wd = out / f"magic_taps{i:02d}"
        arrs = [cs.arrays[n].taps for n in chunk]
        res = st.timed(STAGES[0], run_batch, check_gds, chunk + arrs, wd)
        magic_log_check(wd)
        for n in chunk:
            lone[n] = res[n].drc_by_rule
            taps_res[n] = res[cs.arrays[n].taps].drc_by_rule
            pins_res[n] = (res[n].pins, res[n].shorted)
        for n in chunk:
            st.timed(STAGES[3], lvs_cell, n, wd)
        if control in chunk:   # negative LVS control: a wrong W must fail
            n = control
            cdl = (CDL_DIR / f"{n.removeprefix('amrail__')}.cdl").read_text()
            bad = re.sub(r"(?i)\bW=([\d.]+)", lambda m: f"W={float(m.group(1)) + 0.05:.2f}", cdl, count=1)
            p = out / "lvs_neg" / f"{n}.cdl"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(bad)
            r = st.timed(STAGES[3], lvs_mod.lvs, wd / f"{n}.spice", n, p, n, out / "lvs_neg")
            neg_lvs[n] = not r.ok

    def task_abut(i: int, chunk: list[str]) -> None:
        wd = out / f"magic_abut{i:02d}"
        arrs = [cs.arrays[n].abut for n in chunk]
        if i == 0:
            arrs += [HS_CONTROL, NEG_INTERNAL, NEG_GAP]
        res = st.timed(STAGES[1], run_batch, check_gds, arrs, wd)
        magic_log_check(wd)
        for a in arrs:
            abut_res[a] = res[a].drc_by_rule

    kl: dict = {}

    def task_klayout() -> None:
        r = st.timed(STAGES[2], klayout_drc.drc, check_gds, cs.container, out / "klayout",
                     threads=1)
        kl["result"] = r
        kl["boxes"] = markers.klayout_boxes(r.report)

    xr: dict = {}

    def task_xor() -> None:
        xr.update(st.timed(STAGES[4], xor.xor_against_hs, library_gds, [cell_name(c.name) for c in defs]))

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(task_klayout)]
        futs += [ex.submit(task_taps, i, c) for i, c in enumerate(chunks)]
        futs += [ex.submit(task_abut, i, c) for i, c in enumerate(chunks)]
        futs.append(ex.submit(task_xor))
        for f in futs:
            f.result()

    per, orphans = markers.attribute(kl["boxes"], cs.owner)

    cells: dict[str, CellReport] = {}
    for d in defs:
        n = cell_name(d.name)
        a = cs.arrays[n]
        r = CellReport(d.name, d.kind, magic_lone=lone.get(n, {}),
                       magic_taps=taps_res.get(n), magic_abut=abut_res.get(a.abut),
                       klayout_taps=per.get(a.taps, {}), klayout_abut=per.get(a.abut, {}),
                       xor=xr.get(n))
        if n in pins_res:
            r.pins, r.shorted = pins_res[n]
        for rule, b in kl["boxes"]:
            cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
            o = cs.owner(cx, cy)
            if o in (a.taps, a.abut):
                r.klayout_where.append(f"{rule} @ {o.removeprefix(rows.CHECK_PREFIX)} {cs.where(o, cx, cy)}")
        kind_res = lvs_res.get(n)
        if kind_res and kind_res[0] == "stated":
            r.stated_ok, r.stated_notes = kind_res[1], kind_res[2]
        elif kind_res:
            r.lvs_ok, r.lvs_summary, r.lvs_report = kind_res[1], kind_res[2], kind_res[3]
        cells[d.name] = r

    controls = {
        "Magic flags a 0.10 um li1 inside a cell between taps": bool(abut_res.get(NEG_INTERNAL)),
        "Magic flags two cells 0.1 um apart": bool(abut_res.get(NEG_GAP)),
        "KLayout flags a 0.10 um li1 inside a cell between taps": bool(per.get(NEG_INTERNAL)),
        "KLayout flags two cells 0.1 um apart": bool(per.get(NEG_GAP)),
        "kit-only control array clean in Magic": abut_res.get(HS_CONTROL) == {},
        "kit-only control array clean in KLayout": not per.get(HS_CONTROL),
        "netgen fails a wrong-W schematic": bool(neg_lvs) and all(neg_lvs.values()),
    }
    control_notes = list(notes)
    if abut_res.get(HS_CONTROL):
        control_notes.append(f"Magic on kit-only array: {abut_res[HS_CONTROL]}")
    if per.get(HS_CONTROL):
        control_notes.append(f"KLayout on kit-only array: {per[HS_CONTROL]}")
    if notes:
        controls["tool logs free of unknown-layer / read failures"] = False
    return ChainResult(cells, st.table(), time.perf_counter() - t_start, jobs, controls,
                       control_notes, orphans, unknown, check_gds, library_gds)


# ------------------------------------------------------------------ report


def _fmt(d: dict | None) -> str:
    if d is None:
        return "not run"
    return "0" if not d else ", ".join(f"{k}:{v}" for k, v in sorted(d.items()))


def report(res: ChainResult) -> str:
    L = ["# Per-cell layout check chain", "",
         "Written by `python -m amrail.verify.chain --report reports/check_chain.md` (`make check`) "
         f"at commit {revision(ignore=['reports/check_chain.md'])}, from its own run.", "",
         "## Stage wall times", "",
         "| stage | wall (first start to last end) | summed tool time | runs |", "|---|---|---|---|"]
    for s, (wall, tot, n) in res.stages.items():
        L.append(f"| {s} | {wall:.1f} s | {tot:.1f} s | {int(n)} |")
    L += [f"| **total** | {res.total_seconds:.1f} s | | {res.jobs} workers |", "",
          "Stages overlap: the Magic sessions, the KLayout run and the XOR share one pool of "
          f"{res.jobs} workers; netgen runs follow the Magic session of their chunk.", "",
          "## Cells", "",
          "| cell | kind | Magic taps | Magic array | KLayout taps | KLayout array | LVS / stated | "
          "XOR: same-width hs cells, equal | verdict |", "|---|---|---|---|---|---|---|---|---|"]
    for c in res.cells.values():
        if c.kind in ("tap", "fill"):
            lv = ("stated test pass" if c.stated_ok else f"stated test FAIL: {'; '.join(c.stated_notes)}")
        else:
            lv = "match" if c.lvs_ok else f"FAIL: {c.lvs_summary}"
        xo = "not run" if c.xor is None else f"{len(c.xor.same_width)}, {list(c.xor.equal) or 'none'}"
        L.append(f"| {c.name} | {c.kind} | {_fmt(c.magic_taps)} | {_fmt(c.magic_abut)} | "
                 f"{_fmt(c.klayout_taps)} | {_fmt(c.klayout_abut)} | {lv} | {xo} | "
                 f"{'pass' if c.clean else 'FAIL'} |")
    L += ["", "## Controls", ""]
    L += [f"- {k}: {'yes' if v else 'NO'}" for k, v in res.controls.items()]
    L += [f"- KLayout markers claimed by no array: {len(res.orphans)}",
          f"- unknown GDS layers in the check GDS: {sorted(res.unknown_layers) or 'none'}"]
    L += [f"- {n}" for n in res.control_notes]
    bad = [c for c in res.cells.values() if not c.clean]
    if bad:
        L += ["", "## Failures", ""]
        for c in bad:
            L.append(f"- **{c.name}**: " + "; ".join(c.failures()))
            where = sorted(set(c.klayout_where))
            for w in where[:12]:
                L.append(f"  - {w}")
            if len(where) > 12:
                L.append(f"  - ... {len(where) - 12} more locations")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("build/check"))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cells", nargs="*", default=None, help="registered names (default: all)")
    ap.add_argument("--report", type=Path, default=None,
                    help="also write the table to this file (e.g. reports/check_chain.md)")
    a = ap.parse_args(argv)
    res = run(a.out, a.jobs, a.cells, log=print)
    text = report(res)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
