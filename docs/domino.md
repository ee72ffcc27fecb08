# Domino cells

The domino cells amrail promises, their names and forms. The list is `amrail.mission`
(`DOMINO_CELLS`); `tests/test_mission.py::test_item_is_built[<cell>]` decides whether a cell
is built, and every cell not built yet stands in `unmet.toml` (`make unmet`). What each cell
computes on each rail is `src/amrail/logic/functions.py` (`docs/equations.md`), which also
gives the pin names (`clk`, `a_h`, `a_l`, ... ; `g`, `p`, `k` for the 1-of-3-hot triple).

## The cells

| logic cell | what | defined in | forms |
|---|---|---|---|
| `gpk` | the 1-of-3-hot GPK | High Speed Adder Design: Constructing an 8bit Naffziger Adder, section 3.2.1 (Figure 2) | D1, D2 |
| `g3h4i4` | H4:1 with G3:1 as a byproduct | the same, section 3.2.2 (Figure 3) | D1, D2 |
| `i4` | I4 (I8:5 on the upper nibble) | the same, section 3.2.2 (Figure 4) | D1, D2 |
| `h8` | the long pseudo-generate of the upper nibble | the same, section 3.2.2 | D1, D2 |
| `g70` | G7:0, the carry-select generate | the same, section 3.2.3 (Figure 5) | D1, D2 |
| `manchester3` | a length-3 Manchester carry stage | the same, section 3.2.3 (Figure 6) | D1, D2 |
| `sum_select` | the dual-rail sum-select gate | the same, section 3.2.5 (Figure 7) | D1, D2 |
| `and2`, `or2`, `ao21` | dual-rail AND2, OR2, AO21 | the adder's carry out and G^1_3:0 (`docs/equations.md`, "The 8-bit adder") | D1, D2 |
| `input_gate` | the clocked input gate: both rails low in precharge, `y_h = clk x`, `y_l = clk x'` | the same paper, section 4.0 | D1 only |

A library cell is named `amrail__<logic cell>_<form>`, for example `amrail__gpk_d1`. A
dual-rail cell may instead be built as two library cells, one per output rail,
`amrail__<logic cell>_<form>_h` and `..._l` (`amrail.mission.realised_by`), where that is
smaller or faster to solve; the pair then counts as the cell, and each half needs every view.

## Forms

D1 is domino with an evaluation (foot) transistor, D2 domino without one (Lecture 5: Adders,
"Naming Conventions"). A D2 gate is faster and loads the clock less, but it may only take
inputs that are low during precharge, and its precharge clock must not rise before its inputs
have fallen (the same lecture, "Domino Tricks": delayed precharge clocks).

The input gate has no D2 form. Its input `x` is a static single-rail signal: the protocol lets
it change, and be high, while clk is low. Without the foot, a high `x` in precharge would
connect the precharged dynamic node to ground through the input nfet while the precharge pfet
pulls it up, and the rail would not be low in precharge, which is the one thing the gate
exists to guarantee (the paper footed every gate for this reason, section 3.1.1). Every other
cell takes only domino rails, low in precharge, so its D2 form is valid behind D1 stages.

## What a cell owes before it leaves the list

Every view (GDS/.mag from the build, LEF, Liberty at every shipped corner, Verilog model,
hand CDL in `cells/`), then the checks that run over every library cell (DRC in both tools
between taps and in abutment arrays, LVS, function after extraction at every corner). The
proofs and blocks that use the cells are items of their own (`amrail.mission.PROOFS`,
`BLOCKS`), each with its check.
