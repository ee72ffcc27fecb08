# The 8-bit adder: Icarus and inventory

Written by `python -m amrail.block.adder --report reports/adder.md` at commit bb8e65d, from `block/amrail_adder8.v` (module `amrail_adder8`, every domino cell in its footed D1 form), its testbench `block/amrail_adder8_tb.v` and the cell models `verilog/amrail.v` (built cells) and `verilog/amrail_planned.v` (planned cells).

## Icarus

Per vector: clk low (precharge), a, b, cin applied, every output rail must be 0; clk high, s_h = (a + b + cin)[7:0], s_l = ~s_h, cout_h = carry, cout_l = ~cout_h, compared with `!==` (an x or z fails).  All 2^17 (a, b, cin) once each.

| netlist | result | findings |
|---|---|---|
| block/amrail_adder8.v | 131072 of 131072 vectors right (0 wrong), 0 precharge failures, 6.6 s CPU (vvp) | 0 |

A copy with two wires crossed (tests/cases/adder/swap_two_wires.patch, applied by tests/test_adder.py) must give wrong vectors.

## Inventory

Cells of `block/amrail_adder8.v` by type; transistors per cell counted in its hand CDL (`cells/<cell>.cdl`), keepers = pfets named `MKP_*`.

| cell | layout | count | transistors each | transistors total | keepers each | keepers total |
|---|---|---|---|---|---|---|
| and2_d1 | built | 4 | 13 | 52 | 2 | 8 |
| ao21_d1 | built | 2 | 15 | 30 | 2 | 4 |
| g3_d1_h | planned | 2 | 16 | 32 | 1 | 2 |
| g3_d1_l | planned | 2 | 16 | 32 | 1 | 2 |
| g70_d1_c0 | planned | 1 | 15 | 15 | 2 | 2 |
| g70_d1_c1 | planned | 1 | 17 | 17 | 2 | 2 |
| gpk_d1_g | built | 8 | 7 | 56 | 1 | 8 |
| gpk_d1_k | built | 8 | 7 | 56 | 1 | 8 |
| gpk_d1_p | built | 8 | 9 | 72 | 1 | 8 |
| h4_d1_h | planned | 2 | 18 | 36 | 1 | 2 |
| h4_d1_l | planned | 2 | 18 | 36 | 1 | 2 |
| i4_d1_h | planned | 2 | 14 | 28 | 1 | 2 |
| i4_d1_l | planned | 2 | 13 | 26 | 1 | 2 |
| input_gate_d1 | planned | 17 | 13 | 221 | 2 | 34 |
| manchester3_d1_h | planned | 3 | 20 | 60 | 3 | 9 |
| manchester3_d1_l | planned | 3 | 20 | 60 | 3 | 9 |
| or2_d1 | built | 4 | 13 | 52 | 2 | 8 |
| sum_select_d1 | planned | 8 | 23 | 184 | 2 | 16 |
| tielo | built | 1 | 2 | 2 | 0 | 0 |
| **total** | | 80 | | 1067 | | 128 |

Totals: 80 instances, 1067 transistors, of which 128 keepers (939 without them).

Beside it, the reference paper's gate inventory (High Speed Adder Design: Constructing an 8bit Naffziger Adder, Table 2) and the amrail instances of the same function:

| Table 2 row | paper | amrail instances | amrail cells |
|---|---|---|---|
| 1of3GPK | 8 | 24 | gpk_d1_g x8, gpk_d1_k x8, gpk_d1_p x8 |
| G3 | 4 | 4 | g3_d1_h x2, g3_d1_l x2 |
| H4 | 4 | 4 | h4_d1_h x2, h4_d1_l x2 |
| I4 | 4 | 4 | i4_d1_h x2, i4_d1_l x2 |
| H8 | 1 | - | the g3 and h4 gates on bits 5..8 (G7:5, H8:5), counted in the G3 and H4 rows |
| Manchester Carry / RC | 10 | 6 | manchester3_d1_h x3, manchester3_d1_l x3 |
| Sum Select | 8 | 8 | sum_select_d1 x8 |
| (not in Table 2) | - | 30 | and2_d1 x4, ao21_d1 x2, g70_d1_c0 x1, g70_d1_c1 x1, input_gate_d1 x17, or2_d1 x4, tielo x1 |

Transistors: 1067 here (128 of them keepers), 606 in the paper (its abstract), whose conclusion says weak keepers must still be added against charge sharing.

