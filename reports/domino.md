# Domino cells of the library after extraction

Written by `python -m amrail.char.domino_library --report reports/domino.md` (`make domino`) from the library's domino cells: drawn from source, Magic-extracted with parasitic C, simulated in ngspice at every corner. Every figure below is measured on that extracted netlist.

- Function: every valid dual-rail code, one 2 ns precharge + evaluate cycle each, inputs rising with clk (80 ps), 5 fF per output (`amrail.char.domino`). t_eval: 50 % clk rise -> 50 % output rise, t_precharge: 50 % clk fall -> 50 % output fall, worst over codes; energy per cycle: VPWR charge x VDD over one evaluate and the precharge after it, mean over codes.
- Second bench: the same delays from an independent bench (`amrail.char.domino_check`: its own sources, waveform dump and crossings); the column gives the largest per-code difference; its tolerance is 0.5 %. C_clk: clk source charge over a clk edge with every input low, over VDD (larger edge), and in brackets the small-signal mean over the clk swing; tolerance 5 %.
- Noise margin: DC, the lowest low-rail voltage that flips an output (gate 0.6 V). Charge sharing (`amrail.char.keeper`): every ordered pair of codes; droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that lowest voltage - the output inverter's V_M (gate 10 % VDD). Stopped clock: clk held high 1 us after each output's worst charge-sharing pair; the dynamic node's lowest end voltage (gate: within 10 mV of VDD). Noise pulse: on the worst (code, low rail) of the DC search, the largest pulse height that flips no output (0.1 V steps) at widths 100 / 300 / 1000 ps, and the largest full-VDD pulse width (ps) that flips none (< the narrowest tried: every full-VDD pulse flips an output).

## tt_025C_1v80

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 155.6 | 136.5 | 0.00 % | 52.11 | 3.09 (3.10) | 0.872 | 113 / 0.806 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 111.9 | 115.3 | 0.01 % | 51.35 | 3.04 (3.04) | 0.852 | 11 / 0.889 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 150.8 | 138.6 | 0.00 % | 52.18 | 3.07 (3.08) | 0.872 | 303 / 0.616 | 1.8000 | 1.40 / 1.00 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 125.0 | 125.2 | 0.00 % | 56.39 | 3.16 (3.15) | 0.852 | 316 / 0.583 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 149.1 | 122.6 | 0.00 % | 12.96 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 152.3 | 122.6 | 0.00 % | 12.90 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 150.8 | 126.6 | 0.00 % | 25.85 | 2.02 (2.03) | 0.882 | 52 / 0.867 | 1.8000 | 1.50 / 1.00 / 0.90; 80 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 112.2 | 111.1 | 0.00 % | 13.15 | 1.55 (1.55) | 0.872 | 26 / 0.873 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 114.0 | 111.1 | 0.00 % | 13.06 | 1.55 (1.55) | 0.872 | 26 / 0.873 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 114.0 | 112.6 | 0.00 % | 26.01 | 1.54 (1.54) | 0.872 | 16 / 0.883 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 155.7 | 135.5 | 0.00 % | 51.83 | 3.08 (3.08) | 0.872 | 116 / 0.803 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 112.6 | 119.2 | 0.00 % | 52.82 | 3.06 (3.05) | 0.852 | 12 / 0.888 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.519 V after the hold, margin 0.701 V | - |
| and2_d2 | fails stopped clock: node 1.724 V after the hold, margin 0.887 V | - |
| ao21_d1 | fails stopped clock: node 1.094 V after the hold, margin 0.231 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.089 V after the hold, margin 0.228 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.567 V after the hold, margin 0.760 V | - |
| gpk_d1_k | fails stopped clock: node 1.567 V after the hold, margin 0.760 V | - |
| gpk_d1_p | fails stopped clock: node 1.601 V after the hold, margin 0.788 V | - |
| gpk_d2_g | fails stopped clock: node 1.666 V after the hold, margin 0.836 V | - |
| gpk_d2_k | fails stopped clock: node 1.666 V after the hold, margin 0.836 V | - |
| gpk_d2_p | fails stopped clock: node 1.707 V after the hold, margin 0.865 V | - |
| or2_d1 | fails stopped clock: node 1.527 V after the hold, margin 0.709 V | - |
| or2_d2 | fails stopped clock: node 1.719 V after the hold, margin 0.882 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 155.6 | 52.11 | and2_1 | 7.99 | 94.8 | 40.21 |
| and2_d2 | 20.78 | 111.9 | 51.35 | and2_1 | 7.99 | 94.8 | 40.21 |
| ao21_d1 | 23.98 | 150.8 | 52.18 | a21o_1 | 11.19 | 147.0 | 42.67 |
| ao21_d2 | 23.98 | 125.0 | 56.39 | a21o_1 | 11.19 | 147.0 | 42.67 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 152.3 | 51.70 | ha_1 | 15.98 | 169.7 | 66.94 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 114.0 | 52.21 | ha_1 | 15.98 | 169.7 | 66.94 |
| or2_d1 | 20.78 | 155.7 | 51.83 | or2_1 | 7.99 | 136.9 | 40.50 |
| or2_d2 | 20.78 | 112.6 | 52.82 | or2_1 | 7.99 | 136.9 | 40.50 |

