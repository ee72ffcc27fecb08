# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). A retry is one more site after an UNSAT (or timeout) in packing or routing.

| cell | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|
| ao21 | 6 | 7 | 1 | 6 route unsat 11.1; 7 route sat 116.9 | 116.9 | 73 | 25 | 8 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | 4 | 4 | 0 | 4 route sat 6.3 | 6.3 | 33 | 18 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | 5 | 5 | 0 | 5 route sat 11.4 | 11.4 | 61 | 23 | 4 | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | 8 | 9 | 1 | 8 route unsat 17.8; 9 route sat 234.5 | 234.5 | 151 | 71 | 1 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nand2 | 3 | 3 | 0 | 3 route sat 2.7 | 2.7 | 9 | 16 | 58 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | 4 | 4 | 0 | 4 route sat 9.3 | 9.3 | 18 | 18 | 49 | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | 7 | 7 | 0 | 7 route sat 15.4 | 15.4 | 138 | 31 | 2 | clean: Magic 0/0, KLayout 0/0, LVS match |
| gpk_d1 | | | | | | | | | NOT BUILT: gpk_d1: no packing/routing up to 31 sites: [(27, 'pack', 'unsat', 0.016726337999898533), (28, 'route', 'unsat', 149.60572459300056), (29, 'route', 'unsat', 108.30725824199999), (30, 'route', 'unsat', 116.76538877400071), (31, 'route', 'unsat', 178.03162884599988)] |

Retries: 2 of 7 cells needed at least one (total 2).
