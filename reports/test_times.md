# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

## 8 CPUs

Wall 251 s (4.2 min), 8 pytest workers, exit status 0: 1279 passed, 0 failed, 0 error, 40 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 69 | 592 |
| tests/test_cluster.py | 21 | 284 |
| tests/test_block.py | 13 | 236 |
| tests/test_channels.py | 36 | 146 |
| tests/test_place.py | 29 | 139 |
| tests/test_liberty.py | 46 | 115 |
| tests/test_domino.py | 13 | 107 |
| tests/test_maze.py | 23 | 98 |
| tests/test_sim.py | 125 | 86 |
| tests/test_abutment.py | 34 | 58 |
| tests/test_pcell.py | 18 | 41 |
| tests/test_verify.py | 36 | 16 |
| tests/test_char_gates.py | 56 | 14 |
| tests/test_rules.py | 126 | 8 |
| tests/test_lef.py | 79 | 5 |
| tests/test_policy.py | 22 | 5 |
| tests/test_cells.py | 121 | 5 |
| tests/test_damage.py | 18 | 4 |
| tests/test_logic.py | 59 | 3 |
| tests/test_spec.py | 190 | 2 |
| tests/test_cdl.py | 62 | 1 |
| tests/test_mission.py | 66 | 1 |
| tests/test_project_files.py | 23 | 0 |
| tests/test_density.py | 8 | 0 |
| tests/test_cuts.py | 26 | 0 |

## 2 CPUs

Wall 819 s (13.7 min), 2 pytest workers, exit status 0: 1279 passed, 0 failed, 0 error, 40 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_engine.py | 69 | 626 |
| tests/test_cluster.py | 21 | 226 |
| tests/test_block.py | 13 | 133 |
| tests/test_liberty.py | 46 | 121 |
| tests/test_sim.py | 125 | 93 |
| tests/test_abutment.py | 34 | 79 |
| tests/test_place.py | 29 | 72 |
| tests/test_maze.py | 23 | 53 |
| tests/test_char_gates.py | 56 | 53 |
| tests/test_channels.py | 36 | 52 |
| tests/test_pcell.py | 18 | 37 |
| tests/test_domino.py | 13 | 37 |
| tests/test_verify.py | 36 | 16 |
| tests/test_cells.py | 121 | 12 |
| tests/test_rules.py | 126 | 5 |
| tests/test_lef.py | 79 | 4 |
| tests/test_policy.py | 22 | 3 |
| tests/test_spec.py | 190 | 3 |
| tests/test_damage.py | 18 | 2 |
| tests/test_logic.py | 59 | 2 |
| tests/test_cdl.py | 62 | 1 |
| tests/test_mission.py | 66 | 0 |
| tests/test_project_files.py | 23 | 0 |
| tests/test_density.py | 8 | 0 |
| tests/test_cuts.py | 26 | 0 |
