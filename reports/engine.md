# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). A retry is one more site after an UNSAT (or timeout) in packing or routing.

| cell | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s | met1+mcon elems | li1 elems | met1 hole cuts | checks |
|---|---|---|---|---|---|---|---|---|---|
| nand2 | 3 | 3 | 0 | 3 route sat 2.7 | 2.7 | 9 | 16 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | 4 | 4 | 0 | 4 route sat 21.0 | 21.0 | 22 | 22 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | 4 | 4 | 0 | 4 route sat 32.5 | 32.5 | 49 | 24 | 0 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | 5 | 5 | 0 | 5 route sat 61.5 | 61.5 | 113 | 31 | 4 | clean: Magic 0/0, KLayout 0/0, LVS match |

Retries: 0 of 4 cells needed at least one (total 0).
