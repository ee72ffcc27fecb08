# Charge sharing: the method's candidates against every ordered pair

Written by `python -m amrail.char.sharing --out build/sharing --report reports/sharing.md --jobs 8` at commit c4b9ea0. Whole command: wall 233 s, CPU 1149 s (ngspice 1138 s, one thread a run, at most 8 at once).

Verdict: 54 of 56 (cell, output, corner) comparisons agree within 2 mV; they DISAGREE on g3_d2_l g3_l tt_025C_1v80 (+4.92 mV), g3_d2_l g3_l ss_100C_1v60 (+2.81 mV); every output of and2_d1, and2_d2, ao21_d1, ao21_d2, g3_d1_h, g3_d1_h_x4, g3_d1_l, g3_d1_l_x4, g3_d2_h, gpk_d1_g, gpk_d1_k, gpk_d1_p, gpk_d2_g, gpk_d2_k, gpk_d2_p, i3_d1_h, i3_d1_h_x4, i3_d1_l, i3_d1_l_x4, or2_d1, or2_d2 agrees at every corner.

## The method

`amrail.char.sharing` (its module docstring gives the method in full) ranks the (previous code, code) pairs of each output without simulation.  On the switch-level view of the hand CDL it finds, for each code that holds the output low, the nets joined to the output's dynamic node, and which of them the previous code's evaluate left discharged through both precharge phases; it scores the pair by the charge balance (C_dis + K_p - K_c) / (C_dis + C_don), the capacitances estimated from the sizing sweep's diffusion estimate and the kit's tt model coefficients.  Its candidates are the first 3 pairs per output by score, then exposure, then the shared set's capacitance.  The same code and constants on every cell; nothing is set per cell.

The bench: the keeper bench's charge-sharing test (`amrail.char.keeper`, test 2: 2 ns cycles, largest step 20 ps) on each cell's hand CDL with the estimated diffusion (`amrail.char.domino_sizing.write_sized`).  Exhaustive: every ordered pair of codes; the library cells in the bench's own walk (`keeper.pair_sequence`, as `tests/test_sharing.py`), the 64-code cells in `chained_pieces` of at most 512 pairs, each piece its own transient starting on the code the one before ends on.  The method: the candidates of every output chained by `sequence` into one walk of the same bench.  Per output: the exhaustive walk's lowest dynamic-node voltage and its pair; the lowest over the output's own candidates in the method's walk (candidate = its place in the method's list); difference = method - exhaustive; agree when |difference| <= 2 mV.  Rank: the place of the exhaustive worst pair among every ordered pair holding the output low in the method's order (a range when pairs tie on score, exposure and shared capacitance).  Candidates in the exhaustive walk: the lowest node voltage over the output's own candidates as the exhaustive walk measured them (the same pairs, in the other walk's history).

## Library cells at tt_025C_1v80

The 12 library domino cells (`amrail.cells.domino.DOMINO`): 288 ordered pairs; the method's walk holds 46 candidate pairs.  ngspice CPU: exhaustive walk 6.9 s, method's walk 3.3 s; wall 7.0 s.

