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
| `and2`, `or2`, `ao21` | dual-rail AND2, OR2, AO21 | `or2`: the adder's G^1_3:0; `and2`, `ao21`: its earlier carry out (`docs/equations.md`, "The 8-bit adder" and item 13) | D1, D2 |
| `i3` | I3:1 = T3 T2 T1, I4 without its bit 0 | the same paper, section 3.2.2 (Figure 4); `docs/equations.md`, item 12 | D1 only |
| `manchester3or` | a length-3 Manchester carry stage whose carry in is an OR | the same paper, section 3.2.3 (Figure 6); `docs/equations.md`, item 12 | D1 only |
| `carry_select` | the dual-rail carry-select gate of the carry out | `docs/equations.md`, items 7 and 13 | D1 only |
| `input_gate` | the clocked input gate: both rails low in precharge, `y_h = clk x`, `y_l = clk x'` | the same paper, section 4.0 | D1 only |

A library cell is named `amrail__<logic cell>_<form>`, for example `amrail__gpk_d1`. A
dual-rail cell may instead be built as two library cells, one per output rail,
`amrail__<logic cell>_<form>_h` and `..._l` (`amrail.mission.realised_by`), where that is
smaller or faster to solve; the pair then counts as the cell, and each half needs every view.
A cell with a 1-of-3-hot output triple may likewise be built as one library cell per output
of the triple (`amrail__gpk_d1_g`, `_p`, `_k`).

## Cells built in parts

Each library domino cell comes from its hand CDL in `cells/`, solved by the engine
(`amrail.engine`: CP-SAT placement, z3 packing and track assignment) when the library is
built (`make lib`, `amrail.cells.solved`). The dual-rail `and2`, `or2` and `ao21` are whole
cells: as one cell each form routes at 13, 13 and 15 sites (`reports/domino.md`), where its
two halves would take 7 + 7 sites or more (the GPK's `g` part, a footed AND2's `y_h` rail on a
foot of its own, is 7 sites).

The GPK is built in parts, one cell per output, in both forms: `gpk_d1_g`, `gpk_d1_p`,
`gpk_d1_k` and `gpk_d2_g`, `gpk_d2_p`, `gpk_d2_k`. Measured with the engine when the cells
were sized (a3b89ed; no report keeps these runs): as one three-output cell neither form routed
at any width the engine tried then (the footed form with one shared foot up to 32 sites, with
a foot per output up to 28, the unfooted form up to 30; the maze router kept 23 to 560
conflicts), while each part routed at its placement's own width in seconds. The parts take
7 + 9 + 7 = 23 sites per form at the sizes of "Sizing" (`reports/domino.md`). The three parts
take the same inputs and clk; a user places them side by side. The footed GPK in parts is also
smaller than the footed three-output engine case of the same function with internal precharge
(`tests/cases/gpk_d1.cdl`, 32 sites in `reports/engine.md`).

### The adder's remaining cells: hand CDL, no layout yet

G3H4I4, I4, H8, G7:0, the Manchester-3 stage, the sum-select gate, the input gate and the
adder's own I3, Manchester-3 with an OR carry in and carry-select gate have a
hand CDL in `cells/` and no layout yet (`amrail.cells.domino.PLANNED`): `make lib` does not
solve them, `verilog/amrail.v` does not hold them (their models are
`verilog/amrail_planned.v`), and each stands in `unmet.toml` until it has every view. They are
simulated before layout (`make prelayout`, `reports/prelayout.md`, below). Every part is one of
the engine's cases (`make engine`, `reports/engine.md`; of the three added for the carry select, `i3_d1_h`, `i3_d1_l` and `manchester3or_d1_l` build clean, `manchester3or_d1_h` and `carry_select_d1` do not route): built there from its hand CDL and checked
(Magic, KLayout, LVS, OpenROAD pin access), it is not yet a library cell. The parts, with the
transistors of each form (keepers included; D1 / D2):

