# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). A retry is one more site after an UNSAT (or timeout) in packing or routing.

| cell | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|
| nand2 | 3 | 3 | 0 | 3 route sat 2.3 | 2.3 | 9 | 16 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | 4 | 4 | 0 | 4 route sat 23.2 | 23.2 | 22 | 22 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | 4 | 4 | 0 | 4 route sat 33.6 | 33.6 | 49 | 24 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | 5 | 5 | 0 | 5 route sat 54.7 | 54.7 | 113 | 31 | 4 | clean: Magic 0/0, KLayout 0/0, LVS match |
| ao21 | 6 | 7 | 1 | 6 route unsat 14.6; 7 route sat 255.6 | 255.6 | 173 | 74 | 106 | clean: Magic 0/0, KLayout 0/0, LVS match |
| xor2 | 7 | 8 | 1 | 7 route unknown 92.3; 8 route sat 102.5 | 102.5 | 163 | 45 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| mux2 | | | | | | | | | NOT BUILT: mux2: no packing/routing up to 12 sites: [(8, 'route', 'unknown', 139.0417839519996), (9, 'route', 'unknown', 160.8765936890013), (10, 'route', 'unknown', 142.51700318799885), (11, 'route', 'unknown', 136.79940230899956), (12, 'route', 'unknown', 103.64395538999997)] |

Retries: 2 of 6 cells needed at least one (total 2).

Not clean / not in the table:

- mux2 (the corrected CDL): no routing. At every width from 8 to 12 sites the first z3 feasibility check ran out of its resource limit (`unknown`, 100-170 s each). The router needs a smaller or faster model before this cell fits.
- gpk_d1 (27 devices): left out of this run because it takes too long. In an earlier run with the same router, gate-contact packing was UNSAT at 27 sites, and at 28 sites routing ran out of its limit (`unknown`) after about 10 minutes. That run was stopped during the 29-site attempt, so gpk_d1 has no result.
- Magic/KLayout/LVS cover all six built cells. The ngspice check at tt and ss is run only by `tests/test_engine.py`: by default for nand2, nor3, aoi21 and aoi22, and for ao21 and xor2 as well when `AMRAIL_ENGINE_SLOW=1` is set. All of these passed.