| cell | output | exhaustive worst pair | node min (V) | method's worst candidate | candidate | its node min (V) | difference (mV) | rank of the exhaustive worst | candidates in the exhaustive walk (V) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | y_h | (a_h b_h) -> (a_h b_l) | 1.7095 | (a_h b_h) -> (a_h b_l) | #1 | 1.7095 | +0.00 | 1 | 1.7095 | agree |
| and2_d1 | y_l | (a_l b_h) -> (a_h b_h) | 1.7998 | (a_h b_h) -> (a_h b_h) | #1 | 1.7999 | +0.08 | 1-4 (4 tied) | 1.7999 | agree |
| and2_d2 | y_h | (a_h b_h) -> (a_h b_l) | 1.7622 | (a_h b_h) -> (a_h b_l) | #1 | 1.7622 | +0.00 | 1 | 1.7622 | agree |
| and2_d2 | y_l | (a_l b_h) -> (a_h b_h) | 1.8000 | (a_h b_h) -> (a_h b_h) | #1 | 1.8000 | +0.05 | 1-4 (4 tied) | 1.8000 | agree |
| or2_d1 | y_h | (a_h b_l) -> (a_l b_l) | 1.7998 | (a_h b_h) -> (a_l b_l) | #1 | 1.8000 | +0.17 | 1-4 (4 tied) | 1.7999 | agree |
| or2_d1 | y_l | (a_l b_l) -> (a_l b_h) | 1.7095 | (a_l b_l) -> (a_l b_h) | #1 | 1.7095 | -0.00 | 1 | 1.7095 | agree |
| or2_d2 | y_h | (a_h b_h) -> (a_l b_l) | 1.7999 | (a_h b_h) -> (a_l b_l) | #1 | 1.8000 | +0.09 | 1-4 (4 tied) | 1.7999 | agree |
| or2_d2 | y_l | (a_l b_l) -> (a_l b_h) | 1.7622 | (a_l b_l) -> (a_l b_h) | #1 | 1.7622 | -0.01 | 1 | 1.7622 | agree |
| ao21_d1 | y_h | (a_h b_h c_h) -> (a_h b_l c_l) | 1.7205 | (a_h b_h c_h) -> (a_h b_l c_l) | #1 | 1.7206 | +0.11 | 1-2 (2 tied) | 1.7205 | agree |
| ao21_d1 | y_l | (a_l b_l c_l) -> (a_h b_h c_l) | 1.5621 | (a_l b_l c_l) -> (a_h b_h c_l) | #1 | 1.5621 | +0.01 | 1 | 1.5621 | agree |
| ao21_d2 | y_h | (a_h b_h c_h) -> (a_h b_l c_l) | 1.7684 | (a_h b_h c_h) -> (a_h b_l c_l) | #1 | 1.7684 | +0.00 | 1-2 (2 tied) | 1.7684 | agree |
| ao21_d2 | y_l | (a_l b_l c_l) -> (a_h b_h c_l) | 1.6678 | (a_l b_l c_l) -> (a_h b_h c_l) | #1 | 1.6678 | +0.00 | 1 | 1.6678 | agree |
| gpk_d1_g | g | (a_h b_h) -> (a_h b_l) | 1.7077 | (a_h b_h) -> (a_h b_l) | #1 | 1.7077 | +0.00 | 1 | 1.7077 | agree |
| gpk_d1_p | p | (a_h b_l) -> (a_h b_h) | 1.7217 | (a_h b_l) -> (a_h b_h) | #1 | 1.7221 | +0.46 | 1-2 (2 tied) | 1.7217 | agree |
| gpk_d1_k | k | (a_l b_l) -> (a_l b_h) | 1.7077 | (a_l b_l) -> (a_l b_h) | #1 | 1.7077 | +0.00 | 1 | 1.7077 | agree |
| gpk_d2_g | g | (a_h b_h) -> (a_h b_l) | 1.7622 | (a_h b_h) -> (a_h b_l) | #1 | 1.7622 | +0.00 | 1 | 1.7622 | agree |
| gpk_d2_p | p | (a_h b_l) -> (a_h b_h) | 1.7684 | (a_h b_l) -> (a_h b_h) | #1 | 1.7685 | +0.09 | 1-2 (2 tied) | 1.7684 | agree |
| gpk_d2_k | k | (a_l b_l) -> (a_l b_h) | 1.7622 | (a_l b_l) -> (a_l b_h) | #1 | 1.7622 | +0.00 | 1 | 1.7622 | agree |

## Library cells at ss_100C_1v60

The 12 library domino cells (`amrail.cells.domino.DOMINO`): 288 ordered pairs; the method's walk holds 46 candidate pairs.  ngspice CPU: exhaustive walk 7.5 s, method's walk 4.4 s; wall 8.5 s.

