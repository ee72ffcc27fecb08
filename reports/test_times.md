# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=... make test`): wall 1393 s, 2 pytest workers, 2 CPUs usable, exit status 0.

Summed test time per file (setup + call + teardown, across workers; session fixtures that run a tool once are charged to the first test that needs them).

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 37 | 736 |
| tests/test_liberty.py | 5 | 725 |
| tests/test_domino.py | 10 | 440 |
| tests/test_sim.py | 38 | 366 |
| tests/test_block.py | 8 | 136 |
| tests/test_cluster.py | 21 | 133 |
| tests/test_pcell.py | 18 | 86 |
| tests/test_place.py | 16 | 60 |
| tests/test_maze.py | 13 | 46 |
| tests/test_verify.py | 21 | 20 |
| tests/test_cells.py | 118 | 13 |
| tests/test_rules.py | 47 | 6 |
| tests/test_damage.py | 18 | 4 |
| tests/test_logic.py | 59 | 3 |
| tests/test_lef.py | 10 | 2 |
| tests/test_cdl.py | 47 | 2 |
