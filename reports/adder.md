# The 8-bit adder: Icarus and inventory

Written by `python -m amrail.block.adder --report reports/adder.md` at commit 9f3fa43 with uncommitted changes in the work tree, from `block/amrail_adder8.v` (module `amrail_adder8`, every domino cell in its footed D1 form), its testbench `block/amrail_adder8_tb.v` and the cell models `verilog/amrail.v` (built cells) and `verilog/amrail_planned.v` (planned cells).

## Icarus

Per vector: clk low (precharge), a, b, cin applied, every output rail must be 0; clk high, s_h = (a + b + cin)[7:0], s_l = ~s_h, cout_h = carry, cout_l = ~cout_h, compared with `!==` (an x or z fails).  All 2^17 (a, b, cin) once each.

| netlist | result | findings |
|---|---|---|
| block/amrail_adder8.v | 131072 of 131072 vectors right (0 wrong), 0 precharge failures, 13.3 s CPU (vvp) | 0 |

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
