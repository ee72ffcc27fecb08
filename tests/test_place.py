"""Placement: CP-SAT against the greedy Euler-path
baseline on every test case, the solver status, determinism, folding, and the
placement checker (apart from the placer) that catches hand-broken placements."""
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from amrail.cdl import parse, read
from amrail.place import check, cpsat, euler
from amrail.place.model import (ROW_W_MAX, Column, Placement, Slot, contact_nets, fold, geometry,
                                row_strips, split_width)
from amrail.pcell.fet import strip_width
from amrail.rules import GRID_NM, R

CASES = Path(__file__).parent / "cases"
GOOD = sorted(CASES.glob("*.cdl"))
_CACHE = {}


def placed(path):
    if path not in _CACHE:
        nl = read(path)
        _CACHE[path] = (nl, cpsat.place(nl), euler.place(nl))
    return _CACHE[path]


@pytest.mark.parametrize("path", GOOD, ids=lambda p: p.stem)
def test_cpsat_no_wider_than_euler(path):
    nl, cp, eu = placed(path)
    gc, ge = check.validate(cp, nl), check.validate(eu, nl)
    assert check.no_wider_than(gc, ge) == [], nl.name
    i = cp.info
    assert i.status in ("OPTIMAL", "FEASIBLE")
    assert i.bound_sites is not None and i.bound_sites <= gc.sites
    assert i.time_s > 0 and i.workers == 1
    if i.status == "OPTIMAL":
        assert i.bound_sites == gc.sites
    # cells up to 24 transistors are proven optimal (the aim of the CP-SAT placer)
    if len(nl.devices) <= 24:
        assert i.status == "OPTIMAL"


def test_width_gate_just_past_its_limit():
    """The width gate on real geometries: CP-SAT's placement of ao21 against its Euler
    baseline as it is (pass), and against the baseline made one site narrower, i.e. CP-SAT at
    Euler + 1 (fail); the baseline itself, and one site narrower than it, pass."""
    nl, cp, eu = placed(CASES / "ao21.cdl")
    gc, ge = check.validate(cp, nl), check.validate(eu, nl)
    assert check.no_wider_than(ge, ge) == []
    assert check.no_wider_than(dataclasses.replace(ge, sites=ge.sites - 1), ge) == []
    assert check.no_wider_than(dataclasses.replace(ge, sites=ge.sites + 1), ge) != []
    narrow = dataclasses.replace(ge, sites=gc.sites - 1)      # a baseline CP-SAT would exceed by one
    assert check.no_wider_than(gc, narrow) != []


def test_nand2_width_from_the_rules():
    """Two paired columns; the P row shares Y (contacted), the N row the
    internal node (uncontacted): width = edges + end strips + 2 L + 0.28."""
    nl, cp, _ = placed(CASES / "nand2.cdl")
    g = geometry(cp, nl)
    end = R["licon.11"] + R["licon.1"] + R["licon.5a"]
    shared = 2 * R["licon.11"] + R["licon.1"]
    edge = 140          # cells/chain.py EDGE_DIFF: half of difftap.3, on grid
    assert g.width_nm == 2 * edge + 2 * end + 2 * R["poly.1a"] + shared
    assert len(cp.columns) == 2 and all(c.n.finger and c.p.finger for c in cp.columns)
    assert [s.kind for s in g.strips["n"]] == ["start", "shared", "end"]
    assert g.strips["n"][1].contacts == (None,)          # internal node needs no contact


def test_domino_keepers_stand_alone_and_wide_devices_fold():
    nl, cp, _ = placed(CASES / "gpk_d1.cdl")
    for c in cp.columns:
        if c.n.finger and c.p.finger:
            assert c.n.finger.l_nm == c.p.finger.l_nm
    keep = [c for c in cp.columns if c.l_nm == 1000]
    assert len(keep) == 3 and all(c.n.finger is None for c in keep)
    ft = [s.finger for c in cp.columns for s in (c.n, c.p) if s.finger and s.finger.device == "MFT_P"]
    assert sorted(f.w_nm for f in ft) == [640, 640]
    ao, cpa, _ = placed(CASES / "ao21.cdl")
    mp3 = [s.finger for c in cpa.columns for s in (c.n, c.p) if s.finger and s.finger.device == "MP3"]
    assert len(mp3) == 2 and sum(f.w_nm for f in mp3) == 2000