## Not reported yet

Cells with a hand CDL and no layout yet (planned): g3_d1_h, g3_d1_l, g70_d1_c0, g70_d1_c1, h4_d1_h, h4_d1_l, i4_d1_h, i4_d1_l, input_gate_d1, manchester3_d1_h, manchester3_d1_l, sum_select_d1.  The adder's area is not reported until they have layouts.

## Transistor level before layout

Measured by `python -m amrail.block.adder_bench --out build/adder --data build/adder/data.json --report reports/adder.md --jobs 6` at commit bb8e65d; this section written from its data by `python -m amrail.block.adder_bench --out build/adder --report reports/adder.md --from-data build/adder/data.json` at commit e29942c: the netlist `amrail_adder8.spice` (written by `amrail.block.adder_spice` from `block/amrail_adder8.v` and `cells/*.cdl`, sha256 b5f613ec561b) in ngspice, one thread per run.

The bench (`amrail.block.adder_bench`): the hand CDL of every cell with the diffusion the cell engine draws; no layout, no extracted wiring.  Wire: 2.241 fF per input pin on every net (16.45 um of met2 at 0.1362 fF/um, the sky130hs platform's signal-wire figure; 16.45 um is a third of the side of a 49.4 um square holding 1067 transistors at 1.598 um^2 each, the built domino cells' LEF area per transistor, at 70% utilisation: a stated guess, not an extraction).  Each output rail drives 4 `amrail__inv_1` (hand CDL).  clk and the inputs: 50 ps ramps from ideal sources (no clock tree); the inputs change a quarter of the precharge after clk falls.  Largest time step 10 ps.  FO4: the third of five `amrail__inv_1` (hand CDL), each driving four, in the same run on its own supply; the mean of its rise and fall delays.

