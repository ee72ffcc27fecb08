# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`, on 2 CPUs under `taskset -c 0,1 ... JOBS=2`), one section per CPU count. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU section: a clean clone of 0fbfc7d, `HOME=$(mktemp -d) CI=true AMRAIL_TIME_REPORT=reports/test_times.md taskset -c 0,1 bash .ci/run`: `.ci/run` 57.8 min wall (make lib 262 s, pytest 52.7 min), exit status 0. The tests of the adder as a schematic: tests/test_prelayout.py 202 s (all four G3H4I4 faults simulated), tests/test_sharing.py 54 s, tests/test_adder.py 5 s and the adder's Icarus run in tests/test_mission.py (about 16 s): about 4.6 min of summed test time. A clean clone of a309950 on the same machine earlier the same day took 52.0 min (pytest 47.1 min, with three of the four faults simulated); files this change does not touch vary by up to 80 % between the two runs (tests/test_cluster.py 868 s against 484 s, tests/test_engine.py 971 s against 842 s) and took longer than in the 2-CPU run of 158ab6e (pytest 37.4 min); the cause was not measured. The 60-minute budget now has about 2 minutes of room on this machine. The 6-CPU section is from 158ab6e and was not re-run.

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

Wall 3162 s (52.7 min), 2 pytest workers, exit status 0: 2640 passed, 0 failed, 0 error, 51 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1259 |
| tests/test_engine.py | 51 | 971 |
| tests/test_cluster.py | 21 | 868 |
| tests/test_lef.py | 128 | 654 |
| tests/test_abutment.py | 34 | 510 |
| tests/test_block.py | 22 | 325 |
| tests/test_liberty.py | 46 | 293 |
| tests/test_prelayout.py | 61 | 202 |
| tests/test_place.py | 29 | 186 |
| tests/test_sim.py | 125 | 155 |
| tests/test_channels.py | 36 | 124 |
| tests/test_char_gates.py | 56 | 120 |
| tests/test_domino.py | 13 | 102 |
| tests/test_pcell.py | 18 | 84 |
| tests/test_cells.py | 217 | 77 |
| tests/test_maze.py | 19 | 58 |
| tests/test_sharing.py | 81 | 54 |
| tests/test_mission.py | 67 | 46 |
| tests/test_domino_sizing.py | 84 | 42 |
| tests/test_verify.py | 37 | 32 |
| tests/test_keeper.py | 390 | 30 |
| tests/test_signal_met1.py | 57 | 23 |
| tests/test_damage.py | 54 | 16 |
| tests/test_rules.py | 126 | 15 |
| tests/test_policy.py | 22 | 9 |
| tests/test_cuts.py | 38 | 8 |
| tests/test_spec.py | 223 | 6 |
| tests/test_adder.py | 33 | 5 |
| tests/test_logic.py | 59 | 4 |
| tests/test_cdl.py | 62 | 3 |
| tests/test_solved.py | 6 | 3 |
| tests/test_project_files.py | 23 | 1 |
| tests/test_density.py | 8 | 1 |
| tests/test_domino_library.py | 111 | 0 |