def test_fold_widths():
    assert split_width(2000, 2) == [1000, 1000]
    assert split_width(2005, 2) == [1005, 1000]
    for w in (1180, 1185, 2500, 3545):
        text = f""".subckt t A Y VGND VNB VPB VPWR
MN Y A VGND VNB nfet_01v8 w={w / 1000} l=0.15 nf=1 m=2
MP Y A VPWR VPB pfet_01v8 w=0.42 l=0.15
.ends"""
        d = parse(text, "t")[0].devices[0]
        fs = fold(d)
        assert sum(f.w_nm for f in fs) == 2 * w
        assert all(f.w_nm <= ROW_W_MAX["n"] and f.w_nm % 5 == 0 for f in fs)
        assert len(fs) == 2 * -(-w // ROW_W_MAX["n"])


def test_deterministic():
    nl = read(CASES / "xor2.cdl")
    a, b = cpsat.place(nl), cpsat.place(nl)
    assert a.columns == b.columns
    assert a.info.status == b.info.status and a.info.tie_status == b.info.tie_status
    assert euler.place(nl).columns == euler.place(nl).columns


def test_workers_parameter_is_passed():
    nl = read(CASES / "nand2.cdl")
    pl = cpsat.place(nl, num_workers=2)
    assert pl.info.workers == 2 and check.check(pl, nl) == []
    with pytest.raises(ValueError):
        cpsat.place(nl, num_workers=0)


# ---------------------------------------------------------------- the checker catches mutants

def _base():
    nl, cp, _ = placed(CASES / "aoi22.cdl")
    assert check.check(cp, nl) == []
    return nl, cp


def _shared_gap(nl, pl):
    g = geometry(pl, nl)
    for row in ("n", "p"):
        for st in g.strips[row]:
            if st.kind == "shared" and 0 < st.gap < len(pl.columns):
                return row, st.gap, g
    raise AssertionError("no shared strip")


def test_checker_catches_two_nets_in_one_strip():
    nl, cp = _base()
    row, gap, geo = _shared_gap(nl, cp)
    cols = list(cp.columns)
    c = cols[gap]
    s = c.slot(row)
    flipped = Slot(s.finger, not s.flipped)
    cols[gap] = dataclasses.replace(c, **{row: flipped})
    bad = Placement(cp.cell, tuple(cols))
    assert s.finger.d != s.finger.s
    problems = check.check(bad, nl, geo)          # the drawing's old geometry
    assert any("sits between strips" in p for p in problems), problems
    # and a strip that really joins two nets without a gate between
    strips = list(geo.strips[row])
    st = strips[gap]
    x0, x1 = st.spans[0]
    mid = (x0 + x1) // 2
    strips[gap] = dataclasses.replace(st, kind="break", nets=(st.nets[0], "OTHER"),
                                      spans=((x0, mid), (mid, x1)), contacts=(None, None))
    geo2 = dataclasses.replace(geo, strips={**geo.strips, row: tuple(strips)})
    problems = check.check(cp, nl, geo2)
    assert any("one diffusion, two nets" in p for p in problems), problems


def test_checker_catches_narrow_gap_and_bad_pairing_and_missing_finger():
    nl, cp = _base()
    geo = geometry(cp, nl)
    # squeeze every column 100 nm to the left of where the rules put it
    squeezed = dataclasses.replace(geo, col_x=tuple(x - 100 * i for i, x in enumerate(geo.col_x)))
    assert check.check(cp, nl, squeezed)
    # pair an nfet with a pfet of another gate
    cols = list(cp.columns)
    a, b = cols[0], cols[1]
    assert a.n.finger and b.p.finger and a.n.finger.g != b.p.finger.g
    cols[0], cols[1] = Column(a.n, b.p), Column(b.n, a.p)
    assert any("share one poly" in p for p in check.check(Placement(cp.cell, tuple(cols)), nl))
    # drop a finger
    cols = list(cp.columns)
    cols[0] = Column(Slot(), cols[0].p)
    assert any("is not placed" in p for p in check.check(Placement(cp.cell, tuple(cols)), nl))
    # a finger of the wrong width
    cols = list(cp.columns)
    f = cols[0].n.finger
    cols[0] = Column(Slot(dataclasses.replace(f, w_nm=f.w_nm + 5), cols[0].n.flipped), cols[0].p)
    assert any("add up to" in p for p in check.check(Placement(cp.cell, tuple(cols)), nl))


def test_place_cli_report(tmp_path):
    out = tmp_path / "solver.md"
    p = subprocess.run([sys.executable, "-m", "amrail.place", "--report", str(out),
                        str(CASES / "nand2.cdl"), str(CASES / "nor3.cdl")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert "| nand2 | 4 (4) | 3 (1.390) | 3 (1.390) | nand2_1 |" in text
    assert "OPTIMAL" in text
    bad = subprocess.run([sys.executable, "-m", "amrail.place", str(CASES / "bad/duplicate.cdl")],
                         capture_output=True, text=True)
    assert bad.returncode == 2 and "Traceback" not in bad.stderr
    assert "duplicate.cdl:7:" in bad.stderr


# ---------------------------------------------------------------- poly.7: shared strips of mixed widths

# An output inverter (0.84 um pfet) beside a keeper-like pfet (0.42 um, L 1.0) on its input: both
# pfets touch VPWR, so the placement shares that (contacted) strip between fingers of different
# widths.  Written here, not in tests/cases (whose CDLs every engine test builds).
MIXED_VPWR = """.SUBCKT mixed_vpwr A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={wp} L=0.15
MPK A Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
.ENDS
"""
# A two-high nfet stack of different widths: the internal node n1 is an uncontacted shared strip.
MIXED_STACK = """.SUBCKT mixed_stack A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W={wn} L=0.15
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
"""
MIXED = {"vpwr": (MIXED_VPWR, "p", "VPWR", dict(wp=0.84), dict(wp=0.42)),
         "stack": (MIXED_STACK, "n", "n1", dict(wn=0.84), dict(wn=0.42))}
LIMIT = R["poly.7"] + R["poly.4"]      # 0.325: the wider finger keeps poly.7 beyond its gate


def _mixed(case, same=False):
    text, row, net, wide, even = MIXED[case]
    nl = parse(text.format(**(even if same else wide)), f"{case}.cdl")[0]
    return nl, row, net


def _shared(pl, row, net):
    """Gaps of ``row`` where a strip of ``net`` is shared, with the two finger widths."""
    out = []
    for g in range(1, len(pl.columns)):
        a, b = pl.columns[g - 1].slot(row), pl.columns[g].slot(row)
        if a.finger and b.finger and a.right == b.left == net:
            out.append((g, a.finger.w_nm, b.finger.w_nm))
    return out


def _pcell_gap(geo, g):
    """Gap g as wide as the PCell's shared strips in it (strip_width), without poly.7."""
    return max(strip_width(st.contacts[0] is not None, False, True)
               for st in (geo.strips[r][g] for r in "np") if st.kind == "shared")


def _with_gap(pl, nl, geo, gap, width):
    """``geo`` with gap ``gap`` drawn ``width`` wide (the columns right of it moved), strips
    rebuilt as the drawing would take them."""
    shift = width - geo.gaps[gap]
    xs = tuple(x + (shift if c >= gap else 0) for c, x in enumerate(geo.col_x))
    gaps = tuple(width if g == gap else w for g, w in enumerate(geo.gaps))
    total = geo.width_nm + shift
    fs = [s.finger for c in pl.columns for s in (c.n, c.p) if s.finger]
    strips = row_strips(pl.columns, xs, total, contact_nets(nl, fs))
    return dataclasses.replace(geo, gaps=gaps, col_x=xs, width_nm=total,
                               strips={r: tuple(v) for r, v in strips.items()})


@pytest.mark.parametrize("placer", [cpsat, euler], ids=["cpsat", "euler"])
@pytest.mark.parametrize("case", sorted(MIXED))
def test_mixed_width_shared_strip_keeps_poly7(case, placer):
    """A strip shared by a 0.84 and a 0.42 um finger is at least poly.7 + poly.4 wide (the
    wider finger's diffusion beyond the narrower one's stops poly.4 short of the neighbour's
    poly and keeps poly.7 beyond its own gate); with equal widths it keeps the PCell's width."""
    nl, row, net = _mixed(case)
    pl = placer.place(nl)
    geo = check.validate(pl, nl)
    sh = _shared(pl, row, net)
    assert sh and all(wa != wb for _, wa, wb in sh), pl.describe()
    for g, _, _ in sh:
        assert geo.gaps[g] >= LIMIT and geo.gaps[g] - R["poly.4"] >= R["poly.7"], geo.gaps
    nl2, _, _ = _mixed(case, same=True)
    pl2 = placer.place(nl2)
    geo2 = check.validate(pl2, nl2)
    sh2 = _shared(pl2, row, net)
    assert sh2 and all(wa == wb for _, wa, wb in sh2), pl2.describe()
    assert all(geo2.gaps[g] == _pcell_gap(geo2, g) < LIMIT for g, _, _ in sh2), geo2.gaps


@pytest.mark.parametrize("case", sorted(MIXED))
def test_checker_refuses_mixed_strip_one_step_narrow(case):
    """The same placement with its mixed strip at poly.7 + poly.4 passes the checker and draws;
    one grid step narrower, and at the old width (the PCell's shared strip), the checker
    refuses it under poly.7 + poly.4 and the drawing refuses to draw it."""
    nl, row, net = _mixed(case)
    pl = cpsat.place(nl)
    geo = geometry(pl, nl)
    (g, wa, wb), = _shared(pl, row, net)
    old = _pcell_gap(geo, g)                 # the gap before poly.7 was modelled
    at = _with_gap(pl, nl, geo, g, LIMIT)
    assert check.check(pl, nl, at) == []
    _draw(pl, nl, at)
    for width in (LIMIT - GRID_NM, old):
        narrow = _with_gap(pl, nl, geo, g, width)
        problems = check.check(pl, nl, narrow)
        assert problems == [f"{row} row: strip of {net} at {geo.col_x[g - 1] + geo.col_l[g - 1]} "
                            f"is {width} nm < {LIMIT} nm (fingers {wa}/{wb} nm wide: "
                            "poly.7 + poly.4)"], problems
        with pytest.raises(ValueError, match="poly.7"):
            _draw(pl, nl, narrow)


def _draw(pl, nl, geo):
    """The engine's fixed drawing (diffusion, gates, strip contacts) of ``geo``, no extra width."""
    from amrail.route import draw as rdraw
    from amrail.route import model as rmodel

    cell = rmodel.build_cell(pl, nl, geo, [0] * (len(pl.columns) - 1), geo.sites)
    return rdraw.draw_base(cell)
