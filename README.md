# amrail

Dual-rail domino standard cells for SKY130, generated from PCells and solvers, in rows that
abut `sky130_fd_sc_hs` (ORFS platform `sky130hs`). Target: the 8-bit Naffziger adder on Ling's
equations (High Speed Adder Design: Constructing an 8bit Naffziger Adder; `docs/equations.md`).

## Set-up: two commands

```
make lib     # builds the library: build/gds/amrail.gds (every cell a top cell) and build/mag/
make test    # runs every check (what .ci/run runs)
```

Both create `.venv` and install what the project imports (gdstk, ortools, z3-solver, networkx,
klayout, pytest, pytest-xdist) on first use. The tools come from the machine: Magic, netgen,
KLayout, ngspice, OpenSTA, OpenROAD/ORFS (`$FLOW_HOME`) and the kit in `$PDK_ROOT/sky130A`.
`make test` uses all cores (`JOBS=N` to change).

Other targets: `make sweep` (PCell DRC/LVS sweep, writes `reports/pcell_sweep.md`),
`make proofs` (z3 proofs of the adder equations), `make views` (regenerates the committed LEF,
Liberty and Verilog views), `make check` (the per-cell check chain with stage timings),
`make solver` (CP-SAT placement against the Euler baseline, `reports/solver.md`), `make engine`
(every test CDL, the larger footed domino netlists of `tests/cases/engine`, the library's domino
cells and every part of the adder's cells through placement, z3 routing, DRC, LVS and OpenROAD pin
access, each beside its figures before the pin bars, `reports/engine.md`), `make domino`
(the library's domino cells after extraction: function, delays by two benches, clk capacitance,
keeper tests and their faults, beside the nearest hs cells, `reports/domino.md`), `make sizing`
(the domino sizing sweep and its rule, `reports/domino_sizing.md`), `make abutment` (every amrail cell
beside every hs cell, `reports/abutment.md`), `make channels` (the gate-contact
channel proof sweep, `reports/channels.md`), `make prelayout` (the adder's cells with a hand
CDL and no layout yet: function, keeper tests and the sweeps of their new device roles,
`reports/prelayout.md`), `make sharing` (the charge-sharing method against every
ordered pair of codes, `reports/sharing.md`), `make adder` (the structural 8-bit adder in
Icarus and its inventory, then at transistor level in ngspice at tt and ss with the static hs
anchor beside it, `reports/adder.md`, `docs/adder.md`), `make unmet` (prints the list of unmet
figures by release, with a count per release), `make release` (tags `v<version>`; refused while that list holds a row).

## Tests, unmet figures, releases

- **One list of unmet figures**: `unmet.toml`. Each row names a figure not met yet or an item
  of the mission not built yet (`amrail.mission`, `docs/domino.md`), its target, the value
  measured now, its release and the tests that measure it; `make unmet` prints the rows by
  release with a count per release. Those tests still run, as strict expected
  failures: one that starts to pass while its row is listed fails the run, so the row must go.
  `.ci/run` prints the list at its end; `make release` refuses while it holds a row.
- **No skips.** A test that needs a tool or the kit says so (`@pytest.mark.needs("magic",
  "$PDK_ROOT")`); when it is missing the test fails and names what to install
  (`amrail.verify.tools.HOW_TO_GET`). A skip of any kind fails the run (`amrail.pytest_policy`).
  `.ci/run` installs the Debian packages of missing tools (klayout, ngspice, netgen-lvs, iverilog,
  yosys); Magic, OpenROAD/OpenSTA, ORFS and the kit come with the machine.
- **Run hygiene.** Scratch folders carry the xdist worker id (a result computed once per run is
  computed in the folder of the worker that ran it, `tests/conftest.py:run_once`); every ngspice
  deck sets `set num_threads=1`; CP-SAT runs on one worker with seed 0 and limits in
  deterministic time (`dtime`), z3 with `rlimit`, the maze router by rounds, ORFS with `OR_SEED`.
- **The spec** (`spec.toml`, `docs/spec.md`): corners with their RC corners, sign-off derates,
  design limits, block constraints; every SDC, flow config and Liberty header is held against
  it (`tests/test_spec.py`).
- **Gates** (`docs/gates.md`): every pass/fail check with its limit and the tests that put it
  just past the limit on each side, the tests of each worst, least or greatest value in both
  orders, and the tests that remove or garble each gate's input.
