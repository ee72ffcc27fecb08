# Domino cells of the library after extraction

Written by `python -m amrail.char.domino_library --report reports/domino.md` (`make domino`) from the library's domino cells: drawn from source, Magic-extracted with parasitic C, simulated in ngspice at every corner. Every figure below is measured on that extracted netlist.

- Function: every valid dual-rail code, one 2 ns precharge + evaluate cycle each, inputs rising with clk (80 ps), 5 fF per output (`amrail.char.domino`). t_eval: 50 % clk rise -> 50 % output rise, t_precharge: 50 % clk fall -> 50 % output fall, worst over codes; energy per cycle: VPWR charge x VDD over one evaluate and the precharge after it, mean over codes.
- Second bench: the same delays from an independent bench (`amrail.char.domino_check`: its own sources, waveform dump and crossings); the column gives the largest per-code difference; its tolerance is 0.5 %. C_clk: clk source charge over a clk edge with every input low, over VDD (larger edge), and in brackets the small-signal mean over the clk swing; tolerance 5 %.
- Noise margin: DC, the lowest low-rail voltage that flips an output (gate 0.6 V). Charge sharing (`amrail.char.keeper`): every ordered pair of codes; droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that lowest voltage - the output inverter's V_M (gate 10 % VDD). Stopped clock: clk held high 1 us after each output's worst charge-sharing pair; the dynamic node's lowest end voltage (gate: within 10 mV of VDD). Noise pulse: on the worst (code, low rail) of the DC search, the largest pulse height that flips no output (0.1 V steps) at widths 100 / 300 / 1000 ps, and the largest full-VDD pulse width (ps) that flips none (< the narrowest tried: every full-VDD pulse flips an output).

## tt_025C_1v80

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 151.7 | 134.9 | 0.00 % | 51.59 | 3.14 (3.15) | 0.872 | 93 / 0.826 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 108.8 | 115.0 | 0.00 % | 50.91 | 2.99 (2.99) | 0.852 | 21 / 0.878 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 147.5 | 134.7 | 0.00 % | 51.15 | 3.06 (3.06) | 0.872 | 297 / 0.623 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 121.4 | 122.9 | 0.00 % | 55.05 | 3.66 (3.66) | 0.852 | 163 / 0.736 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 146.9 | 120.5 | 0.00 % | 12.72 | 2.01 (2.02) | 0.882 | 61 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 150.1 | 120.5 | 0.00 % | 12.66 | 2.01 (2.02) | 0.882 | 61 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 151.6 | 125.5 | 0.00 % | 25.85 | 2.00 (2.01) | 0.882 | 58 / 0.861 | 1.8000 | 1.50 / 1.00 / 0.90; 80 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 107.4 | 105.8 | 0.00 % | 12.43 | 1.55 (1.55) | 0.872 | 31 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 109.2 | 105.8 | 0.00 % | 12.33 | 1.55 (1.55) | 0.872 | 31 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 111.9 | 109.5 | 0.00 % | 25.37 | 1.52 (1.52) | 0.872 | 18 / 0.881 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 151.5 | 131.9 | 0.00 % | 51.08 | 3.05 (3.06) | 0.872 | 79 / 0.840 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 111.5 | 116.3 | 0.01 % | 51.50 | 3.13 (3.13) | 0.852 | 16 / 0.883 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.520 V after the hold, margin 0.703 V | - |
| and2_d2 | fails stopped clock: node 1.680 V after the hold, margin 0.846 V | - |
| ao21_d1 | fails stopped clock: node 1.100 V after the hold, margin 0.237 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.384 V after the hold, margin 0.585 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.560 V after the hold, margin 0.755 V | - |
| gpk_d1_k | fails stopped clock: node 1.560 V after the hold, margin 0.755 V | - |
| gpk_d1_p | fails stopped clock: node 1.588 V after the hold, margin 0.774 V | - |
| gpk_d2_g | fails stopped clock: node 1.642 V after the hold, margin 0.818 V | - |
| gpk_d2_k | fails stopped clock: node 1.642 V after the hold, margin 0.818 V | - |
| gpk_d2_p | fails stopped clock: node 1.694 V after the hold, margin 0.856 V | - |
| or2_d1 | fails stopped clock: node 1.542 V after the hold, margin 0.730 V | - |
| or2_d2 | fails stopped clock: node 1.700 V after the hold, margin 0.864 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 151.7 | 51.59 | and2_1 | 7.99 | 94.8 | 40.21 |
| and2_d2 | 20.78 | 108.8 | 50.91 | and2_1 | 7.99 | 94.8 | 40.21 |
| ao21_d1 | 23.98 | 147.5 | 51.15 | a21o_1 | 11.19 | 147.0 | 42.67 |
| ao21_d2 | 23.98 | 121.4 | 55.05 | a21o_1 | 11.19 | 147.0 | 42.67 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 151.6 | 51.23 | ha_1 | 15.98 | 169.7 | 66.94 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 111.9 | 50.14 | ha_1 | 15.98 | 169.7 | 66.94 |
| or2_d1 | 20.78 | 151.5 | 51.08 | or2_1 | 7.99 | 136.9 | 40.50 |
| or2_d2 | 20.78 | 111.5 | 51.50 | or2_1 | 7.99 | 136.9 | 40.50 |