| mission cell | library cells (parts) | transistors D1 / D2 | as one cell with one foot, D1 / D2 |
|---|---|---|---|
| `g3h4i4` | `g3_dX_h`, `g3_dX_l` (16 / 15 each), `h4_dX_h`, `h4_dX_l` (18 / 17 each), `i4_dX_h` (14 / 13), `i4_dX_l` (13 / 12) | 95 / 89 | 90 / 89 |
| `h8` | the same `g3_dX_h/_l` and `h4_dX_h/_l` on adder bits 5..8 | 68 / 64 | 65 / 64 |
| `i4` | `i4_dX_h`, `i4_dX_l` | 27 / 25 | 26 / 25 |
| `g70` | `g70_dX_c0` (15 / 14), `g70_dX_c1` (17 / 16), one per output pair | 32 / 30 | 31 / 30 |
| `manchester3` | `manchester3_dX_h`, `manchester3_dX_l` (20 / 19 each), one chain per rail | 40 / 38 | 39 / 38 |
| `sum_select` | the cell itself | 23 / 20 | 23 / 20 |
| `input_gate` | the cell itself (D1 only) | 13 | 13 |
| `i3` | `i3_d1_h` (12), `i3_d1_l` (11) (D1 only) | 23 | 22 |
| `manchester3or` | `manchester3or_d1_h`, `manchester3or_d1_l` (21 each), one chain per rail (D1 only) | 42 | 41 |
| `carry_select` | the cell itself (D1 only) | 19 | 19 |

The adder's own cells `i3`, `manchester3or` and `carry_select` (`docs/equations.md`, items 12
and 13) have no D2 form: the adder is D1 throughout (one clock, and no delayed precharge clock,
which a D2 stage behind a D1 stage needs: "Forms"), and no other block of the mission takes
them. Their inputs are domino rails, so a D2 form would be valid; it is not drawn.

