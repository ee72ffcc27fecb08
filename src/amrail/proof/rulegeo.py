"""Rule-proof geometry: for a representative set of SKY130 rules, the
minimum legal geometry (``delta_nm == 0``) and the same geometry moved by
``delta_nm`` on the dimension the rule governs: one grid step past each side
of the rule's limit that has one (:attr:`Case.sides`): ``-GRID_NM`` below a
minimum width, spacing or area, ``+GRID_NM`` above an upper limit (a cut that
must be an exact square, a latch-up distance that must stay below its value).

Pure drawing code: every dimension is read from :mod:`amrail.rules` -- the
rule under test and every other dimension that keeps the rest of the
geometry legal (enclosures, areas, implants, wells).  Every shape is
tap-safe for Magic's ``drc(full)``: metal-, li- or poly-only shapes, or
contacted taps (an n-well always holds a contacted n-tap, nwell.4); a
diffusion stands within LU.2/LU.3 of a contacted tap of its own (the poly.7
pfet beside its n-tap), except in the latch-up cases, which put it at that
distance and one grid step beyond.

:func:`combined` puts every case into one flat layout, left to right, each at
its limit or moved by its own delta, and says which window of the layout
belongs to which case; :func:`plant` is that layout with every case at its
limit and at most one case one grid step past.

    from amrail.proof.rulegeo import draw, plant, CASES
    draw("li.1", 0)      # li1 strip li.1 wide (legal)
    draw("li.1", -5)     # the same strip 5 nm narrower (both tools flag li.1)
    plant(CASES["ct.1"].sides[1])   # every case at its limit, the mcon 5 nm too large
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..geom import Drawing, Rect
from ..pcell.tap import draw_tap, tap_height
from ..rules import GRID_NM, R, RULES, area_nm2, snap_up


@dataclass(frozen=True)
class Above:
    """An upper limit of a rule (past it: one grid step above).  ``magic``/``klayout`` are the
    labels each tool reports there; an empty label comes with its ``*_unchecked`` statement
    saying that the tool has no check for this side (and what shows it)."""
    magic: str = ""
    klayout: str = ""
    magic_unchecked: str = ""
    klayout_unchecked: str = ""


@dataclass(frozen=True)
class Side:
    """One side of a rule's limit: the geometry ``delta`` nm past it, and the label under which
    each tool must flag it ("" where the tool has no check for the side, ``*_unchecked`` then
    says why and the tool must report nothing there)."""
    rule: str
    name: str                  # "below" | "above"
    delta: int
    magic: str
    klayout: str
    magic_unchecked: str = ""
    klayout_unchecked: str = ""

    def __post_init__(self):
        for tool in ("magic", "klayout"):
            if bool(getattr(self, tool)) == bool(getattr(self, tool + "_unchecked")):
                raise ValueError(f"{self.id}: give {tool}'s label or state why it has no check, "
                                 f"not both or neither")

    @property
    def id(self) -> str:
        return f"{self.rule}-{self.name}"


@dataclass(frozen=True)
class Case:
    """One rule under proof.

    ``magic``/``klayout`` are the labels under which each tool reports it
    one grid step below.  They default to ``Rule.magic`` (or the name) and the
    table name; an override is given only where the tool's label differs and
    says why.

    ``klayout_unchecked`` states that the kit's KLayout deck has no check for
    the rule (and what shows it): the proof then requires Magic alone to flag
    the geometry one grid step below, and KLayout to report nothing there,
    so the statement fails as soon as the deck starts checking the rule.

    ``below``: the rule has a lower limit (every width, spacing, area); a rule
    that is only an upper limit (a latch-up distance) sets it False.
    ``above``: the rule's upper limit, where it has one.
    """
    rule: str
    fn: Callable[[int], Drawing]
    magic_override: str = ""
    klayout_override: str = ""
    note: str = ""
    klayout_unchecked: str = ""
    below: bool = True
    above: Above | None = None

    def __post_init__(self):
        if not (self.below or self.above):
            raise ValueError(f"{self.rule}: a case needs a side")

    @property
    def klayout_checks(self) -> bool:
        """Does the kit's KLayout deck check this rule (below its limit)?"""
        return not self.klayout_unchecked

    @property
    def magic(self) -> str:
        return self.magic_override or RULES[self.rule].magic or self.rule

    @property
    def klayout(self) -> str:
        return self.klayout_override or self.rule

    @property
    def sides(self) -> tuple[Side, ...]:
        """Each side of the limit, one grid step past it."""
        out = []
        if self.below:
            out.append(Side(self.rule, "below", -GRID_NM, self.magic,
                            "" if self.klayout_unchecked else self.klayout,
                            klayout_unchecked=self.klayout_unchecked))
        if self.above:
            a = self.above
            out.append(Side(self.rule, "above", GRID_NM, a.magic, a.klayout,
                            a.magic_unchecked, a.klayout_unchecked))
        return tuple(out)


