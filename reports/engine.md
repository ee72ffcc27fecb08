# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track assignment -> drawing (`python -m amrail.engine`). Packing puts each gate contact in a channel the engine may use (middle, top; docs/template.md) with as few in the middle channel as the width allows; when such a packing does not route, the same width is tried with every contact in the middle channel ('route middle') before a site is added. Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`, 60 rounds) finds a tree per net, then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count within 60M resource units; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites; wider cells have no such fallback). A retry is one more site after an UNSAT (or out-of-limit) in packing or routing. Placement: the flat CP-SAT one, or the clustered one (one part per output stage, `place/cluster.py`) when the flat one's track density exceeds the 7 met1 tracks; density = most nets across one column boundary. On wide cells packing first gives every net that joins the two rows a gap wide enough to cross the middle channel's gate contacts (crossings planned). Route s: maze and z3 of the width that routed.

| cell | placement (density) | placement sites | final sites | retries | attempts (sites stage status s) | route s (router) | met1+mcon elems | li1 elems | met1 hole cuts | gate contacts bottom / middle / top | signal met1 (um^2) | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | flat (3) | 6 | 7 | 1 | 6 route unsat 21.9; 6 route unsat 24.9; 7 route sat 14.3 | 14.3 (maze 1 rounds, corridor 1) | 73 | 25 | 0 | 0 / 5 / 0 | 1.75 | 1.29 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | flat (1) | 4 | 4 | 0 | 4 route sat 1.4 | 1.4 (maze 1 rounds, corridor 1) | 33 | 18 | 0 | 0 / 3 / 0 | 1.07 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | flat (2) | 5 | 5 | 0 | 5 route sat 5.0 | 5.0 (maze 2 rounds, corridor 1) | 61 | 23 | 0 | 0 / 4 / 0 | 1.92 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_d1 | flat (2) | 15 | 15 | 0 | 15 route sat 29.6 | 29.6 (maze 2 rounds, corridor 1, 4 crossings planned) | 77 | 137 | 0 | 0 / 8 / 2 | 2.11 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_h | flat (2) | 8 | 8 | 0 | 8 route sat 6.9 | 6.9 (maze 2 rounds, corridor 1) | 41 | 47 | 0 | 0 / 4 / 1 | 1.21 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_l | flat (2) | 8 | 8 | 0 | 8 route sat 8.3 | 8.3 (maze 2 rounds, corridor 1) | 50 | 44 | 0 | 0 / 4 / 1 | 1.14 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_d1 | clustered (13 -> 6) | 28 | 31 | 3 | 28 pack unsat 0.1; 29 pack unsat 0.1; 30 route unknown 22.9; 30 route middle unknown 20.8; 31 route sat 57.2 | 57.2 (maze 11 rounds, corridor 1, 10 crossings planned) | 625 | 249 | 0 | 0 / 17 / 4 | 15.30 | 0.90 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_g | flat (2) | 9 | 9 | 0 | 9 route sat 12.1 | 12.1 (maze 3 rounds, corridor 1) | 61 | 59 | 0 | 0 / 5 / 1 | 1.76 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_k | flat (2) | 9 | 9 | 0 | 9 route sat 9.8 | 9.8 (maze 3 rounds, corridor 1) | 61 | 59 | 0 | 0 / 5 / 1 | 1.76 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_p | flat (4) | 12 | 12 | 0 | 12 route sat 22.7 | 22.7 (maze 6 rounds, corridor 1) | 147 | 121 | 0 | 0 / 8 / 1 | 3.82 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | flat, gate order 4 (3) | 8 | 8 | 0 | 8 route unsat 27.4; 8 route unsat 42.9; 8 route unsat 34.3; 8 route sat 16.4 | 16.4 (maze 6 rounds, corridor 1) | 139 | 39 | 0 | 0 / 7 / 0 | 4.17 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | flat (1) | 3 | 3 | 0 | 3 route sat 0.2 | 0.2 (maze 1 rounds, corridor 1) | 9 | 16 | 0 | 0 / 2 / 0 | 0.36 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | flat (1) | 4 | 4 | 0 | 4 route sat 0.8 | 0.8 (maze 1 rounds, corridor 1) | 18 | 18 | 1 | 0 / 3 / 0 | 0.58 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | flat, gate order 3 (3) | 7 | 7 | 0 | 7 route unsat 45.5; 7 route unsat 28.0; 7 route sat 20.2 | 20.2 (maze 13 rounds, corridor 1) | 132 | 36 | 0 | 0 / 6 / 0 | 3.38 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |

Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS; hs median gates per site by size: 1-9 gates 1.20 (53 cells); 10-19 gates 1.43 (145 cells); 20-29 gates 1.54 (92 cells); 30- gates 1.48 (85 cells). Signal met1: merged area of the router's met1 (rails excluded).

Retries: 2 of 14 cells needed at least one (total 4).
