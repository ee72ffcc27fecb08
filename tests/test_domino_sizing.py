"""Domino cell sizing (amrail.char.domino_sizing): device roles on every hand CDL, the
resized CDL, the many-point deck, and the sizing rule on planted sweep data (the expected
point, and just past each limit the next one, each side; one corner failing while the
other passes).  One real sweep point is checked against the domino bench itself."""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from amrail import cdl
from amrail.char import domino as D
from amrail.char import domino_sizing as S

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LIBRARY = [c for f in S.FAMILIES for c in S.parts(f)]
needs_tools = pytest.mark.needs("ngspice", "$PDK_ROOT")


def _netlist(cell: str) -> cdl.Netlist:
    return cdl.read(S.CELL_DIR / f"{cell}.cdl", f"amrail__{cell}")


# ------------------------------------------------------------------ roles and resizing


@pytest.mark.parametrize("cell", LIBRARY)
def test_roles_of_every_cell(cell):
    logic = S.part_logic(cell)
    roles = S.roles(_netlist(cell), logic)
    n_out = len(logic.outputs)
    count = {r: sum(v == r for v in roles.values()) for r in S.ROLES}
    for r in ("precharge", "keeper", "inv_n", "inv_p"):
        assert count[r] == n_out, (r, roles)
    assert count["foot"] == (1 if S.form(S.family_of(cell)) == "d1" else 0)
    assert count["evaluate"] >= n_out
    # structure and the name convention agree on every device
    assert all(S.named_role(n) in (None, r) for n, r in roles.items())


def _swap_names(text: str, a: str, b: str) -> str:
    return re.sub(rf"^(M{a}|M{b})\b", lambda m: "M" + (b if m.group(1) == "M" + a else a), text, flags=re.M)


def test_role_name_and_wiring_disagree(tmp_path):
    text = (S.CELL_DIR / "and2_d2.cdl").read_text()
    bad = tmp_path / "bad.cdl"
    bad.write_text(_swap_names(text, "KP_H", "IN_H"))       # keeper named as inverter n and back
    with pytest.raises(ValueError, match="named as"):
        S.roles(cdl.read(bad, "amrail__and2_d2"), S.part_logic("and2_d2"))


def test_device_without_a_role(tmp_path):
    text = (S.CELL_DIR / "and2_d2.cdl").read_text().replace(
        ".ENDS", "MXTRA nh d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ENDS")
    odd = tmp_path / "odd.cdl"
    odd.write_text(text)
    with pytest.raises(ValueError, match="no sizing role"):
        S.roles(cdl.read(odd, "amrail__and2_d2"), S.part_logic("and2_d2"))


@pytest.mark.parametrize("cell", LIBRARY)
def test_sized_cdl_has_every_role_at_its_size(cell, tmp_path):
    logic = S.part_logic(cell)
    sizes = S.Sizes(pre_w=0.64, ev_w=0.36, foot_w=1.0, keep_w=0.84, keep_l=0.35, inv_n=0.5, inv_p=1.26)
    out = S.sized_cdl(S.CELL_DIR / f"{cell}.cdl", f"amrail__{cell}", logic, sizes, tmp_path / "x.cdl", "sized")
    before, after = _netlist(cell), cdl.read(out, "sized")
    roles = S.roles(before, logic)
    assert [d.name for d in after.devices] == [d.name for d in before.devices]
    for d, d0 in zip(after.devices, before.devices):
        assert (d.w, d.l) == sizes.wl(roles[d.name]), d
        narrow = d.kind == "n" and d.w < S.NFET_NARROW
        assert d.model == (S.NFET_SC if narrow else S.NFET if d.kind == "n" else d0.model), d
    # comments and pin order are those of the hand CDL
    assert out.read_text().count("\n*") == (S.CELL_DIR / f"{cell}.cdl").read_text().count("\n*")
    assert after.ports == before.ports


@pytest.mark.parametrize("role, w, ok", [
    ("evaluate", S.NFET_W_MIN, True), ("evaluate", S.NFET_W_MIN - 0.01, False),
    ("inv_n", S.NFET_W_MIN, True), ("inv_n", S.NFET_W_MIN - 0.01, False),
    ("keeper", S.PFET_W_MIN, True), ("keeper", S.PFET_W_MIN - 0.01, False),
    ("precharge", S.PFET_W_MIN, True), ("precharge", S.PFET_W_MIN - 0.01, False),
])
def test_width_limits(role, w, ok):
    field_ = {"evaluate": "ev_w", "inv_n": "inv_n", "keeper": "keep_w", "precharge": "pre_w"}[role]
    sizes = dataclasses.replace(S.FIRST_GUESS, **{field_: w})
    if ok:
        sizes.check()
    else:
        with pytest.raises(ValueError, match=role):
            sizes.check()


