"""The vertical plan of engine-built cells (the row template's device rows
and channel as the router uses them).  The placer folds devices to these
row heights, the router and drawer place shapes by them."""
from __future__ import annotations

from ..cells.chain import DIFF_Y_MAX, DIFF_Y_MIN, NDIFF_TOP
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
