# The 8-bit adder: Icarus and inventory

Written by `python -m amrail.block.adder --report reports/adder.md` at commit d69db40, from `block/amrail_adder8.v` (module `amrail_adder8`, every domino cell in its footed D1 form), its testbench `block/amrail_adder8_tb.v` and the cell models `verilog/amrail.v` (built cells) and `verilog/amrail_planned.v` (planned cells).

## Icarus

Per vector: clk low (precharge), a, b, cin applied, every output rail must be 0; clk high, s_h = (a + b + cin)[7:0], s_l = ~s_h, cout_h = carry, cout_l = ~cout_h, compared with `!==` (an x or z fails).  All 2^17 (a, b, cin) once each.

| netlist | result | findings |
|---|---|---|
| block/amrail_adder8.v | 131072 of 131072 vectors right (0 wrong), 0 precharge failures, 6.5 s CPU (vvp) | 0 |

A copy with two wires crossed (tests/cases/adder/swap_two_wires.patch, applied by tests/test_adder.py) must give wrong vectors.

## Inventory

Cells of `block/amrail_adder8.v` by type; transistors per cell counted in its hand CDL (`cells/<cell>.cdl`), keepers = pfets named `MKP_*`.

| cell | layout | count | transistors each | transistors total | keepers each | keepers total |
|---|---|---|---|---|---|---|
| carry_select_d1_x4 | planned | 1 | 19 | 19 | 2 | 2 |
| g3_d1_h_x4 | planned | 2 | 16 | 32 | 1 | 2 |
| g3_d1_l_x4 | planned | 2 | 16 | 32 | 1 | 2 |
| g70_d1_c0_x4 | planned | 1 | 15 | 15 | 2 | 2 |
| g70_d1_c1_x4 | planned | 1 | 17 | 17 | 2 | 2 |
| gpk_d1_g | built | 2 | 7 | 14 | 1 | 2 |
| gpk_d1_g_x4 | planned | 6 | 7 | 42 | 1 | 6 |
| gpk_d1_k | built | 2 | 7 | 14 | 1 | 2 |
| gpk_d1_k_x4 | planned | 6 | 7 | 42 | 1 | 6 |
| gpk_d1_p | built | 2 | 9 | 18 | 1 | 2 |
| gpk_d1_p_x4 | planned | 6 | 9 | 54 | 1 | 6 |
| h4_d1_h_x4 | planned | 1 | 18 | 18 | 1 | 1 |
| h4_d1_l_x4 | planned | 1 | 18 | 18 | 1 | 1 |
| i3_d1_h_x4 | planned | 1 | 12 | 12 | 1 | 1 |
| i3_d1_l_x4 | planned | 1 | 11 | 11 | 1 | 1 |
| i4_d1_h_x4 | planned | 1 | 14 | 14 | 1 | 1 |
| i4_d1_l_x4 | planned | 1 | 13 | 13 | 1 | 1 |
| input_gate_d1_x4 | planned | 17 | 13 | 221 | 2 | 34 |
| manchester3_d1_h_s2 | planned | 2 | 20 | 40 | 3 | 6 |
| manchester3_d1_l_s2 | planned | 2 | 20 | 40 | 3 | 6 |
| manchester3or_d1_h_s2 | planned | 1 | 21 | 21 | 3 | 3 |
| manchester3or_d1_l_s2 | planned | 1 | 21 | 21 | 3 | 3 |
| or2_d1 | built | 1 | 13 | 13 | 2 | 2 |
| sum_select_d1_x4 | planned | 8 | 23 | 184 | 2 | 16 |
| tielo | built | 1 | 2 | 2 | 0 | 0 |
| **total** | | 70 | | 927 | | 110 |

Totals: 70 instances, 927 transistors, of which 110 keepers (817 without them).

Beside it, the reference paper's gate inventory (High Speed Adder Design: Constructing an 8bit Naffziger Adder, Table 2) and the amrail instances of the same function:

| Table 2 row | paper | amrail instances | amrail cells |
|---|---|---|---|
| 1of3GPK | 8 | 24 | gpk_d1_g x2, gpk_d1_g_x4 x6, gpk_d1_k x2, gpk_d1_k_x4 x6, gpk_d1_p x2, gpk_d1_p_x4 x6 |
| G3 | 4 | 4 | g3_d1_h_x4 x2, g3_d1_l_x4 x2 |
| H4 | 4 | 2 | h4_d1_h_x4 x1, h4_d1_l_x4 x1 |
| I4 | 4 | 4 | i3_d1_h_x4 x1, i3_d1_l_x4 x1, i4_d1_h_x4 x1, i4_d1_l_x4 x1 |
| H8 | 1 | - | not used: H8:5 is not needed (the carry out is carry_select_d1); G7:5 is a g3 gate on bits 5..7, counted in the G3 row |
| Manchester Carry / RC | 10 | 6 | manchester3_d1_h_s2 x2, manchester3_d1_l_s2 x2, manchester3or_d1_h_s2 x1, manchester3or_d1_l_s2 x1 |
| Sum Select | 8 | 8 | sum_select_d1_x4 x8 |
| (not in Table 2) | - | 22 | carry_select_d1_x4 x1, g70_d1_c0_x4 x1, g70_d1_c1_x4 x1, input_gate_d1_x4 x17, or2_d1 x1, tielo x1 |

