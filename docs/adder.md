# The 8-bit adder at transistor level, before layout

The reference adder worked cell by cell and failed when wired ("some outputs remain
indeterminable under certain test cases", High Speed Adder Design: Constructing an 8bit
Naffziger Adder, abstract and section 5.0). This page says how amrail's adder
(`block/amrail_adder8.v`) is run wired at transistor level before any new layout, what the
run measures, and what sets its speed. The figures are in `reports/adder.md`, section
"Transistor level before layout", written by `make adder`, which names its commit.

## The netlist (`amrail.block.adder_spice`)

One SPICE netlist: every cell's hand CDL (`cells/<cell>.cdl`) written as the cell benches write
it (the source/drain diffusion the cell engine draws), one X card per instance of the Verilog
netlist, and a capacitor on every net for its wire. The wire is an estimate, stated and not
extracted: 2.09 fF per input pin on the net, that is 15.3 um of met2 at the sky130hs platform's
signal-wire capacitance (its `setRC.tcl`), 15.3 um being a third of the side of a square that
holds the adder's 927 transistors at the built domino cells' LEF area per transistor at 70 %
utilisation (`reports/adder.md` gives the figures of its run; `amrail.block.adder_spice` takes
the count from the netlist's inventory). A placed net's pins stand nearer each other than random points, so the figure is a
guess for a placed block, not a bound; the layout will replace it with extraction.

## The bench (`amrail.block.adder_bench`)

Each step is one add: precharge (clk low, the new a, b, cin applied a quarter into it), then
evaluate. clk and the inputs are 50 ps ramps from ideal sources (no clock tree). Every output
rail drives four `amrail__inv_1` (hand CDL). A chain of five `amrail__inv_1`, each driving four,
runs in the same deck on its own supply: the FO4 delay of the corner is its third stage's mean
of rise and fall delays.

Judged on every rail that a domino cell drives (110; 128 before the carry select on Cin), per step: below 0.1 VDD at the end of
precharge; a high rail above 0.9 VDD at the end of evaluate; a low rail never above 0.1 VDD
during evaluate (the level the keeper tests use for an output that must stay low). Measured per
step: the delay (clk's 50 % rise to the last sum or carry rail's 50 % rise), the precharge
(clk's 50 % fall to the last high rail below 0.1 VDD), the energy per add (VPWR's charge x VDD
from clk's rise to the next rise) and the clock's energy beside it (the clk source's signed
charge x VDD over its high half). The shortest period is found by bisection over five rounds,
a period passing when every step of the sequence passes with clk high half the period.

A second bench (`amrail.block.adder_recheck`) shares no measurement code: its own deck and
sources, ngspice `meas` statements for the same delay and energies, the expected rails taken
from the integer a + b + cin. `tests/test_adder_recheck.py` runs it on the four longest-carry
steps at tt and compares each step's delay (3 %), energy and clock energy (5 %) with the
report's table; damaged copies of the report (a delay doubled, an energy halved, a clock energy
doubled, a precharge time in place of a delay) are each caught.

## The vectors (`amrail.block.adder_vectors`)

Every net of the netlist is evaluated from the cells' logic models over all 2^17 (a, b, cin) at
once; the vectors are chosen on that evaluation:

- **longest carry**: a xor b = 0xFF for each Cin, the propagate on either operand;
- **charge sharing**: for every output of every H4 and Manchester instance (the chains with an
  OR carry in, `manchester3or`, among them), the worst
  (previous vector, vector) pair by the charge-sharing method of `amrail.char.sharing` (the
  droop the previous code's discharged internal nets take from the dynamic node), ranked over
  the codes the instance sees in the adder; the pairs are chained so each previous vector
  directly precedes its vector;
- **most rails toggled**: every dual-rail pair has one rail high in every evaluate, so as many
  rails rise in every add; the vector whose complement changes the most domino rails (a = b = 0,
  cin = 0 against all ones: 102 of the present netlist's 110; 118 of 128 before the carry
  select on Cin) is run as v, ~v, v;
- **random**: 24 vectors with a fixed seed, a score and not a gate.

By the method, the Manchester chain outputs c1 and c2 of `manchester3` and c2 of
`manchester3or` droop on no reachable pair (their shared sets hold only precharged nodes), so
their worst pair is a trivial one, listed as such; c1 of `manchester3or` droops on some (the
method's score 0.10 on the h rail, 0.09 on the l rail, against 0.39 and 0.38 at its c0). The
present netlist gives 20 targets (22 before the carry select on Cin, whose H8:5 gates are
gone).

Not run on the adder: the stopped clock (clk held high 1 us) and the DC noise margins. The
stopped clock is run per cell, on every planned cell's hand CDL at tt and ss
(`reports/prelayout.md`); a held evaluate of the whole adder (a microsecond of simulated time
on about a thousand transistors) is not run here. The run has no clock tree: clk is an ideal ramp.

## Faults

Two deliberate test bugs, patches applied to copies by `tests/test_adder_bench.py`: the keeper
of the H4 gate's l rail removed (`tests/cases/adder/h4_l_keeper_removed.patch`) must make the
bench fail a step on u_h41_l's charge-sharing pair at ss; two wires
crossed (`tests/cases/adder/swap_two_wires.patch`) give wrong sum rails on the first step whose
logic it changes.

## What set the critical path, and what was done

The first netlist (every cell x1, `I4:1` with `T_0 = Cin`, an OR2 in front of chain 2, the
carry out in six stages) gave 17.4 FO4 at tt (1308 ps, FO4 75 ps) and 18.7 FO4 at ss, measured
by `make adder` at commit bb8e65d. Its path, stage by stage (`reports/adder.md`, "Before and
after"):

| stage | cell | at tt | why it was slow |
|---|---|---|---|
| Cin input gate | input_gate_d1 | 4.7 FO4 | Cin drove 13 input pins (I4 took it on a0 and b0, eight sum selects, the OR2s and ANDs of the carry out) and their wire through a 0.42/0.84 um inverter |
| I4:1 | i4_d1_h | 4.2 FO4 | a series stack of four parallel pairs; Cin entered next to the foot |
| G^1_3:0 | or2_d1 | 1.9 FO4 | a whole domino stage that only ORed G3:1 and I4:1 |
| Manchester chain 2 | manchester3_d1_h | 3.9 FO4 | three pass nfets, the carry in and a 0.64 um foot in series to the far node |
| sum select, bit 7 | sum_select_d1 | 2.9 FO4 | a 0.84 um output pfet driving four inverters and wire |

What changed, each step kept in the z3 proofs and the Icarus run of all 2^17 vectors:

1. **Structure** (`docs/equations.md`, items 9, 12 and 13). With `T_0 = Cin` inside `I4:1` the
   pseudo-carry 1 was already the true carry for both values of Cin, so the Cin rails sat on
   the path for nothing. `I3:1 = T3 T2 T1` (`i3_d1_h/_l`) replaces it and the netlist is a true
   carry select on Cin: Cin enters only at the sum selects, the carry select and chain 1, two
   stages after it arrives. Chain 2 of pseudo-carry 1 takes `G3:1 + I3:1` at its carry in
   (`manchester3or`: two parallel nfets on the h rail, two in series on the l rail), so the
   OR2 stage is gone from the path; it stays only for the sum select of bit 4. The carry out is
   one gate, `carry_select_d1` (`G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0)`), in place of nine.
2. **Sizing for the load** (`docs/domino.md`, "Sizing for the load"): each output's load and
   the rule's choice are `reports/adder.md`, "Loads and drives". 56 instances take their `_x4`
   variant, the six chain halves `_s2`, seven stay x1.
3. **Input order**: the latest input next to the dynamic node in every stack but the sum
   select's (same section; `tests/test_drive.py` checks every instance of the adder).

After (`make adder` at commit d69db40, `reports/adder.md`): 7.7 FO4 at tt (579 ps, FO4 75 ps)
and 8.4 FO4 at ss (928 ps), on a = 0x00, b = 0xFF, cin = 0, last rail s_h_6; every step right at
both corners; 927 transistors (1067 before). The path at tt: an input gate (x4) 1.1 FO4, the
G3:1 gate (x4) 2.3, Manchester chain 2 (s2) 2.5, the sum select (x4) 1.8. The step's target of
at most 9 FO4 at tt is met; the project's target of 5 FO4 is not and stands in `unmet.toml`.
The price: the clock's energy per add 1.86 pJ at tt against 1.23 pJ before (the feet x4), VPWR
4.77 pJ against 4.48 pJ (before: `reports/adder.md` as committed in f8f73e7, from `make adder`
at bb8e65d).

What would shorten it further, not done: each of the four stages is now 1.1 to 2.5 FO4; the
chain is the slowest (three pass nfets in series), then the G3:1 gate (a three-deep stack).
Unfooted (D2) stages behind the input gates would drop the foot from every stack but need a
delayed precharge clock ("Forms" in `docs/domino.md`).

The static hs adder synthesised from `a + b + cin` by Yosys with the platform's script (ripple
full adders) times at 1546 ps at tt in OpenSTA with the same load and wire estimate
(`amrail.block.hs_adder`); the paper's adder reaches about 10 FO4 (its abstract).
