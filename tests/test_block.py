"""The amrail demo block: ORFS (sky130hs) place and route of amrail + hs cells in the same rows,
then layer, DRC and LVS checks of the merged GDS.

The flow runs once per test session: under pytest-xdist the first worker that needs it runs it
(conftest.run_once: under a file lock, into build/test_block/<run>/block/<worker>) and the others
load its pickled result.
Every positive check has a negative control that must fail.
"""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from amrail.block.check import check_block, read_structural_verilog
from amrail.cells.registry import all_cells
from amrail.block.flow import DESIGN, REPO, run_flow
from amrail.rules import GRID_NM, R
from amrail.verify import klayout_drc, magic
from amrail.verify.layers import unknown_layers
from amrail.verify.lvs import lvs

from conftest import run_once

# the primitives: every library cell but the domino cells, which join the block once the block
# router reaches their pins (unmet.toml: the domino cells' OpenROAD routing, ci_block_every_cell)
AMRAIL_CELLS = sorted("amrail__" + c.name for c in all_cells() if c.kind != "domino")
PHYSICAL_ONLY = {"amrail__tap", "amrail__fill_1", "amrail__fill_2", "amrail__fill_4",
                 "amrail__fill_8"}

pytestmark = pytest.mark.needs("make", "openroad", "klayout", "magic", "netgen", "$FLOW_HOME",
                               "$PDK_ROOT")


@pytest.fixture(scope="session")
def block():
    """The flow and its checks, once per test run (conftest.run_once) into
    build/test_block/<run>/block/<worker>; runs of earlier sessions are removed first."""
    root = REPO / "build" / "test_block"
    root.mkdir(parents=True, exist_ok=True)
    _remove_old_runs(root)

    def flow_and_checks(out):
        flow = run_flow(out, cores=2, log=lambda *_: None)
        return flow, check_block(flow, threads=2, log=lambda *_: None)
    return run_once(root, "block", flow_and_checks)


def _remove_old_runs(root: Path, hours: float = 6) -> None:
    """Runs of earlier sessions (older than ``hours``) are removed; ~0.1 GB each."""
    import time

    for p in root.iterdir():
        if time.time() - p.stat().st_mtime > hours * 3600:
            shutil.rmtree(p, ignore_errors=True) if p.is_dir() else p.unlink(missing_ok=True)


def test_every_amrail_cell_in_final_layout(block):
    flow, chk = block
    assert len(AMRAIL_CELLS) == 13
    missing = [c for c in AMRAIL_CELLS if chk.components.get(c, 0) == 0]
    assert not missing, f"amrail cells not in 6_final.def: {missing}"
    netlist = {m for m, _, _ in read_structural_verilog(flow.pwr_verilog).instances}
    assert not [c for c in AMRAIL_CELLS if c not in netlist]
    # hs cells share the rows
    assert any(c.startswith("sky130_fd_sc_hs__") for c in chk.components)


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
    res = lvs(lay, DESIGN, bad, DESIGN, tmp_path / "lvs")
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
    res = lvs(lay, DESIGN, bad, DESIGN, tmp_path / "lvs")
    assert res.match, res.summary
    assert res.ok == ok and res.property_errors == (not ok), res.summary
