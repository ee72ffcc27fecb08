# The adder's cells before layout

Written by `python -m amrail.char.prelayout --report reports/prelayout.md` at commit 53ecac3 (ngspice CPU 1229 s). Every figure is measured on the hand CDL in `cells/` with the diffusion the cell engine draws (`amrail.char.domino_sizing.write_sized`); no wiring. These cells have no layout yet.

- Function: every valid code, 2 ns precharge + evaluate each, inputs rising with clk (the input gate's x changing in the precharge), 5 fF per output (`amrail.char.domino`). t_eval / t_precharge worst over codes; energy per cycle mean over codes.
- Keeper tests (`amrail.char.keeper`): V_M of each output inverter; charge sharing on every ordered pair of codes for a cell of at most 8 codes, else on the worst (previous code, code) pairs ranked from the evaluate network (`amrail.char.sharing`; the method agrees with every ordered pair on the library's cells, tests/test_sharing.py); droop = VDD - lowest dynamic-node voltage of an output that must stay low, margin = that voltage - V_M (gate 10 % VDD); stopped clock: clk high 1 us after each output's worst pair, the lowest end voltage of a node that must stay high (gate: within 10 mV of VDD).
- Not run: the DC noise margin search (one instance per code and low rail; see `amrail.char.prelayout`): listed in `unmet.toml`.

| cell | CDL | T | keepers | switch level | codes |
|---|---|---|---|---|---|
| carry_select_d1 | a972e053e965 | 19 | 2 | agrees | 24 |
| carry_select_d1_x4 | 7f51d7aae23a | 19 | 2 | agrees | 24 |
| g3_d1_h | e37e9fdbaaf1 | 16 | 1 | agrees | 64 |
| g3_d1_h_x4 | 50ff7e256475 | 16 | 1 | agrees | 64 |
| g3_d1_l | 9347e815f89a | 16 | 1 | agrees | 64 |
| g3_d1_l_x4 | 86bf2b32e3a8 | 16 | 1 | agrees | 64 |
| g3_d2_h | 765ab0bef7d7 | 15 | 1 | agrees | 64 |
| g3_d2_l | 2b798202ca1e | 15 | 1 | agrees | 64 |
| g70_d1_c0 | 804fab2fb72a | 15 | 2 | agrees | 8 |
| g70_d1_c0_x4 | d6024072641d | 15 | 2 | agrees | 8 |
| g70_d1_c1 | fb4569bbc006 | 17 | 2 | agrees | 16 |
| g70_d1_c1_x4 | d38de21bc971 | 17 | 2 | agrees | 16 |
| g70_d2_c0 | e8c2e6e0a0de | 14 | 2 | agrees | 8 |
| g70_d2_c1 | 773bf2259e33 | 16 | 2 | agrees | 16 |
| gpk_d1_g_x4 | 99d70d6b0ce9 | 7 | 1 | agrees | 4 |
| gpk_d1_k_x4 | ceff188cac0a | 7 | 1 | agrees | 4 |
| gpk_d1_p_x4 | 5c094903ba27 | 9 | 1 | agrees | 4 |
| h4_d1_h | f3c5d16aa294 | 18 | 1 | agrees | 256 |
| h4_d1_h_x4 | 2b7191af5bd8 | 18 | 1 | agrees | 256 |
| h4_d1_l | ab6a8f5796de | 18 | 1 | agrees | 256 |
| h4_d1_l_x4 | 495e6104de3f | 18 | 1 | agrees | 256 |
| h4_d2_h | 38c0d22dd11d | 17 | 1 | agrees | 256 |
| h4_d2_l | 3ebf46862745 | 17 | 1 | agrees | 256 |
| i3_d1_h | cb11f8201756 | 12 | 1 | agrees | 64 |
| i3_d1_h_x4 | 5f0bde417db6 | 12 | 1 | agrees | 64 |
| i3_d1_l | ec11e4c853eb | 11 | 1 | agrees | 64 |
| i3_d1_l_x4 | e70f9286c6e4 | 11 | 1 | agrees | 64 |
| i4_d1_h | 15231616deda | 14 | 1 | agrees | 256 |
| i4_d1_h_x4 | 409ac0acac9b | 14 | 1 | agrees | 256 |
| i4_d1_l | b5bd02624b62 | 13 | 1 | agrees | 256 |
| i4_d1_l_x4 | d3fade8c3460 | 13 | 1 | agrees | 256 |
| i4_d2_h | 9174993b185c | 13 | 1 | agrees | 256 |
| i4_d2_l | f468f51c6fe0 | 12 | 1 | agrees | 256 |
| input_gate_d1 | 362a4527a3e1 | 13 | 2 | agrees | 2 |
| input_gate_d1_x4 | 55867d9a9eef | 13 | 2 | agrees | 2 |
| manchester3_d1_h | 83b357810adb | 20 | 3 | agrees | 54 |
| manchester3_d1_h_s2 | 7a38bea1f6c9 | 20 | 3 | agrees | 54 |
| manchester3_d1_l | b425b076d4c8 | 20 | 3 | agrees | 54 |
| manchester3_d1_l_s2 | 286a44b44af9 | 20 | 3 | agrees | 54 |
| manchester3_d2_h | ba12d0b0d211 | 19 | 3 | agrees | 54 |
| manchester3_d2_l | e874ad7256f8 | 19 | 3 | agrees | 54 |
| manchester3or_d1_h | dba78b7f7584 | 21 | 3 | agrees | 108 |
| manchester3or_d1_h_s2 | 6631972b8f50 | 21 | 3 | agrees | 108 |
| manchester3or_d1_l | 4fb4b4e8f12d | 21 | 3 | agrees | 108 |
| manchester3or_d1_l_s2 | a31dc08567ae | 21 | 3 | agrees | 108 |
| sum_select_d1 | 330241add831 | 23 | 2 | agrees | 24 |
| sum_select_d1_x4 | 96e4f2c70dd0 | 23 | 2 | agrees | 24 |
| sum_select_d2 | fa01e8d0f8d9 | 20 | 2 | agrees | 24 |

## tt_025C_1v80

| cell | function | t_eval (ps) | t_precharge (ps) | energy/cycle (fJ) | V_M (V) | worst pair (output) | droop (mV) / margin (V) | stopped clock: node (V) | gates |
|---|---|---|---|---|---|---|---|---|---|
| carry_select_d1 | PASS | 192.9 | 127.7 | 49.10 | 0.881, 0.881 | (cin_h c0_h c1_h p) -> (cin_h c0_l c1_l g) (co_l) | 449 / 0.471 | 1.8000 | met |
| carry_select_d1_x4 | PASS | 130.9 | 126.0 | 63.82 | 0.955, 0.955 | (cin_h c0_h c1_h p) -> (cin_h c0_l c1_l g) (co_l) | 281 / 0.563 | 1.8000 | met |
| g3_d1_h | PASS | 217.1 | 139.1 | 31.58 | 0.881 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 83 / 0.836 | 1.8000 | met |
| g3_d1_h_x4 | PASS | 160.1 | 129.6 | 37.06 | 0.955 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 52 / 0.793 | 1.8000 | met |
| g3_d1_l | PASS | 213.9 | 123.3 | 36.80 | 0.881 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 185 / 0.734 | 1.8000 | met |
| g3_d1_l_x4 | PASS | 142.8 | 122.4 | 43.94 | 0.955 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 114 / 0.731 | 1.8000 | met |
| g3_d2_h | PASS | 178.3 | 111.7 | 27.80 | 0.901 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 43 / 0.856 | 1.8000 | met |
| g3_d2_l | PASS | 158.2 | 103.5 | 32.58 | 0.901 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 100 / 0.799 | 1.8000 | met |
| g70_d1_c0 | PASS | 129.6 | 114.3 | 43.23 | 0.881, 0.881 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 238 / 0.681 | 1.8000 | met |
| g70_d1_c0_x4 | PASS | 89.0 | 117.3 | 58.06 | 0.955, 0.955 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 117 / 0.728 | 1.8000 | met |
| g70_d1_c1 | PASS | 151.9 | 116.4 | 43.96 | 0.881, 0.881 | (g75_h i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 380 / 0.539 | 1.8000 | met |
| g70_d1_c1_x4 | PASS | 111.0 | 117.7 | 58.37 | 0.955, 0.955 | (g75_l i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 214 / 0.630 | 1.8000 | met |
| g70_d2_c0 | PASS | 99.0 | 98.6 | 42.35 | 0.901, 0.901 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 132 / 0.767 | 1.8000 | met |
| g70_d2_c1 | PASS | 120.5 | 98.5 | 42.41 | 0.901, 0.901 | (g75_l i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 225 / 0.674 | 1.8000 | met |
| gpk_d1_g_x4 | PASS | 87.0 | 111.8 | 14.59 | 0.955 | (a_h b_h) -> (a_h b_l) (g) | 26 / 0.819 | 1.8000 | met |
| gpk_d1_k_x4 | PASS | 88.4 | 111.8 | 14.49 | 0.955 | (a_l b_l) -> (a_l b_h) (k) | 26 / 0.819 | 1.8000 | met |
| gpk_d1_p_x4 | PASS | 92.0 | 115.8 | 30.09 | 0.955 | (a_l b_h) -> (a_l b_l) (p) | 22 / 0.823 | 1.8000 | met |
| h4_d1_h | PASS | 228.5 | 157.0 | 41.48 | 0.881 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 158 / 0.762 | 1.8000 | met |
| h4_d1_h_x4 | PASS | 166.7 | 136.2 | 48.54 | 0.955 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 100 / 0.744 | 1.8000 | met |
| h4_d1_l | PASS | 200.9 | 123.9 | 27.22 | 0.881 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 636 / 0.283 | 1.8000 | met |
| h4_d1_l_x4 | PASS | 157.0 | 123.9 | 32.58 | 0.955 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 405 / 0.439 | 1.8000 | met |
| h4_d2_h | PASS | 187.4 | 119.3 | 36.31 | 0.901 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_l) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 89 / 0.811 | 1.8000 | met |
| h4_d2_l | PASS | 174.5 | 105.5 | 24.25 | 0.901 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 362 / 0.537 | 1.8000 | met |
| i3_d1_h | PASS | 172.1 | 119.4 | 25.10 | 0.881 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) (i3_h) | 18 / 0.901 | 1.8000 | met |
| i3_d1_h_x4 | PASS | 122.7 | 121.2 | 31.00 | 0.955 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) (i3_h) | 10 / 0.834 | 1.8000 | met |
| i3_d1_l | PASS | 167.6 | 136.1 | 28.43 | 0.881 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) (i3_l) | 341 / 0.578 | 1.8000 | met |
| i3_d1_l_x4 | PASS | 107.0 | 126.1 | 36.60 | 0.955 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) (i3_l) | 208 / 0.636 | 1.8000 | met |
| i4_d1_h | PASS | 205.6 | 121.9 | 19.54 | 0.881 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 256 / 0.663 | 1.8000 | met |
| i4_d1_h_x4 | PASS | 144.6 | 123.4 | 23.93 | 0.955 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 156 / 0.689 | 1.8000 | met |
| i4_d1_l | PASS | 184.2 | 155.2 | 36.13 | 0.881 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 437 / 0.482 | 1.8000 | met |
| i4_d1_l_x4 | PASS | 115.5 | 133.0 | 45.39 | 0.955 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 287 / 0.557 | 1.8000 | met |
| i4_d2_h | PASS | 158.4 | 105.1 | 17.94 | 0.901 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 150 / 0.750 | 1.8000 | met |
| i4_d2_l | PASS | 130.1 | 116.7 | 33.35 | 0.901 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 293 / 0.606 | 1.8000 | met |
| input_gate_d1 | PASS | 112.9 | 114.7 | 45.65 | 0.881, 0.881 | (x) -> () (y_h) | 0 / 0.919 | 1.8000 | met |
| input_gate_d1_x4 | PASS | 66.9 | 123.9 | 64.82 | 0.955, 0.955 | (x) -> () (y_h) | -0 / 0.845 | 1.8000 | met |
| manchester3_d1_h | PASS | 300.3 | 123.6 | 66.92 | 0.881, 0.881, 0.881 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 69 / 0.850 | 1.8000 | met |
| manchester3_d1_h_s2 | PASS | 201.7 | 126.8 | 97.55 | 0.919, 0.919, 0.919 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 77 / 0.804 | 1.8000 | met |
| manchester3_d1_l | PASS | 300.7 | 123.6 | 66.92 | 0.881, 0.881, 0.881 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 68 / 0.851 | 1.8000 | met |
| manchester3_d1_l_s2 | PASS | 202.0 | 126.8 | 97.54 | 0.919, 0.919, 0.919 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 76 / 0.805 | 1.8000 | met |
| manchester3_d2_h | PASS | 222.0 | 108.5 | 66.71 | 0.901, 0.901, 0.901 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 44 / 0.856 | 1.8000 | met |
| manchester3_d2_l | PASS | 222.0 | 108.5 | 66.70 | 0.901, 0.901, 0.901 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 44 / 0.856 | 1.8000 | met |
| manchester3or_d1_h | PASS | 305.5 | 136.5 | 74.55 | 0.881, 0.881, 0.881 | (gina_h ginb_h p0 g1 g2) -> (gina_h ginb_l k0 g1 g2) (c0_h) | 168 / 0.752 | 1.8000 | met |
| manchester3or_d1_h_s2 | PASS | 205.4 | 139.4 | 109.59 | 0.919, 0.919, 0.919 | (gina_h ginb_h p0 g1 g2) -> (gina_h ginb_l k0 g1 g2) (c0_h) | 184 / 0.696 | 1.8000 | met |
| manchester3or_d1_l | PASS | 352.2 | 126.1 | 61.77 | 0.881, 0.881, 0.881 | (gina_l ginb_l p0 g1 g2) -> (gina_l ginb_l g0 g1 g2) (c0_l) | 183 / 0.736 | 1.8000 | met |
| manchester3or_d1_l_s2 | PASS | 240.6 | 129.2 | 90.07 | 0.919, 0.919, 0.919 | (gina_l ginb_l p0 g1 g2) -> (gina_l ginb_l g0 g1 g2) (c0_l) | 200 / 0.680 | 1.8000 | met |
| sum_select_d1 | PASS | 201.0 | 120.4 | 59.60 | 0.881, 0.881 | (cin_l c0_h c1_h g) -> (cin_h c0_h c1_l p) (s_l) | -0 / 0.919 | 1.8000 | met |
| sum_select_d1_x4 | PASS | 141.1 | 121.7 | 74.31 | 0.955, 0.955 | (cin_l c0_h c1_h g) -> (cin_h c0_h c1_l p) (s_l) | -0 / 0.845 | 1.8000 | met |
| sum_select_d2 | PASS | 142.1 | 104.8 | 47.71 | 0.901, 0.901 | (cin_h c0_l c1_l g) -> (cin_l c0_h c1_l g) (s_l) | 438 / 0.462 | 1.8000 | met |