## ss_100C_1v60

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 231.4 | 200.5 | 0.00 % | 42.25 | 3.05 (3.06) | 0.837 | 112 / 0.639 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 159.1 | 169.4 | 0.00 % | 41.54 | 3.04 (3.03) | 0.822 | 16 / 0.718 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 221.5 | 202.7 | 0.00 % | 42.12 | 3.03 (3.04) | 0.837 | 311 / 0.441 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 181.2 | 183.7 | 0.00 % | 45.63 | 3.15 (3.15) | 0.822 | 272 / 0.462 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 220.3 | 180.1 | 0.00 % | 10.58 | 1.98 (1.99) | 0.857 | 73 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 226.1 | 180.1 | 0.00 % | 10.51 | 1.98 (1.99) | 0.857 | 73 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 224.3 | 185.7 | 0.00 % | 21.05 | 1.99 (2.00) | 0.857 | 62 / 0.689 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 159.9 | 163.5 | 0.00 % | 10.72 | 1.54 (1.54) | 0.842 | 35 / 0.699 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 163.2 | 163.5 | 0.00 % | 10.61 | 1.54 (1.54) | 0.842 | 35 / 0.699 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 163.5 | 165.5 | 0.00 % | 21.14 | 1.53 (1.53) | 0.842 | 22 / 0.712 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 231.5 | 199.1 | 0.00 % | 42.03 | 3.04 (3.05) | 0.837 | 115 / 0.637 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 160.5 | 175.4 | 0.00 % | 42.69 | 3.05 (3.05) | 0.822 | 18 / 0.717 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.336 V after the hold, margin 0.523 V | - |
| and2_d2 | fails stopped clock: node 1.517 V after the hold, margin 0.694 V | - |
| ao21_d1 | fails charge sharing and stopped clock: node 0.967 V after the hold, margin 0.088 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails charge sharing and stopped clock: node 0.981 V after the hold, margin 0.120 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.368 V after the hold, margin 0.565 V | - |
| gpk_d1_k | fails stopped clock: node 1.368 V after the hold, margin 0.565 V | - |
| gpk_d1_p | fails stopped clock: node 1.402 V after the hold, margin 0.598 V | - |
| gpk_d2_g | fails stopped clock: node 1.460 V after the hold, margin 0.641 V | - |
| gpk_d2_k | fails stopped clock: node 1.460 V after the hold, margin 0.641 V | - |
| gpk_d2_p | fails stopped clock: node 1.504 V after the hold, margin 0.677 V | - |
| or2_d1 | fails stopped clock: node 1.343 V after the hold, margin 0.531 V | - |
| or2_d2 | fails stopped clock: node 1.512 V after the hold, margin 0.690 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 231.4 | 42.25 | and2_1 | 7.99 | 134.1 | 32.54 |
| and2_d2 | 20.78 | 159.1 | 41.54 | and2_1 | 7.99 | 134.1 | 32.54 |
| ao21_d1 | 23.98 | 221.5 | 42.12 | a21o_1 | 11.19 | 204.6 | 34.51 |
| ao21_d2 | 23.98 | 181.2 | 45.63 | a21o_1 | 11.19 | 204.6 | 34.51 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 226.1 | 42.14 | ha_1 | 15.98 | 240.7 | 53.93 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 163.5 | 42.47 | ha_1 | 15.98 | 240.7 | 53.93 |
| or2_d1 | 20.78 | 231.5 | 42.03 | or2_1 | 7.99 | 195.6 | 32.79 |
| or2_d2 | 20.78 | 160.5 | 42.69 | or2_1 | 7.99 | 195.6 | 32.79 |

Gates: all met (wall 362 s).