def test_diffusion_estimate(tmp_path):
    """Contacted diffusion on wired nets (ports, supplies, nets that gate a device), the shared
    gap on nets only channels touch (inside a stack, the foot node)."""
    nl = _netlist("and2_d1")
    sub = S.write_sized(nl, tmp_path / "x.spice")
    text = sub.path.read_text()
    card = {ln.split()[0]: dict(kv.split("=") for kv in ln.split()[6:])
            for ln in text.splitlines() if ln.startswith("X")}
    dev = {d.name: d for d in nl.devices}
    w, wf = dev["MH1"].w, dev["MFT"].w
    assert float(card["XMH1"]["ad"]) == pytest.approx(w * S.SD_CONTACTED)      # d_h: gates the inverter
    assert float(card["XMH1"]["as"]) == pytest.approx(w * S.SD_SHARED)         # nh: inside the stack
    assert float(card["XMH1"]["ps"]) == pytest.approx(w + 2 * S.SD_SHARED)
    assert float(card["XMFT"]["ad"]) == pytest.approx(wf * S.SD_SHARED)        # ft: the foot node
    assert float(card["XMFT"]["as"]) == pytest.approx(wf * S.SD_CONTACTED)     # VGND
    assert float(card["XMFT"]["ps"]) == pytest.approx(2 * (wf + S.SD_CONTACTED))
    assert len(card) == len(nl.devices)


def test_parts_and_their_logic():
    for f in S.FAMILIES:
        ps = S.parts(f)
        outs = [o for p in ps for o in S.part_logic(p).outputs]
        assert sorted(outs) == sorted(S.family_logic(f).outputs), f


# ------------------------------------------------------------------ many points in one deck


def test_multi_deck_keeps_points_apart(tmp_path):
    logic = S.part_logic("and2_d2")
    subs = []
    for k, sizes in enumerate((S.FIRST_GUESS, dataclasses.replace(S.FIRST_GUESS, keep_l=0.5))):
        src = S.sized_cdl(S.CELL_DIR / "and2_d2.cdl", "amrail__and2_d2", logic, sizes,
                          tmp_path / f"p{k}.cdl", f"p{k}")
        subs.append(D.prepare(src, f"p{k}", tmp_path))
    text, plans = S.multi_deck(subs, logic, "tt_025C_1v80")
    one, _ = D.deck(subs[0], logic, "tt_025C_1v80")
    assert len(plans) == 2
    # each point sweeps its own noise source, and every measure of the bench appears once per point
    assert re.findall(r"^dc (\S+)", text, re.M) == ["Vs0_NOISE", "Vs1_NOISE"]
    n_meas = len(re.findall(r"^meas ", one, re.M))
    for key in ("s0_", "s1_"):
        extra = len(S._extra_measures(logic, "tt_025C_1v80"))
        assert len(re.findall(rf"^meas \w+ {key}", text, re.M)) == n_meas + extra
    elems = [ln.split()[0] for ln in text.splitlines() if ln[:1] in "VCX"]
    assert len(elems) == len(set(elems)), "an element name is used twice"


# ------------------------------------------------------------------ the rule on planted data


def _figs(t_eval, nm=0.9, t_pre=None, functional=1.0):
    """Figures at both corners; t_eval, nm, t_pre per corner as (tt, ss) or one value."""
    def two(x):
        return x if isinstance(x, tuple) else (x, x)
    t_pre = two(t_pre if t_pre is not None else 50e-12)
    return {c: {"functional": two(functional)[i], "t_eval": two(t_eval)[i], "t_pre": t_pre[i],
                "energy": 30e-15, "nm": two(nm)[i], "c_in": 1e-15, "c_clk": 1e-15}
            for i, c in enumerate(CORNERS)}


WIDTHS = (0.42, 0.5, 0.64, 0.8, 1.0)


