"""The amrail demo block: ORFS (sky130hs) place and route of amrail + hs cells in the same rows,
then layer, DRC and LVS checks of the merged GDS.

The flow runs once per test session: under pytest-xdist the first worker that needs it runs it
(under a file lock, into build/test_block/<testrun uid>) and the others load its pickled result.
Every positive check has a negative control that must fail.
"""

from __future__ import annotations

import fcntl
import os
import pickle
import shutil
import traceback
from pathlib import Path

import pytest

from amrail.block.check import check_block, read_structural_verilog
from amrail.block.flow import DESIGN, REPO, run_flow
from amrail.verify import klayout_drc, magic
from amrail.verify.layers import unknown_layers
from amrail.verify.lvs import lvs

AMRAIL_CELLS = sorted("amrail__" + p.stem for p in (REPO / "cells").glob("*.cdl"))
PHYSICAL_ONLY = {"amrail__tap", "amrail__fill_1", "amrail__fill_2", "amrail__fill_4",
                 "amrail__fill_8"}

_missing = [t for t in ("make", "openroad", "klayout", "magic", "netgen") if shutil.which(t) is None]
pytestmark = pytest.mark.skipif(
    bool(_missing) or not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"),
    reason=f"needs ORFS ($FLOW_HOME), $PDK_ROOT and tools (missing: {_missing})")


@pytest.fixture(scope="session")
def block():
    # one id per test run, shared by all xdist workers (xdist sets it in every worker)
    uid = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"
    root = REPO / "build" / "test_block"
    root.mkdir(parents=True, exist_ok=True)
    cache = root / f"{uid}.pickle"
    with open(root / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not cache.exists():
            _remove_old_runs(root, keep=uid)
            try:
                out = root / uid
                flow = run_flow(out, cores=2, log=lambda *_: None)
                data = ("ok", flow, check_block(flow, threads=2, log=lambda *_: None))
            except Exception as exc:  # stored so that other workers fail the same way, once
                data = ("error", f"{exc}\n{traceback.format_exc()}", None)
            cache.write_bytes(pickle.dumps(data))
        data = pickle.loads(cache.read_bytes())
    if data[0] == "error":
        pytest.fail(f"block flow failed:\n{data[1]}", pytrace=False)
    return data[1], data[2]


def _remove_old_runs(root: Path, keep: str, hours: float = 6) -> None:
    """Runs of earlier sessions (older than ``hours``) are removed; ~0.1 GB each."""
    import time

    for p in root.iterdir():
        if p.name in ("lock", keep, f"{keep}.pickle"):
            continue
        if time.time() - p.stat().st_mtime > hours * 3600:
            shutil.rmtree(p) if p.is_dir() else p.unlink()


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


def test_drc_catches_met1_spacing_in_block(block, tmp_path):
    """Negative control of both DRCs on the block itself: two met1 squares 0.10 um apart
    (met1 spacing 0.14) added at the die corner, away from cells and pins."""
    import gdstk

    flow, _ = block
    lib = gdstk.read_gds(str(flow.fixed_gds))
    top = next(c for c in lib.top_level() if c.name == DESIGN)
    top.add(gdstk.rectangle((0.5, 0.5), (1.0, 1.0), layer=68, datatype=20))
    top.add(gdstk.rectangle((1.1, 0.5), (1.6, 1.0), layer=68, datatype=20))
    bad = tmp_path / "bad.gds"
    lib.write_gds(str(bad))
    assert magic.drc(bad, DESIGN, tmp_path / "magic").count > 0
    assert klayout_drc.drc(bad, DESIGN, tmp_path / "klayout", threads=2).count > 0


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
