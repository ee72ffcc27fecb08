"""The vertical plan of engine-built cells (the row template's device rows
and channel as the router uses them).  The placer folds devices to these
row heights, the router and drawer place shapes by them."""
from __future__ import annotations

from .. import template as T
from ..template import DIFF_Y_MAX, DIFF_Y_MIN, LI_RAIL_CLEAR_HI, LI_RAIL_CLEAR_LO, NDIFF_TOP
from ..rules import R

LC = R["licon.1"]
# gate licons as low as licon.14 (poly licon to n-diff) allows: 1.51 .. 1.68, so that the
# p row can start at 1.915 (licon.9); the pin point y = 1.665 stays on the gate li1
GATE_LICON_Y = (NDIFF_TOP + R["licon.14"], NDIFF_TOP + R["licon.14"] + LC)
P_BOT = GATE_LICON_Y[1] + R["licon.9"]          # p-diff bottom, 1.915
P_TOP_MAX = DIFF_Y_MAX                         # highest p-diff edge (end cap clears a flipped row)
N_BOT_MIN = DIFF_Y_MIN
# largest finger width each row holds (nm)
ROW_W_MAX = {"n": NDIFF_TOP - N_BOT_MIN, "p": P_TOP_MAX - P_BOT}

# ------------------------------------------------------------------ gate-contact channels
# A gate column's contact sits in one of five channels (docs/template.md): the middle one
# between the rows (GATE_LICON_Y, landing on the pin track y = 1.665), a bottom one under the
# n row (landing on met1/li1 track 1, y 0.555) or a top one over the p row (track 7, y 2.775).
# Only a column with an nfet may take the bottom channel (beyond that nfet), one with a pfet
# the top.
#
# Two more channels sit in the other row's hole: a column with an nfet and no pfet may put its
# pad in the p row above it ('upper', on track 6, y 2.405), one with a pfet and no nfet in the
# n row below it ('lower', on track 2, y 0.925), so that its neighbours' pads and it stand
# staggered (docs/template.md).  No finger of that row is under the pad; a neighbour's finger
# in that row keeps its diffusion licon.14 (n) / licon.9 (p) from the pad's licon by the gap
# (route.model.pair_need).
CHANNELS = ("bottom", "lower", "middle", "upper", "top")
# A column whose gate net is its left neighbour's may instead take no contact of its own: its
# gate joins the neighbour's by a poly bar across the gap between them, at the middle licon's
# height (GATE_LICON_Y, between the rows: no diffusion under it), when that neighbour's contact
# is in the middle channel or is itself joined.  The gap holds the two columns' strip, whose
# diffusion and licons stay in the rows, poly.4 and licon.11 and more away.
JOINED = "joined"
JOIN_Y = GATE_LICON_Y
# outer licons as close to their rail as li.3 lets the pad's li1 come to the rail's li1
OUTER_LICON_Y = {
    "bottom": (LI_RAIL_CLEAR_LO, LI_RAIL_CLEAR_LO + LC),                # 0.255 .. 0.425
    "top": (LI_RAIL_CLEAR_HI - LC, LI_RAIL_CLEAR_HI),                   # 2.905 .. 3.075
}
# the track an outer pad's li1 reaches down/up to (its landing node for the router)
OUTER_TRACK_Y = {"bottom": T.met1_track(1), "top": T.met1_track(T.N_MET1_TRACKS - 2)}
# the licon sits at the li1's edge towards the rail (no room for li.5 there), so the li1
# encloses it by li.5 across the gate: 0.33 wide, from the licon to the track node's far edge
OUTER_LI_HX = LC // 2 + R["li.5"]
OUTER_LI_Y = {
    "bottom": (OUTER_LICON_Y["bottom"][0], OUTER_TRACK_Y["bottom"] + R["li.1"] // 2),    # 0.255 .. 0.64
    "top": (OUTER_TRACK_Y["top"] - R["li.1"] // 2, OUTER_LICON_Y["top"][1]),            # 2.69 .. 3.075
}
# widest finger beside an outer pad: its diffusion keeps licon.14 (n) / licon.9 (p) from the licon
OUTER_W_MAX = {
    "bottom": NDIFF_TOP - (OUTER_LICON_Y["bottom"][1] + R["licon.14"]),    # 0.705
    "top": (OUTER_LICON_Y["top"][0] - R["licon.9"]) - P_BOT,                # 0.755
}
# strip-contact li1 beside an outer pad stops li.3 short of the pad's li1 (n stubs start at
# 0.81, p stubs end at 2.52); a supply stub, which runs to its rail, must stand clear of it
# in x: its centre at least this far from the pad's centre
STUB_LI_LIMIT = {"bottom": OUTER_LI_Y["bottom"][1] + R["li.3"],
                 "top": OUTER_LI_Y["top"][0] - R["li.3"]}
SUPPLY_STUB_CLEAR = OUTER_LI_HX + R["li.3"] + R["li.1"] // 2                 # 0.42
# which row's finger an outer channel serves, and that row's supply rail (the CDL reader names the
# supply nets as the rails)
OUTER_ROW = {"bottom": "n", "top": "p"}
ROW_SUPPLY = {"n": "VGND", "p": "VPWR"}

# ------------------------------------------------------------------ pads in the other row's hole
# the row a hole pad sits in (the column has no finger there) and the track its licon is centred
# on: two tracks from the middle one, so that its poly pad stands 0.48 from a middle pad's in y
HOLE_ROW = {"lower": "n", "upper": "p"}
HOLE_TRACK = {"lower": T.met1_track(2), "upper": T.met1_track(6)}
HOLE_LICON_Y = {ch: (y - LC // 2, y + LC // 2) for ch, y in HOLE_TRACK.items()}   # 0.84 .. 1.01, 2.32 .. 2.49
# the licon's spacing to the diffusion of that row (licon.14 to n-diff, licon.9 to p-diff)
HOLE_LICON_SPACE = {"lower": R["licon.14"], "upper": R["licon.9"]}
