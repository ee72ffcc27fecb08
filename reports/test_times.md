# Test suite time by stage

Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`; on two CPUs `taskset -c 0,1 ... JOBS=2`), one section per number of usable CPUs, each naming the commit it ran at. Summed test time per file: setup + call + teardown across workers; session fixtures that run a tool once are charged to the first test that needs them.

The 2-CPU run: a clean clone of 1cdd394 with an empty HOME (`taskset -c 0,1`, measured by `time -v`), `.ci/run` 73.2 min wall and 137.6 CPU-min (user + sys of the whole run), exit status 0 (3598 passed, 96 xfailed; pytest 66.9 min), over the 60-minute and 110-CPU-minute budget (listed in `unmet.toml`). The 2-CPU section below is the run of 66be34d (77.7 min wall, 146.9 CPU-min), whose one failure was this file, rewritten during the run by a pytest collection inside a test that inherited AMRAIL_TIME_REPORT (`tests/conftest.py` now writes it from the outer run only). The 6-CPU section: a clean clone of 158ab6e, not re-run since.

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

At commit 66be34d. Wall 4313 s (71.9 min), 2 pytest workers, exit status 1: 3594 passed, 1 failed, 0 error, 95 xfailed, 0 xpassed, 0 skipped.

| stage (test file) | tests | summed time (s) |
|---|---|---|
| tests/test_domino_check.py | 334 | 1718 |
| tests/test_lef.py | 129 | 1122 |
| tests/test_abutment.py | 36 | 986 |
| tests/test_engine.py | 53 | 549 |
| tests/test_damage.py | 110 | 422 |
| tests/test_cluster.py | 21 | 412 |
| tests/test_liberty.py | 46 | 368 |
| tests/test_block.py | 22 | 307 |
| tests/test_adder_bench.py | 33 | 305 |
| tests/test_channels.py | 65 | 288 |
| tests/test_prelayout.py | 86 | 257 |
| tests/test_adder_recheck.py | 12 | 252 |
| tests/test_sim.py | 126 | 235 |
| tests/test_place.py | 29 | 226 |
| tests/test_char_gates.py | 56 | 196 |
| tests/test_cells.py | 217 | 118 |
| tests/test_domino.py | 13 | 115 |
| tests/test_pcell.py | 18 | 87 |
| tests/test_keeper.py | 390 | 81 |
| tests/test_hs_adder.py | 13 | 79 |
| tests/test_domino_sizing.py | 84 | 72 |
| tests/test_sharing.py | 106 | 68 |
| tests/test_drive.py | 80 | 61 |
| tests/test_maze.py | 31 | 48 |
| tests/test_verify.py | 56 | 47 |
| tests/test_mission.py | 70 | 46 |
| tests/test_signal_met1.py | 57 | 26 |
| tests/test_rules.py | 126 | 18 |
| tests/test_spec.py | 223 | 12 |
| tests/test_policy.py | 22 | 9 |
| tests/test_garbled_a.py | 187 | 6 |
| tests/test_adder.py | 33 | 6 |
| tests/test_cuts.py | 38 | 5 |
| tests/test_logic.py | 74 | 4 |
| tests/test_solved.py | 6 | 4 |
| tests/test_garbled_b.py | 227 | 4 |
| tests/test_cdl.py | 62 | 3 |
| tests/test_planted.py | 21 | 3 |
| tests/test_project_files.py | 46 | 3 |
| tests/test_domino_library.py | 111 | 0 |
| tests/test_minmax.py | 134 | 0 |
| tests/test_engine_cases.py | 54 | 0 |
| tests/test_layers.py | 18 | 0 |
| tests/test_density.py | 8 | 0 |
| tests/test_engine_report.py | 7 | 0 |
