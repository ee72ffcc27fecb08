"""The row template, fixed here and nowhere else (documented in
docs/template.md).  All values in integer nm.  Chosen so that cells abut
sky130_fd_sc_hs cells (ORFS platform sky130hs) on both sides, in normal and
flipped rows, and mirrored left-right."""
from __future__ import annotations

from .rules import R, snap_up

ROW_H = 3330                 # row height
SITE_W = 480                 # site "unit" width
N_MET1_TRACKS = 9            # horizontal met1 tracks in a row
MET1_PITCH = 370
MET1_OFFSET = 185            # met1 track k at y = 185 + k*370 (x likewise)
LI1_X0, LI1_PITCH_X = 240, 480     # li1 pin columns x = 240 + k*480
LI1_Y0, LI1_PITCH_Y = 185, 370     # li1 pin rows    y = 185 + k*370
PIN_SIZE = 170               # li1 pin square, = li.1

# power rails: met1 0.49 wide centred on y=0 (VGND) and y=ROW_H (VPWR), full width
MET1_RAIL_W = 490
# li1 rails: 0.17 wide centred on the edges
LI1_RAIL_W = 170
# rail mcons at x = 240 + k*480 (every site)
RAIL_MCON_X0, RAIL_MCON_PITCH = 240, 480

# wells and implants
NWELL_Y0 = 1660              # n-well bottom edge = nsdm/psdm boundary
NWELL_Y1 = ROW_H + 190       # 3.52: merges with the flipped row above
NWELL_X_EXT = 190            # n-well overhangs the cell by 0.19 left and right
SDM_Y = 1660                 # nsdm below, psdm above
NSDM_Y0 = -190               # nsdm from -0.19 ...
PSDM_Y1 = ROW_H + 190        # psdm to 3.52
# implants of sky130_fd_sc_hs neighbours within nsd.1 of their left or right edge, between the
# row's switches at 0.19 and 3.14 (measured from the hs GDS by tests/test_abutment.py): psdm
# starts no lower than 1.655 (fill_1), nsdm ends no higher than 1.66.  An amrail cell's edge
# carries the row's own bands (nsdm to 1.66, psdm from 1.66), or no implant from
# HS_PSDM_BOTTOM_MIN - nsd.2 to HS_NSDM_TOP_MAX + nsd.2 (docs/template.md)
HS_PSDM_BOTTOM_MIN = 1655
HS_NSDM_TOP_MAX = 1660

# where devices may sit (diffusion edges), derived from the rules
NDIFF_Y_MAX = NWELL_Y0 - R["difftap.9"]          # 1.32
PDIFF_Y_MIN = NWELL_Y0 + R["difftap.8"]          # 1.84

# tap policy: tap cells (VPWR n-tap in n-well, VGND p-tap) at most this far
# apart, centre to centre; set by LU.2/LU.3 (diff within 15 um of a tap)
# with the same 14 um that the sky130hs platform's tapcell.tcl uses.
TAP_MAX_DISTANCE = 14000


# the device rows around the channel band (li1 pin track 4, y 1.665) that holds the gate
# contacts: every builder of cells (the library's chains and the engine) draws by these
CH_Y = LI1_Y0 + 4 * LI1_PITCH_Y                                  # channel band centre (1.665)
CH_LICON_Y = (CH_Y - R["licon.1"] // 2, CH_Y + R["licon.1"] // 2)   # y span of gate licons
NDIFF_TOP = min(NDIFF_Y_MAX, CH_LICON_Y[0] - R["licon.14"])
PDIFF_BOT = max(PDIFF_Y_MIN, CH_LICON_Y[1] + R["licon.9"])
EDGE_DIFF = (R["difftap.3"] + 1) // 2 + 5 - ((R["difftap.3"] + 1) // 2) % 5   # diff to cell edge
EDGE_LI = R["li.3"] // 2 + 5 - (R["li.3"] // 2) % 5                        # li1 to cell edge
# lowest ndiff / highest pdiff edge: a flipped row mirrors the cell about
# y = 0 and y = ROW_H, so diffusion keeps difftap.3 / 2 and the gate's end
# cap (poly.8) keeps poly.2 / 2 from those edges
_CAP_CLEAR = snap_up(-(-R["poly.2"] // 2)) + R["poly.8"]
DIFF_Y_MIN = max(EDGE_DIFF, _CAP_CLEAR)
DIFF_Y_MAX = ROW_H - DIFF_Y_MIN
LI_RAIL_CLEAR_LO = LI1_RAIL_W // 2 + R["li.3"]        # li1 (not rail net) above y=0 rail
LI_RAIL_CLEAR_HI = ROW_H - LI1_RAIL_W // 2 - R["li.3"]


def li1_track_x(k: int) -> int:
    return LI1_X0 + k * LI1_PITCH_X


def li1_track_y(k: int) -> int:
    return LI1_Y0 + k * LI1_PITCH_Y


def met1_track(k: int) -> int:
    return MET1_OFFSET + k * MET1_PITCH


def cell_width(sites: int) -> int:
    if sites < 1:
        raise ValueError(f"a cell needs at least one site, got {sites}")
    return sites * SITE_W
