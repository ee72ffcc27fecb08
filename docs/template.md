# The amrail row template

Fixed in `src/amrail/template.py` (numbers) and drawn by `src/amrail/row.py` (frame) and
`src/amrail/cells/chain.py` (device rows and channel). Every spacing behind these numbers
comes from `src/amrail/rules.py`. All values in um; the cell origin is its lower-left corner.

## Cross-section of a row (not to scale)

```
 y = 3.52  ── n-well top, psdm top (merges with the flipped row above) ─────────
 y = 3.33  ══ VPWR: met1 rail 0.49 wide (3.085..3.575), li1 rail 0.17 (3.245..3.415) ══
           │  mcon on the rail at x = 0.24 + k*0.48
 y = 3.095 ┤  highest pdiff edge (its poly end cap keeps poly.2 / 2 from the shared edge)
           │  pfet row: pdiff from 1.985 up, W <= 1.11 per finger (engine cells: from 1.915, W <= 1.18)
 y = 1.985 ┤  lowest pdiff edge (gate licon + licon.9 0.235)
 y = 1.75  ┤  ┐ channel: one li1 band on the pin track y = 1.665 for gate
 y = 1.665 ┤  │ contacts (licon 1.58..1.75, poly pad, npc) and output straps
 y = 1.66  ┼──┘ n-well bottom; nsdm below, psdm above
 y = 1.32  ┤  highest ndiff edge (n-well - difftap.9 0.34)
           │  nfet row: ndiff hangs from 1.32, W <= 1.085 per finger
 y = 0.235 ┤  lowest ndiff edge (end cap clears the flipped row below)
 y = 0     ══ VGND: met1 rail 0.49 (-0.245..0.245), li1 rail 0.17 (-0.085..0.085) ══
 y = -0.19 ── nsdm bottom (merges with the flipped row below) ───────────────
```

## Numbers

| item | value | why |
|---|---|---|
| row height | 3.33 | = sky130_fd_sc_hs (site `unit` 0.48 x 3.33) |
| site width | 0.48 | = hs; cells are whole sites wide |
| met1 tracks | 9 per row, y = 0.185 + k*0.37 (k = 0..8); x = 0.185 + k*0.37 | = hs `make_tracks.tcl` |
| li1 pin points | x = 0.24 + k*0.48, y = 0.185 + k*0.37 | = hs; a signal pin holds a 0.17 x 0.17 li1 square centred on one (the access point kept free for the block router's via): the primitives' pins are that square, an engine cell's pin is a bar (below) |
| met1 rails | 0.49 wide, centred on y = 0 (VGND) and y = 3.33 (VPWR), full cell width | = hs, so rails join in a row |
| li1 rails | 0.17 wide centred on the edges, full width, mcon every site at x = 0.24 + k*0.48 | = hs; fill cells carry met1 rails only |
| n-well | x from -0.19 to W + 0.19, y from 1.66 to 3.52 | = hs: overlaps the neighbour's well, merges with the flipped row's well |
| nsdm / psdm | nsdm y -0.19..1.66, psdm 1.66..3.52, x 0..W | = hs boundary at 1.66; the tap differs (see "Implants at the cell edges") |
| outline | prBoundary (235/4) 0,0 to W,3.33 | hs draws 236/0; we use the kit's `prBoundary.boundary` |
| areaid.standardc (81/4) | equals the outline | makes nfets down to 0.36 legal (difftap.2 in standard cells) |
| diff to the cell's left/right edge | >= 0.14 | half of difftap.3 (0.27), rounded up to the grid |
| li1 to the left/right edge | >= 0.09 | half of li.3 (0.17) |
| poly to the edge | >= 0.105 | half of poly.2 (0.21) |
| npc | one band across the cell, y 1.41..1.85 (licon.4 above the nfet row to licon.15 above the channel licons) | merges with a neighbour's npc: against every hs cell edge npc it overlaps by >= npc.1 or clears by npc.2 |
| body pins | VPB: nwell.pin under the VPWR rail; VNB: pwell.pin (122/16) under VGND | as hs labels them |

## Engine-built cells (Release 2)

Cells drawn by `amrail.engine` from a CDL use the same frame, rails, npc band and pin points;
their gate licons sit lower (1.51..1.68, licon.14 above the nfet row) so that the pfet row can
start at 1.915 (`src/amrail/route/plan.py`). Gate contacts are centred on their gates, turned
to 0.27 across the gate, and the router packs them along the channel.

### Strip contacts: where the licon goes is the router's choice

A strip contact of a signal net is not drawn before routing. The router
(`route/z3assign.py`, `route/maze.py`) picks its licon's place among the contact elements of
`route/model.py contact_sites`: one per li1 track the strip's licon range reaches (the licon at
the height nearest the track, within half a track pitch), its li1 enclosing the licon by li.5
across the strip (0.33 x 0.17, the track's own height) or along it (0.17 x 0.33). The contact
then takes one track of its row and leaves the others free for li1 of other nets to pass over
the strip; a net may use several of its contact's elements (more licons). A supply contact is
drawn up front with its li1 run to its rail, its licons on the rail's side of its range, short
of the first track they can leave free (`supply_licon_range`). In the sky130hs flow met1 is the
block router's first layer: the router puts a net in met1 only where li1 cannot close it (its
maze costs a met1 step 8 li1 steps, the z3 descent lowers the met1 count first), and
`reports/engine.md` gives each cell's signal met1 and its share of the area between the rails
beside the hs cell of the nearest size (targets in `spec.toml [cells]`).

