# Domino cells of the library after extraction

Written by `python -m amrail.char.domino_library --report reports/domino.md` (`make domino`) from the library's domino cells: drawn from source, Magic-extracted with parasitic C, simulated in ngspice at every corner. Every figure below is measured on that extracted netlist.

- Function: every valid dual-rail code, one 2 ns precharge + evaluate cycle each, inputs rising with clk (80 ps), 5 fF per output (`amrail.char.domino`). t_eval: 50 % clk rise -> 50 % output rise, t_precharge: 50 % clk fall -> 50 % output fall, worst over codes; energy per cycle: VPWR charge x VDD over one evaluate and the precharge after it, mean over codes.
- Second bench: the same delays from an independent bench (`amrail.char.domino_check`: its own sources, waveform dump and crossings); the column gives the largest per-code difference; its tolerance is 0.5 %. C_clk: clk source charge over a clk edge with every input low, over VDD (larger edge), and in brackets the small-signal mean over the clk swing; tolerance 5 %.
- Noise margin: DC, the lowest low-rail voltage that flips an output (gate 0.6 V). Charge sharing (`amrail.char.keeper`): every ordered pair of codes; droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that lowest voltage - the output inverter's V_M (gate 10 % VDD). Stopped clock: clk held high 1 us after each output's worst charge-sharing pair; the dynamic node's lowest end voltage (gate: within 10 mV of VDD). Noise pulse: on the worst (code, low rail) of the DC search, the largest pulse height that flips no output (0.1 V steps) at widths 100 / 300 / 1000 ps, and the largest full-VDD pulse width (ps) that flips none (< the narrowest tried: every full-VDD pulse flips an output).

## tt_025C_1v80

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 152.8 | 132.1 | 0.00 % | 51.25 | 3.15 (3.16) | 0.872 | 74 / 0.845 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 108.6 | 114.3 | 0.01 % | 50.56 | 2.99 (2.99) | 0.852 | 22 / 0.877 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 146.9 | 134.5 | 0.00 % | 51.20 | 3.06 (3.07) | 0.872 | 291 / 0.628 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d2 | 16 | 14 | PASS | 118.2 | 119.3 | 0.00 % | 53.61 | 3.36 (3.36) | 0.852 | 306 / 0.593 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 147.5 | 121.1 | 0.00 % | 12.78 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 150.7 | 121.1 | 0.00 % | 12.73 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 153.6 | 128.9 | 0.00 % | 26.41 | 2.03 (2.04) | 0.882 | 49 / 0.870 | 1.8000 | 1.50 / 1.00 / 0.90; 80 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 107.3 | 105.7 | 0.00 % | 12.43 | 1.55 (1.55) | 0.872 | 31 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 109.1 | 105.7 | 0.00 % | 12.32 | 1.55 (1.55) | 0.872 | 31 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 112.7 | 111.0 | 0.00 % | 25.61 | 1.55 (1.54) | 0.872 | 13 / 0.886 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 156.7 | 136.2 | 0.00 % | 52.36 | 3.11 (3.12) | 0.872 | 126 / 0.793 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 111.3 | 116.8 | 0.01 % | 51.67 | 3.02 (3.01) | 0.852 | 18 / 0.881 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.564 V after the hold, margin 0.749 V | - |
| and2_d2 | fails stopped clock: node 1.677 V after the hold, margin 0.843 V | - |
| ao21_d1 | fails stopped clock: node 1.110 V after the hold, margin 0.252 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.172 V after the hold, margin 0.331 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.563 V after the hold, margin 0.758 V | - |
| gpk_d1_k | fails stopped clock: node 1.563 V after the hold, margin 0.758 V | - |
| gpk_d1_p | fails stopped clock: node 1.610 V after the hold, margin 0.795 V | - |
| gpk_d2_g | fails stopped clock: node 1.642 V after the hold, margin 0.818 V | - |
| gpk_d2_k | fails stopped clock: node 1.642 V after the hold, margin 0.818 V | - |
| gpk_d2_p | fails stopped clock: node 1.715 V after the hold, margin 0.875 V | - |
| or2_d1 | fails stopped clock: node 1.550 V after the hold, margin 0.715 V | - |
| or2_d2 | fails stopped clock: node 1.695 V after the hold, margin 0.860 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 152.8 | 51.25 | and2_1 | 7.99 | 94.8 | 40.21 |
| and2_d2 | 20.78 | 108.6 | 50.56 | and2_1 | 7.99 | 94.8 | 40.21 |
| ao21_d1 | 23.98 | 146.9 | 51.20 | a21o_1 | 11.19 | 147.0 | 42.67 |
| ao21_d2 | 25.57 | 118.2 | 53.61 | a21o_1 | 11.19 | 147.0 | 42.67 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 153.6 | 51.93 | ha_1 | 15.98 | 169.7 | 66.94 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 112.7 | 50.36 | ha_1 | 15.98 | 169.7 | 66.94 |
| or2_d1 | 20.78 | 156.7 | 52.36 | or2_1 | 7.99 | 136.9 | 40.50 |
| or2_d2 | 20.78 | 111.3 | 51.67 | or2_1 | 7.99 | 136.9 | 40.50 |

