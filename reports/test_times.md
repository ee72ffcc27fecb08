# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of bccd4c9, `HOME=$(mktemp -d) CI=true AMRAIL_TIME_REPORT=... taskset -c 0,1 bash .ci/run`: `.ci/run` 19.7 min wall (1179 s), 37.6 CPU-min (user + sys of the whole run, from bash's `time`; the Python packages and make lib with the engine's 12 cells together 1.6 min, pytest 18.1 min), exit status 0, within the 60-minute and 110-CPU-minute budgets. Against the clean clone of ba8b5bb (49.8 min): tests/test_engine.py 176 s against 957 s (its cases route at fewer attempts: mux2 at its first gate order in the staggered packing, 32 CPU s in `make engine` against 827), tests/test_domino_check.py 450 s against 1223 s and tests/test_lef.py 345 s against 668 s (not changed here; the difference was not measured). A clean clone of 384d069 (before the maze left the pins' ways out to z3) took 17.8 min wall, 34.0 CPU-min, exit 0. Nothing else ran on those two CPUs; other jobs (`make engine`, `make domino`) ran on the machine's other six during part of the first run. The 6-CPU section is from 158ab6e and was not re-run.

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

Wall 1019 s (17.0 min), 2 pytest workers, exit status 0: 2787 passed, 0 failed, 0 error, 56 xfailed, 0 xpassed, 0 skipped.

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