# ----------------------------------------------------------------- helpers


def _len_for_area(area_rule: str, width: int) -> int:
    """Shortest on-grid length that gives a ``width`` wide rect the rule's area."""
    return snap_up(-(-area_nm2(area_rule) // width))


def _half_floor(v: int) -> int:
    """v // 2 rounded down to the grid."""
    h = v // 2
    return h - h % GRID_NM


def _strip(d: Drawing, layer: str, x0: int, w: int, length: int) -> Rect:
    """A vertical strip ``w`` wide (x) and ``length`` long (y), from (x0, 0)."""
    return d.add(layer, Rect(x0, 0, x0 + w, length))


def _wire_pair(name: str, layer: str, width_rule: str, space: int,
               area_rule: str | None, length_of: int | None = None) -> Drawing:
    d = Drawing(name)
    w = R[width_rule]
    length = _len_for_area(area_rule, w) if area_rule else length_of
    _strip(d, layer, 0, w, length)
    _strip(d, layer, w + space, w, length)
    return d


def _tap_min_length() -> int:
    """Shortest legal one-licon tap strip (licon.7 at both ends, tap area)."""
    return max(R["licon.1"] + 2 * R["licon.7"],
               snap_up(-(-max(area_nm2("nsd.10b"), area_nm2("psd.10b")) // tap_height())))


def _name(rule: str, delta: int) -> str:
    tag = "min" if delta == 0 else (f"m{-delta}" if delta < 0 else f"p{delta}")
    return "rule_" + rule.replace(".", "_").replace("/", "_") + "_" + tag


# ----------------------------------------------------------------- poly


def _poly_1a(delta: int) -> Drawing:
    d = Drawing(_name("poly.1a", delta))
    w = R["poly.1a"] + delta
    _strip(d, "poly", 0, w, 4 * R["poly.1a"])
    return d


def _poly_2(delta: int) -> Drawing:
    return _wire_pair(_name("poly.2", delta), "poly", "poly.1a", R["poly.2"] + delta,
                      None, 4 * R["poly.1a"])


def _poly_7(delta: int) -> Drawing:
    """A pfet (W difftap.2, L poly.1a) whose diffusion extends poly.7 beyond the gate on the
    left and poly.7 (+delta) on the right, in psdm, in an n-well that also holds a contacted
    n-tap (nwell.4, LU.3 for Magic's drc(full)); the tap stands to the left with the two
    implants nsd.2 apart, the well encloses the p-diffusion by difftap.8 and the tap by
    difftap.10 and is at least nwell.1 each way."""
    d = Drawing(_name("poly.7", delta))
    w, l, ext = R["difftap.2"], R["poly.1a"], R["poly.7"]
    pdiff = d.add("diff", Rect(0, 0, ext + l + ext + delta, w))
    d.add("poly", Rect(ext, -R["poly.8"], ext + l, w + R["poly.8"]))
    d.add("psdm", pdiff.grown(R["psd.5a"]))
    tl, th = _tap_min_length(), tap_height()
    tx1 = -(R["psd.5a"] + R["nsd.2"] + R["nsd.5a"])
    tap = draw_tap("ntap", tl, depth=1, x0=tx1 - tl, y0=_half_floor(w - th), d=d).tap
    well = pdiff.grown(R["difftap.8"]).union_bbox(tap.grown(R["difftap.10"]))
    gy = snap_up(-(-max(0, R["nwell.1"] - well.h) // 2))
    d.add("nwell", well.grown(0, gy))
    return d


# ----------------------------------------------------------------- li1


def _li_1(delta: int) -> Drawing:
    d = Drawing(_name("li.1", delta))
    w = R["li.1"] + delta
    _strip(d, "li1", 0, w, _len_for_area("li.6", w))   # area stays legal: only li.1 moves
    return d


def _li_3(delta: int) -> Drawing:
    return _wire_pair(_name("li.3", delta), "li1", "li.1", R["li.3"] + delta, "li.6")


def _li_6(delta: int) -> Drawing:
    d = Drawing(_name("li.6", delta))
    w = R["li.1"]
    _strip(d, "li1", 0, w, _len_for_area("li.6", w) + delta)
    return d


# ----------------------------------------------------------------- met1 / met2


def _m1_1(delta: int) -> Drawing:
    d = Drawing(_name("m1.1", delta))
    w = R["m1.1"] + delta
    _strip(d, "met1", 0, w, _len_for_area("m1.6", w))
    return d


def _m1_2(delta: int) -> Drawing:
    return _wire_pair(_name("m1.2", delta), "met1", "m1.1", R["m1.2"] + delta, "m1.6")


def _m1_6(delta: int) -> Drawing:
    d = Drawing(_name("m1.6", delta))
    w = R["m1.1"]
    _strip(d, "met1", 0, w, _len_for_area("m1.6", w) + delta)
    return d


def _m2_1(delta: int) -> Drawing:
    d = Drawing(_name("m2.1", delta))
    w = R["m2.1"] + delta
    _strip(d, "met2", 0, w, _len_for_area("m2.6", w))
    return d


def _m2_2(delta: int) -> Drawing:
    return _wire_pair(_name("m2.2", delta), "met2", "m2.1", R["m2.2"] + delta, "m2.6")


def _m2_6(delta: int) -> Drawing:
    d = Drawing(_name("m2.6", delta))
    w = R["m2.1"]
    _strip(d, "met2", 0, w, _len_for_area("m2.6", w) + delta)
    return d


# ----------------------------------------------------------------- cuts


def _cut_pair(d: Drawing, cut: str, size: int, space: int) -> Rect:
    """Two square cuts in a row along x from (0, 0); returns their bbox."""
    d.add(cut, Rect(0, 0, size, size))
    d.add(cut, Rect(size + space, 0, 2 * size + space, size))
    return Rect(0, 0, 2 * size + space, size)


def _cover(d: Drawing, layer: str, cuts: Rect, enc_x: int, enc_y: int,
           width_rule: str, area_rule: str | None) -> Rect:
    """``layer`` around ``cuts`` with the given enclosures, made at least
    ``width_rule`` wide and ``area_rule`` large (grown along x)."""
    r = cuts.grown(enc_x, enc_y)
    if r.h < R[width_rule]:
        r = r.grown(0, snap_up(-(-(R[width_rule] - r.h) // 2)))
    if area_rule and r.w * r.h < area_nm2(area_rule):
        extra = _len_for_area(area_rule, r.h) - r.w
        r = Rect(r.x0 - snap_up(-(-extra // 2)), r.y0, r.x1 + snap_up(-(-extra // 2)), r.y1)
    return d.add(layer, r)


def _ct_2(delta: int) -> Drawing:
    """Two mcons on li1 under met1, ct.2 (+delta) apart."""
    d = Drawing(_name("ct.2", delta))
    cuts = _cut_pair(d, "mcon", R["ct.1"], R["ct.2"] + delta)
    _cover(d, "li1", cuts, R["ct.4"], R["ct.4"], "li.1", "li.6")
    _cover(d, "met1", cuts, R["m1.5"], R["m1.4"], "m1.1", "m1.6")
    return d


def _via_2(delta: int) -> Drawing:
    """Two vias between met1 and met2, via.2 (+delta) apart."""
    d = Drawing(_name("via.2", delta))
    cuts = _cut_pair(d, "via", R["via.1a"], R["via.2"] + delta)
    _cover(d, "met1", cuts, R["via.5a"], R["via.4a"], "m1.1", "m1.6")
    _cover(d, "met2", cuts, R["m2.5"], R["m2.4"], "m2.1", "m2.6")
    return d


def _ct_1(delta: int) -> Drawing:
    """One mcon ct.1 (+delta) square on li1 under met1, both covers at their enclosures."""
    d = Drawing(_name("ct.1", delta))
    s = R["ct.1"] + delta
    cut = d.add("mcon", Rect(0, 0, s, s))
    _cover(d, "li1", cut, R["ct.4"], R["ct.4"], "li.1", "li.6")
    _cover(d, "met1", cut, R["m1.5"], R["m1.4"], "m1.1", "m1.6")
    return d


def _via_1a(delta: int) -> Drawing:
    """One via via.1a (+delta) square between met1 and met2, both covers at their enclosures."""
    d = Drawing(_name("via.1a", delta))
    s = R["via.1a"] + delta
    cut = d.add("via", Rect(0, 0, s, s))
    _cover(d, "met1", cut, R["via.5a"], R["via.4a"], "m1.1", "m1.6")
    _cover(d, "met2", cut, R["m2.5"], R["m2.4"], "m2.1", "m2.6")
    return d


# ----------------------------------------------------------------- taps


def _ptap(d: Drawing, x0: int, y0: int = 0, implant: bool = True) -> Rect:
    return draw_tap("ptap", _tap_min_length(), depth=1, x0=x0, y0=y0,
                    implant=implant, d=d).tap


def _difftap_3(delta: int) -> Drawing:
    """Two contacted p-taps difftap.3 (+delta) apart under one psdm."""
    d = Drawing(_name("difftap.3", delta))
    a = _ptap(d, 0, implant=False)
    b = _ptap(d, a.x1 + R["difftap.3"] + delta, implant=False)
    d.add("psdm", a.union_bbox(b).grown(R["psd.5a"]))
    return d


def _difftap_1(delta: int) -> Drawing:
    """A contacted p-tap with a tap finger difftap.1 (+delta) wide on top."""
    d = Drawing(_name("difftap.1", delta))
    t = _ptap(d, 0, implant=False)
    w = R["difftap.1"] + delta
    x0 = t.x0 + _half_floor(t.w - w)
    finger = d.add("tap", Rect(x0, t.y1, x0 + w, t.y1 + 2 * R["difftap.1"]))
    d.add("psdm", t.grown(R["psd.5a"]))
    d.add("psdm", finger.grown(R["psd.5a"]))
    return d


def _licon_2(delta: int) -> Drawing:
    """A p-tap with two licons licon.2 (+delta) apart under one li1 strip."""
    d = Drawing(_name("licon.2", delta))
    lc = R["licon.1"]
    h = tap_height()
    y = _half_floor(h - lc)
    x = R["licon.7"]
    cuts = Rect(x, y, x + 2 * lc + R["licon.2"] + delta, y + lc)
    d.add("licon1", Rect(cuts.x0, y, cuts.x0 + lc, y + lc))
    d.add("licon1", Rect(cuts.x1 - lc, y, cuts.x1, y + lc))
    t = d.add("tap", Rect(0, 0, cuts.x1 + R["licon.7"], h))
    _cover(d, "li1", cuts, R["li.5"], 0, "li.1", "li.6")
    d.add("psdm", t.grown(R["psd.5a"]))
    return d


def _licon_1(delta: int) -> Drawing:
    """A p-tap holding one licon licon.1 (+delta) square: the tap encloses it by licon.7
    along x and licon.5a across, li1 by li.5 along x."""
    d = Drawing(_name("licon.1", delta))
    s = R["licon.1"] + delta
    cut = d.add("licon1", Rect(0, 0, s, s))
    t = d.add("tap", cut.grown(R["licon.7"], R["licon.5a"]))
    _cover(d, "li1", cut, R["li.5"], 0, "li.1", "li.6")
    d.add("psdm", t.grown(R["psd.5a"]))
    return d


# ----------------------------------------------------------------- n-well


def _well_with_tap(d: Drawing, x0: int, w: int) -> Rect:
    """An n-well ``w`` wide (x) holding a contacted n-tap (nwell.4)."""
    tl, th = _tap_min_length(), tap_height()
    enc = R["difftap.10"]
    h = max(R["nwell.1"], th + 2 * enc)
    if w < tl + 2 * enc:
        raise ValueError(f"n-well {w} nm cannot hold a {tl} nm n-tap with difftap.10")
    well = d.add("nwell", Rect(x0, 0, x0 + w, h))
    draw_tap("ntap", tl, depth=1, x0=x0 + _half_floor(w - tl), y0=_half_floor(h - th), d=d)
    return well


def _nwell_1(delta: int) -> Drawing:
    d = Drawing(_name("nwell.1", delta))
    _well_with_tap(d, 0, R["nwell.1"] + delta)
    return d


def _nwell_2a(delta: int) -> Drawing:
    d = Drawing(_name("nwell.2a", delta))
    a = _well_with_tap(d, 0, R["nwell.1"])
    _well_with_tap(d, a.x1 + R["nwell.2a"] + delta, R["nwell.1"])
    return d


# ----------------------------------------------------------------- latch-up


def _tap_licon_centre(t: Rect) -> tuple[int, int]:
    """Centre of a minimum tap strip's one licon (the strip's centre, on the grid)."""
    return t.x0 + _half_floor(t.w), t.y0 + _half_floor(t.h)


def _lu_2(delta: int) -> Drawing:
    """A contacted p-tap and, to its right, an n-diffusion (difftap.2 square in nsdm) whose far
    edge lies LU.2 (+delta) from the tap's licon centre: the rule's distance is measured from
    the tap contact to the farthest point of the diffusion."""
    d = Drawing(_name("LU.2", delta))
    t = _ptap(d, 0)
    cx, cy = _tap_licon_centre(t)
    w = R["difftap.2"]
    x1 = cx + R["LU.2"] + delta
    nd = d.add("diff", Rect(x1 - w, cy - _half_floor(w), x1, cy - _half_floor(w) + w))
    d.add("nsdm", nd.grown(R["nsd.5a"]))
    return d


def _lu_3(delta: int) -> Drawing:
    """A contacted n-tap and, to its right in the same n-well, a p-diffusion (difftap.2 square
    in psdm) whose far edge lies LU.3 (+delta) from the tap's licon centre; the well encloses
    the tap by difftap.10 and the diffusion by difftap.8 and is nwell.1 tall at least."""
    d = Drawing(_name("LU.3", delta))
    t = draw_tap("ntap", _tap_min_length(), depth=1, x0=0, y0=0, d=d).tap
    cx, cy = _tap_licon_centre(t)
    w = R["difftap.2"]
    x1 = cx + R["LU.3"] + delta
    pd = d.add("diff", Rect(x1 - w, cy - _half_floor(w), x1, cy - _half_floor(w) + w))
    d.add("psdm", pd.grown(R["psd.5a"]))
    well = t.grown(R["difftap.10"]).union_bbox(pd.grown(R["difftap.8"]))
    gy = snap_up(-(-max(0, R["nwell.1"] - well.h) // 2))
    d.add("nwell", well.grown(0, gy))
    return d


# ----------------------------------------------------------------- the set

_MAGIC_NO_MAX_CUT = ("Magic reads a cut of any size as a contact area (sky130A.tech cifinput) "
                     "and its drc section has no maxwidth rule, only minimum widths (mcon.1, "
                     "licon.1, via.1a + 2 * via.4a); it writes such an area out as rule-size "
                     "squares (cifoutput squares-grid); it reports nothing on a cut one grid "
                     "step larger")
_KLAYOUT_NO_LATCHUP = ("sky130A_mr.drc has no latch-up (LU) output and reports nothing on a "
                       "diffusion one grid step beyond LU.2/LU.3 from its tap; Magic's drc(full) "
                       "checks it (sky130A.tech ptap_missing/ntap_missing: 15 um from the tap "
                       "licon's centre)")

CASES: dict[str, Case] = {c.rule: c for c in [
    Case("poly.1a", _poly_1a),
    Case("poly.2", _poly_2),
    Case("poly.7", _poly_7,
         klayout_unchecked="sky130A_mr.drc's poly outputs are poly.1a, poly.2, poly.3 and "
                           "off-grid/angle: no poly.7 (diffusion extension beyond a gate), and "
                           "it reports nothing on the "
                           "geometry one grid step below; Magic's drc(full) states poly.7 for "
                           "nfet and pfet diffusion (sky130A.tech 'overhang ... 250')",
         note="the kit's older sky130A.lydrc, which the project does not run, has a poly.7 "
              "output; the pfet is drawn because the rule bit shared pfet strips (engine cells)"),
    Case("difftap.1", _difftap_1, klayout_override="difftap.1_c",
         note="the deck names tap width in the periphery difftap.1_c"),
    Case("difftap.3", _difftap_3),
    Case("licon.2", _licon_2),
    Case("li.1", _li_1),
    Case("li.3", _li_3),
    Case("li.6", _li_6),
    Case("ct.2", _ct_2),
    Case("m1.1", _m1_1),
    Case("m1.2", _m1_2),
    Case("m1.6", _m1_6),
    Case("via.2", _via_2, magic_override="via.2 - 2 * via.4a",
         note="Magic grows each via by via.4a into one contact region and checks "
              "region spacing via.2 - 2*via.4a under that label"),
    Case("m2.1", _m2_1),
    Case("m2.2", _m2_2),
    Case("m2.6", _m2_6),
    Case("nwell.1", _nwell_1),
    Case("nwell.2a", _nwell_2a),
    # cuts that must be exact squares: a lower and an upper side
    Case("licon.1", _licon_1, klayout_override="licon.3",
         note="the deck states licon width as licon.3 (its licon.1 output is 'licon should be "
              "rectangle')",
         above=Above(magic_unchecked=_MAGIC_NO_MAX_CUT,
                     klayout_unchecked="sky130A_mr.drc's licon outputs are licon.1 (rectangle), "
                                       "licon.2, licon.3 (minimum width) and the enclosure and "
                                       "spacing rules: no maximum licon size, unlike ct.1_b and "
                                       "via.1a_b; it reports nothing on a licon one grid step "
                                       "larger")),
    Case("ct.1", _ct_1, klayout_override="ct.1_a",
         note="the deck states the mcon's lower side as ct.1_a and its upper side as ct.1_b",
         above=Above(klayout="ct.1_b", magic_unchecked=_MAGIC_NO_MAX_CUT)),
    Case("via.1a", _via_1a, magic_override="via.1a + 2 * via.4a", klayout_override="via.1a_a",
         note="Magic grows each via by via.4a and checks that region's width; the deck states "
              "the via's lower side as via.1a_a and its upper side as via.1a_b",
         above=Above(klayout="via.1a_b", magic_unchecked=_MAGIC_NO_MAX_CUT)),
    # latch-up: a distance that must stay below its value, an upper side only
    Case("LU.2", _lu_2, below=False,
         above=Above(magic="LU.2", klayout_unchecked=_KLAYOUT_NO_LATCHUP)),
    Case("LU.3", _lu_3, below=False,
         above=Above(magic="LU.3", klayout_unchecked=_KLAYOUT_NO_LATCHUP)),
]}


def draw(rule_name: str, delta_nm: int) -> Drawing:
    """Minimum legal geometry for ``rule_name`` with its governed dimension
    moved by ``delta_nm`` (0: legal; -GRID_NM: one grid step below)."""
    if delta_nm % GRID_NM:
        raise ValueError(f"delta {delta_nm} nm is off the {GRID_NM} nm grid")
    try:
        case = CASES[rule_name]
    except KeyError:
        raise KeyError(f"no rule geometry for {rule_name!r}; have {sorted(CASES)}") from None
    return case.fn(delta_nm)


# ----------------------------------------------------------------- one layout of every case

SLOT_GAP = 5000   # nm between neighbouring cases: beyond every spacing rule of the table


def _reach(rule: str) -> int:
    """How far beyond its own shapes a case's check looks: a length rule (LU.2, LU.3) its value,
    every other rule of the table less than SLOT_GAP."""
    return R[rule] if RULES[rule].kind == "length" else 0


@dataclass(frozen=True)
class Slot:
    """Where one case stands in a combined layout: the x window (nm, layout coordinates, to the
    middle of the gaps beside it) that owns its markers, and the delta it was drawn with."""
    rule: str
    delta: int
    x0: int
    x1: int


def combined(name: str, deltas: dict[str, int] | None = None) -> tuple[Drawing, list[Slot]]:
    """Every case of :data:`CASES` in one flat layout, left to right in table order, each drawn
    at ``deltas.get(rule, 0)``; SLOT_GAP between neighbours, and a length rule's value more beside
    a latch-up case (so that no other case's tap reaches its diffusion).  Returns the drawing and
    each case's slot."""
    deltas = dict(deltas or {})
    unknown = set(deltas) - set(CASES)
    if unknown:
        raise KeyError(f"no rule geometry for {sorted(unknown)}")
    d = Drawing(name)
    placed: list[tuple[str, int, int, int]] = []
    x = 0
    for rule in CASES:
        delta = deltas.get(rule, 0)
        part = draw(rule, delta)
        if placed:
            x += SLOT_GAP + max(_reach(placed[-1][0]), _reach(rule))
        b = part.bbox()
        d.extend(part, x - b.x0, -b.y0)
        placed.append((rule, delta, x, x + b.w))
        x += b.w
    slots = []
    for i, (rule, delta, a, b) in enumerate(placed):
        lo = _half_floor(placed[i - 1][3] + a) if i else a - SLOT_GAP // 2
        hi = _half_floor(b + placed[i + 1][2]) if i + 1 < len(placed) else b + SLOT_GAP // 2
        slots.append(Slot(rule, delta, lo, hi))
    return d, slots


def plant_name(side: Side | None) -> str:
    """``rules_plant_none`` or e.g. ``rules_plant_li_1_m5``, ``rules_plant_ct_1_p5``."""
    if side is None:
        return "rules_plant_none"
    return "rules_plant_" + _name(side.rule, side.delta).removeprefix("rule_")


def plant(side: Side | None = None) -> tuple[Drawing, list[Slot]]:
    """Every case at its limit in one layout; with ``side``, that one case one grid step past
    that side of its limit and every other case still at its limit."""
    return combined(plant_name(side), {side.rule: side.delta} if side else {})


def all_sides() -> list[Side]:
    """Every side of every case, in table order."""
    return [s for c in CASES.values() for s in c.sides]
