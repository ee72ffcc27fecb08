# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

## 8 CPUs

Wall 342 s (5.7 min), 8 pytest workers, exit status 0: 532 passed, 0 failed, 0 error, 3 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 38 | 775 |
| tests/test_cluster.py | 21 | 597 |
| tests/test_block.py | 12 | 505 |
| tests/test_domino.py | 10 | 156 |
| tests/test_liberty.py | 5 | 132 |
| tests/test_sim.py | 40 | 131 |
| tests/test_place.py | 16 | 105 |
| tests/test_maze.py | 22 | 99 |
| tests/test_pcell.py | 18 | 72 |
| tests/test_verify.py | 32 | 28 |
| tests/test_damage.py | 18 | 20 |
| tests/test_rules.py | 47 | 9 |
| tests/test_policy.py | 22 | 7 |
| tests/test_cells.py | 118 | 7 |
| tests/test_logic.py | 59 | 7 |
| tests/test_lef.py | 10 | 6 |
| tests/test_cdl.py | 47 | 2 |

## 2 CPUs

Wall 899 s (15.0 min), 2 pytest workers, exit status 0: 532 passed, 0 failed, 0 error, 3 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_cluster.py | 21 | 552 |
| tests/test_engine.py | 38 | 449 |
| tests/test_liberty.py | 5 | 193 |
| tests/test_block.py | 12 | 165 |
| tests/test_domino.py | 10 | 121 |
| tests/test_sim.py | 40 | 107 |
| tests/test_pcell.py | 18 | 76 |
| tests/test_place.py | 16 | 39 |
| tests/test_maze.py | 22 | 27 |
| tests/test_verify.py | 32 | 19 |
| tests/test_cells.py | 118 | 16 |
| tests/test_rules.py | 47 | 8 |
| tests/test_damage.py | 18 | 7 |
| tests/test_policy.py | 22 | 5 |
| tests/test_logic.py | 59 | 4 |
| tests/test_lef.py | 10 | 3 |
| tests/test_cdl.py | 47 | 2 |
