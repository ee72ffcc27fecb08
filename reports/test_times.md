# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of 1b959b8, `HOME=$(mktemp -d) CI=true AMRAIL_TIME_REPORT=reports/test_times.md taskset -c 0,1 bash .ci/run`: `.ci/run` 68.9 min wall (make lib with the engine's 12 cells about 7 min, pytest 61.2 min), exit status 0: **over the 60-minute budget by about 9 minutes**. Against the clean clone of 0fbfc7d (57.8 min): tests/test_engine.py 1492 s against 971 s (the engine's second maze mode and third packing at the widths that fail; mux2 alone took 888 CPU s in `make engine` against 510 s before), make lib about 7 min against 262 s, tests/test_domino_check.py 1600 s against 1259 s and tests/test_lef.py 853 s against 654 s (files this change touches little; the cause of their rise was not measured), tests/test_cluster.py 476 s against 868 s (its placement under load now spins one process per core it may use, not per core of the machine). The 6-CPU section is from 158ab6e and was not re-run.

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

Wall 3673 s (61.2 min), 2 pytest workers, exit status 0: 2690 passed, 0 failed, 0 error, 56 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1600 |
| tests/test_engine.py | 51 | 1492 |
| tests/test_lef.py | 129 | 853 |
| tests/test_abutment.py | 34 | 583 |
| tests/test_cluster.py | 21 | 476 |
| tests/test_block.py | 22 | 321 |
| tests/test_liberty.py | 46 | 303 |
| tests/test_sim.py | 125 | 259 |
| tests/test_prelayout.py | 61 | 257 |
| tests/test_place.py | 29 | 233 |
| tests/test_char_gates.py | 56 | 162 |
| tests/test_channels.py | 36 | 149 |
| tests/test_domino.py | 13 | 93 |
| tests/test_pcell.py | 18 | 83 |
| tests/test_sharing.py | 81 | 69 |
| tests/test_cells.py | 217 | 67 |
| tests/test_domino_sizing.py | 84 | 53 |
| tests/test_maze.py | 19 | 45 |
| tests/test_verify.py | 37 | 42 |
| tests/test_mission.py | 67 | 40 |
| tests/test_keeper.py | 390 | 32 |
| tests/test_cuts.py | 38 | 19 |
| tests/test_rules.py | 126 | 16 |
| tests/test_signal_met1.py | 57 | 16 |
| tests/test_damage.py | 54 | 13 |
| tests/test_policy.py | 22 | 11 |
| tests/test_spec.py | 223 | 6 |
| tests/test_adder.py | 33 | 6 |
| tests/test_logic.py | 59 | 3 |
| tests/test_solved.py | 6 | 3 |
| tests/test_cdl.py | 62 | 3 |
| tests/test_project_files.py | 23 | 1 |
| tests/test_density.py | 8 | 0 |
| tests/test_layers.py | 18 | 0 |
| tests/test_engine_report.py | 7 | 0 |
| tests/test_domino_library.py | 111 | 0 |
| tests/test_engine_cases.py | 29 | 0 |
