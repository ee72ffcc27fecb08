# Adder cell equations (Release 2)

The cells implement the equations of High Speed Adder Design: Constructing an 8bit
Naffziger Adder, sections 2.3 and 3.2 (read it for the derivation; this page holds only the equations as the project uses them and
where they depart from that text). The single source is `src/amrail/logic/functions.py`; the
structural adder is `src/amrail/logic/adder.py`; the proofs are `src/amrail/logic/prove.py`;
Verilog models are printed from the same functions by `src/amrail/logic/verilog.py`.

## Notation

Adder bits are 1..8 (bit 1 = LSB), bit 0 is the carry in: `A_0 = B_0 = Cin`. In code, adder
bit i is `a[i-1]` / bit-vector index i-1.

| symbol | meaning | bit 0 |
|---|---|---|
| `G_i = A_i B_i` | generate | `Cin` |
| `P_i = A_i xor B_i` | propagate of the 1-of-3-hot GPK cell | `0` |
| `K_i = A_i' B_i'` | kill | `Cin'` |
| `T_i = A_i + B_i` | OR-propagate, used inside G3H4I4, I4, I3, H8 | `Cin` |

Dual-rail signal `x` = rails `x_h`, `x_l`. Every domino output rail is `clk · f`; the table
gives `f`. On the l rails, `G_i' = A_i_l + B_i_l` and `T_i' = A_i_l B_i_l = K_i`.

## Cells

| cell | h rail | l rail |
|---|---|---|
| `gpk` | `g = a_h b_h`, `p = a_h b_l + a_l b_h`, `k = a_l b_l` (1-of-3 hot) | — |
| `g3h4i4` (bits 0..4) | `G3:1 = G3 + T3(G2 + T2 G1)` | `G3' (T3' + G2'(T2' + G1'))` |
| | `H4:1 = G4 + G3:1` | `G4' · G3:1_l` |
| | `I4:1 = T3 T2 T1 T0` | `T3' + T2' + T1' + T0'` |
| `i4` (bits 0..3) | `T3 T2 T1 T0`; placed on adder bits 4..7 it is `I8:5 = T7 T6 T5 T4` | `T3' + T2' + T1' + T0'` |
| `i3` (bits 1..3) | `I3:1 = T3 T2 T1` (`I4:1` with `T0 = 1`) | `T3' + T2' + T1'` |
| `h8` (adder bits 5..8) | `G7:5 = G7 + T7(G6 + T6 G5)`, `H8:5 = G8 + G7:5` | as `g3h4i4` |
| `g70` | `G^0_7:0 = G7:5 + I8:5 H4:1` | `G7:5_l (I8:5_l + H4:1_l)` |
| | `G^1_7:0 = G7:5 + I8:5 (H4:1 + i41)`; the adder gives it `i41 = I3:1` | `G7:5_l (I8:5_l + H4:1_l i41_l)` |
| `manchester3` | `c_j = g_j + p_j c_(j-1)`, `c_(-1) = gin`, j = 0..2 | `c_j_l = k_j + p_j c_(j-1)_l` |
| `manchester3or` | as `manchester3` with `c_(-1) = gina + ginb` | as `manchester3` with `c_(-1)_l = gina_l ginb_l` |
| `sum_select` | `S = p C_l + (g + k) C_h` | `S_l = p C_h + (g + k) C_l` |
| | with `C_h = Cin_l c0_h + Cin_h c1_h`, `C_l = Cin_l c0_l + Cin_h c1_l` | |
| `carry_select` | `Co = g + p C_h` (`C_h` as in `sum_select`) | `Co_l = k + p C_l` |
| `input_gate` | `y_h = clk x` | `y_l = clk x'` |
| `and2` | `a_h b_h` | `a_l + b_l` |
| `or2` | `a_h + b_h` | `a_l b_l` |
| `ao21` | `a_h b_h + c_h` | `(a_l + b_l) c_l` |

## The 8-bit adder

A carry select on Cin. For each pseudo-carry `c` in {0, 1} (`G^c_j:0` is the carry out of
bit j assuming `Cin = c`, item 9 below); Cin itself enters only at the sum selects, the carry
select and chain 1 (through `G_0 = Cin`):

    I3:1    = T3 T2 T1                                                      (i3)
    G^0_3:0 = G3:1                     G^1_3:0 = G3:1 + I3:1                (or2, for S4)
    G^0_7:0 = G7:5 + I8:5 H4:1         G^1_7:0 = G7:5 + I8:5 (H4:1 + I3:1)  (g70)
    chain 1: manchester3(gin = c, GPK0, GPK1, GPK2)       -> G^c_0:0, G^c_1:0, G^c_2:0
    chain 2: manchester3(gin = G3:1, GPK4, GPK5, GPK6)    -> G^0_4:0, G^0_5:0, G^0_6:0
             manchester3or(gina = G3:1, ginb = I3:1, GPK4, GPK5, GPK6)
                                                          -> G^1_4:0, G^1_5:0, G^1_6:0
    S_i     = P_i xor (Cin_l G^0_(i-1):0 + Cin_h G^1_(i-1):0),   i = 1..8   (sum_select)
    Cout    = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0)                       (carry_select)

