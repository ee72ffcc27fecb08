# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=... make test`): wall 1261 s, 2 pytest workers, 8 CPUs visible, exit status 0.

Summed test time per file (setup + call + teardown, across workers; session fixtures that run a tool once are charged to the first test that needs them).

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_liberty.py | 5 | 1029 |
| tests/test_block.py | 8 | 461 |
| tests/test_sim.py | 38 | 414 |
| tests/test_pcell.py | 18 | 355 |
| tests/test_place.py | 16 | 163 |
| tests/test_verify.py | 21 | 23 |
| tests/test_cells.py | 118 | 21 |
| tests/test_logic.py | 59 | 20 |
| tests/test_cdl.py | 47 | 12 |
| tests/test_rules.py | 47 | 9 |
| tests/test_lef.py | 10 | 3 |
| tests/test_damage.py | 17 | 3 |
