"""The gate-contact channels (docs/template.md, route/plan.py): the placement model's
refusals at each new limit, the pad needs of packing, and the proof sweep of fixed test
placements (amrail.proof.channels): each case at its limits clean in Magic drc(full) and the
kit's KLayout deck (between taps, mirrored, in a flipped second row, next to hs cells) and
matching its CDL in LVS; the same drawings one grid step past a limit flagged by DRC."""
from __future__ import annotations

import dataclasses

import pytest

from amrail.engine import EngineError, route_placement
from amrail.place import check as pcheck
from amrail.place.model import Column, geometry
from amrail.proof import channels as C
from amrail.route import draw as rdraw
from amrail.route import model as rmodel
from amrail.route import plan
from amrail.rules import GRID_NM, R
from amrail.template import LI1_RAIL_W, ROW_H

from conftest import run_once

CASES = sorted(C.CASES)
STEP = C.STEP
PAST = C.PAST
needs_tools = pytest.mark.needs("magic", "netgen", "klayout", "$PDK_ROOT", "$FLOW_HOME")


def _problems(case, cols=None, widths=None):
    pl, nl = C.placement(C.CASES[case], widths)
    if cols is not None:
        pl = dataclasses.replace(pl, columns=tuple(cols))
    return pcheck.check(pl, nl, geometry(pl, nl))


def _with_channel(case, i, ch):
    pl, _ = C.placement(C.CASES[case])
    cols = list(pl.columns)
    cols[i] = dataclasses.replace(cols[i], channel=ch)
    return cols


# ------------------------------------------------------------------ the template's numbers

def test_outer_pads_keep_their_rules_to_the_rails_and_the_flipped_row():
    """Every number of the outer channels follows from the rules table: the pad's li1 stands
    li.3 from its rail's li1, its poly pad and npc keep poly.2 and npc.2 from the mirrored pad
    of a flipped row, and the widest finger beside it keeps licon.14 (n) / licon.9 (p)."""
    half_rail = LI1_RAIL_W // 2
    assert plan.OUTER_LI_Y["bottom"][0] - half_rail == R["li.3"]
    assert (ROW_H - half_rail) - plan.OUTER_LI_Y["top"][1] == R["li.3"]
    for ch, (y0, y1) in plan.OUTER_LICON_Y.items():
        py0, py1 = rmodel.pad_y(ch)
        near = py0 if ch == "bottom" else ROW_H - py1          # to the row edge, mirrored beyond it
        assert 2 * near >= R["poly.2"], ch
        assert 2 * ((y0 if ch == "bottom" else ROW_H - y1) - R["licon.15"]) >= R["npc.2"], ch
    assert plan.NDIFF_TOP - plan.OUTER_W_MAX["bottom"] - plan.OUTER_LICON_Y["bottom"][1] == R["licon.14"]
    assert plan.OUTER_LICON_Y["top"][0] - (plan.P_BOT + plan.OUTER_W_MAX["top"]) == R["licon.9"]
    # the rule arithmetic: nfets beside a bottom pad W <= 0.70, pfets beside a top pad
    # W <= 0.75 (by drawing: 0.705 and 0.755, which the sweep below proves clean)
    assert plan.OUTER_W_MAX == {"bottom": 705, "top": 755}