Transistors: 927 here (110 of them keepers), 606 in the paper (its abstract), whose conclusion says weak keepers must still be added against charge sharing.

## Not reported yet

Cells with a hand CDL and no layout yet (planned): carry_select_d1_x4, g3_d1_h_x4, g3_d1_l_x4, g70_d1_c0_x4, g70_d1_c1_x4, gpk_d1_g_x4, gpk_d1_k_x4, gpk_d1_p_x4, h4_d1_h_x4, h4_d1_l_x4, i3_d1_h_x4, i3_d1_l_x4, i4_d1_h_x4, i4_d1_l_x4, input_gate_d1_x4, manchester3_d1_h_s2, manchester3_d1_l_s2, manchester3or_d1_h_s2, manchester3or_d1_l_s2, sum_select_d1_x4.  The adder's area is not reported until they have layouts.

## Transistor level before layout

Measured by `python -m amrail.block.adder_bench --out build/adder --data build/adder/data.json --report reports/adder.md --jobs 3` at commit d69db40 with uncommitted changes in the work tree; this section written from its data by `python -m amrail.block.adder_bench --out build/adder --report reports/adder.md --from-data build/adder/data.json` at commit fe6390e: the netlist `amrail_adder8.spice` (written by `amrail.block.adder_spice` from `block/amrail_adder8.v` and `cells/*.cdl`, sha256 3caaa1225b51) in ngspice, one thread per run.

The bench (`amrail.block.adder_bench`): the hand CDL of every cell with the diffusion the cell engine draws; no layout, no extracted wiring.  Wire: 2.089 fF per input pin on every net (15.34 um of met2 at 0.1362 fF/um, the sky130hs platform's signal-wire figure; 15.34 um is a third of the side of a 46.0 um square holding 927 transistors at 1.598 um^2 each, the built domino cells' LEF area per transistor, at 70% utilisation: a stated guess, not an extraction).  Each output rail drives 4 `amrail__inv_1` (hand CDL).  clk and the inputs: 50 ps ramps from ideal sources (no clock tree); the inputs change a quarter of the precharge after clk falls.  Largest time step 10 ps.  FO4: the third of five `amrail__inv_1` (hand CDL), each driving four, in the same run on its own supply; the mean of its rise and fall delays.