Judged per step on all 128 rails that domino cells drive: every rail below 0.1 VDD at the end of precharge; a high rail above 0.9 VDD at the end of evaluate; a low rail never above 0.1 VDD in evaluate.  Delay: clk 50 % rise to the last output rail's 50 % rise.  Precharge: clk 50 % fall to the last high rail below 0.1 VDD.  Energy per add: VPWR's charge x VDD from clk's rise to the next rise (evaluate and the precharge after it), the clock's beside it (its source's signed charge x VDD from its rise to its fall); the inputs' ideal sources are not counted.

### Vectors

Chosen by `amrail.block.adder_vectors` (its docstring states each method):

| group | steps |
|---|---|
| longest carry | 0: a=0xFF b=0x00 cin=0; 1: a=0x00 b=0xFF cin=0; 2: a=0xFF b=0x00 cin=1; 3: a=0x00 b=0xFF cin=1 |
| charge sharing | 4: a=0x0F b=0x0F cin=0; 5: a=0x0F b=0x00 cin=0; 6: a=0x08 b=0x08 cin=0; 7: a=0x09 b=0x07 cin=0; 8: a=0xF0 b=0xF0 cin=0; 9: a=0xF0 b=0x00 cin=0; 10: a=0x80 b=0x80 cin=0; 11: a=0x90 b=0x70 cin=0; 12: a=0x00 b=0x00 cin=0; 13: a=0x00 b=0x00 cin=0; 14: a=0x00 b=0x00 cin=1; 15: a=0x00 b=0x00 cin=0; 16: a=0x01 b=0x01 cin=0; 17: a=0x00 b=0x00 cin=0; 18: a=0x02 b=0x02 cin=0; 19: a=0x0F b=0x01 cin=0; 20: a=0x07 b=0x01 cin=0; 21: a=0x08 b=0x00 cin=0; 22: a=0x08 b=0x08 cin=0; 23: a=0x00 b=0x00 cin=0; 24: a=0x10 b=0x10 cin=0; 25: a=0x00 b=0x00 cin=0; 26: a=0x20 b=0x20 cin=0 |
| most rails toggled | 27: a=0x00 b=0x00 cin=0; 28: a=0xFF b=0xFF cin=1; 29: a=0x00 b=0x00 cin=0 |

Most rails toggled: a=0x00 b=0x00 cin=0 and its complement change 118 of the 128 domino rails.

Charge sharing, the worst pair of each H4 and Manchester output over the codes the instance sees in the adder (the method's droop as a share of VDD; 0 where no pair droops by the method):

| instance | output | codes seen | previous vector | vector | method's droop |
|---|---|---|---|---|---|
| u_h41_h | h4_h | 256 | a=0x0F b=0x0F cin=0 | a=0x0F b=0x00 cin=0 | 0.397 |
| u_h41_l | h4_l | 256 | a=0x08 b=0x08 cin=0 | a=0x09 b=0x07 cin=0 | 0.781 |
| u_h85_h | h4_h | 256 | a=0xF0 b=0xF0 cin=0 | a=0xF0 b=0x00 cin=0 | 0.397 |
| u_h85_l | h4_l | 256 | a=0x80 b=0x80 cin=0 | a=0x90 b=0x70 cin=0 | 0.781 |
| u_mc1_h | c0_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_h | c1_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_h | c2_h | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc1_l | c0_l | 18 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=1 | 0.000 |
| u_mc1_l | c1_l | 18 | a=0x00 b=0x00 cin=0 | a=0x01 b=0x01 cin=0 | 0.000 |
| u_mc1_l | c2_l | 18 | a=0x00 b=0x00 cin=0 | a=0x02 b=0x02 cin=0 | 0.000 |
| u_mc2c0_h | c0_h | 54 | a=0x0F b=0x01 cin=0 | a=0x07 b=0x01 cin=0 | 0.220 |
| u_mc2c0_h | c1_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c0_h | c2_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c0_l | c0_l | 54 | a=0x08 b=0x00 cin=0 | a=0x08 b=0x08 cin=0 | 0.220 |
| u_mc2c0_l | c1_l | 54 | a=0x00 b=0x00 cin=0 | a=0x10 b=0x10 cin=0 | 0.000 |
| u_mc2c0_l | c2_l | 54 | a=0x00 b=0x00 cin=0 | a=0x20 b=0x20 cin=0 | 0.000 |
| u_mc2c1_h | c0_h | 54 | a=0x0F b=0x01 cin=0 | a=0x07 b=0x01 cin=0 | 0.220 |
| u_mc2c1_h | c1_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c1_h | c2_h | 54 | a=0x00 b=0x00 cin=0 | a=0x00 b=0x00 cin=0 | 0.000 |
| u_mc2c1_l | c0_l | 54 | a=0x08 b=0x00 cin=0 | a=0x08 b=0x08 cin=0 | 0.220 |
| u_mc2c1_l | c1_l | 54 | a=0x00 b=0x00 cin=0 | a=0x10 b=0x10 cin=0 | 0.000 |
| u_mc2c1_l | c2_l | 54 | a=0x00 b=0x00 cin=0 | a=0x20 b=0x20 cin=0 | 0.000 |

### Results

| corner | period (ns) | steps right | worst delay (ps) | FO4 (ps) | delay (FO4) | worst vector | precharge (ps) | energy per add (pJ): VPWR + clock | shortest period (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4 | 30 of 30 | 1308 | 75 | 17.4 | a=0xFF b=0x00 cin=1 (s_l_6) | 593 | 4.479 + 1.228 = 5.707 | 2.97 |
| ss_100C_1v60 | 6 | 30 of 30 | 2053 | 110 | 18.7 | a=0xFF b=0x00 cin=1 (s_l_6) | 966 | 3.587 + 0.962 = 4.549 | 4.59 |

#### Every step at tt_025C_1v80 (period 4 ns, 625 CPU s)

| step | vector | group | delay (ps) | last rail | precharge (ps) | energy VPWR (pJ) | clock (pJ) | findings |
|---|---|---|---|---|---|---|---|---|
| 0 | a=0xFF b=0x00 cin=0 | longest carry | 1033 | s_h_6 | 585 | 4.515 | 1.228 | none |
| 1 | a=0x00 b=0xFF cin=0 | longest carry | 1038 | s_h_6 | 587 | 4.549 | 1.228 | none |
| 2 | a=0xFF b=0x00 cin=1 | longest carry | 1308 | s_l_6 | 588 | 4.524 | 1.229 | none |
| 3 | a=0x00 b=0xFF cin=1 | longest carry | 1275 | s_l_6 | 590 | 4.505 | 1.228 | none |
| 4 | a=0x0F b=0x0F cin=0 | charge sharing | 812 | s_l_7 | 586 | 4.496 | 1.228 | none |
| 5 | a=0x0F b=0x00 cin=0 | charge sharing | 1004 | s_h_2 | 585 | 4.474 | 1.229 | none |
| 6 | a=0x08 b=0x08 cin=0 | charge sharing | 878 | s_l_0 | 585 | 4.462 | 1.227 | none |
| 7 | a=0x09 b=0x07 cin=0 | charge sharing | 919 | s_h_4 | 586 | 4.521 | 1.228 | none |
| 8 | a=0xF0 b=0xF0 cin=0 | charge sharing | 884 | s_l_0 | 593 | 4.511 | 1.228 | none |
| 9 | a=0xF0 b=0x00 cin=0 | charge sharing | 941 | cout_l | 585 | 4.463 | 1.229 | none |
| 10 | a=0x80 b=0x80 cin=0 | charge sharing | 881 | s_l_0 | 592 | 4.463 | 1.228 | none |
| 11 | a=0x90 b=0x70 cin=0 | charge sharing | 1015 | cout_h | 593 | 4.503 | 1.228 | none |
| 12 | a=0x00 b=0x00 cin=0 | charge sharing | 880 | s_l_0 | 585 | 4.454 | 1.228 | none |
| 13 | a=0x00 b=0x00 cin=0 | charge sharing | 880 | s_l_0 | 586 | 4.438 | 1.228 | none |
| 14 | a=0x00 b=0x00 cin=1 | charge sharing | 841 | s_l_3 | 581 | 4.441 | 1.228 | none |
| 15 | a=0x00 b=0x00 cin=0 | charge sharing | 879 | s_l_0 | 585 | 4.438 | 1.228 | none |
| 16 | a=0x01 b=0x01 cin=0 | charge sharing | 849 | s_l_0 | 585 | 4.445 | 1.228 | none |
| 17 | a=0x00 b=0x00 cin=0 | charge sharing | 881 | s_l_0 | 585 | 4.443 | 1.228 | none |
| 18 | a=0x02 b=0x02 cin=0 | charge sharing | 850 | s_l_0 | 585 | 4.484 | 1.228 | none |
| 19 | a=0x0F b=0x01 cin=0 | charge sharing | 912 | s_h_4 | 586 | 4.508 | 1.228 | none |
| 20 | a=0x07 b=0x01 cin=0 | charge sharing | 831 | s_l_2 | 585 | 4.453 | 1.228 | none |
| 21 | a=0x08 b=0x00 cin=0 | charge sharing | 881 | s_l_0 | 585 | 4.466 | 1.228 | none |
| 22 | a=0x08 b=0x08 cin=0 | charge sharing | 879 | s_l_0 | 585 | 4.458 | 1.227 | none |
| 23 | a=0x00 b=0x00 cin=0 | charge sharing | 879 | s_l_0 | 585 | 4.439 | 1.228 | none |
| 24 | a=0x10 b=0x10 cin=0 | charge sharing | 879 | s_l_0 | 585 | 4.450 | 1.228 | none |
| 25 | a=0x00 b=0x00 cin=0 | charge sharing | 880 | s_l_0 | 585 | 4.443 | 1.228 | none |
| 26 | a=0x20 b=0x20 cin=0 | charge sharing | 879 | s_l_0 | 585 | 4.495 | 1.228 | none |
| 27 | a=0x00 b=0x00 cin=0 | most rails toggled | 880 | s_l_0 | 586 | 4.436 | 1.229 | none |
| 28 | a=0xFF b=0xFF cin=1 | most rails toggled | 869 | s_h_0 | 589 | 4.625 | 1.228 | none |
| 29 | a=0x00 b=0x00 cin=0 | most rails toggled | 876 | s_l_0 | 585 | 4.455 | 1.228 | none |

#### Every step at ss_100C_1v60 (period 6 ns, 807 CPU s)

| step | vector | group | delay (ps) | last rail | precharge (ps) | energy VPWR (pJ) | clock (pJ) | findings |
|---|---|---|---|---|---|---|---|---|
| 0 | a=0xFF b=0x00 cin=0 | longest carry | 1631 | s_h_6 | 953 | 3.624 | 0.961 | none |
| 1 | a=0x00 b=0xFF cin=0 | longest carry | 1640 | s_h_6 | 957 | 3.645 | 0.961 | none |
| 2 | a=0xFF b=0x00 cin=1 | longest carry | 2053 | s_l_6 | 960 | 3.629 | 0.962 | none |
| 3 | a=0x00 b=0xFF cin=1 | longest carry | 2000 | s_l_6 | 962 | 3.610 | 0.961 | none |
| 4 | a=0x0F b=0x0F cin=0 | charge sharing | 1241 | s_l_7 | 956 | 3.602 | 0.961 | none |
| 5 | a=0x0F b=0x00 cin=0 | charge sharing | 1537 | s_h_2 | 953 | 3.582 | 0.962 | none |
| 6 | a=0x08 b=0x08 cin=0 | charge sharing | 1338 | s_l_0 | 953 | 3.572 | 0.961 | none |
| 7 | a=0x09 b=0x07 cin=0 | charge sharing | 1429 | s_h_4 | 956 | 3.624 | 0.962 | none |
| 8 | a=0xF0 b=0xF0 cin=0 | charge sharing | 1346 | s_l_0 | 966 | 3.614 | 0.962 | none |
| 9 | a=0xF0 b=0x00 cin=0 | charge sharing | 1449 | s_h_6 | 954 | 3.576 | 0.962 | none |
| 10 | a=0x80 b=0x80 cin=0 | charge sharing | 1342 | s_l_0 | 965 | 3.575 | 0.961 | none |
| 11 | a=0x90 b=0x70 cin=0 | charge sharing | 1561 | cout_h | 966 | 3.609 | 0.961 | none |
| 12 | a=0x00 b=0x00 cin=0 | charge sharing | 1341 | s_l_0 | 953 | 3.566 | 0.962 | none |
| 13 | a=0x00 b=0x00 cin=0 | charge sharing | 1341 | s_l_0 | 956 | 3.552 | 0.963 | none |
| 14 | a=0x00 b=0x00 cin=1 | charge sharing | 1285 | s_l_3 | 948 | 3.555 | 0.961 | none |
| 15 | a=0x00 b=0x00 cin=0 | charge sharing | 1338 | s_l_0 | 953 | 3.553 | 0.961 | none |
| 16 | a=0x01 b=0x01 cin=0 | charge sharing | 1285 | s_l_0 | 954 | 3.558 | 0.961 | none |
| 17 | a=0x00 b=0x00 cin=0 | charge sharing | 1343 | s_l_0 | 953 | 3.557 | 0.961 | none |
| 18 | a=0x02 b=0x02 cin=0 | charge sharing | 1288 | s_l_0 | 954 | 3.592 | 0.961 | none |
| 19 | a=0x0F b=0x01 cin=0 | charge sharing | 1419 | s_h_4 | 955 | 3.612 | 0.962 | none |
| 20 | a=0x07 b=0x01 cin=0 | charge sharing | 1271 | s_l_2 | 954 | 3.566 | 0.962 | none |
| 21 | a=0x08 b=0x00 cin=0 | charge sharing | 1350 | s_l_4 | 953 | 3.574 | 0.961 | none |
| 22 | a=0x08 b=0x08 cin=0 | charge sharing | 1340 | s_l_0 | 953 | 3.569 | 0.961 | none |
| 23 | a=0x00 b=0x00 cin=0 | charge sharing | 1340 | s_l_0 | 953 | 3.554 | 0.962 | none |
| 24 | a=0x10 b=0x10 cin=0 | charge sharing | 1340 | s_l_0 | 954 | 3.562 | 0.961 | none |
| 25 | a=0x00 b=0x00 cin=0 | charge sharing | 1341 | s_l_0 | 953 | 3.557 | 0.962 | none |
| 26 | a=0x20 b=0x20 cin=0 | charge sharing | 1340 | s_l_0 | 954 | 3.600 | 0.961 | none |
| 27 | a=0x00 b=0x00 cin=0 | most rails toggled | 1341 | s_l_0 | 956 | 3.553 | 0.962 | none |
| 28 | a=0xFF b=0xFF cin=1 | most rails toggled | 1323 | s_h_0 | 961 | 3.707 | 0.961 | none |
| 29 | a=0x00 b=0x00 cin=0 | most rails toggled | 1335 | s_l_0 | 953 | 3.568 | 0.961 | none |

### The critical path

At tt_025C_1v80, step 2 (a=0xFF b=0x00 cin=1): each instance on the path, the rail it drives and its 50 % arrival after clk's 50 % rise (from each rail back to the latest high input rail of its driver):

| instance | cell | rail | arrival (ps) | stage (ps) | stage (FO4) |
|---|---|---|---|---|---|
| u_in_cin | input_gate_d1 | Cin_h | 352 | 352 | 4.7 |
| u_i41_h | i4_d1_h | I41_h | 664 | 312 | 4.2 |
| u_g30_c1 | or2_d1 | G3_0c1_h | 804 | 140 | 1.9 |
| u_mc2c1_h | manchester3_d1_h | G6_0c1_h | 1093 | 289 | 3.9 |
| u_sum7 | sum_select_d1 | s_l_6 | 1308 | 214 | 2.9 |

At ss_100C_1v60, step 2 (a=0xFF b=0x00 cin=1): each instance on the path, the rail it drives and its 50 % arrival after clk's 50 % rise (from each rail back to the latest high input rail of its driver):

| instance | cell | rail | arrival (ps) | stage (ps) | stage (FO4) |
|---|---|---|---|---|---|
| u_in_cin | input_gate_d1 | Cin_h | 469 | 469 | 4.3 |
| u_i41_h | i4_d1_h | I41_h | 993 | 524 | 4.8 |
| u_g30_c1 | or2_d1 | G3_0c1_h | 1211 | 217 | 2.0 |
| u_mc2c1_h | manchester3_d1_h | G6_0c1_h | 1709 | 499 | 4.5 |
| u_sum7 | sum_select_d1 | s_l_6 | 2053 | 344 | 3.1 |

### Random draw (a score, not a gate)

24 vectors drawn with seed 2026 (`amrail.block.adder_vectors`).

| corner | right | worst delay (ps) | delay (FO4) | energy per add, mean (pJ): VPWR + clock |
|---|---|---|---|---|
| tt_025C_1v80 | 24 of 24 | 1144 | 15.3 | 4.546 + 1.228 = 5.774 |
| ss_100C_1v60 | 24 of 24 | 1806 | 16.4 | 3.644 + 0.962 = 4.606 |

### Shortest period

Bisection over 5 rounds from 1 ns to the run period, on the gate's whole sequence (a period passes when every step does; clk high half the period):

- tt_025C_1v80: 2.97 ns (337 MHz); tried 2.5 ns fail, 3.25 ns pass, 2.875 ns fail, 3.062 ns pass, 2.969 ns pass
- ss_100C_1v60: 4.59 ns (218 MHz); tried 3.5 ns fail, 4.75 ns pass, 4.125 ns fail, 4.437 ns fail, 4.594 ns pass

### Beside it

| adder | transistors | delay at tt_025C_1v80 | in FO4 | clock |
|---|---|---|---|---|
| amrail_adder8 (this run) | 1067 | 1308 ps | 17.4 | shortest period 2.97 ns |
| the paper (High Speed Adder Design: Constructing an 8bit Naffziger Adder, abstract) | 606 | - | about 10 | 150 MHz |
| sky130_fd_sc_hs `a + b + cin` (Yosys with the platform's synthesis script; OpenSTA, hs Liberty) | 386 | 1559 ps (b[0] -> cout) | 20.8 | static |

The hs adder: 39 cells (sky130_fd_sc_hs__a21oi_1 x1, sky130_fd_sc_hs__fa_1 x4, sky130_fd_sc_hs__ha_1 x13, sky130_fd_sc_hs__inv_1 x10, sky130_fd_sc_hs__nand2_1 x1, sky130_fd_sc_hs__nand2b_1 x1, sky130_fd_sc_hs__nor2_1 x3, sky130_fd_sc_hs__nor3_1 x3, sky130_fd_sc_hs__o211ai_1 x1, sky130_fd_sc_hs__or2_1 x1, sky130_fd_sc_hs__or4b_1 x1), 455.5 um^2 of cell area (the hs Liberty), 386 transistors (Magic extraction of the platform's hs GDS: the kit holds no hs CDL), load 7.83 fF per output (four amrail inv_1 A pins, the tt Liberty), the same wire estimate (2.241 fF per input pin, set_load on each net), input transition 50 ps; OpenSTA at tt_025C_1v80: 1559 ps (the platform ships no hs Liberty at ss_100C_1v60); Icarus on models written from the hs Liberty functions: 131072 of 131072 vectors right.  Run by `amrail.block.hs_adder` from this command; before layout, as the amrail figure.

### The target

At most 5 FO4 at tt before layout (a benchmark, not a timed test): 17.4 FO4 measured, not met (unmet.toml).

