# Gates

Every pass/fail check the suite applies, with its limit, where the real check runs, and the
tests that put it just past its limit (and just inside) on each side that has one. A just-past
test fails on the damaged input and passes on the good one. Corners, derates and design limits come from
the spec (`docs/spec.md`); a figure not met yet stands in `unmet.toml`.

| gate | limit | real check | just past the limit (fails) / just inside (passes) |
|---|---|---|---|
| DRC, every rule of the rules table, Magic `drc(full)` and the kit's KLayout deck | 0 errors | `test_rules.py::test_minimum_geometry_is_clean`; every case at its limit in one layout: `test_every_case_at_its_limit_in_one_layout_is_clean[magic/klayout]` | alone: `test_rules.py::test_one_grid_step_below_is_flagged[*]` (5 nm below, flagged by both under the rule's own name; poly.7 Magic only, `test_unchecked_rule_is_absent_from_deck[poly.7]`); upper sides `test_one_grid_step_above_is_flagged[ct.1/via.1a]` (cut 5 nm too large: the deck's ct.1_b/via.1a_b; Magic has no maximum, `test_magic_has_no_maximum_cut_size`), `[LU.2/LU.3]` (diffusion 15.005 um from the tap licon's centre: Magic only; the deck has no LU, `test_unchecked_rule_is_absent_from_deck[LU.2/LU.3]`), `[licon.1]` (licon 0.175: neither tool checks it, so the cut check below does); one case past with every other case at its limit in one layout: `test_one_case_past_in_one_layout_is_named[<rule>-<below/above>-<magic/klayout>]` (the verdict names exactly that rule; KLayout markers lie in that case's window only); placement of a strip shared by fingers of different widths (poly.7 + poly.4 = 0.325 um): `test_place.py::test_checker_refuses_mixed_strip_one_step_narrow[stack/vpwr]`; PCells: `test_pcell.py::test_instance_one_step_below_width_is_flagged` |
| Cuts are exact squares | every licon1, mcon and via of every library cell and engine cell a box of exactly licon.1 / ct.1 / via.1a (0.17 / 0.17 / 0.15 um), touching cuts merged first (`verify.cuts.cut_problems`): the sides no DRC tool judges | `test_cuts.py::test_every_cut_is_an_exact_square[<cell>]`; engine cells `test_engine.py::test_engine_cell_checks` | `test_cuts.py::test_one_cut_one_grid_step_off_is_the_only_finding[<licon1/mcon/via>-<w/h>+5nm/-5nm]` (one cut of inv_1, the rest right: exactly one finding naming cell, layer, position and rule; the unplanted cell passes); `test_two_touching_cuts_merge_into_one_finding` |
| Gate-contact channels (outer pads, pads in the other row's hole) | a finger beside a bottom pad W <= 0.705 um (licon.14), beside a top pad W <= 0.755 um (licon.9 + psdm.5a), on a column of one finger or a paired one, also a wider neighbour sharing its strip; two pads of one outer channel 0.50 um centre to centre (li.3 between their 0.33 um li1); a contacted supply strip beside an outer pad: its contact 0.42 um from the pad's centre; a lower / upper pad (the n / p row's hole) and a neighbour's finger in that row: gap 0.465 / 0.51 um at L 0.15 (licon.14 / licon.9 + psdm.5a from its end strip to the pad's licon); a lower / upper pad beside a bottom / top pad: npc.2 corner to corner (`place.model.channel_problems`, `route.model.gap_needs`/`pad_problems`/`hole_need`/`npc_dx`, the drawing's own guard) | `test_channels.py::test_sweep_case_is_clean_and_matches[*]` (twelve fixed placements at these limits: Magic and KLayout 0 between taps and in the abutment array, LVS match) | refused by the model: `test_model_refuses_a_finger_one_step_too_wide[bottom/top]` (0.710 / 0.760), `test_model_refuses_a_paired_finger_one_step_too_wide[bottom/top]`, `test_model_refuses_a_wider_neighbour_sharing_the_strip`, `test_model_refuses_hole_pads_on_columns_they_do_not_serve`, `test_pad_problems_refuses_pads_one_step_too_close`, `test_a_shared_supply_strip_beside_a_pad_widens_to_its_least_width` (0.685 um), `test_drawing_refuses_a_supply_stub_beside_a_pad`; the hole pads' needs on either side: `test_a_hole_pad_beside_a_finger_of_its_row_keeps_the_licon_rule[upper/lower]`, `test_hole_pads_keep_their_rules_to_the_other_pads` (npc.2 at 0.165 in x, 0.160 short of it); flagged by DRC, drawn with the checks off: `test_sweep_one_step_past_is_flagged[ch_bmax_wide/ch_tmax_wide/ch_pbmax_wide/ch_ptmax_wide/ch_u_close/ch_l_close]` (Magic only: the kit's KLayout deck has no licon.14 or licon.9, and must report nothing), `[ch_b042_close/ch_t042_close]` (li.3, both tools) |
| DRC of every cell between taps and in abutment arrays | 0 errors | `test_cells.py::test_magic_drc_*`, `test_klayout_drc_*`; engine cells `test_engine.py::test_engine_cell_checks` | the same decks' one-step cases above; damaged cells `test_damage.py::test_damage_is_caught` (li1 spacing cut below li.3) |
| All-pairs abutment | 0 KLayout markers (feol, beol, offgrid) at every boundary of every amrail cell between every hs cell with a layout and beside every amrail cell, plain and mirrored, normal and flipped rows; 0 Magic `drc(full)` on the amrail pairs; the tap's implants end nsd.2 from the hs cells' measured implant heights (`verify.abutment`, `template.HS_PSDM_BOTTOM_MIN`/`HS_NSDM_TOP_MAX`) | `test_abutment.py::test_every_amrail_cell_abuts_every_hs_cell_and_each_other`; the heights: `test_neighbour_implant_heights_are_measured_from_hs` | `test_abutment.py::test_tap_band_one_grid_step_up_is_caught` (psdm to 1.280: psdm.1 beside fill_1 and decap_4; the tap at 1.275 clean beside the same cells), `test_psdm_sliver_at_an_edge_is_caught` (a 0.375 um psdm band: psdm.2); one layer past at one boundary of one row, everything else at or inside its limit: `test_one_layer_past_at_one_boundary_is_named[psdm-band-up/psdm-sliver-narrow/nsdm-band-down/nsdm-sliver-narrow/nwell-short/{diff,poly,li1,met1}-{space,width}]` (exactly that boundary under psdm.1/psdm.2/nsdm.1/nsdm.2/nwell.2a/difftap.3, poly.2, li.3, m1.2 for spacing and difftap.1_a, poly.1a, li.1, m1.1 for width) / the same groups at the limit: `test_same_boundary_at_the_limit_is_clean[*]`; `test_past_run_maps_every_marker`; implants are judged by KLayout only (Magic derives them from diffusion) |
| DRC of the block (merged GDS) | 0 errors | `test_block.py::test_magic_drc_clean`, `test_klayout_drc_clean` | `test_block.py::test_drc_met1_spacing_just_past_the_limit_in_block[one-grid-step-below]` (two met1 shapes 0.135 um apart: both tools flag) / `[at-m1.2]` (0.14 um: clean) |
| Unknown layers (a DRC zero means nothing on layers no deck knows) | 0 shapes on a layer the kit's `sky130A.lyp` does not list | `test_block.py::test_fixed_gds_only_sky130_layers` | `test_verify.py::test_unknown_layers` (one shape on 1/0), `test_block.py::test_raw_orfs_gds_has_unknown_layers` |
| LVS topology | netgen "Circuits match uniquely" | `test_cells.py::test_lvs_or_stated_connectivity`, `test_block.py::test_lvs_match`, engine cells | `test_verify.py::test_lvs_one_device_more_or_less_fails[one extra device/one missing device-flat/hierarchical]`; `test_verify.py::test_lvs_wrong_topology_does_not_match`; `test_block.py::test_lvs_catches_swapped_inputs`; `test_damage.py::test_damage_is_caught` (gate contact removed) |
| LVS properties (W, L) | no report line mentioning property errors (netgen tolerance 1 %: `tolerance {w 0.01} {l 0.01}`) | same | `test_verify.py::test_lvs_property_tolerance[*-1.011/0.989-flat/hierarchical]` fail, `[1.009/0.991]` pass; in the routed block `test_block.py::test_lvs_property_tolerance_in_block[w+1.1%/w-1.1%]` fail, `[w+0.9%/w-0.9%]` pass; `test_verify.py::test_property_errors_in_every_wording` |
| Functional levels after extraction (per output and vector) | logic 1 above 0.9 VDD, logic 0 below 0.1 VDD, a missing level fails (`sim.functional.judge_logic`, `compare`, `level`); the failing output is named with its vector's index, inputs and time (`FunctionalResult.mismatches`) | `test_sim.py::test_cell_matches_model` (every cell, tt and ss) | `test_sim.py::test_level_just_past_threshold[<corner>-logic1/logic0-past]` (1 mV past: undefined) / `[-inside]`; `test_level_wrong_rail_just_past_threshold`; one output of many: `test_one_output_just_past_is_named[<two_outputs/inv_1>-<corner>-logic1/logic0-undefined/mismatch/missing-<out>@v<k>]` (1 mV past: one line naming that vector and output; 1 mV inside and unplanted: pass); `test_one_vector_of_a_real_run_is_named` (inv_1 at tt, a model wrong at A=1: vector 1 alone named); `test_negative_inverted_model_is_a_mismatch` |
| Tie levels | loaded (10 uA to the other rail) as a logic level; unloaded within 1 % of VDD of its rail (`functional.judge_tie`, `tie_unloaded_ok`) | `test_sim.py::test_cell_matches_model[tiehi/tielo-*]` | `test_sim.py::test_tie_levels_just_past_limits[<corner>-logic1/logic0-past/inside]` (1 mV each side of each limit); one term past, the other well inside: `test_tie_one_term_just_past_is_named[<corner>-tiehi/tielo-loaded-undefined/mismatch/missing, unloaded-towards/away-from-other-rail, unloaded-missing]` (one failure naming the output and the term; 1 mV inside and unplanted: pass) |
| Domino function after extraction (engine cells with a clk input) | every valid dual-rail code, precharge then evaluate, gives each output rail's level by the functional thresholds above (`verify.engine_cells.simulate` through `char.domino`) | `test_engine.py::test_engine_cell_checks[dand2_h]` at tt and ss (the library's domino cells: the rows below) | `test_engine.py::test_domino_sim_after_extraction_catches_a_wrong_definition` (extracted dand2_h simulated against OR fails at both corners); `test_domino_switch_level_catches_a_wrong_definition`; `test_domino.py::test_damaged_gate_fails` |
| Domino cells of the library after extraction: function | every valid dual-rail code with precharge between codes at every corner, by the functional thresholds (`char.domino`, `char.domino_library.CellRun.function_problems`) | `test_domino_library.py::test_function_after_extraction[<cell>-<corner>]`, `test_every_gate_is_met` | `test_domino.py::test_damaged_gate_fails`; ao21 with input pairs a and c swapped fails: `test_domino_library.py::test_swapping_two_inputs_of_an_asymmetric_cell_fails_function[ao21_d1/ao21_d2-<corner>]`; a swap that passes is named alone: `test_a_swap_that_passes_is_named_alone[<corner>]` |
| Domino delays by a second bench | every per-code and worst t_eval and t_precharge within 0.5 % of an independent bench, each bench's worst the maximum over its codes (`char.domino_check.compare`) | `test_domino_library.py::test_second_bench_and_clk_capacitance_agree[*]` (extracted), `test_domino_check.py::test_benches_agree` (extracted, from the shared characterisation) | `test_domino_check.py::test_planted_factor_two_flagged_alone[*]`, `test_planted_swapped_edges_flagged_alone[*]` (every cell and corner but the one whose edges lie within the tolerance: `test_swap_blind_spots_are_harmless`, `test_swap_blind_list_is_complete`), `test_planted_minimum_for_maximum_flagged_alone[*]`, `test_one_output_at_the_tolerance[*]` (just past and just inside, each side); `test_delay_tolerance_sits_between_agreement_and_the_spreads` |
| Clock pin capacitance by two methods | charge over a clk edge / VDD within 5 % of the small-signal mean over the swing (`char.domino_check.cap_compare`) | `test_domino_library.py::test_second_bench_and_clk_capacitance_agree[*]`, `test_domino_check.py::test_clk_capacitance[*]` | `test_domino_check.py::test_clk_capacitance_factor_two_flagged_alone`, `test_clk_capacitance_at_the_tolerance[*]`, `test_cap_tolerance_above_the_agreement` |
| hs cells beside the domino cells | simulated hs delays within 20 % of the hs Liberty at the same slew and load (tt; the platform ships no ss hs Liberty) (`char.beside_hs.lib_compare`) | `test_domino_check.py::test_hs_delays_match_the_liberty` | `test_hs_factor_two_flagged_alone`, `test_hs_swapped_rise_fall_flagged_alone` (`test_hs_swap_blind_list`), `test_hs_one_arc_at_the_tolerance[*]` |
| Charge sharing | over every ordered pair of codes, each dynamic node whose output must stay low stays at least 10 % VDD above its inverter's V_M, the output below 0.1 VDD (`char.keeper.sharing_margin_ok`, `output_low_ok`) | `test_domino_library.py::test_keeper_tests_after_extraction[*]`, `test_keeper.py::test_charge_sharing[*]` (extracted, from the shared characterisation) | `test_keeper.py::test_gate_functions_one_step_each_side[*]` (1 mV each side), `test_charge_sharing_one_output_past_each_limit[*]` |
| Stopped clock | clk high 1 us after the worst charge-sharing pair: each dynamic node ends within 10 mV of VDD, the output below 0.1 VDD (`char.keeper.hold_ok`) | `test_domino_library.py::test_keeper_tests_after_extraction[*]`, `test_keeper.py::test_stopped_clock[*]` | `test_keeper.py::test_stopped_clock_one_output_past_each_limit[*-below/above]`; keepers removed must fail it (or charge sharing): `test_domino_library.py::test_removing_the_keepers_fails_charge_sharing_or_the_stopped_clock[*]`, `test_keeper.py::test_without_keepers_the_stopped_clock_fails[*]`; a removal that passes is named alone: `test_domino_library.py::test_a_keeper_removal_that_passes_is_named_alone[<corner>]` |
| Inverter threshold and noise pulses | V_M within 0.3-0.7 VDD; the zero and lowest pulse heights flip nothing, the widest full-VDD pulse flips where DC flips (`char.keeper`) | `test_keeper.py::test_switching_threshold[*]`, `test_noise_pulse[*]` | `test_keeper.py::test_switching_threshold_one_output_past_each_limit[*]`, `test_noise_pulse_sanity_is_judged[*]` |
| Domino sizing rule | every device one finger of its row (n 1.085, p 1.18 um), noise margin at least 0.70 V at every corner, knee e < 0.25, keeper ties within 2 % (`char.domino_sizing`) | `test_domino_sizing.py::test_checks_of_chosen_sizes` | `test_one_finger_of_its_row_is_the_widest_admissible[*]` (5 nm past), `test_knee_just_past_the_limit[*]`, `test_knee_noise_margin_floor[*]`, `test_keeper_tie_limit[*]`, `test_keeper_noise_margin_floor[*]`, `test_precharge_limit[*]` |
| Committed domino report | every number of reports/domino.md within 1 % (or 0.011) of this run's | `test_domino_library.py::test_committed_report_holds_these_measurements` | `test_one_report_figure_past_its_tolerance_is_the_only_difference[1.009/1.012]` |
| Solved cells reused | a stored engine solution is used only for the same CDL and engine source (`cells.solved.key`) | every library test (the build solves once) | `test_solved.py::test_a_stored_drawing_serves_the_same_input_only`, `test_a_changed_engine_source_changes_the_key`, `test_a_pickle_stored_under_another_key_is_not_read` |
| Clock-buffer drive | re-simulated max(rise, fall) transition at the reported load within 5 ps of 100 ps; clkbuf_4 drives at least 1.75 x clkbuf_2's load at each corner (`char.clkdrive.drive_failures`) | `test_char_gates.py::test_clock_drive_gate_on_measured_cells` | `test_clock_drive_slew_just_past_limit[past/inside-rise/fall-slew_max/slew_min-<cell>-<corner>]` (1 ps each side), `test_clock_drive_ratio_just_past_limit[past/inside-<corner>]` (0.1 fF each side) |
| Skew | VM(invhs_1) at least 5 mV above inv_1's and VM(invls_1) 5 mV below; invhs_1 rise and invls_1 fall at least 10 % faster than inv_1's (`char.skew.skew_failures`) | `test_char_gates.py::test_skew_gate_on_measured_cells[<corner>]` | `test_skew_gate_just_past_limit[past/inside-<limit>-<corner>]` (1 mV, 1 ps each side) |
| Keeper noise margin (domino) | at least 0.60 V, the evaluate nfet's threshold (`char.domino.noise_margin_ok`) | `test_domino.py::test_keeper_noise_margin` (gpk_d1 passes, its no-keeper copy fails) | `test_domino.py::test_keeper_noise_margin_just_past_limit[past/inside]` (1 mV); `test_keeper_limit_is_the_nfet_threshold` |
| Liberty re-simulation | every timing table (cell_rise, cell_fall, rise_transition, fall_transition) within 10 % of an independent re-simulation, at each arc's point where rise and fall differ most (`char.check`); a finding names corner, cell, arc and table | `test_liberty.py::test_resimulated_within_10pct_at_rise_fall_check_points[<corner>]` | `test_liberty.py::test_table_scaled_just_past_10pct_caught[<corner>-1.11/0.89-<table>]` (one cell's table in one corner's file, every other cell and corner unchanged and passing: exactly one finding, naming that corner, cell, arc and table) / `test_table_scaled_just_within_10pct_passes[<corner>-1.09/0.91-<table>]`; `test_rise_fall_tables_swapped_caught[<corner>-cell_rise_vs_cell_fall/rise_vs_fall_transition]` (every cell); `test_halved_delay_table_caught` |
| Committed views equal the regenerated ones | byte equality (`writer.stale_lines`) | `test_lef.py::test_committed_lef_is_current`, `test_liberty.py::test_committed_libs_equal_regenerated`, `test_sim.py::test_verilog_committed_is_regenerated` | `test_lef.py::test_committed_lef_comparison_catches_one_unit` (one coordinate 0.001 um either way), `test_liberty.py::test_committed_lib_comparison_catches_one_digit[<corner>]` (one value one unit in its last digit either way) |
| Solver width | CP-SAT placement no wider, in sites, than the Euler baseline (`place.check.no_wider_than`) | `test_place.py::test_cpsat_no_wider_than_euler` | `test_place.py::test_width_gate_just_past_its_limit` (Euler + 1 fails; Euler, Euler - 1 pass) |
| Tap distance | tap centres at most 14 um apart, taps at both row ends (`verify.rows.tap_problems`) | `test_cells.py::test_tap_insertion_keeps_distance` | `test_cells.py::test_tap_distance_gate_just_past_its_limit[one-grid-step-past]` (14.005 um) / `[at-limit]`, `[inside]` |
| Signal met1 of every library cell | met1 between the rails (`verify.density`): none in a cell of fewer than 10 transistors, at most 10 % of the area between the rails in a larger one (`spec.toml [cells]`; `density.Met1Figure.problems`) | `test_signal_met1.py::test_signal_met1_meets_target[<cell>]` (the built cell; a cell above its target stands in `unmet.toml`) | `test_share_past_the_limit_is_flagged[*]` (share 0.1 % past: flagged; 0.1 % inside and at the limit: passes), `test_small_cells_draw_no_met1[*]` (9 transistors with one mcon landing: flagged; none: passes; 10 transistors: the share rule); the measure reads the drawing: `test_the_measure_reads_the_drawing[<cell>]` |
| Signal pin holds an access point | a signal pin's LEF ports are li1 (a square, or a bar: the li1 of its net, engine cells) and together hold a 0.17 um square centred on an li1 track point (`verify.lef_check`) | `test_lef.py::test_lef_check_clean` | `test_lef.py::test_a_bar_pin_holds_a_track_point_or_is_named` (a bar one grid step short of the square at either end, or 0.165 um thin: the one finding; the bar that holds it passes); the square's terms in `test_one_pin_past_one_term_is_the_only_finding[*]` |
| The engine's larger cases stand clean | every case of `tests/test_engine_cases.py` (the footed domino netlists of `tests/cases/engine`, the whole GPK, every part of the adder's cells) built, Magic and KLayout 0/0, LVS match, OpenROAD pin access on every pin, as `make engine` wrote `reports/engine.md` (`engine_report.read_results`) | `test_engine_cases.py::test_case_is_clean_in_the_report[*]` (those not met stand in unmet.toml) | `test_engine_cases.py::test_verdict_on_one_item_past_each_term` (one DRC count, LVS, pin access, not built, no row: each fails alone); `test_a_garbled_report_names_file_and_line` |
| The engine imports nothing above it | `engine.py`, `place/`, `route/` import no module of `cells/`, `char/`, `verify/` (every import statement at any depth) | `test_layers.py::test_engine_imports_nothing_above_it[*]` | `test_layers.py::test_the_check_sees_an_import_from_above` (a copy of route/model.py with two such imports inside a function: both found; the copy without them passes) |
| LEF obstructions are the drawn shapes | per layer (li1, mcon, met1), OBS plus the pin ports equal the drawn shapes of the cell's GDS as merged regions, both ways (`verify.lef_check.obs_against_gds`) | `test_lef.py::test_obs_matches_the_gds[<cell>]` | one OBS rectangle of one cell past the GDS, the rest right: `test_one_obs_rectangle_past_the_gds_is_the_only_finding[*]` (a blanket over the cell, a rectangle dropped, one shifted 5 nm each way, one edge grown or shrunk 5 nm: exactly one finding naming cell and layer) |
| Pin access in OpenROAD | every signal pin of every macro reached by the detailed router's pin access, one pin per macro copy in all four orientations, next to the hs LEFs (`verify.pin_access.library_pin_access`); the block's flow logs: pin access ran to its end, no pin without an access point, no DRT-0073 (`PinAccess.problems`, `block.check`) | `test_lef.py::test_openroad_routes_every_cell[primitives/domino]`; `test_block.py::test_every_pin_has_an_access_point` | a clkbuf_2 copy with a met1 blanket over one pin: `test_lef.py::test_openroad_pin_access_catches_a_blanketed_pin[A/X]` (that pin alone, in every orientation); one item of the report past: `test_pin_access_report_one_item_past_is_the_only_finding[*]`; `test_block.py::test_pin_access_reading_names_a_planted_pin` |
| Detailed routing of the block | 0 violations in the flow's detailed-route report | `test_block.py::test_detailed_route_has_no_violations` | `test_detailed_route_gate_just_past[0/1/missing]` (1 violation or no count: fails) |
| Dense domino region of the block | the domino instances' cell area over the region's area at least 70 %, every domino instance inside the region (`block.region`) | `test_block.py::test_domino_region_is_dense` | `test_region_gate_just_under_the_limit` (the region grown 5 nm at a time until just under 70 %: fails; one step less: passes), `test_region_gate_names_an_instance_outside` |
| Pins on tracks (per pin; one finding per pin naming macro and pin, other pins silent) | every signal pin a 0.17 um li1 square centred on an li1 track point, on its labelled pin shape and drawn li1; VPWR/VGND met1 across the full width on their pin shape; VPB/VNB met1 on their well pin and their rail's met1 pin; DIRECTION/USE per CellDef; 5 nm grid; a pin's drawn shape covered by its port or OBS (`verify.lef_check.check_macro`) | `test_lef.py::test_lef_check_clean` | `test_lef.py::test_pin_one_grid_step_off_its_track_is_caught[A/X/VPWR/VGND/VPB/VNB-±x/±y]` (5 nm, one pin of clkbuf_2: exactly one finding; VPB/VNB +x from the right edge, 2.400 passes / 2.405 fails); `test_one_pin_past_one_term_is_the_only_finding[*]`: track alone (`on-track-drawn-A-*`), grid (1 nm), drawn metal 5 nm short (`on-drawn-*`), square/full width one edge 5 nm in, layer, body on rail (well pin grown 5 nm: passes; port 5 nm into it: fails), direction/use, no port, no pin, extra pin; one pitch off: `test_damaged_pin_is_caught`; the unplanted LEF passes in each |
| Spec: corners | each corner's name is the kit's name of its model, temperature and voltage, and its RC corner the one its model pairs with (ss: max, ff: min, tt/sf/fs: nom) (`spec_check.check_spec_corners`); its RC one of the kit's min/nom/max (`spec.parse`) | `test_spec.py::test_spec_corners_agree_with_their_names`, `test_every_rc_corner_names_a_kit_file` | `test_spec.py::test_spec_corner_one_value_off_its_name_fails_naming_it[<corner>-temperature-1C-above/1C-below, voltage-10mV-above/10mV-below, model-other-model, rc-other-rc]` (one value of one corner, the other corner right: one finding naming it); `test_an_rc_corner_the_kit_lacks_is_refused_naming_its_corner[<corner>]` |
| Spec: SDC | one clock on the spec's clock port with its period; the input delay on every input but the clock, the output delay on every output, one value each, relative to that clock; derates early/late equal to the spec, on all delays (`spec_check.check_sdc`) | `test_spec.py::test_sdc_matches_spec` | `test_spec.py::test_sdc_one_item_just_past_fails_naming_it[clock clk period 1ps-above/1ps-below, input <a-d> delay 1ps-above/1ps-below/unset, output <q0/q2n/y> delay 1ps-above/1ps-below/unset, early/late derate 0.001-above/0.001-below, clock port clk given an input delay]` (one item, every other passing: one finding naming the clock, port or derate); on the block's SDC `test_block_sdc_one_item_just_past_fails_naming_it[clock clk period 1ps-above/1ps-below, clock port clk given an input delay]`; `test_damaged_sdc_fails[*]` |
| Spec: flow configs | every Liberty in LIB_FILES of the block corner by file name and by the library it holds; RCX_RULES the RC rules the spec pairs with the block corner; OR_SEED set (`spec_check.check_flow`) | `test_spec.py::test_flow_config_matches_spec` | `test_spec.py::test_flow_one_corner_item_wrong_fails_naming_it[amrail Liberty of ss_100C_1v60, hs Liberty of tt_100C_1v80, Liberty named tt_025C_1v80 holding ss_100C_1v60, RC rules min/max in the flow, spec pairs tt_025C_1v80 with min/max]` (one finding naming the file and its corner, or the corner and RC); `test_damaged_flow_config_fails[*]`, `test_flow_with_a_liberty_of_another_corner_fails` |
| Spec: Liberty headers | library `amrail__<corner>`; nom_voltage, nom_temperature, the one operating_conditions (name, voltage, temperature), default_operating_conditions, voltage_map VPWR/VPB/VGND/VNB equal to the spec corner (`spec_check.check_liberty_header`) | `test_spec.py::test_liberty_header_matches_spec` | `test_spec.py::test_liberty_header_one_field_just_past_fails_naming_it[<file>-<field>-0.001-above/0.001-below, <file>-operating_conditions name/default_operating_conditions-of-another-corner]` (one field of one corner's file, the other file as committed: one finding naming file, field, corner); `test_damaged_liberty_header_fails[*]` |
| Spec: Liberty limits | `default_max_transition`/pin `max_transition` 1.0 ns; output `max_capacitance` below its tables' largest load index | `test_spec.py::test_liberty_limits_match_spec` (unmet today: `unmet.toml`) | `test_spec.py::test_liberty_limit_one_item_past_fails_inside_passes[<file>-library-default_max_transition-1ps-above/below, <file>-<cell>/<pin>-max_transition-1ps-above/below, <file>-<cell>/<out>-max_capacitance-at-largest-load/missing]` (one item in copies of both files with every other limit met: one finding naming file, cell, pin, attribute) / `[...-max_capacitance-0.1fF-below-largest-load]` (passes); `test_limit_plants_cover_every_item`; `test_liberty_limit_check_just_past_the_limits` (every pin at once) |
| Mission items built (`amrail.mission`) | every domino cell (`docs/domino.md`) in the library with every view: registered, in the build's GDS and .mag, a LEF macro, a cell in the Liberty of every shipped corner, a Verilog model, a hand CDL (`mission.cell_view_problems`); every proof, block and variant by its own check; an item not built stands in `unmet.toml` | `test_mission.py::test_item_is_built[<item>]` (37 items, all listed today) | one view missing while the rest are present: `test_cell_view_check_names_the_one_view_missing[lef/lib-<corner>/verilog/cdl]` (exactly one finding naming it; inv_1 with every view passes: `test_cell_view_check_passes_on_a_primitive`); timing views, one corner's clk pin without `clock : true` or one output without an arc from clk: `test_timing_view_check_names_the_one_arc_or_clock_missing[<corner>-*]`; the adder netlist with one port's width, direction or name wrong, one non-library cell or one logic cell missing: `test_adder_netlist_check_names_the_one_fault[*]`; the CI block without its inv_1: `test_ci_block_check_names_the_one_primitive_missing`; an item neither built nor listed: `test_every_item_not_built_stands_in_the_unmet_list` |
| Project files | no tracked file holds an absolute machine path (roots such as /opt, /work, /home, /tmp, and the values of $PDK_ROOT, $FLOW_HOME, $HOME and the repository's location; a first-line shebang aside), a word of how the work is organised, or a reference document's file name | `test_project_files.py::test_no_tracked_file_holds_a_machine_path`, `test_no_tracked_file_speaks_of_how_the_work_is_organised`, `test_references_are_cited_by_title_not_by_file` | planted lines: `test_machine_path_check_on_planted_lines[*]` (caught / not caught, `$FLOW_HOME/...`, relative paths and /dev/null pass), `test_machine_path_check_passes_a_shebang_but_not_the_same_path_later`, `test_machine_path_check_catches_the_kit_location`, `test_organisation_check_on_planted_lines[*]`, `test_reference_citation_check_on_planted_lines[*]` |
| Unmet list | a listed test fails (xfail strict); a passing listed test fails the run; every row carries a known release, and `make unmet` prints the rows by release with counts, which the README's status states | `amrail.pytest_policy`, `amrail.unmet`; `test_mission.py::test_unmet_prints_rows_by_release_with_counts`, `test_readme_status_takes_its_counts_from_the_unmet_list` | `test_policy.py::test_a_listed_test[fails/passes/crashes]` |
| No skips | 0 skipped | `amrail.pytest_policy` | `test_policy.py::test_any_skip_fails_the_run[*]`, `test_a_clean_subrun_passes` |
| The adder's cells before layout: the wiring | every valid code in evaluate and precharge at switch level equals the logic model (`char.switch.check`), every domino CDL of `cells/`, built or planned | `test_prelayout.py::test_switch_level_computes_the_model[<cell>]` | `test_switch_level_catches_the_swapped_inputs[*]` (G3H4I4's A4/A1 patch), `test_switch_level_names_two_swapped_gates` (sum_select's c0_h/c1_h gates swapped: only s_h/s_l evaluates named), `test_switch_level_refuses_an_output_without_inverter` |
| The adder's cells before layout: ngspice | function over every valid code and the keeper gates (margin >= 10 % VDD, output < 0.1 VDD, node within 10 mV of VDD after the hold) at every corner, on the CDL text the report names by digest (`char.prelayout.report_problems`, `reports/prelayout.md`, `make prelayout`) | `test_prelayout.py::test_report_shows_every_planned_cell_passing_on_its_current_cdl` | `test_report_check_catches_a_bad_report[stale CDL/missing corner/failed gate/missing cell/garbled table/sweep pick]` (one each); the DC noise margin is not measured (`unmet.toml`) |
| Faults of G3H4I4, as patches | the H4 keepers removed fail charge sharing; A4 and A1 swapped fail function; at every corner, both forms, the cells as drawn passing the same test | `test_prelayout.py::test_fault_is_caught_at_every_corner[<fault>]` (the patches applied to copies by the test, `tests/patches.py`; the patched cells simulated in turn until one fails at every corner); the cells as drawn: `test_report_shows_every_planned_cell_passing_on_its_current_cdl` | `test_a_fault_patch_without_its_check_line_is_refused`, `test_a_fault_patch_that_no_longer_fits_is_refused` |
| Charge-sharing method against every ordered pair | on every library cell and output, the lowest node voltage over the method's candidates within 2 mV of the lowest over every ordered pair (`char.sharing`) | `test_sharing.py` (agreement at ss on the hand CDLs) | `test_sharing.py` (both orders of unequal candidates; garbled cells refused); `reports/sharing.md` |
| The structural adder in Icarus | 131072 of 131072 (a, b, cin) right in evaluate, every rail low in precharge, no x or z (`block.adder.icarus_problems`) | `test_adder.py`, `test_mission.py::test_item_is_built[adder8_icarus]` | `test_adder.py` (two wires crossed by a patch: wrong vectors; a copy that does not compile, a missing summary line: findings) |
| The structural adder's netlist | the module's ports, amrail cells only (built or planned), every pin connected, one driver per net, every logic cell of the hierarchy (`block.adder.netlist_problems`) | `test_mission.py::test_item_is_built[adder8_netlist]` | `test_mission.py::test_adder_netlist_check_names_the_one_fault[*]`, `test_adder.py` (one planted fault each) |
| The adder at transistor level before layout | every step of the chosen sequence (longest carries, the worst charge-sharing pair of every H4 and Manchester output, the most rails toggled: `block.adder_vectors`) at tt and ss on all 128 domino rails: below 0.1 VDD at the end of precharge, a high rail above 0.9 VDD at the end of evaluate, a low rail never above 0.1 VDD in evaluate (`block.adder_bench.judge`); the report of the netlist written now (sha256) | `test_adder_bench.py::test_report_every_gate_step_right_at_both_corners`, `test_report_is_of_the_netlist_written_now`, `test_longest_carries_at_tt_pass_and_match_the_report` (ngspice in the test) | `test_judge_limits_just_past_each_side[-1/1]` (1 mV past / short of each of the three limits: a finding / none); `test_keeper_removed_fails_at_ss_where_the_committed_cells_pass`, `test_crossed_wires_fail` (patches on copies); the worst delay, precharge, sharing pair, toggle vector and shortest period in either order: `test_worst_delay_and_precharge_are_the_largest_in_either_order[*]`, `test_sharing_pick_is_the_highest_score_in_either_order[*]`, `test_toggle_vector_is_the_most_changes_in_either_order`, `test_shortest_period_is_the_least_that_passes[*]`, `test_report_summary_is_the_worst_step_not_the_best`; garbled inputs: `test_read_raw_refuses_a_text_file_and_a_short_one`, `test_netlist_refuses_an_unconnected_pin_and_a_missing_cdl`, `test_wire_estimate_reads_the_platform_and_refuses_a_garbled_file`, `test_missing_ngspice_fails` |
| The adder's figures against a second bench | each tt longest-carry step's delay within 3 %, its energy and clock energy within 5 % of `block.adder_recheck` (ngspice `meas` on the same netlist, its own deck) | `test_adder_recheck.py::test_report_figures_agree_with_this_bench` | `test_damaged_report_copies_are_caught[delay x2/energy / 2/clock x2/delay from precharge]` (one finding each), `test_compare_finds_planted_damage`, `test_compare_on_made_up_figures` (3.9 % off: a finding; 2 %: none) |
| The adder's speed target | the worst evaluate delay at tt at most 5 FO4 (a benchmark read from `reports/adder.md`) | `test_adder_bench.py::test_adder_evaluate_delay_at_most_5_fo4_at_tt` (unmet today: `unmet.toml`) | `test_report_target_line_is_the_worst_tt_delay_in_fo4` |
| The static hs anchor | the synthesised `a + b + cin` right on 131072 of 131072 vectors in Icarus; transistors the sum over its cells; the worst OpenSTA path from an input to an output (`block.hs_adder`) | `test_hs_adder.py` | `test_worst_path_is_the_larger_delay_in_either_order[*]`, `test_icarus_catches_two_crossed_outputs`, `test_unparsed_netlist_statement_names_file_and_line`, `test_report_without_arrival_line_names_the_report`, `test_sta_missing_from_path_raises` |
## One item past its limit while the rest pass

A check that runs over several corners, cells, pins, ports, clocks, outputs, rule families or
layers is also shown failing on a single item, planted just past its limit (on each side the
limit has, and once for each term of the verdict) while every other item is at or inside its
limit: the check must give exactly one finding and it must name that item; the same check
passes on the input without the plant.

| check | items | the single-item plants |
|---|---|---|
| Liberty limits | file (corner), cell, pin, attribute | `test_spec.py::test_liberty_limit_one_item_past_fails_inside_passes[*]`, `test_limit_plants_cover_every_item` |
| Liberty headers | file (corner), field | `test_spec.py::test_liberty_header_one_field_just_past_fails_naming_it[*]` |
| Liberty re-simulation | corner, cell, arc, table | `test_liberty.py::test_table_scaled_just_past_10pct_caught[*]` / `test_table_scaled_just_within_10pct_passes[*]` |
| Spec corners and their RC pairs | corner, value | `test_spec.py::test_spec_corner_one_value_off_its_name_fails_naming_it[*]`, `test_an_rc_corner_the_kit_lacks_is_refused_naming_its_corner[*]`, `test_flow_one_corner_item_wrong_fails_naming_it[*]` |
| SDC | clock, input and output port, derate | `test_spec.py::test_sdc_one_item_just_past_fails_naming_it[*]`, `test_block_sdc_one_item_just_past_fails_naming_it[*]` |
| LEF pins | macro, pin, term | `test_lef.py::test_pin_one_grid_step_off_its_track_is_caught[*]`, `test_one_pin_past_one_term_is_the_only_finding[*]` |
| Functional levels | vector, output, term | `test_sim.py::test_one_output_just_past_is_named[*]`, `test_tie_one_term_just_past_is_named[*]`, `test_one_vector_of_a_real_run_is_named` |
| DRC | rule family, side, tool | `test_rules.py::test_one_case_past_in_one_layout_is_named[*]` |
| Cuts | cell, layer, side | `test_cuts.py::test_one_cut_one_grid_step_off_is_the_only_finding[*]` |
| Abutment | boundary, layer | `test_abutment.py::test_one_layer_past_at_one_boundary_is_named[*]` |
| Domino delays (second bench) | cell, corner, output, code, edge | `test_domino_check.py::test_one_output_at_the_tolerance[*]`, `test_planted_factor_two_flagged_alone[*]`, `test_planted_swapped_edges_flagged_alone[*]` |
| Keeper tests | cell, corner, output, limit | `test_keeper.py::test_charge_sharing_one_output_past_each_limit[*]`, `test_stopped_clock_one_output_past_each_limit[*]`, `test_switching_threshold_one_output_past_each_limit[*]`; `test_domino_library.py::test_a_keeper_removal_that_passes_is_named_alone[*]`, `test_a_swap_that_passes_is_named_alone[*]` |
| Mission items | view, corner, arc, port, cell | `test_mission.py::test_cell_view_check_names_the_one_view_missing[*]`, `test_timing_view_check_names_the_one_arc_or_clock_missing[*]`, `test_adder_netlist_check_names_the_one_fault[*]`, `test_ci_block_check_names_the_one_primitive_missing` |
