"""The amrail demo block: ORFS (sky130hs) place and route of every amrail library cell (the
domino cells in a dense region of their own) with hs cells in the same rows, then the flow's pin
access and detailed-route figures, the region's utilisation, layer, DRC and LVS checks of the
merged GDS.

The flow runs once per test run: under pytest-xdist the first worker that needs it runs it
(conftest.run_once: under a file lock, into build/test_block/<run>/block/<worker>) and the others
load its pickled result.  A flow that stops early (ORFS exits with an error) is kept as such: the
pin-access test still reads its logs, every other test fails with the flow's error.
Every positive check has a negative control that must fail.
"""

from __future__ import annotations

import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from amrail.block import region as region_mod
from amrail.block.check import (BlockCheck, check_block, components, drt_problems, orfs_logs,
                                pin_access, pin_access_problems, read_structural_verilog)
from amrail.cells.registry import all_cells
from amrail.block.flow import CONFIG, DESIGN, REPO, FlowResult, run_flow
from amrail.rules import GRID_NM, R
from amrail.verify import klayout_drc, magic
from amrail.verify.layers import unknown_layers
from amrail.verify.lvs import lvs
from amrail.verify.pin_access import read_report
from amrail.verify.tools import ToolError

from conftest import run_once

# every library cell: the primitives and the domino cells
AMRAIL_CELLS = sorted("amrail__" + c.name for c in all_cells())
DOMINO_CELLS = sorted("amrail__" + c.name for c in all_cells() if c.kind == "domino")

pytestmark = pytest.mark.needs("make", "openroad", "klayout", "magic", "netgen", "$FLOW_HOME",
                               "$PDK_ROOT")


@dataclass
class BlockRun:
    out: Path
    flow: FlowResult | None
    check: BlockCheck | None
    error: str = ""


@pytest.fixture(scope="session")
def block_run():
    """The flow and its checks, once per test run (conftest.run_once) into
    build/test_block/<run>/block/<worker>; runs older than six hours are removed first.  An ORFS
    run that stops is recorded with its error (its logs stay for the pin-access test)."""
    root = REPO / "build" / "test_block"
    root.mkdir(parents=True, exist_ok=True)
    _remove_old_runs(root)

    def flow_and_checks(out):
        try:
            flow = run_flow(out, cores=2, log=lambda *_: None)
        except ToolError as e:
            return BlockRun(Path(out), None, None, str(e))
        return BlockRun(Path(out), flow, check_block(flow, threads=2, log=lambda *_: None))
    return run_once(root, "block", flow_and_checks)


@pytest.fixture(scope="session")
def block(block_run):
    if block_run.flow is None:
        pytest.fail(f"the block flow stopped: {block_run.error}", pytrace=False)
    return block_run.flow, block_run.check


def _remove_old_runs(root: Path, hours: float = 6) -> None:
    """Runs older than ``hours`` are removed; ~0.1 GB each."""
    import time

    for p in root.iterdir():
        if time.time() - p.stat().st_mtime > hours * 3600:
            shutil.rmtree(p, ignore_errors=True) if p.is_dir() else p.unlink(missing_ok=True)


def test_every_amrail_cell_in_final_layout(block):
    flow, chk = block
    assert len(AMRAIL_CELLS) == len(all_cells()) and DOMINO_CELLS
    missing = [c for c in AMRAIL_CELLS if chk.components.get(c, 0) == 0]
    assert not missing, f"amrail cells not in 6_final.def: {missing}"
    netlist = {m for m, _, _ in read_structural_verilog(flow.pwr_verilog).instances}
    assert not [c for c in AMRAIL_CELLS if c not in netlist]
    # hs cells share the rows
    assert any(c.startswith("sky130_fd_sc_hs__") for c in chk.components)


# ----------------------------------------------------------------- pin access and detailed routing

def test_every_pin_has_an_access_point(block_run):
    """The flow's two pin-access runs (global routing's pin_access, detailed routing's own),
    read from its logs: both complete, no pin without an access point (no DRT-0073, every
    #stdCellPinNoAp 0)."""
    report, missing = pin_access(block_run.out / "orfs")
    found = pin_access_problems(report, missing)
    assert found == [], "\n".join(found)
    assert report.runs == 2 and min(report.counts["stdCellPinCnt"]) > 0