- **LVS** fails on any netgen report line that mentions property errors (a hierarchical block
  never prints the flat "Property errors were found") and on a library cell whose ports stand
  in another order than on its schematic's `.SUBCKT` line; on every library cell, one device
  grown just past netgen's tolerance fails LVS alone and the same device just inside passes,
  and two ports swapped on the schematic fail it (`tests/test_damage.py`); Magic extracts from
  the drawing shapes alone, every pin shape on its drawing (`docs/gates.md`, "LVS topology",
  "LVS properties").

## Layout of the code

| path | job |
|---|---|
| `src/amrail/rules.py` | the one rules table, by kit rule name |
| `src/amrail/template.py`, `row.py` | the row template (see `docs/template.md`) and its frame |
| `src/amrail/pcell/` | `fet.py` fingered nfet/pfet, `contact.py` contact/via stacks, `tap.py` taps |
| `src/amrail/cells/` | cell generators (`chain.py`), the cell library (`library.py` primitives, `domino.py` domino cells, `@cell` registry), engine solutions kept by input (`solved.py`) |
| `src/amrail/writer/` | GDS, LEF, Liberty and Verilog writers |
| `src/amrail/verify/` | Magic, KLayout, netgen wrappers; arrays, XOR, damaged copies |
| `src/amrail/sim/`, `char/` | ngspice benches, functional checks, NLDM characterisation |
| `src/amrail/logic/` | cell functions and z3 proofs of the adder (`docs/equations.md`) |
| `src/amrail/cdl/`, `place/` | CDL reader, CP-SAT placement (`cpsat.py`, and `cluster.py`: one part per output stage, for cells too dense for the tracks) and Euler baseline |
| `src/amrail/route/`, `engine.py` | z3 gate-contact packing and li1/met1 track assignment; CDL -> cell (imports nothing of `cells/`, `char/`, `verify/`: `tests/test_layers.py`) |
| `src/amrail/engine_report.py`, `verify/engine_cells.py` | the engine's cases built, checked (DRC, LVS, pin access) and reported, above the engine |
| `src/amrail/char/domino*.py`, `keeper.py`, `beside_hs.py` | domino benches: function over all dual-rail codes, delays, energy, noise margin (`domino.py`); a second delay bench and clk capacitance (`domino_check.py`); charge sharing, stopped clock, noise pulses (`keeper.py`); the nearest hs cells (`beside_hs.py`); sizing (`domino_sizing.py`); the library's domino cells after extraction (`domino_library.py`) |
| `src/amrail/char/switch.py`, `sharing.py`, `prelayout.py` | a hand CDL at switch level against its logic model (`switch.py`); the worst charge-sharing pairs from the evaluate network (`sharing.py`); the cells without layout simulated before layout (`prelayout.py`) |
| `src/amrail/block/adder.py`, `block/amrail_adder8.v` | the structural 8-bit adder: its netlist check, its Icarus run on every vector (`block/amrail_adder8_tb.v`), its inventory |
| `src/amrail/block/adder_spice.py`, `adder_vectors.py`, `adder_bench.py`, `adder_recheck.py` | the adder at transistor level before layout: its SPICE netlist with a wire estimate, the vectors by their methods, the bench, and a second bench (`docs/adder.md`) |
| `src/amrail/block/hs_adder.py`, `block/hs_adder8.v` | the static anchor: `a + b + cin` synthesised onto sky130_fd_sc_hs by the platform's script, its cells, transistors, Icarus run and OpenSTA delay |
| `src/amrail/mission.py` | the mission item by item (domino cells, proofs, blocks; `docs/domino.md`) with the check that decides each (`tests/test_mission.py`) |
| `src/amrail/unmet.py` | the list of unmet figures (`unmet.toml`) by release |
| `cells/*.cdl` | hand-written schematics |
| `lef/`, `lib/`, `verilog/` | committed views, regenerated and compared by the tests |
| `reports/` | short tables written by the build from measurements |

## Where things stand

Each figure below names the report it comes from; the report's head names the command and the
commit of the run that wrote it.

**Status.** The list of unmet figures (`make unmet`) holds 94 rows (Release 1: 2; Release 2: 51; Release 3: 39; After the 8-bit block: 2).
It holds every figure not met and every item of the mission not built yet (`amrail.mission`:
the domino cells of `docs/domino.md`, their proofs, the adder blocks and the variants after
them), each with the test that decides it (`tests/test_mission.py`); `docs/gates.md` lists them
by kind ("Unmet, skipped and waived checks"), and `make release` refuses while the list holds a
row. Built today: the Release 1 primitives, the Release 2 engine below, and the first domino
cells in the library (dual-rail AND2, OR2, AO21 and the GPK, each footed and unfooted); their
Liberty views are not written yet, so they still stand in the list, and 11 of the 12 draw more
signal met1 than their target (`reports/engine.md`; below).

