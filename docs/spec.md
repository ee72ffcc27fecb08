# The spec

`spec.toml` at the repository root is the one place for amrail's corners, their RC pairs, the
sign-off derates, the design limits and the block constraints. `src/amrail/spec.py` reads it;
the code that needs a corner, a limit or a constraint takes it from there (`sim.ngspice.CORNERS`,
the block's Liberty in `block/flow.py`). `tests/test_spec.py` holds every SDC, flow config and
Liberty file in the repository against it (`src/amrail/spec_check.py`), with damaged copies that
must fail.

| section | holds | checked against |
|---|---|---|
| `[corners.<name>]` | model corner (section of the kit's `libs.tech/combined/sky130.lib.spice`), temperature, supply voltage, RC corner (`min`/`nom`/`max`: the kit's `libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`) | the corner's own name, the kit's `<model>_<T>C_<V>v<VV>` of its model, temperature and voltage; its RC corner the one its model pairs with: `ss` with `max`, `ff` with `min`, `tt`, `sf`, `fs` with `nom` (`spec_check.check_spec_corners`); every Liberty header: library name `amrail__<corner>`, `nom_voltage`, `nom_temperature`, the one `operating_conditions` group and `default_operating_conditions`, `voltage_map` of VPWR/VPB/VGND/VNB; the ngspice benches' corners; every flow config's `LIB_FILES` and `RCX_RULES` (each Liberty the flow reads is of the block corner, and the RC rules are that corner's) |
| `[derates]` | `early`, `late`: the timing derates for the sign-off of blocks | every SDC: exactly one `set_timing_derate -early` and one `-late`, with these values, on all delays |
| `[limits]` | `max_transition_ns` (as `sky130_fd_sc_hs` sets `default_max_transition`); every output pin's `max_capacitance` inside its tables | every Liberty: `default_max_transition`, each pin's `max_transition`, each output's `max_capacitance` below the largest load index of its tables |
| `[block]` | the block's corner, clock port, clock period, input and output delays | every SDC under `block/`: one clock on the clock port with the period; the input delay on every input but the clock, the output delay on every output, both relative to that clock; nothing else |

Corners today:

| corner | model | temperature | voltage | RC |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.80 V | nom |
| ss_100C_1v60 | ss | 100 C | 1.60 V | max |

How the files are read: an SDC is run by `tclsh` with recording stubs for the SDC commands (an
SDC command the check does not know is reported, not passed over), against the ports of the
block's Verilog; a flow config is evaluated by `make` together with the platform's `config.mk`,
which ORFS reads after it, and with the flow's command-line overrides (`block.flow.make_overrides`),
so a variable the platform sets again with `=` shows its real value; Liberty files by
`char.libparse`.

A figure of the spec not met yet stands in `unmet.toml` (today: the Liberty limits).
