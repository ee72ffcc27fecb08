# Engine report

Made by `make engine` at d69495f.

CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track assignment -> drawing (`amrail.engine`); built, checked and reported by `python -m amrail.engine_report` (`make engine`), each CDL in a process of its own, its CPU seconds from `getrusage` there. Packing puts each gate contact in a channel the engine may use (middle, top; docs/template.md), a column holding an nfet and a pfet in the middle one; when such a packing does not route, the same width is tried with gate columns joined in poly to a same-net neighbour as well ('joined'), then staggered as well ('staggered': a column of one finger may put its pad in the other row's hole, lower, upper; a paired column beyond its finger in any of bottom, middle, top), then with every contact in the middle channel ('middle'), before a site is added (`engine.PACKINGS`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net and keeps an access point per pin free, first holding each pin's point (60 rounds), then, when that gives no routing on a cell too wide for the full model, looking for one after each round (200 rounds); then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count within 60M resource units; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites). A signal pin's LEF port is its net's li1 (bars, as hs); the router keeps one access point of each pin free for the block router's via stack. A gate column whose gate net is its left neighbour's may join it by a poly bar and take no contact of its own (docs/template.md, 'Gates joined in poly').

| cell | T | sites | before: sites | CPU s | before: CPU s | signal met1 um^2 (share) | before: signal met1 | placement (density) | attempts (sites stage status s) | router | gate contacts bottom / lower / middle / upper / top | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | 8 | 6 | 6 | 10 | 45 | 1.87 (22.9 %) | 1.87 (22.9 %) | flat (3) | 6 route sat 8.3 | full model (maze: reserve pins: 82 conflicts left after 60 rounds) | 0 / 0 / 5 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi21 | 6 | 4 | 4 | 1 | 4 | 0.56 (10.3 %) | 0.56 (10.3 %) | flat (1) | 4 route sat 0.6 | maze 7 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi22 | 8 | 5 | 5 | 2 | 10 | 0.74 (10.9 %) | 0.74 (10.9 %) | flat (2) | 5 route sat 1.5 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 4 / 0 / 0 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_d1 | 14 | 15 | 15 | 29 | 112 | 1.61 (7.9 %) | 1.61 (7.9 %) | flat (2) | 15 route sat 16.2 | maze 20 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 8 / 0 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_h | 7 | 8 | 8 | 2 | 12 | 0.76 (7.0 %) | 0.76 (7.0 %) | flat (2) | 8 route sat 2.1 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_l | 7 | 8 | 8 | 2 | 12 | 0.86 (7.9 %) | 0.86 (7.9 %) | flat (2) | 8 route sat 1.9 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_d1 | 27 | 32 | not built | 192 | 388 | 18.57 (42.6 %) | - | clustered (13 -> 6) | 28 pack unsat 0.0; 28 pack joined unsat 0.0; 28 route staggered unknown 9.6; 28 pack middle unsat 0.0; 29 pack unsat 0.0; 29 pack joined unsat 0.0; 29 route staggered unknown 8.9; 29 pack middle unsat 0.0; 30 route unknown 9.3; 30 route joined unknown 7.3; 30 route staggered unknown 7.3; 30 route middle unknown 11.4; 31 route unknown 9.1; 31 route joined unknown 40.4; 31 route staggered unknown 9.7; 31 route middle unknown 7.2; 32 route unknown 8.0; 32 route joined sat 36.3 | maze 200 rounds, after pins, corridor 2, 10 crossings planned | 0 / 0 / 15 / 0 / 3 | 0.88 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_g | 8 | 9 | 9 | 6 | 27 | 1.81 (14.8 %) | 1.81 (14.8 %) | flat (2) | 9 route sat 5.3 | maze 48 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_k | 8 | 9 | 9 | 6 | 28 | 1.81 (14.8 %) | 1.78 (14.5 %) | flat (2) | 9 route sat 5.4 | maze 48 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_p | 11 | 13 | 16 | 500 | 1009 | 2.87 (16.2 %) | 3.28 (15.1 %) | flat (4) | 12 route unknown 80.2; 12 route joined unknown 72.3; 12 route staggered unknown 60.7; 12 route middle unknown 74.4; 12 route unknown 60.3; 12 route staggered unknown 48.5; 12 route middle unknown 67.5; 13 route unknown 8.1; 13 route joined unknown 4.3; 13 route staggered sat 12.8 | maze 60 rounds, reserve pins, corridor 2 | 0 / 0 / 3 / 4 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| mux2 | 12 | 8 | 8 | 32 | 510 | 2.26 (20.7 %) | 4.33 (39.7 %) | flat (3) | 8 route unsat 16.9; 8 route staggered sat 12.7 | maze 26 rounds, reserve pins, corridor 2 | 2 / 0 / 5 / 0 / 0 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nand2 | 4 | 3 | 3 | 0 | 3 | 0.36 (8.9 %) | 0.36 (8.9 %) | flat (1) | 3 route sat 0.1 | maze 1 rounds, reserve pins, corridor 1 | 0 / 0 / 2 / 0 / 0 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nor3 | 6 | 4 | 4 | 0 | 4 | 0.68 (12.4 %) | 0.68 (12.4 %) | flat (1) | 4 route sat 0.3 | maze 7 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| xor2 | 10 | 7 | 7 | 13 | 58 | 2.86 (30.0 %) | 2.85 (29.9 %) | flat (3) | 7 route sat 11.0 | maze 42 rounds, reserve pins, corridor 2 | 0 / 0 / 5 / 0 / 0 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| ao22_d1 | 11 | 12 | not built | 169 | >900 | 5.23 (32.0 %) | - | flat (3) | 12 route unknown 62.5; 12 route joined unknown 73.5; 12 route staggered sat 30.8 | full model (maze: reserve pins: 74 conflicts left after 60 rounds) | 0 / 1 / 4 / 2 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| g3h4_d1 | 26 | NOT BUILT | not built | 178 | 459 | - | - | | g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 route staggered unknown 18.4 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 route joined unknown 11.7 s; 27 route staggered unknown 12.4 s; 27 pack middle unsat 0.0 s; 28 route unknown 13.5 s; 28 route joined unknown 12.2 s; 28 route staggered unknown 8.8 s; 28 route middle unknown 8.9 s; 29 route unknown 8.5 s; 29 route joined unknown 7.5 s; 29 route staggered unknown 12.2 s; 29 route middle unknown 8.1 s; 30 route unknown 7.1 s; 30 route joined unknown 6.8 s; 30 route staggered unknown 9.6 s; 30 route middle unknown 9.0 s) | | | | |
| amrail__and2_d1 | 13 | 13 | 13 | 16 | 63 | 3.06 (17.3 %) | 2.84 (16.0 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 14.1 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__and2_d2 | 12 | 13 | 13 | 16 | 50 | 1.92 (10.9 %) | 1.92 (10.9 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 12.1 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d1 | 15 | 15 | 16 | 26 | 85 | 1.25 (6.1 %) | 1.21 (5.5 %) | flat (3) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 7.3; 15 route joined sat 16.1 | maze 60 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 9 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d2 | 14 | 15 | 16 | 42 | 161 | 4.58 (22.4 %) | 3.20 (14.7 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 3.6; 15 route staggered sat 15.1 | maze 60 rounds, after pins, corridor 1, 4 crossings planned | 0 / 3 / 3 / 5 / 1 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_g | 7 | 7 | 7 | 2 | 8 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 1.6 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_k | 7 | 7 | 7 | 2 | 7 | 1.04 (10.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 1.5 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_p | 9 | 9 | 9 | 5 | 17 | 1.98 (16.1 %) | 1.98 (16.1 %) | flat (2) | 9 route sat 4.4 | maze 20 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_g | 6 | 7 | 7 | 1 | 6 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.0 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_k | 6 | 7 | 7 | 2 | 5 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.3 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_p | 8 | 9 | 9 | 7 | 21 | 1.38 (11.3 %) | 1.38 (11.3 %) | flat (2) | 9 route sat 4.8 | maze 60 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d1 | 13 | 13 | 13 | 14 | 36 | 3.80 (21.4 %) | 4.18 (23.6 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 11.8 | maze 24 rounds, reserve pins, corridor 1 | 0 / 0 / 8 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d2 | 12 | 13 | 13 | 13 | 46 | 4.94 (27.9 %) | 2.57 (14.5 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 10.9 | maze 23 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_h | 16 | 15 | 17 | 19 | 202 | 3.80 (18.6 %) | 2.99 (12.9 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 15.9 | maze 45 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 6 / 5 / 1 | 1.07 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_l | 16 | 19 | not built | 61 | 212 | 4.10 (15.8 %) | - | flat (6) | 15 pack unsat 0.0; 15 route staggered unknown 4.2; 15 pack middle unsat 0.0; 16 route unknown 5.4; 16 route staggered unknown 3.8; 16 route middle unknown 6.0; 17 route unknown 4.1; 17 route staggered unknown 5.1; 17 route middle unknown 2.9; 18 route unknown 7.5; 18 route staggered unknown 2.0; 18 route middle unknown 2.9; 19 route unknown 2.6; 19 route staggered sat 11.0 | maze 20 rounds, reserve pins, corridor 1, 3 crossings planned | 2 / 1 / 0 / 10 / 1 | 0.84 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_h | 15 | 15 | 17 | 34 | 132 | 4.06 (19.9 %) | 3.38 (14.6 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 11.8 | maze 60 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 2 / 7 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_l | 15 | 16 | 16 | 39 | 143 | 4.77 (21.9 %) | 7.19 (33.0 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered unknown 3.4; 15 pack middle unsat 0.0; 16 route sat 15.6 | maze 20 rounds, after pins, corridor 1, 3 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c0 | 15 | 16 | 16 | 33 | 81 | 3.32 (15.2 %) | 3.48 (16.0 %) | flat (4) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 4.2; 15 route joined unknown 5.2; 15 route staggered unknown 5.4; 15 route middle unknown 5.3; 16 route sat 10.0 | maze 18 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c1 | 17 | 19 | 20 | 74 | 214 | 3.92 (15.1 %) | 8.38 (30.7 %) | flat (5) | 16 pack unsat 0.0; 16 route staggered unknown 7.0; 16 pack middle unsat 0.0; 17 route unknown 13.1; 17 route staggered unknown 7.2; 17 route middle unknown 9.2; 18 route unknown 3.2; 18 route staggered unknown 2.8; 18 route middle unknown 7.5; 19 route unknown 7.4; 19 route staggered sat 12.9 | maze 20 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 1 / 3 / 8 / 2 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c0 | 14 | 15 | 16 | 41 | 144 | 5.20 (25.4 %) | 3.98 (18.3 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 6.9; 15 route staggered sat 13.5 | maze 21 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 4 / 4 / 4 / 0 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c1 | 16 | 18 | 18 | 76 | 190 | 5.21 (21.2 %) | 5.11 (20.8 %) | flat (5) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 route staggered unknown 8.7; 16 pack middle unsat 0.0; 17 route unknown 7.8; 17 route joined unknown 10.9; 17 route staggered unknown 2.9; 17 route middle unknown 8.4; 18 route sat 15.6 | maze 11 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_h | 18 | 18 | 19 | 42 | 131 | 8.28 (33.8 %) | 4.68 (18.1 %) | flat (6) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 4.7; 17 pack middle unsat 0.0; 18 route unknown 5.7; 18 route joined unknown 6.2; 18 route staggered sat 22.4 | maze 31 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 3 / 11 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_l | 18 | 19 | 20 | 35 | 97 | 5.27 (20.3 %) | 6.41 (23.5 %) | flat (7) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 7.5; 17 pack middle unsat 0.0; 18 pack unsat 0.0; 18 route joined unknown 3.2; 18 route staggered unknown 6.2; 18 pack middle unsat 0.0; 19 route unknown 2.7; 19 route joined sat 12.0 | maze 23 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 14 / 0 / 1 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_h | 17 | 17 | 19 | 18 | 63 | 3.36 (14.5 %) | 3.51 (13.5 %) | flat (3) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered sat 13.8 | maze 52 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 2 / 6 / 6 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_l | 17 | 17 | 20 | 37 | 249 | 7.62 (32.9 %) | 9.32 (34.2 %) | flat (5) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered sat 19.6 | maze 33 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 1 / 7 / 7 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_h | 14 | 15 | 15 | 29 | 141 | 3.22 (15.8 %) | 3.22 (15.8 %) | flat (4) | 13 pack unsat 0.0; 13 route staggered unknown 2.5; 13 pack middle unsat 0.0; 14 route unknown 3.5; 14 route staggered unknown 3.8; 14 route middle unknown 4.3; 15 route sat 12.1 | maze 45 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_l | 13 | 12 | 13 | 6 | 50 | 1.63 (10.0 %) | 1.52 (8.6 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 4.7 | maze 15 rounds, reserve pins, corridor 1 | 0 / 0 / 7 / 4 / 0 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_h | 13 | 13 | 15 | 19 | 110 | 3.40 (19.2 %) | 5.01 (24.5 %) | flat (3) | 13 pack unsat 0.0; 13 route staggered sat 14.8 | maze 200 rounds, after pins, corridor 1, 3 crossings planned | 0 / 1 / 7 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_l | 12 | 12 | 13 | 7 | 44 | 1.45 (8.8 %) | 1.31 (7.4 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 2.8 | maze 60 rounds, reserve pins, corridor 1 | 0 / 1 / 6 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__input_gate_d1 | 13 | 12 | not built | 242 | >900 | 6.74 (41.2 %) | - | flat (4) | 12 route unknown 145.3; 12 route staggered sat 95.6 | full model (maze: reserve pins: no conflict after 22 rounds, corridors unsatisfiable) | 0 / 1 / 6 / 0 / 2 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d1_h | 20 | NOT BUILT | not built | 147 | 429 | - | - | | amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 13.2 s; 20 pack middle unsat 0.0 s; 21 route unknown 7.6 s; 21 route joined unknown 7.8 s; 21 route staggered unknown 10.6 s; 21 route middle unknown 11.7 s; 22 route unknown 6.1 s; 22 route joined unknown 6.2 s; 22 route staggered unknown 9.3 s; 22 route middle unknown 7.9 s; 23 route unknown 5.8 s; 23 route joined unknown 6.4 s; 23 route staggered unknown 9.0 s; 23 route middle unknown 9.8 s; 24 route unknown 5.9 s; 24 route joined unknown 6.9 s; 24 route staggered unknown 6.8 s; 24 route middle unknown 8.4 s) | | | | |
| amrail__manchester3_d1_l | 20 | 23 | 24 | 131 | 348 | 10.99 (35.0 %) | 11.77 (36.0 %) | flat (6) | 20 pack unsat 0.0; 20 route joined unknown 11.9; 20 route staggered unknown 8.1; 20 pack middle unsat 0.0; 21 route unknown 13.2; 21 route joined unknown 9.1; 21 route staggered unknown 11.5; 21 route middle unknown 9.7; 22 route unknown 5.1; 22 route joined unknown 6.4; 22 route staggered unknown 7.7; 22 route middle unknown 4.1; 23 route unknown 4.0; 23 route joined unknown 4.0; 23 route staggered unknown 6.5; 23 route middle sat 22.4 | maze 200 rounds, after pins, corridor 2, 6 crossings planned | 0 / 0 / 16 / 0 / 0 | 0.87 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_h | 19 | 20 | 20 | 33 | 147 | 7.84 (28.8 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 13.2 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_l | 19 | 20 | 20 | 34 | 140 | 7.39 (27.1 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 16.7 | maze 21 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__sum_select_d1 | 23 | NOT BUILT | not built | 180 | 413 | - | - | | amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 25.6 s; 22 pack middle unsat 0.0 s; 23 route unknown 28.0 s; 23 route staggered unknown 16.1 s; 24 route unknown 15.9 s; 24 route staggered unknown 20.0 s; 25 route unknown 14.0 s; 25 route staggered unknown 16.0 s; 26 route unknown 14.4 s; 26 route staggered unknown 20.8 s) | | | | |
| amrail__sum_select_d2 | 20 | NOT BUILT | not built | 187 | 564 | - | - | | amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.4 s; 20 pack middle unsat 0.1 s; 21 route unknown 11.0 s; 21 route joined unknown 10.3 s; 21 route staggered unknown 11.8 s; 21 route middle unknown 20.4 s; 22 route unknown 9.9 s; 22 route joined unknown 7.0 s; 22 route staggered unknown 9.1 s; 22 route middle unknown 7.9 s; 23 route unknown 7.1 s; 23 route joined unknown 8.3 s; 23 route staggered unknown 10.5 s; 23 route middle unknown 7.0 s; 24 route unknown 6.6 s; 24 route joined unknown 7.0 s; 24 route staggered unknown 7.6 s; 24 route middle unknown 6.9 s) | | | | |

T: transistors in the CDL. Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS. Signal met1: merged met1 between the rails (y 0.245 to 3.085) and its share of that inner area; targets (spec.toml [cells]): none under 10 transistors, at most 10 % of the inner area above.

Before: the figures of `reports/engine_before.md` (its own head names the commit and the command).

## Why the cells not built were not

### g3h4_d1

g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 route staggered unknown 18.4 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 route joined unknown 11.7 s; 27 route staggered unknown 12.4 s; 27 pack middle unsat 0.0 s; 28 route unknown 13.5 s; 28 route joined unknown 12.2 s; 28 route staggered unknown 8.8 s; 28 route middle unknown 8.9 s; 29 route unknown 8.5 s; 29 route joined unknown 7.5 s; 29 route staggered unknown 12.2 s; 29 route middle unknown 8.1 s; 30 route unknown 7.1 s; 30 route joined unknown 6.8 s; 30 route staggered unknown 9.6 s; 30 route middle unknown 9.0 s)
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

### amrail__manchester3_d1_h

amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 13.2 s; 20 pack middle unsat 0.0 s; 21 route unknown 7.6 s; 21 route joined unknown 7.8 s; 21 route staggered unknown 10.6 s; 21 route middle unknown 11.7 s; 22 route unknown 6.1 s; 22 route joined unknown 6.2 s; 22 route staggered unknown 9.3 s; 22 route middle unknown 7.9 s; 23 route unknown 5.8 s; 23 route joined unknown 6.4 s; 23 route staggered unknown 9.0 s; 23 route middle unknown 9.8 s; 24 route unknown 5.9 s; 24 route joined unknown 6.9 s; 24 route staggered unknown 6.8 s; 24 route middle unknown 8.4 s)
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

### amrail__sum_select_d1

amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 25.6 s; 22 pack middle unsat 0.0 s; 23 route unknown 28.0 s; 23 route staggered unknown 16.1 s; 24 route unknown 15.9 s; 24 route staggered unknown 20.0 s; 25 route unknown 14.0 s; 25 route staggered unknown 16.0 s; 26 route unknown 14.4 s; 26 route staggered unknown 20.8 s)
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

### amrail__sum_select_d2

amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 11.4 s; 20 pack middle unsat 0.1 s; 21 route unknown 11.0 s; 21 route joined unknown 10.3 s; 21 route staggered unknown 11.8 s; 21 route middle unknown 20.4 s; 22 route unknown 9.9 s; 22 route joined unknown 7.0 s; 22 route staggered unknown 9.1 s; 22 route middle unknown 7.9 s; 23 route unknown 7.1 s; 23 route joined unknown 8.3 s; 23 route staggered unknown 10.5 s; 23 route middle unknown 7.0 s; 24 route unknown 6.6 s; 24 route joined unknown 7.0 s; 24 route staggered unknown 7.6 s; 24 route middle unknown 6.9 s)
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


Built: 47 of 51; retries: 21 cells needed at least one.