| report | what it shows |
|---|---|
| `reports/pcell_sweep.md` | 170 PCell instances (nfet W 0.36-2.0, pfet W 0.42-2.0, L 0.15/0.5/1.0, 1-6 fingers, stack depth 1-3, contact subsets, shared diffusion): all clean in Magic `drc(full)` and the kit's KLayout deck, `.mag` = GDS, extracted W/L/fingers as requested, netgen LVS clean; wrong-W schematics fail |
| `reports/check_chain.md` | the cells of its run (the Release 1 cells; the later cells are checked the same way by `make test`, `tests/test_cells.py`) between taps and in abutment arrays (self, mirrored, flipped row, next to hs cells): 0 Magic, 0 KLayout; LVS against the cells' CDL in `cells/`; no cell equal to an hs cell by XOR |
| `reports/cells.md` | each cell beside the nearest hs cell at tt (sites, devices, delay, energy, C_in, leakage); skewed inverters' thresholds and delays; clock buffer drive |
| `reports/block.md` | a block of every amrail cell (the domino cells in a dense region) and hs cells placed and routed by ORFS (sky130hs): every pin reached, 0 detailed-route violations, 0 Magic, 0 KLayout, LVS match on the re-streamed GDS |
| `reports/solver.md` | CP-SAT placement (proven optimal sites) against the Euler baseline for the Release 2 test netlists |
| `reports/engine.md` | the engine's cases from CDL: transistors, sites, CPU seconds, signal met1 and its share of the area between the rails, each beside its figures before the pin bars (`reports/engine_before.md`), DRC, LVS and OpenROAD pin access of each, and why a case not built was not |
| `reports/abutment.md` | every amrail cell between every sky130_fd_sc_hs cell with a layout (390) and beside every amrail cell, plain and mirrored, in normal and flipped rows: 0 KLayout markers at every boundary, 0 Magic errors on the amrail pairs (`make abutment`; `docs/template.md`, "Implants at the cell edges") |
| `reports/channels.md` | gate contacts under the n row, over the p row and in the other row's hole (docs/template.md): twelve fixed placements at the channels' limits (nfet W 0.705 beside a bottom pad, pfet W 0.755 beside a top pad, on columns of one finger and on paired ones, pads 0.50 apart, a supply strip beside a pad, a pad in the hole 0.465 / 0.51 from a neighbour's diffusion in that row) clean in Magic and KLayout in every array and matching in LVS; one grid step past each limit flagged (licon.14 and licon.9 by Magic only, li.3 by both) |
| `reports/domino.md` | the library's domino cells after extraction at tt and ss: sites, transistors, function, delays (checked by a second bench), energy, clk capacitance, noise margin, charge-sharing droop, stopped clock, noise pulses, keeper W/L; the faults each test catches; beside the nearest hs cell |
| `reports/domino_sizing.md` | the sizing sweep of the domino cells and the sizes its rule picks (`docs/domino.md`, "Sizing") |
| `reports/prelayout.md` | the adder's cells without layout (hand CDL, the engine's diffusion) at tt and ss: function over every valid code, V_M, charge sharing on the worst pairs, stopped clock; the sweeps of the Manchester pass nfets, the internal precharge and the input inverter |
| `reports/sharing.md` | the charge-sharing method's candidates against every ordered pair of codes |
| `reports/adder.md` | the structural adder in Icarus (vectors right of 2^17, precharge failures) and its cells and transistors beside the paper's Table 2; at transistor level before layout at tt and ss: every chosen vector judged on every rail, delay in ps and FO4, precharge, energy per add, shortest period, the critical path, beside the paper and a Yosys-synthesised hs adder |
| `reports/test_times.md` | the test suite's time by stage, written by the last measured run (its CPU count in the section title) |

**Release 1 cells** (`reports/cells.md`): `inv_1` (2 sites; hs inv_1 is 3), `inv_2` (3),
`invhs_1` and `invls_1` (high/low skew, 2), `clkbuf_2` (5) and `clkbuf_4` (7), `tiehi`, `tielo`
(2 each), `tap` (1), `fill_1/2/4/8`. The adder equations are proven in z3 (`make proofs`,
`docs/equations.md`).

