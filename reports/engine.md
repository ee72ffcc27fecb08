# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net, then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree; when the maze leaves conflicts or no corridor is satisfiable, the full model decides. A retry is one more site after an UNSAT (or timeout) in packing or routing. Placement: the flat CP-SAT one, or the clustered one (one part per output stage, `place/cluster.py`) when the flat one's track density exceeds the 7 met1 tracks; density = most nets across one column boundary. Fallback router: the joint z3 model up to 12 sites; above, net by net (each net alone in the same model, the nets routed so far as obstacles; a net that fails rips up the nets it has to pass through, and nets that fight twice are routed together), after packing has given every net that joins the two rows a gap wide enough to cross the gate-contact line (crossings planned).

| cell | placement (density) | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s (router) | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | flat (3) | 6 | 7 | 1 | 6 route unsat 11.5; 7 route sat 6.9 | 6.9 (joint: maze 1 rounds, corridor 1) | 73 | 25 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | flat (1) | 4 | 4 | 0 | 4 route sat 0.6 | 0.6 (joint: maze 1 rounds, corridor 1) | 33 | 18 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | flat (2) | 5 | 5 | 0 | 5 route sat 1.9 | 1.9 (joint: maze 2 rounds, corridor 1) | 61 | 23 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | flat (3) | 8 | 9 | 1 | 8 route unsat 23.7; 9 route sat 8.7 | 8.7 (joint: maze 4 rounds, corridor 1) | 156 | 35 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | flat (1) | 3 | 3 | 0 | 3 route sat 0.2 | 0.2 (joint: maze 1 rounds, corridor 1) | 9 | 16 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | flat (1) | 4 | 4 | 0 | 4 route sat 0.4 | 0.4 (joint: maze 1 rounds, corridor 1) | 18 | 18 | 1 | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | flat (4) | 7 | 7 | 0 | 7 route sat 5.9 | 5.9 (joint: maze 54 rounds, corridor 1) | 138 | 31 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |

Retries: 2 of 7 cells needed at least one (total 2).
