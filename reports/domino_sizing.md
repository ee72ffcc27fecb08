# Domino cell sizing

Written by `python -m amrail.char.domino_sizing --report reports/domino_sizing.md` (`make sizing`), committed in a3b89ed (the run's own commit is not recorded in it), from 59 sized cells at 2 corners (`tt_025C_1v80` and `ss_100C_1v60`): ngspice 1167 CPU-s (before 288, evaluate 267, foot 30, inv_p 43, keeper 290, precharge 58, after 159, hold 32; one thread a run, at most 3 at once), wall 440 s.

Each point is a cell's hand CDL (`cells/`) with its devices resized by role (`src/amrail/char/domino_sizing.py`), each source/drain given the diffusion area and perimeter Magic extracts from the cell engine's layouts (0.265 um contacted, 0.165 um shared inside a stack), and run through the domino bench (`amrail.char.domino`: function over every code, t_eval = 50 % clk rise -> 50 % output rise, t_pre = 50 % clk fall -> 50 % output fall, both worst over codes, energy per cycle mean over codes, DC noise margin min over (code, low rail)). C_in = charge of the heaviest input rail over its first evaluate half-cycle / VDD, C_clk the same for clk. A cell built in parts (one per output) is the sum of its parts: worst delays, lowest margin, summed energy and clk load, per-rail summed input load. Every figure is given as tt_025C_1v80 / ss_100C_1v60. Wiring capacitance is not in these figures: after extraction the delays are longer.

## The rule

* Admissible: functional, and DC noise margin >= 0.70 V (`KEEPER_NM_MIN` 0.60 V + 0.10 V headroom) at every corner.
* Evaluate (foot tied), then foot, then inverter p at n 0.42: the narrowest admissible width whose step to the next swept width buys e < 0.25 at every corner, e = (relative t_eval gained) / (relative width added); or whose next width is not admissible.
* Keeper: W 0.42; among admissible lengths the lowest slowest-corner t_eval, lengths within 2% of it equal, the longest of those.
* Precharge: the narrowest admissible width with t_pre <= t_eval at every corner; when no swept width gets there, the knee of t_pre vs width (same e limit).
* Order: evaluate, foot, inv_p, keeper, precharge; each pick fixed for the stages after it; a part's pick sizes its whole family. A role not swept on a family takes the pick of its form's reference cell (D1: and2_d1, D2: and2_d2).

## Chosen sizes (um; L 0.15 but the keeper)

| cell | precharge W | evaluate W | foot W | keeper W/L | inverter n/p |
|---|---|---|---|---|---|
| first guess (all) | 0.42 | 0.64 | 0.64 | 0.42/1 | 0.42/0.84 |
| and2_d1 | 0.84 | 1 | 0.64 | 0.42/0.5 | 0.42/0.84 |
| and2_d2 | 1.18 | 0.8 | - | 0.42/0.5 | 0.42/1.18 |
| or2_d1 | 0.84 | 1 | 0.64 | 0.42/0.5 | 0.42/0.84 |
| or2_d2 | 1.18 | 0.8 | - | 0.42/0.5 | 0.42/1.18 |
| ao21_d1 | 0.84 | 1 | 0.64 | 0.42/0.5 | 0.42/0.84 |
| ao21_d2 | 1.18 | 0.8 | - | 0.42/0.5 | 0.42/1.18 |
| gpk_d1 (gpk_d1_g, gpk_d1_p, gpk_d1_k) | 0.84 | 1 | 0.64 | 0.42/0.5 | 0.42/0.84 |
| gpk_d2 (gpk_d2_g, gpk_d2_p, gpk_d2_k) | 1.18 | 0.8 | - | 0.42/0.5 | 0.42/1.18 |

## Before and after

| cell | sizes | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | checks |
|---|---|---|---|---|---|---|---|---|
| and2_d1 | first guess | 142.2 / 207.0 | 142.4 / 217.3 | 42.06 / 33.78 | 0.837 / 0.797 | 0.98 / 0.94 | 1.73 / 1.68 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| and2_d1 | chosen | 127.7 / 186.6 | 112.1 / 164.7 | 42.39 / 34.58 | 0.872 / 0.837 | 1.52 / 1.46 | 2.71 / 2.66 | met |
| and2_d2 | first guess | 119.7 / 167.2 | 135.9 / 207.3 | 41.29 / 33.08 | 0.817 / 0.777 | 0.96 / 0.94 | 0.92 / 0.90 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| and2_d2 | chosen | 95.8 / 134.6 | 97.4 / 142.4 | 42.13 / 34.24 | 0.852 / 0.822 | 1.21 / 1.17 | 2.64 / 2.64 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| or2_d1 | first guess | 143.4 / 208.6 | 142.4 / 217.2 | 42.04 / 33.76 | 0.837 / 0.797 | 0.96 / 0.94 | 1.72 / 1.69 | t_pre > t_eval at ss_100C_1v60 |
| or2_d1 | chosen | 128.8 / 188.3 | 112.0 / 164.7 | 42.28 / 34.50 | 0.872 / 0.837 | 1.50 / 1.46 | 2.70 / 2.67 | met |
| or2_d2 | first guess | 121.5 / 170.1 | 135.9 / 207.3 | 41.19 / 33.02 | 0.817 / 0.777 | 0.96 / 0.93 | 0.92 / 0.90 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| or2_d2 | chosen | 97.4 / 137.2 | 97.4 / 142.4 | 42.00 / 34.14 | 0.852 / 0.822 | 1.20 / 1.16 | 2.64 / 2.62 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| ao21_d1 | first guess | 142.2 / 205.9 | 145.4 / 221.2 | 42.30 / 33.91 | 0.837 / 0.797 | 0.97 / 0.94 | 1.73 / 1.68 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| ao21_d1 | chosen | 127.3 / 184.2 | 114.3 / 167.5 | 43.06 / 34.93 | 0.872 / 0.837 | 1.52 / 1.46 | 2.70 / 2.67 | met |
| ao21_d2 | first guess | 122.4 / 172.3 | 138.9 / 211.9 | 41.23 / 33.10 | 0.817 / 0.777 | 0.96 / 0.93 | 0.92 / 0.90 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| ao21_d2 | chosen | 98.8 / 140.0 | 98.8 / 144.5 | 42.15 / 34.33 | 0.852 / 0.822 | 1.21 / 1.16 | 2.63 / 2.63 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| gpk_d1 | first guess | 149.5 / 220.5 | 140.9 / 213.8 | 43.12 / 34.69 | 0.852 / 0.812 | 1.62 / 1.57 | 3.78 / 3.67 | met |
| gpk_d1 | chosen | 136.0 / 202.4 | 110.3 / 162.0 | 43.87 / 36.02 | 0.882 / 0.857 | 2.53 / 2.44 | 5.23 / 5.13 | met |
| gpk_d2 | first guess | 125.8 / 178.2 | 137.0 / 208.9 | 42.32 / 34.04 | 0.832 / 0.792 | 1.67 / 1.61 | 1.36 / 1.34 | t_pre > t_eval at tt_025C_1v80; t_pre > t_eval at ss_100C_1v60 |
| gpk_d2 | chosen | 101.4 / 145.0 | 97.8 / 143.3 | 43.49 / 35.55 | 0.872 / 0.842 | 2.08 / 2.02 | 3.92 / 3.92 | met |

## Sweeps

### and2_d1: evaluate

| evaluate W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 168.0 / 264.7 | 132.6 / 200.8 | 40.73 / 32.56 | 0.892 / 0.877 | 0.64 / 0.61 | 1.45 / 1.41 | 0.29 / 0.42 |  |
| 0.64 | 142.2 / 207.0 | 142.4 / 217.3 | 42.06 / 33.78 | 0.837 / 0.797 | 0.98 / 0.94 | 1.73 / 1.68 | 0.31 / 0.39 |  |
| 0.8 | 131.2 / 187.0 | 149.1 / 228.6 | 42.98 / 34.62 | 0.807 / 0.767 | 1.21 / 1.17 | 1.93 / 1.88 | 0.23 / 0.29 |  |
| 1 | 123.6 / 173.6 | 157.3 / 242.6 | 44.12 / 35.67 | 0.792 / 0.747 | 1.52 / 1.46 | 2.19 / 2.12 | - | **chosen** (widest swept) |

### and2_d1: foot

| foot W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 149.7 / 222.8 | 162.4 / 249.8 | 44.94 / 36.26 | 0.807 / 0.762 | 1.53 / 1.46 | 1.45 / 1.41 | 0.19 / 0.26 |  |
| 0.64 | 134.6 / 192.7 | 160.0 / 246.1 | 44.55 / 35.94 | 0.797 / 0.752 | 1.51 / 1.46 | 1.73 / 1.68 | 0.14 / 0.18 | **chosen** |
| 1 | 123.6 / 173.6 | 157.3 / 242.6 | 44.12 / 35.67 | 0.792 / 0.747 | 1.52 / 1.46 | 2.19 / 2.12 | - |  |

### and2_d1: inv_p

| inv_p W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 190.3 / 276.7 | 145.5 / 224.0 | 42.34 / 34.15 | 0.807 / 0.762 | 1.51 / 1.45 | 1.73 / 1.68 | 0.29 / 0.30 |  |
| 0.84 | 134.6 / 192.7 | 160.0 / 246.1 | 44.55 / 35.94 | 0.797 / 0.752 | 1.51 / 1.46 | 1.73 / 1.68 | 0.24 / 0.23 | **chosen** |
| 1.18 | 121.4 / 174.8 | 170.8 / 262.6 | 46.46 / 37.47 | 0.797 / 0.752 | 1.52 / 1.46 | 1.73 / 1.68 | - |  |

### and2_d1: keeper

| keeper W/L (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | slowest t_eval / fastest admissible | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 130.1 / 197.7 | 155.3 / 238.2 | 43.58 / 35.70 | 1.062 / 1.027 | 1.52 / 1.46 | 1.73 / 1.68 | 1.094 |  |
| 0.42/0.25 | 123.2 / 183.1 | 156.1 / 239.7 | 40.96 / 33.72 | 0.952 / 0.932 | 1.52 / 1.46 | 1.73 / 1.68 | 1.013 |  |
| 0.42/0.35 | 123.4 / 180.8 | 156.6 / 240.5 | 40.87 / 33.42 | 0.912 / 0.887 | 1.52 / 1.46 | 1.73 / 1.68 | 1.000 |  |
| 0.42/0.5 | 125.0 / 181.4 | 157.3 / 241.6 | 41.28 / 33.60 | 0.872 / 0.837 | 1.51 / 1.46 | 1.73 / 1.68 | 1.003 | **chosen** |
| 0.42/1 | 134.6 / 192.7 | 160.0 / 246.1 | 44.55 / 35.94 | 0.797 / 0.752 | 1.51 / 1.46 | 1.73 / 1.68 | 1.066 |  |
| 0.42/2 | 158.1 / 226.3 | 166.2 / 258.0 | 53.19 / 42.97 | 0.742 / 0.697 | 1.53 / 1.47 | 1.73 / 1.68 | 1.252 | NM < floor |
| 0.84/0.15 | 187.2 / 453.7 | 162.1 / 249.7 | 60.13 / 58.00 | 1.317 / 1.312 | 1.52 / 1.46 | 1.73 / 1.68 | 2.509 |  |

### and2_d1: precharge

| precharge W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | t_pre <= t_eval | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 125.0 / 181.4 | 157.3 / 241.6 | 41.28 / 33.60 | 0.872 / 0.837 | 1.51 / 1.46 | 1.73 / 1.68 | no / no |  |
| 0.64 | 126.4 / 184.1 | 125.7 / 187.8 | 41.92 / 34.14 | 0.872 / 0.837 | 1.52 / 1.46 | 2.25 / 2.21 | yes / no |  |
| 0.84 | 127.7 / 186.6 | 112.1 / 164.7 | 42.39 / 34.58 | 0.872 / 0.837 | 1.52 / 1.46 | 2.71 / 2.66 | yes / yes | **chosen** |
| 1.18 | 129.7 / 190.6 | 99.7 / 145.1 | 43.14 / 35.26 | 0.872 / 0.837 | 1.52 / 1.46 | 3.46 / 3.41 | yes / yes |  |

### and2_d2: evaluate

| evaluate W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 136.9 / 204.7 | 127.5 / 193.3 | 40.05 / 32.06 | 0.862 / 0.852 | 0.63 / 0.61 | 0.92 / 0.90 | 0.24 / 0.35 |  |
| 0.64 | 119.7 / 167.2 | 135.9 / 207.3 | 41.29 / 33.08 | 0.817 / 0.777 | 0.96 / 0.94 | 0.92 / 0.90 | 0.24 / 0.30 |  |
| 0.8 | 112.4 / 154.5 | 142.0 / 217.1 | 42.10 / 33.83 | 0.797 / 0.757 | 1.21 / 1.18 | 0.92 / 0.90 | 0.19 / 0.22 | **chosen** |
| 1 | 107.2 / 145.9 | 149.4 / 229.5 | 43.18 / 34.77 | 0.782 / 0.737 | 1.50 / 1.45 | 0.92 / 0.90 | - |  |

### and2_d2: inv_p

| inv_p W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.84 | 112.4 / 154.5 | 142.0 / 217.1 | 42.10 / 33.83 | 0.797 / 0.757 | 1.21 / 1.18 | 0.92 / 0.90 | 0.29 / 0.29 |  |
| 1.18 | 99.2 / 136.6 | 152.2 / 232.8 | 43.96 / 35.34 | 0.792 / 0.752 | 1.21 / 1.18 | 0.92 / 0.90 | - | **chosen** (widest swept) |

### and2_d2: keeper

| keeper W/L (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | slowest t_eval / fastest admissible | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.25 | 90.3 / 126.9 | 148.3 / 226.5 | 39.36 / 31.98 | 0.917 / 0.892 | 1.21 / 1.17 | 0.92 / 0.90 | 1.000 |  |
| 0.42/0.5 | 92.1 / 127.9 | 149.4 / 228.4 | 40.30 / 32.59 | 0.852 / 0.822 | 1.21 / 1.18 | 0.92 / 0.90 | 1.007 | **chosen** |
| 0.42/1 | 99.2 / 136.6 | 152.2 / 232.8 | 43.96 / 35.34 | 0.792 / 0.752 | 1.21 / 1.18 | 0.92 / 0.90 | 1.076 |  |
| 0.42/2 | 116.2 / 160.4 | 158.4 / 244.6 | 52.95 / 42.64 | 0.742 / 0.702 | 1.20 / 1.18 | 0.92 / 0.90 | 1.264 |  |
| 0.84/0.15 | 117.9 / 193.1 | 154.0 / 236.1 | 51.04 / 42.30 | 1.162 / 1.122 | 1.20 / 1.17 | 0.92 / 0.90 | 1.521 |  |

### and2_d2: precharge

| precharge W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | t_pre <= t_eval | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 92.1 / 127.9 | 149.4 / 228.4 | 40.30 / 32.59 | 0.852 / 0.822 | 1.21 / 1.18 | 0.92 / 0.90 | no / no |  |
| 0.84 | 94.2 / 131.6 | 108.7 / 160.0 | 41.39 / 33.58 | 0.852 / 0.822 | 1.21 / 1.17 | 1.89 / 1.89 | no / no |  |
| 1.18 | 95.8 / 134.6 | 97.4 / 142.4 | 42.13 / 34.24 | 0.852 / 0.822 | 1.21 / 1.17 | 2.64 / 2.64 | no / no | **chosen** (widest swept) |

### ao21_d1: evaluate

| evaluate W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.64 | 142.2 / 205.9 | 145.4 / 221.2 | 42.30 / 33.91 | 0.837 / 0.797 | 0.97 / 0.94 | 1.73 / 1.68 | 0.32 / 0.39 |  |
| 0.8 | 130.8 / 185.7 | 152.5 / 233.3 | 43.24 / 34.73 | 0.807 / 0.767 | 1.21 / 1.18 | 1.93 / 1.88 | 0.24 / 0.29 |  |
| 1 | 122.8 / 172.1 | 161.2 / 248.2 | 44.41 / 35.78 | 0.792 / 0.747 | 1.51 / 1.45 | 2.18 / 2.12 | - | **chosen** (widest swept) |

### ao21_d1: keeper

| keeper W/L (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | slowest t_eval / fastest admissible | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.25 | 123.7 / 182.4 | 160.7 / 245.5 | 41.78 / 34.18 | 0.952 / 0.932 | 1.52 / 1.46 | 1.73 / 1.68 | 1.023 |  |
| 0.42/0.5 | 124.2 / 178.3 | 161.9 / 247.4 | 41.90 / 33.89 | 0.872 / 0.837 | 1.52 / 1.46 | 1.73 / 1.68 | 1.000 | **chosen** |
| 0.42/1 | 132.4 / 187.7 | 164.6 / 252.0 | 44.99 / 36.13 | 0.797 / 0.752 | 1.52 / 1.46 | 1.73 / 1.68 | 1.053 |  |

### gpk_d1_p: evaluate

| evaluate W (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | e to next width | rule |
|---|---|---|---|---|---|---|---|---|
| 0.64 | 149.5 / 220.5 | 140.9 / 213.8 | 21.85 / 17.58 | 0.852 / 0.812 | 0.94 / 0.89 | 1.25 / 1.22 | 0.31 / 0.38 |  |
| 0.8 | 138.0 / 199.8 | 147.3 / 224.9 | 22.49 / 18.16 | 0.822 / 0.777 | 1.17 / 1.12 | 1.45 / 1.41 | 0.23 / 0.28 |  |
| 1 | 130.1 / 185.9 | 155.2 / 238.6 | 23.30 / 18.90 | 0.802 / 0.757 | 1.45 / 1.40 | 1.71 / 1.65 | - | **chosen** (widest swept) |

### gpk_d1_p: keeper

| keeper W/L (um) | t_eval (ps) | t_pre (ps) | energy (fJ) | NM (V) | C_in (fF) | C_clk (fF) | slowest t_eval / fastest admissible | rule |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.25 | 131.8 / 199.9 | 153.3 / 234.2 | 21.80 / 18.13 | 0.967 / 0.952 | 1.46 / 1.40 | 1.25 / 1.21 | 1.014 |  |
| 0.42/0.5 | 133.3 / 197.1 | 154.3 / 236.1 | 21.89 / 17.92 | 0.882 / 0.857 | 1.46 / 1.39 | 1.25 / 1.21 | 1.000 | **chosen** |
| 0.42/1 | 142.6 / 207.7 | 157.1 / 240.6 | 23.51 / 19.02 | 0.807 / 0.762 | 1.46 / 1.39 | 1.25 / 1.21 | 1.054 |  |
| 0.42/2 | 166.0 / 241.0 | 163.4 / 252.5 | 27.83 / 22.52 | 0.747 / 0.702 | 1.46 / 1.40 | 1.25 / 1.21 | 1.223 |  |

## Stopped clock

clk stopped high for 1 ms after each code's evaluate edge, inputs clean (0 V or VDD), chosen sizes, with the keepers and without them. Highest output that must stay low, lowest dynamic node under it, cases whose output crossed VDD/2 (all codes).

| cell | keeper | highest low output (mV) | lowest dynamic node (V) | flipped |
|---|---|---|---|---|
| and2_d1 | yes | 0.04 / 0.08 | 1.797 / 1.595 | 0 / 0 |
| and2_d1 | none | 0.04 / 0.05 | 1.530 / 1.452 | 0 / 0 |
| and2_d2 | yes | 0.04 / 0.06 | 1.797 / 1.596 | 0 / 0 |
| and2_d2 | none | 0.06 / 0.02 | 1.516 / 1.553 | 0 / 0 |
| ao21_d1 | yes | 0.09 / 0.21 | 1.794 / 1.591 | 0 / 0 |
| ao21_d1 | none | 0.68 / 1.70 | 1.338 / 1.192 | 0 / 0 |
| gpk_d1_p | yes | 0.04 / 0.09 | 1.796 / 1.594 | 0 / 0 |
| gpk_d1_p | none | 0.15 / 0.03 | 1.436 / 1.495 | 0 / 0 |
