# Engine report

Made by `make engine` at bfccfc8.

CDL -> CP-SAT placement -> z3 gate-contact packing (gaps and channels) and track assignment -> drawing (`amrail.engine`); built, checked and reported by `python -m amrail.engine_report` (`make engine`), each CDL in a process of its own, its CPU seconds from `getrusage` there. Packing puts each gate contact in a channel the engine may use (middle, top; docs/template.md), a column holding an nfet and a pfet in the middle one; when such a packing does not route, the same width is tried with gate columns joined in poly to a same-net neighbour as well ('joined'), then staggered as well ('staggered': a column of one finger may put its pad in the other row's hole, lower, upper; a paired column beyond its finger in any of bottom, middle, top), then with every contact in the middle channel ('middle'), before a site is added (`engine.PACKINGS`). Track assignment is guided (`route/guided.py`): a negotiated-congestion maze router (`route/maze.py`) finds a tree per net and keeps an access point per pin free, first holding each pin's point (60 rounds), then, when that gives no routing on a cell too wide for the full model, looking for one after each round (200 rounds); then the z3 model assigns the tracks with every rule inside a corridor of 1 (else 2) links around each tree and lowers the met1 (then li1) count within 60M resource units; when the maze leaves conflicts or no corridor is satisfiable, the full model decides (up to 12 sites). A signal pin's LEF port is its net's li1 (bars, as hs); the router keeps one access point of each pin free for the block router's via stack. A gate column whose gate net is its left neighbour's may join it by a poly bar and take no contact of its own (docs/template.md, 'Gates joined in poly').

| cell | T | sites | before: sites | CPU s | before: CPU s | signal met1 um^2 (share) | before: signal met1 | placement (density) | attempts (sites stage status s) | router | gate contacts bottom / lower / middle / upper / top | gates / site (hs median) | checks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ao21 | 8 | 6 | 6 | 9 | 45 | 1.87 (22.9 %) | 1.87 (22.9 %) | flat (3) | 6 route sat 8.0 | full model (maze: reserve pins: 102 conflicts left after 60 rounds) | 0 / 0 / 5 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi21 | 6 | 4 | 4 | 1 | 4 | 0.56 (10.3 %) | 0.56 (10.3 %) | flat (1) | 4 route sat 0.6 | maze 7 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| aoi22 | 8 | 5 | 5 | 3 | 10 | 0.74 (10.9 %) | 0.74 (10.9 %) | flat (2) | 5 route sat 2.3 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 4 / 0 / 0 | 1.60 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_d1 | 14 | 15 | 15 | 27 | 112 | 1.61 (7.9 %) | 1.61 (7.9 %) | flat (2) | 15 route sat 13.6 | maze 19 rounds, after pins, corridor 1, 4 crossings planned | 0 / 0 / 8 / 0 / 2 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_h | 7 | 8 | 8 | 3 | 12 | 0.76 (7.0 %) | 0.76 (7.0 %) | flat (2) | 8 route sat 2.2 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| dand2_l | 7 | 8 | 8 | 3 | 12 | 0.86 (7.9 %) | 0.86 (7.9 %) | flat (2) | 8 route sat 2.8 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 0.88 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_d1 | 27 | NOT BUILT | not built | 150 | 388 | - | - | | gpk_d1: no packing/routing up to 32 sites (28 pack unsat 0.0 s; 28 pack joined unsat 0.0 s; 28 route staggered unknown 8.5 s; 28 pack middle unsat 0.0 s; 29 pack unsat 0.0 s; 29 pack joined unsat 0.0 s; 29 route staggered unknown 8.5 s; 29 pack middle unsat 0.0 s; 30 route unknown 9.8 s; 30 route joined unknown 6.5 s; 30 route staggered unknown 8.4 s; 30 route middle unknown 8.6 s; 31 route unknown 6.7 s; 31 route joined unknown 6.1 s; 31 route staggered unknown 9.8 s; 31 route middle unknown 8.0 s; 32 route unknown 11.1 s; 32 route joined unknown 8.4 s; 32 route staggered unknown 11.6 s; 32 route middle unknown 8.9 s) | | | | |
| gpk_g | 8 | 9 | 9 | 8 | 27 | 1.81 (14.8 %) | 1.81 (14.8 %) | flat (2) | 9 route sat 6.1 | maze 45 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_k | 8 | 9 | 9 | 6 | 28 | 1.81 (14.8 %) | 1.78 (14.5 %) | flat (2) | 9 route sat 4.5 | maze 45 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| gpk_p | 11 | 13 | 16 | 462 | 1009 | 2.87 (16.2 %) | 3.28 (15.1 %) | flat (4) | 12 route unknown 68.7; 12 route joined unknown 75.3; 12 route staggered unknown 66.2; 12 route middle unknown 77.5; 12 route unknown 49.4; 12 route staggered unknown 41.8; 12 route middle unknown 50.9; 13 route unknown 8.4; 13 route joined unknown 1.2; 13 route staggered sat 10.6 | maze 60 rounds, reserve pins, corridor 2 | 0 / 0 / 3 / 4 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| mux2 | 12 | 8 | 8 | 32 | 510 | 2.26 (20.7 %) | 4.33 (39.7 %) | flat (3) | 8 route unsat 16.8; 8 route staggered sat 12.1 | maze 26 rounds, reserve pins, corridor 2 | 2 / 0 / 5 / 0 / 0 | 1.50 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nand2 | 4 | 3 | 3 | 0 | 3 | 0.46 (11.3 %) | 0.36 (8.9 %) | flat (1) | 3 route sat 0.3 | maze 6 rounds, reserve pins, corridor 1 | 0 / 0 / 2 / 0 / 0 | 1.33 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| nor3 | 6 | 4 | 4 | 1 | 4 | 0.68 (12.4 %) | 0.68 (12.4 %) | flat (1) | 4 route sat 0.5 | maze 6 rounds, reserve pins, corridor 1 | 0 / 0 / 3 / 0 / 0 | 1.50 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| xor2 | 10 | 7 | 7 | 9 | 58 | 2.36 (24.8 %) | 2.85 (29.9 %) | flat (3) | 7 route sat 5.9 | maze 21 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 1.43 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| ao22_d1 | 11 | 12 | not built | 165 | >900 | 5.23 (32.0 %) | - | flat (3) | 12 route unknown 53.4; 12 route joined unknown 78.5; 12 route staggered sat 32.4 | full model (maze: reserve pins: 78 conflicts left after 60 rounds) | 0 / 1 / 4 / 2 / 1 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| g3h4_d1 | 26 | NOT BUILT | not built | 198 | 459 | - | - | | g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 route staggered unknown 14.8 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 route joined unknown 12.1 s; 27 route staggered unknown 11.3 s; 27 pack middle unsat 0.0 s; 28 route unknown 13.8 s; 28 route joined unknown 13.3 s; 28 route staggered unknown 10.5 s; 28 route middle unknown 9.1 s; 29 route unknown 8.7 s; 29 route joined unknown 9.2 s; 29 route staggered unknown 15.7 s; 29 route middle unknown 10.5 s; 30 route unknown 10.7 s; 30 route joined unknown 11.5 s; 30 route staggered unknown 10.8 s; 30 route middle unknown 11.7 s) | | | | |
| amrail__and2_d1 | 13 | 13 | 13 | 22 | 63 | 2.62 (14.8 %) | 2.84 (16.0 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route unknown 2.3; 13 route joined unknown 4.4; 13 route staggered sat 12.9 | maze 21 rounds, reserve pins, corridor 2 | 0 / 0 / 4 / 3 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__and2_d2 | 12 | 13 | 13 | 12 | 50 | 1.93 (10.9 %) | 1.92 (10.9 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 8.9 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d1 | 15 | 15 | 16 | 27 | 85 | 1.25 (6.1 %) | 1.21 (5.5 %) | flat (3) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 7.8; 15 route joined sat 16.5 | maze 60 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 9 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__ao21_d2 | 14 | 15 | 16 | 42 | 161 | 6.39 (31.2 %) | 3.20 (14.7 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 5.7; 15 route staggered sat 13.3 | maze 21 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 3 / 3 / 5 / 1 | 0.93 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_g | 7 | 7 | 7 | 2 | 8 | 1.14 (11.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 1.2 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_k | 7 | 7 | 7 | 1 | 7 | 1.14 (11.9 %) | 1.04 (10.9 %) | flat (2) | 7 route sat 1.1 | maze 3 rounds, reserve pins, corridor 1 | 0 / 0 / 4 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d1_p | 9 | 9 | 9 | 3 | 17 | 1.08 (8.8 %) | 1.98 (16.1 %) | flat (2) | 9 route sat 2.6 | maze 21 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 1.00 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_g | 6 | 7 | 7 | 1 | 6 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.3 | maze 5 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_k | 6 | 7 | 7 | 1 | 5 | 0.83 (8.7 %) | 0.83 (8.7 %) | flat (2) | 7 route sat 1.2 | maze 5 rounds, reserve pins, corridor 1 | 0 / 0 / 5 / 0 / 0 | 0.86 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__gpk_d2_p | 8 | 9 | 9 | 3 | 21 | 0.96 (7.9 %) | 1.38 (11.3 %) | flat (2) | 9 route sat 1.5 | maze 6 rounds, reserve pins, corridor 1 | 0 / 0 / 6 / 0 / 1 | 0.89 (1.20) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d1 | 13 | 13 | 13 | 20 | 36 | 2.25 (12.7 %) | 4.18 (23.6 %) | flat (3) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 18.4 | maze 61 rounds, after pins, corridor 1 | 0 / 0 / 8 / 0 / 2 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__or2_d2 | 12 | 13 | 13 | 13 | 46 | 2.30 (13.0 %) | 2.57 (14.5 %) | flat (2) | 12 pack unsat 0.0; 12 pack joined unsat 0.0; 12 pack staggered unsat 0.0; 12 pack middle unsat 0.0; 13 route sat 10.1 | maze 20 rounds, reserve pins, corridor 2 | 0 / 0 / 8 / 0 / 2 | 0.92 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_h | 16 | 15 | 17 | 17 | 202 | 3.70 (18.1 %) | 2.99 (12.9 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 14.6 | maze 46 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 6 / 5 / 1 | 1.07 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d1_l | 16 | 18 | not built | 63 | 212 | 6.52 (26.6 %) | - | flat (6) | 15 pack unsat 0.0; 15 route staggered unknown 5.3; 15 pack middle unsat 0.0; 16 route unknown 6.1; 16 route staggered unknown 5.1; 16 route middle unknown 7.4; 17 route unknown 4.9; 17 route staggered unknown 5.6; 17 route middle unknown 3.5; 18 route sat 21.7 | maze 27 rounds, reserve pins, corridor 2, 3 crossings planned | 0 / 0 / 12 / 0 / 2 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_h | 15 | 15 | 17 | 36 | 132 | 4.06 (19.9 %) | 3.38 (14.6 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered sat 12.6 | maze 60 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 2 / 7 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g3_d2_l | 15 | 16 | 16 | 53 | 143 | 5.29 (24.3 %) | 7.19 (33.0 %) | flat (4) | 15 pack unsat 0.0; 15 pack joined unsat 0.0; 15 route staggered unknown 10.3; 15 pack middle unsat 0.0; 16 route sat 22.7 | maze 200 rounds, after pins, corridor 1, 3 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c0 | 15 | 16 | 16 | 32 | 81 | 3.39 (15.6 %) | 3.48 (16.0 %) | flat (4) | 14 pack unsat 0.0; 14 pack joined unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 4.4; 15 route joined unknown 5.1; 15 route staggered unknown 4.1; 15 route middle unknown 4.7; 16 route sat 11.5 | maze 36 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d1_c1 | 17 | 19 | 20 | 65 | 214 | 7.96 (30.7 %) | 8.38 (30.7 %) | flat (5) | 16 pack unsat 0.0; 16 route staggered unknown 6.7; 16 pack middle unsat 0.0; 17 route unknown 9.7; 17 route staggered unknown 4.4; 17 route middle unknown 8.5; 18 route unknown 3.3; 18 route staggered unknown 4.7; 18 route middle unknown 5.1; 19 route sat 18.5 | maze 31 rounds, reserve pins, corridor 2, 4 crossings planned | 0 / 0 / 12 / 0 / 2 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c0 | 14 | 16 | 16 | 47 | 144 | 3.93 (18.0 %) | 3.98 (18.3 %) | flat (3) | 14 pack unsat 0.0; 14 pack staggered unsat 0.0; 14 pack middle unsat 0.0; 15 route unknown 3.8; 15 route staggered unknown 9.6; 16 route sat 11.1 | maze 13 rounds, reserve pins, corridor 1, 4 crossings planned | 0 / 0 / 12 / 0 / 0 | 0.88 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__g70_d2_c1 | 16 | 18 | 18 | 129 | 190 | 7.49 (30.5 %) | 5.11 (20.8 %) | flat (5) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 route staggered unknown 11.6; 16 pack middle unsat 0.0; 17 route unknown 16.7; 17 route joined unknown 10.0; 17 route staggered unknown 11.5; 17 route middle unknown 12.2; 18 route sat 41.2 | maze 200 rounds, after pins, corridor 2, 4 crossings planned | 0 / 0 / 13 / 0 / 1 | 0.89 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_h | 18 | 18 | 19 | 47 | 131 | 5.49 (22.4 %) | 4.68 (18.1 %) | flat (6) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 9.3; 17 pack middle unsat 0.0; 18 route unknown 6.7; 18 route joined unknown 6.7; 18 route staggered sat 20.7 | maze 60 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 3 / 11 / 1 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d1_l | 18 | 19 | 20 | 43 | 97 | 5.90 (22.8 %) | 6.41 (23.5 %) | flat (7) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 9.2; 17 pack middle unsat 0.0; 18 pack unsat 0.0; 18 route joined unknown 5.5; 18 route staggered unknown 8.1; 18 pack middle unsat 0.0; 19 route sat 15.9 | maze 28 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 15 / 0 / 1 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_h | 17 | 17 | 19 | 21 | 63 | 3.35 (14.4 %) | 3.51 (13.5 %) | flat (3) | 16 pack unsat 0.0; 16 pack joined unsat 0.0; 16 pack staggered unsat 0.0; 16 pack middle unsat 0.0; 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered sat 14.9 | maze 48 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 2 / 6 / 6 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__h4_d2_l | 17 | 18 | 20 | 48 | 249 | 4.96 (20.2 %) | 9.32 (34.2 %) | flat (5) | 17 pack unsat 0.0; 17 pack joined unsat 0.0; 17 route staggered unknown 8.2; 17 pack middle unsat 0.0; 18 pack unsat 0.0; 18 route joined sat 14.6 | maze 51 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 0 / 14 / 0 / 1 | 0.94 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_h | 14 | 16 | 15 | 64 | 141 | 3.00 (13.8 %) | 3.22 (15.8 %) | flat (4) | 13 pack unsat 0.0; 13 route staggered unknown 3.1; 13 pack middle unsat 0.0; 14 route unknown 4.7; 14 route staggered unknown 5.2; 14 route middle unknown 6.2; 15 route unknown 4.2; 15 route staggered unknown 6.8; 15 route middle unknown 9.5; 16 route sat 20.0 | maze 17 rounds, after pins, corridor 1, 3 crossings planned | 0 / 0 / 10 / 0 / 2 | 0.88 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d1_l | 13 | 12 | 13 | 11 | 50 | 1.63 (10.0 %) | 1.52 (8.6 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 9.2 | maze 11 rounds, reserve pins, corridor 1 | 0 / 0 / 7 / 4 / 0 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_h | 13 | 15 | 15 | 44 | 110 | 2.10 (10.3 %) | 5.01 (24.5 %) | flat (3) | 13 pack unsat 0.0; 13 route staggered unknown 3.2; 13 pack middle unsat 0.0; 14 route unknown 10.8; 14 route staggered unknown 6.4; 14 route middle unknown 11.4; 15 route unknown 3.5; 15 route staggered sat 3.7 | maze 8 rounds, reserve pins, corridor 1, 3 crossings planned | 0 / 3 / 1 / 8 / 0 | 0.87 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__i4_d2_l | 12 | 12 | 13 | 11 | 44 | 1.44 (8.8 %) | 1.31 (7.4 %) | flat (2) | 12 pack unsat 0.0; 12 route staggered sat 5.4 | maze 42 rounds, reserve pins, corridor 1 | 0 / 1 / 6 / 4 / 0 | 1.00 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__input_gate_d1 | 13 | 12 | not built | 21 | >900 | 5.05 (30.9 %) | - | flat (4) | 12 route sat 18.1 | maze 60 rounds, reserve pins, corridor 2 | 0 / 0 / 7 / 0 / 2 | 1.08 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d1_h | 20 | NOT BUILT | not built | 159 | 429 | - | - | | amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 17.3 s; 20 pack middle unsat 0.0 s; 21 route unknown 7.3 s; 21 route joined unknown 9.2 s; 21 route staggered unknown 10.4 s; 21 route middle unknown 11.7 s; 22 route unknown 9.9 s; 22 route joined unknown 8.9 s; 22 route staggered unknown 11.2 s; 22 route middle unknown 10.0 s; 23 route unknown 7.3 s; 23 route joined unknown 7.5 s; 23 route staggered unknown 8.3 s; 23 route middle unknown 8.0 s; 24 route unknown 5.0 s; 24 route joined unknown 5.7 s; 24 route staggered unknown 5.6 s; 24 route middle unknown 6.5 s) | | | | |
| amrail__manchester3_d1_l | 20 | 23 | 24 | 148 | 348 | 10.81 (34.5 %) | 11.77 (36.0 %) | flat (6) | 20 pack unsat 0.0; 20 route joined unknown 10.7; 20 route staggered unknown 8.3; 20 pack middle unsat 0.0; 21 route unknown 11.0; 21 route joined unknown 7.4; 21 route staggered unknown 8.8; 21 route middle unknown 7.7; 22 route unknown 5.8; 22 route joined unknown 32.1; 22 route staggered unknown 9.7; 22 route middle unknown 11.7; 23 route unknown 4.0; 23 route joined sat 23.0 | maze 60 rounds, reserve pins, corridor 2, 6 crossings planned | 0 / 0 / 12 / 0 / 3 | 0.87 (1.54) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_h | 19 | 20 | 20 | 41 | 147 | 6.94 (25.4 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 20.8 | maze 60 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__manchester3_d2_l | 19 | 20 | 20 | 45 | 140 | 6.93 (25.4 %) | 8.58 (31.5 %) | flat (4) | 19 pack unsat 0.0; 19 pack joined unsat 0.0; 19 pack staggered unsat 0.0; 19 pack middle unsat 0.0; 20 route sat 21.4 | maze 60 rounds, reserve pins, corridor 1, 6 crossings planned | 0 / 0 / 14 / 0 / 2 | 0.95 (1.43) | clean: Magic 0/0, KLayout 0/0, LVS match, pin access: every pin |
| amrail__sum_select_d1 | 23 | NOT BUILT | not built | 166 | 413 | - | - | | amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 22.9 s; 22 pack middle unsat 0.0 s; 23 route unknown 28.5 s; 23 route staggered unknown 19.4 s; 24 route unknown 13.9 s; 24 route staggered unknown 22.2 s; 25 route unknown 11.0 s; 25 route staggered unknown 14.1 s; 26 route unknown 10.6 s; 26 route staggered unknown 14.4 s) | | | | |
| amrail__sum_select_d2 | 20 | NOT BUILT | not built | 171 | 564 | - | - | | amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 14.4 s; 20 pack middle unsat 0.0 s; 21 route unknown 11.5 s; 21 route joined unknown 12.8 s; 21 route staggered unknown 15.7 s; 21 route middle unknown 17.2 s; 22 route unknown 5.8 s; 22 route joined unknown 5.6 s; 22 route staggered unknown 8.6 s; 22 route middle unknown 6.6 s; 23 route unknown 5.6 s; 23 route joined unknown 5.9 s; 23 route staggered unknown 6.2 s; 23 route middle unknown 5.7 s; 24 route unknown 4.7 s; 24 route joined unknown 5.7 s; 24 route staggered unknown 6.1 s; 24 route middle unknown 6.4 s) | | | | |

T: transistors in the CDL. Gates = transistor fingers (separate poly-over-diffusion regions), counted the same way in the hs GDS. Signal met1: merged met1 between the rails (y 0.245 to 3.085) and its share of that inner area; targets (spec.toml [cells]): none under 10 transistors, at most 10 % of the inner area above.

Before: the figures of `reports/engine_before.md` (its own head names the commit and the command).

## Why the cells not built were not

### gpk_d1

gpk_d1: no packing/routing up to 32 sites (28 pack unsat 0.0 s; 28 pack joined unsat 0.0 s; 28 route staggered unknown 8.5 s; 28 pack middle unsat 0.0 s; 29 pack unsat 0.0 s; 29 pack joined unsat 0.0 s; 29 route staggered unknown 8.5 s; 29 pack middle unsat 0.0 s; 30 route unknown 9.8 s; 30 route joined unknown 6.5 s; 30 route staggered unknown 8.4 s; 30 route middle unknown 8.6 s; 31 route unknown 6.7 s; 31 route joined unknown 6.1 s; 31 route staggered unknown 9.8 s; 31 route middle unknown 8.0 s; 32 route unknown 11.1 s; 32 route joined unknown 8.4 s; 32 route staggered unknown 11.6 s; 32 route middle unknown 8.9 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 106 conflicts left after 60 rounds; after pins: 80 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 4.32 | 4.80 | 2 | a_h d_g |
| li1 | 0.555 | 6.72 | 7.20 | 5 | f_p np1 |
| li1 | 0.555 | 13.92 | 14.40 | 12 | d_k k |
| li1 | 0.925 | 4.32 | 4.80 | 10 | a_h d_g |
| li1 | 0.925 | 6.72 | 7.20 | 5 | f_p np1 |
| li1 | 0.925 | 11.04 | 12.00 | 2 | d_k nk |
| li1 | 0.925 | 13.44 | 13.92 | 2 | d_k k |
| li1 | 0.925 | 13.92 | 14.40 | 50 | d_k k p |
| li1 | 0.925 | 14.88 | 15.36 | 17 | k |
| li1 | 1.295 | 3.36 | 3.84 | 50 | a_h b_h d_g |
| li1 | 1.295 | 5.28 | 5.76 | 74 | a_h b_h |
| li1 | 1.295 | 7.68 | 8.16 | 103 | b_l clk d_p f_p |
| li1 | 1.295 | 9.12 | 9.60 | 45 | b_l clk d_p p |
| li1 | 1.295 | 10.56 | 11.04 | 59 | a_l clk p |
| li1 | 1.295 | 13.44 | 13.92 | 43 | k p |
| li1 | 1.665 | 2.40 | 3.36 | 128 | a_h b_h clk |
| li1 | 1.665 | 3.36 | 3.84 | 24 | a_h b_h |
| li1 | 1.665 | 4.80 | 5.76 | 106 | a_h b_h clk |
| li1 | 1.665 | 6.72 | 7.20 | 5 | a_h a_l |
| li1 | 1.665 | 7.68 | 8.64 | 182 | b_l clk d_p |
| li1 | 1.665 | 8.64 | 9.12 | 2 | b_l d_p |
| li1 | 1.665 | 9.12 | 9.60 | 31 | a_l clk d_p p |
| li1 | 1.665 | 10.56 | 11.04 | 46 | a_l d_p p |
| li1 | 1.665 | 12.48 | 12.96 | 78 | a_l clk p |
| li1 | 1.665 | 13.44 | 13.92 | 43 | k p |
| li1 | 2.035 | 1.44 | 1.92 | 22 | b_h g |
| li1 | 2.035 | 4.80 | 5.28 | 2 | a_h np2 |
| li1 | 2.035 | 6.24 | 7.20 | 32 | a_h a_l |
| li1 | 2.035 | 7.68 | 8.16 | 2 | np1 |
| li1 | 2.035 | 8.64 | 9.12 | 10 | b_l d_p |
| li1 | 2.035 | 10.56 | 11.04 | 39 | a_l b_l p |
| li1 | 2.035 | 14.88 | 15.36 | 27 | k p |
| li1 | 2.405 | 1.44 | 1.92 | 10 | b_h g |
| li1 | 2.405 | 5.28 | 5.76 | 2 | a_h np2 |
| li1 | 2.405 | 5.76 | 6.72 | 24 | a_h a_l |
| li1 | 2.405 | 6.72 | 7.20 | 4 | a_h a_l np1 |
| li1 | 2.405 | 7.20 | 7.68 | 1 | np1 |
| li1 | 2.405 | 14.88 | 15.36 | 2 | k p |
| li1 | 2.775 | 1.92 | 2.40 | 14 | b_h clk |
| li1 | 2.775 | 3.36 | 4.32 | 28 | clk |
| li1 | 2.775 | 5.28 | 5.76 | 25 | a_h clk |
| li1 | 2.775 | 5.76 | 6.24 | 20 | clk |
| li1 | 2.775 | 14.88 | 15.36 | 18 | p |
| mcon | 0.925 | 2.88 | 3.84 | 2 | a_h |
| mcon | 0.925 | 13.92 | 14.40 | 4 | k |
| mcon | 0.925 | 14.88 | 15.36 | 3 | k |
| mcon | 1.295 | 3.36 | 3.84 | 4 | b_h |
| mcon | 1.295 | 5.28 | 5.76 | 4 | b_h |
| mcon | 1.295 | 7.68 | 8.16 | 4 | clk |
| mcon | 1.295 | 9.12 | 9.60 | 4 | p |
| mcon | 1.295 | 10.56 | 11.04 | 4 | p |
| mcon | 1.295 | 13.44 | 13.92 | 4 | k |
| mcon | 1.665 | 2.40 | 2.88 | 4 | clk |
| mcon | 1.665 | 4.80 | 5.28 | 4 | clk |
| mcon | 2.035 | 1.44 | 1.92 | 4 | b_h |
| mcon | 2.405 | 6.24 | 7.20 | 2 | a_h |
| mcon | 2.775 | 1.92 | 2.40 | 3 | clk |
| mcon | 2.775 | 2.88 | 3.36 | 3 | clk |
| mcon | 2.775 | 3.84 | 4.32 | 3 | clk |
| mcon | 2.775 | 4.80 | 5.28 | 3 | clk |
| mcon | 2.775 | 5.76 | 6.24 | 3 | clk |
| mcon | 2.775 | 14.88 | 15.36 | 2 | p |
| met1 | 0.555 | 2.88 | 3.36 | 2 | b_h d_g |
| met1 | 0.555 | 4.80 | 5.76 | 7 | a_h b_h |
| met1 | 0.555 | 6.24 | 6.72 | 2 | clk d_p |
| met1 | 0.555 | 6.72 | 8.64 | 18 | clk f_p |
| met1 | 0.555 | 9.12 | 9.60 | 7 | clk p |
| met1 | 0.555 | 10.08 | 11.52 | 7 | clk p |
| met1 | 0.925 | 1.92 | 2.88 | 6 | a_h clk |
| met1 | 0.925 | 2.88 | 3.36 | 21 | a_h b_h clk |
| met1 | 0.925 | 3.36 | 3.84 | 10 | a_h b_h |
| met1 | 0.925 | 4.80 | 5.76 | 49 | b_h clk |
| met1 | 0.925 | 5.76 | 6.24 | 1 | a_h b_h |
| met1 | 0.925 | 6.24 | 7.20 | 10 | clk d_p |
| met1 | 0.925 | 7.20 | 8.64 | 60 | clk |
| met1 | 0.925 | 8.64 | 9.60 | 12 | clk p |
| met1 | 0.925 | 9.60 | 11.52 | 46 | p |
| met1 | 0.925 | 12.00 | 12.48 | 6 | clk |
| met1 | 0.925 | 13.92 | 15.36 | 34 | k |
| met1 | 1.295 | 1.92 | 3.36 | 103 | b_h clk |
| met1 | 1.295 | 3.36 | 4.32 | 18 | b_h |
| met1 | 1.295 | 4.32 | 5.28 | 29 | b_h clk |
| met1 | 1.295 | 5.28 | 5.76 | 8 | b_h |
| met1 | 1.295 | 5.76 | 6.24 | 3 | a_h b_h |
| met1 | 1.295 | 7.68 | 8.16 | 8 | clk |
| met1 | 1.295 | 8.16 | 9.12 | 40 | b_l clk p |
| met1 | 1.295 | 9.12 | 10.08 | 17 | p |
| met1 | 1.295 | 10.56 | 12.00 | 13 | p |
| met1 | 1.295 | 12.00 | 12.48 | 4 | clk |
| met1 | 1.295 | 13.44 | 14.88 | 45 | k |
| met1 | 1.665 | 0.96 | 1.92 | 10 | b_h g |
| met1 | 1.665 | 1.92 | 2.40 | 4 | b_h clk |
| met1 | 1.665 | 2.40 | 2.88 | 10 | clk |
| met1 | 1.665 | 4.80 | 5.28 | 10 | b_h clk |
| met1 | 1.665 | 5.28 | 5.76 | 28 | a_h b_h clk |
| met1 | 1.665 | 5.76 | 6.24 | 17 | a_h b_h |
| met1 | 1.665 | 7.20 | 8.64 | 96 | b_l clk |
| met1 | 1.665 | 8.64 | 9.12 | 13 | clk d_p p |
| met1 | 1.665 | 9.12 | 10.08 | 20 | d_p p |
| met1 | 1.665 | 11.04 | 11.52 | 3 | a_l p |
| met1 | 1.665 | 11.52 | 12.48 | 18 | clk p |
| met1 | 1.665 | 12.48 | 13.44 | 70 | clk k p |
| met1 | 1.665 | 13.44 | 14.88 | 38 | k p |
| met1 | 2.035 | 1.44 | 2.40 | 19 | b_h clk |
| met1 | 2.035 | 2.40 | 2.88 | 8 | clk |
| met1 | 2.035 | 4.80 | 5.28 | 8 | clk |
| met1 | 2.035 | 5.28 | 5.76 | 14 | a_h b_h clk |
| met1 | 2.035 | 5.76 | 6.72 | 7 | clk |
| met1 | 2.035 | 7.20 | 9.12 | 63 | clk d_p |
| met1 | 2.035 | 10.08 | 12.00 | 69 | a_l p |
| met1 | 2.035 | 14.40 | 14.88 | 2 | k p |
| met1 | 2.405 | 2.40 | 3.36 | 16 | clk |
| met1 | 2.405 | 4.80 | 5.28 | 3 | clk |
| met1 | 2.405 | 5.28 | 5.76 | 4 | a_h b_h clk |
| met1 | 2.405 | 5.76 | 6.24 | 7 | clk |
| met1 | 2.405 | 7.68 | 8.64 | 8 | clk d_p |
| met1 | 2.405 | 8.64 | 9.60 | 3 | a_l p |
| met1 | 2.405 | 12.00 | 12.96 | 9 | a_l clk |
| met1 | 2.405 | 14.40 | 15.36 | 35 | k p |
| met1 | 2.775 | 1.92 | 3.36 | 15 | clk |
| met1 | 2.775 | 3.84 | 5.28 | 25 | clk |
| met1 | 2.775 | 5.76 | 6.24 | 4 | clk |
| met1 | 2.775 | 10.08 | 10.56 | 2 | b_l p |
| met1 | 2.775 | 14.88 | 15.36 | 3 | k p |

### g3h4_d1

g3h4_d1: no packing/routing up to 30 sites (25 pack unsat 0.0 s; 25 pack joined unsat 0.0 s; 25 pack staggered unsat 0.0 s; 25 pack middle unsat 0.0 s; 26 pack unsat 0.0 s; 26 pack joined unsat 0.0 s; 26 route staggered unknown 14.8 s; 26 pack middle unsat 0.0 s; 27 pack unsat 0.0 s; 27 route joined unknown 12.1 s; 27 route staggered unknown 11.3 s; 27 pack middle unsat 0.0 s; 28 route unknown 13.8 s; 28 route joined unknown 13.3 s; 28 route staggered unknown 10.5 s; 28 route middle unknown 9.1 s; 29 route unknown 8.7 s; 29 route joined unknown 9.2 s; 29 route staggered unknown 15.7 s; 29 route middle unknown 10.5 s; 30 route unknown 10.7 s; 30 route joined unknown 11.5 s; 30 route staggered unknown 10.8 s; 30 route middle unknown 11.7 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 264 conflicts left after 60 rounds; after pins: 278 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 0.00 | 0.96 | 31 | a2 g3 |
| li1 | 0.925 | 1.44 | 1.92 | 8 | b2 fa |
| li1 | 0.925 | 2.40 | 3.36 | 30 | n2 n3 |
| li1 | 0.925 | 3.36 | 3.84 | 3 | da n2 n3 |
| li1 | 0.925 | 11.04 | 11.52 | 1 | db n4 |
| li1 | 0.925 | 11.52 | 12.00 | 3 | db fb n4 |
| li1 | 1.295 | 0.00 | 0.48 | 2 | da g3 |
| li1 | 1.295 | 1.44 | 1.92 | 8 | b2 fa |
| li1 | 1.295 | 10.08 | 10.56 | 2 | clk db |
| li1 | 1.665 | 0.00 | 0.48 | 10 | da g3 |
| li1 | 1.665 | 0.96 | 1.44 | 2 | clk n3 |
| li1 | 1.665 | 4.80 | 5.28 | 2 | clk g3 |
| li1 | 1.665 | 5.28 | 6.24 | 9 | clk da |
| li1 | 1.665 | 6.72 | 7.20 | 8 | a1 b3 |
| li1 | 1.665 | 7.20 | 7.68 | 7 | b1 b3 |
| li1 | 1.665 | 8.64 | 9.12 | 4 | a3 clk n4 |
| li1 | 1.665 | 9.60 | 10.56 | 10 | clk db |
| li1 | 1.665 | 11.04 | 11.52 | 1 | a4 clk |
| li1 | 2.035 | 0.96 | 1.44 | 12 | clk n3 |
| li1 | 2.035 | 3.36 | 4.32 | 25 | clk n2 |
| li1 | 2.035 | 4.80 | 5.28 | 11 | clk da g3 |
| li1 | 2.035 | 5.28 | 6.24 | 52 | clk da |
| li1 | 2.035 | 8.16 | 8.64 | 8 | b3 n3 |
| li1 | 2.035 | 9.12 | 9.60 | 2 | clk n4 |
| li1 | 2.035 | 11.04 | 11.52 | 5 | a4 clk |
| li1 | 2.405 | 0.96 | 1.44 | 2 | clk n3 |
| li1 | 2.405 | 3.84 | 4.32 | 2 | clk n2 |
| li1 | 2.405 | 9.12 | 9.60 | 2 | clk n4 |
| li1 | 2.405 | 10.08 | 10.56 | 1 | db |
| li1 | 2.775 | 9.60 | 10.08 | 1 | db |
| mcon | 0.555 | 0.00 | 0.96 | 4 | a2 g3 |
| mcon | 0.925 | 1.44 | 1.92 | 2 | b2 fa |
| mcon | 2.035 | 3.36 | 4.32 | 2 | clk n2 |
| mcon | 2.035 | 4.80 | 5.28 | 1 | clk g3 |
| mcon | 2.035 | 7.20 | 8.64 | 3 | b3 |
| met1 | 0.555 | 0.00 | 0.48 | 7 | a2 g3 |
| met1 | 0.555 | 0.48 | 0.96 | 14 | a2 fa g3 |
| met1 | 0.555 | 0.96 | 1.44 | 3 | fa g3 |
| met1 | 0.555 | 1.44 | 1.92 | 9 | b2 fa g3 |
| met1 | 0.925 | 0.00 | 0.48 | 2 | a2 |
| met1 | 0.925 | 1.44 | 1.92 | 9 | b2 fa |
| met1 | 0.925 | 3.36 | 3.84 | 2 | b3 n2 |
| met1 | 0.925 | 4.80 | 5.76 | 12 | da n2 |
| met1 | 0.925 | 6.72 | 7.20 | 1 | a1 b3 |
| met1 | 1.295 | 1.44 | 1.92 | 2 | b2 |
| met1 | 1.295 | 2.88 | 3.36 | 2 | b2 n3 |
| met1 | 1.295 | 3.36 | 3.84 | 10 | b3 n2 |
| met1 | 1.295 | 6.72 | 7.20 | 3 | a1 b1 b3 |
| met1 | 1.665 | 0.00 | 0.96 | 2 | a2 da |
| met1 | 1.665 | 1.44 | 1.92 | 2 | b2 |
| met1 | 1.665 | 2.40 | 3.36 | 10 | b2 n3 |
| met1 | 1.665 | 3.84 | 4.32 | 2 | clk n2 |
| met1 | 1.665 | 4.32 | 4.80 | 5 | clk da |
| met1 | 1.665 | 5.76 | 6.24 | 1 | a1 b3 |
| met1 | 1.665 | 6.72 | 7.20 | 4 | a1 b1 b3 |
| met1 | 1.665 | 7.68 | 8.64 | 5 | b3 n3 |
| met1 | 2.035 | 3.36 | 3.84 | 4 | clk n2 |
| met1 | 2.035 | 3.84 | 4.32 | 5 | clk da n2 |
| met1 | 2.035 | 4.32 | 4.80 | 28 | clk da g3 n3 |
| met1 | 2.035 | 4.80 | 5.28 | 5 | clk g3 |
| met1 | 2.035 | 6.72 | 7.20 | 3 | a1 b1 b3 |
| met1 | 2.035 | 7.20 | 7.68 | 1 | b1 b3 |
| met1 | 2.035 | 7.68 | 8.16 | 6 | b1 b3 n3 |
| met1 | 2.035 | 8.16 | 8.64 | 8 | b3 n3 |
| met1 | 2.035 | 9.12 | 9.60 | 2 | a3 n4 |
| met1 | 2.405 | 3.84 | 4.80 | 24 | da n3 |
| met1 | 2.405 | 6.72 | 8.16 | 19 | g3 n3 |
| met1 | 2.405 | 8.16 | 8.64 | 1 | b3 n3 |
| met1 | 2.405 | 9.12 | 9.60 | 2 | a3 clk |
| met1 | 2.405 | 10.08 | 11.52 | 23 | clk g3 |

### amrail__manchester3_d1_h

amrail__manchester3_d1_h: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 17.3 s; 20 pack middle unsat 0.0 s; 21 route unknown 7.3 s; 21 route joined unknown 9.2 s; 21 route staggered unknown 10.4 s; 21 route middle unknown 11.7 s; 22 route unknown 9.9 s; 22 route joined unknown 8.9 s; 22 route staggered unknown 11.2 s; 22 route middle unknown 10.0 s; 23 route unknown 7.3 s; 23 route joined unknown 7.5 s; 23 route staggered unknown 8.3 s; 23 route middle unknown 8.0 s; 24 route unknown 5.0 s; 24 route joined unknown 5.7 s; 24 route staggered unknown 5.6 s; 24 route middle unknown 6.5 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 164 conflicts left after 60 rounds; after pins: 131 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 8.16 | 8.64 | 13 | c0_h c1_h x0 |
| li1 | 0.555 | 8.64 | 9.12 | 5 | c1_h x0 |
| li1 | 0.555 | 9.12 | 9.60 | 9 | c0_h x0 |
| li1 | 0.555 | 11.04 | 11.52 | 11 | c1_h c2_h |
| li1 | 0.925 | 6.24 | 7.20 | 23 | x0 x1 |
| li1 | 0.925 | 7.20 | 8.16 | 2 | x1 x2 |
| li1 | 0.925 | 8.16 | 9.60 | 59 | c0_h x0 |
| li1 | 0.925 | 11.04 | 11.52 | 28 | c1_h c2_h |
| li1 | 1.295 | 8.16 | 8.64 | 5 | c0_h x0 |
| li1 | 1.295 | 9.12 | 9.60 | 2 | c0_h x0 |
| li1 | 1.665 | 2.40 | 2.88 | 53 | c0_h clk p1 x0 |
| li1 | 1.665 | 5.28 | 5.76 | 27 | c0_h p0 x0 x1 |
| li1 | 1.665 | 5.76 | 6.24 | 34 | gin_h x1 |
| li1 | 1.665 | 6.72 | 7.20 | 27 | g1 x0 x1 |
| li1 | 1.665 | 7.20 | 7.68 | 58 | c0_h p2 x0 x1 x2 |
| li1 | 1.665 | 7.68 | 8.16 | 61 | c0_h g2 x0 x1 x2 |
| li1 | 1.665 | 8.64 | 9.12 | 65 | c0_h c2_h x0 x1 x2 |
| li1 | 1.665 | 9.60 | 10.08 | 2 | c0_h x1 |
| li1 | 2.035 | 8.16 | 8.64 | 3 | c2_h x2 |
| li1 | 2.035 | 8.64 | 9.12 | 85 | c0_h c2_h x1 x2 |
| li1 | 2.035 | 9.60 | 10.08 | 19 | c0_h x1 |
| li1 | 2.405 | 8.64 | 9.12 | 88 | c2_h x1 x2 |
| li1 | 2.405 | 9.60 | 10.08 | 1 | c0_h x1 |
| li1 | 2.775 | 8.64 | 9.12 | 53 | c2_h x1 x2 |
| li1 | 2.775 | 11.04 | 11.52 | 31 | c1_h c2_h |
| mcon | 0.925 | 6.72 | 7.20 | 1 | x0 x1 |
| mcon | 2.035 | 8.64 | 9.12 | 4 | c2_h x2 |
| mcon | 2.775 | 8.64 | 9.12 | 3 | c2_h |
| mcon | 2.775 | 11.04 | 11.52 | 2 | c2_h |
| met1 | 0.555 | 10.08 | 11.04 | 5 | c1_h c2_h |
| met1 | 0.925 | 2.40 | 3.36 | 8 | p1 x0 |
| met1 | 0.925 | 5.28 | 5.76 | 7 | gin_h p0 x1 |
| met1 | 0.925 | 5.76 | 6.24 | 2 | gin_h x1 |
| met1 | 0.925 | 6.24 | 6.72 | 11 | g1 gin_h x0 x1 |
| met1 | 0.925 | 6.72 | 7.20 | 20 | g1 p2 x0 x1 |
| met1 | 0.925 | 7.20 | 7.68 | 10 | g1 p2 x0 |
| met1 | 0.925 | 7.68 | 8.16 | 8 | g2 p2 x2 |
| met1 | 0.925 | 8.16 | 8.64 | 1 | c2_h x2 |
| met1 | 0.925 | 8.64 | 9.12 | 7 | c2_h x0 x2 |
| met1 | 0.925 | 9.12 | 9.60 | 5 | c0_h x2 |
| met1 | 0.925 | 10.56 | 11.04 | 4 | c1_h c2_h |
| met1 | 1.295 | 5.28 | 6.24 | 21 | gin_h p0 x1 |
| met1 | 1.295 | 7.20 | 7.68 | 34 | g1 g2 p2 x0 |
| met1 | 1.295 | 7.68 | 8.16 | 32 | g2 p2 x0 |
| met1 | 1.295 | 8.16 | 9.12 | 29 | c2_h x0 x2 |
| met1 | 1.295 | 9.12 | 9.60 | 27 | c0_h c2_h x2 |
| met1 | 1.295 | 10.56 | 11.52 | 28 | c1_h c2_h |
| met1 | 1.665 | 1.44 | 2.88 | 24 | clk p1 |
| met1 | 1.665 | 5.76 | 6.24 | 10 | gin_h p0 x1 |
| met1 | 1.665 | 7.20 | 7.68 | 12 | g1 g2 p2 x0 |
| met1 | 1.665 | 7.68 | 8.16 | 17 | c0_h c2_h g2 p2 |
| met1 | 1.665 | 8.16 | 8.64 | 2 | c0_h c2_h g2 |
| met1 | 1.665 | 8.64 | 9.12 | 22 | c2_h x2 |
| met1 | 1.665 | 9.12 | 9.60 | 26 | c0_h c2_h x2 |
| met1 | 1.665 | 11.04 | 11.52 | 3 | c1_h c2_h |
| met1 | 2.035 | 2.40 | 2.88 | 12 | clk p1 |
| met1 | 2.035 | 4.80 | 5.76 | 8 | p0 x0 |
| met1 | 2.035 | 5.76 | 6.24 | 8 | gin_h x1 |
| met1 | 2.035 | 7.20 | 7.68 | 4 | p2 x0 |
| met1 | 2.035 | 7.68 | 8.16 | 5 | c0_h c2_h g2 |
| met1 | 2.035 | 8.64 | 9.60 | 67 | c2_h x2 |
| met1 | 2.035 | 11.04 | 11.52 | 3 | c1_h c2_h |
| met1 | 2.405 | 1.92 | 3.36 | 9 | c0_h p1 |
| met1 | 2.405 | 4.80 | 5.76 | 2 | c0_h p0 |
| met1 | 2.405 | 5.76 | 6.24 | 1 | gin_h x1 |
| met1 | 2.405 | 6.72 | 7.20 | 5 | g1 p2 x1 |
| met1 | 2.405 | 7.20 | 7.68 | 7 | g1 g2 p2 x1 |
| met1 | 2.405 | 7.68 | 8.16 | 10 | c2_h g2 p2 x1 |
| met1 | 2.405 | 8.16 | 9.60 | 100 | c2_h x1 |
| met1 | 2.405 | 10.56 | 11.52 | 12 | c1_h c2_h |
| met1 | 2.775 | 8.64 | 9.60 | 45 | c2_h |
| met1 | 2.775 | 10.08 | 11.52 | 13 | c2_h |

### amrail__sum_select_d1

amrail__sum_select_d1: no packing/routing up to 26 sites (22 pack unsat 0.0 s; 22 route staggered unknown 22.9 s; 22 pack middle unsat 0.0 s; 23 route unknown 28.5 s; 23 route staggered unknown 19.4 s; 24 route unknown 13.9 s; 24 route staggered unknown 22.2 s; 25 route unknown 11.0 s; 25 route staggered unknown 14.1 s; 26 route unknown 10.6 s; 26 route staggered unknown 14.4 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 672 conflicts left after 60 rounds; after pins: 561 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 1.92 | 2.40 | 10 | mc1 nch |
| li1 | 0.555 | 2.40 | 2.88 | 53 | d_l mc1 nch ncl |
| li1 | 0.555 | 2.88 | 3.36 | 30 | d_l nch ncl s_l |
| li1 | 0.555 | 3.36 | 3.84 | 22 | d_l ncl s_l |
| li1 | 0.555 | 3.84 | 4.32 | 4 | ncl s_l |
| li1 | 0.555 | 5.28 | 5.76 | 3 | nch ncl |
| li1 | 0.555 | 6.72 | 7.20 | 7 | mc1 ncl |
| li1 | 0.555 | 8.16 | 8.64 | 3 | d_l ncl |
| li1 | 0.555 | 10.08 | 10.56 | 35 | clk mc0 s_h |
| li1 | 0.555 | 10.56 | 11.04 | 49 | clk nch s_h |
| li1 | 0.555 | 11.04 | 11.52 | 50 | clk d_h s_h |
| li1 | 0.555 | 11.52 | 12.00 | 4 | d_h s_h |
| li1 | 0.925 | 1.92 | 2.40 | 3 | ft mc1 |
| li1 | 0.925 | 2.40 | 2.88 | 21 | mc1 nch ncl |
| li1 | 0.925 | 2.88 | 3.36 | 6 | nch ncl |
| li1 | 0.925 | 3.36 | 4.32 | 29 | mc0 nch |
| li1 | 0.925 | 4.32 | 4.80 | 2 | mc1 nch |
| li1 | 0.925 | 5.28 | 5.76 | 19 | d_h nch ncl |
| li1 | 0.925 | 5.76 | 6.24 | 3 | d_h mc1 nch |
| li1 | 0.925 | 6.24 | 6.72 | 4 | d_h mc1 ncl |
| li1 | 0.925 | 6.72 | 7.20 | 18 | mc1 ncl |
| li1 | 0.925 | 7.68 | 8.16 | 116 | clk d_l ft mc0 nch ncl |
| li1 | 0.925 | 8.16 | 8.64 | 9 | d_l ncl |
| li1 | 0.925 | 8.64 | 9.12 | 100 | clk ft mc0 ncl |
| li1 | 0.925 | 10.08 | 10.56 | 45 | clk nch s_h |
| li1 | 0.925 | 10.56 | 11.04 | 1 | d_h nch |
| li1 | 0.925 | 11.04 | 11.52 | 10 | d_h nch s_h |
| li1 | 0.925 | 11.52 | 12.00 | 11 | d_h s_h |
| li1 | 1.295 | 1.44 | 1.92 | 3 | ft mc1 |
| li1 | 1.295 | 1.92 | 2.40 | 16 | clk ft mc1 ncl |
| li1 | 1.295 | 2.40 | 2.88 | 14 | mc1 ncl |
| li1 | 1.295 | 2.88 | 3.36 | 10 | d_l mc1 ncl |
| li1 | 1.295 | 3.36 | 3.84 | 27 | d_l mc1 p |
| li1 | 1.295 | 3.84 | 4.80 | 6 | mc1 nch |
| li1 | 1.295 | 5.28 | 5.76 | 12 | d_l nch ncl |
| li1 | 1.295 | 6.72 | 7.20 | 9 | d_h d_l |
| li1 | 1.295 | 7.20 | 7.68 | 145 | clk d_h d_l mc0 nch ncl |
| li1 | 1.295 | 7.68 | 8.64 | 9 | clk d_l |
| li1 | 1.665 | 0.96 | 1.92 | 130 | clk d_l ft k ncl |
| li1 | 1.665 | 1.92 | 2.40 | 4 | clk ft |
| li1 | 1.665 | 2.40 | 2.88 | 79 | clk d_l ft ncl p |
| li1 | 1.665 | 2.88 | 3.36 | 83 | clk d_l ft p |
| li1 | 1.665 | 3.36 | 3.84 | 126 | clk d_l ft mc0 ncl p |
| li1 | 1.665 | 3.84 | 4.32 | 4 | d_l p |
| li1 | 1.665 | 4.32 | 4.80 | 2 | d_l ncl |
| li1 | 1.665 | 4.80 | 5.28 | 16 | d_l ft ncl |
| li1 | 1.665 | 5.28 | 5.76 | 20 | d_l ncl |
| li1 | 1.665 | 6.24 | 6.72 | 2 | d_h d_l |
| li1 | 1.665 | 6.72 | 7.20 | 22 | clk d_h d_l |
| li1 | 1.665 | 7.20 | 7.68 | 147 | clk d_h d_l ft nch ncl |
| li1 | 1.665 | 7.68 | 8.16 | 7 | clk d_l |
| li1 | 1.665 | 10.08 | 11.04 | 69 | clk g nch |
| li1 | 1.665 | 11.52 | 12.00 | 4 | d_h s_h |
| li1 | 2.035 | 0.96 | 1.44 | 2 | k ncl |
| li1 | 2.035 | 2.40 | 2.88 | 84 | clk ft k ncl p |
| li1 | 2.035 | 4.80 | 5.28 | 12 | d_l ft k |
| li1 | 2.035 | 5.28 | 5.76 | 7 | d_l k |
| li1 | 2.035 | 6.24 | 6.72 | 101 | clk d_h ft nch p |
| li1 | 2.035 | 8.64 | 9.12 | 1 | cin_l nch |
| li1 | 2.035 | 10.08 | 10.56 | 43 | d_h g nch |
| li1 | 2.035 | 11.04 | 11.52 | 2 | clk d_h |
| li1 | 2.035 | 11.52 | 12.48 | 45 | d_h s_h |
| li1 | 2.405 | 0.96 | 1.44 | 2 | k ncl |
| li1 | 2.405 | 1.44 | 1.92 | 58 | cin_h clk k |
| li1 | 2.405 | 1.92 | 2.40 | 68 | c1_h clk ft k |
| li1 | 2.405 | 2.40 | 2.88 | 75 | clk ft k p |
| li1 | 2.405 | 2.88 | 3.36 | 86 | clk ft k |
| li1 | 2.405 | 3.36 | 3.84 | 96 | c0_l clk ft k p |
| li1 | 2.405 | 3.84 | 4.32 | 99 | c0_h clk ft k p |
| li1 | 2.405 | 4.80 | 5.28 | 84 | clk d_l ft k ncl p |
| li1 | 2.405 | 5.28 | 5.76 | 104 | clk d_l ft k p |
| li1 | 2.405 | 9.12 | 9.60 | 131 | cin_l d_h g nch |
| li1 | 2.405 | 10.08 | 10.56 | 51 | d_h g nch |
| li1 | 2.405 | 11.04 | 11.52 | 2 | clk d_h |
| li1 | 2.775 | 0.96 | 1.44 | 19 | k ncl |
| li1 | 2.775 | 2.88 | 3.36 | 58 | clk ft k |
| li1 | 2.775 | 4.80 | 5.28 | 50 | clk ft k |
| li1 | 2.775 | 6.72 | 7.20 | 68 | c1_l clk d_h ft |
| li1 | 2.775 | 10.08 | 10.56 | 34 | d_h g |
| li1 | 2.775 | 11.04 | 11.52 | 12 | clk d_h |
| mcon | 0.555 | 3.36 | 3.84 | 1 | ncl s_l |
| mcon | 0.925 | 8.64 | 9.12 | 4 | clk |
| mcon | 0.925 | 11.52 | 12.00 | 2 | d_h s_h |
| mcon | 1.295 | 4.32 | 4.80 | 2 | mc1 nch |
| mcon | 1.665 | 1.44 | 1.92 | 4 | clk |
| mcon | 1.665 | 3.36 | 3.84 | 4 | p |
| mcon | 1.665 | 7.20 | 7.68 | 4 | clk |
| mcon | 1.665 | 9.60 | 10.08 | 2 | nch |
| mcon | 2.035 | 6.24 | 6.72 | 4 | p |
| mcon | 2.035 | 12.00 | 12.48 | 3 | s_h |
| mcon | 2.405 | 10.08 | 10.56 | 4 | g |
| mcon | 2.775 | 2.88 | 3.36 | 3 | k |
| mcon | 2.775 | 4.80 | 5.28 | 3 | k |
| met1 | 0.555 | 2.40 | 2.88 | 6 | d_l s_l |
| met1 | 0.555 | 2.88 | 3.36 | 25 | d_l ncl p s_l |
| met1 | 0.555 | 3.36 | 3.84 | 16 | mc0 ncl p s_l |
| met1 | 0.555 | 6.72 | 9.12 | 85 | clk mc0 |
| met1 | 0.555 | 9.12 | 9.60 | 9 | clk mc0 s_h |
| met1 | 0.555 | 9.60 | 10.08 | 1 | mc0 s_h |
| met1 | 0.555 | 10.08 | 10.56 | 28 | clk g s_h |
| met1 | 0.555 | 10.56 | 11.52 | 70 | clk s_h |
| met1 | 0.555 | 11.52 | 12.00 | 11 | d_h s_h |
| met1 | 0.925 | 0.48 | 1.92 | 13 | clk d_l |
| met1 | 0.925 | 1.92 | 2.40 | 3 | clk d_l p |
| met1 | 0.925 | 2.40 | 3.36 | 14 | d_l p |
| met1 | 0.925 | 3.36 | 3.84 | 11 | d_l mc0 ncl p |
| met1 | 0.925 | 3.84 | 4.32 | 8 | mc0 ncl p |
| met1 | 0.925 | 4.32 | 4.80 | 7 | mc1 nch ncl |
| met1 | 0.925 | 6.72 | 8.64 | 107 | clk ncl |
| met1 | 0.925 | 8.64 | 9.12 | 16 | clk |
| met1 | 0.925 | 9.12 | 9.60 | 13 | clk s_h |
| met1 | 0.925 | 9.60 | 10.56 | 33 | clk g s_h |
| met1 | 0.925 | 10.56 | 11.04 | 13 | g nch s_h |
| met1 | 0.925 | 11.04 | 11.52 | 24 | clk s_h |
| met1 | 0.925 | 11.52 | 12.48 | 7 | d_h s_h |
| met1 | 1.295 | 0.48 | 0.96 | 1 | clk d_l |
| met1 | 1.295 | 0.96 | 1.92 | 41 | clk ncl |
| met1 | 1.295 | 1.92 | 2.40 | 13 | clk ncl p |
| met1 | 1.295 | 2.40 | 2.88 | 15 | ncl p |
| met1 | 1.295 | 2.88 | 3.84 | 38 | d_l ncl p |
| met1 | 1.295 | 3.84 | 4.80 | 51 | mc1 nch ncl p |
| met1 | 1.295 | 5.76 | 6.24 | 1 | nch p |
| met1 | 1.295 | 6.24 | 6.72 | 7 | clk nch p |
| met1 | 1.295 | 6.72 | 7.68 | 83 | clk nch |
| met1 | 1.295 | 7.68 | 9.12 | 36 | clk |
| met1 | 1.295 | 10.56 | 11.04 | 11 | g nch s_h |
| met1 | 1.295 | 11.04 | 11.52 | 3 | clk g s_h |
| met1 | 1.295 | 11.52 | 12.00 | 2 | clk s_h |
| met1 | 1.295 | 12.00 | 12.48 | 4 | d_h s_h |
| met1 | 1.665 | 0.48 | 0.96 | 3 | clk d_l |
| met1 | 1.665 | 0.96 | 1.44 | 11 | clk k ncl |
| met1 | 1.665 | 1.44 | 1.92 | 15 | cin_h clk |
| met1 | 1.665 | 1.92 | 2.40 | 15 | c1_h clk ft p |
| met1 | 1.665 | 2.40 | 2.88 | 49 | c1_h clk ft k p |
| met1 | 1.665 | 2.88 | 3.36 | 49 | ft k p |
| met1 | 1.665 | 3.36 | 3.84 | 13 | c0_h c0_l p |
| met1 | 1.665 | 3.84 | 4.32 | 37 | c0_h c0_l ncl p |
| met1 | 1.665 | 4.32 | 5.76 | 62 | k ncl p |
| met1 | 1.665 | 6.24 | 6.72 | 17 | clk d_h p |
| met1 | 1.665 | 6.72 | 7.20 | 79 | c1_l clk d_h nch p |
| met1 | 1.665 | 7.20 | 7.68 | 63 | clk d_h nch |
| met1 | 1.665 | 7.68 | 8.16 | 15 | clk ft nch |
| met1 | 1.665 | 8.16 | 8.64 | 6 | clk ft |
| met1 | 1.665 | 9.12 | 9.60 | 9 | cin_l g nch |
| met1 | 1.665 | 9.60 | 10.08 | 21 | cin_l g nch s_h |
| met1 | 1.665 | 10.08 | 10.56 | 25 | g nch s_h |
| met1 | 1.665 | 10.56 | 11.04 | 29 | g nch |
| met1 | 1.665 | 11.04 | 11.52 | 11 | clk g s_h |
| met1 | 1.665 | 11.52 | 12.00 | 5 | clk s_h |
| met1 | 1.665 | 12.00 | 12.48 | 3 | d_h s_h |
| met1 | 2.035 | 0.96 | 1.44 | 5 | clk k ncl |
| met1 | 2.035 | 1.44 | 2.40 | 68 | c1_h cin_h clk p |
| met1 | 2.035 | 2.40 | 2.88 | 58 | c1_h clk k p |
| met1 | 2.035 | 2.88 | 3.36 | 28 | c0_l ft k p |
| met1 | 2.035 | 3.36 | 3.84 | 56 | c0_h c0_l ft k p |
| met1 | 2.035 | 3.84 | 4.32 | 40 | c0_h c0_l ft p |
| met1 | 2.035 | 4.32 | 5.28 | 18 | ft k |
| met1 | 2.035 | 5.28 | 5.76 | 17 | k p |
| met1 | 2.035 | 5.76 | 6.24 | 26 | clk k p |
| met1 | 2.035 | 6.24 | 6.72 | 22 | c1_l clk p |
| met1 | 2.035 | 6.72 | 7.20 | 14 | c1_l clk d_h p |
| met1 | 2.035 | 7.20 | 7.68 | 13 | clk ft nch |
| met1 | 2.035 | 7.68 | 8.16 | 54 | clk d_h ft g nch |
| met1 | 2.035 | 8.16 | 8.64 | 6 | ft nch |
| met1 | 2.035 | 8.64 | 9.60 | 24 | cin_l nch |
| met1 | 2.035 | 11.04 | 11.52 | 6 | clk |
| met1 | 2.035 | 11.52 | 12.48 | 13 | s_h |
| met1 | 2.405 | 0.96 | 1.92 | 45 | c1_h cin_h clk k |
| met1 | 2.405 | 2.40 | 2.88 | 30 | c0_l c1_h clk k p |
| met1 | 2.405 | 2.88 | 3.36 | 63 | c0_h c0_l c1_h clk k p |
| met1 | 2.405 | 3.36 | 4.32 | 89 | c0_h c0_l clk k p |
| met1 | 2.405 | 4.32 | 4.80 | 27 | c0_h clk k |
| met1 | 2.405 | 4.80 | 5.76 | 61 | clk k |
| met1 | 2.405 | 5.76 | 6.24 | 24 | clk k p |
| met1 | 2.405 | 6.24 | 6.72 | 26 | c1_l clk p |
| met1 | 2.405 | 6.72 | 7.20 | 7 | c1_l clk d_h |
| met1 | 2.405 | 7.20 | 7.68 | 15 | c1_l clk d_h ft |
| met1 | 2.405 | 7.68 | 8.16 | 49 | clk d_h ft g |
| met1 | 2.405 | 8.16 | 8.64 | 14 | cin_l d_h ft g |
| met1 | 2.405 | 8.64 | 10.08 | 89 | cin_l g |
| met1 | 2.405 | 10.08 | 10.56 | 12 | g |
| met1 | 2.405 | 11.04 | 11.52 | 3 | clk |
| met1 | 2.775 | 1.44 | 1.92 | 14 | c1_h cin_h k |
| met1 | 2.775 | 1.92 | 2.40 | 32 | c1_h cin_h k p |
| met1 | 2.775 | 2.40 | 2.88 | 38 | c1_h k p |
| met1 | 2.775 | 2.88 | 3.36 | 42 | c0_l k p |
| met1 | 2.775 | 3.36 | 4.32 | 72 | c0_h c0_l k |
| met1 | 2.775 | 4.32 | 5.28 | 29 | k |
| met1 | 2.775 | 5.28 | 5.76 | 20 | ft k |
| met1 | 2.775 | 5.76 | 6.24 | 10 | c1_l ft k p |
| met1 | 2.775 | 6.24 | 6.72 | 18 | c1_l ft p |
| met1 | 2.775 | 6.72 | 7.20 | 18 | c1_l ft |
| met1 | 2.775 | 7.20 | 8.16 | 49 | c1_l d_h ft |
| met1 | 2.775 | 8.16 | 8.64 | 10 | d_h ft |
| met1 | 2.775 | 8.64 | 9.12 | 12 | cin_l d_h |
| met1 | 2.775 | 9.12 | 10.08 | 58 | cin_l d_h g |
| met1 | 2.775 | 10.08 | 11.04 | 25 | clk d_h g |

### amrail__sum_select_d2

amrail__sum_select_d2: no packing/routing up to 24 sites (20 pack unsat 0.0 s; 20 pack joined unsat 0.0 s; 20 route staggered unknown 14.4 s; 20 pack middle unsat 0.0 s; 21 route unknown 11.5 s; 21 route joined unknown 12.8 s; 21 route staggered unknown 15.7 s; 21 route middle unknown 17.2 s; 22 route unknown 5.8 s; 22 route joined unknown 5.6 s; 22 route staggered unknown 8.6 s; 22 route middle unknown 6.6 s; 23 route unknown 5.6 s; 23 route joined unknown 5.9 s; 23 route staggered unknown 6.2 s; 23 route middle unknown 5.7 s; 24 route unknown 4.7 s; 24 route joined unknown 5.7 s; 24 route staggered unknown 6.1 s; 24 route middle unknown 6.4 s)
where the nets fight in the last width tried, in the maze that came closest (no route (maze: reserve pins: 69 conflicts left after 60 rounds; after pins: 123 conflicts left after 200 rounds; no full model on wide cells)):
| layer | track y | x from | x to | conflicts | nets |
|---|---|---|---|---|---|
| li1 | 0.555 | 3.36 | 4.32 | 27 | mc0 mc1 |
| li1 | 0.555 | 5.76 | 6.24 | 4 | mc1 ncl |
| li1 | 0.555 | 8.64 | 9.12 | 8 | d_l ncl |
| li1 | 0.555 | 10.56 | 11.04 | 2 | d_h nch |
| li1 | 0.555 | 11.04 | 11.52 | 3 | k |
| li1 | 0.925 | 1.92 | 2.40 | 2 | d_h s_h |
| li1 | 0.925 | 4.32 | 5.28 | 2 | mc1 nch |
| li1 | 0.925 | 5.76 | 6.24 | 8 | mc1 ncl |
| li1 | 0.925 | 8.16 | 9.60 | 8 | d_l ncl |
| li1 | 0.925 | 10.08 | 10.56 | 2 | d_h nch |
| li1 | 1.295 | 1.92 | 2.40 | 2 | d_h s_h |
| li1 | 1.665 | 0.00 | 0.48 | 2 | s_h |
| li1 | 1.665 | 6.24 | 6.72 | 5 | cin_h d_h |
| li1 | 2.405 | 9.12 | 9.60 | 9 | s_l |
| li1 | 2.775 | 10.56 | 11.04 | 3 | p |
| mcon | 0.555 | 10.56 | 11.04 | 1 | k |
| mcon | 2.405 | 9.60 | 10.08 | 1 | s_l |
| mcon | 2.775 | 10.56 | 11.04 | 1 | p |
| met1 | 0.555 | 5.76 | 6.24 | 7 | mc1 nch |
| met1 | 0.555 | 10.56 | 11.04 | 2 | k |
| met1 | 0.925 | 5.28 | 6.72 | 20 | mc1 nch |
| met1 | 2.035 | 0.00 | 0.48 | 2 | s_h |
| met1 | 2.035 | 6.24 | 7.20 | 5 | cin_h d_h |
| met1 | 2.035 | 8.64 | 9.60 | 5 | s_l |
| met1 | 2.405 | 9.12 | 10.08 | 3 | s_l |
| met1 | 2.775 | 10.08 | 11.04 | 2 | p |


Built: 46 of 51; retries: 22 cells needed at least one.