### Pins as bars

An engine cell's signal pin is its net's li1 that touches the pin's access point, written whole
as the LEF port (`route/draw.py pin_bar`), as hs draws its pins: the block router may reach it
anywhere along it. The router keeps one access point per pin free: a li1 node of the net on a
pin point (x = 0.24 + k*0.48 on a track) whose via stack (mcon, and the met1 of the vias up to
met2 in either orientation, `z3assign.pin_blockers`) no met1 or mcon of the cell comes near,
with a way out on met1 beside it (`z3assign.pin_exits`: a wire of m1.1 from the point's centre
0.49 along one of the four directions, m1.2 from every other met1, off the rails and inside
the cell: OpenROAD's pin access takes no access point without one, measured on a pin whose via
stack was clear), and no two pins' access points too close for both vias. Where it lies is the router's choice:
the maze (`route/maze.py`) tries two ways in turn (`PIN_MODES`). First, each time an I/O net is
routed the pin point its tree reaches holds its via stack clear for the next round (the other
nets pay for using it, and one in use is a conflict); every library cell routes so (reports/engine.md). When that
gives no routing on a cell too wide for the full model (more than 12 sites,
`engine.JOINT_MAX_SITES`; on narrower cells the full model decides then), the maze runs again holding nothing while the wires negotiate: after each
round every I/O net needs one such node on its tree (`pin_access`), and a pin without one makes
the met1 and mcons in the way of its tree's pin points costlier for the next rounds, as a
conflict does. In both, the z3 model then chooses each pin's access point with every rule.
The LEF check asks of a signal
pin's ports that they are li1 and hold a 0.17 square centred on an li1 track point
(`verify/lef_check.py`); OpenROAD's pin access judges every pin in all four orientations.

### Gates joined in poly

A gate column whose gate net is its left neighbour's may take no contact of its own
(`plan.JOINED`): a poly bar across the gap joins the two gates at the middle licon's height
(1.51 .. 1.68), between the rows where the gap holds no diffusion (poly.4 to the n row's top at
1.32 is 0.19, to the p row at 1.915 0.235). Its neighbour's contact is in the middle channel or
joined too; packing chooses it like a channel (it keeps a pad out of the middle channel, and
li1 may cross the line of gate contacts over the bar). The joined gate is no terminal of its
own for the router.