def _knee_rows(e_at_064=(0.1, 0.1), nm_at_064=(0.9, 0.9), functional_064=1.0):
    """t_eval falling steeply to 0.64 (e = 1.0 on each step), then by ``e_at_064`` (per corner)
    to 0.8, then flat."""
    rows, t = [], {0: 200e-12, 1: 300e-12}
    for i, w in enumerate(WIDTHS):
        if i:
            prev = WIDTHS[i - 1]
            e = (1.0, 1.0) if w <= 0.64 else e_at_064 if w == 0.8 else (0.0, 0.0)
            t = {k: t[k] * (1 - e[k] * (w - prev) / prev) for k in (0, 1)}
        nm = nm_at_064 if w == 0.64 else (0.9, 0.9)
        fn = functional_064 if w == 0.64 else 1.0
        rows.append(S.Row(w, S.Sizes(ev_w=w, foot_w=w), _figs((t[0], t[1]), nm, functional=fn)))
    return rows


def test_knee_picks_the_expected_width():
    rows = _knee_rows()
    assert S.choose("evaluate", rows, CORNERS) == 2            # 0.64
    assert S.elasticity(rows[1], rows[2], CORNERS[0]) == pytest.approx(1.0)


@pytest.mark.parametrize("e, which, pick", [
    (S.E_KNEE - 1e-3, "both", 2),         # just inside: stop at 0.64
    (S.E_KNEE + 1e-3, "both", 3),         # just past: widen to 0.8
    (S.E_KNEE + 1e-3, "ss", 3),           # past at one corner only: still widen
    (S.E_KNEE + 1e-3, "tt", 3),
])
def test_knee_just_past_the_limit(e, which, pick):
    lo = S.E_KNEE - 0.1
    es = (e, e) if which == "both" else (e, lo) if which == "tt" else (lo, e)
    rows = _knee_rows(e_at_064=es)
    assert S.elasticity(rows[2], rows[3], CORNERS[0]) == pytest.approx(es[0])
    assert S.choose("foot", rows, CORNERS) == pick


@pytest.mark.parametrize("nm, pick", [
    ((S.NM_FLOOR + 1e-3, S.NM_FLOOR + 1e-3), 2),     # just above the floor: 0.64
    ((S.NM_FLOOR - 1e-3, S.NM_FLOOR - 1e-3), 1),     # just below: the narrower 0.5
    ((S.NM_FLOOR + 0.2, S.NM_FLOOR - 1e-3), 1),      # below at ss only
    ((S.NM_FLOOR - 1e-3, S.NM_FLOOR + 0.2), 1),      # below at tt only
])
def test_knee_noise_margin_floor(nm, pick):
    assert S.choose("inv_p", _knee_rows(nm_at_064=nm), CORNERS) == pick


@pytest.mark.parametrize("functional, pick", [(1.0, 2), ((1.0, 0.0), 1), ((0.0, 1.0), 1)])
def test_knee_functional_at_every_corner(functional, pick):
    assert S.choose("evaluate", _knee_rows(functional_064=functional), CORNERS) == pick


@pytest.mark.parametrize("role, row", [("inv_p", "p"), ("precharge", "p"), ("keeper", "p"),
                                       ("evaluate", "n"), ("foot", "n"), ("inv_n", "n")])
@pytest.mark.parametrize("past", [False, True])
def test_one_finger_of_its_row_is_the_widest_admissible(role, row, past):
    """A device exactly as wide as its row's largest finger is admissible; one grid step (5 nm)
    wider it needs a second finger and the size is not, whatever its figures."""
    w = S.ROW_MAX_UM[row] + (0.005 if past else 0.0)
    field_ = {"inv_p": "inv_p", "precharge": "pre_w", "keeper": "keep_w", "evaluate": "ev_w",
              "foot": "foot_w", "inv_n": "inv_n"}[role]
    sizes = dataclasses.replace(S.Sizes(), **{field_: w})
    assert S.one_finger(sizes) is not past
    assert S.admissible(S.Row(w, sizes, _figs(100e-12)), CORNERS) is not past


def test_knee_none_admissible():
    rows = [dataclasses.replace(r, figs=_figs(100e-12, nm=S.NM_FLOOR - 1e-3)) for r in _knee_rows()]
    assert S.choose("evaluate", rows, CORNERS) is None


LS = (0.15, 0.35, 0.5, 1.0, 2.0)


