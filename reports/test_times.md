# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`; on two CPUs `taskset -c 0,1 ... JOBS=2`), one section per number of usable CPUs, each naming the commit it ran at. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of b470051 on two CPUs, `.ci/run` 18.5 min wall and 34.0 CPU-min (user + sys of the whole run), pytest 17.0 min, exit status 0, within the 60-minute and 110-CPU-minute budgets; written into this file by commit a226d19. The 6-CPU section: a clean clone of 158ab6e (written by commit ab18427), not re-run since.

## 6 CPUs

At commit 158ab6e. Wall 927 s (15.4 min), 6 pytest workers, exit status 0: 2462 passed, 0 failed, 0 error, 51 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1330 |
| tests/test_engine.py | 51 | 897 |
| tests/test_lef.py | 128 | 499 |
| tests/test_block.py | 22 | 450 |
| tests/test_abutment.py | 34 | 375 |
| tests/test_cluster.py | 21 | 286 |
| tests/test_domino.py | 13 | 278 |
| tests/test_place.py | 29 | 209 |
| tests/test_channels.py | 36 | 196 |
| tests/test_liberty.py | 46 | 192 |
| tests/test_sim.py | 125 | 190 |
| tests/test_cells.py | 217 | 127 |
| tests/test_char_gates.py | 56 | 114 |
| tests/test_pcell.py | 18 | 74 |
| tests/test_maze.py | 19 | 61 |
| tests/test_verify.py | 37 | 33 |
| tests/test_mission.py | 67 | 33 |
| tests/test_domino_sizing.py | 84 | 25 |
| tests/test_signal_met1.py | 57 | 22 |
| tests/test_keeper.py | 387 | 20 |
| tests/test_damage.py | 54 | 19 |
| tests/test_rules.py | 126 | 14 |
| tests/test_cuts.py | 38 | 9 |
| tests/test_spec.py | 223 | 6 |
| tests/test_policy.py | 22 | 5 |
| tests/test_logic.py | 59 | 4 |
| tests/test_solved.py | 6 | 3 |
| tests/test_cdl.py | 62 | 2 |
| tests/test_project_files.py | 23 | 1 |
| tests/test_density.py | 8 | 0 |
| tests/test_domino_library.py | 111 | 0 |

## 2 CPUs

At commit b470051. Wall 1019 s (17.0 min), 2 pytest workers, exit status 0: 2787 passed, 0 failed, 0 error, 56 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 385 |
| tests/test_lef.py | 129 | 305 |
| tests/test_abutment.py | 34 | 170 |
| tests/test_engine.py | 53 | 147 |
| tests/test_block.py | 22 | 133 |
| tests/test_cluster.py | 21 | 98 |
| tests/test_liberty.py | 46 | 90 |
| tests/test_adder_bench.py | 28 | 87 |
| tests/test_channels.py | 65 | 83 |
| tests/test_prelayout.py | 61 | 67 |
| tests/test_adder_recheck.py | 12 | 61 |
| tests/test_sim.py | 126 | 55 |
| tests/test_place.py | 29 | 50 |
| tests/test_domino.py | 13 | 42 |
| tests/test_char_gates.py | 56 | 41 |
| tests/test_pcell.py | 18 | 31 |
| tests/test_cells.py | 217 | 27 |
| tests/test_hs_adder.py | 13 | 24 |
| tests/test_keeper.py | 390 | 23 |
| tests/test_maze.py | 31 | 17 |
| tests/test_sharing.py | 81 | 16 |
| tests/test_domino_sizing.py | 84 | 14 |
| tests/test_verify.py | 37 | 13 |
| tests/test_mission.py | 67 | 12 |
| tests/test_signal_met1.py | 57 | 8 |
| tests/test_damage.py | 54 | 6 |
| tests/test_rules.py | 126 | 5 |
| tests/test_adder.py | 33 | 3 |
| tests/test_policy.py | 22 | 3 |
| tests/test_spec.py | 223 | 2 |
| tests/test_logic.py | 59 | 2 |
| tests/test_cuts.py | 38 | 1 |
| tests/test_solved.py | 6 | 1 |
| tests/test_cdl.py | 62 | 1 |
| tests/test_project_files.py | 23 | 0 |
| tests/test_layers.py | 18 | 0 |
| tests/test_density.py | 8 | 0 |
| tests/test_engine_report.py | 7 | 0 |
| tests/test_domino_library.py | 111 | 0 |
| tests/test_engine_cases.py | 29 | 0 |