Judged per step on all 110 rails that domino cells drive: every rail below 0.1 VDD at the end of precharge; a high rail above 0.9 VDD at the end of evaluate; a low rail never above 0.1 VDD in evaluate.  Delay: clk 50 % rise to the last output rail's 50 % rise.  Precharge: clk 50 % fall to the last high rail below 0.1 VDD.  Energy per add: VPWR's charge x VDD from clk's rise to the next rise (evaluate and the precharge after it), the clock's beside it (its source's signed charge x VDD from its rise to its fall); the inputs' ideal sources are not counted.

### Vectors

Chosen by `amrail.block.adder_vectors` (its docstring states each method):

| group | steps |
|---|---|
| longest carry | 0: a=0xFF b=0x00 cin=0; 1: a=0x00 b=0xFF cin=0; 2: a=0xFF b=0x00 cin=1; 3: a=0x00 b=0xFF cin=1 |
| charge sharing | 4: a=0x0F b=0x0F cin=0; 5: a=0x0F b=0x00 cin=0; 6: a=0x08 b=0x08 cin=0; 7: a=0x09 b=0x07 cin=0; 8: a=0x00 b=0x00 cin=0; 9: a=0x00 b=0x00 cin=0; 10: a=0x00 b=0x00 cin=1; 11: a=0x00 b=0x00 cin=0; 12: a=0x01 b=0x01 cin=0; 13: a=0x00 b=0x00 cin=0; 14: a=0x02 b=0x02 cin=0; 15: a=0x0F b=0x01 cin=0; 16: a=0x07 b=0x01 cin=0; 17: a=0x08 b=0x00 cin=0; 18: a=0x08 b=0x08 cin=0; 19: a=0x00 b=0x00 cin=0; 20: a=0x10 b=0x10 cin=0; 21: a=0x00 b=0x00 cin=0; 22: a=0x20 b=0x20 cin=0; 23: a=0x0F b=0x01 cin=0; 24: a=0x07 b=0x00 cin=0; 25: a=0x0F b=0x01 cin=0; 26: a=0x17 b=0x00 cin=0; 27: a=0x08 b=0x00 cin=0; 28: a=0x18 b=0x08 cin=0 |
| most rails toggled | 29: a=0x00 b=0x00 cin=0; 30: a=0xFF b=0xFF cin=1; 31: a=0x00 b=0x00 cin=0 |

Most rails toggled: a=0x00 b=0x00 cin=0 and its complement change 102 of the 110 domino rails.

Charge sharing, the worst pair of each H4 and Manchester output over the codes the instance sees in the adder (the method's droop as a share of VDD; 0 where no pair droops by the method):

| instance | output | codes seen | previous vector | vector | method's droop |
|---|---|---|---|---|---|
| u_h41_h | h4_h | 256 | a=0x0F b=0x0F cin=0 | a=0x0F b=0x00 cin=0 | 0.330 |
| u_h41_l | h4_l | 256 | a=0x08 b=0x08 cin=0 | a=0x09 b=0x07 cin=0 | 0.647 |
| u_mc1_h | c0_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_h | c1_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_h | c2_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_l | c0_l | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=1 | 0.000 |
| u_mc1_l | c1_l | 18 | a=0x00 b=0x00 cin=0 | a=0x01 b=0x01 cin=0 | 0.000 |
| u_mc1_l | c2_l | 18 | a=0x00 b=0x00 cin=0 | a=0x02 b=0x02 cin=0 | 0.000 |
| u_mc2c0_h | c0_h | 54 | a=0x0F b=0x01 cin=0 | a=0x07 b=0x01 cin=0 | 0.231 |
| u_mc2c0_h | c1_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c0_h | c2_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c0_l | c0_l | 54 | a=0x08 b=0x00 cin=0 | a=0x08 b=0x08 cin=0 | 0.231 |
| u_mc2c0_l | c1_l | 54 | a=0x00 b=0x00 cin=0 | a=0x10 b=0x10 cin=0 | 0.000 |
| u_mc2c0_l | c2_l | 54 | a=0x00 b=0x00 cin=0 | a=0x20 b=0x20 cin=0 | 0.000 |
| u_mc2c1_h | c0_h | 108 | a=0x0F b=0x01 cin=0 | a=0x07 b=0x00 cin=0 | 0.387 |
| u_mc2c1_h | c1_h | 108 | a=0x0F b=0x01 cin=0 | a=0x17 b=0x00 cin=0 | 0.101 |
| u_mc2c1_h | c2_h | 108 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c1_l | c0_l | 108 | a=0x08 b=0x00 cin=0 | a=0x08 b=0x08 cin=0 | 0.375 |
| u_mc2c1_l | c1_l | 108 | a=0x08 b=0x00 cin=0 | a=0x18 b=0x08 cin=0 | 0.090 |
| u_mc2c1_l | c2_l | 108 | a=0x00 b=0x00 cin=0 | a=0x20 b=0x20 cin=0 | 0.000 |

### Loads and drives

The load on every domino output (`amrail.block.adder_loads`, computed by this command): the gate capacitance of the input pins it drives (ngspice at tt: nfet 1.257 fF/um, pfet 1.097 fF/um of W at L 0.15 um, times the widths of the devices each pin gates, of the cell the netlist uses) and the wire estimate above; h = C_load / C_inverter, the gate of the output inverter (x1 widths; with its pfet x4 for the x4 variant, x2 for s2).  The rule (docs/domino.md, "Sizing for the load"): the x4 variant where h at x1 is above 4, applied again until no cell changes; the pass chains (the Manchester cells) take s2 whatever their load.

| instance | output | net | input pins | C pins (fF) | C wire (fF) | C load (fF) | C inverter x1 (fF) | h at x1 | cell by the rule (why) | h there |
|---|---|---|---|---|---|---|---|---|---|---|
| u_in_cin | y_h | Cin_h | 10 | 13.83 | 20.89 | 34.72 | 1.45 | 24.0 | input_gate_d1_x4 (h > 4 at x1) | 8.2 |
| u_in_cin | y_l | Cin_l | 10 | 13.83 | 20.89 | 34.72 | 1.45 | 24.0 | input_gate_d1_x4 (h > 4 at x1) | 8.2 |
| u_in_a1 | y_h | A1_h | 5 | 6.29 | 10.45 | 16.73 | 1.45 | 11.5 | input_gate_d1_x4 (h > 4 at x1) | 4.0 |
| u_in_a1 | y_l | A1_l | 5 | 6.29 | 10.45 | 16.73 | 1.45 | 11.5 | input_gate_d1_x4 (h > 4 at x1) | 4.0 |
| u_in_a2 | y_h | A2_h | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_a2 | y_l | A2_l | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_a3 | y_h | A3_h | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_a3 | y_l | A3_l | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_a4 | y_h | A4_h | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_a4 | y_l | A4_l | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_a5 | y_h | A5_h | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_a5 | y_l | A5_l | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_a6 | y_h | A6_h | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_a6 | y_l | A6_l | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_a7 | y_h | A7_h | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_a7 | y_l | A7_l | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_a8 | y_h | A8_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | input_gate_d1_x4 (h > 4 at x1) | 1.6 |
| u_in_a8 | y_l | A8_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | input_gate_d1_x4 (h > 4 at x1) | 1.6 |
| u_in_b1 | y_h | B1_h | 5 | 6.29 | 10.45 | 16.73 | 1.45 | 11.5 | input_gate_d1_x4 (h > 4 at x1) | 4.0 |
| u_in_b1 | y_l | B1_l | 5 | 6.29 | 10.45 | 16.73 | 1.45 | 11.5 | input_gate_d1_x4 (h > 4 at x1) | 4.0 |
| u_in_b2 | y_h | B2_h | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_b2 | y_l | B2_l | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_b3 | y_h | B3_h | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_b3 | y_l | B3_l | 5 | 8.80 | 10.45 | 19.25 | 1.45 | 13.3 | input_gate_d1_x4 (h > 4 at x1) | 4.6 |
| u_in_b4 | y_h | B4_h | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_b4 | y_l | B4_l | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_b5 | y_h | B5_h | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_b5 | y_l | B5_l | 4 | 5.03 | 8.36 | 13.39 | 1.45 | 9.2 | input_gate_d1_x4 (h > 4 at x1) | 3.2 |
| u_in_b6 | y_h | B6_h | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_b6 | y_l | B6_l | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_b7 | y_h | B7_h | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_b7 | y_l | B7_l | 4 | 6.29 | 8.36 | 14.64 | 1.45 | 10.1 | input_gate_d1_x4 (h > 4 at x1) | 3.5 |
| u_in_b8 | y_h | B8_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | input_gate_d1_x4 (h > 4 at x1) | 1.6 |
| u_in_b8 | y_l | B8_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | input_gate_d1_x4 (h > 4 at x1) | 1.6 |
| u_gpk1_g | g | GPK1_g | 2 | 5.03 | 4.18 | 9.21 | 1.45 | 6.4 | gpk_d1_g_x4 (h > 4 at x1) | 2.2 |
| u_gpk1_p | p | GPK1_p | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_p_x4 (h > 4 at x1) | 3.3 |
| u_gpk1_k | k | GPK1_k | 2 | 5.03 | 4.18 | 9.21 | 1.45 | 6.4 | gpk_d1_k_x4 (h > 4 at x1) | 2.2 |
| u_gpk2_g | g | GPK2_g | 2 | 5.03 | 4.18 | 9.21 | 1.45 | 6.4 | gpk_d1_g_x4 (h > 4 at x1) | 2.2 |
| u_gpk2_p | p | GPK2_p | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_p_x4 (h > 4 at x1) | 3.3 |
| u_gpk2_k | k | GPK2_k | 2 | 5.03 | 4.18 | 9.21 | 1.45 | 6.4 | gpk_d1_k_x4 (h > 4 at x1) | 2.2 |
| u_gpk3_g | g | GPK3_g | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_g (h <= 4) | 3.2 |
| u_gpk3_p | p | GPK3_p | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_p (h <= 4) | 3.2 |
| u_gpk3_k | k | GPK3_k | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_k (h <= 4) | 3.2 |
| u_gpk4_g | g | GPK4_g | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_g_x4 (h > 4 at x1) | 3.3 |
| u_gpk4_p | p | GPK4_p | 5 | 12.57 | 10.45 | 23.02 | 1.45 | 15.9 | gpk_d1_p_x4 (h > 4 at x1) | 5.5 |
| u_gpk4_k | k | GPK4_k | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_k_x4 (h > 4 at x1) | 3.3 |
| u_gpk5_g | g | GPK5_g | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_g_x4 (h > 4 at x1) | 3.3 |
| u_gpk5_p | p | GPK5_p | 5 | 12.57 | 10.45 | 23.02 | 1.45 | 15.9 | gpk_d1_p_x4 (h > 4 at x1) | 5.5 |
| u_gpk5_k | k | GPK5_k | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_k_x4 (h > 4 at x1) | 3.3 |
| u_gpk6_g | g | GPK6_g | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_g_x4 (h > 4 at x1) | 3.3 |
| u_gpk6_p | p | GPK6_p | 5 | 12.57 | 10.45 | 23.02 | 1.45 | 15.9 | gpk_d1_p_x4 (h > 4 at x1) | 5.5 |
| u_gpk6_k | k | GPK6_k | 3 | 7.54 | 6.27 | 13.81 | 1.45 | 9.5 | gpk_d1_k_x4 (h > 4 at x1) | 3.3 |
| u_gpk7_g | g | GPK7_g | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_g (h <= 4) | 3.2 |
| u_gpk7_p | p | GPK7_p | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_p (h <= 4) | 3.2 |
| u_gpk7_k | k | GPK7_k | 1 | 2.51 | 2.09 | 4.60 | 1.45 | 3.2 | gpk_d1_k (h <= 4) | 3.2 |
| u_gpk8_g | g | GPK8_g | 2 | 3.77 | 4.18 | 7.95 | 1.45 | 5.5 | gpk_d1_g_x4 (h > 4 at x1) | 1.9 |
| u_gpk8_p | p | GPK8_p | 2 | 5.03 | 4.18 | 9.21 | 1.45 | 6.4 | gpk_d1_p_x4 (h > 4 at x1) | 2.2 |
| u_gpk8_k | k | GPK8_k | 2 | 3.77 | 4.18 | 7.95 | 1.45 | 5.5 | gpk_d1_k_x4 (h > 4 at x1) | 1.9 |
| u_g31_h | g3_h | G31_h | 4 | 7.54 | 8.36 | 15.90 | 1.45 | 11.0 | g3_d1_h_x4 (h > 4 at x1) | 3.8 |
| u_g31_l | g3_l | G31_l | 4 | 7.54 | 8.36 | 15.90 | 1.45 | 11.0 | g3_d1_l_x4 (h > 4 at x1) | 3.8 |
| u_h41_h | h4_h | H41_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | h4_d1_h_x4 (h > 4 at x1) | 1.6 |
| u_h41_l | h4_l | H41_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | h4_d1_l_x4 (h > 4 at x1) | 1.6 |
| u_i31_h | i3_h | I31_h | 3 | 5.03 | 6.27 | 11.30 | 1.45 | 7.8 | i3_d1_h_x4 (h > 4 at x1) | 2.7 |
| u_i31_l | i3_l | I31_l | 3 | 5.03 | 6.27 | 11.30 | 1.45 | 7.8 | i3_d1_l_x4 (h > 4 at x1) | 2.7 |
| u_g75_h | g3_h | G75_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g3_d1_h_x4 (h > 4 at x1) | 1.6 |
| u_g75_l | g3_l | G75_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g3_d1_l_x4 (h > 4 at x1) | 1.6 |
| u_i85_h | i4_h | I85_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | i4_d1_h_x4 (h > 4 at x1) | 1.6 |
| u_i85_l | i4_l | I85_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | i4_d1_l_x4 (h > 4 at x1) | 1.6 |
| u_g70_c0 | c0_h | G7_0c0_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g70_d1_c0_x4 (h > 4 at x1) | 1.6 |
| u_g70_c0 | c0_l | G7_0c0_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g70_d1_c0_x4 (h > 4 at x1) | 1.6 |
| u_g70_c1 | c1_h | G7_0c1_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g70_d1_c1_x4 (h > 4 at x1) | 1.6 |
| u_g70_c1 | c1_l | G7_0c1_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | g70_d1_c1_x4 (h > 4 at x1) | 1.6 |
| u_g30_c1 | y_h | G3_0c1_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | or2_d1 (h <= 4) | 2.3 |
| u_g30_c1 | y_l | G3_0c1_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | or2_d1 (h <= 4) | 2.3 |
| u_mc1_h | c0_h | G0_0_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_h_s2 (chain) | 2.8 |
| u_mc1_h | c1_h | G1_0_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_h_s2 (chain) | 2.8 |
| u_mc1_h | c2_h | G2_0_h | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_h_s2 (chain) | 2.8 |
| u_mc1_l | c0_l | G0_0_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_l_s2 (chain) | 2.8 |
| u_mc1_l | c1_l | G1_0_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_l_s2 (chain) | 2.8 |
| u_mc1_l | c2_l | G2_0_l | 2 | 2.51 | 4.18 | 6.69 | 1.45 | 4.6 | manchester3_d1_l_s2 (chain) | 2.8 |
| u_mc2c0_h | c0_h | G4_0c0_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_h_s2 (chain) | 1.4 |
| u_mc2c0_h | c1_h | G5_0c0_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_h_s2 (chain) | 1.4 |
| u_mc2c0_h | c2_h | G6_0c0_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_h_s2 (chain) | 1.4 |
| u_mc2c0_l | c0_l | G4_0c0_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_l_s2 (chain) | 1.4 |
| u_mc2c0_l | c1_l | G5_0c0_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_l_s2 (chain) | 1.4 |
| u_mc2c0_l | c2_l | G6_0c0_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3_d1_l_s2 (chain) | 1.4 |
| u_mc2c1_h | c0_h | G4_0c1_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_h_s2 (chain) | 1.4 |
| u_mc2c1_h | c1_h | G5_0c1_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_h_s2 (chain) | 1.4 |
| u_mc2c1_h | c2_h | G6_0c1_h | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_h_s2 (chain) | 1.4 |
| u_mc2c1_l | c0_l | G4_0c1_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_l_s2 (chain) | 1.4 |
| u_mc2c1_l | c1_l | G5_0c1_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_l_s2 (chain) | 1.4 |
| u_mc2c1_l | c2_l | G6_0c1_l | 1 | 1.26 | 2.09 | 3.35 | 1.45 | 2.3 | manchester3or_d1_l_s2 (chain) | 1.4 |
| u_sum1 | s_h | s_h_0 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum1 | s_l | s_l_0 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum2 | s_h | s_h_1 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum2 | s_l | s_l_1 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum3 | s_h | s_h_2 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum3 | s_l | s_l_2 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum4 | s_h | s_h_3 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum4 | s_l | s_l_3 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum5 | s_h | s_h_4 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum5 | s_l | s_l_4 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum6 | s_h | s_h_5 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum6 | s_l | s_l_5 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum7 | s_h | s_h_6 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum7 | s_l | s_l_6 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum8 | s_h | s_h_7 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_sum8 | s_l | s_l_7 | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | sum_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_cout | co_h | cout_h | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | carry_select_d1_x4 (h > 4 at x1) | 1.9 |
| u_cout | co_l | cout_l | 4 | 5.86 | 2.09 | 7.95 | 1.45 | 5.5 | carry_select_d1_x4 (h > 4 at x1) | 1.9 |

### Results

| corner | period (ns) | steps right | worst delay (ps) | FO4 (ps) | delay (FO4) | worst vector | precharge (ps) | energy per add (pJ): VPWR + clock | shortest period (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4 | 32 of 32 | 579 | 75 | 7.7 | a=0x00 b=0xFF cin=0 (s_h_6) | 492 | 4.774 + 1.857 = 6.630 | 1.47 |
| ss_100C_1v60 | 6 | 32 of 32 | 928 | 110 | 8.4 | a=0x00 b=0xFF cin=0 (s_h_6) | 800 | 3.853 + 1.445 = 5.297 | 2.25 |

#### Every step at tt_025C_1v80 (period 4 ns, 221 CPU s)

| step | vector | group | delay (ps) | last rail | precharge (ps) | energy VPWR (pJ) | clock (pJ) | findings |
|---|---|---|---|---|---|---|---|---|
| 0 | a=0xFF b=0x00 cin=0 | longest carry | 574 | s_h_6 | 490 | 4.818 | 1.856 | none |
| 1 | a=0x00 b=0xFF cin=0 | longest carry | 579 | s_h_6 | 490 | 4.833 | 1.855 | none |
| 2 | a=0xFF b=0x00 cin=1 | longest carry | 555 | s_l_6 | 490 | 4.832 | 1.857 | none |
| 3 | a=0x00 b=0xFF cin=1 | longest carry | 559 | s_l_6 | 489 | 4.818 | 1.855 | none |
| 4 | a=0x0F b=0x0F cin=0 | charge sharing | 400 | s_h_2 | 492 | 4.830 | 1.856 | none |
| 5 | a=0x0F b=0x00 cin=0 | charge sharing | 480 | s_h_2 | 490 | 4.782 | 1.860 | none |
| 6 | a=0x08 b=0x08 cin=0 | charge sharing | 412 | s_l_2 | 489 | 4.734 | 1.856 | none |
| 7 | a=0x09 b=0x07 cin=0 | charge sharing | 513 | s_h_4 | 492 | 4.859 | 1.858 | none |
| 8 | a=0x00 b=0x00 cin=0 | charge sharing | 418 | s_l_2 | 489 | 4.737 | 1.858 | none |
| 9 | a=0x00 b=0x00 cin=0 | charge sharing | 414 | s_l_2 | 489 | 4.722 | 1.852 | none |
| 10 | a=0x00 b=0x00 cin=1 | charge sharing | 447 | s_l_3 | 491 | 4.740 | 1.855 | none |
| 11 | a=0x00 b=0x00 cin=0 | charge sharing | 412 | s_l_2 | 489 | 4.721 | 1.857 | none |
| 12 | a=0x01 b=0x01 cin=0 | charge sharing | 407 | s_l_4 | 490 | 4.743 | 1.855 | none |
| 13 | a=0x00 b=0x00 cin=0 | charge sharing | 415 | s_l_2 | 489 | 4.727 | 1.857 | none |
| 14 | a=0x02 b=0x02 cin=0 | charge sharing | 406 | s_l_6 | 490 | 4.780 | 1.856 | none |
| 15 | a=0x0F b=0x01 cin=0 | charge sharing | 513 | s_h_4 | 492 | 4.847 | 1.858 | none |
| 16 | a=0x07 b=0x01 cin=0 | charge sharing | 444 | s_h_3 | 491 | 4.739 | 1.859 | none |
| 17 | a=0x08 b=0x00 cin=0 | charge sharing | 446 | s_l_4 | 489 | 4.749 | 1.857 | none |
| 18 | a=0x08 b=0x08 cin=0 | charge sharing | 414 | s_l_2 | 489 | 4.736 | 1.854 | none |
| 19 | a=0x00 b=0x00 cin=0 | charge sharing | 414 | s_l_2 | 489 | 4.723 | 1.858 | none |
| 20 | a=0x10 b=0x10 cin=0 | charge sharing | 414 | s_l_2 | 490 | 4.753 | 1.855 | none |
| 21 | a=0x00 b=0x00 cin=0 | charge sharing | 414 | s_l_2 | 489 | 4.725 | 1.858 | none |
| 22 | a=0x20 b=0x20 cin=0 | charge sharing | 420 | s_l_7 | 490 | 4.772 | 1.856 | none |
| 23 | a=0x0F b=0x01 cin=0 | charge sharing | 525 | s_h_4 | 492 | 4.857 | 1.859 | none |
| 24 | a=0x07 b=0x00 cin=0 | charge sharing | 480 | s_h_2 | 490 | 4.718 | 1.859 | none |
| 25 | a=0x0F b=0x01 cin=0 | charge sharing | 534 | s_h_4 | 492 | 4.852 | 1.856 | none |
| 26 | a=0x17 b=0x00 cin=0 | charge sharing | 479 | s_h_2 | 490 | 4.766 | 1.859 | none |
| 27 | a=0x08 b=0x00 cin=0 | charge sharing | 446 | s_l_4 | 489 | 4.748 | 1.856 | none |
| 28 | a=0x18 b=0x08 cin=0 | charge sharing | 432 | s_h_5 | 489 | 4.771 | 1.854 | none |
| 29 | a=0x00 b=0x00 cin=0 | most rails toggled | 414 | s_l_2 | 489 | 4.718 | 1.859 | none |
| 30 | a=0xFF b=0xFF cin=1 | most rails toggled | 429 | s_h_3 | 489 | 4.880 | 1.856 | none |
| 31 | a=0x00 b=0x00 cin=0 | most rails toggled | 412 | s_l_2 | 489 | 4.737 | 1.856 | none |

#### Every step at ss_100C_1v60 (period 6 ns, 387 CPU s)

| step | vector | group | delay (ps) | last rail | precharge (ps) | energy VPWR (pJ) | clock (pJ) | findings |
|---|---|---|---|---|---|---|---|---|
| 0 | a=0xFF b=0x00 cin=0 | longest carry | 918 | s_h_6 | 797 | 3.893 | 1.445 | none |
| 1 | a=0x00 b=0xFF cin=0 | longest carry | 928 | s_h_6 | 797 | 3.902 | 1.443 | none |
| 2 | a=0xFF b=0x00 cin=1 | longest carry | 890 | s_l_6 | 797 | 3.903 | 1.444 | none |
| 3 | a=0x00 b=0xFF cin=1 | longest carry | 895 | s_l_6 | 798 | 3.889 | 1.443 | none |
| 4 | a=0x0F b=0x0F cin=0 | charge sharing | 615 | s_h_2 | 799 | 3.899 | 1.444 | none |
| 5 | a=0x0F b=0x00 cin=0 | charge sharing | 749 | s_h_2 | 797 | 3.859 | 1.447 | none |
| 6 | a=0x08 b=0x08 cin=0 | charge sharing | 634 | s_l_2 | 796 | 3.822 | 1.444 | none |
| 7 | a=0x09 b=0x07 cin=0 | charge sharing | 817 | s_h_4 | 799 | 3.924 | 1.446 | none |
| 8 | a=0x00 b=0x00 cin=0 | charge sharing | 642 | s_l_2 | 796 | 3.821 | 1.446 | none |
| 9 | a=0x00 b=0x00 cin=0 | charge sharing | 638 | s_l_2 | 795 | 3.810 | 1.441 | none |
| 10 | a=0x00 b=0x00 cin=1 | charge sharing | 695 | s_l_3 | 799 | 3.824 | 1.444 | none |
| 11 | a=0x00 b=0x00 cin=0 | charge sharing | 635 | s_l_2 | 796 | 3.809 | 1.445 | none |
| 12 | a=0x01 b=0x01 cin=0 | charge sharing | 635 | s_l_4 | 797 | 3.826 | 1.444 | none |
| 13 | a=0x00 b=0x00 cin=0 | charge sharing | 639 | s_l_2 | 796 | 3.813 | 1.445 | none |
| 14 | a=0x02 b=0x02 cin=0 | charge sharing | 631 | s_l_4 | 797 | 3.859 | 1.444 | none |
| 15 | a=0x0F b=0x01 cin=0 | charge sharing | 817 | s_h_4 | 800 | 3.913 | 1.446 | none |
| 16 | a=0x07 b=0x01 cin=0 | charge sharing | 714 | s_h_3 | 798 | 3.825 | 1.446 | none |
| 17 | a=0x08 b=0x00 cin=0 | charge sharing | 694 | s_l_4 | 796 | 3.830 | 1.444 | none |
| 18 | a=0x08 b=0x08 cin=0 | charge sharing | 638 | s_l_2 | 796 | 3.823 | 1.443 | none |
| 19 | a=0x00 b=0x00 cin=0 | charge sharing | 637 | s_l_2 | 796 | 3.810 | 1.446 | none |
| 20 | a=0x10 b=0x10 cin=0 | charge sharing | 638 | s_l_2 | 796 | 3.835 | 1.444 | none |
| 21 | a=0x00 b=0x00 cin=0 | charge sharing | 638 | s_l_2 | 796 | 3.812 | 1.446 | none |
| 22 | a=0x20 b=0x20 cin=0 | charge sharing | 664 | s_l_7 | 796 | 3.852 | 1.444 | none |
| 23 | a=0x0F b=0x01 cin=0 | charge sharing | 837 | s_h_4 | 800 | 3.921 | 1.446 | none |
| 24 | a=0x07 b=0x00 cin=0 | charge sharing | 748 | s_h_2 | 797 | 3.808 | 1.446 | none |
| 25 | a=0x0F b=0x01 cin=0 | charge sharing | 854 | s_h_4 | 800 | 3.916 | 1.444 | none |
| 26 | a=0x17 b=0x00 cin=0 | charge sharing | 748 | s_h_2 | 797 | 3.846 | 1.446 | none |
| 27 | a=0x08 b=0x00 cin=0 | charge sharing | 695 | s_l_4 | 796 | 3.829 | 1.444 | none |
| 28 | a=0x18 b=0x08 cin=0 | charge sharing | 670 | s_h_5 | 796 | 3.850 | 1.443 | none |
| 29 | a=0x00 b=0x00 cin=0 | most rails toggled | 637 | s_l_2 | 795 | 3.808 | 1.446 | none |
| 30 | a=0xFF b=0xFF cin=1 | most rails toggled | 668 | s_h_3 | 796 | 3.940 | 1.444 | none |
| 31 | a=0x00 b=0x00 cin=0 | most rails toggled | 634 | s_l_2 | 796 | 3.823 | 1.444 | none |

### The critical path

At tt_025C_1v80, step 1 (a=0x00 b=0xFF cin=0): each instance on the path, the rail it drives and its 50 % arrival after clk's 50 % rise (from each rail back to the latest high input rail of its driver):

| instance | cell | rail | arrival (ps) | stage (ps) | stage (FO4) |
|---|---|---|---|---|---|
| u_in_a2 | input_gate_d1_x4 | A2_l | 85 | 85 | 1.1 |
| u_g31_l | g3_d1_l_x4 | G31_l | 255 | 171 | 2.3 |
| u_mc2c0_l | manchester3_d1_l_s2 | G6_0c0_l | 446 | 191 | 2.5 |
| u_sum7 | sum_select_d1_x4 | s_h_6 | 579 | 134 | 1.8 |

At ss_100C_1v60, step 1 (a=0x00 b=0xFF cin=0): each instance on the path, the rail it drives and its 50 % arrival after clk's 50 % rise (from each rail back to the latest high input rail of its driver):

| instance | cell | rail | arrival (ps) | stage (ps) | stage (FO4) |
|---|---|---|---|---|---|
| u_in_a2 | input_gate_d1_x4 | A2_l | 122 | 122 | 1.1 |
| u_g31_l | g3_d1_l_x4 | G31_l | 394 | 272 | 2.5 |
| u_mc2c0_l | manchester3_d1_l_s2 | G6_0c0_l | 708 | 314 | 2.9 |
| u_sum7 | sum_select_d1_x4 | s_h_6 | 928 | 220 | 2.0 |

### Random draw (a score, not a gate)

24 vectors drawn with seed 2026 (`amrail.block.adder_vectors`).

| corner | right | worst delay (ps) | delay (FO4) | energy per add, mean (pJ): VPWR + clock |
|---|---|---|---|---|
| tt_025C_1v80 | 24 of 24 | 594 | 7.9 | 4.837 + 1.858 = 6.695 |
| ss_100C_1v60 | 24 of 24 | 953 | 8.7 | 3.906 + 1.446 = 5.351 |

### Shortest period

Bisection over 5 rounds from 1 ns to the run period, on the gate's whole sequence (a period passes when every step does; clk high half the period):

- tt_025C_1v80: 1.47 ns (681 MHz); tried 2.5 ns pass, 1.75 ns pass, 1.375 ns fail, 1.562 ns pass, 1.469 ns pass
- ss_100C_1v60: 2.25 ns (444 MHz); tried 3.5 ns pass, 2.25 ns pass, 1.625 ns fail, 1.938 ns fail, 2.094 ns fail

### Beside it

| adder | transistors | delay at tt_025C_1v80 | in FO4 | clock |
|---|---|---|---|---|
| amrail_adder8 (this run) | 927 | 579 ps | 7.7 | shortest period 1.47 ns |
| the paper (High Speed Adder Design: Constructing an 8bit Naffziger Adder, abstract) | 606 | - | about 10 | 150 MHz |
| sky130_fd_sc_hs `a + b + cin` (Yosys with the platform's synthesis script; OpenSTA, hs Liberty) | 386 | 1546 ps (b[0] -> cout) | 20.6 | static |

The hs adder: 39 cells (sky130_fd_sc_hs__a21oi_1 x1, sky130_fd_sc_hs__fa_1 x4, sky130_fd_sc_hs__ha_1 x13, sky130_fd_sc_hs__inv_1 x10, sky130_fd_sc_hs__nand2_1 x1, sky130_fd_sc_hs__nand2b_1 x1, sky130_fd_sc_hs__nor2_1 x3, sky130_fd_sc_hs__nor3_1 x3, sky130_fd_sc_hs__o211ai_1 x1, sky130_fd_sc_hs__or2_1 x1, sky130_fd_sc_hs__or4b_1 x1), 455.5 um^2 of cell area (the hs Liberty), 386 transistors (Magic extraction of the platform's hs GDS: the kit holds no hs CDL), load 7.83 fF per output (four amrail inv_1 A pins, the tt Liberty), the same wire estimate (2.089 fF per input pin, set_load on each net), input transition 50 ps; OpenSTA at tt_025C_1v80: 1546 ps (the platform ships no hs Liberty at ss_100C_1v60); Icarus on models written from the hs Liberty functions: 131072 of 131072 vectors right.  Run by `amrail.block.hs_adder` from this command; before layout, as the amrail figure.

### Before and after

Before: `make adder` at commit bb8e65d (reports/adder.md at commit f8f73e7): 80 instances, 1067 transistors, every cell x1.  After: this run.

| corner | before: worst delay (ps) | before (FO4) | after: worst delay (ps) | after (FO4) | after: vector (last rail) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1308 | 17.4 | 579 | 7.7 | a=0x00 b=0xFF cin=0 (s_h_6) |
| ss_100C_1v60 | 2053 | 18.7 | 928 | 8.4 | a=0x00 b=0xFF cin=0 (s_h_6) |

Before, the path at tt_025C_1v80 (a=0xFF b=0x00 cin=1, last rail s_l_6):

| instance | cell | stage (ps) | stage (FO4) |
|---|---|---|---|
| u_in_cin | input_gate_d1 | 352 | 4.7 |
| u_i41_h | i4_d1_h | 312 | 4.2 |
| u_g30_c1 | or2_d1 | 140 | 1.9 |
| u_mc2c1_h | manchester3_d1_h | 289 | 3.9 |
| u_sum7 | sum_select_d1 | 214 | 2.9 |

Before, the path at ss_100C_1v60 (a=0xFF b=0x00 cin=1, last rail s_l_6):

| instance | cell | stage (ps) | stage (FO4) |
|---|---|---|---|
| u_in_cin | input_gate_d1 | 469 | 4.3 |
| u_i41_h | i4_d1_h | 524 | 4.8 |
| u_g30_c1 | or2_d1 | 217 | 2.0 |
| u_mc2c1_h | manchester3_d1_h | 499 | 4.5 |
| u_sum7 | sum_select_d1 | 344 | 3.1 |

Transistors: 927 after (110 of them keepers), 1067 before (128 keepers); counted in the hand CDL of every instance's cell.
Cell area from site counts (`reports/engine.md`, sites x 0.48 um x 3.33 um): 1149.2 um^2 for the 47 of 69 instances whose cell the engine has built; the others have no site count yet (their cells do not route or are not built), so the adder's area is not reported whole.

### The targets

At most 9 FO4 at tt before layout (a benchmark, not a timed test: half of the first netlist's figure): 7.7 FO4 measured, met.

At most 5 FO4 at tt before layout (a benchmark, not a timed test): 7.7 FO4 measured, not met (unmet.toml).