def _keeper_rows(t_ss=(150, 120, 121, 130, 160), nm=None, wide_t=100):
    """Slowest corner (ss) t_eval per L (ps), tt 30 % faster; plus a wider keeper at L 0.15."""
    nm = nm or {}
    rows = [S.Row((S.KEEPER_W, l), S.Sizes(keep_l=l), _figs((t * 0.7e-12, t * 1e-12), nm.get(l, 0.9)))
            for l, t in zip(LS, t_ss)]
    rows.append(S.Row((0.84, 0.15), S.Sizes(keep_w=0.84, keep_l=0.15), _figs((wide_t * 0.7e-12, wide_t * 1e-12))))
    return rows


def test_keeper_picks_the_longest_of_the_fastest_admissible_lengths():
    # 0.35 (120 ps) and 0.5 (121 ps) tie within KEEPER_TIE: the longer; 1.0 (130 ps) is past
    # the tie; the wide keeper is faster still but not at the keeper width
    assert S.choose("keeper", _keeper_rows(), CORNERS) == 2


@pytest.mark.parametrize("t_05, pick", [
    (120 * (1 + S.KEEPER_TIE) - 0.01, 2),     # 0.5 slower than 0.35, but within the tie: the longer 0.5
    (120 * (1 + S.KEEPER_TIE) + 0.01, 1),     # 0.5 slower by just more than the tie: 0.35
])
def test_keeper_tie_limit(t_05, pick):
    # 0.35 at 120 ps, the fastest: 0.5 ties with it when t_05 <= 120 * (1 + KEEPER_TIE)
    t = (150, 120, t_05, 130, 160)
    assert S.choose("keeper", _keeper_rows(t_ss=t), CORNERS) == pick


@pytest.mark.parametrize("nm, pick", [
    ((S.NM_FLOOR + 1e-3, S.NM_FLOOR + 1e-3), 2),
    ((S.NM_FLOOR + 1e-3, S.NM_FLOOR - 1e-3), 1),    # 0.5 below the floor at ss: 0.35, alone in its tie
    ((S.NM_FLOOR - 1e-3, S.NM_FLOOR + 1e-3), 1),
])
def test_keeper_noise_margin_floor(nm, pick):
    assert S.choose("keeper", _keeper_rows(nm={0.5: nm}), CORNERS) == pick


def _pre_rows(t_pre_064):
    """t_eval 100 ps at both corners; t_pre 120 ps at 0.42, ``t_pre_064`` at 0.64, 80 ps at 0.84."""
    tp = (120e-12, t_pre_064, 80e-12)
    return [S.Row(w, S.Sizes(pre_w=w), _figs(100e-12, t_pre=t)) for w, t in zip((0.42, 0.64, 0.84), tp)]


@pytest.mark.parametrize("t_pre, pick", [
    (100e-12, 1),                       # equal to t_eval: meets t_pre <= t_eval
    (100e-12 + 1e-15, 2),               # 1 fs past: the next width
    ((100e-12, 100e-12 + 1e-15), 2),    # past at ss only
    ((100e-12 + 1e-15, 100e-12), 2),    # past at tt only
])
def test_precharge_limit(t_pre, pick):
    assert S.choose("precharge", _pre_rows(t_pre), CORNERS) == pick


@pytest.mark.parametrize("e, pick", [(S.E_KNEE - 1e-3, 1), (S.E_KNEE + 1e-3, 2)])
def test_precharge_none_fast_enough_takes_the_knee(e, pick):
    """No width brings t_pre down to t_eval (100 ps): the knee of t_pre vs width instead,
    with e planted just inside / just past E_KNEE on the step 0.64 -> 0.84."""
    ws, t = (0.42, 0.64, 0.84), [200e-12, 150e-12]
    t.append(t[1] * (1 - e * (ws[2] - ws[1]) / ws[1]))
    rows = [S.Row(w, S.Sizes(pre_w=w), _figs(100e-12, t_pre=x)) for w, x in zip(ws, t)]
    assert S.elasticity(rows[1], rows[2], CORNERS[1], "t_pre") == pytest.approx(e)
    assert S.choose("precharge", rows, CORNERS) == pick


