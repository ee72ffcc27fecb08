# Domino characterisation bench

Written by `python -m amrail.char.domino --report ...` from `tests/cases/gpk_d1.cdl` (wall 9.2 s; one ngspice deck per corner and netlist, corners in parallel).

Bench (`src/amrail/char/domino.py`): every valid dual-rail code, one 2 ns precharge+evaluate cycle each, inputs rising with the clk edge (80 ps ramp), 5 fF per output. t_eval = 50 % clk rise -> 50 % output rise, t_precharge = 50 % clk fall -> 50 % output fall, both worst over codes. Energy = VPWR charge x VDD from one clk rise to the next (evaluate + restoring precharge, output loads included), mean over codes. Noise margin = DC: clk high, a valid code applied, one low input rail swept 0 -> VDD (5 mV steps, continuing from the held state); the lowest rail voltage at which an output that must stay low crosses VDD/2, minimum over (code, rail). Keeper W/L in um.

Rows other than the first are negative controls built from the same netlist (keeper pfets removed; one evaluate nfet's gate moved to the other rail). Without a keeper the DC margin is set by leakage alone; the damaged row's other numbers are those of a broken cell, listed only to show the functional check catches it.

## tt_025C_1v80

| cell | functional | t_eval (ps) | t_precharge (ps) | energy/cycle (fJ) | noise margin (V) | keeper W/L |
|---|---|---|---|---|---|---|
| gpk_d1 | PASS | 138.3 | 120.9 | 43.59 | 0.837 | 0.42/1 |
| gpk_d1 (no keeper) | PASS | 105.9 | 112.1 | 32.94 | 0.178 | none |
| gpk_d1 (damaged: MG1 gate a_h->a_l) | FAIL | 137.8 | 120.9 | 43.60 | 0.000 | 0.42/1 |

Worst noise case: code `a_h b_h`, noise on `b_l`.

gpk_d1 (damaged: MG1 gate a_h->a_l) failures: evaluate a_h b_h: g expected 1 measured -0.000 V (mismatch); evaluate a_l b_h: g expected 0 measured 1.800 V (mismatch); evaluate a_h b_h: g expected 1 measured -0.000 V (mismatch); measure failed: te0_g

## ss_100C_1v60

| cell | functional | t_eval (ps) | t_precharge (ps) | energy/cycle (fJ) | noise margin (V) | keeper W/L |
|---|---|---|---|---|---|---|
| gpk_d1 | PASS | 199.5 | 180.5 | 34.88 | 0.802 | 0.42/1 |
| gpk_d1 (no keeper) | PASS | 151.8 | 165.6 | 26.60 | 0.185 | none |
| gpk_d1 (damaged: MG1 gate a_h->a_l) | FAIL | 198.2 | 180.5 | 34.87 | 0.000 | 0.42/1 |

Worst noise case: code `a_h b_h`, noise on `a_l`.

gpk_d1 (damaged: MG1 gate a_h->a_l) failures: evaluate a_h b_h: g expected 1 measured -0.000 V (mismatch); evaluate a_l b_h: g expected 0 measured 1.600 V (mismatch); evaluate a_h b_h: g expected 1 measured -0.000 V (mismatch); measure failed: te0_g

Input is the hand CDL converted to X cards (no diffusion or wiring parasitics); the same bench takes a Magic-extracted netlist via `--netlist`.