**The engine** (`make engine`; every figure of this paragraph from `reports/engine.md`, beside
its figures at 2a073e6 in `reports/engine_before.md`). From CDL, nand2 (3 sites), nor3 (4),
aoi21 (4), aoi22 (5), xor2 (7), mux2 (8) and ao21 (6) come out clean in Magic and KLayout DRC,
match in LVS and give OpenROAD pin access on every pin in all four orientations (hs a22oi_1 6,
xor2_1 8, mux2_1 9, a21o_1 7 sites: `reports/solver.md`); `make test` also simulates them after
extraction at tt and ss. When routing fails at the placement's own width, the engine tries up
to four other gate orders of that width (CP-SAT enumeration) before it adds a site; mux2 routes
in 39 CPU s (510 at 2a073e6) with two gate pads under its n row (the staggered packing). Of the
report's 76 cases, 58 are built, each clean in that way. Domino cases: a footed dual-rail AND2
`dand2_d1` (14 transistors, 15 sites, 37 CPU s) with its halves `dand2_h` and `dand2_l` (8 sites
each), the GPK stages `gpk_g` and `gpk_k` (9), `gpk_p` (13; 16 at 2a073e6), the whole GPK
`gpk_d1` (27 transistors, 32 sites; not built at 2a073e6) and the single-rail AO22 `ao22_d1`
(12 sites, 195 CPU s); the two-stage G3H4-type gate `g3h4_d1` (26 transistors) is not routed
up to 30 sites. Of the 28 parts of the adder's cells with a hand CDL, 23 are built, in 379
sites together; the 18 built at 2a073e6 too take 300 sites against 318 there, twelve of them
one to three sites narrower (`h4_d2_l` 17 against 20, `i4_d2_h` 13 against 15), none wider.
Not routed: `manchester3_d1_h`, `manchester3or_d1_h`, `carry_select_d1` and both sum-select
cells (unmet list, with the nets that fight where). Of the 20 drive variants, 8 are built. The
library's domino cells are still far from hs density: 0.86 to 1.00 gates per site against the
hs medians of 1.20 to 1.43.