def test_hole_pads_keep_their_rules_to_the_other_pads():
    """The pads in the other row's hole (plan.HOLE_ROW): licon centred on track 2 (lower) / 6
    (upper), two tracks from the middle pad's, so that their poly pads stand poly.2 from a
    middle pad's and from an outer pad's in y; their npc stands npc.2 from the row's npc band;
    their li1 (li.5 along the gate, as a middle pad's) holds the track's li1 node."""
    from amrail.template import met1_track
    lc = R["licon.1"]
    assert plan.HOLE_LICON_Y == {"lower": (met1_track(2) - lc // 2, met1_track(2) + lc // 2),
                                 "upper": (met1_track(6) - lc // 2, met1_track(6) + lc // 2)}
    for ch, outer in (("lower", "bottom"), ("upper", "top")):
        assert rmodel._apart(rmodel.pad_y(ch), rmodel.pad_y("middle")) >= R["poly.2"], ch
        assert rmodel._apart(rmodel.pad_y(ch), rmodel.pad_y(outer)) >= R["poly.2"], ch
        band = (plan.NDIFF_TOP + R["licon.4"], plan.GATE_LICON_Y[1] + R["licon.15"])  # draw_base's band
        assert rmodel._apart(rmodel.npc_y(ch), band) >= R["npc.2"], ch
        y0, y1 = plan.HOLE_LICON_Y[ch]
        node = plan.HOLE_TRACK[ch]
        assert y0 - R["li.5"] <= node - R["li.1"] // 2 and node + R["li.1"] // 2 <= y1 + R["li.5"]
    # the outer pad's npc comes within npc.2 of the hole pad's in y: their x distance is the
    # corner-to-corner one the kit's deck measures (euclidian), on the grid
    dy = rmodel._apart(rmodel.npc_y("upper"), rmodel.npc_y("top"))
    assert dy == rmodel._apart(rmodel.npc_y("lower"), rmodel.npc_y("bottom")) == 215
    dx = rmodel.npc_dx(dy)
    assert dx == 165 and dx * dx + dy * dy >= R["npc.2"] ** 2 > (dx - GRID_NM) ** 2 + dy * dy
    assert rmodel.npc_dx(0) == rmodel.npc_dx(-10) == R["npc.2"] and rmodel.npc_dx(R["npc.2"]) == 0


@pytest.mark.parametrize("ch,far,space", [("upper", (None, 420), R["licon.9"]),
                                          ("lower", (420, None), R["licon.14"])])
def test_a_hole_pad_beside_a_finger_of_its_row_keeps_the_licon_rule(ch, far, space):
    """A hole pad's neighbour with a finger in the pad's row reaches an end strip (0.265) into
    the gap: the gap keeps that diffusion licon.9 (p) / licon.14 (n) from the pad's licon (the
    drawing 5 nm closer is flagged: ch_u_close, ch_l_close); without such a finger the pads'
    own rules apply; on both sides of the pad alike."""
    pad_col = (420, None) if ch == "upper" else (None, 420)
    need = rmodel.END + space + R["licon.1"] // 2 - 75
    assert rmodel.pair_need("middle", 150, far, ch, 150, pad_col) == need
    assert rmodel.pair_need(ch, 150, pad_col, "middle", 150, far) == need
    assert need == {"upper": 510, "lower": 465}[ch]
    # a long gate's centre stands farther from its edge: the poly.4 to its own poly then binds
    assert rmodel.pair_need("middle", 150, far, ch, 1000, pad_col) == rmodel.END + R["poly.4"]
    # a neighbour with no finger in that row: two middle-height pads apart only
    same = (420, None) if ch == "upper" else (None, 420)
    assert rmodel.pair_need("middle", 150, same, ch, 150, pad_col) == rmodel.pad_over(150) + R["poly.2"]
    assert rmodel.pair_need(ch, 150, pad_col, ch, 150, pad_col) == 2 * rmodel.pad_over(150) + R["poly.2"]


def test_model_refuses_hole_pads_on_columns_they_do_not_serve():
    """An upper pad takes a column with an nfet and no pfet, a lower pad one with a pfet and no
    nfet: a finger in the pad's row would lie under it."""
    assert _problems("ch_u") == [] and _problems("ch_l") == []
    bad = _problems("ch_u", _with_channel("ch_u", 3, "upper"))        # the paired inverter
    assert len(bad) == 1 and "the upper channel takes a column with an nfet and no pfet" in bad[0], bad
    bad = _problems("ch_u", _with_channel("ch_u", 0, "upper"))        # a pfet alone
    assert len(bad) == 1 and "the upper channel takes a column with an nfet and no pfet" in bad[0], bad
    bad = _problems("ch_l", _with_channel("ch_l", 2, "lower"))        # an nfet alone
    assert len(bad) == 1 and "the lower channel takes a column with a pfet and no nfet" in bad[0], bad
    assert _problems("ch_u", _with_channel("ch_u", 0, "lower")) == []


@needs_tools
@pytest.mark.parametrize("case", CASES)
def test_cases_draw_their_channels(sweep, case):
    """The drawn gate licons of the swept cells sit in the channels the case names."""
    c = C.CASES[case]
    want = {ch: sum(1 for *_, x in c.columns if x == ch) for ch in plan.CHANNELS}
    assert sweep[2][case] == want


# ------------------------------------------------------------------ the model's refusals

@pytest.mark.parametrize("case", CASES)
def test_model_accepts_each_case(case):
    assert _problems(case) == []


@pytest.mark.parametrize("ch,case,devs", [("bottom", "ch_bmax", ("MH1",)), ("top", "ch_tmax", ("MPB",))])
def test_model_refuses_a_finger_one_step_too_wide(ch, case, devs):
    lim = plan.OUTER_W_MAX[ch]
    assert _problems(case, widths={d: lim for d in devs}) == []
    bad = _problems(case, widths={d: lim + STEP for d in devs})
    # the pad's own finger, and the neighbouring pad column it shares a strip with
    assert len(bad) == 2 and all(f"wider than the {ch} channel's pad allows" in b or
                                 f"wider than the pad allows ({lim} nm)" in b for b in bad), bad
    assert any(f"{devs[0]} W={lim + STEP} nm is wider than the {ch} channel's pad allows" in b
               for b in bad), bad


def test_model_refuses_a_wider_neighbour_sharing_the_strip():
    """The foot (clk column, middle pad) shares a strip with MH2's bottom pad column: its
    wider diffusion stops poly.4 from MH2's gate, within licon.14 of MH2's pad licon."""
    lim = plan.OUTER_W_MAX["bottom"]
    assert _problems("ch_bmax", widths={"MFT_H": lim}) == []
    bad = _problems("ch_bmax", widths={"MFT_H": lim + STEP})
    assert len(bad) == 1 and "MFT_H" in bad[0] and "shares a strip" in bad[0], bad


def test_model_refuses_outer_pads_on_columns_they_do_not_serve():
    """An outer pad needs a finger in its row (beyond which it sits); a column whose poly would
    cross that row through a hole is refused."""
    bad = _problems("ch_b042", _with_channel("ch_b042", 3, "bottom"))     # a pfet alone
    assert any("bottom channel takes a column with an nfet" in b for b in bad), bad
    bad = _problems("ch_b042", _with_channel("ch_b042", 1, "top"))        # an nfet alone
    assert any("top channel takes a column with a pfet" in b for b in bad), bad
    assert any("unknown channel" in b for b in _problems("ch_b042", _with_channel("ch_b042", 1, "side")))


def test_model_takes_outer_pads_on_paired_columns():
    """A paired column's pad beyond its finger in the pad's row: its poly crosses the other row
    as that finger's gate.  ch_pair's A column (nfet and pfet 0.42, signal strips beside both)
    may take either outer channel; a paired column keeps the other refusals: ch_b042's output
    inverter (pfet 0.84) is too wide for a top pad, and its clk column has VGND and VPWR end
    strips whose li1 runs to the rail past either pad."""
    assert _problems("ch_pair", _with_channel("ch_pair", 0, "bottom")) == []
    assert _problems("ch_pair", _with_channel("ch_pair", 0, "top")) == []
    bad = _problems("ch_b042", _with_channel("ch_b042", 4, "top"))
    assert len(bad) == 1 and "MIP_H W=840 nm is wider than the top channel's pad allows" in bad[0], bad
    for ch, sup in (("bottom", "VGND"), ("top", "VPWR")):
        bad = _problems("ch_b042", _with_channel("ch_b042", 0, ch))
        assert len(bad) == 1 and f"the {sup} strip on its left runs li1 to the rail" in bad[0], bad


@pytest.mark.parametrize("ch,case,dev", [("bottom", "ch_pbmax", "MNA"), ("top", "ch_ptmax", "MPB")])
def test_model_refuses_a_paired_finger_one_step_too_wide(ch, case, dev):
    lim = plan.OUTER_W_MAX[ch]
    assert _problems(case, widths={dev: lim}) == []
    bad = _problems(case, widths={dev: lim + STEP})
    assert len(bad) == 1 and f"{dev} W={lim + STEP} nm is wider than the {ch} channel's pad allows" in bad[0], bad


def test_model_refuses_a_supply_end_strip_beside_an_outer_pad():
    """MNB's own VGND end strip (contact 0.215 from its centre at L 0.15) would run li1 to the
    rail past a bottom pad; a long gate (the keeper, L 1.0, VPWR beside its top pad) clears it."""
    bad = _problems("ch_t042", _with_channel("ch_t042", 3, "bottom"))
    assert len(bad) == 1 and "VGND strip on its left" in bad[0], bad
    assert _problems("ch_b042") == []         # MKP_H (L 1.0) top pad beside a VPWR strip


# ------------------------------------------------------------------ packing needs

def _packed(case):
    pl, nl = C.placement(C.CASES[case])
    geo = pcheck.validate(pl, nl)
    return pl, nl, geo, rmodel.gap_needs(pl, nl, geo)


@pytest.mark.parametrize("case,gap", [("ch_b042", 2), ("ch_t042", 2)])
def test_outer_pads_pack_at_their_least_pitch(case, gap):
    """Two pads of one outer channel: li.3 between their li1 (OUTER_LI_HX each side), more than
    poly.2 between their poly pads asks; packing puts them exactly there."""
    pitch = 2 * plan.OUTER_LI_HX + R["li.3"]
    assert pitch > 2 * rmodel.PAD_HX + R["poly.2"]
    assert [p for _, p in C.pad_pitch(C.CASES[case])] == [pitch]
    pl, nl, geo, needs = _packed(case)
    a, b = pl.columns[gap - 1], pl.columns[gap]
    assert needs[gap - 1][1] == pitch - (a.l_nm - a.l_nm // 2) - b.l_nm // 2


def test_a_pad_beside_another_columns_end_cap_keeps_poly2():
    """A middle pad beside a bottom-pad column's poly, and a bottom pad beside a neighbour's end
    cap that comes within poly.2 of it (W 0.64: the cap ends at 0.55, the pad at 0.505): the gap
    takes the pad's overhang + poly.2; below W 0.475 the cap clears the pad in y."""
    over = rmodel.pad_over(150)
    poly = lambda w: ("middle", 150, (w, 420))                        # noqa: E731 (clk column)
    bottom = ("bottom", 150, (420, None))
    assert rmodel.pair_need(*poly(640), *bottom) == over + R["poly.2"]
    assert rmodel.pair_need(*bottom, *poly(640)) == over + R["poly.2"]
    assert rmodel.pair_need(*("bottom", 150, (420, None)), *("top", 150, (None, 420))) == 0
    assert rmodel.pair_need(*("middle", 150, (420, 420)), *("top", 150, (None, 420))) == over + R["poly.2"]
    cap_top = lambda w: plan.NDIFF_TOP - w - R["poly.8"]             # noqa: E731
    w_clear = max(w for w in range(420, plan.OUTER_W_MAX["bottom"] + STEP, STEP) if cap_top(w) - rmodel.pad_y("bottom")[1] >= R["poly.2"])
    assert w_clear == 475


def test_a_shared_supply_strip_beside_a_pad_widens_to_its_least_width():
    """ch_bsup: MNB's bottom pad beside the VGND strip it shares with MNC; the strip's contact
    sits at its centre, so the gap is the least one that puts it SUPPLY_STUB_CLEAR from MNB's
    centre; 5 nm less is refused by pad_problems."""
    pl, nl, geo, needs = _packed("ch_bsup")
    half = pl.columns[3].l_nm - pl.columns[3].l_nm // 2
    g = needs[3][1]
    assert (g // 2) - (g // 2) % GRID_NM + half >= plan.SUPPLY_STUB_CLEAR
    g2 = g - STEP
    assert (g2 // 2) - (g2 // 2) % GRID_NM + half < plan.SUPPLY_STUB_CLEAR
    extra = rmodel.least_extra(needs)
    extra[3] -= STEP
    with pytest.raises(EngineError, match="gap 4: gate pads in the bottom/middle channels need"):
        route_placement(pl, nl, geo, extra, 12)


def test_pad_problems_refuses_pads_one_step_too_close():
    pl, nl, geo, needs = _packed("ch_b042")
    extra = rmodel.least_extra(needs)
    cell = rmodel.build_cell(pl, nl, geo, extra, 12)
    assert rmodel.pad_problems(cell, needs) == []
    extra[1] -= STEP
    cell = rmodel.build_cell(pl, nl, geo, extra, 12)
    bad = rmodel.pad_problems(cell, needs)
    assert len(bad) == 1 and bad[0].startswith("gap 2: gate pads in the bottom/bottom channels"), bad


def test_drawing_refuses_a_supply_stub_beside_a_pad():
    """The drawing's own guard (behind the placement check): a VGND contact within
    SUPPLY_STUB_CLEAR of a bottom pad is not drawn."""
    pl, nl = C.placement(C.CASES["ch_t042"])
    cols = _with_channel("ch_t042", 3, "bottom")
    pl = dataclasses.replace(pl, columns=tuple(cols))
    geo = geometry(pl, nl)
    cell = rmodel.build_cell(pl, nl, geo, rmodel.least_extra(rmodel.gap_needs(pl, nl, geo)), 12)
    with pytest.raises(ValueError, match="VGND contact .* runs li1 to its rail within li.3"):
        rdraw.draw_base(cell)


def test_column_channel_defaults_to_middle():
    assert Column().channel == "middle"


# ------------------------------------------------------------------ the proof sweep

@pytest.fixture(scope="module")
def sweep(shared_root):
    def go(out):
        at, past, built = C.run(out)
        return at, past, {n: rdraw.gate_contact_channels(d) for n, (d, _) in built.items()}
    return run_once(shared_root, "channel_sweep", go)


@needs_tools
@pytest.mark.parametrize("case", CASES)
def test_sweep_case_is_clean_and_matches(sweep, case):
    r = sweep[0][case]
    assert r.failures() == [], r.failures()
    assert r.lvs_ok, r.lvs_summary


@needs_tools
@pytest.mark.parametrize("name", sorted(PAST))
def test_sweep_one_step_past_is_flagged(sweep, name):
    """Magic must flag the rule between taps and in the abutment array; the KLayout deck must
    flag it where it has the rule, and report nothing where it has none (licon.14, licon.9)."""
    r = sweep[1][name]
    assert C.flagged(r, name), (PAST[name], r)


def test_past_verdict_fails_on_a_silent_tool():
    """The verdict itself: a drawing whose rule one tool misses, or whose KLayout report holds a
    rule the deck does not have, is not 'flagged'."""
    from amrail.verify.engine_cells import CellCheck
    ok = CellCheck("x", {"li.3": 2}, {"li.3": 4}, {"li.3": 1}, {})
    assert C.flagged(ok, "ch_b042_close")
    assert not C.flagged(CellCheck("x", {"li.3": 2}, {}, {"li.3": 1}, {}), "ch_b042_close")
    assert not C.flagged(CellCheck("x", {"li.3": 2}, {"li.3": 4}, {}, {}), "ch_b042_close")
    assert C.flagged(CellCheck("x", {"licon.14": 2}, {"licon.14": 9}, {}, {}), "ch_bmax_wide")
    assert not C.flagged(CellCheck("x", {"licon.14": 2}, {"licon.14": 9}, {"x": 1}, {}), "ch_bmax_wide")