def test_pin_access_reading_names_a_planted_pin(block_run):
    """The same reading on the flow's own global-routing log with one DRT-0073 line planted
    (an amrail primitive's input, u_inva/A): exactly one finding more, naming that pin."""
    log = orfs_logs(block_run.out / "orfs") / "5_1_grt.log"
    assert log.is_file(), f"no {log.name}: the flow stopped before global routing"
    text = log.read_text()
    start = "[INFO DRT-0165] Start pin access.\n"
    assert start in text
    line = "[ERROR DRT-0073] No access point for u_inva/A (amrail__inv_1).\n"
    assert line not in text
    i = text.index(start) + len(start)
    before = read_report(text).problems()
    after = read_report(text[:i] + line + text[i:]).problems()
    assert [p for p in after if p not in before] == ["no access point for u_inva/A (amrail__inv_1)"]
    assert all(p in after for p in before)


def test_detailed_route_has_no_violations(block):
    _, chk = block
    assert drt_problems(chk.metrics) == []
    assert chk.metrics["detailed_route_drc"] == 0


@pytest.mark.parametrize("count, ok", [(0, True), (1, False), (None, False)], ids=["0", "1", "missing"])
def test_detailed_route_gate_just_past(block, count, ok):
    """The gate on the flow's violation count: the metrics as measured with the count set to 0
    pass, 1 fails, no count fails."""
    _, chk = block
    m = {k: v for k, v in chk.metrics.items() if k != "detailed_route_drc"}
    if count is not None:
        m["detailed_route_drc"] = count
    assert (drt_problems(m) == []) == ok, drt_problems(m)


# ----------------------------------------------------------------- the dense region

def test_domino_region_is_dense(block):
    """Every domino library cell is placed in the region of config.mk (AMRAIL_REGION), each of
    its instances wholly inside, and the region's cell area over its area, measured on the
    routed DEF, is at least 70 %."""
    _, chk = block
    use = chk.region
    assert use is not None
    assert region_mod.problems(use) == []
    assert use.utilisation >= region_mod.LIMIT
    assert sorted({c.master for c in use.members}) == DOMINO_CELLS
    assert use.box == region_mod.region_of(CONFIG).box


def test_region_gate_just_under_the_limit(block):
    """The region grown to the right one 5 nm grid step at a time, on the routed DEF: at the
    first step whose utilisation falls under 70 % (less than 0.1 % under) the gate fails naming
    it; one step before, the gate passes."""
    flow, _ = block
    reg = region_mod.region_of(CONFIG)
    comps = components(flow.final_def, flow.lef)
    x0, y0, x1, y1 = reg.box

    def grown(n):
        return region_mod.measure(comps, reg, (x0, y0, x1 + n * GRID_NM, y1))
    n = 0
    while grown(n).utilisation >= region_mod.LIMIT:
        n += 1
        assert n < 20000, "the region never falls under the limit"
    assert n > 0, "the region is under the limit as measured"
    past, inside = grown(n), grown(n - 1)
    assert region_mod.LIMIT - 0.001 < past.utilisation < region_mod.LIMIT
    found = region_mod.problems(past)
    assert len(found) == 1 and "below 70 %" in found[0], found
    assert region_mod.problems(inside) == []


def test_region_gate_names_an_instance_outside(block):
    """One domino instance moved one grid step out of the region's left edge (its box now
    crosses it), the rest as routed: exactly one finding, naming it."""
    flow, chk = block
    reg = region_mod.region_of(CONFIG)
    comps = components(flow.final_def, flow.lef)
    assert region_mod.problems(region_mod.measure(comps, reg)) == []
    first = min(chk.region.members, key=lambda c: (c.box[0], c.box[1]))
    dx = reg.box[0] - first.box[0] - GRID_NM
    moved = replace(first, box=(first.box[0] + dx, first.box[1], first.box[2] + dx, first.box[3]))
    found = region_mod.problems(region_mod.measure([moved if c == first else c for c in comps], reg))
    where = " ".join(f"{v / 1000:.3f}" for v in reg.box)
    assert found == [f"region {where}: {first.name} is not wholly inside"], found


def test_raw_orfs_gds_has_unknown_layers(block):
    """Negative control of the layer check: ORFS's own 6_final.gds puts routing on 1/0..12/0."""
    flow, chk = block
    assert chk.raw_unknown, "raw 6_final.gds has no unknown layers: the layer-map problem is gone?"
    assert (3, 0) in chk.raw_unknown  # met1 routing