### Five gate-contact channels

Each gate column's contact sits in one channel (`Column.channel`): the **middle** one above,
a **bottom** one under the n row or a **top** one over the p row, or, on a column with a
finger in one row only, a **lower** or **upper** one in the other row's hole (below, "Pads in
the other row's hole"). A column with an nfet may
take the bottom or the middle channel, one with a pfet the top or the middle one; a paired
column (an nfet and a pfet on one poly) any of the three, its outer pad beyond the finger of
the pad's row, its poly crossing the other row as that finger's gate. A column with no finger
in an outer pad's row may not take that pad: its poly would cross the row through a hole,
whose diffusion on either side keeps only difftap.3 apart, closer than poly.4 to the poly
(`place.model.channel_problems`). Every number below is computed
in `src/amrail/route/plan.py` from the rules table:

| item | bottom | top | from |
|---|---|---|---|
| gate licon y | 0.255 .. 0.425 | 2.905 .. 3.075 | li1 rail edge (0.085 / 3.245) + li.3, licon.1 |
| poly pad (0.27 x 0.33) y | 0.175 .. 0.505 | 2.825 .. 3.155 | licon.8 across the gate, licon.8a along it (as the middle pads) |
| pad li1 | x centre +- 0.165, y 0.255 .. 0.64 | x centre +- 0.165, y 2.69 .. 3.075 | li.5 across the gate (no room for it towards the rail); reaches the far edge of the track node it lands on |
| landing track (li1 and met1) | 0.555 (track 1) | 2.775 (track 7) | met1 tracks |
| npc around the licon | y 0.155 .. 0.525, x centre +- 0.185 | y 2.805 .. 3.175 | licon.15; merged with a neighbour's when closer than npc.2 |
| flipped row: poly pad / npc to the mirrored ones | 0.35 / 0.31 | 0.35 / 0.31 | >= poly.2 0.21 / npc.2 0.27 |
| widest finger beside the pad | nfet W <= 0.705 | pfet W <= 0.755 | licon.14 0.19 from 0.425 to the n diffusion's bottom (top 1.32); licon.9 + psdm.5a 0.235 from 2.905 to the p diffusion's top (bottom 1.915) |
| strip-contact li1 beside the pad | starts at >= 0.81 | ends at <= 2.52 | pad li1 + li.3 (the contact is moved, never the diffusion) |
| supply strip beside the pad | contact >= 0.42 from the pad's centre | same | 0.165 + li.3 + li.1 / 2: its li1 runs to the rail past the pad; an end strip (contact 0.215 from a 0.15 gate's centre) cannot, a shared strip widens (0.69 beside a 0.15 gate), a long gate (L >= 0.56) clears it by itself |
| two pads of one outer channel | centres >= 0.50 apart | same | li.3 between the 0.33 li1 (poly.2 between the pads asks only 0.48) |
| a pad beside another column's poly | gap >= pad overhang + poly.2 where that poly comes within poly.2 of the pad in y | same | a bottom pad beside an nfet of W > 0.475 (its end cap below 0.715), a middle pad beside a bottom pad's gate, a top pad beside a pfet of W > 0.57 |

#### Pads in the other row's hole

A column with an nfet and no pfet has no diffusion above its gate in the p row, one with a
pfet and no nfet none below its gate in the n row: its gate pad may sit there, its poly
running from its finger across the channel into the hole. The pad's licon is centred on a
track two tracks from the middle pad's, so that a neighbour's middle pad and this one stand
0.48 apart in y (more than poly.2) and the two gates may stand at the strips' own pitch, one
pad between the rows and one in the hole: the contacts of neighbouring gates staggered, as hs
draws them. Every number from `route/plan.py` and `route/model.py` (`hole_need`, `npc_dx`):