| cell | output | exhaustive worst pair | node min (V) | method's worst candidate | candidate | its node min (V) | difference (mV) | rank of the exhaustive worst | candidates in the exhaustive walk (V) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | y_h | (a_h b_h) -> (a_h b_l) | 1.4934 | (a_h b_h) -> (a_h b_l) | #1 | 1.4934 | +0.00 | 1 | 1.4934 | agree |
| and2_d1 | y_l | (a_l b_h) -> (a_h b_h) | 1.5996 | (a_h b_h) -> (a_h b_h) | #1 | 1.5998 | +0.13 | 1-4 (4 tied) | 1.5998 | agree |
| and2_d2 | y_h | (a_h b_h) -> (a_h b_l) | 1.5548 | (a_h b_h) -> (a_h b_l) | #1 | 1.5548 | +0.00 | 1 | 1.5548 | agree |
| and2_d2 | y_l | (a_h b_h) -> (a_h b_h) | 1.6000 | (a_h b_h) -> (a_h b_h) | #1 | 1.6000 | +0.00 | 1-4 (4 tied) | 1.6000 | agree |
| or2_d1 | y_h | (a_h b_h) -> (a_l b_l) | 1.5996 | (a_h b_h) -> (a_l b_l) | #1 | 1.6000 | +0.42 | 1-4 (4 tied) | 1.5996 | agree |
| or2_d1 | y_l | (a_l b_l) -> (a_l b_h) | 1.4934 | (a_l b_l) -> (a_l b_h) | #1 | 1.4934 | +0.00 | 1 | 1.4934 | agree |
| or2_d2 | y_h | (a_l b_l) -> (a_l b_l) | 1.6000 | (a_h b_h) -> (a_l b_l) | #1 | 1.6001 | +0.06 | 1-4 (4 tied) | 1.6000 | agree |
| or2_d2 | y_l | (a_l b_l) -> (a_l b_h) | 1.5548 | (a_l b_l) -> (a_l b_h) | #1 | 1.5548 | +0.02 | 1 | 1.5548 | agree |
| ao21_d1 | y_h | (a_h b_h c_h) -> (a_h b_l c_l) | 1.5063 | (a_h b_h c_h) -> (a_h b_l c_l) | #1 | 1.5065 | +0.19 | 1-2 (2 tied) | 1.5063 | agree |
| ao21_d1 | y_l | (a_l b_l c_l) -> (a_h b_h c_l) | 1.3356 | (a_l b_l c_l) -> (a_h b_h c_l) | #1 | 1.3356 | +0.02 | 1 | 1.3356 | agree |
| ao21_d2 | y_h | (a_h b_h c_l) -> (a_h b_l c_l) | 1.5624 | (a_h b_h c_h) -> (a_h b_l c_l) | #1 | 1.5628 | +0.38 | 1-2 (2 tied) | 1.5628 | agree |
| ao21_d2 | y_l | (a_l b_l c_l) -> (a_h b_h c_l) | 1.4563 | (a_l b_l c_l) -> (a_h b_h c_l) | #1 | 1.4563 | -0.00 | 1 | 1.4563 | agree |
| gpk_d1_g | g | (a_h b_h) -> (a_h b_l) | 1.4899 | (a_h b_h) -> (a_h b_l) | #1 | 1.4899 | +0.00 | 1 | 1.4899 | agree |
| gpk_d1_p | p | (a_h b_l) -> (a_h b_h) | 1.5081 | (a_h b_l) -> (a_h b_h) | #1 | 1.5090 | +0.90 | 1-2 (2 tied) | 1.5081 | agree |
| gpk_d1_k | k | (a_l b_l) -> (a_l b_h) | 1.4899 | (a_l b_l) -> (a_l b_h) | #1 | 1.4899 | +0.00 | 1 | 1.4899 | agree |
| gpk_d2_g | g | (a_h b_h) -> (a_h b_l) | 1.5548 | (a_h b_h) -> (a_h b_l) | #1 | 1.5548 | +0.00 | 1 | 1.5548 | agree |
| gpk_d2_p | p | (a_h b_l) -> (a_h b_h) | 1.5622 | (a_h b_l) -> (a_h b_h) | #1 | 1.5624 | +0.21 | 1-2 (2 tied) | 1.5622 | agree |
| gpk_d2_k | k | (a_l b_l) -> (a_l b_h) | 1.5548 | (a_l b_l) -> (a_l b_h) | #1 | 1.5548 | +0.00 | 1 | 1.5548 | agree |

## 64-code planned cells at tt_025C_1v80

The planned cells with 64 valid codes (`amrail.cells.domino.PLANNED`), every ordered pair in chained pieces.

