# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=... make test`): wall 1470 s, 2 pytest workers, 2 CPUs usable, exit status 0.

Summed test time per file (setup + call + teardown, across workers; session fixtures that run a tool once are charged to the first test that needs them).

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 32 | 986 |
| tests/test_liberty.py | 5 | 710 |
| tests/test_domino.py | 10 | 411 |
| tests/test_sim.py | 38 | 353 |
| tests/test_block.py | 8 | 125 |
| tests/test_verify.py | 21 | 112 |
| tests/test_pcell.py | 18 | 86 |
| tests/test_place.py | 16 | 65 |
| tests/test_damage.py | 18 | 25 |
| tests/test_cells.py | 118 | 10 |
| tests/test_rules.py | 47 | 10 |
| tests/test_logic.py | 59 | 5 |
| tests/test_lef.py | 10 | 2 |
| tests/test_cdl.py | 47 | 1 |