## ss_100C_1v60

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 226.5 | 194.3 | 0.01 % | 41.55 | 3.11 (3.12) | 0.837 | 78 / 0.674 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 154.0 | 167.9 | 0.00 % | 40.90 | 2.99 (2.98) | 0.822 | 30 / 0.705 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 214.9 | 196.7 | 0.00 % | 41.33 | 3.02 (3.03) | 0.837 | 303 / 0.448 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| ao21_d2 | 16 | 14 | PASS | 170.1 | 175.0 | 0.00 % | 43.38 | 3.35 (3.35) | 0.822 | 276 / 0.458 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 217.8 | 177.8 | 0.00 % | 10.44 | 1.98 (1.99) | 0.857 | 74 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 223.6 | 177.8 | 0.00 % | 10.38 | 1.98 (1.99) | 0.857 | 74 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 228.5 | 189.3 | 0.00 % | 21.51 | 1.99 (2.00) | 0.857 | 60 / 0.692 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 152.3 | 155.2 | 0.00 % | 10.14 | 1.55 (1.55) | 0.842 | 41 / 0.693 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 155.6 | 155.2 | 0.00 % | 10.03 | 1.55 (1.55) | 0.842 | 41 / 0.693 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 161.4 | 163.1 | 0.00 % | 20.83 | 1.54 (1.54) | 0.842 | 19 / 0.715 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 233.3 | 200.3 | 0.00 % | 42.45 | 3.07 (3.08) | 0.837 | 124 / 0.628 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 158.6 | 171.8 | 0.00 % | 41.78 | 3.01 (3.01) | 0.822 | 25 / 0.709 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.373 V after the hold, margin 0.566 V | - |
| and2_d2 | fails stopped clock: node 1.478 V after the hold, margin 0.653 V | - |
| ao21_d1 | fails charge sharing and stopped clock: node 0.979 V after the hold, margin 0.101 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.048 V after the hold, margin 0.200 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.365 V after the hold, margin 0.562 V | - |
| gpk_d1_k | fails stopped clock: node 1.365 V after the hold, margin 0.562 V | - |
| gpk_d1_p | fails stopped clock: node 1.409 V after the hold, margin 0.605 V | - |
| gpk_d2_g | fails stopped clock: node 1.438 V after the hold, margin 0.621 V | - |
| gpk_d2_k | fails stopped clock: node 1.438 V after the hold, margin 0.621 V | - |
| gpk_d2_p | fails stopped clock: node 1.511 V after the hold, margin 0.686 V | - |
| or2_d1 | fails stopped clock: node 1.361 V after the hold, margin 0.544 V | - |
| or2_d2 | fails stopped clock: node 1.493 V after the hold, margin 0.669 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 226.5 | 41.55 | and2_1 | 7.99 | 134.1 | 32.54 |
| and2_d2 | 20.78 | 154.0 | 40.90 | and2_1 | 7.99 | 134.1 | 32.54 |
| ao21_d1 | 23.98 | 214.9 | 41.33 | a21o_1 | 11.19 | 204.6 | 34.51 |
| ao21_d2 | 25.57 | 170.1 | 43.38 | a21o_1 | 11.19 | 204.6 | 34.51 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 228.5 | 42.32 | ha_1 | 15.98 | 240.7 | 53.93 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 161.4 | 40.99 | ha_1 | 15.98 | 240.7 | 53.93 |
| or2_d1 | 20.78 | 233.3 | 42.45 | or2_1 | 7.99 | 195.6 | 32.79 |
| or2_d2 | 20.78 | 158.6 | 41.78 | or2_1 | 7.99 | 195.6 | 32.79 |

Gates: all met (wall 430 s).