| cell | output | exhaustive worst pair | node min (V) | method's worst candidate | candidate | its node min (V) | difference (mV) | rank of the exhaustive worst | candidates in the exhaustive walk (V) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| g3_d1_h | g3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.7165 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.7165 | +0.00 | 1 | 1.7165 | agree |
| g3_d1_h_x4 | g3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.7484 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.7484 | +0.00 | 1 | 1.7484 | agree |
| g3_d1_l | g3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.6140 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.6140 | +0.00 | 1 | 1.6140 | agree |
| g3_d1_l_x4 | g3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.6858 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.6858 | +0.00 | 1 | 1.6858 | agree |
| g3_d2_h | g3_h | (a1_h b1_l a2_h b2_l a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.7555 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.7566 | +1.08 | 65-72 (8 tied) | 1.7566 | agree |
| g3_d2_l | g3_l | (a1_h b1_h a2_l b2_l a3_l b3_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.6949 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.6998 | +4.92 | 35-41 (7 tied) | 1.6998 | DISAGREE |
| i3_d1_h | i3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | 1.7818 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | #1 | 1.7819 | +0.10 | 5-16 (12 tied) | 1.7819 | agree |
| i3_d1_h_x4 | i3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | 1.7898 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | #1 | 1.7899 | +0.11 | 5-16 (12 tied) | 1.7899 | agree |
| i3_d1_l | i3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | 1.4585 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | #1 | 1.4585 | +0.00 | 1 | 1.4585 | agree |
| i3_d1_l_x4 | i3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | 1.5916 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | #1 | 1.5916 | +0.00 | 1 | 1.5916 | agree |

| cell | ordered pairs | pieces | exhaustive walk ngspice CPU (s) | method's walk ngspice CPU (s) | candidate pairs | wall (s) | run |
|---|---|---|---|---|---|---|---|
| g3_d1_h | 4096 | 8 | 50.8 | 2.6 | 3 | 10.4 | ran |
| g3_d1_h_x4 | 4096 | 8 | 53.6 | 2.7 | 3 | 10.3 | ran |
| g3_d1_l | 4096 | 8 | 53.5 | 2.9 | 3 | 11.1 | ran |
| g3_d1_l_x4 | 4096 | 8 | 56.4 | 3.4 | 3 | 12.4 | ran |
| g3_d2_h | 4096 | 8 | 57.3 | 2.4 | 3 | 10.7 | ran |
| g3_d2_l | 4096 | 8 | 53.7 | 3.3 | 3 | 11.9 | ran |
| i3_d1_h | 4096 | 8 | 49.6 | 2.8 | 3 | 10.3 | ran |
| i3_d1_h_x4 | 4096 | 8 | 50.0 | 2.9 | 3 | 10.1 | ran |
| i3_d1_l | 4096 | 8 | 48.6 | 2.1 | 3 | 9.5 | ran |
| i3_d1_l_x4 | 4096 | 8 | 53.9 | 2.7 | 3 | 12.9 | ran |

## 64-code planned cells at ss_100C_1v60

The planned cells with 64 valid codes (`amrail.cells.domino.PLANNED`), every ordered pair in chained pieces.

| cell | output | exhaustive worst pair | node min (V) | method's worst candidate | candidate | its node min (V) | difference (mV) | rank of the exhaustive worst | candidates in the exhaustive walk (V) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| g3_d1_h | g3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.5060 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.5060 | +0.00 | 1 | 1.5060 | agree |
| g3_d1_h_x4 | g3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.5410 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.5410 | +0.00 | 1 | 1.5410 | agree |
| g3_d1_l | g3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.4222 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.4222 | +0.00 | 1 | 1.4222 | agree |
| g3_d1_l_x4 | g3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.4884 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.4884 | +0.00 | 1 | 1.4884 | agree |
| g3_d2_h | g3_h | (a1_h b1_l a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | 1.5496 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) | #1 | 1.5507 | +1.07 | 2-4 (3 tied) | 1.5507 | agree |
| g3_d2_l | g3_l | (a1_h b1_h a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | 1.5022 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) | #1 | 1.5050 | +2.81 | 11-16 (6 tied) | 1.5050 | DISAGREE |
| i3_d1_h | i3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | 1.5800 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | #1 | 1.5802 | +0.17 | 5-16 (12 tied) | 1.5802 | agree |
| i3_d1_h_x4 | i3_h | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | 1.5883 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) | #1 | 1.5885 | +0.15 | 5-16 (12 tied) | 1.5885 | agree |
| i3_d1_l | i3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | 1.2137 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | #1 | 1.2137 | +0.00 | 1 | 1.2137 | agree |
| i3_d1_l_x4 | i3_l | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | 1.3673 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) | #1 | 1.3673 | +0.00 | 1 | 1.3673 | agree |

| cell | ordered pairs | pieces | exhaustive walk ngspice CPU (s) | method's walk ngspice CPU (s) | candidate pairs | wall (s) | run |
|---|---|---|---|---|---|---|---|
| g3_d1_h | 4096 | 8 | 58.3 | 2.7 | 3 | 12.5 | ran |
| g3_d1_h_x4 | 4096 | 8 | 58.6 | 2.6 | 3 | 11.2 | ran |
| g3_d1_l | 4096 | 8 | 52.8 | 2.4 | 3 | 10.0 | ran |
| g3_d1_l_x4 | 4096 | 8 | 54.4 | 2.2 | 3 | 10.2 | ran |
| g3_d2_h | 4096 | 8 | 57.8 | 3.2 | 3 | 12.1 | ran |
| g3_d2_l | 4096 | 8 | 54.9 | 2.5 | 3 | 10.4 | ran |
| i3_d1_h | 4096 | 8 | 49.2 | 2.9 | 3 | 10.5 | ran |
| i3_d1_h_x4 | 4096 | 8 | 51.9 | 2.3 | 3 | 9.9 | ran |
| i3_d1_l | 4096 | 8 | 51.5 | 2.2 | 3 | 9.6 | ran |
| i3_d1_l_x4 | 4096 | 8 | 46.5 | 2.3 | 3 | 9.7 | ran |