Why these parts. The largest cell the engine has solved for the library is `ao21_d1` (15
transistors, 15 sites, `reports/domino.md`), and the whole footed GPK (27 transistors) takes 32
sites where its three parts take 23 (`reports/engine.md`); every part above has at most 20
transistors, but the two rail chains of the Manchester stage with an OR carry in (21 each: one
nfet more than `manchester3`'s).

- **G3, H4 and I4 gates, one cell per rail.** The paper counts G3, H4 and I4 as gates of their
  own, each rail a gate (High Speed Adder Design: Constructing an 8bit Naffziger Adder,
  section 3.2 and Table 2), and G3H4I4, H8 and I4 are the same three gates on different bits:
  H8:5 and G7:5 are H4 and G3 on adder bits 5..8, I8:5 is I4 on bits 4..7. So the library
  builds six gates per form and realises G3H4I4 as all six, H8 as the four G3 and H4 gates,
  I4 as the two I4 gates (`amrail.mission.SHARED_PARTS`). As dual-rail cells with one foot they
  would take 25 to 35 transistors each.
- **H4 in one stage.** H4:1 = G4 + G3:1 is drawn as the G4 stack beside a copy of the G3:1
  network, not as a second stage on the G3 gate's output: Ling's pseudo-generate exists to
  save that stage (section 2.3). It costs 12 evaluate nfets per rail instead of 3.
- **G7:0 per output pair** (15 and 17 transistors): the two rails of each pseudo-carry share
  one foot.
- **The Manchester stage per rail chain** (20): the h chain (`g_j`, `p_j`, `gin_h`) and the
  l chain (`k_j`, `p_j`, `gin_l`) share no node.
- **The sum-select gate whole** (23 / 20): its two rails share the carry-select network
  (`C_h` under g, k of `s_h` and under p of `s_l`; `C_l` the other way round), 12 evaluate
  nfets where two separate rails would take 18; two of its nodes join only through p and g
  or k together, or both rails of one pair, which no valid code turns on.
- **I3 per rail** (12 and 11): the I4 gates without their bit-0 pair; the h rail a stack of
  three parallel pairs with its top stack node precharged (`MPI_T3`, as in `i4_d1_h`), the l
  rail three series pairs in parallel.
- **The Manchester stage with an OR carry in, per rail chain** (21): the Manchester-3 chain
  with its carry in `gin = gina + ginb` drawn into it, so that chain 2 of pseudo-carry 1 takes
  `G3:1 + I3:1` without an OR2 stage in front: two parallel nfets (`gina_h`, `ginb_h`) on top
  of the first pass nfet on the h rail, two series nfets (`gina_l`, `ginb_l`) on the l rail.
- **The carry-select gate whole** (18): `co_h = clk (g + p C_h)`, `co_l = clk (k + p C_l)`,
  the carry out in one stage. Its two rails share the Cin select: `c0_h` and `c0_l` meet on
  one node over `cin_l`, `c1_h` and `c1_l` on another over `cin_h`, both over `p` at the foot;
  9 evaluate nfets on one clocked foot. Two dynamic nodes join only through both rails of one
  pair or both rails of Cin, which no valid code turns on; `g` and `k` pull their rail down
  alone.

Structure and device roles.

- **Manchester chain.** Each chain node `x0..x2` is a dynamic node with its own precharge
  pfet, keeper and inverter; the pass nfet `p_j` (`MPS_j`) joins node j to node j-1, the
  generate (kill) nfet pulls node j down, and `gin` sits on top of the first pass nfet
  `p_0`. In the 1-of-3-hot triple `p_j` and `g_j` (`k_j`) are never high together, so a pass
  nfet never joins a node to ground from above (checked at switch level on every code,
  `amrail.char.switch`).
- **Internal precharge.** Where the keeper tests need it, a clocked pfet (`MPI_*`, W 0.42)
  precharges an internal stack node. A pfet, not the nmos the paper used on G3H4I4's loaded
  internal node (section 3.2.2): the pfet charges the node to VDD where an nmos stops a
  threshold below it, the drop the paper itself warns of, and it takes the clock that the
  precharge pfets take. Rule (swept in `reports/prelayout.md`): for each output whose
  charge-sharing margin is below the keeper gate at some corner, precharge the stack node
  next to its dynamic node with the most diffusion, then the next, until every margin meets
  the gate at every corner. The report lists each such cell's margins without its internal
  precharge beside those with it; one node per rail suffices (two in `sum_select_d1`, one
  per rail).
- **Input gate.** A static inverter (`MIXN`/`MIXP`, the input gate's own role, "Sizing")
  makes `x'` for the l rail's evaluate nfet; both evaluate nfets stand on one clocked foot.

The adder (`block/amrail_adder8.v`) uses the D1 form of every cell: one clock and no delayed
precharge clock, which a D2 stage behind a D1 stage needs ("Forms").

The footed (D1) dual-rail cells share one clocked foot between their rails (and2, or2, ao21;
each GPK part has its own): in an evaluate exactly one rail's network conducts, so one foot
carries it, and the foot's clk load and area are paid once. No internal node of these cells is
precharged: the keeper tests after extraction (below) bound the charge the evaluate stacks share.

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
The GPK is built in both forms for that reason: its inputs are the input gates' rails (D1),
and measured after extraction `gpk_d2` evaluates in 113 ps against `gpk_d1`'s 154 ps at tt,
at the same 23 sites (`reports/domino.md`).

## Keeper tests and faults

Every domino cell of the library is simulated after extraction (Magic, parasitic C) at every
corner (`make domino`, `amrail.char.domino_library`; the figures are `reports/domino.md`,
`tests/test_domino_library.py` holds them to their gates):

- **Function**: every valid dual-rail code, precharge between codes; both rails low in
  precharge, the model's rails in evaluate (`amrail.char.domino`).
- **Charge sharing** (`amrail.char.keeper`): a code sequence holding every ordered pair
  (previous code, code), so every state of the internal stack nodes an evaluate can leave
  meets every code. The lowest voltage of each dynamic node whose output must stay low must
  stay 10 % VDD above its output inverter's switching threshold V_M (V_M measured on the
  cell; the margin 0.18 V at tt, 0.16 V at ss), and the output below 0.1 VDD. When the keeper
  tests were written (3bcc4fa; no report keeps that run) the inverter's output reached 0.1 VDD
  with its input 3.3-4.1 % VDD above V_M; the rest of the 10 % is room for supply bounce,
  coupling and input noise the bench does not model.
- **Stopped clock**: clk held high for 1 us after each output's worst charge-sharing pair;
  every dynamic node must end within 10 mV of VDD: held by its keeper against leakage and
  the charge it lent to the stack.
- **Noise pulse**: on the worst (code, low rail) of the DC noise search, the largest pulse
  height that flips no output at widths 100, 300 and 1000 ps, and the largest full-VDD width
  (reported, not gated: the DC noise margin of at least 0.60 V is the gate).
- **Faults, each must fail**: the cell with its keepers removed (the charge-sharing or the
  stopped-clock test; measured in `reports/domino.md`: the stopped clock on every cell at every
  corner, both tests on ao21_d1 at ss), and an asymmetric cell (ao21) wired with two input pairs
  swapped (function).
- **Second bench**: every evaluate and precharge delay again from a second bench
  (`amrail.char.domino_check`: its own sources, waveform dump and crossing search; the cell
  netlist, stimulus constants, codes and logic model it shares with the first) within 0.5 %,
  and the clk capacitance by charge and by small-signal analysis within 5 %.

### Charge sharing on cells with many codes

Every ordered pair of codes is simulated for a cell of at most 8 codes (the library's cells).
Above that (the G3, H4 and I4 gates have 64 to 256 codes: 65,536 pairs) the charge-sharing
test walks the worst pairs that `amrail.char.sharing` ranks from the evaluate network at
switch level (`amrail.char.switch`): for each code holding an output low, the internal nets
its conducting network joins to the dynamic node, weighted by their estimated capacitance;
for each such code, the previous code that leaves most of that capacitance discharged, with
the charge the previous code's falling gates pull out of it and the code's rising gates push
in (the module docstring states the score exactly). The three best pairs per output go to
the keeper bench. On every library cell and output, the lowest node voltage over these
candidates equals the lowest over every ordered pair within 0.9 mV at tt and ss (tolerance
2 mV; `tests/test_sharing.py`, `reports/sharing.md`, `make sharing`). On the 64-code cells
(the G3 and I3 gates and their x4 variants), where every ordered pair still runs in chained
pieces, it agrees on every one but `g3_d2_l`, which it misses by 4.9 mV at tt and 2.8 mV at ss
(`reports/sharing.md`; `unmet.toml`); the 256-code H4 and I4 gates have no exhaustive
comparison.

## What a cell owes before it leaves the list

Every view (GDS/.mag from the build, LEF, Liberty at every shipped corner, Verilog model,
hand CDL in `cells/`), then the checks that run over every library cell (DRC in both tools
between taps and in abutment arrays, LVS, function after extraction at every corner). The
proofs and blocks that use the cells are items of their own (`amrail.mission.PROOFS`,
`BLOCKS`), each with its check.

## Sizing

The device sizes of a domino cell follow one rule, applied to measurements: sweep the cell
with `python -m amrail.char.domino_sizing` (`src/amrail/char/domino_sizing.py`; the figures
and the picks of the library cells are `reports/domino_sizing.md`). A point of the sweep is
the cell's hand CDL with its devices resized by role (precharge, evaluate, foot, keeper,
inverter n and p: found from the wiring, checked against the device names `MPRE_*`,
`MH*`/`ML*`/`MG*`/`MP*`/`MK*`, `MFT*`, `MKP_*`, `MIN_*`, `MIP_*`), every source/drain given
the diffusion Magic extracts from the cell engine's layouts, run through the domino bench
(`amrail.char.domino`) at `tt_025C_1v80` and `ss_100C_1v60`. All gates are L 0.15 um but the
keeper's; no nfet is narrower than 0.36 um (below 0.42 um it is the kit's
`special_nfet_01v8`), no pfet narrower than 0.42 um.