def test_family_figures_combine_parts():
    a, b = S.Point("x_g", S.FIRST_GUESS), S.Point("x_p", S.FIRST_GUESS)
    a.figs = {"tt": {"functional": 1.0, "t_eval": 100e-12, "t_pre": 90e-12, "energy": 10e-15, "nm": 0.8,
                     "c_in": {"a_h": 1e-15, "b_h": 1e-15}, "c_clk": 1e-15}}
    b.figs = {"tt": {"functional": 0.0, "t_eval": 120e-12, "t_pre": 80e-12, "energy": 20e-15, "nm": 0.9,
                     "c_in": {"a_h": 2e-15, "b_l": 1e-15}, "c_clk": 2e-15}}
    f = S.family_figs([a, b], "tt")
    assert f == {"functional": 0.0, "t_eval": 120e-12, "t_pre": 90e-12, "energy": pytest.approx(30e-15),
                 "nm": 0.8, "c_in": pytest.approx(3e-15), "c_clk": pytest.approx(3e-15)}


@pytest.mark.parametrize("nm, functional, bad", [
    ((S.NM_FLOOR, S.NM_FLOOR), 1.0, 0),
    ((S.NM_FLOOR, S.NM_FLOOR - 1e-3), 1.0, 1),       # one corner just below the floor
    ((S.NM_FLOOR - 1e-3, S.NM_FLOOR), 1.0, 1),
    ((S.NM_FLOOR, S.NM_FLOOR), (1.0, 0.0), 1),       # not functional at one corner
])
def test_checks_of_chosen_sizes(nm, functional, bad):
    assert len(S.checks(_figs(100e-12, nm, functional=functional))) == bad


@pytest.mark.parametrize("t_pre, slower", [
    (100e-12, []),
    ((100e-12, 100e-12 + 1e-15), ["ss_100C_1v60"]),
    ((100e-12 + 1e-15, 100e-12), ["tt_025C_1v80"]),
])
def test_precharge_slower_than_evaluate(t_pre, slower):
    assert S.precharge_slower(_figs(100e-12, t_pre=t_pre)) == slower


def test_hold_deck_measures_every_output_that_must_stay_low(tmp_path):
    logic = S.part_logic("and2_d1")
    sub = D.prepare(S.CELL_DIR / "and2_d1.cdl", "amrail__and2_d1", tmp_path)
    text, plan = S.hold_deck([(sub, logic)], "tt_025C_1v80")
    lows = [(key, o) for key, _, low in plan[0] for o in low]
    assert len(lows) == len(D.codes(logic))          # one output of two stays low per code
    for key, o in lows:
        for m in ("hx", "hd", "ht"):
            assert f"meas tran {m}{key}_{o} " in text
    assert "v(xhs0_0.d_l)" in text or "v(xhs0_0.d_h)" in text


# ------------------------------------------------------------------ ngspice


@needs_tools
def test_one_real_point_matches_the_bench(tmp_path):
    """A two-point deck (first guess, keeper L 0.5) of and2_d2: the first point's figures are
    the domino bench's own (amrail.char.domino.run on the same subcircuit), at both corners,
    and the second point's noise margin differs (each point is measured on its own)."""
    pts = [S.Point("and2_d2", S.FIRST_GUESS), S.Point("and2_d2", dataclasses.replace(S.FIRST_GUESS, keep_l=0.5))]
    (tmp_path / "ref").mkdir()
    sub = S.sized_subckt("and2_d2", S.FIRST_GUESS, tmp_path / "ref", "ref")
    logic = S.part_logic("and2_d2")
    with ThreadPoolExecutor(max_workers=3) as ex:
        refs = {c: ex.submit(D.run, sub, logic, c, tmp_path / "ref") for c in CORNERS}
        cpu = S.run_points(pts, tmp_path / "pts", CORNERS, per_deck=2, jobs=2)
        refs = {c: f.result() for c, f in refs.items()}
    assert cpu > 0
    for c in CORNERS:
        ref, got = refs[c], pts[0].figs[c]
        assert got["functional"] == 1.0 and ref.functional
        assert got["t_eval"] == pytest.approx(ref.worst_eval, rel=1e-6)
        assert got["t_pre"] == pytest.approx(ref.worst_precharge, rel=1e-6)
        assert got["energy"] == pytest.approx(ref.mean_energy, rel=1e-6)
        assert got["nm"] == pytest.approx(ref.noise_margin, abs=1e-6)
        assert 0.1e-15 < min(got["c_in"].values()) and max(got["c_in"].values()) < 5e-15
        assert 0.1e-15 < got["c_clk"] < 5e-15
        # a shorter keeper is stronger: more margin
        assert pts[1].figs[c]["nm"] > got["nm"] + 0.02