## The method's CPU time per planned cell

`analyse` on each planned cell's hand CDL (`amrail.cells.domino.PLANNED`), no simulation: the CPU seconds of the analysis alone, one run each.

| cell | codes | outputs | candidate pairs | analysis CPU (s) |
|---|---|---|---|---|
| carry_select_d1 | 24 | co_h co_l | 6 | 0.003 |
| carry_select_d1_x4 | 24 | co_h co_l | 6 | 0.031 |
| g3_d1_h | 64 | g3_h | 3 | 0.009 |
| g3_d1_h_x4 | 64 | g3_h | 3 | 0.010 |
| g3_d1_l | 64 | g3_l | 3 | 0.006 |
| g3_d1_l_x4 | 64 | g3_l | 3 | 0.012 |
| g3_d2_h | 64 | g3_h | 3 | 0.008 |
| g3_d2_l | 64 | g3_l | 3 | 0.007 |
| g70_d1_c0 | 8 | c0_h c0_l | 6 | 0.001 |
| g70_d1_c0_x4 | 8 | c0_h c0_l | 6 | 0.001 |
| g70_d1_c1 | 16 | c1_h c1_l | 6 | 0.001 |
| g70_d1_c1_x4 | 16 | c1_h c1_l | 6 | 0.001 |
| g70_d2_c0 | 8 | c0_h c0_l | 6 | 0.001 |
| g70_d2_c1 | 16 | c1_h c1_l | 6 | 0.001 |
| gpk_d1_g_x4 | 4 | g | 3 | 0.000 |
| gpk_d1_k_x4 | 4 | k | 3 | 0.000 |
| gpk_d1_p_x4 | 4 | p | 3 | 0.000 |
| h4_d1_h | 256 | h4_h | 3 | 0.061 |
| h4_d1_h_x4 | 256 | h4_h | 3 | 0.080 |
| h4_d1_l | 256 | h4_l | 3 | 0.052 |
| h4_d1_l_x4 | 256 | h4_l | 3 | 0.052 |
| h4_d2_h | 256 | h4_h | 3 | 0.044 |
| h4_d2_l | 256 | h4_l | 3 | 0.052 |
| i3_d1_h | 64 | i3_h | 3 | 0.004 |
| i3_d1_h_x4 | 64 | i3_h | 3 | 0.004 |
| i3_d1_l | 64 | i3_l | 3 | 0.004 |
| i3_d1_l_x4 | 64 | i3_l | 3 | 0.004 |
| i4_d1_h | 256 | i4_h | 3 | 0.091 |
| i4_d1_h_x4 | 256 | i4_h | 3 | 0.062 |
| i4_d1_l | 256 | i4_l | 3 | 0.034 |
| i4_d1_l_x4 | 256 | i4_l | 3 | 0.034 |
| i4_d2_h | 256 | i4_h | 3 | 0.059 |
| i4_d2_l | 256 | i4_l | 3 | 0.033 |
| input_gate_d1 | 2 | y_h y_l | 2 | 0.000 |
| input_gate_d1_x4 | 2 | y_h y_l | 2 | 0.000 |
| manchester3_d1_h | 54 | c0_h c1_h c2_h | 9 | 0.006 |
| manchester3_d1_h_s2 | 54 | c0_h c1_h c2_h | 9 | 0.008 |
| manchester3_d1_l | 54 | c0_l c1_l c2_l | 7 | 0.006 |
| manchester3_d1_l_s2 | 54 | c0_l c1_l c2_l | 7 | 0.007 |
| manchester3_d2_h | 54 | c0_h c1_h c2_h | 9 | 0.006 |
| manchester3_d2_l | 54 | c0_l c1_l c2_l | 8 | 0.006 |
| manchester3or_d1_h | 108 | c0_h c1_h c2_h | 9 | 0.022 |
| manchester3or_d1_h_s2 | 108 | c0_h c1_h c2_h | 9 | 0.022 |
| manchester3or_d1_l | 108 | c0_l c1_l c2_l | 8 | 0.025 |
| manchester3or_d1_l_s2 | 108 | c0_l c1_l c2_l | 8 | 0.025 |
| sum_select_d1 | 24 | s_h s_l | 6 | 0.002 |
| sum_select_d1_x4 | 24 | s_h s_l | 6 | 0.002 |
| sum_select_d2 | 24 | s_h s_l | 6 | 0.002 |
