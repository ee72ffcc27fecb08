# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net, then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites; wider cells have no such fallback). A retry is one more site after an UNSAT (or out-of-limit) in packing or routing. Placement: the flat CP-SAT one, or the clustered one (one part per output stage, `place/cluster.py`) when the flat one's track density exceeds the 7 met1 tracks; density = most nets across one column boundary. On wide cells packing first gives every net that joins the two rows a gap wide enough to cross the gate-contact line (crossings planned).

| cell | placement (density) | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s (router) | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | flat (3) | 6 | 7 | 1 | 6 route unsat 19.2; 7 route sat 10.7 | 10.7 (maze 1 rounds, corridor 1) | 73 | 25 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | flat (1) | 4 | 4 | 0 | 4 route sat 0.9 | 0.9 (maze 1 rounds, corridor 1) | 33 | 18 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | flat (2) | 5 | 5 | 0 | 5 route sat 3.3 | 3.3 (maze 2 rounds, corridor 1) | 61 | 23 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | flat (3) | 8 | 9 | 1 | 8 route unsat 28.5; 9 route sat 11.2 | 11.2 (maze 4 rounds, corridor 1) | 156 | 35 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | flat (1) | 3 | 3 | 0 | 3 route sat 0.1 | 0.1 (maze 1 rounds, corridor 1) | 9 | 16 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | flat (1) | 4 | 4 | 0 | 4 route sat 0.4 | 0.4 (maze 1 rounds, corridor 1) | 18 | 18 | 1 | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | flat (4) | 7 | 7 | 0 | 7 route sat 8.9 | 8.9 (maze 54 rounds, corridor 1) | 138 | 31 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_d1 | | | | | | | | | | NOT BUILT: gpk_d1: no packing/routing up to 33 sites (28 pack unsat 0.0 s; 29 route unknown 32.5 s; 30 route unknown 23.3 s; 31 route unknown 13.3 s; 32 route unknown 14.6 s; 33 route unknown 14.1 s) |

Retries: 2 of 7 cells needed at least one (total 2).
