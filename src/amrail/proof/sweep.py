"""The PCell sweep: every instance drawn in a tap harness, checked by Magic
drc(full) and the kit's KLayout deck, extracted by Magic (from GDS and from
the saved .mag, which must agree) and compared by netgen with a schematic
generated from the PCell parameters.

    python -m amrail.proof.sweep --out build/sweep --jobs 8 --report reports/pcell_sweep.md
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..pcell.fet import FetParams
from ..verify import klayout_drc, lvs as lvs_mod
from ..verify.magic_batch import run_batch
from ..verify.tools import revision
from ..verify.markers import klayout_boxes
from ..writer.gds import cell_name, new_library, to_cell
from .harness import harness
from .schematic import harness_schematic

NFET_W = (0.36, 0.42, 0.65, 1.0, 1.5, 2.0)
PFET_W = (0.42, 0.65, 1.0, 1.5, 2.0)
NFET_L = (0.15, 0.5)
PFET_L = (0.15, 0.5, 1.0)
FINGERS = (1, 2, 3, 4, 5, 6)
DEPTHS = (1, 2, 3)
PITCH_NM = 12000        # instance pitch in the KLayout container


@dataclass
class Instance:
    name: str
    devices: list[FetParams]


@dataclass
class Outcome:
    name: str
    magic_gds: int = -1
    magic_mag: int = -1
    klayout: int = -1
    mag_equal: bool = False
    lvs_ok: bool = False
    devices_ok: bool = False
    negative_caught: bool | None = None
    notes: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return (self.magic_gds == 0 and self.magic_mag == 0 and self.klayout == 0
                and self.mag_equal and self.lvs_ok and self.devices_ok
                and self.negative_caught in (None, True))


def instances() -> list[Instance]:
    """W x L x fingers for each device, stack depth and gate side cycled,
    plus contact subsets and shared-diffusion (series) pairs."""
    out: list[Instance] = []
    k = 0
    for dev, ws, ls in (("nfet_01v8", NFET_W, NFET_L), ("pfet_01v8", PFET_W, PFET_L)):
        for w, l, nf in itertools.product(ws, ls, FINGERS):
            depth = DEPTHS[k % 3]
            gate = "above" if (k // 3) % 2 == 0 else "below"
            k += 1
            p = FetParams(dev, w, l, nf, gate=gate, depth=depth)
            out.append(Instance(f"sw_{dev[0]}_w{w:g}_l{l:g}_nf{nf}_d{depth}".replace(".", "p"), [p]))
    for dev in ("nfet_01v8", "pfet_01v8"):
        w = 0.42 if dev[0] == "p" else 0.36
        # every other strip contacted: fingers become series pairs
        for nf in (2, 4):
            con = tuple(i % 2 == 0 for i in range(nf + 1))
            out.append(Instance(f"sw_{dev[0]}_alt_nf{nf}",
                                [FetParams(dev, w, 0.15, nf, contacts=con, depth=2)]))
        # two devices sharing an uncontacted strip (series), and a contacted one
        for shared_con in (False, True):
            a = FetParams(dev, 0.65, 0.15, 1, share_right=True, contacts=(True, shared_con),
                          gate="above", gate_gap=0.2)
            b = FetParams(dev, 0.65, 0.15, 2, share_left=True, contacts=(shared_con, True, True),
                          gate="below", gate_gap=0.2, depth=1)
            out.append(Instance(f"sw_{dev[0]}_share_c{int(shared_con)}", [a, b]))
    return out


_DEV = re.compile(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s.*?\bw=([\d.e+-]+).*?\bl=([\d.e+-]+)", re.M)


def device_census(spice: str) -> list[tuple[str, float, float]]:
    return sorted((m, round(float(w), 3), round(float(l), 3)) for m, w, l in _DEV.findall(spice))


def expected_census(inst: Instance) -> list[tuple[str, float, float]]:
    return sorted((p.model, p.w, p.l) for p in inst.devices for _ in range(p.nf))


def run_chunk(idx: int, chunk: list[Instance], gds: Path, out: Path,
              negative: bool) -> list[Outcome]:
    wd = out / f"chunk{idx:02d}"
    names = [cell_name(i.name) for i in chunk]
    res_gds = run_batch(gds, names, wd / "ext_gds", save_mag=wd / "mag")
    res_mag = run_batch(wd / "mag", names, wd / "ext_mag")
    kl = klayout_drc.drc(gds, f"amrail__sweep_chunk{idx:02d}", wd / "klayout")
    boxes = klayout_boxes(kl.report)
    if kl.count and not boxes:
        raise RuntimeError(f"chunk {idx}: {kl.count} KLayout markers but none could be placed")
    outs = []
    for j, inst in enumerate(chunk):
        n = names[j]
        o = Outcome(inst.name)
        o.magic_gds = res_gds[n].drc_count
        o.magic_mag = res_mag[n].drc_count
        if o.magic_gds:
            o.notes.append(f"magic: {res_gds[n].drc_by_rule}")
        x0, x1 = j * PITCH_NM / 1000, (j + 1) * PITCH_NM / 1000
        mine = [r for r, b in boxes if x0 <= (b[0] + b[2]) / 2 < x1]
        o.klayout = len(mine)
        if mine:
            o.notes.append(f"klayout: {sorted(set(mine))}")
        t_gds = res_gds[n].netlist.read_text()
        t_mag = res_mag[n].netlist.read_text()
        strip = lambda t: [ln for ln in t.splitlines() if not ln.startswith("*")]
        o.mag_equal = strip(t_gds) == strip(t_mag) and o.magic_gds == o.magic_mag
        o.devices_ok = device_census(t_gds) == expected_census(inst)
        if not o.devices_ok:
            o.notes.append(f"census {device_census(t_gds)} != {expected_census(inst)}")
        h = harness(inst.name, inst.devices)
        sch = wd / "sch" / f"{n}.spice"
        sch.parent.mkdir(parents=True, exist_ok=True)
        sch.write_text(harness_schematic(h, n))
        # port_order=False: a harness is a test layout of terminals, never instantiated by position
        r = lvs_mod.lvs(res_gds[n].netlist, n, sch, n, wd / "lvs", port_order=False)
        o.lvs_ok = r.ok
        if not r.ok:
            o.notes.append(f"lvs: {r.summary}")
        if negative and j == 0:
            bad = wd / "sch" / f"{n}_badw.spice"
            p0 = inst.devices[0]
            bad.write_text(harness_schematic(h, n, w_override=round(p0.w + 0.05, 3)))
            rb = lvs_mod.lvs(res_gds[n].netlist, n, bad, n, wd / "lvs_bad", port_order=False)
            o.negative_caught = not rb.ok
        outs.append(o)
    return outs


def build(insts: list[Instance], chunks: list[list[Instance]], gds: Path) -> None:
    lib = new_library()
    cells = {}
    for inst in insts:
        c = to_cell(harness(inst.name, inst.devices).drawing)
        lib.add(c)
        cells[inst.name] = c
    for idx, chunk in enumerate(chunks):
        top = gdstk.Cell(f"amrail__sweep_chunk{idx:02d}")
        for j, inst in enumerate(chunk):
            top.add(gdstk.Reference(cells[inst.name], (j * PITCH_NM / 1000, 0)))
        lib.add(top)
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))


def sweep(out: Path, jobs: int, limit: int | None = None, log=print) -> tuple[list[Outcome], float]:
    t0 = time.perf_counter()
    insts = instances()[:limit] if limit else instances()
    nchunks = max(1, min(len(insts), jobs * 2))
    chunks = [insts[i::nchunks] for i in range(nchunks)]
    gds = out / "sweep.gds"
    build(insts, chunks, gds)
    log(f"sweep: {len(insts)} instances in {nchunks} chunks on {jobs} workers")
    results: list[Outcome] = []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run_chunk, i, c, gds, out, True) for i, c in enumerate(chunks)]
        for k, f in enumerate(futs):
            results += f.result()
            log(f"  chunk {k + 1}/{nchunks} done ({time.perf_counter() - t0:.0f} s)")
    return results, time.perf_counter() - t0


def report(results: list[Outcome], seconds: float, jobs: int) -> str:
    n = len(results)
    row = lambda k, v: f"| {k} | {v} |"
    neg = [r.negative_caught for r in results if r.negative_caught is not None]
    lines = [
        "# PCell sweep", "",
        "Written by `make sweep` (`python -m amrail.proof.sweep`) at commit "
        f"{revision(ignore=['reports/pcell_sweep.md'])}, from its own run.", "",
        "| measure | value |", "|---|---|",
        row("instances (W x L x fingers, depth 1-3, contact subsets, shared diffusion)", n),
        row("Magic drc(full) clean, from GDS", sum(r.magic_gds == 0 for r in results)),
        row("Magic drc(full) clean, from .mag", sum(r.magic_mag == 0 for r in results)),
        row("KLayout sky130A_mr.drc (feol, beol, offgrid) clean", sum(r.klayout == 0 for r in results)),
        row(".mag and GDS give the same DRC count and netlist", sum(r.mag_equal for r in results)),
        row("extracted devices = requested model, W, L, finger count", sum(r.devices_ok for r in results)),
        row("netgen LVS match, no property errors", sum(r.lvs_ok for r in results)),
        row("wrong-W schematics caught by netgen", f"{sum(neg)} of {len(neg)}"),
        row("all checks pass", sum(r.clean for r in results)),
        row("wall time", f"{seconds:.0f} s"),
        row("parallelism", f"{jobs} workers; one Magic session per chunk for DRC, extraction and "
                           f".mag save, one for the .mag re-check, one KLayout run per chunk"),
        "",
    ]
    bad = [r for r in results if not r.clean]
    if bad:
        lines += ["## Failing instances", ""] + [f"- {r.name}: {'; '.join(r.notes)}" for r in bad] + [""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=Path("build/sweep"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--limit", type=int, default=None)
    ap.add_argument("--report", type=Path, default=None)
    a = ap.parse_args(argv)
    results, secs = sweep(a.out, a.jobs, a.limit)
    text = report(results, secs, a.jobs)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    return 0 if all(r.clean for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