1. **Admissible sizes**: every device fits one finger of its row (n 1.085 um, p 1.18 um:
   the engine's template, `route.plan.ROW_W_MAX`; a second finger costs a column, at least
   a site), the cell is functional, and its DC noise margin is at least
   0.70 V, at every corner: `KEEPER_NM_MIN` (0.60 V, the evaluate nfet's threshold) plus
   0.10 V of headroom for what the two corners do not vary (local mismatch, the skewed
   fs corner the library does not ship, coupling from wiring).
2. **Evaluate nfets** (the foot at the same width): the narrowest admissible width of the
   sweep (0.42, 0.64, 0.8, 1.0 um) whose step to the next width buys e < 0.25 at every
   corner, e = (relative t_eval gained) / (relative width added); or whose next width is not
   admissible. A wider evaluate nfet costs its input rails' capacitance in proportion
   (C_in 0.98 -> 1.52 fF from 0.64 to 1.0 um on and2_d1), and the stage driving that rail
   slows by about C_in / 5 fF of its delay per relative width: below e = 0.25 the two
   stages together are no faster. It also costs noise margin (0.797 -> 0.747 V at ss: a
   wider nfet leaks more current against the keeper) and area.
3. **Foot** (footed cells): the same rule on the foot alone (0.42, 0.64, 1.0 um). It costs
   clk capacitance (1.45 -> 2.19 fF from 0.42 to 1.0 um on and2_d1).
4. **Output inverter**: n 0.42 um (it only pulls the output down in precharge); p by the
   same rule (0.42, 0.84, 1.18 um). Domino outputs only rise in evaluate, so the
   skew buys t_eval; it costs t_precharge (the output falls later, against a higher
   switching threshold) and energy.
5. **Keeper**: W 0.42 um. L: among the admissible lengths, the one with the lowest t_eval
   at the slowest corner; lengths within 2 % of that count as equally fast, and the longest
   of them is taken: the weakest keeper, the long-L keeper every dynamic node carries, for
   no measurable delay. Not the longest admissible L: the keeper's gate hangs on the
   output, and its W x L loads it. Measured on and2_d1 (ss): t_eval falls from L 0.15
   (197.7 ps, contention) to a flat bottom at L 0.25-0.5 (181-183 ps) and rises again to
   226.3 ps at L 2.0, whose energy is 27 % higher and whose margin (0.697 V) fails the
   0.70 V floor; a wider keeper (0.84/0.15) fights the evaluate stack to 453.7 ps.
6. **Precharge pfet**: the narrowest admissible width (0.42, 0.64, 0.84, 1.18 um) with
   t_precharge <= t_eval at every corner, so that the precharge half-cycle never sets the
   clock; when no swept width gets there, the same e < 0.25 rule on t_precharge. It costs
   clk capacitance.
7. **Order**: evaluate, foot, inverter p, keeper, precharge, each pick fixed before the
   next is swept. A cell built in parts takes the pick of its heaviest part. A role not
   swept on a cell takes the pick of its form's reference cell (and2_d1 for D1, and2_d2
   for D2).

