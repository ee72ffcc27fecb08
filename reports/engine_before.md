# Engine figures before the pin bars

The engine at 2a073e6 (pin points holding the block router's via stack from the first maze round,
a pin port one 0.17 um li1 square, no gates joined in poly), on every case of `make engine` as it
stands after this change, one process per case: `python -m amrail.engine <cdl> --out ... --report ...`.
CPU s: user + system seconds from GNU `time` for the test cases and the library's domino cells;
for `tests/cases/engine` and the adder's cells (`cells/`, PLANNED) the wall seconds of the same
command run as one of six processes at once on eight cores, each under a CPU limit of 900 s (`>900`:
stopped there, not built). Result: whether the engine drew the cell (no DRC, LVS or pin-access run
in this table). Read by `python -m amrail.engine_report --before` (`make engine`).

| cell | transistors | sites | CPU s | signal met1 (um^2, share) | result |
|---|---|---|---|---|---|
| ao21 | 8 | 6 | 45 | 1.87 (22.9 %) | built |
| aoi21 | 6 | 4 | 4 | 0.56 (10.3 %) | built |
| aoi22 | 8 | 5 | 10 | 0.74 (10.9 %) | built |
| dand2_d1 | 14 | 15 | 112 | 1.61 (7.9 %) | built |
| dand2_h | 7 | 8 | 12 | 0.76 (7.0 %) | built |
| dand2_l | 7 | 8 | 12 | 0.86 (7.9 %) | built |
| gpk_g | 8 | 9 | 27 | 1.81 (14.8 %) | built |
| gpk_k | 8 | 9 | 28 | 1.78 (14.5 %) | built |
| gpk_p | 11 | 16 | 1009 | 3.28 (15.1 %) | built |
| mux2 | 12 | 8 | 510 | 4.33 (39.7 %) | built |
| nand2 | 4 | 3 | 3 | 0.36 (8.9 %) | built |
| nor3 | 6 | 4 | 4 | 0.68 (12.4 %) | built |
| xor2 | 10 | 7 | 58 | 2.85 (29.9 %) | built |
| amrail__and2_d1 | 13 | 13 | 63 | 2.84 (16.0 %) | built |
| amrail__and2_d2 | 12 | 13 | 50 | 1.92 (10.9 %) | built |
| amrail__ao21_d1 | 15 | 16 | 85 | 1.21 (5.5 %) | built |
| amrail__ao21_d2 | 14 | 16 | 161 | 3.20 (14.7 %) | built |
| amrail__gpk_d1_g | 7 | 7 | 8 | 1.04 (10.9 %) | built |
| amrail__gpk_d1_k | 7 | 7 | 7 | 1.04 (10.9 %) | built |
| amrail__gpk_d1_p | 9 | 9 | 17 | 1.98 (16.1 %) | built |
| amrail__gpk_d2_g | 6 | 7 | 6 | 0.83 (8.7 %) | built |
| amrail__gpk_d2_k | 6 | 7 | 5 | 0.83 (8.7 %) | built |
| amrail__gpk_d2_p | 8 | 9 | 21 | 1.38 (11.3 %) | built |
| amrail__or2_d1 | 13 | 13 | 36 | 4.18 (23.6 %) | built |
| amrail__or2_d2 | 12 | 13 | 46 | 2.57 (14.5 %) | built |
| ao22_d1 | 11 | - | >900 | - | not built |
| g3h4_d1 | 26 | - | 459 | - | not built |
| gpk_d1 | 27 | - | 388 | - | not built |
| amrail__g3_d1_h | 16 | 17 | 202 | 2.99 (12.9 %) | built |
| amrail__g3_d1_l | 16 | - | 212 | - | not built |
| amrail__g3_d2_h | 15 | 17 | 132 | 3.38 (14.6 %) | built |
| amrail__g3_d2_l | 15 | 16 | 143 | 7.19 (33.0 %) | built |
| amrail__g70_d1_c0 | 15 | 16 | 81 | 3.48 (16.0 %) | built |
| amrail__g70_d1_c1 | 17 | 20 | 214 | 8.38 (30.7 %) | built |
| amrail__g70_d2_c0 | 14 | 16 | 144 | 3.98 (18.3 %) | built |
| amrail__g70_d2_c1 | 16 | 18 | 190 | 5.11 (20.8 %) | built |
| amrail__h4_d1_h | 18 | 19 | 131 | 4.68 (18.1 %) | built |
| amrail__h4_d1_l | 18 | 20 | 97 | 6.41 (23.5 %) | built |
| amrail__h4_d2_h | 17 | 19 | 63 | 3.51 (13.5 %) | built |
| amrail__h4_d2_l | 17 | 20 | 249 | 9.32 (34.2 %) | built |
| amrail__i4_d1_h | 14 | 15 | 141 | 3.22 (15.8 %) | built |
| amrail__i4_d1_l | 13 | 13 | 50 | 1.52 (8.6 %) | built |
| amrail__i4_d2_h | 13 | 15 | 110 | 5.01 (24.5 %) | built |
| amrail__i4_d2_l | 12 | 13 | 44 | 1.31 (7.4 %) | built |
| amrail__input_gate_d1 | 13 | - | >900 | - | not built |
| amrail__manchester3_d1_h | 20 | - | 429 | - | not built |
| amrail__manchester3_d1_l | 20 | 24 | 348 | 11.77 (36.0 %) | built |
| amrail__manchester3_d2_h | 19 | 20 | 147 | 8.58 (31.5 %) | built |
| amrail__manchester3_d2_l | 19 | 20 | 140 | 8.58 (31.5 %) | built |
| amrail__sum_select_d1 | 23 | - | 413 | - | not built |
| amrail__sum_select_d2 | 20 | - | 564 | - | not built |
