# Engine report

Made by `make engine` at 94ab194.

CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track assignment -> drawing (`amrail.engine`); built, checked and reported by `python -m amrail.engine_report` (`make engine`), each CDL in a process of its own, its CPU seconds from `getrusage` there. Packing puts each gate contact in a channel the engine may use (middle, top; docs/template.md), a column holding an nfet and a pfet in the middle one; when such a packing does not route, the same width is tried with gate columns joined in poly to a same-net neighbour as well ('joined'), then staggered as well ('staggered': a column of one finger may put its pad in the other row's hole, lower, upper; a paired column beyond its finger in any of bottom, middle, top), then with every contact in the middle channel ('middle'), before a site is added (`engine.PACKINGS`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net and keeps an access point per pin free, first holding each pin's point (60 rounds), then, when that gives no routing on a cell too wide for the full model, looking for one after each round (200 rounds); then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count within 60M resource units; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites). A signal pin's LEF port is its net's li1 (bars, as hs); the router keeps one access point of each pin free for the block router's via stack. A gate column whose gate net is its left neighbour's may join it by a poly bar and take no contact of its own (docs/template.md, 'Gates joined in poly').

| cell | T | sites | before: sites | CPU s | before: CPU s | signal met1 um^2 (share) | before: signal met1 | placement (density) | attempts (sites stage status s) | router | gate contacts bottom / lower / middle / upper / top | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | 8 | 6 | 6 | 12 | 45 | 1.87 (22.9 %) | 1.87 (22.9 %) | flat (3) | 6 route sat 12.3 | full model (maze: reserve pins: 82 conflicts left after 60 rounds) | 0 / 0 / 5 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi21 | 6 | 4 | 4 | 1 | 4 | 0.56 (10.3 %) | 0.56 (10.3 %) | flat (1) | 4 route sat 0.6 | maze 7 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi22 | 8 | 5 | 5 | 2 | 10 | 0.74 (10.9 %) | 0.74 (10.9 %) | flat (2) | 5 route sat 1.7 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 4 / 0 / 0 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_d1 | 14 | 15 | 15 | 37 | 112 | 1.61 (7.9 %) | 1.61 (7.9 %) | flat (2) | 15 route sat 28.2 | maze 20 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 8 / 0 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_h | 7 | 8 | 8 | 3 | 12 | 0.76 (7.0 %) | 0.76 (7.0 %) | flat (2) | 8 route sat 2.4 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_l | 7 | 8 | 8 | 3 | 12 | 0.86 (7.9 %) | 0.86 (7.9 %) | flat (2) | 8 route sat 3.4 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_d1 | 27 | 32 | not built | 224 | 388 | 18.57 (42.6 %) | - | clustered (13 -> 6) | 28 pack unsat 0.1; 28 pack joined unsat 0.1; 28 route staggered unknown 18.2; 28 pack middle unsat 0.1; 29 pack unsat 0.1; 29 pack joined unsat 0.1; 29 route staggered unknown 13.4; 29 pack middle unsat 0.0; 30 route unknown 17.1; 30 route joined unknown 12.2; 30 route staggered unknown 16.4; 30 route middle unknown 15.7; 31 route unknown 14.4; 31 route joined unknown 55.8; 31 route staggered unknown 8.7; 31 route middle unknown 6.9; 32 route unknown 8.5; 32 route joined sat 34.1 | maze 200 rounds, after pins, corridor 2, 10 crossings planned | 0 / 0 / 15 / 0 / 3 | 0.88 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_g | 8 | 9 | 9 | 8 | 27 | 1.81 (14.8 %) | 1.81 (14.8 %) | flat (2) | 9 route sat 9.7 | maze 48 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_k | 8 | 9 | 9 | 7 | 28 | 1.81 (14.8 %) | 1.78 (14.5 %) | flat (2) | 9 route sat 7.0 | maze 48 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_p | 11 | 13 | 16 | 536 | 1009 | 2.87 (16.2 %) | 3.28 (15.1 %) | flat (4) | 12 route unknown 114.7; 12 route joined unknown 99.9; 12 route staggered unknown 58.4; 12 route middle unknown 75.8; 12 route unknown 66.3; 12 route staggered unknown 54.1; 12 route middle unknown 64.8; 13 route unknown 9.0; 13 route joined unknown 4.6; 13 route staggered sat 13.6 | maze 60 rounds, reserve pins, corridor 2 | 0 / 0 / 3 / 4 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| mux2 | 12 | 8 | 8 | 39 | 510 | 2.26 (20.7 %) | 4.33 (39.7 %) | flat (3) | 8 route unsat 24.6; 8 route staggered sat 20.8 | maze 26 rounds, reserve pins, corridor 2 | 2 / 0 / 5 / 0 / 0 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nand2 | 4 | 3 | 3 | 0 | 3 | 0.36 (8.9 %) | 0.36 (8.9 %) | flat (1) | 3 route sat 0.3 | maze 1 rounds, reserve pins, corridor 1 | 0 / 0 / 2 / 0 / 0 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nor3 | 6 | 4 | 4 | 1 | 4 | 0.68 (12.4 %) | 0.68 (12.4 %) | flat (1) | 4 route sat 0.6 | maze 7 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| xor2 | 10 | 7 | 7 | 17 | 58 | 2.86 (30.0 %) | 2.85 (29.9 %) | flat (3) | 7 route sat 17.6 | maze 42 rounds, reserve pins, corridor 2 | 0 / 0 / 5 / 0 / 0 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| ao22_d1 | 11 | 12 | not built | 195 | >900 | 5.23 (32.0 %) | - | flat (3) | 12 route unknown 103.8; 12 route joined unknown 101.2; 12 route staggered sat 30.0 | full model (maze: reserve pins: 74 conflicts left after 60 rounds) | 0 / 1 / 4 / 2 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| g3h4_d1 | 26 | NOT BUILT | not built | 212 | 459 | - | - | | g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.1 s; 26 pack unsat 0.1 s; 26 pack joined unsat 0.1 s; 26 route staggered unknown 23.4 s; 26 pack middle unsat 0.1 s; 27 pack unsat 0.0 s; 27 route joined unknown 19.4 s; 27 route staggered unknown 16.2 s; 27 pack middle unsat 0.0 s; 28 route unknown 24.9 s; 28 route joined unknown 19.7 s; 28 route staggered unknown 16.0 s; 28 route middle unknown 12.4 s; 29 route unknown 11.3 s; 29 route joined unknown 7.6 s; 29 route staggered unknown 14.3 s; 29 route middle unknown 10.4 s; 30 route unknown 8.7 s; 30 route joined unknown 8.6 s; 30 route staggered unknown 7.6 s; 30 route middle unknown 6.4 s) | | | | |
| amrail__and2_d1 | 13 | 13 | 13 | 17 | 63 | 3.06 (17.3 %) | 2.84 (16.0 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 17.0 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__and2_d2 | 12 | 13 | 13 | 19 | 50 | 1.92 (10.9 %) | 1.92 (10.9 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 22.9 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d1 | 15 | 15 | 16 | 35 | 85 | 1.25 (6.1 %) | 1.21 (5.5 %) | flat (3) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 10.3; 15 route joined sat 35.0 | maze 60 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 9 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d2 | 14 | 15 | 16 | 58 | 161 | 4.58 (22.4 %) | 3.20 (14.7 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 6.5; 15 route staggered sat 27.0 | maze 60 rounds, after pins, corridor 1, 4 crossings planned | 0 / 3 / 3 / 5 / 1 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_g | 7 | 7 | 7 | 3 | 8 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 3.3 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_k | 7 | 7 | 7 | 3 | 7 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 3.2 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_p | 9 | 9 | 9 | 6 | 17 | 1.98 (16.1 %) | 1.98 (16.1 %) | flat (2) | 9 route sat 7.0 | maze 20 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_g | 6 | 7 | 7 | 2 | 6 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.7 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_k | 6 | 7 | 7 | 1 | 5 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.5 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_p | 8 | 9 | 9 | 10 | 21 | 1.38 (11.3 %) | 1.38 (11.3 %) | flat (2) | 9 route sat 8.2 | maze 60 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d1 | 13 | 13 | 13 | 18 | 36 | 3.80 (21.4 %) | 4.18 (23.6 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 17.1 | maze 24 rounds, reserve pins, corridor 1 | 0 / 0 / 8 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d2 | 12 | 13 | 13 | 18 | 46 | 4.94 (27.9 %) | 2.57 (14.5 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 18.1 | maze 23 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__carry_select_d1 | 19 | NOT BUILT | - | 106 | - | - | - | | amrail__carry_select_d1: no packing/routing up to 23 sites (18 pack unsat 0.0 s; 18 pack staggered unsat 0.0 s; 18 pack middle unsat 0.0 s; 19 route unknown 30.2 s; 19 route staggered unknown 18.1 s; 20 route unknown 8.4 s; 20 route staggered unknown 16.1 s; 21 route unknown 6.8 s; 21 route staggered unknown 9.0 s; 22 route unknown 5.4 s; 22 route staggered unknown 13.9 s; 23 route unknown 3.9 s; 23 route staggered unknown 6.8 s) | | | | |
| amrail__carry_select_d1_x4 | 19 | NOT BUILT | - | 313 | - | - | - | | amrail__carry_select_d1_x4: no packing/routing up to 28 sites (23 pack unsat 0.0 s; 23 pack joined unsat 0.0 s; 23 pack staggered unsat 0.1 s; 23 pack middle unsat 0.1 s; 24 pack unsat 0.1 s; 24 route joined unknown 34.4 s; 24 route staggered unknown 24.6 s; 24 pack middle unsat 0.0 s; 25 route unknown 23.5 s; 25 route joined unknown 12.1 s; 25 route staggered unknown 15.8 s; 25 route middle unknown 20.5 s; 26 route unknown 9.9 s; 26 route joined unknown 11.2 s; 26 route staggered unknown 12.0 s; 26 route middle unknown 10.1 s; 27 route unknown 10.2 s; 27 route joined unknown 9.7 s; 27 route staggered unknown 13.5 s; 27 route middle unknown 12.1 s; 28 route unknown 8.9 s; 28 route joined unknown 13.3 s; 28 route staggered unknown 26.8 s; 28 route middle unknown 11.7 s) | | | | |
| amrail__g3_d1_h | 16 | 15 | 17 | 28 | 202 | 3.80 (18.6 %) | 2.99 (12.9 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 29.5 | maze 45 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 6 / 5 / 1 | 1.07 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_h_x4 | 16 | 22 | - | 174 | - | 11.74 (39.1 %) | - | flat (7) | 18 pack unsat 0.0; 18 pack joined unsat 0.0; 18 route staggered unknown 13.9; 18 pack middle unsat 0.0; 19 pack unsat 0.0; 19 route joined unknown 9.2; 19 route staggered unknown 8.4; 19 pack middle unsat 0.0; 20 route unknown 5.4; 20 route joined unknown 4.9; 20 route staggered unknown 10.6; 20 route middle unknown 5.8; 21 route unknown 5.6; 21 route joined unknown 5.2; 21 route staggered unknown 8.5; 21 route middle unknown 5.5; 22 route unknown 7.0; 22 route joined unknown 6.8; 22 route staggered sat 41.1 | maze 28 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 1 / 2 / 10 / 2 | 0.95 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_l | 16 | 19 | not built | 77 | 212 | 4.10 (15.8 %) | - | flat (6) | 15 pack unsat 0.0; 15 route staggered unknown 7.5; 15 pack middle unsat 0.0; 16 route unknown 9.4; 16 route staggered unknown 6.2; 16 route middle unknown 10.3; 17 route unknown 5.4; 17 route staggered unknown 6.5; 17 route middle unknown 4.1; 18 route unknown 9.6; 18 route staggered unknown 1.7; 18 route middle unknown 2.7; 19 route unknown 2.9; 19 route staggered sat 13.5 | maze 20 rounds, reserve pins, corridor 1, 3 crossings planned | 2 / 1 / 0 / 10 / 1 | 0.84 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_l_x4 | 16 | NOT BUILT | - | 180 | - | - | - | | amrail__g3_d1_l_x4: no packing/routing up to 22 sites (18 pack unsat 0.0 s; 18 pack joined unsat 0.0 s; 18 route staggered unknown 10.9 s; 18 pack middle unsat 0.0 s; 19 route unknown 14.0 s; 19 route joined unknown 13.4 s; 19 route staggered unknown 14.0 s; 19 route middle unknown 17.1 s; 20 route unknown 6.8 s; 20 route joined unknown 5.2 s; 20 route staggered unknown 11.1 s; 20 route middle unknown 6.3 s; 21 route unknown 5.7 s; 21 route joined unknown 6.1 s; 21 route staggered unknown 6.2 s; 21 route middle unknown 6.5 s; 22 route unknown 6.3 s; 22 route joined unknown 6.8 s; 22 route staggered unknown 6.0 s; 22 route middle unknown 7.7 s) | | | | |
| amrail__g3_d2_h | 15 | 15 | 17 | 38 | 132 | 4.06 (19.9 %) | 3.38 (14.6 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 13.1 | maze 60 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 2 / 7 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_l | 15 | 16 | 16 | 43 | 143 | 4.77 (21.9 %) | 7.19 (33.0 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered unknown 3.7; 15 pack middle unsat 0.0; 16 route sat 15.5 | maze 20 rounds, after pins, corridor 1, 3 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c0 | 15 | 16 | 16 | 30 | 81 | 3.32 (15.2 %) | 3.48 (16.0 %) | flat (4) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 3.9; 15 route joined unknown 4.4; 15 route staggered unknown 4.1; 15 route middle unknown 4.7; 16 route sat 10.5 | maze 18 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c0_x4 | 15 | NOT BUILT | - | 193 | - | - | - | | amrail__g70_d1_c0_x4: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 15.3 s; 20 pack middle unsat 0.0 s; 21 pack unsat 0.0 s; 21 route joined unknown 7.6 s; 21 route staggered unknown 15.0 s; 21 pack middle unsat 0.0 s; 22 route unknown 7.8 s; 22 route joined unknown 7.2 s; 22 route staggered unknown 13.4 s; 22 route middle unknown 7.6 s; 23 route unknown 7.5 s; 23 route joined unknown 7.1 s; 23 route staggered unknown 20.5 s; 23 route middle unknown 18.3 s; 24 route unknown 7.5 s; 24 route joined unknown 7.1 s; 24 route staggered unknown 11.6 s; 24 route middle unknown 6.8 s) | | | | |
| amrail__g70_d1_c1 | 17 | 19 | 20 | 63 | 214 | 3.92 (15.1 %) | 8.38 (30.7 %) | flat (5) | 16 pack unsat 0.0; 16 route staggered unknown 4.9; 16 pack middle unsat 0.0; 17 route unknown 8.3; 17 route staggered unknown 4.0; 17 route middle unknown 8.6; 18 route unknown 3.3; 18 route staggered unknown 3.5; 18 route middle unknown 7.7; 19 route unknown 6.8; 19 route staggered sat 12.3 | maze 20 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 1 / 3 / 8 / 2 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c1_x4 | 17 | NOT BUILT | - | 216 | - | - | - | | amrail__g70_d1_c1_x4: no packing/routing up to 26 sites (21 pack unsat 0.0 s; 21 pack joined unsat 0.0 s; 21 pack staggered unsat 0.0 s; 21 pack middle unsat 0.0 s; 22 pack unsat 0.0 s; 22 route joined unknown 17.4 s; 22 route staggered unknown 12.0 s; 22 pack middle unsat 0.0 s; 23 route unknown 9.8 s; 23 route joined unknown 9.4 s; 23 route staggered unknown 18.5 s; 23 route middle unknown 9.4 s; 24 route unknown 9.0 s; 24 route joined unknown 8.5 s; 24 route staggered unknown 21.6 s; 24 route middle unknown 9.6 s; 25 route unknown 8.3 s; 25 route joined unknown 7.3 s; 25 route staggered unknown 9.4 s; 25 route middle unknown 7.7 s; 26 route unknown 7.3 s; 26 route joined unknown 7.2 s; 26 route staggered unknown 7.1 s; 26 route middle unknown 8.8 s) | | | | |
| amrail__g70_d2_c0 | 14 | 15 | 16 | 44 | 144 | 5.20 (25.4 %) | 3.98 (18.3 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 8.2; 15 route staggered sat 13.6 | maze 21 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 4 / 4 / 4 / 0 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c1 | 16 | 18 | 18 | 81 | 190 | 5.21 (21.2 %) | 5.11 (20.8 %) | flat (5) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 route staggered unknown 9.1; 16 pack middle unsat 0.0; 17 route unknown 7.8; 17 route joined unknown 12.6; 17 route staggered unknown 3.5; 17 route middle unknown 9.8; 18 route sat 15.0 | maze 11 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_g_x4 | 7 | 11 | - | 31 | - | 1.22 (8.1 %) | - | flat (3) | 11 route sat 4.6 | maze 1 rounds, reserve pins, corridor 1 | 0 / 0 / 8 / 0 / 1 | 1.09 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_k_x4 | 7 | 11 | - | 31 | - | 1.22 (8.1 %) | - | flat (3) | 11 route sat 5.1 | maze 1 rounds, reserve pins, corridor 1 | 0 / 0 / 8 / 0 / 1 | 1.09 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_p_x4 | 9 | 13 | - | 40 | - | 1.39 (7.8 %) | - | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 10.8 | maze 15 rounds, reserve pins, corridor 1 | 0 / 0 / 10 / 0 / 1 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_h | 18 | 18 | 19 | 52 | 131 | 8.28 (33.8 %) | 4.68 (18.1 %) | flat (6) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 4.8; 17 pack middle unsat 0.0; 18 route unknown 6.8; 18 route joined unknown 7.3; 18 route staggered sat 29.0 | maze 31 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 3 / 11 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_h_x4 | 18 | NOT BUILT | - | 129 | - | - | - | | amrail__h4_d1_h_x4: no packing/routing up to 24 sites (19 pack unsat 0.0 s; 19 pack joined unsat 0.0 s; 19 pack staggered unsat 0.0 s; 19 pack middle unsat 0.0 s; 20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.8 s; 20 pack middle unsat 0.0 s; 21 pack unsat 0.0 s; 21 route joined unknown 17.9 s; 21 route staggered unknown 7.8 s; 21 pack middle unsat 0.0 s; 22 route unknown 7.0 s; 22 route joined unknown 6.9 s; 22 route staggered unknown 6.7 s; 23 route unknown 6.8 s; 23 route joined unknown 6.3 s; 23 route staggered unknown 5.2 s; 24 route unknown 8.4 s; 24 route joined unknown 6.4 s; 24 route staggered unknown 5.1 s) | | | | |
| amrail__h4_d1_l | 18 | 19 | 20 | 43 | 97 | 5.27 (20.3 %) | 6.41 (23.5 %) | flat (7) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 9.8; 17 pack middle unsat 0.0; 18 pack unsat 0.0; 18 route joined unknown 4.2; 18 route staggered unknown 7.4; 18 pack middle unsat 0.0; 19 route unknown 3.8; 19 route joined sat 13.8 | maze 23 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 14 / 0 / 1 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_l_x4 | 18 | NOT BUILT | - | 177 | - | - | - | | amrail__h4_d1_l_x4: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 14.4 s; 20 pack middle unsat 0.1 s; 21 pack unsat 0.0 s; 21 route joined unknown 13.5 s; 21 route staggered unknown 12.1 s; 21 pack middle unsat 0.1 s; 22 route unknown 7.6 s; 22 route joined unknown 6.1 s; 22 route staggered unknown 13.7 s; 22 route middle unknown 8.4 s; 23 route unknown 5.9 s; 23 route joined unknown 6.5 s; 23 route staggered unknown 14.6 s; 23 route middle unknown 6.9 s; 24 route unknown 7.2 s; 24 route joined unknown 7.5 s; 24 route staggered unknown 11.4 s; 24 route middle unknown 8.5 s) | | | | |
| amrail__h4_d2_h | 17 | 17 | 19 | 22 | 63 | 3.36 (14.5 %) | 3.51 (13.5 %) | flat (3) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered sat 15.9 | maze 52 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 2 / 6 / 6 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_l | 17 | 17 | 20 | 44 | 249 | 7.62 (32.9 %) | 9.32 (34.2 %) | flat (5) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered sat 20.7 | maze 33 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 1 / 7 / 7 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i3_d1_h | 12 | 12 | - | 257 | - | 5.97 (36.5 %) | - | flat (4) | 12 route unknown 121.3; 12 route staggered unknown 81.1; 12 route middle sat 49.6 | full model (maze: reserve pins: 127 conflicts left after 60 rounds) | 0 / 0 / 10 / 0 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i3_d1_h_x4 | 12 | NOT BUILT | - | 163 | - | - | - | | amrail__i3_d1_h_x4: no packing/routing up to 19 sites (14 pack unsat 0.0 s; 14 pack joined unsat 0.0 s; 14 pack staggered unsat 0.0 s; 14 pack middle unsat 0.0 s; 15 route unknown 8.9 s; 15 route joined unknown 7.0 s; 15 route staggered unknown 3.8 s; 15 route middle unknown 9.7 s; 16 route unknown 3.3 s; 16 route joined unknown 2.8 s; 16 route staggered unknown 2.4 s; 16 route middle unknown 2.3 s; 17 route unknown 3.3 s; 17 route joined unknown 13.4 s; 17 route staggered unknown 2.9 s; 17 route middle unknown 8.2 s; 18 route unknown 29.4 s; 18 route joined unknown 20.1 s; 18 route staggered unknown 3.5 s; 18 route middle unknown 8.9 s; 19 route unknown 3.1 s; 19 route joined unknown 3.4 s; 19 route staggered unknown 3.4 s; 19 route middle unknown 13.3 s) | | | | |
| amrail__i3_d1_l | 11 | 11 | - | 12 | - | 1.74 (11.6 %) | - | flat (2) | 10 pack unsat 0.0; 10 pack staggered unsat 0.0; 10 pack middle unsat 0.0; 11 route sat 11.0 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i3_d1_l_x4 | 11 | 14 | - | 32 | - | 2.93 (15.4 %) | - | flat (3) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 route staggered sat 10.4 | maze 17 rounds, reserve pins, corridor 1, 2 crossings planned | 0 / 0 / 7 / 3 / 0 | 1.14 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_h | 14 | 15 | 15 | 35 | 141 | 3.22 (15.8 %) | 3.22 (15.8 %) | flat (4) | 13 pack unsat 0.0; 13 route staggered unknown 2.5; 13 pack middle unsat 0.0; 14 route unknown 4.0; 14 route staggered unknown 5.3; 14 route middle unknown 4.7; 15 route sat 15.3 | maze 45 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_h_x4 | 14 | 19 | - | 113 | - | 5.30 (20.5 %) | - | flat (5) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 route staggered unknown 5.3; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 route joined unknown 6.7; 17 route staggered unknown 6.3; 17 pack middle unsat 0.0; 18 route unknown 13.0; 18 route joined unknown 2.5; 18 route staggered unknown 14.1; 18 route middle unknown 9.9; 19 route unknown 10.1; 19 route joined sat 15.0 | maze 19 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 11 / 0 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_l | 13 | 12 | 13 | 7 | 50 | 1.63 (10.0 %) | 1.52 (8.6 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 4.9 | maze 15 rounds, reserve pins, corridor 1 | 0 / 0 / 7 / 4 / 0 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_l_x4 | 13 | 16 | - | 42 | - | 2.40 (11.0 %) | - | flat (3) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 route staggered sat 12.1 | maze 16 rounds, reserve pins, corridor 1, 2 crossings planned | 0 / 1 / 5 / 6 / 1 | 1.12 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_h | 13 | 13 | 15 | 19 | 110 | 3.40 (19.2 %) | 5.01 (24.5 %) | flat (3) | 13 pack unsat 0.0; 13 route staggered sat 14.9 | maze 200 rounds, after pins, corridor 1, 3 crossings planned | 0 / 1 / 7 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_l | 12 | 12 | 13 | 9 | 44 | 1.45 (8.8 %) | 1.31 (7.4 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 3.9 | maze 60 rounds, reserve pins, corridor 1 | 0 / 1 / 6 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__input_gate_d1 | 13 | 12 | not built | 240 | >900 | 6.74 (41.2 %) | - | flat (4) | 12 route unknown 155.3; 12 route staggered sat 82.5 | full model (maze: reserve pins: no conflict after 22 rounds, corridors unsatisfiable) | 0 / 1 / 6 / 0 / 2 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__input_gate_d1_x4 | 13 | 21 | - | 196 | - | 11.88 (41.5 %) | - | flat (7) | 17 pack unsat 0.0; 17 route joined unknown 14.5; 17 route staggered unknown 13.7; 17 pack middle unsat 0.0; 18 route unknown 12.3; 18 route joined unknown 8.7; 18 route staggered unknown 12.1; 18 pack middle unsat 0.0; 19 route unknown 9.5; 19 route joined unknown 8.4; 19 route staggered unknown 8.3; 19 route middle unknown 14.0; 20 route unknown 7.0; 20 route joined unknown 6.6; 20 route staggered unknown 8.0; 20 route middle unknown 7.7; 21 route unknown 7.6; 21 route joined sat 34.6 | maze 200 rounds, after pins, corridor 2, 5 crossings planned | 0 / 0 / 10 / 0 / 2 | 1.00 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d1_h | 20 | NOT BUILT | not built | 153 | 429 | - | - | | amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 16.3 s; 20 pack middle unsat 0.0 s; 21 route unknown 9.1 s; 21 route joined unknown 6.8 s; 21 route staggered unknown 13.1 s; 21 route middle unknown 13.9 s; 22 route unknown 7.2 s; 22 route joined unknown 7.5 s; 22 route staggered unknown 10.4 s; 22 route middle unknown 8.4 s; 23 route unknown 6.5 s; 23 route joined unknown 8.3 s; 23 route staggered unknown 7.8 s; 23 route middle unknown 7.0 s; 24 route unknown 5.3 s; 24 route joined unknown 5.8 s; 24 route staggered unknown 5.8 s; 24 route middle unknown 6.0 s) | | | | |
| amrail__manchester3_d1_h_s2 | 20 | NOT BUILT | - | 442 | - | - | - | | amrail__manchester3_d1_h_s2: no packing/routing up to 34 sites (30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 route staggered unknown 44.8 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 route staggered unknown 32.8 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 route joined unknown 29.0 s; 32 route staggered unknown 44.8 s; 32 pack middle unsat 0.0 s; 33 route unknown 53.4 s; 33 route joined unknown 31.8 s; 33 route staggered unknown 45.9 s; 34 route unknown 38.6 s; 34 route joined unknown 37.8 s; 34 route staggered unknown 36.5 s) | | | | |
| amrail__manchester3_d1_l | 20 | 23 | 24 | 133 | 348 | 10.99 (35.0 %) | 11.77 (36.0 %) | flat (6) | 20 pack unsat 0.0; 20 route joined unknown 14.3; 20 route staggered unknown 11.8; 20 pack middle unsat 0.0; 21 route unknown 12.7; 21 route joined unknown 9.9; 21 route staggered unknown 10.2; 21 route middle unknown 7.4; 22 route unknown 4.4; 22 route joined unknown 4.5; 22 route staggered unknown 7.8; 22 route middle unknown 3.9; 23 route unknown 4.2; 23 route joined unknown 4.4; 23 route staggered unknown 6.5; 23 route middle sat 22.3 | maze 200 rounds, after pins, corridor 2, 6 crossings planned | 0 / 0 / 16 / 0 / 0 | 0.87 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d1_l_s2 | 20 | NOT BUILT | - | 453 | - | - | - | | amrail__manchester3_d1_l_s2: no packing/routing up to 34 sites (30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 route staggered unknown 43.5 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 route staggered unknown 34.4 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 route joined unknown 33.6 s; 32 route staggered unknown 49.6 s; 32 pack middle unsat 0.0 s; 33 route unknown 52.4 s; 33 route joined unknown 29.0 s; 33 route staggered unknown 55.4 s; 34 route unknown 43.0 s; 34 route joined unknown 30.9 s; 34 route staggered unknown 31.2 s) | | | | |
| amrail__manchester3_d2_h | 19 | 20 | 20 | 37 | 147 | 7.84 (28.8 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 14.5 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_l | 19 | 20 | 20 | 33 | 140 | 7.39 (27.1 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 13.2 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3or_d1_h | 21 | NOT BUILT | - | 12 | - | - | - | | amrail__manchester3or_d1_h: no packing/routing up to 42 sites (21 pack unsat 0.0 s; 21 pack joined unsat 0.0 s; 21 pack staggered unsat 0.0 s; 21 pack middle unsat 0.0 s; 22 pack unsat 0.0 s; 22 pack joined unsat 0.0 s; 22 pack staggered unsat 0.0 s; 22 pack middle unsat 0.0 s; 23 pack unsat 0.0 s; 23 pack joined unsat 0.0 s; 23 pack staggered unsat 0.0 s; 23 pack middle unsat 0.0 s; 24 pack unsat 0.0 s; 24 pack joined unsat 0.0 s; 24 pack staggered unsat 0.0 s; 24 pack middle unsat 0.0 s; 25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 pack staggered unsat 0.0 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 pack joined unsat 0.0 s; 27 pack staggered unsat 0.0 s; 27 pack middle unsat 0.0 s; 28 pack unsat 0.0 s; 28 pack joined unsat 0.0 s; 28 pack staggered unsat 0.0 s; 28 pack middle unsat 0.0 s; 29 pack unsat 0.0 s; 29 pack joined unsat 0.0 s; 29 pack staggered unsat 0.0 s; 29 pack middle unsat 0.0 s; 30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 pack staggered unsat 0.0 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 pack staggered unsat 0.0 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 pack joined unsat 0.0 s; 33 pack staggered unsat 0.0 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 pack joined unsat 0.0 s; 34 pack staggered unsat 0.0 s; 34 pack middle unsat 0.0 s; 35 pack unsat 0.0 s; 35 pack joined unsat 0.0 s; 35 pack staggered unsat 0.0 s; 35 pack middle unsat 0.0 s; 36 pack unsat 0.0 s; 36 pack joined unsat 0.0 s; 36 pack staggered unsat 0.0 s; 36 pack middle unsat 0.0 s; 37 pack unsat 0.0 s; 37 pack joined unsat 0.0 s; 37 pack staggered unsat 0.0 s; 37 pack middle unsat 0.0 s; 38 pack unsat 0.0 s; 38 pack joined unsat 0.0 s; 38 pack staggered unsat 0.0 s; 38 pack middle unsat 0.0 s; 39 pack unsat 0.0 s; 39 pack joined unsat 0.0 s; 39 pack staggered unsat 0.0 s; 39 pack middle unsat 0.0 s; 40 pack unsat 0.0 s; 40 pack joined unsat 0.0 s; 40 pack staggered unsat 0.0 s; 40 pack middle unsat 0.0 s; 41 pack unsat 0.0 s; 41 pack joined unsat 0.0 s; 41 pack staggered unsat 0.0 s; 41 pack middle unsat 0.0 s; 42 pack unsat 0.0 s; 42 pack joined unsat 0.0 s; 42 pack staggered unsat 0.0 s; 42 pack middle unsat 0.0 s) | | | | |
| amrail__manchester3or_d1_h_s2 | 21 | NOT BUILT | - | 598 | - | - | - | | amrail__manchester3or_d1_h_s2: no packing/routing up to 37 sites (32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 route joined unknown 44.8 s; 33 route staggered unknown 45.9 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 route joined unknown 35.5 s; 34 route staggered unknown 45.8 s; 34 pack middle unsat 0.0 s; 35 route unknown 53.3 s; 35 route joined unknown 41.8 s; 35 route staggered unknown 49.6 s; 36 route unknown 37.5 s; 36 route joined unknown 32.5 s; 36 route staggered unknown 37.6 s; 37 route unknown 35.2 s; 37 route joined unknown 33.5 s; 37 route staggered unknown 59.3 s) | | | | |
| amrail__manchester3or_d1_l | 21 | 25 | - | 212 | - | 12.44 (36.5 %) | - | flat (5) | 20 pack unsat 0.0; 20 pack joined unsat 0.0; 20 pack staggered unsat 0.0; 20 pack middle unsat 0.0; 21 pack unsat 0.0; 21 pack joined unsat 0.0; 21 route staggered unknown 10.7; 21 pack middle unsat 0.0; 22 route unknown 9.8; 22 route joined unknown 4.1; 22 route staggered unknown 5.4; 22 route middle unknown 11.1; 23 route unknown 5.0; 23 route joined unknown 13.0; 23 route staggered unknown 6.5; 23 route middle unknown 13.4; 24 route unknown 12.8; 24 route joined unknown 11.2; 24 route staggered unknown 15.8; 24 route middle unknown 5.4; 25 route unknown 4.8; 25 route joined unknown 46.5; 25 route staggered sat 31.7 | maze 37 rounds, reserve pins, corridor 2, 6 crossings planned | 3 / 6 / 0 / 9 / 0 | 0.84 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3or_d1_l_s2 | 21 | NOT BUILT | - | 670 | - | - | - | | amrail__manchester3or_d1_l_s2: no packing/routing up to 37 sites (32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 pack joined unsat 0.1 s; 33 route staggered unknown 54.7 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 route joined unknown 48.8 s; 34 route staggered unknown 65.6 s; 34 pack middle unsat 0.0 s; 35 route unknown 72.1 s; 35 route joined unknown 46.9 s; 35 route staggered unknown 53.4 s; 36 route unknown 41.7 s; 36 route joined unknown 41.3 s; 36 route staggered unknown 71.4 s; 37 route unknown 38.5 s; 37 route joined unknown 38.5 s; 37 route staggered unknown 50.5 s) | | | | |
| amrail__sum_select_d1 | 23 | NOT BUILT | not built | 201 | 413 | - | - | | amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 25.5 s; 22 pack middle unsat 0.0 s; 23 route unknown 33.6 s; 23 route staggered unknown 21.4 s; 24 route unknown 16.3 s; 24 route staggered unknown 25.2 s; 25 route unknown 16.7 s; 25 route staggered unknown 17.1 s; 26 route unknown 13.1 s; 26 route staggered unknown 21.1 s) | | | | |
| amrail__sum_select_d1_x4 | 23 | NOT BUILT | - | 638 | - | - | - | | amrail__sum_select_d1_x4: no packing/routing up to 32 sites (27 pack unsat 0.0 s; 27 pack joined unsat 0.0 s; 27 pack staggered unsat 0.1 s; 27 pack middle unsat 0.0 s; 28 pack unsat 0.0 s; 28 route joined unknown 38.1 s; 28 route staggered unknown 38.5 s; 28 pack middle unsat 0.0 s; 29 route unknown 30.9 s; 29 route joined unknown 44.0 s; 29 route staggered unknown 46.5 s; 29 route middle unknown 57.1 s; 30 route unknown 28.4 s; 30 route joined unknown 29.4 s; 30 route staggered unknown 28.8 s; 30 route middle unknown 27.6 s; 31 route unknown 31.8 s; 31 route joined unknown 25.9 s; 31 route staggered unknown 36.1 s; 31 route middle unknown 24.9 s; 32 route unknown 29.0 s; 32 route joined unknown 28.8 s; 32 route staggered unknown 27.3 s; 32 route middle unknown 24.1 s) | | | | |
| amrail__sum_select_d2 | 20 | NOT BUILT | not built | 199 | 564 | - | - | | amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.4 s; 20 pack middle unsat 0.0 s; 21 route unknown 11.0 s; 21 route joined unknown 13.3 s; 21 route staggered unknown 14.9 s; 21 route middle unknown 19.5 s; 22 route unknown 8.6 s; 22 route joined unknown 7.4 s; 22 route staggered unknown 8.7 s; 22 route middle unknown 8.1 s; 23 route unknown 8.2 s; 23 route joined unknown 10.1 s; 23 route staggered unknown 9.8 s; 23 route middle unknown 8.5 s; 24 route unknown 7.9 s; 24 route joined unknown 7.3 s; 24 route staggered unknown 7.5 s; 24 route middle unknown 7.7 s) | | | | |

T: transistors in the CDL. Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS. Signal met1: merged met1 between the rails (y 0.245 to 3.085) and its share of that inner area; targets (spec.toml [cells]): none under 10 transistors, at most 10 % of the inner area above.

Before: the figures of `reports/engine_before.md` (its own head names the commit and the command).

## Why the cells not built were not

### g3h4_d1

g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.1 s; 26 pack unsat 0.1 s; 26 pack joined unsat 0.1 s; 26 route staggered unknown 23.4 s; 26 pack middle unsat 0.1 s; 27 pack unsat 0.0 s; 27 route joined unknown 19.4 s; 27 route staggered unknown 16.2 s; 27 pack middle unsat 0.0 s; 28 route unknown 24.9 s; 28 route joined unknown 19.7 s; 28 route staggered unknown 16.0 s; 28 route middle unknown 12.4 s; 29 route unknown 11.3 s; 29 route joined unknown 7.6 s; 29 route staggered unknown 14.3 s; 29 route middle unknown 10.4 s; 30 route unknown 8.7 s; 30 route joined unknown 8.6 s; 30 route staggered unknown 7.6 s; 30 route middle unknown 6.4 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 239 conflicts left after 60 rounds; after pins: 43 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.96 | 1.44 | 14 | b2 fa n3 |
| li1 | 0.925 | 0.96 | 1.44 | 21 | b2 fa n3 |
| li1 | 0.925 | 1.44 | 1.92 | 6 | b2 fa |
| li1 | 0.925 | 2.40 | 3.36 | 3 | n2 n3 |
| li1 | 0.925 | 3.36 | 3.84 | 3 | da n2 n3 |
| li1 | 1.295 | 1.44 | 1.92 | 17 | b2 clk fa |
| li1 | 1.295 | 2.40 | 2.88 | 7 | b2 n2 |
| li1 | 1.665 | 1.44 | 1.92 | 16 | b2 clk |
| li1 | 1.665 | 1.92 | 2.40 | 5 | a2 b2 |
| li1 | 1.665 | 2.40 | 2.88 | 4 | b2 |
| li1 | 1.665 | 2.88 | 3.36 | 9 | a2 n2 |
| li1 | 1.665 | 6.72 | 7.20 | 9 | a1 b3 da |
| li1 | 1.665 | 7.20 | 7.68 | 5 | b1 da |
| li1 | 2.035 | 0.48 | 0.96 | 1 | da g3 |
| li1 | 2.035 | 0.96 | 1.44 | 4 | clk da n3 |
| li1 | 2.035 | 1.92 | 2.88 | 10 | a2 g3 |
| li1 | 2.035 | 2.88 | 3.36 | 14 | a2 g3 n2 |
| li1 | 2.035 | 3.36 | 4.32 | 25 | clk n2 |
| li1 | 2.405 | 0.48 | 0.96 | 1 | da g3 |
| li1 | 2.405 | 0.96 | 1.44 | 2 | da n3 |
| li1 | 2.405 | 1.44 | 1.92 | 2 | clk n3 |
| li1 | 2.405 | 3.36 | 3.84 | 4 | clk n2 |
| li1 | 2.775 | 0.00 | 0.48 | 2 | da g3 |
| mcon | 0.925 | 0.96 | 1.44 | 1 | b2 |
| mcon | 1.295 | 1.44 | 1.92 | 1 | b2 |
| mcon | 1.295 | 2.40 | 2.88 | 1 | b2 |
| mcon | 2.035 | 3.36 | 3.84 | 1 | clk n2 |
| met1 | 0.555 | 0.48 | 1.92 | 18 | b2 n3 |
| met1 | 0.925 | 0.96 | 1.44 | 4 | b2 |
| met1 | 0.925 | 1.44 | 1.92 | 2 | b2 fa |
| met1 | 0.925 | 2.88 | 3.36 | 3 | a2 b2 n2 |
| met1 | 0.925 | 6.72 | 7.20 | 1 | a1 da |
| met1 | 1.295 | 0.96 | 1.44 | 10 | b2 |
| met1 | 1.295 | 1.44 | 2.88 | 23 | a2 b2 |
| met1 | 1.295 | 2.88 | 3.36 | 3 | a2 n2 |
| met1 | 1.295 | 6.72 | 7.20 | 3 | a1 b1 da |
| met1 | 1.295 | 7.20 | 8.16 | 4 | b1 da |
| met1 | 1.665 | 0.96 | 1.92 | 14 | b2 clk |
| met1 | 1.665 | 2.88 | 3.36 | 4 | a2 n2 |
| met1 | 1.665 | 3.36 | 3.84 | 4 | clk n2 |
| met1 | 1.665 | 6.24 | 7.20 | 5 | a1 b3 |
| met1 | 2.035 | 1.44 | 1.92 | 2 | b2 clk |
| met1 | 2.035 | 2.88 | 3.84 | 19 | a2 clk n2 |
| met1 | 2.035 | 6.72 | 7.20 | 1 | a1 b3 |
| met1 | 2.405 | 2.40 | 3.84 | 17 | a2 g3 |

### amrail__carry_select_d1

amrail__carry_select_d1: no packing/routing up to 23 sites (18 pack unsat 0.0 s; 18 pack staggered unsat 0.0 s; 18 pack middle unsat 0.0 s; 19 route unknown 30.2 s; 19 route staggered unknown 18.1 s; 20 route unknown 8.4 s; 20 route staggered unknown 16.1 s; 21 route unknown 6.8 s; 21 route staggered unknown 9.0 s; 22 route unknown 5.4 s; 22 route staggered unknown 13.9 s; 23 route unknown 3.9 s; 23 route staggered unknown 6.8 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 199 conflicts left after 60 rounds; after pins: 92 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 1.44 | 2.40 | 19 | co_h d_h |
| li1 | 0.555 | 2.88 | 3.84 | 29 | d_h y1 |
| li1 | 0.925 | 1.92 | 2.88 | 33 | co_h d_h ft |
| li1 | 0.925 | 3.36 | 3.84 | 7 | co_h y0 |
| li1 | 0.925 | 4.80 | 5.76 | 2 | d_l y1 |
| li1 | 0.925 | 9.60 | 10.08 | 7 | clk |
| li1 | 1.295 | 2.40 | 2.88 | 13 | co_h d_h ft p |
| li1 | 1.295 | 2.88 | 3.84 | 77 | co_h d_h ft p y0 |
| li1 | 1.295 | 3.84 | 4.32 | 27 | co_h d_h ft p |
| li1 | 1.295 | 5.76 | 6.24 | 2 | d_l y0 |
| li1 | 1.295 | 9.60 | 10.08 | 7 | clk |
| li1 | 1.665 | 0.00 | 0.48 | 9 | co_h k |
| li1 | 1.665 | 0.96 | 1.44 | 11 | clk k |
| li1 | 1.665 | 5.76 | 6.24 | 10 | d_l y0 |
| li1 | 1.665 | 9.60 | 10.08 | 2 | clk |
| li1 | 2.405 | 1.92 | 2.40 | 11 | cin_h clk d_h k |
| li1 | 2.405 | 2.88 | 3.36 | 21 | c1_h clk d_h k |
| li1 | 2.405 | 3.36 | 3.84 | 21 | c0_h clk d_h k |
| li1 | 2.405 | 7.20 | 7.68 | 19 | clk d_l g y0 |
| li1 | 2.405 | 7.68 | 8.16 | 12 | cin_l clk d_l |
| li1 | 2.405 | 8.64 | 9.12 | 7 | c0_l d_l |
| li1 | 2.775 | 0.00 | 0.48 | 5 | k |
| li1 | 2.775 | 3.84 | 4.32 | 15 | c1_l clk d_h |
| mcon | 0.925 | 1.92 | 2.40 | 1 | co_h d_h |
| mcon | 0.925 | 9.60 | 10.08 | 1 | clk |
| mcon | 1.295 | 9.60 | 10.08 | 1 | clk |
| mcon | 2.775 | 0.00 | 0.48 | 1 | k |
| met1 | 0.555 | 0.96 | 2.88 | 21 | co_h d_h |
| met1 | 0.555 | 3.36 | 3.84 | 2 | co_h d_h |
| met1 | 0.925 | 0.96 | 1.44 | 2 | co_h |
| met1 | 0.925 | 1.92 | 4.80 | 37 | co_h d_h |
| met1 | 0.925 | 9.12 | 10.08 | 11 | clk |
| met1 | 1.295 | 0.48 | 0.96 | 2 | co_h |
| met1 | 1.295 | 1.44 | 4.80 | 37 | co_h ft |
| met1 | 1.295 | 9.60 | 10.08 | 3 | clk |
| met1 | 1.665 | 0.00 | 0.48 | 3 | co_h k |
| met1 | 1.665 | 0.48 | 0.96 | 5 | clk co_h k |
| met1 | 1.665 | 0.96 | 1.92 | 6 | clk k |
| met1 | 1.665 | 1.92 | 2.40 | 1 | cin_h k |
| met1 | 1.665 | 2.88 | 4.80 | 24 | co_h p |
| met1 | 1.665 | 5.28 | 6.24 | 35 | p y0 |
| met1 | 1.665 | 7.20 | 7.68 | 1 | g y0 |
| met1 | 1.665 | 7.68 | 8.16 | 1 | cin_l clk |
| met1 | 2.035 | 0.00 | 0.48 | 3 | co_h k |
| met1 | 2.035 | 0.48 | 0.96 | 2 | clk |
| met1 | 2.035 | 1.92 | 2.40 | 2 | cin_h k |
| met1 | 2.035 | 2.40 | 2.88 | 1 | c1_h k |
| met1 | 2.035 | 2.88 | 3.84 | 13 | c0_h c1_h k |
| met1 | 2.035 | 5.28 | 5.76 | 2 | c1_l k |
| met1 | 2.035 | 6.72 | 7.68 | 2 | g y0 |
| met1 | 2.035 | 7.68 | 8.16 | 7 | cin_l clk g |
| met1 | 2.405 | 0.00 | 0.48 | 2 | k |
| met1 | 2.405 | 1.44 | 2.40 | 4 | cin_h d_h |
| met1 | 2.405 | 2.40 | 2.88 | 1 | c1_h d_h |
| met1 | 2.405 | 2.88 | 3.36 | 5 | c0_h c1_h d_h |
| met1 | 2.405 | 3.36 | 3.84 | 12 | c0_h c1_h c1_l d_h |
| met1 | 2.405 | 3.84 | 4.80 | 8 | c1_l d_h |
| met1 | 2.405 | 4.80 | 5.28 | 6 | c1_l k |
| met1 | 2.405 | 5.28 | 5.76 | 7 | c1_l clk k |
| met1 | 2.405 | 5.76 | 6.24 | 9 | clk k |
| met1 | 2.405 | 6.72 | 7.20 | 1 | clk g |
| met1 | 2.405 | 7.20 | 8.16 | 7 | cin_l clk g |
| met1 | 2.775 | 0.00 | 0.48 | 1 | k |
| met1 | 2.775 | 1.44 | 2.40 | 4 | cin_h clk |
| met1 | 2.775 | 2.40 | 2.88 | 1 | c1_h clk |
| met1 | 2.775 | 2.88 | 3.36 | 5 | c0_h c1_h clk |
| met1 | 2.775 | 3.36 | 3.84 | 11 | c0_h c1_h c1_l clk |
| met1 | 2.775 | 3.84 | 4.80 | 6 | c1_l clk |
| met1 | 2.775 | 6.72 | 7.20 | 1 | d_l g |
| met1 | 2.775 | 7.20 | 8.16 | 11 | cin_l d_l g |
| met1 | 2.775 | 8.16 | 9.12 | 7 | c0_l d_l |

### amrail__carry_select_d1_x4

amrail__carry_select_d1_x4: no packing/routing up to 28 sites (23 pack unsat 0.0 s; 23 pack joined unsat 0.0 s; 23 pack staggered unsat 0.1 s; 23 pack middle unsat 0.1 s; 24 pack unsat 0.1 s; 24 route joined unknown 34.4 s; 24 route staggered unknown 24.6 s; 24 pack middle unsat 0.0 s; 25 route unknown 23.5 s; 25 route joined unknown 12.1 s; 25 route staggered unknown 15.8 s; 25 route middle unknown 20.5 s; 26 route unknown 9.9 s; 26 route joined unknown 11.2 s; 26 route staggered unknown 12.0 s; 26 route middle unknown 10.1 s; 27 route unknown 10.2 s; 27 route joined unknown 9.7 s; 27 route staggered unknown 13.5 s; 27 route middle unknown 12.1 s; 28 route unknown 8.9 s; 28 route joined unknown 13.3 s; 28 route staggered unknown 26.8 s; 28 route middle unknown 11.7 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 315 conflicts left after 60 rounds; after pins: 42 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 5 | co_h co_l |
| li1 | 0.555 | 2.40 | 2.88 | 7 | p |
| li1 | 0.925 | 8.64 | 9.60 | 2 | d_l ft |
| li1 | 1.665 | 3.36 | 3.84 | 10 | p |
| li1 | 1.665 | 3.84 | 4.32 | 14 | cin_h d_l p |
| li1 | 1.665 | 6.24 | 6.72 | 10 | clk co_l p |
| li1 | 1.665 | 7.20 | 7.68 | 18 | c0_l clk p y0 |
| li1 | 1.665 | 7.68 | 8.16 | 10 | clk p y0 |
| li1 | 1.665 | 8.16 | 8.64 | 8 | cin_l y0 |
| li1 | 1.665 | 8.64 | 9.12 | 11 | clk k y0 |
| li1 | 1.665 | 9.12 | 9.60 | 14 | c1_l clk d_l y0 |
| li1 | 1.665 | 9.60 | 10.08 | 22 | c1_h clk d_l y0 |
| li1 | 2.035 | 6.24 | 6.72 | 12 | clk co_l p |
| li1 | 2.035 | 7.20 | 8.16 | 23 | clk p |
| li1 | 2.405 | 5.28 | 5.76 | 2 | co_h d_h |
| li1 | 2.405 | 6.24 | 6.72 | 13 | co_l d_h p |
| li1 | 2.775 | 4.80 | 5.76 | 5 | co_h d_h |
| li1 | 2.775 | 6.24 | 7.20 | 14 | co_l d_h |
| li1 | 2.775 | 7.20 | 9.60 | 54 | clk co_l d_h |
| li1 | 2.775 | 9.60 | 10.08 | 16 | co_l d_h y0 |
| mcon | 0.555 | 0.48 | 0.96 | 1 | co_l |
| mcon | 0.555 | 2.40 | 2.88 | 1 | p |
| mcon | 1.665 | 3.36 | 3.84 | 1 | p |
| mcon | 2.035 | 7.20 | 7.68 | 1 | p |
| mcon | 2.405 | 6.24 | 6.72 | 1 | co_l |
| mcon | 2.775 | 5.28 | 5.76 | 1 | co_h d_h |
| met1 | 0.555 | 0.48 | 0.96 | 2 | co_l |
| met1 | 0.555 | 2.40 | 2.88 | 4 | p |
| met1 | 0.925 | 0.48 | 0.96 | 2 | co_h co_l |
| met1 | 0.925 | 2.40 | 2.88 | 2 | p |
| met1 | 0.925 | 3.36 | 3.84 | 2 | d_l ft |
| met1 | 0.925 | 3.84 | 4.32 | 5 | cin_h d_l ft |
| met1 | 0.925 | 4.32 | 4.80 | 6 | d_l ft |
| met1 | 0.925 | 6.24 | 7.20 | 10 | ft y0 |
| met1 | 0.925 | 7.20 | 7.68 | 26 | c0_l ft y0 |
| met1 | 0.925 | 9.60 | 10.08 | 2 | c1_h c1_l d_l |
| met1 | 1.295 | 2.88 | 3.84 | 7 | p |
| met1 | 1.295 | 3.84 | 4.80 | 6 | cin_h d_l |
| met1 | 1.295 | 7.20 | 7.68 | 5 | c0_l p y0 |
| met1 | 1.295 | 7.68 | 8.16 | 7 | c0_l cin_l p y0 |
| met1 | 1.295 | 8.16 | 9.12 | 7 | cin_l k y0 |
| met1 | 1.295 | 9.60 | 10.08 | 8 | c1_h c1_l d_l |
| met1 | 1.295 | 10.08 | 10.56 | 2 | c1_h d_l |
| met1 | 1.665 | 3.36 | 4.80 | 9 | cin_h p |
| met1 | 1.665 | 5.76 | 6.72 | 6 | clk co_l |
| met1 | 1.665 | 6.72 | 7.20 | 6 | c0_l clk co_l p |
| met1 | 1.665 | 7.20 | 8.16 | 18 | c0_l clk p |
| met1 | 1.665 | 8.64 | 9.12 | 4 | cin_l k y0 |
| met1 | 1.665 | 9.12 | 9.60 | 9 | c1_h c1_l clk k |
| met1 | 1.665 | 9.60 | 10.08 | 8 | c1_h c1_l clk |
| met1 | 1.665 | 10.08 | 10.56 | 2 | c1_h clk |
| met1 | 2.035 | 5.76 | 6.72 | 9 | co_l p |
| met1 | 2.035 | 6.72 | 7.20 | 8 | c0_l co_l p |
| met1 | 2.035 | 7.20 | 7.68 | 2 | c0_l p |
| met1 | 2.035 | 7.68 | 8.16 | 10 | c0_l clk co_l p |
| met1 | 2.035 | 8.64 | 9.12 | 2 | cin_l k y0 |
| met1 | 2.035 | 9.12 | 9.60 | 6 | c1_l clk co_l k |
| met1 | 2.035 | 9.60 | 10.08 | 7 | c1_h c1_l co_l y0 |
| met1 | 2.405 | 5.76 | 6.72 | 6 | co_l |
| met1 | 2.405 | 7.68 | 8.16 | 13 | clk co_l p |
| met1 | 2.405 | 8.16 | 9.60 | 12 | clk co_l |
| met1 | 2.405 | 9.60 | 10.56 | 6 | co_l y0 |
| met1 | 2.775 | 4.80 | 5.76 | 7 | co_h d_h |
| met1 | 2.775 | 5.76 | 10.56 | 57 | co_l d_h |

### amrail__g3_d1_l_x4

amrail__g3_d1_l_x4: no packing/routing up to 22 sites (18 pack unsat 0.0 s; 18 pack joined unsat 0.0 s; 18 route staggered unknown 10.9 s; 18 pack middle unsat 0.0 s; 19 route unknown 14.0 s; 19 route joined unknown 13.4 s; 19 route staggered unknown 14.0 s; 19 route middle unknown 17.1 s; 20 route unknown 6.8 s; 20 route joined unknown 5.2 s; 20 route staggered unknown 11.1 s; 20 route middle unknown 6.3 s; 21 route unknown 5.7 s; 21 route joined unknown 6.1 s; 21 route staggered unknown 6.2 s; 21 route middle unknown 6.5 s; 22 route unknown 6.3 s; 22 route joined unknown 6.8 s; 22 route staggered unknown 6.0 s; 22 route middle unknown 7.7 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 127 conflicts left after 60 rounds; after pins: 74 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 2.40 | 2.88 | 2 | clk ft |
| li1 | 0.555 | 2.88 | 3.84 | 56 | clk ft m2 |
| li1 | 0.555 | 4.80 | 5.28 | 3 | ft m2 |
| li1 | 0.555 | 6.72 | 7.68 | 2 | ft m2 |
| li1 | 0.925 | 0.00 | 0.48 | 4 | clk |
| li1 | 0.925 | 3.36 | 4.32 | 20 | clk ft |
| li1 | 0.925 | 4.80 | 5.28 | 2 | ft m2 |
| li1 | 0.925 | 5.28 | 5.76 | 2 | ft m2 m3 |
| li1 | 0.925 | 5.76 | 6.24 | 3 | b3_l m2 m3 |
| li1 | 0.925 | 6.24 | 6.72 | 28 | a3_l b3_l m2 m3 |
| li1 | 0.925 | 6.72 | 7.20 | 4 | b3_l m3 |
| li1 | 0.925 | 9.12 | 9.60 | 5 | b3_l |
| li1 | 1.295 | 5.76 | 6.24 | 10 | a2_l a3_l m3 |
| li1 | 1.295 | 6.24 | 6.72 | 9 | a3_l b3_l |
| li1 | 1.665 | 0.96 | 1.44 | 13 | clk d_g3 m3 |
| li1 | 1.665 | 1.44 | 1.92 | 8 | b2_l m3 |
| li1 | 1.665 | 1.92 | 2.40 | 2 | a2_l b2_l |
| li1 | 1.665 | 2.40 | 2.88 | 10 | a2_l d_g3 m3 |
| li1 | 1.665 | 2.88 | 3.36 | 13 | a2_l d_g3 g3_l m3 |
| li1 | 1.665 | 3.84 | 4.32 | 24 | a2_l clk d_g3 m3 |
| li1 | 1.665 | 4.32 | 4.80 | 18 | a2_l clk m3 |
| li1 | 1.665 | 4.80 | 5.28 | 18 | a1_l a2_l m3 |
| li1 | 1.665 | 5.28 | 5.76 | 13 | a2_l m3 |
| li1 | 1.665 | 5.76 | 6.24 | 9 | a2_l a3_l |
| li1 | 1.665 | 6.24 | 6.72 | 7 | a2_l a3_l b3_l |
| li1 | 1.665 | 6.72 | 7.20 | 9 | a3_l b1_l b2_l |
| li1 | 1.665 | 7.20 | 7.68 | 11 | a3_l b2_l |
| li1 | 1.665 | 7.68 | 8.16 | 12 | a3_l b3_l |
| li1 | 1.665 | 8.16 | 8.64 | 10 | a3_l |
| li1 | 2.035 | 0.96 | 1.92 | 23 | b2_l d_g3 m3 |
| li1 | 2.035 | 1.92 | 2.40 | 5 | b2_l |
| li1 | 2.035 | 2.88 | 3.36 | 10 | a2_l d_g3 g3_l |
| li1 | 2.035 | 6.24 | 7.20 | 24 | a2_l b2_l |
| li1 | 2.035 | 7.20 | 7.68 | 7 | a3_l b2_l |
| li1 | 2.035 | 9.60 | 10.08 | 13 | a3_l g3_l |
| li1 | 2.035 | 10.08 | 10.56 | 2 | a3_l |
| li1 | 2.405 | 0.00 | 0.48 | 2 | g3_l |
| li1 | 2.405 | 1.44 | 1.92 | 2 | d_g3 m3 |
| li1 | 2.405 | 2.88 | 3.36 | 12 | b2_l d_g3 g3_l |
| li1 | 2.405 | 8.64 | 9.12 | 5 | b2_l g3_l |
| li1 | 2.405 | 9.12 | 9.60 | 13 | a3_l g3_l |
| li1 | 2.775 | 0.96 | 1.92 | 22 | d_g3 g3_l |
| li1 | 2.775 | 1.92 | 3.36 | 21 | b2_l g3_l |
| li1 | 2.775 | 5.28 | 9.12 | 60 | b2_l g3_l |
| mcon | 0.555 | 2.88 | 3.36 | 1 | clk |
| mcon | 0.555 | 3.36 | 3.84 | 4 | clk ft |
| mcon | 0.925 | 4.80 | 5.76 | 2 | m2 |
| mcon | 0.925 | 6.24 | 6.72 | 1 | b3_l |
| mcon | 0.925 | 9.12 | 9.60 | 1 | b3_l |
| mcon | 1.295 | 5.76 | 6.24 | 1 | a3_l |
| mcon | 1.665 | 2.40 | 2.88 | 1 | a2_l |
| mcon | 1.665 | 5.28 | 5.76 | 1 | a2_l |
| mcon | 1.665 | 7.68 | 8.16 | 1 | b3_l |
| mcon | 1.665 | 8.16 | 8.64 | 1 | a3_l |
| mcon | 2.035 | 0.96 | 1.44 | 1 | b2_l m3 |
| mcon | 2.035 | 1.92 | 2.40 | 1 | b2_l |
| mcon | 2.035 | 6.24 | 6.72 | 1 | a2_l |
| mcon | 2.035 | 6.72 | 7.20 | 1 | b2_l |
| mcon | 2.035 | 9.60 | 10.08 | 1 | g3_l |
| mcon | 2.405 | 2.88 | 3.36 | 1 | g3_l |
| mcon | 2.405 | 8.16 | 8.64 | 1 | b2_l |
| mcon | 2.775 | 0.96 | 1.44 | 1 | g3_l |
| mcon | 2.775 | 9.12 | 9.60 | 1 | g3_l |
| met1 | 0.555 | 0.00 | 0.96 | 4 | clk |
| met1 | 0.555 | 2.40 | 3.36 | 4 | clk |
| met1 | 0.555 | 3.36 | 4.32 | 6 | clk ft |
| met1 | 0.555 | 5.28 | 5.76 | 3 | m2 m3 |
| met1 | 0.555 | 5.76 | 7.20 | 5 | b3_l m2 |
| met1 | 0.925 | 0.48 | 0.96 | 1 | clk |
| met1 | 0.925 | 0.96 | 1.44 | 2 | b2_l clk m3 |
| met1 | 0.925 | 2.40 | 2.88 | 1 | a2_l m3 |
| met1 | 0.925 | 2.88 | 4.32 | 9 | clk m2 |
| met1 | 0.925 | 5.28 | 5.76 | 11 | a2_l a3_l m2 m3 |
| met1 | 0.925 | 5.76 | 6.24 | 1 | a3_l m3 |
| met1 | 0.925 | 6.24 | 7.20 | 8 | b3_l |
| met1 | 0.925 | 7.68 | 8.16 | 1 | b3_l |
| met1 | 0.925 | 8.64 | 9.60 | 4 | b3_l |
| met1 | 1.295 | 0.48 | 0.96 | 1 | clk |
| met1 | 1.295 | 0.96 | 1.44 | 5 | b2_l clk m3 |
| met1 | 1.295 | 2.40 | 2.88 | 7 | a2_l g3_l m3 |
| met1 | 1.295 | 2.88 | 3.36 | 2 | g3_l m3 |
| met1 | 1.295 | 3.36 | 4.32 | 8 | clk m3 |
| met1 | 1.295 | 4.32 | 4.80 | 11 | a1_l clk m3 |
| met1 | 1.295 | 4.80 | 5.28 | 7 | a1_l a2_l clk m3 |
| met1 | 1.295 | 5.28 | 5.76 | 5 | a1_l a2_l m3 |
| met1 | 1.295 | 5.76 | 6.24 | 7 | a3_l b3_l |
| met1 | 1.295 | 6.24 | 6.72 | 7 | a3_l b1_l b3_l |
| met1 | 1.295 | 6.72 | 7.20 | 11 | a3_l b1_l b2_l b3_l |
| met1 | 1.295 | 7.20 | 7.68 | 7 | a3_l b1_l b2_l |
| met1 | 1.295 | 7.68 | 8.16 | 2 | b3_l |
| met1 | 1.295 | 9.60 | 10.08 | 1 | g3_l |
| met1 | 1.665 | 0.96 | 1.44 | 6 | b2_l clk m3 |
| met1 | 1.665 | 2.40 | 3.36 | 10 | a2_l g3_l |
| met1 | 1.665 | 3.36 | 4.32 | 8 | a2_l clk |
| met1 | 1.665 | 4.32 | 5.28 | 18 | a1_l a2_l clk |
| met1 | 1.665 | 5.28 | 5.76 | 8 | a1_l a2_l a3_l |
| met1 | 1.665 | 5.76 | 6.24 | 10 | a2_l a3_l |
| met1 | 1.665 | 7.20 | 7.68 | 4 | a3_l b2_l |
| met1 | 1.665 | 7.68 | 8.16 | 1 | b3_l |
| met1 | 1.665 | 8.16 | 8.64 | 5 | a3_l |
| met1 | 1.665 | 9.12 | 9.60 | 1 | a3_l g3_l |
| met1 | 1.665 | 9.60 | 10.08 | 2 | g3_l |
| met1 | 2.035 | 0.48 | 0.96 | 3 | clk d_g3 |
| met1 | 2.035 | 0.96 | 1.44 | 6 | b2_l clk d_g3 g3_l m3 |
| met1 | 2.035 | 1.92 | 2.40 | 5 | a2_l b2_l g3_l |
| met1 | 2.035 | 2.40 | 2.88 | 8 | a2_l d_g3 g3_l |
| met1 | 2.035 | 2.88 | 3.36 | 6 | d_g3 g3_l |
| met1 | 2.035 | 3.36 | 4.32 | 6 | clk d_g3 |
| met1 | 2.035 | 5.76 | 6.24 | 4 | a2_l a3_l b3_l |
| met1 | 2.035 | 6.24 | 6.72 | 2 | a2_l b3_l |
| met1 | 2.035 | 6.72 | 7.20 | 5 | b1_l b2_l g3_l |
| met1 | 2.035 | 7.20 | 8.16 | 14 | a3_l b2_l b3_l |
| met1 | 2.035 | 8.16 | 8.64 | 5 | a3_l b3_l |
| met1 | 2.035 | 9.12 | 9.60 | 2 | a3_l g3_l |
| met1 | 2.035 | 9.60 | 10.08 | 1 | g3_l |
| met1 | 2.405 | 0.96 | 1.92 | 20 | b2_l d_g3 g3_l |
| met1 | 2.405 | 1.92 | 2.40 | 4 | b2_l g3_l |
| met1 | 2.405 | 2.88 | 3.36 | 6 | g3_l |
| met1 | 2.405 | 4.80 | 5.76 | 2 | g3_l |
| met1 | 2.405 | 5.76 | 7.20 | 28 | a2_l b2_l g3_l |
| met1 | 2.405 | 8.16 | 8.64 | 8 | b2_l g3_l |
| met1 | 2.405 | 9.12 | 10.08 | 14 | a3_l g3_l |
| met1 | 2.775 | 0.48 | 1.44 | 8 | g3_l |
| met1 | 2.775 | 1.92 | 3.36 | 21 | b2_l g3_l |
| met1 | 2.775 | 4.80 | 6.24 | 8 | b2_l g3_l |
| met1 | 2.775 | 6.72 | 8.64 | 22 | b2_l g3_l |
| met1 | 2.775 | 9.12 | 9.60 | 8 | b2_l g3_l |
| met1 | 2.775 | 9.60 | 10.08 | 2 | g3_l |

### amrail__g70_d1_c0_x4

amrail__g70_d1_c0_x4: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 15.3 s; 20 pack middle unsat 0.0 s; 21 pack unsat 0.0 s; 21 route joined unknown 7.6 s; 21 route staggered unknown 15.0 s; 21 pack middle unsat 0.0 s; 22 route unknown 7.8 s; 22 route joined unknown 7.2 s; 22 route staggered unknown 13.4 s; 22 route middle unknown 7.6 s; 23 route unknown 7.5 s; 23 route joined unknown 7.1 s; 23 route staggered unknown 20.5 s; 23 route middle unknown 18.3 s; 24 route unknown 7.5 s; 24 route joined unknown 7.1 s; 24 route staggered unknown 11.6 s; 24 route middle unknown 6.8 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 137 conflicts left after 60 rounds; after pins: 64 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 4.80 | 5.76 | 16 | ft nl |
| li1 | 0.555 | 10.56 | 11.52 | 29 | d_l ft |
| li1 | 0.925 | 3.84 | 4.32 | 15 | c0_h d_l ft |
| li1 | 0.925 | 11.04 | 11.52 | 2 | d_l ft |
| li1 | 1.295 | 3.84 | 4.32 | 9 | c0_h d_l |
| li1 | 1.665 | 2.88 | 3.36 | 3 | c0_l d_l |
| li1 | 1.665 | 3.84 | 4.32 | 10 | c0_h d_l ft |
| li1 | 1.665 | 4.80 | 5.28 | 18 | d_l ft h41_l |
| li1 | 1.665 | 7.20 | 7.68 | 7 | d_l i85_h |
| li1 | 1.665 | 7.68 | 8.16 | 7 | d_l h41_h |
| li1 | 1.665 | 9.60 | 10.08 | 15 | c0_l d_l g75_h |
| li1 | 1.665 | 10.08 | 10.56 | 7 | d_l i85_l |
| li1 | 1.665 | 10.56 | 11.04 | 7 | d_l g75_l |
| li1 | 2.035 | 0.00 | 0.48 | 5 | c0_h |
| li1 | 2.035 | 2.88 | 3.36 | 3 | c0_h c0_l |
| li1 | 2.035 | 3.84 | 4.32 | 10 | c0_h ft |
| li1 | 2.405 | 2.88 | 3.36 | 5 | c0_h c0_l |
| li1 | 2.405 | 3.84 | 4.32 | 15 | c0_h c0_l ft |
| li1 | 2.405 | 4.80 | 8.16 | 129 | c0_h c0_l ft |
| li1 | 2.775 | 2.88 | 3.36 | 6 | c0_h c0_l |
| li1 | 2.775 | 3.84 | 4.80 | 23 | c0_h c0_l |
| li1 | 2.775 | 9.60 | 10.08 | 2 | c0_l |
| mcon | 0.555 | 4.80 | 5.76 | 2 | ft nl |
| mcon | 0.925 | 3.84 | 4.32 | 1 | c0_h |
| mcon | 2.035 | 0.48 | 0.96 | 1 | c0_h |
| mcon | 2.405 | 4.80 | 5.28 | 1 | c0_h |
| mcon | 2.405 | 9.12 | 9.60 | 2 | c0_l |
| mcon | 2.775 | 2.88 | 3.36 | 1 | c0_l |
| mcon | 2.775 | 6.24 | 7.20 | 2 | c0_l |
| met1 | 0.555 | 3.36 | 4.80 | 5 | c0_h ft |
| met1 | 0.555 | 4.80 | 5.76 | 8 | ft nl |
| met1 | 0.925 | 3.84 | 4.80 | 8 | c0_h |
| met1 | 0.925 | 8.64 | 9.12 | 12 | c0_l d_l |
| met1 | 0.925 | 10.08 | 10.56 | 2 | d_l g75_h i85_l |
| met1 | 0.925 | 10.56 | 11.04 | 1 | d_l g75_l |
| met1 | 1.295 | 2.40 | 3.36 | 3 | c0_l d_l |
| met1 | 1.295 | 3.36 | 4.80 | 15 | c0_h d_l |
| met1 | 1.295 | 8.16 | 9.12 | 26 | c0_l d_l |
| met1 | 1.295 | 9.12 | 9.60 | 14 | c0_l d_l g75_h |
| met1 | 1.295 | 9.60 | 10.08 | 2 | c0_l g75_h |
| met1 | 1.295 | 10.08 | 10.56 | 7 | d_l g75_h g75_l i85_l |
| met1 | 1.295 | 10.56 | 11.04 | 7 | d_l g75_l i85_l |
| met1 | 1.665 | 4.32 | 5.76 | 9 | d_l h41_l |
| met1 | 1.665 | 6.72 | 7.20 | 3 | d_l i85_h |
| met1 | 1.665 | 7.20 | 7.68 | 5 | d_l h41_h i85_h |
| met1 | 1.665 | 7.68 | 8.64 | 6 | d_l h41_h |
| met1 | 1.665 | 9.60 | 10.08 | 2 | c0_l g75_h |
| met1 | 2.035 | 0.48 | 0.96 | 2 | c0_h |
| met1 | 2.035 | 3.36 | 4.32 | 9 | c0_h ft |
| met1 | 2.035 | 4.32 | 5.76 | 32 | c0_h ft h41_l |
| met1 | 2.035 | 5.76 | 7.20 | 28 | c0_h ft |
| met1 | 2.035 | 9.12 | 10.08 | 6 | c0_l g75_h |
| met1 | 2.405 | 0.48 | 0.96 | 2 | c0_h |
| met1 | 2.405 | 2.40 | 3.36 | 9 | c0_h c0_l |
| met1 | 2.405 | 3.36 | 5.28 | 23 | c0_h |
| met1 | 2.405 | 6.72 | 8.64 | 20 | c0_h ft |
| met1 | 2.405 | 9.12 | 9.60 | 1 | c0_l |
| met1 | 2.775 | 2.88 | 3.36 | 4 | c0_l |
| met1 | 2.775 | 3.36 | 8.64 | 78 | c0_h c0_l |

### amrail__g70_d1_c1_x4

amrail__g70_d1_c1_x4: no packing/routing up to 26 sites (21 pack unsat 0.0 s; 21 pack joined unsat 0.0 s; 21 pack staggered unsat 0.0 s; 21 pack middle unsat 0.0 s; 22 pack unsat 0.0 s; 22 route joined unknown 17.4 s; 22 route staggered unknown 12.0 s; 22 pack middle unsat 0.0 s; 23 route unknown 9.8 s; 23 route joined unknown 9.4 s; 23 route staggered unknown 18.5 s; 23 route middle unknown 9.4 s; 24 route unknown 9.0 s; 24 route joined unknown 8.5 s; 24 route staggered unknown 21.6 s; 24 route middle unknown 9.6 s; 25 route unknown 8.3 s; 25 route joined unknown 7.3 s; 25 route staggered unknown 9.4 s; 25 route middle unknown 7.7 s; 26 route unknown 7.3 s; 26 route joined unknown 7.2 s; 26 route staggered unknown 7.1 s; 26 route middle unknown 8.8 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 161 conflicts left after 60 rounds; after pins: 8 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 1.665 | 4.32 | 4.80 | 16 | clk d_h i41_l |
| li1 | 1.665 | 4.80 | 5.28 | 15 | clk d_h h41_l nl |
| li1 | 1.665 | 5.28 | 5.76 | 21 | clk d_h i85_l nl |
| li1 | 1.665 | 5.76 | 6.24 | 19 | clk d_h g75_h nl |
| li1 | 1.665 | 6.24 | 6.72 | 16 | clk i85_h nl |
| li1 | 1.665 | 6.72 | 7.20 | 14 | clk i41_h nl |
| li1 | 1.665 | 7.20 | 7.68 | 18 | clk h41_h nl |
| li1 | 1.665 | 8.16 | 8.64 | 3 | g75_l nl |
| met1 | 0.925 | 4.80 | 5.28 | 1 | h41_l nl |
| met1 | 0.925 | 7.68 | 8.16 | 1 | g75_l nl |
| met1 | 1.295 | 3.84 | 4.32 | 3 | clk i41_l |
| met1 | 1.295 | 4.80 | 5.28 | 3 | h41_l i85_l nl |
| met1 | 1.295 | 5.28 | 5.76 | 7 | g75_h h41_l i85_l nl |
| met1 | 1.295 | 5.76 | 6.24 | 7 | g75_h i85_h i85_l nl |
| met1 | 1.295 | 6.24 | 6.72 | 7 | g75_h i41_h i85_h nl |
| met1 | 1.295 | 6.72 | 7.20 | 7 | h41_h i41_h i85_h nl |
| met1 | 1.295 | 7.20 | 7.68 | 8 | h41_h i41_h nl |
| met1 | 1.295 | 7.68 | 8.16 | 4 | g75_l h41_h nl |
| met1 | 1.665 | 3.84 | 4.32 | 2 | clk i41_l |
| met1 | 1.665 | 4.32 | 4.80 | 5 | clk h41_l i41_l |
| met1 | 1.665 | 4.80 | 5.28 | 3 | clk h41_l i85_l |
| met1 | 1.665 | 5.28 | 5.76 | 7 | clk g75_h h41_l i85_l |
| met1 | 1.665 | 5.76 | 6.24 | 7 | clk g75_h i85_h i85_l |
| met1 | 1.665 | 6.24 | 6.72 | 4 | clk g75_h i85_h |
| met1 | 2.035 | 3.84 | 4.32 | 3 | d_h i41_l |
| met1 | 2.035 | 4.32 | 4.80 | 5 | d_h h41_l i41_l |
| met1 | 2.035 | 4.80 | 5.28 | 3 | d_h h41_l i85_l |
| met1 | 2.035 | 5.28 | 5.76 | 7 | d_h g75_h h41_l i85_l |
| met1 | 2.035 | 5.76 | 6.24 | 4 | d_h g75_h i85_l |
| met1 | 2.035 | 6.24 | 6.72 | 7 | clk g75_h i41_h i85_h |
| met1 | 2.035 | 6.72 | 7.20 | 7 | clk h41_h i41_h i85_h |
| met1 | 2.035 | 7.20 | 7.68 | 8 | clk h41_h i41_h |
| met1 | 2.035 | 7.68 | 8.16 | 2 | clk h41_h |

### amrail__h4_d1_h_x4

amrail__h4_d1_h_x4: no packing/routing up to 24 sites (19 pack unsat 0.0 s; 19 pack joined unsat 0.0 s; 19 pack staggered unsat 0.0 s; 19 pack middle unsat 0.0 s; 20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.8 s; 20 pack middle unsat 0.0 s; 21 pack unsat 0.0 s; 21 route joined unknown 17.9 s; 21 route staggered unknown 7.8 s; 21 pack middle unsat 0.0 s; 22 route unknown 7.0 s; 22 route joined unknown 6.9 s; 22 route staggered unknown 6.7 s; 23 route unknown 6.8 s; 23 route joined unknown 6.3 s; 23 route staggered unknown 5.2 s; 24 route unknown 8.4 s; 24 route joined unknown 6.4 s; 24 route staggered unknown 5.1 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 48 conflicts left after 60 rounds; after pins: 7 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.925 | 9.12 | 9.60 | 14 | clk d_h4 ft h4_h |
| li1 | 1.665 | 7.20 | 7.68 | 13 | clk d_h4 h4_h |
| li1 | 1.665 | 7.68 | 8.16 | 9 | clk h4_h |
| li1 | 1.665 | 8.16 | 9.12 | 23 | b2_h d_h4 h4_h |
| li1 | 1.665 | 11.04 | 11.52 | 5 | h4_h |
| li1 | 2.035 | 5.76 | 7.20 | 71 | clk d_h4 h4_h |
| li1 | 2.405 | 1.92 | 2.40 | 5 | a4_h b3_h |
| li1 | 2.405 | 2.40 | 2.88 | 5 | b3_h b4_h |
| li1 | 2.405 | 2.88 | 3.36 | 5 | b1_h b3_h |
| li1 | 2.405 | 3.36 | 3.84 | 10 | a1_h b3_h clk |
| li1 | 2.405 | 3.84 | 4.32 | 18 | a2_h b3_h clk |
| li1 | 2.405 | 7.20 | 8.16 | 34 | a2_h b2_h clk |
| li1 | 2.405 | 8.16 | 8.64 | 13 | a2_h b2_h |
| li1 | 2.405 | 9.12 | 9.60 | 10 | a2_h b2_h |
| li1 | 2.775 | 3.84 | 4.32 | 12 | a2_h b3_h |
| li1 | 2.775 | 7.68 | 8.16 | 11 | a2_h b2_h |
| li1 | 2.775 | 9.12 | 9.60 | 4 | a2_h |
| li1 | 2.775 | 9.60 | 10.08 | 7 | b2_h |
| mcon | 1.665 | 8.64 | 9.12 | 1 | h4_h |
| mcon | 1.665 | 10.56 | 11.04 | 1 | h4_h |
| mcon | 2.405 | 7.20 | 7.68 | 1 | b2_h |
| mcon | 2.405 | 8.16 | 8.64 | 1 | b2_h |
| mcon | 2.405 | 9.12 | 9.60 | 1 | a2_h |
| mcon | 2.775 | 3.84 | 4.32 | 1 | a2_h |
| mcon | 2.775 | 7.68 | 8.16 | 1 | a2_h |
| mcon | 2.775 | 9.60 | 10.08 | 1 | b2_h |
| met1 | 0.555 | 8.64 | 9.60 | 4 | ft h4_h |
| met1 | 0.925 | 7.68 | 8.16 | 1 | clk h4_h |
| met1 | 0.925 | 8.64 | 9.60 | 5 | clk h4_h |
| met1 | 1.295 | 7.20 | 7.68 | 2 | d_h4 h4_h |
| met1 | 1.295 | 7.68 | 8.16 | 2 | clk h4_h |
| met1 | 1.295 | 8.16 | 9.60 | 13 | d_h4 h4_h |
| met1 | 1.665 | 3.36 | 3.84 | 1 | a1_h clk |
| met1 | 1.665 | 5.76 | 7.68 | 35 | d_h4 h4_h |
| met1 | 1.665 | 7.68 | 8.16 | 3 | a2_h clk h4_h |
| met1 | 1.665 | 8.64 | 9.12 | 2 | h4_h |
| met1 | 1.665 | 10.56 | 11.04 | 2 | h4_h |
| met1 | 2.035 | 3.36 | 4.32 | 9 | a1_h a2_h clk |
| met1 | 2.035 | 4.32 | 4.80 | 2 | a2_h clk |
| met1 | 2.035 | 6.72 | 7.20 | 5 | b2_h clk h4_h |
| met1 | 2.035 | 7.20 | 8.16 | 22 | a2_h b2_h clk h4_h |
| met1 | 2.035 | 8.16 | 8.64 | 13 | b2_h h4_h |
| met1 | 2.035 | 8.64 | 9.12 | 7 | a2_h b2_h h4_h |
| met1 | 2.035 | 9.12 | 9.60 | 2 | a2_h b2_h |
| met1 | 2.035 | 9.60 | 10.08 | 1 | b2_h |
| met1 | 2.035 | 10.56 | 11.04 | 2 | h4_h |
| met1 | 2.405 | 1.44 | 1.92 | 1 | a4_h b3_h |
| met1 | 2.405 | 1.92 | 2.40 | 5 | a4_h b3_h b4_h |
| met1 | 2.405 | 2.40 | 2.88 | 3 | b1_h b3_h b4_h |
| met1 | 2.405 | 2.88 | 3.36 | 7 | a1_h b1_h b3_h b4_h |
| met1 | 2.405 | 3.36 | 4.32 | 14 | a1_h a2_h b3_h |
| met1 | 2.405 | 4.32 | 4.80 | 4 | a2_h b3_h |
| met1 | 2.405 | 5.28 | 7.20 | 35 | clk h4_h |
| met1 | 2.405 | 7.20 | 8.16 | 15 | a2_h b2_h |
| met1 | 2.405 | 8.16 | 8.64 | 1 | b2_h |
| met1 | 2.405 | 8.64 | 9.60 | 8 | a2_h |
| met1 | 2.405 | 9.60 | 10.08 | 2 | b2_h |
| met1 | 2.775 | 3.84 | 4.80 | 8 | a2_h |
| met1 | 2.775 | 6.72 | 8.64 | 22 | a2_h b2_h |
| met1 | 2.775 | 9.60 | 10.08 | 3 | b2_h |

### amrail__h4_d1_l_x4

amrail__h4_d1_l_x4: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 14.4 s; 20 pack middle unsat 0.1 s; 21 pack unsat 0.0 s; 21 route joined unknown 13.5 s; 21 route staggered unknown 12.1 s; 21 pack middle unsat 0.1 s; 22 route unknown 7.6 s; 22 route joined unknown 6.1 s; 22 route staggered unknown 13.7 s; 22 route middle unknown 8.4 s; 23 route unknown 5.9 s; 23 route joined unknown 6.5 s; 23 route staggered unknown 14.6 s; 23 route middle unknown 6.9 s; 24 route unknown 7.2 s; 24 route joined unknown 7.5 s; 24 route staggered unknown 11.4 s; 24 route middle unknown 8.5 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 321 conflicts left after 60 rounds; after pins: 360 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 3 | b2_l |
| li1 | 0.555 | 0.96 | 2.40 | 31 | m2 m3 |
| li1 | 0.555 | 4.80 | 5.28 | 4 | ft m2 |
| li1 | 0.555 | 7.68 | 8.16 | 2 | ft m2 |
| li1 | 0.555 | 9.12 | 9.60 | 3 | a3_l |
| li1 | 0.925 | 0.00 | 0.48 | 2 | a2_l m4 |
| li1 | 0.925 | 4.32 | 5.28 | 12 | ft m2 |
| li1 | 0.925 | 7.68 | 8.16 | 2 | ft m2 |
| li1 | 1.295 | 0.00 | 0.48 | 12 | a2_l m4 |
| li1 | 1.665 | 0.00 | 0.48 | 5 | a2_l m4 |
| li1 | 1.665 | 7.68 | 8.16 | 24 | b1_l clk d_h4 m3 |
| li1 | 1.665 | 8.16 | 8.64 | 14 | a1_l clk m3 |
| li1 | 1.665 | 10.08 | 10.56 | 1 | b4_l clk |
| li1 | 2.035 | 4.80 | 5.28 | 10 | d_h4 h4_l |
| li1 | 2.035 | 7.20 | 8.16 | 12 | d_h4 m4 |
| li1 | 2.035 | 8.64 | 9.12 | 3 | b3_l d_h4 |
| li1 | 2.035 | 10.08 | 10.56 | 1 | b4_l clk |
| li1 | 2.405 | 4.80 | 5.28 | 2 | d_h4 h4_l |
| li1 | 2.405 | 8.64 | 9.12 | 9 | b3_l d_h4 |
| li1 | 2.775 | 2.40 | 3.36 | 19 | b3_l h4_l |
| li1 | 2.775 | 3.84 | 4.32 | 13 | b3_l h4_l m4 |
| mcon | 0.555 | 0.48 | 0.96 | 1 | b2_l |
| mcon | 0.555 | 9.60 | 10.08 | 1 | a3_l |
| mcon | 0.925 | 4.32 | 5.28 | 2 | ft m2 |
| mcon | 1.665 | 6.72 | 7.68 | 2 | clk |
| mcon | 2.035 | 1.92 | 2.88 | 2 | a2_l d_h4 |
| mcon | 2.035 | 4.80 | 5.28 | 2 | d_h4 h4_l |
| mcon | 2.775 | 2.40 | 3.36 | 6 | b3_l h4_l |
| mcon | 2.775 | 3.36 | 3.84 | 1 | h4_l |
| met1 | 0.555 | 0.48 | 0.96 | 2 | b2_l |
| met1 | 0.555 | 0.96 | 1.44 | 6 | b2_l m3 |
| met1 | 0.555 | 1.44 | 1.92 | 24 | b2_l m2 m3 |
| met1 | 0.555 | 1.92 | 2.40 | 11 | b2_l m2 |
| met1 | 0.555 | 4.32 | 4.80 | 5 | ft h4_l m2 |
| met1 | 0.555 | 9.60 | 10.08 | 2 | a3_l |
| met1 | 0.925 | 1.44 | 2.40 | 2 | b2_l m3 |
| met1 | 0.925 | 3.84 | 4.32 | 4 | ft h4_l m2 |
| met1 | 0.925 | 4.32 | 4.80 | 12 | b2_l ft h4_l m2 |
| met1 | 0.925 | 4.80 | 5.28 | 8 | ft h4_l m2 |
| met1 | 0.925 | 8.16 | 8.64 | 1 | a1_l m3 |
| met1 | 1.295 | 3.84 | 4.80 | 19 | b2_l h4_l |
| met1 | 1.295 | 4.80 | 5.28 | 19 | b2_l h4_l m3 |
| met1 | 1.295 | 5.28 | 5.76 | 9 | h4_l m3 |
| met1 | 1.295 | 5.76 | 6.24 | 17 | clk h4_l m3 |
| met1 | 1.295 | 7.20 | 7.68 | 3 | b1_l m3 |
| met1 | 1.295 | 7.68 | 8.64 | 10 | a1_l b1_l m3 |
| met1 | 1.665 | 0.00 | 0.96 | 4 | a2_l |
| met1 | 1.665 | 2.40 | 2.88 | 8 | a2_l d_h4 |
| met1 | 1.665 | 3.84 | 4.80 | 9 | h4_l m3 |
| met1 | 1.665 | 4.80 | 5.28 | 44 | d_h4 h4_l m3 |
| met1 | 1.665 | 5.28 | 6.24 | 33 | clk m3 |
| met1 | 1.665 | 6.24 | 6.72 | 2 | clk d_h4 |
| met1 | 1.665 | 7.20 | 7.68 | 3 | b1_l clk |
| met1 | 1.665 | 7.68 | 8.64 | 11 | a1_l b1_l clk |
| met1 | 2.035 | 1.92 | 3.36 | 23 | a2_l d_h4 |
| met1 | 2.035 | 3.84 | 5.28 | 26 | d_h4 h4_l |
| met1 | 2.035 | 5.76 | 6.72 | 9 | clk d_h4 |
| met1 | 2.035 | 7.20 | 8.16 | 6 | b1_l d_h4 |
| met1 | 2.035 | 8.16 | 9.12 | 4 | a1_l clk |
| met1 | 2.405 | 2.40 | 2.88 | 4 | b3_l h4_l |
| met1 | 2.405 | 3.36 | 3.84 | 18 | b3_l h4_l m4 |
| met1 | 2.405 | 3.84 | 4.32 | 8 | h4_l m4 |
| met1 | 2.405 | 5.76 | 6.72 | 11 | b3_l m4 |
| met1 | 2.775 | 1.92 | 4.32 | 49 | b3_l h4_l |

### amrail__i3_d1_h_x4

amrail__i3_d1_h_x4: no packing/routing up to 19 sites (14 pack unsat 0.0 s; 14 pack joined unsat 0.0 s; 14 pack staggered unsat 0.0 s; 14 pack middle unsat 0.0 s; 15 route unknown 8.9 s; 15 route joined unknown 7.0 s; 15 route staggered unknown 3.8 s; 15 route middle unknown 9.7 s; 16 route unknown 3.3 s; 16 route joined unknown 2.8 s; 16 route staggered unknown 2.4 s; 16 route middle unknown 2.3 s; 17 route unknown 3.3 s; 17 route joined unknown 13.4 s; 17 route staggered unknown 2.9 s; 17 route middle unknown 8.2 s; 18 route unknown 29.4 s; 18 route joined unknown 20.1 s; 18 route staggered unknown 3.5 s; 18 route middle unknown 8.9 s; 19 route unknown 3.1 s; 19 route joined unknown 3.4 s; 19 route staggered unknown 3.4 s; 19 route middle unknown 13.3 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: no conflict after 25 rounds, corridors unsatisfiable; after pins: 3 conflicts left after 200 rounds, corridors unsatisfiable; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 1.665 | 3.84 | 4.32 | 8 | b3_h d_i3 |
| li1 | 1.665 | 4.32 | 4.80 | 12 | a3_h d_i3 t2 |
| li1 | 1.665 | 4.80 | 5.28 | 5 | b2_h t2 |
| met1 | 0.925 | 4.32 | 4.80 | 2 | a3_h b3_h d_i3 |
| met1 | 0.925 | 4.80 | 5.28 | 2 | a3_h b2_h t2 |
| met1 | 1.295 | 3.84 | 4.80 | 6 | a3_h b3_h d_i3 |
| met1 | 1.295 | 4.80 | 5.28 | 4 | a3_h b2_h t2 |
| met1 | 1.665 | 3.84 | 4.32 | 2 | b3_h d_i3 |
| met1 | 1.665 | 4.32 | 5.28 | 6 | a3_h b2_h t2 |
| met1 | 2.035 | 3.84 | 4.32 | 1 | b3_h d_i3 |
| met1 | 2.035 | 4.32 | 4.80 | 2 | a3_h t2 |

### amrail__manchester3_d1_h

amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 16.3 s; 20 pack middle unsat 0.0 s; 21 route unknown 9.1 s; 21 route joined unknown 6.8 s; 21 route staggered unknown 13.1 s; 21 route middle unknown 13.9 s; 22 route unknown 7.2 s; 22 route joined unknown 7.5 s; 22 route staggered unknown 10.4 s; 22 route middle unknown 8.4 s; 23 route unknown 6.5 s; 23 route joined unknown 8.3 s; 23 route staggered unknown 7.8 s; 23 route middle unknown 7.0 s; 24 route unknown 5.3 s; 24 route joined unknown 5.8 s; 24 route staggered unknown 5.8 s; 24 route middle unknown 6.0 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 160 conflicts left after 60 rounds; after pins: 83 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 3.36 | 3.84 | 11 | c1_h ft |
| li1 | 0.555 | 3.84 | 4.32 | 3 | ft x1 |
| li1 | 0.555 | 9.12 | 9.60 | 24 | c0_h c1_h x2 |
| li1 | 0.925 | 3.36 | 4.32 | 8 | ft x1 |
| li1 | 0.925 | 7.20 | 8.16 | 2 | x1 x2 |
| li1 | 0.925 | 11.04 | 11.52 | 7 | c1_h c2_h |
| li1 | 1.295 | 2.88 | 3.36 | 18 | clk ft |
| li1 | 1.295 | 4.80 | 5.28 | 14 | c1_h x1 |
| li1 | 1.665 | 0.00 | 1.44 | 38 | c0_h clk |
| li1 | 1.665 | 1.44 | 1.92 | 8 | c0_h |
| li1 | 1.665 | 2.40 | 2.88 | 13 | ft p1 x0 |
| li1 | 1.665 | 2.88 | 3.84 | 27 | clk ft x0 |
| li1 | 1.665 | 4.32 | 4.80 | 6 | c1_h x1 |
| li1 | 1.665 | 5.28 | 5.76 | 4 | p0 x1 |
| li1 | 1.665 | 5.76 | 6.24 | 6 | gin_h x0 |
| li1 | 1.665 | 6.24 | 6.72 | 13 | g0 x0 x1 |
| li1 | 1.665 | 6.72 | 7.20 | 14 | g1 x1 x2 |
| li1 | 1.665 | 7.20 | 7.68 | 14 | c0_h p2 x2 |
| li1 | 1.665 | 7.68 | 8.16 | 13 | c0_h g2 x0 |
| li1 | 1.665 | 8.64 | 9.12 | 16 | c0_h c2_h x0 |
| li1 | 2.035 | 0.00 | 0.48 | 12 | c0_h clk x2 |
| li1 | 2.035 | 8.64 | 9.12 | 16 | c2_h x0 x1 |
| li1 | 2.035 | 10.08 | 10.56 | 8 | c1_h x1 |
| li1 | 2.035 | 11.04 | 11.52 | 9 | c1_h c2_h x2 |
| li1 | 2.405 | 0.00 | 0.96 | 16 | c0_h x2 |
| li1 | 2.405 | 8.64 | 9.12 | 13 | c2_h x1 |
| li1 | 2.775 | 5.28 | 6.24 | 15 | c0_h x2 |
| li1 | 2.775 | 6.24 | 7.20 | 22 | c0_h x1 x2 |
| li1 | 2.775 | 7.20 | 7.68 | 10 | c0_h x2 |
| li1 | 2.775 | 8.64 | 9.12 | 14 | c2_h x1 |
| li1 | 2.775 | 11.04 | 11.52 | 5 | c2_h |
| mcon | 0.555 | 3.36 | 3.84 | 1 | c1_h |
| mcon | 1.295 | 2.88 | 3.36 | 1 | clk |
| mcon | 1.295 | 4.80 | 5.28 | 1 | c1_h |
| mcon | 1.665 | 0.48 | 1.44 | 7 | clk |
| mcon | 1.665 | 1.44 | 1.92 | 1 | c0_h |
| mcon | 2.035 | 0.00 | 0.48 | 1 | c0_h |
| mcon | 2.035 | 2.40 | 3.36 | 2 | x0 |
| mcon | 2.405 | 0.48 | 0.96 | 1 | c0_h x2 |
| mcon | 2.775 | 5.28 | 5.76 | 1 | c0_h |
| mcon | 2.775 | 7.68 | 8.16 | 1 | c0_h |
| mcon | 2.775 | 8.64 | 9.12 | 1 | c2_h |
| mcon | 2.775 | 11.04 | 11.52 | 1 | c2_h |
| met1 | 0.555 | 2.40 | 2.88 | 9 | clk ft |
| met1 | 0.555 | 3.36 | 4.32 | 6 | c1_h |
| met1 | 0.555 | 5.28 | 5.76 | 1 | c1_h |
| met1 | 0.555 | 8.64 | 10.08 | 12 | c0_h c1_h |
| met1 | 0.925 | 0.96 | 1.44 | 1 | clk |
| met1 | 0.925 | 1.92 | 2.40 | 3 | clk ft |
| met1 | 0.925 | 2.40 | 2.88 | 39 | clk ft p1 |
| met1 | 0.925 | 2.88 | 3.36 | 11 | clk ft |
| met1 | 0.925 | 3.36 | 3.84 | 7 | c1_h clk ft x0 |
| met1 | 0.925 | 3.84 | 4.32 | 10 | c1_h ft x0 |
| met1 | 0.925 | 4.80 | 5.76 | 4 | c1_h |
| met1 | 0.925 | 6.24 | 6.72 | 2 | g0 gin_h x0 |
| met1 | 0.925 | 6.72 | 7.20 | 2 | g0 g1 x1 |
| met1 | 0.925 | 7.20 | 7.68 | 1 | p2 x2 |
| met1 | 0.925 | 8.64 | 10.08 | 12 | c0_h x2 |
| met1 | 0.925 | 10.56 | 11.52 | 5 | c1_h c2_h |
| met1 | 1.295 | 0.96 | 1.44 | 2 | clk |
| met1 | 1.295 | 2.40 | 2.88 | 2 | ft p1 |
| met1 | 1.295 | 2.88 | 3.36 | 2 | clk |
| met1 | 1.295 | 3.36 | 3.84 | 2 | clk ft |
| met1 | 1.295 | 4.80 | 5.28 | 1 | c1_h |
| met1 | 1.295 | 6.24 | 6.72 | 4 | g0 gin_h x0 |
| met1 | 1.295 | 6.72 | 7.20 | 4 | g0 g1 x1 |
| met1 | 1.295 | 7.20 | 7.68 | 7 | g1 p2 x2 |
| met1 | 1.295 | 7.68 | 8.16 | 5 | c0_h g2 |
| met1 | 1.295 | 8.16 | 9.60 | 8 | c0_h c2_h |
| met1 | 1.295 | 11.04 | 11.52 | 5 | c1_h c2_h x2 |
| met1 | 1.665 | 0.48 | 0.96 | 11 | c0_h clk |
| met1 | 1.665 | 0.96 | 1.44 | 1 | clk |
| met1 | 1.665 | 1.44 | 2.40 | 5 | c0_h |
| met1 | 1.665 | 2.40 | 3.36 | 21 | clk ft p1 |
| met1 | 1.665 | 3.36 | 3.84 | 7 | clk ft |
| met1 | 1.665 | 4.32 | 4.80 | 4 | c1_h x1 |
| met1 | 1.665 | 4.80 | 5.76 | 11 | c1_h p0 x1 |
| met1 | 1.665 | 6.24 | 6.72 | 4 | g0 gin_h x0 |
| met1 | 1.665 | 6.72 | 7.20 | 4 | g0 g1 x1 |
| met1 | 1.665 | 7.20 | 7.68 | 4 | g1 p2 x2 |
| met1 | 1.665 | 7.68 | 8.16 | 7 | c0_h g2 p2 |
| met1 | 1.665 | 8.16 | 9.60 | 16 | c2_h x0 |
| met1 | 1.665 | 10.08 | 10.56 | 2 | c1_h x1 |
| met1 | 1.665 | 10.56 | 11.52 | 16 | c1_h c2_h x2 |
| met1 | 2.035 | 0.00 | 1.44 | 29 | c0_h clk |
| met1 | 2.035 | 1.44 | 1.92 | 1 | c0_h |
| met1 | 2.035 | 2.40 | 3.36 | 9 | clk p1 x0 |
| met1 | 2.035 | 3.36 | 4.32 | 4 | clk x0 |
| met1 | 2.035 | 4.32 | 4.80 | 1 | c1_h x1 |
| met1 | 2.035 | 5.28 | 5.76 | 1 | p0 x1 |
| met1 | 2.035 | 6.24 | 6.72 | 2 | g0 gin_h x0 |
| met1 | 2.035 | 6.72 | 7.20 | 6 | c0_h g0 g1 x1 |
| met1 | 2.035 | 7.20 | 7.68 | 6 | c0_h g1 p2 x2 |
| met1 | 2.035 | 7.68 | 8.16 | 7 | c0_h g2 p2 x0 |
| met1 | 2.035 | 10.08 | 10.56 | 2 | c1_h x1 |
| met1 | 2.035 | 10.56 | 11.52 | 4 | c1_h c2_h |
| met1 | 2.405 | 0.48 | 0.96 | 4 | c0_h x2 |
| met1 | 2.405 | 2.40 | 2.88 | 9 | c0_h x2 |
| met1 | 2.405 | 4.80 | 6.72 | 13 | c0_h x2 |
| met1 | 2.405 | 6.72 | 7.20 | 2 | c0_h x1 |
| met1 | 2.405 | 7.20 | 7.68 | 4 | c0_h x2 |
| met1 | 2.405 | 7.68 | 8.16 | 2 | c0_h |
| met1 | 2.405 | 8.16 | 9.60 | 24 | c2_h x1 |
| met1 | 2.405 | 9.60 | 10.56 | 4 | c1_h x1 |
| met1 | 2.775 | 0.48 | 0.96 | 2 | c0_h x2 |
| met1 | 2.775 | 2.40 | 3.36 | 26 | c0_h x2 |
| met1 | 2.775 | 4.80 | 5.76 | 2 | c0_h |
| met1 | 2.775 | 6.24 | 7.68 | 16 | c0_h x2 |
| met1 | 2.775 | 7.68 | 8.16 | 1 | c0_h |
| met1 | 2.775 | 8.64 | 9.60 | 10 | c2_h |
| met1 | 2.775 | 10.56 | 11.52 | 4 | c2_h |

### amrail__manchester3_d1_h_s2

amrail__manchester3_d1_h_s2: no packing/routing up to 34 sites (30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 route staggered unknown 44.8 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 route staggered unknown 32.8 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 route joined unknown 29.0 s; 32 route staggered unknown 44.8 s; 32 pack middle unsat 0.0 s; 33 route unknown 53.4 s; 33 route joined unknown 31.8 s; 33 route staggered unknown 45.9 s; 34 route unknown 38.6 s; 34 route joined unknown 37.8 s; 34 route staggered unknown 36.5 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 1174 conflicts left after 60 rounds; after pins: 865 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 3.84 | 4.32 | 11 | clk ft |
| li1 | 0.555 | 4.32 | 5.28 | 27 | c2_h ft |
| li1 | 0.555 | 5.76 | 6.72 | 23 | c2_h ft |
| li1 | 0.555 | 7.20 | 7.68 | 3 | ft x2 |
| li1 | 0.555 | 8.64 | 9.60 | 7 | ft x2 |
| li1 | 0.555 | 11.52 | 12.00 | 34 | ft x1 x2 |
| li1 | 0.555 | 12.00 | 13.92 | 54 | x1 x2 |
| li1 | 0.555 | 14.40 | 14.88 | 11 | x0 x2 |
| li1 | 0.555 | 14.88 | 15.36 | 55 | ft x0 x2 |
| li1 | 0.555 | 15.36 | 15.84 | 35 | ft p0 x0 x2 |
| li1 | 0.555 | 15.84 | 16.32 | 8 | p0 x2 |
| li1 | 0.925 | 1.92 | 2.40 | 14 | c0_h c2_h clk ft |
| li1 | 0.925 | 3.84 | 4.80 | 42 | c2_h clk ft |
| li1 | 0.925 | 5.28 | 6.24 | 2 | c1_h |
| li1 | 0.925 | 6.24 | 6.72 | 12 | c2_h clk ft |
| li1 | 0.925 | 7.20 | 7.68 | 12 | ft x0 x2 |
| li1 | 0.925 | 7.68 | 8.16 | 3 | ft x0 |
| li1 | 0.925 | 8.16 | 8.64 | 26 | clk ft x0 zin |
| li1 | 0.925 | 8.64 | 9.12 | 1 | x0 zin |
| li1 | 0.925 | 9.12 | 9.60 | 40 | clk ft x1 x2 |
| li1 | 0.925 | 10.08 | 11.04 | 48 | clk ft gin_h x2 zin |
| li1 | 0.925 | 11.52 | 12.00 | 17 | ft x0 x1 |
| li1 | 0.925 | 13.92 | 14.40 | 7 | ft zin |
| li1 | 0.925 | 14.40 | 14.88 | 25 | ft x0 zin |
| li1 | 0.925 | 14.88 | 15.84 | 46 | ft x0 x2 |
| li1 | 0.925 | 15.84 | 16.32 | 8 | gin_h p0 |
| li1 | 1.295 | 3.36 | 3.84 | 15 | c1_h c2_h clk |
| li1 | 1.295 | 7.68 | 8.16 | 23 | clk ft x0 |
| li1 | 1.295 | 8.16 | 8.64 | 45 | clk ft gin_h x0 zin |
| li1 | 1.295 | 8.64 | 9.60 | 71 | clk ft gin_h p0 x1 |
| li1 | 1.295 | 9.60 | 10.08 | 21 | clk ft gin_h p0 |
| li1 | 1.295 | 11.52 | 12.00 | 38 | p2 x0 x1 |
| li1 | 1.295 | 12.00 | 12.48 | 6 | x0 x1 |
| li1 | 1.295 | 15.84 | 16.32 | 12 | g2 gin_h p0 |
| li1 | 1.665 | 1.92 | 2.40 | 7 | c2_h |
| li1 | 1.665 | 2.40 | 2.88 | 17 | c2_h clk |
| li1 | 1.665 | 3.36 | 3.84 | 15 | c1_h c2_h |
| li1 | 1.665 | 4.80 | 5.28 | 16 | x1 x2 |
| li1 | 1.665 | 6.24 | 6.72 | 11 | clk x2 |
| li1 | 1.665 | 6.72 | 7.68 | 30 | clk x0 x2 |
| li1 | 1.665 | 7.68 | 8.16 | 9 | clk x0 |
| li1 | 1.665 | 8.16 | 8.64 | 9 | clk p0 x0 |
| li1 | 1.665 | 8.64 | 9.12 | 51 | gin_h p0 x0 x1 |
| li1 | 1.665 | 9.12 | 9.60 | 16 | p0 x0 |
| li1 | 1.665 | 10.56 | 11.52 | 54 | x0 x1 |
| li1 | 1.665 | 11.52 | 12.00 | 25 | p2 x0 x1 |
| li1 | 1.665 | 12.00 | 12.48 | 27 | gin_h p0 p2 x1 x2 |
| li1 | 1.665 | 12.48 | 13.44 | 40 | gin_h p0 p2 x2 |
| li1 | 1.665 | 13.44 | 14.40 | 33 | p0 x2 |
| li1 | 1.665 | 15.84 | 16.32 | 11 | g2 gin_h |
| li1 | 2.035 | 0.00 | 0.48 | 2 | c0_h x0 |
| li1 | 2.035 | 1.44 | 1.92 | 15 | c0_h clk |
| li1 | 2.035 | 1.92 | 2.40 | 10 | c2_h clk |
| li1 | 2.035 | 2.88 | 3.36 | 5 | c2_h |
| li1 | 2.035 | 3.36 | 3.84 | 10 | c1_h c2_h x1 |
| li1 | 2.035 | 3.84 | 4.80 | 64 | c1_h c2_h clk x1 |
| li1 | 2.035 | 4.80 | 5.28 | 42 | c1_h c2_h clk x1 x2 |
| li1 | 2.035 | 5.28 | 5.76 | 31 | c1_h x1 x2 |
| li1 | 2.035 | 6.24 | 7.20 | 22 | x0 x2 |
| li1 | 2.035 | 8.16 | 8.64 | 14 | gin_h x1 |
| li1 | 2.035 | 8.64 | 9.12 | 16 | gin_h p0 x1 |
| li1 | 2.035 | 10.08 | 10.56 | 32 | p2 x1 |
| li1 | 2.035 | 12.96 | 13.44 | 17 | g0 p0 p2 x2 |
| li1 | 2.035 | 13.92 | 14.40 | 16 | g2 p0 x2 |
| li1 | 2.035 | 14.40 | 14.88 | 16 | g2 gin_h x2 |
| li1 | 2.035 | 15.84 | 16.32 | 8 | g0 g2 |
| li1 | 2.405 | 0.00 | 0.48 | 2 | c0_h x0 |
| li1 | 2.405 | 3.36 | 3.84 | 22 | c1_h x0 x1 |
| li1 | 2.405 | 3.84 | 4.32 | 4 | c1_h x1 |
| li1 | 2.405 | 6.72 | 7.20 | 2 | x0 x2 |
| li1 | 2.405 | 7.68 | 8.16 | 11 | g0 x1 |
| li1 | 2.405 | 8.16 | 8.64 | 16 | g0 gin_h x1 |
| li1 | 2.405 | 8.64 | 9.12 | 17 | g0 p0 x1 |
| li1 | 2.405 | 9.12 | 9.60 | 20 | g0 g1 x1 |
| li1 | 2.405 | 9.60 | 10.08 | 24 | g0 g1 p2 x1 |
| li1 | 2.405 | 10.08 | 10.56 | 2 | p2 x1 |
| li1 | 2.405 | 11.04 | 12.00 | 55 | g0 g1 p2 x2 |
| li1 | 2.405 | 12.00 | 12.48 | 20 | g0 p1 p2 x2 |
| li1 | 2.405 | 12.48 | 12.96 | 19 | g0 p1 x2 |
| li1 | 2.405 | 12.96 | 13.44 | 16 | g0 p2 x2 |
| li1 | 2.405 | 13.44 | 13.92 | 19 | g0 g2 x2 |
| li1 | 2.405 | 13.92 | 14.40 | 19 | g0 g2 p0 x2 |
| li1 | 2.405 | 14.40 | 15.36 | 37 | g0 g2 gin_h |
| li1 | 2.405 | 15.36 | 16.32 | 27 | g0 g2 |
| li1 | 2.775 | 0.00 | 0.48 | 2 | c0_h |
| li1 | 2.775 | 3.36 | 3.84 | 11 | c1_h x0 x1 |
| li1 | 2.775 | 7.68 | 8.16 | 12 | g0 x1 |
| li1 | 2.775 | 9.12 | 9.60 | 13 | g0 g1 |
| li1 | 2.775 | 10.08 | 10.56 | 18 | g0 g1 p2 |
| li1 | 2.775 | 11.04 | 11.52 | 31 | g0 g1 x2 |
| li1 | 2.775 | 14.88 | 15.36 | 15 | g0 g2 |
| li1 | 2.775 | 15.84 | 16.32 | 6 | g0 |
| mcon | 0.555 | 2.40 | 2.88 | 2 | ft |
| mcon | 0.555 | 4.32 | 5.28 | 3 | c2_h ft |
| mcon | 0.555 | 5.28 | 5.76 | 1 | c2_h |
| mcon | 0.555 | 15.36 | 15.84 | 1 | p0 |
| mcon | 0.925 | 3.84 | 4.32 | 1 | clk |
| mcon | 0.925 | 4.32 | 4.80 | 1 | c2_h |
| mcon | 1.295 | 8.16 | 8.64 | 2 | clk x0 |
| mcon | 1.295 | 9.12 | 9.60 | 2 | clk x1 |
| mcon | 1.295 | 15.84 | 16.32 | 1 | gin_h |
| mcon | 1.665 | 2.40 | 2.88 | 1 | clk |
| mcon | 1.665 | 3.36 | 3.84 | 1 | c1_h |
| mcon | 1.665 | 4.80 | 5.28 | 2 | x1 x2 |
| mcon | 1.665 | 6.24 | 6.72 | 1 | clk |
| mcon | 1.665 | 9.12 | 9.60 | 1 | p0 |
| mcon | 1.665 | 12.00 | 12.48 | 1 | p2 |
| mcon | 1.665 | 13.44 | 13.92 | 1 | p0 |
| mcon | 1.665 | 15.84 | 16.32 | 1 | g2 |
| mcon | 2.035 | 1.92 | 2.40 | 1 | c2_h |
| mcon | 2.035 | 2.88 | 3.36 | 1 | c2_h |
| mcon | 2.035 | 4.80 | 5.28 | 1 | c1_h |
| mcon | 2.035 | 6.72 | 7.20 | 2 | x0 x2 |
| mcon | 2.035 | 8.16 | 8.64 | 1 | gin_h |
| mcon | 2.035 | 10.08 | 10.56 | 1 | p2 x1 |
| mcon | 2.035 | 14.40 | 14.88 | 1 | gin_h |
| mcon | 2.405 | 3.36 | 4.32 | 4 | c1_h x1 |
| mcon | 2.405 | 13.44 | 13.92 | 1 | g2 |
| mcon | 2.405 | 15.36 | 15.84 | 1 | g2 |
| mcon | 2.405 | 15.84 | 16.32 | 1 | g0 |
| mcon | 2.775 | 7.68 | 8.16 | 1 | g0 |
| mcon | 2.775 | 9.12 | 9.60 | 1 | g1 |
| mcon | 2.775 | 11.04 | 11.52 | 4 | g1 x2 |
| mcon | 2.775 | 14.88 | 15.36 | 1 | g0 |
| met1 | 0.555 | 1.44 | 2.88 | 5 | c0_h ft |
| met1 | 0.555 | 3.36 | 3.84 | 2 | clk ft |
| met1 | 0.555 | 3.84 | 4.80 | 24 | c2_h clk ft |
| met1 | 0.555 | 4.80 | 5.28 | 32 | c2_h ft |
| met1 | 0.555 | 5.28 | 5.76 | 2 | c2_h |
| met1 | 0.555 | 6.24 | 6.72 | 10 | c2_h ft |
| met1 | 0.555 | 7.68 | 8.16 | 1 | clk ft |
| met1 | 0.555 | 8.16 | 8.64 | 8 | clk ft zin |
| met1 | 0.555 | 9.60 | 11.52 | 180 | clk x2 zin |
| met1 | 0.555 | 11.52 | 13.44 | 106 | x2 zin |
| met1 | 0.555 | 13.92 | 14.88 | 42 | gin_h zin |
| met1 | 0.555 | 15.36 | 15.84 | 12 | gin_h p0 |
| met1 | 0.925 | 1.44 | 2.88 | 5 | c0_h clk |
| met1 | 0.925 | 2.88 | 4.32 | 10 | c1_h clk |
| met1 | 0.925 | 4.32 | 4.80 | 13 | c2_h clk ft |
| met1 | 0.925 | 4.80 | 6.72 | 25 | c2_h ft |
| met1 | 0.925 | 6.72 | 7.20 | 1 | clk x2 |
| met1 | 0.925 | 7.68 | 9.12 | 37 | clk ft zin |
| met1 | 0.925 | 9.12 | 11.52 | 31 | clk ft |
| met1 | 0.925 | 12.48 | 12.96 | 3 | ft gin_h |
| met1 | 0.925 | 12.96 | 13.44 | 10 | ft gin_h p2 |
| met1 | 0.925 | 13.92 | 14.88 | 11 | gin_h zin |
| met1 | 0.925 | 14.88 | 15.84 | 40 | gin_h p0 |
| met1 | 1.295 | 1.44 | 1.92 | 2 | c0_h clk |
| met1 | 1.295 | 1.92 | 2.88 | 18 | c0_h c2_h clk |
| met1 | 1.295 | 2.88 | 4.32 | 26 | c1_h c2_h clk |
| met1 | 1.295 | 4.32 | 4.80 | 31 | c1_h c2_h clk x2 |
| met1 | 1.295 | 4.80 | 5.28 | 8 | c2_h clk |
| met1 | 1.295 | 5.76 | 6.24 | 6 | c2_h clk |
| met1 | 1.295 | 6.72 | 7.20 | 3 | clk x2 |
| met1 | 1.295 | 7.20 | 8.64 | 21 | clk x0 |
| met1 | 1.295 | 8.64 | 9.60 | 60 | clk gin_h p0 x1 |
| met1 | 1.295 | 9.60 | 11.52 | 24 | clk gin_h |
| met1 | 1.295 | 11.52 | 13.44 | 18 | gin_h p2 |
| met1 | 1.295 | 13.44 | 14.88 | 12 | p0 |
| met1 | 1.295 | 15.36 | 16.32 | 12 | g2 gin_h |
| met1 | 1.665 | 0.48 | 0.96 | 11 | c0_h x0 |
| met1 | 1.665 | 1.44 | 1.92 | 6 | c0_h clk |
| met1 | 1.665 | 1.92 | 2.40 | 4 | c2_h |
| met1 | 1.665 | 2.40 | 2.88 | 2 | clk |
| met1 | 1.665 | 2.88 | 3.36 | 2 | c2_h |
| met1 | 1.665 | 3.36 | 3.84 | 7 | c1_h c2_h |
| met1 | 1.665 | 3.84 | 4.32 | 3 | c2_h clk |
| met1 | 1.665 | 4.32 | 4.80 | 15 | c1_h c2_h clk x2 |
| met1 | 1.665 | 4.80 | 5.28 | 40 | c1_h clk x1 x2 |
| met1 | 1.665 | 5.28 | 5.76 | 15 | c1_h x1 x2 |
| met1 | 1.665 | 5.76 | 6.72 | 3 | clk |
| met1 | 1.665 | 6.72 | 7.20 | 7 | clk x0 x2 |
| met1 | 1.665 | 7.20 | 7.68 | 2 | clk x0 |
| met1 | 1.665 | 8.16 | 9.12 | 15 | clk gin_h p0 |
| met1 | 1.665 | 9.12 | 9.60 | 36 | clk g1 p0 x1 |
| met1 | 1.665 | 9.60 | 10.08 | 8 | clk p0 |
| met1 | 1.665 | 11.52 | 12.00 | 7 | p0 p2 |
| met1 | 1.665 | 12.00 | 12.48 | 29 | g1 p0 p1 p2 |
| met1 | 1.665 | 12.48 | 13.92 | 26 | p0 p2 |
| met1 | 1.665 | 13.92 | 14.88 | 15 | gin_h p0 x2 |
| met1 | 1.665 | 14.88 | 15.36 | 1 | g0 gin_h |
| met1 | 1.665 | 15.36 | 15.84 | 11 | g0 g2 gin_h |
| met1 | 1.665 | 15.84 | 16.32 | 3 | g2 gin_h |
| met1 | 2.035 | 0.00 | 1.44 | 56 | c0_h x0 |
| met1 | 2.035 | 1.44 | 1.92 | 2 | c0_h clk |
| met1 | 2.035 | 1.92 | 2.40 | 2 | c2_h |
| met1 | 2.035 | 2.40 | 2.88 | 2 | clk |
| met1 | 2.035 | 2.88 | 3.36 | 1 | c2_h |
| met1 | 2.035 | 3.36 | 3.84 | 13 | c1_h c2_h x1 |
| met1 | 2.035 | 3.84 | 4.80 | 26 | c1_h c2_h |
| met1 | 2.035 | 4.80 | 5.28 | 19 | c1_h c2_h x1 |
| met1 | 2.035 | 5.28 | 5.76 | 4 | c1_h x2 |
| met1 | 2.035 | 5.76 | 6.24 | 5 | c1_h clk x2 |
| met1 | 2.035 | 6.24 | 6.72 | 1 | clk x2 |
| met1 | 2.035 | 6.72 | 7.68 | 23 | clk x0 x2 |
| met1 | 2.035 | 8.16 | 8.64 | 2 | gin_h |
| met1 | 2.035 | 8.64 | 9.12 | 10 | g1 p0 x1 |
| met1 | 2.035 | 9.12 | 9.60 | 11 | g1 p0 p2 x1 |
| met1 | 2.035 | 9.60 | 10.08 | 22 | g1 p2 x1 |
| met1 | 2.035 | 10.08 | 10.56 | 25 | p2 x1 |
| met1 | 2.035 | 10.56 | 11.52 | 8 | g1 p2 |
| met1 | 2.035 | 11.52 | 12.48 | 11 | g1 p1 p2 |
| met1 | 2.035 | 12.48 | 12.96 | 26 | g0 p1 p2 x2 |
| met1 | 2.035 | 12.96 | 13.44 | 18 | g2 p0 p1 p2 x2 |
| met1 | 2.035 | 13.44 | 13.92 | 17 | g2 p0 p2 x2 |
| met1 | 2.035 | 13.92 | 14.40 | 13 | g2 p0 x2 |
| met1 | 2.035 | 14.40 | 15.36 | 12 | g0 gin_h |
| met1 | 2.035 | 15.36 | 15.84 | 10 | g0 g2 |
| met1 | 2.405 | 0.00 | 0.48 | 1 | c0_h |
| met1 | 2.405 | 1.44 | 1.92 | 6 | c0_h c2_h clk |
| met1 | 2.405 | 1.92 | 2.88 | 3 | c2_h clk |
| met1 | 2.405 | 3.36 | 5.28 | 48 | c1_h c2_h x1 |
| met1 | 2.405 | 5.28 | 6.24 | 11 | c1_h x1 |
| met1 | 2.405 | 7.20 | 7.68 | 6 | g0 x1 |
| met1 | 2.405 | 7.68 | 8.16 | 6 | g0 gin_h x1 |
| met1 | 2.405 | 8.16 | 8.64 | 14 | g0 gin_h p0 x1 |
| met1 | 2.405 | 8.64 | 9.12 | 10 | gin_h p0 x1 |
| met1 | 2.405 | 9.12 | 10.08 | 24 | g0 g1 p2 |
| met1 | 2.405 | 10.08 | 10.56 | 6 | g0 p2 |
| met1 | 2.405 | 10.56 | 11.52 | 15 | g0 g1 |
| met1 | 2.405 | 11.52 | 12.00 | 9 | g0 g1 p1 |
| met1 | 2.405 | 12.00 | 12.48 | 16 | g0 g1 p1 x2 |
| met1 | 2.405 | 12.48 | 12.96 | 35 | g0 p1 p2 x2 |
| met1 | 2.405 | 12.96 | 13.44 | 6 | g0 p1 p2 |
| met1 | 2.405 | 13.44 | 13.92 | 4 | g2 p0 |
| met1 | 2.405 | 13.92 | 14.40 | 12 | g2 gin_h p0 |
| met1 | 2.405 | 14.40 | 14.88 | 14 | g0 g2 gin_h p0 |
| met1 | 2.405 | 14.88 | 15.36 | 13 | g0 g2 gin_h |
| met1 | 2.405 | 15.36 | 16.32 | 13 | g0 g2 |
| met1 | 2.775 | 2.88 | 4.32 | 14 | c1_h x0 |
| met1 | 2.775 | 7.68 | 8.16 | 5 | g0 gin_h |
| met1 | 2.775 | 8.16 | 8.64 | 9 | g0 gin_h p0 |
| met1 | 2.775 | 8.64 | 9.12 | 10 | g0 g1 gin_h p0 |
| met1 | 2.775 | 9.12 | 9.60 | 30 | g0 g1 p0 p2 |
| met1 | 2.775 | 9.60 | 10.08 | 19 | g0 g1 p2 |
| met1 | 2.775 | 10.08 | 10.56 | 6 | g1 p2 |
| met1 | 2.775 | 10.56 | 11.52 | 33 | g1 x2 |
| met1 | 2.775 | 11.52 | 12.48 | 20 | g1 p1 x2 |
| met1 | 2.775 | 12.48 | 12.96 | 2 | p1 x2 |
| met1 | 2.775 | 12.96 | 13.44 | 7 | g0 g2 p1 p2 |
| met1 | 2.775 | 13.44 | 13.92 | 7 | g0 g2 p0 p2 |
| met1 | 2.775 | 13.92 | 14.40 | 7 | g0 g2 gin_h p0 |
| met1 | 2.775 | 14.40 | 14.88 | 8 | g0 gin_h p0 |
| met1 | 2.775 | 14.88 | 15.36 | 11 | g0 g2 gin_h |
| met1 | 2.775 | 15.36 | 15.84 | 16 | g0 g2 |
| met1 | 2.775 | 15.84 | 16.32 | 2 | g0 |

### amrail__manchester3_d1_l_s2

amrail__manchester3_d1_l_s2: no packing/routing up to 34 sites (30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 route staggered unknown 43.5 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 route staggered unknown 34.4 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 route joined unknown 33.6 s; 32 route staggered unknown 49.6 s; 32 pack middle unsat 0.0 s; 33 route unknown 52.4 s; 33 route joined unknown 29.0 s; 33 route staggered unknown 55.4 s; 34 route unknown 43.0 s; 34 route joined unknown 30.9 s; 34 route staggered unknown 31.2 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 1174 conflicts left after 60 rounds; after pins: 865 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 3.84 | 4.32 | 11 | clk ft |
| li1 | 0.555 | 4.32 | 5.28 | 27 | c2_l ft |
| li1 | 0.555 | 5.76 | 6.72 | 23 | c2_l ft |
| li1 | 0.555 | 7.20 | 7.68 | 3 | ft x2 |
| li1 | 0.555 | 8.64 | 9.60 | 7 | ft x2 |
| li1 | 0.555 | 11.52 | 12.00 | 34 | ft x1 x2 |
| li1 | 0.555 | 12.00 | 13.92 | 54 | x1 x2 |
| li1 | 0.555 | 14.40 | 14.88 | 11 | x0 x2 |
| li1 | 0.555 | 14.88 | 15.36 | 55 | ft x0 x2 |
| li1 | 0.555 | 15.36 | 15.84 | 35 | ft p0 x0 x2 |
| li1 | 0.555 | 15.84 | 16.32 | 8 | p0 x2 |
| li1 | 0.925 | 1.92 | 2.40 | 14 | c0_l c2_l clk ft |
| li1 | 0.925 | 3.84 | 4.80 | 42 | c2_l clk ft |
| li1 | 0.925 | 5.28 | 6.24 | 2 | c1_l |
| li1 | 0.925 | 6.24 | 6.72 | 12 | c2_l clk ft |
| li1 | 0.925 | 7.20 | 7.68 | 12 | ft x0 x2 |
| li1 | 0.925 | 7.68 | 8.16 | 3 | ft x0 |
| li1 | 0.925 | 8.16 | 8.64 | 26 | clk ft x0 zin |
| li1 | 0.925 | 8.64 | 9.12 | 1 | x0 zin |
| li1 | 0.925 | 9.12 | 9.60 | 40 | clk ft x1 x2 |
| li1 | 0.925 | 10.08 | 11.04 | 48 | clk ft gin_l x2 zin |
| li1 | 0.925 | 11.52 | 12.00 | 17 | ft x0 x1 |
| li1 | 0.925 | 13.92 | 14.40 | 7 | ft zin |
| li1 | 0.925 | 14.40 | 14.88 | 25 | ft x0 zin |
| li1 | 0.925 | 14.88 | 15.84 | 46 | ft x0 x2 |
| li1 | 0.925 | 15.84 | 16.32 | 8 | gin_l p0 |
| li1 | 1.295 | 3.36 | 3.84 | 15 | c1_l c2_l clk |
| li1 | 1.295 | 7.68 | 8.16 | 23 | clk ft x0 |
| li1 | 1.295 | 8.16 | 8.64 | 45 | clk ft gin_l x0 zin |
| li1 | 1.295 | 8.64 | 9.60 | 71 | clk ft gin_l p0 x1 |
| li1 | 1.295 | 9.60 | 10.08 | 21 | clk ft gin_l p0 |
| li1 | 1.295 | 11.52 | 12.00 | 38 | p2 x0 x1 |
| li1 | 1.295 | 12.00 | 12.48 | 6 | x0 x1 |
| li1 | 1.295 | 15.84 | 16.32 | 12 | gin_l k2 p0 |
| li1 | 1.665 | 1.92 | 2.40 | 7 | c2_l |
| li1 | 1.665 | 2.40 | 2.88 | 17 | c2_l clk |
| li1 | 1.665 | 3.36 | 3.84 | 15 | c1_l c2_l |
| li1 | 1.665 | 4.80 | 5.28 | 16 | x1 x2 |
| li1 | 1.665 | 6.24 | 6.72 | 11 | clk x2 |
| li1 | 1.665 | 6.72 | 7.68 | 30 | clk x0 x2 |
| li1 | 1.665 | 7.68 | 8.16 | 9 | clk x0 |
| li1 | 1.665 | 8.16 | 8.64 | 9 | clk p0 x0 |
| li1 | 1.665 | 8.64 | 9.12 | 51 | gin_l p0 x0 x1 |
| li1 | 1.665 | 9.12 | 9.60 | 16 | p0 x0 |
| li1 | 1.665 | 10.56 | 11.52 | 54 | x0 x1 |
| li1 | 1.665 | 11.52 | 12.00 | 25 | p2 x0 x1 |
| li1 | 1.665 | 12.00 | 12.48 | 27 | gin_l p0 p2 x1 x2 |
| li1 | 1.665 | 12.48 | 13.44 | 40 | gin_l p0 p2 x2 |
| li1 | 1.665 | 13.44 | 14.40 | 33 | p0 x2 |
| li1 | 1.665 | 15.84 | 16.32 | 11 | gin_l k2 |
| li1 | 2.035 | 0.00 | 0.48 | 2 | c0_l x0 |
| li1 | 2.035 | 1.44 | 1.92 | 15 | c0_l clk |
| li1 | 2.035 | 1.92 | 2.40 | 10 | c2_l clk |
| li1 | 2.035 | 2.88 | 3.36 | 5 | c2_l |
| li1 | 2.035 | 3.36 | 3.84 | 10 | c1_l c2_l x1 |
| li1 | 2.035 | 3.84 | 4.80 | 64 | c1_l c2_l clk x1 |
| li1 | 2.035 | 4.80 | 5.28 | 42 | c1_l c2_l clk x1 x2 |
| li1 | 2.035 | 5.28 | 5.76 | 31 | c1_l x1 x2 |
| li1 | 2.035 | 6.24 | 7.20 | 22 | x0 x2 |
| li1 | 2.035 | 8.16 | 8.64 | 14 | gin_l x1 |
| li1 | 2.035 | 8.64 | 9.12 | 16 | gin_l p0 x1 |
| li1 | 2.035 | 10.08 | 10.56 | 32 | p2 x1 |
| li1 | 2.035 | 12.96 | 13.44 | 17 | k0 p0 p2 x2 |
| li1 | 2.035 | 13.92 | 14.40 | 16 | k2 p0 x2 |
| li1 | 2.035 | 14.40 | 14.88 | 16 | gin_l k2 x2 |
| li1 | 2.035 | 15.84 | 16.32 | 8 | k0 k2 |
| li1 | 2.405 | 0.00 | 0.48 | 2 | c0_l x0 |
| li1 | 2.405 | 3.36 | 3.84 | 22 | c1_l x0 x1 |
| li1 | 2.405 | 3.84 | 4.32 | 4 | c1_l x1 |
| li1 | 2.405 | 6.72 | 7.20 | 2 | x0 x2 |
| li1 | 2.405 | 7.68 | 8.16 | 11 | k0 x1 |
| li1 | 2.405 | 8.16 | 8.64 | 16 | gin_l k0 x1 |
| li1 | 2.405 | 8.64 | 9.12 | 17 | k0 p0 x1 |
| li1 | 2.405 | 9.12 | 9.60 | 20 | k0 k1 x1 |
| li1 | 2.405 | 9.60 | 10.08 | 24 | k0 k1 p2 x1 |
| li1 | 2.405 | 10.08 | 10.56 | 2 | p2 x1 |
| li1 | 2.405 | 11.04 | 12.00 | 55 | k0 k1 p2 x2 |
| li1 | 2.405 | 12.00 | 12.48 | 20 | k0 p1 p2 x2 |
| li1 | 2.405 | 12.48 | 12.96 | 19 | k0 p1 x2 |
| li1 | 2.405 | 12.96 | 13.44 | 16 | k0 p2 x2 |
| li1 | 2.405 | 13.44 | 13.92 | 19 | k0 k2 x2 |
| li1 | 2.405 | 13.92 | 14.40 | 19 | k0 k2 p0 x2 |
| li1 | 2.405 | 14.40 | 15.36 | 37 | gin_l k0 k2 |
| li1 | 2.405 | 15.36 | 16.32 | 27 | k0 k2 |
| li1 | 2.775 | 0.00 | 0.48 | 2 | c0_l |
| li1 | 2.775 | 3.36 | 3.84 | 11 | c1_l x0 x1 |
| li1 | 2.775 | 7.68 | 8.16 | 12 | k0 x1 |
| li1 | 2.775 | 9.12 | 9.60 | 13 | k0 k1 |
| li1 | 2.775 | 10.08 | 10.56 | 18 | k0 k1 p2 |
| li1 | 2.775 | 11.04 | 11.52 | 31 | k0 k1 x2 |
| li1 | 2.775 | 14.88 | 15.36 | 15 | k0 k2 |
| li1 | 2.775 | 15.84 | 16.32 | 6 | k0 |
| mcon | 0.555 | 2.40 | 2.88 | 2 | ft |
| mcon | 0.555 | 4.32 | 5.28 | 3 | c2_l ft |
| mcon | 0.555 | 5.28 | 5.76 | 1 | c2_l |
| mcon | 0.555 | 15.36 | 15.84 | 1 | p0 |
| mcon | 0.925 | 3.84 | 4.32 | 1 | clk |
| mcon | 0.925 | 4.32 | 4.80 | 1 | c2_l |
| mcon | 1.295 | 8.16 | 8.64 | 2 | clk x0 |
| mcon | 1.295 | 9.12 | 9.60 | 2 | clk x1 |
| mcon | 1.295 | 15.84 | 16.32 | 1 | gin_l |
| mcon | 1.665 | 2.40 | 2.88 | 1 | clk |
| mcon | 1.665 | 3.36 | 3.84 | 1 | c1_l |
| mcon | 1.665 | 4.80 | 5.28 | 2 | x1 x2 |
| mcon | 1.665 | 6.24 | 6.72 | 1 | clk |
| mcon | 1.665 | 9.12 | 9.60 | 1 | p0 |
| mcon | 1.665 | 12.00 | 12.48 | 1 | p2 |
| mcon | 1.665 | 13.44 | 13.92 | 1 | p0 |
| mcon | 1.665 | 15.84 | 16.32 | 1 | k2 |
| mcon | 2.035 | 1.92 | 2.40 | 1 | c2_l |
| mcon | 2.035 | 2.88 | 3.36 | 1 | c2_l |
| mcon | 2.035 | 4.80 | 5.28 | 1 | c1_l |
| mcon | 2.035 | 6.72 | 7.20 | 2 | x0 x2 |
| mcon | 2.035 | 8.16 | 8.64 | 1 | gin_l |
| mcon | 2.035 | 10.08 | 10.56 | 1 | p2 x1 |
| mcon | 2.035 | 14.40 | 14.88 | 1 | gin_l |
| mcon | 2.405 | 3.36 | 4.32 | 4 | c1_l x1 |
| mcon | 2.405 | 13.44 | 13.92 | 1 | k2 |
| mcon | 2.405 | 15.36 | 15.84 | 1 | k2 |
| mcon | 2.405 | 15.84 | 16.32 | 1 | k0 |
| mcon | 2.775 | 7.68 | 8.16 | 1 | k0 |
| mcon | 2.775 | 9.12 | 9.60 | 1 | k1 |
| mcon | 2.775 | 11.04 | 11.52 | 4 | k1 x2 |
| mcon | 2.775 | 14.88 | 15.36 | 1 | k0 |
| met1 | 0.555 | 1.44 | 2.88 | 5 | c0_l ft |
| met1 | 0.555 | 3.36 | 3.84 | 2 | clk ft |
| met1 | 0.555 | 3.84 | 4.80 | 24 | c2_l clk ft |
| met1 | 0.555 | 4.80 | 5.28 | 32 | c2_l ft |
| met1 | 0.555 | 5.28 | 5.76 | 2 | c2_l |
| met1 | 0.555 | 6.24 | 6.72 | 10 | c2_l ft |
| met1 | 0.555 | 7.68 | 8.16 | 1 | clk ft |
| met1 | 0.555 | 8.16 | 8.64 | 8 | clk ft zin |
| met1 | 0.555 | 9.60 | 11.52 | 180 | clk x2 zin |
| met1 | 0.555 | 11.52 | 13.44 | 106 | x2 zin |
| met1 | 0.555 | 13.92 | 14.88 | 42 | gin_l zin |
| met1 | 0.555 | 15.36 | 15.84 | 12 | gin_l p0 |
| met1 | 0.925 | 1.44 | 2.88 | 5 | c0_l clk |
| met1 | 0.925 | 2.88 | 4.32 | 10 | c1_l clk |
| met1 | 0.925 | 4.32 | 4.80 | 13 | c2_l clk ft |
| met1 | 0.925 | 4.80 | 6.72 | 25 | c2_l ft |
| met1 | 0.925 | 6.72 | 7.20 | 1 | clk x2 |
| met1 | 0.925 | 7.68 | 9.12 | 37 | clk ft zin |
| met1 | 0.925 | 9.12 | 11.52 | 31 | clk ft |
| met1 | 0.925 | 12.48 | 12.96 | 3 | ft gin_l |
| met1 | 0.925 | 12.96 | 13.44 | 10 | ft gin_l p2 |
| met1 | 0.925 | 13.92 | 14.88 | 11 | gin_l zin |
| met1 | 0.925 | 14.88 | 15.84 | 40 | gin_l p0 |
| met1 | 1.295 | 1.44 | 1.92 | 2 | c0_l clk |
| met1 | 1.295 | 1.92 | 2.88 | 18 | c0_l c2_l clk |
| met1 | 1.295 | 2.88 | 4.32 | 26 | c1_l c2_l clk |
| met1 | 1.295 | 4.32 | 4.80 | 31 | c1_l c2_l clk x2 |
| met1 | 1.295 | 4.80 | 5.28 | 8 | c2_l clk |
| met1 | 1.295 | 5.76 | 6.24 | 6 | c2_l clk |
| met1 | 1.295 | 6.72 | 7.20 | 3 | clk x2 |
| met1 | 1.295 | 7.20 | 8.64 | 21 | clk x0 |
| met1 | 1.295 | 8.64 | 9.60 | 60 | clk gin_l p0 x1 |
| met1 | 1.295 | 9.60 | 11.52 | 24 | clk gin_l |
| met1 | 1.295 | 11.52 | 13.44 | 18 | gin_l p2 |
| met1 | 1.295 | 13.44 | 14.88 | 12 | p0 |
| met1 | 1.295 | 15.36 | 16.32 | 12 | gin_l k2 |
| met1 | 1.665 | 0.48 | 0.96 | 11 | c0_l x0 |
| met1 | 1.665 | 1.44 | 1.92 | 6 | c0_l clk |
| met1 | 1.665 | 1.92 | 2.40 | 4 | c2_l |
| met1 | 1.665 | 2.40 | 2.88 | 2 | clk |
| met1 | 1.665 | 2.88 | 3.36 | 2 | c2_l |
| met1 | 1.665 | 3.36 | 3.84 | 7 | c1_l c2_l |
| met1 | 1.665 | 3.84 | 4.32 | 3 | c2_l clk |
| met1 | 1.665 | 4.32 | 4.80 | 15 | c1_l c2_l clk x2 |
| met1 | 1.665 | 4.80 | 5.28 | 40 | c1_l clk x1 x2 |
| met1 | 1.665 | 5.28 | 5.76 | 15 | c1_l x1 x2 |
| met1 | 1.665 | 5.76 | 6.72 | 3 | clk |
| met1 | 1.665 | 6.72 | 7.20 | 7 | clk x0 x2 |
| met1 | 1.665 | 7.20 | 7.68 | 2 | clk x0 |
| met1 | 1.665 | 8.16 | 9.12 | 15 | clk gin_l p0 |
| met1 | 1.665 | 9.12 | 9.60 | 36 | clk k1 p0 x1 |
| met1 | 1.665 | 9.60 | 10.08 | 8 | clk p0 |
| met1 | 1.665 | 11.52 | 12.00 | 7 | p0 p2 |
| met1 | 1.665 | 12.00 | 12.48 | 29 | k1 p0 p1 p2 |
| met1 | 1.665 | 12.48 | 13.92 | 26 | p0 p2 |
| met1 | 1.665 | 13.92 | 14.88 | 15 | gin_l p0 x2 |
| met1 | 1.665 | 14.88 | 15.36 | 1 | gin_l k0 |
| met1 | 1.665 | 15.36 | 15.84 | 11 | gin_l k0 k2 |
| met1 | 1.665 | 15.84 | 16.32 | 3 | gin_l k2 |
| met1 | 2.035 | 0.00 | 1.44 | 56 | c0_l x0 |
| met1 | 2.035 | 1.44 | 1.92 | 2 | c0_l clk |
| met1 | 2.035 | 1.92 | 2.40 | 2 | c2_l |
| met1 | 2.035 | 2.40 | 2.88 | 2 | clk |
| met1 | 2.035 | 2.88 | 3.36 | 1 | c2_l |
| met1 | 2.035 | 3.36 | 3.84 | 13 | c1_l c2_l x1 |
| met1 | 2.035 | 3.84 | 4.80 | 26 | c1_l c2_l |
| met1 | 2.035 | 4.80 | 5.28 | 19 | c1_l c2_l x1 |
| met1 | 2.035 | 5.28 | 5.76 | 4 | c1_l x2 |
| met1 | 2.035 | 5.76 | 6.24 | 5 | c1_l clk x2 |
| met1 | 2.035 | 6.24 | 6.72 | 1 | clk x2 |
| met1 | 2.035 | 6.72 | 7.68 | 23 | clk x0 x2 |
| met1 | 2.035 | 8.16 | 8.64 | 2 | gin_l |
| met1 | 2.035 | 8.64 | 9.12 | 10 | k1 p0 x1 |
| met1 | 2.035 | 9.12 | 9.60 | 11 | k1 p0 p2 x1 |
| met1 | 2.035 | 9.60 | 10.08 | 22 | k1 p2 x1 |
| met1 | 2.035 | 10.08 | 10.56 | 25 | p2 x1 |
| met1 | 2.035 | 10.56 | 11.52 | 8 | k1 p2 |
| met1 | 2.035 | 11.52 | 12.48 | 11 | k1 p1 p2 |
| met1 | 2.035 | 12.48 | 12.96 | 26 | k0 p1 p2 x2 |
| met1 | 2.035 | 12.96 | 13.44 | 18 | k2 p0 p1 p2 x2 |
| met1 | 2.035 | 13.44 | 13.92 | 17 | k2 p0 p2 x2 |
| met1 | 2.035 | 13.92 | 14.40 | 13 | k2 p0 x2 |
| met1 | 2.035 | 14.40 | 15.36 | 12 | gin_l k0 |
| met1 | 2.035 | 15.36 | 15.84 | 10 | k0 k2 |
| met1 | 2.405 | 0.00 | 0.48 | 1 | c0_l |
| met1 | 2.405 | 1.44 | 1.92 | 6 | c0_l c2_l clk |
| met1 | 2.405 | 1.92 | 2.88 | 3 | c2_l clk |
| met1 | 2.405 | 3.36 | 5.28 | 48 | c1_l c2_l x1 |
| met1 | 2.405 | 5.28 | 6.24 | 11 | c1_l x1 |
| met1 | 2.405 | 7.20 | 7.68 | 6 | k0 x1 |
| met1 | 2.405 | 7.68 | 8.16 | 6 | gin_l k0 x1 |
| met1 | 2.405 | 8.16 | 8.64 | 14 | gin_l k0 p0 x1 |
| met1 | 2.405 | 8.64 | 9.12 | 10 | gin_l p0 x1 |
| met1 | 2.405 | 9.12 | 10.08 | 24 | k0 k1 p2 |
| met1 | 2.405 | 10.08 | 10.56 | 6 | k0 p2 |
| met1 | 2.405 | 10.56 | 11.52 | 15 | k0 k1 |
| met1 | 2.405 | 11.52 | 12.00 | 9 | k0 k1 p1 |
| met1 | 2.405 | 12.00 | 12.48 | 16 | k0 k1 p1 x2 |
| met1 | 2.405 | 12.48 | 12.96 | 35 | k0 p1 p2 x2 |
| met1 | 2.405 | 12.96 | 13.44 | 6 | k0 p1 p2 |
| met1 | 2.405 | 13.44 | 13.92 | 4 | k2 p0 |
| met1 | 2.405 | 13.92 | 14.40 | 12 | gin_l k2 p0 |
| met1 | 2.405 | 14.40 | 14.88 | 14 | gin_l k0 k2 p0 |
| met1 | 2.405 | 14.88 | 15.36 | 13 | gin_l k0 k2 |
| met1 | 2.405 | 15.36 | 16.32 | 13 | k0 k2 |
| met1 | 2.775 | 2.88 | 4.32 | 14 | c1_l x0 |
| met1 | 2.775 | 7.68 | 8.16 | 5 | gin_l k0 |
| met1 | 2.775 | 8.16 | 8.64 | 9 | gin_l k0 p0 |
| met1 | 2.775 | 8.64 | 9.12 | 10 | gin_l k0 k1 p0 |
| met1 | 2.775 | 9.12 | 9.60 | 30 | k0 k1 p0 p2 |
| met1 | 2.775 | 9.60 | 10.08 | 19 | k0 k1 p2 |
| met1 | 2.775 | 10.08 | 10.56 | 6 | k1 p2 |
| met1 | 2.775 | 10.56 | 11.52 | 33 | k1 x2 |
| met1 | 2.775 | 11.52 | 12.48 | 20 | k1 p1 x2 |
| met1 | 2.775 | 12.48 | 12.96 | 2 | p1 x2 |
| met1 | 2.775 | 12.96 | 13.44 | 7 | k0 k2 p1 p2 |
| met1 | 2.775 | 13.44 | 13.92 | 7 | k0 k2 p0 p2 |
| met1 | 2.775 | 13.92 | 14.40 | 7 | gin_l k0 k2 p0 |
| met1 | 2.775 | 14.40 | 14.88 | 8 | gin_l k0 p0 |
| met1 | 2.775 | 14.88 | 15.36 | 11 | gin_l k0 k2 |
| met1 | 2.775 | 15.36 | 15.84 | 16 | k0 k2 |
| met1 | 2.775 | 15.84 | 16.32 | 2 | k0 |

### amrail__manchester3or_d1_h

amrail__manchester3or_d1_h: no packing/routing up to 42 sites (21 pack unsat 0.0 s; 21 pack joined unsat 0.0 s; 21 pack staggered unsat 0.0 s; 21 pack middle unsat 0.0 s; 22 pack unsat 0.0 s; 22 pack joined unsat 0.0 s; 22 pack staggered unsat 0.0 s; 22 pack middle unsat 0.0 s; 23 pack unsat 0.0 s; 23 pack joined unsat 0.0 s; 23 pack staggered unsat 0.0 s; 23 pack middle unsat 0.0 s; 24 pack unsat 0.0 s; 24 pack joined unsat 0.0 s; 24 pack staggered unsat 0.0 s; 24 pack middle unsat 0.0 s; 25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 pack staggered unsat 0.0 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 pack joined unsat 0.0 s; 27 pack staggered unsat 0.0 s; 27 pack middle unsat 0.0 s; 28 pack unsat 0.0 s; 28 pack joined unsat 0.0 s; 28 pack staggered unsat 0.0 s; 28 pack middle unsat 0.0 s; 29 pack unsat 0.0 s; 29 pack joined unsat 0.0 s; 29 pack staggered unsat 0.0 s; 29 pack middle unsat 0.0 s; 30 pack unsat 0.0 s; 30 pack joined unsat 0.0 s; 30 pack staggered unsat 0.0 s; 30 pack middle unsat 0.0 s; 31 pack unsat 0.0 s; 31 pack joined unsat 0.0 s; 31 pack staggered unsat 0.0 s; 31 pack middle unsat 0.0 s; 32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 pack joined unsat 0.0 s; 33 pack staggered unsat 0.0 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 pack joined unsat 0.0 s; 34 pack staggered unsat 0.0 s; 34 pack middle unsat 0.0 s; 35 pack unsat 0.0 s; 35 pack joined unsat 0.0 s; 35 pack staggered unsat 0.0 s; 35 pack middle unsat 0.0 s; 36 pack unsat 0.0 s; 36 pack joined unsat 0.0 s; 36 pack staggered unsat 0.0 s; 36 pack middle unsat 0.0 s; 37 pack unsat 0.0 s; 37 pack joined unsat 0.0 s; 37 pack staggered unsat 0.0 s; 37 pack middle unsat 0.0 s; 38 pack unsat 0.0 s; 38 pack joined unsat 0.0 s; 38 pack staggered unsat 0.0 s; 38 pack middle unsat 0.0 s; 39 pack unsat 0.0 s; 39 pack joined unsat 0.0 s; 39 pack staggered unsat 0.0 s; 39 pack middle unsat 0.0 s; 40 pack unsat 0.0 s; 40 pack joined unsat 0.0 s; 40 pack staggered unsat 0.0 s; 40 pack middle unsat 0.0 s; 41 pack unsat 0.0 s; 41 pack joined unsat 0.0 s; 41 pack staggered unsat 0.0 s; 41 pack middle unsat 0.0 s; 42 pack unsat 0.0 s; 42 pack joined unsat 0.0 s; 42 pack staggered unsat 0.0 s; 42 pack middle unsat 0.0 s)
why the last packing tried found nothing: nets that join the two rows cannot each cross the gate-contact line in a gap of their own; left without one: c0_h (between x0 and x2 (gap 15))

### amrail__manchester3or_d1_h_s2

amrail__manchester3or_d1_h_s2: no packing/routing up to 37 sites (32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 route joined unknown 44.8 s; 33 route staggered unknown 45.9 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 route joined unknown 35.5 s; 34 route staggered unknown 45.8 s; 34 pack middle unsat 0.0 s; 35 route unknown 53.3 s; 35 route joined unknown 41.8 s; 35 route staggered unknown 49.6 s; 36 route unknown 37.5 s; 36 route joined unknown 32.5 s; 36 route staggered unknown 37.6 s; 37 route unknown 35.2 s; 37 route joined unknown 33.5 s; 37 route staggered unknown 59.3 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 2376 conflicts left after 60 rounds; after pins: 1810 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.96 | 19 | g0 zin |
| li1 | 0.555 | 1.44 | 1.92 | 38 | c1_h ft x0 zin |
| li1 | 0.555 | 3.84 | 4.32 | 5 | c1_h x1 |
| li1 | 0.555 | 4.80 | 5.28 | 4 | c0_h x0 |
| li1 | 0.555 | 6.72 | 7.20 | 23 | c0_h c2_h zin |
| li1 | 0.555 | 8.64 | 9.12 | 53 | c0_h ft zin |
| li1 | 0.555 | 9.60 | 10.08 | 7 | x0 zin |
| li1 | 0.555 | 10.08 | 11.04 | 2 | ft zin |
| li1 | 0.555 | 11.52 | 12.00 | 10 | ft x1 |
| li1 | 0.555 | 12.00 | 12.48 | 40 | clk ft x1 |
| li1 | 0.555 | 13.92 | 14.40 | 6 | ft x1 |
| li1 | 0.555 | 14.40 | 14.88 | 23 | ft x1 x2 |
| li1 | 0.555 | 14.88 | 16.80 | 37 | ft x2 |
| li1 | 0.925 | 1.44 | 1.92 | 32 | c1_h ft x0 zin |
| li1 | 0.925 | 3.36 | 4.32 | 30 | c1_h x1 |
| li1 | 0.925 | 4.80 | 5.28 | 62 | c0_h x0 x1 zin |
| li1 | 0.925 | 5.76 | 6.24 | 21 | c0_h clk x1 zin |
| li1 | 0.925 | 6.24 | 6.72 | 21 | c0_h c2_h x1 zin |
| li1 | 0.925 | 8.64 | 9.12 | 46 | c0_h ft x1 zin |
| li1 | 0.925 | 9.60 | 10.08 | 21 | x0 zin |
| li1 | 0.925 | 10.08 | 10.56 | 19 | clk x0 |
| li1 | 0.925 | 10.56 | 11.52 | 86 | clk ft x0 x1 zin |
| li1 | 0.925 | 11.52 | 12.00 | 58 | clk ft g1 x0 x1 zin |
| li1 | 0.925 | 12.00 | 12.48 | 49 | clk x0 x1 zin |
| li1 | 0.925 | 12.48 | 12.96 | 67 | clk g1 x0 x1 zin |
| li1 | 0.925 | 12.96 | 13.44 | 42 | clk x0 x1 zin |
| li1 | 0.925 | 13.92 | 14.40 | 8 | g1 x0 x1 |
| li1 | 0.925 | 14.40 | 14.88 | 1 | x0 x1 |
| li1 | 0.925 | 15.36 | 16.32 | 2 | ft x1 |
| li1 | 1.295 | 0.48 | 0.96 | 10 | g0 ginb_h |
| li1 | 1.295 | 0.96 | 1.44 | 6 | gina_h x0 |
| li1 | 1.295 | 3.84 | 4.32 | 5 | c1_h x1 |
| li1 | 1.295 | 4.80 | 5.28 | 25 | c0_h clk x1 |
| li1 | 1.295 | 5.28 | 5.76 | 3 | c0_h x0 |
| li1 | 1.295 | 5.76 | 6.24 | 28 | c0_h clk x0 x1 |
| li1 | 1.295 | 6.24 | 6.72 | 21 | c0_h c2_h clk x1 |
| li1 | 1.295 | 8.64 | 9.12 | 9 | clk ft |
| li1 | 1.295 | 9.12 | 9.60 | 24 | c0_h clk x1 x2 zin |
| li1 | 1.295 | 10.08 | 10.56 | 20 | clk x0 x1 |
| li1 | 1.295 | 10.56 | 11.04 | 6 | clk x0 |
| li1 | 1.295 | 11.52 | 12.00 | 34 | g1 x1 |
| li1 | 1.295 | 12.00 | 12.48 | 12 | g1 x0 x1 |
| li1 | 1.295 | 12.48 | 12.96 | 14 | g1 x0 |
| li1 | 1.295 | 13.44 | 14.40 | 20 | g1 x0 |
| li1 | 1.295 | 16.80 | 17.28 | 4 | clk x2 |
| li1 | 1.665 | 0.48 | 0.96 | 8 | gina_h ginb_h |
| li1 | 1.665 | 0.96 | 1.44 | 7 | gina_h |
| li1 | 1.665 | 1.92 | 2.40 | 28 | c1_h clk ft gina_h x1 |
| li1 | 1.665 | 2.40 | 3.36 | 51 | c1_h clk ft x1 |
| li1 | 1.665 | 3.36 | 3.84 | 24 | c1_h clk ft |
| li1 | 1.665 | 3.84 | 4.32 | 26 | c1_h clk ft x1 |
| li1 | 1.665 | 4.32 | 4.80 | 19 | clk ft x1 |
| li1 | 1.665 | 4.80 | 5.28 | 19 | c0_h gina_h x0 |
| li1 | 1.665 | 5.28 | 5.76 | 12 | c0_h clk x0 |
| li1 | 1.665 | 5.76 | 6.24 | 38 | clk ft gina_h x0 x1 |
| li1 | 1.665 | 6.24 | 6.72 | 5 | x0 x2 |
| li1 | 1.665 | 7.20 | 7.68 | 4 | clk x2 |
| li1 | 1.665 | 7.68 | 8.16 | 73 | c2_h clk gina_h x0 x1 x2 |
| li1 | 1.665 | 8.16 | 9.12 | 91 | clk ft gina_h x1 x2 |
| li1 | 1.665 | 9.12 | 9.60 | 24 | clk x1 x2 |
| li1 | 1.665 | 9.60 | 10.08 | 38 | clk gina_h x0 x1 x2 |
| li1 | 1.665 | 10.08 | 11.04 | 11 | clk x1 |
| li1 | 1.665 | 11.04 | 11.52 | 7 | g1 p0 x1 |
| li1 | 1.665 | 11.52 | 12.00 | 9 | g1 x1 |
| li1 | 1.665 | 12.00 | 14.40 | 99 | p0 p1 x0 x2 |
| li1 | 1.665 | 14.88 | 15.36 | 12 | p2 x2 |
| li1 | 1.665 | 16.32 | 16.80 | 5 | g2 |
| li1 | 1.665 | 16.80 | 17.28 | 22 | clk x2 |
| li1 | 2.035 | 1.92 | 2.40 | 40 | ft gina_h ginb_h x1 |
| li1 | 2.035 | 2.40 | 2.88 | 16 | gina_h x1 |
| li1 | 2.035 | 2.88 | 3.36 | 24 | ft gina_h ginb_h x1 |
| li1 | 2.035 | 3.36 | 4.32 | 122 | c1_h ft gina_h ginb_h |
| li1 | 2.035 | 4.32 | 4.80 | 21 | c0_h clk ft gina_h ginb_h |
| li1 | 2.035 | 4.80 | 5.28 | 38 | c0_h gina_h |
| li1 | 2.035 | 5.28 | 5.76 | 46 | c0_h clk ft gina_h ginb_h x0 |
| li1 | 2.035 | 5.76 | 6.24 | 33 | clk ft gina_h ginb_h x0 x2 |
| li1 | 2.035 | 6.24 | 6.72 | 21 | x0 x2 |
| li1 | 2.035 | 6.72 | 7.20 | 2 | c2_h x0 |
| li1 | 2.035 | 7.20 | 7.68 | 62 | c2_h g0 x0 x2 |
| li1 | 2.035 | 7.68 | 8.16 | 56 | c2_h ft x0 x2 |
| li1 | 2.035 | 8.16 | 8.64 | 53 | ft gina_h x0 x2 |
| li1 | 2.035 | 8.64 | 9.12 | 61 | ft gina_h x0 |
| li1 | 2.035 | 9.12 | 9.60 | 45 | clk g0 gina_h x0 x2 |
| li1 | 2.035 | 9.60 | 10.08 | 8 | gina_h x0 |
| li1 | 2.035 | 10.56 | 11.04 | 32 | clk g0 p0 x1 x2 |
| li1 | 2.035 | 11.04 | 11.52 | 47 | g0 p0 x1 x2 |
| li1 | 2.035 | 12.00 | 12.48 | 21 | g0 p0 p1 x2 |
| li1 | 2.035 | 12.96 | 13.44 | 22 | g0 p0 x2 |
| li1 | 2.035 | 13.92 | 14.40 | 16 | p0 p1 x2 |
| li1 | 2.035 | 14.88 | 15.36 | 7 | p2 |
| li1 | 2.035 | 16.32 | 16.80 | 7 | g2 |
| li1 | 2.035 | 17.28 | 17.76 | 5 | p0 |
| li1 | 2.405 | 1.92 | 2.40 | 2 | gina_h x1 |
| li1 | 2.405 | 2.40 | 2.88 | 23 | g0 gina_h ginb_h x1 |
| li1 | 2.405 | 3.84 | 4.32 | 29 | c1_h ft g0 ginb_h |
| li1 | 2.405 | 4.80 | 5.28 | 4 | c0_h gina_h |
| li1 | 2.405 | 7.20 | 7.68 | 4 | c2_h g0 |
| li1 | 2.405 | 8.16 | 8.64 | 4 | ft x0 |
| li1 | 2.405 | 10.08 | 10.56 | 34 | clk g0 ginb_h p0 x2 |
| li1 | 2.405 | 12.00 | 12.48 | 21 | g0 ginb_h p0 p1 |
| li1 | 2.405 | 12.48 | 12.96 | 18 | g0 ginb_h p0 |
| li1 | 2.405 | 12.96 | 13.92 | 26 | g0 p0 |
| li1 | 2.405 | 13.92 | 14.40 | 11 | p0 p1 |
| li1 | 2.405 | 14.40 | 15.36 | 28 | p0 p2 |
| li1 | 2.405 | 15.84 | 16.80 | 24 | g2 p0 |
| li1 | 2.775 | 2.40 | 2.88 | 15 | g0 ginb_h |
| li1 | 2.775 | 3.84 | 4.32 | 19 | g0 ginb_h |
| li1 | 2.775 | 4.80 | 5.28 | 18 | g0 gina_h ginb_h |
| li1 | 2.775 | 7.20 | 7.68 | 31 | ft g0 ginb_h |
| li1 | 2.775 | 9.12 | 10.08 | 27 | g0 ginb_h |
| li1 | 2.775 | 12.48 | 12.96 | 12 | g0 ginb_h |
| mcon | 0.555 | 0.48 | 0.96 | 1 | g0 |
| mcon | 0.555 | 3.36 | 3.84 | 2 | x1 |
| mcon | 0.555 | 8.64 | 9.12 | 1 | c0_h ft |
| mcon | 0.555 | 14.40 | 14.88 | 2 | ft x1 |
| mcon | 0.925 | 1.44 | 1.92 | 1 | c1_h |
| mcon | 0.925 | 4.80 | 5.28 | 4 | c0_h |
| mcon | 0.925 | 8.64 | 9.12 | 1 | c0_h |
| mcon | 0.925 | 9.60 | 10.08 | 2 | x0 zin |
| mcon | 0.925 | 12.96 | 13.44 | 2 | clk zin |
| mcon | 0.925 | 13.44 | 13.92 | 1 | clk |
| mcon | 1.295 | 0.48 | 0.96 | 1 | ginb_h |
| mcon | 1.295 | 3.84 | 4.32 | 2 | c1_h x1 |
| mcon | 1.665 | 0.96 | 1.44 | 1 | gina_h |
| mcon | 1.665 | 4.32 | 4.80 | 1 | clk |
| mcon | 1.665 | 5.76 | 6.24 | 1 | clk |
| mcon | 1.665 | 7.68 | 8.16 | 1 | clk |
| mcon | 1.665 | 8.64 | 9.12 | 1 | clk ft |
| mcon | 1.665 | 9.12 | 9.60 | 1 | clk |
| mcon | 1.665 | 10.08 | 10.56 | 1 | clk x1 |
| mcon | 1.665 | 14.88 | 15.36 | 1 | p2 |
| mcon | 1.665 | 16.32 | 16.80 | 1 | g2 |
| mcon | 2.035 | 1.92 | 2.40 | 1 | gina_h |
| mcon | 2.035 | 2.40 | 2.88 | 1 | gina_h x1 |
| mcon | 2.035 | 3.84 | 4.32 | 2 | c1_h gina_h |
| mcon | 2.035 | 5.76 | 6.24 | 1 | gina_h |
| mcon | 2.035 | 10.56 | 11.52 | 2 | p0 |
| mcon | 2.035 | 12.96 | 13.44 | 1 | p0 |
| mcon | 2.035 | 17.28 | 17.76 | 1 | p0 |
| mcon | 2.405 | 10.08 | 10.56 | 1 | p0 |
| mcon | 2.405 | 13.44 | 13.92 | 1 | g0 |
| mcon | 2.405 | 14.88 | 15.36 | 2 | p2 |
| mcon | 2.405 | 16.32 | 16.80 | 2 | g2 |
| mcon | 2.775 | 1.92 | 2.88 | 2 | g0 |
| mcon | 2.775 | 3.36 | 4.32 | 4 | g0 |
| mcon | 2.775 | 7.20 | 7.68 | 1 | g0 |
| mcon | 2.775 | 9.12 | 10.08 | 2 | ginb_h |
| mcon | 2.775 | 12.48 | 12.96 | 1 | ginb_h |
| met1 | 0.555 | 0.48 | 0.96 | 3 | g0 ginb_h |
| met1 | 0.555 | 0.96 | 2.40 | 18 | c1_h zin |
| met1 | 0.555 | 2.88 | 3.84 | 85 | x1 zin |
| met1 | 0.555 | 3.84 | 4.32 | 19 | x0 x1 zin |
| met1 | 0.555 | 4.32 | 5.28 | 75 | c0_h x0 zin |
| met1 | 0.555 | 5.28 | 5.76 | 3 | clk zin |
| met1 | 0.555 | 5.76 | 6.24 | 7 | c2_h clk zin |
| met1 | 0.555 | 6.24 | 7.68 | 15 | c2_h zin |
| met1 | 0.555 | 8.16 | 9.12 | 52 | c0_h ft zin |
| met1 | 0.555 | 10.08 | 12.00 | 23 | clk ft |
| met1 | 0.555 | 12.00 | 13.92 | 22 | clk x1 |
| met1 | 0.555 | 13.92 | 14.88 | 8 | ft x1 |
| met1 | 0.925 | 0.00 | 0.96 | 8 | g0 ginb_h |
| met1 | 0.925 | 0.96 | 1.92 | 51 | c1_h gina_h x0 |
| met1 | 0.925 | 1.92 | 2.40 | 8 | c1_h x0 |
| met1 | 0.925 | 2.40 | 2.88 | 54 | c1_h clk x0 x1 |
| met1 | 0.925 | 2.88 | 3.84 | 49 | x0 x1 |
| met1 | 0.925 | 4.80 | 5.28 | 12 | c0_h |
| met1 | 0.925 | 5.28 | 5.76 | 6 | c0_h clk |
| met1 | 0.925 | 5.76 | 6.24 | 14 | c0_h c2_h clk |
| met1 | 0.925 | 6.24 | 6.72 | 13 | c0_h c2_h |
| met1 | 0.925 | 6.72 | 7.20 | 51 | c0_h c2_h x1 |
| met1 | 0.925 | 7.20 | 7.68 | 10 | c0_h c2_h |
| met1 | 0.925 | 8.16 | 9.12 | 55 | c0_h zin |
| met1 | 0.925 | 9.12 | 9.60 | 6 | c0_h x0 zin |
| met1 | 0.925 | 9.60 | 10.08 | 50 | c0_h gina_h x0 x1 zin |
| met1 | 0.925 | 10.08 | 10.56 | 6 | clk x0 zin |
| met1 | 0.925 | 10.56 | 13.44 | 41 | clk zin |
| met1 | 0.925 | 13.44 | 13.92 | 2 | clk |
| met1 | 0.925 | 17.28 | 17.76 | 1 | clk |
| met1 | 1.295 | 0.00 | 0.48 | 4 | g0 ginb_h |
| met1 | 1.295 | 0.48 | 0.96 | 14 | g0 gina_h ginb_h |
| met1 | 1.295 | 1.44 | 2.40 | 18 | c1_h clk |
| met1 | 1.295 | 2.40 | 2.88 | 54 | c1_h clk ft gina_h x1 |
| met1 | 1.295 | 2.88 | 3.36 | 17 | c1_h clk x1 |
| met1 | 1.295 | 3.36 | 3.84 | 7 | c1_h clk gina_h |
| met1 | 1.295 | 3.84 | 4.32 | 16 | c1_h clk gina_h x1 |
| met1 | 1.295 | 4.32 | 4.80 | 9 | c0_h c1_h clk x1 |
| met1 | 1.295 | 4.80 | 5.28 | 18 | c0_h clk x1 |
| met1 | 1.295 | 5.28 | 5.76 | 9 | clk x1 |
| met1 | 1.295 | 5.76 | 6.24 | 18 | c2_h clk x1 |
| met1 | 1.295 | 6.24 | 7.20 | 65 | c2_h x1 |
| met1 | 1.295 | 7.20 | 8.16 | 172 | c2_h clk x1 |
| met1 | 1.295 | 8.16 | 9.12 | 34 | c0_h clk x1 |
| met1 | 1.295 | 9.12 | 10.08 | 81 | c0_h clk gina_h x0 x1 |
| met1 | 1.295 | 10.08 | 10.56 | 31 | clk gina_h p0 x0 x1 |
| met1 | 1.295 | 10.56 | 11.04 | 23 | clk x0 x1 |
| met1 | 1.295 | 11.04 | 11.52 | 9 | clk x0 |
| met1 | 1.295 | 11.52 | 13.92 | 56 | clk p1 x0 |
| met1 | 1.295 | 13.92 | 14.40 | 2 | p1 x0 |
| met1 | 1.295 | 14.40 | 15.84 | 7 | p2 x2 |
| met1 | 1.295 | 17.28 | 17.76 | 1 | clk |
| met1 | 1.665 | 0.48 | 0.96 | 4 | gina_h ginb_h |
| met1 | 1.665 | 0.96 | 1.44 | 4 | gina_h |
| met1 | 1.665 | 1.44 | 2.40 | 21 | clk ft gina_h |
| met1 | 1.665 | 2.40 | 3.36 | 65 | clk ft gina_h x1 |
| met1 | 1.665 | 3.36 | 3.84 | 27 | c1_h clk gina_h |
| met1 | 1.665 | 3.84 | 4.32 | 23 | c1_h clk ft gina_h |
| met1 | 1.665 | 4.32 | 5.28 | 21 | c0_h clk gina_h |
| met1 | 1.665 | 5.28 | 5.76 | 15 | clk gina_h |
| met1 | 1.665 | 5.76 | 6.24 | 15 | c2_h clk gina_h |
| met1 | 1.665 | 6.24 | 7.20 | 7 | c2_h clk |
| met1 | 1.665 | 7.20 | 8.16 | 118 | c2_h clk gina_h x2 |
| met1 | 1.665 | 8.16 | 8.64 | 19 | clk ft x2 |
| met1 | 1.665 | 8.64 | 9.12 | 57 | c0_h clk ft gina_h x2 |
| met1 | 1.665 | 9.12 | 9.60 | 29 | c0_h clk gina_h x0 x2 |
| met1 | 1.665 | 9.60 | 10.08 | 78 | c0_h clk gina_h x0 x1 x2 |
| met1 | 1.665 | 10.08 | 10.56 | 38 | clk gina_h p0 x0 x1 x2 |
| met1 | 1.665 | 10.56 | 11.52 | 16 | p0 x2 |
| met1 | 1.665 | 11.52 | 12.00 | 4 | p0 p1 x2 |
| met1 | 1.665 | 12.00 | 12.48 | 9 | p1 x2 |
| met1 | 1.665 | 12.48 | 13.92 | 31 | p0 p1 x2 |
| met1 | 1.665 | 13.92 | 14.88 | 14 | p1 x2 |
| met1 | 1.665 | 14.88 | 15.36 | 5 | p2 |
| met1 | 1.665 | 16.32 | 16.80 | 5 | g2 |
| met1 | 2.035 | 0.48 | 0.96 | 2 | gina_h ginb_h |
| met1 | 2.035 | 0.96 | 1.44 | 2 | gina_h |
| met1 | 2.035 | 1.44 | 2.40 | 10 | clk gina_h |
| met1 | 2.035 | 2.40 | 3.36 | 51 | clk ft gina_h x1 |
| met1 | 2.035 | 3.36 | 4.80 | 105 | c1_h clk ft gina_h |
| met1 | 2.035 | 4.80 | 5.28 | 8 | clk ft gina_h |
| met1 | 2.035 | 5.28 | 5.76 | 27 | clk ft gina_h ginb_h |
| met1 | 2.035 | 5.76 | 6.24 | 14 | clk ft gina_h |
| met1 | 2.035 | 6.72 | 7.20 | 2 | c2_h gina_h |
| met1 | 2.035 | 7.20 | 7.68 | 38 | c2_h clk gina_h x2 |
| met1 | 2.035 | 7.68 | 8.16 | 62 | c2_h clk ft gina_h x2 |
| met1 | 2.035 | 8.16 | 8.64 | 70 | clk ft gina_h x2 |
| met1 | 2.035 | 8.64 | 9.12 | 51 | clk ft gina_h |
| met1 | 2.035 | 9.12 | 9.60 | 11 | clk gina_h x0 x2 |
| met1 | 2.035 | 9.60 | 10.56 | 90 | clk gina_h p0 x0 x2 |
| met1 | 2.035 | 10.56 | 11.04 | 51 | clk g0 p0 x2 |
| met1 | 2.035 | 11.04 | 11.52 | 5 | p0 x2 |
| met1 | 2.035 | 11.52 | 12.00 | 5 | p0 p1 |
| met1 | 2.035 | 12.00 | 12.96 | 31 | ginb_h p0 p1 |
| met1 | 2.035 | 12.96 | 13.44 | 18 | g0 ginb_h p0 p1 |
| met1 | 2.035 | 13.44 | 13.92 | 17 | g0 p0 p1 |
| met1 | 2.035 | 13.92 | 14.40 | 17 | g0 p0 p1 p2 |
| met1 | 2.035 | 14.40 | 14.88 | 8 | p0 p1 p2 |
| met1 | 2.035 | 14.88 | 15.36 | 6 | p2 |
| met1 | 2.035 | 16.32 | 16.80 | 6 | g2 |
| met1 | 2.035 | 17.28 | 17.76 | 2 | p0 |
| met1 | 2.405 | 1.44 | 1.92 | 3 | gina_h ginb_h |
| met1 | 2.405 | 1.92 | 2.88 | 29 | g0 gina_h ginb_h |
| met1 | 2.405 | 2.88 | 3.36 | 7 | gina_h ginb_h |
| met1 | 2.405 | 3.36 | 4.80 | 60 | c1_h g0 gina_h ginb_h |
| met1 | 2.405 | 4.80 | 5.28 | 17 | ft gina_h ginb_h |
| met1 | 2.405 | 5.28 | 5.76 | 55 | ft g0 gina_h ginb_h |
| met1 | 2.405 | 5.76 | 6.24 | 10 | ft gina_h ginb_h |
| met1 | 2.405 | 6.72 | 7.68 | 68 | g0 ginb_h |
| met1 | 2.405 | 7.68 | 8.16 | 92 | ft g0 ginb_h |
| met1 | 2.405 | 8.16 | 8.64 | 11 | g0 ginb_h |
| met1 | 2.405 | 8.64 | 9.60 | 11 | g0 gina_h ginb_h |
| met1 | 2.405 | 9.60 | 10.08 | 19 | g0 gina_h ginb_h p0 |
| met1 | 2.405 | 10.08 | 10.56 | 52 | g0 ginb_h p0 |
| met1 | 2.405 | 10.56 | 11.52 | 79 | g0 p0 |
| met1 | 2.405 | 11.52 | 12.00 | 4 | g0 p0 p1 |
| met1 | 2.405 | 12.00 | 12.48 | 10 | g0 ginb_h p1 |
| met1 | 2.405 | 12.48 | 12.96 | 14 | g0 ginb_h p0 p1 |
| met1 | 2.405 | 12.96 | 13.44 | 13 | g0 ginb_h p0 |
| met1 | 2.405 | 13.44 | 13.92 | 7 | g0 p0 |
| met1 | 2.405 | 14.40 | 14.88 | 6 | p0 p1 p2 |
| met1 | 2.405 | 14.88 | 15.36 | 8 | p2 |
| met1 | 2.405 | 16.32 | 16.80 | 8 | g2 |
| met1 | 2.405 | 17.28 | 17.76 | 2 | p0 |
| met1 | 2.775 | 1.92 | 2.88 | 8 | g0 gina_h |
| met1 | 2.775 | 3.36 | 4.32 | 8 | c1_h g0 |
| met1 | 2.775 | 4.32 | 4.80 | 5 | c1_h g0 gina_h |
| met1 | 2.775 | 4.80 | 5.28 | 11 | ft g0 gina_h |
| met1 | 2.775 | 5.28 | 7.20 | 177 | ft g0 |
| met1 | 2.775 | 7.20 | 8.16 | 130 | ft g0 ginb_h |
| met1 | 2.775 | 8.16 | 9.12 | 67 | ft ginb_h |
| met1 | 2.775 | 9.12 | 9.60 | 1 | ginb_h |
| met1 | 2.775 | 9.60 | 11.04 | 14 | ginb_h p0 |
| met1 | 2.775 | 11.52 | 12.96 | 15 | ginb_h p1 |
| met1 | 2.775 | 14.40 | 14.88 | 7 | p0 p1 p2 |
| met1 | 2.775 | 14.88 | 15.36 | 6 | p0 p2 |
| met1 | 2.775 | 15.36 | 15.84 | 3 | g2 p0 p2 |
| met1 | 2.775 | 15.84 | 17.28 | 13 | g2 p0 |

### amrail__manchester3or_d1_l_s2

amrail__manchester3or_d1_l_s2: no packing/routing up to 37 sites (32 pack unsat 0.0 s; 32 pack joined unsat 0.0 s; 32 pack staggered unsat 0.0 s; 32 pack middle unsat 0.0 s; 33 pack unsat 0.0 s; 33 pack joined unsat 0.1 s; 33 route staggered unknown 54.7 s; 33 pack middle unsat 0.0 s; 34 pack unsat 0.0 s; 34 route joined unknown 48.8 s; 34 route staggered unknown 65.6 s; 34 pack middle unsat 0.0 s; 35 route unknown 72.1 s; 35 route joined unknown 46.9 s; 35 route staggered unknown 53.4 s; 36 route unknown 41.7 s; 36 route joined unknown 41.3 s; 36 route staggered unknown 71.4 s; 37 route unknown 38.5 s; 37 route joined unknown 38.5 s; 37 route staggered unknown 50.5 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 2106 conflicts left after 60 rounds; after pins: 2045 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.48 | 0.96 | 9 | c0_l c2_l |
| li1 | 0.555 | 0.96 | 1.44 | 6 | c2_l x0 |
| li1 | 0.555 | 1.92 | 2.40 | 22 | ft ginb_l x0 zin |
| li1 | 0.555 | 2.40 | 3.36 | 6 | ft zin |
| li1 | 0.555 | 4.80 | 5.76 | 13 | ft x2 |
| li1 | 0.555 | 5.76 | 6.24 | 2 | ft x1 x2 |
| li1 | 0.555 | 6.24 | 6.72 | 22 | clk ft x1 x2 |
| li1 | 0.555 | 8.64 | 9.12 | 45 | ft k1 k2 |
| li1 | 0.555 | 9.12 | 9.60 | 15 | ft k1 |
| li1 | 0.555 | 9.60 | 10.56 | 43 | ft k2 x0 |
| li1 | 0.555 | 12.96 | 13.44 | 1 | x0 x1 |
| li1 | 0.555 | 13.44 | 13.92 | 11 | x0 x1 x2 |
| li1 | 0.555 | 14.88 | 15.36 | 1 | x0 x1 |
| li1 | 0.555 | 15.36 | 15.84 | 38 | p1 x0 x1 x2 |
| li1 | 0.555 | 17.28 | 17.76 | 9 | c2_l p2 |
| li1 | 0.925 | 0.96 | 1.44 | 8 | c2_l x0 |
| li1 | 0.925 | 1.92 | 2.40 | 10 | ft ginb_l x0 zin |
| li1 | 0.925 | 2.40 | 2.88 | 40 | clk ft ginb_l p0 x0 zin |
| li1 | 0.925 | 2.88 | 3.36 | 48 | ft ginb_l p0 x0 zin zm |
| li1 | 0.925 | 3.36 | 3.84 | 37 | p0 x0 zm |
| li1 | 0.925 | 3.84 | 4.32 | 11 | x0 zm |
| li1 | 0.925 | 4.32 | 4.80 | 26 | x0 zin zm |
| li1 | 0.925 | 4.80 | 5.28 | 31 | clk ft x2 zin zm |
| li1 | 0.925 | 5.28 | 5.76 | 15 | c0_l clk ft x2 |
| li1 | 0.925 | 5.76 | 6.24 | 22 | c0_l clk ft k2 x1 |
| li1 | 0.925 | 6.24 | 6.72 | 56 | c0_l clk ft k2 x0 x1 |
| li1 | 0.925 | 6.72 | 7.20 | 34 | c0_l clk ft k2 x1 |
| li1 | 0.925 | 7.20 | 7.68 | 52 | c0_l clk ft k1 k2 x0 |
| li1 | 0.925 | 7.68 | 8.16 | 23 | clk x0 |
| li1 | 0.925 | 8.64 | 9.12 | 37 | c0_l ft k1 k2 |
| li1 | 0.925 | 9.12 | 9.60 | 3 | ft k1 |
| li1 | 0.925 | 9.60 | 10.08 | 17 | c0_l ft k2 x0 |
| li1 | 0.925 | 10.08 | 10.56 | 41 | ft k1 k2 x0 |
| li1 | 0.925 | 10.56 | 11.04 | 31 | c0_l ft k1 k2 x0 |
| li1 | 0.925 | 11.04 | 11.52 | 28 | c0_l clk ft k1 x0 |
| li1 | 0.925 | 12.00 | 12.48 | 34 | c1_l clk ft x0 |
| li1 | 0.925 | 12.96 | 13.44 | 16 | x1 x2 |
| li1 | 0.925 | 13.44 | 14.40 | 55 | ft x1 x2 |
| li1 | 0.925 | 14.40 | 14.88 | 13 | ft x2 |
| li1 | 0.925 | 14.88 | 15.84 | 40 | p1 x1 |
| li1 | 0.925 | 16.32 | 16.80 | 22 | c1_l p2 |
| li1 | 0.925 | 17.28 | 17.76 | 17 | c2_l p2 |
| li1 | 1.295 | 1.92 | 2.40 | 6 | c0_l ginb_l p0 zin |
| li1 | 1.295 | 2.40 | 2.88 | 46 | clk ginb_l p0 zin |
| li1 | 1.295 | 2.88 | 3.36 | 37 | clk ginb_l p0 zin zm |
| li1 | 1.295 | 3.36 | 3.84 | 16 | p0 zm |
| li1 | 1.295 | 3.84 | 4.80 | 30 | x0 zm |
| li1 | 1.295 | 5.28 | 5.76 | 6 | c0_l x0 |
| li1 | 1.295 | 5.76 | 6.24 | 24 | c0_l x0 x1 |
| li1 | 1.295 | 6.24 | 6.72 | 12 | x0 x1 |
| li1 | 1.295 | 7.20 | 7.68 | 6 | clk x0 |
| li1 | 1.295 | 7.68 | 8.16 | 76 | c0_l clk k1 k2 p2 x0 |
| li1 | 1.295 | 8.16 | 8.64 | 9 | clk x0 |
| li1 | 1.295 | 9.12 | 10.08 | 124 | c0_l clk k1 k2 p2 x0 |
| li1 | 1.295 | 10.08 | 10.56 | 46 | c0_l clk ft k1 k2 x0 |
| li1 | 1.295 | 10.56 | 11.04 | 88 | c0_l clk ft k1 k2 p2 |
| li1 | 1.295 | 11.04 | 11.52 | 26 | c0_l clk ft k1 p2 x0 |
| li1 | 1.295 | 11.52 | 12.00 | 2 | clk p2 |
| li1 | 1.295 | 12.00 | 12.96 | 54 | c1_l clk ft p2 |
| li1 | 1.295 | 12.96 | 13.44 | 41 | ft p1 x1 x2 |
| li1 | 1.295 | 13.44 | 13.92 | 16 | ft x1 |
| li1 | 1.295 | 14.88 | 15.84 | 27 | p1 x1 |
| li1 | 1.295 | 15.84 | 16.32 | 9 | x1 x2 |
| li1 | 1.665 | 0.48 | 1.44 | 15 | p0 x0 |
| li1 | 1.665 | 1.92 | 2.40 | 8 | c0_l p0 |
| li1 | 1.665 | 2.40 | 4.80 | 67 | c0_l ginb_l p0 |
| li1 | 1.665 | 4.80 | 5.28 | 47 | c0_l p0 x2 |
| li1 | 1.665 | 5.28 | 5.76 | 15 | c0_l k2 p0 x2 |
| li1 | 1.665 | 7.20 | 8.16 | 15 | clk x0 |
| li1 | 1.665 | 8.16 | 8.64 | 74 | c0_l clk p2 x0 x1 |
| li1 | 1.665 | 8.64 | 9.60 | 131 | c0_l clk k1 p2 x0 x1 |
| li1 | 1.665 | 9.60 | 10.08 | 74 | clk k1 p2 x0 x1 |
| li1 | 1.665 | 10.08 | 10.56 | 48 | clk k1 k2 p2 x0 x1 |
| li1 | 1.665 | 10.56 | 11.04 | 85 | clk k1 k2 p2 x1 |
| li1 | 1.665 | 11.04 | 11.52 | 70 | clk ft k1 p2 x0 |
| li1 | 1.665 | 11.52 | 12.00 | 3 | clk p2 |
| li1 | 1.665 | 12.00 | 12.48 | 8 | k2 x1 x2 |
| li1 | 1.665 | 12.48 | 13.44 | 64 | p1 x1 x2 |
| li1 | 1.665 | 13.44 | 13.92 | 31 | ft k1 p1 p2 |
| li1 | 1.665 | 13.92 | 14.40 | 32 | c1_l ft k1 p1 p2 |
| li1 | 1.665 | 14.40 | 14.88 | 30 | c1_l k1 p1 p2 |
| li1 | 1.665 | 14.88 | 15.36 | 36 | c1_l c2_l k1 p1 p2 x1 |
| li1 | 1.665 | 15.36 | 15.84 | 17 | p1 x1 x2 |
| li1 | 1.665 | 15.84 | 16.32 | 37 | c2_l x1 x2 |
| li1 | 1.665 | 16.80 | 17.28 | 2 | c2_l x2 |
| li1 | 2.035 | 0.96 | 1.44 | 8 | c0_l p0 x0 |
| li1 | 2.035 | 1.44 | 2.40 | 42 | c0_l p0 x2 |
| li1 | 2.035 | 2.40 | 2.88 | 17 | ginb_l p0 x2 |
| li1 | 2.035 | 2.88 | 3.36 | 17 | ginb_l x2 |
| li1 | 2.035 | 4.32 | 4.80 | 17 | ginb_l p0 x2 |
| li1 | 2.035 | 4.80 | 5.28 | 15 | p0 x2 |
| li1 | 2.035 | 5.28 | 5.76 | 14 | k2 x2 |
| li1 | 2.035 | 5.76 | 6.24 | 17 | k2 p2 x2 |
| li1 | 2.035 | 6.72 | 7.20 | 6 | k1 x1 |
| li1 | 2.035 | 7.20 | 7.68 | 50 | k1 p2 x1 x2 |
| li1 | 2.035 | 8.16 | 8.64 | 82 | c0_l k0 p2 x0 x1 x2 |
| li1 | 2.035 | 8.64 | 9.12 | 4 | c0_l x0 |
| li1 | 2.035 | 9.12 | 9.60 | 4 | c2_l k0 x0 x1 |
| li1 | 2.035 | 9.60 | 10.08 | 29 | k0 x0 x1 |
| li1 | 2.035 | 10.56 | 11.04 | 43 | clk k2 x0 x1 x2 |
| li1 | 2.035 | 11.04 | 11.52 | 24 | clk k1 k2 p2 x0 x2 |
| li1 | 2.035 | 11.52 | 12.00 | 28 | k1 k2 p2 x2 |
| li1 | 2.035 | 12.00 | 12.48 | 17 | k2 x1 x2 |
| li1 | 2.035 | 15.36 | 17.28 | 20 | c2_l x2 |
| li1 | 2.035 | 17.28 | 17.76 | 2 | c1_l c2_l |
| li1 | 2.405 | 0.96 | 1.44 | 13 | c0_l c2_l p0 x2 |
| li1 | 2.405 | 1.44 | 1.92 | 9 | c0_l x2 |
| li1 | 2.405 | 2.40 | 2.88 | 18 | c2_l p0 x2 |
| li1 | 2.405 | 2.88 | 3.36 | 19 | c2_l ginb_l x2 |
| li1 | 2.405 | 3.36 | 4.32 | 42 | c2_l gina_l ginb_l x2 |
| li1 | 2.405 | 4.32 | 4.80 | 18 | c2_l ginb_l x2 |
| li1 | 2.405 | 4.80 | 5.28 | 17 | c2_l p0 x2 |
| li1 | 2.405 | 5.28 | 5.76 | 16 | c2_l k2 x2 |
| li1 | 2.405 | 5.76 | 6.24 | 18 | c2_l p2 x2 |
| li1 | 2.405 | 6.24 | 6.72 | 22 | c2_l k1 p2 x1 x2 |
| li1 | 2.405 | 7.20 | 7.68 | 40 | c2_l k1 x1 x2 |
| li1 | 2.405 | 7.68 | 8.16 | 40 | c0_l c2_l k0 k1 x1 x2 |
| li1 | 2.405 | 8.16 | 8.64 | 3 | c0_l k0 |
| li1 | 2.405 | 9.12 | 9.60 | 9 | c2_l k0 x0 |
| li1 | 2.405 | 9.60 | 10.08 | 3 | k0 x1 |
| li1 | 2.405 | 10.08 | 10.56 | 36 | c2_l k0 x1 x2 |
| li1 | 2.405 | 10.56 | 11.52 | 16 | x0 x1 |
| li1 | 2.405 | 12.00 | 12.48 | 45 | c2_l k1 k2 x1 x2 |
| li1 | 2.405 | 16.32 | 16.80 | 7 | c1_l k2 |
| li1 | 2.405 | 17.28 | 17.76 | 13 | c1_l c2_l |
| li1 | 2.775 | 0.00 | 0.48 | 9 | c0_l c2_l |
| li1 | 2.775 | 1.44 | 1.92 | 3 | c0_l x2 |
| li1 | 2.775 | 6.24 | 6.72 | 15 | c2_l k1 x2 |
| li1 | 2.775 | 7.20 | 7.68 | 23 | c2_l k1 x2 |
| li1 | 2.775 | 7.68 | 8.16 | 23 | c2_l k0 x2 |
| li1 | 2.775 | 9.12 | 9.60 | 12 | c2_l k0 |
| li1 | 2.775 | 10.08 | 10.56 | 24 | c2_l k0 x2 |
| li1 | 2.775 | 10.56 | 11.52 | 20 | x0 x1 |
| li1 | 2.775 | 12.00 | 12.48 | 2 | k2 x1 |
| li1 | 2.775 | 16.32 | 16.80 | 13 | c1_l k2 |
| li1 | 2.775 | 17.28 | 17.76 | 8 | c1_l |
| mcon | 0.555 | 0.48 | 0.96 | 1 | c2_l |
| mcon | 0.555 | 5.28 | 5.76 | 2 | ft x2 |
| mcon | 0.555 | 7.20 | 8.16 | 2 | ft |
| mcon | 0.555 | 8.64 | 9.60 | 5 | ft k1 |
| mcon | 0.555 | 15.36 | 15.84 | 1 | p1 x0 |
| mcon | 0.925 | 2.88 | 3.36 | 1 | ginb_l zin |
| mcon | 0.925 | 4.80 | 5.28 | 2 | clk zin |
| mcon | 0.925 | 9.12 | 9.60 | 1 | k1 |
| mcon | 0.925 | 10.08 | 10.56 | 1 | k2 |
| mcon | 0.925 | 12.00 | 12.48 | 4 | c1_l clk |
| mcon | 0.925 | 16.32 | 16.80 | 1 | c1_l |
| mcon | 0.925 | 17.28 | 17.76 | 4 | c2_l p2 |
| mcon | 1.295 | 2.40 | 2.88 | 2 | ginb_l p0 |
| mcon | 1.295 | 3.36 | 3.84 | 1 | p0 |
| mcon | 1.295 | 9.12 | 9.60 | 1 | c0_l |
| mcon | 1.665 | 0.96 | 1.44 | 1 | p0 x0 |
| mcon | 1.665 | 4.80 | 5.28 | 2 | c0_l p0 |
| mcon | 1.665 | 9.12 | 9.60 | 2 | clk p2 |
| mcon | 1.665 | 11.04 | 11.52 | 2 | clk p2 |
| mcon | 2.035 | 0.96 | 1.44 | 1 | p0 |
| mcon | 2.035 | 2.40 | 2.88 | 1 | p0 |
| mcon | 2.035 | 2.88 | 3.36 | 1 | ginb_l |
| mcon | 2.035 | 4.32 | 4.80 | 1 | ginb_l |
| mcon | 2.035 | 5.28 | 5.76 | 1 | k2 |
| mcon | 2.035 | 5.76 | 6.24 | 1 | p2 |
| mcon | 2.035 | 7.20 | 7.68 | 2 | k1 x1 |
| mcon | 2.035 | 8.16 | 8.64 | 1 | c0_l |
| mcon | 2.035 | 10.56 | 11.04 | 1 | k2 x1 |
| mcon | 2.405 | 0.96 | 1.44 | 1 | c0_l |
| mcon | 2.405 | 7.20 | 7.68 | 1 | k1 x2 |
| mcon | 2.405 | 12.00 | 12.48 | 4 | k2 x2 |
| mcon | 2.405 | 17.28 | 17.76 | 1 | c1_l |
| mcon | 2.775 | 6.24 | 6.72 | 1 | k1 |
| mcon | 2.775 | 7.20 | 7.68 | 1 | k1 |
| mcon | 2.775 | 8.16 | 8.64 | 1 | k0 |
| mcon | 2.775 | 9.12 | 9.60 | 4 | c2_l k0 |
| mcon | 2.775 | 9.60 | 10.56 | 4 | k0 |
| mcon | 2.775 | 16.32 | 16.80 | 1 | k2 |
| met1 | 0.555 | 0.00 | 0.96 | 6 | c2_l |
| met1 | 0.555 | 0.96 | 1.92 | 8 | c2_l x0 |
| met1 | 0.555 | 2.88 | 3.36 | 13 | clk ginb_l p0 zin |
| met1 | 0.555 | 4.32 | 5.28 | 7 | clk zin |
| met1 | 0.555 | 5.28 | 6.24 | 38 | clk ft x2 |
| met1 | 0.555 | 6.24 | 7.20 | 20 | clk ft |
| met1 | 0.555 | 7.20 | 7.68 | 23 | clk ft k1 |
| met1 | 0.555 | 7.68 | 8.16 | 88 | clk ft k1 k2 |
| met1 | 0.555 | 8.16 | 9.60 | 108 | ft k1 |
| met1 | 0.555 | 9.60 | 10.08 | 3 | ft k2 |
| met1 | 0.555 | 10.08 | 10.56 | 17 | ft k2 x0 |
| met1 | 0.555 | 10.56 | 11.04 | 40 | c0_l ft k2 x0 |
| met1 | 0.555 | 11.04 | 11.52 | 12 | c0_l ft x0 |
| met1 | 0.555 | 11.52 | 12.00 | 3 | c0_l c1_l x0 |
| met1 | 0.555 | 12.00 | 12.96 | 7 | c1_l x0 |
| met1 | 0.555 | 14.88 | 15.84 | 4 | p1 x0 |
| met1 | 0.925 | 0.48 | 0.96 | 2 | c0_l c2_l |
| met1 | 0.925 | 0.96 | 1.44 | 5 | c2_l p0 x0 |
| met1 | 0.925 | 1.92 | 3.36 | 46 | clk ginb_l p0 zin |
| met1 | 0.925 | 3.36 | 3.84 | 2 | clk p0 |
| met1 | 0.925 | 4.32 | 5.28 | 13 | clk zin |
| met1 | 0.925 | 5.28 | 5.76 | 10 | c0_l clk p0 x2 |
| met1 | 0.925 | 5.76 | 6.24 | 10 | c0_l clk k2 |
| met1 | 0.925 | 6.24 | 7.20 | 20 | clk k2 |
| met1 | 0.925 | 7.20 | 7.68 | 26 | clk k1 k2 |
| met1 | 0.925 | 7.68 | 8.16 | 60 | c0_l clk k1 k2 |
| met1 | 0.925 | 8.16 | 8.64 | 6 | clk k1 k2 |
| met1 | 0.925 | 8.64 | 9.12 | 23 | c0_l k1 k2 |
| met1 | 0.925 | 9.12 | 9.60 | 77 | c0_l clk k1 k2 |
| met1 | 0.925 | 9.60 | 10.08 | 13 | c0_l k2 |
| met1 | 0.925 | 10.08 | 10.56 | 14 | c0_l ft k2 |
| met1 | 0.925 | 10.56 | 11.04 | 39 | c0_l ft k2 x0 |
| met1 | 0.925 | 11.04 | 11.52 | 49 | c0_l clk ft k1 p2 x0 |
| met1 | 0.925 | 11.52 | 12.00 | 39 | c0_l c1_l clk ft p2 x0 |
| met1 | 0.925 | 12.00 | 12.48 | 61 | c1_l clk ft |
| met1 | 0.925 | 12.48 | 13.44 | 17 | c1_l clk |
| met1 | 0.925 | 13.44 | 13.92 | 2 | c1_l x2 |
| met1 | 0.925 | 13.92 | 14.40 | 22 | c1_l ft p1 x2 |
| met1 | 0.925 | 14.40 | 14.88 | 1 | c1_l x2 |
| met1 | 0.925 | 14.88 | 16.32 | 10 | p1 x2 |
| met1 | 0.925 | 16.32 | 16.80 | 30 | c1_l p2 |
| met1 | 0.925 | 16.80 | 17.28 | 6 | c1_l c2_l p2 |
| met1 | 0.925 | 17.28 | 17.76 | 33 | c2_l p2 |
| met1 | 1.295 | 0.96 | 1.44 | 5 | c2_l p0 x0 |
| met1 | 1.295 | 2.40 | 3.36 | 24 | c0_l ginb_l p0 |
| met1 | 1.295 | 3.36 | 4.32 | 16 | c0_l p0 |
| met1 | 1.295 | 4.32 | 4.80 | 7 | c0_l ginb_l p0 |
| met1 | 1.295 | 4.80 | 5.76 | 21 | c0_l clk p0 x2 |
| met1 | 1.295 | 5.76 | 6.24 | 34 | c0_l clk k2 p2 |
| met1 | 1.295 | 6.24 | 6.72 | 55 | c0_l clk k2 p2 x1 |
| met1 | 1.295 | 6.72 | 7.20 | 17 | c0_l clk x1 |
| met1 | 1.295 | 7.20 | 7.68 | 26 | c0_l clk k1 |
| met1 | 1.295 | 7.68 | 8.64 | 88 | c0_l clk k1 p2 |
| met1 | 1.295 | 8.64 | 9.12 | 35 | c0_l clk k1 |
| met1 | 1.295 | 9.12 | 9.60 | 112 | c0_l clk k1 p2 |
| met1 | 1.295 | 9.60 | 10.08 | 23 | c0_l clk k1 k2 p2 |
| met1 | 1.295 | 10.08 | 10.56 | 37 | c0_l k1 k2 p2 |
| met1 | 1.295 | 10.56 | 11.04 | 55 | c0_l clk k1 k2 p2 x0 |
| met1 | 1.295 | 11.04 | 11.52 | 25 | c0_l clk ft k1 k2 p2 x0 |
| met1 | 1.295 | 11.52 | 12.00 | 11 | c0_l c1_l clk ft k1 p2 x0 |
| met1 | 1.295 | 12.00 | 12.96 | 23 | c1_l clk ft |
| met1 | 1.295 | 12.96 | 13.44 | 4 | clk ft p1 |
| met1 | 1.295 | 13.44 | 14.40 | 24 | c1_l ft p1 |
| met1 | 1.295 | 14.40 | 15.84 | 21 | c1_l p1 |
| met1 | 1.295 | 15.84 | 17.28 | 72 | c1_l p2 |
| met1 | 1.295 | 17.28 | 17.76 | 2 | c2_l p2 |
| met1 | 1.665 | 0.96 | 1.44 | 2 | p0 x0 |
| met1 | 1.665 | 1.44 | 1.92 | 10 | c0_l p0 |
| met1 | 1.665 | 1.92 | 2.40 | 21 | c0_l ginb_l p0 |
| met1 | 1.665 | 2.88 | 3.36 | 21 | c0_l ginb_l p0 |
| met1 | 1.665 | 4.32 | 5.28 | 43 | c0_l ginb_l p0 x2 |
| met1 | 1.665 | 5.28 | 6.24 | 15 | c0_l k2 p2 |
| met1 | 1.665 | 6.24 | 7.20 | 53 | k1 p2 x1 |
| met1 | 1.665 | 7.20 | 7.68 | 24 | clk k1 p2 |
| met1 | 1.665 | 7.68 | 8.16 | 74 | c0_l clk k0 k1 p2 x1 |
| met1 | 1.665 | 8.16 | 8.64 | 66 | c0_l clk p2 x1 |
| met1 | 1.665 | 8.64 | 10.08 | 115 | c0_l clk p2 |
| met1 | 1.665 | 10.08 | 10.56 | 31 | c0_l clk k2 p2 |
| met1 | 1.665 | 10.56 | 11.52 | 78 | c0_l clk k1 k2 p2 x0 |
| met1 | 1.665 | 11.52 | 12.00 | 14 | c0_l c1_l clk k1 k2 p2 x0 |
| met1 | 1.665 | 12.00 | 12.48 | 11 | c1_l clk k2 p2 |
| met1 | 1.665 | 12.48 | 12.96 | 7 | c1_l clk p2 |
| met1 | 1.665 | 12.96 | 13.44 | 4 | clk p1 p2 |
| met1 | 1.665 | 13.44 | 13.92 | 22 | k1 p1 p2 |
| met1 | 1.665 | 13.92 | 15.84 | 32 | p1 p2 |
| met1 | 1.665 | 16.32 | 16.80 | 1 | c1_l p2 |
| met1 | 1.665 | 16.80 | 17.28 | 7 | c1_l c2_l p2 |
| met1 | 1.665 | 17.28 | 17.76 | 1 | c1_l c2_l |
| met1 | 2.035 | 0.00 | 0.48 | 1 | c0_l c2_l |
| met1 | 2.035 | 0.96 | 2.88 | 24 | c0_l p0 |
| met1 | 2.035 | 2.88 | 4.80 | 52 | c0_l gina_l ginb_l |
| met1 | 2.035 | 4.80 | 5.28 | 8 | c0_l p0 x2 |
| met1 | 2.035 | 5.28 | 5.76 | 3 | c0_l k2 |
| met1 | 2.035 | 5.76 | 6.24 | 5 | k1 p2 |
| met1 | 2.035 | 6.24 | 6.72 | 21 | k1 p2 x1 |
| met1 | 2.035 | 7.20 | 7.68 | 47 | k0 k1 x1 |
| met1 | 2.035 | 7.68 | 8.16 | 54 | c0_l clk k0 k1 x1 |
| met1 | 2.035 | 8.16 | 8.64 | 38 | c0_l clk k0 x1 |
| met1 | 2.035 | 8.64 | 9.12 | 15 | c0_l clk x1 |
| met1 | 2.035 | 9.12 | 9.60 | 17 | clk p2 x1 |
| met1 | 2.035 | 9.60 | 10.08 | 13 | clk k0 p2 x1 |
| met1 | 2.035 | 10.08 | 11.04 | 36 | k0 k2 p2 x1 |
| met1 | 2.035 | 11.04 | 11.52 | 43 | clk k1 k2 p2 x0 x2 |
| met1 | 2.035 | 11.52 | 12.00 | 12 | clk k1 k2 p2 x0 |
| met1 | 2.035 | 12.00 | 12.96 | 9 | k1 k2 |
| met1 | 2.035 | 12.96 | 14.40 | 55 | k1 p1 p2 |
| met1 | 2.035 | 14.40 | 14.88 | 9 | k1 p1 |
| met1 | 2.035 | 15.36 | 15.84 | 13 | c2_l k2 p1 |
| met1 | 2.035 | 16.32 | 17.76 | 32 | c1_l c2_l |
| met1 | 2.405 | 0.00 | 0.48 | 2 | c0_l c2_l |
| met1 | 2.405 | 0.48 | 1.44 | 4 | c0_l p0 |
| met1 | 2.405 | 1.44 | 1.92 | 7 | c0_l x2 |
| met1 | 2.405 | 1.92 | 2.40 | 14 | c0_l p0 x2 |
| met1 | 2.405 | 2.40 | 2.88 | 6 | ginb_l p0 x2 |
| met1 | 2.405 | 2.88 | 3.36 | 13 | gina_l ginb_l p0 x2 |
| met1 | 2.405 | 3.36 | 4.32 | 17 | gina_l ginb_l x2 |
| met1 | 2.405 | 4.32 | 4.80 | 12 | gina_l ginb_l p0 x2 |
| met1 | 2.405 | 4.80 | 5.28 | 14 | ginb_l k2 p0 x2 |
| met1 | 2.405 | 5.28 | 5.76 | 14 | k2 p0 p2 x2 |
| met1 | 2.405 | 5.76 | 6.24 | 14 | k1 k2 p2 x2 |
| met1 | 2.405 | 6.24 | 6.72 | 16 | k1 p2 x2 |
| met1 | 2.405 | 6.72 | 7.20 | 9 | k1 x2 |
| met1 | 2.405 | 7.20 | 7.68 | 24 | k0 k1 x2 |
| met1 | 2.405 | 7.68 | 8.16 | 21 | c0_l k0 k1 x2 |
| met1 | 2.405 | 8.16 | 8.64 | 10 | c0_l k0 x2 |
| met1 | 2.405 | 8.64 | 9.12 | 2 | c0_l x2 |
| met1 | 2.405 | 9.60 | 10.08 | 6 | k0 x2 |
| met1 | 2.405 | 10.08 | 10.56 | 15 | k0 k2 x2 |
| met1 | 2.405 | 10.56 | 11.04 | 18 | k0 k2 x0 x2 |
| met1 | 2.405 | 11.04 | 12.00 | 31 | k2 x0 x2 |
| met1 | 2.405 | 12.00 | 12.48 | 17 | k2 x2 |
| met1 | 2.405 | 12.48 | 12.96 | 1 | k2 |
| met1 | 2.405 | 14.88 | 15.84 | 51 | c2_l k2 |
| met1 | 2.405 | 16.32 | 17.28 | 6 | c1_l k2 |
| met1 | 2.405 | 17.28 | 17.76 | 4 | c1_l |
| met1 | 2.775 | 0.00 | 1.92 | 10 | c0_l c2_l |
| met1 | 2.775 | 1.92 | 2.40 | 3 | c2_l p0 |
| met1 | 2.775 | 2.40 | 2.88 | 3 | c2_l ginb_l p0 |
| met1 | 2.775 | 2.88 | 3.36 | 7 | c2_l gina_l ginb_l p0 |
| met1 | 2.775 | 3.36 | 4.32 | 14 | c2_l gina_l ginb_l |
| met1 | 2.775 | 4.32 | 4.80 | 7 | c2_l gina_l ginb_l p0 |
| met1 | 2.775 | 4.80 | 5.28 | 7 | c2_l ginb_l k2 p0 |
| met1 | 2.775 | 5.28 | 5.76 | 7 | c2_l k2 p0 p2 |
| met1 | 2.775 | 5.76 | 6.24 | 10 | c2_l k1 k2 p2 |
| met1 | 2.775 | 6.24 | 6.72 | 58 | c2_l k1 p2 |
| met1 | 2.775 | 6.72 | 7.20 | 73 | c2_l k1 |
| met1 | 2.775 | 7.20 | 8.16 | 79 | c2_l k0 k1 |
| met1 | 2.775 | 8.16 | 10.56 | 391 | c2_l k0 |
| met1 | 2.775 | 10.56 | 11.04 | 13 | c2_l k0 x1 |
| met1 | 2.775 | 11.04 | 11.52 | 26 | c2_l x1 |
| met1 | 2.775 | 11.52 | 12.48 | 65 | c2_l k2 x1 |
| met1 | 2.775 | 12.48 | 12.96 | 1 | c2_l k2 |
| met1 | 2.775 | 15.84 | 16.80 | 6 | k2 |
| met1 | 2.775 | 16.80 | 17.76 | 12 | c1_l |

### amrail__sum_select_d1

amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 25.5 s; 22 pack middle unsat 0.0 s; 23 route unknown 33.6 s; 23 route staggered unknown 21.4 s; 24 route unknown 16.3 s; 24 route staggered unknown 25.2 s; 25 route unknown 16.7 s; 25 route staggered unknown 17.1 s; 26 route unknown 13.1 s; 26 route staggered unknown 21.1 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 644 conflicts left after 60 rounds; after pins: 545 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 4 | s_l |
| li1 | 0.555 | 0.96 | 1.44 | 2 | d_l ft |
| li1 | 0.555 | 2.40 | 2.88 | 3 | d_l ncl |
| li1 | 0.555 | 2.88 | 3.36 | 18 | d_l ncl s_l |
| li1 | 0.555 | 3.36 | 3.84 | 31 | d_l mc0 nch ncl s_l |
| li1 | 0.555 | 3.84 | 4.32 | 17 | mc0 nch ncl s_l |
| li1 | 0.555 | 5.28 | 5.76 | 4 | nch ncl |
| li1 | 0.555 | 6.72 | 7.20 | 3 | mc1 ncl |
| li1 | 0.555 | 9.12 | 9.60 | 3 | ft mc0 |
| li1 | 0.925 | 0.00 | 0.48 | 8 | d_l s_l |
| li1 | 0.925 | 0.96 | 1.44 | 6 | d_l ft |
| li1 | 0.925 | 1.92 | 2.40 | 1 | mc1 nch |
| li1 | 0.925 | 2.40 | 2.88 | 20 | mc1 nch ncl |
| li1 | 0.925 | 3.36 | 3.84 | 19 | nch ncl s_l |
| li1 | 0.925 | 3.84 | 5.28 | 60 | mc0 nch ncl s_l |
| li1 | 0.925 | 5.28 | 5.76 | 21 | d_h nch ncl |
| li1 | 0.925 | 5.76 | 6.24 | 1 | d_h nch |
| li1 | 0.925 | 6.24 | 6.72 | 9 | d_h mc1 |
| li1 | 0.925 | 6.72 | 7.20 | 23 | mc1 ncl |
| li1 | 0.925 | 9.12 | 9.60 | 8 | ft mc0 |
| li1 | 0.925 | 10.08 | 10.56 | 18 | clk nch s_h |
| li1 | 0.925 | 11.52 | 12.00 | 2 | clk s_h |
| li1 | 1.295 | 1.92 | 2.40 | 3 | mc1 ncl |
| li1 | 1.295 | 2.40 | 2.88 | 30 | mc1 ncl p |
| li1 | 1.295 | 2.88 | 3.36 | 6 | mc1 ncl |
| li1 | 1.295 | 4.32 | 4.80 | 2 | mc1 p |
| li1 | 1.295 | 5.76 | 6.24 | 9 | d_h mc1 |
| li1 | 1.295 | 6.24 | 6.72 | 38 | d_h mc1 ncl |
| li1 | 1.295 | 6.72 | 7.20 | 28 | mc1 ncl |
| li1 | 1.295 | 7.20 | 7.68 | 34 | clk d_h mc0 |
| li1 | 1.295 | 7.68 | 8.16 | 4 | d_l ncl |
| li1 | 1.295 | 8.64 | 9.12 | 29 | clk ft mc0 |
| li1 | 1.295 | 10.08 | 10.56 | 11 | clk s_h |
| li1 | 1.295 | 11.04 | 11.52 | 2 | clk s_h |
| li1 | 1.665 | 1.92 | 2.40 | 3 | ncl p |
| li1 | 1.665 | 2.40 | 3.84 | 89 | d_l ft ncl p |
| li1 | 1.665 | 3.84 | 4.80 | 55 | d_l ft mc1 ncl p |
| li1 | 1.665 | 7.20 | 8.64 | 28 | d_l ncl |
| li1 | 1.665 | 10.08 | 10.56 | 7 | clk s_h |
| li1 | 2.035 | 0.00 | 0.48 | 8 | clk d_l s_l |
| li1 | 2.035 | 2.40 | 2.88 | 19 | clk d_l ft p |
| li1 | 2.035 | 4.80 | 5.28 | 25 | clk d_l ft |
| li1 | 2.035 | 5.28 | 5.76 | 49 | clk d_l ft k |
| li1 | 2.035 | 8.64 | 9.12 | 1 | cin_l nch |
| li1 | 2.035 | 10.08 | 10.56 | 6 | d_h s_h |
| li1 | 2.035 | 12.00 | 12.48 | 13 | d_h g s_h |
| li1 | 2.405 | 0.00 | 0.48 | 2 | clk s_l |
| li1 | 2.405 | 1.44 | 1.92 | 12 | cin_h clk ncl |
| li1 | 2.405 | 1.92 | 2.40 | 12 | c1_h clk ft |
| li1 | 2.405 | 2.40 | 2.88 | 14 | clk ft p |
| li1 | 2.405 | 2.88 | 3.36 | 18 | clk ft k |
| li1 | 2.405 | 3.36 | 3.84 | 21 | c0_l clk ft k |
| li1 | 2.405 | 3.84 | 4.32 | 21 | c0_h clk ft k |
| li1 | 2.405 | 4.80 | 5.76 | 46 | clk d_l ft k p |
| li1 | 2.405 | 5.76 | 6.24 | 28 | d_l ft k p |
| li1 | 2.405 | 6.24 | 6.72 | 28 | d_l ft p |
| li1 | 2.405 | 9.12 | 9.60 | 25 | cin_l d_h g nch |
| li1 | 2.405 | 10.08 | 10.56 | 21 | d_h g s_h |
| li1 | 2.405 | 12.00 | 12.48 | 11 | g s_h |
| li1 | 2.775 | 0.00 | 0.48 | 4 | clk |
| li1 | 2.775 | 2.88 | 3.36 | 12 | clk k |
| li1 | 2.775 | 4.80 | 5.28 | 16 | clk ft k p |
| li1 | 2.775 | 5.28 | 5.76 | 18 | ft k p |
| li1 | 2.775 | 6.72 | 7.20 | 15 | c1_l d_l ft |
| li1 | 2.775 | 10.08 | 10.56 | 11 | d_h g s_h |
| li1 | 2.775 | 10.56 | 11.04 | 9 | g s_h |
| li1 | 2.775 | 12.00 | 12.48 | 2 | g s_h |
| mcon | 0.555 | 3.36 | 3.84 | 1 | s_l |
| mcon | 0.555 | 3.84 | 4.32 | 2 | mc0 nch |
| mcon | 0.925 | 0.00 | 0.48 | 1 | s_l |
| mcon | 0.925 | 0.96 | 1.44 | 2 | d_l ft |
| mcon | 0.925 | 10.08 | 10.56 | 1 | s_h |
| mcon | 1.295 | 7.20 | 7.68 | 1 | clk |
| mcon | 1.295 | 8.64 | 9.12 | 4 | clk |
| mcon | 1.665 | 4.32 | 4.80 | 1 | p |
| mcon | 2.035 | 5.28 | 5.76 | 2 | clk d_l |
| mcon | 2.035 | 12.00 | 12.48 | 1 | g |
| mcon | 2.405 | 4.80 | 5.28 | 1 | clk |
| mcon | 2.405 | 10.08 | 10.56 | 1 | d_h s_h |
| mcon | 2.775 | 2.88 | 3.36 | 1 | k |
| mcon | 2.775 | 4.80 | 5.28 | 1 | k |
| met1 | 0.555 | 2.88 | 3.36 | 5 | nch s_l |
| met1 | 0.555 | 3.36 | 4.32 | 80 | mc0 nch s_l |
| met1 | 0.555 | 4.32 | 5.28 | 9 | nch s_l |
| met1 | 0.555 | 5.28 | 5.76 | 11 | mc0 nch s_l |
| met1 | 0.555 | 9.60 | 11.04 | 6 | nch s_h |
| met1 | 0.925 | 0.00 | 0.96 | 8 | s_l |
| met1 | 0.925 | 0.96 | 1.44 | 8 | d_l ft |
| met1 | 0.925 | 1.92 | 2.40 | 7 | d_l ft |
| met1 | 0.925 | 2.40 | 2.88 | 2 | nch ncl |
| met1 | 0.925 | 2.88 | 3.36 | 24 | nch ncl p s_l |
| met1 | 0.925 | 3.36 | 3.84 | 10 | nch ncl s_l |
| met1 | 0.925 | 3.84 | 4.80 | 14 | mc0 s_l |
| met1 | 0.925 | 4.80 | 5.76 | 26 | mc0 nch s_l |
| met1 | 0.925 | 5.76 | 6.24 | 4 | mc0 nch |
| met1 | 0.925 | 6.72 | 9.60 | 21 | clk mc0 |
| met1 | 0.925 | 10.08 | 11.04 | 8 | s_h |
| met1 | 1.295 | 0.48 | 0.96 | 7 | clk d_l s_l |
| met1 | 1.295 | 0.96 | 1.92 | 9 | d_l ft |
| met1 | 1.295 | 1.92 | 2.40 | 28 | d_l ft ncl p |
| met1 | 1.295 | 2.40 | 2.88 | 5 | d_l p |
| met1 | 1.295 | 2.88 | 4.80 | 49 | ncl p s_l |
| met1 | 1.295 | 4.80 | 5.28 | 7 | clk ncl s_l |
| met1 | 1.295 | 5.28 | 5.76 | 27 | clk d_l ncl s_l |
| met1 | 1.295 | 6.72 | 8.64 | 14 | clk |
| met1 | 1.295 | 8.64 | 9.60 | 47 | clk ft |
| met1 | 1.295 | 9.60 | 11.04 | 21 | clk s_h |
| met1 | 1.295 | 12.00 | 12.48 | 1 | d_h g |
| met1 | 1.665 | 0.48 | 0.96 | 10 | clk d_l s_l |
| met1 | 1.665 | 1.44 | 1.92 | 7 | cin_h ft ncl |
| met1 | 1.665 | 1.92 | 2.40 | 5 | c1_h ft ncl |
| met1 | 1.665 | 2.40 | 4.32 | 38 | d_l p |
| met1 | 1.665 | 4.32 | 4.80 | 36 | clk d_l ft p |
| met1 | 1.665 | 4.80 | 5.28 | 6 | clk d_l |
| met1 | 1.665 | 5.28 | 6.24 | 57 | clk d_l k |
| met1 | 1.665 | 6.72 | 7.20 | 3 | clk d_h |
| met1 | 1.665 | 7.20 | 8.16 | 39 | clk d_h d_l |
| met1 | 1.665 | 8.16 | 8.64 | 4 | d_h d_l |
| met1 | 1.665 | 8.64 | 9.12 | 15 | clk d_h ft |
| met1 | 1.665 | 9.12 | 9.60 | 1 | clk ft |
| met1 | 1.665 | 11.52 | 12.48 | 4 | d_h g |
| met1 | 2.035 | 0.96 | 1.92 | 4 | cin_h ncl |
| met1 | 2.035 | 1.92 | 2.40 | 5 | c1_h ft p |
| met1 | 2.035 | 2.40 | 2.88 | 16 | c1_h ft k p |
| met1 | 2.035 | 2.88 | 3.36 | 16 | c0_l ft k p |
| met1 | 2.035 | 3.36 | 3.84 | 14 | c0_h c0_l ft k p |
| met1 | 2.035 | 3.84 | 4.32 | 28 | c0_h c0_l ft p |
| met1 | 2.035 | 4.32 | 4.80 | 43 | clk ft p |
| met1 | 2.035 | 4.80 | 5.28 | 8 | clk ft k |
| met1 | 2.035 | 5.28 | 5.76 | 4 | clk d_l k |
| met1 | 2.035 | 5.76 | 6.72 | 15 | d_l k p |
| met1 | 2.035 | 6.72 | 7.20 | 2 | d_l p |
| met1 | 2.035 | 7.20 | 7.68 | 1 | c1_l d_l |
| met1 | 2.035 | 8.16 | 8.64 | 9 | d_h ft |
| met1 | 2.035 | 8.64 | 9.60 | 51 | cin_l d_h ft |
| met1 | 2.035 | 10.56 | 11.04 | 1 | g s_h |
| met1 | 2.035 | 12.00 | 12.48 | 4 | g |
| met1 | 2.405 | 0.00 | 0.96 | 8 | clk s_l |
| met1 | 2.405 | 0.96 | 1.44 | 3 | cin_h clk |
| met1 | 2.405 | 1.44 | 1.92 | 3 | c1_h cin_h clk |
| met1 | 2.405 | 1.92 | 2.40 | 8 | c1_h cin_h clk p |
| met1 | 2.405 | 2.40 | 2.88 | 12 | c1_h clk k p |
| met1 | 2.405 | 2.88 | 3.36 | 13 | c0_l clk k p |
| met1 | 2.405 | 3.36 | 3.84 | 9 | c0_h c0_l clk k |
| met1 | 2.405 | 3.84 | 4.32 | 17 | c0_h c0_l clk p |
| met1 | 2.405 | 4.32 | 4.80 | 49 | clk ft k p |
| met1 | 2.405 | 4.80 | 5.76 | 50 | clk ft k |
| met1 | 2.405 | 5.76 | 6.24 | 15 | clk ft k p |
| met1 | 2.405 | 6.24 | 6.72 | 11 | c1_l ft k p |
| met1 | 2.405 | 6.72 | 7.20 | 4 | c1_l ft p |
| met1 | 2.405 | 7.20 | 7.68 | 1 | c1_l d_l |
| met1 | 2.405 | 9.12 | 9.60 | 2 | cin_l d_h |
| met1 | 2.405 | 9.60 | 10.08 | 11 | cin_l d_h s_h |
| met1 | 2.405 | 10.08 | 10.56 | 3 | d_h s_h |
| met1 | 2.405 | 10.56 | 11.04 | 2 | g s_h |
| met1 | 2.405 | 11.52 | 12.48 | 8 | g |
| met1 | 2.775 | 2.88 | 3.36 | 5 | c0_l k |
| met1 | 2.775 | 3.36 | 3.84 | 9 | c0_h c0_l k |
| met1 | 2.775 | 3.84 | 4.32 | 23 | c0_h c0_l k p |
| met1 | 2.775 | 4.32 | 5.76 | 82 | clk k p |
| met1 | 2.775 | 5.76 | 6.72 | 15 | k p |
| met1 | 2.775 | 6.72 | 7.20 | 8 | c1_l ft p |
| met1 | 2.775 | 7.20 | 7.68 | 2 | c1_l ft |
| met1 | 2.775 | 8.64 | 9.60 | 9 | cin_l g |
| met1 | 2.775 | 9.60 | 10.08 | 8 | cin_l g s_h |
| met1 | 2.775 | 10.08 | 11.04 | 14 | g s_h |
| met1 | 2.775 | 11.52 | 12.48 | 4 | g s_h |

### amrail__sum_select_d1_x4

amrail__sum_select_d1_x4: no packing/routing up to 32 sites (27 pack unsat 0.0 s; 27 pack joined unsat 0.0 s; 27 pack staggered unsat 0.1 s; 27 pack middle unsat 0.0 s; 28 pack unsat 0.0 s; 28 route joined unknown 38.1 s; 28 route staggered unknown 38.5 s; 28 pack middle unsat 0.0 s; 29 route unknown 30.9 s; 29 route joined unknown 44.0 s; 29 route staggered unknown 46.5 s; 29 route middle unknown 57.1 s; 30 route unknown 28.4 s; 30 route joined unknown 29.4 s; 30 route staggered unknown 28.8 s; 30 route middle unknown 27.6 s; 31 route unknown 31.8 s; 31 route joined unknown 25.9 s; 31 route staggered unknown 36.1 s; 31 route middle unknown 24.9 s; 32 route unknown 29.0 s; 32 route joined unknown 28.8 s; 32 route staggered unknown 27.3 s; 32 route middle unknown 24.1 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 1522 conflicts left after 60 rounds; after pins: 1224 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 2 | s_l |
| li1 | 0.555 | 2.40 | 3.36 | 16 | d_l nch |
| li1 | 0.555 | 4.32 | 5.28 | 33 | d_h ft |
| li1 | 0.555 | 5.28 | 6.24 | 7 | d_h nch |
| li1 | 0.555 | 6.72 | 7.20 | 3 | d_h mc1 |
| li1 | 0.555 | 7.20 | 7.68 | 10 | d_h ft mc1 |
| li1 | 0.555 | 7.68 | 8.16 | 25 | d_h ft |
| li1 | 0.555 | 8.16 | 9.12 | 18 | clk ft mc0 |
| li1 | 0.555 | 12.48 | 12.96 | 6 | d_h p s_l |
| li1 | 0.555 | 12.96 | 13.44 | 2 | clk p |
| li1 | 0.555 | 13.44 | 14.40 | 40 | d_h mc1 p |
| li1 | 0.555 | 14.88 | 15.36 | 3 | d_h ncl |
| li1 | 0.925 | 1.92 | 2.40 | 24 | g nch ncl p |
| li1 | 0.925 | 2.40 | 2.88 | 6 | g ncl |
| li1 | 0.925 | 2.88 | 3.36 | 2 | d_h ncl |
| li1 | 0.925 | 4.32 | 4.80 | 6 | d_h ft |
| li1 | 0.925 | 4.80 | 5.28 | 17 | d_h ft mc0 |
| li1 | 0.925 | 5.28 | 5.76 | 28 | ft mc0 nch |
| li1 | 0.925 | 5.76 | 6.24 | 28 | d_h ft nch |
| li1 | 0.925 | 6.24 | 6.72 | 6 | ft nch |
| li1 | 0.925 | 6.72 | 7.20 | 27 | ft mc1 nch |
| li1 | 0.925 | 7.20 | 7.68 | 34 | d_h ft mc1 |
| li1 | 0.925 | 7.68 | 8.16 | 14 | d_h ft |
| li1 | 0.925 | 8.64 | 9.12 | 38 | clk d_h ft mc0 p s_l |
| li1 | 0.925 | 9.12 | 10.08 | 73 | clk d_h ncl p s_l |
| li1 | 0.925 | 11.52 | 12.00 | 2 | d_h s_h |
| li1 | 0.925 | 12.00 | 12.48 | 15 | d_h s_l |
| li1 | 0.925 | 12.48 | 12.96 | 10 | clk d_h s_l |
| li1 | 0.925 | 12.96 | 13.44 | 26 | clk d_h |
| li1 | 0.925 | 13.44 | 13.92 | 9 | clk d_h mc1 |
| li1 | 0.925 | 13.92 | 14.40 | 4 | d_h mc1 |
| li1 | 0.925 | 14.40 | 15.36 | 15 | d_h ncl |
| li1 | 1.295 | 1.44 | 1.92 | 7 | p |
| li1 | 1.295 | 1.92 | 2.40 | 12 | g p |
| li1 | 1.295 | 2.88 | 3.36 | 5 | d_h ncl |
| li1 | 1.295 | 3.84 | 4.32 | 27 | d_h ncl |
| li1 | 1.295 | 8.64 | 9.12 | 26 | clk d_h mc0 ncl |
| li1 | 1.295 | 9.12 | 9.60 | 9 | d_h ncl s_l |
| li1 | 1.295 | 9.60 | 10.08 | 10 | clk ncl |
| li1 | 1.295 | 10.08 | 10.56 | 26 | clk d_h ncl s_l |
| li1 | 1.295 | 11.04 | 11.52 | 2 | d_h s_h |
| li1 | 1.295 | 12.96 | 13.44 | 7 | clk |
| li1 | 1.295 | 14.88 | 15.36 | 2 | ncl p |
| li1 | 1.665 | 1.44 | 1.92 | 10 | d_l p |
| li1 | 1.665 | 1.92 | 2.40 | 12 | d_l g |
| li1 | 1.665 | 2.40 | 2.88 | 14 | g k |
| li1 | 1.665 | 3.36 | 3.84 | 14 | d_h g k ncl s_h |
| li1 | 1.665 | 3.84 | 4.32 | 9 | d_h ncl |
| li1 | 1.665 | 4.32 | 4.80 | 38 | clk d_h g k nch ncl |
| li1 | 1.665 | 4.80 | 5.28 | 27 | cin_l g k ncl |
| li1 | 1.665 | 5.28 | 5.76 | 21 | c0_h g k ncl |
| li1 | 1.665 | 5.76 | 6.24 | 25 | g k nch ncl |
| li1 | 1.665 | 6.24 | 6.72 | 18 | k mc0 ncl |
| li1 | 1.665 | 6.72 | 7.20 | 16 | c1_h mc0 ncl |
| li1 | 1.665 | 7.20 | 7.68 | 25 | cin_h d_l mc0 ncl |
| li1 | 1.665 | 7.68 | 8.16 | 34 | clk d_l mc0 mc1 ncl |
| li1 | 1.665 | 8.16 | 9.12 | 47 | clk d_l mc0 ncl |
| li1 | 1.665 | 9.12 | 9.60 | 9 | d_h d_l ncl s_l |
| li1 | 1.665 | 10.08 | 10.56 | 31 | clk d_h d_l ncl |
| li1 | 1.665 | 10.56 | 11.04 | 31 | c0_l d_h d_l ncl |
| li1 | 1.665 | 12.00 | 12.48 | 3 | clk d_l |
| li1 | 1.665 | 12.96 | 13.44 | 15 | clk ncl |
| li1 | 1.665 | 13.44 | 13.92 | 14 | clk d_h ncl |
| li1 | 1.665 | 13.92 | 14.40 | 14 | c1_l d_h mc1 |
| li1 | 1.665 | 14.40 | 14.88 | 21 | mc1 ncl p |
| li1 | 1.665 | 14.88 | 15.36 | 4 | ncl p |
| li1 | 2.035 | 0.00 | 0.48 | 23 | k s_l |
| li1 | 2.035 | 1.44 | 1.92 | 6 | d_h d_l |
| li1 | 2.035 | 1.92 | 2.40 | 23 | d_h d_l k |
| li1 | 2.035 | 2.88 | 3.36 | 2 | d_h d_l |
| li1 | 2.035 | 3.36 | 3.84 | 15 | d_l g k s_h |
| li1 | 2.035 | 4.32 | 4.80 | 60 | clk d_l g k nch |
| li1 | 2.035 | 4.80 | 5.28 | 6 | clk nch |
| li1 | 2.035 | 5.28 | 5.76 | 2 | g nch |
| li1 | 2.035 | 5.76 | 6.24 | 30 | d_l g k nch |
| li1 | 2.035 | 6.24 | 6.72 | 17 | clk d_l k ncl |
| li1 | 2.035 | 6.72 | 7.20 | 13 | clk d_l ncl |
| li1 | 2.035 | 7.20 | 8.16 | 82 | clk d_l mc1 ncl s_h |
| li1 | 2.035 | 8.16 | 8.64 | 12 | clk d_l mc1 |
| li1 | 2.035 | 8.64 | 9.12 | 8 | d_l mc1 |
| li1 | 2.035 | 9.12 | 9.60 | 9 | d_l ncl s_h s_l |
| li1 | 2.035 | 10.08 | 10.56 | 53 | clk d_l ncl s_h |
| li1 | 2.035 | 10.56 | 11.04 | 18 | clk d_l ncl |
| li1 | 2.035 | 11.04 | 11.52 | 4 | d_l ncl |
| li1 | 2.035 | 12.00 | 12.48 | 6 | clk d_l |
| li1 | 2.035 | 12.48 | 12.96 | 28 | clk d_l ncl s_l |
| li1 | 2.035 | 12.96 | 13.44 | 17 | clk d_h ncl |
| li1 | 2.035 | 13.44 | 13.92 | 6 | clk ncl |
| li1 | 2.405 | 0.00 | 0.48 | 21 | k s_l |
| li1 | 2.405 | 0.96 | 1.92 | 46 | d_l k s_l |
| li1 | 2.405 | 1.92 | 2.40 | 4 | d_l k |
| li1 | 2.405 | 2.40 | 3.36 | 2 | d_h d_l |
| li1 | 2.405 | 3.36 | 3.84 | 15 | d_l g s_h s_l |
| li1 | 2.405 | 4.32 | 4.80 | 37 | clk d_l g nch s_h s_l |
| li1 | 2.405 | 4.80 | 5.28 | 31 | clk d_l g nch s_h |
| li1 | 2.405 | 5.28 | 5.76 | 21 | clk d_l g s_h |
| li1 | 2.405 | 5.76 | 6.24 | 19 | clk d_l g nch s_h |
| li1 | 2.405 | 6.24 | 6.72 | 19 | clk d_l ncl s_h |
| li1 | 2.405 | 8.16 | 8.64 | 2 | d_l mc1 |
| li1 | 2.405 | 9.12 | 9.60 | 11 | d_l mc1 s_h s_l |
| li1 | 2.405 | 10.08 | 11.52 | 94 | clk d_l mc1 ncl s_h |
| li1 | 2.405 | 11.52 | 12.00 | 56 | clk mc1 ncl s_h |
| li1 | 2.405 | 12.00 | 12.48 | 28 | clk mc1 ncl s_h s_l |
| li1 | 2.405 | 14.88 | 15.36 | 5 | p |
| li1 | 2.775 | 0.96 | 1.44 | 11 | s_h s_l |
| li1 | 2.775 | 1.44 | 2.88 | 39 | k s_h s_l |
| li1 | 2.775 | 2.88 | 3.84 | 22 | d_l s_h s_l |
| li1 | 2.775 | 4.32 | 7.68 | 109 | d_l s_h s_l |
| li1 | 2.775 | 8.64 | 9.12 | 2 | mc1 s_l |
| li1 | 2.775 | 9.12 | 9.60 | 10 | mc1 s_h s_l |
| mcon | 0.555 | 12.00 | 12.48 | 1 | p |
| mcon | 0.555 | 13.92 | 14.40 | 2 | mc1 p |
| mcon | 0.925 | 1.92 | 2.40 | 1 | g |
| mcon | 0.925 | 9.12 | 9.60 | 2 | clk s_l |
| mcon | 0.925 | 12.00 | 12.48 | 1 | d_h s_l |
| mcon | 0.925 | 12.96 | 13.44 | 1 | clk |
| mcon | 1.295 | 1.44 | 1.92 | 1 | p |
| mcon | 1.295 | 2.88 | 3.36 | 1 | d_h ncl |
| mcon | 1.295 | 3.84 | 4.32 | 4 | d_h ncl |
| mcon | 1.295 | 8.64 | 9.12 | 1 | clk mc0 |
| mcon | 1.665 | 1.92 | 2.40 | 1 | g |
| mcon | 1.665 | 2.40 | 2.88 | 1 | k |
| mcon | 1.665 | 6.24 | 6.72 | 1 | k |
| mcon | 1.665 | 9.60 | 10.08 | 2 | ncl |
| mcon | 1.665 | 13.44 | 13.92 | 2 | clk |
| mcon | 1.665 | 14.40 | 14.88 | 1 | p |
| mcon | 2.035 | 0.00 | 0.48 | 1 | k s_l |
| mcon | 2.035 | 5.76 | 6.24 | 2 | g nch |
| mcon | 2.035 | 7.68 | 8.16 | 1 | clk mc1 |
| mcon | 2.035 | 10.56 | 11.04 | 2 | d_l ncl |
| mcon | 2.035 | 13.44 | 13.92 | 1 | clk ncl |
| mcon | 2.405 | 0.00 | 0.48 | 1 | k |
| mcon | 2.405 | 1.44 | 1.92 | 1 | k |
| mcon | 2.405 | 11.52 | 12.00 | 2 | clk s_h |
| mcon | 2.405 | 14.40 | 14.88 | 1 | p |
| mcon | 2.775 | 3.36 | 3.84 | 1 | s_h |
| mcon | 2.775 | 4.32 | 4.80 | 1 | s_l |
| mcon | 2.775 | 7.68 | 8.16 | 1 | s_l |
| mcon | 2.775 | 9.12 | 9.60 | 2 | mc1 s_l |
| mcon | 2.775 | 10.08 | 11.04 | 2 | mc1 |
| met1 | 0.555 | 1.44 | 2.88 | 7 | g nch |
| met1 | 0.555 | 3.36 | 3.84 | 2 | nch p |
| met1 | 0.555 | 7.20 | 8.16 | 56 | ft p |
| met1 | 0.555 | 8.16 | 8.64 | 53 | clk ft p |
| met1 | 0.555 | 8.64 | 9.12 | 17 | clk ft p s_l |
| met1 | 0.555 | 9.12 | 9.60 | 5 | clk p s_l |
| met1 | 0.555 | 9.60 | 10.08 | 4 | clk p |
| met1 | 0.555 | 11.04 | 12.00 | 59 | p s_h |
| met1 | 0.555 | 12.00 | 12.48 | 35 | p s_h s_l |
| met1 | 0.555 | 13.92 | 14.40 | 20 | d_h mc1 p |
| met1 | 0.925 | 0.00 | 0.48 | 4 | d_l s_l |
| met1 | 0.925 | 1.44 | 2.88 | 50 | g p |
| met1 | 0.925 | 2.88 | 3.84 | 15 | nch p |
| met1 | 0.925 | 3.84 | 4.32 | 7 | d_h nch |
| met1 | 0.925 | 4.32 | 4.80 | 67 | clk d_h nch ncl |
| met1 | 0.925 | 4.80 | 5.28 | 20 | d_h mc0 nch |
| met1 | 0.925 | 5.28 | 5.76 | 33 | mc0 nch |
| met1 | 0.925 | 5.76 | 6.24 | 51 | g mc0 nch ncl |
| met1 | 0.925 | 6.24 | 6.72 | 32 | mc0 nch |
| met1 | 0.925 | 6.72 | 7.20 | 14 | c1_h k mc0 nch ncl |
| met1 | 0.925 | 7.20 | 7.68 | 8 | d_h mc1 |
| met1 | 0.925 | 7.68 | 8.16 | 63 | clk d_h mc0 mc1 |
| met1 | 0.925 | 8.16 | 8.64 | 12 | clk d_h mc1 |
| met1 | 0.925 | 8.64 | 9.60 | 33 | clk d_h s_l |
| met1 | 0.925 | 9.60 | 11.04 | 13 | clk s_l |
| met1 | 0.925 | 11.52 | 12.00 | 9 | s_h s_l |
| met1 | 0.925 | 12.00 | 12.48 | 56 | d_h p s_h s_l |
| met1 | 0.925 | 12.96 | 13.44 | 7 | clk p |
| met1 | 0.925 | 13.44 | 13.92 | 9 | clk d_h mc1 p |
| met1 | 0.925 | 13.92 | 14.40 | 6 | d_h mc1 p |
| met1 | 0.925 | 14.40 | 14.88 | 3 | c1_l mc1 p |
| met1 | 1.295 | 0.00 | 0.48 | 5 | d_l k s_l |
| met1 | 1.295 | 0.48 | 0.96 | 6 | d_l s_l |
| met1 | 1.295 | 1.44 | 1.92 | 2 | p |
| met1 | 1.295 | 1.92 | 2.40 | 6 | g |
| met1 | 1.295 | 2.88 | 3.84 | 25 | d_h ncl s_h |
| met1 | 1.295 | 3.84 | 4.32 | 26 | clk d_h ncl |
| met1 | 1.295 | 4.32 | 4.80 | 54 | cin_l clk d_h ncl |
| met1 | 1.295 | 4.80 | 5.28 | 13 | c0_h cin_l clk d_h ncl |
| met1 | 1.295 | 5.28 | 5.76 | 10 | c0_h cin_l g nch ncl |
| met1 | 1.295 | 5.76 | 6.24 | 41 | c0_h g k nch ncl |
| met1 | 1.295 | 6.24 | 6.72 | 26 | clk g k mc0 nch ncl |
| met1 | 1.295 | 6.72 | 7.20 | 13 | c1_h cin_h k mc0 ncl |
| met1 | 1.295 | 7.20 | 7.68 | 10 | c1_h cin_h clk mc0 mc1 |
| met1 | 1.295 | 7.68 | 8.16 | 57 | cin_h clk mc0 mc1 ncl |
| met1 | 1.295 | 8.16 | 8.64 | 23 | clk mc0 mc1 |
| met1 | 1.295 | 8.64 | 9.12 | 11 | clk mc0 |
| met1 | 1.295 | 9.12 | 9.60 | 9 | clk d_h s_l |
| met1 | 1.295 | 9.60 | 10.08 | 10 | clk d_h |
| met1 | 1.295 | 10.08 | 11.04 | 21 | c0_l clk d_h |
| met1 | 1.295 | 11.04 | 11.52 | 2 | c0_l d_h |
| met1 | 1.295 | 11.52 | 12.00 | 9 | d_h s_h |
| met1 | 1.295 | 12.00 | 12.48 | 46 | clk d_h s_h s_l |
| met1 | 1.295 | 12.96 | 13.44 | 7 | clk |
| met1 | 1.295 | 13.44 | 13.92 | 7 | c1_l clk d_h |
| met1 | 1.295 | 14.40 | 14.88 | 6 | c1_l mc1 p |
| met1 | 1.665 | 0.00 | 0.48 | 10 | k s_l |
| met1 | 1.665 | 0.96 | 1.44 | 1 | d_l k |
| met1 | 1.665 | 1.92 | 2.40 | 6 | d_l g |
| met1 | 1.665 | 2.40 | 2.88 | 12 | g k |
| met1 | 1.665 | 2.88 | 3.84 | 10 | k s_h |
| met1 | 1.665 | 3.84 | 4.32 | 6 | clk k |
| met1 | 1.665 | 4.32 | 4.80 | 15 | cin_l clk k |
| met1 | 1.665 | 4.80 | 5.28 | 9 | c0_h cin_l clk k |
| met1 | 1.665 | 5.28 | 5.76 | 11 | c0_h cin_l g k nch |
| met1 | 1.665 | 5.76 | 6.24 | 47 | c0_h clk g k nch ncl |
| met1 | 1.665 | 6.24 | 6.72 | 35 | clk g k nch ncl |
| met1 | 1.665 | 7.20 | 7.68 | 21 | c1_h cin_h clk mc1 ncl |
| met1 | 1.665 | 7.68 | 8.16 | 67 | cin_h clk d_l mc1 ncl |
| met1 | 1.665 | 8.16 | 8.64 | 22 | clk mc1 ncl |
| met1 | 1.665 | 8.64 | 9.12 | 13 | clk ncl s_l |
| met1 | 1.665 | 9.12 | 9.60 | 6 | ncl s_l |
| met1 | 1.665 | 9.60 | 10.08 | 6 | clk ncl |
| met1 | 1.665 | 10.08 | 10.56 | 15 | c0_l clk ncl |
| met1 | 1.665 | 10.56 | 11.04 | 22 | c0_l clk d_l ncl |
| met1 | 1.665 | 11.04 | 11.52 | 2 | c0_l ncl |
| met1 | 1.665 | 11.52 | 12.00 | 2 | clk ncl |
| met1 | 1.665 | 12.00 | 12.48 | 11 | clk ncl s_h s_l |
| met1 | 1.665 | 12.48 | 12.96 | 12 | clk ncl s_l |
| met1 | 1.665 | 12.96 | 13.44 | 7 | clk |
| met1 | 1.665 | 13.44 | 13.92 | 8 | c1_l clk d_h |
| met1 | 1.665 | 14.40 | 14.88 | 7 | c1_l mc1 p |
| met1 | 2.035 | 0.00 | 0.96 | 34 | k s_l |
| met1 | 2.035 | 0.96 | 1.44 | 10 | d_l k p |
| met1 | 2.035 | 1.44 | 2.40 | 30 | d_l g k p |
| met1 | 2.035 | 2.40 | 2.88 | 41 | g k s_h |
| met1 | 2.035 | 2.88 | 3.84 | 15 | g s_h |
| met1 | 2.035 | 3.84 | 4.32 | 9 | clk g |
| met1 | 2.035 | 4.32 | 4.80 | 24 | cin_l clk g |
| met1 | 2.035 | 4.80 | 5.28 | 16 | c0_h cin_l clk g |
| met1 | 2.035 | 5.28 | 5.76 | 17 | c0_h cin_l clk g nch |
| met1 | 2.035 | 5.76 | 6.24 | 22 | c0_h clk g nch |
| met1 | 2.035 | 6.24 | 6.72 | 8 | c1_h clk k ncl |
| met1 | 2.035 | 6.72 | 7.20 | 16 | c1_h cin_h clk k ncl |
| met1 | 2.035 | 7.20 | 7.68 | 4 | c1_h cin_h clk ncl |
| met1 | 2.035 | 7.68 | 8.16 | 57 | cin_h clk d_l mc1 s_h s_l |
| met1 | 2.035 | 8.16 | 8.64 | 17 | clk d_l mc1 |
| met1 | 2.035 | 8.64 | 9.12 | 9 | clk d_l s_l |
| met1 | 2.035 | 9.12 | 9.60 | 6 | d_l s_l |
| met1 | 2.035 | 9.60 | 10.08 | 9 | clk d_l |
| met1 | 2.035 | 10.08 | 11.04 | 59 | c0_l clk d_l ncl |
| met1 | 2.035 | 11.52 | 12.00 | 16 | clk ncl s_h |
| met1 | 2.035 | 12.00 | 12.48 | 53 | clk ncl s_h s_l |
| met1 | 2.035 | 12.48 | 12.96 | 39 | clk ncl s_l |
| met1 | 2.035 | 12.96 | 13.44 | 11 | clk ncl |
| met1 | 2.035 | 13.44 | 13.92 | 7 | c1_l clk d_h ncl |
| met1 | 2.035 | 14.40 | 14.88 | 8 | c1_l mc1 p |
| met1 | 2.405 | 0.00 | 0.48 | 2 | k |
| met1 | 2.405 | 1.44 | 2.88 | 19 | k s_h |
| met1 | 2.405 | 2.88 | 3.84 | 19 | d_l s_h |
| met1 | 2.405 | 3.84 | 5.28 | 49 | clk d_l s_l |
| met1 | 2.405 | 5.28 | 6.72 | 54 | clk d_l g s_l |
| met1 | 2.405 | 6.72 | 7.20 | 12 | clk d_l s_l |
| met1 | 2.405 | 7.20 | 8.16 | 49 | clk d_l s_h s_l |
| met1 | 2.405 | 8.16 | 8.64 | 2 | clk s_h |
| met1 | 2.405 | 8.64 | 9.60 | 9 | s_h s_l |
| met1 | 2.405 | 9.60 | 12.00 | 48 | clk s_h |
| met1 | 2.405 | 12.00 | 12.48 | 17 | clk mc1 s_h s_l |
| met1 | 2.405 | 12.48 | 12.96 | 2 | clk s_l |
| met1 | 2.405 | 13.44 | 13.92 | 2 | clk d_h |
| met1 | 2.405 | 14.40 | 14.88 | 1 | p |
| met1 | 2.775 | 0.00 | 0.48 | 2 | k s_l |
| met1 | 2.775 | 0.48 | 2.40 | 48 | k s_h s_l |
| met1 | 2.775 | 2.40 | 3.84 | 45 | s_h s_l |
| met1 | 2.775 | 3.84 | 7.20 | 167 | clk s_h s_l |
| met1 | 2.775 | 7.20 | 8.16 | 17 | s_h s_l |
| met1 | 2.775 | 8.64 | 9.60 | 13 | mc1 s_l |
| met1 | 2.775 | 9.60 | 12.00 | 33 | clk mc1 |
| met1 | 2.775 | 12.00 | 12.96 | 36 | clk mc1 s_l |

### amrail__sum_select_d2

amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.4 s; 20 pack middle unsat 0.0 s; 21 route unknown 11.0 s; 21 route joined unknown 13.3 s; 21 route staggered unknown 14.9 s; 21 route middle unknown 19.5 s; 22 route unknown 8.6 s; 22 route joined unknown 7.4 s; 22 route staggered unknown 8.7 s; 22 route middle unknown 8.1 s; 23 route unknown 8.2 s; 23 route joined unknown 10.1 s; 23 route staggered unknown 9.8 s; 23 route middle unknown 8.5 s; 24 route unknown 7.9 s; 24 route joined unknown 7.3 s; 24 route staggered unknown 7.5 s; 24 route middle unknown 7.7 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 169 conflicts left after 60 rounds; after pins: 102 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 3.36 | 3.84 | 37 | clk mc0 nch s_l |
| li1 | 0.555 | 3.84 | 4.32 | 11 | clk mc0 |
| li1 | 0.555 | 6.24 | 6.72 | 4 | mc1 ncl |
| li1 | 0.925 | 0.00 | 0.48 | 2 | g nch |
| li1 | 0.925 | 0.48 | 0.96 | 36 | d_h g nch s_l |
| li1 | 0.925 | 1.92 | 2.40 | 21 | nch s_h s_l |
| li1 | 0.925 | 3.84 | 4.32 | 2 | clk mc0 |
| li1 | 0.925 | 4.80 | 5.28 | 1 | mc0 nch |
| li1 | 0.925 | 5.28 | 5.76 | 2 | mc0 nch ncl |
| li1 | 0.925 | 5.76 | 6.24 | 4 | mc0 mc1 ncl |
| li1 | 0.925 | 6.24 | 6.72 | 1 | mc1 ncl |
| li1 | 0.925 | 9.60 | 10.08 | 1 | d_h ncl |
| li1 | 0.925 | 10.08 | 10.56 | 2 | d_h nch ncl |
| li1 | 0.925 | 10.56 | 11.04 | 3 | d_h d_l nch |
| li1 | 1.295 | 0.00 | 0.48 | 10 | g s_l |
| li1 | 1.295 | 0.48 | 0.96 | 8 | g |
| li1 | 1.295 | 7.68 | 8.16 | 12 | nch s_l |
| li1 | 1.665 | 0.00 | 0.48 | 9 | g s_l |
| li1 | 1.665 | 0.48 | 0.96 | 12 | g s_h |
| li1 | 1.665 | 1.44 | 1.92 | 18 | d_h s_h s_l |
| li1 | 1.665 | 2.88 | 3.36 | 10 | cin_l s_h s_l |
| li1 | 1.665 | 3.36 | 3.84 | 18 | clk s_l |
| li1 | 1.665 | 3.84 | 4.32 | 19 | clk mc0 s_l |
| li1 | 1.665 | 4.32 | 4.80 | 18 | c1_h mc0 s_l |
| li1 | 1.665 | 4.80 | 5.28 | 16 | c0_h d_l mc0 s_l |
| li1 | 1.665 | 5.28 | 5.76 | 13 | c0_l mc0 nch s_l |
| li1 | 1.665 | 5.76 | 6.24 | 14 | c1_l nch s_l |
| li1 | 1.665 | 6.24 | 6.72 | 12 | cin_h nch s_l |
| li1 | 1.665 | 6.72 | 7.20 | 2 | d_l s_l |
| li1 | 1.665 | 7.68 | 8.16 | 10 | d_l s_l |
| li1 | 1.665 | 9.12 | 9.60 | 12 | d_h g |
| li1 | 2.035 | 0.48 | 0.96 | 13 | g s_h |
| li1 | 2.035 | 1.44 | 1.92 | 14 | d_h s_h |
| li1 | 2.035 | 3.84 | 4.80 | 4 | d_h g |
| li1 | 2.035 | 6.72 | 7.20 | 12 | d_l s_l |
| li1 | 2.405 | 0.00 | 0.48 | 12 | g s_h |
| li1 | 2.405 | 2.40 | 2.88 | 12 | g s_h |
| li1 | 2.405 | 2.88 | 3.36 | 11 | d_l g s_h s_l |
| li1 | 2.405 | 4.32 | 4.80 | 31 | d_h d_l g s_l |
| li1 | 2.405 | 4.80 | 5.28 | 8 | d_l g |
| li1 | 2.405 | 5.28 | 6.24 | 8 | d_h g |
| li1 | 2.405 | 6.24 | 7.20 | 2 | d_l s_l |
| li1 | 2.775 | 0.96 | 1.44 | 6 | g |
| li1 | 2.775 | 5.28 | 7.20 | 40 | d_h g |
| mcon | 0.925 | 0.48 | 0.96 | 1 | g |
| mcon | 0.925 | 3.84 | 4.32 | 1 | clk mc0 |
| mcon | 1.295 | 0.00 | 0.48 | 1 | s_l |
| mcon | 1.295 | 7.68 | 8.16 | 1 | s_l |
| mcon | 1.665 | 3.84 | 4.32 | 2 | clk |
| mcon | 1.665 | 9.12 | 9.60 | 1 | g |
| mcon | 2.035 | 1.44 | 1.92 | 1 | s_h |
| mcon | 2.405 | 0.48 | 0.96 | 1 | s_h |
| mcon | 2.405 | 3.36 | 3.84 | 1 | g |
| mcon | 2.405 | 4.32 | 4.80 | 1 | g |
| mcon | 2.775 | 0.48 | 1.44 | 4 | g |
| mcon | 2.775 | 6.72 | 7.20 | 1 | g |
| met1 | 0.555 | 0.00 | 0.96 | 8 | g s_l |
| met1 | 0.555 | 1.92 | 2.88 | 9 | nch s_h |
| met1 | 0.555 | 2.88 | 4.32 | 9 | clk nch |
| met1 | 0.555 | 6.24 | 6.72 | 3 | nch ncl |
| met1 | 0.555 | 7.68 | 8.16 | 1 | nch s_l |
| met1 | 0.925 | 0.00 | 0.48 | 3 | s_l |
| met1 | 0.925 | 0.48 | 0.96 | 5 | g |
| met1 | 0.925 | 1.44 | 1.92 | 1 | s_h s_l |
| met1 | 0.925 | 1.92 | 2.40 | 1 | nch s_h |
| met1 | 0.925 | 2.88 | 3.36 | 5 | cin_l clk s_l |
| met1 | 0.925 | 3.84 | 4.32 | 20 | clk mc0 |
| met1 | 0.925 | 4.32 | 4.80 | 2 | c1_h clk mc0 |
| met1 | 0.925 | 5.28 | 5.76 | 2 | c0_h c0_l mc0 |
| met1 | 0.925 | 5.76 | 6.24 | 2 | c0_l c1_l nch |
| met1 | 0.925 | 6.24 | 6.72 | 10 | cin_h nch ncl |
| met1 | 0.925 | 7.20 | 8.16 | 5 | nch s_l |
| met1 | 1.295 | 0.00 | 0.48 | 2 | s_l |
| met1 | 1.295 | 0.48 | 0.96 | 7 | g |
| met1 | 1.295 | 1.44 | 2.88 | 15 | s_h s_l |
| met1 | 1.295 | 2.88 | 3.36 | 4 | cin_l clk s_l |
| met1 | 1.295 | 3.84 | 4.32 | 4 | clk |
| met1 | 1.295 | 4.32 | 4.80 | 7 | c0_h c1_h clk mc0 |
| met1 | 1.295 | 4.80 | 5.28 | 7 | c0_h c0_l c1_h mc0 |
| met1 | 1.295 | 5.28 | 5.76 | 2 | c0_h c0_l mc0 |
| met1 | 1.295 | 5.76 | 6.24 | 7 | c0_l c1_l cin_h nch |
| met1 | 1.295 | 6.24 | 6.72 | 5 | c1_l cin_h nch |
| met1 | 1.295 | 7.20 | 8.16 | 10 | s_l |
| met1 | 1.295 | 8.64 | 10.08 | 7 | d_h g |
| met1 | 1.665 | 0.00 | 0.48 | 10 | g s_h s_l |
| met1 | 1.665 | 0.48 | 0.96 | 13 | g s_l |
| met1 | 1.665 | 0.96 | 2.40 | 12 | d_h s_h |
| met1 | 1.665 | 2.88 | 3.36 | 4 | cin_l clk s_l |
| met1 | 1.665 | 3.36 | 3.84 | 5 | cin_l clk g s_l |
| met1 | 1.665 | 3.84 | 4.32 | 9 | c1_h clk g s_l |
| met1 | 1.665 | 4.32 | 4.80 | 7 | c0_h c1_h clk s_l |
| met1 | 1.665 | 4.80 | 5.28 | 7 | c0_h c0_l c1_h s_l |
| met1 | 1.665 | 5.28 | 5.76 | 7 | c0_h c0_l c1_l s_l |
| met1 | 1.665 | 5.76 | 6.24 | 7 | c0_l c1_l cin_h s_l |
| met1 | 1.665 | 6.24 | 6.72 | 6 | c1_l cin_h s_l |
| met1 | 1.665 | 6.72 | 7.20 | 2 | cin_h s_l |
| met1 | 1.665 | 9.12 | 9.60 | 2 | g |
| met1 | 2.035 | 0.00 | 0.48 | 6 | g s_h s_l |
| met1 | 2.035 | 0.48 | 0.96 | 10 | g s_h |
| met1 | 2.035 | 0.96 | 2.40 | 14 | s_h |
| met1 | 2.035 | 2.40 | 2.88 | 2 | cin_l g s_h |
| met1 | 2.035 | 3.36 | 3.84 | 9 | cin_l clk g s_l |
| met1 | 2.035 | 3.84 | 4.32 | 11 | c1_h clk g s_l |
| met1 | 2.035 | 4.80 | 5.28 | 4 | c0_h d_l g |
| met1 | 2.035 | 7.20 | 8.16 | 5 | d_l s_l |
| met1 | 2.035 | 9.12 | 9.60 | 2 | g |
| met1 | 2.405 | 0.00 | 0.96 | 17 | g s_h |
| met1 | 2.405 | 2.40 | 2.88 | 1 | g s_h |
| met1 | 2.405 | 3.36 | 4.80 | 8 | g |
| met1 | 2.405 | 4.80 | 5.28 | 2 | d_l g |
| met1 | 2.405 | 5.28 | 7.68 | 28 | d_h g |
| met1 | 2.775 | 0.00 | 0.96 | 6 | g s_h |
| met1 | 2.775 | 0.96 | 1.44 | 2 | g |
| met1 | 2.775 | 2.40 | 2.88 | 1 | g |
| met1 | 2.775 | 3.36 | 5.28 | 15 | d_l g |
| met1 | 2.775 | 5.28 | 5.76 | 1 | d_h g |
| met1 | 2.775 | 6.72 | 7.68 | 6 | g |


Built: 58 of 76; retries: 27 cells needed at least one.