How the engine gets there (`docs/template.md`): gate contacts sit in five channels (the middle
one between the rows; a bottom one under the n row and a top one over the p row; on a column
with a finger in one row only, a lower or upper one in the other row's hole, so that
neighbouring gates' contacts stand staggered as hs draws them; `reports/channels.md` holds the
channels' limits drawn clean and one grid step past each flagged). Packing chooses each
column's channel with the gaps, as few in the middle as the width allows; a width whose packing
does not route is tried again with gates joined in poly to a same-net neighbour, then
staggered, then with every contact in the middle, before a site is added. The engine uses the
middle and top channels by default (`engine.build_cell`'s `channels` selects). When a cell does
not route, the engine names where the nets fight (`engine.why_not_routed`: per layer, track and
run of sites).

**Domino cells in the library** (`docs/domino.md`; `make domino`; every figure of this
paragraph from `reports/domino.md`), each from its hand CDL in `cells/` solved by the engine at
`make lib`: `and2_d1`, `or2_d1` (13 sites, 13 transistors), `ao21_d1` (15, 15) and their
unfooted forms `and2_d2`, `or2_d2` (13, 12) and `ao21_d2` (15, 14); the GPK as one cell per
output, `gpk_d1_g`/`_p`/`_k` and `gpk_d2_g`/`_p`/`_k` (7 + 9 + 7 sites). Sizes by a stated rule
from a simulation sweep (`reports/domino_sizing.md`): keepers 0.42/0.5 um, every device one
finger of its row. All clean in Magic and KLayout between taps and beside hs cells, LVS
match (`make test`, `tests/test_cells.py`); after extraction at tt and ss:
function over every code, evaluate 147-157 ps footed and 107-120 ps unfooted at tt (a second
bench agrees within 0.01 %), charge-sharing droop up to 309 mV (ao21_d1 at ss) with the dynamic
node at least 0.44 V above the output inverter's threshold (ao21_d1 at ss), every node held
through a 1 us stopped clock; without its keepers every cell fails the stopped clock, and ao21
with two inputs swapped fails function. Beside hs at tt: and2_d2 110 ps and 20.8 um^2 against
and2_1's 95 ps and 8.0 um^2 (the domino cell gives both rails), the GPK 113 ps (unfooted)
against ha_1's 170 ps.

**The adder as a schematic** (`docs/domino.md`, "The adder's remaining cells";
`docs/equations.md`, "The structural netlist"). Every remaining domino cell has a hand CDL in
`cells/`, in both forms (the input gate and the adder's own I3, Manchester-3 with an OR carry in
and carry-select gate D1 only), built in parts: the G3, H4, I4 and I3 gates one cell per rail
(G3H4I4 is the G3, H4 and I4 gates, H8 the G3 and H4 gates on the upper nibble, I4 the I4
gates), G7:0 one cell per pseudo-carry, the Manchester-3 stage (and its form with an OR carry
in) one cell per rail chain, the sum-select gate, the carry-select gate and the input gate
whole; and the drive variants the adder's loads ask for (`_x4`: output pfet and foot x4; `_s2`:
the Manchester chains' stack x2; `docs/domino.md`, "Sizing for the load"). They are not library
cells yet and stay in the unmet list. Before layout (`make prelayout`; figures from
`reports/prelayout.md`), with the diffusion the engine draws, every one computes its model on
every valid code at switch level and in ngspice at tt and ss, and meets the keeper gates (charge
sharing on the worst pairs, stopped clock 1 us); the smallest charge-sharing margin is 0.173 V
(`h4_d1_l`, ss, gate 0.16 V). Eleven cells precharge one internal node, and `sum_select_d1`
one per rail (without it each fails that gate at ss); the Manchester pass nfets are 1.0 um by
the evaluate rule. G3H4I4 with its H4 keepers removed fails charge sharing, and with A4 and A1
swapped fails function, at both corners in both forms (patches applied to copies by
`tests/test_prelayout.py`). Their DC noise margins are not measured yet (unmet list).

**The structural adder** `block/amrail_adder8.v` (`docs/adder.md`; every figure of this
paragraph from `reports/adder.md`: Icarus and the inventory by `python -m amrail.block.adder`,
the transistor level by `make adder`, at the commits its sections name) is a carry select on
Cin: each pseudo-carry is the carry assuming Cin = c, with I3:1 in place of I4:1 and the carry
out one carry-select gate (`docs/equations.md`, items 12 and 13). Its 70 instances, all D1, give
131072 of 131072 vectors right in Icarus with no precharge failure; a copy with two wires
crossed gives wrong vectors (`tests/test_adder.py`). Each instance takes the drive its load asks
for (`amrail.block.adder_loads`: 56 at `_x4`, the six chain halves at `_s2`, seven x1, and a
tie cell). It holds 927 transistors, 110 of them keepers (counted in the cells' CDL); the
reference paper's adder holds 606 and no keepers. Wired at transistor level before layout,
every chosen vector is right on every rail at tt and ss; the worst evaluate delay is 579 ps at
tt, 7.7 FO4 of the same run (928 ps, 8.4 FO4 at ss; the step's target of 9 FO4 met, the
project's 5 FO4 not: unmet list), shortest period 1.47 ns at tt and 2.25 ns at ss, 6.6 pJ per
add with the clock at tt; the static hs adder synthesised by Yosys times at 1546 ps in OpenSTA
with the same load and wire estimate. The first netlist, every cell x1, gave 1308 ps, 17.4 FO4
at tt (`make adder` at bb8e65d; `reports/adder.md`, "Before and after"; `docs/adder.md`,
"What set the critical path").

**Routing over the cells** (`docs/template.md`, "Strip contacts" and "Pins as bars"): in the
sky130hs flow met1 is the block router's first layer, so the engine routes in li1 first. A strip
contact's licon goes where the router puts it (one track of its row, the others free for li1 to
pass over it), a met1 step costs the maze as much as 8 li1 steps. An engine cell's signal pin
is a bar, the li1 of its net that touches its access point, written whole as the LEF port as hs
does; the router keeps one access point per pin free of the cell's met1 and mcons for the block
router's via stack (mcon and via up to met2, either orientation), first by holding each pin's
point while the nets negotiate, then, where that does not route, by looking for one after each
round. OpenROAD reaches every signal pin of every cell in all four orientations (`make test`,
`test_lef.py`), and the demo block (`reports/block.md`) holds every library cell, the 12
domino instances side by side in a region at 92.9 % utilisation: 0 detailed-route violations,
clean in Magic and KLayout, LVS match. The LEF's obstructions are the drawn shapes (checked
against the GDS). Signal met1 of the domino cells (`spec.toml [cells]`: none under 10
transistors, at most 10 % of the area between the rails above; figures from
`reports/engine.md`): ao21_d1 meets it (1.25 um^2, 6.1 %, at 15 sites); the others draw
0.83-4.94 um^2 (8.7-27.9 %), where the hs cells of the nearest size draw none or at most
0.88 um^2; each stands in `unmet.toml` with its figure and its hs neighbour's. What stays in met1 is mostly the nets that join the two rows
across the middle channel's line of gate contacts; hs draws its gate contacts at several
heights and routes in poly. The engine joins a gate to a same-net neighbour's by a poly bar (no
contact of its own); it staggers gate contacts (the five channels above) where a column has a
finger in one row only, or a finger narrow enough for an outer pad; it does not run poly past
other gates.