## ss_100C_1v60

| cell | function | t_eval (ps) | t_precharge (ps) | energy/cycle (fJ) | V_M (V) | worst pair (output) | droop (mV) / margin (V) | stopped clock: node (V) | gates |
|---|---|---|---|---|---|---|---|---|---|
| carry_select_d1 | PASS | 296.5 | 184.5 | 39.95 | 0.848, 0.848 | (cin_h c0_h c1_h p) -> (cin_h c0_l c1_l g) (co_l) | 471 / 0.280 | 1.6000 | met |
| carry_select_d1_x4 | PASS | 200.5 | 184.0 | 52.22 | 0.908, 0.908 | (cin_h c0_h c1_h p) -> (cin_h c0_l c1_l g) (co_l) | 294 / 0.398 | 1.6000 | met |
| g3_d1_h | PASS | 343.7 | 199.4 | 25.85 | 0.848 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 94 / 0.658 | 1.6000 | met |
| g3_d1_h_x4 | PASS | 258.9 | 189.7 | 30.65 | 0.908 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 59 / 0.634 | 1.6000 | met |
| g3_d1_l | PASS | 338.6 | 176.6 | 29.99 | 0.848 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 178 / 0.574 | 1.6000 | met |
| g3_d1_l_x4 | PASS | 225.3 | 179.5 | 36.36 | 0.908 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 112 / 0.581 | 1.6000 | met |
| g3_d2_h | PASS | 279.3 | 161.7 | 23.11 | 0.866 | (a1_h b1_h a2_h b2_h a3_h b3_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l) (g3_h) | 49 / 0.685 | 1.6000 | met |
| g3_d2_l | PASS | 244.6 | 150.8 | 27.10 | 0.866 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_h b1_h a2_l b2_h a3_l b3_h) (g3_l) | 95 / 0.639 | 1.6000 | met |
| g70_d1_c0 | PASS | 189.6 | 167.5 | 35.10 | 0.848, 0.848 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 264 / 0.487 | 1.6000 | met |
| g70_d1_c0_x4 | PASS | 130.6 | 173.7 | 47.43 | 0.908, 0.908 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 128 / 0.565 | 1.6000 | met |
| g70_d1_c1 | PASS | 229.2 | 169.8 | 35.40 | 0.848, 0.848 | (g75_h i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 411 / 0.341 | 1.6000 | met |
| g70_d1_c1_x4 | PASS | 170.0 | 174.3 | 47.60 | 0.908, 0.908 | (g75_l i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 226 / 0.467 | 1.6000 | met |
| g70_d2_c0 | PASS | 140.9 | 144.6 | 34.46 | 0.866, 0.866 | (g75_l i85_l h41_l) -> (g75_l i85_h h41_h) (c0_l) | 144 / 0.590 | 1.6000 | met |
| g70_d2_c1 | PASS | 179.1 | 144.3 | 34.48 | 0.866, 0.866 | (g75_l i85_l h41_l i41_l) -> (g75_l i85_h h41_l i41_h) (c1_l) | 240 / 0.494 | 1.6000 | met |
| gpk_d1_g_x4 | PASS | 127.1 | 165.5 | 11.95 | 0.908 | (a_h b_h) -> (a_h b_l) (g) | 33 / 0.659 | 1.6000 | met |
| gpk_d1_k_x4 | PASS | 129.7 | 165.5 | 11.88 | 0.908 | (a_l b_l) -> (a_l b_h) (k) | 33 / 0.659 | 1.6000 | met |
| gpk_d1_p_x4 | PASS | 136.4 | 171.4 | 24.68 | 0.908 | (a_l b_h) -> (a_l b_l) (p) | 28 / 0.665 | 1.6000 | met |
| h4_d1_h | PASS | 363.6 | 223.5 | 33.82 | 0.848 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 180 / 0.571 | 1.6000 | met |
| h4_d1_h_x4 | PASS | 271.3 | 199.6 | 40.08 | 0.908 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_h) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 115 / 0.577 | 1.6000 | met |
| h4_d1_l | PASS | 308.1 | 177.0 | 21.77 | 0.848 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 579 / 0.173 | 1.6000 | met |
| h4_d1_l_x4 | PASS | 250.2 | 180.8 | 26.71 | 0.908 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 376 / 0.317 | 1.6000 | met |
| h4_d2_h | PASS | 292.4 | 172.5 | 30.15 | 0.866 | (a1_h b1_h a2_h b2_h a3_h b3_h a4_h b4_l) -> (a1_h b1_l a2_h b2_l a3_h b3_l a4_h b4_l) (h4_h) | 103 / 0.631 | 1.6000 | met |
| h4_d2_l | PASS | 272.8 | 152.7 | 20.02 | 0.866 | (a1_l b1_l a2_l b2_l a3_l b3_l a4_h b4_h) -> (a1_h b1_h a2_l b2_h a3_l b3_h a4_h b4_l) (h4_l) | 335 / 0.399 | 1.6000 | met |
| i3_d1_h | PASS | 265.6 | 173.5 | 20.71 | 0.848 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) (i3_h) | 20 / 0.732 | 1.6000 | met |
| i3_d1_h_x4 | PASS | 192.5 | 178.2 | 25.69 | 0.908 | (a1_h b1_h a2_h b2_h a3_l b3_l) -> (a1_l b1_l a2_h b2_l a3_h b3_l) (i3_h) | 12 / 0.681 | 1.6000 | met |
| i3_d1_l | PASS | 255.9 | 198.0 | 23.20 | 0.848 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) (i3_l) | 386 / 0.365 | 1.6000 | met |
| i3_d1_l_x4 | PASS | 159.8 | 185.9 | 30.02 | 0.908 | (a1_l b1_l a2_l b2_l a3_l b3_l) -> (a1_l b1_h a2_l b2_h a3_l b3_h) (i3_l) | 233 / 0.460 | 1.6000 | met |
| i4_d1_h | PASS | 323.6 | 175.7 | 15.94 | 0.848 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 232 / 0.520 | 1.6000 | met |
| i4_d1_h_x4 | PASS | 232.0 | 180.4 | 19.70 | 0.908 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 143 / 0.549 | 1.6000 | met |
| i4_d1_l | PASS | 283.9 | 223.6 | 29.42 | 0.848 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 488 / 0.263 | 1.6000 | met |
| i4_d1_l_x4 | PASS | 173.6 | 196.3 | 37.29 | 0.908 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 316 / 0.376 | 1.6000 | met |
| i4_d2_h | PASS | 249.0 | 152.7 | 14.84 | 0.866 | (a0_h b0_h a1_h b1_h a2_h b2_h a3_l b3_l) -> (a0_l b0_l a1_h b1_l a2_h b2_l a3_h b3_l) (i4_h) | 137 / 0.598 | 1.6000 | met |
| i4_d2_l | PASS | 192.4 | 169.9 | 27.43 | 0.866 | (a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l) -> (a0_l b0_h a1_l b1_h a2_l b2_h a3_l b3_h) (i4_l) | 327 / 0.408 | 1.6000 | met |
| input_gate_d1 | PASS | 164.1 | 166.2 | 37.00 | 0.848, 0.848 | () -> () (y_h) | -0 / 0.752 | 1.6000 | met |
| input_gate_d1_x4 | PASS | 100.3 | 181.1 | 52.71 | 0.908, 0.908 | (x) -> () (y_h) | -0 / 0.692 | 1.6000 | met |
| manchester3_d1_h | PASS | 507.4 | 181.4 | 54.70 | 0.848, 0.848, 0.848 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 80 / 0.672 | 1.6000 | met |
| manchester3_d1_h_s2 | PASS | 322.4 | 187.5 | 80.64 | 0.880, 0.880, 0.880 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 88 / 0.633 | 1.6000 | met |
| manchester3_d1_l | PASS | 508.4 | 181.4 | 54.70 | 0.848, 0.848, 0.848 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 77 / 0.674 | 1.6000 | met |
| manchester3_d1_l_s2 | PASS | 322.9 | 187.5 | 80.63 | 0.880, 0.880, 0.880 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 85 / 0.635 | 1.6000 | met |
| manchester3_d2_h | PASS | 363.8 | 159.1 | 54.52 | 0.866, 0.866, 0.866 | (gin_h p0 g1 g2) -> (gin_h k0 g1 g2) (c0_h) | 48 / 0.686 | 1.6000 | met |
| manchester3_d2_l | PASS | 363.8 | 159.1 | 54.51 | 0.866, 0.866, 0.866 | (gin_l p0 g1 g2) -> (gin_l g0 g1 g2) (c0_l) | 48 / 0.686 | 1.6000 | met |
| manchester3or_d1_h | PASS | 517.4 | 201.0 | 60.98 | 0.848, 0.848, 0.848 | (gina_h ginb_h p0 g1 g2) -> (gina_h ginb_l k0 g1 g2) (c0_h) | 175 / 0.576 | 1.6000 | met |
| manchester3or_d1_h_s2 | PASS | 329.2 | 206.3 | 90.71 | 0.880, 0.880, 0.880 | (gina_h ginb_h p0 g1 g2) -> (gina_h ginb_l k0 g1 g2) (c0_h) | 190 / 0.531 | 1.6000 | met |
| manchester3or_d1_l | PASS | 605.4 | 184.3 | 50.43 | 0.848, 0.848, 0.848 | (gina_l ginb_l p0 g1 g2) -> (gina_l ginb_l g0 g1 g2) (c0_l) | 193 / 0.559 | 1.6000 | met |
| manchester3or_d1_l_s2 | PASS | 392.7 | 190.3 | 74.38 | 0.880, 0.880, 0.880 | (gina_l ginb_l p0 g1 g2) -> (gina_l ginb_l g0 g1 g2) (c0_l) | 209 / 0.511 | 1.6000 | met |
| sum_select_d1 | PASS | 320.9 | 175.9 | 49.29 | 0.848, 0.848 | (cin_h c0_h c1_l g) -> (cin_h c0_h c1_h g) (s_l) | 0 / 0.751 | 1.6000 | met |
| sum_select_d1_x4 | PASS | 225.6 | 178.9 | 61.44 | 0.908, 0.908 | (cin_l c0_h c1_h g) -> (cin_h c0_h c1_l p) (s_l) | -0 / 0.692 | 1.6000 | met |
| sum_select_d2 | PASS | 217.7 | 152.8 | 39.00 | 0.866, 0.866 | (cin_h c0_l c1_l g) -> (cin_l c0_h c1_l g) (s_l) | 427 / 0.307 | 1.6000 | met |