| item | lower (pfet alone) | upper (nfet alone) | from |
|---|---|---|---|
| gate licon y | 0.84 .. 1.01 (centred on track 2, 0.925) | 2.32 .. 2.49 (track 6, 2.405) | two tracks from the middle pad's track 4 |
| poly pad (0.27 x 0.33) y | 0.76 .. 1.09 | 2.24 .. 2.57 | licon.8 / licon.8a, as the middle pads; 0.34 / 0.48 from a middle pad's, 0.255 from a bottom / top pad's |
| pad li1 | x centre +- 0.085, y 0.76 .. 1.09 | x centre +- 0.085, y 2.24 .. 2.57 | li.5 along the gate, as a middle pad's; holds the track's li1 node |
| npc around the licon | y 0.74 .. 1.11 | y 2.22 .. 2.59 | licon.15; 0.30 / 0.37 from the row's band (1.41 .. 1.85); merged with a neighbour's of the same channel when closer than npc.2 |
| beside a neighbour with a finger in the pad's row (its end strip 0.265 into the gap) | gap >= 0.465 (L 0.15) | gap >= 0.51 (L 0.15) | licon.14 (0.19) / licon.9 + psdm.5a (0.235) from the licon to that diffusion; poly.4 from the pad and the column's own poly; the strip's supply li1 then stands >= 0.40 / 0.445 from the pad's centre (li.3 asks 0.34) |
| beside a bottom / top pad | their npc 0.215 apart in y: >= 0.165 apart in x | same | npc.2 corner to corner (the kit's deck measures it euclidian); the neighbour's finger rule above asks more |
| two pads of the channel | gap >= pad overhang x 2 + poly.2 | same | poly.2, as two middle pads |

A column with a finger in the pad's row may not take it (`place.model.channel_problems`).
The drawing one grid step closer to a neighbour's diffusion is flagged by Magic (licon.14,
licon.9 + psdm.5a; the kit's KLayout deck has neither rule): `ch_u_close`, `ch_l_close` of
`reports/channels.md`. A paired column's pad cannot sit between the rows at another height
than the middle one: the 0.595 between the rows holds one licon with licon.14 and licon.9
around it, and a row's fingers are drawn from the channel's edge (NDIFF_TOP, P_BOT), so no
other height is free of diffusion there.

How the engine uses them: z3 packing (`route/z3assign.py pack`) chooses each column's channel
among those it may take together with the gaps, the pad rules applying per pair of channels
(`route/model.py gap_need_tables`), with as few pads in the middle channel as the width allows
(a planned crossing between the rows needs width only between two middle pads). When that
packing does not route, the same width is tried with gate columns joined in poly to a same-net
neighbour as well (below, "Gates joined in poly"), then staggered ('staggered': pads in the
other row's hole on columns of one finger, `engine.HOLE_CHANNELS`, and the outer pads of
paired columns, `engine.PAIRED_CHANNELS`), then with every pad in the middle channel, before a
site is added (`engine.PACKINGS`). The earlier packings offer neither, and z3 codes their
channels as before (`z3assign.PACK_CODES`), so a cell that routed before the staggered pads
routes as before. By default the engine uses the middle and top channels for a column of one
finger's outer pad (`engine.ENGINE_CHANNELS`; `engine.build_cell(..., channels=("bottom",
"middle", "top"))` for all three) and all three for a paired one (its gate drives both rows,
an inverter or a clocked pair, not an input under the n row): on gpk_d1 the bottom pads put all four inputs'
contacts under the n row, where each leaves only by an mcon and met1 over the row beside the
evaluation stacks' nets, and the maze did not converge at 28-32 sites when the channels were
added (a2bd89e; no report keeps that run), while top pads alone routed it at 31 then (32 sites in
`reports/engine.md` now).

The arithmetic that first said W <= 0.70 and 0.75 was confirmed by drawing: 0.705 and 0.755
are clean, 0.710 and 0.760 are flagged (`tests/test_channels.py`); the same limits hold for a
paired column's pad (`ch_pbmax`, `ch_ptmax` and one grid step past each). Which tool judges what:
licon.14 and licon.9 only Magic (the kit's KLayout deck has neither rule); npc only KLayout
(Magic, reading GDS, derives npc from its poly contacts and never sees a drawn npc); li.3 and
poly.2 both.

## Taps

Logic cells carry no taps, as in hs. The one-site `amrail__tap` holds a p+ tap to VGND
(y 0.315..1.15) and an n+ tap in the n-well to VPWR (y 2.165..3.015). Its implants follow the
edge rule below: psdm 0.19..1.275 around the p+ tap, nsdm 2.04..3.14 around the n+ tap, no
implant between them, and at 0.19 and 3.14 the implants change where a flipped neighbour row
changes them (nsdm -0.19..0.19, psdm 3.14..3.52).
Tap cells must stand at most **14 um** apart (centre to centre), the distance
the sky130hs platform's `tapcell.tcl` uses: it keeps every diffusion within the 15 um of
rules LU.2 (n-diff to p-tap) and LU.3 (p-diff to n-tap), which Magic's `drc(full)` checks.

## Implants at the cell edges

A neighbour's implants meet ours edge to edge, and the KLayout deck judges the merged shapes
(nsd.1/psd width, nsd.2/psd space 0.38; Magic, reading GDS, derives implants from diffusion and
never sees drawn implant slivers). Measured over every sky130_fd_sc_hs cell with a layout
(`tests/test_abutment.py`): within nsd.1 (0.38) of its left or right edge and between the row's
switches at 0.19 and 3.14, an hs cell starts psdm no lower than **1.655** (fill_1) and ends nsdm
no higher than **1.66** (`template.HS_PSDM_BOTTOM_MIN`, `HS_NSDM_TOP_MAX`); where psdm starts
varies from 1.655 to 2.04 (buf_1 at 1.81, dfrtp_1 at 2.04). Within 0.38 of its left and right
edges an amrail cell therefore draws, at each height, one of:

| profile | nsdm | psdm | cells |
|---|---|---|---|
| the row's bands | -0.19 .. 1.66 | 1.66 .. 3.52 | every logic, tie and fill cell (`row.draw_frame`) |
| the tap's window | -0.19 .. 0.19 and from 1.66 + nsd.2 = 2.04 to 3.14 | 0.19 to 1.655 - nsd.2 = 1.275 and 3.14 .. 3.52 | `amrail__tap` |

Anything else (a band of one implant shorter than nsd.1 at the edge, a change of implant
between 1.275 and 2.04 at the edge) meets some hs cell at a corner or leaves a sliver: the
all-pairs regression (`verify/abutment.py`, `make abutment`, `reports/abutment.md`) puts every
amrail cell between every hs cell with a layout and beside every amrail cell, in a normal and a
flipped row, and finds 0 errors; a tap whose psdm ends 5 nm higher (psdm.1 beside fill_1 and
decap_4) or a 0.375 psdm band at an edge (psdm.2) is caught.

## Where amrail differs from hs, and why

- **NMOS Vt**: hs uses `nfet_01v8_lvt`; amrail uses `nfet_01v8` (the mission's device), so no
  lvtn layer is drawn.
- **Device rows**: fixed edges (ndiff top 1.32, pdiff bottom 1.985) and one li1 channel band
  at y = 1.665 leave a 0.665 gap that holds every gate contact; hs places contacts per cell.
- **Narrow nfets**: below 0.42 um the kit names the device `sky130_fd_pr__special_nfet_01v8`
  (Magic extracts it so under areaid.standardc, and sky130_fd_sc_hd's netlists write it); our
  schematics use that name for such devices.
- **Fill cells** have met1 rails only (no li1 rail, no mcon): nothing in a filler needs li1.
