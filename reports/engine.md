# Engine report

CDL -> CP-SAT placement -> z3 gate-contact packing and track assignment -> drawing (`python -m amrail.engine`). A retry is one more site after an UNSAT (or timeout) in packing or routing.

| cell | placement sites | final sites | retries | attempts (sites stage status s) | z3 route s | met1+mcon elems | li1 elems | checks |
|---|---|---|---|---|---|---|---|---|
| nand2 | 3 | 3 | 0 | 3 route sat 3.0 | 3.0 | 9 | 16 | clean: Magic 0/0, KLayout 0/0, LVS match |
| nor3 | 4 | 4 | 0 | 4 route sat 22.9 | 22.9 | 22 | 22 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi21 | 4 | 4 | 0 | 4 route sat 39.8 | 39.8 | 37 | 19 | clean: Magic 0/0, KLayout 0/0, LVS match |
| aoi22 | 5 | 5 | 0 | 5 route sat 50.9 | 50.9 | 129 | 36 | FAIL: klayout_taps: {'m1.7': 2} |

Retries: 0 of 4 cells needed at least one (total 0).
