# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of ba8b5bb, `HOME=$(mktemp -d) CI=true AMRAIL_TIME_REPORT=reports/test_times.md taskset -c 0,1 bash .ci/run`: `.ci/run` 49.8 min wall (2990 s: Python packages, make lib with the engine's 12 cells about 4 min, pytest 45.3 min), exit status 0, within the 60-minute budget. Against the clean clone of 1b959b8 (68.9 min): tests/test_engine.py 957 s against 1492 s and make lib about 4 min against 7 (the maze three times faster with the same trees, and its second pin mode no longer run before the full model on cells of up to 12 sites), tests/test_cluster.py 292 s against 476 s (gpk_d1 placed once per run), tests/test_domino_check.py 1223 s against 1600 s and tests/test_lef.py 668 s against 853 s (not changed here; the difference was not measured). Nothing else ran on those two CPUs (a few short OpenROAD runs used others of the machine's eight during make lib). The 6-CPU section is from 158ab6e and was not re-run.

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

Wall 2717 s (45.3 min), 2 pytest workers, exit status 0: 2697 passed, 0 failed, 0 error, 56 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1223 |
| tests/test_engine.py | 51 | 957 |
| tests/test_lef.py | 129 | 668 |
| tests/test_abutment.py | 34 | 423 |
| tests/test_block.py | 22 | 295 |
| tests/test_cluster.py | 21 | 292 |
| tests/test_liberty.py | 46 | 214 |
| tests/test_sim.py | 125 | 202 |
| tests/test_prelayout.py | 61 | 161 |
| tests/test_channels.py | 36 | 145 |
| tests/test_domino.py | 13 | 145 |
| tests/test_place.py | 29 | 136 |
| tests/test_char_gates.py | 56 | 112 |
| tests/test_pcell.py | 18 | 70 |
| tests/test_cells.py | 217 | 57 |
| tests/test_keeper.py | 390 | 50 |
| tests/test_sharing.py | 81 | 44 |
| tests/test_domino_sizing.py | 84 | 43 |
| tests/test_maze.py | 26 | 36 |
| tests/test_mission.py | 67 | 31 |
| tests/test_verify.py | 37 | 27 |
| tests/test_damage.py | 54 | 15 |
| tests/test_signal_met1.py | 57 | 15 |
| tests/test_rules.py | 126 | 11 |
| tests/test_policy.py | 22 | 9 |
| tests/test_spec.py | 223 | 7 |
| tests/test_adder.py | 33 | 7 |
| tests/test_solved.py | 6 | 3 |
| tests/test_cuts.py | 38 | 3 |
| tests/test_logic.py | 59 | 2 |
| tests/test_cdl.py | 62 | 2 |
| tests/test_project_files.py | 23 | 1 |
| tests/test_density.py | 8 | 1 |
| tests/test_domino_library.py | 111 | 0 |
| tests/test_layers.py | 18 | 0 |
| tests/test_engine_cases.py | 29 | 0 |
| tests/test_engine_report.py | 7 | 0 |
