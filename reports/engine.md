# Engine report

Made by `make engine` at 9f3130a.

CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track assignment -> drawing (`amrail.engine`); built, checked and reported by `python -m amrail.engine_report` (`make engine`), each CDL in a process of its own, its CPU seconds from `getrusage` there. Packing puts each gate contact in a channel the engine may use (middle, top; docs/template.md); when such a packing does not route, the same width is tried with gate columns joined in poly to a same-net neighbour as well ('joined'), then with every contact in the middle channel ('middle'), before a site is added (`engine.PACKINGS`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net and keeps an access point per pin free, first holding each pin's point (60 rounds), then, when that gives no routing on a cell too wide for the full model, looking for one after each round (200 rounds); then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count within 60M resource units; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites). A signal pin's LEF port is its net's li1 (bars, as hs); the router keeps one access point of each pin free for the block router's via stack. A gate column whose gate net is its left neighbour's may join it by a poly bar and take no contact of its own (docs/template.md, 'Gates joined in poly').

| cell | T | sites | before: sites | CPU s | before: CPU s | signal met1 um^2 (share) | before: signal met1 | placement (density) | attempts (sites stage status s) | router | gate contacts bottom / middle / top | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | 8 | 6 | 6 | 39 | 45 | 1.87 (22.9 %) | 1.87 (22.9 %) | flat (3) | 6 route sat 35.3 | full model (maze: reserve pins: 82 conflicts left after 60 rounds) | 0 / 5 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi21 | 6 | 4 | 4 | 3 | 4 | 0.56 (10.3 %) | 0.56 (10.3 %) | flat (1) | 4 route sat 2.1 | maze 7 rounds, reserve pins, corridor 1 | 0 / 3 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi22 | 8 | 5 | 5 | 8 | 10 | 0.74 (10.9 %) | 0.74 (10.9 %) | flat (2) | 5 route sat 6.4 | maze 20 rounds, reserve pins, corridor 2 | 0 / 4 / 0 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_d1 | 14 | 15 | 15 | 84 | 112 | 1.61 (7.9 %) | 1.61 (7.9 %) | flat (2) | 15 route sat 40.9 | maze 20 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 8 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_h | 7 | 8 | 8 | 9 | 12 | 0.76 (7.0 %) | 0.76 (7.0 %) | flat (2) | 8 route sat 7.7 | maze 3 rounds, reserve pins, corridor 1 | 0 / 4 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_l | 7 | 8 | 8 | 9 | 12 | 0.86 (7.9 %) | 0.86 (7.9 %) | flat (2) | 8 route sat 7.6 | maze 3 rounds, reserve pins, corridor 1 | 0 / 4 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_d1 | 27 | 31 | not built | 320 | 388 | 16.95 (40.1 %) | - | clustered (13 -> 6) | 28 pack unsat 0.1; 28 pack joined unsat 0.1; 28 pack middle unsat 0.0; 29 pack unsat 0.1; 29 pack joined unsat 0.1; 29 pack middle unsat 0.0; 30 route unknown 22.4; 30 route joined unknown 22.5; 30 route middle unknown 27.3; 31 route unknown 35.7; 31 route joined sat 136.5 | maze 200 rounds, after pins, corridor 2, 10 crossings planned | 0 / 15 / 3 | 0.90 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: amrail__gpk_d1 a_l: MX MY R0 R180 |
| gpk_g | 8 | 9 | 9 | 24 | 27 | 1.81 (14.8 %) | 1.81 (14.8 %) | flat (2) | 9 route sat 20.3 | maze 48 rounds, reserve pins, corridor 1 | 0 / 5 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_k | 8 | 9 | 9 | 27 | 28 | 1.78 (14.5 %) | 1.78 (14.5 %) | flat (2) | 9 route sat 23.3 | maze 48 rounds, reserve pins, corridor 1 | 0 / 5 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_p | 11 | 15 | 16 | 1491 | 1009 | 3.58 (17.5 %) | 3.28 (15.1 %) | flat (4) | 12 route unknown 255.3; 12 route joined unknown 287.4; 12 route middle unknown 293.4; 12 route unknown 211.6; 12 route middle unknown 254.0; 13 route unknown 23.8; 13 route joined unknown 16.3; 13 route middle unknown 20.3; 14 route unknown 29.9; 14 route joined unknown 18.0; 14 route middle unknown 10.3; 15 route unknown 24.2; 15 route joined sat 27.7 | maze 200 rounds, after pins, corridor 1 | 0 / 7 / 1 | 0.80 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| mux2 | 12 | 8 | 8 | 827 | 510 | 4.33 (39.7 %) | 4.33 (39.7 %) | flat, gate order 4 (3) | 8 route unsat 62.4; 8 route unknown 181.7; 8 route unknown 175.0; 8 route joined unsat 292.2; 8 route sat 104.3 | full model (maze: reserve pins: 28 conflicts left after 60 rounds) | 0 / 7 / 0 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nand2 | 4 | 3 | 3 | 1 | 3 | 0.36 (8.9 %) | 0.36 (8.9 %) | flat (1) | 3 route sat 1.0 | maze 1 rounds, reserve pins, corridor 1 | 0 / 2 / 0 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nor3 | 6 | 4 | 4 | 2 | 4 | 0.68 (12.4 %) | 0.68 (12.4 %) | flat (1) | 4 route sat 1.4 | maze 7 rounds, reserve pins, corridor 1 | 0 / 3 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| xor2 | 10 | 7 | 7 | 43 | 58 | 2.85 (29.9 %) | 2.85 (29.9 %) | flat (3) | 7 route sat 35.8 | maze 42 rounds, reserve pins, corridor 2 | 0 / 5 / 0 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| ao22_d1 | 11 | 13 | not built | 2364 | >900 | 3.36 (18.9 %) | - | flat (3) | 12 route unknown 246.0; 12 route joined unknown 246.6; 12 route middle unknown 282.6; 12 route unsat 277.0; 12 route middle unsat 167.2; 12 route unknown 263.9; 12 route middle unknown 170.5; 12 route unknown 190.7; 12 route middle unknown 172.7; 12 route unknown 153.6; 12 route middle unknown 158.1; 13 route unknown 6.0; 13 route joined sat 26.2 | maze 41 rounds, reserve pins, corridor 1 | 0 / 7 / 1 | 0.85 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| g3h4_d1 | 26 | NOT BUILT | not built | 430 | 459 | - | - | | g3h4_d1: no packing/routing up to 31 sites (25 pack unsat 0.1 s; 25 pack joined unsat 0.1 s; 25 pack middle unsat 0.1 s; 26 pack unsat 0.1 s; 26 pack joined unsat 0.1 s; 26 pack middle unsat 0.1 s; 27 pack unsat 0.1 s; 27 route joined unknown 34.9 s; 27 pack middle unsat 0.1 s; 28 route unknown 37.9 s; 28 route joined unknown 42.6 s; 28 route middle unknown 30.2 s; 29 route unknown 24.1 s; 29 route joined unknown 28.5 s; 29 route middle unknown 35.8 s; 30 route unknown 32.5 s; 30 route joined unknown 21.5 s; 30 route middle unknown 19.1 s; 31 route unknown 18.9 s; 31 route joined unknown 15.7 s; 31 route middle unknown 17.7 s) | | | | |
| amrail__and2_d1 | 13 | 13 | 13 | 41 | 63 | 2.84 (16.0 %) | 2.84 (16.0 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 35.5 | maze 20 rounds, reserve pins, corridor 2 | 0 / 8 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__and2_d2 | 12 | 13 | 13 | 40 | 50 | 1.92 (10.9 %) | 1.92 (10.9 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 31.4 | maze 20 rounds, reserve pins, corridor 2 | 0 / 8 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d1 | 15 | 15 | 16 | 78 | 85 | 1.40 (6.8 %) | 1.21 (5.5 %) | flat (3) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 18.3; 15 route joined sat 51.7 | maze 60 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 9 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d2 | 14 | 16 | 16 | 147 | 161 | 3.20 (14.7 %) | 3.20 (14.7 %) | flat (3) | 14 pack unsat 0.1; 14 pack middle unsat 0.0; 15 route unknown 17.7; 15 route middle unknown 14.2; 16 route sat 31.0 | maze 20 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 10 / 2 | 0.88 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_g | 7 | 7 | 7 | 5 | 8 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 3.9 | maze 3 rounds, reserve pins, corridor 1 | 0 / 4 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_k | 7 | 7 | 7 | 6 | 7 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 5.2 | maze 3 rounds, reserve pins, corridor 1 | 0 / 4 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_p | 9 | 9 | 9 | 18 | 17 | 1.98 (16.1 %) | 1.98 (16.1 %) | flat (2) | 9 route sat 15.1 | maze 20 rounds, reserve pins, corridor 1 | 0 / 6 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_g | 6 | 7 | 7 | 4 | 6 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 3.6 | maze 3 rounds, reserve pins, corridor 1 | 0 / 5 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_k | 6 | 7 | 7 | 4 | 5 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 3.6 | maze 3 rounds, reserve pins, corridor 1 | 0 / 5 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_p | 8 | 9 | 9 | 21 | 21 | 1.38 (11.3 %) | 1.38 (11.3 %) | flat (2) | 9 route sat 15.5 | maze 60 rounds, reserve pins, corridor 1 | 0 / 6 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d1 | 13 | 13 | 13 | 62 | 36 | 4.18 (23.6 %) | 4.18 (23.6 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 58.7 | maze 24 rounds, reserve pins, corridor 1 | 0 / 8 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d2 | 12 | 13 | 13 | 81 | 46 | 2.57 (14.5 %) | 2.57 (14.5 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 70.2 | maze 23 rounds, reserve pins, corridor 2 | 0 / 8 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_h | 16 | 16 | 17 | 109 | 202 | 4.32 (19.8 %) | 2.99 (12.9 %) | flat (4) | 15 pack unsat 0.1; 15 pack joined unsat 0.1; 15 pack middle unsat 0.1; 16 route unknown 57.6; 16 route joined sat 42.4 | maze 59 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 11 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_l | 16 | 20 | not built | 226 | 212 | 7.76 (28.5 %) | - | flat (6) | 15 pack unsat 0.1; 15 pack middle unsat 0.0; 16 route unknown 22.5; 16 route middle unknown 24.7; 17 route unknown 17.9; 17 route middle unknown 15.2; 18 route unknown 34.8; 18 route middle unknown 11.9; 19 route unknown 11.8; 19 route middle unknown 12.2; 20 route sat 67.7 | maze 200 rounds, after pins, corridor 2, 3 crossings planned | 0 / 12 / 2 | 0.80 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_h | 15 | 16 | 17 | 101 | 132 | 3.10 (14.2 %) | 3.38 (14.6 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 pack middle unsat 0.0; 16 pack unsat 0.0; 16 route joined sat 36.9 | maze 20 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 12 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_l | 15 | 16 | 16 | 172 | 143 | 4.87 (22.3 %) | 7.19 (33.0 %) | flat (4) | 15 pack unsat 0.1; 15 pack joined unsat 0.1; 15 pack middle unsat 0.1; 16 route sat 67.7 | maze 20 rounds, after pins, corridor 1, 3 crossings planned | 0 / 13 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c0 | 15 | 16 | 16 | 79 | 81 | 3.48 (16.0 %) | 3.48 (16.0 %) | flat (4) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 10.7; 15 route joined unknown 12.0; 15 route middle unknown 12.0; 16 route sat 37.3 | maze 18 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 10 / 2 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c1 | 17 | 20 | 20 | 222 | 214 | 8.38 (30.7 %) | 8.38 (30.7 %) | flat (5) | 16 pack unsat 0.1; 16 pack middle unsat 0.0; 17 route unknown 35.4; 17 route middle unknown 33.3; 18 route unknown 13.9; 18 route middle unknown 28.7; 19 route unknown 23.2; 19 route middle unknown 15.4; 20 route sat 58.2 | maze 41 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 12 / 2 | 0.85 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c0 | 14 | 16 | 16 | 144 | 144 | 3.98 (18.3 %) | 3.98 (18.3 %) | flat (3) | 14 pack unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 25.6; 16 route sat 30.4 | maze 17 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 12 / 0 | 0.88 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c1 | 16 | 18 | 18 | 251 | 190 | 5.11 (20.8 %) | 5.11 (20.8 %) | flat (5) | 16 pack unsat 0.1; 16 pack joined unsat 0.1; 16 pack middle unsat 0.1; 17 route unknown 29.9; 17 route joined unknown 34.2; 17 route middle unknown 40.1; 18 route sat 58.2 | maze 11 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 13 / 1 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_h | 18 | 19 | 19 | 74 | 131 | 4.68 (18.1 %) | 4.68 (18.1 %) | flat (6) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 pack middle unsat 0.0; 18 route unknown 13.0; 18 route joined unknown 14.8; 18 route middle unknown 14.2; 19 route sat 25.9 | maze 34 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 15 / 1 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_l | 18 | 19 | 20 | 72 | 97 | 5.43 (21.0 %) | 6.41 (23.5 %) | flat (7) | 17 pack unsat 0.1; 17 pack joined unsat 0.1; 17 pack middle unsat 0.1; 18 pack unsat 0.1; 18 route joined unknown 15.1; 18 pack middle unsat 0.0; 19 route unknown 7.6; 19 route joined sat 36.3 | maze 23 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 14 / 1 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_h | 17 | 18 | 19 | 73 | 63 | 2.83 (11.5 %) | 3.51 (13.5 %) | flat (3) | 16 pack unsat 0.1; 16 pack joined unsat 0.1; 16 pack middle unsat 0.1; 17 pack unsat 0.1; 17 pack joined unsat 0.1; 17 pack middle unsat 0.1; 18 pack unsat 0.1; 18 route joined sat 53.7 | maze 20 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 13 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_l | 17 | 20 | 20 | 276 | 249 | 9.32 (34.2 %) | 9.32 (34.2 %) | flat (5) | 17 pack unsat 0.1; 17 pack joined unsat 0.1; 17 pack middle unsat 0.1; 18 pack unsat 0.1; 18 route joined unknown 20.1; 18 pack middle unsat 0.1; 19 route unknown 18.8; 19 route joined unknown 29.8; 19 route middle unknown 34.2; 20 route unknown 20.7; 20 route joined unknown 24.2; 20 route middle sat 55.6 | maze 22 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 16 / 0 | 0.85 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_h | 14 | 15 | 15 | 87 | 141 | 3.22 (15.8 %) | 3.22 (15.8 %) | flat (4) | 13 pack unsat 0.0; 13 pack middle unsat 0.0; 14 route unknown 21.4; 14 route middle unknown 20.4; 15 route sat 37.7 | maze 45 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 10 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_l | 13 | 13 | 13 | 43 | 50 | 1.52 (8.6 %) | 1.52 (8.6 %) | flat (2) | 12 pack unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 34.7 | maze 7 rounds, reserve pins, corridor 1 | 0 / 10 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_h | 13 | 15 | 15 | 105 | 110 | 5.01 (24.5 %) | 5.01 (24.5 %) | flat (3) | 13 pack unsat 0.1; 13 pack middle unsat 0.0; 14 route unknown 14.1; 14 route middle unknown 15.8; 15 route unknown 11.0; 15 route middle sat 54.0 | maze 20 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 12 / 0 | 0.87 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_l | 12 | 13 | 13 | 27 | 44 | 1.31 (7.4 %) | 1.31 (7.4 %) | flat (2) | 12 pack unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 15.1 | maze 11 rounds, reserve pins, corridor 1 | 0 / 11 / 0 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__input_gate_d1 | 13 | 13 | not built | 1454 | >900 | 4.21 (23.8 %) | - | flat (4) | 12 route unknown 585.6; 12 route middle unknown 505.2; 12 route unknown 185.3; 12 route middle unsat 127.0; 13 route sat 29.0 | maze 38 rounds, reserve pins, corridor 1 | 0 / 7 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d1_h | 20 | NOT BUILT | not built | 432 | 429 | - | - | | amrail__manchester3_d1_h: no packing/routing up to 25 sites (20 pack unsat 0.1 s; 20 pack joined unsat 0.1 s; 20 pack middle unsat 0.1 s; 21 route unknown 34.6 s; 21 route joined unknown 27.2 s; 21 route middle unknown 47.5 s; 22 route unknown 23.5 s; 22 route joined unknown 27.2 s; 22 route middle unknown 23.4 s; 23 route unknown 16.4 s; 23 route joined unknown 26.9 s; 23 route middle unknown 21.0 s; 24 route unknown 23.0 s; 24 route joined unknown 24.0 s; 24 route middle unknown 25.8 s; 25 route unknown 28.6 s; 25 route joined unknown 23.6 s; 25 route middle unknown 33.3 s) | | | | |
| amrail__manchester3_d1_l | 20 | 23 | 24 | 289 | 348 | 10.78 (34.4 %) | 11.77 (36.0 %) | flat (6) | 20 pack unsat 0.1; 20 route joined unknown 38.9; 20 pack middle unsat 0.1; 21 route unknown 50.9; 21 route joined unknown 24.2; 21 route middle unknown 18.2; 22 route unknown 11.1; 22 route joined unknown 11.0; 22 route middle unknown 10.9; 23 route unknown 10.4; 23 route joined unknown 10.6; 23 route middle sat 83.0 | maze 200 rounds, after pins, corridor 2, 6 crossings planned | 0 / 16 / 0 | 0.87 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_h | 19 | 20 | 20 | 132 | 147 | 8.58 (31.5 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.1; 19 pack joined unsat 0.1; 19 pack middle unsat 0.1; 20 route sat 49.7 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 14 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_l | 19 | 20 | 20 | 117 | 140 | 8.58 (31.5 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.1; 19 pack joined unsat 0.1; 19 pack middle unsat 0.1; 20 route sat 49.1 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 14 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__sum_select_d1 | 23 | NOT BUILT | not built | 273 | 413 | - | - | | amrail__sum_select_d1: no packing/routing up to 27 sites (22 pack unsat 0.1 s; 22 pack middle unsat 0.1 s; 23 route unknown 98.5 s; 24 route unknown 34.4 s; 25 route unknown 39.5 s; 26 route unknown 41.8 s; 27 route unknown 41.6 s) | | | | |
| amrail__sum_select_d2 | 20 | NOT BUILT | not built | 451 | 564 | - | - | | amrail__sum_select_d2: no packing/routing up to 25 sites (20 pack unsat 0.1 s; 20 pack joined unsat 0.1 s; 20 pack middle unsat 0.1 s; 21 route unknown 33.0 s; 21 route joined unknown 31.5 s; 21 route middle unknown 52.6 s; 22 route unknown 23.2 s; 22 route joined unknown 20.9 s; 22 route middle unknown 19.9 s; 23 route unknown 18.7 s; 23 route joined unknown 25.3 s; 23 route middle unknown 17.4 s; 24 route unknown 16.5 s; 24 route joined unknown 19.1 s; 24 route middle unknown 17.6 s; 25 route unknown 18.6 s; 25 route joined unknown 16.6 s; 25 route middle unknown 17.4 s) | | | | |

T: transistors in the CDL. Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS. Signal met1: merged met1 between the rails (y 0.245 to 3.085) and its share of that inner area; targets (spec.toml [cells]): none under 10 transistors, at most 10 % of the inner area above.

Before: the figures of `reports/engine_before.md` (its own head names the commit and the command).

## Why the cells not built were not

### g3h4_d1

g3h4_d1: no packing/routing up to 31 sites (25 pack unsat 0.1 s; 25 pack joined unsat 0.1 s; 25 pack middle unsat 0.1 s; 26 pack unsat 0.1 s; 26 pack joined unsat 0.1 s; 26 pack middle unsat 0.1 s; 27 pack unsat 0.1 s; 27 route joined unknown 34.9 s; 27 pack middle unsat 0.1 s; 28 route unknown 37.9 s; 28 route joined unknown 42.6 s; 28 route middle unknown 30.2 s; 29 route unknown 24.1 s; 29 route joined unknown 28.5 s; 29 route middle unknown 35.8 s; 30 route unknown 32.5 s; 30 route joined unknown 21.5 s; 30 route middle unknown 19.1 s; 31 route unknown 18.9 s; 31 route joined unknown 15.7 s; 31 route middle unknown 17.7 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 388 conflicts left after 60 rounds; after pins: 141 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 7 | b2 |
| li1 | 0.925 | 0.96 | 1.92 | 12 | clk fa |
| li1 | 0.925 | 2.40 | 3.36 | 9 | n2 n3 |
| li1 | 0.925 | 3.36 | 3.84 | 12 | da n2 n3 |
| li1 | 0.925 | 4.32 | 5.76 | 33 | clk da |
| li1 | 0.925 | 12.00 | 12.48 | 2 | fb n4 |
| li1 | 1.295 | 2.40 | 2.88 | 14 | b2 n2 n3 |
| li1 | 1.665 | 1.44 | 1.92 | 18 | a2 b2 n3 |
| li1 | 1.665 | 1.92 | 2.40 | 11 | a2 b2 |
| li1 | 1.665 | 2.40 | 2.88 | 11 | a2 b2 n2 |
| li1 | 1.665 | 2.88 | 3.36 | 14 | a2 da n2 |
| li1 | 1.665 | 3.36 | 3.84 | 19 | b3 da n2 |
| li1 | 1.665 | 6.72 | 7.20 | 10 | a1 b3 n2 |
| li1 | 1.665 | 7.20 | 7.68 | 6 | b1 b3 n2 |
| li1 | 1.665 | 7.68 | 8.16 | 3 | clk n2 |
| li1 | 1.665 | 8.16 | 8.64 | 6 | b3 |
| li1 | 1.665 | 11.52 | 12.00 | 2 | a4 db |
| li1 | 1.665 | 12.00 | 12.48 | 7 | b4 n4 |
| li1 | 2.035 | 0.48 | 0.96 | 1 | da g3 |
| li1 | 2.035 | 0.96 | 1.44 | 7 | a2 da n3 |
| li1 | 2.035 | 1.92 | 2.40 | 8 | a2 b2 |
| li1 | 2.035 | 2.40 | 2.88 | 9 | a2 n2 |
| li1 | 2.035 | 2.88 | 3.36 | 13 | a2 da n2 |
| li1 | 2.035 | 3.84 | 4.32 | 2 | n2 |
| li1 | 2.035 | 7.20 | 8.16 | 8 | clk n2 |
| li1 | 2.405 | 0.48 | 0.96 | 1 | da g3 |
| li1 | 2.405 | 0.96 | 1.44 | 10 | a2 da n3 |
| li1 | 2.405 | 1.44 | 1.92 | 32 | a2 da g3 n3 |
| li1 | 2.405 | 3.36 | 3.84 | 2 | n2 |
| li1 | 2.775 | 0.00 | 0.48 | 2 | da g3 |
| li1 | 2.775 | 0.96 | 1.44 | 6 | a2 g3 |
| li1 | 2.775 | 1.44 | 1.92 | 22 | a2 da g3 |
| li1 | 2.775 | 7.68 | 8.16 | 6 | b3 n2 |
| li1 | 2.775 | 8.16 | 8.64 | 5 | b3 |
| mcon | 0.555 | 0.00 | 0.48 | 1 | b2 |
| mcon | 0.925 | 1.92 | 2.88 | 2 | n3 |
| mcon | 0.925 | 3.36 | 3.84 | 1 | n2 n3 |
| mcon | 1.295 | 2.40 | 2.88 | 1 | b2 |
| mcon | 1.665 | 1.44 | 1.92 | 1 | b2 |
| mcon | 1.665 | 3.36 | 3.84 | 1 | b3 |
| mcon | 1.665 | 8.16 | 8.64 | 1 | b3 |
| mcon | 2.035 | 2.40 | 2.88 | 2 | a2 |
| mcon | 2.405 | 0.96 | 1.44 | 1 | da |
| mcon | 2.405 | 1.44 | 1.92 | 5 | a2 da |
| mcon | 2.775 | 7.68 | 8.16 | 1 | b3 |
| met1 | 0.555 | 0.00 | 0.48 | 4 | b2 |
| met1 | 0.555 | 4.80 | 5.28 | 3 | clk n3 |
| met1 | 0.925 | 0.00 | 0.48 | 2 | b2 |
| met1 | 0.925 | 1.44 | 1.92 | 1 | b2 n3 |
| met1 | 0.925 | 2.40 | 2.88 | 4 | b2 n3 |
| met1 | 0.925 | 2.88 | 3.36 | 8 | b2 n2 n3 |
| met1 | 0.925 | 3.36 | 3.84 | 23 | a2 b3 n2 n3 |
| met1 | 0.925 | 4.32 | 5.28 | 14 | clk n3 |
| met1 | 0.925 | 12.00 | 12.48 | 1 | b4 n4 |
| met1 | 1.295 | 0.48 | 1.92 | 13 | b2 n3 |
| met1 | 1.295 | 1.92 | 2.88 | 14 | a2 b2 |
| met1 | 1.295 | 2.88 | 3.84 | 7 | a2 b3 n2 |
| met1 | 1.295 | 6.24 | 6.72 | 1 | a1 n2 |
| met1 | 1.295 | 6.72 | 7.20 | 5 | a1 b1 n2 |
| met1 | 1.295 | 7.20 | 7.68 | 2 | b1 n2 |
| met1 | 1.295 | 12.00 | 12.48 | 2 | b4 n4 |
| met1 | 1.665 | 0.00 | 0.96 | 36 | b2 n3 |
| met1 | 1.665 | 0.96 | 1.44 | 3 | b2 |
| met1 | 1.665 | 1.44 | 2.40 | 8 | a2 b2 |
| met1 | 1.665 | 2.88 | 3.36 | 17 | a2 b2 n2 |
| met1 | 1.665 | 3.36 | 4.32 | 6 | b3 |
| met1 | 1.665 | 6.24 | 6.72 | 1 | a1 b3 |
| met1 | 1.665 | 6.72 | 7.20 | 5 | a1 b1 b3 |
| met1 | 1.665 | 7.20 | 7.68 | 2 | b1 b3 |
| met1 | 1.665 | 7.68 | 8.64 | 3 | b3 |
| met1 | 1.665 | 12.00 | 12.48 | 2 | b4 n4 |
| met1 | 2.035 | 1.44 | 1.92 | 11 | a2 b2 da |
| met1 | 2.035 | 1.92 | 2.88 | 10 | a2 b2 |
| met1 | 2.035 | 2.88 | 3.36 | 8 | a2 b2 n2 |
| met1 | 2.035 | 3.36 | 3.84 | 13 | a2 b3 da |
| met1 | 2.035 | 3.84 | 4.32 | 2 | b3 da |
| met1 | 2.035 | 7.68 | 8.16 | 1 | b3 n2 |
| met1 | 2.035 | 8.16 | 8.64 | 3 | b3 |
| met1 | 2.035 | 11.04 | 12.00 | 2 | a4 db |
| met1 | 2.035 | 12.00 | 12.48 | 2 | b4 n4 |
| met1 | 2.405 | 1.44 | 1.92 | 14 | a2 da g3 |
| met1 | 2.405 | 2.88 | 3.36 | 2 | a2 n2 |
| met1 | 2.405 | 3.36 | 3.84 | 2 | a2 da |
| met1 | 2.405 | 7.20 | 8.16 | 2 | b3 n2 |
| met1 | 2.405 | 8.16 | 8.64 | 2 | b3 |
| met1 | 2.775 | 0.48 | 1.44 | 6 | da g3 |
| met1 | 2.775 | 1.44 | 1.92 | 12 | a2 da g3 |
| met1 | 2.775 | 7.68 | 8.64 | 4 | b3 |

### amrail__manchester3_d1_h

amrail__manchester3_d1_h: no packing/routing up to 25 sites (20 pack unsat 0.1 s; 20 pack joined unsat 0.1 s; 20 pack middle unsat 0.1 s; 21 route unknown 34.6 s; 21 route joined unknown 27.2 s; 21 route middle unknown 47.5 s; 22 route unknown 23.5 s; 22 route joined unknown 27.2 s; 22 route middle unknown 23.4 s; 23 route unknown 16.4 s; 23 route joined unknown 26.9 s; 23 route middle unknown 21.0 s; 24 route unknown 23.0 s; 24 route joined unknown 24.0 s; 24 route middle unknown 25.8 s; 25 route unknown 28.6 s; 25 route joined unknown 23.6 s; 25 route middle unknown 33.3 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 96 conflicts left after 60 rounds; after pins: 31 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 6.24 | 6.72 | 4 | ft x0 |
| li1 | 0.925 | 5.28 | 6.72 | 27 | ft x0 |
| li1 | 0.925 | 7.20 | 8.16 | 2 | x1 x2 |
| li1 | 0.925 | 9.12 | 10.08 | 2 | c0_h |
| li1 | 1.665 | 2.40 | 2.88 | 2 | clk p1 |
| li1 | 1.665 | 5.28 | 5.76 | 12 | c1_h p0 x0 x1 |
| li1 | 1.665 | 5.76 | 6.24 | 10 | gin_h x0 x1 |
| li1 | 1.665 | 6.24 | 6.72 | 7 | g0 x1 |
| li1 | 1.665 | 6.72 | 7.20 | 11 | c1_h g1 x1 |
| li1 | 1.665 | 7.20 | 7.68 | 12 | c0_h c1_h p2 |
| li1 | 1.665 | 7.68 | 8.16 | 13 | c0_h g2 x0 |
| met1 | 0.555 | 8.64 | 10.08 | 12 | c1_h x1 |
| met1 | 0.925 | 6.72 | 7.20 | 2 | g0 g1 x1 |
| met1 | 0.925 | 7.20 | 7.68 | 1 | c1_h p2 |
| met1 | 1.295 | 4.80 | 5.28 | 1 | p0 x1 |
| met1 | 1.295 | 5.28 | 5.76 | 5 | gin_h p0 x1 |
| met1 | 1.295 | 5.76 | 6.24 | 3 | g0 gin_h x1 |
| met1 | 1.295 | 6.24 | 6.72 | 7 | g0 g1 gin_h x1 |
| met1 | 1.295 | 6.72 | 7.20 | 2 | g0 g1 x1 |
| met1 | 1.295 | 7.20 | 7.68 | 7 | c1_h g1 p2 |
| met1 | 1.295 | 7.68 | 8.16 | 5 | c0_h g2 |
| met1 | 1.665 | 4.80 | 5.28 | 1 | p0 x0 |
| met1 | 1.665 | 5.28 | 5.76 | 5 | gin_h p0 x0 |
| met1 | 1.665 | 5.76 | 6.24 | 2 | gin_h x0 |
| met1 | 1.665 | 6.72 | 7.68 | 6 | c1_h g1 p2 |
| met1 | 1.665 | 7.68 | 8.16 | 7 | c0_h g2 p2 |
| met1 | 2.035 | 2.40 | 2.88 | 2 | clk p1 |
| met1 | 2.035 | 4.80 | 5.76 | 2 | c1_h p0 |
| met1 | 2.035 | 5.76 | 6.24 | 2 | gin_h x0 |
| met1 | 2.035 | 6.72 | 7.20 | 1 | c1_h g1 |
| met1 | 2.035 | 7.68 | 8.16 | 6 | c0_h g2 p2 x0 |

### amrail__sum_select_d1

amrail__sum_select_d1: no packing/routing up to 27 sites (22 pack unsat 0.1 s; 22 pack middle unsat 0.1 s; 23 route unknown 98.5 s; 24 route unknown 34.4 s; 25 route unknown 39.5 s; 26 route unknown 41.8 s; 27 route unknown 41.6 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 530 conflicts left after 60 rounds; after pins: 530 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.48 | 5 | k |
| li1 | 0.555 | 1.92 | 2.40 | 1 | mc1 nch |
| li1 | 0.555 | 2.40 | 2.88 | 3 | ft mc1 nch |
| li1 | 0.555 | 2.88 | 3.84 | 27 | nch ncl |
| li1 | 0.555 | 5.76 | 6.24 | 1 | d_h nch |
| li1 | 0.555 | 6.24 | 6.72 | 16 | d_h mc1 nch |
| li1 | 0.555 | 7.68 | 8.16 | 7 | mc0 ncl |
| li1 | 0.925 | 0.00 | 0.48 | 2 | d_l s_l |
| li1 | 0.925 | 1.92 | 2.88 | 6 | ft nch |
| li1 | 0.925 | 3.36 | 4.32 | 73 | d_l mc0 |
| li1 | 0.925 | 4.32 | 4.80 | 28 | d_l mc0 s_l |
| li1 | 0.925 | 6.24 | 7.20 | 17 | nch ncl |
| li1 | 0.925 | 7.68 | 8.16 | 16 | mc0 ncl |
| li1 | 0.925 | 8.16 | 8.64 | 6 | d_l mc0 ncl |
| li1 | 0.925 | 9.12 | 10.08 | 18 | clk ft |
| li1 | 1.295 | 0.48 | 0.96 | 2 | d_l s_l |
| li1 | 1.295 | 4.32 | 4.80 | 13 | mc0 s_l |
| li1 | 1.295 | 9.60 | 10.08 | 9 | clk ft |
| li1 | 1.665 | 0.96 | 1.44 | 3 | clk ncl |
| li1 | 1.665 | 1.44 | 1.92 | 9 | cin_h k |
| li1 | 1.665 | 1.92 | 2.40 | 12 | c1_h ft k |
| li1 | 1.665 | 3.36 | 3.84 | 13 | c0_l k ncl |
| li1 | 1.665 | 3.84 | 4.32 | 16 | c0_h k p s_l |
| li1 | 1.665 | 4.80 | 5.28 | 20 | k mc0 p s_l |
| li1 | 1.665 | 7.20 | 7.68 | 17 | c1_l d_l mc0 nch |
| li1 | 1.665 | 9.12 | 9.60 | 20 | cin_l clk g |
| li1 | 1.665 | 9.60 | 10.08 | 8 | clk ft |
| li1 | 2.035 | 0.96 | 1.44 | 14 | clk ncl s_l |
| li1 | 2.035 | 3.36 | 4.32 | 23 | p s_l |
| li1 | 2.035 | 11.52 | 12.00 | 3 | d_h g |
| li1 | 2.405 | 0.96 | 1.92 | 21 | ncl s_l |
| li1 | 2.405 | 11.04 | 11.52 | 10 | d_h g |
| li1 | 2.405 | 12.48 | 12.96 | 2 | s_h |
| li1 | 2.775 | 7.20 | 7.68 | 9 | ft p |
| mcon | 0.555 | 0.00 | 0.48 | 1 | k |
| mcon | 0.555 | 6.24 | 6.72 | 1 | d_h mc1 |
| mcon | 1.295 | 4.32 | 4.80 | 2 | mc0 s_l |
| mcon | 1.665 | 9.60 | 10.08 | 2 | clk ft |
| mcon | 2.035 | 3.84 | 4.32 | 2 | p s_l |
| mcon | 2.405 | 11.04 | 11.52 | 1 | g |
| met1 | 0.555 | 0.00 | 0.48 | 2 | k |
| met1 | 0.555 | 2.88 | 3.84 | 27 | mc1 ncl |
| met1 | 0.555 | 5.76 | 6.72 | 15 | d_h mc1 |
| met1 | 0.925 | 0.00 | 0.48 | 4 | d_l k |
| met1 | 0.925 | 1.44 | 1.92 | 2 | d_l ft |
| met1 | 0.925 | 1.92 | 2.40 | 29 | c1_h d_l ft k |
| met1 | 0.925 | 2.40 | 2.88 | 4 | d_l ft |
| met1 | 0.925 | 3.36 | 3.84 | 1 | c0_l ncl |
| met1 | 0.925 | 7.20 | 7.68 | 1 | c1_l mc0 |
| met1 | 0.925 | 7.68 | 8.16 | 6 | d_l mc0 |
| met1 | 0.925 | 8.16 | 8.64 | 12 | clk d_l mc0 |
| met1 | 0.925 | 8.64 | 9.12 | 6 | clk d_l |
| met1 | 1.295 | 0.00 | 0.96 | 10 | d_l k |
| met1 | 1.295 | 0.96 | 1.44 | 3 | cin_h k |
| met1 | 1.295 | 1.44 | 2.40 | 40 | c1_h cin_h ft k |
| met1 | 1.295 | 2.40 | 2.88 | 8 | c1_h ft k |
| met1 | 1.295 | 3.36 | 3.84 | 9 | c0_l k ncl |
| met1 | 1.295 | 3.84 | 4.32 | 18 | c0_h k mc0 s_l |
| met1 | 1.295 | 4.32 | 5.76 | 16 | mc0 s_l |
| met1 | 1.295 | 6.72 | 7.68 | 2 | c1_l mc0 |
| met1 | 1.295 | 9.12 | 9.60 | 5 | cin_l g |
| met1 | 1.665 | 1.92 | 2.40 | 2 | c1_h ft |
| met1 | 1.665 | 2.88 | 3.36 | 10 | c0_l k ncl |
| met1 | 1.665 | 3.36 | 3.84 | 34 | c0_h c0_l k ncl s_l |
| met1 | 1.665 | 3.84 | 4.32 | 42 | c0_h c0_l k p s_l |
| met1 | 1.665 | 4.32 | 5.76 | 7 | k s_l |
| met1 | 1.665 | 6.72 | 7.20 | 12 | c1_l d_l nch |
| met1 | 1.665 | 7.20 | 8.16 | 6 | c1_l d_l |
| met1 | 1.665 | 8.64 | 9.60 | 6 | cin_l g |
| met1 | 1.665 | 9.60 | 10.08 | 8 | clk ft |
| met1 | 1.665 | 11.04 | 11.52 | 1 | g |
| met1 | 2.035 | 0.00 | 0.48 | 2 | clk s_l |
| met1 | 2.035 | 1.92 | 2.40 | 1 | c1_h ft |
| met1 | 2.035 | 2.88 | 3.84 | 2 | c0_l ncl |
| met1 | 2.035 | 3.84 | 4.32 | 9 | c0_h p s_l |
| met1 | 2.035 | 4.32 | 5.76 | 7 | p s_l |
| met1 | 2.035 | 6.24 | 6.72 | 5 | d_l p |
| met1 | 2.035 | 6.72 | 7.20 | 11 | c1_l d_l nch |
| met1 | 2.035 | 7.20 | 7.68 | 4 | c1_l nch |
| met1 | 2.035 | 7.68 | 8.16 | 27 | c1_l clk ft nch |
| met1 | 2.035 | 8.16 | 8.64 | 16 | clk nch |
| met1 | 2.035 | 8.64 | 9.60 | 9 | cin_l clk |
| met1 | 2.035 | 11.04 | 11.52 | 2 | g |
| met1 | 2.405 | 0.00 | 0.96 | 10 | clk s_l |
| met1 | 2.405 | 5.76 | 6.24 | 3 | d_l p |
| met1 | 2.405 | 6.24 | 6.72 | 26 | d_l ft p |
| met1 | 2.405 | 7.68 | 8.16 | 35 | ft nch p |
| met1 | 2.405 | 8.16 | 8.64 | 12 | ft nch |
| met1 | 2.405 | 11.04 | 11.52 | 3 | g |
| met1 | 2.775 | 5.76 | 8.16 | 34 | ft p |
| met1 | 2.775 | 12.00 | 12.96 | 2 | s_h |

### amrail__sum_select_d2

amrail__sum_select_d2: no packing/routing up to 25 sites (20 pack unsat 0.1 s; 20 pack joined unsat 0.1 s; 20 pack middle unsat 0.1 s; 21 route unknown 33.0 s; 21 route joined unknown 31.5 s; 21 route middle unknown 52.6 s; 22 route unknown 23.2 s; 22 route joined unknown 20.9 s; 22 route middle unknown 19.9 s; 23 route unknown 18.7 s; 23 route joined unknown 25.3 s; 23 route middle unknown 17.4 s; 24 route unknown 16.5 s; 24 route joined unknown 19.1 s; 24 route middle unknown 17.6 s; 25 route unknown 18.6 s; 25 route joined unknown 16.6 s; 25 route middle unknown 17.4 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 106 conflicts left after 60 rounds; after pins: 37 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 6.72 | 7.20 | 1 | mc1 ncl |
| li1 | 0.555 | 8.64 | 9.60 | 7 | d_l ncl |
| li1 | 0.925 | 4.80 | 5.76 | 2 | mc1 nch |
| li1 | 0.925 | 6.24 | 6.72 | 1 | mc1 ncl |
| li1 | 0.925 | 9.12 | 9.60 | 7 | d_l ncl |
| li1 | 0.925 | 10.08 | 10.56 | 1 | d_h ncl |
| li1 | 0.925 | 10.56 | 11.04 | 2 | d_h nch ncl |
| li1 | 0.925 | 11.04 | 11.52 | 1 | d_h nch |
| li1 | 1.665 | 3.36 | 3.84 | 10 | cin_l clk |
| li1 | 1.665 | 3.84 | 4.80 | 24 | clk nch |
| li1 | 1.665 | 4.80 | 5.28 | 9 | c1_h nch |
| li1 | 1.665 | 5.28 | 5.76 | 3 | c0_h nch |
| li1 | 1.665 | 5.76 | 6.24 | 3 | c0_l ncl |
| li1 | 1.665 | 6.24 | 6.72 | 7 | c1_l ncl |
| li1 | 1.665 | 6.72 | 7.20 | 13 | cin_h d_l ncl |
| li1 | 2.035 | 8.64 | 9.12 | 5 | d_h d_l |
| li1 | 2.405 | 0.00 | 0.48 | 3 | clk |
| li1 | 2.405 | 8.16 | 9.12 | 5 | d_h d_l |
| mcon | 1.665 | 4.32 | 4.80 | 2 | clk |
| mcon | 2.405 | 0.48 | 0.96 | 1 | clk |
| met1 | 0.925 | 4.32 | 4.80 | 2 | clk nch |
| met1 | 0.925 | 5.28 | 5.76 | 2 | c0_h c1_h nch |
| met1 | 0.925 | 5.76 | 6.24 | 6 | nch ncl |
| met1 | 0.925 | 6.24 | 6.72 | 23 | c0_l c1_l nch ncl |
| met1 | 0.925 | 7.20 | 7.68 | 1 | cin_h ncl |
| met1 | 1.295 | 4.32 | 4.80 | 11 | c1_h clk nch |
| met1 | 1.295 | 4.80 | 5.28 | 7 | c0_h c1_h clk nch |
| met1 | 1.295 | 5.28 | 5.76 | 2 | c0_h c1_h nch |
| met1 | 1.295 | 6.24 | 6.72 | 7 | c0_l c1_l cin_h ncl |
| met1 | 1.295 | 6.72 | 7.20 | 6 | c1_l cin_h ncl |
| met1 | 1.295 | 7.20 | 7.68 | 1 | cin_h ncl |
| met1 | 1.665 | 3.36 | 4.32 | 15 | cin_l clk |
| met1 | 1.665 | 4.32 | 4.80 | 2 | clk |
| met1 | 1.665 | 6.72 | 7.68 | 5 | cin_h d_l |
| met1 | 2.035 | 2.88 | 3.84 | 3 | cin_l clk |
| met1 | 2.035 | 6.72 | 7.20 | 1 | cin_h d_l |
| met1 | 2.405 | 0.48 | 0.96 | 2 | clk |


Built: 47 of 51; retries: 29 cells needed at least one.