`G3:1` and `H4:1` are the g3 and h4 outputs of `g3h4i4` on bits 0..4 (its i4 output is not
used), `G7:5` its g3 output on bits 4..8, `I8:5` the `i4` cell on bits 4..7
(`amrail.logic.adder.adder8`).

### The structural netlist

`block/amrail_adder8.v` builds these equations from amrail cells (built, and planned: a hand
CDL and no layout yet), every domino cell in its footed form D1 (one clock; `docs/domino.md`,
"Forms"). Where it departs from the cell list above, with the same logic: bit 0's GPK triple
is wired (`g0 = Cin_h`, `p0 = 0` from `amrail__tielo`, `k0 = Cin_l`); chain 1 is built once
for both pseudo-carries, its gin rails tied low (with `G_0 = Cin` and `P_0 = 0` its outputs do
not depend on gin, item 9 below; the paper notes that these constant inputs may be optimised
away, section 3.2.3); `G^0_3:0` is the net `G3:1` itself; G3:1, H4:1 and G7:5 are the g3 and
h4 gates (the parts of `g3h4i4`, `docs/domino.md`), G3:1 and G7:5 the same g3 gate on bits
1..3 and 5..7. `make test` runs it in Icarus on all
2^17 (a, b, cin) with precharge between vectors (`block/amrail_adder8_tb.v`,
`amrail.block.adder.icarus_problems`; `reports/adder.md`, `make adder`).

## Proofs

`python -m amrail.logic.prove` (or `pytest tests/test_logic.py`):

- `appendix_a`: `G + (A xor B) Gin == G + (A + B) Gin`.
- `adder_sum`: for all 8-bit `A`, `B` and 1-bit `Cin`, `{Cout, S8..S1} == A + B + Cin`
  (9-bit z3 bit-vector theorem) and every output pair is complementary.
- `cell_evaluate[*]`: clk high, complementary input pairs and 1-of-3-hot input triples give
  complementary output pairs and a 1-of-3-hot GPK output.
- `cell_precharge[*]`: clk low gives every output rail low, for any inputs.
- `cell_quiescent[*]`: a domino cell with clk high and every input rail low keeps every output
  rail low.
- Mutants (must be caught with a counterexample): `g3h4i4_a1_a4_swapped`, `h4_g4_dropped`,
  `sum_select_cin_swapped`, `manchester_p2_from_bit1`, `carry_select_cin_swapped` (the carry
  select takes Cin's rails the wrong way round), `manchester3or_ginb_dropped` (chain 2 of
  pseudo-carry 1 takes `G3:1` alone as its carry in).

## Where the project departs from the paper's text

Each line names the check in `prove.py` that decides it, where there is one.

1. **I8:5 expansion.** The paper's expanded line for `I8:5` (section 3.2.2) repeats the indices of `I4:1`,
   `(A3+B3)(A2+B2)(A1+B1)(A0+B0)`. The project uses `I8:5 = T7 T6 T5 T4`, which agrees with
   the paper's own `I_i:j = P_(i-1):(j-1)` and the line above it. Check
   `i85_as_printed`: the printed version is refuted (the adder gives a wrong sum).
2. **Second Manchester chain.** The paper's table column (section 3.2.3) for `G^{0/1}_{4,5,6}:0` repeats the
   equations of the first chain. The project uses `G^c_4:0 = G4 + P4 G^c_3:0`,
   `G^c_5:0 = G5 + P5 G^c_4:0`, `G^c_6:0 = G6 + P6 G^c_5:0`. Check
   `second_chain_as_printed`: the repeated equations are refuted.
3. **Manchester row labels.** Rows 5 and 6 of that table are labelled `G_1:0` but define
   `G_2:0 = G2 + P2(G1 + P1(G0 + P0 G_-1:0))`; the project names them `G_2:0`. (A label;
   no separate check.)
4. **`K = G_l`.** The paper (section 3.2.1) says K is the complement of G. It is not: when `P = 1` both G and
   K are low. `K` is the complement of `T = A + B`, and `G' = P + K`. The project never uses K
   as `G_l`: GHI-type cells build their l rails from the input l rails, and the Manchester l
   rail is `k_j + p_j c_(j-1)_l`. Check `k_is_g_low`: refuted.
5. **`P_0`.** The GPK table (section 3.2.1) gives `P_0 = 0`, its footnote and the Manchester note (section 3.2.3)
   `P_0 = A_0 + B_0 = Cin`. The project uses the GPK cell on bit 0 (so `P_0 = 0` in the
   Manchester chain); `T_0` is used nowhere (`I3:1` stands for `I4:1` with `T_0 = 1`, item
   12). Check `p0_zero_or_cin`: with `G_0 = Cin`, `G_0 + P_0 G_-1:0 = Cin` for both values,
   so both readings are right.
