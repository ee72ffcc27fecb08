# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

## 8 CPUs

Wall 573 s (9.6 min), 8 pytest workers, exit status 0: 773 passed, 0 failed, 0 error, 3 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 67 | 1319 |
| tests/test_cluster.py | 21 | 523 |
| tests/test_block.py | 13 | 272 |
| tests/test_place.py | 29 | 217 |
| tests/test_liberty.py | 46 | 124 |
| tests/test_domino.py | 13 | 120 |
| tests/test_sim.py | 64 | 118 |
| tests/test_maze.py | 22 | 116 |
| tests/test_char_gates.py | 56 | 107 |
| tests/test_pcell.py | 18 | 76 |
| tests/test_verify.py | 36 | 25 |
| tests/test_damage.py | 18 | 15 |
| tests/test_rules.py | 50 | 8 |
| tests/test_policy.py | 22 | 6 |
| tests/test_cells.py | 121 | 5 |
| tests/test_logic.py | 59 | 4 |
| tests/test_lef.py | 15 | 3 |
| tests/test_cdl.py | 62 | 2 |
| tests/test_spec.py | 36 | 0 |
| tests/test_density.py | 8 | 0 |

## 2 CPUs

Wall 1171 s (19.5 min), 2 pytest workers, exit status 0: 773 passed, 0 failed, 0 error, 3 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 67 | 1106 |
| tests/test_cluster.py | 21 | 405 |
| tests/test_liberty.py | 46 | 168 |
| tests/test_block.py | 13 | 137 |
| tests/test_domino.py | 13 | 133 |
| tests/test_sim.py | 64 | 107 |
| tests/test_place.py | 29 | 96 |
| tests/test_char_gates.py | 56 | 59 |
| tests/test_pcell.py | 18 | 47 |
| tests/test_maze.py | 22 | 26 |
| tests/test_verify.py | 36 | 21 |
| tests/test_cells.py | 121 | 10 |
| tests/test_rules.py | 50 | 4 |
| tests/test_policy.py | 22 | 4 |
| tests/test_damage.py | 18 | 3 |
| tests/test_lef.py | 15 | 2 |
| tests/test_logic.py | 59 | 2 |
| tests/test_cdl.py | 62 | 1 |
| tests/test_spec.py | 36 | 0 |
| tests/test_density.py | 8 | 0 |