The adder's remaining cells ("The adder's remaining cells" above) take the reference cells'
picks for these roles (the sum-select gate's shared carry-select stack and the G7:0 and
Manchester generate and kill nfets are evaluate nfets, rule 2), and add three roles, each swept by `make prelayout`
(`amrail.char.prelayout.role_sweeps`; figures in `reports/prelayout.md`, "Sizing of the
roles the rule did not cover"). Admissible there means: functional at every corner and every
keeper gate met (charge-sharing margin, output level, stopped clock) at every corner; the DC
noise margin, which rule 1 asks for, is not measured on these cells yet (`unmet.toml`).

8. **Manchester pass nfets** (`MPS_*`): the evaluate rule (2) on the chain's t_eval, swept
   0.42, 0.64, 0.8, 1.0 um on the h chain of each form (the l chain is its mirror). Every
   step buys e >= 0.25 (the pass nfets set the chain's delay: 5 in series to the far node),
   so the rule stops at the sweep's end, 1.0 um, in both forms (D2 at 0.8, its evaluate
   pick, would be 11 % slower at ss).
9. **Internal precharge** (`MPI_*`): where the keeper tests fail without one, a clocked pfet
   on the stack node next to the dynamic node with the most diffusion, then the next, until
   every margin meets the gate at every corner; W the narrowest admissible (0.42, 0.64 um
   swept on `h4_d1_l`, the cell with the least margin). Swept with and without on every cell
   that has one: without it each fails the charge-sharing gate at ss.
10. **The input gate's static inverter** (`MIXN`/`MIXP`): n 0.42 um, p the narrowest
    admissible (0.42, 0.84, 1.18 swept). x is static and settles in the precharge (the bench
    applies it a quarter period before the clock rises), so the inverter is off the evaluate
    path: t_eval moves by 1-2 % across the sweep.

What the rule picked (`reports/domino_sizing.md`): D1 cells precharge 0.84, evaluate 1.0,
foot 0.64, keeper 0.42/0.5, inverter 0.42/0.84; D2 cells precharge 1.18, evaluate 0.8,
keeper 0.42/0.5, inverter 0.42/1.18. Evaluate 1.0 (D1) is the widest swept, and precharge
and inverter p 1.18 (D2) the widest finger the p row holds: there the rule stops at the
sweep's or the row's end, not at a knee. The D2 and2, or2 and ao21 do not reach
t_precharge <= t_eval (and2_d2 97.4 / 142.4 ps against 95.8 / 134.6 ps at tt / ss): their
precharge is the slower phase. The figures carry no wiring capacitance; after extraction
the delays are longer (`reports/domino.md`).

## Sizing for the load

The sizes above were picked at the domino bench's 5 fF load (`reports/domino_sizing.md`). In
the 8-bit adder a cell drives up to five input
pins and their wire, so the adder takes drive variants where its loads ask for them; the x1
cells stay in the library as they are, the least-area cells, and a variant is used only where
the adder's load asks for it.

**Variants** (`amrail.cells.drive`). A variant is its x1 cell's schematic, device for device and
net for net, with the widths of some roles multiplied; `cells/<cell>_<kind>.cdl` is written
from `cells/<cell>.cdl` by `amrail.cells.drive.write` and `tests/test_drive.py` holds the
committed file to it. A device wider than one finger of its row is folded into fingers by the
cell engine.

- `_x4`, the output drive x4: the output inverter's pfet x4 (it alone sets the rising output,
  the only edge on the evaluate path), the foot x4 (the dynamic node now carries the larger
  inverter's gate) and the precharge pfet x2. The evaluate nfets keep their widths: the
  variant's input pins load its drivers as the x1 cell's do, so choosing it does not slow the
  stage before.
- `_s2`, the evaluate stack x2, for the pass chains (the Manchester cells): evaluate and pass
  nfets x2, foot x4, the precharge, internal precharge and keeper pfets x2 (the keeper holds
  against a stack twice as wide, the x1 cell's ratio), the output inverter's pfet x2.

A variant keeps every device of its x1 cell, the internal precharge pfets included: `make
prelayout` simulates it like the other planned cells (function, charge sharing, stopped clock
at tt and ss) but does not sweep its roles; the sweeps of "Sizing" size the x1 cells.

**The rule** (`amrail.block.adder_loads`; its table, for every domino output of the adder, is
`reports/adder.md`, "Loads and drives").

1. The load of an output: the gate capacitance of the input pins it drives (ngspice per um of
   W at each kind of device, times the widths each pin gates in the CDL of the cell the netlist
   uses) plus the adder's wire estimate per pin (`docs/adder.md`). The gate alone: no Miller
   charge, so a little below what a cell bench measures while the cell evaluates.
2. The output inverter's electrical effort h = C_load / C_inverter (its nfet and pfet gates).
   By logical effort a stage is fastest near a fan-out of 4, the inverter that the delays are
   counted in (FO4): a cell takes `_x4` where h at x1 is above 4. A cell with several outputs
   takes the largest any output asks for.
3. A pass chain takes `_s2` whatever its load: its far node discharges through three pass
   nfets, the carry in and the foot (five in series, six with the OR carry in), the deepest
   stack of the adder, and at x1 widths the chain was the slowest stage of the path. A chain
   output above h = 4 with the `_s2` inverter has no variant and is refused.
4. A variant's input pins are those of its schematic: `_s2` doubles the chain's input
   capacitance, so its drivers' loads grow. The rule is applied again on the loads of its own
   choice until no cell changes (drives only grow).

**Input order.** In each series stack the latest-arriving input stands nearest the dynamic
node. Arrivals in the adder, by stage: the input gates (a, b, cin); the GPK, G3, H4, I3 and
I4 gates; the chains, G7:0 and the OR2 of G^1_3:0; the sum and carry selects. So the chains
take their carry in (G^c_3:0, a stage-2 output, the latest with p_0) on top of the first pass
nfet, `manchester3or` its two carry-in nfets there, and the carry select its G7:0 rails at the
top, cin below them and p at the foot. I3's six inputs all come from input gates: no order
among them. With I3:1 in place of I4:1 no stack takes cin twice (the x1 I4 gate's a0 and b0 on
one net). The one stack that departs from the rule is the sum select: its c0/c1 rails (stage 3)
stand under p, g and k (stage 2), because the two rails share the carry-select network there
(12 evaluate nfets); with c0/c1 on top each rail needs its own (22).

**Room for layout.** The keeper gate before layout is the one of "Keeper tests and faults" (the
dynamic node at least 10 % VDD above its inverter's V_M), but a layout moves the margin: on the
x1 `h4_d1_l` the diffusion model alone moved it by 50 mV at ss (a figure written in at 94ab194;
no report keeps the run without the diffusion model), and its wiring will move it again, by an
amount not measured yet. Every
cell the adder uses keeps at least 0.15 V above the gate at ss before layout: the least is
`h4_d1_l_x4`, 0.317 V against the 0.16 V gate (its x1 cell: 0.173 V), then `i4_d1_l_x4`
0.376 V and `carry_select_d1_x4` 0.398 V (`reports/prelayout.md`). The larger output inverter
of an `_x4` cell adds its gate to the dynamic node, so the charge its stack borrows droops the
node less. The check after extraction is not done for these cells: `i3_d1_h`, `i3_d1_l`,
`manchester3or_d1_l` and eight variants have an engine layout (`reports/engine.md`), the others
do not route, and the domino benches after extraction (`make domino`) run on library cells
only; the check stands in `unmet.toml`.
