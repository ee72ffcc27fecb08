# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

## 6 CPUs

Wall 1388 s (23.1 min), 6 pytest workers, exit status 0: 2249 passed, 0 failed, 0 error, 41 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_library.py | 111 | 2052 |
| tests/test_engine.py | 69 | 1105 |
| tests/test_domino_check.py | 334 | 1021 |
| tests/test_lef.py | 80 | 563 |
| tests/test_abutment.py | 34 | 561 |
| tests/test_cluster.py | 21 | 455 |
| tests/test_keeper.py | 290 | 297 |
| tests/test_block.py | 13 | 287 |
| tests/test_domino.py | 13 | 276 |
| tests/test_channels.py | 36 | 246 |
| tests/test_place.py | 29 | 227 |
| tests/test_maze.py | 23 | 202 |
| tests/test_liberty.py | 46 | 193 |
| tests/test_sim.py | 125 | 186 |
| tests/test_char_gates.py | 56 | 155 |
| tests/test_cells.py | 217 | 128 |
| tests/test_pcell.py | 18 | 88 |
| tests/test_mission.py | 67 | 41 |
| tests/test_verify.py | 36 | 31 |
| tests/test_domino_sizing.py | 84 | 23 |
| tests/test_rules.py | 126 | 19 |
| tests/test_damage.py | 54 | 14 |
| tests/test_cuts.py | 38 | 11 |
| tests/test_policy.py | 22 | 6 |
| tests/test_logic.py | 59 | 6 |
| tests/test_spec.py | 190 | 5 |
| tests/test_cdl.py | 62 | 4 |
| tests/test_solved.py | 6 | 3 |
| tests/test_project_files.py | 23 | 0 |
| tests/test_density.py | 8 | 0 |