## ss_100C_1v60

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 224.5 | 198.1 | 0.01 % | 41.84 | 3.10 (3.11) | 0.837 | 92 / 0.660 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 154.2 | 169.1 | 0.00 % | 41.18 | 2.99 (2.99) | 0.822 | 28 / 0.706 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 215.6 | 197.1 | 0.00 % | 41.29 | 3.02 (3.02) | 0.837 | 309 / 0.443 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 174.3 | 180.2 | 0.00 % | 44.54 | 3.66 (3.65) | 0.822 | 141 / 0.594 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 216.8 | 176.9 | 0.00 % | 10.38 | 1.97 (1.99) | 0.857 | 74 / 0.677 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 222.6 | 176.9 | 0.00 % | 10.32 | 1.97 (1.99) | 0.857 | 74 / 0.677 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 225.6 | 184.2 | 0.00 % | 21.04 | 1.97 (1.98) | 0.857 | 68 / 0.684 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 152.4 | 155.3 | 0.00 % | 10.14 | 1.55 (1.55) | 0.842 | 41 / 0.693 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 155.7 | 155.3 | 0.00 % | 10.04 | 1.55 (1.55) | 0.842 | 41 / 0.693 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 160.2 | 161.0 | 0.00 % | 20.63 | 1.52 (1.52) | 0.842 | 25 / 0.710 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 224.3 | 194.2 | 0.00 % | 41.41 | 3.01 (3.02) | 0.837 | 84 / 0.667 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 158.7 | 171.0 | 0.00 % | 41.64 | 3.12 (3.12) | 0.822 | 23 / 0.712 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.343 V after the hold, margin 0.530 V | - |
| and2_d2 | fails stopped clock: node 1.481 V after the hold, margin 0.656 V | - |
| ao21_d1 | fails charge sharing and stopped clock: node 0.971 V after the hold, margin 0.088 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.233 V after the hold, margin 0.445 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.362 V after the hold, margin 0.559 V | - |
| gpk_d1_k | fails stopped clock: node 1.362 V after the hold, margin 0.559 V | - |
| gpk_d1_p | fails stopped clock: node 1.392 V after the hold, margin 0.586 V | - |
| gpk_d2_g | fails stopped clock: node 1.438 V after the hold, margin 0.621 V | - |
| gpk_d2_k | fails stopped clock: node 1.438 V after the hold, margin 0.621 V | - |
| gpk_d2_p | fails stopped clock: node 1.494 V after the hold, margin 0.669 V | - |
| or2_d1 | fails stopped clock: node 1.354 V after the hold, margin 0.546 V | - |
| or2_d2 | fails stopped clock: node 1.497 V after the hold, margin 0.673 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 224.5 | 41.84 | and2_1 | 7.99 | 134.1 | 32.54 |
| and2_d2 | 20.78 | 154.2 | 41.18 | and2_1 | 7.99 | 134.1 | 32.54 |
| ao21_d1 | 23.98 | 215.6 | 41.29 | a21o_1 | 11.19 | 204.6 | 34.51 |
| ao21_d2 | 23.98 | 174.3 | 44.54 | a21o_1 | 11.19 | 204.6 | 34.51 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 225.6 | 41.75 | ha_1 | 15.98 | 240.7 | 53.93 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 160.2 | 40.81 | ha_1 | 15.98 | 240.7 | 53.93 |
| or2_d1 | 20.78 | 224.3 | 41.41 | or2_1 | 7.99 | 195.6 | 32.79 |
| or2_d2 | 20.78 | 158.7 | 41.64 | or2_1 | 7.99 | 195.6 | 32.79 |

Gates: all met (wall 78 s).
