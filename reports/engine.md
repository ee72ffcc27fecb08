# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net, then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites; wider cells have no such fallback). A retry is one more site after an UNSAT (or out-of-limit) in packing or routing. Placement: the flat CP-SAT one, or the clustered one (one part per output stage, `place/cluster.py`) when the flat one's track density exceeds the 7 met1 tracks; density = most nets across one column boundary. On wide cells packing first gives every net that joins the two rows a gap wide enough to cross the gate-contact line (crossings planned).

| cell | placement (density) | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s (router) | met1+mcon elems | li1 elems | met1 hole cuts | gate contacts bottom / middle / top | signal met1 (um^2) | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | flat (3) | 6 | 7 | 1 | 6 route unsat 17.6; 6 route unsat 16.7; 7 route sat 11.1 | 11.1 (maze 1 rounds, corridor 1) | 73 | 25 | 0 | 0 / 5 / 0 | 1.75 | 1.29 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | flat (1) | 4 | 4 | 0 | 4 route sat 0.9 | 0.9 (maze 1 rounds, corridor 1) | 33 | 18 | 0 | 0 / 3 / 0 | 1.07 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | flat (2) | 5 | 5 | 0 | 5 route sat 3.3 | 3.3 (maze 2 rounds, corridor 1) | 61 | 23 | 0 | 0 / 4 / 0 | 1.92 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_d1 | flat (2) | 15 | 15 | 0 | 15 route sat 65.0 | 65.0 (maze 6 rounds, corridor 1, 4 crossings planned) | 119 | 118 | 0 | 0 / 10 / 0 | 3.16 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_h | flat (2) | 8 | 8 | 0 | 8 route sat 3.8 | 3.8 (maze 1 rounds, corridor 1) | 34 | 55 | 0 | 0 / 5 / 0 | 1.10 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| dand2_l | flat (2) | 8 | 8 | 0 | 8 route sat 3.2 | 3.2 (maze 1 rounds, corridor 1) | 60 | 32 | 0 | 0 / 5 / 0 | 1.46 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_d1 | clustered (13 -> 6) | 28 | 33 | 5 | 28 pack unsat 0.0; 29 pack unsat 0.0; 30 route unknown 9.1; 31 route unknown 6.3; 32 route unknown 8.7; 33 route sat 326.7 | 326.7 (maze 10 rounds, corridor 1, 10 crossings planned) | 458 | 227 | 0 | 0 / 21 / 0 | 13.47 | 0.85 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_g | flat (2) | 9 | 9 | 0 | 9 route sat 9.8 | 9.8 (maze 4 rounds, corridor 1) | 79 | 55 | 1 | 0 / 6 / 0 | 2.46 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_k | flat (2) | 9 | 9 | 0 | 9 route sat 9.1 | 9.1 (maze 4 rounds, corridor 1) | 79 | 55 | 1 | 0 / 6 / 0 | 2.46 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_p | flat (4) | 12 | 12 | 0 | 12 route sat 31.8 | 31.8 (maze 5 rounds, corridor 1) | 157 | 99 | 0 | 0 / 9 / 0 | 4.18 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | flat, gate order 4 (3) | 8 | 8 | 0 | 8 route unsat 14.0; 8 route unsat 19.3; 8 route unsat 17.7; 8 route sat 8.5 | 8.5 (maze 6 rounds, corridor 1) | 139 | 39 | 0 | 0 / 7 / 0 | 4.17 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | flat (1) | 3 | 3 | 0 | 3 route sat 0.1 | 0.1 (maze 1 rounds, corridor 1) | 9 | 16 | 0 | 0 / 2 / 0 | 0.36 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | flat (1) | 4 | 4 | 0 | 4 route sat 0.3 | 0.3 (maze 1 rounds, corridor 1) | 18 | 18 | 1 | 0 / 3 / 0 | 0.58 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | flat, gate order 3 (3) | 7 | 7 | 0 | 7 route unsat 16.5; 7 route unsat 13.2; 7 route sat 12.0 | 12.0 (maze 13 rounds, corridor 1) | 132 | 36 | 0 | 0 / 6 / 0 | 3.38 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match |

Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS; hs median gates per site by size: 1-9 gates 1.20 (53 cells); 10-19 gates 1.43 (145 cells); 20-29 gates 1.54 (92 cells); 30- gates 1.48 (85 cells). Signal met1: merged area of the router's met1 (rails excluded).

Retries: 2 of 14 cells needed at least one (total 6).
