# Gate-contact channels: proof sweep

Made by `make channels` at c313e0c.

Fixed placements (`src/amrail/proof/channels.py`, CDL in `tests/cases/channels/`) packed, drawn and routed by the engine's code; checked between taps and in the abutment array (mirrored, flipped second row, hs tap/inv_1/nand2_1) by Magic `drc(full)` and the kit's KLayout deck, and by netgen LVS against the CDL (`python -m amrail.proof.channels`).

| case | at its limits | sites | gate contacts bottom / lower / middle / upper / top | pad pitch beyond the middle channel (um) | checks |
|---|---|---|---|---|---|
| ch_b042 | bottom pads beside nfets of W 0.42 at the least pad pitch; a top pad (L 1.0 keeper) beside a middle pad and a bottom one | 8 | 2 / 0 / 2 / 0 / 1 | bottom 0.500 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_b064 | bottom pads beside nfets of W 0.64: the foot's end cap within poly.2 of a bottom pad widens its gap | 8 | 2 / 0 / 2 / 0 / 1 | bottom 0.500 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_bmax | bottom pads beside nfets of the widest W a bottom pad allows | 8 | 2 / 0 / 2 / 0 / 1 | bottom 0.500 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_t042 | top pads beside pfets of W 0.42 at the least pad pitch, beside a middle pad | 7 | 0 / 0 / 3 / 0 / 2 | top 0.500 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_tmax | top pads beside pfets of the widest W a top pad allows | 7 | 0 / 0 / 3 / 0 / 2 | top 0.500 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_bsup | a bottom pad beside a shared VGND strip at the least width that keeps the strip's li1 to the rail li.3 from the pad | 7 | 1 / 0 / 4 / 0 / 0 | - | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_pair | paired columns staggered: a bottom pad under one's nfet, a top pad over its neighbour's pfet beside a shared VPWR strip at the least width that keeps its li1 to the rail li.3 from the pad | 4 | 1 / 0 / 0 / 0 / 1 | - | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_pbmax | a bottom pad on a paired column with the widest nfet a bottom pad allows, beside a middle pad | 3 | 1 / 0 / 1 / 0 / 0 | - | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_ptmax | a top pad on a paired column with the widest pfet a top pad allows, beside a middle pad | 4 | 0 / 0 / 1 / 0 / 1 | - | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_u | upper pads (the p row's hole over nfets of W 1.0) beside a pfet's diffusion and beside a VPWR strip at the least gap licon.9 allows, two upper pads at their least pitch | 6 | 0 / 0 / 2 / 2 / 0 | upper 0.480 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_l | lower pads (the n row's hole under pfets of W 0.84) at their least pitch, beside a VGND strip at the least gap licon.14 allows | 6 | 0 / 2 / 2 / 0 / 0 | lower 0.480 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ch_lb | a lower pad beside a bottom pad at the least gap licon.14 allows (their npc, 0.215 apart in y, stand farther apart in x than npc.2 asks corner to corner) | 7 | 1 / 2 / 1 / 0 / 0 | lower 0.480 | clean: Magic 0/0, KLayout 0/0, LVS match |

One grid step past a limit, drawn with the model's checks off (the model refuses each):

| drawing | past | Magic (taps / abutment) | KLayout |
|---|---|---|---|
| ch_bmax_wide (ch_bmax) | W MH1 0.710, MH2 0.710 | {'licon.14': 16} / {'licon.14': 132} | {} (the deck has no licon.14) |
| ch_tmax_wide (ch_tmax) | W MPB 0.760, MPC 0.760 | {'licon.9 + psdm.5a': 6} / {'licon.9 + psdm.5a': 132} | {} (the deck has no licon.9) |
| ch_pbmax_wide (ch_pbmax) | W MNA 0.710 | {'licon.14': 8} / {'licon.14': 66} | {} (the deck has no licon.14) |
| ch_ptmax_wide (ch_ptmax) | W MPB 0.760 | {'licon.9 + psdm.5a': 3} / {'licon.9 + psdm.5a': 66} | {} (the deck has no licon.9) |
| ch_u_close (ch_u) | gap 1 5 nm narrower | {'licon.9 + psdm.5a': 3} / {'licon.9 + psdm.5a': 28} | {} (the deck has no licon.9) |
| ch_l_close (ch_l) | gap 2 5 nm narrower | {'licon.14': 2} / {'licon.14': 32} | {} (the deck has no licon.14) |
| ch_b042_close (ch_b042) | gap 2 5 nm narrower | {'li.3': 6} / {'li.3': 72} | {'li.3': 1} |
| ch_t042_close (ch_t042) | gap 2 5 nm narrower | {'li.3': 6} / {'li.3': 72} | {'li.3': 1} |
