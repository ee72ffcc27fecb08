# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). A retry is one more site after an UNSAT (or timeout) in packing or routing. Placement: the flat CP-SAT one, or the clustered one (one part per output stage, `place/cluster.py`) when the flat one's track density exceeds the 7 met1 tracks; density = most nets across one column boundary. Router: the joint z3 model up to 12 sites; above, net by net (each net alone in the same model, the nets routed so far as obstacles; a net that fails rips up the nets it has to pass through, and nets that fight twice are routed together), after packing has given every net that joins the two rows a gap wide enough to cross the gate-contact line (crossings planned).

| cell | placement (density) | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s (router) | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | flat (3) | 6 | 7 | 1 | 6 route unsat 24.8; 7 route sat 511.3 | 511.3 (joint) | 73 | 25 | 8 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | flat (1) | 4 | 4 | 0 | 4 route sat 17.9 | 17.9 (joint) | 33 | 18 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | flat (2) | 5 | 5 | 0 | 5 route sat 29.8 | 29.8 (joint) | 61 | 23 | 4 | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | flat (3) | 8 | 9 | 1 | 8 route unsat 42.8; 9 route sat 774.6 | 774.6 (joint) | 151 | 71 | 1 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | flat (1) | 3 | 3 | 0 | 3 route sat 6.7 | 6.7 (joint) | 9 | 16 | 58 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | flat (1) | 4 | 4 | 0 | 4 route sat 20.0 | 20.0 (joint) | 18 | 18 | 49 | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | flat (4) | 7 | 7 | 0 | 7 route sat 32.5 | 32.5 (joint) | 138 | 31 | 2 | clean: Magic 0/0, KLayout 0/0, LVS match |

Retries: 2 of 7 cells needed at least one (total 2).
