# Domino cells of the library after extraction

Written by `python -m amrail.char.domino_library --report reports/domino.md` (`make domino`), committed in bccd4c9 (the run's own commit is not recorded in it), from the library's domino cells: drawn from source, Magic-extracted with parasitic C, simulated in ngspice at every corner. Every figure below is measured on that extracted netlist.

- Function: every valid dual-rail code, one 2 ns precharge + evaluate cycle each, inputs rising with clk (80 ps), 5 fF per output (`amrail.char.domino`). t_eval: 50 % clk rise -> 50 % output rise, t_precharge: 50 % clk fall -> 50 % output fall, worst over codes; energy per cycle: VPWR charge x VDD over one evaluate and the precharge after it, mean over codes.
- Second bench: the same delays from a second bench (`amrail.char.domino_check`: its own sources, waveform dump and crossings; the cell netlist, stimulus constants, codes and logic model shared with the first); the column gives the largest per-code difference; its tolerance is 0.5 %. C_clk: clk source charge over a clk edge with every input low, over VDD (larger edge), and in brackets the small-signal mean over the clk swing; tolerance 5 %.
- Noise margin: DC, the lowest low-rail voltage that flips an output (gate 0.6 V). Charge sharing (`amrail.char.keeper`): every ordered pair of codes; droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that lowest voltage - the output inverter's V_M (gate 10 % VDD). Stopped clock: clk held high 1 us after each output's worst charge-sharing pair; the dynamic node's lowest end voltage (gate: within 10 mV of VDD). Noise pulse: on the worst (code, low rail) of the DC search, the largest pulse height that flips no output (0.1 V steps) at widths 100 / 300 / 1000 ps, and the largest full-VDD pulse width (ps) that flips none (< the narrowest tried: every full-VDD pulse flips an output).

## tt_025C_1v80

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 155.8 | 130.8 | 0.00 % | 51.22 | 3.16 (3.17) | 0.872 | 69 / 0.850 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 109.8 | 115.0 | 0.01 % | 51.11 | 3.00 (3.00) | 0.852 | 17 / 0.883 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 147.5 | 134.7 | 0.00 % | 51.15 | 3.06 (3.06) | 0.872 | 297 / 0.623 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 120.3 | 121.3 | 0.00 % | 53.63 | 3.93 (3.93) | 0.852 | 70 / 0.830 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 147.5 | 121.1 | 0.00 % | 12.78 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 150.6 | 121.1 | 0.00 % | 12.72 | 2.01 (2.03) | 0.882 | 60 / 0.859 | 1.8000 | 1.40 / 1.00 / 0.90; < 80 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 153.6 | 128.9 | 0.00 % | 26.42 | 2.03 (2.04) | 0.882 | 49 / 0.871 | 1.8000 | 1.50 / 1.00 / 0.90; 80 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 107.2 | 105.6 | 0.00 % | 12.42 | 1.55 (1.55) | 0.872 | 32 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 109.1 | 105.6 | 0.00 % | 12.32 | 1.55 (1.55) | 0.872 | 32 / 0.868 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 112.8 | 111.2 | 0.00 % | 25.65 | 1.55 (1.54) | 0.872 | 13 / 0.887 | 1.8000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 157.3 | 134.2 | 0.00 % | 51.95 | 3.10 (3.11) | 0.872 | 113 / 0.807 | 1.8000 | 1.40 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 118.9 | 119.4 | 0.00 % | 53.58 | 3.04 (3.04) | 0.852 | 6 / 0.894 | 1.8000 | 1.20 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.573 V after the hold, margin 0.757 V | - |
| and2_d2 | fails stopped clock: node 1.696 V after the hold, margin 0.860 V | - |
| ao21_d1 | fails stopped clock: node 1.100 V after the hold, margin 0.237 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.537 V after the hold, margin 0.742 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.563 V after the hold, margin 0.758 V | - |
| gpk_d1_k | fails stopped clock: node 1.563 V after the hold, margin 0.758 V | - |
| gpk_d1_p | fails stopped clock: node 1.611 V after the hold, margin 0.797 V | - |
| gpk_d2_g | fails stopped clock: node 1.640 V after the hold, margin 0.816 V | - |
| gpk_d2_k | fails stopped clock: node 1.640 V after the hold, margin 0.816 V | - |
| gpk_d2_p | fails stopped clock: node 1.717 V after the hold, margin 0.877 V | - |
| or2_d1 | fails stopped clock: node 1.586 V after the hold, margin 0.744 V | - |
| or2_d2 | fails stopped clock: node 1.757 V after the hold, margin 0.899 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 155.8 | 51.22 | and2_1 | 7.99 | 94.8 | 40.21 |
| and2_d2 | 20.78 | 109.8 | 51.11 | and2_1 | 7.99 | 94.8 | 40.21 |
| ao21_d1 | 23.98 | 147.5 | 51.15 | a21o_1 | 11.19 | 147.0 | 42.67 |
| ao21_d2 | 23.98 | 120.3 | 53.63 | a21o_1 | 11.19 | 147.0 | 42.67 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 153.6 | 51.92 | ha_1 | 15.98 | 169.7 | 66.94 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 112.8 | 50.38 | ha_1 | 15.98 | 169.7 | 66.94 |
| or2_d1 | 20.78 | 157.3 | 51.95 | or2_1 | 7.99 | 136.9 | 40.50 |
| or2_d2 | 20.78 | 118.9 | 53.58 | or2_1 | 7.99 | 136.9 | 40.50 |

## ss_100C_1v60

| cell | sites | T | function | t_eval (ps) | t_precharge (ps) | second bench | energy/cycle (fJ) | C_clk (fF) | noise margin (V) | droop (mV) / margin (V) | stopped clock: node (V) | noise pulse: heights (V); width (ps) | keeper W/L (um) | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2_d1 | 13 | 13 | PASS | 231.3 | 192.3 | 0.00 % | 41.53 | 3.12 (3.13) | 0.837 | 74 / 0.677 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| and2_d2 | 13 | 12 | PASS | 155.8 | 169.2 | 0.00 % | 41.35 | 3.00 (2.99) | 0.822 | 24 / 0.711 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| ao21_d1 | 15 | 15 | PASS | 215.6 | 197.1 | 0.00 % | 41.29 | 3.02 (3.02) | 0.837 | 309 / 0.443 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| ao21_d2 | 15 | 14 | PASS | 172.3 | 178.4 | 0.00 % | 43.44 | 3.93 (3.93) | 0.822 | 64 / 0.671 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |
| gpk_d1_g | 7 | 7 | PASS | 217.7 | 177.7 | 0.00 % | 10.43 | 1.98 (1.99) | 0.857 | 74 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_k | 7 | 7 | PASS | 223.5 | 177.7 | 0.00 % | 10.37 | 1.98 (1.99) | 0.857 | 74 / 0.678 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d1_p | 9 | 9 | PASS | 228.6 | 189.3 | 0.00 % | 21.51 | 1.99 (2.00) | 0.857 | 59 / 0.692 | 1.6000 | 1.60 / 1.00 / 0.80; 100 | 0.42/0.5 | met |
| gpk_d2_g | 7 | 6 | PASS | 152.2 | 155.1 | 0.00 % | 10.13 | 1.55 (1.55) | 0.842 | 42 / 0.692 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_k | 7 | 6 | PASS | 155.5 | 155.1 | 0.00 % | 10.02 | 1.55 (1.55) | 0.842 | 42 / 0.692 | 1.6000 | 1.30 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| gpk_d2_p | 9 | 8 | PASS | 161.7 | 163.4 | 0.00 % | 20.86 | 1.54 (1.54) | 0.842 | 18 / 0.716 | 1.6000 | 1.40 / 0.90 / 0.80; 80 | 0.42/0.5 | met |
| or2_d1 | 13 | 13 | PASS | 234.1 | 197.4 | 0.00 % | 42.11 | 3.07 (3.07) | 0.837 | 113 / 0.638 | 1.6000 | 1.50 / 1.00 / 0.80; 80 | 0.42/0.5 | met |
| or2_d2 | 13 | 12 | PASS | 170.1 | 175.7 | 0.00 % | 43.31 | 3.04 (3.03) | 0.822 | 10 / 0.725 | 1.6000 | 1.30 / 0.90 / 0.80; < 80 | 0.42/0.5 | met |

Faults (each must fail): the cell without its keepers (charge-sharing or stopped-clock test), and an asymmetric cell wired with two input pairs swapped (function).

| cell | keepers removed | input pairs swapped |
|---|---|---|
| and2_d1 | fails stopped clock: node 1.380 V after the hold, margin 0.573 V | - |
| and2_d2 | fails stopped clock: node 1.493 V after the hold, margin 0.669 V | - |
| ao21_d1 | fails charge sharing and stopped clock: node 0.971 V after the hold, margin 0.088 V | a <-> c: fails (8 findings) |
| ao21_d2 | fails stopped clock: node 1.355 V after the hold, margin 0.579 V | a <-> c: fails (8 findings) |
| gpk_d1_g | fails stopped clock: node 1.365 V after the hold, margin 0.562 V | - |
| gpk_d1_k | fails stopped clock: node 1.365 V after the hold, margin 0.562 V | - |
| gpk_d1_p | fails stopped clock: node 1.410 V after the hold, margin 0.606 V | - |
| gpk_d2_g | fails stopped clock: node 1.436 V after the hold, margin 0.619 V | - |
| gpk_d2_k | fails stopped clock: node 1.436 V after the hold, margin 0.619 V | - |
| gpk_d2_p | fails stopped clock: node 1.512 V after the hold, margin 0.687 V | - |
| or2_d1 | fails stopped clock: node 1.390 V after the hold, margin 0.568 V | - |
| or2_d2 | fails stopped clock: node 1.544 V after the hold, margin 0.723 V | - |

Beside the nearest hs static cell (`amrail.char.beside_hs`: extracted from the platform GDS, the same input edge and load; delay = worst over single-input arcs, energy = per up-and-down input toggle, mean over arcs). A GPK is its three parts: areas and energies summed, the worst delay. Domino: t_eval; area = width x 3.33 um.

| domino cell | area (um^2) | t_eval (ps) | energy/cycle (fJ) | hs cell | area (um^2) | delay (ps) | energy/cycle (fJ) |
|---|---|---|---|---|---|---|---|
| and2_d1 | 20.78 | 231.3 | 41.53 | and2_1 | 7.99 | 134.1 | 32.54 |
| and2_d2 | 20.78 | 155.8 | 41.35 | and2_1 | 7.99 | 134.1 | 32.54 |
| ao21_d1 | 23.98 | 215.6 | 41.29 | a21o_1 | 11.19 | 204.6 | 34.51 |
| ao21_d2 | 23.98 | 172.3 | 43.44 | a21o_1 | 11.19 | 204.6 | 34.51 |
| gpk_d1 (gpk_d1_g + gpk_d1_k + gpk_d1_p) | 36.76 | 228.6 | 42.32 | ha_1 | 15.98 | 240.7 | 53.93 |
| gpk_d2 (gpk_d2_g + gpk_d2_k + gpk_d2_p) | 36.76 | 161.7 | 41.01 | ha_1 | 15.98 | 240.7 | 53.93 |
| or2_d1 | 20.78 | 234.1 | 42.11 | or2_1 | 7.99 | 195.6 | 32.79 |
| or2_d2 | 20.78 | 170.1 | 43.31 | or2_1 | 7.99 | 195.6 | 32.79 |

Gates: all met (wall 90 s).
