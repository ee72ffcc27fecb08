"""Clustered placement (place/cluster.py): parts split at the ports, each placed by CP-SAT,
laid side by side; and the engine's choice between it and the flat placement."""
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from amrail.cdl import read
from amrail.engine import choose_placement
from amrail.place import check, cluster
from amrail.place.model import fingers, geometry
from amrail.route.model import Y_TRACKS

CASES = Path(__file__).parent / "cases"
STATIC = ["nand2", "nor3", "aoi21", "aoi22", "xor2", "mux2", "ao21"]


def test_gpk_falls_into_one_part_per_output():
    nl = read(CASES / "gpk_d1.cdl")
    ps = cluster.parts(nl)
    assert [sorted(d.name for d in p) for p in ps] == [
        sorted(["MPRE_G", "MG1", "MG2", "MFT_G", "MPI_G", "MKP_G", "MIN_G", "MIP_G"]),
        sorted(["MPRE_P", "MP1", "MP2", "MP3", "MP4", "MFT_P", "MPI_P1", "MPI_P2", "MKP_P",
                "MIN_P", "MIP_P"]),
        sorted(["MPRE_K", "MK1", "MK2", "MFT_K", "MPI_K", "MKP_K", "MIN_K", "MIP_K"])]


@pytest.mark.parametrize("case", STATIC)
def test_static_cells_keep_the_flat_placement(case):
    _, geo, method, _ = choose_placement(read(CASES / f"{case}.cdl"))
    assert method == "flat" and geo.density <= len(Y_TRACKS)


def test_one_part_gives_no_clustered_placement():
    nl = read(CASES / "nor3.cdl")        # the nfets join the pfet stack through Y only ...
    one = cluster.parts(nl)
    assert len(one) > 1
    import dataclasses                    # ... so make every net internal: one part
    inner = dataclasses.replace(nl, ports=tuple(p for p in nl.ports if p in nl.supplies()))
    assert len(cluster.parts(inner)) == 1 and cluster.place(inner) is None


@pytest.fixture(scope="module")
def gpk(gpk_placement):
    """gpk_d1 and its clustered placement (cluster.place, as the engine chose it: conftest)."""
    pl, _, method, _ = gpk_placement
    assert method == "clustered"
    return read(CASES / "gpk_d1.cdl"), pl


def test_clustered_gpk_is_a_valid_placement(gpk):
    nl, pl = gpk
    geo = check.validate(pl, nl)          # the placement checker, apart from the placer
    placed = Counter(s.finger.key for c in pl.columns for s in (c.n, c.p) if s.finger)
    assert placed == Counter(f.key for f in fingers(nl))
    # every part's columns stay together
    part_of = {d.name: i for i, p in enumerate(cluster.parts(nl)) for d in p}
    seq = [part_of[(c.n.finger or c.p.finger).device] for c in pl.columns]
    runs = [seq[0]] + [b for a, b in zip(seq, seq[1:]) if a != b]
    assert len(runs) == len(set(runs)) == 3
    assert geo.density <= len(Y_TRACKS)


def test_mirrored_part_keeps_its_nets():
    nl = read(CASES / "nand2.cdl")
    from amrail.place import cpsat
    pl = cpsat.place(nl)
    m = cluster.mirrored(pl.columns)
    assert cluster.mirrored(m) == pl.columns
    from amrail.place.model import Placement
    g0, g1 = geometry(pl, nl), geometry(Placement(nl.name, m), nl)
    assert (g0.width_nm, g0.density) == (g1.width_nm, g1.density)
    assert [s.left for s in Placement("x", m).row("n")] == [s.right for s in reversed(pl.row("n"))]


def test_engine_uses_clustered_placement_only_when_flat_is_too_dense(gpk_placement):
    pl, geo, method, dens = gpk_placement          # engine.choose_placement (conftest)
    assert method == "clustered"
    flat, used = (int(x) for x in dens.split(" -> "))
    assert flat > len(Y_TRACKS) >= used == geo.density


def test_clustered_placement_is_the_same_under_load(gpk):
    """Every placement limit is a count (CP-SAT deterministic time, solution counts), so the
    placement of gpk_d1 does not depend on the machine's load: placed again while other
    processes keep every core this process may run on busy (its CPU affinity: under
    `taskset -c 0,1` two spinners, not one per core of the machine, which would also starve the
    other test workers), it is the same."""
    nl, pl = gpk
    spin = [subprocess.Popen([sys.executable, "-c", "while True: pass"])
            for _ in range(len(os.sched_getaffinity(0)) or 1)]
    try:
        again = cluster.place(nl)
    finally:
        for p in spin:
            p.kill()
            p.wait()
    assert again.columns == pl.columns


def test_track_capacity_is_the_routers_tracks():
    assert cluster.TRACKS == len(Y_TRACKS)


# ---------------------------------------------------------------- two pages (place/pages.py)

def _cols(gates):
    import dataclasses

    @dataclasses.dataclass(frozen=True)
    class _C:                      # only .gate is read by pages
        gate: str
    return tuple(_C(g) for g in gates)


@pytest.mark.parametrize("gates, ok", [
    ("a b a b".split(), True),                    # a over the line, b under it
    ("a b c a b c".split(), False),              # three stretches interleave pairwise: odd cycle
    ("a b b a".split(), True),                    # nested
    ("a x b a y b".split(), True),
    ("a b c a b c a".split(), False),
])
def test_two_pages(gates, ok):
    from amrail.place import pages
    assert pages.two_pages(_cols(gates)) is ok


def test_clustered_gpk_gate_nets_fit_two_pages(gpk):
    from amrail.place import pages
    assert pages.two_pages(gpk[1].columns)


def test_alternatives_are_distinct_orders_in_the_least_sites():
    import dataclasses
    from amrail.place import cpsat
    nl = read(CASES / "gpk_d1.cdl")
    devs = cluster.parts(nl)[0]
    used = {n for d in devs for n in (d.d, d.g, d.s, d.b)}
    sub = dataclasses.replace(nl, name="part0", devices=tuple(devs),
                              ports=tuple(p for p in nl.ports if p in used))
    best = geometry(cpsat.place(sub), sub).sites
    alts = cpsat.alternatives(sub, 4, dtime=3.0)
    assert len(alts) >= 2
    orders = {min(s, s[::-1]) for s in (tuple(c.gate for c in a) for a in alts)}
    assert len(orders) == len(alts)
    for a in alts:
        from amrail.place.model import Placement
        assert check.validate(Placement("part0", a), sub).sites == best
    assert alts == cpsat.alternatives(sub, 4, dtime=3.0)      # deterministic