## Sizing of the roles the rule did not cover

Each role swept on the cell named (`amrail.char.prelayout.role_sweeps`), every other device at its hand CDL's size; 0 = without the role's devices. Rules: docs/domino.md, "Sizing". Margin = the charge-sharing margin of the worst pair (gate 10 % VDD).

| role | cell | W (um) | t_eval tt_025C_1v80 (ps) | t_eval ss_100C_1v60 (ps) | margin tt_025C_1v80 (V) | margin ss_100C_1v60 (V) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | gates | picked |
|---|---|---|---|---|---|---|---|---|---|---|
| pass nfet | manchester3_d1_h | 0.42 | 442.3 | 844.8 | 0.903 | 0.729 | 63.52 | 51.82 | FAIL |  |
| pass nfet | manchester3_d1_h | 0.64 | 351.4 | 607.6 | 0.885 | 0.708 | 64.75 | 52.87 | met |  |
| pass nfet | manchester3_d1_h | 0.8 | 318.9 | 543.6 | 0.869 | 0.693 | 65.70 | 53.67 | met |  |
| pass nfet | manchester3_d1_h | 1 | 300.3 | 507.4 | 0.850 | 0.672 | 66.92 | 54.70 | met | **picked** |
| pass nfet | manchester3_d2_h | 0.42 | 367.4 | 689.1 | 0.895 | 0.727 | 63.76 | 51.97 | met |  |
| pass nfet | manchester3_d2_h | 0.64 | 277.0 | 468.0 | 0.884 | 0.715 | 64.82 | 52.87 | met |  |
| pass nfet | manchester3_d2_h | 0.8 | 243.2 | 403.6 | 0.873 | 0.703 | 65.65 | 53.59 | met |  |
| pass nfet | manchester3_d2_h | 1 | 222.0 | 363.8 | 0.856 | 0.686 | 66.71 | 54.52 | met | **picked** |
| internal precharge | g3_d1_h | 0 | 183.3 | 271.8 | -0.037 | -0.184 | 25.64 | 20.78 | FAIL |  |
| internal precharge | g3_d1_h | 0.42 | 217.1 | 343.7 | 0.836 | 0.658 | 31.58 | 25.85 | met | **picked** |
| internal precharge | g3_d1_l | 0 | 192.7 | 293.5 | -0.177 | -0.311 | 27.68 | 22.07 | FAIL |  |
| internal precharge | g3_d1_l | 0.42 | 213.9 | 338.6 | 0.734 | 0.574 | 36.80 | 29.99 | met | **picked** |
| internal precharge | g3_d2_h | 0 | 142.0 | 208.6 | 0.204 | 0.021 | 23.11 | 18.90 | FAIL |  |
| internal precharge | g3_d2_h | 0.42 | 178.3 | 279.3 | 0.856 | 0.685 | 27.80 | 23.11 | met | **picked** |
| internal precharge | g3_d2_l | 0 | 140.7 | 210.4 | 0.095 | -0.073 | 25.87 | 21.07 | FAIL |  |
| internal precharge | g3_d2_l | 0.42 | 158.2 | 244.6 | 0.799 | 0.639 | 32.58 | 27.10 | met | **picked** |
| internal precharge | h4_d1_h | 0 | 185.7 | 276.2 | -0.038 | -0.182 | 33.68 | 26.84 | FAIL |  |
| internal precharge | h4_d1_h | 0.42 | 228.5 | 363.6 | 0.762 | 0.571 | 41.48 | 33.82 | met | **picked** |
| internal precharge | h4_d1_l | 0 | 154.6 | 215.6 | -0.319 | -0.414 | 21.06 | 16.39 | FAIL |  |
| internal precharge | h4_d1_l | 0.42 | 200.9 | 308.1 | 0.283 | 0.173 | 27.22 | 21.77 | met | **picked** |
| internal precharge | h4_d1_l | 0.64 | 202.6 | 311.3 | 0.313 | 0.199 | 27.51 | 22.00 | met |  |
| internal precharge | h4_d2_h | 0 | 149.8 | 223.4 | 0.160 | -0.019 | 30.32 | 24.74 | FAIL |  |
| internal precharge | h4_d2_h | 0.42 | 187.4 | 292.4 | 0.811 | 0.631 | 36.31 | 30.15 | met | **picked** |
| internal precharge | h4_d2_l | 0 | 142.8 | 208.6 | -0.071 | -0.233 | 19.83 | 16.05 | FAIL |  |
| internal precharge | h4_d2_l | 0.42 | 174.5 | 272.8 | 0.537 | 0.399 | 24.25 | 20.02 | met | **picked** |
| internal precharge | i3_d1_h | 0 | 160.8 | 241.4 | 0.131 | -0.049 | 19.51 | 15.70 | FAIL |  |
| internal precharge | i3_d1_h | 0.42 | 172.1 | 265.6 | 0.901 | 0.732 | 25.10 | 20.71 | met | **picked** |
| internal precharge | i4_d1_h | 0 | 193.9 | 298.9 | -0.161 | -0.283 | 15.18 | 12.04 | FAIL |  |
| internal precharge | i4_d1_h | 0.42 | 205.6 | 323.6 | 0.663 | 0.520 | 19.54 | 15.94 | met | **picked** |
| internal precharge | i4_d2_h | 0 | 142.1 | 214.7 | 0.126 | -0.031 | 14.65 | 11.88 | FAIL |  |
| internal precharge | i4_d2_h | 0.42 | 158.4 | 249.0 | 0.750 | 0.598 | 17.94 | 14.84 | met | **picked** |
| internal precharge | sum_select_d1 | 0 | 181.7 | 283.2 | 0.278 | 0.122 | 48.93 | 39.73 | FAIL |  |
| internal precharge | sum_select_d1 | 0.42 | 201.0 | 320.9 | 0.919 | 0.751 | 59.60 | 49.29 | met | **picked** |
| input inverter p | input_gate_d1 | 0.42 | 112.9 | 164.1 | 0.919 | 0.752 | 45.65 | 37.00 | met | **picked** |
| input inverter p | input_gate_d1 | 0.84 | 111.3 | 160.9 | 0.919 | 0.752 | 46.07 | 37.35 | met |  |
| input inverter p | input_gate_d1 | 1.18 | 111.3 | 160.9 | 0.919 | 0.752 | 46.39 | 37.63 | met |  |

Gates: all met. The G3H4I4 faults (H4 keepers removed, A4 and A1 swapped) are simulated by tests/test_prelayout.py.
