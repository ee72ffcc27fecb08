# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of a309950, `HOME=$(mktemp -d) CI=true AMRAIL_TIME_REPORT=reports/test_times.md taskset -c 0,1 bash .ci/run`: `.ci/run` 52.0 min wall (make lib 248 s, pytest 47.1 min), exit status 0. The tests of the adder as a schematic add tests/test_prelayout.py (134 s), tests/test_sharing.py (72 s), tests/test_adder.py (5 s) and the adder's Icarus run in tests/test_mission.py (about 16 s of its 33 s; `reports/adder.md`): about 3.8 min of summed test time. Files this change does not touch took longer than in the previous 2-CPU run (a clean clone of 158ab6e: pytest 37.4 min; here tests/test_domino_check.py 1545 s against 1073 s, tests/test_engine.py 842 s against 678 s, make lib 248 s against 166 s); the cause was not measured and the run was not repeated. The 6-CPU section is from 158ab6e and was not re-run.

## 6 CPUs

Wall 927 s (15.4 min), 6 pytest workers, exit status 0: 2462 passed, 0 failed, 0 error, 51 xfailed, 0 xpassed, 0 skipped.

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

Wall 2828 s (47.1 min), 2 pytest workers, exit status 0: 2640 passed, 0 failed, 0 error, 51 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1545 |
| tests/test_engine.py | 51 | 842 |
| tests/test_lef.py | 128 | 538 |
| tests/test_cluster.py | 21 | 484 |
| tests/test_abutment.py | 34 | 468 |
| tests/test_liberty.py | 46 | 238 |
| tests/test_block.py | 22 | 226 |
| tests/test_sim.py | 125 | 181 |
| tests/test_place.py | 29 | 166 |
| tests/test_domino.py | 13 | 161 |
| tests/test_prelayout.py | 61 | 134 |
| tests/test_channels.py | 36 | 107 |
| tests/test_char_gates.py | 56 | 91 |
| tests/test_sharing.py | 81 | 72 |
| tests/test_pcell.py | 18 | 71 |
| tests/test_cells.py | 217 | 52 |
| tests/test_domino_sizing.py | 84 | 49 |
| tests/test_verify.py | 37 | 37 |
| tests/test_mission.py | 67 | 33 |
| tests/test_maze.py | 19 | 31 |
| tests/test_keeper.py | 390 | 31 |
| tests/test_signal_met1.py | 57 | 11 |
| tests/test_policy.py | 22 | 10 |
| tests/test_rules.py | 126 | 8 |
| tests/test_damage.py | 54 | 7 |
| tests/test_spec.py | 223 | 5 |
| tests/test_adder.py | 33 | 5 |
| tests/test_logic.py | 59 | 3 |
| tests/test_solved.py | 6 | 3 |
| tests/test_cuts.py | 38 | 3 |
| tests/test_cdl.py | 62 | 2 |
| tests/test_project_files.py | 23 | 1 |
| tests/test_domino_library.py | 111 | 0 |
| tests/test_density.py | 8 | 0 |