def test_fixed_gds_only_sky130_layers(block):
    flow, chk = block
    assert chk.fixed_unknown == set()
    assert unknown_layers(flow.fixed_gds) == set()


def test_magic_drc_clean(block):
    _, chk = block
    assert chk.magic.warnings == (), chk.magic.warnings
    assert chk.magic.count == 0, chk.magic.by_rule


def test_klayout_drc_clean(block):
    _, chk = block
    assert chk.klayout.count == 0, chk.klayout.by_rule


def test_lvs_match(block):
    _, chk = block
    assert chk.lvs.match, chk.lvs.summary
    assert not chk.lvs.property_errors
    assert chk.lvs.ok


@pytest.mark.parametrize("gap_um, errors", [(R["m1.2"] / 1000, False), ((R["m1.2"] - GRID_NM) / 1000, True)],
                         ids=["at-m1.2", "one-grid-step-below"])
def test_drc_met1_spacing_just_past_the_limit_in_block(block, tmp_path, gap_um, errors):
    """Both DRCs on the block itself, at the limit and one 5 nm grid step past it: two met1
    squares added at the die corner, away from cells and pins, 0.14 um apart (m1.2) are clean,
    0.135 um apart are flagged."""
    import gdstk

    flow, _ = block
    lib = gdstk.read_gds(str(flow.fixed_gds))
    top = next(c for c in lib.top_level() if c.name == DESIGN)
    top.add(gdstk.rectangle((0.5, 0.5), (1.0, 1.0), layer=68, datatype=20))
    top.add(gdstk.rectangle((1.0 + gap_um, 0.5), (1.5 + gap_um, 1.0), layer=68, datatype=20))
    gds = tmp_path / "block.gds"
    lib.write_gds(str(gds))
    m = magic.drc(gds, DESIGN, tmp_path / "magic").count
    k = klayout_drc.drc(gds, DESIGN, tmp_path / "klayout", threads=2).count
    assert (m > 0, k > 0) == (errors, errors), (m, k)


def test_lvs_catches_swapped_inputs(block, tmp_path):
    """Negative control of LVS: the schematic with inputs a and b of u_inva/u_invls swapped."""
    flow, chk = block
    sch = flow.out / "check" / "schematic" / f"{DESIGN}_sch.spice"
    lay = flow.out / "check" / "extract" / f"{DESIGN}_lvs.spice"
    lines = sch.read_text().splitlines()
    swapped = 0
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0] in ("Xu_inva", "Xu_invls"):
            assert tok[1] in ("a", "b"), ln
            tok[1] = "b" if tok[1] == "a" else "a"
            lines[i] = " ".join(tok)
            swapped += 1
    assert swapped == 2
    bad = tmp_path / "bad_sch.spice"
    bad.write_text("\n".join(lines) + "\n")
    res = lvs(lay, DESIGN, bad, DESIGN, tmp_path / "lvs", port_order=False)  # as block.check runs it
    assert not res.ok


@pytest.mark.parametrize("scale, ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)],
                         ids=["w+0.9%", "w-0.9%", "w+1.1%", "w-1.1%"])
def test_lvs_property_tolerance_in_block(block, tmp_path, scale, ok):
    """The block LVS sees a property error inside one instance: the pfet of amrail__invhs_1 (one
    instance, u_invhs) in the schematic off by just more than netgen's 1 % tolerance (the kit
    setup's ``tolerance {w 0.01}``) fails, just inside it passes. netgen words this error only as
    'Netlists match uniquely with property errors.' and 'The following cells had property
    errors:' in a hierarchical comparison."""
    flow, _ = block
    sch = flow.out / "check" / "schematic" / f"{DESIGN}_sch.spice"
    lay = flow.out / "check" / "extract" / f"{DESIGN}_lvs.spice"
    text = sch.read_text()
    good = "MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.90 L=0.15"
    assert text.count(good) == 1, "the invhs_1 pfet line of cells/invhs_1.cdl is not in the schematic"
    bad = tmp_path / "sch.spice"
    bad.write_text(text.replace(good, good.replace("W=0.90", f"W={0.90 * scale:.4f}")))
    res = lvs(lay, DESIGN, bad, DESIGN, tmp_path / "lvs", port_order=False)  # as block.check runs it
    assert res.match, res.summary
    assert res.ok == ok and res.property_errors == (not ok), res.summary