6. **OR-propagate inside I, G3:1, H.** Not a slip (the paper computes these from the bits),
   but recorded because Appendix A might suggest otherwise: the XOR propagate may replace
   the OR propagate only in a `G + P·Gin` position. `G^c_7:0` relies on `T4 G4 = G4`, which
   fails for XOR. Check `i_with_xor_propagate`: `I3:1` and `I8:5` built from GPK `P` are
   refuted. The fault is `I8:5`'s: check `i31_with_xor_propagate`, `I3:1` alone from `P`,
   holds, since `I3:1` enters the adder only as `G3:1 + I3:1`, where
   `G3:1 + T3 T2 T1 = G3 + T3(G2 + T2(G1 + T1))` puts every `T` in a `G + P·Gin` position.
7. **Carry out.** The paper gives `H8:5` (section 3.2.2) but no equation for the carry out. The project adds
   `Cout = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0)`: the Manchester step of bit 8 on the
   carry that Cin selects, one gate (`carry_select`, item 13). Proved in `adder_sum`; the
   mutant `carry_select_cin_swapped` is caught.
8. **l rails.** The paper writes the h rails only; the l rails in the table above are the
   project's, proved complementary in `cell_evaluate[*]` and `adder_sum`.
9. **Pseudo-carry superscript.** The sum select picks `G^0` when `Cin_l` and `G^1` when
   `Cin_h`, so the project reads `G^c` as "carry assuming `Cin = c`" (with `G^c_-1:0 = c` the
   constant input of chain 1), and builds every `G^c` on that reading: nothing before the
   sum selects and the carry select takes Cin but chain 1. Because `G_0 = Cin`, chain 1 gives
   the same value for both c; the theorem covers this. (With `T_0 = Cin` inside `I4:1`, as the
   paper's `I4:1` over bits 0..3 would have it, `G^1` would already be the true carry for both
   values of Cin: item 12.)
10. **Clocked input gate.** The paper (section 4.0) describes a clock-switched two-input multiplexer; the
    project models its function, `y_h = clk x`, `y_l = clk x'`.
11. **Wording.** "8 group propagate signals" (section 3.2.3) and the sum-select text's
    "bitwise group propagates" (section 3.2.5) are group *generates* (`G^c_j:0`); the "G3" of
    the paper's Table 2 is `G3:1`.
12. **`I3:1` in place of `I4:1`.** The paper's `I4:1 = (A3+B3)(A2+B2)(A1+B1)(A0+B0)`
    (section 3.2.2, Figure 4) takes bit 0, the carry in (`A_0 = B_0 = Cin`, so
    `T_0 = Cin`; "Notation" above). The project reads `G^c` as "carry out assuming
    `Cin = c`" (item 9); with `T_0 = Cin` inside `I4:1`, `G^1 = G3:1 + I4:1` and
    `G7:5 + I8:5 (H4:1 + I4:1)` were already the true carries for both values of Cin, so the
    whole pseudo-carry 0 was redundant and Cin stood on the critical path (its input gate drove
    13 pins, `I4:1` had Cin at its foot). The project uses `I3:1 = T3 T2 T1`, `I4:1` with
    `T_0 = 1`: `G^1_3:0 = G3:1 + I3:1` and `G^1_7:0 = G7:5 + I8:5 (H4:1 + I3:1)` assume
    `Cin = 1`, and Cin enters only at the sum selects, the carry select and chain 1 (whose
    `G_0 = Cin`). Chain 2 of pseudo-carry 1 draws the OR `G3:1 + I3:1` into its carry in
    (`manchester3or`); the `or2` of `G^1_3:0` stays for the sum select of bit 4. Proved in
    `adder_sum`; the mutant `manchester3or_ginb_dropped` is caught.
13. **Carry out in one gate; `H8:5` not used.** The carry out of item 7 is one gate,
    `carry_select`, on `G^0_7:0`, `G^1_7:0`, Cin and bit 8's GPK triple. The project's earlier
    carry out, `Cout^c = T8 (H8:5 + I8:5 (H4:1 + c I4:1))` selected by Cin (Ling:
    `H8:5 + I8:5 H^c_4:0 = G8 + G^c_7:0`), took nine gates (three or2, two ao21, four and2)
    and the two H8:5 gates; the adder no longer uses `H8:5` (section 3.2.2). The `h8` cell
    stays a library cell of the mission (`docs/domino.md`), and `G7:5` is the g3 gate on bits
    5..7.

## Measuring the proof time

Run `time .venv/bin/python -m amrail.logic.prove` (the last line also prints the time the
checks took), or `time .venv/bin/python -m pytest tests/test_logic.py -q --durations=5`.
`tests/test_logic.py::test_cli_runs_all_checks_under_10_seconds` fails if the command-line
run of all checks takes 10 s or more.
